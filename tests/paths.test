package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib measure.tcl]
set post [file join $here .. benches paths_post.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# edges one reference period apart, delayed by before until the step and by
# after from then on
proc stepped_edges {before after step count} {
    set edges {}
    for {set index 1} {$index <= $count} {incr index} {
        set grid [expr {$index * 8e-9}]
        lappend edges [expr {$grid + ($grid < $step ? $before : $after)}]
    }
    return $edges
}

# supply ramped from one level to another between two instants, sampled every 0.1 ns
proc stepped_supply {from to start stop end} {
    set times {}
    set levels {}
    set count [expr {round($end / 0.1e-9)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * 0.1e-9}]
        set share [expr {min(1.0, max(0.0, ($time - $start) / ($stop - $start)))}]
        lappend times $time
        lappend levels [expr {$from + $share * ($to - $from)}]
    }
    list $times $levels
}

# the deck's table: time, vdd and both detector inputs less vdd/2, each input a
# sine of the reference period whose rising zero lies at its path's delay
proc write_table {name fb_delays ref_delays {moved ""}} {
    set path [file join [temporaryDirectory] $name]
    set handle [open $path w]
    set pi [expr {acos(-1)}]
    for {set index 0} {$index <= 10000} {incr index} {
        set time [expr {$index * 5e-12}]
        set supply [expr {$time < 28e-9 ? 1.79 : ($time < 29e-9 ? 1.79 + 0.02 * ($time - 28e-9) / 1e-9 : 1.81)}]
        set row [list $time $supply]
        foreach delays [list $fb_delays $ref_delays] {
            lassign $delays before after
            set delay [expr {$time < 28e-9 ? $before : $after}]
            if {$moved ne "" && $delays eq $fb_delays && $time > 20e-9 && $time < 28e-9} {
                set delay [expr {$delay + $moved}]
            }
            lappend row [expr {sin(2 * $pi * ($time - $delay) / 8e-9)}]
        }
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

proc run_post {folder} {
    set code [catch {exec env SIGNOFF_DIR=$folder tclsh $::post 2>@1} output]
    list $code $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# grid offsets
test grid_offsets-known {offsets from an 8 ns grid keep a 3 ps change} -body {
    set offsets [measure::grid_offsets {1e-9 9e-9 17.003e-9} 8e-9]
    list [near [lindex $offsets 0] 1e-9 1e-18] [near [lindex $offsets 1] 1e-9 1e-18] [near [lindex $offsets 2] 1.003e-9 1e-18]
} -result {1 1 1}

test grid_offsets-no-wrap {edges either side of a grid line stay on the first edge's side} -body {
    set offsets [measure::grid_offsets {7.999e-9 16.001e-9} 8e-9]
    list [near [lindex $offsets 0] 7.999e-9 1e-18] [near [lindex $offsets 1] 8.001e-9 1e-18]
} -result {1 1}

test grid_offsets-empty {no edges fails} -body {
    measure::grid_offsets {} 8e-9
} -returnCodes error -result {measure: grid_offsets has no edges}

# periods off the count
test off_period-none {edges exactly one period apart are all counted right} -body {
    measure::off_period {8e-9 16e-9 24e-9 32e-9} 8e-9 62.5e-12
} -result 0

test off_period-one-tank-period {an edge one tank period late spoils two periods} -body {
    measure::off_period {8e-9 16.25e-9 24e-9 32e-9} 8e-9 62.5e-12
} -result 2

test off_period-short {one edge fails} -body {
    measure::off_period {8e-9} 8e-9 62.5e-12
} -returnCodes error -match glob -result {*two edges or more*}

# sensitivity to a supply step
test step_sensitivity-known {a delay 10 ps shorter at 20 mV more reads -0.5 ps/mV} -body {
    lassign [stepped_supply 1.79 1.81 28e-9 29e-9 50e-9] times supply
    set edges [stepped_edges 300e-12 290e-12 28e-9 6]
    set sensitivity [measure::step_sensitivity $edges 8e-9 $times $supply {12e-9 28e-9} {36e-9 50e-9} 0.05e-12]
    near $sensitivity -0.5e-9 1e-15
} -result 1

test step_sensitivity-falling {the same delay change for a falling supply has the other sign} -body {
    lassign [stepped_supply 1.81 1.79 28e-9 29e-9 50e-9] times supply
    set edges [stepped_edges 300e-12 290e-12 28e-9 6]
    set sensitivity [measure::step_sensitivity $edges 8e-9 $times $supply {12e-9 28e-9} {36e-9 50e-9} 0.05e-12]
    near $sensitivity 0.5e-9 1e-15
} -result 1

test step_sensitivity-across-grid {a delay that crosses a grid line reads its small change} -body {
    lassign [stepped_supply 1.79 1.81 28e-9 29e-9 50e-9] times supply
    set edges [stepped_edges 7.995e-9 8.005e-9 28e-9 5]
    set sensitivity [measure::step_sensitivity $edges 8e-9 $times $supply {12e-9 28e-9} {36e-9 50e-9} 0.05e-12]
    near $sensitivity 0.5e-9 1e-15
} -result 1

test step_sensitivity-unsettled {edges still moving within a window fail} -body {
    lassign [stepped_supply 1.79 1.81 28e-9 29e-9 50e-9] times supply
    set edges [stepped_edges 300e-12 290e-12 28e-9 6]
    lset edges 4 [expr {[lindex $edges 4] + 1e-12}]
    measure::step_sensitivity $edges 8e-9 $times $supply {12e-9 28e-9} {36e-9 50e-9} 0.05e-12
} -returnCodes error -match glob -result {*spread by*}

test step_sensitivity-flat-supply {a supply that did not move fails} -body {
    lassign [stepped_supply 1.8 1.8 28e-9 29e-9 50e-9] times supply
    set edges [stepped_edges 300e-12 290e-12 28e-9 6]
    measure::step_sensitivity $edges 8e-9 $times $supply {12e-9 28e-9} {36e-9 50e-9} 0.05e-12
} -returnCodes error -match glob -result {*less than 1 mV}

test step_sensitivity-few-edges {a window with one edge fails} -body {
    lassign [stepped_supply 1.79 1.81 28e-9 29e-9 50e-9] times supply
    set edges [stepped_edges 300e-12 290e-12 28e-9 5]
    measure::step_sensitivity $edges 8e-9 $times $supply {12e-9 28e-9} {36e-9 45e-9} 0.05e-12
} -returnCodes error -match glob -result {*1 edges between*}

# the bench's script on tables of known delays
test paths_post-known {feedback 10 ps and reference 9 ps earlier for 20 mV give -0.05 ps/mV} -body {
    set folder [makeDirectory known]
    file rename -force [write_table paths_edges.txt {300e-12 290e-12} {1000e-12 991e-12}] [file join $folder paths_edges.txt]
    lassign [run_post $folder] code output
    list $code [near [figure $output fb_ps_per_mv] -0.5 1e-4] [near [figure $output ref_ps_per_mv] -0.45 1e-4] \
        [near [figure $output fb_minus_ref_ps_per_mv] -0.05 1e-4]
} -result {0 1 1 1}

test paths_post-swapped {the paths swapped give the other sign} -body {
    set folder [makeDirectory swapped]
    file rename -force [write_table paths_edges.txt {1000e-12 991e-12} {300e-12 290e-12}] [file join $folder paths_edges.txt]
    lassign [run_post $folder] code output
    list $code [near [figure $output fb_minus_ref_ps_per_mv] 0.05 1e-4]
} -result {0 1}

test paths_post-miscount {a feedback edge a tank period late fails} -body {
    set folder [makeDirectory miscount]
    file rename -force [write_table paths_edges.txt {300e-12 290e-12} {1000e-12 991e-12} 250e-12] [file join $folder paths_edges.txt]
    run_post $folder
} -match glob -result {1 {*fb periods differ from 32 tank periods*}}

test paths_post-missing {a run that wrote no table fails} -body {
    set folder [makeDirectory missing]
    run_post $folder
} -match glob -result {1 {*no file*}}

test paths_post-garbled {a garbled table fails} -body {
    set folder [makeDirectory garbled]
    makeFile "0 1.79 -1 -1\n1e-12 1.79 nan -1\n" [file join $folder paths_edges.txt]
    run_post $folder
} -match glob -result {1 {*'nan' is not a number*}}

test paths_post-short {a run cut before its last window fails} -body {
    set folder [makeDirectory short]
    makeFile "0 1.79 -1 -1\n30e-9 1.81 1 1\n" [file join $folder paths_edges.txt]
    run_post $folder
} -match glob -result {1 {*before the end of its last window*}}

cleanupTests
