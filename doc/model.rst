Behavioural loop model
======================

The model is an ngspice deck of the whole loop in which the oscillator, the filter and the pump are Verilog-A and the phase detector and divider delay are XSPICE event models. Every parameter is measured on transistors at the corner being judged, by bench model, in the same run that uses it. The model gives the bandwidth, phase margin, reference spur and cold start rows, and it is compared with the transistor loop on the response to a phase step (row model_agreement, bench loop).

The Verilog-A sources are in ``model/`` and are compiled by ``make model`` (part of ``make all``) into ``build/model/*.osdi`` with OpenVAF. The loop's netlist is ``model/loop.sp``. The bench writes the parameters, the drivers and the analysis around it.

Oscillator
----------

The oscillator (``vco_model``) computes

.. math::

   f = \frac{1}{2\pi\sqrt{L\,C(b, v_{ctrl})}}

with L = 1.2 nH, the coil's differential inductance. For the locked code and its two neighbours, C is a cubic in x = vctrl − vmid, fitted per band from 0.4 V to vdd − 0.4 V. Below 0.4 V, C runs straight from the cubic's value there to the capacitances measured at 0.2 V and 0 V, and above vdd − 0.4 V to those measured at vdd − 0.2 V and vdd. It holds the end value beyond the rails. Other codes take the nearest fitted curve, shifted by the mean band step (half the difference of the neighbours' capacitance at vmid). Because code 0 is the highest band, capacitance rises with the code.

The output is the divided phase as a sine, fb = vdd/2 · (1 + sin 2π(fref·t + θ + θ0)). The excess phase θ (in cycles of the divided clock) is the integral of f/32 − fref, held on a terminal of the module so that the deck can start it at zero. Keeping the phase relative to fref keeps the state small over long runs. Only continuous-time constructs are used, because OpenVAF compiles ``idtmod``, ``cross`` and ``absdelay`` into wrong code.

Filter and pump
---------------

``loop_filter_model`` is R in series with C1, and C2 in parallel, both returned to vdd. The C1 node is a terminal so that ``.ic`` can preset it. A preset input pulls vctrl and the C1 node to vmid through 1 kohm, which is not fitted.

``charge_pump_model`` sources i_up into vctrl while up is high and sinks i_dn while dn is high. The currents are those measured at trim code 1 at the lock point, and the trim inputs scale them by (3 + trim0 + 2·trim1)/4 as the mirrors do. Each current is multiplied by its measured share of the lock point's current at the present vctrl, taken straight between ten output levels from 0 V to vdd (0, 0.1, 0.2, 0.3 and 0.5 V, and the same distances below vdd). The dn current falls to zero at 0 V and the up current at vdd, so the pump's compliance is modelled as measured. At tt the up current also falls near 0 V, to 0.36 mA at 0.05 V, because the matching loop pulls it after the dn side.

While one switch is on alone, its current is also multiplied by a gain against the time since it began alone, taken straight between ten times from 0 to 450 ps and held beyond them. The gains are the slope of the measured net charge per cycle against the fb offset, read outwards from the model's own zero of net charge and divided by that side's current, so that the model's charge per cycle follows the transistor pump's from the lock point to a 450 ps offset. Near lock each switch's turn-on surge gives about 1.5 times its DC current per second of offset, and beyond 300 ps the slope is 0.92 to 0.96 of it. During the reset overlap both currents take their DC values.

While a switch is on, part of the charge that moves vctrl stays on the pump's inner nodes. The model gives each side a capacitance on out, switched by its up or dn level (up_capacitance and dn_capacitance), whose current takes the rate of vctrl from a copy that lags it by 10 ps. It is a charge per volt of movement and can be negative, as for up at fast, where the up current rises as vctrl moves up. The control input's own load (the varactor's wells with the tank held at vdd, the idle pump and the wiring) is a capacitor vctrl_load from vctrl to ground.

A fit without these parameters, such as ``tests/cases/model_tt.fit``, leaves the gains at 1, both capacitances and the load at zero, and both switch delays at 2 ps.

The pump's en input is pump_en delayed by pump_enable, the time that the transistor pump takes to deliver a settled charge after pump_en rises. The delay is a ``d_buffer`` between an ``adc_bridge`` at vdd/2 and a ``dac_bridge``, on the rising edge only, so a cold start under the controller includes it. The measured time counts to the start of a reference cycle, so a pump that settles at once still gets up to one cycle of delay (about 5 ns).

Phase detector and divider
--------------------------

The reference and the divided phase enter the event domain through ``adc_bridge`` at vdd/2. The divider's delay is a ``d_buffer`` on the divided phase, and two ``d_dff`` with a ``d_and`` in their reset form the tri-state detector. The clock-to-output delays are the measured ref-to-up and fb-to-dn delays, and the reset path delay is the measured up and dn overlap. Every other event delay is 1 ps, because delays of 1 fs stalled ngspice's time step (see the design notes). The pump's switches follow the detector's outputs after their own delays (up_switch and dn_switch, a ``d_buffer`` on each), and a ``dac_bridge`` drives the pump with 20 ps edges. The window flag and the reset path take the detector's outputs before those delays.

An event is seen at the first analog time point past the threshold, so the time step bounds the edge error. The phase-step run uses a 2 ps step.

Fitting
-------

Bench model measures these blocks on transistors through the corner's header and netlist:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
     - How it is taken
   * - locked band
     - oscillator, bias, buffer and divider with the loop filter on vctrl, vctrl held at vmid through 1 kohm, 10 ns
     - the successive-approximation search that the loop bench uses
   * - C(b, v)
     - the same run, for the locked band and both neighbours at 0.4 V, vmid − 0.2 V, vmid, vmid + 0.2 V and vdd − 0.4 V, and beyond them at 0 V, 0.2 V, vdd − 0.2 V and vdd
     - tank frequency from interpolated zero crossings at the loop's 5 ps step, C = 1/((2πf)²L), least-squares cubic over the first five points, measured capacitances at the other four
   * - lock vctrl, Kvco
     - fitted curve
     - vctrl where the locked band gives 4.0 GHz, and df/dv there
   * - i_up, i_dn
     - pfd, charge_pump and loop_filter, vctrl held at the lock point, 1 µs reference period
     - mean current over 150 to 200 ns with one clock held back
   * - pump shares
     - the same runs with vctrl held at each of the ten output levels
     - each current over its value at the lock point, read off the straight lines between the levels
   * - up_delay, dn_delay, overlap, static offset
     - the same cells, 8 ns period, fb shifted by −80, 0 and +80 ps
     - edge times at vdd/2 in the fifth cycle, and the zero of net charge against the shift
   * - up_gain, dn_gain
     - the same cells, fb shifted by −500, −300, −200, −120, −60, −30, 0, 30, 60, 120, 200, 300 and 500 ps
     - net charge in the fifth cycle, its slope over ±10 ps at each time alone from the model's zero of net charge, (up_delay + up_switch) − (dn_delay + dn_switch)
   * - up_switch, dn_switch, up_capacitance, dn_capacitance
     - the same cells with one clock 3 ns ahead of the other, vctrl held and, in the fifth cycle, moved 0.15 V with the pump over 0.5 ns while the switch is on and again while both are off
     - time from the detector's output at vdd/2 to half the DC current in the fourth cycle; the charge over 0.8 ns about each move less that of the same window one period earlier, the difference of the two moves per volt
   * - vctrl_load
     - vco_bias, vco_varactor with the coil, charge_pump idle and the wiring loads of the settling run, AC at 100 MHz at the lock point
     - capacitance from the admittance at vctrl
   * - pump_enable
     - the same cells with vctrl held at the lock point, pump_en raised through 1 kohm 2 ns after a reference edge, fb 400 ps late and then 400 ps early, 105 ns
     - net charge of each cycle from 1 ns before its reference edge; the time from pump_en at vdd/2 to the first cycle from which every cycle stays within 3% of the mean of the last four, the later of the two runs
   * - R, C1, C2
     - loop_filter alone, AC from vctrl to the supplies, 1 kHz to 1 GHz
     - C1 + C2 from the admittance at 1 kHz, C2 at 1 GHz, then R and C1 from 1/(Y − jωC2) = R + 1/(jωC1) at the frequency nearest the zero
   * - divider_delay
     - oscillator run of 14 ns at the lock point, with the divider's inner nodes saved
     - sum of each stage's delay from the latest crossing of its input to its output edge (tank, clk_tank, clk_half, q1 to q4, fb_clk)
   * - vctrl ripple A
     - pfd, charge_pump, loop_filter, vco_bias, coil and vco_varactor, vctrl free, fb at the static offset, 8 cycles
     - amplitude at fref over the last 4 cycles after a straight line through them is removed

The bench writes the fitted parameters to ``fit.txt`` in its run folder. ``tests/cases/model_tt.fit``, on which bench logic runs its model cases, is that file from a tt run, copied by ``tclsh scripts/model_fit.tcl`` with the commit of the run in its first line. Without arguments the script runs bench model at tt on the committed tree itself. It must be run again whenever the blocks, the model or the bench change.

Figures
-------

The open-loop gain is

.. math::

   G(s) = \frac{I_{cp} K_{vco}}{N s} \cdot \frac{1 + sRC_1}{s (C_1 + C_2)(1 + sRC_s)} \cdot e^{-s\tau}, \qquad C_s = \frac{C_1 C_2}{C_1 + C_2}

with Icp the mean of i_up and i_dn, N = 32 and τ = Tref/2 + divider_delay + (up_delay + dn_delay)/2. ``bw_mhz`` is the unity-gain frequency and ``pm_deg`` is 180° plus the phase of G there. Both are printed at the lock point and at the two ends of the window in which the band search can leave lock, where the locked band's fitted curve is 36 MHz above and below its vmid frequency, with Kvco taken at each point. An end that the band cannot reach within the control range (0.4 V to vdd − 0.4 V) is taken at the end of that range, and the bench says so. Each of the three pairs is judged.

The reference spur is 20·log10(Kvco·A/(2·fref)) for a vctrl ripple of amplitude A at fref.

``rj_ps`` comes from ``model/noise_budget.py``, which is given the fitted loop (Kvco, Icp, R, C1, C2, τ, fref, N, band, lock vctrl and overlap). The bench fails when that script is missing or fails.

Cold start
----------

``coldstart_us`` is the time from the release of rst_n (100 ns into the run) to lock asserted, with ``rtl/tinmere_ctrl.sv`` compiled by Icarus and co-simulated through d_cosim (``simulation="ivlng"``). The controller drives b0 to b3, preset, pump_en, trim0 and trim1 through ``dac_bridge``, and its fb_clk is the divided phase after the divider's delay. The phase detector's fb input is that phase gated by div_rst_n and en. Its wide input is the model's window flag: up still high 2 ns after the reference edge, or dn 2 ns after the feedback edge. The register port is held idle. The run lasts 30 us at a 20 ps step and is stopped after 10 minutes. When lock is not asserted within it, the bench says so and prints no figure.

Phase-step agreement
--------------------

Bench loop releases the loop from the preset as the controller leaves it after the search, and steps the reference 300 ps late eight reference cycles later. The step answer is the offset of that run less the offset of the same run without the step, feedback edge by edge from the step on. The model runs twice from the state of the loop at the step: vctrl and c1_top, each the mean over 2 ns taken 2 ns and the divider's delay ahead of the step's feedback edge, and the offsets (fb minus ref) of the stepped and of the unstepped run at that edge. Its step answer is the difference of its two runs. At tt the loop is the whole transistor run, and at slow and fast it is the settling run, whose oscillator and divider are those of the model (Design notes, Closed loop, note Two-run scheme at slow and fast). Each model run's feedback edges are paired with their nearest reference edge, counting the start edge whichever side of the first reference edge it falls, and the start edge is then dropped, so both runs and the loop run's answer begin at the first edge after the step. The times, counted from the first listed edge, at which the answer first falls to a half and to a fifth of its first listed value are interpolated linearly between edges. ``model_error_pct`` is the larger of the two relative differences of the model's times from those of the loop run.

Results
-------

The figures below come from runs of ``signoff sim signoff/tinmere.toml model --corner CORNER``: tt at commit 6056d2a, slow at commit 613cf27 and fast at commit 0bce9f2. The blocks, the model and the bench are the same in all three. The cold start depends on the controller and is given for each commit that was run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - locked band, lock vctrl (V)
     - 7, 1.040
     - 3, 0.914
     - 11, 0.849
   * - Kvco at lock (MHz/V)
     - 137.3
     - 109.8
     - 152.4
   * - up and dn current at lock (mA)
     - 1.513, 1.516
     - 1.200, 1.203
     - 1.896, 1.898
   * - dn current at 0.1 and 0.2 V (mA)
     - 0.835, 1.304
     - 0.602, 0.986
     - 1.141, 1.683
   * - up current at vdd − 0.2 and vdd − 0.1 V (mA)
     - 1.509, 0.849
     - 1.207, 0.719
     - 1.869, 1.008
   * - R (kohm), C1 (pF), C2 (pF)
     - 4.651, 46.51, 1.529
     - 5.535, 52.18, 1.716
     - 3.908, 41.14, 1.353
   * - loop delay (ns)
     - 4.81
     - 5.02
     - 4.65
   * - bandwidth at lock, low end, high end (MHz)
     - 4.624, 5.048, 4.133
     - 3.489, 4.325, 0.967
     - 5.447, 5.128, 5.165
   * - phase margin at lock, low end, high end (deg)
     - 61.63, 60.64, 62.60
     - 63.33, 60.90, 55.39
     - 60.64, 61.12, 61.06
   * - vctrl ripple at fref (mV)
     - 0.522
     - 0.599
     - 0.569
   * - reference spur (dBc)
     - −70.86
     - −71.60
     - −69.19
   * - random jitter (ps)
     - 0.5517
     - 0.6230
     - 0.4979
   * - cold start with the check's dead band (us)
     - 17.30
     - 21.87
     - 17.35
   * - cold start with the last search step changed as well, commit 7058cac (us)
     - 17.00
     - 17.00
     - not run

At slow the window's high end lies beyond the band's reach and is judged at 1.31 V, where the bandwidth misses the specification's 3 MHz (see the design notes). Band 3 at slow does reach that end above 1.31 V (4.0333 GHz at 1.51 V), but it gains only 4.6 MHz over those 0.2 V. With the pump's reference resistor drawn as res_xhigh_po (the planted fault), a tt run of an earlier form of the bench, whose tuning points spanned vmid ± 0.4 V, gave pump currents of 0.275 and 0.254 mA, 0.93 to 1.08 MHz and 47.7 to 51.1 degrees.

Limits of the model
-------------------

The model has no noise and no supply. Bands more than one code from the locked one are extrapolated, so a search across the whole bank is only indicative. Outside the cubic's range the tuning curve is straight between points 0.2 V apart, so its slope there is a mean over each 0.2 V (see the design notes for its error at tt). The pump's share of current is taken with vctrl held, so the matching loop has settled at each level. The charge transfer is also measured with vctrl held, and the charge left inside the pump at one rate of movement (0.3 V/ns) shortly after the switch turns on. The bandwidth, phase margin and noise budget use the DC currents and C2 alone.
