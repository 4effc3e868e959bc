set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]

set wave [wave::read [file join $env(SIGNOFF_DIR) dac.txt]]
set time [wave::column $wave time]
set current [wave::column $wave i(vsense)]
set nominal 20e-9

# current into v_i over the last 20 us of each 200 us code window
# A spread of a twentieth of an lsb within a window means that the current
# has not settled or that the integration rings, so it fails the run.
set codes {0 1 2 4 8 15}
foreach code $codes window {0 1 2 3 4 5} {
    set start [expr {200e-6 * $window + 179e-6}]
    set stop [expr {$start + 20e-6}]
    set sunk($code) [measure::mean $time $current $start $stop]
    set inside {}
    foreach t $time i $current {
        if {$t >= $start && $t <= $stop} {lappend inside $i}
    }
    set spread [expr {[tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside]}]
    if {$spread > 0.05 * 0.02 * $nominal} {
        error [format "current into v_i spreads by %.4f nA at code %d" [expr {$spread * 1e9}] $code]
    }
}

set lsb [expr {($sunk(15) - $sunk(0)) / 15.0}]
puts [format "code0_na = %.4f" [expr {$sunk(0) * 1e9}]]
foreach bit {0 1 2 3} {
    set step [expr {$sunk([expr {1 << $bit}]) - $sunk(0)}]
    puts [format "bit%d_na = %.4f" $bit [expr {$step * 1e9}]]
    puts [format "bit%d_lsb = %.4f" $bit [expr {$step / $lsb}]]
}
puts [format "code15_na = %.4f" [expr {$sunk(15) * 1e9}]]
puts [format "lsb_pct = %.4f" [expr {$lsb / $nominal * 100.0}]]

# held level, from the winner replica
puts [format "v_i_v = %.4f" [measure::mean $time [wave::column $wave v(v_i)] 179e-6 199e-6]]
puts [format "v_c_v = %.4f" [measure::mean $time [wave::column $wave v(v_c)] 179e-6 199e-6]]

# wiring capacitance on v_i, read from the netlist that was simulated
if {![info exists env(SIGNOFF_NETLIST)] || ![file exists $env(SIGNOFF_NETLIST)]} {
    error "SIGNOFF_NETLIST does not name the extracted netlist"
}
set capacitance [measure::net_capacitance_ff $env(SIGNOFF_NETLIST) {v_i}]
puts [format "c_v_i_ff = %.2f" [dict get $capacitance v_i]]
