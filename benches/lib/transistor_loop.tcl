namespace eval loop {
    variable levels {spice/coil.spice spice/vco.spice spice/divider.spice spice/tinmere.spice}

    variable target 4.0e9
    variable ref_period 8e-9
    variable division 32
    variable step 5e-12
    variable edge 70e-12
    variable release 5e-9
    # band search and gain points read from 4 to 10 ns, as bench model's
    # tuning points
    variable search_settle 4e-9
    variable search_stop 10e-9
    variable check_stop 24e-9
    variable tune_step 0.15
    variable tune_tolerance 1e6
    variable gain_step 0.05

    # lock run as the controller leaves the search: preset held and the pump off
    # until a reference edge that meets a feedback edge, where both are
    # released. Eight cycles later, once the pump's enable has settled, the
    # reference steps 300 ps late; a few hundred ps keeps the pump linear. The
    # offset undershoots by about a fifth of the step and comes back with the
    # filter zero's time constant, about 22 reference cycles at tt and 25 at
    # slow, so the run is counted long enough for that tail to fall below 1 ps.
    variable hold_cycles 2
    variable step_after 8
    variable reference_step 300e-12
    variable lock_cycles 144
    # the whole transistor run at tt is the longest run of a signoff run, and
    # its tail falls within the drift limit sooner than that of the settling
    # runs at slow, so it is counted shorter
    variable whole_cycles {tt 132}
    variable window 16
    variable settle_band 10e-12
    variable drift_window 12
    variable drift_limit 1e-12
    variable spur_cycles 48

    # the phase step's answer is the lock run less the same run without the
    # step, so the acquisition from vmid common to both cancels. The model's
    # half and fifth times fall within five cycles of the step, and it needs
    # 20 edges.
    variable step_cycles 24

    # start of the closed decks, found in each deck at its own step and supply:
    # two runs with the pump held off to free_count feedback edges, from the
    # check run's vctrl and a span above it, then two released at offsets 40 ps
    # apart for start_cycles cycles, whose net charge after the release cycle
    # gives the lock offset. Four edges and three cycles move vctrl by at most
    # 0.3 mV and the lock offset by 0.3 ps against five edges and five cycles
    variable start_span 0.02
    variable start_offsets {0.0 40e-12}
    variable free_count 4
    variable start_cycles 3
    variable start_separation 5e-12

    # bench loop's closed decks run on Sparse. Under KLU the lock run from near
    # lock at tt and the held runs at tt and fast stopped with the kit
    # varactor's cosh out of range on a time step of 6e-24 s
    variable solver sparse

    # the whole run's reference meets the feedback edge this far ahead at its
    # release, and each corner's count of reference cycles from there. At 104
    # cycles the mean of the last 12 cycles moved 0.48 ps from the 12 before at
    # tt and 0.70 ps at slow; fast, not yet measured, keeps slow's count
    variable release_error 200e-12
    variable near_cycles {tt 104 slow 104 fast 104}

    # short runs: ten cycles from lock, stepped and unstepped
    variable short_cycles 10
    variable short_step 200e-12
    variable sign_floor 0.5e-12
    variable charge_periods 8

    # ref_clk port to the phase detector's ref input, measured at the corner
    variable path_delay 0.0

    variable searched
    array set searched {}
    variable checked
    array set checked {}
}

# includes, options, supply and the die's reference current. The rippled supply
# of bench ripple feeds ibias from a mirror on the same rail.
proc loop::deck_head {title {supply ""} {solver ""}} {
    variable levels

    # with the default tolerances newton stalls on the series resistor inside the
    # kit varactor when vctrl is kicked, and the run ends with timestep too small
    set text [bench::deck_head $title $levels "method=trap abstol=1e-10 vntol=1e-5 itl4=100" $solver]
    if {$supply eq ""} {
        append text "vsupply vdd 0 {vdd}\n"
        append text "vground vss 0 0\n"
        append text "iibias vdd ibias 20u\n\n"
    } else {
        append text $supply
        append text "iref vss ibias 20u\n"
        append text "rref ibias vdd 5meg\n\n"
    }
    return $text
}

proc loop::control {stop saved vectors {step ""} {after ""}} {
    if {$step eq ""} {
        set step $loop::step
    }
    set text "\n.control\n"
    append text "set num_threads=1\n"
    append text "set wr_singlescale\n"
    append text "save $saved\n"
    append text "tran [bench::volts $step] [bench::volts $stop] 0 [bench::volts $step]\n"
    append text "wrdata @data@ $vectors\n"
    append text $after
    append text "quit\n"
    append text ".endc\n.end\n"
    return $text
}

# oscillator with bias, buffer and divider, vctrl held by a source
proc loop::oscillator_deck {band vctrl stop} {
    set vdd $bench::vdd
    set text [deck_head "tinmere oscillator, band $band"]
    append text "xoscillator vdd vss ibias vctrl vmid tank_p tank_n clk_p clk_n fb_clk b0 b1 b2 b3 en fast rst_n tinmere_oscillator\n"
    append text "cload_p clk_p vss 150f\n"
    append text "cload_n clk_n vss 150f\n"
    append text "vhold vctrl 0 [bench::volts $vctrl]\n\n"
    append text [bench::pins $band $loop::release $loop::edge {}]
    append text ".ic v(tank_p)=[bench::volts [expr {$vdd + 0.02}]] v(tank_n)=[bench::volts [expr {$vdd - 0.02}]]\n"
    append text [control $stop "v(tank_p) v(tank_n) v(fb_clk)" "v(tank_p)-v(tank_n) v(fb_clk)"]
    return $text
}

proc loop::oscillator_name {band vctrl} {
    return [format "oscillator_b%02d_%s" $band [string map {. p - m} [format %.4f $vctrl]]]
}

# tank frequency and feedback edges of an oscillator run
proc loop::oscillator_result {band vctrl table} {
    variable release
    variable search_settle
    lassign $table times tank fb
    set edges [measure::after [measure::crossings $times $tank 0 rise] $search_settle]
    if {[llength $edges] < 20} {
        bench::fail "band $band at $vctrl V gives [llength $edges] tank cycles, the oscillator did not start"
    }
    set fb_edges [measure::after [measure::crossings $times $fb [expr {$bench::vdd / 2}] rise] $release]
    return [list [measure::frequency $edges] $fb_edges]
}

proc loop::oscillator {band vctrl stop} {
    set table [bench::simulate [oscillator_name $band $vctrl] [oscillator_deck $band $vctrl $stop] $stop 3]
    return [oscillator_result $band $vctrl $table]
}

proc loop::band_frequency {band vctrl} {
    variable searched
    variable search_stop
    set key "$band,[bench::volts $vctrl]"
    if {![info exists searched($key)]} {
        set searched($key) [lindex [oscillator $band $vctrl $search_stop] 0]
        bench::note [format "band %d at %.4f V runs at %.4f GHz" $band $vctrl [expr {$searched($key) / 1e9}]]
    }
    return $searched($key)
}

# the first two points of the secant come from the search's short runs, the
# estimates from longer check runs whose feedback edges set the reference phase
proc loop::check_frequency {band vctrl} {
    variable searched
    variable checked
    variable check_stop
    set key "$band,[bench::volts $vctrl]"
    if {[info exists searched($key)]} {
        return $searched($key)
    }
    lassign [oscillator $band $vctrl $check_stop] frequency fb_edges
    set checked($key) $fb_edges
    bench::note [format "band %d at %.4f V runs at %.4f GHz (check)" $band $vctrl [expr {$frequency / 1e9}]]
    return $frequency
}

# band by successive approximation at vmid as the band search does
proc loop::find_band {} {
    variable target
    return [bench::search_band loop::band_frequency [expr {$bench::vdd / 2}] $target]
}

# vctrl for the target in a band by secant, and the feedback edges of the
# check run there
proc loop::tune_band {band} {
    variable target
    variable tune_step
    variable tune_tolerance
    variable check_stop
    variable checked
    set vdd $bench::vdd
    if {[catch {bench::tune loop::check_frequency $band [expr {$vdd / 2}] $tune_step $target $tune_tolerance 0.4 [expr {$vdd - 0.4}] 3} result]} {
        bench::fail $result
    }
    set vctrl [lindex $result 0]
    set key "$band,[bench::volts $vctrl]"
    if {![info exists checked($key)]} {
        set checked($key) [lindex [oscillator $band $vctrl $check_stop] 1]
    }
    set fb_edges $checked($key)
    if {[llength $fb_edges] < 2} {
        bench::fail "the divider gave [llength $fb_edges] edges in the check run"
    }
    return [list $vctrl $fb_edges]
}

# band, then vctrl; returns band, vctrl and the feedback edges of the check run
# there
proc loop::find_operating_point {} {
    set band [find_band]
    lassign [tune_band $band] vctrl fb_edges
    variable path_delay [reference_path_delay]
    bench::note [format "reference path delay %.1f ps" [expr {$path_delay * 1e12}]]
    return [list $band $vctrl $fb_edges]
}

# the reference path loaded by the phase detector's ref input, with the top
# level's wire loads, driven as the closed decks drive ref_clk
proc loop::reference_path_delay {} {
    variable edge
    variable ref_period
    set vdd $bench::vdd
    set stop [expr {3 * $ref_period}]
    set text [bench::deck_head "tinmere reference path delay" {spice/divider.spice} "method=trap"]
    append text "vsupply vdd 0 {vdd}\n"
    append text "vground vss 0 0\n"
    set high [expr {$ref_period / 2 - $edge}]
    append text "vref ref_source 0 pulse(0 {vdd} 2n [bench::volts $edge] [bench::volts $edge] [bench::volts $high] [bench::volts $ref_period])\n"
    append text "rref_source ref_source ref_clk 50\n"
    append text "xrefpath ref_clk ref_pfd vdd vss ref_path\n"
    append text "xpfd ref_pfd vss up upb dn dnb wide vdd vss pfd\n"
    append text [bench::window_load wide]
    append text "cwref ref_clk vss 10f\n"
    append text "cwref_pfd ref_pfd vss 15f\n"
    append text [control $stop "v(ref_clk) v(ref_pfd)" "v(ref_clk) v(ref_pfd)"]
    set table [bench::simulate reference_path $text $stop 3]
    lassign $table times port detector
    set sent [measure::crossings $times $port [expr {$vdd / 2}] rise]
    set arrived [measure::crossings $times $detector [expr {$vdd / 2}] rise]
    if {[llength $sent] < 2 || [llength $arrived] < 2} {
        bench::fail "the reference path gave [llength $arrived] edges for [llength $sent]"
    }
    return [expr {[lindex $arrived 1] - [lindex $sent 1]}]
}

# capacitors of loop_filter as instance, filter-side node and vdd-side node
proc loop::filter_capacitors {path} {
    if {[catch {open $path r} handle]} {
        error "loop: cannot read $path"
    }
    set lines [split [string map {"\n+" " "} [read $handle]] \n]
    close $handle
    set first [lsearch -regexp -nocase $lines {^\.subckt\s+loop_filter\s}]
    if {$first < 0} {
        error "loop: no loop_filter subcircuit in $path"
    }
    set capacitors {}
    foreach line [lrange $lines [expr {$first + 1}] end] {
        if {[regexp -nocase {^\.ends} $line]} break
        if {![regexp -nocase {cap_mim} $line]} continue
        lassign [regexp -all -inline {\S+} $line] name a b
        if {$b eq "vdd"} {
            lappend capacitors [string tolower $name] $a vdd
        } elseif {$a eq "vdd"} {
            lappend capacitors [string tolower $name] $b vdd
        } else {
            error "loop: filter capacitor $name returns to $a and $b, not vdd"
        }
    }
    if {[llength $capacitors] == 0} {
        error "loop: no MIM capacitor in loop_filter of $path"
    }
    return $capacitors
}

proc loop::filter_path {node} {
    return [expr {$node eq "vctrl" ? "xtop.vctrl" : "xtop.xfilter.$node"}]
}

# whole loop from the preset band with the filter free from vctrl at every node
# and pump_en low until release, or throughout when release is empty; the
# reference is the text of its source. supply is empty for the quiet rail of
# the loop bench
proc loop::closed_deck {title band vctrl reference release stop saved vectors {supply ""} {step ""} {after ""} {solver ""}} {
    set vdd $bench::vdd
    set text [deck_head $title $supply $solver]
    append text "xtop vdd vss ref_clk ibias clk_p clk_n fb_clk b0 b1 b2 b3 en fast preset pump_en trim0 trim1 rst_n wide tinmere\n"
    append text "cload_p clk_p vss 150f\n"
    append text "cload_n clk_n vss 150f\n"
    append text "[bench::window_load wide]\n"
    append text [bench::pins $band $loop::release $loop::edge [start_pins $release]]
    append text $reference

    set conditions [list "v(xtop.tank_p)=[bench::volts [expr {$vdd + 0.02}]]" "v(xtop.tank_n)=[bench::volts [expr {$vdd - 0.02}]]"]
    foreach node [bench::filter_nodes $bench::netlist] {
        lappend conditions "v([filter_path $node])=[bench::volts $vctrl]"
    }
    append text ".ic [join $conditions]\n"
    append text [control $stop $saved $vectors $step $after]
    return $text
}

proc loop::start_pins {release} {
    variable edge
    if {$release eq ""} {
        set enable 0
    } else {
        set enable "pwl(0 0 [bench::volts $release] 0 [bench::volts [expr {$release + $edge}]] {vdd})"
    }
    return [list preset 0 pump_en $enable trim0 "{vdd}" trim1 0]
}

proc loop::held_reference {} {
    return "vref ref_source 0 0\nrref_source ref_source ref_clk 50\n\n"
}

# first reference rise at the port that brings reference edge index to the
# detector a given time ahead of a feedback edge, and the release on that edge
proc loop::reference_plan {fb_edge index ahead} {
    variable edge
    variable path_delay
    variable ref_period
    set first [expr {$fb_edge - $ahead - $path_delay - $edge / 2 - $index * $ref_period}]
    if {$first < 0.5e-9} {
        error [format "loop: the reference would start at %.3f ns to meet feedback edge %d" [expr {$first * 1e9}] $index]
    }
    return [list $first [expr {$first + $index * $ref_period + $edge / 2}]]
}

# reference rising from a first time once a period, the edges from index on
# late by step; the pulse of closed_deck, written out edge by edge
proc loop::stepped_reference {first count index step} {
    variable edge
    variable ref_period
    if {$first <= 0} {
        error "loop: the reference would rise at $first s"
    }
    # times to 1 fs, because six digits would round a microsecond to 10 ps
    set points {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set rise [expr {$first + $cycle * $ref_period + ($cycle >= $index ? $step : 0.0)}]
        set fall [expr {$rise + $ref_period / 2}]
        set times [lmap time [list $rise [expr {$rise + $edge}] $fall [expr {$fall + $edge}]] {format %.15f $time}]
        lappend points [format "%s 0 %s {vdd} %s {vdd} %s 0" {*}[lmap time $times {string trimright $time 0}]]
    }
    set text "vref ref_source 0 pwl(0 0\n"
    foreach line $points {
        append text "+ $line\n"
    }
    append text "+ )\nrref_source ref_source ref_clk 50\n\n"
    return $text
}

# preset held and pump_en low until release, then both change together
proc loop::release_pins {release} {
    variable edge
    set start [bench::volts $release]
    set end [bench::volts [expr {$release + $edge}]]
    return [list preset "pwl(0 {vdd} $start {vdd} $end 0)" pump_en "pwl(0 0 $start 0 $end {vdd})" trim0 "{vdd}" trim1 0]
}

# whole loop with the filter preset to vmid, as the search leaves it
proc loop::release_deck {title band reference pins stop saved vectors} {
    set vdd $bench::vdd
    set text [deck_head $title]
    append text "xtop vdd vss ref_clk ibias clk_p clk_n fb_clk b0 b1 b2 b3 en fast preset pump_en trim0 trim1 rst_n wide tinmere\n"
    append text "cload_p clk_p vss 150f\n"
    append text "cload_n clk_n vss 150f\n"
    append text "[bench::window_load wide]\n"
    append text [bench::pins $band $loop::release $loop::edge $pins]
    append text $reference
    set conditions [list "v(xtop.tank_p)=[bench::volts [expr {$vdd + 0.02}]]" "v(xtop.tank_n)=[bench::volts [expr {$vdd - 0.02}]]"]
    foreach node [bench::filter_nodes $bench::netlist] {
        lappend conditions "v([filter_path $node])=[bench::volts [expr {$vdd / 2}]]"
    }
    append text ".ic [join $conditions]\n"
    append text [control $stop $saved $vectors]
    return $text
}

# feedback edges with the preset held throughout, from the divider's release
proc loop::preset_edges {band} {
    variable hold_cycles
    variable ref_period
    variable release
    set stop [expr {$release + ($hold_cycles + 2) * $ref_period}]
    set count [expr {$hold_cycles + 3}]
    set reference [stepped_reference 2e-9 $count $count 0.0]
    set pins {preset "{vdd}" pump_en 0 trim0 "{vdd}" trim1 0}
    set text [release_deck "tinmere closed loop held at preset, band $band" $band $reference $pins $stop "v(fb_clk)" "v(fb_clk)"]
    lassign [bench::simulate preset $text $stop 2] times fb
    set edges [measure::after [measure::crossings $times $fb [expr {$bench::vdd / 2}] rise] $release]
    if {[llength $edges] <= $hold_cycles} {
        bench::fail "the divider gave [llength $edges] edges with the preset held"
    }
    return $edges
}

# first reference rise and release time that put the release edge on the
# feedback edge at the phase detector
proc loop::release_plan {fb_edges} {
    variable hold_cycles
    variable ref_period
    variable path_delay
    variable edge
    if {[llength $fb_edges] <= $hold_cycles} {
        error "loop: [llength $fb_edges] feedback edges, the release needs [expr {$hold_cycles + 1}]"
    }
    set first [expr {[lindex $fb_edges $hold_cycles] - $path_delay - $edge / 2 - $hold_cycles * $ref_period}]
    if {$first < 0.5e-9} {
        error [format "loop: the reference would start at %.3f ns to meet feedback edge %d" [expr {$first * 1e9}] $hold_cycles]
    }
    return [list $first [expr {$first + $hold_cycles * $ref_period + $edge / 2}]]
}

# reference cycles of the lock and aligned runs, and their stop times
proc loop::release_cycles {stepped} {
    variable hold_cycles
    variable step_after
    variable step_cycles
    variable lock_cycles
    return [expr {$stepped ? $hold_cycles + $lock_cycles : $hold_cycles + $step_after + $step_cycles}]
}

proc loop::release_stop {first stepped} {
    variable ref_period
    return [expr {$first + [release_cycles $stepped] * $ref_period + $ref_period / 2}]
}

proc loop::release_vectors {} {
    set vectors "v(xtop.ref_pfd) v(fb_clk) v(xtop.vctrl) i(vsupply)"
    foreach node [lrange [bench::filter_nodes $bench::netlist] 1 end] {
        append vectors " v([filter_path $node])"
    }
    return $vectors
}

proc loop::stepped_deck {band first release stepped} {
    variable hold_cycles
    variable step_after
    variable reference_step
    set count [expr {[release_cycles $stepped] + 1}]
    set reference [stepped_reference $first $count [expr {$hold_cycles + $step_after}] [expr {$stepped ? $reference_step : 0.0}]]
    set vectors [release_vectors]
    set title [expr {$stepped ? "tinmere closed loop from preset, reference stepped, band $band" : "tinmere closed loop from preset, band $band"}]
    return [release_deck $title $band $reference [release_pins $release] [release_stop $first $stepped] $vectors $vectors]
}

# the lock and aligned runs from the start: the filter free from the start's
# vctrl, and the pump released on a reference edge release_error ahead of the
# feedback edge
proc loop::near_deck {band start stepped} {
    variable hold_cycles
    variable step_after
    variable reference_step
    variable release_error
    set count [expr {[release_cycles $stepped] + 1}]
    lassign [start_reference [dict get $start edges] $release_error $count [expr {$hold_cycles + $step_after}] \
        [expr {$stepped ? $reference_step : 0.0}]] reference release first
    set vectors [release_vectors]
    set title [expr {$stepped ? "tinmere closed loop near lock, reference stepped, band $band" : "tinmere closed loop near lock, band $band"}]
    set stop [release_stop $first $stepped]
    return [list [closed_deck $title $band [dict get $start vctrl] $reference $release $stop $vectors $vectors "" "" "" $loop::solver] \
        $stop $release]
}

# where the whole run starts: near, from the start found in its deck, or vmid,
# acquiring from the preset as the search leaves the loop
proc loop::lock_start {} {
    if {![info exists ::env(TINMERE_LOOP_START)] || $::env(TINMERE_LOOP_START) eq ""} {
        return near
    }
    if {$::env(TINMERE_LOOP_START) ni {near vmid}} {
        bench::fail "TINMERE_LOOP_START is '$::env(TINMERE_LOOP_START)', not near or vmid"
    }
    return $::env(TINMERE_LOOP_START)
}

# the step answer: offset of the stepped run less that of the aligned run,
# feedback edge by edge from the step on, written as edge time in s and offset
# difference in s; returns the file, the aligned run's feedback edge and both
# runs' offsets there
proc loop::measure_release_step {stepped aligned} {
    variable ref_period
    variable step_cycles
    variable reference_step
    set vdd $bench::vdd
    set runs {}
    foreach table [list $stepped $aligned] {
        set ref_edges [measure::crossings [lindex $table 0] [lindex $table 1] [expr {$vdd / 2}] rise]
        set fb_edges [measure::crossings [lindex $table 0] [lindex $table 2] [expr {$vdd / 2}] rise]
        if {[llength $ref_edges] < $step_cycles || [llength $fb_edges] < $step_cycles} {
            bench::fail "a step run has [llength $ref_edges] reference and [llength $fb_edges] feedback edges, expected $step_cycles"
        }
        set fb_edges [measure::after $fb_edges [expr {[lindex $ref_edges 0] - $ref_period / 2}]]
        lappend runs $ref_edges $fb_edges [measure::edge_offsets $ref_edges $fb_edges]
    }
    lassign $runs stepped_ref stepped_edges stepped_offsets aligned_ref aligned_edges aligned_offsets
    if {[catch {step_index $stepped_ref $aligned_ref $reference_step} step]} {
        bench::fail $step
    }
    set stepped_at [lindex $stepped_ref $step]
    lassign [measure::bracket $stepped_edges $stepped_at] low high
    set first [expr {abs([lindex $stepped_edges $low] - $stepped_at) <= abs([lindex $stepped_edges $high] - $stepped_at) ? $low : $high}]
    set last [expr {$first + $step_cycles - 1}]
    if {$last >= [llength $stepped_offsets] || $last >= [llength $aligned_offsets]} {
        bench::fail "the step runs end [expr {$last - min([llength $stepped_offsets], [llength $aligned_offsets]) + 1}] feedback edges short of $step_cycles after the step"
    }
    set start [expr {[lindex $stepped_offsets $first] - [lindex $aligned_offsets $first]}]
    if {abs($start + $reference_step) > 0.25 * $reference_step} {
        bench::fail [format "the stepped run starts %.1f ps from the aligned one at the step, not %.0f ps" \
            [expr {$start * 1e12}] [expr {-$reference_step * 1e12}]]
    }
    set path [file join $bench::work step_transient.txt]
    set handle [open $path w]
    for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
        if {abs([lindex $stepped_edges $index] - [lindex $aligned_edges $index]) > $ref_period / 2} {
            close $handle
            bench::fail "feedback edge $index of the stepped and aligned runs lie a half period apart"
        }
        puts $handle [format "%.6e %.6e" [lindex $stepped_edges $index] [expr {[lindex $stepped_offsets $index] - [lindex $aligned_offsets $index]}]]
    }
    close $handle
    return [dict create step_transient $path step_edge [lindex $aligned_edges $first] \
        start_error [lindex $stepped_offsets $first] aligned_error [lindex $aligned_offsets $first] \
        release_edge [lindex $aligned_ref [expr {max(0, $step - $loop::step_after)}]]]
}

# first reference edge of the stepped run that lies a step from the aligned
# run's; every edge before it must agree within a tenth of the step
proc loop::step_index {stepped aligned step} {
    set count [expr {min([llength $stepped], [llength $aligned])}]
    for {set index 0} {$index < $count} {incr index} {
        set moved [expr {[lindex $stepped $index] - [lindex $aligned $index]}]
        if {abs($moved) <= 0.1 * $step} continue
        if {abs($moved - $step) > 0.1 * $step} {
            error [format "loop: reference edge %d moved %.1f ps, not %.0f ps" $index [expr {$moved * 1e12}] [expr {$step * 1e12}]]
        }
        return $index
    }
    error "loop: the stepped run's reference never steps"
}

# vctrl and the filter's other nodes at an instant, each the mean over 2 ns
# about it to take out the varactors' ripple at twice the tank frequency;
# columns 3 and 5 on of a lock or aligned run
proc loop::filter_state {table time} {
    set times [lindex $table 0]
    set state {}
    set columns [list 3]
    for {set column 5} {$column < [llength $table]} {incr column} {
        lappend columns $column
    }
    foreach column $columns {
        if {[catch {measure::window_mean $times [lindex $table $column] [expr {$time - 1e-9}] [expr {$time + 1e-9}]} level]} {
            bench::fail $level
        }
        lappend state $level
    }
    return $state
}

proc loop::short_stop {release} {
    variable ref_period
    variable short_cycles
    return [expr {$release + $short_cycles * $ref_period + 2e-9}]
}

# short run from the start with the reference a further time ahead; saves the
# tank, the clocks and each filter capacitor's voltage, prints the
# capacitances, and returns the deck and its release
proc loop::short_deck {name band start extra capacitors} {
    variable hold_cycles
    variable short_cycles
    lassign [start_vectors $capacitors] saved vectors printed
    set after "$printed > [file join $bench::work $name.caps]\n"
    set count [expr {$hold_cycles + $short_cycles + 2}]
    lassign [start_reference [dict get $start edges] [expr {[dict get $start ahead] + $extra}] $count] reference release
    set text [closed_deck "tinmere ten cycles from lock, $name" $band [dict get $start vctrl] $reference $release \
        [short_stop $release] $saved $vectors "" "" $after $loop::solver]
    return [list $text $release]
}

# the closed deck of bench loop on its quiet rail, as the start's finder
# takes it
proc loop::plain_deck {band title vctrl reference release stop saved vectors after} {
    return [closed_deck "$title, band $band" $band $vctrl $reference $release $stop $saved $vectors "" "" $after $loop::solver]
}

proc loop::read_capacitances {path capacitors} {
    if {[catch {open $path r} handle]} {
        error "loop: no capacitances in $path"
    }
    set text [read $handle]
    close $handle
    set values {}
    foreach {capacitor node return} $capacitors {
        if {![regexp -nocase "@c\\.xtop\\.xfilter\\.$capacitor\\.c1\\\[capacitance\\\]\\s*=\\s*(\\S+)" $text -> value]
            || ![measure::finite $value] || $value <= 0} {
            error "loop: $path gives no capacitance for $capacitor"
        }
        lappend values $value
    }
    return $values
}

# filter charge, referred to vdd, averaged over whole tank periods from each
# instant. The varactors put about 15 mV peak-to-peak at twice the tank frequency
# on vctrl, and the two runs' tank phases differ, so a point sample would not do.
proc loop::filter_charge {times columns capacitances instants tank_edges periods} {
    set charge {}
    foreach time $times {
        lappend charge 0.0
    }
    foreach column $columns capacitance $capacitances {
        set summed {}
        foreach value $column total $charge {
            lappend summed [expr {$total + $capacitance * $value}]
        }
        set charge $summed
    }
    set charges {}
    foreach instant $instants {
        lassign [measure::bracket $tank_edges $instant] low high
        set first [expr {[lindex $tank_edges $low] >= $instant ? $low : $high}]
        set last [expr {$first + $periods}]
        if {$last >= [llength $tank_edges] || [lindex $tank_edges $first] < $instant} {
            error "loop: no $periods tank periods after $instant s"
        }
        lappend charges [measure::window_mean $times $charge [lindex $tank_edges $first] [lindex $tank_edges $last]]
    }
    return $charges
}

# peak-to-peak of the offsets of the feedback edges from start on, how far a
# loop moves over a judged window
proc loop::offset_range {ref_edges fb_edges start} {
    set fb_edges [measure::after $fb_edges $start]
    if {[llength $fb_edges] < 2 || [llength $ref_edges] < 2} {
        error "loop: [llength $fb_edges] feedback edges after $start s are too few for a range"
    }
    return [measure::peak_to_peak [measure::edge_offsets $ref_edges $fb_edges]]
}

# feedback edges after the divider's release in a run with the pump held off
proc loop::free_edges {table} {
    variable release
    variable hold_cycles
    variable free_count
    lassign $table times fb
    set edges [measure::after [measure::crossings $times $fb [expr {$bench::vdd / 2}] rise] $release]
    set needed [expr {max($free_count, $hold_cycles + 1)}]
    if {[llength $edges] < $needed} {
        error "loop: the divider gave [llength $edges] feedback edges with the pump held off, expected $needed"
    }
    return $edges
}

# vctrl for the target between two levels, from the period of the feedback
# edges after the first, and the feedback edges there, each interpolated
# between the two runs
proc loop::start_level {levels edge_lists} {
    variable target
    variable division
    lassign $levels low high
    if {$high <= $low} {
        error "loop: start levels $low and $high V do not rise"
    }
    set frequencies {}
    foreach edges $edge_lists {
        if {[llength $edges] < 3} {
            error "loop: [llength $edges] feedback edges are too few for a frequency"
        }
        lappend frequencies [expr {$division * [measure::frequency [lrange $edges 1 end]]}]
    }
    lassign $frequencies f_low f_high
    if {$f_high == $f_low} {
        error "loop: the oscillator does not tune between $low and $high V"
    }
    set weight [expr {($target - $f_low) / ($f_high - $f_low)}]
    if {$weight < -3 || $weight > 4} {
        error [format "loop: %.4f and %.4f GHz at %.4f and %.4f V put the target too far outside" \
            [expr {$f_low / 1e9}] [expr {$f_high / 1e9}] $low $high]
    }
    set vctrl [expr {$low + $weight * ($high - $low)}]
    set count [expr {min([llength [lindex $edge_lists 0]], [llength [lindex $edge_lists 1]])}]
    set edges {}
    foreach early [lrange [lindex $edge_lists 0] 0 $count-1] late [lrange [lindex $edge_lists 1] 0 $count-1] {
        if {abs($late - $early) > 1e-9} {
            error "loop: feedback edges of the two start runs lie [format %.0f [expr {($late - $early) * 1e12}]] ps apart"
        }
        lappend edges [expr {$early + $weight * ($late - $early)}]
    }
    return [list $vctrl $edges $frequencies]
}

# offsets at the reference edges from the release on, and the filter charge
# that each of those cycles adds, read from half a period before each edge to
# half a period after it
proc loop::released_cycles {table capacitances release count} {
    variable ref_period
    variable charge_periods
    set vdd $bench::vdd
    set times [lindex $table 0]
    set ref_edges [measure::after [measure::crossings $times [lindex $table 1] [expr {$vdd / 2}] rise] $release]
    if {[llength $ref_edges] < $count} {
        error "loop: a released run has [llength $ref_edges] reference edges after its release, expected $count"
    }
    set ref_edges [lrange $ref_edges 0 $count-1]
    set fb_edges [measure::after [measure::crossings $times [lindex $table 2] [expr {$vdd / 2}] rise] \
        [expr {[lindex $ref_edges 0] - $ref_period / 2}]]
    if {[llength $fb_edges] < $count} {
        error "loop: a released run has [llength $fb_edges] feedback edges after its release, expected $count"
    }
    set offsets [lrange [measure::edge_offsets $ref_edges $fb_edges] 0 $count-1]
    set instants [list [expr {[lindex $ref_edges 0] - $ref_period / 2}]]
    foreach reference $ref_edges {
        lappend instants [expr {$reference + $ref_period / 2}]
    }
    set tank_edges [measure::crossings $times [lindex $table 3] 0 rise]
    set levels [filter_charge $times [lrange $table 4 end] $capacitances $instants $tank_edges $charge_periods]
    set charges {}
    foreach before [lrange $levels 0 end-1] after [lrange $levels 1 end] {
        lappend charges [expr {$after - $before}]
    }
    return [list $offsets $charges]
}

# offset of zero net charge, cycle by cycle from two runs, averaged over the
# cycles after the release cycle whose offsets lie far enough apart; the
# release cycle carries the pump's enable and is left out
proc loop::zero_offset {offset_lists charge_lists} {
    variable start_separation
    lassign $offset_lists first_offsets second_offsets
    lassign $charge_lists first_charges second_charges
    set count [llength $first_offsets]
    foreach list [list $second_offsets $first_charges $second_charges] {
        if {[llength $list] != $count} {
            error "loop: the released runs give [llength $list] values against $count"
        }
    }
    set zeros {}
    set slopes {}
    for {set cycle 1} {$cycle < $count} {incr cycle} {
        set e1 [lindex $first_offsets $cycle]
        set e2 [lindex $second_offsets $cycle]
        set q1 [lindex $first_charges $cycle]
        set q2 [lindex $second_charges $cycle]
        foreach value [list $e1 $e2 $q1 $q2] {
            if {![string is double -strict $value] || ![measure::finite $value]} {
                error "loop: a released run gives '$value' for cycle $cycle"
            }
        }
        if {abs($e2 - $e1) < $start_separation} continue
        set slope [expr {($q2 - $q1) / ($e2 - $e1)}]
        if {$slope <= 0} {
            error [format "loop: cycle %d's net charge falls by %.2f fC/ps as the feedback edge comes later" \
                $cycle [expr {-$slope * 1e3}]]
        }
        lappend zeros [expr {$e1 - $q1 / $slope}]
        lappend slopes $slope
    }
    if {[llength $zeros] < 2} {
        error "loop: [llength $zeros] cycles of the released runs lie [expr {$start_separation * 1e12}] ps apart or more, two are needed"
    }
    return [list [measure::mean $zeros] $zeros [measure::mean $slopes]]
}

# the start of a closed deck. deck is a command prefix that takes title,
# vctrl, reference text, release, stop, saved and written vectors and control
# lines; the runs are named from name. free_start gives vctrl for the target
# and the feedback edges there with the pump held off
proc loop::free_start {name deck vctrl} {
    variable start_span
    variable release
    variable hold_cycles
    variable ref_period
    variable free_count
    # the 2.5 ps past the period was meant to keep KLU off a 6e-24 s step at the
    # run's last point, which it did not; under Sparse it does nothing
    set stop [expr {$release + $free_count * $ref_period + 1.0025e-9}]
    set levels [list $vctrl [expr {$vctrl + $start_span}]]
    set runs {}
    foreach level $levels side {low high} {
        set text [{*}$deck "tinmere closed loop, pump held off, from [format %.4f $level] V" $level [held_reference] "" \
            $stop "v(fb_clk)" "v(fb_clk)" ""]
        lappend runs ${name}_free_$side $text $stop
    }
    set edge_lists {}
    foreach table [bench::simulate_all $runs 2] {
        if {[catch {free_edges $table} edges]} {
            bench::fail $edges
        }
        lappend edge_lists $edges
    }
    if {[catch {start_level $levels $edge_lists} result]} {
        bench::fail $result
    }
    lassign $result level edges frequencies
    bench::note [format "%s start: pump held off, %.4f and %.4f GHz at %.4f and %.4f V, the target at %.4f V with feedback edge %d at %.3f ns" \
        $name {*}[lmap frequency $frequencies {expr {$frequency / 1e9}}] {*}$levels $level \
        $hold_cycles [expr {[lindex $edges $hold_cycles] * 1e9}]]
    return [list $level $edges]
}

# the reference text and release of a start, its reference ahead of feedback
# edge hold_cycles by ahead and count edges long, with a later step
proc loop::start_reference {edges ahead count {index ""} {step 0.0}} {
    variable hold_cycles
    if {$index eq ""} {
        set index $count
    }
    if {[catch {reference_plan [lindex $edges $hold_cycles] $hold_cycles $ahead} plan]} {
        bench::fail $plan
    }
    lassign $plan first release
    return [list [stepped_reference $first $count $index $step] $release $first]
}

proc loop::start_vectors {capacitors} {
    set saved "v(xtop.ref_pfd) v(fb_clk) v(xtop.tank_p) v(xtop.tank_n) v(vdd)"
    set vectors "v(xtop.ref_pfd) v(fb_clk) v(xtop.tank_p)-v(xtop.tank_n)"
    set printed {}
    foreach {capacitor node return} $capacitors {
        set path [filter_path $node]
        append saved " v($path)"
        append vectors " v($path)-v($return)"
        lappend printed "@c.xtop.xfilter.$capacitor.c1\[capacitance\]"
    }
    return [list $saved $vectors "print [join $printed]"]
}

# lock offset at a start: the pump released on feedback edge hold_cycles
# with the reference at each of start_offsets ahead of it; returns the offset
# to place the reference ahead by so that the detector sees the lock offset,
# and the lock offset
proc loop::lock_offset {name deck vctrl edges capacitors} {
    variable start_offsets
    variable start_cycles
    variable hold_cycles
    variable ref_period
    lassign [start_vectors $capacitors] saved vectors printed
    set count [expr {$hold_cycles + $start_cycles + 1}]
    set runs {}
    set releases {}
    foreach ahead $start_offsets side {early late} {
        lassign [start_reference $edges $ahead $count] reference release
        set stop [expr {$release + $start_cycles * $ref_period + 1e-9}]
        set run ${name}_released_$side
        set after "$printed > [file join $bench::work $run.caps]\n"
        set text [{*}$deck "tinmere closed loop, pump released [format %.0f [expr {$ahead * 1e12}]] ps ahead" \
            $vctrl $reference $release $stop $saved $vectors $after]
        lappend runs $run $text $stop [expr {4 + [llength $capacitors] / 3}]
        lappend releases $release
    }
    set tables [bench::simulate_all $runs]
    set offset_lists {}
    set charge_lists {}
    set placements {}
    foreach table $tables release $releases ahead $start_offsets {run text stop columns} $runs {
        if {[catch {read_capacitances [file join $bench::work $run.caps] $capacitors} capacitances]} {
            bench::fail $capacitances
        }
        if {[catch {released_cycles $table $capacitances $release $start_cycles} cycles]} {
            bench::fail $cycles
        }
        lassign $cycles offsets charges
        lappend offset_lists $offsets
        lappend charge_lists $charges
        lappend placements [expr {[lindex $offsets 0] - $ahead}]
    }
    if {[catch {zero_offset $offset_lists $charge_lists} result]} {
        bench::fail $result
    }
    lassign $result offset zeros slope
    set placement [measure::mean $placements]
    set line {}
    foreach offsets $offset_lists charges $charge_lists {
        lappend line [join [lmap e $offsets q $charges {format "%.1f ps %.1f fC" [expr {$e * 1e12}] [expr {$q * 1e15}]}] ", "]
    }
    bench::note "$name start, released runs by cycle: [join $line {; }]"
    bench::note [format "%s start: lock offset %.2f ps (cycles from %s ps, %.2f fC/ps), placed edges read %.2f ps late" \
        $name [expr {$offset * 1e12}] [join [lmap zero $zeros {format %.1f [expr {$zero * 1e12}]}] /] \
        [expr {$slope * 1e3}] [expr {$placement * 1e12}]]
    return [list [expr {$offset - $placement}] $offset]
}

# both steps; returns vctrl, feedback edges, the reference's lead that gives
# the lock offset, the lock offset and the CPU-seconds of the four runs
proc loop::find_start {name deck vctrl capacitors} {
    set before [bench::cpu_seconds]
    lassign [free_start $name $deck $vctrl] level edges
    lassign [lock_offset $name $deck $level $edges $capacitors] ahead offset
    set cpu [expr {[bench::cpu_seconds] - $before}]
    bench::note [format "%s start took %.0f CPU-seconds" $name $cpu]
    return [dict create vctrl $level edges $edges ahead $ahead offset $offset cpu $cpu]
}

# per reference cycle of a short run: feedback offsets and the filter charge
# between cycles, at instants common to both runs
proc loop::short_cycles {table capacitances ref_edges instants} {
    variable ref_period
    variable short_cycles
    variable charge_periods
    set columns [lrange $table 4 end]
    set times [lindex $table 0]
    set fb_edges [measure::crossings $times [lindex $table 2] [expr {$bench::vdd / 2}] rise]
    set fb_edges [measure::after $fb_edges [expr {[lindex $ref_edges 0] - $ref_period / 2}]]
    if {[llength $fb_edges] < $short_cycles} {
        bench::fail "a short run has [llength $fb_edges] feedback edges, expected $short_cycles"
    }
    set offsets [lrange [measure::edge_offsets $ref_edges $fb_edges] 0 [expr {$short_cycles - 1}]]
    set tank_edges [measure::crossings $times [lindex $table 3] 0 rise]
    if {[catch {filter_charge $times $columns $capacitances $instants $tank_edges $charge_periods} charges]} {
        bench::fail $charges
    }
    return [list $offsets $charges $fb_edges $tank_edges]
}

# capacitance on vctrl outside the filter (varactor, pump output, wiring) by
# least squares, from changes over pump-off windows in which the filter's
# charge and that capacitance's charge only trade places
proc loop::node_capacitance {charge_changes vctrl_changes} {
    if {[llength $charge_changes] == 0 || [llength $charge_changes] != [llength $vctrl_changes]} {
        error "loop: [llength $charge_changes] charge and [llength $vctrl_changes] vctrl changes"
    }
    set product 0.0
    set square 0.0
    foreach charge $charge_changes level $vctrl_changes {
        if {![measure::finite $charge] || ![measure::finite $level]} {
            error "loop: a charge or vctrl change is not a number"
        }
        set product [expr {$product + $charge * $level}]
        set square [expr {$square + $level * $level}]
    }
    if {$square < 1e-12} {
        error "loop: vctrl moves too little between pulses to read its own capacitance"
    }
    set capacitance [expr {-$product / $square}]
    if {$capacitance < 0} {
        error [format "loop: vctrl's own capacitance reads %.3g F, below zero" $capacitance]
    }
    return $capacitance
}

# changes of the filter's charge and of vctrl from 1 ns to 5.5 ns after each
# reference edge, stepped run less unstepped, where no pump pulse falls
proc loop::between_pulses {plain stepped capacitances index ref_edges stepped_edges} {
    variable short_cycles
    variable charge_periods
    set charges {}
    set levels {}
    set alone [lmap value $capacitances {expr {0.0}}]
    lset alone $index 1.0
    foreach table [list $plain $stepped] edges [list $ref_edges $stepped_edges] {
        set instants {}
        foreach reference [lrange $edges 0 [expr {$short_cycles - 1}]] {
            lappend instants [expr {$reference + 1e-9}] [expr {$reference + 5.5e-9}]
        }
        set times [lindex $table 0]
        set columns [lrange $table 4 end]
        set tank_edges [measure::crossings $times [lindex $table 3] 0 rise]
        set charge [filter_charge $times $columns $capacitances $instants $tank_edges $charge_periods]
        set level [filter_charge $times $columns $alone $instants $tank_edges $charge_periods]
        set run_charges {}
        set run_levels {}
        foreach {early late} $charge {
            lappend run_charges [expr {$late - $early}]
        }
        foreach {early late} $level {
            lappend run_levels [expr {$late - $early}]
        }
        lappend charges $run_charges
        lappend levels $run_levels
    }
    set charge_changes [lmap moved [lindex $charges 1] still [lindex $charges 0] {expr {$moved - $still}}]
    set vctrl_changes [lmap moved [lindex $levels 1] still [lindex $levels 0] {expr {$moved - $still}}]
    return [list $charge_changes $vctrl_changes]
}

# the unstepped run counts tank periods; the difference of the runs gives the
# phase error and net pump charge of every cycle
proc loop::measure_short {plain stepped capacitances releases nodes} {
    variable ref_period
    variable short_cycles
    variable short_step
    variable division
    variable sign_floor
    set vdd $bench::vdd

    lassign $releases plain_release stepped_release
    set ref_edges [measure::after [measure::crossings [lindex $plain 0] [lindex $plain 1] [expr {$vdd / 2}] rise] $plain_release]
    if {[llength $ref_edges] < $short_cycles} {
        bench::fail "the unstepped short run has [llength $ref_edges] reference edges, expected $short_cycles"
    }
    set stepped_edges [measure::after [measure::crossings [lindex $stepped 0] [lindex $stepped 1] [expr {$vdd / 2}] rise] $stepped_release]
    if {[llength $stepped_edges] < $short_cycles} {
        bench::fail "the stepped short run has [llength $stepped_edges] reference edges, expected $short_cycles"
    }
    # each pulse first charges vctrl's own capacitance (the varactors behind
    # their gate resistance, the pump's output), which hands it to C1 over about
    # two reference cycles, so the filter's charge alone would lag the error.
    # That capacitance is read from the runs and counted with the filter's C2
    set index [lsearch -exact $nodes vctrl]
    if {$index < 0} {
        bench::fail "no filter capacitor on vctrl among [join $nodes {, }]"
    }
    if {[catch {between_pulses $plain $stepped $capacitances $index $ref_edges $stepped_edges} changes]} {
        bench::fail $changes
    }
    if {[catch {node_capacitance {*}$changes} own]} {
        bench::fail $own
    }
    bench::note [format "vctrl's own capacitance %.3f pF, counted with the filter's %.3f pF on vctrl" \
        [expr {$own * 1e12}] [expr {[lindex $capacitances $index] * 1e12}]]
    lset capacitances $index [expr {[lindex $capacitances $index] + $own}]

    # charge sampled 3 ns before the first edge, then half a period after each
    set instants [list [expr {[lindex $ref_edges 0] - 3e-9}]]
    foreach reference [lrange $ref_edges 0 [expr {$short_cycles - 1}]] {
        lappend instants [expr {$reference + $ref_period / 2}]
    }
    lassign [short_cycles $plain $capacitances $ref_edges $instants] plain_offsets plain_charge fb_edges tank_edges
    lassign [short_cycles $stepped $capacitances $stepped_edges $instants] stepped_offsets stepped_charge
    set counted [lrange $fb_edges 0 $short_cycles]
    if {[llength $counted] < $short_cycles + 1} {
        bench::fail "the unstepped short run has [llength $counted] feedback edges, expected [expr {$short_cycles + 1}]"
    }
    if {[catch {measure::miscounts $tank_edges $counted $division} miscounts]} {
        bench::fail $miscounts
    }

    set errors {}
    set charges {}
    for {set cycle 0} {$cycle < $short_cycles} {incr cycle} {
        lappend errors [expr {[lindex $stepped_offsets $cycle] - [lindex $plain_offsets $cycle]}]
        set next [expr {$cycle + 1}]
        set moved [expr {[lindex $stepped_charge $next] - [lindex $stepped_charge $cycle]}]
        set still [expr {[lindex $plain_charge $next] - [lindex $plain_charge $cycle]}]
        lappend charges [expr {$moved - $still}]
    }
    if {abs([lindex $errors 0] - $short_step) > 0.25 * $short_step} {
        bench::fail [format "the stepped run starts %.1f ps from the unstepped one, not %.0f ps" \
            [expr {[lindex $errors 0] * 1e12}] [expr {$short_step * 1e12}]]
    }
    if {[catch {measure::wrong_sign $errors $charges $sign_floor} result]} {
        bench::fail $result
    }
    lassign $result wrong judged
    set line {}
    foreach error $errors charge $charges {
        lappend line [format "%.1f ps %.1f fC" [expr {$error * 1e12}] [expr {$charge * 1e15}]]
    }
    bench::note "short runs, error and net charge by cycle: [join $line {, }]"
    if {$judged < $short_cycles} {
        bench::note "[expr {$short_cycles - $judged}] cycles had less than [expr {$sign_floor * 1e12}] ps of error and were not judged for sign"
    }
    if {[catch {offset_range $ref_edges [lrange $fb_edges 0 [expr {$short_cycles - 1}]] 0} range]} {
        bench::fail $range
    }
    bench::note [format "unstepped short run, offsets by cycle: %s ps, %.2f ps peak-to-peak" \
        [join [lmap offset $plain_offsets {format %.1f [expr {$offset * 1e12}]}] ", "] [expr {$range * 1e12}]]
    return [dict create miscounts $miscounts wrong_sign $wrong start_range $range]
}

# settling time counts from origin, the first reference edge if none is given
proc loop::measure_lock {table kvco {origin ""}} {
    variable window
    variable settle_band
    variable drift_window
    variable drift_limit
    variable spur_cycles
    variable ref_period
    variable target
    variable lock_cycles
    set vdd $bench::vdd
    lassign $table times ref fb vctrl current

    set ref_edges [measure::crossings $times $ref [expr {$vdd / 2}] rise]
    set fb_edges [measure::crossings $times $fb [expr {$vdd / 2}] rise]
    if {[llength $ref_edges] < $lock_cycles || [llength $fb_edges] < $lock_cycles} {
        bench::fail "lock run has [llength $ref_edges] reference and [llength $fb_edges] feedback edges, expected $lock_cycles"
    }
    set fb_edges [measure::after $fb_edges [expr {[lindex $ref_edges 0] - $ref_period / 2}]]
    set offsets [measure::edge_offsets $ref_edges $fb_edges]
    set last [lrange $offsets end-[expr {$window - 1}] end]

    # settled or nothing
    set drift [measure::window_drift $offsets $drift_window]
    if {abs($drift) > $drift_limit} {
        bench::fail [format "the offset has not settled in %d reference cycles: the mean of the last %d cycles moved %.2f ps from the %d before" \
            $lock_cycles $drift_window [expr {$drift * 1e12}] $drift_window]
    }

    set error [expr {abs([measure::worst $last])}]
    set wander [measure::peak_to_peak $last]
    set final [measure::mean $last]
    if {$origin eq ""} {
        set origin [lindex $ref_edges 0]
    }
    set settled $origin
    foreach time $fb_edges offset $offsets {
        if {abs($offset - $final) > $settle_band} {
            set settled $time
        }
    }

    set window_start [lindex $ref_edges end-$window]
    set supply [expr {-$vdd * [measure::average $times $current $window_start]}]
    set level [measure::average $times $vctrl $window_start]

    set cycle_vctrl [measure::cycle_means $times $vctrl $fb_edges]
    set transient [file join $bench::work lock_transient.txt]
    set handle [open $transient w]
    foreach time [lrange $fb_edges 1 end] offset [lrange $offsets 1 end] level_at $cycle_vctrl {
        puts $handle [format "%.6e %.6e %.6f" $time $offset $level_at]
    }
    close $handle

    # spurs below and at the reference
    if {[llength $offsets] < $spur_cycles} {
        bench::fail "lock run has [llength $offsets] offsets, the spur needs $spur_cycles"
    }
    if {[catch {measure::subref_spur [lrange $offsets end-[expr {$spur_cycles - 1}] end] $target [expr {1.0 / $ref_period}]} spur]} {
        bench::fail $spur
    }
    lassign $spur subref subref_offset
    # whole reference periods, so the mean does not leak into the tone
    set window_times {}
    set window_vctrl {}
    foreach time $times value $vctrl {
        if {$time > [lindex $ref_edges end]} break
        lappend window_times $time
        lappend window_vctrl $value
    }
    set ripple [measure::tone_amplitude $window_times $window_vctrl $window_start [expr {1.0 / $ref_period}]]
    if {[catch {measure::control_tone_dbc $kvco $ripple [expr {1.0 / $ref_period}]} reference_spur]} {
        bench::fail $reference_spur
    }
    bench::note [format "largest spur below the reference %.2f dBc at %.2f MHz from the carrier, vctrl ripple at the reference %.2f mV peak" \
        $subref [expr {$subref_offset / 1e6}] [expr {$ripple * 1e3}]]

    return [dict create error $error wander $wander power $supply vctrl $level \
        settle [expr {$settled - $origin}] drift $drift \
        subref_spur $subref ref_spur $reference_spur transient $transient]
}

# the transistor runs, each started in the background once its operating point
# is known: the whole run's lock and aligned runs as soon as the start's vctrl
# is found (from vmid, as soon as the band is), then the short runs and, with
# them, the gain points
proc loop::start {whole} {
    variable gain_step
    variable search_stop
    variable short_step
    variable lock_cycles
    variable whole_cycles
    variable near_cycles
    cd $bench::work
    set from [expr {$whole ? [lock_start] : "none"}]
    set started [dict create whole $whole from $from seconds [clock seconds]]
    if {$from eq "vmid" && [dict exists $whole_cycles $bench::corner]} {
        set lock_cycles [dict get $whole_cycles $bench::corner]
    } elseif {$from eq "near"} {
        set lock_cycles [dict get $near_cycles $bench::corner]
    }

    set band [find_band]
    variable path_delay [reference_path_delay]
    bench::note [format "reference path delay %.1f ps" [expr {$path_delay * 1e12}]]
    dict set started band $band
    set columns [expr {1 + [llength [release_vectors]]}]
    if {$from eq "vmid"} {
        if {[catch {release_plan [preset_edges $band]} plan]} {
            bench::fail $plan
        }
        lassign $plan first release
        bench::note [format "preset band %d, reference from %.3f ns, preset and pump_en released at %.3f ns" \
            $band [expr {$first * 1e9}] [expr {$release * 1e9}]]
        set runs [list lock [stepped_deck $band $first $release 1] [release_stop $first 1] $columns]
        lappend runs aligned [stepped_deck $band $first $release 0] [release_stop $first 0] $columns
        # at the normal priority, ahead of every other bench's runs
        dict set started release [bench::start $runs 0]
    }

    lassign [tune_band $band] vctrl fb_edges
    if {[catch {filter_capacitors $bench::netlist} capacitors]} {
        bench::fail $capacitors
    }
    set deck [list loop::plain_deck $band]
    set before [bench::cpu_seconds]
    lassign [free_start short $deck $vctrl] level edges
    set start [dict create vctrl $level edges $edges]
    if {$from eq "near"} {
        lassign [near_deck $band $start 1] text stop release
        set runs [list lock $text $stop $columns]
        lassign [near_deck $band $start 0] text stop
        lappend runs aligned $text $stop $columns
        bench::note [format "lock run in band %d from vctrl %.4f V, pump_en released at %.3f ns with the reference %.0f ps ahead, %d cycles" \
            $band $level [expr {$release * 1e9}] [expr {$loop::release_error * 1e12}] $lock_cycles]
        dict set started release [bench::start $runs 0]
    }
    lassign [lock_offset short $deck $level $edges $capacitors] ahead offset
    dict set start ahead $ahead
    dict set start offset $offset
    dict set start cpu [expr {[bench::cpu_seconds] - $before}]
    bench::note [format "short start took %.0f CPU-seconds" [dict get $start cpu]]

    bench::note [format "short runs in band %d from vctrl %.4f V, reference %.2f ps ahead of the held feedback edge for a lock offset of %.2f ps" \
        $band $level [expr {$ahead * 1e12}] [expr {$offset * 1e12}]]
    set columns [expr {4 + [llength $capacitors] / 3}]
    lassign [short_deck short_plain $band $start 0 $capacitors] text plain_release
    set runs [list short_plain $text [short_stop $plain_release] $columns]
    lassign [short_deck short_stepped $band $start $short_step $capacitors] text stepped_release
    lappend runs short_stepped $text [short_stop $stepped_release] $columns
    if {$whole} {
        foreach point [list [expr {$vctrl - $gain_step}] [expr {$vctrl + $gain_step}]] {
            lappend runs [oscillator_name $band $point] [oscillator_deck $band $point $search_stop] $search_stop 3
        }
    }
    dict set started short [bench::start $runs 0]
    dict set started vctrl $vctrl
    dict set started start $start
    dict set started releases [list $plain_release $stepped_release]
    dict set started capacitors $capacitors
    return $started
}

# waits for the runs of start and measures them in the folder they ran in
proc loop::collect {started} {
    variable gain_step
    set band [dict get $started band]
    set vctrl [dict get $started vctrl]
    set folder [lindex [dict get $started short] 0]
    set here $bench::work
    set bench::work $folder

    set tables [bench::finish [dict get $started short]]
    lassign $tables plain stepped low_table high_table
    if {[catch {read_capacitances [file join $folder short_plain.caps] [dict get $started capacitors]} capacitances]} {
        bench::fail $capacitances
    }
    set nodes [lmap {capacitor node return} [dict get $started capacitors] {set node}]
    set short [measure_short $plain $stepped $capacitances [dict get $started releases] $nodes]
    set start [dict get $started start]
    set result [dict create band $band preset_vctrl $vctrl \
        short_miscounts [dict get $short miscounts] short_wrong_sign [dict get $short wrong_sign] \
        short_range [dict get $short start_range] start_vctrl [dict get $start vctrl] \
        start_offset [dict get $start offset] start_cpu [dict get $start cpu] from [dict get $started from]]

    if {[dict get $started whole]} {
        set low [expr {$vctrl - $gain_step}]
        set high [expr {$vctrl + $gain_step}]
        set kvco [expr {([lindex [oscillator_result $band $high $high_table] 0] - [lindex [oscillator_result $band $low $low_table] 0]) / ($high - $low)}]
        bench::note [format "Kvco %.1f MHz/V between %.4f and %.4f V" [expr {$kvco / 1e6}] $low $high]
        lassign [bench::finish [dict get $started release]] lock aligned
        bench::note "transistor runs done [expr {[clock seconds] - [dict get $started seconds]}] s after the bench started"
        set step [measure_release_step $lock $aligned]
        set result [dict merge $result [measure_lock $lock $kvco [dict get $step release_edge]] $step]
        dict set result kvco $kvco
        dict set result aligned $aligned
    }
    set bench::work $here
    return $result
}

# the figures of the whole run, or of the ten transistor cycles and the
# settling run in its place; power is the whole die's only in the whole run
proc loop::report {result} {
    puts [format "whole_run = %d" [dict get $result whole]]
    puts [format "lock_error_ps = %.2f" [expr {[dict get $result error] * 1e12}]]
    puts [format "lock_wander_ps = %.2f" [expr {[dict get $result wander] * 1e12}]]
    if {[dict get $result whole]} {
        puts [format "power_mw = %.3f" [expr {[dict get $result power] * 1e3}]]
    }
    puts [format "lock_band = %d" [dict get $result band]]
    puts [format "lock_vctrl_v = %.4f" [dict get $result vctrl]]
    puts [format "lock_settle_ns = %.1f" [expr {[dict get $result settle] * 1e9}]]
    puts [format "short_miscounts = %d" [dict get $result short_miscounts]]
    puts [format "short_wrong_sign = %d" [dict get $result short_wrong_sign]]
    puts [format "short_start_range_ps = %.2f" [expr {[dict get $result short_range] * 1e12}]]
    puts [format "short_start_vctrl_v = %.4f" [dict get $result start_vctrl]]
    puts [format "short_lock_offset_ps = %.2f" [expr {[dict get $result start_offset] * 1e12}]]
    puts [format "start_cpu_s = %.0f" [dict get $result start_cpu]]
    puts [format "lock_from_vmid = %d" [expr {[dict get $result from] eq "vmid"}]]
    puts [format "subref_spur_dbc = %.2f" [dict get $result subref_spur]]
    puts [format "ref_spur_dbc = %.2f" [dict get $result ref_spur]]
    puts [format "lock_kvco_mhz_per_v = %.1f" [expr {[dict get $result kvco] / 1e6}]]
}
