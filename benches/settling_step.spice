* DAC step from minus to plus full scale 0.3 ns after the rising edge at 1 us
.param vcm={vdd/2} amp=0.4
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 10n {vdd})
vdacp dacp 0 pwl(0 {vcm-amp} 1000.3n {vcm-amp} 1000.8n {vcm+amp})
vdacn dacn 0 pwl(0 {vcm+amp} 1000.3n {vcm+amp} 1000.8n {vcm-amp})
rsourcep dacp inp 1k
rsourcen dacn inn 1k

* 40 MHz clock with three holds of 100 ns, in the phases that carry each integrator's largest step in
* the charge equations: the first ph2 after the step (INT1), the fourth ph1 (INT2) and the eighth ph2
* (INT3). A held phase leaves the same charge as a short one, so the clock resumes from where it
* stopped, each copy of the clock delayed by the holds before it.
.param hold=100n h1=1020n h2={1106n+hold} h3={1195n+2*hold}
vclk0 clk0 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
vclk1 clk1 0 pulse(0 {vdd} {hold} 100p 100p 12.4n 25n)
vclk2 clk2 0 pulse(0 {vdd} {2*hold} 100p 100p 12.4n 25n)
vclk3 clk3 0 pulse(0 {vdd} {3*hold} 100p 100p 12.4n 25n)
bclk clksource 0 v = time < h1 ? v(clk0) : time < h1+hold ? 0 : time < h2 ? v(clk1) :
+ time < h2+hold ? vdd : time < h3 ? v(clk2) : time < h3+hold ? 0 : v(clk3)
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
tran 0.1n 1.51u 0.95u uic
rusage cputime
wrdata settling.txt v(xf.v1p)-v(xf.v1n) v(xf.v2p)-v(xf.v2n) v(outp)-v(outn)
+ v(xf.ph1) v(xf.ph2) v(xf.ph1e) v(xf.ph2e) v(vdd)
.endc
