Tinmere datasheet
=================

Tinmere is a 4.0 GHz integer-N charge-pump PLL for SKY130 at 1.8 V. It multiplies a 125 MHz reference by 32 and drives the clock divider of a pipelined ADC through a CML buffer. The coil's centre tap, the varactor biases and the loop filter capacitors return to vdd, so supply ripple appears as common mode across the tank's voltage-dependent capacitances. The feedback edge is released by a tank-rate edge latch and the reference passes a copy of the same stages, so both edges at the phase detector move alike with vdd. The controller ``tinmere_ctrl`` starts the loop, searches the band and qualifies lock on count and phase.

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

Every figure in this section is from ``signoff run signoff/tinmere.toml`` in ``.ci/run`` on a clean clone of commit 0bf87e9, run on 2026-12-22, which ended in SIGNOFF OPEN. Transistor figures come from the schematic, simulated with junction areas and estimated wire loads. Model figures come from the behavioural loop fitted at each corner to block runs on the same schematic. No figure comes from an extracted layout, because the band bank is not drawn yet. Rows that are not met stand in ``signoff/pending`` with their reasons.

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
     - 3.6075
     - 3.4353
     - 3.8057
     - schematic, bench vco
   * - highest band ceiling (GHz)
     - at least 4.10
     - 4.3780
     - 4.1921
     - 4.5563
     - schematic, bench vco
   * - least overlap of adjacent bands (%)
     - at least 30
     - 53.8
     - 38.9
     - 57.7
     - schematic, bench vco
   * - divider miscounts over the band sweep
     - 0
     - 0
     - 0
     - 0
     - schematic, bench vco
   * - deterministic jitter, vctrl held, 20 mV at 10 MHz (ps p-p)
     - at most 3.0
     - 0.935
     - 0.680
     - 0.840
     - schematic, bench dj
   * - feedback against reference edge at the phase detector, 20 mV at 10 MHz (ps p-p)
     - at most 1.8 (own row)
     - 0.986
     - 1.552
     - 1.120
     - schematic, bench dj
   * - static phase error, worst end of the control range (ps)
     - -150 to 150
     - 45.49
     - 49.95
     - 40.69
     - schematic, bench pfdcp
   * - static phase error with mismatch, mean minus and plus 3 sigma (ps)
     - -150 to 150
     - 23.7 to 68.0
     - not judged
     - not judged
     - schematic, bench pfdcp, 20 samples at tt
   * - lock window of the phase detector (ns)
     - 1.5 to 3 (own row)
     - 2.089 to 2.111
     - 2.808 to 2.835
     - 1.606 to 1.627
     - schematic, bench pfdcp
   * - loop bandwidth, lock point and window ends (MHz)
     - 3 to 6
     - 4.134 to 5.049
     - 0.968 to 4.326
     - 5.128 to 5.447
     - model, bench model
   * - phase margin, least of the three points (deg)
     - at least 55
     - 60.64
     - 55.39
     - 60.64
     - model, bench model
   * - random jitter, 10 kHz to 62.5 MHz, estimate (ps rms)
     - at most 1.5
     - 0.5518
     - 0.6230
     - 0.4979
     - model and noise budget, bench model
   * - reference spur (dBc)
     - at most -42
     - -72.67
     - -71.39
     - -73.44
     - model, bench model
   * - cold start to lock (us)
     - 20, stretch
     - 17.00
     - 17.00
     - 17.35
     - model with the controller, bench model
   * - lock error, last 16 cycles (ps)
     - at most 150
     - 24.94
     - 28.17
     - 18.92
     - schematic, bench loop
   * - lock wander, last 16 cycles (ps)
     - at most 10
     - 0.11
     - 0.47
     - 0.02
     - schematic, bench loop
   * - feedback miscounts in ten cycles from lock
     - 0
     - 0
     - 0
     - 0
     - schematic, bench loop
   * - wrong-sign cycles, 200 ps step from lock
     - 0
     - 0
     - 0
     - 0
     - schematic, bench loop
   * - largest spur below the reference (dBc)
     - at most -42 (own row)
     - -76.64
     - -77.91
     - -85.05
     - schematic, bench loop
   * - whole-loop supply jitter, 20 mV at 10 MHz (ps p-p)
     - at most 3.0 (own row)
     - 0.490
     - 1.509
     - 1.338
     - schematic, bench ripple
   * - model against transistors after a phase step (%)
     - at most 20
     - 14.20
     - 8.65
     - 19.07
     - model and schematic, bench loop
   * - supply power in lock (mW)
     - at most 36, tt
     - 21.710
     - 19.697
     - 24.188
     - schematic, bench loop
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

.. list-table:: Fitted loop at the lock point (bench model, signoff run of commit 0bf87e9)
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - lock band and vctrl (V)
     - 7, 1.0400
     - 3, 0.9141
     - 11, 0.8485
   * - Kvco at lock (MHz/V)
     - 137.3
     - 109.8
     - 152.4
   * - pump up and dn current (mA)
     - 1.513, 1.516
     - 1.200, 1.203
     - 1.896, 1.898
   * - pump mismatch (%)
     - -0.21
     - -0.25
     - -0.09
   * - R (kohm), C1 and C2 (pF)
     - 4.651, 46.51, 1.529
     - 5.535, 52.18, 1.716
     - 3.908, 41.14, 1.353
   * - divider delay (ps)
     - 563.9
     - 705.1
     - 449.8
   * - loop delay (ns)
     - 4.81
     - 5.02
     - 4.65
   * - bandwidth at lock (MHz)
     - 4.625
     - 3.490
     - 5.447
   * - phase margin at lock (deg)
     - 61.6
     - 63.3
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
   * - oscillator, bias and buffer with vctrl held, 20 mV
     - 1.8 ps
     - 0.94, 0.68, 0.84 ps at tt, slow and fast (bench dj, row supply_jitter, signoff run of commit 0bf87e9)
   * - divider and its retiming, feedback edge against reference edge at the phase detector, 20 mV
     - 1.8 ps
     - 0.99, 1.55, 1.12 ps at tt, slow and fast (bench dj, row feedback_supply_jitter, signoff run of commit 0bf87e9); the paths alone move 0.35 to 0.61 ps/mV and differ by 0.016 to 0.022 ps/mV (block testbench with a fixed 4 GHz tank drive)
   * - pump current through its vdd/2 reference, filtered by 200 kohm and 5 pF (about 160 kHz)
     - within the whole loop's 3.0 ps
     - 7.38 ps equivalent phase unfiltered, 3.08 ps filtered (block testbench of detector, pump and filter at tt, design notes, Supply ripple in the closed loop)
   * - whole loop, output edges, 20 mV
     - 3.0 ps
     - 0.49, 1.51, 1.34 ps at tt, slow and fast (bench ripple, row loop_supply_jitter, signoff run of commit 0bf87e9)

Plots
-----

The tuning plot and the lock transient are drawn by ``scripts/plots.tcl`` from the tt runs of benches vco and loop in the signoff run named under Results. The phase noise plot is drawn by the same script from the table of phase noise by source that bench model leaves in its tt run folder, so it is redrawn from a signoff run's folder without simulating. The plot below comes from bench model at tt (signoff sim on commit d0286a9), whose random jitter estimate equals the signoff run's 0.5518 ps. The free oscillator reads −116.69 dBc/Hz at 1 MHz in that run.

.. image:: tuning_tt.png

.. image:: lock_tt.png

.. image:: phase_noise_tt.png

Known limitations
-----------------

The following are open and stand in ``signoff/pending``:

* At slow the search's lock window reaches beyond the top of band 3, where Kvco falls to about 26 MHz/V and the bandwidth to 0.97 MHz against 3 MHz. Three recorded attempts on the varactor's biases and units met the bandwidth at slow only by raising feedback_supply_jitter at slow to 3.1 to 3.5 ps against 1.8 ps, so the row stands as out of reach with that best figure (design notes, Bandwidth at the top of the slow corner's band).
* With the pump that starts from pump_en, the ten transistor cycles count one cycle whose net charge reads against the error at every corner, each the first cycle past the zero crossing, with 0.9 to 6.5 ps of error (row lock_corners_sign).
* At slow and fast, the model's step answer differs from the settling run's by 21.89% and 26.54% against 20% (row model_agreement). At tt, against the whole transistor run, it meets.
* The feedback and reference paths meet their match under 20 samples of mismatch at tt, but not in the 20 samples at slow run outside CI (mean plus three sigma +0.0657 ps/mV against 0.045).
* Benches ripple and dj size their ripple source from the nominal decoupling, so at slow the die sees 18.19 mV in place of 20 mV.
* The band bank is not drawn yet, the controller has not been through the OpenROAD flow, and the crossings outside CI have not been run.
