set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]

# 'name = value' lines of an ngspice print, in order
proc printed {path names} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set values {}
    foreach name $names {
        set pattern "^[string map {( \\( ) \\) [ \\[ ] \\]} $name] = (\\S+)\\s*\$"
        if {![regexp -line $pattern $text -> value]} {
            return -code error "[file tail $path] has no value of $name"
        }
        lappend values [measure::number $name $value]
    }
    return $values
}

set dir $env(SIGNOFF_DIR)

# spreading from cell 3, each strength
set holds [lmap cell {0 1 2 3 4 5 6 7} {string cat "i(vs_hold" $cell ")"}]
foreach setting {1 2 3} name {01 10 11} {
    set currents [printed [file join $dir spread_$setting.txt] $holds]
    lassign [measure::neighbour_shares $currents 3] first second
    puts "share_$name = $first"
    puts "second_share_$name = $second"
    puts "lambda_$name = [measure::space_constant $first]"
}

# region cases: the isolated cell alone at 00, one cell of the pair alone at 11
set flags [lmap cell {0 1 2 3 4 5 6 7} {string cat "v(flag" $cell ")"}]
set level [expr {$env(SIGNOFF_VDD) / 2.0}]
set errors 0
foreach placement {0 1 2 3} isolated {0 7 3 4} pair {4 2 6 0} {
    set off [measure::lone_flag [printed [file join $dir region_${placement}_0.txt] $flags] $level]
    set on [measure::lone_flag [printed [file join $dir region_${placement}_3.txt] $flags] $level]
    if {$off != $isolated} {
        incr errors
    }
    if {$on != $pair && $on != $pair + 1} {
        incr errors
    }
    puts "region_${placement}_off_flag = $off"
    puts "region_${placement}_on_flag = $on"
}
puts "errors = $errors"
