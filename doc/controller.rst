Controller
==========

The controller ``tinmere_ctrl`` is written in SystemVerilog and runs on ref_clk. It is not built yet. The transistor loop starts from preset codes and voltages, so no logic acts during its run.

Sequence
--------

After reset the sequencer enables the bias with ``fast`` high for 0.5 us, waits 1.5 us more, enables the tail and releases the divider. The band search is a 4-step successive approximation. At each step vctrl is preset to vmid, the bank settles for 16 reference cycles, and fb_clk is counted over windows of 128, 128, 256 and 256 reference cycles. A count above the window keeps the bit. A 512-cycle check then steps the code down a band while the count stays fast and up while it stays slow, and the nearer of the last two codes is chosen. The preset then opens and the pump is enabled.

Lock detection
--------------

The detector accumulates the difference between fb_clk and ref_clk edges. Lock is asserted when the accumulated difference stays within one count for four 64-cycle windows, and lock is lost when it moves by two or more from its value at lock. A watchdog clocked by fb_clk clears lock when ref_clk stops for 4 fb_clk cycles and sets a sticky flag.

After any loss of lock the accumulator is cleared at the start of each new attempt, and lock is asserted again only after 4096 reference cycles within one count. The cal_fail time-out is longer than that attempt. A loop that relocks by itself after a reference gap with auto recalibration off will then assert lock again, and an oscillator held 5 MHz off will never assert it.

With auto recalibration set, loss of lock restarts the search. If the check ends at code 0 or 15 with the count still fast or slow, or lock is not reached within the time-out, cal_fail is set and the sequencer holds.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Fields
   * - CTRL
     - enable, auto recalibration, manual band, pump trim
   * - BAND
     - manual code, found code
   * - STATUS
     - lock, sticky loss of lock, sticky reference loss, cal_fail, state
   * - COUNT
     - last count error
