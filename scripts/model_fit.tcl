# Writes tests/cases/model_tt.fit from the fit that bench model leaves in its tt
# run folder (fit.txt). Without arguments it runs that bench here, on a clean
# tree, and names HEAD; with a folder and a commit it copies a run made elsewhere.
set root [file normalize [file join [file dirname [info script]] ..]]
set target [file join $root tests cases model_tt.fit]
cd $root

if {$argc == 0} {
    if {[exec git status --porcelain --untracked-files=no] ne ""} {
        puts stderr "model_fit: the tree has uncommitted changes, so the fit would name the wrong commit"
        exit 1
    }
    set commit [exec git rev-parse --short HEAD]
    if {[catch {exec signoff sim signoff/tinmere.toml model --corner tt >@ stdout 2>@ stderr}]} {
        puts stderr "model_fit: bench model failed at tt"
        exit 1
    }
    set folder [file join $root build signoff tinmere.sim.model spec model tt]
} elseif {$argc == 2} {
    lassign $argv folder commit
} else {
    puts stderr "usage: tclsh scripts/model_fit.tcl ?RUN_FOLDER COMMIT?"
    exit 1
}

set source [file join $folder fit.txt]
if {[catch {open $source r} handle]} {
    puts stderr "model_fit: no $source"
    exit 1
}
set text [read $handle]
close $handle

set output [open $target w]
puts $output "# Loop model parameters fitted by bench model at tt on commit $commit"
puts $output "# (signoff sim signoff/tinmere.toml model --corner tt), written by"
puts $output "# scripts/model_fit.tcl. Bench logic runs its model cases on these fixed values."
puts -nonewline $output $text
close $output
puts "model_fit: wrote $target from $source"
