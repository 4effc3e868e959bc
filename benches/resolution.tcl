# resolution after trim, one corner and mismatch sample a run

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]
source [file join $root model cal_run.tcl]

set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set level [expr {$vdd / 2.0}]
set nominal 20e-9

# switch points to 20 pA (0.1%), each found between a flagged and an
# unflagged operating point by a secant search on the share's logit, and
# offsets beyond 35% fail the run
set tolerance 20e-12
set span 0.35
set logit_slope 1e10
set secant_reach 1.5e-9
set secant_points 16
set thermal [expr {1.380649e-23 * ($env(SIGNOFF_TEMP) + 273.15) / 1.602176634e-19}]
set slope 0.7
set threshold_logit [expr {log(1.0 / 2.0)}]
set lsb_nominal 0.41e-9

# dac weights: full scale read with the cell winning by at least this much,
# and the code 0 level that matches it found between two points this far apart
set full_scale_margin 1.5e-9
set gain_step 0.4e-9

# calibration level, interpolated between two normal-mode levels
set level_low 0.9

# placement transient: 4% lead, one cell a window
set lead 0.04
set placement 100e-6

# network reset in calibration mode, for the model's flag fall delay
set reset_time 10e-6
set reset_stop 40e-6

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

# The top with a 0 V probe on the v_i pin of each trim dac. A drawn dac
# renumbers its devices, so its current is read at its pin and not at its
# switches.
proc probed_top {} {
    global root
    set text [spice_body [file join $root spice jerwin.spice]]
    set probes {}
    for {set cell 0} {$cell < 8} {incr cell} {
        set instance "xdac$cell vdd vss v_i$cell "
        if {[string first $instance $text] < 0} {
            error "jerwin.spice has no trim dac instance xdac$cell on v_i$cell"
        }
        set text [string map [list $instance "xdac$cell vdd vss v_idac$cell "] $text]
        lappend probes "vdac$cell v_i$cell v_idac$cell 0"
    }
    if {[string first ".ends jerwin" $text] < 0} {
        error "jerwin.spice has no .ends jerwin"
    }
    return [string map [list ".ends jerwin" "[join $probes \n]\n.ends jerwin"] $text]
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

# device under test and its sources, with or without the bench copies of
# the reference sinks. The copies come last, so that the device under test
# takes the same mismatch draws in both decks.
proc netlist {copies} {
    global root env
    set text {}
    lappend text "jerwin resolution" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        [probed_top] \
        [spice_body [file join $root benches fixture.spice]] \
        [spice_body [file join $root benches codes.spice]]
    lappend text ".param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=0 code7=0"
    lappend text "vsup vdd_s 0 {vdd}" "vcal d_cal 0 0" \
        "vrst d_wta_rst 0 dc 0 pwl(0 0 1 0)" \
        "vthr d_thr_low 0 0" "vhyst d_hyst_en 0 0"
    for {set cell 0} {$cell < 8} {incr cell} {
        lappend text [pwl_source $cell]
    }
    if {!$copies} {
        return [join $text \n]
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

# The bench copies of the reference sinks get an ngspice session of their
# own, and the rest of the run one without them, where an op is cheaper.
# Each op starts from zero, where Newton iteration on this netlist diverges:
# the ideal input, ibias and iref current sources drive nodes that only off
# devices hold, and v_i, v_c and the mirror gates swing to hundreds of volts.
# noopiter skips those 100 futile iterations and goes straight to the gmin
# stepping that finds every point, and KLU nearly halves an iteration.
proc session_open {name copies} {
    global dir spice
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle [netlist $copies]
    puts $handle ".end"
    close $handle
    set spice [open "|sh -c [list "cd '$dir' && exec ngspice -p $name.sp"] 2>@1" r+]
    fconfigure $spice -buffering line
    spice_do "set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\noption klu\noption noopiter"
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
        if {[regexp "^\\s*[regsub -all {[().\[\]]} $name {\\&}]\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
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

proc set_inputs {value} {
    spice_do [join [lmap cell {0 1 2 3 4 5 6 7} {format "alter iin%d dc = %.12g" $cell $value}] \n]
}

# current from v_i into a trim dac
proc dac_current {cell} {
    return "i(v.xdut.vdac$cell)"
}

# One operating point with the swept input at x: whether the flag of cell
# is past its switch, and the logit of the cell's share of the tail, from
# the v_i of every cell through their m2 in weak inversion. The logit runs
# nearly straight through the switch, where the flag steps, and crosses the
# threshold's logit there.
proc switch_probe {cell swept direction x} {
    global level probes slope thermal threshold_logit
    incr probes
    set names [lmap other {0 1 2 3 4 5 6 7} {format v(xdut.v_i%d) $other}]
    set lines [spice_do [format "alter iin%d dc = %.12g\nop\nprint v(flag%d) %s" $swept $x $cell [join $names { }]]]
    set high [expr {[spice_value $lines v(flag$cell)] > $level}]
    set drives [lmap name $names {expr {$slope * [spice_value $lines $name] / $thermal}}]
    set own [lindex $drives $cell]
    set top [tcl::mathfunc::max {*}[lreplace $drives $cell $cell]]
    set rest 0.0
    foreach other [lreplace $drives $cell $cell] {
        set rest [expr {$rest + exp($other - $top)}]
    }
    set logit [expr {$own - $top - log($rest) - $threshold_logit}]
    if {$direction eq "rise"} {
        return [list $high $logit]
    }
    return [list [expr {!$high}] [expr {-$logit}]]
}

# Switch point of cell as in$swept moves from x0: secant steps on
# the share's logit, each held inside the bracket of flagged and unflagged
# points and clear of its ends by half the tolerance, so that a good
# estimate closes the bracket from both sides. Where the comparator's own
# offset puts the flag's switch past the logit root, the steps past the
# root double until the bracket has both ends.
proc switch_point {cell swept direction x0} {
    global tolerance secant_reach secant_points nominal logit_slope
    set low -Inf
    set high Inf
    set push [expr {$tolerance / 2.0}]
    set points {}
    set x $x0
    for {set count 1} {$count <= $secant_points} {incr count} {
        lassign [switch_probe $cell $swept $direction $x] past value
        if {$past} {
            set high [expr {min($high, $x)}]
        } else {
            set low [expr {max($low, $x)}]
        }
        lappend points [list $x $value]
        if {$high - $low <= $tolerance} {
            lassign [lindex $points end-1] xa va
            if {$x != $xa && ($value - $va) / ($x - $xa) > 0} {
                set logit_slope [expr {($value - $va) / ($x - $xa)}]
            }
            spice_do "alter iin$swept dc = $nominal"
            return [expr {($low + $high) / 2.0}]
        }
        if {$count == 1} {
            set x [expr {$x - min(max($value / $logit_slope, -$secant_reach), $secant_reach)}]
            continue
        }
        lassign [lindex $points end-1] xa va
        lassign [lindex $points end] xb vb
        if {$va != $vb} {
            set next [expr {$xb - $vb * ($xb - $xa) / ($vb - $va)}]
        } else {
            set next [expr {$past ? $xb - $secant_reach : $xb + $secant_reach}]
        }
        set next [expr {min(max($next, $xb - $secant_reach), $xb + $secant_reach)}]
        if {$low > -Inf && $high < Inf} {
            set margin [expr {min($tolerance / 2.0, ($high - $low) / 4.0)}]
            set next [expr {min(max($next, $low + $margin), $high - $margin)}]
        } elseif {$high == Inf && $next < $low + $push} {
            # the logit root lies short of the flag's switch: step past it
            set next [expr {$low + $push}]
            set push [expr {2.0 * $push}]
        } elseif {$low == -Inf && $next > $high - $push} {
            set next [expr {$high - $push}]
            set push [expr {2.0 * $push}]
        }
        set x $next
    }
    error "cell $cell: no switch point within $secant_points operating points with in$swept from [format %.6g $x0] A"
}

proc percent {current} {
    global nominal
    expr {($current / $nominal - 1) * 100}
}

# inner net of the core, in the extracted core's flat names (x1/n as x1_n)
# where the cell netlist holds no input_mirror of its own
proc core_net {path} {
    global env flat_core
    if {![info exists flat_core]} {
        set handle [open $env(SIGNOFF_NETLIST)]
        set text [read $handle]
        close $handle
        set flat_core [expr {![regexp -nocase -line {^\s*\.subckt\s+input_mirror\s} $text]}]
    }
    return "v(xdut.xcore.[string map [list / [expr {$flat_core ? "_" : "."}]] $path])"
}

proc mirror_gates {} {
    lmap cell {0 1 2 3 4 5 6 7} {core_net xmirror$cell/g}
}

proc pin_loads {} {
    lmap cell {0 1 2 3 4 5 6 7} {format @rl_in%d\[i\] $cell}
}

# step 2: the reference sink copies, drains at the mirror diode level
session_open sinks 1
set gates [mirror_gates]
set loads [pin_loads]
set lines [spice_do "op\nprint [join $gates { }] [join $loads { }]"]
set gate_normal [lmap name $gates {spice_value $lines $name}]
set diode_normal [lmap name $loads {expr {$nominal + [spice_value $lines $name]}}]
set lines [spice_do "let vdiode = [lindex $gates 0]\nalter vhold dc = \$&vdiode\nop\nprint [join [lmap cell {0 1 2 3 4 5 6 7} {format i(vsink%d) $cell}] { }]"]
set sinks {}
for {set cell 0} {$cell < 8} {incr cell} {
    lappend sinks [percent [spice_value $lines i(vsink$cell)]]
}
set sink_pp [expr {[tcl::mathfunc::max {*}$sinks] - [tcl::mathfunc::min {*}$sinks]}]
session_close

# Only the probed nodes are kept, which saves a quarter of the time of an op.
session_open session 0
set flags [lmap cell {0 1 2 3 4 5 6 7} {format v(flag%d) $cell}]
spice_do "save [join $flags { }] [join $gates { }] [core_net v_c] v(wta_rst) [join [lmap cell {0 1 2 3 4 5 6 7} {format {v(xdut.v_i%d) %s} $cell [dac_current $cell]}] { }]"

# calibration level: the diode current on the reference sink, from the
# diode's gate voltage, against the normal-mode diode current
set_inputs [expr {$nominal * $level_low}]
set lines [spice_do "op\nprint [join $gates { }] [join $loads { }]"]
set gate_low [lmap name $gates {spice_value $lines $name}]
set diode_low [lmap name $loads {expr {$nominal * $level_low + [spice_value $lines $name]}}]
set_inputs $nominal
set lines [spice_do "alter vcal dc = $vdd\nop\nprint [join $gates { }]\nalter vcal dc = 0"]
set cal_levels {}
foreach name $gates high $gate_normal low $gate_low current_high $diode_normal current_low $diode_low {
    if {$high == $low} {
        error "mirror gate $name does not move with the diode current"
    }
    # weak inversion: the log of the current is linear in the gate voltage
    set fraction [expr {([spice_value $lines $name] - $high) / ($low - $high)}]
    set current [expr {exp(log($current_high) + $fraction * (log($current_low) - log($current_high)))}]
    lappend cal_levels [expr {$current / $current_high}]
}
set cal_level [expr {[tcl::mathop::+ {*}$cal_levels] / 8.0}]

# the flags' fall after wta_rst rises, in calibration mode
set reset_wave [file join $dir reset.txt]
spice_do [join [list \
    "alter vcal dc = $vdd" \
    "alter @vrst\[pwl\] = \[ 0 0 $reset_time 0 [expr {$reset_time + 1e-9}] $vdd \]" \
    "tran 0.2u $reset_stop" \
    "wrdata $reset_wave v(wta_rst) [join $flags { }]" \
    "alter @vrst\[pwl\] = \[ 0 0 1 0 \]" \
    "alter vcal dc = 0"] \n]
set wave [wave::read $reset_wave]
set time [wave::column $wave time]
set rises [measure::crossings $time [wave::column $wave v(wta_rst)] $level rise]
if {[llength $rises] != 1} {
    error "wta_rst rises [llength $rises] times in the reset transient"
}
set reset_edge [lindex $rises 0]
set fall_delay {}
foreach name $flags {
    set flag [wave::column $wave $name]
    if {[wave::at $time $flag [expr {$reset_edge - 1e-6}]] <= $level} {
        continue
    }
    set falls [measure::crossings $time $flag $level fall]
    if {[llength $falls] != 1 || [lindex $falls 0] < $reset_edge} {
        error "$name does not fall once after wta_rst rises"
    }
    set delay [expr {[lindex $falls 0] - $reset_edge}]
    if {$fall_delay eq "" || $delay > $fall_delay} {
        set fall_delay $delay
    }
}
if {$fall_delay eq ""} {
    error "no flag is high before wta_rst rises"
}

# step 1: offsets at code 0
set raw {}
set starts {}
for {set cell 0} {$cell < 8} {incr cell} {
    set point [switch_point $cell $cell rise $nominal]
    if {abs([percent $point]) > $span * 100} {
        error [format "cell %d switches at %.2f%%, beyond the span of %.0f%%" $cell [percent $point] [expr {$span * 100}]]
    }
    lappend starts $point
    lappend raw [percent $point]
}

# step 1, continued: dac weights. The dac current is read at its probe
# with the cell winning at codes 15, 14, 13 and 11, and referred to the pin
# by the mirror's gain: at code 0 the pin current that gives the same v_c,
# so the same net current into v_i, lies one full-scale shift lower.
set weights {}
set gains {}
for {set cell 0} {$cell < 8} {incr cell} {
    set start [lindex $starts $cell]
    set full_pin [expr {$start + 15 * $lsb_nominal + $full_scale_margin}]
    spice_do "alter iin$cell dc = $full_pin"
    set currents {}
    foreach code {15 14 13 11} {
        set_code $cell $code
        set lines [spice_do "op\nprint v(flag$cell) [core_net v_c] [dac_current $cell]"]
        if {[spice_value $lines v(flag$cell)] <= $level} {
            error "cell $cell does not win at code $code with [format %.4g $full_pin] A"
        }
        if {$code == 15} {
            set common [spice_value $lines [core_net v_c]]
        }
        lappend currents [spice_value $lines [dac_current $cell]]
    }
    lassign $currents full
    set dac_currents [lmap other [lrange $currents 1 end] {expr {$full - $other}}]
    lappend dac_currents [expr {$full - [tcl::mathop::+ {*}$dac_currents]}]
    if {$full <= 0 || [tcl::mathfunc::min {*}$dac_currents] <= 0} {
        error "cell $cell: dac bits {$dac_currents} of a full scale of $full A"
    }

    set_code $cell 0
    set level_pins [list [expr {$full_pin - $full - $gain_step / 2}] [expr {$full_pin - $full + $gain_step / 2}]]
    set file [file join $dir levels.txt]
    file delete $file
    spice_do [format "dc iin%d %.12g %.12g %.12g\nwrdata %s v(flag%d) %s\nalter iin%d dc = %.12g" \
        $cell {*}$level_pins $gain_step $file $cell [core_net v_c] $cell $nominal]
    set wave [wave::read $file]
    set levels [wave::column $wave [core_net v_c]]
    if {[llength $levels] != 2} {
        error "cell $cell: the code 0 sweep gave [llength $levels] points, not 2"
    }
    foreach flag [wave::column $wave v(flag$cell)] pin $level_pins {
        if {$flag <= $level} {
            error "cell $cell does not win at code 0 with [format %.4g $pin] A"
        }
    }
    lassign $levels first second
    if {$second <= $first} {
        error "cell $cell: v_c does not rise with the input ($first, $second V)"
    }
    set matched [expr {[lindex $level_pins 0] + ($common - $first) / ($second - $first) * $gain_step}]
    set gain [expr {$full / ($full_pin - $matched)}]
    lappend gains $gain
    lappend weights [lmap current $dac_currents {expr {$current / $gain / $nominal * 100}}]
}

# the natural winner has offset 0, every other cell the lead that it needs
set winner [lsearch -exact $raw [tcl::mathfunc::min {*}$raw]]
set offsets {}
for {set cell 0} {$cell < 8} {incr cell} {
    lappend offsets [expr {$cell == $winner ? 0.0 : [lindex $raw $cell]}]
}

# two-flag band: the winner's flag falls after its closest contender's rises
set contender -1
for {set cell 0} {$cell < 8} {incr cell} {
    if {$cell != $winner && ($contender < 0 || [lindex $raw $cell] < [lindex $raw $contender])} {
        set contender $cell
    }
}
set guess [lindex $starts $contender]
set fall [switch_point $winner $contender fall $guess]
set band [expr {max(0.0, [percent $fall] - [lindex $raw $contender])}]

# step 3: the calibration model. This sample's offsets, weights, sinks,
# calibration level, band and flag fall replace the typical values; the
# time constants and thresholds stay the typical ones, since the decisions
# settle well inside their 100 us windows.
set params [file join $dir cal.params]
cal::write_params $params $offsets $weights $sinks $cal_level [expr {$fall_delay * 1e9}] $band
set result [cal::run [list [file join $root model typical.params] $params] [file join $dir cal]]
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
    set guess [expr {$nominal * (1 + $expected / 100.0)}]
    lappend trimmed [percent [switch_point $cell $cell rise $guess]]
}

# step 4, continued: a 4% lead on each cell in turn
# The flags are sampled 2 us before the end of each 100 us window, more
# than 60 us after the decisions, so a 4 us step limit is ample for them.
spice_do "tran 1u [expr {8 * $placement}] 0 4u\nwrdata [file join $dir place.txt] [join $flags { }]"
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
set lsb_sum 0.0
foreach cell_weights $weights {
    set lsb [expr {[tcl::mathop::+ {*}$cell_weights] / 15.0}]
    set lsb_sum [expr {$lsb_sum + $lsb}]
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
puts "cell  offset %  weights %                    gain   sink %  cal     code  trimmed %"
for {set cell 0} {$cell < 8} {incr cell} {
    set cell_weights [lmap value [lindex $weights $cell] {format %.2f $value}]
    puts [format "%-5d %8.2f  %-28s %5.3f  %6.2f  %6.4f  %4d  %8.2f" $cell [lindex $raw $cell] $cell_weights \
        [lindex $gains $cell] [lindex $sinks $cell] [lindex $cal_levels $cell] [lindex $codes $cell] [lindex $trimmed $cell]]
}
puts [format "worst code step error %.3f lsb" $worst_step]
puts "operating points of the switch searches: $probes"
puts [format "two-flag band %.2f %%, calibration done %d, range error %d, stall error %d" \
    $band [dict get $result done] [dict get $result range_err] [dict get $result stall_err]]

puts "wrong_4pct = $wrong"
puts [format "lead_trim_pct = %.3f" [tcl::mathfunc::max {*}$trimmed]]
puts [format "lead_raw_pct = %.3f" [tcl::mathfunc::max {*}$raw]]
puts [format "lsb_pct = %.3f" [expr {$lsb_sum / 8.0}]]
puts [format "sink_pp_pct = %.3f" $sink_pp]
puts [format "cal_level_ratio = %.4f" $cal_level]
puts [format "flag_fall_ns = %.0f" [expr {$fall_delay * 1e9}]]
puts [format "residual_pp_pct = %.3f" [dict get $result residual_pp_pct]]
if {![dict get $result done]} {
    puts stderr "calibration ended without done"
    exit 1
}
puts "cal_clocks = [dict get $result cal_clocks]"
