# tclsh meas/tone_gain.tcl FILE FREQUENCY CYCLES
# FILE holds v(src) and v(rfout): the open-circuit source and the 50 ohm load.
source [file join [file dirname [info script]] wrdata.tcl]

proc tone_amplitude {scale signal frequency from to} {
    set w [expr {2 * acos(-1) * $frequency}]
    set points [wrdata_window $scale $signal $from $to]
    if {[llength $points] < 80} { error "too few samples in the tone window" }
    set real 0.0
    set imag 0.0
    for {set k 2} {$k < [llength $points]} {incr k 2} {
        set ta [lindex $points [expr {$k - 2}]]
        set va [lindex $points [expr {$k - 1}]]
        set tb [lindex $points $k]
        set vb [lindex $points [expr {$k + 1}]]
        set dt [expr {$tb - $ta}]
        set real [expr {$real + 0.5 * $dt * ($va * cos($w * $ta) + $vb * cos($w * $tb))}]
        set imag [expr {$imag + 0.5 * $dt * ($va * sin($w * $ta) + $vb * sin($w * $tb))}]
    }
    return [expr {2.0 / ($to - $from) * hypot($real, $imag)}]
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
    if {[catch {tone_gain [file join [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}] $path] $frequency $cycles} gain]} {
        puts stderr "tone_gain: $gain"
        exit 1
    }
    puts [format "gain_db = %.4f" $gain]
}
