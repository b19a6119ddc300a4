source [file join [file dirname [info script]] .. .. meas detector_slope.tcl]

if {[llength $argv] != 3} { puts stderr "usage: detector.tcl DETECTOR_RUN REPLICA_RUN OUTPUT"; exit 2 }
lassign $argv detector_run replica_run output

# ZERO-SIGNAL LEVEL
# The replica bench reads ATEST with TEST low, as the tester does, so the
# reading below is the same difference that the tester takes.
set handle [open [file join $replica_run run.log] r]
set log [read $handle]
close $handle
if {![regexp -line {^replica_v\s*=\s*(\S+)} $log -> replica]} {
    puts stderr "detector.tcl: no replica_v in $replica_run/run.log"
    exit 1
}

# LEVELS IN TEST MODE
lassign [detector_slope [file join $detector_run detector.txt] 100e-9 125e-9 6 2] least drift means

set handle [open $output w]
puts $handle "# input (dBm)  ATEST with TEST high (V)  reading (mV)"
set power -32
foreach mean $means {
    puts $handle [format "%d %.5f %.3f" $power $mean [expr {($mean - $replica) * 1e3}]]
    incr power 2
}
close $handle
