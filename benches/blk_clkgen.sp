ptat_clkgen block bench: gap, duty and supply current of the two-phase generator
*
* Run by signoff at each corner; it supplies models, .temp, .param vdd and the cell.
* Prints, from one period after 10 us (edges at vdd/2):
*   gap1_ns  phi1 falling to phi2 rising      gap2_ns  phi2 falling to phi1 rising
*   gap1b_ns phi1b rising to phi2b falling    gap2b_ns phi2b rising to phi1b falling
*   gap1x_ns, gap2x_ns  last turn-off edge of one switch (its phase falling or complement rising)
*            to the first turn-on edge of the other: the pair that decides S1/S2 overlap
*   gap_ns   the smallest of the six
*   duty1, duty2  high time of phi1 and phi2 over the 1 us period
*   iavg_nA  the cell's mean supply current over the 10 whole periods from 2 to 12 us (ngspice
*            prints the name in lower case); the clock driver Vclk is not in it
* supply: bench source through 10 Ohm; only the cell draws from it
Vdd vsrc 0 {vdd}
Rs vsrc vdd 10
* clock: 1 MHz, 0 to vdd, 5 ns edges, through 1 kOhm; its driver is metered apart (Vclk)
Vclk clkd 0 pulse(0 {vdd} 100n 5n 5n 495n 1u)
Rclk clkd clk 1k
Xdut vdd 0 clk phi1 phi1b phi2 phi2b ptat_clkgen
* loads of the core: S1 and S2 transmission gates (nfet 0.84/0.15 on phi, pfet 0.42/0.15 on
* phib), channels at a bench node held at the vr level, plus 2 fF of wire on each phase
Vsw sw 0 54m
XL1n sw phi1 sw 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL1p sw phi1b sw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2n sw phi2 sw 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL2p sw phi2b sw vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cl1 phi1 0 2f
Cl1b phi1b 0 2f
Cl2 phi2 0 2f
Cl2b phi2b 0 2f
.save v(clk) v(phi1) v(phi1b) v(phi2) v(phi2b) i(Vdd)
.tran 0.2n 12u 0 0.5n
* edge times at vdd/2 after 10 us (clk rises at 10.1025 us and falls at 10.6025 us)
.meas tran t1f  when v(phi1)={vdd/2}  fall=1 td=10u
.meas tran t1bR when v(phi1b)={vdd/2} rise=1 td=10u
.meas tran t2r  when v(phi2)={vdd/2}  rise=1 td=10u
.meas tran t2bF when v(phi2b)={vdd/2} fall=1 td=10u
.meas tran t2f  when v(phi2)={vdd/2}  fall=1 td=10u
.meas tran t2bR when v(phi2b)={vdd/2} rise=1 td=10u
.meas tran t1r  when v(phi1)={vdd/2}  rise=1 td=10u
.meas tran t1bF when v(phi1b)={vdd/2} fall=1 td=10u
.meas tran t2f2 when v(phi2)={vdd/2}  fall=2 td=10u
.meas tran ivdd avg i(Vdd) from=2u to=12u
.meas tran gap1_ns  param='(t2r-t1f)*1e9'
.meas tran gap2_ns  param='(t1r-t2f)*1e9'
.meas tran gap1b_ns param='(t2bF-t1bR)*1e9'
.meas tran gap2b_ns param='(t1bF-t2bR)*1e9'
.meas tran gap1x_ns param='(min(t2r,t2bF)-max(t1f,t1bR))*1e9'
.meas tran gap2x_ns param='(min(t1r,t1bF)-max(t2f,t2bR))*1e9'
.meas tran gap_ns param='min(min(min(gap1_ns,gap2_ns),min(gap1b_ns,gap2b_ns)),min(gap1x_ns,gap2x_ns))'
.meas tran duty1 param='(t1f-t1r)/1u'
.meas tran duty2 param='(t2f2-t2r)/1u'
.meas tran iavg_nA param='-ivdd*1e9'
.end
