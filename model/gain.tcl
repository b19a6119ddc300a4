# tclsh model/gain.tcl PARAMS: the model's S21 and S11 at 2.44 GHz in both modes
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model params.tcl]
source [file join $root model simulate.tcl]

if {[llength $argv] != 1} { puts stderr "usage: gain.tcl PARAMS"; exit 2 }
set osdi [file join $root build spelt.osdi]
if {[catch {
    if {![file exists $osdi]} { error "$osdi is missing, run make model" }
    set values [params_read [lindex $argv 0]]
    set dir [file join $root build model_gain [pid]]
    file mkdir $dir
    lassign [model_sparam $dir $values "pre_osdi $osdi"] s21 s11
    lassign [model_sparam $dir $values "pre_osdi $osdi" 0] s21_low s11_low
    file delete -force $dir
} message]} {
    puts stderr "gain: $message"
    exit 1
}
puts [format "model_s21_db = %.4f" $s21]
puts [format "model_s11_db = %.4f" $s11]
puts [format "model_s21_low_db = %.4f" $s21_low]
puts [format "model_s11_low_db = %.4f" $s11_low]
