source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib bench.tcl]

bench::setup dj
lappend bench::failures error

namespace eval dj {
    variable vdd $bench::vdd

    variable levels {spice/coil.spice spice/vco.spice spice/divider.spice}

    variable target 4.0e9
    variable ripple 0.020
    variable ripple_frequency 10e6

    # reference clock as the loop bench drives it
    variable ref_period 8e-9
    variable ref_edge 70e-12
    variable ref_delay 1e-9
    variable ref_source_r 50
    variable release 2e-9

    # bond wire, package and grid in series with on-die decoupling across the
    # die. They resonate near 350 MHz, well above the ripple.
    variable package_r 0.1
    variable package_l 1e-9
    variable decouple_c 200e-12
    variable decouple_esr 0.5

    # band search and tuning read frequency alone, from 4 to 10 ns as bench
    # loop's search does; the one feedback edge near 8.5 ns gives the reference
    # offset
    variable search_step 5e-12
    variable search_settle 4e-9
    variable search_stop 10e-9
    variable tune_step 0.2
    variable tune_tolerance 2e6

    # the window closes 0.85 of a ripple period after the start, past the
    # output shift's trough near 0.57 of a period and the feedback shift's last
    # extreme near 0.8, so the figures read as over the whole period. The whole
    # divider, the reference path and the phase detector triple the cost of a
    # time step, so the runs take 80 steps a tank cycle.
    variable jitter_step 3.125e-12
    variable jitter_settle 5e-9
    variable jitter_periods 0.8
    variable jitter_window [expr {$jitter_periods / $ripple_frequency}]

    variable searched
    array set searched {}
    variable ref_offsets
    array set ref_offsets {}
}

# source amplitude that leaves the wanted ripple across the decoupling at the die
proc dj::source_amplitude {} {
    variable ripple
    variable ripple_frequency
    variable package_r
    variable package_l
    variable decouple_c
    variable decouple_esr
    set omega [expr {2 * acos(-1) * $ripple_frequency}]
    set shunt_re $decouple_esr
    set shunt_im [expr {-1.0 / ($omega * $decouple_c)}]
    set total_re [expr {$shunt_re + $package_r}]
    set total_im [expr {$shunt_im + $omega * $package_l}]
    set gain [expr {hypot($shunt_re, $shunt_im) / hypot($total_re, $total_im)}]
    return [expr {$ripple / $gain}]
}

proc dj::deck {title band vctrl amplitude step stop {delay ""} {solver ""}} {
    variable levels
    variable vdd
    variable ripple_frequency
    variable package_r
    variable package_l
    variable decouple_c
    variable decouple_esr

    # the plain newton start of the operating point overflows cosh in the varactor
    # model and prints an error, so go straight to gmin stepping
    set text [bench::deck_head $title $levels "method=trap noopiter" $solver]

    # supply
    append text "vsupply supply 0 sin({vdd} [bench::volts $amplitude] [bench::volts $ripple_frequency] 0 0 0)\n"
    append text "rpackage supply package [bench::volts $package_r]\n"
    append text "lpackage package vdd [bench::volts $package_l]\n"
    append text "resr vdd decouple [bench::volts $decouple_esr]\n"
    # 30 um squares of MIM, 1.82 pF each
    set units [expr {round($decouple_c / 1.82e-12)}]
    append text "xdecouple decouple vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=$units m=$units\n"
    append text "vground vss 0 0\n\n"

    # the die's reference current comes from a pmos mirror on the same supply
    append text "iref vss ibias 20u\n"
    append text "rref ibias vdd 5meg\n\n"

    # quiet reference clock through its source impedance, and the divider
    # reset released as the logic drives it
    variable ref_period
    variable ref_edge
    variable ref_delay
    if {$delay eq ""} {
        set delay $ref_delay
    }
    variable ref_source_r
    variable release
    set width [expr {$ref_period / 2 - $ref_edge}]
    append text "vreference reference 0 pulse(0 {vdd} [bench::volts $delay] [bench::volts $ref_edge] [bench::volts $ref_edge] [bench::volts $width] [bench::volts $ref_period])\n"
    append text "rreference reference ref_clk [bench::volts $ref_source_r]\n"
    append text "vreset reset 0 pwl(0 0 [bench::volts $release] 0 [bench::volts [expr {$release + $ref_edge}]] {vdd})\n"
    append text "rreset reset rst_n 1k\n\n"

    # blocks
    set bits {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend bits [expr {($band >> $bit) & 1 ? "vdd" : "vss"}]
    }
    append text "xvco tank_p tank_n vctrl $bits vtg vvar_a vvar_b vvar_c vsw vdd vdd vss vco\n"
    append text "xbias ibias vdd vss vtg vvar_a vvar_b vvar_c vsw vmid vdd vss vco_bias\n"
    append text "xbuffer tank_p tank_n clk_p clk_n vtg vdd vss cml_buffer\n"
    append text "xdivider tank_p tank_n rst_n fb_clk vdd vss divider\n"
    append text "xrefpath ref_clk ref_pfd vdd vss ref_path\n"
    append text "xpfd ref_pfd fb_clk up upb dn dnb wide vdd vss pfd\n"
    append text [bench::window_load wide]
    # the pump's switches load the phase detector, with the pump disabled so
    # that vctrl stays held
    append text "xpump up upb dn dnb vss vss vss vmid vctrl vdd vss charge_pump\n"
    append text "xfilter vctrl vss vmid vdd vss loop_filter\n\n"

    # loads and wiring
    append text "cload_p clk_p vss 150f\n"
    append text "cload_n clk_n vss 150f\n"
    append text "cwclk_p clk_p vss 20f\n"
    append text "cwclk_n clk_n vss 20f\n"
    append text "cwtank_p tank_p vss 20f\n"
    append text "cwtank_n tank_n vss 20f\n"
    append text "cwfb fb_clk vss 15f\n"
    append text "cwref ref_clk vss 10f\n"
    append text "cwref_pfd ref_pfd vss 15f\n"
    foreach net {up upb dn dnb} {
        append text "cw$net $net vss 4f\n"
    }
    append text "cwvctrl vctrl vss 10f\n"
    append text "cwvtg vtg vss 15f\n"
    foreach net {vvar_a vvar_b vvar_c} {
        append text "cw$net $net vss 10f\n"
    }
    append text "cwvsw vsw vss 15f\n"
    append text "cwvmid vmid vss 15f\n"
    append text "cwibias ibias vss 10f\n\n"

    # vctrl held on the filter, tank started off balance
    set conditions [list "v(tank_p)=[bench::volts [expr {$vdd + 0.02}]]" "v(tank_n)=[bench::volts [expr {$vdd - 0.02}]]"]
    foreach node [bench::filter_nodes $bench::netlist] {
        if {$node eq "vctrl"} {
            lappend conditions "v(vctrl)=[bench::volts $vctrl]"
        } else {
            lappend conditions "v(xfilter.$node)=[bench::volts $vctrl]"
        }
    }
    append text ".ic [join $conditions]\n"

    append text "\n.control\n"
    append text "set num_threads=1\n"
    append text "set wr_singlescale\n"
    append text "tran [bench::volts $step] [bench::volts $stop] 0 [bench::volts $step]\n"
    append text "let clock = v(clk_p) - v(clk_n)\n"
    append text "let tank = v(tank_p) - v(tank_n)\n"
    append text "let feedback = v(fb_clk) - v(vdd) / 2\n"
    append text "let detector_ref = v(ref_pfd) - v(vdd) / 2\n"
    append text "wrdata @data@ clock v(vdd) tank feedback detector_ref v(ref_clk)\n"
    append text "quit\n"
    append text ".endc\n.end\n"
    return $text
}

proc dj::band_frequency {band vctrl} {
    variable searched
    variable search_step
    variable search_settle
    variable search_stop
    set key "$band,[bench::volts $vctrl]"
    if {[info exists searched($key)]} {
        return $searched($key)
    }
    set name [format "search_b%02d_%s" $band [string map {. p} [format %.4f $vctrl]]]
    # under KLU band 12 at 0.945 V stopped at fast on a time step too small, the
    # kit varactor's cosh out of range, so the search runs keep Sparse
    set text [deck "tinmere dj search, band $band" $band $vctrl 0 $search_step $search_stop "" sparse]
    set table [bench::simulate $name $text $search_stop 7]
    lassign $table times clock
    set edges [measure::after [measure::crossings $times $clock 0 rise] $search_settle]
    if {[llength $edges] < 20} {
        bench::fail "band $band at $vctrl V gives [llength $edges] clock edges, the oscillator did not start"
    }
    set searched($key) [measure::frequency $edges]
    bench::note [format "band %d at %.4f V runs at %.4f GHz" $band $vctrl [expr {$searched($key) / 1e9}]]

    # how far the reference edge at the phase detector trails the last
    # feedback edge, so that the jitter runs can align them as in lock
    variable ref_offsets
    variable release
    variable ref_period
    lassign $table times clock supply tank feedback detector_ref
    set fb [measure::after [measure::crossings $times $feedback 0 rise] [expr {$release + 4e-9}]]
    set ref [measure::crossings $times $detector_ref 0 rise]
    if {[llength $fb] == 0 || [llength $ref] == 0} {
        bench::fail "band $band at $vctrl V gives no feedback or reference edge in the search run"
    }
    set offset [expr {fmod([lindex $ref end] - [lindex $fb end], $ref_period)}]
    set ref_offsets($key) [expr {$offset < 0 ? $offset + $ref_period : $offset}]
    return $searched($key)
}

proc dj::operating_point {} {
    variable vdd
    variable target
    variable tune_step
    variable tune_tolerance

    set vmid [expr {$vdd / 2}]

    # DJ_BAND holds the bank at one code and vctrl at vmid, for runs outside
    # CI at the codes that leave most units off
    if {[info exists ::env(DJ_BAND)] && $::env(DJ_BAND) ne ""} {
        set band $::env(DJ_BAND)
        if {![string is integer -strict $band] || $band < 0 || $band > 15} {
            bench::fail "DJ_BAND is '$band', not a code from 0 to 15"
        }
        band_frequency $band $vmid
        bench::note [format "band %d held, vctrl at vmid %.4f V" $band $vmid]
        return [list $band $vmid]
    }

    set band [bench::search_band dj::band_frequency $vmid $target]
    if {[catch {bench::tune dj::band_frequency $band $vmid $tune_step $target $tune_tolerance 0.4 [expr {$vdd - 0.4}] 3} result]} {
        bench::fail $result
    }
    lassign $result vctrl kvco
    bench::note [format "band %d, vctrl %.4f V, Kvco %.1f MHz/V" $band $vctrl [expr {$kvco / 1e6}]]
    return [list $band $vctrl]
}

# the varactor bias and the bias filters keep settling for microseconds after
# start-up, so the rippled run is compared edge by edge with a quiet run from the
# same start, and the difference holds only what the ripple moved
proc dj::jitter {band vctrl} {
    variable jitter_step
    variable jitter_settle
    variable jitter_window
    set stop [expr {$jitter_settle + $jitter_window}]

    # the reference edge moved onto the feedback edge
    variable ref_offsets
    variable ref_delay
    variable ref_period
    set delay [expr {fmod($ref_delay - $ref_offsets($band,[bench::volts $vctrl]) + $ref_period, $ref_period)}]

    set runs {}
    foreach {name amplitude} [list quiet 0 ripple [source_amplitude]] {
        lappend runs $name [deck "tinmere dj $name, band $band" $band $vctrl $amplitude $jitter_step $stop $delay] $stop
    }
    set started [clock seconds]
    lassign [bench::simulate_all $runs 7] quiet ripple
    bench::note "quiet and rippled runs took [expr {[clock seconds] - $started}] s"
    return [compare $quiet $ripple]
}

proc dj::compare {quiet ripple} {
    variable target
    variable jitter_settle
    variable jitter_window
    set cycles [expr {0.75 * $jitter_window * $target}]
    set worst 0.0
    foreach dir {rise fall} {
        set calm [measure::crossings [lindex $quiet 0] [lindex $quiet 1] 0 $dir]
        set moved [measure::crossings [lindex $ripple 0] [lindex $ripple 1] 0 $dir]
        set count [expr {min([llength $calm], [llength $moved])}]
        set shifts {}
        set kept {}
        for {set index 0} {$index < $count} {incr index} {
            set time [lindex $calm $index]
            if {$time < $jitter_settle} continue
            lappend shifts [expr {[lindex $moved $index] - $time}]
            lappend kept $time
        }
        if {[llength $shifts] < $cycles} {
            bench::fail "the runs give [llength $shifts] $dir edges in the window"
        }
        if {abs([lindex $shifts 0]) > 0.25 / $target} {
            bench::fail "the rippled run is [lindex $shifts 0] s off the quiet one at the window start"
        }
        # the window holds a single ripple period, where a straight-line fit
        # would take up part of the ripple, so the drift stays in
        set worst [expr {max($worst, [measure::peak_to_peak $shifts])}]
        if {$dir eq "rise"} {
            bench::note [format "quiet run alone %.3f ps peak-to-peak after a straight-line fit" \
                [expr {[measure::tie_pp $kept] * 1e12}]]
        }
    }
    set frequency [measure::frequency [measure::after [measure::crossings [lindex $ripple 0] [lindex $ripple 1] 0 rise] $jitter_settle]]
    variable ripple_frequency
    if {[catch {measure::tone_amplitude [lindex $ripple 0] [lindex $ripple 2] $jitter_settle $ripple_frequency} die]} {
        bench::fail $die
    }
    return [list $worst $frequency $die [feedback $quiet $ripple $frequency]]
}

# feedback edge against the tank edge before it, less the reference path's
# delay from the ref_clk pin, both at the phase detector's inputs
proc dj::feedback {quiet ripple frequency} {
    variable vdd
    variable jitter_settle
    variable jitter_window
    variable ref_period
    foreach run {quiet ripple} {
        lassign [set $run] times clock supply tank feedback detector_ref pin
        set edges($run,tank) [measure::crossings $times $tank 0 rise]
        set edges($run,fb) [measure::crossings $times $feedback 0 rise]
        set edges($run,ref) [measure::crossings $times $detector_ref 0 rise]
        set edges($run,pin) [measure::crossings $times $pin [expr {$vdd / 2}] rise]
    }

    # the divider must give exactly 32 tank periods a feedback period
    set fb_edges [measure::after $edges(quiet,fb) $jitter_settle]
    if {[llength $fb_edges] < 0.75 * $jitter_window / $ref_period} {
        bench::fail "the quiet run gives [llength $fb_edges] feedback edges in the window"
    }
    set ratio [expr {$frequency / [measure::frequency $fb_edges]}]
    if {abs($ratio - 32) > 0.01} {
        bench::fail [format "the divider divides by %.3f, not 32" $ratio]
    }

    foreach path {fb ref} from {tank pin} {
        if {[catch {measure::path_shifts $edges(quiet,$from) $edges(quiet,$path) $edges(ripple,$from) $edges(ripple,$path)} result]} {
            bench::fail $result
        }
        lassign $result all_times all_shifts
        set path_times($path) {}
        set path_shifts($path) {}
        foreach time $all_times shift $all_shifts {
            if {$time < $jitter_settle} continue
            lappend path_times($path) $time
            lappend path_shifts($path) $shift
        }
        if {[llength $path_shifts($path)] < 0.75 * $jitter_window / $ref_period} {
            bench::fail "the runs give [llength $path_shifts($path)] $path edges in the window"
        }
        bench::note [format "%s path alone moves %.3f ps peak-to-peak" $path [expr {[measure::peak_to_peak $path_shifts($path)] * 1e12}]]
    }
    set relative [measure::relative_shifts $path_times(fb) $path_shifts(fb) $path_times(ref) $path_shifts(ref)]
    return [measure::peak_to_peak $relative]
}

proc dj::main {} {
    cd $bench::work

    lassign [operating_point] band vctrl
    lassign [jitter $band $vctrl] tie frequency die feedback
    bench::note [format "ripple at the die %.2f mV peak" [expr {$die * 1e3}]]

    puts [format "dj_pp_ps = %.3f" [expr {$tie * 1e12}]]
    puts [format "fb_pp_ps = %.3f" [expr {$feedback * 1e12}]]
    puts [format "dj_band = %d" $band]
    puts [format "dj_vctrl = %.4f" $vctrl]
    puts [format "dj_freq_ghz = %.4f" [expr {$frequency / 1e9}]]
}

dj::main
bench::time_note
