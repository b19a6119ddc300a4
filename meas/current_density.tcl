# tclsh meas/current_density.tcl LOG
# LOG is the run log of benches/review/current_density.sp.

# Kit current limits in mA per um of drawn width, from the PCell technology
# parameters (ipspec) of the SG13G2 kit
array set limit {rsil 2.0 rppd 1.2 rhigh 0.6}

proc number {path line text} {
    if {![string is double -strict $text]} {
        error "$path: line $line: '$text' is not a number"
    }
    return $text
}

# Device columns in the r3_cmc blocks of ngspice's show table
proc counted_devices {lines} {
    set count 0
    set inside 0
    foreach line $lines {
        if {[regexp {^\s*r3_cmc:} $line]} {
            set inside 1
        } elseif {[string trim $line] eq "" || [regexp {^\s*\S+:\s} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^\s*device\s+(.*)$} $line -> names]} {
            incr count [llength $names]
        }
    }
    return $count
}

proc current_density {path} {
    global limit
    if {![file readable $path]} { error "$path: no such file, the simulation wrote no log" }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle

    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^resistor } $line]} continue
        if {![regexp {^resistor (\S+) (\S+): current_ma = (\S*) width_um = (\S*) ma_per_um = (\S*)$} $line \
                -> type name current width density]} {
            error "$path: line $number is not a resistor line: $line"
        }
        if {![info exists limit($type)]} { error "$path: line $number: no kit limit for type '$type'" }
        set current [number $path $number $current]
        set width [number $path $number $width]
        set density [number $path $number $density]
        if {$width <= 0} { error "$path: line $number: width $width um" }
        lappend rows [list $name $type $current $width $density [expr {$density / $limit($type)}]]
    }
    if {[llength $rows] == 0} { error "$path: no resistor lines" }

    # A resistor left out of the deck's lists would otherwise go unseen.
    set counted [counted_devices $lines]
    if {$counted != [llength $rows]} {
        error "$path: the show table holds $counted r3_cmc devices, the deck printed [llength $rows]"
    }
    return $rows
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} { puts stderr "usage: current_density.tcl LOG"; exit 2 }
    if {[catch {current_density [lindex $argv 0]} rows]} {
        puts stderr "current_density: $rows"
        exit 1
    }

    puts [format "%-22s %-6s %12s %9s %10s %6s %7s" resistor type current_ma width_um ma_per_um limit ratio]
    set worst [lindex $rows 0]
    foreach row $rows {
        lassign $row name type current width density ratio
        puts [format "%-22s %-6s %12.4g %9.3f %10.4g %6.1f %7.4f" $name $type $current $width $density $limit($type) $ratio]
        if {$ratio > [lindex $worst end]} { set worst $row }
    }
    lassign $worst name type current width density ratio
    puts [format "worst: %s (%s), %.4g mA/um against %.1f" $name $type $density $limit($type)]
    puts [format "worst_ratio = %.4f" $ratio]
}
