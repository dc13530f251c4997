* Design values of the slow nodes for a deck's steady run after its power-up run, in one session
* (not a cell): the values of benches/inc/ic.spice, held through 1 kS at the operating point of
* a transient and released from its first step on, as .ic without uic holds and releases them.
* The including deck defines at_steady: 0 makes each current 0 (the power-up run, which then has
* no initial condition at all), 1 holds. A deck cannot hold .ic for one run only: .ic stays for
* every run after `reset`, and ngspice 45 with .if keeps the kit's unused models, whose
* parameters the kit's typical res/cap corners leave undefined.
Bic_vr   xdut.vr        0 i = {at_steady} * (time > 0 ? 0 : 1e3) * (v(xdut.vr) - 0.064)
Bic_vn   xdut.vn        0 i = {at_steady} * (time > 0 ? 0 : 1e3) * (v(xdut.vn) - 0.41)
Bic_vd2  xdut.vd2       0 i = {at_steady} * (time > 0 ? 0 : 1e3) * (v(xdut.vd2) - 0.41)
Bic_vcg  xdut.xamp.vcg  0 i = {at_steady} * (time > 0 ? 0 : 1e3) * (v(xdut.xamp.vcg) - 0.92)
Bic_vgp  xdut.vgp       0 i = {at_steady} * (time > 0 ? 0 : 1e3) * (v(xdut.vgp) - ({vdd} - 1.04))
Bic_vgpf xdut.xout.vgpf 0 i = {at_steady} * (time > 0 ? 0 : 1e3) * (v(xdut.xout.vgpf) - ({vdd} - 1.04))
