# tclsh meas/startup_settle.tcl FILE START END [START END ...]
# FILE holds v(vreg) and Q1's collector current. For each start, the settling
# time runs from START to the last moment in [START, END] at which the rail is
# more than 1% or the current more than 2% away from its value at END.
source [file join [file dirname [info script]] wrdata.tcl]

proc last_outside {scale signal from to tolerance} {
    set final [wrdata_at $scale $signal $to]
    if {$final == 0} { error "final value is zero, so no band can be set" }
    set band [expr {abs($final) * $tolerance}]
    set last $from
    foreach t $scale v $signal {
        if {$t < $from || $t > $to} continue
        if {abs($v - $final) > $band} { set last $t }
    }
    return $last
}

proc startup_settle {path windows} {
    lassign [wrdata_read $path 2] scale rail current
    set times {}
    foreach {from to} $windows {
        if {$to <= $from || $from < [lindex $scale 0] || $to > [lindex $scale end]} {
            error "$path: window $from to $to lies outside the record"
        }
        set rail_last [last_outside $scale $rail $from $to 0.01]
        set current_last [last_outside $scale $current $from $to 0.02]
        lappend times [expr {(max($rail_last, $current_last) - $from) * 1e6}]
    }
    return $times
}

if {[info script] eq $::argv0} {
    if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
        puts stderr "usage: startup_settle.tcl FILE START END \[START END ...\]"
        exit 2
    }
    set path [wrdata_path [lindex $argv 0]]
    if {[catch {startup_settle $path [lrange $argv 1 end]} times]} {
        puts stderr "startup_settle: $times"
        exit 1
    }
    foreach time $times { puts [format "settle_us = %.4f" $time] }
}
