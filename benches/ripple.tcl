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

    # the loop's answer to the ripple's onset is left out for 0.45 of a ripple
    # period, and one whole period after it is judged. Over a single period the
    # figure moves by up to 0.2 ps at slow as the span slides by a twentieth of
    # a period, and this span reads within 0.05 ps of one and a half periods
    # judged after one and a half at tt and slow.
    variable onset_periods 0.45
    variable periods 1.0
    variable step 2.5e-12
}

proc ripple::deck {name band vctrl fb_edges amplitude} {
    variable frequency
    variable onset_periods
    variable periods
    variable step
    set stop [expr {($onset_periods + $periods) / $frequency}]
    set saved "v(xtop.ref_pfd) v(fb_clk) v(clk_p) v(clk_n) v(vdd)"
    set vectors "v(xtop.ref_pfd) v(fb_clk) v(clk_p)-v(clk_n) v(vdd)"
    set supply [bench::supply_network $amplitude $frequency]
    return [loop::closed_deck "tinmere whole loop, $name supply, band $band" $band $vctrl \
        [loop::reference_delay $fb_edges 0] $stop $saved $vectors $supply $step]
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
    return [list $worst $feedback $die]
}

proc ripple::main {} {
    variable ripple
    variable frequency
    variable onset_periods
    variable periods
    cd $bench::work

    lassign [loop::find_operating_point] band vctrl fb_edges
    bench::note [format "preset band %d, vctrl %.4f V, phase aligned at %.3f ns" \
        $band $vctrl [expr {[lindex $fb_edges 0] * 1e9}]]

    set stop [expr {($onset_periods + $periods) / $frequency}]
    set runs {}
    foreach {name amplitude} [list quiet 0 rippled [bench::ripple_source $ripple $frequency]] {
        lappend runs $name [deck $name $band $vctrl $fb_edges $amplitude] $stop
    }
    set started [clock seconds]
    lassign [bench::simulate_all $runs 5] quiet rippled
    bench::note "quiet and rippled whole-loop runs took [expr {[clock seconds] - $started}] s side by side"

    lassign [compare $quiet $rippled] output feedback die
    bench::note [format "ripple at the die %.2f mV peak" [expr {$die * 1e3}]]

    puts [format "dj_pp_ps = %.3f" [expr {$output * 1e12}]]
    puts [format "fb_pp_ps = %.3f" [expr {$feedback * 1e12}]]
    puts [format "ripple_band = %d" $band]
    puts [format "ripple_vctrl_v = %.4f" $vctrl]
}

ripple::main
bench::time_note
