# resolution after trim, one corner and mismatch sample a run

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl session.tcl]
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

# calibration level, interpolated between two normal-mode levels
set level_low 0.9

# placement transient: 4% lead, one cell a window
set lead 0.04
set placement 60e-6

# network reset in calibration mode, for the model's flag fall delay: the
# flags fell 2.6 to 3.5 us after the reset over the 30 runs of the signoff
# run of 5ffcfba, so 10 us after it leave room for about three times that,
# and a flag that has not fallen by then fails the run
set reset_time 2e-6
set reset_stop 12e-6

# The top with a 0 V probe between each v_i and its trim dac. A drawn dac
# renumbers its devices, so its current is read at its pin and not at its
# switches. Behind the probe a bench source can hold the dac's pin at one
# level (hold_on at 1), so that every dac is read at the winner's v_i at
# once. A second bench source can draw an ac current from v_i, against
# which the input mirror's gain is read.
proc probed_top {} {
    global root
    set text [session::body [file join $root spice jerwin.spice]]
    set probes [list "vhold_on hold_on vss 0" "vhold_level hold_level vss 0"]
    for {set cell 0} {$cell < 8} {incr cell} {
        set instance "xdac$cell vdd vss v_i$cell "
        if {[string first $instance $text] < 0} {
            error "jerwin.spice has no trim dac instance xdac$cell on v_i$cell"
        }
        set text [string map [list $instance "xdac$cell vdd vss v_idac$cell "] $text]
        lappend probes "vdac$cell v_i$cell v_iprobe$cell 0" \
            "bhold$cell v_iprobe$cell v_idac$cell v = v(hold_on) * (v(v_iprobe$cell) - v(hold_level))" \
            "igain$cell v_i$cell vss dc 0 ac 0"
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

# device under test and its sources
proc netlist {} {
    global root env
    set text {}
    lappend text "jerwin resolution" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        [probed_top] \
        [session::body [file join $root benches fixture.spice]] \
        [session::body [file join $root benches codes.spice]]
    lappend text ".param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=0 code7=0"
    lappend text "vsup vdd_s 0 {vdd}" "vcal d_cal 0 0" \
        "vrst d_wta_rst 0 dc 0 pwl(0 0 1 0)" \
        "vthr d_thr_low 0 0" "vhyst d_hyst_en 0 0" "vex0 d_ex_sel0 0 0" "vex1 d_ex_sel1 0 0"
    for {set cell 0} {$cell < 8} {incr cell} {
        lappend text [pwl_source $cell]
    }
    return [join $text \n]
}

# Bench copies of the reference sinks, in a deck of their own: gates at the
# iref level of the whole circuit, drains held at the mirror diode level.
# Apart from the circuit they spare each run a second reading of it and two
# operating points of a larger deck. They take other mismatch draws than
# they would beside the circuit, from the same distribution. Returns the
# eight sink currents.
proc sink_currents {v_ref v_hold} {
    global dir env
    set deck [file join $dir sinks.sp]
    set handle [open $deck w]
    puts $handle "jerwin resolution, reference sink copies"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle "vref iref 0 $v_ref"
    puts $handle "vhold hold 0 $v_hold"
    set names {}
    for {set cell 0} {$cell < 8} {incr cell} {
        puts $handle "vsink$cell hold sink$cell 0"
        lappend names i(vsink$cell)
        set top sink$cell
        for {set unit 1} {$unit <= 40} {incr unit} {
            set bottom [expr {$unit == 40 ? 0 : "n_sink${cell}_$unit"}]
            puts $handle "xsink${cell}_$unit $top iref $bottom 0 sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58"
            set top $bottom
        }
    }
    puts $handle ".control\nset num_threads=1\noption numdgt=12\nop\nprint [join $names { }]\n.endc\n.end"
    close $handle
    set lines [split [exec sh -c "cd '$dir' && exec ngspice -b sinks.sp 2>&1"] \n]
    foreach line $lines {
        if {[regexp -nocase $session::failures $line]} {
            error "ngspice reported on the sink copies: $line"
        }
    }
    lmap name $names {session::value $lines $name}
}

# Each op starts from zero, where Newton iteration on this netlist diverges:
# the ideal input, ibias and iref current sources drive nodes that only off
# devices hold, and v_i, v_c and the mirror gates swing to hundreds of volts.
# noopiter skips those 100 futile iterations and goes straight to the gmin
# stepping that finds every point, and KLU nearly halves an iteration. A
# gmin factor of 4 in place of 10 took 12 to 21% fewer iterations.
proc session_start {name} {
    global dir
    session::open $dir $name [netlist]
    session::run "set wr_singlescale\nset wr_vecnames\noption numdgt=12\noption klu\noption noopiter\noption gminfactor=4"
}

proc set_code {cell code} {
    global vdd
    set commands {}
    foreach bit {0 1 2 3} {
        lappend commands "alter vcode${cell}_$bit dc = [expr {($code >> $bit & 1) * $vdd}]"
    }
    session::run [join $commands \n]
}

proc set_inputs {value} {
    session::run [join [lmap cell {0 1 2 3 4 5 6 7} {format "alter iin%d dc = %.12g" $cell $value}] \n]
}

# current from v_i into a trim dac
proc dac_current {cell} {
    return "i(v.xdut.vdac$cell)"
}

# real and imaginary parts of a printed ac value
proc complex_value {lines name} {
    set pattern "^\\s*[regsub -all {[().\[\]]} $name {\\&}]\\s*=\\s*(\\S+),(\\S+)\\s*$"
    foreach line $lines {
        if {[regexp $pattern $line -> real imaginary]} {
            if {![string is double -strict $real] || ![string is double -strict $imaginary]} {
                error "ngspice gave $name as $real,$imaginary"
            }
            return [list $real $imaginary]
        }
    }
    error "ngspice printed no complex $name"
}

# One operating point with in$swept at x: every flag and v_i. With the ac
# sources of a cell set, the op is that of an ac analysis, which also
# gives the small-signal response of v_c.
proc network_state {swept x {ac 0}} {
    global level probes
    incr probes
    set flags [lmap cell {0 1 2 3 4 5 6 7} {format v(flag%d) $cell}]
    set names [lmap cell {0 1 2 3 4 5 6 7} {format v(xdut.v_i%d) $cell}]
    set commands [list [format "alter iin%d dc = %.12g" $swept $x]]
    if {$ac} {
        lappend commands "ac lin 1 1 1" "print [core_net v_c]" "setplot previous"
    } else {
        lappend commands op
    }
    lappend commands "print [join $flags { }] [join $names { }]"
    set lines [session::run [join $commands \n]]
    set state [dict create \
        flags [lmap name $flags {expr {[session::value $lines $name] > $level}}] \
        levels [lmap name $names {session::value $lines $name}]]
    if {$ac} {
        dict set state response [complex_value $lines [core_net v_c]]
    }
    return $state
}

# Whether the flag of cell is past its switch, and the logit of the cell's
# share of the tail, from the v_i of every cell through their m2 in weak
# inversion. The logit runs nearly straight through the switch, where the
# flag steps, and crosses the threshold's logit there, give or take the
# comparator's own offset, which each search of the cell learns.
proc switch_value {state cell direction} {
    global slope thermal threshold_logit logit_offset
    set drives [lmap value [dict get $state levels] {expr {$slope * $value / $thermal}}]
    set own [lindex $drives $cell]
    set top [tcl::mathfunc::max {*}[lreplace $drives $cell $cell]]
    set rest 0.0
    foreach other [lreplace $drives $cell $cell] {
        set rest [expr {$rest + exp($other - $top)}]
    }
    set logit [expr {$own - $top - log($rest) - $threshold_logit - $logit_offset($cell)}]
    set high [lindex [dict get $state flags] $cell]
    if {$direction eq "rise"} {
        return [list $high $logit]
    }
    return [list [expr {!$high}] [expr {-$logit}]]
}

# Switch point of cell as in$swept moves from x0, where the network may
# already be in state, with the state at its past end in switch_state:
# secant steps on the share's logit, held inside the bracket of flagged and
# unflagged points.
proc switch_point {cell swept direction x0 {state {}} {ac 0}} {
    global tolerance secant_reach secant_points nominal logit_slope logit_offset switch_state
    set low -Inf
    set high Inf
    set points {}
    set x $x0
    for {set count 1} {$count <= $secant_points} {incr count} {
        if {$count > 1 || $state eq ""} {
            set state [network_state $swept $x $ac]
        }
        lassign [switch_value $state $cell $direction] past value
        if {$past} {
            if {$x < $high} {
                set switch_state $state
            }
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
            set ends {}
            foreach point $points {
                if {[lindex $point 0] == $low || [lindex $point 0] == $high} {
                    lappend ends [lindex $point 1]
                }
            }
            set at_switch [expr {[tcl::mathop::+ {*}$ends] / [llength $ends]}]
            set logit_offset($cell) [expr {$logit_offset($cell) + ($direction eq "rise" ? 1 : -1) * $at_switch}]
            session::run "alter iin$swept dc = $nominal"
            return [expr {($low + $high) / 2.0}]
        }
        if {$count == 1} {
            set x [expr {$x - min(max($value / $logit_slope, -$secant_reach), $secant_reach)}]
            continue
        }
        lassign [lindex $points end-1] xa va
        lassign [lindex $points end] xb vb
        if {$va != $vb} {
            set root [expr {$xb - $vb * ($xb - $xa) / ($vb - $va)}]
        } else {
            set root [expr {$past ? -Inf : Inf}]
        }

        # Where the flag disagrees with the logit's sign, the comparator's
        # offset puts the switch past the logit root, and the next step is
        # just short of the tolerance. So is it where the root lies that close.
        if {$past} {
            set reach [expr {$high - 0.95 * $tolerance}]
            set next [expr {$value < 0 || $root > $reach ? $reach : $root}]
        } else {
            set reach [expr {$low + 0.95 * $tolerance}]
            set next [expr {$value > 0 || $root < $reach ? $reach : $root}]
        }
        set next [expr {min(max($next, $xb - $secant_reach), $xb + $secant_reach)}]
        if {$low > -Inf && $high < Inf} {
            set margin [expr {min($tolerance / 2.0, ($high - $low) / 4.0)}]
            set next [expr {min(max($next, $low + $margin), $high - $margin)}]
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
    lmap cell {0 1 2 3 4 5 6 7} {core_net gate$cell}
}

proc pin_loads {} {
    lmap cell {0 1 2 3 4 5 6 7} {format @rl_in%d\[i\] $cell}
}

# step 2: the mirror gates and pin loads at the operating level, and the
# reference sink copies with their drains at the first mirror diode's level
session_start session
set gates [mirror_gates]
set loads [pin_loads]
set lines [session::run "op\nprint [join $gates { }] [join $loads { }] v(iref)"]
set gate_normal [lmap name $gates {session::value $lines $name}]
set diode_normal [lmap name $loads {expr {$nominal + [session::value $lines $name]}}]
set sinks [lmap current [sink_currents [session::value $lines v(iref)] [lindex $gate_normal 0]] {percent $current}]
set sink_pp [expr {[tcl::mathfunc::max {*}$sinks] - [tcl::mathfunc::min {*}$sinks]}]

# Only the probed nodes are kept, which saves a quarter of the time of an op.
set flags [lmap cell {0 1 2 3 4 5 6 7} {format v(flag%d) $cell}]
session::run "save [join $flags { }] [join $gates { }] [core_net v_c] v(wta_rst) [join [lmap cell {0 1 2 3 4 5 6 7} {format {v(xdut.v_i%d) %s} $cell [dac_current $cell]}] { }]"

# calibration level: the diode current on the reference sink, from the
# diode's gate voltage, against the normal-mode diode current
set_inputs [expr {$nominal * $level_low}]
set lines [session::run "op\nprint [join $gates { }] [join $loads { }]"]
set gate_low [lmap name $gates {session::value $lines $name}]
set diode_low [lmap name $loads {expr {$nominal * $level_low + [session::value $lines $name]}}]
set_inputs $nominal
set lines [session::run "alter vcal dc = $vdd\nop\nprint [join $gates { }]\nalter vcal dc = 0"]
set cal_levels {}
foreach name $gates high $gate_normal low $gate_low current_high $diode_normal current_low $diode_low {
    if {$high == $low} {
        error "mirror gate $name does not move with the diode current"
    }
    # weak inversion: the log of the current is linear in the gate voltage
    set fraction [expr {([session::value $lines $name] - $high) / ($low - $high)}]
    set current [expr {exp(log($current_high) + $fraction * (log($current_low) - log($current_high)))}]
    lappend cal_levels [expr {$current / $current_high}]
}
set cal_level [expr {[tcl::mathop::+ {*}$cal_levels] / 8.0}]

# the flags' fall after wta_rst rises, in calibration mode
set reset_wave [file join $dir reset.txt]
session::run [join [list \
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

# step 1: offsets at code 0, every search from the one operating point
# with all inputs at 20 nA. The searches' ops are those of ac analyses, and
# each cell's input mirror gain is read at its switch as the ratio of two
# small-signal responses of v_c: to an ac current drawn from the pin, and
# to one drawn from v_i at 90 degrees.
array set logit_offset {0 0 1 0 2 0 3 0 4 0 5 0 6 0 7 0}
session::run "option keepopinfo"
set balanced [network_state 0 $nominal]
set raw {}
set starts {}
set gains {}
for {set cell 0} {$cell < 8} {incr cell} {
    session::run "alter @iin$cell\[acmag\] = 1\nalter @i.xdut.igain$cell\[acmag\] = 1\nalter @i.xdut.igain$cell\[acphase\] = 90"
    set point [switch_point $cell $cell rise $nominal $balanced 1]
    if {![dict exists $switch_state response]} {
        set switch_state [network_state $cell $point 1]
        session::run "alter iin$cell dc = $nominal"
    }
    session::run "alter @iin$cell\[acmag\] = 0\nalter @i.xdut.igain$cell\[acmag\] = 0"
    if {abs([percent $point]) > $span * 100} {
        error [format "cell %d switches at %.2f%%, beyond the span of %.0f%%" $cell [percent $point] [expr {$span * 100}]]
    }
    lappend starts $point
    lappend raw [percent $point]

    lassign [dict get $switch_state response] pin_response vi_response
    if {$pin_response <= 0 || $vi_response >= 0} {
        error "cell $cell: v_c responds with $pin_response to the pin and $vi_response to v_i"
    }
    lappend gains [expr {-$pin_response / $vi_response}]
}

# step 1, continued: dac weights. Every dac's pin is held at the balanced
# winner's v_i while all cells take codes 15, 14, 13 and 11 together, and
# each dac current is read at its probe and referred to the pin by the
# cell's gain.
set hold [tcl::mathfunc::max {*}[dict get $balanced levels]]
session::run "alter v.xdut.vhold_level dc = $hold\nalter v.xdut.vhold_on dc = 1"
set currents {}
foreach code {15 14 13 11} {
    for {set cell 0} {$cell < 8} {incr cell} {
        set_code $cell $code
    }
    set lines [session::run "op\nprint [join [lmap cell {0 1 2 3 4 5 6 7} {dac_current $cell}] { }]"]
    lappend currents [lmap cell {0 1 2 3 4 5 6 7} {session::value $lines [dac_current $cell]}]
}
for {set cell 0} {$cell < 8} {incr cell} {
    set_code $cell 0
}
session::run "alter v.xdut.vhold_on dc = 0"

set weights {}
for {set cell 0} {$cell < 8} {incr cell} {
    set full [lindex $currents 0 $cell]
    set dac_currents [lmap column [lrange $currents 1 end] {expr {$full - [lindex $column $cell]}}]
    lappend dac_currents [expr {$full - [tcl::mathop::+ {*}$dac_currents]}]
    if {$full <= 0 || [tcl::mathfunc::min {*}$dac_currents] <= 0} {
        error "cell $cell: dac bits {$dac_currents} of a full scale of $full A"
    }
    set gain [lindex $gains $cell]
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

# step 4: trimmed switch points, every search from the one operating point
# with all inputs at 20 nA
for {set cell 0} {$cell < 8} {incr cell} {
    set_code $cell [lindex $codes $cell]
}
set balanced [network_state 0 $nominal]
set trimmed {}
for {set cell 0} {$cell < 8} {incr cell} {
    lappend trimmed [percent [switch_point $cell $cell rise $nominal $balanced]]
}

# step 4, continued: a 4% lead on each cell in turn
# The flags are sampled 2 us before the end of each 60 us window. The last
# flag edge came at most 30 us into a window at tt, ss_cold and ff_hot, and
# a 4 us step limit is ample for the quiet rest.
session::run "tran 1u [expr {8 * $placement}] 0 4u\nwrdata [file join $dir place.txt] [join $flags { }]"
session::close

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
