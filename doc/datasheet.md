# ptat_bias datasheet

Clocked PTAT bias-current reference, SKY130 (sky130A), four 20 nA sinks. Every figure below is
from a transistor-level schematic simulation (junction areas and estimated wire loads; no block
is drawn yet) and names the run that made it. Locked rows at every corner: README, Results (the
sign-off run of CI). No figure here comes from a model or an extracted layout.

## Pins

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground, the substrate (all NMOS bulks) |
| clk | input | 1 MHz, 0 to vdd; the benches drive it through 1 kOhm with 5 ns edges |
| out0..out3 | output | current sinks, 20 nA x T/300.15 K nominal, from 0.4 V to vdd at the pin |

## Operation

Iref = VR fclk C1 (plus switch charge injection), VR = (n/m) UT ln 8, n/m about 1.18 in this kit
(blk_core, tt: VR = 63.5 mV against UT ln 8 = 53.8 mV). Iref is PTAT and linear in fclk and in C1:

- **Clock frequency off nominal:** Iref scales with fclk, so a clock 5 % fast gives outputs 5 %
  higher. The stab bench steps the clock from 1.00 to 1.05 MHz; the loop follows with 0.02 to
  0.06 % overshoot (of the step) at the three corners (CI run).
- **C1 spread:** the cap_mim_m3_1 corners move C1, and so Iref, by about +/-15 % (main:
  +15.4 % at ss_cold with cap high, -14.0 % at ff_hot with cap low, against 20 nA x T/300.15 K;
  crossings with the cap corner swapped: -13.5 % and +14.6 %, doc/crossings.md). A binary trim of
  C1's units is later work.
- **Clock late or stopped:** with no switching, vr has no discharge path, the loop loses
  regulation, and the current collapses. When the clock starts, or returns, the circuit settles
  as it does at power-up. With the clock stopped for 100 us the outputs fall to 2.5 to 2.9 nA and
  are back within 2 % 139 to 157 us after it returns. Before a clock that starts late, the kick
  phase lifts the outputs above target: out0 peaks at 95 nA (tt) and 160 nA (ff_hot) (make cases,
  doc/cases.md).
- **Start-up:** a kick of a limited current into the core's diode and a steered pull-down on the
  mirror gate raise the loop from the zero-current state. Then fast (Rf bypassed, amplifier tail
  boosted) holds until VR reaches about 77 % of its own target, and everything but a few nA turns
  off.

## Figures

| figure | value | run |
|---|---|---|
| Iref at tt, 1.8 V, 27 C | 19.99 nA | main, tt (CI run of commit 2ecff21) |
| outputs against 20 nA x T/300.15 K | -0.05 % (tt), +15.4 % (ss_cold), -14.0 % (ff_hot) | main (CI run) |
| quiescent current at tt (clock generator included, outputs excluded) | 172 nA | main, tt (CI run) |
| ripple, peak-to-peak over mean | 0.34 % (tt), 0.48 % (ss_cold), 0.29 % (ff_hot) | main (CI run) |
| Iref/T deviation over 0 to 70 C | 0.24 % (tt), 0.27 % (ss_cold), 0.23 % (ff_hot) | ptat (CI run) |
| line sensitivity, 1.62 to 1.98 V | 0.63 %/V (tt), 0.81 %/V (ss_cold), 0.56 %/V (ff_hot) | line (CI run) |
| overshoot after a 100 mV supply step | 5.5 % (tt), 6.2 % (ss_cold), 5.0 % (ff_hot) | step (CI run) |
| settling to 2 % after a 10 us ramp to 1.62 V | 109.5 us (tt), 113.4 us (ss_cold), 107.9 us (ff_hot) | settle (CI run) |
| settling to 2 % after a 1 ms ramp, from its end | 5.2 us (tt), 12.8 us (ss_cold), 7.5 us (ff_hot) | startup (CI run) |
| mismatch, sigma/mean of Iref | 0.033 (50 samples, tt) | mc (CI run) |
| clock generator: non-overlap gap, current | 3.9 ns, 106 nA (tt); 2.6 ns, 143 nA (ff_hot) | blk_clkgen (doc/blocks.md) |
| output filter tau_f | 6.0 us (tt), 5.3 us (ss_cold), 7.9 us (ff_hot) | blk_output (doc/blocks.md) |
| output compliance, 0.4 V to vdd | 0.14 to 0.24 % change | blk_output (doc/blocks.md) |
| noise | not estimated yet (the model's .noise estimate is not built) | none |

## Curves

Written by `scripts/plots.py` from the waveforms of the CI run of commit 2ecff21 (README, Results).

![Iref against temperature](img/iref_vs_temperature.png)

![Power-up](img/power_up.png)

![Output current over five periods](img/ripple_tt.png)
