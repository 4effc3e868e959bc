# errors of the function bench: samples at the end of each window

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]

set wave [wave::read [file join $env(SIGNOFF_DIR) function.txt]]
set time [wave::column $wave time]
set flags [wave::flags $wave]

# hysteresis off, 24 nA leads; then on, 30 nA leads
set samples {}
for {set cell 0} {$cell < 8} {incr cell} {
    lappend samples [list [expr {(40 * $cell + 38) * 1e-6}] $cell]
}
for {set cell 0} {$cell < 8} {incr cell} {
    lappend samples [list [expr {(320 + 40 * $cell + 38) * 1e-6}] $cell]
}

# holder against a weaker challenger, reset, calibration, live sensors
lappend samples {678e-6 7} {695e-6 -1} {778e-6 5} {868e-6 3}

puts "errors = [measure::pattern_errors $time $flags [expr {$env(SIGNOFF_VDD) / 2.0}] $samples]"
