set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]

set wave [wave::read [file join $env(SIGNOFF_DIR) neighbour.txt]]
set time [wave::column $wave time]
set level [expr {$env(SIGNOFF_VDD) / 2.0}]

# cell 3 yields to its neighbour, then to cells 7 and 6
set leads {}
foreach {challenger t0 t1} {4 40e-6 560e-6 7 640e-6 1160e-6 6 1240e-6 1750e-6} {
    set first [expr {[lsearch -sorted -real -bisect $time $t0] + 1}]
    set last [lsearch -sorted -real -bisect $time $t1]
    if {$first < 1 || $t1 > [lindex $time end] || $last - $first < 2} {
        return -code error "window \[$t0, $t1\] is not inside the record"
    }
    set xs [lrange $time $first $last]
    set flag [lrange [wave::column $wave v(flag3)] $first $last]
    set held [lrange [wave::column $wave @iin3\[current\]] $first $last]
    set ramped [lrange [wave::column $wave @iin$challenger\[current\]] $first $last]
    set lead [lmap hold $held ramp $ramped {expr {($ramp / $hold - 1.0) * 100.0}}]
    lappend leads [measure::yield_point $xs $lead $flag $level]
}
lassign $leads near far inner
puts "neighbour_lead_pct = $near"
puts "distant_lead_pct = $far"
puts "lead_gap_pct = [expr {$far - $near}]"
puts "interior_lead_pct = $inner"
puts "interior_gap_pct = [expr {$inner - $near}]"
