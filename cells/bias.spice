.subckt bias ibias en vbp vbpc vbnc vbn vdd vss

* enable inverter
xmie enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic
xmin enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic

* input stack: vbn and the cascode gate of the nmos legs
xmn0c ibias ibias vbn vss sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ cascode diode, holds every leg drain at the vgs of xmn0
xmn0 vbn vbn vss vss sg13_lv_nmos w=13u l=1u ng=2 as=4.42p ad=2.47p ps=27.36u pd=13.76u $ two sink unit fingers at 20 ua

* pmos master
xmn1 n1 vbn vss vss sg13_lv_nmos w=13u l=1u ng=2 as=4.42p ad=2.47p ps=27.36u pd=13.76u $ 20 ua
xmn1c vbp ibias n1 vss sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as xmn0c
xmp1 vbp vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ four unit fingers of the ota pmos sources

* fold-node reference: 0.2 v plus the vgs of the nmos boost sense device
xmp2 vbnc vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ 20 ua
xmn2 vbnc vbnc nx vss sg13_lv_nmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ replica of the sense device at twice its current
xr2 nx vss vss rppd w=1e-6 l=36e-6 $ 10 kohm
xc2 vbnc vss cap_cmim w=20u l=20u $ 600 ff

* load-drain reference, vdd less 0.2 v less the sense vsg
xr3 vdd nq vss rppd w=1e-6 l=36e-6 $ 10 kohm
xmp3 vbpc vbpc nq vdd sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ replica of the pmos boost sense device
xmn3c vbpc ibias n3 vss sg13_lv_nmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as xmn0c
xmn3 n3 vbn vss vss sg13_lv_nmos w=13u l=1u ng=2 as=4.42p ad=2.47p ps=27.36u pd=13.76u $ 20 ua
xc3 vbpc vdd cap_cmim w=20u l=20u $ 600 ff to vdd, as the gates it drives

* power-down clamps
xmpd1 vbp en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls vbp to vdd
xmpd3 vbpc en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls vbpc to vdd
xmnd0 vbn enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls vbn to vss and takes the input current

* bottom plate and wiring
cb3 vdd vss 6f
cwvbp vbp vss 20f
cwvbn vbn vss 20f
cwvbnc vbnc vss 10f
cwvbpc vbpc vss 10f
.ends bias
