package require tcltest 2
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches lib measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc sine {frequency amplitude offset step count {phase 0.0}} {
    set times {}
    set values {}
    set pi [expr {acos(-1)}]
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend values [expr {$offset + $amplitude * sin(2 * $pi * $frequency * $time + $phase)}]
    }
    list $times $values
}

proc write_case {name text} {
    makeFile $text $name
}

# read_table
test read_table-columns {two columns come back in order} -body {
    set path [write_case table.txt " 0.0 1.5\n 1e-9 -2.5\n\n 2e-9 3.25\n"]
    measure::read_table $path 2
} -result {{0.0 1e-9 2e-9} {1.5 -2.5 3.25}}

test read_table-missing {a missing file fails} -body {
    measure::read_table [file join [temporaryDirectory] absent.txt] 2
} -returnCodes error -match glob -result {measure: no file *}

test read_table-garbled {a word in a number column fails} -body {
    measure::read_table [write_case garbled.txt "0 1\n1 oops\n"] 2
} -returnCodes error -match glob -result {*line 2: 'oops' is not a number}

test read_table-nan {a nan that ngspice wrote fails} -body {
    measure::read_table [write_case nan.txt "0 1\n1 nan\n"] 2
} -returnCodes error -match glob -result {*line 2: 'nan' is not a number}

test read_table-short-row {a row with a missing field fails} -body {
    measure::read_table [write_case short.txt "0 1\n1\n"] 2
} -returnCodes error -match glob -result {*line 2 has 1 fields, expected 2}

test read_table-empty {an empty file fails} -body {
    measure::read_table [write_case empty.txt "\n"] 2
} -returnCodes error -match glob -result {*holds no data}

# crossings and frequency
test crossings-rise {rising crossings of a 4 GHz sine lie at whole periods} -body {
    lassign [sine 4e9 0.4 1.8 1e-12 1000] times values
    set edges [measure::crossings $times $values 1.8 rise]
    list [llength $edges] [near [lindex $edges 0] 250e-12 0.05e-12] [near [lindex $edges 1] 500e-12 0.05e-12]
} -result {3 1 1}

test crossings-fall {falling crossings lie half a period later} -body {
    lassign [sine 4e9 0.4 1.8 1e-12 1000] times values
    set edges [measure::crossings $times $values 1.8 fall]
    list [llength $edges] [near [lindex $edges 0] 125e-12 0.05e-12]
} -result {4 1}

test crossings-direction {an unknown direction fails} -body {
    measure::crossings {0 1} {0 1} 0.5 both
} -returnCodes error -result {measure: direction must be rise or fall, not 'both'}

test crossings-lengths {times and values of unequal length fail} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*3 times against 2 values}

test frequency-sine {the frequency of a sampled 4 GHz sine} -body {
    lassign [sine 4e9 0.4 1.8 0.5e-12 20000] times values
    near [measure::frequency [measure::crossings $times $values 1.8 rise]] 4e9 1e5
} -result 1

test frequency-divided {125 MHz edges give 125 MHz, not 250 or 62.5} -body {
    near [measure::frequency {0 8e-9 16e-9 24e-9}] 125e6 1
} -result 1

test frequency-one-edge {one edge has no frequency} -body {
    measure::frequency {1e-9}
} -returnCodes error -match glob -result {*needs two edges*}

test frequency-backwards {edges that run backwards fail} -body {
    measure::frequency {2e-9 1e-9}
} -returnCodes error -match glob -result {*do not increase}

# edge offsets
test edge_offsets-late {a late feedback edge gives a positive offset} -body {
    set offsets [measure::edge_offsets {0 8e-9 16e-9 24e-9} {8.3e-9 16.3e-9}]
    list [near [lindex $offsets 0] 0.3e-9 1e-15] [near [lindex $offsets 1] 0.3e-9 1e-15]
} -result {1 1}

test edge_offsets-early {an early feedback edge gives a negative offset} -body {
    set offsets [measure::edge_offsets {0 8e-9 16e-9 24e-9} {7.2e-9 15.9e-9}]
    list [near [lindex $offsets 0] -0.8e-9 1e-15] [near [lindex $offsets 1] -0.1e-9 1e-15]
} -result {1 1}

test edge_offsets-nearest {the nearest edge is taken at either end of the list} -body {
    set offsets [measure::edge_offsets {8e-9 16e-9} {1e-9 30e-9}]
    list [near [lindex $offsets 0] -7e-9 1e-15] [near [lindex $offsets 1] 14e-9 1e-15]
} -result {1 1}

test edge_offsets-empty {no reference edges fails} -body {
    measure::edge_offsets {} {1e-9}
} -returnCodes error -match glob -result {*needs edges on both inputs}

# peak to peak and worst
test peak_to_peak-order {peak to peak does not depend on order} -body {
    list [measure::peak_to_peak {3 -1 2}] [measure::peak_to_peak {-1 2 3}]
} -result {4 4}

test peak_to_peak-empty {peak to peak of nothing fails} -body {
    measure::peak_to_peak {}
} -returnCodes error -result {measure: peak_to_peak of no values}

test worst-negative {a larger negative value wins, in both orders} -body {
    list [measure::worst {-3 2}] [measure::worst {2 -3}]
} -result {-3 -3}

test worst-positive {a larger positive value wins, in both orders} -body {
    list [measure::worst {3 -2}] [measure::worst {-2 3}]
} -result {3 3}

test worst-empty {worst of nothing fails} -body {
    measure::worst {}
} -returnCodes error -result {measure: worst of no values}

# time interval error
test tie_pp-modulated {1 ps of sinusoidal time error gives 2 ps peak to peak} -body {
    set pi [expr {acos(-1)}]
    set edges {}
    for {set index 0} {$index < 4000} {incr index} {
        set ideal [expr {$index * 250e-12}]
        lappend edges [expr {$ideal + 1e-12 * cos(2 * $pi * 10e6 * $ideal)}]
    }
    near [measure::tie_pp $edges] 2e-12 0.02e-12
} -result 1

test tie_pp-window {over one and a half periods of a tone the line takes up none of it, at any phase} -body {
    set pi [expr {acos(-1)}]
    set least 1.0
    for {set step 0} {$step < 12} {incr step} {
        set phase [expr {$step * $pi / 6}]
        set edges {}
        for {set index 0} {$index < 600} {incr index} {
            set ideal [expr {$index * 250e-12}]
            lappend edges [expr {$ideal + 1e-12 * sin(2 * $pi * 10e6 * $ideal + $phase)}]
        }
        set least [expr {min($least, [measure::tie_pp $edges])}]
    }
    near $least 2e-12 0.02e-12
} -result 1

test tie_pp-offset-frequency {a clean clock off frequency has no time error} -body {
    set edges {}
    for {set index 0} {$index < 100} {incr index} {
        lappend edges [expr {3e-9 + $index * 251e-12}]
    }
    expr {[measure::tie_pp $edges] < 1e-18}
} -result 1

test tie_pp-short {two edges are too few} -body {
    measure::tie_pp {0 1e-9}
} -returnCodes error -match glob -result {*needs three edges*}

# band coverage
test band_overlap-half {bands that share half of the narrower band give 50 percent} -body {
    near [measure::band_overlap {4.0 3.9} {4.2 4.1}] 50.0 1e-9
} -result 1

test band_overlap-narrower {the narrower band sets the share, whichever comes first} -body {
    list [near [measure::band_overlap {4.0 3.9} {4.1 4.2}] 100.0 1e-9] [near [measure::band_overlap {3.9 4.0} {4.2 4.1}] 100.0 1e-9] \
        [near [measure::band_overlap {4.0 3.8} {4.2 4.1}] 50.0 1e-9] [near [measure::band_overlap {3.8 4.0} {4.1 4.2}] 50.0 1e-9]
} -result {1 1 1 1}

test band_overlap-least {the least pair is reported, wherever it stands} -body {
    list [near [measure::band_overlap {4.10 4.00 3.90} {4.30 4.20 4.05}] 33.333333 1e-5] \
        [near [measure::band_overlap {4.15 4.00 3.90} {4.35 4.20 4.15}] 25.0 1e-9]
} -result {1 1}

test band_overlap-gap {a gap between bands is a negative overlap} -body {
    expr {[measure::band_overlap {4.2 4.0} {4.3 4.1}] < 0}
} -result 1

test band_overlap-lengths {unequal lists fail} -body {
    measure::band_overlap {4.0 3.9} {4.2}
} -returnCodes error -match glob -result {*2 band floors against 1 band tops}

test band_overlap-inverted {a band whose top lies below its floor fails} -body {
    measure::band_overlap {4.0 3.9} {3.8 4.0}
} -returnCodes error -match glob -result {*a band runs from 4.0 to 3.8}

test band_span-ends {the span runs from the lowest floor to the highest top} -body {
    measure::band_span {4.2 4.0 3.8} {4.4 4.1 3.95}
} -result {3.8 4.4}

# zero crossing
test zero_crossing-rising {a rising line crosses zero where it should} -body {
    near [measure::zero_crossing {-80e-12 0 80e-12} {-3e-12 1e-12 5e-12}] -20e-12 1e-18
} -result 1

test zero_crossing-falling {a falling line crosses zero on the later segment} -body {
    near [measure::zero_crossing {-80e-12 0 80e-12} {5e-12 1e-12 -3e-12}] 20e-12 1e-18
} -result 1

test zero_crossing-none {no crossing in the range fails rather than extrapolating} -body {
    measure::zero_crossing {-80e-12 0 80e-12} {1e-12 2e-12 3e-12}
} -returnCodes error -match glob -result {*does not cross zero*}

test zero_crossing-order {x that runs backwards fails} -body {
    measure::zero_crossing {0 -80e-12} {-1 1}
} -returnCodes error -match glob -result {*does not increase*}

test zero_crossing-short {one point fails} -body {
    measure::zero_crossing {0} {1}
} -returnCodes error -match glob -result {*two points or more*}

# windows, averages and tones
test after-start {edges before the start are dropped} -body {
    measure::after {1e-9 2e-9 3e-9} 2e-9
} -result {2e-9 3e-9}

test average-step {the mean of a step counts only the span after the start} -body {
    near [measure::average {0 1 2 3 4} {0 0 1 1 1} 2] 1.0 1e-12
} -result 1

test average-ramp {the mean of a ramp is its middle value} -body {
    near [measure::average {0 1 2 3 4} {0 1 2 3 4} 0] 2.0 1e-12
} -result 1

test average-empty {no samples after the start fails} -body {
    measure::average {0 1 2} {0 1 2} 5
} -returnCodes error -match glob -result {*no span of samples*}

test cycle_means-halves {a waveform at 1 then 3 gives those means, in order} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 200} {incr index} {
        lappend times [expr {$index * 0.01}]
        lappend values [expr {$index <= 100 ? 1.0 : 3.0}]
    }
    set means [measure::cycle_means $times $values {0.0 1.0 2.0}]
    list [llength $means] [near [lindex $means 0] 1.0 1e-9] [expr {abs([lindex $means 1] - 3.0) < 0.02}]
} -result {2 1 1}

test tone_amplitude-sine {20 mV at 10 MHz on 1.8 V reads 20 mV} -body {
    lassign [sine 10e6 0.02 1.8 0.1e-9 2001] times values
    near [measure::tone_amplitude $times $values 0 10e6] 0.02 1e-5
} -result 1

test tone_amplitude-other {a tone at another frequency reads near zero} -body {
    lassign [sine 30e6 0.02 1.8 0.1e-9 2001] times values
    expr {[measure::tone_amplitude $times $values 0 10e6] < 1e-4}
} -result 1

test tone_amplitude-part_periods {one and a half periods at any phase read the whole tone} -body {
    set results {}
    foreach phase {0.0 0.7 2.1} {
        lassign [sine 10e6 0.02 1.8 0.1e-9 1501 $phase] times values
        lappend results [near [measure::tone_amplitude $times $values 0 10e6] 0.02 1e-5]
    }
    set results
} -result {1 1 1}

test tone_amplitude-from_start {samples before start are left out} -body {
    lassign [sine 10e6 0.02 1.8 0.1e-9 3001 0.3] times values
    set times [concat {-1e-7 -0.5e-7} $times]
    set values [concat {0.0 5.0} $values]
    near [measure::tone_amplitude $times $values 0 10e6] 0.02 1e-5
} -result 1

test tone_amplitude-short {less than half a period fails} -body {
    lassign [sine 10e6 0.02 1.8 0.1e-9 400] times values
    measure::tone_amplitude $times $values 0 10e6
} -returnCodes error -match glob -result {*less than half a period*}

test phase_at-between {half way between edges 3 and 4 is 3.5 cycles} -body {
    near [measure::phase_at {0 1 2 3 4 5} 3.5] 3.5 1e-12
} -result 1

test phase_at-uneven {phase follows the local period} -body {
    near [measure::phase_at {0 1 3} 2.0] 1.5 1e-12
} -result 1

test phase_at-outside {a time outside the edges has no phase} -body {
    list [measure::phase_at {1 2 3} 0.5] [measure::phase_at {1 2 3} 3.5]
} -result {{} {}}

# logic_level and flip_width
test logic_level-both {levels near the rails read as 0 and 1} -body {
    list [measure::logic_level 0.02 1.8] [measure::logic_level 1.79 1.8]
} -result {0 1}

test logic_level-garbled {a level between the rails fails} -body {
    measure::logic_level 0.9 1.8
} -returnCodes error -match glob -result {*between the rails*}

test flip_width-known {the flip lies midway between the last 0 and the first 1} -body {
    near [measure::flip_width {1.2e-9 3.2e-9 2.2e-9 2.0e-9 2.004e-9} {0 1 1 0 1} 10e-12] 2.002e-9 1e-15
} -result 1

test flip_width-order {the order of the runs does not matter} -body {
    near [measure::flip_width {2.004e-9 2.0e-9 2.2e-9 3.2e-9 1.2e-9} {1 0 1 1 0} 10e-12] 2.002e-9 1e-15
} -result 1

test flip_width-never-on {a flag that never turns on fails} -body {
    measure::flip_width {1e-9 2e-9} {0 0} 10e-12
} -returnCodes error -match glob -result {*never turns both off and on}

test flip_width-overlap {a flag on below a width where it is off fails} -body {
    measure::flip_width {1e-9 2e-9 1.5e-9} {0 0 1} 10e-12
} -returnCodes error -match glob -result {*not monotonic*}

test flip_width-wide-bracket {an unresolved flip fails} -body {
    measure::flip_width {1e-9 3e-9} {0 1} 10e-12
} -returnCodes error -match glob -result {*wider than*}

test flip_width-lengths {unequal lists fail} -body {
    measure::flip_width {1e-9 3e-9} {0} 10e-12
} -returnCodes error -match glob -result {*2 widths against 1 flags*}

# path shifts, ripple run minus quiet run
test path_shifts-known {a target edge 2 ps later in the rippled run shifts by 2 ps} -body {
    lassign [measure::path_shifts {0 250e-12 500e-12} {300e-12 550e-12} {0 250e-12 500e-12} {302e-12 549e-12}] times shifts
    list $times [near [lindex $shifts 0] 2e-12 1e-18] [near [lindex $shifts 1] -1e-12 1e-18]
} -result {{300e-12 550e-12} 1 1}

test path_shifts-source-moves {a source edge that moves with its target gives no shift} -body {
    lassign [measure::path_shifts {0 250e-12 500e-12} {300e-12} {0 253e-12 500e-12} {303e-12}] times shifts
    near [lindex $shifts 0] 0.0 1e-18
} -result 1

test path_shifts-same-index {the source edge keeps its quiet index when the target slips past the next one} -body {
    lassign [measure::path_shifts {0 250e-12 500e-12} {495e-12} {0 250e-12 500e-12} {505e-12}] times shifts
    near [lindex $shifts 0] 10e-12 1e-18
} -result 1

test path_shifts-before-first {target edges before the first source edge are left out} -body {
    lassign [measure::path_shifts {100e-12 350e-12} {50e-12 400e-12} {100e-12 350e-12} {50e-12 401e-12}] times shifts
    list $times [near [lindex $shifts 0] 1e-12 1e-18]
} -result {400e-12 1}

test path_shifts-empty {a run without target edges fails} -body {
    measure::path_shifts {0 250e-12} {} {0 250e-12} {300e-12}
} -returnCodes error -result {measure: path_shifts has no quiet_to edges}

test path_shifts-lost-edge {a target edge moved by more than half a source period fails} -body {
    measure::path_shifts {0 250e-12 500e-12} {300e-12} {0 250e-12 500e-12} {450e-12}
} -returnCodes error -match glob -result {*more than half a source period}

# feedback against reference
test relative_shifts-known {each feedback shift less its nearest reference shift} -body {
    set relative [measure::relative_shifts {8e-9 16e-9} {3e-12 -1e-12} {7.9e-9 16.2e-9} {1e-12 2e-12}]
    list [near [lindex $relative 0] 2e-12 1e-18] [near [lindex $relative 1] -3e-12 1e-18]
} -result {1 1}

test relative_shifts-nearest {the nearer reference edge wins on either side} -body {
    list [measure::relative_shifts {10e-9} {5} {2e-9 9e-9 20e-9} {1 2 3}] \
        [measure::relative_shifts {10e-9} {5} {2e-9 11e-9 17e-9} {1 2 3}] \
        [measure::relative_shifts {10e-9} {5} {0 6e-9 10.5e-9} {1 2 3}]
} -result {3 3 2}

test relative_shifts-lengths {a shift missing for an edge fails} -body {
    measure::relative_shifts {8e-9 16e-9} {1e-12} {8e-9} {0}
} -returnCodes error -result {measure: relative_shifts needs one shift for each edge}

test relative_shifts-empty {no reference edges fails} -body {
    measure::relative_shifts {8e-9} {1e-12} {} {}
} -returnCodes error -result {measure: relative_shifts needs feedback and reference edges}

test relative_shifts-pp {peak to peak of the difference removes a common shift} -body {
    set relative [measure::relative_shifts {8e-9 16e-9 24e-9} {5e-12 7e-12 5e-12} {8e-9 16e-9 24e-9} {4e-12 6e-12 4e-12}]
    near [measure::peak_to_peak $relative] 0.0 1e-18
} -result 1

# enable time
proc enable_cycles {charges} {
    set starts {}
    set index 0
    foreach charge $charges {
        lappend starts [expr {1e-9 + 8e-9 * $index}]
        incr index
    }
    return $starts
}

test enable_time-known {settled from the cycle after the last one outside 3%} -body {
    set charges {0 0 300e-15 550e-15 590e-15 600e-15 600e-15 600e-15 600e-15 600e-15}
    set delay [measure::enable_time 12e-9 [enable_cycles $charges] $charges 0.03]
    near $delay 21e-9 1e-15
} -result 1

test enable_time-dn {a negative charge settles the same way} -body {
    set charges {0 0 -300e-15 -550e-15 -590e-15 -600e-15 -600e-15 -600e-15 -600e-15 -600e-15}
    set delay [measure::enable_time 12e-9 [enable_cycles $charges] $charges 0.03]
    near $delay 21e-9 1e-15
} -result 1

test enable_time-at-once {a pump settled in its first cycle gives the wait for that cycle} -body {
    set charges {0 0 600e-15 600e-15 600e-15 600e-15 600e-15}
    set delay [measure::enable_time 12e-9 [enable_cycles $charges] $charges 0.03]
    near $delay 5e-9 1e-15
} -result 1

test enable_time-before {cycles before the enable edge are not judged} -body {
    set charges {900e-15 -400e-15 600e-15 600e-15 600e-15 600e-15 600e-15}
    set delay [measure::enable_time 12e-9 [enable_cycles $charges] $charges 0.03]
    near $delay 5e-9 1e-15
} -result 1

test enable_time-late-dip {a cycle outside the band after settling restarts the count} -body {
    set charges {0 0 600e-15 600e-15 560e-15 600e-15 600e-15 600e-15 600e-15 600e-15}
    set delay [measure::enable_time 12e-9 [enable_cycles $charges] $charges 0.03]
    near $delay 29e-9 1e-15
} -result 1

test enable_time-unsettled {a charge still rising at the end fails} -body {
    set charges {0 0 100e-15 200e-15 300e-15 400e-15 500e-15 600e-15}
    measure::enable_time 12e-9 [enable_cycles $charges] $charges 0.03
} -returnCodes error -match glob -result {*still moves at the end of the run*}

test enable_time-dead {a pump that delivers nothing fails} -body {
    set charges {0 0 0 0 0 0 0 0}
    measure::enable_time 12e-9 [enable_cycles $charges] $charges 0.03
} -returnCodes error -result {measure: no settled charge after the enable edge}

test enable_time-short {too few cycles after the edge fails} -body {
    set charges {0 0 600e-15 600e-15 600e-15}
    measure::enable_time 12e-9 [enable_cycles $charges] $charges 0.03
} -returnCodes error -match glob -result {*only 3 cycles after the enable edge*}

test enable_time-garbled {a word among the charges fails} -body {
    set charges {0 0 600e-15 oops 600e-15 600e-15 600e-15 600e-15}
    measure::enable_time 12e-9 [enable_cycles $charges] $charges 0.03
} -returnCodes error -match glob -result {*is not a number}

test enable_time-lengths {a charge missing for a cycle fails} -body {
    measure::enable_time 12e-9 {1e-9 9e-9} {0} 0.03
} -returnCodes error -result {measure: enable_time needs one charge for each cycle}

test enable_time-worst {the later side is the worst in either order} -body {
    list [measure::worst {5e-9 21e-9}] [measure::worst {21e-9 5e-9}]
} -result {21e-9 21e-9}

test split_runs-two {two transients in one file come back apart, in order} -body {
    set table {{0 1e-9 2e-9 0 1e-9 2e-9} {5 6 7 50 60 70}}
    measure::split_runs $table 2 2e-9
} -result {{{0 1e-9 2e-9} {5 6 7}} {{0 1e-9 2e-9} {50 60 70}}}

test split_runs-count {one run fewer than expected fails} -body {
    measure::split_runs {{0 1e-9 2e-9 0 1e-9 2e-9} {5 6 7 50 60 70}} 3 2e-9
} -returnCodes error -result {measure: the file holds 2 runs, expected 3}

test split_runs-short {a run that stopped early fails, even before a full one} -body {
    measure::split_runs {{0 1e-9 0 1e-9 2e-9} {5 6 50 60 70}} 2 2e-9
} -returnCodes error -match glob -result {*run 1 of 2 stopped at 1e-9 s*}

test split_runs-one {a file of one run is that run} -body {
    measure::split_runs {{0 1e-9 2e-9} {5 6 7}} 1 2e-9
} -result {{{0 1e-9 2e-9} {5 6 7}}}

cleanupTests
