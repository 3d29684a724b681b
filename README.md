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

Every figure below was printed by `signoff run signoff/tinmere.toml` in `.ci/run` on a clean clone of commit d25471d (run of 2026-12-24). That run took 55 minutes on 8 cores (rows 2944 s, faults 352 s, each fault caught) and 414 CPU-minutes by its `times`, over the release's 45 minutes and 240 CPU-minutes for the whole `.ci/run`, and ended in SIGNOFF OPEN (design notes, Whole signoff run of commit d25471d). Transistor rows are simulated on the schematic with junction areas and estimated wire loads, and model rows on the behavioural loop fitted at each corner to block runs on the same schematic. No figure comes from an extracted layout, because the band bank is not yet drawn into the loop's benches.

Every closed-loop deck starts at its own lock point: the pump is held off through the start, and vctrl, the feedback edges and the lock offset come from four short runs of the same deck at its own step. Bench loop runs the whole transistor loop at tt from near lock, 200 ps from the lock offset with a 300 ps step eight cycles later, to 104 cycles. At slow and fast it runs the specification's two runs in its place, because the lock run from near lock took 1861 CPU-seconds at slow and at least 1912 at fast, over the 30 minutes that the two-run scheme allows: the settling run, with the oscillator and divider behavioural and fitted at that corner, on the transistor reference path, phase detector, pump and loop filter, and ten reference cycles on transistors alone. `make loop-whole` runs the whole transistor loop at every corner outside CI. The near-lock whole run at fast on commit 22d0829 gave a lock error of 18.12 ps, a wander of 0.27 ps, a sub-reference spur of -63.13 dBc, 22.96 mW and the model within 12.20%, and at slow on the branch runs (design notes, Start of the closed-loop decks) 0.48 ps, 0.50 ps, -77.27 dBc, 18.616 mW and 8.84% (design notes, Whole run at fast).

Every row is met except these, which stand in `signoff/pending` with their reasons: the loop bandwidth at slow, out of reach after three recorded attempts; the detector and pump's supply term under mismatch at tt, out of reach after three recorded attempts; the same term at the slow corner's lock window ends, which moves with the bandwidth at slow; and the three rows of the controller's OpenROAD flow, which are not built yet. CI's time is over its targets and stands there too. The datasheet (`doc/datasheet.rst`) gives the same rows with the loop's fitted parameters and the supply-pushing budget.

The table is printed by `python3 scripts/results_table.py` from the values of that run. Where a cell gives two figures, they are the least and greatest of the lock point and the window's two ends (bandwidth and phase margin), of the two signs of the offset (lock window), or the mean minus and plus three sigma (the mismatch rows). A row judged at tt alone reads 'not judged' at slow and fast.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| lowest band floor (GHz) | at most 3.90 | 3.608 | 3.436 | 3.806 | schematic, bench vco |
| highest band ceiling (GHz) | at least 4.10 | 4.383 | 4.194 | 4.575 | schematic, bench vco |
| least overlap of adjacent bands (%) | at least 30 | 60.8 | 38.7 | 67.8 | schematic, bench vco |
| divider miscounts over the band sweep | 0 | 0 | 0 | 0 | schematic, bench vco |
| band error from the biases at the first count window (MHz) | at most 2 (own row) | 0.204 | 0.471 | 0.058 | schematic, bench bias |
| ripple on an off inner node of the bank, worst code (%) | at most 8 (own row) | 3.96 | 5.67 | 2.78 | schematic, bench bias |
| deterministic jitter, vctrl held from vdd, as the loop filter holds it, 20 mV at 10 MHz (ps p-p) | at most 3.0 | 1.283 | 0.734 | 0.58 | schematic, bench dj |
| feedback against reference edge at the phase detector, 20 mV at 10 MHz (ps p-p) | at most 1.8 (own row) | 0.316 | 0.363 | 0.782 | schematic, bench dj |
| feedback less reference path delay per mV of supply (ps/mV) | -0.045 to 0.045 (own row) | -0.00328 | 0.00841 | -0.01969 | schematic, bench paths |
| the same with mismatch, mean minus and plus 3 sigma (ps/mV) | -0.045 to 0.045 (own rows) | -0.02086 to 0.01341 | -0.02001 to 0.03755 | not judged | schematic, bench paths, 20 samples at tt and at slow |
| static phase error, worst end of the control range (ps) | -150 to 150 | -20.64 | -16.29 | -22.86 | schematic, bench pfdcp |
| static phase error with mismatch, mean minus and plus 3 sigma (ps) | -150 to 150 | -50.14 to 10.84 | not judged | not judged | schematic, bench pfdcp, 20 samples at tt |
| pump enable time (ns) | at most 50 (own row) | 4.943 | 4.943 | 4.943 | schematic, bench pfdcp |
| detector and pump's equivalent phase for 20 mV at 10 MHz, mid-range (ps p-p) | at most 0.7 (own row) | 0.3701 | 0.2949 | 0.6511 | schematic, bench pfdcp |
| the same with mismatch, mean minus and plus 3 sigma (ps p-p) | at most 0.7 (own row) | -0.3982 to 1.552 | not judged | not judged | schematic, bench pfdcp, 20 samples at tt |
| the same at the lock window's two ends, worse end (ps p-p) | at most 0.7 (own rows) | 0.301 | 5.685 | 0.5044 | schematic, bench gain |
| lock window of the phase detector (ns) | 1.5 to 3 (own row) | 2.107 to 2.111 | 2.824 to 2.831 | 1.623 to 1.626 | schematic, bench pfdcp |
| window flags for a 1 ns offset, either sign | 0 (own row) | 0 | 0 | 0 | schematic, bench pfdcp |
| window flags for a 3 ns offset, either sign | 1 (own row) | 1 | 1 | 1 | schematic, bench pfdcp |
| loop bandwidth, lock point and window ends (MHz) | 3 to 6 | 4.321 to 5.149 | 1.052 to 4.351 | 5.285 to 5.589 | model, bench model |
| phase margin, lock point and window ends (deg) | at least 55 | 60.56 to 62.4 | 57.02 to 63.32 | 60.55 to 61.03 | model, bench model |
| phase margin from the loop-gain fits alone (deg) | at least 55 (own row) | 60.56 to 62.4 | 57.02 to 63.32 | 60.55 to 61.03 | model, bench gain |
| random jitter, 10 kHz to 62.5 MHz, estimate (ps rms) | at most 1.5 | 0.5699 | 0.6355 | 0.512 | model and noise budget, bench model |
| reference spur (dBc) | at most -42 | -68.97 | -65.86 | -72.45 | model, bench model |
| cold start to lock (us) | 20, stretch | 17.01 | 17.54 | 17.23 | model with the controller, bench model |
| lock error, last 16 cycles (ps) | at most 150 | 10.23 | 10.59 | 15.86 | bench loop: whole transistor run at tt, settling run at slow and fast |
| lock wander, last 16 cycles (ps) | at most 10 | 0.51 | 1.01 | 0 | bench loop: whole transistor run at tt, settling run at slow and fast |
| feedback miscounts in ten transistor cycles from lock | 0 | 0 | 0 | 0 | schematic, bench loop |
| wrong-sign cycles, 200 ps step from lock, ten transistor cycles | 0 | 0 | 0 | 0 | schematic, bench loop |
| largest spur below the reference (dBc) | at most -42 (own row) | -66.92 | -69.05 | -106.2 | bench loop: whole transistor run at tt, settling run at slow and fast |
| whole-loop supply jitter, 20 mV at 10 MHz (ps p-p) | at most 3.0 (own row) | 0.807 | 0.808 | 0.984 | schematic, bench ripple |
| quiet whole-loop run's offset range over the judged window (ps p-p) | at most 10 (own row) | 1.939 | 2.249 | 1.857 | schematic, bench ripple |
| offset range of the ten transistor cycles from lock (ps p-p) | at most 10 (own row) | 1.54 | 1 | 1.52 | schematic, bench loop |
| model against the loop run after a phase step (%) | at most 20 | 9.6 | 17.02 | 18.07 | bench loop: model against whole transistor run at tt, settling run at slow and fast |
| supply power in lock (mW) | at most 36, tt | 20.53 | not judged | not judged | schematic, bench loop, whole run |
| failed checks of the logic bench | 0 | 0 | not judged | not judged | RTL, bench logic |
| controller outputs unknown after reset | 0 | 0 | not judged | not judged | RTL, bench logic |

The bandwidth at slow is judged at the search window's high end, which lies beyond band 3's reach, so it is taken near the top of the control range where Kvco falls to about 29 MHz/V. The plots below are drawn by `scripts/plots.tcl` from the tt runs of benches vco, loop and model in the signoff run of commit d25471d.

![Band ends at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

## Running it

The project needs the machine's own tools: ngspice 45, xschem, Icarus Verilog 13, OpenVAF, Yosys, the sky130A PDK under `PDK_ROOT`, Python 3 with NumPy, gnuplot (the plot scripts and their tests), and `signoff`, the sign-off command that judges every row. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss stands in `signoff/pending`.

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
