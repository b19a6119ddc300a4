set root [pwd]
source model/network.tcl
source model/params.tcl
source model/simulate.tcl
source meas/detector_slope.tcl

signoff_environment model
set vt [expr {1.380649e-23*($env(SIGNOFF_TEMP) + 273.15)/1.602176634e-19}]
set f0 $model_f0
set omega0 [expr {2*acos(-1)*$f0}]
set frequencies {2.40e9 2.44e9 2.48e9}

# Q1's and Q2's units are found by their nets in the extracted core
set q1_nets {col1 base1 emit1}
set q2_nets {L3B L2A col1}

# NETLIST COPIES
proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The netlist with the units of the named devices taken out of lna_core, and
# those units' lines
proc split_units {text groups} {
    set kept {}
    set units [dict create]
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+lna_core\s} $line]} { set inside 1 }
        if {$inside && [regexp -nocase {^\.ends} $line]} { set inside 0 }
        set fields [regexp -all -inline {\S+} $line]
        set taken 0
        if {$inside && [string match -nocase x* [lindex $fields 0]] && [string tolower [lindex $fields 5]] eq "npn13g2"} {
            dict for {group nets} $groups {
                if {[lrange $fields 1 3] eq $nets} {
                    dict lappend units $group $line
                    set taken 1
                }
            }
        }
        if {!$taken} { lappend kept $line }
    }
    dict for {group nets} $groups {
        if {![dict exists $units $group]} { error "no npn13g2 unit on nets $nets in lna_core" }
    }
    list [join $kept \n] $units
}

# The bypass devices of lna_core, found by model and nets: the name, the
# model, the nets (drain and source, or the two ends, in either order) and,
# for a switch, its gate
set bypass_parts {
    cbi cap_cmim {rfin byin} {}
    mb1 sg13_hv_nmos {byin bymid} gser
    mb2 sg13_hv_nmos {byout bymid} gser
    mbs sg13_hv_nmos {bymid vss} gsh
    cbo cap_cmim {rfout byout} {}
    rbi rhigh {byin vss} {}
    rbo rhigh {byout vss} {}
    rgs rhigh {byp gser} {}
    rgh rhigh {gain gsh} {}
}

# The netlist without the bypass, and the bypass's lines.
proc split_bypass {text} {
    global bypass_parts
    set inner {byin byout bymid gsh}
    set own [concat $inner {rfin rfout vss byp gain gser}]
    set kept {}
    set lines {}
    set found {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+lna_core\s} $line]} { set inside 1 }
        if {$inside && [regexp -nocase {^\.ends} $line]} { set inside 0 }
        set fields [string tolower [regexp -all -inline {\S+} $line]]
        set part ""
        if {$inside && [string match x* [lindex $fields 0]]} {
            foreach {name model ends gate} $bypass_parts {
                set index [lsearch -exact $fields $model]
                if {$index < 0} continue
                set nets [lrange $fields 1 [expr {$index - 1}]]
                if {$gate eq ""} {
                    set pair [lrange $nets 0 1]
                } else {
                    set pair [list [lindex $nets 0] [lindex $nets 2]]
                    if {[lindex $nets 1] ne $gate} continue
                }
                if {[lsort $pair] eq [lsort $ends]} { set part $name; break }
            }
        }
        # Wire capacitance on the bypass's own nets, from extraction, goes with
        # the bypass; a far end outside it is taken to VSS.
        if {$inside && $part eq "" && [string match c* [lindex $fields 0]]} {
            lassign [lrange $fields 1 2] net1 net2
            if {$net1 in $inner || $net2 in $inner} {
                set ends [lmap net [list $net1 $net2] {expr {$net in $own ? $net : "vss"}}]
                if {[lindex $ends 0] ne [lindex $ends 1]} {
                    lappend lines "[lindex $fields 0] [join $ends] [lindex $fields 3]"
                }
                continue
            }
        }
        if {$part eq ""} {
            lappend kept $line
            continue
        }
        lappend lines $line
        lappend found $part
    }
    foreach {name model ends gate} $bypass_parts {
        if {$name ni $found} { error "no $model for $name on nets $ends in lna_core" }
    }
    list [join $kept \n] [join $lines \n]
}

set cells [read_text $netlist]
lassign [split_units $cells [dict create q1 $q1_nets q2 $q2_nets]] network_cells units
lassign [split_bypass $network_cells] network_cells bypass_lines
lassign [split_units $cells [dict create q2 $q2_nets]] input_cells -
lassign [split_bypass $cells] core_cells -
write_file [file join $dir network_cells.spice] $network_cells
write_file [file join $dir input_cells.spice] $input_cells
write_file [file join $dir core_cells.spice] $core_cells

# Ports: one voltage source a node, each driven alone in its own ac run
proc port_runs {ports} {
    global frequencies
    set lines {}
    foreach port $ports {
        lappend lines "alter [lindex $port 0] ac = 1"
        lappend lines "ac lin 3 [lindex $frequencies 0] [lindex $frequencies end]"
        foreach other $ports {
            foreach f {0 1 2} { lappend lines "print i([lindex $other 0])\[$f\]" }
        }
        lappend lines "alter [lindex $port 0] ac = 0"
    }
    join $lines \n
}

proc port_sources {ports} {
    set lines {}
    foreach port $ports {
        lassign $port name node level
        lappend lines "$name $node 0 dc $level ac 0"
    }
    join $lines \n
}

# Admittance matrices, one for each frequency, from the port runs. A source's
# current flows into its positive node, so the circuit's current is its negative.
proc port_matrices {text ports} {
    global frequencies
    set count [llength $ports]
    set matrices {}
    for {set f 0} {$f < [llength $frequencies]} {incr f} {
        set matrix [matrix_zero $count]
        for {set i 0} {$i < $count} {incr i} {
            set name "i([lindex $ports $i 0])\[$f\]"
            set readings [log_complex $text $name]
            if {[llength $readings] != $count} {
                error "$name: [llength $readings] readings, expected $count"
            }
            for {set j 0} {$j < $count} {incr j} {
                lset matrix $i $j [cscale [lindex $readings $j] -1.0]
            }
        }
        lappend matrices $matrix
    }
    return $matrices
}

if {[catch {

# OPERATING POINT
set text [ngspice_run $dir operating_point [macro_deck "SPELT model, operating point" $netlist "rsource rfin 0 50
rmixer rfout 0 50
cmixer rfout 0 150f
.control
op
set filetype=ascii
write [file join $dir operating_high.raw] all
let idd = -i(vsup)
print v(xdut.xcore.base1) v(xdut.xcore.emit1) v(xdut.xcore.col1) v(xdut.l2a) v(xdut.l3b) v(xdut.vreg) v(xdut.iref) v(xdut.idet) idd
let gain_high_v = v(gain)
let gainb_high_v = v(xdut.gainb)
let gser_high_v = v(xdut.xcore.gser)
print gain_high_v gainb_high_v gser_high_v
alter vgain dc=0
op
write [file join $dir operating_low.raw] all
let idd_low = -i(vsup)
let gain_low_v = v(gain)
let gainb_low_v = v(xdut.gainb)
let gser_low_v = v(xdut.xcore.gser)
print idd_low gain_low_v gainb_low_v gser_low_v
.endc"]]
set op [log_values $text]
foreach {key node} {base1 xdut.xcore.base1 emit1 xdut.xcore.emit1 col1 xdut.xcore.col1 l2a xdut.l2a l3b xdut.l3b vreg xdut.vreg iref xdut.iref idet xdut.idet} {
    set level($key) [log_value $op "v($node)"]
}
foreach key {gain_high gainb_high gser_high gain_low gainb_low gser_low} { set level($key) [log_value $op ${key}_v] }
set idd [log_value $op idd]
set idd_low [log_value $op idd_low]

# BYPASS ALONE
# The T and its resistors, with BYP and GAIN held where each mode puts them.
# The switches' gate node (gser) is a port as well, and the networks take it
# as a port too, with its wire capacitance.
proc bypass_deck {title state body} {
    global header bypass_lines level
    if {$state eq "on"} { set mode low } else { set mode high }
    return "$title
.include $header
.subckt bypass RFIN RFOUT BYP GAIN VSS
$bypass_lines
.ends
xbypass rfin rfout byp gain 0 bypass
vbyp byp 0 $level(gainb_$mode)
vgain gain 0 $level(gain_$mode)
$body
.end"
}

# The runs from here to the detector law go four at a time, one ngspice
# process (one thread) each, and are read under READINGS OF THE BLOCK RUNS or
# where their figures are needed.
foreach state {on off} mode {low high} {
    set bypass_ports($state) [list {vport_rfin rfin 0} {vport_rfout rfout 0} [list vport_gser xbypass.gser $level(gser_$mode)]]
    ngspice_start $dir bypass_$state [bypass_deck "SPELT model, bypass $state" $state "[port_sources $bypass_ports($state)]
.control
op
[port_runs $bypass_ports($state)]
.endc"]
}

# The bypass's forward transfer against RFIN's amplitude, one tone a run from
# its operating point, read over the last 100 carrier cycles of 120 ns, with
# the gate node fed through RGS alone, as in the macro. The model's limiter
# takes the RFIN amplitude at the 1 dB point. Steps of 10 ps and a 120 ns run
# read the 20 dBm tone within 0.03% of steps of 5 ps and a 200 ns run.
set bypass_levels {-20 0 4 8 10 12 14 16 18 20}
foreach power $bypass_levels {
    ngspice_start $dir bypass_tone_$power [bypass_deck "SPELT model, one tone on the bypass" on "vtone tone 0 dc 0 sin(0 [emf_of_dbm $power] $f0)
rtone tone rfin 50
rmixer rfout 0 50
cmixer rfout 0 150f
.control
tran 10p 120n 0 10p
[fundamental_measures {rfin rfout} 79.0164e-9 120e-9]
.endc"]
}

# Q1 AND Q2 ALONE
set device_lines {}
foreach group {q1 q2} nodes {{q1c q1b q1e} {q2c q2b q2e}} {
    foreach line [dict get $units $group] {
        set fields [regexp -all -inline {\S+} $line]
        lappend device_lines [join [concat [list "[lindex $fields 0]_$group"] $nodes 0 [lrange $fields 5 end]]]
    }
}
set device_ports [list \
    [list vq1c q1c $level(col1)] [list vq1b q1b $level(base1)] [list vq1e q1e $level(emit1)] \
    [list vq2c q2c $level(l3b)] [list vq2b q2b $level(l2a)] [list vq2e q2e $level(col1)]]
ngspice_start $dir devices "SPELT model, Q1 and Q2 alone at their operating point
.include $header
[join $device_lines \n]
[port_sources $device_ports]
.control
op
print i(vq1c) i(vq2c)
[port_runs $device_ports]
.endc
.end"

# NETWORKS ALONE
# Everything but Q1, Q2 and the bypass, with the ports held at the operating point
set network_ports [list \
    {vport_rfin rfin 0} {vport_rfout rfout 0} \
    [list vport_base1 xdut.xcore.base1 $level(base1)] [list vport_emit1 xdut.xcore.emit1 $level(emit1)] \
    [list vport_col1 xdut.xcore.col1 $level(col1)] [list vport_l2a xdut.l2a $level(l2a)] \
    [list vport_l3b xdut.l3b $level(l3b)] [list vport_gser xdut.xcore.gser $level(gser_high)]]
# The operating point starts from the whole macro's at this corner, less the
# nodes that the ports hold: from the typical corner's guesses, which fight
# the port sources by up to 50 mV, it failed at ss_cold and at ff_hot.
ngspice_start $dir networks [macro_deck "SPELT model, networks without Q1, Q2 and the bypass" \
    [file join $dir network_cells.spice] "[port_sources $network_ports]
.control
op
[port_runs $network_ports]
.endc" "{vdd}" gear [operating_nodesets [file join $dir operating_high.raw] [lmap port $network_ports {lindex $port 1}]]]

# The whole macro in low gain without the bypass, seen from RFIN, RFOUT and gser
set core_ports [list {vport_rfin rfin 0} {vport_rfout rfout 0} [list vport_gser xdut.xcore.gser $level(gser_low)]]
ngspice_start $dir core_low [macro_deck "SPELT model, low gain without the bypass" \
    [file join $dir core_cells.spice] "[port_sources $core_ports]
.control
op
[port_runs $core_ports]
.endc" 0 gear [operating_nodesets [file join $dir operating_low.raw] [lmap port $core_ports {lindex $port 1}]]]

# Q1 with its input network, degeneration and bias, the mirror and bias_ref
# on the rail of the operating point, its collector held where Q2's emitter
# was, and SOURCE at RFIN. The trapezoidal rule keeps the input network's Q,
# which gear damps at these steps.
proc input_block {name title source control} {
    global dir header root level
    ngspice_start $dir $name "$title
.include $header
.include [file join $dir input_cells.spice]
.include [file join $root cells coil.spice]
.option method=trap

vreg vreg 0 $level(vreg)
ven en 0 {vdd}
videt idet 0 $level(idet)
xcore vreg 0 iref rfin rfout l1a l1b l2a l2b l3b en 0 iref lna_core
xcoils l1a l1b l2a l2b vreg l3b lna_coils
xbias vreg 0 en iref idet 0 bias_ref
vhold xcore.col1 0 dc $level(col1)
rmixer rfout 0 50
$source

.control
$control
.endc
.end"
}

# CUBIC TERM OF Q1 WITH ITS DEGENERATION: two tones (read below)
set tone_dbm -35
input_block input_device "SPELT model, two tones on Q1 with its degeneration" \
    [twotone_source rfin $tone_dbm] [twotone_control i(vhold) [file join $dir input_device.txt]]

# SLOW COMPRESSION OF Q1 WITH ITS BIAS: one strong tone (read below)
set drive_dbm -22
input_block input_drive "SPELT model, one strong tone on Q1 with its bias" \
    "vtone tone 0 sin(0 [emf_of_dbm $drive_dbm] $f0)
rtone tone rfin 50" \
    "tran 10p 250n 0 10p
linearize i(vhold)
wrdata [file join $dir input_drive.txt] i(vhold)"

# NOISE (read below)
# The source is noiseless and its 290 K noise enters the formula, because this
# ngspice takes a resistor's temp= as 27 C plus that value.
set noise_bench "vs src 0 dc 0 ac 1
rs src rfin 50 noisy=0
rmixer rfout 0 50 noisy=0
cmixer rfout 0 150f
.control
noise v(rfout) vs lin 1 $f0 $f0
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
.endc"
ngspice_start $dir noise [macro_deck "SPELT model, noise figure at 2.44 GHz" $netlist $noise_bench]

# DETECTOR LAW (read below)
# The detector, the mux, the tester's load and their bias on the rail of the
# operating point. RFOUT is driven by an ideal tone of six amplitudes, 60 ns
# each, and then none for 150 ns, so that the level falls at the sink's slew
# from the highest level to 0.4 of it (60 ns did not reach it at ss_cold).
set amplitudes {0 0.05 0.09 0.14 0.20 0.27}
set envelope "0 0"
set measures {}
for {set k 0} {$k < [llength $amplitudes]} {incr k} {
    set start [expr {$k*60e-9}]
    set amplitude [lindex $amplitudes $k]
    if {$k > 0} { append envelope " [expr {$start + 1e-9}] $amplitude" }
    append envelope " [expr {$start + 60e-9}] $amplitude"
    lappend measures "meas tran held$k avg heldv from=[expr {$start + 45e-9}] to=[expr {$start + 60e-9}]"
}
set stop [expr {[llength $amplitudes]*60e-9}]
append envelope " [expr {$stop + 1e-9}] 0 [expr {$stop + 150e-9}] 0"
ngspice_start $dir detector_law "SPELT model, detector law
.include $header
.include $netlist
.option method=gear

vreg vreg 0 $level(vreg)
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtest test 0 {vdd}
viref iref 0 $level(iref)
xbias vreg 0 en iref idet 0 bias_ref
xdet vreg 0 rfout idet det rep detector
xmux vdd 0 en test det rep atest en gainb test_mux
venvelope envelope 0 pwl($envelope)
brf rfout 0 v = v(envelope)*sin(2*pi*$f0*time)
rtester atest 0 1meg
ctester atest 0 20p
iprobe 0 atest dc 0 ac 1

.control
op
let rep_level = v(rep)
print rep_level
ac lin 1 100e3 100e3
let rtest = mag(v(atest))
print rtest
tran 20p [expr {$stop + 150e-9}] 0 20p
let heldv = v(atest) - v(rep)
[join $measures \n]
let upper = held0 + 0.8*(held5 - held0)
let lower = held0 + 0.4*(held5 - held0)
meas tran fall_upper when heldv=\$&upper fall=1 td=$stop
meas tran fall_lower when heldv=\$&lower fall=1 td=$stop
let fall_time = fall_lower - fall_upper
let fall_step = upper - lower
print fall_time fall_step
.endc
.end"

# READINGS OF THE BLOCK RUNS
foreach state {on off} {
    set bypass($state) [port_matrices [ngspice_result $dir bypass_$state] $bypass_ports($state)]
}
set bypass_sweep {}
foreach power $bypass_levels {
    set readings [log_values [ngspice_result $dir bypass_tone_$power]]
    set input [log_value $readings rfin_amplitude]
    lappend bypass_sweep [list $input [expr {20*log10([log_value $readings rfout_amplitude]/$input)}]]
}
set bypass_a1db [one_db_point $bypass_sweep]
set vbyp [expr {$bypass_a1db/[tanh_drive_at [expr {pow(10, -1/20.0)}]]}]
set device_matrices [port_matrices [ngspice_result $dir devices] $device_ports]
set network_matrices [port_matrices [ngspice_result $dir networks] $network_ports]
set core_low_matrices [port_matrices [ngspice_result $dir core_low] $core_ports]

# GAIN FROM THE BLOCKS
# Nodes: rfin rfout base1 emit1 col1 l2a l3b gser
set results {}
set mixer 150e-15
for {set f 0} {$f < [llength $frequencies]} {incr f} {
    set omega [expr {2*acos(-1)*[lindex $frequencies $f]}]
    set devices [lindex $device_matrices $f]
    set q1 {}; set q2 {}
    foreach i {0 1 2} {
        set row1 {}; set row2 {}
        foreach j {0 1 2} {
            lappend row1 [lindex $devices $i $j]
            lappend row2 [lindex $devices [expr {$i + 3}] [expr {$j + 3}]]
        }
        lappend q1 $row1; lappend q2 $row2
    }
    set core [lindex $network_matrices $f]
    set core [matrix_stamp $core $q1 {4 2 3}]
    set core [matrix_stamp $core $q2 {6 5 4}]
    set off [lindex $bypass(off) $f]
    set total [matrix_stamp $core $off {0 1 7}]

    # The off bypass goes into the high-gain fits. As a separate two-port its
    # reverse path would feed RFOUT back to RFIN through the model's
    # phase-free transfer, which read the gain 0.07 dB high at tt.
    set load [list 0.02 [expr {$omega*$mixer}]]
    set nodes [network_terminated $total {1.0 0.0} $load]
    set input [c/ [c- {1.0 0.0} [lindex $nodes 0]] {50.0 0.0}]
    set zin [c/ [lindex $nodes 0] $input]
    set yout [network_output_admittance $total]
    set base [lindex $nodes 2]
    set rx [expr {[cabs $base]/[cabs $input]}]
    set gm [expr {[cabs [c* [lindex $nodes 1] [c+ $yout $load]]]/[cabs $base]}]
    set s21 [network_s21 $total [list 0.0 [expr {$omega*$mixer}]]]

    # low gain: the core with Q1 off and the bypass on, nodes rfin rfout gser.
    # The core's shunt forms are taken with gser held, and the rest of the
    # circuit reduced to RFIN and RFOUT is the model's bypass.
    set core_low [lindex $core_low_matrices $f]
    set zin_low [c/ {1.0 0.0} [lindex $core_low 0 0]]
    set yout_low [lindex $core_low 1 1]
    set total_low [matrix_stamp $core_low [lindex $bypass(on) $f] {0 1 2}]
    set s21_low [network_s21 $total_low [list 0.0 [expr {$omega*$mixer}]]]
    set reduced {}
    foreach i {0 1} {
        set row {}
        foreach j {0 1} {
            set entry [c- [lindex $total_low $i $j] [c/ [c* [lindex $total_low $i 2] [lindex $total_low 2 $j]] [lindex $total_low 2 2]]]
            if {$i == $j} { set entry [c- $entry [lindex $core_low $i $i]] }
            lappend row $entry
        }
        lappend reduced $row
    }

    # Q1 and Q2 as bare transconductances, as finding 16 of the design review warns
    set bare [lindex $network_matrices $f]
    foreach device [list $q1 $q2] terminals {{4 2 3} {6 5 4}} {
        set transconductance [list [cabs [lindex $device 0 1]] 0.0]
        lassign $terminals collector control emitter
        set bare [matrix_add_at $bare $collector $control $transconductance]
        set bare [matrix_add_at $bare $collector $emitter [cscale $transconductance -1.0]]
        set bare [matrix_add_at $bare $emitter $control [cscale $transconductance -1.0]]
        set bare [matrix_add_at $bare $emitter $emitter $transconductance]
    }
    set bare [matrix_stamp $bare $off {0 1 7}]
    set bare_s21 [network_s21 $bare [list 0.0 [expr {$omega*$mixer}]]]
    lappend results [dict create omega $omega zin $zin yout $yout rx $rx gm $gm s21 $s21 bare_s21 $bare_s21 \
        zin_low $zin_low yout_low $yout_low s21_low $s21_low bypass_low $reduced]
}
set centre [lindex $results 1]
set blocks_s21_db [expr {20*log10([cabs [dict get $centre s21]])}]
set blocks_s21_low_db [expr {20*log10([cabs [dict get $centre s21_low]])}]
set bare_s21_db [expr {20*log10([cabs [dict get $centre bare_s21]])}]

# Reactance (or susceptance) VALUE at omega0 with SLOPE over the band, as
# a omega - b/omega. A form with a negative element falls back to the one
# element that gives VALUE at 2.44 GHz.
proc fit_pair {value slope omega} {
    set a [expr {($value/$omega + $slope)/2}]
    set b [expr {($slope - $value/$omega)*$omega*$omega/2}]
    if {$a >= 0 && $b >= 0} { return [list $a $b] }
    if {$value >= 0} { return [list [expr {$value/$omega}] 0.0] }
    return [list 0.0 [expr {-$value*$omega}]]
}

proc band_slope {results key part} {
    set low [lindex $results 0]
    set high [lindex $results end]
    expr {([lindex [dict get $high $key] $part] - [lindex [dict get $low $key] $part])/([dict get $high omega] - [dict get $low omega])}
}

# series R-L-C at the input, where 1 F stands for no capacitor
lassign [fit_pair [lindex [dict get $centre zin] 1] [band_slope $results zin 1] $omega0] lin elastance
set cin [expr {$elastance > 0 ? 1/$elastance : 1.0}]

# parallel G-C-L at the output, where 1 H stands for no coil
lassign [fit_pair [lindex [dict get $centre yout] 1] [band_slope $results yout 1] $omega0] cout inverse
set lout [expr {$inverse > 0 ? 1/$inverse : 1.0}]

# the same forms for the core in low gain
lassign [fit_pair [lindex [dict get $centre zin_low] 1] [band_slope $results zin_low 1] $omega0] lin_low elastance
set cin_low [expr {$elastance > 0 ? 1/$elastance : 1.0}]
lassign [fit_pair [lindex [dict get $centre yout_low] 1] [band_slope $results yout_low 1] $omega0] cout_low inverse
set lout_low [expr {$inverse > 0 ? 1/$inverse : 1.0}]
if {[lindex [dict get $centre zin_low] 0] <= 0} { error "the core's input resistance in low gain is not positive" }

# the bypass on as the macro loads it, at 2.44 GHz as G + C d/dt, one pair an entry
set bypass_values [dict create]
set matrix [dict get $centre bypass_low]
foreach i {0 1} {
    foreach j {0 1} {
        lassign [lindex $matrix $i $j] g b
        set entry "[expr {$i + 1}][expr {$j + 1}]"
        dict set bypass_values g$entry $g
        dict set bypass_values c$entry [expr {$b/$omega0}]
    }
}

# CUBIC TERM OF Q1 WITH ITS DEGENERATION
ngspice_result $dir input_device
set device_iip3_dbm [lindex [twotone_intercept [file join $dir input_device.txt] $tone_dbm] 0]
set device_tone [dict get [twotone_spectrum [file join $dir input_device.txt] 243] 243]
set zin [dict get $centre zin]
set input_at_intercept [expr {[emf_of_dbm $device_iip3_dbm]/[cabs [c+ $zin {50.0 0.0}]]}]
set vip3 [expr {[dict get $centre rx]*$input_at_intercept}]

# SLOW COMPRESSION OF Q1 WITH ITS BIAS
# One tone at the top of the tester's range for 250 ns, read in windows of
# 25 ns (61 carrier cycles). What the cubic term does not explain of the
# settled loss is the bias's share.
ngspice_result $dir input_drive
lassign [wrdata_read [file join $dir input_drive.txt] 1] scale current
set envelope {}
for {set window 0} {$window < 10} {incr window} {
    set from [expr {$window*25e-9}]
    set re 0.0; set im 0.0; set count 0
    foreach time $scale value $current {
        if {$time < $from || $time >= $from + 25e-9} continue
        set phase [expr {2*acos(-1)*$f0*$time}]
        set re [expr {$re + $value*cos($phase)}]
        set im [expr {$im + $value*sin($phase)}]
        incr count
    }
    if {$count < 100} { error "input_drive: $count samples in window $window" }
    lappend envelope [expr {2*hypot($re, $im)/$count}]
}
set settled [expr {([lindex $envelope end] + [lindex $envelope end-1])/2}]
set emf_ratio [expr {pow(10, ($drive_dbm - $tone_dbm)/20.0)}]
set small_signal [expr {$device_tone*$emf_ratio}]

# fundamental of the cubic term alone at this drive
set swing [expr {[dict get $centre rx]*[emf_of_dbm $drive_dbm]/[cabs [c+ $zin {50.0 0.0}]]}]
set saturation [expr {$vip3/2}]
set sum 0.0
for {set n 0} {$n < 360} {incr n} {
    set angle [expr {2*acos(-1)*($n + 0.5)/360}]
    set sum [expr {$sum + $saturation*tanh($swing*sin($angle)/$saturation)*sin($angle)}]
}
set fast [expr {2*$sum/360/$swing}]
set bias_share [expr {min(1.0, $settled/$small_signal/$fast)}]
set mbias [expr {(1/$bias_share - 1)/($swing*$swing/2)}]

# time for the envelope to fall 1 - 1/e of its way, from the first window's centre
set first [lindex $envelope 0]
set target [expr {$settled + ($first - $settled)/exp(1)}]
set tbias 25e-9
for {set window 1} {$window < [llength $envelope]} {incr window} {
    set now [lindex $envelope $window]
    set before [lindex $envelope [expr {$window - 1}]]
    if {$now <= $target && $before > $target} {
        set tbias [expr {($window - 1 + ($before - $target)/($before - $now))*25e-9}]
        break
    }
}

# NOISE
set text [ngspice_result $dir noise]
set nf_db [log_value [log_values $text] nf_db]

# DETECTOR LAW
set text [ngspice_result $dir detector_law]
set law [log_values $text]
set vrep [log_value $law rep_level]
set rtest [log_value $law rtest]
set held {}
for {set k 0} {$k < [llength $amplitudes]} {incr k} { lappend held [log_value $law held$k] }
set fall_slew [expr {[log_value $law fall_step]/[log_value $law fall_time]}]
set voff [lindex $held 0]
if {$fall_slew <= 0} { error "the detector's level does not fall when the tone stops" }

# n and k of held = n vt ln I0(k A/(n vt)) + voff, least squares over a grid of n
proc bessel_i0 {x} {
    set sum 1.0; set term 1.0
    for {set m 1} {$m < 200} {incr m} {
        set term [expr {$term*($x/2.0)*($x/2.0)/($m*$m)}]
        set sum [expr {$sum + $term}]
        if {$term < 1e-15*$sum} break
    }
    return $sum
}
proc detector_law {amplitude k n vt} {
    expr {$n*$vt*log([bessel_i0 [expr {$k*$amplitude/($n*$vt)}]])}
}

set best {}
for {set n 0.90} {$n <= 1.601} {set n [expr {$n + 0.01}]} {
    set ks {}
    for {set k 1} {$k < [llength $amplitudes]} {incr k} {
        set target [expr {[lindex $held $k] - $voff}]
        if {$target <= 0} { error "the detector does not rise at [lindex $amplitudes $k] V" }
        set lower 0.0; set upper 4.0
        for {set step 0} {$step < 60} {incr step} {
            set middle [expr {($lower + $upper)/2}]
            if {[detector_law [lindex $amplitudes $k] $middle $n $vt] < $target} { set lower $middle } else { set upper $middle }
        }
        lappend ks $middle
    }
    set mean [expr {[tcl::mathop::+ {*}$ks]/[llength $ks]}]
    set error 0.0
    for {set k 1} {$k < [llength $amplitudes]} {incr k} {
        set miss [expr {abs([detector_law [lindex $amplitudes $k] $mean $n $vt] + $voff - [lindex $held $k])}]
        set error [expr {max($error, $miss)}]
    }
    if {$best eq "" || $error < [lindex $best 2]} { set best [list $mean $n $error] }
}
lassign $best kdet ndet law_error

# the hold node falls at n vt / tdet in the model
set tdet [expr {$ndet*$vt/$fall_slew}]

# PARAMETERS
set values [dict create rin [lindex $zin 0] lin $lin cin $cin \
    rx [dict get $centre rx] gm [dict get $centre gm] vip3 $vip3 mbias $mbias tbias $tbias \
    gout [lindex [dict get $centre yout] 0] cout $cout lout $lout nf $nf_db \
    kdet $kdet ndet $ndet tdet $tdet vrep $vrep voff $voff rtest $rtest idd $idd \
    rin_low [lindex [dict get $centre zin_low] 0] lin_low $lin_low cin_low $cin_low \
    gout_low [lindex [dict get $centre yout_low] 0] cout_low $cout_low lout_low $lout_low \
    vbyp $vbyp idd_low $idd_low]
set values [dict merge $values $bypass_values]
params_write [file join $dir spelt.params] $values "SPELT model parameters at corner $corner, written by benches/model.tcl from block runs\non the netlist that signoff simulates"
set values [params_read [file join $dir spelt.params]]

# THE MODEL
lassign [model_sparam $dir $values] model_s21_db model_s11_db
lassign [model_sparam $dir $values "" 0] model_s21_low_db model_s11_low_db

# low gain, one tone a run from -10 to +20 dBm
set powers {}
for {set power -10} {$power <= 20} {incr power} { lappend powers $power }
set model_low_sweep [model_compression $dir $values 0 $powers]
set model_p1db_low_dbm [one_db_point $model_low_sweep]

set text [ngspice_run $dir model_noise [model_deck "SPELT model, noise figure" $values "vtest test 0 0
$noise_bench"]]
set model_nf_db [log_value [log_values $text] nf_db]

ngspice_run $dir model_twotone [model_deck "SPELT model, two tones" $values "vtest test 0 0
[twotone_bench [file join $dir model_twotone.txt] $tone_dbm]"]
set model_iip3_dbm [lindex [twotone_intercept [file join $dir model_twotone.txt] $tone_dbm] 0]

# detector slope as benches/detector.sp reads it, on the model
set text [ngspice_run $dir model_detector [model_deck "SPELT model, detector slope" $values "vtest test 0 3.3
bsource src 0 v = sin(2*pi*2.44e9*time) * (time < 100n ? 0 :
+ time < 225n ? 15.89m : time < 350n ? 20.00m : time < 475n ? 25.18m :
+ time < 600n ? 31.70m : time < 725n ? 39.91m : 50.24m)
rs src rfin 50
rmixer rfout 0 50
cmixer rfout 0 150f
rtester atest 0 1meg
ctester atest 0 20p
.control
tran 15p 850n
linearize v(atest)
wrdata [file join $dir model_detector.txt] v(atest)
.endc"]]
lassign [detector_slope [file join $dir model_detector.txt] 100e-9 125e-9 6 2] model_slope

# THE TRANSISTORS AT 2.44 GHZ
# S21 and S11 of the whole macro in one gain, the middle of three points in band
proc transistor_sparams {run title gain} {
    global dir netlist
    set text [ngspice_run $dir $run [macro_deck $title $netlist "v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
cmixer rfout 0 150f
.control
sp lin 3 2.40e9 2.48e9
let s21db = db(s_2_1)
let s11db = db(s_1_1)
print s21db\[1\] s11db\[1\]
.endc" $gain]]
    set values [log_values $text]
    list [log_value $values {s21db[1]}] [log_value $values {s11db[1]}]
}
lassign [transistor_sparams transistors "SPELT transistors, S-parameters at 2.44 GHz" "{vdd}"] transistor_s21_db
lassign [transistor_sparams transistors_low "SPELT transistors in low gain, S-parameters at 2.44 GHz" 0] \
    transistor_s21_low_db transistor_s11_low_db

} message]} {
    puts stderr "model: $message"
    exit 1
}

# FIGURES
puts [format "gain_error_db = %.6f" [expr {abs($model_s21_db - $transistor_s21_db)}]]
puts [format "iip3_dbm = %.3f" $model_iip3_dbm]
puts [format "model_s21_db = %.5f" $model_s21_db]
puts [format "blocks_s21_db = %.4f" $blocks_s21_db]
puts [format "transistor_s21_db = %.5f" $transistor_s21_db]
puts [format "bare_gm_error_db = %.3f" [expr {abs($bare_s21_db - $transistor_s21_db)}]]
puts [format "model_s11_db = %.3f" $model_s11_db]
puts [format "model_nf_db = %.3f" $model_nf_db]
puts [format "model_detector_slope_mv_db = %.3f" $model_slope]
puts [format "input_device_iip3_dbm = %.3f" $device_iip3_dbm]
puts [format "bias_compression_db = %.3f" [expr {-20*log10($bias_share)}]]
puts [format "p1db_low_model_dbm = %.3f" $model_p1db_low_dbm]
puts [format "model_s21_low_db = %.4f" $model_s21_low_db]
puts [format "blocks_s21_low_db = %.4f" $blocks_s21_low_db]
puts [format "transistor_s21_low_db = %.4f" $transistor_s21_low_db]
puts [format "gain_error_low_db = %.4f" [expr {abs($model_s21_low_db - $transistor_s21_low_db)}]]
puts [format "model_s11_low_db = %.3f" $model_s11_low_db]
puts [format "transistor_s11_low_db = %.3f" $transistor_s11_low_db]
puts [format "bypass_p1db_amplitude_v = %.4f" $bypass_a1db]
puts [format "supply_current_low_ma = %.4f" [expr {$idd_low*1e3}]]
puts [format "detector_law_error_mv = %.3f" [expr {$law_error*1e3}]]
puts [format "supply_current_ma = %.4f" [expr {$idd*1e3}]]

# figure of merit of section 5.4, equation 34, of the reference paper: power
# gain, IIP3 in mW, the macro's DC power in mW and the noise factor, all at 2.44 GHz
set power_mw [expr {$env(SIGNOFF_VDD)*$idd*1e3}]
set fom [expr {10*log10(pow(10, $transistor_s21_db/10)*pow(10, $model_iip3_dbm/10)/($power_mw*pow(10, $nf_db/10)))}]
puts [format "dc_power_mw = %.3f" $power_mw]
puts [format "fom_db = %.3f" $fom]
