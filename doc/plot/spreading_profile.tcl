source [file join [file dirname [info script]] plot.tcl]

# currents that reach each v_i, 'i(vs_holdN) = value' lines
proc spread_currents {path} {
    set text [plot::read_text $path]
    set currents {}
    foreach cell {0 1 2 3 4 5 6 7} {
        if {![regexp -line "^i\\(vs_hold$cell\\) = (\\S+)\\s*\$" $text -> value]} {
            return -code error "$path has no current of cell $cell"
        }
        lappend currents [measure::number "cell $cell in $path" $value]
    }
    return $currents
}

plot::main spreading_profile {
    set folder [plot::run_folder $argv]

    # each cell's current over the centre's, lone 20 nA input at cell 3
    set blocks {}
    set lines {}
    foreach corner $plot::corners {
        foreach setting {1 2 3} name {01 10 11} {
            set path [file join $folder excitation $corner spread_$setting.txt]
            set currents [spread_currents $path]
            set centre [lindex $currents 3]
            if {$centre <= 0} {
                error "$path: centre current is $centre"
            }
            set rows {}
            foreach cell {0 1 2 3 4 5 6 7} current $currents {
                if {$current <= 0} {
                    error "$path: current of cell $cell is $current"
                }
                lappend rows [list $cell [expr {$current / $centre}]]
            }
            set block ${corner}_$name
            append blocks [plot::block $block $rows]
            set colour [dict get $plot::colours $corner]
            set dash [dict get {1 3 2 2 3 1} $setting]
            lappend lines "\$$block using 1:2 with linespoints lw 2 dt $dash pt 7 ps 0.6 lc rgb '$colour' title '$corner, $name'"
        }
    }

    plot::draw spreading_profile.png "$blocks
set logscale y
set xrange \[-0.3:7.3\]
set xtics 1
set yrange \[0.005:1.5\]
set xlabel 'cell'
set ylabel 'current at v_i, over the centre cell'
set grid
set key right top
plot [join $lines {, }]
"
}
