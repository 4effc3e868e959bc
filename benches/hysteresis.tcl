set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]

namespace eval hysteresis {}

# samples from t0 to t1 of the named columns
proc hysteresis::window {wave time t0 t1 names} {
    set before [lsearch -sorted -real -bisect $time $t0]
    set last [lsearch -sorted -real -bisect $time $t1]
    if {$before < 0 || $t1 > [lindex $time end] || $last - $before < 2} {
        return -code error "window \[$t0, $t1\] is not inside the record"
    }
    set first [expr {$before + 1}]
    set result [list [lrange $time $first $last]]
    foreach name $names {
        lappend result [lrange [wave::column $wave $name] $first $last]
    }
    return $result
}

set wave [wave::read [file join $env(SIGNOFF_DIR) hysteresis.txt]]
set time [wave::column $wave time]
set level [expr {$env(SIGNOFF_VDD) / 2.0}]

# cell 2 holds while cell 5 ramps, then the reverse
set yields {}
foreach {holder challenger t0 t1} {2 5 40e-6 560e-6 5 2 600e-6 1100e-6} {
    set names [list v(flag$holder) @iin$holder\[current\] @iin$challenger\[current\]]
    lassign [hysteresis::window $wave $time $t0 $t1 $names] xs flag held ramped
    set lead {}
    foreach hold $held ramp $ramped {
        lappend lead [expr {($ramp / $hold - 1.0) * 100.0}]
    }
    lappend yields [measure::yield_point $xs $lead $flag $level]
}
foreach yield $yields {
    puts "yield_pct = $yield"
}
