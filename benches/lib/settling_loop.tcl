namespace eval settling {
    variable levels {spice/coil.spice spice/divider.spice}

    # tanh gain on the divided sine, which rises at about 0.7 V/ns through
    # vdd/2, for a 10 to 90% edge near 70 ps
    variable squaring 45.0

    # the behavioural oscillator's phase sets the step here, and the varactor's
    # tank is held at vdd, so these runs take 10 ps where the transistor runs
    # keep 5 ps. Under KLU the kit varactor's cosh went out of range at 10 ps
    # at fast, so these decks keep Sparse.
    variable step 10e-12
}

# the fitted oscillator and divided phase, delayed by the divider's fitted
# delay on a matched line and squared into fb_clk through 50 ohm; reference
# path, phase detector, pump, filter and bias on transistors, vctrl loaded by
# the varactor with its tank held at vdd by the coil
proc settling::deck {title fit band reference pins stop saved vectors} {
    variable levels
    variable squaring
    variable step
    set vdd $bench::vdd
    set text [bench::deck_head $title $levels "method=trap abstol=1e-10 vntol=1e-5 itl4=100" sparse]
    append text "vsupply vdd 0 {vdd}\n"
    append text "vground vss 0 0\n"
    append text "iibias vdd ibias 20u\n\n"

    for {set bit 0} {$bit < 4} {incr bit} {
        append text "vb$bit b$bit 0 [expr {($band >> $bit) & 1 ? "{vdd}" : "0"}]\n"
    }
    if {[catch {model::vco_card $fit 0 "vctrl b0 b1 b2 b3 phase excess"} card]} {
        bench::fail $card
    }
    append text $card
    append text "tdivider phase 0 delayed 0 z0=50 td=[bench::volts [dict get $fit divider_delay]]\n"
    append text "rdivider delayed 0 50\n"
    set half [bench::volts [expr {$vdd / 2}]]
    append text "bedge fb_source 0 v=$half*(1+tanh($squaring*(v(delayed)-$half)))\n"
    append text "rfb fb_source fb_clk 50\n\n"

    append text "xbias ibias en fast vtg vvar_a vvar_b vvar_c vsw vmid vdd vss vco_bias\n"
    append text "xrefpath ref_clk ref_pfd vdd vss ref_path\n"
    append text "xpfd ref_pfd fb_clk up upb dn dnb wide vdd vss pfd\n"
    append text [bench::window_load wide]
    append text "xpump up upb dn dnb pump_en trim0 trim1 vmid vctrl vdd vss charge_pump\n"
    append text "xfilter vctrl preset vmid vdd vss loop_filter\n"
    append text "xvaractor tank_p tank_n vctrl vvar_a vvar_b vvar_c vss vco_varactor\n"
    append text "xcoil tank_p tank_n vdd vss coil\n"
    foreach {node load} {vctrl 10f ref_clk 10f ref_pfd 15f fb_clk 15f up 4f upb 4f dn 4f dnb 4f
            vtg 15f vvar_a 10f vvar_b 10f vvar_c 10f vsw 15f vmid 15f} {
        append text "cw$node $node vss $load\n"
    }
    append text "\n"
    foreach {pin level} [concat {en "{vdd}" fast 0} $pins] {
        append text "v$pin ${pin}_drive 0 $level\n"
        append text "r$pin ${pin}_drive $pin 1k\n"
    }
    append text "\n$reference"

    set conditions {v(excess)=0}
    foreach node [bench::filter_nodes $bench::netlist] {
        lappend conditions "v([path $node])=$half"
    }
    append text ".ic [join $conditions]\n"
    append text ".nodeset v(xvaractor.gate_p_a)={vdd-1.1} v(xvaractor.gate_n_a)={vdd-1.1}\n"
    append text ".nodeset v(xvaractor.gate_p_b)={vdd-0.7} v(xvaractor.gate_n_b)={vdd-0.7}\n"
    append text ".nodeset v(xvaractor.gate_p_c)={vdd-0.3} v(xvaractor.gate_n_c)={vdd-0.3}\n"

    set osdi [file join $bench::root build model vco.osdi]
    if {![file exists $osdi]} {
        bench::fail "no $osdi, build it with make model"
    }
    append text "\n.control\npre_osdi $osdi\n"
    append text [string range [loop::control $stop $saved $vectors $step] [string length "\n.control\n"] end]
    return $text
}

proc settling::path {node} {
    return [expr {$node eq "vctrl" ? "vctrl" : "xfilter.$node"}]
}

proc settling::vectors {} {
    set vectors "v(ref_pfd) v(fb_clk) v(vctrl) i(vsupply)"
    foreach node [lrange [bench::filter_nodes $bench::netlist] 1 end] {
        append vectors " v([path $node])"
    }
    return $vectors
}

# feedback edges from the divider's release time on, preset held throughout
proc settling::preset_edges {fit band} {
    set hold $loop::hold_cycles
    set stop [expr {$loop::release + ($hold + 2) * $loop::ref_period}]
    set count [expr {$hold + 3}]
    set reference [loop::stepped_reference 2e-9 $count $count 0.0]
    set pins {preset "{vdd}" pump_en 0 trim0 "{vdd}" trim1 0}
    set text [deck "tinmere settling run held at preset, band $band" $fit $band $reference $pins $stop "v(fb_clk)" "v(fb_clk)"]
    lassign [bench::simulate settling_preset $text $stop 2] times fb
    set edges [measure::after [measure::crossings $times $fb [expr {$bench::vdd / 2}] rise] $loop::release]
    if {[llength $edges] <= $hold} {
        bench::fail "the behavioural divider gave [llength $edges] edges with the preset held"
    }
    return $edges
}

proc settling::stepped_deck {fit band first release stepped} {
    set count [expr {[loop::release_cycles $stepped] + 1}]
    set index [expr {$loop::hold_cycles + $loop::step_after}]
    set reference [loop::stepped_reference $first $count $index [expr {$stepped ? $loop::reference_step : 0.0}]]
    set vectors [vectors]
    set title [expr {$stepped ? "tinmere settling run from preset, reference stepped, band $band" : "tinmere settling run from preset, band $band"}]
    return [deck $title $fit $band $reference [loop::release_pins $release] [loop::release_stop $first $stepped] $vectors $vectors]
}

# the settling run in place of the whole run's lock and aligned runs, with the
# same release and step, in a folder of its own
proc settling::run {fit} {
    set band [dict get $fit band]
    set folder [file join $bench::work settling]
    file mkdir $folder
    set here $bench::work
    set bench::work $folder
    cd $folder

    set started [clock seconds]
    if {[catch {loop::release_plan [preset_edges $fit $band]} plan]} {
        bench::fail $plan
    }
    lassign $plan first release
    bench::note [format "settling run in band %d, reference from %.3f ns, preset and pump_en released at %.3f ns" \
        $band [expr {$first * 1e9}] [expr {$release * 1e9}]]
    set columns [expr {1 + [llength [vectors]]}]
    set runs [list settling_lock [stepped_deck $fit $band $first $release 1] [loop::release_stop $first 1] $columns]
    lappend runs settling_aligned [stepped_deck $fit $band $first $release 0] [loop::release_stop $first 0] $columns
    lassign [bench::simulate_all $runs] lock aligned
    bench::note "settling runs took [expr {[clock seconds] - $started}] s side by side"

    set step [loop::measure_release_step $lock $aligned]
    set result [dict merge [loop::measure_lock $lock [dict get $fit kvco] [dict get $step release_edge]] $step]
    dict set result kvco [dict get $fit kvco]
    dict set result aligned $aligned
    set bench::work $here
    cd $here
    return $result
}
