.subckt clkgen clk en ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss
* enable gating, nothing toggles while en is low
xgate_low_n1 clk_low clk gate_low_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice minimum, for matching
xgate_low_n2 gate_low_mid en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice minimum, for matching
xgate_low_p1 clk_low clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice minimum, for matching
xgate_low_p2 clk_low en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice minimum, for matching
xgate_high_n1 clk_high clk_low gate_high_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice minimum, for matching
xgate_high_n2 gate_high_mid en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice minimum, for matching
xgate_high_p1 clk_high clk_low vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice minimum, for matching
xgate_high_p2 clk_high en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice minimum, for matching

* cross-coupled request pair
xrequest1_n1 request1 clk_low vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives both delay lines
xrequest1_n2 request1 hold2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives both delay lines
xrequest1_p1 request1_mid clk_low vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ series pair, rise sets the gap
xrequest1_p2 request1 hold2 request1_mid vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ series pair, rise sets the gap
xrequest2_n1 request2 clk_high vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives both delay lines
xrequest2_n2 request2 hold1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives both delay lines
xrequest2_p1 request2_mid clk_high vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ series pair, rise sets the gap
xrequest2_p2 request2 hold1 request2_mid vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ series pair, rise sets the gap

* phase 1 delay lines
* each line is an rppd into a pmos gate capacitor with a high-threshold sense inverter. the pmos
* leaves inversion before the sense threshold at ss and low supply, which offsets the slower gates,
* so a line spreads about 1.5 to 1 over corners where a gate chain spreads 2.1 to 1. the early
* phase falls through a weak inverter (xearly1_p), whose delay spreads like the gates and is taken
* off the lead and off the gaps that start at the early phase, so that both spread about 1.3 to 1.
xlead1_drive_n lead1_d request1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ well below the poly resistance
xlead1_drive_p lead1_d request1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ well below the poly resistance
xlead1_r lead1_d lead1_rc vss rppd w=0.5u l=19.55u $ sets the phase 1 lead, about 0.26 ns (fast_hot) to 0.33 ns (slow_cold)
xlead1_c vdd lead1_rc vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 14 fF, less below |vtp|
xlead1_sense_n late1 lead1_rc vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ high threshold, twice minimum for matching
xlead1_sense_p late1 lead1_rc vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ high threshold, twice minimum for matching
xguard1_drive_n guard1_d request1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ well below the poly resistance
xguard1_drive_p guard1_d request1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ well below the poly resistance
xguard1_r guard1_d guard1_rc vss rppd w=0.5u l=37.6u $ sets early fall to other rise, about 0.48 ns (fast_hot) to 0.63 ns (slow_cold)
xguard1_c vdd guard1_rc vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 14 fF, less below |vtp|
xguard1_sense_n hold1 guard1_rc vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ high threshold, twice minimum for matching
xguard1_sense_p hold1 guard1_rc vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ high threshold, twice minimum for matching

* phase 1 early and late
xearly1_n early1b request1 vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u $ rise matched to the late nor
xearly1_p early1b request1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak on purpose, the early fall comes 75 ps later at fast_hot and 175 ps later at slow_cold, which cancels most of the lines' spread
xlate1_n1 late1b request1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ fall matched to the early inverter
xlate1_n2 late1b late1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ fall matched to the early inverter
xlate1_p1 late1_mid request1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ series pair
xlate1_p2 late1b late1 late1_mid vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ series pair

* phase 1 drivers
xout1e_split_n out1e_t early1b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ first stage, drives both pre-drivers
xout1e_split_p out1e_t early1b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ first stage, drives both pre-drivers
xout1e_pass_n early1b vdd out1e_f vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pass gate matches the split inverter delay
xout1e_pass_p early1b vss out1e_f vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ pass gate matches the split inverter delay
xout1e_keep_t_n out1e_f out1e_t vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak cross pair pulls the two rails into step
xout1e_keep_t_p out1e_f out1e_t vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ weak cross pair pulls the two rails into step
xout1e_keep_f_n out1e_t out1e_f vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak cross pair pulls the two rails into step
xout1e_keep_f_p out1e_t out1e_f vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ weak cross pair pulls the two rails into step
xout1e_pre_t_n out1e_tb out1e_t vss vss sg13_lv_nmos w=2.65u l=0.13u ng=1 as=0.901p ad=0.901p ps=5.98u pd=5.98u $ eight tg_top nmos gates, 0.15 pF
xout1e_pre_t_p out1e_tb out1e_t vdd vdd sg13_lv_pmos w=5.35u l=0.13u ng=2 as=1.819p ad=1.0165p ps=12.06u pd=6.11u $ eight tg_top nmos gates, 0.15 pF
xout1e_pre_f_n out1e_fb out1e_f vss vss sg13_lv_nmos w=2.65u l=0.13u ng=1 as=0.901p ad=0.901p ps=5.98u pd=5.98u $ as the pre-driver of the nmos rail, for an equal load
xout1e_pre_f_p out1e_fb out1e_f vdd vdd sg13_lv_pmos w=5.35u l=0.13u ng=2 as=1.819p ad=1.0165p ps=12.06u pd=6.11u $ as the pre-driver of the nmos rail, for an equal load
xout1e_drive_t_n ph1e out1e_tb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ eight tg_top nmos gates, 0.15 pF
xout1e_drive_t_p ph1e out1e_tb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ eight tg_top nmos gates, 0.15 pF
xout1e_drive_f_n ph1eb out1e_fb vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ eight tg_top pmos gates and the line, about 0.38 pF
xout1e_drive_f_p ph1eb out1e_fb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ slow rise on purpose, harmless because the tg_top pmos hardly conducts at VDD/4. it ends the early group later at slow_cold, which narrows the largest gap
xout1_split_n out1_t late1b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ first stage, drives both pre-drivers
xout1_split_p out1_t late1b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ first stage, drives both pre-drivers
xout1_pass_n late1b vdd out1_f vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pass gate matches the split inverter delay
xout1_pass_p late1b vss out1_f vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ pass gate matches the split inverter delay
xout1_keep_t_n out1_f out1_t vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak cross pair pulls the two rails into step
xout1_keep_t_p out1_f out1_t vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ weak cross pair pulls the two rails into step
xout1_keep_f_n out1_t out1_f vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak cross pair pulls the two rails into step
xout1_keep_f_p out1_t out1_f vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ weak cross pair pulls the two rails into step
xout1_pre_t_n out1_tb out1_t vss vss sg13_lv_nmos w=10.65u l=0.13u ng=3 as=2.556p ad=2.556p ps=15.64u pd=15.64u $ ten tg nmos gates and the CMFB switches, 0.62 pF
xout1_pre_t_p out1_tb out1_t vdd vdd sg13_lv_pmos w=21.35u l=0.13u ng=6 as=5.124p ad=4.0565p ps=31.3467u pd=23.63u $ ten tg nmos gates and the CMFB switches, 0.62 pF
xout1_pre_f_n out1_fb out1_f vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ wide nmos, so that ph1b rises within 10 ps of ph1's fall at fast_hot
xout1_pre_f_p out1_fb out1_f vdd vdd sg13_lv_pmos w=21.35u l=0.13u ng=6 as=5.124p ad=4.0565p ps=31.3467u pd=23.63u $ ten tg pmos gates and the CMFB switches, 1.24 pF
xout1_drive_t_n ph1 out1_tb vss vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ ten tg nmos gates and the CMFB switches, 0.62 pF
xout1_drive_t_p ph1 out1_tb vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ ten tg nmos gates and the CMFB switches, 0.62 pF
xout1_drive_f_n ph1b out1_fb vss vss sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ ten tg pmos gates and the CMFB switches, 1.24 pF
xout1_drive_f_p ph1b out1_fb vdd vdd sg13_lv_pmos w=128u l=0.13u ng=32 as=25.52p ad=24.32p ps=148.76u pd=140.16u $ ten tg pmos gates and the CMFB switches, 1.24 pF

* phase 2 delay lines
xlead2_drive_n lead2_d request2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ well below the poly resistance
xlead2_drive_p lead2_d request2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ well below the poly resistance
xlead2_r lead2_d lead2_rc vss rppd w=0.5u l=20.5u $ sets the phase 2 lead; about 1 um longer than lead1, since with equal lines it came out 10 ps shorter
xlead2_c vdd lead2_rc vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 14 fF, less below |vtp|
xlead2_sense_n late2 lead2_rc vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ high threshold, twice minimum for matching
xlead2_sense_p late2 lead2_rc vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ high threshold, twice minimum for matching
xguard2_drive_n guard2_d request2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ well below the poly resistance
xguard2_drive_p guard2_d request2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ well below the poly resistance
xguard2_r guard2_d guard2_rc vss rppd w=0.5u l=37.6u $ sets early fall to other rise, about 0.48 ns (fast_hot) to 0.63 ns (slow_cold)
xguard2_c vdd guard2_rc vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 14 fF, less below |vtp|
xguard2_sense_n hold2 guard2_rc vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ high threshold, twice minimum for matching
xguard2_sense_p hold2 guard2_rc vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u $ high threshold, twice minimum for matching

* phase 2 early and late
xearly2_n early2b request2 vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1 as=0.646p ad=0.646p ps=4.48u pd=4.48u $ rise matched to the late nor
xearly2_p early2b request2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak on purpose, the early fall comes 75 ps later at fast_hot and 175 ps later at slow_cold, which cancels most of the lines' spread
xlate2_n1 late2b request2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ fall matched to the early inverter
xlate2_n2 late2b late2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ fall matched to the early inverter
xlate2_p1 late2_mid request2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ series pair
xlate2_p2 late2b late2 late2_mid vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ series pair

* phase 2 drivers
xout2e_split_n out2e_t early2b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ first stage, drives both pre-drivers
xout2e_split_p out2e_t early2b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ first stage, drives both pre-drivers
xout2e_pass_n early2b vdd out2e_f vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pass gate matches the split inverter delay
xout2e_pass_p early2b vss out2e_f vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ pass gate matches the split inverter delay
xout2e_keep_t_n out2e_f out2e_t vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak cross pair pulls the two rails into step
xout2e_keep_t_p out2e_f out2e_t vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ weak cross pair pulls the two rails into step
xout2e_keep_f_n out2e_t out2e_f vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak cross pair pulls the two rails into step
xout2e_keep_f_p out2e_t out2e_f vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ weak cross pair pulls the two rails into step
xout2e_pre_t_n out2e_tb out2e_t vss vss sg13_lv_nmos w=2.65u l=0.13u ng=1 as=0.901p ad=0.901p ps=5.98u pd=5.98u $ eight tg_top nmos gates, 0.15 pF
xout2e_pre_t_p out2e_tb out2e_t vdd vdd sg13_lv_pmos w=5.35u l=0.13u ng=2 as=1.819p ad=1.0165p ps=12.06u pd=6.11u $ eight tg_top nmos gates, 0.15 pF
xout2e_pre_f_n out2e_fb out2e_f vss vss sg13_lv_nmos w=2.65u l=0.13u ng=1 as=0.901p ad=0.901p ps=5.98u pd=5.98u $ as the pre-driver of the nmos rail, for an equal load
xout2e_pre_f_p out2e_fb out2e_f vdd vdd sg13_lv_pmos w=5.35u l=0.13u ng=2 as=1.819p ad=1.0165p ps=12.06u pd=6.11u $ as the pre-driver of the nmos rail, for an equal load
xout2e_drive_t_n ph2e out2e_tb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ eight tg_top nmos gates, 0.15 pF
xout2e_drive_t_p ph2e out2e_tb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ eight tg_top nmos gates, 0.15 pF
xout2e_drive_f_n ph2eb out2e_fb vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ eight tg_top pmos gates and the line, about 0.38 pF
xout2e_drive_f_p ph2eb out2e_fb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ slow rise on purpose, harmless because the tg_top pmos hardly conducts at VDD/4. it ends the early group later at slow_cold, which narrows the largest gap
xout2_split_n out2_t late2b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ first stage, drives both pre-drivers
xout2_split_p out2_t late2b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ first stage, drives both pre-drivers
xout2_pass_n late2b vdd out2_f vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pass gate matches the split inverter delay
xout2_pass_p late2b vss out2_f vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ pass gate matches the split inverter delay
xout2_keep_t_n out2_f out2_t vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak cross pair pulls the two rails into step
xout2_keep_t_p out2_f out2_t vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ weak cross pair pulls the two rails into step
xout2_keep_f_n out2_t out2_f vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak cross pair pulls the two rails into step
xout2_keep_f_p out2_t out2_f vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ weak cross pair pulls the two rails into step
xout2_pre_t_n out2_tb out2_t vss vss sg13_lv_nmos w=10.65u l=0.13u ng=3 as=2.556p ad=2.556p ps=15.64u pd=15.64u $ eight tg nmos gates and the CMFB switches, 0.51 pF; sized as phase 1 to match its lead
xout2_pre_t_p out2_tb out2_t vdd vdd sg13_lv_pmos w=21.35u l=0.13u ng=6 as=5.124p ad=4.0565p ps=31.3467u pd=23.63u $ eight tg nmos gates and the CMFB switches, 0.51 pF; sized as phase 1 to match its lead
xout2_pre_f_n out2_fb out2_f vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ wide nmos, so that ph2b rises within 10 ps of ph2's fall at fast_hot
xout2_pre_f_p out2_fb out2_f vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ eight tg pmos gates and the CMFB switches, 1.0 pF
xout2_drive_t_n ph2 out2_tb vss vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ eight tg nmos gates and the CMFB switches, 0.51 pF; sized as phase 1 to match its lead
xout2_drive_t_p ph2 out2_tb vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ eight tg nmos gates and the CMFB switches, 0.51 pF; sized as phase 1 to match its lead
xout2_drive_f_n ph2b out2_fb vss vss sg13_lv_nmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ eight tg pmos gates and the CMFB switches, 1.0 pF
xout2_drive_f_p ph2b out2_fb vdd vdd sg13_lv_pmos w=96u l=0.13u ng=24 as=19.44p ad=18.24p ps=113.72u pd=105.12u $ eight tg pmos gates and the CMFB switches, 1.0 pF

* wire on the delay nodes
cwire_hold1 hold1 vss 1f
cwire_hold2 hold2 vss 1f
.ends clkgen
