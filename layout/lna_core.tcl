set status [catch {

# DEVICE SIZES
# Widths, lengths and squares in um, as in schematics/lna_core.sch. Resistors
# with a segment count are drawn as that many equal straight bars in series.
# MOS widths are totals over nf fingers.
set devices {
    CIN     {cap_cmim w 63.2  l 63.2}
    C1      {cap_cmim w 15    l 8}
    CF      {cap_cmim w 18.2  l 18.2}
    C5      {cap_cmim w 11    l 11}
    C6      {cap_cmim w 25.7  l 25.7}
    C2      {cap_cmim w 53.2  l 53.2}
    C3      {cap_cmim w 18.2  l 18.2}
    COUT    {cap_cmim w 57.5  l 57.5}
    CREG0   {cap_cmim w 57.7  l 57.7}
    CREG1   {cap_cmim w 57.7  l 57.7}
    CREF    {cap_cmim w 57.7  l 57.7}
    CFF     {cap_cmim w 10    l 10}
    CBI     {cap_cmim w 52    l 52}
    CBO     {cap_cmim w 52    l 52}
    CGC     {cap_cmim w 52    l 52}
    RF      {rppd  w 1     l 57.64 segments 1}
    RBLEED  {rhigh w 1     l 21.9  segments 1}
    RB      {rppd  w 20    l 1.35  segments 1}
    R3      {rsil  w 40    l 4.43  segments 1}
    RL2     {rppd  w 4     l 1.27  segments 1}
    RCB1    {rppd  w 2     l 3     segments 1}
    RCB2    {rppd  w 2     l 1.71  segments 1}
    RCB3    {rppd  w 2     l 10.85 segments 1}
    RD      {rppd  w 9     l 0.5   segments 1}
    ROUT    {rppd  w 2     l 1.27  segments 1}
    RER     {rsil  w 2.222 l 4.43  segments 1}
    RBR     {rppd  w 0.5   l 521   segments 10}
    RCL     {rhigh w 1     l 73    segments 4}
    RBI     {rhigh w 1     l 14.6  segments 1}
    RBO     {rhigh w 1     l 14.6  segments 1}
    RGS     {rhigh w 1     l 14.6  segments 1}
    RGH     {rhigh w 1     l 14.6  segments 1}
    RGC     {rhigh w 1     l 110   segments 3}
    MB1     {sg13_hv_nmos w 80  l 0.45 nf 8}
    MB2     {sg13_hv_nmos w 80  l 0.45 nf 8}
    MBS     {sg13_hv_nmos w 20  l 0.45 nf 2}
    MBC     {sg13_hv_nmos w 40  l 0.45 nf 4}
    MGC     {sg13_hv_nmos w 2   l 0.45 nf 1}
    MRD     {sg13_hv_pmos w 720 l 0.45 nf 24}
}
set q1_units 18
set q2_units 6
set qh_units 4

set pitch 6.7 ;# pSD rings abut, Activ rings 0.4 um apart
source [file join [file dirname [file normalize [info script]]] draw.tcl]

cellname create lna_core
load lna_core

proc col {i} { expr {$i * $::pitch} }

# TRANSISTOR ROWS
# Q1 row: dummy, QR, Q1 units, dummy. Q2 row above, centred on Q1, with the
# mirror's cascode QRC above QR and the helper QH units in a row above QRC.
set ncols [expr {$q1_units + 3}]
set xr [col 1]
set xa [col 2]
set xb [col [expr {$q1_units + 1}]]
set xd [col [expr {$ncols - 1}]]
set xc [expr {($xa + $xb) / 2.0}]
set y2 13.5
set y3 [expr {$y2 + 7.11}]
set q2_first [expr {int(ceil(($q1_units + 3) / 2.0 - ($q2_units - 1) / 2.0))}]
set xq2a [col $q2_first]
set xq2b [col [expr {$q2_first + $q2_units - 1}]]

place D0 npn13G2 0 0
place QR npn13G2 $xr 0
for {set i 1} {$i <= $q1_units} {incr i} {
    place Q1U$i npn13G2 [col [expr {$i + 1}]] 0
}
place D1 npn13G2 $xd 0
for {set i 0} {$i < $q2_units} {incr i} {
    place Q2_$i npn13G2 [col [expr {$q2_first + $i}]] $y2
}
place QRC npn13G2 $xr $y2
set qh_x {}
for {set k 0} {$k < $qh_units} {incr k} {
    lappend qh_x [expr {$xr + $k * $pitch}]
    place [expr {$qh_units == 1 ? "QH" : "QH_$k"}] npn13G2 [lindex $qh_x end] $y3
}
set qh_last [lindex $qh_x end]

# Q1 base strap, M1 and M2. It is M1 alone, and taller, where the emitter
# strap to R3 crosses it on M2.
set r3_x1 [expr {$xc - [size R3 w] / 2.0}]
set r3_x2 [expr {$xc + [size R3 w] / 2.0}]
set strap_x1 [expr {$xa - 0.9}]
set strap_x2 [expr {$xb + 0.9}]
set gap_x1 [expr {$r3_x1 - 0.8}]
set gap_x2 [expr {$r3_x2 + 0.8}]
for {set i 2} {$i <= $q1_units + 1} {incr i} {
    set x [col $i]
    rect m1 [expr {$x - 0.9}] -4.4 [expr {$x + 0.9}] -1.0
}
rect m1 $strap_x1 -6.6 $strap_x2 -4.4
net_label base1 m1 [expr {$strap_x1 + 0.2}] -6.0 [expr {$strap_x1 + 0.8}] -5.0
rect m1 $gap_x1 -7.0 $gap_x2 -4.4
foreach {x1 x2} [list $strap_x1 $gap_x1 $gap_x2 $strap_x2] {
    rect m2 $x1 -6.6 $x2 -4.4
    via 1 $x1 -6.6 $x2 -4.4
}

# Q1 collectors to the col1 bus
rect m2 [expr {$xa - 0.9}] 4.6 [expr {$xb + 0.9}] 7.0
for {set i 2} {$i <= $q1_units + 1} {incr i} {
    set x [col $i]
    rect m1 [expr {$x - 0.9}] 1.0 [expr {$x + 0.9}] 7.0
    via 1 [expr {$x - 0.9}] 4.6 [expr {$x + 0.9}] 7.0
}

# Q1 emitter band. M2 stays on the emitter pads and M3 to M5 spread over
# the collectors, so that no emitter metal lies over the bases.
set band [list [expr {$xa - 3.0}] -0.9 [expr {$xb + 3.0}] 3.9]
set band_m2 [list [expr {$xa - 3.0}] -0.9 [expr {$xb + 3.0}] 0.9]
stack {*}$band_m2 2 5
stack {*}$band 3 5
net_label emit1 m2 [expr {$xa - 2.5}] -0.5 [expr {$xa - 1.5}] 0.5

# Dummies: every terminal on M1, tied to substrate ties
foreach x [list 0 $xd] {
    rect m1 [expr {$x - 0.975}] -1.26 [expr {$x + 0.975}] 1.26
}
tap -5.2 -4.0 -3.8 4.0
rect m1 -5.2 -0.5 -0.9 0.5
rect m1 [expr {$xd - 0.9}] 1.1 [expr {$xd + 0.9}] 8.4
rect m1 [expr {$xd - 0.9}] -5.0 [expr {$xd + 0.9}] -1.1

# Substrate tie between the rows
tap [expr {$xa - 3.0}] 7.6 [expr {$xd + 0.9}] 8.4

# Q2 bases, emitters and collectors
set right_x [expr {$xd + 11.5}]
set l2a_end [expr {$right_x + 19.0}]
rect m1 [expr {$xr - 0.9}] 9.0 $l2a_end 10.8
pin_label L2A m1 [expr {$l2a_end - 2.0}] 9.0 $l2a_end 10.8
set l3b_end 200.0
rect m2 [expr {$xq2a - 0.9}] [expr {$y2 + 4.6}] $l3b_end [expr {$y2 + 7.0}]
for {set i 0} {$i < $q2_units} {incr i} {
    set x [col [expr {$q2_first + $i}]]
    rect m1 [expr {$x - 0.9}] 10.8 [expr {$x + 0.9}] [expr {$y2 - 1.0}]
    rect m2 [expr {$x - 0.925}] 6.0 [expr {$x + 0.925}] $y2
    rect m1 [expr {$x - 0.9}] [expr {$y2 + 1.0}] [expr {$x + 0.9}] [expr {$y2 + 7.0}]
    via 1 [expr {$x - 0.9}] [expr {$y2 + 4.6}] [expr {$x + 0.9}] [expr {$y2 + 7.0}]
}

# Mirror column: QR collector to QRC emitter, QRC base on L2A. QRC's
# collector leaves on M1 as IRC, which the top joins to IREF, so that the
# helper loop can be broken there.
rect m1 [expr {$xr - 0.9}] 1.0 [expr {$xr + 0.9}] 8.4
via 1 [expr {$xr - 0.9}] 7.6 [expr {$xr + 0.9}] 8.4
rect m2 [expr {$xr - 0.925}] 7.6 [expr {$xr + 0.925}] $y2
net_label ref_col m2 [expr {$xr - 0.5}] 11.0 [expr {$xr + 0.5}] 12.0
rect m1 [expr {$xr - 0.9}] 10.8 [expr {$xr + 0.9}] [expr {$y2 - 1.0}]
rect m1 [expr {$xr - 0.9}] [expr {$y2 + 1.0}] [expr {$xr + 0.9}] 16.2
rect m1 -3.0 15.2 [expr {$xr + 0.9}] 16.2
pin_label IRC m1 -3.0 15.2 -1.0 16.2
stack -0.5 17.1 2.2 19.1 1 6
rect m6 -0.85 16.75 2.55 29.0
pin_label IREF m6 -0.85 16.75 2.55 19.45

# QH bases on IREF above IRC, collectors to the helper_col line on M3
# (RCB2 and RCB3 at the right), emitters to the feed bus
rect m1 -0.5 17.6 [expr {$qh_last + 0.9}] 18.6
foreach x $qh_x {
    rect m1 [expr {$x - 0.9}] 17.6 [expr {$x + 0.9}] [expr {$y3 - 1.0}]
    rect m1 [expr {$x - 0.9}] [expr {$y3 + 1.0}] [expr {$x + 0.9}] [expr {$y3 + 4.0}]
    stack [expr {$x - 1.0}] [expr {$y3 + 2.0}] [expr {$x + 1.0}] [expr {$y3 + 4.0}] 1 3
}
set helper_line [list [expr {$xr - 1.0}] [expr {$y3 + 2.0}] 0 [expr {$y3 + 4.0}]]
set feed_bus [list -42.0 [expr {$y3 - 0.7}] $qh_last [expr {$y3 + 0.7}]]
rect m2 {*}$feed_bus
net_label feed m2 -30.0 [lindex $feed_bus 1] -29.0 [lindex $feed_bus 3]

# DECOUPLING ROW
set x -11.4
foreach name {CREF CREG0 CREG1 C2} {
    cap_at $name $x 27.6
    set x [expr {$x + [size $name w] + 1.8}]
}
lassign [mim CREG0] creg0_x1 - creg0_x2
lassign [mim CREG1] creg1_x1
lassign [mim C2] c2_x1
rect m6 [expr {$creg0_x1 + 0.4}] [expr {$y3 + 1.65}] [expr {$creg0_x1 + 3.9}] 29.0
pin_label VREG m6 [expr {$creg0_x1 + 0.4}] [expr {$y3 + 1.65}] [expr {$creg0_x1 + 3.9}] [expr {$y3 + 4.35}]
rect m6 [expr {$creg0_x2 - 0.6}] 50.0 [expr {$creg1_x1 + 0.6}] 60.0
foreach name {CREF CREG0 CREG1 C2} {
    lassign [mim $name] x1 - x2 y2top
    rect m5 [expr {$x1 - 0.6}] $y2top [expr {$x2 + 0.6}] 88.0
}

# CASCODE BASE NETWORK AND LOAD
# RCB2, RCB1 and RL2 hang below the L2A strap. RCB1 meets VREG on TopMetal1
# from CREG1, RL2 reaches C2 on TopMetal1. RCB3 stands left of RCB2, its top
# level with RCB2's foot (helper_col), its own foot on the ground bus.
res_top RCB2 $right_x 8.6
res_top RCB1 [expr {$right_x + 6.0}] 8.6
res_top RL2 [expr {$right_x + 15.0}] 8.6
foreach name {RCB2 RCB1 RL2} {
    lassign [pad $name R1] x1 y1 x2 y2t
    rect m1 $x1 $y1 $x2 9.2
}
set rcb3_x [expr {$right_x - 3.5}]
res_top RCB3 $rcb3_x [lindex [term RCB2 R2] 1]
lassign [pad RCB2 R2] - hc_y1 hc_x2 hc_y2
lassign [pad RCB3 R1] hc_x1
rect m1 $hc_x1 $hc_y1 $hc_x2 $hc_y2
rect m1 $hc_x1 $hc_y1 [expr {$hc_x1 + 1.96}] 8.4
stack $hc_x1 7.0 [expr {$hc_x1 + 1.96}] 8.4 1 3
rect m3 $hc_x1 7.0 [expr {$hc_x1 + 1.96}] [lindex $helper_line 3]
lset helper_line 2 [expr {$hc_x1 + 1.96}]
rect m3 {*}$helper_line
net_label helper_col m3 [expr {$xr + 3.0}] [lindex $helper_line 1] [expr {$xr + 4.0}] [lindex $helper_line 3]
lassign [pad RCB3 R2] x1 y1 x2 y2t
rect m1 $x1 -5.5 $x2 $y2t
# RCB3 ends on the ground bus, so its M2 foot is merged into the bus.
rect m2 $x1 -5.5 $x2 $y2t

lassign [pad RCB1 R2] x1 y1 x2 y2t
rect m1 [expr {$x1 - 0.2}] 1.5 [expr {$x2 + 0.2}] $y2t
stack [expr {$x1 - 0.2}] 1.5 [expr {$x2 + 0.2}] 3.8 1 6
set vreg_x1 [expr {$x1 - 0.55}]
set vreg_x2 [expr {$vreg_x1 + 3.8}]
rect m6 $vreg_x1 1.15 $vreg_x2 29.0

lassign [pad RL2 R2] x1 y1 x2 y2t
rect m1 $x1 1.5 $x2 $y2t
stack $x1 1.5 $x2 4.8 1 6
rect m6 [expr {$x1 - 0.35}] 1.15 [expr {$c2_x1 + 3.9}] 5.15
rect m6 [expr {$c2_x1 + 0.4}] 1.15 [expr {$c2_x1 + 3.9}] 29.0
pin_label L2B m6 [expr {$x1 - 0.35}] 1.15 [expr {$x2 + 0.35}] 5.15

# C3 and COUT on the load, ROUT to ground. COUT hangs from a fixed top
# edge below C2, and ROUT and the east side of the ring follow its width.
cap_at C3 178.0 -3.0
lassign [mim C3] c3_x1 c3_y1 c3_x2 c3_y2
cap_at COUT [expr {$c3_x2 + 6.8}] [expr {22.7 - [size COUT l]}]
lassign [mim COUT] co_x1 co_y1 co_x2 co_y2
stack 185.0 [expr {$y2 + 4.6}] 190.0 [expr {$y2 + 7.0}] 2 6
rect m6 184.65 [expr {$c3_y2 - 1.0}] 190.35 [expr {$y2 + 7.35}]
rect m6 [expr {$c3_x2 - 0.6}] 4.0 [expr {$co_x1 + 0.6}] 9.0
rect m5 [expr {$c3_x1 + 2.0}] -7.0 [expr {$c3_x2 - 2.0}] [expr {$c3_y1 - 0.6}]
stack [expr {$c3_x1 + 2.0}] -7.0 [expr {$c3_x2 - 2.0}] -5.0 1 5
pin_label L3B m2 [expr {$xq2a - 0.9}] [expr {$y2 + 4.6}] [expr {$xq2a + 0.9}] [expr {$y2 + 7.0}]

set rout_x [expr {$co_x2 + 3.8}]
set ring_x2 [expr {$rout_x + 6.5}]
res_top ROUT $rout_x 7.5
lassign [pad ROUT R1] x1 y1 x2 y2t
rect m1 $x1 $y1 $x2 [expr {$y2t + 2.4}]
stack [expr {$x1 - 0.2}] [expr {$y2t + 0.35}] [expr {$x2 + 0.2}] [expr {$y2t + 2.4}] 1 5
rect m5 [expr {$co_x2 + 0.5}] [expr {$y2t + 0.35}] [expr {$x2 + 0.2}] [expr {$y2t + 2.4}]
pin_label RFOUT m5 [expr {$co_x2 + 0.5}] [expr {$y2t + 0.35}] [expr {$co_x2 + 1.5}] [expr {$y2t + 2.4}]
lassign [pad ROUT R2] x1 y1 x2 y2t
rect m1 $x1 -6.0 $x2 $y2t

# BASE FEED
# RB lies flat under the base strap, left of R3, and feeds the strap along
# its whole width. L1B is its lower pad.
set rb_x [expr {$r3_x1 - 1.5 - [size RB w] / 2.0}]
res_top RB $rb_x -7.2
lassign [pad RB R1] rb_x1 y1 rb_x2
rect m1 $rb_x1 $y1 $rb_x2 -6.5
lassign [pad RB R2] x1 y1 x2 y2t
set rb_bottom [expr {$y1 - 1.0}]
rect m1 $x1 $rb_bottom $x2 $y2t
pin_label L1B m1 $x1 $rb_bottom $x2 $y2t

# EMITTER NETWORK
# R3 sits below the centre of the Q1 row. Its top end lands on a stacked
# M1 to M5 plate that joins the emitter band; its bottom end lands on the
# ground plate, the one point where the emitter, R3 and C6 return to VSS.
set landing_top -7.6
set landing_height 6.0
lassign [port_of R3 R1] - r3_r1
set y_r3 [expr {$landing_top - $landing_height - ($r3_r1 - 0.14)}]
device R3 $xc $y_r3
lassign [pad R3 R1] - r3_top_pad
lassign [pad R3 R2] - - - r3_bottom_pad
rect m1 $r3_x1 $r3_top_pad $r3_x2 $landing_top
rect m2 $r3_x1 $r3_top_pad $r3_x2 $landing_top
set landing [list $r3_x1 [expr {$r3_top_pad + 0.45}] $r3_x2 $landing_top]
via 1 {*}$landing
stack $r3_x1 [lindex $landing 1] $r3_x2 [expr {[lindex $band 1] + 1.0}] 2 5

set ground [list [expr {$r3_x1 - 1.0}] [expr {$r3_bottom_pad - 6.0}] [expr {$r3_x2 + 1.0}] $r3_bottom_pad]
rect m1 {*}$ground
rect m2 {*}$ground
tap [expr {$r3_x1 + 0.5}] [expr {$r3_bottom_pad - 5.5}] [expr {$r3_x2 - 7.0}] [expr {$r3_bottom_pad - 1.4}]
lassign $ground g_x1 g_y1 g_x2 g_y2
pin_label VSS m1 [expr {$xc - 1.0}] [expr {$g_y1 + 0.5}] [expr {$xc + 1.0}] [expr {$g_y1 + 2.0}]

# C6 to the right of R3: top plate on TopMetal1 to the landing, bottom plate to the ground plate
cap_at C6 [expr {$r3_x2 + 1.85}] [expr {-7.0 - [size C6 l]}]
lassign [mim C6] c6_x1 c6_y1 c6_x2 c6_y2
stack [expr {$r3_x2 - 5.6}] [expr {$r3_top_pad + 0.4}] [expr {$r3_x2 - 0.3}] [expr {$landing_top - 0.4}] 5 6
rect m6 [expr {$r3_x2 - 5.95}] [expr {$r3_top_pad + 0.05}] [expr {$c6_x1 + 2.0}] [expr {$landing_top - 0.05}]
rect m5 [expr {$r3_x2 - 5.6}] [expr {$g_y1 + 0.3}] $c6_x1 [expr {$g_y2 - 0.6}]
stack [expr {$r3_x2 - 5.6}] [expr {$g_y1 + 0.3}] [expr {$r3_x2 - 0.3}] [expr {$g_y2 - 0.6}] 1 5

# C5 below RB: bottom plate joins the landing, top plate rises over RB onto the base strap
cap_at C5 [expr {$r3_x1 - 2.0 - [size C5 w]}] [expr {$rb_bottom - 0.5 - [size C5 l]}]
lassign [mim C5] c5_x1 c5_y1 c5_x2 c5_y2
rect m5 [expr {$c5_x2 + 0.5}] [expr {$r3_top_pad}] [expr {$r3_x1 + 0.1}] [expr {$c5_y2 + 0.6}]
set xm [expr {($c5_x1 + $c5_x2) / 2.0}]
stack [expr {$xm - 2.0}] -6.6 [expr {$xm + 2.0}] -4.4 1 6
rect m6 [expr {$xm - 2.35}] [expr {$c5_y2 - 0.5}] [expr {$xm + 2.35}] -4.05

# VSS from the ground plate to the right-hand bus and the rings
rect m1 [expr {$g_x2 - 1.0}] [expr {$g_y1}] [expr {$xd + 1.0}] [expr {$g_y1 + 3.0}]
rect m2 [expr {$g_x2 - 1.0}] [expr {$g_y1}] [expr {$xd + 1.0}] [expr {$g_y1 + 3.0}]
rect m1 [expr {$xd - 2.0}] [expr {$g_y1}] [expr {$xd + 1.0}] -5.0
rect m2 [expr {$xd - 2.0}] [expr {$g_y1}] [expr {$xd + 1.0}] -5.0
rect m1 [expr {$xd - 2.0}] -7.0 $ring_x2 -5.0
rect m2 [expr {$xd - 2.0}] -7.0 $ring_x2 -5.0
# The via array leaves out RCB3's foot, whose own cuts may land on the bus.
lassign [pad RCB3 R2] x1 - x2
via 1 [expr {$xd - 2.0}] -7.0 [expr {$x1 - 0.5}] -5.0
via 1 [expr {$x2 + 0.5}] -7.0 [expr {$ring_x2 - 3.5}] -5.0

# MIRROR REFERENCE
# QR's emitter runs on M2 to RER, its base on M1 to RBR, whose bars stand
# to the left of the Q1 row.
res_top RER 14.0 -7.85
rect m2 [expr {$xr - 0.925}] -8.3 [expr {$xr + 0.925}] 0.0
rect m2 [expr {$xr - 0.925}] -8.3 15.2 -7.4
net_label ref_emit m2 [expr {$xr - 0.5}] -4.0 [expr {$xr + 0.5}] -3.0
lassign [pad RER R2] x1 y1 x2 y2t
rect m1 $x1 -14.5 $x2 $y2t
rect m1 $x1 -14.5 [expr {$g_x1 + 0.5}] -13.5
rect m1 [expr {$g_x1 - 2.0}] $g_y1 [expr {$g_x1 + 0.5}] -13.5

set segments [size RBR segments]
set rbr_top -9.6
meander RBR -13.5 $rbr_top -1.5 {m1 m2}
rect m1 [expr {$xr - 0.9}] -8.4 [expr {$xr + 0.9}] -1.0
lassign [pad RBR_0 R1] x1 y1 x2 y2t
rect m1 $x1 -8.4 [expr {$xr + 0.9}] -7.5
rect m1 $x1 $y1 $x2 -7.5
rect m2 $x1 $y1 $x2 [expr {$y2t + 0.4}]
set last RBR_[expr {$segments - 1}]
lassign [term $last [expr {$segments % 2 ? "R2" : "R1"}]] x_feed y_feed
# With an odd count the free end is at the bottom, so the feed rises beside
# the last bar to stay off its own upper contact.
set x_rise [expr {$segments % 2 ? $x_feed - 0.8 : $x_feed}]
rect m2 [expr {$x_rise - 0.25}] [expr {$y_feed - 0.1}] [expr {$x_feed + 0.25}] [expr {$y_feed + 0.1}]
rect m2 [expr {$x_rise - 0.25}] [expr {$y_feed - 0.1}] [expr {$x_rise + 0.25}] [lindex $feed_bus 3]

# CFF right of RBR's bars: top plate up to the ref_base line, bottom plate
# along the top of the bars to the feed rise
cap_at CFF -11.0 -23.0
lassign [mim CFF] cff_x1 - - cff_y2
stack -6.0 -10.3 -3.6 -7.5 1 6
rect m6 -6.35 [expr {$cff_y2 - 1.0}] -3.25 -7.5
stack [expr {$x_rise - 1.2}] -5.0 [expr {$x_rise + 1.2}] -2.6 2 5
rect m5 [expr {$x_rise - 1.2}] -5.0 -14.5 -2.6
rect m5 -14.5 -20.0 [expr {$cff_x1 - 0.5}] -2.6

# FEED NETWORK
# RF, RBLEED and CF hang from the feed bus at the left edge.
res_top RBLEED -41.0 [expr {$y3 - 0.3}]
res_top RF -37.0 [expr {$y3 - 0.3}]
foreach name {RBLEED RF} {
    lassign [pad $name R1] x1 y1 x2 y2t
    rect m1 $x1 $y1 $x2 [expr {$y3 + 0.7}]
    via 1 $x1 [expr {$y3 + 0.15}] $x2 [expr {$y3 + 0.7}]
}
lassign [pad RBLEED R2] x1 y1 x2 y2t
rect m1 -48.0 $y1 $x2 $y2t
cap_at CF -28.0 0.0
lassign [mim CF] cf_x1 cf_y1 cf_x2 cf_y2
stack -20.0 [lindex $feed_bus 1] -17.0 [lindex $feed_bus 3] 2 6
rect m6 -20.35 [expr {$cf_y2 - 1.0}] -16.65 [expr {[lindex $feed_bus 3] + 0.35}]
rect m5 -48.0 0.0 [expr {$cf_x1 - 0.5}] 3.0
stack -48.0 0.0 -46.7 3.0 1 5

# INPUT DC BLOCK AND LADDER
# L1A runs on M3 from RF's lower end to CIN's top plate, and on TopMetal1
# from there to C1's top plate. RFIN is CIN's bottom plate, so its
# capacitance to substrate stays off the ladder.
cap_at CIN [expr {$r3_x1 - 15.0}] [expr {-37.0 - [size CIN l]}]
lassign [mim CIN] cin_x1 cin_y1 cin_x2 cin_y2
set l1a_y1 [expr {$cin_y2 - 4.0}]
set l1a_y2 [expr {$cin_y2 - 2.0}]
lassign [pad RF R2] x1 y1 x2 y2t
rect m1 $x1 $l1a_y1 $x2 $y2t
stack [expr {$x1 - 0.5}] $l1a_y1 [expr {$x2 + 0.5}] $l1a_y2 1 3
rect m3 [expr {$x1 - 0.5}] $l1a_y1 [expr {$cin_x1 - 2.0}] $l1a_y2
stack [expr {$cin_x1 - 5.0}] $l1a_y1 [expr {$cin_x1 - 2.0}] $l1a_y2 3 6
rect m6 [expr {$cin_x1 - 5.35}] [expr {$l1a_y1 - 0.35}] [expr {$cin_x1 + 1.0}] [expr {$l1a_y2 + 0.35}]
pin_label L1A m3 [expr {$x1 - 0.5}] $l1a_y1 [expr {$x2 + 0.5}] $l1a_y2

set rfin [list [expr {$cin_x1 - 3.0}] [expr {$cin_y1 + 2.0}] [expr {$cin_x1 - 0.3}] [expr {$cin_y1 + 6.0}]]
rect m5 {*}$rfin
pin_label RFIN m5 {*}$rfin

cap_at C1 [expr {$cin_x2 + 3.0}] [expr {$cin_y2 - 6.1}]
lassign [mim C1] c1_x1 c1_y1 c1_x2 c1_y2
rect m6 [expr {$cin_x2 - 1.0}] [expr {$c1_y1 + 1.0}] [expr {$c1_x1 + 1.0}] [expr {$c1_y2 - 1.0}]
# C1's bottom plate joins C6's, which the ground plate holds.
rect m5 [expr {$c1_x1 + 1.0}] [expr {$c1_y2 - 0.4}] [expr {$c1_x2 - 1.0}] [expr {$c6_y1 + 0.4}]

# LOAD SWITCH
# MRD stands right of C2, over COUT's top edge, with RD between them: RD's
# lower end lands on COUT's top plate (L3B), its upper end on MRD's drains
# (damp). VREG comes from the column at RCB1 on TopMetal2.
set mrd_x 240.0
set mrd_y 50.0
device MRD $mrd_x $mrd_y
lassign [mos_ring MRD] mr_x1 mr_y1 mr_x2 mr_y2
res_top RD $mrd_x 28.6
lassign [pad RD R2] x1 y1 x2 y2t
rect m1 $x1 24.6 $x2 $y2t
stack $x1 24.6 $x2 26.6 1 6
rect m6 [expr {$x1 - 0.35}] [expr {$co_y2 - 1.0}] [expr {$x2 + 0.35}] 26.95
lassign [pad RD R1] x1 y1 x2 y2t
rect m1 $x1 $y1 $x2 30.1
via 1 $x1 29.3 $x2 30.1
rect m2 $x1 29.3 [expr {$mr_x2 + 4.0}] 30.1
rect m2 [expr {$mr_x2 + 2.0}] 29.3 [expr {$mr_x2 + 4.0}] $mrd_y
mos_bus MRD 0 bottom [expr {$mrd_x - 10.2}] [expr {$mr_x2 + 4.0}]
net_label damp m2 [expr {$mr_x2 + 2.0}] 30.5 [expr {$mr_x2 + 4.0}] 31.5
set vreg_tm2 [list [expr {$mr_x1 - 7.0}] 50.3 [expr {$mr_x1 - 3.0}] [expr {$mrd_y + 14.7}]]
mos_bus MRD 1 top [lindex $vreg_tm2 0] [expr {$mrd_x + 9.3}]
stack {*}$vreg_tm2 1 7
rect m1 [lindex $vreg_tm2 0] [lindex $vreg_tm2 1] [expr {$mr_x1 + 0.1}] [lindex $vreg_tm2 3]
rect m7 [lindex $vreg_tm2 0] 22.5 [lindex $vreg_tm2 2] [lindex $vreg_tm2 3]
rect m7 $vreg_x1 22.5 [lindex $vreg_tm2 2] 26.5
stack $vreg_x1 22.5 $vreg_x2 26.5 6 7
mos_gate MRD top [expr {$mrd_y + 17.5}]
rect via2 [expr {$mrd_x - 9.8}] [expr {$mrd_y + 16.1}] [expr {$mrd_x + 9.8}] [expr {$mrd_y + 17.4}]

# LOW-GAIN BYPASS
set ring_y1 -121.0
# CBI sits right of CIN and takes RFIN on its top plate from CIN's bottom
# plate; CBO sits under COUT and takes RFOUT on its top plate from COUT's
# bottom plate. The series switches stand beside their caps and the shunt
# MBS on the bymid line between them, so the off bypass hangs two small
# drains and a bottom plate behind each 4 pF.
set by_y -71.0
cap_at CBI 112.0 [expr {$by_y - 26.0}]
cap_at CBO 208.0 [expr {$by_y - 26.0}]
lassign [mim CBI] cbi_x1 cbi_y1 cbi_x2 cbi_y2
lassign [mim CBO] cbo_x1 cbo_y1 cbo_x2 cbo_y2
rect m5 [expr {$cin_x2 - 0.5}] [expr {$by_y - 4.0}] [expr {$cbi_x1 - 3.4}] [expr {$by_y + 3.0}]
stack [expr {$cbi_x1 - 8.0}] [expr {$by_y - 4.0}] [expr {$cbi_x1 - 4.0}] [expr {$by_y + 3.0}] 5 6
rect m6 [expr {$cbi_x1 - 8.35}] [expr {$by_y - 4.35}] [expr {$cbi_x1 + 2.0}] [expr {$by_y + 3.35}]
rect m5 230.0 [expr {$cbo_y2 + 4.0}] 240.0 [expr {$co_y1 + 0.2}]
stack 230.0 [expr {$cbo_y2 + 4.0}] 240.0 [expr {$cbo_y2 + 7.0}] 5 6
rect m6 229.65 [expr {$cbo_y2 - 1.0}] 240.35 [expr {$cbo_y2 + 7.35}]

device MB1 [expr {$cbi_x2 + 7.0}] $by_y
device MB2 [expr {$cbo_x1 - 7.0}] $by_y
device MBS [expr {([lindex $origin(MB1) 0] + [lindex $origin(MB2) 0]) / 2.0}] [expr {$by_y - 5.0}]
lassign [mos_ring MB1] m1_x1 m1_y1 m1_x2 m1_y2
lassign [mos_ring MB2] m2_x1 m2_y1 m2_x2 m2_y2
lassign [mos_ring MBS] ms_x1 ms_y1 ms_x2 ms_y2
# byin and byout: the caps' bottom plates down to the drain buses
# Via4 keeps 1.5 um off the MIM (MIM.i); the stacks stand over the guard rings
# from M2 up, and RBI and RBO come up on M1 beside the rings.
set byin [list [expr {$cbi_x2 + 1.5}] [expr {$by_y + 0.3}] [expr {$cbi_x2 + 4.5}] [expr {$by_y + 4.7}]]
set byout [list [expr {$cbo_x1 - 4.5}] [expr {$by_y + 0.3}] [expr {$cbo_x1 - 1.5}] [expr {$by_y + 4.7}]]
rect m5 [expr {$cbi_x2 - 0.5}] [expr {$by_y - 4.0}] [lindex $byin 2] [expr {$by_y + 4.0}]
rect m5 [lindex $byout 0] [expr {$by_y - 4.0}] [expr {$cbo_x1 + 0.5}] [expr {$by_y + 4.0}]
stack {*}$byin 2 5
stack {*}$byout 2 5
set byin_m1 [list [expr {$cbi_x2 + 1.0}] [expr {$by_y + 0.3}] [expr {$cbi_x2 + 2.5}] [expr {$by_y + 1.3}]]
set byout_m1 [list [expr {$cbo_x1 - 2.5}] [expr {$by_y + 0.3}] [expr {$cbo_x1 - 1.0}] [expr {$by_y + 1.3}]]
foreach stub [list $byin_m1 $byout_m1] {
    rect m2 {*}$stub
    via 1 {*}$stub
}
mos_bus MB1 0 top [lindex $byin 0] [expr {[lindex $origin(MB1) 0] + 3.45}]
mos_bus MB2 0 top [expr {[lindex $origin(MB2) 0] - 3.5}] [lindex $byout 2]
net_label byin m2 {*}$byin
net_label byout m2 {*}$byout
# bymid: the sources of both switches and the drains of MBS on one bus
mos_bus MB1 1 bottom [expr {[lindex $origin(MB1) 0] - 2.7}] [expr {[lindex $origin(MB2) 0] + 2.7}]
mos_bus MB2 1 bottom [expr {[lindex $origin(MB1) 0] - 2.7}] [expr {[lindex $origin(MB2) 0] + 2.7}]
mos_bus MBS 0 top [expr {[lindex $origin(MB1) 0] - 2.7}] [expr {[lindex $origin(MB2) 0] + 2.7}]
net_label bymid m2 [expr {$m1_x2 + 1.0}] [expr {$by_y - 4.7}] [expr {$m1_x2 + 2.0}] [expr {$by_y - 0.3}]
# MBS sources to the ring
set mbs_vss [list [expr {$ms_x2 + 2.0}] [expr {$ring_y1 + 2.5}] [expr {$ms_x2 + 4.0}] [expr {$by_y - 5.3}]]
mos_bus MBS 1 bottom [expr {[lindex $origin(MBS) 0] - 1.0}] [lindex $mbs_vss 2]
rect m2 {*}$mbs_vss

# gser on M3: both switch gates
set gser_y [expr {$m1_y2 + 3.0}]
foreach name {MB1 MB2} {
    mos_gate $name top [expr {$gser_y + 1.0}]
    set x [lindex $origin($name) 0]
    rect via2 [expr {$x - 3.2}] [expr {$gser_y - 0.9}] [expr {$x + 3.2}] [expr {$gser_y + 0.9}]
}
set gser_x [expr {$m2_x2 - 1.7}]
rect m3 [expr {$m1_x1 + 0.5}] [expr {$gser_y - 1.0}] [expr {$gser_x + 1.6}] [expr {$gser_y + 1.0}]
net_label gser m3 [expr {$gser_x - 1.0}] [expr {$gser_y - 1.0}] $gser_x [expr {$gser_y + 1.0}]
# MRD's gate bar on M3, reached from gclamp on M4 (drawn with the clamp below)
set mrd_gate [list [expr {$mrd_x - 10.5}] [expr {$mrd_y + 15.9}] [expr {$mrd_x + 10.5}] [expr {$mrd_y + 17.5}]]
rect m3 {*}$mrd_gate

# Feeds: RBI and RBO hang below the switches from byin and byout to the ring,
# RGS between MB1 and MBS from gser down to the BYP line, RGH below MBS from
# its lower gate bar (gsh) down to the GAIN line.
set byp_y [expr {$ring_y1 + 8.0}]
set gain_y [expr {$ring_y1 + 5.0}]
set feed_top [expr {$m1_y1 - 2.1}]
res_top RBI [expr {[lindex $origin(MB1) 0] - 0.5}] $feed_top
res_top RBO [expr {[lindex $origin(MB2) 0] - 0.5}] $feed_top
foreach {name stub} [list RBI $byin_m1 RBO $byout_m1] {
    lassign [pad $name R1] x1 y1 x2 y2t
    lassign $stub s1 - s2 s_y1
    rect m1 [expr {min($x1, $s1)}] [expr {$y1 - 0.5}] [expr {max($x2, $s2)}] $y2t
    rect m1 $s1 [expr {$y1 - 0.5}] $s2 [expr {$s_y1 + 1.0}]
    lassign [pad $name R2] x1 y1 x2 y2t
    rect m1 $x1 [expr {$ring_y1 + 2.5}] $x2 $y2t
}
res_top RGS [expr {$m1_x2 + 4.0}] $feed_top
lassign [pad RGS R1] x1 y1 x2 y2t
rect m1 $x1 $y1 $x2 [expr {$gser_y + 1.0}]
stack [expr {$x1 - 0.2}] [expr {$gser_y - 1.0}] [expr {$x2 + 0.2}] [expr {$gser_y + 1.0}] 1 3
lassign [pad RGS R2] x1 y1 x2 y2t
rect m1 $x1 [expr {$byp_y - 0.5}] $x2 $y2t
stack [expr {$x1 - 0.2}] [expr {$byp_y - 0.5}] [expr {$x2 + 0.2}] [expr {$byp_y + 0.5}] 1 3
set rgh_x [expr {[lindex $origin(MBS) 0] - 1.0}]
res_top RGH $rgh_x [expr {$ms_y1 - 2.3}]
lassign [pad RGH R1] x1 y1 x2 y2t
mos_gate MBS bottom [expr {$y1 - 0.3}]
rect m1 $x1 $y1 $x2 [expr {$y2t + 0.8}]
rect m2 $x1 $y1 $x2 [expr {$y2t + 0.8}]
via 1 $x1 $y1 $x2 [expr {$y2t + 0.8}]
net_label gsh m2 [lindex $origin(MBS) 0] [expr {$y2t + 0.2}] [expr {[lindex $origin(MBS) 0] + 0.5}] [expr {$y2t + 0.7}]
lassign [pad RGH R2] x1 y1 x2 y2t
rect m1 $x1 [expr {$gain_y - 1.0}] $x2 $y2t
stack [expr {$x1 - 0.2}] [expr {$gain_y - 1.0}] [expr {$x2 + 0.2}] [expr {$gain_y + 1.0}] 1 3

# L1 CLAMP
# MBC stands left of C5 under the RER ground line: drains up to L1B's pad,
# sources to that line, gate (gclamp) down on M2 past L1A to CGC, RGC and MGC
# at the lower left.
device MBC 24.0 -23.0
lassign [mos_ring MBC] mc_x1 mc_y1 mc_x2 mc_y2
mos_bus MBC 0 top [expr {$mc_x1 + 0.1}] 30.5
# The Via1 keeps off RB's contacts at the pad's top edge.
rect m2 28.9 [expr {[lindex $origin(MBC) 1] + 0.3}] 30.5 -9.7
rect m1 28.9 -10.8 30.5 -9.7
via 1 28.9 -10.8 30.5 -9.7
mos_bus MBC 1 bottom 17.0 [expr {[lindex $origin(MBC) 0] + 1.0}]
rect m2 17.0 -27.7 18.7 -13.5
via 1 17.0 -14.5 18.7 -13.5
cap_at CGC -42.0 [expr {$ring_y1 + 4.5}]
lassign [mim CGC] cgc_x1 cgc_y1 cgc_x2 cgc_y2
rect m5 -30.0 [expr {$ring_y1 + 1.0}] -20.0 [expr {$cgc_y1 + 0.2}]
set gclamp_y [expr {$cgc_y2 + 1.0}]
stack 12.0 $gclamp_y 15.0 [expr {$gclamp_y + 2.5}] 1 6
rect m6 [expr {$cgc_x2 - 3.0}] [expr {$cgc_y2 - 1.5}] 15.35 [expr {$gclamp_y + 2.85}]
rect m2 12.0 $gclamp_y 25.0 [expr {$gclamp_y + 2.5}]
set segments [size RGC segments]
meander RGC 16.0 [expr {$gclamp_y + 1.5}] 2.5
lassign [pad RGC_0 R1] x1 y1 x2 y2t
rect m1 12.0 $gclamp_y $x2 [expr {$gclamp_y + 2.5}]
set last RGC_[expr {$segments - 1}]
lassign [pad $last [expr {$segments % 2 ? "R2" : "R1"}]] x1 y1 x2 y2t
rect m1 $x1 [expr {$byp_y - 0.5}] $x2 $y2t
stack [expr {$x1 - 0.2}] [expr {$byp_y - 0.5}] [expr {$x2 + 0.2}] [expr {$byp_y + 0.5}] 1 3
set byp_x1 [expr {$x1 - 0.2}]
rect m3 $byp_x1 [expr {$byp_y - 0.5}] [expr {[lindex [pad RGS R2] 2] + 0.2}] [expr {$byp_y + 0.5}]
pin_label BYP m3 $byp_x1 [expr {$byp_y - 0.5}] [expr {$byp_x1 + 1.4}] [expr {$byp_y + 0.5}]

device MGC 28.0 [expr {$ring_y1 + 13.0}]
set x [lindex $origin(MGC) 0]
mos_bus MGC 0 top 23.0 [expr {$x + 0.1}]
rect m2 23.0 [expr {$mc_y1 + 0.3}] 25.0 [expr {[lindex $origin(MGC) 1] + 0.7}]
mos_gate MBC bottom [expr {$mc_y1 + 0.3}]
net_label gclamp m2 23.0 [expr {$gclamp_y + 3.0}] 25.0 [expr {$gclamp_y + 4.0}]
# gclamp to MRD's gate on M4, which only via stacks cross: along the clamp's
# stack row to x 216, up the gap left of the M4 pad at 222.5, and over to the
# gate bar. MRD then opens the load's damping only as MBC grounds L1.
set gclamp_x 216.0
rect m4 12.0 $gclamp_y [expr {$gclamp_x + 2.5}] [expr {$gclamp_y + 2.5}]
rect m4 $gclamp_x $gclamp_y [expr {$gclamp_x + 2.5}] [lindex $mrd_gate 3]
rect m4 $gclamp_x [lindex $mrd_gate 1] [expr {[lindex $mrd_gate 0] + 6.0}] [lindex $mrd_gate 3]
via 3 [lindex $mrd_gate 0] [lindex $mrd_gate 1] [expr {[lindex $mrd_gate 0] + 6.0}] [lindex $mrd_gate 3]
mos_bus MGC 1 bottom [expr {$x}] 31.5
rect m2 30.0 [expr {$ring_y1 + 2.5}] 31.5 [expr {[lindex $origin(MGC) 1] - 0.3}]
mos_gate MGC bottom [expr {$gain_y - 1.0}]
via 2 [expr {$x - 0.415}] [expr {$gain_y - 1.0}] [expr {$x + 0.415}] [expr {$gain_y + 1.0}]
rect m3 [expr {$x - 0.6}] [expr {$gain_y - 1.0}] [expr {[lindex [pad RGH R2] 2] + 0.2}] [expr {$gain_y + 1.0}]
pin_label GAIN m3 [expr {$x - 0.6}] [expr {$gain_y - 1.0}] [expr {$x + 0.8}] [expr {$gain_y + 1.0}]

# Q1's COLLECTOR LOAD
# RCL's bars stand right of the dummy under the ground bus; col1 comes off
# the end of the collector bus on M3, and the last bar's top is on the bus.
set rcl_x [expr {$xd + 3.5}]
set segments [size RCL segments]
meander RCL $rcl_x -10.0 2.5
lassign [pad RCL_0 R1] x1 y1 x2 y2t
stack [expr {$x1 - 0.2}] $y1 [expr {$x2 + 0.3}] -8.0 1 3
rect m3 [expr {$x1 - 0.2}] $y1 [expr {$x2 + 0.3}] 6.9
rect m3 [expr {$xb - 1.7}] 4.7 [expr {$x2 + 0.3}] 6.9
via 2 [expr {$xb - 1.7}] 4.7 [expr {$xb + 0.9}] 6.9
lassign [pad RCL_[expr {$segments - 1}] [expr {$segments % 2 ? "R2" : "R1"}]] x1 y1 x2 y2t
rect m1 $x1 $y1 $x2 -5.5
net_label col1 m2 [expr {$xa - 0.5}] 4.7 [expr {$xa + 0.5}] 6.9

# SUBSTRATE RING
# A contacted ptap under M1 and M2 rings the cell; the top and bottom
# sides carry M3 to M5 as well for the decoupling plates.
set ring_x1 -48.0
set ring_y2 91.0
# Vias stay on the outer half of each side, off the tap contacts.
set sides [list \
    [list $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 3.0}] 5 s] \
    [list $ring_x1 [expr {$ring_y2 - 3.0}] $ring_x2 $ring_y2 5 n] \
    [list $ring_x1 $ring_y1 [expr {$ring_x1 + 3.0}] $ring_y2 2 w] \
    [list [expr {$ring_x2 - 3.0}] $ring_y1 $ring_x2 $ring_y2 2 e]]
foreach side $sides {
    lassign $side x1 y1 x2 y2 hi edge
    switch $edge {
        s {set outer [list $x1 $y1 $x2 [expr {$y1 + 1.3}]]; set tap [list $x1 [expr {$y1 + 1.9}] $x2 [expr {$y1 + 2.7}]]}
        n {set outer [list $x1 [expr {$y2 - 1.3}] $x2 $y2]; set tap [list $x1 [expr {$y2 - 2.7}] $x2 [expr {$y2 - 1.9}]]}
        w {set outer [list $x1 $y1 [expr {$x1 + 1.3}] $y2]; set tap [list [expr {$x1 + 1.9}] $y1 [expr {$x1 + 2.7}] $y2]}
        e {set outer [list [expr {$x2 - 1.3}] $y1 $x2 $y2]; set tap [list [expr {$x2 - 2.7}] $y1 [expr {$x2 - 1.9}] $y2]}
    }
    for {set level 1} {$level <= $hi} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level 1} {$level < $hi} {incr level} {
        via $level {*}$outer
    }
    tap {*}$tap
}

# OUTPUT
select top cell
puts "lna_core: [box values] um"
cif ostyle gdsii
cd $out_dir
gds write lna_core

magic_drc lna_core

# EMITTER RETURN AND BASE STRAP
# Wiring resistance from squares, because extraction gives capacitance only.
proc sheet_of {layers} {
    set conductance 0.0
    foreach layer $layers {
        set conductance [expr {$conductance + 1.0 / $::sheet($layer)}]
    }
    expr {1.0 / $conductance}
}

proc via_array {level width height} {
    set pitch $::via_pitch($level)
    set across [expr {int(($width - 0.12 + $pitch - 0.19) / $pitch)}]
    set along [expr {int(($height - 0.12 + $pitch - 0.19) / $pitch)}]
    expr {$::via_ohm($level) / ($across * $along)}
}

# Effective resistance of a strap fed over the span f1..f2 that collects an
# equal current from a unit at each position, as dissipated power over the
# square of the total current. ohm_of gives a stretch's resistance.
proc ladder {positions f1 f2 ohm_of} {
    set total [llength $positions]
    set power 0.0
    foreach side {left right} {
        if {$side eq "left"} {
            set units [lsort -real -decreasing [lmap x $positions {if {$x < $f1} {set x} else continue}]]
            set edge $f1
        } else {
            set units [lsort -real -increasing [lmap x $positions {if {$x > $f2} {set x} else continue}]]
            set edge $f2
        }
        set carried [llength $units]
        foreach x $units {
            set share [expr {double($carried) / $total}]
            set power [expr {$power + $share * $share * [$ohm_of [expr {min($x, $edge)}] [expr {max($x, $edge)}]]}]
            set edge $x
            incr carried -1
        }
    }
    return $power
}

set q1_x {}
for {set i 2} {$i <= $q1_units + 1} {incr i} {
    lappend q1_x [col $i]
}
lassign $band - band_y1 - band_y2
set band_sheet [sheet_of {m2 m3 m4 m5}]
set upper_sheet [sheet_of {m3 m4 m5}]
lassign $band_m2 - m2_y1 - m2_y2
proc band_ohm {x1 x2} {
    set per_um [expr {($::m2_y2 - $::m2_y1) / $::sheet(m2) + ($::band_y2 - $::band_y1) / $::upper_sheet}]
    expr {($x2 - $x1) / $per_um}
}
set r3_w [size R3 w]
set r3_value [expr {$rsil_sheet * [size R3 l] / $r3_w + 2.0 * $rsil_end / $r3_w}]
set landing_h [expr {$landing_top - [lindex $landing 1]}]
set emitter [list \
    "emitter band, M2 on the pads, M3 to M5 over the row" [ladder $q1_x $r3_x1 $r3_x2 band_ohm] \
    "strap to R3, M2 to M5" [expr {$band_sheet * ($band_y1 - $landing_top) / $r3_w}] \
    "Via1 array on R3's upper end" [via_array 1 $r3_w $landing_h] \
    "M1 from that array to R3's contacts" [expr {$sheet(m1) * ($landing_h + 0.45) / (3.0 * $r3_w)}] \
    "M1 from R3's lower contacts to mid ground plate" [expr {$sheet(m1) * ($g_y2 - $g_y1) / 2.0 / ($g_x2 - $g_x1)}]]
set total 0.0
foreach {part ohm} $emitter {
    puts [format "emitter return: %-48s %6.1f mohm" $part [expr {1000 * $ohm}]]
    set total [expr {$total + $ohm}]
}
puts [format "emitter return: total %.1f mohm, %.1f %% of R3 (%.3f ohm from its squares)" \
    [expr {1000 * $total}] [expr {100 * $total / $r3_value}] $r3_value]
if {$total > 0.05 * $r3_value} {
    error "the emitter return is above 5 % of R3"
}

set strap_sheet [sheet_of {m1 m2}]
proc strap_ohm {x1 x2} {
    set inside [expr {max(0.0, min($x2, $::gap_x2) - max($x1, $::gap_x1))}]
    expr {$::sheet(m1) * $inside / 2.6 + $::strap_sheet * ($x2 - $x1 - $inside) / 2.2}
}
set stub [expr {$sheet(m1) * 3.4 / 1.8 / $q1_units}]
set strap [ladder $q1_x $rb_x1 $rb_x2 strap_ohm]
puts [format "base strap: M1 and M2 strap fed by RB over x = %.1f to %.1f um, %.1f mohm, unit stubs %.1f mohm, total %.1f mohm" \
    $rb_x1 $rb_x2 [expr {1000 * $strap}] [expr {1000 * $stub}] [expr {1000 * ($strap + $stub)}]]
puts "sheet resistance used: M1 $sheet(m1), M2 to M5 $sheet(m2) ohm per square; Via1 $via_ohm(1) ohm per cut"

} message]
if {$status} {
    puts stderr "lna_core.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
