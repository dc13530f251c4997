"""Trim of C1: the search (command bench `trim`) and the sweep of every code (`trim_sweep`).

    python3 benches/trim.py search     one run at the nominal code, the code by calculation, one
                                       confirming run; prints the trimmed error and the steps and
                                       range of C1 from the block run c1_codes
    python3 benches/trim.py sweep      all 32 codes: Iref, each step, monotonicity and range
    python3 benches/trim.py table LOG OUT   the sweep's printed figures (LOG) as a table per code

Both run through the sign-off tool as command benches (signoff/ptat_bias.toml), which gives the
corner's header and the cells ($SIGNOFF_HEADER, $SIGNOFF_NETLIST; ptat_core as extracted), and
simulate the whole circuit with benches/whole.py.

The calculation: Iref = fclk C1 v_s (1 + eps), where v_s, the voltage C1 leaves vr with, lies
within 0.2 % of vr's period average VR, which the core fixes (model/ptat_model.py, doc/model.md), and
eps (injection, the loop's offset and gain) holds from code to code; so Iref is linear in C1,

    Iref(code) = Iref(14) C1(code) / C1(14),

and one run at the nominal code gives the code whose C1 gives 20 nA x T/300.15 K.
C1(code) at the corner is measured on ptat_core alone (a block run, c1_codes): its phases from bench
sources, vr held at the nominal run's VR by a source, M1 to M4 off (vn at 0, vgp at the supply), and
the charge that vr's source gives each period over VR is C1 with its switches' channels, junctions
and injection, for each of the 32 codes in turn. The confirming run measures what the calculation
left out.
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


def iref_model(c1, k):
    """Iref = k C1 (see the module's docstring)."""
    return k * c1


def code_for(wanted, measured, c1, nominal=NOMINAL):
    """The code whose Iref, scaled from the run at `nominal` by the C1 law, is nearest `wanted`;
    c1 is {code: C1} for every code."""
    if not (measured > 0 and wanted > 0):
        raise ValueError(f"currents must be positive (wanted {wanted}, measured {measured})")
    if sorted(c1) != list(CODES) or not all(value > 0 for value in c1.values()):
        raise ValueError("C1 must be given, positive, for every code 0..31")
    k = measured / c1[nominal]
    return min(CODES, key=lambda code: abs(iref_model(c1[code], k) - wanted))


def code_steps(values, nominal=NOMINAL):
    """The steps of a figure over the codes (C1 from c1_codes, or Iref from the sweep), as % of its
    value at `nominal`: {step_max_pct, step_min_pct, range_low_pct, range_high_pct}. values is
    {code: value} for every code 0..31, each positive; the largest and smallest of
    value(code+1) - value(code) over the 31 steps, and the value at codes 0 and 31 against
    `nominal`. A negative step_min_pct is a code that lowers the figure (not monotonic)."""
    if sorted(values) != list(CODES):
        raise ValueError(f"a value must be given for every code 0..31, not {sorted(values)}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
               for value in values.values()):
        raise ValueError("the value must be finite and positive at every code")
    ref = values[nominal]
    steps = [100.0 * (values[code + 1] - values[code]) / ref for code in CODES[:-1]]
    return {"step_max_pct": max(steps), "step_min_pct": min(steps),
            "range_low_pct": 100.0 * (values[0] / ref - 1.0),
            "range_high_pct": 100.0 * (values[CODES[-1]] / ref - 1.0)}


def c1_deck(header, netlist, vr, codes=CODES):
    """ptat_core alone, each code of `codes` in turn: the charge per period that vr's source gives."""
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
        "foreach code " + " ".join(str(code) for code in codes),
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


def c1_by_code(header, netlist, folder, vr, codes=CODES, name="c1_codes"):
    """{code: C1} at the corner for each code of `codes` (every code by default), from the block
    run `name` (charge per period over vr)."""
    if not vr > 0:
        raise whole.RunError(f"VR {vr} is not positive")
    codes = list(codes)
    log = whole.run_deck(c1_deck(header, netlist, vr, codes), folder, name)
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"charge_(\d+) = (\S+)", line.strip())
        if match:
            found[int(match[1])] = float(match[2]) / vr
    if sorted(found) != sorted(codes) or not all(math.isfinite(c) and c > 0 for c in found.values()):
        raise whole.RunError(f"{name} gave C1 for codes {sorted(found)}, not {sorted(codes)} "
                             f"each positive; see {log}")
    return found


def say(name, value):
    if not math.isfinite(value):
        raise whole.RunError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}", flush=True)


def search():
    header, netlist, folder, temp_c = whole.environment()
    wanted = target(temp_c)
    first, vr0 = whole.iref_at(NOMINAL, header, netlist, folder)
    c1 = c1_by_code(header, netlist, folder, vr0)
    code = code_for(wanted, first, c1)
    say("c1_nominal_fF", 1e15 * c1[NOMINAL])
    say("lsb_pct", 100.0 * (c1[NOMINAL + 1] - c1[NOMINAL]) / c1[NOMINAL])
    for name, value in code_steps(c1).items():
        say(f"c1_{name}", value)
    say("target_nA", 1e9 * wanted)
    say("iref_nominal_nA", 1e9 * first)
    say("untrimmed_err_pct", 100.0 * (first / wanted - 1.0))
    say("code", code)
    trimmed, vr1 = (first, vr0) if code == NOMINAL else whole.iref_at(code, header, netlist, folder)
    say("iref_trimmed_nA", 1e9 * trimmed)
    say("trim_err_pct", 100.0 * (trimmed / wanted - 1.0))


def sweep(jobs=4):
    header, netlist, folder, _ = whole.environment()
    runs = whole.iref_at_codes(CODES, header, netlist, folder, jobs)
    irefs = {code: i for code, (i, _) in runs.items()}
    c1 = c1_by_code(header, netlist, folder, runs[NOMINAL][1])
    for code in CODES:
        say(f"iref_{code:02d}_nA", 1e9 * irefs[code])
        say(f"c1_{code:02d}_fF", 1e15 * c1[code])
    for name, value in code_steps(irefs).items():
        say(name, value)
    say("nonmonotonic_steps", sum(1 for code in CODES[:-1] if irefs[code + 1] <= irefs[code]))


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
    rows = ["| code | bits | Iref (nA) | C1 (fF, block run) | step to next (% of code 14) |", "|---|---|---|---|---|"]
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
    except (whole.RunError, ValueError) as error:
        print(f"trim.py {argv[1]}: {error}", file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main(sys.argv)
