# The cells sit in four groups of two neighbours, a (even) and b (odd), and
# each group interleaves only its own matched devices. A full interleave of
# all eight would run every v_i over 250 um. Rows from the bottom are the
# reference sinks, the changeover switches, m1 between dummy rows, then in the
# nwell the cascodes and feedback, the output mirror with the lateral
# diffusors, and the input mirror between dummy rows. Pins drop on m2 into
# channels of m3, and the long lines of a cell run on m4.

drc off
units internal
file mkdir build/layout
load wta_core
source [file join [file dirname [info script]] primitives.tcl]

# geometry
set pitch 54.0
set width 243.0
set m1_length 4
proc group_x {k} {expr {13.5 + 54.0 * $k}}
proc sink_y {j} {expr {3.4 + (40 - $j) * 2.4}}
array set y {
    vref 0.8 t0 1.85 t1 98.8 cal 99.9 ncas 100.7 park 101.5 sw 104.4
    caln 107.4 c2a 108.2 c2b 109.0 c2c 109.8 t2 110.8
    m1d 112.8 m1 116.0 m1u 119.2 vc 117.275 t3 121.25
    va 122.4 vb 123.2 fb 124.0 vfb 124.8 pcas 125.6 zone 123.6
    ps1 128.4 n1 132.4 dif 133.0 ps2 135.5
    cmp 138.6 d2 139.4 iwin 140.2 n2 141.0 feed 144.0 vh 147.6 mpd 148.1
    mp0 152.4 mp1 153.2 mp2 154.0 mp3 154.8 mp4 155.6 mp5 156.4
    n3 155.7 mp 163.4 n4 170.4 mpu 177.4 n5 184.4 top 185.3
}

# Cell b is the mirror image of cell a, except m2, which sits beside b's own
# m1 drain so that v_i gets no longer.
proc draw_cell {k side} {
    global y
    set ::origin [group_x $k]
    set ::mirror [expr {$side eq "b"}]
    set c [expr {2 * $k + ($side eq "b")}]

    # reference sink, a serpentine with its gates on one m2 spine
    set cx 13.5
    for {set j 1} {$j <= 40} {incr j} {
        place r$c.$j nfet 1 20 $cx [sink_y $j]
        pin r$c.$j T
        if {$j > 1} {
            set side_d [expr {$j % 2 ? "L" : "R"}]
            set d [pin r$c.$j $side_d]
            m2v [lindex $d 0] [lindex $d 1] [lindex $last 1]
        }
        set side_s [expr {$j % 2 ? "R" : "L"}]
        if {$j < 40} {set last [pin r$c.$j $side_s]}
    }
    m1strap 0 [expr {[sink_y 40] - 0.16}] [expr {$cx - 10.1}] [expr {[sink_y 40] + 0.16}]
    set spine [lx $cx]
    m2v $spine $y(vref) [expr {[sink_y 1] + 0.82}]
    via2 $spine $y(vref)
    set sink [pin r$c.1 L]

    # changeover and input common gate
    place s2.$c nfet 0.42 0.5 3.75 [expr {$y(sw) + 1}]
    place s1.$c nfet 0.42 0.5 5.45 [expr {$y(sw) + 1}]
    place s3.$c nfet 0.42 0.5 5.45 [expr {$y(sw) - 1}]
    place n1.$c nfet 4 1 7.25 $y(sw)
    m1strap 4.03 [expr {$y(sw) + 0.84}] 5.17 [expr {$y(sw) + 1.16}]
    foreach dy {1 -1} {m1strap 5.73 [expr {$y(sw) + $dy - 0.16}] 6.72 [expr {$y(sw) + $dy + 0.16}]}
    set p [pin s2.$c L]
    m2v [lindex $sink 0] [lindex $sink 1] [lindex $p 1]
    set ::cal_pins [list [pin s2.$c B] [pin s3.$c B]]
    set ::caln_pin [pin s1.$c T]
    set ::ncas_pin [pin n1.$c B]
    set park [link $y(park) [pin s3.$c L]]
    stack $park $y(park)
    set g_sw [pin s1.$c L]
    set in [pin n1.$c R]
    stack {*}$in
    m4v [lindex $in 0] 0.1 [lindex $in 1]
    set ::in_label [list [lindex $in 0] 0.3]

    # m2
    if {$side eq "a"} {
        place m2.$c nfet 1 1 11.14 $y(sw)
    } else {
        set ::mirror 0
        place m2.$c nfet 1 1 29.36 $y(sw)
    }
    set p [pin m2.$c L]; m2v [lindex $p 0] [lindex $p 1] $y(vc); via1 [lindex $p 0] $y(vc)
    set p [pin m2.$c T]; m2v [lindex $p 0] [lindex $p 1] $y(m1); via1 [lindex $p 0] $y(m1)
    set drain [expr {$side eq "a" ? 6.75 + $::m1_length / 2.0 + 0.39 : 33.75 - $::m1_length / 2.0 - 0.39}]
    rect m1 [expr {[lindex $p 0] - 0.16}] [expr {$y(m1) - 0.16}] [expr {[lx $drain] + 0.16}] [expr {$y(m1) + 0.16}]
    set d2_sw [pin m2.$c R]
    set ::mirror [expr {$side eq "b"}]

    # feedback inverter
    place i1n.$c nfet 0.42 0.15 14.5 $y(sw)
    m1strap 13.875 $y(t1) 14.185 $y(sw)
    set fb_sw [pin i1n.$c R]
    set fbn_sw [pin i1n.$c T]

    # cascodes, feedback source and its switches
    place p3.$c pfet 4 1 8.0 $y(ps1)
    place p4.$c pfet 4 1 11.2 $y(ps1)
    place m7.$c pfet 0.42 0.5 13.2 [expr {$y(ps1) + 1}]
    place m8.$c pfet 0.42 0.5 13.2 [expr {$y(ps1) - 1}]
    place m6.$c pfet 4 8 18.5 $y(ps1)
    place i1p.$c pfet 0.84 0.15 23.7 $y(ps1)
    m1strap 11.73 [expr {$y(ps1) + 0.84}] 12.92 [expr {$y(ps1) + 1.16}]
    foreach dy {1 -1} {m1strap 13.48 [expr {$y(ps1) + $dy - 0.16}] 14.47 [expr {$y(ps1) + $dy + 0.16}]}
    m1strap 22.53 [expr {$y(ps1) - 0.16}] 23.595 [expr {$y(ps1) + 0.16}]
    m1strap 22.65 [expr {$y(ps1) - 0.16}] 23.05 $y(n1)
    set ::pcas_pins [list [pin p3.$c B] [pin p4.$c B]]
    set ::vfb_pin [pin m6.$c B]

    # p4 takes v_i on its outer side, so that m7 drains into dif through its
    # strap and no dif wire comes near v_i.
    set s1 [pin p3.$c L]; stack {*}$s1
    set dif [pin p4.$c R]; stack {*}$dif
    set g_ps [pin p3.$c R]; stack {*}$g_ps
    set vi_ps [pin p4.$c L]
    set p [pin m8.$c L]; m2v [lindex $p 0] $y(t3) [lindex $p 1]; via1 [lindex $p 0] $y(t3)
    net $y(fb) [list [pin m8.$c B] [pin i1p.$c R]] [list [lx 18.0]]

    # m1 fences between the p4 dif contact and the gate contacts of m7,
    # vss from m8's source below the strap and vdd from n1 above it
    m1strap 12.4 [expr {$y(ps1) - 0.84}] 12.7 [expr {$y(ps1) + 0.6}]
    m1strap 12.4 [expr {$y(ps1) + 1.38}] 12.7 $y(n1)

    # fb_n stays on m2 below the n1 rail, and its column stands between the
    # output mirror fingers, so that neither runs along a dif line.
    set gate [pin m7.$c T]
    set fbn [pin i1p.$c T]
    rect m2 [lindex $gate 0] [expr {[lindex $gate 1] - 0.1}] [lindex $fbn 0] [expr {[lindex $gate 1] + 0.1}]
    m2v [lindex $fbn 0] [lindex $fbn 1] [lindex $gate 1]
    set fbn_column [lx 22.5]
    stack $fbn_column [lindex $gate 1]

    # output mirror
    set xs {6.0 8.0 10.0 12.0 14.6}
    foreach name {m3 m4a m4b m4c m5} x $xs {place $name.$c pfet 4 1 $x $y(ps2)}
    m1strap 5.52 [expr {$y(ps2) + 2.16}] 15.08 [expr {$y(ps2) + 2.39}]
    m1strap 5.24 [expr {$y(ps2) + 1.9}] 5.62 [expr {$y(ps2) + 2.39}]
    foreach {x1 x2} {6.53 7.47 8.53 9.47 10.53 11.47} {
        m1strap $x1 [expr {$y(ps2) - 0.16}] $x2 [expr {$y(ps2) + 0.16}]
    }
    foreach {x1 x2} {6.74 7.26 10.74 11.26 15.22 15.55} {m1strap $x1 $y(n1) $x2 $y(ps2)}
    set cmp1 [list [lx 9.0] $y(ps2)]; via1 {*}$cmp1
    net $y(cmp) [list $cmp1 [pin m4c.$c R]] [list [lx 12.89]]
    set d2_gate [list [lx 12.0] [expr {$y(ps2) + 2.275}]]; via1 {*}$d2_gate
    net $y(d2) [list $d2_gate] [list [lx 17.0]]
    set ::iwin_pin [pin m5.$c L]

    # switch channel and the columns
    net $y(c2a) [list $g_sw] [list [lx 8.89]]
    net $y(c2a) [list $d2_sw] [list [lx 17.0]]
    net $y(c2b) [list $fb_sw] [list [lx 18.0]]
    net $y(c2c) [list $fbn_sw] [list $fbn_column]
    m4v [lx 4.81] $y(park) [expr {$side eq "a" ? $y(mp2) : $y(mp4)}]
    m4v [lx 8.89] $y(c2a) [expr {$side eq "a" ? $y(mp2) : $y(mp4)}]
    m4v [lx 17.0] $y(c2a) $y(d2)
    m4v [lx 18.0] $y(c2b) $y(fb)
    m4v $fbn_column $y(c2c) $y(top)
    m4v [lx 12.89] $y(cmp) $y(top)
    m4v [lindex $s1 0] $y(ps1) [expr {$side eq "a" ? $y(mp0) : $y(mp3)}]

    # dif climbs beside p4 to the diffusor row, then outside the output
    # mirror on to the mirror drains, away from cmp; a vdd column stands
    # between cmp and the mirror gate line
    m4v [lindex $dif 0] $y(ps1) $y(dif)
    via3 [lindex $dif 0] $y(dif)
    m4v [lx 3.0] $y(dif) [expr {$side eq "a" ? $y(mp1) : $y(mp5)}]
    via3 [lx 3.0] $y(dif)
    m4v [lx 10.31] [expr {$y(cmp) + 0.4}] $y(mp4)
    via1 [lx 10.31] $y(n2); stack [lx 10.31] $y(n2)

    set ::vi_ps $vi_ps
    set ::ports($c) [list $fbn_column [lx 12.89]]
    set ::mirror 0
    set ::origin 0.0
}

# The m1 fingers run a b b a in each group, with dummy rows above and below
# and one dummy at each end. v_c is the line that joins their gate contacts,
# fed by the tail at the centre, so it runs the array once, symmetric.
proc draw_m1_rows {} {
    global y
    for {set i 0} {$i < 18} {incr i} {
        set x [expr {6.75 + 13.5 * $i}]
        place m1d$i nfet 2 $::m1_length $x $y(m1d); ring m1d$i
        rect m1 [expr {$x - 1}] [expr {$y(t2) - 0.2}] [expr {$x + 1}] [expr {$y(m1d) - 1.16}]
        place m1u$i nfet 2 $::m1_length $x $y(m1u); ring m1u$i
        rect m1 [expr {$x - 1}] [expr {$y(m1u) + 1.16}] [expr {$x + 1}] [expr {$y(t3) + 0.2}]
        if {$i == 0 || $i == 17} {
            place m1e$i nfet 2 $::m1_length $x $y(m1); ring m1e$i
            rect m1 [expr {$x - 1}] [expr {$y(m1d) + 1.16}] [expr {$x + 1}] [expr {$y(m1) - 1.16}]
        }
    }
    for {set k 0} {$k < 4} {incr k} {
        foreach local {6.75 20.25 33.75 47.25} side {a b b a} drain {R R L L} n {1 2 3 4} {
            set c [expr {2 * $k + ($side eq "b")}]
            set source [expr {$drain eq "R" ? "L" : "R"}]
            place m1.$c.$n nfet 2 $::m1_length [expr {[group_x $k] + $local}] $y(m1)
            lappend ::vi_m1($c) [pin m1.$c.$n $drain]
            set s [pin m1.$c.$n $source]
            set below [pin m1d[expr {4 * $k + $n}] $source]
            m2v [lindex $s 0] [lindex $below 1] [lindex $s 1]
        }
    }
    rect m1 [expr {20.25 - $::m1_length / 2.0 + 0.02}] [expr {$y(vc) - 0.115}] [expr {222.75 + $::m1_length / 2.0 - 0.02}] [expr {$y(vc) + 0.115}]
}

# dif line of the mirror rows, on m2 under every fb_n and cmp column
proc dif_track {level points column} {
    set xs [link $level {*}$points]
    via3 $column $level
    lappend xs $column
    set from [tcl::mathfunc::min {*}$xs]
    set to [tcl::mathfunc::max {*}$xs]
    set hops {}
    foreach c [array names ::ports] {
        foreach x $::ports($c) half {1.5 0.7} {
            if {$x > $from && $x < $to} {lappend hops [list $x $half]}
        }
    }
    foreach hop [lsort -real -index 0 $hops] {
        lassign $hop x half
        track $level [list $from [expr {$x - $half}]]
        via2 [expr {$x - $half}] $level
        via2 [expr {$x + $half}] $level
        rect m2 [expr {$x - $half}] [expr {$level - 0.1}] [expr {$x + $half}] [expr {$level + 0.1}]
        set from [expr {$x + $half}]
    }
    track $level [list $from $to]
}

# The mirror pairs run a1 a2 b1 b2 b2 b1 a2 a1 in each group, between the
# park diodes xp5 of the two cells, with dummy rows above and below.
proc draw_mirror_rows {} {
    global y
    for {set m 0} {$m < 50} {incr m} {
        set x [expr {11.25 + 4.5 * $m}]
        foreach row {mpd mpu} rail_low {n2 n4} rail_high {n3 n5} {
            place $row$m pfet 3 12 $x $y($row) 1; ring $row$m
            rect m1 [expr {$x - 1}] [expr {$y($rail_low) - 0.2}] [expr {$x + 1}] [expr {$y($row) - 6.03}]
            rect m1 [expr {$x - 1}] [expr {$y($row) + 6.03}] [expr {$x + 1}] [expr {$y($rail_high) + 0.2}]
        }
    }
    foreach m {0 49} {
        set x [expr {11.25 + 4.5 * $m}]
        place mpe$m pfet 3 12 $x $y(mp) 1; ring mpe$m
        rect m1 [expr {$x - 1}] [expr {$y(n3) - 0.2}] [expr {$x + 1}] [expr {$y(mp) - 6.03}]
        rect m1 [expr {$x - 1}] [expr {$y(mp) + 6.03}] [expr {$x + 1}] [expr {$y(n4) + 0.2}]
    }
    set owners {a5 a5 a1 a2 b1 b2 b2 b1 a2 a1 b5 b5}
    for {set k 0} {$k < 4} {incr k} {
        set x0 [group_x $k]
        set drains [dict create]
        for {set i 0} {$i < 12} {incr i} {
            set owner [lindex $owners $i]
            set x [expr {$x0 + 2.25 + 4.5 * $i}]
            set name mp.$k.$i
            place $name pfet 3 12 $x $y(mp) 1
            rect m1 [expr {$x - 1.2}] [expr {$y(mp) + 6.03}] [expr {$x + 1.2}] [expr {$y(n4) + 0.2}]
            dict lappend drains $owner [pin $name L]
            if {[string index $owner 1] eq "5"} {
                set sx [expr {$i % 2 ? 1 : -1}]
                rect m1 [expr {$x + $sx * 1.3}] [expr {$y(mp) - 6.26}] [expr {$x + $sx * 1.89}] [expr {$y(mp) - 5.9}]
            }
        }
        # gate runs
        foreach {first last} {0 1 2 3 4 7 8 9 10 11} {
            rect m1 [expr {$x0 + 2.25 + 4.5 * $first - 1.89}] [expr {$y(mp) - 0.15}] \
                [expr {$x0 + 2.25 + 4.5 * $last + 1.89}] [expr {$y(mp) + 0.15}]
        }
        set ga1 [pin mp.$k.2 T]
        set ga2 [pin mp.$k.9 B]
        set gb [pin mp.$k.7 B]
        net $y(mp0) [dict get $drains a1] [list [expr {$x0 + 7.11}]]
        dif_track $y(mp1) [dict get $drains a2] [expr {$x0 + 3.0}]
        net $y(mp2) [list $ga1 $ga2] [list [expr {$x0 + 8.89}]]
        net $y(mp2) [dict get $drains a5] [list [expr {$x0 + 4.81}]]
        net $y(mp3) [dict get $drains b1] [list [expr {$x0 + 54 - 7.11}]]
        dif_track $y(mp5) [dict get $drains b2] [expr {$x0 + 54 - 3.0}]
        net $y(mp4) [dict get $drains b5] [list [expr {$x0 + 54 - 4.81}]]
        net $y(mp4) [list $gb] [list [expr {$x0 + 54 - 8.89}]]
    }
}

# tail and mode inverters, in the gaps between groups
proc draw_core_devices {} {
    global y
    set x1 [group_x 1]; set x2 [group_x 2]

    # cal inverter
    place ci_n nfet 0.42 0.15 $x1 $y(zone)
    place ci_p pfet 0.84 0.15 $x1 $y(ps1)
    rect m1 [expr {$x1 - 0.625}] $y(t3) [expr {$x1 - 0.315}] $y(zone)
    rect m1 [expr {$x1 - 0.625}] $y(ps1) [expr {$x1 - 0.315}] $y(n1)
    set top [pin ci_p B]
    pin ci_n B; pin ci_n T
    m2v $x1 $y(cal) [lindex $top 1]
    via2 $x1 $y(cal)
    set out [pin ci_p R]; pin ci_n R
    m2v [lindex $out 0] $y(caln) [lindex $out 1]
    via2 [lindex $out 0] $y(caln)

    # tail and wta_rst inverter
    place xt2 nfet 2 8 [expr {$x2 - 5.8}] $y(zone)
    place xt1 nfet 0.42 0.5 [expr {$x2 - 0.64}] $y(zone)
    rect m1 [expr {$x2 - 5.8 - 4.55}] $y(t3) [expr {$x2 - 5.8 - 4.24}] $y(zone)
    rect m1 [expr {$x2 - 5.8 + 4.03}] [expr {$y(zone) - 0.16}] [expr {$x2 - 0.92}] [expr {$y(zone) + 0.16}]
    set p [pin xt1 R]
    m2v $x2 $y(vc) [lindex $p 1]; via1 $x2 $y(vc)
    set ::vtail [pin xt2 T]
    place ri_n nfet 0.42 0.15 [expr {$x2 + 3.0}] $y(zone)
    place ri_p pfet 0.84 0.15 [expr {$x2 + 3.0}] $y(ps1)
    rect m1 [expr {$x2 + 2.375}] $y(t3) [expr {$x2 + 2.685}] $y(zone)
    rect m1 [expr {$x2 + 2.375}] $y(ps1) [expr {$x2 + 2.685}] $y(n1)
    set top [pin ri_p B]; set bottom [pin ri_n T]
    m2v [lindex $top 0] [lindex $bottom 1] [lindex $top 1]
    set ::wta_rst $top
    set out [pin ri_p R]; set low [pin ri_n R]
    m2v [lindex $out 0] $y(va) [lindex $out 1]
    net $y(va) [list [pin xt1 B] [list [lindex $out 0] $y(va)]]
}

# Diffusor i sits halfway between the output cascodes of cells i - 1 and i,
# at a group's edge or centre in the output mirror row. The dif lines run
# below the row's devices over a vdd floor on m2, which keeps them 0.14 fF
# from cmp (0.9 fF without), and v_h runs over the mirror's lower dummy row,
# clear of the digital lines. Both fb_n columns of a group cross the dif row
# beside its centre diffusor, where the dif lines drop to m2 under a vdd
# plate on m3 (0.10 fF to fb_n).
proc draw_lateral {} {
    global y width
    for {set i 0} {$i < 9} {incr i} {
        place xx$i pfet 4 1 [expr {13.5 + 27.0 * $i}] $y(ps2)
        lappend gates [pin xx$i T]
        foreach side {L R} {
            set p [pin xx$i $side]
            m2v {*}$p $y(dif)
            set end($i$side) [lindex $p 0]
        }
    }
    link $y(vh) {*}$gates
    track $y(vh) [list 1.5 [expr {$width - 1.5}]]

    # vdd plates over the centre diffusors
    for {set k 0} {$k < 4} {incr k} {
        set first [lindex $::ports([expr {2 * $k}]) 0]
        set second [lindex $::ports([expr {2 * $k + 1}]) 0]
        rect m3 [expr {$first - 1.61}] [expr {$y(dif) - 1.0}] [expr {$second + 1.61}] [expr {$y(dif) + 3.6}]
    }

    # dif lines, with the m2 part from the hop under the plate to the centre
    # diffusor, and an m2 strip on the n1 rail beneath that screens it from
    # the fb_n line at m7
    for {set c 0} {$c < 8} {incr c} {
        set column [lindex $::ports($c) 0]
        if {$c % 2} {
            set near $end(${c}R); set far $end([expr {$c + 1}]L); set s 1
        } else {
            set near $end([expr {$c + 1}]L); set far $end(${c}R); set s -1
        }
        set hop [expr {$column + 2.2 * $s}]
        via2 $far $y(dif)
        via2 $hop $y(dif)
        track $y(dif) [list $far $hop]
        net_label dif$c m3 [expr {($far + $hop) / 2.0}] $y(dif)
        set lo [expr {min($far, $hop) + 0.7}]; set hi [expr {max($far, $hop) - 0.7}]
        rect m2 $lo [expr {$y(n1) - 0.1}] $hi [expr {$y(ps2) - 0.4}]
        foreach x [list [expr {$lo + 0.3}] [expr {$hi - 0.3}]] {
            m2v $x $y(n1) $y(dif); via1 $x $y(n1)
        }
        rect m2 $hop [expr {$y(dif) - 0.1}] $near [expr {$y(dif) + 0.1}]
        set tie [expr {$column + 1.2 * $s}]
        via2 $tie [expr {$y(dif) - 0.8}]
        m2v $tie $y(n1) [expr {$y(dif) - 0.8}]
        via1 $tie $y(n1)
        rect m2 $hop [expr {$y(n1) - 0.1}] $near [expr {$y(n1) + 0.1}]
    }
    via2 $end(0L) $y(dif)
    via2 $end(8R) $y(dif)
    draw_ghost ghost_l 0.0 0 $end(0L)
    draw_ghost ghost_r [expr {$width - $::pitch}] 1 $end(8R)
}

# ghost node at the left end, mirrored for the right
proc draw_ghost {node origin mirror end} {
    global y
    set ::origin $origin
    set ::mirror $mirror
    place $node.cas1 pfet 4 1 11.5 $y(ps2)
    place $node.cas2 pfet 4 1 9.5 $y(ps2)
    place $node.feed pfet 3 6 5.0 $y(ps2)
    lappend ::pcas_all [pin $node.cas1 B] [pin $node.cas2 B]

    # shared cascode drain, down to the tie below the nwell
    m1strap 10.03 [expr {$y(ps2) - 0.16}] 10.97 [expr {$y(ps2) + 0.16}]
    via1 [lx 10.5] $y(ps2)
    m2v [lx 10.5] $y(t3) $y(ps2)
    via1 [lx 10.5] $y(t3)

    # ghost node, from the end diffusor over the cascodes to the feed
    m1strap 12.03 [expr {$y(ps2) - 0.16}] 12.45 [expr {$y(ps2) + 0.16}]
    m1strap 8.03 [expr {$y(ps2) - 0.16}] 8.45 [expr {$y(ps2) + 0.16}]
    set p [pin $node.cas2 L]
    link $y(dif) $p
    track $y(dif) [list [lindex $p 0] $end]
    net_label $node m3 [expr {([lindex $p 0] + $end) / 2.0}] $y(dif)

    # feed from the second cell's mirror gate, source on the edge tie
    m1strap 0.75 [expr {$y(ps2) - 0.5}] 1.97 [expr {$y(ps2) + 0.5}]
    lassign [pin $node.feed T] x gate
    stack $x $gate
    m4v $x $gate $y(feed)
    net $y(feed) {} [list $x [lx [expr {[group_x 0] + $::pitch - 8.89}]]]
    set ::origin 0.0
    set ::mirror 0
}

# ties
proc draw_ties {} {
    global y width
    foreach r {t0 t1 t2 t3} {hrail p $y($r) 0.5 [expr {$width - 0.5}]}
    foreach r {n1 n2 n3 n4 n5} {hrail n $y($r) 0.5 [expr {$width - 0.5}]}
    foreach x {0.75 242.25} {
        tap p [expr {$x - 0.25}] $y(t0) [expr {$x + 0.25}] $y(t3) 0.5
        tap n [expr {$x - 0.25}] $y(n1) [expr {$x + 0.25}] $y(n5) 0.5
    }
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {13.5 + 27.0 * $k}]
        tap p [expr {$x - 0.25}] $y(t0) [expr {$x + 0.25}] $y(t1) 0.5
    }
    rect nwell 0 [expr {$y(pcas)}] $width $y(top)
}

# draw
draw_ties
for {set k 0} {$k < 4} {incr k} {
    foreach side {a b} {
        draw_cell $k $side
        set c [expr {2 * $k + ($side eq "b")}]
        lappend cal_all {*}$cal_pins
        lappend caln_all $caln_pin
        lappend ncas_all $ncas_pin
        lappend pcas_all {*}$pcas_pins
        lappend vfb_all $vfb_pin
        lappend iwin_all $iwin_pin
        set vi_pin($c) $vi_ps
        set in_at($c) $in_label
    }
}
draw_m1_rows
draw_mirror_rows
draw_core_devices
draw_lateral

# v_i, with its port for the trim dac on the damping capacitor's top plate
for {set c 0} {$c < 8} {incr c} {
    set k [expr {$c / 2}]
    set b [expr {$c % 2}]
    set level [expr {$b ? $y(vb) : $y(va)}]
    set x [expr {[group_x $k] + ($b ? 40.5 : 13.5)}]
    cap [expr {$x + 0.73}] $y(vc)
    set via [expr {$x + 1.17}]
    via1 $via $y(vc); via2 $via $y(vc)
    rect m4 [expr {$x - 0.3}] $y(vc) [expr {$x + 0.3}] $level
    net $level [concat $vi_m1($c) [list $vi_pin($c)]] [list $x]
    set vi_label($c) [list $x [expr {$y(vc) + 2.0}]]
}

# bias and mode lines
set left 1.5; set right [expr {$width - 1.5}]
foreach {name points} [list cal $cal_all caln $caln_all ncas $ncas_all pcas $pcas_all vfb $vfb_all iwin $iwin_all] {
    link $y($name) {*}$points
    track $y($name) [list $left $right]
}
track $y(vref) [list $left $right]

# ports, in subcircuit order
port_label vdd m1 2.0 $y(n1)
port_label vss m1 2.0 $y(t1)
for {set c 0} {$c < 8} {incr c} {port_label in$c m4 {*}$in_at($c)}
for {set c 0} {$c < 8} {incr c} {port_label v_i$c m4 {*}$vi_label($c)}
for {set c 0} {$c < 8} {incr c} {port_label cmp$c m4 [lindex $ports($c) 1] [expr {$y(top) - 0.3}]}
for {set c 0} {$c < 8} {incr c} {port_label fb_n$c m4 [lindex $ports($c) 0] [expr {$y(top) - 0.3}]}
port_label iwin m3 2.0 $y(iwin)
port_label v_fb m3 2.0 $y(vfb)
port_label v_pcas m3 2.0 $y(pcas)
port_label v_ncas m3 2.0 $y(ncas)
port_label v_tail m2 {*}$vtail
port_label v_ref m3 2.0 $y(vref)
port_label cal m3 2.0 $y(cal)
port_label wta_rst m2 {*}$wta_rst
port_label v_h m3 2.0 $y(vh)

gds write build/layout/wta_core.gds
quit -noprompt
