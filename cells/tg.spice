.subckt tg a b ctl ctlb vdd vss
* l=0.2u beats 0.13u at low overdrive, where the halo implant raises vth
xn a ctl b vss sg13_lv_nmos w=24u l=0.2u ng=3 as=5.76p ad=5.76p ps=33.44u pd=33.44u $ wide fingers, lowest nmos vth
xp a ctlb b vdd sg13_lv_pmos w=56u l=0.2u ng=14 as=11.84p ad=10.64p ps=69.92u pd=61.32u $ pmos carries mid-supply at ss -20c
.ends tg
