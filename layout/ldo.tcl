set status [catch {

# DEVICE SIZES
# Widths, lengths and squares in um, as in schematics/ldo.sch. MOS widths are
# totals over nf fingers; resistors are drawn as that many equal bars.
set devices {
    MINVP   {sg13_hv_pmos w 2   l 0.5  nf 1}
    MINVN   {sg13_hv_nmos w 1   l 0.5  nf 1}
    MSB     {sg13_hv_nmos w 2   l 0.5  nf 1}
    MB1     {sg13_hv_nmos w 2   l 2    nf 1}
    MPD     {sg13_hv_nmos w 1   l 0.5  nf 1}
    MB2     {sg13_hv_nmos w 2   l 2    nf 1}
    MB3     {sg13_hv_pmos w 4   l 2    nf 1}
    MPU     {sg13_hv_pmos w 1   l 0.5  nf 1}
    MB4     {sg13_hv_pmos w 4   l 2    nf 1}
    MB5     {sg13_hv_nmos w 0.5 l 4    nf 1}
    M1T     {sg13_hv_pmos w 16  l 2    nf 2}
    M1A     {sg13_hv_pmos w 10  l 2    nf 1}
    M1B     {sg13_hv_pmos w 10  l 2    nf 1}
    M1X     {sg13_hv_pmos w 10  l 2    nf 1}
    M1C     {sg13_hv_nmos w 2   l 2    nf 1}
    M1D     {sg13_hv_nmos w 2   l 2    nf 1}
    M1E     {sg13_hv_nmos w 2   l 2    nf 1}
    M1F     {sg13_hv_nmos w 2   l 2    nf 1}
    M1G     {sg13_hv_pmos w 4   l 2    nf 1}
    M1H     {sg13_hv_pmos w 4   l 2    nf 1}
    M2      {sg13_hv_pmos w 8   l 1    nf 2}
    M2C     {sg13_hv_nmos w 8   l 1    nf 2}
    M2S     {sg13_hv_nmos w 16  l 2    nf 2}
    MOFF    {sg13_hv_pmos w 2   l 0.5  nf 1}
    MY0     {sg13_hv_pmos w 0.5 l 4    nf 1}
    MY      {sg13_hv_nmos w 1   l 1    nf 1}
    MYM     {sg13_hv_nmos w 7   l 1    nf 1}
    MYO     {sg13_hv_nmos w 5   l 1    nf 1}
    MYP     {sg13_hv_pmos w 2.5 l 4    nf 1}
    MFR     {sg13_hv_pmos w 2   l 0.5  nf 1}
    MFU     {sg13_hv_pmos w 14  l 0.5  nf 1}
    MP      {sg13_hv_pmos w 300 l 0.45 nf 30}
    MSS     {sg13_hv_nmos w 1   l 0.5  nf 1}
    MPOR    {sg13_hv_nmos w 1   l 1    nf 1}
    MPORL   {sg13_hv_pmos w 0.5 l 20   nf 1}
    MSP     {sg13_hv_nmos w 1   l 0.5  nf 1}
    MDIS    {sg13_hv_nmos w 4   l 0.5  nf 1}
    RB      {rhigh w 0.5 l 92  segments 3}
    RPT     {rhigh w 0.5 l 257 segments 7}
    RPB     {rhigh w 0.5 l 110 segments 3}
    RZ      {rppd  w 0.5 l 57  segments 2}
    RSS     {rppd  w 0.5 l 142 segments 4}
    RDIS    {rppd  w 2   l 19  segments 1}
    RDX     {rppd  w 1   l 38  segments 1}
    CC      {cap_cmim w 25.8 l 25.8}
    CB      {cap_cmim w 31.6 l 31.6}
}
# M1A and M1B are each drawn as two halves, M1X is the quad's dummy and RDX
# the divider's. CF and CSS are m=4 units each, every CD is m=2, because
# MIM.g allows 5625 um2 in one MIM.
for {set k 1} {$k <= 11} {incr k} {
    lappend devices RD$k {rppd w 1 l 38 segments 1}
}
foreach unit {1 2 3 4} {
    lappend devices CF$unit {cap_cmim w 57.5 l 57.5} CSS$unit {cap_cmim w 57.5 l 57.5}
}
for {set k 1} {$k <= 16} {incr k} {
    lappend devices CD${k}a {cap_cmim w 70 l 59.15} CD${k}b {cap_cmim w 70 l 59.15}
}

source [file join [file dirname [file normalize [info script]]] draw.tcl]

cellname create ldo
load ldo

set base 0.0      ;# ring bottoms of the MOS row
set gap 3.6       ;# between guard rings
set pins {}
set drops {}

proc pin {net x y} {
    lappend ::pins [list $net $x $y]
}

# Via pad from M2 to M3 at x y
proc pad23 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# MOS ROW
# A MOS is placed by the left edge of its guard ring, bottoms on the row's
# base. Magic's generator puts the strips l + 0.38 um apart, drains on the
# even ones, the gate bars on M2 0.075 um beyond the fingers' ends and the
# ring's M1 0.59 um beyond the outer strips and 0.67 um beyond the fingers.
# Drains leave on M2 to the left, sources to the right, gates from the top
# bar, each on its own M3 riser to the channel.
proc mos {name x nets {drain 1}} {
    set key [regsub {_[0-9]+$} $name {}]
    set nf [size $key nf]
    set fw [expr {[size $key w] / double($nf)}]
    set p [expr {[size $key l] + 0.38}]
    set hx [expr {$nf * $p / 2.0 + 0.59}]
    set hy [expr {$fw / 2.0 + 0.67}]
    set cx [expr {$x + $hx}]
    set cy [expr {$::base + $hy}]
    device $name $cx $cy
    set ::geom($name) [list $cx $cy $fw $p $nf $hx $hy]
    lassign $nets d g s
    set xl [expr {$cx - $hx - 0.7}]
    set xr [expr {$cx + $hx + 0.7}]
    if {$nf == 1} {
        set yd $cy
        set ys $cy
        set x0 [expr {$cx - $p / 2.0}]
        set x1 [expr {$cx + $p / 2.0}]
        rect via1 [expr {$x0 - 0.1}] [expr {$cy - 0.1}] [expr {$x0 + 0.1}] [expr {$cy + 0.1}]
        rect via1 [expr {$x1 - 0.1}] [expr {$cy - 0.1}] [expr {$x1 + 0.1}] [expr {$cy + 0.1}]
        if {$drain} {
            rect m2 [expr {$xl - 0.2}] [expr {$cy - 0.1}] [expr {$x0 + 0.15}] [expr {$cy + 0.1}]
        } else {
            rect m2 [expr {$x0 - 0.15}] [expr {$cy - 0.1}] [expr {$x0 + 0.15}] [expr {$cy + 0.1}]
        }
        rect m2 [expr {$x1 - 0.15}] [expr {$cy - 0.1}] [expr {$xr + 0.2}] [expr {$cy + 0.1}]
    } else {
        set dy1 [expr {$cy + 0.3}]
        set dy2 [expr {$cy + $fw / 2.0 - 0.3}]
        set sy1 [expr {$cy - $fw / 2.0 + 0.3}]
        set sy2 [expr {$cy - 0.3}]
        set yd [expr {($dy1 + $dy2) / 2.0}]
        set ys [expr {($sy1 + $sy2) / 2.0}]
        set left [expr {$cx - $nf * $p / 2.0}]
        set right [expr {$cx + $nf * $p / 2.0}]
        rect m2 [expr {$drain ? $xl - 0.2 : $left - 0.15}] $dy1 [expr {$right + 0.15}] $dy2
        rect m2 [expr {$left + $p - 0.15}] $sy1 [expr {$xr + 0.2}] $sy2
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$left + $k * $p}]
            if {$k % 2} {
                rect via1 [expr {$xs - 0.1}] [expr {$sy1 + 0.05}] [expr {$xs + 0.1}] [expr {$sy2 - 0.05}]
            } else {
                rect via1 [expr {$xs - 0.1}] [expr {$dy1 + 0.05}] [expr {$xs + 0.1}] [expr {$dy2 - 0.05}]
            }
        }
    }
    if {$drain} {
        pad23 $xl $yd
        pin $d $xl $yd
    }
    pad23 $xr $ys
    pin $s $xr $ys
    set yb [expr {$cy + $fw / 2.0 + 0.075}]
    rect via2 [expr {$cx - 0.1}] [expr {$yb + 0.045}] [expr {$cx + 0.1}] [expr {$yb + 0.245}]
    rect m3 [expr {$cx - 0.2}] $yb [expr {$cx + 0.2}] [expr {$yb + 0.29}]
    pin $g $cx [expr {$yb + 0.145}]
    return [expr {$cx + $hx + $::gap}]
}

proc row {x group} {
    foreach {name nets} $group {
        set x [mos $name $x $nets]
    }
    return $x
}

# Body rail on M1 under a group's rings, with a riser to its track
# It stays 0.5 um below the rings and meets them only at their sides, because
# a rail merged into a ring's bottom makes wide M1 beside the gate contacts (M1.e).
proc rail {net x1 x2} {
    rect m1 $x1 [expr {$::base - 1.3}] $x2 [expr {$::base - 0.5}]
    set x [expr {$x1 + 0.6}]
    stack [expr {$x - 0.25}] [expr {$::base - 1.3}] [expr {$x + 0.25}] [expr {$::base - 0.5}] 1 3
    pin $net $x [expr {$::base - 0.9}]
}

proc ring_feet {names} {
    foreach name $names {
        lassign $::geom($name) cx - - - - hx
        foreach x [list [expr {$cx - $hx}] [expr {$cx + $hx - 0.16}]] {
            rect m1 $x [expr {$::base - 1.3}] [expr {$x + 0.16}] [expr {$::base + 0.3}]
        }
    }
}

# NMOS and PMOS groups. The fold mirrors interleave (E D C F), the input
# pair is a dummy-ended ABBA quad of halves. MYO sits beside MY and MYP beside
# MY0, because the booster's idle current into out1 must cancel.
set nmos {
    MINVN {ENB EN VSS}    MSB {rb EN nb}       MPD {nb ENB VSS}     MB1 {nb nb VSS}
    MB2 {pb nb VSS}       MB5 {ncas ncas VSS}  M2S {x nb VSS}       M2C {pg ncas x}
    M1E {out1 na VSS}     M1D {nf nf VSS}      M1C {na na VSS}      M1F {pm nf VSS}
    MY {y y VSS}          MYO {out1 y VSS}     MYM {fu y VSS}       MSS {ss ENB VSS}     MSP {ss por VSS}
    MPOR {por pdiv VSS}   MDIS {dis ENB VSS}
}
set pmos {
    MINVP {ENB EN VDD}    MPU {pb EN VDD}      MB3 {pb pb VDD}      MB4 {ncas pb VDD}
    M1T {tail pb VDD}
    M1X_0 {VDD VDD VDD}   M1A_0 {na ss tail}   M1B_0 {nf FB tail}   M1B_1 {nf FB tail}
    M1A_1 {na ss tail}    M1X_1 {VDD VDD VDD}
    M1G {pm pm VDD}       M1H {out1 pm VDD}    M2 {pg out1 VDD}     MOFF {pg EN VDD}
    MY0 {y pb VDD}        MYP {out1 pb VDD}    MFR {fu fu VDD}      MFU {pg fu VDD}      MPORL {por VSS VDD}
}
set x0 2.0
set x [row [expr {$x0 + 2.4}] $nmos]
rail VSS $x0 [expr {$x - $gap + 0.6}]
ring_feet [dict keys $nmos]
set pmos_x [expr {$x + 1.0}]
set x [row [expr {$pmos_x + 2.4}] $pmos]

# PASS DEVICE
# MP's drains go up to an M4 plate that drops below the row to the VREG
# landing, its sources to an M3 plate that drops to the VDD pad beside it.
set mp_x [expr {$x + 1.0}]
set x [mos MP $mp_x {VREG pg VDD} 0]
rail VDD $pmos_x [expr {$x - $gap + 0.6}]
ring_feet [concat [dict keys $pmos] MP]
lassign $geom(MP) cx cy fw p nf hx hy
set mp_x1 [expr {$cx - $hx}]
set mp_x2 [expr {$cx + $hx}]
set drain_y1 [expr {$cy + 0.3}]
set drain_y2 [expr {$cy + $fw / 2.0 - 0.3}]
set source_y1 [expr {$cy - $fw / 2.0 + 0.3}]
set source_y2 [expr {$cy - 0.3}]
stack [expr {$cx - $nf * $p / 2.0}] $drain_y1 [expr {$cx + $nf * $p / 2.0}] $drain_y2 2 4
rect m3 [expr {$cx - $nf * $p / 2.0 + 0.5}] $source_y1 [expr {$mp_x2 + 0.9}] $source_y2
via 2 [expr {$cx - $nf * $p / 2.0 + 0.7}] $source_y1 [expr {$mp_x2 + 0.4}] $source_y2
set landing [list [expr {$mp_x1 - 1.2}] -9.0 $mp_x2 -2.0]
rect m4 $mp_x1 -9.0 $mp_x2 $drain_y2
stack {*}$landing 4 6
rect m6 [expr {$mp_x1 + 2.0}] -9.35 [expr {$mp_x2 - 2.0}] 8.0
pin_label VREG m6 [expr {$mp_x1 - 1.55}] -9.35 [expr {$mp_x1 + 2.0}] -1.65
# The divider senses VREG on its own riser from the landing, so the drop in
# MP's wiring stays inside the loop.
set sense_x [expr {$mp_x1 - 0.7}]
stack [expr {$sense_x - 0.25}] -8.5 [expr {$sense_x + 0.25}] -7.5 3 4
pin VREG $sense_x -8.0
set vdd_pad [list [expr {$mp_x2 + 3.0}] -9.0 [expr {$mp_x2 + 7.0}] -3.0]
rect m3 [expr {$mp_x2 + 0.5}] -9.0 [expr {$mp_x2 + 0.9}] $source_y2
rect m3 [expr {$mp_x2 + 0.5}] -9.0 [lindex $vdd_pad 2] -6.0
stack {*}$vdd_pad 3 6
pin_label VDD m6 [expr {[lindex $vdd_pad 0] - 0.35}] -9.35 [expr {[lindex $vdd_pad 2] + 0.35}] -2.65

# RESISTORS
# Every bar's lower end sits 1.5 um above the base. Ends that leave for the
# channel get a stack to M3; lower ends rise beside or over their own bar.
proc bar_at {name x} {
    lassign [port_of $name R1] - y1
    lassign [port_of $name R2] - y2
    res_top $name $x [expr {$::base + 1.5 + $y1 - $y2}]
}

# Magic's rppd has its own Via1 at each end, so the stack starts on M2 there.
proc end_pin {net name port {dx 0.0}} {
    lassign [term $name $port] x y
    set x [expr {$x + $dx}]
    set key [regsub {_[0-9]+$} $name {}]
    set lo [expr {[lindex [dict get $::devices $key] 0] eq "rppd" ? 2 : 1}]
    stack [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] $lo 3
    pin $net $x $y
}

# M2 on every rppd end, where Magic's own pad is below M2.d
proc end_metal {names} {
    foreach name $names {
        foreach port {R1 R2} {
            lassign [term $name $port] x y
            rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }
    }
}

proc to_rail {name port} {
    lassign [pad $name $port] x1 - x2 y2
    rect m1 $x1 [expr {$::base - 1.3}] $x2 $y2
}

proc join_ends {a b port} {
    lassign [pad $a $port] x1 y1
    lassign [pad $b $port] - - x2 y2
    rect m1 $x1 $y1 $x2 $y2
}

# Divider: eleven equal bars in one row between dummies, joined end to end;
# FBD is the joint of RD5 and RD6.
set x [expr {$mp_x2 + 9.0}]
set res_x1 [expr {$x - 1.5}]
bar_at RDX_0 $x
to_rail RDX_0 R2
end_pin VSS RDX_0 R1
for {set k 1} {$k <= 11} {incr k} {
    bar_at RD$k [expr {$x + 2.5 * $k}]
    if {$k > 1} {
        join_ends RD[expr {$k - 1}] RD$k [expr {$k % 2 ? "R1" : "R2"}]
    }
}
bar_at RDX_1 [expr {$x + 30.0}]
to_rail RDX_1 R2
end_pin VSS RDX_1 R1
end_pin VREG RD1 R1
to_rail RD11 R2
lassign [term RD5 R2] x_tap y_tap
set x_tap [expr {$x_tap + 1.25}]
stack [expr {$x_tap - 0.25}] [expr {$y_tap - 0.25}] [expr {$x_tap + 0.25}] [expr {$y_tap + 0.25}] 1 3
pin FBD $x_tap $y_tap

# Discharge resistor, its two ends on risers 0.45 um either side of its axis
set x [expr {$x + 34.5}]
bar_at RDIS $x
end_pin VREG RDIS R1 -0.45
end_pin dis RDIS R2 0.45

# Zero and soft-start resistors, ends at the top
set x [expr {$x + 3.5}]
meander RZ $x [expr {$base + 1.5 + [lindex [port_of RZ_0 R1] 1] - [lindex [port_of RZ_0 R2] 1]}] 2.0
end_pin cz RZ_0 R1
end_pin out1 RZ_1 R1
set x [expr {$x + 6.0}]
meander RSS $x [expr {$base + 1.5 + [lindex [port_of RSS_0 R1] 1] - [lindex [port_of RSS_0 R2] 1]}] 2.0
end_pin VREF RSS_0 R1
end_pin ss RSS_3 R1
set x [expr {$x + 8.0}]
end_metal {RDX_0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 RD8 RD9 RD10 RD11 RDX_1 RZ_0 RZ_1 RSS_0 RSS_1 RSS_2 RSS_3}

# High-resistance bars: bias (RB) and power-on divider (RPT, RPB)
proc rhigh_group {name x} {
    lassign [port_of ${name}_0 R1] - y1
    lassign [port_of ${name}_0 R2] - y2
    meander $name $x [expr {$::base + 1.5 + $y1 - $y2}] 2.5
    return [expr {$x + 2.5 * [size $name segments] + 1.0}]
}
set x [expr {$x + 2.0}]
set rb_x $x
set x [rhigh_group RB $x]
end_pin VDD RB_0 R1
end_pin rb RB_2 R2
set x [rhigh_group RPT $x]
end_pin VDD RPT_0 R1
end_pin pdiv RPT_6 R2
set x [rhigh_group RPB $x]
end_pin pdiv RPB_0 R1
to_rail RPB_2 R2
set res_x2 [expr {$x + 1.0}]
rect m1 $res_x1 [expr {$base - 1.3}] $res_x2 [expr {$base - 0.5}]
rail VSS $res_x1 [expr {$res_x1 + 2.0}]
set row_x2 $res_x2

# DECOUPLING BANK AND LOOP CAPACITORS
# Units on a 71.8 x 60.95 um grid over the circuits, bottom plates on M5 and
# top plates on TopMetal1, six to a row. Row 0 is all bank. Row 1 holds CF,
# CB and CC, row 2 CSS; the small ones sit at the top of their slot. Units
# are flattened, because Magic reports its TopMetal1 slot rule inside a MIM
# cell, where magic_drc would count it as ours.
set pitch_x 71.8
set pitch_y 60.95
set columns 6
set bank [lsearch -all -inline -regexp [dict keys $devices] {^CD[0-9]+[ab]$}]
set order [concat [lrange $bank 0 5] {CF1 CF2 CF3 CF4 CB CC CSS1 CSS2 CSS3 CSS4} [lrange $bank 6 end]]
array set plates {CC {pg cz} CB {VREG y} CSS1 {ss VSS} CSS2 {ss VSS} CSS3 {ss VSS} CSS4 {ss VSS}
    CF1 {VREG x} CF2 {VREG x} CF3 {VREG x} CF4 {VREG x}}
set index 0
foreach name $order {
    set column [expr {$index % $columns}]
    set line [expr {$index / $columns}]
    set y [expr {$line * $pitch_y}]
    if {$name in {CB CC}} {
        set y [expr {$y + 59.15 - [size $name l]}]
    }
    cap_at $name [expr {$column * $pitch_x}] $y
    flatten -doinplace $name
    set slot($column,$line) $name
    if {![info exists plates($name)]} {
        set plates($name) {VREG VSS}
    }
    incr index
}
set lines [expr {($index + $columns - 1) / $columns}]

# Neighbours with the same top net are joined on TopMetal1, with the same
# bottom net on M5.
for {set line 0} {$line < $lines} {incr line} {
    for {set column 0} {$column < $columns} {incr column} {
        if {![info exists slot($column,$line)]} continue
        set a $slot($column,$line)
        lassign [mim $a] ax1 ay1 ax2 ay2
        set right [expr {$column + 1}]
        if {[info exists slot($right,$line)]} {
            set b $slot($right,$line)
            lassign [mim $b] bx1 by1 bx2 by2
            set y1 [expr {max($ay1, $by1)}]
            set y2 [expr {min($ay2, $by2)}]
            if {[lindex $plates($a) 0] eq [lindex $plates($b) 0]} {
                set mid [expr {$y1 + min(($y2 - $y1) / 2.0, 29.0)}]
                rect m6 [expr {$ax2 - 0.6}] [expr {$mid - 5.0}] [expr {$bx1 + 0.6}] [expr {$mid + 5.0}]
            }
            if {[lindex $plates($a) 1] eq [lindex $plates($b) 1]} {
                rect m5 $ax2 [expr {$y1 + 2.0}] $bx1 [expr {min($y1 + 22.0, $y2 - 2.0)}]
            }
        }
        set up [expr {$line + 1}]
        if {[info exists slot($column,$up)]} {
            set b $slot($column,$up)
            lassign [mim $b] bx1 by1 bx2 by2
            set x1 [expr {max($ax1, $bx1)}]
            set x2 [expr {min($ax2, $bx2)}]
            if {[lindex $plates($a) 0] eq [lindex $plates($b) 0]} {
                rect m6 [expr {$x1 + 2.0}] [expr {$ay2 - 0.6}] [expr {$x1 + 12.0}] [expr {$by1 + 0.6}]
            }
            if {[lindex $plates($a) 1] eq [lindex $plates($b) 1]} {
                rect m5 [expr {$x1 + 20.0}] $ay2 [expr {min($x1 + 40.0, $x2 - 2.0)}] $by1
            }
        }
    }
}

# Feeds from the channel: a bottom plate through an M5 tab right of its MIM,
# a top plate through TopMetal1 onto an M5 island there. Via4 keeps 1.5 um
# off the MIM (MIM.i).
proc drop {net x y} {
    lappend ::drops [list $net $x $y]
}

proc bottom_tab {name net y1 y2 y_pad} {
    lassign [mim $name] - my1 mx2
    rect m5 $mx2 [expr {$my1 + $y1}] [expr {$mx2 + 6.0}] [expr {$my1 + $y2}]
    set y [expr {max($y_pad, $my1 + $y1 + 0.5)}]
    stack [expr {$mx2 + 2.0}] $y [expr {$mx2 + 5.6}] [expr {$y + 2.5}] 3 5
    drop $net [expr {$mx2 + 3.8}] [expr {$y + 1.25}]
}

proc top_island {name net y1 y2} {
    lassign [mim $name] - my1 mx2
    set yi1 [expr {$my1 + $y1}]
    set yi2 [expr {$my1 + $y2}]
    stack [expr {$mx2 + 8.0}] $yi1 [expr {$mx2 + 12.0}] $yi2 3 6
    rect m6 [expr {$mx2 - 3.0}] [expr {$yi1 - 0.35}] [expr {$mx2 + 12.35}] [expr {$yi2 + 0.35}]
    drop $net [expr {$mx2 + 10.0}] [expr {($yi1 + $yi2) / 2.0}]
}

# MP's landing reaches the bank unit above it on TopMetal1 (drawn above).
# The bank reaches the ring's M5 on the right and at the top.

# CHANNEL
# One M4 track a net, power first; every pin rises on M3 to its track,
# every feed from the capacitors comes down to it.
set channel_y 42.5
set tracks {VSS VDD VREG VREF EN ENB rb nb pb ncas tail na nf FB FBD out1 pm fu pdiv por dis ss x y cz pg}
set y $channel_y
foreach net $tracks {
    set width [expr {$net in {VSS VDD} ? 2.5 : 0.5}]
    set track($net) [expr {$y + $width / 2.0}]
    set y [expr {$y + $width + 0.7}]
}
set channel_top $y
bottom_tab CF4 x 2.0 30.0 [expr {$channel_top + 2.0}]
bottom_tab CB y 2.0 12.0 [expr {$channel_top + 2.0}]
bottom_tab CC cz 2.0 10.0 [expr {$channel_top + 2.0}]
top_island CC pg 14.0 22.0
top_island CSS4 ss 30.0 38.0

set risers {}
foreach entry $pins {
    lassign $entry net x y
    lappend risers [list $net $x [expr {min($y, $track($net))}] [expr {max($y, $track($net))}]]
}
foreach entry $drops {
    lassign $entry net x y
    lappend risers [list $net $x [expr {min($y, $track($net))}] [expr {max($y, $track($net))}]]
}
# Risers of different nets must not meet on M3.
set clashes 0
foreach a $risers {
    foreach b $risers {
        lassign $a net_a xa a1 a2
        lassign $b net_b xb b1 b2
        if {$net_a ne $net_b && abs($xa - $xb) < 0.75 && $a1 < $b2 + 0.3 && $b1 < $a2 + 0.3 && $xa <= $xb} {
            puts "ldo: risers of $net_a and $net_b meet at x $xa, $xb"
            incr clashes
        }
    }
}
if {$clashes} {
    error "$clashes riser clashes"
}

set port_nets {VREF EN FB FBD}
foreach net $tracks {
    set xs {}
    foreach entry $risers {
        lassign $entry riser_net x y1 y2
        if {$riser_net ne $net} continue
        lappend xs $x
        set ty $track($net)
        rect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        rect m3 [expr {$x - 0.15}] [expr {$ty - 0.25}] [expr {$x + 0.15}] [expr {$ty + 0.25}]
        rect via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    }
    set half [expr {$net in {VSS VDD} ? 1.25 : 0.25}]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {$net in $port_nets} {
        set x1 -4.0
    }
    if {$net eq "VSS"} {
        set x2 $row_x2
    }
    set track_box($net) [list $x1 [expr {$track($net) - $half}] $x2 [expr {$track($net) + $half}]]
    rect m4 {*}$track_box($net)
    if {$net in $port_nets} {
        pin_label $net m4 $x1 [expr {$track($net) - $half}] [expr {$x1 + 1.0}] [expr {$track($net) + $half}]
    }
}

# SUBSTRATE RING
# A contacted ptap under M1 and M2 rings the cell; the top and right sides
# carry M3 to M5 as well, for the bank's bottom plates and the VSS track.
lassign [mim $slot(0,[expr {$lines - 1}])] - - - bank_y2
lassign [mim $slot([expr {$columns - 1}],0)] - - bank_x2
set ring_x1 -8.0
set ring_y1 -15.0
set ring_x2 [expr {max($bank_x2 + 12.5, $row_x2) + 4.0}]
set ring_y2 [expr {$bank_y2 + 4.6}]
set sides [list \
    [list $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 3.0}] 2 s] \
    [list $ring_x1 [expr {$ring_y2 - 3.0}] $ring_x2 $ring_y2 5 n] \
    [list $ring_x1 $ring_y1 [expr {$ring_x1 + 3.0}] $ring_y2 2 w] \
    [list [expr {$ring_x2 - 3.0}] $ring_y1 $ring_x2 $ring_y2 5 e]]
foreach side $sides {
    lassign $side x1 y1 x2 y2 hi edge
    switch $edge {
        s {set outer [list $x1 $y1 $x2 [expr {$y1 + 1.3}]]; set tie [list $x1 [expr {$y1 + 1.9}] $x2 [expr {$y1 + 2.7}]]}
        n {set outer [list $x1 [expr {$y2 - 1.3}] $x2 $y2]; set tie [list $x1 [expr {$y2 - 2.7}] $x2 [expr {$y2 - 1.9}]]}
        w {set outer [list $x1 $y1 [expr {$x1 + 1.3}] $y2]; set tie [list [expr {$x1 + 1.9}] $y1 [expr {$x1 + 2.7}] $y2]}
        e {set outer [list [expr {$x2 - 1.3}] $y1 $x2 $y2]; set tie [list [expr {$x2 - 2.7}] $y1 [expr {$x2 - 1.9}] $y2]}
    }
    for {set level 1} {$level <= $hi} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level 1} {$level < $hi} {incr level} {
        via $level {*}$outer
    }
    tap {*}$tie
}
lassign $track_box(VSS) - y1 - y2
rect m4 $row_x2 $y1 [expr {$ring_x2 - 1.0}] $y2
pin_label VSS m1 [expr {$ring_x1 + 10.0}] $ring_y1 [expr {$ring_x1 + 12.0}] [expr {$ring_y1 + 3.0}]
for {set column 0} {$column < $columns} {incr column} {
    set name $slot($column,[expr {$lines - 1}])
    if {[lindex $plates($name) 1] ne "VSS"} continue
    lassign [mim $name] x1 - x2 y2
    rect m5 [expr {$x1 + 20.0}] $y2 [expr {$x1 + 40.0}] [expr {$ring_y2 - 1.0}]
}
for {set line 0} {$line < $lines} {incr line} {
    if {![info exists slot([expr {$columns - 1}],$line)]} continue
    set name $slot([expr {$columns - 1}],$line)
    if {[lindex $plates($name) 1] ne "VSS"} continue
    lassign [mim $name] - y1 x2 y2
    rect m5 $x2 [expr {$y1 + 30.0}] [expr {$ring_x2 - 1.0}] [expr {min($y1 + 50.0, $y2 - 2.0)}]
}

# OUTPUT
select top cell
puts "ldo: [box values] um"
cif ostyle gdsii
cd $out_dir
gds write ldo

magic_drc ldo

} message]
if {$status} {
    puts stderr "ldo.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
