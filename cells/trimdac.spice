.subckt trimdac code4 code3 code2 code1 code0 vb outp outn vdd vss
* vb takes vbp of the bias cell. a set bit steers its weight into outp, which raises
* v(outp) - v(outn) of the ota.

* bit 4, weight 16
xmi4 codeb4 code4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic
xmj4 codeb4 code4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic
xms4 s4 vb vdd vdd sg13_lv_pmos w=83.2u l=0.5u ng=16 as=17.37p ad=15.81p ps=100.3u pd=89.28u $ 16 units of 6.5 ua, 1.3 times the ota source finger
xmp4 outp codeb4 s4 vdd sg13_lv_pmos w=20.8u l=0.3u ng=16 as=4.342p ad=3.952p ps=30.08u pd=26.88u $ switch, cascodes the source
xmn4 outn code4 s4 vdd sg13_lv_pmos w=20.8u l=0.3u ng=16 as=4.342p ad=3.952p ps=30.08u pd=26.88u $ as xmp

* bit 3, weight 8
xmi3 codeb3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic
xmj3 codeb3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic
xms3 s3 vb vdd vdd sg13_lv_pmos w=41.6u l=0.5u ng=8 as=9.464p ad=7.904p ps=55.64u pd=44.64u $ 8 units of 6.5 ua, 1.3 times the ota source finger
xmp3 outp codeb3 s3 vdd sg13_lv_pmos w=10.4u l=0.3u ng=8 as=2.366p ad=1.976p ps=16.64u pd=13.44u $ switch, cascodes the source
xmn3 outn code3 s3 vdd sg13_lv_pmos w=10.4u l=0.3u ng=8 as=2.366p ad=1.976p ps=16.64u pd=13.44u $ as xmp

* bit 2, weight 4
xmi2 codeb2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic
xmj2 codeb2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic
xms2 s2 vb vdd vdd sg13_lv_pmos w=20.8u l=0.5u ng=4 as=5.512p ad=3.952p ps=33.32u pd=22.32u $ 4 units of 6.5 ua, 1.3 times the ota source finger
xmp2 outp codeb2 s2 vdd sg13_lv_pmos w=5.2u l=0.3u ng=4 as=1.378p ad=0.988p ps=9.92u pd=6.72u $ switch, cascodes the source
xmn2 outn code2 s2 vdd sg13_lv_pmos w=5.2u l=0.3u ng=4 as=1.378p ad=0.988p ps=9.92u pd=6.72u $ as xmp

* bit 1, weight 2
xmi1 codeb1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic
xmj1 codeb1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic
xms1 s1 vb vdd vdd sg13_lv_pmos w=10.4u l=0.5u ng=2 as=3.536p ad=1.976p ps=22.16u pd=11.16u $ 2 units of 6.5 ua, 1.3 times the ota source finger
xmp1 outp codeb1 s1 vdd sg13_lv_pmos w=2.6u l=0.3u ng=2 as=0.884p ad=0.494p ps=6.56u pd=3.36u $ switch, cascodes the source
xmn1 outn code1 s1 vdd sg13_lv_pmos w=2.6u l=0.3u ng=2 as=0.884p ad=0.494p ps=6.56u pd=3.36u $ as xmp

* bit 0, weight 1
xmi0 codeb0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic
xmj0 codeb0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic
xms0 s0 vb vdd vdd sg13_lv_pmos w=5.2u l=0.5u ng=1 as=1.768p ad=1.768p ps=11.08u pd=11.08u $ 1 unit of 6.5 ua, 1.3 times the ota source finger
xmp0 outp codeb0 s0 vdd sg13_lv_pmos w=1.3u l=0.3u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u $ switch, cascodes the source
xmn0 outn code0 s0 vdd sg13_lv_pmos w=1.3u l=0.3u ng=1 as=0.442p ad=0.442p ps=3.28u pd=3.28u $ as xmp

* common-mode return
* the sources put 31 units into the two fold nodes together whatever the code, so 15.5 units are
* taken back from each side and the ota common mode does not move with the trim
xmr nr vb vdd vdd sg13_lv_pmos w=10.4u l=0.5u ng=2 as=3.536p ad=1.976p ps=22.16u pd=11.16u $ 2 units, 13 ua
xmrd nr nr vss vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ four fingers at half a unit each
xmrp outp nr vss vss sg13_lv_nmos w=62u l=0.5u ng=31 as=12.08p ad=12.08p ps=76.08u pd=76.08u $ 31 fingers, 15.5 units, short for a small fold-node load
xmrn outn nr vss vss sg13_lv_nmos w=62u l=0.5u ng=31 as=12.08p ad=12.08p ps=76.08u pd=76.08u $ as xmrp

* wiring to the ota
cwoutp outp vss 10f
cwoutn outn vss 10f
.ends trimdac
