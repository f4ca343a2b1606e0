* the gates that every phase line drives in the filter, and its estimated line. The channels rest on
* bench nodes near their voltages in the filter: the tg on mid (vcmo), the tg_top on quarter (vcmi and
* the virtual grounds) and the CMFB switches on mid (vcmo and the outputs) or quarter (vbn and cmfb).
.subckt clock_load ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb mid quarter vdd vss

* ten tg on ph1, two in each input branch
xs1a mid mid ph1 ph1b vdd vss tg
xs1b mid mid ph1 ph1b vdd vss tg
xs1c mid mid ph1 ph1b vdd vss tg
xs1d mid mid ph1 ph1b vdd vss tg
xs1e mid mid ph1 ph1b vdd vss tg
xs1f mid mid ph1 ph1b vdd vss tg
xs1g mid mid ph1 ph1b vdd vss tg
xs1h mid mid ph1 ph1b vdd vss tg
xs1i mid mid ph1 ph1b vdd vss tg
xs1j mid mid ph1 ph1b vdd vss tg

* eight tg on ph2
xs2a mid mid ph2 ph2b vdd vss tg
xs2b mid mid ph2 ph2b vdd vss tg
xs2c mid mid ph2 ph2b vdd vss tg
xs2d mid mid ph2 ph2b vdd vss tg
xs2e mid mid ph2 ph2b vdd vss tg
xs2f mid mid ph2 ph2b vdd vss tg
xs2g mid mid ph2 ph2b vdd vss tg
xs2h mid mid ph2 ph2b vdd vss tg

* eight tg_top on each early phase
xt1a quarter quarter ph1e ph1eb vdd vss tg_top
xt1b quarter quarter ph1e ph1eb vdd vss tg_top
xt1c quarter quarter ph1e ph1eb vdd vss tg_top
xt1d quarter quarter ph1e ph1eb vdd vss tg_top
xt1e quarter quarter ph1e ph1eb vdd vss tg_top
xt1f quarter quarter ph1e ph1eb vdd vss tg_top
xt1g quarter quarter ph1e ph1eb vdd vss tg_top
xt1h quarter quarter ph1e ph1eb vdd vss tg_top
xt2a quarter quarter ph2e ph2eb vdd vss tg_top
xt2b quarter quarter ph2e ph2eb vdd vss tg_top
xt2c quarter quarter ph2e ph2eb vdd vss tg_top
xt2d quarter quarter ph2e ph2eb vdd vss tg_top
xt2e quarter quarter ph2e ph2eb vdd vss tg_top
xt2f quarter quarter ph2e ph2eb vdd vss tg_top
xt2g quarter quarter ph2e ph2eb vdd vss tg_top
xt2h quarter quarter ph2e ph2eb vdd vss tg_top

* CMFB switches of the three OTAs
xcm1 ph1 ph1b ph2 ph2b mid quarter vdd vss cmfb_gates
xcm2 ph1 ph1b ph2 ph2b mid quarter vdd vss cmfb_gates
xcm3 ph1 ph1b ph2 ph2b mid quarter vdd vss cmfb_gates

* clock lines across the core, as in the filter
cwph1 ph1 vss 155f
cwph1b ph1b vss 155f
cwph2 ph2 vss 155f
cwph2b ph2b vss 155f
cwph1e ph1e vss 110f
cwph1eb ph1eb vss 110f
cwph2e ph2e vss 110f
cwph2eb ph2eb vss 110f
.ends clock_load

* the switches of one ota's CMFB, sizes and order as in the ota
.subckt cmfb_gates ph1 ph1b ph2 ph2b mid quarter vdd vss
xsrapt quarter ph1 quarter vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstapt quarter ph2 quarter vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrapn mid ph1 mid vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsrapp mid ph1b mid vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xstapn mid ph2 mid vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xstapp mid ph2b mid vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xsrant quarter ph1 quarter vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstant quarter ph2 quarter vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrann mid ph1 mid vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsranp mid ph1b mid vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xstann mid ph2 mid vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xstanp mid ph2b mid vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xsrbpt quarter ph2 quarter vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstbpt quarter ph1 quarter vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrbpn mid ph2 mid vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsrbpp mid ph2b mid vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xstbpn mid ph1 mid vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xstbpp mid ph1b mid vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xsrbnt quarter ph2 quarter vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstbnt quarter ph1 quarter vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsrbnn mid ph2 mid vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsrbnp mid ph2b mid vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xstbnn mid ph1 mid vss sg13_lv_nmos w=4u l=0.2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xstbnp mid ph1b mid vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends cmfb_gates
