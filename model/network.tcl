# Complex numbers are {re im} lists, matrices are lists of rows.

# COMPLEX ARITHMETIC
proc c+ {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc c- {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc c* {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc c/ {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0} { error "complex division by zero" }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc cscale {a k} { list [expr {[lindex $a 0]*$k}] [expr {[lindex $a 1]*$k}] }

# MATRICES
proc matrix_zero {n} { lrepeat $n [lrepeat $n {0.0 0.0}] }

proc matrix_get {m i j} { lindex $m $i $j }

proc matrix_add_at {m i j value} {
    lset m $i $j [c+ [lindex $m $i $j] $value]
    return $m
}

# Add a device's admittance matrix, taken with its terminals as ports to
# ground, onto the nodes NODES of the circuit matrix
proc matrix_stamp {m device nodes} {
    set n [llength $nodes]
    for {set i 0} {$i < $n} {incr i} {
        for {set j 0} {$j < $n} {incr j} {
            set m [matrix_add_at $m [lindex $nodes $i] [lindex $nodes $j] [lindex $device $i $j]]
        }
    }
    return $m
}

# Solve m x = b by Gaussian elimination with partial pivoting
proc matrix_solve {m b} {
    set n [llength $m]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        set best [cabs [lindex $m $k $k]]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set size [cabs [lindex $m $i $k]]
            if {$size > $best} { set best $size; set pivot $i }
        }
        if {$best == 0} { error "singular network matrix at column $k" }
        if {$pivot != $k} {
            set row [lindex $m $k]; lset m $k [lindex $m $pivot]; lset m $pivot $row
            set entry [lindex $b $k]; lset b $k [lindex $b $pivot]; lset b $pivot $entry
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [c/ [lindex $m $i $k] [lindex $m $k $k]]
            for {set j $k} {$j < $n} {incr j} {
                lset m $i $j [c- [lindex $m $i $j] [c* $factor [lindex $m $k $j]]]
            }
            lset b $i [c- [lindex $b $i] [c* $factor [lindex $b $k]]]
        }
    }
    set x [lrepeat $n {0.0 0.0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [c- $sum [c* [lindex $m $i $j] [lindex $x $j]]]
        }
        lset x $i [c/ $sum [lindex $m $i $i]]
    }
    return $x
}

# TWO-PORT FIGURES
# Node 0 is RFIN and node 1 is RFOUT. The source is 50 ohm at RFIN and the
# load is LOAD (an admittance) at RFOUT.
proc network_terminated {m source_emf load} {
    set y0 {0.02 0.0}
    set m [matrix_add_at $m 0 0 $y0]
    set m [matrix_add_at $m 1 1 $load]
    set b [lrepeat [llength $m] {0.0 0.0}]
    lset b 0 [c* $source_emf $y0]
    matrix_solve $m $b
}

# Admittance looking into RFOUT with the 50 ohm source at RFIN
proc network_output_admittance {m} {
    set m [matrix_add_at $m 0 0 {0.02 0.0}]
    set b [lrepeat [llength $m] {0.0 0.0}]
    lset b 1 {1.0 0.0}
    set v [matrix_solve $m $b]
    c/ {1.0 0.0} [lindex $v 1]
}

# S21 between 50 ohm ports, with LOAD_EXTRA in shunt at RFOUT
proc network_s21 {m load_extra} {
    set v [network_terminated $m {1.0 0.0} [c+ {0.02 0.0} $load_extra]]
    cscale [lindex $v 1] 2.0
}
