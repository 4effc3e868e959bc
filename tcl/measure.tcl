namespace eval measure {
    variable hysteresis 0.05
}

# checked record, returns the axis direction
proc measure::series {xs ys {name y}} {
    if {[llength $xs] < 2} {
        return -code error "record has [llength $xs] points, at least 2 are needed"
    }
    set direction [wave::check_axis x $xs]
    wave::check_values $name $ys [llength $xs]
    return $direction
}

proc measure::number {name value} {
    if {![wave::finite $value]} {
        return -code error "$name = $value is not a finite number"
    }
    return $value
}

proc measure::flag_index {name value count} {
    if {![string is integer -strict $value] || $value < -1 || $value >= $count} {
        return -code error "$name = $value is not a flag index (0 to [expr {$count - 1}])"
    }
    return $value
}

proc measure::check_flags {flags count} {
    if {[llength $flags] == 0} {
        return -code error "no flags given"
    }
    set index 0
    foreach flag $flags {
        wave::check_values "flag $index" $flag $count
        incr index
    }
}

# both window ends must lie on the record
proc measure::check_window {xs direction t0 t1} {
    number t0 $t0
    number t1 $t1
    if {$t0 > $t1} {
        return -code error "window \[$t0, $t1\] is reversed"
    }
    wave::segment $xs $direction $t0
    wave::segment $xs $direction $t1
}

# crossings of a checked record as {x rise|fall} pairs
proc measure::level_crossings {xs ys level} {
    set result {}
    set last_side 0
    set previous_side 0
    set arrival {}
    set index 0
    foreach x $xs y $ys {
        set side [expr {$y > $level ? 1 : ($y < $level ? -1 : 0)}]
        if {$side == 0} {
            if {$previous_side != 0} {
                set arrival $x
            }
        } else {
            if {$last_side != 0 && $side != $last_side} {
                if {$previous_side == 0} {
                    set at $arrival
                } else {
                    set x0 [lindex $xs $index-1]
                    set y0 [lindex $ys $index-1]
                    set at [expr {$x0 + ($x - $x0) * ($level - $y0) / double($y - $y0)}]
                }
                lappend result [list $at [expr {$side > 0 ? "rise" : "fall"}]]
            }
            set last_side $side
        }
        set previous_side $side
        incr index
    }
    return $result
}

proc measure::crossings {xs ys level dir} {
    if {$dir ni {rise fall both}} {
        return -code error "direction $dir is not rise, fall or both"
    }
    number level $level
    series $xs $ys
    set result {}
    foreach crossing [level_crossings $xs $ys $level] {
        lassign $crossing x sense
        if {$dir eq "both" || $dir eq $sense} {
            lappend result $x
        }
    }
    return $result
}

# edges of a checked record, with hysteresis around the level
proc measure::level_edges {xs ys level} {
    variable hysteresis
    set band [expr {abs($level) * $hysteresis}]
    set high [expr {$level + $band}]
    set low [expr {$level - $band}]

    set result {}
    set state 0
    set rise {}
    set fall {}
    set index 0
    foreach x $xs y $ys {
        if {$index > 0} {
            set x0 [lindex $xs $index-1]
            set y0 [lindex $ys $index-1]
            if {$y0 < $level && $y >= $level || $y0 > $level && $y <= $level} {
                if {$y == $level} {
                    set at $x
                } else {
                    set at [expr {$x0 + ($x - $x0) * ($level - $y0) / double($y - $y0)}]
                }
                if {$y > $y0} {
                    set rise $at
                } else {
                    set fall $at
                }
            }
        }
        if {$y >= $high && $state != 1} {
            if {$state == -1} {
                lappend result [list $rise rise]
            }
            set state 1
        } elseif {$y <= $low && $state != -1} {
            if {$state == 1} {
                lappend result [list $fall fall]
            }
            set state -1
        }
        incr index
    }
    return $result
}

proc measure::edges {xs ys level {t0 ""} {t1 ""}} {
    number level $level
    if {$level == 0} {
        return -code error "edges need a nonzero level for the hysteresis band"
    }
    set direction [series $xs $ys]
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$t0 eq ""} {
        set t0 [expr {min($first, $last)}]
    }
    if {$t1 eq ""} {
        set t1 [expr {max($first, $last)}]
    }
    check_window $xs $direction $t0 $t1

    set result {}
    foreach edge [level_edges $xs $ys $level] {
        set x [lindex $edge 0]
        if {$x >= $t0 && $x <= $t1} {
            lappend result $edge
        }
    }
    return $result
}

# trapezoid average of a checked, increasing record
proc measure::average {xs ys t0 t1} {
    if {$t0 >= $t1} {
        return -code error "window \[$t0, $t1\] is empty"
    }
    set start [wave::segment $xs 1 $t0]
    set stop [wave::segment $xs 1 $t1]
    set t0 [expr {max($t0, [lindex $xs 0])}]
    set t1 [expr {min($t1, [lindex $xs end])}]
    if {$t0 >= $t1} {
        return -code error "window \[$t0, $t1\] is empty on the record"
    }
    set y0 [wave::lookup $xs $ys 1 $t0]
    set y1 [wave::lookup $xs $ys 1 $t1]

    if {$start == $stop} {
        return [expr {($y0 + $y1) / 2.0}]
    }
    set next [lindex $xs $start+1]
    set area [expr {($y0 + [lindex $ys $start+1]) / 2.0 * ($next - $t0)}]
    for {set index [expr {$start + 1}]} {$index < $stop} {incr index} {
        set xa [lindex $xs $index]
        set xb [lindex $xs $index+1]
        set area [expr {$area + ([lindex $ys $index] + [lindex $ys $index+1]) / 2.0 * ($xb - $xa)}]
    }
    set area [expr {$area + ([lindex $ys $stop] + $y1) / 2.0 * ($t1 - [lindex $xs $stop])}]
    return [expr {$area / ($t1 - $t0)}]
}

proc measure::mean {xs ys t0 t1} {
    if {[series $xs $ys] < 0} {
        return -code error "mean needs an increasing axis"
    }
    number t0 $t0
    number t1 $t1
    return [average $xs $ys $t0 $t1]
}

proc measure::period_averages {xs ys t0 period count} {
    if {[series $xs $ys] < 0} {
        return -code error "period averages need an increasing axis"
    }
    number t0 $t0
    number period $period
    if {$period <= 0} {
        return -code error "period = $period is not positive"
    }
    if {![string is integer -strict $count] || $count < 1} {
        return -code error "count = $count is not a positive integer"
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$t0 + $k * $period}]
        lappend result [average $xs $ys $start [expr {$start + $period}]]
    }
    return $result
}

proc measure::max_deviation_pct {values reference} {
    if {[llength $values] == 0} {
        return -code error "no values to compare"
    }
    number reference $reference
    if {$reference == 0} {
        return -code error "reference is zero"
    }
    set worst 0.0
    foreach value $values {
        number value $value
        set worst [expr {max($worst, abs($value - $reference) / double(abs($reference)) * 100.0)}]
    }
    return $worst
}

proc measure::yield_point {xs ramp ys level} {
    number level $level
    set direction [series $xs $ys flag]
    wave::check_values ramp $ramp [llength $xs]
    if {[lindex $ys 0] <= $level} {
        return -code error "holder flag starts at or below the level"
    }
    foreach crossing [level_crossings $xs $ys $level] {
        lassign $crossing x sense
        if {$sense eq "fall"} {
            return [wave::lookup $xs $ramp $direction $x]
        }
    }
    return -code error "holder flag never falls through the level"
}

proc measure::settle_time {xs reference_ys reference_level flags winner level} {
    number reference_level $reference_level
    number level $level
    series $xs $reference_ys reference
    check_flags $flags [llength $xs]
    flag_index winner $winner [llength $flags]
    if {$winner < 0} {
        return -code error "winner = -1 is not a flag index"
    }

    # reference edge
    set start {}
    foreach crossing [level_crossings $xs $reference_ys $reference_level] {
        if {[lindex $crossing 1] eq "rise"} {
            set start [lindex $crossing 0]
            break
        }
    }
    if {$start eq ""} {
        return -code error "reference never rises through $reference_level"
    }

    # final pattern and the last change into it
    set settled {}
    set index 0
    foreach flag $flags {
        set final [lindex $flag end]
        if {$index == $winner ? $final <= $level : $final >= $level} {
            set expected [expr {$index == $winner ? "high" : "low"}]
            return -code error "flag pattern is wrong at the end of the record (flag $index is not $expected)"
        }
        set changes [level_crossings $xs $flag $level]
        if {[llength $changes] > 0} {
            set x [lindex $changes end 0]
            if {$settled eq "" || $x > $settled} {
                set settled $x
            }
        }
        incr index
    }
    if {$settled eq ""} {
        return -code error "flag pattern holds from the start of the record, no settling edge"
    }
    return [expr {$settled - $start}]
}

proc measure::pattern_errors {xs flags level samples} {
    number level $level
    if {[llength $xs] < 2} {
        return -code error "record has [llength $xs] points, at least 2 are needed"
    }
    set direction [wave::check_axis x $xs]
    check_flags $flags [llength $xs]
    if {[llength $samples] == 0} {
        return -code error "no samples given"
    }

    set errors 0
    foreach sample $samples {
        if {[llength $sample] != 2} {
            return -code error "sample {$sample} is not a {time index} pair"
        }
        lassign $sample time expected
        number "sample time" $time
        flag_index "expected index" $expected [llength $flags]
        set index 0
        set good 1
        foreach flag $flags {
            set value [wave::lookup $xs $flag $direction $time]
            if {$index == $expected ? $value <= $level : $value >= $level} {
                set good 0
            }
            incr index
        }
        if {!$good} {
            incr errors
        }
    }
    return $errors
}

proc measure::swap_time {xs flag_a flag_b level t_swap t_end} {
    number level $level
    if {$level == 0} {
        return -code error "edges need a nonzero level for the hysteresis band"
    }
    set direction [series $xs $flag_a "flag A"]
    wave::check_values "flag B" $flag_b [llength $xs]
    check_window $xs $direction $t_swap $t_end

    set first {}
    set count 0
    foreach name {A B} flag [list $flag_a $flag_b] {
        set after {}
        foreach edge [level_edges $xs $flag $level] {
            set x [lindex $edge 0]
            if {$x > $t_swap && $x <= $t_end} {
                lappend after $x
            }
        }
        if {[llength $after] == 0} {
            return -code error "flag $name shows no edge after the swap"
        }
        lappend first [lindex $after 0]
        incr count [llength $after]
    }
    set time [expr {max([lindex $first 0], [lindex $first 1]) - $t_swap}]
    return [dict create time $time chatter [expr {$count - 2}]]
}

proc measure::glitches {xs flags level t0 t1} {
    number level $level
    if {$level == 0} {
        return -code error "edges need a nonzero level for the hysteresis band"
    }
    if {[llength $xs] < 2} {
        return -code error "record has [llength $xs] points, at least 2 are needed"
    }
    set direction [wave::check_axis x $xs]
    check_flags $flags [llength $xs]
    check_window $xs $direction $t0 $t1

    set count 0
    foreach flag $flags {
        foreach edge [level_edges $xs $flag $level] {
            set x [lindex $edge 0]
            if {$x >= $t0 && $x <= $t1} {
                incr count
            }
        }
    }
    return $count
}

# Switch point of a monotonic test by bisection. probe is a command prefix
# that is called with x appended and returns true where the cell is flagged.
# The bracket ends narrower than tolerance and its middle is returned.
proc measure::bisect {low high tolerance probe} {
    number low $low
    number high $high
    number tolerance $tolerance
    if {$low >= $high || $tolerance <= 0} {
        return -code error "bisection needs low < high and a positive tolerance"
    }
    if {[flagged $probe $low]} {
        return -code error "flagged at the start of the span, [format %.6g $low]"
    }
    if {![flagged $probe $high]} {
        return -code error "no switch point within the span up to [format %.6g $high]"
    }
    while {$high - $low > $tolerance} {
        set middle [expr {($low + $high) / 2.0}]
        if {[flagged $probe $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc measure::flagged {probe x} {
    set answer [uplevel #0 [linsert $probe end $x]]
    if {![string is boolean -strict $answer]} {
        return -code error "probe gave no boolean at [format %.6g $x]: $answer"
    }
    return [string is true $answer]
}

# capacitors of an extracted netlist on each named net, coupling included, in fF
proc measure::net_capacitance_ff {path nets} {
    set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set total [dict create]
    foreach net $nets {
        dict set total $net 0.0
    }
    set channel [open $path r]
    set count 0
    while {[gets $channel line] >= 0} {
        if {![string match -nocase {c*} $line]} {
            continue
        }
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([afpnum]?)\s*$} $line -> a b value unit]
                || ![string is double -strict $value]} {
            close $channel
            return -code error "capacitor line not understood: $line"
        }
        set farad [expr {$value * ($unit eq "" ? 1.0 : [dict get $scale [string tolower $unit]])}]
        foreach net [lsort -unique [list $a $b]] {
            if {[dict exists $total $net]} {
                dict set total $net [expr {[dict get $total $net] + $farad * 1e15}]
            }
        }
        incr count
    }
    close $channel
    if {$count == 0} {
        return -code error "$path holds no capacitor, so it is not an extracted netlist"
    }
    return $total
}

# shares of the first and second neighbours on both sides of the centre,
# each the mean of the two sides over the centre's current
proc measure::neighbour_shares {currents centre} {
    set count [llength $currents]
    if {![string is integer -strict $centre] || $centre < 2 || $centre > $count - 3} {
        return -code error "centre $centre needs two cells on each side of $count"
    }
    foreach current $currents {
        number current $current
        if {$current <= 0} {
            return -code error "current $current does not reach its v_i"
        }
    }
    set middle [lindex $currents $centre]
    set shares {}
    foreach distance {1 2} {
        set left [lindex $currents [expr {$centre - $distance}]]
        set right [lindex $currents [expr {$centre + $distance}]]
        lappend shares [expr {($left + $right) / 2.0 / $middle}]
    }
    return $shares
}

# space constant of an unbounded line from its first neighbour's share,
# a1 + 1/a1 = 2 + 1/lambda
proc measure::space_constant {share} {
    number share $share
    if {$share <= 0 || $share >= 1} {
        return -code error "share $share is not between 0 and 1"
    }
    return [expr {$share / pow(1.0 - $share, 2)}]
}

# flags of one operating point: the single cell above the level, -1 for none,
# -2 for more than one
proc measure::lone_flag {levels level} {
    number level $level
    set flagged {}
    set index 0
    foreach value $levels {
        number "flag $index" $value
        if {$value > $level} {
            lappend flagged $index
        }
        incr index
    }
    if {$index == 0} {
        return -code error "no flags given"
    }
    switch [llength $flagged] {
        0 {return -1}
        1 {return [lindex $flagged 0]}
        default {return -2}
    }
}
