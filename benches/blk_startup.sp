* blk_startup: ptat_startup alone: kick current, where the kick and fast release, residual kick,
* quiescent current
*
* Bench stand-ins: vn, vr and vgp from sources; a reference pfet pair (two W=2 L=20, as the core's M3)
* on vgp tells the core current that a vgp stands for. DC sweeps only (the cell has no timing).
* - kick_nA: current into vn at the zero-current state (vgp = vdd), vn held at 0.3 V.
* - irelease_nA: the core current (reference pfet) at which kick falls through vdd/2 as vgp is
*   swept down from vdd, vn held at 0.3 V (the detector compares a copy of vgp with a copy of vn
*   and a small default); irelease_pct: the same as a share of 20 nA.
* - vr_release_mv: vr at which fast falls through vdd/2 as vr rises, with vn and vgp at their
*   operating levels (kick off); compare with VR of blk_core at the same corner.
* - ikick_res_nA: current into vn at the operating point (vn_op, vgp_op, vr 66 mV); istart_nA: the
*   cell's supply current there.
* - The clock-present flag is held high by both phases' complements at 0 V (both pump switches
*   on), which stands for a running clock; benches/blk_flag.sp runs the clock itself.
* - Power-up of the start-up with the mirror that it drives (design review R25): a second
*   instance on its own supply, ramped 0 to {vdd} in 10 us, kicks a stand-in of the core's mirror:
*   M4 as two diode-connected units W=2 L=20 on vgp (metered), M3 as two units from vgp into an
*   nfet diode as M1 on vn (the kick's target), and vgp's other gate loads: M5's two units and Cf
*   (1 pF MIM to vdd, as through the bypass while fast is high). M2 and C1 are absent, so the
*   kick is the mirror's only source. t_kick_us: from the ramp's start until kick rises through
*   half the supply; t_share_us: until it falls again, when the mirror's copy in the detector
*   outweighs the copy of vn (the mirror carries its share of the kick current);
*   imirror_share_nA: the M4 pair's current then; imirror_peak_nA: its highest current before
*   then (the steered vgp pull-down stops near Ib/4).
Vdd vdd 0 {vdd}
Vst vdd vdds 0
Vvn vn 0 0.3
Vvr vr 0 0
Vgp vgp 0 {vdd}
xst vdds 0 vn vr vgp phi1b phi2b kick fast ptat_startup
Vp1b phi1b 0 0
Vp2b phi2b 0 0
* the power-up instance and its stand-in mirror
Vsu vsu 0 pwl(0 0 10u {vdd})
Vm4 vsu vs4 0
xsu vsu 0 vnu 0 vgpu 0 0 kicku fastu ptat_startup
XU4a vgpu vgpu vs4 vsu sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XU4b vgpu vgpu vs4 vsu sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XU3a vnu  vgpu vsu vsu sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XU3b vnu  vgpu vsu vsu sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XU1  vnu  vnu 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
XU5a vsu vgpu vsu vsu sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XU5b vsu vgpu vsu vsu sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XUcf vgpu vsu sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.include inc/startup_refs.spice
.control
op
let kick_nA = i(Vvn) * 1e9
print kick_nA
let vsup = v(vdd)
let vhalf = v(vdd) / 2
set vsup = $&vsup
set vhalf = $&vhalf
dc Vgp $vsup 0.3 -2m
meas dc vgp_rel when v(kick)=$vhalf fall=1
meas dc vgp_op when i(Vref)=20n
let vgpr = vgp_rel
let vgpo = vgp_op
set vgpr = $&vgpr
set vgpo = $&vgpo
alter vgp = $vgpr
op
let irelease_nA = i(Vref) * 1e9
let irelease_pct = irelease_nA / 20 * 100
print irelease_nA irelease_pct
* operating point: vgp where the reference pfet carries 20 nA, vn where the reference nfet does
dc Vvn 0.2 0.8 1m
meas dc vn_op when i(Vrn)=-20n
let vno = vn_op
set vno = $&vno
print vn_op
alter vgp = $vgpo
alter vvn = $vno
dc Vvr 0 0.1 0.2m
meas dc vr_rel when v(fast)=$vhalf fall=1
let vr_release_mv = vr_rel * 1000
print vr_release_mv
alter vvr = 0.066
op
let ikick_res_nA = i(Vvn) * 1e9
let istart_nA = i(Vst) * 1e9
print ikick_res_nA istart_nA
* power-up with the stand-in mirror
tran 10n 150u 0 50n
meas tran t_kick when v(kicku)=$vhalf rise=1
meas tran t_rel when v(kicku)=$vhalf fall=1
meas tran imir_rel find i(Vm4) when v(kicku)=$vhalf fall=1
meas tran imir_pk max i(Vm4) from=0 to=t_rel
let t_kick_us = t_kick * 1e6
let t_share_us = t_rel * 1e6
let imirror_share_nA = imir_rel * 1e9
let imirror_peak_nA = imir_pk * 1e9
print t_kick_us t_share_us imirror_share_nA imirror_peak_nA
.endc
.end
