source [file join [file dirname [info script]] .. benches lib measure.tcl]

if {$argc != 2} {
    puts stderr "usage: tclsh scripts/pump_supply_curve.tcl FOLDER COMMIT"
    exit 1
}
lassign $argv folder commit
set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file normalize $folder]
set corners {tt slow fast}

if {[auto_execok gnuplot] eq ""} {
    puts stderr "pump_supply_curve: gnuplot is missing (apt-get install gnuplot-nox)"
    exit 1
}

# one table a corner, from bench gain's folder of each corner's run
set rows {}
foreach corner $corners {
    set path [file join $folder $corner spec gain $corner pump_supply_curve.txt]
    if {[catch {measure::read_table $path 3} columns]} {
        puts stderr "pump_supply_curve: $columns"
        exit 1
    }
    lassign $columns levels terms currents
    if {[llength $levels] < 7} {
        puts stderr "pump_supply_curve: $path holds [llength $levels] levels, expected at least 7"
        exit 1
    }
    set data [open [file join $folder $corner.txt] w]
    foreach level $levels term $terms current $currents {
        lappend rows [format "%-5s %.4f %.4f %.4f" $corner $level $term $current]
        puts $data "$level $term"
    }
    close $data
}

set handle [open [file join $folder table.txt] w]
puts $handle "# corner vctrl_v term_ps current_ma"
puts $handle [join $rows \n]
close $handle

set plot [file join $root doc pump_supply.png]
set shown [string map [list $root/ {}] $folder]
set script [open [file join $folder plot.gp] w]
puts $script "set terminal pngcairo size 720,480 font ',10'
set output '$plot'
set title 'Detector and pump supply term, vctrl held (commit $commit, $shown)'
set xlabel 'vctrl (V)'
set ylabel 'equivalent phase, peak-to-peak (ps)'
set grid
set key top left
set arrow from graph 0, first 0.7 to graph 1, first 0.7 nohead dt 2 lc rgb 'gray40'
set label 'limit 0.7 ps' at graph 0.02, first 1.0 tc rgb 'gray40'
plot [join [lmap corner $corners {format "'%s' using 1:2 with linespoints lw 1.5 pt 7 ps 0.6 title '%s'" [file join $folder $corner.txt] $corner}] {, }]"
close $script
exec gnuplot [file join $folder plot.gp]
puts [join $rows \n]
puts "pump_supply_curve: wrote [file join $folder table.txt] and doc/pump_supply.png"
