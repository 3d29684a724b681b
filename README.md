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

RESULTS_TABLE

## Running it

The project needs the machine's own tools: ngspice 45, xschem, the sky130A PDK under `PDK_ROOT` and `signoff`, the sign-off command that judges every row. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make loop` | builds the netlists and runs the transistor loop at the typical corner |
| `make test` | builds, runs the measurement tests, then `signoff run signoff/tinmere.toml` whole and prints `signoff/pending` |
| `make plots` | redraws the plots in `doc/` from the runs of `make loop` and the tuning sweep (needs gnuplot) |

`.ci/run` installs what it needs and calls `make test`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics |
| `spice/` | the coil model and the levels above the leaf cells (`vco`, `divider`, `tinmere`) |
| `benches/` | the benches that signoff runs, and `benches/lib/measure.tcl`, the measurement code |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code |
| `doc/` | datasheet, design review, design notes and plots |
