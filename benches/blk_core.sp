* blk_core: ptat_core alone: VR against UT ln 8, and the core's branch current
*
* The amplifier is stood in for by a bench element (a transconductor from vgp into vd2, 10 uS,
* holding vd2 = vn as ptat_amp's regulated cascode does) and the clock by non-overlapping bench
* phases 0..vdd with 5 ns edges and 5 ns gaps: this bench measures the core, not its neighbours.
* From design values (.ic), 100 us settle-in, then 20 periods: vr's period average (VR), its ratio
* to UT ln 8 at the corner's temperature, and half the core's supply current.
Vdd vdd 0 {vdd}
Vp1  phi1  0 pulse(0 {vdd} 5n 5n 5n 485n 1u)
Vp1b phi1b 0 pulse({vdd} 0 5n 5n 5n 485n 1u)
Vp2  phi2  0 pulse(0 {vdd} 505n 5n 5n 485n 1u)
Vp2b phi2b 0 pulse({vdd} 0 505n 5n 5n 485n 1u)
* trim code 14 (01110, nominal), each pin from the core's supply or 0 through 1 kOhm
Rtd0 0 trim0 1k
Rtd1 vdd trim1 1k
Rtd2 vdd trim2 1k
Rtd3 vdd trim3 1k
Rtd4 0 trim4 1k
xcore vdd 0 phi1 phi1b phi2 phi2b vgp vn vd2 vr trim0 trim1 trim2 trim3 trim4 ptat_core
Gamp vgp vd2 vn vd2 10u
Cvgp vgp vdd 1p
* the corner's temperature, as a voltage (1 V per degree C)
Btemp tc 0 v = temper
Rtemp tc 0 1meg
.ic v(vr)=0.066 v(vn)=0.41 v(vd2)=0.41 v(vgp)={vdd-1.04}
.control
tran 2n 120u 0 20n
meas tran vr_avg avg v(vr) from=100u to=120u
meas tran idd avg i(Vdd) from=100u to=120u
meas tran vr_a avg v(vr) from=90u to=100u
meas tran tempc avg v(tc) from=100u to=120u
let ut = 1.380649e-23 * (tempc + 273.15) / 1.602176634e-19
let vr_mv = vr_avg * 1000
let ut_ln8_mv = ut * ln(8) * 1000
let vr_ratio = vr_avg / (ut * ln(8))
let ibranch_nA = -idd * 1e9 / 2
let vr_drift_pct = 100 * (vr_avg - vr_a) / vr_avg
print vr_mv ut_ln8_mv vr_ratio ibranch_nA vr_drift_pct
.endc
.end
