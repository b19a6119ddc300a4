# Drawing helpers shared by the cell scripts under layout/. A script sets
# `devices` (name, kit device and size, as in its schematic) and sources this
# file, which reads the kit's npn13G2 library, makes every device with Magic's
# generators (rhigh from the kit's KLayout PCell) and defines the procedures
# that place, wire and check them. Sizes are in um.

# Typical sheet and via resistances in ohm, SG13G2 Process Specification,
# sections 2.7, 2.13 and 2.14. Via pitch is that of Magic's large arrays.
array set sheet {m1 0.110 m2 0.088 m3 0.088 m4 0.088 m5 0.088 m6 0.018 m7 0.011}
array set via_ohm {1 9.0 2 9.0 3 9.0 4 9.0 5 2.2}
array set via_pitch {1 0.48 2 0.48 3 0.48 4 0.48 5 0.84}
set rsil_sheet 7.0
set rsil_end 4.5 ;# ohm um, each end

set kit_gds $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
set out_dir [file normalize build]
set script_dir [file dirname [file normalize [info script]]]
units microns
set npn_rects {}

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via array on the area less 0.06 um each side. Magic puts its cuts 5 nm
# inside a contact, where the kit wants 10 nm and a 50 nm endcap (V1.c, V1.c1).
proc via {level x1 y1 x2 y2} {
    rect via$level [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# Metals lo to hi with full via arrays between them.
proc stack {x1 y1 x2 y2 lo hi} {
    for {set level $lo} {$level <= $hi} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level $lo} {$level < $hi} {incr level} {
        via $level $x1 $y1 $x2 $y2
    }
    # TopMetal1 must enclose TopVia1 by 0.42 um, more than Magic's contact rule gives.
    if {$lo <= 5 && $hi >= 6} {
        rect m6 [expr {$x1 - 0.35}] [expr {$y1 - 0.35}] [expr {$x2 + 0.35}] [expr {$y2 + 0.35}]
    }
}

# Substrate tie. Magic cuts a tap contact flush with its edges, so the
# diffusion and M1 are drawn 0.12 um larger (Cnt.c, Cnt.g2, M1.c1).
proc tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
}

proc pin_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# A net's name on a shape, for the extracted netlist; not a port.
proc net_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

proc place {instance cell x y {orient ""}} {
    if {$cell eq "npn13G2"} {
        lappend ::npn_rects [list [expr {$x - 3.35}] [expr {$y - 3.33}] [expr {$x + 3.35}] [expr {$y + 3.78}]]
    }
    box values 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    identify $instance
    select clear
}

# Ports of a generated cell, relative to its origin.
proc cell_ports {cell} {
    load $cell
    set ports {}
    for {set index [port first]} {$index >= 0} {set index [port next $index]} {
        set name [port $index name]
        findlabel $name
        lassign [box values] x y
        dict set ports $name [list $x $y]
        if {$index == [port last]} break
    }
    select top cell
    dict set ports bbox [box values]
    return $ports
}

# GENERATED DEVICES
# Resistors and MIMs come from Magic's generators, except rhigh: Magic writes
# it without nSD and EXTBlock, so the kit's KLayout PCell is read instead.
# Magic's rppd also lacks EXTBlock, which a mask hint adds as the PCell draws it.
# The sg13_hv MOS devices come from Magic's generator, which the kit's KLayout
# deck passes; a single finger needs conn_gates, or its gate pad is below M1.d.
gds readonly true
gds read $kit_gds
file mkdir $out_dir/pcell

foreach {name spec} $devices {
    set type [lindex $spec 0]
    set size [lrange $spec 1 end]
    set w [dict get $size w]
    set l [dict get $size l]
    if {$type eq "rhigh"} {
        set bar [expr {round(100.0 * $l / [dict get $size segments]) / 100.0}]
        set gds $out_dir/pcell/${name}_rhigh.gds
        exec klayout -zz -rd device=rhigh -rd name=${name}_rhigh -rd w=$w -rd l=$bar \
            -rd out=$gds -r $script_dir/pcell.py 2>@1
        gds read $gds
        set cell($name) ${name}_rhigh
        set half [expr {$w / 2.0}]
        set ports($cell($name)) [dict create R1 [list $half [expr {$bar + 0.28}]] R2 [list $half -0.28]]
        continue
    }
    if {[string match sg13_hv_* $type]} {
        # Magic's generator, with its guard ring and gates joined. Sources and
        # drains stay on M1 strips, which the buses below reach with Via1.
        set nf [dict get $size nf]
        set key "$type $w $l $nf"
        if {![info exists made($key)]} {
            set made($key) [magic::gencell_makecell sg13g2::$type w [expr {$w / double($nf)}] l $l nf $nf \
                guard 1 conn_gates 1 viasrc 0 viadrn 0]
        }
        set cell($name) $made($key)
        continue
    }
    if {$type eq "cap_cmim"} {
        # MIM.g allows 5625 um2 per device, above Magic's own 30 um default.
        # gencell_makecell does not check wmax and lmax, so the schematics
        # keep every MIM within it.
        set params [list w $w l $l wmax 75 lmax 75]
    } else {
        # Bars are cut to 10 nm, because Magic's generator drew a bar asked
        # for 34.733 um only 34 um long.
        set bar [expr {round(100.0 * $l / [dict get $size segments]) / 100.0}]
        set params [list w $w l $bar guard 0 bar 0]
    }
    set key "$type $params"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$type {*}$params]
        set ports($made($key)) [cell_ports $made($key)]
        if {$type eq "rppd"} {
            lassign [dict get $ports($made($key)) bbox] x1 y1 x2 y2
            load $made($key)
            property MASKHINTS_EXTBLOCK "[expr {$x1 - 0.2}] [expr {$y1 - 0.18}] [expr {$x2 + 0.2}] [expr {$y2 + 0.18}]"
        }
    }
    set cell($name) $made($key)
}

proc port_of {name port} {
    dict get $::ports($::cell([regsub {_[0-9]+$} $name {}])) $port
}

# Place a device with its origin at x y; caps are centred on their origin.
proc device {name x y} {
    set ::origin($name) [list $x $y]
    place $name $::cell([regsub {_[0-9]+$} $name {}]) $x $y
}

# Absolute position of a port of a placed device.
proc term {name port} {
    lassign $::origin($name) x y
    lassign [port_of $name $port] dx dy
    list [expr {$x + $dx}] [expr {$y + $dy}]
}

proc size {name key} {
    dict get [lrange [dict get $::devices $name] 1 end] $key
}

# Cap placed by the lower-left corner of its MIM.
proc cap_at {name x y} {
    device $name [expr {$x + [size $name w] / 2.0}] [expr {$y + [size $name l] / 2.0}]
}

proc mim {name} {
    lassign $::origin($name) x y
    set w [size $name w]
    set l [size $name l]
    list [expr {$x - $w / 2.0}] [expr {$y - $l / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $l / 2.0}]
}

# Resistor placed by its R1 port.
proc res_top {name x y} {
    lassign [port_of $name R1] dx dy
    device $name $x [expr {$y - $dy}]
}

# A segmented resistor as bars side by side, PITCH apart from X, tops at Y,
# joined end to end on LAYERS.
proc meander {name x y pitch {layers m1}} {
    set segments [size $name segments]
    for {set k 0} {$k < $segments} {incr k} {
        res_top ${name}_$k [expr {$x + $pitch * $k}] $y
    }
    for {set k 0} {$k < $segments - 1} {incr k} {
        set port [expr {$k % 2 ? "R1" : "R2"}]
        lassign [pad ${name}_$k $port] - y1 x2 y2t
        lassign [pad ${name}_[expr {$k + 1}] $port] x1
        foreach layer $layers { rect $layer $x1 $y1 $x2 $y2t }
    }
}

# Resistor terminal pad, as a rectangle around its port, from the bar width.
proc pad {name port} {
    lassign [term $name $port] x y
    set half [expr {[size [regsub {_[0-9]+$} $name {}] w] / 2.0 - 0.02}]
    list [expr {$x - $half}] [expr {$y - 0.1}] [expr {$x + $half}] [expr {$y + 0.1}]
}

# MOS placed by its centre. Magic's generator puts the S/D strips l + 0.38 um
# apart, drains on the even ones from the left, the gate bars on M2 0.075 um
# beyond the fingers' ends and the guard ring's M1 0.59 um beyond the outer
# strips and 0.67 um beyond the fingers.
proc mos_pitch {name} {
    expr {[size $name l] + 0.38}
}

proc mos_finger {name} {
    expr {[size $name w] / double([size $name nf])}
}

proc mos_strips {name parity} {
    lassign $::origin($name) x y
    set nf [size $name nf]
    set xs {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        lappend xs [expr {$x + ($k - $nf / 2.0) * [mos_pitch $name]}]
    }
    return $xs
}

proc mos_ring {name} {
    lassign $::origin($name) x y
    set dx [expr {[size $name nf] / 2.0 * [mos_pitch $name] + 0.59}]
    set dy [expr {[mos_finger $name] / 2.0 + 0.67}]
    list [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# M2 bus over one half of the fingers from x1 to x2, with Via1 on the strips
# of one parity (0 drains, 1 sources), INNER and OUTER um in from the centre
# line and the fingers' end; returns the bus's y1 and y2.
proc mos_bus {name parity half x1 x2 {inner ""} {outer ""}} {
    lassign $::origin($name) x y
    set h [expr {[mos_finger $name] / 2.0}]
    # A bus over 10 um wide keeps 0.6 um from other M2 (M2.f).
    lassign [expr {$h > 10.0 ? {0.35 0.65} : {0.3 0.3}}] inner_rule outer_rule
    if {$inner eq ""} { set inner $inner_rule }
    if {$outer eq ""} { set outer $outer_rule }
    if {$half eq "top"} {
        lassign [list [expr {$y + $inner}] [expr {$y + $h - $outer}]] y1 y2
    } else {
        lassign [list [expr {$y - $h + $outer}] [expr {$y - $inner}]] y1 y2
    }
    rect m2 $x1 $y1 $x2 $y2
    foreach xs [mos_strips $name $parity] {
        rect via1 [expr {$xs - 0.1}] [expr {$y1 + 0.1}] [expr {$xs + 0.1}] [expr {$y2 - 0.1}]
    }
    list $y1 $y2
}

# Gate bar on M2, top or bottom, carried on to y_to.
proc mos_gate {name side y_to} {
    lassign $::origin($name) x y
    set nf [size $name nf]
    set dx [expr {$nf > 1 ? $nf / 2.0 * [mos_pitch $name] : [mos_pitch $name] / 2.0}]
    set h [expr {[mos_finger $name] / 2.0}]
    set yb [expr {$side eq "top" ? $y + $h + 0.075 : $y - $h - 0.365}]
    rect m2 [expr {$x - $dx}] [expr {min($yb, $y_to)}] [expr {$x + $dx}] [expr {max($yb + 0.29, $y_to)}]
}

# MAGIC DRC
# Errors fall in three groups. The kit's npn13G2 has LU.d and CntB.h1 errors
# of its own (its pSD ring has no contacts), and Magic reports four LU.d again
# on every instance, however it is wired. Magic's TopMetal1 rules flag MIM top
# plates: Slt.c has no exemption for MIM (Slt.e1), and MIM.e cannot tell a
# plate's own feed from unrelated TopMetal1. Anything else is ours.
proc containing {box rects margin} {
    lassign $box x1 y1 x2 y2
    set index 0
    foreach rect $rects {
        lassign $rect a1 b1 a2 b2
        if {$x1 >= $a1 - $margin && $y1 >= $b1 - $margin && $x2 <= $a2 + $margin && $y2 <= $b2 + $margin} {
            return $index
        }
        incr index
    }
    return -1
}

proc inside {box rects margin} {
    expr {[containing $box $rects $margin] >= 0}
}


# Magic's full DRC on TOP, every error counted as the kit's, Magic's MIM-plate
# rules' or ours; an error of ours stops the script.
proc magic_drc {top} {
    set mims {}
    foreach {name spec} $::devices {
        if {[lindex $spec 0] eq "cap_cmim"} {
            lappend mims [mim $name]
        }
    }
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    array set errors {kit 0 mim 0 own 0}
    foreach entry [drc listall count] {
        lassign $entry name count
        if {$name eq "$top" || $count == 0} continue
        load $name
        select top cell
        foreach {why boxes} [drc listall why] {
            set group [expr {$name eq "npn13G2" || [string match *_rhigh $name] ? "kit" : "own"}]
            incr errors($group) [llength $boxes]
            puts "magic drc: in $name ($group): [llength $boxes] x $why"
        }
        load $top
    }
    select top cell
    foreach {why boxes} [drc listall why] {
        array set found {kit 0 mim 0 own 0}
        foreach box $boxes {
            if {[regexp {LU\.d|CntB\.h1} $why] && [inside $box $::npn_rects 0.0]} {
                incr found(kit)
            } elseif {[regexp {Slt\.c|MIM\.e} $why] && [inside $box $mims 0.6]} {
                incr found(mim)
            } else {
                incr found(own)
                puts "magic drc: ours: $why at $box"
            }
        }
        foreach group {kit mim own} {
            if {$found($group)} {
                puts "magic drc: in $top ($group): $found($group) x $why, first at [lindex $boxes 0]"
                incr errors($group) $found($group)
            }
        }
    }

    # LU.d per npn13G2 instance, in a cell that has any
    set per_instance [lrepeat [llength $::npn_rects] 0]
    foreach {why boxes} [drc listall why] {
        if {![regexp {LU\.d} $why]} continue
        foreach box $boxes {
            set index [containing $box $::npn_rects 0.0]
            if {$index >= 0} {
                lset per_instance $index [expr {[lindex $per_instance $index] + 1}]
            }
        }
    }
    set tally {}
    foreach count $per_instance {
        dict incr tally $count
    }
    set spread [lmap {count instances} [lsort -stride 2 -integer $tally] {format "%d on %d" $count $instances}]
    if {[llength $::npn_rects] > 0} {
        puts "magic drc: LU.d per npn13G2 instance in $top: [join $spread {, }] of [llength $::npn_rects] instances"
    }

    puts "magic drc: [expr {$errors(kit) + $errors(mim) + $errors(own)}] errors: in or on kit cells $errors(kit),\
     Magic's TopMetal1 rules on MIM plates $errors(mim), ours $errors(own)"
    if {$errors(own) > 0} {
        error "Magic finds $errors(own) DRC errors in our own drawing"
    }
}
