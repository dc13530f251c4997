* blk_startup: ptat_startup alone: kick current, where the kick and fast release, residual kick,
* quiescent current
*
* Bench stand-ins: vn, vr and vgp from sources; a reference pfet W=2 L=20 (as the core's M3) on
* vgp tells the core current that a vgp stands for. DC sweeps only (the cell has no timing).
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
Vdd vdd 0 {vdd}
Vst vdd vdds 0
Vvn vn 0 0.3
Vvr vr 0 0
Vgp vgp 0 {vdd}
xst vdds 0 vn vr vgp phi1b phi2b kick fast ptat_startup
Vp1b phi1b 0 0
Vp2b phi2b 0 0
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
.endc
.end
