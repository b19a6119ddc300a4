set status [catch {

# DEVICE SIZES
# As in schematics/bias_ref.sch, widths in um and totals over nf fingers.
# The mirror's 20 units and their dummies share one finger, 20 um by 4 um.
set units {MR1 MR2 MA1 MR3 MR4 MR5 MD1 MB1 MR6 MR7 MR8 MR9 MB2 MR10 MR11 MR12 MR13 MA2 MR14 MR15}
set devices {}
foreach name $units {
    lappend devices $name {sg13_hv_pmos w 320 l 4 nf 16}
}
foreach name {DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7} {
    lappend devices $name {sg13_hv_pmos w 40 l 4 nf 2}
}
lappend devices \
    MS1 {sg13_hv_pmos w 40  l 4    nf 2} \
    MS3 {sg13_hv_pmos w 1   l 1    nf 1} \
    ME1 {sg13_hv_pmos w 2   l 0.5  nf 1} \
    ME2 {sg13_hv_pmos w 2   l 0.5  nf 1} \
    MG  {sg13_hv_pmos w 40  l 0.45 nf 4} \
    MNA {sg13_hv_nmos w 40  l 1    nf 4} \
    MNB {sg13_hv_nmos w 40  l 1    nf 4} \
    MGD {sg13_hv_nmos w 0.5 l 10   nf 1} \
    MGS {sg13_hv_nmos w 2   l 0.45 nf 1} \
    R1  {rppd  w 2 l 10.5 segments 2} \
    RGG {rhigh w 1 l 110  segments 4} \
    CGG {cap_cmim w 51.6 l 51.6}
source [file join [file dirname [file normalize [info script]]] draw.tcl]

# MS2 is made here without a guard ring: its 0.3 um strips hold no Via1
# between the gate bars, so they leave sideways on M1, and a substrate tie
# runs beside it instead.
set devices [concat $devices {MS2 {sg13_hv_nmos w 0.3 l 50 nf 1}}]
set cell(MS2) [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.3 l 50 nf 1 \
    guard 0 conn_gates 1 viasrc 0 viadrn 0]
# Without the ring, the thick-oxide marker would stop inside the gate
# contacts, so a mask hint carries it over the whole device.
load $cell(MS2)
property MASKHINTS_THKOX "-25.95 -0.95 25.95 0.95"

cellname create bias_ref
load bias_ref

# MOS GEOMETRY
proc half_span {name} {
    expr {[size $name nf] / 2.0 * [mos_pitch $name]}
}
proc half_finger {name} {
    expr {[mos_finger $name] / 2.0}
}
proc gate_bar {name side} {
    lassign $::origin($name) x y
    set h [half_finger $name]
    if {$side eq "top"} {
        list [expr {$y + $h + 0.075}] [expr {$y + $h + 0.365}]
    } else {
        list [expr {$y - $h - 0.365}] [expr {$y - $h - 0.075}]
    }
}

# Single-finger strips: one Via1 at the centre and an M2 exit sideways, or
# an M1 tie to the device's own ring.
proc strip_at {name strip} {
    lassign $::origin($name) x
    expr {$x + ($strip ? 0.5 : -0.5) * [mos_pitch $name]}
}
proc strip_exit {name strip {dy 0.0}} {
    lassign $::origin($name) x y
    set y [expr {$y + $dy}]
    set xs [strip_at $name $strip]
    rect via1 [expr {$xs - 0.1}] [expr {$y - 0.1}] [expr {$xs + 0.1}] [expr {$y + 0.1}]
    # M2 keeps 0.21 um from the gate bars, which a 0.5 um finger brings close.
    set hw [expr {min(0.3, [half_finger $name] - 0.135)}]
    lassign [mos_ring $name] x1 - x2
    if {$strip} {
        rect m2 [expr {$xs - 0.15}] [expr {$y - $hw}] [expr {$x2 + 0.9}] [expr {$y + $hw}]
        return [list [expr {$x2 + 0.3}] [expr {$x2 + 0.9}]]
    }
    rect m2 [expr {$x1 - 0.9}] [expr {$y - $hw}] [expr {$xs + 0.15}] [expr {$y + $hw}]
    list [expr {$x1 - 0.9}] [expr {$x1 - 0.3}]
}
proc strip_tie {name strip} {
    lassign $::origin($name) x y
    set y2 [expr {min(0.2, [half_finger $name] - 0.1)}]
    set y1 [expr {-$y2}]
    set xs [strip_at $name $strip]
    lassign [mos_ring $name] rx1 - rx2
    set ring [expr {$strip ? $rx2 - 0.08 : $rx1 + 0.08}]
    rect m1 $xs [expr {$y + $y1}] $ring [expr {$y + $y2}]
}

# Narrow straps from a ring to a rail. They stay under 0.3 um wide, because
# a wide M1 would need 0.22 um from the gate bars inside the ring (M1.e).
proc straps {name side y_to} {
    lassign [mos_ring $name] x1 y1 x2 y2
    set y [expr {$side eq "top" ? $y2 - 0.08 : $y1 + 0.08}]
    foreach x [list [expr {$x1 + 0.13}] [expr {($x1 + $x2) / 2.0}] [expr {$x2 - 0.13}]] {
        rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $y_to
    }
}

# CHANNELS
# Every net crosses a channel on an M4 track. A tap is a vertical on M2 or
# M3 from a device to its net's track, with the vias to M4 at the track:
# channel net x1 x2 layer y_from. Nets that meet no other in a channel's
# span share a track.
set taps {}
proc tap_at {channel net x1 x2 layer y_from} {
    lappend ::taps [list $channel $net $x1 $x2 $layer $y_from]
}
set track_pitch 1.6
proc allocate {channel first} {
    set nets {}
    foreach t $::taps {
        if {[lindex $t 0] eq $channel} {
            lappend nets [lindex $t 1]
        }
    }
    set spans {}
    foreach net [lsort -unique $nets] {
        set x1 1e9
        set x2 -1e9
        foreach t $::taps {
            lassign $t c n a b
            if {$c eq $channel && $n eq $net} {
                set x1 [expr {min($x1, $a)}]
                set x2 [expr {max($x2, $b)}]
            }
        }
        lappend spans [list $net [expr {$x1 - 0.3}] [expr {$x2 + 0.3}]]
    }
    # Nets in FIRST take a track each next to the channel's upper side.
    set ends {}
    foreach net $first {
        foreach span $spans {
            if {[lindex $span 0] eq $net} {
                lappend ends [lindex $span 2]
                set ::track($channel,$net) [list [expr {[llength $ends] - 1}] {*}[lrange $span 1 2]]
            }
        }
    }
    set reserved [llength $ends]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net x1 x2
        if {$net in $first} continue
        set slot $reserved
        while {$slot < [llength $ends] && [lindex $ends $slot] > $x1 - 1.0} {
            incr slot
        }
        if {$slot == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $slot $x2
        }
        set ::track($channel,$net) [list $slot $x1 $x2]
    }
    return [llength $ends]
}
proc track_y {channel net} {
    expr {$::channel_top($channel) - $::track_pitch * ([lindex $::track($channel,$net) 0] + 0.5)}
}
proc draw_channel {channel} {
    foreach key [array names ::track $channel,*] {
        set net [lindex [split $key ,] 1]
        lassign $::track($key) slot x1 x2
        set y [track_y $channel $net]
        rect m4 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    }
    foreach t $::taps {
        lassign $t c net x1 x2 layer y_from
        if {$c ne $channel} continue
        set y [track_y $channel $net]
        set level [string index $layer 1]
        if {$y_from ne ""} {
            set y_end [expr {$y_from > $y ? $y - 0.5 : $y + 0.5}]
            rect $layer $x1 $y_from $x2 $y_end
        }
        if {$level < 4} {
            stack $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}] $level 4
        } elseif {$level == 5} {
            via 4 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
        }
    }
}

# FLOOR PLAN
# The mirror array fills the upper part: four rows of five units, each row
# between two dummies, the units' rings abutting. Below it runs the main
# channel, and below that one row holds the small PMOS, the NMOS, the PTAT
# pair with R1, then RGG and CGG. Every device of that row hangs from y = 0.
set unit_pitch 71.1
set dummy_offset 40.44
set row_pitch 24.0
set rows {
    {MR12 MR13 MA2 MR14 MR15}
    {MR8 MR9 MB2 MR10 MR11}
    {MR5 MD1 MB1 MR6 MR7}
    {MR1 MR2 MA1 MR3 MR4}
}
set net_of [dict create]
foreach name $units {
    dict set net_of $name [dict get {MR iref_mirror MA casc MB gatep MD IDET} [string range $name 0 1]]
}

# BOTTOM ROW PLACEMENT
# Devices left to right from the cursor, each with 1.9 um for its exits on
# either side.
set cursor -44.0
proc place_next {name {gap 1.0}} {
    set dx [expr {[half_span $name] + 0.59}]
    set x [expr {$::cursor + 1.9 + $dx}]
    set y [expr {-[half_finger $name] - 0.67}]
    set ::cursor [expr {$x + $dx + 1.9 + $gap}]
    device $name $x $y
}
foreach name {MS1 MS3 ME1 ME2 MG} {
    place_next $name
}
set pmos_end $cursor
set cursor [expr {$cursor + 2.0}]
set nmos_start $cursor
foreach name {MGS MGD MS2 MNA MNB} {
    place_next $name
}

# Bottom-row taps into the main channel
proc gate_tap {name net {half 0.4} {offset 0.0}} {
    lassign $::origin($name) x
    lassign [gate_bar $name top] y1
    set x [expr {$x + $offset}]
    tap_at main $net [expr {$x - $half}] [expr {$x + $half}] m2 [expr {$y1 + 0.1}]
}
proc exit_tap {name strip net} {
    lassign [strip_exit $name $strip] x1 x2
    tap_at main $net $x1 $x2 m2 [lindex $::origin($name) 1]
}
foreach {name net} {MS3 run ME1 EN ME2 EN MGD gate_gain MGS gate_gain} {
    gate_tap $name $net
}
gate_tap MS1 gatep
gate_tap MG gate_gain
gate_tap MNA casc
gate_tap MNB casc
gate_tap MS2 VREG 1.0 -20.0
foreach {name strip net} {MS3 0 casc ME1 0 gatep ME2 0 run MGD 0 IREF MGS 0 iref_mirror} {
    exit_tap $name $strip $net
}
foreach {name strip} {MS3 1 ME1 1 ME2 1 MGD 1 MGS 1} {
    strip_tie $name $strip
}

# Multi-finger devices: the upper half's net leaves to the left, the lower
# half's to the right, each on M2 up the device's side.
foreach {name upper lower} {MS1 run VREG MG IREF iref_mirror MNA casc base MNB gatep collb} {
    lassign [mos_ring $name] x1 y1 x2 y2
    lassign [mos_strips $name 0] first
    set last [lindex [mos_strips $name 0] end]
    lassign [mos_bus $name 0 top [expr {$x1 - 0.9}] [expr {$last + 0.2}]] b1 b2
    tap_at main $upper [expr {$x1 - 0.9}] [expr {$x1 - 0.3}] m2 $b1
    lassign [mos_bus $name 1 bottom [expr {$first - 0.2}] [expr {$x2 + 0.9}]] b1 b2
    if {$lower eq "VREG"} {
        set ms1_vreg [list [expr {$x2 + 0.3}] [expr {$x2 + 0.9}] $b1]
    } else {
        tap_at main $lower [expr {$x2 + 0.3}] [expr {$x2 + 0.9}] m2 $b1
    }
}

# MS2: strips out sideways on M1, drain to a Via1 pad, source down to the tie
lassign $origin(MS2) ms2_x ms2_y
set drain_x [expr {$ms2_x - 25.19}]
set source_x [expr {$ms2_x + 25.19}]
rect m1 [expr {$drain_x - 1.2}] [expr {$ms2_y - 0.08}] [expr {$drain_x + 0.13}] [expr {$ms2_y + 0.08}]
rect m1 [expr {$drain_x - 1.2}] [expr {$ms2_y - 0.25}] [expr {$drain_x - 0.7}] [expr {$ms2_y + 0.25}]
rect m2 [expr {$drain_x - 1.2}] [expr {$ms2_y - 0.25}] [expr {$drain_x - 0.7}] [expr {$ms2_y + 0.25}]
via 1 [expr {$drain_x - 1.2}] [expr {$ms2_y - 0.25}] [expr {$drain_x - 0.7}] [expr {$ms2_y + 0.25}]
tap_at main run [expr {$drain_x - 1.2}] [expr {$drain_x - 0.7}] m2 $ms2_y
set ms2_tie [list [expr {$drain_x - 0.2}] [expr {$ms2_y - 2.3}] [expr {$source_x + 1.2}] [expr {$ms2_y - 1.7}]]
tap {*}$ms2_tie
rect m1 [expr {$source_x - 0.13}] [expr {$ms2_y - 0.08}] [expr {$source_x + 1.2}] [expr {$ms2_y + 0.08}]
rect m1 [expr {$source_x + 0.7}] [lindex $ms2_tie 1] [expr {$source_x + 1.2}] [expr {$ms2_y + 0.08}]

# PTAT PAIR
# QA in the middle of its eight QB units, a ring of dummies around them,
# substrate ties around the whole. Bases gather on M1 lines below each row,
# QB collectors on M2 lines above each row, and emitters on M3 bands over
# the rows, joined by M4 at the outer columns. QA's collector passes under
# its row's collector line to the base line above.
set hbt_pitch 6.7
set hbt_row 12.0
set hx [expr {$cursor + 5.2}]
set hy [expr {-4.3 - 3.78 - 4 * $hbt_row}]
proc hbt {column row} {
    list [expr {$::hx + $column * $::hbt_pitch}] [expr {$::hy + $row * $::hbt_row}]
}
set qb 0
for {set row 0} {$row <= 4} {incr row} {
    for {set column 0} {$column <= 4} {incr column} {
        lassign [hbt $column $row] x y
        if {$row == 0 || $row == 4 || $column == 0 || $column == 4} {
            place DQ${column}_$row npn13G2 $x $y
            rect m1 [expr {$x - 0.975}] [expr {$y - 1.26}] [expr {$x + 0.975}] [expr {$y + 1.26}]
            if {$column == 0} {
                rect m1 [expr {$x - 5.2}] [expr {$y - 0.5}] [expr {$x - 0.9}] [expr {$y + 0.5}]
            } elseif {$column == 4} {
                rect m1 [expr {$x + 0.9}] [expr {$y - 0.5}] [expr {$x + 5.2}] [expr {$y + 0.5}]
            } elseif {$row == 0} {
                rect m1 [expr {$x - 0.9}] [expr {$y - 5.3}] [expr {$x + 0.9}] [expr {$y - 1.1}]
            } else {
                rect m1 [expr {$x - 0.9}] [expr {$y + 1.1}] [expr {$x + 0.9}] [expr {$y + 5.7}]
            }
            continue
        }
        if {$row == 2 && $column == 2} {
            place QA npn13G2 $x $y
            rect m1 [expr {$x - 0.9}] [expr {$y + 1.0}] [expr {$x + 0.9}] [expr {$y + $hbt_row - 4.0}]
        } else {
            place QB[incr qb] npn13G2 $x $y
            rect m1 [expr {$x - 0.9}] [expr {$y + 1.0}] [expr {$x + 0.9}] [expr {$y + 5.0}]
            via 1 [expr {$x - 0.9}] [expr {$y + 4.0}] [expr {$x + 0.9}] [expr {$y + 5.0}]
        }
        rect m1 [expr {$x - 0.9}] [expr {$y - 5.0}] [expr {$x + 0.9}] [expr {$y - 1.0}]
        rect m3 [expr {$x - 0.9}] [expr {$y - 0.7}] [expr {$x + 0.9}] [expr {$y + 0.7}]
        via 2 [expr {$x - 0.9}] [expr {$y - 0.7}] [expr {$x + 0.9}] [expr {$y + 0.7}]
    }
}
lassign [hbt 0 0] x0 y0
lassign [hbt 4 4] x4 y4
for {set row 1} {$row <= 3} {incr row} {
    lassign [hbt 1 $row] xa y
    lassign [hbt 3 $row] xb
    rect m1 [expr {$x0 - 0.9}] [expr {$y - 5.0}] [expr {$xb + 0.9}] [expr {$y - 4.0}]
    stack [expr {$x0 - 0.9}] [expr {$y - 5.0}] [expr {$x0 + 0.9}] [expr {$y - 4.0}] 1 3
    rect m2 [expr {$xa - 0.9}] [expr {$y + 4.0}] [expr {$x4 + 0.9}] [expr {$y + 5.0}]
    stack [expr {$x4 - 0.9}] [expr {$y + 4.0}] [expr {$x4 + 0.9}] [expr {$y + 5.0}] 2 3
    if {$row != 2} {
        rect m3 [expr {$xa - 0.925}] [expr {$y - 0.7}] [expr {$xb + 0.925}] [expr {$y + 0.7}]
    }
    foreach x [list $xa $xb] {
        via 3 [expr {$x - 0.9}] [expr {$y - 0.7}] [expr {$x + 0.9}] [expr {$y + 0.7}]
    }
}
net_label base m1 [expr {$x0 + 2.0}] [expr {$hy + $hbt_row - 5.0}] [expr {$x0 + 3.0}] [expr {$hy + $hbt_row - 4.0}]
net_label collb m2 [expr {$x4 - 2.0}] [expr {$hy + $hbt_row + 4.0}] [expr {$x4 - 1.0}] [expr {$hy + $hbt_row + 5.0}]
lassign [hbt 1 1] xa ya
lassign [hbt 3 3] xb yb
foreach x [list $xa $xb] {
    rect m4 [expr {$x - 0.9}] [expr {$ya - 0.7}] [expr {$x + 0.9}] [expr {$yb + 0.7}]
}
net_label emitb m3 [expr {$xa + 2.0}] [expr {$ya - 0.5}] [expr {$xa + 3.0}] [expr {$ya + 0.5}]

# Substrate ties around the pair; QA's emitter on M4 down to the lower one
set tie_x1 [expr {$x0 - 5.2}]
set tie_x2 [expr {$x4 + 5.2}]
set tie_y1 [expr {$y0 - 5.3}]
set tie_y2 [expr {$y4 + 5.7}]
tap $tie_x1 $tie_y1 [expr {$tie_x1 + 1.4}] $tie_y2
tap [expr {$tie_x2 - 1.4}] $tie_y1 $tie_x2 $tie_y2
tap $tie_x1 $tie_y1 $tie_x2 [expr {$tie_y1 + 1.4}]
tap $tie_x1 [expr {$tie_y2 - 1.4}] $tie_x2 $tie_y2
lassign [hbt 2 2] xq yq
stack [expr {$xq - 0.9}] [expr {$yq - 0.7}] [expr {$xq + 0.9}] [expr {$yq + 0.7}] 3 4
rect m4 [expr {$xq - 0.9}] $tie_y1 [expr {$xq + 0.9}] [expr {$yq + 0.7}]
stack [expr {$xq - 0.9}] $tie_y1 [expr {$xq + 0.9}] [expr {$tie_y1 + 1.4}] 1 4

# Base and collector spines up the outer columns, on M2 into the channel
foreach {x net y_from} [list $x0 base [expr {$hy + $hbt_row - 5.0}] $x4 collb [expr {$hy + $hbt_row + 4.0}]] {
    rect m3 [expr {$x - 0.9}] $y_from [expr {$x + 0.9}] [expr {$tie_y2 + 1.0}]
    stack [expr {$x - 0.9}] $tie_y2 [expr {$x + 0.9}] [expr {$tie_y2 + 1.0}] 2 3
    tap_at main $net [expr {$x - 0.5}] [expr {$x + 0.5}] m2 $tie_y2
}

# R1 beside the pair: two equal bars, VSS on the first from the tie, emitb
# on the second
set r1_x [expr {$tie_x2 + 2.5}]
meander R1 $r1_x [expr {$yb - 1.0}] 3.0
# The vias stand above the bar's contacts, which Magic will not overlap.
lassign [pad R1_1 R1] x1 y1 x2 y2
rect m1 $x1 $y1 $x2 [expr {$y2 + 1.6}]
stack [expr {$x1 - 0.2}] [expr {$y2 + 0.6}] [expr {$x2 + 0.2}] [expr {$y2 + 1.6}] 1 4
rect m4 [expr {$xb - 0.9}] [expr {$y2 + 0.6}] [expr {$x2 + 0.2}] [expr {$y2 + 1.6}]
lassign [pad R1_0 R1] x1 y1 x2 y2
rect m1 [expr {$tie_x2 - 1.4}] $y1 $x2 $y2
set cursor [expr {$r1_x + 8.0}]

# GAIN GATE RC
set rgg_x $cursor
meander RGG $rgg_x -2.0 2.5
lassign [pad RGG_0 R1] x1 y1 x2 y2
rect m1 [expr {$x1 - 0.5}] $y1 [expr {$x2 + 0.5}] [expr {$y2 + 0.6}]
pin_label GAINB m1 [expr {$x1 - 0.5}] $y1 [expr {$x2 + 0.5}] [expr {$y2 + 0.6}]
# gate_gain from RGG's last bar up into the channel, and on TopMetal1 to
# CGG's top plate beside it
lassign [pad RGG_3 R1] x1 y1 x2 y2
rect m1 $x1 $y1 $x2 [expr {$y2 + 1.6}]
stack [expr {$x1 - 0.2}] [expr {$y2 + 0.6}] [expr {$x2 + 0.2}] [expr {$y2 + 1.6}] 1 2
tap_at main gate_gain [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] m2 [expr {$y2 + 0.6}]
set feed [list [expr {$x2 + 1.0}] -8.0 [expr {$x2 + 3.4}] -5.0]
rect m2 $x1 [expr {$y2 + 0.6}] [lindex $feed 2] [expr {$y2 + 1.6}]
rect m2 [lindex $feed 0] [lindex $feed 1] [lindex $feed 2] [expr {$y2 + 1.6}]
stack {*}$feed 2 6
set cgg_x [expr {$x2 + 5.0}]
cap_at CGG $cgg_x [expr {-2.0 - [size CGG l]}]
lassign [mim CGG] c_x1 c_y1 c_x2 c_y2
rect m6 [expr {[lindex $feed 0] - 0.35}] -8.35 [expr {$c_x1 + 2.0}] -4.65
net_label gate_gain m6 [expr {$c_x1 - 1.0}] -8.0 $c_x1 -5.0

# MAIN CHANNEL AND MIRROR ARRAY
# Row nets take the channel's upper tracks, so the drains dropping from row
# 0 stop above the taps that come up from the bottom row.
set x_units [lmap k {0 1 2 3 4} {expr {$k * $unit_pitch}}]
set gatep_x [expr {2 * $unit_pitch + 25.0}]
set links [dict create iref_mirror [expr {-25.0}] casc [expr {2 * $unit_pitch - 25.0}] IDET [expr {$unit_pitch + 25.0}]]
foreach name [lindex $rows 0] x $x_units {
    tap_at main [dict get $net_of $name] [expr {$x - 0.5}] [expr {$x + 0.5}] m3 ""
}
foreach {net x} [dict get $links] {
    tap_at main $net [expr {$x - 0.8}] [expr {$x + 0.8}] m5 ""
}
tap_at main gatep [expr {$gatep_x - 0.5}] [expr {$gatep_x + 0.5}] m3 ""
tap_at main EN -48.0 -46.0 m4 ""
set array_x1 [expr {-$dummy_offset - 4.97}]
tap_at main VREG [expr {$array_x1 - 3.0}] $array_x1 m2 ""
set main_tracks [allocate main {iref_mirror casc}]
set channel_top(main) [expr {1.0 + $main_tracks * $track_pitch}]
set row_y0 [expr {$channel_top(main) + 0.5 + 10.67}]
set taps [lmap t $taps {
    lassign $t c net x1 x2 layer y_from
    if {$c eq "main" && $layer eq "m3" && $y_from eq ""} {
        lset t 5 [expr {$row_y0 - 9.5}]
    }
    set t
}]

# Rows: units and dummies, VREG on the upper halves with the dummies'
# gates, gatep on the upper gate bars, drains on the lower halves dropping
# on M3 into the channel below the row.
set dummies {DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7}
set array_x2 [expr {4 * $unit_pitch + $dummy_offset + 4.97}]
for {set r 0} {$r < 4} {incr r} {
    set y [expr {$row_y0 + $r * $row_pitch}]
    set left [lindex $dummies [expr {2 * $r}]]
    set right [lindex $dummies [expr {2 * $r + 1}]]
    device $left [expr {-$dummy_offset}] $y
    device $right [expr {4 * $unit_pitch + $dummy_offset}] $y
    foreach name [lindex $rows $r] x $x_units {
        device $name $x $y
    }
    foreach name [concat $left [lindex $rows $r] $right] {
        mos_bus $name 0 top [expr {$array_x1 - 3.0}] [expr {$array_x2 + 3.0}] 0.4 0.5
    }
    foreach name [list $left $right] {
        mos_bus $name 1 top [expr {$array_x1 - 3.0}] [expr {$array_x2 + 3.0}] 0.4 0.5
        lassign $origin($name) x
        lassign [gate_bar $name top] g1 g2
        rect m2 [expr {$x - [half_span $name]}] [expr {$y + 9.0}] [expr {$x + [half_span $name]}] $g2
    }
    lassign [gate_bar [lindex $rows $r 0] top] g1 g2
    set gate_line [list [expr {-35.04}] $g1 [expr {4 * $unit_pitch + 35.04}] [expr {$g2 + 0.5}]]
    rect m2 {*}$gate_line
    via 2 [expr {$gatep_x - 0.5}] [lindex $gate_line 1] [expr {$gatep_x + 0.5}] [lindex $gate_line 3]
    foreach name [lindex $rows $r] x $x_units {
        lassign [mos_bus $name 1 bottom [expr {$x - 35.2}] [expr {$x + 35.2}] 0.4 0.5] b1 b2
        rect m3 [expr {$x - 0.5}] $b1 [expr {$x + 0.5}] [expr {$b1 + 2.0}]
        via 2 [expr {$x - 0.5}] $b1 [expr {$x + 0.5}] [expr {$b1 + 2.0}]
        if {$r > 0} {
            tap_at c$r [dict get $net_of $name] [expr {$x - 0.5}] [expr {$x + 0.5}] m3 $b1
        }
    }
}
set top_gate [expr {$row_y0 + 3 * $row_pitch + 11.0}]
rect m3 [expr {$gatep_x - 0.5}] [track_y main gatep] [expr {$gatep_x + 0.5}] $top_gate
net_label gatep m3 [expr {$gatep_x - 0.5}] [expr {$row_y0 + 12.0}] [expr {$gatep_x + 0.5}] [expr {$row_y0 + 13.0}]

# Row channels: gatep by the spine, the other nets by M5 links
for {set r 1} {$r < 4} {incr r} {
    set nets [lsort -unique [lmap name [lindex $rows $r] {dict get $net_of $name}]]
    foreach net $nets {
        if {$net eq "gatep"} {
            tap_at c$r gatep [expr {$gatep_x - 0.5}] [expr {$gatep_x + 0.5}] m3 ""
        } else {
            set x [dict get $links $net]
            tap_at c$r $net [expr {$x - 0.8}] [expr {$x + 0.8}] m5 ""
        }
    }
    allocate c$r {}
    set channel_top(c$r) [expr {$row_y0 + $r * $row_pitch - 10.67 - 0.1}]
}
foreach channel {main c1 c2 c3} {
    draw_channel $channel
}
foreach {net x} [dict get $links] {
    set top [expr {$net eq "IDET" ? "c2" : "c3"}]
    set y_top [track_y $top $net]
    set y_bottom [track_y main $net]
    rect m5 [expr {$x - 0.8}] [expr {$y_bottom - 0.5}] [expr {$x + 0.8}] [expr {$y_top + 0.5}]
}
set y [track_y main IDET]
lassign $track(main,IDET) - x1 x2
pin_label IDET m4 $x1 [expr {$y - 0.5}] [expr {$x1 + 2.0}] [expr {$y + 0.5}]
set y [track_y main IREF]
lassign $track(main,IREF) - x1 x2
pin_label IREF m4 $x1 [expr {$y - 0.5}] [expr {$x1 + 2.0}] [expr {$y + 0.5}]
set y [track_y main EN]
pin_label EN m4 -48.0 [expr {$y - 0.5}] -46.0 [expr {$y + 0.5}]

# VREG
# Spines on M1 and M2 at both ends of the array take the rows' buses and
# their rings; the left one runs down to the rail under the small PMOS and
# meets the main channel's VREG track. MS2's gate is on that track.
set array_y1 [expr {$row_y0 - 10.67}]
set array_y2 [expr {$row_y0 + 3 * $row_pitch + 10.67}]
set rail_y1 -26.0
set rail_y2 -24.0
foreach {x1 x2} [list [expr {$array_x1 - 3.0}] [expr {$array_x1 + 0.1}] [expr {$array_x2 - 0.1}] [expr {$array_x2 + 3.0}]] {
    rect m1 $x1 $array_y1 $x2 $array_y2
    rect m2 [expr {min($x1, $x2 - 3.0)}] $array_y1 [expr {max($x2, $x1 + 3.0)}] $array_y2
}
set spine [list [expr {$array_x1 - 3.0}] $rail_y1 $array_x1 $array_y2]
rect m1 {*}$spine
rect m2 {*}$spine
via 1 {*}$spine
via 1 [expr {$array_x2}] $array_y1 [expr {$array_x2 + 3.0}] $array_y2
rect m1 [lindex $spine 2] $rail_y1 $pmos_end $rail_y2
rect m2 [lindex $spine 2] $rail_y1 $pmos_end $rail_y2
via 1 [expr {[lindex $spine 2] + 0.5}] $rail_y1 $pmos_end $rail_y2
foreach name {MS1 MS3 ME1 ME2 MG} {
    straps $name bottom $rail_y2
}
lassign $ms1_vreg x1 x2 y_from
rect m2 $x1 $rail_y1 $x2 $y_from
pin_label VREG m2 [lindex $spine 0] [expr {$rail_y1}] [lindex $spine 2] [expr {$rail_y1 + 2.0}]

# VSS
# Rail under the NMOS, tied to the pair's lower substrate tie and to R1's
# second bar, and CGG's bottom plate.
set vss_y2 [expr {$tie_y1 + 1.4}]
set vss_y1 $tie_y1
rect m1 $nmos_start $vss_y1 $tie_x2 $vss_y2
foreach name {MGS MGD MNA MNB} {
    straps $name bottom $vss_y2
}
foreach x [list [expr {$drain_x - 0.2}] $ms2_x [expr {$source_x + 0.94}]] {
    rect m1 $x $vss_y1 [expr {$x + 0.26}] [lindex $ms2_tie 3]
}
stack [expr {$c_x1 + 2.0}] $vss_y1 [expr {$c_x1 + 8.0}] $vss_y2 1 5
rect m1 $tie_x2 $vss_y1 [expr {$c_x1 + 8.0}] $vss_y2
rect m5 [expr {$c_x1 + 2.0}] $vss_y1 [expr {$c_x1 + 8.0}] [expr {$c_y1 + 0.6}]
pin_label VSS m1 $nmos_start $vss_y1 [expr {$nmos_start + 2.0}] $vss_y2

# OUTPUT
select top cell
puts "bias_ref: [box values] um"
cif ostyle gdsii
cd $out_dir
gds write bias_ref

magic_drc bias_ref

} message]
if {$status} {
    puts stderr "bias_ref.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
