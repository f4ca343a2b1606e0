* bench surroundings of the filter: 40 MHz clock with 100 ps edges behind 50 Ohm,
* the 20 uA bias input and the 2 pF loads of the next stage
.subckt harness clk ibias outp outn vdd vss
vclk clksource vss pulse(0 {vdd} 0 100p 100p 12.4n 25n)
rclk clksource clk 50
ibias vdd ibias 20u
cloadp outp vss 2p
cloadn outn vss 2p
.ends harness

* DAC behind 1 kOhm a side, a 1 MHz tone at 10 MS/s with codes updated 0.3 ns after every fourth
* rising clock edge; the codes sit at the odd multiples of 18 degrees
.subckt dac inp inn vss params: amp=0.4
.param vcm={vdd/2} s0=0.309017 s1=0.809017 s2=1 s3=0.809017 s4=0.309017
+ s5=-0.309017 s6=-0.809017 s7=-1 s8=-0.809017 s9=-0.309017
vdacp dacp vss pwl(0 {vcm+amp*s9} 0.3n {vcm+amp*s9} 0.8n {vcm+amp*s0}
+ 100.3n {vcm+amp*s0} 100.8n {vcm+amp*s1} 200.3n {vcm+amp*s1}
+ 200.8n {vcm+amp*s2} 300.3n {vcm+amp*s2} 300.8n {vcm+amp*s3}
+ 400.3n {vcm+amp*s3} 400.8n {vcm+amp*s4} 500.3n {vcm+amp*s4}
+ 500.8n {vcm+amp*s5} 600.3n {vcm+amp*s5} 600.8n {vcm+amp*s6}
+ 700.3n {vcm+amp*s6} 700.8n {vcm+amp*s7} 800.3n {vcm+amp*s7}
+ 800.8n {vcm+amp*s8} 900.3n {vcm+amp*s8} 900.8n {vcm+amp*s9}
+ 1000n {vcm+amp*s9}) r=0
vdacn dacn vss pwl(0 {vcm-amp*s9} 0.3n {vcm-amp*s9} 0.8n {vcm-amp*s0}
+ 100.3n {vcm-amp*s0} 100.8n {vcm-amp*s1} 200.3n {vcm-amp*s1}
+ 200.8n {vcm-amp*s2} 300.3n {vcm-amp*s2} 300.8n {vcm-amp*s3}
+ 400.3n {vcm-amp*s3} 400.8n {vcm-amp*s4} 500.3n {vcm-amp*s4}
+ 500.8n {vcm-amp*s5} 600.3n {vcm-amp*s5} 600.8n {vcm-amp*s6}
+ 700.3n {vcm-amp*s6} 700.8n {vcm-amp*s7} 800.3n {vcm-amp*s7}
+ 800.8n {vcm-amp*s8} 900.3n {vcm-amp*s8} 900.8n {vcm-amp*s9}
+ 1000n {vcm-amp*s9}) r=0
rsourcep dacp inp 1k
rsourcen dacn inn 1k
.ends dac
