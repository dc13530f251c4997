* ptat_startup: current-sensed start-up of the beta-multiplier loop.
*
* Kick detector, node k: pulled up by a*I1 (an NMOS copy of vn, I1/14, through a PMOS mirror) plus a
* small default Iw/10 (two stacked diode-connected long pfets), pulled down by b*I3 (a PMOS copy
* of vgp, I3/7, through an NMOS mirror). With b = 2a, k is low whenever the mirror carries the
* diode's current (I3 = I1, the operating point, at any current above the tiny default). At zero
* current the default wins and Ck lifts k with the supply: the kick stack (16 long pfets in series)
* feeds a limited current into vn, and a pull-down of 2 x I1 drains vgp. Since I1 = I3 + kick,
* the kick holds until b*I3 > a*(I3 + kick), i.e. until the mirror itself carries about the kick
* current, near target; then a*I1 falls by the kick's share and k drops cleanly. Nothing stays on
* but the copies and Iw.
*
* Release of fast from the loop itself (not from an absolute current): five long nfet units with
* gate vn and source vr (a replica of M2) against one such unit with its source at vss (a replica
* of M1): the first wins while VR < (n/m) UT ln 5, i.e. below ~77 % of the core's own target
* VR = (n/m) UT ln 8, at every corner and temperature. fast = kick OR (VR low): Rf is bypassed and
* the amplifier's tail boosted only while the loop is far below target.
*
* Ports: vdd vss vn vr vgp kick fast  (kick: logic flag, high while the kick current flows).
* Budget: <= 5 nA after start at tt (the copies, Iw, the VR sensor).
.subckt ptat_startup vdd vss vn vr vgp kick fast
* --- Iw: two diode-connected pfets W=0.42 L=20 in series from vdd to vss (tens of pA at ss,
*     1.62 V, 0 C; a few nA at ff, 1.98 V, 70 C); Mwk, a stack of eight such pfets, copies about
*     a tenth of it into k: the default that makes k high at zero current.
XMw1 w1  w1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMw2 vss vss w1  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMwk vdd k   w1  vdd ptat_startup_stack8 w=0.42
* --- pull-up a*I1: Ma (W=0.5 L=3.5, a fourteenth of M1's W/L) sinks ~I1/14 from the PMOS
*     mirror Mpa/Mpb, whose copy feeds k.
XMa  pa  vn  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3.5 nf=1 ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
XMpa pa  pa  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMpb k   pa  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
* --- pull-down b*I3: a PMOS copy of vgp (eight W=2 L=20 in series: ~I3/7; a single narrow pfet
*     would carry as much as M3, the kit's pfet being stronger at W=0.42) into the nfet diode Mnd,
*     copied 1:1 into k by Mk.
XMc  vdd cd  vgp vdd ptat_startup_stack8 w=2
XMnd cd  cd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMk  k   cd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
* --- Ck: 12 fF MIM (2.3 x 2.3 um) from k to vdd: k follows the supply up at power-up; small, so
*     that k answers the nA of its comparison within microseconds.
XCk  vdd k sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
* --- kb = not k, kick = not kb (L=1 keeps the crowbar small while k moves slowly).
XMi1 kb   k  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMi2 kb   k  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMi3 kick kb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMi4 kick kb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
* --- kick: 16 pfets W=0.42 L=20 in series (two stacks of eight), gates at kb: VSG = vdd while
*     kicking gives about 19 nA (ss, 1.62 V) to 55 nA (ff, 1.98 V); off, only leakage.
XKa vdd ke kb vdd ptat_startup_stack8 w=0.42
XKb ke  vn kb vdd ptat_startup_stack8 w=0.42
* --- vgp pull-down while kicking: two units of M1's size (2 x I1) through a switch on kick, so
*     the pF on vgp (mirror gates, Cf through the bypass) moves in microseconds. It ends with the
*     kick, when the mirror carries about the kick current.
XMb1 bst vn  vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XMb2 bst vn  vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XMbs vgp kick bst vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
* --- VR sensor: Mr (five units W=2 L=16, gate vn, source vr) into the PMOS mirror Mla/Mlb; Mq (one
*     such unit, source vss) pulls d down. Both follow exp(vn / n UT): the replica wins while
*     5 exp(-m VR / n UT) > 1, i.e. VR < (n/m) UT ln 5, about 77 % of the target (n/m) UT ln 8, at
*     every corner. At target Mq carries I1/16 ~ 1.2 nA and Mr 0.8 nA: d is low.
XMr1 dl  vn  vr  vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMr2 dl  vn  vr  vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMr3 dl  vn  vr  vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMr4 dl  vn  vr  vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMr5 dl  vn  vr  vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMq  d   vn  vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMla dl  dl  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMlb d   dl  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
* --- db = not d (L=1: small crowbar while d moves slowly).
XMj1 db  d   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMj2 db  d   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
* --- fast = NAND(db, kb) = kick OR (VR low); L=1 for a small crowbar while db moves slowly.
XMn1 fast db  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMn2 fast kb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMn3 fast db  nn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMn4 nn   kb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
* Estimated wire loads (removed when the block is drawn).
Cw_k    k    vss 2f
Cw_kb   kb   vss 2f
Cw_kick kick vss 2f
Cw_d    d    vss 2f
Cw_fast fast vss 4f
Cw_cd   cd   vss 1f
Cw_db   db   vss 1f
Cw_dl   dl   vss 1f
Cw_ke   ke   vss 3f
Cw_w1   w1   vss 1f
Cw_pa   pa   vss 1f
Cw_bst  bst  vss 2f
.ends ptat_startup

* Eight pfets of width w, L=20 in series: one long-channel device (bulk b).
.subckt ptat_startup_stack8 s d g b w=0.42
XS1 n1 g s  b sky130_fd_pr__pfet_01v8 w={w} l=20 nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
XS2 n2 g n1 b sky130_fd_pr__pfet_01v8 w={w} l=20 nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
XS3 n3 g n2 b sky130_fd_pr__pfet_01v8 w={w} l=20 nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
XS4 n4 g n3 b sky130_fd_pr__pfet_01v8 w={w} l=20 nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
XS5 n5 g n4 b sky130_fd_pr__pfet_01v8 w={w} l=20 nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
XS6 n6 g n5 b sky130_fd_pr__pfet_01v8 w={w} l=20 nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
XS7 n7 g n6 b sky130_fd_pr__pfet_01v8 w={w} l=20 nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
XS8 d  g n7 b sky130_fd_pr__pfet_01v8 w={w} l=20 nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends ptat_startup_stack8
