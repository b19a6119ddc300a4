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

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

set passed 0
set failed 0
set unlisted 0

# A Tcl measurement under meas/, or the kit-rule script on a layout
proc run_script {script args} {
    if {[string match *.py $script]} {
        set command [list $::python layout/$script]
    } elseif {[string match model/* $script]} {
        set command [list tclsh $script]
    } else {
        set command [list tclsh meas/$script]
    }
    set status [catch {exec {*}$command {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $options -errorcode] 2]
    }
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

# Exit status STATUS and a line that matches PATTERN
proc expect_verdict {name script arguments status pattern} {
    lassign [run_script $script {*}$arguments] got output
    set ok [expr {$got == $status && [regexp -line -- $pattern $output]}]
    report $name $ok "exit $got, expected $status; output: [string range $output 0 300]"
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

# GAIN SWITCH SETTLING
expect_figure gain_settle_rise gain_settle.tcl {tests/cases/gain_rise.txt 2e-6 9.9e-6 0.05} settle_us 1.19 0.015
expect_figure gain_settle_overshoot gain_settle.tcl {tests/cases/gain_overshoot.txt 2e-6 9.9e-6 0.05} settle_us 0.34 0.015
expect_failure gain_settle_outside gain_settle.tcl {tests/cases/gain_rise.txt 2e-6 20e-6 0.05} {outside the record}
expect_failure gain_settle_off gain_settle.tcl {tests/cases/gain_off.txt 2e-6 9.9e-6 0.05} {final value is zero}
expect_failure gain_settle_tolerance gain_settle.tcl {tests/cases/gain_rise.txt 2e-6 9.9e-6 -1} {not a positive fraction}
expect_failure gain_settle_missing gain_settle.tcl {tests/cases/no_such_file.txt 2e-6 9.9e-6 0.05} {no such file}

# DETECTOR SLOPE
expect_figure detector_least_middle detector_slope.tcl {tests/cases/detector_middle.txt 100e-9 150e-9 6 2} slope_min_mv_db 4.0 0.01
expect_figure detector_least_first detector_slope.tcl {tests/cases/detector_first.txt 100e-9 150e-9 6 2} slope_min_mv_db 3.0 0.01
expect_figure detector_least_last detector_slope.tcl {tests/cases/detector_last.txt 100e-9 150e-9 6 2} slope_min_mv_db 4.5 0.01
expect_figure detector_falling detector_slope.tcl {tests/cases/detector_falling.txt 100e-9 150e-9 6 2} slope_min_mv_db -6.0 0.01
expect_figure detector_no_drift detector_slope.tcl {tests/cases/detector_middle.txt 100e-9 150e-9 6 2} drift_max_mv 0.0 0.01
expect_figure detector_drift detector_slope.tcl {tests/cases/detector_drift.txt 100e-9 150e-9 6 2} drift_max_mv 0.5 0.02
expect_failure detector_truncated detector_slope.tcl {tests/cases/detector_truncated.txt 100e-9 150e-9 6 2} {record ends before level 5}
expect_failure detector_missing detector_slope.tcl {tests/cases/no_such_file.txt 100e-9 150e-9 6 2} {no such file}

# RESISTOR CURRENT DENSITY
# Each type has its own limit, so the known case puts the worst ratio on the
# rhigh line although rsil carries the most current per um.
expect_figure density_known current_density.tcl tests/cases/current_density_known.txt worst_ratio 0.55 0.0001
expect_figure density_worst_first current_density.tcl tests/cases/current_density_first.txt worst_ratio 0.90 0.0001
expect_verdict density_worst_named current_density.tcl tests/cases/current_density_first.txt 0 {^worst: xdut.xldo.xrb \(rppd\), 1.08 mA/um against 1.2$}
expect_failure density_garbled current_density.tcl tests/cases/current_density_garbled.txt {'0.9x6' is not a number}
expect_failure density_uncounted current_density.tcl tests/cases/current_density_uncounted.txt {holds 4 r3_cmc devices, the deck printed 3}
expect_failure density_missing current_density.tcl tests/cases/no_such_file.txt {no such file}

# TWO TONES
# The records are written anew by their generator, half a megabyte each.
set cases build/twotone_cases
exec tclsh tests/cases/twotone_cases.tcl $cases
expect_figure twotone_known twotone.tcl {build/twotone_cases/twotone_known.txt -35} iip3_dbm -15.0 0.02
expect_figure twotone_product twotone.tcl {build/twotone_cases/twotone_known.txt -35} product_dbc -40.0 0.02
expect_failure twotone_saturated twotone.tcl {build/twotone_cases/twotone_saturated.txt -35} {as strong as the tones}
expect_failure twotone_short twotone.tcl {build/twotone_cases/twotone_short.txt -35} {shorter than 100 ns}
expect_failure twotone_missing twotone.tcl {build/twotone_cases/no_such_file.txt -35} {no such file}

# VERILOG-A MODEL
# A factor of two in gm must lift S21 by 6.02 dB.
expect_figure model_known model/gain.tcl tests/cases/model_known.params model_s21_db 26.02 0.01
expect_figure model_double_gm model/gain.tcl tests/cases/model_double_gm.params model_s21_db 32.04 0.01
expect_figure model_known_match model/gain.tcl tests/cases/model_known.params model_s11_db -60.0 20.0
expect_figure model_known_low model/gain.tcl tests/cases/model_known.params model_s21_low_db -6.02 0.01
expect_figure model_known_low_match model/gain.tcl tests/cases/model_known.params model_s11_low_db -6.02 0.01
expect_failure model_missing model/gain.tcl tests/cases/no_such_file.params {cannot be read}
expect_failure model_garbled model/gain.tcl tests/cases/model_garbled.params {not a \"name = number\" line}
expect_failure model_incomplete model/gain.tcl tests/cases/model_incomplete.params {vip3 is missing}

# KIT RULES
# The layouts are written anew by their generator, because no GDS is kept in the tree.
set cases build/kit_rules_cases
exec $python tests/cases/kit_rules_cases.py $cases
expect_figure lu_b_near kit_rules.py $cases/lu_b_near.gds lu_b_max_um 16.0 0.05
expect_figure lu_b_far_first kit_rules.py $cases/lu_b_far_first.gds lu_b_max_um 18.0 0.05
expect_figure lu_b_far_last kit_rules.py $cases/lu_b_far_last.gds lu_b_max_um 18.0 0.05
expect_verdict lu_b_far kit_rules.py $cases/lu_b_far.gds 1 {LU.b FAIL: farthest N\+ point 25.00 um}
expect_verdict lu_b_uncontacted kit_rules.py $cases/lu_b_uncontacted.gds 1 {LU.b FAIL: 1 N\+ areas and no contacted}
expect_failure lu_b_no_nplus kit_rules.py $cases/lu_b_no_nplus.gds {no N\+ Activ outside NWell}
expect_figure metal2_wide_pass kit_rules.py $cases/metal2_wide_pass.gds mn_e_metal2_space_um 0.30 0.001
expect_verdict metal2_wide_fail kit_rules.py $cases/metal2_wide_fail.gds 1 {Mn.e Metal2 FAIL: least space 0.200}
expect_figure metal2_least_first kit_rules.py $cases/metal2_wide_least_first.gds mn_e_metal2_space_um 0.26 0.001
expect_figure metal2_least_last kit_rules.py $cases/metal2_wide_least_last.gds mn_e_metal2_space_um 0.26 0.001
expect_verdict metal2_narrow kit_rules.py $cases/metal2_narrow.gds 0 {kit_rules_failures = 0}
expect_verdict metal2_short_run kit_rules.py $cases/metal2_short_run.gds 0 {kit_rules_failures = 0}
expect_verdict metal2_very_wide kit_rules.py $cases/metal2_very_wide.gds 1 {Mn.f Metal2 FAIL: least space 0.500}
expect_verdict metal1_wide_fail kit_rules.py $cases/metal1_wide_fail.gds 1 {M1.e Metal1 FAIL: least space 0.200}
expect_figure topmetal2_wide_pass kit_rules.py $cases/topmetal2_wide_pass.gds tm2_br_topmetal2_space_um 5.5 0.001
expect_verdict topmetal2_wide_fail kit_rules.py $cases/topmetal2_wide_fail.gds 1 {TM2.bR TopMetal2 FAIL: least space 4.000}
expect_failure kit_rules_garbled kit_rules.py $cases/garbled.gds {cannot read}
expect_failure kit_rules_missing kit_rules.py $cases/no_such_file.gds {cannot read}

puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
