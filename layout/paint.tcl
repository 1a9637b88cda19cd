# paint.tcl: paint procedures shared by the drawn blocks' Magic scripts (sourced by layout/sampler.tcl and
# layout/core.tcl, which defines its own mos after it). Coordinates in um; Magic's grid is 5 nm and every coordinate
# is snapped to it.
proc g {x} { return [format %.3f [expr {round($x / 0.005) * 0.005}]] }
proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}
# a via (0.2 um square, Magic's contact size) centred at x y
proc via {n x y} { rect via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }
# a vertical or horizontal wire of width w
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
proc hwire {layer y x1 x2 w} { rect $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
# A via stack at x y from Metal lo up to Metal hi (1..5; 6 is TopMetal1), with a 0.5 um pad on each metal between.
proc stack {x y lo hi} {
    for {set n $lo} {$n < $hi} {incr n} {
        if {$n < 5} {
            via $n $x $y
        } else {
            # TopVia1: Magic's via5 contact, 0.8 um square (as layout/core.tcl's CC strap)
            rect via5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
        }
        if {$n > $lo && $n < 6} { rect metal$n [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] }
    }
}
# A substrate (kind p, psd) or n-well (kind n, nsd) tie over x1..x2, y1..y2, with contacts and Metal1 on it.
proc tie_draw {kind x1 x2 y1 y2} {
    if {$kind eq "p"} { set d psd; set c psc } else { set d nsd; set c nsc }
    rect $d $x1 [expr {$y1 - 0.2}] $x2 [expr {$y2 + 0.2}]
    rect $c [expr {$x1 + 0.1}] [expr {$y1 - 0.1}] [expr {$x2 - 0.1}] [expr {$y2 + 0.1}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 - 0.15}] [expr {$x2 - 0.05}] [expr {$y2 + 0.15}]
}
# Move the selection so that its bounding box's lower left corner lands at x y.
proc move_ll {x y} {
    set bb [box values]
    set dx [g [expr {$x - [lindex $bb 0]}]]
    set dy [g [expr {$y - [lindex $bb 1]}]]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [g [expr {-$dx}]]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [g [expr {-$dy}]]um}
}
# A kit MOS (sg13g2::sg13_lv_nmos/pmos) named name, finger width wf, length l, nf fingers, its channel centred at
# cx cy. s = 1 puts its gate bar's side up (+y), s = -1 down (the cell turned upside down). Source and drain
# stripes carry Via1 and Metal2 over half their width (viasrc/viadrn 50), and this proc adds Metal2 over each
# stripe's length less 0.2 um at each end (at L 0.3-0.4 um the gate contacts' Metal2 lies within 0.21 um, M2.b).
# Returns its geometry: stripes at x0 + i p (i = 0..nf; even i the source), gate bar centre gy,
# the source comb's place yS (gate bar's far side) and the drain comb's yD (beyond the gate bar).
proc mos {name type wf l nf cx cy s} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w [g $wf] l [g $l] nf $nf conn_gates 1 doports 0 viasrc 50 viadrn 50
    select cell $name
    if {$s < 0} { upsidedown }
    set bb [box values]
    # the cell's far edge (gate side) is the gate contact's poly, wf/2 + 0.37 um from the channel's centre
    set h [expr {[lindex $bb 3] - [lindex $bb 1]}]
    set w [expr {[lindex $bb 2] - [lindex $bb 0]}]
    if {$s > 0} { set ylo [expr {$cy + $wf / 2.0 + 0.37 - $h}] } else { set ylo [expr {$cy - $wf / 2.0 - 0.37}] }
    move_ll [expr {$cx - $w / 2.0}] $ylo
    select clear
    set p [expr {$l + 0.38}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$cx + ($i - $nf / 2.0) * $p}]
        rect metal2 [expr {$x - 0.15}] [expr {$cy - $wf / 2.0 + 0.2}] [expr {$x + 0.15}] [expr {$cy + $wf / 2.0 - 0.2}]
    }
    return [dict create name $name type $type wf $wf l $l nf $nf cx $cx cy $cy p $p s $s \
        x0 [expr {$cx - $nf * $p / 2.0}] xn [expr {$cx + $nf * $p / 2.0}] \
        gy [expr {$cy + $s * ($wf / 2.0 + 0.22)}] yS [expr {$cy - $s * ($wf / 2.0 + 0.62)}] \
        yD [expr {$cy + $s * ($wf / 2.0 + 0.8)}]]
}
# Join a MOS's sources (even stripes) on a Metal3 comb at yS and its drains (odd stripes) on one at yD, each
# spanning the device; the gate gets a Metal3 pad (Via2 on the Metal2 gate bar) at the even stripe nearest the
# centre. Returns the pad's x.
proc mos_wire {d} {
    dict with d {
        for {set i 0} {$i <= $nf} {incr i} {
            set x [expr {$x0 + $i * $p}]
            via 2 $x $cy
            if {$i % 2 == 0} {
                vwire metal3 $x [expr {min($yS, $cy + $s * 0.15)}] [expr {max($yS, $cy + $s * 0.15)}] 0.2
            } else {
                vwire metal3 $x [expr {min($yD, $cy - $s * 0.15)}] [expr {max($yD, $cy - $s * 0.15)}] 0.2
            }
        }
        hwire metal3 $yS [expr {$x0 - 0.1}] [expr {$xn + 0.1}] 0.3
        if {$nf > 0} { hwire metal3 $yD [expr {$x0 - 0.1}] [expr {$xn + 0.1}] 0.3 }
        set i [expr {2 * int($nf / 4)}]
        set xg [expr {$x0 + $i * $p}]
        rect metal2 [expr {$xg - 0.15}] [expr {$gy - 0.1}] [expr {$xg + 0.15}] [expr {$gy + 0.1}]
        via 2 $xg $gy
        rect metal3 [expr {$xg - 0.2}] [expr {$gy - 0.2}] [expr {$xg + 0.2}] [expr {$gy + 0.2}]
    }
    return $xg
}
