source [file join [file dirname [info script]] lib measure.tcl]

proc fail {message} {
    puts stderr "vco_post: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set folder $env(SIGNOFF_DIR)
if {![info exists env(SIGNOFF_VDD)]} {
    fail "SIGNOFF_VDD is not set"
}
set supply $env(SIGNOFF_VDD)

# sweep points: code, vctrl, segment start, window start, segment end, tank frequency
if {[catch {measure::read_table [file join $folder vco_points.txt] 6} points]} {
    fail $points
}
lassign $points codes levels starts windows stops frequencies
if {[llength $codes] != 32} {
    fail "expected 32 sweep points, found [llength $codes]"
}

# band ends
set lows {}
set highs {}
for {set code 0} {$code < 16} {incr code} {
    set band {}
    foreach point_code $codes frequency $frequencies {
        if {$point_code == $code} {
            lappend band $frequency
        }
    }
    if {[llength $band] != 2} {
        fail "band $code has [llength $band] points, expected 2"
    }
    lappend lows [tcl::mathfunc::min {*}$band]
    lappend highs [tcl::mathfunc::max {*}$band]
}
if {[catch {measure::band_span $lows $highs} span]} {
    fail $span
}
if {[catch {measure::band_overlap $lows $highs} overlap]} {
    fail $overlap
}

# divider count: every divided period, rise to rise and fall to fall, must span 32 tank periods
# within half a period. The span is read as tank phase, interpolated between tank edges, because
# a divided edge that lands on a tank edge would make a plain edge count read 31 then 33.
if {[catch {measure::read_table [file join $folder vco_sweep.txt] 3} wave]} {
    fail $wave
}
lassign $wave times tank divided
set tank_edges [measure::crossings $times $tank 0.0 rise]
set valid_from [lindex $windows 0]
set checked {}
set bad {}
foreach direction {rise fall} {
    set previous {}
    foreach edge [measure::crossings $times $divided [expr {$supply / 2.0}] $direction] {
        if {$edge < $valid_from} {
            continue
        }
        if {$previous ne ""} {
            set begin [measure::phase_at $tank_edges $previous]
            set end [measure::phase_at $tank_edges $edge]
            if {$begin eq "" || $end eq ""} {
                set previous $edge
                continue
            }
            set count [expr {$end - $begin}]
            set point 0
            foreach start $starts stop $stops {
                if {$edge > $start && $previous < $stop} {
                    lappend checked $point
                    if {abs($count - 32) > 0.5} {
                        lappend bad $point
                    }
                }
                incr point
            }
        }
        set previous $edge
    }
}

# a point that no divided period overlaps counts as a miss
set miscounts 0
for {set point 0} {$point < 32} {incr point} {
    if {$point in $bad || $point ni $checked} {
        incr miscounts
    }
}

# kvco: band, vctrl below and above vmid, both frequencies, amplitude, tail current
if {[catch {measure::read_table [file join $folder vco_kvco.txt] 7} kvco]} {
    fail $kvco
}
lassign $kvco band below above low_frequency high_frequency amplitude tail
if {[llength $band] != 1} {
    fail "expected one kvco point, found [llength $band]"
}
set gain [expr {([lindex $high_frequency 0] - [lindex $low_frequency 0]) / ([lindex $above 0] - [lindex $below 0]) / 1e6}]

puts [format "band_floor_ghz = %.4f" [expr {[lindex $span 0] / 1e9}]]
puts [format "band_ceiling_ghz = %.4f" [expr {[lindex $span 1] / 1e9}]]
puts [format "overlap_min_pct = %.1f" $overlap]
puts "divider_miscounts = $miscounts"
puts [format "kvco_mhz_per_v = %.1f" $gain]
puts [format "kvco_band = %d" [expr {int([lindex $band 0])}]]
puts [format "vmid_frequency_ghz = %.4f" [expr {([lindex $low_frequency 0] + [lindex $high_frequency 0]) / 2e9}]]
puts [format "tank_amplitude_v = %.3f" [lindex $amplitude 0]]
puts [format "tail_current_ma = %.3f" [expr {[lindex $tail 0] * 1e3}]]
