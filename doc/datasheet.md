# ptat_bias datasheet

Clocked PTAT bias-current reference, SKY130 (sky130A), four 20 nA sinks. Every figure below is
from transistors and names the run that made it: ptat_core and ptat_amp are drawn (layout/CELL.tcl)
and simulated as extracted from their layouts (capacitance only); the clock generator, the
start-up and the output stage are schematics with junction areas and estimated wire loads. The
locked rows at every corner are in the README's Results (the sign-off runs). No figure here comes
from a model.

## Pins

| pin | direction | description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground, the substrate (all NMOS bulks) |
| clk | input | 1 MHz, 0 to vdd; the benches drive it through 1 kOhm with 5 ns edges |
| out0..out3 | output | current sinks, 20 nA x T/300.15 K nominal, from 0.4 V to vdd at the pin |

## Operation

Iref = VR fclk C1 (plus switch charge injection), VR = (n/m) UT ln 8, n/m about 1.18 in this kit
(blk_core, tt: VR = 63.5 mV against UT ln 8 = 53.8 mV; doc/blocks.md). Iref is PTAT and linear in fclk and in C1:

- **Clock frequency off nominal:** Iref scales with fclk, so a clock 5 % fast gives outputs 5 %
  higher. The stab bench steps the clock from 1.00 to 1.05 MHz; the loop follows with 0.02 to
  0.06 % overshoot (of the step) at the three corners (CI run).
- **C1 spread:** the cap_mim_m3_1 corners move C1, and so Iref, by about +/-15 % (main:
  +15.4 % at ss_cold with cap high, -14.0 % at ff_hot with cap low, against 20 nA x T/300.15 K;
  crossings with the cap corner swapped: -12.5 % at ss, 0 C, 1.62 V, cap low and +15.6 % at ff,
  70 C, 1.98 V, cap high, doc/crossings.md). A binary trim of C1's units is later work.
- **Sleep state (clock stopped) and wake:** with no switching, vr has no discharge path and the
  current collapses; the kick is enabled only while a clock-present flag, pumped by the two
  phases, is up, so it stays off however long the clock is away (the pump needs both phases to
  alternate, so a clock stopped high stops it too: by construction; only a clock held low was
  simulated). With the
  clock held low for 3 ms the outputs never rise above their value before the stop and fall to
  0.06 to 0.08 nA; when the clock returns the flag's rise kicks the loop and out0 is back within
  2 % 84 to 93 us later (case_clock_stop at tt, ss_cold, ff_hot, doc/cases.md). A clock that
  starts 50 us after the supply holds the outputs at 0.001 to 0.004 nA until it comes, then they
  settle 94 to 103 us after its first edge (case_clock_late, doc/cases.md).
- **Start-up:** a kick of a limited current into the core's diode and a steered pull-down on the
  mirror gate raise the loop from the zero-current state. Then fast (Rf bypassed, amplifier tail
  boosted) holds until VR reaches about 77 % of its own target, and everything but the start-up's
  copies, sensor and flag (17.5 nA at tt, blk_startup) turns off. The VR sensor is a slow
  comparator (its trip lags a moving vr by about 45 us, blk_flag), so fast re-arms only on a dip of
  vr that lasts longer than that. Over 50 mismatch samples its release stays 8 sigma below the
  core's VR at tt and ff_hot (doc/mismatch_startup.md).

## Figures

The locked rows at every corner, with the run of each, are the README's Results. Further figures:

| figure | value | run |
|---|---|---|
| core's branch current against 20 nA x T/300.15 K, core and amplifier alone, extracted | +4.5 % (tt), +20.8 % (ss_cold), -10.1 % (ff_hot) | core (signoff run signoff/ptat_core.toml, C1 trim drawn) |
| Iref at tt, 1.8 V, 27 C | 19.96 nA | main, tt (signoff sim, C1 trim drawn, code 14) |
| quiescent current at tt (clock generator included, outputs excluded) | 197.6 nA | main, tt (signoff sim, C1 trim drawn) |
| start-up's own current after start | 17.5 nA (tt), 15.2 nA (ss_cold), 26.9 nA (ff_hot) | blk_startup (doc/blocks.md) |
| clock generator: non-overlap gap, current | 3.9 ns, 106 nA (tt); 2.6 ns, 143 nA (ff_hot) | blk_clkgen (doc/blocks.md) |
| output filter tau_f | 6.0 us (tt), 5.3 us (ss_cold), 7.9 us (ff_hot) | blk_output (doc/blocks.md) |
| output compliance, 0.4 V to vdd | 0.14 to 0.24 % change | blk_output (doc/blocks.md) |
| settling after a 10 us ramp to 1.62 V, at tt | 110.7 us; vr peaks at 95.8 mV, out0 at 72.9 nA | settle, tt (signoff sim) |
| layout area | ptat_core 6469 um^2 (92.1 x 70.3 um, C1 trim included), ptat_amp 967 um^2 (32.5 x 29.7 um) | signoff run signoff/ptat_core.toml |
| noise | not estimated yet (the model's .noise estimate is not built) | none |

## Curves

The three curves were written by `scripts/plots.py` from the waveforms of CI's whole run of .ci/run
on a clean clone of commit abca890 (README, Results): ptat_core and ptat_amp extracted, the other
blocks schematics. The layout plots are written by `layout/plot_layout.py CELL` from `make layout`.

![Iref against temperature](img/iref_vs_temperature.png)

![Power-up](img/power_up.png)

![Output current over five periods](img/ripple_tt.png)

![Layout of ptat_core](img/ptat_core_layout.png)

![Layout of ptat_amp](img/ptat_amp_layout.png)
