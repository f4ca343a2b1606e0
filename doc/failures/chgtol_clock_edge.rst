Clock edges skipped at chgtol 1e-13
===================================

To bring the sign-off back within its CPU budget, the filter transients other than thd were given
chgtol 1e-13 (commit 1db319e). Every figure at tt moved by less than a tenth of its margin, and the image
deck's first microsecond took 39% less CPU time. ``.ci/run`` on a fresh clone of that commit took 173 CPU
minutes and 24 minutes, but ended SIGNOFF FAIL: the response bench at fast_hot stopped in its 9 MHz
transient with ``Timestep too small; time = 5.753e-07, timestep = 1.25e-21: trouble with node
"xf.xclk.clk_low"``, so passband_flatness and attenuation_9mhz had no value there.

Cause
-----

The same transient, run alone from the CI run's deck up to 0.7 us, stops at the same time point. Its
waveforms show the clock's rising edge at 575 ns crossed in two steps: 575.0 to 575.1 ns (the end of the
source's ramp, a breakpoint) and 575.1 to 575.3 ns, across which the enable gate's output clk_low falls from
1.32 V to 0 V, clk_high rises, one request line falls and a delay line's drive rises. The charges of those
small gates sit below the charge floor, so their truncation error was not held, and the simulator found no
solution at the next point down to a step of 1e-21 s. Just before it stops, the r3_cmc model of a delay
line's rppd warns of a voltage beyond its vmax, a sign of the Newton iterations straying. The same
transient runs past that point at chgtol 5e-14 (nine steps across the first 0.4 ns of that edge) and at the
default 1e-14 (twenty). Raising itl4 to 40 or gmin to 1e-11 at chgtol 1e-13 did not help, and neither
would have removed the cause.

Fix
---

The decks set chgtol 5e-14. At tt every figure of calibration, response, image, settling, startup and the
drawn core's integrator bench still moves by less than a tenth of its margin (Simulation time, the charge
floor), and the response bench at fast_hot runs through. thd keeps the default chgtol: its figure moved by
2.23 dB at 1e-13 and 2.91 dB at 5e-14 against a tenth of the margin of 1.30 dB.

Figures of the chgtol 1e-13 try at tt, against reltol 1e-4: calibration offsets 0.0490 and 0.0421 mV
(seed 1) and 0.0220 and 0.0189 mV (seed 2) with codes 15 and 15, flatness 0.04548 dB, attenuation
43.43 dB, power 5.5649 mW, image 61.48 dB, settling 9.889 ns, startup 0.7001 us, thd -70.73 dB. CPU time
of the same runs: calibration 921 s for two samples, response 323 s, image 131 s, settling 151 s, startup
155 s, integrator 144 s, thd 195 s.
