Tinmere datasheet
=================

Tinmere is a 4.0 GHz integer-N charge-pump PLL for SKY130 at 1.8 V. It multiplies a 125 MHz reference by 32 and drives the clock divider of a pipelined ADC through a CML buffer. The coil's centre tap, the varactor biases and the loop filter capacitors return to vdd, so supply ripple appears as common mode across the tank's voltage-dependent capacitances.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and MIM
     - Coil Q
   * - tt
     - tt
     - 1.80
     - 27
     - typical
     - 11
   * - slow
     - ss
     - 1.71
     - 125
     - high
     - 10
   * - fast
     - ff
     - 1.89
     - -40
     - low
     - 12

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.8 V supply and ground
   * - ref_clk
     - input
     - 125 MHz CMOS reference
   * - ibias
     - input
     - 20 uA into the IP from the die's reference
   * - clk_p, clk_n
     - output
     - 4.0 GHz differential clock, 150 fF load each side
   * - fb_clk
     - output
     - divided clock, 125 MHz in lock
   * - b0 to b3
     - input
     - band code, code 0 is the highest band
   * - en, fast, preset, pump_en, trim0, trim1, rst_n
     - input
     - oscillator enable, bias filter bypass, vctrl preset to vmid, pump enable, pump trim, divider reset
   * - wide
     - output
     - lock window flag of the phase detector, high from about 2 ns after a cycle's first edge to the same point of the next cycle when that cycle's up or dn pulse outlasted the window (2.09 ns at tt, 2.82 at slow, 1.61 at fast, bench pfdcp), read by the controller on ref_clk through a synchroniser

The controller ``tinmere_ctrl`` drives these inputs (see the controller description). The analog top level ``tinmere`` in ``spice/tinmere.spice`` brings them out, but it does not yet bring out the ``wide`` signal of the phase detector that the controller's lock detector takes, and no bench yet joins the controller to the transistor loop.

Results
-------

Every figure is from ``signoff run signoff/tinmere.toml`` in ``.ci/run`` on a clean clone of commit ea9585d, run on 2026-12-21. Every figure comes from the schematic, simulated with junction areas and estimated wire loads. None comes from an extracted layout or from the model, because neither exists yet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - lowest band floor (GHz)
     - at most 3.90
     - 3.608
     - 3.433
     - 3.808
     - schematic, bench vco
   * - highest band ceiling (GHz)
     - at least 4.10
     - 4.377
     - 4.188
     - 4.559
     - schematic, bench vco
   * - least overlap of adjacent bands (%)
     - at least 30
     - 53.8
     - 38.6
     - 57.7
     - schematic, bench vco
   * - divider miscounts over the band sweep
     - 0
     - 0
     - 0
     - 0
     - schematic, bench vco
   * - Kvco at the band nearest 4.0 GHz (MHz/V)
     - none
     - 123.4
     - 99.8
     - 128.1
     - schematic, bench vco
   * - deterministic jitter, 20 mV at 10 MHz on vdd (ps p-p)
     - at most 3.0
     - 1.14
     - 0.82
     - 0.39
     - schematic, bench dj
   * - static phase error, worst end of the control range (ps)
     - -150 to 150
     - 40.9
     - 44.7
     - 36.7
     - schematic, bench pfdcp
   * - static phase error with mismatch, mean plus and minus 3 sigma (ps)
     - -150 to 150
     - 17.5 to 61.7
     - not run
     - not run
     - schematic, bench pfdcp, 20 samples
   * - lock error over the last 16 reference cycles (ps)
     - at most 150
     - 29.0
     - 68.9
     - 15.2
     - schematic, bench loop
   * - lock wander over the last 16 reference cycles (ps)
     - at most 10
     - 7.30
     - 19.45
     - 4.23
     - schematic, bench loop
   * - supply power in lock (mW)
     - at most 36
     - 19.07
     - not judged
     - not judged
     - schematic, bench loop
   * - loop bandwidth, phase margin, random jitter, reference spur, cold start
     - 3 to 6 MHz, 55 deg, 1.5 ps, -42 dBc, 20 us
     - not built
     - not built
     - not built
     - model
   * - model agreement on a phase step
     - at most 20%
     - not built
     - not built
     - not built
     - model and schematic

Rows that are not met or not built stand in ``signoff/pending`` with their reasons.

Supply pushing
--------------

The budget below lists the paths by which vdd moves the oscillator at 10 MHz. The loads on the tank were measured in block benches at tt, and the whole is measured by bench dj, which holds the oscillator, bias, buffer, loop filter, the divider's input stages and the idle pump on the rippling supply.

.. list-table::
   :header-rows: 1

   * - Path
     - Budget (MHz/V)
     - Measured or estimated
   * - vctrl tracking error (capacitance from vctrl to ground against C2 and R)
     - 3.5
     - about 80 fF to ground on vctrl (pump 33, filter 10, varactor wells 35, estimated)
   * - core junctions
     - 0.5
     - not measured apart
   * - band bank off-state junctions
     - 1.5
     - not measured apart
   * - tail current and amplitude
     - 2.0
     - not measured apart
   * - div_input input capacitance
     - 0.5
     - 0.2 fF/V per side, under 0.15 MHz/V (divider block bench)
   * - CML buffer input capacitance
     - 0.5
     - 0.03% for 20 mV, about 0.2 MHz/V (buffer block bench)
   * - total pushing, as peak-to-peak jitter for 20 mV
     - 8.5 (1.4 ps)
     - see the deterministic jitter below
   * - CML buffer delay modulation
     - 0.6 ps
     - 0.008 ps for 20 mV (buffer block bench)
   * - deterministic jitter
     - 2.0 ps
     - 1.14 ps at tt, 0.82 at slow, 0.39 at fast (bench dj)

Known limitations
-----------------

The delay of the feedback divider falls by 0.97 ps per mV of vdd at tt. By hand estimate this puts about 10 ps peak-to-peak on the closed-loop output for 20 mV of ripple at 10 MHz, which the supply-jitter row does not see because its bench holds vctrl. At the slow corner the transistor loop has not settled within the 0.8 us run, and its wander exceeds 10 ps.
