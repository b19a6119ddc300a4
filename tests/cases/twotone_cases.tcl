# Writes the two-tone test records into FOLDER: tclsh tests/cases/twotone_cases.tcl FOLDER
# They are written anew at each test run, because each is half a megabyte.
set folder [lindex $argv 0]
file mkdir $folder
set pi [expr {acos(-1)}]

# Tones of 2 mA at 2.43 and 2.45 GHz, products of 20 uA at 2.41 GHz and
# 10 uA at 2.47 GHz, a DC level and a gain that settles by 1% with 200 ns,
# on a 10 ps grid: the intercept lies 20 dB above the tone power.
proc record {name stop tone product {drift 0.01}} {
    global folder pi
    set handle [open [file join $folder $name] w]
    for {set k 0} {$k * 10e-12 <= $stop + 1e-15} {incr k} {
        set t [expr {$k * 10e-12}]
        set gain [expr {1.0 - $drift * exp(-$t / 200e-9)}]
        set v [expr {-5e-3 + $gain * $tone * (sin(2*$pi*2.43e9*$t) + sin(2*$pi*2.45e9*$t + 0.7))
            + $product * sin(2*$pi*2.41e9*$t + 0.3) + 0.5 * $product * sin(2*$pi*2.47e9*$t + 1.1)}]
        puts $handle [format "%.6e %.9e" $t $v]
    }
    close $handle
}

record twotone_known.txt 120e-9 2e-3 20e-6
record twotone_saturated.txt 120e-9 2e-3 2e-3 0.0
record twotone_short.txt 60e-9 2e-3 20e-6
