"""Run benches at corners through `signoff sim` and write their figures to a Markdown table.

    python3 scripts/record.py --title T --out doc/blocks.md --benches B1 B2 --corners tt ss_cold \
        [--config C] [--also C2 CORNER ...] [--at NAME=V1,V2 ...] [--runs build/record] [-j 4]

--corners run through --config, each --also's corners through its own configuration. Each --at
NAME=V1,V2 runs every bench at every corner once for each value (every combination of several
--at), each a run of its own (`signoff sim ... --at NAME=V`). Each run's first output line is
`BENCH CORNER[ NAME=VALUE ...]: name=value, name=value, ...`, or the reason it failed; the
conditions must be those the run was given (values compared as numbers). Where that line ends
`... and N more`, every figure is read from the run folder's logs (LOGS), which must hold the
listed names and N more. The table keeps failures too, with their reason. The script exits
non-zero if any run failed or printed nothing it could read, after writing the table.
"""

import argparse
import concurrent.futures
import datetime
import itertools
import re
import subprocess
import sys
from pathlib import Path

LINE = re.compile(r"^(?P<bench>[\w-]+) (?P<corner>[\w.+-]+)(?P<at>(?: [A-Za-z_]\w*=[^\s,:]+)*): "
                  r"(?P<rest>.*)$")
CONDITION = re.compile(r"([A-Za-z_]\w*)=([^\s,:]+)")
PAIR = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
MORE = re.compile(r"^(?P<last>.*) and (?P<more>\d+) more$")
# `name = number`, as a deck prints a vector or ngspice a measure; a measure over a window is
# followed by its window, `from= T1 to= T2` (integ, avg), which is allowed and not read
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s+(?:from|to)=\s*{NUMBER})*\s*$")
# the logs of a run folder that hold a bench's printed figures: a command bench's own output, or
# a deck's ngspice log and its post script's output
LOGS = ("command.log", "run.log", "post.log")


def same_value(a, b):
    """Two condition values as the same number (signoff prints 0 as 0.0), or else the same text."""
    try:
        return float(a) == float(b)
    except ValueError:
        return a.lower() == b.lower()


def same_conditions(printed, at):
    """The conditions a result line printed ([(name, value)]) are exactly those asked (at)."""
    printed = {name.lower(): value for name, value in printed}
    asked = {name.lower(): str(value) for name, value in at}
    return printed.keys() == asked.keys() and all(same_value(printed[k], asked[k]) for k in asked)


def parse(bench, corner, text, at=()):
    """(figures, fault, more): figures as {name: value text}, or a fault saying why there are none;
    more is the count of figures that the result line left out (`... and N more`), 0 if none. at:
    the run's conditions [(name, value)], which its result line must print, and no others."""
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match["bench"] != bench or match["corner"] != corner:
            continue
        if not same_conditions(CONDITION.findall(match["at"]), at):
            continue
        parts = match["rest"].split(", ")
        more = 0
        tail = MORE.match(parts[-1].strip())
        if tail and PAIR.match(tail["last"].strip()):
            parts[-1], more = tail["last"], int(tail["more"])
        pairs = [PAIR.match(part.strip()) for part in parts]
        if pairs and all(pairs):
            return {pair[1]: pair[2] for pair in pairs}, "", more
        return {}, match["rest"].strip(), 0
    return {}, "no result line in the output of signoff sim", 0


def figures_from_logs(folder, listed, more):
    """Every figure a run printed as `name = number` in its folder's logs (LOGS), for a result
    line that listed `listed` and left `more` out. (figures, fault): the fault says why the logs
    do not hold exactly those figures (a name listed but missing, or another count)."""
    found = {}
    for name in LOGS:
        path = Path(folder) / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    found[match[1]] = match[2]
    missing = [name for name in listed if name not in found]
    if missing:
        return {}, f"the logs in {folder} lack {', '.join(missing[:3])}"
    if len(found) != len(listed) + more:
        return {}, (f"the logs in {folder} hold {len(found)} figures, the result line "
                    f"{len(listed)} and {more} more")
    return found, ""


def run_folder(spec_bench, corner):
    """The one run folder under spec/BENCH of a run's own --out: CORNER, or CORNER_ followed by
    the conditions. (folder, fault)."""
    found = [f for f in sorted(spec_bench.iterdir()) if f.is_dir() and
             (f.name == corner or f.name.startswith(corner + "_"))] if spec_bench.is_dir() else []
    if len(found) != 1:
        return None, f"{len(found)} run folders of {corner} in {spec_bench}, not one"
    return found[0], ""


def run(config, bench, corner, at=(), runs="build/record"):
    out = f"{runs}/{bench}_{corner}" + "".join(f"_{name}_{value}" for name, value in at)
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", out, "-j", "1"]
    for name, value in at:
        command += ["--at", f"{name}={value}"]
    done = subprocess.run(command, capture_output=True, text=True)
    figures, fault, more = parse(bench, corner, done.stdout, at)
    if more and not fault:
        folder, fault = run_folder(Path(out) / "spec" / bench, corner)
        if not fault:
            figures, fault = figures_from_logs(folder, figures, more)
    if done.returncode != 0 and not fault:
        fault = f"signoff sim exited {done.returncode}"
    return figures, fault


def table(title, results):
    """results: {(config, bench, corner, at): (figures, fault)}, at as [(name, value)]."""
    configs = {}
    for config, _, corner, _ in results:
        corners = configs.setdefault(config, [])
        if corner not in corners:
            corners.append(corner)
    command = "`signoff sim CONFIG BENCH --corner CORNER`"
    if any(at for *_, at in results):
        command = "`signoff sim CONFIG BENCH --corner CORNER --at NAME=VALUE`"
    if len(configs) == 1:
        command = command.replace("CONFIG", next(iter(configs)))
        where = ""
    else:
        where = " CONFIG is " + "; ".join(f"{config} for {', '.join(corners)}"
                                         for config, corners in configs.items()) + "."
    lines = [f"# {title}", "",
             f"Generated by scripts/record.py (`make blocks`, `make cases`, `make crossings`, `make loops`, "
             f"`make sleep` or `make power-cycle`) on {datetime.date.today().isoformat()}; do not edit by hand. "
             f"Each row is one run of",
             f"{command}, with the cells that the configuration",
             "draws (ptat_core, ptat_amp) extracted from their layouts and the others as schematics",
             f"(junction areas, estimated wire loads); figures are as the bench printed them.{where}", ""]
    for bench in dict.fromkeys(bench for _, bench, _, _ in results):
        rows = [(corner, at, *value) for (_, b, corner, at), value in results.items() if b == bench]
        held = list(dict.fromkeys(name for _, at, _, _ in rows for name, _ in at))
        names = list(dict.fromkeys(name for _, _, figures, _ in rows for name in figures))
        lines += [f"## {bench}", "", "| " + " | ".join(["corner"] + held + names + ["fault"]) + " |",
                  "|---" * (len(held) + len(names) + 2) + "|"]
        for corner, at, figures, fault in rows:
            cells = [dict(at).get(name, "") for name in held]
            cells += [figures.get(name, "") for name in names] + [fault or "none"]
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")
        lines.append("")
    return "\n".join(lines)


def conditions(at_args):
    """Every combination of the --at NAME=V1,V2 arguments, each as [(name, value)]; [()] if none.
    Raises ValueError on an argument without a name, a value or an =, or a name given twice."""
    sweeps = []
    for arg in at_args:
        name, sep, values = arg.partition("=")
        values = values.split(",")
        if not sep or not re.fullmatch(r"[A-Za-z_]\w*", name) or not all(v.strip() for v in values):
            raise ValueError(f"--at {arg!r}: expected NAME=V1,V2")
        if name.lower() in (n.lower() for n, _ in sweeps):
            raise ValueError(f"--at {name} is given twice")
        sweeps.append((name, [v.strip() for v in values]))
    return [tuple(zip([n for n, _ in sweeps], combo)) for combo in itertools.product(*(v for _, v in sweeps))]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/ptat_bias.toml")
    parser.add_argument("--title", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--also", nargs="+", action="append", default=[], metavar="CONFIG CORNER",
                        help="these corners through another configuration")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=V1,V2",
                        help="a run for each value (every combination of several --at)")
    parser.add_argument("--runs", default="build/record", help="the folder of the run folders")
    parser.add_argument("-j", type=int, default=4, help="runs at once, one ngspice thread each")
    args = parser.parse_args(argv)
    try:
        combos = conditions(args.at)
    except ValueError as error:
        parser.error(str(error))
    if any(len(also) < 2 for also in args.also):
        parser.error("--also takes a configuration and at least one corner")
    sources = [(args.config, corner) for corner in args.corners]
    sources += [(also[0], corner) for also in args.also for corner in also[1:]]
    points = [(config, bench, corner, at) for bench in args.benches for config, corner in sources
              for at in combos]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.j) as pool:
        results = dict(zip(points, pool.map(lambda point: run(*point, runs=args.runs), points)))

    def label(point):
        _, bench, corner, at = point
        return " ".join([bench, corner] + [f"{name}={value}" for name, value in at])

    for point, (figures, fault) in results.items():
        print(f"{label(point)}: " + (fault or ", ".join(f"{k}={v}" for k, v in figures.items())))
    Path(args.out).write_text(table(args.title, results) + "\n")
    failed = [label(point) for point, (_, fault) in results.items() if fault]
    if failed:
        print(f"record.py: {len(failed)} run(s) failed: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
