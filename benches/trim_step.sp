* trim_step: the trim code stepped while the circuit runs, then a steady run at the new code
*
* The whole circuit as in main (benches/inc/harness.spice), from design values (.ic, no uic), at
* code code_from; at 150 us every trim pin ramps in 5 ns to its level in code_to, and the run goes
* on to 320 us (trim_step.dat). Then, in the same session (so on the same die under mismatch),
* at_dest = 1 puts the start code at code_to, and the whole circuit runs again from design values
* for 170 us, as main does (trim_step_dest.dat). trim_case (set by the configuration's `at`) picks
* the step: 1 is 15 to 16 (one LSB, every bit switching), 2 is 0 to 31 (full scale up), 3 is 31
* to 0 (full scale down). benches/post.py trim_step checks that both runs are steady where it
* measures, and prints the end of the stepped run against the steady run, the step's size, its
* settling to 2 % and to a tenth of the step, and the highest kick and fast after the step. The
* deck runs at reltol 1e-3 (the configuration's is 1e-4), as mc.sp does: it judges period
* averages only, and the ripple is judged by main.
.options reltol=1e-3
.include ../cells/ptat_bias.spice
.include inc/harness.spice
.include inc/ic.spice
.param code_from = {trim_case == 1 ? 15 : (trim_case == 2 ? 0 : 31)}
.param code_to = {trim_case == 1 ? 16 : (trim_case == 2 ? 31 : 0)}
.param at_dest = 0
.param trim_code = {at_dest == 1 ? code_to : code_from}
.param trim_code_to = {code_to}
.param trim_step_at = 150u
Vsup vsrc 0 {vdd}
Vck ck01 0 pulse(0 1 0 5n 5n 495n 1u)
.control
set wr_singlescale
set wr_vecnames
save time i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast)
tran 2n 320u 0 20n
wrdata trim_step.dat i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast)
alterparam at_dest = 1
reset
tran 2n 170u 0 20n
wrdata trim_step_dest.dat i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast)
.endc
.end
