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

RESULTS_TABLE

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
`make check` runs the Python tests and then `signoff run` on every configuration in `signoff/`. This is the test
command that CI (`.ci/run`) calls. One bench at one corner runs with
`signoff sim signoff/dacsmoothingfilter.toml BENCH --corner tt`.

## Contents

| Path | Contents |
|---|---|
| `cells/` | leaf cells, one hand-written SPICE subcircuit each |
| `netlist/` | switched-capacitor branch, filter and the IP top with the logic |
| `rtl/` | calibration logic and its d_cosim wrapper |
| `benches/` | ngspice testbenches, one for each row of the specification |
| `python/dacsmoothingfilter/` | coefficient synthesis, settling extraction, tone and THD measurement |
| `python/post.py` | figures of the transient benches from their waveforms |
| `tests/` | pytest tests of the Python code |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and notes on design failures |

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
