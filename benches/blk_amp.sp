* blk_amp: ptat_amp alone: regulation offset, DC gain, supply current
*
* Bench stand-ins for the core: vn from a diode nfet (W=8 L=4, as M1) fed 20 nA; the tail mirror
* gate vbn = vn; the regulated node vd2 sinks 20 nA (as M2 does); out feeds from a diode pfet pair, two
* W=2 L=20 (as M4). fast low. Figures: offset_mv = vd2 - vn with the loop closed (systematic, no
* mismatch); gain_db of the OTA from vn - vd2 to vcg, from a +/-1 mV step of vn with vd2 held by
* a source (Mo's source then fixed); iamp_nA = the cell's own supply current.
Vdd vdd 0 {vdd}
Vfast fast 0 0
I1 vdd vn 20n
XM1 vn vn 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
* closed loop: vd2 sinks 20 nA, out from a diode pfet
I2 vd2 0 20n
XM4  vgp vgp vddm vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XM4b vgp vgp vddm vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Vm4 vdd vddm 0
Vamp vdd vdda 0
xamp vdda 0 vd2 vn vgp vn fast ptat_amp
* open loop copy: vd2 held at vn's DC level by a source, out held by a pfet diode
Vdd2 vdd vddb 0
Vhold vd2o 0 {vhold}
.param vhold=0.41
XM4o  vgpo vgpo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
XM4ob vgpo vgpo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 nf=1 ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
Vnb vnb 0 0.41
xampo vddb 0 vd2o vnb vgpo vn fast ptat_amp
.control
op
let offset_mv = (v(vd2) - v(vn)) * 1000
let iamp_nA = i(Vamp) * 1e9
print offset_mv iamp_nA
let vn_v = v(vn)
let vn_p = v(vn) + 0.5e-3
set vnv = $&vn_v
set vnp = $&vn_p
* open loop: vd2o held at vn's level, vnb stepped by 0.5 mV
alter vhold = $vnv
alter vnb = $vnv
op
let vc0 = v(xampo.vcg)
set vc0v = $&vc0
alter vnb = $vnp
op
let gain_db = 20 * log10(abs(v(xampo.vcg) - $vc0v) / 0.5e-3)
print gain_db
.endc
.end
