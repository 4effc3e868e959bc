namespace eval test_measure {}

# wrdata layout, padded names over %e rows
proc test_measure::write {path columns} {
    set channel [open $path w]
    set names [dict keys $columns]
    puts $channel [join [lmap name $names {format " %-14s" $name}] ""]
    set count [llength [lindex [dict values $columns] 0]]
    for {set row 0} {$row < $count} {incr row} {
        puts $channel [join [lmap name $names {format " %.7e " [lindex [dict get $columns $name] $row]}] ""]
    }
    close $channel
    return $path
}

proc test_measure::grid {start stop step} {
    set count [expr {round(($stop - $start) / $step)}]
    set result {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend result [expr {$start + $k * $step}]
    }
    return $result
}

# piecewise linear {x y x y ...}, held flat beyond its ends
proc test_measure::pwl {xs points} {
    lmap x $xs {
        set y [expr {$x < [lindex $points 0] ? [lindex $points 1] : [lindex $points end]}]
        foreach {xa ya} [lrange $points 0 end-2] {xb yb} [lrange $points 2 end] {
            if {$x >= $xa && $x <= $xb} {
                set y [expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}]
                break
            }
        }
        set y
    }
}

proc test_measure::same {list expected tol} {
    if {[llength $list] != [llength $expected]} {
        return 0
    }
    foreach a $list b $expected {
        if {![near $a $b $tol]} {
            return 0
        }
    }
    return 1
}

# cases run inside a proc to keep their variables local
proc test_measure::run {} {
    set cases [file join $::root tests cases measure]
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] jerwin-measure-[pid]]
    file mkdir $scratch

    # crossings of a triangle, 0 to 1 V and back twice over 4 us
    set time [grid 0.0 4e-6 1e-8]
    set triangle [pwl $time {0 0 1e-6 1 2e-6 0 3e-6 1 4e-6 0}]
    check measure.crossings.rise {
        same [measure::crossings $time $triangle 0.25 rise] {0.25e-6 2.25e-6} 1e-15
    }
    check measure.crossings.fall {
        same [measure::crossings $time $triangle 0.25 fall] {1.75e-6 3.75e-6} 1e-15
    }
    check measure.crossings.both {
        same [measure::crossings $time $triangle 0.25 both] {0.25e-6 1.75e-6 2.25e-6 3.75e-6} 1e-15
    }
    check measure.crossings.on_level_once {
        expr {[measure::crossings {0 1 2 3 4} {0 0.5 1 0.5 0} 0.5 rise] eq {1}
              && [measure::crossings {0 1 2 3 4} {0 0.5 1 0.5 0} 0.5 fall] eq {3}}
    }
    check measure.crossings.touch_is_not_crossing {
        expr {[measure::crossings {0 1 2 3} {0 0.5 0.5 0} 0.5 both] eq {}}
    }
    check measure.crossings.sweep_order {
        same [measure::crossings {5 4 3 2} {0 0 1 1} 0.5 rise] {3.5} 1e-12
    }
    check measure.crossings.integer_record {
        same [measure::crossings {0 1} {0 2} 1 rise] {0.5} 1e-12
    }
    check_error measure.crossings.direction {measure::crossings {0 1} {0 1} 0.5 up} "*not rise, fall or both*"
    check_error measure.crossings.nan {measure::crossings {0 1 2} {0 nan 1} 0.5 rise} "*not a finite number at point 1*"

    # dither inside the band is one edge, not three crossings
    set xs {0 1 2 3 4 5 6 7 8 9 10}
    set dither {0 0 0.49 0.51 0.49 0.51 1 1 0.49 0 0}
    check measure.edges.dither {
        set edges [measure::edges $xs $dither 0.5]
        expr {[llength [measure::crossings $xs $dither 0.5 both]] == 4 && [llength $edges] == 2
              && [lindex $edges 0 1] eq "rise" && [near [lindex $edges 0 0] 4.5 1e-12]
              && [lindex $edges 1 1] eq "fall" && [near [lindex $edges 1 0] [expr {7 + 0.5 / 0.51}] 1e-12]}
    }
    check measure.edges.band_is_five_percent {
        # 0.46 and 0.54 lie just outside a 5 % band around 0.5 V
        set edges [measure::edges {0 1 2 3 4 5} {0 0.46 0.54 0.46 0.54 1} 0.5]
        expr {[lmap edge $edges {lindex $edge 1}] eq {rise fall rise}}
    }
    check measure.edges.window {
        set edges [measure::edges $xs $dither 0.5 5 10]
        expr {[llength $edges] == 1 && [lindex $edges 0 1] eq "fall"}
    }
    check_error measure.edges.window_outside {measure::edges $xs $dither 0.5 -1 10} "*outside the record*"
    check_error measure.edges.window_reversed {measure::edges $xs $dither 0.5 8 2} "*reversed*"
    check_error measure.edges.zero_level {measure::edges $xs $dither 0} "*nonzero level*"

    # mean of a 2 V pulse, 10 ns edges, 0.25 us at half height in a 1 us period
    set time [grid 0.0 2e-6 1e-8]
    set pulse [pwl $time {0 0 1e-7 0 1.1e-7 2 3.5e-7 2 3.6e-7 0 1.1e-6 0 1.11e-6 2 1.35e-6 2 1.36e-6 0}]
    set path [write [file join $scratch pulse.txt] [dict create time $time v(pulse) $pulse]]
    set pulse_wave [wave::read $path]
    set time [wave::column $pulse_wave time]
    set pulse [wave::column $pulse_wave v(pulse)]
    check measure.mean.duty {
        near [measure::mean $time $pulse 0.0 1e-6] 0.5 1e-6
    }
    check measure.mean.interpolated_ends {
        # starts halfway up the rising edge at 1 V
        set expected [expr {((1.0 + 2.0) / 2 * 0.5e-8 + 2.0 * 1.9e-7) / 1.95e-7}]
        near [measure::mean $time $pulse 1.05e-7 3e-7] $expected 1e-6
    }
    check measure.mean.inside_one_step {
        near [measure::mean $time $pulse 1.02e-7 1.04e-7] 0.6 1e-6
    }
    check_error measure.mean.empty {measure::mean $time $pulse 5e-7 5e-7} "*empty*"
    check_error measure.mean.outside {measure::mean $time $pulse 1.5e-6 2.5e-6} "*outside the record*"
    check_error measure.mean.sweep {measure::mean {3 2 1} {0 1 2} 1 3} "*increasing axis*"

    # half-period averages of 1 + sin are 1 +- 2/pi
    set period 1e-6
    set time [grid 0.0 2e-6 5e-9]
    set sine [lmap t $time {expr {1.0 + sin(2 * acos(-1) * $t / $period)}}]
    check measure.period_averages.sine {
        set high [expr {1.0 + 2.0 / acos(-1)}]
        set low [expr {1.0 - 2.0 / acos(-1)}]
        same [measure::period_averages $time $sine 0.0 [expr {$period / 2}] 4] [list $high $low $high $low] 1e-4
    }
    check measure.period_averages.full {
        same [measure::period_averages $time $sine 0.0 $period 2] {1.0 1.0} 1e-9
    }
    check measure.period_averages.rounded_end {
        # the last window ends at 1.0000000000000002e-6 in floating point
        same [measure::period_averages {0 1e-6} {1.5 1.5} 1e-8 3.3e-7 3] {1.5 1.5 1.5} 1e-12
    }
    check_error measure.period_averages.past_end {measure::period_averages $time $sine 0.0 $period 3} "*outside the record*"
    check_error measure.period_averages.count {measure::period_averages $time $sine 0.0 $period 0} "*positive integer*"
    check_error measure.period_averages.period {measure::period_averages $time $sine 0.0 -1e-6 2} "*not positive*"

    # largest deviation, first or last, of either sign
    check measure.max_deviation_pct.largest_first {near [measure::max_deviation_pct {103 99.5 100.2} 100] 3.0 1e-9}
    check measure.max_deviation_pct.largest_last {near [measure::max_deviation_pct {99.5 100.2 103} 100] 3.0 1e-9}
    check measure.max_deviation_pct.negative_first {near [measure::max_deviation_pct {96 99.5 102} 100] 4.0 1e-9}
    check measure.max_deviation_pct.negative_last {near [measure::max_deviation_pct {102 99.5 96} 100] 4.0 1e-9}
    check measure.max_deviation_pct.negative_reference {near [measure::max_deviation_pct {-98 -101} -100] 2.0 1e-9}
    check_error measure.max_deviation_pct.empty {measure::max_deviation_pct {} 100} "*no values*"
    check_error measure.max_deviation_pct.zero {measure::max_deviation_pct {1 2} 0} "*reference is zero*"
    check_error measure.max_deviation_pct.nan {measure::max_deviation_pct {1 nan} 1} "*not a finite number*"

    # holder yields as the challenger lead ramps from -5 % to +5 %
    set time [grid 0.0 10e-6 1e-8]
    set lead [lmap t $time {expr {-5.0 + $t * 1e6}}]
    check measure.yield_point.lead {
        near [measure::yield_point $time $lead [pwl $time {0 1.8 6.9e-6 1.8 7.1e-6 0 10e-6 0}] 0.9] 2.0 1e-6
    }
    check_error measure.yield_point.never_falls {
        measure::yield_point $time $lead [pwl $time {0 1.8 10e-6 1.8}] 0.9
    } "*never falls*"
    check_error measure.yield_point.starts_low {
        measure::yield_point $time $lead [pwl $time {0 0 5e-6 1.8 7e-6 0}] 0.9
    } "*starts at or below*"

    # power-up: vdd passes 90 % at 0.9 us, cell 2 wins
    set time [grid 0.0 3e-6 1e-8]
    set vdd [pwl $time {0 0 1e-6 1.8 3e-6 1.8}]
    set low [pwl $time {0 0 3e-6 0}]
    set winner_late [pwl $time {0 0 1.55e-6 0 1.65e-6 1.8 3e-6 1.8}]
    set winner_early [pwl $time {0 0 1.45e-6 0 1.55e-6 1.8 3e-6 1.8}]
    set loser_late [pwl $time {0 0 1.15e-6 0 1.25e-6 1.8 1.65e-6 1.8 1.75e-6 0 3e-6 0}]
    set loser_early [pwl $time {0 0 1.15e-6 0 1.25e-6 1.8 1.35e-6 0 3e-6 0}]
    check measure.settle_time.loser_last {
        near [measure::settle_time $time $vdd 1.62 [list $loser_late $low $winner_early $low] 2 0.9] 0.8e-6 1e-12
    }
    check measure.settle_time.winner_last {
        near [measure::settle_time $time $vdd 1.62 [list $loser_early $low $winner_late $low] 2 0.9] 0.7e-6 1e-12
    }
    check_error measure.settle_time.wrong_winner {
        measure::settle_time $time $vdd 1.62 [list $loser_early $low $winner_late $low] 1 0.9
    } "*wrong at the end*flag 1 is not high*"
    check_error measure.settle_time.two_high {
        measure::settle_time $time $vdd 1.62 [list $winner_early $low $winner_late $low] 2 0.9
    } "*wrong at the end*flag 0 is not low*"
    check_error measure.settle_time.no_reference {
        measure::settle_time $time $low 1.62 [list $loser_early $low $winner_late $low] 2 0.9
    } "*reference never rises*"
    check_error measure.settle_time.bad_index {
        measure::settle_time $time $vdd 1.62 [list $loser_early $low $winner_late $low] 4 0.9
    } "*not a flag index*"

    # one flag at a time, none between 1 us and 1.5 us, two after 2.5 us
    set time [grid 0.0 3e-6 1e-8]
    set flag0 [pwl $time {0 1.8 0.95e-6 1.8 1.05e-6 0 3e-6 0}]
    set flag1 [pwl $time {0 0 1.45e-6 0 1.55e-6 1.8 3e-6 1.8}]
    set flag2 [pwl $time {0 0 2.45e-6 0 2.55e-6 1.8 3e-6 1.8}]
    set flags [list $flag0 $flag1 $flag2]
    check measure.pattern_errors.clean {
        expr {[measure::pattern_errors $time $flags 0.9 {{0.5e-6 0} {1.2e-6 -1} {2e-6 1}}] == 0}
    }
    check measure.pattern_errors.counted {
        # wrong index, a flag where none is expected, and two flags at once
        set samples {{0.5e-6 1} {1.2e-6 -1} {0.2e-6 -1} {2.8e-6 1} {2.8e-6 2} {2e-6 1}}
        expr {[measure::pattern_errors $time $flags 0.9 $samples] == 4}
    }
    check_error measure.pattern_errors.outside {measure::pattern_errors $time $flags 0.9 {{3.5e-6 1}}} "*outside the record*"
    check_error measure.pattern_errors.index {measure::pattern_errors $time $flags 0.9 {{1e-6 3}}} "*not a flag index*"
    check_error measure.pattern_errors.none {measure::pattern_errors $time $flags 0.9 {}} "*no samples*"

    # swap at 2 us, one flag moves after 0.1 us and the other after 0.4 us
    set time [grid 0.0 4e-6 1e-8]
    set fast_fall [pwl $time {0 1.8 2.05e-6 1.8 2.15e-6 0 4e-6 0}]
    set slow_rise [pwl $time {0 0 2.35e-6 0 2.45e-6 1.8 4e-6 1.8}]
    set fast_rise [pwl $time {0 0 2.05e-6 0 2.15e-6 1.8 4e-6 1.8}]
    set slow_fall [pwl $time {0 1.8 2.35e-6 1.8 2.45e-6 0 4e-6 0}]
    set chatter [pwl $time {0 0 0.5e-6 0 0.6e-6 1.8 0.7e-6 0 2.05e-6 0 2.15e-6 1.8 2.25e-6 0 2.35e-6 0 2.45e-6 1.8 4e-6 1.8}]
    check measure.swap_time.a_first {
        set result [measure::swap_time $time $fast_fall $slow_rise 0.9 2e-6 4e-6]
        expr {[near [dict get $result time] 0.4e-6 1e-12] && [dict get $result chatter] == 0}
    }
    check measure.swap_time.b_first {
        set result [measure::swap_time $time $slow_fall $fast_rise 0.9 2e-6 4e-6]
        expr {[near [dict get $result time] 0.4e-6 1e-12] && [dict get $result chatter] == 0}
    }
    check measure.swap_time.chatter {
        # the pulse at 0.6 us comes before the swap and is not counted
        set result [measure::swap_time $time $fast_fall $chatter 0.9 2e-6 4e-6]
        expr {[near [dict get $result time] 0.1e-6 1e-12] && [dict get $result chatter] == 2}
    }
    check_error measure.swap_time.no_edge {
        measure::swap_time $time $fast_fall [pwl $time {0 0 4e-6 0}] 0.9 2e-6 4e-6
    } "*flag B shows no edge*"
    check_error measure.swap_time.edge_past_end {
        measure::swap_time $time $slow_fall $fast_rise 0.9 2e-6 2.3e-6
    } "*flag A shows no edge*"

    check measure.glitches.all {
        expr {[measure::glitches $time [list $chatter $fast_fall] 0.9 0.5e-6 3e-6] == 6}
    }
    check measure.glitches.window {
        expr {[measure::glitches $time [list $chatter $fast_fall] 0.9 0.6e-6 3e-6] == 5}
    }
    check measure.glitches.quiet {
        expr {[measure::glitches $time [list $chatter $fast_fall] 0.9 3e-6 4e-6] == 0}
    }
    check_error measure.glitches.outside {measure::glitches $time [list $chatter] 0.9 0 5e-6} "*outside the record*"
    check_error measure.glitches.short_flag {measure::glitches $time [list {0 1}] 0.9 0 1e-6} "*flag 0 has 2 points*"

    file delete -force $scratch
}

test_measure::run

# bisection against a known threshold
proc test_measure::above {threshold x} {
    expr {$x >= $threshold}
}
proc test_measure::garbled {x} {
    return "v(flag0) = nan"
}
set test_measure::calls 0
proc test_measure::counted {threshold x} {
    incr test_measure::calls
    expr {$x >= $threshold}
}

check measure.bisect.known {
    near [measure::bisect 13e-9 27e-9 5e-12 {test_measure::above 20.4e-9}] 20.4e-9 3e-12
}
check measure.bisect.below_nominal {
    near [measure::bisect 13e-9 27e-9 5e-12 {test_measure::above 19.2e-9}] 19.2e-9 3e-12
}
check measure.bisect.tolerance {
    set test_measure::calls 0
    measure::bisect 0 1 0.01 {test_measure::counted 0.3}
    expr {$test_measure::calls == 9}
}
check_error measure.bisect.flagged_at_start {
    measure::bisect 13e-9 27e-9 5e-12 {test_measure::above 10e-9}
} "*flagged at the start*"
check_error measure.bisect.beyond_span {
    measure::bisect 13e-9 27e-9 5e-12 {test_measure::above 30e-9}
} "*no switch point*"
check_error measure.bisect.garbled_probe {
    measure::bisect 13e-9 27e-9 5e-12 test_measure::garbled
} "*no boolean*"
check_error measure.bisect.empty_span {
    measure::bisect 27e-9 13e-9 5e-12 {test_measure::above 20e-9}
} "*low < high*"

# extracted capacitance of named nets
set test_measure::netlists [file join $::root tests cases netlist]
check measure.capacitance.known {
    set result [measure::net_capacitance_ff [file join $test_measure::netlists two_nets.spice] {a b}]
    expr {abs([dict get $result a] - 4.0) < 1e-9 && abs([dict get $result b] - 6.0) < 1e-9}
}
check measure.capacitance.order {
    set result [measure::net_capacitance_ff [file join $test_measure::netlists two_nets.spice] {b a}]
    expr {abs([dict get $result a] - 4.0) < 1e-9 && abs([dict get $result b] - 6.0) < 1e-9}
}
check measure.capacitance.absent_net {
    set result [measure::net_capacitance_ff [file join $test_measure::netlists two_nets.spice] {a q}]
    expr {[dict get $result q] == 0.0}
}
check_error measure.capacitance.garbled {
    measure::net_capacitance_ff [file join $test_measure::netlists garbled.spice] {a b}
} "*not understood*"
check_error measure.capacitance.no_capacitor {
    measure::net_capacitance_ff [file join $test_measure::netlists no_capacitor.spice] {a b}
} "*no capacitor*"
check_error measure.capacitance.missing_file {
    measure::net_capacitance_ff [file join $test_measure::netlists absent.spice] {a b}
} "*couldn't open*"

# neighbour shares and the space constant of a line
namespace eval test_measure {
    set kernel {}
    foreach cell {0 1 2 3 4 5 6 7} {
        lappend kernel [expr {20e-9 * pow(0.382, abs($cell - 3))}]
    }
}
check measure.neighbour_shares.kernel {
    lassign [measure::neighbour_shares $test_measure::kernel 3] first second
    expr {abs($first - 0.382) < 1e-9 && abs($second - 0.382 * 0.382) < 1e-9}
}
check measure.neighbour_shares.left_larger {
    lassign [measure::neighbour_shares {1 2 3 10 1 0.5 0.2 0.1} 3] first second
    expr {abs($first - 0.2) < 1e-12 && abs($second - 0.125) < 1e-12}
}
check measure.neighbour_shares.right_larger {
    lassign [measure::neighbour_shares {0.1 0.2 0.5 1 10 3 2 1} 4] first second
    expr {abs($first - 0.2) < 1e-12 && abs($second - 0.125) < 1e-12}
}
check_error measure.neighbour_shares.edge {measure::neighbour_shares {1 2 3 4 5 6 7 8} 1} "*two cells on each side*"
check_error measure.neighbour_shares.reversed {measure::neighbour_shares {1 2 -3 10 1 0.5 0.2 0.1} 3} "*does not reach*"
check_error measure.neighbour_shares.garbled {measure::neighbour_shares {1 2 x 10 1 0.5 0.2 0.1} 3} "*not a finite number*"
check measure.space_constant.settings {
    expr {abs([measure::space_constant [expr {3 - sqrt(8)}]] - 0.25) < 1e-12
        && abs([measure::space_constant [expr {2 - sqrt(3)}]] - 0.5) < 1e-12
        && abs([measure::space_constant [expr {(3 - sqrt(5)) / 2}]] - 1.0) < 1e-12}
}
check_error measure.space_constant.whole {measure::space_constant 1} "*not between 0 and 1*"
check_error measure.space_constant.nan {measure::space_constant nan} "*not a finite number*"
check measure.lone_flag.one {expr {[measure::lone_flag {0 0 1.8 0.1} 0.9] == 2}}
check measure.lone_flag.two {expr {[measure::lone_flag {1.8 0 0 1.7} 0.9] == -2}}
check measure.lone_flag.none {expr {[measure::lone_flag {0 0.2 0.1 0} 0.9] == -1}}
check_error measure.lone_flag.empty {measure::lone_flag {} 0.9} "*no flags*"
check_error measure.lone_flag.garbled {measure::lone_flag {0 1.8 nan} 0.9} "*not a finite number*"
