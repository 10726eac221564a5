"""Wiring capacitance of the quad's buses"""

import re
from pathlib import Path

CELL = "vband_switch_quad"
PORTS = ("RFP", "RFN", "IFP", "IFN", "LOP", "LON", "VSS")
PAIRS = (("RFP", "RFN"), ("IFP", "IFN"))
LIMIT = 0.10

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([fpnum]?)$")


class BusError(Exception):
    pass


def _value(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise BusError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def _net(node, where):
    """Name the port whose wiring a node of the extracted netlist belongs to."""
    net = node.split("__")[0]
    if net not in PORTS:
        raise BusError(f"{where}: node {node!r} belongs to no port of {CELL}")
    return net


def to_vss(path):
    """Sum the extracted capacitance from every node of each signal port to VSS, in farads."""
    path = Path(path)
    if not path.is_file():
        raise BusError(f"{path}: no extracted netlist")
    totals = {port: 0.0 for port in PORTS if port != "VSS"}
    seen = {port: False for port in totals}
    opened = closed = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].lower()
        if fields[0].lower() == ".subckt":
            if len(fields) < 2 or fields[1] != CELL or opened:
                raise BusError(f"{where}: expected one .subckt {CELL}")
            missing = set(PORTS) - set(fields[2:])
            if missing:
                raise BusError(f"{where}: {CELL} has no port {', '.join(sorted(missing))}")
            opened = True
        elif fields[0].lower() == ".ends":
            closed = opened
        elif not opened or closed:
            raise BusError(f"{where}: line outside the {CELL} subcircuit")
        elif kind == "x":
            continue
        elif kind in "rc" and len(fields) == 4:
            value = _value(fields[3], where)
            if kind == "r":
                continue
            if value < 0:
                raise BusError(f"{where}: negative capacitance {fields[3]}")
            nets = {_net(fields[1], where), _net(fields[2], where)}
            if len(nets) == 2 and "VSS" in nets:
                (net,) = nets - {"VSS"}
                totals[net] += value
                seen[net] = True
        else:
            raise BusError(f"{where}: cannot read {line.strip()!r}")
    if not closed:
        raise BusError(f"{path}: no complete {CELL} subcircuit")
    absent = [net for pair in PAIRS for net in pair if not seen[net]]
    if absent:
        raise BusError(f"{path}: no capacitance from {', '.join(absent)} to VSS")
    return totals


def mismatch(first, second):
    """Relative difference of two capacitances, taken on the smaller."""
    if min(first, second) <= 0:
        raise BusError(f"capacitances must be positive, not {first} and {second}")
    return abs(first - second) / min(first, second)


def check(totals, limit=LIMIT):
    """Return one line for each bus pair whose capacitances to VSS lie more than the limit apart."""
    failures = []
    for first, second in PAIRS:
        if first not in totals or second not in totals:
            raise BusError(f"no capacitance of {first} or {second}")
        apart = mismatch(totals[first], totals[second])
        if apart > limit:
            failures.append(f"{first} {totals[first] * 1e15:.3f} fF and {second} {totals[second] * 1e15:.3f} fF "
                            f"to VSS lie {apart:.1%} apart, more than {limit:.0%}")
    return failures
