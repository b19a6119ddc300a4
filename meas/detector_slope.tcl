# tclsh meas/detector_slope.tcl FILE FIRST LENGTH LEVELS STEP_DB
# FILE holds v(atest). Level k runs from FIRST + k LENGTH for LENGTH seconds,
# each STEP_DB above the one before. Each level is read as the mean of its
# last 10 ns, and its drift as the change over those 10 ns.
source [file join [file dirname [info script]] wrdata.tcl]

proc detector_slope {path first length levels step} {
    lassign [wrdata_read $path 1] scale atest
    if {$levels < 2} { error "at least two levels are needed" }
    if {$length <= 10e-9} { error "a level must last longer than 10 ns" }
    set means {}
    set drift 0.0
    for {set k 0} {$k < $levels} {incr k} {
        set to [expr {$first + ($k + 1) * $length}]
        set from [expr {$to - 10e-9}]
        if {$to > [lindex $scale end]} { error "$path: record ends before level [expr {$k + 1}]" }
        lappend means [wrdata_mean $scale $atest $from $to]
        set change [expr {abs([wrdata_at $scale $atest $to] - [wrdata_at $scale $atest $from])}]
        set drift [expr {max($drift, $change)}]
    }
    set least {}
    for {set k 1} {$k < $levels} {incr k} {
        set slope [expr {([lindex $means $k] - [lindex $means [expr {$k - 1}]]) * 1e3 / $step}]
        if {$least eq "" || $slope < $least} { set least $slope }
    }
    return [list $least [expr {$drift * 1e3}] $means]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 5} { puts stderr "usage: detector_slope.tcl FILE FIRST LENGTH LEVELS STEP_DB"; exit 2 }
    lassign $argv name first length levels step
    set path [wrdata_path $name]
    if {[catch {detector_slope $path $first $length $levels $step} result]} {
        puts stderr "detector_slope: $result"
        exit 1
    }
    lassign $result least drift means
    puts [format "slope_min_mv_db = %.4f" $least]
    puts [format "drift_max_mv = %.4f" $drift]
    foreach mean $means { puts [format "level_v = %.5f" $mean] }
}
