* case_clock_stop: steady state, then the clock stops (held low) for 3 ms from 150 us; not a locked
* row, a recorded case (make cases)
*
* A stopped clock is the IP's sleep state: vr charges, the current collapses, and the clock-present
* flag holds the kick off. When the clock returns at 3150 us the circuit should settle as at
* power-up. benches/post.py stop prints out0's highest and lowest one-period average during the
* stop against the target and against the steady value before it, the highest kick and the lowest
* clock-present flag while stopped, the settling time from the clock's return, and fails unless
* the run ends in the state it started from (kick and fast low, vr and out0 steady, Iref within 2 %
* of its value before the stop). The step ceiling is 50 ns (20 ns elsewhere): most of the run has
* no clock edge, and the ripple is judged only against its 5 % limit.
.include ../cells/ptat_bias.spice
.include inc/harness.spice
.include inc/ic.spice
Vsup vsrc 0 {vdd}
Vp p 0 pulse(0 1 0 5n 5n 495n 1u)
Bck ck01 0 v = (time < 150u || time > 3150u) ? v(p) : 0
.control
set wr_singlescale
set wr_vecnames
save time i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast) v(xdut.xst.cp)
tran 2n 3550u 0 50n
wrdata stop.dat i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast) v(xdut.xst.cp)
.endc
.end
