set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]

set wave [wave::read [file join $env(SIGNOFF_DIR) startup.txt]]
set time [wave::column $wave time]
set supply [wave::column $wave v(vdd)]
set flags [wave::flags $wave]

set vdd $env(SIGNOFF_VDD)
set settle [measure::settle_time $time $supply [expr {0.9 * $vdd}] $flags 4 [expr {$vdd / 2.0}]]
puts "settle_us = [expr {$settle * 1e6}]"
