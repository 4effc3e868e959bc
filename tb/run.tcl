set root [file normalize [file join [file dirname [info script]] ..]]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build logic]
}

set cases {
    moving_winner repeated_winner hysteresis tie stall stall_threshold range reset
    excitation excitation_reset region flag_timing
}

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc tool {name} {
    foreach directory [split $::env(PATH) :] {
        set path [file join $directory $name]
        if {$directory ne "" && [file isfile $path] && [file executable $path]} {
            return $path
        }
    }
    fail "$name not found"
}

proc compile {image sources} {
    if {[catch {exec [tool iverilog] -g2012 -o $image {*}$sources 2>@1} output]} {
        fail "iverilog failed on [file tail $image]: $output"
    }
}

# output kept in a log, and any fatal or error message voids the run
proc simulate {image log args} {
    set status [catch {exec [tool vvp] -n $image {*}$args 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        fail "vvp failed on [file tail $image], see $log: $output"
    }
    if {[regexp -line {^(FATAL|ERROR|VVP error|.*internal error)} $output]} {
        fail "[file tail $image] stopped, see $log"
    }
    return $output
}

# exactly one 'name = number' line
proc figure {output name} {
    set values [regexp -all -inline -line "^$name = (\[0-9\]+)\$" $output]
    if {[llength $values] != 2} {
        fail "expected one '$name = N' line, found [expr {[llength $values] / 2}]"
    }
    return [lindex $values 1]
}

file mkdir $dir
set rtl [file join $root rtl jerwin_cal.sv]

# space constants of the excitation strengths, from the typical parameters
set typical [file join $root model typical.params]
if {[catch {open $typical} channel]} {
    fail "cannot read $typical"
}
set text [read $channel]
close $channel
set strengths [file join $dir strengths.params]
set channel [open $strengths w]
foreach name {lambda_01 lambda_10 lambda_11} {
    set lines [regexp -all -inline -line "^$name \\S+\$" $text]
    if {[llength $lines] != 1} {
        fail "expected one $name line in $typical, found [llength $lines]"
    }
    puts $channel [lindex $lines 0]
}
close $channel

# bench around the network model
set bench [file join $dir jerwin_cal_tb.vvp]
compile $bench [list $rtl [file join $root model jerwin_model.sv] [file join $root tb jerwin_cal_tb.sv]]
set output [simulate $bench [file join $dir jerwin_cal_tb.log] +cases=[file join $root tests cases logic] +strengths=$strengths]

set lines [lsearch -all -inline -not -regexp [split $output \n] {^\s*$}]
set results [dict create]
foreach line $lines {
    if {[regexp {^case (\S+) (pass|FAIL: .+)$} $line -> name verdict]} {
        if {[dict exists $results $name]} {
            fail "case $name reported twice"
        }
        dict set results $name $line
    } elseif {[string match case* $line]} {
        fail "unparsable case line '$line'"
    }
}
set failures [figure $output failures]
if {![regexp {^failures = [0-9]+$} [lindex [lsearch -all -inline -not -regexp $lines {\$finish called}] end]]} {
    fail "the bench did not end with its failures line"
}

set missed 0
foreach name $cases {
    if {![dict exists $results $name]} {
        fail "no result for case $name"
    }
    if {[string match "* FAIL: *" [dict get $results $name]]} {
        incr missed
    }
}
if {[dict size $results] != [llength $cases]} {
    fail "unexpected cases: [lsort [dict keys $results]]"
}
if {($missed > 0) != ($failures > 0)} {
    fail "$missed failed cases disagree with failures = $failures"
}

# controller alone from power-up
set reset [file join $dir jerwin_cal_reset_tb.vvp]
compile $reset [list $rtl [file join $root tb jerwin_cal_reset_tb.sv]]
set reset_output [simulate $reset [file join $dir jerwin_cal_reset_tb.log]]
set unknown [figure $reset_output unknown_outputs]
set named [llength [regexp -all -inline -line {^unknown output \S+$} $reset_output]]
if {$named != $unknown} {
    fail "$named unknown outputs named, unknown_outputs = $unknown"
}

foreach name $cases {
    puts [dict get $results $name]
}
foreach line [split $reset_output \n] {
    if {[string match "unknown output *" $line]} {
        puts $line
    }
}
puts "failures = $failures"
puts "unknown_outputs = $unknown"
