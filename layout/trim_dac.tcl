# The fifteen units stand in one row with a dummy at each end, their bits
# interleaved about the centre. The steering switches and bit inverters sit
# in four columns below the row's left end, so that v_i is one short metal1
# bar over the v_i switches. The units' drains drop on m2 to one m3 track a
# bit, which runs left to its column.

drc off
units internal
file mkdir build/layout
load trim_dac
source [file join [file dirname [info script]] primitives.tcl]

# geometry
set order {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}
set unit_pitch 3.5
set unit_length 20
set row_y 24.0
set top_rail 35.2
set tap_y 13.0
set width 60.5
proc unit_x {i} {expr {2.0 + $::unit_pitch * $i}}
proc column_x {k} {expr {1.5 + 2.2 * $k}}
proc track_y {k} {expr {10.0 + 0.8 * $k}}
array set y {
    vss 0.5 inv_n 2.0 inv_out 2.75 inv_p 3.5 vdd 5.0 well_low 2.75 well_high 5.6
    off 6.8 d 7.6 on 8.4 v_i 9.0
}

# ties
hrail p $y(vss) 0.25 [expr {$width - 0.25}]
hrail p $top_rail 0.25 [expr {$width - 0.25}]
hrail p $tap_y 0.25 [expr {$width - 0.25}]
tap p [expr {$width - 0.75}] 0.25 [expr {$width - 0.25}] [expr {$top_rail + 0.25}] 0.5
hrail n $y(vdd) 0.5 [expr {[column_x 3] + 1.0}]
rect nwell 0.3 $y(well_low) [expr {[column_x 3] + 1.2}] $y(well_high)

# unit row
set source_low [expr {$row_y + $unit_length / 2.0 + 0.03}]
for {set i 0} {$i < 17} {incr i} {
    set x [unit_x $i]
    rect m1 [expr {$x - 1}] $source_low [expr {$x + 1}] [expr {$top_rail + 0.2}]
    if {$i == 0 || $i == 16} {
        place dummy$i nfet 2 $unit_length $x $row_y 1
        ring dummy$i
        continue
    }
    set bit [lindex $order [expr {$i - 1}]]
    set name u$bit.[llength [array names drains $bit.*]]
    place $name nfet 2 $unit_length $x $row_y 1
    set drains($bit.$i) [pin $name L]
}
rect m1 [expr {[unit_x 1] - 1.39}] [expr {$row_y - 0.15}] [expr {[unit_x 15] + 1.39}] [expr {$row_y + 0.15}]

# switch columns, bottom to top: inverter, off switch to vdd, on switch to v_i
for {set k 0} {$k < 4} {incr k} {
    set x [column_x $k]
    place inv_n$k nfet 0.42 0.15 $x $y(inv_n) 1
    place inv_p$k pfet 0.84 0.15 $x $y(inv_p) 1
    place off$k nfet 0.42 0.5 $x $y(off) 1
    place on$k nfet 0.42 0.5 $x $y(on) 1

    # inverter
    rect m1 [expr {$x - 0.21}] [expr {$y(vss) + 0.2}] [expr {$x + 0.21}] [expr {$y(inv_n) - 0.2}]
    rect m1 [expr {$x - 0.21}] [expr {$y(inv_p) + 0.2}] [expr {$x + 0.21}] [expr {$y(vdd) - 0.1}]
    rect m1 [expr {$x - 0.21}] [expr {$y(inv_n) + 0.2}] [expr {$x + 0.21}] [expr {$y(inv_p) - 0.2}]
    rect m1 [expr {$x - 0.21}] [expr {$y(inv_out) - 0.16}] [expr {$x + 0.69}] [expr {$y(inv_out) + 0.16}]
    via1 [expr {$x + 0.53}] $y(inv_out)
    rect m1 [expr {$x - 0.855}] [expr {$y(inv_n) - 0.145}] [expr {$x - 0.37}] [expr {$y(inv_n) + 0.145}]
    rect m1 [expr {$x - 0.855}] [expr {$y(inv_n) - 0.145}] [expr {$x - 0.625}] [expr {$y(inv_p) + 0.145}]
    via1 [expr {$x - 0.74}] $y(inv_out)

    # The free gate contacts of the short devices are under the metal1
    # minimum area, so each is lengthened away from the output.
    rect m1 [expr {$x + 0.37}] [expr {$y(inv_n) - 0.3}] [expr {$x + 0.6}] [expr {$y(inv_n) + 0.145}]
    rect m1 [expr {$x + 0.625}] [expr {$y(inv_p) - 0.145}] [expr {$x + 0.855}] [expr {$y(inv_p) + 0.3}]

    # switches and their gates
    rect m1 [expr {$x - 0.21}] [expr {$y(vdd) + 0.1}] [expr {$x + 0.21}] [expr {$y(off) - 0.4}]
    rect m1 [expr {$x - 0.21}] [expr {$y(off) + 0.3}] [expr {$x + 0.21}] [expr {$y(on) - 0.3}]
    set off_gate [pin off$k B]
    m2v [expr {$x + 0.53}] $y(inv_out) [lindex $off_gate 1]
    rect m1 [expr {$x - 0.9}] [expr {$y(on) - 0.16}] [expr {$x - 0.37}] [expr {$y(on) + 0.16}]
    via1 [expr {$x - 0.74}] $y(on)
    m2v [expr {$x - 0.74}] 0.1 $y(on)
    set bit_pin($k) [list [expr {$x - 0.74}] 0.2]

    # drop from the bit's track
    via1 $x $y(d)
    set points [list [list $x $y(d)]]
    foreach key [array names drains $k.*] {lappend points $drains($key)}
    net [track_y $k] $points
}
rect m1 [expr {[column_x 0] - 0.3}] [expr {$y(v_i) - 0.2}] [expr {[column_x 3] + 0.3}] [expr {$y(v_i) + 0.2}]

# ports, in subcircuit order
port_label vdd m1 0.8 $y(vdd)
port_label vss m1 [expr {$width - 2.0}] $y(vss)
port_label v_i m1 [expr {[column_x 0] - 0.1}] $y(v_i)
port_label v_dac m1 [unit_x 8] $row_y
for {set k 0} {$k < 4} {incr k} {port_label b$k m2 {*}$bit_pin($k)}

gds write build/layout/trim_dac.gds
quit -noprompt
