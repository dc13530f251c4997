* stab: loop stability: the clock steps from 1.00 MHz to 1.05 MHz at 150 us, at steady state
*
* Iref follows fclk, so the loop answers a 5 % step of its set-point. Starts from design values,
* settles in to 150 us (checked), runs to 350 us. overshoot_pct is the overshoot of the period-
* averaged vgp past its new level as a share of the step (about 45 degrees of phase margin for a
* two-pole loop at 20 %); the deck prints out0's overshoot beside it.
.include ../cells/ptat_bias.spice
.include inc/harness.spice
.include inc/ic.spice
Vsup vsrc 0 {vdd}
Vp1 p1 0 pulse(0 1 0 5n 5n 495n 1u)
Vp2 p2 0 pulse(0 1 150u 5n 5n 471.19n 952.381n)
Bck ck01 0 v = time < 150u ? v(p1) : v(p2)
.control
set wr_singlescale
set wr_vecnames
save time i(vm0) v(xdut.vgp) v(xdut.vr) v(xdut.kick) v(xdut.fast)
tran 2n 350u 0 20n
wrdata stab.dat i(vm0) v(xdut.vgp) v(xdut.vr) v(xdut.kick) v(xdut.fast)
.endc
.end
