"""Pulse bench runs"""

import copy
import functools
import math
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import measure, netlist, pulsepost, spice
from .design import ROOT
from .quadpost import LEVEL_RESOLUTION_V, LEVEL_TOLERANCE_V, TONE_RESOLUTION_DB

BENCH = ROOT / "benches" / "pulse.sp"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def run(design, corner_name, folder, cells=None, generator=None, t_stop=None, replace=(), reference=False,
        t_max=None):
    """Run the pulse bench for one sizing at one corner; return its pulsepost Figures.

    cells replaces the rendered schematic quad and generator the rendered pulse generator,
    and each (old, new) pair of replace edits one line of the bench. With reference, the
    quad bench also runs under ideal trapezoids of the measured LOP pulse.
    """
    folder = Path(folder)
    parameters = netlist.bench_parameters(design)
    if cells is None:
        cells = netlist.render("vband_switch_quad.spice.j2", netlist.quad_context(design))
    if generator is None:
        generator = netlist.render("vband_pulse_generator.spice.j2", netlist.pulse_context(design))
    deck = spice.bench_deck(BENCH, f"* pulse bench, corner {corner_name}", design.kit, corner_name, parameters,
                            [cells, generator], replace, {"t_stop": t_stop, "t_max": t_max})

    # Bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.spice").write_text(parameters)
    spice.run(deck, folder, design.kit, outputs=["pulse.raw"])

    # Figures, conduction and reference
    table = pulsepost.conductance_table(design, corner_name, folder / "conductance", cells)
    record = pulsepost.load(folder / "pulse.raw", pulsepost.read_parameters(folder / "params.spice"))
    measured = pulsepost.figures(record, table)
    if reference:
        trapezoid, reason = pulsepost.reference(design, corner_name, folder / "trapezoid", cells, measured.values)
        if trapezoid is None:
            measured.notes.append(f"no trapezoid figures, because {reason}")
        else:
            quad_values, quad_judged = trapezoid
            measured.values["trapezoid_gain_db"] = quad_values["gain_db"]
            measured.values["gain_against_trapezoid_db"] = measured.values["gain_db"] - quad_values["gain_db"]
            measured.judged.update({f"trapezoid {name}": result for name, result in quad_judged.items()})
    return measured


def with_vctrl(design, vctrl):
    """Return a copy of a sizing with another duty control voltage."""
    changed = copy.copy(design)
    changed.pulse = dict(design.pulse, vctrl_v=vctrl)
    changed.vctrl = vctrl
    return changed


@dataclass
class Failure:
    """A run that gave no figures, and why."""

    reason: str


def _job(arguments, keep_going=False):
    design, corner_name, folder, options = arguments
    try:
        return run(design, corner_name, folder, **options)
    except (measure.MeasureError, spice.SpiceError) as error:
        if not keep_going:
            raise
        return Failure(str(error))


def run_many(jobs, workers, keep_going=False):
    """Run (design, corner, folder, options) jobs on a fixed number of workers, in order.

    With keep_going, a run that fails gives a Failure in place of its figures.
    """
    with ProcessPoolExecutor(max_workers=workers) as pool:
        yield from pool.map(functools.partial(_job, keep_going=keep_going), jobs)


def number(text):
    """Value of a SPICE number such as 8n or 0.2p."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise spice.SpiceError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def bench_parameter(name, path=BENCH):
    """Value of one plain .param line of the bench."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"{path}: no such deck")
    found = re.findall(rf"^\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(),
                       re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise spice.SpiceError(f"{path}: {len(found)} lines of .param {name}, not one")
    return number(found[0])


# Settling of a window series

def _settled(series, **rule):
    try:
        return measure.settled(series, **rule)
    except measure.MeasureError as error:
        unit = "V" if "absolute" in rule else "dB"
        return measure.Settling(False, math.nan, unit, str(error))


def judge(series, emf):
    """Settling of successive windows by the pulse bench's own rules.

    series maps each generator ("lop", "lon") to its lists "current", "bias", "base",
    "high" and "low", and "if_tone" to the IF tone magnitudes. A window that could not
    be measured holds nan and fails its quantity.
    """
    judged = {}
    for generator in pulsepost.GENERATORS:
        values = series[generator]
        judged[f"{generator} supply current"] = _settled(
            values["current"], tolerance_db=pulsepost.CURRENT_TOLERANCE_DB,
            resolution=pulsepost.CURRENT_RESOLUTION_DB)
        for node in ("bias", "base"):
            judged[f"{generator} {node} level"] = _settled(
                values[node], absolute=LEVEL_TOLERANCE_V, resolution=LEVEL_RESOLUTION_V)
        for edge in ("high", "low"):
            judged[f"{generator} pulse {edge} level"] = _settled(
                values[edge], absolute=pulsepost.EDGE_TOLERANCE_V, resolution=pulsepost.EDGE_RESOLUTION_V)
    judged["IF tone"] = _settled(series["if_tone"], floor=1e-6 * emf, resolution=TONE_RESOLUTION_DB)
    return judged


def part(series, first, count):
    """The windows first to first + count - 1 of a series."""
    piece = {generator: {name: values[first:first + count] for name, values in series[generator].items()}
             for generator in pulsepost.GENERATORS}
    piece["if_tone"] = series["if_tone"][first:first + count]
    return piece


def settled_from(series, emf, count=pulsepost.WINDOWS):
    """First window from which count successive windows pass the judge, or None."""
    total = len(series["if_tone"])
    for first in range(total - count + 1):
        if all(result.ok for result in judge(part(series, first, count), emf).values()):
            return first
    return None
