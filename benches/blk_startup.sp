* blk_startup: ptat_startup in place, metered: the charge that it puts on each slow node, the nodes'
* levels at its release, its kick against Iref, and its supply current once started
*
* Power-up as the settle bench (supply 0 to {vdd} in 10 us, clock running, benches/inc/harness.spice),
* on a copy of the top cell ptat_bias (cells/ptat_bias.spice) that meters every start-up port with a
* 0 V source and gives the start-up its own metered supply. The copy must wire the blocks as the top
* cell does; only the meters differ.
* - t_release_us: kick (the start state, buffered) falls after the power-up; t_kick_end_us: kq falls.
* - q_<node>_pC: the charge that the start-up moved into vn, vgp, vgn, vcn and vr from 0 to the
*   release (negative: taken out), and v_<node>_rel: the node's level at the release, beside
*   v_<node>_end, its mean over the last 10 us of the run; vgp_over_mv = v_vgp_end - v_vgp_rel: how
*   far the release comparator let vgp pass its final level (positive: M4 above its final current).
* - kick_nA: the mean current into vn while the kick runs (from kick's rise through half the supply
*   until the kick-stop comparator kq falls through it); kick_over_iref: that over out0's
*   final one-period average (iref_nA, mean over the last 10 us).
* - istart_nA: the start-up's supply current, mean over the last 20 us (after start).
.subckt ptat_bias vdd vss clk trim0 trim1 trim2 trim3 trim4 out0 out1 out2 out3
xclk  vdd vss clk phi1 phi1b phi2 phi2b              ptat_clkgen
xcore vdd vss phi1 phi1b phi2 phi2b vgp vn vd2 vr trim0 trim1 trim2 trim3 trim4 ptat_core
xamp  vdd vss vd2 vn vgp vbn fast                    ptat_amp
xst   vdds vss sn sr sgp sgn scn vbn phi1b phi2 phi2b kick fast ptat_startup
xout  vdd vss vgp fast vgn vcn out0 out1 out2 out3   ptat_output
Vmsup vdd vdds 0
Vmvn  sn  vn  0
Vmvr  sr  vr  0
Vmvgp sgp vgp 0
Vmvgn sgn vgn 0
Vmvcn scn vcn 0
.ends ptat_bias
.include inc/harness.spice
Vsup vsrc 0 pwl(0 0 10u {vdd})
Vck ck01 0 pulse(0 1 0 5n 5n 495n 1u)
.control
set num_threads=1
save time v(vsrc) i(vm0) v(xdut.kick) v(xdut.xst.kq) v(xdut.vn) v(xdut.vgp) v(xdut.vgn) v(xdut.vcn) v(xdut.vr) i(v.xdut.vmsup) i(v.xdut.vmvn) i(v.xdut.vmvr) i(v.xdut.vmvgp) i(v.xdut.vmvgn) i(v.xdut.vmvcn)
tran 2n 120u 0 20n
meas tran vfin find v(vsrc) at=100u
let half = vfin / 2
set half = $&half
meas tran t_rel when v(xdut.kick)=$half fall=1
meas tran t_set when v(xdut.kick)=$half rise=1
let ts = t_set
set ts = $&ts
meas tran t_kq when v(xdut.xst.kq)=$half fall=1 td=$ts
let t_release_us = t_rel * 1e6
let t_kick_end_us = t_kq * 1e6
print t_release_us t_kick_end_us
let tr = t_rel
set tr = $&tr
let tk = t_kq
set tk = $&tk
meas tran qn integ i(v.xdut.vmvn) from=0 to=$tr
meas tran qr integ i(v.xdut.vmvr) from=0 to=$tr
meas tran qg integ i(v.xdut.vmvgp) from=0 to=$tr
meas tran qgn integ i(v.xdut.vmvgn) from=0 to=$tr
meas tran qcn integ i(v.xdut.vmvcn) from=0 to=$tr
let q_vn_pC = qn * 1e12
let q_vr_pC = qr * 1e12
let q_vgp_pC = qg * 1e12
let q_vgn_pC = qgn * 1e12
let q_vcn_pC = qcn * 1e12
print q_vn_pC q_vgp_pC q_vgn_pC q_vcn_pC q_vr_pC
meas tran v_vn_rel find v(xdut.vn) at=$tr
meas tran v_vgp_rel find v(xdut.vgp) at=$tr
meas tran v_vgn_rel find v(xdut.vgn) at=$tr
meas tran v_vcn_rel find v(xdut.vcn) at=$tr
meas tran v_vr_rel find v(xdut.vr) at=$tr
meas tran v_vn_end avg v(xdut.vn) from=110u to=120u
meas tran v_vgp_end avg v(xdut.vgp) from=110u to=120u
meas tran v_vgn_end avg v(xdut.vgn) from=110u to=120u
meas tran v_vcn_end avg v(xdut.vcn) from=110u to=120u
meas tran v_vr_end avg v(xdut.vr) from=110u to=120u
meas tran kick_avg avg i(v.xdut.vmvn) from=$ts to=$tk
meas tran iref avg i(vm0) from=110u to=120u
meas tran ist avg i(v.xdut.vmsup) from=100u to=120u
let kick_nA = kick_avg * 1e9
let iref_nA = iref * 1e9
let kick_over_iref = kick_avg / iref
let istart_nA = ist * 1e9
print kick_nA iref_nA kick_over_iref istart_nA
let vgp_over_mv = (v_vgp_end - v_vgp_rel) * 1000
print vgp_over_mv
.endc
.end
