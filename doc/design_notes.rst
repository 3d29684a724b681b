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

Feedback and reference edges
   The counter no longer times fb_clk. Its output is resynced on the first counter stage (four tank periods of setup) and on the half-rate clock (div_retime), and edge_latch releases fb_clk on a tank clock edge delayed by ten equal stages. The enable latch inside edge_latch is open while the delayed clock, two stages ahead of the gate, is low, so the resynced data can only open the gate between edges. The timed path runs from the tank through div_input and edge_latch. ref_clk reaches the phase detector through ref_input, whose last three stages copy div_input's output chain, and through a second edge_latch whose data input is its own clock, so that both edges pass through the same stages with equal loads.

   The delay change from a fixed 4 GHz tank drive (common mode on vdd) to fb_clk, and from ref_clk (50 ohm, 70 ps edges) to the phase detector's reference input, was read at 10 mV either side of the corner's supply in a block testbench, outside the product benches:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Feedback path (ps/mV)
        - Reference path (ps/mV)
        - Feedback less reference (ps/mV)
        - First divider (ps/mV)
      * - tt
        - -0.486
        - -0.470
        - -0.016
        - -0.99
      * - slow
        - -0.591
        - -0.613
        - +0.022
        - -1.21
      * - fast
        - -0.352
        - -0.330
        - -0.022
        -

   The resynced data reaches the edge latch 10 ps before the delayed clock edge at tt and slow and 5 ps before it at fast, so it waits for the next opening, and the enable settles 132 to 143 ps before the gate.

   Bench dj holds the whole path on the rippling supply (``signoff sim signoff/tinmere.toml dj`` at each corner, commit ee7d5e3 design). For 20 mV at 10 MHz the feedback path alone moves 19.6, 23.0 and 14.2 ps peak-to-peak at tt, slow and fast, the reference path 18.7, 24.4 and 13.1 ps, and the feedback edge relative to the reference edge (fb_pp_ps) 1.01, 1.57 and 1.13 ps against the project's 1.8 ps. dj_pp_ps reads 0.86, 1.39 and 1.22 ps. The divider and reference path together draw 2.25 mA at tt from a 4 GHz tank drive, 1.23 mA more than the first divider (block testbench), which puts lock power near 21 mW. The loop bench has not been rerun on this divider.

Counter held by a port swap
   When the first counter stage was brought out as a port of div16, the divider instance listed it ahead of vdd and vss, and the counter sat at 1.5 V. The instance follows the subcircuit's port order (clk rst_n out vdd vss q1).

Enable arrived with the tank clock
   In the first retimed version the enable latch and the gate ran on the undelayed tank clock. The half-rate resync lands about 265 ps after a tank edge at tt, on top of the next one, so the gate opened on the enable and fb_clk moved 0.31 ps/mV against 0.23 for the reference path. The edge latch now delays its clock so that the resynced data arrives while the enable latch is shut.

Enable latch too slow at slow
   With a six-stage clock delay and the enable latch opened by the delayed clock itself, the latch took 104 ps at slow and settled 23 ps before the gate. fb_clk again followed the enable (0.93 ps/mV against 0.54 for the reference path). The latch is clocked two stages ahead of the gate.

Clock delay line moved less at tank rate
   With the latch fixed, the two paths still differed by 0.073 ps/mV at slow. The six-stage delay line, sized 0.65 to 2 um with fanouts up to three, changed by 0.136 ps/mV when it carried the tank clock and by 0.255 ps/mV when it carried one edge per reference period, because its nodes did not settle within a tank half period. A chain of equal 2/4 um stages reads 0.203 and 0.210 ps/mV in the two cases, and the delay line is built that way.

Resynced data at the latch's closing at slow
   With eight equal stages the resynced data reached the enable latch 73 ps before it closed at slow and passed only in the next opening. Ten stages move the data to just before the delayed clock edge at every corner, where the latch is already shut.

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

Whole divider in the bench
   The bench holds the whole divider, the reference path, the phase detector and the disabled pump as the detector's load. Together they make a time step about three times as costly as with div_input and div2_tspc alone (the pump switches a third of that), so the jitter runs cover one ripple period (100 ns after 10 ns of settling) in place of two. Over a single period a straight-line fit takes up part of the ripple (0.49 against 0.86 ps at tt), so dj_pp_ps is now the plain peak-to-peak of the edge-by-edge difference, drift included. The search runs give the reference edge's offset from the feedback edge, and the jitter runs move the reference onto the feedback edge so that the phase detector works as in lock.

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
