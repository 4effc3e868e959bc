set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl wave.tcl]
source [file join $root tcl measure.tcl]

set wave [wave::read [file join $env(SIGNOFF_DIR) bias.txt]]
set time [wave::column $wave time]

# timing of the deck
set reference_start 1e-6
set ripple_start 3e-6
set ripple_time 20e-6
set frequency [measure::number ripple_hz $env(SIGNOFF_RIPPLE_HZ)]
if {$frequency <= 0} {
    error "ripple frequency $frequency is not positive"
}
set period [expr {1.0 / $frequency}]
set count [expr {int(floor($ripple_time * $frequency + 1e-6))}]

# Each half period is averaged from 3 ns after its edge, and a period's
# average is the mean of its two halves. The displacement current of an edge
# carries no net charge over a period, but the simulator's first-order step
# after each breakpoint does not conserve it, and that alone moved the dac
# load's period averages by 2%.
set guard 3e-9

# each load against its own ripple-free mean
set worst {}
foreach load {fb tail thr dac} {
    set current [wave::column $wave i(vload_$load)]
    set reference [measure::mean $time $current $reference_start $ripple_start]
    set averages {}
    for {set k 0} {$k < $count} {incr k} {
        set start [expr {$ripple_start + $k * $period}]
        set middle [expr {$start + $period / 2.0}]
        set high [measure::average $time $current [expr {$start + $guard}] $middle]
        set low [measure::average $time $current [expr {$middle + $guard}] [expr {$start + $period}]]
        lappend averages [expr {($high + $low) / 2.0}]
    }
    set deviation [measure::max_deviation_pct $averages $reference]
    puts [format "%s_na = %.4f" $load [expr {abs($reference) * 1e9}]]
    puts "${load}_dev_pct = $deviation"
    lappend worst $deviation
}
puts "line_dev_pct = [tcl::mathfunc::max {*}$worst]"
