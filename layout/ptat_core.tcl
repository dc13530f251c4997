# ptat_core: layout of the PTAT core (M1/M2, the mirror M3/M4, C1 with its switches, CA) on sky130A.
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
# C1: 4 x 4 cap_mim_m3_1 units 6.22 x 6.22, the four in the middle are C1, the ring around them are
# dummies (both plates at vss). Columns 0 and 1 are mirrored so that the four C1 top plates face
# one channel in the middle, where the top-plate route c1t runs over no bottom plate. Each unit's
# top contact is the minimum strip (ccov +5) on its channel side: Magic counts metal 4 over the
# MIM layer as coupling to the bottom plate, about 3.9 fF a unit at full cover and 1 fF at this.
# cg widens the channel beyond the units' 1.2 um spacing.
set CX 52.0 ;  set CY 39.2 ;  set cg 3.0
set cxs [list $CX [expr {$CX + 9.28}] [expr {$CX + 18.56 + $cg}] [expr {$CX + 27.84 + $cg}]]
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 4} {incr c} {
        set x [lindex $cxs $c] ;  set y [expr {$CY + $r * 7.82}]
        set flip [expr {$c < 2}]
        dev xc${r}${c} sky130_fd_pr__cap_mim_m3_1 $x $y $flip w 6.22 l 6.22 ccov +5
        if {$r == 0 || $r == 3 || $c == 0 || $c == 3} {
            # dummy: top plate to its own bottom-plate contact
            rect m4 [expr {$x - 3.7}] [expr {$y - 0.5}] [expr {$x + 3.7}] [expr {$y + 0.5}]
        }
    }
}
# bottom plates joined on metal 3, except in the channel under c1t
set cy0 [expr {$CY - 3.31}] ;  set cy1 [expr {$CY + 3 * 7.82 + 3.31}]
rect m3 [expr {$CX - 4.04}] $cy0 [expr {$CX + 13.32}] $cy1
rect m3 [expr {$CX + 14.52 + $cg}] $cy0 [expr {$CX + 31.88 + $cg}] $cy1
rect m3 [expr {$CX + 13.32}] [expr {$CY + 3 * 7.82 - 3.31}] [expr {$CX + 14.52 + $cg}] $cy1
# c1t: the four top plates bridged across the channel, then down the channel to the switches
set xc1 [expr {$CX + 13.92 + $cg / 2.0}]
foreach r {1 2} {
    set y [expr {$CY + $r * 7.82}]
    rect m4 [expr {$CX + 12.625}] [expr {$y - 0.5}] [expr {$CX + 15.215 + $cg}] [expr {$y + 0.5}]
}
rect m4 [expr {$xc1 - 0.2}] 33.8 [expr {$xc1 + 0.2}] [expr {$CY + 2 * 7.82 + 0.5}]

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
# c1t up to the channel of C1 (its metal-3 step kept 1.34 um from the MIM layer)
rect m2 [expr {$SX + 0.6}] [expr {$SY - 0.2}] [expr {$SX + 1.0}] 33.6
cut via2 [expr {$SX + 0.8}] 33.4 0.4
rect m3 [expr {$SX + 0.6}] 33.2 [expr {$SX + 1.0}] 34.2
cut via3 [expr {$SX + 0.8}] 34.0 0.4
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
# supplies: vss from the array's ring to CA's bottom plate; vdd from the mirror's ring to the
# switches' n-well
rect m1 [expr {$nx1 - 0.1}] 4.8 31.2 5.2
cut via1 31.0 5.0
rect m2 30.8 4.8 31.2 5.9
cut via2 31.0 5.7 0.4
rect m3 30.8 5.5 32.5 5.9
cut via1 $px1 $PY
rect m2 [expr {$px1 - 0.16}] [expr {$PY - 0.2}] 45.2 [expr {$PY + 0.2}]
rect m2 44.8 34.0 45.2 [expr {$PY + 0.2}]
rect m2 44.8 34.0 [expr {$SX - 0.24}] 34.4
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
