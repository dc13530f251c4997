* ptat_startup: clocked start-up of the beta-multiplier loop.
*
* Every action that moves charge is a clocked packet or a mirror of the clocked bias q, so nothing
* acts without clock edges. While st is high the core is forced to 4 Ib (M2 mirrored from M2r, vr held
* by a flipped follower), vn, vgp, vgn and vcn are brought up, and the amplifier's tail runs from q;
* st ends when M4's copy reaches the forced level. A rise of the supply requests a start whatever charge
* a power-down left on the slow nodes, and that start lasts at least a count of clock periods.
* How it works and its runs: doc/cells.md.
*
* Ports: vdd vss vn vr vgp vgn vcn vbn phi1b phi2 phi2b kick fast
*   vbn: the amplifier's tail gate (vn while running, q while st); kick and fast: st, buffered.
.subckt ptat_startup vdd vss vn vr vgp vgn vcn vbn phi1b phi2 phi2b kick fast
*
* --- zero-current detector: s high while I1/2 is below the clocked pump pj (junctions, about 1 fF: ~1.6 nA, estimate)
XMsd s vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ I1/2: 10 nA running, 6x the pump
XMj1 pj phi2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pj to vdd on phi2
XMj2 pj phi1b s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pj into s on phi1: junctions only, small standing charge
XCsu s vdd sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 12 fF: s follows vdd up at power-up (reads zero current at once)
XIs1p sp1 s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1: small crowbar, s moves slowly
XIs2p sb req sp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sb = NOR(s, req): low with zero
XIs1n sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ current or while a power-up is
XIs2n sb req vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ requested (req, below)
*
* --- clocked set: Cset charged on phi2, dumped into sq on phi1 only while s is high; sq cleared on phi2 ---
XMc1 cset phi2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charge Cset
XCset cset vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF against sq's 3 fF: sq rises past the latch's threshold
XMd1 cset phi1b m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dump on phi1
XMd2 m1 sb sq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only with zero current or a request (sb low); blocked, Cset draws nothing
XMsr sq phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ set lasts one phi1 at most
XMsk sq vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ held off: its leak outweighs the dump pfets', so sq stays low in a stop
*
* --- clocked bias Iq: Cq charged on phi2, dumped into the diode q on phi1 while st ---------------------
XMq1 cq phi2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charge Cq
XCq cq vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ 26 fF: sets the forced level 4 Ib, near Iref at 1.62 V; tracks C1's MIM and fclk
XMq2 cq phi1b q1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dump on phi1
XMq3 q1 stb q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only while st
XMqd q q vss vss sky130_fd_pr__nfet_01v8 w=3 l=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ diode: every bias below copies it
XCqf q vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF: smooths the packets; small, so q is up within a few us
*
* --- Ib = Iq/3 through the pfet mirror pd8 (W=1 L=2: small gate, so pd8 is up within about 4 us) -------
XMcs pd8 q vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Iq/3
XMpd pd8 pd8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode
XMpo pd8 st vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ off unless st
*
* --- vr hold: flipped follower. M2r (two units of M2) carries Ib, so while vr = b M2 mirrors 4 Ib -----
XMpt x pd8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ib into x
XMxo x st vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x high (Msp off) unless st
XM2r x vn b vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M2 unit: same density as M2 at 4 Ib
XM2s x vn b vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second unit
XMb b q vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes M2r's Ib back out of b: nothing net into vr
XMl1 sl pd8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ limit of Msp, 6 Ib in six units:
XMl2 sl pd8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ above C1's demand at VR, and slow
XMl3 sl pd8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enough (12 mV/us on CA) that x
XMl4 sl pd8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follows b (unlimited, b ran to vdd
XMl5 sl pd8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in a first cut)
XMl6 sl pd8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sixth unit
XMsp b x sl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the follower's source device
XMhv vr st b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ b to vr while st only
*
* --- release comparator r: M4's copy (W=1 L=20 on vgp) against 0.18 Iq; rb high until vgp is near its forced level
XMrr r vgp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ zero current: r low (vgp reads "not up")
XMrt r q vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=4 nf=1 ad=0.203 as=0.203 pd=2.5 ps=2.5 $ threshold, set by a run at tt (vgp within ~10 mV)
XIr1 rb r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rb = not r
XIr2 rb r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1: small crowbar
* r2: the same copy against 0.05 Iq: high once vgp is within ~30 mV; ends the strong pull and the vgn packets
XMr2u r2 vgp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ M4's copy
XMr2d r2 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ threshold, set by a run at tt
XIr3 r2b r2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ r2b = not r2
XIr4 r2b r2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1: small crowbar
*
* --- vgp pull-down: 10 Iq (about 200 nA) until r2, then 0.5 Iq until r: vgp and Cf (2 pF) in ~10 us ----
XMt1 tb q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 Iq each; short, so
XMt2 tb q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ q's gate load stays small
XMt3 tb q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ (the ratio need not be exact)
XMt4 tb q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fourth unit
XMt5 tb q vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fifth unit
XMtg vgp r2b tb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull until r2
XMw1 tw q vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.5 Iq: M3 passes it to vn, so small
XMwg vgp rb tw vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull until the release
*
* --- amplifier tail: vbn = vn while running; vbn = q while st, so that vcg is up with vn ---------------
XMbn1 vbn stb vn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ to vn: an nfet alone (vn is low), so vbn gets no junction to vdd
XMbn2 vbn st q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ to q while st
*
* --- vn kick: Ck charged on phi2, dumped into vn on phi1 while kq (I1 below Ib) and st ------------------
XMku kq pd8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ib up
XMkd kq vn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ I1 down: the kick ends at a quarter of 4 Ib
XCku kq vdd sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 12 fF, twice the node's own: kq near vdd at power-up, before Ib exists
XIk1 kqb kq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kqb = not kq
XIk2 kqb kq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1: small crowbar
XMk1 ck phi2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charge Ck
XCk ck vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF: the kick into vn's 1.4 pF (blk_startup kick_na)
XMk2 ck phi1b k1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump on phi1
XMk3 k1 kqb k2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ while kq
XMk4 k2 st vn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ and st: an nfet, so vn gets no junction to vdd
*
* --- vgn packets until r2 (M6 takes them as a diode; out0 stays below its final value meanwhile) --------
XMg1 cg phi2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charge Cg
XCg cg vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF: about Iref into M6's diode, while M5 still carries little
XMg2 cg phi1b g1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dump on phi1
XMg3 g1 r2 g2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ until M4 carries current
XMg4 g2 st vgn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ and while st: an nfet, no junction from vgn to vdd
*
* --- vcn packets while st (the cascode bias node is fed by 6 nA alone; a high vcn only adds sink VDS) ---
XMv1 cv phi2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charge Cv
XCv cv vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 11 fF: about 10 nA into vcn (its own bias is 6 nA)
XMv2 cv phi1b v1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dump on phi1
XMv3 v1 st vcn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ while st: an nfet, no junction from vcn to vdd
*
* --- power-up request req: Creq lifts it with the supply; it enables the set and holds the reset ----------
* (a 10 us ramp pushes ~10 nA through Creq; the copy of M1 sinks ~0.1 nA at a power-down's leftover vn)
XCreq req vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, over ten times the node's own: req rises with any supply ramp faster than its leak
XMrc req tmd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cleared once st has run its count; off, its leak holds req at vss at DC
XMrs req vn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ M1 at 1/19: ~1 nA while the core runs, over a slow ramp's ~0.1 nA into Creq
*
* --- the count: Cm charged on phi2, dumped into tm on phi1 while st; tm cleared while st is low ---------
XMm1 cm phi2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charge Cm
XCm cm vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF against Ctm's 100 fF: tm steps 1/12 of the way to vdd a period
XMm2 cm phi1b m2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dump on phi1
XMm3 m2 stb tm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ only while st
XCtm tm vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF: tm passes half the supply about 12 periods after st rises, when q is up
XMmc tm stb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cleared while st is low (100 fF in tens of ns)
XIm1 tmb tm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tmd = tm through two inverters:
XIm2 tmb tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ req is cleared at half the supply,
XIm3 tmd tmb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ not at XMrc's threshold
XIm4 tmd tmb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1: small crowbar
*
* --- the start state st: set by sq, reset by rst = NOR(rb, s, req) (vgp up, current present, no request);
*     req sits at vss at DC whatever st is, so an operating point's rst is NOR(rb, s) as without it
XRa1 ra1 rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR rst
XRa2 ra2 s ra1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1: r, s move slowly
XRa5 rst req ra2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ third input
XRa3 rst rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR rst
XRa4 rst s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR rst
XRa6 rst req vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR rst
XLa1 la1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ st = NOR(rst, stb)
XLa2 st stb la1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch
XLa3 st rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch
XLa4 st stb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch
XLb1 lb1 sq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stb = NOR(sq, st)
XLb2 stb st lb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch
XLb3 stb sq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch
XLb4 stb st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch
XKo1 kick stb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kick = st, buffered
XKo2 kick stb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ for the benches' checks
XFo1 fast stb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast = st, buffered
XFo2 fast stb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ (amplifier and output)
*
* Estimated wire loads (removed when the block is drawn); st low and stb high at power-up by their caps.
Cw_s   s   vss 2f
Cw_sp1 sp1 vss 1f
Cw_sq  sq  vss 2f
Cw_r   r   vss 2f
Cw_r2  r2  vss 2f
Cw_kq  kq  vss 2f
Cw_x   x   vss 2f
Cw_b   b   vss 2f
Cw_st  st  vss 2f
Cw_stb stb vdd 2f
Cw_pj  pj  vss 0.5f
Cw_tb  tb  vss 2f
Cw_tw  tw  vss 1f
Cw_sl  sl  vss 1f
Cw_req req vss 2f
Cw_tm  tm  vss 2f
Cw_m2  m2  vss 1f
Cw_tmd tmd vss 1f
.ends ptat_startup
