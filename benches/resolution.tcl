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
# and over a window around the expected point otherwise
set span 0.35
set tolerance 20e-12
set lsb_nominal 0.41e-9
set window_half 0.25e-9
set band_half 0.5e-9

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
        [spice_body [file join $root spice jerwin.spice]] \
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

# current through a steering switch of a trim dac, into the dac
proc switch_current {cell bit} {
    return "@m.xdut.xdac$cell.xa$bit.msky130_fd_pr__nfet_01v8\[id\]"
}

# probe for measure::bisect: is the flag of cell high with the swept input at x
proc flag_at {cell swept falling x} {
    global level
    set lines [spice_do "alter iin$swept dc = $x\nop\nprint v(flag$cell)"]
    set high [expr {[spice_value $lines v(flag$cell)] > $level}]
    expr {$falling ? !$high : $high}
}

# operating point with cell winning at a pin current, and the named values
proc winning_point {cell current names} {
    global level
    set lines [spice_do "alter iin$cell dc = $current\nop\nprint v(flag$cell) [join $names { }]"]
    if {[spice_value $lines v(flag$cell)] <= $level} {
        return {}
    }
    return [lmap name $names {spice_value $lines $name}]
}

# switch point of cell in amperes, the input swept from low to high
proc switch_point {cell low high} {
    global tolerance nominal
    set point [measure::bisect $low $high $tolerance [list flag_at $cell $cell 0]]
    spice_do "alter iin$cell dc = $nominal"
    return $point
}

proc percent {current} {
    global nominal
    expr {($current / $nominal - 1) * 100}
}

# window around an expected switch point, in amperes
proc window {percent half} {
    global nominal
    set center [expr {$nominal * (1 + $percent / 100.0)}]
    return [list [expr {$center - $half}] [expr {$center + $half}]]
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
spice_do "save [join $flags { }] [join $gates { }] [core_net v_c] v(wta_rst)"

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

# step 1: offsets at code 0 over the whole span
set raw {}
set starts {}
for {set cell 0} {$cell < 8} {incr cell} {
    set point [switch_point $cell [expr {$nominal * (1 - $span)}] [expr {$nominal * (1 + $span)}]]
    lappend starts $point
    lappend raw [percent $point]
}

# step 1, continued: dac weights. The switch currents are read at full
# scale with the cell winning, and referred to the pin by the mirror's gain:
# at code 0 the pin current that gives the same v_c, so the same net current
# into v_i, lies one full-scale shift lower.
set weights {}
set gains {}
for {set cell 0} {$cell < 8} {incr cell} {
    set start [lindex $starts $cell]
    set names [concat [core_net v_c] [lmap bit {0 1 2 3} {switch_current $cell $bit}]]
    set_code $cell 15
    set full_pin [expr {$start + 15 * $lsb_nominal + $full_scale_margin}]
    set values [winning_point $cell $full_pin $names]
    if {$values eq ""} {
        error "cell $cell does not win at full scale with [format %.4g $full_pin] A"
    }
    set dac_currents [lrange $values 1 end]
    set full [tcl::mathop::+ {*}$dac_currents]
    if {$full <= 0} {
        error "cell $cell: dac currents {$dac_currents} at full scale"
    }

    set_code $cell 0
    set level_pins [list [expr {$full_pin - $full - $gain_step / 2}] [expr {$full_pin - $full + $gain_step / 2}]]
    set levels {}
    foreach pin $level_pins {
        set value [winning_point $cell $pin [core_net v_c]]
        if {$value eq ""} {
            error "cell $cell does not win at code 0 with [format %.4g $pin] A"
        }
        lappend levels $value
    }
    spice_do "alter iin$cell dc = $nominal"
    lassign $levels first second
    if {$second <= $first} {
        error "cell $cell: v_c does not rise with the input ($first, $second V)"
    }
    set matched [expr {[lindex $level_pins 0] + ([lindex $values 0] - $first) / ($second - $first) * $gain_step}]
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
lassign [window [lindex $raw $contender] $band_half] low high
set fall [measure::bisect $low $high $tolerance [list flag_at $winner $contender 1]]
spice_do "alter iin$contender dc = $nominal"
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
    lappend trimmed [percent [switch_point $cell {*}[window $expected $window_half]]]
}

# step 4, continued: a 4% lead on each cell in turn
# The flags are sampled 2 us before the end of each 100 us window, well
# after the decision, so a 1 us step limit is ample for them.
spice_do "tran 1u [expr {8 * $placement}]\nwrdata [file join $dir place.txt] [join $flags { }]"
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
