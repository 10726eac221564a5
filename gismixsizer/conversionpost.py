"""Figures of the conversion bench"""

import math
import os
import sys
from pathlib import Path

from . import measure, npnmodels, pulsepost, quadpost, spice
from .design import ROOT, DesignError
from .modelstudy import StudyError
from .quadpost import LEVEL_RESOLUTION_V, LEVEL_TOLERANCE_V, TONE_RESOLUTION_DB, read_parameters

WINDOWS = pulsepost.WINDOWS
LOAD_OHM = 50.0

# Gate and bias nodes of each generator inside the block
GENERATORS = {
    "lop": {"gate": "v(xdut.gatep)", "bias": "v(xdut.xgp.bias)", "base": "v(xdut.xgp.base)"},
    "lon": {"gate": "v(xdut.gaten)", "bias": "v(xdut.xgn.bias)", "base": "v(xdut.xgn.base)"},
}
HOLD = ("v(xdut.holdp)", "v(xdut.holdn)")
LOADS = ("v(loadp)", "v(loadn)")
SIGNALS = ["v(rfp)", "v(rfn)", *HOLD, *LOADS, "v(xdut.vcm)", "i(vsup)"] + [
    name for probes in GENERATORS.values() for name in probes.values()]


def load(raw_path, parameters):
    """Read the bench's raw file and lay out its windows, as the pulse bench does."""
    return pulsepost.load(raw_path, parameters, SIGNALS)


def block_figures(record, values, judged, faults):
    """Add the gate pulses, bias levels, supply current and DC levels of the block to a bench's figures."""
    time, waves, window = record.time, record.waves, record.window
    starts = record.tone_starts

    def mean(vector, start):
        return measure.tone(time, waves[vector], 0.0, start, window).real

    # Each generator's gate pulse and bias
    for generator, probes in GENERATORS.items():
        series = pulsepost.pulse_series(record, waves[probes["gate"]])
        last = series[-1]
        if isinstance(last, measure.NoPulse):
            values[f"{generator}_duty"] = 0.0
            faults.append(f"{generator.upper()} does not pulse: {last}")
        else:
            values[f"{generator}_duty"] = last.duty
            values[f"{generator}_rise_ps"] = last.rise * 1e12
            values[f"{generator}_fall_ps"] = last.fall * 1e12
        values[f"{generator}_high_v"] = last.high
        values[f"{generator}_low_v"] = last.low
        for node in ("bias", "base"):
            judged[f"{generator} {node} level"] = measure.settled(
                [mean(probes[node], start) for start in starts], absolute=LEVEL_TOLERANCE_V,
                resolution=LEVEL_RESOLUTION_V)
        for edge in ("high", "low"):
            judged[f"{generator} pulse {edge} level"] = measure.settled(
                [getattr(result, edge) for result in series], absolute=pulsepost.EDGE_TOLERANCE_V,
                resolution=pulsepost.EDGE_RESOLUTION_V)

    # Supply current and DC levels
    currents = [-mean("i(vsup)", start) for start in starts]
    values["current_ma"] = currents[-1] * 1e3
    judged["supply current"] = measure.settled(currents, tolerance_db=pulsepost.CURRENT_TOLERANCE_DB,
                                               resolution=pulsepost.CURRENT_RESOLUTION_DB)
    levels = {"VCM": ["v(xdut.vcm)"], "hold": list(HOLD), "RF": ["v(rfp)", "v(rfn)"]}
    for name, vectors in levels.items():
        series = [sum(mean(vector, start) for vector in vectors) / len(vectors) for start in starts]
        values[f"{name.lower()}_level_v"] = series[-1]
        judged[f"{name} level"] = measure.settled(series, absolute=LEVEL_TOLERANCE_V, resolution=LEVEL_RESOLUTION_V)


def figures(record, source_ohm, table=None):
    """Measure the bench; the conduction figures need a (gate volts, conductance) table.

    The mixer-only gain refers the differential IF on the hold nodes to the RF EMF. The total
    gain is the transducer gain from the RF source's available power to the power at fIF in
    both 50 ohm loads, and the buffer's gain is the differential IF on the loads over that on
    the hold nodes.
    """
    time, waves, window = record.time, record.waves, record.window
    starts = record.tone_starts
    values, judged, faults, notes = {}, {}, [], []
    block_figures(record, values, judged, faults)

    # Conversion
    hold_diff = waves[HOLD[0]] - waves[HOLD[1]]
    load_diff = waves[LOADS[0]] - waves[LOADS[1]]
    rf_diff = waves["v(rfp)"] - waves["v(rfn)"]
    if_tone = [abs(measure.tone(time, hold_diff, record.f_if, start, window)) for start in starts]
    load_tone = [abs(measure.tone(time, load_diff, record.f_if, start, window)) for start in starts]
    floor = 1e-6 * record.emf
    judged["IF tone"] = measure.settled(if_tone, floor=floor, resolution=TONE_RESOLUTION_DB)
    judged["load tone"] = measure.settled(load_tone, floor=floor, resolution=TONE_RESOLUTION_DB)

    last = starts[-1]
    v_if, v_load = if_tone[-1], load_tone[-1]
    v_rf = abs(measure.tone(time, rf_diff, record.f_rf, last, window))
    load_power = sum(abs(measure.tone(time, waves[vector], record.f_if, last, window)) ** 2 / (2 * LOAD_OHM)
                     for vector in LOADS)
    available = record.emf ** 2 / (8 * source_ohm)
    values["gain_db"] = measure.db(2.0 * v_if / record.emf)
    values["total_gain_db"] = 10 * math.log10(max(load_power / available, 1e-30))
    values["buffer_gain_db"] = measure.db(v_load / v_if if v_if > 0 else 0.0)
    values["ratio_db"] = measure.db(v_if / v_rf if v_rf > 0 else 0.0)
    values["loading_db"] = measure.db(2.0 * v_rf / record.emf)

    # Conduction windows
    if table is not None:
        gates = {generator: waves[probes["gate"]] for generator, probes in GENERATORS.items()}
        pulsepost.conduction_figures(record, gates, table, values, faults, notes)
    return pulsepost.Figures(values, judged, faults, notes)


def main():
    corner_name = os.environ.get("SIGNOFF_CORNER")
    if not corner_name:
        print("conversion: SIGNOFF_CORNER is not set, so the corner of the conductance sweep is unknown",
              file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Record and conductance sweep
    try:
        npnmodels.check_run(folder)
        parameters = read_parameters(ROOT / "build" / "params" / "vband.spice")
        record = load(folder / "conversion.raw", parameters)
        cells = pulsepost.quad_cells(folder / "cells.spice")
        design = pulsepost.sizing(parameters)
        table = pulsepost.conductance_table(design, corner_name, folder / "conductance", cells)
        measured = figures(record, design.rf_source_ohm, table)
    except (measure.MeasureError, spice.SpiceError, DesignError, StudyError, npnmodels.NpnError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1

    return print_figures("conversion", measured)


def print_figures(bench, measured):
    """Print a block bench's figures and remarks; return 1 when the run has not settled.

    A gate that does not pulse still gives its failing figures, so only an unsettled run voids them.
    """
    for name, value in measured.values.items():
        print(f"{name} = {value:.6g}")
    for remark in measured.notes + measured.faults:
        print(f"{bench}: {remark}", file=sys.stderr)
    unsettled = [f"{name}: {result.reason}" for name, result in measured.judged.items() if not result.ok]
    if unsettled:
        print(f"{bench}: not settled, so no figure stands: " + "; ".join(unsettled), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
