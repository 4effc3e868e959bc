namespace eval session {
    variable channel {}
    variable marker 0

    # lines of ngspice output that end a session with an error
    variable failures {error|no convergence|singular|stepping failed|transient op}
}

# a netlist without its .include lines, for decks that include the cells' own netlist
proc session::body {file} {
    set handle [::open $file]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {![string match -nocase .include* [string trim $line]]} {
            lappend lines $line
        }
    }
    ::close $handle
    return [join $lines \n]
}

# interactive ngspice on dir/name.sp, which is written from text
proc session::open {dir name text} {
    variable channel
    if {$channel ne ""} {
        return -code error "a session is already open"
    }
    set deck [file join $dir $name.sp]
    set handle [::open $deck w]
    puts $handle $text
    puts $handle ".end"
    ::close $handle
    set channel [::open "|sh -c [list "cd '$dir' && exec ngspice -p $name.sp"] 2>@1" r+]
    fconfigure $channel -buffering line
    run "set num_threads=1"
}

# commands, then the output lines up to the echoed marker
proc session::run {commands} {
    variable channel
    variable marker
    variable failures
    if {$channel eq ""} {
        return -code error "no session is open"
    }
    incr marker
    puts $channel $commands
    puts $channel "echo session_mark_$marker"
    flush $channel
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            set tail [join [lrange $lines end-5 end] { / }]
            catch {::close $channel}
            set channel {}
            return -code error "ngspice ended before answering: $tail"
        }
        if {$line eq "session_mark_$marker"} {
            break
        }
        if {[regexp -nocase $failures $line]} {
            return -code error "ngspice reported: $line"
        }
        lappend lines $line
    }
    return $lines
}

# value of a printed scalar, name as given to print
proc session::value {lines name} {
    set pattern "^\\s*[regsub -all {[().\[\]]} $name {\\&}]\\s*=\\s*(\\S+)\\s*$"
    foreach line $lines {
        if {[regexp $pattern $line -> value]} {
            if {![string is double -strict $value]} {
                return -code error "ngspice gave $name as $value"
            }
            return $value
        }
    }
    return -code error "ngspice printed no $name"
}

proc session::close {} {
    variable channel
    if {$channel eq ""} {
        return
    }
    puts $channel quit
    flush $channel
    catch {::close $channel}
    set channel {}
}
