package require tcltest 2

set here [file dirname [file normalize [info script]]]
set scratch [file join [pwd] build tests]
file delete -force $scratch
file mkdir $scratch
set report [file join $scratch report.txt]
tcltest::configure -testdir $here -tmpdir $scratch -file *.test -singleproc 1 -verbose e -outfile $report

# the last call of the hook carries the totals of every file
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
tcltest::runAllTests
close [tcltest::outputChannel]

# a test file that stops while loading counts as a failure
set handle [open $report r]
set text [read $handle]
close $handle
puts -nonewline $text
set broken [regexp -all -line {^Test file error} $text]
puts "measurement tests: $passed passed, [expr {$failed + $broken}] failed"
exit [expr {$failed > 0 || $broken > 0 || $passed == 0}]
