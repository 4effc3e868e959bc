set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]

set wave [wave::read [file join $env(SIGNOFF_DIR) core.txt]]
set time [wave::column $wave time]
set first [wave::column $wave v(cmp1)]
set second [wave::column $wave v(cmp6)]
set level [expr {$env(SIGNOFF_VDD) / 2.0}]

# swaps timed from the middle of each 1 us ramp
foreach swap {50.5e-6 110.5e-6} {
    set result [measure::swap_time $time $first $second $level $swap [expr {$swap + 60e-6}]]
    puts "selection_us = [expr {[dict get $result time] * 1e6}]"
}

# wiring capacitance of the layout, read from the netlist that was simulated
if {![info exists env(SIGNOFF_NETLIST)] || ![file exists $env(SIGNOFF_NETLIST)]} {
    error "SIGNOFF_NETLIST does not name the extracted netlist"
}
set nets {v_c}
for {set c 0} {$c < 8} {incr c} {lappend nets v_i$c}
set capacitance [measure::net_capacitance_ff $env(SIGNOFF_NETLIST) $nets]
foreach net $nets {
    puts [format "c_%s_ff = %.2f" $net [dict get $capacitance $net]]
}
puts [format "c_v_i_max_ff = %.2f" [tcl::mathfunc::max {*}[lmap net [lrange $nets 1 end] {dict get $capacitance $net}]]]
