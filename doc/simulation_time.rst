Simulation time
===============

A filter transient spends about 90% of its time evaluating devices, so its cost follows the number of
transistors and the number of time points. The sign-off must fit 250 CPU minutes and 40 minutes on 8
cores with the drawn core. Three measures hold it there.

* The filter transients (calibration, response, image, settling, startup and the drawn core's
  integrator bench) set reltol to 1e-3 and chgtol to 5e-14 in the deck, against 1e-4 and the default
  1e-14 in the configuration. Each was taken only where every figure moved by less than a tenth of its
  margin at tt, as the tables below show. The calibration (and the untrimmed record, which shares its top)
  returned to the default chgtol after a seed outside 1 to 8 stopped on a time step too small at 5e-14
  (Calibration records). thd ran at reltol 1e-3 with the default chgtol until the check
  at slow_cold below moved it by more than a tenth of its margin there; it now runs at reltol 1e-4 and
  chgtol 1e-15.
* The drawn ota is simulated from Magic's extraction with the fingers of each device merged into one
  device, as the schematic writes it (doc/failures/extracted_fingers.rst). With one device a finger the
  image bench took 1704 CPU seconds at tt instead of 145.
* Each bench runs only as long as its measurement needs: the response bench fits its 250 kHz tone over
  half a period with the offset (7 us of transient in place of 9 us), and the calibration bench ends
  0.6 us after done.

Tolerance against the figures
-----------------------------

Both columns come from ``signoff sim signoff/dacsmoothingfilter.toml BENCH --corner tt`` on the
netlists of commit 888ea42 (schematic), once with the configuration's reltol of 1e-4 and once with the
deck at 1e-3. CPU time is the user time of the whole command. Calibration ran with ``--samples 2``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - reltol 1e-4
     - reltol 1e-3
     - Tenth of the margin
     - CPU 1e-4
     - CPU 1e-3
   * - calibration
     - offset_mv, seed 1, at done and 0.5 us later
     - 1.371, 1.374 mV
     - 1.376, 1.378 mV
     - 0.08 mV
     - 2291 s
     - 961 s
   * - calibration
     - offset_mv, seed 2, at done and 0.5 us later
     - 1.148, 1.149 mV
     - 1.150, 1.150 mV
     - 0.08 mV
     -
     -
   * - calibration
     - final code, seeds 1 and 2
     - 12, 16
     - 12, 16
     - the same codes
     -
     -
   * - calibration
     - untrimmed_mv, seeds 1 and 2 (reported)
     - 5.148, 1.111 mV
     - 5.142, 1.113 mV
     - no limit
     -
     -
   * - response
     - flatness_db
     - 0.04406 dB
     - 0.04293 dB
     - 0.046 dB
     - 1084 s
     - 459 s
   * - response
     - attenuation_db
     - 43.29 dB
     - 43.18 dB
     - 1.33 dB
     -
     -
   * - response
     - power_mw
     - 5.4623 mW
     - 5.4619 mW
     - 0.054 mW
     -
     -
   * - thd
     - thd_db
     - -67.25 dB
     - -67.44 dB
     - 0.73 dB
     - 447 s
     - 197 s
   * - thd
     - swing_v, largest
     - 0.2318 V
     - 0.2314 V
     - 0.0018 V
     -
     -
   * - image
     - image_db
     - 61.61 dB
     - 61.48 dB
     - 3.16 dB
     - 313 s
     - 145 s
   * - settling
     - settle_ns, largest
     - 9.145 ns
     - 9.158 ns
     - 0.19 ns
     - 252 s
     - 150 s
   * - startup
     - settle_us, largest
     - 0.9501 us
     - 0.9501 us
     - 0.005 us
     - 362 s
     - 161 s

The response rows of that comparison ran the earlier 9 us deck. The present deck's fit over half a period,
applied to the same waveforms, gives -6.0277 dB at 250 kHz against -6.0279 dB from the whole period.
The integrator bench of the drawn core takes the settling bench's setting.

The sign-off as it stands
-------------------------

``.ci/run`` on a fresh clone of commit 736443f with an empty HOME took 11674 CPU seconds and 1682 s of
wall time for the setup, the tests, the layout build and ``signoff run`` of signoff/dacsmoothingfilter.toml
on 8 cores, and ``signoff run -j 8`` of signoff/dacsmoothingfilter_core.toml in the same clone took 365
CPU seconds and 180 s. Together that is 201 CPU minutes and 31 minutes, against 250 and 40. For its
first 10 minutes the run shared the machine with the last three runs of ``make calibration-seeds``.
The clock rows' mismatch samples at slow_cold and fast_hot were added after that run. ``.ci/run`` on a
fresh clone of commit fdad2fa, with them and on an otherwise idle machine, took 10534 CPU seconds and
1574 s of wall time for everything, both configurations included: 176 CPU minutes and 26 minutes.

Each bench's time in that run is the time between its deck being written and its last output, with 8
runs on 8 cores, so it is close to the run's CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - One run at tt
     - All runs
   * - calibration
     - 9 (3 seeds at each corner)
     - 739 s
     - 6531 s
   * - response
     - 3
     - 449 s
     - 1406 s
   * - thd
     - 3
     - 238 s
     - 727 s
   * - startup (both rails)
     - 3
     - 183 s
     - 548 s
   * - comparator
     - 39 (12 seeds and nominal at each corner)
     - 13 s
     - 516 s
   * - image
     - 3
     - 165 s
     - 492 s
   * - settling
     - 3
     - 160 s
     - 473 s
   * - stability
     - 3
     - 76 s
     - 337 s
   * - headroom
     - 3
     - 98 s
     - 283 s
   * - clkgen
     - 6 (3 seeds at tt and nominal at each corner)
     - 44 s
     - 272 s
   * - trim
     - 9
     - 5 s
     - 50 s
   * - noise
     - 3
     - 6 s
     - 24 s
   * - switch
     - 3
     - under 1 s
     - 1 s

The planted CMFB fault reran the startup row at every corner in 201 s. In the drawn core's run the
integrator bench took 173 s for both corners.

After the top-plate and clock changes
-------------------------------------

``.ci/run`` on a fresh clone of commit 5626f0a (tg_top on the top plates, the clock generator resized for
the filter's loads, vcmo lowered), with an empty HOME on an otherwise idle machine, took 15658 CPU seconds
and 2333 s of wall time for everything, both configurations included: 261 CPU minutes and 39 minutes. The
CPU time is over the budget of 250 minutes; the wall time is within 40.

The image bench at tt, each run once with ``signoff sim signoff/dacsmoothingfilter.toml image --corner tt``
on 8 cores shared by six runs, took these user times:

.. list-table::
   :header-rows: 1

   * - Circuit
     - CPU
   * - commit 0f99548 (tg top plates, old clock generator)
     - 173 s
   * - commit b3694ea (tg_top, resized clock generator)
     - 223 s
   * - tg_top with the old clock generator
     - 182 s
   * - tg top plates with the resized clock generator
     - 219 s

The resized generator costs most of the difference: its drivers, at about twice the width each load
asks, give phase edges about twice as steep, and the simulator takes more time points at each edge. The
calibration runs of ``make calibration-seeds`` took about 13 CPU minutes each against 9.4 before, partly
while another record shared the machine. The charge floor below brings the sign-off back within its budget.

The charge floor
----------------

Counting the time points of the image deck at tt over its first microsecond shows where the steps go. At
reltol 1e-3 it took 7170 accepted and 2372 rejected time points. The time-step control holds the
truncation error of every charge to reltol times the larger of the charge and chgtol, and the gate charges
of small devices, in the clock generator's logic above all, sit below the default chgtol of 1e-14 C. With
chgtol at 1e-13 the same microsecond took 4111 accepted and 991 rejected points and 39% less CPU time.
The other settings tried on the same microsecond: trtol 15 saved 27%; vntol 1e-5 and abstol 1e-10 saved
nothing.

chgtol 1e-13 was taken first and failed in CI: a clock edge was crossed in two steps and one run
stopped on 'timestep too small' (doc/failures/chgtol_clock_edge.rst). The decks now set 5e-14, where the
first 0.4 ns of the same edge takes nine steps against twenty at the default, and thd keeps the default,
since its figure moved by more than a tenth of its margin at both settings.

Each bench below ran once at tt with ``signoff sim signoff/dacsmoothingfilter.toml BENCH --corner tt``
(the integrator bench with signoff/dacsmoothingfilter_core.toml), on the netlists of commit 4499b01 with
ota and cint extracted, in three copies: the configuration's reltol 1e-4 (the deck's options line taken
out), the deck's reltol 1e-3, and reltol 1e-3 with chgtol 5e-14. Calibration ran with ``--samples 2``. CPU
time is the user time of the whole command, with 3 to 9 such runs sharing the 8 cores at once; it was not
measured on an idle machine, so the columns compare settings better than they give absolute times. The
tenth of the margin is taken from the 1e-4 figure.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - reltol 1e-4
     - reltol 1e-3
     - 1e-3, chgtol 5e-14
     - Tenth of the margin
     - CPU 1e-4
     - CPU 1e-3
     - CPU chgtol 5e-14
   * - calibration
     - offset_mv, seed 1, at done and 0.5 us later
     - 0.0393, 0.0356 mV
     - 0.0373, 0.0337 mV
     - 0.0423, 0.0347 mV
     - 0.08 mV
     - 3306 s
     - 1614 s
     - 994 s
   * - calibration
     - offset_mv, seed 2, at done and 0.5 us later
     - 0.0162, 0.0164 mV
     - 0.0160, 0.0160 mV
     - 0.0227, 0.0229 mV
     - 0.08 mV
     -
     -
     -
   * - calibration
     - final code, seeds 1 and 2
     - 15, 15
     - 15, 15
     - 15, 15
     - the same codes
     -
     -
     -
   * - calibration
     - untrimmed_mv, seeds 1 and 2 (reported)
     - 1.155, 1.394 mV
     - 1.153, 1.396 mV
     - 1.156, 1.389 mV
     - no limit
     -
     -
     -
   * - response
     - flatness_db
     - 0.04707 dB
     - 0.04613 dB
     - 0.04583 dB
     - 0.045 dB
     - 1205 s
     - 624 s
     - 384 s
   * - response
     - attenuation_db
     - 43.57 dB
     - 43.49 dB
     - 43.44 dB
     - 1.36 dB
     -
     -
     -
   * - response
     - power_mw
     - 5.5653 mW
     - 5.5655 mW
     - 5.5643 mW
     - 0.043 mW
     -
     -
     -
   * - response
     - kick_mv (reported)
     - 10.01 mV
     - 9.99 mV
     - 10.06 mV
     - no limit
     -
     -
     -
   * - image
     - image_db
     - 61.89 dB
     - 61.81 dB
     - 61.69 dB
     - 3.19 dB
     - 462 s
     - 195 s
     - 146 s
   * - settling
     - settle_ns, largest
     - 9.843 ns
     - 9.869 ns
     - 9.886 ns
     - 0.116 ns
     - 363 s
     - 198 s
     - 171 s
   * - integrator (drawn core)
     - settle_ns, largest
     - 9.843 ns
     - 9.869 ns
     - 9.886 ns
     - 0.116 ns
     - 376 s
     - 215 s
     - 148 s
   * - startup
     - settle_us, largest
     - 0.7001 us
     - 0.7001 us
     - 0.7001 us
     - 0.030 us
     - 534 s
     - 236 s
     - 189 s
   * - startup
     - final_error_mv, largest (inside the 20 mV band)
     - 4.96 mV
     - 4.49 mV
     - 4.28 mV
     - 1.5 mV
     -
     -
     -
   * - thd
     - thd_db
     - -72.96 dB
     - -72.3 dB (CI run of 5626f0a)
     - -70.05 dB
     - 1.30 dB
     - 627 s
     -
     - 216 s

Every figure of calibration, response, image, settling, integrator and startup moves by less than a tenth
of its margin, so those decks take chgtol 5e-14. thd moves by 2.91 dB, more than its tenth of 1.30 dB, and
keeps the default chgtol with reltol 1e-3. The thd figure at reltol 1e-3 in the table is from the CI run of
commit 5626f0a, whose netlists are the same; thd was not rerun at 1e-3 here.

``signoff sim`` at tt alone took the calibrated offsets of 0.02 to 0.05 mV for a figure printed in another
unit and did not judge the row; the calibration bench now declares offset_mv as printed in mV.

The sign-off with the charge floor
----------------------------------

``.ci/run`` on a fresh clone of commit faf1c8b, with an empty HOME on an otherwise idle machine, took 11227
CPU seconds and 1656 s of wall time for everything, both configurations included: 187 CPU minutes and 28
minutes, against 250 and 40. It ended SIGNOFF OPEN for the filter, with only the pending rows failing, and
SIGNOFF PASS for the drawn core. The run of commit 1db319e, at chgtol 1e-13, had taken 173 CPU minutes and
24 minutes but ended SIGNOFF FAIL (doc/failures/chgtol_clock_edge.rst).

Each bench's time in the run of faf1c8b, measured as before from its deck being written to its last output
with 8 runs on 8 cores:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - One run at tt
     - All runs
   * - calibration
     - 9 (3 seeds at each corner)
     - 534 s
     - 4915 s
   * - response
     - 3
     - 411 s
     - 1230 s
   * - thd
     - 3
     - 323 s
     - 937 s
   * - clkgen
     - 12 (3 seeds and nominal at each corner)
     - 53 s
     - 616 s
   * - comparator
     - 39 (12 seeds and nominal at each corner)
     - 14 s
     - 557 s
   * - startup (both rails)
     - 3
     - 177 s
     - 534 s
   * - settling
     - 3
     - 158 s
     - 480 s
   * - image
     - 3
     - 132 s
     - 440 s
   * - headroom
     - 3
     - 119 s
     - 358 s
   * - stability
     - 3
     - 79 s
     - 312 s
   * - trim
     - 9
     - 6 s
     - 56 s
   * - noise
     - 3
     - 10 s
     - 40 s
   * - switch
     - 3
     - under 1 s
     - 1 s

The planted CMFB fault reran the startup row at every corner in 165 s, and the drawn core's configuration
took 148 s for its integrator bench at both corners. ``.ci/run`` on a fresh clone of commit 2c4d8a0, where the
tolerances of those benches come from one included file, printed the same figures and took 10849 CPU seconds
and 1602 s: 181 CPU minutes and 27 minutes.

Settling against a held phase
-----------------------------

The settling and integrator benches share one step deck, which holds the clock 100 ns in each judged phase and
runs to 1.51 us. Its tolerances must resolve a tenth of the 0.1% band, which is 10 uV for INT3's step of about
96 mV. The deck was run at slow_cold and 85 C with ``signoff sim signoff/dacsmoothingfilter.toml settling
--corner slow_cold --at temp=85 --schematic`` at three settings, on the netlists of commit 86768b3 with 1.0 pF
of padding on INT1 and INT2 and the schematic ota. The error difference is the largest difference, in units of
the band, between the error against time at that setting and at reltol 1e-5, from 5 ns into each judged phase
to 30 ns.

.. list-table::
   :header-rows: 1

   * - Setting
     - settle_ns, INT1, INT2, INT3
     - Error difference from reltol 1e-5
     - CPU
   * - reltol 1e-5
     - 9.807, 10.31, 7.303 ns
     -
     - 531 s
   * - reltol 1e-4 (the configuration's)
     - 9.807, 10.31, 7.301 ns
     - 0.035 of the band at most
     - 270 s (a run at tt of the same deck, from the 541 s of two)
   * - reltol 1e-3, chgtol 5e-14
     - 9.808, 10.31, 7.304 ns
     - 0.085 of the band at most (INT1 at 5 ns), 0.006 from 8 ns on
     - 137 s

The deck takes reltol 1e-3 with chgtol 5e-14 from benches/filter_tolerance.spice, as the other filter transients
do. CPU is the user time of the whole command on a machine shared with other runs.

The sign-off after the review repairs
-------------------------------------

``.ci/run`` on a fresh clone of commit 5fdeed2, with an empty HOME, took 13404 CPU seconds and 1929 s of wall
time for everything, both configurations included: 223 CPU minutes and 32 minutes, against 250 and 40. Niced
record runs shared the machine at lower priority. In the run of commit 80f7ec0, with the same netlists, the
calibration bench took 7367 s for its 9 runs (812 s at tt), response 1498 s, thd 1120 s, settling 780 s for
its 6 runs (123 s at tt, -20 C), clkgen 618 s, startup 565 s, comparator 564 s, image 557 s, headroom 536 s,
stability 318 s, strobe 85 s for 12 runs, trim 52 s and noise 35 s, each measured from its deck being written to
its last output.

``.ci/run`` on a fresh clone of commit cba363e, with an empty HOME and nothing else running, took 17516 CPU
seconds and 2431 s of wall time: 292 CPU minutes and 41 minutes. It adds the logic bench and the flow script
(about 2 CPU minutes together) and a time-step guard over the enable ramp of the calibration deck. Measured from
each deck being written to its last output, every bench took 25 to 45% longer than in the run of commit 5fdeed2,
including image (7.5 to 10.2 minutes over its 3 runs) and clkgen (9.2 to 12.0), whose decks did not change, and
calibration 115 to 141 minutes over its 9 runs.

With the model bench
--------------------

``.ci/run`` on a fresh clone of commit fb0e6e2, with an empty HOME and nothing else running, took 17213 CPU
seconds of user time and 2735 s of wall time for everything, both configurations included: 287 CPU minutes and
46 minutes, against 350 and 50. It adds the model bench and two planted faults. The model bench's 27 runs (nominal
and seeds 1 to 8 at each corner) spent 2128 CPU seconds in ngspice: settling 867 s, settling1 330 s, ota 375 s
(one run again without node sets), trim 164 s, comparator 65 s and the three transistor agreement runs 327 s. A
seeded run takes about a minute. The planted faults, which rerun the startup row, model_offset at every corner
and seed, and the logic bench, took 720 s of the run's wall time. The filter's sign-off took 1852 s of wall time
for its rows.

The run of commit 1981010 before it failed on three runs (doc/failures/calibration_input_pin_timestep.rst and
doc/model.rst) and took 15687 CPU seconds and 41 minutes without the drawn core's configuration, which did not
start.

Clock benches on the filter's gates
-----------------------------------

The clkgen and strobe benches load every clock line with the switch gates that it drives in the filter, 140
kit devices a generator (Clock generator on the filter's own gates). User time of one nominal run at tt
(``signoff sim signoff/dacsmoothingfilter.toml BENCH --corner tt --samples 0 -j 1``, a machine shared with
other runs), before on commit b8b5f1d and after on the circuit and benches of commit 00edc2b:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in the sign-off
     - Before
     - After
   * - clkgen
     - 12 (3 samples and nominal at each corner)
     - 63.9 s
     - 66.5 s
   * - strobe
     - 12 (3 samples and nominal at each corner)
     - 8.8 s
     - 18.1 s and 20.3 s

The strobe bench's 12 runs at tt, slow_cold and fast_hot with 3 samples took 178 s and 204 s of user time in
two runs of the same circuit.

THD at slow_cold
----------------

THD has the thinnest locked margin, 2.2 dB at slow_cold, and comes from top-plate charges of 1 to 2 fC,
below the default chgtol of 1e-14 C. ``signoff sim signoff/dacsmoothingfilter.toml thd --corner
slow_cold`` on the netlists of commit b8b5f1d, with the deck's options line changed in a copy:

.. list-table::
   :header-rows: 1

   * - Deck options
     - thd_db
     - User time
   * - reltol 1e-3, default chgtol (CI run of commit fb0e6e2)
     - -62.16 dB
     -
   * - reltol 1e-4, chgtol 1e-15
     - -62.83 dB
     - 1180.5 s
   * - reltol 1e-4, chgtol 1e-16
     - -62.76 dB
     - 1411 s

Tightening the charge floor from 1e-15 to 1e-16 moves the figure by 0.07 dB, so 1e-15 has converged it;
the looser setting was 0.67 dB pessimistic, more than a tenth of the margin (0.22 dB). The deck now keeps
reltol 1e-4 and chgtol 1e-15. The runs shared the machine with other simulations, so the user times are
upper figures. The swing that the same deck reads on the p sides at slow_cold in the 1e-15 run was
0.2287 V, 0.2378 V and 0.2180 V at the three OTA outputs.

The calibration's trip ramps and guard
--------------------------------------

The calibration bench measures the comparator's trip point in each swap state after the calibration
(doc/failures/calibration_trip_reference.rst) and holds the time step short around every strobe. Time points
of one run at slow_cold, seed 1, counted from the deck's own output:

.. list-table::
   :header-rows: 1

   * - Bench
     - 0 to 2.4 us
     - 2.4 to 8.53 us (the searches)
     - 8.53 to 9.3 us
     - Trip ramps
     - Total
   * - commit 89c8d85: guard on the comparator clock alone, one ramp with the clock running
     - 12,848
     - 31,084
     - 3,840
     - 6,391
     - 54,163
   * - commit eb2e2d7: guard over the whole strobe cycle, two ramps with the clock running
     - 12,855
     - 36,853
     - 3,840
     - 12,621
     - 66,169

The run of commit eb2e2d7 took about 24 CPU minutes at slow_cold on a machine running eight simulations,
and the runs at tt and fast_hot about 23. The kept bench holds the clock low through its ramps and wakes the
guard at the clock edge before a strobe; its cost is that of the sign-off run below.

The power-down bench simulates 302 us, and took about 7 minutes of wall time a corner on a machine with
three other simulations running (commit 8b2d531, before the clock generator lost its early-complement
capacitors). With the largest step raised from 10 ns to 200 ns it read 0.0743079 uA at tt, against
0.0743081 uA in the sign-off run below at 10 ns, on the same netlists; its time was taken on a loaded
machine and not compared, so the deck keeps its step.

The sign-off run of commit 22fa910
----------------------------------

``.ci/run`` on a fresh clone of commit 22fa910, with an empty HOME and nothing else running, took 31893 CPU
seconds of user time and 72 minutes 29 s of wall time, and ended SIGNOFF FAIL on the filter's configuration
(output_swing missed, and the image run at slow_cold stopped), so the drawn core's configuration did not
run: 533 CPU minutes and 72.5 minutes against the 450 and 60 that the architecture holds. Measured from each
deck being written to its last output: calibration 14467 s for its 9 runs (25.7 to 27.8 minutes each), thd
4229 s, response 1851 s, powerdown 1410 s, settling 1218 s, clkgen 942 s, startup 787 s, headroom 719 s,
comparator 699 s for 39 runs, image 520 s, stability 402 s, strobe 211 s, trim 60 s and noise 36 s; the
three planted faults took 518 s of the run's wall time. The calibration runs cost nearly twice the 115 to 141
CPU minutes of the earlier runs: the default chgtol (29% more time points in start-up on the deck cut at 0.34 us), the
trip ramps and the guard. The overrun is listed in signoff/pending.

After that run the image deck took the default chgtol of 1e-14 over the 5e-14 of the shared tolerance file,
as the calibration had: ``signoff sim signoff/dacsmoothingfilter.toml image --corner slow_cold`` then ran
through (61.54 dB, against 61.6 dB in the run of commit fb0e6e2 at 5e-14). Its other corners were not rerun,
and the other decks that keep 5e-14 (response, settling, startup) ran through at every corner in that run.

The sign-off run of commit 53cfe3a
----------------------------------

``.ci/run`` on a fresh clone of commit 53cfe3a, with an empty HOME and nothing else running, took 33948 CPU
seconds of user time (566 CPU minutes) and 77 minutes 36 s of wall time, and ended SIGNOFF FAIL on the
filter's configuration (output_swing, listed; no operating point in one model run; one planted fault that no
longer applied), so the drawn core's configuration did not run. Measured from each deck being written to its
last output: calibration 18002 s for its 9 runs (up to 35 minutes each), thd 3532 s (up to 20 minutes a
corner), settling 2590 s, the model bench 2586 s for its 27 runs, response 1668 s, powerdown 1023 s, image
800 s, startup 682 s, clkgen 660 s, comparator 563 s, headroom 556 s, stability 457 s, strobe 156 s, flow 83 s,
trim 54 s and noise 29 s; the three planted faults took 436 s of the run's wall time.

The settling deck now runs three transients, the step from minus to plus full scale to 1.51 us and the two
steps from mid-scale to 1.36 us each, every one from its own start at zero, so a run costs about 2.1 times
the single step before (1218 s for the six runs of the sign-off run of commit 22fa910). The same deck serves
the drawn core's integrator bench: ``signoff sim signoff/dacsmoothingfilter_core.toml integrator`` took
3091 s of user time for its four runs on a machine with other simulations running. The widened gates of the
common-mode feedback cost time points as well: the same mid-scale settling transient at slow_cold took 205 s
of user time with them and 186 s with the NMOS boost doubled instead, both on a machine running five other
simulations. The calibration runs went from 26 to 28 minutes to up to 35 minutes.

After that run the model bench's OTA deck got a node set on each cmfb node, and the planted fault
cmfb_refresh_phase was written again against the redrawn ota; each was checked by its own runs, named in the
README, not by a whole sign-off. The drawn core's configuration, run alone on commit bcfe8b4, took 1716 s of
user time and 7 minutes 37 s of wall time and ended SIGNOFF PASS.
