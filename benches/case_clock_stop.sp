* case_clock_stop: steady state, then the clock stops (held low) for 100 us from 150 us; not a
* locked row, a recorded case (make cases)
*
* While the clock is stopped vr charges up and the current collapses; when it returns at 250 us the
* circuit should settle as at power-up. benches/post.py stop prints out0's highest one-period average
* during the stop against the steady value before it, the settling time from the clock's return,
* and the final state checks of the power-up benches.
.include ../cells/ptat_bias.spice
.include inc/harness.spice
.include inc/reference.spice
.include inc/ic.spice
Vsup vsrc 0 {vdd}
Vp p 0 pulse(0 1 0 5n 5n 495n 1u)
Bck ck01 0 v = (time < 150u || time > 250u) ? v(p) : 0
Vckr ck01r 0 pulse(0 1 0 5n 5n 495n 1u)
.control
set wr_singlescale
set wr_vecnames
save time i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast) i(vm0r) i(vm1r) i(vm2r) i(vm3r) v(xref.vr) v(xref.kick) v(xref.fast)
tran 2n 550u 0 20n
wrdata stop.dat i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast) i(vm0r) i(vm1r) i(vm2r) i(vm3r) v(xref.vr) v(xref.kick) v(xref.fast)
.endc
.end
