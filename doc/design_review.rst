Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the requirements and the plan. Each finding is a fault that a worked case showed, and the plan was changed to fix it. A second review of the fixed plan added the findings S1 to S3. The last column names the test or run that covers each finding, and says plainly where that test is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Band search windows of 64 cycles resolve 62.5 MHz, more than a band step. With code 8 at vmid 55 MHz above the target, the search can end one band off and leave the target out of reach, or lock on the flat end of the varactor at half the bandwidth.
     - serious
     - Windows of 128, 128, 256 and 256 cycles, a 512-cycle check that steps the code while the count stays on one side, and the nearer of the last two codes. Lock lands within 36 MHz of the band's vmid frequency.
     - Bench logic against its behavioural loop, band grid slid across one step in 2 MHz increments at 8 phases, on the tt band table and on a 56 MHz step (cases slide_tt and slide_step56).
   * - R2
     - A lock detector that compares counts within one count over 64 cycles stays locked with the loop held at a rail 0.3 MHz off, so recalibration never starts.
     - serious
     - Accumulate the feedback-minus-reference edge difference. Lock within one count for four windows, loss of lock at a move of two from the value at lock.
     - Bench logic with the bands shifted 1.5 steps after lock (case band_shift), and targets 0.9 of a step beyond code 15 and code 0 for cal_fail (cases beyond_low and beyond_high).
   * - R3
     - At the slow corner the up and dn overlap of kit flip-flops reaches 1.45 ns, and a 10% pump current error gives 161 ps of static phase error before mismatch.
     - serious
     - Up and dn currents matched within 3% over the control range at every corner, and the overlap held to 1.2 ns at the slow corner.
     - Bench pfdcp at all three corners at both ends of the control range, and its mismatch row with 20 samples.
   * - R4
     - Lock can sit where Kvco is half its nominal, poly resistance moves +21% and -16% over the corners, and the loop delay costs 8 to 11 degrees, which leaves 2.7 MHz and 47.5 degrees at the extremes.
     - serious
     - Staggered varactor biases for a flat Kvco, pump current from vdd/2 across a resistor of the filter's kind, C1/C2 of 31 and a loop designed with 6 ns of delay.
     - Bench model at every corner, with bandwidth and phase margin at the lock point and at both ends of the search's lock window, from tuning curves of the locked band and its neighbours.
   * - R5
     - A core sized for start-up has drain junctions worth 7.2 MHz/V, and bank off nodes follow a quarter of the ripple, so the supply pushing reaches 2.5 ps plus 0.6 ps in the buffer.
     - moderate
     - Cross-coupled pair with its p-well on the common source, bank off nodes held within 8% of the ripple. Budget 1.8 ps.
     - Bench dj at every corner at the locked band. The slow-corner run with code 0 outside CI is not made yet.
   * - R6
     - The divider must count 4.8 GHz at ss, 125 C and 1.71 V with low passives, above the plan's rating of its first two stages.
     - moderate
     - TSPC rated 5.0 GHz and the first static stage 2.5 GHz at that crossing.
     - Bench vco (row divider_count) at every corner. The run at the crossing outside CI is not made yet.
   * - R7
     - A missing reference freezes the logic with lock still high while dn drives vctrl to a rail.
     - moderate
     - A watchdog on fb_clk clears lock after 4 cycles without a reference edge and sets a sticky flag.
     - Bench logic with the reference stopped for 1 us after lock (case reference_stop).
   * - R8
     - The plan's CPU time came to 32 to 42 minutes on 8 cores, and a 35-minute loop run exceeded the run limit of signoff.
     - moderate
     - About 230 CPU-minutes, the transistor loop run capped at 15 minutes, and `minutes = 45` on the loop bench.
     - The wall time of a whole `signoff run` on a clean clone, recorded with each landing.
   * - R9
     - MIM capacitance moves +15% and -14%, which leaves 49 MHz below 3.90 GHz at the fast corner, and the reference's jitter share is 170 to 190 fs.
     - minor
     - Span moved to 3.58 to 4.55 GHz, jitter budget of 470 fs.
     - Bench vco at every corner, and the noise budget by source in bench model.
   * - R10
     - Cold start sums to about 19 us before oscillator and bank settling, near the 20 us stretch row.
     - minor
     - Shorter bias wait and a 16-cycle bank settle, estimate 16 to 20 us.
     - Cold start of the model under the controller at every corner, printed as the stretch row cold_start.
   * - S1
     - The supply-jitter bench of the plan leaves out div_input and the idle pump. The self-biased inverters of div_input change their input capacitance with vdd (10 fF/V per side is 7.6 MHz/V, 1.2 ps), and the pump output is the largest part of the capacitance from vctrl to ground, so a passing bench could hide a product above 3 ps.
     - serious
     - Bench dj holds the whole divider input stage with its next stages and the charge pump with its enable low, all on the rippling vdd. div_input has its own line in the pushing budget.
     - Bench dj at every corner.
   * - S2
     - After a reference gap with auto recalibration off, an accumulator that is never cleared stays near 10 and lock never returns on a good clock. Cleared after every loss instead, an oscillator stuck 5 MHz off gains only 0.32 count in 256 cycles and lock toggles.
     - serious
     - After a loss the accumulator is cleared at each new attempt, lock is asserted again only after 4096 cycles within one count, and the time-out of cal_fail is longer than that.
     - Bench logic with both cases (reference_gap_manual, held_cold, held_after_loss and held_after_loss_manual).
   * - S3
     - The plan puts the extracted band bank into the vco bench alone, so the loop and dj benches would lock a different code and tank from the drawn one, and the model would be fitted to another oscillator.
     - moderate
     - Once the bank is drawn, its extracted netlist serves the vco, dj and loop benches alike, and each bench finds its own code on that netlist.
     - Benches vco, dj and loop on the extracted bank. Not built yet, since the bank is not drawn.

Review of the first loop
------------------------

The first loop on transistors was reviewed by reading its netlists, benches, design notes and lock runs, and by rerunning parts of it. Each finding below lists what was done about it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The divider's delay moved about 1 ps/mV (0.97 at tt, 1.19 at slow), about 40 ps peak-to-peak on fb_clk for 20 mV at 10 MHz. A whole loop at tt, quiet and rippled from the same preset, gave 20.4 ps peak-to-peak at the output against the 3 ps the product is bought for. The supply_jitter row holds vctrl and cannot see it.
     - serious
     - Fixed. The counter's edge is resynchronised on the half-rate clock and released by a tank-rate edge latch, and ref_clk reaches the phase detector through a copy of the divider input's last stages and a second edge latch, so both edges move alike with vdd. The paths move -0.486 and -0.470 ps/mV at tt, -0.591 and -0.613 at slow, -0.352 and -0.330 at fast (block testbench with a fixed 4 GHz tank drive). That left 6 to 8 ps in the closed loop, most of it through the pump's reference, which was vdd/2 from an unfiltered divider, so the down current followed the ripple. The reference now reaches the pump through 200 kohm and 5 pF, and bench ripple gives 0.49, 1.51 and 1.34 ps at tt, slow and fast (commit 6014fc1).
     - Own rows feedback_supply_jitter (bench dj, at most 1.8 ps at every corner) and loop_supply_jitter (bench ripple, at most 3 ps at every corner).
   * - D2
     - In lock the edge offset and vctrl moved with a period of two or three reference cycles, with sidebands of -35 to -37 dBc between 36 and 62.5 MHz that the reference_spur row does not see.
     - serious
     - Fixed. The pump's matching loop (amplifier, up source and replica node) crossed unity at 84 MHz with no phase margin and oscillated by itself at 36 to 77 MHz, which locked to a sub-multiple of the reference. A series 18.6 kohm and 5 pF on the replica node gives it 54 to 58 degrees at every corner. The divider's kickback was ruled out on a reduced loop with a behavioural divider.
     - Own row subreference_spur (bench loop, at most -42 dBc at every corner), and the sign row lock_corners_sign. The sign row later also caught the pump's dummy node swinging 0.13 to 0.3 V with each pulse and holding charge into later cycles, fixed by a stronger dummy buffer (design notes, Dummy node out of step with vctrl).
   * - D3
     - At slow the loop had not settled in 0.8 us, because the 1 ns start error kicked vctrl by about 1 V.
     - serious
     - Partly fixed. Every corner starts 300 ps from lock at the phase detector (the reference path's delay is measured at each corner and taken out) and runs 144 reference cycles, and the bench fails rather than report an unsettled run. Ten cycles on transistors alone, stepped 200 ps and unstepped, run beside it at every corner. The creep at slow came from a start kick of the retimed divider, fixed in the divider's reset, and every corner now settles within the bench's test. Still open: the whole run takes about 34 CPU-minutes a corner, over the 30 minutes past which the two-run scheme serves, which is not built.
     - Rows lock_corners, lock_corners_wander, lock_corners_count and lock_corners_sign.
   * - D4
     - Bench dj loaded div2_tspc with 10 fF in place of div16.
     - moderate
     - Fixed. Bench dj holds the whole divider, its retiming, the reference path, the phase detector and the disabled pump as the detector's load.
     - Bench dj at every corner.
   * - D5
     - Kvco flatness was last measured on the first cut of the varactor, and the loop bench's secant Kvco read 140 MHz/V at tt and 159 at fast where bench vco read 123 and 128.
     - moderate
     - Built. Bench model measures the tuning curves of the locked band and its neighbours at the loop's 5 ps step, and judges bandwidth and phase margin at the lock point and at both ends of the search's lock window. At slow the window's high end lies beyond band 3's reach, where Kvco falls to 27 MHz/V and the bandwidth to 0.98 MHz, so the varactor's flatness at slow is still open. Three recorded attempts (design notes, Bandwidth at the top of the slow corner's band) met the bandwidth at slow only by raising feedback_supply_jitter at slow above its 1.8 ps, so the row stands as out of reach with its best figure of 0.97 MHz.
     - Bench model at every corner (rows loop_bandwidth and phase_margin).
   * - D6
     - The coil's shunt capacitance of 40 fF a side had no stated origin, with 88 MHz of ceiling margin at slow.
     - minor
     - Fixed. An octagonal two-turn coil on met5 (202 um outer, 14 um wide) and the kit's area and fringe capacitance give 47 fF at each port, 95 fF at the centre tap and 12 fF across the ports. The fixed MIM was re-centred, leaving 92 MHz above 4.10 GHz at slow and 94 MHz below 3.90 GHz at fast.
     - Bench vco at every corner.
   * - D7
     - The vsw filter's capacitor of about 20 pF looked ten times larger than a bias node needs.
     - minor
     - Wrong. With the bank attached, the off units' MIM couple the tank, and so vdd, into vsw, and only the capacitor to vss divides that at 10 MHz. At tt and code 0, vsw carries 9.8% of the ripple with 75 kohm and 20 pF and 45% with 750 kohm and 2 pF (plain deck of vco_bias and band_bank with the tank held at vdd), so the capacitor is kept. The same deck shows the off inner nodes above the plan's 8% and vsw charging in about 3 us, both listed as open.
     - Bench dj at every corner (row supply_jitter).
   * - D8
     - Band search, deck head and filter-node reader were copied in benches dj and loop.
     - minor
     - Fixed. One copy in the benches' library serves benches dj, loop, ripple and model.
     - The benches that use it, and the library's own tests.

Review of logic, model and corners
----------------------------------

The controller, the model with its noise budget and the loop at three corners were reviewed by reading the netlists, benches, design notes and datasheet, by a whole signoff run on a clean clone, by recomputing bandwidth and phase margin from the datasheet's fitted loop, and by runs of the feedback and reference paths at tt with and without local mismatch. A second reading of the fixes against the specification added the points folded into E1, E2, E3, E4 and E6 below.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Raised 20 ns into a slow lock run, the pump delivered no net charge for 1 us, because while disabled its biases sat at the rails and the matching amplifier then slewed vbp for about 190 ns. The controller enables the pump as the preset opens after the search, so every cold start met this, while every transistor bench enabled the pump from the start.
     - serious
     - Fixed. The biases, the matching loop and the dummy buffer run all the time, and pump_en acts only on the drives of the four steering switches, through pass gates with hold devices that keep both sources running into the dummy node while disabled. The charge of the first cycle after pump_en is within 1.4% of the settled charge at every corner, so enable_ns reads 4.93 ns, the wait to the next reference edge (bench pfdcp on commit 0a8e1f2 at tt and slow and e1e035f at fast). The 8 ps rise of static phase error of the earlier block deck is not seen. The static phase error is 39.4, 52.5 and 33.7 ps at tt, slow and fast, and the 2.5 ps rise at slow comes from the pass gates' 54 to 64 ps on every switch edge. The whole lock run now starts with preset held and pump_en low, releases both on one reference edge with the loop aligned, and steps the reference 300 ps late eight cycles later, and the model starts from the state at the step. The model's pump takes the enable delay measured by bench model. With this pump and the bias cell of E2 before it, bench loop on commit 015d36e counted one cycle against the error at every corner, the first past the zero crossing. On the final cells the signoff run of commit e7c2541 counts none at any corner (tt: -5.2 ps with -2.5 fC in the tightest cycle).
     - Own row pump_enable (bench pfdcp, at most 50 ns at every corner), the lock run of bench loop, row lock_corners_sign, and cold_start of bench model.
   * - E2
     - vsw reached 95% of its level 3.1 us after enable at tt and stood at 53 to 77% of it when the tail was enabled, while the first count window opens about 2.1 us after the bias, so the search's first bits were decided on band capacitances still moving.
     - serious
     - Fixed. vsw is the source of a PMOS follower, charged from vdd by a leg that fast switches in, and every varactor bias filter is bypassed by an NMOS and a PMOS while fast, from a divider at four times its former current. The controller's timing is unchanged. At the first count window the frequency error from the biases is 0.20, 0.47 and 0.06 MHz at tt, slow and fast (bench bias on commit b447889).
     - Own row bias_settling (bench bias, at most 2 MHz at every corner).
   * - E3
     - The bank's off inner nodes carried 16.7%, 12.0% and 72% of a 10 MHz ripple at code 0, against 8%, because vsw sat at 0.70 V at fast where the release PMOS is nearly off. Bench dj holds only the locked band.
     - moderate
     - Fixed. The follower's threshold tracks the release PMOS, so vsw settles at 1.15, 1.01 and 1.25 V at tt, slow and fast, and its 1/gm with an 80 pF MOS capacitor under the 20 pF MIM holds vsw at 10 MHz. The largest share on an off inner node over every code, always at code 0, is 3.96%, 5.67% and 2.78% (bench bias on commit b447889). Bench dj at code 0 (make dj-code0, on commit 73d6fd4) moves the output edges 1.468 ps at fast and 0.400 ps at slow, within the 3 ps of supply_jitter. At slow the bench itself failed, because at code 0 with vctrl at vmid the tank runs at 4.16 GHz and the retiming chose another tank edge for a few cycles under the ripple (design notes, Bench dj at code 0).
     - Own row bank_off_ripple (bench bias, at most 8% at every corner).
   * - E4
     - The feedback path's rejection rests on cancellation of two paths that each move 0.35 to 0.61 ps/mV. Three sigma of local mismatch at tt is 0.38 ps of fb_pp_ps, more than the 0.25 ps that slow had left, and no mismatch run of the paths was in CI.
     - serious
     - Built, partly met. Bench paths drives the divider, the reference path and the phase detector from fixed sources and steps vdd by 20 mV. The paths differ by -0.0237, +0.0210 and -0.0282 ps/mV at tt, slow and fast, and 20 samples at tt give a mean of -0.0232 and a sigma of 0.0068 ps/mV, so mean - 3 sigma is -0.0437 against -0.045 (bench paths on commit c27a216). The 20 samples at slow outside CI (make paths-mismatch-slow) give mean + 3 sigma of +0.0657 ps/mV, a miss. The feedback path spreads 0.0123 ps/mV there against 0.0046 for the reference path. Each path's own sensitivity is not lowered yet, and the slow run stands in the pending list.
     - Own rows path_match (every corner) and path_match_mismatch (20 samples at tt), both within 0.045 ps/mV.
   * - E5
     - The phase noise plot was drawn before the pump's matching loop was compensated, while random_jitter comes from the signoff run.
     - minor
     - Fixed. Bench model prints the free oscillator's phase noise at 1 MHz (osc_pn_1mhz_dbc, -116.69 dBc/Hz at tt on commit d0286a9) and leaves the phase noise by source in its run folder, from which scripts/plots.tcl draws the plot without rerunning a simulation.
     - Bench model at every corner, and the plot named by its run in the datasheet.
   * - E6
     - A whole signoff run took 102 minutes on 8 cores, against an aim of 30 minutes and a limit of 120, with bench loop about 60 minutes a corner and 20 minutes of faults after the rows.
     - serious
     - Built, not held with margin. At slow and fast bench loop runs the specification's two runs: a settling run with the fitted behavioural oscillator and divider on the transistor reference path, phase detector, pump and filter, and the ten transistor cycles. The whole run stays at tt, and make loop-whole runs it at slow and fast (on commit 2690892: every row met, the model within 4.92% and 7.62% of the whole runs). Transistor runs start as soon as the operating point is known, with the fits beside them, and every run of bench loop keeps the normal priority. The model-row fault reruns bench gain, which holds only the fits for bandwidth and phase margin. Bench ripple judges one and a half ripple periods, bench logic runs its cases side by side, the decks run on KLU where the kit's varactor allows it, and the pump's sample runs leave out what mismatch does not change. model_agreement meets at every corner (10.57%, 13.93% and 12.68%). Two whole runs of the same simulations took 47.8 minutes and 360 CPU-minutes (commit 753e1a2) and 62.5 minutes and 467 CPU-minutes (commit 7a0f6db), because benches dj, loop and model took up to 1.73 times the CPU time in the second, so the hour is met on a fast day and missed on a slow one (design notes, Whole signoff runs of one design). Still open: less CPU, first in the fits that benches model and loop both make and in bench dj's runs.
     - The wall time of every landing's CI, with each bench's wall and CPU time from the bench's own time note.
   * - E7
     - The bandwidth at slow misses at the search window's high end, 0.98 MHz where Kvco is 27 MHz/V at 1.31 V, and three recorded attempts met it only by raising fb_pp_ps at slow to 3.1 to 3.5 ps.
     - serious, deferred
     - Stays in the pending list as out of reach until the whole specification is built. The suspect that attempt 3 left unexamined is segment c of the varactor, biased within 0.06 V of vdd at slow. Its next attempt follows the path match of E4, which may free margin on fb_pp_ps.
     - Bench model at slow (row loop_bandwidth).

Review of the repairs
---------------------

The repairs E1 to E6 were reviewed by reading the netlists, benches, design notes and datasheet, and by a whole signoff run on a clean clone of commit e6842d5, which reproduced every figure of the README. Split runs of bench ripple's own decks, with one block's vdd pin moved to a quiet source at the corner's vdd through 0.1 ohm, located where the supply enters the closed loop.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - With the pump and bias cells of E1 and E2, bench ripple rose from 0.490, 1.509 and 1.338 ps at tt, slow and fast (commit 6014fc1) to 1.578, 2.477 and 0.919 ps, while the open-loop rows barely moved. At tt the pump on a quiet supply gives 0.300 ps, and 0.302 ps with its vdd/2 reference quiet as well, so about 1.3 ps entered through the pump's own supply pin. At slow the pump was not the path (2.432 ps with it quiet), and the bias and filter returns are designed tracking, so the slow figure is a balance of large terms. At fast the quiet pump gave 1.081 ps.
     - serious
     - Partly fixed. Bench pfdcp now holds the phase detector and pump on one supply carrying 20 mV at 10 MHz, with vctrl held from vdd and only the clocks quiet, and prints the pump's equivalent phase. It found three terms in the pump: the gate of the replica's on switch sat on bare vdd, so the matching loop passed the ripple to vbp, the dummy capacitor returned to vss, and the nmos enable pass gates took the quiet en pin while their pmos halves moved with vdd. The replica gate now sits on vdd through 200 kohm and 5 pF to vss, the dummy capacitor returns to vdd, and the pass gates and holds take en from an inverter on the pump's own vdd. The pump's figure fell from 1.175, 1.449 and 0.767 ps to 0.210, 0.164 and 0.217 ps at tt, slow and fast, with the static phase error and the enable time unchanged, and bench ripple reads 1.109, 2.047 and 1.286 ps (signoff run of commit c7379ae). Still open: in the split runs the pump's vdd pin carries 0.79 ps at tt against 0.5 ps, although bench pfdcp gives the pump about 0.12 ps at the output, and slow is above the aim of 1.5 ps. Bench ripple at slow with the cells of commit 6014fc1 put back one at a time locates about 0.42 ps of the rise at slow in the pump cell of E1, not in its supply pin, and that term is not removed yet (design notes, Pump supply path). A replay of the loop's own supply and clocks on the detector, pump and filter then showed that bench ripple judges the loop 15 to 25 ps from its lock point, where the detector's dn output leads up by 37 ps and the detector and pump's supply term is 3 to 5 times its value at lock, the operating point that bench pfdcp judges. At slow the replay gives 0.358 ps with the pump as built against 1.055 ps with the pump of 6014fc1, so the rise there is the loss of a term that cancelled the other blocks' share. A load on the dn inputs that brought the whole loop at tt to 0.275 ps raised pump_supply to 2.47 ps and was taken out, and the split runs read it as a difference of -1.68 ps, so they measure a balance rather than a share (design notes, Detector and pump charge in the whole loop). With the half-rate release of G2 bench ripple reads 1.603, 1.084 and 0.917 ps at tt, slow and fast (signoff run of commit 7fb4582), within 1.95, 2.28 and 1.77 ps, and at slow and fast within the aim of 1.5 ps. The split runs on commit 7557731 give 0.902, 1.883 and 0.814 ps with the pump's vdd quiet, so the pump's vdd still carries 0.70 ps at tt against 0.5 ps, and at slow the split is a balance (-0.80 ps). Gates on the pump's vdd that carry the enable and drive the steering switches, with the detector's drivers sized to balance the charge with equal edges, brought bench ripple to 0.61, 0.84 and 0.83 ps, but the split runs then differed by -5.4 to -4.5 ps and pump_supply read 0.65 ps at fast, so they were taken out (design notes, Steering switch drives). The pump-alone split was then withdrawn as a criterion (J2), because it adds a term between two supplies that the die does not have, and the gates are in the product again. With every closed deck started at its own lock point (J1), bench ripple reads 0.804, 0.812 and 1.010 ps with the gates against 1.768, 1.252 and 1.020 ps with the cells they replace (design notes, Start of the closed-loop decks). Closed as far as the split goes. The detector and pump's term is judged at mid-range, at the lock window's ends and over mismatch (J2), and the last two stand open at slow and under mismatch.
     - Own row pump_supply (bench pfdcp, at most 0.7 ps at every corner), row loop_supply_jitter (bench ripple), and the split runs of bench ripple (make ripple-split) recorded in the design notes.
   * - G2
     - Under mismatch at slow, 20 samples of bench paths gave mean + 3 sigma of +0.0657 ps/mV against 0.045 (one sample alone at +0.0551), because each path moves 0.33 to 0.61 ps/mV and the match is the difference of two large numbers. The feedback path spread 0.0123 ps/mV and the reference path 0.0046. 0.0657 ps/mV is 2.6 ps peak-to-peak at the phase detector for 20 mV peak.
     - serious
     - Fixed. Mismatch in div_input made the tank clock's duty cycle follow vdd, and the edge latch's ten-stage clock delay at the tank rate, whose nodes do not settle at slow, turned it into a delay change. The edge latch is now clocked by the prescaler's clk_half_b through a four-stage delay, so the resync and the release share one half-rate clock, and its output clears on the clock's falling edge from a sample taken while the clock is high. The reference path ends in a copy of the prescaler's stage. Bench vco counts no divider miscount at any corner. 20 samples of bench paths give -0.0199 to +0.0374 ps/mV at slow and -0.0210 to +0.0136 ps/mV at tt, and fb_pp_ps fell to 0.31, 0.36 and 0.78 ps at tt, slow and fast (design notes, Half-rate release with a clocked clear, and Half-rate release in the whole loop). Lvt stages after the gate and a first half-rate release whose output cleared with its enable were tried and taken out (design notes, Paths against the supply, and Half-rate release of the feedback edge).
     - Own rows path_match (every corner), path_match_mismatch (20 samples at tt) and path_match_mismatch_slow (20 samples at slow), all in CI.
   * - G3
     - CI is CPU-bound. The benches' own time notes summed to about 440 CPU-minutes (bench loop 4084, 2129 and 1986 CPU-seconds at tt, slow and fast, dj and ripple about 1800 and 1750 a corner, model 1200 to 1420, gain 330 to 400, paths about 80 a sample), so 8 cores needed 55 minutes for the rows whatever the order, and runs took 47.8 to 66 minutes.
     - serious for landing
     - Partly fixed. A band's tuning points, the pump's currents and its charge offsets each run in one deck, bench gain fits the locked band alone, and bench dj's search runs end at 10 ns. Bench dj's jitter window runs from 5 to 85 ns at 3.125 ps, bench ripple judges one period after 0.35 of one at 3.125 ps, bench vco's sweep points last 4 ns, bench pfdcp reads earlier cycles, bench model measures the neighbouring bands at vmid alone and runs shorter charge, enable, cold start and impulse decks, and bench loop fits the locked band alone and reads the step answer over 24 cycles. Bench loop's settling runs step at 10 ps under Sparse, its whole run at tt is counted to 132 cycles, and bench paths steps at 3 ps to 41 ns, each compared at every corner on the figures it feeds. The signoff run of commit 7fb4582 took 39.8 minutes for its rows and 44.3 in all, with about 300 CPU-minutes in the rows (238 in the project's own benches), against 40 minutes and 250 CPU-minutes, so the target is not met. Its rows ended with bench model at fast, which started late at a lower priority, 156 s after the lock run at tt, so the CPU that the rows need sets the wall time (design notes, Run time of bench loop, Half-rate release in the whole loop, and Whole signoff run of commit 7fb4582). The start in lock (J1), the pump's window and mismatch runs (J2) and the whole run from near lock at tt (J3) add CPU, and the targets became 50 minutes and 330 CPU-minutes of rows; the figures of each landing are under J3.
     - Each bench's wall and CPU time in every landing's closing note, and the comparisons in the design notes.
   * - G4
     - With the measured pump in the model, the controller's case held_after_loss stopped on a time step too small with vctrl at the lower rail, so bench logic went back to a fit of the ideal pump. The controller's cases no longer run on the pump as built, and a model driven into a rail (loss of lock, a missing reference) meets the same stall.
     - moderate
     - Open, part of the release work. The model pump's current is to fall smoothly to zero at the rails as the transistor pump's does, measured down to 0 V and up to vdd, with no switched factor on a derivative.
     - Bench logic on the fit of the measured pump, every case run through, with logic_gray_decode still caught (not built yet).
   * - G5
     - The tuning plot joins each band's two end points with a straight line, which hides Kvco's shape over the control range, the cause of E7.
     - minor
     - Open, part of the release work. Tuning curves at seven or more control voltages a band, for all 16 bands at every corner, as a make target outside CI, with Kvco against vctrl at the locked bands.
     - The datasheet's plots, from the run they name (not built yet).
   * - G6
     - benches/model.tcl runs three benches, loop, model and gain, in 985 lines, and the loop bench is not where a reader looks for it.
     - minor
     - Open, part of the release work. One file a bench, with shared code in benches/lib/.
     - The configuration's commands (not built yet).

Review of the pump, paths and run-time work
-------------------------------------------

The pump, paths and run-time work was reviewed by reading the changed cells and benches, by a whole signoff run on a clean clone of commit 6f9f67d, by reading the edge offsets of the closed-loop benches' own runs, and by rerunning benches ripple and pfdcp with the detector and pump of commit 9a41ce0. G2 is fixed. G1 and G3 were partly done.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - The benches that claimed to start in lock did not. Bench loop's ten transistor cycles began 161, 162 and 114 ps from lock at tt, slow and fast and still settled at their tenth cycle, and bench ripple's quiet run started 151, 151 and 104 ps off and was judged while its offset fell from 118 to -4 ps at tt. The first feedback edge came from the oscillator-alone check run, the pump was enabled from t = 0 while the divider was released at 5 ns, and vctrl was carried from a 5 ps deck into bench ripple's 3.125 ps deck.
     - serious
     - Fixed. Every closed deck holds pump_en low with the preset low and the filter free from its start vctrl, and releases pump_en on the reference edge that meets the feedback edge at the loop's own lock offset. The start comes from four short runs of the same deck at its own step and supply network: two with the pump off give vctrl for 4 GHz and the feedback edges there, and two released 40 ps apart give the offset of zero net charge. The oscillator-alone deck and the closed loop differed by about 0.58 MHz through the ideal source on vctrl, which removes the varactors' ripple at twice the tank frequency, and by a further 0.5 MHz or so through the slow settling of the varactor biases. The model's oscillator decks now hold vctrl through 1 kohm with the loop filter on it, so the model's lock point moves 4 to 6 mV towards the loop's (design notes, Oscillator-alone decks against the closed loop). The start added 451, 691 and 688 CPU-seconds to bench ripple and 430 to 695 to bench loop at each corner, and with its runs shortened it adds 464, 441 and 498 to bench ripple and 398, 324 and 500 to bench loop at tt, slow and fast (signoff run of commit d25471d), where the quiet run moves 1.94, 2.25 and 1.86 ps and the ten transistor cycles 1.54, 1.00 and 1.52 ps. Bench ripple at the lock point reads 0.804, 0.812 and 1.010 ps at tt, slow and fast with the detector and pump of the product, and 1.768, 1.252 and 1.020 ps with the cells before the enable gates, where it read 1.603, 1.084 and 0.917 ps from the old start. The quiet run moves 1.79, 2.26 and 1.65 ps over its judged window, and the ten transistor cycles 1.41, 1.07 and 1.30 ps (signoff run of commit 88d0369). With the loop started at lock, one cycle at fast read the wrong sign at -4.3 ps of error, because the varactors and the pump's output hold part of each pulse's charge on vctrl for about two cycles and the filter's charge alone lagged the error. The sign check now counts that capacitance (0.32 to 0.52 pF, read from the runs between pulses) with C2, and the same run's short runs then read no wrong-sign cycle at any corner.
     - Own rows ripple_start_range and short_start_range (at most 10 ps at every corner), with loop_supply_jitter, lock_corners_count and lock_corners_sign judged on those starts.
   * - J2
     - The pump-alone split was ill-posed: quieting one cell's vdd pin adds a term between two supplies that the die does not have, and it made the project take out a detector and pump that lowered bench ripple at every corner. pump_supply was judged at mid-range alone, where the sources' slopes are lowest, and never under mismatch.
     - serious
     - Fixed, with two figures open. The split is withdrawn as a criterion, and make ripple-split quiets a whole supply domain, the detector and pump together. The enable gates of commit 9a41ce0 are back. pump_supply stays at mid-range, and bench gain measures the same term at the lock window's two ends (0.308, 5.918 and 0.501 ps at tt, slow and fast, the worse end) from one deck generator that bench pfdcp shares. Every mismatch sample of bench pfdcp now runs the supply runs, and 20 samples at tt give 1.552 ps at three sigma against 0.7. Three recorded attempts on the detector's and the pump's drives did not bring it within the row (best 1.408 ps), so it stands in the pending list (design notes, Pump supply term under mismatch). At slow the window's high end is the pump's compliance edge, and that row stands open until the slow corner's lock window moves (E7). With the gates, static phase error is -20.64, -16.29 and -22.86 ps, -50.14 to 10.84 ps with mismatch, the enable time 4.943 ns and the lock window 2.11, 2.83 and 1.62 ns. The curve over the control range is in the datasheet (make pump-supply-curve).
     - Own rows pump_supply (bench pfdcp, mid-range), pump_supply_mismatch (20 samples at tt), pump_supply_window (bench gain, tt and fast) and pump_supply_window_slow, and loop_supply_jitter at every corner.
   * - J3
     - CI took 48.2 minutes and 345 CPU-minutes, and its serial path was the whole run at tt, which started from vmid while the loop locks 18 MHz higher. The two-run scheme was applied at slow and fast without a measured yardstick, and no per-bench CPU table set the targets.
     - serious for landing
     - Partly fixed. The whole run at tt starts near lock from the start of J1, 200 ps from the lock offset, steps 300 ps eight cycles later and is counted to 104 cycles. Against the run from vmid (signoff run of commit 7fb4582, cells before the gates) it reads 10.23 against 14.81 ps of lock error, 0.51 against 0.69 ps of wander, -67.0 against -63.16 dBc of sub-reference spur, 20.53 against 20.5 mW and 9.28 against 10.94% of model error (signoff run of commit 88d0369). The yardstick is the lock run's CPU time inside a whole signoff run. At slow the lock run from near lock took 1861 CPU-seconds at 120 cycles, about 1880 at 104, and at fast at least 1912 at 104 cycles, each over 30 minutes, so slow and fast keep the settling run and the ten transistor cycles (design notes, Whole run at fast). The acquisition from vmid runs in make loop-whole (not run since). The start's runs are shorter (held runs to feedback edge 3, released runs for three cycles). The signoff run of commit d25471d took 55 minutes on 8 cores and about 390 CPU-minutes in its rows, against 50 and 330, with every core busy throughout, and a 2-core machine would need about 207 minutes for the whole of .ci/run. Three recorded attempts on the run time (the shorter start, kept; a shorter whole run at tt and KLU for the closed decks, not kept) leave it out of reach without changing what the benches simulate, so ci_time stays in the pending list with those figures (design notes, Run time against the targets). Bench loop at tt took 2433 s. Time-outs are at least 1.5 times the measured wall times (dj 60 and model 75 minutes).
     - Each landing's closing note and the design notes: the per-bench wall and CPU table and the whole run's, and ci_time in the pending list.

A check of the first draft of these fixes found M1 to M5. M1 (no start value carried across steps, pump_en held, the start's CPU measured) and M2 (pump_supply at the window's ends and under mismatch, the gates back) are in J1 and J2. M3 (the yardstick for the two-run scheme), M4 (a per-bench CPU table) and M5 (the 2-core case and time-outs at least 1.5 times the measured wall time) are in J3.
