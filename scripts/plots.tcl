# Draws doc/tuning_tt.png, doc/lock_tt.png and doc/phase_noise_tt.png with gnuplot from the
# tt run folders of benches vco, loop and model, left by `signoff run` (make test) or by
# `signoff sim ... --corner tt`. An argument names another folder that holds vco/tt, loop/tt
# and model/tt. A plot whose run is missing is left as it is, and the script then exits 1.
source [file join [file dirname [info script]] .. benches lib measure.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set runs [file join $root build signoff]
if {$argc > 0} {
    set folders [list [file normalize [lindex $argv 0]]]
} else {
    set folders [list [file join $runs tinmere spec] [file join $runs tinmere.sim.vco spec] \
        [file join $runs tinmere.sim.loop spec] [file join $runs tinmere.sim.model spec]]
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
set noise [find $folders {model tt noise phase_noise.txt}]
set scratch [file join $root build plots]
file mkdir $scratch

if {[auto_execok gnuplot] eq ""} {
    puts stderr "plots: gnuplot is missing (apt-get install gnuplot-nox)"
    exit 1
}

proc table {path columns} {
    if {[catch {measure::read_table $path $columns} result]} {
        puts stderr "plots: $result"
        exit 1
    }
    return $result
}

set drawn {}
set missing {}
set script [open [file join $scratch plots.gp] w]
puts $script "set terminal pngcairo size 720,480 font ',10'"

# band ends, one line a band
if {[file exists $points]} {
    lassign [table $points 6] codes levels starts windows stops frequencies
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
    puts $script "reset
set terminal pngcairo size 720,480 font ',10'
set output '[file join $root doc tuning_tt.png]'
set title 'Band ends at tt, bench vco (schematic), joined by straight lines'
set xlabel 'vctrl (V)'
set ylabel 'frequency (GHz)'
set key off
set grid
set object 1 rect from graph 0, first 3.9 to graph 1, first 4.1 fc rgb '#dddddd' fs solid 0.5 behind
plot '[file join $scratch bands.txt]' using 2:3 with linespoints lw 1.5 pt 7 ps 0.6"
    lappend drawn doc/tuning_tt.png
} else {
    lappend missing $points "signoff sim signoff/tinmere.toml vco --corner tt" doc/tuning_tt.png
}

# lock transient
if {[file exists $transient]} {
    lassign [table $transient 3] times offsets controls
    set lock [open [file join $scratch lock.txt] w]
    foreach time $times offset $offsets control $controls {
        puts $lock "[expr {$time * 1e9}] [expr {$offset * 1e12}] $control"
    }
    close $lock
    puts $script "reset
set terminal pngcairo size 720,480 font ',10'
set output '[file join $root doc lock_tt.png]'
set title 'Transistor loop at tt released near lock 200 ps off, reference 300 ps late 8 cycles later, bench loop (schematic)'
set xlabel 'time (ns)'
set ylabel 'fb minus ref edge (ps)'
set y2label 'vctrl, cycle mean (V)'
set y2tics
set ytics nomirror
set grid
set key top right
plot '[file join $scratch lock.txt]' using 1:2 with lines lw 1.5 title 'edge offset', \\
     '' using 1:3 axes x1y2 with lines lw 1.5 title 'vctrl'"
    lappend drawn doc/lock_tt.png
} else {
    lappend missing $transient "signoff sim signoff/tinmere.toml loop --corner tt" doc/lock_tt.png
}

# phase noise by source against offset
if {[file exists $noise]} {
    set columns [table $noise 8]
    set spectrum [open [file join $scratch phase_noise.txt] w]
    for {set index 0} {$index < [llength [lindex $columns 0]]} {incr index} {
        puts $spectrum [join [lmap column $columns {lindex $column $index}]]
    }
    close $spectrum
    puts $script "reset
set terminal pngcairo size 720,480 font ',10'
set output '[file join $root doc phase_noise_tt.png]'
set title 'Phase noise by source at tt, bench model (schematic, estimate)'
set xlabel 'offset (Hz)'
set ylabel 'phase noise at 4 GHz (dBc/Hz)'
set logscale x
set format x '10^{%L}'
set grid
set key top right
plot '[file join $scratch phase_noise.txt]' using 1:2 with lines lw 1.5 dt 2 lc rgb 'gray40' title 'free oscillator', \\
     '' using 1:3 with lines lw 1.5 title 'oscillator', \\
     '' using 1:4 with lines lw 1.5 title 'charge pump', \\
     '' using 1:5 with lines lw 1.5 title 'loop filter', \\
     '' using 1:6 with lines lw 1.5 title 'reference (assumed)', \\
     '' using 1:7 with lines lw 1.5 title 'divider and PFD (assumed)', \\
     '' using 1:8 with lines lw 2.5 lc rgb 'black' title 'total'"
    lappend drawn doc/phase_noise_tt.png
} else {
    lappend missing $noise "signoff sim signoff/tinmere.toml model --corner tt" doc/phase_noise_tt.png
}
close $script

if {[llength $drawn] > 0} {
    exec gnuplot [file join $scratch plots.gp]
    puts "plots: wrote [join $drawn {, }]"
}
foreach {path command plot} $missing {
    puts stderr "plots: no $path, so $plot is left as it is; run `make test` or `$command` first"
}
exit [expr {[llength $missing] > 0}]
