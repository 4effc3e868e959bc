# errors of the function bench, its windows timed from the rise of done

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl vcd.tcl]

set dir $env(SIGNOFF_DIR)
set level [expr {$env(SIGNOFF_VDD) / 2.0}]

# d_cosim only warns when the logic image is missing or has other ports
set handle [open [file join $dir run.log]]
set log [read $handle]
close $handle
if {[regexp {[^\n]*co-simulator[^\n]*} $log line]} {
    puts stderr "the calibration logic did not run: $line"
    exit 1
}

set wave [wave::read [file join $dir function.txt]]
set time [wave::column $wave time]
set flags [wave::flags $wave]
set logic [vcd::read [file join $dir function.vcd]]

# the cell that carries the larger input when cal falls
set leader 3

# windows after done: 24 nA on cell 3 before and after hyst_en rises,
# 24 nA through every cell, the holder against its challenger
set windows {{180e-6 3} {290e-6 3}}
for {set cell 0} {$cell < 8} {incr cell} {
    lappend windows [list [expr {(338 + 40 * $cell) * 1e-6}] $cell]
}
lappend windows {658e-6 5} {718e-6 5}

# calibration
set errors 0
set releases [vcd::rises $logic rst_n_l]
set dones [vcd::rises $logic done_l]
set faults [concat [vcd::rises $logic range_err_l] [vcd::rises $logic stall_err_l]]
if {[llength $releases] != 1} {
    puts stderr "rst_n is released [llength $releases] times"
    exit 1
}
if {[llength $dones] == 0 || [llength $faults] > 0} {
    puts "calibration does not end in done: done [llength $dones], range_err and stall_err [llength $faults]"
    puts "errors = [expr {1 + [llength $windows]}]"
    exit 0
}
set done [lindex $dones 0]

# ex_req is held at 00, so the diffusors must stay off from the reset on
set reset [lindex [vcd::falls $logic rst_n_l] 0]
foreach net {ex_sel1_l ex_sel0_l} {
    foreach change [vcd::net $logic $net] {
        lassign $change at value
        if {$at >= $reset && $value ne "0"} {
            puts stderr "$net is $value at [format %.6g $at] s with ex_req at 00"
            exit 1
        }
    }
    if {[vcd::at $logic $net $reset] ne "0"} {
        puts stderr "$net is [vcd::at $logic $net $reset] in reset"
        exit 1
    }
}
set clocks [vcd::clocks $logic clk_l [lindex $releases 0] $done]
set codes [vcd::codes $logic $done]

# last calibration winner, from the flags at the last sampling edge
set edges [lmap fall [vcd::falls $logic clk_l] {expr {$fall < $done ? $fall : [continue]}}]
set last -1
for {set cell 7} {$cell >= 0} {incr cell -1} {
    if {[wave::at $time [lindex $flags $cell] [lindex $edges end]] > $level} {
        set last $cell
    }
}
if {$last < 0 || $last == $leader} {
    puts stderr "last calibration winner is $last, so the lead on cell $leader does not test the handover to normal operation"
    exit 1
}

# windows, those beyond the record count as errors
set samples {}
foreach window $windows {
    lassign $window offset cell
    set at [expr {$done + $offset}]
    if {$at > [lindex $time end]} {
        incr errors
    } else {
        lappend samples [list $at $cell]
    }
}
incr errors [measure::pattern_errors $time $flags $level $samples]

puts "codes [join $codes { }], last calibration winner $last"
puts "cal_clocks = $clocks"
puts "errors = $errors"
