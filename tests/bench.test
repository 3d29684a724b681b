package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [info script]] .. benches lib measure.tcl]
source [file join [file dirname [info script]] .. benches lib bench.tcl]

# bands 55 MHz apart, code 0 highest, 125 MHz/V about vmid 0.9 V
proc grid {top band vctrl} {
    return [expr {$top - 55e6 * $band + 125e6 * ($vctrl - 0.9)}]
}

proc write_netlist {name text} {
    return [makeFile $text $name]
}

test search_band-middle {a target between bands picks the nearer band at vmid} -body {
    # band 7 runs at 4.015 GHz and band 8 at 3.96 GHz at vmid
    bench::search_band {grid 4.400e9} 0.9 4.0e9
} -result 7

test search_band-other-side {the nearer band wins when it lies below the target} -body {
    # band 7 at 4.035 GHz, band 8 at 3.98 GHz
    bench::search_band {grid 4.420e9} 0.9 4.0e9
} -result 8

test search_band-top {a target above every band ends at code 0} -body {
    bench::search_band {grid 3.5e9} 0.9 4.0e9
} -result 0

test search_band-bottom {a target below every band ends at code 15} -body {
    bench::search_band {grid 5.5e9} 0.9 4.0e9
} -result 15

test tune-linear {a linear band tunes to the target in one secant step} -body {
    lassign [bench::tune {grid 4.400e9} 7 0.9 0.15 4.0e9 1e3 0.4 1.4 3] vctrl slope
    list [format %.4f $vctrl] [format %.1f [expr {$slope / 1e6}]]
} -result {0.7800 125.0}

test tune-range {a target outside the control range fails} -body {
    bench::tune {grid 4.400e9} 2 0.9 0.15 4.0e9 1e3 0.4 1.4 3
} -returnCodes error -match glob -result {*outside 0.40 to 1.40 V*}

test tune-flat {a band that does not tune fails} -body {
    bench::tune {apply {{band vctrl} {return 4.1e9}}} 7 0.9 0.15 4.0e9 1e3 0.4 1.4 3
} -returnCodes error -match glob -result {*does not tune*}

test filter_nodes-far-ends {vctrl and the far end of each resistor on it, in either order} -body {
    set path [write_netlist filter.spice ".subckt other vctrl x\nXR1 vctrl y vdd sky130_fd_pr__res_high_po W=1 L=2\n.ends\n.subckt loop_filter vctrl preset vmid vdd vss\nXRzero c1_top vctrl vdd sky130_fd_pr__res_high_po W=1 L=13.15\nXRtwo vctrl\n+ mid vdd sky130_fd_pr__res_high_po W=1 L=2\nXC1 c1_top vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30\n.ends\n"]
    bench::filter_nodes $path
} -result {vctrl c1_top mid}

test filter_nodes-missing {a netlist without loop_filter fails} -body {
    bench::filter_nodes [write_netlist other.spice ".subckt other a b\n.ends\n"]
} -returnCodes error -match glob -result {*no loop_filter*}

test filter_nodes-no-resistor {a loop_filter without a resistor on vctrl fails} -body {
    bench::filter_nodes [write_netlist bare.spice ".subckt loop_filter vctrl preset vmid vdd vss\nXC2 vctrl vdd sky130_fd_pr__cap_mim_m3_1 W=27 L=27\n.ends\n"]
} -returnCodes error -match glob -result {*no resistor on vctrl*}

test filter_nodes-no-file {a missing netlist fails} -body {
    bench::filter_nodes [file join [tcltest::temporaryDirectory] absent.spice]
} -returnCodes error -match glob -result {*cannot read*}

test pins-band {band 5 drives b0 and b2 high through 1 kohm, and the reset rises at its release} -body {
    set text [bench::pins 5 5e-9 70e-12 {}]
    list [regexp {vb0 b0_drive 0 \{vdd\}} $text] [regexp {vb1 b1_drive 0 0\n} $text] [regexp {vb2 b2_drive 0 \{vdd\}} $text] \
        [regexp {rb3 b3_drive b3 1k} $text] [regexp {pwl\(0 0 5e-09 0 5.07e-09 \{vdd\}\)} $text]
} -result {1 1 1 1 1}

test pins-settings {extra pins follow the band pins} -body {
    set text [bench::pins 0 5e-9 70e-12 {pump_en 0}]
    regexp {vpump_en pump_en_drive 0 0\nrpump_en pump_en_drive pump_en 1k} $text
} -result 1

cleanupTests
