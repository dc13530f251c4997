* main: the whole circuit in steady state at the corner: Iref, the four outputs, ripple, iq
*
* Supply {vdd} through 10 Ohm, 1 MHz clock (5 ns edges, 1 kOhm), outputs into diode-connected
* pfet loads (benches/inc/harness.spice). Starts from design values (.ic, no uic), settles in for
* 150 us, then measures over the last 20 whole periods (to 170 us): benches/post.py main checks that
* kick and fast are low and vr's period average is steady before it prints anything.
.include ../cells/ptat_bias.spice
.include inc/harness.spice
.include inc/ic.spice
Vsup vsrc 0 {vdd}
Vck ck01 0 pulse(0 1 0 5n 5n 495n 1u)
.control
set wr_singlescale
set wr_vecnames
save time i(vm0) i(vm1) i(vm2) i(vm3) i(vsup) v(xdut.vr) v(xdut.kick) v(xdut.fast)
tran 2n 170u 0 20n
wrdata main.dat i(vm0) i(vm1) i(vm2) i(vm3) i(vsup) v(xdut.vr) v(xdut.kick) v(xdut.fast)
.endc
.end
