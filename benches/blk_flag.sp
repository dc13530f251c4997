* blk_flag: ptat_startup alone, in time: the clock-present flag, and the VR sensor's trip point
*
* Bench stand-ins as in blk_startup: vn, vr and vgp from sources; vgp_op and vn_op are the levels at
* which a reference pfet as M3 and a reference nfet as M1 carry 20 nA. The phases' complements come
* from bench sources with 5 ns edges and 5 ns gaps; the clock runs from 1 us and is held low (phi1b
* high, phi2b low) from 30 us. Before 1 us both complements are low, which charges cp at once.
* - cp_run_min_v: cp's lowest level over the last running periods (vn at vn_op: the leak is I1/4);
*   cp_off_us: time from the stop until cp falls through vdd/2 (the NAND's threshold) with vn held
*   (in the circuit vn collapses with the current, and the leak with it); kick_off_v: kick after it.
* - The VR sensor's trip by a slow sweep of vr (0.1 mV/us) from 0 up to 120 mV and back, the kick
*   held off by the stopped clock: vr_up_mv where fast falls, vr_dn_mv where it rises again, with
*   vn at vn_op, and (_low) 60 mV lower, about a sixth of the current. The static trip point is
*   blk_startup's vr_release_mv; the gap between up and down is the sensor's lag.
Vdd vdd 0 {vdd}
Vvn vn 0 0.3
Vvr vr 0 dc 0 pwl(0 0.066 60u 0.066 61u 0 1261u 0.12 2461u 0)
Vgp vgp 0 {vdd}
xst vdd 0 vn vr vgp phi1b phi2b kick fast ptat_startup
Vq1b q1b 0 pulse({vdd} 0 5n 5n 5n 480n 1u)
Vq2b q2b 0 pulse({vdd} 0 505n 5n 5n 480n 1u)
* the mode (0 at DC and until 1 us, 1 while running, 2 once stopped) is a source, as a B-source
* would read time as the sweep's value in a dc analysis
Vmode mode 0 dc 0 pwl(0 0 1u 0 1.001u 1 30u 1 30.001u 2)
Bp1b phi1b 0 v = v(mode) < 0.5 ? 0 : (v(mode) < 1.5 ? v(q1b) : {vdd})
Bp2b phi2b 0 v = v(mode) < 0.5 ? 0 : (v(mode) < 1.5 ? v(q2b) : 0)
.include inc/startup_refs.spice
.control
op
let vsup = v(vdd)
let vhalf = v(vdd) / 2
set vsup = $&vsup
set vhalf = $&vhalf
dc Vgp $vsup 0.3 -2m
meas dc vgp_op when i(Vref)=20n
let vgpo = vgp_op
set vgpo = $&vgpo
dc Vvn 0.2 0.8 1m
meas dc vn_op when i(Vrn)=-20n
let vno = vn_op
let vnlo = vn_op - 0.06
set vno = $&vno
set vnlo = $&vnlo
alter vgp = $vgpo
alter vvn = $vno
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
