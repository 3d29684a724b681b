Design notes
============

Each note records a failure met while designing a block, with its cause and the fix that was kept. Figures name the bench and corner that gave them.

Oscillator
----------

Operating point failed on the varactors
   The varactor gates hang on about 100 kohm, so Newton jumped into a ``cosh`` overflow of the kit model. The benches give ``.nodeset`` values on the six gate nodes.

Timestep too small at start-up
   With the kick and the divider or buffer attached, the start-up step collapsed. ``.option rshunt=1e12`` in the decks clears it.

Transient three times slower than needed
   The kit's p-well to deep n-well diode has almost no series resistance at this area, and it stalled Newton. The junction is modelled as a fixed 60 fF estimate from the common source to vdd.

Bank failed to netlist
   The release PMOS had no supply to tie its n-well to, and xschem stopped on an undriven vdd. The n-well sits on vsw, which is the highest voltage the off node reaches.

Pull-up current from vsw
   Resistor pull-ups alone drew about 3 mA from vsw while the pulldowns were on. A PMOS release switch is placed in series with each pull-up.

MSB step wiped out the overlap at slow
   An opened inner node recharged too slowly against rectified junction current, so the MSB step grew and the overlap at the slow corner fell to 6.2%. A stronger pull-up brought the steps back near binary and the overlap to 24.6% (bench vco, slow).

Divider check read 31 then 33
   A divided edge that landed on a tank edge moved the plain edge count by one in each direction. The count is read as interpolated tank phase.

Kvco drifted with corners
   The stagger voltages came from ibias across resistors and moved with the resistor corner. They come from a divider off vdd.

Varactor multiplier counted twice
   The kit's ``cap_var_lvt`` symbol passes VM to the model and also writes ``m=VM`` on the instance. Sizes are given as four units per device with VM = 1.

Band overlap at the slow corner
   The bank was sized at tt for 50% overlap. At slow the MIM reads 15% high while the varactor swing falls 15%, because the control range is only 0.91 V at 1.71 V, so the ratio of unit step to swing rose from 0.56 to 0.77 and the overlap fell to 24.6% against the specification's 30%. The band-switching formula of Chiou et al. (section 2), worked with the slow corner's figures, asks for a unit no larger than 0.65 of the swing there. Three attempts were made, each read by bench vco at slow:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Overlap at slow
        - Span at slow (GHz)
      * - A
        - unit MIM 6.05 um a side, switch W 34 um, fixed MIM 19.2 um
        - 35.2%
        - 3.436 to 4.186
      * - B
        - unit MIM 5.9 um, switch W 32 um, fixed MIM 19.4 um
        - 38.1%
        - 3.450 to 4.165
      * - A2
        - attempt A with the varactor coupling MIMs at 15.5 um
        - 38.6%
        - 3.433 to 4.187

   Attempt B left only 65 MHz above 4.10 GHz at slow and was dropped. A2 was kept because the larger coupling MIMs restored Kvco at tt to 123 MHz/V and add overlap margin. The worst pair is codes 1 and 2, near the top of the span, not the MSB transition.

Divider
-------

Slow clock buffer after the TSPC stage
   A single small inverter on the dynamic node, with 0.35 um lvt PMOS, could not drive div16, and clk_half swung only 0.52 to 1.71 V at slow and 4.8 GHz. A two-inverter buffer with 0.15 um standard PMOS replaced it. The TSPC stage uses standard PMOS for the same reason, because the lvt PMOS needs 0.35 um and carries 2.3 times the gate capacitance.

Short TSPC output pulse
   At slow, qb rose about 100 ps after the clock edge but fell in 20 ps, so its high pulse was too short for the next stage. Mn2, Mn3, Mp4 and the div_input output stages were widened.

First div16 stage divided by three at slow
   At 0.65/1.3 um the first stage left its inner nodes at mid levels at 2.5 GHz and the chain divided by 48. The stage is 1.5/2.0 um and passes 3.0 GHz at slow.

Reset glitch
   With a NAND reset in both latches, the slave disagreed with the forced output while the clock was high, and every stage fell at release off the clock. The master uses a NAND on rst_n and the slave a NOR on rst, which agree in both clock phases.

Divider delay moves with vdd
   The delay from tank edge to fb_clk falls by 0.97 ps/mV at tt (1.19 at slow, 0.70 at fast), so 20 mV of ripple moves fb_clk by about 19 ps peak-to-peak at tt. A hand estimate of the closed-loop transfer at 10 MHz (0.52) puts about 10 ps peak-to-peak on the output, well above the specification's 3 ps. Bench dj holds vctrl and cannot see it. No fix is in place. Retiming fb_clk with clk_half, a matched delay in the reference path, or a filtered supply for the divider and phase detector are the candidates, and the item stands in the pending list.

Phase detector, pump and filter
-------------------------------

Net name clash in the PFD
   An inner NAND net of the fb side was named ``fb``, the same as the input port, and dn pulses were 4 ns long. Each side's inner nets carry their own prefix.

Duplicate device names
   ngspice ignores case and stopped with "device already exists" on MPr1 and MPR1. Every device name is unique.

Pump reference without headroom
   A diode-connected ``pfet_01v8`` reference (|Vt| near 1 V) left the reference node at 0.54 V and the pump at 0.88 mA. An lvt PMOS driven straight from the amplifier replaced it.

Matching amplifier could not reach its output
   With summed five-transistor stages, the PMOS source gate could not reach about 0.6 V with vctrl near 1.4 V, giving 2.7% up and dn mismatch at the top of the range. Two mirror-output amplifiers with NMOS and PMOS inputs and tied outputs give a rail-to-rail output.

Amplifier offset at the low end
   0.5 um mirrors gave 40 mV of offset at vctrl 0.4 V. 2 um mirrors bring it to about 10 mV and the DC mismatch to 0.4% at most.

First mismatch run missed
   Mean plus three sigma of the static phase error was 168.6 ps. The causes were 0.54 ns of up and dn overlap, a 1/25 replica and minimum PFD devices. The reset delay was cut, the replica enlarged to 1/10, the PFD widths doubled and the NMOS source widened, which gave 17.5 to 61.7 ps (bench pfdcp, 20 samples at tt).

Current read in short pulses
   Currents taken in 2 ns one-sided pulses collapsed the dummy node, which the amplifier can feed with only about 20 uA, and read up and dn 11% apart at slow although they matched within 0.4% at DC. The bench reads the currents after one unanswered edge has settled. The dummy node still collapses in long one-sided pulses, which occur during acquisition.

Weak preset switch
   A 4/8 um transmission gate was slow at mid-rail at slow. It is 20/40 um and settles within 128 ns from a stiff vmid.

Output buffer and supply-jitter bench
-------------------------------------

Kit deep n-well diode slowed the bench
   The p-well to deep n-well diode on the buffer pair more than doubled the Newton iterations of the whole bench. The pair's body is on vss, and the delay and input capacitance change with vdd stay negligible (0.008 ps and 0.03% for 20 mV).

Error message at the start of each run
   The varactor model overflows ``cosh`` when the operating point starts with plain Newton steps, and ngspice prints an error that the bench must treat as a failure. ``.option noopiter`` goes straight to gmin stepping.

A single run could not show the ripple
   Without ripple, one run read 4.8 to 5.2 ps peak-to-peak after a straight-line fit, because the varactor bias (about 40 ns) and the bias filters (about 1.6 us) are still settling. The bench runs a quiet and a rippled deck from the same start and judges the edge-by-edge difference, whose residue after removing the 10 and 20 MHz parts is 0.13 ps.

Whole divider too slow in the bench
   div16 added about 45% to each run. The bench keeps div_input and div2_tspc as transistors and loads div2_tspc with 10 fF in place of div16's clock input.

Closed loop
-----------

The loop was first closed on behavioural blocks (a phase-integrator oscillator of 125 MHz/V, XSPICE phase detector and divider), and each block was then replaced by its transistor cell. The figures are from runs of the loop bench at tt, each started 1 ns from lock.

.. list-table::
   :header-rows: 1

   * - Step
     - Lock error (ps)
     - Wander (ps)
     - Settled after (ns)
     - Run time
   * - behavioural blocks
     - 3.6
     - 5.0
     - 648
     - 18 s for 1.2 us
   * - filter on transistors
     - 3.6
     - 5.0
     - 656
     - 29 s
   * - pump on transistors
     - 13.1
     - 7.1
     - 672
     - 204 s
   * - phase detector on transistors
     - 36.2
     - 5.0
     - 592
     - 382 s for 1.0 us
   * - divider on transistors
     - 8.9
     - 3.0
     - 552
     - 954 s for 1.0 us
   * - oscillator, bias and buffer on transistors (every block)
     - 7.1
     - 9.7
     - 504
     - 1924 s for 0.7 us

The wander of the behavioural steps comes from the XSPICE bridges, which round edges to the 5 ps step. From the phase detector on, the cycle mean of vctrl moves by about 20 mV from one cycle to the next, because each pump event puts its charge on C2.

Preset source stalled the filter run
   With the control pins driven by ideal DC sources, the run stopped at 971 ns with "timestep too small" on the preset source. Every control pin is driven through 1 kohm, as a logic output would drive it.

Timestep too small in the varactor
   The first all-transistor run stopped at 51 ns inside the kit varactor after 0.5 V kicks of vctrl (1.5 mA for 1 ns into the 1.5 pF C2). A larger ``itl4`` alone did not help, and trapezoidal damping (``xmu=0.45``) failed earlier inside a div_input resistor. ``abstol=1e-10 vntol=1e-5 itl4=100`` with plain trap runs through.

Wander at the slow corner
   At slow the offset is still falling at 0.8 us (from -63 to -49 ps over the last 90 ns, Kvco 109 MHz/V), and the wander over the last 16 cycles is 19.5 ps against the specification's 10 ps. The loop settles more slowly there than at tt, and a run long enough to settle would exceed the run-time budget. The row stands in the pending list.

Transistor run time
   The all-transistor deck takes about 7.6 Newton iterations and 13.7 ms a time point, and a 0.8 us run about 31 minutes a corner on a quiet machine, against the plan's 15. In a whole signoff run, where the three corners share 8 cores with the other benches, the lock runs took 48 to 51 minutes, so the loop bench has ``minutes = 60``. The oscillator blocks take about 45% of the device evaluation time, and the kit varactor a quarter of that. The KLU solver saved only 10% on a 30 ns test, so it is not used.

Alternating cycles at fast
   At the fast corner the offset and vctrl alternate every other reference cycle by about 1.3 ps and 26 mV. The cause is not found yet.

Model
-----

The figures below are from bench model and from the model's phase-step run against a transistor loop run at tt, as each note says.

Excess phase started anywhere
   The oscillator's excess phase was first an internal node. Its equation has no DC solution, so the operating point left it at whatever gmin gave, and the first divided crossing came 2.1 ns later than the phase offset asked for. The node is a terminal of the module and each deck sets it to zero with ``.ic``.

Phase detector saw an edge at time zero
   The first deck started with fb high, and the event bridge took the level at t = 0 as a rising edge. The dn flop stayed set until the first reference edge 6 ns later and drove vctrl to −2.3 V. The decks now place the first divided crossing 2 ns into the run, so fb and ref both start low.

Time step stalled on femtosecond delays
   With 1 fs delays in the gates and flops, a phase-step run stopped advancing at 693.9 ns and printed the same time point until it was killed. Every such delay is now 1 ps, and the measured delays are reduced by the same amount so that each path keeps its fitted delay.

Bandwidth at the top of the slow corner's band
   At slow the locked band 3 runs from 3.930 GHz at 0.40 V to 4.026 GHz at 1.31 V, and it gains only 15 MHz over the last 0.25 V. The search window's high end (36 MHz above the band's 3.990 GHz at vmid) lies just beyond its reach, so bench model judges it at 1.31 V, where the fitted Kvco is 26.7 MHz/V and the bandwidth 0.98 MHz against the specification's 3 MHz. At the lock point (0.94 V, 105.8 MHz/V) it is 3.38 MHz. The tuning points first stopped at vmid + 0.4 V, and the bench failed there because the window's end lay outside the fitted range. The row stands in the pending list.

Model faster than the transistors after a phase step
   The model was run against two transistor lock runs at tt, both in band 7 from vctrl 1.043 V: the loop bench of the first loop, started 1 ns from lock, and the same deck started 300 ps from lock (the loop bench with its start error changed, run outside signoff on the tt header and netlist). The 300 ps case went through the loop mode of the model bench, with a stand-in for the transistor loop library that hands over that run, and the 1 ns case through ``model::agreement`` on the fit of an earlier form of the bench whose tuning points spanned vmid ± 0.4 V. Both fits gave Kvco 137 MHz/V at lock, up 1.545 mA, dn 1.517 mA, R 4.651 kohm, C1 46.51 pF, C2 1.529 pF and a divider delay of 914 ps.

   .. list-table::
      :header-rows: 1

      * - Start
        - Model, half and fifth (ns)
        - Transistors, half and fifth (ns)
        - Figure (%)
      * - 1 ns
        - 43.1, 70.8
        - 54.5, 88.5
        - 21.0
      * - 300 ps
        - 20.8, 38.1
        - 33.5, 58.8
        - 37.8

   Both exceed the specification's 20%. From 300 ps the first cycles agree (the offset falls by 49 and 47 ps a cycle in the model, 42 and 40 ps in the transistors), but the transistors keep falling by 35 to 40 ps a cycle down to an undershoot of 49 ps below their settled offset, where the model slows early and undershoots by 16 ps. The transistor loop is less damped than the fitted linear loop although every fitted block matches its own bench. Two suspects were cleared. The oscillator deck of bench model at tt (band 7), run for 120 ns outside signoff with vctrl stepped by 100 mV through 10 ohm at 20 ns, moved by 11.4 MHz within 16 tank cycles and by 0.7 MHz more over the next 100 ns, so a slow part of the tuning is about 6%. The net pump charge of the tt charge runs rises by 1.54 mA times the fb shift, equal to the measured currents. The cause is not found, and the row stands in the pending list.

Cold start under the controller
   The controller is co-simulated in Icarus through d_cosim on the model. While the event delays were 1 fs, the runs stalled at 3.244 us, or reported "XSPICE time is behind vtime" and ended with "timestep too small" at 4.71 us. With 1 ps delays the run went through, but the search kept every bit it tried (codes 8, 12, 14 and 15) as if the oscillator were fast, although code 8 runs at 123 MHz after the divider. The cause was the controller's fb_clk, taken after the divider gate (an AND of the divided phase with the controller's own div_rst_n and en), where it counted extra edges. Fed with the divided phase before the gate, the same deck searched 8, 4, 6 as it should. The gate still holds the phase detector's fb input. From reset release to lock asserted the model then took 21.59 us at tt, 21.46 at slow and 21.48 at fast (bench model, with a copy of the controller's source in place), above the 20 us stretch target.
