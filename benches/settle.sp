* settle: power-up with the clock running: supply 0 to {vdd} in 10 us (the row sets 1.62 V)
*
* Time from the ramp's start until the one-period average of out0 stays within 2 % of its final
* value (mean over the last 20 us of 300 us), with its first rise and its peaks (settle.dat). The
* power-up run has no initial condition: it starts from the operating point at 0 V. Then, in the
* same session (so on the same die under mismatch), at_steady = 1 holds the supply at {vdd} and
* the design values at the operating point (benches/inc/ic_hold.spice), and the circuit runs again
* for 170 us as main does (settle_steady.dat). benches/post.py settle fails the run unless both
* end with kick and fast low and vr and Iref steady, the powered-up circuit's ripple is within 5 %
* and its Iref within 2 % of the steady run's.
.include ../cells/ptat_bias.spice
.include inc/harness.spice
.include inc/ic_hold.spice
.param at_steady = 0
* the ramp from 0 V, or (at_steady = 1) {vdd} throughout
Vsup vsrc 0 pwl(0 {at_steady*vdd} 10u {vdd})
Vck ck01 0 pulse(0 1 0 5n 5n 495n 1u)
.control
set wr_singlescale
set wr_vecnames
save time i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast)
tran 2n 300u 0 20n
wrdata settle.dat i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast)
alterparam at_steady = 1
reset
* reset drops the save list
save time i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast)
tran 2n 170u 0 20n
wrdata settle_steady.dat i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast)
.endc
.end
