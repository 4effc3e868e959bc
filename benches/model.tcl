# model parameters from block benches, then the selection stimulus on the
# transistors and on the model

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl session.tcl]
source [file join $root model cal_run.tcl]

set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set level [expr {$vdd / 2.0}]
set nominal 20e-9

# selection stimulus: 30 nA moves from cell 1 to cell 6 and back, the other
# six at 10 nA, as in the selection bench
set holder 30e-9
set challenger 20e-9
set others 10e-9
set swaps {50e-6 110e-6}
set ramp 1e-6
set stop 171e-6

# one batch ngspice run in the run folder, its printed values as a dict
proc run_deck {name text} {
    global dir
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    if {[catch {exec sh -c "cd '$dir' && exec ngspice -b $name.sp" 2>@1} output]} {
        error "$name: ngspice failed: [join [lrange [split $output \n] end-5 end] { / }]"
    }
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|.*no convergence|.*singular matrix|.*timestep too small)} $line]} {
            error "$name: ngspice reported: $line"
        }
        if {[regexp {^\s*([a-z_0-9.()@\[\]]+)\s*=\s*(\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict set values $key $value
        }
    }
    return $values
}

proc value {values key} {
    if {![dict exists $values $key]} {
        error "no value printed for $key"
    }
    return [dict get $values $key]
}

proc header {title} {
    global env
    return [join [list $title ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"] \n]
}

# value of a pwl point list at x
proc pwl_at {points x} {
    set previous_x {}
    foreach {px py} $points {
        if {$x <= $px} {
            if {$previous_x eq "" || $px == $previous_x} {
                return $py
            }
            return [expr {$previous_y + ($py - $previous_y) * ($x - $previous_x) / ($px - $previous_x)}]
        }
        set previous_x $px
        set previous_y $py
    }
    return $previous_y
}

proc pwl {points} {
    return "pwl([join $points { }])"
}

# one input's current over the selection stimulus, or over its first swap
proc selection_points {first second count} {
    global swaps ramp
    set points [list 0 $first]
    set value $first
    foreach swap [lrange $swaps 0 $count-1] {
        set next [expr {$value == $first ? $second : $first}]
        set start [expr {$swap - $ramp / 2}]
        lappend points $start $value [expr {$start + $ramp}] $next
        set value $next
    }
    return $points
}

proc selection_current {cell {count 2}} {
    global holder challenger others
    switch -- $cell {
        1 {return [selection_points $holder $challenger $count]}
        6 {return [selection_points $challenger $holder $count]}
        default {return [list 0 $others]}
    }
}

set control_head "set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\noption klu\noption noopiter"

# bias generator and core, comparator inputs held at mid-supply
proc core_deck {} {
    global vdd nominal holder challenger others control_head ramp swaps
    set text [list [header "jerwin model: wta core with its comparator inputs held"]]
    lappend text "vsup vdd 0 {vdd}" \
        "ibias ibias 0 20n" "rl_ibias ibias 0 1g" "cl_ibias ibias 0 200f" \
        "iref vdd iref 21.4n" "rl_iref iref 0 1g" "cl_iref iref 0 200f" \
        "xbias vdd 0 ibias iref v_pcas v_ncas v_tail v_thr v_dac 0 0 v_h bias_gen" \
        "xcore vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 v_i0 v_i1 v_i2 v_i3 v_i4 v_i5 v_i6 v_i7 cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 fb_n0 fb_n1 fb_n2 fb_n3 fb_n4 fb_n5 fb_n6 fb_n7 iwin ibias v_pcas v_ncas v_tail iref cal wta_rst v_h wta_core" \
        "vwin iwin win 0" \
        "xload_win win win 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "vcal d_cal 0 0" "r_cal d_cal cal 1k" \
        "vrst d_wta_rst 0 dc 0 pwl(0 0 1 0)" "r_wta_rst d_wta_rst wta_rst 1k"
    for {set cell 0} {$cell < 8} {incr cell} {
        set bits {}
        foreach bit {0 1 2 3} {
            lappend text "vcode${cell}_$bit code${cell}_$bit 0 0"
            lappend bits code${cell}_$bit
        }
        lappend text "xdac$cell vdd 0 v_idac$cell v_dac [join $bits { }] trim_dac" \
            "vdac$cell v_i$cell v_idac$cell 0" \
            "vcmp$cell cmp$cell 0 [expr {$vdd / 2.0}]" \
            "vfb$cell fb_n$cell 0 $vdd" \
            "iin$cell in$cell 0 dc [lindex [selection_current $cell 1] 1] [pwl [selection_current $cell 1]]" \
            "rl_in$cell in$cell 0 1g" "cl_in$cell in$cell 0 200f"
    }

    return [join $text \n]
}

# comparator and its flag load, driven by three copies of the cell's
# output device as drawn, whose gate steps as fast as the network can
# move it, so that the output mirror's own lag stays with the core
proc comp_deck {gate} {
    global vdd control_head
    set text [list [header "jerwin model: winner comparator"]]
    lappend text "vsup vdd 0 {vdd}" \
        "ibias ibias 0 20n" "rl_ibias ibias 0 1g" "cl_ibias ibias 0 200f" \
        "iref vdd iref 21.4n" "rl_iref iref 0 1g" "cl_iref iref 0 200f" \
        "xbias vdd 0 ibias iref v_pcas v_ncas v_tail v_thr v_dac 0 0 v_h bias_gen" \
        "vgate g 0 dc $vdd pwl(0 $vdd 5u $vdd 5.1u $gate 40u $gate 40.1u $vdd)"
    foreach copy {a b c} {
        lappend text "xm4$copy copy g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
    }
    lappend text "vcopy copy cmp 0" \
        "xcomp vdd 0 cmp v_thr thr_low hyst_en flag fb_n winner_comp" \
        "vthr d_thr_low 0 0" "r_thr thr_low d_thr_low 1k" \
        "vhyst d_hyst_en 0 0" "r_hyst hyst_en d_hyst_en 1k" \
        "xlp flag_b flag vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58" \
        "xln flag_b flag 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88"
    lappend text ".control" $control_head \
        "dc vgate $vdd $gate -0.0005" \
        "wrdata comp_normal.txt v(flag) i(vcopy)" \
        "alter vthr dc = $vdd" \
        "dc vgate $vdd $gate -0.0005" \
        "wrdata comp_low.txt v(flag) i(vcopy)" \
        "alter vthr dc = 0" \
        "save v(flag)" \
        "tran 0.02u 80u" \
        "wrdata comp_step.txt v(flag)" \
        ".endc" ".end"
    return [join $text \n]
}

# inner net of the core, flat in the extracted netlist (x1/n as x1_n)
proc core_net {path} {
    global env
    set handle [open $env(SIGNOFF_NETLIST)]
    set text [read $handle]
    close $handle
    set flat [expr {![regexp -nocase -line {^\s*\.subckt\s+wta_cell\s} $text]}]
    return "v(xcore.[string map [list / [expr {$flat ? "_" : "."}]] $path])"
}

# the whole circuit under the selection stimulus
proc selection_deck {} {
    global root control_head stop
    set text [list [header "jerwin model: selection stimulus on the transistors"]]
    lappend text [session::body [file join $root spice jerwin.spice]] \
        [session::body [file join $root benches fixture.spice]] \
        [session::body [file join $root benches codes.spice]] \
        ".param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=0 code7=0" \
        "vsup vdd_s 0 {vdd}" "vhyst d_hyst_en 0 {vdd}" "vcal d_cal 0 0" "vrst d_wta_rst 0 0" "vthr d_thr_low 0 0" "vex0 d_ex_sel0 0 0" "vex1 d_ex_sel1 0 0"
    for {set cell 0} {$cell < 8} {incr cell} {
        lappend text "iin$cell in$cell 0 [pwl [selection_current $cell]]"
    }
    lappend text ".control" $control_head "save v(flag1) v(flag6)" \
        "tran 100n $stop" "wrdata selection.txt v(flag1) v(flag6)" ".endc" ".end"
    return [join $text \n]
}

# the core and its bias generator with every v_i held, 20 nA into cell 3 alone
proc spreading_deck {} {
    global root
    set text [list [header "jerwin model: spreading of a lone input along the held core"]]
    lappend text [session::body [file join $root benches spreading.spice]] \
        "vsup vdd 0 {vdd}" "vex0 d_ex_sel0 0 0" "vex1 d_ex_sel1 0 0"
    return [join $text \n]
}

# first crossing of a level after t0, in the given direction
proc crossing_after {time values threshold direction t0} {
    foreach x [measure::crossings $time $values $threshold $direction] {
        if {$x > $t0} {
            return $x
        }
    }
    error "no $direction crossing of [format %.4g $threshold] after [format %.4g $t0] s"
}

# first input current at which a flag crosses, from a dc sweep
proc sweep_point {file name threshold direction} {
    set wave [wave::read $file]
    set sweep [wave::column $wave [lindex [dict get $wave names] 0]]
    set values [wave::column $wave $name]
    set points [measure::crossings $sweep $values $threshold $direction]
    if {[llength $points] == 0} {
        error "$file: $name never crosses [format %.4g $threshold]"
    }
    return [lindex $points 0]
}

# swap times of a flag pair, both orders
proc swap_times {time first second threshold} {
    global swaps
    set times {}
    set chatter 0
    foreach swap $swaps {
        set result [measure::swap_time $time $first $second $threshold $swap [expr {$swap + 60e-6}]]
        lappend times [dict get $result time]
        incr chatter [dict get $result chatter]
    }
    return [list $times $chatter]
}

# core: full output, tail and dac at its winner, cell 1 at 30 nA
session::open $dir core [core_deck]
session::run "set wr_singlescale\nset wr_vecnames\noption numdgt=12\noption klu\noption noopiter"
set gate_net [core_net xcell1/d2]
set lines [session::run "op\nprint i(vcmp1) i(vwin) $gate_net"]
set full [expr {abs([session::value $lines i(vcmp1)])}]
set tail [session::value $lines i(vwin)]
set gate [session::value $lines $gate_net]
# 50 nA keeps cell 1 the winner at code 15 even with a dac twice too strong.
# The dac current is read at a 0 V probe on its v_i, because a drawn dac
# renumbers its devices.
set lines [session::run "[join [lmap bit {0 1 2 3} {format "alter vcode1_%d dc = %s" $bit $vdd}] \n]\nalter iin1 dc = 50n\nop\nprint i(vcmp1) i(vdac1)"]
if {abs([session::value $lines i(vcmp1)]) < 0.5 * $full} {
    error "cell 1 does not win at code 15 with 50 nA"
}
set dac [session::value $lines i(vdac1)]
session::run "[join [lmap bit {0 1 2 3} {format "alter vcode1_%d dc = 0" $bit}] \n]\nalter iin1 dc = $holder"
set lsb_pct [expr {$dac / 15.0 / $nominal * 100}]

# comparator trip, as a current into its input
set comp [run_deck comp [comp_deck $gate]]
proc trip_current {file} {
    global level
    set wave [wave::read $file]
    set sweep [wave::column $wave [lindex [dict get $wave names] 0]]
    set point [sweep_point $file v(flag) $level rise]
    return [expr {abs([wave::at $sweep [wave::column $wave i(vcopy)] $point])}]
}
set trip [trip_current [file join $dir comp_normal.txt]]
set trip_low [trip_current [file join $dir comp_low.txt]]
set thr_share [expr {$trip / $full}]
set thr_low_share [expr {$trip_low / $full}]

# probes for the challenger on cell 6 against cell 1 at 30 nA
proc core_outputs {current} {
    set lines [session::run "alter iin6 dc = $current\nop\nprint i(vcmp1) i(vcmp6)"]
    return [list [expr {abs([session::value $lines i(vcmp1)])}] [expr {abs([session::value $lines i(vcmp6)])}]]
}
proc challenger_above {level current} {
    expr {[lindex [core_outputs $current] 1] > $level}
}
proc holder_below {level current} {
    expr {[lindex [core_outputs $current] 0] < $level}
}
proc challenger_leads {current} {
    lassign [core_outputs $current] holder_out challenger_out
    expr {$challenger_out > $holder_out}
}

# two-flag band: both outputs above the trip, in percent of the holder
set tolerance 5e-12
set rise [measure::bisect [expr {0.9 * $holder}] [expr {1.1 * $holder}] $tolerance [list challenger_above $trip]]
set fall [measure::bisect [expr {0.9 * $holder}] [expr {1.1 * $holder}] $tolerance [list holder_below $trip]]
if {$fall <= $rise} {
    error "no two-flag band: the holder falls at [format %.4g $fall] A, the challenger rises at [format %.4g $rise] A"
}
set band_pct [expr {($fall - $rise) / $holder * 100}]

# feedback: the takeover point moves up by the feedback current
set yield_off [measure::bisect [expr {0.9 * $holder}] [expr {1.1 * $holder}] $tolerance challenger_leads]
session::run "alter vfb1 dc = 0"
set yield_on [measure::bisect $holder [expr {1.5 * $holder}] $tolerance challenger_leads]
session::run "alter iin6 dc = $challenger"
set fb [expr {$yield_on - $yield_off}]

# Swap with the holder's feedback on, as in the selection stimulus, where
# it stays on until the holder's flag falls. Then a reset of 20 us and the
# decision after it.
set swap [lindex $swaps 0]
set reset_at [expr {$swap + 40e-6}]
session::run [join [list \
    "alter @vrst\[pwl\] = \[ 0 0 $reset_at 0 [expr {$reset_at + 1e-9}] $vdd [expr {$reset_at + 20e-6}] $vdd [expr {$reset_at + 20.001e-6}] 0 \]" \
    "save i(vcmp1) i(vcmp6) v(wta_rst) v(in6)" \
    "tran 0.05u [expr {$reset_at + 50e-6}]" \
    "wrdata [file join $dir core_step.txt] i(vcmp1) i(vcmp6) v(wta_rst) v(in6)" \
    "alter vfb1 dc = $vdd"] \n]
session::close

# Spreading: the currents that reach the held v_i at each strength give the
# shares of the first and second neighbours, and the space constant follows
# from the first.
session::open $dir spreading [spreading_deck]
session::run "set wr_singlescale\nset wr_vecnames\noption numdgt=12\noption klu\noption noopiter"
set holds [lmap cell {0 1 2 3 4 5 6 7} {format i(vs_hold%d) $cell}]
set strengths {}
foreach setting {01 10 11} {
    lassign [split $setting {}] bit1 bit0
    set lines [session::run [join [list \
        "alter vex0 dc = [expr {$bit0 * $vdd}]" "alter vex1 dc = [expr {$bit1 * $vdd}]" \
        "op" "print [join $holds { }]"] \n]]
    set currents [lmap name $holds {session::value $lines $name}]
    lassign [measure::neighbour_shares $currents 3] first second
    dict set strengths $setting [list $first $second [measure::space_constant $first]]
}
session::close

# comparator delays for a step of the full tail and back
set wave [wave::read [file join $dir comp_step.txt]]
set time [wave::column $wave time]
set flag [wave::column $wave v(flag)]
set comp_rise [expr {[crossing_after $time $flag $level rise 5e-6] - 5.05e-6}]
set comp_fall [expr {[crossing_after $time $flag $level fall 40e-6] - 40.05e-6}]

# A lag of tau on the share crosses the threshold theta after tau ln(1/(1 - theta))
# going up and after tau ln(1/theta) going down.
set up_log [expr {log(1.0 / (1.0 - $thr_share))}]
set down_log [expr {log(1.0 / $thr_share)}]
set tau_comp [expr {($comp_rise / $up_log + $comp_fall / $down_log) / 2.0}]

# input pole: the pin of the new winner after its ramp
set wave [wave::read [file join $dir core_step.txt]]
set time [wave::column $wave time]
set swap [lindex $swaps 0]
set ramp_end [expr {$swap + $ramp / 2}]
set pin [wave::column $wave v(in6)]
set pin_start [wave::at $time $pin $ramp_end]
set pin_end [wave::at $time $pin [expr {$swap + 30e-6}]]
set pin_mark [expr {$pin_end - ($pin_end - $pin_start) / exp(1.0)}]
set tau_mirror [expr {[crossing_after $time $pin $pin_mark [expr {$pin_end > $pin_start ? "rise" : "fall"}] $ramp_end] - $ramp_end}]

# decision from the reset: all cells start together, the winner's share
# crosses the trip after tau_share ln(1/(1 - theta))
set old [lmap value [wave::column $wave i(vcmp1)] {expr {abs($value)}}]
set new [lmap value [wave::column $wave i(vcmp6)] {expr {abs($value)}}]
set rst [wave::column $wave v(wta_rst)]
set reset_edge [crossing_after $time $rst $level rise $swap]
set release_edge [crossing_after $time $rst $level fall $reset_edge]
set core_reset [expr {[crossing_after $time $new $trip fall $reset_edge] - $reset_edge}]
set core_release [expr {[crossing_after $time $new $trip rise $release_edge] - $release_edge}]
set tau_share [expr {$core_release / $up_log}]

# takeover: the new winner's output crosses the trip after the input lag,
# the charge of its v_i on its lead over the holder and its feedback, and
# the share's own lag. The holder's output then falls with tau_fall.
set core_up [expr {[crossing_after $time $new $trip rise $swap] - $swap}]
set core_down [expr {[crossing_after $time $old $trip fall $swap] - $swap}]
set take [expr {$core_up - $tau_mirror * log(2.0) - $tau_share * $up_log}]
if {$take <= 0} {
    error "the takeover leaves no time for the charge of v_i"
}
set width [expr {$band_pct / 100.0 * $holder / (2.0 * log(1.0 / $thr_share - 1.0))}]
set takeover [expr {$take * ($holder - $challenger - $fb + 3.0 * $width)}]
set tau_fall [expr {max(0.05e-6, ($core_down - $tau_mirror * log(2.0) - $take) / $down_log)}]

# flag fall after the reset: the core's output fall and the comparator's
set flag_fall [expr {$core_reset + $comp_fall}]

# parameter file of the model, nominal devices
set params [file join $dir model.params]
set lines [list \
    "level_na [format %.4f [expr {$nominal * 1e9}]]" \
    "cal_level 1" \
    "tau_mirror_us [format %.4f [expr {$tau_mirror * 1e6}]]" \
    "band_pct [format %.4f $band_pct]" \
    "tau_share_us [format %.4f [expr {$tau_share * 1e6}]]" \
    "tau_fall_us [format %.4f [expr {$tau_fall * 1e6}]]" \
    "thr_share [format %.4f $thr_share]" \
    "thr_low_share [format %.4f $thr_low_share]" \
    "tau_comp_us [format %.4f [expr {$tau_comp * 1e6}]]" \
    "fb_na [format %.4f [expr {$fb * 1e9}]]" \
    "flag_fall_ns [format %.1f [expr {$flag_fall * 1e9}]]" \
    "step_ns 50" \
    "takeover_fc [format %.3f [expr {$takeover * 1e15}]]"]
dict for {setting fit} $strengths {
    lappend lines "lambda_$setting [format %.4f [lindex $fit 2]]"
}
for {set cell 0} {$cell < 8} {incr cell} {
    lappend lines "offset $cell 0" "sink $cell 0"
    foreach bit {0 1 2 3} {
        lappend lines "weight $cell $bit [format %.4f [expr {$lsb_pct * (1 << $bit)}]]"
    }
}
set handle [open $params w]
puts $handle [join $lines \n]
close $handle

# transistors
set selection [run_deck selection [selection_deck]]
set wave [wave::read [file join $dir selection.txt]]
lassign [swap_times [wave::column $wave time] [wave::column $wave v(flag1)] [wave::column $wave v(flag6)] $level] transistor_times transistor_chatter

# model, on the same stimulus
set table [file join $dir stimulus.txt]
set breakpoints [lsort -real -unique [concat {*}[lmap cell {0 1 2 3 4 5 6 7} {
    set points [selection_current $cell]
    lmap {x y} $points {set x}
}] [list $stop]]]
set rows {}
foreach x $breakpoints {
    set row [list [format %.6f [expr {$x * 1e6}]]]
    for {set cell 0} {$cell < 8} {incr cell} {
        lappend row [format %.6f [expr {[pwl_at [selection_current $cell] $x] * 1e9}]]
    }
    lappend rows [join $row { }]
}
set handle [open $table w]
puts $handle [join $rows \n]
close $handle

set image [file join $dir stimulus.vvp]
set sources [lmap file {model/jerwin_model.sv model/stimulus.sv} {file join $root $file}]
if {[catch {exec [cal::tool iverilog] -g2012 -o $image {*}$sources 2>@1} output]} {
    error "model: iverilog failed: $output"
}
set model_wave [file join $dir model_selection.txt]
if {[catch {exec [cal::tool vvp] -n $image +params=$params +stimulus=$table +wave=$model_wave \
        +stop_us=[expr {$stop * 1e6}] +sample_us=0.05 2>@1} output]} {
    error "model: vvp failed: $output"
}
if {![string match "*model run ended*" $output]} {
    error "model: run did not end: $output"
}
set wave [wave::read $model_wave]
lassign [swap_times [wave::column $wave time] [wave::column $wave flag1] [wave::column $wave flag6] 0.5] model_times model_chatter

# report
puts [format "tail %.3f nA, full output %.3f nA, dac lsb %.3f %%" [expr {$tail * 1e9}] [expr {$full * 1e9}] $lsb_pct]
puts [format "comparator trip %.3f nA (share %.4f), lowered %.3f nA (share %.4f), delays %.2f / %.2f us" \
    [expr {$trip * 1e9}] $thr_share [expr {$trip_low * 1e9}] $thr_low_share [expr {$comp_rise * 1e6}] [expr {$comp_fall * 1e6}]]
puts [format "core: new output up %.2f us and old down %.2f us after the swap, decision after reset %.2f us, fall at reset %.2f us, pin lag %.2f us" \
    [expr {$core_up * 1e6}] [expr {$core_down * 1e6}] [expr {$core_release * 1e6}] [expr {$core_reset * 1e6}] [expr {$tau_mirror * 1e6}]]
puts [format "challenger sweep: band %.3f %%, takeover %.3f nA, with feedback %.3f nA" \
    $band_pct [expr {$yield_off * 1e9}] [expr {$yield_on * 1e9}]]
puts "fitted parameters ([file tail $params]):"
foreach line [lrange $lines 0 15] {
    puts "  $line"
}
set errors {}
foreach transistor $transistor_times model $model_times order {"1 to 6" "6 to 1"} {
    set error [expr {abs($model - $transistor) / $transistor * 100}]
    lappend errors $error
    puts [format "swap %s: transistors %.2f us, model %.2f us, error %.1f %%" $order [expr {$transistor * 1e6}] [expr {$model * 1e6}] $error]
}
dict for {setting fit} $strengths {
    lassign $fit first second lambda
    puts [format "spreading at %s: first neighbour %.4f, second %.4f (%.4f on an unbounded line)" \
        $setting $first $second [expr {$first * $first}]]
}
puts "model_chatter = $model_chatter"
puts [format "lsb_pct = %.3f" $lsb_pct]
puts [format "selection_us = %.3f" [expr {[tcl::mathfunc::max {*}$transistor_times] * 1e6}]]
puts [format "model_selection_us = %.3f" [expr {[tcl::mathfunc::max {*}$model_times] * 1e6}]]
puts [format "selection_error_pct = %.2f" [tcl::mathfunc::max {*}$errors]]
dict for {setting fit} $strengths {
    puts [format "lambda_%s = %.4f" $setting [lindex $fit 2]]
}
