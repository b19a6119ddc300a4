set model_f0 2.44e9

# Run DECK (text) as NAME.sp in DIR and return its log. Any ngspice error, a
# failed measure or a safe-operating-area warning stops the caller.
proc ngspice_run {dir name deck} {
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    set log [file join $dir $name.log]
    set messages [file join $dir $name.err]
    set status [catch {exec ngspice -b $path > $log 2> $messages} message]
    set text [read_text $log]
    set errors [read_text $messages]
    if {$status} { error "$name: ngspice stopped ($message), see $messages" }
    foreach pattern {
        {(?i)^\s*error}
        {(?i)simulation\(s\) aborted}
        {(?i)timestep too small}
        {(?i)warning from checkvalid}
        {(?i)measure .* failed}
        {(?i)no such vector}
    } {
        if {[regexp -line -- $pattern "$text\n$errors" line]} { error "$name: $line, see $log" }
    }
    return $text
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Every "name = number" line of a log, the last of each name kept
proc log_values {text} {
    set values [dict create]
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    foreach {all name value} [regexp -all -line -inline "^\\s*(\[a-z0-9_.()#\\\[\\\]]+)\\s*=\\s*($number)(?:\\s|$)" $text] {
        dict set values $name $value
    }
    return $values
}

# Complex "name = re,im" lines, in order
proc log_complex {text name} {
    set found {}
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    set quoted [string map {( \\( ) \\) . \\. # \\# [ \\[ ] \\]} $name]
    foreach {all re im} [regexp -all -line -inline "^\\s*${quoted}\\s*=\\s*($number)\\s*,\\s*($number)\\s*$" $text] {
        lappend found [list $re $im]
    }
    return $found
}

proc log_value {values name} {
    if {![dict exists $values $name]} { error "no figure $name in the log" }
    dict get $values $name
}

# Open-circuit amplitude behind 50 ohm of a tone of POWER_DBM available
proc emf_of_dbm {power_dbm} {
    expr {sqrt(8*50*1e-3*pow(10, $power_dbm/10.0))}
}

# TWO TONES
# Tones at 2.43 and 2.45 GHz, read by meas/twotone.tcl over the last 100 ns of
# a 120 ns run
source [file join [file dirname [file normalize [info script]]] .. meas twotone.tcl]

proc twotone_source {node power_dbm} {
    set emf [emf_of_dbm $power_dbm]
    return "vtone1 tone1 0 sin(0 $emf 2.43e9)
vtone2 tone2 tone1 sin(0 $emf 2.45e9)
rtone tone2 $node 50"
}

proc twotone_control {vector path} {
    return "tran 5p 120n 0 5p
linearize $vector
wrdata $path $vector"
}

# MODEL DECKS
proc model_deck {title values body} {
    return "$title
[params_card $values]
nlna vdd 0 vref en test rfin rfout atest spelt_macro
vdd vdd 0 3.3
vvref vref 0 1.2
ven en 0 3.3
$body
.end"
}

# S21 and S11 at 2.44 GHz, 50 ohm ports and the mixer's 150 fF
proc model_sparam {dir values {preload ""}} {
    set text [ngspice_run $dir model_sparam [model_deck "SPELT model, S-parameters" $values "vtest test 0 0
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
cmixer rfout 0 150f
.control
$preload
sp lin 3 2.40e9 2.48e9
let s21db = db(s_2_1)
let s11db = db(s_1_1)
print s21db\[1\] s11db\[1\]
.endc"]]
    set values [log_values $text]
    list [log_value $values {s21db[1]}] [log_value $values {s11db[1]}]
}
