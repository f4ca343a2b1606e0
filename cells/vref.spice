.subckt vref en vcmo vcmi vdd vss

* enable inverter
xmie enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic
xmin enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ logic

* divider of four rppd units of about 10 kohm, the third shorter (below), 30 ua at 1.2 v
xmtop ntop enb vdd vdd sg13_lv_pmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u $ about 50 ohm, a mv of drop
xr1 ntop nmid vss rppd w=1e-6 l=36e-6
xr2 nmid vcmo vss rppd w=1e-6 l=36e-6
xr3 vcmo vcmi vss rppd w=1e-6 l=33e-6 $ shorter: vcmo 1.1% of VDD below VDD/2, since the CMFB switches' charge holds
* every OTA output 13 to 22 mV above VDD/2 (startup bench); vcmi sits 0.6% of VDD above VDD/4
* the foot has no switch, so en low leaves both outputs on vss
xr4 vcmi vss vss rppd w=1e-6 l=36e-6

* decoupling, bottom plates on vss
xcmo vcmo vss cap_cmim w=36u l=36u $ 2 pf
xcmi vcmi vss cap_cmim w=36u l=36u $ 2 pf

* wiring
cwvcmo vcmo vss 20f
cwvcmi vcmi vss 20f
.ends vref
