set root [file dirname [file dirname [file normalize [info script]]]]
set design jerwin_cal
set platform sky130hd

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        catch {puts stderr [exec tail -n 20 $log]}
        fail "[lrange $args 0 3] failed ($message), log in [file normalize $log]"
    }
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc metric {path key} {
    if {![regexp "\"$key\": (\[0-9\]+)\[,\n\}\]" [read_text $path] -> value]} {
        fail "no $key in $path"
    }
    return $value
}

proc slack {text kind path} {
    if {![regexp -line "^worst $kind (\\S+)\$" $text -> value]
        || ![string is double -strict $value] || $value > 1e12} {
        fail "no worst $kind slack in $path"
    }
    return $value
}

if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
file mkdir $work
cd $work
set env(TMPDIR) /tmp

# flow from scratch
foreach folder {logs objects reports results} {
    file delete -force $folder
}
set make [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work]
run flow.log {*}$make
run drc.log {*}$make drc

set logs [file join $work logs $platform $design base]
set reports [file join $work reports $platform $design base]
set results [file join $work results $platform $design base]

# violations
set route [file join $logs 5_2_route.json]
set routing [metric $route detailedroute__route__drc_errors]
set antenna [metric $route detailedroute__antenna__violating__nets]
set count [file join $reports 6_drc_count.rpt]
set klayout [string trim [read_text $count]]
if {![string is integer -strict $klayout]} {
    fail "no count in $count"
}
set violations [expr {$routing + $antenna + $klayout}]

# slack at each corner alone
run corners.log {*}$make -s print-CORNERS
if {![regexp -line {^CORNERS: (.+)$} [read_text corners.log] -> corners]} {
    fail "no CORNERS in [file join $work corners.log]"
}
set env(JERWIN_RESULTS) $results
set env(JERWIN_SDC) [file join $root flow jerwin_cal.sdc]
set table {}
foreach corner $corners {
    set key [string toupper $corner]_LIB_FILES
    run corners.log {*}$make -s print-$key
    if {![regexp -line "^$key: (.+)\$" [read_text corners.log] -> env(JERWIN_LIBERTY)]} {
        fail "no $key in [file join $work corners.log]"
    }
    set log slack_$corner.log
    run $log openroad -no_init -exit [file join $root flow slack.tcl]
    set text [read_text $log]
    lappend table $corner [slack $text setup $log] [slack $text hold $log]
}

set setup [tcl::mathfunc::min {*}[lmap {corner late early} $table {set late}]]
set hold [tcl::mathfunc::min {*}[lmap {corner late early} $table {set early}]]

puts [format "%-8s %10s %10s" corner setup_ns hold_ns]
foreach {corner late early} $table {
    puts [format "%-8s %10.3f %10.3f" $corner $late $early]
}
puts "router $routing, antenna $antenna, klayout $klayout"
puts ""
puts "violations = $violations"
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
