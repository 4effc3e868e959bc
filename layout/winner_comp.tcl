# The threshold units run in one row along the bottom, between the
# integrating capacitor on the cmp side and the gates on the flag side. Pins
# drop on m2 into m3 channels below the row (cmp, n_low) and between the
# nmos and pmos rows of the gates.

drc off
units internal
file mkdir build/layout
load winner_comp
source [file join [file dirname [info script]] primitives.tcl]

# geometry
set width 67.5
set height 10.9
set row 4.0
set prow 8.4
set unit_pitch 3.4
proc unit_x {i} {expr {6.6 + $::unit_pitch * $i}}
array set y {
    vss 0.5 n_low 1.6 cmp 2.4 thr 5.6 mim 5.5
    c1 5.2 c2 6.0 c3 6.8 well 6.0 vdd 10.4
}
array set col {
    inv0 51.0 low 53.0 inv1 57.0 drive 61.5 hyst 63.5 flag 65.5
}

# metal1 from a diffusion end to a rail, clear of the gate contact
proc rail_strap {name side rail} {
    lassign $::dev($name) xc yc w l
    set inner [expr {max($l / 2.0, 0.16) + 0.155}]
    set s [expr {$side eq "L" ? -1 : 1}]
    rect m1 [expr {$xc + $s * $inner}] $yc [expr {$xc + $s * ($inner + 0.31)}] $rail
}

# ties
hrail p $y(vss) 0.2 [expr {$width - 0.2}]
hrail n $y(vdd) 49.5 [expr {$width - 0.2}]
rect nwell 49.3 $y(well) $width $height

# threshold row
# Three always-on and seven switched units are both odd in number, so equal
# centroids need the middle slot empty: it holds a third dummy.
set always {2 7 9}
set dummies {0 6 12}
set drains {}; set lows {}; set gates {}
set a 0; set b 0
for {set i 0} {$i <= 12} {incr i} {
    set x [unit_x $i]
    if {$i in $dummies} {
        place d$i nfet 1 2 $x $row; ring d$i
        rect m1 [expr {$x - 0.5}] $y(vss) [expr {$x + 0.5}] [expr {$row - 0.7}]
        continue
    }
    if {$i in $always} {
        set name n1_$a; incr a
        place $name nfet 1 2 $x $row
        rail_strap $name R $y(vss)
    } else {
        set name n2_$b; incr b
        place $name nfet 1 2 $x $row
        lappend lows [pin $name R]
    }
    lappend drains [pin $name L]
    lappend gates [pin $name T]
}
net $y(thr) $gates

# integrating capacitor, cmp on the top plate and vss on the bottom plate
set mim_x 2.6
cap $mim_x $y(mim) 2.8 2.8
set plate [expr {$mim_x - 0.7}]
m4v $plate $y(cmp) $y(mim)
set bottom [expr {$mim_x + 1.3}]
via2 $bottom $y(mim)
m2v $bottom $y(vss) $y(mim)
via1 $bottom $y(vss)

# thr_low inverter and the switch of the seven units
place i0n nfet 0.42 0.15 $col(inv0) $row
place i0p pfet 0.84 0.15 $col(inv0) $prow
place n3 nfet 0.42 0.5 $col(low) $row
rail_strap i0n L $y(vss); rail_strap i0p L $y(vdd); rail_strap n3 L $y(vss)
set thr_low_in [pin i0n T]
m2v $col(inv0) [lindex $thr_low_in 1] [lindex [pin i0p B] 1]
set thr_low_top [pin i0p T]
m2v $col(inv0) [lindex $thr_low_top 1] $height
set thr_low_n [pin i0n R]
m2v [lindex $thr_low_n 0] $row [lindex [pin i0p R] 1]
net $y(c1) [list $thr_low_n [pin n3 T]]
lappend lows [pin n3 R]
net $y(n_low) $lows

# first inverter, on cmp
place i1n nfet 0.42 4 $col(inv1) $row
place i1p pfet 0.42 4 $col(inv1) $prow
rail_strap i1n L $y(vss); rail_strap i1p L $y(vdd)
m2v $col(inv1) [lindex [pin i1n T] 1] [lindex [pin i1p B] 1]
lappend drains [pin i1n B]
net $y(cmp) $drains [list $plate]
track $y(cmp) [list 0.3 $plate]
set x1 [pin i1n R]
m2v [lindex $x1 0] $row [lindex [pin i1p R] 1]

# flag driver
place i2n nfet 0.42 0.15 $col(drive) $row
place i2p pfet 0.84 0.15 $col(drive) $prow
rail_strap i2n L $y(vss); rail_strap i2p L $y(vdd)
set x1_in [pin i2n T]
m2v $col(drive) [lindex $x1_in 1] [lindex [pin i2p B] 1]
net $y(c2) [list $x1 $x1_in]
set flag [pin i2n R]
m2v [lindex $flag 0] $row [lindex [pin i2p R] 1]

# nand of flag and hyst_en
place g2n nfet 0.42 0.15 $col(hyst) $row
place g2p pfet 0.42 0.15 $col(hyst) $prow
place g1n nfet 0.42 0.15 $col(flag) $row
place g1p pfet 0.42 0.15 $col(flag) $prow
rail_strap g2n L $y(vss); rail_strap g2p L $y(vdd); rail_strap g1p L $y(vdd)
rect m1 [expr {$col(hyst) + 0.105}] [expr {$row - 0.16}] [expr {$col(flag) - 0.105}] [expr {$row + 0.16}]
m2v $col(hyst) [lindex [pin g2n T] 1] [lindex [pin g2p B] 1]
set hyst_top [pin g2p T]
m2v $col(hyst) [lindex $hyst_top 1] $height
set flag_in [pin g1n T]
m2v $col(flag) [lindex $flag_in 1] [lindex [pin g1p B] 1]
net $y(c3) [list $flag $flag_in]
track $y(c3) [list $col(flag) [expr {$width - 0.3}]]
set fb_n [pin g1n R]
m2v [lindex $fb_n 0] $row [lindex [pin g1p R] 1]
net $y(c1) [list [pin g2p R] $fb_n]
track $y(c1) [list [lindex $fb_n 0] [expr {$width - 0.3}]]

# ports, in subcircuit order
port_label vdd m1 [expr {$width - 1.0}] $y(vdd)
port_label vss m1 [expr {$width - 1.0}] $y(vss)
port_label cmp m3 0.5 $y(cmp)
port_label v_thr m3 [unit_x 1] $y(thr)
port_label thr_low m2 $col(inv0) [expr {$height - 0.3}]
port_label hyst_en m2 $col(hyst) [expr {$height - 0.3}]
port_label flag m3 [expr {$width - 0.5}] $y(c3)
port_label fb_n m3 [expr {$width - 0.5}] $y(c1)

gds write build/layout/winner_comp.gds
quit -noprompt
