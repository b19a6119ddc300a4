# tclsh meas/gain_settle.tcl FILE START END TOLERANCE
# FILE holds one signal. The settling time runs from START to the last moment
# in [START, END] at which the signal is more than TOLERANCE (a fraction) away
# from its value at END.
source [file join [file dirname [info script]] wrdata.tcl]
source [file join [file dirname [info script]] startup_settle.tcl]

proc gain_settle {path from to tolerance} {
    lassign [wrdata_read $path 1] scale signal
    if {$to <= $from || $from < [lindex $scale 0] || $to > [lindex $scale end]} {
        error "$path: window $from to $to lies outside the record"
    }
    if {![string is double -strict $tolerance] || $tolerance <= 0} {
        error "tolerance '$tolerance' is not a positive fraction"
    }
    return [expr {([last_outside $scale $signal $from $to $tolerance] - $from) * 1e6}]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 4} {
        puts stderr "usage: gain_settle.tcl FILE START END TOLERANCE"
        exit 2
    }
    lassign $argv file from to tolerance
    if {[catch {gain_settle [wrdata_path $file] $from $to $tolerance} time]} {
        puts stderr "gain_settle: $time"
        exit 1
    }
    puts [format "settle_us = %.4f" $time]
}
