# Tinmere

Tinmere is a 4.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V. It multiplies a 125 MHz reference by 32 and clocks the clock divider of a pipelined ADC through a CML buffer. A busy digital block shares the die, so the design is built around supply-induced jitter: the coil's centre tap, the varactor biases and both loop filter capacitors return to vdd, and a ripple on vdd appears as common mode across every voltage-dependent capacitance of the tank.

```
ref_clk --> pfd --up/dn--> charge_pump --vctrl--+--> vco (core, varactor, band_bank, coil) --tank--+--> cml_buffer --> clk_p/n
              ^                                 |            ^ b[3:0]                               |
              |                     loop_filter (R, C1, C2 to vdd)                                  +--> div_input --> div2_tspc --> div16 --+
              +-------------------------------------------------------------------- fb_clk <---------------------------------------------+
vco_bias: ibias --> tail gate vtg (RC to vss), vvar_a/b/c (RC to vdd), vsw (RC to vss), vmid
```

## Results

Every figure below was printed by `signoff run signoff/tinmere.toml` in `.ci/run` on a clean clone of commit ea9585d (run of 2026-12-21). Every row is simulated on the schematic with junction areas and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, and the behavioural model does not exist yet.

| Row | Limit | tt | slow | fast | View | Status |
|---|---|---|---|---|---|---|
| band floor (GHz) | at most 3.90 | 3.608 | 3.433 | 3.808 | schematic, bench vco | met |
| band ceiling (GHz) | at least 4.10 | 4.377 | 4.188 | 4.559 | schematic, bench vco | met |
| band overlap (%) | at least 30 | 53.8 | 38.6 | 57.7 | schematic, bench vco | met |
| divider miscounts | 0 | 0 | 0 | 0 | schematic, bench vco | met |
| supply-induced jitter (ps p-p) | at most 3.0 | 1.14 | 0.82 | 0.39 | schematic, bench dj | met |
| static phase error (ps) | within 150 | 40.9 | 44.7 | 36.7 | schematic, bench pfdcp | met |
| static phase error with mismatch, mean and 3 sigma (ps) | within 150 | 17.5 to 61.7 | | | schematic, bench pfdcp, 20 samples | met |
| lock error, typical (ps) | at most 150 | 29.0 | | | schematic, bench loop | met |
| lock wander, typical (ps) | at most 10 | 7.30 | | | schematic, bench loop | met |
| lock error, every corner (ps) | at most 150 | 29.0 | 68.9 | 15.2 | schematic, bench loop | met |
| lock wander, every corner (ps) | at most 10 | 7.30 | 19.45 | 4.23 | schematic, bench loop | missed at slow, pending |
| power in lock (mW) | at most 36 | 19.07 | | | schematic, bench loop | met |
| loop bandwidth, phase margin, random jitter, reference spur, cold start | | | | | model | not built |
| model agreement | at most 20% | | | | model and transistors | not built |
| logic failures, reset unknowns, flow violations and slack | | | | | RTL and OpenROAD | not built |

Kvco at the band nearest 4.0 GHz is 123 MHz/V at tt, 100 at slow and 128 at fast (bench vco). Every unmet or unbuilt row stands in `signoff/pending` with its reason, so the run ends in SIGNOFF OPEN.

The two plots below are drawn by `scripts/plots.tcl` from the tt runs of benches vco and loop in that same signoff run.

![Band ends at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)


## Running it

The project needs the machine's own tools: ngspice 45, xschem, Icarus Verilog 13, the sky130A PDK under `PDK_ROOT` and `signoff`, the sign-off command that judges every row. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make model` | compiles the Verilog-A of the behavioural loop model into `build/model/` with OpenVAF (part of `make all`) |
| `make loop` | builds the netlists and runs the transistor loop at the typical corner |
| `make logic` | lints and synthesises the controller, then runs its self-checking bench (Icarus Verilog) |
| `make test` | builds, runs the measurement tests, then `signoff run signoff/tinmere.toml` whole and prints `signoff/pending` |
| `make plots` | redraws the two plots in `doc/` with `scripts/plots.tcl` from the tt runs of benches vco and loop that `make test` leaves (needs gnuplot; `RUNS=folder` names another run) |

`.ci/run` installs what it needs and calls `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics |
| `spice/` | the coil model and the levels above the leaf cells (`vco`, `divider`, `tinmere`) |
| `rtl/` | the controller `tinmere_ctrl` in SystemVerilog |
| `benches/` | the benches that signoff runs, `benches/lib/measure.tcl`, the measurement code, and `benches/logic/`, the controller's testbench and behavioural loop |
| `benches/` | the benches that signoff runs, and in `benches/lib/` the measurement code (`measure.tcl`), the shared deck head, band search and package network (`bench.tcl`) and the transistor loop shared by benches loop and ripple (`transistor_loop.tcl`) |
| `model/` | the behavioural loop model: Verilog-A oscillator, filter and pump, and the loop's netlist, described in the reference manual Behavioural loop model |
| `benches/` | the benches that signoff runs, and `benches/lib/measure.tcl`, the measurement code |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, the logic bench's cases and band tables (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | datasheet, design review, design notes and plots |
