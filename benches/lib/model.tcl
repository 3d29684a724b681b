namespace eval model {
    variable pi [expr {acos(-1)}]
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    variable pump_edge 20e-12

    # fitted parameters of the loop: scalars, then lists with their lengths
    variable scalars {inductance vdd vmid fref divide centre r c1 c2 i_up i_dn up_delay dn_delay overlap
        divider_delay cubic_low cubic_high pump_enable}
    variable lists {below 4 fitted 4 above 4 outside 4 below_outside 4 fitted_outside 4 above_outside 4
        pump_level 10 up_share 10 dn_share 10}

    # the pump's charge transfer and the control input's load, with values
    # that leave the pump ideal for a fit that has none of them
    variable pulse_ages {0 20e-12 40e-12 60e-12 90e-12 120e-12 180e-12 260e-12 360e-12 450e-12}
    variable optional [list up_switch 2e-12 dn_switch 2e-12 up_capacitance 0 dn_capacitance 0 vctrl_load 0 \
        pulse_age $pulse_ages up_gain [lrepeat 10 1] dn_gain [lrepeat 10 1]]
}

proc model::number {value what} {
    if {![string is double -strict $value]} {
        error "model: $what is '$value', not a number"
    }
    return $value
}

# solve a small dense system by elimination with partial pivoting
proc model::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "model: singular system in a fit"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} continue
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            set updated {}
            foreach a [lindex $matrix $row] b [lindex $matrix $column] {
                lappend updated [expr {$a - $factor * $b}]
            }
            lset matrix $row $updated
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $matrix $row end] / [lindex $matrix $row $row]}]
    }
    return $result
}

# tank capacitance from frequency for a fixed inductance
proc model::capacitance_at {inductance frequency} {
    variable pi
    return [expr {1.0 / (pow(2 * $pi * $frequency, 2) * $inductance)}]
}

# least-squares cubic C(x) = c0 + c1 x + c2 x^2 + c3 x^3, x = vctrl - vmid
proc model::fit_band {inductance vmid vctrls frequencies} {
    if {[llength $vctrls] != [llength $frequencies]} {
        error "model: [llength $vctrls] control voltages against [llength $frequencies] frequencies"
    }
    if {[llength $vctrls] < 4} {
        error "model: a cubic needs four tuning points or more, got [llength $vctrls]"
    }
    set normal {{0 0 0 0} {0 0 0 0} {0 0 0 0} {0 0 0 0}}
    set right {0 0 0 0}
    foreach vctrl $vctrls frequency $frequencies {
        number $vctrl "a control voltage"
        if {[number $frequency "a frequency"] <= 0} {
            error "model: frequency $frequency at $vctrl V"
        }
        set x [expr {$vctrl - $vmid}]
        # scaled to pF to keep the normal equations well conditioned
        set y [expr {1e12 * [capacitance_at $inductance $frequency]}]
        set powers [list 1.0 $x [expr {$x * $x}] [expr {$x * $x * $x}]]
        for {set i 0} {$i < 4} {incr i} {
            for {set j 0} {$j < 4} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $powers $i] * [lindex $powers $j]}]
            }
            lset right $i [expr {[lindex $right $i] + [lindex $powers $i] * $y}]
        }
    }
    set coefficients {}
    foreach value [solve $normal $right] {
        lappend coefficients [expr {$value * 1e-12}]
    }
    return $coefficients
}

proc model::capacitance {coefficients x} {
    lassign $coefficients c0 c1 c2 c3
    return [expr {$c0 + $x * ($c1 + $x * ($c2 + $x * $c3))}]
}

proc model::frequency {inductance coefficients vmid vctrl} {
    variable pi
    set capacitance [capacitance $coefficients [expr {$vctrl - $vmid}]]
    if {$capacitance <= 0} {
        error "model: fitted capacitance is $capacitance F at $vctrl V"
    }
    return [expr {1.0 / (2 * $pi * sqrt($inductance * $capacitance))}]
}

# a band's cubic moved by a constant capacitance so that it runs at frequency
# at vmid, for a band measured there alone
proc model::shift_band {inductance coefficients frequency} {
    if {[llength $coefficients] != 4} {
        error "model: a cubic holds [llength $coefficients] coefficients, not 4"
    }
    number $frequency "a band's frequency at vmid"
    if {$frequency <= 0} {
        error "model: a band's frequency at vmid is $frequency Hz"
    }
    return [lreplace $coefficients 0 0 [capacitance_at $inductance $frequency]]
}

# df/dv = -f/(2C) dC/dv
proc model::kvco {inductance coefficients vmid vctrl} {
    lassign $coefficients c0 c1 c2 c3
    set x [expr {$vctrl - $vmid}]
    set slope [expr {$c1 + 2 * $c2 * $x + 3 * $c3 * $x * $x}]
    set frequency [frequency $inductance $coefficients $vmid $vctrl]
    return [expr {-$frequency * $slope / (2 * [capacitance $coefficients $x])}]
}

# straight between the points, held at the end values beyond them
proc model::interpolate {points values x} {
    if {[llength $points] != [llength $values] || [llength $points] < 2} {
        error "model: [llength $points] points against [llength $values] values"
    }
    foreach x0 [lrange $points 0 end-1] x1 [lrange $points 1 end] {
        if {$x1 <= $x0} {
            error "model: points do not rise at $x1"
        }
    }
    if {$x <= [lindex $points 0]} {
        return [lindex $values 0]
    }
    foreach x0 [lrange $points 0 end-1] x1 [lrange $points 1 end] y0 [lrange $values 0 end-1] y1 [lrange $values 1 end] {
        if {$x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $values end]
}

# vctrl for a frequency within low to high, by bisection on the fitted curve
proc model::vctrl_for {inductance coefficients vmid target low high} {
    set f_low [expr {[frequency $inductance $coefficients $vmid $low] - $target}]
    set f_high [expr {[frequency $inductance $coefficients $vmid $high] - $target}]
    if {$f_low * $f_high > 0} {
        error [format "model: %.4f GHz lies outside the fitted band between %.3f and %.3f V" [expr {$target / 1e9}] $low $high]
    }
    for {set round 0} {$round < 60} {incr round} {
        set middle [expr {0.5 * ($low + $high)}]
        set f_middle [expr {[frequency $inductance $coefficients $vmid $middle] - $target}]
        if {$f_middle * $f_low > 0} {
            set low $middle
            set f_low $f_middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# open-loop gain of the pump, filter, oscillator and divider with a pure delay,
# as magnitude and phase in degrees at an angular frequency
proc model::open_loop {loop omega} {
    variable pi
    dict with loop {}
    set ctotal [expr {$c1 + $c2}]
    set cseries [expr {$c1 * $c2 / $ctotal}]
    set magnitude [expr {$icp * $kvco / ($divide * $omega * $omega * $ctotal)
        * hypot(1.0, $omega * $r * $c1) / hypot(1.0, $omega * $r * $cseries)}]
    set phase [expr {-180.0 + (atan($omega * $r * $c1) - atan($omega * $r * $cseries) - $omega * $delay) * 180 / $pi}]
    return [list $magnitude $phase]
}

# unity-gain frequency in Hz and phase margin in degrees; the magnitude falls
# monotonically, so bisection on a log scale finds the one crossing
proc model::bandwidth_margin {loop} {
    variable pi
    foreach key {kvco icp r c1 c2 delay divide} {
        if {![dict exists $loop $key]} {
            error "model: the loop has no $key"
        }
        if {[number [dict get $loop $key] $key] < 0 || ($key ne "delay" && [dict get $loop $key] == 0)} {
            error "model: loop $key is [dict get $loop $key]"
        }
    }
    set low [expr {2 * $pi * 1e3}]
    set high [expr {2 * $pi * 1e10}]
    if {[lindex [open_loop $loop $low] 0] < 1 || [lindex [open_loop $loop $high] 0] > 1} {
        error "model: loop gain does not cross unity between 1 kHz and 10 GHz"
    }
    for {set round 0} {$round < 100} {incr round} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [open_loop $loop $middle] 0] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set omega [expr {sqrt($low * $high)}]
    return [list [expr {$omega / (2 * $pi)}] [expr {180.0 + [lindex [open_loop $loop $omega] 1]}]]
}

# a vctrl ripple of amplitude A at fref gives sidebands of Kvco A / (2 fref)
proc model::spur_dbc {kvco amplitude fref} {
    foreach {value what} [list $kvco Kvco $amplitude "ripple amplitude" $fref fref] {
        if {[number $value $what] <= 0} {
            error "model: $what is $value"
        }
    }
    return [expr {20 * log10($kvco * $amplitude / (2 * $fref))}]
}

# edge time, offset and cycle-mean vctrl, one line per feedback edge
proc model::read_transient {path} {
    if {[catch {measure::read_table $path 3} columns]} {
        error "model: $columns"
    }
    lassign $columns times offsets levels
    if {[llength $times] < 20} {
        error "model: $path holds [llength $times] edges, too few for a settling time"
    }
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        if {$later <= $earlier} {
            error "model: edge times in $path do not increase at $later s"
        }
    }
    return [list $times $offsets $levels]
}

# times after the first edge at which the offset, taken from its settled mean
# over the last window edges, first falls within each fraction of its start
proc model::settle_times {times offsets fractions {window 16} {settled ""}} {
    if {[llength $times] != [llength $offsets] || [llength $times] < 2 * $window} {
        error "model: settling needs [expr {2 * $window}] edges or more with one offset each"
    }
    if {$settled eq ""} {
        set settled 0.0
        foreach offset [lrange $offsets end-[expr {$window - 1}] end] {
            set settled [expr {$settled + $offset / $window}]
        }
    }
    set start [expr {abs([lindex $offsets 0] - $settled)}]
    if {$start < 1e-12} {
        error "model: the run starts at its settled offset, no step to follow"
    }
    set origin [lindex $times 0]
    set result {}
    foreach fraction $fractions {
        set level [expr {$fraction * $start}]
        set found ""
        set previous_time $origin
        set previous $start
        foreach time $times offset $offsets {
            set error [expr {abs($offset - $settled)}]
            if {$error <= $level} {
                # linear between the last edge above the level and this one
                set found [expr {$previous_time + ($time - $previous_time) * ($previous - $level) / ($previous - $error)}]
                break
            }
            set previous_time $time
            set previous $error
        }
        if {$found eq ""} {
            error [format "model: the error never falls to %.2f of its %.1f ps start" $fraction [expr {$start * 1e12}]]
        }
        lappend result [expr {$found - $origin}]
    }
    return $result
}

# larger relative difference of the model's settling times from the transistors'
proc model::agreement_pct {model_times transistor_times} {
    if {[llength $model_times] != [llength $transistor_times] || [llength $model_times] == 0} {
        error "model: [llength $model_times] model times against [llength $transistor_times] transistor times"
    }
    set worst 0.0
    foreach ours $model_times theirs $transistor_times {
        if {[number $theirs "a transistor settling time"] <= 0} {
            error "model: transistor settling time $theirs"
        }
        number $ours "a model settling time"
        set worst [expr {max($worst, abs($ours - $theirs) / $theirs)}]
    }
    return [expr {100.0 * $worst}]
}

# the fitted parameters as a file, one name a line with its value or values
proc model::fit_text {fit} {
    variable scalars
    variable lists
    set text ""
    foreach key $scalars {
        append text [format "%-15s %.10g\n" $key [dict get $fit $key]]
    }
    foreach {name length} $lists {
        append text [format "%-15s %s\n" $name [join [lmap value [dict get $fit $name] {format %.10g $value}]]]
    }
    variable optional
    foreach name [dict keys $optional] {
        if {[dict exists $fit $name]} {
            append text [format "%-15s %s\n" $name [join [lmap value [dict get $fit $name] {format %.10g $value}]]]
        }
    }
    return $text
}

# title, options, fitted parameters and the loop's netlist
proc model::deck_head {title fit phase0} {
    variable pump_edge
    variable root
    set text "* $title\n"
    append text ".option num_threads=1 method=trap\n"
    variable scalars
    variable lists
    set parameters [list phase0 $phase0 pump_edge $pump_edge]
    foreach key $scalars {
        lappend parameters $key [dict get $fit $key]
    }
    foreach {name length} $lists {
        if {[llength [dict get $fit $name]] != $length} {
            error "model: $name holds [llength [dict get $fit $name]] values, not $length"
        }
        set index 0
        foreach value [dict get $fit $name] {
            lappend parameters $name$index $value
            incr index
        }
    }
    variable optional
    foreach {name default} $optional {
        set values [expr {[dict exists $fit $name] ? [dict get $fit $name] : $default}]
        if {[llength $default] == 1} {
            lappend parameters $name $values
            continue
        }
        if {[llength $values] != [llength $default]} {
            error "model: $name holds [llength $values] values, not [llength $default]"
        }
        set index 0
        foreach value $values {
            lappend parameters $name$index $value
            incr index
        }
    }
    foreach {name value} $parameters {
        append text ".param $name=[format %.10g $value]\n"
    }
    append text ".include [file join $root model loop.sp]\n\n"
    append text "vsupply vdd 0 {vdd}\n"
    return $text
}

proc model::reference {fit first} {
    set period [expr {1.0 / [dict get $fit fref]}]
    set high [expr {$period / 2 - 1e-12}]
    return "vref ref 0 pulse(0 {vdd} [format %.6g [expr {$first - 0.5e-12}]] 1p 1p [format %.6g $high] [format %.6g $period])\n"
}

# the first divided crossing 2 ns into the run, with fb low and ref low at
# the start, so that neither flop of the phase detector sees an edge at t = 0
proc model::first_reference {fit start_error} {
    set first [expr {[dict get $fit divider_delay] - $start_error + 2e-9}]
    while {$first < 1e-9} {
        set first [expr {$first + 1.0 / [dict get $fit fref]}]
    }
    return $first
}

proc model::control {stop step vectors} {
    variable root
    set text "\n.control\n"
    foreach module {vco loop_filter charge_pump} {
        set path [file join $root build model $module.osdi]
        if {![file exists $path]} {
            error "model: no $path, build it with make model"
        }
        append text "pre_osdi $path\n"
    }
    append text "set num_threads=1\nset wr_singlescale\nsave $vectors\n"
    append text "tran [format %.6g $step] [format %.6g $stop] 0 [format %.6g $step]\n"
    append text "wrdata @data@ $vectors\nquit\n.endc\n.end\n"
    return $text
}

# the fitted loop from a band, a preset vctrl (and c1_top, if given) and a
# start offset of fb minus ref at the first feedback edge, pump on at trim
# code 1
proc model::step_deck {fit state stop step} {
    dict with state {}
    set fref [dict get $fit fref]
    set first [first_reference $fit $start_error]
    set crossing [expr {$first + $start_error - [dict get $fit divider_delay]}]
    set phase0 [expr {-$fref * $crossing - floor(-$fref * $crossing)}]

    set text [deck_head "tinmere behavioural loop, band $band from [format %.4f $vctrl] V, start offset [format %.1f [expr {$start_error * 1e12}]] ps" $fit $phase0]
    for {set bit 0} {$bit < 4} {incr bit} {
        append text "vb$bit b$bit 0 [expr {($band >> $bit) & 1 ? "{vdd}" : "0"}]\n"
    }
    append text "vpreset preset 0 0\nvpump_en pump_en 0 {vdd}\nvtrim0 trim0 0 {vdd}\nvtrim1 trim1 0 0\n"
    append text "adivider_enable divider_enable high\n"
    append text [reference $fit $first]
    set top [expr {[info exists c1_top] ? $c1_top : $vctrl}]
    append text ".ic v(vctrl)=[format %.6g $vctrl] v(c1_top)=[format %.6g $top] v(excess)=0\n"
    append text [control $stop $step "v(ref) v(fb) v(vctrl)"]
    return $text
}

# the fitted oscillator and divided phase of loop.sp as an instance with its
# values written in, for decks that hold the kit's own parameters
proc model::vco_card {fit phase0 nodes} {
    set values [list inductance [dict get $fit inductance] vdd [dict get $fit vdd] vmid [dict get $fit vmid] \
        fref [dict get $fit fref] divide [dict get $fit divide] phase0 $phase0 centre [dict get $fit centre] \
        cubic_low [dict get $fit cubic_low] cubic_high [dict get $fit cubic_high]]
    foreach name {below fitted above outside below_outside fitted_outside above_outside} {
        if {[llength [dict get $fit $name]] != 4} {
            error "model: $name holds [llength [dict get $fit $name]] values, not 4"
        }
        set index 0
        foreach value [dict get $fit $name] {
            lappend values $name$index $value
            incr index
        }
    }
    set text "nvco $nodes vco\n.model vco vco_model"
    foreach {name value} $values {
        append text "\n+ $name=[format %.10g [number $value $name]]"
    }
    return "$text\n"
}

# ports of the controller in declaration order, as direction, name and width
proc model::controller_ports {path} {
    if {[catch {open $path r} handle]} {
        error "model: cannot read $path"
    }
    set text [read $handle]
    close $handle
    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*([^*]|\*+[^*/])*\*+/} $text {} text
    if {![regexp {module\s+tinmere_ctrl\s*\(([^;]*)\);} $text -> header]} {
        error "model: no tinmere_ctrl module header in $path"
    }
    set ports {}
    foreach item [split $header ,] {
        set item [string trim $item]
        if {![regexp {^(input|output)\s+(?:logic|wire|reg)?\s*(?:\[(\d+):(\d+)\])?\s*(\w+)$} $item -> direction msb lsb name]} {
            error "model: cannot read the port '$item' of tinmere_ctrl"
        }
        set width [expr {$msb eq "" ? 1 : abs($msb - $lsb) + 1}]
        lappend ports $direction $name $width
    }
    return $ports
}

# event nodes of a port, most significant bit first as d_cosim takes them
proc model::port_nodes {name width} {
    if {$width == 1} {
        return [list $name]
    }
    set nodes {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend nodes ${name}$bit
    }
    return $nodes
}

# the controller in Icarus through d_cosim on the model, with rst_n released at
# a given time. The divider runs while div_rst_n and en are high, but the
# controller counts the divided phase before that gate: gated by its own
# outputs, it counted extra edges. A register input bit (reg_we, reg_addr2 and
# so on) follows the event node that registers gives it, and is held low
# otherwise.
proc model::controller_netlist {compiled ports release {registers {}}} {
    set inputs {}
    set outputs {}
    set register_bits {}
    set drivers {ref_clk ref_d rst_n rst_n_d fb_clk fb_divided wide wide}
    foreach {direction name width} $ports {
        set nodes [port_nodes control_$name $width]
        if {$direction eq "output"} {
            lappend outputs {*}$nodes
        } elseif {[dict exists $drivers $name]} {
            lappend inputs [dict get $drivers $name]
        } elseif {[string match reg_* $name]} {
            foreach bit [port_nodes $name $width] {
                lappend register_bits $bit
                lappend inputs [expr {[dict exists $registers $bit] ? [dict get $registers $bit] : "idle"}]
            }
        } else {
            error "model: no driver for the controller input $name"
        }
    }
    foreach needed {band3 band2 band1 band0 preset pump_en trim1 trim0 div_rst_n en lock} {
        if {"control_$needed" ni $outputs} {
            error "model: the controller has no output $needed"
        }
    }
    foreach bit [dict keys $registers] {
        if {$bit ni $register_bits} {
            error "model: the controller has no register input $bit"
        }
    }
    set text "acontroller \[[join $inputs]\] \[[join $outputs]\] controller\n"
    append text ".model controller d_cosim simulation=\"ivlng\" sim_args=\[\"$compiled\"\]\n"
    append text "aidle idle low\n.model low d_pulldown(load=0)\n"
    append text "arelease \[reset_n\] \[rst_n_d\] release_bridge\n"
    append text ".model release_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)\n"
    append text "vreset reset_n 0 pwl(0 0 [format %.6g $release] 0 [format %.6g [expr {$release + 1e-12}]] {vdd})\n"
    append text "adivider_enable \[control_div_rst_n control_en\] divider_enable divider_gate\n"
    append text "acontrols \[control_band0 control_band1 control_band2 control_band3 control_preset control_pump_en control_trim0 control_trim1 control_lock\] \[b0 b1 b2 b3 preset pump_en trim0 trim1 lock\] control_levels\n"
    append text ".model control_levels dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)\n"
    return $text
}

# cold start from reset to lock with the register port idle
proc model::coldstart_deck {fit compiled ports release stop step} {
    set text [deck_head "tinmere behavioural loop, cold start under tinmere_ctrl" $fit 0]
    append text [controller_netlist $compiled $ports $release]
    append text [reference $fit 4e-9]
    append text ".ic v(vctrl)={vmid} v(c1_top)={vmid} v(excess)=0\n"
    append text [control $stop $step "v(lock) v(vctrl)"]
    return $text
}

# feedback edges of a model run as the transient file lists them: the divided
# phase's crossing plus the divider's delay, against the nearest reference edge
proc model::step_edges {table vdd divider_delay} {
    lassign $table times ref fb levels
    set half [expr {$vdd / 2}]
    set ref_edges [measure::crossings $times $ref $half rise]
    set fb_edges {}
    foreach edge [measure::crossings $times $fb $half rise] {
        lappend fb_edges [expr {$edge + $divider_delay}]
    }
    # only feedback edges within half a period of a reference edge can be
    # paired. The start edge is kept whichever side of the first reference
    # edge it falls, and then dropped, so that both runs of a step answer
    # begin at the same edge.
    if {[llength $ref_edges] < 2} {
        error "model: the model run gave [llength $ref_edges] reference edges"
    }
    set half_period [expr {0.5 * ([lindex $ref_edges 1] - [lindex $ref_edges 0])}]
    set last [expr {[lindex $ref_edges end] + 0.5 * ([lindex $ref_edges end] - [lindex $ref_edges end-1])}]
    set paired {}
    foreach edge [measure::after $fb_edges [expr {[lindex $ref_edges 0] - $half_period}]] {
        if {$edge < $last} {
            lappend paired $edge
        }
    }
    set fb_edges $paired
    if {[llength $fb_edges] < 2} {
        error "model: the model run gave [llength $fb_edges] feedback edges"
    }
    set offsets [measure::edge_offsets $ref_edges $fb_edges]
    set means [measure::cycle_means $times $levels $fb_edges]
    return [list [lrange $fb_edges 1 end] [lrange $offsets 1 end] $means]
}

# the fitted model from the transistor run's start state against that run's
# transient file; returns the larger relative difference in percent and the
# times to a half and a fifth of both
# the step answer of the model, as of the transistors, is the stepped run less
# a run started from the same state with the aligned run's offset (zero unless
# the state gives aligned_error), so both settle towards zero
proc model::agreement {fit state path step} {
    if {[catch {measure::read_table $path 2} columns]} {
        error "model: $columns"
    }
    lassign $columns times differences
    if {[llength $times] < 20} {
        error "model: $path holds [llength $times] edges, too few for a settling time"
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set answers {}
    set aligned_start [expr {[dict exists $state aligned_error] ? [dict get $state aligned_error] : 0.0}]
    foreach {name start} [list model_step [dict get $state start_error] model_aligned $aligned_start] {
        set run [dict replace $state start_error $start]
        set stop [expr {[first_reference $fit $start] + $span + 4.0 / [dict get $fit fref]}]
        set table [bench::simulate $name [step_deck $fit $run $stop $step] $stop 4]
        lassign [step_edges $table [dict get $fit vdd] [dict get $fit divider_delay]] edges offsets
        if {[llength $edges] < [llength $times]} {
            error "model: the model run gave [llength $edges] feedback edges against the transistors' [llength $times]"
        }
        lappend answers [lrange $edges 0 [expr {[llength $times] - 1}]] [lrange $offsets 0 [expr {[llength $times] - 1}]]
    }
    lassign $answers model_times stepped aligned_times aligned
    set model_differences [lmap a $stepped b $aligned {expr {$a - $b}}]

    set window [expr {[llength $times] / 2}]
    set model_settling [settle_times $model_times $model_differences {0.5 0.2} $window 0.0]
    set transistor_settling [settle_times $times $differences {0.5 0.2} $window 0.0]
    return [list [agreement_pct $model_settling $transistor_settling] $model_settling $transistor_settling]
}

# gain of each switch against its time alone: the slope of the measured net
# charge per cycle against the fb offset, in units of its own current, taken
# from the model's zero-charge offset outwards (later fb for up, earlier for dn)
proc model::pulse_gains {offsets charges zero up_current dn_current} {
    variable pulse_ages
    if {[llength $offsets] != [llength $charges] || [llength $offsets] < 4} {
        error "model: a charge transfer needs four offsets or more with one charge each"
    }
    foreach value [concat $offsets $charges [list $zero $up_current $dn_current]] {
        number $value "a charge transfer value"
    }
    if {$up_current <= 0 || $dn_current <= 0} {
        error "model: pump currents $up_current and $dn_current A"
    }
    set step 10e-12
    set reach [expr {[lindex $pulse_ages end] + $step}]
    if {$zero - $reach < [lindex $offsets 0] || $zero + $reach > [lindex $offsets end]} {
        error [format "model: offsets from %.0f to %.0f ps do not reach %.0f ps either side of %.1f ps" \
            [expr {[lindex $offsets 0] * 1e12}] [expr {[lindex $offsets end] * 1e12}] [expr {$reach * 1e12}] [expr {$zero * 1e12}]]
    }
    set up_gain {}
    set dn_gain {}
    foreach age $pulse_ages {
        set low [expr {max($age - $step, 0.0)}]
        set high [expr {$age + $step}]
        set rise [expr {[interpolate $offsets $charges [expr {$zero + $high}]] - [interpolate $offsets $charges [expr {$zero + $low}]]}]
        set fall [expr {[interpolate $offsets $charges [expr {$zero - $low}]] - [interpolate $offsets $charges [expr {$zero - $high}]]}]
        lappend up_gain [expr {$rise / ($high - $low) / $up_current}]
        lappend dn_gain [expr {$fall / ($high - $low) / $dn_current}]
    }
    foreach gain [concat $up_gain $dn_gain] {
        if {$gain <= 0} {
            error "model: net pump charge does not rise with the fb offset about $zero s"
        }
    }
    return [dict create pulse_age $pulse_ages up_gain $up_gain dn_gain $dn_gain]
}

# charge of a window less that of the same window one period earlier, with
# the samples taken straight between the points
proc model::period_change {times values start stop period} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "model: a charge needs two samples or more with one value each"
    }
    if {$stop <= $start || $start - $period < [lindex $times 0] || $stop > [lindex $times end]} {
        error "model: window from $start to $stop s and the period before lie outside the samples"
    }
    set count 400
    set width [expr {($stop - $start) / $count}]
    set total 0.0
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$start + $index * $width}]
        set weight [expr {$index == 0 || $index == $count ? 0.5 : 1.0}]
        set total [expr {$total + $weight * $width * ([sample $times $values $time] - [sample $times $values [expr {$time - $period}]])}]
    }
    return $total
}

# a value at any time within the samples, straight between them
proc model::sample {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "model: $time s lies outside the samples"
    }
    lassign [measure::bracket $times $time] low high
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    if {$t1 <= $t0} {
        return [lindex $values $low]
    }
    return [expr {[lindex $values $low] + ([lindex $values $high] - [lindex $values $low]) * ($time - $t0) / ($t1 - $t0)}]
}
