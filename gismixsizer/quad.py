"""Quad bench runs"""

import copy
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import netlist, quadpost, spice
from .design import ROOT

BENCH = ROOT / "benches" / "quad.sp"


def run(design, corner_name, folder, t_max=None, t_stop=None, cells=None, replace=()):
    """Run the quad bench for one sizing at one corner; return its figures and settling.

    cells replaces the rendered schematic (an extracted netlist, say), and each
    (old, new) pair of replace edits one line of the bench.
    """
    folder = Path(folder)
    parameters = netlist.bench_parameters(design)
    if cells is None:
        cells = netlist.render("vband_switch_quad.spice.j2", netlist.quad_context(design))
    deck = spice.bench_deck(BENCH, f"* quad bench, corner {corner_name}", design.kit, corner_name, parameters,
                            [cells], replace, {"t_max": t_max, "t_stop": t_stop})
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.spice").write_text(parameters)
    spice.run(deck, folder, design.kit, outputs=["quad.raw"])
    return quadpost.figures(folder / "quad.raw", quadpost.read_parameters(folder / "params.spice"))


def variant(design, **changes):
    """Return a copy of a sizing with some values changed."""
    changed = copy.copy(design)
    for name, value in changes.items():
        if not hasattr(changed, name):
            raise AttributeError(f"sizing has no value '{name}'")
        setattr(changed, name, value)
    return changed


def _job(arguments):
    design, corner_name, folder, options = arguments
    values, judged = run(design, corner_name, folder, **options)
    return values, {name: result.ok for name, result in judged.items()}


def run_many(jobs, workers):
    """Run (design, corner, folder, options) jobs on a fixed number of workers, in order."""
    with ProcessPoolExecutor(max_workers=workers) as pool:
        yield from pool.map(_job, jobs)
