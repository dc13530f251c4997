* step: supply steps of 100 mV, up at 150 us and down at 300 us, 100 ns edges, inside 1.62..1.98 V
*
* The supply sits at v1 = min(vdd, 1.88 V), steps to v1 + 0.1 V and back. Starts from design values
* (.ic), settles in to 150 us (benches/post.py step checks the steady state there), and runs to
* 450 us. overshoot_pct is the largest excursion of out0's one-period average from its settled
* value (last 20 us before the next event), the worse of the two steps; the deck also prints the
* highest kick and fast seen after the first step.
.param v1={min(vdd, 1.88)}
.include ../cells/ptat_bias.spice
.include inc/harness.spice
.include inc/ic.spice
Vsup vsrc 0 pwl(0 {v1} 150u {v1} 150.1u {v1+0.1} 300u {v1+0.1} 300.1u {v1})
Vck ck01 0 pulse(0 1 0 5n 5n 495n 1u)
.control
set wr_singlescale
set wr_vecnames
save time i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast)
tran 2n 450u 0 20n
wrdata step.dat i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast)
.endc
.end
