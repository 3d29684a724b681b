source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib bench.tcl]

bench::setup loop

namespace eval loop {
    variable vdd $bench::vdd

    variable levels {spice/coil.spice spice/vco.spice spice/divider.spice spice/tinmere.spice}

    variable target 4.0e9
    variable ref_period 8e-9
    variable step 5e-12
    variable edge 70e-12
    variable release 5e-9
    variable search_settle 4e-9
    variable search_stop 14e-9
    variable check_stop 24e-9
    variable tune_step 0.15
    variable tune_tolerance 1e6
    variable start_error 1e-9
    variable lock_stop 0.8e-6
    variable window 16
    variable settle_band 10e-12

    variable searched
    array set searched {}
    variable checked
    array set checked {}
}

# includes, options and supply
proc loop::deck_head {title} {
    variable levels

    # with the default tolerances newton stalls on the series resistor inside the
    # kit varactor when vctrl is kicked, and the run ends with timestep too small
    set text [bench::deck_head $title $levels "method=trap abstol=1e-10 vntol=1e-5 itl4=100"]
    append text "vsupply vdd 0 {vdd}\n"
    append text "vground vss 0 0\n"
    append text "iibias vdd ibias 20u\n\n"
    return $text
}

# control pins as the logic drives them, through 1 kohm
proc loop::pins {band settings} {
    variable release
    variable edge
    set levels {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend levels b$bit [expr {($band >> $bit) & 1 ? "{vdd}" : "0"}]
    }
    lappend levels en "{vdd}" fast 0
    lappend levels rst_n "pwl(0 0 [bench::volts $release] 0 [bench::volts [expr {$release + $edge}]] {vdd})"
    set text ""
    foreach {pin level} [concat $levels $settings] {
        append text "v$pin ${pin}_drive 0 $level\n"
        append text "r$pin ${pin}_drive $pin 1k\n"
    }
    return "$text\n"
}

proc loop::control {stop saved vectors} {
    variable step
    set text "\n.control\n"
    append text "set num_threads=1\n"
    append text "set wr_singlescale\n"
    append text "save $saved\n"
    append text "tran [bench::volts $step] [bench::volts $stop] 0 [bench::volts $step]\n"
    append text "wrdata @data@ $vectors\n"
    append text "quit\n"
    append text ".endc\n.end\n"
    return $text
}

# oscillator with bias, buffer and divider, vctrl held by a source
proc loop::oscillator_deck {band vctrl stop} {
    variable vdd
    set text [deck_head "tinmere oscillator, band $band"]
    append text "xoscillator vdd vss ibias vctrl vmid tank_p tank_n clk_p clk_n fb_clk b0 b1 b2 b3 en fast rst_n tinmere_oscillator\n"
    append text "cload_p clk_p vss 150f\n"
    append text "cload_n clk_n vss 150f\n"
    append text "vhold vctrl 0 [bench::volts $vctrl]\n\n"
    append text [pins $band {}]
    append text ".ic v(tank_p)=[bench::volts [expr {$vdd + 0.02}]] v(tank_n)=[bench::volts [expr {$vdd - 0.02}]]\n"
    append text [control $stop "v(tank_p) v(tank_n) v(fb_clk)" "v(tank_p)-v(tank_n) v(fb_clk)"]
    return $text
}

proc loop::oscillator {band vctrl stop} {
    variable vdd
    variable release
    variable search_settle
    set name [format "oscillator_b%02d_%s" $band [string map {. p} [format %.4f $vctrl]]]
    set table [bench::simulate $name [oscillator_deck $band $vctrl $stop] $stop 3]
    lassign $table times tank fb

    set edges [measure::after [measure::crossings $times $tank 0 rise] $search_settle]
    if {[llength $edges] < 20} {
        bench::fail "band $band at $vctrl V gives [llength $edges] tank cycles, the oscillator did not start"
    }
    set frequency [measure::frequency $edges]
    set fb_edges [measure::after [measure::crossings $times $fb [expr {$vdd / 2}] rise] $release]
    return [list $frequency $fb_edges]
}

proc loop::band_frequency {band vctrl} {
    variable searched
    variable search_stop
    set key "$band,[bench::volts $vctrl]"
    if {![info exists searched($key)]} {
        set searched($key) [lindex [oscillator $band $vctrl $search_stop] 0]
        bench::note [format "band %d at %.4f V runs at %.4f GHz" $band $vctrl [expr {$searched($key) / 1e9}]]
    }
    return $searched($key)
}

# band by successive approximation at vmid as the band search does, then vctrl by secant
proc loop::find_operating_point {} {
    variable vdd
    variable target
    variable tune_step
    variable tune_tolerance
    variable check_stop

    set vmid [expr {$vdd / 2}]
    set band [bench::search_band loop::band_frequency $vmid $target]
    if {[catch {bench::tune loop::check_frequency $band $vmid $tune_step $target $tune_tolerance 0.4 [expr {$vdd - 0.4}] 3} result]} {
        bench::fail $result
    }
    lassign $result vctrl kvco
    variable checked
    set key "$band,[bench::volts $vctrl]"
    if {![info exists checked($key)]} {
        set checked($key) [lindex [oscillator $band $vctrl $check_stop] 1]
    }
    return [list $band $vctrl $checked($key) $kvco]
}

# the first two points of the secant come from the search's short runs, the
# estimates from longer check runs whose feedback edges set the reference phase
proc loop::check_frequency {band vctrl} {
    variable searched
    variable checked
    variable check_stop
    set key "$band,[bench::volts $vctrl]"
    if {[info exists searched($key)]} {
        return $searched($key)
    }
    lassign [oscillator $band $vctrl $check_stop] frequency fb_edges
    set checked($key) $fb_edges
    bench::note [format "band %d at %.4f V runs at %.4f GHz (check)" $band $vctrl [expr {$frequency / 1e9}]]
    return $frequency
}

# closed loop from the preset band and vctrl, reference through a 50 ohm source
proc loop::lock_deck {band vctrl ref_delay} {
    variable vdd
    variable edge
    variable ref_period
    variable lock_stop
    set text [deck_head "tinmere closed loop, band $band"]
    append text "xtop vdd vss ref_clk ibias clk_p clk_n fb_clk b0 b1 b2 b3 en fast preset pump_en trim0 trim1 rst_n wide tinmere\n"
    append text "cload_p clk_p vss 150f\n"
    append text "cload_n clk_n vss 150f\n"
    append text "xsyncp sync wide vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.65\n"
    append text "xsyncn sync wide vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42\n\n"
    append text [pins $band {preset 0 pump_en "{vdd}" trim0 "{vdd}" trim1 0}]

    set high [expr {$ref_period / 2 - $edge}]
    append text "vref ref_source 0 pulse(0 {vdd} [bench::volts $ref_delay] [bench::volts $edge] [bench::volts $edge] [bench::volts $high] [bench::volts $ref_period])\n"
    append text "rref ref_source ref_clk 50\n\n"

    set conditions [list "v(xtop.tank_p)=[bench::volts [expr {$vdd + 0.02}]]" "v(xtop.tank_n)=[bench::volts [expr {$vdd - 0.02}]]"]
    lappend conditions "v(xtop.vctrl)=[bench::volts $vctrl]"
    foreach node [lrange [bench::filter_nodes $bench::netlist] 1 end] {
        lappend conditions "v(xtop.xfilter.$node)=[bench::volts $vctrl]"
    }
    append text ".ic [join $conditions]\n"
    set vectors "v(ref_clk) v(fb_clk) v(xtop.vctrl) i(vsupply)"
    append text [control $lock_stop $vectors $vectors]
    return $text
}

proc loop::measure_lock {table} {
    variable vdd
    variable window
    variable settle_band
    lassign $table times ref fb vctrl current

    set ref_edges [measure::crossings $times $ref [expr {$vdd / 2}] rise]
    set fb_edges [measure::crossings $times $fb [expr {$vdd / 2}] rise]
    if {[llength $ref_edges] < 2 * $window || [llength $fb_edges] < 2 * $window} {
        bench::fail "lock run has [llength $ref_edges] reference and [llength $fb_edges] feedback edges"
    }
    set fb_edges [measure::after $fb_edges [lindex $ref_edges 0]]
    set offsets [measure::edge_offsets $ref_edges $fb_edges]
    set last [lrange $offsets end-[expr {$window - 1}] end]

    set error [expr {abs([measure::worst $last])}]
    set wander [measure::peak_to_peak $last]

    set final 0.0
    foreach offset $last {
        set final [expr {$final + $offset / $window}]
    }
    set settled [lindex $fb_edges 0]
    foreach time $fb_edges offset $offsets {
        if {abs($offset - $final) > $settle_band} {
            set settled $time
        }
    }

    set window_start [lindex $fb_edges end-$window]
    set supply [expr {-$vdd * [measure::average $times $current $window_start]}]
    set level [measure::average $times $vctrl $window_start]

    set cycle_vctrl [measure::cycle_means $times $vctrl $fb_edges]
    set handle [open [file join $bench::work lock_transient.txt] w]
    foreach time [lrange $fb_edges 1 end] offset [lrange $offsets 1 end] level_at $cycle_vctrl {
        puts $handle [format "%.6e %.6e %.6f" $time $offset $level_at]
    }
    close $handle

    return [dict create error $error wander $wander power $supply vctrl $level \
        settle [expr {$settled - [lindex $ref_edges 0]}]]
}

proc loop::main {} {
    variable start_error
    variable edge
    variable lock_stop
    cd $bench::work

    lassign [find_operating_point] band vctrl fb_edges kvco
    if {[llength $fb_edges] < 2} {
        bench::fail "the divider gave [llength $fb_edges] edges in the check run"
    }
    bench::note [format "preset band %d, vctrl %.4f V, Kvco %.1f MHz/V, first feedback edge at %.3f ns" \
        $band $vctrl [expr {$kvco / 1e6}] [expr {[lindex $fb_edges 0] * 1e9}]]

    # reference edge midpoint one start_error ahead of the first feedback edge
    set ref_delay [expr {[lindex $fb_edges 0] - $start_error - $edge / 2}]
    set started [clock seconds]
    set table [bench::simulate lock [lock_deck $band $vctrl $ref_delay] $lock_stop 5]
    bench::note "lock run took [expr {[clock seconds] - $started}] s"
    set result [measure_lock $table]

    puts [format "lock_error_ps = %.2f" [expr {[dict get $result error] * 1e12}]]
    puts [format "lock_wander_ps = %.2f" [expr {[dict get $result wander] * 1e12}]]
    puts [format "power_mw = %.3f" [expr {[dict get $result power] * 1e3}]]
    puts [format "lock_band = %d" $band]
    puts [format "lock_vctrl_v = %.4f" [dict get $result vctrl]]
    puts [format "lock_settle_ns = %.1f" [expr {[dict get $result settle] * 1e9}]]
}

loop::main
