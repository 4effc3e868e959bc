set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]

namespace eval plot {
    variable corners {tt ss_cold ff_hot}
    variable colours {tt #1f4e99 ss_cold #2e8b3a ff_hot #c0392b}
}

# errors end the script with a message
proc plot::main {name body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}

# run folder from the command line
proc plot::run_folder {arguments} {
    global root
    if {[llength $arguments] > 1} {
        return -code error "usage: tclsh [info script] ?run folder?"
    }
    set folder [file join $root build signoff jerwin spec]
    if {[llength $arguments] == 1} {
        set folder [file normalize [lindex $arguments 0]]
    }
    if {![file isdirectory $folder]} {
        return -code error "run folder $folder does not exist"
    }
    return $folder
}

proc plot::wave {path columns} {
    set data [wave::read $path]
    foreach name $columns {
        if {[catch {wave::column $data $name} message]} {
            return -code error "$path: $message"
        }
    }
    return $data
}

proc plot::read_text {path} {
    if {![file isfile $path]} {
        return -code error "$path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# name = value figures of a run log
proc plot::figures {path name} {
    set values {}
    foreach line [split [read_text $path] \n] {
        if {[regexp "^$name = (\\S+)\$" [string trim $line] -> value]} {
            lappend values [measure::number "$name in $path" $value]
        }
    }
    if {[llength $values] == 0} {
        return -code error "$path prints no $name"
    }
    return $values
}

# samples inside the window
proc plot::window {xs columns t0 t1} {
    if {$t0 < [lindex $xs 0] || $t1 > [lindex $xs end]} {
        return -code error "window \[$t0, $t1\] is not inside the record \[[lindex $xs 0], [lindex $xs end]\]"
    }
    set first [lsearch -sorted -real -bisect $xs $t0]
    if {[lindex $xs $first] < $t0} {
        incr first
    }
    set last [lsearch -sorted -real -bisect $xs $t1]
    if {$last - $first < 2} {
        return -code error "window \[$t0, $t1\] holds fewer than 3 samples"
    }
    set result [list [lrange $xs $first $last]]
    foreach ys $columns {
        lappend result [lrange $ys $first $last]
    }
    return $result
}

# gnuplot data block
proc plot::block {name rows} {
    if {[llength $rows] < 2} {
        return -code error "data block $name has [llength $rows] points"
    }
    set lines [lmap row $rows {join [lmap value $row {format %.7g $value}] " "}]
    return "\$$name << EOD\n[join $lines \n]\nEOD\n"
}

# Gnuplot draws into a temporary file that is copied into doc only when it
# ends cleanly, so that a failed run leaves no partial picture behind.
proc plot::draw {name script} {
    global root
    set target [file join $root doc $name]
    close [file tempfile scratch /tmp/plot.png]
    set text "set terminal pngcairo size 640,400 font 'Sans,10' noenhanced\n"
    append text "set output '$scratch'\n" $script "\nunset output\n"
    if {[catch {exec gnuplot << $text} message]} {
        file delete $scratch
        return -code error "gnuplot failed: $message"
    }
    if {[file size $scratch] == 0} {
        file delete $scratch
        return -code error "gnuplot wrote an empty file"
    }
    file copy -force $scratch $target
    file delete $scratch
    puts "wrote $target"
}
