.subckt nmos_switch a b ctl vss
* the top plate sits near vcmi, where the pmos of a tg never conducts, so it is left out
xn a ctl b vss sg13_lv_nmos w=16u l=0.2u ng=2 as=5.76p ad=2.88p ps=33.44u pd=16.72u $ about 170 ohm at vcmi + 0.1 v, ss -20c, two thirds of the tg nmos charge
.ends nmos_switch
