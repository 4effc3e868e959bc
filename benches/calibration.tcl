# full calibration by jerwin_cal on transistors, then each trimmed cell's
# switch point, one corner and mismatch sample a run

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl session.tcl]
source [file join $root tcl vcd.tcl]

set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set level [expr {$vdd / 2.0}]
set nominal 20e-9

# the specification's limit on calibration clocks bounds the transient
set clock_limit 160
set period 200e-6
set release 50e-6

# switch points by bisection to 20 pA (0.1%) over -35% to +35%
set span 0.35
set tolerance 20e-12

proc percent {current} {
    global nominal
    expr {($current / $nominal - 1) * 100}
}

# device under test with its fixture. Both decks begin with it, and nothing
# after it draws mismatch, so both take the same sample as the resolution bench.
proc device {} {
    global root env
    return [join [list \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        [session::body [file join $root spice jerwin.spice]] \
        [session::body [file join $root benches fixture.spice]]] \n]
}

# calibration transient
set image [file join $dir jerwin_cal.vvp]
file delete $image
exec iverilog -g2012 -o $image [file join $root benches timescale.sv] [file join $root rtl jerwin_cal.sv] 2>@1

set deck {}
lappend deck "jerwin calibration, transient" [device] \
    [session::body [file join $root benches cal_logic.spice]] \
    "vsup vdd_s 0 {vdd}" \
    "vclk clk 0 pulse(0 {vdd} [expr {$period / 2}] 1n 1n [expr {$period / 2}] $period)" \
    "vrst rst_n 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 $release 0 [expr {$release + 1e-9}] {vdd})" \
    "vhyst hyst_req 0 0" "vex_req1 ex_req1 0 0" "vex_req0 ex_req0 0 0"
for {set cell 0} {$cell < 8} {incr cell} {
    lappend deck "iin$cell in$cell 0 $nominal"
}
set nets {clk_l rst_n_l done_l cal_l range_err_l stall_err_l}
for {set cell 0} {$cell < 8} {incr cell} {
    foreach bit {0 1 2 3} {
        lappend nets code${cell}_${bit}_l
    }
}

# at 1 us steps the decisions match those at 0.25 us
lappend deck ".control" "set num_threads=1" "option noopiter" \
    "save v(done) v(range_err) v(stall_err)" \
    "stop when v(done) > $level" "stop when v(range_err) > $level" "stop when v(stall_err) > $level" \
    "tran 1u [expr {$release + ($clock_limit + 0.5) * $period}]" \
    "eprvcd [join $nets { }] > calibration.vcd" ".endc" ".end"
set handle [open [file join $dir calibration.sp] w]
puts $handle [join $deck \n]
close $handle
exec sh -c "cd '$dir' && exec ngspice -b calibration.sp > calibration.log 2>&1"

set handle [open [file join $dir calibration.log]]
set log [read $handle]
close $handle
if {[regexp -nocase -line {^.*(co-simulator|^\s*error|singular|stepping failed|too many iterations|timestep too small).*$} $log line]} {
    puts stderr "calibration transient: $line"
    exit 1
}

# clocks and codes
set logic [vcd::read [file join $dir calibration.vcd]]
set releases [vcd::rises $logic rst_n_l]
set done [lindex [vcd::rises $logic done_l] 0]
set range_err [llength [vcd::rises $logic range_err_l]]
set stall_err [llength [vcd::rises $logic stall_err_l]]
if {[llength $releases] != 1} {
    puts stderr "rst_n is released [llength $releases] times"
    exit 1
}
if {$done eq "" || $range_err || $stall_err} {
    puts stderr "calibration does not end in done: range_err $range_err, stall_err $stall_err"
    exit 1
}
set clocks [vcd::clocks $logic clk_l [lindex $releases 0] $done]
set codes [vcd::codes $logic $done]

# trimmed switch points, hysteresis off, cal low
set deck {}
lappend deck "jerwin calibration, switch points" [device] \
    [session::body [file join $root benches codes.spice]] \
    ".param [join [lmap cell {0 1 2 3 4 5 6 7} {format code%d=%d $cell [lindex $codes $cell]}] { }]" \
    "vsup vdd_s 0 {vdd}" "vcal d_cal 0 0" "vrst d_wta_rst 0 0" "vthr d_thr_low 0 0" "vhyst d_hyst_en 0 0" "vex0 d_ex_sel0 0 0" "vex1 d_ex_sel1 0 0"
for {set cell 0} {$cell < 8} {incr cell} {
    lappend deck "iin$cell in$cell 0 $nominal"
}
session::open $dir switch [join $deck \n]

# Newton from zero diverges on this netlist, so every op goes straight to
# gmin stepping. KLU and the saved flags alone make an op cheaper.
session::run "option klu\noption noopiter\nsave [join [lmap cell {0 1 2 3 4 5 6 7} {format v(flag%d) $cell}] { }]"

proc flag_at {cell x} {
    global level
    set lines [session::run "alter iin$cell dc = $x\nop\nprint v(flag$cell)"]
    expr {[session::value $lines v(flag$cell)] > $level}
}

set trimmed {}
for {set cell 0} {$cell < 8} {incr cell} {
    set point [measure::bisect [expr {$nominal * (1 - $span)}] [expr {$nominal * (1 + $span)}] $tolerance [list flag_at $cell]]
    session::run "alter iin$cell dc = $nominal"
    lappend trimmed [percent $point]
}
session::close

# report
puts "cell  code  trimmed %"
for {set cell 0} {$cell < 8} {incr cell} {
    puts [format "%-5d %4d  %9.2f" $cell [lindex $codes $cell] [lindex $trimmed $cell]]
}
puts "cal_clocks = $clocks"
puts [format "residual_pct = %.3f" [tcl::mathfunc::max {*}$trimmed]]
