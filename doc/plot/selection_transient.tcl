source [file join [file dirname [info script]] plot.tcl]

plot::main selection_transient {
    set folder [plot::run_folder $argv]

    # time from the middle of the first swap's 1 us ramp
    set swap 50.5e-6
    set blocks {}
    set lines {}
    foreach corner $plot::corners {
        set path [file join $folder selection $corner selection.txt]
        set data [plot::wave $path {v(flag1) v(flag6)}]
        set series [list [wave::column $data v(flag1)] [wave::column $data v(flag6)]]
        lassign [plot::window [wave::column $data time] $series [expr {$swap - 5e-6}] [expr {$swap + 25e-6}]] \
            xs flag1 flag6
        set rows [lmap t $xs a $flag1 b $flag6 {list [expr {($t - $swap) * 1e6}] $a $b}]
        append blocks [plot::block $corner $rows]

        set colour [dict get $plot::colours $corner]
        lappend lines "\$$corner using 1:2 with lines lw 2 lc rgb '$colour' title '$corner flag1'" \
            "\$$corner using 1:3 with lines lw 2 dt 2 lc rgb '$colour' title '$corner flag6'"
    }

    plot::draw selection_transient.png "$blocks
set xrange \[-5:25\]
set yrange \[-0.1:2.1\]
set xlabel 'time from the swap (us)'
set ylabel 'flag (V)'
set grid
set key left center reverse Left
plot [join $lines {, }]
"
}
