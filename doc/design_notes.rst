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

Lock run from 300 ps
   A 1 ns start kicks vctrl by about 1 V and leaves a long nonlinear tail, so at slow the first loop had not settled in 0.8 us. The lock run now starts with the reference 300 ps ahead of the first feedback edge and runs for a fixed count of reference cycles. The offset undershoots by about a fifth of the start error and returns with the filter zero's time constant. A first count of 96 cycles left the mean offset of the last 12 cycles 1.13 ps from the 12 before at tt and 3.74 ps at slow (bench loop), where an exponential fit gives a time constant of 25 cycles. The count is 144 cycles, and the bench fails without figures when that change exceeds 1 ps. With 144 cycles it is 0.36 ps at tt and 0.55 ps at slow.

   .. list-table::
      :header-rows: 1

      * - Bench loop, 144 cycles from 300 ps
        - tt
        - slow
        - fast
      * - lock error, last 16 cycles (ps)
        - 20.15
        - 30.22
        - not printed (unsettled)
      * - wander, last 16 cycles (ps)
        - 2.95
        - 3.54
        - not printed
      * - settled within 10 ps after (ns)
        - 432
        - 608
        - not printed
      * - power (mW)
        - 19.03
        - 17.31
        - not printed
      * - lock band, vctrl (V)
        - 7, 1.0528
        - 3, 0.9496
        - 11, not printed
      * - short runs, miscounts and wrong-sign cycles
        - 0, 1
        - 0, 1
        - not printed

Charge read from the filter capacitors
   The short runs take the net pump charge of each cycle from the voltages of C1 and C2 to vdd, with the capacitances that ngspice reports for the kit MIM at the corner. The varactors put about 15 mV peak-to-peak at twice the tank frequency on vctrl, and the stepped and unstepped runs differ in tank phase, so point samples differed by up to 20 fC between the runs. The charge is averaged over eight tank periods from half a reference period after each edge.

Charge against the error after acquisition
   In the ten-cycle runs from lock, one cycle at every corner moves vctrl against the phase error (bench loop, stepped 200 ps). The net charge per event alternates from cycle to cycle by 20 to 50 fC in both runs, and the alternation does not cancel in their difference because its phase follows each run's history. At tt the tenth cycle has 8.7 ps of error and -7.9 fC of net charge, at slow the tenth has 51.7 ps and -15.0 fC, and at fast the eighth has 13.2 ps and -27.5 fC. This is the alternation of the offset and vctrl that was first seen at fast, and it stands in the pending list with the subreference spur.

Transistor run time
   The all-transistor deck takes about 7.6 Newton iterations and 13.7 ms a time point on a quiet machine. The 1.15 us lock run of 144 cycles took about 23 CPU-minutes at each corner, and 47 minutes at tt, 34 at slow and 45 at fast of wall time beside other runs on a shared 8-core machine, together with the two short runs and the two gain points side by side. The loop bench has ``minutes = 75`` for a whole signoff run. The oscillator blocks take about 45% of the device evaluation time, and the kit varactor a quarter of that. The KLU solver saved only 10% on a 30 ns test, so it is not used.

Subreference spur
   The alternation puts spurs below the reference on the output. From the last 48 edge offsets of each lock run, with a quadratic trend removed, the largest spur is -37.19 dBc at 46.9 MHz from the carrier at tt and -33.92 dBc at 36.5 MHz at slow (bench loop), against the project's limit of -42 dBc. The spur at the reference, from the vctrl ripple at 125 MHz through the Kvco measured at the lock point, is -67.79 dBc at tt and -65.99 dBc at slow. The loop bench reads Kvco between vctrl 50 mV either side of the lock point, 139.3 MHz/V at tt, 107.8 at slow and 158.7 at fast.

Supply ripple in the closed loop
   Bench ripple runs the whole transistor loop twice from the same preset at the lock point, quiet and with 20 mV at 10 MHz on the die through the package network of bench dj, for 450 ns at a 2.5 ps step. After a straight-line fit, the two runs differ as below (bench ripple, at each corner), against the project's limit of 3 ps at the output.

   .. list-table::
      :header-rows: 1

      * - Bench ripple
        - tt
        - slow
        - fast
      * - output edges, clk_p minus clk_n (ps peak-to-peak)
        - 21.06
        - 19.06
        - 24.36
      * - fb_clk against ref_clk (ps peak-to-peak)
        - 57.24
        - 69.04
        - 42.65
      * - run time, both runs side by side (s)
        - 1188
        - 865
        - 911

   The divider delay moves about 1 ps/mV, and the loop passes about half of the feedback edge's movement to the output at 10 MHz.

Alternating cycles and a slow beat at fast
   At every corner the offset and the cycle mean of vctrl alternate from one reference cycle to the next, with a period of two cycles at fast and a mix of two and three at tt and slow. At fast the alternation's amplitude beats with a period of about 35 cycles, and the mean offset follows it by about 2 ps. The fast lock run of 144 cycles therefore failed as unsettled, with the mean of the last 12 cycles 2.49 ps from the 12 before (bench loop, fast). The offsets of that run read 17.4 ps of error and 5.39 ps of wander over the last 16 cycles, and a largest spur below the reference of -34.8 dBc at 59.9 MHz, but the bench printed no figures. The cause of the alternation is not found yet.
