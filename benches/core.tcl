set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]

# Sum of the extracted capacitors on each net, coupling included, in fF.
# Any capacitor line that does not parse fails the run.
proc net_capacitance_ff {path nets} {
    set scale {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set total [dict create]
    foreach net $nets {dict set total $net 0.0}
    set channel [open $path r]
    set count 0
    while {[gets $channel line] >= 0} {
        if {![string match -nocase {c*} $line]} {continue}
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([afpnum]?)\s*$} $line -> a b value unit]} {
            close $channel
            return -code error "capacitor line not understood: $line"
        }
        set farad [expr {$value * ($unit eq "" ? 1.0 : [dict get $scale [string tolower $unit]])}]
        foreach net [list $a $b] {
            if {[dict exists $total $net]} {dict set total $net [expr {[dict get $total $net] + $farad * 1e15}]}
        }
        incr count
    }
    close $channel
    if {$count == 0} {
        return -code error "$path holds no capacitor, so it is not an extracted netlist"
    }
    return $total
}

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
set capacitance [net_capacitance_ff $env(SIGNOFF_NETLIST) $nets]
foreach net $nets {
    puts [format "c_%s_ff = %.2f" $net [dict get $capacitance $net]]
}
