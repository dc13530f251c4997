"""Reads C1 and CA out of a ptat_core netlist: the schematic (cells/ptat_core.spice) or the form
that Magic extracts (flat, devices X0.., wire capacitors Cw.., the lines that signoff gathers into
$SIGNOFF_NETLIST under "* ptat_core, extracted by Magic").

C1's top plate is found by its switches, not by its name: the node that a transistor gated by
phi1 joins to vr and a transistor gated by phi2 joins to vss. Trim group k is the node that a
transistor gated by trimk joins to that top plate; only the groups whose bit of the code is 1
count. C1 is then every MIM unit from those nodes to vss, plus every wire capacitor with exactly
one end on them. CA is every MIM unit from vr to vss, plus the wire capacitors on vr (those to C1's
nodes excepted). Device capacitances (junctions, overlaps) are left to the charge-injection block
run, which measures them with the rest.

Anything the reader does not understand (no ptat_core, a MIM unit with a size that is not a
number, a C1 top plate not found or found twice, a trim pin with no switch to C1, a resistor in
the cell) raises NetlistError: it never returns a partial reading.
"""

import re
from dataclasses import dataclass, field

MIM = "sky130_fd_pr__cap_mim_m3_1"
FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
TRIM_BITS = 5

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(ValueError):
    """A netlist from which C1 or CA cannot be read."""


def spice_number(text):
    """A SPICE number with an optional scale suffix (3f, 2.5p, 1meg, 6.27887e-15); raises on
    anything else ({w*2}, nan, an empty string)."""
    match = _NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)
    return value


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    params: dict = field(default_factory=dict)
    value: str = ""


def _logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped, lower case."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]", " " + line)[0].strip()  # inline comments: ' $ ...' or ' ; ...'
        if not line:
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError("a continuation line opens the netlist")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return [line.lower() for line in out]


def read_subckt(text, cell):
    """The ports and elements of subcircuit `cell` in netlist text."""
    lines = _logical_lines(text)
    starts = [k for k, line in enumerate(lines)
              if line.split()[0] == ".subckt" and len(line.split()) > 1 and line.split()[1] == cell]
    if len(starts) != 1:
        raise NetlistError(f"subcircuit {cell} defined {len(starts)} times (need exactly once)")
    begin = starts[0]
    ports = [tok for tok in lines[begin].split()[2:] if "=" not in tok]
    elements = []
    for line in lines[begin + 1:]:
        tokens = line.split()
        head = tokens[0]
        if head.startswith(".ends"):
            return ports, elements
        if head.startswith("."):
            raise NetlistError(f"{cell}: unexpected control line inside the subcircuit: {line!r}")
        elements.append(_element(tokens, cell))
    raise NetlistError(f"{cell}: no .ends")


def _element(tokens, cell):
    name = tokens[0]
    kind = name[0]
    if kind == "x":
        plain = [tok for tok in tokens[1:] if "=" not in tok]
        if len(plain) < 2:
            raise NetlistError(f"{cell}: instance {name} has no nodes or no model")
        params = {}
        for tok in tokens[1:]:
            if "=" in tok:
                key, _, value = tok.partition("=")
                if not key or not value:
                    raise NetlistError(f"{cell}: garbled parameter {tok!r} on {name}")
                params[key] = value
        return Element(name, plain[:-1], model=plain[-1], params=params)
    if kind == "c":
        if len(tokens) < 4:
            raise NetlistError(f"{cell}: capacitor {name} needs two nodes and a value")
        return Element(name, tokens[1:3], value=tokens[3])
    if kind in "m":
        raise NetlistError(f"{cell}: bare MOS element {name}: the kit's devices are subcircuits (X)")
    if kind == "r":
        raise NetlistError(f"{cell}: resistor {name}: a resistive extraction splits C1's top plate, "
                           f"which this reader does not follow")
    return Element(name, tokens[1:])


def _param_number(element, key):
    if key not in element.params:
        raise NetlistError(f"{element.name}: no {key}=")
    value = spice_number(element.params[key])
    if not value > 0:
        raise NetlistError(f"{element.name}: {key}={element.params[key]} is not positive")
    return value


def _count(element):
    count = 1.0
    for key in ("m", "mult"):
        if key in element.params:
            count *= _param_number(element, key)
    if count != int(count):
        raise NetlistError(f"{element.name}: a fractional multiplier {count}")
    return int(count)


@dataclass
class CapReading:
    """What the netlist says of C1 and CA; the MIM units' values come from a simulation."""
    top: str                    # C1's top-plate node
    groups: dict                # trim bit -> (nodes, on) for the trim groups found
    c1_units: dict              # (w, l) in um -> count, MIM units of C1 (base and on-groups)
    c1_wire: float              # F, wire capacitors with one end on C1's nodes
    ca_units: dict              # (w, l) -> count, MIM units from vr to vss
    ca_wire: float              # F, wire capacitors on vr (to C1's nodes excepted)
    base_units: int             # MIM units on the top plate itself
    group_units: dict           # trim bit -> MIM units on that group's node

    def describe(self):
        on = [k for k, (_, state) in sorted(self.groups.items()) if state]
        return (f"C1 top {self.top}: {self.base_units} base units, groups on {on or 'none'} "
                f"({sum(self.c1_units.values())} units), wire {self.c1_wire * 1e15:.3g} fF; "
                f"CA {sum(self.ca_units.values())} units, wire {self.ca_wire * 1e15:.3g} fF")


def _fets(elements, cell):
    out = []
    for e in elements:
        if e.name[0] == "x" and e.model in FETS:
            if len(e.nodes) != 4:
                raise NetlistError(f"{cell}: transistor {e.name} has {len(e.nodes)} nodes, not 4")
            out.append(e)
    return out


def _switched(fets, gate, fixed):
    """Nodes that a transistor gated by `gate` joins to node `fixed`."""
    nodes = set()
    for e in fets:
        d, g, s, _ = e.nodes
        if g == gate and fixed in (d, s) and d != s:
            nodes.add(s if d == fixed else d)
    return nodes


def read_caps(text, code, cell="ptat_core"):
    """Read C1 (at trim code `code`, 0..31) and CA from the netlist text."""
    if not (isinstance(code, int) and 0 <= code < 2 ** TRIM_BITS):
        raise NetlistError(f"trim code {code!r} is not a whole number 0..31")
    ports, elements = read_subckt(text, cell)
    for need in ("vss", "vr", "phi1", "phi2"):
        if need not in ports:
            raise NetlistError(f"{cell}: no port {need} (ports {ports})")
    known = set(FETS) | {MIM}
    for e in elements:
        if e.name[0] == "x" and e.model not in known:
            raise NetlistError(f"{cell}: instance {e.name} of {e.model}: not a kit device this reader "
                               f"knows (a hierarchical netlist?)")
    fets = _fets(elements, cell)

    top = _switched(fets, "phi1", "vr") & _switched(fets, "phi2", "vss")
    if len(top) != 1:
        raise NetlistError(f"{cell}: C1's top plate (switched to vr by phi1 and to vss by phi2) "
                           f"found {len(top)} times: {sorted(top)}")
    top = top.pop()

    groups = {}
    trim_ports = [p for p in ports if re.fullmatch(r"trim\d+", p)]
    if trim_ports and sorted(trim_ports) != [f"trim{k}" for k in range(TRIM_BITS)]:
        raise NetlistError(f"{cell}: trim ports {trim_ports}, expected trim0..trim{TRIM_BITS - 1}")
    if not trim_ports and code != 0 and any(p.startswith("trim") for p in ports):
        raise NetlistError(f"{cell}: garbled trim ports {ports}")
    for k in range(TRIM_BITS if trim_ports else 0):
        nodes = _switched(fets, f"trim{k}", top)
        if not nodes:
            raise NetlistError(f"{cell}: trim group {k}: no node switched to {top} by trim{k}")
        groups[k] = (tuple(sorted(nodes)), bool((code >> k) & 1))

    group_of = {}
    for k, (nodes, _) in groups.items():
        for node in nodes:
            if node in group_of or node in (top, "vss", "vr"):
                raise NetlistError(f"{cell}: node {node} switched to {top} by two trim pins or "
                                   f"is not a group's own node")
            group_of[node] = k
    on_nodes = {top} | {node for nodes, on in groups.values() if on for node in nodes}
    c1_units, ca_units = {}, {}
    base_units = 0
    group_units = {k: 0 for k in groups}
    c1_wire = ca_wire = 0.0
    for e in elements:
        if e.name[0] == "x" and e.model == MIM:
            if len(e.nodes) != 2:
                raise NetlistError(f"{cell}: MIM {e.name} has {len(e.nodes)} nodes, not 2")
            a, b = e.nodes
            if a == b:
                continue                                    # a dummy unit
            size = (_param_number(e, "w"), _param_number(e, "l"))
            count = _count(e)
            ends = {a, b}
            if ends & ({top} | set(group_of)):
                plate = (ends - {"vss"}).pop() if "vss" in ends else None
                if plate is None:
                    raise NetlistError(f"{cell}: MIM {e.name} joins {a} and {b}: C1's units must "
                                       f"have their bottom plate at vss")
                if plate == top:
                    base_units += count
                else:
                    group_units[group_of[plate]] += count
                if plate in on_nodes:
                    c1_units[size] = c1_units.get(size, 0) + count
            elif ends == {"vr", "vss"}:
                ca_units[size] = ca_units.get(size, 0) + count
        elif e.name[0] == "c":
            value = spice_number(e.value)
            if not value >= 0:
                raise NetlistError(f"{cell}: capacitor {e.name} = {e.value} is negative")
            a, b = e.nodes
            inside = (a in on_nodes) + (b in on_nodes)
            if inside == 1:
                c1_wire += value
            elif inside == 0 and "vr" in (a, b) and a != b:
                ca_wire += value
    if base_units == 0:
        raise NetlistError(f"{cell}: no MIM unit on C1's top plate {top}")
    for k, units in group_units.items():
        if units == 0:
            raise NetlistError(f"{cell}: trim group {k} ({', '.join(groups[k][0])}) has no MIM unit")
    if not ca_units:
        raise NetlistError(f"{cell}: no MIM unit from vr to vss (CA)")
    return CapReading(top, groups, c1_units, c1_wire, ca_units, ca_wire, base_units, group_units)


def read_caps_file(path, code, cell="ptat_core"):
    try:
        with open(path, "r", encoding="utf-8", errors="strict") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as exc:
        raise NetlistError(f"{path}: cannot read ({exc})") from exc
    return read_caps(text, code, cell)
