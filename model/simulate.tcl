set model_f0 2.44e9

# SIGNOFF'S BENCH ENVIRONMENT
# A command bench's run folder, corner, header and netlist, as globals of the
# bench script; TOP is the hand-written top level beside the cells. A missing
# variable stops BENCH.
proc signoff_environment {bench} {
    global env dir corner header netlist top
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists env($name)]} { puts stderr "$bench: $name is not set"; exit 1 }
    }
    set dir $env(SIGNOFF_DIR)
    set corner $env(SIGNOFF_CORNER)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set top [file join [pwd] cells spelt.spice]
}

# Run DECK (text) as NAME.sp in DIR and return its log. Any ngspice error, a
# failed measure or a safe-operating-area warning stops the caller.
proc ngspice_run {dir name deck} {
    ngspice_start $dir $name $deck
    return [ngspice_result $dir $name]
}

# Start DECK as NAME.sp in DIR, one ngspice process (one thread), and go on;
# ngspice_result waits for it and returns its log, checked as ngspice_run's.
# At most four run at once, because signoff runs the bench's corners side by
# side with the other benches; a fifth waits for the oldest to end.
set ngspice_limit 4
set ngspice_order {}

proc ngspice_start {dir name deck} {
    global ngspice_running ngspice_order ngspice_limit
    if {[info exists ngspice_running($name)]} { error "$name: started twice" }
    while {[llength $ngspice_order] >= $ngspice_limit} {
        ngspice_wait [lindex $ngspice_order 0]
    }
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    set log [file join $dir $name.log]
    set messages [file join $dir $name.err]
    # A pipe whose output goes to files opens for writing only; its close
    # waits for ngspice and fails on a nonzero exit.
    set ngspice_running($name) [open "|ngspice -b $path > $log 2> $messages" w]
    lappend ngspice_order $name
}

# Wait for NAME's process and keep its exit status for ngspice_result.
proc ngspice_wait {name} {
    global ngspice_running ngspice_order ngspice_ended
    set status [catch {close $ngspice_running($name)} message]
    set ngspice_ended($name) [list $status $message]
    set ngspice_order [lsearch -all -inline -not -exact $ngspice_order $name]
}

proc ngspice_result {dir name} {
    global ngspice_running ngspice_ended
    if {![info exists ngspice_running($name)]} { error "$name: never started" }
    if {![info exists ngspice_ended($name)]} { ngspice_wait $name }
    lassign $ngspice_ended($name) status message
    unset ngspice_running($name) ngspice_ended($name)
    return [ngspice_check $dir $name $status $message]
}

proc ngspice_check {dir name status message} {
    set log [file join $dir $name.log]
    set messages [file join $dir $name.err]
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

# Two tones of POWER_DBM each into the mixer's load, RFOUT recorded in PATH
proc twotone_bench {path power_dbm} {
    return "[twotone_source rfin $power_dbm]
rmixer rfout 0 50
cmixer rfout 0 150f
.control
[twotone_control v(rfout) $path]
.endc"
}

# ONE TONE
# Control lines that print NODE_amplitude, the fundamental at 2.44 GHz of
# each node's voltage between FROM and TO, a whole number of cycles
proc fundamental_measures {nodes from to} {
    set lines [list "let w = 2*pi*2.44e9"]
    foreach node $nodes {
        lappend lines "let ${node}_cos = v($node)*cos(w*time)" "let ${node}_sin = v($node)*sin(w*time)"
        lappend lines "meas tran ${node}_cos_area integ ${node}_cos from=$from to=$to"
        lappend lines "meas tran ${node}_sin_area integ ${node}_sin from=$from to=$to"
        lappend lines "let ${node}_amplitude = 2*sqrt(${node}_cos_area^2 + ${node}_sin_area^2)/[expr {$to - $from}]"
        lappend lines "print ${node}_amplitude"
    }
    join $lines \n
}

# The first X at which the gain of ROWS ({x gain_db}, rising x) is 1 dB under
# its first row's, found by linear interpolation
proc one_db_point {rows} {
    set target [expr {[lindex $rows 0 1] - 1}]
    for {set k 1} {$k < [llength $rows]} {incr k} {
        lassign [lindex $rows [expr {$k - 1}]] x0 gain0
        lassign [lindex $rows $k] x1 gain1
        if {$gain1 <= $target} {
            return [expr {$x0 + ($target - $gain0)*($x1 - $x0)/($gain1 - $gain0)}]
        }
    }
    error "no 1 dB compression up to [lindex $rows end 0]"
}

# Drive x (amplitude over the limit) at which the fundamental of tanh(x sin t)
# is RATIO of x, by bisection
proc tanh_drive_at {ratio} {
    set lower 1e-3; set upper 20.0
    for {set step 0} {$step < 60} {incr step} {
        set x [expr {($lower + $upper)/2}]
        set sum 0.0
        for {set n 0} {$n < 360} {incr n} {
            set angle [expr {2*acos(-1)*($n + 0.5)/360}]
            set sum [expr {$sum + tanh($x*sin($angle))*sin($angle)}]
        }
        if {2*$sum/360/$x > $ratio} { set lower $x } else { set upper $x }
    }
    return $x
}

# MACRO DECKS
# The bench around the whole macro, as benches/sparam.sp has it
# NODESETS are the starting guesses of the operating point: by default the
# typical corner's, or the lines of operating_nodesets.
proc macro_deck {title cells body {gain "{vdd}"} {method gear} {nodesets ""}} {
    global header top
    if {$nodesets eq ""} {
        set nodesets ".nodeset v(xdut.vreg)=2.2
.nodeset v(xdut.iref)=1.66 v(xdut.xcore.feed)=0.93 v(xdut.xcore.base1)=0.83
.nodeset v(xdut.xcore.col1)=0.89 v(xdut.l2a)=1.76"
    }
    return "$title
.include $header
.include $cells
.include $top
.option method=$method

xdut vdd 0 vref en test gain rfin rfout atest spelt
$nodesets

vsup sup 0 {vdd}
rsup sup sup_l 0.5
lsup sup_l vdd 2n
vvref vref_src 0 {vref}
rvref vref_src vref 1k
ven en_src 0 {vdd}
ren en_src en 1k
vtest test_src 0 0
rtest test_src test 1k
vgain gain_src 0 $gain
rgain gain_src gain 1k
rtester atest 0 1meg
ctester atest 0 20p
$body
.end"
}

# Nodeset lines from an ASCII raw file of one operating point (ngspice's
# "write" with filetype ascii, which keeps the path's case where wrnodev
# lowercases it), leaving out the nodes in HELD, which a deck drives from
# sources. A node that the deck does not have is ignored by ngspice with a
# warning.
proc operating_nodesets {path held} {
    set text [read_text $path]
    if {![regexp {Variables:\n(.*)\nValues:\n(.*)$} $text all variables values]} {
        error "$path is not an ASCII raw file"
    }
    set numbers [regexp -all -inline {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?} $values]
    set lines {}
    foreach line [split $variables \n] {
        lassign [regexp -all -inline {\S+} $line] index name type
        if {$type ne "voltage" || ![regexp {^v\((.+)\)$} $name all node]} continue
        # the point's index comes first among the values, then one per variable
        set value [lindex $numbers [expr {$index + 1}]]
        if {$node ni $held} { lappend lines ".nodeset v($node)=$value" }
    }
    if {![llength $lines]} { error "no node voltages in $path" }
    join $lines \n
}

# MODEL DECKS
# The model runs at the project's reltol of 1e-4, as every bench does under
# signoff's options.
proc model_deck {title values body {gain 3.3}} {
    return "$title
.option reltol=1e-4
[params_card $values]
nlna vdd 0 vref en test gain rfin rfout atest spelt_macro
vdd vdd 0 3.3
vvref vref 0 1.2
ven en 0 3.3
vgain gain 0 $gain
$body
.end"
}

# Transducer gain at 2.44 GHz against available power, one tone a run into
# the mixer's load: a list of {power_dbm gain_db}
proc model_compression {dir values gain powers {preload ""}} {
    set rows {}
    foreach power $powers {
        set text [ngspice_run $dir model_tone [model_deck "SPELT model, one tone" $values "vtest test 0 0
vsource src 0 dc 0 sin(0 [emf_of_dbm $power] 2.44e9)
rsource src rfin 50
rmixer rfout 0 50
cmixer rfout 0 150f
.control
$preload
tran 2p 14n 0 2p
[fundamental_measures {src rfout} 4.1639e-9 14e-9]
.endc" $gain]]
        set readings [log_values $text]
        set ratio [expr {[log_value $readings rfout_amplitude]/[log_value $readings src_amplitude]}]
        lappend rows [list $power [expr {20*log10(2*$ratio)}]]
    }
    return $rows
}

# S21 and S11 at 2.44 GHz, 50 ohm ports and the mixer's 150 fF
proc model_sparam {dir values {preload ""} {gain 3.3}} {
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
.endc" $gain]]
    set values [log_values $text]
    list [log_value $values {s21db[1]}] [log_value $values {s11db[1]}]
}
