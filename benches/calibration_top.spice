* the clock runs before en rises, because d_cosim drives its outputs only from the first clock edge
* en falls at toff, after the calibration deck's last offset window.
* level is the held DAC code as a share of full scale, 0 for mid code; a parameter named
* dac would clash with the dac subcircuit of the harness
.param vcm={vdd/2} ten=50n toff=9.3u level=0
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 {ten} 0 {ten+10n} {vdd} {toff} {vdd} {toff+10n} 0)
vdacp dacp 0 {vcm+0.4*level}
vdacn dacn 0 {vcm-0.4*level}
rsourcep dacp inp 1k
rsourcen dacn inn 1k

* pin and wiring capacitance at the inputs. Without it the pins, which the open input gates leave with
* only their junctions behind 1 kOhm, stopped mismatch sample 3 at tt on a time step too small at the
* first trial code (2.416 us); with it the same run passed that point.
cpinp inp 0 100f
cpinn inn 0 100f
xh clk ibias outp outn vdd 0 harness
xip inp inn outp outn clk en ibias done vdd 0 dacsmoothingfilter
cwdone done 0 10f

.include $ROOT/benches/filter_tolerance.spice
* the whole IP's calibration keeps the default chgtol of 1e-14 over the file's 5e-14: at 5e-14 mismatch
* sample 14 at slow_cold stopped on a time step too small 0.76 ns after a clock edge during start-up
* (325.8 ns), and at 1e-14 the same deck ran all 14 samples past it, at 29% more time points; the latch's
* and the switches' own charges lie near 5e-14 (Calibration records, seeds 1 to 16)
.options chgtol=1e-14

* time-step guard at the enable edge, outside the IP: at slow_cold, mismatch sample 7 stopped on a
* time step too small 56.5 ns into the run, while en ramped through the clock generator's, the bias's
* and the strobe delay's enables. A breakpoint every 80 ps from 50 to 60 ns carries it through.
vguard guard 0 pulse(0 1 50n 80p 80p 1p 161p 62)
rguard guard 0 1k
* the same over the falling edge of en at toff: at slow_cold, mismatch sample 12 stopped on a time step too
* small 0.75 ns into it (Calibration records, seeds 1 to 16). Nothing before toff is read after it.
vguardoff guardoff 0 pulse(0 1 {toff} 80p 80p 1p 161p 62)
rguardoff guardoff 0 1k
