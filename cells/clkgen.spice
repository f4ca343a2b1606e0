.subckt clkgen clk en ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdd vss
* enable gating, nothing toggles while en is low
xgate_low_n1 clk_low clk gate_low_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
xgate_low_n2 gate_low_mid en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
xgate_low_p1 clk_low clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
xgate_low_p2 clk_low en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
xgate_high_n1 clk_high clk_low gate_high_mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
xgate_high_n2 gate_high_mid en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
xgate_high_p1 clk_high clk_low vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic
xgate_high_p2 clk_high en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum logic

* cross-coupled request pair
xrequest1_n1 request1 clk_low vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives both delay lines
xrequest1_n2 request1 hold2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives both delay lines
xrequest1_p1 request1_mid clk_low vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair, rise sets the gap
xrequest1_p2 request1 hold2 request1_mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair, rise sets the gap
xrequest2_n1 request2 clk_high vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives both delay lines
xrequest2_n2 request2 hold1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives both delay lines
xrequest2_p1 request2_mid clk_high vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair, rise sets the gap
xrequest2_p2 request2 hold1 request2_mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair, rise sets the gap

* phase 1 delay lines
* each line is an rppd into a pmos gate capacitor with a high-threshold sense inverter. the pmos
* leaves inversion before the sense threshold at ss and low supply, which offsets the slower gates,
* so the gap and lead spread about 1.5 to 1 over corners where a gate chain spreads 2.3 to 1.
xlead1_drive_n lead1_d request1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ well below the poly resistance
xlead1_drive_p lead1_d request1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ well below the poly resistance
xlead1_r lead1_d lead1_rc vss rppd w=0.5u l=15u $ sets the early-phase lead, 0.21 ns to 0.34 ns
xlead1_c vdd lead1_rc vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 14 fF, less below |vtp|
xlead1_sense_n late1 lead1_rc vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ high threshold
xlead1_sense_p late1 lead1_rc vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ high threshold
xguard1_drive_n guard1_d request1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ well below the poly resistance
xguard1_drive_p guard1_d request1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ well below the poly resistance
xguard1_r guard1_d guard1_rc vss rppd w=0.5u l=30.5u $ sets early fall to other rise, 0.44 ns to 0.68 ns
xguard1_c vdd guard1_rc vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 14 fF, less below |vtp|
xguard1_sense_n hold1 guard1_rc vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ high threshold
xguard1_sense_p hold1 guard1_rc vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ high threshold

* phase 1 early and late
xearly1_n early1b request1 vss vss sg13_lv_nmos w=0.95u l=0.13u ng=1 as=0.323p ad=0.323p ps=2.58u pd=2.58u $ rise matched to the late nor
xearly1_p early1b request1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ rise matched to the late nor
xlate1_n1 late1b request1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ fall matched to the early inverter
xlate1_n2 late1b late1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ fall matched to the early inverter
xlate1_p1 late1_mid request1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair
xlate1_p2 late1b late1 late1_mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair

* phase 1 drivers
xout1e_split_n out1e_t early1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first stage of a taper of 3
xout1e_split_p out1e_t early1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ first stage of a taper of 3
xout1e_pass_n early1b vdd out1e_f vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pass gate matches the split inverter delay
xout1e_pass_p early1b vss out1e_f vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pass gate matches the split inverter delay
xout1e_keep_t_n out1e_f out1e_t vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak cross pair pulls the two rails into step
xout1e_keep_t_p out1e_f out1e_t vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak cross pair pulls the two rails into step
xout1e_keep_f_n out1e_t out1e_f vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak cross pair pulls the two rails into step
xout1e_keep_f_p out1e_t out1e_f vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak cross pair pulls the two rails into step
xout1e_pre_t_n out1e_tb out1e_t vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ taper of 3 to 6 to the drivers
xout1e_pre_t_p out1e_tb out1e_t vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ taper of 3 to 6 to the drivers
xout1e_pre_f_n out1e_fb out1e_f vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ taper of 3 to 6 to the drivers
xout1e_pre_f_p out1e_fb out1e_f vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ taper of 3 to 6 to the drivers
xout1e_drive_t_n ph1e out1e_tb vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ eight tg nmos gates, about 0.45 pF
xout1e_drive_t_p ph1e out1e_tb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ eight tg nmos gates, about 0.45 pF
xout1e_drive_f_n ph1eb out1e_fb vss vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ eight tg pmos gates, about 0.95 pF
xout1e_drive_f_p ph1eb out1e_fb vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ eight tg pmos gates, about 0.95 pF
xout1_split_n out1_t late1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first stage of a taper of 3
xout1_split_p out1_t late1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ first stage of a taper of 3
xout1_pass_n late1b vdd out1_f vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pass gate matches the split inverter delay
xout1_pass_p late1b vss out1_f vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pass gate matches the split inverter delay
xout1_keep_t_n out1_f out1_t vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak cross pair pulls the two rails into step
xout1_keep_t_p out1_f out1_t vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak cross pair pulls the two rails into step
xout1_keep_f_n out1_t out1_f vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak cross pair pulls the two rails into step
xout1_keep_f_p out1_t out1_f vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak cross pair pulls the two rails into step
xout1_pre_t_n out1_tb out1_t vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ taper of 3 to 6 to the drivers
xout1_pre_t_p out1_tb out1_t vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ taper of 3 to 6 to the drivers
xout1_pre_f_n out1_fb out1_f vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ taper of 3 to 6 to the drivers
xout1_pre_f_p out1_fb out1_f vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ taper of 3 to 6 to the drivers
xout1_drive_t_n ph1 out1_tb vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ eight tg nmos gates, about 0.45 pF
xout1_drive_t_p ph1 out1_tb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ eight tg nmos gates, about 0.45 pF
xout1_drive_f_n ph1b out1_fb vss vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ eight tg pmos gates, about 0.95 pF
xout1_drive_f_p ph1b out1_fb vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ eight tg pmos gates, about 0.95 pF

* phase 2 delay lines
xlead2_drive_n lead2_d request2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ well below the poly resistance
xlead2_drive_p lead2_d request2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ well below the poly resistance
xlead2_r lead2_d lead2_rc vss rppd w=0.5u l=15u $ sets the early-phase lead, 0.21 ns to 0.34 ns
xlead2_c vdd lead2_rc vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 14 fF, less below |vtp|
xlead2_sense_n late2 lead2_rc vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ high threshold
xlead2_sense_p late2 lead2_rc vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ high threshold
xguard2_drive_n guard2_d request2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ well below the poly resistance
xguard2_drive_p guard2_d request2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ well below the poly resistance
xguard2_r guard2_d guard2_rc vss rppd w=0.5u l=30.5u $ sets early fall to other rise, 0.44 ns to 0.68 ns
xguard2_c vdd guard2_rc vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 14 fF, less below |vtp|
xguard2_sense_n hold2 guard2_rc vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ high threshold
xguard2_sense_p hold2 guard2_rc vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ high threshold

* phase 2 early and late
xearly2_n early2b request2 vss vss sg13_lv_nmos w=0.95u l=0.13u ng=1 as=0.323p ad=0.323p ps=2.58u pd=2.58u $ rise matched to the late nor
xearly2_p early2b request2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ rise matched to the late nor
xlate2_n1 late2b request2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ fall matched to the early inverter
xlate2_n2 late2b late2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ fall matched to the early inverter
xlate2_p1 late2_mid request2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair
xlate2_p2 late2b late2 late2_mid vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ series pair

* phase 2 drivers
xout2e_split_n out2e_t early2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first stage of a taper of 3
xout2e_split_p out2e_t early2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ first stage of a taper of 3
xout2e_pass_n early2b vdd out2e_f vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pass gate matches the split inverter delay
xout2e_pass_p early2b vss out2e_f vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pass gate matches the split inverter delay
xout2e_keep_t_n out2e_f out2e_t vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak cross pair pulls the two rails into step
xout2e_keep_t_p out2e_f out2e_t vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak cross pair pulls the two rails into step
xout2e_keep_f_n out2e_t out2e_f vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak cross pair pulls the two rails into step
xout2e_keep_f_p out2e_t out2e_f vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak cross pair pulls the two rails into step
xout2e_pre_t_n out2e_tb out2e_t vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ taper of 3 to 6 to the drivers
xout2e_pre_t_p out2e_tb out2e_t vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ taper of 3 to 6 to the drivers
xout2e_pre_f_n out2e_fb out2e_f vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ taper of 3 to 6 to the drivers
xout2e_pre_f_p out2e_fb out2e_f vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ taper of 3 to 6 to the drivers
xout2e_drive_t_n ph2e out2e_tb vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ eight tg nmos gates, about 0.45 pF
xout2e_drive_t_p ph2e out2e_tb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ eight tg nmos gates, about 0.45 pF
xout2e_drive_f_n ph2eb out2e_fb vss vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ eight tg pmos gates, about 0.95 pF
xout2e_drive_f_p ph2eb out2e_fb vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ eight tg pmos gates, about 0.95 pF
xout2_split_n out2_t late2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first stage of a taper of 3
xout2_split_p out2_t late2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ first stage of a taper of 3
xout2_pass_n late2b vdd out2_f vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pass gate matches the split inverter delay
xout2_pass_p late2b vss out2_f vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pass gate matches the split inverter delay
xout2_keep_t_n out2_f out2_t vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak cross pair pulls the two rails into step
xout2_keep_t_p out2_f out2_t vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak cross pair pulls the two rails into step
xout2_keep_f_n out2_t out2_f vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak cross pair pulls the two rails into step
xout2_keep_f_p out2_t out2_f vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak cross pair pulls the two rails into step
xout2_pre_t_n out2_tb out2_t vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ taper of 3 to 6 to the drivers
xout2_pre_t_p out2_tb out2_t vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ taper of 3 to 6 to the drivers
xout2_pre_f_n out2_fb out2_f vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ taper of 3 to 6 to the drivers
xout2_pre_f_p out2_fb out2_f vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ taper of 3 to 6 to the drivers
xout2_drive_t_n ph2 out2_tb vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u $ eight tg nmos gates, about 0.45 pF
xout2_drive_t_p ph2 out2_tb vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ eight tg nmos gates, about 0.45 pF
xout2_drive_f_n ph2b out2_fb vss vss sg13_lv_nmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ eight tg pmos gates, about 0.95 pF
xout2_drive_f_p ph2b out2_fb vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u $ eight tg pmos gates, about 0.95 pF

* wire on the delay nodes
cwire_hold1 hold1 vss 1f
cwire_hold2 hold2 vss 1f
.ends clkgen
