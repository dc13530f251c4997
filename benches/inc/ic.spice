* Design values of the slow nodes, as initial conditions without uic (an operating point is
* solved with them held, then released): with S1 or S2 open at DC vr has no resistive path, so a
* plain operating point would land in the zero-current or the kick state. The values follow the
* supply (vgp and vgpf sit one mirror VSG, ~1.04 V, under vdd); vn, vd2, vcg (the amplifier's
* output, held so that the operating point does not rail it) and vr are tt, 27 C
* values, which the settle-in corrects at other corners.
.ic v(xdut.vr)=0.064 v(xdut.vn)=0.41 v(xdut.vd2)=0.41 v(xdut.xamp.vcg)=0.92 v(xdut.vgp)={vdd-1.04} v(xdut.xout.vgpf)={vdd-1.04}
