# Known-answer tests of the measurement scripts: tclsh tests/run.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Cases that fail and stay in, one name a line, are read from tests/misses.
set listed {}
if {[file exists tests/misses]} {
    set handle [open tests/misses r]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} { lappend listed [lindex $line 0] }
    }
    close $handle
}

set passed 0
set failed 0
set unlisted 0

proc run_script {script args} {
    set status [catch {exec tclsh meas/$script {*}$args 2>@1} output options]
    return [list $status $output]
}

proc report {name ok detail} {
    global passed failed unlisted listed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        if {$name in $listed} {
            puts "MISS  $name (listed): $detail"
        } else {
            incr unlisted
            puts "FAIL  $name: $detail"
        }
    }
}

# A figure NAME within TOLERANCE of EXPECTED, in every line that prints it
# (INDEX picks one of several).
proc expect_figure {name script arguments figure expected tolerance {index 0}} {
    lassign [run_script $script {*}$arguments] status output
    set values [regexp -all -inline -line "^$figure = (\\S+)\$" $output]
    set value [lindex $values [expr {2 * $index + 1}]]
    set ok [expr {$status == 0 && [string is double -strict $value] && abs($value - $expected) <= $tolerance}]
    report $name $ok "got '$value' (exit $status), expected $expected +- $tolerance; output: [string range $output 0 200]"
}

# Exit status 1 and a message that matches PATTERN, and no figure at all.
proc expect_failure {name script arguments pattern} {
    lassign [run_script $script {*}$arguments] status output
    set ok [expr {$status != 0 && [regexp -- $pattern $output] && ![regexp -line {^\w+ = } $output]}]
    report $name $ok "exit $status, output: [string range $output 0 200]"
}

# TONE GAIN
expect_figure tone_gain_20db tone_gain.tcl {tests/cases/tone_20db.txt 2.44e9 20} gain_db 20.0 0.05
expect_failure tone_gain_missing tone_gain.tcl {tests/cases/no_such_file.txt 2.44e9 20} {no such file}
expect_failure tone_gain_garbled tone_gain.tcl {tests/cases/tone_garbled.txt 2.44e9 20} {not a number}
expect_failure tone_gain_short tone_gain.tcl {tests/cases/tone_short.txt 2.44e9 20} {shorter than 20 cycles}

# START-UP SETTLING
expect_figure startup_rail_slower startup_settle.tcl {tests/cases/startup_two.txt 10e-6 24.99e-6 25e-6 40e-6} settle_us 4.605 0.02 0
expect_figure startup_current_slower startup_settle.tcl {tests/cases/startup_two.txt 10e-6 24.99e-6 25e-6 40e-6} settle_us 7.770 0.02 1
expect_failure startup_outside startup_settle.tcl {tests/cases/startup_two.txt 30e-6 50e-6} {outside the record}
expect_failure startup_columns startup_settle.tcl {tests/cases/startup_columns.txt 0 1e-6} {columns, expected 4}
expect_failure startup_missing startup_settle.tcl {tests/cases/no_such_file.txt 0 1e-6} {no such file}

# DETECTOR SLOPE
expect_figure detector_least_middle detector_slope.tcl {tests/cases/detector_middle.txt 100e-9 150e-9 6 2} slope_min_mv_db 4.0 0.01
expect_figure detector_least_first detector_slope.tcl {tests/cases/detector_first.txt 100e-9 150e-9 6 2} slope_min_mv_db 3.0 0.01
expect_figure detector_least_last detector_slope.tcl {tests/cases/detector_last.txt 100e-9 150e-9 6 2} slope_min_mv_db 4.5 0.01
expect_figure detector_falling detector_slope.tcl {tests/cases/detector_falling.txt 100e-9 150e-9 6 2} slope_min_mv_db -6.0 0.01
expect_figure detector_no_drift detector_slope.tcl {tests/cases/detector_middle.txt 100e-9 150e-9 6 2} drift_max_mv 0.0 0.01
expect_figure detector_drift detector_slope.tcl {tests/cases/detector_drift.txt 100e-9 150e-9 6 2} drift_max_mv 0.5 0.02
expect_failure detector_truncated detector_slope.tcl {tests/cases/detector_truncated.txt 100e-9 150e-9 6 2} {record ends before level 5}
expect_failure detector_missing detector_slope.tcl {tests/cases/no_such_file.txt 100e-9 150e-9 6 2} {no such file}

puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
