# Reader for ngspice wrdata files: every vector comes as a scale column and a
# value column, so a file of n vectors has 2n columns.

proc wrdata_read {path vectors} {
    if {![file readable $path]} {
        error "$path: no such file, the simulation wrote no data"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set columns [expr {2 * $vectors}]
    set scale {}
    for {set k 0} {$k < $vectors} {incr k} { set column($k) {} }
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path: line $number has [llength $fields] columns, expected $columns"
        }
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                error "$path: line $number: '$field' is not a number"
            }
        }
        lappend scale [lindex $fields 0]
        for {set k 0} {$k < $vectors} {incr k} {
            lappend column($k) [lindex $fields [expr {2 * $k + 1}]]
        }
    }
    if {[llength $scale] < 2} {
        error "$path: fewer than two data lines"
    }
    for {set k 1} {$k < [llength $scale]} {incr k} {
        if {[lindex $scale $k] < [lindex $scale [expr {$k - 1}]]} {
            error "$path: scale falls at data line $k"
        }
    }
    set result [list $scale]
    for {set k 0} {$k < $vectors} {incr k} { lappend result $column($k) }
    return $result
}

# A file name as given on the command line, taken in the run folder when
# signoff names one.
proc wrdata_path {name} {
    if {[info exists ::env(SIGNOFF_DIR)]} { return [file join $::env(SIGNOFF_DIR) $name] }
    return $name
}

# Linear interpolation of a sampled signal at time t.
proc wrdata_at {scale signal t} {
    set last [expr {[llength $scale] - 1}]
    if {$t <= [lindex $scale 0]} { return [lindex $signal 0] }
    if {$t >= [lindex $scale $last]} { return [lindex $signal $last] }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $scale $middle] <= $t} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $scale $low]
    set t1 [lindex $scale $high]
    set v0 [lindex $signal $low]
    set v1 [lindex $signal $high]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Samples of a signal over [from, to], with interpolated end points.
proc wrdata_window {scale signal from to} {
    if {$to <= $from} { error "empty window $from to $to" }
    if {$from < [lindex $scale 0] || $to > [lindex $scale end]} {
        error "window $from to $to lies outside the record"
    }
    set points [list $from [wrdata_at $scale $signal $from]]
    foreach t $scale v $signal {
        if {$t > $from && $t < $to} { lappend points $t $v }
    }
    lappend points $to [wrdata_at $scale $signal $to]
    return $points
}

# Trapezoidal area under a flat list of time and value pairs.
proc wrdata_area {points} {
    set area 0.0
    foreach {ta va} [lrange $points 0 end-2] {tb vb} [lrange $points 2 end] {
        set area [expr {$area + 0.5 * ($va + $vb) * ($tb - $ta)}]
    }
    return $area
}

# Mean of a signal over [from, to].
proc wrdata_mean {scale signal from to} {
    return [expr {[wrdata_area [wrdata_window $scale $signal $from $to]] / ($to - $from)}]
}
