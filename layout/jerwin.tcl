# The end cells' v_i run out sideways on m5 to a dac beside the core, and
# the six inner ones straight up to a row of turned dacs on the core's top
# edge, because a row of eight dacs there puts the outer ones 36 um aside.

drc off
units internal
file mkdir build/layout
gds readonly true
gds rescale false
foreach block {bias_gen wta_core trim_dac winner_comp} {gds read build/layout/$block.gds}
load jerwin
source [file join [file dirname [info script]] primitives.tcl]

# wires and vias
proc via4 {x y} {square m4 $x $y 0.59; square via4 $x $y 0.59; square m5 $x $y 0.8}
proc m5v {x y1 y2} {rect m5 [expr {$x - 0.8}] $y1 [expr {$x + 0.8}] $y2}
proc m5h {y x1 x2} {rect m5 $x1 [expr {$y - 0.8}] $x2 [expr {$y + 0.8}]}
proc m4h {y x1 x2} {rect m4 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]}
proc m3v {x y1 y2} {rect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2}
proc m3h {y x1 x2} {rect m3 $x1 [expr {$y - 0.19}] $x2 [expr {$y + 0.19}]}
proc m2h {y x1 x2 {half 0.15}} {rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]}
proc m1v {x y1 y2 {half 0.2}} {rect m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2}
proc m1h {y x1 x2 {half 0.2}} {rect m1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]}
proc rise {x y from to} {
    for {set level $from} {$level < $to} {incr level} {via$level $x $y}
    if {$from <= 2 && $to >= 4} {square m3 $x $y 0.25}
}
proc cx {x} {expr {$::core_x + $x}}

# floorplan, in um
set core_x 166.0
set vi_low 186.3
set vi_high 191.9
set levels {188.0 188.9 189.8}
set dac_y 193.5
set bar_y [expr {$dac_y + 2.6}]
set cmp_level [expr {$dac_y + 61.3}]
set comp_y [expr {$dac_y + 62.7}]
set top [expr {$comp_y + 71.0}]
set side_y 128.4
array set core {vref 0.8 ncas 100.7 fb 124.8 pcas 125.6 iwin 140.2 vh 147.6 cal 99.9 vss 98.8 vdd 132.4 rail 184.4 top 185.3 stub 121.6}
set core_cmp {26.39 54.61 80.39 108.61 134.39 162.61 188.39 216.61}
set core_fb {36 45 90 99 144 153 198 207}
set core_in {21.64 59.36 75.64 113.36 129.64 167.36 183.64 221.36}

# The inner dacs stand R (v_i corner right) or L (left), with the gap before
# each: code lines fill the gaps on a switch side, and the quiet sides of L3
# and R4 leave room for wta_rst.
set left 4.9
foreach c {1 2 3 4 5 6} kind {R R L R L L} before {0 3.4 6.2 1.0 6.2 3.4} {
    set left [expr {$left + $before}]
    set dac($c) [list $kind $left]
    set bar($c) [cx [expr {$left + ($kind eq "R" ? 26.5 : 9.0)}]]
    set left [expr {$left + 35.5}]
}
array set code_gap {1 40.4 2 79.3 3 79.3 4 157.5 5 157.5 6 199.2}
array set code_first {1 0 2 0 3 4 4 0 5 4 6 0}
array set cmp_pass {0 2.4 1 51.3 2 60.3 3 105.5 4 137.5 5 182.7 6 191.7 7 240.6}
array set fb_pass {0 13.9 1 18.9 2 80.7 3 84.1 4 158.9 5 162.3 6 224.1 7 229.1}
array set comp_x {0 3.0 1 53.5 2 69.9 3 105.5 4 137.5 5 173.1 6 189.5 7 240.0}
set side(0) 152.5
set side(7) [cx 247.0]

# instances
getcell bias_gen child 0 0 parent 0 0
getcell wta_core child 0 0 parent [g $core_x]um 0
getcell trim_dac 180 child 2.6um 9.0um parent [g $side(0)]um [g $side_y]um
getcell trim_dac v child 2.6um 9.0um parent [g $side(7)]um [g $side_y]um
for {set c 1} {$c < 7} {incr c} {
    set orient [expr {[lindex $dac($c) 0] eq "R" ? "270" : "270h"}]
    getcell trim_dac $orient child 2.6um 9.0um parent [g $bar($c)]um [g $bar_y]um
}
for {set c 0} {$c < 8} {incr c} {
    set orient [expr {$c % 2 ? "270" : "270h"}]
    getcell winner_comp $orient child 0.5um 2.4um parent [g [cx $comp_x($c)]]um [g [expr {$comp_y + 0.5}]]um
}

# bias channel
array set column {dac 156.0 thr 156.8 vh 157.6 vref 158.4 fb 159.2 ncas 160.0 pcas 160.8 tail 162.4}
array set port {tail 89 thr 90 ncas 91 dac 92 fb 93 pcas 94 vref 95 vh 62}
foreach net {tail thr ncas dac fb pcas vref vh} {
    m3h $port($net) 154.8 [expr {$column($net) + 0.19}]
    via3 $column($net) $port($net)
}
foreach {net low high} [list vref 0.0 $port(vref) fb 0.0 $core(fb) ncas $port(ncas) $core(ncas) \
        pcas $port(pcas) $core(pcas) vh $port(vh) $core(vh)] {
    m4v $column($net) $low $high
    via3 $column($net) $core($net)
    m3h $core($net) [expr {$column($net) - 0.19}] [cx 1.6]
}

# iwin over the left dac
via3 [cx 1.6] $core(iwin)
via4 [cx 1.6] $core(iwin)
m5h $core(iwin) 0.0 [cx 2.4]

# The v_fb track covers the tail gate's pad, so v_tail comes to it from
# below, on m5 under the v_i wires.
set tail_x [cx 115.0]
m4v $column(tail) $port(tail) 114.0
via4 $column(tail) 114.0
m5h 114.0 $column(tail) [expr {$tail_x + 0.8}]
m5v $tail_x 113.2 124.4
via4 $tail_x 123.6
m4h 123.6 $tail_x [cx 115.7]
stack [cx 115.7] 123.6
m2v [cx 115.7] 123.6 124.92

# v_dac and v_thr risers
m4v $column(dac) $port(dac) 183.0
m4h 183.0 125.8 [expr {$column(dac) + 0.2}]
m4v 126.0 183.0 [expr {$dac_y + 30.0}]
via4 126.0 [expr {$dac_y + 30.0}]
m4v $column(thr) $port(thr) 184.0
m4h 184.0 128.2 [expr {$column(thr) + 0.2}]
m4v 128.4 184.0 [expr {$comp_y + 10.0}]
via4 128.4 [expr {$comp_y + 10.0}]

# left supplies
m1h 57.2 154.8 164.3
m1v 164.0 57.0 102.4 0.3
m1h $core(vss) 163.7 [cx 0.6]
m1h 102.2 154.6 164.3
m1h 43.0 154.8 163.16
via1 163.0 43.0
m2v 163.0 43.0 $core(vdd)
via1 163.0 $core(vdd)
m1h $core(vdd) 154.4 [cx 0.6]

# wta_rst between cells 3 and 4
set reset_x [cx 121.5]
rect m2 [cx 123.5] 127.51 [cx 124.5] 127.82
stack [cx 123.5] 127.66
via4 [cx 122.9] 127.66
m5h 127.66 $reset_x [cx 123.7]
m5v $reset_x 126.86 188.4
via4 $reset_x 187.8
m4v $reset_x 187.8 $top

# v_i of the end cells
foreach c {0 7} {
    set stub [cx [expr {27.0 + 27.0 * $c}]]
    via4 $stub $core(stub)
    m5h $core(stub) [expr {min($stub, $side($c)) - 0.8}] [expr {max($stub, $side($c)) + 0.8}]
    m5v $side($c) [expr {$core(stub) - 0.8}] [expr {$side_y + 0.8}]
    rise $side($c) $side_y 1 5
}

# Each inner v_i column steps away from its cell's cmp column once the d2
# column ends, which cuts the column's coupling to cmp from 0.8 to 0.2 fF.
# Cells 2 and 5 turn below the cmp and fb_n jogs and the others above them,
# so that no v_i crosses an fb_n line.
for {set c 1} {$c < 7} {incr c} {
    set stub [cx [expr {27.0 + 27.0 * $c}]]
    set s [expr {$c % 2 ? -1 : 1}]
    set lower [expr {$stub + 1.5 * $s}]
    set upper [expr {$stub + 4.2 * $s}]
    set level [expr {$c == 2 || $c == 5 ? $vi_low : $vi_high}]
    rect m4 [expr {min($stub, $lower)}] 121.01 [expr {max($stub, $lower)}] 122.19
    via4 $lower $core(stub)
    m5v $lower 120.8 141.6
    m5h 140.8 [expr {min($lower, $upper) - 0.8}] [expr {max($lower, $upper) + 0.8}]
    m5v $upper 140.0 [expr {$level + 0.8}]
    m5h $level [expr {min($upper, $bar($c)) - 0.8}] [expr {max($upper, $bar($c)) + 0.8}]
    m5v $bar($c) [expr {$level - 0.8}] [expr {$bar_y + 0.8}]
    rise $bar($c) $bar_y 1 5
}

# cmp and fb_n jogs, in river order
foreach {name c level} {cmp 0 0 fb 0 1 fb 1 2 cmp 1 0 cmp 2 0 fb 2 1 fb 3 2 cmp 3 0
        cmp 4 0 fb 4 2 fb 5 1 cmp 5 0 cmp 6 0 fb 6 2 fb 7 1 cmp 7 0} {
    set from [cx [lindex [set core_$name] $c]]
    set to [cx [set ${name}_pass($c)]]
    set y [lindex $levels $level]
    m4v $from $core(top) $y
    stack $from $y
    m2h $y [expr {min($from, $to)}] [expr {max($from, $to)}]
    stack $to $y
    set ${name}_from($c) $y
}

# cmp up to the comparators
for {set c 0} {$c < 8} {incr c} {
    set x [cx $cmp_pass($c)]
    set pin [cx $comp_x($c)]
    m4v $x $cmp_from($c) $cmp_level
    via3 $x $cmp_level
    m3h $cmp_level [expr {min($x, $pin) - 0.15}] [expr {max($x, $pin) + 0.15}]
    m3v $pin $cmp_level [expr {$comp_y + 0.6}]
}

# fb_n back down
set turn [expr {$comp_y + 69.6}]
for {set c 0} {$c < 8} {incr c} {
    set s [expr {$c % 2 ? -1 : 1}]
    set pin [cx [expr {$comp_x($c) + 2.8 * $s}]]
    set x [cx $fb_pass($c)]
    m3v $pin [expr {$comp_y + 67.0}] $turn
    via3 $pin $turn
    m4h $turn [expr {min($pin, $x) - 0.2}] [expr {max($pin, $x) + 0.2}]
    m4v $x $fb_from($c) $turn
}

# inner dac pins
set bits {0.76 2.96 5.16 7.36}
for {set c 1} {$c < 7} {incr c} {
    lassign $dac($c) kind left
    set s [expr {$kind eq "R" ? 1 : -1}]
    for {set bit 0} {$bit < 4} {incr bit} {
        set y [expr {$dac_y + [lindex $bits $bit]}]
        set i [expr {$code_first($c) + ($kind eq "R" ? 3 - $bit : $bit)}]
        set x [cx [expr {$code_gap($c) + 0.65 + 0.7 * $i}]]
        m2h $y [expr {min($x, $bar($c) + 8.7 * $s)}] [expr {max($x, $bar($c) + 8.7 * $s)}] 0.1
        via2 $x $y
        m3v $x [expr {$y - 0.19}] $top
        set code($c,$bit) $x
    }
    rise [expr {$bar($c) - 15.0 * $s}] [expr {$dac_y + 30.0}] 1 5
    m1v [expr {$bar($c) + 4.0 * $s}] $core(rail) [expr {$dac_y + 0.6}]
}
m5h [expr {$dac_y + 30.0}] 125.2 [cx 305.1]

# end dac pins
foreach c {0 7} {
    set s [expr {$c ? 1 : -1}]
    for {set bit 0} {$bit < 4} {incr bit} {
        set x [expr {$side($c) + (2.6 - [lindex $bits $bit]) * -$s}]
        rect m2 [expr {$x - 0.1}] [expr {$side_y + 8.8}] [expr {$x + 0.1}] [expr {$side_y + 9.5}]
        via2 $x [expr {$side_y + 9.5}]
        set code($c,$bit) $x
    }
    set gate [expr {$side($c) + 27.4 * $s}]
    rise $gate [expr {$side_y - 15.0}] 1 5
}
for {set bit 0} {$bit < 4} {incr bit} {m3v $code(0,$bit) [expr {$side_y + 9.31}] $top}

# The right dac's code lines step out by 10 um, which keeps them clear of
# comparator 7's cmp side.
for {set bit 0} {$bit < 4} {incr bit} {
    set x $code(7,$bit)
    set y [expr {151.2 - 0.7 * $bit}]
    m3v $x [expr {$side_y + 9.31}] [expr {$y + 0.15}]
    m3h $y [expr {$x - 0.15}] [expr {$x + 10.15}]
    set code(7,$bit) [expr {$x + 10.0}]
    m3v $code(7,$bit) [expr {$y - 0.15}] $top
}

# end dac gates and supplies
m5h [expr {$side_y - 15.0}] [expr {$side(0) - 28.2}] 156.2
via4 155.4 [expr {$side_y - 15.0}]
m4h [expr {$side_y - 15.0}] 155.4 [expr {$column(dac) + 0.2}]
m5h [expr {$side_y - 15.0}] [expr {$side(7) + 26.6}] [cx 305.1]
via4 [cx 304.3] [expr {$side_y - 15.0}]
m4v [cx 304.3] [expr {$side_y - 15.0}] [expr {$dac_y + 30.0}]
via4 [cx 304.3] [expr {$dac_y + 30.0}]
m1h 102.2 [cx 242.4] [cx 244.9]
m1h $core(vdd) [cx 242.4] [cx 245.1]

# comparator buses
set bus(thr_low) [expr {$comp_y + 51.0}]
set bus(hyst_en) [expr {$comp_y + 63.5}]
for {set c 0} {$c < 8} {incr c} {
    set s [expr {$c % 2 ? -1 : 1}]
    set x [cx $comp_x($c)]
    rise [expr {$x + 3.2 * $s}] [expr {$comp_y + 10.0}] 3 5
    foreach name {thr_low hyst_en} {
        set stack_x [expr {$x + 9.3 * $s}]
        m2h $bus($name) [expr {min($stack_x, $x + 8.3 * $s)}] [expr {max($stack_x, $x + 8.3 * $s)}] 0.16
        rise $stack_x $bus($name) 2 5
    }
}
m5h [expr {$comp_y + 10.0}] 127.6 [cx [expr {$comp_x(7) - 2.4}]]
m5h $bus(thr_low) 122.2 [cx [expr {$comp_x(7) - 8.5}]]
m5h $bus(hyst_en) 123.8 [cx [expr {$comp_x(7) - 8.5}]]
foreach {name x} {thr_low 123.0 hyst_en 124.6} {
    via4 $x $bus($name)
    m4v $x $bus($name) $top
}

# flags straight up
for {set c 0} {$c < 8} {incr c} {
    set flag_x($c) [cx [expr {$comp_x($c) + ($c % 2 ? -4.4 : 4.4)}]]
    m3v $flag_x($c) [expr {$comp_y + 67.0}] $top
}

# supply rails and straps
set vss_x [cx 308.0]
set vdd_x [cx 312.0]
set vss_rail [expr {$dac_y + 61.8}]
set vdd_rail [expr {$comp_y + 68.0}]
rect m1 [cx 0.6] [expr {$dac_y + 60.0}] [expr {$vss_x + 0.5}] [expr {$comp_y + 0.4}]
m1h $vdd_rail [cx 0.6] [expr {$vdd_x + 0.5}] 0.4
for {set c 0} {$c < 8} {incr c} {
    set x [cx [expr {$comp_x($c) + ($c % 2 ? -7.0 : 7.0)}]]
    rect m1 [expr {$x - 1.1}] [expr {$comp_y + 67.0}] [expr {$x + 1.1}] $vdd_rail
}
m1h $core(rail) [cx 242.4] [expr {$vdd_x + 0.5}]
m1h $core(vss) [cx 242.4] [expr {$vss_x + 1.0}]
rect m4 [expr {$vss_x - 1.0}] 0.0 [expr {$vss_x + 1.0}] $top
rect m4 [expr {$vdd_x - 1.0}] 0.0 [expr {$vdd_x + 1.0}] $top
foreach y [list $core(vss) $vss_rail] {rise $vss_x $y 1 4}
foreach y [list $core(rail) $vdd_rail] {rise $vdd_x $y 1 4}

# cal joins its track at the core's right end, which keeps it out of the
# bias channel.
set cal_x [cx 305.6]
m3h $core(cal) [cx 241.5] [expr {$cal_x + 0.19}]
via3 $cal_x $core(cal)
m4v $cal_x $core(cal) $top

# ex_sel to the top edge
foreach x {95.1 95.8} to {91.9 92.6} y {99.8 100.5} {
    rect m2 [expr {$x - 0.1}] 99.2 [expr {$x + 0.1}] [expr {$y + 0.1}]
    m2h $y [expr {$to - 0.1}] [expr {$x + 0.1}] 0.1
    rect m2 [expr {$to - 0.1}] [expr {$y - 0.1}] [expr {$to + 0.1}] $top
    set ex_sel_x($x) $to
}

# inputs to the bottom edge
foreach x $core_in {rect m4 [expr {[cx $x] - 0.2}] 0.0 [expr {[cx $x] + 0.2}] 0.5}

# ports, in subcircuit order
port_label vdd m4 $vdd_x 0.3
port_label vss m4 $vss_x 0.3
for {set c 0} {$c < 8} {incr c} {port_label in$c m4 [cx [lindex $core_in $c]] 0.3}
port_label ibias m4 $column(fb) 0.3
port_label iref m4 $column(vref) 0.3
port_label iwin m5 0.8 $core(iwin)
for {set c 0} {$c < 8} {incr c} {port_label flag$c m3 $flag_x($c) [expr {$top - 0.3}]}
port_label cal m4 $cal_x [expr {$top - 0.3}]
port_label wta_rst m4 $reset_x [expr {$top - 0.3}]
port_label thr_low m4 123.0 [expr {$top - 0.3}]
port_label hyst_en m4 124.6 [expr {$top - 0.3}]
for {set c 0} {$c < 8} {incr c} {
    for {set bit 0} {$bit < 4} {incr bit} {port_label code${c}_$bit m3 $code($c,$bit) [expr {$top - 0.3}]}
}
port_label ex_sel0 m2 $ex_sel_x(95.1) [expr {$top - 0.3}]
port_label ex_sel1 m2 $ex_sel_x(95.8) [expr {$top - 0.3}]

# directions and uses for the abstract and the black box
set inputs {cal wta_rst thr_low hyst_en ex_sel0 ex_sel1}
for {set c 0} {$c < 8} {incr c} {
    port flag$c class output; port flag$c use signal
    port in$c class inout; port in$c use analog
    for {set bit 0} {$bit < 4} {incr bit} {lappend inputs code${c}_$bit}
}
foreach name $inputs {port $name class input; port $name use signal}
foreach name {ibias iref} {port $name class inout; port $name use analog}
port iwin class output; port iwin use analog
port vdd class inout; port vdd use power
port vss class inout; port vss use ground

gds write build/layout/jerwin.gds

# abstract for the chip floorplan, every metal but the pins covered
lef write build/layout/jerwin.lef -hide
quit -noprompt
