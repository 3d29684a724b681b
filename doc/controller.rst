Controller
==========

The controller ``tinmere_ctrl`` (``rtl/tinmere_ctrl.sv``) is synthesisable SystemVerilog. Nearly all of it runs on ref_clk. Only a feedback edge counter and a reference watchdog run on fb_clk, which is 125 MHz nominal and at most 150 MHz. rst_n clears every flip-flop asynchronously, and its release is synchronised by two flip-flops in each clock domain. The transistor loop bench starts from the state in which the controller leaves the search (band set, preset high, pump_en low) and releases preset and pump_en together on a reference edge as the controller does, so no logic is simulated during its run.

Clock domain crossings
----------------------

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Signal
     - Direction
     - Scheme
   * - feedback count
     - fb_clk to ref_clk
     - 10-bit binary counter with a registered Gray copy on fb_clk. The Gray value is captured on the falling edge of ref_clk, resynchronised on the rising edge and converted to binary. In lock the feedback edges line up with the rising reference edges, so the falling-edge capture keeps the count half a period away from them and the edge difference does not dither.
   * - ref_toggle
     - ref_clk to fb_clk
     - toggles on every falling edge of ref_clk, two flip-flops and a previous-value flip-flop on fb_clk
   * - ref_lost
     - fb_clk to ref_clk
     - level held until acknowledged. Two flip-flops on ref_clk, whose output is sent back as the acknowledge through two flip-flops on fb_clk.
   * - wide
     - analog to ref_clk
     - asynchronous, two flip-flops
   * - lock
     - output
     - lock_q (ref_clk) AND NOT ref_lost (fb_clk), so a stopped reference clears lock without a ref_clk edge

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - ref_clk
     - in
     - 125 MHz reference, clock of the controller
   * - rst_n
     - in
     - asynchronous reset, active low. Register writes are ignored until two ref_clk cycles after its release.
   * - fb_clk
     - in
     - divider output (tank / 32)
   * - wide
     - in
     - high when the last up or dn pulse of the phase detector was wider than about 2 ns, asynchronous
   * - reg_we
     - in
     - register write enable, sampled on the rising edge of ref_clk
   * - reg_addr[2:0]
     - in
     - register address
   * - reg_wdata[7:0]
     - in
     - write data
   * - reg_rdata[7:0]
     - out
     - read data, combinational from reg_addr
   * - band[3:0]
     - out
     - band code to b0..b3 (band[0] to b0), code 0 is the highest band
   * - en
     - out
     - oscillator and bias enable
   * - fast
     - out
     - bias filter bypass
   * - preset
     - out
     - vctrl preset to vmid
   * - pump_en
     - out
     - charge pump enable
   * - trim[1:0]
     - out
     - pump trim to trim1, trim0
   * - div_rst_n
     - out
     - divider reset, active low (the analog top level's rst_n)
   * - lock
     - out
     - lock indicator

Every output except lock and reg_rdata comes straight from a flip-flop. After reset the outputs are band 8, en 0, fast 0, preset 1, pump_en 0, trim 01, div_rst_n 0 and lock 0.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - Address
     - Name
     - Contents
   * - 0
     - CTRL
     - read and write, reset 0x13
   * - 1
     - BAND
     - manual code read and write, found code read only, reset 0x88
   * - 2
     - STATUS
     - read only except the sticky bits, which clear on a write of 1
   * - 3
     - COUNT
     - read only
   * - 4 to 7
     -
     - read as 0, writes ignored

.. list-table:: CTRL
   :header-rows: 1
   :widths: 10 20 10 60

   * - Bit
     - Field
     - Reset
     - Function
   * - 0
     - enable
     - 1
     - 0 stops the sequencer (state OFF, en low, divider in reset) and clears cal_fail. Setting it again starts a cold start.
   * - 1
     - auto_recal
     - 1
     - loss of lock restarts the band search
   * - 2
     - manual
     - 0
     - the band search is skipped and the manual code of BAND is used
   * - 5:4
     - trim
     - 01
     - pump trim, drives trim[1:0]
   * - 3, 7:6
     -
     - 0
     - reserved, read as 0

.. list-table:: BAND
   :header-rows: 1
   :widths: 10 20 10 60

   * - Bit
     - Field
     - Reset
     - Function
   * - 3:0
     - manual_code
     - 8
     - code used when CTRL.manual is set
   * - 7:4
     - found_code
     - 8
     - code chosen by the last search (the manual code in manual mode)

.. list-table:: STATUS
   :header-rows: 1
   :widths: 10 20 70

   * - Bit
     - Field
     - Function
   * - 0
     - lock
     - lock as seen in the ref_clk domain
   * - 1
     - loss_sticky
     - set on every loss of lock, cleared by writing 1
   * - 2
     - ref_loss_sticky
     - set when the watchdog saw the reference stop, cleared by writing 1
   * - 3
     - cal_fail
     - search or lock failed and the sequencer holds. Cleared by writing CTRL.enable to 0.
   * - 7:4
     - state
     - sequencer state (table below)

COUNT holds the last count minus its window from the band search or check, as a signed byte saturated at -128 and 127.

.. list-table:: Sequencer states
   :header-rows: 1
   :widths: 10 22 68

   * - State
     - Name
     - Outputs and action
   * - 0
     - OFF
     - en low, divider in reset, preset high
   * - 1
     - BIAS_FAST
     - en and fast high for 63 cycles
   * - 2
     - BIAS_WAIT
     - en high for 188 cycles
   * - 3
     - SEARCH_SETTLE
     - divider released, preset high, trial code applied, 16 cycles
   * - 4
     - SEARCH_COUNT
     - fb_clk counted over the step's window
   * - 5
     - CHECK_SETTLE
     - 16 cycles on the check code
   * - 6
     - CHECK_COUNT
     - fb_clk counted over 512 cycles
   * - 7
     - FINAL_SETTLE
     - 16 cycles on the chosen code when it is not the last one counted, or on the manual code
   * - 8
     - ACQUIRE
     - preset low, pump on, lock attempts
   * - 9
     - LOCKED
     - lock high, loss of lock watched
   * - 10
     - FAIL
     - cal_fail high, preset high, pump off, band held

Sequence
--------

The controller starts by itself when reset is released, since CTRL.enable resets to 1. en and fast rise together and fast falls after 63 reference cycles (0.504 us). After 188 more cycles (1.504 us) the divider is released and the band search begins. In the analog top level en drives both the bias and the oscillator core, so the tail starts with the bias and its gate settles through the filter during the wait. The first count window opens 266 cycles (2.128 us) after en rises. Every bias that the bank and the varactor see has settled by then, because fast bypasses each bias filter and switches in a charging leg for vsw, so the fast phase is not lengthened (bench bias, row bias_settling).

The search is a 4-step successive approximation with vctrl held at vmid. The first trial is code 8. At each step the bank settles for 16 cycles and fb_clk is counted over 128, 128, 256 and 256 cycles for bits 3 to 0. A count above the window means the oscillator is fast, so the bit is kept and the code moves to a lower band. A count equal to the window or below clears the bit, except at the last step, where only a count 2 or more below the 256-cycle window clears it. One count of that window is 15.6 MHz, so a code kept at that step while slow lies less than 31.3 MHz below the target, and the check usually keeps it, whereas the next faster code can lie a whole band step above the target.

A check then counts 512 cycles on the resulting code. One count of this window is 7.8 MHz of oscillator frequency. A count within 3 of 512 keeps the code, because its vmid frequency then lies less than 31.3 MHz from the target, which is about half a band step. Otherwise the code steps to code+1 (the next lower band) while the count stays above 512, and to code-1 while it stays below, and each new code is counted again. A count that falls within 3 of 512 ends the check on its code. When the count crosses to the other side, the one of the last two codes whose count lies nearer 512 is chosen (on a tie, the last one), so the chosen band's vmid frequency lies within half a band step plus 7.8 MHz of the target, 35.8 MHz for a 56 MHz step. If the check must step beyond code 15 while fast, or beyond code 0 while slow, cal_fail is set and the sequencer holds.

Preset then opens and the pump is enabled. When the first check window keeps the code, a cold start reaches the pump 12.9 us after reset release and asserts lock 17.0 us after it (bench logic, case cold_start). Each further check window adds 4.2 us. The 512-cycle lock run alone is 4.1 us.

Lock detection
--------------

Each reference cycle the number of new feedback edges minus one is added to an accumulator, so a steady frequency error of any size grows without bound. An attempt starts with the accumulator cleared. A cycle in which the synchronised ``wide`` is high, or in which the accumulator leaves -1 to +1, ends the attempt and starts a new one from zero. Lock is asserted when an attempt has run 512 cycles. After any loss of lock, until the next reset or disable, an attempt must run 4096 cycles instead. A 5 MHz error moves the phase 10 ps a cycle, so it crosses the 2 ns window in far fewer than 512 cycles, and it gains more than one count in 4096 cycles.

If lock is not reached within 8192 cycles (65.5 us) of entering ACQUIRE, cal_fail is set and the sequencer holds.

In LOCKED the accumulator keeps running. Lock is lost when it moves by 2 or more from its value at lock, or when the watchdog reports a stopped reference. A loss sets loss_sticky. With auto_recal set the band search restarts, otherwise the controller returns to ACQUIRE with the accumulator cleared and the time-out restarted.

The watchdog counts fb_clk cycles in which the synchronised ref_toggle has not changed. After four such cycles it raises ref_lost, which clears lock at once and reaches the ref_clk domain as ref_loss_sticky when the reference returns. Lock falls 7 fb_clk cycles after the last reference edge. A reference loss during the search restarts the search, and during ACQUIRE it starts a new attempt.

Implementation
--------------

``yosys -p "read_slang rtl/tinmere_ctrl.sv; synth -top tinmere_ctrl"`` maps it to 198 flip-flops (11 of them on the falling edge of ref_clk) and about 980 gates, and slang reports no warning. ``verilator --lint-only -Wall rtl/tinmere_ctrl.sv`` is clean. ``make logic`` runs both and then the bench. The fb_clk domain holds 31 flip-flops: the counter and its Gray copy, the watchdog and the reset synchroniser.

Verification
------------

Bench ``logic`` (``tclsh benches/logic.tcl``, Icarus Verilog with ``-g2012``) closes the controller's loops around a behavioural loop written in SystemVerilog (``benches/logic/loop_model.sv``). The oscillator takes each band's frequency at vmid from a table, adds 125 MHz/V within vmid ± 0.4 V and half of that beyond, and limits vctrl to 0.4 V to vdd - 0.4 V, so a band is 112.5 MHz wide. fb_clk is the oscillator phase divided by 32. A tri-state phase detector drives a 1.5 mA pump (scaled by trim) into R = 4.65 kohm, C1 = 46 pF and C2 = 1.5 pF. The charge of each pulse goes on C1 and C2 and the charge through R reaches the oscillator as a phase kick, limited by the headroom left to vctrl. preset holds vctrl at vmid, and ``wide`` is raised when a pulse is wider than 2 ns. The frequency is constant between events, so the run is fast.

The band tables are in ``tests/cases/``. ``bands_tt.txt`` follows the band ends of bench vco at tt (3.608 to 4.377 GHz) with 1/sqrt(C) spacing, which gives a step of 55 MHz at code 0 and 44.5 MHz near 4 GHz. ``bands_step56.txt`` has a uniform step of 56 MHz, the plan's step, which is the harder case for the lock point. ``tests/cases/logic.cases`` lists the cases:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - Checks
   * - registers
     - reset values, every register written and read back, read-only and unused bits, trim output, disable, manual band locking on its code without a search
   * - cold_start
     - en, fast (504 ns) and divider release (2.008 us after en), preset and pump, lock, lock point, COUNT after the search, cold start time
   * - reset
     - rst_n asserted in a search window and in a check window, outputs at their reset values 1 ns later, then a full cold start to lock
   * - slide_tt, slide_step56
     - band grid slid across one band step in 2 MHz increments at 8 reference-to-feedback phases, lock reached and the lock point within 36 MHz of the band's vmid frequency every time
   * - band_shift
     - bands moved 1.5 steps after lock, away from the lock point, so the target leaves the band's reach: lock falls, loss_sticky set, the search reruns, lock returns no sooner than 4096 cycles after the pump starts, loss_sticky kept on a write of 0 and cleared by a write of 1
   * - beyond_low, beyond_high
     - target 0.9 of a step beyond code 15's and code 0's reach: cal_fail, state FAIL, band held at the end code with the pump off, no lock, cal_fail cleared by disabling
   * - reference_stop
     - reference stopped for 1 us after lock: lock falls within 8 fb_clk cycles, both sticky bits set, a search follows the return and lock returns
   * - reference_gap_manual
     - the same gap with auto_recal off: lock returns on the same band without a search, no sooner than 4096 cycles after the reference
   * - held_cold
     - oscillator held 5 MHz off from reset: lock never asserted in 100 us, cal_fail set
   * - held_after_loss, held_after_loss_manual
     - oscillator held 5 MHz off after lock, with auto_recal on and off: lock falls and is never asserted again in 100 us, cal_fail set

The bench then runs the cases of ``tests/cases/logic_model.cases`` (band shifts of 1.5 and 2.5 steps, reference stop and gap, oscillator held off after lock) on the ngspice model through d_cosim, with the fixed tt fit of ``tests/cases/model_tt.fit`` (Behavioural loop model, section Fitting). A model case that fails and stays in is listed with its reason in ``tests/cases/logic_misses.txt``, and a listed case that passes fails the bench until it leaves the list. No case is listed at present.

A reset test (``benches/logic/tb_reset.sv``) asserts rst_n with fb_clk stopped, as the divider is held in reset, and counts the output bits that are X or Z in reset and six cycles after the release, reg_rdata at every address included.

The bench prints each failed check by name, then ``failures`` and ``reset_unknowns``. A compile error, a case that does not finish or a missing band table makes it exit non-zero. The Icarus cases take about 70 s of one core and the model cases about 5 minutes. Every case runs as a process of its own, at most four at once, with its log in a folder of its own (``cases/NAME`` and ``model_cases/NAME`` in the run folder). The whole bench took 1 min 35 s of wall time with the cases side by side (signoff sim, commit f952d05) against 5 min 19 s one after another (signoff sim, commit 593fcc8), both runs made at the same time.

.. list-table:: Bench logic at tt, commit dd41d7e
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Result
   * - failed checks (specification's limit 0)
     - 0 of 532
   * - unknown output bits after reset (specification's limit 0)
     - 0
   * - worst lock point from vmid, tt table (step 44.5 MHz)
     - 26.8 MHz
   * - worst lock point from vmid, 56 MHz step
     - 30.0 MHz
   * - cold start, reset release to lock
     - 17.0 us
   * - lock fall after the reference stops
     - 7 fb_clk cycles

The model has no static phase error, no noise and no loop delay, and vctrl has no ripple. The cold start time here is that of the behavioural loop. The fault ``tests/faults/logic_gray_decode.patch`` breaks the Gray to binary conversion of the count, and the bench then reports over 400 failed checks.
