* mc: one mismatch sample (the sign-off tool draws the seeds) at tt, 27 C
*
* As main, from design values (.ic), 100 us settle-in, then Iref over the last 10 whole periods;
* benches/post.py mc checks kick, fast and vr's steady state first. The deck runs at ngspice's
* reltol of 1e-3 (the configuration's is 1e-4): it judges only the period average, which agreed
* with 1e-4 runs of 160 us within 0.02 % on three samples (doc/design-notes.md, Benches).
.include ../cells/ptat_bias.spice
.include inc/harness.spice
.include inc/ic.spice
.options reltol=1e-3
Vsup vsrc 0 {vdd}
Vck ck01 0 pulse(0 1 0 5n 5n 495n 1u)
.control
set wr_singlescale
set wr_vecnames
save time i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast)
tran 2n 110u 0 20n
wrdata mc.dat i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast)
.endc
.end
