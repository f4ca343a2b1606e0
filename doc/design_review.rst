Design review
=============

The plan was reviewed before any circuit design by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by hand and with small numerical
calculations, and nothing was simulated. Every fix below is part of the design. A case whose part is not built yet names the part that will carry its test.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 5-bit trim with a 20 mV untrimmed and 10 mV comparator offset budget pins the first search at code 31 at
       slow_cold and leaves up to 3.5 mV at fast_hot after the average is rounded.
     - blocks offset_calibrated, model_offset
     - The budgets are 12 mV untrimmed and 6 mV comparator offset (4 sigma). The trim unit is a copy of the OTA
       bias, so the output LSB stays between 1.16 and 1.5 mV. The average of the two codes rounds half up against
       the one-sided error of each search. The specification fixes 5 bits, so a sixth bit was not added.
     - Waiting for the model: forced offsets of plus and minus 12 mV and 6 mV in all four sign combinations at each
       corner's LSB, and the logic bench with searches pinned at both code ends. Transistors: the calibration bench.
   * - R2
     - A shunt input short that closes 1 us after enable leaves a DAC code across the input, and the search trims
       it out as offset (6.5 mV with the DAC at full scale).
     - blocks offset_calibrated
     - isolate is in the reset state of cal_ctrl. Series tg_in gates open the input behind the source resistors and
       tg ties hold both sampling plates at vcmo.
     - Calibration bench. The variants with the DAC at plus and minus full scale and with a running tone, and the
       en-low pulse at 4 us, are waiting for the corner work.
   * - R3
     - done rose 8 clocks after the final code while the output still rang (5.0 mV at done).
     - blocks offset_calibrated
     - done rises 40 clocks after the final code.
     - Calibration bench, offset at done and 0.5 us later: 0.47 to 1.37 mV on seeds 1 to 3 at tt.
   * - R4
     - Decision waits assumed a 160 ns pole. The slow pair is at 184 ns and rings with 27.5% overshoot, so a
       16-LSB step still carries 0.3 LSB after 28 clocks.
     - degrades offset_calibrated
     - Waits by step size from the ringing envelope: 60 clocks at start, 28, 23, 18 and 13 for steps of 8 to 1 LSB,
       and 33 for the first swapped trial.
     - Coefficient script, residue at each wait (tests/test_coefficients.py). The charge equations give first
       counts below 0.25 LSB of 31, 23, 21, 10 and 8 clocks, so the planned waits hold with margin.
   * - R5
     - One OTA cell with three loads. INT1 and INT2 lightly loaded have 53 degrees of margin integrating and about
       19 degrees holding.
     - blocks stability, stability_cm
     - 1.6 pF padding on the INT1 and INT2 outputs, so every OTA drives about 2.9 pF integrating and 2.0 pF holding.
     - Stability bench, every OTA in both phases, differential and common mode.
   * - R6
     - V2 swings 0.213 V a side at 625 kHz and V1 passes 0.3 V a side above 1.85 MHz at full scale at 1.08 V.
     - degrades thd
     - Swing budget of 0.25 V a side with at most 0.1 V saturation voltage per stacked device. Full scale is stated
       up to 1.85 MHz at 1.08 V.
     - THD bench prints the peak swing of every OTA output beside thd_db.
   * - R7
     - Phases of 11.5 ns with gaps up to 1.0 ns and a 0.5 ns early lead leave a 10.96 ns transfer window at
       slow_cold with a 40 ps duty skew.
     - degrades settling
     - Gaps of 0.2 to 0.7 ns and early leads of 0.2 to 0.4 ns, for an 11.4 ns window at 49.5% to 50.5% duty.
     - Clock generator bench at both duty cycles and every corner, with the filter's switch load. Runs outside CI
       at fast_hot and -20 C on 3 seeds and at slow_cold and 85 C stayed inside the gap and lead limits.
   * - R8
     - 60 dB of DC gain at a feedback factor of 0.75 leaves 0.133% static error, and six time constants leave 0.25%.
     - degrades settling
     - DC gain of at least 66 dB at every corner, a 6.9 time-constant budget and a folding-pole ratio of at least 3.
     - Stability bench (dc_gain_db, pole_ratio) and the settling bench.
   * - R9
     - 130 to 490 CPU minutes for the whole sign-off.
     - blocks CI
     - A 200 CPU-minute cap, 3 seeds for the calibration rows, benches sized to their measurement, and the cost of
       one calibration run measured early.
     - Replaced by R10. The sign-off now takes 201 CPU minutes and 31 minutes on 8 cores with the drawn core
       (doc/simulation_time.rst), within the 250 and 40 that R10 sets.
   * - R14
     - The transistor calibration must hold on the mismatch seed with the largest untrimmed offset, but signoff
       runs a row on seeds 1 to N only, and seed k of a block bench is another draw than seed k of the whole IP,
       because draws follow the order of instances. The seed cannot be chosen.
     - blocks offset_calibrated on the worst seed
     - The outer codes are covered instead by the trim transfer of all 32 codes on transistors at every corner
       with mismatch samples, and by the transistor calibration on seeds 1 to 8 at slow_cold, where the reach is
       smallest, as a recorded make target.
     - Trim transfer rows trim_monotonic (no reversed step), trim_step (0.5 to 1.5 LSB) and trim_reach (at
       least the 12 mV budget plus 4 sigma of the comparator, 18 mV) at every corner with 3 samples;
       doc/records.rst for the 8 seeds. The worst-seed case itself stays listed in signoff/pending with a
       reason that starts with 'tool:'.

Review of the first landing
---------------------------

The first landing was read as netlists and waveforms, its sign-off was repeated on a fresh clone, and one
bench was profiled. The cases below come from that reading.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The sign-off took about 460 CPU minutes and 97 minutes of a fresh clone's CI, and 90% of a filter
       transient is device evaluation. The calibration rows ran last.
     - blocks CI
     - The locked rows begin with the calibration rows. The filter transients run at reltol 1e-3, where
       each figure moved by less than a tenth of its margin at tt, and the drawn ota is simulated with its
       fingers merged. Benches run only as long as their measurement needs.
     - doc/simulation_time.rst, with both tolerances of every changed bench; the README states the
       sign-off's CPU and wall time with its run.
   * - R11
     - Attenuation at 9 MHz is 43.3 dB on transistors and 39.4 dB from the charge equations. The held samples
       agree with the equations; C12's bottom plate kicks outp at the start of ph1.
     - blocks model_agreement
     - The model is to carry the waveform within each clock (next step). The response bench prints the
       held-sample attenuation beside the whole-waveform one.
     - Response bench: attenuation_held_db beside attenuation_db; doc/output_kick.rst.
   * - R12
     - THD at slow_cold is -59.8 dB, third-order.
     - blocks thd
     - Bias references lowered to 0.15 V (attempt 1, withdrawn), a doubled input sampling gate (attempt 2),
       then a top-plate gate of its own, tg_top, with a third of tg's nmos (attempt 3). The third harmonic
       came from the top-plate gates' channel charge, whose share on the capacitor follows the driven-plate
       gate's signal-dependent resistance.
     - THD bench at every corner, met (-63.75 dB at slow_cold on the schematic run of the note);
       doc/failures/thd_slow_cold_headroom.rst.
   * - R13
     - The 32 codes reach 18.6 mV at slow_cold against 19.2 mV of untrimmed budget plus comparator offset.
     - degrades offset_calibrated
     - A larger comparator pair and latch with a weaker tail bring the comparator's offset sigma to about
       0.5 to 0.7 mV.
     - Comparator rows comparator_offset and comparator_offset_sigma with 12 samples at every corner; trim_reach.
   * - R15
     - The four gain-boost loops of each OTA were not shown stable.
     - degrades settling
     - None needed.
     - Stability bench, row boost_stability (at least 60 degrees) for every boost loop of every OTA in both
       phases at every corner.
   * - R16
     - A CMFB fault with ph1 and ph2 swapped throughout only renames the two units.
     - blocks the faults check
     - One unit's refresh switches on its join phase, in the schematic and the layout alike.
     - [[fault]] cmfb_refresh_phase, caught by the startup row.
   * - R17
     - The drawn cells' schematics carried ideal capacitors, which LVS refuses.
     - blocks LVS
     - ota and cint carry none; extraction supplies them.
     - lvs of signoff/dacsmoothingfilter_core.toml.
   * - R18
     - Eight transistor seeds at every corner and four transistor input variants would not fit one step.
     - blocks the step
     - Seeds 1 to 8 at slow_cold and the DAC at plus full scale at fast_hot as make targets on transistors;
       the other variants on the model in the next step.
     - make calibration-seeds and make calibration-dac-full, recorded in doc/records.rst.
   * - R19
     - The clock bench loaded every phase with eight tg gates. ph1 drives ten and the CMFB switches of the
       three OTAs, and with tg_top the early phases drive a third of the nmos gate.
     - degrades clock_gap and clock_lead
     - The bench counts each phase's load from the gate widths. The drivers were resized for those loads at
       about twice the width each load asks, and the timing gates widened for matching. The gap row is met;
       the lead row misses by 3.1 ps at fast_hot seed 1 and stays listed after three attempts.
     - clkgen bench, rows clock_gap and clock_lead at every corner with seeds 1 to 3;
       doc/failures/clkgen_mismatch_window.rst.
   * - R20
     - After the top-plate and clock changes the OTA outputs settled 17 to 22 mV above VDD/2 at slow_cold, and
       the startup row failed at 1.3 us.
     - blocks startup and the CMFB fault
     - vcmo 1.1% of VDD below VDD/2 (doc/failures/startup_common_mode_after_tg_top.rst).
     - Startup bench at every corner; the cmfb_refresh_phase fault.
   * - R21
     - With the clock generator resized for the filter's loads the sign-off took 261 CPU minutes against
       250: its sharper phase edges cost time points in every filter transient.
     - blocks CI
     - The filter transients other than thd set chgtol 5e-14, where each figure at tt moves by less than a
       tenth of its margin; 1e-13 skipped a clock edge and stopped a run (doc/failures/chgtol_clock_edge.rst).
     - doc/simulation_time.rst, with the three settings of every changed bench; the README states the
       sign-off's CPU and wall time with its run.
   * - R22
     - The settling measure took the value at the end of the phase window as the final value, so a tail still
       moving there was never seen. A 1.2 ns step with a 0.3% doublet of 20 ns read 8.6 ns while its error at
       11 ns is 0.18%. Judged against a held phase, the filter missed by up to 1.9 ns at slow_cold and 85 C.
     - blocks settling and settling_extracted
     - The settling benches hold the clock 100 ns in the phase of each integrator's largest step and judge the
       step against the mean of the hold's last 10 ns, refusing a hold that still moves. Both settling rows run
       at -20 C and 85 C at each corner. The padding is plain MIM, 0.8 pF on INT1 and 0.3 pF on INT2, which lowers
       each integrating load and keeps at least 71 degrees of margin holding; the output kick then passes the
       0.25 V swing budget at tt and fast_hot, which stays listed (doc/failures/settling_hidden_tail.rst, three
       attempts).
     - tests/test_settling.py (a slow tail must read over 11 ns, a phase window is refused as too short, a hold
       still moving is refused); the settling and integrator benches at every corner and both temperatures; the
       crossings record.
   * - R23
     - Seeds 2 and 4 at slow_cold ended one code below what the rounded average gives from their own nulls. The
       comparator fired on the falling clock edge, and ph1e, ph1 and ph2 switch 0.3 to 0.8 ns later, inside its
       decision.
     - degrades offset_calibrated
     - The comparator clock comes from an RC delay line (cells/strobe_delay.spice), about 6 ns into ph1 and at
       least 5 ns before the first switching edge. The calibration bench prints the held output at each strobe
       and the decision read at the next clock, and judges each against the one threshold that the run's own
       decisions fit best. The trace found a simulator artefact (doc/failures/comparator_regeneration_stepped_over.rst),
       now guarded, and at slow_cold one decision a seed still taken against the held output, by the
       comparator's kick through the swap gates (doc/failures/comparator_kick_through_swap_gates.rst), which is
       listed.
     - strobe bench rows at every corner with seeds 1 to 3; calibration_decisions (met at tt, listed at
       slow_cold); tests/test_decisions.py with a made-to-miss trace; the 8-seed record in doc/records.rst.
   * - R24
     - The untrimmed offset was read at code 16, which the half-LSB return makes +0.5 LSB of trim.
     - misleading offset_untrimmed and worst-seed choice
     - The logic holds code 15 for 60 clocks and code 16 for 32 before the first decision, and the bench reports
       the mean of the two held offsets (doc/failures/untrimmed_read_at_code_16.rst). Done moves to 8.525 us.
     - calibration bench (offset_untrimmed, calibration_time); tests/test_coefficients.py for the ringing over
       the reading.
   * - R25
     - The worst-seed reason said a seed could not be reached, while a seed's whole-IP draw is the same in every
       bench on the same netlist and --samples s reaches it.
     - a binding item parked under an inexact reason
     - records/records.toml holds a short deck with the calibration deck's circuit up to the two held codes.
       make calibration-untrimmed runs it on seeds 1 to 8 at every corner, and make calibration-worst runs the
       transistor calibration through the worst seed. The pending reason states only that signoff cannot run
       one chosen sample alone, and what that costs in CI.
     - tests/test_decks.py (both decks share the circuit, the records configuration the sign-off's cells and
       options); doc/records.rst.
   * - R26
     - No clock phase carried a wire load, while each reaches three OTAs and the branches across the core.
     - degrades clock_gap, clock_lead and settling
     - Estimated lines of 155 fF on each late phase and complement and 110 fF on each early one, in the filter and
       in the clock bench's filter copies. The lead lines became 12.35 and 13.35 um and the guard lines 26.5 um,
       and the clock bench resets every measure for each copy and output (doc/failures/clkgen_measure_reuse.rst).
     - clkgen rows at every corner with seeds 1 to 3, all met; the clock_lead row is off the pending list.
   * - R27
     - The finger merge grouped fingers by the unordered pair of nets but summed drain and source junctions by
       label, so a finger drawn the other way round moved source area onto the drain.
     - degrades every extracted figure
     - Each finger's junctions are summed by net in the schematic's drain and source order
       (doc/failures/finger_merge_junctions.rst).
     - tests/test_fingers.py asserts the true totals on each side; the reversed-finger cases fail on the old merge.
   * - R28
     - The input pair was interdigitated ABAB, its centroids one finger pitch apart, and the fold sinks and loads of
       the two sides were mirrored about 97 um apart across the trunk.
     - degrades offset_untrimmed and the trim's margin
     - The input pair is common-centroid about a dummy unit, and the fold sinks with their CMFB copies and the loads
       are interdigitated so that each matched pair shares one centroid. The drawing script checks every centroid
       (doc/failures/interdigitated_fold_lines.rst for the first try).
     - The drawn core's configuration (DRC, LVS, the dummy-row fault and settling_extracted); doc/layout/ota.png.

Review of the review-repairs and model landing
----------------------------------------------

The landing that made settling honest, moved the strobe and added the model, the logic's flow and the
datasheet was read as netlists, benches, measures, model, logic and documents, and its sign-off was repeated on a
fresh clone. The cases below continue the table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R29
     - Two 0.68 pF MIM capacitors on ph1eb and ph2eb held the clock timing after the top-plate pmos shrank; they
       cost about 78 uW, and the clock and strobe benches loaded fixed capacitors that no corner scales. The gap
       and lead rows passed by 3.6 to 8.3 ps.
     - wasted power; the thinnest rows judged on a load the circuit does not have
     - The capacitors are gone. The early complements' pre-drivers and drivers are sized for their gates and
       line, a weak early inverter and longer lead and guard lines re-centre the gaps and leads, and the clkgen
       and strobe benches load every line with the kit switch devices that it drives in the filter and the
       estimated line (doc/failures/clkgen_real_loads.rst). The generator takes 302.6 uA at tt against 490.6 uA
       on the old bench's load, 226 uW less.
     - clock_gap 0.2432 to 0.6491 ns and clock_lead 0.2515 to 0.3540 ns at tt, slow_cold and fast_hot with
       nominal devices and seeds 1 to 3 (``signoff sim signoff/dacsmoothingfilter.toml clkgen --corner
       tt,slow_cold,fast_hot --samples 3`` on commit 00edc2b), at least 43 ps inside each limit; the crossings
       record (0.226 ns at tt_passives_bcs).
   * - R30
     - THD at slow_cold, -62.2 dB against -60 dB, was simulated at reltol 1e-3 with the default chgtol, above
       the top-plate charges that make the distortion.
     - the thinnest locked margin may be a simulator artefact
     - thd at slow_cold gave -62.83 dB at reltol 1e-4 and chgtol 1e-15 and -62.76 dB at 1e-16; the looser
       setting moved it by 0.67 dB, more than a tenth of the margin, so the deck keeps reltol 1e-4 and chgtol
       1e-15.
     - doc/simulation_time.rst (THD at slow_cold); the thd row at every corner.
   * - R31
     - The crossings record ran before the clock-line loads, the new delay lines and today's padding.
     - a crossing that may miss a row is not kept or listed
     - ``make crossings`` reran on the netlists of commit 1a08d57, with the clock generator and strobe benches on
       seeds 1 to 3; every figure holds its row, and the table names its commit.
     - doc/crossings.rst.
   * - R32
     - In the strobe bench a missed measure kept the first cycle's value, so read_margin_ns passed on a
       comparator that never decided, and strobe.wrong_decisions was judged by no row.
     - a row that cannot fail its own case
     - Every measure starts each cycle unset, a missed one prints -1, a missed decision counts as wrong, and the
       row strobe_decisions holds wrong_decisions at 0.
     - strobe rows at every corner with seeds 1 to 3; tests/cases/strobe_no_decision.patch, whose run failed
       strobe_read and strobe_decisions (doc/failures/strobe_missed_decision.rst).
   * - R33
     - The calibration's decisions were judged against a comparator threshold fitted to those same decisions,
       so a loop error that was the same in every decision counted as none.
     - misleading figure (calibration_decisions)
     - After the calibration en falls and the bench forces the outputs onto a ramp through 1 Ohm while it
       clocks the comparator, once in each swap state; each decision is judged against its own state's trip
       point, with 0.2 mV counted but not judged, and the fitted threshold is printed beside it
       (doc/failures/calibration_trip_reference.rst).
     - calibration_decisions; the 16-seed record at slow_cold; tests/test_decisions.py and
       tests/test_seed_record.py with made-to-miss traces and ramps.
   * - R34
     - The worst-seed reason claimed a cost of s runs at each corner on a record of older netlists.
     - a binding item parked under a stale record
     - The untrimmed record of seeds 1 to 8 reran at every corner on the netlists of commit 1a08d57: the worst
       seed is 3 at tt and fast_hot, inside the locked rows' samples, and 8 at slow_cold. Seed 8 runs in the
       16-seed record; a CI row through it costs five calibration runs of about 27 CPU minutes that start after
       every locked row, beyond the sign-off's budget, and the pending row states that cost.
     - doc/records.rst; signoff/pending.
   * - R35
     - The model's offset rows rest on OTA gains, settling errors, offsets and a trim table never compared with
       transistors.
     - the model's calibration rows rest on unchecked parameters
     - Not built yet; it belongs to the 60 MHz mode's steps.
     - Not built yet.
   * - R36
     - The datasheet's area added the undrawn parts at four times their device area while the drawn cells came
       out at 5.0 and 11.6 times, and the logic's area differed between two documents.
     - misleading figure
     - The total is a range with the undrawn parts at 5.0 to 11.6 times their device area, and the logic's
       area is the flow's printed cell and die area from the named sign-off run in both documents.
     - doc/datasheet.rst and doc/logic.rst; tests/test_flow_figures.py for the area lines.
   * - R37
     - The trim DAC's MSB fault reran model_offset, 27 model runs.
     - CI cost
     - The fault aims at calibration_forced_offsets, on nominal devices; scipy and pytest are installed once,
       by make setup.
     - The fault's run: on a patched copy, ``signoff sim signoff/dacsmoothingfilter.toml model --corner
       tt,slow_cold,fast_hot --samples 0`` missed calibration_forced_offsets with 3.2464 mV at fast_hot (747 CPU s
       for the three runs); the sign-off's fault list.
   * - R38
     - Output swing was read on the p sides only; the second offset window could pass silently when done was
       late; the logic bench took its expected done clock from the design's constants; the flow printed one
       slack; no power-down current; comments out of date; the headroom operating point fell back to a
       transient.
     - misleading figures
     - thd reads both sides of every OTA output; the second window must end before en falls, or the offset
       prints 1 V and fails; the logic bench's waits are literals, and done is checked against 10 us; the flow
       prints each corner's setup and hold slack, requires both, and checks the parasitics file; a power-down
       transient (powerdown_current at every corner, reported); comments of tg_top, cint and the clock lines
       updated; the headroom bench starts from node sets at the clock generator's held state.
     - output_swing (missed at fast_hot, 0.25402 V on INT2's n side, in the sign-off run of commit 22fa910;
       listed, doc/failures/output_swing_both_sides.rst), calibration and logic rows; powerdown_current;
       tests/test_flow_figures.py; doc/logic.rst; doc/failures/headroom_operating_point.rst.
   * - R44
     - One calibration at slow_cold on a seed outside 1 to 8 stopped with "timestep too small", so none of its
       rows had a value.
     - a seed on which the sign-off cannot run
     - Seeds 1 to 16 at slow_cold were run (make calibration-seeds). Seed 14 stopped at a start-up clock edge
       at the deck's chgtol of 5e-14 and ran through at the default 1e-14, which the calibration now keeps;
       seed 12 stopped on the falling edge of en, which now has the breakpoint guard of the rising edge. The
       image run at slow_cold stopped the same way in the sign-off run of commit 22fa910 and ran through at
       the default chgtol, which its deck now keeps.
       Every decision is stepped at 50 ps or less, by a guard that follows the strobe itself, checked by
       the post step.
     - doc/records.rst (seeds 1 to 16); the mends checked on the stopped seeds only as far as the stop, and
       the 16 seeds not run again on the mended bench.
   * - R45
     - Another calibration at slow_cold made one decision that no single comparator threshold explains and
       ended 1.3 LSB from its null.
     - degrades offset_calibrated
     - Traced to the swap gates: the comparator's trip point differs between the two swap states by up to
       2.4 mV at slow_cold (0.2 mV at tt and fast_hot), the kick of its input pair through the pair of gates
       in use, so the swapped search sees another threshold. Every decision of seeds 1 to 16 follows its own
       state's trip point. The difference enters the calibrated offset as at most half of it; the largest
       offset of the 14 seeds that ran through is 1.085 mV, against 3 mV. The circuit mends that Comparator
       kick through the swap gates names (a capacitor behind the gates, or deciding on held capacitors) load
       the output, whose settling at slow_cold has 0.34 ns of margin, and were not built.
     - calibration_decisions with a trip point in each state; doc/records.rst;
       doc/failures/calibration_trip_reference.rst.
   * - R46
     - A DAC step from mid-scale left INT2 13.43 ns at slow_cold and -20 C: the CMFB units' minimum gates
       barely conduct at mid-supply.
     - blocks settling
     - Those gates 0.2 um long, 4 um NMOS, 8 um PMOS.
     - settling, three steps (Settling from mid-scale)

Review of the 60 MHz mode plan
------------------------------

The plan for the 60 MHz mode was reviewed before any of it was built. Its cases belong to the mode's steps
and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R39
     - With the reference legs held at 20 uA while the boost sense devices carry m times more, the load drains
       fall into triode at m = 1.75 and slow_cold, and the DC gain drops to 62.3 dB at the peak swing.
     - blocks the mode's DC gain and THD
     - Reference legs and their resistors scale with m; the OTA's current-carrying devices widen with m.
     - Not built yet.
   * - R40
     - Part of today's settling depends on supply, not current, and gm rises only as about m^0.6, so 7.3 ns at
       slow_cold may need m of 2.5 to 3.
     - blocks the mode's settling; misleading power figure
     - The bias search runs first; power has its own stated limit.
     - Not built yet.
   * - R41
     - fast changed after done moves the trim's output weight against an untouched threshold offset; changed
       mid-search, the two searches average codes of different LSBs; 90 clocks overflow a 6-bit counter.
     - breaks the calibrated offset after a mode change
     - fast sampled at en's rising edge and changed only through en low; a 7-bit counter.
     - Not built yet.
   * - R42
     - The mode's rows at every corner with the calibration's seeds and the search in CI add at least 240 CPU
       minutes.
     - blocks CI
     - The search is a recorded make target; the mode's calibration runs nominal at three corners, its seeds
       on the model.
     - Not built yet.
   * - R43
     - Switched fingers inside bias shift the mismatch draw of every later instance.
     - stale records
     - The mode's devices sit in cells instantiated after every existing instance, or every seeded record is
       rerun.
     - Not built yet.
