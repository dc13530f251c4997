# ptat_core: layout of the PTAT core (M1/M2, M3/M4, C1 with its trim and switches, CA) on sky130A.
# Every device comes from the kit's Magic generators; the script only places them and paints the
# wiring, rings and labels, then writes ptat_core.gds into the current folder.
# Run from build/gds: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/ptat_core.tcl

drc off
load ptat_core
select top cell

# --- small drawing words (um in, snapped to the 5 nm grid) -----------------------------------------
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x0 y0 x1 y1} {
    box [g $x0]um [g $y0]um [g $x1]um [g $y1]um
    paint $layer
}
# a contact (via1, via2, via3, mcon) of side s centred on (x, y)
proc cut {type x y {s 0.32}} {
    set h [expr {$s / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# a kit device, its bounding box centred on (cx, cy); "flip" mirrors it left to right
proc dev {inst gen cx cy flip args} {
    box 0 0 0 0
    magic::gencell sky130::$gen $inst {*}$args
    select cell $inst
    set b [box values]
    set s [cif scale out]
    set dx [expr {round(($cx - ([lindex $b 0] + [lindex $b 2]) * $s / 2.0) / $s)}]
    set dy [expr {round(($cy - ([lindex $b 1] + [lindex $b 3]) * $s / 2.0) / $s)}]
    if {$dx >= 0} {move e ${dx}i} else {move w [expr {-$dx}]i}
    if {$dy >= 0} {move n ${dy}i} else {move s [expr {-$dy}]i}
    if {$flip} {sideways}
    select clear
}
# a tap ring on the centre line (x0, y0)-(x1, y1), drawn as the kit's guard rings are (0.17 um
# diffusion and local interconnect); m1 = 1 adds a continuous metal-1 band over it
proc ring {x0 y0 x1 y1 dtype ctype m1} {
    set e 0.085
    foreach {a b c d} [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1] {
        rect li [expr {$a - $e}] [expr {$b - $e}] [expr {$c + $e}] [expr {$d + $e}]
        rect $ctype [expr {$a + 0.215}] [expr {$b - $e}] [expr {$c - 0.215}] [expr {$d + $e}]
        rect $dtype [expr {$a - $e}] [expr {$b - $e}] [expr {$c + $e}] [expr {$d + $e}]
        if {$m1} {
            rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
            rect mcon [expr {$a + 0.215}] [expr {$b - $e}] [expr {$c - 0.215}] [expr {$d + $e}]
        }
    }
    foreach {a b c d} [list $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1] {
        rect li [expr {$a - $e}] [expr {$b - $e}] [expr {$c + $e}] [expr {$d + $e}]
        rect $ctype [expr {$a - $e}] [expr {$b + 0.215}] [expr {$c + $e}] [expr {$d - 0.215}]
        rect $dtype [expr {$a - $e}] [expr {$b - $e}] [expr {$c + $e}] [expr {$d + $e}]
        if {$m1} {
            rect m1 [expr {$a - 0.115}] [expr {$b - 0.115}] [expr {$c + 0.115}] [expr {$d + 0.115}]
            rect mcon [expr {$a - $e}] [expr {$b + 0.215}] [expr {$c + $e}] [expr {$d - 0.215}]
        }
    }
}
# one metal-1 contact onto a ring that has none
proc ringtap {x y} {
    cut mcon $x $y 0.17
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}
proc pin {name layer x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
    port make
}

# =================================================================================================
# M1/M2: 5 x 5 units of nfet W=8 L=4, M1 in the centre, the eight M2 around it, a ring of dummies.
# Every unit has the same orientation: source strip on the left, drain strip on the right, gate
# contacts top and bottom. Horizontal metal-2 tracks cross each active row; a unit's source and
# drain drop onto the track of their net, so the netlist of the array is the table below.
set AX 4.0 ;  set AY 6.0 ;  set px 5.6 ;  set py 9.8
array set T {vr 2.6  vd2 1.0  vss -1.0  vn -2.6}
# row col source drain (rows and columns 1..3; the rest are dummies)
set units {
    {1 1 vr vd2} {1 2 vr vd2} {1 3 vr vd2}
    {2 1 vr vd2} {2 2 vss vn} {2 3 vr vd2}
    {3 1 vr vd2} {3 2 vr vd2} {3 3 vr vd2}
}
for {set r 0} {$r < 5} {incr r} {
    for {set c 0} {$c < 5} {incr c} {
        set x [expr {$AX + $c * $px}] ;  set y [expr {$AY + $r * $py}]
        dev xn${r}${c} sky130_fd_pr__nfet_01v8 $x $y 0 w 8 l 4 guard 0
        if {$r == 0 || $r == 4 || $c == 0 || $c == 4} {
            # dummy: gate, source and drain joined on metal 1 (to vss below)
            rect m1 [expr {$x - 2.26}] [expr {$y + 3.9}] [expr {$x + 2.26}] [expr {$y + 4.39}]
        }
    }
}
# p+ ring around the array (the substrate, vss)
set nx0 [expr {$AX - 3.29}] ;  set nx1 [expr {$AX + 4 * $px + 3.29}]
set ny0 [expr {$AY - 5.46}] ;  set ny1 [expr {$AY + 4 * $py + 5.46}]
ring $nx0 $ny0 $nx1 $ny1 psd psc 1
# dummies to the ring: outer gate strips of rows 0 and 4, the top gate strips of columns 0 and 4
rect m1 $nx0 [expr {$AY - 4.39}] $nx1 [expr {$AY - 4.16}]
rect m1 $nx0 [expr {$AY + 4 * $py + 4.16}] $nx1 [expr {$AY + 4 * $py + 4.39}]
for {set r 1} {$r <= 3} {incr r} {
    set y [expr {$AY + $r * $py}]
    rect m1 $nx0 [expr {$y + 4.16}] [expr {$AX + 1.98}] [expr {$y + 4.39}]
    rect m1 [expr {$AX + 4 * $px - 1.98}] [expr {$y + 4.16}] $nx1 [expr {$y + 4.39}]
    # gate line of the active row (vn), joined to the two vertical combs beside the active block
    rect m1 [expr {$AX + 2.6}] [expr {$y + 4.16}] [expr {$AX + 19.8}] [expr {$y + 4.39}]
    # tracks: vr and vd2 run to the spines over the dummy columns, vss to the dummies' strips,
    # vn (row 2) to the combs
    rect m2 [expr {$AX - 1.1}] [expr {$y + $T(vr) - 0.2}] [expr {$AX + 23.5}] [expr {$y + $T(vr) + 0.2}]
    rect m2 [expr {$AX + 0.5}] [expr {$y + $T(vd2) - 0.2}] [expr {$AX + 21.9}] [expr {$y + $T(vd2) + 0.2}]
    rect m2 [expr {$AX + 1.9}] [expr {$y + $T(vss) - 0.2}] [expr {$AX + 20.5}] [expr {$y + $T(vss) + 0.2}]
    cut via1 [expr {$AX + 2.145}] [expr {$y + $T(vss)}]
    cut via1 [expr {$AX + 4 * $px - 2.145}] [expr {$y + $T(vss)}]
    if {$r == 2} {
        # the vn track only where M1's drain is
        rect m2 [expr {$AX + 2.6}] [expr {$y + $T(vn) - 0.2}] [expr {$AX + 19.8}] [expr {$y + $T(vn) + 0.2}]
        cut via1 [expr {$AX + 2.8}] [expr {$y + $T(vn)}]
        cut via1 [expr {$AX + 19.6}] [expr {$y + $T(vn)}]
    }
    cut via2 [expr {$AX - 0.8}] [expr {$y + $T(vr)}] 0.4
    cut via2 [expr {$AX + 23.2}] [expr {$y + $T(vr)}] 0.4
    cut via2 [expr {$AX + 0.8}] [expr {$y + $T(vd2)}] 0.4
    cut via2 [expr {$AX + 21.6}] [expr {$y + $T(vd2)}] 0.4
}
set yg1 [expr {$AY + $py + 4.16}] ;  set yg3 [expr {$AY + 3 * $py + 4.39}]
rect m1 [expr {$AX + 2.6}] $yg1 [expr {$AX + 3.0}] $yg3
rect m1 [expr {$AX + 19.4}] $yg1 [expr {$AX + 19.8}] $yg3
# metal-3 spines: vr on both sides (M2's sources strapped symmetrically), vd2 on both sides
set ys0 [expr {$AY + $py + $T(vd2) - 0.3}] ;  set ys1 [expr {$AY + 3 * $py + $T(vr) + 0.3}]
foreach xs [list [expr {$AX - 0.8}] [expr {$AX + 0.8}] [expr {$AX + 21.6}] [expr {$AX + 23.2}]] {
    rect m3 [expr {$xs - 0.3}] $ys0 [expr {$xs + 0.3}] $ys1
}
# each active unit's source and drain onto its net's track
foreach u $units {
    lassign $u r c src drn
    set x [expr {$AX + $c * $px}] ;  set y [expr {$AY + $r * $py}]
    cut via1 [expr {$x - 2.145}] [expr {$y + $T($src)}]
    cut via1 [expr {$x + 2.145}] [expr {$y + $T($drn)}]
}

# =================================================================================================
# M3/M4: pfet W=2 L=20 stacked along their width above the array, dummy / M3 / M4 / dummy, all
# sources on the left, in one n-well with an n+ ring at vdd.
set XP [expr {$AX + 9.4}] ;  set PY 54.4 ;  set pp 3.6
set names {xpd0 xm3 xm4 xpd1}
for {set k 0} {$k < 4} {incr k} {
    set y [expr {$PY + $k * $pp}]
    dev [lindex $names $k] sky130_fd_pr__pfet_01v8 $XP $y 0 w 2 l 20 guard 0
    # source to the ring (vdd)
    rect m1 [expr {$XP - 11.6}] [expr {$y - 0.5}] [expr {$XP - 10.03}] [expr {$y + 0.5}]
    if {$k == 0 || $k == 3} {
        rect m1 [expr {$XP + 10.03}] [expr {$y - 0.5}] [expr {$XP + 11.6}] [expr {$y + 0.5}]
        rect m1 [expr {$XP - 10.26}] [expr {$y + 1.0}] [expr {$XP - 9.98}] [expr {$y + 1.435}]
        rect m1 [expr {$XP + 9.98}] [expr {$y + 1.0}] [expr {$XP + 10.26}] [expr {$y + 1.435}]
    }
}
set y1 [expr {$PY + $pp}] ;  set y2 [expr {$PY + 2 * $pp}]
# M4 is the diode (drain to gate); M3's gate joins M4's
rect m1 [expr {$XP + 9.98}] [expr {$y2 + 1.0}] [expr {$XP + 10.26}] [expr {$y2 + 1.435}]
rect m1 [expr {$XP - 2.0}] [expr {$y1 + 1.205}] [expr {$XP + 2.0}] [expr {$y2 - 1.205}]
set px0 [expr {$XP - 11.59}] ;  set px1 [expr {$XP + 11.59}]
set py0 [expr {$PY - 2.385}] ;  set py1 [expr {$PY + 3 * $pp + 2.385}]
rect nwell [expr {$px0 - 0.3}] [expr {$py0 - 0.3}] [expr {$px1 + 0.3}] [expr {$py1 + 0.3}]
ring $px0 $py0 $px1 $py1 nsd nsc 1
# M3's drain (vn) down to the right comb of the array
set xvn [expr {$AX + 19.6}]
cut via1 [expr {$XP + 10.145}] $y1
rect m2 [expr {$xvn - 0.2}] [expr {$AY + 3 * $py + 4.115}] [expr {$xvn + 0.2}] [expr {$y1 + 0.16}]
rect m2 [expr {$XP + 9.985}] [expr {$y1 - 0.16}] [expr {$xvn + 0.2}] [expr {$y1 + 0.16}]
cut via1 $xvn [expr {$AY + 3 * $py + 4.275}]

# =================================================================================================
# C1 base: 4 x 4 cap_mim_m3_1 units CW x CW, the four in the middle are C1, the ring around them are
# dummies (both plates at vss). Columns 0 and 1 are mirrored so that the four C1 top plates face
# one channel in the middle, where the top-plate route c1t runs over no bottom plate. Each unit's
# top contact is the minimum strip (ccov +5) on its channel side: Magic counts metal 4 over the
# MIM layer as coupling to the bottom plate. cg widens the channel beyond the units' 1.2 um spacing.
# The array's right edge stays at x = 86.88 and its bottom at y = 35.89 whatever CW is.
set CW 4.92 ;  set cg 3.0
set hw [expr {($CW + 1.86) / 2.0}] ;  set hc [expr {$CW / 2.0}]
set pxc [expr {$CW + 3.06}] ;  set pyc [expr {$CW + 1.6}]
set CX [expr {86.88 - 3 * $pxc - $cg - $hw}] ;  set CY [expr {35.89 + $hc + 0.2}]
set cxs [list $CX [expr {$CX + $pxc}] [expr {$CX + 2 * $pxc + $cg}] [expr {$CX + 3 * $pxc + $cg}]]
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 4} {incr c} {
        set x [lindex $cxs $c] ;  set y [expr {$CY + $r * $pyc}]
        set flip [expr {$c < 2}]
        dev xc${r}${c} sky130_fd_pr__cap_mim_m3_1 $x $y $flip w $CW l $CW ccov +5
        if {$r == 0 || $r == 3 || $c == 0 || $c == 3} {
            # dummy: top plate to its own bottom-plate contact
            rect m4 [expr {$x - $hw + 0.34}] [expr {$y - 0.5}] [expr {$x + $hw - 0.34}] [expr {$y + 0.5}]
        }
    }
}
# bottom plates joined on metal 3, except in the channel under c1t
set cy0 [expr {$CY - $hc - 0.2}] ;  set cy1 [expr {$CY + 3 * $pyc + $hc + 0.2}]
set xl1 [expr {$CX + $pxc + $hw}] ;  set xr0 [expr {$CX + 2 * $pxc + $cg - $hw}]
rect m3 [expr {$CX - $hw}] $cy0 $xl1 $cy1
rect m3 $xr0 $cy0 [expr {$CX + 3 * $pxc + $cg + $hw}] $cy1
rect m3 $xl1 [expr {$CY + 3 * $pyc - $hc - 0.2}] $xr0 $cy1
# c1t: the four top plates bridged across the channel, then down the channel to the switches
set xe1 [expr {$CX + $pxc + 0.73 + $hc}] ;  set xw2 [expr {$CX + 2 * $pxc + $cg - 0.73 - $hc}]
set xc1 [expr {($xe1 + $xw2) / 2.0}]
foreach r {1 2} {
    set y [expr {$CY + $r * $pyc}]
    rect m4 [expr {$xe1 - 0.495}] [expr {$y - 0.5}] [expr {$xw2 + 0.495}] [expr {$y + 0.5}]
}
rect m4 [expr {$xc1 - 0.2}] 33.8 [expr {$xc1 + 0.2}] [expr {$CY + 2 * $pyc + 0.5}]

# =================================================================================================
# C1 trim (cells/ptat_core.spice): 31 cap_mim_m3_1 units 1.5 x 1.5 in five binary groups c1g0..c1g4
# on a 4 x 8 core (one spare unit) inside a ring of dummy units, 6 x 10 in all. The array is drawn
# in its own frame (u along it, v across it) and turned a quarter clockwise into the cell:
# x = TX + v, y = TY - u. Columns pair up as in C1's base: a mirrored column and a plain one face a
# channel with no bottom plate under it, where each group's top plates join on metal-4 tracks of
# their own; back-to-back columns share their bottom-plate contacts. The tracks leave at v > 12.65
# for the bank of switches (series nfet, pull-down, inverter a group), except group 0, whose unit
# sits beside its switch pair in the middle channel, so that the LSB carries the least wiring.
# Placement (column 1..8, row 1..4; groups 1..4 centred on the array's middle, spare unit D):
#   row 4:  4 4 3 0 1 3 4 4
#   row 3:  4 4 3 2 2 3 4 4
#   row 2:  3 4 4 2 2 4 4 3
#   row 1:  3 4 4 1 D 4 4 3
set TX 31.5 ;  set TY 67.6
proc tr {layer u0 v0 u1 v1} {
    global TX TY
    rect $layer [expr {$TX + $v0}] [expr {$TY - $u1}] [expr {$TX + $v1}] [expr {$TY - $u0}]
}
# vias centred on (u, v): cut c um square, lower and upper metal p um square
proc tvia {cut lo hi c p u v} {
    set h [expr {$p / 2.0}] ;  set k [expr {$c / 2.0}]
    tr $lo [expr {$u - $h}] [expr {$v - $h}] [expr {$u + $h}] [expr {$v + $h}]
    tr $hi [expr {$u - $h}] [expr {$v - $h}] [expr {$u + $h}] [expr {$v + $h}]
    tr $cut [expr {$u - $k}] [expr {$v - $k}] [expr {$u + $k}] [expr {$v + $k}]
}
proc tv1 {u v} {tvia via1 m1 m2 0.26 0.40 $u $v}
proc tv2 {u v} {tvia via2 m2 m3 0.28 0.40 $u $v}
proc tv3 {u v} {tvia via3 m3 m4 0.32 0.34 $u $v}
proc tring {u0 v0 u1 v1 dtype ctype} {
    global TX TY
    ring [expr {$TX + $v0}] [expr {$TY - $u1}] [expr {$TX + $v1}] [expr {$TY - $u0}] $dtype $ctype 0
}
proc ttap {u v} { global TX TY ; ringtap [expr {$TX + $v}] [expr {$TY - $u}] }
# a kit device whose diffusion (or MIM) centre is (cu, cv); dv is that centre's offset from the
# generator's bounding-box centre along v (one-sided gate contacts); flip mirrors it along u
proc tdev {inst gen cu cv dv flip args} {
    global TX TY
    box 0 0 0 0
    magic::gencell sky130::$gen $inst {*}$args
    select cell $inst
    if {$flip} {sideways}
    clockwise 90
    select clear
    select cell $inst
    set b [box values]
    set s [cif scale out]
    set cx [expr {$TX + $cv - $dv}] ;  set cy [expr {$TY - $cu}]
    set dx [expr {round(($cx - ([lindex $b 0] + [lindex $b 2]) * $s / 2.0) / $s)}]
    set dy [expr {round(($cy - ([lindex $b 1] + [lindex $b 3]) * $s / 2.0) / $s)}]
    if {$dx >= 0} {move e ${dx}i} else {move w [expr {-$dx}]i}
    if {$dy >= 0} {move n ${dy}i} else {move s [expr {-$dy}]i}
    select clear
}
set tp 2.34
set uc {0 3.4 7.7 11.1 15.4 21.395 25.695 29.095 33.395 36.795}
set TG {
    {3 3 4 4} {4 4 4 4} {4 4 3 3} {1 2 2 0} {D 2 2 1} {4 4 3 3} {4 4 4 4} {3 3 4 4}
}
for {set c 0} {$c < 10} {incr c} {
    set u [lindex $uc $c] ;  set flip [expr {$c % 2 == 0}]
    set ub [expr {$flip ? $u - 0.73 : $u + 0.73}]
    for {set r 0} {$r < 6} {incr r} {
        set v [expr {$r * $tp}]
        tdev xt${c}${r} sky130_fd_pr__cap_mim_m3_1 $ub $v 0 $flip w 1.5 l 1.5 wmin 1.5 lmin 1.5 ccov +5
        set grp D
        if {$c >= 1 && $c <= 8 && $r >= 1 && $r <= 4} {set grp [lindex $TG [expr {$c - 1}] [expr {$r - 1}]]}
        if {$grp eq "D"} {
            # dummy: top plate to its own bottom-plate contact
            if {$flip} {tr m4 [expr {$u - 2.39}] [expr {$v - 0.15}] [expr {$u + 0.555}] [expr {$v + 0.15}]} \
            else       {tr m4 [expr {$u - 0.555}] [expr {$v - 0.15}] [expr {$u + 2.39}] [expr {$v + 0.15}]}
        }
    }
    # bottom plates: each column's metal 3 through the row gaps; bottom-contact strips on metal 4
    # down to the vss bar at the far side
    if {$flip} {
        tr m3 [expr {$u - 2.41}] -0.95 [expr {$u + 0.95}] 12.65
        tr m4 [expr {$u - 2.39}] -1.45 [expr {$u - 1.91}] 12.59
    } else {
        tr m3 [expr {$u - 0.95}] -0.95 [expr {$u + 2.41}] 12.65
        tr m4 [expr {$u + 1.91}] -1.45 [expr {$u + 2.39}] 12.59
    }
}
tr m4 -2.39 -1.45 39.185 -1.15
# vss: the bar to the p+ ring of M1/M2 (metal 3 kept 1.34 um from the MIM layer)
tr m4 29.8 -2.5 30.2 -1.15
tv3 30.0 -2.3
tv2 30.0 -2.3
tv1 30.0 -2.3
tr m3 29.64 -2.5 30.36 -2.1
rect m1 [expr {$TX - 2.5}] [expr {$TY - 30.2}] [expr {$nx1 + 0.115}] [expr {$TY - 29.8}]

# tracks: u, group, units (column row); a unit joins its track by a metal-4 jumper at its row,
# the track ends on its group's bus (BUSV)
array set BUSV {3 14.05 4 14.85 2 15.65 1 16.45}
set tracks {
    {1.27 3 {1 1} {1 2}}            {2.13 4 {1 3} {1 4}}
    {8.97 4 {2 1} {2 2} {2 3} {2 4} {3 1} {3 2}}             {9.83 3 {3 3} {3 4}}
    {18.47 2 {4 2} {4 3}}  {19.11 1 {4 1}}  {19.75 2 {5 2} {5 3}}  {20.39 1 {5 4}}
    {26.965 3 {6 3} {6 4}}  {27.825 4 {6 1} {6 2} {7 1} {7 2} {7 3} {7 4}}
    {34.665 4 {8 3} {8 4}}          {35.525 3 {8 1} {8 2}}
}
foreach t $tracks {
    set ut [lindex $t 0] ;  set grp [lindex $t 1] ;  set vb $BUSV($grp)
    set vlo 99.0
    foreach cr [lrange $t 2 end] {
        lassign $cr c r
        set u [lindex $uc $c] ;  set v [expr {$r * $tp}]
        if {$v < $vlo} {set vlo $v}
        if {$c % 2 == 0} {tr m4 [expr {$u + 0.225}] [expr {$v - 0.15}] [expr {$ut + 0.15}] [expr {$v + 0.15}]} \
        else             {tr m4 [expr {$ut - 0.15}] [expr {$v - 0.15}] [expr {$u - 0.225}] [expr {$v + 0.15}]}
    }
    tr m4 [expr {$ut - 0.15}] [expr {$vlo - 0.15}] [expr {$ut + 0.15}] $vb
    tv3 $ut $vb
}

# --- group 0: its unit (column 4, row 4) to the switch pair in the middle channel, which holds
#     c1g0 in one diffusion between the series nfet (trim0) and the pull-down (trim0b), in its
#     own p+ ring; c1t, trim0, trim0b and vss come in from the bank along the channel
set E0 [expr {[lindex $uc 4] + 0.75}] ;  set v4 [expr {4 * $tp}]
set ua0 [expr {$E0 + 1.30}] ;  set ub0 [expr {$ua0 + 0.79}] ;  set ug0 [expr {$ua0 + 0.395}]
tdev xst0 sky130_fd_pr__nfet_01v8 $ua0 $v4 -0.155 0 w 0.42 l 0.5 guard 0 topc 1 botc 0
tdev xsg0 sky130_fd_pr__nfet_01v8 $ub0 $v4 -0.155 0 w 0.42 l 0.5 guard 0 topc 1 botc 0
tring [expr {$E0 + 0.135}] [expr {$v4 - 1.25}] [expr {$E0 + 3.255}] [expr {$v4 + 1.25}] psd psc
tr m4 [expr {[lindex $uc 4] + 0.225}] [expr {$v4 - 0.15}] [expr {$ug0 + 0.17}] [expr {$v4 + 0.15}]
tv3 $ug0 $v4
tr m3 [expr {$ug0 - 0.2}] [expr {$v4 - 0.36}] [expr {$ug0 + 0.2}] [expr {$v4 + 0.36}]
tv2 $ug0 $v4
tvia via1 m1 m2 0.26 0.32 $ug0 $v4
# vss: pull-down source to the ring, the ring up to the bank's ring
tr m1 [expr {$ub0 + 0.28}] [expr {$v4 - 0.115}] [expr {$E0 + 3.4}] [expr {$v4 + 0.115}]
ttap [expr {$E0 + 3.255}] $v4
# (the bank's end of it is the tap of group 2's pull-down)
set uvs [expr {19.7 - 0.395}]
tr m1 [expr {$uvs - 0.115}] [expr {$v4 + 1.25}] [expr {$uvs + 0.115}] 12.95
ttap $uvs [expr {$v4 + 1.25}]

# --- the bank: one row of nfets (v = 14.2) in a p+ ring, one row of pfets (v = 17.6) in an n-well
#     with an n+ ring; the group buses run over them on metal 3, c1t on metal 3 beyond them.
#     A group k >= 1 is one slot at u = a: pull-down (trimkb) | c1gk | series nfet (trimk) | c1t,
#     then the inverter (nfet below, pfet above: trimkb on the left, vss and vdd on the right).
set vn 14.2 ;  set vp 17.6 ;  set vc 17.25
tring 4.6 12.95 39.3 15.45 psd psc
tring 4.6 16.35 33.8 18.85 nsd nsc
tr nwell 4.3 16.05 34.1 19.15
tr m3 6.965 [expr {$vc - 0.2}] 34.2 [expr {$vc + 0.2}]
foreach {k a} {4 6.0 3 11.0 2 19.7 1 24.3} {
    tdev xsg$k sky130_fd_pr__nfet_01v8 $a $vn -0.155 0 w 0.42 l 0.5 guard 0 topc 1 botc 0
    tdev xst$k sky130_fd_pr__nfet_01v8 [expr {$a + 0.79}] $vn 0.155 0 w 0.42 l 0.5 guard 0 topc 0 botc 1
    tdev xin$k sky130_fd_pr__nfet_01v8 [expr {$a + 2.4}] $vn 0.155 0 w 0.42 l 0.5 guard 0 topc 0 botc 1
    tdev xip$k sky130_fd_pr__pfet_01v8 [expr {$a + 2.4}] $vp -0.095 0 w 0.42 l 0.5 guard 0 topc 1 botc 0
    # pull-down source down to the ring
    tr m1 [expr {$a - 0.51}] 12.95 [expr {$a - 0.28}] $vn
    ttap [expr {$a - 0.395}] 12.95
    # c1gk up to its bus, c1t up to its line
    tv1 [expr {$a + 0.395}] $vn
    tr m2 [expr {$a + 0.265}] $vn [expr {$a + 0.525}] $BUSV($k)
    tv2 [expr {$a + 0.395}] $BUSV($k)
    tv1 [expr {$a + 1.185}] $vn
    tr m2 [expr {$a + 1.055}] $vn [expr {$a + 1.315}] $vc
    tv2 [expr {$a + 1.185}] $vc
    # trimk: series gate to the inverter's gates (metal 1 under the row, metal 2 up to the pfet)
    tr m1 [expr {$a + 0.56}] [expr {$vn - 0.6}] [expr {$a + 2.63}] [expr {$vn - 0.37}]
    tvia via1 m1 m2 0.26 0.32 [expr {$a + 2.4}] [expr {$vn - 0.56}]
    tr m2 [expr {$a + 2.27}] [expr {$vn - 0.56}] [expr {$a + 2.53}] [expr {$vp + 0.6}]
    tvia via1 m1 m2 0.26 0.32 [expr {$a + 2.4}] [expr {$vp + 0.6}]
    # trimkb: inverter drains, and across the row top to the pull-down's gate
    tr m1 [expr {$a + 1.89}] $vn [expr {$a + 2.12}] $vp
    tr m1 [expr {$a - 0.23}] [expr {$vn + 0.37}] [expr {$a + 2.12}] [expr {$vn + 0.6}]
    # inverter source to the p+ ring, pfet source to the n+ ring
    tr m1 [expr {$a + 2.68}] $vn [expr {$a + 2.91}] 15.45
    ttap [expr {$a + 2.795}] 15.45
    tr m1 [expr {$a + 2.68}] 16.35 [expr {$a + 2.91}] $vp
    ttap [expr {$a + 2.795}] 16.35
}
# group buses: G3, G4 along the bank; G2, G1 from the middle channel's tracks to their slots
tr m3 1.07 [expr {$BUSV(3) - 0.2}] 35.725 [expr {$BUSV(3) + 0.2}]
tr m3 1.93 [expr {$BUSV(4) - 0.2}] 34.865 [expr {$BUSV(4) + 0.2}]
tr m3 18.27 [expr {$BUSV(2) - 0.2}] 20.295 [expr {$BUSV(2) + 0.2}]
tr m3 18.91 [expr {$BUSV(1) - 0.2}] 24.895 [expr {$BUSV(1) + 0.2}]
# group 0's inverter in the bank in line with the channel: trim0 straight down to the series gate,
# trim0b down metal 2 to the pull-down's gate, c1t down metal 2 to the series nfet's drain
set ui0 $ua0
tdev xin0 sky130_fd_pr__nfet_01v8 $ui0 $vn 0 0 w 0.42 l 0.5 guard 0 topc 1 botc 1
tdev xip0 sky130_fd_pr__pfet_01v8 $ui0 $vp 0.095 0 w 0.42 l 0.5 guard 0 topc 0 botc 1
tr m1 [expr {$ui0 - 0.115}] [expr {$v4 + 0.37}] [expr {$ui0 + 0.115}] [expr {$vn - 0.37}]
tr m1 [expr {$ui0 - 0.115}] [expr {$vn + 0.37}] [expr {$ui0 + 0.115}] [expr {$vp - 0.415}]
set uo0 [expr {$ui0 + 0.395}]
tv1 $uo0 $vn
tv1 $uo0 $vp
tr m2 [expr {$uo0 - 0.13}] 10.87 [expr {$uo0 + 0.13}] $vp
tr m2 [expr {$uo0 - 0.13}] 10.87 [expr {$ub0 + 0.29}] 11.13
tr m2 [expr {$ub0 + 0.03}] [expr {$v4 + 0.56}] [expr {$ub0 + 0.29}] 11.13
tvia via1 m1 m2 0.26 0.32 [expr {$ub0 + 0.16}] [expr {$v4 + 0.56}]
set ut0 [expr {$ua0 - 0.395}]
tv1 $ut0 $v4
tr m2 [expr {$ut0 - 0.13}] $v4 [expr {$ut0 + 0.13}] $vc
tv2 $ut0 $vc
# its sources: nfet to the p+ ring, pfet to the n+ ring (both leave along u, away from the gate)
tr m1 [expr {$ui0 - 0.95}] [expr {$vn - 0.115}] [expr {$ui0 - 0.28}] [expr {$vn + 0.115}]
tr m1 [expr {$ui0 - 0.95}] 12.95 [expr {$ui0 - 0.72}] $vn
ttap [expr {$ui0 - 0.835}] 12.95
tr m1 [expr {$ui0 - 0.95}] [expr {$vp - 0.115}] [expr {$ui0 - 0.28}] [expr {$vp + 0.115}]
tr m1 [expr {$ui0 - 0.95}] 16.35 [expr {$ui0 - 0.72}] $vp
ttap [expr {$ui0 - 0.835}] 16.35
# the bank's p+ ring to the array's vss (the last bottom-plate strip, metal 3 clear of the MIM)
tr m4 38.705 12.59 39.185 14.2
tv3 38.945 14.0
tv2 38.945 14.0
tv1 38.945 14.0
tr m3 38.745 13.8 39.145 14.44
tr m1 38.83 12.95 39.06 14.0
ttap 38.945 12.95

# =================================================================================================
# S1 (phi1/phi1b, c1t to vr) and S2 (phi2/phi2b, c1t to vss): minimum transmission gates under the
# channel of C1; nfets in a p+ ring, pfets in an n-well with an n+ ring. c1t is the shared strip
# between S1 and S2 in each row.
set d 1.6 ;  set SX [expr {$xc1 - 0.8}] ;  set SY 28.5 ;  set SP [expr {$SY + 3.4}]
dev xs1n sky130_fd_pr__nfet_01v8 $SX $SY 0 w 0.42 l 0.15 guard 0
dev xs2n sky130_fd_pr__nfet_01v8 [expr {$SX + $d}] $SY 0 w 0.42 l 0.15 guard 0
dev xs1p sky130_fd_pr__pfet_01v8 $SX $SP 0 w 0.42 l 0.15 guard 0
dev xs2p sky130_fd_pr__pfet_01v8 [expr {$SX + $d}] $SP 0 w 0.42 l 0.15 guard 0
ring [expr {$SX - 1.165}] [expr {$SY - 1.25}] [expr {$SX + $d + 1.165}] [expr {$SY + 1.25}] psd psc 0
ring [expr {$SX - 1.165}] [expr {$SP - 1.25}] [expr {$SX + $d + 1.165}] [expr {$SP + 1.25}] nsd nsc 0
rect nwell [expr {$SX - 1.465}] [expr {$SP - 1.55}] [expr {$SX + $d + 1.465}] [expr {$SP + 1.55}]
foreach y [list $SY $SP] {
    # c1t strip, vr strip, vss strip
    rect m1 [expr {$SX + 0.105}] [expr {$y - 0.21}] [expr {$SX + $d - 0.105}] [expr {$y + 0.21}]
    cut via1 [expr {$SX + 0.8}] $y
    rect m1 [expr {$SX - 1.06}] [expr {$y - 0.21}] [expr {$SX - 0.105}] [expr {$y + 0.21}]
    cut via1 [expr {$SX - 0.9}] $y
    rect m1 [expr {$SX + $d + 0.105}] [expr {$y - 0.21}] [expr {$SX + $d + 1.06}] [expr {$y + 0.21}]
    cut via1 [expr {$SX + $d + 0.9}] $y
}
# substrate ring to vss, n-well ring to vdd
rect m1 [expr {$SX + $d + 1.0}] [expr {$SY - 0.21}] [expr {$SX + $d + 1.2}] [expr {$SY + 0.21}]
ringtap [expr {$SX + $d + 1.165}] $SY
ringtap [expr {$SX - 0.4}] [expr {$SP + 1.25}]
# the gate contacts left unused get metal-1 of the minimum area
foreach {x y} [list $SX [expr {$SY + 0.535}]  [expr {$SX + $d}] [expr {$SY - 0.535}] \
                    $SX [expr {$SP - 0.535}]  [expr {$SX + $d}] [expr {$SP + 0.535}]] {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.165}] [expr {$x + 0.145}] [expr {$y + 0.165}]
}
# c1t up to the channel of C1 (its metal-3 step kept 1.34 um from the MIM layer), and on metal 3
# to the trim bank
rect m2 [expr {$SX + 0.6}] [expr {$SY - 0.2}] [expr {$SX + 1.0}] 33.6
cut via2 [expr {$SX + 0.8}] 33.4 0.4
rect m3 [expr {$SX + 0.6}] 33.2 [expr {$SX + 1.0}] 34.2
cut via3 [expr {$SX + 0.8}] 34.0 0.4
rect m3 [expr {$TX + $vc - 0.2}] [expr {$TY - 34.2}] [expr {$SX + 1.0}] [expr {$TY - 33.8}]
# vr down to the vr bus; vss right to the strap that joins the bottom plates of C1 and CA
rect m2 [expr {$SX - 1.1}] 28.0 [expr {$SX - 0.7}] [expr {$SP + 0.2}]
cut via2 [expr {$SX - 0.9}] 28.2 0.4
rect m3 [expr {$SX - 1.1}] 27.4 [expr {$SX - 0.7}] 28.4
cut via3 [expr {$SX - 0.9}] 27.6 0.4
set xss [expr {$SX + $d + 0.9}]
rect m2 [expr {$xss - 0.2}] [expr {$SY - 0.2}] [expr {$xss + 0.2}] [expr {$SP + 0.2}]
rect m2 [expr {$xss - 0.2}] [expr {$SY + 1.5}] 86.6 [expr {$SY + 1.9}]
cut via2 86.4 [expr {$SY + 1.7}] 0.4
# gates: phi1 and phi1b leave to the left, phi2 and phi2b to the right
rect m1 62.0 [expr {$SY - 0.6}] [expr {$SX + 0.145}] [expr {$SY - 0.37}]
rect m1 62.0 [expr {$SP + 0.37}] [expr {$SX + 0.145}] [expr {$SP + 0.6}]
rect m1 [expr {$SX + $d - 0.145}] [expr {$SY + 0.37}] 86.8 [expr {$SY + 0.6}]
rect m1 [expr {$SX + $d - 0.145}] [expr {$SP - 0.6}] 86.8 [expr {$SP - 0.37}]

# =================================================================================================
# CA: two cap_mim_m3_1 25 x 25 (vr to vss) under the switches; their top plates rise to the vr bus
# on metal 4, which also takes the vr spine of the array.
set AXA 45.5 ;  set AXB 73.56 ;  set AYC 13.2
dev xca1 sky130_fd_pr__cap_mim_m3_1 $AXA $AYC 0 w 25 l 25
dev xca2 sky130_fd_pr__cap_mim_m3_1 $AXB $AYC 0 w 25 l 25
rect m3 58.5 0.5 60.5 25.9
rect m3 85.9 25.5 86.88 36.2
rect m4 26.9 27.2 86.8 28.0
foreach x [list $AXA $AXB] { rect m4 [expr {$x - 2.0}] 25.4 [expr {$x + 2.0}] 27.6 }
cut via3 [expr {$AX + 23.2}] 27.6 0.4

# =================================================================================================
# supplies: vss from the array's ring to CA's bottom plate; vdd from the mirror's ring over the
# trim array to the bank's n+ ring, and on to the switches' n-well
rect m1 [expr {$nx1 - 0.1}] 4.8 31.2 5.2
cut via1 31.0 5.0
rect m2 30.8 4.8 31.2 5.9
cut via2 31.0 5.7 0.4
rect m3 30.8 5.5 32.5 5.9
set yvd [expr {$TY + 2.8}] ;  set xvd [expr {$TX + 18.85}]
rect m1 [expr {$px1 - 1.16}] $py1 [expr {$px1 - 0.84}] [expr {$py1 + 0.66}]
cut via1 [expr {$px1 - 1.0}] [expr {$py1 + 0.5}]
rect m2 [expr {$px1 - 1.2}] [expr {$py1 + 0.3}] [expr {$px1 - 0.8}] [expr {$yvd + 0.2}]
rect m2 [expr {$px1 - 1.2}] [expr {$yvd - 0.2}] [expr {$xvd + 0.2}] [expr {$yvd + 0.2}]
cut via1 $xvd $yvd
rect m1 [expr {$xvd - 0.115}] [expr {$TY - 4.9}] [expr {$xvd + 0.115}] [expr {$yvd + 0.16}]
ringtap $xvd [expr {$TY - 4.9}]
ringtap $xvd [expr {$TY - 33.3}]
cut via1 $xvd [expr {$TY - 33.3}]
rect m2 [expr {$xvd - 0.16}] 34.0 [expr {$SX - 0.24}] 34.4
rect m1 [expr {$SX - 0.56}] [expr {$SP + 1.1}] [expr {$SX - 0.24}] 34.36
cut via1 [expr {$SX - 0.4}] 34.2

# =================================================================================================
# ports
pin vss   metal1 $nx0 [expr {$AY + 2 * $py}]
pin vdd   metal1 $px0 [expr {$PY + 1.5 * $pp}]
pin vgp   metal1 [expr {$XP + 10.12}] [expr {$y2 + 1.2}]
pin vn    metal1 [expr {$AX + 2.8}] [expr {$AY + 2 * $py}]
pin vd2   metal3 [expr {$AX + 0.8}] [expr {$AY + 2 * $py}]
pin vr    metal4 80.0 27.6
pin phi1  metal1 62.2 [expr {$SY - 0.485}]
pin phi1b metal1 62.2 [expr {$SP + 0.485}]
pin phi2  metal1 86.6 [expr {$SY + 0.485}]
pin phi2b metal1 86.6 [expr {$SP - 0.485}]
pin trim0 metal1 [expr {$TX + $vn - 0.485}] [expr {$TY - $ui0}]
foreach {k a} {1 24.3 2 19.7 3 11.0 4 6.0} {
    pin trim$k metal1 [expr {$TX + $vn - 0.485}] [expr {$TY - $a - 2.4}]
}

select top cell
gds write ptat_core.gds
quit -noprompt
