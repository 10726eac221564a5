"""Figures of the VCTRL bench"""

import dataclasses
import os
import sys
from pathlib import Path

from . import conversionpost, measure, npnmodels, pulse, pulsepost, spice
from .design import ROOT, DesignError
from .modelstudy import StudyError
from .quadpost import read_parameters

SIGNALS = ["v(vctrl)", *conversionpost.SIGNALS]
# A step's VCTRL must lie this close to its planned value
STEP_TOLERANCE_V = 1e-3
# Figures of the conversion bench printed for each step, with the step's number in the name
STEP_FIGURES = {"gain_db": "gain_{}_db", "lop_duty": "lop_duty_{}", "lop_rise_ps": "lop_rise_{}_ps",
                "lop_conduction_duty": "lop_conduction_duty_{}", "lop_conduction_rise_ps": "lop_conduction_rise_{}_ps",
                "current_ma": "current_{}_ma"}


def schedule(deck, parameters):
    """Return (end time, planned VCTRL) of each step, from the deck's step parameters.

    The steps run down from vctrl_high to vctrl_low.
    """
    try:
        count = pulse.bench_parameter("vctrl_steps", deck)
        first = pulse.bench_parameter("t_first", deck)
        hold = pulse.bench_parameter("t_hold", deck)
    except spice.SpiceError as error:
        raise measure.MeasureError(str(error)) from None
    for name in ("vctrl_low", "vctrl_high", "vctrl"):
        if name not in parameters:
            raise measure.MeasureError(f"parameter {name} is missing")
    if count != int(count) or count < 2 or not (first > 0 and hold > 0):
        raise measure.MeasureError(f"{deck}: vctrl_steps must be a whole number of at least 2 and the step times "
                                   "positive")
    low, high = parameters["vctrl_low"], parameters["vctrl_high"]
    count = int(count)
    return [(first + index * hold, high - index * (high - low) / (count - 1)) for index in range(count)]


def step_record(record, end):
    """The record with its windows ending at end."""
    starts = [end - (pulsepost.WINDOWS - index) * record.window for index in range(pulsepost.WINDOWS)]
    if starts[0] - 1.0 / record.f_lo < record.time[0] or end > record.time[-1] * (1 + 1e-9):
        raise measure.MeasureError(f"the record of {record.time[-1]:.6g} s does not hold the windows that end at "
                                   f"{end:.6g} s")
    return dataclasses.replace(record, tone_starts=starts, pulse_bases=[start - 1.0 / record.f_lo for start in starts])


def best(steps):
    """Return the (VCTRL, gain) of the greatest gain; at equal gains the lower VCTRL."""
    if not steps:
        raise measure.MeasureError("the sweep has no steps")
    return max(steps, key=lambda step: (step[1], -step[0]))


def figures(record, source_ohm, plan, sizing_vctrl, table=None):
    """Measure each step over the windows that end with it, the best gain and the gain at the sizing's VCTRL."""
    values, judged, faults, notes = {}, {}, [], []
    steps = []
    for index, (end, planned) in enumerate(plan, start=1):
        measured = conversionpost.figures(step_record(record, end), source_ohm, table)
        start = end - record.window
        vctrl = measure.tone(record.time, record.waves["v(vctrl)"], 0.0, start, record.window).real
        if abs(vctrl - planned) > STEP_TOLERANCE_V:
            raise measure.MeasureError(f"step {index} holds VCTRL at {vctrl:.4f} V, not the planned {planned:.4f} V")
        values[f"vctrl_{index}_v"] = vctrl
        for name, printed in STEP_FIGURES.items():
            if name in measured.values:
                values[printed.format(index)] = measured.values[name]
        judged.update({f"step {index} {quantity}": result for quantity, result in measured.judged.items()})
        faults += [f"step {index}: {fault}" for fault in measured.faults]
        notes += [f"step {index}: {note}" for note in measured.notes]
        steps.append((vctrl, measured.values["gain_db"]))

    values["best_vctrl_v"], values["best_gain_db"] = best(steps)
    at_sizing = [gain for vctrl, gain in steps if abs(vctrl - sizing_vctrl) <= STEP_TOLERANCE_V]
    if not at_sizing:
        raise measure.MeasureError(f"no step holds the sizing's VCTRL of {sizing_vctrl:g} V")
    values["sizing_vctrl_v"] = sizing_vctrl
    values["sizing_gain_db"] = at_sizing[0]
    values["best_margin_db"] = values["best_gain_db"] - at_sizing[0]
    return pulsepost.Figures(values, judged, faults, notes)


def main():
    corner_name = os.environ.get("SIGNOFF_CORNER")
    if not corner_name:
        print("vctrl: SIGNOFF_CORNER is not set, so the corner of the conductance sweep is unknown", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        npnmodels.check_run(folder)
        parameters = read_parameters(ROOT / "build" / "params" / "vband.spice")
        plan = schedule(folder / "run.sp", parameters)
        record = pulsepost.load(folder / "vctrl.raw", parameters, SIGNALS)
        cells = pulsepost.quad_cells(folder / "cells.spice")
        design = pulsepost.sizing(parameters)
        table = pulsepost.conductance_table(design, corner_name, folder / "conductance", cells)
        measured = figures(record, design.rf_source_ohm, plan, parameters["vctrl"], table)
    except (measure.MeasureError, spice.SpiceError, DesignError, StudyError, npnmodels.NpnError) as error:
        print(f"vctrl: {error}", file=sys.stderr)
        return 1
    return conversionpost.print_figures("vctrl", measured)


if __name__ == "__main__":
    sys.exit(main())
