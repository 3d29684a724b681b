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

# package network
test ripple_source-gain {the package passes almost all of 20 mV at 10 MHz} -body {
    near [bench::ripple_source 0.020 10e6] 0.019985 2e-6
} -result 1

test supply_network-lines {the network holds the source, package and 110 units of MIM} -body {
    set text [bench::supply_network 0.02 10e6]
    list [regexp {sin\(\{vdd\} 0.02 1e\+07 0 0 0\)} $text] [regexp {lpackage package vdd 1e-09} $text] [regexp {m=110} $text]
} -result {1 1 1}

cleanupTests
