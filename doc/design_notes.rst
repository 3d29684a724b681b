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

vsw filter capacitor kept at 20 pF
   A 750 kohm and 2 pF filter, with the same corner in a tenth of the area, let 45% of a 10 MHz supply ripple onto vsw at code 0, where 20 pF lets 10% through. It also let the MSB opening pull vsw down by 39%, where 20 pF holds the sag to 10%. The off units' MIM, up to 2.3 pF, couples the tank's common mode, and so vdd, into vsw, and only the capacitor to vss divides it down. The resistor takes no part at 10 MHz (vco_bias alone passes at most 0.2% of the ripple to vsw with either filter), so the 20 pF stays. These figures are from a plain ngspice deck of vco_bias and band_bank at tt, with the tank held at vdd and 20 mV at 10 MHz on vdd.

Off inner nodes above their ripple budget
   An off inner node carries more than the 8% of the supply ripple that the band bank is allowed (Tinmere architecture, Blocks and Budgets). At code 0 the deck of the note above reads 16.7% at tt, 12.0% at slow and 72% at fast. Two causes add. At tt and slow the 20 pF on vsw passes about 10% by itself, and the release PMOS, whose gate-source voltage is vsw, is nearly off at fast, where vsw is 0.70 V, so the node follows the tank through its MIM. Twice the filter capacitor brings tt only to 15.3%. With vsw near 1.0 V at fast (R4 at 8.3 um) the deck reads 11.3% at fast and 10.7% at tt. Meeting the budget therefore needs both a higher and a stiffer vsw, after which the bank's steps must be measured again. No fix is in place. Bench dj, which includes this path, reads 1.12, 0.81 and 0.33 ps at tt, slow and fast against the specification's 3 ps.

vsw slow to charge at enable
   While fast is high, vsw charges from the 20 uA mirror through R4 alone, about 40 kohm against the 20 pF and the off units. At code 0 it reaches 95% of its level 3.1 us after enable at tt (4.0 us at slow, 2.9 us at fast), not within 1 us. After the sequencer's 0.5 us of fast it stands at 63% of its level when the tail is enabled 2 us after the bias (53% at slow, 77% at fast). No fix is in place. A mirror leg of three times the current into a resistor of a third of R4, both switched in by fast, would hold the same level from about 10 kohm and, by estimate, settle within 1 us. The figures are from the deck of the notes above with en and fast stepped.

vsw held by a follower
   vsw is now the source of a PMOS follower (M14) whose gate sits at 20 uA across R4, about 0.05 V, behind R5 and C6. The follower's threshold tracks that of the bank's release PMOS, so the release switch sees the gate voltage plus the follower's small overdrive at every corner. vsw settles at 1.15 V at tt, 1.01 V at slow and 1.25 V at fast, where the release switch was nearly off at 0.69 V before. The follower's 1/gm, C5 and an 80 pF MOS capacitor placed under C5 (M17) hold vsw to about 3% of a 10 MHz ripple at code 0. The largest share on an off inner node over every code, always at code 0, is 3.96% at tt, 5.67% at slow and 2.78% at fast (signoff sim of bench bias at each corner on commit b447889). The same bench script, run by hand on the previous vco_bias with the tt and fast corner settings, read 17.3% and 72.8%. With the release switch on, the bank at code 0 draws 0.57 mS at 4 GHz at tt where it drew 0.14 mS, about a sixth of the tank's loss at Q 10 (plain AC deck of the bank alone with vsw held at 1.25 and 0.8 V).

False operating point with a mirror on vsw
   The first form fed the follower from a 100 uA PMOS mirror. A plain operating point of vco_bias and band_bank at slow then settled on a false solution with vsw at 3.9 V and a pull node of the bank at -220 V, where the voltage coefficients of res_xhigh_po no longer describe a resistor. A bleeder of 114 kohm to vss cured it in that deck, but a later variant fell onto it again. The committed form loads the follower with R8 from vdd, switched off with en, and converges from a plain start at every corner. The false solution still exists, so a deck that gives vsw a nodeset must keep it near its level.

Varactor biases unsettled at the first count window
   Each varactor bias filter was bypassed while fast by a PMOS alone, which turns off as vvar_a falls toward 0.71 V, and the divider behind the bypasses had about 20 kohm of output resistance against three 1.6 pF filter capacitors. vvar_a stood 73 mV above its level when the first count window opened at tt, and with vvar_b 21 mV high the band error at code 0 was 11.3 MHz, vsw included (bench bias script on the previous vco_bias, as above). An NMOS beside each PMOS bypass (M18a to M18c) and the divider at four times its current (R2a to R2d four in parallel, about 90 uA, with M8 at 4 um so that its share of the divider stays put) let the filters settle within the fast phase. The remaining departures come from the bypasses' charge injection and are at most 3.1 mV (vvar_b at slow).

vsw settles within the fast phase
   While fast is high, M16 charges vsw from vdd. vsw overshoots to the follower's level at the leg's current, and the follower pulls it back when fast falls. The controller's timing is unchanged. At the first count window the band error is 0.20 MHz at tt, 0.47 MHz at slow and 0.06 MHz at fast against 2 MHz, led by vvar_b and vvar_c at slow (signoff sim of bench bias at each corner on commit b447889). With the gate at 0.3 V, when all 15 units opened at once, vsw dipped 44 mV at tt and recovers through R8 with a time constant near 0.8 us, so it was still 24 mV low after a 16-cycle bank settle (plain deck of vco_bias and band_bank at tt with the code stepped from 15 to 0). At code 0 vsw moves the tank by about 16 MHz/V, so the dip is worth about 0.4 MHz against 7.8 MHz for one count of the check window.

Feedback against reference at slow with a higher vsw
   With the follower's gate at 0.3 V, vsw sat at 1.26 V at slow, and bench dj read fb_pp_ps 1.977 ps at slow against 1.8 ps, where it had read 1.552 ps (signoff sim of bench dj at slow on commit 7943ee1, with 1.133 ps at tt and 1.151 ps at fast). The bank's loss at 4 GHz and its off capacitance both follow vsw, so the slow corner's tank moved from the operating point at which the two paths had been matched. The gate was brought down to about 0.05 V, which puts vsw at 1.01 V at slow, near its previous 0.91 V, and bench dj then read fb_pp_ps 1.663 ps and dj_pp_ps 0.626 ps at slow (signoff sim of bench dj at slow on the cells of commit b447889). Bench vco on the same cells reads floors of 3.6077, 3.4354 and 3.8058 GHz, ceilings of 4.3841, 4.1941 and 4.5755 GHz and least overlaps of 61.1%, 39.2% and 67.9% at tt, slow and fast, with no divider miscount. Bench dj at tt and fast and bench dj at code 0 have not been run on these cells yet.

Bench dj at code 0
   ``make dj-code0`` holds the bank at code 0, where every unit is off, and vctrl at vmid, and runs bench dj at slow and fast (on commit 73d6fd4, whose cells are those of the signoff run of commit e7c2541). At fast the tank runs at 4.517 GHz, and the output edges move 1.468 ps peak-to-peak against 0.568 ps in the locked band 11, within the 3 ps of supply_jitter. The feedback edge against the reference edge moves 3.064 ps against 1.143 ps in band 11. Each path alone moves about 13 ps, as in band 11, but at 4.5 GHz the edge latch's delay line no longer matches the reference path, so that figure belongs to the run's frequency and not to an operating point. At slow the tank runs at 4.163 GHz and the bench failed. Four feedback edges in a row came two tank periods later in the rippled run than in the quiet run, then one, and then none, so the retiming chose another tank edge while the ripple pushed the resynced data across the edge latch's closing edge. The output edges of the two saved runs, measured afterwards with the bench's own crossing and peak-to-peak code, move 0.400 ps. The loop does not run there at slow, where the search ends in band 3 and lock lies within 36 MHz of 4 GHz, but the divider has little retiming margin near the top of the slow corner's range.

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

   The resynced data reached the edge latch 10 ps before the delayed clock edge at tt and slow and 5 ps before it at fast, so it waited for the next opening, and the enable settles 132 to 143 ps before the gate. The reset gating of the resync moved the data later (see fb_clk high during reset).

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

Path match left to cancellation
   Each path moves about 0.5 ps/mV and the two differ by about 5% of that, so local mismatch could undo the feedback edge's supply rejection where no nominal bench would see it. Bench paths holds the match in CI. It contains the divider with its retiming and edge latch, the reference path and the phase detector, which is loaded by the enabled pump (vctrl held at vdd/2) and by the synchroniser's first stage. The tank drive is 0.37 V peak a side at 4 GHz, the amplitude that bench vco reads at tt, through 160 ohm a side (half the tank's parallel resistance) with its common mode on vdd. ref_clk comes from a quiet 125 MHz source through 50 ohm with 70 ps edges, placed so that the two edges reach the phase detector within 25 ps of each other at every corner, as in lock. In one 42 ns run vdd steps from 10 mV below the corner's level to 10 mV above it, and the change of each edge's delay at the phase detector is read from the two edges before the step and the two after it. Rows path_match (every corner) and path_match_mismatch (20 samples at tt, three sigma about the mean) hold the feedback path's change less the reference path's within 0.045 ps/mV, which is the 1.8 ps of feedback_supply_jitter for 20 mV peak.

   .. list-table::
      :header-rows: 1

      * - Bench paths (ps/mV)
        - tt
        - slow
        - fast
      * - feedback path
        - -0.4928
        - -0.5926
        - -0.3578
      * - reference path
        - -0.4692
        - -0.6136
        - -0.3295
      * - feedback less reference
        - -0.0237
        - +0.0210
        - -0.0282

   The table is from ``signoff sim signoff/tinmere.toml paths --samples 0`` at each corner on commit c27a216. Over 20 mismatch samples at tt (``--samples 20`` on the same commit) the difference has a mean of -0.0232 ps/mV and a sigma of 0.0068 ps/mV, so the mean less three sigma is -0.0437 against -0.045 and the row is met with 0.0013 ps/mV to spare. The feedback path spreads more than the reference path (sigma 0.0053 against 0.0032 ps/mV), because div_input is in it alone. The 20 samples at slow (``make paths-mismatch-slow`` on commit c27a216, a long run outside CI) miss. There the difference has a mean of +0.0236 ps/mV and a sigma of 0.0140 ps/mV, so the mean plus three sigma is +0.0657 against +0.045, and one sample (+0.0551) lies outside the limit by itself. The feedback path spreads by 0.0123 ps/mV at slow and the reference path by 0.0046, so nearly all of the spread lies in the parts that the feedback path has alone. The two extreme samples at slow were rerun in plain ngspice from their signoff decks with the edge latch's nodes probed. In both, the enable settles 97 to 108 ps before the gate fires, so the resynced data is not the cause. The tank drive to the gate's delayed clock moved by 7.2 ps for the 20 mV in the sample at +0.0551 and by 8.5 ps in the sample at +0.0052, so the spread lies in the timed clock path (div_input and the delay line). How it divides between the two was not resolved.

   No cell was changed, because every row of CI is met, and the miss at slow stands in the pending list. The fix is to lower each path's own sensitivity rather than trim the match, because the spread grows with it. The edge latch's ten-stage clock delay carries about 0.2 ps/mV of each path at tt. The thin margin at tt also means that any change to div_input, div2_tspc, div16, div_retime, edge_latch or ref_input must be checked against the mismatch row.

   The feedback path also depends on the drive's amplitude, through the slope of the tank's crossing at div_input. At 0.5 V a side the difference read -0.016 ps/mV at tt against -0.023 at 0.37 V, while the reference path stayed within 0.001 ps/mV (plain ngspice runs of the bench's deck at a 1 ps step). The bench drives every corner at the tt amplitude.

Paths bench too slow for 20 samples
   The first version of the bench ran 104 ns at a 1 ps step and took 5.9 CPU-minutes at tt, too long for a row of 20 samples. The edges settle within one reference period of the step (the first edge after it lies within 0.2 fs of the later ones), so the run was cut to 42 ns with two edges in each window and the time step raised to 2 ps. Over the same 50 ns at tt the 2 ps step gave -0.0237 ps/mV against -0.0233 at 1 ps (plain ngspice runs of the bench's deck). A run now takes about 80 s of CPU time.

Phase detector, pump and filter
-------------------------------

Net name clash in the PFD
   An inner NAND net of the fb side was named ``fb``, the same as the input port, and dn pulses were 4 ns long. Each side's inner nets carry their own prefix.

Duplicate device names
   ngspice ignores case and stopped with "device already exists" on MPr1 and MPR1. Every device name is unique.

Pump reference without headroom
   A diode-connected ``pfet_01v8`` reference (threshold near -1 V) left the reference node at 0.54 V and the pump at 0.88 mA. An lvt PMOS driven straight from the amplifier replaced it.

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
   The buffer that drives the dummy node has a loop gain of only 2 to 5 dB (AC loop gain broken at the buffer inputs, every corner), because the two 1.5 mA sources load the node heavily. The dummy node therefore sits where the idle up and dn currents balance, which the matching loop places 6 to 22 mV below vctrl in lock (reduced loop, see Sub-reference pattern in lock). While the matching loop oscillated, the dummy node followed it. The buffer was later given 20-unit outputs and shorter mirrors (see Dummy node out of step with vctrl).

Window output spread over the corners
   The window flag samples the OR of up and dn with a clock made from a start latch and an RC delay. The latch is set by the first edge of the cycle and cleared only after the pulse has ended, so a short pulse still clocks the flag and a long one clocks it once. With a 130 fF MIM capacitor the window ran from about 1.4 ns at fast to about 3.1 ns at slow (the cell alone, phase offsets stepped by 0.2 ns), because the poly resistor and the MIM both read high at slow. An NMOS gate as the capacitor narrowed the spread, and the window is 2.09 ns at tt, 2.82 ns at slow and 1.61 ns at fast (bench pfdcp, nominal runs at each corner). The NAND that forms the OR loads upb and dnb with under 2 fF each and moved the static phase error by at most 1.5 ps (bench pfdcp, nominal runs).

Weak preset switch
   A 4/8 um transmission gate was slow at mid-rail at slow. It is 20/40 um and settles within 128 ns from a stiff vmid.

Pump enabled on its switch drives
   The pump used to pull vbn to vss and vbp to vdd while en was low, so it took about 190 ns to deliver charge after enable (see Pump dead after a late enable). Its biases, matching loop, replica and dummy buffer now run whatever the level of en, and en acts only on the gates of the four steering switches. Each of up, upb, dn and dnb reaches its switch through a transmission gate that en opens. While en is low, small hold devices keep both output switches off and both dummy switches on, so the two sources run into the dummy node and draw their idle current of about 3 mA. Between pulses the held levels are those the phase detector gives (up and dn low), so en moves no switch there. The up side's pass gates are 4 and 8 um for the 40 um PMOS switches and the dn side's half that, to keep the two sides' gate RC alike.

   Bench pfdcp raises pump_en through 1 kohm 2 ns after a reference edge, with vctrl held at vdd/2 and fb 400 ps late and then early. Every cycle after enable lies within 1.4% of the settled charge at every corner, so the row pump_enable reads the wait for the first cycle, 4.93 ns at every corner. The model's pump starts that time after pump_en (Behavioural loop model, section Filter and pump).

   .. list-table::
      :header-rows: 1

      * - Bench pfdcp
        - tt
        - slow
        - fast
      * - enable_ns (ns)
        - 4.932
        - 4.933
        - 4.932
      * - static phase error, new pump (ps)
        - 39.41
        - 52.46
        - 33.68
      * - static phase error, previous pump (ps)
        - 45.49
        - 49.95
        - 40.69
      * - 20 samples, mean less and plus three sigma (ps)
        - 25.37 to 53.40
        - 32.89 to 71.34
        - 22.99 to 45.33
      * - lock window (ns)
        - 2.085
        - 2.810
        - 1.598

   The new pump's figures are from signoff sim of bench pfdcp at each corner on commit 0a8e1f2 (the tt run started on an uncommitted tree equal to it). At fast the first run timed out at 10 minutes under a machine load near 30, and the figures are from a rerun on commit e1e035f, whose cell and bench are the same.

   Bench model at tt on commit 0a8e1f2, run by ``scripts/model_fit.tcl``, measured 4.93 ns of enable time and gave 4.134 to 5.049 MHz of bandwidth and 60.61 to 62.59 degrees of phase margin over the lock point and the window's ends, and a cold start of 17.00 us, the same as on commit 7058cac. Bench logic at tt on the fit from that run (commit e1e035f) passed all 532 checks.

   The try recorded in Pump dead after a late enable raised the static phase error by about 8 ps at every corner. Its deck was not kept, so that rise cannot be traced to a device, and the pump as built does not show it at tt and fast. The pass gates move the zero in two ways (block deck of pfd, charge_pump and loop_filter, vctrl at vdd − 0.4 V, fb at −80, 0 and +80 ps). They take the switch gates off the phase detector's outputs, so the up and dn overlap there is shorter (367.7 against 384.9 ps at slow). They also delay every switch edge by 54 to 64 ps at slow, and the net charge at zero offset went from −64.6 to −86.0 fC there, which moves the zero from 49.6 to 52.5 ps. At tt and fast the first effect is the larger. A variant with enable switches in series with the output switches and bypass switches into the dummy node, all as wide as the output switches, still gave −43 fC at +80 ps at tt, so an enable in the current path would cost far more.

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

fb_clk high during reset
   In reset the counter is held at a low count and its first stage is held low. A low count is the state in which the resync opens the edge latch, so fb_clk rose 0.98 ns into the closed-loop run at tt, before rst_n was released at 5 ns, and fell only at 7.6 ns when the first high count came through. At the operating point the first resync stage held a_qb at 1.66 V on its dynamic node, b_qb followed on the half-rate clock within 0.5 ns, and synced and the enable rose at 0.54 and 0.65 ns. Clearing synced in reset alone is not enough, because the first edge of the first counter stage after release still samples the low count and would give a fb_clk pulse of about 1.2 ns.

   div_retime holds a start latch, which rst_n clears and which the first high count sets at the half-rate stage (b_qb high). synced is a NOR of b_qb and the cleared latch, so fb_clk stays low in reset and its first edge is the one the counter times. A PMOS on rst_n sets a_qb to the low-count state in reset, so that no level left on the dynamic node can set the latch at release. The edge latch and its clock path are unchanged, and the reference path still uses the same cell.

   The NOR's series PMOS delays synced by about 20 ps. It now reaches the edge latch after the delayed clock edge, where the enable latch is shut, and fb_clk fires on the same tank edge as before. The table comes from 40 ns runs of the closed-loop deck of bench loop at a fixed band and preset, with the reference about 0.35 ns (tt and slow) or 0.6 ns (fast) after the first counter edge (plain ngspice, commit 01ca8be and its parent). The pump is enabled from the start as in the bench. The tt timing of synced comes from a second pair of runs with the pump held off, so that vctrl stays at the preset before and after the fix. In that pair fb_clk rose at 11.478 ns both times, to within 0.2 ps.

   .. list-table::
      :header-rows: 1

      * - Corner, band, preset
        - First fb_clk edge (ns)
        - synced after the delayed clock edge (ps)
        - vctrl mean, 2 to 4 ns and 8 to 10 ns (V)
      * - tt, 7, 1.043 V, before the fix
        - 0.98
        - -12.4
        - 0.205, 0.122
      * - tt, 7, 1.043 V
        - 11.478
        - 7.3
        - 1.0467, 1.0451
      * - slow, 3, 0.950 V
        - 11.610
        - 16.4
        - 0.9524, 0.9515
      * - fast, 11, 0.860 V
        - 11.101
        - 10.6
        - 0.8650, 0.8626

Bench ripple judged over one and a half ripple periods
   Bench ripple ran its quiet and rippled whole-loop decks for 450 ns at a 2.5 ps step, left out the first 1.5 ripple periods as the loop's answer to the onset, and judged the three periods after them. It now judges 1.5 periods, so each deck runs 300 ns (120,000 steps in place of 180,000) and the onset is kept. A straight-line fit over 1.5 periods cannot lower the peak-to-peak of a single tone at any phase (over three periods it can raise it by up to 16%), so the shorter window does not ease the row. At slow, the corner with the largest figure, the output edges move 1.486 ps and the feedback edge against the reference 2.825 ps, against 1.509 and 3.000 ps over three periods in the signoff run of commit 0bf87e9 (signoff sim at slow with the bench of commit 0e13508, on the design of 0bf87e9). The shorter window was not run at tt or fast.

   The tool notes ask for 200 steps a cycle for jitter, 1.25 ps at 4 GHz, and the bench runs 100. Its two decks at slow, rerun in plain ngspice at 1.25 ps, give 1.568 ps on the output edges and 2.976 ps on the feedback edge against 1.486 and 2.825 ps at 2.5 ps, so the finer step reads about 5% higher and the row (3 ps) still holds with 1.43 ps to spare. The bench keeps the 2.5 ps step.

   .. list-table::
      :header-rows: 1

      * - Run
        - Wall time
        - CPU time
      * - tt, 450 ns at 2.5 ps (signoff sim, commit 593fcc8)
        - 29 min 55 s
        - 42 min 17 s
      * - slow, 300 ns at 2.5 ps (signoff sim, bench of commit 0e13508)
        - 29 min 5 s
        - 32 min 4 s
      * - slow, 300 ns at 1.25 ps, quiet and rippled decks (plain ngspice, side by side)
        - 27 min 40 s
        - 40 min 47 s

   Each run shared the machine's 8 cores with other runs at a load average of 15 to 29, so the wall times show the load more than the bench. The search and operating point take about 100 s of the bench, and the two decks the rest. No run of the same corner was made both before and after.

Ripple at the die read low over one and a half periods
   Bench ripple noted 18.19 mV of ripple at the die at every corner, against 20.00 mV in bench dj through the same package network, and the note was taken for a sizing error of the ripple source. The error was in the reading. The tone's amplitude was the projection of the die voltage on a sine and a cosine, which holds only over whole periods, and bench ripple judges one and a half. A least-squares fit of a level, a sine and a cosine to the rippled deck of the signoff run of commit e7c2541 at tt gives 19.99 mV at the die, and the projection over the same span gives 18.19 mV. The bench's figures never used the reading. The measurement code now fits by least squares, with tests over one and a half periods at three phases.

Run time of bench dj
   Bench dj at tt (signoff sim on commit 593fcc8) took 21 min 46 s of wall time and 25 min 53 s of CPU time, and gave the signoff run's 0.935 and 0.986 ps. Its six search runs (15 ns at 5 ps, one after another) took 173 s, and the quiet and rippled jitter runs (110 ns at 1.25 ps, side by side) 1130 s. The jitter runs already cover a single ripple period after 10 ns of settling, at the 200 steps a cycle that jitter needs, so no window can be shortened without losing the peak-to-peak of the ripple. Only a coarser step is left, which would need its own comparison at each corner, because fb_pp_ps at slow (1.552 ps) lies within 0.25 ps of the project's 1.8 ps. The bench is unchanged. This was wrong: the old runs of commit e74c4dd, cut short after they ran, read the same peak-to-peak down to a window of 0.75 of a ripple period at tt, and the window was later shortened (Run time of benches dj and ripple, below).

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

The wander of the behavioural steps comes from the XSPICE bridges, which round edges to the 5 ps step. From the phase detector on, the cycle mean of vctrl moved by about 20 mV from one cycle to the next. This was the oscillation of the pump's matching loop (see Sub-reference pattern in lock).

Preset source stalled the filter run
   With the control pins driven by ideal DC sources, the run stopped at 971 ns with "timestep too small" on the preset source. Every control pin is driven through 1 kohm, as a logic output would drive it.

Timestep too small in the varactor
   The first all-transistor run stopped at 51 ns inside the kit varactor after 0.5 V kicks of vctrl (1.5 mA for 1 ns into the 1.5 pF C2). A larger ``itl4`` alone did not help, and trapezoidal damping (``xmu=0.45``) failed earlier inside a div_input resistor. ``abstol=1e-10 vntol=1e-5 itl4=100`` with plain trap runs through.

Lock run from 300 ps
   A 1 ns start kicks vctrl by about 1 V and leaves a long nonlinear tail, so at slow the first loop had not settled in 0.8 us. The lock run now starts with the reference 300 ps ahead of the first feedback edge and runs for a fixed count of reference cycles. The offset undershoots by about a fifth of the start error and returns with the filter zero's time constant. A first count of 96 cycles left the mean offset of the last 12 cycles 1.13 ps from the 12 before at tt and 3.74 ps at slow (bench loop, uncompensated pump), where an exponential fit gives a time constant of 25 cycles. The count is 144 cycles, and the bench fails without figures when that change exceeds 1 ps.

Start error moved by the reference path
   The retimed divider brought a reference path of about 0.6 ns between the ref_clk port and the phase detector (621.6 ps at tt, 790.3 ps at slow). Placed from the port, the reference would have reached the detector after the feedback edge, so the loop would have started from the wrong side. The loop and ripple benches measure the path's delay at each corner in a short run of the reference path loaded by the detector, place the reference from it, and read every offset at the detector's inputs.

Window flag missing from the bench decks
   The phase detector's new ``wide`` output left the decks of benches dj and model one node short, and ngspice stopped with "too few parameters for subcircuit type pfd". Every deck that holds the detector now connects the flag and loads it with the first stage of the controller's synchroniser.

Charge read from the filter capacitors
   The short runs take the net pump charge of each cycle from the voltages of C1 and C2 to vdd, with the capacitances that ngspice reports for the kit MIM at the corner. The varactors put about 15 mV peak-to-peak at twice the tank frequency on vctrl, and the stepped and unstepped runs differ in tank phase, so point samples differed by up to 20 fC between the runs. The charge is averaged over eight tank periods from half a reference period after each edge.

Charge against the error after acquisition
   With the uncompensated pump, one cycle in ten at every corner moved vctrl against the phase error in the ten-cycle runs (bench loop, stepped 200 ps): at tt the tenth cycle had 8.7 ps of error and -7.9 fC of net charge, at slow 51.7 ps and -15.0 fC, and at fast the eighth 13.2 ps and -27.5 fC. The net charge alternated from cycle to cycle by 20 to 50 fC, which was the matching loop's oscillation. With the compensated pump no cycle has the wrong sign (signoff sim of bench loop at tt on commit 56b8083, and the signoff run of the table below). Both of those runs started with the start kick (see Start kick from the retimed divider). From a clean start on commit 01ca8be the count was 1, 2 and 1 at slow, tt and fast (see Dummy node out of step with vctrl).

Dummy node out of step with vctrl
   On commit 01ca8be the ten-cycle runs of bench loop counted 1, 2 and 1 cycles at slow, tt and fast whose net charge moved vctrl against the error, each just after the error crossed zero. At tt cycle 9 had -25.2 ps of error and +9.8 fC, where 1.5 mA times the error gives -38 fC.

   The phase detector and pump have no dead zone while vctrl is held. In a block deck of pfd, charge_pump and loop_filter at tt (clocks through 1 kohm with 80 ps edges as in bench pfdcp, vctrl held at 1.05 V, charge of the fifth cycle, commit afb9689), the net charge crosses zero at +28 ps of fb offset and rises at 1.49 to 1.53 mA within 20 ps of the crossing (10 ps steps), falling to 1.10 mA at the ends of the range from -150 to +250 ps. The gain is highest where the loop runs. The fault appears only once vctrl moves. The same deck was run with the filter free from the lock level of vctrl (1.05 V at tt, 0.855 V at slow, 0.84 V at fast) and fb following, cycle by cycle, a sequence of errors like that of the loop runs, less a run without the errors. The pump charge of each cycle is read by a series probe at the pump output.

   .. list-table::
      :header-rows: 1

      * - Error (ps)
        - tt before (fC)
        - tt after (fC)
        - slow before (fC)
        - slow after (fC)
        - fast before (fC)
        - fast after (fC)
      * - 200
        - 252.3
        - 253.0
        - 201.4
        - 203.0
        - 299.7
        - 303.2
      * - 110
        - 218.7
        - 185.7
        - 172.0
        - 171.0
        - 289.4
        - 215.7
      * - 60
        - 163.2
        - 103.7
        - 144.5
        - 99.4
        - 186.6
        - 114.4
      * - 35
        - 122.6
        - 62.3
        - 120.5
        - 63.3
        - 120.4
        - 65.9
      * - 10
        - 75.6
        - 20.0
        - 90.1
        - 26.0
        - 50.9
        - 18.0
      * - -10
        - 30.4
        - -15.7
        - 60.1
        - -6.0
        - -8.7
        - -22.1
      * - -25
        - -10.8
        - -43.1
        - 31.5
        - -31.1
        - -56.3
        - -52.9
      * - -30, fourth cycle
        - -77.1
        - -54.8
        - -32.8
        - -48.4
        - -106.0
        - -63.1

   The errors run 200, 170, 140, 110, 85, 60, 35, 10, -10 and -25 ps, then -30 ps for four cycles. Before is commit afb9689 and after is commit 92493d1. Before the fix the charge of each cycle followed the errors of earlier cycles more than its own, and at slow it kept the wrong sign for three cycles after the crossing.

   The cause is the dummy node. During an up-only interval the dn source alone draws on it, and during a dn-only interval the up source alone feeds it, so each pulse throws the 1.8 pF node by the pump current times the error (0.15 V for 200 ps at tt). The buffer that holds it at vctrl could deliver only 20 uA through mirrors 2 um long. The node took several cycles to return, overshot vctrl, and swung from -130 to +167 mV about vctrl at tt, from -136 to +199 mV at slow and from -164 to +308 mV at fast (read 2 ns before each reference edge). The source nodes move between the dummy level and vctrl at every switching, so the sources' currents and the charge they share with the filter followed that swing.

   The buffer's mirrors are now 0.5 um long and its four output devices have 20 units each, so it idles at 200 uA in each output branch and can drive up to 400 uA into the node. Its input pairs, tails and the 1.8 pF capacitor are unchanged. With the fix the dummy node stays within -28 to +75 mV of vctrl at tt, -17 to +87 mV at slow and -9 to +53 mV at fast in the same runs, and no cycle of the table has the wrong sign. Three other versions were not kept. Four times the capacitor with the new buffer changed the tt column by at most 8 fC and made the cycle at 10 ps worse (24.0 fC), and 1 um mirrors let the node swing to 124 mV above vctrl. Scaling the whole buffer by 20, input pairs included, gave about the same column as the output devices alone and would have put more gate on vctrl.

   What remains after the fix is the matching loop, which follows vctrl with the lag of its compensation. With vbp held at its settled level in the same deck, the fixed pump gives 14.9 fC at 10 ps, -14.9 fC at -10 ps and -37.5 fC at -25 ps, which is 1.5 mA times the error. The excess over 1.5 mA times the error, up to 23 fC in the tt column, has the sign of the recent errors, so it raises the loop's gain for a few cycles rather than reversing it.

   Bench pfdcp on commit 92493d1 gives a static phase error of 45.49 ps at tt, 49.95 ps at slow and 40.69 ps at fast (nominal runs), 23.7 to 68.0 ps as mean and three sigma of 20 samples at tt, and a lock window of 2.089, 2.835 and 1.606 ns. With the short mirrors the dummy node sits about 37 mV above vctrl at the low end of the control range, against 2 mV before (block deck with vctrl held at 0.4 V, tt), and the zero crossing there moved from 24.0 to 7.5 ps (40.9 to 45.1 ps at 1.4 V).

   Bench loop at tt on commit 92493d1 (signoff sim) counts no cycle against the error and no miscount. Its ten cycles give, as error and net charge, 200.0 ps and 235.8 fC, 179.2 and 257.6, 148.3 and 244.7, 114.3 and 199.9, 81.8 and 151.2, 53.4 and 104.3, 29.7 and 62.2, 11.0 and 27.6, -3.0 and -0.2, and -12.9 ps and -20.3 fC. The same run gives a lock error of 24.94 ps, a wander of 0.11 ps, a largest spur below the reference of -76.64 dBc, a model error of 11.46% and 21.71 mW. On the same cells with the model of commit 6014fc1, bench loop at slow and fast (signoff sim, one corner a run) also counts no cycle against the error and no miscount, so the row lock_corners_sign is met at every corner (see Whole loop with the filtered reference and the dummy buffer).

   Cycle 8 passes with little margin, and the rest of the shortfall lies in the measurement. The two ten-cycle decks of that run were rerun as plain ngspice decks with a series probe at the pump output. The probe moved the timing slightly, and cycle 8 then read -2.3 ps with +1.0 fC from the filter capacitors, while the pump delivered -3.8 fC (1.5 mA times the error gives -3.4 fC). The filter reading less the pump charge runs from -28.2 fC in cycle 0 to between +4.1 and +6.2 fC in cycles 4 to 9. Within 1.1 fC it equals 347 fF times the fall of vctrl between the sampling instants, which is the capacitance on vctrl outside C1 and C2 (varactors, pump and buffer inputs, wiring). That charge is taken up while the step raises vctrl and handed back to C1 and C2 as vctrl falls, so just after the crossing it adds about 5 fC to each cycle's reading while the pump itself has the right sign.

Sub-reference pattern in lock
   In the first loop the edge offset and vctrl repeated every other reference cycle at fast and about every third cycle at tt and slow, with sidebands of -35 to -37 dBc between 36 and 62.5 MHz from the carrier. At fast the alternation's amplitude beat with a period of about 35 cycles and moved the mean offset by about 2 ps, so the 144-cycle lock run there failed as unsettled. The cause was the pump's matching loop, which oscillated by itself (see Matching loop oscillated). The pattern was reproduced and cleared on a reduced loop: the phase detector, pump and filter on transistors, a behavioural oscillator of 125 MHz/V (100 at slow, 128 at fast) around 4 GHz, divided by 32 as a continuous waveform into a kit inverter, and the reference through 50 ohm. Each run starts at the lock level of vctrl and lasts 1.0 us before the fix and 1.2 us after it. The spur is the largest tone below the reference in the last 48 edge offsets after a quadratic fit is removed, taken as 20 log10(pi 4 GHz dt) for a peak deviation dt.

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

   The tones before the fix sit at the oscillation frequencies of the matching loop alone at slow and tt, and at fast the 77 MHz oscillation is pulled near half the reference (59.9 MHz in the reduced loop, exactly every other cycle in the first whole loop).

Whole loop on the final design
   The table gives bench loop on the merged design (retimed divider, matched reference path, compensated pump, window output), 144 cycles from 300 ps at the phase detector, from the signoff run in ``.ci/run`` on a clean clone of commit 1f9c041. The first lines of the start are not the intended step (see Start kick from the retimed divider).

   .. list-table::
      :header-rows: 1

      * - Bench loop, 144 cycles from 300 ps
        - tt
        - slow
        - fast
      * - lock error, last 16 cycles (ps)
        - 26.46
        - not printed (unsettled)
        - 20.22
      * - wander, last 16 cycles (ps)
        - 0.37
        - not printed
        - 0.03
      * - settled within 10 ps after (ns)
        - 520
        - not printed
        - 320
      * - power (mW)
        - 21.28
        - not printed
        - 23.53
      * - lock band, vctrl (V)
        - 7, 1.0525
        - 3, not printed
        - 11, 0.8578
      * - short runs, miscounts and wrong-sign cycles
        - 0, 0
        - not printed
        - 0, 0
      * - largest spur below the reference (dBc)
        - -69.37
        - not printed
        - -79.83
      * - spur at the reference (dBc)
        - -76.43
        - not printed
        - -93.36

Whole loop with the filtered reference and the dummy buffer
   The table gives bench loop on commit 6014fc1, whose cells, benches and model are those of the final design, one corner a run with ``signoff sim``. Each lock run starts 320 to 330 ps from lock at the phase detector and runs 144 reference cycles.

   .. list-table::
      :header-rows: 1

      * - Bench loop, 144 cycles from about 300 ps
        - tt
        - slow
        - fast
      * - lock error, last 16 cycles (ps)
        - 24.94
        - 28.17
        - 18.92
      * - wander, last 16 cycles (ps)
        - 0.11
        - 0.47
        - 0.02
      * - settled within 10 ps after (ns)
        - 344
        - 472
        - 272
      * - power (mW)
        - 21.71
        - 19.70
        - 24.19
      * - lock band, vctrl (V)
        - 7, 1.0525
        - 3, 0.9245
        - 11, 0.8577
      * - short runs, miscounts and wrong-sign cycles
        - 0, 0
        - 0, 0
        - 0, 0
      * - largest spur below the reference (dBc)
        - -76.64
        - -77.91
        - -85.05
      * - spur at the reference (dBc)
        - -75.88
        - -70.15
        - -88.27
      * - model against transistors after the step (%)
        - 14.20
        - 8.65
        - 19.07
      * - run time of the bench (s), three corners side by side with other benches
        - 3206
        - 2803
        - 3333

Pump dead after a late enable
   A first try of that fix held pump_en low until 20 ns, after one clean comparison, in every closed deck (bench loop at slow, run on a side copy of the tree and not kept). The pump then delivered no net charge through the ten short cycles (0.3 to 1.4 fC a cycle for 200 ps of error, then -0.7 to -24 fC), and the lock run still drifted 601 ps between its last two 12-cycle windows at 1.15 us, so the loop never took hold. Held off, the pump's compensated matching loop and dummy node are left far from their operating point, and the run shows no recovery within 1.1 us of pump_en rising. The cause inside the pump is not examined yet. The pump's start-up from pump_en must be fixed before the bench can enable it late, and the controller's sequence, which enables the pump after the search, meets the same start-up.

   The cause is the enable itself. While en is low, vbn is pulled to vss and vbp to vdd, and on enable the matching amplifier must slew vbp about 1.2 V with its 20 uA output, which takes about 190 ns at tt, while the down source runs alone and the dummy node falls to vss. A block deck of a pump whose biases, matching loop and dummy node run all the time, with en steering the sources into the dummy node through make-before-break switches, settled within 3% of its enabled charge 33 to 41 ns after enable at tt, slow and fast. A first version without the bypass into the dummy node threw that node 0.5 V high and was still 10% off after 200 ns. The disabled pump then draws its idle current of about 3 mA, and bench pfdcp gave 49.0, 52.3 and 44.4 ps of static phase error against 41.0, 44.7 and 36.7 ps before, not yet explained. The change is not yet in the pump cell.

Supply ripple in the closed loop
   Bench ripple runs the whole transistor loop twice from the same preset at the lock point, quiet and with 20 mV at 10 MHz on the die through the package network of bench dj, for 450 ns at a 2.5 ps step, and compares the output edges after a straight-line fit. The retimed feedback path took the output from about 20 ps to 6 to 8 ps peak-to-peak, which still misses the project's limit of 3 ps.

   .. list-table::
      :header-rows: 1

      * - Bench ripple
        - tt
        - slow
        - fast
      * - first loop, output edges (ps peak-to-peak)
        - 21.06
        - 19.06
        - 24.36
      * - first loop, fb_clk against ref_clk (ps peak-to-peak)
        - 57.24
        - 69.04
        - 42.65
      * - retimed divider, output edges (ps peak-to-peak)
        - 6.09
        - 7.95
        - 6.91
      * - retimed divider, feedback against reference at the detector, loop closed (ps peak-to-peak)
        - 5.93
        - 6.46
        - 6.16

   With vctrl held, the oscillator moves 0.83 to 1.44 ps (bench dj, row supply_jitter) and the feedback edge against the reference 1.01 to 1.66 ps (row feedback_supply_jitter). Through the loop's transfer these add to about 3 ps at most, so a further 3 to 5 ps enters the closed loop by a path that vctrl held cannot show: the pump, whose current is vdd/2 across its reference resistor, the dummy node and the matching loop, and the filter's returns to vdd. The paths are not separated yet, and the row stands in the pending list with these figures as its first recorded attempt.

   A second attempt separated the paths in a block deck of the phase detector, pump and loop filter at tt, with the clocks through 1 kohm, fb 35 ps late and vdd through the package network of bench dj carrying 20 mV at 10 MHz. The net charge per reference cycle, rippled less quiet, divided by 1.5 mA gives an equivalent phase of 7.38 ps peak-to-peak with every pin rippled, and 5.07 ps with the pump reference vref rippled alone. vref is vdd/2 from an unfiltered divider, so the down current follows the ripple while the up current follows it only through the slower matching loop. A 200 kohm and 5 pF filter on vref (a pole near 160 kHz) brought the deck to 3.08 ps.

   The filter is now in the pump cell (Rvref, a 200 um high-resistance poly strip, and Cvref, 50 by 50 um of MIM to vss, since the reference resistor returns to vss). The gate it feeds draws no current, so the pump's DC current is unchanged, and bench pfdcp at slow reads the same static phase error as without it (45.01 ps, signoff sim on commit afb9689 and on 54250cd). Bench ripple on commit afb9689 (signoff sim, one corner a run) meets the row at every corner.

   .. list-table::
      :header-rows: 1

      * - Bench ripple, filtered pump reference
        - tt
        - slow
        - fast
      * - output edges (ps peak-to-peak)
        - 0.891
        - 0.928
        - 2.128
      * - feedback against reference at the detector, loop closed (ps peak-to-peak)
        - 0.623
        - 2.029
        - 2.151
      * - band, vctrl (V)
        - 7, 1.043
        - 3, 0.919
        - 11, 0.848

   With the stronger dummy buffer as well (see Dummy node out of step with vctrl), bench ripple on commit 6014fc1 gives 0.490, 1.509 and 1.338 ps on the output edges at tt, slow and fast, and 1.349, 3.000 and 1.923 ps on the feedback edge against the reference at the detector.

Start kick from the retimed divider
   The lock run was meant to start 300 ps from lock. On the merged design it does not. The edge latch drives fb_clk high about 1 ns into the run, before the divider's reset is released, and the phase detector's dn stays set until the first reference edge at 11.2 ns. The pump, enabled from the start in the bench, pulls vctrl from the preset 1.043 V to about 0.03 V within 3 ns and holds it there (bench loop at tt, signoff run of the table above, read from the run's saved vctrl and fb_clk). The loop then reacquires from an offset of about 700 ps with vctrl swinging to 1.38 V, which is far from the linear step the run was meant to be. This kick explains why the offset at slow still creeps after 144 cycles (the mean of the last 12 cycles moved 1.19 ps from the 12 before, against the bench's 1 ps, with 6-cycle means rising from 24.7 to 29.7 ps over cycles 109 to 144), and it spoils the model's agreement, whose model run starts from a clean 300 ps. The first divider raised fb_clk only after its reset, so the first loop did not show it. The cause was in the divider and is fixed there (see fb_clk high during reset), so the decks still enable the pump from the start. With the fix, bench loop on commit 01ca8be (signoff sim) shows fb_clk low until the counter's first edge, vctrl within 4 mV of the preset on average until the first comparison, and a first offset of 330, 325 and 320 ps at slow, tt and fast. The lock run at slow now settles within the bench's test (the mean of the last 12 cycles moved 0.60 ps, against 1.19 ps before). Bench ripple was not rerun.

Transistor run time
   The all-transistor deck takes about 7.6 Newton iterations a time point. The 1.15 us lock run of 144 cycles took about 23 CPU-minutes a corner with the first divider and about 34 with the retimed divider and the reference path (signoff sim of bench loop at tt on commit 56b8083). That is over the 30 minutes past which the specification's two-run scheme serves. The whole run is kept at every corner, and the two-run scheme is not built. Beside the other benches of a whole signoff run on 8 cores its wall time is longer (2683 s at tt and 2641 s at slow for the lock run with the short runs beside it, in the signoff run of the table above). The oscillator blocks take about 45% of the device evaluation time, and the kit varactor a quarter of that. The KLU solver saved only 10% on a 30 ns test, so it is not used.

Lock run released from the preset
   The lock run now starts as the controller leaves the loop after the search (Controller, section Sequence). preset is high, so the filter's switches hold vctrl and c1_top at vmid, and pump_en is low. A 37 ns run of the same deck with the preset held throughout gives the feedback edges, and the reference is placed so that its third edge meets the third feedback edge after the divider's release at the phase detector. Preset and pump_en are released together from that reference edge at the ref_clk port, through 1 kohm with 70 ps edges. Eight reference cycles later, once the pump's enable has settled, every further reference edge comes 300 ps late, and the run goes on for 144 reference cycles from the release. The aligned run is the same deck without the step, 40 cycles past it. The step answer that model_agreement times is the stepped run's offset less the aligned run's from the step on, so neither the pump's enable nor the acquisition from vmid enters it. The model starts from vctrl and c1_top of the aligned run, each the mean over 2 ns taken 2 ns and the divider's delay ahead of the step's feedback edge, and from the offsets of both runs at that edge. The ten-cycle count and sign runs keep the pump enabled from their start at the lock point.

   The first release was tried in the settling run (see Two-run scheme at slow and fast) on the pump cell of commit 593fcc8, in a plain run of the bench code at tt with the model fit of ``tests/cases/model_tt.fit``. Released aligned within 0.2 ps, the loop ran away: the offset grew from 40 ps at the first cycle after the release to 1072 ps eleven cycles later, and vctrl fell from 0.90 to 0.40 V, although the feedback edge was late throughout. This is the pump that is dead after a late enable (see Pump dead after a late enable), whose down source runs alone while the matching amplifier slews vbp. With the pump cell whose biases, matching loop and dummy node run while disabled (commit 6b348a7 on this branch), the same settling deck acquires: released 0.7 ps from aligned, vctrl rises from vmid to 1.05 V over eight cycles and the offset stays within 0 to 142 ps until the step. A 12-cycle trial of the whole transistor deck at tt (the bench's own code with shortened counts) released 0.6 ps from aligned and raised vctrl from 0.89 to 1.08 V over eight cycles as the feedback edge lagged by up to 158 ps, then took the step.

   The acquisition from vmid is not over when the step comes. In both trials at tt the aligned offset at the step was 140 to 157 ps, because band 7 runs 20 MHz below the target at vmid. The step answer is a difference of two runs, so this offset cancels while the pump stays linear, and the model starts from both offsets. The acquisition also adds a slow tail to the lock run. The fitted model of ``tests/cases/model_tt.fit`` released aligned from vmid settles to a change of 0.28 ps between the last two 12-cycle windows after 146 cycles, within the bench's 1 ps, at a 1 ps step. At the model's own 5 ps step the same run read 2.16 ps, which is the rounding of its XSPICE bridges, not the loop.

   The reference of these runs is written edge by edge as a PWL. Its times were first written to six digits, which rounds times past 1 us to 10 ps, so the late edges of the lock run would have wandered by up to 10 ps. They are written to 1 fs.

Two-run scheme at slow and fast
   The whole lock run takes about 34 CPU-minutes a corner, over the 30 minutes past which the specification lets two runs serve in its place, so bench loop runs it at tt alone and prints ``whole_run = 1``. At slow and fast it prints ``whole_run = 0`` and runs the settling run and the ten transistor cycles instead. The settling run has the reference path, phase detector, pump, filter and bias on transistors, and vctrl is loaded by the varactor, whose tank the coil holds at vdd. The oscillator and divider are the model's (``model/vco.va``) with the tuning curves and divider delay that the same bench fits at that corner. The divided phase is delayed by the fitted divider delay on a matched line and squared by a tanh source into a 70 ps edge, which drives fb_clk through 50 ohm. The squaring is used rather than an XSPICE bridge, because a bridge rounds each edge to the time step (the 5 ps of wander of the behavioural loop in the first table). The settling run is held at preset, released, stepped and compared with its aligned run as the whole run is. lock_error_ps, lock_wander_ps, subref_spur_dbc, ref_spur_dbc and model_error_pct at slow and fast come from it, with the fitted Kvco at lock for the reference spur. short_miscounts and short_wrong_sign come from the ten transistor cycles, which run at every corner. power_mw is printed from the whole run alone. With TINMERE_WHOLE_LOOP set to 1 the bench runs the whole run at every corner (``make loop-whole``), and with 0 the settling run at every corner.

   The table gives bench loop on commit 015d36e (the released lock run on the new pump cell), one ``signoff sim`` a corner with the bench's own folder (``--out``). The runs shared the machine with the other work of the day, about 20 to 30 runnable processes on 8 cores, so their times are far above those of a quiet machine.

   .. list-table::
      :header-rows: 1

      * - Bench loop, commit 015d36e
        - tt
        - slow
        - fast
      * - run that gives the lock, spur and model figures
        - whole transistor run
        - settling run
        - settling run
      * - lock error, last 16 cycles (ps)
        - 14.47
        - 43.28
        - 13.51
      * - wander, last 16 cycles (ps)
        - 0.41
        - 0.75
        - 0.00
      * - settled within 10 ps after the release (ns)
        - 568.3
        - 576.4
        - 136.3
      * - lock band, vctrl (V)
        - 7, 1.0599
        - 3, 0.9143
        - 11, 0.8485
      * - largest spur below the reference (dBc)
        - -67.60
        - -69.97
        - -101.87
      * - spur at the reference (dBc)
        - -77.38
        - -71.28
        - -93.33
      * - power (mW)
        - 21.735
        - not printed
        - not printed
      * - offsets at the step, aligned and stepped (ps)
        - 152.8, -147.2
        - 92.3, -207.7
        - -59.4, -359.4
      * - to a half and a fifth of the step, model (ns)
        - 14.8, 29.2
        - 20.8, 40.0
        - 14.1, 26.4
      * - to a half and a fifth of the step, loop run (ns)
        - 17.0, 29.3
        - 20.5, 32.8
        - 19.2, 32.9
      * - model against the loop run (%)
        - 12.58
        - 21.89
        - 26.54
      * - ten transistor cycles, miscounts and wrong-sign cycles
        - 0, 1
        - 0, 1
        - 0, 1
      * - wall and CPU time of the bench (min)
        - 71.3, 72.6
        - 27.3, 32.2
        - 30.4, 36.8

Model agreement missed at slow and fast
   On the settling runs of the table above the model misses the specification's 20% at slow (21.89%) and fast (26.54%), while the whole run at tt meets it (12.58%). At slow the half times agree within 2% and the model is slow to the fifth. The model was rerun offline on the saved slow settling runs and the slow fit of the same bench run. Started from the same vctrl and c1_top but with the idealised offsets of 0 and -300 ps, it gives 10.79%, and with c1_top set to vctrl it gives 29.69%. The model therefore departs from the transistor phase detector and pump when the step falls on an acquisition still under way (aligned offset 92 ps at slow, -59 ps at fast), and the filter's state at the step matters. The cause inside the pump or the model is not examined yet, and the row stands in the pending list. The causes were found later in the comparison's pairing of edges and in the model's ideal pump (see Model agreement missed at fast).

Wrong-sign cycle at the crossing with the new pump
   With the pump cell of commit 6b348a7 the ten-cycle runs count one cycle against the error at every corner, each the first cycle past the zero crossing: -0.9 ps with +7.7 fC at tt, -6.5 ps with +0.1 fC at slow and -5.5 ps with +0.8 fC at fast (bench loop, commit 015d36e, runs of the table above). The ten-cycle runs themselves are as before. The suspect is the charge on the capacitance at vctrl outside C1 and C2, which goes back into C1 and C2 as vctrl falls and adds about 5 fC to the reading just after the crossing (see Dummy node out of step with vctrl). It has not been checked with a probe on the new pump, and row lock_corners_sign stands in the pending list.

Bench loop's critical path
   Bench loop used to fit its blocks and then start its lock run, one after the other. It now searches the band on transistors, measures the reference path and runs the 37 ns preset deck, and then starts the lock and aligned runs in the background. It tunes vctrl, starts the short runs and gain points in the background, and fits its blocks beside them, on three cores rather than six beside the whole run. Each run keeps its log check when it ends, and a failed run or fit fails the bench, which then ends the runs still going. In the tt run of the table the lock run started 4.7 minutes into the bench, and the transistor runs were done 4269 s after the bench started. At slow and fast the fits come first in the path, and the two settling runs took 711 s (slow) and 683 s (fast) side by side after them. None of these runs was made on a quiet machine, so the 40 minutes that bench loop at tt must keep beside the other benches is not shown yet.

   Bench loop at tt alone (``signoff sim`` on commit edafde1, KLU as the solver, beside two to four runs of other work at a load average of 4 to 7) took 1551 s of wall time and 2705 CPU-seconds. The lock run started 80 s into the bench and took 1455 s, the aligned run 519 s and the two short runs 110 and 107 s. Its figures equal those of the signoff run of commit e7c2541 (lock error 14.37 ps, wander 0.41 ps, 21.916 mW) except model_agreement, 12.80% against 12.86%, because the tuning points are now read over 4 to 10 ns.

Model-row fault on a short bench
   The fault pump_reference_resistor failed row phase_margin, so it reran the whole of bench model at every corner (fits, cold start and noise budget). It now fails row gain_phase_margin of bench gain, which runs only the fits that bandwidth and phase margin need (the tuning points within the control range, the pump, the filter and the divider delay) and prints bw_mhz and pm_deg. Bench gain at tt took 9.4 minutes of wall time and 5.8 CPU-minutes on commit 2e409ed with the previous pump cell (signoff sim, beside the other runs), and gave 4.134 to 5.049 MHz and 60.64 to 62.60 degrees, the figures of bench model at tt on that cell. On commit 015d36e with the pump cell that starts from pump_en it took 3.0 minutes of wall time and 4.6 CPU-minutes in its own folder, and gave 4.134 to 5.049 MHz and 60.61 to 62.59 degrees. The fault itself was not run against bench gain.

Whole runs at slow and fast
   ``make loop-whole`` runs the whole transistor run at slow and fast side by side, with TINMERE_WHOLE_LOOP set to 1. A first run on commit 73d6fd4, at low priority beside other runs, took 2493 s of wall time at slow and 2730 s at fast, and set the model of before its pump's charge transfer against the runs (9.41% at slow, 31.31% at fast). The run of 2026-12-23 on commit 2690892, whose simulated sources are those of the signoff runs of commits 753e1a2 and 7a0f6db, ran at normal priority beside bench model at tt and bench logic. It took 1284 s of wall time and 2402 CPU-seconds at slow and 1513 s and 2891 CPU-seconds at fast, 1515 s in all for the make target. The lock runs took 1201 and 1391 s and the aligned runs 452 and 527 s. The table sets the whole runs against the settling runs of the signoff run of commit 7a0f6db.

   .. list-table::
      :header-rows: 1

      * - figure
        - slow, whole run
        - slow, settling run
        - fast, whole run
        - fast, settling run
      * - lock error (ps)
        - 26.02
        - 43.11
        - 7.36
        - 13.55
      * - lock wander (ps)
        - 0.73
        - 0.67
        - 0.02
        - 0
      * - time to settle within 10 ps (ns)
        - 576.3
        - 544.4
        - 136.3
        - 136.3
      * - largest spur below the reference (dBc)
        - -70.89
        - -71.27
        - -128.25
        - -115.41
      * - model against the run (%)
        - 4.92
        - 13.93
        - 7.62
        - 12.68
      * - power (mW)
        - 19.888
        - not measured
        - 24.445
        - not measured

   Both whole runs lock in the band of the settling run (3 at slow, 11 at fast) and count no cycle against the error in their ten transistor cycles. To a half and a fifth of the step the whole run takes 22.4 and 35.9 ns at slow and 20.3 and 34.3 ns at fast, the settling run 20.6 and 32.9 ns and 19.1 and 32.6 ns, and the model 21.9 and 37.6 ns and 20.7 and 37.0 ns (from the state of each run at its step). The settling run reaches the step's fractions 1 to 3 ns sooner than the whole run, and the model agrees better with the whole run than with the settling run at both corners. Every figure of the whole runs meets its row.

Whole signoff run on the merged design
   A whole ``signoff run`` of commit e7c2541 in ``.ci/run`` on a clean clone took 84 minutes of wall time and 572 CPU-minutes on 8 cores: 77 minutes for the rows and 7 for the three faults, which ran side by side. Bench loop took 3940 s at tt, 2636 s at slow and 2338 s at fast (wall time from the run folders), ripple 1951 to 2061 s, dj 1662 to 1874 s and model 1475 to 1944 s, all side by side. Signoff takes the benches in the order of the locked rows, so bench loop started about 11 minutes into the run, after vco, dj, pfdcp and model, and its tt lock run was the critical path. The ten transistor cycles on the final cells count no cycle against the error at any corner (tightest at tt, -5.2 ps with -2.5 fC). model_agreement meets at tt (12.86%, whole run) and slow (19.57%, settling run) and misses at fast (27.28%, settling run), where the model reaches a half and a fifth of the step in 13.9 and 25.9 ns against 19.1 and 32.6 ns. Bench ripple reads 1.578, 2.477 and 0.915 ps at tt, slow and fast, against 0.490, 1.509 and 1.338 ps on commit 0bf87e9 before the pump and bias cells changed, so the slow corner has 0.5 ps left. The cause of the rise is not examined yet.

Whole signoff runs of one design
   Two whole ``signoff run`` in ``.ci/run`` on clean clones, one after the other on the same 8-core machine, ran the same simulations. The run of commit 753e1a2 took 2870 s of wall time (47.8 minutes) and 360 CPU-minutes: rows 2551 s and faults 315 s. It ended in SIGNOFF FAIL, because the fault logic_gray_decode gave no figure (see Logic bench on the ideal pump). Commit 7a0f6db restores the logic bench's older fit and changes nothing else that is simulated. Its run took 3753 s (62.5 minutes) and 467 CPU-minutes: rows 3422 s and faults 325 s, every fault caught. It ended in SIGNOFF OPEN with figures equal to the earlier run's in every row. A CI run of commit 2690892, whose simulated sources are the same, was reported as passing in 3154 s.

   Benches dj, loop and model took 1.15 to 1.73 times the CPU time of the earlier run for the same decks, while ripple, gain, paths and bias took about the same. The machine's steal time read 34 s since its boot, so its cores ran slower rather than being taken away. At 467 CPU-minutes the eight cores alone need 58 minutes. In both runs no more than eight bench runs were under way at once, each started as another ended, in the order of the locked rows (read from the run folders' file times). Bench dj, at low priority, held three of them for 40 to 46 minutes in the later run, so bench ripple started 36 to 41 minutes into the rows, and ripple at fast ended the rows. Every run of bench loop now keeps the normal priority, and loop at tt took 1627 and 2413 s of wall time.

   The hour is therefore met on a fast day and missed on a slow one, and the extracted bank of the next change will add to every deck that holds the oscillator. Benches model and loop fit the same blocks at every corner, about 900 to 1300 CPU-seconds each, and bench dj runs its quiet and rippled decks for about 1100 to 1900 CPU-seconds a corner, so those are the places to cut. Wall and CPU time in seconds of each bench run (command benches from their own time note; deck benches, one ngspice thread each, from their files' times, CPU not recorded):

   .. list-table::
      :header-rows: 1

      * - bench run
        - commit 753e1a2, wall and CPU
        - commit 7a0f6db, wall and CPU
      * - loop at tt
        - 1627, 2621
        - 2413, 4068
      * - loop at slow
        - 949, 1415
        - 1313, 1930
      * - loop at fast
        - 1354, 1739
        - 1408, 2002
      * - ripple at tt
        - 970, 1347
        - 1014, 1493
      * - ripple at slow
        - 1012, 1428
        - 982, 1452
      * - ripple at fast
        - 1040, 1503
        - 995, 1532
      * - dj at tt
        - 1374, 1090
        - 2463, 1886
      * - dj at slow
        - 1283, 1083
        - 2427, 1877
      * - dj at fast
        - 1663, 1198
        - 2787, 1982
      * - model at tt
        - 1336, 893
        - 1921, 1296
      * - model at slow
        - 1301, 861
        - 1828, 1237
      * - model at fast
        - 1536, 1033
        - 2243, 1490
      * - gain at tt
        - 320, 299
        - 226, 254
      * - gain at slow
        - 296, 278
        - 205, 237
      * - gain at fast
        - 315, 329
        - 228, 300
      * - vco at tt
        - 192, not recorded
        - 248, not recorded
      * - vco at slow
        - 179, not recorded
        - 236, not recorded
      * - vco at fast
        - 205, not recorded
        - 259, not recorded
      * - pfdcp at tt
        - 65, not recorded
        - 86, not recorded
      * - pfdcp at slow
        - 65, not recorded
        - 87, not recorded
      * - pfdcp at fast
        - 67, not recorded
        - 73, not recorded
      * - paths at tt
        - 82, not recorded
        - 77, not recorded
      * - paths at slow
        - 86, not recorded
        - 80, not recorded
      * - paths at fast
        - 103, not recorded
        - 90, not recorded
      * - bias at tt
        - 10, 5
        - 10, 6
      * - bias at slow
        - 10, 5
        - 8, 5
      * - bias at fast
        - 21, 11
        - 16, 11
      * - logic
        - 137 s for the 18 cases
        - 140 s for the 18 cases
      * - pfdcp samples, each
        - 15 to 16
        - 15 to 22
      * - paths samples, each
        - 80 to 103
        - 74 to 110

Model
-----

The figures below are from bench model and from the model's phase-step run against a transistor loop run, as each note says.

Excess phase started anywhere
   The oscillator's excess phase was first an internal node. Its equation has no DC solution, so the operating point left it at whatever gmin gave, and the first divided crossing came 2.1 ns later than the phase offset asked for. The node is a terminal of the module and each deck sets it to zero with ``.ic``.

Phase detector saw an edge at time zero
   The first deck started with fb high, and the event bridge took the level at t = 0 as a rising edge. The dn flop stayed set until the first reference edge 6 ns later and drove vctrl to -2.3 V. The decks now place the first divided crossing 2 ns into the run, so fb and ref both start low.

Time step stalled on femtosecond delays
   With 1 fs delays in the gates and flops, a phase-step run stopped advancing at 693.9 ns and printed the same time point until it was killed. Every such delay is now 1 ps, and the measured delays are reduced by the same amount so that each path keeps its fitted delay.

Divider delay of the retimed divider
   The divider delay was first the sum of the stage delays from the tank through div_input, div2_tspc and the four div16 stages, each read from the nearest preceding edge. With the retimed divider the counter only chooses which tank edge releases fb_clk, and the stage nodes it read no longer existed ("no such vector"). The loop now sees the divider input's delay, read from the rising tank crossing that clk_tank follows, and the edge latch's delay, read in a run of the latch alone from one clock edge with its data long high. Bench model gives 439 ps at tt (before the input was read from its own polarity), 705 ps at slow and 450 ps at fast.

Bandwidth at the top of the slow corner's band
   At slow the locked band 3 runs from 3.930 GHz at 0.40 V to 4.026 GHz at 1.31 V, and it gains only 15 MHz over the last 0.25 V. The search window's high end (36 MHz above the band's 3.990 GHz at vmid) lies just beyond its reach, so bench model judges it at 1.31 V, where the fitted Kvco is 26.3 MHz/V and the bandwidth 0.97 MHz against the specification's 3 MHz. At the lock point (0.91 V, 109.8 MHz/V) it is 3.49 MHz. The tuning points first stopped at vmid + 0.4 V, and the bench failed there because the window's end lay outside the fitted range.

   The cause is in the varactor. With the stagger at 0.39, 0.61 and 0.84 of vdd, a plain ngspice deck of tinmere_oscillator with vctrl held (14 ns runs, slope between neighbouring points) gives band 3 at slow 140 MHz/V between 0.40 and 0.55 V and 43 MHz/V between 1.20 and 1.31 V, while band 7 at tt and band 11 at fast peak between 0.7 and 0.95 V at 150 to 157 MHz/V. The C-V transitions sit lowest at slow, so segment c has turned before the top of the control range there. Each attempt was judged at slow by bench vco and bench model, attempts 1 and 2 on the tree at 773e121 with only the change listed and attempt 3 on commit 548710c, where bench dj was run as well.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Bandwidth at low end, lock, high end (MHz)
        - band_floor (GHz)
        - band_ceiling (GHz)
        - band_overlap (%)
        - dj_pp_ps and fb_pp_ps (ps)
      * - 1
        - stagger at 0.39, 0.67 and 0.99 of vdd (R2a to R2d 13.13, 9.5, 10.65 and 0.5 um), varactor units 9.8 um wide
        - 3.949, 3.644, 3.142
        - 3.418
        - 4.159
        - 35.8
        - 1.99, 3.128
      * - 2
        - stagger of attempt 1, units 8.3 um
        - 3.599, 2.918, 2.862
        - 3.430
        - 4.172
        - 30.8
        - not run
      * - 3
        - a and b at fixed fractions of a long NMOS diode's voltage, c three quarters of the way from it to vdd, units 8.3, 9.8 and 11.3 um from a to c
        - 4.301, 4.360, 3.717
        - 3.408
        - 4.157
        - 44.2
        - 2.32, 3.495

   In attempt 1 the search locks band 2 at 0.728 V (115.5 MHz/V), and the window's high end falls at 1.204 V, inside the band, with Kvco 98.6 MHz/V. Phase margin is at least 62.1 degrees. In the same plain deck the wider stagger alone flattened band 3 at slow to 92 to 115 MHz/V, close to the 94 MHz/V at which the bandwidth reaches 3 MHz, so the units were also widened from 8.3 to 9.8 um.

   Attempt 1 also keeps the other corners (runs of 2026-12-22 on the same tree). Bench vco gives floor, ceiling and overlap of 3.587 GHz, 4.331 GHz and 47.1% at tt and 3.780 GHz, 4.505 GHz and 51.9% at fast, with no divider miscount at any corner. Bench model gives 4.146 to 4.528 MHz and at least 61.8 degrees at tt (band 6), and 4.633 to 4.925 MHz and at least 61.4 degrees at fast (band 10). Bench dj at slow, however, rose from 0.83 to 1.99 ps (band 2 at 0.728 V) and fb_pp_ps to 3.128 ps against the project's 1.8 ps, so the change was not kept and the row stays in the pending list. Attempt 2, the wider stagger with the 8.3 um units, gave 3.599, 2.918 and 2.862 MHz at slow (lock in band 3 at 1.127 V) and band_floor, band_ceiling and band_overlap of 3.430 GHz, 4.172 GHz and 30.8%. That bench model run printed these points and then stopped on a missing compiled model before its noise step.

   Attempt 3 moves the biases with the varactor rather than with vdd. The kit shifts the varactor's C-V by process alone, with no temperature term. A plain ngspice AC deck of one segment (four 8.3 by 0.5 um units) puts the midpoint of its small-signal C-V at 0.275 V of gate over well at tt, 0.39 V at slow and 0.14 V at fast. A fixed fraction of vdd moves the other way, because vdd is lowest at slow. In vco_bias of commit 548710c, M14 drives 10 uA from a mirror of its own (M16 and M17, 16 um wide) into track, the gate of a long NMOS diode (M15, 8 um long and 1 um wide). At tt 0.82 V of its 1.36 V gate-source voltage is overdrive. At slow the threshold falls by 75 mV but the overdrive grows by 0.19 V with the lower mobility, and at fast the overdrive shrinks by 0.14 V. Segments a and b take 0.53 and 0.82 of track through R2a to R2c. Segment c sits three quarters of the way from track to vdd (R2d and R2e), so that it turns near the top of the control range at slow, where the rail leaves no room for the full shift. Only ratios of like resistors set the levels. The units are weighted 8.3, 9.8 and 11.3 um from a to c, because at slow the top of the range is held by the upper flank of b and the lower flank of c alone. The operating point of vco_bias alone on commit 548710c gives these levels (the previous stagger in parentheses):

   .. list-table::
      :header-rows: 1

      * - Corner
        - track (V)
        - vvar_a (V)
        - vvar_b (V)
        - vvar_c (V)
      * - tt
        - 1.376
        - 0.730 (0.713)
        - 1.131 (1.099)
        - 1.694 (1.514)
      * - slow
        - 1.492
        - 0.793 (0.681)
        - 1.227 (1.046)
        - 1.656 (1.439)
      * - fast
        - 1.277
        - 0.677 (0.747)
        - 1.049 (1.152)
        - 1.737 (1.589)

   In the plain deck of the oscillator, the slope between neighbouring points of the locked band and its neighbour stays within 113 to 143 MHz/V at slow (bands 2 and 3), 121 to 158 MHz/V at tt (bands 6 and 7) and 106 to 162 MHz/V at fast (bands 10 and 11), from 0.4 V to vdd - 0.4 V. The previous stagger fell to 40 MHz/V over the top 0.11 V of band 3 at slow. These sweeps ran on a first form in which M14 hung on the shared mirror, with M11 and M12 widened from 4 to 16 um so that M14 stays saturated with track 0.22 V below vdd at slow. Its track and vvar levels agree with the committed form within 1 mV. That form was dropped because a plain operating point of vco_bias alone at tt settled on a false solution, with 12.8 mA in M12 and vsw at 19.7 V. The committed form leaves M11 and M12 at 4 um, so vsw keeps its levels, and its operating point converges at every corner. In the same deck with vctrl held on the loop filter, a 100 mV step of vdd moved band 2 at 0.805 V by 0.22 MHz at slow, the same as band 3 at 0.93 V with the previous stagger and close to attempt 1's band 2 at 0.728 V (0.25 MHz), so this deck does not show what raised bench dj in attempt 1.

   Bench model at slow locks band 2 at 0.808 V with Kvco 139.5 MHz/V. The window's ends fall inside the band at 0.597 and 1.132 V (137.5 and 117.6 MHz/V), and phase margin is at least 60.8 degrees. The same run gives 0.700 ps of random jitter, a reference spur of -71.6 dBc and a cold start of 17.15 us. Bench vco at slow reads 112.4 MHz/V at vmid in band 2 with no divider miscount, and at tt it gives band_floor, band_ceiling and band_overlap of 3.584 GHz, 4.333 GHz and 49.8% with no miscount.

   Bench dj at slow, however, also locks band 2 (0.807 V) and gives 2.32 ps of dj_pp_ps, within the specification's 3 ps but up from 0.83 ps, and 3.495 ps of fb_pp_ps against the project's 1.8 ps. The feedback path alone moves 21.1 ps and the reference path 24.4 ps. Attempt 3 therefore misses feedback_supply_jitter as attempt 1 did, and it was not kept, so the cells are back at the previous stagger and the row stays in the pending list. The bench's own quiet and rippled decks, run in plain ngspice with band 3 in place of band 2 at the same 0.807 V (3.951 GHz), give 3.26 ps at the clock output, so the locked band is not the cause. The same decks with the tracking biases and 8.3 um units in every segment, band 3 at 0.93 V (3.983 GHz), give 2.25 ps, so the larger units are not the whole cause either. Both decks ran on the netlists of commit 548710c at slow. Attempts 1 and 3 share segment c biased within 0.06 V of vdd at slow, where the previous stagger kept it at 0.84 of vdd. That is the next suspect, and it has not been examined yet. Bench model and bench dj at tt and fast, and bench vco at fast, were not run on attempt 3.

Model faster than the transistors after a phase step
   The specification asks the model to agree with the transistors within 20% on the loop's response to a phase step. Three comparisons have been recorded, each at tt in band 7 from vctrl 1.043 V, and each missed.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Method
        - Model, half and fifth (ns)
        - Transistors, half and fifth (ns)
        - Figure (%)
      * - 1
        - lock run of the first loop started 1 ns from lock, error taken from its own settled offset
        - 43.1, 70.8
        - 54.5, 88.5
        - 21.0
      * - 2
        - the same deck started 300 ps from lock
        - 20.8, 38.1
        - 33.5, 58.8
        - 37.8
      * - 3
        - lock run less a run started aligned from the same preset, for transistors and model alike, so that the varactor and bias settling common to both runs cancels (signoff run of the table in Closed loop)
        - 20.8, 38.4
        - 31.5, 87.5
        - 56.1

   Attempts 1 and 2 used the first loop (uncompensated pump, first divider) and the fits of that design: Kvco 137 MHz/V at lock, up 1.545 mA, dn 1.517 mA, R 4.651 kohm, C1 46.51 pF and C2 1.529 pF. From 300 ps the first cycles agreed, and then the transistors kept falling to an undershoot of 49 ps below their settled offset where the model slowed early and undershot by 16 ps. Two suspects were cleared: the oscillator deck of bench model at tt moved by 11.4 MHz within 16 tank cycles of a 100 mV step of vctrl and by only 0.7 MHz more over the next 100 ns, and the net pump charge of the tt charge runs rises by 1.54 mA times the fb shift, equal to the measured currents. Attempt 3 takes out whatever drift both transistor runs share, but both of its transistor runs start with the kick described under Start kick from the retimed divider, which the difference does not remove because the loop is far from linear during it. Attempt 3 therefore does not yet compare like with like, and it is to be repeated once the bench enables the pump as the controller does. The ten-cycle runs of bench loop at tt (stepped 200 ps less unstepped, commit 56b8083) point at the cause that remains: the net charge per cycle follows 1.5 mA times the error near 130 to 160 ps (199.5 fC at 131.5 ps), but between 85 and 54 ps of error it is only 26 to 43 fC, where 1.5 mA would give 80 to 128 fC. The transistor pump delivers well under its DC current for errors below about 100 ps, so the loop's small-signal gain lies below the fitted model's. The short pulses against the compensated matching loop and the dummy node are the next things to examine, and the row stands in the pending list.

   With the divider resync reset in place, the transistor runs start a clean 320 to 330 ps from lock. The model's part of bench loop was then run on the saved lock and aligned runs of bench loop at each corner (commit 01ca8be), with the fits measured again at that corner, because those bench runs had stopped before it. The model took 21.0 and 38.7 ns to a half and a fifth at tt against the transistors' 23.9 and 38.5 ns (12.38%), 30.6 and 55.9 against 34.0 and 52.8 ns at slow (9.84%), and 14.7 and 28.2 against 17.4 and 28.0 ns at fast (15.43%), inside the specification's 20%. Bench loop at tt on commit 92493d1 printed 11.46% (model 20.8 and 38.5 ns, transistors 23.5 and 39.9 ns, see Dummy node out of step with vctrl). Bench loop at each corner on commit 6014fc1, with the model's pump and tuning curve over the whole control range, printed 14.20% at tt, 8.65% at slow and 19.07% at fast (see Whole loop with the filtered reference and the dummy buffer). The fast corner lies within 1 point of the specification's 20%.

Cold start under the controller
   The controller is co-simulated in Icarus through d_cosim on the model. While the event delays were 1 fs, the runs stalled at 3.244 us, or reported "XSPICE time is behind vtime" and ended with "timestep too small" at 4.71 us. With 1 ps delays the run went through, but the search kept every bit it tried (codes 8, 12, 14 and 15) as if the oscillator were fast, although code 8 runs at 123 MHz after the divider. The cause was the controller's fb_clk, taken after the divider gate (an AND of the divided phase with the controller's own div_rst_n and en), where it counted extra edges. Fed with the divided phase before the gate, the same deck searched 8, 4, 6 as it should. The gate still holds the phase detector's fb input. From reset release to lock asserted the model takes about 21.5 us at every corner (bench model), above the 20 us stretch target, because two 512-cycle check windows and the 512-cycle lock run follow the search.

   The check stepped a band whenever its count differed from the window at all, so a second window followed even when the first code was already the nearest. It now keeps a code whose count lies within 3 of the window, less than 31.3 MHz from the target (Controller, section Sequence). Bench model at tt gives 17.30 us with this change (commit 6056d2a), against 21.58 us on the tree before it (commit afb9689), and bench logic's case cold_start gives 17.00 us.

   At slow the dead band alone still gave 21.87 us (commit 613cf27). The search ended on band 2, which runs 46 MHz above the target at vmid (4.0461 GHz), because its last trial, band 3 at 3.9930 GHz, counted a little slow and cleared its bit. The check then needed a second window to step to band 3. The last search step now keeps its bit unless the count lies 2 or more below its 256-cycle window (Controller, section Sequence). Bench model then gives 17.00 us at slow and 17.00 us at tt (commit 7058cac). Fast was not run with this change, and gave 17.35 us with the dead band alone (commit 0bce9f2).

Band shift held below the fitted range
   In the model case band_shift of bench logic, after the bands moved 1.5 steps up, the model loop held band 6 at vctrl 0.29 V and lock never fell. The tuning curve was then fitted only from 0.4 V to vdd − 0.4 V and extrapolated below, and the pump's current fell off as tanh of its headroom over an unfitted 0.2 V, which still gave 88% at 0.29 V. Neither part of the model was known to hold there, so the case could not be judged.

   Bench model now measures each fitted band at 0 V, 0.2 V, vdd − 0.2 V and vdd as well, and the pump's up and dn currents at ten output levels from 0 V to vdd, and the model follows both (Behavioural loop model, sections Oscillator and Filter and pump). At tt (commit 6056d2a) band 6 runs at 3.9189 GHz at 0 V, 3.9278 GHz at 0.2 V and 3.9494 GHz at 0.4 V, and 4.0992 GHz at vdd, so it keeps 44 MHz/V between 0 and 0.2 V. The extrapolated cubic had given 3.9070 GHz at 0 V and 3.9352 GHz at 0.29 V. Plain runs of the bench's oscillator deck for bands 6 and 7 at 0.1 V and 0.3 V lie within 1.7 MHz of the straight lines that the model now draws between these points. The dn current is 0.835 mA at 0.1 V, 1.304 mA at 0.2 V and 1.427 mA at 0.3 V against 1.516 mA at the lock point, and the up current is 0.849 mA at vdd − 0.1 V. The up current also falls at low vctrl (0.743 mA at 0.1 V), because the matching loop pulls it after the dn side.

   With the fit regenerated from that run, the case still failed at commit 613cf27, now on the transistors' own figures. The first lock was in band 6 at 0.74 V, below vmid, so the bands moved up. Band 6 spans 180 MHz from 0 V to vdd at tt, about four band steps, so a 1.5-step shift left the target within its reach. The loop held lock at 0.25 V, where the pump gives about 91% of its dn current (the case's deck rerun with vctrl written out, 88 us).

   After the change to the search's last step (see Cold start under the controller), the model's cold start locks band 7 at 1.04 V, above vmid, so the bands move down, and band 7 reaches only 4.0539 GHz at vdd. Lock falls 3.18 us after the shift, the search reruns and lock returns in band 5, so the case passes every check and has left the list of model misses (bench logic at tt, commit dd41d7e). A lock point 0.16 V below vmid still rides out a 1.5-step shift, because each band spans about four band steps.

Keyword as a variable in the oscillator model
   OpenVAF refused ``vco.va`` because a variable was named ``edge``, which is a Verilog-AMS keyword. The variable is named ``joint``.

Phase noise plot older than the random jitter row
   The phase noise plot had been drawn on commit de7ab8d by the noise budget's own plot option, before the pump's matching loop was compensated, while the random jitter row comes from each signoff run. The noise budget now leaves its phase noise by source, with the free oscillator's, in ``noise/phase_noise.txt`` of bench model's run folder, and ``scripts/plots.tcl`` draws the plot from that table, so a signoff run's folder is enough to redraw it. The budget also prints the free oscillator's phase noise at 1 MHz as ``osc_pn_1mhz_dbc``. Bench model at tt (signoff sim on commit d0286a9) gives −116.69 dBc/Hz and the same random jitter as the signoff run of commit 0bf87e9 (0.5518 ps), and the plot in the manuals is drawn from that run. At 1 MHz the loop output reads −108.7 dBc/Hz, shared as below. Bench model was not run at slow or fast with this change.

   .. list-table::
      :header-rows: 1

      * - Source at the loop output, 1 MHz, tt
        - Share (%)
      * - charge pump
        - 86.8
      * - reference (assumed floor)
        - 9.4
      * - divider and PFD (assumed floor)
        - 3.0
      * - oscillator
        - 0.6
      * - loop filter
        - 0.2

Model agreement missed at fast
   In the signoff run of commit e7c2541, model_agreement read 12.86% at tt, 19.57% at slow and 27.28% at fast (see Whole signoff run on the merged design). Two causes were found, one in the comparison and one in the model's pump.

   The comparison paired the model's edges wrongly. The model's step answer took the feedback edges of each run that follow the first reference edge and then dropped one more as the start edge. A run that starts with fb early has its start edge before the first reference edge, so it lost the first edge after the step as well. At fast both model runs start early (−365.9 and −65.9 ps), so the model's answer began one cycle after the loop run's, at −178.1 ps where the loop run's began at −261.2 ps, and its times came out short. At tt and slow only the stepped run starts early, so the model's difference set the stepped run's second edge against the unstepped run's first. The start edge is now counted whichever side of the first reference edge it falls (Behavioural loop model, section Phase-step agreement).

   The model's pump was ideal, a DC current for exactly the detector's output pulse. The settling decks of the signoff run of e7c2541 at fast were rerun to 200 ns in plain ngspice with zero-volt sources at the pump's output and the filter's input (1.6 minutes of wall time and CPU each, and 1.4 minutes each at slow). In the step cycle the pump delivered 618.7 fC at −364.8 ps against 184.0 fC at −64.7 ps in the unstepped run, 1.45 mA a second of the step, where the model's two runs differed by 1.87 mA. While the dn switch was on and vctrl fell at 0.75 V/ns, the dn current read 1.52 mA against 1.91 mA with vctrl held, and 64 fC of the cycle's charge went into 0.57 pF at vctrl outside the filter, the varactor's wells. Runs of the phase detector and pump with vctrl held and fb shifted from −500 to +500 ps show the same shape at every corner: within 30 ps of its zero the net charge per cycle rises at about 1.5 times the DC current, and beyond 300 ps at 0.92 to 0.96 of it. Its zero lies at 13.7, 24.1 and 8.5 ps at tt, slow and fast, where the detector's delays put the model's at 37.4, 42.3 and 31.8 ps. The pump's switches follow the detector's outputs after 72 and 99 ps at tt, 110 and 124 ps at slow and 49 and 74 ps at fast (up, dn, to half the DC current).

   The model's pump now follows the measured charge per cycle through a gain against each switch's time alone, after the measured switch delays, with the charge that stays inside the pump as vctrl moves and the control input's load (Behavioural loop model, section Filter and pump). Bench model and loop take 15 more runs of the detector and pump for it (13 offsets and two moves of vctrl) and one AC run. Bandwidth, phase margin and the noise budget still use the DC currents and C2. With the fits of the signoff run of e7c2541 and the new parts measured by the bench's own code on that run's netlists, the gains near lock are 1.54 and 1.54 at tt, 1.49 and 1.54 at slow and 1.47 and 1.42 at fast (up, dn), the charge left inside per volt is 0.068 and 0.050 pF at tt, 0.263 and 0.169 pF at slow and −0.159 and 0.461 pF at fast, and the load is 0.389, 0.357 and 0.566 pF.

   The tries below were model runs rerun in plain ngspice from the saved model decks of that signoff run, each a few seconds, against the saved step answers of its loop runs. Tries 1 to 14 were judged by the comparison as it stood, before the pairing fault was found. Tries 15 to 21 were judged with the pairing fixed, 15, 19, 20 and 21 by the bench's own code on the commits named and the others by a plain script that repeats it.

   .. list-table::
      :header-rows: 1

      * - Try
        - Change to the model
        - tt (%)
        - slow (%)
        - fast (%)
      * - 1
        - C2 raised to 1.82 pF for the load at vctrl
        - not run
        - not run
        - 27.79
      * - 2
        - 0.48 pF on vctrl while a switch is on
        - 33.79
        - 56.32
        - 6.94
      * - 3
        - as 2, with 0.58 pF of load on vctrl
        - 23.11
        - 46.96
        - 10.40
      * - 4
        - each switch's current against its time on, measured on a 1.5 ns pulse, with the switch delays and the charge left inside from a first move of vctrl whose reference still held the turn-on surge at tt and slow
        - 60.46
        - 145.87
        - 6.29
      * - 5
        - the currents of try 4 against time on, alone
        - 18.83
        - 12.94
        - 28.79
      * - 6
        - the same from a 3 ns pulse
        - 18.65
        - 9.09
        - 29.24
      * - 7
        - as 6, with the charge left inside from a move 1.3 ns after turn-on
        - 10.63
        - 18.79
        - 17.84
      * - 8
        - as 7, with 0.6 pF of load on vctrl
        - 10.33
        - 17.33
        - 20.97
      * - 9
        - as 7, with 0.3 pF of load on vctrl
        - 10.99
        - 17.85
        - 20.33
      * - 10
        - as 6, with 0.6 pF of load on vctrl
        - 15.84
        - 10.53
        - 28.82
      * - 11
        - as 6, with the charge left inside from a move 0.2 ns after turn-on
        - 16.67
        - 20.95
        - 7.28
      * - 12
        - gains against time alone from the charge per cycle, with the switch delays
        - 34.96
        - 26.76
        - 27.69
      * - 13
        - as 12, with the charge left inside of try 11
        - 31.73
        - 18.43
        - 5.58
      * - 14
        - as 13, with 0.6 pF of load on vctrl
        - 29.07
        - 12.92
        - 9.25
      * - 15
        - the pairing fixed, pump unchanged
        - 12.78
        - 34.33
        - 15.11
      * - 16
        - the pairing fixed, with the pump of try 12 and 0.6 pF of load
        - 11.39
        - 5.23
        - 10.18
      * - 17
        - the pairing fixed, with the pump of try 13 and 0.4 pF of load
        - 11.80
        - 12.14
        - 14.86
      * - 18
        - the pairing fixed, with the pump of try 12 and the measured load
        - 14.21
        - 3.76
        - 10.36
      * - 19
        - the pairing fixed, with the pump of try 13 and the measured load (commit 842f96a)
        - 11.98
        - 12.09
        - 13.28
      * - 20
        - as 19, with the time alone cleared over 50 ps (commit ba85491, see Cold start stalled on the pump's slew loss)
        - 10.80
        - 12.68
        - 13.35
      * - 21
        - as 20, with the rate of vctrl from a copy that lags it by 10 ps (see the same note)
        - 10.58
        - 13.85
        - 13.27

   In try 19 the model reaches a half and a fifth of the step in 14.7 and 26.4 ns at tt (transistors 16.7 and 28.6 ns), 21.5 and 36.9 ns at slow (settling run 20.6 and 32.9 ns) and 20.7 and 36.9 ns at fast (settling run 19.1 and 32.6 ns). The pairing alone brings fast within the specification's 20% but moves slow to 34.33%, where the ideal pump's answer is too slow after the first cycles. Try 21 is kept.

   Bench loop on try 19 gave 12.08% at slow (model 21.5 and 36.9 ns, settling run 20.6 and 32.9 ns, signoff sim on commit 842f96a) and 11.76% at fast (model 20.5 and 36.5 ns, settling run 19.1 and 32.6 ns, signoff sim on commit c2a1dce). Their other figures lie within 0.4 mV (lock vctrl) and 0.03 dB (spurs) of the signoff run of e7c2541, except the spur below the reference at fast, −115.41 against −114.19 dBc, and power is printed from the whole run alone, so neither run measures it. The slow run took 15.2 minutes of wall time and 25.3 CPU-minutes, and the fast run 16.7 and 27.6. Bench loop at tt was not rerun, because its transistor run is unchanged and takes about an hour, so the tt figure is that of try 21. Bench loop at fast on try 20 gave 12.68% (model 20.5 and 36.8 ns, settling run 19.1 and 32.6 ns, signoff sim on commit ba85491, 16.5 minutes of wall time and 27.6 CPU-minutes). Benches loop and model were not run on try 21.

Bench vco stopped under KLU at tt
   With its deck on KLU, bench vco at tt stopped at once in the signoff run of commit 8a9fd1a, on the kit varactor's cosh out of range (-1782.13), while slow and fast ran through with the figures of the Sparse solver. The deck is back on Sparse, and signoff sim of bench vco at tt on commit 51e9aa0 gives 3.6077 and 4.3841 GHz, 61.1% and no miscount, as before.

Oscillator fit stopped under KLU at fast
   With every transient deck on KLU (commit fba50df), bench loop at fast stopped in its fits on the oscillator deck of band 11 with vctrl at vdd. The kit varactor's cosh went out of range (-1183.53) and the run ended on a time step too small at 5.16 ns (signoff sim of bench loop at fast on commit 842f96a, after 5.1 minutes). The same deck on Sparse ran through in 9.7 s. The oscillator decks of the model's fits stay on Sparse (commit c2a1dce).

Cold start stalled on the pump's slew loss
   With the charge transfer of try 19 (see Model agreement missed at fast), bench model at fast (signoff sim on commit c2a1dce) printed its bandwidth, phase margin and spur as before and then lost its cold start. The co-simulated run's time step collapsed at 16.07 ns, while up was held on with the divider stopped, and the bench ended the run after its 10 minutes. Clearing the pump's time alone over 50 ps in place of 5 ps did not help (bench model at fast on commit ba85491 stopped at the same time on a time step too small), and neither did the gains, the switch delays or the load left out of plain runs of the same deck. Plain runs of the same deck stalled with both of the pump's inside capacitances at zero and ran with their term taken out, so the cause was the term itself, a switched factor on ddt(V(out)). It now takes the rate of vctrl from a copy that lags it by 10 ps. The cold start deck that bench model wrote at fast, rerun in plain ngspice with the pump of commit 0508f74, locks 17.26 us after the release (17.25 us in the signoff run of e7c2541) in 1.1 minutes of wall time. Bench model itself was not rerun. The step answers move by at most 1.8 points with both changes (try 21).

Logic bench on the ideal pump
   The fit that bench logic reads, ``tests/cases/model_tt.fit``, was written before the model's pump took its charge transfer, switch delays, slew loss and vctrl load, so the model fills those in as an ideal pump and the controller's cases close their loops around the model of before (signoff sim of bench logic on commit 8679b4a: 0 failed checks, 0 unknown outputs after reset). The cases' reader now takes the pump's names with their lengths, and a fit with them was written by ``scripts/model_fit.tcl`` from bench model at tt on commit 2690892 (signoff sim, 779 s of wall time and 832 CPU-seconds beside make loop-whole, with the bandwidth, phase margin, spur, cold start and random jitter of the signoff run of commit 8a9fd1a at tt). On that fit bench logic passed all 532 checks of its 18 cases (signoff sim at tt, 101 s of wall time), but in the whole signoff run of commit 753e1a2 the fault logic_gray_decode was not caught: under the faulty controller the model case held_after_loss stopped on a time step too small at 31.81 us, with vctrl held at 0.08 mV above vss and the pump's dn switch pulsing each cycle, so the bench gave no figure. Plain runs of the saved deck ran through the whole case with the pump's gains set to 1 or with vctrl_load at 0, and with both inside capacitances at 0 they stalled at a fixed time, so the model's numerics at the lower rail are marginal with the measured pump and the cause is not found yet. The same deck ran through with the reference source's edges at 10 ps in place of 1 ps, and with the gear method it stopped the same way at 95.00 us. The older fit stands again: on it the fault fails 455 of 496 checks (signoff sim of the patched copy at tt), and the product passes all 532 (signoff sim at tt, 119 s of wall time). The logic bench therefore still runs its model cases on the ideal pump, and the model's step at the lower rail under the measured pump is open.

Run time
--------

Fits in fewer ngspice runs
   Benches loop, model and gain fit the same blocks at every corner, and a whole signoff run took about 440 CPU-minutes, so the fits were made cheaper on commit 6dbfd12. A band's tuning points run in one ngspice run, each as its own transient after an ``alter`` of the held control voltage. The transients are appended to one data file and split where time starts again (``measure::split_runs``). The pump's up and dn currents over the eleven levels run in one deck each, the three charge offsets of the static offset in one deck, and the thirteen transfer offsets in one deck for each run that the bench keeps side by side. Bench gain fits the locked band alone and measures the pump at the lock point alone, because bandwidth and phase margin read nothing else. The divider delay is averaged over the tank edges from 7 to 14 ns instead of 24 ns. Bench loop no longer runs the vctrl ripple deck, which feeds only bench model's reference spur. The fitted parameters in ``fit.txt`` equal those of commit e74c4dd within 3e-10 of each value at every corner, except the divider delay, which moves 0.022, 0.009 and 0.001 ps at tt, slow and fast.

   Reading the kit's models turned out to cost only 0.5 to 1 CPU-second a run (a whole current run took 1.0 CPU-second), so merged decks save little. The cost lies in the transients themselves. A tuning point takes about 11 CPU-seconds for its 10 ns, a transfer or charge offset 11 to 16 for its 38 ns, the noise budget's impulse-sensitivity transient 115 and the cold start 69 (each ngspice run timed by ``/usr/bin/time`` in bench model at slow on commit e74c4dd and bench loop at tt on commit 6dbfd12). In bench loop at tt on commit 6dbfd12 the lock run took 2027 CPU-seconds, the aligned run 810, the two short runs 365 and the fits about 700.

   Each bench run's CPU and wall time, from the bench's own time note. The runs of commit e74c4dd and 6dbfd12 were made with ``signoff sim`` in the run folders ``old_BENCH_CORNER`` and ``new2_BENCH_CORNER`` under ``/work/runs/fits``. They shared the machine with other work and were held to two ngspice processes at once between them, so a wall time includes waits for the others and compares only roughly. Where no run was made for this note, the figure is from the signoff run of commit 7a0f6db, whose benches loop, model and gain equal those of e74c4dd.

   .. list-table::
      :header-rows: 1

      * - bench run
        - commit e74c4dd, CPU and wall (s)
        - commit 6dbfd12, CPU and wall (s)
      * - loop at tt
        - 3758, 4914
        - 4033, 2620
      * - loop at slow
        - 1930, 1313 (signoff run of 7a0f6db)
        - not run
      * - loop at fast
        - 2002, 1408 (signoff run of 7a0f6db)
        - not run
      * - model at tt
        - 1026, 2974
        - 927, 1192
      * - model at slow
        - 1026, 3374
        - 981, 1117
      * - model at fast
        - 1184, 2204
        - 1126, 1537
      * - gain at tt
        - 254, 226 (signoff run of 7a0f6db)
        - 122, 326
      * - gain at slow
        - 237, 205 (signoff run of 7a0f6db)
        - 108, 297
      * - gain at fast
        - 300, 228 (signoff run of 7a0f6db)
        - 150, 325

   Bench gain meets its share of the whole run (at most about 400 CPU-seconds over its corners). Benches model and loop do not. The noise budget and the cold start, about 320 CPU-seconds of bench model a corner, are not fits and were left alone. In bench loop the whole run at tt holds about 70% of the bench's CPU time (see Whole run at tt kept at 144 cycles), and the neighbouring bands and the points beyond the control range, about 20 oscillator runs a corner, feed no figure of bench loop, because its model runs stay in the locked band and within the control range. Leaving them out of bench loop, running the charge decks for fewer reference cycles and starting the oscillator nearer its settled swing are the cuts left, and each needs its own comparison at every corner.

Comparison of the cheaper fits
   Every figure that the fits feed, from commit e74c4dd against commit 6dbfd12 at the same corner, with a quarter of that row's margin (the distance of the figure of e74c4dd from its limit). Bench gain's figures are set against bench model's of e74c4dd, which come from the same fits. Kvco has no row and is held within 1%, because slow's phase margin at the window's high end moves about 0.6 degree for each MHz/V there. Bandwidth at slow's high end misses its row on both commits (see Bandwidth at the top of the slow corner's band) and is accepted where it does not move by more than a quarter of its shortfall.

   .. list-table::
      :header-rows: 1

      * - figure
        - corner
        - e74c4dd
        - 6dbfd12
        - quarter of the margin
        - accepted
      * - model.bw_mhz at lock
        - tt
        - 4.748
        - 4.748
        - 0.313
        - yes
      * - model.pm_deg at lock
        - tt
        - 61.33
        - 61.33
        - 1.582
        - yes
      * - model.bw_mhz at low
        - tt
        - 5.108
        - 5.108
        - 0.223
        - yes
      * - model.pm_deg at low
        - tt
        - 60.46
        - 60.46
        - 1.365
        - yes
      * - model.bw_mhz at high
        - tt
        - 4.291
        - 4.291
        - 0.323
        - yes
      * - model.pm_deg at high
        - tt
        - 62.3
        - 62.3
        - 1.825
        - yes
      * - model.spur_dbc
        - tt
        - -66.99
        - -66.99
        - 6.247
        - yes
      * - model.coldstart_us
        - tt
        - 17.34
        - 17.34
        - 0.665
        - yes
      * - model.rj_ps
        - tt
        - 0.5386
        - 0.5386
        - 0.240
        - yes
      * - model Kvco (MHz/V) at lock
        - tt
        - 141.2
        - 141.2
        - 1%, 1.41
        - yes
      * - model Kvco (MHz/V) at low
        - tt
        - 152.6
        - 152.6
        - 1%, 1.53
        - yes
      * - model Kvco (MHz/V) at high
        - tt
        - 126.8
        - 126.8
        - 1%, 1.27
        - yes
      * - model.bw_mhz at lock
        - slow
        - 3.556
        - 3.556
        - 0.139
        - yes
      * - model.pm_deg at lock
        - slow
        - 63.14
        - 63.14
        - 2.035
        - yes
      * - model.bw_mhz at low
        - slow
        - 4.333
        - 4.333
        - 0.333
        - yes
      * - model.pm_deg at low
        - slow
        - 60.85
        - 60.85
        - 1.463
        - yes
      * - model.bw_mhz at high
        - slow
        - 0.982
        - 0.982
        - -0.504 (row unmet)
        - yes
      * - model.pm_deg at high
        - slow
        - 55.67
        - 55.67
        - 0.168
        - yes
      * - model.spur_dbc
        - slow
        - -69.14
        - -69.14
        - 6.785
        - yes
      * - model.coldstart_us
        - slow
        - 17.31
        - 17.31
        - 0.673
        - yes
      * - model.rj_ps
        - slow
        - 0.6121
        - 0.6121
        - 0.222
        - yes
      * - model Kvco (MHz/V) at lock
        - slow
        - 112
        - 112
        - 1%, 1.12
        - yes
      * - model Kvco (MHz/V) at low
        - slow
        - 138.3
        - 138.3
        - 1%, 1.38
        - yes
      * - model Kvco (MHz/V) at high
        - slow
        - 26.8
        - 26.8
        - 1%, 0.27
        - yes
      * - model.bw_mhz at lock
        - fast
        - 5.533
        - 5.533
        - 0.117
        - yes
      * - model.pm_deg at lock
        - fast
        - 60.47
        - 60.47
        - 1.367
        - yes
      * - model.bw_mhz at low
        - fast
        - 5.226
        - 5.226
        - 0.194
        - yes
      * - model.pm_deg at low
        - fast
        - 60.95
        - 60.95
        - 1.488
        - yes
      * - model.bw_mhz at high
        - fast
        - 5.335
        - 5.335
        - 0.166
        - yes
      * - model.pm_deg at high
        - fast
        - 60.79
        - 60.79
        - 1.447
        - yes
      * - model.spur_dbc
        - fast
        - -68.43
        - -68.43
        - 6.608
        - yes
      * - model.coldstart_us
        - fast
        - 17.26
        - 17.26
        - 0.685
        - yes
      * - model.rj_ps
        - fast
        - 0.4799
        - 0.4799
        - 0.255
        - yes
      * - model Kvco (MHz/V) at lock
        - fast
        - 155
        - 155
        - 1%, 1.55
        - yes
      * - model Kvco (MHz/V) at low
        - fast
        - 145.9
        - 145.9
        - 1%, 1.46
        - yes
      * - model Kvco (MHz/V) at high
        - fast
        - 149.1
        - 149.1
        - 1%, 1.49
        - yes
      * - gain.bw_mhz at lock
        - tt
        - 4.748
        - 4.748
        - 0.313
        - yes
      * - gain.pm_deg at lock
        - tt
        - 61.33
        - 61.33
        - 1.582
        - yes
      * - gain.bw_mhz at low
        - tt
        - 5.108
        - 5.108
        - 0.223
        - yes
      * - gain.pm_deg at low
        - tt
        - 60.46
        - 60.46
        - 1.365
        - yes
      * - gain.bw_mhz at high
        - tt
        - 4.291
        - 4.291
        - 0.323
        - yes
      * - gain.pm_deg at high
        - tt
        - 62.3
        - 62.3
        - 1.825
        - yes
      * - gain Kvco (MHz/V) at lock
        - tt
        - 141.2
        - 141.2
        - 1%, 1.41
        - yes
      * - gain Kvco (MHz/V) at low
        - tt
        - 152.6
        - 152.6
        - 1%, 1.53
        - yes
      * - gain Kvco (MHz/V) at high
        - tt
        - 126.8
        - 126.8
        - 1%, 1.27
        - yes
      * - gain.bw_mhz at lock
        - slow
        - 3.556
        - 3.556
        - 0.139
        - yes
      * - gain.pm_deg at lock
        - slow
        - 63.14
        - 63.14
        - 2.035
        - yes
      * - gain.bw_mhz at low
        - slow
        - 4.333
        - 4.333
        - 0.333
        - yes
      * - gain.pm_deg at low
        - slow
        - 60.85
        - 60.85
        - 1.463
        - yes
      * - gain.bw_mhz at high
        - slow
        - 0.982
        - 0.982
        - -0.504 (row unmet)
        - yes
      * - gain.pm_deg at high
        - slow
        - 55.67
        - 55.67
        - 0.168
        - yes
      * - gain Kvco (MHz/V) at lock
        - slow
        - 112
        - 112
        - 1%, 1.12
        - yes
      * - gain Kvco (MHz/V) at low
        - slow
        - 138.3
        - 138.3
        - 1%, 1.38
        - yes
      * - gain Kvco (MHz/V) at high
        - slow
        - 26.8
        - 26.8
        - 1%, 0.27
        - yes
      * - gain.bw_mhz at lock
        - fast
        - 5.533
        - 5.533
        - 0.117
        - yes
      * - gain.pm_deg at lock
        - fast
        - 60.47
        - 60.47
        - 1.367
        - yes
      * - gain.bw_mhz at low
        - fast
        - 5.226
        - 5.226
        - 0.194
        - yes
      * - gain.pm_deg at low
        - fast
        - 60.95
        - 60.95
        - 1.488
        - yes
      * - gain.bw_mhz at high
        - fast
        - 5.335
        - 5.335
        - 0.166
        - yes
      * - gain.pm_deg at high
        - fast
        - 60.79
        - 60.79
        - 1.447
        - yes
      * - gain Kvco (MHz/V) at lock
        - fast
        - 155
        - 155
        - 1%, 1.55
        - yes
      * - gain Kvco (MHz/V) at low
        - fast
        - 145.9
        - 145.9
        - 1%, 1.46
        - yes
      * - gain Kvco (MHz/V) at high
        - fast
        - 149.1
        - 149.1
        - 1%, 1.49
        - yes
      * - loop.lock_error_ps
        - tt
        - 14.37
        - 14.37
        - 33.907
        - yes
      * - loop.lock_wander_ps
        - tt
        - 0.41
        - 0.41
        - 2.397
        - yes
      * - loop.power_mw
        - tt
        - 21.916
        - 21.916
        - 3.521
        - yes
      * - loop.short_miscounts
        - tt
        - 0
        - 0
        - 0
        - yes
      * - loop.short_wrong_sign
        - tt
        - 0
        - 0
        - 0
        - yes
      * - loop.subref_spur_dbc
        - tt
        - -66.58
        - -66.58
        - 6.145
        - yes
      * - loop.lock_kvco_mhz_per_v
        - tt
        - 141.9
        - 141.9
        - 1%, 1.42
        - yes
      * - loop.model_error_pct
        - tt
        - 10.57
        - 10.56
        - 2.357
        - yes

   The figures of bench loop at tt are those of the same whole transistor run, so only model_agreement moves with the fit. Benches loop at slow and fast, whose settling runs carry the fitted oscillator and pump, were not run on either commit, so their lock, spur and model_agreement figures are not compared. The fitted parameters that those runs read were compared instead, in bench model's ``fit.txt`` at every corner (see the note above).

Whole run at tt kept at 144 cycles
   The lock rows read the last 16 to 48 reference cycles of the stepped run. After the release from the preset and the 300 ps step, the offset comes back with the filter zero's time constant (R C1 = 216 ns, 27 reference cycles at tt), from 130 ps at cycle 21 to 14 ps. The lock run of bench loop at tt on commit e74c4dd (``/work/runs/fits/old_loop_tt``) was cut to fewer cycles after the run and measured with the bench's own code:

   .. list-table::
      :header-rows: 1

      * - reference cycles
        - lock_error_ps
        - lock_wander_ps
        - drift of the last 12 cycles (ps)
        - subref_spur_dbc
        - power_mw
      * - 144
        - 14.37
        - 0.41
        - −0.39
        - −66.58
        - 21.916
      * - 136
        - 14.71
        - 0.57
        - −0.53
        - −64.26
        - 21.920
      * - 128
        - 15.18
        - 0.77
        - −0.74
        - −63.45
        - 21.925
      * - 120
        - not read, the settling check failed
        - not read
        - −1.08
        - not read
        - not read

   At 120 cycles the bench's own check that the offset has settled (at most 1 ps between the means of the last two 12-cycle windows) fails. At 128 cycles the check reads 0.74 ps and the lock run would be 11% shorter, but the settling runs at slow and fast, which take the same count, were not tried at it. The count stays at 144. On commit 6dbfd12 the lock and aligned runs took 2837 CPU-seconds and the lock run alone 2083 s of wall time, so bench loop at tt cannot end within 25 minutes of wall time on a loaded machine by a shorter count.

Run time of benches dj and ripple
---------------------------------

The figures below come from signoff sim of each bench at one corner on this machine, before on commit e74c4dd and after on the benches named, all on the design of e74c4dd. Run folders are under the project's run area, named by bench, corner and before or after (for example old-dj-slow and new-dj-slow). The before runs repeat the signoff run of commit 7a0f6db to the last digit at every corner.

Bench dj shortened
   Bench dj took 1194 to 1634 CPU-seconds a corner. The quiet and rippled jitter runs (110 ns at 1.25 ps, side by side) took about seven eighths of it, and the seven search and tuning runs (15 ns at 5 ps, one after another) the rest.

   The search and tuning runs now end at 10 ns and read frequency from 4 to 10 ns, as bench loop's search does. On the before runs that span reads within 0.14 MHz of the 5 to 15 ns span, against a tuning tolerance of 2 MHz, and the single feedback edge of each run (8.5 ns at tt, 8.9 ns at slow) still gives the reference offset. The tuned vctrl moved by 0.8 mV at tt and 0.7 mV at slow.

   The jitter runs now end at 100 ns, 0.9 of a ripple period after the 10 ns of settling, and run at 2.5 ps (100 steps a cycle). The output edges' shift is largest near 0.57 of a ripple period, and its least value is the one at the start of the window. The last extreme of the feedback shift against the reference lies near 0.8 of a period at tt and fast and near 0.64 at slow. Cut at 100 ns, the before runs give the same dj_pp_ps and fb_pp_ps to the last digit at every corner, so the changes below come from the step and the tuned vctrl.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Corner
        - Before (ps)
        - After (ps)
        - Quarter of the margin (ps)
        - Accepted
      * - dj_pp_ps (supply_jitter)
        - tt
        - 1.159
        - 1.159
        - 0.460
        - yes
      * - dj_pp_ps (supply_jitter)
        - slow
        - 0.718
        - 0.719
        - 0.571
        - yes
      * - dj_pp_ps (supply_jitter)
        - fast
        - 0.568
        - 0.573
        - 0.608
        - yes
      * - fb_pp_ps (feedback_supply_jitter)
        - tt
        - 1.048
        - 1.047
        - 0.188
        - yes
      * - fb_pp_ps (feedback_supply_jitter)
        - slow
        - 1.677
        - 1.653
        - 0.031
        - yes
      * - fb_pp_ps (feedback_supply_jitter)
        - fast
        - 1.143
        - 1.145
        - 0.164
        - yes

   The before runs are old-dj-tt, old-dj-slow and old-dj-fast, and the after runs new-dj-tt, new-dj-slow and new-dj-fast (bench of commit f844bdd). fb_pp_ps at slow used 0.024 of its 0.031 ps. Edge by edge the feedback path's own shift agrees within 0.01 ps, and the least relative shift moved from −0.984 to −0.957 ps at 64.3 ns, which is the reference path's shift. The step and the lower vctrl were not run apart.

   At fast the bench still takes 903 CPU-seconds, over the 800 aimed at, because its jitter runs cost about 1.5 times those at tt for the same span. A window of 0.8 of a period reads the same on the before runs at every corner and would save about a tenth more, which is not enough alone, and it was not run.

Bench ripple shortened
   Bench ripple took 1702 to 1880 CPU-seconds a corner, of which the operating point (band search, tuning and reference path delay) took about 100 s and the two 300 ns whole-loop decks the rest. The operating point is found once in the bench and both decks start from it, and each deck's DC solution takes about 5 s, so nothing more can be reused.

   The decks now leave out 0.45 of a ripple period of onset and judge one period after it, 145 ns in all at the same 2.5 ps step. Over a single judged period a straight-line fit reads a lone tone at 0.92 to 1.14 of its peak-to-peak, depending on its phase, against 1.00 to 1.05 over one and a half periods. The loop's answer is not a lone tone either, so the figure moves as the judged span slides. The before decks, cut to shorter spans, give the table below (dj_pp_ps in ps, one period judged). The onset of 0.45 was chosen because both of its neighbours also hold at slow, the corner with the least margin. The after runs gave exactly the figures that the cut before decks predicted at every corner.

   .. list-table::
      :header-rows: 1

      * - Onset (ripple periods)
        - tt
        - slow
        - fast
      * - 0.35
        - 1.658
        - 2.247
        - 0.988
      * - 0.40
        - 1.701
        - 2.458
        - 0.908
      * - 0.45
        - 1.621
        - 2.501
        - 0.995
      * - 0.50
        - 1.572
        - 2.354
        - 1.020
      * - 0.55
        - 1.680
        - 2.300
        - 0.958
      * - 0.60
        - 1.693
        - 2.505
        - 0.840
      * - 1.5, with 1.5 judged
        - 1.578
        - 2.477
        - 0.919

   .. list-table::
      :header-rows: 1

      * - Figure
        - Corner
        - Before (ps)
        - After (ps)
        - Quarter of the margin (ps)
        - Accepted
      * - dj_pp_ps (loop_supply_jitter)
        - tt
        - 1.578
        - 1.621
        - 0.356
        - yes
      * - dj_pp_ps (loop_supply_jitter)
        - slow
        - 2.477
        - 2.501
        - 0.131
        - yes
      * - dj_pp_ps (loop_supply_jitter)
        - fast
        - 0.919
        - 0.995
        - 0.520
        - yes

   The before runs are old-ripple-tt, old-ripple-slow and old-ripple-fast, and the after runs new-ripple-tt, new-ripple-slow and new-ripple-fast (bench of commit 7c6efae). The bench's fb_pp_ps, which no row reads, moved from 2.133, 3.867 and 0.934 ps to 2.098, 3.254 and 0.799 ps.

   The bench takes 816 and 823 CPU-seconds at slow and tt and 1084 at fast, over the 1000 aimed at. At fast the first 145 ns of the decks cost about 54% of the 300 ns decks, against 42% at tt, and the cause was not looked into.

Run times before and after
   Every bench ran its ngspice runs through a queue of two at a time, shared with the other bench of each pair, on 8 cores at a load average of 7 to 9. The wall times therefore hold the time each run waited for its turn, which is given beside them. Bench dj at tt before ran outside the queue.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Corner
        - CPU before (s)
        - CPU after (s)
        - Wall before, of it queued (s)
        - Wall after, of it queued (s)
      * - dj
        - tt
        - 1287
        - 621
        - 749, 0
        - 610, 235
      * - dj
        - slow
        - 1194
        - 565
        - 2024, 1335
        - 567, 244
      * - dj
        - fast
        - 1634
        - 903
        - 1579, 623
        - 1247, 343
      * - ripple
        - tt
        - 1807
        - 823
        - 988, 12
        - 488, 44
      * - ripple
        - slow
        - 1702
        - 816
        - 1363, 386
        - 1598, 1146
      * - ripple
        - fast
        - 1880
        - 1084
        - 1533, 520
        - 1086, 481

   The time-outs in the configuration are now 45 minutes for bench dj and 50 for bench ripple.

Pump supply path
----------------

Supply ripple entered the loop through the pump's own vdd
   With the pump of the enable repair (dummy node, biases and matching loop running while disabled), bench ripple rose to 1.578, 2.477 and 0.919 ps at tt, slow and fast in the signoff run of commit 7a0f6db. Bench pfdcp now holds the detector and pump on one supply carrying 20 mV at 10 MHz, with vctrl held from vdd and only the clocks quiet, and prints the net charge a reference cycle, rippled less quiet, over the pump current (``pump_supply_ps``). A plain source sets the supply, so the detector and pump see exactly the 20 mV of the row, and the filter's own current is added back, so the charge is the pump's alone. On that bench the pump of the repair gave 1.175, 1.449 and 0.767 ps against a limit of 0.7 ps, while the pump of commit 6014fc1 gave 0.516 ps at tt.

   Plain runs of the bench's supply runs, with the vdd terminal of one group of the pump's devices at a time on a quiet source, located three terms at tt. The gate of the replica's on switch sat on bare vdd, so the ripple moved the replica node, and the matching loop passed it to vbp and the up current (0.75 ps with it, 0.24 ps with that gate quiet). The dummy capacitor returned to vss, so the buffer had to drive the dummy node after vctrl as vctrl rode the supply, which added a term in quadrature. The nmos halves of the enable pass gates took their gate from the quiet en pin while the pmos halves and the passed levels moved with vdd, so the switch edges moved in time with the ripple (0.42 ps with it, 0.25 ps with a local enable). Note that the pump tracks vdd by design through its switch drives and its up source. With the whole vdd pin of the pump quiet the bench read 1.09 ps, and with the detector quiet 6.4 ps, so the figure is a balance and no single pin can be quieted.

   The replica switch's gate now sits on vdd through 200 kohm of res_high_po and 5 pF of MIM to vss, the dummy capacitor returns to vdd, and the nmos pass gates and the pmos holds take en again from an inverter on the pump's own vdd. The pump current, the static phase error and the enable time are unchanged.

   .. list-table:: Bench pfdcp, signoff sim at each corner with ``--samples 0``
      :header-rows: 1

      * - Figure
        - Commit
        - tt
        - slow
        - fast
      * - pump_supply_ps, before
        - 69a7774 with the pump of d407315
        - 1.175
        - 1.449
        - 0.767
      * - pump_supply_ps, replica gate and dummy capacitor
        - b570b20
        - 0.362
        - 0.127
        - 0.212
      * - pump_supply_ps, with the local enable
        - bd65092
        - 0.210
        - 0.164
        - 0.217
      * - spe_ps, with the local enable
        - bd65092
        - 39.47
        - 52.57
        - 33.68
      * - enable_ns, with the local enable
        - bd65092
        - 4.943
        - 4.943
        - 4.943

   The step of the supply runs is held at 10 ps. With a free step the same deck at slow read 1.18 ps in one run and 1.52 ps in a plain rerun, and at 10 ps and 5 ps it read 1.706 and 1.697 ps.

   Bench ripple was run as built and with the pump's vdd pin on a quiet source (``make ripple-split CORNER=... QUIET=xpump``, which leaves the bench's own decks unchanged when QUIET and CELL are empty). The quiet-pump run at tt gave 0.362 ps both before and after the first change, so it was not repeated after the second.

   .. list-table:: Bench ripple, dj_pp_ps (ps)
      :header-rows: 1

      * - Corner
        - Pump
        - As built
        - Pump quiet
        - Difference
        - Runs
      * - tt
        - before
        - 1.578
        - 0.362
        - 1.216
        - signoff run of 7a0f6db; make ripple-split on d407315
      * - slow
        - before
        - 2.477
        - 2.181
        - 0.296
        - signoff run of 7a0f6db; make ripple-split on d407315
      * - fast
        - before
        - 0.919
        - 1.081
        - −0.162
        - signoff run of 7a0f6db; Design review, Review of the repairs
      * - tt
        - replica gate and dummy capacitor
        - 1.201
        - 0.362
        - 0.839
        - make ripple-split on b570b20 and cfda4a2
      * - slow
        - replica gate and dummy capacitor
        - 2.054
        - not run
        -
        - make ripple-split on cfda4a2
      * - tt
        - with the local enable
        - 1.130
        - not rerun
        - 0.768
        - make ripple-split on bd65092
      * - fast
        - with the local enable
        - 1.321
        - not rerun
        - 0.240 against the quiet run before
        - make ripple-split on bd65092

   Each run took 1590 to 1970 CPU-seconds in 950 to 1120 s of wall time.

   At fast the as-built figure rose from 0.919 to 1.321 ps, although the pump's own figure on bench pfdcp fell from 0.767 to 0.217 ps. At fast the pump's terms had partly cancelled another part of the loop, so the whole loop moved away from a balance. The figure stays within the 1.77 ps that path mismatch allows there, but the aim of 1.5 ps holds with 0.18 ps to spare.

   Two targets are still open. At tt the whole loop puts 0.77 ps on the pump's vdd pin against 0.5 ps allowed, while the bench predicts 0.21 ps at the detector, about 0.12 ps at the output through the closed-loop transfer of 0.583. The bench and the loop therefore disagree on this path by a factor of about six, and the cause is not found. Quieting the whole pump raises the bench figure but lowers the loop's, so the loop carries a term of the pump's supply that the bench does not hold. The aim of 1.5 ps at slow is also not reached (2.054 ps).

   The location runs at slow with the pump and bias cells of commit 6014fc1 put back one at a time (``make ripple-split CORNER=slow CELL=xpump=...`` and ``CELL=xbias=...``) were not run. The pump of commit 6014fc1 reads 0.516 ps on bench pfdcp at tt, a plain ngspice run of the deck with that netlist, whose enable runs fail because that pump has no dummy node.

Split runs on the merged design
   After the repair of the pump, the shorter runs of bench ripple (one ripple period judged after 0.45 of one) and the edge latch of commit e74c4dd were merged, bench ripple was run as built in the signoff run of commit c7379ae and with the pump's vdd pin on a quiet source with ``make ripple-split`` on the same commit. The quiet-pump runs shared the machine with the signoff run's faults.

   .. list-table:: Bench ripple on commit c7379ae, dj_pp_ps (ps)
      :header-rows: 1

      * - Corner
        - As built
        - Pump quiet
        - Difference
        - Split run, CPU and wall (s)
      * - tt
        - 1.109
        - 0.318
        - 0.791
        - 989, 671
      * - slow
        - 2.047
        - 2.174
        - -0.127
        - 1020, 683
      * - fast
        - 1.286
        - 1.151
        - 0.135
        - 1092, 750

   At slow and fast the pump's share is within 0.5 ps. At tt it is 0.79 ps, as on the pump's own branch, so the term that the block bench does not hold is still there.

Rise at slow located in the pump cell
   Bench ripple at slow was run on commit c7379ae with one cell at a time put back to its netlist of commit 6014fc1 (``make ripple-split CORNER=slow CELL=xpump=...`` and ``CELL=xbias=...``, the netlists built from that commit's schematics with the Makefile's xschem command). With the pump of 6014fc1 the figure is 1.632 ps (952 CPU-seconds in 647 s), and with the bias cell of 6014fc1 it is 2.269 ps (1024 CPU-seconds in 693 s), against 2.047 ps as built. The pump cell of the enable repair therefore carries about 0.42 ps of the rise at slow, while its vdd pin does not (2.174 ps with it quiet), so the term lies in what the pump does with the loop's own signals, such as its dummy node, its enable pass gates on the switch drives or its output's charge sharing, rather than in its supply. It is not removed yet.

Paths against the supply
------------------------

What sets each path's change
   Each path's change with vdd is the sum of its stages' changes, and the match is what is left of two sums of about 0.5 ps/mV. Bench paths' own deck, run in plain ngspice with the inner nodes written, gives the change at each stage's output (rising edges, on the cells of commit e74c4dd). The clock delay, the gate and the enable latch carry the tank clock in the feedback path and one edge a reference period in the reference path. The stages after the gate carry one edge a reference period in both.

   .. list-table::
      :header-rows: 1

      * - Stages (ps/mV)
        - feedback, tt
        - reference, tt
        - feedback, slow
        - reference, slow
      * - div_input or ref_input
        - -0.095
        - -0.067
        - -0.092
        - -0.083
      * - ten-stage clock delay
        - -0.238
        - -0.246
        - -0.285
        - -0.326
      * - gate and set side
        - -0.059
        - -0.056
        - -0.093
        - -0.075
      * - predriver and driver
        - -0.101
        - -0.100
        - -0.122
        - -0.129
      * - whole path
        - -0.493
        - -0.469
        - -0.592
        - -0.613

   The clock delay is the largest term at every corner. At slow it moves 0.041 ps/mV less with the tank clock than with single edges, because its nodes do not settle within a tank half period there, and the gate and set side move 0.018 ps/mV more in the feedback path, so the match at slow is a balance of those two terms. The stages after the gate took about 120 ps at tt to drive about 25 fF (the phase detector's input and its route), because the predriver was 1/2 um.

Delay line on lvt devices
   Regular devices change their delay by about 0.85%/10 mV at tt, and lvt devices (pfet_01v8_lvt at its least length of 0.35 um) by about 0.47%, in a ten-stage chain on a 4 GHz clock (plain ngspice at each corner). A delay line of lvt stages with the same total delay was tried, so that the data keeps its place against the latch. Two faults ended it. With 2/4 um lvt stages, rising edges were slower than falling ones, so the enable latch's tap stayed high for 105 of the 250 ps at slow. The latch then pulled latched only down to 1.0 V, the enable rose in the gate's open phase, and fb_clk followed it (-0.90 ps/mV at slow). With 2/6 um lvt stages and the last two stages regular, the timing held, but the lvt stages settled even less at the tank rate. The feedback path then read -0.420 ps/mV and the reference path -0.491 at slow, so the match moved to +0.071 ps/mV. The delay line is unchanged.

Faster gate moved the feedback edge alone
   With the gate, the enable latch's pull-down, the set pull-up, the predriver and the driver all on lvt devices, each path moved about 0.067 ps/mV less at tt in bench paths (-0.426 and -0.402 ps/mV, commit 17eec94), and the match held at every corner there. Bench dj at slow, however, gave fb_pp_ps 1.887 ps against the 1.677 ps of the cells before (signoff sim on commit 17eec94, feedback path alone 20.04 ps and reference path 21.77 ps peak-to-peak). Bench dj's tank swings 0.31 V a side at slow, and bench paths' deck at that drive reproduced the rise in plain ngspice (+0.047 against +0.042 ps/mV). The enable latch's lvt pull-down alone gave the same +0.047, so the feedback edge still depends on when the enable rose, although the enable settles about 100 ps before the gate. The gate and the enable latch are back on their regular devices.

Stages after the gate on lvt devices
   On commit 977394a the set pull-up (pfet_01v8_lvt, 4 um), the predriver (2 and 3 um) and the driver (3 and 8 um) were made lvt, sized up from 2, 1/2 and 2/4 um. They were later taken out again (Lvt stages taken out, below). These stages carry one edge a reference period in both paths, so the change is common to both paths. At the 0.31 V drive of bench dj at slow the deck reads -0.529 and -0.572 ps/mV against -0.571 and -0.613 before, and the match stays at +0.043 against +0.042.

   .. list-table::
      :header-rows: 1

      * - Bench paths (ps/mV)
        - tt before
        - tt now
        - slow before
        - slow now
        - fast before
        - fast now
      * - feedback path
        - -0.4928
        - -0.4412
        - -0.5926
        - -0.5472
        - -0.3578
        - -0.3124
      * - reference path
        - -0.4692
        - -0.4176
        - -0.6136
        - -0.5716
        - -0.3295
        - -0.2847
      * - feedback less reference
        - -0.0237
        - -0.0236
        - +0.0210
        - +0.0244
        - -0.0282
        - -0.0276
      * - 20 samples, mean
        - -0.0232
        - -0.0226
        - +0.0236
        - +0.0267
        -
        -
      * - 20 samples, sigma
        - 0.0068
        - 0.0040
        - 0.0140
        - 0.0100
        -
        -
      * - feedback path, sigma
        - 0.0053
        - 0.0040
        - 0.0123
        - 0.0106
        -
        -
      * - reference path, sigma
        - 0.0032
        - 0.0032
        - 0.0046
        - 0.0046
        -
        -

   The figures before are those of commit c27a216 (see Path match left to cancellation). The figures now are from ``signoff sim signoff/tinmere.toml paths --samples 20 -j 2`` on commit 977394a (nominal runs at every corner, 20 samples at tt and at slow, run folder ``final_paths``), which took 3269 s of run time for its 43 runs. At tt the mean less three sigma is -0.0346 ps/mV, so row path_match_mismatch holds with 0.0104 ps/mV to spare. At slow the mean plus three sigma is +0.0568 ps/mV against +0.045, and one sample (+0.0540) lies outside the limit by itself, so the row still misses at slow. Bench dj at slow on the same cells gives fb_pp_ps 1.674 ps and dj_pp_ps 0.727 ps (signoff sim, band 3, feedback path alone 21.17 ps and reference path 22.73 ps peak-to-peak). At tt it gives fb_pp_ps 1.014 ps and dj_pp_ps 1.191 ps (band 7), and at fast 1.090 ps and 0.573 ps (band 11).

   Each path now moves 0.04 to 0.05 ps/mV less, but the spread of the difference at slow fell only from 0.0140 to 0.0100 ps/mV, and most of it lies in the parts that the feedback path has alone. Those are div_input and the tank-rate behaviour of the clock delay, whose nodes do not settle within a tank half period at slow. Neither was changed. A delay that keeps its place against the resynced data with fewer gate delays, or a retiming that needs no delay, is the next step, together with a look at how div_input's cross-coupled halves spread.

Lvt stages taken out
   With the lvt stages after the gate, the first oscillator run of bench ripple at fast (band 8, vctrl 0.945 V) could not start. Its operating point was reached only by source stepping, and the transient stopped at 0.69 ns on a time step too small, with the varactor's expression out of range (signoff sim of bench ripple at fast on the merged cells of commit 35f9e62, twice, and plain ngspice runs of that deck under the same start-up file with each edge latch). With the edge latch of commit e74c4dd the same deck runs through. Benches loop, model, gain and ripple hold the same oscillator deck at every corner, so the edge latch is back on the regular devices of commit e74c4dd (commit 1988161), and the columns marked now in the table above are not the product's. The row at slow, path_match_mismatch_slow, stands open in the pending list. The next step is the one named above, with the oscillator deck at fast run on every change of the edge latch.

Whole signoff run of commit c7379ae
   The signoff run in ``.ci/run`` on a clean clone of commit c7379ae took 3949 s, 3126 s for the rows and 817 s for the faults. The faults shared the machine with five runs of bench ripple outside CI, so their time is high. Each bench's own time note gives its CPU and wall time (seconds). Benches vco, pfdcp and paths are plain decks with no time note, so the span of each run folder's files is given for them, which bounds their CPU time from above.

   .. list-table::
      :header-rows: 1

      * - Bench
        - tt
        - slow
        - fast
      * - loop
        - 4126 in 2677
        - 1905 in 1416
        - 2189 in 1604
      * - model
        - 1158 in 1698
        - 1101 in 1650
        - 1321 in 1710
      * - gain
        - 138 in 139
        - 116 in 118
        - 159 in 161
      * - dj
        - 948 in 1577
        - 919 in 1507
        - 1119 in 1853
      * - ripple
        - 975 in 607
        - 1039 in 642
        - 1054 in 677
      * - bias
        - 6 in 5
        - 5 in 4
        - 12 in 9
      * - vco, pfdcp and paths, file spans
        - 1517 for vco's three corners, 938 for pfdcp's 23 runs, 3523 for paths' 43 runs
        -
        -

   The project's own benches took 18290 CPU-seconds (305 CPU-minutes), against about 23850 for the same five benches before (loop 8200, dj 5440, ripple 5260, model 3870, gain 1080). The rows with the deck benches took up to about 410 CPU-minutes, including the 20 samples at slow that are new, so the aim of 250 CPU-minutes and 40 minutes is not met. The lock run of bench loop at tt started 2.5 minutes into the run and ended after about 45 minutes of wall time under a load of 12 to 16, so it alone is the serial path. Bench ripple started 26 minutes and bench paths 36 minutes into the run (the first file of each run folder), because signoff starts benches in the order of the rows and their rows are the project's own, after the locked rows. The remaining levers are the lock run at tt (which cannot be shortened by count, see above), the fits' runs that no figure reads (neighbouring bands and points beyond the control range), the noise budget's transients of bench model, and bench paths at about 80 CPU-seconds a sample.

Run time of benches dj, ripple, vco and pfdcp
---------------------------------------------

The before figures below are those of the signoff run of commit c7379ae, read from its run folder and not rerun, because no bench or cell has changed since and the benches repeat that run to the last digit. The after figures come from ``signoff sim`` of each bench at one corner on the benches of commits 380cba4 to 3e1b1a6, whose cells are those of c7379ae. The run folders are under the project's run area, named by bench and corner: dj-tt, ripple-slow and so on for benches dj and ripple, vco3-tt, vco3-slow and vco3-fast for bench vco, and pfdcp2-tt, pfdcp2-slow and pfdcp2-fast for bench pfdcp, with its 20 samples in pfdcp. A change is accepted at a corner when the figure moved by at most a quarter of its margin there, the margin being the distance of the before figure from its limit. The shorter spans of benches dj and ripple were chosen by cutting the waveforms of the before runs, which gives what a shorter run of the same deck gives, because those runs take fixed steps.

Bench dj shortened
   The jitter runs' window now opens 5 ns after the start and closes 0.8 of a ripple period later, at 85 ns in place of 100 ns, and the runs take 3.125 ps steps (80 a tank cycle) in place of 2.5 ps. Cut to that span, the before runs give the same fb_pp_ps at every corner, because the feedback shift's last extreme lies between 80 and 83 ns at tt and fast and before 74 ns at slow. dj_pp_ps rises by 0.045 ps at tt and 0.032 ps at slow, because the least output shift lies at the window's opening and an earlier opening reads it closer to the ripple's start. A window of 0.75 of a period loses the feedback extreme at tt and fast. The search and tuning runs are unchanged.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Corner
        - Before (ps)
        - After (ps)
        - Quarter of the margin (ps)
        - Accepted
      * - dj_pp_ps (supply_jitter)
        - tt
        - 1.158
        - 1.210
        - 0.461
        - yes
      * - dj_pp_ps (supply_jitter)
        - slow
        - 0.716
        - 0.753
        - 0.571
        - yes
      * - dj_pp_ps (supply_jitter)
        - fast
        - 0.574
        - 0.574
        - 0.607
        - yes
      * - fb_pp_ps (feedback_supply_jitter)
        - tt
        - 1.047
        - 1.040
        - 0.188
        - yes
      * - fb_pp_ps (feedback_supply_jitter)
        - slow
        - 1.653
        - 1.632
        - 0.037
        - yes
      * - fb_pp_ps (feedback_supply_jitter)
        - fast
        - 1.145
        - 1.144
        - 0.164
        - yes

   fb_pp_ps at slow used 0.021 of its 0.037 ps, all of it from the step, since the cut before runs read 1.653 ps over the new window.

Bench ripple shortened
   The whole-loop decks now leave out 0.35 of a ripple period of onset in place of 0.45, judge one period after it as before, and take 3.125 ps steps in place of 2.5 ps, so they end at 135 ns in place of 145 ns. The operating point, the split facility (``RIPPLE_QUIET``, ``RIPPLE_CELL`` and ``RIPPLE_SOLVER``) and the judging are unchanged. The before decks, cut to other spans, give dj_pp_ps as follows (ps, one period judged unless stated).

   .. list-table::
      :header-rows: 1

      * - Onset (ripple periods)
        - tt
        - slow
        - fast
      * - 0.45 (before)
        - 1.109
        - 2.047
        - 1.286
      * - 0.40
        - 1.233
        - 2.096
        - 1.345
      * - 0.35
        - 1.231
        - 1.982
        - 1.411
      * - 0.30
        - 1.162
        - 1.782
        - 1.370
      * - 0.45, with 0.8 of a period judged
        - 1.024
        - 1.562
        - 1.160

   An onset of 0.30 falls by 0.265 ps at slow, beyond its quarter margin of 0.238 ps, and judging less than a period reads low at every corner, so 0.35 with one period is the shortest span that holds. The coarser step added 0.11 ps at slow against the cut before deck (1.982 to 2.092 ps).

   .. list-table::
      :header-rows: 1

      * - Figure
        - Corner
        - Before (ps)
        - After (ps)
        - Quarter of the margin (ps)
        - Accepted
      * - dj_pp_ps (loop_supply_jitter)
        - tt
        - 1.109
        - 1.256
        - 0.473
        - yes
      * - dj_pp_ps (loop_supply_jitter)
        - slow
        - 2.047
        - 2.092
        - 0.238
        - yes
      * - dj_pp_ps (loop_supply_jitter)
        - fast
        - 1.286
        - 1.437
        - 0.429
        - yes

   The bench's fb_pp_ps, which no row reads, moved from 1.829, 2.904 and 1.213 ps to 1.927, 2.246 and 0.856 ps.

Bench vco shortened
   The band sweep now holds each of its 32 points for 4 ns in place of 7 ns and reads the tank frequency over 5 periods in place of 16, after the same 2 ns of settling. The first point is held for 7 ns and the sweep runs 3 ns past the last point (see Divider count missed at the ends of the sweep), so it ends at 140 ns in place of 230 ns. The Kvco run is unchanged. On the before sweeps, reading 5 periods in place of 16 from the same 2 ns moves the band ends by at most 0.8 MHz and the least overlap by up to 0.76% (at slow), because the frequency still drifts after each step.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Corner
        - Before
        - After
        - Quarter of the margin
        - Accepted
      * - band_floor_ghz (band_floor), GHz
        - tt
        - 3.6077
        - 3.6077
        - 0.0731
        - yes
      * - band_floor_ghz (band_floor), GHz
        - slow
        - 3.4354
        - 3.4358
        - 0.1162
        - yes
      * - band_floor_ghz (band_floor), GHz
        - fast
        - 3.8058
        - 3.8057
        - 0.0236
        - yes
      * - band_ceiling_ghz (band_ceiling), GHz
        - tt
        - 4.3841
        - 4.3835
        - 0.0710
        - yes
      * - band_ceiling_ghz (band_ceiling), GHz
        - slow
        - 4.1941
        - 4.1939
        - 0.0235
        - yes
      * - band_ceiling_ghz (band_ceiling), GHz
        - fast
        - 4.5755
        - 4.5747
        - 0.1189
        - yes
      * - overlap_min_pct (band_overlap), %
        - tt
        - 61.1
        - 60.8
        - 7.78
        - yes
      * - overlap_min_pct (band_overlap), %
        - slow
        - 39.2
        - 38.7
        - 2.30
        - yes
      * - overlap_min_pct (band_overlap), %
        - fast
        - 67.9
        - 67.8
        - 9.48
        - yes
      * - divider_miscounts (divider_count)
        - tt, slow, fast
        - 0
        - 0
        - 0
        - yes

Divider count missed at the ends of the sweep
   The first sweep of 4 ns points gave divider_miscounts = 1 at tt (run folder vco-tt), although no divided period was off 32 tank periods. The count starts at the first point's window, and a point counts as checked only when a divided period ends after the point opens and starts before it closes. With 4 ns points the first window (8 to 10 ns) was shorter than half a divided period, and at tt the first rising edge fell at 7.63 ns and the first falling edge at 11.38 ns, so no period began inside it. With the first point held for 7 ns, the same happened to the last point at fast (run folder vco-fast), whose last divided edge fell at 132.92 ns, just before the point opened at 133 ns, and the sweep ended at 137 ns before the next. The first point now lasts 7 ns and the sweep runs 3 ns past the last point, so each end holds more than half of the longest divided period.

Bench pfdcp shortened
   The charge runs, whose zero gives the static phase error, now read the third reference cycle in place of the fifth and end at 22.5 ns in place of 38.5 ns. The lock runs that place fb for the supply runs do the same. The window runs read the flag and the pulse widths in the second cycle and end at 18 ns in place of 26 ns. A plain ngspice run of the bench's deck at tt with each cycle written (run folder pfdcp-probe) gave charges within 1 fC of the fifth cycle's from the second cycle on, and the same flag in the second and third cycles at every offset from 1 to 3 ns, with pulse widths within 2.2 ps. The enable runs, the supply runs and the current runs are unchanged, as are the counts of runs, so the post script is unchanged.

   Starting the supply runs' 13 judged cycles at 25 ns in place of 41 ns was tried in the same run (run folder pfdcp). pump_supply_ps at slow rose from 0.164 to 0.248 ps, within its quarter margin of 0.134 ps, but the quiet run was still settling over the first three judged cycles and the rippled run differed from it by 0.2 fC in the first, so the supply runs keep their 41 ns start. Its 20 samples at tt hold no supply runs, so they give the after figure of the row with mismatch, and the other after figures come from runs of the deck as kept (run folders pfdcp2-tt, pfdcp2-slow and pfdcp2-fast).

   .. list-table::
      :header-rows: 1

      * - Figure
        - Corner
        - Before
        - After
        - Quarter of the margin
        - Accepted
      * - spe_ps (static_phase_error), ps
        - tt
        - 39.47
        - 39.79
        - 27.63
        - yes
      * - spe_ps (static_phase_error), ps
        - slow
        - 52.57
        - 52.91
        - 24.36
        - yes
      * - spe_ps (static_phase_error), ps
        - fast
        - 33.68
        - 33.90
        - 29.08
        - yes
      * - spe_ps, mean less three sigma (static_phase_error_mismatch), ps
        - tt, 20 samples
        - 25.427
        - 25.625
        - 43.86
        - yes
      * - spe_ps, mean plus three sigma (static_phase_error_mismatch), ps
        - tt, 20 samples
        - 53.459
        - 53.850
        - 24.14
        - yes
      * - enable_ns (pump_enable), ns
        - tt
        - 4.943
        - 4.943
        - 11.26
        - yes
      * - enable_ns (pump_enable), ns
        - slow
        - 4.943
        - 4.943
        - 11.26
        - yes
      * - enable_ns (pump_enable), ns
        - fast
        - 4.943
        - 4.943
        - 11.26
        - yes
      * - window_ns, fb late (lock_window), ns
        - tt
        - 2.085
        - 2.082
        - 0.146
        - yes
      * - window_ns, fb early (lock_window), ns
        - tt
        - 2.087
        - 2.085
        - 0.147
        - yes
      * - window_ns, fb late (lock_window), ns
        - slow
        - 2.810
        - 2.810
        - 0.048
        - yes
      * - window_ns, fb early (lock_window), ns
        - slow
        - 2.803
        - 2.803
        - 0.049
        - yes
      * - window_ns, fb late (lock_window), ns
        - fast
        - 1.598
        - 1.598
        - 0.025
        - yes
      * - window_ns, fb early (lock_window), ns
        - fast
        - 1.603
        - 1.603
        - 0.026
        - yes
      * - wide_inside (lock_window_inside)
        - tt, slow, fast
        - 0
        - 0
        - 0
        - yes
      * - wide_outside (lock_window_outside)
        - tt, slow, fast
        - 1
        - 1
        - 0
        - yes
      * - pump_supply_ps (pump_supply), ps
        - tt
        - 0.2103
        - 0.2091
        - 0.1224
        - yes
      * - pump_supply_ps (pump_supply), ps
        - slow
        - 0.1641
        - 0.1637
        - 0.1340
        - yes
      * - pump_supply_ps (pump_supply), ps
        - fast
        - 0.2168
        - 0.2161
        - 0.1208
        - yes

Run times before and after
   The before times are those of the signoff run of commit c7379ae, where the benches shared 8 cores with the whole run at a load average of 12 to 16. The after times are those of the runs above, each bench alone in its ``signoff sim`` but on the same 8 cores as other work at a load average of 7 to 15, so the two columns are close but not equal in conditions. Benches dj and ripple give their own time notes. Benches vco and pfdcp are plain decks, so the span of each run folder's files is given, which bounds the CPU time from above because a deck runs one ngspice.

   .. list-table::
      :header-rows: 1

      * - Bench
        - Corner
        - CPU before (s)
        - CPU after (s)
        - Wall before (s)
        - Wall after (s)
      * - dj
        - tt
        - 948
        - 537
        - 1577
        - 350
      * - dj
        - slow
        - 919
        - 437
        - 1507
        - 286
      * - dj
        - fast
        - 1119
        - 743
        - 1853
        - 521
      * - ripple
        - tt
        - 975
        - 824
        - 607
        - 519
      * - ripple
        - slow
        - 1039
        - 799
        - 642
        - 459
      * - ripple
        - fast
        - 1054
        - 826
        - 677
        - 531
      * - vco (file span)
        - tt
        - 530
        - 214
        -
        -
      * - vco (file span)
        - slow
        - 465
        - 198
        -
        -
      * - vco (file span)
        - fast
        - 521
        - 236
        -
        -
      * - pfdcp (file span)
        - tt
        - 189
        - 134
        -
        -
      * - pfdcp (file span)
        - slow
        - 185
        - 121
        -
        -
      * - pfdcp (file span)
        - fast
        - 159
        - 146
        -
        -
      * - pfdcp (file span), 20 samples in all
        - tt
        - 406
        - 323
        -
        -

   Plain ngspice runs of the decks that signoff wrote at tt, before and after, one beside the other on the same machine under ``/usr/bin/time`` (run folder timing), took 233.2 and 148.1 CPU-seconds for bench vco and 168.7 and 149.0 CPU-seconds for bench pfdcp. In bench pfdcp the charge runs went from 25 to 18 s and the window runs from 72 to 56 s, less than their lengths, because each run also pays its reset and operating point. The supply runs (about 51 s) and the enable runs (about 20 s) now take most of a nominal run.

   Bench vco now spans about 200 to 240 s a corner, within the 300 s aimed at, and its CPU time at tt is 148 s. Bench dj takes 437 and 537 CPU-seconds at slow and tt, and 743 at fast, where the same runs cost about 1.4 times as much as at tt, so fast is still over the 700 aimed at. Bench ripple takes 799 to 826 CPU-seconds, over the 700 aimed at. Its operating point (about 100 s) is found by the whole-loop library and is unchanged, and its decks cannot be shortened further by count without reading low at slow (see the table of onsets above). A coarser step than 3.125 ps was not tried. Bench pfdcp takes about 23% less over its 23 runs. Most of what is left lies in the enable and supply runs. The enable runs must reach more than 50 ns past the enable and still leave four cycles to settle, and the supply runs need their five cycles of settling (see above) and a whole ripple period. The time-outs in the configuration are now 30 minutes for bench dj, 40 for ripple, 20 for vco and 15 for pfdcp.

Detector and pump charge in the whole loop
------------------------------------------

Replay of the loop's own clocks and supply
   The whole-loop pair of bench ripple at tt from the signoff run of commit c7379ae was rerun as plain ngspice decks with a 0 V source in the pump's output and the pump's inner nodes saved (``/work/runs/s3/pump/probe_tt``). The pump's net charge a reference cycle, rippled less quiet, swings by 1.9 ps of pump current, and after the loop's own change of phase at the detector's inputs is taken off, about 1.2 ps remains. Bench pfdcp gives 0.21 ps for the same pins. The pump's inner nodes carry the same 10 MHz terms in the loop and in a copy of the pfdcp supply deck (vbp 0.32 mV, the replica 1.8 mV from vctrl, the dummy node 0.8 to 0.9 mV from vctrl), so the pump is not driven differently.

   A replay deck holds the detector, pump and filter alone and drives them with the loop's saved die supply, vmid and clocks, the clocks of the quiet run in both runs (``/work/runs/s3/pump/replay``). It gives 1.16 ps at tt with nearly the phase of the loop's remainder, and each run takes about one CPU-minute, so the variants below were compared on it. The held deck is the supply part of bench pfdcp with fb at its lock offset or a given distance from it (``/work/runs/s3/pump/offset``).

Cause at tt
   Bench ripple presets vctrl and aligns the phases, while the detector and pump balance only at their static phase error. In the judged period the loop sits roughly 15 to 25 ps from its lock point and the pump delivers about -37 fC a cycle (-48 to -27 fC in the loop). Away from lock the detector and pump's supply term grows, and it grows further with a free filter instead of a held vctrl. The held deck reads 0.25 ps at lock, 0.35 and 0.37 ps at 20 and 40 ps from it, and with the filter free 0.17 ps at lock and 0.90 ps at 30 ps from it. Bench pfdcp judges the pump at lock, which is why it predicts a sixth of the loop's term. Starting the loop 20 ps nearer its lock point (reference 20 ps earlier) does not help, because the loop returns to the same path within about 60 ns (1.222 ps, ``/work/runs/s3/pump/lock20_tt``).

   The charge at aligned phases comes mostly from the detector's skew. With equal input edges its dn output rises 37 ps before up at tt, because the up and upb inputs carry the pmos switches (40 um) through their pass gates and the dn inputs the nmos switches (20 um). The pass gates of the enable repair add a term of their own, and bypassing them lowers the term to 0.75 ps. Moving the vdd of the pump's bias pair (Rbias and MPbias) to a quiet source in the replay shifts the aligned charge from -37 to +1.5 fC and lowers the term to 0.49 ps. Moving that source's level by 0.7 mV either way leaves the aligned charge unchanged to 0.01 fC, so the shift comes from the die supply's fast noise on the bias pair and not from its level. A 1 pF MIM from pbias to vss does not reproduce it, so the path through the bias pair is not found. No quiet supply exists on the die, so this is a location and not a fix. An ideal 18.5 uA into nbias in place of Rbias, or 1 pF from nbias to vss and from pbias to vdd, changes nothing.

   .. list-table:: Replay at tt, detector and pump charge, rippled less quiet (peak-to-peak in ps of pump current) and the quiet charge a cycle
      :header-rows: 1

      * - Pump
        - Term (ps)
        - Charge (fC)
      * - as built (c7379ae)
        - 1.157
        - -36.9
      * - vmid quiet
        - 1.174
        - -36.9
      * - pump's vdd quiet
        - 1.375
        - -36.3
      * - detector's vdd quiet
        - 6.625
        - -37.4
      * - detector's and pump's vdd quiet
        - 5.298
        - -36.8
      * - pump of commit 6014fc1
        - 0.615
        - -47.6
      * - switches driven from the detector, pass gates bypassed
        - 0.753
        - -50.8
      * - replica switch gate on bare vdd
        - 2.003
        - -36.9
      * - dummy capacitor to vss
        - 1.250
        - -36.9
      * - pass gates twice as wide
        - 2.577
        - -92.6
      * - pass gates four times as wide
        - 5.247
        - -266.8
      * - dn pass gates twice as wide
        - 1.411
        - -24.5
      * - nmos gate load (20 um, four fingers) on dn and dnb
        - 1.069
        - 26.5
      * - 30 fF on dn and dnb
        - 0.640
        - 40.1
      * - 60 fF on dn and dnb
        - 1.691
        - 138.3
      * - 4 by 4 um MIM on dn and dnb
        - 0.520
        - 53.3
      * - Rbias and MPbias on a quiet vdd
        - 0.487
        - 1.5
      * - 1 pF MIM on nbias and pbias
        - 1.142
        - -36.9
      * - ideal 18.5 uA into nbias
        - 1.148
        - -36.9
      * - 1 pF MIM from pbias to vss
        - 1.125
        - -36.9

Load on the dn inputs, tried and taken out
   A 4 by 4 um MIM to vss on each of dn and dnb (commit 34df818) cut bench ripple at tt to 0.275 ps, but bench pfdcp then read pump_supply_ps 2.472 ps at tt and 3.701 ps at slow against 0.7 ps, with spe_ps -30.4 and -31.89 and enable_ns 4.943 (``signoff sim`` with ``--samples 0``, ``/work/runs/s3/pump/pfdcp_tt`` and ``pfdcp_slow``, 163 s each). Each load tried on dn and dnb raised the held deck's figure at lock (1.93 ps with 30 fF, 1.20 ps with the nmos gate load), so the skew cannot be balanced by load alone. The loads were taken out again (commit b629445), so the pump is that of commit c7379ae.

   .. list-table:: Bench ripple at tt, dj_pp_ps (ps), plain ngspice runs of the bench's decks from the signoff run of commit c7379ae
      :header-rows: 1

      * - Pump
        - As built
        - Pump quiet
        - Difference
        - Runs
      * - c7379ae
        - 1.109
        - 0.318
        - 0.791
        - signoff run and make ripple-split on c7379ae
      * - MIM on dn and dnb (34df818)
        - 0.275
        - 1.959
        - -1.684
        - ``/work/runs/s3/pump/loop_mim4_tt`` and ``loop_mim4_tt_pq``

   Each pair took 300 to 400 s of wall time on two processes. With the loads, quieting the pump's vdd raised the figure, so the split was a balance and not a share.

Slow corner
   The replay with the slow corner's saved supply and clocks from the signoff run of commit c7379ae (vmid taken as half the die supply, since vmid had no effect at tt) gives the detector and pump 0.358 ps as built and 1.055 ps with the pump of commit 6014fc1. The pump of the enable repair therefore puts less supply term into the loop at slow than the older pump. The 0.42 ps by which bench ripple rose at slow is the loss of a term of the older pump that cancelled part of the other blocks' terms, which agrees with the quiet-pump run (2.174 against 2.047 ps). No change was made for it, because restoring that cancellation would tune the pump against the other blocks at one corner.

Open
   The pump's term in bench ripple at tt is still 0.79 ps (pump_share_tt), and bench ripple at slow still reads 2.047 ps (ripple_slow_pump_term). Removing the term needs either a detector and pump whose charge stays balanced with equal input edges (balanced input loads with drives whose delay tracks the supply alike on both sides, in place of the pass gates) or a bench ripple that judges the loop at its lock point.

Run time of benches model and gain
----------------------------------

Where bench model spent its time
   Each ngspice run of bench model at tt was timed with ``/usr/bin/time`` on commit 5217728 (run folder ``/work/runs/s3/model/base_tt``, 896 CPU-seconds in 756 s, on a machine whose load rose from 0.4 to 9 during the run). The figures and ``fit.txt`` of that run equal those of the signoff run of commit c7379ae. A tuning point costs about 10 CPU-seconds, of which about 3 go to the operating point that every ``alter`` repeats, so a shorter transient saves less than its share of the run.

   .. list-table::
      :header-rows: 1

      * - runs at tt
        - commit 5217728, CPU-seconds
        - commit a5849b9, CPU-seconds
      * - band search and tuning points
        - 290 (7 runs)
        - 133 (5 runs)
      * - static offset charge (3 offsets)
        - 35 (1 run)
        - 26 (1 run)
      * - pump current, up and dn
        - 16 (2 runs)
        - 17 (2 runs)
      * - pump enable, up and dn
        - 22 (2 runs)
        - 14 (2 runs)
      * - charge transfer (13 offsets)
        - 147 (2 runs)
        - 119 (2 runs)
      * - slew, up and dn
        - 22 (2 runs)
        - 27 (2 runs)
      * - other (filter, load, latch, pump and filter noise)
        - 2 (5 runs)
        - 2 (5 runs)
      * - divider delay
        - 13 (1 run)
        - 16 (1 run)
      * - vctrl ripple
        - 22 (1 run)
        - 30 (1 run)
      * - cold start
        - 70 (1 run)
        - 71 (1 run)
      * - impulse sensitivity, quiet and kicked
        - 238 (2 runs)
        - 188 (2 runs)
      * - oscillator noise
        - 16 (1 run)
        - 15 (1 run)
      * - every run
        - 894
        - 659

   The runs of commit a5849b9 (run folder ``/work/runs/s3/model/new3_tt``) shared the machine at a load of 7 to 11. The decks that did not change (divider delay, vctrl ripple, slew) took 1.2 to 1.4 times their CPU time of the first run, so the two columns compare only roughly, and the cuts are larger than the totals show.

Cuts
   The changes of commits 389b025 and a5849b9 are these:

   - The neighbouring bands are measured at vmid alone, and each takes the locked band's cubic and outside points moved by a constant capacitance to its own frequency there (``model::shift_band``). The controller meets a neighbouring band only during the band search and check, while the preset holds vctrl at vmid, and acquisition stays in the band it chose. The search measures most of those points anyway, so 16 of the 28 oscillator points are gone. Bands beyond the neighbours were already modelled by moving a fitted curve in ``vco.va``.
   - The static-offset and charge-transfer decks run four reference cycles instead of five and read the fourth. In the transfer decks of the signoff run of commit c7379ae the charge of the fourth cycle differs from that of the fifth by at most 0.66 fC at tt, 0.38 fC at slow and 4.2 fC at fast (at the 500 ps offset, 0.45% of its charge). The slew decks keep five cycles, because they also read the cycle before the last, and with four cycles that cycle has not settled. A try with four cycles there moved the up switch delay by 6.6% and the charge per volt from 0.067 to 0.868 pF at tt (run folder ``/work/runs/s3/model/new1_tt``).
   - The pump-enable decks stop at 65 ns instead of 105 ns. The settled charge is the mean of the last four cycles, which now start 21 ns or more after pump_en, against a settling time of 4.9 ns at every corner.
   - The cold start awaits lock for 25 us instead of 30 us. A lock between 20 and 25 us still prints its time and misses the row, and a later one prints no figure, so the row fails in both cases as before.
   - The noise budget kicks the tank 16 times instead of 24 (still 10 cycles apart and enough for its six harmonics) and starts them after 4 ns instead of 6 ns. The oscillator carries at most 1.5% of the output phase noise at 1 MHz at any corner.

   Two more cuts were tried and left out. Tuning points read over 3 to 8 ns instead of 4 to 10 ns (the tank is within 5% of its settled swing 2 ns after the start) would save at most a fifth of each point's CPU time, but at slow they moved the fitted cubic enough to lower the bandwidth at the window's high end from 0.982 to 0.979 MHz and Kvco there from 26.8 to 26.7 MHz/V (commit 389b025, run folder ``/work/runs/s3/model/new2_slow``). That row is open and must not fall, so the tuning runs are those of commit 5217728 again. The charge-transfer decks were also tried at a 10 ps step with four cycles on the deck of commit 5217728 at tt. That run took 27 CPU-seconds against 54 s at 5 ps, but its charges differ from the 5 ps run by up to 0.9 fC and the slope between the 30 ps and 60 ps offsets by 1.1%, so the 5 ps step was kept. No run of these benches takes fewer steps a cycle than the 50 for frequency and 200 for jitter of the tool notes.

Comparison with the signoff run of commit c7379ae
   Every figure that these runs feed, from the signoff run of commit c7379ae against ``signoff sim`` on commit a5849b9 at the same corner (run folders ``new3_CORNER`` for bench model and ``gain3_CORNER`` for bench gain under ``/work/runs/s3/model``). The quarter of the margin is a quarter of the distance of the old figure from its limit. Kvco has no row and must hold within 1%. Bandwidth at slow's high end misses its row (see Bandwidth at the top of the slow corner's band) and must not fall.

   .. list-table::
      :header-rows: 1

      * - figure
        - corner
        - c7379ae
        - new
        - quarter of the margin
        - accepted
      * - model.bw_mhz at lock
        - tt
        - 4.748
        - 4.748
        - 0.313
        - yes
      * - model.pm_deg at lock
        - tt
        - 61.33
        - 61.33
        - 1.582
        - yes
      * - model.bw_mhz at low
        - tt
        - 5.108
        - 5.108
        - 0.223
        - yes
      * - model.pm_deg at low
        - tt
        - 60.46
        - 60.46
        - 1.365
        - yes
      * - model.bw_mhz at high
        - tt
        - 4.291
        - 4.291
        - 0.323
        - yes
      * - model.pm_deg at high
        - tt
        - 62.29
        - 62.29
        - 1.822
        - yes
      * - model Kvco (MHz/V) at lock
        - tt
        - 141.2
        - 141.2
        - 1%, 1.41
        - yes
      * - model Kvco (MHz/V) at low
        - tt
        - 152.6
        - 152.6
        - 1%, 1.53
        - yes
      * - model Kvco (MHz/V) at high
        - tt
        - 126.8
        - 126.8
        - 1%, 1.27
        - yes
      * - model.spur_dbc
        - tt
        - -66.81
        - -66.81
        - 6.203
        - yes
      * - model.coldstart_us
        - tt
        - 17.34
        - 17.32
        - 0.665
        - yes
      * - model.rj_ps
        - tt
        - 0.5385
        - 0.5382
        - 0.240
        - yes
      * - model.bw_mhz at lock
        - slow
        - 3.556
        - 3.556
        - 0.139
        - yes
      * - model.pm_deg at lock
        - slow
        - 63.14
        - 63.14
        - 2.035
        - yes
      * - model.bw_mhz at low
        - slow
        - 4.333
        - 4.333
        - 0.333
        - yes
      * - model.pm_deg at low
        - slow
        - 60.85
        - 60.85
        - 1.463
        - yes
      * - model.bw_mhz at high
        - slow
        - 0.982
        - 0.982
        - row unmet, must not fall
        - yes
      * - model.pm_deg at high
        - slow
        - 55.67
        - 55.67
        - 0.168
        - yes
      * - model Kvco (MHz/V) at lock
        - slow
        - 112
        - 112.0
        - 1%, 1.12
        - yes
      * - model Kvco (MHz/V) at low
        - slow
        - 138.3
        - 138.3
        - 1%, 1.38
        - yes
      * - model Kvco (MHz/V) at high
        - slow
        - 26.8
        - 26.8
        - 1%, 0.27
        - yes
      * - model.spur_dbc
        - slow
        - -69.11
        - -69.48
        - 6.777
        - yes
      * - model.coldstart_us
        - slow
        - 17.31
        - 17.36
        - 0.673
        - yes
      * - model.rj_ps
        - slow
        - 0.6116
        - 0.6108
        - 0.222
        - yes
      * - model.bw_mhz at lock
        - fast
        - 5.533
        - 5.533
        - 0.117
        - yes
      * - model.pm_deg at lock
        - fast
        - 60.47
        - 60.47
        - 1.367
        - yes
      * - model.bw_mhz at low
        - fast
        - 5.226
        - 5.226
        - 0.194
        - yes
      * - model.pm_deg at low
        - fast
        - 60.95
        - 60.95
        - 1.488
        - yes
      * - model.bw_mhz at high
        - fast
        - 5.335
        - 5.335
        - 0.166
        - yes
      * - model.pm_deg at high
        - fast
        - 60.79
        - 60.79
        - 1.447
        - yes
      * - model Kvco (MHz/V) at lock
        - fast
        - 155
        - 155.0
        - 1%, 1.55
        - yes
      * - model Kvco (MHz/V) at low
        - fast
        - 145.9
        - 145.9
        - 1%, 1.46
        - yes
      * - model Kvco (MHz/V) at high
        - fast
        - 149.1
        - 149.1
        - 1%, 1.49
        - yes
      * - model.spur_dbc
        - fast
        - -68.16
        - -67.09
        - 6.540
        - yes
      * - model.coldstart_us
        - fast
        - 17.26
        - 17.33
        - 0.685
        - yes
      * - model.rj_ps
        - fast
        - 0.4798
        - 0.4797
        - 0.255
        - yes
      * - gain.bw_mhz at lock
        - tt
        - 4.748
        - 4.748
        - 0.313
        - yes
      * - gain.pm_deg at lock
        - tt
        - 61.33
        - 61.33
        - 1.582
        - yes
      * - gain.bw_mhz at low
        - tt
        - 5.108
        - 5.108
        - 0.223
        - yes
      * - gain.pm_deg at low
        - tt
        - 60.46
        - 60.46
        - 1.365
        - yes
      * - gain.bw_mhz at high
        - tt
        - 4.291
        - 4.291
        - 0.323
        - yes
      * - gain.pm_deg at high
        - tt
        - 62.29
        - 62.29
        - 1.822
        - yes
      * - gain Kvco (MHz/V) at lock
        - tt
        - 141.2
        - 141.2
        - 1%, 1.41
        - yes
      * - gain Kvco (MHz/V) at low
        - tt
        - 152.6
        - 152.6
        - 1%, 1.53
        - yes
      * - gain Kvco (MHz/V) at high
        - tt
        - 126.8
        - 126.8
        - 1%, 1.27
        - yes
      * - gain.bw_mhz at lock
        - slow
        - 3.556
        - 3.556
        - 0.139
        - yes
      * - gain.pm_deg at lock
        - slow
        - 63.14
        - 63.14
        - 2.035
        - yes
      * - gain.bw_mhz at low
        - slow
        - 4.333
        - 4.333
        - 0.333
        - yes
      * - gain.pm_deg at low
        - slow
        - 60.85
        - 60.85
        - 1.463
        - yes
      * - gain.bw_mhz at high
        - slow
        - 0.982
        - 0.982
        - row unmet, must not fall
        - yes
      * - gain.pm_deg at high
        - slow
        - 55.67
        - 55.67
        - 0.168
        - yes
      * - gain Kvco (MHz/V) at lock
        - slow
        - 112
        - 112.0
        - 1%, 1.12
        - yes
      * - gain Kvco (MHz/V) at low
        - slow
        - 138.3
        - 138.3
        - 1%, 1.38
        - yes
      * - gain Kvco (MHz/V) at high
        - slow
        - 26.8
        - 26.8
        - 1%, 0.27
        - yes
      * - gain.bw_mhz at lock
        - fast
        - 5.533
        - 5.533
        - 0.117
        - yes
      * - gain.pm_deg at lock
        - fast
        - 60.47
        - 60.47
        - 1.367
        - yes
      * - gain.bw_mhz at low
        - fast
        - 5.226
        - 5.226
        - 0.194
        - yes
      * - gain.pm_deg at low
        - fast
        - 60.95
        - 60.95
        - 1.488
        - yes
      * - gain.bw_mhz at high
        - fast
        - 5.335
        - 5.335
        - 0.166
        - yes
      * - gain.pm_deg at high
        - fast
        - 60.79
        - 60.79
        - 1.447
        - yes
      * - gain Kvco (MHz/V) at lock
        - fast
        - 155
        - 155.0
        - 1%, 1.55
        - yes
      * - gain Kvco (MHz/V) at low
        - fast
        - 145.9
        - 145.9
        - 1%, 1.46
        - yes
      * - gain Kvco (MHz/V) at high
        - fast
        - 149.1
        - 149.1
        - 1%, 1.49
        - yes

   The fitted parameters in each ``fit.txt`` were compared value by value with those of commit c7379ae at every corner. The largest relative change of each parameter that moved by more than 1e-6 is given below, and every other parameter is equal to within 1e-6.

   .. list-table::
      :header-rows: 1

      * - parameter
        - tt
        - slow
        - fast
      * - up_delay
        - 0.00477%
        - 0.00616%
        - 0.000934%
      * - dn_delay
        - 6.95e-05%
        - 0.000303%
        - 0.000687%
      * - overlap
        - 0.00509%
        - 0.00582%
        - 0.00123%
      * - below
        - 2.81%
        - 3.6%
        - 13.8%
      * - above
        - 2.39%
        - 2.43%
        - 17.3%
      * - below_outside
        - 0.0809%
        - 0.0798%
        - 0.0975%
      * - above_outside
        - 0.0501%
        - 0.084%
        - 0.0511%
      * - up_gain
        - 0.159%
        - 0.0393%
        - 0.569%
      * - dn_gain
        - 0.0522%
        - 0.0304%
        - 0.11%

   The neighbouring bands' cubics (below and above) now share the locked band's slope and curvature terms, which move by up to 17% at fast, where the curvature term is small. Their capacitance at vmid moves by at most 0.04%. The reference spur moves most of the figures, by 1.07 dB at fast, because the static offset read from the four-cycle charge deck moves by 0.1 to 0.2 ps and the vctrl ripple deck runs fb at that offset (ripple at fref 0.630 mV before and 0.713 mV now at fast).

   Bench loop was not run on commit a5849b9. It calls the same tuning, pump and transfer procedures, so its fits change as those of bench model do, and its neighbouring bands and points beyond the control range feed no figure of it (see Run time). Its figures at slow and fast, which come from a settling run of the fitted model, were not compared.

Time of each bench run
   Each bench run's own time note (CPU-seconds in seconds of wall time). The old figures are from the signoff run of commit c7379ae, under the load of a whole signoff run. The new ones are from ``signoff sim`` on commit a5849b9 at a load of 7 to 11 from other work on the machine.

   .. list-table::
      :header-rows: 1

      * - bench run
        - commit c7379ae
        - commit a5849b9
      * - model at tt
        - 1158 in 1698
        - 661 in 619
      * - model at slow
        - 1101 in 1650
        - 681 in 622
      * - model at fast
        - 1321 in 1710
        - 755 in 708
      * - gain at tt
        - 138 in 139
        - 128 in 128
      * - gain at slow
        - 116 in 118
        - 125 in 124
      * - gain at fast
        - 159 in 161
        - 164 in 163

   Bench model took 2097 CPU-seconds over its three corners against 3580 in the signoff run of commit c7379ae, so the aim of about 1800 is not met in these runs. Bench gain took 417 CPU-seconds against 413 and the aim of 400. Its only change is the four-cycle charge deck, and its other runs (band search, the locked band's tuning points, pump currents and divider delay) are those of bench model, whose unchanged decks ran slower here. The time-outs in ``signoff/tinmere.toml`` are 50 minutes for bench model and 15 minutes for bench gain, about four and five times their longest wall time here.

Run time of bench loop
----------------------

Coarser step for the whole-loop runs
   Every transistor run of bench loop runs at a 5 ps maximum step, which binds almost everywhere (238368 points in the 1183 ns lock run at tt). Slices of the first 80 ns of the lock deck of the signoff run of commit c7379ae at tt (preset released at 27 ns), run in plain ngspice under the start-up file that signoff writes and timed by ``rusage``, show where the time goes. Device evaluation takes about three quarters of the analysis time, at 3.7 Newton iterations a time point. The feedback edge at 75.6 ns and vctrl at 80 ns are given as the change from the 5 ps slice.

   .. list-table::
      :header-rows: 1

      * - slice
        - time points
        - Newton iterations
        - feedback edge (ps)
        - vctrl (mV)
      * - 5 ps, as the bench
        - 16128
        - 59976
        - 0
        - 0
      * - 5 ps, reltol 2e-3
        - 16128
        - 57795
        - 0.00
        - +0.01
      * - 5 ps, device bypass
        - 16128
        - 60040
        - −10.87
        - −1.68
      * - 6.25 ps
        - 12928
        - 51368
        - +21.65
        - +18.22
      * - 7.5 ps
        - 10789
        - 43984
        - +49.38
        - +42.05
      * - 8 ps
        - 10127
        - 41738
        - +62.70
        - +56.60

   A looser reltol saves 4% of the iterations. Device bypass cut the device load time from 104 to 71 s with the same iterations, and a larger step cuts the points but not the iterations in proportion. Every larger step moves the loop's operating point, because trap's frequency error grows with the square of the step. The oscillator deck of the check run at tt (band 7, vctrl held at 1.05 V, 24 ns) reads 4002.19 MHz at 5 ps (the bench's own check read 4.0022 GHz), 4002.72 MHz at 5 ps with bypass and 3986.75 MHz at 10 ps, 15.4 MHz (0.39%) slower. At 6.25 ps the same deck stopped at 10.9 ns (11.6 ns with bypass) and at 7.5 ps at 8.6 ps, each on a time step too small at tank_p after the kit varactor's cosh left its range.

   In bench loop at tt with the closed-loop runs at 10 ps (signoff sim on commit c3897f0, run folder ``/work/runs/s3/loop/tt10``), the lock and aligned runs stopped the same way at 27.13 ns, just after the release, and the unstepped short run at 56.2 ns. At 6.25 ps with device bypass (commit 22a7e45, ``/work/runs/s3/loop/tt625``) the lock run ran through with 191091 points in 38 minutes of wall time beside other runs, but it settled at vctrl 1.202 V against 1.050 V, with an offset of 21 ps against 14.0 ps that still wandered. The bench's settling check failed on it (the mean of the last 12 cycles moved −2.98 ps from the 12 before, measured afterwards with the bench's own code on its data). That bench was stopped in its fits. With bypass the 24 ns oscillator deck moved only 0.5 MHz and the 80 ns slice 1.7 mV, so the shift builds up in the locked loop over the run. Its cause was not examined further.

   The whole-loop, short, preset and settling runs therefore stay at 5 ps with the default options (commit 939810f). No option tried brings the lock run near 1200 CPU-seconds without moving its operating point, so bench loop at tt keeps its serial path of about 2000 CPU-seconds for the lock run.

Locked band alone in the fits of bench loop
   Bench loop fitted the neighbouring bands as bench model does, nine oscillator points each, although its settling and model runs hold the band pins at the locked code. The oscillator model reads a neighbour's curve only for another code, so bench loop now runs the locked band alone with its points beyond the control range, and fills the neighbours' entries of the model card with the locked band's curve (commit ad877c7). Bench model still fits all three bands. In every run of bench loop on commit 939810f, every value of ``fit.txt`` other than ``below``, ``above``, ``below_outside`` and ``above_outside`` equals that of the signoff run of commit c7379ae to the last written digit at every corner. The points beyond the control range stay, because the fitted band's own entries beyond it are measured and cost one run. In the signoff run of c7379ae vctrl stayed between 0.476 and 1.135 V in every settling and model run of bench loop, within the cubic's 0.4 to 1.4 V.

Step answer over 24 cycles
   The aligned run and the settling run without the step ran 40 reference cycles past the step, and the lock run's step answer was read over them. The model's times to a half and a fifth of the step fall within 38 ns (five cycles) at every corner, and the model needs 20 edges, so the answer is now read over 24 cycles and the aligned runs end 16 cycles sooner (commit 070aaff). The lock run is unchanged.

Comparison at every corner
   Every figure of bench loop on commit 939810f (``signoff sim`` at each corner, run folders ``/work/runs/s3/loop/CORNER_5ps``) against the signoff run of commit c7379ae. The quarter of the margin is a quarter of the distance of the figure of c7379ae from its limit. power_mw comes from the whole run at tt alone.

   .. list-table::
      :header-rows: 1

      * - figure
        - corner
        - c7379ae
        - 939810f
        - quarter of the margin
        - accepted
      * - lock_error_ps
        - tt
        - 14.41
        - 14.41
        - 33.90
        - yes
      * - lock_wander_ps
        - tt
        - 0.41
        - 0.41
        - 2.40
        - yes
      * - power_mw
        - tt
        - 21.916
        - 21.916
        - 3.521
        - yes
      * - subref_spur_dbc
        - tt
        - −66.59
        - −66.59
        - 6.15
        - yes
      * - model_error_pct
        - tt
        - 10.75
        - 10.75
        - 2.31
        - yes
      * - short_miscounts
        - tt
        - 0
        - 0
        - 0
        - yes
      * - short_wrong_sign
        - tt
        - 0
        - 0
        - 0
        - yes
      * - lock_error_ps
        - slow
        - 43.22
        - 43.22
        - 26.70
        - yes
      * - lock_wander_ps
        - slow
        - 0.67
        - 0.67
        - 2.33
        - yes
      * - subref_spur_dbc
        - slow
        - −71.34
        - −71.34
        - 7.34
        - yes
      * - model_error_pct
        - slow
        - 13.68
        - 13.68
        - 1.58
        - yes
      * - short_miscounts
        - slow
        - 0
        - 0
        - 0
        - yes
      * - short_wrong_sign
        - slow
        - 0
        - 0
        - 0
        - yes
      * - lock_error_ps
        - fast
        - 13.53
        - 13.53
        - 34.12
        - yes
      * - lock_wander_ps
        - fast
        - 0.00
        - 0.00
        - 2.50
        - yes
      * - subref_spur_dbc
        - fast
        - −115.46
        - −115.46
        - 18.37
        - yes
      * - model_error_pct
        - fast
        - 12.39
        - 12.39
        - 1.90
        - yes
      * - short_miscounts
        - fast
        - 0
        - 0
        - 0
        - yes
      * - short_wrong_sign
        - fast
        - 0
        - 0
        - 0
        - yes

   Every other figure of the bench repeats too: at every corner the short runs give the same error and net charge in each of the ten cycles (at tt from 200.0 ps and 263.5 fC down to −22.7 ps and −52.3 fC), and lock_vctrl_v and lock_kvco_mhz_per_v read 1.0498 V and 141.9 MHz/V at tt, 0.9016 V and 112.0 MHz/V at slow and 0.8414 V and 155.0 MHz/V at fast, as before.

   Each bench run's CPU and wall time (seconds) from the bench's own time note. The runs of 939810f shared the machine with other work, with at most three ngspice runs at once over the three corners, so their lock and settling runs waited for one another and their wall times do not compare with those of a whole run.

   .. list-table::
      :header-rows: 1

      * - corner
        - signoff run of c7379ae, CPU and wall
        - 939810f, CPU and wall
      * - tt
        - 4126, 2677
        - 3531, 2728
      * - slow
        - 1905, 1416
        - 1659, 2730
      * - fast
        - 2189, 1604
        - 1936, 2913

   Bench loop took 7126 CPU-seconds over its corners against 8220, still over the aim of about 4000. At tt the lock run is unchanged, so the bench's serial path in a whole run stays near the 2665 s that it took in the signoff run of c7379ae, and its time-out stays at 150 minutes. The aligned run at tt now has 34 reference cycles in place of 50, and the fits about 20 oscillator points fewer at each corner.

Settling runs at a 10 ps step, not yet taken
   The settling runs at slow and fast carry no transistor tank, so a coarser step was tried on them alone. Their lock and aligned decks from the runs of commit 939810f were rerun in plain ngspice at 10 ps (run folder ``/work/runs/s3/loop/settle10``) and measured afterwards with the bench's own code. The lock run took 284 CPU-seconds at slow and 320 at fast against 561 and 563 at 5 ps, with half the points.

   .. list-table::
      :header-rows: 1

      * - figure
        - corner
        - 5 ps
        - 10 ps
        - quarter of the margin
      * - lock_error_ps
        - slow
        - 43.22
        - 43.01
        - 26.70
      * - lock_wander_ps
        - slow
        - 0.67
        - 0.67
        - 2.33
      * - subref_spur_dbc
        - slow
        - −71.34
        - −68.63
        - 7.34
      * - lock_error_ps
        - fast
        - 13.53
        - 13.43
        - 34.12
      * - lock_wander_ps
        - fast
        - 0.00
        - 0.00
        - 2.50
      * - subref_spur_dbc
        - fast
        - −115.46
        - −113.80
        - 18.37

   The settling run's times to a half and a fifth of the step moved from 20.61 and 32.92 ns to 20.64 and 32.96 ns at slow and from 19.07 and 32.62 ns to 19.07 and 32.63 ns at fast, and the offsets at the step by at most 0.4 ps. The model runs were not made on them, so model_error_pct at 10 ps is not measured, and the bench keeps 5 ps until a run of bench loop at slow and fast gives every figure.

Half-rate release of the feedback edge
--------------------------------------

Spread from the clock delay at the tank rate
   Samples 3 and 11 of bench paths at slow (signoff run of commit c7379ae) were rerun in plain ngspice with the stage outputs written. Under the signoff start-up file the decks repeat that run's figures to the last digit. In sample 11 the feedback path moved 0.049 ps/mV less than in sample 3. There clk_tank's falling edge moved 0.126 ps/mV and its rising edge 0.080 ps/mV, against 0.106 and 0.103 in sample 3, so the mismatch in div_input made clk_tank's duty cycle follow vdd. The ten-stage clock delay, whose nodes do not settle within a tank half period at slow, turned that duty change into a delay change that grew from stage to stage, and clock_late's rising and falling edges ended 0.095 ps/mV apart. The reference path carries one edge a period and showed none of this.

Release on the half-rate clock
   On commit af37b63 the edge latch was clocked by clk_half_b instead of clk_tank. The counter's edge is resynced on clk_half, so the resynced data and the release shared one clock, and the clock delay fell from ten stages to four, running at half the tank rate. The timed edge passed the prescaler's clock-to-outb edge in place of six stages. ref_input ended in a copy of that prescaler stage (qb discharged on every reference edge and restored while the reference is low), whose output clocked the reference path's edge latch, with ref_tank as its data. Other changes came with it:

   * The enable latch's nmos side was clocked by clock_late_b. Clocked by the first inverted stage, it shut before a rising count could pass at slow, and fb_clk came one half-rate period late.
   * The resync's output nor (series pmos 4 and 8 um), its half-rate pull-down stack (2 um) and the enable latch's nmos stack (3 um) were widened. With the narrower devices the enable settled only 60 ps before the gate at slow, and the match there moved by 0.016 ps/mV with it. Widened, the enable settled 134 ps before the gate at slow.
   * outb of the prescaler and of its copy went from 0.65/1.3 to 1/2 um. With the narrow outb the match at slow read +0.021 ps/mV, and 1 fF more on the copy's output moved the reference path by 0.008 ps/mV at tt.
   * The set pull-up (3 um), the set stack (1.5 um), the predriver (2/4 um) and the driver (3/6 um) were widened on regular devices, which took about 0.025 ps/mV off each path at slow.
   * The prescaler's start-up phase follows the operating point, and with the half-rate release the feedback edge then came 281 ps ahead of the reference edge at slow. Bench paths set qb low and x high at the start (``.ic``) on that commit.

   .. list-table::
      :header-rows: 1

      * - Bench paths (ps/mV)
        - tt, c7379ae
        - tt, half-rate
        - slow, c7379ae
        - slow, half-rate
        - fast, c7379ae
        - fast, half-rate
      * - feedback path
        - -0.4928
        - -0.4229
        - -0.5926
        - -0.5476
        - -0.3578
        - -0.3143
      * - reference path
        - -0.4692
        - -0.4168
        - -0.6136
        - -0.5535
        - -0.3295
        - -0.2925
      * - feedback less reference
        - -0.0237
        - -0.0061
        - +0.0210
        - +0.0059
        - -0.0282
        - -0.0218
      * - 20 samples, mean and sigma
        - -0.0233, 0.0068
        - -0.0081, 0.0057
        - +0.0236, 0.0140
        - +0.0025, 0.0078
        -
        -
      * - mean less and plus three sigma
        - -0.0438, -0.0028
        - -0.0251, +0.0091
        - -0.0184, +0.0657
        - -0.0209, +0.0260
        -
        -
      * - feedback path, mean and sigma
        - -0.4927, 0.0053
        - -0.4232, 0.0037
        - -0.5901, 0.0123
        - -0.5480, 0.0070
        -
        -
      * - reference path, mean and sigma
        - -0.4694, 0.0031
        - -0.4152, 0.0043
        - -0.6137, 0.0046
        - -0.5505, 0.0059
        -
        -
      * - bench dj, fb_pp_ps (ps)
        - 1.047
        - 0.402
        - 1.653
        - 0.455
        - 1.145
        - 0.832
      * - bench dj, dj_pp_ps (ps)
        - 1.158
        - 1.253
        - 0.716
        - 0.689
        - 0.574
        - 1.145

   The c7379ae columns are from that commit's signoff run. The half-rate columns come from ``signoff sim`` on commit 1296458 (bench paths with 3 ps steps to 41 ns, ``--samples 20 -j 2`` at tt and slow, ``--samples 0`` at fast, run folders p-tt, p-slow and p-fast in the project's run area) and bench dj on the same commit (dj-tt, dj-slow and dj-fast). Rows path_match, path_match_mismatch and path_match_mismatch_slow were met, and each path moved 0.04 to 0.07 ps/mV less at every corner.

Falling edges wandered at fast
   Bench vco at fast on commit 1296458 counted 8 sweep points wrong (bands 5 to 9, 4.06 to 4.28 GHz). Every rising edge of the divided output came within 0.05 tank periods of 32 after the last, but the falling edges came 30.97 to 32.97 tank periods apart there, and the bench counts both edges. In the half-rate release the output clears when the enable falls, and the resynced count's falling edge is not tied to a tank edge as it is through the tank-rate latch. At slow bench vco counted none wrong. The oscillator deck of bench ripple at fast (band 8, vctrl 0.945 V) ran through on that commit in plain ngspice under the signoff start-up file. dj_pp_ps at fast rose from 0.574 to 1.145 ps, within the 3 ps of supply_jitter, and its cause was not traced.

   The divider and reference path are back on the cells of commit c7379ae (commit d721579), and path_match_mismatch_slow stays open. A release on the half-rate clock needs an output that also clears on a clock edge, in both paths, before it can be taken up again.

Bench paths shortened
   A shorter bench paths was tried, stepping at most 3 ps instead of 2 ps and ending at 41 ns instead of 42 ns, where its last window ends. The settle before the step cannot lose a reference period, because in the signoff run of commit c7379ae the first feedback and reference edges differ from the later ones by up to 0.07 ps, more than the 0.05 ps that the bench allows within a window. At 4 ps steps the transient stopped at 11.69 ns on a time step too small at vhold.

   The shorter bench was run with ``signoff sim`` on commit 27a1868, whose cells are those of commit c7379ae (run folders q-tt and q-slow in the project's run area, and at fast a plain ngspice run of the same deck under the signoff start-up file). The longer figures are those of the signoff run of commit c7379ae. The samples use the same seeds, and no sample's figure moved by more than 0.00073 ps/mV.

   .. list-table::
      :header-rows: 1

      * - Bench paths (ps/mV)
        - longer run
        - shorter run
        - a quarter of the row's margin
      * - tt, feedback path
        - -0.49284
        - -0.49223
        - 
      * - tt, reference path
        - -0.46915
        - -0.46913
        - 
      * - tt, feedback less reference
        - -0.02368
        - -0.02309
        - 0.0053
      * - slow, feedback path
        - -0.59259
        - -0.59229
        - 
      * - slow, reference path
        - -0.61360
        - -0.61335
        - 
      * - slow, feedback less reference
        - +0.02102
        - +0.02107
        - 0.0060
      * - fast, feedback path
        - -0.35776
        - -0.35817
        - 
      * - fast, reference path
        - -0.32952
        - -0.32977
        - 
      * - fast, feedback less reference
        - -0.02824
        - -0.02840
        - 0.0042
      * - tt, 20 samples, mean
        - -0.02329
        - -0.02334
        - 
      * - tt, 20 samples, sigma
        - 0.00683
        - 0.00701
        - 
      * - tt, mean less and plus three sigma
        - -0.04377, -0.00281
        - -0.04438, -0.00230
        - 0.0003
      * - slow, 20 samples, mean
        - +0.02362
        - +0.02365
        - 
      * - slow, 20 samples, sigma
        - 0.01401
        - 0.01396
        - 
      * - slow, mean less and plus three sigma
        - -0.01843, +0.06566
        - -0.01823, +0.06552
        - row missed by 0.0207

   The shorter runs took 971 CPU-seconds in 511 s of wall time for the 21 runs at slow and 1034 CPU-seconds in 540 s for the 21 at tt, and 51 CPU-seconds at fast, about 2060 CPU-seconds for the 43 runs under a load of 14 to 22 on 8 cores (the time notes of ``/usr/bin/time``). Single runs in plain ngspice on the cells of commit af37b63 took 48 and 44 CPU-seconds at tt and slow with the shorter settings and 71 and 82 with the longer ones. At tt the statistic moved by 0.0006 ps/mV, more than a quarter of that row's 0.0012 ps/mV margin, so the shorter bench was not kept and bench paths is unchanged (commit 13577b3).

Whole signoff run of commit e0cf139
   The signoff run in ``.ci/run`` on a clean clone of commit e0cf139, which carries the shorter runs of benches dj, ripple, vco, pfdcp, model, gain and loop above on the cells of commit c7379ae, took 2768 s: 2435 s for the rows and 328 s for the faults. Each bench's own time note gives its CPU and wall time (seconds). Benches vco, pfdcp and paths are plain decks with no time note, so the span of each run folder's files is given for them, which bounds their CPU time from above.

   .. list-table::
      :header-rows: 1

      * - Bench
        - tt
        - slow
        - fast
      * - loop
        - 3398 in 2326
        - 1574 in 1288
        - 1841 in 1417
      * - model
        - 762 in 1128
        - 736 in 1081
        - 848 in 1375
      * - gain
        - 119 in 121
        - 110 in 111
        - 143 in 144
      * - dj
        - 655 in 1018
        - 616 in 993
        - 849 in 1508
      * - ripple
        - 776 in 463
        - 734 in 458
        - 824 in 541
      * - bias
        - 6 in 4
        - 6 in 4
        - 12 in 8
      * - vco, file span
        - 217
        - 165
        - 256
      * - pfdcp and paths, file spans
        - 893 for pfdcp's 23 runs, 3226 for paths' 43 runs
        -
        -

   The project's own benches took 14009 CPU-seconds (233 CPU-minutes), against 18290 in the run of commit c7379ae, and the deck benches up to about 4760 more, so the rows took up to about 315 CPU-minutes against the 250 aimed at. The lock run of bench loop at tt started 2 minutes into the run and took 2200 s of wall time, and the rows ended 2 minutes after it, when bench gain, the last to start, ended. The run is therefore over the 40 minutes aimed at by the lock run alone, whatever the other benches cost. Every figure of the run equals that of commit c7379ae or lies within a quarter of its row's margin of it. The benches' own comparisons above cover each change alone. This run covers them together, and model_agreement, the one figure that moved from the merge of the fits of benches model and loop, reads 10.77, 13.69 and 12.44% against 10.75, 13.68 and 12.39%, within 2.31, 1.58 and 1.90.

Half-rate release with a clocked clear
--------------------------------------

Why the falling edge wandered
   Bench vco's deck was run in plain ngspice at fast on the cells of commit af37b63, with the divider's inner nodes written. The resync's output (synced) falls one stage later than it rises, because its falling edge passes the TSPC stage's precharged node before the output stage. At fast it fell 114 ps after clk_half rose and rose 55 ps after, and at tt the same runs gave 137 and 90 ps. The edge latch is open while clk_half is high, so a falling count had 145 to 190 ps at fast before the latch shut. Its two 3 um pull-up devices in series took latched only to 0.63 to 1.23 V in that time in every band, and latched and enable then sat near mid-rail until the latch opened again one tank period later. The output cleared when enable fell, so the falling edge came in the first or the second open phase depending on how far latched had risen, and that moved from band to band. The rising count passes the latch's pull-down and settled 156 to 201 ps before the gate at fast, so the rising edges held.

First clear, on the rising clock edge
   The first clear tried was timed by clock_late's rising edge, the same edge that sets the output, from latched. With the latch's pull-up doubled it counted every point right at fast, but at tt latched still hung at 0.9 to 1.5 V when the latch shut in the upper bands, and bench vco counted 8 points wrong at tt and 3 at slow (uncommitted cells, run folders vco-tt and vco-slow in the project's run area). The reference path's clock rises only while the reference is high, so that clear never fired there, and bench paths found no rising edges at the phase detector's reference input. The half-cycle path from clk_half's rising edge to the latch shutting cannot be closed for the falling count at tt and slow, so the clear was moved to the other clock phase.

Clear on the falling clock edge
   The edge latch now contains a second clocked inverter (Mpm1, Mpm2, Mnm1, Mnm2) that samples the data while the clock is high and holds the sample (sampled) while the clock is low. A nand of sampled and clock_late_b drives the clear side (qb) in place of enable, so the clear starts three stages after the clock's falling edge when the data was low as the high phase ended. The set side and the first latch are those of commit af37b63.

   In the divider the count is launched on clk_half's rising edge, which is the clock's falling edge, and settles within the low phase, so it is sampled a whole half-rate period after it moved. The output then falls one half-rate period after the edge that launched the falling count, 32 tank periods after its last falling edge. In the reference path the clock falls only after the reference has fallen, so the sample is low and the output clears as before. The set and the clear do not act together, because clock_late and clock_late_b are complements. The sample must shut before synced moves after the clock's falling edge. Its pull-up, which passes a falling count, shuts one stage after that edge, while synced fell 114 ps after clk_half's rising edge at fast and 137 ps after it at tt, so the falling count has about 90 ps of hold margin at fast. A rising count moves sooner (55 ps at fast) and can reach the sample's pull-down before it shuts two stages after the edge. That can only weaken a clear of an output that is already low, and the next high phase samples the count afresh.

   Bench paths sets the prescaler's phase at the start again (``.ic``), as on commit 96d922f, because the half-rate release needs it.

Results
   All figures are from ``signoff sim`` on commit be81b9a, with run folders in the project's run area. Benches vco and paths are plain decks with no time note, so the span of each run folder's files is given as their wall time.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow
        - fast
      * - divider_miscounts (vco2-tt, vco2-slow, vco2-fast)
        - 0
        - 0
        - 0
      * - band floor and ceiling (GHz), least overlap (%)
        - 3.6077, 4.3841, 61.1
        - 3.4354, 4.1941, 39.2
        - 3.8058, 4.5755, 67.9
      * - feedback path (ps/mV, paths2-tt, paths2-slow, paths2-fast)
        - -0.42923
        - -0.55659
        - -0.31876
      * - reference path (ps/mV)
        - -0.42597
        - -0.56556
        - -0.29866
      * - feedback less reference (ps/mV)
        - -0.00326
        - +0.00896
        - -0.02010
      * - bench dj, dj_pp_ps (ps, dj2-tt, dj2-slow, dj2-fast)
        - 1.236
        - 0.700
        - 0.583
      * - bench dj, fb_pp_ps (ps)
        - 0.323
        - 0.452
        - 0.783
      * - 20 samples, feedback less reference, mean and sigma (ps/mV, paths2-slow20)
        -
        - +0.00865, 0.00938
        -
      * - mean less and plus three sigma (ps/mV)
        -
        - -0.01951, +0.03680
        -

   The band rows repeat those of the signoff run of commit c7379ae to the last digit. Bench vco took 229, 226 and 252 s at tt, slow and fast, and bench paths 65, 81 and 87 s. Bench dj took 808, 860 and 821 CPU-seconds in 483, 499 and 510 s of wall time at tt, slow and fast. The 20 samples and the nominal run at slow took 1913 CPU-seconds in 1926 s of wall time on one core (``-j 1``, the time note of ``/usr/bin/time``). The samples ranged from -0.01208 to +0.01996 ps/mV, so row path_match_mismatch_slow is met with 0.0082 ps/mV to spare. On commit af37b63 bench dj gave dj_pp_ps 1.253, 0.689 and 1.145 ps and fb_pp_ps 0.402, 0.455 and 0.832 ps at tt, slow and fast (see Half-rate release of the feedback edge).

Supply jitter at fast
   On commit af37b63 bench dj at fast (band 11) gave dj_pp_ps 1.145 ps against 0.574 ps before, and on commit be81b9a it gives 0.583 ps. The two runs' written waveforms were compared. In the af37b63 run the feedback output's falling edge moved by 0.11 tank periods (about 28 ps) peak-to-peak between the quiet and the rippled run, because it followed the half-settled latch. The output shift then held a 10 MHz tone of 0.514 ps and 0.26 ps peak-to-peak that neither the tone nor a straight line explains. On commit be81b9a the falling edge moves 0.015 tank periods, and the output shift holds a tone of 0.239 ps with 0.017 ps left over. The switching current of the output driver at a supply-dependent time is taken as the cause. No run was made that isolates it.

Other checks
   The first oscillator run of bench ripple at fast (band 8, vctrl 0.945 V), which once failed on a change of the edge latch, was rerun in plain ngspice under the signoff start-up file with these cells in the signoff run's deck. Its operating point was reached by source stepping, as in that run, and it ran through its 10 ns at 4.1374 GHz (4.1364 GHz in the signoff run of commit c7379ae). Bench pfdcp was not run, because its deck does not hold the reference path and the load on the phase detector's inputs is unchanged. Benches loop, model, gain, ripple and bias were not run on these cells.

Settling runs of bench loop at 10 ps
------------------------------------

Step of the settling runs
   The preset, lock and aligned decks of the settling run at slow and fast now step at most 10 ps (``settling::step``, commit 0db06b0), and every transistor run of bench loop keeps 5 ps. In these decks the oscillator and divider are the fitted model and the varactor's tank is held at vdd by the coil, so the model's phase sets the step. The model was checked in the settling run's oscillator model, divider line and squarer alone, with vctrl held at the lock_vctrl of the signoff run of commit e0cf139 and that run's model card (equal to that of the runs below), for 400 ns in plain ngspice (run folder ``/work/runs/s3/loop4/held``). The frequency is read from the rising edges from 40 ns on, times 32.

   .. list-table::
      :header-rows: 1

      * - corner
        - vctrl (V)
        - oscillator at 5 ps (MHz)
        - oscillator at 10 ps (MHz)
        - largest fb_clk edge shift (ps)
      * - slow
        - 0.9016
        - 4000.0251
        - 4000.0251
        - 0.042
      * - fast
        - 0.8414
        - 3999.9936
        - 3999.9936
        - 0.047

   The model's phase crosses at the same times at both steps to within 0.0001 ps. The fb_clk edge shift is the largest difference over the 49 squared edges of the run and comes from the interpolation of the squared edge, not from the phase.

Comparison at slow and fast
   Bench loop was run with ``signoff sim`` on commit 0db06b0 at slow and fast (run folders ``/work/runs/s3/loop4/slow`` and ``/work/runs/s3/loop4/fast``), against the signoff run of commit e0cf139. The quarter of the margin is a quarter of the distance of the e0cf139 figure from its limit.

   .. list-table::
      :header-rows: 1

      * - figure
        - corner
        - e0cf139
        - 0db06b0
        - quarter of the margin
        - accepted
      * - lock_error_ps
        - slow
        - 43.22
        - 43.01
        - 26.70
        - yes
      * - lock_wander_ps
        - slow
        - 0.67
        - 0.67
        - 2.33
        - yes
      * - subref_spur_dbc
        - slow
        - −71.34
        - −68.62
        - 7.34
        - yes
      * - model_error_pct
        - slow
        - 13.69
        - 13.49
        - 1.58
        - yes
      * - short_miscounts
        - slow
        - 0
        - 0
        - 0
        - yes
      * - short_wrong_sign
        - slow
        - 0
        - 0
        - 0
        - yes
      * - lock_error_ps
        - fast
        - 13.53
        - 13.43
        - 34.12
        - yes
      * - lock_wander_ps
        - fast
        - 0.00
        - 0.00
        - 2.50
        - yes
      * - subref_spur_dbc
        - fast
        - −115.46
        - −113.73
        - 18.37
        - yes
      * - model_error_pct
        - fast
        - 12.44
        - 12.44
        - 1.89
        - yes
      * - short_miscounts
        - fast
        - 0
        - 0
        - 0
        - yes
      * - short_wrong_sign
        - fast
        - 0
        - 0
        - 0
        - yes

   The release plan, lock_band, lock_vctrl_v, lock_settle_ns and lock_kvco_mhz_per_v are unchanged at both corners (0.9016 V, 544.4 ns and 112.0 MHz/V at slow, 0.8414 V, 136.3 ns and 155.0 MHz/V at fast), as are the short runs, which stay at 5 ps. ref_spur_dbc reads −71.68 and −92.25 dBc against −71.74 and −93.58. The settling run's times to a half and a fifth of the step read 20.6 and 33.0 ns at slow against 20.6 and 32.9 ns, and 19.1 and 32.6 ns at fast as before. The model starts from vctrl 0.8959 and 0.8471 V against 0.8965 and 0.8474 V.

   CPU and wall time (seconds) from the bench's own time notes, and the wall time of the settling runs side by side. The two runs of 0db06b0 ran at the same time beside other work, with at most three of their ngspice runs at once, so their wall times do not compare with those of a whole run.

   .. list-table::
      :header-rows: 1

      * - corner
        - e0cf139, CPU and wall
        - 0db06b0, CPU and wall
        - settling runs, e0cf139 and 0db06b0
      * - slow
        - 1574, 1288
        - 1303, 1060
        - 731, 377
      * - fast
        - 1841, 1417
        - 1438, 1052
        - 719, 405

   Bench loop at slow and fast took 2741 CPU-seconds against 3415, and its figures at both corners lie within a quarter of each row's margin of those of commit e0cf139. The lock and aligned runs write 120654 and 29042 points at slow against 238641 and 57429.

Half-rate release in the whole loop
-----------------------------------

Divider delay of the model
   The model's divider delay was the divider input's delay plus the edge latch's, measured apart, because the counter only chose which tank edge released fb_clk. With the half-rate release the latch is clocked by the prescaler's clk_half_b, so bench model now also measures the prescaler from the rising clk_tank to the rising clk_half_b in the same oscillator run (``blocks::stage_delay``, commit 7557731). The noise budget's oscillator copy carries the edge latch on clk_half_b as its load. The delay fell from 564.8 to 503.3 ps at tt, from 705.4 to 628.5 ps at slow and from 450.3 to 403.0 ps at fast, because the latch's clock delay now has four stages where it had ten.

   .. list-table:: Divider delay (ps), bench gain on commit e0cf139 against bench model on commit 7557731
      :header-rows: 1

      * - corner
        - divider input
        - prescaler
        - edge latch
        - total, e0cf139
        - total, 7557731
      * - tt
        - 124.3
        - 101.3
        - 277.6
        - 564.8
        - 503.3
      * - slow
        - 143.3
        - 128.8
        - 356.4
        - 705.4
        - 628.5
      * - fast
        - 101.1
        - 82.7
        - 219.1
        - 450.3
        - 403.0

Benches on commit 7557731
   Each bench was run with ``signoff sim`` at one corner on commit 7557731 (run folders ``/work/runs/s4/BENCH-CORNER``), all at once on 8 cores with a load of up to 34, so the wall times say little. Bench gain at fast ran past its 30 minutes at that load and was run again alone (``gain-fast2``). Benches vco and bias were not run again, because their cells are those of commit be81b9a (see Half-rate release with a clocked clear), and bench pfdcp was not run again, because its deck holds neither the divider nor the reference path.

   .. list-table::
      :header-rows: 1

      * - figure
        - e0cf139, tt / slow / fast
        - 7557731, tt / slow / fast
      * - ripple.dj_pp_ps (ps)
        - 1.256 / 2.092 / 1.437
        - 1.603 / 1.084 / 0.917
      * - dj.dj_pp_ps (ps)
        - 1.21 / 0.753 / 0.574
        - 1.287 / 0.736 / 0.584
      * - dj.fb_pp_ps (ps)
        - 1.04 / 1.632 / 1.144
        - 0.314 / 0.363 / 0.782
      * - gain, phase margin (deg)
        - 60.46 to 62.29 / 55.67 to 63.14 / 60.47 to 60.95
        - 60.58 to 62.39 / 55.70 to 63.24 / 60.57 to 61.04
      * - model, bandwidth (MHz)
        - 4.291 to 5.108 / 0.982 to 4.333 / 5.226 to 5.533
        - 4.291 to 5.108 / 0.982 to 4.333 / 5.226 to 5.533
      * - model, random jitter (ps)
        - 0.5382 / 0.6108 / 0.4797
        - 0.5377 / 0.6103 / 0.4793
      * - model, reference spur (dBc)
        - -66.81 / -69.48 / -67.09
        - -66.81 / -69.48 / -67.09
      * - model, cold start (us)
        - 17.32 / 17.36 / 17.33
        - 17.31 / 17.35 / 17.33
      * - loop at tt, lock error and wander (ps)
        - 14.41, 0.41
        - 14.23, 0.42
      * - loop at tt, supply power (mW)
        - 21.92
        - 20.50
      * - loop at tt, model against transistors (%)
        - 10.77
        - 10.94
      * - paths at tt, 20 samples, mean less and plus three sigma (ps/mV)
        - -0.04377 to -0.00281
        - -0.02083 to +0.01344

   The release at the half rate takes 1.4 mW less at tt, since the edge latch's clock delay toggles at 2 GHz. Bench ripple at tt rose from 1.256 to 1.603 ps, within the 1.95 ps that path mismatch at its own limit leaves, and at slow and fast it fell by 1.0 and 0.5 ps. The phase margin rose by about 0.1 degree at every corner with the shorter divider delay.

Split runs on commit 7557731
   Bench ripple with the pump's vdd on a quiet source (``make ripple-split QUIET=xpump``, run folders ``/work/runs/s4/split-CORNER``) against bench ripple as built:

   .. list-table:: Bench ripple, dj_pp_ps (ps)
      :header-rows: 1

      * - corner
        - as built
        - pump quiet
        - difference
      * - tt
        - 1.603
        - 0.902
        - 0.701
      * - slow
        - 1.084
        - 1.883
        - -0.799
      * - fast
        - 0.917
        - 0.814
        - 0.103

   At tt the pump's vdd still carries about 0.7 ps, against the 0.5 ps its share may take. At slow the quiet pump raises the figure, so there the split reads a balance with the tracking terms and not a share.

Whole run at tt counted shorter
   The whole transistor run at tt is the longest run of a signoff run. Its lock run of commit 7557731 (``/work/runs/s4/loop-tt``) was cut at fewer reference cycles and measured again by bench loop's own ``loop::measure_lock``. A transient is causal, so the first N cycles of the 144-cycle run are the run of N cycles.

   .. list-table:: Lock run at tt cut to N cycles
      :header-rows: 1

      * - cycles
        - lock error (ps)
        - wander (ps)
        - drift of the last 12 cycles (ps)
        - spur below the reference (dBc)
        - power (mW)
      * - 144
        - 14.227
        - 0.415
        - -0.396
        - -69.40
        - 20.495
      * - 136
        - 14.581
        - 0.581
        - -0.552
        - -65.88
        - 20.500
      * - 132
        - 14.809
        - 0.687
        - -0.654
        - -63.16
        - 20.502
      * - 128
        - 15.088
        - 0.821
        - -0.777
        - -61.05
        - 20.504
      * - 124
        - 15.397
        - 0.966
        - -0.911
        - -59.89
        - 20.507
      * - 120
        - not settled
        - 
        - -1.07
        - 
        - 

   The spur below the reference is read from the last 48 cycles and holds the end of the settling tail, so it moves most. A quarter of its margin at tt is 6.85 dB, which 132 cycles keep (6.24 dB) and 128 do not (8.35 dB). Every other figure moves far less than a quarter of its margin. The whole run at tt is therefore counted to 132 cycles (``loop::whole_cycles``, commit a7ea4bf), and the settling runs at slow and fast keep 144, because at slow the drift reached 0.99 ps at 128 cycles (see Run time of bench loop). The step answer is read over the 24 cycles after the step, so model_agreement does not move.

Settling run at fast on Sparse
   On commit 7557731 bench loop at fast stopped in its settling run at 228 ns on a time step too small, with the kit varactor's cosh out of range under KLU at the 10 ps step (``/work/runs/s4/loop-fast``). The same deck was run in plain ngspice under the signoff start-up file at 5 ps under KLU and at 10 ps under Sparse (``/work/runs/s4/settle-fast``). Both ran through, and the lock figures agree.

   .. list-table:: Settling run at fast, 144 cycles
      :header-rows: 1

      * - run
        - lock error (ps)
        - wander (ps)
        - spur below the reference (dBc)
        - power of the run's own supply (mW)
        - CPU-seconds
      * - 5 ps, KLU
        - 9.488
        - 0.000
        - -119.14
        - 6.411
        - 572
      * - 10 ps, Sparse
        - 9.342
        - 0.001
        - -114.47
        - 6.411
        - 382

   The settling decks now run under Sparse at 10 ps (commit a7ea4bf), as bench model's oscillator decks do for the same reason.

   Bench loop at slow and fast was run again with ``signoff sim`` on commit a7ea4bf (run folders ``/work/runs/s4/loop2-slow`` and ``loop2-fast``). At slow every figure equals that of the KLU run of commit 7557731 (``/work/runs/s4/loop-slow``) to the last digit.

   .. list-table:: Bench loop at slow and fast
      :header-rows: 1

      * - figure
        - e0cf139, slow / fast
        - a7ea4bf, slow / fast
      * - lock error (ps)
        - 43.22 / 13.53
        - 34.72 / 9.34
      * - lock wander (ps)
        - 0.67 / 0
        - 0.66 / 0
      * - spur below the reference (dBc)
        - -71.34 / -115.46
        - -71.91 / -114.47
      * - model against the settling run (%)
        - 13.69 / 12.44
        - 13.51 / 12.87
      * - miscounts and wrong-sign cycles, ten transistor cycles
        - 0 and 0 / 0 and 0
        - 0 and 0 / 0 and 0
      * - CPU-seconds of the bench
        - 1574 / 1841
        - 1188 / 1430

Bench paths shortened again
   Bench paths was run again stepping at most 3 ps and ending at 41 ns, where its last window ends (commit 10d46c4), now on the cells of the half-rate release, whose match has more margin at tt. It was run with ``signoff sim`` (run folders ``/work/runs/s4/paths5-tt``, ``paths5-slow`` and ``paths5-fast``) against the 2 ps runs on the same cells (``/work/runs/s4/paths-tt20`` on commit 7557731, and ``paths2-slow20`` and ``paths2-fast`` of commit be81b9a in the project's run area). The samples use the same seeds.

   .. list-table:: Bench paths, feedback less reference (ps/mV)
      :header-rows: 1

      * - figure
        - 2 ps to 42 ns
        - 3 ps to 41 ns
        - a quarter of the row's margin
      * - tt
        - -0.00326
        - -0.00328
        - 0.0104
      * - slow
        - +0.00896
        - +0.00841
        - 0.0090
      * - fast
        - -0.02010
        - -0.01969
        - 0.0062
      * - tt, 20 samples, mean less three sigma
        - -0.02083
        - -0.02096
        - 0.0060
      * - tt, 20 samples, mean plus three sigma
        - +0.01344
        - +0.01356
        - 
      * - slow, 20 samples, mean plus three sigma
        - +0.03680
        - +0.03738
        - 0.0021
      * - slow, 20 samples, mean less three sigma
        - -0.01951
        - -0.01991
        - 

   Every figure moved by less than a quarter of its row's margin, so the shorter bench is kept. The 21 runs at tt took 1091 CPU-seconds against 1638 at 2 ps, and the run at fast 50 against about 87.

Steering switch drives
----------------------

Cause
   The detector's four outputs drive the pump's steering switches through the enable pass gates, with equal output drivers on both sides. The up and upb outputs carry the 40 um pmos switches and pass gates twice as wide as those of dn and dnb, so with equal input edges dn rises 37 ps before up and the pump delivers -36.9 fC a cycle (replay at tt). Sizing the detector's drivers alone balanced the charge but could not remove the supply term, because the term moved with the level of vctrl. With the ref-side output drivers at 5/2.5 um and the fb side at 3.2/1.6 um, the loop replay (vctrl 1.034 V, free filter) read 0.126 ps, while the same cells with vctrl held from vdd read 1.339 ps at 0.9 V and 0.132 ps at 1.034 V, and bench pfdcp read pump_supply_ps 1.361 ps at tt (uncommitted cells, ``/work/runs/s4/pump4/pfdcp-tt``). The pump as built read 1.157 ps in the replay and 0.170 ps held at 0.9 V. A switch turns on only once its gate passes its source, which sits near vctrl, plus a threshold, so the nmos switches turn on near the top of the swing and the pmos switches near the bottom, where one half of each transmission gate has cut off and the other carries the edge alone. That is taken as the reason for the dependence on vctrl. It was not isolated in a run of its own, but it went away once the pass gates were replaced by gates.

Gates in place of the pass gates
   In commit 9a41ce0 each switch gate was driven by a static gate on the pump's own vdd, which also carried the enable: upb_gate was a nand of up and enl, up_gate a nor of upb and enb, dn_gate a nor of dnb and enb, and dnb_gate a nand of dn and enl. While pump_en was low the output switches were off and both sources ran into the dummy node, as with the pass gates and holds. The gates of the up side were twice as wide as those of the down side (nand 4/4 um and nor 8/2 um against 2/2 um and 4/1 um, series devices at twice the unit). The detector's fb-side output drivers were 3/1.5 um against 4/2 um on the ref side, which balanced the charge with equal edges. Pump current, enable path and biases were unchanged.

Runs
   The variants were compared on the replay deck of the loop's saved die supply, vmid and clocks at tt (``/work/runs/s3/pump/replay``, decks copied to ``/work/runs/s4/pump4/replay``) and on a held deck with a 20 mV sine at 10 MHz on vdd, ideal clocks with fb at the reference edge and vctrl held at vdd - 0.9 V, the operating point of bench pfdcp (``/work/runs/s4/pump4/mix``). The term is the peak-to-peak of each cycle's charge, rippled less quiet, over 1.46 mA. Driver sizes are pmos/nmos in um. The held column was run only for the variants that it shows.

   .. list-table:: Replay and held deck at tt
      :header-rows: 1

      * - Detector and pump
        - Replay term (ps)
        - Replay charge (fC)
        - Held term (ps)
        - Held charge (fC)
      * - as built (7557731)
        - 1.157
        - -36.9
        - 0.170
        - -30.8
      * - ref drivers 8/4
        - 0.624
        - -46.0
        -
        -
      * - ref drivers, predriver and always-on pass gate doubled
        - 0.476
        - -40.3
        -
        -
      * - fb drivers 2/1
        - 0.273
        - 103.3
        -
        -
      * - fb drivers 3/1.5
        - 1.160
        - 5.8
        -
        -
      * - fb drivers 3.2/1.6
        - 1.180
        - -6.0
        -
        -
      * - fb pull-ups of dn and pull-downs of dnb halved
        - 0.506
        - 165.8
        -
        -
      * - ref 6/3, fb 3/1.5
        - 0.529
        - 14.4
        -
        -
      * - ref 6/3, fb 2.5/1.25
        - 0.828
        - 51.8
        -
        -
      * - ref 5.3/2.65, fb 3.2/1.6
        - 0.185
        - 5.9
        -
        -
      * - ref 5/2.5, fb 3.2/1.6
        - 0.126
        - 6.1
        - 1.339 (fb 6.8 ps early)
        - -1.7
      * - gates, up unit 4, down unit 2, ref 8/4
        - 0.889
        - -0.5
        - 0.832
        - -0.6
      * - gates, units 4 and 2
        - 0.614
        - -6.7
        - 0.523
        - -3.2
      * - gates, units 4 and 2, ref 3/1.5
        - 0.665
        - -11.4
        - 0.498
        - -8.8
      * - gates, units 4 and 2, fb 6/3
        - 0.177
        - 17.2
        - 0.230
        - 21.4
      * - gates, units 2 and 1
        - 0.115
        - 14.9
        - 0.091
        - 20.9
      * - gates, units 2 and 1.25
        - 0.184
        - 5.3
        - 0.188
        - 10.3
      * - gates, units 2.5 and 1
        - 0.216
        - 14.8
        - 0.103
        - 21.2
      * - gates, units 2 and 1, fb 3/1.5 (kept)
        - 0.081
        - 1.3
        - 0.094
        - 8.2

   With the pass gates, the replay and the held deck disagree by up to 1.2 ps for the same cells. With the gates they agree within 0.15 ps for every variant, so the term did not depend on the level of vctrl. The ref 5/2.5 row was also run with the sine on the held deck at vctrl 1.034 V (0.132 ps) and with the filter free from 0.9 V (1.457 ps) and from 1.034 V (0.182 ps).

Results
   Bench pfdcp (``signoff sim`` with ``--samples 0`` on the cells of commit 9a41ce0, run folders ``/work/runs/s4/pump4/pfdcp-g-CORNER``) against the signoff run of commit e0cf139:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, before and after
        - slow, before and after
        - fast, before and after
      * - spe_ps
        - 39.79, -20.64
        - 52.91, -16.29
        - 33.9, -22.86
      * - pump_supply_ps
        - 0.2091, 0.3701
        - 0.1637, 0.2949
        - 0.2161, 0.6511
      * - enable_ns
        - 4.943, 4.943
        - 4.943, 4.943
        - 4.943, 4.943
      * - window_ns
        - 2.08, 2.107
        - 2.81, 2.831
        - 1.60, 1.623

   The pump currents read the same as before (1459 and 1521 uA up at the ends of the range at tt). The static phase error is worst at the low end of the control range, and at mid-range it is within a few picoseconds of zero. With the 20 mismatch samples at tt (``pfdcp-g-tt20``) it ranges from -40.37 to 6.44 ps, and the mean less and plus three sigma is -50.14 and 10.84 ps, against samples of 25.63 to 53.85 ps before. Bench gain gives a phase margin of 55.72 to 63.31 degrees at slow and 60.66 to 62.46 degrees at tt (``/work/runs/s4/pump4/gain-slow`` and ``gain-tt``), against 55.7 to 63.24 and 60.58 to 62.39 degrees on commit 7557731 (``/work/runs/s4/gain-slow`` and ``gain-tt``). pump_supply_ps at fast is 0.049 ps from its limit.

   Bench ripple, dj_pp_ps in ps, with the pump's vdd pin on a quiet source (``make ripple-split CORNER=... QUIET=xpump``) and, at tt, with the detector's and the pump's pins both quiet (``QUIET="xpfd xpump"``). Before are the runs of commit 7557731 in ``/work/runs/s4/ripple-CORNER`` and ``/work/runs/s4/split-CORNER``, after those of commit 9a41ce0 in ``/work/runs/s4/pump4/ripple``.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Cells
        - As built
        - Pump quiet
        - Difference
        - Run folders
      * - tt
        - 7557731
        - 1.603
        - 0.902
        - 0.701
        - ripple-tt, split-tt
      * - slow
        - 7557731
        - 1.084
        - 1.883
        - -0.799
        - ripple-slow, split-slow
      * - fast
        - 7557731
        - 0.917
        - 0.814
        - 0.103
        - ripple-fast, split-fast
      * - tt
        - 9a41ce0
        - 0.613
        - 5.973
        - -5.360
        - built-tt, quiet-tt
      * - slow
        - 9a41ce0
        - 0.843
        - 5.342
        - -4.499
        - built-slow, quiet-slow
      * - fast
        - 9a41ce0
        - 0.829
        - 5.434
        - -4.605
        - built-fast, quiet-fast
      * - tt, detector and pump quiet
        - 9a41ce0
        - 0.613
        - 3.465
        - -2.852
        - built-tt, pfdpump-tt

   With the gates the loop's figure fell at every corner, to 0.613, 0.843 and 0.829 ps. Quieting the pump's pin alone raised it by 4.5 to 5.4 ps. The detector's outputs then swing on the rippled supply into gates whose thresholds sit on the quiet one, so the split adds a term between the two supplies that does not arise when they are one net, and it reads a balance rather than the pump's share. The replay, in which the detector and pump share the die supply, gives their own term as 0.081 ps against 1.157 ps as built. Quieting the detector as well still read 3.465 ps, so the detector and pump also balance terms of the rest of the loop. The split runs therefore differ by more than the 0.5 ps allowed at every corner, and the gates were taken out again (the revert of commit 9a41ce0), so the pump is that of commit 7557731. With the gates, 20 mV of ripple between the detector's and the pump's supplies moves the loop by about 5 ps, so the two would have to share one supply net.

Open
   The pump's term in the split runs of bench ripple is still that of the table's first three rows, 0.701, -0.799 and 0.103 ps at tt, slow and fast, and the slow corner's difference already exceeded 0.5 ps before this change. No detector and pump was found whose pump-quiet split stays within 0.5 ps. Both changes run through the split, the loads on dn and dnb and these gates, removed most of the detector and pump's own term and moved the split by more than they removed. The pump-alone split was later withdrawn as a criterion and the gates came back (see Split runs under Start of the closed-loop decks).

Whole signoff run of commit 7fb4582
-----------------------------------

   ``.ci/run`` was run on a clean clone of commit 7fb4582 with an empty HOME and CI set, on 8 cores. It ended in SIGNOFF OPEN after 2659 s (44.3 minutes): the rows took 2389 s and the three faults 267 s, each caught. ``times`` in ``.ci/run`` gives 311.6 user and 9.0 system CPU-minutes for the whole run, faults, unit tests and netlists included. Every figure equals that of the ``signoff sim`` runs of the same benches on commits 7557731 and a7ea4bf and of bench paths on commit 10d46c4 to the last digit.

   .. list-table:: Benches of that run: start and end from the run's start (s, the bench folder's file times) and the bench's own time note
      :header-rows: 1

      * - bench and corner
        - start
        - end
        - CPU-seconds
      * - loop tt (whole transistor run, 132 cycles)
        - 0
        - 2233
        - 3383
      * - loop slow, fast
        - 0, 0
        - 1014, 1191
        - 1288, 1566
      * - dj tt, slow, fast
        - 0, 0, 158
        - 1153, 1017, 1873
        - 770, 696, 982
      * - model tt, slow, fast
        - 650, 653, 1014
        - 1981, 1924, 2389
        - 831, 807, 872
      * - ripple tt, slow, fast
        - 1153, 1154, 1191
        - 1698, 1673, 1794
        - 887, 880, 954
      * - gain tt, slow, fast
        - 2172, 2179, 2192
        - 2277, 2289, 2306
        - 105, 109, 114
      * - bias tt, slow, fast
        - 2202, 2206, 2206
        - 2206, 2211, 2215
        - 5, 6, 12
      * - vco tt, slow, fast (deck, no time note)
        - 0
        - 167, 158, 213
        - 
      * - pfdcp tt, slow, fast and 20 samples at tt (deck)
        - 167
        - 653
        - 
      * - paths, 43 runs (deck)
        - 1673
        - 2220
        - 

   The project's own benches took 14267 CPU-seconds (238 CPU-minutes). The deck benches' runs, read from each run folder's file times, add up to 538 s for vco, about 920 s for pfdcp and about 2200 s for the 43 runs of paths, about 61 minutes, so the rows took about 300 CPU-minutes against 250. The lock run at tt ran from 108 to 2219 s, 2111 s for 132 cycles against 2200 s for 144 in the signoff run of commit e0cf139, under a load that differed between the runs. The rows ended with bench model at fast, which started at 1014 s when a core came free and took 1375 s of wall time for 872 CPU-seconds, below the priority of the whole-loop runs. Bench loop at tt ended 156 s before it. The run's wall time is still set by the CPU that the rows need, about 37 minutes on 8 cores, and not by their order.

Pump supply term over the lock window
-------------------------------------

Method
   Row pump_supply judges the detector and pump's supply term with vctrl held at mid-range. The calibrated loop can lock anywhere in the band search's lock window, so the same term is also judged with vctrl held at the window's two ends, the levels at which the locked band's fitted tuning curve runs 36 MHz below and above its frequency at vmid (the ``low`` and ``high`` points of bench gain, clamped to 0.4 V and vdd - 0.4 V).

   ``pump_supply::deck`` in ``benches/lib/pump_supply.tcl`` writes the supply runs of bench pfdcp for one level. The detector, pump and filter share one supply, vmid comes from a divider on it, the clocks pass through 1 kohm, and vctrl is held from vdd at the level, so it follows the ripple as the filter's capacitors make it. The net charge of the third reference cycle with fb at 0 and 80 ps gives the lock offset by a straight line. With fb at that offset, a quiet run and a run with 20 mV at 10 MHz on the supply each give the net charge of 13 reference cycles after five to settle, with the filter's own current added back. The up and dn currents are then measured at the level. The term is the peak-to-peak of each cycle's charge, rippled less quiet, over the mean of the up and dn currents at the level. The check that the quiet run sits within 10 ps of the lock point and the peak-to-peak are one procedure, ``pump_supply::phase``, which bench pfdcp's post script calls as well.

   Bench pfdcp divides by the mean of the currents at both ends of the control range rather than at the level. Taken over the same current, the two decks agree to 0.3%. At tt the generator reads 0.366 ps at 0.9 V over 1.512 mA, where bench pfdcp reads 0.3701 ps over 1.490 mA, and bench pfdcp's own deck held at the window's low end (0.6646 V) reads 0.3098 ps over 1.490 mA, where the generator reads 0.308 ps over 1.497 mA (``/work/runs/s5/pump/cpu-check/pfdcp-low``, a plain ngspice run of the deck of ``pfdcp-tt20`` with the supply runs' level changed and the window and enable runs left out).

   Bench gain starts the two decks as soon as the tuning fit gives the window's ends and runs them beside its pump, filter and divider runs. It prints bandwidth and phase margin first and then ``pump_supply_window_ps``, the worse of the two ends. A deck whose ngspice run fails stops the bench. A deck whose tables fail a check leaves the figure out, so that its row fails while the margins stand. With the pump reference resistor fault the pump current falls to about 0.25 mA and the quiet run at the high end misses the lock point by 22.5 ps at tt and 27.5 ps at fast, so the figure is left out there, and gain_phase_margin still fails at 47.57, 27.55 and 44.95 degrees at tt, slow and fast (``signoff sim`` on a patched copy of commit b452736, ``/work/runs/s5/pump/fault-gain-tt-2``, ``fault-gain-slow`` and ``fault-gain-fast``).

   In bench pfdcp the lock and supply runs now follow the window and enable runs and stand outside the nominal-only block, so every mismatch sample prints pump_supply_ps.

   .. list-table:: Rows of the supply term
      :header-rows: 1

      * - Row
        - Figure
        - Limit
        - Corners
      * - pump_supply
        - ``pfdcp.pump_supply_ps``
        - at most 0.7 ps
        - tt, slow, fast
      * - pump_supply_mismatch
        - ``pfdcp.pump_supply_ps``, 20 samples, mean plus three sigma
        - at most 0.7 ps
        - tt
      * - pump_supply_window
        - ``gain.pump_supply_window_ps``
        - at most 0.7 ps
        - tt, fast
      * - pump_supply_window_slow
        - ``gain.pump_supply_window_ps``
        - at most 0.7 ps
        - slow

Bench pfdcp with the enable gates
   ``signoff sim`` of bench pfdcp on commit 9d819b5, run folders ``/work/runs/s5/pump/pfdcp-tt20`` (tt with its 20 mismatch samples), ``pfdcp-slow`` and ``pfdcp-fast`` (``--samples 0``). The cells replaced are those of commit 7557731 in the signoff run of commit e0cf139 (Steering switch drives).

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, replaced and gates
        - slow, replaced and gates
        - fast, replaced and gates
      * - spe_ps
        - 39.79, -20.64
        - 52.91, -16.29
        - 33.9, -22.86
      * - pump_supply_ps
        - 0.2091, 0.3701
        - 0.1637, 0.2949
        - 0.2161, 0.6511
      * - enable_ns
        - 4.943, 4.943
        - 4.943, 4.943
        - 4.943, 4.943
      * - window_ns
        - 2.08; 2.107 and 2.111
        - 2.81; 2.824 and 2.831
        - 1.60; 1.623 and 1.626

   The figures equal those of the runs of commit 9a41ce0 in Steering switch drives. The static phase error is worst at the low end of the range at every corner (high end -2.258, 11.94 and -12.62 ps), and window_ns is given for each side.

   Over the 20 samples at tt spe_ps runs from -40.37 to 6.44 ps (sigma 10.2 ps), and the mean less and plus three sigma is -50.14 and 10.84 ps against the limit of 150 ps. pump_supply_ps runs from 0.108 to 1.597 ps with a mean of 0.577 ps and a sigma of 0.325 ps, so its mean plus three sigma is 1.552 ps and row pump_supply_mismatch misses the limit of 0.7 ps. Four samples are above 0.7 ps on their own (0.848, 0.874, 1.020 and 1.597 ps), and 15 of the 20 are above the nominal 0.370 ps. No run has isolated the devices whose mismatch carries the term.

Supply term at the window's ends
   ``signoff sim`` of bench gain on commit 0bd7cbf, run folders ``/work/runs/s5/pump/gain-tt``, ``gain-slow`` and ``gain-fast``, and again on commit 5e583fa with the same figures to the last digit (``gain-final-tt``, ``gain-final-slow`` and ``gain-final-fast``). The slow corner's high end lies beyond the band's reach and is taken at vdd - 0.4 V.

   .. list-table:: Supply term at the window's ends, peak-to-peak (ps), over the current at the level
      :header-rows: 1

      * - Corner
        - Low end
        - High end
        - pump_supply_window_ps
      * - tt
        - 0.308 at 0.6646 V
        - 0.087 at 1.1562 V
        - 0.3081
      * - slow
        - 1.892 at 0.5786 V
        - 5.918 at 1.3100 V
        - 5.918
      * - fast
        - 0.289 at 0.7105 V
        - 0.501 at 1.1769 V
        - 0.5012

   Row pump_supply_window is met at tt and fast. Row pump_supply_window_slow misses at both ends. At slow the window spans 0.58 to 1.31 V, wider than at tt (0.66 to 1.16 V) and fast (0.71 to 1.18 V), because the band's tuning gain is lower there (112 MHz/V at lock against 141 at tt, and 26.8 MHz/V at the high end), and both ends lie where the term rises steeply (below).

Supply term over the control range
   ``make pump-supply-curve`` runs bench gain with ``TINMERE_PUMP_CURVE=1``, which runs the generator alone at nine levels from 0.4 V to vdd - 0.4 V, three at a time, one corner after the other. ``scripts/pump_supply_curve.tcl`` then writes ``build/pump-supply-curve/table.txt`` and draws ``doc/pump_supply.png``. The run of commit 0bd7cbf is kept in ``/work/runs/s5/pump/curve``.

   .. list-table:: Supply term (ps) with vctrl held, over the current at the level
      :header-rows: 1

      * - tt (V)
        - tt
        - slow (V)
        - slow
        - fast (V)
        - fast
      * - 0.400
        - 3.027
        - 0.400
        - 10.386
        - 0.400
        - 1.292
      * - 0.525
        - 1.459
        - 0.514
        - 3.555
        - 0.536
        - 1.254
      * - 0.650
        - 0.370
        - 0.628
        - 1.163
        - 0.673
        - 0.316
      * - 0.775
        - 0.243
        - 0.741
        - 0.391
        - 0.809
        - 0.419
      * - 0.900
        - 0.366
        - 0.855
        - 0.291
        - 0.945
        - 0.641
      * - 1.025
        - 0.293
        - 0.969
        - 0.426
        - 1.081
        - 0.654
      * - 1.150
        - 0.090
        - 1.083
        - 0.824
        - 1.218
        - 0.415
      * - 1.275
        - 0.479
        - 1.196
        - 1.737
        - 1.354
        - 0.169
      * - 1.400
        - 3.958
        - 1.310
        - 5.918
        - 1.490
        - 2.226

   The term stays below 0.7 ps over about 0.65 to 1.28 V at tt, 0.74 to 0.97 V at slow and 0.67 to 1.35 V at fast, and rises steeply towards both ends of the range at every corner. The pump current changes by 4 to 5% over the range at each corner, so the rise is in the charge and not in the current it is divided by.

.. figure:: pump_supply.png

   Supply term against the held vctrl at tt, slow and fast (commit 0bd7cbf, ``build/pump-supply-curve``), with the limit of 0.7 ps dashed.

Bandwidth and phase margin
   The runs of bench gain above give the loop's figures at the lock point and the window's ends, against the cells of commit 7557731 (``/work/runs/s4/gain-tt`` and ``gain-slow``). At tt and slow they equal those of the runs of commit 9a41ce0 in Steering switch drives, and the run of commit ae84992 before this change gave the same figures (``/work/runs/s5/pump/gain-tt-before``).

   .. list-table::
      :header-rows: 1

      * - Corner
        - pm_deg, 7557731
        - pm_deg, gates
        - bw_mhz, gates
      * - tt
        - 60.58 to 62.39
        - 60.66 to 62.46
        - 4.291 to 5.108
      * - slow
        - 55.7 to 63.24
        - 55.72 to 63.31
        - 0.982 to 4.333
      * - fast
        - 
        - 60.64 to 61.11
        - 5.226 to 5.533

Run time
   The two window decks of bench gain each take 47 CPU-seconds at tt (a plain ngspice run of ``window_0p6646.sp`` of ``gain-tt``, ``/work/runs/s5/pump/cpu-check/window``). Bench gain at tt took 112 CPU-seconds in 111 s of wall time on commit ae84992 and 202 CPU-seconds in 126 s with the window decks (commit 9d819b5, ``/work/runs/s5/pump/gain-tt-try1``), so they add about 90 CPU-seconds and 15 s of wall time. The decks end 18 s after the fits there. The runs of commit 0bd7cbf took 242, 231 and 234 CPU-seconds in 542, 270 and 183 s at tt, slow and fast, with a load average between 15 and 20 on 8 cores, and those of commit 5e583fa 222, 237 and 243 CPU-seconds in 139, 161 and 179 s. The time-out of 30 minutes stays above 1.5 times the longest of these.

   A mismatch sample of bench pfdcp took 20.1 CPU-seconds before the supply runs joined it and 59.0 with them (plain ngspice runs of ``tt_sample_1`` of ``pfdcp-tt20-before`` and ``pfdcp-tt20``, ``/work/runs/s5/pump/cpu-check``), so the 20 samples add about 780 CPU-seconds. With bench gain's three corners and their rerun by the fault, a whole signoff run gains about 22 CPU-minutes.

Open
   Row pump_supply_mismatch misses at tt (1.552 ps) and row pump_supply_window_slow misses at slow (5.918 ps at the high end, 1.892 ps at the low end). Neither is fixed. The term rises steeply within about 0.3 V of both ends of the control range, and the slow corner's lock window reaches into both of those regions.

Oscillator-alone decks against the closed loop
----------------------------------------------

The band search, the model's tuning points and the check runs of benches loop and ripple run the oscillator, bias, buffer and divider alone, read the tank frequency from 4 ns to the end of the run (10 ns for the model's points, 24 ns for the check runs) and, before this change, held vctrl with a source on the node itself. At tt the check run put 4 GHz at 1.0343 V, while the whole transistor loop was reported to lock at 1.0501 V, 16 mV or about 2.2 MHz higher at the band's 142 MHz/V. Both use trap at 5 ps.

Runs
   Every run is a plain ngspice deck at tt in band 7 on the cells of commit ae84992, with the header, cells and start-up file of a ``signoff sim`` run of bench gain, written by ``probe.py`` in run folder ``/work/runs/s5/osc/probe`` (one deck, log and ``.time`` file of ``/usr/bin/time`` for each run). The tank frequency is read from the rising zero crossings of tank_p − tank_n, and the mean vctrl over the same tank periods. A frequency is moved to 1.0501 V at 142 MHz/V, the slope between the check runs at 1.0343 and 1.0500 V (3.99998 and 4.00222 GHz, bench ripple at tt on these cells, run folder ``/work/runs/s5/start/ripple-tt``, whose oscillator decks equal those of bench loop). Runs marked KLU used the loop decks' solver, the others Sparse, and the two differ by 0.03 MHz on the same deck.

Start-up file
   The first runs, made outside a signoff run folder, lacked signoff's start-up file (``ngbehavior=hsa`` among others) and read the tank 0.58 MHz low: the deck of the check run at 1.0500 V gave 4.001637 GHz without it and 4.002217 GHz with it, the figure of the bench run (folders ``noinit`` and ``init``). Every run below has the file in its folder.

Frequency against each change
   All runs start from the operating point with the tank kicked by 40 mV, and are read over the check run's window, 4 to 24 ns. The change is against the run with vctrl on a source and the same solver.

   .. list-table::
      :header-rows: 1

      * - Deck (run)
        - Mean vctrl (V)
        - Frequency (GHz)
        - At 1.0501 V (GHz)
        - Change (MHz)
        - CPU (s)
      * - oscillator alone, source on vctrl, KLU (a_held, 300 ns)
        - 1.0501
        - 4.002235
        - 4.002235
        -
        - 380
      * - the same on Sparse (h_held_long, 600 ns)
        - 1.0501
        - 4.002205
        - 4.002205
        -
        - 596
      * - oscillator alone with loop_filter and the top level's 10 fF on vctrl, no source, filter nodes set by ``.ic`` (b_float, Sparse, 300 ns)
        - 1.05145
        - 4.001809
        - 4.001617
        - −0.59
        - 291
      * - the same held through 1 kohm from a source (i_rhold1k, Sparse, 50 ns)
        - 1.05017
        - 4.001658
        - 4.001648
        - −0.56
        - 56
      * - whole top level with detector, pump, reference path and wire loads, pump_en low, reference running, no source, filter nodes set by ``.ic`` (c_top_float, KLU, 300 ns)
        - 1.05170
        - 4.001881
        - 4.001654
        - −0.58
        - 387

   The source on vctrl accounts for 0.56 to 0.59 MHz (about 4 mV). The varactors put 14 to 19 mV peak-to-peak at twice the tank frequency on vctrl, and a source on the node removes it. The detector, pump, reference path, the top level's wire loads and the filter's other nodes together move the frequency by less than 0.04 MHz (the last three rows). They were not run apart. The supply and ibias feeds are the same ideal sources in both decks (``loop::deck_head``), and the top levels differ only in what hangs on vmid, fb_clk and vctrl.

Settling and the closed loop
   Longer runs show how the frequency moves after the check run's window. The first is the oscillator on a source at 1.0501 V. The second is the whole top level with the filter set to 1.0501 V, pump_en raised at 15 ns and the reference placed on the feedback edges of a run with the pump off (g_long, Sparse). The third is the lock run of bench loop, written by ``loop::stepped_deck`` of commit ae84992 for band 7 with a reference path of 610 ps (whole/lock, 132 cycles). KLU stopped that deck at 2.6 ns on the kit varactor's ``cosh``, so it ran on Sparse. Its frequency is 32 times that of the feedback edges. The runs took 596 CPU-seconds for 600 ns (h_held_long), 2452 for 1.2 us (g_long) and 2231 for 1.087 us (whole/lock). A first 400 ns run of g_long's deck (g_closed, 724 CPU-seconds) gave the same figures to 400 ns.

   .. list-table::
      :header-rows: 1

      * - Run
        - Window (ns)
        - Mean vctrl (V)
        - Frequency (GHz)
      * - oscillator alone on a source (h_held_long)
        - 4 to 24
        - 1.0501
        - 4.002205
      * -
        - 100 to 150
        - 1.0501
        - 4.001801
      * -
        - 550 to 600
        - 1.0501
        - 4.001691
      * - closed loop from 1.0501 V (g_long)
        - 131 to 259
        - 1.03969
        - 3.999857
      * -
        - 515 to 643
        - 1.04133
        - 3.999984
      * -
        - 1027 to 1155
        - 1.04217
        - 4.000000
      * - lock run from the preset (whole/lock)
        - 780 to 908
        - 1.05041
        - 4.000075
      * -
        - 908 to 1036
        - 1.04994
        - 4.000037
      * -
        - last 16 reference cycles
        - 1.04980
        -

   With vctrl held, the frequency falls 0.40 MHz over the first 150 ns, as the varactor gates' mean settles to vvar through their 80 kohm (gate_p_a moves from 0.698 to 0.709 V against vvar_a at 0.711 V). It then falls another 0.01 MHz in every 50 ns while the core's tail bias vtg drifts down (0.8751 to 0.8744 V by 600 ns). No 10 or 24 ns run sees either, so the check runs and the model's points read 0.5 to 0.6 MHz (about 4 mV) above the oscillator that the loop holds after 1 us. The closed loop started from 1.0501 V reaches 4 GHz at 1.0422 V at 1.1 us, 7.9 mV (1.12 MHz) above the check run, which the source on vctrl (0.58 MHz) and the settling (about 0.55 MHz) account for. It still rises 0.17 mV in every 128 ns with vtg.

Time step
   The whole top level with the pump off and vctrl on the filter (the deck of c_top_float, KLU, 50 ns) was run at three steps and read over 24 to 50 ns, with each frequency moved to the 1.05044 V of the two shorter steps. Trap's phase error of (ωh)²/12 gives the expected shift.

   .. list-table::
      :header-rows: 1

      * - Step (ps)
        - Run
        - Frequency (GHz)
        - Above 5 ps (MHz)
        - (ωh)²/12 below the true frequency (MHz)
        - CPU (s)
      * - 5
        - d_top_fb
        - 4.001502
        -
        - 5.26
        - 70
      * - 3.125
        - e_top_3p125
        - 4.004668
        - 3.17
        - 2.06
        - 95
      * - 2
        - f_top_2p
        - 4.005876
        - 4.37
        - 0.84
        - 133

   The shifts agree with trap's error within 0.05 MHz, so the tank without step error would run near 4.0068 GHz there. At 142 MHz/V a vctrl found at 5 ps is 22 mV off in a deck at 3.125 ps, so no vctrl may be carried between decks of different steps.

Cause and fix
   The oscillator-alone decks held vctrl with a source on the node, which shorts the varactors' ripple at twice the tank frequency and reads the tank 0.58 MHz fast at 1.05 V at tt. ``blocks::oscillator_deck``, which serves the band search, the tuning points and the divider delay of benches model, loop and gain, now places loop_filter (preset low through 1 kohm) and the top level's 10 fF on vctrl and holds vctrl from the source through 1 kohm. At 8 GHz the resistor stands far above C2's 13 ohm, so the ripple stays as on the filter alone (i_rhold1k against b_float, within 0.03 MHz), and the source brings the mean back within 0.2 mV over 4 to 10 ns (1.05028 V against 1.0501 V). The operating point sets every filter node to the source's level, so ``alter`` still moves one deck from point to point. The step and the run lengths are unchanged. The settling of the varactor gates and of vtg is left in the decks, because a 10 ns point cannot wait for it.

   Bench gain was run at each corner from the same worktree, first with the previous deck (commit ae84992) and then with the new one (the benches of commit b2b435e), one ``signoff sim`` a corner with its own folder under ``/work/runs/s5/osc``. The tuning points moved by −1.3 MHz at 0.4 V to −0.4 MHz at 1.4 V at tt, and by −1.0 to −0.3 MHz at slow and −1.2 to −0.2 MHz at fast.

   .. list-table::
      :header-rows: 1

      * - Bench gain
        - tt, before
        - tt, after
        - slow, before
        - slow, after
        - fast, before
        - fast, after
      * - run folder
        - gain-tt-base
        - gain-tt
        - gain-slow-base
        - gain-slow
        - gain-fast-base
        - gain-fast
      * - fitted lock vctrl (V)
        - 1.0308
        - 1.0348
        - 0.9014
        - 0.9074
        - 0.8414
        - 0.8451
      * - Kvco at lock (MHz/V)
        - 141.2
        - 141.7
        - 112.0
        - 111.8
        - 155.0
        - 156.7
      * - bw_mhz at lock, low end, high end
        - 4.748, 5.108, 4.291
        - 4.765, 5.149, 4.321
        - 3.556, 4.333, 0.982
        - 3.552, 4.351, 1.052
        - 5.533, 5.226, 5.335
        - 5.589, 5.285, 5.365
      * - pm_deg at lock, low end, high end
        - 61.51, 60.66, 62.46
        - 61.47, 60.56, 62.40
        - 63.31, 61.05, 55.72
        - 63.32, 60.99, 57.02
        - 60.64, 61.11, 60.95
        - 60.55, 61.03, 60.91
      * - wall and CPU time (s)
        - 102, 102
        - 224, 141
        - 111, 112
        - 233, 130
        - 208, 171
        - 444, 192

   The fitted lock vctrl rises by 4.0 mV at tt, 6.0 mV at slow and 3.7 mV at fast. At slow the phase margin at the window's high end rises from 55.72 to 57.02 degrees, a move of 1.30 degrees against the row's 0.72 degrees of margin (gain_phase_margin, at least 55), far more than a quarter of it. The cause is that the window's high end, 36 MHz above band 3's vmid frequency, lay just beyond the band's reach with the source on vctrl and is now reached at 1.3062 V, short of the 1.31 V end of the control range, where the cubic's slope is 29.1 against 26.8 MHz/V. The bandwidth there reads 1.052 against 0.982 MHz. Every other figure moves by less than a quarter of its row's margin. Bench model, which judges loop_bandwidth and phase_margin from the same fits, was not run, and the pending row of loop_bandwidth still quotes 0.98 MHz at 1.31 V from the previous deck. The wall times after the change were taken under a load of 11 to 16 on 8 cores and those before under 1 to 12.

Lock point that depends on the path of vctrl
   The lock run, which starts from the preset at vmid, reads 1.0498 V over its last 16 cycles, still falling 0.5 mV in every 128 ns, while the closed loop started at 1.0501 V sits 7.8 mV lower at the same time. To separate the oscillator from the loop, two oscillator-alone decks on a source were run for 300 ns on Sparse, one at 1.0501 V throughout (k_flat, 365 CPU-seconds) and one held at 0.9 V to 30 ns and ramped to 1.0501 V by 50 ns (k_step, 378 CPU-seconds).

   .. list-table::
      :header-rows: 1

      * - Window (ns)
        - k_flat (GHz)
        - k_step (GHz)
        - gate_p_c, k_flat and k_step (V)
      * - 60 to 100
        - 4.001851
        - 3.999813
        - 1.5057, 1.5262
      * - 150 to 200
        - 4.001778
        - 4.000365
        - 1.5097, 1.5242
      * - 250 to 300
        - 4.001752
        - 4.000427
        - 1.5108, 1.5242

   At the same vctrl and time the oscillator that came from 0.9 V runs 1.33 MHz (about 9 mV) slower. vsw, vtg and the off unit's inner node (inner_p3) agree within 0.5 mV between the runs, and gate_p_a within 4.3 mV. The gates of the third varactor segment (vvar_c at 1.514 V, in accumulation at this vctrl) stand 13 mV apart and k_step's shows no return over 250 ns. The kit varactor is a charge-defined capacitor in series with a resistor whose value follows the capacitor's voltage (``cg`` and ``rg`` of ``sky130_fd_pr__cap_var_lvt``), which can rectify the tank's swing. Why the gate does not return to its bias through 80 kohm has not been found. The closed loop's lock point therefore carries a memory of how vctrl reached it, and the 1.0501 V of the lock run belongs to a loop that came up from vmid and has not settled in its 132 cycles. No oscillator-alone deck started from its operating point reproduces it, and the change above moves the model's points only by what the source on vctrl took out.

Check runs of benches loop and ripple
   ``loop::oscillator_deck`` and bench ripple's oscillator decks still hold vctrl with a source on the node and were not changed here. The same change there replaces ``vhold vctrl 0`` by loop_filter on vctrl with preset low through 1 kohm, 10 fF from vctrl to vss, and the source on a node of its own joined to vctrl through 1 kohm. It would raise the check runs' vctrl by about 4 mV at tt, but they would still stand about 4 mV below a closed loop started near lock and about 12 mV below the lock run from vmid, so a start taken from the closed deck itself, at its own step, is needed for any run that must begin in lock.

Pump supply term under mismatch
-------------------------------

Per-sample data
   The 20 samples of ``/work/runs/s5/pump/pfdcp-tt20`` (commit 9d819b5, whose cells equal those of commit e62ad45) were read from each sample's lock, supply, charge and aligned tables. In most samples each cycle's charge, rippled less quiet, follows the 10 MHz sine as it does at nominal, but its size and sign change from sample to sample (sample 13 swings 2.43 fC peak-to-peak, sample 2 0.18 fC, and samples 1, 5, 11 and 17 have the sign opposite to nominal). Over the samples, pump_supply_ps correlates only loosely with the sample's figures: -0.47 with the lock offset, -0.60 with the quiet run's offset from the lock point, -0.49 with the up and dn overlap, and 0.09 and -0.23 with the current mismatch at the low and high ends. No single figure of the bench explains the spread.

Detector or pump
   The lock and supply runs of bench pfdcp were rerun alone for five samples with the kit's mismatch left on in one cell only. The other cell's devices were given copies of the kit's device subcircuits in which the mismatch term is multiplied by zero. The copies still draw their random numbers, so the cell that keeps its mismatch gets the same draws as in the bench (checked on printed thresholds), and each full run repeats the bench's figure within 3% (divided by 1.49 mA). These runs need the ``.spiceinit`` of ``signoff sim`` (``ngbehavior=hsa``), because without it the same seed gives other draws. Decks and results are in ``/work/runs/s5/mismatch/split`` (``sN-full``, ``sN-pumpquiet``, ``sN-pfdquiet``).

   .. list-table:: Supply term (ps over 1.49 mA) with the mismatch in one cell
      :header-rows: 1

      * - Sample
        - Both cells
        - Detector alone
        - Pump alone
      * - 13
        - 1.632
        - 1.335
        - 0.623
      * - 19
        - 1.015
        - 0.955
        - 0.505
      * - 15
        - 0.900
        - 0.920
        - 0.416
      * - 7
        - 0.845
        - 0.869
        - 0.466
      * - 2
        - 0.110
        - 0.587
        - 0.709

   The detector's mismatch carries the spread. With the pump's mismatch alone the term stays between 0.42 and 0.71 ps with the sign of nominal, and in sample 2 the two cells' terms have opposite signs and cancel.

Devices
   Each transistor of the detector outside the window logic and each of the pump's enable gates was given, in turn and without mismatch, a threshold shift of one sigma of the kit's mismatch for its size, through a copy of the kit's subcircuit with an added shift (``/work/runs/s5/mismatch/split/sens``, 66 runs at tt, ``sens_report.py``). The term's change is projected on the nominal cycle shape (0.444 ps norm) to give a signed amplitude per sigma.

   .. list-table:: Largest shares of the term's variance, one sigma each
      :header-rows: 1

      * - Device
        - W/L (um)
        - Amplitude (ps)
        - Share
      * - pfd MNref1 (ref_armed reset)
        - 1/0.15
        - 0.353
        - 12.4%
      * - pfd MNref5 (ref_pulse inverter)
        - 1/0.15
        - 0.299
        - 8.9%
      * - pfd MNfb5 (fb_pulse inverter)
        - 1/0.15
        - -0.277
        - 7.6%
      * - pfd MPref5
        - 2/0.15
        - 0.276
        - 7.6%
      * - pfd MNfb9 (dnb driver)
        - 1.5/0.15
        - 0.248
        - 6.1%
      * - pfd MNfb6
        - 1/0.15
        - 0.233
        - 5.4%
      * - pfd MPfb4
        - 2/0.15
        - 0.224
        - 5.0%
      * - pfd MPfb9
        - 3/0.15
        - 0.216
        - 4.7%

   The rest is spread thinly over the detector's other stages, and the pump's dn-side gates (nor nmos 2.7%, nand nmos 2.5%) are the largest of the pump. The common reset delay chain takes under 0.5%. A linear sum of these sensitivities over random draws reads a mean plus three sigma of 2.07 ps against 1.552 ps in the bench, so it overstates the spread, and it does not predict resized cells, whose sensitivities change with the sizes (below).

Steering switch timing
   The waveforms of sample 13 at its lock offset (``split/wave-s13``, quiet and rippled, crossings at vdd/2 from the reference edge) show that the up side is make-before-break at both edges, while the dn side is break-before-make. At the start of a pulse dnb_gate falls at 322 ps, turning the dummy off, and dn_gate rises at 366 ps, so both dn switches are off for 43 ps. At the end dn_gate falls 8 ps before dnb_gate rises. The dn source's drain floats during these gaps, and the charge that it returns depends on the gap, which is the difference of two path delays that move with vdd and with the detector's mismatch. This was not checked at nominal.

Block checks
   Candidates were first run on the lock and supply runs alone (``/work/runs/s5/mismatch/quick/NAME``, uncommitted cells on commit e62ad45, term over 1.49 mA at every corner, so slow and fast read about 26% high and 20% low against bench pfdcp).

   .. list-table:: Block checks, term (ps over 1.49 mA)
      :header-rows: 1

      * - Change
        - tt
        - slow
        - fast
        - Sample 13
      * - as built
        - 0.371
        - 
        - 
        - 1.632
      * - detector at four times the width, window logic unchanged (x4w)
        - 0.829
        - 0.527
        - 1.532
        - 1.523
      * - detector's inner stages at twice the width (int2)
        - 0.455
        - 0.187
        - 0.688
        - 1.724
      * - nmos of stages 1, 5 and 6 at 3 um (n3)
        - 1.317
        - 0.461
        - 1.148
        - 2.499
      * - dn gates skewed, nand 1/4 and nor 8/0.5 um (mbb)
        - 1.187
        - 1.394
        - 1.191
        - 0.287
      * - dn gates, nand nmos 1.5 and nor pmos 6 um (mbbhalf)
        - 0.737
        - 0.858
        - 0.506
        - 0.456

   Larger detector devices do not lower the spread, because the term is a balance of the up and dn paths' supply sensitivities, and any resizing moves that balance by more than it lowers the mismatch. Skewing the pump's dn gates toward make-before-break turns the nominal term's sign and lowers sample 13 to 0.29 ps.

Attempt 1, detector's inner stages at twice the width
   Commit dc85ed0 doubled the width of every detector transistor in the arm, pulse, drive, pass and reset stages, leaving the output drivers and the window logic, to lower their threshold spread by about 0.55 (nmos) and 0.71 (pmos). ``signoff sim`` runs ``/work/runs/s5/mismatch/attempt1-tt20``, ``attempt1-slow`` and ``attempt1-fast``.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow
        - fast
      * - pump_supply_ps, as built
        - 0.3701
        - 0.2949
        - 0.6511
      * - pump_supply_ps
        - 0.4547
        - 0.2352
        - 0.5472
      * - pump_supply_ps, 20 samples, mean plus three sigma
        - 1.571 (0.194 to 1.688, sigma 0.339)
        - 
        - 
      * - spe_ps
        - -13.45 (samples -40.44 and 15.11 at three sigma)
        - -12.83
        - -15.42
      * - overlap_low_ps
        - 287.7
        - 373.5
        - 219.2
      * - window_ns
        - 2.100 and 2.110
        - 2.824 and 2.838
        - 1.611 and 1.618
      * - enable_ns
        - 4.943
        - 4.943
        - 4.943

   The nominal term rose at tt and the spread did not fall, so the change was reverted (commit 0dba61d). Bench gain was not run.

Attempt 2, the dn switch made before its dummy breaks
   Commit 57adb6b set the pump's dn-side nand pull-downs to 1.8 um (from 2) and its nor pull-ups to 5 um (from 4), to delay dnb_gate's fall and advance dn_gate's rise, so that the 43 ps in which both dn switches are off at the start of a pulse closes. The sizes were taken between the as-built cells and the mbbhalf block check, where the nominal term changes sign. ``signoff sim`` runs ``/work/runs/s5/mismatch/attempt2-tt20``, ``attempt2-slow`` and ``attempt2-fast``.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow
        - fast
      * - pump_supply_ps
        - 0.4411
        - 0.8597
        - 0.1461
      * - pump_supply_ps, 20 samples, mean plus three sigma
        - 1.618 (0.202 to 1.244, sigma 0.329)
        - 
        - 
      * - spe_ps
        - 14.58 (samples -41.44 and 54.87 at three sigma)
        - 27.91
        - -11.12
      * - overlap_low_ps
        - 314.6
        - 412.1
        - 250.5
      * - window_ns
        - 2.102 and 2.114
        - 2.820 and 2.831
        - 1.619 and 1.626
      * - enable_ns
        - 4.943
        - 4.943
        - 4.943

   The largest sample fell from 1.597 to 1.244 ps, but the mean rose to 0.631 ps, the nominal term rose at tt, and row pump_supply missed at slow, so the change was reverted (commit 794be77). Bench gain was not run. The skew moves the three corners' nominal terms by different amounts, so the corners cannot all be balanced by this lever alone.

Attempt 3, a smaller skew of the dn-side gates
   Commit 674b139 set the dn-side nand pull-downs to 1.9 um and the nor pull-ups to 4.5 um, half the skew of attempt 2, where a block check (``quick/small``) read 0.081 ps at tt. ``signoff sim`` runs ``/work/runs/s5/mismatch/attempt3-tt20``, ``attempt3-slow`` and ``attempt3-fast``.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow
        - fast
      * - pump_supply_ps
        - 0.0815
        - 0.6397
        - 0.1893
      * - pump_supply_ps, 20 samples, mean plus three sigma
        - 1.408 (0.074 to 1.245, sigma 0.302)
        - 
        - 
      * - spe_ps
        - -12.32 (samples -54.56 and 41.98 at three sigma)
        - 21.23
        - -16.14
      * - overlap_low_ps
        - 314.9
        - 412.5
        - 250.7
      * - window_ns
        - 2.107 and 2.114
        - 2.824 and 2.831
        - 1.619 and 1.626
      * - enable_ns
        - 4.943
        - 4.943
        - 4.943

   Every row of bench pfdcp holds except pump_supply_mismatch, and the spread fell from 1.552 to 1.408 ps with the nominal term at tt down to 0.081 ps. The nominal term at slow rose from 0.295 to 0.640 ps, 0.06 ps from its limit, so the change was reverted (commit 2d5da51). Bench gain was not run.

Open
   Row pump_supply_mismatch still misses at tt. The spread comes from the threshold mismatch of many small detector devices acting through the balance of the up and dn paths' supply sensitivities, and from the dn steering switches, which are both off for about 43 ps at the start of each pulse. Neither area in the detector nor a skew of the pump's dn gates alone met the row, and the skew that lowers the spread raises the term at slow. A dn side that makes before it breaks at every corner and mismatch sample needs a delay of its own rather than a sizing balance, and the detector and pump would then need their drives balanced again. No attempt was kept, so the pump and detector are those of commit e62ad45 and bench ripple needs no new run. If a dn-gate skew is taken up again, bench ripple should be read at slow, where the skew moves the term most, with the detector and pump on one supply.


Start of the closed-loop decks
------------------------------

The closed-loop decks that are judged near lock (bench ripple's quiet and rippled runs and bench loop's ten transistor cycles) and bench loop's whole lock run start from a start found in the same deck, at the same step and on the same supply network. The preset is low, the filter is free from its ``.ic`` with every filter node at the start's vctrl, and pump_en is low until a reference edge that meets the feedback edge at the loop's own lock offset, where it is released through 1 kohm with a 70 ps edge. Bench ripple's decks step at 3.125 ps on the package network and bench loop's at 5 ps on its quiet rail, so each bench finds its own start (``loop::find_start``, ``loop::free_start`` and ``loop::lock_offset``).

Fault
   Before this change the decks that claimed to start in lock did not. The preset took the first feedback edge from the oscillator-alone check run, about 150 ps earlier than the closed deck's. The pump was enabled from t = 0 while the divider was released at 5 ns, so the filter took a kick before the first edge. vctrl came from the check run at 5 ps although bench ripple steps at 3.125 ps. Bench loop's ten unstepped cycles began 161, 162 and 114 ps from the reference at tt, slow and fast and were still settling at their tenth cycle, and bench ripple's quiet run was judged while its offset fell from 118 to -4 ps at tt.

Method
   The start takes four runs of the deck, two side by side and then two more side by side.

   #. Two runs with the pump held off and the reference held low, from the check run's vctrl and 20 mV above it, each ending 1 ns after the second reference period past feedback edge 2 (38 ns, ``loop::free_count`` edges). The oscillator's frequency is 32 times the rate of the feedback edges after the first. vctrl for 4 GHz is interpolated between the two runs, and so is each feedback edge.
   #. Two runs from that vctrl with two reference cycles ahead of the release and pump_en released on the reference edge that meets feedback edge 2, 0 and 40 ps ahead of its interpolated time, each ending three cycles past the release (``loop::start_cycles``). Each cycle's net filter charge is read as in the ten-cycle runs (``loop::filter_charge`` over eight tank periods from half a period before and after the reference edge) and set against that cycle's measured offset. Cycle by cycle, the line through the two runs gives the offset of zero net charge. The lock offset is the mean over the two cycles after the release cycle, which carries the pump's enable and is left out. The release cycle's measured offset less the intended advance gives the error of the interpolated edge, which is taken off the advance.

   The judged deck then places its reference so that the detector sees the lock offset at feedback edge 2 and releases pump_en on that edge. The whole lock run takes the vctrl and edges of the first step only, so it starts as soon as they are known. Its reference meets feedback edge 2 200 ps ahead (``loop::release_error``) and steps 300 ps late eight cycles later, as before. The acquisition from the preset at vmid stays available with TINMERE_LOOP_START set to vmid, which ``make loop-whole`` sets (``START=near`` gives the start near lock).

   Each bench prints the start's vctrl and lock offset (``ripple_vctrl_v`` and ``ripple_lock_offset_ps``, ``short_start_vctrl_v`` and ``short_lock_offset_ps``), the CPU time of its four runs (``start_cpu_s``) and how far its loop moves while it is judged. ``ripple.start_range_ps`` is the peak-to-peak of the quiet run's offset over the judged window, and ``loop.short_start_range_ps`` that of the unstepped ten-cycle run. Rows ripple_start_range and short_start_range hold both within 10 ps, the lock wander's limit, at every corner. Rows lock_corners_count and lock_corners_sign are judged on the same start.

   The released runs could run beside the held runs if the closed deck's feedback edges could be predicted from the check run. They lie about 150 ps later there, by an amount that moves with the corner, so the two steps run one after the other.

Starts found
   .. list-table:: Start of each deck (vctrl in V, offsets in ps, CPU-seconds of the four runs)
      :header-rows: 1

      * - bench and corner
        - check run's vctrl
        - held runs, frequency at the check run's vctrl (GHz)
        - start's vctrl
        - lock offset
        - error of the interpolated edge
        - CPU-seconds
        - run folder
      * - ripple tt
        - 1.0343
        - 4.0035
        - 1.0101
        - -11.35
        - -0.82
        - 451
        - ripple-tt
      * - ripple slow
        - 0.9059
        - 4.0041
        - 0.8700
        - -1.31
        - -0.04
        - 691
        - ripple-slow
      * - ripple fast
        - 0.8405
        - 4.0027
        - 0.8242
        - -17.89
        - -0.60
        - 688
        - ripple-fast
      * - ripple tt, cells of commit 6f9f67d
        - 1.0343
        - 4.0035
        - 1.0101
        - 13.46
        - -0.81
        - 624
        - ripple-old-tt
      * - loop tt, KLU
        - 1.0343
        - 3.9993
        - 1.0398
        - -10.71
        - -3.01
        - 476
        - loop-near-tt-failed2
      * - loop tt, Sparse
        - 1.0343
        - 3.9993
        - 1.0394
        - -11.13
        - -0.73
        - 695
        - loop-near-tt
      * - loop slow, KLU
        - 0.9059
        - 3.9996
        - 0.9094
        - -0.74
        - -0.72
        - 430
        - loop-near-slow

   Run folders are under ``/work/runs/s5/start``. Bench ripple ran on the code of commits b13d40d (tt), 5a5930b (slow) and a8bc449 (fast, and the runs with the cells of commit 6f9f67d), whose finder and decks are the same. Bench loop ran on commit 8b811b9 with its closed decks under KLU (slow, and tt in ``loop-near-tt-failed2``) and on commit a8bc449 under Sparse (tt). The released runs agree cycle by cycle within 0.8 ps on the zero-charge offset, and the net charge rises by 1.46 fC/ps at slow, 1.92 to 1.94 fC/ps at tt and 2.62 fC/ps at fast. With the cells before the gates the lock offset at tt is 13.46 ps, near the 14.81 ps lock error of the whole run of commit 7fb4582. At 3.125 ps the held deck runs 3.5 to 4.5 MHz faster than the check run at 5 ps, and at 5 ps about 0.7 MHz slower, so bench ripple's start lies 16 to 36 mV below the check run's vctrl. The start adds 451, 691 and 688 CPU-seconds to bench ripple at tt, slow and fast and 430 to 695 to bench loop, under a load of 12 to 20 on 8 cores. Bench loop no longer runs the 37 ns preset deck for its whole run.

Bench ripple at the lock point
   .. list-table:: Bench ripple (ps)
      :header-rows: 1

      * - corner and cells
        - dj_pp_ps before
        - dj_pp_ps
        - fb_pp_ps
        - start_range_ps
        - run folder
      * - tt, gates
        - 0.613
        - 0.804
        - 1.033
        - 1.791
        - ripple-tt
      * - slow, gates
        - 0.843
        - 0.812
        - 1.080
        - 2.258
        - ripple-slow
      * - fast, gates
        - 0.829
        - 1.010
        - 0.599
        - 1.645
        - ripple-fast
      * - tt, cells of commit 6f9f67d
        - 1.603
        - 1.768
        - 1.900
        - 1.031
        - ripple-old-tt
      * - slow, cells of commit 6f9f67d
        - 1.084
        - 1.252
        - 1.448
        - 1.179
        - ripple-old-slow
      * - fast, cells of commit 6f9f67d
        - 0.917
        - 1.020
        - 0.598
        - 1.110
        - ripple-old-fast

   Before is the bench as it started before this change. The cells of commit 6f9f67d (the detector and pump before the enable gates) were built from that commit's schematics with the Makefile's xschem command into ``/work/runs/s5/start/cells-6f9f67d`` and put in with ``RIPPLE_CELL=xpump=...,xpfd=...``. The quiet run at tt holds its offset between -11.6 and -9.8 ps over the whole run and drifts towards -9.8 ps over the judged window, and at fast it holds between -18.1 and -16.4 ps. With the gates bench ripple reads 0.804, 0.812 and 1.010 ps at the lock point, and with the cells before them 1.768, 1.252 and 1.020 ps, where the old start read 1.603, 1.084 and 0.917 ps. The cells before the gates lock at 13.46, 24.82 and 7.36 ps at tt, slow and fast (start CPU 624, 651 and 697 s), and their start ranges are 1.031, 1.179 and 1.110 ps. Every figure stays within the 1.95, 2.28 and 1.77 ps that bench ripple must keep at tt, slow and fast.

Ten transistor cycles
   .. list-table:: Bench loop's ten transistor cycles from the start
      :header-rows: 1

      * - corner and run
        - short_start_range_ps
        - wrong-sign cycles
        - error and net charge at the crossing
        - run folder
      * - tt, KLU
        - 1.81
        - 0
        - 2.3 ps 8.2 fC, -9.9 ps -18.0 fC
        - loop-near-tt-failed2
      * - tt, Sparse
        - 1.41
        - 0
        - 3.0 ps 15.1 fC, -10.0 ps -12.4 fC
        - loop-near-tt
      * - slow, KLU
        - 1.07
        - 0
        - 6.2 ps 19.2 fC (tenth cycle)
        - loop-near-slow
      * - fast
        - not run
        -
        -
        -

   The unstepped run at tt reads -11.1 ps at the release and -9.9 ps at the tenth cycle, and at slow -0.7 and 0.1 ps. The stepped run at tt begins 200.0 ps from the unstepped one and crosses zero between cycles 7 and 8, where the old start left it at 20 ps after ten cycles. At slow it is 6.2 ps at cycle 10. miscounts read 0 at slow, and the tt runs count no miscount in the bench's check before it ended.

Whole run from near lock
   The lock run at slow from near lock (commit 8b811b9, KLU, ``loop-near-slow``, TINMERE_WHOLE_LOOP=1, 120 cycles) was cut to fewer cycles and measured again with ``loop::measure_lock``, as under Half-rate release in the whole loop.

   .. list-table:: Lock run at slow from near lock, cut to N cycles
      :header-rows: 1

      * - cycles
        - lock error (ps)
        - wander (ps)
        - drift of the last 12 cycles (ps)
        - spur below the reference (dBc)
        - power (mW)
      * - 88
        - not settled
        -
        - -1.04
        -
        -
      * - 96
        - 1.873
        - 0.973
        - -0.868
        - -75.72
        - 18.623
      * - 104
        - 1.300
        - 0.774
        - -0.698
        - -78.76
        - 18.620
      * - 112
        - 0.849
        - 0.625
        - -0.558
        - -82.09
        - 18.618
      * - 120
        - 0.484
        - 0.498
        - -0.446
        - -77.27
        - 18.616

   The whole run at slow is now counted to 104 cycles, where the drift keeps 0.3 ps from the bench's 1 ps. Fast keeps the same count, because its run was not completed. At 120 cycles the slow run gives a model error of 8.84% (model 28.4 and 50.3 ns to a half and a fifth of the step, transistors 28.5 and 46.2 ns), lock vctrl 0.9120 V, 240.3 ns to settle within 10 ps, and no miscount or wrong-sign cycle. The whole run from vmid at slow of commit 2690892 read a lock error of 26.02 ps on older cells, so only the size of the change is set against it: the loop now starts on its lock vctrl and no longer carries the acquisition's tail into the judged cycles.

   The whole run at tt from near lock (commit a8bc449, Sparse, ``loop-near-tt``, 120 cycles) gives 10.52 ps of lock error, 0.26 ps of wander, -74.92 dBc below the reference, 20.516 mW and a model error of 8.76% (model 20.0 and 35.9 ns to a half and a fifth of the step, transistors 22.0 and 37.5 ns), against 14.81 ps, 0.69 ps, -63.16 dBc, 20.5 mW and 10.94% from vmid in the signoff run of commit 7fb4582. That run had the cells before the gates, and its lock error, 14.81 ps, is near the 13.46 ps lock offset that the start finds with those cells, while the gates' lock offset is -11.13 ps, so the lock error follows the cells and the wander, spur and model error the start. Cut to fewer cycles, the drift of the last 12 cycles is 0.90, 0.65, 0.48, 0.35 and 0.25 ps at 88, 96, 104, 112 and 120 cycles, and the spur below the reference -70.19, -66.30, -67.00, -70.07 and -74.92 dBc. The whole run at tt is now counted to 104 cycles, where the spur moves 7.9 dB, within a quarter of its margin, and the drift keeps half of the bench's 1 ps.

Yardstick for the two-run scheme
   The specification lets two runs serve where the whole run would take over 30 minutes a corner. The yardstick is the lock run's CPU time inside a whole signoff run. The lock run at slow from near lock took 1861 CPU-seconds for 120 cycles on KLU (sampled every 15 s from ``ps`` while it ran, under a load of 12 to 20 on 8 cores, as in a whole signoff run), about 1620 CPU-seconds for 104 cycles. Sparse costs about 16% more on these decks (see Run time of bench loop), about 1880 CPU-seconds, 31 minutes. At tt the lock run took about 2350 CPU-seconds for 120 cycles on Sparse (2323 at the last sample), about 2040 for 104, 34 minutes, and it stays in CI there, because the specification asks for the typical run on transistors. The whole run therefore stays out of CI at slow, where the settling run and the ten transistor cycles keep their place, and the whole run from near lock is measured again when the machine is quiet. At fast no whole run from near lock finished, so the two-run scheme stays there too. ``blocks::whole_corners`` holds the corners whose whole run runs in CI, tt alone.

Charge transfer of the fits
   With the enable gates the net charge of bench loop's charge transfer decks crosses zero near -49 ps (-49.5 ps at tt and -48.7 ps at slow), and the pulse gains reach 460 ps either side of the crossing. The transfer offsets of ±500 ps therefore did not reach, and bench loop failed in its fits at tt and slow (``loop-near-tt-failed1`` and ``loop-near-slow-failed1``, commit b13d40d). Bench model fits the same transfer and fails the same way on commit ae84992. The offsets now run to ±600 ps (commit 8b811b9).

Held runs and lock run stopped under KLU
   Under KLU the kit varactor's cosh left its range and the run stopped on a time step of 6.25e-24 s in three decks of bench loop: the held run from 0.8605 V at fast at its last point, 45 ns and again at 46 ns (``loop-near-fast-failed1`` and ``loop-near-fast-failed2``), the held run from 1.0543 V at tt at its last point, 46.0025 ns (``loop-near-tt-failed3``), and the lock run from near lock at tt at 138.6 ns, six cycles after the step (``loop-near-tt-failed2``). The lock run from vmid and bench ripple's decks had run through under KLU. Bench loop's closed decks now run on Sparse (commit a8bc449), as the settling decks do, and the held runs end off the 5 ps grid. On Sparse the held runs, released runs and ten-cycle runs at tt ran through, and the start's vctrl and lock offset agree with those under KLU within 0.4 mV and 0.5 ps. Bench ripple keeps KLU, on which every one of its runs ran through, and ``RIPPLE_SOLVER=sparse`` stays for its split decks.

Split runs
   ``make ripple-split`` stays a diagnostic outside CI. It quiets a whole supply domain at a time, such as the detector and pump together (``QUIET=xpfd,xpump``), and never one side of a logic interface, because a detector on one supply driving gates on another adds a term between the two supplies that the die does not have. The pump-alone split of Steering switch drives is therefore no criterion, and the enable gates are back in the product (commit ae84992).

Run times
   .. list-table:: Wall and CPU time of each bench run (s), from the bench's own time note
      :header-rows: 1

      * - bench run
        - wall
        - CPU
      * - ripple tt (gates)
        - 1247
        - 1342
      * - ripple slow (gates)
        - 1136
        - 1653
      * - ripple fast (gates)
        - 921
        - 1626
      * - ripple tt (cells of 6f9f67d)
        - 825
        - 1420
      * - ripple slow (cells of 6f9f67d)
        - 904
        - 1509
      * - ripple fast (cells of 6f9f67d)
        - 1003
        - 1710
      * - loop slow, whole run from near lock, 120 cycles (KLU)
        - 3264
        - 4038
      * - loop tt, whole run from near lock, 120 cycles (Sparse)
        - 2968
        - 4766

   Bench ripple's quiet and rippled runs took 887 s side by side at tt and 644 s at slow. The runs shared the machine with two other sessions at a load of 12 to 20 on 8 cores. Bench ripple's time-out of 50 minutes is at least 1.5 times its wall time, and bench loop's 150 minutes at least 1.5 times that of the whole runs at tt and slow (49 and 54 minutes).

Not run
   Bench loop at fast from near lock (the runs were stopped or failed before their lock run, ``loop-near-fast-failed1`` to ``failed3``), a whole ``signoff run``, and ``make loop-whole`` from vmid on this change. What the gates alone change in the whole run at tt cannot be told from these runs, because no whole run of the cells before the gates was made on the new start.

Shorter start
   The held runs first ended at the fourth reference period past feedback edge 2 (46 ns) and the released runs five cycles past the release. Read again from the saved runs of the signoff run of commit 88d0369, the frequency from edges 1 to 3 puts vctrl 0.21 to 0.29 mV below the frequency from edges 1 to 4 at every corner of both benches, and edges 1 and 2 alone 0.45 to 0.68 mV below, because the held oscillator slows as the varactor biases settle. The zero-charge offset from the two cycles after the release cycle lies within 0.25 ps of the mean over four. The held runs now end after edge 3 and the released runs after three cycles, which takes 48 of the start's 216 ns of closed-deck time. Edges 1 and 2 alone would take a further 16 ns, at about 0.5 mV off the lock point, and were not taken.

   .. list-table:: Start of the shorter finder (signoff run of commit 22d0829, ``/work/ci3``, with two further bench runs beside it)
      :header-rows: 1

      * - bench and corner
        - start's vctrl (V)
        - lock offset (ps)
        - start range (ps)
        - CPU-seconds
      * - ripple tt, slow, fast
        - 1.0099, 0.8697, 0.8239
        - -11.38, -1.11, -17.94
        - 1.939, 2.249, 1.857
        - 444, 429, 472
      * - loop tt, slow, fast
        - 1.0392, 0.9091, 0.8459
        - -11.14, -0.46, -18.09
        - 1.54, 1.00, 1.52
        - 462, 425, 569

   Against the start of commit 88d0369 the starts' vctrl moved by 0.2 to 0.3 mV and their lock offsets by at most 0.28 ps. Bench ripple reads 0.807, 0.808 and 0.984 ps at tt, slow and fast (0.804, 0.812 and 1.010 before), and no short run reads a wrong-sign cycle. Bench ripple's three starts took 1345 CPU-seconds against 1830 in the signoff run of commit 88d0369, and bench loop's at tt 462 against 560, each under a load of 12 or more on 8 cores.

Whole signoff run of commit 88d0369
-----------------------------------

   ``.ci/run`` was run on a clean clone of commit 88d0369 with an empty HOME and CI set, on 8 cores. The rows took 2843 s and the three faults 314 s, each caught, about 53 minutes in all. The run ended in SIGNOFF FAIL on two items. Bench dj stopped at fast in its band search (band 12 at 0.945 V, a time step too small with the kit varactor's cosh out of range under KLU), which voided supply_jitter and feedback_supply_jitter at every corner. Bench loop counted one wrong-sign cycle at fast, at -4.3 ps of error with +5.7 fC. Both were mended in commit af5d967.

Sign check and vctrl's own capacitance
   With the loop started at lock, the stepped short run at fast crosses zero error at its seventh cycle. The net charge read from the filter's capacitors lagged the error by about half a cycle at every corner, because part of each pulse's charge sits on vctrl's own capacitance (the varactors behind their gate resistance, the pump's output and the wiring) and passes to C1 through R over about two reference cycles. The sign check now reads that capacitance from the short runs themselves, from the filter's charge and vctrl's change between 1 ns and 5.5 ns after each reference edge, where no pulse falls, stepped run less unstepped, by least squares. It reads 0.357, 0.322 and 0.520 pF at tt, slow and fast, and is counted with C2. Re-read from the saved short runs of the signoff run of commit 88d0369, the cycle at fast reads -4.3 ps with -5.5 fC, and no cycle reads the wrong sign at any corner. The runs themselves were not repeated.

Band search of bench dj
   The search runs of bench dj now run on Sparse, as the model's oscillator decks already did. ``signoff sim`` of bench dj at fast on commit af5d967 (``/work/runs/s5/final/dj-fast``) gives 0.580 ps for supply_jitter and 0.782 ps for feedback_supply_jitter, the figures of the signoff run of commit 7fb4582. At tt and slow the signoff run of commit 88d0369 gives 1.284 and 0.734 ps, and 0.317 and 0.363 ps.

   .. list-table:: Benches of the signoff run of commit 88d0369: start and end from bench loop's start (s, the bench folder's file times) and the bench's own time note
      :header-rows: 1

      * - bench and corner
        - start
        - end
        - CPU-seconds
      * - loop tt (start, then the whole run from near lock, 104 cycles)
        - 0
        - 2565
        - 4314
      * - loop slow, fast (start, ten transistor cycles and the settling run)
        - 0, 0
        - 1590, 1839
        - 2134, 2520
      * - dj tt, slow, fast
        - 0, 0, 134
        - 1498, 1452, 436 (stopped)
        - 751, 740, not printed
      * - model tt, slow, fast
        - 1179, 1206, 1225
        - 2522, 2499, 2709
        - 791, 774, 899
      * - ripple tt, slow, fast (start, then the quiet and rippled runs)
        - 1498, 1568, 1590
        - 2300, 2296, 2455
        - 1263, 1179, 1383
      * - gain tt, slow, fast
        - 1839, 2300, 2296
        - 2354, 2579, 2621
        - 247, 221, 249
      * - bias tt, slow, fast
        - 2795, 2801, 2805
        - 2801, 2807, 2812
        - 6, 7, 11
      * - vco, 3 runs (deck, no time note)
        - 133
        - 166
        -
      * - pfdcp, 3 corners and 20 samples at tt (deck)
        - 301
        - 1225
        -
      * - paths, 43 runs (deck)
        - 2402
        - 2842
        -

   The project's own benches took about 18,000 CPU-seconds, and about 19,000 with bench dj at fast, whose run stopped, taken at its 982 CPU-seconds of the signoff run of commit 7fb4582. The deck benches add about 4,300 (vco about 540, pfdcp about 1,600 with the supply runs in every sample, paths about 2,200), so the rows took about 380 CPU-minutes against 330. ``times`` in ``.ci/run`` printed nothing, because ``make test`` failed before it. Bench loop at tt is the serial path. Its start's four runs took 560 CPU-seconds, and its lock run ran from about 240 s to 2500 s on Sparse, because under KLU the lock run at tt stopped on the kit varactor's cosh. On a 2-core machine the rows would need about 190 minutes, against CI's 120 minutes and the specification's aim of 30 minutes on 8 cores. A second run of ``.ci/run`` on a clean clone of commit af5d967 was started at the end of the work and is not recorded here.

   Bench model agrees with the loop within 9.28, 17.02 and 18.07% at tt, slow and fast, against 10.94, 13.51 and 12.87% in the signoff run of commit 7fb4582, so slow and fast keep about 2 to 3% of margin. The cause, the settling run's step during its acquisition, is under Whole run at fast.

Kit mismatch of devices in parallel
-----------------------------------

The kit's FET and MIM models scale their mismatch by one over the square root of ``l*w*mult``, while the instance's ``m`` multiplies the device. Neither is read from the other, so a device placed with ``m`` alone would get the mismatch of a single unit. A one-point run at tt with the mismatch switch on (40 samples of each, nfet_01v8 at W = 1 um and L = 0.15 um, 0.9 V on gate and drain, ``/work/runs/s6/mult``) gives a relative current spread of 14.2% for one device, 6.8% for four placed apart, 16.8% for one placed with ``m=4`` alone and 8.5% for one placed with ``mult=4 m=4``. The kit's transistor symbols netlist both, and every transistor in the cells carries equal ``mult`` and ``m``, so the mismatch rows see each device's whole area. The MIM capacitors of the band bank and of C1 in the loop filter are placed with ``m`` alone, so their mismatch is that of one unit. The kit's varactor has no mismatch term. No mismatch row reads these capacitors, because bench pfdcp adds the filter's own current back to the pump's.

Whole run at fast
-----------------

The whole run at fast from near lock was run once on commit 22d0829 with ``TINMERE_WHOLE_LOOP=1 signoff sim signoff/tinmere.toml loop --corner fast`` (``/work/runs/s6/whole-fast``), beside a signoff run of the same commit. Its lock run took at least 1912 CPU-seconds, read from the process every 10 s, and the bench 4707 CPU-seconds in 3506 s. That is over the 30 minutes of the yardstick, as at slow (1861 CPU-seconds), so fast keeps the settling run and the ten transistor cycles in CI.

.. list-table:: Bench loop at fast (whole run from near lock against the settling run of the same commit)
   :header-rows: 1

   * - figure
     - whole run
     - settling run
   * - lock_error_ps
     - 18.12
     - 15.86
   * - lock_wander_ps
     - 0.27
     - 0
   * - subref_spur_dbc
     - -63.13
     - -106.25
   * - model_error_pct
     - 12.20
     - 18.07
   * - power_mw
     - 22.962
     - not printed

The settling run's sub-reference spur has no transistor oscillator or divider behind it, so the whole run's -63.13 dBc is the figure to read at fast. The model's error at fast comes from where the step lands, not from the fitted parameters. The transistors answer the step in 19.5 and 32.6 ns (to a half and a fifth) in the whole run and in 19.0 and 32.3 ns in the settling run. The settling run steps while it still acquires from vmid (-112 ps of offset, vctrl 69 mV from C1's top plate), and the model started from that state answers in 21.1 and 38.1 ns, against 20.5 and 36.6 ns from the whole run's state near lock (-45 ps, 6 mV). The same holds at slow, whose settling run steps at +58.5 ps with vctrl 38 mV from C1. Rows model_agreement keeps 2 to 3% of margin at slow and fast for that reason.

Shorter whole run at tt
   With the step three cycles after the release instead of eight, the whole run at tt (``/work/runs/s6/step-tt``, beside the same signoff run) reaches the drift of the 104-cycle run (0.48 ps) at 96 cycles. It reads 10.42 ps of lock error, 0.34 ps of wander, -71.11 dBc of sub-reference spur and 11.09% of model error (model 18.7 and 33.2 ns, transistors 21.1 and 36.1 ns), against 10.23, 0.51, -66.92 and 9.60 with the step at eight cycles. It would save eight cycles of the lock run and five of the aligned run, about 250 CPU-seconds, and raise the model error, so it was not kept.

Whole signoff run of commit d25471d
-----------------------------------

``.ci/run`` was run on a clean clone of commit d25471d with an empty HOME and CI set, on 8 cores, and ended in SIGNOFF OPEN. The rows took 2944 s and the three faults 352 s, each caught, 55 minutes in all. ``times`` gave 414 CPU-minutes for the whole of ``make test``, of which the faults and the builds take about 25, so the rows took about 390 CPU-minutes. A layout run of the band bank at ``nice -n 19`` took about 12 CPU-seconds beside it.

.. list-table:: Benches of the signoff run of commit d25471d: start and end from bench loop's start (s, the bench folder's file times) and the bench's own time note
   :header-rows: 1

   * - bench and corner
     - start
     - end
     - CPU-seconds
   * - loop tt (start, then the whole run from near lock, 104 cycles)
     - 0
     - 2433
     - 4040
   * - loop slow, fast (start, ten transistor cycles and the settling run)
     - 0, 0
     - 1476, 1727
     - 2019, 2387
   * - dj tt, slow, fast
     - 0, 0, 146
     - 1561, 1434, 2113
     - 791, 745, 917
   * - vco tt, slow, fast (deck, no time note)
     - 0
     - 163, 146, 178
     - about 170 each
   * - pfdcp, 3 corners and 20 samples at tt (deck)
     - 163
     - 1408
     - about 2000
   * - model tt, slow, fast
     - 1390, 1408, 1434
     - 2682, 2678, 2827
     - 842, 833, 933
   * - logic
     - 1476
     - 1605
     -
   * - ripple tt, slow, fast (start, then the quiet and rippled runs)
     - 1561, 1605, 1728
     - 2355, 2321, 2541
     - 1267, 1195, 1296
   * - gain tt, slow, fast
     - 2113, 2355, 2321
     - 2513, 2650, 2677
     - 255, 233, 277
   * - paths, 43 runs (deck)
     - 2433
     - 2943
     - about 2400
   * - bias tt, slow, fast
     - 2894, 2901, 2902
     - 2902, 2908, 2911
     - 8, 7, 13

The project's own benches took 18,058 CPU-seconds. The deck benches' figures are estimates from their runs repeated eight side by side (``/work/runs/s6/prof``: 150 to 190 CPU-seconds for a corner of bench vco, 162 for bench pfdcp's nominal run, 53 to 61 for a run of bench paths). Every core was busy from start to end, so the rows' wall time follows their CPU time (about 23,400 CPU-seconds over 8 cores is 2925 s), and bench loop at tt, the longest single bench, ended 511 s before the rows. The time-outs stand at 1.5 times these wall times or more (loop 150, ripple 50, dj 60, model 75, gain 30 minutes).

Whole CI run of commit 164a464
------------------------------

``.ci/run`` was run on a clean clone of commit 164a464 with an empty HOME and CI set, on 8 cores, with gnuplot removed from the machine first so that the run installed it. Before the run, three tests of the supply-curve script failed on this machine, because gnuplot was missing and the script stops on that before it reads its tables, so ``.ci/run`` now installs gnuplot-nox. It ended in SIGNOFF OPEN with 37 of 43 rows met, every miss in the pending list and the three faults caught. The rows took 2774 s and the faults 321 s, 3102 s in all, and ``times`` gave 382 user and 8 system CPU-minutes. Every row reads as in the run of commit d25471d within its printed digits, because between the two only documents, comments, one restated check of the closed decks' start with the same threshold, and CI's package list changed.

.. list-table:: Benches of the CI run of commit 164a464: wall time from the bench's own time note, or for a deck bench the spread of its run folders' file times summed over its runs
   :header-rows: 1

   * - bench
     - wall tt, slow, fast (s)
     - CPU-seconds tt, slow, fast
   * - loop
     - 2370, 1439, 1632
     - 4002, 2086, 2358
   * - ripple
     - 650, 642, 775
     - 1073, 1042, 1294
   * - dj
     - 1543, 1455, 1889
     - 751, 729, 816
   * - model
     - 1101, 1061, 1248
     - 687, 678, 814
   * - gain
     - 305, 276, 349
     - 215, 218, 256
   * - bias
     - 9, 9, 12
     - 8, 9, 15
   * - vco, 3 runs (deck)
     - 700 summed
     - not printed, at most the wall of its one-thread runs
   * - pfdcp, 23 runs (deck)
     - 2109 summed
     - not printed, at most the wall of its one-thread runs
   * - paths, 43 runs (deck)
     - 2328 summed
     - not printed, at most the wall of its one-thread runs
   * - logic
     - 89
     - not printed

The benches' walls add to 21,991 s because they overlap. The benches with a time note took 17,221 CPU-seconds, and the deck benches at most 5,137 more. Against the release's 45 minutes and 240 CPU-minutes for the whole ``.ci/run`` this run misses both, and on 2 cores it would need about 195 minutes.

Run time against the targets
----------------------------

The rows must take at most 330 CPU-minutes and the whole signoff run 50 minutes on 8 cores. They took about 390 and 55. Because the machine is CPU-bound throughout, both targets come down to the rows' CPU time, which must fall by about 60 CPU-minutes, a sixth.

Where the CPU goes
   The transistor oscillator, with its buffer and divider, sets the cost of every transistor deck: 1.3 to 2 CPU-seconds per ns at 5 ps whether the loop is closed or not, and about 1.6 times that at 3.125 ps. Repeated eight side by side, each of the runs below took the CPU-seconds given (``/work/runs/s6/prof``, decks of the signoff run of commit 88d0369). Side by side the runs take about 17% more CPU than alone (75.7 against 88.5 CPU-seconds on average for the held deck at tt, eight copies).

   .. list-table:: CPU-seconds of each bench's parts at one corner
      :header-rows: 1

      * - bench and corner
        - parts
      * - ripple tt
        - start 608, quiet run 339, rippled run 333, band search and check 163
      * - dj tt
        - quiet run 228, rippled run 235, band search and check 143
      * - loop slow
        - start 472, ten-cycle runs 420, fits 390 (charge transfer 186), band search 80, settling runs about 650
      * - model tt
        - fits about 450 (charge transfer 162, tuning sweep 80), cold start 41, ripple 29, noise budget 25 and more

   Bench loop at tt adds the whole run's lock and aligned runs. Measured alone in a process, the lock run from near lock took 1861 CPU-seconds at slow and at least 1912 at fast, and at tt it was not measured apart from its bench. The mismatch samples of benches pfdcp and paths take about 4,000 CPU-seconds together.

Attempts
   #. Shorter start (kept, commit 22d0829). The held runs end after feedback edge 3 and the released runs after three cycles, which moves the starts by at most 0.3 mV and 0.28 ps (design notes, Start of the closed-loop decks). Bench ripple's three starts took 1345 CPU-seconds against 1830, and the whole signoff run about 390 CPU-minutes against about 380 for the run of commit 88d0369, whose bench dj stopped early at fast and so took about 900 CPU-seconds less.
   #. Shorter whole run at tt (not kept). Stepping three cycles after the release reaches the 104-cycle run's drift at 96 cycles and saves about 250 CPU-seconds, but raises the model's error at tt from 9.60 to 11.09% (design notes, Whole run at fast).
   #. KLU for the closed decks (not kept). The held deck at tt took 60.6 CPU-seconds under KLU against 75.7 under Sparse, and stopped at its last point on a time step of 6.25e-24 s with the kit varactor's cosh out of range, also when the run was ended by a stop condition 2 ns before its end (``/work/runs/s6/speed``). Sparse stays, and the gain would have been about a fifth of the closed decks' CPU.

   The paths deck cannot be shorter, because its first reference edge at the detector moves by 0.08 to 0.43 ps against the second and each supply level needs two settled edges. What is left would change what the benches simulate: the start's frequency from one period (about 0.5 mV off the lock point), fewer mismatch samples or corners, or fewer offsets in the charge-transfer fits. None is taken, and ``ci_time`` stays in the pending list with these figures.
