#!/usr/bin/env tclsh
# test runner: sources tcl/*.tcl, then every tests/test_*.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed 0
set misses {}

foreach file [lsort [glob -nocomplain -directory [file join $root tcl] *.tcl]] {
    source $file
}

# one case: script must return true
proc check {name script} {
    global passed failed
    if {[catch {uplevel 1 $script} result]} {
        puts "FAIL $name: error: $result"
        incr failed
    } elseif {[string is true -strict $result]} {
        puts "ok   $name"
        incr passed
    } else {
        puts "FAIL $name: returned $result"
        incr failed
    }
}

# one case: script must raise an error whose message matches pattern
proc check_error {name script pattern} {
    global passed failed
    if {![catch {uplevel 1 $script} result]} {
        puts "FAIL $name: no error, returned $result"
        incr failed
    } elseif {[string match -nocase $pattern $result]} {
        puts "ok   $name"
        incr passed
    } else {
        puts "FAIL $name: wrong error: $result"
        incr failed
    }
}

# known miss: printed, never counted as a pass or a failure
proc miss {name reason} {
    global misses
    lappend misses "$name: $reason"
}

proc near {a b tol} {
    expr {abs($a - $b) <= $tol}
}

foreach file [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]] {
    source $file
}

foreach line $misses {
    puts "listed miss $line"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
