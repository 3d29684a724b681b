source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib bias.tcl]

bench::setup bias

namespace eval bias {
    variable reference_period 8e-9
    variable enable_at 100e-9
    variable edge 100e-12
    variable ripple_frequency 10e6
    variable tank_frequency 4e9
    # step either side of a settled level for the tank's sensitivity
    variable step 0.01
    variable nodes {vsw vvar_a vvar_b vvar_c vtg vctrl}
    variable codes {0 15}
}

proc bias::bits {code} {
    set levels {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend levels [expr {($code >> $bit) & 1 ? $bench::vdd : 0}]
    }
    return $levels
}

# a pin as the logic drives it, through 1 kohm
proc bias::pin {name level} {
    return "v$name ${name}_drive 0 $level\nr$name ${name}_drive $name 1k\n"
}

# vco_bias with every block that loads its outputs, the tank held at vdd
proc bias::circuit {tank_p tank_n} {
    set text "xbias ibias en fast vtg vvar_a vvar_b vvar_c vsw vmid vdd vss vco_bias\n"
    append text "xbank $tank_p $tank_n b0 b1 b2 b3 vsw vss band_bank\n"
    append text "xvaractor $tank_p $tank_n vctrl vvar_a vvar_b vvar_c vss vco_varactor\n"
    append text "xcore $tank_p $tank_n vtg en vdd vss vco_core\n"
    append text "xbuffer $tank_p $tank_n clk_p clk_n vtg vdd vss cml_buffer\n"
    append text "xfilter vctrl preset vmid vdd vss loop_filter\n"
    append text "cload_p clk_p vss 150f\ncload_n clk_n vss 150f\n\n"

    # wire loads of the oscillator's top level
    foreach {node load} {vtg 15f vvar_a 10f vvar_b 10f vvar_c 10f vsw 15f vmid 15f vctrl 10f clk_p 20f clk_n 20f} {
        append text "cw_$node $node vss $load\n"
    }
    return "$text\n"
}

proc bias::supplies {ac} {
    set text "vdd vdd 0 dc [bench::volts $bench::vdd]$ac\n"
    append text "vss vss 0 0\n"
    append text "iref vdd ibias 20u\n"
    append text [pin preset [bench::volts $bench::vdd]]
    return $text
}

proc bias::code_pins {code} {
    set text ""
    foreach level [bits $code] bit {0 1 2 3} {
        append text [pin b$bit [bench::volts $level]]
    }
    return $text
}

# en and fast rise on one reference edge and fast falls after the fast phase;
# the settled levels come from an operating point with en high and fast low
proc bias::settle_deck {code levels_file fast_cycles stop} {
    variable reference_period
    variable enable_at
    variable edge
    variable nodes
    set vdd [bench::volts $bench::vdd]
    set rise [bench::volts [expr {$enable_at + $edge}]]
    set fall [expr {$enable_at + $fast_cycles * $reference_period}]
    set text [bench::deck_head "bias settling at code $code" {} "method=trap"]
    append text [supplies ""]
    append text [code_pins $code]
    append text [pin en "pwl(0 $vdd 1 $vdd)"]
    append text [pin fast "pwl(0 0 1 0)"]
    append text "\n[circuit vdd vdd]"
    set probes {}
    foreach node $nodes {
        lappend probes "v($node)"
    }
    append text ".control\nset num_threads=1\nset numdgt=10\nop\n"
    append text "print $probes > $levels_file\n"
    append text "alter @ven\[pwl\] = \[ 0 0 [bench::volts $enable_at] 0 $rise $vdd \]\n"
    append text "alter @vfast\[pwl\] = \[ 0 0 [bench::volts $enable_at] 0 $rise $vdd [bench::volts $fall] $vdd [bench::volts [expr {$fall + $edge}]] 0 \]\n"
    append text "tran 1n [bench::volts $stop] 0 2n\n"
    append text "set wr_singlescale\nwrdata @data@ $probes\n.endc\n.end\n"
    return $text
}

# every code in one deck: the share of vdd on each inner node at the ripple
# frequency, with the bias settled
proc bias::ripple_deck {} {
    variable ripple_frequency
    set frequency [bench::volts $ripple_frequency]
    set text [bench::deck_head "off inner nodes against a supply ripple" {} "" sparse]
    append text [supplies " ac 1"]
    append text [code_pins 0]
    append text [pin en [bench::volts $bench::vdd]]
    append text [pin fast 0]
    append text "\n[circuit vdd vdd]"
    append text ".control\nset num_threads=1\n"
    set shares {}
    foreach unit {0 1 2 3} {
        foreach side {p n} {
            lappend shares "vm(xbank.inner_$side$unit)"
        }
    }
    for {set code 0} {$code < 16} {incr code} {
        foreach level [bits $code] bit {0 1 2 3} {
            append text "alter vb$bit dc = [bench::volts $level]\n"
        }
        append text "ac lin 1 $frequency $frequency\n"
        set names {}
        foreach share $shares index {0 1 2 3 4 5 6 7} {
            append text "let share$index = $share\n"
            lappend names "\$&share$index"
        }
        append text "echo \"$code $names\" >> @data@\n"
    }
    append text ".endc\n.end\n"
    return $text
}

# differential capacitance of the tank at its frequency, and its slope against
# each bias node, at codes 0 and 15
proc bias::capacitance_deck {levels} {
    variable tank_frequency
    variable step
    variable nodes
    variable codes
    set frequency [bench::volts $tank_frequency]
    set text [bench::deck_head "tank capacitance against the biases" {} "" sparse]
    append text "vdd vdd 0 [bench::volts $bench::vdd]\nvss vss 0 0\n"
    append text "vp tank_p vdd dc 0 ac 0.5\nvn tank_n vdd dc 0 ac 0.5 180\n"
    append text "ven en 0 [bench::volts $bench::vdd]\n"
    foreach bit {0 1 2 3} {
        append text "vb$bit b$bit 0 0\n"
    }
    foreach node $nodes {
        append text "vnode_$node $node 0 [bench::volts [dict get $levels $node]]\n"
    }
    append text "\nxbank tank_p tank_n b0 b1 b2 b3 vsw vss band_bank\n"
    append text "xvaractor tank_p tank_n vctrl vvar_a vvar_b vvar_c vss vco_varactor\n"
    append text "xcore tank_p tank_n vtg en vdd vss vco_core\n"
    append text "xbuffer tank_p tank_n clk_p clk_n vtg vdd vss cml_buffer\n"
    append text "cload_p clk_p vss 150f\ncload_n clk_n vss 150f\n"
    # tank wiring of the oscillator and its top level
    append text "cw_tank_p tank_p vss 50f\ncw_tank_n tank_n vss 50f\n\n"

    set measure "ac lin 1 $frequency $frequency\n"
    set omega "(2 * pi * $frequency)"
    # every ac run opens a plot of its own, ac1 first, so the run above the
    # level is read back by its plot's name
    append text ".control\nset num_threads=1\n"
    set plot 0
    foreach code $codes {
        foreach level [bits $code] bit {0 1 2 3} {
            append text "alter vb$bit dc = [bench::volts $level]\n"
        }
        append text $measure
        incr plot
        append text "let cap_base = imag(-i(vp)) / $omega\n"
        append text "echo \"$code 0 \$&cap_base\" >> @data@\n"
        foreach node $nodes index {1 2 3 4 5 6} {
            set level [dict get $levels $node]
            append text "alter vnode_$node dc = [bench::volts [expr {$level + $step}]]\n$measure"
            incr plot
            append text "let cap_above = imag(-i(vp)) / $omega\n"
            append text "alter vnode_$node dc = [bench::volts [expr {$level - $step}]]\n$measure"
            incr plot
            append text "let cap_below = imag(-i(vp)) / $omega\n"
            append text "alter vnode_$node dc = [bench::volts $level]\n"
            append text "let sensitivity = (ac[expr {$plot - 1}].cap_above - cap_below) / [bench::volts [expr {2 * $step}]]\n"
            append text "echo \"$code $index \$&sensitivity\" >> @data@\n"
        }
    }
    append text ".endc\n.end\n"
    return $text
}

proc bias::main {} {
    variable reference_period
    variable enable_at
    variable nodes
    variable codes
    cd $bench::work

    if {[catch {controller_timing [file join $bench::root rtl tinmere_ctrl.sv]} timing]} {
        bench::fail $timing
    }
    lassign $timing fast_cycles window_cycles
    if {[catch {coil_inductance [file join $bench::root spice coil.spice]} inductance]} {
        bench::fail $inductance
    }
    set opening [expr {$enable_at + $window_cycles * $reference_period}]
    set stop [expr {$opening + 20e-9}]
    bench::note [format "fast for %d cycles, first count window %.3f us after enable" \
        $fast_cycles [expr {$window_cycles * $reference_period * 1e6}]]

    # settling at both ends of the bank
    set runs {}
    foreach code $codes {
        set levels_file [file join $bench::work settle_$code.levels]
        file delete -force $levels_file
        lappend runs settle_$code [settle_deck $code $levels_file $fast_cycles $stop] $stop
    }
    set tables [bench::simulate_all $runs [expr {1 + [llength $nodes]}]]

    # departure of each node at the window's opening
    set settled {}
    set departures {}
    foreach code $codes table $tables {
        if {[catch {read_levels [file join $bench::work settle_$code.levels] $nodes} levels]} {
            bench::fail $levels
        }
        dict set settled $code $levels
        set moved {}
        foreach node $nodes column [lrange $table 1 end] {
            if {[catch {value_at [lindex $table 0] $column $opening} value]} {
                bench::fail "$node at code $code: $value"
            }
            lappend moved [expr {$value - [dict get $levels $node]}]
        }
        dict set departures $code $moved
    }

    # ripple at every code and the tank's sensitivities, side by side
    set tank_levels [dict get $settled 0]
    set runs [list ripple [ripple_deck] 15 9 capacitance [capacitance_deck $tank_levels] [lindex $codes end] 3]
    lassign [bench::simulate_all $runs] ripple capacitance

    # band error at each end of the bank; the sensitivities are taken at
    # code 0's settled levels, which differ from code 15's by microvolts
    set band_error 0.0
    foreach code $codes {
        set base ""
        set slopes {}
        foreach row_code [lindex $capacitance 0] index [lindex $capacitance 1] value [lindex $capacitance 2] {
            if {$row_code != $code} continue
            if {$index == 0} {
                set base $value
            } else {
                lappend slopes $value
            }
        }
        if {$base eq "" || [llength $slopes] != [llength $nodes]} {
            bench::fail "capacitance run holds [llength $slopes] sensitivities at code $code"
        }
        set moved [dict get $departures $code]
        if {[catch {frequency_errors $base $inductance $slopes $moved} shifts]} {
            bench::fail $shifts
        }
        set parts {}
        foreach node $nodes departure $moved shift $shifts {
            lappend parts [format "%s %.2f mV %.3f MHz" $node [expr {$departure * 1e3}] [expr {$shift / 1e6}]]
        }
        bench::note "code $code at the window: [join $parts {, }]"
        set code_error [band_error $base $inductance $slopes $moved]
        set band_error [expr {max($band_error, $code_error)}]
        bench::note [format "code %d tank %.4f pF, settled vsw %.4f V" $code [expr {$base * 1e12}] \
            [dict get $settled $code vsw]]
    }

    # The bench finds no locked code of its own, so the worst over every
    # code stands in for code 0 and the locked code, which is stricter.
    set rows {}
    set count [llength [lindex $ripple 0]]
    for {set index 0} {$index < $count} {incr index} {
        set row {}
        foreach column $ripple {
            lappend row [lindex $column $index]
        }
        lset row 0 [expr {int([lindex $row 0])}]
        lappend rows $row
    }
    if {[catch {worst_off_ripple $rows} result]} {
        bench::fail $result
    }
    lassign $result worst worst_code
    set first [lsearch -integer -index 0 $rows 0]
    bench::note [format "off nodes carry %.2f%% of the ripple at code 0 and %.2f%% at code %d, the largest" \
        [expr {[off_ripple [lindex $rows $first]] * 100}] [expr {$worst * 100}] $worst_code]

    puts [format "band_error_mhz = %.3f" [expr {$band_error / 1e6}]]
    puts [format "off_ripple_pct = %.2f" [expr {$worst * 100}]]
}

bias::main
bench::time_note
