.subckt strobe_delay clk en lateb vdd vss
* enable gating, the line rests high while en is low
xdrive_n1 drive clk drive_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair well below the poly resistance
xdrive_n2 drive_mid en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pair well below the poly resistance
xdrive_p1 drive clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ well below the poly resistance
xdrive_p2 drive en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ well below the poly resistance

* rc section
* the mim bottom plate sits on vss, where the kit model's missing plate-to-substrate capacitance does not count
xr drive ramp vss rppd w=0.5u l=125u $ about 64 kohm, comparator clock 5.7 ns (fast_hot) to 6.5 ns (slow_cold) after ph1 rises
xc ramp vss cap_cmim w=10u l=10u $ 150 ff; the rc spreads about 1.47 to 1 over corners, but ph1 itself starts later at slow_cold
cwire_ramp ramp vss 2f

* sense and output
xsense_n late ramp vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long channel, small threshold mismatch and crowbar current on the slow ramp
xsense_p late ramp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ threshold near vdd/2
xout_n lateb late vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sharpens the sense edge
xout_p lateb late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sharpens the sense edge
.ends strobe_delay
