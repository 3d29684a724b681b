namespace eval bias {}

# a SPICE number with an optional scale suffix (1.2n, 20u, 4meg)
proc bias::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg]?)$} $text -> mantissa suffix]} {
        error "bias: '$text' is not a SPICE number"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

proc bias::read_text {path} {
    if {[catch {open $path r} handle]} {
        error "bias: cannot read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# reference cycles from enable to the end of fast, and to the opening of the
# first count window, from the controller's localparams. The outputs are
# registered a cycle after the state, and the window opens on the last settle
# cycle, so the window lies one cycle short of the three waits.
proc bias::controller_timing {path} {
    set text [read_text $path]
    foreach name {BIAS_FAST_CYCLES BIAS_WAIT_CYCLES SETTLE_CYCLES} {
        if {![regexp "localparam\\s+int\\s+$name\\s*=\\s*(\[0-9\]+)\\s*;" $text -> value($name)]} {
            error "bias: no localparam $name in $path"
        }
    }
    set fast $value(BIAS_FAST_CYCLES)
    set window [expr {$fast + $value(BIAS_WAIT_CYCLES) + $value(SETTLE_CYCLES) - 1}]
    if {$fast < 1 || $window <= $fast} {
        error "bias: fast phase of $fast cycles and window at $window cycles in $path"
    }
    return [list $fast $window]
}

# the coil's differential inductance, twice the lhalf parameter of its model
proc bias::coil_inductance {path} {
    set text [read_text $path]
    if {![regexp -nocase -line {^\s*\.param\s.*\mlhalf\s*=\s*(\S+)} $text -> half]} {
        error "bias: no lhalf parameter in $path"
    }
    set inductance [expr {2 * [spice_number $half]}]
    if {$inductance <= 0} {
        error "bias: lhalf of $half in $path"
    }
    return $inductance
}

# "v(node) = value" lines as ngspice prints them
proc bias::read_levels {path names} {
    set text [read_text $path]
    set levels {}
    foreach name $names {
        set pattern "^\\s*v\\($name\\)\\s*=\\s*(\\S+)\\s*$"
        if {![regexp -line -nocase $pattern $text -> value]} {
            error "bias: no level of $name in $path"
        }
        if {![measure::finite $value]} {
            error "bias: level of $name in $path is '$value'"
        }
        dict set levels $name $value
    }
    return $levels
}

# linear interpolation at a time inside the run
proc bias::value_at {times values time} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "bias: [llength $times] times against [llength $values] values"
    }
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "bias: $time s lies outside the run"
    }
    for {set index 1} {$index < $count} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$index - 1}]]
            set v0 [lindex $values [expr {$index - 1}]]
            set v1 [lindex $values $index]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
}

# frequency errors that each node's departure leaves through the tank's
# sensitivity to it, at f = 1/(2 pi sqrt(L C))
proc bias::frequency_errors {capacitance inductance slopes departures} {
    if {$capacitance <= 0 || $inductance <= 0} {
        error "bias: tank of $capacitance F and $inductance H"
    }
    if {[llength $slopes] != [llength $departures] || [llength $slopes] == 0} {
        error "bias: [llength $slopes] sensitivities against [llength $departures] departures"
    }
    set frequency [expr {1.0 / (2 * acos(-1) * sqrt($inductance * $capacitance))}]
    set errors {}
    foreach slope $slopes departure $departures {
        lappend errors [expr {-$frequency / (2 * $capacitance) * $slope * $departure}]
    }
    return $errors
}

# every departure is taken at its own worst sign
proc bias::band_error {capacitance inductance slopes departures} {
    set total 0.0
    foreach shift [frequency_errors $capacitance $inductance $slopes $departures] {
        set total [expr {$total + abs($shift)}]
    }
    return $total
}

# largest share on the inner nodes of the units that a code leaves off; a row
# is the code and the share on p0 n0 p1 n1 p2 n2 p3 n3
proc bias::off_ripple {row} {
    if {[llength $row] != 9} {
        error "bias: ripple row '$row' has [llength $row] fields, expected 9"
    }
    set code [lindex $row 0]
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "bias: code '$code' in a ripple row"
    }
    set worst ""
    for {set unit 0} {$unit < 4} {incr unit} {
        if {($code >> $unit) & 1} continue
        foreach share [lrange $row [expr {1 + 2 * $unit}] [expr {2 + 2 * $unit}]] {
            if {$share < 0} {
                error "bias: negative share $share at code $code"
            }
            if {$worst eq "" || $share > $worst} {
                set worst $share
            }
        }
    }
    return $worst
}

# worst over every code, each once
proc bias::worst_off_ripple {rows} {
    set seen {}
    set worst ""
    set code_at_worst ""
    foreach row $rows {
        set share [off_ripple $row]
        set code [lindex $row 0]
        if {$code in $seen} {
            error "bias: code $code appears twice in the ripple rows"
        }
        lappend seen $code
        if {$share ne "" && ($worst eq "" || $share > $worst)} {
            set worst $share
            set code_at_worst $code
        }
    }
    if {[llength $seen] != 16} {
        error "bias: ripple rows hold [llength $seen] codes, expected 16"
    }
    return [list $worst $code_at_worst]
}
