set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]

set dir $env(SIGNOFF_DIR)
set nominal 20e-9

proc read_values {path} {
    if {![file exists $path]} {
        error "$path does not exist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path: unparsed line: $line"
        }
        dict set values $name [measure::number $name $value]
    }
    return $values
}

# low-frequency gain from the run's log
set gain ""
set handle [open [file join $dir run.log]]
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*gain_low\s*=\s*(\S+)\s*$} $line -> value]} {
        set gain [measure::number gain_low $value]
    }
}
close $handle
if {$gain eq "" || $gain <= 0} {
    error "no positive gain_low in run.log"
}

set totals [read_values [file join $dir noise_totals.txt]]
if {![dict exists $totals onoise_total]} {
    error "noise_totals.txt has no onoise_total"
}
set output [dict get $totals onoise_total]

# contributors: whole devices, then their totals by device type
set devices {}
set types [dict create]
dict for {name value} $totals {
    # one entry a device, and one more for each of its noise sources
    if {![regexp {^onoise_total[._](.+)$} $name -> device] || [regexp {[._](1overf|thermal|flicker|shot|id|ig|igs|igd|igb|rd|rs|rg|rbps|rbpd|rbpb|rbdb|rbsb|corl|sid)$} $device]} {
        continue
    }
    lappend devices [list $device $value]
    set type other
    if {![regexp {(nfet_01v8|pfet_01v8|cap_mim_m3_1|res_\w+)} $device -> type] && [string match r* $device]} {
        set type resistor
    }
    dict set types $type [expr {hypot([expr {[dict exists $types $type] ? [dict get $types $type] : 0.0}], $value)}]
}
if {[llength $devices] == 0} {
    error "noise_totals.txt lists no device"
}
set devices [lsort -real -decreasing -index 1 $devices]
puts "largest contributors at the comparator input (V rms, share of the power):"
foreach entry [lrange $devices 0 7] {
    lassign $entry device value
    puts [format "  %-60s %.3e  %5.1f %%" $device $value [expr {100.0 * $value * $value / ($output * $output)}]]
}
puts "by device type:"
dict for {type value} $types {
    puts [format "  %-14s %.3e  %5.1f %%" $type $value [expr {100.0 * $value * $value / ($output * $output)}]]
}

set sigma [expr {$output / $gain}]
puts [format "output noise %.4g V rms, gain at 10 Hz %.4g V/A, input %.4g A rms" $output $gain $sigma]
puts [format "sigma_pct = %.4f" [expr {$sigma / $nominal * 100.0}]]
