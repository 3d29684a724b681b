* tinmere analog top level

.subckt tinmere vdd vss ref_clk ibias clk_p clk_n fb_clk b0 b1 b2 b3 en fast preset pump_en trim0 trim1 rst_n wide
xoscillator vdd vss ibias vctrl vmid tank_p tank_n clk_p clk_n fb_clk b0 b1 b2 b3 en fast rst_n tinmere_oscillator

* reference path, phase detector, pump and filter
xrefpath ref_clk ref_pfd vdd vss ref_path
xpfd ref_pfd fb_clk up upb dn dnb wide vdd vss pfd
xpump up upb dn dnb pump_en trim0 trim1 vmid vctrl vdd vss charge_pump
xfilter vctrl preset vmid vdd vss loop_filter

* wire loads
* vctrl counts against the 100 fF allowed to ground, so its route is kept short
Cwvctrl vctrl vss 10f
Cwref ref_clk vss 10f
* the reference path sits beside the divider's output, so its route to the
* phase detector matches fb_clk's
Cwref_pfd ref_pfd vss 15f
Cwup up vss 4f
Cwupb upb vss 4f
Cwdn dn vss 4f
Cwdnb dnb vss 4f
.ends tinmere

* oscillator, bias, output buffer and feedback divider, as the loop sees them
.subckt tinmere_oscillator vdd vss ibias vctrl vmid tank_p tank_n clk_p clk_n fb_clk b0 b1 b2 b3 en fast rst_n
xvco tank_p tank_n vctrl b0 b1 b2 b3 vtg vvar_a vvar_b vvar_c vsw en vdd vss vco
xbias ibias en fast vtg vvar_a vvar_b vvar_c vsw vmid vdd vss vco_bias
xbuffer tank_p tank_n clk_p clk_n vtg vdd vss cml_buffer
xdivider tank_p tank_n rst_n fb_clk vdd vss divider

* wire loads
* tank taps run from the core to the buffer and divider inputs
Cwtank_p tank_p vss 20f
Cwtank_n tank_n vss 20f
Cwvtg vtg vss 15f
Cwvvar_a vvar_a vss 10f
Cwvvar_b vvar_b vss 10f
Cwvvar_c vvar_c vss 10f
Cwvsw vsw vss 15f
Cwvmid vmid vss 15f
Cwfb fb_clk vss 15f
Cwclk_p clk_p vss 20f
Cwclk_n clk_n vss 20f
.ends tinmere_oscillator
