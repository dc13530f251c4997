# ptat_bias

ptat_bias is a clocked PTAT bias-current reference for SKY130 (sky130A: nfet_01v8, pfet_01v8,
cap_mim_m3_1). It sinks four 20 nA currents for subthreshold gm-C filters, so that their corner
frequency stays fixed over temperature. The tens-of-megaohm resistor of a weak-inversion
beta-multiplier is replaced by a capacitor C1 switched at the 1 MHz clock, Iref = VR fclk C1 with
VR = (n/m) UT ln 8. A current-sensed start-up kicks the loop through a limited current, holds it
in a fast mode while it is far from target, and turns itself off, so that the outputs are back
within 2 % about 100 us after power-up. Supply 1.62 to 1.98 V, 0 to 70 C. The specification is
cited in the sign-off configuration's locked limits (`signoff/ptat_bias.limits.toml`).

## Block diagram

```
 clk ─> ptat_clkgen ─> phi1 phi1b phi2 phi2b
                            │
   ┌──────────── ptat_core ─┴──────────────────────┐            ptat_output
   │ M3 ─┬─ M4 (diode, vgp)                         │   vgp ─[Rf: 7 long nfets, gates at vdd]─ vgpf ── M5 ─> M6
   │ M1 diode (vn)    M2 x8 (drain vd2, source vr)  │   fast ─ bypass of Rf     Cf to vdd       │ cascoded
   │ vr: CA to vss; C1 (4 MIM units) via S1/S2      │                                            └> out0..out3
   └──┬───────────┬──────────┬──────────┬──────────┘
      vn          vd2        vgp        vr
      │            │          ▲          │
      └─ ptat_amp: OTA on (vn, vd2) drives Mo from vgp into vd2 (regulated cascode: vd2 = vn);
      │            tail mirrored from vn, boosted while fast
      └─ ptat_startup (vn, vr, vgp): kick (limited current into vn, stack-set pull-down on vgp)
                   while the mirror carries little of the diode's current; fast while VR < ~77 %
                   of its target (a replica of M2 against one of M1)
```

The top cell `cells/ptat_bias.spice` (ports `vdd vss clk out0 out1 out2 out3`) only wires the five
blocks, one hand-written SPICE subcircuit each in `cells/`, with the reasons for their sizes beside
the devices.

## Results

<!-- results:begin -->
The table is written by `scripts/results_table.py` from the last whole `signoff run`; it is
empty until that has been run.
<!-- results:end -->

## Use

Set up, then run the main job (the unit tests, the whole sign-off on each configuration in
`signoff/`, and the list of open items):

```
python3 -m pip install -r requirements.txt
make test
```

Other targets: `make sim` (the main bench at tt: Iref, the four outputs, ripple and iq),
`make blocks` (block benches at every corner, written to `docs/blocks.md`), `make cases` (the
clock-late and clock-stop runs at every corner, written to `docs/cases.md`). `.ci/run` installs
what CI needs and runs `make test`.

Required tools: GNU make; Python 3.11 with the packages of `requirements.txt`; ngspice 45; the
sky130A kit under `$PDK_ROOT`; and `signoff`, the machine's sign-off command, which runs every
bench at the corners and judges each figure against the locked limits. Its last line is the
verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the list of open items, `signoff/pending`, which `make test` prints; `SIGNOFF FAIL` fails CI.

## Layout of the repository

- `cells/`: the five blocks and the top cell (hand-written SPICE).
- `benches/`: plain ngspice decks; `benches/inc/` holds the shared rig (supply through 10 Ohm, clock
  through 1 kOhm with 5 ns edges, diode-connected pfet loads), the design-value initial
  conditions and the power-up reference copy; `benches/measure.py` and `benches/post.py` are the
  measurements (period average, ripple, settling, overshoot, steadiness), tested in `tests/`.
- `signoff/`: the configuration, the locked limits (a copy, not edited here) and `pending`.
- `tests/`: unit tests of the measurements (`tests/cases/` holds their inputs) and the planted
  fault (`tests/faults/`).
- `docs/`: design notes (each failure met: what, cause, fix), the review table, generated block
  and case tables; `doc/design_review.rst`: cases of the second review of the plan.
