source [file join [file dirname [info script]] lib measure.tcl]
source [file join [file dirname [info script]] lib bench.tcl]
source [file join [file dirname [info script]] lib model.tcl]
source [file join [file dirname [info script]] lib pump_supply.tcl]

set mode [lindex $argv 0]
if {[llength $argv] != 1 || $mode ni {model loop gain}} {
    puts stderr "usage: tclsh benches/model.tcl model|loop|gain"
    exit 1
}
bench::setup $mode

namespace eval blocks {
    variable vdd $bench::vdd
    variable vmid [expr {$bench::vdd / 2}]
    variable levels {spice/coil.spice spice/vco.spice spice/divider.spice spice/tinmere.spice}

    variable target 4.0e9
    variable fref 125e6
    variable ref_period 8e-9
    variable divide 32
    variable inductance 1.2e-9
    variable step 5e-12
    variable edge 70e-12
    variable release 5e-9
    # a tuning point's frequency is read from its edges between 4 and 10 ns, 23
    # or more tank cycles. The 152 oscillator runs of benches model, gain and
    # loop in the signoff run of commit e7c2541 read between 3 kHz lower and
    # 68 kHz higher there than over 4 to 14 ns at every corner, a common shift
    # that moves no Kvco by 0.1%
    variable settle 4e-9
    variable search_stop 10e-9
    variable divider_stop 14e-9
    variable headroom 0.4
    variable lock_window 36e6
    variable model_step 2e-12

    variable pump_step 80e-12
    variable pump_edge 80e-12
    # the charge decks read the last of their reference cycles, whose charge
    # differs from that of a fifth cycle by at most 4.2 fC. The slew decks
    # keep five cycles, because they read the cycle before the last as well,
    # and in a four-cycle run that cycle is still settling
    variable pump_cycles 4
    variable slew_cycles 5
    # the pulse gains reach 460 ps either side of the zero-charge offset, which
    # lies near -50 ps with the enable gates, so the offsets run to 600 ps
    variable transfer_offsets {-600e-12 -500e-12 -300e-12 -200e-12 -120e-12 -60e-12 -30e-12 0 30e-12 60e-12 120e-12 200e-12 300e-12 500e-12 600e-12}
    variable slew_lead 3e-9
    variable slew_step 0.15
    variable ripple_cycles 8

    variable parallel 2

    # corners whose lock run, from near lock, keeps within 30 CPU-minutes
    # inside a whole signoff run and so runs in CI
    variable whole_corners {tt}

    variable frequencies
    array set frequencies {}
}

# decks side by side, at most parallel at once; tables in the order given
proc blocks::simulate_batches {runs columns} {
    variable parallel
    set tables {}
    while {[llength $runs] > 0} {
        set batch [lrange $runs 0 [expr {3 * $parallel - 1}]]
        set runs [lrange $runs [expr {3 * $parallel}] end]
        lappend tables {*}[bench::simulate_all $batch $columns]
    }
    return $tables
}

proc blocks::deck_head {title {solver ""}} {
    variable levels
    set text [bench::deck_head $title $levels "method=trap abstol=1e-10 vntol=1e-5 itl4=100" $solver]
    append text "vsupply vdd 0 {vdd}\n"
    append text "vground vss 0 0\n"
    append text "iibias vdd ibias 20u\n\n"
    return $text
}

# with alters, the analysis is repeated after each, and every run is appended
# to the same data file
proc blocks::control {analysis saved vectors {alters {}}} {
    set text "\n.control\n"
    append text "set num_threads=1\n"
    append text "set wr_singlescale\n"
    if {[llength $alters] > 0} {
        append text "set appendwrite\n"
    }
    append text "save $saved\n"
    append text "$analysis\n"
    append text "wrdata @data@ $vectors\n"
    foreach alter $alters {
        append text "$alter\n$analysis\n"
        append text "wrdata @data@ $vectors\n"
    }
    append text "quit\n"
    append text ".endc\n.end\n"
    return $text
}

# oscillator with bias, buffer and divider at the loop's 5 ps step, vctrl on
# the loop filter and held through a resistor
proc blocks::oscillator_deck {band vctrl stop vectors {more {}}} {
    variable vdd
    variable step
    # under KLU band 11 at vdd stopped at fast on a time step too small, the
    # kit varactor's cosh out of range, so these decks keep Sparse
    set text [deck_head "tinmere oscillator, band $band at [bench::volts $vctrl] V" sparse]
    append text "xoscillator vdd vss ibias vctrl vmid tank_p tank_n clk_p clk_n fb_clk b0 b1 b2 b3 en fast rst_n tinmere_oscillator\n"
    append text "cload_p clk_p vss 150f\n"
    append text "cload_n clk_n vss 150f\n"

    # the varactors' ripple at twice the tank frequency must stay on vctrl as
    # the filter's C2 leaves it in the loop. A source on vctrl itself shorts
    # the ripple and reads the tank 0.4 to 1.3 MHz fast at tt. Through 1 kohm,
    # far above C2's 13 ohm at 8 GHz, the source still sets the mean within
    # 0.2 mV from 4 ns on.
    append text "xfilter vctrl preset vmid vdd vss loop_filter\n"
    append text "cwvctrl vctrl vss 10f\n"
    append text "vhold hold 0 [bench::volts $vctrl]\n"
    append text "rhold hold vctrl 1k\n\n"
    append text [bench::pins $band $blocks::release $blocks::edge {preset 0}]
    append text ".ic v(tank_p)=[bench::volts [expr {$vdd + 0.02}]] v(tank_n)=[bench::volts [expr {$vdd - 0.02}]]\n"
    set analysis "tran [bench::volts $step] [bench::volts $stop] 0 [bench::volts $step]"
    set saved [lsearch -all -inline -not -exact [concat {v(tank_p) v(tank_n)} $vectors] "v(tank_p)-v(tank_n)"]
    set alters [lmap level $more {format "alter vhold dc = %s" [bench::volts $level]}]
    append text [control $analysis [join $saved] [join $vectors] $alters]
    return $text
}

proc blocks::tank_frequency {table} {
    variable settle
    lassign $table times tank
    set edges [measure::after [measure::crossings $times $tank 0 rise] $settle]
    if {[llength $edges] < 20} {
        bench::fail "[llength $edges] tank cycles, the oscillator did not start"
    }
    return [measure::frequency $edges]
}

proc blocks::run_name {band vctrl} {
    return [format "oscillator_b%02d_%s" $band [string map {. p - m} [format %.4f $vctrl]]]
}

# each point run once; a band's points run one after another in one ngspice
# run, which reads the kit's models once, and the bands side by side
proc blocks::measure_points {points} {
    variable frequencies
    variable search_stop
    set missing {}
    set bands {}
    foreach {band vctrl} $points {
        set key "$band,[format %.4f $vctrl]"
        if {![info exists frequencies($key)] && $key ni $missing} {
            lappend missing $key
            dict lappend bands $band $vctrl
        }
    }
    set runs {}
    dict for {band levels} $bands {
        lappend runs [run_name $band [lindex $levels 0]] \
            [oscillator_deck $band [lindex $levels 0] $search_stop {"v(tank_p)-v(tank_n)"} [lrange $levels 1 end]] $search_stop
    }
    foreach {band levels} $bands table [simulate_batches $runs 2] {
        foreach vctrl $levels run [runs_of $table [llength $levels] $search_stop] {
            set key "$band,[format %.4f $vctrl]"
            set frequencies($key) [tank_frequency $run]
            bench::note [format "band %d at %.4f V runs at %.4f GHz" $band $vctrl [expr {$frequencies($key) / 1e9}]]
        }
    }
}

proc blocks::band_frequency {band vctrl} {
    variable frequencies
    measure_points [list $band $vctrl]
    return $frequencies($band,[format %.4f $vctrl])
}

# the locked band as the search finds it, and the cubic of it and its neighbours
# the control range from headroom above vss to headroom below vdd, in five points
proc blocks::tuning_points {} {
    variable vdd
    variable vmid
    variable headroom
    return [list $headroom [expr {$vmid - 0.2}] $vmid [expr {$vmid + 0.2}] [expr {$vdd - $headroom}]]
}

# beyond that range two points on each side, out to the rails that the pump
# can drive vctrl to
proc blocks::outside_points {} {
    variable vdd
    variable headroom
    return [list 0.0 [expr {$headroom / 2}] [expr {$vdd - $headroom / 2}] $vdd]
}

# without outside, the points beyond the control range are left out, and
# without neighbours the locked band's cubic is fitted alone, under the name
# that its place about the centre gives it. A neighbour is measured at vmid
# alone and takes the locked band's curve moved to that point, because the
# model meets the neighbours only in the band search at vmid
proc blocks::tuning {{outside 1} {neighbours 1}} {
    variable vmid
    variable target
    variable inductance
    variable frequencies
    set band [bench::search_band blocks::band_frequency $vmid $target]
    set centre [expr {min(max($band, 1), 14)}]

    set codes [list [expr {$centre - 1}] $centre [expr {$centre + 1}]]
    set names {below fitted above}
    set locked [lindex $names [lsearch -exact $codes $band]]
    if {!$neighbours} {
        set names [list $locked]
        set codes [list $band]
    }
    set vctrls [tuning_points]
    set points {}
    foreach code $codes {
        lappend points $code $vmid
    }
    foreach vctrl [concat $vctrls [expr {$outside ? [outside_points] : {}}]] {
        lappend points $band $vctrl
    }
    measure_points $points

    set measured {}
    foreach vctrl $vctrls {
        lappend measured $frequencies($band,[format %.4f $vctrl])
    }
    if {[catch {model::fit_band $inductance $vmid $vctrls $measured} coefficients]} {
        bench::fail $coefficients
    }
    set residual 0.0
    foreach vctrl $vctrls frequency $measured {
        set residual [expr {max($residual, abs([model::frequency $inductance $coefficients $vmid $vctrl] - $frequency))}]
    }
    bench::note [format "band %d fitted with C %.4f pF at vmid, worst residual %.3f MHz" \
        $band [expr {[lindex $coefficients 0] * 1e12}] [expr {$residual / 1e6}]]
    if {$outside} {
        set beyond [lmap vctrl [outside_points] {
            model::capacitance_at $inductance $frequencies($band,[format %.4f $vctrl])}]
    }

    set fits [dict create band $band centre $centre]
    foreach code $codes name $names {
        set curve $coefficients
        if {$code != $band} {
            if {[catch {model::shift_band $inductance $coefficients $frequencies($code,[format %.4f $vmid])} curve]} {
                bench::fail $curve
            }
            bench::note [format "band %d taken as band %d's curve with C %.4f pF at vmid" \
                $code $band [expr {[lindex $curve 0] * 1e12}]]
        }
        dict set fits $name $curve
        if {$outside} {
            set shift [expr {[lindex $curve 0] - [lindex $coefficients 0]}]
            dict set fits ${name}_outside [lmap capacitance $beyond {expr {$capacitance + $shift}}]
        }
    }
    return $fits
}

# delay of each stage from its input crossing to its output edge, summed from
# the tank to fb_clk; a stage's delay must stay below half its input period
# the counter and its retiming only choose which prescaler edge releases
# fb_clk, so the loop sees the divider input's delay, the prescaler's clock to
# clk_half_b and the edge latch's, measured apart
proc blocks::divider_delay {band vctrl} {
    variable vdd
    variable divider_stop
    variable release
    set saved [list "v(tank_p)-v(tank_n)" "v(xoscillator.xdivider.clk_tank)" "v(xoscillator.xdivider.clk_half_b)"]
    set table [bench::simulate divider [oscillator_deck $band $vctrl $divider_stop $saved] $divider_stop 4]
    lassign $table times tank clock half_b
    # three inversions from in_n, so clk_tank rises with the tank's rising crossing
    set inputs [measure::crossings $times $tank 0 rise]
    set clocks [measure::crossings $times $clock [expr {$vdd / 2}] rise]
    set input [stage_delay $inputs [measure::after $clocks [expr {$release + 2e-9}]] "the divider input"]
    # the prescaler's outb rises on every other rising clk_tank
    set halves [measure::crossings $times $half_b [expr {$vdd / 2}] rise]
    set prescaler [stage_delay $clocks [measure::after $halves [expr {$release + 2e-9}]] "the prescaler"]
    set latch [latch_delay]
    bench::note [format "divider delay from the tank to fb_clk %.1f ps (input %.1f ps, prescaler %.1f ps, edge latch %.1f ps)" \
        [expr {($input + $prescaler + $latch) * 1e12}] [expr {$input * 1e12}] [expr {$prescaler * 1e12}] [expr {$latch * 1e12}]]
    return [expr {$input + $prescaler + $latch}]
}

# mean delay from each output edge back to the input edge before it
proc blocks::stage_delay {inputs outputs stage} {
    if {[llength $outputs] < 2} {
        bench::fail "$stage gave [llength $outputs] rising edges"
    }
    set delays {}
    foreach output $outputs {
        lassign [measure::bracket $inputs $output] low high
        set before [expr {[lindex $inputs $high] <= $output ? [lindex $inputs $high] : [lindex $inputs $low]}]
        if {$before > $output} continue
        lappend delays [expr {$output - $before}]
    }
    if {[llength $delays] == 0} {
        bench::fail "$stage has no input edge before its output edges"
    }
    return [measure::mean $delays]
}

# one clock edge into the edge latch with its data long high, as the retimed
# count arrives; the clock comes with the divider input's edge through 50 ohm
proc blocks::latch_delay {} {
    variable vdd
    variable step
    set stop 6e-9
    set text [bench::deck_head "tinmere edge latch delay" {} "method=trap"]
    append text "vsupply vdd 0 {vdd}\nvground vss 0 0\n"
    append text "vdata data_source 0 pwl(0 0 1n 0 1.03n {vdd})\n"
    append text "rdata data_source data 50\n"
    append text "vclock clock_source 0 pwl(0 0 3n 0 3.03n {vdd})\n"
    append text "rclock clock_source clock 50\n"
    append text "xlatch clock data out vdd vss edge_latch\n"
    append text "cwout out vss 15f\n"
    append text [control "tran [bench::volts $step] [bench::volts $stop] 0 [bench::volts $step]" "v(clock) v(out)" "v(clock) v(out)"]
    set table [bench::simulate latch $text $stop 3]
    lassign $table times clock out
    set edge [measure::crossings $times $clock [expr {$vdd / 2}] rise]
    set released [measure::crossings $times $out [expr {$vdd / 2}] rise]
    if {[llength $edge] != 1 || [llength $released] != 1} {
        bench::fail "the edge latch gave [llength $released] output edges for [llength $edge] clock edges"
    }
    return [expr {[lindex $released 0] - [lindex $edge 0]}]
}

# phase detector and pump fed through 1 kohm, vmid from the bias cell
proc blocks::pump_head {title} {
    set text [deck_head $title]
    append text "xbias ibias en fast vtg vvar_a vvar_b vvar_c vsw vmid vdd vss vco_bias\n"
    append text "xpfd ref fb up upb dn dnb wide vdd vss pfd\n"
    append text [bench::window_load wide]
    append text "xpump up upb dn dnb en trim0 trim1 vmid vctrl vdd vss charge_pump\n"
    append text "ven en 0 {vdd}\nvfast fast 0 0\nvtrim0 trim0 0 {vdd}\nvtrim1 trim1 0 0\nvpreset preset 0 0\n"
    return $text
}

proc blocks::clocks {ref_delay fb_delay period} {
    variable pump_edge
    set high [expr {$period / 2 - $pump_edge}]
    set text ""
    foreach {name delay} [list ref $ref_delay fb $fb_delay] {
        append text "v${name}clk ${name}_source 0 pulse(0 {vdd} [bench::volts $delay] [bench::volts $pump_edge] [bench::volts $pump_edge] [bench::volts $high] [bench::volts $period])\n"
        append text "r${name}clk ${name}_source $name 1k\n"
    }
    return $text
}

# the fb clock of clocks moved to a new delay, for a run after the first
proc blocks::fb_alter {delay period} {
    variable vdd
    variable pump_edge
    set high [expr {$period / 2 - $pump_edge}]
    return "alter @vfbclk\[pulse\] = \[ 0 [bench::volts $vdd] [bench::volts $delay] [bench::volts $pump_edge] [bench::volts $pump_edge] [bench::volts $high] [bench::volts $period] \]"
}

# net pump charge in the last cycle against the fb offset, with vctrl held;
# each shift of more is a further run of the same deck
proc blocks::charge_deck {vctrl shift {more {}}} {
    variable ref_period
    variable pump_step
    variable pump_cycles
    set text [pump_head "tinmere phase detector and pump, fb shifted [join [concat $shift $more] {, }] steps"]
    append text [clocks 2e-9 [expr {2e-9 + $shift * $pump_step}] $ref_period]
    append text "xfilter vctrl preset vmid vdd vss loop_filter\n"
    append text "vhold vctrl 0 [bench::volts $vctrl]\n"
    set stop [expr {($pump_cycles - 0.2) * $ref_period}]
    set alters [lmap step $more {fb_alter [expr {2e-9 + $step * $pump_step}] $ref_period}]
    append text [control "tran 5p [bench::volts $stop] 0 5p" "v(ref) v(fb) v(up) v(dn) i(vhold)" "v(ref) v(fb) v(up) v(dn) i(vhold)" $alters]
    return $text
}

# one switch on alone with vctrl held at each level in turn
proc blocks::current_deck {levels sign} {
    set late [expr {300e-9 * (1 + $sign)}]
    set early [expr {300e-9 * (1 - $sign)}]
    set text [pump_head "tinmere pump current, [expr {$sign > 0 ? "up" : "dn"}] alone"]
    append text [clocks [expr {$early + 2e-9}] [expr {$late + 2e-9}] 1e-6]
    append text "xfilter vctrl preset vmid vdd vss loop_filter\n"
    append text "vhold vctrl 0 [bench::volts [lindex $levels 0]]\n"
    set alters [lmap level [lrange $levels 1 end] {format "alter vhold dc = %s" [bench::volts $level]}]
    append text [control "tran 1n 200n" "i(vhold)" "i(vhold)" $alters]
    return $text
}

# the runs of a deck of several, one table each
proc blocks::runs_of {table count stop} {
    if {[catch {measure::split_runs $table $count $stop} tables]} {
        bench::fail $tables
    }
    return $tables
}

# offsets in about equal groups, one deck each
proc blocks::groups {items count} {
    set size [expr {max(1, int(ceil([llength $items] / double($count))))}]
    set result {}
    for {set first 0} {$first < [llength $items]} {incr first $size} {
        lappend result [lrange $items $first [expr {$first + $size - 1}]]
    }
    return $result
}

# output levels of the pump's compliance runs, closer together near the rails
proc blocks::pump_levels {} {
    variable vdd
    return [list 0.0 0.1 0.2 0.3 0.5 [expr {$vdd - 0.5}] [expr {$vdd - 0.3}] [expr {$vdd - 0.2}] [expr {$vdd - 0.1}] $vdd]
}

# without compliance, the currents and delays at the lock point alone, which
# are all that bandwidth and phase margin need
proc blocks::pump {vctrl {compliance 1}} {
    variable vdd
    variable ref_period
    variable pump_step
    variable pump_cycles

    set stop [expr {($pump_cycles - 0.2) * $ref_period}]
    set shifts [expr {$compliance ? {-1 0 1} : {0}}]
    set tables [runs_of [bench::simulate charge [charge_deck $vctrl [lindex $shifts 0] [lrange $shifts 1 end]] $stop 6] [llength $shifts] $stop]
    set offsets {}
    set charges {}
    set start [expr {($pump_cycles - 1.25) * $ref_period}]
    foreach shift $shifts table $tables {
        lassign $table times ref fb up dn current
        set charge 0.0
        foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $current 0 end-1] i1 [lrange $current 1 end] {
            if {$t0 < $start} continue
            set charge [expr {$charge + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
        }
        lappend offsets [expr {$shift * $pump_step}]
        lappend charges $charge
        if {$shift == 0} {
            set half [expr {$vdd / 2}]
            set after [expr {($pump_cycles - 2) * $ref_period}]
            foreach {name wave direction} [list ref $ref rise fb $fb rise up_rise $up rise up_fall $up fall dn_rise $dn rise dn_fall $dn fall] {
                set edges [measure::after [measure::crossings $times $wave $half $direction] $after]
                if {[llength $edges] == 0} {
                    bench::fail "phase detector run shows no $name edge after [expr {$after * 1e9}] ns"
                }
                set at($name) [lindex $edges 0]
            }
        }
    }
    set static ""
    if {$compliance} {
        lassign $charges q0 q1 q2
        if {!($q0 < $q1 && $q1 < $q2)} {
            bench::fail "net pump charge does not rise with the fb delay: $q0 $q1 $q2"
        }
        if {[catch {measure::zero_crossing $offsets $charges} static]} {
            bench::fail $static
        }
    }

    # the lock point first, then each level of the compliance runs
    set levels [expr {$compliance ? [pump_levels] : {}}]
    set runs {}
    foreach sign {1 -1} name {up dn} {
        lappend runs current_$name [current_deck [concat [list $vctrl] $levels] $sign] 200e-9
    }
    lassign [simulate_batches $runs 2] up_tables down_tables
    set count [expr {[llength $levels] + 1}]
    set ups {}
    set downs {}
    foreach up_table [runs_of $up_tables $count 200e-9] down_table [runs_of $down_tables $count 200e-9] {
        # vhold sinks up's current and sources dn's
        lappend ups [measure::average {*}$up_table 150e-9]
        lappend downs [expr {-[measure::average {*}$down_table 150e-9]}]
    }
    set up [lindex $ups 0]
    set down [lindex $downs 0]
    if {$up <= 0 || $down <= 0} {
        bench::fail "pump current has the wrong sign at $vctrl V: up $up A, dn $down A"
    }

    set result [dict create i_up $up i_dn $down \
        up_delay [expr {$at(up_rise) - $at(ref)}] dn_delay [expr {$at(dn_rise) - $at(fb)}] \
        overlap [expr {min($at(up_fall), $at(dn_fall)) - max($at(up_rise), $at(dn_rise))}]]
    bench::note [format "phase detector: ref to up %.1f ps, fb to dn %.1f ps, overlap %.1f ps" \
        [expr {[dict get $result up_delay] * 1e12}] [expr {[dict get $result dn_delay] * 1e12}] [expr {[dict get $result overlap] * 1e12}]]
    if {!$compliance} {
        bench::note [format "pump at %.3f V: up %.3f mA, dn %.3f mA" $vctrl [expr {$up * 1e3}] [expr {$down * 1e3}]]
        return $result
    }

    # each current as a share of its value at the lock point, read off the same
    # straight lines between the levels that the model follows
    set ups [lrange $ups 1 end]
    set downs [lrange $downs 1 end]
    set up_scale [model::interpolate $levels $ups $vctrl]
    set down_scale [model::interpolate $levels $downs $vctrl]
    set up_share [lmap current $ups {expr {$current / $up_scale}}]
    set dn_share [lmap current $downs {expr {$current / $down_scale}}]
    foreach level $levels a $ups b $downs {
        bench::note [format "pump at %.3f V: up %.3f mA, dn %.3f mA" $level [expr {$a * 1e3}] [expr {$b * 1e3}]]
    }

    dict set result static $static
    dict set result pump_level $levels
    dict set result up_share $up_share
    dict set result dn_share $dn_share
    bench::note [format "pump at %.3f V: up %.3f mA, dn %.3f mA, mismatch %.2f %%, static offset %.1f ps" \
        $vctrl [expr {$up * 1e3}] [expr {$down * 1e3}] [expr {200 * ($up - $down) / ($up + $down)}] [expr {$static * 1e12}]]
    return $result
}

# net charge per cycle over the offsets of a phase step, and each switch alone
# for 3 ns while vctrl is held and then moved with the pump, for the model's
# charge transfer
proc blocks::transfer {vctrl pump} {
    variable vdd
    variable ref_period
    variable pump_step
    variable pump_cycles
    variable slew_cycles
    variable transfer_offsets
    variable slew_lead
    variable slew_step

    variable parallel
    set stop [expr {($pump_cycles - 0.2) * $ref_period}]
    set runs {}
    set groups [groups $transfer_offsets $parallel]
    foreach group $groups {
        set shifts [lmap offset $group {expr {$offset / $pump_step}}]
        lappend runs [format "transfer_%.0f" [expr {[lindex $group 0] * 1e12}]] [charge_deck $vctrl [lindex $shifts 0] [lrange $shifts 1 end]] $stop
    }
    set slew_stop [expr {($slew_cycles - 0.2) * $ref_period}]
    foreach side {up dn} {
        lappend runs slew_$side [slew_deck $vctrl $side] $slew_stop
    }
    set tables [simulate_batches $runs 6]
    set charge_tables {}
    foreach group $groups table [lrange $tables 0 end-2] {
        lappend charge_tables {*}[runs_of $table [llength $group] $stop]
    }

    set start [expr {($pump_cycles - 1.25) * $ref_period}]
    set charges {}
    foreach table $charge_tables {
        lassign $table times ref fb up dn current
        set charge 0.0
        foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $current 0 end-1] i1 [lrange $current 1 end] {
            if {$t0 < $start} continue
            set charge [expr {$charge + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
        }
        lappend charges $charge
    }
    bench::note "charge transfer, fb offset and net charge by cycle: [join [lmap offset $transfer_offsets charge $charges \
        {format "%.0f ps %.1f fC" [expr {$offset * 1e12}] [expr {$charge * 1e15}]}] ", "]"

    # switch delay from the phase detector's edge to half the pump's current,
    # and the charge that stays inside the pump per volt that vctrl moves
    set result {}
    set first [expr {2e-9 + ($slew_cycles - 1) * $ref_period - $slew_lead}]
    foreach side {up dn} sign {1 -1} table [lrange $tables end-1 end] {
        lassign $table times ref fb up dn current
        set drive [expr {$side eq "up" ? $up : $dn}]
        set held [lmap value $current {expr {$sign * $value}}]
        set edges [measure::after [measure::crossings $times $drive [expr {$vdd / 2}] rise] [expr {$first - $ref_period - 1e-9}]]
        if {[llength $edges] == 0} {
            bench::fail "the $side slew run shows no $side edge"
        }
        set edge [lindex $edges 0]
        set half [expr {[dict get $pump i_$side] / 2}]
        set rises [measure::after [measure::crossings $times $held $half rise] $edge]
        if {[llength $rises] == 0 || [lindex $rises 0] > $edge + 1e-9} {
            bench::fail "the $side current does not reach half its value within 1 ns of its switch edge"
        }
        dict set result ${side}_switch [expr {[lindex $rises 0] - $edge}]
        if {[catch {
            set moving [model::period_change $times $held [expr {$first + 0.4e-9}] [expr {$first + 1.2e-9}] $ref_period]
            set quiet [model::period_change $times $held [expr {$first + 5.45e-9}] [expr {$first + 6.25e-9}] $ref_period]
        } message]} {
            bench::fail $message
        }
        dict set result ${side}_capacitance [expr {-($moving - $quiet) / $slew_step}]
    }

    set zero [expr {[dict get $pump up_delay] + [dict get $result up_switch] - [dict get $pump dn_delay] - [dict get $result dn_switch]}]
    if {[catch {model::pulse_gains $transfer_offsets $charges $zero [dict get $pump i_up] [dict get $pump i_dn]} gains]} {
        bench::fail $gains
    }
    set result [dict merge $result $gains]
    bench::note [format "pump switches: up %.1f ps, dn %.1f ps to half current; charge left inside per volt moved: up %.3f pF, dn %.3f pF" \
        [expr {[dict get $result up_switch] * 1e12}] [expr {[dict get $result dn_switch] * 1e12}] \
        [expr {[dict get $result up_capacitance] * 1e12}] [expr {[dict get $result dn_capacitance] * 1e12}]]
    bench::note [format "pulse gains from %.1f ps: up %s, dn %s" [expr {$zero * 1e12}] \
        [join [lmap gain [dict get $result up_gain] {format %.3f $gain}]] [join [lmap gain [dict get $result dn_gain] {format %.3f $gain}]]]
    return $result
}

# one switch on alone for 3 ns each cycle; in the last cycle vctrl moves 0.15
# V with the pump over 0.5 ns while it is on, and again 5.5 ns later while both
# are off
proc blocks::slew_deck {vctrl side} {
    variable ref_period
    variable slew_cycles
    variable slew_lead
    variable slew_step
    set leading [expr {2e-9 + $ref_period - $slew_lead}]
    set text [pump_head "tinmere pump, $side alone with vctrl moved"]
    append text [expr {$side eq "up" ? [clocks $leading 2e-9 $ref_period] : [clocks 2e-9 $leading $ref_period]}]
    append text "xfilter vctrl preset vmid vdd vss loop_filter\n"
    set first [expr {$leading + ($slew_cycles - 2) * $ref_period}]
    set direction [expr {$side eq "up" ? 1 : -1}]
    set points [list 0 $vctrl]
    foreach {begin level} [list [expr {$first + 0.45e-9}] $vctrl [expr {$first + 0.95e-9}] [expr {$vctrl + $direction * $slew_step}] \
            [expr {$first + 5.5e-9}] [expr {$vctrl + $direction * $slew_step}] [expr {$first + 6e-9}] [expr {$vctrl + 2 * $direction * $slew_step}]] {
        lappend points [bench::volts $begin] [bench::volts $level]
    }
    append text "vhold vctrl 0 pwl([join $points])\n"
    set stop [expr {($slew_cycles - 0.2) * $ref_period}]
    append text [control "tran 5p [bench::volts $stop] 0 5p" "v(ref) v(fb) v(up) v(dn) i(vhold)" "v(ref) v(fb) v(up) v(dn) i(vhold)"]
    return $text
}

# capacitance at vctrl outside the filter at the lock point: the varactor's
# wells with the tank held at vdd by the coil, the idle pump and wiring
proc blocks::control_load {vctrl} {
    set text [deck_head "tinmere control input load" sparse]
    append text "ven en 0 {vdd}\nvfast fast 0 0\nvtrim0 trim0 0 {vdd}\nvtrim1 trim1 0 0\n"
    append text "xbias ibias en fast vtg vvar_a vvar_b vvar_c vsw vmid vdd vss vco_bias\n"
    append text "xvaractor tank_p tank_n vctrl vvar_a vvar_b vvar_c vss vco_varactor\n"
    append text "xcoil tank_p tank_n vdd vss coil\n"
    append text "xpump up upb dn dnb en trim0 trim1 vmid vctrl vdd vss charge_pump\n"
    append text "vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}\n"
    foreach {node load} {vctrl 10f vvar_a 10f vvar_b 10f vvar_c 10f vmid 15f} {
        append text "cw$node $node vss $load\n"
    }
    append text "vtest vctrl 0 dc [bench::volts $vctrl] ac 1\n"
    foreach {segment level} {a 1.1 b 0.7 c 0.3} {
        append text ".nodeset v(xvaractor.gate_p_$segment)={vdd-$level} v(xvaractor.gate_n_$segment)={vdd-$level}\n"
    }
    append text [control "ac lin 1 100meg 100meg" "i(vtest)" "real(i(vtest)) imag(i(vtest))"]
    lassign [bench::simulate control_load $text 1e8 3] frequencies real_part imaginary_part
    set capacitance [expr {-[lindex $imaginary_part 0] / (2 * acos(-1) * [lindex $frequencies 0])}]
    if {![string is double -strict $capacitance] || $capacitance <= 0 || $capacitance > 5e-12} {
        bench::fail "the control input's load reads $capacitance F"
    }
    bench::note [format "control input load at %.3f V: %.3f pF" $vctrl [expr {$capacitance * 1e12}]]
    return $capacitance
}

# pump enabled 2 ns after a reference edge with vctrl held at the lock point,
# fb 400 ps late and then early; the pump has its own enable node because en
# also starts the bias cell that gives vmid
proc blocks::pump_enable {vctrl} {
    variable vdd
    variable ref_period
    variable pump_edge
    set enable_at 12e-9
    set stop 65e-9
    set first 1e-9
    set runs {}
    foreach shift {400e-12 -400e-12} name {up dn} {
        set text [string map {"xpump up upb dn dnb en " "xpump up upb dn dnb pump_en "} \
            [pump_head "tinmere pump enabled late, $name side"]]
        append text "vpump_en pump_en_source 0 pwl(0 0 [bench::volts $enable_at] 0 [bench::volts [expr {$enable_at + $pump_edge}]] {vdd})\n"
        append text "rpump_en pump_en_source pump_en 1k\n"
        append text [clocks 2e-9 [expr {2e-9 + $shift}] $ref_period]
        append text "xfilter vctrl preset vmid vdd vss loop_filter\n"
        append text "vhold vctrl 0 [bench::volts $vctrl]\n"
        append text [control "tran 20p [bench::volts $stop]" "v(pump_en) i(vhold)" "v(pump_en) i(vhold)"]
        lappend runs enable_$name $text $stop
    }

    # charge of each cycle from 1 ns before its reference edge
    set count [expr {int(($stop - $first) / $ref_period)}]
    set delays {}
    foreach table [simulate_batches $runs 3] sign {1 -1} name {up dn} {
        lassign $table times level current
        set rise [measure::crossings $times $level [expr {$vdd / 2}] rise]
        if {[llength $rise] != 1} {
            bench::fail "pump_en crossed mid-rail [llength $rise] times in the $name enable run"
        }
        set charges [lrepeat $count 0.0]
        foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $current 0 end-1] i1 [lrange $current 1 end] {
            set bin [expr {int(floor((0.5 * ($t0 + $t1) - $first) / $ref_period))}]
            if {$bin < 0 || $bin >= $count} continue
            lset charges $bin [expr {[lindex $charges $bin] + 0.5 * ($i0 + $i1) * ($t1 - $t0)}]
        }
        set starts {}
        for {set index 0} {$index < $count} {incr index} {
            lappend starts [expr {$first + $index * $ref_period}]
        }
        if {$sign * [lindex $charges end] <= 0} {
            bench::fail "net charge [lindex $charges end] C has the wrong sign in the $name enable run"
        }
        if {[catch {measure::enable_time [lindex $rise 0] $starts $charges 0.03} delay]} {
            bench::fail "$name enable run: $delay"
        }
        lappend delays $delay
    }
    set delay [measure::worst $delays]
    bench::note [format "pump enable: within 3%% of its settled charge %.1f ns after pump_en (up %.1f ns, dn %.1f ns)" \
        [expr {$delay * 1e9}] [expr {[lindex $delays 0] * 1e9}] [expr {[lindex $delays 1] * 1e9}]]
    return $delay
}

# admittance of loop_filter from vctrl to the supplies; C1 + C2 at 1 kHz,
# C2 at 1 GHz, then R and C1 from 1/(Y - jwC2) = R + 1/(jwC1) at the zero
proc blocks::filter {vctrl} {
    variable vdd
    set text [deck_head "tinmere loop filter admittance" sparse]
    append text "xfilter vctrl preset vmid vdd vss loop_filter\n"
    append text "vpreset preset 0 0\nvmid vmid 0 [bench::volts [expr {$vdd / 2}]]\n"
    append text "vtest vctrl 0 dc [bench::volts $vctrl] ac 1\n"
    append text [control "ac dec 20 1k 1g" "i(vtest)" "real(i(vtest)) imag(i(vtest))"]
    set table [bench::simulate filter $text 1e9 3]
    lassign $table frequencies real_part imaginary_part
    set pi [expr {acos(-1)}]

    set total [expr {-[lindex $imaginary_part 0] / (2 * $pi * [lindex $frequencies 0])}]
    set c2 [expr {-[lindex $imaginary_part end] / (2 * $pi * [lindex $frequencies end])}]
    set result ""
    foreach frequency $frequencies g $real_part b $imaginary_part {
        set omega [expr {2 * $pi * $frequency}]
        # the current into vtest is -Y
        set g [expr {-$g}]
        set b [expr {-$b - $omega * $c2}]
        set magnitude [expr {$g * $g + $b * $b}]
        if {$g <= 0 || $b <= 0} continue
        set resistance [expr {$g / $magnitude}]
        set c1 [expr {$magnitude / ($omega * $b)}]
        # nearest point to the zero, where both parts are best resolved
        set distance [expr {abs(log($omega * $resistance * $c1))}]
        if {$result eq "" || $distance < [lindex $result 0]} {
            set result [list $distance $resistance $c1]
        }
    }
    if {$result eq ""} {
        bench::fail "the filter's admittance gives no positive R and C1 at any frequency"
    }
    lassign $result distance r c1
    if {$r <= 0 || $c1 <= 0 || $c2 <= 0 || abs($c1 + $c2 - $total) > 0.05 * $total} {
        bench::fail [format "filter fit is inconsistent: R %.4g, C1 %.4g, C2 %.4g, C1 + C2 at 1 kHz %.4g" $r $c1 $c2 $total]
    }
    bench::note [format "loop filter: R %.3f kohm, C1 %.2f pF, C2 %.3f pF" [expr {$r / 1e3}] [expr {$c1 * 1e12}] [expr {$c2 * 1e12}]]
    return [dict create r $r c1 $c1 c2 $c2]
}

# vctrl free on the filter and the varactor's wells, fb at the static offset;
# the amplitude at fref after a straight line through the cycles is removed
proc blocks::ripple {vctrl static} {
    variable vdd
    variable ref_period
    variable ripple_cycles
    variable fref
    set text [pump_head "tinmere pump and filter ripple in lock"]
    append text [clocks 2e-9 [expr {2e-9 + $static}] $ref_period]
    append text "xfilter vctrl preset vmid vdd vss loop_filter\n"
    append text "xvaractor tank_p tank_n vctrl vvar_a vvar_b vvar_c vss vco_varactor\n"
    append text "xcoil tank_p tank_n vdd vss coil\n"
    append text "cwvctrl vctrl vss 20f\n"
    set conditions [list "v(vctrl)=[bench::volts $vctrl]"]
    foreach node [lrange [bench::filter_nodes $bench::netlist] 1 end] {
        lappend conditions "v(xfilter.$node)=[bench::volts $vctrl]"
    }
    append text ".ic [join $conditions]\n"
    append text ".nodeset v(xvaractor.gate_p_a)={vdd-1.1} v(xvaractor.gate_n_a)={vdd-1.1}\n"
    append text ".nodeset v(xvaractor.gate_p_b)={vdd-0.7} v(xvaractor.gate_n_b)={vdd-0.7}\n"
    append text ".nodeset v(xvaractor.gate_p_c)={vdd-0.3} v(xvaractor.gate_n_c)={vdd-0.3}\n"
    set stop [expr {$ripple_cycles * $ref_period + 2e-9}]
    append text [control "tran 5p [bench::volts $stop] 0 5p" "v(vctrl)" "v(vctrl)"]
    set table [bench::simulate ripple $text $stop 2]
    lassign $table times level

    set start [expr {$stop - 4 * $ref_period}]
    set kept_times {}
    set kept {}
    foreach time $times value $level {
        if {$time >= $start} {
            lappend kept_times $time
            lappend kept $value
        }
    }
    set first [lindex $kept 0]
    set slope [expr {([lindex $kept end] - $first) / ([lindex $kept_times end] - [lindex $kept_times 0])}]
    set flat {}
    foreach time $kept_times value $kept {
        lappend flat [expr {$value - $slope * ($time - $start)}]
    }
    set amplitude [measure::tone_amplitude $kept_times $flat $start $fref]
    bench::note [format "vctrl ripple at fref %.3f mV, drift %.2f mV per cycle" [expr {$amplitude * 1e3}] [expr {$slope * $ref_period * 1e3}]]
    return $amplitude
}

# the vctrl ripple feeds bench model's reference spur alone
proc blocks::measure {{with_ripple 1} {neighbours 1}} {
    variable vdd
    variable vmid
    variable headroom
    variable target
    variable inductance
    variable lock_window
    variable ref_period
    variable fref
    variable divide

    set fits [tuning 1 $neighbours]
    set band [dict get $fits band]
    set centre [dict get $fits centre]
    set name [expr {$band < $centre ? "below" : $band > $centre ? "above" : "fitted"}]
    set curve [dict get $fits $name]

    # bench loop holds the band pins at the locked code, so the model never
    # reads the neighbouring curves. They take the locked band's to fill the card.
    if {!$neighbours} {
        foreach other {below fitted above} {
            if {$other ne $name} {
                dict set fits $other $curve
                dict set fits ${other}_outside [dict get $fits ${name}_outside]
            }
        }
        bench::note "neighbouring bands not run, the model's neighbours carry band $band's curve"
    }
    set low $headroom
    set high [expr {$vdd - $headroom}]
    if {[catch {model::vctrl_for $inductance $curve $vmid $target $low $high} vctrl]} {
        bench::fail $vctrl
    }
    set kvco [model::kvco $inductance $curve $vmid $vctrl]
    bench::note [format "lock in band %d at %.4f V, Kvco %.1f MHz/V" $band $vctrl [expr {$kvco / 1e6}]]

    # ends of the window that the search leaves lock in, about the band's vmid
    # frequency; an end that the band cannot reach is judged at the end of the
    # control range, where the band runs out
    set middle [model::frequency $inductance $curve $vmid $vmid]
    set points [list lock $vctrl]
    foreach side {-1 1} name {low high} {
        set edge [expr {$middle + $side * $lock_window}]
        if {[catch {model::vctrl_for $inductance $curve $vmid $edge $low $high} end]} {
            set end [expr {$side < 0 ? $low : $high}]
            bench::note [format "the window's %s end at %.4f GHz lies beyond band %d's reach, taken at %.3f V" \
                $name [expr {$edge / 1e9}] $band $end]
        }
        lappend points $name $end
    }

    set pump [pump $vctrl]
    dict set pump pump_enable [pump_enable $vctrl]
    set pump [dict merge $pump [transfer $vctrl $pump]]
    dict set pump vctrl_load [control_load $vctrl]
    set filter [filter $vctrl]
    set divider [divider_delay $band $vctrl]
    set ripple [expr {$with_ripple ? [ripple $vctrl [dict get $pump static]] : ""}]

    set fit [dict merge $pump $filter [dict create \
        inductance $inductance vdd $bench::vdd vmid $vmid fref $fref divide $divide \
        band $band centre $centre vctrl $vctrl kvco $kvco divider_delay $divider \
        cubic_low $low cubic_high $high outside [outside_points] \
        points $points ripple $ripple] [dict remove $fits band centre]]
    dict set fit delay [expr {$ref_period / 2 + $divider + ([dict get $pump up_delay] + [dict get $pump dn_delay]) / 2}]
    return $fit
}

# bandwidth and phase margin at the lock point and both ends of the window
proc blocks::stability {fit} {
    set loop [dict create icp [expr {([dict get $fit i_up] + [dict get $fit i_dn]) / 2}] \
        divide [dict get $fit divide] delay [dict get $fit delay] \
        r [dict get $fit r] c1 [dict get $fit c1] c2 [dict get $fit c2]]
    set result {}
    foreach {name vctrl} [dict get $fit points] {
        set curve [dict get $fit [dict get $fit curve_name]]
        dict set loop kvco [model::kvco [dict get $fit inductance] $curve [dict get $fit vmid] $vctrl]
        if {[catch {model::bandwidth_margin $loop} figures]} {
            bench::fail $figures
        }
        lassign $figures bandwidth margin
        bench::note [format "%s at %.4f V: Kvco %.1f MHz/V, bandwidth %.3f MHz, phase margin %.1f deg, loop delay %.2f ns" \
            $name $vctrl [expr {[dict get $loop kvco] / 1e6}] [expr {$bandwidth / 1e6}] $margin [expr {[dict get $fit delay] * 1e9}]]
        lappend result $name $bandwidth $margin
    }
    return $result
}

# reset released at 100 ns, lock awaited for 25 us at a 20 ps step, which
# still prints a lock that misses the 20 us limit; the run is held to 10
# minutes because a stalled co-simulation never ends by itself
proc blocks::coldstart {fit} {
    set source [file join $bench::root rtl tinmere_ctrl.sv]
    if {![file exists $source]} {
        bench::fail "no $source, so the cold start cannot run"
    }
    set compiled [file join $bench::work tinmere_ctrl]
    if {[catch {exec iverilog -g2012 -o $compiled $source 2>@1} message]} {
        bench::fail "iverilog failed on $source: $message"
    }
    if {[catch {model::controller_ports $source} ports]} {
        bench::fail $ports
    }
    set release 100e-9
    set stop 25e-6
    if {[catch {model::coldstart_deck $fit $compiled $ports $release $stop 20e-12} text]} {
        bench::fail $text
    }
    set deck [bench::write_deck coldstart $text]
    set log [file join $bench::work coldstart.log]
    if {[catch {exec timeout 600 ngspice -b $deck >& $log} message]} {
        bench::fail "ngspice failed on coldstart.sp ($message), see $log"
    }
    lassign [bench::check_run coldstart $stop 3] times lock
    set edges [measure::crossings $times $lock [expr {$bench::vdd / 2}] rise]
    if {[llength $edges] == 0} {
        bench::note [format "lock was not asserted within %.0f us of reset in the model" [expr {($stop - $release) * 1e6}]]
        return
    }
    puts [format "coldstart_us = %.2f" [expr {([lindex $edges 0] - $release) * 1e6}]]
}

proc blocks::noise_budget {fit} {
    set script [file join $bench::root model noise_budget.py]
    if {![file exists $script]} {
        bench::fail "no $script, so the random jitter cannot be estimated"
    }
    set path [file join $bench::work loop_parameters.txt]
    set handle [open $path w]
    foreach {key value} [list kvco_hz_per_v [dict get $fit kvco] \
            icp_a [expr {([dict get $fit i_up] + [dict get $fit i_dn]) / 2}] \
            r_ohm [dict get $fit r] c1_f [dict get $fit c1] c2_f [dict get $fit c2] \
            delay_s [dict get $fit delay] fref_hz [dict get $fit fref] divide [dict get $fit divide] \
            band [dict get $fit band] vctrl_v [dict get $fit vctrl] overlap_s [dict get $fit overlap]] {
        puts $handle "$key = $value"
    }
    close $handle
    set folder [file join $bench::work noise]
    file mkdir $folder
    if {[catch {exec python3 $script --loop $path --work $folder 2>@1} output]} {
        bench::fail "noise budget failed: $output"
    }
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            puts "$name = $value"
            lappend found $name
        } elseif {[string trim $line] ne ""} {
            puts $line
        }
    }
    foreach name {rj_ps osc_pn_1mhz_dbc} {
        if {$name ni $found} {
            bench::fail "noise budget printed no $name"
        }
    }

    # phase noise by source, for scripts/plots.tcl
    set table [file join $folder phase_noise.txt]
    if {[catch {measure::read_table $table 8} columns]} {
        bench::fail "noise budget: $columns"
    }
}

# the whole transistor run at the corners of whole_corners, and elsewhere the
# settling run with the ten transistor cycles in its place; TINMERE_WHOLE_LOOP
# set to 1 or 0 chooses the whole run or the settling run at every corner
proc blocks::whole_run {} {
    variable whole_corners
    if {![info exists ::env(TINMERE_WHOLE_LOOP)] || $::env(TINMERE_WHOLE_LOOP) eq ""} {
        return [expr {$bench::corner in $whole_corners}]
    }
    if {$::env(TINMERE_WHOLE_LOOP) ni {0 1}} {
        bench::fail "TINMERE_WHOLE_LOOP is '$::env(TINMERE_WHOLE_LOOP)', not 0 or 1"
    }
    return $::env(TINMERE_WHOLE_LOOP)
}

# the transistor runs that start wrote, or the settling run in place of the
# whole run, then the fitted model from the state at the step against the
# step answer
proc blocks::loop {fit started} {
    variable model_step
    set result [loop::collect $started]
    set whole [dict get $started whole]
    if {!$whole} {
        if {[dict get $result band] != [dict get $fit band]} {
            bench::note "the transistor search found band [dict get $result band], the fits band [dict get $fit band]"
        }
        set result [dict merge $result [settling::run $fit]]
        dict set result band [dict get $fit band]
        bench::note "lock, wander, spur and model figures from the settling run (behavioural oscillator and divider), counts and signs from ten transistor cycles"
    } else {
        bench::note "every figure from the whole transistor run"
    }
    dict set result whole $whole
    foreach key {band step_edge start_error aligned_error step_transient aligned} {
        if {![dict exists $result $key]} {
            bench::fail "the loop runs gave no $key"
        }
    }
    loop::report $result

    # the model starts where the step's feedback edge is 2 ns and the divider's
    # delay ahead of it
    set time [expr {[dict get $result step_edge] - [dict get $fit divider_delay] - 2e-9}]
    lassign [loop::filter_state [dict get $result aligned] $time] vctrl c1_top
    set state [dict create band [dict get $result band] vctrl $vctrl c1_top $c1_top \
        start_error [dict get $result start_error] aligned_error [dict get $result aligned_error]]
    bench::note [format "model from vctrl %.4f V, c1_top %.4f V, offsets %.1f ps stepped and %.1f ps aligned" \
        $vctrl $c1_top [expr {[dict get $state start_error] * 1e12}] [expr {[dict get $state aligned_error] * 1e12}]]
    set transient [dict get $result step_transient]
    set bench::work [file join $bench::work model]
    if {[catch {model::agreement $fit $state $transient $model_step} agreement]} {
        bench::fail $agreement
    }
    lassign $agreement error model_times transistor_times
    bench::note [format "to a half and a fifth of the step: model %.1f and %.1f ns, %s %.1f and %.1f ns" \
        {*}[lmap time $model_times {expr {$time * 1e9}}] [expr {$whole ? "transistors" : "settling run"}] \
        {*}[lmap time $transistor_times {expr {$time * 1e9}}]]
    puts [format "model_error_pct = %.2f" $error]
}

# bandwidth and phase margin from the fits they need alone, the short bench of
# a fault that must move a model row
proc blocks::gain {} {
    variable vdd
    variable vmid
    variable headroom
    variable target
    variable inductance
    variable lock_window
    variable ref_period
    variable divide

    set fits [tuning 0 0]
    set band [dict get $fits band]
    set centre [dict get $fits centre]
    set name [expr {$band < $centre ? "below" : $band > $centre ? "above" : "fitted"}]
    set curve [dict get $fits $name]
    set low $headroom
    set high [expr {$vdd - $headroom}]
    if {[catch {model::vctrl_for $inductance $curve $vmid $target $low $high} vctrl]} {
        bench::fail $vctrl
    }
    set points [list lock $vctrl]
    set middle [model::frequency $inductance $curve $vmid $vmid]
    foreach side {-1 1} end_name {low high} {
        set edge [expr {$middle + $side * $lock_window}]
        if {[catch {model::vctrl_for $inductance $curve $vmid $edge $low $high} end]} {
            set end [expr {$side < 0 ? $low : $high}]
        }
        lappend points $end_name $end
    }

    # the supply term at the window's ends runs beside the fits
    set ends [list [dict get $points low] [dict get $points high]]
    set supply [pump_supply::start $ends window]
    set pump [pump $vctrl 0]
    set filter [filter $vctrl]
    set divider [divider_delay $band $vctrl]
    set fit [dict merge $pump $filter $fits [dict create inductance $inductance vmid $vmid divide $divide \
        points $points curve_name $name]]
    dict set fit delay [expr {$ref_period / 2 + $divider + ([dict get $pump up_delay] + [dict get $pump dn_delay]) / 2}]
    foreach {point bandwidth margin} [stability $fit] {
        puts [format "bw_mhz = %.3f" [expr {$bandwidth / 1e6}]]
        puts [format "pm_deg = %.2f" $margin]
    }

    # a supply run whose tables fail a check leaves its figure out, so that
    # its row fails without voiding the margins; with a sixth of the pump
    # current (the reference-resistor fault) the quiet run misses the lock
    # point by 22 ps at tt
    set phases {}
    foreach {level phase current} [pump_supply::finish $supply] end_name {low high} {
        if {$phase eq ""} {
            bench::note "no supply term at the window's $end_name end: $current"
            continue
        }
        bench::note [format "detector and pump supply term at the window's %s end, %.4f V: %.3f ps over %.3f mA" \
            $end_name $level [expr {$phase * 1e12}] [expr {$current * 1e3}]]
        lappend phases $phase
    }
    if {[llength $phases] == 2} {
        puts [format "pump_supply_window_ps = %.4g" [expr {[measure::worst $phases] * 1e12}]]
    }
}

# the supply term of the window runs over the control range, three runs at
# a time, as a table of vctrl (V), term (ps) and current (mA) for
# scripts/pump_supply_curve.tcl; no figures
proc blocks::pump_supply_curve {} {
    variable vdd
    variable headroom
    set count 9
    set levels {}
    for {set index 0} {$index < $count} {incr index} {
        lappend levels [expr {$headroom + ($vdd - 2 * $headroom) * $index / ($count - 1)}]
    }
    set rows {}
    for {set first 0} {$first < $count} {incr first 3} {
        set started [pump_supply::start [lrange $levels $first [expr {$first + 2}]] curve]
        foreach {level phase current} [pump_supply::finish $started] {
            if {$phase eq ""} {
                bench::fail $current
            }
            bench::note [format "detector and pump supply term at %.4f V: %.3f ps over %.3f mA" \
                $level [expr {$phase * 1e12}] [expr {$current * 1e3}]]
            lappend rows [format "%.4f %.4f %.4f" $level [expr {$phase * 1e12}] [expr {$current * 1e3}]]
        }
    }
    set handle [open [file join $bench::work pump_supply_curve.txt] w]
    puts $handle [join $rows \n]
    close $handle
}

proc blocks::main {mode} {
    variable parallel
    set folder $bench::work

    # TINMERE_PUMP_CURVE=1 runs the supply term's curve alone, outside CI
    if {[info exists ::env(TINMERE_PUMP_CURVE)] && $::env(TINMERE_PUMP_CURVE) ne ""} {
        if {$mode ne "gain" || $::env(TINMERE_PUMP_CURVE) ne "1"} {
            bench::fail "TINMERE_PUMP_CURVE is '$::env(TINMERE_PUMP_CURVE)' in bench $mode, only 1 in bench gain"
        }
        cd $folder
        pump_supply_curve
        return
    }
    # bench gain is the short bench of a fault, which runs its three corners
    # alone after the rows, so it takes more cores
    if {$mode eq "gain"} {
        set parallel 3
        cd $folder
        gain
        return
    }
    if {$mode eq "loop"} {
        foreach library {transistor_loop.tcl settling_loop.tcl} {
            set path [file join $bench::root benches lib $library]
            if {![file exists $path]} {
                bench::fail "no $path, so the loop cannot run"
            }
            uplevel #0 [list source $path]
        }

        # the transistor runs start first and the fits run beside them; beside
        # the whole run the fits take fewer cores, because the lock run is the
        # longest path. The fits and the settling run lie on that path too, so
        # every run of bench loop keeps the normal priority
        set bench::priority 0
        set whole [whole_run]
        if {$whole} {
            set parallel 1
        }
        set started [loop::start $whole]

        # block and model runs in a folder of their own, apart from the transistor loop's
        set bench::work [file join $folder model]
        file mkdir $bench::work
    }
    cd $bench::work
    set fit [measure [expr {$mode eq "model"}] [expr {$mode eq "model"}]]
    set band [dict get $fit band]
    set centre [dict get $fit centre]
    dict set fit curve_name [expr {$band < $centre ? "below" : $band > $centre ? "above" : "fitted"}]

    # the fit as the logic bench reads it, for scripts/model_fit.tcl to copy
    set handle [open [file join $bench::work fit.txt] w]
    puts -nonewline $handle [model::fit_text $fit]
    close $handle

    if {$mode eq "model"} {
        foreach {name bandwidth margin} [stability $fit] {
            puts [format "bw_mhz = %.3f" [expr {$bandwidth / 1e6}]]
            puts [format "pm_deg = %.2f" $margin]
        }
        if {[catch {model::spur_dbc [dict get $fit kvco] [dict get $fit ripple] [dict get $fit fref]} spur]} {
            bench::fail $spur
        }
        puts [format "spur_dbc = %.2f" $spur]
        coldstart $fit
        noise_budget $fit
    } else {
        set bench::work $folder
        cd $folder
        loop $fit $started
    }
}

blocks::main $mode
bench::time_note
