# ptat_amp: layout of the error amplifier (cells/ptat_amp.spice) from the kit's device generators.
# The input pair is one row D A B B A D inside a p-tap ring; the tail switches and Mo sit in the
# same ring below a tap bar; the PMOS loads sit in an n-tap ring on top; Ccg stands apart on the
# right. Metal 1 runs along the devices, metal 2 across them, metal 3 joins the rows.

# start from an empty cell (a ptat_amp.mag left in this folder would be read instead)
file delete -force ptat_amp.mag
load ptat_amp
set u [cif scale out]

# Place a generator device with its cell origin at (cx, cy) um; dy is the distance from the origin
# down to the lower edge of the generator's abutment box (half of it for the nfets and the MIM).
proc dev {name gen cx cy dy args} {
    global u
    box 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    set b [box values]
    set w [expr {([lindex $b 2] - [lindex $b 0]) * $u}]
    set h [expr {([lindex $b 3] - [lindex $b 1]) * $u}]
    if {$dy eq "h"} {set dy [expr {$h / 2.0}]}
    move to [format %.3fum [expr {$cx - $w / 2.0}]] [format %.3fum [expr {$cy - $dy}]]
    select clear
}
proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
# A via centred at (x, y): cut region c um square, both metals p um square.
proc via {cut lo hi c p x y} {
    rect $lo [expr {$x - $p/2}] [expr {$y - $p/2}] [expr {$x + $p/2}] [expr {$y + $p/2}]
    rect $hi [expr {$x - $p/2}] [expr {$y - $p/2}] [expr {$x + $p/2}] [expr {$y + $p/2}]
    rect $cut [expr {$x - $c/2}] [expr {$y - $c/2}] [expr {$x + $c/2}] [expr {$y + $c/2}]
}
proc v1 {x y} {via via1 metal1 metal2 0.26 0.46 $x $y}
proc v2 {x y} {via via2 metal2 metal3 0.28 0.48 $x $y}
proc v3 {x y} {via via3 metal3 metal4 0.32 0.52 $x $y}
# A tap band (diffusion, li, contacts; metal 1 on it when m1 is 1), 0.5 um wide.
proc band {diff cont m1 x1 y1 x2 y2} {
    foreach l [list $diff locali] {rect $l $x1 $y1 $x2 $y2}
    rect $cont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    if {$m1} {
        rect metal1 $x1 $y1 $x2 $y2
        rect viali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }
}
proc ring {diff cont x1 y1 x2 y2} {
    band $diff $cont 1 $x1 $y1 $x2 [expr {$y1 + 0.5}]
    band $diff $cont 1 $x1 [expr {$y2 - 0.5}] $x2 $y2
    band $diff $cont 1 $x1 $y1 [expr {$x1 + 0.5}] $y2
    band $diff $cont 1 [expr {$x2 - 0.5}] $y1 $x2 $y2
}
proc lbl {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# ---- input pair: D A1 B1 B2 A2 D at a 3 um pitch, one orientation (source left, drain right), so
#      both halves share one centroid at x = 7.5 and every unit sees a neighbour on each side.
set nf {sky130_fd_pr__nfet_01v8}
set pair {w 10 l 2 nf 1 guard 0 topc 1 botc 0}
foreach {n cx} {xmd1 0 xmpa1 3 xmpb1 6 xmpb2 9 xmpa2 12 xmd2 15} {
    dev $n $nf $cx 0 h {*}$pair
}
# p-tap ring around both n rows (vss), with a tap bar between them (li only, so wires cross it)
ring psubstratepdiff psubstratepcontact -2.5 -16.7 17.5 8.0
band psubstratepdiff psubstratepcontact 0 -2.5 -6.5 17.5 -6.0
# dummies: source, drain and gate in one metal-1 plate, tied to the ring's sides
foreach cx {0 15} {rect metal1 [expr {$cx - 1.26}] -5.155 [expr {$cx + 1.26}] 7.2}
rect metal1 -2.0 -1.0 -1.26 1.0
rect metal1 16.26 -1.0 17.0 1.0
# gate straps up to the gate buses (inn on A, inp on B); same strap on every unit
foreach cx {3 6 9 12} {rect metal1 [expr {$cx - 0.4}] 5.005 [expr {$cx + 0.4}] 7.2}
rect metal2 -3.6 5.76 12.3 6.24
rect metal2 -3.6 6.66 16.44 7.14
foreach cx {3 12} {v1 $cx 6.0}
foreach cx {6 9} {v1 $cx 6.9}
# source and drain buses across the row: tail (all sources), vcg (B drains), nd (A drains)
rect metal2 1.615 -4.44 11.88 -3.96
rect metal2 6.905 -1.24 18.44 -0.76
rect metal2 3.905 2.16 13.385 2.64
foreach cx {3 6 9 12} {v1 [expr {$cx - 1.145}] -4.2}
foreach cx {6 9} {v1 [expr {$cx + 1.145}] -1.0}
foreach cx {3 12} {v1 [expr {$cx + 1.145}] 2.4}

# ---- lower row, diffusions aligned at y = -12.8: Mt, Mtb (tail and boost from vbn), Mts (switch
#      on fast), Mo (output device); gates reached from above, sources and drains from below.
set yb -12.8
foreach {n cx w l} {xmt 0.9 2 4 xmtb 6.3 4 4 xmts 10.6 0.42 0.5 xmo 13.645 4 1} {
    dev $n $nf $cx [expr {$yb + $w/2.0 + 0.155}] h w $w l $l nf 1 guard 0 topc 1 botc 0
}
# gate straps: vbn bus (Mt, Mtb), fast bus (Mts), vcg from metal 3 (Mo)
rect metal1 0.66 -10.64 1.14 -6.86
rect metal1 6.06 -8.64 6.54 -6.86
rect metal1 10.37 -12.22 10.83 -7.66
rect metal1 13.405 -8.64 13.885 -7.26
rect metal2 -3.6 -7.34 6.54 -6.86
rect metal2 -3.6 -8.14 10.83 -7.66
v1 0.9 -7.1
v1 6.3 -7.1
v1 10.6 -7.9
v1 13.645 -7.5
v2 13.645 -7.5
# source/drain straps down to the buses under the row
foreach {x y} {-1.245 -16.2 4.155 -16.2 3.045 -13.3 10.995 -13.3 8.445 -14.1 10.205 -14.1
               13.0 -14.9 14.29 -15.7} {
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.2}] [expr {$x + 0.115}] $yb
}
rect metal2 2.805 -13.54 11.88 -13.06
rect metal2 8.205 -14.34 10.445 -13.86
rect metal2 12.759 -15.14 16.44 -14.66
rect metal2 14.05 -15.94 18.6 -15.46
foreach {x y} {3.045 -13.3 10.995 -13.3 8.445 -14.1 10.205 -14.1 13.0 -14.9 14.29 -15.7} {v1 $x $y}
# tail from the pair's sources down to the lower row (metal 2, right of the fast bus)
rect metal2 11.4 -13.54 11.88 -3.96

# ---- PMOS loads Mla (diode) and Mlb, W=0.42 L=4, mirrored about x = 7.5, in an n-tap ring (vdd)
set pf {sky130_fd_pr__pfet_01v8}
foreach {n cx} {xmla 3.5 xmlb 11.5} {
    dev $n $pf $cx 11.0 0.7 w 0.42 l 4 nf 1 guard 0 topc 1 botc 0
}
rect nwell -0.2 9.1 15.2 12.9
ring nsubstratendiff nsubstratencontact 0.1 9.4 14.9 12.6
rect metal1 1.24 10.61 1.6 11.465
rect metal1 5.48 11.235 9.52 11.465
rect metal1 5.53 9.9 5.76 10.61
rect metal1 9.24 9.9 9.47 10.61
# nd: from the gate bridge down metal 3 at the centroid to the nd bus
v1 7.5 11.35
v2 7.5 11.35
rect metal3 7.26 2.4 7.74 11.35
v2 7.5 2.4
# vcg: Mlb's drain, down metal 3 to the vcg bus and on to Mo's gate
v1 13.645 10.82
v2 13.645 10.82
rect metal3 13.405 -7.5 13.885 10.82
v2 13.645 -1.0
# inp: the B gate bus to Mo's source, metal 3 right of the row
v2 16.2 6.9
v2 16.2 -14.9
rect metal3 15.96 -14.9 16.44 6.9

# ---- Ccg: 7 x 7 um MIM, top plate (metal 4) vcg, bottom plate (metal 3) vss; other metal 3
#      (the vcg drop) keeps 1.34 um from its edge (capm.11)
dev xccg sky130_fd_pr__cap_mim_m3_1 24.5 3.0 h w 7 l 7
rect metal4 17.94 2.76 20.6 3.24
v3 18.2 3.0
rect metal3 17.96 -1.0 18.44 3.0
v2 18.2 -1.0
rect metal3 21.0 -3.24 21.5 -0.5
rect metal3 17.01 -3.24 21.5 -2.76
v2 17.25 -3.0
v1 17.25 -3.0

# ---- ports, on metal in the top cell
lbl vss metal1 -2.5 -2.0 -2.0 -1.5
lbl vdd metal1 0.1 12.1 0.6 12.6
lbl inn metal2 -3.6 5.76 -3.12 6.24
lbl inp metal2 -3.6 6.66 -3.12 7.14
lbl vbn metal2 -3.6 -7.34 -3.12 -6.86
lbl fast metal2 -3.6 -8.14 -3.12 -7.66
lbl out metal2 18.12 -15.94 18.6 -15.46

gds write ptat_amp.gds
quit -noprompt
