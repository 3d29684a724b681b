# Tinmere

Tinmere is a 4.0 GHz integer-N charge-pump PLL on SKY130 at 1.8 V. It multiplies a 125 MHz reference by 32 and clocks the clock divider of a pipelined ADC through a CML buffer. A busy digital block shares the die, so the design is built around supply-induced jitter. The coil's centre tap, the varactor biases and both loop filter capacitors return to vdd, so a ripple on vdd appears as common mode across every voltage-dependent capacitance of the tank. The feedback edge is released by an edge latch on the prescaler's half-rate clock, and the reference passes a copy of the same stages, so the two edges at the phase detector move alike with vdd. A SystemVerilog controller sequences start-up, searches the band and qualifies lock on count and phase.

```
ref_clk --> ref_path --> pfd --up/dn--> charge_pump --vctrl--+--> vco (core, varactor, band_bank, coil) --tank--+--> cml_buffer --> clk_p/n
                          ^  |wide                           |            ^ b[3:0]                               |
                          |  v                    loop_filter (R, C1, C2 to vdd)                                  +--> div_input --> div2_tspc --> div16
                          |  tinmere_ctrl (ref_clk): sequencer, band search, lock detect, registers                                    |             |
                          |                                                                                                          clk_half_b --> edge_latch <-- div_retime
                          |                                                                                                                             |
                          +---------------------------------------------- fb_clk <---------------------------------------------------------------------+
vco_bias: ibias --> tail gate vtg (RC to vss), vvar_a/b/c (RC to vdd), vsw (follower and C to vss), vmid
```

## Results

Every figure below was printed by `signoff run signoff/tinmere.toml` in `.ci/run` on a clean clone of commit 7fb4582 (run of 2026-12-24), which ended in SIGNOFF OPEN after 44.3 minutes of wall time on 8 cores: 39.8 minutes for the rows and 4.5 for the faults. That is over the aim of 40 minutes. The whole CI run took 320.6 CPU-minutes (`times` in `.ci/run`), about 300 of them in the rows, against 250, and the lock run of bench loop at tt, about 2100 s of one ngspice run from 2 minutes into the run, is its serial path (design notes, Run time of bench loop, and Whole signoff run of commit 7fb4582). Transistor rows are simulated on the schematic with junction areas and estimated wire loads, and model rows on the behavioural loop fitted at each corner to block runs on the same schematic. No figure comes from an extracted layout, because the band bank is not drawn yet.

Bench loop runs the whole transistor loop at tt. At slow and fast it runs the specification's two runs in its place: the settling run, with the oscillator and divider behavioural and fitted at that corner to the bench's own block runs, on the transistor reference path, phase detector, pump and loop filter, and ten reference cycles on transistors alone. Lock error, wander, the sub-reference spur and the model's agreement at slow and fast come from the settling run, and the count and sign rows from the ten transistor cycles. `make loop-whole` runs the whole transistor loop at slow and fast outside CI; on commit 2690892, before the repair of the pump's supply path and the shorter runs of benches dj and ripple, and not rerun since, it gave a lock error of 26.02 and 7.36 ps, a wander of 0.73 and 0.02 ps, 19.888 and 24.445 mW, and the model within 4.92% and 7.62% of the whole run at slow and fast (design notes, Whole runs at slow and fast).

Every row is met except the loop bandwidth at slow, which is out of reach after three recorded attempts, and the three rows of the controller's OpenROAD flow, which are not built yet. They stand in `signoff/pending` with the other parts not yet built. The datasheet (`doc/datasheet.rst`) gives the same rows with the loop's fitted parameters and the supply-pushing budget.

The table is printed by `python3 scripts/results_table.py build/signoff/tinmere/spec` from the values that run left. Where a cell gives two figures, they are the least and greatest of the lock point and the window's two ends (bandwidth and phase margin), of the two signs of the offset (lock window), or the mean minus and plus three sigma (the mismatch rows). A row judged at tt alone reads 'not judged' at slow and fast.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| lowest band floor (GHz) | at most 3.90 | 3.608 | 3.436 | 3.806 | schematic, bench vco |
| highest band ceiling (GHz) | at least 4.10 | 4.383 | 4.194 | 4.575 | schematic, bench vco |
| least overlap of adjacent bands (%) | at least 30 | 60.8 | 38.7 | 67.8 | schematic, bench vco |
| divider miscounts over the band sweep | 0 | 0 | 0 | 0 | schematic, bench vco |
| band error from the biases at the first count window (MHz) | at most 2 (own row) | 0.204 | 0.471 | 0.058 | schematic, bench bias |
| ripple on an off inner node of the bank, worst code (%) | at most 8 (own row) | 3.96 | 5.67 | 2.78 | schematic, bench bias |
| deterministic jitter, vctrl held, 20 mV at 10 MHz (ps p-p) | at most 3.0 | 1.287 | 0.736 | 0.584 | schematic, bench dj |
| feedback against reference edge at the phase detector, 20 mV at 10 MHz (ps p-p) | at most 1.8 (own row) | 0.314 | 0.363 | 0.782 | schematic, bench dj |
| feedback less reference path delay per mV of supply (ps/mV) | -0.045 to 0.045 (own row) | -0.00328 | 0.00841 | -0.01969 | schematic, bench paths |
| the same with mismatch, mean minus and plus 3 sigma (ps/mV) | -0.045 to 0.045 (own rows) | -0.02096 to 0.01356 | -0.01991 to 0.03738 | not judged | schematic, bench paths, 20 samples at tt and at slow |
| static phase error, worst end of the control range (ps) | -150 to 150 | 39.79 | 52.91 | 33.9 | schematic, bench pfdcp |
| static phase error with mismatch, mean minus and plus 3 sigma (ps) | -150 to 150 | 25.63 to 53.85 | not judged | not judged | schematic, bench pfdcp, 20 samples at tt |
| pump enable time (ns) | at most 50 (own row) | 4.943 | 4.943 | 4.943 | schematic, bench pfdcp |
| pump's equivalent phase for 20 mV at 10 MHz on its supply (ps p-p) | at most 0.7 (own row) | 0.2091 | 0.1637 | 0.2161 | schematic, bench pfdcp |
| lock window of the phase detector (ns) | 1.5 to 3 (own row) | 2.082 to 2.085 | 2.803 to 2.81 | 1.598 to 1.603 | schematic, bench pfdcp |
| window flags for a 1 ns offset, either sign | 0 (own row) | 0 | 0 | 0 | schematic, bench pfdcp |
| window flags for a 3 ns offset, either sign | 1 (own row) | 1 | 1 | 1 | schematic, bench pfdcp |
| loop bandwidth, lock point and window ends (MHz) | 3 to 6 | 4.291 to 5.108 | 0.982 to 4.333 | 5.226 to 5.533 | model, bench model |
| phase margin, lock point and window ends (deg) | at least 55 | 60.58 to 62.39 | 55.7 to 63.24 | 60.57 to 61.04 | model, bench model |
| phase margin from the loop-gain fits alone (deg) | at least 55 (own row) | 60.58 to 62.39 | 55.7 to 63.24 | 60.57 to 61.04 | model, bench gain |
| random jitter, 10 kHz to 62.5 MHz, estimate (ps rms) | at most 1.5 | 0.5377 | 0.6103 | 0.4793 | model and noise budget, bench model |
| reference spur (dBc) | at most -42 | -66.81 | -69.48 | -67.09 | model, bench model |
| cold start to lock (us) | 20, stretch | 17.31 | 17.35 | 17.33 | model with the controller, bench model |
| lock error, last 16 cycles (ps) | at most 150 | 14.81 | 34.72 | 9.34 | bench loop: whole transistor run at tt, settling run at slow and fast |
| lock wander, last 16 cycles (ps) | at most 10 | 0.69 | 0.66 | 0 | bench loop: whole transistor run at tt, settling run at slow and fast |
| feedback miscounts in ten transistor cycles from lock | 0 | 0 | 0 | 0 | schematic, bench loop |
| wrong-sign cycles, 200 ps step from lock, ten transistor cycles | 0 | 0 | 0 | 0 | schematic, bench loop |
| largest spur below the reference (dBc) | at most -42 (own row) | -63.16 | -71.91 | -114.5 | bench loop: whole transistor run at tt, settling run at slow and fast |
| whole-loop supply jitter, 20 mV at 10 MHz (ps p-p) | at most 3.0 (own row) | 1.603 | 1.084 | 0.917 | schematic, bench ripple |
| model against the loop run after a phase step (%) | at most 20 | 10.94 | 13.51 | 12.87 | bench loop: model against whole transistor run at tt, settling run at slow and fast |
| supply power in lock (mW) | at most 36, tt | 20.5 | not judged | not judged | schematic, bench loop, whole run |
| failed checks of the logic bench | 0 | 0 | not judged | not judged | RTL, bench logic |
| controller outputs unknown after reset | 0 | 0 | not judged | not judged | RTL, bench logic |

The bandwidth at slow is judged at the search window's high end, which lies beyond band 3's reach, so it is taken at the top of the control range where Kvco falls to about 27 MHz/V. The two plots below are drawn by `scripts/plots.tcl` from the tt runs of benches vco and loop in that same signoff run.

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
| `make paths-mismatch-slow` | runs bench paths with the 20 mismatch samples of row path_match_mismatch_slow alone, two at a time |
| `make loop-whole` | runs the whole transistor lock run at tt, slow and fast side by side, acquiring from the preset at vmid as the search leaves the loop (`START=near` gives the start near lock that CI's whole run at tt takes), outside CI, where CI runs the settling run and ten transistor cycles at slow and fast |
| `make ripple-split CORNER=tt QUIET=xpfd,xpump` | runs bench ripple with the vdd pins of the named top-level instances on a quiet source at the corner's vdd through the package resistance, outside CI. It is a diagnostic: quiet a whole supply domain (the detector and pump together), never one side of a logic interface, because that adds a term between two supplies that the die does not have (`CELL=xpump=netlist` swaps in another netlist of an instance's cell, `OUT=` names the folder) |
| `make pump-supply-curve` | measures the detector and pump's supply term over the control range at tt, slow and fast with bench gain's deck generator and draws `doc/pump_supply.png`, outside CI (needs gnuplot) |
| `make dj-code0` | runs bench dj with the bank held at code 0 and vctrl at vmid at slow and fast, one after the other, outside CI |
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
