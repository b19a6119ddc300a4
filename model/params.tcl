# Parameter files of the Verilog-A model: one "name = number" a line, # comments

set params_names {
    rin lin cin rx gm vip3 mbias tbias gout cout lout nf
    kdet ndet tdet vrep voff rtest idd
    rin_low lin_low cin_low gout_low cout_low lout_low
    g11 c11 g12 c12 g21 c21 g22 c22
    vbyp idd_low
}

proc params_read {path} {
    global params_names
    if {![file readable $path]} { error "parameter file $path cannot be read" }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {![regexp {^([a-z0-9_]+)\s*=\s*(\S+)$} $line -> name value]} {
            error "$path:$number: not a \"name = number\" line: $line"
        }
        if {$name ni $params_names} { error "$path:$number: unknown parameter $name" }
        if {[dict exists $values $name]} { error "$path:$number: $name is given twice" }
        if {![string is double -strict $value]} {
            error "$path:$number: $name is not a number: $value"
        }
        if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$path:$number: $name is not finite: $value"
        }
        dict set values $name $value
    }
    foreach name $params_names {
        if {![dict exists $values $name]} { error "$path: $name is missing" }
    }
    return $values
}

proc params_write {path values heading} {
    global params_names
    set handle [open $path w]
    foreach line [split $heading \n] { puts $handle "# $line" }
    foreach name $params_names {
        puts $handle [format "%s = %.6e" $name [dict get $values $name]]
    }
    close $handle
}

# The .model card that a deck instantiates as "spelt_macro"
proc params_card {values} {
    global params_names
    set card ".model spelt_macro spelt_va"
    foreach name $params_names {
        append card "\n+ $name=[dict get $values $name]"
    }
    return $card
}
