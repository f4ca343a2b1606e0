.subckt tg_top a b ctl ctlb vdd vss
* top-plate gate: both ends sit at vcmi (VDD/4) or on a virtual ground, never on the signal swing.
* on the early phase it opens first, and its channel charge splits between vcmi and a capacitor whose
* driven plate still follows the signal through a tg of signal-dependent resistance. what charge is left
* lands on the virtual grounds as common mode, which only the CMFB removes, so the two devices are sized
* to cancel their charge rather than to match tg
xn a ctl b vss sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ a third of tg's nmos and of its charge; 0.6 v of overdrive at VDD/4 still settles within 11 ns at slow_cold
xp a ctlb b vdd sg13_lv_pmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ twice the nmos, so its overlap cancels the nmos's channel charge and feedthrough within 2 fc at every corner (56u left 17 fc a side); conducts little at VDD/4
.ends tg_top
