package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [info script]] .. benches lib model.tcl]
source [file join [file dirname [info script]] .. benches logic model_cases.tcl]

set pi [expr {acos(-1)}]

# capacitance on the 1.2 nH coil for a frequency
proc tank {frequency} {
    return [expr {1.0 / (pow(2 * $::pi * $frequency, 2) * 1.2e-9)}]
}

set fit_text [join [list \
    "# test fit" \
    "inductance 1.2e-9" "vdd 1.8" "vmid 0.9" "fref 125e6" "divide 32" "centre 7" \
    "r 4651" "c1 46.5e-12" "c2 1.53e-12" "i_up 1.5e-3" "i_dn 1.5e-3" \
    "up_delay 260e-12" "dn_delay 240e-12" "overlap 300e-12" "divider_delay 560e-12" \
    "cubic_low 0.4" "cubic_high 1.4" "pump_enable 5e-9" \
    "below [tank 4.05e9] 0 0 0" "fitted [tank 4.0e9] 0 0 0" "above [tank 3.95e9] 0 0 0" \
    "outside 0 0.2 1.6 1.8" "below_outside [lrepeat 4 [tank 4.05e9]]" \
    "fitted_outside [lrepeat 4 [tank 4.0e9]]" "above_outside [lrepeat 4 [tank 3.95e9]]" \
    "pump_level 0 0.1 0.2 0.3 0.5 1.3 1.5 1.6 1.7 1.8" \
    "up_share 0.3 0.5 0.8 0.9 1 1 1 1 0.6 0" "dn_share 0 0.6 0.9 1 1 1 1 1 1 1"] \n]

test fit-read {scalars and cubic terms come back by name} -body {
    set fit [cosim::read_fit [makeFile $fit_text fit.txt]]
    list [dict get $fit divide] [llength [dict get $fit below]] [format %.4f [expr {[lindex [dict get $fit above] 0] * 1e12}]]
} -result [list 32 4 [format %.4f [expr {[tank 3.95e9] * 1e12}]]]

test fit-step {the band step is half the spread of the neighbours at vmid} -body {
    format %.3f [expr {[cosim::band_step [cosim::read_fit [makeFile $fit_text fit.txt]]] / 1e6}]
} -result 50.000

test fit-missing-file {a missing fit fails} -body {
    cosim::read_fit [file join [temporaryDirectory] absent.fit]
} -returnCodes error -match glob -result {*cannot read*}

test fit-missing-parameter {a fit without a parameter fails} -body {
    cosim::read_fit [makeFile [string map {"overlap 300e-12" ""} $fit_text] short.txt]
} -returnCodes error -match glob -result {*gives no overlap*}

test fit-garbled {a value that is not a number fails} -body {
    cosim::read_fit [makeFile [string map {"r 4651" "r 4.6k"} $fit_text] garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test fit-cubic-terms {a curve with three terms fails} -body {
    cosim::read_fit [makeFile [string map [list "fitted [tank 4.0e9] 0 0 0" "fitted [tank 4.0e9] 0 0"] $fit_text] terms.txt]
} -returnCodes error -match glob -result {*takes 4 values*}

test fit-shares {the pump's shares come back as ten values} -body {
    set fit [cosim::read_fit [makeFile $fit_text fit.txt]]
    list [llength [dict get $fit up_share]] [lindex [dict get $fit dn_share] 0] [dict get $fit cubic_low]
} -result {10 0 0.4}

test fit-round-trip {a fit written by model::fit_text reads back the same} -body {
    set fit [cosim::read_fit [makeFile $fit_text fit.txt]]
    set again [cosim::read_fit [makeFile [model::fit_text $fit] again.txt]]
    list [dict get $again pump_level] [dict get $again r] \
        [format %.6g [expr {[lindex [dict get $again above_outside] 3] / [lindex [dict get $fit above_outside] 3]}]]
} -result {{0 0.1 0.2 0.3 0.5 1.3 1.5 1.6 1.7 1.8} 4651 1}

test fit-pump-transfer {the pump's charge transfer and load read back with their lengths} -body {
    set text "$fit_text\nup_switch 7.2e-11\nvctrl_load 3.89e-13\nup_gain [lrepeat 10 1.5]\n"
    set fit [cosim::read_fit [makeFile $text transfer.txt]]
    list [dict get $fit up_switch] [dict get $fit vctrl_load] [llength [dict get $fit up_gain]]
} -result {7.2e-11 3.89e-13 10}

test fit-pump-transfer-length {a gain list of the wrong length fails} -body {
    cosim::read_fit [makeFile "$fit_text\ndn_gain 1 1 1\n" gains.txt]
} -returnCodes error -match glob -result {*dn_gain takes 10 values*}

test cases-read {settings by case, auto_recal on unless given} -body {
    set cases [cosim::read_cases [makeFile "# cases\nstop cycles=7600 at=3000 gap=125 auto_recal=0\nshift cycles=100 at=30 shift=1.5\n" cases.txt]]
    list [dict get $cases stop kind] [dict get $cases stop auto_recal] [dict get $cases shift kind] [dict get $cases shift auto_recal]
} -result {gap 0 shift 1}

foreach {name line message} {
    none "a cycles=100 at=30" "*exactly one*"
    two "a cycles=100 at=30 gap=5 hold=5e6" "*exactly one*"
    unknown "a cycles=100 at=30 gap=5 seed=3" "*unknown setting seed*"
    outside "a cycles=100 at=100 gap=5" "*outside its run*"
    fraction "a cycles=100.5 at=30 gap=5" "*whole number*"
    bare "a cycles=100 at=30 gap" "*not key=value*"
} {
    test cases-$name "a case line that cannot serve fails ($name)" -body {
        cosim::read_cases [makeFile "$line\n" cases_$name.txt]
    } -returnCodes error -match glob -result $message
}

test cases-empty {a file without cases fails} -body {
    cosim::read_cases [makeFile "# none\n" empty.txt]
} -returnCodes error -match glob -result {*no cases*}

test registers-program {a CTRL write of 0x11 drives we, two data bits and then the STATUS address} -body {
    lassign [cosim::register_drivers [cosim::register_program {auto_recal 0}]] text registers
    list [lsort [dict keys $registers]] [regexp -line {^vhost_reg_we host_reg_we 0 pwl\(0 0 1.62e-7 0 1.6201e-7 \{vdd\} 1.7e-7 \{vdd\} 1.7001e-7 0\)$} $text]
} -result {{reg_addr1 reg_wdata0 reg_wdata4 reg_we} 1}

test registers-status {with auto_recal on, STATUS is read from the start} -body {
    lassign [cosim::register_drivers [cosim::register_program {auto_recal 1}]] text registers
    list [dict keys $registers] [regexp -line {^vhost_reg_addr1 host_reg_addr1 0 pwl\(0 \{vdd\}\)$} $text]
} -result {reg_addr1 1}

set fit [cosim::read_fit [makeFile $fit_text fit.txt]]

test shift-current {1.5 steps of 50 MHz after the divide by 32, on 1 nF a cycle} -body {
    regexp -line {^bshift 0 excess i=v\(shift_on\)\*\(1-2\*v\(side\)\)\*(\S+)$} \
        [cosim::disturbance $fit {kind shift shift 1.5 at 3000}] -> current
    format %.5f [expr {$current * 1e3}]
} -result 2.34375

test hold-rate {5 MHz above 4 GHz is 156.25 kHz of divided excess rate} -body {
    regexp -line {^bhold_phase 0 hold_phase i=.*\+v\(hold_on\)\*(\S+)$} \
        [cosim::disturbance $fit {kind hold hold 5e6 at 2800}] -> current
    format %.3f [expr {$current / 1e-9 / 1e3}]
} -result 156.250

test gap-times {the reference gate opens between edges 3000 and 3125} -body {
    regexp -line {^vref_gate ref_gate 0 pwl\(0 1 (\S+) 1 \S+ 0 (\S+) 0} [cosim::disturbance $fit {kind gap gap 125 at 3000}] -> off on
    list [format %.1f [expr {$off * 1e9}]] [format %.1f [expr {$on * 1e9}]]
} -result {24002.0 25002.0}

set vcd [join {
    {$date today $end}
    {$timescale 1 ps $end}
    {$var wire 1 ! bit7 $end}
    {$var wire 1 " bit3 $end}
    {$var wire 1 # bit0 $end}
    {$enddefinitions $end}
    {$dumpvars}
    {0!}
    {0"}
    {0#}
    {$end}
    {#1000}
    {1!}
    {1#}
    {#2500}
    {x"}
    {#4000}
    {0!}
    {1"}
} \n]

test vcd-read {changes by name with times in seconds} -body {
    set changes [cosim::read_vcd [makeFile $vcd run.vcd]]
    list [dict get $changes bit7] [dict get $changes @end]
} -result {{0.0 0 1e-9 1 4e-9 0} 4e-9}

test vcd-bus {bits most significant first, unknown as -1} -body {
    cosim::bus [cosim::read_vcd [makeFile $vcd run.vcd]] {bit7 bit3 bit0}
} -result {0.0 0 1e-9 5 2.5e-9 -1 4e-9 3}

test vcd-garbled {a change of an undeclared signal fails} -body {
    cosim::read_vcd [makeFile [string map {"1#" "1%"} $vcd] garbled.vcd]
} -returnCodes error -match glob -result {*garbled change*}

test vcd-timescale {a VCD without a timescale fails} -body {
    cosim::read_vcd [makeFile [string map {"$timescale 1 ps $end" ""} $vcd] bare.vcd]
} -returnCodes error -match glob -result {*no timescale*}

test vcd-missing {a missing VCD fails} -body {
    cosim::read_vcd [file join [temporaryDirectory] absent.vcd]
} -returnCodes error -match glob -result {*cannot read*}

test vcd-missing-bit {a bus bit that the run lacks fails} -body {
    cosim::bus [cosim::read_vcd [makeFile $vcd run.vcd]] {bit7 bit6}
} -returnCodes error -match glob -result {*no bit6*}

# a run written as histories: the reference stops after edge at - 1, feedback
# keeps running, lock falls after a chosen count of feedback edges
proc gap_run {settings fall_edges} {
    set period 8e-9
    set at [cosim::change_time [dict get $settings at]]
    set back [cosim::change_time [expr {[dict get $settings at] + [dict get $settings gap]}]]
    set stop [expr {[dict get $settings cycles] * $period}]
    set ref {0.0 0}
    set fb {0.0 0}
    for {set time 4e-9} {$time < $stop} {set time [expr {$time + $period}]} {
        if {$time < $at || $time > $back} {
            lappend ref $time 1 [expr {$time + $period / 2}] 0
        }
        lappend fb [expr {$time + 1e-9}] 1 [expr {$time + 5e-9}] 0
    }
    set last [expr {4e-9 + ([dict get $settings at] - 1) * $period}]
    set fall [expr {$last + 1e-9 + ($fall_edges - 1) * $period + 2e-9}]
    set relock [expr {$back + 4096 * $period + 20e-9}]
    set status [list 0.0 0x00 170e-9 0x11 250e-9 0x20 20e-6 0x91 $fall 0x97 [expr {$fall + 8e-9}] 0x86 $relock 0x97]
    set changes [dict create control_lock [list 0.0 0 20e-6 1 $fall 0 $relock 1] ref_d $ref fb_divided $fb \
        control_pump_en {0.0 0 18e-6 1} @end $stop]
    foreach bit {3 2 1 0} {
        dict set changes control_band$bit [list 0.0 [expr {(6 >> $bit) & 1}]]
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        dict set changes control_reg_rdata$bit [concat {*}[lmap {time value} $status {list $time [expr {($value >> $bit) & 1}]}]]
    }
    return $changes
}

set gap_settings {cycles 7600 at 3000 gap 125 auto_recal 0 kind gap}

test judge-gap-pass {lock falling 7 feedback edges after the last reference edge passes every check} -body {
    lassign [cosim::judge gap $gap_settings [gap_run $gap_settings 7] 4e9] checks
    set failed {}
    foreach {name ok detail} $checks {
        if {!$ok} {
            lappend failed $name
        }
    }
    list [expr {[llength $checks] / 3}] $failed
} -result {7 {}}

test judge-gap-late {a fall 9 edges late fails, and the count is given} -body {
    lassign [cosim::judge gap $gap_settings [gap_run $gap_settings 9] 4e9] checks
    set index [lsearch -exact $checks "gap lock falls"]
    lrange $checks [expr {$index + 1}] [expr {$index + 2}]
} -result {0 {lock fell after 9 fb_clk cycles without a reference edge}}

test judge-gap-early {a relock sooner than 4094 cycles after the return fails} -body {
    set changes [gap_run $gap_settings 7]
    set lock [dict get $changes control_lock]
    dict set changes control_lock [lreplace $lock end-1 end-1 [expr {[cosim::change_time 3125] + 4000 * 8e-9}]]
    lassign [cosim::judge gap $gap_settings $changes 4e9] checks
    lindex $checks [expr {[lsearch -exact $checks "gap relock run"] + 1}]
} -result 0

# held run: feedback edges at a given oscillator frequency after the hold
proc held_run {frequency} {
    set settings {cycles 15500 at 2800 hold 5e6 auto_recal 1 kind hold}
    set stop [expr {15500 * 8e-9}]
    set fb {}
    set period [expr {32.0 / $frequency}]
    for {set time 1e-9} {$time < $stop} {set time [expr {$time + $period}]} {
        lappend fb $time 1 [expr {$time + $period / 2}] 0
    }
    set changes [dict create control_lock {0.0 0 20e-6 1 35e-6 0} fb_divided $fb ref_d {0.0 0} \
        control_pump_en {0.0 0} @end $stop]
    set status {0.0 0x00 20e-6 0x91 35e-6 0x32 110e-6 0xaa}
    foreach bit {3 2 1 0} {
        dict set changes control_band$bit {0.0 0}
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        dict set changes control_reg_rdata$bit [concat {*}[lmap {time value} $status {list $time [expr {($value >> $bit) & 1}]}]]
    }
    return [list $settings $changes]
}

test judge-held {5 MHz above lock reads as 5 MHz, and every check passes} -body {
    lassign [held_run 4.005e9] settings changes
    lassign [cosim::judge held $settings $changes 4e9] checks
    list [lsearch -all -exact [lmap {name ok detail} $checks {set ok}] 0] \
        [lindex [regexp -inline {\S+ MHz} [lindex $checks [expr {[lsearch -exact $checks "held held frequency"] + 2}]]] 0]
} -result {{} {5.000 MHz}}

test judge-held-wrong {an oscillator 10 MHz off fails the held frequency} -body {
    lassign [held_run 4.010e9] settings changes
    lassign [cosim::judge held $settings $changes 4e9] checks
    lindex $checks [expr {[lsearch -exact $checks "held held frequency"] + 1}]
} -result 0

test judge-held-relock {a lock asserted after the loss fails} -body {
    lassign [held_run 4.005e9] settings changes
    dict set changes control_lock {0.0 0 20e-6 1 35e-6 0 90e-6 1}
    lassign [cosim::judge held $settings $changes 4e9] checks
    lindex $checks [expr {[lsearch -exact $checks "held never locks"] + 1}]
} -result 0

test judge-no-lock {a run that never locks fails every check of its case} -body {
    lassign [held_run 4.005e9] settings changes
    dict set changes control_lock {0.0 0}
    lassign [cosim::judge held $settings $changes 4e9] checks
    list [expr {[llength $checks] / 3}] [lsort -unique [lmap {name ok detail} $checks {set ok}]] [lindex $checks end]
} -result {6 0 {not judged, since lock never asserted}}

# shift run: lock in band 7, lost, a search, then lock in a new band
proc shift_run {side new_band} {
    set period 8e-9
    set stop [expr {11000 * $period}]
    set relock 75e-6
    set changes [dict create control_lock [list 0.0 0 21e-6 1 26e-6 0 $relock 1] side_held [list 0.0 0 23.9e-6 $side] \
        fb_divided {0.0 0} ref_d {0.0 0} control_pump_en [list 0.0 0 18e-6 1 26e-6 0 [expr {$relock - 4096 * $period}] 1] @end $stop]
    set status {0.0 0x00 21e-6 0x91 26e-6 0x32 28e-6 0x42 40e-6 0x82 75e-6 0x93}
    set bands [list 0.0 7 30e-6 $new_band]
    foreach bit {3 2 1 0} {
        dict set changes control_band$bit [concat {*}[lmap {time value} $bands {list $time [expr {($value >> $bit) & 1}]}]]
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        dict set changes control_reg_rdata$bit [concat {*}[lmap {time value} $status {list $time [expr {($value >> $bit) & 1}]}]]
    }
    return $changes
}

set shift_settings {cycles 11000 at 3000 shift 1.5 auto_recal 1 kind shift}

foreach {name side new_band expected} {
    above-down 1 6 1
    above-two 1 5 1
    above-three 1 4 0
    above-wrong 1 8 0
    below-up 0 8 1
    below-wrong 0 6 0
} {
    test judge-band-$name "the band must move 1 or 2 codes against the shift ($name)" -body {
        lassign [cosim::judge shift $shift_settings [shift_run $side $new_band] 4e9] checks
        lindex $checks [expr {[lsearch -exact $checks "shift band moved"] + 1}]
    } -result $expected
}

test judge-shift-pass {a shift run with a loss, a search and a late relock passes every check} -body {
    lassign [cosim::judge shift $shift_settings [shift_run 1 6] 4e9] checks
    lsearch -all -exact [lmap {name ok detail} $checks {set ok}] 0
} -result {}

test misses-read {listed misses come back with their reasons, comments skipped} -body {
    set listed [cosim::read_misses [makeFile "# case reason\nband_shift  holds lock below its fitted range\n\nhold_case second reason\n" misses.txt]]
    list [dict keys $listed] [dict get $listed band_shift]
} -result {{band_shift hold_case} {holds lock below its fitted range}}

test misses-no-reason {a listed case without its reason fails} -body {
    cosim::read_misses [makeFile "band_shift\n" misses.txt]
} -returnCodes error -match glob -result {*no reason given*}

test misses-missing-file {a missing list fails} -body {
    cosim::read_misses /nonexistent/misses.txt
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
