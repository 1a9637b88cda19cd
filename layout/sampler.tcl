# sampler.tcl: the drawn sampler of railtrim-sampler (xschem/sampler.sch), for Magic in batch:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sampler.tcl
# `make layout` runs it (from the project's root) and it writes build/layout/sampler.gds.
#
# Devices by the kit's generators (sg13g2::cap_cmim, sg13g2::sg13_lv_nmos/pmos), wired by explicit paint (no router).
# The arrangement (architecture.md, step 4), mirrored about y = 0: side p above, side n below.
#   - Cs: 8 cap_cmim units of 12.855 um in one row, P N N P N P P N (ABBA BAAB: both plates' centroids at the row's
#     centre). Each unit's top plate (TopMetal1) is on x, its bottom plate (Metal5, the one facing the substrate) on
#     the switched left plate lp. A P unit's tabs go up, an N unit's down: no wire of one side crosses the other's.
#   - Outwards from the row, each side: the lp bus (Metal5), the x bus (TopMetal1), a grounded Metal5 shield over
#     a substrate tie row, the row of TGs (each NMOS left of its PMOS, their inner terminals on one Metal3 comb that
#     drops by Metal4 to its bus), the vdd rail (Metal2), then the phase lines (Metal3) on the outer edge.
#   - Left of everything, a grounded Metal5 strip joins both sides' shields; beyond it the phase lines' Metal4
#     verticals join side p's lines to side n's. No phase line crosses x: the x buses lie between the row of
#     units and the shields, and the phase lines stay beyond the TGs and left of the grounded strip.
#   - s_bp's TG above its x bus's left end, s_in's and s_fl's over P units (U3, U6) on the lp bus, s_rst right of
#     the row (outp is its outer terminal; outn comes up by Metal4 right of the units from s_fl's on side n).
# Ports are labelled in the top cell: phase lines at their left ends, x on its bus, the others on their combs.
# Instance names: XCS_P_0..3, XCS_N_0..3 (the Cs units), XMN_*/XMP_* as in the schematic.
source layout/paint.tcl

# THE DEVICE TABLE (the schematic's sizes): TG -> {NMOS wf l nf} {PMOS wf l nf}; wf = width per finger (um).
array set tg {
    BP  {{2.0 0.4 1} {2.0 0.3 2}}
    IN  {{4.2 0.4 4} {7.0 0.3 6}}
    FL  {{1.0 0.4 1} {1.6 0.3 2}}
    RST {{1.0 0.4 1} {1.6 0.3 2}}
}
# Cs unit: cap_cmim w = l (um); the row's order of units (P: side p's Cs, N: side n's), unit pitch (um).
set cunit 12.855
set corder {P N N P N P P N}
set cpitch 15.6
# Each side's TGs: name, centre x (um), inner net, outer net (s_rst's only on side p).
set tgs(p) {{BP 0.0 xp xrefp} {IN 46.8 lpp inp} {FL 93.6 lpp outp} {RST 122.0 outn outp}}
set tgs(n) {{BP 0.0 xn xrefn} {IN 46.8 lpn inn} {FL 93.6 lpn outn}}
array set gates { BP {s_bp s_bp_b} IN {s_in s_in_b} FL {s_fl s_fl_b} RST {s_rst s_rst_b} }
# Heights from the row's centre line (um), side p; side n mirrors them.
set yLP 8.5;   # lp bus (Metal5, 1 um)
set yX 10.82;  # x bus (TopMetal1, 1.64 um)
set ySH0 12.4; set ySH1 14.45;  # the grounded shield (Metal5), over the tie row
set yPT 14.2;  # substrate tie row
set yS0 15.4;  # the TGs' inner combs (Metal3)
set maxwf 0
foreach t [array names tg] { foreach d $tg($t) { set maxwf [expr {max($maxwf, [lindex $d 0])}] } }
set yVDD [expr {$yS0 + $maxwf + 1.42 + 0.8}]
set phases {s_bp s_bp_b s_in s_in_b s_fl s_fl_b s_rst s_rst_b}
set k 0
foreach ph $phases { set yph($ph) [expr {$yVDD + 1.0 + 0.7 * $k}]; set xph($ph) [expr {-12.0 - 0.8 * $k}]; incr k }
set xVSS -9.0
set xL [expr {-12.0 - 0.8 * [llength $phases]}]

load sampler

# ---- Cs: the row of units
set nunit [llength $corder]
if {[llength [lsearch -all $corder P]] != 4 || [llength [lsearch -all $corder N]] != 4} {
    puts stderr "sampler.tcl: the row holds [llength [lsearch -all $corder P]] P and [llength [lsearch -all $corder N]] N units (4 each drawn)"
}
set cnt(P) 0; set cnt(N) 0
set tabs(P) {}; set tabs(N) {}
for {set i 0} {$i < $nunit} {incr i} {
    set side [lindex $corder $i]
    if {$side ne "P" && $side ne "N"} continue
    set cx [expr {$i * $cpitch}]
    set name XCS_${side}_$cnt($side)
    incr cnt($side)
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $cunit l $cunit doports 0
    select cell $name
    set bb [box values]
    set ch [expr {([lindex $bb 2] - [lindex $bb 0]) / 2.0}]
    move_ll [expr {$cx - $ch}] [expr {-$ch}]
    select clear
    set s [expr {$side eq "P" ? 1 : -1}]
    # top plate tab (TopMetal1) out to the x bus, bottom plate tab (Metal5) out to the lp bus
    vwire metal6 [expr {$cx - 3.0}] [expr {min($s * 5.0, $s * ($yX + 0.82))}] [expr {max($s * 5.0, $s * ($yX + 0.82))}] 1.64
    vwire metal5 [expr {$cx + 3.0}] [expr {min($s * ($ch - 0.5), $s * ($yLP + 0.5))}] [expr {max($s * ($ch - 0.5), $s * ($yLP + 0.5))}] 1.0
    lappend tabs($side) $cx
}
# the right end of the tie rows, shields and vdd rails: past the last TG's n-well tie, or the units
set xRight [expr {($nunit - 1) * $cpitch + $ch + 2.0}]
foreach sd {p n} {
    foreach t $tgs($sd) {
        lassign $t name xc
        lassign [lindex $tg($name) 1] wp lp np
        set xRight [expr {max($xRight, $xc + 1.2 + $np * ($lp + 0.38) + 3.7)}]
    }
}

# ---- One side: s = 1 (p) or -1 (n)
proc side {sd s} {
    global tg tgs gates yLP yX ySH0 ySH1 yPT yS0 yVDD yph xph xVSS xL tabs ch
    set U [string toupper $sd]
    set lpx {}; set xx {}; set stacks {}
    set xr 0
    foreach t $tgs($sd) {
        lassign $t name xc inner outer
        lassign $tg($name) dn dp
        lassign $dn wn ln nn; lassign $dp wp lp np
        set pn [expr {$ln + 0.38}]; set pp [expr {$lp + 0.38}]
        set suf [expr {$name eq "RST" ? "" : "_$U"}]
        set N [mos XMN_${name}$suf nmos $wn $ln $nn [expr {$xc - 1.2 - $nn * $pn / 2.0}] [expr {$s * ($yS0 + $wn / 2.0 + 0.62)}] $s]
        set P [mos XMP_${name}$suf pmos $wp $lp $np [expr {$xc + 1.2 + $np * $pp / 2.0}] [expr {$s * ($yS0 + $wp / 2.0 + 0.62)}] $s]
        set gN [mos_wire $N]; set gP [mos_wire $P]
        # inner terminals: one comb; outer: each comb to xc, a jog between them
        hwire metal3 [expr {$s * $yS0}] [expr {[dict get $N x0] - 0.1}] [expr {[dict get $P xn] + 0.1}] 0.3
        set yDn [dict get $N yD]; set yDp [dict get $P yD]
        hwire metal3 $yDn [dict get $N xn] [expr {$xc + 0.15}] 0.3
        hwire metal3 $yDp [expr {$xc - 0.15}] [dict get $P x0] 0.3
        vwire metal3 $xc [expr {min($yDn, $yDp) - 0.15}] [expr {max($yDn, $yDp) + 0.15}] 0.3
        # gates up (out) to their phase lines by Metal4
        lassign $gates($name) gn gp
        foreach {d xg net} [list $N $gN $gn $P $gP $gp] {
            set gy [dict get $d gy]
            via 3 $xg $gy; via 3 $xg [expr {$s * $yph($net)}]
            vwire metal4 $xg [expr {min($gy, $s * $yph($net)) - 0.15}] [expr {max($gy, $s * $yph($net)) + 0.15}] 0.3
            lappend phx($net) $xg
        }
        # the PMOS's n-well tie on its right, up to the vdd rail by Metal1
        set xt [expr {[dict get $P xn] + 1.2}]
        set cyp [dict get $P cy]
        tie_draw n [expr {$xt - 0.3}] [expr {$xt + 0.3}] [expr {$cyp - $wp / 2.0 + 0.2}] [expr {$cyp + $wp / 2.0 - 0.2}]
        vwire metal1 $xt [expr {min($cyp, $s * $yVDD) - 0.15}] [expr {max($cyp, $s * $yVDD) + 0.15}] 0.3
        via 1 $xt [expr {$s * $yVDD}]
        rect nwell [expr {[dict get $P x0] - 0.6}] [expr {$cyp - $wp / 2.0 - 0.6}] [expr {$xt + 0.7}] [expr {$cyp + $wp / 2.0 + 0.6}]
        # the inner terminal down to its bus by Metal4
        if {$inner eq "x$sd"} {
            vwire metal4 $xc [expr {min($s * $yS0, $s * $yX) - 0.15}] [expr {max($s * $yS0, $s * $yX) + 0.15}] 0.3
            via 3 $xc [expr {$s * $yS0}]
            stack $xc [expr {$s * $yX}] 4 6
            lappend xx $xc
        } elseif {$inner eq "lp$sd"} {
            vwire metal4 $xc [expr {min($s * $yS0, $s * $yLP) - 0.15}] [expr {max($s * $yS0, $s * $yLP) + 0.15}] 0.3
            via 3 $xc [expr {$s * $yS0}]
            via 4 $xc [expr {$s * $yLP}]
            lappend lpx $xc
        } else {
            # s_rst's outn: down right of the units to side n's s_fl outer comb (side n's FL PMOS yD)
            global yDoutn
            vwire metal4 $xc [expr {-$yDoutn - 0.15}] [expr {$yS0 + 0.15}] 0.3
            via 3 $xc $yS0; via 3 $xc [expr {-$yDoutn}]
            global xFLn
            hwire metal3 [expr {-$yDoutn}] $xFLn [expr {$xc + 0.15}] 0.3
        }
        if {$name eq "FL"} {
            global yDoutn xFLn yDoutp xFLp
            if {$s < 0} { set yDoutn [expr {-$yDp}]; set xFLn [dict get $P xn] } else { set yDoutp $yDp; set xFLp [dict get $P xn] }
        }
        if {$name eq "RST"} {
            # outp: side p's s_fl outer comb along to s_rst's
            global yDoutp xFLp
            hwire metal3 $yDoutp $xFLp [expr {$xc + 0.15}] 0.3
        }
        # its outer terminal's label place
        set lab($outer) [list [dict get $N x0] $yDn]
        # tie stacks (vss) left of the TG and right of its n-well tie
        lappend stacks [expr {[dict get $N x0] - 1.5}] [expr {$xt + 1.6}]
        set xr [expr {max($xr, $xt + 2.5)}]
    }
    global xRight
    # buses
    set ltabs [lmap x $tabs($U) {expr {$x + 3.0}}]; set xtabs [lmap x $tabs($U) {expr {$x - 3.0}}]
    set a [concat $lpx $ltabs]
    hwire metal5 [expr {$s * $yLP}] [expr {[tcl::mathfunc::min {*}$a] - 0.5}] [expr {[tcl::mathfunc::max {*}$a] + 0.5}] 1.0
    set a [concat $xx $xtabs]
    hwire metal6 [expr {$s * $yX}] [expr {[tcl::mathfunc::min {*}$a] - 0.82}] [expr {[tcl::mathfunc::max {*}$a] + 0.82}] 1.64
    set lab(x$sd) [list [expr {[tcl::mathfunc::min {*}$a] - 0.5}] [expr {$s * $yX}]]
    set lab(lp$sd) [list [expr {[tcl::mathfunc::min {*}[concat $lpx $ltabs]] - 0.2}] [expr {$s * $yLP}]]
    # substrate tie row, its shield above it, joined by via stacks; the grounded strip on the left
    tie_draw p [expr {$xVSS - 0.5}] $xRight [expr {$s * $yPT}] [expr {$s * $yPT}]
    rect metal5 [expr {$xVSS - 0.5}] [expr {$s * $ySH0}] $xRight [expr {$s * $ySH1}]
    foreach x [concat [list [expr {$xVSS + 0.2}]] $stacks] { stack $x [expr {$s * $yPT}] 1 5 }
    # vdd rail
    hwire metal2 [expr {$s * $yVDD}] $xL [expr {$xRight + 1.8}] 0.6
    # phase lines: from their left ends to their last gate
    dict for {net xs} [array get phx] {
        hwire metal3 [expr {$s * $yph($net)}] [expr {$xph($net) - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] 0.3
    }
    return [array get lab]
}
# side n first: side p's s_rst needs the place of side n's s_fl outer comb
set labn [side n -1]
set labp [side p 1]
array set lab [concat $labn $labp]

# the grounded strip joining both shields (between the phase verticals and the units)
vwire metal5 $xVSS [expr {-$ySH1}] $ySH1 1.0
# vdd: both rails joined right of everything
vwire metal2 [expr {$xRight + 1.5}] [expr {-$yVDD - 0.3}] [expr {$yVDD + 0.3}] 0.6
# phase verticals: side p's lines to side n's (s_rst's are on side p only)
foreach ph $phases {
    if {[string match "s_rst*" $ph]} continue
    vwire metal4 $xph($ph) [expr {-$yph($ph) - 0.15}] [expr {$yph($ph) + 0.15}] 0.3
    via 3 $xph($ph) $yph($ph); via 3 $xph($ph) [expr {-$yph($ph)}]
}

# ---- Labels: ports in the schematic's order, then the inner left-plate nets (probed by benches/tg_ron.sp)
proc lab_at {net layer x y port} {
    box [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $net c $layer
    if {$port > 0} { port make $port }
}
set pi 1
lab_at vdd metal2 [expr {$xL + 0.3}] $yVDD $pi; incr pi
lab_at vss metal5 $xVSS 0 $pi; incr pi
foreach net {inp inn xp xn outp outn xrefp xrefn} {
    lassign $lab($net) x y
    lab_at $net [expr {[string match x? $net] ? "metal6" : "metal3"}] $x $y $pi; incr pi
}
foreach ph $phases { lab_at $ph metal3 $xph($ph) $yph($ph) $pi; incr pi }
foreach net {lpp lpn} { lassign $lab($net) x y; lab_at $net metal5 $x $y 0 }

select top cell
puts "sampler.tcl: bounding box [box values]"
file mkdir build/layout
gds write build/layout/sampler.gds
puts "sampler.tcl: wrote build/layout/sampler.gds"
quit -noprompt
