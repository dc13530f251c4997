"""Trim of C1: the search (command bench `trim`) and the sweep of every code (`trim_sweep`).

    python3 benches/trim.py search     one run at the nominal code, the code by calculation, one
                                       confirming run; prints the trimmed error
    python3 benches/trim.py sweep      all 32 codes: Iref, each step, monotonicity and range
    python3 benches/trim.py table LOG OUT   the sweep's printed figures (LOG) as a table per code

Both run through the sign-off tool as command benches (signoff/ptat_bias.toml), which gives the
corner's header and the cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST; ptat_core as extracted), and
simulate the whole circuit with benches/whole.py.

The calculation: Iref = fclk C1 v_s, where v_s, the voltage C1 leaves vr with, lies under vr's
period average VR by about half vr's step, C1 v_s / CA; with VR fixed by the core,

    Iref(C1) = k C1 / (1 + C1 / (2 CA)),

so one run at the nominal code gives k, and the code is the one whose C1 gives 20 nA x T/300.15 K.
C1(code) at the corner is measured on ptat_core alone (a block run, c1_codes): its phases from bench
sources, vr held at the nominal run's VR by a source, M1 to M4 off (vn at 0, vgp at the supply), and
the charge that vr's source gives each period over VR is C1 with its switches' channels, junctions
and injection, for each of the 32 codes in turn. CA, and C1 as drawn (MIM at 2 fF/um^2 and
0.19 fF/um of edge, with the extracted wiring), are read from the cell netlist: every capacitor with
one end on c1t, or on the top plate of a group whose switch is on, and the other end elsewhere.
The confirming run measures what the calculation left out.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import whole  # noqa: E402
from post import target  # noqa: E402

NOMINAL = 14
BITS = 5
CODES = range(2 ** BITS)
MIM = "sky130_fd_pr__cap_mim_m3_1"
MIM_AREA = 2e-15      # F/um^2 (the kit's camimc at nominal)
MIM_EDGE = 0.19e-15   # F/um (cpmimc)
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


class NetlistError(Exception):
    """The cell netlist lacks what the calculation needs, or holds what it can't read."""


def _number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value, suffix = float(match[1]), match[2].lower()
    if suffix and suffix[0] in UNIT and not suffix.startswith("meg"):
        value *= UNIT[suffix[0]]
    elif suffix:
        raise NetlistError(f"unknown unit in {text!r}")
    return value


def core_lines(text, cell="ptat_core"):
    """The element lines of subcircuit `cell`, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    inside, found, body = False, False, []
    for line in joined:
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, True
            continue
        if inside and words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            body.append(words)
    if not found:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    if inside:
        raise NetlistError(f"subcircuit {cell} has no .ends")
    return body


def capacitors(body):
    """[(node_a, node_b, farads)] for MIM instances and plain capacitors."""
    caps = []
    for words in body:
        name = words[0].lower()
        if name.startswith("x") and MIM in words:
            nodes = words[1:words.index(MIM)]
            if len(nodes) != 2:
                raise NetlistError(f"MIM instance {words[0]} has {len(nodes)} nodes")
            params = dict(w.split("=", 1) for w in words[words.index(MIM) + 1:] if "=" in w)
            if "w" not in params or "l" not in params:
                raise NetlistError(f"MIM instance {words[0]} lacks w or l")
            w, l = _number(params["w"]), _number(params["l"])
            if not (w > 0 and l > 0):
                raise NetlistError(f"MIM instance {words[0]} has w={w}, l={l}")
            caps.append((nodes[0], nodes[1], MIM_AREA * w * l + MIM_EDGE * 2 * (w + l)))
        elif name.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"capacitor {words[0]} is incomplete")
            value = _number(words[3])
            if not value >= 0:
                raise NetlistError(f"capacitor {words[0]} is {value}")
            caps.append((words[1], words[2], value))
    return caps


def group_nodes(body):
    """{k: top-plate node of group k}: the far side of the nfet gated by trimk with one side on c1t."""
    groups = {}
    for words in body:
        if not words[0].lower().startswith("x") or "sky130_fd_pr__nfet_01v8" not in words:
            continue
        drain, gate, source = words[1:4]
        match = re.fullmatch(r"trim(\d)", gate)
        if not match or "c1t" not in (drain, source):
            continue
        k = int(match[1])
        far = source if drain == "c1t" else drain
        if groups.get(k, far) != far:
            raise NetlistError(f"trim{k} switches c1t to two nodes: {groups[k]}, {far}")
        groups[k] = far
    missing = [k for k in range(BITS) if k not in groups]
    if missing:
        raise NetlistError(f"no series switch found for trim{missing}")
    return groups


class C1Table:
    """C1(code) and CA from the netlist of ptat_core."""

    def __init__(self, text):
        body = core_lines(text)
        self.caps = capacitors(body)
        self.groups = group_nodes(body)
        for k, node in self.groups.items():
            if not any(node in (a, b) for a, b, _ in self.caps):
                raise NetlistError(f"group {k} (node {node}) has no capacitor")
        self.ca = sum(c for a, b, c in self.caps if "vr" in (a, b) and {a, b} == {"vr", "vss"})
        if not self.ca > 0:
            raise NetlistError("no capacitor from vr to vss (CA)")

    def c1(self, code):
        if not (isinstance(code, int) and 0 <= code < 2 ** BITS):
            raise ValueError(f"trim code {code!r} is not an integer 0..31")
        joined = {"c1t"} | {node for k, node in self.groups.items() if code >> k & 1}
        return sum(c for a, b, c in self.caps if (a in joined) != (b in joined))


def iref_model(c1, ca, k):
    """Iref = k C1 / (1 + C1 / (2 CA)) (see the module's docstring)."""
    return k * c1 / (1.0 + c1 / (2.0 * ca))


def code_for(wanted, measured, c1, ca, nominal=NOMINAL):
    """The code whose Iref, scaled from the run at `nominal` by the C1 law, is nearest `wanted`;
    c1 is {code: C1} for every code."""
    if not (measured > 0 and wanted > 0):
        raise ValueError(f"currents must be positive (wanted {wanted}, measured {measured})")
    if sorted(c1) != list(CODES) or not all(value > 0 for value in c1.values()) or not ca > 0:
        raise ValueError("C1 must be given, positive, for every code 0..31, and CA positive")
    k = measured / iref_model(c1[nominal], ca, 1.0)
    return min(CODES, key=lambda code: abs(iref_model(c1[code], ca, k) - wanted))


def c1_deck(header, netlist, vr):
    """ptat_core alone, each code in turn: the charge per period that vr's source gives."""
    lines = [
        "* ptat_core alone: C1 at each trim code from the charge per period at vr (benches/trim.py)",
        f".include {header}",
        f".include {netlist}",
        ".param trim_code = 14",
        ".param tb0 = {trim_code - 2*floor(trim_code/2)}",
        ".param tb1 = {floor(trim_code/2) - 2*floor(trim_code/4)}",
        ".param tb2 = {floor(trim_code/4) - 2*floor(trim_code/8)}",
        ".param tb3 = {floor(trim_code/8) - 2*floor(trim_code/16)}",
        ".param tb4 = {floor(trim_code/16) - 2*floor(trim_code/32)}",
        "Vdd vdd 0 {vdd}",
        "* phases 0 to the supply, 5 ns edges and 5 ns gaps, each through 1 kOhm (as benches/core.sp)",
        "Vq1  q1  0 pulse(0 {vdd} 5n 5n 5n 485n 1u)",
        "Vq1b q1b 0 pulse({vdd} 0 5n 5n 5n 485n 1u)",
        "Vq2  q2  0 pulse(0 {vdd} 505n 5n 5n 485n 1u)",
        "Vq2b q2b 0 pulse({vdd} 0 505n 5n 5n 485n 1u)",
        "Rq1  q1  phi1  1k", "Rq1b q1b phi1b 1k", "Rq2  q2  phi2  1k", "Rq2b q2b phi2b 1k",
        "* M1 to M4 off: vn at 0, vgp at the supply, vd2 at a drain level; vr held at VR",
        "Vvn vn 0 0", "Vvgp vgp 0 {vdd}", "Vvd2 vd2 0 0.4", f"Vvr vr 0 {vr:.6g}",
    ]
    for k in range(BITS):
        lines += [f"Vt{k} t{k} 0 {{vdd*tb{k}}}", f"Rt{k} t{k} trim{k} 1k"]
    lines += [
        "xcore vdd 0 phi1 phi1b phi2 phi2b vgp vn vd2 vr trim0 trim1 trim2 trim3 trim4 ptat_core",
        ".control",
        "set num_threads=1",
        "foreach code " + " ".join(str(code) for code in CODES),
        "  alterparam trim_code = $code",
        "  reset",
        "  tran 1n 12u 0",
        "  meas tran ivr avg i(vvr) from=2u to=12u",
        "  let q = -ivr * 1e-6",
        "  echo \"charge_$code = $&q\"",
        "end",
        ".endc",
        ".end",
        ""]
    return "\n".join(lines)


def c1_by_code(header, netlist, folder, vr):
    """{code: C1} at the corner, from the block run c1_codes (charge per period over vr)."""
    if not vr > 0:
        raise whole.RunError(f"VR {vr} is not positive")
    log = whole.run_deck(c1_deck(header, netlist, vr), folder, "c1_codes")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"charge_(\d+) = (\S+)", line.strip())
        if match:
            found[int(match[1])] = float(match[2]) / vr
    if sorted(found) != list(CODES) or not all(math.isfinite(c) and c > 0 for c in found.values()):
        raise whole.RunError(f"c1_codes gave C1 for codes {sorted(found)}, not every code 0..31 "
                             f"positive; see {log}")
    return found


def say(name, value):
    if not math.isfinite(value):
        raise whole.RunError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}", flush=True)


def search():
    header, netlist, folder, temp_c = whole.environment()
    table = C1Table(netlist.read_text(errors="replace"))
    wanted = target(temp_c)
    first, vr0 = whole.iref_at(NOMINAL, header, netlist, folder)
    c1 = c1_by_code(header, netlist, folder, vr0)
    code = code_for(wanted, first, c1, table.ca)
    say("c1_drawn_fF", 1e15 * table.c1(NOMINAL))
    say("c1_nominal_fF", 1e15 * c1[NOMINAL])
    say("ca_fF", 1e15 * table.ca)
    say("lsb_pct", 100.0 * (c1[NOMINAL + 1] - c1[NOMINAL]) / c1[NOMINAL])
    say("target_nA", 1e9 * wanted)
    say("iref_nominal_nA", 1e9 * first)
    say("untrimmed_err_pct", 100.0 * (first / wanted - 1.0))
    say("code", code)
    trimmed, vr1 = (first, vr0) if code == NOMINAL else whole.iref_at(code, header, netlist, folder)
    say("iref_trimmed_nA", 1e9 * trimmed)
    say("trim_err_pct", 100.0 * (trimmed / wanted - 1.0))


def sweep(jobs=4):
    header, netlist, folder, _ = whole.environment()
    table = C1Table(netlist.read_text(errors="replace"))
    irefs = {code: i for code, (i, _) in whole.iref_at_codes(CODES, header, netlist, folder, jobs).items()}
    nominal = irefs[NOMINAL]
    for code in CODES:
        say(f"iref_{code:02d}_nA", 1e9 * irefs[code])
        say(f"c1_{code:02d}_fF", 1e15 * table.c1(code))
    steps = [100.0 * (irefs[c + 1] - irefs[c]) / nominal for c in CODES if c + 1 in irefs]
    say("step_max_pct", max(steps))
    say("step_min_pct", min(steps))
    say("range_low_pct", 100.0 * (irefs[0] / nominal - 1.0))
    say("range_high_pct", 100.0 * (irefs[31] / nominal - 1.0))
    say("nonmonotonic_steps", sum(1 for step in steps if step <= 0))


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def sweep_table(text):
    """The Markdown table of a sweep's printed figures: one row per code (Iref, C1 as drawn, the
    step to the next code as % of Iref at the nominal code), then the summary figures. Raises
    ValueError when a code or a summary figure is missing."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    need = [f"iref_{c:02d}_na" for c in CODES] + [f"c1_{c:02d}_ff" for c in CODES]
    summary = ["step_max_pct", "step_min_pct", "range_low_pct", "range_high_pct", "nonmonotonic_steps"]
    missing = [name for name in need + summary if name not in found]
    if missing:
        raise ValueError(f"the sweep's log lacks {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    nominal = found[f"iref_{NOMINAL:02d}_na"]
    rows = ["| code | bits | Iref (nA) | C1 drawn (fF) | step to next (% of code 14) |", "|---|---|---|---|---|"]
    for c in CODES:
        step = (f"{100.0 * (found[f'iref_{c + 1:02d}_na'] - found[f'iref_{c:02d}_na']) / nominal:.3f}"
                if c + 1 in CODES else "")
        rows.append(f"| {c} | {c:05b} | {found[f'iref_{c:02d}_na']:.4f} | {found[f'c1_{c:02d}_ff']:.2f} | {step} |")
    rows += ["", "| figure | value |", "|---|---|"] + [f"| {name} | {found[name]:.4g} |" for name in summary]
    return "\n".join(rows) + "\n"


def table(log, out):
    text = Path(log).read_text(errors="replace")
    Path(out).write_text(
        "# Trim of C1: every code at tt\n\n"
        "Generated by `make trim-sweep` (benches/trim.py table, from the log of `signoff sim "
        "signoff/ptat_bias.toml trim_sweep --corner tt`: the whole circuit at each of the 32 codes, "
        "ptat_core and ptat_amp extracted); do not edit by hand.\n\n" + sweep_table(text))


def main(argv):
    if len(argv) == 4 and argv[1] == "table":
        try:
            table(argv[2], argv[3])
        except (OSError, ValueError) as error:
            print(f"trim.py table: {error}", file=sys.stderr)
            raise SystemExit(1)
        return
    modes = {"search": search, "sweep": sweep}
    if len(argv) != 2 or argv[1] not in modes:
        raise SystemExit("usage: trim.py {search|sweep} | trim.py table LOG OUT")
    try:
        modes[argv[1]]()
    except (whole.RunError, NetlistError) as error:
        print(f"trim.py {argv[1]}: {error}", file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main(sys.argv)
