package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib measure.tcl]
source [file join $here .. benches lib bench.tcl]
source [file join $here .. benches lib transistor_loop.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# offsets once a reference cycle: a tone of given cycles per period and peak,
# on a static error and a quadratic drift
proc offsets {count period peak {second_period 0} {second_peak 0}} {
    set pi [expr {acos(-1)}]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set value [expr {12e-12 + 0.2e-12 * $index - 4e-15 * $index * $index}]
        set value [expr {$value + $peak * sin(2 * $pi * $index / $period + 0.4)}]
        if {$second_period > 0} {
            set value [expr {$value + $second_peak * sin(2 * $pi * $index / $second_period + 1.1)}]
        }
        lappend values $value
    }
    return $values
}

# spur below the reference
test subref-third {1 ps at a third of the reference gives 20log10(pi 4 GHz 1 ps) at 41.7 MHz} -body {
    lassign [measure::subref_spur [offsets 48 3 1e-12] 4e9 125e6] dbc offset
    list [near $dbc -38.016 0.05] [near $offset 41.667e6 1e3]
} -result {1 1}

test subref-alternate {2 ps peak every other cycle reads 6 dB above 1 ps, at 62.5 MHz} -body {
    set values {}
    foreach value [offsets 48 3 0] index [lsearch -all [offsets 48 3 0] *] {
        lappend values [expr {$value + ($index % 2 ? 2e-12 : -2e-12)}]
    }
    lassign [measure::subref_spur $values 4e9 125e6] dbc offset
    list [near $dbc -31.995 0.1] [near $offset 62.5e6 1e3]
} -result {1 1}

test subref-larger {the larger of two tones wins, in both orders} -body {
    lassign [measure::subref_spur [offsets 48 3 1e-12 4 0.5e-12] 4e9 125e6] first
    lassign [measure::subref_spur [offsets 48 4 1e-12 3 0.5e-12] 4e9 125e6] second at
    list [near $first -38.016 0.1] [near $second -38.016 0.1] [near $at 31.25e6 1e3]
} -result {1 1 1}

test subref-trend {a quadratic drift alone leaves no spur} -body {
    lassign [measure::subref_spur [offsets 48 3 0] 4e9 125e6] dbc
    expr {$dbc < -150}
} -result 1

test subref-short {three offsets are too few} -body {
    measure::subref_spur {1e-12 2e-12 3e-12} 4e9 125e6
} -returnCodes error -match glob -result {measure: detrend*}

test subref-garbled {a word among the offsets fails} -body {
    measure::subref_spur [lreplace [offsets 48 3 1e-12] 5 5 nan_ps] 4e9 125e6
} -returnCodes error -result * -match glob

test detrend-quadratic {a quadratic is removed exactly} -body {
    set residuals [measure::detrend {1 4 9 16 25 36} 2]
    expr {[measure::peak_to_peak $residuals] < 1e-9}
} -result 1

# spur at the reference
test reference-spur {1 mV at 125 MHz through 125 MHz/V gives 20log10(125e3 / 250e6)} -body {
    near [measure::control_tone_dbc 125e6 1e-3 125e6] -66.021 0.01
} -result 1

test reference-spur-zero {no ripple has no sideband in dB and fails} -body {
    measure::control_tone_dbc 125e6 0 125e6
} -returnCodes error -match glob -result {measure: a sideband needs*}

# charge against error
test wrong_sign-right {late feedback with charge up and early with charge down are right} -body {
    measure::wrong_sign {200e-12 80e-12 -30e-12 -5e-12} {3e-13 1e-13 -4e-14 -1e-14} 0.5e-12
} -result {0 4}

test wrong_sign-late {late feedback with charge down is wrong} -body {
    measure::wrong_sign {200e-12 80e-12} {3e-13 -1e-14} 0.5e-12
} -result {1 2}

test wrong_sign-early {early feedback with charge up is wrong} -body {
    measure::wrong_sign {-200e-12 -80e-12 -10e-12} {-3e-13 2e-14 1e-14} 0.5e-12
} -result {2 3}

test wrong_sign-none {no charge at all on an error is wrong} -body {
    measure::wrong_sign {50e-12} {0.0} 0.5e-12
} -result {1 1}

test wrong_sign-floor {an error below the floor is left unjudged} -body {
    measure::wrong_sign {100e-12 0.2e-12} {1e-13 -1e-15} 0.5e-12
} -result {0 1}

test wrong_sign-lengths {unequal lists fail} -body {
    measure::wrong_sign {1e-12 2e-12} {1e-15} 0
} -returnCodes error -match glob -result {*2 phase errors against 1 charges}

test wrong_sign-garbled {a word among the charges fails} -body {
    measure::wrong_sign {1e-12 2e-12} {1e-15 lots} 0
} -returnCodes error -match glob -result {measure: 'lots' is not a number}

test wrong_sign-empty {no cycles fail} -body {
    measure::wrong_sign {} {} 0
} -returnCodes error -match glob -result {*of no cycles}

# feedback period counts
proc tank {count} {
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [expr {$index * 250e-12 + 1e-9}]
    }
    return $edges
}

test miscounts-clean {feedback every 32 tank periods, off the tank edges, counts right} -body {
    measure::miscounts [tank 400] {2.1e-9 10.1e-9 18.1e-9 26.1e-9} 32
} -result 0

test miscounts-slip {one edge a tank period late spoils the periods either side} -body {
    measure::miscounts [tank 400] {2.1e-9 10.1e-9 18.35e-9 26.1e-9 34.1e-9} 32
} -result 2

test miscounts-on-edge {an edge on a tank edge is read as phase, not as 31 or 33} -body {
    measure::miscounts [tank 400] {2.0e-9 10.0e-9 18.0e-9} 32
} -result 0

test miscounts-outside {a feedback edge beyond the tank edges fails} -body {
    measure::miscounts [tank 40] {2.1e-9 10.1e-9 18.1e-9} 32
} -returnCodes error -match glob -result {*outside the tank edges}

test miscounts-one {one feedback edge fails} -body {
    measure::miscounts [tank 400] {2.1e-9} 32
} -returnCodes error -match glob -result {*two feedback edges or more*}

# settling
test window_drift-settled {a flat sequence with a period-3 pattern does not drift} -body {
    near [measure::window_drift [offsets 48 3 2e-12] 12] 0.0 1e-12
} -result 0
test window_drift-tail {a falling tail drifts by the change of its window means} -body {
    near [measure::window_drift {5 5 5 5 3 3 3 3} 4] -2.0 1e-12
} -result 1

test window_drift-short {too few values fail} -body {
    measure::window_drift {1 2 3} 2
} -returnCodes error -match glob -result {*needs 4 values*}

# filter capacitors and charge
test filter_capacitors-vdd {capacitors return to vdd, either way round} -body {
    set path [makeFile ".subckt loop_filter vctrl preset vmid vdd vss\nXRzero c1_top vctrl vdd sky130_fd_pr__res_high_po W=1 L=13\nXC1 c1_top vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30\n+ MF=25 m=25\nXC2 vdd vctrl sky130_fd_pr__cap_mim_m3_1 W=27 L=27\n.ends\n" filter.spice]
    loop::filter_capacitors $path
} -result {xc1 c1_top vdd xc2 vctrl vdd}

test filter_capacitors-ground {a capacitor to ground fails} -body {
    set path [makeFile ".subckt loop_filter vctrl preset vmid vdd vss\nXC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27\n.ends\n" ground.spice]
    loop::filter_capacitors $path
} -returnCodes error -match glob -result {*returns to vctrl and vss, not vdd}

test filter_capacitors-none {a filter without MIM fails} -body {
    set path [makeFile ".subckt loop_filter vctrl preset vmid vdd vss\nR1 vctrl vdd 1k\n.ends\n" bare.spice]
    loop::filter_capacitors $path
} -returnCodes error -match glob -result {*no MIM capacitor*}

test read_capacitances-values {printed capacitances come back in order} -body {
    set path [makeFile "@c.xtop.xfilter.xc1.c1\[capacitance\] = 4.650508e-11\n@c.xtop.xfilter.xc2.c1\[capacitance\] = 1.519586e-12\n" caps.txt]
    loop::read_capacitances $path {xc1 c1_top vdd xc2 vctrl vdd}
} -result {4.650508e-11 1.519586e-12}

test read_capacitances-garbled {a capacitance that is not a number fails} -body {
    set path [makeFile "@c.xtop.xfilter.xc1.c1\[capacitance\] = nan\n@c.xtop.xfilter.xc2.c1\[capacitance\] = 1.5e-12\n" nan.txt]
    loop::read_capacitances $path {xc1 c1_top vdd xc2 vctrl vdd}
} -returnCodes error -match glob -result {*no capacitance for xc1}

test read_capacitances-missing {no file fails} -body {
    loop::read_capacitances [file join [temporaryDirectory] none.caps] {xc1 c1_top vdd}
} -returnCodes error -match glob -result {loop: no capacitances*}

test filter_charge-sum {charge sums each capacitor's voltage over whole tank periods} -body {
    # two capacitors, one ramping and one with a ripple at twice the tank rate
    set times {}
    set ramp {}
    set ripple {}
    for {set index 0} {$index <= 400} {incr index} {
        set time [expr {$index * 5e-12}]
        lappend times $time
        lappend ramp [expr {$time * 1e8}]
        lappend ripple [expr {0.5 + 0.007 * sin(2 * acos(-1) * 8e9 * $time)}]
    }
    set tank {}
    for {set index 0} {$index < 8} {incr index} {
        lappend tank [expr {0.1e-9 + $index * 0.25e-9}]
    }
    set charge [loop::filter_charge $times [list $ramp $ripple] {2e-12 1e-12} {0.05e-9 0.3e-9} $tank 4]
    list [near [lindex $charge 0] [expr {2e-12 * 0.6e-9 * 1e8 + 0.5e-12}] 1e-16] [near [lindex $charge 1] [expr {2e-12 * 0.85e-9 * 1e8 + 0.5e-12}] 1e-16]
} -result {1 1}

test filter_charge-short {too few tank periods after an instant fail} -body {
    loop::filter_charge {0 1e-9 2e-9} {{0 0 0}} {1e-12} {0.5e-9} {0.6e-9 0.85e-9} 4
} -returnCodes error -match glob -result {loop: no 4 tank periods*}

test window_mean-ramp {the mean of a ramp over a window between samples is its middle} -body {
    near [measure::window_mean {0 1 2 3} {0 10 20 30} 0.5 2.5] 15.0 1e-12
} -result 1

test window_mean-outside {a window beyond the samples fails} -body {
    measure::window_mean {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*outside the samples}

# edge shifts between runs; a cosine over whole periods leaves the fitted line flat
proc clock_edges {count period deviation frequency {delay 0.0}} {
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * $period}]
        lappend edges [expr {$time + $delay + $deviation * cos(2 * acos(-1) * $frequency * $time)}]
    }
    return $edges
}

test shift_pp-sine {1 ps of 10 MHz shift on a 4 GHz clock gives 2 ps peak-to-peak} -body {
    set calm [clock_edges 4000 250e-12 0 10e6]
    set moved [clock_edges 4000 250e-12 1e-12 10e6 0.3e-12]
    near [measure::shift_pp $calm $moved 100e-9 62.5e-12] 2e-12 0.01e-12
} -result 1

test shift_pp-slip {runs a whole period apart at the start fail} -body {
    set calm [clock_edges 100 250e-12 0 10e6]
    set moved [clock_edges 100 250e-12 0 10e6 120e-12]
    measure::shift_pp $calm $moved 5e-9 62.5e-12
} -returnCodes error -match glob -result {*apart at*}

test shift_pp-short {a window with two edges fails} -body {
    measure::shift_pp {1e-9 2e-9} {1e-9 2e-9} 0 1e-10
} -returnCodes error -match glob -result {*2 edge pairs*}

# release and step of the lock run
proc pwl_rises {text} {
    regexp {pwl\((.*)\)} [string map {"\n+" " "} $text] -> body
    set values [regexp -all -inline {\S+} $body]
    set rises {}
    foreach {time level} [lrange $values 2 end] {next_time next_level} [lrange $values 4 end] {
        if {$level eq "0" && $next_level eq "{vdd}"} {
            lappend rises $time
        }
    }
    return $rises
}

test stepped_reference-edges {edges a period apart from the first, 300 ps late from the step on} -body {
    set rises [pwl_rises [loop::stepped_reference 2e-9 6 4 300e-12]]
    set gaps {}
    foreach earlier [lrange $rises 0 end-1] later [lrange $rises 1 end] {
        lappend gaps [format %.1f [expr {($later - $earlier) * 1e12}]]
    }
    list [llength $rises] [format %.1f [expr {[lindex $rises 0] * 1e12}]] $gaps
} -result {6 2000.0 {8000.0 8000.0 8000.0 8300.0 8000.0}}

test stepped_reference-none {without a step the edges stay a period apart} -body {
    set rises [pwl_rises [loop::stepped_reference 1e-9 4 4 300e-12]]
    format %.1f [expr {([lindex $rises end] - [lindex $rises 0]) * 1e12}]
} -result 24000.0

test stepped_reference-late {edges a microsecond in keep their times to the femtosecond} -body {
    set rises [pwl_rises [loop::stepped_reference 1.000012345678e-6 3 2 300e-12]]
    list [format %.3f [expr {([lindex $rises 1] - [lindex $rises 0]) * 1e12}]] \
        [format %.3f [expr {([lindex $rises 2] - [lindex $rises 1]) * 1e12}]]
} -result {8000.000 8300.000}

test stepped_reference-zero {a reference rising at time zero fails} -body {
    loop::stepped_reference 0 4 2 0.0
} -returnCodes error -match glob -result {loop: the reference would rise at*}

test release_plan-aligned {the release edge meets feedback edge 2 at the detector} -body {
    set loop::path_delay 600e-12
    lassign [loop::release_plan {10e-9 18e-9 26.05e-9}] first release
    list [format %.3f [expr {$first * 1e9}]] [format %.3f [expr {$release * 1e9}]] \
        [format %.3f [expr {($first + 2 * 8e-9 + 35e-12 + 600e-12) * 1e9}]]
} -result {9.415 25.450 26.050}

test release_plan-early {a feedback edge too early for two reference cycles fails} -body {
    set loop::path_delay 600e-12
    loop::release_plan {1e-9 9e-9 16.5e-9}
} -returnCodes error -match glob -result {loop: the reference would start at*}

test release_plan-short {too few feedback edges fail} -body {
    loop::release_plan {10e-9 18e-9}
} -returnCodes error -match glob -result {loop: 2 feedback edges*}

test step_index-late {the first edge that moves by the step is found} -body {
    loop::step_index {8e-9 16e-9 24.3e-9 32.3e-9} {8e-9 16.001e-9 24e-9 32e-9} 300e-12
} -result 2

test step_index-wrong {an edge that moves by half the step fails} -body {
    loop::step_index {8e-9 16e-9 24.15e-9} {8e-9 16e-9 24e-9} 300e-12
} -returnCodes error -match glob -result {loop: reference edge 2 moved 150.0 ps, not 300 ps}

test step_index-early {an edge that moves the other way fails} -body {
    loop::step_index {8e-9 15.7e-9} {8e-9 16e-9} 300e-12
} -returnCodes error -match glob -result {loop: reference edge 1 moved -300.0 ps*}

test step_index-none {runs without a step fail} -body {
    loop::step_index {8e-9 16e-9} {8e-9 16e-9} 300e-12
} -returnCodes error -result {loop: the stepped run's reference never steps}

# square waves through the given rising edges, sampled 1 ps either side
proc wave {times rises period} {
    upvar $times points
    set values {}
    foreach rise $rises {
        foreach {time level} [list [expr {$rise - 1e-12}] 0.0 [expr {$rise + 1e-12}] 1.8 \
                [expr {$rise + $period / 2 - 1e-12}] 1.8 [expr {$rise + $period / 2 + 1e-12}] 0.0] {
            lappend points $time
            lappend values $level
        }
    }
    return $values
}

# reference every 8 ns with the step at edge 12; feedback 20 ps late in the
# aligned run, and in the stepped run 300 ps early at the step, then 0.8 of
# that each cycle
proc step_runs {} {
    set aligned_ref {}
    set stepped_ref {}
    set aligned_fb {}
    set stepped_fb {}
    for {set cycle 0} {$cycle < 60} {incr cycle} {
        set edge [expr {5e-9 + $cycle * 8e-9}]
        lappend aligned_ref $edge
        lappend aligned_fb [expr {$edge + 20e-12}]
        if {$cycle < 12} {
            lappend stepped_ref $edge
            lappend stepped_fb [expr {$edge + 20e-12}]
        } else {
            lappend stepped_ref [expr {$edge + 300e-12}]
            lappend stepped_fb [expr {$edge + 300e-12 + 20e-12 - 300e-12 * pow(0.8, $cycle - 12)}]
        }
    }
    set tables {}
    foreach ref [list $stepped_ref $aligned_ref] fb [list $stepped_fb $aligned_fb] {
        set ref_times {}
        set fb_times {}
        set ref_values [wave ref_times $ref 8e-9]
        set fb_values [wave fb_times $fb 8e-9]
        # one time base: the union, each wave held between its own samples
        set times [lsort -real -unique [concat $ref_times $fb_times]]
        set table [list $times]
        foreach own [list $ref_times $fb_times] values [list $ref_values $fb_values] {
            set column {}
            set index 0
            set level 0.0
            foreach time $times {
                while {$index < [llength $own] && [lindex $own $index] <= $time} {
                    set level [lindex $values $index]
                    incr index
                }
                lappend column $level
            }
            lappend table $column
        }
        lappend tables $table
    }
    return $tables
}

test measure_release_step-answer {the step answer starts a cycle after the step at 0.8 of 300 ps} -setup {
    set bench::vdd 1.8
    set bench::work [temporaryDirectory]
} -body {
    lassign [step_runs] stepped aligned
    set step [loop::measure_release_step $stepped $aligned]
    lassign [measure::read_table [dict get $step step_transient] 2] times differences
    list [llength $times] [format %.1f [expr {[lindex $differences 0] * 1e12}]] \
        [format %.1f [expr {[lindex $differences 1] * 1e12}]] \
        [format %.3f [expr {[dict get $step step_edge] * 1e9}]] \
        [format %.1f [expr {[dict get $step start_error] * 1e12}]] \
        [format %.1f [expr {[dict get $step aligned_error] * 1e12}]] \
        [format %.3f [expr {[dict get $step release_edge] * 1e9}]]
} -cleanup {
    file delete [file join [temporaryDirectory] step_transient.txt]
} -result {23 -240.0 -192.0 101.020 -280.0 20.0 37.000}

test filter_state-means {vctrl and c1_top are read as means over 2 ns, from columns 3 and 5} -body {
    set times {}
    set ramp {}
    set flat {}
    for {set index 0} {$index <= 100} {incr index} {
        set time [expr {$index * 0.1e-9}]
        lappend times $time
        lappend ramp [expr {0.9 + 1e7 * $time}]
        lappend flat [expr {1.0 + ($index % 2 ? 0.01 : -0.01)}]
    }
    lassign [loop::filter_state [list $times {} {} $ramp {} $flat] 5e-9] vctrl c1_top
    list [format %.4f $vctrl] [format %.3f $c1_top]
} -result {0.9500 1.000}

# start of the closed decks
proc periodic {first period count} {
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [expr {$first + $index * $period}]
    }
    return $edges
}

test start_level-between {3.998 and 4.004 GHz at 1.00 and 1.02 V put 4 GHz a third of the way, edges too} -body {
    set low [periodic 13e-9 [expr {32 / 3.998e9}] 6]
    set high [periodic 13.3e-9 [expr {32 / 4.004e9}] 6]
    lassign [loop::start_level {1.00 1.02} [list $low $high]] vctrl edges frequencies
    list [format %.5f $vctrl] [format %.2f [expr {([lindex $edges 0] - 13e-9) * 1e12}]] \
        [format %.4f [expr {[lindex $frequencies 1] / 1e9}]]
} -result {1.00667 100.00 4.0040}

test start_level-falling {a band that slows with vctrl puts the target on the other side} -body {
    set low [periodic 13e-9 [expr {32 / 4.001e9}] 6]
    set high [periodic 13e-9 [expr {32 / 3.999e9}] 6]
    lassign [loop::start_level {1.00 1.02} [list $low $high]] falling
    format %.4f $falling
} -result 1.0100

test start_level-far {a target far outside the two levels fails} -body {
    loop::start_level {1.00 1.02} [list [periodic 13e-9 [expr {32 / 4.1e9}] 6] [periodic 13e-9 [expr {32 / 4.101e9}] 6]]
} -returnCodes error -match glob -result {loop: * put the target too far outside}

test start_level-flat {equal frequencies fail} -body {
    loop::start_level {1.00 1.02} [list [periodic 13e-9 8e-9 6] [periodic 13e-9 8e-9 6]]
} -returnCodes error -match glob -result {loop: the oscillator does not tune*}

test start_level-short {two edges are too few} -body {
    loop::start_level {1.00 1.02} [list {13e-9 21e-9} {13e-9 21e-9}]
} -returnCodes error -match glob -result {loop: 2 feedback edges are too few*}

test start_level-garbled {a word among the edges fails} -body {
    loop::start_level {1.00 1.02} [list {13e-9 21e-9 x 37e-9} [periodic 13e-9 8e-9 4]]
} -returnCodes error -result * -match glob

test start_level-apart {runs whose edges lie a period apart fail} -body {
    loop::start_level {1.00 1.02} [list [periodic 13e-9 7.999e-9 6] [periodic 21e-9 8.001e-9 6]]
} -returnCodes error -match glob -result {loop: feedback edges of the two start runs lie*}

# charge of 1.5 fC/ps about a lock offset, cycle 0 wild
proc released {offsets zero} {
    set charges {}
    foreach offset $offsets {
        lappend charges [expr {1.5e-3 * ($offset - $zero)}]
    }
    return [lreplace $charges 0 0 40e-15]
}

test zero_offset-line {cycles at 1.5 fC/ps about -11 ps read -11 ps, cycle 0 left out} -body {
    set early {-1e-12 -3e-12 -5e-12 -7e-12}
    set late {39e-12 30e-12 20e-12 12e-12}
    lassign [loop::zero_offset [list $early $late] [list [released $early -11e-12] [released $late -11e-12]]] offset zeros slope
    list [format %.2f [expr {$offset * 1e12}]] [llength $zeros] [format %.3f [expr {$slope * 1e3}]]
} -result {-11.00 3 1.500}

test zero_offset-order {the runs in either order give the same offset} -body {
    set early {-1e-12 -3e-12 -5e-12 -7e-12}
    set late {39e-12 30e-12 20e-12 12e-12}
    lassign [loop::zero_offset [list $late $early] [list [released $late 7e-12] [released $early 7e-12]]] offset
    format %.2f [expr {$offset * 1e12}]
} -result 7.00

test zero_offset-close {cycles closer than 5 ps are skipped, and one cycle left is too few} -body {
    set early {0 1e-12 2e-12 30e-12}
    set late {40e-12 4e-12 5e-12 3e-12}
    loop::zero_offset [list $early $late] [list [released $early 0] [released $late 0]]
} -returnCodes error -match glob -result {loop: 1 cycles of the released runs*}

test zero_offset-sign {charge that falls as the feedback edge comes later fails} -body {
    set early {0 -2e-12 -4e-12}
    set late {40e-12 30e-12 20e-12}
    set falling [list [lmap charge [released $early 0] {expr {-$charge}}] [lmap charge [released $late 0] {expr {-$charge}}]]
    loop::zero_offset [list $early $late] $falling
} -returnCodes error -match glob -result {loop: cycle 1's net charge falls*}

test zero_offset-short {runs of unequal length fail} -body {
    loop::zero_offset {{0 1e-12 2e-12} {40e-12 30e-12}} {{0 1e-15 2e-15} {40e-15 30e-15 20e-15}}
} -returnCodes error -match glob -result {loop: the released runs give 2 values against 3}

test zero_offset-garbled {a word among the charges fails} -body {
    loop::zero_offset {{0 1e-12 2e-12} {40e-12 30e-12 20e-12}} {{0 nan 2e-15} {40e-15 30e-15 20e-15}}
} -returnCodes error -match glob -result {loop: a released run gives 'nan'*}

test reference_plan-edge {edge 2 of the reference reaches the detector 10 ps ahead of the feedback edge} -body {
    set loop::path_delay 600e-12
    lassign [loop::reference_plan 27.4e-9 2 10e-12] first release
    list [format %.3f [expr {$first * 1e12}]] [format %.3f [expr {$release * 1e12}]]
} -result {10755.000 26790.000}

test reference_plan-early {a feedback edge too early for two cycles fails} -body {
    set loop::path_delay 600e-12
    loop::reference_plan 16e-9 2 0
} -returnCodes error -match glob -result {loop: the reference would start at*}

test offset_range-ramp {offsets of 20, 14 and 9 ps after the start range 11 ps} -body {
    set ref {8e-9 16e-9 24e-9 32e-9}
    set fb {8.05e-9 16.02e-9 24.014e-9 32.009e-9}
    format %.2f [expr {[loop::offset_range $ref $fb 10e-9] * 1e12}]
} -result 11.00

test offset_range-few {one feedback edge after the start fails} -body {
    loop::offset_range {8e-9 16e-9} {8e-9 16e-9} 10e-9
} -returnCodes error -match glob -result {loop: 1 feedback edges*}

# a released run: reference every 8 ns from 3 ns, feedback at the given
# offsets, a 4 GHz tank and one capacitor that steps 1 mV a cycle, half a
# period after each reference edge
proc released_table {offsets steps} {
    set times {}
    for {set index 0} {$index <= 60000} {incr index} {
        lappend times [expr {$index * 1e-12}]
    }
    set ref {}
    set fb {}
    set tank {}
    set cap {}
    set pi [expr {acos(-1)}]
    foreach time $times {
        set cycle [expr {int(floor(($time - 3e-9 + 2e-9) / 8e-9))}]
        set rise [expr {3e-9 + $cycle * 8e-9 + 0.5e-12}]
        set offset [expr {$cycle >= 0 && $cycle < [llength $offsets] ? [lindex $offsets $cycle] : 0.0}]
        lappend ref [expr {$cycle >= 0 && $time >= $rise && $time < $rise + 4e-9 ? 1.8 : 0.0}]
        lappend fb [expr {$cycle >= 0 && $time >= $rise + $offset && $time < $rise + $offset + 4e-9 ? 1.8 : 0.0}]
        lappend tank [expr {sin(2 * $pi * 4e9 * $time + 0.3)}]
        set level 0.5
        for {set past 0} {$past < [llength $steps]} {incr past} {
            if {$time >= $rise + 1e-9 && $past <= $cycle || $time < $rise + 1e-9 && $past < $cycle} {
                set level [expr {$level + [lindex $steps $past]}]
            }
        }
        lappend cap $level
    }
    return [list $times $ref $fb $tank $cap]
}

test released_cycles-charge {offsets and 2 pF times each cycle's step, from the edge after the release} -setup {
    set bench::vdd 1.8
} -body {
    set table [released_table {0 20e-12 -10e-12 5e-12 5e-12 5e-12 5e-12} {0 1e-3 -2e-3 0.5e-3 0 0 0}]
    lassign [loop::released_cycles $table {2e-12} 10e-9 3] offsets charges
    list [lmap offset $offsets {format %.1f [expr {$offset * 1e12}]}] [lmap charge $charges {format %.2f [expr {$charge * 1e15}]}]
} -result {{20.0 -10.0 5.0} {2.00 -4.00 1.00}}

test released_cycles-short {a run that ends before the cycles fail} -setup {
    set bench::vdd 1.8
} -body {
    loop::released_cycles [released_table {0 0 0 0 0 0 0} {0 0 0 0 0 0 0}] {2e-12} 10e-9 9
} -returnCodes error -match glob -result {loop: a released run has * reference edges after its release, expected 9}

test free_edges-after {edges before the divider's release are left out} -setup {
    set bench::vdd 1.8
    set loop::release 5e-9
} -body {
    lassign [released_table {0 0 0 0 0 0 0} {0}] times ref fb
    set edges [loop::free_edges [list $times $fb]]
    list [llength $edges] [format %.1f [expr {[lindex $edges 0] * 1e9}]]
} -result {7 11.0}

test free_edges-few {a divider that gives too few edges fails} -setup {
    set bench::vdd 1.8
} -body {
    loop::free_edges [list {0 1e-9 2e-9 30e-9} {0 0 0 0}]
} -returnCodes error -match glob -result {loop: the divider gave 0 feedback edges*}

# package network
test ripple_source-gain {the package passes almost all of 20 mV at 10 MHz} -body {
    near [bench::ripple_source 0.020 10e6] 0.019985 2e-6
} -result 1

test supply_network-lines {the network holds the source, package and 110 units of MIM} -body {
    set text [bench::supply_network 0.02 10e6]
    list [regexp {sin\(\{vdd\} 0.02 1e\+07 0 0 0\)} $text] [regexp {lpackage package vdd 1e-09} $text] [regexp {m=110} $text]
} -result {1 1 1}

test node-capacitance-known {filter charge trading 2 pF of vctrl's own charge reads 2 pF, in either sign of the moves} -body {
    set charges {}
    set levels {}
    foreach level {0.010 -0.004 0.0025 -0.0180} {
        lappend levels $level
        lappend charges [expr {-2e-12 * $level}]
    }
    near [loop::node_capacitance $charges $levels] 2e-12 1e-16
} -result 1

test node-capacitance-half {half the charge reads half the capacitance} -body {
    near [loop::node_capacitance {-1e-14 2e-14} {0.01 -0.02}] 1e-12 1e-16
} -result 1

test node-capacitance-negative {charge that follows vctrl fails} -body {
    loop::node_capacitance {2e-14 -4e-14} {0.01 -0.02}
} -returnCodes error -match glob -result {*below zero*}

test node-capacitance-still {vctrl that does not move fails} -body {
    loop::node_capacitance {1e-15 2e-15} {0 1e-9}
} -returnCodes error -match glob -result {*too little*}

test node-capacitance-lengths {unequal lists fail} -body {
    loop::node_capacitance {1e-15 2e-15} {0.01}
} -returnCodes error -match glob -result {*changes*}

test node-capacitance-garbled {a word in place of a number fails} -body {
    loop::node_capacitance {1e-15 abc} {0.01 0.02}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
