source [file join $root model cal_run.tcl]

namespace eval model_test {
    variable cases [file join $::root tests cases model]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] jerwin_model_[pid]]
}

# one settled network and its spread, as a dict
proc model_test::spread {levels strength {params line}} {
    variable cases
    variable scratch

    set sources [list [file join $::root model jerwin_model.sv] [file join $cases spread_tb.sv]]
    set image [cal::image [file join $scratch spread.vvp] $sources spread]
    set files [join [lmap name $params {file join $cases $name.params}] ,]
    if {[catch {exec [cal::tool vvp] -n $image +params=$files +levels=[join $levels ,] +ex_sel=$strength 2>@1} output]} {
        error "spread: vvp failed: $output"
    }

    set result [dict create mirror {} reached {} feedback {} flag {}]
    foreach line [split $output \n] {
        if {[regexp {^(lambda|fb_na) = (\S+)$} $line -> key value]} {
            dict set result $key $value
        } elseif {[regexp {^cell [0-7] mirror (\S+) reached (\S+) feedback (\S+) flag ([01])$} $line -> mirror reached feedback flag]} {
            foreach key {mirror reached feedback flag} {
                dict lappend result $key [set $key]
            }
        }
    }
    if {![dict exists $result lambda] || [llength [dict get $result mirror]] != 8} {
        error "spread: unparsable output: $output"
    }
    return $result
}

# the ten-node line by dense elimination: ghost, cells 0 to 7, ghost
proc model_test::line {lambda feeds} {
    set size 10
    set rows {}
    for {set j 0} {$j < $size} {incr j} {
        set ghost [expr {$j == 0 || $j == $size - 1}]
        set row [lrepeat $size 0.0]
        lset row $j [expr {($ghost ? 2.0 : 1.0) + $lambda * ($ghost ? 1 : 2)}]
        if {$j > 0} {
            lset row [expr {$j - 1}] [expr {-$lambda}]
        }
        if {$j < $size - 1} {
            lset row [expr {$j + 1}] [expr {-$lambda}]
        }
        lappend rows [concat $row [lindex $feeds $j]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set best $column
        for {set j $column} {$j < $size} {incr j} {
            if {abs([lindex $rows $j $column]) > abs([lindex $rows $best $column])} {
                set best $j
            }
        }
        set pivot [lindex $rows $best]
        lset rows $best [lindex $rows $column]
        lset rows $column $pivot
        for {set j 0} {$j < $size} {incr j} {
            if {$j == $column} {
                continue
            }
            set factor [expr {[lindex $rows $j $column] / [lindex $pivot $column]}]
            lset rows $j [lmap a [lindex $rows $j] b $pivot {expr {$a - $factor * $b}}]
        }
    }
    set voltages {}
    for {set j 0} {$j < $size} {incr j} {
        lappend voltages [expr {[lindex $rows $j end] / [lindex $rows $j $j]}]
    }
    return $voltages
}

# the model's currents at v_i against the line's, or what differs
proc model_test::compare {result} {
    set lambda [dict get $result lambda]
    set mirror [dict get $result mirror]
    set fb [dict get $result fb_na]
    set inputs [concat [expr {1.6 * [lindex $mirror 1]}] $mirror [expr {1.6 * [lindex $mirror 6]}]]
    set feedback [concat 0.0 [lmap flag [dict get $result flag] {expr {$flag ? $fb : 0.0}}] 0.0]
    set differences {}
    foreach key {reached feedback} feeds [list $inputs $feedback] {
        set expected [lrange [line $lambda $feeds] 1 8]
        foreach model [dict get $result $key] wanted $expected cell {0 1 2 3 4 5 6 7} {
            if {abs($model - $wanted) > 1e-12 * max(1.0, abs($wanted))} {
                lappend differences "$key at cell $cell: $model, line $wanted"
            }
        }
    }
    if {$differences eq ""} {
        return 1
    }
    return [join $differences "; "]
}

namespace eval model_test {
    variable lone {0 0 0 20 0 0 0 0}
    variable region {22 10 10 10 20 20 10 10}
    variable ends {10 20 10 10 10 10 20 22}
}

# diffusors off: every cell keeps its own currents, exactly
check model.spread_off {
    set result [model_test::spread $model_test::region 0]
    set fb [dict get $result fb_na]
    set same 1
    foreach mirror [dict get $result mirror] reached [dict get $result reached] \
            feedback [dict get $result feedback] flag [dict get $result flag] {
        if {$reached ne $mirror || $feedback != ($flag ? $fb : 0.0)} {
            set same 0
        }
    }
    expr {$same && [dict get $result lambda] == 0.0 && [lindex [dict get $result flag] 0] == 1}
}

foreach strength {1 2 3} {
    check model.spread_lone_$strength {
        set result [model_test::spread $model_test::lone $strength]
        expr {[lindex [dict get $result flag] 3] == 1 ? [model_test::compare $result] : "cell 3 not flagged"}
    }
}
check model.spread_region {
    model_test::compare [model_test::spread $model_test::region 3]
}
# the ghosts carry 1.6 times the inputs of cells 1 and 6
check model.spread_ends {
    model_test::compare [model_test::spread $model_test::ends 3]
}

# strengths in the parameter files
check model.spread_strengths {
    set lambdas [lmap strength {1 2 3} {dict get [model_test::spread $model_test::lone $strength] lambda}]
    expr {$lambdas eq {0.25 0.5 1}}
}
check_error model.missing_lambda {model_test::spread $model_test::lone 1 missing_lambda} "*no lambda_10*"
check_error model.negative_lambda {
    model_test::spread $model_test::lone 1 {line negative_lambda}
} "*lambda_01, lambda_10 and lambda_11 must not be negative*"

file delete -force $model_test::scratch
