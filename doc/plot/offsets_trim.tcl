source [file join [file dirname [info script]] plot.tcl]

# offset % and trimmed % of the eight rows of one sample's cell table
proc switch_points {path} {
    set header {cell  offset %  weights %                    gain   sink %  cal     code  trimmed %}
    set lines [split [plot::read_text $path] \n]
    set start [lsearch -exact $lines $header]
    if {$start < 0} {
        error "$path has no cell table"
    }
    set result {}
    for {set cell 0} {$cell < 8} {incr cell} {
        set line [lindex $lines [expr {$start + 1 + $cell}]]
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 11 || [lindex $fields 0] ne $cell} {
            error "$path: cell table row $cell cannot be read ($line)"
        }
        foreach value [lrange $fields 1 end] {
            if {![string is double -strict $value]} {
                error "$path: cell table row $cell cannot be read ($line)"
            }
        }
        lappend result [list [lindex $fields 1] [lindex $fields end]]
    }
    return $result
}

plot::main offsets_trim {
    set folder [plot::run_folder $argv]

    # each sample's points spread across its cell, sample 1 on the left
    set blocks {}
    set low 0.0
    set high 0.0
    foreach corner $plot::corners {
        set rows {}
        for {set sample 1} {$sample <= 10} {incr sample} {
            set path [file join $folder resolution ${corner}_sample_$sample command.log]
            set cell 0
            foreach point [switch_points $path] {
                lassign $point offset trimmed
                lappend rows [list [expr {$cell + ($sample - 5.5) * 0.06}] $offset $trimmed]
                set low [expr {min($low, $offset, $trimmed)}]
                set high [expr {max($high, $offset, $trimmed)}]
                incr cell
            }
        }
        append blocks [plot::block $corner $rows]
    }
    set low [expr {floor($low) - 3}]
    set high [expr {ceil($high) + 1}]

    set script "$blocks
set multiplot layout 1,3 margins 0.09,0.98,0.13,0.92 spacing 0.015,0
set xrange \[-0.6:7.6\]
set yrange \[$low:$high\]
set xtics 0,1,7 scale 0
set ytics 2
set grid ytics
set xlabel 'cell'
set ylabel 'switch point (% of 20 nA)'
set key bottom right samplen 1
"
    foreach corner $plot::corners {
        append script "set title '$corner'
plot \$$corner using 1:2 with points pt 6 ps 0.6 lc rgb 'gray50' title 'untrimmed', \\
     \$$corner using 1:3 with points pt 7 ps 0.6 lc rgb '#1f4e99' title 'trimmed'
unset ylabel
set format y ''
unset key
"
    }
    append script "unset multiplot\n"
    plot::draw offsets_trim.png $script
}
