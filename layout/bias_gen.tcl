# The pmos units sit in an nwell array of three rows of ten between dummy
# rows, with a dummy at each end of every row. The units of the lines are
# interleaved about the single dac unit, and those of the v_h line fill the
# three columns next to the bus. The nmos diodes of the lines lie above the
# array, the reference stack runs up the left side, and every line reaches a
# bus of m2 columns on the right edge. The v_h generator sits above its feed
# units, with its decoder to the left and the strength pins on the top edge.
# Devices are wired in m1 and m2 only, so that the bypass capacitors (m3 and
# m4) can sit over them.

drc off
units internal
file mkdir build/layout
load bias_gen
source [file join [file dirname [info script]] primitives.tcl]

# drain tied to the gate at the top right corner, as one corner of ring
proc diode {name} {
    lassign $::dev($name) xc yc w l rotate
    set a [expr {$l / 2.0}]; set b [expr {$w / 2.0}]
    if {$rotate} {
        rect m1 [expr {$xc + $b - 0.1}] [expr {$yc + $a - 0.1}] [expr {$xc + $b + 0.39}] [expr {$yc + $a + 0.26}]
        return
    }
    rect m1 [expr {$xc + $a - 0.1}] [expr {$yc + $b - 0.1}] [expr {$xc + $a + 0.26}] [expr {$yc + $b + 0.39}]
}

# geometry
set edge 155.0
proc column_x {c} {expr {31.0 + 10.0 * $c}}
proc row_y {r} {expr {6.0 + 8.0 * $r}}
proc slot {r s} {expr {[row_y $r] + 2.8 + 0.46 * $s}}
proc ref_y {j} {expr {3.0 + (40 - $j) * 2.4}}
array set bus {v_tail 147.5 v_thr 148.5 v_ncas 149.5 v_dac 150.5 v_fb 151.5 v_pcas 152.5 v_ref 153.5}
array set y {
    rail_low 2.0 rail_mid 26.0 rail_high 43.0 well_top 47.2 pcas 45.5 r0 49.0 n1 52.0
    tail 54.8 pcas_line 55.26 thr 55.72 ncas 56.18 r1 57.2 dac 83.8 r2 85.2 ref 98.6
    source_line 47.9 replica 51.0 v_h_line 53.9 sink 64.0 v_h_port 62.0 v_exn 69.6 switch_line 71.0
    switch 72.0 tap_row 73.4 logic_n 75.0 logic_p 80.0 logic_vdd 81.8 top 99.4
}

# Unit plan from the bottom row, read left to right: M master, T tail,
# H threshold, C input cascode, D dac, E F G the three feed steps of the
# replica, S the sink diode's feed, X dummy. Each line of the first seven
# columns is point-symmetric about the dac unit, and each feed about S.
set units {
    {T M H T C M T E X E}
    {T C H D H C T G S G}
    {T M C T H M T E F E}
}
array set line {M v_fb T v_tail H v_thr C v_ncas D v_dac E n_exf0 F n_exf1 G n_exf2 S n_exd}
array set slot_of {T 0 H 1 C 2 M 3 D 3 E 4 G 4 F 5 S 5}

# channel row below or above each unit row, for its drains
array set channel {1 0 2 1 3 3}

# v_h switch row, each feed rising to its switch's source
array set switch_x {xs10_0 112.64 xs10_2 116.24 xs10_1 127.04 xs11 134.2 xs6_0 137.36 xs6_1 139.56 xs6_2 141.76 xs9 143.96}
foreach {net name} {n_exf0 xs6_0 n_exf1 xs6_1 n_exf2 xs6_2 n_exd xs9} {
    set riser($net) [expr {$switch_x($name) + 0.64}]
}

# pmos array
rect nwell 25.3 1.2 146.7 $y(well_top)
foreach rail {rail_low rail_mid rail_high} {hrail n $y($rail) 25.8 146.2}
for {set r 0} {$r <= 4} {incr r} {
    for {set c 0} {$c <= 11} {incr c} {
        set name p$r.$c
        set x [column_x $c]
        place $name pfet 4 8 $x [row_y $r]
        pin $name L
        set kind X
        if {$r >= 1 && $r <= 3 && $c >= 1 && $c <= 10} {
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
for {set c 0} {$c <= 11} {incr c} {
    set x [expr {[column_x $c] - 4.39}]
    m2v $x $y(rail_low) $y(rail_high)
    foreach rail {rail_low rail_mid rail_high} {via1 $x $y($rail)}
}

# v_fb gate columns, joined by the master drain tracks
for {set c 1} {$c <= 10} {incr c} {
    set x [column_x $c]
    m2v $x [slot 0 3] [slot 3 3]
    foreach r {0 3} {
        via1 $x [slot $r 3]
        lappend tracks($r,M) $x
    }
}

# drain tracks to the bus, or to the risers of the feeds
foreach key [array names tracks] {
    lassign [split $key ,] r kind
    set net $line($kind)
    set xs $tracks($key)
    set level [slot $r $slot_of($kind)]
    if {[info exists riser($net)]} {
        via1 $riser($net) $level
        lappend xs $riser($net)
        lappend riser_from($net) $level
    } elseif {!($kind eq "M" && $r == 0)} {
        via1 $bus($net) $level
        lappend xs $bus($net)
    }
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
foreach {rail right} {r0 116.2 r1 146.2 r2 116.2} {hrail p $y($rail) 25.8 $right}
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

# Replica cascode between its two diode devices, with a dummy at each end,
# in an nwell that continues the array's. Dummies take vdd from rail_high.
rect nwell 117.5 $y(well_top) 146.7 54.4
set replica {dummy_left 122.0 xp8_0 125.0 xp7 128.0 xp8_1 131.0 dummy_right 134.0}
foreach {name x} $replica {
    place $name pfet 4 1 $x $y(replica)
    set p [pin $name L]
    if {[string match dummy* $name]} {
        ring $name
        m2v [lindex $p 0] $y(rail_high) [lindex $p 1]
        via1 [lindex $p 0] $y(rail_high)
        continue
    }
    m2v [lindex $p 0] $y(source_line) [lindex $p 1]
    via1 [lindex $p 0] $y(source_line)
    lappend source_xs [lindex $p 0]
    set gate [pin $name T]
    if {$name eq "xp7"} {
        m2v [lindex $gate 0] [lindex $gate 1] $y(pcas_line)
        via1 [lindex $gate 0] $y(pcas_line)
        lappend pcas_xs [lindex $gate 0]
        set p [pin $name R]
        m2v [lindex $p 0] [lindex $p 1] $y(r1)
        via1 [lindex $p 0] $y(r1)
    } else {
        diode $name
        m2v [lindex $gate 0] [lindex $gate 1] $y(v_h_line)
        via1 [lindex $gate 0] $y(v_h_line)
        lappend v_h_xs [lindex $gate 0]
    }
}

# sink diode between its units, turned so that drains face the switches
set sinks {xn10_0 112.0 xn10_2 115.6 xn9 119.2 xn10_3 122.8 xn10_1 126.4}
foreach {name x} $sinks {
    place $name nfet 2 8 $x $y(sink) 1
    set p [pin $name L]
    m2v $x $y(r1) [lindex $p 1]
    via1 $x $y(r1)
    if {$name eq "xn9"} {diode $name} else {set sink_drain($name) [pin $name R]}
    if {$name ne "xn10_1"} {
        rect m1 [expr {$x + 1.16}] [expr {$y(sink) - 0.16}] [expr {$x + 2.44}] [expr {$y(sink) + 0.16}]
    }
}
set top [lindex $sink_drain(xn10_2) 1]
rect m2 115.6 [expr {$top - 0.1}] 122.8 [expr {$top + 0.1}]

# v_exn from the last gate to the switch of the sink's feed
set exit 129.5
rect m1 127.56 [expr {$y(sink) - 0.16}] [expr {$exit + 0.16}] [expr {$y(sink) + 0.16}]
via1 $exit $y(sink)
m2v $exit $y(sink) $y(v_exn)
via1 $exit $y(v_exn)

# switches, gates up to the decoder's tracks and analog terminals below
foreach {name type source output} {
    xs10_0 nfet xn10_0 v_h xs10_2 nfet xn10_2 v_h xs10_1 nfet xn10_1 v_h
    xs11 pfet vdd v_h xs6_0 pfet n_exf0 s_rep xs6_1 pfet n_exf1 s_rep
    xs6_2 pfet n_exf2 s_rep xs9 pfet n_exd v_exn
} {
    set x $switch_x($name)
    place $name $type 0.42 0.5 $x $y(switch)
    set switch_gate($name) [pin $name T]
    if {$type eq "nfet"} {
        set p [pin $name L]
        m2v [lindex $p 0] [lindex $sink_drain($source) 1] [lindex $p 1]
        set p [pin $name R]
    } elseif {$source eq "vdd"} {
        set p [pin $name L]
        m2v [lindex $p 0] [lindex $p 1] $y(tap_row)
        via1 [lindex $p 0] $y(tap_row)
        set p [pin $name R]
    } else {
        pin $name R
        set p [pin $name L]
    }
    switch $output {
        v_h {set level $y(switch_line); lappend switch_v_h [lindex $p 0]}
        s_rep {set level $y(switch_line); lappend switch_s_rep [lindex $p 0]}
        v_exn {set level $y(v_exn); set v_exn_x [lindex $p 0]}
    }
    m2v [lindex $p 0] [lindex $p 1] $level
    via1 [lindex $p 0] $level
}
foreach net {n_exf0 n_exf1 n_exf2 n_exd} {
    m2v $riser($net) [tcl::mathfunc::min {*}$riser_from($net)] $y(switch)
}
foreach xs [list $switch_v_h $switch_s_rep [list $exit $v_exn_x]] level [list $y(switch_line) $y(switch_line) $y(v_exn)] {
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$level - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$level + 0.16}]
}

# v_h down to the replica, s_rep down to its sources
set v_h_x [lindex $switch_v_h end]
m2v $v_h_x $y(v_h_line) $y(switch_line)
via1 $v_h_x $y(v_h_line)
lappend v_h_xs $v_h_x
set s_rep_x [lindex $switch_s_rep 0]
m2v $s_rep_x $y(source_line) $y(switch_line)
via1 $s_rep_x $y(source_line)
lappend source_xs $s_rep_x
foreach xs [list $v_h_xs $source_xs] level [list $y(v_h_line) $y(source_line)] {
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$level - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$level + 0.16}]
}
via2 $v_h_x $y(v_h_port)
rect m3 [expr {$v_h_x - 0.19}] [expr {$y(v_h_port) - 0.19}] $edge [expr {$y(v_h_port) + 0.19}]

# switch well and taps, with vdd from rail_high beside the feeds
rect nwell 132.6 [expr {$y(switch) - 1.0}] 146.1 [expr {$y(tap_row) + 0.5}]
hrail n $y(tap_row) 133.0 145.8
hrail p $y(tap_row) 94.0 131.0
set vdd_x 145.6
m2v $vdd_x $y(rail_high) $y(logic_vdd)
foreach level [list $y(rail_high) $y(tap_row) $y(logic_vdd)] {via1 $vdd_x $level}

# Strength decoder, pmos over nmos in columns that share a gate. Drains meet
# on m1 tracks between the rows, which carry on to the switch gates.
foreach net {ex_sel0 ex_sel1 ex_off ex_both_n ex_sel1_n ex_on ex_both} k {0 1 2 3 4 5 6} {
    set track($net) [expr {$y(logic_p) - 1.24 - 0.46 * $k}]
}
set logic {
    xl1p vdd n_nor xl1n vss ex_off ex_sel0
    xl2p n_nor ex_off xl2n ex_off vss ex_sel1
    xl3p vdd ex_on xl3n vss ex_on ex_off
    xl4p vdd ex_sel1_n xl4n vss ex_sel1_n ex_sel1
    xl5p vdd ex_both_n xl5n ex_both_n n_nand ex_sel0
    xl6p ex_both_n vdd xl6n n_nand vss ex_sel1
    xl7p vdd ex_both xl7n vss ex_both ex_both_n
}
rect nwell 95.6 78.9 109.4 82.35
hrail n $y(logic_vdd) 96.0 109.0
rect m1 109.0 [expr {$y(logic_vdd) - 0.2}] [expr {$vdd_x + 0.16}] [expr {$y(logic_vdd) + 0.2}]
set x 97.0
foreach {pname pleft pright nname nleft nright gate_net} $logic {
    place $pname pfet 0.84 0.15 $x $y(logic_p)
    place $nname nfet 0.42 0.15 $x $y(logic_n)
    foreach name [list $pname $nname] left [list $pleft $nleft] right [list $pright $nright] {
        foreach side {L R} net [list $left $right] {
            set p [pin $name $side]
            switch -glob $net {
                vdd {set level $y(logic_vdd)}
                vss {set level $y(tap_row)}
                n_* {continue}
                default {set level $track($net)}
            }
            m2v [lindex $p 0] [lindex $p 1] $level
            via1 [lindex $p 0] $level
            lappend track_xs($net) [lindex $p 0]
        }
    }
    set top [pin $pname B]
    set bottom [pin $nname T]
    m2v $x [lindex $top 1] [lindex $bottom 1]
    via1 $x $track($gate_net)
    lappend track_xs($gate_net) $x
    set column($pname) $x
    set column($nname) $x
    set x [expr {$x + 1.8}]
}

# series and parallel nodes joined in the rows
foreach {left right level} [list xl1p xl2p $y(logic_p) xl5p xl6p $y(logic_p) xl5n xl6n $y(logic_n)] {
    rect m1 [expr {$column($left) + 0.465}] [expr {$level - 0.16}] [expr {$column($right) - 0.465}] [expr {$level + 0.16}]
}

# decoder vss up to r2, inputs up to the top edge
m2v 94.3 $y(tap_row) $y(r2)
via1 94.3 $y(tap_row)
via1 94.3 $y(r2)
foreach net {ex_sel0 ex_sel1} x {95.1 95.8} {
    m2v $x $track($net) $y(top)
    via1 $x $track($net)
    lappend track_xs($net) $x
    set pin_x($net) $x
}

# decoder outputs to the switch gates
foreach {name net} {xs10_0 ex_on xs10_2 ex_both xs10_1 ex_sel1 xs11 ex_on xs6_0 ex_off xs6_1 ex_sel1_n xs6_2 ex_both_n xs9 ex_off} {
    lassign $switch_gate($name) gx gy
    m2v $gx $gy $track($net)
    via1 $gx $track($net)
    lappend track_xs($net) $gx
}
foreach net [array names track] {
    set xs $track_xs($net)
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$track($net) - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$track($net) + 0.16}]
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
rect m1 146.0 [expr {$y(rail_high) - 0.2}] $edge [expr {$y(rail_high) + 0.2}]
rect m1 146.0 [expr {$y(r1) - 0.2}] $edge [expr {$y(r1) + 0.2}]

# ports, in subcircuit order
port_label vdd m1 [expr {$edge - 0.3}] $y(rail_high)
port_label vss m1 [expr {$edge - 0.3}] $y(r1)
foreach net {v_fb v_ref v_pcas v_ncas v_tail v_thr v_dac} {
    port_label $net m3 [expr {$edge - 0.3}] $port_y($net)
}
foreach net {ex_sel0 ex_sel1} {
    port_label $net m2 $pin_x($net) [expr {$y(top) - 0.1}]
}
port_label v_h m3 [expr {$edge - 0.3}] $y(v_h_port)

gds write build/layout/bias_gen.gds
quit -noprompt
