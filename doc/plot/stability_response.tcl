source [file join [file dirname [info script]] plot.tcl]

plot::main stability_response {
    set folder [plot::run_folder $argv]

    # magnitude against its value at the first frequency, 1 kHz
    set blocks {}
    set lines {}
    foreach corner $plot::corners {
        foreach level {20 40} {
            set path [file join $folder stability ${corner}_input_na_${level}_others_pct_0 stability_ac.txt]
            set data [plot::wave $path {frequency gain}]
            set frequencies [wave::column $data frequency]
            set gains [wave::column $data gain]
            measure::series $frequencies $gains gain
            if {[lindex $frequencies 0] > 1e3 || [lindex $frequencies end] < 1e7} {
                error "$path: sweep [lindex $frequencies 0] to [lindex $frequencies end] Hz does not span 1 kHz to 10 MHz"
            }
            set low [lindex $gains 0]
            if {$low <= 0} {
                error "$path: gain at [lindex $frequencies 0] Hz is $low"
            }
            set rows {}
            foreach f $frequencies gain $gains {
                if {$gain <= 0} {
                    error "$path: gain at $f Hz is $gain"
                }
                lappend rows [list $f [expr {20.0 * log10($gain / $low)}]]
            }
            set name ${corner}_$level
            append blocks [plot::block $name $rows]

            set colour [dict get $plot::colours $corner]
            set dash [expr {$level == 20 ? 1 : 2}]
            lappend lines "\$$name using 1:2 with lines lw 2 dt $dash lc rgb '$colour' title '$corner, $level nA'"
        }
    }

    plot::draw stability_response.png "$blocks
set logscale x
set xrange \[1e3:1e7\]
set xtics ('1k' 1e3, '10k' 1e4, '100k' 1e5, '1M' 1e6, '10M' 1e7)
set yrange \[-60:6\]
set ytics 10
set xlabel 'frequency (Hz)'
set ylabel 'v_c magnitude (dB from 1 kHz)'
set grid
set key left bottom reverse Left
plot [join $lines {, }]
"
}
