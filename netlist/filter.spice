* third-order LDI leapfrog, fully differential. INT1 and INT3 integrate in ph2, INT2 in ph1.
* Each output drives the integrating capacitor bottom plates, so the top plates sit on the virtual grounds.
.subckt filter inp inn outp outn clk en ibias trim4 trim3 trim2 trim1 trim0 isolate isolateb swap swapb strobe comp vdd vss

* clocks, bias and references
xclk clk en ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss clkgen
xbias ibias en vbp vbpc vbnc vbn vdd vss bias
xref en vcmo vcmi vdd vss vref

* input isolation
* the series gates open the path behind the source resistors and the ties hold the sampling plates at vcmo
xisop inp xinp isolateb isolate vdd vss tg_in
xison inn xinn isolateb isolate vdd vss tg_in
xtiep xinp vcmo isolate isolateb vdd vss tg
xtien xinn vcmo isolate isolateb vdd vss tg

* INT1
xota1 g1p g1n v1p v1n vbp vbpc vbnc vbn vcmo vcmi ph1 ph1b ph2 ph2b trimp1 trimn1 vdd vss ota
xc01 g1n g1p v1p v1n vss cint
xcl1 v1p v1n vss padding_int1
xc11p xinp v1p g1n vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss input_branch
xc11n xinn v1n g1p vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss input_branch
xc21p vcmo v2p g1n vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss branch
xc21n vcmo v2n g1p vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss branch

* INT2
xota2 g2p g2n v2p v2n vbp vbpc vbnc vbn vcmo vcmi ph1 ph1b ph2 ph2b trimp2 trimn2 vdd vss ota
xc02a g2n g2p v2p v2n vss cint
xc02b g2n g2p v2p v2n vss cint
xcl2 v2p v2n vss padding_int2
xc12p v1p outp g2n vcmi ph2 ph2b ph2e ph2eb ph1 ph1b ph1e ph1eb vdd vss branch
xc12n v1n outn g2p vcmi ph2 ph2b ph2e ph2eb ph1 ph1b ph1e ph1eb vdd vss branch

* INT3 with the offset trim
xota3 g3p g3n outp outn vbp vbpc vbnc vbn vcmo vcmi ph1 ph1b ph2 ph2b trimp3 trimn3 vdd vss ota
xc03 g3n g3p outp outn vss cint
xc13p v2p outp g3n vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss branch
xc13n v2n outn g3p vcmi ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss branch
xtrim trim4 trim3 trim2 trim1 trim0 vbp trimp3 trimn3 vdd vss trimdac

* comparator behind the swap gates
xswpp outp cinp swapb swap vdd vss tg
xswnn outn cinn swapb swap vdd vss tg
xswpn outp cinn swap swapb vdd vss tg
xswnp outn cinp swap swapb vdd vss tg
xcmp cinp cinn strobe comp vdd vss comparator

* estimated wiring
cwg1p g1p vss 5f
cwg1n g1n vss 5f
cwg2p g2p vss 5f
cwg2n g2n vss 5f
cwg3p g3p vss 5f
cwg3n g3n vss 5f
cwv1p v1p vss 20f
cwv1n v1n vss 20f
cwv2p v2p vss 20f
cwv2n v2n vss 20f
cwop outp vss 20f
cwon outn vss 20f
cwxp xinp vss 10f
cwxn xinn vss 10f
cwcp cinp vss 5f
cwcn cinn vss 5f

* clock lines. the blocks of the core cover about 0.17 mm2 (three ota of 41037 um2, four cint of
* 10310 um2, eight branches of about 800 um2), about 494 um a side at 70% fill. each line runs the
* length of the core and taps every ota (100 um) and branch (30 um) that it reaches, 1.03 mm for the
* late phases and 0.73 mm for the early ones, which reach no ota. a 0.5 um metal3 line with
* neighbours 1 um away on both sides takes 0.148 fF/um from the nominal coefficients of the kit's
* magic extraction rules (12.0 aF/um2 of area, 31.4 aF/um of fringe an edge, 37.7 aF/um of sidewall
* over the spacing less 0.045 um), with the neighbours taken as ground. that is 153 fF and 109 fF,
* rounded up to 155 fF and 110 fF. the clock trunks inside the ota come with its extraction.
cwph1 ph1 vss 155f
cwph1b ph1b vss 155f
cwph2 ph2 vss 155f
cwph2b ph2b vss 155f
cwph1e ph1e vss 110f
cwph1eb ph1eb vss 110f
cwph2e ph2e vss 110f
cwph2eb ph2eb vss 110f
.ends filter
