# core.tcl: the drawn core of railtrim-sampler (ota + cmfb, as xschem/core.sch), for Magic in batch:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# `make layout` runs it and writes build/layout/core.gds (then tools/gds_extblock.py adds EXTBlock over the rppd).
#
# Every device is drawn by the kit's generators (sg13g2::sg13_lv_nmos/pmos, sg13g2::rppd, sg13g2::cap_cmim) and wired
# by this script with explicit paint: no router. The arrangement (architecture.md, Layout), in two columns (OTA left,
# CMFB right) below and above one channel of trunks:
#   - one common-centroid NMOS array in two rows: the tails M9 (main), M10 and M11 (split tail, ctl_i) and the CMFB's
#     control device M8 (cM8, which must match the split tail: same finger, its units at the array's ends), the upper
#     row the lower one reversed, a dummy unit at each row's ends; above it the input pair M1/M2 (ABBA, one finger a
#     unit, dummies), with MC8 (cMC8, M8's replica of an input finger) beside the right dummy;
#   - the NMOS cascodes M3/M4, PMOS cascodes M5/M6 and loads M7/M8 mirrored about the centre line (M3, M5, M7 left);
#     MC8B (cMC8B, M8's replica of the NMOS cascode, same finger) in two halves at the ends of the cascodes' row;
#   - each gain-boost amplifier beside its cascode (gcp's left of M3, gcn's right of M4, its PMOS straight above);
#   - the CMFB pairs (M1a/M2a, M1b/M2b), their long-L sources (M3a|M4a, M3b|M4b) and the PMOS diodes (M5|M6)
#     mirrored about the CMFB column's centre line, with M7, MEP and MEG (the vbl replica) on it; the level shifter
#     MSF/MSB and the vbl leg MLR/MLRC at the rows' ends, each padded to its partner's extent;
#   - the degeneration resistors R1/R2 interdigitated (ABAB bars joined in series, a dummy bar at each end);
#   - the compensation cap CC (cap_cmim) right of everything at the channel's height, nothing under it;
#   - a ring of substrate (vss) or n-well (vdd) ties around each row of devices and around the resistors;
#   - every net has one Metal3 trunk in the channel between the NMOS and PMOS halves; each device terminal reaches
#     it by a Metal4 (near rows) or Metal5 (far rows) stub. Metal3 combs join a device's sources and drains; a gate
#     leaves by a via on its Metal2 gate bar, or on Metal1 at one side for narrow or short fingers.
# Ports are labelled on their Metal3 trunks in the top cell; ctl_o and ctl_i are two nets (DR9).
# The script stops (exit 1) rather than write a GDS if a stub finds no place.
#
# THE DEVICE TABLE. w is the total width (um), l the length, ng the fingers, as in the schematic (netlist names of
# xschem/ota.sch and xschem/cmfb.sch). The lead updates this table to the final sizes; the placement follows from it.
# A size change is a change of this table (or of res / cap below) alone. The split devices are drawn as units:
# M1/M2 as ng units of one finger; M9, M10, M11 and cM8 in units of tail_unit fingers (chosen below; each ng must be
# even); cMC8B in two halves (even ng). A device added to or removed from the schematic needs its row here, a line in
# `pins` (a new inner net also a place in `trunks`) and a place in a row of the floorplan below (rowA.. rowP3).
# R1/R2: rppd of width w, segment length l and b bends (the model's leff = (b+1) l + (2 w/1.85 + 0.18 um) b);
# each is drawn as rsplit (b+1) straight bars joined in series. The series has the schematic's resistance at typical:
# the bars share leff less the length that the extra heads add (2 (n-1) heads of rz = 35e-6/w Ohm each, at the
# typical sheet resistance rsh_tt), so that the extraction simulates what the schematic does.
array set dev {
    M1  {nmos 0.8  0.2  2}
    M2  {nmos 0.8  0.2  2}
    M3  {nmos 32   0.5  16}
    M4  {nmos 32   0.5  16}
    M5  {pmos 12   0.5  8}
    M6  {pmos 12   0.5  8}
    M7  {pmos 12   4    8}
    M8  {pmos 12   4    8}
    M9  {nmos 16   8    16}
    M10 {nmos 8    4    8}
    M11 {nmos 8    4    8}
    M12 {nmos 1    2    1}
    M13 {nmos 1    8    1}
    M14 {pmos 0.75 4    1}
    M15 {pmos 2    0.5  2}
    M16 {pmos 2    0.5  2}
    M17 {nmos 1    1    1}
    M18 {nmos 1    1    1}
    M19 {pmos 0.75 4    1}
    M20 {pmos 2    0.5  2}
    M21 {pmos 2    0.5  2}
    M22 {nmos 1    1    1}
    M23 {nmos 1    1    1}
    cM5  {pmos 2    4    2}
    cM6  {pmos 2    4    2}
    cM7  {pmos 4    4    4}
    cM1a {nmos 2    2    2}
    cM1b {nmos 2    2    2}
    cM2a {nmos 2    2    2}
    cM2b {nmos 2    2    2}
    cM3a {nmos 0.5  16   1}
    cM3b {nmos 0.5  16   1}
    cM4a {nmos 0.5  16   1}
    cM4b {nmos 0.5  16   1}
    cMLR  {pmos 4.5  4   3}
    cMLR2 {pmos 4.5  4   3}
    cMLR3 {pmos 4.5  4   3}
    cMLRC {pmos 1.5  0.5 1}
    cMEP  {nmos 2    2   2}
    cMEG  {nmos 1    16  2}
    cMEG2 {nmos 1    16  2}
    cM8   {nmos 8    4   8}
    cMC8  {nmos 0.4  0.2 1}
    cMC8B {nmos 16   0.5 8}
    cMSF  {nmos 0.5  4   1}
    cMSB  {nmos 1    2   1}
}
# cmfb's devices carry a "c" here only to keep them apart from ota's of the same name (cmfb: M1a.., M5-M8).
array set res {
    R1 {0.5 18 15}
    R2 {0.5 18 15}
}
set rsplit 2
set rsh_tt 260.0
# Fingers per unit of the tail array: the most (up to 4) that splits M9, M10 and M11 each into an even number of
# units, so that every one of them falls symmetrically about the centre line.
set tail_unit 0
foreach u {4 3 2 1} {
    if {[lindex $dev(M9) 3] % (2 * $u) == 0 && [lindex $dev(M10) 3] % (2 * $u) == 0 && [lindex $dev(M11) 3] % (2 * $u) == 0 \
        && [lindex $dev(cM8) 3] % (2 * $u) == 0} {
        set tail_unit $u; break
    }
}
if {$tail_unit == 0} { puts stderr "core.tcl: M9, M10, M11 and cM8 need an even ng each for the common-centroid tail"; exit 1 }
# Terminals: device -> {drain gate source}; bulk is vss for nmos, vdd for pmos. ota's inner nets keep their names,
# cmfb's (do dr s1a s1b s2a s2b) too: the two children share no inner net name.
array set pins {
    M1  {dp xp tail}       M2  {dn xn tail}
    M3  {outp gcp dp}      M4  {outn gcn dn}
    M5  {outp vbcp pp}     M6  {outn vbcp pn}
    M7  {pp vbp vdd}       M8  {pn vbp vdd}
    M9  {tail vbn vss}     M10 {tail ctl_i vss}   M11 {tail ctl_i vss}
    M12 {vdd vbcn dref}    M13 {dref vbn vss}
    M14 {sap vbp vdd}      M15 {gcp dp sap}       M16 {dmp dref sap}
    M17 {dmp dmp vss}      M18 {gcp dmp vss}
    M19 {san vbp vdd}      M20 {gcn dn san}       M21 {dmn dref san}
    M22 {dmn dmn vss}      M23 {gcn dmn vss}
    cM5 {do do vdd}        cM6 {dr dr vdd}        cM7 {k do vdd}
    cM1a {do outp s1a}     cM1b {dr vocm s1b}     cM2a {do outn s2a}     cM2b {dr vocm s2b}
    cM3a {s1a vbl vss}     cM3b {s1b vbl vss}     cM4a {s2a vbl vss}     cM4b {s2b vbl vss}
    cMLR {lr1 vbp vdd}     cMLR2 {lr2 vbp lr1}    cMLR3 {lr vbp lr2}
    cMLRC {vbl vbcp lr}    cMEP {vbl vocm e}      cMEG {e vbl eg}        cMEG2 {eg vbl vss}
    cM8 {d8 ctl_o vss}     cMC8 {c8 xp d8}        cMC8B {k vbcn c8}
    cMSF {vdd k ctl_o}     cMSB {ctl_o vbcm vss}
    DUM {vss vss vss}
}
array set rpins { R1 {s1a s1b} R2 {s2a s2b} }
# CC: cap_cmim of w x l (um); its pins {top bottom} (the schematic's first terminal is the top plate, TopMetal1).
array set cap { CC {14 14} }
array set cpins { CC {k ctl_o} }
set ports {vdd vss xp xn outp outn vocm vbn vbcn vbcp vbp vbcm ctl_o ctl_i}
# Trunk order in the channel, bottom (NMOS side) to top (PMOS side).
set trunks {vss s1a s1b s2a s2b vbl e eg vbcm vocm d8 c8 ctl_o k tail vbn ctl_i xp xn dref vbcn dp dn dmp dmn gcp gcn \
            outp outn vbcp pp pn sap san vbp lr1 lr2 lr do dr vdd}

# ---------------------------------------------------------------------------------------------------------------
# Geometry helpers (um; g, rect, via, vwire, hwire): layout/paint.tcl, shared with layout/sampler.tcl.
source layout/paint.tcl

set m4rects {}
set trunkx [dict create]
set errors 0
set ntrunk 0

# Place a kit-generated MOS with its centre at cx cy; returns its geometry. wf = width per finger.
# Source and drain stripes carry Via1 and Metal2 over half their width (viasrc/viadrn 50), which keeps their Metal2
# 0.21 um from the Metal2 gate bar. Narrow or short fingers (wf < 0.7 um or l < 0.3 um) get no Metal2 gate bar and no
# bottom gate contact: their gate leaves on Metal1 at one side, and their stripes are widened below the channel for
# the metal area rules.
proc mos {name type wf l nf cx cy} {
    box 0 0 0 0
    if {$wf < 0.7 || $l < 0.3} { set narrow 1 } else { set narrow 0 }
    if {$narrow} {
        magic::gencell sg13g2::sg13_lv_$type $name w [g $wf] l [g $l] nf $nf conn_gates 1 doports 0 \
            viasrc 50 viadrn 50 viagate 0 botc 0
    } else {
        magic::gencell sg13g2::sg13_lv_$type $name w [g $wf] l [g $l] nf $nf conn_gates 1 doports 0 viasrc 50 viadrn 50
    }
    select cell $name
    set bb [box values]
    # the cell's top is its top gate contact's poly, wf/2 + 0.37 um above the channel's centre
    set dx [g [expr {$cx - ([lindex $bb 0] + [lindex $bb 2]) / 2.0}]]
    set dy [g [expr {$cy - ([lindex $bb 3] - $wf / 2.0 - 0.37)}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [g [expr {-$dx}]]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [g [expr {-$dy}]]um}
    select clear
    set p [expr {$l + 0.38}]
    if {!$narrow} {
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {$cx + ($i - $nf / 2.0) * $p}]
            rect metal2 [expr {$x - 0.15}] [expr {$cy - $wf / 2.0 + 0.09}] [expr {$x + 0.15}] [expr {$cy + $wf / 2.0 - 0.09}]
        }
    } else {
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {$cx + ($i - $nf / 2.0) * $p}]
            rect metal1 [expr {$x - 0.15}] [expr {$cy - 0.3}] [expr {$x + 0.15}] [expr {$cy + $wf / 2.0 - 0.07}]
            rect metal2 [expr {$x - 0.125}] [expr {$cy - 0.5}] [expr {$x + 0.125}] [expr {$cy + 0.145}]
        }
    }
    return [dict create name $name type $type wf $wf l $l nf $nf cx $cx cy $cy p $p narrow $narrow \
        x0 [expr {$cx - $nf * $p / 2.0}] xn [expr {$cx + $nf * $p / 2.0}] \
        gy [expr {$cy + $wf / 2.0 + 0.22}] yS [expr {$cy - $wf / 2.0 - 0.62}] yD [expr {$cy + $wf / 2.0 + 0.8}]]
}

# Join a device's sources (even stripes) on a Metal3 comb below it and its drains (odd stripes) on one above it; both
# combs span the whole device, so that a stub can leave anywhere along them. The gate leaves from the generator's
# Metal2 gate bar by a via at an even stripe (wide fingers), or on Metal1 at one side (narrow ones).
# Returns the pins {D {kind xlo xhi y} G {...} S {...}}; kind "r" (a range), "x" (a list of places), "side".
proc wire_mos {d} {
    set nf [dict get $d nf]; set p [dict get $d p]; set x0 [dict get $d x0]; set xn [dict get $d xn]
    set cy [dict get $d cy]; set yS [dict get $d yS]; set yD [dict get $d yD]; set gy [dict get $d gy]
    set wf [dict get $d wf]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + $i * $p}]
        via 2 $x $cy
        if {$i % 2 == 0} { vwire metal3 $x $yS [expr {$cy + 0.15}] 0.2 } else { vwire metal3 $x [expr {$cy - 0.15}] $yD 0.2 }
    }
    hwire metal3 $yS [expr {$x0 - 1.0}] [expr {$xn + 0.1}] 0.3
    hwire metal3 $yD [expr {$x0 - 0.1}] [expr {$xn + 1.0}] 0.3
    if {![dict get $d narrow]} {
        # anywhere along the Metal2 gate bar where a 0.4 um Metal3 pad clears the drains' Metal3 (odd stripes)
        set xs {}
        set r [expr {$p - 0.51}]
        for {set i 0} {$i <= $nf} {incr i 2} {
            set xi [expr {$x0 + $i * $p}]
            for {set k [expr {-int($r / 0.05)}]} {$k <= int($r / 0.05)} {incr k} {
                set x [g [expr {$xi + $k * 0.05}]]
                if {$x >= $x0 - 1e-6 && $x <= $xn + 1e-6} { lappend xs $x }
            }
        }
        set g [list x $xs $gy]
    } else {
        set g [list side [list $x0 $xn] $gy]
    }
    return [dict create S [list r [list [expr {$x0 - 0.85}] $xn] $yS] D [list r [list $x0 [expr {$xn + 0.85}]] $yD] G $g]
}
# The gate's pad at an even stripe x (on the Metal2 gate bar), or its side exit (pad at xg).
proc gate_pad {d x} {
    set p [dict get $d p]; set gy [dict get $d gy]; set x0 [dict get $d x0]; set xn [dict get $d xn]
    set xl [expr {$x - 0.2}]
    set xr [expr {$x + 0.2}]
    rect metal2 [expr {$x - 0.15}] [expr {$gy - 0.1}] [expr {$x + 0.15}] [expr {$gy + 0.1}]
    via 2 $x $gy
    rect metal3 $xl [expr {$gy - 0.2}] $xr [expr {$gy + 0.2}]
}
proc gate_side {d xg} {
    set gy [dict get $d gy]; set x0 [dict get $d x0]; set xn [dict get $d xn]
    if {$xg > $xn} { hwire metal1 $gy $xn [expr {$xg + 0.15}] 0.21 } else { hwire metal1 $gy [expr {$xg - 0.15}] $x0 0.21 }
    via 1 $xg $gy
    rect metal2 [expr {$xg - 0.225}] [expr {$gy - 0.2}] [expr {$xg + 0.225}] [expr {$gy + 0.14}]
    via 2 $xg $gy
    rect metal3 [expr {$xg - 0.225}] [expr {$gy - 0.2}] [expr {$xg + 0.225}] [expr {$gy + 0.14}]
}

# Reserve an M4 rectangle, or say where it collides.
proc m4_free {x1 y1 x2 y2} {
    global m4rects
    foreach r $m4rects {
        lassign $r a1 b1 a2 b2
        if {$x1 < $a2 + 0.25 && $a1 < $x2 + 0.25 && $y1 < $b2 + 0.25 && $b1 < $y2 + 0.25} { return 0 }
    }
    return 1
}
proc m4_take {x1 y1 x2 y2} { global m4rects; lappend m4rects [list $x1 $y1 $x2 $y2]; rect metal4 $x1 $y1 $x2 $y2 }

# A stub from a pin on Metal3 (at one of the places xs, at height y) to the net's trunk: Metal4 where it is free,
# else Metal5 (with Metal4 pads at both ends). Returns the x taken.
set m5rects {}
proc m5_free {x1 y1 x2 y2} {
    global m5rects
    foreach r $m5rects {
        lassign $r a1 b1 a2 b2
        if {$x1 < $a2 + 0.25 && $a1 < $x2 + 0.25 && $y1 < $b2 + 0.25 && $b1 < $y2 + 0.25} { return 0 }
    }
    return 1
}
proc trunk_add {net x} {
    global trunkx
    if {[dict exists $trunkx $net]} {
        lassign [dict get $trunkx $net] a b
        dict set trunkx $net [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else { dict set trunkx $net [list $x $x] }
}
# Choose a place and layer for a stub (bookkeeping only); draw_stub paints it.
proc stub_at {net xs y {prefer 4}} {
    global trunky m5rects m4rects
    set yt $trunky($net)
    set y1 [expr {min($y,$yt) - 0.15}]; set y2 [expr {max($y,$yt) + 0.15}]
    set order [expr {$prefer == 4 ? {4 5} : {5 4}}]
    foreach layer $order {
        foreach x $xs {
            set x [g $x]
            if {$layer == 4} {
                if {[m4_free [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2]} {
                    lappend m4rects [list [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2]
                    return [list $x 4]
                }
            } elseif {[m5_free [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2] && \
                [m4_free [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]] && \
                [m4_free [expr {$x - 0.15}] [expr {$yt - 0.25}] [expr {$x + 0.15}] [expr {$yt + 0.25}]]} {
                lappend m5rects [list [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2]
                foreach yy [list $y $yt] { lappend m4rects [list [expr {$x - 0.15}] [expr {$yy - 0.25}] [expr {$x + 0.15}] [expr {$yy + 0.25}]] }
                return [list $x 5]
            }
        }
    }
    return ""
}
proc draw_stub {net x y layer} {
    global trunky
    set yt $trunky($net)
    set y1 [expr {min($y,$yt) - 0.15}]; set y2 [expr {max($y,$yt) + 0.15}]
    if {$layer == 4} {
        rect metal4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        via 3 $x $y; via 3 $x $yt
    } else {
        rect metal5 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        foreach yy [list $y $yt] {
            rect metal4 [expr {$x - 0.15}] [expr {$yy - 0.25}] [expr {$x + 0.15}] [expr {$yy + 0.25}]
            via 3 $x $yy; via 4 $x $yy
        }
    }
    trunk_add $net $x
}
# the places along a range, from its middle outwards, 0.05 um apart
proc places {xlo xhi} {
    set mid [g [expr {($xlo + $xhi) / 2.0}]]
    set n [expr {int(($xhi - $xlo) / 0.05) / 2 + 1}]
    set out {}
    for {set k 0} {$k <= $n} {incr k} {
        foreach s {1 -1} {
            set x [expr {$mid + $s * $k * 0.05}]
            if {$x >= $xlo - 1e-6 && $x <= $xhi + 1e-6 && [lsearch -exact $out [g $x]] < 0} { lappend out [g $x] }
        }
    }
    return $out
}
proc stub {net xs y what} {
    global errors
    set x [stub_at $net $xs $y]
    if {$x eq ""} { puts stderr "core.tcl: no free stub for $what ($net) at y [g $y]"; incr errors }
    return $x
}

# ---------------------------------------------------------------------------------------------------------------
load core

set devs {}
proc add {name type wf l nf cx cy side} {
    global devs curnames
    set d [mos $name $type $wf $l $nf $cx $cy]
    lappend curnames $name
    dict set d side $side
    lappend devs $d
    return $d
}
# Extent of a device in x beside its centre, with room for a gate's side exit on either side.
# A side given as a number is the least half-width (an end device padded to its mirror partner's extent).
proc halfw {wf l nf side} {
    set h [expr {$nf * ($l + 0.38) / 2.0 + 1.0}]
    if {[string is double -strict $side]} { set h [expr {max($h, $side)}] }
    return [list $h $h]
}
# Place a row of devices {name type wf l nf side} left to right, centred on x = 0, gap between cells.
proc rowwidth {items gap} {
    set tot 0
    foreach it $items { lassign $it name type wf l nf side; lassign [halfw $wf $l $nf $side] a b; set tot [expr {$tot + $a + $b + $gap}] }
    return [expr {$tot - $gap}]
}
proc row {items cy gap} {
    global xc
    set tot 0
    foreach it $items { lassign $it name type wf l nf side; lassign [halfw $wf $l $nf $side] a b; set tot [expr {$tot + $a + $b + $gap}] }
    set x [expr {$xc - ($tot - $gap) / 2.0}]
    set out {}
    foreach it $items {
        lassign $it name type wf l nf side
        lassign [halfw $wf $l $nf $side] a b
        set cx [expr {$x + $a}]
        lappend out [add $name $type $wf $l $nf [g $cx] $cy $side]
        set x [expr {$cx + $b + $gap}]
    }
    return [list [expr {$xc - ($tot - $gap) / 2.0}] [expr {$xc + ($tot - $gap) / 2.0}]]
}
proc spec {n side {inst ""}} {
    global dev
    lassign $dev($n) type w l ng
    if {$inst eq ""} { set inst X$n }
    return [list $inst $type [expr {double($w) / $ng}] $l $ng $side]
}
# spec with its half-width padded to at least that of device m (so that a row of unequal end devices keeps its
# mirrored pairs about the centre line)
proc spec_pad {n m {inst ""}} {
    global dev
    lassign $dev($m) t w l ng
    return [spec $n [expr {$ng * ($l + 0.38) / 2.0 + 1.0}] $inst]
}
# a device split into two halves of ng/2 fingers (inst_u0 and inst_u1), one at each end of a row; ng must be even
proc spec_halves {n} {
    global dev
    lassign $dev($n) type w l ng
    if {$ng % 2 != 0} { puts stderr "core.tcl: $n is drawn in two halves and needs an even ng"; exit 1 }
    set h [list $type [expr {double($w) / $ng}] $l [expr {$ng / 2}]]
    return [list [list X${n}_u0 {*}$h r] [list X${n}_u1 {*}$h l]]
}
proc maxwf {items} { set m 0; foreach it $items { set m [expr {max($m, [lindex $it 2])}] }; return $m }

# Tie rows: a psd (vss) or nsd (vdd, in the n-well) strip with contacts, Metal1 on it.
set ties {}
proc tie_draw {kind x1 x2 y1 y2} {
    global colties col
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d $x1 [expr {$y1 - 0.2}] $x2 [expr {$y2 + 0.2}]
    rect $c [expr {$x1 + 0.1}] [expr {$y1 - 0.1}] [expr {$x2 - 0.1}] [expr {$y2 + 0.1}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 - 0.15}] [expr {$x2 - 0.05}] [expr {$y2 + 0.15}]
}
# A tie row (with its stubs to vss / vdd), recorded for the column's ring.
proc tie {kind x1 x2 y} {
    global ties curties colties col
    tie_draw $kind $x1 $x2 $y $y
    lappend ties [list $kind $x1 $x2 $y]
    lappend curties [list $kind $x1 $x2 $y]
    lappend colties($col) [list $kind $x1 $x2 $y]
}
# A tie row closing a ring, joined to the others by the ring's sides (no stub of its own).
proc tie_close {kind x1 x2 y} {
    global colties col
    tie_draw $kind $x1 $x2 $y $y
    lappend colties($col) [list $kind $x1 $x2 $y]
}
# The rings: between each two tie rows of a column, a 0.4 um tie strip at each end of the row that lies between them
# (an NMOS row's extent is its lower tie row's, a PMOS row's its upper one's).
proc rings {} {
    global colties
    foreach c [array names colties] {
        set ts [lsort -real -index 3 $colties($c)]
        for {set k 0} {$k < [llength $ts] - 1} {incr k} {
            lassign [lindex $ts $k] kind a1 a2 ya
            lassign [lindex $ts [expr {$k + 1}]] kind b1 b2 yb
            if {$kind eq "p"} { set x1 $a1; set x2 $a2 } else { set x1 $b1; set x2 $b2 }
            tie_draw $kind $x1 [expr {$x1 + 0.4}] $ya $yb
            tie_draw $kind [expr {$x2 - 0.4}] $x2 $ya $yb
        }
    }
}
# Close a row: its devices and tie rows, for the wiring.
set curnames {}; set curties {}
proc endrow {key} {
    global curnames curties rowrec
    set rowrec($key) [list $curnames $curties]
    set curnames {}; set curties {}
}

# ---------------------------------------------------------------------------------------------------------------
# Floorplan, bottom to top. Rows are spaced by their tallest device: a device reaches wf/2 + 0.95 um from its
# centre line (its Metal3 combs); a tie row sits 0.5 um beyond.
set gap 1.2
set yrow 0.0
proc nextrow {items} {
    global yrow
    set h [expr {[maxwf $items] / 2.0 + 0.95}]
    set cy [expr {$yrow + 0.9 + $h}]
    set yrow [expr {$cy + $h}]
    return $cy
}

# The OTA column starts as high as the CMFB column (resistors, then its NMOS row) is tall, less its own rows, so that
# both columns end at the channel: each row is 0.9 + 2 (wf/2 + 0.95) + 0.3 um, the resistors lbar + 4.59 um.
proc wfmax {names} { global dev; set m 0; foreach n $names { lassign $dev($n) t w l ng; set m [expr {max($m, double($w) / $ng)}] }; return $m }
proc rowh {names} { return [expr {0.9 + 2 * ([wfmax $names] / 2.0 + 0.95) + 0.3}] }
# the bars of a resistor {w l b}: their number and length
proc rbars {r} {
    global rsplit rsh_tt
    lassign $r w l b
    set weff [expr {$w + 0.006}]
    set leff [expr {($b + 1) * $l + (2.0 * $weff / 1.85 + 0.18) * $b}]
    set n [expr {$rsplit * ($b + 1)}]
    set rz [expr {35e-6 / ($w * 1e-6)}]
    set lhead [expr {2 * ($n - 1) * $rz * $weff / $rsh_tt}]
    return [list $n [g [expr {($leff - $lhead) / $n}]]]
}
set cm_h [expr {[lindex [rbars $res(R1)] 1] + 4.59 + [rowh {cM3a cM4a}] + [rowh {cM3b cM4b cMEG cMEG2}] \
                 + [rowh {cM1a cM1b cM2a cM2b cMEP cMSF cMSB}]}]
set ota_h [expr {2 * [rowh {M9 M10 M11 cM8}] + [rowh {M1 M2 M12 M13 cMC8}] + [rowh {M3 M4 M17 M18 M22 M23 cMC8B}]}]
set yrow [expr {max(0.0, $cm_h - $ota_h)}]
set xc 0.0
set col on
# --- Tail array: M10 M9 M11 M9 ... symmetric; dummies at the ends.
proc tail_seq {} {
    global dev tail_unit
    set n9 [expr {[lindex $dev(M9) 3] / $tail_unit}]
    set n10 [expr {[lindex $dev(M10) 3] / $tail_unit}]
    set n11 [expr {[lindex $dev(M11) 3] / $tail_unit}]
    # left half: M10 M9 M11 M9 ... alternating split and main units, then mirrored
    set h9 [expr {$n9 / 2}]; set h10 [expr {$n10 / 2}]; set h11 [expr {$n11 / 2}]
    set left {}
    while {$h9 + $h10 + $h11 > 0} {
        if {$h10 > 0} { lappend left M10; incr h10 -1 }
        if {$h9 > 0} { lappend left M9; incr h9 -1 }
        if {$h11 > 0} { lappend left M11; incr h11 -1 }
        if {$h9 > 0} { lappend left M9; incr h9 -1 }
    }
    return $left
}
# The array in two rows (a 2D common centroid): the lower row C1 holds the left half of the 1D sequence (M8's units
# first, then M10 M9 M11 M9 ...), the upper row C2 the same units in reverse order. Every device has as many units in
# each row, at places mirrored through the array's centre; each row has a dummy unit at both ends.
lassign $dev(cM8) t w8 l8 ng8
set n8 [expr {$ng8 / $tail_unit}]
set half [concat [lrepeat [expr {$n8 / 2}] cM8] [tail_seq]]
lassign $dev(M9) t w l ng
set wfu [expr {double($w) / $ng}]
set i 0
foreach key {C1 C2} seq [list $half [lreverse $half]] {
    set items [list [list XDT$i nmos $wfu $l $tail_unit r]]
    foreach n $seq {
        lassign $dev($n) t w l ng
        lappend items [list X${n}_u$i nmos [expr {double($w) / $ng}] $l $tail_unit r]
        incr i
    }
    lappend items [list XDT$i nmos $wfu $l $tail_unit l]
    incr i
    set cy [nextrow $items]
    set ext [row $items $cy $gap]
    tie p [expr {[lindex $ext 0] - 0.6}] [expr {[lindex $ext 1] + 0.6}] [expr {$cy - [maxwf $items] / 2.0 - 1.25}]
    set xmin_c [lindex $ext 0]; set xmax_c [lindex $ext 1]
    endrow $key
    set yrow [expr {$yrow + 0.3}]
}

# --- Input pair ABBA with dummies, in one finger per unit; M13 and M12 (dref) at the ends.
lassign $dev(M1) t w l ng
set wf1 [expr {double($w) / $ng}]
set rowB [list [spec M13 l XM13] [list XDI0 nmos $wf1 $l 1 r]]
set half {}
for {set k 0} {$k < $ng} {incr k} { if {$k % 2 == 0} { lappend half M1 M2 } else { lappend half M2 M1 } }
set i 0
foreach n $half {
    set side [expr {$i < [llength $half] / 2 ? "r" : "l"}]
    lappend rowB [list X${n}_u$i nmos $wf1 $l 1 $side]
    incr i
}
# MC8 (the replica of an input unit in M8's stack) beside the right dummy, M12 at the end
lappend rowB [list XDI1 nmos $wf1 $l 1 l] [spec cMC8 r XcMC8] [spec M12 r XM12]
set cy [nextrow $rowB]
set ext [row $rowB $cy [expr {$gap + 0.8}]]
set xmin_b [lindex $ext 0]; set xmax_b [lindex $ext 1]
tie p [expr {[lindex $ext 0] - 0.6}] [expr {[lindex $ext 1] + 0.6}] [expr {$cy - [maxwf $rowB] / 2.0 - 1.25}]
endrow B
set yrow [expr {$yrow + 0.3}]

# --- NMOS cascodes mirrored, each boost amplifier's NMOS beside its cascode.
# MC8B (the replica of the NMOS cascode in M8's stack, same finger) in two halves at the row's ends.
lassign [spec_halves cMC8B] h0 h1
set rowA [list $h0 [spec M17 l XM17] [spec M18 l XM18] [spec M3 l XM3] [spec M4 r XM4] [spec M23 r XM23] [spec M22 r XM22] $h1]
set cy [nextrow $rowA]
set ext [row $rowA $cy $gap]
tie p [expr {[lindex $ext 0] - 0.6}] [expr {[lindex $ext 1] + 0.6}] [expr {$cy - [maxwf $rowA] / 2.0 - 1.25}]
endrow A
tie_close p [expr {[lindex $ext 0] - 0.6}] [expr {[lindex $ext 1] + 0.6}] [expr {$cy + [maxwf $rowA] / 2.0 + 1.5}]
set xmin_n [lindex $ext 0]; set xmax_n [lindex $ext 1]

# --- The CMFB column, right of the OTA's: the resistors at its bottom, its NMOS row above them.
set ota_half [expr {max(abs($xmin_n), abs($xmax_n), abs($xmin_c), abs($xmax_c), abs($xmin_b), abs($xmax_b))}]
set yota $yrow
# --- CMFB NMOS, three rows mirrored about the column's centre line. D1a and D1b (above the resistors): the pairs'
# long-L half tails, M3a | M4a, then M3b | M4b with MEG (the vbl replica's source) on the line. D2 (next to the
# channel): the pairs M1a/M1b | M2b/M2a with MEP (the vbl replica pair device at vocm) on the line, the level
# shifter MSF and its bias MSB at the ends (MSB padded to MSF's extent).
set rowD1a [list [spec cM3a l XcM3a] [spec cM4a r XcM4a]]
set rowD1b [list [spec cM3b l XcM3b] [spec cMEG l XcMEG] [spec cMEG2 r XcMEG2] [spec cM4b r XcM4b]]
set rowD2 [list [spec_pad cMSF cMSB XcMSF] [spec cM1a l XcM1a] [spec cM1b l XcM1b] [spec cMEP r XcMEP] \
               [spec cM2b r XcM2b] [spec cM2a r XcM2a] [spec_pad cMSB cMSF XcMSB]]
# CMFB PMOS (P3): the diodes M5 | M6 mirrored, M7 on the line; the vbl leg MLR/MLRC at the ends (MLRC padded).
set rowP3 [list [spec_pad cMLR cMLRC XcMLR] [spec cMLR2 l XcMLR2] [spec cM5 l XcM5] [spec cM7 r XcM7] [spec cM6 r XcM6] \
             [spec cMLR3 r XcMLR3] [spec_pad cMLRC cMLR XcMLRC]]
set cm_half [expr {max([rowwidth $rowD1a $gap] / 2.0, [rowwidth $rowD1b $gap] / 2.0, [rowwidth $rowD2 $gap] / 2.0, [rowwidth $rowP3 $gap] / 2.0, \
                       ([lindex [rbars $res(R1)] 0] + 1) * ([lindex $res(R1) 0] + 0.48) + 2.0)}]
set xc [g [expr {$ota_half + 4.0 + $cm_half}]]
set rxc $xc
set yrow 0.0
set col cn
# --- R1/R2 interdigitated (bottom of the NMOS half).
lassign $res(R1) rw rl rb
lassign [rbars $res(R1)] nb lbar
set nbar [expr {2 * $nb}]
set rcy [expr {1.5 + $lbar / 2.0 + 0.61}]
box 0 0 0 0
# one dummy bar at each end of the row (both heads on vss)
magic::gencell sg13g2::rppd XR w $rw l $lbar nx [expr {$nbar + 2}] bar 0 guard 0 doports 0
select cell XR
set bb [box values]
set dx [g [expr {$rxc - ([lindex $bb 0] + [lindex $bb 2]) / 2.0}]]
set dy [g [expr {$rcy - ([lindex $bb 1] + [lindex $bb 3]) / 2.0}]]
if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [g [expr {-$dx}]]um}
if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [g [expr {-$dy}]]um}
select clear
set rpitch [expr {$rw + 0.48}]
set yht [expr {$rcy + $lbar / 2.0 + 0.28}]
set yhb [expr {$rcy - $lbar / 2.0 - 0.28}]
# bar i at x; R1 on even bars (A), R2 on odd bars (B). Series joints alternate bottom (k even) and top (k odd),
# so that both ends of each resistor are at the top. R1's joints: Metal3 0.7 um beyond the heads; R2's: Metal4
# 1.5 um beyond (R2's heads reach Metal4 by via stacks, which R1's Metal3 joints pass by).
proc barx {i} { global rpitch nbar rxc; return [expr {$rxc + ($i - ($nbar - 1) / 2.0) * $rpitch}] }
for {set i 0} {$i < $nbar} {incr i} {
    # the generator's Metal2 head (0.36 x 0.37 um) is under Metal2's least area: widened to 0.4 x 0.4 um
    foreach yh [list $yht $yhb] {
        rect metal2 [expr {[barx $i] - 0.2}] [expr {$yh - 0.2}] [expr {[barx $i] + 0.2}] [expr {$yh + 0.2}]
        via 2 [barx $i] $yh
    }
}
for {set k 0} {$k < $nb - 1} {incr k} {
    if {$k % 2 == 0} { set yh $yhb; set s -1 } else { set yh $yht; set s 1 }
    # R1: bars 2k and 2k+2
    set xa [barx [expr {2 * $k}]]; set xb [barx [expr {2 * $k + 2}]]
    set yj [expr {$yh + $s * 0.7}]
    vwire metal3 $xa [expr {$yh - $s * 0.15}] $yj 0.3; vwire metal3 $xb [expr {$yh - $s * 0.15}] $yj 0.3; hwire metal3 $yj [expr {$xa - 0.15}] [expr {$xb + 0.15}] 0.3
    # R2: bars 2k+1 and 2k+3
    set xa [barx [expr {2 * $k + 1}]]; set xb [barx [expr {2 * $k + 3}]]
    set yj [expr {$yh + $s * 1.5}]
    foreach x [list $xa $xb] {
        rect metal3 [expr {$x - 0.15}] [expr {$yh - 0.25}] [expr {$x + 0.15}] [expr {$yh + 0.25}]
        via 3 $x $yh
        m4_take [expr {$x - 0.15}] [expr {min($yh,$yj) - 0.15}] [expr {$x + 0.15}] [expr {max($yh,$yj) + 0.15}]
    }
    m4_take [expr {$xa - 0.15}] [expr {$yj - 0.15}] [expr {$xb + 0.15}] [expr {$yj + 0.15}]
}
# ends at the top: R1 bars 0 and 2(nb-1), R2 bars 1 and 2nb-1
set rends [list [list [lindex $rpins(R1) 0] 0] [list [lindex $rpins(R1) 1] [expr {2 * ($nb - 1)}]] \
                [list [lindex $rpins(R2) 0] 1] [list [lindex $rpins(R2) 1] [expr {2 * $nb - 1}]]]
foreach e $rends { rect metal3 [expr {[barx [lindex $e 1]] - 0.15}] [expr {$yht - 0.25}] [expr {[barx [lindex $e 1]] + 0.15}] [expr {$yht + 0.25}] }
set rx [expr {[barx $nbar] + 1.3}]
set lx [expr {[barx -1] - 1.3}]
tie p $lx $rx [expr {$yhb - 2.4}]
foreach i [list -1 $nbar] {
    vwire metal1 [barx $i] [expr {$yhb - 2.4}] $yht 0.3
    foreach yh [list $yht $yhb] { rect metal2 [expr {[barx $i] - 0.2}] [expr {$yh - 0.2}] [expr {[barx $i] + 0.2}] [expr {$yh + 0.2}] }
}
endrow R
set yrow [expr {$yht + 2.2}]

foreach key {D1a D1b} {
    set items [set row$key]
    set cy [nextrow $items]
    set ext [row $items $cy $gap]
    tie p [expr {[lindex $ext 0] - 0.6}] [expr {[lindex $ext 1] + 0.6}] [expr {$cy - [maxwf $items] / 2.0 - 1.25}]
    endrow $key
    set yrow [expr {$yrow + 0.3}]
}
set cy [nextrow $rowD2]
set ext [row $rowD2 $cy $gap]
tie p [expr {[lindex $ext 0] - 0.6}] [expr {[lindex $ext 1] + 0.6}] [expr {$cy - [maxwf $rowD2] / 2.0 - 1.25}]
endrow D2
tie_close p [expr {[lindex $ext 0] - 0.6}] [expr {[lindex $ext 1] + 0.6}] [expr {$cy + [maxwf $rowD2] / 2.0 + 1.5}]
set yrow [expr {$yrow + 0.3}]

set ycm $yrow
set yrow [expr {max($yota, $ycm)}]

# --- The channel: one Metal3 trunk a net, 0.7 um apart.
set ych [expr {$yrow + 1.5}]
set k 0
foreach net $trunks { set trunky($net) [expr {$ych + $k * 0.7}]; incr k }
set yrow [expr {$ych + ($k - 1) * 0.7 + 1.5}]
set ywell0 [expr {$yrow}]

set ytop_ch $yrow
set xc 0.0
# --- PMOS half: cascodes (boost PMOS beside), loads (boost tails beside), CMFB PMOS; n-well tie rows above each.
set rowP1 [list [spec M16 l XM16] [spec M15 l XM15] [spec M5 l XM5] [spec M6 r XM6] [spec M20 r XM20] [spec M21 r XM21]]
set cy [nextrow $rowP1]
set ext [row $rowP1 $cy $gap]
set col op
tie_close n [expr {[lindex $ext 0] - 0.6}] [expr {[lindex $ext 1] + 0.6}] [expr {$cy - [maxwf $rowP1] / 2.0 - 1.25}]
set yt [expr {$cy + [maxwf $rowP1] / 2.0 + 1.5}]
tie n [expr {[lindex $ext 0] - 0.6}] [expr {[lindex $ext 1] + 0.6}] $yt
endrow P1
set yrow [expr {$yrow + 0.3}]
set rowP2 [list [spec M14 l XM14] [spec M7 l XM7] [spec M8 r XM8] [spec M19 r XM19]]
set cy [nextrow $rowP2]
set ext [row $rowP2 $cy $gap]
tie n [expr {[lindex $ext 0] - 0.6}] [expr {[lindex $ext 1] + 0.6}] [expr {$cy + [maxwf $rowP2] / 2.0 + 1.5}]
endrow P2
set yrow [expr {$yrow + 0.3}]
set ytop_ota $yrow
set xc $rxc
set yrow $ytop_ch
set cy [nextrow $rowP3]
set ext [row $rowP3 $cy $gap]
set col cp
tie_close n [expr {[lindex $ext 0] - 0.6}] [expr {[lindex $ext 1] + 0.6}] [expr {$cy - [maxwf $rowP3] / 2.0 - 1.25}]
tie n [expr {[lindex $ext 0] - 0.6}] [expr {[lindex $ext 1] + 0.6}] [expr {$cy + [maxwf $rowP3] / 2.0 + 1.5}]
endrow P3
set yrow [expr {$yrow + 0.3}]

# ---------------------------------------------------------------------------------------------------------------
rings

# Wiring, row by row from the channel outwards (the nearer rows take their places first): in each row the gates,
# then drains and sources, then the tie row; the resistor ends last.
proc devnets {name} {
    global pins
    set n [string range $name 1 end]
    if {[string match "D*" $n]} { return $pins(DUM) }
    regsub {_u[0-9]+$} $n "" n
    return $pins($n)
}
# Each stub is first a request {places net y what action}; all are placed at the end, those with the fewest places
# first, and each request's action then draws what the place chosen needs (a gate's pad, a tie's via stack).
set reqs {}
# Stubs from the rows next to the channel prefer Metal4, those from the rows beyond them Metal5, so that the long
# stubs pass over the near rows' short ones.
proc request {net xs y what action} {
    global reqs curkey
    set prefer [expr {$curkey in {A P1 D2 P3} ? 4 : 5}]
    lappend reqs [list [llength $xs] $net $xs $y $what $action $prefer]
}
proc wire_pin {d pin net what} {
    lassign $pin kind xr y
    if {$kind eq "r"} {
        request $net [places [lindex $xr 0] [lindex $xr 1]] $y $what {}
    } elseif {$kind eq "x"} {
        # along the gate bar from the middle outwards, then the side exits
        set sides [list [g [expr {[dict get $d xn] + 0.75}]] [g [expr {[dict get $d x0] - 0.75}]]]
        set xs [concat [lsort -command [list bymid [dict get $d cx]] $xr] $sides]
        request $net $xs $y $what [list gate_choose $d $sides]
    } else {
        set xs [list [g [expr {[lindex $xr 1] + 0.75}]] [g [expr {[lindex $xr 0] - 0.75}]]]
        request $net $xs $y $what [list gate_side $d]
    }
}
proc gate_choose {d sides x} { if {[lsearch -exact $sides $x] >= 0} { gate_side $d $x } else { gate_pad $d $x } }
# Place every request, those with the fewest places first; while some find no place, place those first and start
# again (up to 30 times).
proc place_all {} {
    global reqs errors m4rects m5rects
    set m4base $m4rects
    set order [lsort -integer -index 0 $reqs]
    for {set pass 1} {$pass <= 30} {incr pass} {
        set m4rects $m4base; set m5rects {}
        set done {}; set failed {}; set ok {}
        foreach r $order {
            lassign $r n net xs y what action prefer
            set c [stub_at $net $xs $y $prefer]
            if {$c eq ""} { lappend failed $r } else { lappend ok $r; lappend done [list $r $c] }
        }
        if {[llength $failed] == 0} break
        set order [concat $failed $ok]
    }
    foreach r $failed {
        lassign $r n net xs y what
        puts stderr "core.tcl: no free stub for $what ($net) at y [g $y]"; incr errors
    }
    puts "core.tcl: [llength $done] stubs placed in $pass passes"
    foreach rc $done {
        lassign $rc r c
        lassign $r n net xs y what action prefer
        lassign $c x layer
        draw_stub $net $x $y $layer
        if {$action ne ""} { {*}$action $x }
    }
}
proc bymid {c a b} { return [expr {abs($a - $c) < abs($b - $c) ? -1 : (abs($a - $c) > abs($b - $c) ? 1 : 0)}] }
proc tie_wire {t} {
    lassign $t kind x1 x2 y
    set net [expr {$kind eq "p" ? "vss" : "vdd"}]
    # a via stack near each end of the strip, each with its stub
    foreach xr [list [list [expr {$x1 + 0.4}] [expr {$x1 + 3.0}]] [list [expr {$x2 - 3.0}] [expr {$x2 - 0.4}]]] {
        request $net [places {*}$xr] $y "tie" [list tie_stack $y]
    }
}
proc tie_stack {y x} {
    via 1 $x $y
    vwire metal2 $x [expr {$y - 0.25}] [expr {$y + 0.25}] 0.3
    via 2 $x $y
    vwire metal3 $x [expr {$y - 0.25}] [expr {$y + 0.25}] 0.3
}
# The tail row's sources (vss, dummies too) and drains (tail), and the input pair's sources (tail), are each one
# Metal3 bar across their units, with one stub; this needs the units' fingers of one width (else a stub a unit).
proc samewf {ds} { set w [dict get [lindex $ds 0] wf]; foreach d $ds { if {abs([dict get $d wf] - $w) > 1e-6} { return 0 } }; return 1 }
proc join_bar {ds which net y xl xr} {
    set x0 [tcl::mathfunc::min {*}[lmap d $ds {dict get $d x0}]]
    set xn [tcl::mathfunc::max {*}[lmap d $ds {dict get $d xn}]]
    hwire metal3 $y [expr {$x0 + $xl}] [expr {$xn + $xr}] 0.3
    request $net [places $x0 $xn] $y "joined $which ($net)" {}
}
foreach key {A P1 B P2 C2 C1 P3 R D1a D1b D2} {
    set curkey $key
    if {$key eq "R"} { foreach e $rends { request [lindex $e 0] [list [g [barx [lindex $e 1]]]] $yht "resistor end" {} } }
    lassign $rowrec($key) names rties
    set rowdevs {}
    foreach d $devs { if {[lsearch -exact $names [dict get $d name]] >= 0} { lappend rowdevs $d } }
    set units [lmap d $rowdevs { expr {[string match "XD*" [dict get $d name]] ? [continue] : $d} }]
    set joinS {}; set joinD {}
    if {$key in {C1 C2}} { set units [lmap d $units { expr {[regexp {^XM(9|10|11)_u} [dict get $d name]] ? $d : [continue]} }] }
    if {$key eq "B"} { set units [lmap d $units { expr {[regexp {^XM(1|2)_u} [dict get $d name]] ? $d : [continue]} }] }
    if {$key in {C1 C2} && [samewf $rowdevs]} { set joinS $rowdevs; set joinD $units }
    if {$key eq "B" && [samewf $units]} { set joinS $units }
    set joinSn [lmap d $joinS {dict get $d name}]; set joinDn [lmap d $joinD {dict get $d name}]
    foreach d $rowdevs {
        set name [dict get $d name]
        set p [wire_mos $d]
        if {[string match "XD*" $name]} {
            # a dummy: gate, drain and source joined to its source comb, which takes them to vss
            set x0 [dict get $d x0]; set xn [dict get $d xn]; set yS [dict get $d yS]; set yD [dict get $d yD]
            set gy [dict get $d gy]
            gate_side $d [expr {$xn + 0.75}]
            vwire metal3 [expr {$xn + 0.75}] $yS [expr {$gy + 0.14}] 0.3
            hwire metal3 $yS $xn [expr {$xn + 0.9}] 0.3
            hwire metal3 $yD [expr {$x0 - 0.85}] $x0 0.3
            vwire metal3 [expr {$x0 - 0.7}] $yS $yD 0.3
            if {[lsearch -exact $joinSn $name] < 0} {
                wire_pin $d [list r [list [expr {$x0 - 0.85}] [expr {$xn + 0.75}]] $yS] vss "$name source"
            }
            continue
        }
        lassign [devnets $name] nd ng ns
        wire_pin $d [dict get $p G] $ng "$name gate"
        lappend pending [list $d $p $nd $ns]
    }
    foreach q $pending {
        lassign $q d p nd ns
        set name [dict get $d name]
        if {[lsearch -exact $joinDn $name] < 0} { wire_pin $d [dict get $p D] $nd "$name drain" }
        if {[lsearch -exact $joinSn $name] < 0} { wire_pin $d [dict get $p S] $ns "$name source" }
    }
    set pending {}
    if {[llength $joinD]} {
        lassign [devnets [dict get [lindex $joinD 0] name]] nd ng ns
        join_bar $joinD drains $nd [dict get [lindex $joinD 0] yD] -0.1 1.0
    }
    if {[llength $joinS]} {
        lassign [devnets [dict get [lindex $joinS 0] name]] nd ng ns
        if {$key in {C1 C2}} { set ns vss }
        join_bar $joinS sources $ns [dict get [lindex $joinS 0] yS] -1.0 0.1
    }
    foreach t $rties { tie_wire $t }
}
place_all

# The CMFB's compensation cap CC (cap_cmim, k to ctl_o) by the kit's generator, right of everything at the channel's
# height, so that nothing runs under it. Top plate (TopMetal1) on k, the schematic's first terminal; bottom plate
# (Metal5) on ctl_o. The k and ctl_o trunks run out to it: ctl_o by a Metal5 tab from the plate (its Via4 0.81 um or
# more from the MIM, MIM.i), k by a via stack up to a TopMetal1 strip into the top plate.
select top cell
set cbb [box values]
lassign $cap(CC) cw cl
lassign $cpins(CC) ctop cbot
set xcap [g [expr {[lindex $cbb 2] + 6.0}]]
set ycap [g [expr {($trunky($ctop) + $trunky($cbot)) / 2.0 - ($cl + 1.2) / 2.0}]]
box 0 0 0 0
magic::gencell sg13g2::cap_cmim XCC w $cw l $cl doports 0
select cell XCC
set bb [box values]
set dx [g [expr {$xcap - [lindex $bb 0]}]]
set dy [g [expr {$ycap - [lindex $bb 1]}]]
if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [g [expr {-$dx}]]um}
if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [g [expr {-$dy}]]um}
select clear
# bottom plate: Metal5 tab out to the left, Via4/Via3 down onto the ctl_o trunk
set yb $trunky($cbot)
set xb [expr {$xcap - 1.2}]
hwire metal5 $yb [expr {$xb - 0.3}] [expr {$xcap + 0.3}] 0.6
rect metal4 [expr {$xb - 0.25}] [expr {$yb - 0.25}] [expr {$xb + 0.25}] [expr {$yb + 0.25}]
via 4 $xb $yb; via 3 $xb $yb
trunk_add $cbot $xb
# top plate: a TopMetal1 strip from a via stack on the k trunk
set yt $trunky($ctop)
set xt [expr {$xcap - 4.5}]
rect metal4 [expr {$xt - 0.25}] [expr {$yt - 0.25}] [expr {$xt + 0.25}] [expr {$yt + 0.25}]
via 3 $xt $yt; via 4 $xt $yt
rect via5 [expr {$xt - 0.4}] [expr {$yt - 0.4}] [expr {$xt + 0.4}] [expr {$yt + 0.4}]
hwire metal6 $yt [expr {$xt - 0.82}] [expr {$xcap + 3.0}] 1.64
trunk_add $ctop $xt

# Trunks, and the port labels on them.
dict for {net xr} $trunkx {
    lassign $xr a b
    hwire metal3 $trunky($net) [expr {$a - 0.25}] [expr {$b + 0.25}] 0.3
}
set pi 1
foreach net $ports {
    lassign [dict get $trunkx $net] a b
    set y $trunky($net)
    box [g $a]um [g [expr {$y - 0.15}]]um [g [expr {$a + 0.3}]]um [g [expr {$y + 0.15}]]um
    label $net c metal3
    port make $pi
    incr pi
}

# One n-well over the whole PMOS half, ties included.
set yrow [expr {max($yrow, $ytop_ota)}]
rect nwell [expr {-$ota_half - 2.0}] [expr {$ywell0 - 0.5}] [expr {$rxc + $cm_half + 2.0}] [expr {$yrow + 1.5}]

if {$errors > 0} { puts stderr "core.tcl: $errors stubs not placed"; exit 1 }
select top cell
puts "core.tcl: bounding box [box values]"
file mkdir build/layout
gds write build/layout/core_magic.gds
puts "core.tcl: wrote build/layout/core_magic.gds"
quit -noprompt
