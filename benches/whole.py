"""The whole circuit in steady state, run from a command bench: the deck of benches/main.sp at a
given trim code, written into the run folder and simulated by ngspice in batch.

A command bench (`command = ...` in signoff/ptat_bias.toml) gets from the sign-off tool the
corner's header ($SIGNOFF_HEADER: models, temperature, vdd, seed, options) and the cells
($SIGNOFF_NETLIST: the drawn cells as extracted); the decks here include both, then the top cell
and the bench harness, as main.sp does. Iref is read by benches/post.py's own functions, which
refuse a run whose kick or fast is high or whose vr or out0 is still moving.
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, mean_over, read_wrdata  # noqa: E402
import post  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COLUMNS = post.OUTPUTS + post.STATE + ["i(vsup)"]


class RunError(Exception):
    """A simulation that failed, or whose result can't be read."""


def environment():
    """(header, netlist, run folder, temperature in C) from the sign-off tool's variables."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"not set: {', '.join(missing)} (run through signoff)")
    header, netlist, folder = (Path(os.environ[name]) for name in names[:3])
    for path in (header, netlist):
        if not path.is_file():
            raise RunError(f"{path} is missing")
    return header, netlist, folder, float(os.environ["SIGNOFF_TEMP"])


def main_deck(header, netlist, code, data):
    """benches/main.sp at trim code `code`: 170 us from design values, waveforms to `data`."""
    if not (isinstance(code, int) and 0 <= code <= 31):
        raise RunError(f"trim code {code!r} is not an integer 0..31")
    return "\n".join([
        f"* whole circuit at trim code {code} (benches/whole.py, from benches/main.sp)",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells/ptat_bias.spice'}",
        f".include {ROOT / 'benches/inc/harness.spice'}",
        f".include {ROOT / 'benches/inc/ic.spice'}",
        f".param trim_code = {code}",
        "Vsup vsrc 0 {vdd}",
        "Vck ck01 0 pulse(0 1 0 5n 5n 495n 1u)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save time " + " ".join(COLUMNS),
        "tran 2n 170u 0 20n",
        f"wrdata {data} " + " ".join(COLUMNS),
        ".endc",
        ".end",
        ""])


def run_deck(deck_text, folder, name):
    """Write folder/name.sp, run ngspice in batch on one thread, log to folder/name.log."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", str(deck)], cwd=folder, stdout=out,
                               stderr=subprocess.STDOUT)
    if code != 0:
        raise RunError(f"ngspice failed on {deck} (exit {code}); see {log}")
    bad = [line for line in log.read_text(errors="replace").splitlines()
           if re.match(r"\s*(error|fatal)", line, flags=re.I)
           or any(words in line.lower() for words in
                  ("singular matrix", "timestep too small", "no convergence", "aborted"))]
    if bad:
        raise RunError(f"{name}: {bad[0].strip()} (see {log})")
    return log


def harness_trim_code():
    """The trim code that the whole-circuit decks tie (benches/inc/harness.spice); raises RunError
    unless the harness has exactly one `.param trim_code = N` line."""
    text = (ROOT / "benches" / "inc" / "harness.spice").read_text()
    found = re.findall(r"^\.param\s+trim_code\s*=\s*(\d+)\s*$", text, flags=re.M)
    if len(found) != 1:
        raise RunError("benches/inc/harness.spice: no single `.param trim_code = N` line")
    return int(found[0])


def printed(log, names, deck):
    """Values that an ngspice print wrote as `name = number` in log text, each exactly once;
    raises RunError for a name printed never or twice, or a value that is not finite."""
    values = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, flags=re.M)
        if len(hits) != 1:
            raise RunError(f"{deck}: {name} printed {len(hits)} times (need once)")
        try:
            value = float(hits[0])
        except ValueError as error:
            raise RunError(f"{deck}: {name} = {hits[0]} is not a number") from error
        if not math.isfinite(value):
            raise RunError(f"{deck}: {name} = {hits[0]} is not finite")
        values[name] = value
    return values


def iref_at(code, header, netlist, folder):
    """Steady Iref (A, out0 over the last 20 whole periods) and vr (V) of the whole circuit at trim
    code `code`; raises RunError when the run fails or is not in steady state."""
    data = folder / f"code{code:02d}.dat"
    run_deck(main_deck(header, netlist, code, data), folder, f"code{code:02d}")
    if not data.is_file():
        raise RunError(f"ngspice wrote no {data}")
    try:
        d = read_wrdata(data, ["time"] + COLUMNS)
        t0, t1 = post.steady_state(d, post.whole_end(d["time"]), tag=f"code{code:02d}_")
        return mean_over(d["time"], d["i(vm0)"], t0, t1), mean_over(d["time"], d["v(xdut.vr)"], t0, t1)
    except MeasureError as error:
        raise RunError(f"code {code}: {error}") from error


def iref_at_codes(codes, header, netlist, folder, jobs=4):
    """{code: (Iref, vr)} for several codes, `jobs` ngspice runs at a time (one thread each)."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {code: pool.submit(iref_at, code, header, netlist, folder) for code in codes}
        return {code: future.result() for code, future in futures.items()}
