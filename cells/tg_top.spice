.subckt tg_top a b ctl ctlb vdd vss
* top-plate gate: both ends sit at vcmi (VDD/4) or on a virtual ground, never on the signal swing.
* on the early phase it opens first, and its channel charge splits between vcmi and a capacitor whose
* driven plate still follows the signal through a tg of signal-dependent resistance
xn a ctl b vss sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ a third of tg's nmos, a third of its charge; 0.6 v of overdrive at VDD/4 still settles in 10.2 ns at ss -20c
xp a ctlb b vdd sg13_lv_pmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ conducts little at VDD/4; at twice the nmos width its overlap cancels the nmos's channel charge and feedthrough
.ends tg_top
