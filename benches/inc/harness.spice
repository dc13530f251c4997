* Bench harness of ptat_bias, included by the whole-circuit decks (not a cell).
*
* The including deck defines:
*   Vsup vsrc 0 ...   the IP's supply (a level or a waveform)
*   Vck  ck01 0 ...   the clock's shape, 0 to 1 V with 5 ns edges
* and may set another trim code by a .param trim_code line after its include of this file (the last
* definition stands).
* Here:
* - the supply reaches the IP through 10 Ohm; Vsup's current is the IP's own (iq);
* - the clock driver swings 0 to the supply (it follows vsrc, from which it draws nothing: its
*   current is metered apart, as the driver's own) and reaches clk through 1 kOhm;
* - each output sinks from a diode-connected pfet_01v8 (W=4 L=2, the filter's bias mirror) on a
*   supply of its own, metered by a 0 V source: i(vm0) is out0's current.
* - the trim code trim_code (14, the nominal code, unless the deck sets another) drives each pin to
*   0 or the supply through 1 kOhm. A deck that steps the code while running sets trim_code_to and
*   trim_step_at: each pin then ramps to its new level in 5 ns from that time.
Rsup vsrc vdd 10
Bdrv clkd 0 v = v(vsrc) * v(ck01)
Rclk clkd clk 1k
.param trim_code = 14
.param trim_code_to = {trim_code}
.param trim_step_at = 1
.param tb0 = {trim_code - 2*floor(trim_code/2)}
.param tb1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param tb2 = {floor(trim_code/4) - 2*floor(trim_code/8)}
.param tb3 = {floor(trim_code/8) - 2*floor(trim_code/16)}
.param tb4 = {floor(trim_code/16) - 2*floor(trim_code/32)}
.param ts0 = {trim_code_to - 2*floor(trim_code_to/2)}
.param ts1 = {floor(trim_code_to/2) - 2*floor(trim_code_to/4)}
.param ts2 = {floor(trim_code_to/4) - 2*floor(trim_code_to/8)}
.param ts3 = {floor(trim_code_to/8) - 2*floor(trim_code_to/16)}
.param ts4 = {floor(trim_code_to/16) - 2*floor(trim_code_to/32)}
Btd0 td0 0 v = v(vsrc) * ({tb0} + ({ts0} - {tb0}) * min(max((time - {trim_step_at}) / 5n, 0), 1))
Btd1 td1 0 v = v(vsrc) * ({tb1} + ({ts1} - {tb1}) * min(max((time - {trim_step_at}) / 5n, 0), 1))
Btd2 td2 0 v = v(vsrc) * ({tb2} + ({ts2} - {tb2}) * min(max((time - {trim_step_at}) / 5n, 0), 1))
Btd3 td3 0 v = v(vsrc) * ({tb3} + ({ts3} - {tb3}) * min(max((time - {trim_step_at}) / 5n, 0), 1))
Btd4 td4 0 v = v(vsrc) * ({tb4} + ({ts4} - {tb4}) * min(max((time - {trim_step_at}) / 5n, 0), 1))
Rtd0 td0 trim0 1k
Rtd1 td1 trim1 1k
Rtd2 td2 trim2 1k
Rtd3 td3 trim3 1k
Rtd4 td4 trim4 1k
xdut vdd 0 clk trim0 trim1 trim2 trim3 trim4 out0 out1 out2 out3 ptat_bias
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
