# Tinmere

Tinmere is a 4.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V. It multiplies a 125 MHz reference by 32 and clocks the clock divider of a pipelined ADC through a CML buffer. A busy digital block shares the die, so the design is built around supply-induced jitter. The coil's centre tap, the varactor biases and both loop filter capacitors return to vdd, so a ripple on vdd appears as common mode across every voltage-dependent capacitance of the tank. The feedback edge is released by a tank-rate edge latch, and the reference passes a copy of the same stages, so the two edges at the phase detector move alike with vdd. A SystemVerilog controller sequences start-up, searches the band and qualifies lock on count and phase.

```
ref_clk --> ref_path --> pfd --up/dn--> charge_pump --vctrl--+--> vco (core, varactor, band_bank, coil) --tank--+--> cml_buffer --> clk_p/n
                          ^  |wide                           |            ^ b[3:0]                               |
                          |  v                    loop_filter (R, C1, C2 to vdd)                                  +--> div_input --> div2_tspc --> div16
                          |  tinmere_ctrl (ref_clk): sequencer, band search, lock detect, registers                |                              |
                          |                                                                                       +-- clk_tank --> edge_latch <-- div_retime
                          +---------------------------------------------- fb_clk <-----------------------------------------------+
vco_bias: ibias --> tail gate vtg (RC to vss), vvar_a/b/c (RC to vdd), vsw (follower and C to vss), vmid
```

## Results

Every figure below was printed by `signoff run signoff/tinmere.toml` in `.ci/run` on a clean clone of commit 0bf87e9 (run of 2026-12-22), which ended in SIGNOFF OPEN. Transistor rows are simulated on the schematic with junction areas and estimated wire loads, model rows on the behavioural loop fitted at each corner to block runs on the same schematic. No figure comes from an extracted layout, because the band bank is not drawn yet. Every row is met except the loop bandwidth at slow, which three recorded attempts show out of reach, and the three rows of the controller's OpenROAD flow, which is not built yet. Both stand in `signoff/pending` with the other parts not yet built. The datasheet (`doc/datasheet.rst`) gives the same rows with the loop's fitted parameters and the supply-pushing budget.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| lowest band floor (GHz) | at most 3.90 | 3.6075 | 3.4353 | 3.8057 | schematic, bench vco | met |
| highest band ceiling (GHz) | at least 4.10 | 4.3780 | 4.1921 | 4.5563 | schematic, bench vco | met |
| least overlap of adjacent bands (%) | at least 30 | 53.8 | 38.9 | 57.7 | schematic, bench vco | met |
| divider miscounts over the band sweep | 0 | 0 | 0 | 0 | schematic, bench vco | met |
| deterministic jitter, vctrl held, 20 mV at 10 MHz (ps p-p) | at most 3.0 | 0.935 | 0.680 | 0.840 | schematic, bench dj | met |
| feedback against reference edge at the phase detector, 20 mV at 10 MHz (ps p-p) | at most 1.8 (own row) | 0.986 | 1.552 | 1.120 | schematic, bench dj | met |
| static phase error, worst end of the control range (ps) | -150 to 150 | 45.49 | 49.95 | 40.69 | schematic, bench pfdcp | met |
| lock window of the phase detector (ns) | 1.5 to 3 (own row) | 2.089 to 2.111 | 2.808 to 2.835 | 1.606 to 1.627 | schematic, bench pfdcp | met |
| loop bandwidth, lock point and window ends (MHz) | 3 to 6 | 4.134 to 5.049 | 0.968 to 4.326 | 5.128 to 5.447 | model, bench model | missed at slow, out of reach after three attempts, pending |
| phase margin, least of the three points (deg) | at least 55 | 60.64 | 55.39 | 60.64 | model, bench model | met |
| random jitter, 10 kHz to 62.5 MHz, estimate (ps rms) | at most 1.5 | 0.5518 | 0.6230 | 0.4979 | model and noise budget, bench model | met |
| reference spur (dBc) | at most -42 | -72.67 | -71.39 | -73.44 | model, bench model | met |
| cold start to lock (us) | 20, stretch | 17.00 | 17.00 | 17.35 | model with the controller, bench model | met |
| lock error, last 16 cycles (ps) | at most 150 | 24.94 | 28.17 | 18.92 | schematic, bench loop | met |
| lock wander, last 16 cycles (ps) | at most 10 | 0.11 | 0.47 | 0.02 | schematic, bench loop | met |
| feedback miscounts in ten cycles from lock | 0 | 0 | 0 | 0 | schematic, bench loop | met |
| wrong-sign cycles, 200 ps step from lock | 0 | 0 | 0 | 0 | schematic, bench loop | met |
| largest spur below the reference (dBc) | at most -42 (own row) | -76.64 | -77.91 | -85.05 | schematic, bench loop | met |
| whole-loop supply jitter, 20 mV at 10 MHz (ps p-p) | at most 3.0 (own row) | 0.490 | 1.509 | 1.338 | schematic, bench ripple | met |
| model against transistors after a phase step (%) | at most 20 | 14.20 | 8.65 | 19.07 | model and schematic, bench loop | met |
| supply power in lock (mW) | at most 36, tt | 21.710 | 19.697 | 24.188 | schematic, bench loop | met |
| static phase error with mismatch, mean minus and plus 3 sigma (ps) | -150 to 150 | 23.7 to 68.0 | not judged | not judged | schematic, bench pfdcp, 20 samples at tt | met |
| failed checks of the logic bench | 0 | 0 | not judged | not judged | RTL, bench logic | met |
| controller outputs unknown after reset | 0 | 0 | not judged | not judged | RTL, bench logic | met |

The bandwidth at slow is judged at the search window's high end, which lies beyond band 3's reach, so it is taken at the top of the control range where Kvco falls to about 26 MHz/V. The two plots below are drawn by `scripts/plots.tcl` from the tt runs of benches vco and loop in that same signoff run.

![Band ends at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

## Running it

The project needs the machine's own tools: ngspice 45, xschem, Icarus Verilog 13, OpenVAF, Yosys, the sky130A PDK under `PDK_ROOT`, Python 3 with NumPy, and `signoff`, the sign-off command that judges every row. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss stands in `signoff/pending`.

On a fresh machine the whole job, build, tests and sign-off, is

    bash .ci/run

which installs what it needs and calls `make test`. The tests of the measurement code, the model and the noise budget alone are `make all unit`.

| Command | What it does |
|---|---|
| `make all` | netlists every cell from xschem and compiles the Verilog-A of the behavioural model into `build/` |
| `make unit` | runs the tests of the measurement code (tcltest) and of the noise budget (Python unittest) |
| `make test` | builds, runs the tests, then `signoff run signoff/tinmere.toml` whole and prints `signoff/pending` |
| `make loop` | runs the transistor loop bench at the typical corner |
| `make paths-mismatch-slow` | runs bench paths with 20 mismatch samples at the slow corner, a long run outside CI (about 16 minutes on two cores) |
| `make loop-whole` | runs the whole transistor lock run at slow and fast side by side, where CI runs the settling run and ten transistor cycles in its place (about an hour) |
| `make logic` | lints and synthesises the controller, then runs its self-checking bench |
| `make plots` | redraws `doc/tuning_tt.png`, `doc/lock_tt.png` and `doc/phase_noise_tt.png` with `scripts/plots.tcl` from the tt runs of benches vco, loop and model that `make test` leaves, without simulating (needs gnuplot; `RUNS=folder` names another run, such as a signoff run's `build/signoff/tinmere/spec`) |

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics |
| `spice/` | the coil model and the levels above the leaf cells (`vco`, `divider` with `ref_path`, `tinmere`) |
| `rtl/` | the controller `tinmere_ctrl` in SystemVerilog |
| `model/` | the behavioural loop model (Verilog-A oscillator, filter and pump, the loop's netlist) and the noise budget |
| `benches/` | the benches that signoff runs; `benches/lib/` holds the measurement code (`measure.tcl`), the shared deck head, band search and supply network (`bench.tcl`), the transistor loop (`transistor_loop.tcl`), the settling run of slow and fast (`settling_loop.tcl`) and the model's fitting (`model.tcl`); `benches/logic/` holds the controller's testbench and its behavioural loop |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, the model and the noise budget, the controller's cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | datasheet, controller, model and noise budget manuals, design review, design notes and plots |
