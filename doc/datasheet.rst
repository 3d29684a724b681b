Tinmere datasheet
=================

Tinmere is a 4.0 GHz integer-N charge-pump PLL for SKY130 at 1.8 V. It multiplies a 125 MHz reference by 32 and drives the clock divider of a pipelined ADC through a CML buffer. The coil's centre tap, the varactor biases and the loop filter capacitors return to vdd, so supply ripple appears as common mode across the tank's voltage-dependent capacitances. The feedback edge is released by an edge latch on the prescaler's half-rate clock and the reference passes a copy of the same stages, so both edges at the phase detector move alike with vdd. The controller ``tinmere_ctrl`` starts the loop, searches the band and qualifies lock on count and phase.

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

The analog top level ``tinmere`` (``spice/tinmere.spice``) and the controller ``tinmere_ctrl`` (``rtl/tinmere_ctrl.sv``) are joined as the table shows. Every controller output comes from a flip-flop on ref_clk, and ``wide`` is synchronised inside the controller.

.. list-table::
   :header-rows: 1

   * - Port
     - Block
     - Direction
     - Description
   * - vdd, vss
     - tinmere
     - supply
     - 1.8 V supply and ground
   * - ibias
     - tinmere
     - input
     - 20 uA into the IP from the die's reference
   * - ref_clk
     - both
     - input
     - 125 MHz CMOS reference, clock of the controller
   * - clk_p, clk_n
     - tinmere
     - output
     - 4.0 GHz differential clock, 150 fF load each side
   * - fb_clk
     - tinmere to tinmere_ctrl
     - output, input
     - divided clock, 125 MHz in lock
   * - wide
     - tinmere to tinmere_ctrl
     - output, input
     - lock window flag, high for a cycle whose up or dn pulse outlasted the window (2.09 ns at tt, 2.82 at slow, 1.61 at fast, bench pfdcp)
   * - b0 to b3
     - tinmere_ctrl band[3:0] to tinmere
     - output, input
     - band code, code 0 is the highest band
   * - en, fast, preset, pump_en
     - tinmere_ctrl to tinmere
     - output, input
     - bias and oscillator enable, bias filter bypass, vctrl preset to vmid, pump enable
   * - trim0, trim1
     - tinmere_ctrl trim[1:0] to tinmere
     - output, input
     - pump current trim
   * - rst_n (tinmere)
     - tinmere_ctrl div_rst_n to tinmere
     - output, input
     - divider reset, active low
   * - rst_n (tinmere_ctrl)
     - tinmere_ctrl
     - input
     - asynchronous reset of the controller, active low
   * - lock
     - tinmere_ctrl
     - output
     - lock flag, qualified on count and phase
   * - reg_we, reg_addr[2:0], reg_wdata[7:0], reg_rdata[7:0]
     - tinmere_ctrl
     - input, output
     - register port synchronous to ref_clk (registers CTRL, BAND, STATUS and COUNT, see the controller description)

Results
-------

Every figure in this section is from ``signoff run signoff/tinmere.toml`` in ``.ci/run`` on a clean clone of commit d25471d, run on 2026-12-24, which ended in SIGNOFF OPEN (design notes, Whole signoff run of commit d25471d). Transistor figures come from the schematic, simulated with junction areas and estimated wire loads. Model figures come from the behavioural loop fitted at each corner to block runs on the same schematic. No figure comes from an extracted layout, because the band bank is not yet drawn into the loop's benches. Every closed-loop deck starts at its own lock point, found in four short runs of the same deck. Bench loop gives its lock, wander, sub-reference spur and agreement figures from the whole transistor run from near lock at tt and from the settling run at slow and fast, and its count and sign figures from ten transistor cycles at every corner. Rows that are not met stand in ``signoff/pending`` with their reasons. The table is printed by ``scripts/results_table.py`` from the values of the run; where a cell gives two figures they are the least and greatest of the lock point and the window's ends, of the two signs of the offset, or the mean minus and plus three sigma.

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
     - 3.436
     - 3.806
     - schematic, bench vco
   * - highest band ceiling (GHz)
     - at least 4.10
     - 4.383
     - 4.194
     - 4.575
     - schematic, bench vco
   * - least overlap of adjacent bands (%)
     - at least 30
     - 60.8
     - 38.7
     - 67.8
     - schematic, bench vco
   * - divider miscounts over the band sweep
     - 0
     - 0
     - 0
     - 0
     - schematic, bench vco
   * - band error from the biases at the first count window (MHz)
     - at most 2 (own row)
     - 0.204
     - 0.471
     - 0.058
     - schematic, bench bias
   * - ripple on an off inner node of the bank, worst code (%)
     - at most 8 (own row)
     - 3.96
     - 5.67
     - 2.78
     - schematic, bench bias
   * - deterministic jitter, vctrl held from vdd, as the loop filter holds it, 20 mV at 10 MHz (ps p-p)
     - at most 3.0
     - 1.283
     - 0.734
     - 0.58
     - schematic, bench dj
   * - feedback against reference edge at the phase detector, 20 mV at 10 MHz (ps p-p)
     - at most 1.8 (own row)
     - 0.316
     - 0.363
     - 0.782
     - schematic, bench dj
   * - feedback less reference path delay per mV of supply (ps/mV)
     - -0.045 to 0.045 (own row)
     - -0.00328
     - 0.00841
     - -0.01969
     - schematic, bench paths
   * - the same with mismatch, mean minus and plus 3 sigma (ps/mV)
     - -0.045 to 0.045 (own rows)
     - -0.02086 to 0.01341
     - -0.02001 to 0.03755
     - not judged
     - schematic, bench paths, 20 samples at tt and at slow
   * - static phase error, worst end of the control range (ps)
     - -150 to 150
     - -20.64
     - -16.29
     - -22.86
     - schematic, bench pfdcp
   * - static phase error with mismatch, mean minus and plus 3 sigma (ps)
     - -150 to 150
     - -50.14 to 10.84
     - not judged
     - not judged
     - schematic, bench pfdcp, 20 samples at tt
   * - pump enable time (ns)
     - at most 50 (own row)
     - 4.943
     - 4.943
     - 4.943
     - schematic, bench pfdcp
   * - detector and pump's equivalent phase for 20 mV at 10 MHz, mid-range (ps p-p)
     - at most 0.7 (own row)
     - 0.3701
     - 0.2949
     - 0.6511
     - schematic, bench pfdcp
   * - the same with mismatch, mean minus and plus 3 sigma (ps p-p)
     - at most 0.7 (own row)
     - -0.3982 to 1.552
     - not judged
     - not judged
     - schematic, bench pfdcp, 20 samples at tt
   * - the same at the lock window's two ends, worse end (ps p-p)
     - at most 0.7 (own rows)
     - 0.301
     - 5.685
     - 0.5044
     - schematic, bench gain
   * - lock window of the phase detector (ns)
     - 1.5 to 3 (own row)
     - 2.107 to 2.111
     - 2.824 to 2.831
     - 1.623 to 1.626
     - schematic, bench pfdcp
   * - window flags for a 1 ns offset, either sign
     - 0 (own row)
     - 0
     - 0
     - 0
     - schematic, bench pfdcp
   * - window flags for a 3 ns offset, either sign
     - 1 (own row)
     - 1
     - 1
     - 1
     - schematic, bench pfdcp
   * - loop bandwidth, lock point and window ends (MHz)
     - 3 to 6
     - 4.321 to 5.149
     - 1.052 to 4.351
     - 5.285 to 5.589
     - model, bench model
   * - phase margin, lock point and window ends (deg)
     - at least 55
     - 60.56 to 62.4
     - 57.02 to 63.32
     - 60.55 to 61.03
     - model, bench model
   * - phase margin from the loop-gain fits alone (deg)
     - at least 55 (own row)
     - 60.56 to 62.4
     - 57.02 to 63.32
     - 60.55 to 61.03
     - model, bench gain
   * - random jitter, 10 kHz to 62.5 MHz, estimate (ps rms)
     - at most 1.5
     - 0.5699
     - 0.6355
     - 0.512
     - model and noise budget, bench model
   * - reference spur (dBc)
     - at most -42
     - -68.97
     - -65.86
     - -72.45
     - model, bench model
   * - cold start to lock (us)
     - 20, stretch
     - 17.01
     - 17.54
     - 17.23
     - model with the controller, bench model
   * - lock error, last 16 cycles (ps)
     - at most 150
     - 10.23
     - 10.59
     - 15.86
     - bench loop: whole transistor run at tt, settling run at slow and fast
   * - lock wander, last 16 cycles (ps)
     - at most 10
     - 0.51
     - 1.01
     - 0
     - bench loop: whole transistor run at tt, settling run at slow and fast
   * - feedback miscounts in ten transistor cycles from lock
     - 0
     - 0
     - 0
     - 0
     - schematic, bench loop
   * - wrong-sign cycles, 200 ps step from lock, ten transistor cycles
     - 0
     - 0
     - 0
     - 0
     - schematic, bench loop
   * - largest spur below the reference (dBc)
     - at most -42 (own row)
     - -66.92
     - -69.05
     - -106.2
     - bench loop: whole transistor run at tt, settling run at slow and fast
   * - whole-loop supply jitter, 20 mV at 10 MHz (ps p-p)
     - at most 3.0 (own row)
     - 0.807
     - 0.808
     - 0.984
     - schematic, bench ripple
   * - quiet whole-loop run's offset range over the judged window (ps p-p)
     - at most 10 (own row)
     - 1.939
     - 2.249
     - 1.857
     - schematic, bench ripple
   * - offset range of the ten transistor cycles from lock (ps p-p)
     - at most 10 (own row)
     - 1.54
     - 1
     - 1.52
     - schematic, bench loop
   * - model against the loop run after a phase step (%)
     - at most 20
     - 9.6
     - 17.02
     - 18.07
     - bench loop: model against whole transistor run at tt, settling run at slow and fast
   * - supply power in lock (mW)
     - at most 36, tt
     - 20.53
     - not judged
     - not judged
     - schematic, bench loop, whole run
   * - failed checks of the logic bench
     - 0
     - 0
     - not judged
     - not judged
     - RTL, bench logic
   * - controller outputs unknown after reset
     - 0
     - 0
     - not judged
     - not judged
     - RTL, bench logic

Bandwidth and phase margin are judged at the lock point and at both ends of the search's lock window (36 MHz either side of the band's vmid frequency), and the table gives the worst of the three. Random jitter is an estimate from the noise budget: ngspice has no periodic noise analysis and its devices are silent in a transient (Noise budget). Cold start is a stretch row and gates nothing.

Loop
----

.. list-table:: Fitted loop at the lock point (bench model, signoff run of commit 7fb4582)
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - lock band and vctrl (V)
     - 7, 1.0308
     - 3, 0.9014
     - 11, 0.8414
   * - Kvco at lock (MHz/V)
     - 141.2
     - 112.0
     - 155.0
   * - pump up and dn current (mA)
     - 1.513, 1.516
     - 1.200, 1.203
     - 1.896, 1.897
   * - pump mismatch (%)
     - -0.21
     - -0.25
     - -0.09
   * - R (kohm), C1 and C2 (pF)
     - 4.651, 46.51, 1.529
     - 5.535, 52.18, 1.716
     - 3.908, 41.14, 1.353
   * - divider delay (ps)
     - 503.3
     - 628.5
     - 403.0
   * - loop delay (ns)
     - 4.77
     - 4.95
     - 4.62
   * - bandwidth at lock (MHz)
     - 4.748
     - 3.556
     - 5.533
   * - phase margin at lock (deg)
     - 61.4
     - 63.2
     - 60.6

Supply pushing
--------------

The budget below lists the paths by which vdd moves the output edges at 10 MHz. The oscillator's paths are measured together by bench dj, which holds the oscillator, bias, buffer, loop filter, the whole divider with its retiming, the reference path, the phase detector and the disabled pump on the rippling supply, with vctrl held. The feedback path is measured there as the feedback edge against the reference edge at the phase detector. The whole loop is measured by bench ripple.

.. list-table::
   :header-rows: 1

   * - Path
     - Budget
     - Measured or estimated
   * - vctrl tracking error (capacitance from vctrl to ground against C2 and R)
     - 3.5 MHz/V
     - about 80 fF to ground on vctrl (pump 33, filter 10, varactor wells 35, estimated)
   * - core junctions
     - 0.5 MHz/V
     - not measured apart
   * - band bank off-state junctions
     - 1.5 MHz/V
     - not measured apart
   * - tail current and amplitude
     - 2.0 MHz/V
     - not measured apart
   * - div_input input capacitance
     - 0.5 MHz/V
     - 0.2 fF/V per side, under 0.15 MHz/V (divider block testbench)
   * - CML buffer input capacitance
     - 0.5 MHz/V
     - 0.03% for 20 mV, about 0.2 MHz/V (buffer block testbench)
   * - CML buffer delay modulation
     - 0.6 ps
     - 0.008 ps for 20 mV (buffer block testbench)
   * - oscillator, bias and buffer with vctrl held from vdd, as the loop filter holds it, 20 mV
     - 1.8 ps
     - 1.28, 0.73, 0.58 ps at tt, slow and fast (bench dj, row supply_jitter, signoff run of commit d25471d)
   * - divider and its retiming, feedback edge against reference edge at the phase detector, 20 mV
     - 1.8 ps
     - 0.32, 0.36, 0.78 ps at tt, slow and fast (bench dj, row feedback_supply_jitter, the same runs); the paths alone differ by -0.003, +0.008 and -0.020 ps/mV (bench paths, row path_match, signoff run of commit d25471d)
   * - pump current through its vdd/2 reference, filtered by 200 kohm and 5 pF (about 160 kHz)
     - within the whole loop's 3.0 ps
     - 7.38 ps equivalent phase unfiltered, 3.08 ps filtered (block testbench of detector, pump and filter at tt, design notes, Supply ripple in the closed loop)
   * - detector and pump on their own supply, vctrl held from vdd, 20 mV, equivalent phase
     - 0.7 ps (0.5 ps at the output over the largest closed-loop transfer at 10 MHz)
     - 0.37, 0.29, 0.65 ps at tt, slow and fast at mid-range, 0.30, 5.69 and 0.50 ps at the worse end of the lock window (benches pfdcp and gain, rows pump_supply, pump_supply_window and pump_supply_window_slow), and 1.55 ps at mean plus three sigma of 20 samples at tt (row pump_supply_mismatch), signoff run of commit d25471d
   * - whole loop, output edges, 20 mV
     - 3.0 ps
     - 0.81, 0.81, 0.98 ps at tt, slow and fast (bench ripple, row loop_supply_jitter, signoff run of commit d25471d, started at its own lock point and judging one ripple period after 0.35 of one)

With vctrl held from ground instead, the deterministic jitter row fails, because the varactors then see the whole ripple.

Plots
-----

The tuning plot and the lock transient are drawn by ``scripts/plots.tcl`` from the tt runs of benches vco and loop in the signoff run named under Results. The phase noise plot is drawn by the same script from the table of phase noise by source that bench model leaves in its tt run folder, so it is redrawn from a signoff run's folder without simulating. The plots below come from the signoff run named under Results. The free oscillator's phase noise at 1 MHz and each source's share of the random jitter estimate are:

.. list-table:: Phase noise and jitter by source (bench model, signoff run of commit 7fb4582, estimates)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - free oscillator at 1 MHz (dBc/Hz)
     - -116.59
     - -114.21
     - -118.22
   * - oscillator (fs rms)
     - 56.5
     - 84.5
     - 43.2
   * - charge pump (fs rms)
     - 490.0
     - 576.0
     - 416.1
   * - loop filter (fs rms)
     - 30.3
     - 34.2
     - 25.4
   * - reference, assumed floor (fs rms)
     - 184.7
     - 156.9
     - 202.7
   * - divider and phase detector, assumed floor (fs rms)
     - 103.9
     - 88.2
     - 114.0
   * - random jitter, 10 kHz to 62.5 MHz (ps rms)
     - 0.538
     - 0.610
     - 0.479

.. image:: tuning_tt.png

.. image:: lock_tt.png

.. image:: phase_noise_tt.png

The detector and pump's supply term with vctrl held from vdd, over the control range at each corner, is drawn by ``scripts/pump_supply_curve.tcl`` from ``make pump-supply-curve`` on commit 0bd7cbf, whose detector and pump are those of the product. It stays within 0.7 ps from about 0.65 to 1.28 V at tt, 0.74 to 0.97 V at slow and 0.67 to 1.35 V at fast, and reaches 3.03 and 3.96 ps at tt, 10.39 and 5.92 ps at slow and 1.29 and 2.23 ps at fast at 0.4 V and vdd - 0.4 V.

.. image:: pump_supply.png

Known limitations
-----------------

The following are open and stand in ``signoff/pending``:

* At slow the search's lock window reaches beyond the top of band 3, where Kvco falls to about 27 MHz/V and the bandwidth to 0.98 MHz against 3 MHz. Three recorded attempts on the varactor's biases and units met the bandwidth at slow only by raising feedback_supply_jitter at slow to 3.1 to 3.5 ps against 1.8 ps, so the row stands as out of reach with that best figure (design notes, Bandwidth at the top of the slow corner's band).
* The detector and pump's supply term under local mismatch reads 1.552 ps at three sigma over 20 samples at tt against 0.7 ps, while the nominal reads 0.370 ps. The spread comes from the detector's many small devices, and three recorded attempts on its stages and on the pump's drives did not bring it within the row (best 1.408 ps, design notes, Pump supply term under mismatch).
* At slow the lock window's high end (1.310 V) is the pump's compliance edge, where the supply term reads 5.918 ps against 0.7 ps (bench gain on the branch runs of the pump supply term, design notes, Pump supply term over the lock window). It moves with the slow corner's lock window, the same lever as the bandwidth at slow.
* The whole ``.ci/run`` takes 52 minutes on 8 cores and 390 CPU-minutes by its ``times``, over the release's 45 minutes and 240 CPU-minutes, and a 2-core machine would need about 195 minutes against CI's 120. Every core is busy for the whole run, so its wall time follows its CPU time, and bench loop at tt (2370 s) is the longest single bench (design notes, Whole CI run of commit 164a464).
* The band bank is not drawn yet, the controller has not been through the OpenROAD flow, and the crossings outside CI have not been run.

Also open, outside the pending list:

* Bench logic runs the controller's model cases on a tt fit whose pump is ideal. With a fit that has the measured pump's charge transfer, the model stopped on a time step too small with vctrl at the lower rail under a faulty controller (design notes, Logic bench on the ideal pump). Bench model's cold start runs the controller on the measured pump at every corner.
* Bench dj at code 0 at slow failed outside CI: at 4.16 GHz the retiming chose another tank edge for a few cycles under the ripple (design notes, Bench dj at code 0). The loop does not run there at slow.
