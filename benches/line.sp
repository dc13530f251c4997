* line: one transient over the supply range at the corner's process and temperature
*
* Plateaus at 1.62 V (0..300 us), 1.80 V (305..450 us) and 1.98 V (455..600 us), 5 us ramps
* between; the supplies are fixed by the row, so they are written {1.62 + 0}. Starts from design
* values, which at 1.62 V the circuit leaves slowly (out0 still rose 1.76 % between the two 20 us
* means before 150 us at ff, 70 C in CI's run of commit 2f10cd9), hence the first plateau's 300 us.
* benches/post.py line checks each plateau's steady state at its end and takes Iref over its last
* 20 us: line_pct_per_V = |I(1.98) - I(1.62)| / I(1.80) / 0.36 V.
.include ../cells/ptat_bias.spice
.include inc/harness.spice
.include inc/ic.spice
Vsup vsrc 0 pwl(0 {1.62+0} 300u {1.62+0} 305u {1.80+0} 450u {1.80+0} 455u {1.98+0} 600u {1.98+0})
Vck ck01 0 pulse(0 1 0 5n 5n 495n 1u)
.control
set wr_singlescale
set wr_vecnames
save time i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast)
tran 2n 600u 0 20n
wrdata line.dat i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast)
.endc
.end
