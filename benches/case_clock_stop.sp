* case_clock_stop: steady state, the clock stopped for 1 ms at stop_level (the sleep state), then wake
*
* The whole circuit as in main (benches/inc/harness.spice), from design values (.ic, no uic), with
* the clock running to 150 us; then the clock is held at stop_level (0: low from 150 us; 1: high
* from 150.25 us, mid high phase, so neither hold cuts a phase short) for 1 ms, and runs again for
* 200 us (wake). stop_level is a parameter for the configuration's `at`. benches/post.py stop
* finds the stop from the clock's own edges (v(ck01)) and prints out0's highest and lowest
* one-period average while stopped against the value before, the highest kick and fast while
* stopped, iq running and asleep, and the power-up figures from the clock's return; it fails
* unless the run ends in the state it started from (kick and fast low, vr and out0 steady, Iref
* within 2 % of its value before the stop). The deck runs at reltol 1e-3 (the configuration's is
* 1e-4), as trim_step.sp does, with a step ceiling of 50 ns (20 ns elsewhere): it judges period
* averages only, and the ripple is judged by main. At tt against reltol 1e-4 (signoff sim, clock
* stopped high): Iref before +0.09 %, iq running -1.4 %, iq asleep, the lowest average while
* stopped and the wake within 0.1 %, in 70 s instead of 146 s.
.options reltol=1e-3
.include ../cells/ptat_bias.spice
.include inc/harness.spice
.include inc/ic.spice
.param stop_level = 0
.param stop_at = {150u + 0.25u * stop_level}
.param stop_end = {stop_at + 1m}
Vsup vsrc 0 {vdd}
* the clock before the stop (151 periods, the last from 150 us) and from 1150 us; neither has
* edges, so sets no breakpoints, inside the stop
Vp1 p1 0 pulse(0 1 0 5n 5n 495n 1u 151)
Vp2 p2 0 pulse(0 1 1150u 5n 5n 495n 1u)
* the clock's level is the held one at both ends of the stop, so the hold adds no edge of its own
Bck ck01 0 v = time < {stop_at} ? v(p1) : (time < {stop_end} ? {stop_level} : v(p2))
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save time i(vm0) i(vsup) v(xdut.vr) v(xdut.kick) v(xdut.fast) v(ck01)
tran 2n 1350u 0 50n
wrdata stop.dat i(vm0) i(vsup) v(xdut.vr) v(xdut.kick) v(xdut.fast) v(ck01)
.endc
.end
