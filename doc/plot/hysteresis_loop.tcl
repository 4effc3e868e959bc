source [file join [file dirname [info script]] plot.tcl]

plot::main hysteresis_loop {
    set folder [file join [plot::run_folder $argv] hysteresis tt]
    set columns {v(flag2) v(flag5) @iin2[current] @iin5[current]}
    set data [plot::wave [file join $folder hysteresis.txt] $columns]
    set time [wave::column $data time]
    set yields [plot::figures [file join $folder post.log] yield_pct]
    if {[llength $yields] != 2} {
        error "[file join $folder post.log] prints [llength $yields] yield points, 2 are expected"
    }

    # Both ramps are put on one axis, the lead of in5 over in2 in percent of
    # the cell that holds, so that cell 2 holding against a rising in5 and
    # cell 5 holding against a rising in2 trace the two branches of one loop.
    set blocks {}
    foreach {branch t0 t1 holder challenger sign} {rising 40e-6 560e-6 2 5 1 falling 600e-6 1100e-6 5 2 -1} {
        set series [lmap name [list v(flag2) v(flag5) @iin$holder\[current\] @iin$challenger\[current\]] {
            wave::column $data $name
        }]
        lassign [plot::window $time $series $t0 $t1] xs flag2 flag5 held ramped
        set rows {}
        foreach a $flag2 b $flag5 hold $held ramp $ramped {
            if {$hold == 0} {
                error "holder current is zero in the $branch branch"
            }
            lappend rows [list [expr {$sign * ($ramp / $hold - 1.0) * 100.0}] $a $b]
        }
        append blocks [plot::block $branch $rows]
    }

    lassign $yields up down

    plot::draw hysteresis_loop.png [string map [list @BLOCKS@ $blocks @UP@ $up @DOWN@ [expr {-$down}]] {
@BLOCKS@
set multiplot layout 2,1 margins 0.11,0.97,0.12,0.95 spacing 0,0.06
set xrange [-80:80]
set yrange [-0.2:2.2]
set ytics 0,0.6,1.8
set grid
set key center center box opaque
set arrow 1 from @UP@,-0.2 to @UP@,2.2 nohead dt 3 lc rgb 'gray40'
set arrow 2 from @DOWN@,-0.2 to @DOWN@,2.2 nohead dt 3 lc rgb 'gray40'
set format x ''
set ylabel 'flag5 (V)'
plot $rising using 1:3 with lines lw 2 lc rgb '#1f4e99' title 'cell 2 holds, in5 rises', \
     $falling using 1:3 with lines lw 2 dt 2 lc rgb '#c0392b' title 'cell 5 holds, in2 rises'
set format x '%g'
set xlabel 'lead of in5 over in2 (%)'
set ylabel 'flag2 (V)'
unset key
plot $rising using 1:2 with lines lw 2 lc rgb '#1f4e99', \
     $falling using 1:2 with lines lw 2 dt 2 lc rgb '#c0392b'
unset multiplot
}]
}
