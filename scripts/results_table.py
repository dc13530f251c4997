"""Write the README's tables of results from the last whole sign-off run of each configuration.

    python3 scripts/results_table.py [--build build/signoff] [--readme README.md] [--label TEXT]

Reads, from the run folder that `signoff run signoff/NAME.toml` leaves (build/signoff/NAME) for
NAME in ptat_bias and ptat_core: report.json (each row's status as the sign-off command judged it,
and its worst figure), spec/values.csv (each row's figure at each corner and condition) and the
cell netlists of each bench's runs (which cells were extracted). Reads the limits from the
configuration's files and the open items from signoff/pending. Replaces the part of the README
between the results markers. It judges nothing itself: statuses are the sign-off command's.
"""

import argparse
import csv
import datetime
import json
import re
import sys
import tomllib
from pathlib import Path

BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"
CORNERS = ["tt", "ss_cold", "ff_hot"]


CONFIGS = ["ptat_bias", "ptat_core"]


def rows_of(config):
    """The [[spec]] rows of a configuration and the files it includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    found = []
    for include in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows_of(include)
    return found + data.get("spec", [])


def netlist_of(run, bench):
    """What the runs of a bench simulated, read from the cell netlists the sign-off wrote for them
    (spec/BENCH/*/cells.spice, one comment line a cell: `* NAME` or `* NAME, extracted by Magic`):
    'extracted A, B; schematic C, D', 'schematic', or 'none' where no run folder holds one."""
    extracted, schematic = [], []
    for path in sorted((Path(run) / "spec" / bench).glob("*/cells.spice")):
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"^\* (\w+)(, extracted by Magic)?\s*$", line)
            if not match:
                continue
            target = extracted if match[2] else schematic
            if match[1] not in target:
                target.append(match[1])
    schematic = [cell for cell in schematic if cell not in extracted]
    if not extracted and not schematic:
        return "none"
    parts = [f"extracted {', '.join(extracted)}"] * bool(extracted) + [f"schematic {', '.join(schematic)}"] * bool(schematic)
    return "; ".join(parts)


def pending_of(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            found[key] = reason.strip()
    return found


def limit_text(row):
    parts = [f">= {row['min']:g}" if "min" in row else "", f"<= {row['max']:g}" if "max" in row else ""]
    text = " and ".join(part for part in parts if part)
    if row.get("statistic"):
        text = f"{row['statistic']} {text}, {row.get('samples')} samples"
    return text + " (stretch)" * bool(row.get("stretch"))


def corner_values(values, name):
    """{corner: 'v1, v2'} of a row's figures; conditions (at = ...) are shown beside the value."""
    found = {}
    for entry in values:
        if entry["row"] != name:
            continue
        corner, _, rest = entry["where"].partition(" ")
        if "sample" in rest:
            continue
        found.setdefault(corner, []).append(f"{float(entry['value']):.4g}" + f" ({rest})" * bool(rest))
    return {corner: ", ".join(texts) for corner, texts in found.items()}


def figure_value(report, name):
    """The sign-off's figure of a row (a number, or a dict with its value), or None."""
    figure = report["figures"].get(f"spec.{name}")
    return figure.get("value") if isinstance(figure, dict) else figure


def section(run, config):
    """The table of one configuration's rows, each with its figure at each corner, the netlist it
    was simulated on, and the sign-off's status."""
    report = json.loads((Path(run) / "report.json").read_text())
    with open(Path(run) / "spec" / "values.csv", newline="") as handle:
        values = list(csv.DictReader(handle))
    spec = report["checks"].get("spec", {})
    items = {item["name"]: item for item in spec.get("items", [])}
    # Stretch rows gate nothing; the sign-off command reports them as notes, "stretch row NAME, met ...".
    stretch = {}
    for note in spec.get("notes", []):
        words = note.split()
        if note.startswith("stretch row ") and len(words) > 3:
            stretch[words[2].rstrip(",")] = "stretch: " + words[3]
    lines = [f"`{config}`, verdict {report['verdict']}:", "",
             "| row | figure (bench.name) | limit | " + " | ".join(CORNERS) + " | simulated on | status |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows_of(config):
        name = row["name"]
        item = items.get(name, {})
        status = stretch.get(name) or item.get("status", "not judged")
        if "pending" in item:
            status = f"open: {item['pending']}"
        elif status == "pass":
            status = "met"
        by_corner = corner_values(values, name)
        if row.get("samples"):
            figure = figure_value(report, name)
            by_corner = {"tt": f"{figure:.4g}" if figure is not None else "none"}
            by_corner |= {corner: "not run" for corner in CORNERS if corner != "tt"}
        cells = [by_corner.get(corner, "not run" if row.get("corners") and corner not in row["corners"] else "none")
                 for corner in CORNERS]
        source = netlist_of(run, row.get("figure", "").split(".")[0]) if row.get("figure") else "none"
        lines.append(f"| {name} | {row.get('figure', '')} | {limit_text(row)} {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {source} | {status} |")
    return lines


def table(build, pending_file, label):
    lines = [f"Written by `scripts/results_table.py` from {label or f'the sign-off runs in `{build}`'} "
             f"({datetime.date.today().isoformat()}). Each figure is from transistors: the column "
             "'simulated on' says which cells were extracted from their layouts (capacitance only) and "
             "which were schematics (junction areas, estimated wire loads); the run of each row is the "
             "bench its figure names. Status is the sign-off command's; `open` rows stand in "
             "`signoff/pending` with their reason.", ""]
    for name in CONFIGS:
        lines += section(Path(build) / name, f"signoff/{name}.toml") + [""]
    pending = pending_of(pending_file)
    parts = [f"`{key}`: {reason}" for key, reason in pending.items() if ":" not in key]
    if parts:
        lines += ["Other open items of signoff/pending (parts not built yet and figures of the plan not "
                  "met, under keys with no colon): " + "; ".join(parts) + "."]
    return "\n".join(lines).rstrip()


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", default="build/signoff")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--label", default="", help="words naming the run, for the table's heading")
    args = parser.parse_args(argv)
    readme = Path(args.readme).read_text()
    if BEGIN not in readme or END not in readme:
        print(f"results_table.py: {args.readme} has no results markers", file=sys.stderr)
        return 1
    head, _, rest = readme.partition(BEGIN)
    _, _, tail = rest.partition(END)
    Path(args.readme).write_text(head + BEGIN + "\n" + table(args.build, args.pending, args.label) + "\n" + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
