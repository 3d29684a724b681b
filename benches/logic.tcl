namespace eval logic {
    variable root [pwd]
    variable work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join [pwd] build logic]}]
    variable rtl {rtl/tinmere_ctrl.sv}
    variable bench {benches/logic/loop_model.sv benches/logic/tb_logic.sv}
    variable reset {benches/logic/tb_reset.sv}
    variable cases tests/cases/logic.cases
    variable model_cases tests/cases/logic_model.cases
    variable model_fit tests/cases/model_tt.fit
    variable model_misses tests/cases/logic_misses.txt
}

source [file join [file dirname [info script]] lib model.tcl]
source [file join [file dirname [info script]] logic model_cases.tcl]

proc logic::fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc logic::compile {name sources} {
    variable work
    set image [file join $work $name.vvp]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        fail "iverilog failed on $name:\n$message"
    }
    return $image
}

# run one image and return its log; a run that does not finish is a crash
proc logic::simulate {image name arguments} {
    variable work
    set log [file join $work $name.log]
    if {[catch {exec vvp -n $image {*}$arguments > $log 2>@1} message]} {
        fail "vvp failed on $name: $message (log $log)"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    return $text
}

proc logic::read_cases {} {
    variable cases
    set handle [open $cases r]
    set lines [split [read $handle] \n]
    close $handle
    set list {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        lappend list [lindex $line 0] [lrange $line 1 end]
    }
    if {[llength $list] == 0} {
        fail "no cases in $cases"
    }
    return $list
}

proc logic::run_model_cases {} {
    variable root
    variable work
    variable rtl
    variable model_cases
    variable model_fit
    variable model_misses
    if {[catch {cosim::read_fit $model_fit} fit]} {
        fail $fit
    }
    if {[catch {cosim::read_misses $model_misses} listed]} {
        fail $listed
    }
    if {[catch {cosim::read_cases $model_cases} cases]} {
        fail $cases
    }
    set osdi {}
    foreach module {vco loop_filter charge_pump} {
        set path [file join $root build model $module.osdi]
        if {![file exists $path]} {
            fail "no $path, build it with make model"
        }
        lappend osdi $path
    }
    set compiled [compile tinmere_ctrl $rtl]
    if {[catch {model::controller_ports $rtl} ports]} {
        fail $ports
    }
    set nominal [expr {[dict get $fit fref] * [dict get $fit divide]}]

    foreach name [dict keys $listed] {
        if {![dict exists $cases $name]} {
            fail "$model_misses lists $name, which is not a case"
        }
    }

    set checks 0
    set failed {}
    set misses_listed {}
    foreach {name settings} $cases {
        set start [clock milliseconds]
        set stop [expr {[dict get $settings cycles] * $cosim::period}]
        if {[catch {cosim::deck $fit $compiled $ports $name $settings $osdi [file join $work $name.vcd]} deck]} {
            fail $deck
        }
        if {[catch {cosim::simulate $work $name $deck $stop} changes]} {
            fail $changes
        }
        if {[catch {cosim::judge $name $settings $changes $nominal} result]} {
            fail "case $name: $result"
        }
        lassign $result case_checks notes
        set misses 0
        foreach {what ok detail} $case_checks {
            incr checks
            if {!$ok} {
                incr misses
                if {[dict exists $listed $name]} {
                    lappend misses_listed "$what: $detail"
                } else {
                    lappend failed "$what: $detail"
                }
            }
            puts "  [expr {$ok ? "pass" : "FAIL"}] $what: $detail"
        }
        # a listed case that passes whole must leave the list
        if {[dict exists $listed $name]} {
            if {$misses == 0} {
                lappend failed "$name: listed as a miss in $model_misses but passed every check"
            } else {
                puts "  listed miss $name: [dict get $listed $name]"
            }
        }
        foreach note $notes {
            puts "  note $name: $note"
        }
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        puts [format "model case %-18s %4d checks, %3d failed, %.1f s" $name [expr {[llength $case_checks] / 3}] $misses $seconds]
    }
    return [list $checks $failed $misses_listed]
}

proc logic::main {} {
    variable work
    variable rtl
    variable bench
    variable reset
    file mkdir $work

    # reset test
    set image [compile reset [concat $reset $rtl]]
    set text [simulate $image reset {}]
    if {![regexp {unknown output bits after reset: (\d+)} $text -> unknowns]} {
        fail "reset test printed no count of unknown bits"
    }
    puts "reset test: $unknowns unknown output bits"

    # cases against the loop model
    set image [compile logic [concat $bench $rtl]]
    set checks 0
    set failed {}
    foreach {name arguments} [read_cases] {
        set start [clock milliseconds]
        set text [simulate $image $name $arguments]
        if {![regexp -line "^done (\\S+): (\\d+) checks, (\\d+) failed$" $text -> done count misses]} {
            fail "case $name did not finish:\n[join [lrange [split [string trim $text] \n] end-4 end] \n]"
        }
        if {$done ne $name || $count == 0} {
            fail "case $name ran as $done with $count checks"
        }
        set case_failed {}
        foreach line [split $text \n] {
            if {[regexp {^FAIL (.*)$} $line -> what]} {
                lappend case_failed $what
            } elseif {[regexp {^(note|cold start) } $line]} {
                puts "  $line"
            }
        }
        if {[llength $case_failed] != $misses} {
            fail "case $name counted $misses failures and listed [llength $case_failed]"
        }
        set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
        puts [format "case %-24s %4d checks, %3d failed, %.1f s" $name $count $misses $seconds]
        incr checks $count
        lappend failed {*}$case_failed
    }

    # cases in the ngspice model through d_cosim
    lassign [run_model_cases] model_checks model_failed model_listed
    incr checks $model_checks
    lappend failed {*}$model_failed

    puts "[llength $failed] of $checks checks failed, besides [llength $model_listed] in listed misses"
    foreach what $failed {
        puts "failed: $what"
    }
    foreach what $model_listed {
        puts "listed miss: $what"
    }
    puts "failures = [llength $failed]"
    puts "reset_unknowns = $unknowns"
}

logic::main
