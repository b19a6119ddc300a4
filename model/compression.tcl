# tclsh model/compression.tcl PARAMS: the model's gain against input power at 2.44 GHz in both modes
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model params.tcl]
source [file join $root model simulate.tcl]

if {[llength $argv] != 1} { puts stderr "usage: compression.tcl PARAMS"; exit 2 }
set osdi [file join $root build spelt.osdi]
set dir [file join $root build model_compression [pid]]

if {[catch {
    if {![file exists $osdi]} { error "$osdi is missing, run make model" }
    set values [params_read [lindex $argv 0]]
    file mkdir $dir
    set powers {}
    for {set power -45} {$power <= 25} {incr power} { lappend powers $power }
    set high [model_compression $dir $values 3.3 $powers "pre_osdi $osdi"]
    set low [model_compression $dir $values 0 $powers "pre_osdi $osdi"]
    set p1db [one_db_point $high]
    set p1db_low [one_db_point $low]
    file delete -force $dir
} message]} {
    puts stderr "compression: $message"
    exit 1
}

puts "# pin_dbm gain_db pout_dbm gain_low_db pout_low_dbm, from the model at 2.44 GHz"
foreach row $high row_low $low {
    lassign $row power gain
    set gain_low [lindex $row_low 1]
    puts [format "%d %.4f %.4f %.4f %.4f" $power $gain [expr {$power + $gain}] $gain_low [expr {$power + $gain_low}]]
}
puts [format "# p1db_dbm = %.2f" $p1db]
puts [format "# p1db_low_dbm = %.2f" $p1db_low]
