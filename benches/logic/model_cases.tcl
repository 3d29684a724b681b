namespace eval cosim {
    variable period 8e-9
    variable release 100e-9
    variable step 100e-12
    variable relock_run 4096
    variable fall_limit 8

    # pull of the held phase on the oscillator's excess phase, in siemens
    variable hold_conductance 1.0

    variable disturbances {shift gap hold}

    variable address {CTRL 0 BAND 1 STATUS 2 COUNT 3}
    variable state {OFF 0 BIAS_FAST 1 BIAS_WAIT 2 SEARCH_SETTLE 3 SEARCH_COUNT 4 CHECK_SETTLE 5 CHECK_COUNT 6
        FINAL_SETTLE 7 ACQUIRE 8 LOCKED 9 FAIL 10}
}

proc cosim::number {value what} {
    if {![string is double -strict $value]} {
        error "cosim: $what is '$value', not a number"
    }
    return $value
}

proc cosim::read_lines {path} {
    if {[catch {open $path r} handle]} {
        error "cosim: cannot read $path"
    }
    set lines {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

# fitted model parameters, one name a line with its value or its list, as
# model::fit_text writes them
proc cosim::read_fit {path} {
    set fit [dict create]
    foreach line [read_lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        set values [lrange $fields 1 end]
        if {[dict exists $fit $name]} {
            error "cosim: $name is given twice in $path"
        }
        if {$name in $model::scalars} {
            set single 1
            if {[llength $values] != 1} {
                error "cosim: $name takes one value in $path, got [llength $values]"
            }
        } elseif {[dict exists $model::lists $name]} {
            set single 0
            if {[llength $values] != [dict get $model::lists $name]} {
                error "cosim: $name takes [dict get $model::lists $name] values in $path, got [llength $values]"
            }
        } elseif {[dict exists $model::optional $name]} {
            # the pump's charge transfer and the control input's load; the
            # model leaves the pump ideal where a fit gives none of them
            set length [llength [dict get $model::optional $name]]
            set single [expr {$length == 1}]
            if {[llength $values] != $length} {
                error "cosim: $name takes $length values in $path, got [llength $values]"
            }
        } else {
            error "cosim: unknown parameter $name in $path"
        }
        foreach value $values {
            number $value "$name in $path"
        }
        dict set fit $name [expr {$single ? [lindex $values 0] : $values}]
    }
    foreach name [concat $model::scalars [dict keys $model::lists]] {
        if {![dict exists $fit $name]} {
            error "cosim: $path gives no $name"
        }
    }
    return $fit
}

# a case per line: its name, then key=value settings
proc cosim::read_cases {path} {
    variable disturbances
    set cases {}
    foreach line [read_lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        set settings [dict create auto_recal 1]
        foreach field [lrange $fields 1 end] {
            if {![regexp {^(\w+)=(\S+)$} $field -> key value]} {
                error "cosim: case $name has a setting '$field' that is not key=value"
            }
            if {$key ni [concat cycles at auto_recal $disturbances]} {
                error "cosim: case $name has an unknown setting $key"
            }
            dict set settings $key [number $value "$key of case $name"]
        }
        foreach key {cycles at} {
            if {![dict exists $settings $key] || ![string is integer -strict [dict get $settings $key]]} {
                error "cosim: case $name needs a whole number of reference cycles for $key"
            }
        }
        set given [lmap key $disturbances {expr {[dict exists $settings $key] ? $key : [continue]}}]
        if {[llength $given] != 1} {
            error "cosim: case $name needs exactly one of $disturbances, got [llength $given]"
        }
        dict set settings kind [lindex $given 0]
        if {[dict get $settings at] <= 0 || [dict get $settings at] >= [dict get $settings cycles]} {
            error "cosim: case $name starts its [lindex $given 0] outside its run"
        }
        if {[dict get $settings auto_recal] ni {0 1}} {
            error "cosim: case $name has auto_recal [dict get $settings auto_recal]"
        }
        if {[dict exists $settings gap] && ![string is integer -strict [dict get $settings gap]]} {
            error "cosim: case $name needs a whole number of reference cycles for its gap"
        }
        lappend cases $name $settings
    }
    if {[llength $cases] == 0} {
        error "cosim: no cases in $path"
    }
    return $cases
}

# rising reference edge n is at 4 ns + n periods; a change placed at 2 ns into
# a period falls between a falling edge and the next rising one
proc cosim::change_time {cycle} {
    variable period
    return [expr {$cycle * $period + 2e-9}]
}

# mean vmid frequency step of the fitted band and its neighbours
proc cosim::band_step {fit} {
    set inductance [dict get $fit inductance]
    set high [expr {1.0 / (2 * acos(-1) * sqrt($inductance * [lindex [dict get $fit below] 0]))}]
    set low [expr {1.0 / (2 * acos(-1) * sqrt($inductance * [lindex [dict get $fit above] 0]))}]
    return [expr {($high - $low) / 2}]
}

# register accesses as {cycle we address data}, each set up at the change
# time before rising edge cycle and kept until the next one
proc cosim::register_program {settings} {
    variable address
    if {[dict get $settings auto_recal]} {
        return [list [list 0 0 [dict get $address STATUS] 0]]
    }
    return [list [list 0 0 [dict get $address CTRL] 0] [list 20 1 [dict get $address CTRL] 0x11] \
        [list 21 0 [dict get $address CTRL] 0] [list 30 0 [dict get $address STATUS] 0]]
}

# one PWL source and bridge for every register input bit that is ever high
proc cosim::register_drivers {program} {
    variable period
    set levels [dict create]
    foreach access $program {
        lassign $access cycle we address data
        set time [expr {$cycle == 0 ? 0.0 : [change_time $cycle]}]
        set bits [dict create reg_we $we]
        for {set bit 0} {$bit < 3} {incr bit} {
            dict set bits reg_addr$bit [expr {($address >> $bit) & 1}]
        }
        for {set bit 0} {$bit < 8} {incr bit} {
            dict set bits reg_wdata$bit [expr {($data >> $bit) & 1}]
        }
        dict for {name level} $bits {
            dict lappend levels $name $time $level
        }
    }
    set text ""
    set analog {}
    set events {}
    set registers [dict create]
    dict for {name changes} $levels {
        if {[lsearch -exact [lmap {time level} $changes {set level}] 1] < 0} continue
        set points {}
        set previous 0
        foreach {time level} $changes {
            if {$time == 0.0} {
                lappend points 0 $level
            } elseif {$level != $previous} {
                lappend points [format %.12g $time] $previous [format %.12g [expr {$time + 10e-12}]] $level
            }
            set previous $level
        }
        if {[lindex $points 0] != 0} {
            set points [concat {0 0} $points]
        }
        append text "vhost_$name host_$name 0 pwl([join [lmap value $points {
            expr {$value eq "1" ? "{vdd}" : $value}}]])\n"
        lappend analog host_$name
        lappend events host_${name}_d
        dict set registers $name host_${name}_d
    }
    if {[llength $analog] > 0} {
        append text "ahost \[[join $analog]\] \[[join $events]\] host_bridge\n"
        append text ".model host_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)\n"
    }
    return [list $text $registers]
}

# the disturbance of a case on the model's reference or oscillator. The vco
# model integrates its excess phase on 1 nF a cycle, so a current of 1e-9
# times a frequency into node excess moves the divided output by that frequency.
proc cosim::disturbance {fit settings} {
    variable period
    variable hold_conductance
    set at [change_time [dict get $settings at]]
    set text ""
    switch [dict get $settings kind] {
        gap {
            set back [change_time [expr {[dict get $settings at] + [dict get $settings gap]}]]
            append text [string map {"vref ref 0" "vref_free ref_free 0"} [model::reference $fit 4e-9]]
            append text [format "vref_gate ref_gate 0 pwl(0 1 %.12g 1 %.12g 0 %.12g 0 %.12g 1)\n" \
                $at [expr {$at + 1e-12}] $back [expr {$back + 1e-12}]]
            append text "bref ref 0 v=v(ref_free)*v(ref_gate)\n"
        }
        shift {
            # the bands move away from the lock point, whose side of vmid is
            # latched 1 ns before the shift
            append text [model::reference $fit 4e-9]
            set current [expr {1e-9 * [dict get $settings shift] * [band_step $fit] / [dict get $fit divide]}]
            append text [format "vside_clock side_clock 0 pwl(0 0 %.12g 0 %.12g {vdd})\n" [expr {$at - 1e-9}] [expr {$at - 1e-9 + 1e-12}]]
            append text "aside_sense \[vctrl side_clock\] \[side_now side_clock_d\] side_bridge\n"
            append text ".model side_bridge adc_bridge(in_low={vmid} in_high={vmid} rise_delay=1e-12 fall_delay=1e-12)\n"
            append text "aside side_now side_clock_d null null side_held null side_flop\n"
            append text ".model side_flop d_dff(clk_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)\n"
            append text "aside_level \[side_held\] \[side\] side_level\n"
            append text ".model side_level dac_bridge(out_low=0 out_high=1 t_rise=10e-12 t_fall=10e-12)\n"
            append text [format "vshift shift_on 0 pwl(0 0 %.12g 0 %.12g 1)\n" $at [expr {$at + 1e-12}]]
            append text [format "bshift 0 excess i=v(shift_on)*(1-2*v(side))*%.12g\n" $current]
        }
        hold {
            # a phase node tracks the excess phase through 1 S until the hold,
            # then runs at the held rate and pulls the excess phase after it
            append text [model::reference $fit 4e-9]
            set rate [expr {([dict get $fit fref] * [dict get $fit divide] + [dict get $settings hold]) / [dict get $fit divide] - [dict get $fit fref]}]
            append text [format "vhold hold_on 0 pwl(0 0 %.12g 0 %.12g 1)\n" $at [expr {$at + 1e-12}]]
            append text "chold_phase hold_phase 0 1e-9\n"
            append text [format "bhold_phase 0 hold_phase i=(1-v(hold_on))*(v(excess)-v(hold_phase))+v(hold_on)*%.12g\n" [expr {1e-9 * $rate}]]
            append text [format "bhold 0 excess i=v(hold_on)*%.6g*(v(hold_phase)-v(excess))\n" $hold_conductance]
        }
    }
    return $text
}

proc cosim::vectors {settings} {
    set vectors {control_lock control_preset control_pump_en ref_d fb_divided}
    lappend vectors {*}[model::port_nodes control_band 4] {*}[model::port_nodes control_reg_rdata 8]
    if {[dict get $settings kind] eq "shift"} {
        lappend vectors side_held
    }
    return $vectors
}

proc cosim::deck {fit compiled ports name settings osdi vcd} {
    variable release
    variable period
    variable step
    lassign [register_drivers [register_program $settings]] registers_text registers
    set stop [expr {[dict get $settings cycles] * $period}]
    set text [model::deck_head "tinmere behavioural loop, case $name under tinmere_ctrl" $fit 0]
    append text [model::controller_netlist $compiled $ports $release $registers]
    append text $registers_text
    append text [disturbance $fit $settings]
    append text ".ic v(vctrl)={vmid} v(c1_top)={vmid} v(excess)=0[expr {[dict get $settings kind] eq "hold" ? " v(hold_phase)=0" : ""}]\n"
    append text "\n.control\n"
    foreach path $osdi {
        append text "pre_osdi $path\n"
    }
    append text "set num_threads=1\nsave v(vctrl)\n"
    append text [format "tran %.12g %.12g 0 %.12g\n" $step $stop $step]
    append text "eprvcd [join [vectors $settings]] > $vcd\nquit\n.endc\n.end\n"
    return $text
}

# value changes of a VCD as name -> {time value ...}, times in seconds
proc cosim::read_vcd {path} {
    if {[catch {open $path r} handle]} {
        error "cosim: cannot read $path"
    }
    set text [read $handle]
    close $handle
    if {![regexp {\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end} $text -> count unit]} {
        error "cosim: $path has no timescale"
    }
    set scale [expr {$count * [dict get {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15} $unit]}]
    set names [dict create]
    foreach {- code name} [regexp -all -inline {\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end} $text] {
        dict set names $code $name
    }
    if {[dict size $names] == 0} {
        error "cosim: $path declares no signals"
    }
    set body [string range $text [string first {$enddefinitions} $text] end]
    if {$body eq ""} {
        error "cosim: $path has no end of definitions"
    }
    set changes [dict create]
    dict for {code name} $names {
        dict set changes $name {}
    }
    set time ""
    foreach token [lrange [regexp -all -inline {\S+} $body] 2 end] {
        if {$token in {$dumpvars $end $dumpall $dumpon $dumpoff}} continue
        if {[string index $token 0] eq "#"} {
            set value [string range $token 1 end]
            if {![string is wide -strict $value]} {
                error "cosim: $path has a garbled time '$token'"
            }
            set time [expr {$value * $scale}]
            continue
        }
        set level [string tolower [string index $token 0]]
        set code [string range $token 1 end]
        if {$level ni {0 1 x z} || ![dict exists $names $code]} {
            error "cosim: $path has a garbled change '$token'"
        }
        if {$time eq ""} {
            set time 0.0
        }
        dict lappend changes [dict get $names $code] $time $level
    }
    if {$time eq ""} {
        error "cosim: $path holds no changes"
    }
    dict set changes @end $time
    return $changes
}

# changes of a bus whose bits are listed most significant first, as
# time and value, with -1 while a bit is unknown
proc cosim::bus {changes bits} {
    set times {}
    foreach bit $bits {
        if {![dict exists $changes $bit]} {
            error "cosim: the run holds no $bit"
        }
        foreach {time level} [dict get $changes $bit] {
            lappend times $time
        }
    }
    set result {}
    foreach time [lsort -real -unique $times] {
        set value 0
        foreach bit $bits {
            set level [value_at [dict get $changes $bit] $time]
            if {$level ni {0 1}} {
                set value -1
                break
            }
            set value [expr {2 * $value + $level}]
        }
        if {[llength $result] == 0 || [lindex $result end] != $value} {
            lappend result $time $value
        }
    }
    return $result
}

# the value held at a time, x before the first change
proc cosim::value_at {history time} {
    set value x
    foreach {when level} $history {
        if {$when > $time} break
        set value $level
    }
    return $value
}

# times at which a history takes a value, from a level other than it
proc cosim::entries {history value {after -1.0}} {
    set times {}
    set previous ""
    foreach {time level} $history {
        if {$level == $value && $previous != $value && $time > $after} {
            lappend times $time
        }
        set previous $level
    }
    return $times
}

proc cosim::count_between {times start stop} {
    set count 0
    foreach time $times {
        if {$time > $start && $time <= $stop} {
            incr count
        }
    }
    return $count
}

proc cosim::first_after {times after} {
    foreach time $times {
        if {$time > $after} {
            return $time
        }
    }
    return ""
}

proc cosim::last_before {times before} {
    set found ""
    foreach time $times {
        if {$time >= $before} break
        set found $time
    }
    return $found
}

proc cosim::us {time} {
    return [format %.2f [expr {$time * 1e6}]]
}

# checks of each kind of case, in the order judged
proc cosim::check_names {settings} {
    switch [dict get $settings kind] {
        shift {
            return {{first lock} loss {sticky loss} relock {search reruns} {band moved} {relock run}}
        }
        hold {
            return {{first lock} loss {sticky loss} {never locks} cal_fail {held frequency}}
        }
    }
    if {[dict get $settings auto_recal]} {
        return {{first lock} {lock falls} {sticky flags} relock {search follows}}
    }
    return {{first lock} {lock falls} {sticky flags} relock {no search} {relock run} {auto_recal off}}
}

# checks of a case's run as {name pass detail ...}, and its notes; nominal is
# the oscillator's frequency in lock. Checks left behind by an earlier failure
# count as failed.
proc cosim::judge {name settings changes nominal} {
    lassign [judge_run $name $settings $changes $nominal] checks notes
    set judged [lmap {what ok detail} $checks {set what}]
    set reason [lindex $checks end]
    foreach check [check_names $settings] {
        if {"$name $check" ni $judged} {
            lappend checks "$name $check" 0 "not judged, since $reason"
        }
    }
    if {[llength $checks] != 3 * [llength [check_names $settings]]} {
        error "cosim: case $name judged [expr {[llength $checks] / 3}] checks"
    }
    return [list $checks $notes]
}

proc cosim::judge_run {name settings changes nominal} {
    variable period
    variable release
    variable relock_run
    variable fall_limit
    variable state

    set at [change_time [dict get $settings at]]
    set stop [expr {[dict get $settings cycles] * $period}]
    set kind [dict get $settings kind]
    set lock [dict get $changes control_lock]
    set status [bus $changes [model::port_nodes control_reg_rdata 8]]
    set band [bus $changes [model::port_nodes control_band 4]]
    set rises [entries $lock 1]
    set falls [entries $lock 0 0.0]
    set checks {}
    set notes {}

    # first lock, held until the disturbance
    set first [lindex $rises 0]
    set ok [expr {$first ne "" && $first < $at && [count_between $falls $first $at] == 0}]
    set first_band [value_at $band $at]
    lappend checks "$name first lock" $ok [expr {$first eq "" ? "lock never asserted" :
        "lock asserted [us [expr {$first - $release}]] us after reset release in band $first_band, [us $at] us into the run"}]
    if {!$ok} {
        return [list $checks $notes]
    }

    if {$kind eq "gap"} {
        set back [change_time [expr {[dict get $settings at] + [dict get $settings gap]}]]
        set last_reference [last_before [entries [dict get $changes ref_d] 1] $at]
        set fall [first_after $falls $at]
        set edges [expr {$fall eq "" ? -1 : [count_between [entries [dict get $changes fb_divided] 1] $last_reference $fall]}]
        lappend checks "$name lock falls" [expr {$fall ne "" && $fall < $back && $edges <= $fall_limit}] \
            [expr {$fall eq "" ? "lock never fell" : "lock fell after $edges fb_clk cycles without a reference edge"}]
        set seen [value_at $status [expr {$back + 500e-9}]]
        lappend checks "$name sticky flags" [expr {$seen >= 0 && ($seen & 0x6) == 0x6}] \
            [format "STATUS 0x%02x 0.5 us after the reference returned" [expr {$seen & 0xff}]]
        set since $back
    } else {
        set fall [first_after $falls $at]
        lappend checks "$name loss" [expr {$fall ne ""}] [expr {$fall eq "" ? "lock never fell" :
            "lock fell [us [expr {$fall - $at}]] us after the [expr {$kind eq "shift" ? "shift" : "hold"}]"}]
        if {$fall eq ""} {
            return [list $checks $notes]
        }
        set seen [value_at $status [expr {$fall + 100e-9}]]
        lappend checks "$name sticky loss" [expr {$seen >= 0 && ($seen & 0x2) == 0x2}] \
            [format "STATUS 0x%02x 0.1 us after the loss" [expr {$seen & 0xff}]]
        set since $fall
    }

    set states [lmap {time value} $status {expr {$time > $since ? [list $time [expr {$value < 0 ? -1 : $value >> 4}]] : [continue]}}]
    set states [concat {*}$states]
    set searched [expr {[llength [entries $states [dict get $state SEARCH_COUNT]]] > 0}]
    set relock [first_after $rises $since]

    if {$kind eq "hold"} {
        lappend checks "$name never locks" [expr {$relock eq ""}] [expr {$relock eq "" ?
            "lock stayed low for [us [expr {$stop - $fall}]] us after the loss" : "lock asserted at [us $relock] us"}]
        set end [value_at $status $stop]
        lappend checks "$name cal_fail" [expr {$end >= 0 && ($end & 0x8) && ($end >> 4) == [dict get $state FAIL]}] \
            [format "STATUS 0x%02x at the end of the run" [expr {$end & 0xff}]]
        set fail [lindex [entries $states [dict get $state FAIL]] 0]
        if {$fail ne ""} {
            lappend notes "state FAIL [us [expr {$fail - $fall}]] us after the loss"
        }

        # held rate from the feedback edges of the last half of the run
        set start [expr {max($at, $stop / 2)}]
        set edges [entries [dict get $changes fb_divided] 1 $start]
        set target [expr {$nominal + [dict get $settings hold]}]
        if {[llength $edges] < 2} {
            lappend checks "$name held frequency" 0 "fewer than two feedback edges after [us $start] us"
        } else {
            set frequency [expr {$nominal * $period * ([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
            lappend checks "$name held frequency" [expr {abs($frequency - $target) < 0.5e6}] \
                [format "oscillator %.3f MHz off lock over the last %s us" \
                [expr {($frequency - $nominal) / 1e6}] [us [expr {[lindex $edges end] - [lindex $edges 0]}]]]
        }
        return [list $checks $notes]
    }

    lappend checks "$name relock" [expr {$relock ne ""}] [expr {$relock eq "" ?
        "lock not asserted again by the end of the run at [us $stop] us" : "lock asserted again [us [expr {$relock - $since}]] us later, band [value_at $band $relock]"}]
    if {$relock eq ""} {
        return [list $checks $notes]
    }
    set pump [last_before [entries [dict get $changes control_pump_en] 1] $relock]
    set new_band [value_at $band $relock]

    if {$kind eq "shift"} {
        lappend checks "$name search reruns" $searched "search [expr {$searched ? "" : "not "}]seen after the loss"
        set side [value_at [dict get $changes side_held] $at]
        # a lower code is a higher band, so bands moved down need a lower code
        set moved [expr {($side == 1 ? 1 : -1) * ($first_band - $new_band)}]
        set steps [dict get $settings shift]
        lappend checks "$name band moved" [expr {$side in {0 1} && $moved >= floor($steps) && $moved <= ceil($steps)}] \
            "band $first_band to $new_band with the lock point [expr {$side == 1 ? "above" : "below"}] vmid"
        lappend checks "$name relock run" [expr {$pump ne "" && $relock - $pump >= ($relock_run - 2) * $period}] \
            [expr {$pump eq "" ? "pump never started" : "lock [us [expr {$relock - $pump}]] us after the pump started"}]
    } elseif {[dict get $settings auto_recal]} {
        lappend checks "$name search follows" $searched "search [expr {$searched ? "" : "not "}]seen after the reference returned"
    } else {
        set other [expr {$searched || [llength [entries $states [dict get $state SEARCH_SETTLE]]] > 0}]
        lappend checks "$name no search" [expr {!$other && $new_band == $first_band}] \
            "band $first_band before the gap, $new_band at relock, search [expr {$other ? "" : "not "}]seen"
        lappend checks "$name relock run" [expr {$relock - $since >= ($relock_run - 2) * $period}] \
            "lock returned [us [expr {$relock - $since}]] us after the reference"
        set written [value_at $status [expr {[change_time 25]}]]
        lappend checks "$name auto_recal off" [expr {$written == 0x11}] [format "CTRL 0x%02x after the write" [expr {$written & 0xff}]]
    }
    return [list $checks $notes]
}

proc cosim::simulate {work name deck stop} {
    variable period
    set path [file join $work $name.sp]
    set vcd [file join $work $name.vcd]
    set log [file join $work $name.log]
    file delete -force $vcd
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    if {[catch {exec timeout 600 ngspice -b $path >& $log} message]} {
        error "ngspice failed on $name.sp ($message), see $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach pattern {{timestep too small} {simulation(s) aborted} {no such vector} {incomplete or empty netlist}
            {unknown subckt} {error}} {
        if {[string match -nocase "*$pattern*" $text]} {
            error "$name.sp reports '$pattern', see $log"
        }
    }
    set changes [read_vcd $vcd]
    if {[dict get $changes @end] < $stop - $period} {
        error "$name.sp stopped at [us [dict get $changes @end]] us of [us $stop] us"
    }
    return $changes
}

# case name, then the reason it is a known miss
proc cosim::read_misses {path} {
    set listed {}
    foreach line [read_lines $path] {
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "$path: no reason given for '$line'"
        }
        dict set listed $name $reason
    }
    return $listed
}
