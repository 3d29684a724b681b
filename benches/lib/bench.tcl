namespace eval bench {
    variable root [pwd]
    variable name bench
    variable work ""
    variable header ""
    variable netlist ""
    variable corner ""
    variable vdd ""

    # log lines that void a run; a bench whose decks start without plain newton
    # steps adds "error"
    variable failures {{timestep too small} {simulation(s) aborted} {no such vector} {incomplete or empty netlist} {unknown subckt}}

    # bond wire, package and grid in series with on-die decoupling across the
    # die. They resonate near 350 MHz, well above the ripple.
    variable package_r 0.1
    variable package_l 1e-9
    variable decouple_c 200e-12
    variable decouple_esr 0.5

    # ngspice runs started in the background, ended if the bench fails
    variable running {}

    # KLU is the direct solver of the transient decks written here: the same
    # equations, about 16% faster on the whole-loop and jitter decks (10 ns of
    # the lock deck and of bench dj's rippled deck at tt: 13.0 against 15.6 and
    # 35.1 against 42.1 CPU-seconds, every saved node within 20 uV of the
    # Sparse solver's). A deck that KLU fails names sparse: the AC decks, where
    # the loop filter's sweep from 1 kHz read a negative C1 + C2, and the
    # oscillator decks of the model's fits, one of which stopped at fast. KLU
    # breaks .noise, and the noise budget writes its own decks, without it
    variable solver klu

    # runs start at a lower priority than the whole-loop runs of benches loop
    # and ripple, the longest paths of a whole signoff run; priority changes
    # no figure
    variable priority 5
}

# signoff's command-bench environment
proc bench::setup {bench_name} {
    variable name
    variable work
    variable header
    variable netlist
    variable corner
    variable vdd
    variable began [clock seconds]
    set name $bench_name
    foreach {variable key} {work SIGNOFF_DIR header SIGNOFF_HEADER netlist SIGNOFF_NETLIST corner SIGNOFF_CORNER vdd SIGNOFF_VDD} {
        if {![info exists ::env($key)] || $::env($key) eq ""} {
            fail "$key is not set"
        }
        set $variable $::env($key)
    }
    if {![string is double -strict $vdd]} {
        fail "SIGNOFF_VDD is '$vdd', not a number"
    }
}

proc bench::fail {message} {
    variable name
    variable running
    puts stderr "$name: $message"
    foreach process $running {
        catch {exec kill $process}
    }
    exit 1
}

proc bench::note {message} {
    variable name
    variable corner
    puts "$name $corner: $message"
}

proc bench::volts {level} {
    return [format %.6g $level]
}

proc bench::deck_head {title levels options {solver ""}} {
    variable root
    variable header
    variable netlist
    if {$solver eq ""} {
        set solver $bench::solver
    }
    set text "* $title\n"
    append text ".include $header\n"
    append text ".include $netlist\n"
    foreach level $levels {
        append text ".include [file join $root $level]\n"
    }
    append text ".option $solver num_threads=1 $options\n\n"
    return $text
}

# control pins as the logic drives them, through 1 kohm; the divider's reset
# is released at a given time with a given edge
proc bench::pins {band release edge settings} {
    set levels {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend levels b$bit [expr {($band >> $bit) & 1 ? "{vdd}" : "0"}]
    }
    lappend levels en "{vdd}" fast 0
    lappend levels rst_n "pwl(0 0 [volts $release] 0 [volts [expr {$release + $edge}]] {vdd})"
    set text ""
    foreach {pin level} [concat $levels $settings] {
        append text "v$pin ${pin}_drive 0 $level\n"
        append text "r$pin ${pin}_drive $pin 1k\n"
    }
    return "$text\n"
}

# first stage of the controller's synchroniser, the load of the phase
# detector's window flag
proc bench::window_load {flag} {
    set text "xsyncp ${flag}_sync $flag vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.65\n"
    append text "xsyncn ${flag}_sync $flag vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42\n"
    return $text
}

# vctrl and the far end of every resistor on it inside loop_filter, which all
# sit at vctrl when no current flows
proc bench::filter_nodes {path} {
    if {[catch {open $path r} handle]} {
        error "bench: cannot read $path"
    }
    set lines [split [string map {"\n+" " "} [read $handle]] \n]
    close $handle
    set first [lsearch -regexp -nocase $lines {^\.subckt\s+loop_filter\s}]
    if {$first < 0} {
        error "bench: no loop_filter subcircuit in $path"
    }
    set nodes {vctrl}
    foreach line [lrange $lines [expr {$first + 1}] end] {
        if {[regexp -nocase {^\.ends} $line]} break
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4 || ![regexp -nocase {__res_} $line]} continue
        lassign $fields device a b
        if {$a eq "vctrl" && $b ni $nodes} {
            lappend nodes $b
        } elseif {$b eq "vctrl" && $a ni $nodes} {
            lappend nodes $a
        }
    }
    if {[llength $nodes] < 2} {
        error "bench: no resistor on vctrl in loop_filter of $path"
    }
    return $nodes
}

proc bench::write_deck {run text} {
    variable work
    set deck [file join $work $run.sp]
    file delete -force [file join $work $run.txt]
    set handle [open $deck w]
    puts -nonewline $handle [string map [list @data@ [file join $work $run.txt]] $text]
    close $handle
    return $deck
}

# a run passes only with a clean log and data up to its stop time
proc bench::check_run {run stop columns} {
    variable work
    variable failures
    set log [file join $work $run.log]
    set data [file join $work $run.txt]
    if {[catch {open $log r} handle]} {
        fail "$run.sp left no log"
    }
    set output [read $handle]
    close $handle
    foreach pattern $failures {
        if {[string match -nocase "*$pattern*" $output]} {
            fail "$run.sp reports '$pattern', see $log"
        }
    }
    if {![file exists $data] || [file size $data] == 0} {
        fail "$run.sp wrote no data, see $log"
    }
    if {[catch {measure::read_table $data $columns} table]} {
        fail $table
    }
    set last [lindex $table 0 end]
    if {$last < 0.999 * $stop} {
        fail "$run.sp stopped at $last s of $stop s, see $log"
    }
    return $table
}

# ngspice on one deck, at a priority
proc bench::ngspice {deck {level ""}} {
    variable priority
    if {$level eq ""} {
        set level $priority
    }
    return [list nice -n $level ngspice -b $deck]
}

# CPU time of the bench's ended runs and everything they started
proc bench::cpu_seconds {} {
    set handle [open /proc/[pid]/stat r]
    set fields [split [lindex [split [read $handle] )] end]]
    close $handle
    if {[catch {exec getconf CLK_TCK} ticks] || ![string is integer -strict $ticks]} {
        set ticks 100
    }
    # cutime and cstime, the 16th and 17th fields of the whole line
    return [expr {([lindex $fields 14] + [lindex $fields 15]) / double($ticks)}]
}

# that CPU time and the bench's wall time, as a note
proc bench::time_note {} {
    variable began
    note [format "runs took %.0f CPU-seconds in %d s of wall time" [cpu_seconds] [expr {[clock seconds] - $began}]]
}

proc bench::simulate {run text stop columns} {
    variable work
    set deck [write_deck $run $text]
    if {[catch {exec {*}[ngspice $deck] >& [file join $work $run.log]} message]} {
        fail "ngspice failed on $run.sp ($message), see [file join $work $run.log]"
    }
    return [check_run $run $stop $columns]
}

# decks side by side, one ngspice each; tables come back in the order given.
# With columns given, runs are run, text and stop; without, each run adds its own
# column count.
proc bench::simulate_all {runs {columns ""}} {
    variable work
    set entries {}
    if {$columns eq ""} {
        set entries $runs
    } else {
        foreach {run text stop} $runs {
            lappend entries $run $text $stop $columns
        }
    }
    set pipes {}
    foreach {run text stop count} $entries {
        set deck [write_deck $run $text]
        lappend pipes [open |[concat [ngspice $deck] [list >& [file join $work $run.log]]] w]
    }
    foreach pipe $pipes {run text stop count} $entries {
        if {[catch {close $pipe} message]} {
            fail "ngspice failed on $run.sp ($message), see [file join $work $run.log]"
        }
    }
    set tables {}
    foreach {run text stop count} $entries {
        lappend tables [check_run $run $stop $count]
    }
    return $tables
}

# decks started in the background, one ngspice each, in the folder of the
# moment and at a priority; finish waits for them and checks them there
proc bench::start {runs {priority ""}} {
    variable work
    variable running
    set pipes {}
    foreach {run text stop count} $runs {
        set deck [write_deck $run $text]
        set pipe [open |[concat [ngspice $deck $priority] [list >& [file join $work $run.log]]] w]
        lappend running {*}[pid $pipe]
        lappend pipes $pipe
    }
    return [list $work $runs $pipes]
}

proc bench::finish {started} {
    variable work
    variable running
    lassign $started folder runs pipes
    foreach pipe $pipes {run text stop count} $runs {
        set processes [pid $pipe]
        if {[catch {close $pipe} message]} {
            fail "ngspice failed on $run.sp ($message), see [file join $folder $run.log]"
        }
        foreach process $processes {
            set running [lsearch -all -inline -not -exact $running $process]
        }
    }
    set here $work
    set work $folder
    set tables {}
    foreach {run text stop count} $runs {
        lappend tables [check_run $run $stop $count]
    }
    set work $here
    return $tables
}

# code 0 is the highest band, so a bit stays set while the band is still fast.
# measure is a command prefix that gives the frequency of a band at a vctrl
proc bench::search_band {measure vmid target} {
    set code 0
    foreach bit {8 4 2 1} {
        set trial [expr {$code | $bit}]
        if {[{*}$measure $trial $vmid] > $target} {
            set code $trial
        }
    }
    set band $code
    if {$code < 15} {
        set above [expr {abs([{*}$measure $code $vmid] - $target)}]
        set below [expr {abs([{*}$measure [expr {$code + 1}] $vmid] - $target)}]
        if {$below < $above} {
            set band [expr {$code + 1}]
        }
    }
    return $band
}

# vctrl for the target in one band by secant steps, each estimate measured;
# returns vctrl and the first secant's slope
proc bench::tune {measure band vmid step target tolerance low high rounds} {
    set v0 $vmid
    set f0 [{*}$measure $band $v0]
    set v1 [expr {$f0 < $target ? $vmid + $step : $vmid - $step}]
    set f1 [{*}$measure $band $v1]
    set slope ""
    for {set round 0} {$round < $rounds} {incr round} {
        if {$f1 == $f0} {
            error "bench: band $band does not tune between $v0 V and $v1 V"
        }
        if {$slope eq ""} {
            set slope [expr {($f1 - $f0) / ($v1 - $v0)}]
        }
        set vctrl [expr {$v1 + ($target - $f1) * ($v1 - $v0) / ($f1 - $f0)}]
        if {$vctrl < $low || $vctrl > $high} {
            error [format "bench: band %d needs vctrl %.3f V for the target, outside %.2f to %.2f V" $band $vctrl $low $high]
        }
        set frequency [{*}$measure $band $vctrl]
        if {abs($frequency - $target) < $tolerance} {
            return [list $vctrl $slope]
        }
        set v0 $v1
        set f0 $f1
        set v1 $vctrl
        set f1 $frequency
    }
    error "bench: vctrl for $target Hz in band $band did not converge in $rounds rounds"
}

# source amplitude that leaves the wanted ripple across the decoupling at the die
proc bench::ripple_source {ripple frequency} {
    variable package_r
    variable package_l
    variable decouple_c
    variable decouple_esr
    set omega [expr {2 * acos(-1) * $frequency}]
    set shunt_im [expr {-1.0 / ($omega * $decouple_c)}]
    set total_re [expr {$decouple_esr + $package_r}]
    set total_im [expr {$shunt_im + $omega * $package_l}]
    set gain [expr {hypot($decouple_esr, $shunt_im) / hypot($total_re, $total_im)}]
    return [expr {$ripple / $gain}]
}

# supply through the package to vdd at the die, with a source sine of the given
# amplitude (zero for a quiet run through the same network)
proc bench::supply_network {amplitude frequency} {
    variable package_r
    variable package_l
    variable decouple_c
    variable decouple_esr
    set text "vsupply supply 0 sin({vdd} [volts $amplitude] [volts $frequency] 0 0 0)\n"
    append text "rpackage supply package [volts $package_r]\n"
    append text "lpackage package vdd [volts $package_l]\n"
    append text "resr vdd decouple [volts $decouple_esr]\n"
    # 30 um squares of MIM, 1.82 pF each
    set units [expr {round($decouple_c / 1.82e-12)}]
    append text "xdecouple decouple vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=$units m=$units\n"
    append text "vground vss 0 0\n"
    return $text
}
