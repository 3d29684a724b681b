source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib transistor_loop.tcl]

bench::setup loop
loop::report [loop::run]
