* power_cycle: power-up after a power-down of the running circuit, the clock running throughout
*
* The supply ramps 0 to {vdd} in 10 us from the operating point at 0 V (as settle) and the circuit
* runs to 200 us; the supply then falls to 0 V in 1 us, stays at 0 V for off_us microseconds and
* ramps 0 to {vdd} in 10 us again; the run ends 300 us after that ramp's start. The clock driver
* follows the supply (benches/inc/harness.spice), so its swing falls and returns with it; with
* off_us a whole number the second ramp starts on a rising clock edge, as settle's does. A
* power-down leaves charge on the core's slow nodes (vn up, vgp and vr below 0 V) that a power-up
* from 0 V never sees. benches/post.py power_cycle finds the fall and the ramp from the supply
* (v(vsrc)), holds the circuit steady before the fall (kick and fast low, vr and out0 steady,
* printed as pre_*), and measures from the second ramp's start, as settle does from its ramp's:
* out0's one-period average within 2 % of final (settle_us), its peaks, and the end state, which
* must be steady and within 2 % of the value before the fall (the same die).
.include ../cells/ptat_bias.spice
.include inc/harness.spice
.param off_us = 65
.param t_down = 200u
.param t_off = {off_us}
.param t_up = {t_down + 1u + t_off * 1u}
Vsup vsrc 0 pwl(0 0 10u {vdd} {t_down} {vdd} {t_down + 1u} 0 {t_up} 0 {t_up + 10u} {vdd})
Vck ck01 0 pulse(0 1 0 5n 5n 495n 1u)
.tran 2n {t_up + 300u} 0 20n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save time v(vsrc) i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast)
run
wrdata power_cycle.dat v(vsrc) i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast)
.endc
.end
