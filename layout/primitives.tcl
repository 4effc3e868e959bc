# shapes, in um
proc g {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {expr {round($v * 200.0)}}]
    paint $layer
}
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc via1 {x y} {square m1 $x $y 0.16; square m2 $x $y 0.16; square via1 $x $y 0.13}
proc via2 {x y} {square m2 $x $y 0.19; square m3 $x $y 0.19; square via2 $x $y 0.14}
proc via3 {x y} {square m3 $x $y 0.19; square m4 $x $y 0.19; square via3 $x $y 0.16}
proc stack {x y} {via2 $x $y; via3 $x $y; square m3 $x $y 0.25}
proc m2v {x y1 y2} {
    # a short drop is as wide as its pads, which leaves no notch between them
    set half [expr {abs($y2 - $y1) < 0.9 ? 0.19 : 0.1}]
    rect m2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}
proc m4v {x y1 y2} {rect m4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2}

# tap strip with its metal1 rail
proc tap {kind x1 y1 x2 y2 {inset 0.2}} {
    set horizontal [expr {$x2 - $x1 > $y2 - $y1}]
    rect [expr {$kind eq "p" ? "psd" : "nsd"}] $x1 $y1 $x2 $y2
    if {$horizontal} {
        set c [expr {($y1 + $y2) / 2.0}]
        rect li [expr {$x1 + 0.1}] [expr {$c - 0.17}] [expr {$x2 - 0.1}] [expr {$c + 0.17}]
        set cut [list [expr {$x1 + $inset}] [expr {$c - 0.085}] [expr {$x2 - $inset}] [expr {$c + 0.085}]]
        rect m1 $x1 [expr {$c - 0.2}] $x2 [expr {$c + 0.2}]
    } else {
        set c [expr {($x1 + $x2) / 2.0}]
        rect li [expr {$c - 0.17}] [expr {$y1 + 0.1}] [expr {$c + 0.17}] [expr {$y2 - 0.1}]
        set cut [list [expr {$c - 0.085}] [expr {$y1 + $inset}] [expr {$c + 0.085}] [expr {$y2 - $inset}]]
        rect m1 [expr {$c - 0.2}] $y1 [expr {$c + 0.2}] $y2
    }
    rect [expr {$kind eq "p" ? "psc" : "nsc"}] {*}$cut
    rect mcon {*}$cut
}
proc hrail {kind yc x1 x2} {tap $kind $x1 [expr {$yc - 0.25}] $x2 [expr {$yc + 0.25}] 1.2}

# devices, one generator cell for each size, placed in a frame that a
# script can shift (origin) and mirror about its pitch
set mirror 0
set origin 0.0
proc lx {x} {
    if {$::mirror} {return [expr {$::origin + $::pitch - $x}]}
    return [expr {$::origin + $x}]
}
proc place {name type w l x yc {rotate 0}} {
    set key "$type $w $l"
    if {![info exists ::generated($key)]} {
        set ::generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
            w $w l $l nf 1 guard 0]
    }
    set xc [lx $x]
    set at [list child 0 0 parent [g $xc]um [g $yc]um]
    if {$rotate} {getcell $::generated($key) 90 {*}$at} else {getcell $::generated($key) {*}$at}
    set ::dev($name) [list $xc $yc $w $l $rotate]

    # a short gate's contact alone is under the metal1 minimum area
    if {$l < 0.3} {
        foreach s {-1 1} {
            rect m1 [expr {$xc - 0.16}] [expr {$yc + $s * ($w / 2.0 + 0.16)}] \
                [expr {$xc + 0.16}] [expr {$yc + $s * ($w / 2.0 + 0.48)}]
        }
    }
}
proc cap {x yc {w 1.5} {l 1.5}} {
    set key "mim $w $l"
    if {![info exists ::generated($key)]} {
        set ::generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    }
    getcell $::generated($key) child 0 0 parent [g $x]um [g $yc]um
}

# Pins: L and R are the diffusion ends (bottom and top when rotated), T and B
# the gate contacts (left and right when rotated). A pin gets a metal1 pad
# pushed outward, clear of the gate contact, and a via1; it returns {x y}.
proc pin {name side} {
    lassign $::dev($name) xc yc w l rotate
    if {$::mirror && $side in {L R}} {set side [expr {$side eq "L" ? "R" : "L"}]}
    set s [expr {$side in {L T} ? -1 : 1}]
    if {$side in {L R}} {
        set near [expr {$l / 2.0 + 0.03}]; set far [expr {$l / 2.0 + 0.55}]; set at [expr {$l / 2.0 + 0.39}]
        set along 1
    } else {
        set near [expr {$w / 2.0 + 0.16}]; set far [expr {$w / 2.0 + 0.48}]; set at [expr {$w / 2.0 + 0.32}]
        set along 0
        if {!$rotate} {set s [expr {-$s}]}
    }
    if {$along != $rotate} {
        rect m1 [expr {$xc + $s * $near}] [expr {$yc - 0.16}] [expr {$xc + $s * $far}] [expr {$yc + 0.16}]
        set p [list [expr {$xc + $s * $at}] $yc]
    } else {
        rect m1 [expr {$xc - 0.16}] [expr {$yc + $s * $near}] [expr {$xc + 0.16}] [expr {$yc + $s * $far}]
        set p [list $xc [expr {$yc + $s * $at}]]
    }
    via1 {*}$p
    return $p
}

# dummy with all its terminals on one metal1 ring
proc ring {name} {
    lassign $::dev($name) xc yc w l rotate
    set a [expr {$l / 2.0}]; set b [expr {$w / 2.0}]
    foreach sx {-1 1} {
        foreach sy {-1 1} {
            set x1 [expr {$sx * ($a - 0.1)}]; set x2 [expr {$sx * ($a + 0.26)}]
            set y1 [expr {$sy * ($b - 0.1)}]; set y2 [expr {$sy * ($b + 0.39)}]
            if {$rotate} {
                rect m1 [expr {$xc + $y1}] [expr {$yc + $x1}] [expr {$xc + $y2}] [expr {$yc + $x2}]
            } else {
                rect m1 [expr {$xc + $x1}] [expr {$yc + $y1}] [expr {$xc + $x2}] [expr {$yc + $y2}]
            }
        }
    }
}

# routing
proc link {level args} {
    set xs {}
    foreach p $args {
        lassign $p x yp
        if {$yp != $level} {m2v $x $yp $level}
        via2 $x $level
        lappend xs $x
    }
    return $xs
}
proc track {level xs} {
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$level - 0.19}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$level + 0.19}]
}
proc net {level points {columns {}}} {
    set xs [link $level {*}$points]
    foreach x $columns {via3 $x $level; lappend xs $x}
    track $level $xs
}
proc m1strap {x1 y1 x2 y2} {rect m1 [lx $x1] $y1 [lx $x2] $y2}

# labelled port
proc port_label {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# labelled inner net, kept by the extraction under its schematic name
proc net_label {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}
