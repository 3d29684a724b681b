# Draws doc/tuning_tt.png and doc/lock_tt.png with gnuplot from the tt run folders of
# benches vco and loop, left by `signoff run` (make test) or by `signoff sim ... --corner tt`.
# An argument names another folder that holds vco/tt and loop/tt.
source [file join [file dirname [info script]] .. benches lib measure.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set runs [file join $root build signoff]
if {$argc > 0} {
    set folders [list [file normalize [lindex $argv 0]]]
} else {
    set folders [list [file join $runs tinmere spec] [file join $runs tinmere.sim.vco spec] [file join $runs tinmere.sim.loop spec]]
}
proc find {folders tail} {
    foreach folder $folders {
        if {[file exists [file join $folder {*}$tail]]} {
            return [file join $folder {*}$tail]
        }
    }
    return [file join [lindex $folders 0] {*}$tail]
}
set points [find $folders {vco tt vco_points.txt}]
set transient [find $folders {loop tt lock_transient.txt}]
set scratch [file join $root build plots]
file mkdir $scratch

proc need {path command} {
    if {![file exists $path]} {
        puts stderr "plots: no $path; run `$command` first"
        exit 1
    }
}
need $points "make test or signoff sim signoff/tinmere.toml vco --corner tt"
need $transient "make test or signoff sim signoff/tinmere.toml loop --corner tt"
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plots: gnuplot is missing (apt-get install gnuplot-nox)"
    exit 1
}

# band ends, one line a band
lassign [measure::read_table $points 6] codes levels starts windows stops frequencies
set bands [open [file join $scratch bands.txt] w]
for {set code 0} {$code < 16} {incr code} {
    set ends {}
    foreach point $codes level $levels frequency $frequencies {
        if {$point == $code} {
            lappend ends [list $level [expr {$frequency / 1e9}]]
        }
    }
    foreach end [lsort -real -index 0 $ends] {
        puts $bands [join [concat $code $end]]
    }
    puts $bands "\n"
}
close $bands

lassign [measure::read_table $transient 3] times offsets controls
set lock [open [file join $scratch lock.txt] w]
foreach time $times offset $offsets control $controls {
    puts $lock "[expr {$time * 1e9}] [expr {$offset * 1e12}] $control"
}
close $lock

set script [open [file join $scratch plots.gp] w]
puts $script "set terminal pngcairo size 720,480 font ',10'
set output '[file join $root doc tuning_tt.png]'
set title 'Band ends at tt, bench vco (schematic), joined by straight lines'
set xlabel 'vctrl (V)'
set ylabel 'frequency (GHz)'
set key off
set grid
set object 1 rect from graph 0, first 3.9 to graph 1, first 4.1 fc rgb '#dddddd' fs solid 0.5 behind
plot '[file join $scratch bands.txt]' using 2:3 with linespoints lw 1.5 pt 7 ps 0.6
set output '[file join $root doc lock_tt.png]'
set title 'Transistor loop at tt from a 300 ps preset error, bench loop (schematic)'
set xlabel 'time (ns)'
set ylabel 'fb minus ref edge (ps)'
set y2label 'vctrl, cycle mean (V)'
set y2tics
set ytics nomirror
set key top right
unset object 1
plot '[file join $scratch lock.txt]' using 1:2 with lines lw 1.5 title 'edge offset', \\
     '' using 1:3 axes x1y2 with lines lw 1.5 title 'vctrl'"
close $script
exec gnuplot [file join $scratch plots.gp]
puts "plots: wrote doc/tuning_tt.png and doc/lock_tt.png"
