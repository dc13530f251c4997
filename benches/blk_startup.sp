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
* - ikick_res_nA: current into vn at the operating point (vn_op, vgp_op, vr 66 mV); istart_nA: the cell's supply current there.
* - The clock-present flag (node cp): the DC sweeps above hold both phases' complements low (both
*   pump switches on), which stands for a running clock; a transient then runs the phases (bench
*   sources, 5 ns edges) from 1 us, and stops the clock low (phi1b high, phi2b low) at 30 us:
*   cp_run_min_v is cp's lowest level over the last running periods, cp_off_us the time from the
*   stop until cp falls through vdd/2 (the NAND's threshold) and kick_off_v the kick flag then.
* - The VR sensor's trip point by a slow sweep (0.1 mV/us) of vr up from 0 to 120 mV and back, with
*   vn at its operating level (vn_op: a reference nfet as M1 carries 20 nA) and 60 mV lower (about
*   a sixth of the current):
*   vr_up_mv where fast falls, vr_dn_mv where it rises again (kick held off by the stopped clock).
Vdd vdd 0 {vdd}
Vst vdd vdds 0
Vvn vn 0 0.3
Vvr vr 0 dc 0 pwl(0 0.066 60u 0.066 61u 0 1261u 0.12 2461u 0)
Vgp vgp 0 {vdd}
xst vdds 0 vn vr vgp phi1b phi2b kick fast ptat_startup
* phases: both complements low at DC and until 1 us; then running (5 ns gaps); from 30 us the
* clock is held low (phi1b high, phi2b low)
Vq1b q1b 0 pulse({vdd} 0 5n 5n 5n 480n 1u)
Vq2b q2b 0 pulse({vdd} 0 505n 5n 5n 480n 1u)
* the mode (0 at DC and until 1 us, 1 while running, 2 once stopped) is a source, as a B-source
* would read time as the sweep's value in a dc analysis
Vmode mode 0 dc 0 pwl(0 0 1u 0 1.001u 1 30u 1 30.001u 2)
Bp1b phi1b 0 v = v(mode) < 0.5 ? 0 : (v(mode) < 1.5 ? v(q1b) : {vdd})
Bp2b phi2b 0 v = v(mode) < 0.5 ? 0 : (v(mode) < 1.5 ? v(q2b) : 0)
XMref iref vgp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Vref iref 0 0.4
* and a reference nfet as the core's M1 (W=8 L=4) on vn: vn_op is the vn at which it carries 20 nA
XMrn irn vn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
Vrn irn 0 0.4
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
let vnlo = vn_op - 0.06
set vno = $&vno
set vnlo = $&vnlo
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
* clock-present flag (the leak is a copy of vn's current), then the sensor sweep at vn_op
tran 5n 2470u 0 0.5u
meas tran cp_run_min_v min v(xst.cp) from=25u to=30u
meas tran t_off when v(xst.cp)=$vhalf fall=1 td=30u
meas tran kick_off_v max v(kick) from=35u to=60u
meas tran vr_up find v(vr) when v(fast)=$vhalf fall=1 td=61u
meas tran vr_dn find v(vr) when v(fast)=$vhalf rise=1 td=1261u
let cp_off_us = (t_off - 30u) * 1e6
let vr_up_mv = vr_up * 1000
let vr_dn_mv = vr_dn * 1000
print cp_run_min_v cp_off_us kick_off_v vr_up_mv vr_dn_mv
* the same sweep with vn 60 mV lower
alter vvn = $vnlo
tran 5n 2470u 0 0.5u
meas tran vr_up_lo find v(vr) when v(fast)=$vhalf fall=1 td=61u
meas tran vr_dn_lo find v(vr) when v(fast)=$vhalf rise=1 td=1261u
let vr_up_low_mv = vr_up_lo * 1000
let vr_dn_low_mv = vr_dn_lo * 1000
print vr_up_low_mv vr_dn_low_mv
.endc
.end
