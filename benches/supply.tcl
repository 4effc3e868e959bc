set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]

set wave [wave::read [file join $env(SIGNOFF_DIR) supply.txt]]
set time [wave::column $wave time]

# vsup reports the current into its positive pin, so the draw is negative
set draw {}
foreach current [wave::column $wave i(vsup)] {
    lappend draw [expr {-$current}]
}

puts "idd_ua = [expr {[measure::mean $time $draw 40e-6 60e-6] * 1e6}]"
