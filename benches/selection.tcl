set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]

set wave [wave::read [file join $env(SIGNOFF_DIR) selection.txt]]
set time [wave::column $wave time]
set first [wave::column $wave v(flag1)]
set second [wave::column $wave v(flag6)]
set level [expr {$env(SIGNOFF_VDD) / 2.0}]

# swaps timed from the middle of each 1 us ramp
set times {}
set chatter 0
foreach swap {50.5e-6 110.5e-6} {
    set result [measure::swap_time $time $first $second $level $swap [expr {$swap + 60e-6}]]
    lappend times [expr {[dict get $result time] * 1e6}]
    incr chatter [dict get $result chatter]
}
foreach swap_time $times {
    puts "time_us = $swap_time"
}
puts "chatter = $chatter"
