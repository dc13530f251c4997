* ptat: Iref at 0, 27, 50 and 70 C at the corner's process and supply, each as main
*
* Four transients from design values (.ic), 150 us settle-in each, Iref over the last 20 periods
* (benches/post.py ptat checks each steady state): ptat_dev_pct is the largest deviation of Iref/T
* from its 27 C value.
.include ../cells/ptat_bias.spice
.include inc/harness.spice
.include inc/ic.spice
Vsup vsrc 0 {vdd}
Vck ck01 0 pulse(0 1 0 5n 5n 495n 1u)
.control
set wr_singlescale
set wr_vecnames
save time i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast)
foreach temp_c 0 27 50 70
  set temp = $temp_c
  tran 2n 170u 0 20n
  wrdata ptat_{$temp_c}.dat i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.kick) v(xdut.fast)
end
.endc
.end
