source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib pump_supply.tcl]

proc fail {message} {
    puts stderr "pfdcp_post: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)
set step 80e-12

# one results file of the deck
proc rows {name ncols} {
    global folder
    if {[catch {measure::read_table [file join $folder $name] $ncols} columns]} {
        fail $columns
    }
    return $columns
}

proc pick {ends keys values end key} {
    set found {}
    foreach e $ends k $keys v $values {
        if {$e == $end && $k == $key} {
            lappend found $v
        }
    }
    if {[llength $found] != 1} {
        fail "expected one row for end $end and $key, found [llength $found]"
    }
    return [lindex $found 0]
}

# a mismatch sample has no window or enable runs
lassign [rows mismatch.dat 1] switch
if {[llength $switch] != 1 || [lindex $switch 0] ni {0 1}} {
    fail "mismatch.dat holds '$switch', not the kit's mismatch switch"
}
set sample [lindex $switch 0]

lassign [rows charge.dat 4] charge_end charge_level charge_shift charge
lassign [rows current.dat 4] current_end current_level current_sign current
lassign [rows aligned.dat 3] aligned_end overlap nominal
if {[llength $charge] != 6 || [llength $current] != 4 || [llength $overlap] != 2} {
    fail "short results: [llength $charge] charges, [llength $current] currents, [llength $overlap] overlaps"
}
if {!$sample} {
    lassign [rows window.dat 5] window_sign window_offset window_level window_up window_dn
    lassign [rows enable.dat 2] enable_shift enable_rise
    lassign [rows cycles.dat 3] cycle_shift cycle_start cycle_charge
    if {[llength $window_level] != 24 || [llength $enable_rise] != 2 || [llength $cycle_charge] != 26} {
        fail "short results: [llength $window_level] window runs, [llength $enable_rise] enable runs,\
            [llength $cycle_charge] enable cycles"
    }
}

# zero of the net charge against the fb offset
proc zero_offset {end} {
    global charge_end charge_shift charge step
    set offsets {}
    set charges {}
    foreach shift {-1 0 1} {
        lappend offsets [expr {$shift * $step}]
        lappend charges [pick $charge_end $charge_shift $charge $end $shift]
    }
    lassign $charges q0 q1 q2
    if {$q1 <= $q0 || $q2 <= $q1} {
        fail "charge does not rise with the fb delay at end $end: $q0 $q1 $q2"
    }
    if {[catch {measure::zero_crossing $offsets $charges} zero]} {
        fail "end $end: $zero"
    }
    return $zero
}

# vctrl must sit at the ends of the control range, 0.4 V from each rail
if {![info exists env(SIGNOFF_VDD)]} {
    fail "SIGNOFF_VDD is not set"
}
foreach end $charge_end level $charge_level {
    set expected [expr {$end == 0 ? 0.4 : $env(SIGNOFF_VDD) - 0.4}]
    if {abs($level - $expected) > 1e-3} {
        fail "vctrl at end $end is $level V, expected $expected V"
    }
}

set results {}
foreach end {0 1} name {low high} {
    set spe [expr {[zero_offset $end] * 1e12}]
    set up [pick $current_end $current_sign $current $end 1]
    set down [expr {-[pick $current_end $current_sign $current $end -1]}]
    if {$up <= 0 || $down <= 0} {
        fail "pump current has the wrong sign at end $end: up $up, dn $down"
    }
    set mismatch [expr {200.0 * ($up - $down) / ($up + $down)}]
    set both [pick $aligned_end [lrepeat 2 0] $overlap $end 0]
    set target [pick $aligned_end [lrepeat 2 0] $nominal $end 0]
    if {$target <= 0} {
        fail "no nominal current at end $end"
    }
    lappend results $spe
    dict set figures spe_${name}_ps $spe
    dict set figures icp_up_${name}_ua [expr {$up * 1e6}]
    dict set figures icp_dn_${name}_ua [expr {$down * 1e6}]
    dict set figures icp_mismatch_${name}_pct $mismatch
    dict set figures icp_error_${name}_pct [expr {50.0 * ($up + $down) / $target - 100.0}]
    dict set figures overlap_${name}_ps [expr {$both * 1e12}]
}
dict set figures spe_ps [measure::worst $results]

# supply term at mid-range over the mean of the currents at both ends
set pump_current 0.0
foreach name {icp_up_low_ua icp_dn_low_ua icp_up_high_ua icp_dn_high_ua} {
    set pump_current [expr {$pump_current + 0.25e-6 * [dict get $figures $name]}]
}
if {[catch {pump_supply::from_tables $folder "" $pump_current} phase]} {
    fail $phase
}
dict set figures pump_supply_ps [expr {$phase * 1e12}]

if {$sample} {
    dict for {name value} $figures {
        puts [format "%s = %.4g" $name $value]
    }
    exit 0
}

# pump enabled 12 ns in, fb late (up) and then early (dn); the charge must
# settle to the sign of its side
set delays {}
foreach shift {5 -5} sign {1 -1} {
    set rise [pick $enable_shift [lrepeat 2 0] $enable_rise $shift 0]
    if {$rise < 12e-9 || $rise > 13e-9} {
        fail "pump_en crossed mid-rail at $rise s, expected just after 12 ns"
    }
    set starts {}
    set charges {}
    foreach side $cycle_shift start $cycle_start value $cycle_charge {
        if {$side == $shift} {
            lappend starts $start
            lappend charges $value
        }
    }
    if {$sign * [lindex $charges end] <= 0} {
        fail "net charge [lindex $charges end] C has the wrong sign with fb shifted $shift steps"
    }
    if {[catch {measure::enable_time $rise $starts $charges 0.03} delay]} {
        fail "enable with fb shifted $shift steps: $delay"
    }
    lappend delays $delay
}
dict set figures enable_ns [expr {[measure::worst $delays] * 1e9}]

dict for {name value} $figures {
    puts [format "%s = %.4g" $name $value]
}

# window output: the first two runs of each side sit at 1 and 3 ns, the rest bisect the flip
foreach side {1 -1} {
    set widths {}
    set flags {}
    set fixed {}
    foreach sign $window_sign offset $window_offset level $window_level up $window_up dn $window_dn {
        if {$sign != $side} continue
        set width [expr {$side == 1 ? $up : $dn}]
        if {$width <= 0 || $width > 6e-9} {
            fail "pulse width $width s at offset $offset s on side $side"
        }
        if {[catch {measure::logic_level $level $env(SIGNOFF_VDD)} flag]} {
            fail "window flag at offset $offset s on side $side: $flag"
        }
        lappend widths $width
        lappend flags $flag
        lappend fixed [list $offset $flag]
    }
    lassign [lrange $fixed 0 1] inside outside
    if {abs([lindex $inside 0] - 1e-9) > 1e-15 || abs([lindex $outside 0] - 3e-9) > 1e-15} {
        fail "the first window runs on side $side are not at 1 and 3 ns"
    }
    if {[catch {measure::flip_width $widths $flags 10e-12} window]} {
        fail "side $side: $window"
    }
    puts [format "wide_inside = %d" [lindex $inside 1]]
    puts [format "wide_outside = %d" [lindex $outside 1]]
    puts [format "window_ns = %.4g" [expr {$window * 1e9}]]
}
