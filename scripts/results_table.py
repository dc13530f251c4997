"""Write the README's table of results from the last whole sign-off run.

    python3 scripts/results_table.py [--run build/signoff/ptat_bias] [--readme README.md]

Reads, from the run folder that `signoff run signoff/ptat_bias.toml` leaves: report.json (each
row's status as the sign-off command judged it, and its worst figure) and spec/values.csv (each
row's figure at each corner and condition). Reads the limits from the configuration's files and
the open items from signoff/pending. Replaces the part of the README between the results markers.
It judges nothing itself: statuses are the sign-off command's.
"""

import argparse
import csv
import datetime
import json
import sys
import tomllib
from pathlib import Path

BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"
CORNERS = ["tt", "ss_cold", "ff_hot"]


def rows_of(config):
    """The [[spec]] rows of a configuration and the files it includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    found = []
    for include in [data.get("include")] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows_of(include)
    return found + data.get("spec", [])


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


def table(run, config, pending_file, label):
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
    pending = pending_of(pending_file)
    lines = [f"Written by `scripts/results_table.py` from {label or f'the sign-off run in `{run}`'} (verdict "
             f"{report['verdict']}, {datetime.date.today().isoformat()}): every figure is from the "
             "transistor-level schematics (junction areas, estimated wire loads; no block is drawn yet); "
             "the run of each row is the bench its figure names. Status is the sign-off command's; "
             "`open` rows stand in `signoff/pending` with their reason.", "",
             "| row | figure (bench.name) | limit | " + " | ".join(CORNERS) + " | status |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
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
            figure = report["figures"].get(f"spec.{name}")
            by_corner = {"tt": f"{figure:.4g}" if figure is not None else "none"}
            by_corner |= {corner: "not run" for corner in CORNERS if corner != "tt"}
        cells = [by_corner.get(corner, "not run" if row.get("corners") and corner not in row["corners"] else "none")
                 for corner in CORNERS]
        lines.append(f"| {name} | {row.get('figure', '')} | {limit_text(row)} {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {status} |")
    parts = [f"`{key}`: {reason}" for key, reason in pending.items() if ":" not in key]
    if parts:
        lines += ["", "Other open items of signoff/pending (parts not built yet and figures of the plan not "
                  "met, under keys with no colon): " + "; ".join(parts) + "."]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/ptat_bias")
    parser.add_argument("--config", default="signoff/ptat_bias.toml")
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
    Path(args.readme).write_text(head + BEGIN + "\n" + table(args.run, args.config, args.pending, args.label) + "\n" + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
