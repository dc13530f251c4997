"""The command bench `loop` (signoff/ptat_bias.toml): the stability of the IP's two feedback loops
from their loop gain, at the running operating point, at the corner.

    python3 benches/loop.py            (from the project root, under `signoff sim` or `run`)

An AC analysis cannot switch, so C1 and its switches stand as their equivalent resistor
1/(fclk C1) from vr to vss, with the phases static (phi1 and phi2 low: S1 and S2 open). The
runs, each written into the run folder ($SIGNOFF_DIR) and simulated by ngspice, one thread:

  tran   the whole clocked circuit (benches/main.sp at the harness's trim code, benches/whole.py):
         Iref (out0) and vr over the last 20 whole periods, after post.py's steady-state checks
  c1     ptat_core alone at that vr, clocked by bench phases (benches/trim.py's c1_codes deck, one
         code): C1 = charge per period / vr, with its switches' share; Req = 1/(fclk C1)
  ac_lo  the five blocks' loop with Req, fast held low (the running state) and
  ac_hi  fast held high (the amplifier's boosted tail and Rf bypassed, as at power-up): an
         operating point, then each loop broken by a probe (benches/loopgain.py) at one cut
         with the other probe idle, two AC runs a probe:
           local  the amplifier's own loop (vd2 -> OTA -> vcg -> Mo -> vd2), cut at Mo's gate:
                  x = vcg (the OTA's output with Ccg), y = Mo's gate;
           main   the core's loop, cut at M3's gate: x = vgp (M4's diode and Mo's drain),
                  y = M3's gates. With the kick off, M3's gate is the only way back to vn
                  (vn also feeds the amplifier, its tail and the start-up's sensors, so a cut at
                  M2's gates would leave paths around it).
         Kick is held low: the phases are static, so the start-up's clocked packets and its
         clocked bias stop and its start state stays low (checked at the operating point). fast reaches the
         amplifier and the output stage from a bench source; the start-up's own fast output
         drives nothing.
  eq_*   the loop of ac_lo without its probes' AC, in transient from its DC operating point, with
         the clocked pulse bench's two pulses (1 nA for 1 us into vd2, into vr; benches/pulse.sp),
         read as post.py reads that bench (peak, undershoot, settling; on the local loop's own
         error vd2 - vn and on vcg the damping and margin of a two-pole loop): the ringing that
         the circuit of the AC margins gives, beside which the clocked circuit's is recorded.

The cuts need two nodes that are one net in the cells: the bench copies ptat_core and ptat_amp
out of $SIGNOFF_NETLIST (schematic or extracted alike) into ptat_core_cut (M3's units, the pfets
gated by vgp with a terminal on vn, take their gate from a new port m3g) and ptat_amp_cut (Mo,
the nfet gated by vcg between out and inp, takes its gate from a new port mog; vcg becomes a
port). Every other element, wiring capacitance included, is left where it was.

The operating point must be the clocked circuit's: out0 within 5 % of the transient's Iref, or
the bench fails (op_vs_tran_s_pct at each fast setting). The transient runs with fast low, as the
circuit does once started; fast moves only the amplifier's tail and Rf's bypass, not the DC
balance, so the fast-high operating point is held to the same run.

Printed (`name = number`), for each setting s in lo, hi:
  local_fc_s_khz, local_pm_s_deg, local_gm_s_db, local_f180_s_khz, local_t0_s_db,
  local_min_one_plus_t_s
  main_t0_s_db (T at DC, dB; its phase main_t0_s_phase_deg), main_tmax_s (largest |T|),
  main_min_one_plus_t_s (least |1 + T|), main_ncross_s (times |T| passes 1)
and c1_ff, req_mohm, iref_tran_na, vr_tran_mv, iref_op_s_na, vr_op_s_mv, op_vs_tran_s_pct,
kick_op_s_v, fast_st_op_s_v; and eq_<pulse>_<signal>_* (above). The main loop is positive
feedback with |T| < 1 (design review R41). Were it to pass 1 with T(0) positive feedback, the
bench fails (loopgain.margins refuses a phase margin there); were its T(0) negative feedback and
passing 1, main_fc_s_khz, main_pm_s_deg and main_pm_need_s_deg = 45 + 180 fc/fclk (R27: that loop
runs through vr and C1's sampling) are printed.
"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopgain  # noqa: E402
import post  # noqa: E402
import trim  # noqa: E402
import whole  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

FCLK = 1e6                       # the benches' clock (benches/main.sp)
OP_TOL_PCT = 5.0                 # the operating point against the clocked transient
AC_SWEEP = "ac dec 20 1 1g"      # T from 1 Hz (DC) to 1 GHz
LOGIC_LOW = 0.2                  # kick counts as low below this (V), as benches/post.py
PFET = "sky130_fd_pr__pfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"
PROBES = {"local": ("vcg", "mog"), "main": ("vgp", "m3g")}   # probe: (x, y)
SETTINGS = {"lo": 0, "hi": 1}
PULSES = {"vd2pulse": "vd2", "vrpulse": "vr"}    # the clocked pulse bench's two pulses
PULSE_AFTER = 100e-6             # the equivalent circuit's pulse runs end this long after it


class BenchError(RuntimeError):
    """A run that failed, a netlist that can't be cut, or a figure that can't be read."""


def say(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise BenchError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}", flush=True)


# --------------------------------------------------------------------------- the cut cells


def subckt_lines(text, cell):
    """The lines of `.subckt cell ...` to its `.ends`, continuations joined; raises unless it is
    defined exactly once."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    starts = [k for k, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) != 1:
        raise BenchError(f"subcircuit {cell} is defined {len(starts)} times (need once)")
    begin = starts[0]
    for end in range(begin + 1, len(lines)):
        if lines[end].lower().split()[:1] == [".ends"]:
            return lines[begin:end + 1]
    raise BenchError(f"subcircuit {cell} has no .ends")


def cut_gate(lines, new_name, new_ports, model, gate, ends, expect):
    """Copy a subcircuit as `new_name` with `new_ports` added, moving the gate of every MOS of
    `model` whose gate is `gate` and whose drain and source together hold every node of `ends`
    to the first new port. Raises unless exactly `expect` devices move."""
    head = lines[0].split()
    out = [" ".join([head[0], new_name] + head[2:] + new_ports)]
    moved = 0
    for line in lines[1:-1]:
        tok = line.split()
        if (tok and tok[0][:1].lower() == "x" and len(tok) > 5 and tok[5].lower() == model
                and tok[2].lower() == gate and set(ends) <= {tok[1].lower(), tok[3].lower()}):
            tok[2] = new_ports[0]
            line = " ".join(tok)
            moved += 1
        out.append(line)
    out.append(f".ends {new_name}")
    if moved != expect:
        raise BenchError(f"{new_name}: {moved} devices of {model} gated by {gate} between "
                         f"{'/'.join(ends)} (need {expect})")
    return out


def cut_cells(netlist_text):
    """ptat_core_cut (M3's gates on port m3g) and ptat_amp_cut (Mo's gate on port mog, vcg a
    port), as netlist text."""
    core = cut_gate(subckt_lines(netlist_text, "ptat_core"), "ptat_core_cut", ["m3g"], PFET,
                    "vgp", ["vn"], expect=2)
    amp_lines = subckt_lines(netlist_text, "ptat_amp")
    amp = cut_gate(amp_lines, "ptat_amp_cut", ["mog", "vcg"], NFET, "vcg", ["out", "inp"], expect=1)
    return "\n".join(["* ptat_core and ptat_amp, each cut at one gate (benches/loop.py)"]
                     + core + amp) + "\n"


# --------------------------------------------------------------------------- decks


def trim_lines(code):
    return [f"Rt{k} {'vdd' if (code >> k) & 1 else '0'} trim{k} 1k" for k in range(5)]


def probe_runs(tag):
    """Control lines: an operating point, then the two AC runs of each probe."""
    lines = ["op",
             "print v(vr) v(vn) v(vgp) v(vd2) v(vcg) i(vm0) v(kick) v(fast_st)",
             "let op_vr = v(vr)", "let op_out0 = i(vm0)", "let op_kick = v(kick)",
             "let op_fast_st = v(fast_st)",
             "print op_vr op_out0 op_kick op_fast_st"]
    for probe, (x, y) in PROBES.items():
        for run, (e, j) in (("v", (1, 0)), ("i", (0, 1))):
            lines += [f"alter @vp_{probe}[acmag] = {e}", f"alter @ip_{probe}[acmag] = {j}",
                      AC_SWEEP,
                      f"let xr = real(v({x}))", f"let xi = imag(v({x}))",
                      f"let yr = real(v({y}))", f"let yi = imag(v({y}))",
                      f"let ir = real(i(vp_{probe}))", f"let ii = imag(i(vp_{probe}))",
                      f"wrdata {probe}_{run}_{tag}.dat xr xi yr yi ir ii"]
        lines += [f"alter @vp_{probe}[acmag] = 0", f"alter @ip_{probe}[acmag] = 0"]
    return lines


def ac_deck(header, netlist, cut, code, req, vr0, fast):
    """The loop with C1 as Req and both probes: an operating point, then each probe's AC runs."""
    return equivalent_deck(header, netlist, cut, code, req, vr0, fast,
                           f"* loop gain of ptat_bias, fast held {'high' if fast else 'low'} "
                           "(benches/loop.py)", [], probe_runs("hi" if fast else "lo"))


def pulse_deck(header, netlist, cut, code, req, vr0, node, data):
    """The same loop (C1 as Req, fast low), 1 nA for 1 us into `node` at post.PULSE_AT, as the
    clocked pulse bench (benches/pulse.sp) gives it; waveforms to `data`."""
    at = f"{post.PULSE_AT:.6g}"
    return equivalent_deck(
        header, netlist, cut, code, req, vr0, 0,
        f"* ptat_bias with C1 as its resistor, fast low: 1 nA for 1 us into {node} (benches/loop.py)",
        [f"Ipulse 0 {node} dc 0 pulse(0 1n {at} 5n 5n 995n 1)"],
        ["save time v(vd2) v(vn) v(vcg) i(vm0)",
         f"tran 20n {post.PULSE_AT + PULSE_AFTER:.6g} 0 20n",
         f"wrdata {data} v(vd2) v(vn) v(vcg) i(vm0)"])


def equivalent_deck(header, netlist, cut, code, req, vr0, fast, title, extra, control):
    return "\n".join([
        title,
        "* C1 and its switches as their equivalent resistor 1/(fclk C1): an AC analysis cannot",
        "* switch. Phases static (phi1, phi2 low: S1, S2 open; the start-up's clocked packets stop",
        "* and its start state stays low). Probes: Vp_x/Ip_x at each cut, idle unless altered.",
        f".include {header}",
        f".include {netlist}",
        f".include {cut}",
        "Vsup vsrc 0 {vdd}",
        "Rsup vsrc vdd 10",
        "Rp1 0 phi1 1k", "Rp1b vdd phi1b 1k", "Rp2 0 phi2 1k", "Rp2b vdd phi2b 1k",
        *trim_lines(code),
        f"Req vr 0 {req:.6g}",
        f"Vfast fastin 0 {'{vdd}' if fast else '0'}",
        "xcore vdd 0 phi1 phi1b phi2 phi2b vgp vn vd2 vr trim0 trim1 trim2 trim3 trim4 m3g ptat_core_cut",
        "xamp  vdd 0 vd2 vn vgp vbn fastin mog vcg ptat_amp_cut",
        "xst   vdd 0 vn vr vgp vgn vcn vbn phi1b phi2 phi2b kick fast_st ptat_startup",
        "xout  vdd 0 vgp fastin vgn vcn out0 out1 out2 out3 ptat_output",
        "Vp_local mog vcg dc 0 ac 0",
        "Ip_local 0 vcg dc 0 ac 0",
        "Vp_main m3g vgp dc 0 ac 0",
        "Ip_main 0 vgp dc 0 ac 0",
        *extra,
        *[f"Vl{k} vl{k} 0 {{vdd}}\nXL{k} ld{k} ld{k} vl{k} vl{k} {PFET} w=4 l=2 nf=1 "
          f"ad={{4*0.29}} as={{4*0.29}} pd={{2*(4+0.29)}} ps={{2*(4+0.29)}}\nVm{k} ld{k} out{k} 0"
          for k in range(4)],
        "* design values of the slow nodes (benches/inc/ic.spice), vr from the clocked run; the",
        "* start-up's latch at rest (with static phases it has two DC solutions)",
        f".nodeset v(vr)={vr0:.6g} v(vn)=0.41 v(vd2)=0.41 v(vcg)=0.92 v(mog)=0.92 "
        "v(vgp)={vdd-1.04} v(m3g)={vdd-1.04} v(xout.vgpf)={vdd-1.04} v(xst.st)=0 v(xst.stb)={vdd} v(xst.sq)=0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
        ""])


# --------------------------------------------------------------------------- reading


def probe_gain(folder, probe, tag):
    """(frequency, T) of one probe at one fast setting, from its two runs' files."""
    cols = ["frequency", "xr", "xi", "yr", "yi", "ir", "ii"]
    try:
        v = read_wrdata(folder / f"{probe}_v_{tag}.dat", cols)
        i = read_wrdata(folder / f"{probe}_i_{tag}.dat", cols)
    except MeasureError as error:
        raise BenchError(f"{probe}: {error}") from error
    if v["frequency"].shape != i["frequency"].shape or np.any(v["frequency"] != i["frequency"]):
        raise BenchError(f"{probe}: the two runs' frequencies differ")
    t = loopgain.loop_gain(v["xr"] + 1j * v["xi"], v["yr"] + 1j * v["yi"], i["ir"] + 1j * i["ii"])
    return v["frequency"], t


def run_setting(header, netlist, cut, folder, code, req, vr0, iref_tran, tag, fast):
    log = whole.run_deck(ac_deck(header, netlist, cut, code, req, vr0, fast), folder,
                         f"ac_{tag}").read_text(errors="replace")
    op = whole.printed(log, ["op_vr", "op_out0", "op_kick", "op_fast_st"], f"ac_{tag}")
    say(f"iref_op_{tag}_na", 1e9 * op["op_out0"])
    say(f"vr_op_{tag}_mv", 1e3 * op["op_vr"])
    say(f"kick_op_{tag}_v", op["op_kick"])
    say(f"fast_st_op_{tag}_v", op["op_fast_st"])
    dev = 100.0 * (op["op_out0"] / iref_tran - 1.0)
    say(f"op_vs_tran_{tag}_pct", dev)
    if op["op_kick"] > LOGIC_LOW:
        raise BenchError(f"ac_{tag}: kick is {op['op_kick']:.3g} V at the operating point (not low)")
    if abs(dev) > OP_TOL_PCT:
        raise BenchError(f"ac_{tag}: out0 at the operating point is {dev:+.2f} % off the clocked "
                         f"transient's Iref (limit {OP_TOL_PCT} %): another operating point")
    freq, t = probe_gain(folder, "local", tag)
    m = loopgain.margins(freq, t)
    say(f"local_t0_{tag}_db", m["t0_db"])
    say(f"local_min_one_plus_t_{tag}", m["min_one_plus_t"])
    if "fc_hz" not in m:
        raise BenchError(f"ac_{tag}: the local loop's |T| never passes 1 (T(0) {m['t0_db']:.1f} dB)")
    say(f"local_fc_{tag}_khz", 1e-3 * m["fc_hz"])
    say(f"local_pm_{tag}_deg", m["pm_deg"])
    if "gm_db" not in m:
        raise BenchError(f"ac_{tag}: the local loop's phase does not pass -180 deg up to "
                         f"{freq[-1]:.3g} Hz: no gain margin read")
    say(f"local_gm_{tag}_db", m["gm_db"])
    say(f"local_f180_{tag}_khz", 1e-3 * m["f180_hz"])
    freq, t = probe_gain(folder, "main", tag)
    m = loopgain.margins(freq, t)
    say(f"main_t0_{tag}_db", m["t0_db"])
    say(f"main_t0_{tag}_phase_deg", m["t0_phase_deg"])
    say(f"main_tmax_{tag}", m["tmax"])
    say(f"main_min_one_plus_t_{tag}", m["min_one_plus_t"])
    say(f"main_ncross_{tag}", m.get("n_cross", 0))
    if "fc_hz" in m:
        say(f"main_fc_{tag}_khz", 1e-3 * m["fc_hz"])
        say(f"main_pm_{tag}_deg", m["pm_deg"])
        say(f"main_pm_need_{tag}_deg", 45.0 + 180.0 * m["fc_hz"] / FCLK)


def equivalent_pulses(header, netlist, cut, folder, code, req, vr0):
    """The clocked pulse bench's two pulses on the circuit whose loop gain the AC runs read (C1 as
    Req, fast low), each from its DC operating point: its ringing is the one the AC margins
    imply, for benches/pulse.sp's clocked answer to be held against. Read by post.py's own
    pulse_response, the DC operating point standing as the twin; printed as eq_<pulse>_<signal>_*."""
    for pulse, node in PULSES.items():
        data = folder / f"eq_{pulse}.dat"
        whole.run_deck(pulse_deck(header, netlist, cut, code, req, vr0, node, data.name), folder,
                       f"eq_{pulse}")
        try:
            d = read_wrdata(data, ["time", "v(vd2)", "v(vn)", "v(vcg)", "i(vm0)"])
        except MeasureError as error:
            raise BenchError(f"eq_{pulse}: {error}") from error
        t = d["time"]
        signals = {"vd2": d["v(vd2)"], "vd2vn": d["v(vd2)"] - d["v(vn)"], "vcg": d["v(vcg)"],
                   "out0": d["i(vm0)"]}
        for signal, scale, unit in post.PULSE_SIGNALS:
            x = signals[signal]
            twin = np.full_like(x, float(np.interp(post.PULSE_AT, t, x)))
            post.pulse_response(t, x, twin, f"eq_{pulse}_{signal}", scale, unit,
                                margin=(pulse, signal) in post.PULSE_MARGIN)


def main():
    header, netlist, folder, _ = whole.environment()
    code = whole.harness_trim_code()
    cut = folder / "cut_cells.spice"
    cut.write_text(cut_cells(netlist.read_text()))
    iref_tran, vr_tran = whole.iref_at(code, header, netlist, folder)
    say("iref_tran_na", 1e9 * iref_tran)
    say("vr_tran_mv", 1e3 * vr_tran)
    c1 = trim.c1_by_code(header, netlist, folder, vr_tran, codes=[code], name="c1")[code]
    say("c1_ff", 1e15 * c1)
    req = 1.0 / (FCLK * c1)
    say("req_mohm", 1e-6 * req)
    for tag, fast in SETTINGS.items():
        run_setting(header, netlist, cut, folder, code, req, vr_tran, iref_tran, tag, fast)
    equivalent_pulses(header, netlist, cut, folder, code, req, vr_tran)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, whole.RunError, loopgain.LoopError, MeasureError, OSError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        sys.exit(1)
