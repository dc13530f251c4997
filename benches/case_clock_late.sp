* case_clock_late: power-up (supply 0 to {vdd} in 10 us) with the clock starting 50 us after the
* ramp's end (first edge at 60 us); not a locked row, a recorded case (make cases)
*
* Without switching vr has no discharge path: the loop cannot regulate, and the kick is limited, so
* the outputs should stay at or below target until the clock comes; from then on they settle as at
* power-up. benches/post.py late prints out0's highest one-period average before the clock, the
* settling time from the clock's first edge, and the final state checks of the power-up benches.
.include ../cells/ptat_bias.spice
.include inc/harness.spice
.include inc/reference.spice
Vsup vsrc 0 pwl(0 0 10u {vdd})
Vck ck01 0 pulse(0 1 60u 5n 5n 495n 1u)
Vckr ck01r 0 pulse(0 1 0 5n 5n 495n 1u)
.control
set wr_singlescale
set wr_vecnames
save time i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast) i(vm0r) i(vm1r) i(vm2r) i(vm3r) v(xref.vr) v(xref.kick) v(xref.fast)
tran 2n 460u 0 20n
wrdata late.dat i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast) i(vm0r) i(vm1r) i(vm2r) i(vm3r) v(xref.vr) v(xref.kick) v(xref.fast)
.endc
.end
