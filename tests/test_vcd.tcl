namespace eval test_vcd {
    variable cases [file join $::root tests cases vcd]
}

proc test_vcd::times {found wanted} {
    if {[llength $found] != [llength $wanted]} {
        return 0
    }
    foreach a $found b $wanted {
        if {![near $a $b 1e-12]} {
            return 0
        }
    }
    return 1
}

check vcd.timescale {
    set changes [vcd::read [file join $test_vcd::cases edges.dump]]
    test_vcd::times [vcd::rises $changes clk_l] {1e-4 3e-4}
}
check vcd.falls {
    set changes [vcd::read [file join $test_vcd::cases edges.dump]]
    expr {[test_vcd::times [vcd::falls $changes clk_l] {2e-4}] && [test_vcd::times [vcd::falls $changes done_l] {1.5e-4}]}
}
check vcd.rise_after_fall {
    set changes [vcd::read [file join $test_vcd::cases edges.dump]]
    test_vcd::times [vcd::rises $changes done_l] {3.5e-4}
}
check vcd.at {
    set changes [vcd::read [file join $test_vcd::cases edges.dump]]
    expr {[vcd::at $changes done_l 0.0] eq "1" && [vcd::at $changes done_l 0.0002] eq "0"
          && [vcd::at $changes clk_l 0.00025] eq "0" && [vcd::at $changes clk_l -1] eq "x"}
}
check_error vcd.missing_net {
    vcd::rises [vcd::read [file join $test_vcd::cases edges.dump]] cal_l
} "*net cal_l is not in the vcd file*"
check_error vcd.garbled {vcd::read [file join $test_vcd::cases garbled.dump]} "*token 0q not understood*"
check_error vcd.no_timescale {vcd::read [file join $test_vcd::cases no_timescale.dump]} "*has no timescale*"
check_error vcd.no_nets {vcd::read [file join $test_vcd::cases no_nets.dump]} "*declares no nets*"
check_error vcd.missing_file {vcd::read [file join $test_vcd::cases none.dump]} "*does not exist*"
check vcd.clocks_window {
    set changes [vcd::read [file join $test_vcd::cases codes.dump]]
    expr {[vcd::clocks $changes clk_l 100e-6 300e-6] == 2 && [vcd::clocks $changes clk_l 0 1] == 3}
}
check vcd.codes_order {
    set changes [vcd::read [file join $test_vcd::cases codes.dump]]
    expr {[vcd::codes $changes 200e-6] eq {0 0 5 0 0 0 0 0}
          && [vcd::codes $changes 300e-6] eq {0 0 5 0 0 0 0 8}
          && [vcd::codes $changes 100e-6] eq {0 0 0 0 0 0 0 0}}
}
check_error vcd.codes_unknown {
    vcd::codes [vcd::read [file join $test_vcd::cases codes.dump]] 500e-6
} "*code bit 0.1 is x*"
