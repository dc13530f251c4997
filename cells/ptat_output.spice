* ptat_output: ripple filter on the mirror gate and cascoded four-output NMOS mirror of ptat_bias
*
* Rf (seven long nfets in series, gates at vdd, so that VGS = VSG of the core's mirror at every
* supply and corner) and Cf (MIM, vgpf to vdd) low-pass the 1 MHz ripple of vgp into vgpf; an nfet
* bypasses Rf while fast is high (power-up). M5, a copy of the core's mirror unit on vgpf, feeds
* the diode M6; M6 and the four sinks run at one VDS set by cascodes, so out0..out3 each sink 20 nA
* from 0.4 V up to vdd. vgp and vgpf carry capacitance only to vdd, vgn and the cascodes only to vss.
* How it works, its mismatch estimate and its first runs: doc/cells.md (ptat_output).
*
* Ports: vdd vss vgp fast vgn vcn out0 out1 out2 out3 (vgp in; fast in, high bypasses Rf; vgn and vcn
*   brought out for the start-up's packets; outN 20 nA sinks).
* Budget: about 30 nA from vdd, the 80 nA delivered excluded (M5 branch 20 nA, vcn bias about 6 nA).
.subckt ptat_output vdd vss vgp fast vgn vcn out0 out1 out2 out3
*
* --- ripple filter: Rf = 7 nfet 0.5/20 in series (0.44 to 0.80 Mohm each at the three corners),
* gates at vdd so VGS = VSG(M3); W=0.5, not 0.42: an nfet 0.42/20 at ss made ngspice's operating
* point fail (gmin and source stepping) in a one-device test deck
XMR1 vgp  vdd rf1  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Rf unit 1 of 7
XMR2 rf1  vdd rf2  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Rf unit 2
XMR3 rf2  vdd rf3  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Rf unit 3
XMR4 rf3  vdd rf4  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Rf unit 4
XMR5 rf4  vdd rf5  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Rf unit 5
XMR6 rf5  vdd rf6  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Rf unit 6
XMR7 rf6  vdd vgpf vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Rf unit 7
* bypass: about 20 kohm at VGS = VSG(M3), so tau under 0.1 us while fast is high; small so that
* its channel charge (about 0.1 fC) and overlap (about 0.1 fF) barely move vgpf when fast falls
XMBY vgp  fast vgpf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Rf bypass
* Cf: 22x22 um MIM, about 1 pF (+/-12 % by corner); top plate on vgpf, bottom plate (m3) on vdd
XMBP vgp  fastb vgpf vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pfet half: conducts from VSG = 0, so Cf follows vgp from the start
XFI1 fastb fast vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fastb = not fast
XFI2 fastb fast vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
XCF  vgpf vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ Cf
*
* --- M5 copy and M6 diode (cascoded alike, so M6 sees the outputs' VDS) ---------------------------
XM5a vgn  vgpf vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units of M3/M4's geometry, as M4: 1:1 copy, 20 nA (a 2x2 series-parallel stack of the unit gave +5.7 %)
XM5b vgn  vgpf vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ M5's second unit
XMC6 vgn  vcn  x6   vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode of M6, as the outputs'; diode taken at its drain
XM6  x6   vgn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/10: sigma 0.53 mV, gm/ID ~23 /V; vgn gate load (5 x 40 um^2) sets the power-up lag
*
* --- four output sinks, each a copy of M6 under a copy of MC6 ---------------------------------------
XMC0 out0 vcn  x0   vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode: W/L 2, weak inversion, low VGS
XMO0 x0   vgn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ out0 sink, copy of M6
XMC1 out1 vcn  x1   vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMO1 x1   vgn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ out1 sink
XMC2 out2 vcn  x2   vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMO2 x2   vgn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ out2 sink
XMC3 out3 vcn  x3   vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode
XMO3 x3   vgn  vss  vss sky130_fd_pr__nfet_01v8 w=4 l=10 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ out3 sink
*
* --- cascode bias: about 6 nA from vgpf into a weak diode --------------------------------------------
* In weak inversion the sinks' VDS is x = UT ln((Ib/I)(S_cascode/S_diode)) = UT ln(0.3*320), 4.6 UT;
* the narrow diode sits nearer moderate inversion, and x runs at 0.14 to 0.17 V (about 6 UT): it
* scales with UT, so each sink keeps 1-exp(-x/UT) near 0.998 at every temperature.
XMBP1 bp1 vgpf vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3 narrow units in series: about 6 nA
XMBP2 bp2 vgpf bp1  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias pfet 2
XMBP3 vcn vgpf bp2  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bias pfet 3
XMBN1 vcn vcn  bn1  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ diode stack, W/L 0.5/80: vcn = VGS(MCn) + x
XMBN2 bn1 vcn  bn2  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ diode stack 2
XMBN3 bn2 vcn  bn3  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ diode stack 3
XMBN4 bn3 vcn  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ diode stack 4
*
* --- estimated wire loads, to be removed when the block is drawn ------------------------------------
* (vgp and vgpf to vdd: routed over a vdd shield, so that they stay vdd-referred; all else to vss)
Cw_vgp  vgp  vdd 3f
Cw_vgpf vgpf vdd 3f
Cw_rf1  rf1  vss 1f
Cw_rf2  rf2  vss 1f
Cw_rf3  rf3  vss 1f
Cw_rf4  rf4  vss 1f
Cw_rf5  rf5  vss 1f
Cw_rf6  rf6  vss 1f
Cw_vdd  vdd  vss 5f
Cw_fast fast vss 2f
Cw_fastb fastb vss 1f
Cw_vgn  vgn  vss 5f
Cw_vcn  vcn  vss 4f
Cw_x6   x6   vss 1f
Cw_x0   x0   vss 1f
Cw_x1   x1   vss 1f
Cw_x2   x2   vss 1f
Cw_x3   x3   vss 1f
Cw_out0 out0 vss 3f
Cw_out1 out1 vss 3f
Cw_out2 out2 vss 3f
Cw_out3 out3 vss 3f
Cw_bp1  bp1  vss 1f
Cw_bp2  bp2  vss 1f
Cw_bn1  bn1  vss 1f
Cw_bn2  bn2  vss 1f
Cw_bn3  bn3  vss 1f
.ends ptat_output
