* feedback divider, tank to fb_clk, and the matching reference path

.subckt divider in_p in_n rst_n out vdd vss
xinput in_p in_n clk_tank vdd vss div_input
xprescaler clk_tank clk_half clk_half_b vdd vss div2_tspc
xcounter clk_half rst_n count vdd vss stage1 div16

* the counter's edge is resynced through the first stage and the half-rate
* clock, then released by the prescaler's next edge through a four-stage
* delay, so the resync and the release share one half-rate clock. The counter
* sits at a low count in reset, which the resync would pass on as an early
* fb_clk, so rst_n also holds synced low until the first high count has come
* through.
xretime stage1 count clk_half rst_n synced vdd vss div_retime
xedge clk_half_b synced out vdd vss edge_latch

* wire loads
* the cells abut, so the runs between them are short
cw_tank clk_tank vss 3f
cw_half clk_half vss 3f
cw_half_b clk_half_b vss 1f
cw_count count vss 2f
cw_stage1 stage1 vss 2f
cw_rst_n rst_n vss 2f
.ends divider

* ref_clk to the phase detector through the same edge latch as fb_clk. The
* input chain copies the divider input's last stages, and its clock output
* copies the prescaler's edge to clk_half_b, so both edges move alike with vdd.
* The latch takes its data from the earlier edge, which is then long settled.
.subckt ref_path in out vdd vss
xinput in ref_tank ref_clock vdd vss ref_input
xedge ref_clock ref_tank out vdd vss edge_latch
cw_clock ref_clock vss 1f
.ends ref_path
