set status [catch {

# DEVICE SIZES
# As in schematics/test_mux.sch, widths in um and totals over nf fingers.
set devices {
    MND  {sg13_hv_nmos w 40 l 0.45 nf 8}
    MNE  {sg13_hv_nmos w 40 l 0.45 nf 8}
    MNR  {sg13_hv_nmos w 40 l 0.45 nf 8}
    MPD  {sg13_hv_pmos w 80 l 0.45 nf 16}
    MPE  {sg13_hv_pmos w 80 l 0.45 nf 16}
    MPR  {sg13_hv_pmos w 80 l 0.45 nf 16}
    MPIT {sg13_hv_pmos w 4  l 0.45 nf 1}
    MNIT {sg13_hv_nmos w 2  l 0.45 nf 1}
    MPIE {sg13_hv_pmos w 4  l 0.45 nf 1}
    MNIE {sg13_hv_nmos w 2  l 0.45 nf 1}
    MCD  {sg13_hv_nmos w 1  l 0.45 nf 1}
    MCR  {sg13_hv_nmos w 1  l 0.45 nf 1}
    MCM  {sg13_hv_nmos w 1  l 0.45 nf 1}
    MPG1 {sg13_hv_pmos w 8  l 0.45 nf 1}
    MPG2 {sg13_hv_pmos w 8  l 0.45 nf 1}
    MNG1 {sg13_hv_nmos w 2  l 0.45 nf 1}
    MNG2 {sg13_hv_nmos w 2  l 0.45 nf 1}
}
source [file join [file dirname [file normalize [info script]]] draw.tcl]

cellname create test_mux
load test_mux

# FLOOR PLAN
# PMOS row above, NMOS row below, with a channel of M3 tracks between them.
# The DET and REP columns are mirror images about x = 0, the EN gate
# (MPE, MNE) on the axis; the inverters, clamps and gain gate stand at the
# ends of the rows. Every small device sits flush with its row's channel edge.
set column 17.5
set xs(MPD) [expr {-$column}]
set xs(MND) [expr {-$column}]
set xs(MPE) 0.0
set xs(MNE) 0.0
set xs(MPR) $column
set xs(MNR) $column
array set xs {MPIT -30.0 MPIE -35.0 MPG1 30.0 MPG2 35.0}
array set xs {MCD -28.5 MNIT -33.0 MNIE -37.5 MCM -42.0 MCR 28.5 MNG1 33.0 MNG2 37.5}
set pmos_names {MPD MPE MPR MPIT MPIE MPG1 MPG2}
set nmos_names {MND MNE MNR MCD MNIT MNIE MCM MCR MNG1 MNG2}
set big_dy 3.17 ;# ring half height of the 5 um fingers
set x_left -46.0
set x_right 41.0

proc half_height {name} {
    expr {[mos_finger $name] / 2.0 + 0.67}
}

# CHANNEL TAPS
# A tap is a vertical M2 from a device down (p, the PMOS half of the
# channel) or up (n) to its net's track: net half x1 x2 kind, kind being
# gate, exit (the y of the device centre), via (a vertical drawn elsewhere),
# link (M4 between the halves) or pin (the track runs to the edge).
set taps {}
proc tap_at {net half x1 x2 kind {device ""}} {
    lappend ::taps [list $net $half $x1 $x2 $kind $device]
}
proc gate_tap {name net} {
    set half [expr {[lsearch $::pmos_names $name] >= 0 ? "p" : "n"}]
    set width [expr {[size $name nf] > 1 ? 0.5 : 0.415}]
    tap_at $net $half [expr {$::xs($name) - $width}] [expr {$::xs($name) + $width}] gate $name
}

# Exit of a single-finger device's strip (0 left, 1 right) on M2, away from
# the device on that strip's side; returns the exit vertical's x range.
proc exit_x {name strip} {
    set x $::xs($name)
    expr {$strip ? [list [expr {$x + 1.305}] [expr {$x + 1.905}]] : [list [expr {$x - 1.905}] [expr {$x - 1.305}]]}
}
proc exit_tap {name strip net} {
    set half [expr {[lsearch $::pmos_names $name] >= 0 ? "p" : "n"}]
    tap_at $net $half {*}[exit_x $name $strip] exit $name
}

foreach {name net} {MPD TESTB MPE ENB MPR TEST MPIT TEST MPIE EN MPG1 GAIN MPG2 ENB} {
    gate_tap $name $net
}
foreach {name net} {MND TEST MNE EN MNR TESTB MCD ENB MNIT TEST MNIE EN MCM ENB MCR ENB MNG1 GAIN MNG2 ENB} {
    gate_tap $name $net
}
exit_tap MPIT 0 TESTB
exit_tap MPIE 0 ENB
exit_tap MPG2 1 GAINB
exit_tap MNIT 0 TESTB
exit_tap MNIE 0 ENB
exit_tap MCM 0 MID
tap_at GAINB n 34.95 35.55 exit MNG1
set mid_x 8.75
tap_at MID n [expr {-$mid_x - 0.5}] [expr {-$mid_x + 0.5}] via
foreach {net x} {TEST -22.0 TESTB -23.5 EN -35.0 ENB -12.0 GAIN 31.5 GAINB 38.5} {
    tap_at $net p [expr {$x - 0.4}] [expr {$x + 0.4}] link
    tap_at $net n [expr {$x - 0.4}] [expr {$x + 0.4}] link
}
foreach {net x} [list EN $x_left TEST $x_left GAIN $x_right GAINB $x_right] {
    tap_at $net n $x $x pin
}

# TRACK ASSIGNMENT
# Nets of one half whose spans do not overlap share a track; track 0 of each
# half lies next to its row.
set pitch 1.4
foreach half {p n} {
    set spans {}
    set nets {}
    foreach t $taps {
        if {[lindex $t 1] eq $half} {
            lappend nets [lindex $t 0]
        }
    }
    foreach net [lsort -unique $nets] {
        set x1 1e9
        set x2 -1e9
        foreach t $taps {
            lassign $t tnet thalf a b
            if {$tnet eq $net && $thalf eq $half} {
                set x1 [expr {min($x1, $a)}]
                set x2 [expr {max($x2, $b)}]
            }
        }
        lappend spans [list $net [expr {$x1 - 0.2}] [expr {$x2 + 0.2}]]
    }
    set ends {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] > $x1 - 0.6} {
            incr slot
        }
        if {$slot == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $slot $x2
        }
        set track($half,$net) [list $slot $x1 $x2]
    }
    set slots($half) [llength $ends]
}

# Row heights follow from the channel: NMOS row at y = 0, PMOS row above.
set channel_n [expr {$big_dy + 0.34 + 0.9}]
set channel_p [expr {$channel_n + ($slots(n) + $slots(p)) * $pitch + 0.4}]
set row_p [expr {$channel_p + 0.69 + 0.3 + $big_dy}]
proc track_y {half net} {
    set slot [lindex $::track($half,$net) 0]
    if {$half eq "n"} {
        expr {$::channel_n + $::pitch * ($slot + 0.5)}
    } else {
        expr {$::channel_p - $::pitch * ($slot + 0.5)}
    }
}

# DEVICES
foreach name $pmos_names {
    set ys($name) [expr {$row_p - $big_dy + [half_height $name]}]
    device $name $xs($name) $ys($name)
}
foreach name $nmos_names {
    set ys($name) [expr {$big_dy - [half_height $name]}]
    device $name $xs($name) $ys($name)
}

# SINGLE-FINGER WIRING
# A strip reaches M2 by one Via1 at the device's centre; a supply strip is
# tied to its own guard ring on M1.
proc strip_x {name strip} {
    expr {$::xs($name) + ($strip ? 0.415 : -0.415)}
}
proc strip_via {name strip} {
    set x [strip_x $name $strip]
    rect via1 [expr {$x - 0.1}] [expr {$::ys($name) - 0.1}] [expr {$x + 0.1}] [expr {$::ys($name) + 0.1}]
}
proc strip_exit {name strip} {
    strip_via $name $strip
    set x [strip_x $name $strip]
    lassign [exit_x $name $strip] x1 x2
    set inner [expr {$strip ? $x - 0.15 : $x + 0.15}]
    set outer [expr {$strip ? $x2 : $x1}]
    rect m2 $inner [expr {$::ys($name) - 0.3}] $outer [expr {$::ys($name) + 0.3}]
}
proc strip_tie {name strip} {
    set x [strip_x $name $strip]
    set ring [expr {$::xs($name) + ($strip ? 0.925 : -0.925)}]
    rect m1 $x [expr {$::ys($name) - 0.2}] $ring [expr {$::ys($name) + 0.2}]
}
foreach {name strip} {MPIT 0 MPIE 0 MPG2 1 MNIT 0 MNIE 0 MCM 0} {
    strip_exit $name $strip
}
foreach {name strip} {MPIT 1 MPIE 1 MPG1 0 MNIT 1 MNIE 1 MCM 1 MCD 0 MCR 1 MNG1 0 MNG2 1} {
    strip_tie $name $strip
}
# gain_nor, MPG1 to MPG2, and GAINB, MNG1 to MNG2, strip to strip
foreach {left right} {MPG1 MPG2 MNG1 MNG2} {
    strip_via $left 1
    strip_via $right 0
    rect m2 [expr {[strip_x $left 1] - 0.15}] [expr {$ys($left) - 0.3}] [expr {[strip_x $right 0] + 0.15}] [expr {$ys($left) + 0.3}]
}
net_label gain_nor m2 [expr {$xs(MPG1) + 1.5}] [expr {$ys(MPG1) - 0.3}] [expr {$xs(MPG1) + 2.0}] [expr {$ys(MPG1) + 0.3}]

# TRANSMISSION GATES
# Each big device carries its outer net on the half of its fingers away
# from the channel and MID on the half next to it, so MID runs straight
# through both rows and joins them in the two gaps beside the EN gate.
# DET and REP come down the outer sides of their columns to the clamps.
set reach [expr {8 * 0.83 + 0.15}]
foreach name {MPD MPE MPR} {
    mos_bus $name 1 bottom [expr {-$column - $reach}] [expr {$column + $reach}]
}
foreach name {MND MNE MNR} {
    mos_bus $name 1 top [expr {-$column - $reach}] [expr {$column + $reach}]
}
foreach side {-1 1} {
    set x [expr {$side * $mid_x}]
    rect m2 [expr {$x - 0.5}] 0.3 [expr {$x + 0.5}] [expr {$row_p - 0.3}]
}
net_label MID m2 [expr {$mid_x - 0.5}] [expr {$channel_n - 0.5}] [expr {$mid_x + 0.5}] $channel_n

set outer [expr {$column + 7.23}]
foreach {side pmos nmos net} {-1 MPD MND DET 1 MPR MNR REP} {
    set x1 [expr {$side * ($outer + 0.6)}]
    set x2 [expr {$side * ($outer + 1.6)}]
    set x_in [expr {$side * ($column - $reach)}]
    mos_bus $pmos 0 top $x2 $x_in
    mos_bus $nmos 0 bottom $x2 [expr {$side * ($column - 4.0)}]
    rect m2 $x1 [expr {-[mos_finger $nmos] / 2.0 + 0.3}] $x2 [expr {$row_p + [mos_finger $pmos] / 2.0 - 0.3}]
    set clamp [expr {$side < 0 ? "MCD" : "MCR"}]
    set strip [expr {$side < 0 ? 1 : 0}]
    strip_via $clamp $strip
    rect m2 [expr {[strip_x $clamp $strip] + $side * 0.15}] [expr {$ys($clamp) - 0.3}] $x1 [expr {$ys($clamp) + 0.3}]
    pin_label $net m2 [lindex [lsort -real [list $x1 $x2]] 0] [expr {$channel_n - 1.0}] [lindex [lsort -real [list $x1 $x2]] 1] $channel_n
}

# ATEST on M4 over the EN gate, from MPE's upper half to MNE's lower half
mos_bus MPE 0 top -7.0 7.0
mos_bus MNE 0 bottom -3.5 3.5
set atest_top [list -1.0 [expr {$row_p + 0.3}] 1.0 [expr {$row_p + 2.2}]]
set atest_bottom {-1.0 -2.2 1.0 -0.3}
stack {*}$atest_top 2 4
stack {*}$atest_bottom 2 4
rect m4 -1.0 -2.2 1.0 [expr {$row_p + 2.2}]
pin_label ATEST m4 -1.0 [expr {$channel_n + 1.0}] 1.0 [expr {$channel_n + 2.0}]

# CHANNEL
foreach key [array names track] {
    lassign [split $key ,] half net
    lassign $track($key) slot x1 x2
    set y [track_y $half $net]
    rect m3 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
}
foreach t $taps {
    lassign $t net half x1 x2 kind name
    set y [track_y $half $net]
    switch $kind {
        gate {
            set h [expr {[mos_finger $name] / 2.0}]
            set y0 [expr {$half eq "p" ? $ys($name) - $h - 0.2 : $ys($name) + $h + 0.2}]
            rect m2 $x1 $y0 $x2 [expr {$y + ($half eq "p" ? -0.4 : 0.4)}]
            via 2 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
        }
        exit {
            rect m2 $x1 $ys($name) $x2 [expr {$y + ($half eq "p" ? -0.4 : 0.4)}]
            via 2 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
        }
        via {
            via 2 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
        }
        link {
            if {$half eq "p"} {
                set y_n [track_y n $net]
                rect m4 $x1 [expr {$y_n - 0.4}] $x2 [expr {$y + 0.4}]
                via 3 $x1 [expr {$y_n - 0.4}] $x2 [expr {$y_n + 0.4}]
                via 3 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
            }
        }
        pin {
            set x_in [expr {$x1 < 0 ? $x1 + 1.5 : $x1 - 1.5}]
            pin_label $net m3 [expr {min($x1, $x_in) - 0.2}] [expr {$y - 0.4}] [expr {max($x1, $x_in) + 0.2}] [expr {$y + 0.4}]
        }
    }
}
foreach {net x} {TESTB -32.0 ENB -16.0} {
    set y [track_y p $net]
    net_label $net m3 [expr {$x - 0.5}] [expr {$y - 0.4}] $x [expr {$y + 0.4}]
}

# SUPPLY RAILS
# Every PMOS guard ring runs up to the VDD rail on M1, every NMOS ring down
# to the VSS rail. The straps stay under 0.3 um wide, because a wide M1
# would need 0.22 um from the gate bars inside the rings (M1.e).
set vdd_y [expr {$row_p + 7.0}]
set vss_y [expr {-$big_dy - 0.6}]
rect m1 $x_left $vdd_y $x_right [expr {$vdd_y + 1.6}]
rect m1 $x_left [expr {$vss_y - 1.6}] $x_right $vss_y
proc straps {name y_from y_to} {
    lassign [mos_ring $name] x1 y1 x2 y2
    foreach x [list [expr {$x1 + 0.13}] $::xs($name) [expr {$x2 - 0.13}]] {
        rect m1 [expr {$x - 0.13}] $y_from [expr {$x + 0.13}] $y_to
    }
}
foreach name $pmos_names {
    lassign [mos_ring $name] x1 y1 x2 y2
    straps $name [expr {$y2 - 0.08}] $vdd_y
}
foreach name $nmos_names {
    lassign [mos_ring $name] x1 y1 x2 y2
    straps $name $vss_y [expr {$y1 + 0.08}]
}
pin_label VDD m1 $x_left $vdd_y [expr {$x_left + 2.0}] [expr {$vdd_y + 1.6}]
pin_label VSS m1 $x_left [expr {$vss_y - 1.6}] [expr {$x_left + 2.0}] $vss_y

# OUTPUT
select top cell
puts "test_mux: [box values] um"
cif ostyle gdsii
cd $out_dir
gds write test_mux

magic_drc test_mux

} message]
if {$status} {
    puts stderr "test_mux.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
