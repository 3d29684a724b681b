namespace eval measure {}

proc measure::read_table {path ncols} {
    if {![file exists $path]} {
        error "measure: no file $path"
    }
    for {set column 0} {$column < $ncols} {incr column} {
        set data($column) {}
    }
    set handle [open $path r]
    set number 0
    while {[gets $handle line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != $ncols} {
            close $handle
            error "measure: $path line $number has [llength $fields] fields, expected $ncols"
        }
        set column 0
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $handle
                error "measure: $path line $number: '$field' is not a number"
            }
            lappend data($column) $field
            incr column
        }
    }
    close $handle
    if {[llength $data(0)] == 0} {
        error "measure: $path holds no data"
    }
    set columns {}
    for {set column 0} {$column < $ncols} {incr column} {
        lappend columns $data($column)
    }
    return $columns
}

proc measure::crossings {times values level dir} {
    if {$dir ni {rise fall}} {
        error "measure: direction must be rise or fall, not '$dir'"
    }
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    set edges {}
    set previous_time [lindex $times 0]
    set previous [expr {[lindex $values 0] - $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set now [expr {$value - $level}]
        set up [expr {$previous < 0 && $now >= 0}]
        set down [expr {$previous > 0 && $now <= 0}]
        if {($dir eq "rise" && $up) || ($dir eq "fall" && $down)} {
            lappend edges [expr {$previous_time + ($time - $previous_time) * $previous / ($previous - $now)}]
        }
        set previous_time $time
        set previous $now
    }
    return $edges
}

proc measure::frequency {edges} {
    set count [llength $edges]
    if {$count < 2} {
        error "measure: frequency needs two edges or more, got $count"
    }
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    if {$span <= 0} {
        error "measure: edge times do not increase"
    }
    return [expr {($count - 1) / $span}]
}

# indices of the sorted edges either side of a time, by bisection
proc measure::bracket {edges time} {
    set low 0
    set high [expr {[llength $edges] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $edges $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [list $low $high]
}

proc measure::edge_offsets {ref fb} {
    if {[llength $ref] == 0 || [llength $fb] == 0} {
        error "measure: edge_offsets needs edges on both inputs"
    }
    set offsets {}
    foreach edge $fb {
        lassign [bracket $ref $edge] low high
        set best [lindex $ref $low]
        if {abs([lindex $ref $high] - $edge) < abs($best - $edge)} {
            set best [lindex $ref $high]
        }
        lappend offsets [expr {$edge - $best}]
    }
    return $offsets
}

proc measure::peak_to_peak {values} {
    if {[llength $values] == 0} {
        error "measure: peak_to_peak of no values"
    }
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "measure: worst of no values"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# residual of a least-squares line through edge time against edge index
proc measure::tie_pp {edges} {
    set count [llength $edges]
    if {$count < 3} {
        error "measure: tie_pp needs three edges or more, got $count"
    }
    set origin [lindex $edges 0]
    set sum_x 0.0
    set sum_y 0.0
    set index 0
    foreach edge $edges {
        set sum_x [expr {$sum_x + $index}]
        set sum_y [expr {$sum_y + ($edge - $origin)}]
        incr index
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set sxx 0.0
    set sxy 0.0
    set index 0
    foreach edge $edges {
        set dx [expr {$index - $mean_x}]
        set sxx [expr {$sxx + $dx * $dx}]
        set sxy [expr {$sxy + $dx * ($edge - $origin - $mean_y)}]
        incr index
    }
    set slope [expr {$sxy / $sxx}]
    set residuals {}
    set index 0
    foreach edge $edges {
        lappend residuals [expr {$edge - $origin - $mean_y - $slope * ($index - $mean_x)}]
        incr index
    }
    return [peak_to_peak $residuals]
}

proc measure::check_bands {lows highs} {
    if {[llength $lows] != [llength $highs]} {
        error "measure: [llength $lows] band floors against [llength $highs] band tops"
    }
    if {[llength $lows] < 2} {
        error "measure: two bands or more are needed"
    }
    foreach low $lows high $highs {
        if {$high <= $low} {
            error "measure: a band runs from $low to $high"
        }
    }
}

proc measure::band_overlap {lows highs} {
    check_bands $lows $highs
    set least {}
    for {set code 0} {$code < [llength $lows] - 1} {incr code} {
        set next [expr {$code + 1}]
        set low_a [lindex $lows $code]
        set high_a [lindex $highs $code]
        set low_b [lindex $lows $next]
        set high_b [lindex $highs $next]
        set shared [expr {min($high_a, $high_b) - max($low_a, $low_b)}]
        set narrower [expr {min($high_a - $low_a, $high_b - $low_b)}]
        set percent [expr {100.0 * $shared / $narrower}]
        if {$least eq "" || $percent < $least} {
            set least $percent
        }
    }
    return $least
}

proc measure::band_span {lows highs} {
    check_bands $lows $highs
    set floor [lindex [lsort -real $lows] 0]
    set ceiling [lindex [lsort -real $highs] end]
    return [list $floor $ceiling]
}

# x where y crosses zero, on the first segment that brackets it
proc measure::zero_crossing {xs ys} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "measure: zero_crossing needs two points or more with one y each"
    }
    foreach x0 [lrange $xs 0 end-1] x1 [lrange $xs 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        if {$x1 <= $x0} {
            error "measure: x does not increase at $x0, $x1"
        }
        if {$y0 == 0} {
            return $x0
        }
        if {($y0 < 0 && $y1 >= 0) || ($y0 > 0 && $y1 <= 0)} {
            return [expr {$x0 - $y0 * ($x1 - $x0) / double($y1 - $y0)}]
        }
    }
    error "measure: y does not cross zero between [lindex $xs 0] and [lindex $xs end]"
}

proc measure::after {edges start} {
    set kept {}
    foreach time $edges {
        if {$time >= $start} {
            lappend kept $time
        }
    }
    return $kept
}

# time average from start to the last sample, trapezoidal
proc measure::average {times values start} {
    set sum 0.0
    set begin ""
    foreach time $times value $values {
        if {$time < $start} continue
        if {$begin eq ""} {
            set begin $time
        } else {
            set sum [expr {$sum + 0.5 * ($value + $previous) * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    if {$begin eq "" || $previous_time <= $begin} {
        error "measure: no span of samples after $start"
    }
    return [expr {$sum / ($previous_time - $begin)}]
}

# mean of a waveform over each interval between successive edges
proc measure::cycle_means {times values edges} {
    set means {}
    set integral 0.0
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    set index 0
    set count [llength $times]
    set start ""
    foreach edge $edges {
        while {$index < $count && [lindex $times $index] <= $edge} {
            set time [lindex $times $index]
            set value [lindex $values $index]
            set integral [expr {$integral + 0.5 * ($value + $previous) * ($time - $previous_time)}]
            set previous_time $time
            set previous $value
            incr index
        }
        if {$start ne "" && $previous_time > $start} {
            lappend means [expr {($integral - $start_integral) / ($previous_time - $start)}]
        }
        set start $previous_time
        set start_integral $integral
    }
    return $means
}

# amplitude of the component at one frequency, over a window of whole periods
proc measure::tone_amplitude {times values start frequency} {
    set mean [average $times $values $start]
    set omega [expr {2 * acos(-1) * $frequency}]
    set span 0.0
    set sine 0.0
    set cosine 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$time < $start} continue
        set level [expr {$value - $mean}]
        set s [expr {$level * sin($omega * $time)}]
        set c [expr {$level * cos($omega * $time)}]
        if {$previous_time ne ""} {
            set step [expr {$time - $previous_time}]
            set span [expr {$span + $step}]
            set sine [expr {$sine + 0.5 * ($s + $previous_s) * $step}]
            set cosine [expr {$cosine + 0.5 * ($c + $previous_c) * $step}]
        }
        set previous_time $time
        set previous_s $s
        set previous_c $c
    }
    return [expr {2 * hypot($sine, $cosine) / $span}]
}

# cycles of a clock elapsed at a time, interpolated between its edges
proc measure::phase_at {edges time} {
    set last [expr {[llength $edges] - 1}]
    if {$last < 1} {
        error "measure: phase_at needs two edges or more"
    }
    if {$time < [lindex $edges 0] || $time >= [lindex $edges end]} {
        return {}
    }
    lassign [bracket $edges $time] low high
    set before [lindex $edges $low]
    set after [lindex $edges $high]
    return [expr {$low + ($time - $before) / ($after - $before)}]
}

# a flag's level as 0 or 1; a level between the rails is garbled
proc measure::logic_level {level vdd} {
    if {$vdd <= 0} {
        error "measure: supply of $vdd V"
    }
    if {$level < 0.2 * $vdd} {
        return 0
    }
    if {$level > 0.8 * $vdd} {
        return 1
    }
    error "measure: level $level V lies between the rails of a $vdd V supply"
}

# pulse width at which a flag turns on: midway between the widest pulse read
# as 0 and the narrowest read as 1, which must not overlap or lie far apart
proc measure::flip_width {widths flags tolerance} {
    if {[llength $widths] != [llength $flags]} {
        error "measure: [llength $widths] widths against [llength $flags] flags"
    }
    set widest_off {}
    set narrowest_on {}
    foreach width $widths flag $flags {
        if {$flag} {
            if {$narrowest_on eq "" || $width < $narrowest_on} {
                set narrowest_on $width
            }
        } elseif {$widest_off eq "" || $width > $widest_off} {
            set widest_off $width
        }
    }
    if {$widest_off eq "" || $narrowest_on eq ""} {
        error "measure: the flag never turns both off and on"
    }
    if {$widest_off >= $narrowest_on} {
        error "measure: the flag is off at $widest_off and on at $narrowest_on, not monotonic in the width"
    }
    if {$narrowest_on - $widest_off > $tolerance} {
        error "measure: the flip lies between $widest_off and $narrowest_on, wider than $tolerance"
    }
    return [expr {($widest_off + $narrowest_on) / 2.0}]
}

# change of each target edge's delay from the source edge that preceded it in
# the quiet run, rippled run minus quiet run. The source edge keeps its quiet
# index in the rippled run, so a target edge that slips past a source edge is
# still measured from the same one. Target edges before the first source edge
# are left out. Returns the quiet target times and the shifts.
proc measure::path_shifts {quiet_from quiet_to ripple_from ripple_to} {
    foreach name {quiet_from quiet_to ripple_from ripple_to} {
        if {[llength [set $name]] == 0} {
            error "measure: path_shifts has no $name edges"
        }
    }
    set count [expr {min([llength $quiet_to], [llength $ripple_to])}]
    set times {}
    set shifts {}
    for {set index 0} {$index < $count} {incr index} {
        set target [lindex $quiet_to $index]
        if {$target < [lindex $quiet_from 0]} continue
        lassign [bracket $quiet_from $target] low high
        set source [expr {[lindex $quiet_from $high] <= $target ? $high : $low}]
        if {$source >= [llength $ripple_from]} {
            error "measure: the rippled run has no source edge $source"
        }
        set quiet_delay [expr {$target - [lindex $quiet_from $source]}]
        set ripple_delay [expr {[lindex $ripple_to $index] - [lindex $ripple_from $source]}]
        set shift [expr {$ripple_delay - $quiet_delay}]
        if {$source > 0} {
            set period [expr {[lindex $quiet_from $source] - [lindex $quiet_from [expr {$source - 1}]]}]
            if {abs($shift) > 0.5 * $period} {
                error "measure: target edge $index moved by $shift s, more than half a source period"
            }
        }
        lappend times $target
        lappend shifts $shift
    }
    return [list $times $shifts]
}

# each feedback shift less the shift of the reference edge nearest in time
proc measure::relative_shifts {fb_times fb_shifts ref_times ref_shifts} {
    if {[llength $fb_times] != [llength $fb_shifts] || [llength $ref_times] != [llength $ref_shifts]} {
        error "measure: relative_shifts needs one shift for each edge"
    }
    if {[llength $fb_times] == 0 || [llength $ref_times] == 0} {
        error "measure: relative_shifts needs feedback and reference edges"
    }
    set relative {}
    foreach time $fb_times shift $fb_shifts {
        lassign [bracket $ref_times $time] low high
        set nearest $low
        if {abs([lindex $ref_times $high] - $time) < abs([lindex $ref_times $low] - $time)} {
            set nearest $high
        }
        lappend relative [expr {$shift - [lindex $ref_shifts $nearest]}]
    }
    return $relative
}
