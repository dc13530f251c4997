* Bench harness of ptat_bias, included by the whole-circuit decks (not a cell).
*
* The including deck defines:
*   Vsup vsrc 0 ...   the IP's supply (a level or a waveform)
*   Vck  ck01 0 ...   the clock's shape, 0 to 1 V with 5 ns edges
* Here:
* - the supply reaches the IP through 10 Ohm; Vsup's current is the IP's own (iq);
* - the clock driver swings 0 to the supply (it follows vsrc, from which it draws nothing: its
*   current is metered apart, as the driver's own) and reaches clk through 1 kOhm;
* - each output sinks from a diode-connected pfet_01v8 (W=4 L=2, the filter's bias mirror) on a
*   supply of its own, metered by a 0 V source: i(vm0) is out0's current.
Rsup vsrc vdd 10
Bdrv clkd 0 v = v(vsrc) * v(ck01)
Rclk clkd clk 1k
xdut vdd 0 clk out0 out1 out2 out3 ptat_bias
Vl0 vl0 0 {vdd}
Vl1 vl1 0 {vdd}
Vl2 vl2 0 {vdd}
Vl3 vl3 0 {vdd}
XL0 ld0 ld0 vl0 vl0 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XL1 ld1 ld1 vl1 vl1 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XL2 ld2 ld2 vl2 vl2 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
XL3 ld3 ld3 vl3 vl3 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
Vm0 ld0 out0 0
Vm1 ld1 out1 0
Vm2 ld2 out2 0
Vm3 ld3 out3 0
