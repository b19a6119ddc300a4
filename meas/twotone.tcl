# tclsh meas/twotone.tcl FILE POWER_DBM
# FILE holds one signal with tones at harmonics 243 and 245 of 10 MHz. The
# last 100 ns are read through a Hann window, because a bias that settles
# through a feed resistor for longer than the record spreads its drift into
# the products' bins through a bare window. The intercept is taken from the
# worse of the products at harmonics 241 and 247.
source [file join [file dirname [info script]] wrdata.tcl]

set twotone_step 10e6
set twotone_tones {243 245}
set twotone_products {241 247}

# Amplitudes of harmonics INDICES of 10 MHz over the last 100 ns of a record
proc twotone_spectrum {path indices} {
    global twotone_step
    lassign [wrdata_read $path 1] scale signal
    set stop [lindex $scale end]
    set start [expr {$stop - 1.0/$twotone_step}]
    if {[lindex $scale 0] > $start + 1e-15} { error "$path: the record is shorter than 100 ns" }
    set times {}; set samples {}
    foreach time $scale value $signal {
        if {$time >= $start - 1e-15} { lappend times $time; lappend samples $value }
    }
    set count [llength $samples]
    if {$count < 1000} { error "$path: $count samples in the last 100 ns" }
    set pi [expr {acos(-1)}]
    set weights {}
    set total 0.0
    for {set n 0} {$n < $count} {incr n} {
        set weight [expr {0.5 - 0.5*cos(2*$pi*$n/($count - 1))}]
        lappend weights $weight
        set total [expr {$total + $weight}]
    }
    set amplitudes [dict create]
    foreach index $indices {
        set re 0.0; set im 0.0
        set omega [expr {2*$pi*$index*$twotone_step}]
        foreach time $times value $samples weight $weights {
            set phase [expr {$omega*($time - $start)}]
            set re [expr {$re + $weight*$value*cos($phase)}]
            set im [expr {$im - $weight*$value*sin($phase)}]
        }
        dict set amplitudes $index [expr {2*hypot($re, $im)/$total}]
    }
    return $amplitudes
}

# Input intercept per tone, and the worse product against the weaker tone
proc twotone_intercept {path power_dbm} {
    global twotone_tones twotone_products
    set amplitudes [twotone_spectrum $path [concat $twotone_tones $twotone_products]]
    set tone [expr {min([dict get $amplitudes [lindex $twotone_tones 0]], [dict get $amplitudes [lindex $twotone_tones 1]])}]
    set product [expr {max([dict get $amplitudes [lindex $twotone_products 0]], [dict get $amplitudes [lindex $twotone_products 1]])}]
    if {$product <= 0} { error "$path: no third-order product" }
    if {$tone <= $product} { error "$path: the products are as strong as the tones" }
    list [expr {$power_dbm + 10*log10($tone/$product)}] [expr {20*log10($product/$tone)}]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} { puts stderr "usage: twotone.tcl FILE POWER_DBM"; exit 2 }
    lassign $argv name power
    if {[catch {twotone_intercept [wrdata_path $name] $power} result]} {
        puts stderr "twotone: $result"
        exit 1
    }
    lassign $result intercept product
    puts [format "iip3_dbm = %.4f" $intercept]
    puts [format "product_dbc = %.4f" $product]
}

