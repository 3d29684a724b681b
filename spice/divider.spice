* feedback divider, tank to fb_clk

.subckt divider in_p in_n rst_n out vdd vss
xinput in_p in_n clk_tank vdd vss div_input
xprescaler clk_tank clk_half clk_half_b vdd vss div2_tspc
xcounter clk_half rst_n out vdd vss div16

* wire loads
* the three cells abut, so the runs between them are short
cw_tank clk_tank vss 3f
cw_half clk_half vss 3f
cw_half_b clk_half_b vss 1f
.ends
