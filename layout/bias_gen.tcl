# The pmos units sit in an nwell array of three rows of seven between dummy
# rows, with a dummy at each end of every row, interleaved about the single
# dac unit in the centre. The nmos diodes of the lines lie above the array,
# the reference stack runs up the left side, and every line reaches a bus of
# m2 columns on the right edge. Devices are wired in m1 and m2 only, so that
# the bypass capacitors (m3 and m4) can sit over them.

drc off
units internal
file mkdir build/layout
load bias_gen
source [file join [file dirname [info script]] primitives.tcl]

# drain tied to the gate at the top right corner, as one corner of ring
proc diode {name} {
    lassign $::dev($name) xc yc w l
    set a [expr {$l / 2.0}]; set b [expr {$w / 2.0}]
    rect m1 [expr {$xc + $a - 0.1}] [expr {$yc + $b - 0.1}] [expr {$xc + $a + 0.26}] [expr {$yc + $b + 0.39}]
}

# geometry
set edge 125.0
proc column_x {c} {expr {31.0 + 10.0 * $c}}
proc row_y {r} {expr {6.0 + 8.0 * $r}}
proc slot {r s} {expr {[row_y $r] + 2.8 + 0.46 * $s}}
proc ref_y {j} {expr {3.0 + (40 - $j) * 2.4}}
array set bus {v_tail 117.5 v_thr 118.5 v_ncas 119.5 v_dac 120.5 v_fb 121.5 v_pcas 122.5 v_ref 123.5}
array set y {
    rail_low 2.0 rail_mid 26.0 rail_high 43.0 well_top 47.2 pcas 45.5 r0 49.0 n1 52.0
    tail 54.8 pcas_line 55.26 thr 55.72 ncas 56.18 r1 57.2 dac 83.8 r2 85.2 ref 98.6
}

# Unit plan from the bottom row, read left to right: M master, T tail,
# H threshold, C input cascode, D dac, X dummy. Each line is point-symmetric
# about the dac unit.
set units {
    {T M H T C M T}
    {T C H D H C T}
    {T M C T H M T}
}
array set line {M v_fb T v_tail H v_thr C v_ncas D v_dac}
array set slot_of {T 0 H 1 C 2 M 3 D 3}

# channel row below or above each unit row, for its drains
array set channel {1 0 2 1 3 3}

# pmos array
rect nwell 25.3 1.2 116.7 $y(well_top)
foreach rail {rail_low rail_mid rail_high} {hrail n $y($rail) 25.8 116.2}
for {set r 0} {$r <= 4} {incr r} {
    for {set c 0} {$c <= 8} {incr c} {
        set name p$r.$c
        set x [column_x $c]
        place $name pfet 4 8 $x [row_y $r]
        pin $name L
        set kind X
        if {$r >= 1 && $r <= 3 && $c >= 1 && $c <= 7} {
            set kind [lindex $units $r-1 $c-1]
        }
        if {$kind eq "X"} {
            ring $name
            continue
        }
        set drain [pin $name R]
        set level [slot $channel($r) $slot_of($kind)]
        m2v [lindex $drain 0] [lindex $drain 1] $level
        via1 [lindex $drain 0] $level
        lappend tracks($channel($r),$kind) [lindex $drain 0]
        via1 $x [expr {[row_y $r] + 2.32}]
    }
}

# sources and dummies on vdd columns
for {set c 0} {$c <= 8} {incr c} {
    set x [expr {[column_x $c] - 4.39}]
    m2v $x $y(rail_low) $y(rail_high)
    foreach rail {rail_low rail_mid rail_high} {via1 $x $y($rail)}
}

# v_fb gate columns, joined by the master drain tracks
for {set c 1} {$c <= 7} {incr c} {
    set x [column_x $c]
    m2v $x [slot 0 3] [slot 3 3]
    foreach r {0 3} {
        via1 $x [slot $r 3]
        lappend tracks($r,M) $x
    }
}

# drain tracks to the bus
foreach key [array names tracks] {
    lassign [split $key ,] r kind
    set xs $tracks($key)
    if {!($kind eq "M" && $r == 0)} {
        via1 $bus($line($kind)) [slot $r $slot_of($kind)]
        lappend xs $bus($line($kind))
    }
    set level [slot $r $slot_of($kind)]
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$level - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$level + 0.16}]
}

# cascode line diode in the array's well
place xp4 pfet 0.42 20 100.0 $y(pcas)
diode xp4
set p [pin xp4 L]
m2v [lindex $p 0] $y(rail_high) [lindex $p 1]
via1 [lindex $p 0] $y(rail_high)
set p [pin xp4 T]
m2v [lindex $p 0] [lindex $p 1] $y(pcas_line)
via1 [lindex $p 0] $y(pcas_line)
set pcas_xs [list [lindex $p 0]]

# nmos diodes of the lines, sources down to the tap rail
foreach rail {r0 r1 r2} {hrail p $y($rail) 25.8 116.2}
proc grounded {name} {
    set p [pin $name L]
    m2v [lindex $p 0] $::y(r0) [lindex $p 1]
    via1 [lindex $p 0] $::y(r0)
}
proc up_to {name level} {
    set p [pin $name T]
    m2v [lindex $p 0] [lindex $p 1] $level
    via1 [lindex $p 0] $level
    return [lindex $p 0]
}

# tail diode and the cascode line's sink, gates joined
place xn1 nfet 2 8 36.0 $y(n1)
place xn4 nfet 2 8 46.0 $y(n1)
diode xn1
rect m1 39.98 [expr {$y(n1) + 1.205}] 42.02 [expr {$y(n1) + 1.435}]
grounded xn1
grounded xn4
set tail_xs [list [up_to xn1 $y(tail)]]
set p [pin xn4 R]
m2v [lindex $p 0] [lindex $p 1] $y(pcas_line)
via1 [lindex $p 0] $y(pcas_line)
lappend pcas_xs [lindex $p 0]

# threshold diodes
for {set k 0} {$k < 5} {incr k} {
    set x [expr {56.0 + 4.0 * $k}]
    place xn2.$k nfet 1 2 $x $y(n1)
    diode xn2.$k
    grounded xn2.$k
    if {$k < 4} {
        rect m1 [expr {$x + 0.98}] [expr {$y(n1) + 0.705}] [expr {$x + 3.02}] [expr {$y(n1) + 0.935}]
    }
}
set thr_xs [list [up_to xn2.2 $y(thr)]]

# input cascode pair, two diodes in series
place xn5b nfet 4 1 80.0 $y(n1)
place xn5a nfet 4 1 83.0 $y(n1)
diode xn5b
diode xn5a
grounded xn5b
rect m1 80.53 [expr {$y(n1) - 0.16}] 82.47 [expr {$y(n1) + 0.16}]
set ncas_xs [list [up_to xn5a $y(ncas)]]

# dac diodes, two columns of seven on a gate spine and a source spine
set dac_xs {}
foreach x {40.0 64.0} {
    for {set i 0} {$i < 7} {incr i} {
        set name xn3.$x.$i
        place $name nfet 2 20 $x [expr {60.0 + 3.6 * $i}]
        diode $name
        pin $name T
        pin $name L
    }
    m2v $x [expr {60.0 + 1.32}] $y(dac)
    via1 $x $y(dac)
    set source [expr {$x - 10.39}]
    m2v $source $y(r1) $y(r2)
    via1 $source $y(r1)
    via1 $source $y(r2)
    lappend dac_xs $x
}

# line tracks to the bus
foreach {net level xs} [list v_tail $y(tail) $tail_xs v_pcas $y(pcas_line) $pcas_xs \
        v_thr $y(thr) $thr_xs v_ncas $y(ncas) $ncas_xs v_dac $y(dac) $dac_xs] {
    via1 $bus($net) $level
    lappend xs $bus($net)
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$level - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$level + 0.16}]
}

# reference stack, a serpentine with its gates on one m2 spine
set cx 12.0
tap p 0.3 1.0 0.8 97.5 0.5
tap p 23.2 1.0 23.7 97.5 0.5
rect m1 0.3 1.0 23.7 1.4
foreach rail {r0 r1 r2} {rect m1 23.25 [expr {$y($rail) - 0.2}] 26.0 [expr {$y($rail) + 0.2}]}
for {set j 1} {$j <= 40} {incr j} {
    place r$j nfet 1 20 $cx [ref_y $j]
    pin r$j T
    if {$j > 1} {
        set d [pin r$j [expr {$j % 2 ? "L" : "R"}]]
        m2v [lindex $d 0] [lindex $d 1] [lindex $last 1]
    }
    if {$j < 40} {set last [pin r$j [expr {$j % 2 ? "R" : "L"}]]}
}
m1strap 0.3 [expr {[ref_y 40] - 0.16}] [expr {$cx - 10.1}] [expr {[ref_y 40] + 0.16}]
m2v $cx [expr {[ref_y 40] + 0.82}] $y(ref)
via1 $cx $y(ref)
set p [pin r1 L]
m2v [lindex $p 0] [lindex $p 1] $y(ref)
via1 [lindex $p 0] $y(ref)
via1 $bus(v_ref) $y(ref)
rect m1 [expr {[lindex $p 0] - 0.16}] [expr {$y(ref) - 0.16}] [expr {$bus(v_ref) + 0.16}] [expr {$y(ref) + 0.16}]

# Bypass capacitors over the devices. Each top plate rises on m4 to its
# line; each bottom plate takes vdd or vss from below through a via2.
proc bypass {size x yc level at_x} {
    cap $x $yc $size $size
    set riser [expr {$x - 0.73}]
    m4v $riser $yc $level
    rect m4 [expr {min($riser, $at_x) - 0.2}] [expr {$level - 0.2}] [expr {max($riser, $at_x) + 0.2}] [expr {$level + 0.2}]
    stack $at_x $level
}
bypass 30 50.0 22.0 39.0 $bus(v_fb)
rect m3 46.11 3.7 47.11 7.0
via2 46.61 4.0
foreach {net size x yc level} {v_dac 20 40.0 71.0 87.0 v_tail 20 64.0 71.0 86.0 v_thr 10 86.0 65.0 85.0 v_ncas 10 100.0 65.0 84.0} {
    bypass $size $x $yc $level $bus($net)
    set tie [expr {$x + 3.0}]
    rect m3 [expr {$tie - 0.5}] [expr {$y(r1) - 0.25}] [expr {$tie + 0.5}] [expr {$yc - $size / 2.0}]
    via1 $tie $y(r1)
    via2 $tie $y(r1)
}
bypass 20 12.5 84.0 98.0 $cx
rect m3 0.3 79.5 2.0 80.5
via1 0.55 80.0
via2 0.55 80.0

# bus columns and the port stubs on the right edge
set names {v_tail v_thr v_ncas v_dac v_fb v_pcas v_ref}
set low {8.8 9.26 9.72 18.18 34.18 55.26 95.0}
foreach net $names bottom $low k {0 1 2 3 4 5 6} {
    set stub [expr {89.0 + $k}]
    set top [expr {$net eq "v_ref" ? $y(ref) : $stub}]
    m2v $bus($net) $bottom $top
    via2 $bus($net) $stub
    rect m3 [expr {$bus($net) - 0.19}] [expr {$stub - 0.19}] $edge [expr {$stub + 0.19}]
    set port_y($net) $stub
}
rect m1 116.0 [expr {$y(rail_high) - 0.2}] $edge [expr {$y(rail_high) + 0.2}]
rect m1 116.0 [expr {$y(r0) - 0.2}] $edge [expr {$y(r0) + 0.2}]

# ports, in subcircuit order
port_label vdd m1 [expr {$edge - 0.3}] $y(rail_high)
port_label vss m1 [expr {$edge - 0.3}] $y(r0)
foreach net {v_fb v_ref v_pcas v_ncas v_tail v_thr v_dac} {
    port_label $net m3 [expr {$edge - 0.3}] $port_y($net)
}

gds write build/layout/bias_gen.gds
quit -noprompt
