# The transistors' large-signal runs at 2.44 GHz on the netlist that signoff
# gives: two tones in high gain, and in low gain a one-tone power sweep and two
# tones. Each is a transient of the whole macro from its operating point, so
# the bench runs at tt alone and the model bench holds every corner.
source model/simulate.tcl

signoff_environment compression

if {[catch {

# Every run is a transient on KLU, ngspice's other sparse solver, which takes
# the same steps as the default one in less time (runs/step_control.txt).
# With every cell extracted its operating point met singular matrices, so
# 1 Tohm from every node to ground (rshunt, a pA at most) lets it converge.

# HIGH GAIN, TWO TONES OF -35 DBM
# The model bench's level, so the model's IIP3 and this one compare
set tone_dbm -35
ngspice_run $dir transistors_twotone [macro_deck "SPELT transistors, two tones" $netlist \
    ".option klu\n.option rshunt=1e12\n[twotone_bench [file join $dir transistors_twotone.txt] $tone_dbm]"]
set iip3_dbm [lindex [twotone_intercept [file join $dir transistors_twotone.txt] $tone_dbm] 0]

# LOW GAIN, ONE TONE A RUN
# 120 ns from the operating point, read over the last 100 ns (244 cycles),
# which is past the bypass's settling. Each level is against the open-circuit
# source, so the figure is the transducer gain.
set sweep {}
foreach power {-20 0 6 10 12 14 16} {
    set text [ngspice_run $dir tone_low [macro_deck "SPELT transistors in low gain, one tone" $netlist "vsource src 0 dc 0 sin(0 [emf_of_dbm $power] $model_f0)
rsource src rfin 50
rmixer rfout 0 50
cmixer rfout 0 150f
.option klu
.option rshunt=1e12
.control
tran 10p 120n 0 10p
[fundamental_measures {src rfout} 20e-9 120e-9]
.endc" 0 trap]]
    set readings [log_values $text]
    set ratio [expr {[log_value $readings rfout_amplitude]/[log_value $readings src_amplitude]}]
    lappend sweep [list $power [expr {20*log10(2*$ratio)}]]
}
set p1db_low_dbm [one_db_point $sweep]
set handle [open [file join $dir compression_low.txt] w]
puts $handle "# pin_dbm gain_db, transistors in low gain at 2.44 GHz, corner $corner, written by benches/compression.tcl"
foreach row $sweep { puts $handle [format "%g %.4f" {*}$row] }
close $handle

# LOW GAIN, TWO TONES OF -5 DBM
# 12 dB under the 1 dB point
set low_tone_dbm -5
ngspice_run $dir twotone_low [macro_deck "SPELT transistors in low gain, two tones" $netlist \
    ".option klu\n.option rshunt=1e12\n[twotone_bench [file join $dir twotone_low.txt] $low_tone_dbm]" 0 trap]
lassign [twotone_intercept [file join $dir twotone_low.txt] $low_tone_dbm] iip3_low_dbm low_product_dbc

} message]} {
    puts stderr "compression: $message"
    exit 1
}

# FIGURES
puts [format "transistor_iip3_dbm = %.3f" $iip3_dbm]
puts [format "p1db_low_dbm = %.3f" $p1db_low_dbm]
puts [format "iip3_low_dbm = %.3f" $iip3_low_dbm]
puts [format "iip3_low_product_dbc = %.2f" $low_product_dbc]
