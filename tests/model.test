package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [info script]] .. benches lib measure.tcl]
source [file join [file dirname [info script]] .. benches lib model.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# a varactor-like cubic about vmid 0.9 V on the 1.2 nH coil
set coil 1.2e-9
set cubic {1.32e-12 -0.11e-12 0.02e-12 0.015e-12}
set vctrls {0.5 0.7 0.9 1.1 1.3}
set tuning {}
foreach vctrl $vctrls {
    lappend tuning [model::frequency $coil $cubic 0.9 $vctrl]
}

test fit-cubic {the fit gives back a known C(v) from its frequencies} -body {
    set found [model::fit_band $coil 0.9 $vctrls $tuning]
    set close 1
    foreach a $found b $cubic {
        set close [expr {$close && [near $a $b 1e-18]}]
    }
    set close
} -result 1

test fit-inductance {the capacitance at a frequency undoes f = 1/(2 pi sqrt(LC))} -body {
    set frequency [expr {1.0 / (2 * acos(-1) * sqrt($coil * 1.32e-12))}]
    list [format %.4f [expr {$frequency / 1e9}]] [format %.4f [expr {[model::capacitance_at $coil $frequency] * 1e12}]]
} -result {3.9989 1.3200}

test fit-short {a cubic from three points fails} -body {
    model::fit_band $coil 0.9 {0.7 0.9 1.1} [lrange $tuning 1 3]
} -returnCodes error -match glob -result {*four tuning points*}

test fit-garbled {a frequency that is not a number fails} -body {
    model::fit_band $coil 0.9 $vctrls [lreplace $tuning 2 2 4.0GHz]
} -returnCodes error -match glob -result {*not a number*}

test fit-lengths {unequal lists fail} -body {
    model::fit_band $coil 0.9 $vctrls [lrange $tuning 0 3]
} -returnCodes error -match glob -result {*against*}

test kvco-slope {Kvco matches the slope of the fitted curve} -body {
    set numeric [expr {([model::frequency $coil $cubic 0.9 0.9001] - [model::frequency $coil $cubic 0.9 0.8999]) / 0.0002}]
    near [model::kvco $coil $cubic 0.9 0.9] $numeric 1e3
} -result 1

test shift-band {a shifted cubic keeps its slope and meets the new frequency at vmid} -body {
    set frequency [model::frequency $coil $cubic 0.9 0.9]
    set shifted [model::shift_band $coil $cubic [expr {$frequency + 100e6}]]
    list [format %.1f [expr {([model::frequency $coil $shifted 0.9 0.9] - $frequency) / 1e6}]] \
        [expr {[lrange $shifted 1 end] eq [lrange $cubic 1 end]}] [expr {[lindex $shifted 0] < [lindex $cubic 0]}]
} -result {100.0 1 1}

test shift-garbled {a frequency that is not a number or not positive fails} -body {
    list [catch {model::shift_band $coil $cubic 4GHz}] [catch {model::shift_band $coil $cubic -4e9}] \
        [catch {model::shift_band $coil [lrange $cubic 0 2] 4e9}]
} -result {1 1 1}

test interpolate-between {a value between two points lies on their line} -body {
    model::interpolate {0.0 0.1 0.3} {0.0 1.0 2.0} 0.2
} -result 1.5

test interpolate-ends {beyond the points the end values hold} -body {
    list [model::interpolate {0.0 0.1 0.3} {0.5 1.0 2.0} -0.2] [model::interpolate {0.0 0.1 0.3} {0.5 1.0 2.0} 1.8]
} -result {0.5 2.0}

test interpolate-order {points that do not rise fail} -body {
    model::interpolate {0.0 0.3 0.1} {0.0 1.0 2.0} 0.2
} -returnCodes error -match glob -result {*do not rise*}

test vctrl-for {the control voltage for a frequency on the curve} -body {
    format %.4f [model::vctrl_for $coil $cubic 0.9 [lindex $tuning 3] 0.5 1.3]
} -result 1.1000

test vctrl-for-outside {a frequency beyond the band fails} -body {
    model::vctrl_for $coil $cubic 0.9 4.5e9 0.5 1.3
} -returnCodes error -match glob -result {*outside the fitted band*}

# with C2 negligible and the zero far below crossover, |G| = Icp Kvco R / (N w),
# so fc = 1e-3 * 100e6 * 10e3 / (2 pi 32) = 4.9736 MHz; the margin is
# atan(wc R C1) - wc delay = 89.817 - 17.905 = 71.91 deg for 10 ns
set hand {kvco 100e6 icp 1e-3 r 10e3 c1 1e-9 c2 1e-18 delay 10e-9 divide 32}

test loop-hand {bandwidth and margin of a loop worked by hand} -body {
    lassign [model::bandwidth_margin $hand] bandwidth margin
    list [format %.3f [expr {$bandwidth / 1e6}]] [format %.1f $margin]
} -result {4.974 71.9}

test loop-plan {the nominal loop gives 4.2 MHz and 61 deg with 6 ns of delay} -body {
    lassign [model::bandwidth_margin {kvco 125e6 icp 1.5e-3 r 4650 c1 46e-12 c2 1.5e-12 delay 6e-9 divide 32}] bandwidth margin
    list [format %.1f [expr {$bandwidth / 1e6}]] [format %.0f $margin]
} -result {4.2 61}

test loop-current {twice the pump current moves the crossover up by twice} -body {
    lassign [model::bandwidth_margin $hand] single
    lassign [model::bandwidth_margin [dict replace $hand icp 2e-3]] double
    format %.3f [expr {$double / $single}]
} -result 2.000

test loop-delay {delay costs margin and never adds it} -body {
    lassign [model::bandwidth_margin [dict replace $hand delay 0]] bandwidth without
    lassign [model::bandwidth_margin $hand] bandwidth with
    format %.2f [expr {$without - $with}]
} -result 17.91

test loop-missing {a loop without a pump current fails} -body {
    model::bandwidth_margin [dict remove $hand icp]
} -returnCodes error -match glob -result {*no icp*}

test loop-garbled {a loop gain that is not a number fails} -body {
    model::bandwidth_margin [dict replace $hand kvco fast]
} -returnCodes error -match glob -result {*not a number*}

# 125 MHz/V and 1 mV at 125 MHz: 20 log10(125e6 * 1e-3 / 250e6) = -66.02 dBc
test spur-formula {the spur of a known ripple} -body {
    format %.2f [model::spur_dbc 125e6 1e-3 125e6]
} -result -66.02

test spur-amplitude {ten times the ripple is 20 dB more} -body {
    format %.2f [expr {[model::spur_dbc 125e6 1e-2 125e6] - [model::spur_dbc 125e6 1e-3 125e6]}]
} -result 20.00

test spur-zero {a zero ripple fails} -body {
    model::spur_dbc 125e6 0 125e6
} -returnCodes error -match glob -result {*ripple amplitude is 0*}

test spur-garbled {a ripple that is not a number fails} -body {
    model::spur_dbc 125e6 {} 125e6
} -returnCodes error -match glob -result {*not a number*}

# offsets fall by 10 ps an edge from 330 ps to the settled 30 ps, so the error
# is half its start at edge 15 (120 ns) and a fifth at edge 24 (192 ns)
# the fitted oscillator written into a deck
set card_fit [dict create inductance 1.2e-9 vdd 1.8 vmid 0.9 fref 125e6 divide 32 centre 7 \
    cubic_low 0.4 cubic_high 1.4 below {1.30e-12 -1e-13 2e-14 3e-14} fitted {1.33e-12 -9.9e-14 2.3e-14 3.7e-14} \
    above {1.36e-12 -1e-13 2.2e-14 3.7e-14} outside {0 0.2 1.6 1.8} below_outside {1.37e-12 1.36e-12 1.25e-12 1.25e-12} \
    fitted_outside {1.4e-12 1.39e-12 1.28e-12 1.28e-12} above_outside {1.43e-12 1.42e-12 1.31e-12 1.31e-12}]

test vco_card-values {the card names the instance's nodes and carries each value} -body {
    set text [model::vco_card $card_fit 0.25 "vctrl b0 b1 b2 b3 phase excess"]
    list [regexp {^nvco vctrl b0 b1 b2 b3 phase excess vco\n\.model vco vco_model} $text] \
        [regexp {\+ fitted1=-9.9e-14\n} $text] [regexp {\+ phase0=0.25\n} $text] \
        [regexp {\+ above_outside3=1.31e-12\n} $text] [regexp -all {\n\+ } $text]
} -result {1 1 1 1 37}

test vco_card-short {a curve of three coefficients fails} -body {
    model::vco_card [dict replace $card_fit fitted {1.33e-12 -9.9e-14 2.3e-14}] 0 "vctrl b0 b1 b2 b3 fb excess"
} -returnCodes error -result {model: fitted holds 3 values, not 4}

test vco_card-garbled {a value that is not a number fails} -body {
    model::vco_card [dict replace $card_fit divide many] 0 "vctrl b0 b1 b2 b3 fb excess"
} -returnCodes error -result {model: divide is 'many', not a number}

proc ramp {start settled {edges 60}} {
    set times {}
    set offsets {}
    set error [expr {$start - $settled}]
    for {set edge 0} {$edge < $edges} {incr edge} {
        lappend times [expr {100e-9 + 8e-9 * $edge}]
        set left [expr {$error * max(0.0, 1 - $edge / 30.0)}]
        lappend offsets [expr {$settled + $left}]
    }
    return [list $times $offsets]
}

test settle-ramp {half and fifth times of a known ramp, relative to the settled offset} -body {
    lassign [ramp 330e-12 30e-12] times offsets
    lmap time [model::settle_times $times $offsets {0.5 0.2}] {format %.1f [expr {$time * 1e9}]}
} -result {120.0 192.0}

test settle-negative {a negative start settles the same way} -body {
    lassign [ramp -270e-12 30e-12] times offsets
    lmap time [model::settle_times $times $offsets {0.5 0.2}] {format %.1f [expr {$time * 1e9}]}
} -result {120.0 192.0}

test settle-between {a level between edges is interpolated} -body {
    lassign [ramp 330e-12 30e-12] times offsets
    format %.1f [expr {[model::settle_times $times $offsets 0.55] * 1e9}]
} -result 108.0

test settle-never {an error that never falls to a fifth fails} -body {
    # from edge 20 on the offset swings 150 ps either side of zero
    lassign [ramp 330e-12 0] times offsets
    set offsets [lreplace $offsets 20 end {*}[lrepeat 20 150e-12 -150e-12]]
    model::settle_times $times $offsets {0.5 0.2}
} -returnCodes error -match glob -result {*never falls*}

test settle-short {too few edges fail} -body {
    lassign [ramp 330e-12 30e-12 20] times offsets
    model::settle_times $times $offsets 0.5
} -returnCodes error -match glob -result {*edges or more*}

test agreement-half {the half time sets the figure when it is the worse} -body {
    format %.1f [model::agreement_pct {132e-9 196e-9} {120e-9 192e-9}]
} -result 10.0

test agreement-fifth {the fifth time sets the figure when it is the worse} -body {
    format %.1f [model::agreement_pct {126e-9 211.2e-9} {120e-9 192e-9}]
} -result 10.0

test agreement-fast {a model faster than the transistors counts the same} -body {
    format %.1f [model::agreement_pct {108e-9 192e-9} {120e-9 192e-9}]
} -result 10.0

test agreement-zero {a zero transistor time fails} -body {
    model::agreement_pct {120e-9 192e-9} {0 192e-9}
} -returnCodes error -match glob -result {*settling time 0*}

test agreement-lengths {unequal lists fail} -body {
    model::agreement_pct {120e-9} {120e-9 192e-9}
} -returnCodes error -match glob -result {*against*}

proc write_transient {name lines} {
    return [makeFile [join $lines \n] $name]
}

test transient-read {a transient file gives its three columns} -body {
    lassign [ramp 330e-12 30e-12] times offsets
    set lines {}
    foreach time $times offset $offsets {
        lappend lines [format "%.6e %.6e %.6f" $time $offset 0.9]
    }
    lassign [model::read_transient [write_transient good.txt $lines]] read_times read_offsets levels
    list [llength $read_times] [format %.1f [expr {[lindex $read_offsets 0] * 1e12}]] [lindex $levels end]
} -result {60 330.0 0.900000}

test transient-missing {a missing transient file fails} -body {
    model::read_transient [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {*no file*}

test transient-garbled {a line that is not numbers fails} -body {
    set lines {}
    for {set edge 0} {$edge < 30} {incr edge} {
        lappend lines [format "%.6e %.6e %.6f" [expr {8e-9 * $edge}] 1e-12 0.9]
    }
    lset lines 10 "1.2e-7 nan? 0.9"
    model::read_transient [write_transient garbled.txt $lines]
} -returnCodes error -match glob -result {*not a number*}

test transient-columns {a line with two columns fails} -body {
    set lines {}
    for {set edge 0} {$edge < 30} {incr edge} {
        lappend lines [format "%.6e %.6e %.6f" [expr {8e-9 * $edge}] 1e-12 0.9]
    }
    lset lines 5 "4e-8 1e-12"
    model::read_transient [write_transient columns.txt $lines]
} -returnCodes error -match glob -result {*2 fields, expected 3*}

test transient-order {edge times that go back fail} -body {
    set lines {}
    for {set edge 0} {$edge < 30} {incr edge} {
        lappend lines [format "%.6e %.6e %.6f" [expr {8e-9 * $edge}] 1e-12 0.9]
    }
    lset lines 12 "1e-9 1e-12 0.9"
    model::read_transient [write_transient order.txt $lines]
} -returnCodes error -match glob -result {*do not increase*}

test transient-short {a transient of a few edges fails} -body {
    model::read_transient [write_transient few.txt {"1e-8 1e-12 0.9" "2e-8 1e-12 0.9"}]
} -returnCodes error -match glob -result {*too few*}

# clocks sampled every 10 ps with 20 ps edges; fb crosses 0.9 ns before its
# edge at the phase detector, which lands 150 ps after each reference edge
proc clock_wave {times first period} {
    set values {}
    foreach time $times {
        set phase [expr {fmod($time - $first + 100 * $period, $period)}]
        if {$phase < 10e-12} {
            set level [expr {0.9 + 0.9 * $phase / 10e-12}]
        } elseif {$phase < $period / 2 - 10e-12} {
            set level 1.8
        } elseif {$phase < $period / 2 + 10e-12} {
            set level [expr {0.9 - 0.9 * ($phase - $period / 2) / 10e-12}]
        } elseif {$phase > $period - 10e-12} {
            set level [expr {0.9 * ($phase - $period + 10e-12) / 10e-12}]
        } else {
            set level 0.0
        }
        lappend values $level
    }
    return $values
}

test step-edges {model edges pair with their reference edge and carry the divider delay} -body {
    set times {}
    for {set index 0} {$index <= 8000} {incr index} {
        lappend times [expr {$index * 10e-12}]
    }
    set ref [clock_wave $times 2e-9 8e-9]
    set fb [clock_wave $times 1.25e-9 8e-9]
    lassign [model::step_edges [list $times $ref $fb [lrepeat [llength $times] 1.0]] 1.8 0.9e-9] edges offsets levels
    list [llength $edges] [lsort -unique [lmap offset $offsets {format %.1f [expr {$offset * 1e12}]}]] [lindex $levels 0]
} -result {9 150.0 1.0}

test step-edges-early {a run that starts fb early begins at the same edge as one that starts it late} -body {
    set times {}
    for {set index 0} {$index <= 8000} {incr index} {
        lappend times [expr {$index * 10e-12}]
    }
    set ref [clock_wave $times 2e-9 8e-9]
    set runs {}
    foreach start {1.25e-9 0.95e-9} {
        set fb [clock_wave $times $start 8e-9]
        lassign [model::step_edges [list $times $ref $fb [lrepeat [llength $times] 1.0]] 1.8 0.9e-9] edges offsets
        lappend runs [llength $edges] [format %.2f [expr {[lindex $edges 0] * 1e9}]] [format %.1f [expr {[lindex $offsets 0] * 1e12}]]
    }
    set runs
} -result {9 10.15 150.0 9 9.85 -150.0}

# net charge of 1.5 mA a second of offset within 50 ps of zero and 1 mA beyond,
# and half as much again on the dn side
proc transfer_charges {offsets zero} {
    set charges {}
    foreach offset $offsets {
        set error [expr {$offset - $zero}]
        set size [expr {abs($error) <= 50e-12 ? 1.5e-3 * abs($error) : 75e-15 + 1e-3 * (abs($error) - 50e-12)}]
        lappend charges [expr {$error < 0 ? -1.5 * $size : $size}]
    }
    return $charges
}
set transfer_offsets {-500e-12 -300e-12 -100e-12 -50e-12 0 50e-12 100e-12 300e-12 500e-12}

test pulse-gains-known {gains against time alone from a known charge transfer} -body {
    set gains [model::pulse_gains $transfer_offsets [transfer_charges $transfer_offsets 0.0] 0.0 1e-3 1e-3]
    list [lmap gain [dict get $gains up_gain] {format %.2f $gain}] [lmap gain [dict get $gains dn_gain] {format %.2f $gain}]
} -result {{1.50 1.50 1.50 1.00 1.00 1.00 1.00 1.00 1.00 1.00} {2.25 2.25 2.25 1.50 1.50 1.50 1.50 1.50 1.50 1.50}}

test pulse-gains-zero {the gains are read from the given zero outwards} -body {
    set shifted [lmap offset $transfer_offsets {expr {$offset + 20e-12}}]
    set gains [model::pulse_gains $shifted [transfer_charges $shifted 20e-12] 20e-12 1e-3 1e-3]
    lmap index {2 3} {format %.2f [lindex [dict get $gains up_gain] $index]}
} -result {1.50 1.00}

test pulse-gains-current {twice the current halves the gain} -body {
    set gains [model::pulse_gains $transfer_offsets [transfer_charges $transfer_offsets 0.0] 0.0 2e-3 1e-3]
    format %.2f [lindex [dict get $gains up_gain] 0]
} -result 0.75

test pulse-gains-reach {offsets that stop short of the longest time alone fail} -body {
    model::pulse_gains [lrange $transfer_offsets 1 end-1] [lrange [transfer_charges $transfer_offsets 0.0] 1 end-1] 0.0 1e-3 1e-3
} -returnCodes error -match glob -result {*do not reach*}

test pulse-gains-sign {a charge that falls with the offset fails} -body {
    model::pulse_gains $transfer_offsets [lmap charge [transfer_charges $transfer_offsets 0.0] {expr {-$charge}}] 0.0 1e-3 1e-3
} -returnCodes error -match glob -result {*does not rise*}

test pulse-gains-garbled {a charge that is not a number fails} -body {
    model::pulse_gains $transfer_offsets [lreplace [transfer_charges $transfer_offsets 0.0] 2 2 1fC] 0.0 1e-3 1e-3
} -returnCodes error -match glob -result {*not a number*}

test period-change-known {a current that rises by 1 mA from one period to the next} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 200} {incr index} {
        lappend times [expr {$index * 1e-10}]
        lappend values [expr {$index < 100 ? 1e-3 : 2e-3}]
    }
    list [format %.3f [expr {[model::period_change $times $values 12e-9 14e-9 8e-9] * 1e12}]] \
        [format %.3f [expr {[model::period_change $times [lreverse $values] 12e-9 14e-9 8e-9] * 1e12}]]
} -result {2.000 -2.000}

test period-change-outside {a window whose earlier period lies before the samples fails} -body {
    model::period_change {0 1e-9 2e-9} {0 0 0} 0.5e-9 1.5e-9 1e-9
} -returnCodes error -match glob -result {*outside the samples*}

set bare_fit {inductance 1.2e-9 vdd 1.8 vmid 0.9 fref 125e6 divide 32 centre 7 r 4651 c1 46.5e-12 c2 1.53e-12
    i_up 1.5e-3 i_dn 1.5e-3 up_delay 260e-12 dn_delay 240e-12 overlap 300e-12 divider_delay 0.9e-9
    below {1.30e-12 0 0 0} fitted {1.33e-12 0 0 0} above {1.36e-12 0 0 0} cubic_low 0.4 cubic_high 1.4 pump_enable 5e-9
    outside {0 0.2 1.6 1.8} below_outside {1.31e-12 1.31e-12 1.29e-12 1.29e-12}
    fitted_outside {1.34e-12 1.34e-12 1.32e-12 1.32e-12} above_outside {1.37e-12 1.37e-12 1.35e-12 1.35e-12}
    pump_level {0 0.1 0.2 0.3 0.5 1.3 1.5 1.6 1.7 1.8} up_share {1 1 1 1 1 1 1 1 0.5 0}
    dn_share {0 0.5 1 1 1 1 1 1 1 1}}

test deck-ideal-pump {a fit without a charge transfer gives the ideal pump} -body {
    set text [model::deck_head title $bare_fit 0]
    list [regexp {\.param up_gain9=1\n} $text] [regexp {\.param dn_capacitance=0\n} $text] [regexp {\.param vctrl_load=0\n} $text] \
        [regexp {\.param up_switch=2e-12\n} $text]
} -result {1 1 1 1}

test deck-transfer {a fit's charge transfer and load reach the deck and its file} -body {
    set fit [dict merge $bare_fit {up_switch 50e-12 dn_switch 70e-12 up_capacitance 0.1e-12 dn_capacitance 0.4e-12
        vctrl_load 0.5e-12 pulse_age {0 20e-12 40e-12 60e-12 90e-12 120e-12 180e-12 260e-12 360e-12 450e-12}
        up_gain {1.5 1.4 1.3 1.2 1.1 1 1 1 0.95 0.95} dn_gain {1.4 1.3 1.2 1.1 1 1 1 1 0.9 0.9}}]
    set text [model::deck_head title $fit 0]
    list [regexp {\.param dn_switch=7e-11\n} $text] [regexp {\.param dn_gain8=0\.9\n} $text] [regexp {\.param vctrl_load=5e-13\n} $text] \
        [regexp {\nup_gain +1\.5 1\.4 } [model::fit_text $fit]] [regexp {pulse_age} [model::fit_text $bare_fit]]
} -result {1 1 1 1 0}

test deck-transfer-short {a gain list of nine values fails} -body {
    model::deck_head title [dict merge $bare_fit {up_gain {1 1 1 1 1 1 1 1 1}}] 0
} -returnCodes error -match glob -result {*up_gain holds 9 values*}

set controller [join {
    {`timescale 1ns / 1ps}
    {module tinmere_ctrl (}
    {    input  logic ref_clk, // reference}
    {    input  logic [2:0] reg_addr,}
    {    /* bus */}
    {    output logic [3:0] band,}
    {    output logic lock}
    {);}
    {endmodule}
} \n]

test controller-ports {ports in order with their widths, comments dropped} -body {
    model::controller_ports [makeFile $controller ctrl.sv]
} -result {input ref_clk 1 input reg_addr 3 output band 4 output lock 1}

test controller-bits {a bus becomes its bits, most significant first} -body {
    model::port_nodes band 4
} -result {band3 band2 band1 band0}

test controller-missing {a missing controller file fails} -body {
    model::controller_ports [file join [temporaryDirectory] absent.sv]
} -returnCodes error -match glob -result {*cannot read*}

test controller-garbled {a port that cannot be read fails} -body {
    model::controller_ports [makeFile [string map {"output logic lock" "output logic lock = 1"} $controller] garbled.sv]
} -returnCodes error -match glob -result {*cannot read the port*}

test controller-outputs {a controller without a lock output fails} -body {
    model::coldstart_deck {inductance 1.2e-9 vdd 1.8 vmid 0.9 fref 125e6 divide 32 centre 7 r 4651 c1 46.5e-12 c2 1.53e-12
        i_up 1.5e-3 i_dn 1.5e-3 up_delay 260e-12 dn_delay 240e-12 overlap 300e-12 divider_delay 0.9e-9
        below {1.30e-12 0 0 0} fitted {1.33e-12 0 0 0} above {1.36e-12 0 0 0} cubic_low 0.4 cubic_high 1.4 pump_enable 5e-9
        outside {0 0.2 1.6 1.8} below_outside {1.31e-12 1.31e-12 1.29e-12 1.29e-12}
        fitted_outside {1.34e-12 1.34e-12 1.32e-12 1.32e-12} above_outside {1.37e-12 1.37e-12 1.35e-12 1.35e-12}
        pump_level {0 0.1 0.2 0.3 0.5 1.3 1.5 1.6 1.7 1.8} up_share {1 1 1 1 1 1 1 1 0.5 0}
        dn_share {0 0.5 1 1 1 1 1 1 1 1}} compiled \
        {input ref_clk 1 output band 4 output preset 1} 100e-9 1e-6 20e-12
} -returnCodes error -match glob -result {*no output pump_en*}

cleanupTests
