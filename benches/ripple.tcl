set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]

set wave [wave::read [file join $env(SIGNOFF_DIR) ripple.txt]]
set time [wave::column $wave time]
set flags [wave::flags $wave]
set winner [wave::column $wave i(vreplica)]

# timing of the deck
set reference_start 1e-6
set ripple_start 5e-6
set frequency [measure::number ripple_hz $env(SIGNOFF_RIPPLE_HZ)]
if {$frequency <= 0} {
    error "ripple frequency $frequency is not positive"
}
set period [expr {1.0 / $frequency}]
set ripple_time [expr {max(20e-6, 20.0 * $period)}]
set count [expr {int(floor($ripple_time * $frequency + 1e-6))}]
set ripple_end [expr {$ripple_start + $ripple_time}]

set level [expr {$env(SIGNOFF_VDD) / 2.0}]
puts "glitches = [measure::glitches $time $flags $level $reference_start $ripple_end]"

set reference [measure::mean $time $winner $reference_start $ripple_start]
set averages [measure::period_averages $time $winner $ripple_start $period $count]
puts "iwin_dev_pct = [measure::max_deviation_pct $averages $reference]"
