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

Matching loop oscillated
   The matching amplifier, the up source and the replica node form a loop with two high-impedance nodes: vbp, which carries about 10 pF with the source gates, and the replica node between the two replica sources. Its loop gain crossed unity at 84 MHz with no phase margin (AC loop gain broken at the amplifier inputs, tt, vctrl held at 0.9 V). With both clocks stopped and vctrl held, a 20 mV step of vctrl started a limit cycle of 21 mV peak-to-peak on vbp at 36 MHz at slow, 47 MHz at tt and 77 MHz at fast, bounded by the amplifier's 20 uA output. It swung the replica node by about 1 V and the dummy node by 0.3 V, so the charge shared from the source nodes into vctrl changed from cycle to cycle. In the loop the oscillation locks to a sub-multiple of the reference, which is the sub-reference pattern of the first loop (see Sub-reference pattern in lock). A series 18.6 kohm and 5 pF from the replica node to vdd now sets the dominant pole on that node with a zero below the crossover. The loop then crosses unity at 21 to 34 MHz with 54 to 58 degrees at the lock level and at least 52 degrees at 0.4 V and 1.3 V, at every corner. The pump current, its matching and the filter are unchanged. With the fix, bench pfdcp reads a static phase error of 41.4 ps at tt, 45.0 ps at slow and 37.1 ps at fast (nominal runs), and 12.5 to 72.6 ps as mean and three sigma of 20 samples at tt. The same mismatch run with the window output and the uncompensated pump gave 12.8 to 72.0 ps, so the wider spread than the first pump's 17.5 to 61.7 ps came with the window output. Its gates do not touch the pump, yet the pump's own current mismatch went from 0.74% to 1.03% sigma, which points to the 20 samples drawing differently once the phase detector holds more devices.

Dummy node held by the current balance
   The buffer that drives the dummy node has a loop gain of only 2 to 5 dB (AC loop gain broken at the buffer inputs, every corner), because the two 1.5 mA sources load the node heavily. The dummy node therefore sits where the idle up and dn currents balance, which the matching loop places 6 to 22 mV below vctrl in lock (reduced loop, see Sub-reference pattern in lock). While the matching loop oscillated, the dummy node followed it.

Window output spread over the corners
   The window flag samples the OR of up and dn with a clock made from a start latch and an RC delay. The latch is set by the first edge of the cycle and cleared only after the pulse has ended, so a short pulse still clocks the flag and a long one clocks it once. With a 130 fF MIM capacitor the window ran from about 1.4 ns at fast to about 3.1 ns at slow (the cell alone, phase offsets stepped by 0.2 ns), because the poly resistor and the MIM both read high at slow. An NMOS gate as the capacitor narrowed the spread, and the window is 2.09 ns at tt, 2.82 ns at slow and 1.61 ns at fast (bench pfdcp, nominal runs at each corner). The NAND that forms the OR loads upb and dnb with under 2 fF each and moved the static phase error by at most 1.5 ps (bench pfdcp, nominal runs).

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

The wander of the behavioural steps comes from the XSPICE bridges, which round edges to the 5 ps step. From the phase detector on, the cycle mean of vctrl moves by about 20 mV from one cycle to the next. This is the oscillation of the pump's matching loop, found later (see Sub-reference pattern in lock).

Preset source stalled the filter run
   With the control pins driven by ideal DC sources, the run stopped at 971 ns with "timestep too small" on the preset source. Every control pin is driven through 1 kohm, as a logic output would drive it.

Timestep too small in the varactor
   The first all-transistor run stopped at 51 ns inside the kit varactor after 0.5 V kicks of vctrl (1.5 mA for 1 ns into the 1.5 pF C2). A larger ``itl4`` alone did not help, and trapezoidal damping (``xmu=0.45``) failed earlier inside a div_input resistor. ``abstol=1e-10 vntol=1e-5 itl4=100`` with plain trap runs through.

Wander at the slow corner
   At slow the offset is still falling at 0.8 us (from -63 to -49 ps over the last 90 ns, Kvco 109 MHz/V), and the wander over the last 16 cycles is 19.5 ps against the specification's 10 ps. The loop settles more slowly there than at tt, and a run long enough to settle would exceed the run-time budget. The row stands in the pending list.

Transistor run time
   The all-transistor deck takes about 7.6 Newton iterations and 13.7 ms a time point, and a 0.8 us run about 31 minutes a corner on a quiet machine, against the plan's 15. In a whole signoff run, where the three corners share 8 cores with the other benches, the lock runs took 48 to 51 minutes, so the loop bench has ``minutes = 60``. The oscillator blocks take about 45% of the device evaluation time, and the kit varactor a quarter of that. The KLU solver saved only 10% on a 30 ns test, so it is not used.

Sub-reference pattern in lock
   In the first loop the edge offset and vctrl repeated every other reference cycle at fast and about every third cycle at tt and slow, with sidebands of -35 to -37 dBc between 36 and 62.5 MHz from the carrier. The cause was the pump's matching loop, which oscillated by itself (see Matching loop oscillated). The pattern was reproduced and cleared on a reduced loop: the phase detector, pump and filter on transistors, a behavioural oscillator of 125 MHz/V (100 at slow, 128 at fast) around 4 GHz, divided by 32 as a continuous waveform into a kit inverter, and the reference through 50 ohm. Each run starts at the lock level of vctrl and lasts 1.0 us before the fix and 1.2 us after it. The spur is the largest tone below the reference in the last 48 edge offsets after a quadratic fit is removed, taken as 20 log10(pi 4 GHz dt) for a peak deviation dt.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Spur before (dBc)
        - Spur after (dBc)
        - vctrl cycle means before (V)
        - vctrl cycle means after (V)
      * - tt
        - -31.3 at 46.9 MHz
        - -86.5
        - 0.886 to 0.914
        - 0.900, within 0.1 mV
      * - slow
        - -31.5 at 36.5 MHz
        - -64.7
        - 0.840 to 0.870
        - 0.855, within 0.4 mV
      * - fast
        - -34.7 at 59.9 MHz
        - -89.1
        - 0.828 to 0.854
        - 0.840, within 0.1 mV

   After the fix the largest remaining tone lies in the lowest bins (2.6 and 5.2 MHz) and is the tail of the settling. The tones before the fix sit at the oscillation frequencies of the matching loop alone at slow and tt, and at fast the 77 MHz oscillation is pulled near half the reference (59.9 MHz in the reduced loop, exactly every other cycle in the first whole loop).

   The whole transistor loop was rerun with the fixed pump at tt and fast (bench loop, started 1 ns from lock, 0.8 us). The offset now changes smoothly from cycle to cycle. In the last 48 offsets the tones from 36 to 62.5 MHz are at -62.4 dBc at tt and -63.9 dBc at fast, against -35 to -37 dBc before. The largest tone below the reference is still -39.0 dBc at 5.2 MHz at tt and -48.8 dBc at 2.6 MHz at fast, because the offset is still settling over those 48 cycles (by 30 ps at tt and 18 ps at fast) and a quadratic fit does not remove the whole tail. Lock error and wander are 12.0 and 6.0 ps at tt and 3.6 and 1.7 ps at fast. At slow (same bench) the offset is still falling from -121 to -34 ps over the last 48 cycles, smoothly from cycle to cycle, and the wander over the last 16 cycles is 23.4 ps against 19.5 ps in the first loop. The tones from 36 to 62.5 MHz there are at -48.7 dBc or below and come from that unsettled tail, so the slow corner needs the settled run of the lock bench before its spur can be judged.
