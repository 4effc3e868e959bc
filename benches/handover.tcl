set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]

set wave [wave::read [file join $env(SIGNOFF_DIR) handover.txt]]
set time [wave::column $wave time]
set flags [wave::flags $wave]
set level [expr {$env(SIGNOFF_VDD) / 2.0}]

# flags just before each falling clock edge
puts "errors = [measure::pattern_errors $time $flags $level {{199e-6 2} {399e-6 3}}]"

# reset release to the new winner's flag
set rises [measure::crossings $time [lindex $flags 3] $level rise]
set after [lmap rise $rises {expr {$rise > 300e-6 ? $rise : [continue]}}]
if {[llength $after] == 0} {
    puts "cell 3 is not flagged after the reset release"
} else {
    puts "handover_us = [expr {([lindex $after 0] - 300e-6) * 1e6}]"
}
