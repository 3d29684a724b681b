package require tcltest 2

set here [file dirname [file normalize [info script]]]
set scratch [file join [pwd] build tests]
file delete -force $scratch
file mkdir $scratch
tcltest::configure -testdir $here -tmpdir $scratch -file *.test -singleproc 1 -verbose e

# the last call of the hook carries the totals of every file
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::passed $numTests(Passed)
    set ::failed $numTests(Failed)
}
tcltest::runAllTests
puts "measurement tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
