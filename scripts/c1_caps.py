"""C1 of the drawn core at a trim code, from the extracted netlist of ptat_core.

Usage: python3 scripts/c1_caps.py [build/extracted/ptat_core.spice]
(`signoff extract signoff/ptat_core.toml ptat_core` writes that netlist.)

For c1t and each group's top plate c1gk it prints the MIM capacitance from the units' w and l
(2 fF/um^2 and 0.19 fF/um of perimeter, no edge bias), all the extracted wiring capacitance on the
net, and the junctions of the nfets on it at 0 V (tt: cj, cjsw and cjswg of nfet_01v8, from the
extracted ad and pd; pd includes the gate edge, as permod = 1 takes it). C1 at a code is the
capacitance from c1t and the groups switched on to every other net. The LSB is group 0's unit with
all its wiring and junctions, as a share of C1 at code 14; the step from code 14 to 15 is smaller
by group 0's coupling to the nets already in C1.
"""
import collections
import re
import sys

CJ = 1.3459e-3 * 0.99543          # F/m^2, nfet_01v8 at tt
CJSW = 3.6001e-11 * 1.0204        # F/m, sidewall away from the gate
CJSWG = 2.3347e-10 * 1.0204       # F/m, gate-edge sidewall
NOMINAL = 14
SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    """A SPICE number with an optional scale letter (1.2f, 3e-18)."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(f"not a number: {text}")
    return float(m.group(1)) * SCALE[m.group(2)[:1].lower()]


def read(lines):
    """Wiring capacitors by net pair, MIM capacitance by top-plate net, nfet junctions by net."""
    wire = collections.defaultdict(float)
    mim = collections.defaultdict(float)
    junction = collections.defaultdict(float)
    for line in lines:
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        p = dict(x.split("=", 1) for x in t if "=" in x)
        if t[0][0] in "Cc":
            wire[tuple(sorted(t[1:3]))] += value(t[3])
        elif t[0][0] in "Xx" and "cap_mim_m3_1" in line and t[1] != t[2]:
            w, l = value(p["w"]), value(p["l"])
            mim[t[1]] += (2.0 * w * l + 0.19 * 2.0 * (w + l)) * 1e-15
        elif t[0][0] in "Xx" and "nfet_01v8" in line:
            w = value(p["w"]) * 1e-6
            for net, area, perim in ((t[1], p["ad"], p["pd"]), (t[3], p["as"], p["ps"])):
                junction[net] += (CJ * value(area) * 1e-12 + CJSW * (value(perim) * 1e-6 - w)
                                  + CJSWG * w)
    return wire, mim, junction


def wiring(wire, net):
    return sum(v for pair, v in wire.items() if net in pair)


def c1(wire, mim, junction, code):
    on = {"c1t"} | {f"c1g{k}" for k in range(5) if code >> k & 1}
    c = sum(mim[n] + junction[n] for n in on)
    return c + sum(v for (a, b), v in wire.items() if (a in on) != (b in on))


def report(wire, mim, junction):
    out = []
    for net in ["c1t"] + [f"c1g{k}" for k in range(5)]:
        out.append(f"{net:5s} MIM {mim[net] * 1e15:7.2f} fF, wiring {wiring(wire, net) * 1e15:6.2f} fF, "
                   f"junctions {junction[net] * 1e15:5.2f} fF")
    nominal = c1(wire, mim, junction, NOMINAL)
    lsb = mim["c1g0"] + wiring(wire, "c1g0") + junction["c1g0"]
    step = c1(wire, mim, junction, NOMINAL + 1) - nominal
    out.append(f"C1 at code {NOMINAL}: {nominal * 1e15:.2f} fF")
    out.append(f"LSB (group 0 with its wiring and junctions): {lsb * 1e15:.2f} fF, "
               f"{100 * lsb / nominal:.2f} % of C1")
    out.append(f"step from code {NOMINAL} to {NOMINAL + 1}: {step * 1e15:.2f} fF, "
               f"{100 * step / nominal:.2f} % of C1")
    for code in (0, 31):
        out.append(f"code {code}: {100 * (c1(wire, mim, junction, code) / nominal - 1):+.2f} % "
                   f"against code {NOMINAL}")
    return out


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/ptat_core.spice"
    with open(path) as f:
        print("\n".join(report(*read(f))))


if __name__ == "__main__":
    main()
