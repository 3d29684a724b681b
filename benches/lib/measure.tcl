namespace eval measure {}

# a number that is neither nan nor infinite, as ngspice writes them on failure
proc measure::finite {text} {
    return [expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}]
}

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
            if {![finite $field]} {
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

# time from an enable edge to the start of the first cycle from which every
# cycle's charge stays within a fraction of the settled charge, the mean of the
# last four cycles. Cycles that start before the edge are left out, and a run
# whose last four cycles still move by more than the fraction fails.
proc measure::enable_time {enable starts charges fraction} {
    if {[llength $starts] != [llength $charges]} {
        error "measure: enable_time needs one charge for each cycle"
    }
    set kept_starts {}
    set kept {}
    foreach start $starts charge $charges {
        if {![string is double -strict $start] || ![string is double -strict $charge]} {
            error "measure: cycle at '$start' with charge '$charge' is not a number"
        }
        if {[llength $kept_starts] > 0 && $start <= [lindex $kept_starts end]} {
            error "measure: cycle starts do not increase at $start"
        }
        if {$start >= $enable} {
            lappend kept_starts $start
            lappend kept $charge
        }
    }
    if {[llength $kept] < 5} {
        error "measure: only [llength $kept] cycles after the enable edge, at least 5 needed"
    }
    set settled [mean [lrange $kept end-3 end]]
    set band [expr {$fraction * abs($settled)}]
    if {$band <= 0} {
        error "measure: no settled charge after the enable edge"
    }
    foreach charge [lrange $kept end-3 end] {
        if {abs($charge - $settled) > $band} {
            error "measure: charge still moves at the end of the run ($charge against $settled)"
        }
    }
    set first [expr {[llength $kept] - 4}]
    while {$first > 0 && abs([lindex $kept [expr {$first - 1}]] - $settled) <= $band} {
        incr first -1
    }
    return [expr {[lindex $kept_starts $first] - $enable}]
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

# amplitude of the component at one frequency: the least-squares fit of a
# level, a sine and a cosine over the samples from start, with each sample
# weighted by its share of the time (trapezoids). The fit holds over any span
# of half a period or more, where a plain projection on the sine and cosine is
# wrong unless the span is a whole number of periods (it read 0.909 of the
# tone over the one and a half periods that bench ripple judges)
proc measure::tone_amplitude {times values start frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set basis_names {one sine cosine}
    foreach a $basis_names {
        set right($a) 0.0
        foreach b $basis_names {
            set normal($a,$b) 0.0
        }
    }
    set previous_time ""
    foreach time $times value $values {
        if {$time < $start} continue
        set phase [expr {$omega * $time}]
        set basis(one) 1.0
        set basis(sine) [expr {sin($phase)}]
        set basis(cosine) [expr {cos($phase)}]
        if {$previous_time ne ""} {
            set half [expr {0.5 * ($time - $previous_time)}]
            foreach a $basis_names {
                set right($a) [expr {$right($a) + $half * ($basis($a) * $value + $previous_basis($a) * $previous)}]
                foreach b $basis_names {
                    set normal($a,$b) [expr {$normal($a,$b) + $half * ($basis($a) * $basis($b) + $previous_basis($a) * $previous_basis($b))}]
                }
            }
        }
        set previous_time $time
        set previous $value
        array set previous_basis [array get basis]
    }
    if {$previous_time eq "" || $normal(one,one) <= 0.0} {
        error "measure: no span of samples after $start"
    }
    if {$omega * $normal(one,one) < acos(-1)} {
        error "measure: the samples after $start span less than half a period at [format %.4g $frequency] Hz"
    }

    # the three normal equations, by elimination
    set rows {}
    foreach a $basis_names {
        set row {}
        foreach b $basis_names {
            lappend row $normal($a,$b)
        }
        lappend row $right($a)
        lappend rows $row
    }
    for {set pivot 0} {$pivot < 3} {incr pivot} {
        set pivot_row [lindex $rows $pivot]
        set lead [lindex $pivot_row $pivot]
        if {abs($lead) < 1e-30} {
            error "measure: the tone fit at [format %.4g $frequency] Hz is singular"
        }
        for {set other 0} {$other < 3} {incr other} {
            if {$other == $pivot} continue
            set other_row [lindex $rows $other]
            set factor [expr {[lindex $other_row $pivot] / $lead}]
            set reduced {}
            foreach x $other_row y $pivot_row {
                lappend reduced [expr {$x - $factor * $y}]
            }
            lset rows $other $reduced
        }
    }
    set sine [expr {[lindex $rows 1 3] / [lindex $rows 1 1]}]
    set cosine [expr {[lindex $rows 2 3] / [lindex $rows 2 2]}]
    return [expr {hypot($sine, $cosine)}]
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

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "measure: mean of no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# residual of a least-squares polynomial of the given order against index
proc measure::detrend {values order} {
    set count [llength $values]
    if {$count <= $order + 1} {
        error "measure: detrend of order $order needs more than [expr {$order + 1}] values, got $count"
    }
    set size [expr {$order + 1}]
    set middle [expr {($count - 1) / 2.0}]

    # normal equations on a centred, scaled index
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column <= $size} {incr column} {
            set matrix($row,$column) 0.0
        }
    }
    set index 0
    foreach value $values {
        set x [expr {($index - $middle) / ($middle + 1)}]
        for {set row 0} {$row < $size} {incr row} {
            for {set column 0} {$column < $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + pow($x, $row + $column)}]
            }
            set matrix($row,$size) [expr {$matrix($row,$size) + $value * pow($x, $row)}]
        }
        incr index
    }

    # gaussian elimination with partial pivoting
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < $size} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} {
                set best $row
            }
        }
        for {set column 0} {$column <= $size} {incr column} {
            set swap $matrix($pivot,$column)
            set matrix($pivot,$column) $matrix($best,$column)
            set matrix($best,$column) $swap
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $pivot} continue
            set factor [expr {$matrix($row,$pivot) / $matrix($pivot,$pivot)}]
            for {set column $pivot} {$column <= $size} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor * $matrix($pivot,$column)}]
            }
        }
    }
    set residuals {}
    set index 0
    foreach value $values {
        set x [expr {($index - $middle) / ($middle + 1)}]
        set fit 0.0
        for {set row 0} {$row < $size} {incr row} {
            set fit [expr {$fit + $matrix($row,$size) / $matrix($row,$row) * pow($x, $row)}]
        }
        lappend residuals [expr {$value - $fit}]
        incr index
    }
    return $residuals
}

# largest tone in a sequence sampled once a cycle, as bin and peak amplitude,
# over the bins from one cycle in the record up to half the sample rate
proc measure::largest_tone {values} {
    set count [llength $values]
    if {$count < 4} {
        error "measure: largest_tone needs four values or more, got $count"
    }
    set pi [expr {acos(-1)}]
    set best_bin 0
    set best 0.0
    for {set bin 1} {2 * $bin <= $count} {incr bin} {
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach value $values {
            set angle [expr {2 * $pi * $bin * $index / $count}]
            set real [expr {$real + $value * cos($angle)}]
            set imaginary [expr {$imaginary - $value * sin($angle)}]
            incr index
        }
        set scale [expr {2 * $bin == $count ? 1.0 : 2.0}]
        set amplitude [expr {$scale * hypot($real, $imaginary) / $count}]
        if {$amplitude > $best} {
            set best $amplitude
            set best_bin $bin
        }
    }
    return [list $best_bin $best]
}

# sideband of a carrier phase modulated by a tone of peak time deviation
proc measure::time_tone_dbc {carrier deviation} {
    if {$deviation <= 0 || $carrier <= 0} {
        error "measure: a sideband needs a positive carrier and deviation, got $carrier and $deviation"
    }
    return [expr {20 * log10(acos(-1) * $carrier * $deviation)}]
}

# sideband of a carrier frequency modulated at rate by a control ripple of peak
# amplitude through the oscillator gain
proc measure::control_tone_dbc {gain amplitude rate} {
    if {$gain <= 0 || $amplitude <= 0 || $rate <= 0} {
        error "measure: a sideband needs positive gain, amplitude and rate, got $gain, $amplitude and $rate"
    }
    return [expr {20 * log10($gain * $amplitude / (2 * $rate))}]
}

# largest spur below the sampling rate from edge offsets, one a cycle, after a
# quadratic trend is removed; returns dBc and the spur's offset from the carrier
proc measure::subref_spur {offsets carrier rate} {
    lassign [largest_tone [detrend $offsets 2]] bin deviation
    return [list [time_tone_dbc $carrier $deviation] [expr {$rate * $bin / [llength $offsets]}]]
}

# cycles whose charge moves the control voltage against the phase error; both
# are differences from an unstepped run, and a late feedback edge (positive
# error) needs charge that raises vctrl. Errors below floor are left unjudged.
proc measure::wrong_sign {errors charges floor} {
    if {[llength $errors] != [llength $charges]} {
        error "measure: [llength $errors] phase errors against [llength $charges] charges"
    }
    if {[llength $errors] == 0} {
        error "measure: wrong_sign of no cycles"
    }
    set wrong 0
    set judged 0
    foreach error $errors charge $charges {
        foreach value [list $error $charge] {
            if {![finite $value]} {
                error "measure: '$value' is not a number"
            }
        }
        if {abs($error) < $floor} continue
        incr judged
        if {$error * $charge <= 0} {
            incr wrong
        }
    }
    return [list $wrong $judged]
}

# feedback periods that do not span the expected count of tank periods, read as
# interpolated tank phase
proc measure::miscounts {tank_edges feedback_edges expected} {
    if {[llength $feedback_edges] < 2} {
        error "measure: miscounts needs two feedback edges or more, got [llength $feedback_edges]"
    }
    set wrong 0
    set previous ""
    foreach edge $feedback_edges {
        set phase [phase_at $tank_edges $edge]
        if {$phase eq ""} {
            error "measure: feedback edge at $edge s lies outside the tank edges"
        }
        if {$previous ne "" && abs($phase - $previous - $expected) > 0.5} {
            incr wrong
        }
        set previous $phase
    }
    return $wrong
}

# change between the means of the last two windows of a sequence
proc measure::window_drift {values size} {
    if {[llength $values] < 2 * $size} {
        error "measure: window_drift needs [expr {2 * $size}] values, got [llength $values]"
    }
    set last [mean [lrange $values end-[expr {$size - 1}] end]]
    set before [mean [lrange $values end-[expr {2 * $size - 1}] end-$size]]
    return [expr {$last - $before}]
}

# time average between two instants, trapezoidal, ends interpolated
proc measure::window_mean {times values start stop} {
    if {$stop <= $start} {
        error "measure: window from $start to $stop is empty"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "measure: window from $start to $stop lies outside the samples"
    }
    set first [lindex [bracket $times $start] 0]
    set last [lindex [bracket $times $stop] 1]
    set sum 0.0
    for {set index $first} {$index < $last} {incr index} {
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        set low [expr {max($t0, $start)}]
        set high [expr {min($t1, $stop)}]
        if {$high <= $low || $t1 <= $t0} continue
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        set a [expr {$v0 + $slope * ($low - $t0)}]
        set b [expr {$v0 + $slope * ($high - $t0)}]
        set sum [expr {$sum + 0.5 * ($a + $b) * ($high - $low)}]
    }
    return [expr {$sum / ($stop - $start)}]
}

# edge-by-edge shift of one run's edges against another's from a start time,
# peak-to-peak after a straight-line fit; the first pair must lie within limit
proc measure::shift_pp {calm moved start limit} {
    set calm [after $calm $start]
    set moved [after $moved [expr {$start - $limit}]]
    if {[llength $calm] > 0 && [llength $moved] > 1 && abs([lindex $moved 0] - [lindex $calm 0]) > $limit} {
        set moved [lrange $moved 1 end]
    }
    set count [expr {min([llength $calm], [llength $moved])}]
    if {$count < 3} {
        error "measure: shift_pp has $count edge pairs after $start s"
    }
    set shifts {}
    for {set index 0} {$index < $count} {incr index} {
        lappend shifts [expr {[lindex $moved $index] - [lindex $calm $index]}]
    }
    if {abs([lindex $shifts 0]) > $limit} {
        error "measure: the edges are [lindex $shifts 0] s apart at $start s, more than $limit s"
    }
    return [tie_pp $shifts]
}

# each edge's offset from a grid of the given period, taken on the side of the
# first edge so that offsets near a grid line do not wrap
proc measure::grid_offsets {edges period} {
    if {$period <= 0} {
        error "measure: grid period must be positive, not $period"
    }
    if {[llength $edges] == 0} {
        error "measure: grid_offsets has no edges"
    }
    set first [lindex $edges 0]
    set offsets {}
    foreach edge $edges {
        lappend offsets [expr {$edge - $period * round(($edge - $first) / $period)}]
    }
    return $offsets
}

# intervals between successive edges that are off the period by more than the
# tolerance, as a miscounting divider leaves them
proc measure::off_period {edges period tolerance} {
    if {[llength $edges] < 2} {
        error "measure: off_period needs two edges or more, got [llength $edges]"
    }
    set count 0
    foreach previous [lrange $edges 0 end-1] edge [lrange $edges 1 end] {
        if {abs($edge - $previous - $period) > $tolerance} {
            incr count
        }
    }
    return $count
}

# change of an edge's delay per volt of supply between a window at one supply
# level and a window at another. Windows are {start stop}. The edges of each
# window must agree within spread, to show that the delay had settled.
proc measure::step_sensitivity {edges period times supply low high spread} {
    set means {}
    set levels {}
    foreach window [list $low $high] {
        lassign $window start stop
        set kept {}
        foreach edge $edges {
            if {$edge >= $start && $edge <= $stop} {
                lappend kept $edge
            }
        }
        if {[llength $kept] < 2} {
            error "measure: [llength $kept] edges between $start and $stop s, two or more needed"
        }
        set offsets [grid_offsets $kept $period]
        if {[peak_to_peak $offsets] > $spread} {
            error "measure: edges between $start and $stop s spread by [peak_to_peak $offsets] s, more than $spread s"
        }
        lappend means [mean $offsets]
        lappend levels [window_mean $times $supply $start $stop]
    }
    lassign $means before after
    lassign $levels level_before level_after
    # the two windows may not sit on the same side of a grid line
    set shift [expr {$after - $before}]
    set shift [expr {$shift - $period * round($shift / $period)}]
    set change [expr {$level_after - $level_before}]
    if {abs($change) < 1e-3} {
        error "measure: the supply moved by $change V between the windows, less than 1 mV"
    }
    return [expr {$shift / $change}]
}

# transients of one deck written one after another to one file, split where
# time starts again; every one of the count must reach its stop time
proc measure::split_runs {table count stop} {
    set times [lindex $table 0]
    set starts {0}
    set index 0
    set previous ""
    foreach time $times {
        if {$previous ne "" && $time < $previous} {
            lappend starts $index
        }
        set previous $time
        incr index
    }
    lappend starts [llength $times]
    if {[llength $starts] - 1 != $count} {
        error "measure: the file holds [expr {[llength $starts] - 1}] runs, expected $count"
    }
    set runs {}
    foreach first [lrange $starts 0 end-1] next [lrange $starts 1 end] {
        set last [expr {$next - 1}]
        if {[lindex $times $last] < 0.999 * $stop} {
            error "measure: run [expr {[llength $runs] + 1}] of $count stopped at [lindex $times $last] s of $stop s"
        }
        set run {}
        foreach column $table {
            lappend run [lrange $column $first $last]
        }
        lappend runs $run
    }
    return $runs
}
