namespace eval vcd {}

# one-bit nets of a vcd file, as a dict of name to {time value} changes in
# seconds, the $dumpvars values at time 0
proc vcd::read {path} {
    if {![file isfile $path]} {
        return -code error "vcd file $path does not exist"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set units {s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15}
    if {![regexp {\$timescale\s+([0-9]+)\s*([munpf]?s)\s+\$end} $text -> count unit]} {
        return -code error "vcd file $path has no timescale"
    }
    set tick [expr {$count * [dict get $units $unit]}]

    set names [dict create]
    foreach {-> id name} [regexp -all -inline {\$var\s+\S+\s+1\s+(\S+)\s+(\S+)\s+\$end} $text] {
        dict set names $id $name
    }
    if {[dict size $names] == 0} {
        return -code error "vcd file $path declares no nets"
    }
    set changes [dict create]
    dict for {id name} $names {
        dict set changes $name {}
    }

    set body [string range $text [string first "\$enddefinitions" $text] end]
    set time 0.0
    foreach token [lrange [regexp -all -inline {\S+} $body] 2 end] {
        if {$token in {$dumpvars $end}} {
            continue
        }
        if {[string index $token 0] eq "#"} {
            set time [expr {[string range $token 1 end] * $tick}]
            continue
        }
        set value [string index $token 0]
        set id [string range $token 1 end]
        if {$value ni {0 1 x z} || ![dict exists $names $id]} {
            return -code error "vcd file $path: token $token not understood"
        }
        dict lappend changes [dict get $names $id] [list $time $value]
    }
    return $changes
}

proc vcd::net {changes name} {
    if {![dict exists $changes $name]} {
        return -code error "net $name is not in the vcd file"
    }
    return [dict get $changes $name]
}

# value of a net just after time, x before its first change
proc vcd::at {changes name time} {
    set value x
    foreach change [net $changes $name] {
        if {[lindex $change 0] > $time} {
            break
        }
        set value [lindex $change 1]
    }
    return $value
}

# times at which a net goes from one level to another
proc vcd::edges {changes name from to} {
    set result {}
    set previous x
    foreach change [net $changes $name] {
        lassign $change time value
        if {$previous eq $from && $value eq $to} {
            lappend result $time
        }
        set previous $value
    }
    return $result
}

proc vcd::rises {changes name} {
    edges $changes $name 0 1
}

proc vcd::falls {changes name} {
    edges $changes $name 1 0
}

# rises of a clock after one time and up to another
proc vcd::clocks {changes name after until} {
    set count 0
    foreach rise [rises $changes $name] {
        if {$rise > $after && $rise <= $until} {
            incr count
        }
    }
    return $count
}

# the eight 4-bit trim codes just after a time, from nets codeK_B_l
proc vcd::codes {changes time} {
    set codes {}
    for {set cell 0} {$cell < 8} {incr cell} {
        set code 0
        foreach bit {0 1 2 3} {
            set value [at $changes code${cell}_${bit}_l $time]
            if {$value ni {0 1}} {
                return -code error "code bit $cell.$bit is $value at [format %.6g $time] s"
            }
            incr code [expr {$value << $bit}]
        }
        lappend codes $code
    }
    return $codes
}
