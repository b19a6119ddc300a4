# tclsh model/compression.tcl PARAMS: the model's gain against input power at 2.44 GHz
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
    set rows {}
    for {set power -45} {$power <= 0} {incr power} {
        set emf [emf_of_dbm $power]
        set text [ngspice_run $dir level [model_deck "SPELT model, one tone" $values "vtest test 0 0
vsource src 0 sin(0 $emf 2.44e9)
rsource src rfin 50
rmixer rfout 0 50
cmixer rfout 0 150f
.control
pre_osdi $osdi
tran 2p 12n 0 2p
fourier 2.44e9 v(rfout)
.endc"]]
        if {![regexp -line {^\s*1\s+2\.44e\+09\s+(\S+)} $text -> amplitude]} { error "no fundamental at $power dBm" }
        set output [expr {10*log10($amplitude*$amplitude/(2*50)/1e-3)}]
        lappend rows [list $power [expr {$output - $power}] $output]
    }
    file delete -force $dir
} message]} {
    puts stderr "compression: $message"
    exit 1
}

# 1 dB compression, from the gain at the lowest power
set small [lindex $rows 0 1]
set p1db ""
foreach row $rows previous [concat [list {}] [lrange $rows 0 end-1]] {
    lassign $row power gain
    if {$gain <= $small - 1 && $previous ne ""} {
        lassign $previous power0 gain0
        set p1db [expr {$power0 + ($small - 1 - $gain0)*($power - $power0)/($gain - $gain0)}]
        break
    }
}
puts "# pin_dbm gain_db pout_dbm, from the model at 2.44 GHz"
foreach row $rows { puts [format "%d %.4f %.4f" {*}$row] }
if {$p1db eq ""} { puts stderr "compression: no 1 dB compression below 0 dBm"; exit 1 }
puts [format "# p1db_dbm = %.2f" $p1db]
