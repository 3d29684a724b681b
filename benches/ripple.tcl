source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib transistor_loop.tcl]

bench::setup ripple

# the whole-loop runs start late in a signoff run and end it, so they run at
# the priority of bench loop's transistor runs
set bench::priority 0

namespace eval ripple {
    variable ripple 0.020
    variable frequency 10e6

    # the loop's answer to the ripple's onset is left out for 0.35 of a ripple
    # period, and one whole period after it is judged. Over a single period the
    # figure moves by up to 0.26 ps at slow as the span slides by a twentieth of
    # a period, and a shorter onset or span reads low there.
    variable onset_periods 0.35
    variable periods 1.0
    variable step 3.125e-12
}

# RIPPLE_QUIET names instances of the top levels whose vdd pins move to a
# quiet source at the corner's vdd through the package's series resistance.
# It must name a whole supply domain, such as xpfd and xpump together, because
# quieting one side of a logic interface adds a term between two supplies that
# the die does not have. RIPPLE_CELL gives instance=netlist pairs that swap in
# another netlist of the instance's cell. Both are for split runs outside CI
# and leave the bench's own decks alone when unset.
proc ripple::split_request {} {
    set quiet {}
    if {[info exists ::env(RIPPLE_QUIET)]} {
        set quiet [split [string trim $::env(RIPPLE_QUIET)] " ,"]
        set quiet [lsearch -all -inline -not -exact $quiet ""]
    }
    set cells {}
    if {[info exists ::env(RIPPLE_CELL)]} {
        foreach pair [split [string trim $::env(RIPPLE_CELL)] " ,"] {
            if {$pair eq ""} continue
            if {![regexp {^(x\w+)=(.+)$} $pair -> instance path]} {
                bench::fail "RIPPLE_CELL entry '$pair' is not instance=netlist"
            }
            if {![file readable $path]} {
                bench::fail "RIPPLE_CELL netlist $path cannot be read"
            }
            lappend cells $instance [file normalize $path]
        }
    }
    return [list $quiet $cells]
}

# copies of the top levels with the requested instances rewired, and the extra
# netlists, written into the run folder
proc ripple::split_levels {quiet cells} {
    set levels {}
    set found {}
    set extra {}
    foreach level $loop::levels {
        set source [file join $bench::root $level]
        set handle [open $source r]
        set lines [split [read $handle] \n]
        close $handle
        set changed 0
        set output {}
        foreach line $lines {
            set fields [regexp -all -inline {\S+} $line]
            set instance [string tolower [lindex $fields 0]]
            if {$instance in $quiet || [dict exists $cells $instance]} {
                if {[lindex $fields end-2] ne "vdd" || [lindex $fields end-1] ne "vss"} {
                    bench::fail "instance $instance in $level does not end on vdd vss"
                }
                if {$instance in $quiet} {
                    lset fields end-2 vdd_quiet
                }
                if {[dict exists $cells $instance]} {
                    set cell [lindex $fields end]
                    lset fields end ${cell}_restored
                    lappend extra [list $cell [dict get $cells $instance]]
                }
                set line [join $fields]
                lappend found $instance
                set changed 1
            }
            lappend output $line
        }
        if {$changed} {
            set copy [file join $bench::work split_[file tail $level]]
            set handle [open $copy w]
            puts -nonewline $handle [join $output \n]
            close $handle
            lappend levels $copy
        } else {
            lappend levels $source
        }
    }
    foreach instance [concat $quiet [dict keys $cells]] {
        if {$instance ni $found} {
            bench::fail "no instance $instance in the top levels"
        }
    }

    # each swapped cell under its own name, so the signoff netlist's stays
    foreach entry [lsort -unique $extra] {
        lassign $entry cell path
        set handle [open $path r]
        set text [read $handle]
        close $handle
        set pattern "(?in)^\\.subckt\\s+$cell\\s"
        if {![regsub $pattern $text ".subckt ${cell}_restored " text]} {
            bench::fail "$path holds no subcircuit $cell"
        }
        set copy [file join $bench::work restored_$cell.spice]
        set handle [open $copy w]
        puts -nonewline $handle $text
        close $handle
        lappend levels $copy
    }
    return $levels
}

# RIPPLE_SOLVER=sparse is for split decks whose operating point KLU cannot find
proc ripple::split_setup {} {
    lassign [split_request] quiet cells
    if {[llength $quiet]} {
        bench::note "split run: quiet vdd on [join $quiet {, }]"
    }
    foreach {instance path} $cells {
        bench::note "split run: $instance on $path"
    }
    if {[info exists ::env(RIPPLE_SOLVER)] && $::env(RIPPLE_SOLVER) ne ""} {
        if {$::env(RIPPLE_SOLVER) ni {klu sparse}} {
            bench::fail "RIPPLE_SOLVER is '$::env(RIPPLE_SOLVER)', not klu or sparse"
        }
        set bench::solver $::env(RIPPLE_SOLVER)
        bench::note "whole-loop runs on $bench::solver"
    }
}

# the whole loop on the package's supply network with a source sine of the
# given amplitude, and the split's rewiring when one is asked for; the start
# is found on the quiet deck by the same command
proc ripple::closed {band amplitude title vctrl reference release stop saved vectors after} {
    variable frequency
    variable step
    set supply [bench::supply_network $amplitude $frequency]
    lassign [split_request] quiet cells
    if {[llength $quiet] == 0 && [llength $cells] == 0} {
        return [loop::closed_deck "$title, band $band" $band $vctrl $reference $release $stop \
            $saved $vectors $supply $step $after]
    }

    append supply ".global vdd_quiet\n"
    append supply "vquiet quiet_source 0 {vdd}\n"
    append supply "rquiet quiet_source vdd_quiet [bench::volts $bench::package_r]\n"
    set kept $loop::levels
    set loop::levels [split_levels $quiet $cells]
    set text [loop::closed_deck "$title, band $band, quiet [join $quiet ,]" $band $vctrl $reference $release \
        $stop $saved $vectors $supply $step $after]
    set loop::levels $kept
    return $text
}

proc ripple::deck {name band start amplitude} {
    variable frequency
    variable onset_periods
    variable periods
    set stop [expr {($onset_periods + $periods) / $frequency}]
    set saved "v(xtop.ref_pfd) v(fb_clk) v(clk_p) v(clk_n) v(vdd)"
    set vectors "v(xtop.ref_pfd) v(fb_clk) v(clk_p)-v(clk_n) v(vdd)"
    set count [expr {int(ceil($stop / $loop::ref_period)) + 2}]
    lassign [loop::start_reference [dict get $start edges] [dict get $start ahead] $count] reference release
    return [closed $band $amplitude "tinmere whole loop, $name supply" [dict get $start vctrl] $reference $release \
        $stop $saved $vectors ""]
}

proc ripple::difference_pp {calm moved start limit what} {
    if {[catch {measure::shift_pp $calm $moved $start $limit} result]} {
        bench::fail "$what: $result"
    }
    return $result
}

proc ripple::compare {quiet rippled} {
    variable frequency
    variable onset_periods
    set vdd $bench::vdd
    set start [expr {$onset_periods / $frequency}]
    set period [expr {1.0 / $loop::target}]

    # output clock, both edges
    set worst 0.0
    foreach dir {rise fall} {
        set calm [measure::crossings [lindex $quiet 0] [lindex $quiet 3] 0 $dir]
        set moved [measure::crossings [lindex $rippled 0] [lindex $rippled 3] 0 $dir]
        set worst [expr {max($worst, [difference_pp $calm $moved $start [expr {$period / 4}] "$dir output edges"])}]
    }

    # feedback against reference at the phase detector
    set quiet_ref [measure::crossings [lindex $quiet 0] [lindex $quiet 1] [expr {$vdd / 2}] rise]
    set quiet_fb [measure::crossings [lindex $quiet 0] [lindex $quiet 2] [expr {$vdd / 2}] rise]
    if {[catch {loop::offset_range $quiet_ref $quiet_fb $start} range]} {
        bench::fail "quiet run: $range"
    }

    set changes {}
    foreach table [list $quiet $rippled] {
        set ref_edges [measure::crossings [lindex $table 0] [lindex $table 1] [expr {$vdd / 2}] rise]
        set fb_edges [measure::after [measure::crossings [lindex $table 0] [lindex $table 2] [expr {$vdd / 2}] rise] $start]
        if {[llength $ref_edges] < 2 || [llength $fb_edges] < 3} {
            bench::fail "a run gives [llength $ref_edges] reference and [llength $fb_edges] feedback edges"
        }
        lappend changes [measure::edge_offsets $ref_edges $fb_edges]
    }
    lassign $changes calm moved
    set count [expr {min([llength $calm], [llength $moved])}]
    set shifts {}
    for {set index 0} {$index < $count} {incr index} {
        lappend shifts [expr {[lindex $moved $index] - [lindex $calm $index]}]
    }
    if {[catch {measure::tie_pp $shifts} feedback]} {
        bench::fail $feedback
    }

    if {[catch {measure::tone_amplitude [lindex $rippled 0] [lindex $rippled 4] $start $frequency} die]} {
        bench::fail $die
    }
    return [list $worst $feedback $die $range]
}

proc ripple::main {} {
    variable ripple
    variable frequency
    variable onset_periods
    variable periods
    cd $bench::work

    split_setup
    lassign [loop::find_operating_point] band checked
    if {[catch {loop::filter_capacitors $bench::netlist} capacitors]} {
        bench::fail $capacitors
    }
    set start [loop::find_start ripple [list ripple::closed $band 0] $checked $capacitors]
    bench::note [format "start in band %d from vctrl %.4f V, reference %.2f ps ahead of the held feedback edge for a lock offset of %.2f ps" \
        $band [dict get $start vctrl] [expr {[dict get $start ahead] * 1e12}] [expr {[dict get $start offset] * 1e12}]]

    set stop [expr {($onset_periods + $periods) / $frequency}]
    set runs {}
    foreach {name amplitude} [list quiet 0 rippled [bench::ripple_source $ripple $frequency]] {
        lappend runs $name [deck $name $band $start $amplitude] $stop
    }
    set started [clock seconds]
    lassign [bench::simulate_all $runs 5] quiet rippled
    bench::note "quiet and rippled whole-loop runs took [expr {[clock seconds] - $started}] s side by side"

    lassign [compare $quiet $rippled] output feedback die range
    bench::note [format "ripple at the die %.2f mV peak" [expr {$die * 1e3}]]

    puts [format "dj_pp_ps = %.3f" [expr {$output * 1e12}]]
    puts [format "fb_pp_ps = %.3f" [expr {$feedback * 1e12}]]
    puts [format "ripple_band = %d" $band]
    puts [format "ripple_vctrl_v = %.4f" [dict get $start vctrl]]
    puts [format "ripple_lock_offset_ps = %.2f" [expr {[dict get $start offset] * 1e12}]]
    puts [format "start_range_ps = %.3f" [expr {$range * 1e12}]]
    puts [format "start_cpu_s = %.0f" [dict get $start cpu]]
}

ripple::main
bench::time_note
