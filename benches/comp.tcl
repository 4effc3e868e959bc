set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]

set wave [wave::read [file join $env(SIGNOFF_DIR) comp.txt]]
set time [wave::column $wave time]
foreach net {cmp flag fb_n} {
    set v($net) [wave::column $wave v($net)]
}
set vdd [measure::number vdd $env(SIGNOFF_VDD)]

# a level below a tenth of vdd or above nine tenths, anything between is wrong
proc logic {value vdd} {
    if {$value < 0.1 * $vdd} {return 0}
    if {$value > 0.9 * $vdd} {return 1}
    return -1
}

# cases as the deck steps them, read 1 us before each case ends
set period 30e-6
set fractions {0 0.2 0.5 1}
set modes {{0 0} {0 1} {1 1} {1 0}}
set errors 0
set case 0
foreach fraction $fractions {
    foreach mode $modes {
        lassign $mode thr_low hyst_en
        set at [expr {($case + 1) * $period - 1e-6}]
        set expected(flag) [expr {$fraction > ($thr_low ? 0.1 : 1.0 / 3.0)}]
        set expected(fb_n) [expr {!($expected(flag) && $hyst_en)}]
        set name [format "%dpct_thr_low%d_hyst_en%d" [expr {round($fraction * 100)}] $thr_low $hyst_en]
        foreach net {flag fb_n} {
            set level [wave::at $time $v($net) $at]
            if {[logic $level $vdd] != $expected($net)} {
                incr errors
                puts stderr [format "%s: %s = %.3f V, expected %d" $name $net $level $expected($net)]
            }
        }
        puts [format "cmp_v_%s = %.4f" $name [wave::at $time $v(cmp) $at]]
        incr case
    }
}
puts "errors = $errors"
