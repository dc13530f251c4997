* ptat_bias: clocked PTAT bias-current reference, top level. It only wires the five blocks.
*
*   clk -> ptat_clkgen -> phi1 phi1b phi2 phi2b -> ptat_core (C1 switched at fclk)
*   ptat_amp equalises vd2 and vn and drives vgp; ptat_startup, on clocked charge alone, forces the
*   loop to a level near its own and brings its slow nodes up, then lets go (fast: Rf bypassed);
*   ptat_output filters vgp (Rf, Cf) and sinks four 20 nA outputs.
*
* Ports: vdd vss clk trim0 trim1 trim2 trim3 trim4 out0 out1 out2 out3. trim4..trim0 is the static
* code of C1 (each 0 or vdd, trim0 the LSB; 14 is nominal). NMOS bulks at vss (the substrate), PMOS
* bulks at vdd.
.subckt ptat_bias vdd vss clk trim0 trim1 trim2 trim3 trim4 out0 out1 out2 out3
xclk  vdd vss clk phi1 phi1b phi2 phi2b              ptat_clkgen
xcore vdd vss phi1 phi1b phi2 phi2b vgp vn vd2 vr trim0 trim1 trim2 trim3 trim4 ptat_core
xamp  vdd vss vd2 vn vgp vbn fast                    ptat_amp
xst   vdd vss vn vr vgp vgn vcn vbn phi1b phi2 phi2b kick fast ptat_startup
xout  vdd vss vgp fast vgn vcn out0 out1 out2 out3   ptat_output
.ends ptat_bias
