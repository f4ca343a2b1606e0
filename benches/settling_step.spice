* DAC steps 0.3 ns after the rising edge at 1 us, in three runs of one deck:
*   run 1: from minus to plus full scale, each integrator judged in the phase of its largest step;
*   runs 2 and 3: from mid-scale to plus and to minus full scale, each integrator judged in its first
*   integrating phase after the step, where its output starts at its common mode.
.param vcm={vdd/2} before=-0.4 after=0.4
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 10n {vdd})
vdacp dacp 0 pwl(0 {vcm+before} 1000.3n {vcm+before} 1000.8n {vcm+after})
vdacn dacn 0 pwl(0 {vcm-before} 1000.3n {vcm-before} 1000.8n {vcm-after})
rsourcep dacp inp 1k
rsourcen dacn inn 1k

* 40 MHz clock with three holds of 100 ns. Run 1 holds the phases that carry each integrator's
* largest step in the charge equations: the first ph2 after the step (INT1), the fourth ph1 (INT2) and
* the eighth ph2 (INT3). Runs 2 and 3 hold the first ph2 after the step (INT1), the ph1 that follows
* it (INT2) and the ph2 after that (INT3). A held phase leaves the same charge as a short one, so the
* clock resumes from where it stopped, each copy of the clock delayed by the holds before it. The
* hold times are clock times, before the delays of the earlier holds.
.param hold=100n h1=1020n h2=1106n h3=1195n
vclk0 clk0 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
vclk1 clk1 0 pulse(0 {vdd} {hold} 100p 100p 12.4n 25n)
vclk2 clk2 0 pulse(0 {vdd} {2*hold} 100p 100p 12.4n 25n)
vclk3 clk3 0 pulse(0 {vdd} {3*hold} 100p 100p 12.4n 25n)
bclk clksource 0 v = time < h1 ? v(clk0) : time < h1+hold ? 0 : time < h2+hold ? v(clk1) :
+ time < h2+2*hold ? vdd : time < h3+2*hold ? v(clk2) : time < h3+3*hold ? 0 : v(clk3)
rclk clksource clk 50

* bias input and the next stage
ibias vdd ibias 20u
cloadp outp 0 2p
cloadn outn 0 2p

* trim at code 16, input connected, comparator idle
xf inp inn outp outn clk en ibias vdd 0 0 0 0 0 vdd 0 vdd 0 comp vdd 0 filter

* from 5 ns into each judged phase, reltol 1e-3 and chgtol 5e-14 move the error by under a tenth of
* the 0.1% band from its value at reltol 1e-5 (Simulation time, settling)
.include $ROOT/benches/filter_tolerance.spice

.control
save v(outp) v(outn) v(xf.v1p) v(xf.v1n) v(xf.v2p) v(xf.v2n)
+ v(xf.ph1) v(xf.ph2) v(xf.ph1e) v(xf.ph2e) v(vdd)
* run 1: minus to plus full scale, the holds ending at 1.495 us
tran 0.1n 1.51u 0.95u uic
wrdata settling.txt v(xf.v1p)-v(xf.v1n) v(xf.v2p)-v(xf.v2n) v(outp)-v(outn)
+ v(xf.ph1) v(xf.ph2) v(xf.ph1e) v(xf.ph2e) v(vdd)
* run 2: mid-scale to plus full scale, the holds ending at 1.345 us
alterparam before=0
alterparam h2=1031n
alterparam h3=1045n
reset
tran 0.1n 1.36u 0.95u uic
wrdata settling_rise.txt v(xf.v1p)-v(xf.v1n) v(xf.v2p)-v(xf.v2n) v(outp)-v(outn)
+ v(xf.ph1) v(xf.ph2) v(xf.ph1e) v(xf.ph2e) v(vdd)
* run 3: mid-scale to minus full scale
alterparam after=-0.4
reset
tran 0.1n 1.36u 0.95u uic
rusage cputime
wrdata settling_fall.txt v(xf.v1p)-v(xf.v1n) v(xf.v2p)-v(xf.v2n) v(outp)-v(outn)
+ v(xf.ph1) v(xf.ph2) v(xf.ph1e) v(xf.ph2e) v(vdd)
.endc
