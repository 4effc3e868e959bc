set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]

# the selection figures, as on the leaves
puts [exec tclsh [file join $root benches selection.tcl]]

# wiring of the assembled macro, read from the netlist that was simulated
if {![info exists env(SIGNOFF_NETLIST)] || ![file exists $env(SIGNOFF_NETLIST)]} {
    error "SIGNOFF_NETLIST does not name the extracted netlist"
}
set vi {}
set cmp {}
for {set c 0} {$c < 8} {incr c} {
    lappend vi v_i$c
    lappend cmp cmp$c
}
set capacitance [measure::net_capacitance_ff $env(SIGNOFF_NETLIST) [concat $vi $cmp]]
foreach net [concat $vi $cmp] {
    set value [dict get $capacitance $net]
    if {$value <= 0.0} {
        error "$net carries no wiring capacitance in $env(SIGNOFF_NETLIST), so it is not the assembled macro's net"
    }
    puts [format "c_%s_ff = %.2f" $net $value]
}
puts [format "c_v_i_max_ff = %.2f" [tcl::mathfunc::max {*}[lmap net $vi {dict get $capacitance $net}]]]
puts [format "c_cmp_max_ff = %.2f" [tcl::mathfunc::max {*}[lmap net $cmp {dict get $capacitance $net}]]]
