namespace eval pump_supply {
    variable step 80e-12
    variable ripple 0.02
    variable cycles 13
    variable first_cycle 41e-9
    variable period 8e-9
}

# equivalent phase of the supply ripple: each cycle's charge rippled less
# quiet over the pump current, peak-to-peak; the quiet run must sit at the
# lock point
proc pump_supply::phase {current lock_shift lock_charge supply_level supply_start supply_charge} {
    variable ripple
    variable cycles
    if {$current <= 0} {
        error "pump_supply: no pump current for the supply runs"
    }
    if {$lock_shift ne {0 1}} {
        error "pump_supply: lock runs at shifts $lock_shift, expected 0 1"
    }
    lassign $lock_charge q0 q1
    if {$q1 <= $q0} {
        error "pump_supply: charge does not rise with the fb delay: $q0 $q1"
    }
    set quiet {}
    set rippled {}
    foreach level $supply_level start $supply_start charge $supply_charge {
        if {$level == 0} {
            lappend quiet [list $start $charge]
        } elseif {abs($level - $ripple) < 1e-9} {
            lappend rippled [list $start $charge]
        } else {
            error "pump_supply: supply run at $level V of ripple, expected 0 or $ripple"
        }
    }
    if {[llength $quiet] != $cycles || [llength $rippled] != $cycles} {
        error "pump_supply: supply runs give [llength $quiet] quiet and [llength $rippled] rippled cycles, expected $cycles each"
    }
    set phases {}
    set offsets {}
    foreach calm $quiet moved $rippled {
        lassign $calm start q
        lassign $moved other r
        if {abs($start - $other) > 1e-12} {
            error "pump_supply: supply cycles start at $start and $other s"
        }
        lappend offsets [expr {$q / $current}]
        lappend phases [expr {($r - $q) / $current}]
    }
    set residual [measure::mean $offsets]
    if {abs($residual) > 10e-12} {
        error "pump_supply: quiet supply run sits [expr {$residual * 1e12}] ps from the lock point"
    }
    return [measure::peak_to_peak $phases]
}

# the same from the lock and supply tables of one run, named with a prefix
proc pump_supply::from_tables {folder prefix current} {
    lassign [measure::read_table [file join $folder ${prefix}lock.dat] 2] lock_shift lock_charge
    lassign [measure::read_table [file join $folder ${prefix}supply.dat] 3] level start charge
    return [phase $current $lock_shift $lock_charge $level $start $charge]
}

# mean of the up and dn currents, up first; vhold sinks up's current and
# sources dn's
proc pump_supply::current {folder prefix} {
    lassign [measure::read_table [file join $folder ${prefix}current.dat] 2] signs currents
    if {[llength $signs] != 2 || [lindex $signs 0] != 1 || [lindex $signs 1] != -1} {
        error "pump_supply: current runs of signs $signs, expected 1 -1"
    }
    set up [lindex $currents 0]
    set down [expr {-[lindex $currents 1]}]
    if {$up <= 0 || $down <= 0} {
        error "pump_supply: pump current has the wrong sign: up $up A, dn $down A"
    }
    return [expr {($up + $down) / 2}]
}

# detector, pump and filter on one supply, rippled in the second supply run,
# with vctrl held from vdd at the level, as the supply runs of bench pfdcp;
# the tables go to folder with the prefix, and the up and dn currents at the
# level follow
proc pump_supply::deck {title level folder prefix} {
    variable step
    variable ripple
    variable cycles
    variable first_cycle
    variable period
    foreach name {lock supply current} {
        set path($name) [file join $folder ${prefix}$name.dat]
    }
    set stop [expr {$first_cycle + $cycles * $period + 0.5e-9}]
    set text [bench::deck_head $title {} "method=trap"]
    append text ".param shift=0 ref_delay=0 fb_delay=0 ripple=0 period=[bench::volts $period] edge=80p step=[bench::volts $step]\n\n"

    append text "* supplies\n"
    append text "vdd vdd 0 sin({vdd} {ripple} 10meg 0 0 0)\nvss vss 0 0\n"
    append text "rtop vdd vmid 20k\nrbottom vmid 0 20k\ncmid vmid 0 1p\n\n"

    append text "* clocks through their source resistance\n"
    append text "vrefclk refsource 0 pulse(0 {vdd} {2n+ref_delay} {edge} {edge} {period/2-edge} {period})\n"
    append text "vfbclk fbsource 0 pulse(0 {vdd} {2n+shift*step+fb_delay} {edge} {edge} {period/2-edge} {period})\n"
    append text "rrefclk refsource ref 1k\nrfbclk fbsource fb 1k\n\n"

    append text "* controls\n"
    append text "ven en_source 0 {vdd}\nren en_source en 1k\n"
    append text "vtrim0 trim0 0 {vdd}\nvtrim1 trim1 0 0\nvpreset preset 0 0\n\n"

    append text "* blocks\n"
    append text "xpfd ref fb up upb dn dnb wide vdd vss pfd\n"
    append text "xpump up upb dn dnb en trim0 trim1 vmid vctrl vdd vss charge_pump\n"
    append text "xfilter filter_in preset vmid vdd vss loop_filter\n"
    append text "vfilter vctrl filter_in 0\n"
    append text [bench::window_load wide]
    append text "vhold vctrl vdd [bench::volts [expr {$level - $bench::vdd}]]\n\n"

    append text ".control\nset num_threads=1\n"
    foreach name {lock supply current} {
        append text "echo > $path($name)\n"
    }
    append text "
setplot const
let lock_charge = vector(2)
foreach shift 0 1
  alterparam shift = \$shift
  reset
  tran 20p 22.5n 0 10p
  let pump = i(vhold) + i(vfilter)
  meas tran charge integ pump from=14n to=22n
  echo \$shift \$&charge >> $path(lock)
  set measured = \"\$&charge\"
  setplot const
  let lock_charge\[\$shift\] = \$measured
end
let lock_offset = [bench::volts $step] * lock_charge\[0\] / (lock_charge\[0\] - lock_charge\[1\])
alterparam shift = 0
alterparam fb_delay = \$&lock_offset
foreach level 0 [bench::volts $ripple]
  alterparam ripple = \$level
  reset
  tran 20p [bench::volts $stop] 0 10p
  let pump = i(vhold) + i(vfilter)
  let cycle = 0
  while cycle < $cycles
    let from = [bench::volts $first_cycle] + [bench::volts $period] * cycle
    let to = from + [bench::volts $period]
    meas tran cycle_charge integ pump from=\$&from to=\$&to
    echo \$level \$&from \$&cycle_charge >> $path(supply)
    let cycle = cycle + 1
  end
end
alterparam ripple = 0

alterparam period = 1u
foreach sign 1 -1
  let late = 300e-9 * (1 + \$sign)
  let early = 300e-9 * (1 - \$sign)
  alterparam ref_delay = \$&early
  alterparam fb_delay = \$&late
  reset
  tran 1n 200n
  meas tran current avg i(vhold) from=150n to=200n
  echo \$sign \$&current >> $path(current)
end
quit
.endc
.end
"
    return $text
}

# decks started in the background in the bench's folder, one a level; finish
# gives each level's phase and current, or an empty phase and the reason where
# the runs ended cleanly but their tables fail a check
proc pump_supply::start {levels name} {
    set runs {}
    foreach level $levels {
        set run [format "%s_%s" $name [string map {. p - m} [format %.4f $level]]]
        set text [deck "tinmere detector and pump supply term at [bench::volts $level] V" $level $bench::work ${run}_]
        set deck [bench::write_deck $run $text]
        set pipe [open |[concat [bench::ngspice $deck] [list >& [file join $bench::work $run.log]]] w]
        lappend bench::running {*}[pid $pipe]
        lappend runs $run $level $pipe
    }
    return [list $bench::work $runs]
}

proc pump_supply::finish {started} {
    lassign $started folder runs
    set result {}
    foreach {run level pipe} $runs {
        set processes [pid $pipe]
        if {[catch {close $pipe} message]} {
            bench::fail "ngspice failed on $run.sp ($message), see [file join $folder $run.log]"
        }
        foreach process $processes {
            set bench::running [lsearch -all -inline -not -exact $bench::running $process]
        }
        set log [file join $folder $run.log]
        if {[catch {open $log r} handle]} {
            bench::fail "$run.sp left no log"
        }
        set output [read $handle]
        close $handle
        foreach pattern [concat $bench::failures {error failed}] {
            if {[string match -nocase "*$pattern*" $output]} {
                bench::fail "$run.sp reports '$pattern', see $log"
            }
        }
        if {[catch {
            set current [current $folder ${run}_]
            set phase [from_tables $folder ${run}_ $current]
        } message]} {
            lappend result $level "" "$run.sp: $message"
            continue
        }
        lappend result $level $phase $current
    }
    return $result
}
