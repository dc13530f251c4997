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
# M3/M4: two units each of pfet W=2 L=20, stacked along their width above the array as
# D A B B A D (A = M3, B = M4, D = dummy): a common centroid in one n-well with an n+ ring at vdd.
# All sources on the left; every active gate contact is joined to its neighbour's on metal 1 (vgp).
set XP [expr {$AX + 9.4}] ;  set PY 54.4 ;  set pp 3.6
set names {xpd0 xm3a xm4a xm4b xm3b xpd1}
set NP [llength $names]
for {set k 0} {$k < $NP} {incr k} {
    set y [expr {$PY + $k * $pp}]
    dev [lindex $names $k] sky130_fd_pr__pfet_01v8 $XP $y 0 w 2 l 20 guard 0
    # source to the ring (vdd)
    rect m1 [expr {$XP - 11.6}] [expr {$y - 0.5}] [expr {$XP - 10.03}] [expr {$y + 0.5}]
    if {$k == 0 || $k == $NP - 1} {
        # dummy: drain to the ring, gate to source and drain
        rect m1 [expr {$XP + 10.03}] [expr {$y - 0.5}] [expr {$XP + 11.6}] [expr {$y + 0.5}]
        rect m1 [expr {$XP - 10.26}] [expr {$y + 1.0}] [expr {$XP - 9.98}] [expr {$y + 1.435}]
        rect m1 [expr {$XP + 9.98}] [expr {$y + 1.0}] [expr {$XP + 10.26}] [expr {$y + 1.435}]
    }
}
# the active gates joined: the top gate contact of each unit to the bottom one of the next
for {set k 1} {$k < $NP - 2} {incr k} {
    set ya [expr {$PY + $k * $pp}] ;  set yb [expr {$ya + $pp}]
    rect m1 [expr {$XP - 2.0}] [expr {$ya + 1.205}] [expr {$XP + 2.0}] [expr {$yb - 1.205}]
}
# the M4 units are diodes (drain to gate)
set y2 [expr {$PY + 2 * $pp}] ;  set y3 [expr {$PY + 3 * $pp}]
foreach y [list $y2 $y3] {
    rect m1 [expr {$XP + 9.98}] [expr {$y + 1.0}] [expr {$XP + 10.26}] [expr {$y + 1.435}]
}
set px0 [expr {$XP - 11.59}] ;  set px1 [expr {$XP + 11.59}]
set py0 [expr {$PY - 2.385}] ;  set py1 [expr {$PY + ($NP - 1) * $pp + 2.385}]
rect nwell [expr {$px0 - 0.3}] [expr {$py0 - 0.3}] [expr {$px1 + 0.3}] [expr {$py1 + 0.3}]
ring $px0 $py0 $px1 $py1 nsd nsc 1
# the M3 units' drains (vn): a metal-2 spine right of the stack, down to the right comb of the array
set xvn [expr {$AX + 19.6}]
set y1 [expr {$PY + $pp}] ;  set y4 [expr {$PY + 4 * $pp}]
foreach y [list $y1 $y4] {
    cut via1 [expr {$XP + 10.145}] $y
    rect m2 [expr {$XP + 9.985}] [expr {$y - 0.16}] [expr {$xvn + 0.2}] [expr {$y + 0.16}]
}
rect m2 [expr {$xvn - 0.2}] [expr {$AY + 3 * $py + 4.115}] [expr {$xvn + 0.2}] [expr {$y4 + 0.16}]
cut via1 $xvn [expr {$AY + 3 * $py + 4.275}]

# =================================================================================================
# C1 base: 4 x 4 cap_mim_m3_1 units CW x CW, the four in the middle are C1, the ring around them are
# dummies (both plates at vss). Columns 0 and 1 are mirrored so that the four C1 top plates face
# one channel in the middle, where the top-plate route c1t runs over no bottom plate. Each unit's
# top contact is the minimum strip (ccov +5) on its channel side: Magic counts metal 4 over the
# MIM layer as coupling to the bottom plate. cg widens the channel beyond the units' 1.2 um spacing.
# The array's left edge stays at x = BL (clear of the trim bank) and its bottom at y = 35.89
# whatever CW is.
set CW 5.01 ;  set cg 3.0 ;  set BL 58.6
set hw [expr {($CW + 1.86) / 2.0}] ;  set hc [expr {$CW / 2.0}]
set pxc [expr {$CW + 3.06}] ;  set pyc [expr {$CW + 1.6}]
set CX [expr {$BL + $hw}] ;  set CY [expr {35.89 + $hc + 0.2}]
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
# C1 trim (cells/ptat_core.spice): 31 cap_mim_m3_1 units of one size in five binary groups c1g0..c1g4
# on a 4 x 8 core (one spare unit) inside a ring of dummy units of the same size, 6 x 10 in all. The
# array is drawn in its own frame (u along it, v across it) and turned a quarter clockwise into the
# cell: x = TX + v, y = TY - u. Back-to-back columns share their bottom-plate contacts (metal-4
# strips at vss); the columns between face each other across four channels K1..K4 with no bottom
# plate under them, where the top plates join on metal-4 tracks. Placement (column 1..8, row 1..4,
# row 4 next to the bank; D the spare, a dummy):
#   row 4:  0 1 | 4 4 | 4 4 | 3 3
#   row 3:  2 1 | 4 4 | 4 4 | 3 3
#   row 2:  2 2 | 4 4 | 4 4 | 3 3
#   row 1:  2 D | 4 4 | 4 4 | 3 3
#          K1    K2    K3    K4
# Every unit has the same jumper from its top contact to the line on its side of the channel, and
# every channel the same five lines: track a, vss shield, middle line, vss shield, track b. In K2 to
# K4 all three tracks are the group's and join where the channel leaves the array. In K1 group 0
# (row 4) and group 1 (rows 3, 4) run on tracks a and b straight to the bank; group 2's units in
# rows 1 to 3 jog onto the middle line, and the shields start beyond the jogs, each tied by a finger
# between two rows to its column's bottom-contact strip. The lines' starts (VS, VM) and metal-4
# stubs from a track into the row gaps of its own column over the bottom plate (STUB) set each
# group's wiring so that every group weighs 2^k units with its wiring and switches (doc/cells.md).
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
# a trim unit placed by its far (bottom-contact) end: the bounding box's end at u = uf, its
# centre at v = cv; flip mirrors it along u
proc tunit {inst uf cv flip w l} {
    global TX TY
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w $w l $l wmin 1 lmin 1 ccov +5
    select cell $inst
    if {$flip} {sideways}
    clockwise 90
    select clear
    select cell $inst
    set b [box values]
    set s [cif scale out]
    set dx [expr {round(($TX + $cv - ([lindex $b 0] + [lindex $b 2]) * $s / 2.0) / $s)}]
    if {$flip} {set dy [expr {round(($TY - $uf) / $s) - [lindex $b 3]}]} \
    else       {set dy [expr {round(($TY - $uf) / $s) - [lindex $b 1]}]}
    if {$dx >= 0} {move e ${dx}i} else {move w [expr {-$dx}]i}
    if {$dy >= 0} {move n ${dy}i} else {move s [expr {-$dy}]i}
    select clear
}
# UA: the side of every unit, trim and dummy (w = l, 10 nm grid: Magic extracts MIM sides to 10 nm;
# at most 1.38 um, where the generator's bottom contact changes from three via3 cuts to four). 1.16
# um makes an LSB (unit, wiring, switches) 1.85 % of C1 at tt; cells/ptat_core.spice.
# A unit's box is UA + 1.86 along u: bottom contact at its far end, top contact 0.395 to 0.725 um
# from its near end. tp: row pitch; LW, LS: width and spacing of the channel's lines.
set UA 1.16
set tp 2.34 ;  set LW 0.3 ;  set LS 0.34
# strips (u): SB(p) is the shared bottom contact of columns 2p and 2p+1; channel Kk lies between
# SB(k-1) and SB(k); the array's top edge stays at u = -1.55 (y = 69.15)
set PP [expr {2 * $UA + 2.41 + 6 * $LS + 5 * $LW}]
for {set p 0} {$p < 5} {incr p} { set SB($p) [expr {$UA + 0.05 + $p * $PP}] }
# the five lines of each channel (u of their centres)
foreach k {1 2 3 4} {
    set e [expr {$SB([expr {$k - 1}]) + $UA + 1.205}]
    set i 0
    foreach n {Ta S1 M S2 Tb} {
        set LU($k,$n) [expr {$e + $LS + $LW / 2.0 + $i * ($LS + $LW)}]
        incr i
    }
}
proc rv {r} { global tp ;  return [expr {$r * $tp}] }
proc ly {k n} { global TY LU ;  return [expr {$TY - $LU($k,$n)}] }
# groups by channel and side (a: the mirrored column above the channel, b: the plain one), rows 1..4
array set SLOT {
    1,a {2 2 2 0}  1,b {D 2 1 1}
    2,a {4 4 4 4}  2,b {4 4 4 4}
    3,a {4 4 4 4}  3,b {4 4 4 4}
    4,a {3 3 3 3}  4,b {3 3 3 3}
}
for {set c 0} {$c < 10} {incr c} {
    set p [expr {$c / 2}] ;  set s $SB($p) ;  set flip [expr {$c % 2}]
    if {$flip} {set k [expr {$p + 1}] ;  set side a} else {set k $p ;  set side b}
    for {set r 0} {$r < 6} {incr r} {
        set v [rv $r]
        set grp D
        if {$k >= 1 && $k <= 4 && $r >= 1 && $r <= 4} {set grp [lindex $SLOT($k,$side) [expr {$r - 1}]]}
        tunit xt${c}${r} [expr {$flip ? $s - 0.26 : $s + 0.26}] $v $flip $UA $UA
        if {$grp eq "D"} {
            # dummy: top plate to its own bottom-plate contact
            if {$flip} {tr m4 [expr {$s - 0.24}] [expr {$v - 0.15}] [expr {$s + $UA + 1.205}] [expr {$v + 0.15}]} \
            else       {tr m4 [expr {$s - $UA - 1.205}] [expr {$v - 0.15}] [expr {$s + 0.24}] [expr {$v + 0.15}]}
        } elseif {$flip} {
            # jumper from the top contact to the track on its side
            tr m4 [expr {$s + $UA + 0.875}] [expr {$v - 0.15}] [expr {$LU($k,Ta) + 0.15}] [expr {$v + 0.15}]
        } else {
            tr m4 [expr {$LU($k,Tb) - 0.15}] [expr {$v - 0.15}] [expr {$s - $UA - 0.875}] [expr {$v + 0.15}]
        }
    }
    # bottom plates: each column's metal 3 through the row gaps
    if {$flip} {tr m3 [expr {$s - 0.26}] -0.95 [expr {$s + $UA + 1.6}] 12.65} \
    else       {tr m3 [expr {$s - $UA - 1.6}] -0.95 [expr {$s + 0.26}] 12.65}
}
# bottom-contact strips (vss) and the vss bar at the far side that joins them and the shields
for {set p 0} {$p < 5} {incr p} { tr m4 [expr {$SB($p) - 0.24}] -1.45 [expr {$SB($p) + 0.24}] 12.59 }
tr m4 [expr {$SB(0) - 0.24}] -1.45 [expr {$SB(4) + 0.24}] -1.15
# the lines. VS: start of track a / b, VM: start of the middle line (v); XJ: where K2..K4 join
# their three tracks; XB: the array's edge, where K1's lines go on into the bank
set v1 [rv 1] ;  set v2 [rv 2] ;  set v3 [rv 3] ;  set v4 [rv 4]
set XJ 12.2 ;  set XB 12.6
set vja [expr {$v3 + 0.64}] ;  set vjb [expr {$v2 + 0.64}]
# The balance (doc/cells.md): group 0's one unit, its track from row 4 and its pair at the array's
# edge carry 1.52 fF of wiring (less twice its coupling to c1t, which counts while it is off), the
# least one unit can have; every other group is brought to 2^k times that with its own lines:
# groups 3 and 4 by their tracks' start (VS, 1.02: the first stub's gap), their middle line (VM,
# 0.224 fF/um) and full stubs in every row gap; group 2 by its middle line and K1's shields run on
# between its lines (SF1, SF2) and its segment on track b (TS2); group 1 by one stub. Tuned on the
# extraction and set so that the block run c1_codes at tt fits every group within 0.1 % of 2^k times
# group 0's weight.
array set VS [list 1,a [expr {$v1 - 0.15}] 1,b [expr {$v3 - 0.15}] 2,a 1.02 2,b 1.02 3,a 1.02 \
    3,b 1.02 4,a 1.02 4,b 1.02]
array set VM [list 1 -0.81 2 1.04 3 1.04 4 0.93]
# K1's shields also run from the vss bar to short of the jogs (between lines of group 2): SF1, SF2
# are their ends (v)
set SF1 [expr {$vja - 0.49}] ;  set SF2 [expr {$vjb - 0.49}]
# TS2: start of group 2's segment on K1's track b
set TS2 4.08
# stubs: {gap length ...} for each channel side; gap g lies between rows g and g+1, length (um)
# from the track's outer edge into the column over its bottom plate (at most UA + 1.265, short of
# the strip), ~0.1 fF a um
set LF [expr {$UA + 1.265}]
array set STUB [list 1,a {} 1,b [list 3 2.1] \
    2,a [list 0 $LF 1 $LF 2 $LF 3 $LF 4 $LF] 2,b [list 0 $LF 1 $LF 2 $LF 3 $LF 4 $LF] \
    3,a [list 0 $LF 1 $LF 2 $LF 3 $LF 4 $LF] 3,b [list 0 $LF 1 $LF 2 $LF 3 $LF 4 $LF] \
    4,a [list 0 $LF 1 $LF 2 $LF 3 $LF 4 $LF] 4,b [list 0 $LF 1 $LF 2 $LF 3 $LF 4 $LF]]
proc line {k n v0 v1} {
    global LU
    tr m4 [expr {$LU($k,$n) - 0.15}] $v0 [expr {$LU($k,$n) + 0.15}] $v1
}
foreach k {2 3 4} {
    line $k Ta $VS($k,a) [expr {$XJ + 0.3}]
    line $k Tb $VS($k,b) [expr {$XJ + 0.3}]
    line $k M $VM($k) [expr {$XJ + 0.3}]
    tr m4 [expr {$LU($k,Ta) - 0.15}] $XJ [expr {$LU($k,Tb) + 0.15}] [expr {$XJ + 0.3}]
    line $k S1 -1.45 [expr {$XJ - $LS}]
    line $k S2 -1.45 [expr {$XJ - $LS}]
}
# K1: group 0 on track a from row 4, group 1 on track b from row 3; group 2's segments on track a
# (rows 1 to 3) and track b (row 2) jog onto the middle line; S1 and S2 begin beyond the jogs
line 1 Ta [expr {$v4 - 0.15}] $XB
line 1 Tb $VS(1,b) $XB
line 1 Ta $VS(1,a) [expr {$vja + 0.15}]
line 1 Tb $TS2 [expr {$vjb + 0.15}]
tr m4 [expr {$LU(1,Ta) - 0.15}] [expr {$vja - 0.15}] [expr {$LU(1,M) + 0.15}] [expr {$vja + 0.15}]
tr m4 [expr {$LU(1,M) - 0.15}] [expr {$vjb - 0.15}] [expr {$LU(1,Tb) + 0.15}] [expr {$vjb + 0.15}]
line 1 M $VM(1) $XB
line 1 S1 [expr {$vja + 0.49}] $XB
line 1 S2 [expr {$vjb + 0.49}] $XB
if {$SF1 > -0.5} { line 1 S1 -1.45 $SF1 }
if {$SF2 > -0.5} { line 1 S2 -1.45 $SF2 }
tr m4 [expr {$SB(0) - 0.24}] [expr {$vja + 0.49}] [expr {$LU(1,S1) + 0.15}] [expr {$vja + 0.79}]
tr m4 [expr {$LU(1,S2) - 0.15}] [expr {$vjb + 0.49}] [expr {$SB(1) + 0.24}] [expr {$vjb + 0.79}]
foreach k {1 2 3 4} {
    foreach {g l} $STUB($k,a) {
        set vg [expr {($g + 0.5) * $tp}] ;  set u1 [expr {$LU($k,Ta) + 0.15}]
        tr m4 [expr {$u1 - $l}] [expr {$vg - 0.15}] $u1 [expr {$vg + 0.15}]
    }
    foreach {g l} $STUB($k,b) {
        set vg [expr {($g + 0.5) * $tp}] ;  set u0 [expr {$LU($k,Tb) - 0.15}]
        tr m4 $u0 [expr {$vg - 0.15}] [expr {$u0 + $l}] [expr {$vg + 0.15}]
    }
}
# vss: the bar to the p+ ring of M1/M2 (metal 3 kept 1.34 um from the MIM layer)
tr m4 29.8 -2.5 30.2 -1.15
tv3 30.0 -2.3
tv2 30.0 -2.3
tv1 30.0 -2.3
tr m3 29.64 -2.5 30.36 -2.1
rect m1 [expr {$TX - 2.5}] [expr {$TY - 30.2}] [expr {$nx1 + 0.115}] [expr {$TY - 29.8}]

# =================================================================================================
# The trim bank, right of the array (cell coordinates): one zone of switches in a p+ ring at each
# channel's exit (zone K1: groups 0, 1, 2; zone K23: group 4, fed by a lane that joins K2 and K3;
# zone K4: group 3), the c1t trunk (metal 3) right of the zones under a vss spine (metal 4) that
# shields it, and the inverters in a strip right of the spine, each at its group's height. No group
# wire comes near another group's or c1t; only static nets (trimk on metal 1, trimkb on metal 2) and
# c1t pass under the spine.
# Switches: group 0 is one pull-down and one series nfet sharing c1g0's diffusion; groups 1 to 4
# are a double pair vss | PD | c1gk | ST | c1t | ST | c1gk | PD | vss of two halves W = 0.42 x 2^(k-1)
# each (LVS merges the parallel halves into the schematic's W = 0.42 x 2^k).
set xL4 44.6 ;  set xcz 46.2 ;  set xgd [expr {$xcz + 0.44}]
set xzl [expr {$xcz - 1.9}] ;  set xzr [expr {$xcz + 1.9}]
set xT 48.9 ;  set xS0 48.5 ;  set xS1 49.3
set xn 53.4 ;  set xp 56.4
set xA [expr {$TX + $XB}]

# --- small stacks in cell coordinates
proc v12 {x y} { rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
                 rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
                 cut via1 $x $y 0.26 }
proc v23 {x y {along y}} {
                 if {$along eq "y"} {set hx 0.16 ;  set hy 0.25} else {set hx 0.25 ;  set hy 0.16}
                 rect m2 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
                 rect m3 [expr {$x - 0.2}] [expr {$y - 0.32}] [expr {$x + 0.2}] [expr {$y + 0.32}]
                 cut via2 $x $y 0.28 }
proc v34 {x y} { rect m3 [expr {$x - 0.2}] [expr {$y - 0.32}] [expr {$x + 0.2}] [expr {$y + 0.32}]
                 rect m4 [expr {$x - 0.2}] [expr {$y - 0.32}] [expr {$x + 0.2}] [expr {$y + 0.32}]
                 cut via3 $x $y 0.32 }
# a vss stack from a metal-4 strip down to a ring
proc vssdrop {x y} { v34 $x $y ;  v23 $x $y ;  v12 $x $y ;  ringtap $x $y }
# c1t from metal 1 onto the trunk
proc totrunk {y} { global xT ;  v12 $xT $y ;  v23 $xT $y }
# a metal-4 wire in cell coordinates, 0.3 wide, along x or y
proc wx {x0 x1 y} { rect m4 [expr {min($x0, $x1)}] [expr {$y - 0.15}] [expr {max($x0, $x1)}] [expr {$y + 0.15}] }
proc wy {x y0 y1} { rect m4 [expr {$x - 0.15}] [expr {min($y0, $y1)}] [expr {$x + 0.15}] [expr {max($y0, $y1)}] }

# trimk (metal 1, at yk) and trimkb (metal 2, at ybk) from the switches to the strip: the inverter
# of group k (nfet in the p+ ring, pfet in the n-well), its gates on trimk (the pin), its drains
# on trimkb; sources to the rings
proc inverter {k x0k x0b yk ybk} {
    global xn xp
    set yi [expr {$yk - 0.485}]
    dev xin$k sky130_fd_pr__nfet_01v8 $xn [expr {$yi + 0.155}] 0 w 0.42 l 0.5 guard 0 topc 1 botc 0
    dev xip$k sky130_fd_pr__pfet_01v8 $xp [expr {$yi + 0.05}] 0 w 0.42 l 0.5 guard 0 topc 1 botc 0
    rect m1 $x0k [expr {$yk - 0.115}] [expr {$xp + 0.23}] [expr {$yk + 0.115}]
    rect m2 $x0b [expr {$ybk - 0.13}] [expr {$xn + 0.525}] [expr {$ybk + 0.13}]
    rect m2 [expr {$xn + 0.265}] [expr {min($ybk, $yi) - 0.13}] [expr {$xn + 0.525}] [expr {max($ybk, $yi) + 0.13}]
    v12 [expr {$xn + 0.395}] $yi
    v12 [expr {$xp - 0.395}] [expr {$yi - 0.045}]
    rect m2 [expr {$xn + 0.265}] [expr {$yi - 0.175}] [expr {$xp - 0.265}] [expr {$yi + 0.13}]
    rect m1 52.3 [expr {$yi - 0.115}] [expr {$xn - 0.28}] [expr {$yi + 0.115}]
    ringtap 52.3 $yi
    rect m1 [expr {$xp + 0.28}] [expr {$yi - 0.16}] 57.5 [expr {$yi + 0.07}]
    ringtap 57.5 [expr {$yi - 0.045}]
    pin trim$k metal1 $xn $yk
}

# group 0: c1g0's strip at (xg, yc); vss up and left to the ring at xl
proc spair {xg yc W xl} {
    global xT
    set t [expr {$yc + $W / 2.0}] ;  set b [expr {$yc - $W / 2.0}]
    dev xsg0 sky130_fd_pr__nfet_01v8 [expr {$xg - 0.395}] [expr {$yc - 0.155}] 0 w $W l 0.5 guard 0 topc 0 botc 1
    dev xst0 sky130_fd_pr__nfet_01v8 [expr {$xg + 0.22}] [expr {$yc + 0.155 + 0.115}] 0 w $W l 0.15 guard 0 topc 1 botc 0 gate_to_polycont 0.505
    set xs [expr {$xg - 0.79}]
    rect m1 [expr {$xs - 0.115}] $t [expr {$xs + 0.115}] [expr {$t + 0.615}]
    rect m1 $xl [expr {$t + 0.385}] [expr {$xs + 0.115}] [expr {$t + 0.615}]
    ringtap $xl [expr {$t + 0.5}]
    set xc [expr {$xg + 0.44}]
    rect m1 [expr {$xc - 0.115}] [expr {$b - 0.965}] [expr {$xc + 0.115}] $b
    rect m1 [expr {$xc - 0.115}] [expr {$b - 0.965}] $xT [expr {$b - 0.735}]
    totrunk [expr {$b - 0.85}]
    v12 $xg $yc
    v12 [expr {$xg - 0.395}] [expr {$b - 0.275}]
    return [list [expr {$t + 0.505}] [expr {$b - 0.275}] [expr {$xg + 0.075}] [expr {$xg - 0.395}]]
}
# group k >= 1: double pair centred on the c1t strip (xc, yc), halves of width W; c1gk's strips
# joined on metal 2 at ybr; vss up and out to the ring's sides xl and xr
proc dpair {k xc yc W ybr xl xr} {
    global xT
    set t [expr {$yc + $W / 2.0}] ;  set b [expr {$yc - $W / 2.0}]
    dev xsg${k}a sky130_fd_pr__nfet_01v8 [expr {$xc - 0.835}] [expr {$yc - 0.155}] 0 w $W l 0.5 guard 0 topc 0 botc 1
    dev xst${k}a sky130_fd_pr__nfet_01v8 [expr {$xc - 0.22}] [expr {$yc + 0.155 + 0.115}] 0 w $W l 0.15 guard 0 topc 1 botc 0 gate_to_polycont 0.505
    dev xst${k}b sky130_fd_pr__nfet_01v8 [expr {$xc + 0.22}] [expr {$yc + 0.155 + 0.115}] 0 w $W l 0.15 guard 0 topc 1 botc 0 gate_to_polycont 0.505
    dev xsg${k}b sky130_fd_pr__nfet_01v8 [expr {$xc + 0.835}] [expr {$yc - 0.155}] 0 w $W l 0.5 guard 0 topc 0 botc 1
    # the series gates' contacts merged
    rect poly [expr {$xc - 0.385}] [expr {$t + 0.34}] [expr {$xc + 0.385}] [expr {$t + 0.67}]
    rect li [expr {$xc - 0.385}] [expr {$t + 0.42}] [expr {$xc + 0.385}] [expr {$t + 0.59}]
    rect m1 [expr {$xc - 0.365}] [expr {$t + 0.39}] [expr {$xc + 0.365}] [expr {$t + 0.62}]
    # vss
    foreach {xs xe} [list [expr {$xc - 1.23}] $xl [expr {$xc + 1.23}] $xr] {
        rect m1 [expr {$xs - 0.115}] $t [expr {$xs + 0.115}] [expr {$t + 0.615}]
        rect m1 [expr {min($xs, $xe) - 0.115}] [expr {$t + 0.385}] [expr {max($xs, $xe) + 0.115}] [expr {$t + 0.615}]
        ringtap $xe [expr {$t + 0.5}]
    }
    # c1gk
    v12 [expr {$xc - 0.44}] $ybr
    v12 [expr {$xc + 0.44}] $ybr
    rect m2 [expr {$xc - 0.6}] [expr {$ybr - 0.16}] [expr {$xc + 0.6}] [expr {$ybr + 0.16}]
    # c1t down and along to the trunk
    rect m1 [expr {$xc - 0.115}] [expr {$b - 0.965}] [expr {$xc + 0.115}] $b
    rect m1 [expr {$xc - 0.115}] [expr {$b - 0.965}] $xT [expr {$b - 0.735}]
    totrunk [expr {$b - 0.85}]
    # trimk up from the merged contact; trimkb: the pull-down contacts joined on metal 2
    rect m1 [expr {$xc - 0.115}] [expr {$t + 0.39}] [expr {$xc + 0.115}] [expr {$t + 1.115}]
    v12 [expr {$xc - 0.835}] [expr {$b - 0.275}]
    v12 [expr {$xc + 0.835}] [expr {$b - 0.275}]
    return [list [expr {$t + 1.0}] [expr {$b - 0.275}] [expr {$xc - 0.115}] [expr {$xc - 0.965}]]
}
# the group's metal-4 arrival onto c1gk's metal 2
proc gdrop {x y {along y}} { v34 $x $y ;  v23 $x $y $along }
# a zone's vss: a stack onto its ring's right side at y, and a metal-4 stub to the spine
proc zonevss {y} {
    global xzr xS0
    vssdrop $xzr $y
    rect m4 $xzr [expr {$y - 0.32}] [expr {$xS0 + 0.1}] [expr {$y + 0.32}]
}
set trims {}

# --- zone K1: group 0 (track a) straight into its pair at the array's edge; group 2 (middle line)
# and group 1 (track b) turn down to their pairs below it, S2 going on between them; S1 ends
# where group 0 drops
set yc0 [ly 1 Ta] ;  set yc2 [expr {$yc0 - 2.92}] ;  set yc1 [expr {$yc2 - 2.92}]
set xg0 45.7
set xa $xL4 ;  set xs2 [expr {$xa + 0.64}] ;  set xb [expr {$xa + 1.28}]
ring $xzl [expr {$yc1 - 1.51}] $xzr [expr {$yc0 + 1.55}] psd psc 0
wx $xA [expr {$xg0 + 0.2}] $yc0
gdrop $xg0 $yc0 x
lappend trims 0 [spair $xg0 $yc0 0.42 $xzl]
wx $xA $xb [ly 1 M]
wy $xb [expr {$yc2 - 0.15}] [expr {[ly 1 M] + 0.15}]
wx [expr {$xb - 0.15}] [expr {$xgd + 0.2}] $yc2
gdrop $xgd $yc2 x
lappend trims 2 [dpair 2 $xcz $yc2 0.84 $yc2 $xzl $xzr]
wx $xA $xa [ly 1 Tb]
wy $xa [expr {$yc1 - 0.15}] [expr {[ly 1 Tb] + 0.15}]
wx [expr {$xa - 0.15}] [expr {$xgd + 0.2}] $yc1
gdrop $xgd $yc1 x
lappend trims 1 [dpair 1 $xcz $yc1 0.42 $yc1 $xzl $xzr]
wx $xA [expr {$xg0 - 0.55}] [ly 1 S1]
wx $xA [expr {$xs2 + 0.15}] [ly 1 S2]
wy $xs2 [expr {$yc2 - 0.45}] [expr {[ly 1 S2] + 0.15}]
zonevss [expr {$yc2 + 0.42 + 0.5}]

# --- zone K23: group 4, its two channels' middle lines joined on a lane
set yc4 [expr {([ly 2 M] + [ly 3 M]) / 2.0}]
foreach k {2 3} { wx [expr {$TX + $XJ}] [expr {$xL4 + 0.15}] [ly $k M] }
wy $xL4 [expr {[ly 3 M] - 0.15}] [expr {[ly 2 M] + 0.15}]
wx [expr {$xL4 - 0.15}] [expr {$xgd + 0.2}] $yc4
gdrop $xgd $yc4 x
ring $xzl [expr {$yc4 - 2.83}] $xzr [expr {$yc4 + 3.27}] psd psc 0
lappend trims 4 [dpair 4 $xcz $yc4 3.36 $yc4 $xzl $xzr]
zonevss [expr {$yc4 + 1.68 + 0.5}]

# --- zone K4: group 3, straight in on its middle line
set yc3 [ly 4 M]
wx [expr {$TX + $XJ}] [expr {$xgd + 0.2}] $yc3
gdrop $xgd $yc3 x
ring $xzl [expr {$yc3 - 2.44}] $xzr [expr {$yc3 + 2.66}] psd psc 0
lappend trims 3 [dpair 3 $xcz $yc3 1.68 $yc3 $xzl $xzr]
zonevss [expr {$yc3 + 0.84 + 0.5}]

# --- c1t trunk (metal 3) from the highest pair down to S1/S2 (its run there is drawn with them),
# under the vss spine (metal 4), which the strips SB(0), SB(3) and SB(4) feed from the array
rect m3 [expr {$xT - 0.2}] 33.4 [expr {$xT + 0.2}] [expr {$yc0 - 0.21 - 0.85 + 0.32}]
foreach p {0 3 4} {
    set y [expr {$TY - $SB($p)}]
    rect m4 [expr {$TX + 12.59}] [expr {$y - 0.24}] $xS1 [expr {$y + 0.24}]
}
rect m4 $xS0 [expr {$TY - $SB(4) - 0.24}] $xS1 [expr {$TY - $SB(0) + 0.24}]

# --- the inverter strip: nfets in a p+ ring, pfets in an n-well with an n+ ring; the p+ ring to the
# spine
ring 52.3 35.9 54.5 65.3 psd psc 0
ring 55.3 35.9 57.5 65.3 nsd nsc 0
rect nwell 55.0 35.6 57.8 65.6
set yv [expr {$TY - $SB(3) + 3.0}]
vssdrop 52.3 $yv
rect m4 [expr {$xS1 - 0.1}] [expr {$yv - 0.32}] 52.3 [expr {$yv + 0.32}]
foreach {k g} $trims {
    lassign $g yk ybk x0k x0b
    inverter $k $x0k $x0b $yk $ybk
}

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
rect m3 [expr {$xT - 0.2}] 33.4 [expr {$SX + 1.0}] 33.8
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
# trim array to the inverter strip's n+ ring, and on to the switches' n-well
rect m1 [expr {$nx1 - 0.1}] 4.8 31.2 5.2
cut via1 31.0 5.0
rect m2 30.8 4.8 31.2 5.9
cut via2 31.0 5.7 0.4
rect m3 30.8 5.5 32.5 5.9
set yvd [expr {$py1 + 1.5}] ;  set xvd $xp
rect m1 [expr {$px1 - 1.16}] $py1 [expr {$px1 - 0.84}] [expr {$py1 + 0.66}]
cut via1 [expr {$px1 - 1.0}] [expr {$py1 + 0.5}]
rect m2 [expr {$px1 - 1.2}] [expr {$py1 + 0.3}] [expr {$px1 - 0.8}] [expr {$yvd + 0.2}]
rect m2 [expr {$px1 - 1.2}] [expr {$yvd - 0.2}] [expr {$xvd + 0.2}] [expr {$yvd + 0.2}]
cut via1 $xvd $yvd
rect m1 [expr {$xvd - 0.115}] 65.3 [expr {$xvd + 0.115}] [expr {$yvd + 0.16}]
ringtap $xvd 65.3
ringtap $xvd 35.9
cut via1 $xvd 35.9
rect m2 [expr {$xvd - 0.16}] 34.0 [expr {$xvd + 0.16}] 35.9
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

select top cell
gds write ptat_core.gds
quit -noprompt
