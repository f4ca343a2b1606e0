* the IP: filter with its calibration logic, which runs through d_cosim and drives the
* analog blocks through kit standard cells
.subckt dacsmoothingfilter inp inn outp outn clk en ibias done vdd vss
xf inp inn outp outn clk en ibias trim4 trim3 trim2 trim1 trim0 isolate isolateb swap swapb strobeclk comp vdd vss filter

* logic
* the 200 ps delay is the kit flip-flop's clock-to-q at light load
abridge_in [clk en comp] [clk_d en_d comp_d] bridge_in
alogic [clk_d en_d comp_d] [trim4_d trim3_d trim2_d trim1_d trim0_d isolate_d swap_d strobe_d done_d] cal_logic
abridge_out [trim4_d trim3_d trim2_d trim1_d trim0_d isolate_d swap_d strobe_d done_d]
+ [trim4_l trim3_l trim2_l trim1_l trim0_l isolate_l swap_l strobe_l done_l] bridge_out
.model bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p)
.model cal_logic d_cosim(simulation="$ROOT/build/cosim/cal_ctrl_cosim.so" delay=200p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20p t_fall=20p)

* output drivers
xbt4 trim4 trim4_l vdd vss sg13g2_buf_1
xbt3 trim3 trim3_l vdd vss sg13g2_buf_1
xbt2 trim2 trim2_l vdd vss sg13g2_buf_1
xbt1 trim1 trim1_l vdd vss sg13g2_buf_1
xbt0 trim0 trim0_l vdd vss sg13g2_buf_1
xbiso isolate isolate_l vdd vss sg13g2_buf_1
xiiso isolateb isolate vdd vss sg13g2_inv_1
xbswp swap swap_l vdd vss sg13g2_buf_1
xiswp swapb swap vdd vss sg13g2_inv_1
xbdone done done_l vdd vss sg13g2_buf_1

* comparator clock
* strobe is high for one clock, and the delay line's copy of the clock rises about 6 ns into ph1, so
* the comparator fires once a strobe, while the output is held after the kick and before any phase switches
xbstb strobe strobe_l vdd vss sg13g2_buf_1
xiclk late lateb vdd vss sg13g2_inv_1
xastb strobeclk strobe late vdd vss sg13g2_and2_1

* estimated wiring
cwtrim4 trim4 vss 10f
cwtrim3 trim3 vss 10f
cwtrim2 trim2 vss 10f
cwtrim1 trim1 vss 10f
cwtrim0 trim0 vss 10f
cwstb strobeclk vss 10f

* strobe delay line, last, so that every other instance keeps its mismatch draw
xdelay clk en lateb vdd vss strobe_delay
.ends dacsmoothingfilter
