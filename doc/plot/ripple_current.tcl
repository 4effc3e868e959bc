source [file join [file dirname [info script]] plot.tcl]

plot::main ripple_current {
    set folder [plot::run_folder $argv]

    # timing of the deck
    set reference_start 1e-6
    set ripple_start 5e-6
    set ripple_time 20e-6

    set blocks {}
    set panels {}
    set low Inf
    set high -Inf
    foreach {frequency label} {1000000.0 {1 MHz} 10000000.0 {10 MHz}} {
        set path [file join $folder ripple tt_ripple_hz_${frequency}_ripple_vpp_0.05 ripple.txt]
        set data [plot::wave $path {i(vreplica)}]
        set time [wave::column $data time]
        set current [lmap value [wave::column $data i(vreplica)] {expr {-$value * 1e9}}]
        set period [expr {1.0 / $frequency}]
        set count [expr {int(round($ripple_time / $period))}]

        set reference [measure::mean $time $current $reference_start $ripple_start]
        set averages [measure::period_averages $time $current $ripple_start $period $count]
        lassign [plot::window $time [list $current] [expr {$ripple_start - 4e-6}] [expr {$ripple_start + $ripple_time}]] \
            xs raw
        set low [expr {min($low, floor([tcl::mathfunc::min {*}$raw]) - 1)}]
        set high [expr {max($high, ceil([tcl::mathfunc::max {*}$raw]) + 2)}]

        # period averages as steps, the last one held to the end of its period
        set steps {}
        set index 0
        foreach average $averages {
            lappend steps [list [expr {$index * $period * 1e6}] $average]
            incr index
        }
        lappend steps [list [expr {$count * $period * 1e6}] [lindex $averages end]]

        set megahertz [expr {int($frequency / 1e6)}]
        append blocks [plot::block raw_$megahertz [lmap t $xs i $raw {list [expr {($t - $ripple_start) * 1e6}] $i}]]
        append blocks [plot::block average_$megahertz $steps]
        lappend panels $label raw_$megahertz average_$megahertz $reference
    }

    set script "$blocks
set multiplot layout 2,1 margins 0.11,0.97,0.12,0.95 spacing 0,0.08
set xrange \[-5:20\]
set grid
set ylabel 'winner current (nA)'
set yrange \[$low:$high\]
set key top right horizontal samplen 2
"
    set first 1
    foreach {label raw average reference} $panels {
        if {!$first} {
            append script "set xlabel 'time from the start of the ripple (us)'\nunset key\n"
        }
        append script "set label 1 '$label, 50 mV' at graph 0.02,0.88 front
plot \$$raw using 1:2 with lines lw 1 lc rgb '#9db4d6' title 'raw', \\
     \$$average using 1:2 with steps lw 2 lc rgb '#1f4e99' title 'period average', \\
     [format %.6g $reference] with lines lw 1 dt 2 lc rgb 'gray30' title 'before the ripple'
"
        set first 0
    }
    append script "unset multiplot\n"
    plot::draw ripple_current.png $script
}
