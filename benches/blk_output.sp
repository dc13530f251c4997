* blk_output: block bench of ptat_output (ripple filter Rf-Cf, its bypass, cascoded output mirror)
*
* The core is emulated: two diode-connected pfet_01v8 W=2 L=20 in parallel (the core's M4) at vdd,
* fed by a 20 nA sink, gives the mirror gate voltage; an ideal vdd-referred copy of it drives vgp
* through the series test source Vt, so that the filter is measured on its own and not in series
* with the diode's 1/gm (about 3 Mohm). Each output loads a diode-connected pfet_01v8 W=4 L=2 (the
* filter's bias mirror) on its own bench supply, metered by a 0 V source (current into the pin).
*
* Figures (name = number):
*   rf_mohm       Rf at the operating point (bypass off): the channel resistances 1/gds of the seven
*                 units in series, read by the schematic's instance names (a drawn block would need
*                 another reading: its devices are renumbered)
*   tauf_us       fast low: time from a -5 mV step on vgp to 63.2 % of it at vgpf
*   tauf_fast_us  fast high: the same for a +5 mV step
*   ripple_att    |v(vgp)/v(vgpf)| at 1 MHz (fast low), AC
*   iripple_att   out0 current's response to vgp at 10 Hz over that at 1 MHz (filter and vgn pole)
*   iout0_nA..iout3_nA, iout_dev_pct (worst of the four against 20 nA), DC operating point, fast low
*   icompl_pct    out0 current at pin = vdd against pin = 0.4 V, percent of the latter (DC sweep of
*                 out0's series source, the load kept)
*   iblock_nA     the block's current from vdd (the emulated core metered apart, outputs excluded)
*
Vdd  vsrc 0 {vdd}
Rvdd vsrc vdd 10
*
* --- emulated core --------------------------------------------------------------------------------
Vmc  vdd vcs 0
XMC  vgc vgc vcs vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 vgc vgc vcs vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ic   vgc 0 20n
Ebuf vgb vdd vgc vdd 1
* test source: -5 mV at 2 us (fast low); fast rises at 44 us; +5 mV at 50 us (fast high)
Vt   vgp vgb dc 0 ac 1 pwl(0 0 2u 0 2.01u -5m 50u -5m 50.01u 0)
Vfast fast 0 pwl(0 0 44u 0 44.01u {vdd})
*
* --- block under test -----------------------------------------------------------------------------
X1 vdd 0 vgp fast vgn vcn out0 out1 out2 out3 ptat_output
*
* --- loads: diode pfets on their own supplies; Vm0 also sweeps out0's pin for compliance -----------
Vl0 vl0 0 {vdd}
Vl1 vl1 0 {vdd}
Vl2 vl2 0 {vdd}
Vl3 vl3 0 {vdd}
XL0 ld0 ld0 vl0 vl0 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL1 ld1 ld1 vl1 vl1 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 ld2 ld2 vl2 vl2 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL3 ld3 ld3 vl3 vl3 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vm0 ld0 out0 0
Vm1 ld1 out1 0
Vm2 ld2 out2 0
Vm3 ld3 out3 0
*
.control
set noaskquit
* --- DC operating point (fast low) ---
op
let iout0 = i(Vm0)*1e9
let iout1 = i(Vm1)*1e9
let iout2 = i(Vm2)*1e9
let iout3 = i(Vm3)*1e9
let iblk  = (-i(Vdd) - i(Vmc))*1e9
let dw = (iout0 - 20)/20*100
let d1 = (iout1 - 20)/20*100
let d2 = (iout2 - 20)/20*100
let d3 = (iout3 - 20)/20*100
if abs(d1) > abs(dw)
  let dw = d1
end
if abs(d2) > abs(dw)
  let dw = d2
end
if abs(d3) > abs(dw)
  let dw = d3
end
echo "iout0_nA = $&iout0"
echo "iout1_nA = $&iout1"
echo "iout2_nA = $&iout2"
echo "iout3_nA = $&iout3"
echo "iout_dev_pct = $&dw"
echo "iblock_nA = $&iblk"
let vsg  = v(vdd) - v(vgp)
let vgn  = v(vgn)
let vcn  = v(vcn)
let vx0  = v(x1.x0)
echo "info: vsg(mirror) $&vsg V, vgn $&vgn V, vcn $&vcn V, x0 $&vx0 V"
* Rf at the operating point: the channel conductances of its seven units in series, the bypass
* (off) in parallel; read from the devices, since the units' gate capacitance to vdd is spread along
* Rf and an AC reading from the vgp pin would include it
let gby = @m.x1.xmby.msky130_fd_pr__nfet_01v8[gds]
let rsum = 1/@m.x1.xmr1.msky130_fd_pr__nfet_01v8[gds] + 1/@m.x1.xmr2.msky130_fd_pr__nfet_01v8[gds] + 1/@m.x1.xmr3.msky130_fd_pr__nfet_01v8[gds] + 1/@m.x1.xmr4.msky130_fd_pr__nfet_01v8[gds] + 1/@m.x1.xmr5.msky130_fd_pr__nfet_01v8[gds] + 1/@m.x1.xmr6.msky130_fd_pr__nfet_01v8[gds] + 1/@m.x1.xmr7.msky130_fd_pr__nfet_01v8[gds]
let rf = 1/(1/rsum + gby)/1e6
let voff = (v(x1.vgpf) - v(vgp))*1e6
let vfop = v(x1.vgpf)
set vgpf_op = "$&vfop"
echo "info: vgpf - vgp at DC $&voff uV (gate leakage through Rf)"
echo "rf_mohm = $&rf"
* --- AC: the 1 MHz attenuation (fast low) ---
ac dec 5 10 1e6
let hf   = v(x1.vgpf)/v(vgp)
let ratt = 1/mag(hf[length(hf)-1])
let io   = i(Vm0)
let iatt = mag(io[0])/mag(io[length(io)-1])
echo "ripple_att = $&ratt"
echo "iripple_att = $&iatt"
* --- transient: tau_f with fast low, then with fast high ---
* thresholds from the operating point: vgpf starts at its DC value (vgp plus the small leakage
* offset above) and ends 5 mV lower (slow step), then steps back 5 mV (fast step)
tran 5n 56u 0 20n
let th0 = $vgpf_op - 0.632*5m
meas tran t63_slow_s when v(x1.vgpf)=$&th0 fall=1 from=2u to=44u
let tauf = (t63_slow_s - 2u)*1e6
echo "tauf_us = $&tauf"
let th2 = $vgpf_op - 5m + 0.632*5m
meas tran t63_fast_s when v(x1.vgpf)=$&th2 rise=1 from=50u to=56u
let tauff = (t63_fast_s - 50u)*1e6
echo "tauf_fast_us = $&tauff"
* --- compliance of out0: sweep its series source so that the pin spans 0.4 V to vdd ---
dc Vm0 -1.2 1.2 0.01
meas dc icompl_lo_a find i(Vm0) when v(out0)=0.4
meas dc icompl_hi_a find i(Vm0) when v(out0)=v(vdd)
let icompl = (icompl_hi_a - icompl_lo_a)/icompl_lo_a*100
echo "icompl_pct = $&icompl"
.endc
.end
