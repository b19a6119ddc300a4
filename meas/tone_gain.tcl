# tclsh meas/tone_gain.tcl FILE FREQUENCY CYCLES
# FILE holds v(src) and v(rfout): the open-circuit source and the 50 ohm load.
source [file join [file dirname [info script]] wrdata.tcl]

proc tone_amplitude {scale signal frequency from to} {
    set w [expr {2 * acos(-1) * $frequency}]
    set points [wrdata_window $scale $signal $from $to]
    if {[llength $points] < 80} { error "too few samples in the tone window" }
    set cosine {}
    set sine {}
    foreach {t v} $points {
        lappend cosine $t [expr {$v * cos($w * $t)}]
        lappend sine $t [expr {$v * sin($w * $t)}]
    }
    return [expr {2.0 / ($to - $from) * hypot([wrdata_area $cosine], [wrdata_area $sine])}]
}

proc tone_gain {path frequency cycles} {
    lassign [wrdata_read $path 2] scale source load
    set to [lindex $scale end]
    set from [expr {$to - $cycles / double($frequency)}]
    if {$from < [lindex $scale 0]} { error "$path: record shorter than $cycles cycles" }
    set vs [tone_amplitude $scale $source $frequency $from $to]
    set vo [tone_amplitude $scale $load $frequency $from $to]
    if {$vs <= 0} { error "$path: no source tone" }
    return [expr {20 * log10(2 * $vo / $vs)}]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 3} { puts stderr "usage: tone_gain.tcl FILE FREQUENCY CYCLES"; exit 2 }
    lassign $argv path frequency cycles
    if {[catch {tone_gain [wrdata_path $path] $frequency $cycles} gain]} {
        puts stderr "tone_gain: $gain"
        exit 1
    }
    puts [format "gain_db = %.4f" $gain]
}
