* ptat_startup: current-sensed start-up of the beta-multiplier loop.
*
* A kick detector fires a limited kick into vn while the PMOS mirror carries little of the diode's
* current, and only while a clock-present flag is up (a stopped clock is the sleep state); a
* replica of M2 against one of M1 holds fast (Rf bypassed, amplifier tail boosted) while VR is below
* about 77 % of the core's own target. Nothing stays on after start but the copies, the sensor, the
* flag's pump and Iw. How each part works, and its runs: doc/cells.md (ptat_startup).
*
* Ports: vdd vss vn vr vgp phi1b phi2b kick fast  (kick: logic flag, high while the kick current flows).
* Budget: 5 nA after start at tt in the plan; not met (blk_startup; signoff/pending, startup_budget).
.subckt ptat_startup vdd vss vn vr vgp phi1b phi2b kick fast
* --- Iw: two diode-connected pfets W=0.42 L=20 in series from vdd to vss (tens of pA at ss,
*     1.62 V, 0 C; 7 nA at ff, 1.98 V, 70 C, ad-hoc runs); Mwk, a stack of eight such pfets on the
*     same gate, copies a small part of it into k: the default that makes k high at zero current.
XMw1 w1  w1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMw2 vss vss w1  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMwk vdd k   w1  vdd ptat_startup_stack8 w=0.42
* --- pull-up a*I1: Ma (W=1 L=3.5, a seventh of M1's W/L) sinks ~I1/7 from the PMOS mirror
*     Mpa/Mpb, whose copy feeds k.
XMa  pa  vn  vss vss sky130_fd_pr__nfet_01v8 w=1 l=3.5 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
XMpa pa  pa  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMpb k   pa  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
* --- pull-down b*I3: a PMOS copy of vgp (four W=2 L=20 in series, the unit of M3/M4, so the ratio
*     stays near 1/4 of a unit from 1 to 170 nA, where a stack of narrow pfets drifts from 0.25 to
*     0.05, and its channel answers within ~2 us) into the nfet diode Mnd. M3 is two such units,
*     so the stack carries about I3/8; Mk1..Mk4 copy it into k four times: b ~ 0.5. One stack and
*     four nfet copies, rather than two stacks, keep vgp's gate load at four units.
XMc  vdd cd  vgp vdd ptat_startup_stack4 w=2
XMnd cd  cd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMk1 k   cd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMk2 k   cd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMk3 k   cd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMk4 k   cd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
* --- Ck: 12 fF MIM (2.3 x 2.3 um) from k to vdd: k follows the supply up at power-up; small, so
*     that k answers the nA of its comparison within microseconds.
XCk  vdd k sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
* --- clock-present pump: Mcs charges Cs to vdd while phi2 is high (phi2b low), Mct shares it with
*     Cp while phi1 is high (phi1b low); the phases never overlap, so nothing static reaches cp from
*     vdd, and a clock stopped at either level stops the pump. Cs = Cp = 7 x 7 um MIM (~100 fF):
*     each period closes half of cp's gap to vdd, less the leak's charge (5 fC at target). L=1
*     for a small off-state leak into cp once stopped (at L=0.15 it held cp near the NAND's
*     threshold at ff_hot after the core's current had collapsed).
XMcs cs  phi2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMct cp  phi1b cs  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XCs  cs  vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCp  cp  vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* --- leak of cp: Mlk (W=2 L=4 on vn, a quarter of M1's W/L) sinks I1/4 ~ 5 nA. Tied to the core's
*     own current, the leak follows the current's collapse when the clock stops: it has taken the
*     ~90 fC that brings cp through the NAND's threshold (vdd/2) within a few of the collapse's
*     time constants, long before the current is down at the detector's default; at zero current it
*     leaks nothing, so the clock alone raises the flag at power-up.
XMlk cp  vn  vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* --- Mlf: a minimum nfet held off (gate at vss), whose off-state leak outweighs that of the long pump
*     switches, so that cp stays down however far the core's current has collapsed.
XMlf cp  vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
* --- Ckc: ~55 fF MIM (5 x 5 um) from cp to k: when the clock returns after a stop, cp's rise
*     lifts k as Ck does at power-up, so the kick fires even where the collapsed current (tens of
*     pA at ss, 0 C) has left the default too weak to raise k, and holds it for the ~20 us the kick
*     stack takes to deliver; once the kick flows, a*I1 holds k. (12 fF let k fall back before the
*     kick arrived: 203 us to settle after a 3 ms stop at ss_cold, case_clock_stop.)
XCkc cp  k sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* --- kb = NAND(k, cp), kick = not kb: the kick needs the detector and the clock-present flag
*     (L=1 keeps the crowbar small while k and cp move slowly).
XMi1 kb   k  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMi5 kb   cp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMi2 kb   k  ni  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMi6 ni   cp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMi3 kick kb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMi4 kick kb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
* --- kick: 16 pfets W=0.42 L=20 in series (two stacks of eight), gates at kb: VSG = vdd while
*     kicking gives about 19 nA (ss, 1.62 V) to 55 nA (ff, 1.98 V); off, only leakage.
XKa vdd ke kb vdd ptat_startup_stack8 w=0.42
XKb ke  vn kb vdd ptat_startup_stack8 w=0.42
* --- vgp pull-down while kicking, steered so that it stops near target: a second, shorter stack
*     (eight W=0.42 L=20, gates at kb: about 40 to 100 nA, Ib, ready within ~5 us) feeds the nfet
*     diode Mbd. Mrd copies Ib into Mref, eight units of M4's geometry in parallel (four for each
*     of M4's two units): vref is the vgp at which M4 would carry Ib/4 (10 to 25 nA). The pair MbA
*     (gate and drain at vgp) / MbB (gate vref, drain vdd) steers 3 Ib (Mbm1..3, through a switch
*     on kick): it drains vgp while vgp is above vref and hands the current to vdd below it, so vgp
*     stops where M4 carries about Ib/4 instead of running on until M4 carries all of 3 Ib (a first
*     cut without the pair peaked at 340 nA at tt, 1.8 V). Set by the stack, not by the core's
*     current: it cannot run away.
XKbst vdd bd kb vdd ptat_startup_stack8 w=0.42
XMbd bd  bd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMrd vref bd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMf1 vref vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMf2 vref vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMf3 vref vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMf4 vref vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMf5 vref vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMf6 vref vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMf7 vref vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMf8 vref vref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMbA vgp vgp  tb vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMbB vdd vref tb vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMbs tb  kick bst vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
XMbm1 bst bd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMbm2 bst bd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMbm3 bst bd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
* --- VR sensor: Mr (five units W=2 L=16, gate vn, source vr) into the PMOS mirror Mla/Mlb; Mq (one
*     such unit, source vss) pulls d down. Both follow exp(vn / n UT): the replica wins while
*     5 exp(-m VR / n UT) > 1, i.e. VR < (n/m) UT ln 5, about 77 % of the target (n/m) UT ln 8, at
*     every corner. At target Mq carries I1/16 ~ 1.2 nA and Mr 0.8 nA: d is low. Mr's current
*     flows into vr and is taken from M2's share of VR fclk C1, so it stays small (units of W=2
*     L=4, four times faster, took 3 nA and cut Iref by 9 %: main, tt); the price is a trip that
*     lags a moving vr by tens of us (doc/design-notes.md).
XMr1 dl  vn  vr  vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMr2 dl  vn  vr  vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMr3 dl  vn  vr  vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMr4 dl  vn  vr  vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMr5 dl  vn  vr  vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMq  d   vn  vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XMla dl  dl  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
XMlb d   dl  vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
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
Cw_bd   bd   vss 2f
Cw_vref vref vss 2f
Cw_tb   tb   vss 2f
Cw_cp   cp   vss 2f
Cw_cs   cs   vss 1f
Cw_ni   ni   vss 1f
.ends ptat_startup

* Four pfets of width w, L=20 in series: one long-channel device (bulk b).
.subckt ptat_startup_stack4 s d g b w=0.42
XS1 n1 g s  b sky130_fd_pr__pfet_01v8 w={w} l=20 nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
XS2 n2 g n1 b sky130_fd_pr__pfet_01v8 w={w} l=20 nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
XS3 n3 g n2 b sky130_fd_pr__pfet_01v8 w={w} l=20 nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
XS4 d  g n3 b sky130_fd_pr__pfet_01v8 w={w} l=20 nf=1 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends ptat_startup_stack4

* Eight pfets of width w, L=20 in series (two of the above).
.subckt ptat_startup_stack8 s d g b w=0.42
XA s m g b ptat_startup_stack4 w={w}
XB m d g b ptat_startup_stack4 w={w}
.ends ptat_startup_stack8
