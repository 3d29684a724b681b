package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [info script]] .. benches lib measure.tcl]
source [file join [file dirname [info script]] .. benches lib bench.tcl]
source [file join [file dirname [info script]] .. benches lib pump_supply.tcl]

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

# tables of one run as the deck writes them; every quiet cycle nets
# quiet_charge and rippled cycles add the charges listed
proc tables {name {prefix run_} {up 1.5e-3} {down 1.5e-3} {moved {}} {quiet_charge 0.0}} {
    set folder [makeDirectory $name]
    write_rows $folder ${prefix}current.dat [list [list 1 $up] [list -1 -$down]]
    write_rows $folder ${prefix}lock.dat {{0 -3e-14} {1 1.4e-13}}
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
    write_rows $folder ${prefix}supply.dat $rows
    return $folder
}

proc term {folder {prefix run_}} {
    set current [pump_supply::current $folder $prefix]
    return [pump_supply::from_tables $folder $prefix $current]
}

test current-mean {the pump current is the mean of up and dn} -body {
    set folder [tables current run_ 1e-3 2e-3]
    near [pump_supply::current $folder run_] 1.5e-3 1e-12
} -result 1

test current-sign {a dn current of the wrong sign fails} -body {
    set folder [tables current_sign]
    write_rows $folder run_current.dat {{1 1.5e-3} {-1 1.5e-3}}
    pump_supply::current $folder run_
} -returnCodes error -match glob -result {*wrong sign*}

test current-order {current runs in the other order fail} -body {
    set folder [tables current_order]
    write_rows $folder run_current.dat {{-1 -1.5e-3} {1 1.5e-3}}
    pump_supply::current $folder run_
} -returnCodes error -match glob -result {*signs -1 1*}

test term-known {+1.5 and -1.5 fC over 1.5 mA read 2 ps} -body {
    near [term [tables known run_ 1.5e-3 1.5e-3 {3 1.5e-15 9 -1.5e-15}]] 2e-12 1e-15
} -result 1

test term-current {twice the current halves the term} -body {
    near [term [tables twice run_ 3e-3 3e-3 {3 1.5e-15 9 -1.5e-15}]] 1e-12 1e-15
} -result 1

test term-prefix {each run reads its own tables} -body {
    set folder [tables prefixes low_ 1.5e-3 1.5e-3 {3 3e-15}]
    set other [tables prefixes high_ 1.5e-3 1.5e-3 {3 -1.5e-15}]
    list [near [term $folder low_] 2e-12 1e-15] [near [term $folder high_] 1e-12 1e-15]
} -result {1 1}

test term-off-lock {a quiet run 20 ps from the lock point fails} -body {
    term [tables off_lock run_ 1.5e-3 1.5e-3 {} 3e-14]
} -returnCodes error -match glob -result {*sits 20* ps from the lock point*}

test term-missing {a run that wrote no lock table fails} -body {
    set folder [tables missing]
    file delete [file join $folder run_lock.dat]
    term $folder
} -returnCodes error -match glob -result {*no file*run_lock.dat*}

test term-garbled {a garbled supply table fails} -body {
    set folder [tables garbled]
    write_rows $folder run_supply.dat {{0 4.1e-08 nan}}
    term $folder
} -returnCodes error -match glob -result {*'nan' is not a number*}

test term-short {a rippled run cut short fails} -body {
    set folder [tables short]
    set rows {}
    foreach level {0 0.02} count {13 12} {
        for {set cycle 0} {$cycle < $count} {incr cycle} {
            lappend rows [list $level [expr {41e-9 + 8e-9 * $cycle}] 0.0]
        }
    }
    write_rows $folder run_supply.dat $rows
    term $folder
} -returnCodes error -match glob -result {*13 quiet and 12 rippled cycles*}

# vctrl is held from the rippled vdd, so it follows the supply
test deck-hold {the deck holds vctrl at the level below vdd and names its tables} -setup {
    set bench::vdd 1.8
    set bench::header header.spice
    set bench::netlist cells.spice
} -body {
    set text [pump_supply::deck "test" 1.3 /tmp/folder run_]
    list [regexp -line {^vhold vctrl vdd -0\.5$} $text] [regexp -line {^vdd vdd 0 sin\(\{vdd\} \{ripple\} 10meg} $text] \
        [regexp -line {^foreach level 0 0\.02$} $text] [regexp {>> /tmp/folder/run_supply\.dat} $text] \
        [regexp {>> /tmp/folder/run_current\.dat} $text]
} -result {1 1 1 1 1}

# the curve script needs the table of every corner, with seven levels or more
set curve [file join [file dirname [file normalize [info script]]] .. scripts pump_supply_curve.tcl]

proc curve_tables {name counts} {
    set folder [makeDirectory $name]
    foreach corner {tt slow fast} count $counts {
        set path [file join $folder $corner spec gain $corner]
        file mkdir $path
        set rows {}
        for {set index 0} {$index < $count} {incr index} {
            lappend rows [list [expr {0.4 + 0.125 * $index}] 0.3 1.5]
        }
        write_rows $path pump_supply_curve.txt $rows
    }
    return $folder
}

test curve-missing {a corner without its table fails} -body {
    set folder [curve_tables curve_missing {9 9 9}]
    file delete [file join $folder slow spec gain slow pump_supply_curve.txt]
    list [catch {exec tclsh $curve $folder test 2>@1} output] [string match "*no file*slow*" $output]
} -result {1 1}

test curve-short {a corner with fewer than seven levels fails} -body {
    set folder [curve_tables curve_short {9 6 9}]
    list [catch {exec tclsh $curve $folder test 2>@1} output] [string match "*6 levels, expected at least 7*" $output]
} -result {1 1}

test curve-garbled {a garbled table fails} -body {
    set folder [curve_tables curve_garbled {9 9 9}]
    write_rows [file join $folder fast spec gain fast] pump_supply_curve.txt {{0.4 nan 1.5}}
    list [catch {exec tclsh $curve $folder test 2>@1} output] [string match "*'nan' is not a number*" $output]
} -result {1 1}

cleanupTests
