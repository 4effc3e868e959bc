# resolution after trim, one corner and mismatch sample a run

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]
source [file join $root model cal_run.tcl]

set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set level [expr {$vdd / 2.0}]
set nominal 20e-9

# switch points by bisection to 20 pA (0.1%), over -35% to +35% at code 0
# and over 0.5 nA either side of the expected point otherwise
set span 0.35
set tolerance 20e-12
set lsb_nominal 0.385e-9
set window_half 0.5e-9

# placement transient: 4% lead, one cell a window
set lead 0.04
set placement 100e-6

proc spice_body {file} {
    # a parent netlist without its own includes, which the cell netlist replaces
    set handle [open $file]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {![string match -nocase .include* [string trim $line]]} {
            lappend lines $line
        }
    }
    close $handle
    return [join $lines \n]
}

proc pwl_source {cell} {
    global nominal lead placement
    set value [expr {$nominal * (1 + $lead)}]
    set points [list 0 [expr {$cell == 0 ? $value : $nominal}]]
    if {$cell > 0} {
        set start [expr {$cell * $placement}]
        lappend points $start $nominal [expr {$start + 1e-6}] $value
    }
    set stop [expr {($cell + 1) * $placement}]
    if {$cell < 7} {
        lappend points $stop $value [expr {$stop + 1e-6}] $nominal
    }
    return "iin$cell in$cell 0 dc $nominal pwl([join $points { }])"
}

# device under test, its sources and the bench copies of the reference sinks
proc netlist {} {
    global root env
    set text {}
    lappend text "jerwin resolution" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        [spice_body [file join $root spice wta_core.spice]] \
        [spice_body [file join $root spice jerwin.spice]] \
        [spice_body [file join $root benches fixture.spice]]
    lappend text ".param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=0 code7=0"
    lappend text "vsup vdd_s 0 {vdd}" "vcal d_cal 0 0" "vrst d_wta_rst 0 0" \
        "vthr d_thr_low 0 0" "vhyst d_hyst_en 0 0"
    for {set cell 0} {$cell < 8} {incr cell} {
        lappend text [pwl_source $cell]
    }

    # bench copies of the reference sinks, drains held at the mirror diode level
    lappend text "vhold hold 0 0.8"
    for {set cell 0} {$cell < 8} {incr cell} {
        lappend text "vsink$cell hold sink$cell 0"
        set top sink$cell
        for {set unit 1} {$unit <= 40} {incr unit} {
            set bottom [expr {$unit == 40 ? 0 : "n_sink${cell}_$unit"}]
            lappend text "xsink${cell}_$unit $top iref $bottom 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58"
            set top $bottom
        }
    }
    return [join $text \n]
}

# One ngspice session a run, driven through a pipe. Every operating point
# of the run sees the same mismatch draw, and each bisection step costs one
# operating point. ngspice's dc sweeps stall on this netlist in the kit's
# hspice-compatible mode, where every point needs gmin stepping.
proc session_open {} {
    global dir spice
    set deck [file join $dir session.sp]
    set handle [open $deck w]
    puts $handle [netlist]
    puts $handle ".end"
    close $handle
    set spice [open "|sh -c [list "cd '$dir' && exec ngspice -p session.sp"] 2>@1" r+]
    fconfigure $spice -buffering line
    spice_do "set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=12"
}

set marker 0
proc spice_do {commands} {
    global spice marker
    incr marker
    puts $spice $commands
    puts $spice "echo session_mark_$marker"
    flush $spice
    set lines {}
    while {1} {
        if {[gets $spice line] < 0} {
            error "ngspice ended before answering: [join [lrange $lines end-5 end] { / }]"
        }
        if {$line eq "session_mark_$marker"} {
            break
        }
        if {[regexp -nocase {error|no convergence|singular|stepping failed|transient op} $line]} {
            error "ngspice reported: $line"
        }
        lappend lines $line
    }
    return $lines
}

proc spice_value {lines name} {
    foreach line $lines {
        if {[regexp "^\\s*[regsub -all {[()\[\]]} $name {\\&}]\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            if {![string is double -strict $value]} {
                error "ngspice gave $name as $value"
            }
            return $value
        }
    }
    error "ngspice printed no $name"
}

proc session_close {} {
    global spice
    puts $spice quit
    flush $spice
    catch {close $spice}
}

proc set_code {cell code} {
    global vdd
    set commands {}
    foreach bit {0 1 2 3} {
        lappend commands "alter vcode${cell}_$bit dc = [expr {($code >> $bit & 1) * $vdd}]"
    }
    spice_do [join $commands \n]
}

# probe for measure::bisect: is the flag of cell high with the swept input at x
proc flag_at {cell swept falling x} {
    global level
    set lines [spice_do "alter iin$swept dc = $x\nop\nprint v(flag$cell)"]
    set high [expr {[spice_value $lines v(flag$cell)] > $level}]
    expr {$falling ? !$high : $high}
}

# switch point of cell in percent, the input swept from low to high
proc switch_percent {cell low high} {
    global tolerance nominal
    set point [measure::bisect $low $high $tolerance [list flag_at $cell $cell 0]]
    spice_do "alter iin$cell dc = $nominal"
    return [expr {($point / $nominal - 1) * 100}]
}

# window around an expected switch point, in amperes
proc window {percent} {
    global nominal window_half
    set center [expr {$nominal * (1 + $percent / 100.0)}]
    return [list [expr {$center - $window_half}] [expr {$center + $window_half}]]
}

session_open

# step 2: the reference sink copies, drains at the mirror diode level
set lines [spice_do "op\nlet vdiode = v(xdut.xcore.xmirror0.g)\nalter vhold dc = \$&vdiode\nop\nprint [join [lmap cell {0 1 2 3 4 5 6 7} {format i(vsink%d) $cell}] { }]"]
set sinks {}
for {set cell 0} {$cell < 8} {incr cell} {
    lappend sinks [expr {([spice_value $lines i(vsink$cell)] / $nominal - 1) * 100}]
}

# step 1: offsets at code 0 over the whole span
set raw {}
for {set cell 0} {$cell < 8} {incr cell} {
    dict set points $cell 0 [switch_percent $cell [expr {$nominal * (1 - $span)}] [expr {$nominal * (1 + $span)}]]
    lappend raw [dict get $points $cell 0]
}

# step 1, continued: dac weights at codes 1, 2, 4 and 8
for {set cell 0} {$cell < 8} {incr cell} {
    foreach code {1 2 4 8} {
        set_code $cell $code
        # each bit is expected at twice the weight of the bit below it
        set start [dict get $points $cell 0]
        if {$code == 1} {
            set expected [expr {$start + $lsb_nominal / $nominal * 100}]
        } else {
            set expected [expr {$start + 2 * ([dict get $points $cell [expr {$code / 2}]] - $start)}]
        }
        dict set points $cell $code [switch_percent $cell {*}[window $expected]]
    }
    set_code $cell 0
}

# the natural winner has offset 0, every other cell the lead that it needs
set winner [lsearch -exact $raw [tcl::mathfunc::min {*}$raw]]
set offsets {}
set weights {}
for {set cell 0} {$cell < 8} {incr cell} {
    lappend offsets [expr {$cell == $winner ? 0.0 : [lindex $raw $cell]}]
    set cell_weights {}
    foreach code {1 2 4 8} {
        lappend cell_weights [expr {[dict get $points $cell $code] - [dict get $points $cell 0]}]
    }
    lappend weights $cell_weights
}

# two-flag band: the winner's flag falls after its closest contender's rises
set contender -1
for {set cell 0} {$cell < 8} {incr cell} {
    if {$cell != $winner && ($contender < 0 || [lindex $raw $cell] < [lindex $raw $contender])} {
        set contender $cell
    }
}
lassign [window [lindex $raw $contender]] low high
set fall [measure::bisect $low $high $tolerance [list flag_at $winner $contender 1]]
spice_do "alter iin$contender dc = $nominal"
set band [expr {max(0.0, ($fall / $nominal - 1) * 100 - [lindex $raw $contender])}]

# step 3: the calibration model
set params [file join $dir cal.params]
cal::write_params $params $offsets $weights $sinks $band
set result [cal::run $params [file join $dir cal]]
set codes [dict get $result codes]

# step 4: trimmed switch points, around the strongest other cell's strength
set strengths {}
for {set cell 0} {$cell < 8} {incr cell} {
    set_code $cell [lindex $codes $cell]
    set strength [expr {-[lindex $offsets $cell]}]
    foreach bit {0 1 2 3} {
        if {[lindex $codes $cell] >> $bit & 1} {
            set strength [expr {$strength - [lindex $weights $cell $bit]}]
        }
    }
    lappend strengths $strength
}
set trimmed {}
for {set cell 0} {$cell < 8} {incr cell} {
    set others [lreplace $strengths $cell $cell]
    set expected [expr {[tcl::mathfunc::max {*}$others] - [lindex $strengths $cell]}]
    lappend trimmed [switch_percent $cell {*}[window $expected]]
}

# step 4, continued: a 4% lead on each cell in turn
set flags [lmap cell {0 1 2 3 4 5 6 7} {format v(flag%d) $cell}]
spice_do "tran 50n [expr {8 * $placement}]\nwrdata [file join $dir place.txt] [join $flags { }]"
session_close

set wave [wave::read [file join $dir place.txt]]
set time [wave::column $wave time]
set flag_waves [lmap name $flags {wave::column $wave $name}]
set samples {}
for {set cell 0} {$cell < 8} {incr cell} {
    lappend samples [list [expr {($cell + 1) * $placement - 2e-6}] $cell]
}
set wrong [measure::pattern_errors $time $flag_waves $level $samples]

# worst code step against the cell's mean lsb, carries included
set worst_step 0.0
foreach cell_weights $weights {
    set lsb [expr {[tcl::mathop::+ {*}$cell_weights] / 15.0}]
    set previous 0.0
    for {set code 1} {$code < 16} {incr code} {
        set total 0.0
        foreach bit {0 1 2 3} {
            if {$code >> $bit & 1} {
                set total [expr {$total + [lindex $cell_weights $bit]}]
            }
        }
        set worst_step [expr {max($worst_step, abs($total - $previous - $lsb) / $lsb)}]
        set previous $total
    }
}

# report
puts "cell  offset %  weights %                    sink %  code  trimmed %"
for {set cell 0} {$cell < 8} {incr cell} {
    set cell_weights [lmap value [lindex $weights $cell] {format %.2f $value}]
    puts [format "%-5d %8.2f  %-28s %6.2f  %4d  %8.2f" $cell [lindex $raw $cell] $cell_weights \
        [lindex $sinks $cell] [lindex $codes $cell] [lindex $trimmed $cell]]
}
puts [format "worst code step error %.3f lsb" $worst_step]
puts [format "two-flag band %.2f %%, calibration done %d, range error %d, stall error %d" \
    $band [dict get $result done] [dict get $result range_err] [dict get $result stall_err]]

puts "wrong_4pct = $wrong"
puts [format "lead_trim_pct = %.3f" [tcl::mathfunc::max {*}$trimmed]]
puts [format "lead_raw_pct = %.3f" [tcl::mathfunc::max {*}$raw]]
puts [format "residual_pp_pct = %.3f" [dict get $result residual_pp_pct]]
if {![dict get $result done]} {
    puts stderr "calibration ended without done"
    exit 1
}
puts "cal_clocks = [dict get $result cal_clocks]"
