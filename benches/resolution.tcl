# resolution after trim, one corner and mismatch sample a run

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]
source [file join $root model cal_run.tcl]

set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set level [expr {$vdd / 2.0}]
set nominal 20e-9
set codes_step {0 1 2 4 8}

# sweeps: 0.5% steps over the span, then 0.025% steps across the crossing
set span 0.35
set coarse_step 0.1e-9
set fine_half 0.1e-9
set fine_step 0.005e-9
set lsb_nominal 0.385e-9
set window_half 1e-9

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

# Every deck of a run carries the same netlist, so that each ngspice process
# draws the same mismatch for the same seed. Only the control block differs.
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
        for {set unit 1} {$unit <= 6} {incr unit} {
            set bottom [expr {$unit == 6 ? 0 : "n_sink${cell}_$unit"}]
            lappend text "xsink${cell}_$unit $top iref $bottom 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58"
            set top $bottom
        }
    }
    return [join $text \n]
}

proc run_deck {name control} {
    global dir
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle [netlist]
    puts $handle ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=12"
    puts $handle $control
    puts $handle ".endc\n.end"
    close $handle
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $name: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|no simulations run|simulation interrupted|timestep too small} $line]} {
            error "ngspice reported in $name: $line"
        }
    }
    return $text
}

# A code is set by its drive sources. alterparam would need a reset, which
# costs seconds a sweep.
proc code_control {cell code} {
    global vdd
    set text {}
    foreach bit {0 1 2 3} {
        lappend text "alter vcode${cell}_$bit dc = [expr {($code >> $bit & 1) * $vdd}]"
    }
    return [join $text \n]
}

# Sweep of one input from low to high, then again finely around the
# crossing that ngspice finds. The Tcl procedures find the crossings again in
# both records and check that they agree, so a failed meas cannot pass.
proc sweep_control {cell code low high tag} {
    global dir coarse_step fine_half fine_step level
    set flags {}
    for {set other 0} {$other < 8} {incr other} {
        lappend flags v(flag$other)
    }
    set text [list [code_control $cell $code]]
    lappend text "dc iin$cell $low $high $coarse_step" \
        "wrdata [file join $dir coarse_$tag.txt] [join $flags { }]" \
        "meas dc switch_$tag when v(flag$cell)=$level rise=1" \
        "let low_$tag = switch_$tag - $fine_half" \
        "let high_$tag = switch_$tag + $fine_half" \
        "dc iin$cell \$&low_$tag \$&high_$tag $fine_step" \
        "wrdata [file join $dir fine_$tag.txt] [join $flags { }]"
    return [join $text \n]
}

proc crossing {file cell} {
    global dir level
    set wave [wave::read [file join $dir $file]]
    return [measure::switch_point [wave::column $wave i-sweep] [wave::column $wave v(flag$cell)] $level]
}

# switch point in percent of 20 nA from the two records of a sweep
proc switch_percent {tag cell} {
    global nominal coarse_step
    set coarse [crossing coarse_$tag.txt $cell]
    set fine [crossing fine_$tag.txt $cell]
    if {abs($fine - $coarse) > $coarse_step} {
        error "sweep $tag: fine crossing [format %.4g $fine] A is outside the coarse step at [format %.4g $coarse] A"
    }
    return [expr {($fine / $nominal - 1) * 100}]
}

# window around an expected switch point, in amperes
proc window {percent} {
    global nominal window_half
    set center [expr {$nominal * (1 + $percent / 100.0)}]
    return [list [expr {$center - $window_half}] [expr {$center + $window_half}]]
}

# a later run must see the same sample: cell 0 at code 0 switches where it did
proc same_sample_control {} {
    global points
    lassign [window [dict get $points 0 0]] low high
    return [sweep_control 0 0 $low $high check]
}

proc same_sample_check {run} {
    global points
    set again [switch_percent check 0]
    if {abs($again - [dict get $points 0 0]) > 0.05} {
        error "run $run drew another mismatch: cell 0 switched at [format %.3f $again]% against [format %.3f [dict get $points 0 0]]%"
    }
}

# step 1: offsets from full sweeps at code 0
# step 2: the reference sink copies at the mirror diode level
set control "op\nlet vpin = v(xdut.xcore.xmirror0.g)\nalter vhold dc = \$&vpin\nop\n"
for {set cell 0} {$cell < 8} {incr cell} {
    append control "print i(vsink$cell)\n"
}
set low [expr {$nominal * (1 - $span)}]
set high [expr {$nominal * (1 + $span)}]
for {set cell 0} {$cell < 8} {incr cell} {
    append control [sweep_control $cell 0 $low $high ${cell}_0] \n
}
set log [run_deck offset $control]

set sinks {}
for {set cell 0} {$cell < 8} {incr cell} {
    if {![regexp "i\\(vsink$cell\\) = (\\S+)" $log -> current] || ![string is double -strict $current]} {
        error "no current for the reference sink copy of cell $cell"
    }
    lappend sinks [expr {($current / $nominal - 1) * 100}]
}

set raw {}
for {set cell 0} {$cell < 8} {incr cell} {
    dict set points $cell 0 [switch_percent ${cell}_0 $cell]
    lappend raw [dict get $points $cell 0]
}

# step 1, continued: dac weights from sweeps at codes 1, 2, 4 and 8
set control {}
for {set cell 0} {$cell < 8} {incr cell} {
    foreach code {1 2 4 8} {
        set expected [expr {[dict get $points $cell 0] + $code * $lsb_nominal / $nominal * 100}]
        lassign [window $expected] low high
        append control [sweep_control $cell $code $low $high ${cell}_$code] \n
    }
    append control [code_control $cell 0] \n
}
append control [same_sample_control] \n
run_deck weights $control
same_sample_check weights
for {set cell 0} {$cell < 8} {incr cell} {
    foreach code {1 2 4 8} {
        dict set points $cell $code [switch_percent ${cell}_$code $cell]
    }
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

# two-flag band: the winner's flag falls after a contender's rises
set band 0.0
for {set cell 0} {$cell < 8} {incr cell} {
    if {$cell == $winner} continue
    set wave [wave::read [file join $dir coarse_${cell}_0.txt]]
    set current [wave::column $wave i-sweep]
    set falls [measure::crossings $current [wave::column $wave v(flag$winner)] $level fall]
    if {[llength $falls] == 0} {
        error "flag of cell $winner never falls in the sweep of cell $cell"
    }
    set overlap [expr {([lindex $falls 0] / $nominal - 1) * 100 - [lindex $raw $cell]}]
    set band [expr {max($band, $overlap)}]
}

# step 3: the calibration model
set params [file join $dir cal.params]
cal::write_params $params $offsets $weights $sinks $band
set result [cal::run $params [file join $dir cal]]
set codes [dict get $result codes]

# step 4: trimmed switch points and the placement transient
set control {}
for {set cell 0} {$cell < 8} {incr cell} {
    append control [code_control $cell [lindex $codes $cell]] \n
}

# expected switch point: the strongest other cell's trimmed strength less this one's
set strengths {}
for {set cell 0} {$cell < 8} {incr cell} {
    set strength [expr {-[lindex $offsets $cell]}]
    foreach bit {0 1 2 3} {
        if {[lindex $codes $cell] >> $bit & 1} {
            set strength [expr {$strength - [lindex $weights $cell $bit]}]
        }
    }
    lappend strengths $strength
}
for {set cell 0} {$cell < 8} {incr cell} {
    set others [lreplace $strengths $cell $cell]
    set expected [expr {[tcl::mathfunc::max {*}$others] - [lindex $strengths $cell]}]
    lassign [window $expected] low high
    append control [sweep_control $cell [lindex $codes $cell] $low $high trim_$cell] \n
}
set flags {}
for {set cell 0} {$cell < 8} {incr cell} {
    lappend flags v(flag$cell)
}
append control "tran 50n [expr {8 * $placement}]\nwrdata [file join $dir place.txt] [join $flags { }]\n"
for {set cell 0} {$cell < 8} {incr cell} {
    append control [code_control $cell 0] \n
}
append control [same_sample_control] \n
run_deck trim $control
same_sample_check trim

set trimmed {}
for {set cell 0} {$cell < 8} {incr cell} {
    lappend trimmed [switch_percent trim_$cell $cell]
}

set wave [wave::read [file join $dir place.txt]]
set time [wave::column $wave time]
set flag_waves {}
foreach name $flags {
    lappend flag_waves [wave::column $wave $name]
}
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
