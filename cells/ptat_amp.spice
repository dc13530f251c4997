* ptat_amp: single-stage error amplifier that equalises the core's drains.
*
* A five-transistor OTA compares inp (vd2) with inn (vn) and drives the gate vcg of Mo, an nfet
* from out (vgp) down to inp: a regulated cascode that holds vd2 = vn, so that the core's M1 and
* M2 see the same drain voltage at every supply. The local loop has one slow node, vcg (Ccg).
* While fast is high (start-up) a second tail device triples the tail current. Notes:
* doc/cells.md (ptat_amp).
*
* Ports: vdd vss inp inn out vbn fast  (inp = vd2, the regulated node; inn = vn, the reference;
*        out = vgp; vbn = vn, the tail's mirror gate).  Budget: 10 nA at tt (tail 5 nA).
.subckt ptat_amp vdd vss inp inn out vbn fast
* --- tail: W=2 L=4 against the core's M1 (W=8 L=4 at 20 nA) gives 5 nA.
XMt  tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* --- boost while fast: W=4 L=4 adds 10 nA through a switch on fast.
XMtb tb   vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XMts tail fast tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
* --- pair: W=20 L=2 (W/L 10, deep weak inversion) so the tail keeps >= 130 mV under vn; WL 40 um^2
*     gives sigma(Vth) 0.53 mV each: the pair's offset (0.75 mV) is about 1.4 % of VR. Each side
*     is two W=10 L=2 halves drawn common-centroid in one row D A1 B1 B2 A2 D, with a dummy at each
*     end (all terminals at vss) so that every half has the same neighbours.
XMpa1 nd  inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
XMpb1 vcg inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
XMpb2 vcg inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
XMpa2 nd  inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
XMd1  vss vss vss  vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
XMd2  vss vss vss  vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad={10*0.29} as={10*0.29} pd={2*(10+0.29)} ps={2*(10+0.29)}
* --- PMOS mirror load W=0.42 L=4: small gate (the node nd settles in ~1 us at a few nA); its
*     mismatch only moves vd2 against vn by mV, which shifts M2's drain voltage, not VR.
XMla nd  nd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
XMlb vcg nd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
* --- output device Mo: W=4 L=1, 20 nA in weak inversion; gm ~ 0.55 uS into vd2 (~0.15 pF) puts
*     the follower's pole near 500 kHz.
XMo  out vcg inp vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* --- Ccg: 0.1 pF MIM (7 x 7 um) on vcg: unity gain of the local loop at gm/Ccg ~ 60 kHz.
XCcg vcg vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends ptat_amp
