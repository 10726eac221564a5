"""Conversion and supply bench runs"""

import dataclasses
import functools
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import (bandpost, conversionpost, feedthroughpost, measure, netlist, pulse, pulsepost, quadpost, spice,
               supplypost, vctrlpost)
from .design import ROOT

BENCHES = ROOT / "benches"


def cells(design, quad=None, generator=None):
    """Cell netlists of the block: quad, pulse generator, IF buffer and top cell.

    quad replaces the rendered quad (an extracted netlist, say) and generator the rendered
    pulse generator (a planted fault, say).
    """
    return [
        quad if quad is not None else netlist.render("vband_switch_quad.spice.j2", netlist.quad_context(design)),
        generator if generator is not None else netlist.render("vband_pulse_generator.spice.j2",
                                                               netlist.pulse_context(design)),
        netlist.render("vband_if_buffer.spice.j2", netlist.buffer_context(design)),
        netlist.render("vband_mixer.spice.j2", netlist.mixer_context(design)),
    ]


def _bench(design, bench, corner_name, folder, quad, generator, t_stop, seed=None, t_max=None, replace=()):
    folder = Path(folder)
    parameters = netlist.bench_parameters(design)
    deck = spice.bench_deck(BENCHES / f"{bench}.sp", f"* {bench} bench, corner {corner_name}", design.kit,
                            corner_name, parameters, cells(design, quad, generator), replace=replace,
                            settings={"t_stop": t_stop, "t_max": t_max}, seed=seed)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.spice").write_text(parameters)
    outputs = ([f"band_{index}.raw" for index in range(1, len(design.band_points) + 1)] if bench == "band" else
               [f"{bench}.raw"])
    spice.run(deck, folder, design.kit, outputs=outputs)
    return folder, quadpost.read_parameters(folder / "params.spice")


def run(design, corner_name, folder, quad=None, generator=None, t_stop=None, replace=(), t_max=None):
    """Run the conversion bench at one corner; return its conversionpost Figures with conduction.

    Each (old, new) pair of replace edits one line of the deck.
    """
    folder, parameters = _bench(design, "conversion", corner_name, folder, quad, generator, t_stop, t_max=t_max,
                                replace=replace)
    quad_netlist = cells(design, quad)[0]
    table = pulsepost.conductance_table(design, corner_name, folder / "conductance", quad_netlist)
    record = conversionpost.load(folder / "conversion.raw", parameters)
    return conversionpost.figures(record, design.rf_source_ohm, table)


def run_supply(design, corner_name, folder, quad=None, generator=None, t_stop=None, t_max=None):
    """Run the supply bench at one corner; return its figures and settling."""
    folder, parameters = _bench(design, "supply", corner_name, folder, quad, generator, t_stop, t_max=t_max)
    return supplypost.figures(folder / "supply.raw", parameters)


def run_feedthrough(design, corner_name, folder, quad=None, generator=None, t_stop=None, seed=None, t_max=None):
    """Run the feed-through bench at one corner, as a mismatch sample when a seed is given."""
    folder, parameters = _bench(design, "feedthrough", corner_name, folder, quad, generator, t_stop, seed, t_max)
    return feedthroughpost.figures(feedthroughpost.load(folder / "feedthrough.raw", parameters))


def run_band(design, corner_name, folder, quad=None, generator=None, t_stop=None, t_max=None):
    """Run the band bench at one corner; return its Figures and the points without a figure."""
    folder, parameters = _bench(design, "band", corner_name, folder, quad, generator, t_stop, t_max=t_max)
    return bandpost.figures(folder, parameters)


def run_vctrl(design, corner_name, folder, quad=None, generator=None, t_max=None):
    """Run the VCTRL bench at one corner; return its Figures with the conduction figures of each step."""
    folder, parameters = _bench(design, "vctrl", corner_name, folder, quad, generator, None, t_max=t_max)
    plan = vctrlpost.schedule(folder / "run.sp", parameters)
    record = pulsepost.load(folder / "vctrl.raw", parameters, vctrlpost.SIGNALS)
    table = pulsepost.conductance_table(design, corner_name, folder / "conductance", cells(design, quad)[0])
    return vctrlpost.figures(record, design.rf_source_ohm, plan, design.vctrl, table)


def windows(record, first, count=conversionpost.WINDOWS):
    """The record with its tone windows moved to start at window first, for a warm-up series."""
    starts = [(first + index) * record.window for index in range(count)]
    return dataclasses.replace(record, tone_starts=starts, pulse_bases=[start - 1.0 / record.f_lo for start in starts])


def _job(arguments, keep_going=False):
    bench, design, corner_name, folder, options = arguments
    runner = {"conversion": run, "supply": run_supply, "feedthrough": run_feedthrough, "band": run_band,
              "vctrl": run_vctrl}[bench]
    try:
        return runner(design, corner_name, folder, **options)
    except (measure.MeasureError, spice.SpiceError) as error:
        if not keep_going:
            raise
        return pulse.Failure(str(error))


def run_many(jobs, workers, keep_going=False):
    """Run (bench, design, corner, folder, options) jobs on a fixed number of workers, in order."""
    with ProcessPoolExecutor(max_workers=workers) as pool:
        yield from pool.map(functools.partial(_job, keep_going=keep_going), jobs)
