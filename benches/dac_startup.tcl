set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]

set wave [wave::read [file join $env(SIGNOFF_DIR) dac_startup.txt]]
set time [wave::column $wave time]
set supply [wave::column $wave v(vdd)]
set ramped [lindex [measure::crossings $time $supply [expr {0.9 * $env(SIGNOFF_VDD)}] rise] 0]
if {$ramped eq ""} {
    error "the supply never reaches 90%"
}

# settled once the full-scale current stays within 1% of its final value
set settle 0.0
foreach name {i(vvi0) i(vvi7)} {
    set current [lmap value [wave::column $wave $name] {expr {abs($value)}}]
    set final [lindex $current end]
    foreach bound [list [expr {0.99 * $final}] [expr {1.01 * $final}]] {
        set crossings [measure::crossings $time $current $bound both]
        if {[llength $crossings] > 0} {
            set settle [expr {max($settle, [lindex $crossings end] - $ramped)}]
        }
    }
}
if {$settle <= 0.0 || $settle > 0.9 * ([lindex $time end] - $ramped)} {
    error "the dac current does not settle within the record"
}
puts [format "full_scale_na = %.4f" [expr {[lindex $current end] * 1e9}]]
puts [format "settle_ms = %.3f" [expr {$settle * 1e3}]]
