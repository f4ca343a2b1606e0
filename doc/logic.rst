Calibration logic
=================

The calibration logic (cal_ctrl) trims the output offset through the 5-bit trim DAC of INT3. From the rising
edge of en it isolates the input, holds codes 15 and 16 for the untrimmed reading, and runs a successive
approximation search that starts at code 16. It repeats the search with the comparator inputs swapped,
applies the average of the two codes rounded half up, and asserts done 40 clocks later. isolate is the
complement of done. Every register is reset asynchronously while en is low, through a two-stage
synchroniser that releases the reset on the second rising edge of clk after en rises.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 40 MHz filter clock, ph1 while high
   * - en
     - input
     - enable, asynchronous; low resets the logic
   * - comp
     - input
     - comparator output, read at the rising edge that ends a strobe clock
   * - trim[4:0]
     - output
     - trim DAC code, 15 in reset
   * - isolate
     - output
     - input isolated and C11 input plates tied to vcmo, high until done
   * - swap
     - output
     - comparator inputs swapped, high through the second search
   * - strobe
     - output
     - high for one clock, in which the comparator fires 6 ns into ph1
   * - done
     - output
     - calibration finished, the averaged code is held

States
------

.. list-table::
   :header-rows: 1

   * - State
     - Function
   * - START
     - code 15 held for 60 clocks
   * - SEARCH
     - trial codes, strobes and decisions of both searches
   * - SETTLE
     - averaged code applied, 40 clocks to done
   * - FINISHED
     - done asserted until en falls

A decision clears the trial bit when comp is high with swap low, or when comp is low with swap high. The
first search therefore ends on the last code whose held output is below the comparator's trip point vcmp,
and the swapped search on the last code below -vcmp. The average of the two codes cancels the trip point.

Sequence
--------

Clocks are counted from the first rising edge of clk after en rises (edge 1). A code applied at edge A with
a wait of W clocks is strobed in the clock from edge A + W, and the decision is taken at edge A + W + 1.

.. list-table::
   :header-rows: 1

   * - Step
     - Code applied at edge
     - Wait (clocks)
     - Decision at edge
   * - hold code 15
     - 2
     - 60
     -
   * - trial 16
     - 62
     - 32
     - 95
   * - trial 8
     - 95
     - 28
     - 124
   * - trial 4
     - 124
     - 23
     - 148
   * - trial 2
     - 148
     - 18
     - 167
   * - trial 1
     - 167
     - 13
     - 181
   * - swapped trial 16
     - 181
     - 33
     - 215
   * - swapped trials 8, 4, 2, 1
     - 215, 244, 268, 287
     - 28, 23, 18, 13
     - 244, 268, 287, 301
   * - average
     - 301
     - 40
     - done at 341

done is asserted at edge 341, about 8.5 us after en rises. When en falls, done clears and isolate is asserted
at once, the code returns to 15, and the next rising edge of en starts a new calibration.

Logic bench
-----------

``python3 logic/run.py`` compiles logic/tb_logic.sv with rtl/cal_ctrl.sv and the real-number filter model in
Icarus and runs each case below as its own simulation. The model's parameters come from
tests/cases/logic_params.txt, an ideal filter with gains of 10^6, no settling error or kick, and uniform trim
steps of 1.25 mV (code c at (c - 15.5) x 1.25 mV). Each case forces the offsets and vcmp through plusargs.
The testbench reads the same file and plusargs, and computes the expected codes from the trim table and the
output offset vos1 + (vos2 + vos3)/2 by the rule above. A case whose held output at any code lies within
0.3 LSB of a threshold stops the run, because the filter's ringing could then turn the decision.

Every calibration is checked for the code of each search, the final code held for 20 clocks after done,
done at edge 341, done within the specification's 10 us of en rising, ten strobes, and isolate high at every
edge before done. The testbench writes the waits of the sequence above as its own figures, so a change to the
waits of cal_ctrl fails the done check instead of moving the expected edge with it. The reenable case also drops en after done and again 150 clocks into a calibration, and checks done
low, isolate high and code 15 at the next rising edge, then a full recalibration each time.

.. list-table::
   :header-rows: 1

   * - Case
     - Output offset (mV)
     - vcmp (mV)
     - Expected codes
     - Average
   * - pinned_low_code
     - 31.25
     - 1.25
     - 0, 0
     - 0
   * - pinned_high_code
     - -31.25
     - 1.25
     - 31, 31
     - 31
   * - offset_positive
     - 5.0 (vos3 alone)
     - 1.25
     - 12, 10
     - 11
   * - offset_negative
     - -5.0
     - 1.25
     - 20, 18
     - 19
   * - swapped_search
     - -3.125
     - 6.875
     - 23, 12
     - 18
   * - swapped_search_negative_trip
     - 4.375 (vos2 alone)
     - -6.875
     - 6, 17
     - 12
   * - round_half_up_first_higher
     - 0.625
     - 0.625
     - 15, 14
     - 15
   * - round_half_up_second_higher
     - 0.625
     - -0.625
     - 14, 15
     - 15
   * - reenable
     - 5.0
     - 1.25
     - 12, 10 (three calibrations)
     - 11

The reset test, logic/tb_reset.sv, runs cal_ctrl alone. It starts with en, clk and comp unknown, drives en low,
then leaves clk and comp unknown, floating and finally toggling through known and unknown values. After en
rises, comp is unknown outside the strobe clocks. Every output bit is sampled each 0.5 ns from the reset
until 400 clocks after en rises, and each bit that is ever X or Z counts once.

The planted fault tests/faults/average_truncates.patch makes the average truncate. It fails the final code
of the four cases whose code sum is odd.

Flow
----

``sh logic/flow.sh`` takes rtl/cal_ctrl.sv through the stock OpenROAD flow for sg13g2 (Yosys with read_slang)
to a routed design, with the configuration and constraints in logic/flow/. Timing is judged on the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with the extracted parasitics, and every check is
derated by 5% (0.95 early, 1.05 late).

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
   * - clk
     - 25 ns period, 0.1 ns uncertainty
   * - comp
     - arrives 15 ns after the rising edge (comparator clock at 6 ns plus its 5 ns decision)
   * - outputs
     - settle within 5 ns of the rising edge, ahead of the comparator clock
   * - en
     - false path, since it only resets the synchroniser

The flow repairs timing after the clock tree with the constraints read again, with a hold margin of 0.1 ns.
violations is the detailed router's DRC count plus antenna violations and unrouted signal nets on the final
database. The script prints the worst setup and hold slack of each corner on its own, slow first, under the
names setup_slack_ns and hold_slack_ns, so the rows judge both corners. It fails if either corner is missing
from the timing report, if a slack line cannot be read, or if the extracted parasitics (6_final.spef) are
missing or empty.

Results
-------

Both benches ran by hand at commit 74e9185, the logic bench with the real-number model of commit 078f058
(``python3 logic/run.py``, work folder build/logic) and the flow with ``sh logic/flow.sh`` in build/flow_check.
The fault figure comes from the same bench on a copy with the patch applied.
The logic figures come from RTL simulation and the flow figures from the routed layout with extracted
parasitics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Note
   * - failures
     - 0
     - 72 checks in 9 cases
   * - failures with average_truncates applied
     - 4
     - final code one low in the four odd-sum cases
   * - unknown_outputs
     - 0
     - 9 output bits
   * - violations
     - 0
     - routing DRC 0, antenna 0, unrouted 0
   * - setup_slack_ns
     - 3.919
     - slow corner, trim[0] to its output port
   * - hold_slack_ns
     - 0.095
     - fast corner, code_first[0] through its enable mux
   * - cells
     - 233
     - 29 flip-flops, 3373 um2 of standard cells on an 18385 um2 die (the flow's cell_area_um2 and
       die_area_um2 in the sign-off run of commit 22fa910)

The logic bench took 2.7 s of CPU time and the flow 112 s of CPU time (107 s wall), each on one thread.

With the literal waits, the 10 us check and the slack of each corner, both benches ran again, the logic bench
on commit 4b3b3d3 and the flow on commit 99bb79f (``signoff sim signoff/dacsmoothingfilter.toml logic --out
build/runs/logic`` and the same with flow). The logic bench gave 0 failures in 83 checks over the 9 cases, and unknown_outputs 0, in 3.0 s of
CPU time. The flow gave 0 violations in 90 s of CPU time (114 s wall).

.. list-table::
   :header-rows: 1

   * - Corner
     - setup_slack_ns
     - hold_slack_ns
   * - slow (1.08 V, 125 C)
     - 3.919
     - 0.374
   * - fast (1.32 V, -40 C)
     - 4.500
     - 0.095
