* model block: ptat_amp alone at the core's operating point
*
* The amplifier alone (its own netlist from $SIGNOFF_NETLIST), fast low. Bench sources stand for
* the core: inn and vbn at the core's vn (Vinn), out held at the core's vgp (Vout), and at inp
* either a sink of M2's current (Isk), which Mo must carry from out, or a source holding it at the
* operating point (Vinp, for the small-signal runs). With the sink, the amplifier's local loop
* sets inp: Voff = v(inp) - v(inn), and a run at 10 Hz gives the OTA's DC gain
* v(vcg) / v(inn - inp). With inp held, an AC volt on one pin at a time gives a column of the
* amplifier's admittance matrix at inp, inn (with vbn) and out.
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 {vdd}
Vfast fast 0 0
Vinn inn 0 dc 0.41 ac 0
Vout out 0 dc 0.76 ac 0
@INP@
xamp vdd 0 inp inn out inn fast ptat_amp
.nodeset v(inp)=@VN0@
* Tolerances tightened over the header's (reltol 1e-4 lets vgp rest anywhere within 80 uV of
* its solution, 0.2 % of out0 through the mirror's exponential; the passes moved by that much)
.control
set num_threads=1
option reltol=1e-6 abstol=1e-15 vntol=1e-9
set wr_singlescale
set wr_vecnames
@ANALYSES@
.endc
.end
