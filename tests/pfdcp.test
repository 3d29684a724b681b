package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set post [file join $here .. benches pfdcp_post.tcl]
set case [file join $here cases pfdcp_tt]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_rows {folder name rows} {
    set handle [open [file join $folder $name] w]
    puts $handle ""
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

# a results folder of bench pfdcp at tt with the pump currents, lock runs and
# supply runs given; every quiet cycle nets quiet_charge, and rippled cycles
# add the charges listed, the rest equal to the quiet ones
proc results {name {up 1.5e-3} {down 1.5e-3} {quiet_charge 0.0} {moved {}} {lock {-3e-14 1.4e-13}}} {
    set folder [makeDirectory $name]
    foreach file [glob -directory $::case *.dat] {
        file copy -force $file $folder
    }
    write_rows $folder current.dat [list [list 0 0.4 1 $up] [list 0 0.4 -1 -$down] \
        [list 1 1.4 1 $up] [list 1 1.4 -1 -$down]]
    write_rows $folder lock.dat [list [list 0 [lindex $lock 0]] [list 1 [lindex $lock 1]]]
    set rows {}
    foreach level {0 0.02} {
        for {set cycle 0} {$cycle < 13} {incr cycle} {
            set charge $quiet_charge
            if {$level != 0 && [dict exists $moved $cycle]} {
                set charge [expr {$charge + [dict get $moved $cycle]}]
            }
            lappend rows [list $level [expr {41e-9 + 8e-9 * $cycle}] $charge]
        }
    }
    write_rows $folder supply.dat $rows
    return $folder
}

proc run_post {folder} {
    set code [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8 tclsh $::post 2>@1} output]
    list $code $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# equivalent phase of the supply runs
test pump_supply-known {+1.5 and -1.5 fC in two cycles over 1.5 mA read 2 ps} -body {
    lassign [run_post [results known 1.5e-3 1.5e-3 0.0 {3 1.5e-15 9 -1.5e-15}]] code output
    list $code [near [figure $output pump_supply_ps] 2.0 1e-3]
} -result {0 1}

test pump_supply-current {twice the pump current halves the phase} -body {
    lassign [run_post [results current 3e-3 3e-3 0.0 {3 1.5e-15 9 -1.5e-15}]] code output
    list $code [near [figure $output pump_supply_ps] 1.0 1e-3]
} -result {0 1}

test pump_supply-unequal-current {the pump current is the mean of up and dn, in either order} -body {
    lassign [run_post [results unequal 1e-3 2e-3 0.0 {3 1.5e-15 9 -1.5e-15}]] code first
    lassign [run_post [results reversed 2e-3 1e-3 0.0 {3 1.5e-15 9 -1.5e-15}]] other second
    list $code $other [near [figure $first pump_supply_ps] 2.0 1e-3] [near [figure $second pump_supply_ps] 2.0 1e-3]
} -result {0 0 1 1}

test pump_supply-one-sided {a charge of one sign alone reads its own size} -body {
    lassign [run_post [results one_sided 1.5e-3 1.5e-3 1e-15 {5 -3e-15}]] code output
    list $code [near [figure $output pump_supply_ps] 2.0 1e-3]
} -result {0 1}

test pump_supply-quiet {equal runs read zero} -body {
    lassign [run_post [results quiet]] code output
    list $code [near [figure $output pump_supply_ps] 0.0 1e-9]
} -result {0 1}

test pump_supply-off-lock {a quiet run 20 ps from the lock point fails} -body {
    run_post [results off_lock 1.5e-3 1.5e-3 3e-14]
} -match glob -result {1 {*sits 20* ps from the lock point*}}

test pump_supply-lock-falling {lock charges that fall with the fb delay fail} -body {
    run_post [results falling 1.5e-3 1.5e-3 0.0 {} {1.4e-13 -3e-14}]
} -match glob -result {1 {*does not rise with the fb delay*}}

test pump_supply-missing {a run that wrote no supply table fails} -body {
    set folder [results missing]
    file delete [file join $folder supply.dat]
    run_post $folder
} -match glob -result {1 {*no file*supply.dat*}}

test pump_supply-garbled {a garbled supply table fails} -body {
    set folder [results garbled]
    write_rows $folder supply.dat {{0 4.1e-08 nan}}
    run_post $folder
} -match glob -result {1 {*'nan' is not a number*}}

test pump_supply-short {a rippled run cut short fails} -body {
    set folder [results short]
    set handle [open [file join $folder supply.dat] r]
    set lines [lrange [split [string trim [read $handle]] \n] 0 end-1]
    close $handle
    write_rows $folder supply.dat $lines
    run_post $folder
} -match glob -result {1 {*13 quiet and 12 rippled cycles*}}

test pump_supply-level {a supply run at another ripple fails} -body {
    set folder [results level]
    set handle [open [file join $folder supply.dat] r]
    set text [string map {"0.02 " "0.01 "} [read $handle]]
    close $handle
    set handle [open [file join $folder supply.dat] w]
    puts -nonewline $handle $text
    close $handle
    run_post $folder
} -match glob -result {1 {*0.01 V of ripple*}}

# a mismatch sample has no window or enable runs but its own supply runs
proc sample {name} {
    set folder [results $name 1.5e-3 1.5e-3 0.0 {3 1.5e-15 9 -1.5e-15}]
    foreach file {window.dat enable.dat cycles.dat} {
        file delete [file join $folder $file]
    }
    write_rows $folder mismatch.dat {1}
    return $folder
}

test pump_supply-sample {a mismatch sample prints its own supply term} -body {
    lassign [run_post [sample sample]] code output
    list $code [near [figure $output pump_supply_ps] 2.0 1e-3] [regexp {enable_ns|window_ns} $output]
} -result {0 1 0}

test pump_supply-sample-missing {a mismatch sample without supply runs fails} -body {
    set folder [sample sample_missing]
    file delete [file join $folder lock.dat]
    run_post $folder
} -match glob -result {1 {*no file*lock.dat*}}

cleanupTests
