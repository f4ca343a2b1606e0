.subckt tg_in a b ctl ctlb vdd vss
xn a ctl b vss sg13_lv_nmos w=40u l=0.2u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u $ below 500 ohm at 0.2 v to 1.0 v, ss -20c
xp a ctlb b vdd sg13_lv_pmos w=72u l=0.2u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u $ sets the mid-supply peak
.ends tg_in
