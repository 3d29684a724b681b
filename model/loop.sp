* tinmere behavioural loop. The bench gives the parameters, the reference, the
* analysis, and drivers of b0 to b3, preset, pump_en, trim0, trim1 and the
* event node divider_enable.

* oscillator and feedback divider
nvco vctrl b0 b1 b2 b3 fb excess vco
.model vco vco_model inductance={inductance} vdd={vdd} vmid={vmid} fref={fref} divide={divide}
+ phase0={phase0} centre={centre}
+ below0={below0} below1={below1} below2={below2} below3={below3}
+ fitted0={fitted0} fitted1={fitted1} fitted2={fitted2} fitted3={fitted3}
+ above0={above0} above1={above1} above2={above2} above3={above3}
+ cubic_low={cubic_low} cubic_high={cubic_high}
+ outside0={outside0} outside1={outside1} outside2={outside2} outside3={outside3}
+ below_outside0={below_outside0} below_outside1={below_outside1} below_outside2={below_outside2} below_outside3={below_outside3}
+ fitted_outside0={fitted_outside0} fitted_outside1={fitted_outside1} fitted_outside2={fitted_outside2} fitted_outside3={fitted_outside3}
+ above_outside0={above_outside0} above_outside1={above_outside1} above_outside2={above_outside2} above_outside3={above_outside3}

* filter and pump
nfilter vctrl c1_top preset vmid vdd filter
.model filter loop_filter_model r={r} c1={c1} c2={c2} threshold={vdd/2}
npump up dn pump_on trim0 trim1 vctrl vdd 0 pump
.model pump charge_pump_model i_up={i_up} i_dn={i_dn} threshold={vdd/2}
+ up_capacitance={up_capacitance} dn_capacitance={dn_capacitance}
+ age0={pulse_age0} age1={pulse_age1} age2={pulse_age2} age3={pulse_age3} age4={pulse_age4}
+ age5={pulse_age5} age6={pulse_age6} age7={pulse_age7} age8={pulse_age8} age9={pulse_age9}
+ up_gain0={up_gain0} up_gain1={up_gain1} up_gain2={up_gain2} up_gain3={up_gain3} up_gain4={up_gain4}
+ up_gain5={up_gain5} up_gain6={up_gain6} up_gain7={up_gain7} up_gain8={up_gain8} up_gain9={up_gain9}
+ dn_gain0={dn_gain0} dn_gain1={dn_gain1} dn_gain2={dn_gain2} dn_gain3={dn_gain3} dn_gain4={dn_gain4}
+ dn_gain5={dn_gain5} dn_gain6={dn_gain6} dn_gain7={dn_gain7} dn_gain8={dn_gain8} dn_gain9={dn_gain9}
+ level0={pump_level0} level1={pump_level1} level2={pump_level2} level3={pump_level3} level4={pump_level4}
+ level5={pump_level5} level6={pump_level6} level7={pump_level7} level8={pump_level8} level9={pump_level9}
+ up_share0={up_share0} up_share1={up_share1} up_share2={up_share2} up_share3={up_share3} up_share4={up_share4}
+ up_share5={up_share5} up_share6={up_share6} up_share7={up_share7} up_share8={up_share8} up_share9={up_share9}
+ dn_share0={dn_share0} dn_share1={dn_share1} dn_share2={dn_share2} dn_share3={dn_share3} dn_share4={dn_share4}
+ dn_share5={dn_share5} dn_share6={dn_share6} dn_share7={dn_share7} dn_share8={dn_share8} dn_share9={dn_share9}
vmid vmid 0 {vmid}

* the oscillator's control input: varactor wells, the idle pump and wiring
cload vctrl 0 {vctrl_load}

* the pump delivers its charge the measured enable time after pump_en rises
apump_enable [pump_en] [pump_en_d] enable_in
.model enable_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
apump_enable_delay pump_en_d pump_on_d enable_delay
.model enable_delay d_buffer(rise_delay={pump_enable-2e-12} fall_delay=1e-12)
apump_on [pump_on_d] [pump_on] enable_out
.model enable_out dac_bridge(out_low=0 out_high={vdd} t_rise=1e-12 t_fall=1e-12)

* clocks into the event domain; the divider's delay follows the divided phase
aclocks [ref fb] [ref_d fb_phase] clock_in
.model clock_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
adivider fb_phase fb_divided divider_delay
aenable [fb_divided divider_enable] fb_d divider_gate
.model divider_gate d_and(rise_delay=1e-12 fall_delay=1e-12)
.model divider_delay d_buffer(rise_delay={divider_delay-1e-12} fall_delay={divider_delay-1e-12})

* tri-state phase detector; the reset path sets the up and dn overlap
aone one high
.model high d_pullup(load=0)
aup one ref_d null reset up_d null up_flop
.model up_flop d_dff(clk_delay={up_delay-1e-12} reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
adn one fb_d null reset dn_d null dn_flop
.model dn_flop d_dff(clk_delay={dn_delay-1e-12} reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
areset [up_d dn_d] reset reset_gate
.model reset_gate d_and(rise_delay={overlap-2e-12} fall_delay=1e-12)
* the pump's switches follow the phase detector's outputs after their own delays
aup_switch up_d up_late up_switch
.model up_switch d_buffer(rise_delay={up_switch-1e-12} fall_delay={up_switch-1e-12})
adn_switch dn_d dn_late dn_switch
.model dn_switch d_buffer(rise_delay={dn_switch-1e-12} fall_delay={dn_switch-1e-12})
apump [up_late dn_late] [up dn] pump_drive
.model pump_drive dac_bridge(out_low=0 out_high=1 t_rise={pump_edge} t_fall={pump_edge})

* window flag for the controller: up still high 2 ns after the reference edge,
* or dn 2 ns after the feedback edge, held until the next such edge
areference_late ref_d ref_late window_delay
adivided_late fb_d fb_late window_delay
.model window_delay d_buffer(rise_delay=2e-9 fall_delay=2e-9)
awide_up up_d ref_late null null wide_up null window_flop
awide_dn dn_d fb_late null null wide_dn null window_flop
.model window_flop d_dff(clk_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
awide [wide_up wide_dn] wide window_or
.model window_or d_or(rise_delay=1e-12 fall_delay=1e-12)
