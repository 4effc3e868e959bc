namespace eval test_wave {}

# wrdata layout, padded names over %e rows
proc test_wave::write {path columns} {
    set channel [open $path w]
    set names [dict keys $columns]
    puts $channel [join [lmap name $names {format " %-14s" $name}] ""]
    set count [llength [lindex [dict values $columns] 0]]
    for {set row 0} {$row < $count} {incr row} {
        puts $channel [join [lmap name $names {format " %.7e " [lindex [dict get $columns $name] $row]}] ""]
    }
    close $channel
    return $path
}

# cases run inside a proc to keep their variables local
proc test_wave::run {} {
    set cases [file join $::root tests cases measure]
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] jerwin-wave-[pid]]
    file mkdir $scratch

    # transient ramp and a decreasing current sweep
    set time {0.0 1e-9 2e-9 3e-9 4e-9}
    set ramp [lmap t $time {expr {2.0e9 * $t + 1.0}}]
    set tran [wave::read [write [file join $scratch tran.txt] [dict create time $time v(ramp) $ramp v(flat) {0.9 0.9 0.9 0.9 0.9}]]]
    set current {1e-5 8e-6 6e-6 4e-6}
    set sweep [wave::read [write [file join $scratch sweep.txt] [dict create i-sweep $current v(out) {1.0 0.8 0.6 0.4}]]]

    check wave.read.names {
        expr {[dict get $tran names] eq {time v(ramp) v(flat)}}
    }
    check wave.read.values {
        set values [wave::column $tran v(ramp)]
        expr {[llength $values] == 5 && [near [lindex $values 3] 7.0 1e-12]
              && [near [lindex [wave::column $tran time] 4] 4e-9 1e-21]}
    }
    check wave.read.decreasing_sweep {
        expr {[near [lindex [wave::column $sweep i-sweep] end] 4e-6 1e-18]}
    }
    check_error wave.column.missing {wave::column $tran v(flag3)} "*column v(flag3) is missing*"

    check wave.at.middle {
        near [wave::at [wave::column $tran time] [wave::column $tran v(ramp)] 2.25e-9] 5.5 1e-9
    }
    check wave.at.ends {
        set xs [wave::column $tran time]
        set ys [wave::column $tran v(ramp)]
        expr {[near [wave::at $xs $ys 0.0] 1.0 1e-12] && [near [wave::at $xs $ys 4e-9] 9.0 1e-12]}
    }
    check wave.at.decreasing_axis {
        near [wave::at [wave::column $sweep i-sweep] [wave::column $sweep v(out)] 7e-6] 0.7 1e-9
    }
    check wave.at.integer_record {
        near [wave::at {0 2} {0 4} 1] 2.0 1e-12
    }
    check_error wave.at.below {wave::at {0 1 2} {0 1 2} -0.5} "*outside the record*"
    check_error wave.at.above {wave::at {0 1 2} {0 1 2} 2.5} "*outside the record*"
    check_error wave.at.short_column {wave::at {0 1 2} {0 1} 1} "*has 2 points*"
    check_error wave.at.unordered_axis {wave::at {0 2 1} {0 1 2} 1.5} "*not strictly monotonic*"

    # files that must not read
    check_error wave.read.missing_file {wave::read [file join $cases absent.txt]} "*does not exist*"
    check_error wave.read.folder {wave::read $cases} "*is not a file*"
    foreach {name pattern} {
        empty.txt        "*has no header*"
        no_header.txt    "*has no header*"
        header_only.txt  "*has no data rows*"
        short_row.txt    "*line 3 has 2 fields, header has 3*"
        text_field.txt   "*line 3 column v(b): not a number (zero)*"
        hex_field.txt    "*line 3 column v(a): not a number*"
        nan_column.txt   "*line 2 column v(flag3): not a number (nan)*"
        inf.txt          "*line 3 column v(a): not a number (inf)*"
        overflow.txt     "*line 3 column v(a): not a finite number*"
        time_repeat.txt  "*line 4: time is not strictly increasing*"
        sweep_turn.txt   "*line 4: v-sweep is not strictly monotonic*"
    } {
        check_error wave.read.$name {wave::read [file join $cases $name]} $pattern
    }
    check_error wave.read.time_decreasing {
        wave::read [write [file join $scratch backwards.txt] [dict create time {2e-9 1e-9} v(a) {0 1}]]
    } "*line 3: time is not strictly increasing*"

    file delete -force $scratch
}

test_wave::run

# the eight flag columns in cell order, and a missing one
namespace eval test_wave {
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] jerwin-flags-[pid]]
    file mkdir $scratch
    set columns [dict create time {0.0 1e-6}]
    for {set cell 0} {$cell < 8} {incr cell} {
        dict set columns v(flag$cell) [list $cell [expr {$cell + 0.5}]]
    }
    set full [wave::read [write [file join $scratch flags.txt] $columns]]
    dict unset columns v(flag5)
    set short [wave::read [write [file join $scratch short.txt] $columns]]
    file delete -force $scratch

    check wave.flags.order {
        expr {[lmap flag [wave::flags $test_wave::full] {lindex $flag 1}] eq {0.5 1.5 2.5 3.5 4.5 5.5 6.5 7.5}}
    }
    check_error wave.flags.missing {wave::flags $test_wave::short} "*column v(flag5) is missing*"
}
