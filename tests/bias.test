package require tcltest 2
namespace import tcltest::*

source [file join [file dirname [info script]] .. benches lib measure.tcl]
source [file join [file dirname [info script]] .. benches lib bias.tcl]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

test spice_number-suffixes {scale suffixes of SPICE numbers} -body {
    list [near [bias::spice_number 0.6n] 6e-10 1e-20] [near [bias::spice_number 20u] 2e-5 1e-15] \
        [near [bias::spice_number 4MEG] 4e6 1e-6] [near [bias::spice_number 1.5e-12] 1.5e-12 1e-24]
} -result {1 1 1 1}

test spice_number-garbled {a garbled number fails} -body {
    bias::spice_number 0.6nh
} -returnCodes error -match glob -result {*not a SPICE number*}

test controller_timing-known {fast phase and first window from the localparams} -body {
    set path [makeFile {
    localparam int BIAS_FAST_CYCLES = 63;
    localparam int BIAS_WAIT_CYCLES = 188;
    localparam int SETTLE_CYCLES = 16;
    } ctrl_known.sv]
    bias::controller_timing $path
} -result {63 266}

test controller_timing-missing {a controller without its bias wait fails} -body {
    set path [makeFile {
    localparam int BIAS_FAST_CYCLES = 63;
    localparam int SETTLE_CYCLES = 16;
    } ctrl_missing.sv]
    bias::controller_timing $path
} -returnCodes error -match glob -result {*BIAS_WAIT_CYCLES*}

test controller_timing-no-file {a missing controller fails} -body {
    bias::controller_timing [file join [temporaryDirectory] no_such_ctrl.sv]
} -returnCodes error -match glob -result {*cannot read*}

test coil_inductance-known {twice the half inductance of the coil model} -body {
    set path [makeFile {.subckt coil p n ct sub
.param lhalf=0.6n rhalf={6.2831853*4e9*0.6e-9/coil_q}
l1 p p_series {lhalf}
.ends coil
} coil_known.spice]
    near [bias::coil_inductance $path] 1.2e-9 1e-20
} -result 1

test coil_inductance-missing {a coil without lhalf fails} -body {
    set path [makeFile {.subckt coil p n ct sub
l1 p p_series 0.6n
.ends coil
} coil_missing.spice]
    bias::coil_inductance $path
} -returnCodes error -match glob -result {*no lhalf*}

test read_levels-known {levels as ngspice prints them} -body {
    set path [makeFile "v(vsw) = 1.3720597861e+00\nv(vtg) = 8.7240619351e-01\n" levels_known.txt]
    set levels [bias::read_levels $path {vtg vsw}]
    list [dict get $levels vsw] [dict get $levels vtg]
} -result {1.3720597861e+00 8.7240619351e-01}

test read_levels-missing {a node without a level fails} -body {
    set path [makeFile "v(vsw) = 1.3720597861e+00\n" levels_missing.txt]
    bias::read_levels $path {vsw vtg}
} -returnCodes error -match glob -result {*no level of vtg*}

test read_levels-garbled {a level that is not a number fails} -body {
    set path [makeFile "v(vsw) = nan\n" levels_garbled.txt]
    bias::read_levels $path {vsw}
} -returnCodes error -match glob -result {*is 'nan'*}

test value_at-interpolates {a ramp read between samples} -body {
    bias::value_at {0 1e-6 2e-6} {0.0 1.0 3.0} 1.5e-6
} -result 2.0

test value_at-outside {a time after the run fails} -body {
    bias::value_at {0 1e-6 2e-6} {0.0 1.0 3.0} 2.5e-6
} -returnCodes error -match glob -result {*outside the run*}

test value_at-mismatch {unequal columns fail} -body {
    bias::value_at {0 1e-6 2e-6} {0.0 1.0} 1e-6
} -returnCodes error -match glob -result {*times against*}

# 1.2 nH and 1.3193 pF resonate at 4.000 GHz, where df/dC is 1.516 MHz/fF
test frequency_errors-known {a rising capacitance lowers the frequency by f dC / 2C} -body {
    set errors [bias::frequency_errors 1.3193e-12 1.2e-9 {1e-13 -2e-13} {0.01 0.005}]
    list [near [lindex $errors 0] -1.516e6 0.005e6] [near [lindex $errors 1] 1.516e6 0.005e6]
} -result {1 1}

test band_error-signs {departures of either sign add} -body {
    set one [bias::band_error 1.3193e-12 1.2e-9 {1e-13 -2e-13} {0.01 0.005}]
    set other [bias::band_error 1.3193e-12 1.2e-9 {1e-13 2e-13} {0.01 0.005}]
    list [near $one 3.032e6 0.01e6] [near $other 3.032e6 0.01e6]
} -result {1 1}

test band_error-bad-tank {a tank without capacitance fails} -body {
    bias::band_error 0 1.2e-9 {1e-13} {0.01}
} -returnCodes error -match glob -result {*tank of*}

test band_error-mismatch {sensitivities and departures of unequal count fail} -body {
    bias::band_error 1.3e-12 1.2e-9 {1e-13 1e-13} {0.01}
} -returnCodes error -match glob -result {*sensitivities against*}

test off_ripple-code-0 {every unit off at code 0} -body {
    bias::off_ripple {0 0.01 0.02 0.03 0.04 0.05 0.06 0.07 0.03}
} -result 0.07

test off_ripple-on-units-ignored {on units do not count, in either order} -body {
    # code 8 leaves units 0 to 2 off; unit 3 carries the largest share
    list [bias::off_ripple {8 0.01 0.02 0.03 0.04 0.05 0.06 0.30 0.30}] \
        [bias::off_ripple {8 0.06 0.05 0.04 0.03 0.02 0.01 0.30 0.30}]
} -result {0.06 0.06}

test off_ripple-code-15 {code 15 leaves no unit off} -body {
    bias::off_ripple {15 0.01 0.02 0.03 0.04 0.05 0.06 0.07 0.08}
} -result {}

test off_ripple-short-row {a row with a missing share fails} -body {
    bias::off_ripple {0 0.01 0.02 0.03}
} -returnCodes error -match glob -result {*expected 9*}

proc rows {worst_code worst} {
    set rows {}
    for {set code 0} {$code < 16} {incr code} {
        set share [expr {$code == $worst_code ? $worst : 0.02}]
        lappend rows [list $code $share $share $share $share $share $share $share $share]
    }
    return $rows
}

test worst_off_ripple-picks {the worst code wins wherever it lies} -body {
    list [bias::worst_off_ripple [rows 3 0.09]] [bias::worst_off_ripple [lreverse [rows 12 0.09]]]
} -result {{0.09 3} {0.09 12}}

test worst_off_ripple-missing-code {fifteen codes fail} -body {
    bias::worst_off_ripple [lrange [rows 3 0.09] 0 end-1]
} -returnCodes error -match glob -result {*15 codes*}

test worst_off_ripple-repeated-code {a code twice fails} -body {
    set rows [rows 3 0.09]
    lset rows 15 0 14
    bias::worst_off_ripple $rows
} -returnCodes error -match glob -result {*twice*}

cleanupTests
