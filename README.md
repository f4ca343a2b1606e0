# dacsmoothingfilter

dacsmoothingfilter is the transmit-baseband smoothing filter of an IHP SG13G2 radio chip. It follows a 10 MS/s
baseband DAC and removes the DAC's images ahead of the upconversion mixer. The filter is a fully differential,
third-order LDI leapfrog switched-capacitor lowpass with a 2 MHz cutoff, clocked at 40 MHz, built from the doubly
terminated Butterworth ladder (C1 = C3 = 1, L2 = 2). Its DC gain is 0.5, so a 1.6 Vpp differential DAC signal gives
0.8 Vpp differential at the output. At enable the input is isolated and a successive-approximation loop trims the
output offset through a 5-bit current DAC in the last integrator, because offset here leaks through the mixer as
carrier feedthrough. A second search with the comparator inputs swapped cancels the comparator's own offset.

```
 clk ──► clkgen ──► ph1, ph2, early phases and complements ───────────────┐
 en ───► bias, vref (vcmo = VDD/2, vcmi = VDD/4)                          │
                                                                          ▼
 inp/inn ─► isolate ─► INT1 ──► INT2 ──► INT3 ──┬──────────────► outp/outn (2 pF each)
                        ▲  ◄──────┘  ◄─────┘    │
                        └─ damping and leapfrog feedback
                                    trimdac ─► INT3
                            swap ─► comparator ◄┘
                                        │
                cal_ctrl (SystemVerilog) ─► trim[4:0], isolate, swap, strobe, done
```

Every block is a transistor circuit in sg13_lv devices with the kit's cap_cmim and rppd passives. The calibration
logic is synthesisable SystemVerilog and runs inside ngspice through d_cosim and Verilator, with its outputs driven
into the analog blocks by kit standard cells.

## Results

The last sign-off run, `.ci/run` on a fresh clone of commit 53cfe3a with an empty HOME, ended **SIGNOFF FAIL**
for the filter: 48 of its 50 rows and 2 of its 3 planted faults passed. output_swing missed at fast_hot (0.2554 V
against 0.25 V, INT2's n side), which is listed in `signoff/pending`. The model bench's OTA deck found no operating
point in mismatch sample 4 at slow_cold, so model_offset had no value there, and the planted fault
cmfb_refresh_phase no longer applied to the redrawn ota. Both are mended after that run (commit bcfe8b4) and were
checked by their own runs, not by a whole sign-off: `signoff sim signoff/dacsmoothingfilter.toml model
--samples 8` gave all 27 model runs a value (doc/model.rst), and in `signoff run signoff/dacsmoothingfilter.toml
--only faults` each of the three patched copies failed its row (startup 1.45 us, calibration_forced_offsets
3.2464 mV, logic_bench 4 failed checks); that run's clean pass over the same rows, which reruns the nine
calibrations, was stopped unfinished, so the faults check has no verdict of its own. The drawn core's configuration did not run, since make stops at the first
configuration that fails. The run took 77 minutes 36 s and 566 CPU minutes, over the 60 and 450 that the
architecture holds, which is listed as well.

In that run every transistor figure is the worst at its corner, with the ota and the cint simulated from
their drawn layout (Magic's capacitance extraction, with the fingers of each device merged) and every other
cell from its schematic with estimated junction and wire loads; rows named model come from the real-number
model with parameters from block simulations of the same run. The table below is from that run.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| image rejection, DAC staircase, 9 MHz image below the 1 MHz tone | at least 30 dB | 61.8 dB | 61.7 dB | 61.8 dB | image |
| gain at 1 MHz against 250 kHz, sine | at most 0.5 dB | 0.046 dB | 0.029 dB | 0.048 dB | response |
| attenuation at 9 MHz against 250 kHz, sine | at least 30 dB | 43.4 dB | 43.4 dB | 43.6 dB | response |
| THD at 625 kHz, 0.8 Vpp differential out | at most -60 dB | -70.8 dB | -64.2 dB | -72.9 dB | thd |
| peak swing a side of every OTA output, both sides | at most 0.25 V | 0.247 V | 0.240 V | 0.255 V (missed, listed) | thd |
| supply power | at most 6 mW at tt | 5.57 mW | | | response |
| settling to 0.1% against the held phase, worst integrator, steps from minus full scale and from mid-scale, -20 C and 85 C | at most 11 ns | 8.87 ns | 10.02 ns | 8.21 ns | settling |
| start-up, output common mode within 20 mV, from either rail | at most 1 us | 0.68 us | 0.78 us | 0.60 us | startup |
| phase margin, differential, every OTA in both phases | at least 60 deg | 72.3 deg | 72.3 deg | 72.1 deg | stability |
| phase margin, common mode | at least 45 deg | 100.8 deg | 99.3 deg | 101.0 deg | stability |
| phase margin, every gain-boost loop | at least 60 deg | 70.4 deg | 70.2 deg | 71.1 deg | stability |
| OTA DC gain | at least 66 dB | 75.1 dB | 72.8 dB | 76.3 dB | stability |
| input pair gate-source voltage | at most 0.6 V | 0.469 V | 0.531 V | 0.390 V | headroom |
| input pair tail voltage | at least 0.15 V | 0.411 V | 0.258 V | 0.582 V | headroom |
| input switch on-resistance, 0.2 V to 1.0 V | at most 500 Ohm | 108 Ohm | 409 Ohm | 60 Ohm | switch |
| branch switch on-resistance, 0.2 V to 0.9 V | at most 600 Ohm | 147 Ohm | 582 Ohm | 80 Ohm | switch |
| phase widths | at least 11.5 ns | 11.93 ns | 11.77 ns | 11.99 ns | clkgen |
| non-overlap gaps, nominal and seeds 1 to 3 | 0.2 ns to 0.7 ns | 0.247 to 0.555 ns | 0.292 to 0.653 ns | 0.241 to 0.525 ns | clkgen |
| early lead, nominal and seeds 1 to 3 | 0.2 ns to 0.4 ns | 0.269 to 0.301 ns | 0.308 to 0.358 ns | 0.254 to 0.275 ns | clkgen |
| comparator clock after ph1 rises, seeds 1 to 3 | at least 4 ns | 6.00 ns | 6.17 ns | 5.59 ns | strobe |
| comparator clock ahead of the first switching edge | at least 3 ns | 5.64 ns | 5.17 ns | 6.18 ns | strobe |
| comparator decision, 0.2 mV to 50 mV about its trip point | at most 5 ns | 1.44 ns | 2.10 ns | 1.28 ns | comparator |
| comparator offset sigma, 12 seeds (every sample within 6 mV) | at most 1.5 mV | 0.53 mV | 0.51 mV | 0.67 mV | comparator |
| trim reach at the output, seeds 1 to 3 | at least 18 mV | 20.7 mV | 18.6 mV | 23.1 mV | trim |
| trim steps, seeds 1 to 3 (no reversed step at any corner) | 0.5 to 1.5 LSB | 0.89 to 1.18 | 0.90 to 1.19 | 0.88 to 1.18 | trim |
| output offset after calibration, transistors, seeds 1 to 3 | at most 3 mV | 0.45 mV | 0.94 mV | 1.06 mV | calibration |
| decisions against their own swap state's trip point, seeds 1 to 3 | none | 0 | 0 | 0 | calibration |
| untrimmed output offset, mean of codes 15 and 16, seeds 1 to 3 (reported) | none | 1.12 to 1.88 mV | 1.55 to 1.87 mV | 0.63 to 2.08 mV | calibration |
| calibration done after enable | at most 10 us | 8.53 us | 8.53 us | 8.53 us | calibration |
| output offset after calibration, model, nominal and seeds 1 to 8 | at most 3 mV | 0.86 mV | 0.79 mV (seed 4 gave no value) | 0.86 mV | model |
| model against transistors, attenuation at 9 MHz | at most 1 dB | 0.126 dB | 0.126 dB | 0.138 dB | model |
| model calibration with forced offsets of 12 mV and 6 mV, all signs | at most 3 mV | 0.78 mV | 0.69 mV | 1.01 mV | model |
| model calibration with the DAC at either full scale, a running tone, and en pulsed low | at most 3 mV | 0.66 mV | 0.59 mV | 0.73 mV | model |
| output noise 0 to 2 MHz, estimate (stretch) | at most 200 uVrms | 259 uVrms | 235 uVrms | 323 uVrms | noise |

The power at slow_cold and fast_hot is not judged, since the specification sets the power limit at tt only. The
noise row is a stretch goal and gates nothing; its estimate is pessimistic (doc/noise.rst). The model's seeds draw
the mismatch of its block decks only, so they are statistically equivalent draws to the whole IP's samples of the
same number, not the same draws (doc/model.rst).

The settling row judges three DAC steps in each run: from minus to plus full scale, each integrator in the
phase of its largest step, and from mid-scale to plus and to minus full scale, each integrator in its first
integrating phase after the step, where its output starts at its common mode. The common-mode feedback's
sense units join the outputs through gates at mid-supply that are 0.2 um long, 4 um NMOS and 8 um PMOS; the
minimum gates before them left a differential tail of about 8 ns at slow_cold (doc/failures/settling_mid_scale.rst).
The output swing row misses at fast_hot by 5.4 mV, on INT2's n side (listed). The clock generator drives the
filter's own gates with no dummy load: its early complements' drivers are sized for their gates and lines, and
the clkgen and strobe benches load every line with the kit switch devices that it drives
(doc/failures/clkgen_real_loads.rst). THD is simulated at reltol 1e-4 and chgtol 1e-15, which converge it at
slow_cold (doc/simulation_time.rst). The drawn core's configuration, signoff/dacsmoothingfilter_core.toml, did
not run in that sign-off; `signoff run signoff/dacsmoothingfilter_core.toml` on commit bcfe8b4, whose
netlists are the same, ended SIGNOFF PASS: DRC clean, LVS matched, the extracted integrators settling in
10.02 ns at worst (slow_cold, 85 C) and the planted dummy-row fault caught. The ota covers 41037 um2 and the
cint 10310 um2.

The decisions row counts the calibration decisions that went against the comparator's own trip point. After
the calibration the bench lets en fall, holds clk low, forces the outputs through 1 Ohm onto a differential ramp
from -5 mV to +5 mV (0.2 mV steps within 3 mV of zero) and clocks the comparator at every step, once with swap
low and once with swap held high. Each decision is judged against the trip point of its own swap state, with
the held output reversed in the swapped search; a decision within 0.2 mV of the trip point is counted as close
and not judged. The threshold that the decisions themselves fit best is printed beside it for comparison. The
two states' trip points differ by up to 2.4 mV at slow_cold, the kick of the comparator's input pair through
the swap gates in use (doc/failures/comparator_kick_through_swap_gates.rst).

The calibration logic's rows, from the sign-off run of commit 53cfe3a:

| Row | Limit | Figure | Bench |
|---|---|---|---|
| self-checking bench around the real-number model, failed checks | none | 0 | logic |
| outputs unknown after reset, Icarus | none | 0 | logic |
| routing, DRC and antenna violations, stock OpenROAD flow | none | 0 | flow |
| worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 3.92 ns | flow |
| worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.095 ns | flow |

The untrimmed offset of seeds 1 to 8 at every corner, the transistor calibration on seeds 1 to 16 at
slow_cold, the calibration through each corner's worst seed and the calibration with the DAC held at full scale
at fast_hot are in doc/records.rst, and the block benches at the crossings of the specification's ranges in
doc/crossings.rst, each table with the commit that it ran on. The worst seed by untrimmed offset is 3 at tt and
fast_hot, inside the sign-off's samples, and 8 at slow_cold; a sign-off row through seed 8 would take the
sign-off past its budget, and stays in `signoff/pending` with its cost.

![ota layout](doc/layout/ota.png) ![cint layout](doc/layout/cint.png)

## Setting up and signing off

Sign-off uses `signoff`, a tool that the project needs and that is installed on the project's machines (it is not
part of this repository). It simulates every bench at the corners of the specification and holds each figure to
its limit. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed,
with its reason, in `signoff/pending`.

On a fresh machine with the IHP SG13G2 PDK in `$PDK_ROOT`, ngspice, Verilator and signoff:

```
make setup
make check
```

`make setup` installs scipy and pytest and builds the Verilator model of the calibration logic for d_cosim.
`make check` runs the Python tests, draws the core (`make layout`: GDS, Magic's extraction through `signoff
extract` and the merge of its fingers, all under `build/`) and then `signoff run` on every configuration in
`signoff/`. This is the test
command that CI (`.ci/run`) calls. One bench at one corner runs with
`signoff sim signoff/dacsmoothingfilter.toml BENCH --corner tt`.

Records outside CI are make targets: `make calibration-seeds` (transistor calibration on seeds 1 to 16 at
slow_cold), `make calibration-untrimmed` (the untrimmed offset of the whole IP on seeds 1 to 8 at every corner,
through records/records.toml), `make calibration-worst CORNER=tt SEED=3` (the transistor calibration through
a chosen seed), `make calibration-dac-full` (the DAC held at plus full scale at fast_hot) and `make crossings`.
Their results are in doc/records.rst and doc/crossings.rst. `make layout-images` renders the pictures under
doc/layout/. `make model-multitone PARAMS=...` and `make model-twotone PARAMS=...` run the long in-band spectra
on the model (doc/model.rst), and `make datasheet-thd` and `make datasheet-plots RUN=... THD=...` remake the
datasheet's THD sweep, plots and tables (doc/datasheet.rst).

## Contents

| Path | Contents |
|---|---|
| `cells/` | leaf cells, one hand-written SPICE subcircuit each |
| `netlist/` | switched-capacitor branches, filter and the IP top with the logic |
| `layout/` | drawing script of the integrator core (ota and cint) on klayout.db, and the extraction configuration |
| `rtl/` | calibration logic and its d_cosim wrapper |
| `logic/` | the logic's self-checking bench, reset test and stock OpenROAD flow script |
| `model/` | real-number SystemVerilog model of the filter, its testbenches and the block decks that give its parameters |
| `benches/` | ngspice testbenches, one for each row of the specification |
| `python/dacsmoothingfilter/` | coefficient synthesis, settling extraction, tone, THD and noise estimate, finger merge of the extraction |
| `python/post.py` | figures of the transient and noise benches from what each deck writes |
| `python/model_bench.py` | the model bench: block decks, model parameters, calibration cases and the agreement run |
| `python/datasheet_plots.py`, `python/datasheet_table.py` | the datasheet's plots and generated tables from a finished sign-off run |
| `tests/` | pytest tests of the Python code, and the planted faults under `tests/faults/` |
| `signoff/` | sign-off configurations (filter, drawn core), the locked limits and the pending list |
| `crossings/` | configuration of the crossings outside the sign-off corners |
| `records/` | configuration of the whole-IP records outside CI, with the sign-off's cells and options |
| `doc/` | datasheet, model, logic, design review, simulation time, records, crossings, noise, layout pictures and notes on design failures |

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential DAC signal, common mode VDD/2 within 30 mV, through 1 kOhm a side. The codes change just after a rising edge of clk, as in the benches (0.3 ns after it). The input is sampled as ph1 ends, just after the falling edge of clk; codes that change near that edge fail the THD row at slow_cold. |
| outp, outn | out | differential output, 0.8 Vpp at full scale, 2 pF load a side |
| clk | in | 40 MHz clock, 49.5% to 50.5% duty |
| en | in | enable; the rising edge starts the calibration, low powers down and resets the logic |
| ibias | in | 20 uA bias current into the pin |
| done | out | calibration done |
| vdd, vss | supply | 1.08 V to 1.32 V |
