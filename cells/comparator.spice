.subckt comparator inp inn clk out vdd vss
* input pair and tail
xtail tail clk vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak, so the pair integrates longer at low overdrive and its gain hides the latch offset
xinp xp inp tail vss sg13_lv_nmos w=72u l=0.6u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u $ 43 um2, 0.8 mV of pair sigma, and the long l lowers vth at 0.54 v
xinn xn inn tail vss sg13_lv_nmos w=72u l=0.6u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u $ matched to xinp

* regenerative latch
xlatch_np on op xp vss sg13_lv_nmos w=12u l=0.5u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ 6 um2, its offset is divided by the pair gain
xlatch_nn op on xn vss sg13_lv_nmos w=12u l=0.5u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u $ matched to xlatch_np
xlatch_pp on op vdd vdd sg13_lv_pmos w=6u l=0.3u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ 1.8 um2 for matching
xlatch_pn op on vdd vdd sg13_lv_pmos w=6u l=0.3u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u $ matched to xlatch_pp

* reset of every internal node, so no decision is remembered
xreset_on on clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge in the clock low time
xreset_op op clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xreset_on
xreset_xp xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xreset_on
xreset_xn xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xreset_on
cwire_on on vss 2f
cwire_op op vss 2f

* equal inverters isolate on and op from the latch state
xbuffer_sn set on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light, equal load on on and op
xbuffer_sp set on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light, equal load on on and op
xbuffer_rn clear op vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xbuffer_sn
xbuffer_rp clear op vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xbuffer_sp

* set-reset latch holds the decision through reset
xhold_n1 q clear vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
xhold_n2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
xhold_p1 q_mid clear vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair of the nor
xhold_p2 q qb q_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair of the nor
xhold_n3 qb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of the q side
xhold_n4 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mirror of the q side
xhold_p3 qb_mid set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror of the q side
xhold_p4 qb q qb_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror of the q side

* output buffer
xout_n out qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives a logic input
xout_p out qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ balanced edges
.ends comparator
