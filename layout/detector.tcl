set status [catch {

# DEVICE SIZES
# As in schematics/detector.sch. The sinks MSD, MSR, MREF and MBIAS share
# one array of 4 um fingers, MIRROR here, whose drain strips are split among
# them. A dummy finger would stay in LVS, since its gate is on IDET.
set devices {
    CCD     {cap_cmim w 22.4 l 22.4}
    CCR     {cap_cmim w 22.4 l 22.4}
    CHD     {cap_cmim w 44.7 l 44.7}
    CHR     {cap_cmim w 44.7 l 44.7}
    RBD     {rppd w 0.5 l 38.65 segments 1}
    RBR     {rppd w 0.5 l 38.65 segments 1}
    RDROP   {rppd w 0.5 l 58.1  segments 3}
    MIRROR  {sg13_hv_nmos w 60 l 2 nf 15}
}
set units 16
set pitch 6.7 ;# pSD rings abut, Activ rings 0.4 um apart

source [file join [file dirname [file normalize [info script]]] draw.tcl]

cellname create detector
load detector

proc col {i} { expr {$i * $::pitch} }

# FOLLOWER ROW
# Dummy, then detector (D) and replica (R) units as D R R D repeated, so
# that both groups share one centroid, then a dummy.
set last [expr {2 * $units + 1}]
set count(D) 0
set count(R) 0
set kinds {}
place DUMMY0 npn13G2 0 0
for {set j 0} {$j < 2 * $units} {incr j} {
    set kind [expr {$j % 4 == 0 || $j % 4 == 3 ? "D" : "R"}]
    lappend kinds $kind
    place Q${kind}$count($kind) npn13G2 [col [expr {$j + 1}]] 0
    incr count($kind)
}
place DUMMY1 npn13G2 [col $last] 0

# LINES ALONG THE ROW
# VREG above the row, DET and REP below it. BD and BR run on 0.4 um Metal5.
# Wiring on BD loads the RF divider at the followers' bases and costs slope,
# so BD crosses the units just under their bases, inside their substrate
# rings and 6 um from DET, and ends at the last unit. BR runs past REP.
lassign {4.6 6.4} vreg_y1 vreg_y2
lassign {-2.2 -1.8} bd_y1 bd_y2
lassign {-9.4 -8.4} det_y1 det_y2
lassign {-11.4 -10.4} rep_y1 rep_y2
lassign {-15.7 -15.3} br_y1 br_y2
set line_x1 [expr {[col 1] - 1.5}]
set line_x2 [expr {[col [expr {2 * $units}]] + 0.9}]
set out_x2 [expr {[col $last] + 2.5}]
set bd_x1 4.2
rect m1 $line_x1 $vreg_y1 $line_x2 $vreg_y2
rect m3 $line_x1 $det_y1 $out_x2 $det_y2
rect m4 $line_x1 $rep_y1 $out_x2 $rep_y2

# Unit terminals: collector up to VREG, emitter pad up to M3 (DET) or M4
# (REP) and a 0.3 um drop to its line, clear of the base bar on the left.
# Every base leaves by the same 0.3 um M1 stub on the right and steps up to
# its Metal5 line, D at BD and R at BR, so that detector and replica units
# see the same metal.
set first(D) {}
set first(R) {}
for {set j 0} {$j < 2 * $units} {incr j} {
    set x [col [expr {$j + 1}]]
    set kind [lindex $kinds $j]
    rect m1 [expr {$x - 0.9}] 1.0 [expr {$x + 0.9}] $vreg_y2
    set pad [list [expr {$x - 0.925}] -0.785 [expr {$x + 0.925}] 0.77]
    via 2 {*}$pad
    rect m3 {*}$pad
    if {$kind eq "D"} {
        rect m3 [expr {$x - 1.5}] -0.3 $x 0.3
        rect m3 [expr {$x - 1.5}] $det_y1 [expr {$x - 1.2}] 0.3
        lassign [list $bd_y1 $bd_y2] y1 y2
    } else {
        via 3 {*}$pad
        rect m4 {*}$pad
        rect m4 [expr {$x - 1.5}] -0.3 $x 0.3
        rect m4 [expr {$x - 1.5}] $rep_y1 [expr {$x - 1.2}] 0.3
        lassign [list $br_y1 $br_y2] y1 y2
    }
    rect m1 [expr {$x + 0.5}] $y1 [expr {$x + 0.8}] -1.1
    stack [expr {$x + 0.5}] $y1 [expr {$x + 0.9}] $y2 1 5
    if {$first($kind) eq ""} {
        set first($kind) [expr {$x + 0.5}]
    }
    set end($kind) [expr {$x + 0.9}]
}
rect m5 $bd_x1 $bd_y1 $end(D) $bd_y2
rect m5 $first(R) $br_y1 $end(R) $br_y2

# Dummies: every terminal on M1, out to the ring's sides
foreach {x x_ring} [list 0 -3.6 [col $last] [expr {[col $last] + 3.6}]] {
    rect m1 [expr {$x - 0.975}] -1.26 [expr {$x + 0.975}] 1.26
    rect m1 $x_ring -0.5 $x 0.5
}

# CAPACITOR AND RESISTOR BAND
# Every MIM hangs from one top edge. The base network sits at the left,
# the sink array in the middle and the hold caps at the right.
set cap_top -17.0
foreach {name x} {CCD 0.0 CCR 100.4 CHD 125.0 CHR 171.7} {
    cap_at $name $x [expr {$cap_top - [size $name l]}]
}
foreach name {CCD CCR CHD CHR} {
    set plate($name) [mim $name]
}

# BD: the line drops onto CCD's bottom plate at its left end, left of the
# emitter lines.
lassign $plate(CCD) ccd_x1 ccd_y1 ccd_x2 ccd_y2
rect m5 $bd_x1 [expr {$ccd_y2 + 0.4}] [expr {$bd_x1 + 0.4}] $bd_y2

# RFOUT: CCD's top plate, out to the left on TopMetal1
set rfout [list -5.0 [expr {$ccd_y2 - 9.0}] [expr {$ccd_x1 + 1.0}] [expr {$ccd_y2 - 5.0}]]
rect m6 {*}$rfout
pin_label RFOUT m6 -5.0 [lindex $rfout 1] -2.0 [lindex $rfout 3]

# BR: the line drops onto CCR's bottom plate at its left end, as on the BD
# side.
lassign $plate(CCR) ccr_x1 ccr_y1 ccr_x2 ccr_y2
rect m5 [expr {$ccr_x1 + 1.0}] [expr {$ccr_y2 + 0.4}] [expr {$ccr_x1 + 1.4}] $br_y2

# DET and REP: the hold caps' top plates, from stacks above them
foreach {name lo x_stack} {CHD 3 145.0 CHR 4 192.0} {
    set x1 $x_stack
    set x2 [expr {$x_stack + 3.0}]
    stack $x1 [expr {$cap_top + 2.0}] $x2 [expr {$cap_top + 4.4}] $lo 6
    rect m$lo $x1 [expr {$cap_top + 2.0}] $x2 [expr {$lo == 3 ? $det_y2 : $rep_y2}]
    rect m6 [expr {$x1 - 0.35}] [expr {$cap_top - 2.0}] [expr {$x2 + 0.35}] [expr {$cap_top + 2.0}]
}

# BASE BIAS
# RBD and RBR stand with their tops just below the lines, RDROP's three bars
# to their left; the bottoms of all three meet on VB. RBD's strap steps up
# to BD between two units' emitter drops, RBR's to BR right above it.
res_top RBD 40.0 $cap_top
res_top RBR 42.0 $cap_top
lassign [pad RBD R1] x1 y1 x2 y2
set strap_x 37.9
rect m1 $strap_x $y1 $x2 [expr {$y1 + 0.3}]
rect m1 $strap_x $y1 [expr {$strap_x + 0.3}] $bd_y1
stack $strap_x $bd_y1 [expr {$strap_x + 0.4}] $bd_y2 1 5
lassign [pad RBR R1] x1 y1 x2 y2
rect m1 41.8 $y1 42.2 $br_y1
stack 41.8 $br_y1 42.2 $br_y2 1 5

set vb_y [lindex [term RBD R2] 1]
lassign [port_of RDROP_0 R1] - top
lassign [port_of RDROP_0 R2] - bottom
meander RDROP 34.6 [expr {$vb_y + $top - $bottom}] 1.5
lassign [pad RDROP_2 R2] x1
rect m1 $x1 [expr {$vb_y - 0.3}] 44.5 [expr {$vb_y + 0.3}]

# Magic's rppd brings each end up to a Metal2 pad below M2.d's area, so
# every end gets a larger one.
foreach name {RBD RBR RDROP_0 RDROP_1 RDROP_2} {
    foreach port {R1 R2} {
        lassign [term $name $port] x y
        rect m2 [expr {$x - 0.25}] [expr {$y - 0.35}] [expr {$x + 0.25}] [expr {$y + 0.35}]
    }
}

# VREG reaches RDROP's top on TopMetal1, over the Metal5 lines and the
# row. The riser jogs right so that it crosses the row between two units'
# terminals.
lassign [pad RDROP_0 R1] x1 y1 x2 y2
set vreg_x1 [expr {$x1 - 0.27}]
set vreg_x2 [expr {$vreg_x1 + 1.25}]
rect m1 $vreg_x1 [expr {$y1 - 0.1}] $vreg_x2 [expr {$y2 + 2.0}]
stack [expr {$vreg_x1 + 0.25}] [expr {$y2 + 1.0}] $vreg_x2 [expr {$y2 + 2.0}] 1 6
set low_x1 [expr {$vreg_x1 - 0.1}]
set high_x1 35.5
set jog_y1 -14.0
rect m6 $low_x1 [expr {$y2 + 0.65}] [expr {$low_x1 + 1.7}] [expr {$jog_y1 + 1.7}]
rect m6 $low_x1 $jog_y1 [expr {$high_x1 + 1.7}] [expr {$jog_y1 + 1.7}]
rect m6 $high_x1 $jog_y1 [expr {$high_x1 + 1.7}] [expr {$vreg_y2 + 0.35}]
stack [expr {$high_x1 + 0.35}] $vreg_y1 [expr {$high_x1 + 1.35}] $vreg_y2 1 6

# SINK ARRAY
# Drain strips from the left: MBIAS's single finger, then pairs of fingers
# as MSD MSR MSR MREF MSD MSD MSR, so that MSD and MSR share MREF's centre.
# Sources are the odd strips.
set mos_x 66.5
set mos_y -58.4
device MIRROR $mos_x $mos_y
set finger_pitch [expr {[size MIRROR l] + 0.38}]
proc strip {k} {
    expr {$::mos_x + ($k - [size MIRROR nf] / 2.0) * $::finger_pitch}
}
set drains {0 VB 2 DET 4 REP 6 REP 8 IDET 10 DET 12 DET 14 REP}
set top_y1 [expr {$mos_y + 0.3}]
set top_y2 [expr {$mos_y + 1.8}]
set gate_y1 [expr {$mos_y + 2.075}]
set gate_y2 [expr {$mos_y + 2.365}]
set low_y1 [expr {$mos_y - 1.8}]
set low_y2 [expr {$mos_y - 0.3}]
foreach {k net} $drains {
    set x [strip $k]
    rect m2 [expr {$x - 0.25}] $top_y1 [expr {$x + 0.25}] $top_y2
    rect via1 [expr {$x - 0.1}] [expr {$top_y1 + 0.1}] [expr {$x + 0.1}] [expr {$top_y2 - 0.1}]
    if {$net eq "VB"} continue
    rect via2 [expr {$x - 0.1}] [expr {$top_y1 + 0.1}] [expr {$x + 0.1}] [expr {$top_y2 - 0.1}]
    set y_end [dict get [list DET $det_y2 REP $rep_y2 IDET [expr {$mos_y + 5.2}]] $net]
    rect m3 [expr {$x - 0.3}] $top_y1 [expr {$x + 0.3}] $y_end
    if {$net eq "REP"} {
        via 3 [expr {$x - 0.3}] $rep_y1 [expr {$x + 0.3}] $rep_y2
    }
}

# VB to MBIAS's strip, over the ring on Metal2
set x0 [strip 0]
rect m1 43.5 [expr {$top_y1 + 0.1}] 44.5 [expr {$vb_y + 0.3}]
rect m2 43.5 [expr {$top_y1 + 0.1}] [expr {$x0 + 0.25}] $top_y2
via 1 43.5 [expr {$top_y1 + 0.1}] 44.5 $top_y2

# Sources on one bus, out to the right and down to the ring
set source_x2 [expr {[strip [size MIRROR nf]] + 2.5}]
rect m2 [expr {[strip 1] - 0.25}] $low_y1 $source_x2 $low_y2
for {set k 1} {$k <= [size MIRROR nf]} {incr k 2} {
    set x [strip $k]
    rect via1 [expr {$x - 0.1}] [expr {$low_y1 + 0.1}] [expr {$x + 0.1}] [expr {$low_y2 - 0.1}]
}
set tie_x1 [expr {$source_x2 - 1.7}]
rect m1 [expr {[strip [size MIRROR nf]] + 0.45}] $low_y1 $source_x2 $low_y2
via 1 $tie_x1 $low_y1 $source_x2 $low_y2

# IDET: the upper gate bar, out to the right, where MREF's drain comes
# over the other drains on Metal4. Magic refuses a Metal2 strap from that
# drain onto the bar, which is a subcell's contact row there.
set idet [list [expr {[strip [size MIRROR nf]] - 0.5}] $gate_y1 $source_x2 [expr {$mos_y + 5.2}]]
rect m2 {*}$idet
set x_ref [strip 8]
set idet_y1 [expr {$mos_y + 4.0}]
set idet_y2 [expr {$mos_y + 5.2}]
rect m4 [expr {$x_ref - 0.3}] $idet_y1 $source_x2 $idet_y2
via 3 [expr {$x_ref - 0.3}] $idet_y1 [expr {$x_ref + 0.3}] $idet_y2
stack $tie_x1 $idet_y1 $source_x2 $idet_y2 2 4
pin_label IDET m2 $tie_x1 $gate_y1 $source_x2 $idet_y2

# SUBSTRATE RING
# A contacted ptap under M1 rings the cell; the bottom side carries M2 to
# M5 as well, for the caps' plates on VSS.
set ring_x1 -6.6
set ring_x2 [expr {[col $last] + 6.6}]
set ring_y1 -65.0
set ring_y2 11.0
set sides [list \
    [list $ring_x1 $ring_y1 $ring_x2 [expr {$ring_y1 + 3.0}] 5 s] \
    [list $ring_x1 [expr {$ring_y2 - 3.0}] $ring_x2 $ring_y2 1 n] \
    [list $ring_x1 $ring_y1 [expr {$ring_x1 + 3.0}] $ring_y2 1 w] \
    [list [expr {$ring_x2 - 3.0}] $ring_y1 $ring_x2 $ring_y2 1 e]]
foreach side $sides {
    lassign $side x1 y1 x2 y2 hi edge
    switch $edge {
        s {set outer [list $x1 $y1 $x2 [expr {$y1 + 1.3}]]; set tap [list $x1 [expr {$y1 + 1.9}] $x2 [expr {$y1 + 2.7}]]}
        n {set tap [list $x1 [expr {$y2 - 2.7}] $x2 [expr {$y2 - 1.9}]]}
        w {set tap [list [expr {$x1 + 1.9}] $y1 [expr {$x1 + 2.7}] $y2]}
        e {set tap [list [expr {$x2 - 2.7}] $y1 [expr {$x2 - 1.9}] $y2]}
    }
    for {set level 1} {$level <= $hi} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level 1} {$level < $hi} {incr level} {
        via $level {*}$outer
    }
    tap {*}$tap
}
set ring_in [expr {$ring_y1 + 3.0}]
pin_label VSS m1 [expr {$ring_x1 + 10.0}] $ring_y1 [expr {$ring_x1 + 13.0}] $ring_in

# VSS plates: CCR's top down to the ring on TopMetal1; CHD's and CHR's
# bottom plates reach the ring themselves.
lassign $plate(CCR) x1 y1 x2 y2
set x1 [expr {$x1 + 4.0}]
set x2 [expr {$x2 - 4.0}]
stack $x1 [expr {$ring_y1 + 0.4}] $x2 [expr {$ring_in - 0.4}] 5 6
rect m6 [expr {$x1 - 0.35}] [expr {$ring_in - 0.4}] [expr {$x2 + 0.35}] [expr {$y1 + 2.0}]

# The sink array's VSS bus down to the ring
rect m1 $tie_x1 [expr {$ring_in - 0.5}] $source_x2 $low_y2

# PINS
pin_label VREG m1 [expr {$line_x1 + 0.5}] $vreg_y1 [expr {$line_x1 + 2.5}] $vreg_y2
pin_label DET m3 [expr {$out_x2 - 2.0}] $det_y1 $out_x2 $det_y2
pin_label REP m4 [expr {$out_x2 - 2.0}] $rep_y1 $out_x2 $rep_y2

# OUTPUT
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "detector: %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
cif ostyle gdsii
cd $out_dir
gds write detector

magic_drc detector

} message]
if {$status} {
    puts stderr "detector.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
