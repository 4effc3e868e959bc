namespace eval test_views {
    variable cases [file join $::root tests cases views]
    variable spice [file join $::root spice jerwin.spice]
    variable blackbox [file join $::root rtl jerwin.v]
    variable lef [file join $::root build layout jerwin.lef]
    variable supplies {vdd POWER vss GROUND}
}

proc test_views::read_view {parser path} {
    $parser [wave::text $path] $path
}

# ports of .subckt jerwin in order, continuation lines joined
proc test_views::spice_ports {text label} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set continued [expr {[string index $line 0] eq "+"}]
        set words {}
        foreach word [regexp -all -inline {\S+} [string range $line $continued end]] {
            lappend words [list $word $number]
        }
        if {!$continued} {
            lappend lines $words
        } elseif {[llength $lines] == 0} {
            return -code error "$label line $number: continuation with no line to continue"
        } else {
            lset lines end [concat [lindex $lines end] $words]
        }
    }

    set found {}
    foreach words $lines {
        if {[string equal -nocase [lindex $words 0 0] .subckt] && [string equal -nocase [lindex $words 1 0] jerwin]} {
            lappend found $words
        }
    }
    if {[llength $found] == 0} {
        return -code error "$label has no .subckt jerwin"
    }
    if {[llength $found] > 1} {
        return -code error "$label defines .subckt jerwin twice, on lines [lindex $found 0 0 1] and [lindex $found 1 0 1]"
    }

    set words [lindex $found 0]
    if {[llength $words] < 3} {
        return -code error "$label line [lindex $words 0 1]: .subckt jerwin has no ports"
    }
    set ports {}
    foreach word [lrange $words 2 end] {
        lassign $word name number
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            return -code error "$label line $number: cannot read port '$name'"
        }
        lappend ports $name
    }
    return $ports
}

# {name direction} of each black box port in order; a port with no
# direction of its own takes the one before it, as in Verilog
proc test_views::blackbox_ports {text label} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text

    if {![regexp -indices {\mmodule\M} $text found]} {
        return -code error "$label has no module jerwin"
    }
    set head [string range $text 0 [lindex $found 0]-1]
    set attributes [regexp -all -inline {\(\*[^*]*\*\)} $head]
    set rest [string trim [regsub -all {\(\*[^*]*\*\)} $head ""]]
    if {$rest ne ""} {
        return -code error "$label: cannot read '$rest' before the module"
    }
    if {![regexp {^module\s+(\w+)\s*\(([^()]*)\)\s*;(.*)$} [string range $text [lindex $found 0] end] -> name list body]} {
        return -code error "$label: cannot read the module header"
    }
    if {$name ne "jerwin"} {
        return -code error "$label declares module $name, not jerwin"
    }
    if {![regexp {\mblackbox\M} $attributes]} {
        return -code error "$label: module jerwin is not marked (* blackbox *)"
    }
    set body [string trim $body]
    if {$body ne "endmodule"} {
        return -code error "$label: module jerwin has more than a port list: '[lindex [split $body \n] 0]'"
    }

    set ports {}
    set direction ""
    foreach entry [split $list ,] {
        set entry [string trim $entry]
        if {![regexp {^(?:(input|output|inout)\s+(?:wire\s+)?)?([A-Za-z_][A-Za-z0-9_]*)$} $entry -> given name]
                || $name in {input output inout wire}} {
            return -code error "$label: cannot read port '$entry'"
        }
        if {$given ne ""} {
            set direction $given
        }
        if {$direction eq ""} {
            return -code error "$label: port $name has no direction"
        }
        lappend ports [list $name $direction]
    }
    return $ports
}

# {name direction use} of each pin of MACRO jerwin in file order
proc test_views::lef_pins {text label} {
    set tokens {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {#.*$} $line "" line
        foreach word [regexp -all -inline {\S+} $line] {
            lappend tokens [list $word $number]
        }
    }

    set starts {}
    for {set i 0} {$i + 1 < [llength $tokens]} {incr i} {
        if {[lindex $tokens $i 0] eq "MACRO" && [lindex $tokens $i+1 0] eq "jerwin"} {
            lappend starts $i
        }
    }
    if {[llength $starts] == 0} {
        return -code error "$label has no MACRO jerwin"
    }
    if {[llength $starts] > 1} {
        return -code error "$label has MACRO jerwin twice, on lines [lindex $tokens [lindex $starts 0] 1] and [lindex $tokens [lindex $starts 1] 1]"
    }

    # pins, with PORT and OBS blocks passed over
    set pins {}
    set pin ""
    set block ""
    set statement {}
    set closed 0
    for {set i [expr {[lindex $starts 0] + 2}]} {$i < [llength $tokens] && !$closed} {incr i} {
        lassign [lindex $tokens $i] word number
        set next [lindex $tokens $i+1 0]

        if {[llength $statement] > 0} {
            if {$word in {PIN PORT OBS END MACRO DIRECTION USE}} {
                return -code error "$label line $start: '[join $statement]' has no ';'"
            }
            if {$word ne ";"} {
                lappend statement $word
                continue
            }
            set key [lindex $statement 0]
            set values [lrange $statement 1 end]
            if {$pin ne "" && $block eq "" && [dict exists $fields $key]} {
                if {[dict get $fields $key] ne ""} {
                    return -code error "$label line $start: pin $pin has a second $key"
                }
                if {[llength $values] != 1 || ($key eq "DIRECTION" && $values ni {INPUT OUTPUT INOUT})} {
                    return -code error "$label line $start: cannot read $key [join $values] of pin $pin"
                }
                dict set fields $key [lindex $values 0]
            }
            set statement {}
            continue
        }

        switch -- $word {
            PIN {
                if {$pin ne ""} {
                    return -code error "$label line $number: pin $pin has no END"
                }
                if {$block ne ""} {
                    return -code error "$label line $number: $block has no END"
                }
                if {$next in {"" ;}} {
                    return -code error "$label line $number: PIN has no name"
                }
                set pin $next
                set pin_line $number
                set fields {DIRECTION {} USE {}}
                incr i
            }
            PORT - OBS {
                if {$block ne "" || ($word eq "PORT") != ($pin ne "")} {
                    return -code error "$label line $number: cannot read $word here"
                }
                set block $word
            }
            END {
                if {$block ne ""} {
                    set block ""
                } elseif {$pin ne ""} {
                    if {$next ne $pin} {
                        return -code error "$label line $number: pin $pin closed by END $next"
                    }
                    if {[dict get $fields DIRECTION] eq ""} {
                        return -code error "$label line $pin_line: pin $pin has no DIRECTION"
                    }
                    lappend pins [list $pin [dict get $fields DIRECTION] [dict get $fields USE]]
                    set pin ""
                    incr i
                } elseif {$next eq "jerwin"} {
                    set closed 1
                } else {
                    return -code error "$label line $number: END $next inside MACRO jerwin"
                }
            }
            MACRO {
                return -code error "$label line $number: MACRO jerwin has no END"
            }
            ";" {
                return -code error "$label line $number: ';' with no statement"
            }
            default {
                set statement [list $word]
                set start $number
            }
        }
    }
    if {!$closed} {
        return -code error "$label ends inside [expr {$pin ne "" ? "pin $pin" : "MACRO jerwin"}]"
    }
    return $pins
}

proc test_views::names {entries} {
    lmap entry $entries {lindex $entry 0}
}

proc test_views::verdict {differences} {
    if {[llength $differences] == 0} {
        return 1
    }
    return [join $differences "; "]
}

# ports in the netlist's order, or the first place where they part
proc test_views::order {names wanted} {
    set length [expr {max([llength $names], [llength $wanted])}]
    for {set i 0} {$i < $length} {incr i} {
        set name [lindex $names $i]
        set expected [lindex $wanted $i]
        if {$name ne $expected} {
            set differences [list "port [expr {$i + 1}] is [expr {$name eq "" ? "none" : $name}], expected [expr {$expected eq "" ? "none" : $expected}]"]
            if {[llength $names] != [llength $wanted]} {
                lappend differences "[llength $names] ports, expected [llength $wanted]"
            }
            return [verdict $differences]
        }
    }
    return 1
}

# every port exactly once as a pin, and no other pin
proc test_views::pin_set {pins wanted} {
    set counts [dict create]
    foreach name [names $pins] {
        dict incr counts $name
    }
    set differences {}
    foreach name $wanted {
        if {![dict exists $counts $name]} {
            lappend differences "no pin $name"
        } elseif {[dict get $counts $name] > 1} {
            lappend differences "pin $name [dict get $counts $name] times"
        }
    }
    dict for {name count} $counts {
        if {$name ni $wanted} {
            lappend differences "pin $name is not a port"
        }
    }
    verdict $differences
}

proc test_views::directions {pins ports} {
    set verilog {INPUT input OUTPUT output INOUT inout}
    set declared [dict create {*}[concat {*}$ports]]
    set differences {}
    foreach pin $pins {
        lassign $pin name direction
        if {![dict exists $declared $name]} {
            lappend differences "pin $name has no port"
        } elseif {[dict get $verilog $direction] ne [dict get $declared $name]} {
            lappend differences "pin $name is $direction, port is [dict get $declared $name]"
        }
    }
    foreach name [dict keys $declared] {
        if {$name ni [names $pins]} {
            lappend differences "port $name has no pin"
        }
    }
    verdict $differences
}

proc test_views::uses {pins wanted} {
    set differences {}
    dict for {name use} $wanted {
        set found [lsearch -all -inline -exact -index 0 $pins $name]
        if {[llength $found] == 0} {
            lappend differences "no pin $name"
        }
        foreach pin $found {
            if {[lindex $pin 2] ne $use} {
                lappend differences "pin $name has USE [expr {[lindex $pin 2] eq "" ? "none" : [lindex $pin 2]}], expected $use"
            }
        }
    }
    verdict $differences
}

# made-up views
proc test_views::small {kind} {
    variable cases
    wave::text [file join $cases small.$kind]
}

proc test_views::agree {spice blackbox lef} {
    variable supplies
    set ports [spice_ports $spice "made-up netlist"]
    set declared [blackbox_ports $blackbox "made-up black box"]
    set pins [lef_pins $lef "made-up lef"]
    set differences {}
    foreach result [list [order [names $declared] $ports] [pin_set $pins $ports] \
            [directions $pins $declared] [uses $pins $supplies]] {
        if {$result ne "1"} {
            lappend differences $result
        }
    }
    verdict $differences
}

# the made-up views with one of them changed by a regsub
proc test_views::drift {kind pattern replacement} {
    set texts [dict create spice [small spice] v [small v] lef [small lef]]
    if {![regsub $pattern [dict get $texts $kind] $replacement changed]} {
        return -code error "drift: '$pattern' is not in small.$kind"
    }
    dict set texts $kind $changed
    agree [dict get $texts spice] [dict get $texts v] [dict get $texts lef]
}

proc test_views::reports {result pattern} {
    if {$result eq "1"} {
        return "views agree, expected '$pattern'"
    }
    if {![string match $pattern $result]} {
        return "reported '$result', expected '$pattern'"
    }
    return 1
}

# the macro's three views
check views.blackbox_ports {
    set ports [test_views::read_view blackbox_ports $test_views::blackbox]
    test_views::order [test_views::names $ports] [test_views::read_view spice_ports $test_views::spice]
}
check views.lef_pins {
    test_views::pin_set [test_views::read_view lef_pins $test_views::lef] [test_views::read_view spice_ports $test_views::spice]
}
check views.lef_directions {
    test_views::directions [test_views::read_view lef_pins $test_views::lef] [test_views::read_view blackbox_ports $test_views::blackbox]
}
check views.lef_supplies {
    test_views::uses [test_views::read_view lef_pins $test_views::lef] $test_views::supplies
}

# comparisons on made-up views
check views.small_agree {
    test_views::agree [test_views::small spice] [test_views::small v] [test_views::small lef]
}
check views.swapped_port {
    test_views::reports [test_views::drift v {inout  vss,(\s+)inout  in0,} {inout  in0,\1inout  vss,}] \
        "port 2 is in0, expected vss"
}
check views.new_spice_port {
    test_views::reports [test_views::drift spice {flag0 cal} {flag0 cal thr_low}] \
        "port 7 is none, expected thr_low; 6 ports, expected 7; no pin thr_low"
}
check views.missing_pin {
    test_views::reports [test_views::drift lef {  PIN cal\n.*?  END cal\n} {}] "no pin cal; port cal has no pin"
}
check views.duplicate_pin {
    test_views::reports [test_views::drift lef {(  PIN flag0\n.*?  END flag0\n)} {\1\1}] "pin flag0 2 times"
}
check views.renamed_pin {
    test_views::reports [test_views::drift lef {PIN in0(.*?)END in0} {PIN IN0\1END IN0}] \
        "no pin in0; pin IN0 is not a port; pin IN0 has no port; port in0 has no pin"
}
check views.wrong_direction {
    test_views::reports [test_views::drift lef {(PIN flag0\s+DIRECTION) OUTPUT} {\1 INPUT}] \
        "pin flag0 is INPUT, port is output"
}
# a dropped keyword hands cal the direction of the port before it
check views.inherited_direction {
    test_views::reports [test_views::drift v {input  cal} {cal}] "pin cal is INPUT, port is output"
}
check views.wrong_use {
    test_views::reports [test_views::drift lef {USE GROUND} {USE POWER}] "pin vss has USE POWER, expected GROUND"
}
check views.missing_use {
    test_views::reports [test_views::drift lef {\s+USE POWER ;} {}] "pin vdd has USE none, expected POWER"
}

# files and lines that must not read
check_error views.missing_netlist {
    test_views::read_view spice_ports [file join $test_views::cases absent.spice]
} "*absent.spice does not exist*"
check_error views.missing_blackbox {
    test_views::read_view blackbox_ports [file join $test_views::cases absent.v]
} "*absent.v does not exist*"
check_error views.missing_lef {
    test_views::read_view lef_pins [file join $test_views::cases absent.lef]
} "*absent.lef does not exist*"
check_error views.folder {test_views::read_view lef_pins $test_views::cases} "*is not a file*"

check_error views.spice_no_subckt {
    test_views::drift spice {subckt jerwin} {subckt jerwin_core}
} "*has no .subckt jerwin*"
check_error views.spice_twice {test_views::drift spice {(.*)} {\1\1}} "*defines .subckt jerwin twice, on lines 2 and 7*"
check_error views.spice_orphan_continuation {
    test_views::drift spice {^} "+ vdd\n"
} "*line 1: continuation with no line to continue*"
check_error views.spice_unreadable_port {test_views::drift spice {in0} {in<0>}} "*line 2: cannot read port 'in<0>'*"
check_error views.spice_inline_comment {test_views::drift spice {cal\n} "cal \$ trim\n"} "*line 3: cannot read port '\$'*"

check_error views.blackbox_no_direction {test_views::drift v {inout  vdd} {vdd}} "*port vdd has no direction*"
check_error views.blackbox_bus {test_views::drift v {input  cal} {input  [0:0] cal}} "*cannot read port 'input  ?0:0? cal'*"
check_error views.blackbox_trailing_comma {test_views::drift v {cal\n} "cal,\n"} "*cannot read port ''*"
check_error views.blackbox_body {
    test_views::drift v {endmodule} "assign iwin = in0;\nendmodule"
} "*more than a port list: 'assign iwin = in0;'*"
check_error views.blackbox_unmarked {test_views::drift v {\(\* blackbox \*\)} {}} "*not marked (? blackbox ?)*"
check_error views.blackbox_other_module {test_views::drift v {module jerwin} {module jerwin_core}} "*declares module jerwin_core*"

check_error views.lef_no_direction {
    test_views::drift lef {(PIN cal\n)\s+DIRECTION INPUT ;\n} {\1}
} "*line 50: pin cal has no DIRECTION*"
check_error views.lef_second_direction {
    test_views::drift lef {(DIRECTION INPUT ;\n)} {\1\1}
} "*pin cal has a second DIRECTION*"
check_error views.lef_tristate {
    test_views::drift lef {(PIN flag0\s+DIRECTION OUTPUT)} {\1 TRISTATE}
} "*cannot read DIRECTION OUTPUT TRISTATE of pin flag0*"
check_error views.lef_no_semicolon {
    test_views::drift lef {(PIN cal\s+DIRECTION INPUT) ;} {\1}
} "*line 51: 'DIRECTION INPUT' has no ';'*"
check_error views.lef_truncated {test_views::drift lef {  END cal\n.*} {}} "*ends inside pin cal*"
check_error views.lef_no_pin_end {test_views::drift lef {  END iwin\n} {}} "*pin iwin has no END*"
check_error views.lef_two_macros {test_views::drift lef {(MACRO jerwin.*)} {\1\1}} "*has MACRO jerwin twice, on lines 4 and 67*"
check_error views.lef_no_macro {test_views::drift lef {MACRO jerwin} {MACRO jerwin_core}} "*has no MACRO jerwin*"
