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

Figures from the schematic: the transistor netlists of `cells/` with estimated junction, wire and MIM bottom-plate
capacitance. No layout is drawn yet. Each figure comes from `signoff sim signoff/dacsmoothingfilter.toml BENCH
--corner CORNER` on the netlists as committed here, nominal devices unless the row says otherwise; the bench is
named in the table. CI repeats every row at every corner through `signoff run`.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| image rejection, DAC staircase, 9 MHz image below the 1 MHz tone | at least 30 dB | 61.6 dB | 61.5 dB | 61.7 dB | image |
| gain at 1 MHz against 250 kHz, sine | at most 0.5 dB | 0.044 dB | 0.028 dB | 0.047 dB | response |
| attenuation at 9 MHz against 250 kHz, sine | at least 30 dB | 43.3 dB | 43.2 dB | 43.4 dB | response |
| THD at 625 kHz, 0.8 Vpp differential out | at most -60 dB | -67.3 dB | -59.8 dB (missed) | -74.4 dB | thd |
| supply power | at most 6 mW at tt | 5.46 mW | 4.66 mW | 6.28 mW | response |
| settling to 0.1%, worst integrator | at most 11 ns | 9.15 ns | 9.72 ns | 9.21 ns | settling |
| start-up, output common mode within 20 mV, from either rail | at most 1 us | 0.95 us | 0.80 us | 0.68 us | startup |
| phase margin, differential, every OTA in both phases | at least 60 deg | 75.7 deg | 74.2 deg | 75.2 deg | stability |
| phase margin, common mode | at least 45 deg | 100.4 deg | 94.5 deg | 100.7 deg | stability |
| OTA DC gain | at least 66 dB | 75.0 dB | 72.7 dB | 76.3 dB | stability |
| folding pole over unity-gain frequency | at least 3 | 5.06 | 4.46 | 5.32 | stability |
| input pair gate-source voltage | at most 0.6 V | 0.469 V | 0.531 V | 0.390 V | headroom |
| input switch on-resistance, 0.2 V to 1.0 V | at most 500 Ohm | 108 Ohm | 409 Ohm | 60 Ohm | switch |
| phase widths | at least 11.5 ns | 11.97 ns | 11.80 ns | 12.04 ns | clkgen |
| non-overlap gaps | 0.2 ns to 0.7 ns | 0.25 to 0.53 ns | 0.31 to 0.68 ns | 0.22 to 0.45 ns | clkgen |
| comparator decision, 0.2 mV to 50 mV | at most 5 ns | 0.62 ns | 1.06 ns | 0.49 ns | comparator |
| output offset after calibration, mismatch seeds 1 to 3, at done and 0.5 us later | at most 3 mV | 0.47 to 1.37 mV | 0.25 to 0.63 mV | 0.30 to 1.08 mV | calibration |
| untrimmed output offset, same seeds, at the reset code 16 | reported | 1.11 to 5.15 mV | 1.08 to 5.18 mV | 1.03 to 5.31 mV | calibration |
| calibration done after enable | at most 10 us | 7.73 us | 7.73 us | 7.73 us | calibration |

The power at fast_hot is printed for information, since the specification sets the power limit at tt only.
THD at slow_cold misses its limit by 0.2 dB and is listed in `signoff/pending` with its cause. The calibration
figures at slow_cold and fast_hot come from `signoff run` of the clean clone at commit e0f03f1, schematic, seeds 1 to 3. The bench runs the whole IP with the logic for
8.6 us and took 29 CPU minutes at tt on one thread with nominal devices and about 36 with mismatch. The whole
sign-off is estimated from these bench runs at about 460 CPU minutes, well over the 200 CPU minutes that the
plan allows. The noise estimate, the
real-number model, the logic's own bench and flow, the layout and the planted faults are not built yet.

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
slow_cold), `make calibration-dac-full` (the DAC held at plus full scale at fast_hot) and `make crossings`.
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
