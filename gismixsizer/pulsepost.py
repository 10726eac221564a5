"""Figures of the pulse bench"""

import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, modelstudy, npnmodels, quad, quadpost, spice
from .design import ROOT, Design, DesignError
from .modelstudy import StudyError
from .quadpost import LEVEL_RESOLUTION_V, LEVEL_TOLERANCE_V, TONE_RESOLUTION_DB, read_parameters

WINDOWS = 3
SIZING = ROOT / "sizing" / "vband.toml"

# Gate, supply current and bias nodes of each generator
GENERATORS = {
    "lop": {"gate": "v(lop)", "supply": "i(vsupp)", "bias": "v(xgp.bias)", "base": "v(xgp.base)"},
    "lon": {"gate": "v(lon)", "supply": "i(vsupn)", "bias": "v(xgn.bias)", "base": "v(xgn.base)"},
}
SIGNALS = ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"] + [name for probes in GENERATORS.values()
                                                      for name in probes.values()]
BENCH_VALUES = ("f_rf", "f_lo", "f_if", "v_cm", "r_source", "e_rf", "c_hold")

# Settling rules
CURRENT_TOLERANCE_DB = 0.1
CURRENT_RESOLUTION_DB = TONE_RESOLUTION_DB
EDGE_TOLERANCE_V = 2e-3
EDGE_RESOLUTION_V = 1e-3

# Conductance sweep
SWEEP_MARGIN_V = 0.3
LEAST_CONDUCTANCE_S = 1e-4

# The quad bench settles in 1 ns at tt, but an uneven trapezoid at slow needed more
REFERENCE_STOP = 6e-9


@dataclass
class Record:
    """Waveforms of the bench and the windows they are measured in."""

    time: np.ndarray
    waves: dict
    f_rf: float
    f_lo: float
    f_if: float
    emf: float
    window: float
    tone_starts: list
    pulse_bases: list


@dataclass
class Figures:
    values: dict
    judged: dict
    faults: list = field(default_factory=list)
    notes: list = field(default_factory=list)


def load(raw_path, parameters, signals=SIGNALS, window=None):
    """Read a bench's raw file with the named vectors and lay out its windows.

    The windows are one period of the tones' common grid, or window seconds, which must hold a
    whole number of those periods.
    """
    f_rf, f_lo, f_if, emf = quadpost.tones(parameters)
    waves = measure.read_raw(raw_path, signals)
    time = waves["time"]

    period = 1.0 / measure.grid(f_rf, f_lo, f_if)
    if window is None:
        window = period
    elif not (window > 0 and abs(window / period - round(window / period)) < 1e-6 and round(window / period) >= 1):
        raise measure.MeasureError(f"a window of {window:.6g} s holds no whole number of {period:.6g} s grid periods")
    end = time[-1]
    tone_starts = [end - (WINDOWS - index) * window for index in range(WINDOWS)]

    # End the pulse windows one LO period early, so that each can move forward to its own minimum
    pulse_bases = [start - 1.0 / f_lo for start in tone_starts]
    if pulse_bases[0] < time[0]:
        raise measure.MeasureError(f"{raw_path}: record of {end:.3g} s is shorter than {WINDOWS} windows "
                                   f"and one LO period")
    return Record(time, waves, f_rf, f_lo, f_if, emf, window, tone_starts, pulse_bases)


def aligned_start(time, values, f_lo, base):
    """Time of the waveform's minimum within the first LO period after base."""
    inside = np.flatnonzero((time >= base) & (time < base + 1.0 / f_lo))
    if inside.size == 0:
        return base
    return float(time[inside[np.argmin(values[inside])]])


def pulse_series(record, values, least_swing=measure.LEAST_SWING_V):
    """Pulse of each window, or the NoPulse of a window where the waveform does not pulse."""
    series = []
    for base in record.pulse_bases:
        start = aligned_start(record.time, values, record.f_lo, base)
        try:
            series.append(measure.pulse(record.time, values, record.f_lo, start, record.window, least_swing))
        except measure.NoPulse as stuck:
            series.append(stuck)
        except measure.MeasureError as error:
            # Keep a broken pulse train, a subharmonic one say, as a failing figure instead of a void run
            inside = values[(record.time >= start) & (record.time < start + record.window)]
            series.append(measure.NoPulse(f"no regular pulse train ({error}); levels are the window's extremes",
                                          float(inside.max()), float(inside.min())))
    return series


def conduction(gate, gate_volts, conductance):
    """Map a gate waveform through the switch's conductance against gate voltage.

    Gate voltages beyond the table take the conductance of its nearest end.
    """
    gate_volts = np.asarray(gate_volts, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if gate_volts.ndim != 1 or gate_volts.shape != conductance.shape or gate_volts.size < 2:
        raise measure.MeasureError("the conductance table needs two or more rows of gate voltage and conductance")
    if not (np.all(np.isfinite(gate_volts)) and np.all(np.isfinite(conductance))):
        raise measure.MeasureError("the conductance table holds non-finite values")
    if not np.all(np.diff(gate_volts) > 0):
        raise measure.MeasureError("the conductance table's gate voltages must rise")
    return np.interp(np.asarray(gate, dtype=float), gate_volts, conductance)


def conduction_pulse(time, gate, f_lo, start, window, gate_volts, conductance):
    """Pulse of the switch's conductance under a gate waveform, in siemens."""
    mapped = conduction(gate, gate_volts, conductance)
    return measure.pulse(time, mapped, f_lo, start, window, least_swing=LEAST_CONDUCTANCE_S)


def conduction_figures(record, gates, table, values, faults, notes):
    """Add each generator's conduction duty and rise to values, through one (gate volts, conductance) table.

    One table serves both generators, because the LON switches mirror the LOP ones. gates maps
    each generator to its gate waveform.
    """
    gate_volts, conductance = table
    for generator, gate in gates.items():
        if gate.min() < gate_volts[0] or gate.max() > gate_volts[-1]:
            notes.append(f"{generator.upper()} spans {gate.min():.4g} to {gate.max():.4g} V, beyond the "
                         f"conductance table's {gate_volts[0]:.4g} to {gate_volts[-1]:.4g} V")
        start = aligned_start(record.time, gate, record.f_lo, record.pulse_bases[-1])
        try:
            result = conduction_pulse(record.time, gate, record.f_lo, start, record.window, gate_volts, conductance)
        except measure.NoPulse as stuck:
            values[f"{generator}_conduction_duty"] = 0.0
            faults.append(f"{generator.upper()} switches do not conduct in pulses (conductance "
                          f"{stuck.low:.4g} to {stuck.high:.4g} S in the last window)")
            continue
        except measure.MeasureError as error:
            values[f"{generator}_conduction_duty"] = 0.0
            faults.append(f"{generator.upper()} switches conduct in no regular pulse train ({error})")
            continue
        values[f"{generator}_conduction_duty"] = result.duty
        values[f"{generator}_conduction_rise_ps"] = result.rise * 1e12


def figures(record, table=None):
    """Measure the bench; the conduction figures need a (gate volts, conductance) table."""
    time, waves, window = record.time, record.waves, record.window
    values, judged, faults, notes = {}, {}, [], []

    # Each generator's pulse, levels and current
    for generator, probes in GENERATORS.items():
        series = pulse_series(record, waves[probes["gate"]])
        last = series[-1]
        currents = [-measure.tone(time, waves[probes["supply"]], 0.0, start, window).real
                    for start in record.tone_starts]
        if isinstance(last, measure.NoPulse):
            values[f"{generator}_duty"] = 0.0
            faults.append(f"{generator.upper()} does not pulse: {last}")
        else:
            values[f"{generator}_duty"] = last.duty
            values[f"{generator}_rise_ps"] = last.rise * 1e12
            values[f"{generator}_fall_ps"] = last.fall * 1e12
        values[f"{generator}_high_v"] = last.high
        values[f"{generator}_low_v"] = last.low
        values[f"{generator}_current_ma"] = currents[-1] * 1e3

        judged[f"{generator} supply current"] = measure.settled(
            currents, tolerance_db=CURRENT_TOLERANCE_DB, resolution=CURRENT_RESOLUTION_DB)
        for node in ("bias", "base"):
            levels = [measure.tone(time, waves[probes[node]], 0.0, start, window).real
                      for start in record.tone_starts]
            judged[f"{generator} {node} level"] = measure.settled(
                levels, absolute=LEVEL_TOLERANCE_V, resolution=LEVEL_RESOLUTION_V)
        for edge in ("high", "low"):
            judged[f"{generator} pulse {edge} level"] = measure.settled(
                [getattr(result, edge) for result in series], absolute=EDGE_TOLERANCE_V,
                resolution=EDGE_RESOLUTION_V)

    # Mismatch and sums
    values["duty_difference"] = values["lop_duty"] - values["lon_duty"]
    if "lop_rise_ps" in values and "lon_rise_ps" in values:
        values["rise_difference_ps"] = values["lop_rise_ps"] - values["lon_rise_ps"]
    values["current_ma"] = values["lop_current_ma"] + values["lon_current_ma"]

    # Conversion, as in the quad bench
    if_diff = waves["v(ifp)"] - waves["v(ifn)"]
    rf_diff = waves["v(rfp)"] - waves["v(rfn)"]
    if_tone = [abs(measure.tone(time, if_diff, record.f_if, start, window)) for start in record.tone_starts]
    v_if = if_tone[-1]
    v_rf = abs(measure.tone(time, rf_diff, record.f_rf, record.tone_starts[-1], window))
    values["gain_db"] = measure.db(2.0 * v_if / record.emf)
    values["ratio_db"] = measure.db(v_if / v_rf if v_rf > 0 else 0.0)
    values["loading_db"] = measure.db(2.0 * v_rf / record.emf)
    judged["IF tone"] = measure.settled(if_tone, floor=1e-6 * record.emf, resolution=TONE_RESOLUTION_DB)

    # Conduction windows
    if table is not None:
        gates = {generator: waves[probes["gate"]] for generator, probes in GENERATORS.items()}
        conduction_figures(record, gates, table, values, faults, notes)
    return Figures(values, judged, faults, notes)


def sizing(parameters, path=SIZING):
    """Return the sizing, checked against the parameter file the bench ran with."""
    design = Design(path)
    expected = {"f_rf": design.f_rf, "f_lo": design.f_lo, "f_if": design.f_if, "v_cm": design.v_cm,
                "r_source": design.rf_source_ohm, "e_rf": design.rf_emf, "c_hold": design.hold_cap}
    for name in BENCH_VALUES:
        if name not in parameters:
            raise measure.MeasureError(f"parameter {name} is missing")
        if not math.isclose(parameters[name], expected[name], rel_tol=1e-5, abs_tol=1e-12):
            raise DesignError(f"{path}: {name} = {expected[name]:.6g} differs from the bench's "
                              f"{parameters[name]:.6g}, so the parameter file was rendered from another sizing")
    return design


def quad_cells(path):
    """Return the cell netlists of a signoff run, which must hold the quad."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    text = path.read_text()
    if not re.search(r"^\s*\.subckt\s+vband_switch_quad\b", text, re.IGNORECASE | re.MULTILINE):
        raise measure.MeasureError(f"{path}: holds no .subckt vband_switch_quad")
    return text


def sweep_levels(vdd):
    """Gate volts of the conductance sweep: its ends and its row count."""
    low = -SWEEP_MARGIN_V
    steps = math.ceil(round((vdd + 2 * SWEEP_MARGIN_V) / modelstudy.SWEEP_STEP_V, 6))
    return low, low + steps * modelstudy.SWEEP_STEP_V, steps + 1


def conductance_deck(kit, entry, cells, v_cm):
    """DC sweep of the LOP gate with LON at VSS and every RF node at V_CM, IFP probed as in the model study."""
    low, high, _ = sweep_levels(entry["vdd"])
    step, probe = modelstudy.SWEEP_STEP_V, modelstudy.PROBE_V
    return "\n".join([
        f"* switch conductance against gate voltage, corner {entry['name']}",
        spice.header(kit, entry),
        cells,
        "xdut rfp rfn ifp ifn lop lon 0 vband_switch_quad",
        f"vrfp rfp 0 {v_cm:.6g}",
        f"vrfn rfn 0 {v_cm:.6g}",
        f"vifp ifp 0 {v_cm + probe:.6g}",
        f"vifn ifn 0 {v_cm:.6g}",
        f"vlop lop 0 {low:.6g}",
        "vlon lon 0 0",
        ".control",
        f"dc vlop {low:.6g} {high:.6g} {step:.6g}",
        f"alter vifp dc = {v_cm:.6g}",
        f"dc vlop {low:.6g} {high:.6g} {step:.6g}",
        f"let conductance = abs(dc1.vifp#branch - dc2.vifp#branch) / {probe:.6g}",
        "wrdata conductance.txt conductance",
        ".endc",
        ".end",
    ]) + "\n"


def conductance_table(design, corner_name, folder, cells):
    """Sweep the quad switch's conductance against gate voltage at one corner."""
    entry = spice.corner(corner_name)
    spice.run(conductance_deck(design.kit, entry, cells, design.v_cm), folder, design.kit,
              outputs=["conductance.txt"])
    low, high, count = sweep_levels(entry["vdd"])
    return modelstudy.read_conductance(Path(folder) / "conductance.txt", low, high, count)


TRAPEZOID_LINES = (
    "vlop lop 0 pulse({gate_low} {gate_high} 0 {quad_rise} {quad_rise} {t_flat} {t_lo})",
    "vlon lon 0 pulse({gate_low} {gate_high} {t_lo/2} {quad_rise} {quad_rise} {t_flat} {t_lo})",
)


def reference(design, corner_name, folder, cells, values):
    """Quad bench under ideal trapezoids of the measured LOP pulse; return its figures and settling, or a reason.

    The trapezoids take the pulse's duty, rise, fall and levels, so a fall that differs from
    the rise keeps its own ramp.
    """
    if "lop_rise_ps" not in values:
        return None, "LOP does not pulse"
    duty, rise, fall = values["lop_duty"], values["lop_rise_ps"] * 1e-12, values["lop_fall_ps"] * 1e-12
    flat = duty / design.f_lo - 0.5 * (rise + fall)
    if flat < 0:
        return None, (f"the LOP pulse (d = {duty:.4g}, rise {rise * 1e12:.4g} ps, fall {fall * 1e12:.4g} ps) "
                      f"has no flat top, its width at half height being shorter than the mean of its edges")
    variant = quad.variant(design, duty=duty, rise=rise, gate_low=values["lop_low_v"],
                           gate_high=values["lop_high_v"])
    edges = tuple((line, line.replace("{quad_rise} {t_flat}", f"{fall:.6g} {flat:.6g}")) for line in TRAPEZOID_LINES)
    return quad.run(variant, corner_name, folder, cells=cells, replace=edges, t_stop=REFERENCE_STOP), None


def main():
    corner_name = os.environ.get("SIGNOFF_CORNER")
    if not corner_name:
        print("pulse: SIGNOFF_CORNER is not set, so the corner of the conductance and trapezoid runs is unknown",
              file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Record, conductance sweep and trapezoid reference
    try:
        npnmodels.check_run(folder)
        parameters = read_parameters(ROOT / "build" / "params" / "vband.spice")
        record = load(folder / "pulse.raw", parameters)
        cells = quad_cells(folder / "cells.spice")
        design = sizing(parameters)
        table = conductance_table(design, corner_name, folder / "conductance", cells)
        measured = figures(record, table)
        trapezoid, reason = reference(design, corner_name, folder / "trapezoid", cells, measured.values)
    except (measure.MeasureError, spice.SpiceError, DesignError, StudyError, npnmodels.NpnError) as error:
        print(f"pulse: {error}", file=sys.stderr)
        return 1

    values, judged = measured.values, measured.judged
    if trapezoid is None:
        print(f"pulse: no trapezoid figures, because {reason}", file=sys.stderr)
    else:
        quad_values, quad_judged = trapezoid
        values["trapezoid_gain_db"] = quad_values["gain_db"]
        values["gain_against_trapezoid_db"] = values["gain_db"] - quad_values["gain_db"]
        judged.update({f"trapezoid {name}": result for name, result in quad_judged.items()})

    # Report
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for note in measured.notes:
        print(f"pulse: {note}", file=sys.stderr)
    status = 0
    if measured.faults:
        print("pulse: " + "; ".join(measured.faults), file=sys.stderr)
        status = 1
    unsettled = [f"{name}: {result.reason}" for name, result in judged.items() if not result.ok]
    if unsettled:
        print("pulse: not settled, so no figure stands: " + "; ".join(unsettled), file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
