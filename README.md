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

Every figure below comes from `signoff run` at commit faf1c8b, run by `.ci/run` on a fresh clone with an empty
HOME, unless the row names another run. The ota and cint are simulated from their drawn layouts (Magic's
capacitance extraction, with the fingers of each device merged), every other cell from its schematic with
estimated junction and wire loads. Nominal devices, except where a row names mismatch seeds.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| image rejection, DAC staircase, 9 MHz image below the 1 MHz tone | at least 30 dB | 61.7 dB | 61.7 dB | 61.9 dB | image |
| gain at 1 MHz against 250 kHz, sine | at most 0.5 dB | 0.046 dB | 0.031 dB | 0.048 dB | response |
| attenuation at 9 MHz against 250 kHz, sine | at least 30 dB | 43.4 dB | 43.5 dB | 43.6 dB | response |
| attenuation at 9 MHz, held samples 10 ns into each clock (reported) | none | 39.6 dB | 39.6 dB | 39.6 dB | response |
| THD at 625 kHz, 0.8 Vpp differential out | at most -60 dB | -72.3 dB | -63.8 dB | -74.0 dB | thd |
| supply power | at most 6 mW at tt | 5.56 mW | | | response |
| settling to 0.1%, worst integrator | at most 11 ns | 9.89 ns | 10.23 ns | 9.83 ns | settling |
| settling to 0.1% on the drawn core, signoff/dacsmoothingfilter_core.toml | at most 11 ns | | 10.23 ns | 9.83 ns | integrator |
| start-up, output common mode within 20 mV, from either rail | at most 1 us | 0.70 us | 0.83 us | 0.58 us | startup |
| phase margin, differential, every OTA in both phases | at least 60 deg | 75.6 deg | 73.7 deg | 75.4 deg | stability |
| phase margin, common mode | at least 45 deg | 99.3 deg | 93.3 deg | 100.2 deg | stability |
| phase margin, every gain-boost loop | at least 60 deg | 70.1 deg | 70.1 deg | 70.6 deg | stability |
| OTA DC gain | at least 66 dB | 75.1 dB | 72.8 dB | 76.3 dB | stability |
| folding pole over unity-gain frequency | at least 3 | 5.78 | 5.37 | 6.16 | stability |
| input pair gate-source voltage | at most 0.6 V | 0.469 V | 0.531 V | 0.390 V | headroom |
| input switch on-resistance, 0.2 V to 1.0 V | at most 500 Ohm | 108 Ohm | 409 Ohm | 60 Ohm | switch |
| branch switch on-resistance, 0.2 V to 0.9 V | at most 600 Ohm | 147 Ohm | 582 Ohm | 80 Ohm | switch |
| phase widths | at least 11.5 ns | 11.97 ns | 11.83 ns | 12.03 ns | clkgen |
| non-overlap gaps, nominal and seeds 1 to 3 | 0.2 ns to 0.7 ns | 0.209 to 0.539 ns | 0.246 to 0.691 ns | 0.202 to 0.469 ns | clkgen |
| early lead, nominal and seeds 1 to 3 | 0.2 ns to 0.4 ns | 0.242 to 0.290 ns | 0.321 to 0.391 ns | 0.1969 ns (missed, seed 1) | clkgen |
| comparator decision, 0.2 mV to 50 mV about its trip point | at most 5 ns | 1.44 ns | 2.10 ns | 1.28 ns | comparator |
| comparator offset sigma, 12 seeds (every sample within 6 mV) | at most 1.5 mV | 0.51 to 0.67 mV over the three corners, the largest at fast_hot | | | comparator |
| trim reach at the output, seeds 1 to 3 | at least 18 mV | 20.6 mV | 18.5 mV | 22.9 mV | trim |
| trim steps, all 32 codes, seeds 1 to 3 (no reversed step at any corner) | 0.5 to 1.5 LSB | 0.89 to 1.19 | 0.90 to 1.19 | 0.88 to 1.18 | trim |
| output offset after calibration, seeds 1 to 3, at done and 0.5 us later | at most 3 mV | 0.02 to 0.75 mV | 0.39 to 1.52 mV | 0.09 to 1.11 mV | calibration |
| untrimmed output offset, same seeds, at the reset code 16 (reported) | none | 0.70 to 1.39 mV | 0.33 to 1.45 mV | 0.93 to 1.68 mV | calibration |
| calibration done after enable | at most 10 us | 7.73 us | 7.73 us | 7.73 us | calibration |
| output noise 0 to 2 MHz, estimate (stretch) | at most 200 uVrms | 232 uVrms | 208 uVrms | 316 uVrms | noise |

The comparator rows come from the same run; the comparator is unchanged since commit 736443f. The power at fast_hot is
not judged, since the specification sets the power limit at tt only.

THD is met at every corner since the top plates have a gate of their own, tg_top, with a third of tg's nmos
(doc/failures/thd_slow_cold_headroom.rst, attempt 3). The early lead of seed 1 at fast_hot misses by 3.1 ps in
a bench copy with 200 fF on every output, and stays listed in `signoff/pending` after three attempts
(doc/failures/clkgen_mismatch_window.rst). The noise estimate is pessimistic
(doc/noise.rst) and the stretch row gates nothing. The drawn core, signoff/dacsmoothingfilter_core.toml, ended
SIGNOFF PASS in the same clone: DRC clean, LVS matched (ota 61 devices, cint 32), the settling row met and the
planted dummy-row fault caught. The ota covers 37415 um2 and the cint 10310 um2.

The whole `.ci/run` on a fresh clone of commit faf1c8b (empty HOME, machine otherwise idle), with both
configurations, took 187 CPU minutes and 28 minutes of wall time on 8 cores, within the budget of 250 CPU minutes
and 40 minutes. The filter transients other than thd run at chgtol 5e-14 as well as reltol 1e-3, where each figure
at tt moves by less than a tenth of its margin (doc/simulation_time.rst); with it one calibration run takes about
9 CPU minutes. At fast_hot seed 3 the calibration now ends one code lower than in the run of commit 5626f0a at
the default chgtol (16 against 17, 1.10 mV against 0.56 mV): code 16 is the reset code, and the offset it leaves
is the untrimmed one. Which of the comparator's decisions differs between the two runs was not traced. It ended SIGNOFF
OPEN for the filter, with only the pending rows failing, and SIGNOFF PASS for the drawn core. The same
`.ci/run` on a fresh clone of commit 2c4d8a0, which only moves the filter transients' tolerances into one included
file, printed the same figures and took 181 CPU minutes and 27 minutes. Seeds 1 to 8 of the transistor calibration at slow_cold and the calibration with the DAC held at full
scale at fast_hot are in doc/records.rst, and the block benches at the crossings of the specification's ranges in
doc/crossings.rst. The real-number model, the logic's own bench and flow, two of the four planted faults and the
datasheet are not built yet.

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

Records outside CI are make targets: `make calibration-seeds` (transistor calibration on seeds 1 to 8 at
slow_cold), `make calibration-untrimmed` (the untrimmed offset of the whole IP on seeds 1 to 8 at every corner,
through records/records.toml), `make calibration-worst CORNER=tt SEED=3` (the transistor calibration through
a chosen seed), `make calibration-dac-full` (the DAC held at plus full scale at fast_hot) and `make crossings`.
Their results are in doc/records.rst and doc/crossings.rst. `make layout-images` renders the pictures under
doc/layout/.

## Contents

| Path | Contents |
|---|---|
| `cells/` | leaf cells, one hand-written SPICE subcircuit each |
| `netlist/` | switched-capacitor branches, filter and the IP top with the logic |
| `layout/` | drawing script of the integrator core (ota and cint) on klayout.db, and the extraction configuration |
| `rtl/` | calibration logic and its d_cosim wrapper |
| `benches/` | ngspice testbenches, one for each row of the specification |
| `python/dacsmoothingfilter/` | coefficient synthesis, settling extraction, tone, THD and noise estimate, finger merge of the extraction |
| `python/post.py` | figures of the transient and noise benches from what each deck writes |
| `tests/` | pytest tests of the Python code, and the planted faults under `tests/faults/` |
| `signoff/` | sign-off configurations (filter, drawn core), the locked limits and the pending list |
| `crossings/` | configuration of the crossings outside the sign-off corners |
| `records/` | configuration of the whole-IP records outside CI, with the sign-off's cells and options |
| `doc/` | design review, simulation time, records, crossings, noise, layout pictures and notes on design failures |

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential DAC signal, common mode VDD/2 within 30 mV, through 1 kOhm a side |
| outp, outn | out | differential output, 0.8 Vpp at full scale, 2 pF load a side |
| clk | in | 40 MHz clock, 49.5% to 50.5% duty |
| en | in | enable; the rising edge starts the calibration, low powers down and resets the logic |
| ibias | in | 20 uA bias current into the pin |
| done | out | calibration done |
| vdd, vss | supply | 1.08 V to 1.32 V |
