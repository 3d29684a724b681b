source [file join [file dirname [info script]] lib measure.tcl]

proc fail {message} {
    puts stderr "paths_post: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}

# the deck steps vdd at 27 ns, and the edges settle within one reference period
set period 8e-9
set tank_period 250e-12
set low {10e-9 27e-9}
set high {31e-9 41e-9}
set spread 0.05e-12

if {[catch {measure::read_table [file join $env(SIGNOFF_DIR) paths_edges.txt] 4} table]} {
    fail $table
}
lassign $table times supply feedback reference
if {[lindex $times end] < [lindex $high 1]} {
    fail "the run stops at [lindex $times end] s, before the end of its last window"
}

foreach path {fb ref} wave [list $feedback $reference] {
    set edges($path) [measure::crossings $times $wave 0 rise]
    if {[llength $edges($path)] < 5} {
        fail "the $path input of the phase detector has [llength $edges($path)] rising edges"
    }
    # a wrong count moves an edge by a tank period against the fixed drive
    set wrong [measure::off_period [lrange $edges($path) 1 end] $period [expr {$tank_period / 4}]]
    if {$wrong > 0} {
        fail "$wrong $path periods differ from 32 tank periods"
    }
    if {[catch {measure::step_sensitivity $edges($path) $period $times $supply $low $high $spread} sensitivity($path)]} {
        fail "$path path: $sensitivity($path)"
    }
}

# how far the edges lie apart, as the phase detector sees them
foreach path {fb ref} {
    set mean($path) [measure::mean [measure::grid_offsets [measure::after $edges($path) [lindex $low 0]] $period]]
}
set offset [expr {$mean(fb) - $mean(ref)}]
set offset [expr {$offset - $period * round($offset / $period)}]
puts [format "paths_post: feedback edge %.1f ps after the reference edge at the phase detector" [expr {$offset * 1e12}]]

# s/V to ps/mV
puts [format "fb_ps_per_mv = %.5f" [expr {$sensitivity(fb) * 1e9}]]
puts [format "ref_ps_per_mv = %.5f" [expr {$sensitivity(ref) * 1e9}]]
puts [format "fb_minus_ref_ps_per_mv = %.5f" [expr {($sensitivity(fb) - $sensitivity(ref)) * 1e9}]]
