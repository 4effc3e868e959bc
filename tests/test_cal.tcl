source [file join $root model cal_run.tcl]

namespace eval cal_test {
    variable cases [file join $::root tests cases cal]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] jerwin_cal_[pid]]
    variable workdir [file join $scratch model]
}

proc cal_test::model {name {plusargs {}}} {
    variable cases
    variable workdir
    return [cal::run [list [file join $cases dynamics.params] [file join $cases $name.params]] $workdir $plusargs]
}

# compare a model result, or say what differs
proc cal_test::expect {result clocks done range_err stall_err codes residual} {
    set wanted [dict create cal_clocks $clocks done $done range_err $range_err stall_err $stall_err codes $codes]
    set differences {}
    dict for {key value} $wanted {
        if {[dict get $result $key] ne $value} {
            lappend differences "$key [dict get $result $key], expected $value"
        }
    }
    if {![near [dict get $result residual_pp_pct] $residual 1e-4]} {
        lappend differences "residual_pp_pct [dict get $result residual_pp_pct], expected $residual"
    }
    if {$differences eq ""} {
        return 1
    }
    return [join $differences "; "]
}

# direct controller trace
proc cal_test::trace {name} {
    variable cases
    variable scratch

    set sources [list [file join $::root rtl jerwin_cal.sv] [file join $cases cal_trace_tb.sv]]
    set image [cal::image [file join $scratch cal_trace.vvp] $sources trace]

    set steps [file join $cases $name.steps]
    if {[catch {exec [cal::tool vvp] -n $image +steps=$steps 2>@1} output]} {
        error "trace: vvp failed: $output"
    }

    set channel [open $steps]
    set expected [llength [lsearch -all -not -regexp [split [read $channel] \n] {^\s*$}]]
    close $channel

    set reset {}
    set edges {}
    foreach line [split $output \n] {
        if {[regexp {^reset (.*)$} $line -> fields]} {
            set reset [fields $fields]
        } elseif {[regexp {^edge ([0-9]+) (.*)$} $line -> number fields]} {
            if {$number != [llength $edges] + 1} {
                error "trace: edge $number out of order"
            }
            lappend edges [fields $fields]
        }
    }
    if {$reset eq ""} {
        error "trace: no reset line in: $output"
    }
    if {[llength $edges] != $expected} {
        error "trace: [llength $edges] edges for $expected steps"
    }
    return [dict create reset $reset edges $edges]
}

proc cal_test::fields {text} {
    set state {}
    foreach pair $text {
        if {![regexp {^([a-z_]+)=([0-9a-fxz]+)$} $pair -> key value]} {
            error "trace: unparsable field '$pair'"
        }
        dict set state $key $value
    }
    return $state
}

# state after edge N against a partial expectation
proc cal_test::at {trace edge expected} {
    if {$edge eq "reset"} {
        set state [dict get $trace reset]
        set label reset
    } else {
        set state [lindex [dict get $trace edges] [expr {$edge - 1}]]
        set label "edge $edge"
    }
    dict for {key value} $expected {
        if {![dict exists $state $key] || [dict get $state $key] ne $value} {
            return "$label: $key is [expr {[dict exists $state $key] ? [dict get $state $key] : {absent}}], expected $value"
        }
    }
    return 1
}

proc cal_test::all {trace first last expected} {
    for {set edge $first} {$edge <= $last} {incr edge} {
        set verdict [at $trace $edge $expected]
        if {$verdict ne "1"} {
            return $verdict
        }
    }
    return 1
}

# the model with a deliberate test bug, applied to a copy
proc cal_test::patched {name params} {
    variable cases
    variable scratch

    set directory [file join $scratch $name]
    file mkdir $directory
    set model [file join $directory jerwin_model.sv]
    set patch [file join $cases $name.patch]
    if {[catch {exec [cal::tool patch] -s -o $model [file join $::root model jerwin_model.sv] $patch 2>@1} output]} {
        error "patch: $output"
    }
    set sources [list [file join $::root rtl jerwin_cal.sv] $model [file join $::root model calibrate.sv]]
    set image [cal::image [file join $directory calibrate.vvp] $sources patched]
    set files [join [list [file join $cases dynamics.params] [file join $cases $params.params]] ,]
    if {[catch {exec [cal::tool vvp] -n $image +params=$files 2>@1} output]} {
        error "cal: vvp failed: $output"
    }
    return [cal::parse $output]
}

proc cal_test::with_path {path script} {
    set saved $::env(PATH)
    set ::env(PATH) $path
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
    }
}

# full calibrations against the network model
check cal.nominal {
    cal_test::expect [cal_test::model nominal] 14 1 0 0 {1 1 1 1 1 1 1 1} 0.0
}
check cal.comments_and_band {
    cal_test::expect [cal_test::model commented] 14 1 0 0 {1 1 1 1 1 1 1 1} 0.0
}
check cal.weak_cell3 {
    cal_test::expect [cal_test::model weak_cell3] 37 1 0 0 {3 3 3 1 3 3 3 3} 1.0
}
check cal.weak_cell0 {
    cal_test::expect [cal_test::model weak_cell0] 37 1 0 0 {1 3 3 3 3 3 3 3} 1.0
}
# cell 2, 0.4% weak, stays out of the normal two-flag band but is flagged
# under the lowered threshold beside three tied cells, and so is raised early
check cal.near_band {
    cal_test::expect [cal_test::model near_band] 14 1 0 0 {1 1 1 1 1 1 1 1} 0.4
}
check cal.band_edge {
    cal_test::expect [cal_test::model band_edge] 14 1 0 0 {1 1 1 1 1 1 1 1} 0.3
}
check cal.range_cell0 {
    cal_test::expect [cal_test::model range_cell0] 16 0 1 0 {15 0 0 0 0 0 0 0} 10.0
}
check cal.range_cell7 {
    cal_test::expect [cal_test::model range_cell7] 16 0 1 0 {0 0 0 0 0 0 0 15} 10.0
}
check cal.wide_band {
    cal_test::expect [cal_test::model wide_band] 32 0 1 0 {15 0 0 0 0 0 0 0} 10.0
}
check cal.residual_high1 {
    cal_test::expect [cal_test::model residual_high1] 14 1 0 0 {1 1 1 1 1 1 1 1} 0.9
}
check cal.residual_high6 {
    cal_test::expect [cal_test::model residual_high6] 14 1 0 0 {1 1 1 1 1 1 1 1} 0.9
}
check cal.sink_high {
    cal_test::expect [cal_test::model sink_high] 14 1 0 0 {1 1 1 1 2 1 1 1} 2.0
}
check cal.sink_low {
    cal_test::expect [cal_test::model sink_low] 25 1 0 0 {2 2 2 2 1 2 2 2} 2.0
}

# calibration level: the dac weights are larger by 1 / cal_level during
# calibration, while the residual is taken at the operating level
check cal.level_half {
    cal_test::expect [cal_test::model level_half] 25 1 0 0 {2 2 2 1 2 2 2 2} 3.0
}
# one clock more than with a fixed band: under the lowered threshold a cell
# half an lsb below three tied cells is flagged with them
check cal.level_double {
    cal_test::expect [cal_test::model level_double] 69 1 0 0 {6 6 6 1 5 5 5 5} 5.0
}
check_error cal.missing_cal_level {cal_test::model missing_cal_level} "*no cal_level*"
check_error cal.bad_cal_level {cal_test::model bad_cal_level} "*line 49: expected 'cal_level VALUE'*"
check_error cal.zero_cal_level {cal_test::model zero_cal_level} "*cal_level must be positive*"

# flag timing: flags fall a measured delay after wta_rst rises, never in the
# step of the falling clock edge that samples them
check_error cal.missing_flag_fall {cal_test::model missing_flag_fall} "*no flag_fall_ns*"
check_error cal.zero_flag_fall {cal_test::model zero_flag_fall} "*flag_fall_ns must exceed step_ns*"
check_error cal.bad_flag_fall {cal_test::model bad_flag_fall} "*line 50: expected 'flag_fall_ns VALUE'*"
check_error cal.same_step_flags {
    cal_test::patched same_step_flags nominal
} "*timing: flags changed in the step of the falling clock edge*"

# clock limit
check cal.limit_at_done {
    cal_test::expect [cal_test::model nominal +max_clocks=14] 14 1 0 0 {1 1 1 1 1 1 1 1} 0.0
}
check_error cal.limit_before_done {cal_test::model nominal +max_clocks=13} "*model stall*after 13 clocks*"

# bad parameter files
check_error cal.bad_keyword {cal_test::model bad_keyword} "*line 13: unknown line 'ofset'*"
check_error cal.bad_number {cal_test::model bad_number} "*line 13: expected 'offset CELL PERCENT'*"
check_error cal.short_line {cal_test::model short_line} "*line 10: expected 'weight CELL BIT PERCENT'*"
check_error cal.missing_bit {cal_test::model missing_bit} "*no weight for cell 5 bit 2*"
check_error cal.missing_offset {cal_test::model missing_offset} "*no offset for cell 6*"
check_error cal.cell_range {cal_test::model cell_range} "*cell 8 out of range*"
check_error cal.duplicate {cal_test::model duplicate} "*offset of cell 3 given twice*"
check_error cal.negative_band {cal_test::model negative_band} "*band_pct must be positive*"
check_error cal.missing_file {cal_test::model no_such_file} "*no_such_file.params: cannot open*"

# simulator output
namespace eval cal_test {
    variable good [join {
        "cal_clocks = 14" "done = 1" "range_err = 0" "stall_err = 0"
        "code 0 = 1" "code 1 = 2" "code 2 = 3" "code 3 = 4"
        "code 4 = 5" "code 5 = 6" "code 6 = 7" "code 7 = 15"
        "residual_pp_pct = 0.9000"
    } \n]
}
check cal.parse {
    set result [cal::parse $cal_test::good]
    expr {[dict get $result codes] eq {1 2 3 4 5 6 7 15}
          && [dict get $result cal_clocks] == 14 && [dict get $result done] == 1
          && [dict get $result range_err] == 0 && [dict get $result residual_pp_pct] == 0.9}
}
check_error cal.parse_missing {
    cal::parse [regsub {residual_pp_pct = [^\n]*} $cal_test::good ""]
} "*no 'residual_pp_pct' line*"
check_error cal.parse_garbled {
    cal::parse [regsub {done = 1} $cal_test::good "done = yes"]
} "*unparsable line 'done = yes'*"
check_error cal.parse_twice {
    cal::parse "$cal_test::good\ncode 3 = 4"
} "*'code 3' reported twice*"
check_error cal.parse_wide_code {
    cal::parse [regsub {code 7 = 15} $cal_test::good "code 7 = 16"]
} "*code 7 = 16 is beyond 4 bits*"
check_error cal.parse_empty {cal::parse ""} "*no 'cal_clocks' line*"

# parameter writer
check cal.write_params {
    file mkdir $cal_test::scratch
    set path [file join $cal_test::scratch written.params]
    cal::write_params $path {0 0 0 0 0 0 0 0} [lrepeat 8 {2 4 8 16}] {0 0 0 0 0 0 0 0} 1 1000
    set channel [open $path]
    set written [read $channel]
    close $channel
    set channel [open [file join $cal_test::cases nominal.params]]
    set reference [read $channel]
    close $channel
    expr {$written eq $reference}
}
check cal.write_band {
    set path [file join $cal_test::scratch band.params]
    cal::write_params $path {0 1 2 3 4 5 6 7} [lrepeat 8 {2 4 8 16}] {0 0 0 0 0 0 0 -1.5} 0.9385 1250.5 50
    set channel [open $path]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    expr {[lindex $lines end] eq "band_pct 50" && [lindex $lines 42] eq "offset 7 7"
          && [lindex $lines end-3] eq "sink 7 -1.5" && [lindex $lines end-2] eq "cal_level 0.9385"
          && [lindex $lines end-1] eq "flag_fall_ns 1250.5" && [llength $lines] == 51}
}
check cal.write_level_read {
    set offsets {0 0 0 5 0 0 0 0}
    set path [file join $cal_test::scratch level.params]
    cal::write_params $path $offsets [lrepeat 8 {2 4 8 16}] {0 0 0 0 0 0 0 0} 0.5 1000
    cal_test::expect [cal::run [list [file join $cal_test::cases dynamics.params] $path] $cal_test::workdir] 25 1 0 0 {2 2 2 1 2 2 2 2} 3.0
}
check_error cal.write_short {
    cal::write_params [file join $cal_test::scratch short.params] {0 0 0 0 0 0 0} [lrepeat 8 {2 4 8 16}] {0 0 0 0 0 0 0 0} 1 1000
} "*eight offsets*"
check_error cal.write_three_bits {
    cal::write_params [file join $cal_test::scratch short.params] {0 0 0 0 0 0 0 0} [lreplace [lrepeat 8 {2 4 8 16}] 2 2 {2 4 8}] {0 0 0 0 0 0 0 0} 1 1000
} "*four bits*"
check_error cal.write_text {
    cal::write_params [file join $cal_test::scratch short.params] {0 0 0 0 0 0 0 0} [lrepeat 8 {2 4 8 16}] {0 0 0 0 0 0 0 0} 1 1000 wide
} "*'wide' is not a number*"
check_error cal.write_level_text {
    cal::write_params [file join $cal_test::scratch short.params] {0 0 0 0 0 0 0 0} [lrepeat 8 {2 4 8 16}] {0 0 0 0 0 0 0 0} 0.94x 1000
} "*'0.94x' is not a number*"
check_error cal.write_level_zero {
    cal::write_params [file join $cal_test::scratch short.params] {0 0 0 0 0 0 0 0} [lrepeat 8 {2 4 8 16}] {0 0 0 0 0 0 0 0} 0 1000
} "*calibration level 0 is not positive*"
check_error cal.write_fall_zero {
    cal::write_params [file join $cal_test::scratch short.params] {0 0 0 0 0 0 0 0} [lrepeat 8 {2 4 8 16}] {0 0 0 0 0 0 0 0} 1 0
} "*flag fall delay 0 is not positive*"

# missing tools
check_error cal.no_iverilog {
    cal_test::with_path [file join $cal_test::scratch empty] {
        cal::run [file join $cal_test::cases nominal.params] [file join $cal_test::scratch fresh]
    }
} "*iverilog not found*"
check_error cal.no_vvp {
    cal_test::with_path [file join $cal_test::scratch empty] {
        cal_test::model nominal
    }
} "*vvp not found*"

# controller alone
check cal.trace_reset {
    cal_test::at [cal_test::trace priority] reset {
        code 00000000 cal 1 done 0 range_err 0 stall_err 0 thr_low 0 hyst_en 0 wta_rst 1
    }
}
check cal.trace_priority {
    set trace [cal_test::trace priority]
    expr {[cal_test::at $trace 1 {code 00000100 thr_low 0}] eq "1"
          && [cal_test::at $trace 2 {code 01000100}] eq "1"
          && [cal_test::at $trace 3 {code 01000101 cal 1}] eq "1"}
}
check cal.trace_stall {
    set trace [cal_test::trace stall]
    set verdicts [list \
        [cal_test::all $trace 1 3 {code 00000000 cal 1 thr_low 1 stall_err 0}] \
        [cal_test::at $trace 4 {code 00000001 cal 1 thr_low 0}] \
        [cal_test::all $trace 5 7 {cal 1 thr_low 1 stall_err 0}] \
        [cal_test::at $trace 8 {cal 0 done 0 range_err 0 stall_err 1 hyst_en 0}] \
        [cal_test::at $trace 9 {code 00000001 stall_err 1 hyst_en 1}]]
    expr {$verdicts eq {1 1 1 1 1} ? 1 : $verdicts}
}
check cal.trace_window {
    set trace [cal_test::trace window]
    set verdicts [list \
        [cal_test::all $trace 1 15 {cal 1 done 0 hyst_en 0}] \
        [cal_test::at $trace 10 {code 11111113}] \
        [cal_test::at $trace 16 {code 12222223 cal 0 done 1 hyst_en 0}] \
        [cal_test::at $trace 17 {code 12222223 done 1 hyst_en 1}] \
        [cal_test::at $trace 18 {hyst_en 0}]]
    expr {$verdicts eq {1 1 1 1 1} ? 1 : $verdicts}
}
check cal.trace_network_reset {
    set trace [cal_test::trace window]
    set verdicts [list \
        [cal_test::all $trace 1 16 {wta_high 0 wta_low 1}] \
        [cal_test::all $trace 17 18 {wta_high 0 wta_low 0}]]
    expr {$verdicts eq {1 1} ? 1 : $verdicts}
}
check_error cal.trace_bad_step {cal_test::trace bad} "*step 2 is not 'FLAGS HYST'*"

file delete -force $cal_test::scratch
