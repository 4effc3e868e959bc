namespace eval cal {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable compiled
    array set compiled {}

    # key, value pattern
    variable fields {
        cal_clocks      {^[0-9]+$}
        done            {^[01]$}
        range_err       {^[01]$}
        stall_err       {^[01]$}
        {code 0}        {^[0-9]+$}
        {code 1}        {^[0-9]+$}
        {code 2}        {^[0-9]+$}
        {code 3}        {^[0-9]+$}
        {code 4}        {^[0-9]+$}
        {code 5}        {^[0-9]+$}
        {code 6}        {^[0-9]+$}
        {code 7}        {^[0-9]+$}
        residual_pp_pct {^-?[0-9]+\.[0-9]+$}
    }
}

# search PATH on every call, because auto_execok keeps its answer for the session
proc cal::tool {name} {
    foreach directory [split $::env(PATH) :] {
        set path [file join $directory $name]
        if {$directory ne "" && [file isfile $path] && [file executable $path]} {
            return $path
        }
    }
    error "cal: $name not found"
}

# an Icarus image of the sources, built once a session for each path
proc cal::image {image sources {who cal}} {
    variable compiled

    set image [file normalize $image]
    if {[info exists compiled($image)]} {
        return $image
    }
    file mkdir [file dirname $image]
    file delete -force $image
    if {[catch {exec [tool iverilog] -g2012 -o $image {*}$sources 2>@1} output]} {
        error "$who: iverilog failed: $output"
    }
    set compiled($image) 1
    return $image
}

proc cal::compile {workdir} {
    variable root
    set sources [lmap file {rtl/jerwin_cal.sv model/jerwin_model.sv model/calibrate.sv} {file join $root $file}]
    return [image [file join $workdir calibrate.vvp] $sources]
}

# params: parameter files, a later one overriding an earlier one
proc cal::run {params workdir {plusargs {}}} {
    set image [compile $workdir]
    set files [join [lmap path $params {file normalize $path}] ,]
    set command [list [tool vvp] -n $image +params=$files {*}$plusargs]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "cal: vvp failed: $output"
    }
    return [parse $output]
}

proc cal::parse {output} {
    variable fields

    set found [dict create]
    foreach line [split $output \n] {
        if {![regexp {^\s*([a-z_]+(?:\s+[0-9]+)?)\s*=\s*(.*?)\s*$} $line -> key value]} {
            continue
        }
        set key [regsub -all {\s+} $key " "]
        if {![dict exists $fields $key]} {
            continue
        }
        if {![regexp [dict get $fields $key] $value]} {
            error "cal: unparsable line '$line'"
        }
        if {[dict exists $found $key]} {
            error "cal: '$key' reported twice"
        }
        dict set found $key $value
    }

    foreach key [dict keys $fields] {
        if {![dict exists $found $key]} {
            error "cal: no '$key' line in simulator output: $output"
        }
    }

    set codes {}
    for {set k 0} {$k < 8} {incr k} {
        set code [scan [dict get $found "code $k"] %d]
        if {$code > 15} {
            error "cal: code $k = $code is beyond 4 bits"
        }
        lappend codes $code
    }

    return [dict create \
        cal_clocks      [scan [dict get $found cal_clocks] %d] \
        done            [dict get $found done] \
        range_err       [dict get $found range_err] \
        stall_err       [dict get $found stall_err] \
        codes           $codes \
        residual_pp_pct [dict get $found residual_pp_pct]]
}

proc cal::write_params {path offsets weights sinks level fall {band {}}} {
    if {[llength $offsets] != 8 || [llength $sinks] != 8 || [llength $weights] != 8} {
        error "cal: eight offsets, weight lists and sinks are needed"
    }
    foreach row $weights {
        if {[llength $row] != 4} {
            error "cal: every weight list needs four bits, got '$row'"
        }
    }
    foreach value [concat $offsets $sinks {*}$weights [list $level $fall] $band] {
        if {![string is double -strict $value]} {
            error "cal: '$value' is not a number"
        }
    }
    if {$level <= 0} {
        error "cal: calibration level $level is not positive"
    }
    if {$fall <= 0} {
        error "cal: flag fall delay $fall is not positive"
    }

    set lines {}
    for {set k 0} {$k < 8} {incr k} {
        lappend lines "offset $k [lindex $offsets $k]"
        for {set b 0} {$b < 4} {incr b} {
            lappend lines "weight $k $b [lindex $weights $k $b]"
        }
        lappend lines "sink $k [lindex $sinks $k]"
    }
    lappend lines "cal_level $level" "flag_fall_ns $fall"
    if {$band ne ""} {
        lappend lines "band_pct $band"
    }

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
