* startup: slow power-up with the clock running: supply 0 to {vdd} in 1 ms
*
* Time from the ramp's end (1 ms) until the one-period average of out0 stays within 2 % of its final
* value (mean over the last 20 us of 1.3 ms). A reference copy on a fixed supply, started from
* design values, runs alongside (benches/inc/reference.spice): benches/post.py startup fails the run
* unless the powered-up circuit ends with kick and fast low, vr and Iref steady, and Iref within
* 2 % of the reference. The deck runs at ngspice's reltol of 1e-3 (the configuration's 1e-4 would
* take over 30 minutes for 1.3 ms of two circuits): period averages agree with 1e-4 runs to 0.01 %
* (main at tt), the ripple's shape does not, so the ripple is judged by settle and main, not here.
.include ../cells/ptat_bias.spice
.include inc/harness.spice
.include inc/reference.spice
Vsup vsrc 0 pwl(0 0 1m {vdd})
.options reltol=1e-3
Vck ck01 0 pulse(0 1 0 5n 5n 495n 1u)
Vckr ck01r 0 pulse(0 1 0 5n 5n 495n 1u)
.control
set wr_singlescale
set wr_vecnames
save time i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast) i(vm0r) i(vm1r) i(vm2r) i(vm3r) v(xref.vr) v(xref.kick) v(xref.fast)
tran 2n 1.3m 0 50n
wrdata startup.dat i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast) i(vm0r) i(vm1r) i(vm2r) i(vm3r) v(xref.vr) v(xref.kick) v(xref.fast)
.endc
.end
