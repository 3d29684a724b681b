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

    # cases side by side, each in a folder of its own; the logic fault reruns
    # them alone after the rows, where the longest case sets the time
    variable parallel 8
    variable running 0
    variable outcomes
    array set outcomes {}
    variable output
    array set output {}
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

# commands side by side, at most parallel at once. Each job is a name, a
# command and a log; each outcome is the exit status, the output and seconds.
proc logic::run_jobs {jobs} {
    variable parallel
    variable running
    variable outcomes
    variable output
    array unset outcomes
    array unset output
    set queue $jobs
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $parallel && [llength $queue] > 0} {
            set queue [lassign $queue name command log]
            if {[catch {open |[concat $command [list 2>@1]] r} pipe]} {
                fail "cannot start $name: $pipe"
            }
            set output($name) ""
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list logic::collect $pipe $name $log [clock milliseconds]]
            incr running
        }
        vwait ::logic::running
    }
    return [array get outcomes]
}

proc logic::collect {pipe name log started} {
    variable running
    variable outcomes
    variable output
    append output($name) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    set handle [open $log w]
    puts -nonewline $handle $output($name)
    close $handle
    set outcomes($name) [list $status $output($name) [expr {([clock milliseconds] - $started) / 1000.0}]]
    incr running -1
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

# what every model case needs, read afresh by each case's own process
proc logic::model_inputs {} {
    variable root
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
    if {[catch {model::controller_ports $rtl} ports]} {
        fail $ports
    }
    foreach name [dict keys $listed] {
        if {![dict exists $cases $name]} {
            fail "$model_misses lists $name, which is not a case"
        }
    }
    return [dict create fit $fit listed $listed cases $cases osdi $osdi ports $ports]
}

proc logic::model_folder {name} {
    variable work
    return [file join $work model_cases $name]
}

# one model case in its own folder, run as a process of its own by main; prints
# its checks and leaves the counts in result.txt
proc logic::model_case {name compiled} {
    variable model_misses
    set inputs [model_inputs]
    dict with inputs {}
    if {![dict exists $cases $name]} {
        fail "no model case $name"
    }
    set settings [dict get $cases $name]
    set folder [model_folder $name]
    file mkdir $folder
    set nominal [expr {[dict get $fit fref] * [dict get $fit divide]}]

    set stop [expr {[dict get $settings cycles] * $cosim::period}]
    if {[catch {cosim::deck $fit $compiled $ports $name $settings $osdi [file join $folder $name.vcd]} deck]} {
        fail $deck
    }
    if {[catch {cosim::simulate $folder $name $deck $stop} changes]} {
        fail $changes
    }
    if {[catch {cosim::judge $name $settings $changes $nominal} result]} {
        fail "case $name: $result"
    }
    lassign $result case_checks notes
    set failed {}
    set misses_listed {}
    foreach {what ok detail} $case_checks {
        if {!$ok} {
            if {[dict exists $listed $name]} {
                lappend misses_listed "$what: $detail"
            } else {
                lappend failed "$what: $detail"
            }
        }
        puts "  [expr {$ok ? "pass" : "FAIL"}] $what: $detail"
    }
    set misses [expr {[llength $failed] + [llength $misses_listed]}]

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
    set handle [open [file join $folder result.txt] w]
    puts $handle [list checks [expr {[llength $case_checks] / 3}] misses $misses failed $failed listed $misses_listed]
    close $handle
}

# counts left by a model case's process
proc logic::model_result {name} {
    set path [file join [model_folder $name] result.txt]
    if {[catch {open $path r} handle]} {
        fail "model case $name left no $path"
    }
    set result [string trim [read $handle]]
    close $handle
    if {[catch {dict size $result} size] || $size != 4
            || ![string is integer -strict [dict get $result checks]] || [dict get $result checks] == 0
            || ![string is integer -strict [dict get $result misses]]} {
        fail "model case $name left a garbled $path"
    }
    return $result
}

proc logic::main {} {
    variable root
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

    # every case side by side, the longest model cases first
    set image [compile logic [concat $bench $rtl]]
    set compiled [compile tinmere_ctrl $rtl]
    set model_cases [dict get [model_inputs] cases]
    set jobs {}
    foreach {name settings} [lsort -stride 2 -index 1 -decreasing -command logic::longer $model_cases] {
        file mkdir [model_folder $name]
        file delete -force [file join [model_folder $name] result.txt]
        lappend jobs model:$name [list [info nameofexecutable] [file join $root benches logic.tcl] model_case $name $compiled] \
            [file join [model_folder $name] case.log]
    }
    set logic_cases [read_cases]
    foreach {name arguments} $logic_cases {
        set folder [file join $work cases $name]
        file mkdir $folder
        lappend jobs case:$name [concat [list vvp -n $image] $arguments] [file join $folder $name.log]
    }
    set started [clock milliseconds]
    array set outcomes [run_jobs $jobs]
    puts [format "%d cases, at most %d at once, took %.1f s" [expr {[llength $jobs] / 3}] $logic::parallel \
        [expr {([clock milliseconds] - $started) / 1000.0}]]

    # cases against the loop model
    set checks 0
    set failed {}
    foreach {name arguments} $logic_cases {
        lassign $outcomes(case:$name) status text seconds
        set log [file join $work cases $name $name.log]
        if {$status} {
            fail "vvp failed on $name (log $log)"
        }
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
        puts [format "case %-24s %4d checks, %3d failed, %.1f s" $name $count $misses $seconds]
        incr checks $count
        lappend failed {*}$case_failed
    }

    # cases in the ngspice model through d_cosim
    set model_listed {}
    foreach {name settings} $model_cases {
        lassign $outcomes(model:$name) status text seconds
        if {$status} {
            fail "model case $name failed:\n[join [lrange [split [string trim $text] \n] end-4 end] \n]"
        }
        puts -nonewline $text
        set result [model_result $name]
        puts [format "model case %-18s %4d checks, %3d failed, %.1f s" $name [dict get $result checks] \
            [dict get $result misses] $seconds]
        incr checks [dict get $result checks]
        lappend failed {*}[dict get $result failed]
        lappend model_listed {*}[dict get $result listed]
    }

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

proc logic::longer {first second} {
    return [expr {[dict get $first cycles] - [dict get $second cycles]}]
}

if {[lindex $argv 0] eq "model_case"} {
    if {[llength $argv] != 3} {
        logic::fail "usage: tclsh benches/logic.tcl model_case NAME COMPILED"
    }
    logic::model_case [lindex $argv 1] [lindex $argv 2]
} else {
    logic::main
}
