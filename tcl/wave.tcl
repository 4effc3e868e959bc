namespace eval wave {
    variable number_pattern {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    # ends within this fraction of the span are taken as on the record, so
    # that a window end computed as t0 + k * period does not fail on rounding
    variable span_tolerance 1e-9
}

proc wave::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) <= 1.7976931348623157e308}} inside]} {
        return 0
    }
    return $inside
}

# parse one field of a wrdata file
proc wave::number {text} {
    variable number_pattern
    if {![regexp $number_pattern $text] || [scan $text %g value] != 1} {
        return -code error "not a number"
    }
    if {![finite $value]} {
        return -code error "not a finite number"
    }
    return $value
}

# whole text of a file that must exist and be readable
proc wave::text {path {what file}} {
    if {![file exists $path]} {
        return -code error "$what $path does not exist"
    }
    if {![file isfile $path]} {
        return -code error "$what $path is not a file"
    }
    if {[catch {open $path r} channel]} {
        return -code error "$what $path cannot be read: $channel"
    }
    set text [::read $channel]
    close $channel
    return $text
}

proc wave::read {path} {
    set text [wave::text $path "wave file"]

    set names {}
    set rows 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # header
        if {[llength $names] == 0} {
            foreach name $fields {
                if {![catch {number $name}]} {
                    return -code error "wave file $path has no header (line $line_number starts with numbers)"
                }
                if {$name in $names} {
                    return -code error "wave file $path repeats column $name in its header"
                }
                lappend names $name
            }
            set values [dict create]
            foreach name $names {
                dict set values $name {}
            }
            set axis [lindex $names 0]
            continue
        }

        # data row
        if {[llength $fields] != [llength $names]} {
            return -code error "wave file $path line $line_number has [llength $fields] fields, header has [llength $names]"
        }
        foreach name $names field $fields {
            if {[catch {number $field} value]} {
                return -code error "wave file $path line $line_number column $name: $value ($field)"
            }
            dict lappend values $name $value
        }

        # first column order
        set x [lindex [dict get $values $axis] end]
        if {$rows == 1} {
            set direction [expr {$x > $previous || $axis eq "time" ? 1 : -1}]
        }
        if {$rows > 0 && ($x - $previous) * $direction <= 0} {
            set order [expr {$axis eq "time" ? "strictly increasing" : "strictly monotonic"}]
            return -code error "wave file $path line $line_number: $axis is not $order"
        }
        set previous $x
        incr rows
    }

    if {[llength $names] == 0} {
        return -code error "wave file $path has no header"
    }
    if {$rows == 0} {
        return -code error "wave file $path has no data rows"
    }
    return [dict create names $names columns $values]
}

# direction (1 or -1) of a strictly monotonic axis, time must increase
proc wave::check_axis {name xs} {
    if {[llength $xs] == 0} {
        return -code error "axis $name is empty"
    }
    set direction 1
    if {[llength $xs] > 1 && [lindex $xs 1] < [lindex $xs 0]} {
        set direction -1
    }
    if {$name eq "time" && $direction < 0} {
        return -code error "time is not strictly increasing at point 1"
    }
    set previous [lindex $xs 0]
    set index 0
    foreach x $xs {
        if {![finite $x]} {
            return -code error "axis $name has a value that is not a finite number at point $index ($x)"
        }
        if {$index > 0 && ($x - $previous) * $direction <= 0} {
            set order [expr {$name eq "time" ? "strictly increasing" : "strictly monotonic"}]
            return -code error "axis $name is not $order at point $index"
        }
        set previous $x
        incr index
    }
    return $direction
}

proc wave::check_values {name ys count} {
    if {[llength $ys] != $count} {
        return -code error "$name has [llength $ys] points, axis has $count"
    }
    set index 0
    foreach y $ys {
        if {![finite $y]} {
            return -code error "$name has a value that is not a finite number at point $index ($y)"
        }
        incr index
    }
}

proc wave::column {wave name} {
    set columns [dict get $wave columns]
    if {![dict exists $columns $name]} {
        return -code error "column $name is missing (columns: [join [dict get $wave names] {, }])"
    }
    return [dict get $columns $name]
}

# the eight flag columns v(flag0) to v(flag7), in cell order
proc wave::flags {wave} {
    set result {}
    for {set cell 0} {$cell < 8} {incr cell} {
        lappend result [column $wave v(flag$cell)]
    }
    return $result
}

# index i of the segment x(i)..x(i+1) that holds x, for a checked axis
proc wave::segment {xs direction x} {
    variable span_tolerance
    set first [lindex $xs 0]
    set last [lindex $xs end]
    set low [expr {$direction > 0 ? $first : $last}]
    set high [expr {$direction > 0 ? $last : $first}]
    set slack [expr {($high - $low) * $span_tolerance}]
    if {$x < $low - $slack || $x > $high + $slack} {
        return -code error "x = $x is outside the record \[$low, $high\]"
    }
    set count [llength $xs]
    if {$count == 1} {
        return 0
    }

    # binary search
    set lower 0
    set upper [expr {$count - 1}]
    while {$upper - $lower > 1} {
        set middle [expr {($lower + $upper) / 2}]
        if {([lindex $xs $middle] - $x) * $direction <= 0} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    return $lower
}

# interpolation on a checked record
proc wave::lookup {xs ys direction x} {
    set index [segment $xs $direction $x]
    if {[llength $xs] == 1} {
        return [lindex $ys 0]
    }
    set x0 [lindex $xs $index]
    set x1 [lindex $xs $index+1]
    set y0 [lindex $ys $index]
    set y1 [lindex $ys $index+1]
    set fraction [expr {($x - $x0) / double($x1 - $x0)}]
    set fraction [expr {min(1.0, max(0.0, $fraction))}]
    return [expr {$y0 + ($y1 - $y0) * $fraction}]
}

proc wave::at {xs ys x} {
    if {![finite $x]} {
        return -code error "x = $x is not a finite number"
    }
    set direction [check_axis x $xs]
    check_values y $ys [llength $xs]
    return [lookup $xs $ys $direction $x]
}
