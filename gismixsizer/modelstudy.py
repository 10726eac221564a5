"""Limits and validation of the conversion-gain model"""

import math
import numbers
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import devices, measure, model, netlist, quad, spice, studies, waveform
from .design import ROOT, Design, DesignError, load_toml

DOCS = ROOT / "doc"
RUNS = ROOT / "runs"
WORK = ROOT / "build" / "studies" / "model"
COMMAND = "gismixsizer model"

# Gate trapezoids of the validation, (d, τr in ps), each inside the trapezoid's limit
POINTS = [(0.08, 3.0), (0.10, 1.0), (0.12, 3.0), (0.12, 5.0), (0.16, 5.0),
          (0.16, 7.0), (0.20, 7.0), (0.20, 10.0), (0.24, 7.0)]
MISS_DB = 2.0
AGREEMENT_BANDS_DB = (1.0, MISS_DB)
MARGIN_DB = 2.0
ROW = "conversion_gain"

PROBE_V = 1e-3
SWEEP_STEP_V = 0.01

GAMMAS = [10.0, 30.0, 100.0, 1000.0]
TABLE_RISES_PS = [0.0, 2.0, 4.0, 6.0, 8.0, 10.0]
RISE_GRID_PS = np.arange(0, 2001) / 100
DUTY_STEP = 1e-4
GAMMA_PLOT_RISE_PS = 2.0
REFERENCE_DUTY = 0.20
REFERENCE_RISE_PS = 7.0


class StudyError(Exception):
    """A model study whose runs or inputs can't give a figure."""


# Hold node

@dataclass
class HoldNode:
    """Conductance of one IF hold node against the gate voltage of its switch."""

    corner: str
    gate_volts: np.ndarray
    conductance: np.ndarray

    @property
    def leak_ohm(self):
        return 1.0 / self.conductance[0]

    @property
    def on_ohm(self):
        return 1.0 / self.conductance[-1]

    @property
    def gamma(self):
        return self.leak_ohm / self.on_ohm


def sweep_count(design):
    span = design.gate_high - design.gate_low
    count = round(span / SWEEP_STEP_V)
    if count < 2 or abs(count * SWEEP_STEP_V - span) > 1e-9:
        raise StudyError(f"gate levels {design.gate_low:g} to {design.gate_high:g} V are not a whole number "
                         f"of {SWEEP_STEP_V:g} V steps")
    return count + 1


def hold_deck(design, corner_name, cells):
    """DC sweep of the LOP gate with LON low, every RF node at V_CM, and IFP PROBE_V above V_CM and then at V_CM.

    The conductance is the difference of the two IFP currents over PROBE_V, because with both gates
    low a standing leakage current flows even with no voltage across the switches.
    """
    low, high = design.gate_low, design.gate_high
    return "\n".join([
        f"* hold-node conductance of the quad, corner {corner_name}",
        spice.header(design.kit, spice.corner(corner_name)),
        cells,
        "xdut rfp rfn ifp ifn lop lon 0 vband_switch_quad",
        f"vrfp rfp 0 {design.v_cm:.6g}",
        f"vrfn rfn 0 {design.v_cm:.6g}",
        f"vifp ifp 0 {design.v_cm + PROBE_V:.6g}",
        f"vifn ifn 0 {design.v_cm:.6g}",
        f"vlop lop 0 {low:.6g}",
        f"vlon lon 0 {low:.6g}",
        ".control",
        f"dc vlop {low:.6g} {high:.6g} {SWEEP_STEP_V:.6g}",
        f"alter vifp dc = {design.v_cm:.6g}",
        f"dc vlop {low:.6g} {high:.6g} {SWEEP_STEP_V:.6g}",
        f"let conductance = abs(dc1.vifp#branch - dc2.vifp#branch) / {PROBE_V:.6g}",
        "wrdata conductance.txt conductance",
        ".endc",
        ".end",
    ]) + "\n"


def read_conductance(path, gate_low, gate_high, count):
    """Read the gate voltage and conductance columns that wrdata wrote."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise StudyError(f"{path}:{number}: unparsed line '{line.strip()}'") from None
    if len(rows) != count:
        raise StudyError(f"{path}: {len(rows)} rows, expected {count}")
    table = np.array(rows)
    volts, conductance = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table)):
        raise StudyError(f"{path}: holds non-finite values")
    if abs(volts[0] - gate_low) > 1e-6 or abs(volts[-1] - gate_high) > 1e-6 or not np.all(np.diff(volts) > 0):
        raise StudyError(f"{path}: gate voltages do not rise from {gate_low:g} to {gate_high:g} V")
    if not np.all(conductance > 0):
        raise StudyError(f"{path}: a conductance is zero or negative")
    return volts, conductance


def hold_node(design, corner_name, folder, cells):
    """Sweep one hold node's conductance at one corner."""
    spice.run(hold_deck(design, corner_name, cells), folder, design.kit, outputs=["conductance.txt"])
    volts, conductance = read_conductance(Path(folder) / "conductance.txt", design.gate_low, design.gate_high,
                                          sweep_count(design))
    node = HoldNode(corner_name, volts, conductance)
    if not node.gamma > 1:
        raise StudyError(f"corner {corner_name}: leak {node.leak_ohm:.4g} ohm is not above ron {node.on_ohm:.4g} ohm")
    return node


# Comparison

@dataclass
class Point:
    """One gate trapezoid: expression (1), the bench and the hold node's droop at each corner."""

    duty: float
    rise: float
    model_db: dict
    bench_db: dict
    conduction: dict
    droop_db: dict = field(default_factory=dict)
    waveform_db: dict = field(default_factory=dict)

    def worst(self):
        """Return the corner where the bench lies farthest from the model, and bench minus model there."""
        return worst_difference(self.model_db, self.bench_db)

    @property
    def miss(self):
        return abs(self.worst()[1]) > MISS_DB


def worst_difference(model_db, bench_db):
    """Return (corner, bench − model) of the corner with the largest difference in magnitude."""
    if not bench_db:
        raise StudyError("no bench figure to compare")
    differences = {}
    for corner, value in bench_db.items():
        if corner not in model_db:
            raise StudyError(f"corner {corner} has a bench figure and no model figure")
        if value is None or not math.isfinite(value) or not math.isfinite(model_db[corner]):
            raise StudyError(f"corner {corner} has no finite figure (bench {value}, model {model_db[corner]})")
        differences[corner] = value - model_db[corner]
    missing = set(model_db) - set(bench_db)
    if missing:
        raise StudyError(f"no bench figure at {', '.join(sorted(missing))}")
    corner = max(differences, key=lambda name: abs(differences[name]))
    return corner, differences[corner]


def compare(design, nodes, bench):
    """Build the points from the hold nodes and the bench's terminal ratios, keyed by ((d, τr), corner).

    The droop takes each corner's own ron and conduction duty.
    """
    points = []
    for duty, rise_ps in POINTS:
        rise = rise_ps * 1e-12
        model_db, bench_db, conduction, droop = {}, {}, {}, {}
        for corner, node in nodes.items():
            if ((duty, rise_ps), corner) not in bench:
                raise StudyError(f"no bench run at d = {duty:g}, τr = {rise_ps:g} ps, corner {corner}")
            model_db[corner] = model.gain_db(node.gamma, duty, rise, design.f_rf, design.f_lo)
            bench_db[corner] = bench[((duty, rise_ps), corner)]["ratio_db"]
            window = model.conduction_window(duty, rise, design.f_lo, design.gate_low, design.gate_high,
                                             node.gate_volts, node.conductance)
            conduction[corner] = window + (model.gain_db(node.gamma, *window, design.f_rf, design.f_lo),)
            droop[corner] = model.droop_db(design.f_if, design.rf_source_ohm, node.on_ohm, design.hold_cap, window[0])
        points.append(Point(duty, rise, model_db, bench_db, conduction, droop))
    return points


@dataclass
class Agreement:
    """Runs whose bench lies within each band of expression (1) at the conduction window less the droop."""

    runs: int
    within: dict
    differences: list

    def outside(self, band):
        """Return the (d, τr, corner, bench − model) runs farther than band from the model."""
        return [run for run in self.differences if abs(run[3]) > band]


def droop_agreement(points, bands=AGREEMENT_BANDS_DB):
    """Count the runs within each band, comparing the bench with expression (1) at the conduction window less the droop."""
    if not points:
        raise StudyError("no points to compare")
    differences = []
    for point in points:
        name = f"d = {point.duty:g}, τr = {point.rise * 1e12:g} ps"
        corners = dict.fromkeys([*point.bench_db, *point.conduction, *point.droop_db])
        if not corners:
            raise StudyError(f"{name} has no corner")
        for corner in corners:
            if corner not in point.bench_db or corner not in point.conduction or corner not in point.droop_db:
                raise StudyError(f"{name}, corner {corner} lacks a bench, conduction or droop figure")
            bench = point.bench_db[corner]
            window = point.conduction[corner][2]
            droop = point.droop_db[corner]
            if not all(isinstance(value, numbers.Real) and math.isfinite(value) for value in (bench, window, droop)):
                raise StudyError(f"{name}, corner {corner} has no finite figure (bench {bench}, conduction window "
                                 f"{window}, droop {droop})")
            differences.append((point.duty, point.rise, corner, bench - (window - droop)))
    within = {band: sum(abs(run[3]) <= band for run in differences) for band in bands}
    return Agreement(len(differences), within, differences)


# Waveform model

WAVEFORM_SOURCES = {"table": "the device table's switch", "extracted": "the extracted hold node's conductance"}


def waveform_switches(design, nodes):
    """For each corner, the device table's switch and the same switch with the extracted hold node's conductance."""
    found = {}
    for corner, node in nodes.items():
        table = waveform.table_switch(corner, design.switch_width, design.v_cm)
        extracted = waveform.Switch(node.gate_volts, node.conductance, table.rf_cap, table.if_cap, table.channel_v,
                                    table.channel_cap, float(node.conductance[-1]))
        found[corner] = {"table": table, "extracted": extracted}
    return found


def add_waveform(design, nodes, points, timer=None):
    """Add the waveform model's terminal ratio of each trapezoid, with each switch of waveform_switches.

    The quad bench's hold nodes are ideal capacitors and its RF source is direct. timer, when
    given, collects the processor time of each evaluation.
    """
    switches = waveform_switches(design, nodes)
    for point in points:
        gates = waveform.trapezoid(point.duty, point.rise, design.f_lo, design.gate_low, design.gate_high)
        for corner in nodes:
            figures = {}
            for source, switch in switches[corner].items():
                quad_model = waveform.Quad(switch, design.hold_cap, math.inf, design.rf_source_ohm)
                begin = time.process_time()
                figures[source] = waveform.evaluate(quad_model, gates, design.f_rf, design.harmonic).ratio_db
                if timer is not None:
                    timer.append(time.process_time() - begin)
            point.waveform_db[corner] = figures
    return points


def waveform_agreement(points, source, bands=AGREEMENT_BANDS_DB):
    """Count the runs whose bench lies within each band of the waveform model on one switch source."""
    if not points:
        raise StudyError("no points to compare")
    differences = []
    for point in points:
        for corner, bench in point.bench_db.items():
            figures = point.waveform_db.get(corner, {})
            if source not in figures:
                raise StudyError(f"d = {point.duty:g}, τr = {point.rise * 1e12:g} ps, corner {corner} has no "
                                 f"waveform-model figure on {source}")
            difference = bench - figures[source]
            if not math.isfinite(difference):
                raise StudyError(f"d = {point.duty:g}, τr = {point.rise * 1e12:g} ps, corner {corner} has no finite "
                                 "difference")
            differences.append((point.duty, point.rise, corner, difference))
    within = {band: sum(abs(run[3]) <= band for run in differences) for band in bands}
    return Agreement(len(differences), within, differences)


# Device table

@dataclass
class Switch:
    """The sized switch in the device table: its row at each locked corner and its least γ over every row."""

    rows: dict
    least: dict


def switch_rows(design, rows, corners):
    """Look up the sized switch at each locked corner, failing where the table was made for another sizing."""
    found = {}
    for entry in corners:
        row = devices.lookup(rows, entry["process"], entry["name"], design.switch_width, design.v_cm)
        expected = {"length_um": design.length, "halves": design.halves, "fingers_per_half": design.fingers,
                    "gate_low_v": design.gate_low, "gate_on_v": design.gate_high, "leak_ohm": design.hold_leak,
                    "temp_c": entry["temp"], "vdd_v": entry["vdd"]}
        stale = [name for name, value in expected.items() if not math.isclose(row[name], value, rel_tol=1e-6)]
        if stale:
            raise StudyError(f"the device table's row at {entry['name']} differs from the sizing in "
                             f"{', '.join(stale)} (run `{devices.COMMAND}`)")
        found[entry["name"]] = row
    group = devices.select(rows, design.switch_width, design.v_cm)
    return Switch(found, devices.worst(group, "gamma", largest=False))


# Limits

def row_minimum(name=ROW, path=spice.LIMITS):
    """Return the lower limit of one row of the locked specification."""
    return row_limit(name, "min", path)


def row_limit(name, bound, path=spice.LIMITS):
    """Return the lower ("min") or upper ("max") limit of one row of the locked specification."""
    table = load_toml(path)
    for row in table.get("spec", []):
        if row.get("name") == name:
            limit = row.get(bound)
            if not isinstance(limit, (int, float)) or isinstance(limit, bool) or not math.isfinite(limit):
                raise DesignError(f"{path}: row {name} has no finite numeric {bound}")
            return float(limit)
    raise DesignError(f"{path}: no row named {name}")


def duties(design):
    """Duty grid up to the first null of the width term, fLO/fRF."""
    return np.arange(1, int(design.f_lo / design.f_rf / DUTY_STEP)) * DUTY_STEP


@dataclass
class Limits:
    row_db: float
    loading_db: float
    margin_db: float
    rows: list

    @property
    def floor_db(self):
        return self.row_db - self.loading_db + self.margin_db


def derive_limits(design, gammas, row_db, loading_db, margin_db=MARGIN_DB):
    """Rise-time limit and duty range at each tabled rise time, for each γ."""
    limits = Limits(row_db, loading_db, margin_db, [])
    grid = duties(design)
    for gamma in gammas:
        rise_limit = model.rise_limit(gamma, grid, RISE_GRID_PS * 1e-12, design.f_rf, design.f_lo, limits.floor_db)
        ranges = [model.duty_range(gamma, grid, rise * 1e-12, design.f_rf, design.f_lo, limits.floor_db)[:2]
                  for rise in TABLE_RISES_PS]
        limits.rows.append((gamma, rise_limit, ranges))
    return limits


def droop_range(design, gamma, ron, rise, floor_db):
    """Smallest and largest duty that meet the floor at one rise time with the droop subtracted, and the best gain.

    The droop takes each duty of the grid as its conduction duty, at the sized hold load.
    """
    grid = duties(design)
    inside = grid[~model.past_trapezoid(grid, rise, design.f_lo)]
    if inside.size == 0:
        return None, None, None
    gains = (model.gain_db(gamma, inside, rise, design.f_rf, design.f_lo)
             - model.droop_db(design.f_if, design.rf_source_ohm, ron, design.hold_cap, inside))
    smallest = model.smallest_meeting(inside, gains, floor_db)
    return smallest, model.largest_meeting(inside, gains, floor_db), float(np.max(gains))


def droop_limits(design, gammas, ron, floor_db):
    """Rise-time limit and duty range at the reference rise time with the droop subtracted, for each γ."""
    rows = []
    for gamma in gammas:
        best = []
        for rise_ps in RISE_GRID_PS:
            gain = droop_range(design, gamma, ron, rise_ps * 1e-12, floor_db)[2]
            best.append(model.GAIN_FLOOR_DB if gain is None else gain)
        rise_limit = model.largest_meeting(RISE_GRID_PS * 1e-12, best, floor_db)
        reference = droop_range(design, gamma, ron, REFERENCE_RISE_PS * 1e-12, floor_db)[:2]
        rows.append((gamma, rise_limit, reference))
    return rows


# Plots

def _axes(title, ylabel="expression (1), |V_IF| / |V_RF| (dB)"):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 3.8), dpi=100)
    axes.set_title(title, fontsize=10)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    return pyplot, figure, axes


def _save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": COMMAND, "Description": f"Generated by {COMMAND}; do not edit."})
    pyplot.close(figure)
    print(f"wrote {path}")


def plot_rises(path, design, gamma, floor_db):
    pyplot, figure, axes = _axes(f"Gain against duty, {design.f_rf / 1e9:g}/{design.f_lo / 1e9:g} GHz, γ = {gamma:.3g}")
    grid = duties(design)
    for rise_ps in TABLE_RISES_PS:
        inside = grid[~model.past_trapezoid(grid, rise_ps * 1e-12, design.f_lo)]
        axes.plot(inside, model.gain_db(gamma, inside, rise_ps * 1e-12, design.f_rf, design.f_lo), label=f"τr = {rise_ps:g} ps")
    axes.axhline(floor_db, color="black", linestyle="--", linewidth=1, label=f"criterion, {floor_db:.1f} dB")
    axes.axvline(REFERENCE_DUTY, color="grey", linestyle=":", linewidth=1, label="reference, d = 20 %")
    axes.set_xlabel("duty d")
    axes.set_ylim(-25, 1)
    axes.legend(fontsize=7, loc="lower left")
    _save(pyplot, figure, path)


def plot_gammas(path, design, gammas, floor_db):
    rise = GAMMA_PLOT_RISE_PS * 1e-12
    pyplot, figure, axes = _axes(f"Gain against duty for several γ, τr = {GAMMA_PLOT_RISE_PS:g} ps")
    grid = duties(design)
    inside = grid[~model.past_trapezoid(grid, rise, design.f_lo)]
    for gamma in gammas:
        axes.plot(inside, model.gain_db(gamma, inside, rise, design.f_rf, design.f_lo), label=f"γ = {gamma:.3g}")
    axes.axhline(floor_db, color="black", linestyle="--", linewidth=1, label=f"criterion, {floor_db:.1f} dB")
    axes.set_xlabel("duty d")
    axes.set_ylim(-25, 1)
    axes.legend(fontsize=7, loc="lower left")
    _save(pyplot, figure, path)


def plot_validation(path, points, corner):
    pyplot, figure, axes = _axes(f"Extracted quad bench against expression (1), {corner}", ylabel="bench (dB)")
    gate = [(point.model_db[corner], point.bench_db[corner]) for point in points]
    window = [(point.conduction[corner][2], point.bench_db[corner]) for point in points]
    drooped = [(point.conduction[corner][2] - point.droop_db[corner], point.bench_db[corner]) for point in points]
    low = min(min(pair) for pair in gate + window + drooped) - 1
    line = np.array([low, 1.0])
    axes.fill_between(line, line - MISS_DB, line + MISS_DB, color="grey", alpha=0.2, label=f"±{MISS_DB:g} dB")
    axes.plot(line, line, color="grey", linewidth=1)
    axes.plot(*zip(*gate), "o", label="at the gate pulse's d and τr")
    axes.plot(*zip(*window), "s", label="at the conduction window")
    axes.plot(*zip(*drooped), "^", label="at the conduction window, less the droop")
    axes.set_xlabel("expression (1) (dB)")
    axes.set_xlim(low, 1)
    axes.set_ylim(low, 1)
    axes.legend(fontsize=7, loc="lower right")
    _save(pyplot, figure, path)


# Reports

def typical_corner(names):
    """Return the typical corner, tt, or fail where the corners have none."""
    names = list(names)
    if "tt" not in names:
        raise StudyError(f"no corner named tt to take as typical among {', '.join(names) or 'no corners'}")
    return "tt"


def _range(pair):
    low, high = pair
    if low is None:
        return "none"
    if low <= DUTY_STEP:
        return f"up to {high:.3g}"
    return f"{low:.3g} to {high:.3g}"


def _gamma(gamma):
    return f"{gamma:.3g}"


def _db(ratio):
    return 20.0 * math.log10(ratio)


def _limit(rise_limit):
    return "none" if rise_limit is None else f"{rise_limit * 1e12:.2f}"


def _moves(before, after):
    """Return the move of the rise-time limit in ps and of both duty limits, each None where a side has no limit."""
    rise = None
    if before[0] is not None and after[0] is not None:
        rise = (after[0] - before[0]) * 1e12
    duty = None
    if before[1][0] is not None and after[1][0] is not None:
        duty = (after[1][0] - before[1][0], after[1][1] - before[1][1])
    return rise, duty


def _move_text(move):
    rise, duty = move
    return ("none" if rise is None else f"{rise:+.2f}",
            "none" if duty is None else f"{duty[0]:+.4f}, {duty[1]:+.4f}")


def validation_report(design, nodes, bench, points, sizing_name):
    corners = list(nodes)
    lines = [
        "# Validation runs of the conversion-gain model",
        "",
        f"Generated by `{COMMAND}` from {sizing_name}; do not edit.",
        "",
        f"Each hold-node sweep ran on the extracted quad with LON at {design.gate_low:g} V, LOP swept from "
        f"{design.gate_low:g} to {design.gate_high:g} V and the RF nodes at V_CM = {design.v_cm:g} V, once with IFP "
        f"{PROBE_V * 1e3:g} mV above V_CM and once at V_CM. The node's conductance is the difference of the two IFP "
        f"currents over {PROBE_V * 1e3:g} mV. The leak is the node's resistance with both gates low, and ron its "
        "resistance with LOP high.",
        "",
        "| corner | leak (ohm) | ron (ohm) | γ |",
        "|---|---|---|---|",
    ]
    lines += [f"| {name} | {node.leak_ohm:.4g} | {node.on_ohm:.2f} | {_gamma(node.gamma)} |" for name, node in nodes.items()]
    lines += [
        "",
        "The quad bench drove the extracted quad with ideal gate trapezoids from "
        f"{design.gate_low:g} to {design.gate_high:g} V at each point below. The conduction window is the duty and "
        "rise time of the hold node's conductance under the same trapezoid, read from the sweep above. The droop is "
        f"20·log10|1 + j2π fIF (R_S/2 + ron) C_hold / (2d)| with fIF = {design.f_if / 1e9:g} GHz, R_S = "
        f"{design.rf_source_ohm:g} ohm, C_hold = {design.hold_cap * 1e15:g} fF, the corner's ron and the conduction d.",
        "",
        "The waveform model's columns give its terminal ratio under the same trapezoid, once with the device table's "
        "switch and once with the extracted hold node's conductance from the sweep above, each with the device "
        "table's capacitances.",
        "",
        "| d | τr (ps) | corner | terminal ratio (dB) | gain re E (dB) | loading (dB) | conduction d | conduction τr (ps) "
        "| expression (1) at the conduction window (dB) | droop (dB) | less the droop (dB) | waveform model, device "
        "table (dB) | waveform model, extracted hold node (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for point in points:
        for corner in corners:
            figures = bench[((point.duty, point.rise * 1e12), corner)]
            window = point.conduction[corner]
            droop = point.droop_db[corner]
            modelled = point.waveform_db.get(corner, {})
            lines.append(f"| {point.duty:g} | {point.rise * 1e12:g} | {corner} | {figures['ratio_db']:.3f} | "
                         f"{figures['gain_db']:.3f} | {figures['loading_db']:.3f} | {window[0]:.4f} | {window[1] * 1e12:.2f} "
                         f"| {window[2]:.3f} | {droop:.3f} | {window[2] - droop:.3f} | "
                         + " | ".join(f"{modelled[source]:.3f}" if source in modelled else "none"
                                      for source in WAVEFORM_SOURCES) + " |")
    return lines


def page(design, nodes, points, limits, sizing_name, reference_db, switch, evaluation_ms=None):
    corners = list(nodes)
    typical = typical_corner(corners)
    misses = [point for point in points if point.miss]
    near = [point for point in points
            if abs(point.bench_db[typical] - point.conduction[typical][2]) <= MISS_DB]
    rows = {gamma: (rise_limit, ranges) for gamma, rise_limit, ranges in limits.rows}
    quad_gamma = nodes[typical].gamma
    least = switch.least
    least_gamma = least["gamma"]
    quad_limit = rows[quad_gamma][0]
    reference_range = model.duty_range(quad_gamma, duties(design), REFERENCE_RISE_PS * 1e-12, design.f_rf, design.f_lo,
                                       limits.floor_db)[:2]
    table_limit = rows[least_gamma][0]
    table_range = model.duty_range(least_gamma, duties(design), REFERENCE_RISE_PS * 1e-12, design.f_rf, design.f_lo,
                                   limits.floor_db)[:2]
    node = nodes[typical]
    charge_ps = (design.rf_source_ohm / 2 + node.on_ohm) * design.hold_cap * 1e12
    agreement = droop_agreement(points)
    names = {quad_gamma: f"{_gamma(quad_gamma)} (quad bench, {typical})",
             least_gamma: f"{_gamma(least_gamma)} (device table, mos_{least['section']} at {least['corner']})"}
    drooped = {gamma: (rise_limit, reference)
               for gamma, rise_limit, reference in droop_limits(design, [quad_gamma, least_gamma], node.on_ohm,
                                                                limits.floor_db)}
    undrooped = {quad_gamma: (quad_limit, reference_range), least_gamma: (table_limit, table_range)}
    moves = {gamma: _moves(undrooped[gamma], drooped[gamma]) for gamma in names}

    lines = [
        "# Conversion-gain model",
        "",
        f"Generated by `{COMMAND}` from {sizing_name}, with the runs of runs/model_validation.md; do not edit.",
        "",
        "`gismixsizer.model` computes the conversion gain of the switch quad from expression (1) of *Subsampling "
        "resistive mixer in the 46–65 GHz band integrated in 0.13 µm BiCMOS technology* (section 3). The result is the "
        "terminal ratio |V_IF| / |V_RF| of the quad, which the quad bench prints as `quad.ratio_db`. It is the product "
        "of four terms, with sinc(x) = sin(x)/x.",
        "",
        "| term | expression | what it describes |",
        "|---|---|---|",
        "| blocking | d(γ − 1) / (d(γ − 1) + 1) | the hold node's charge balance between ron, closed for a fraction d of "
        "each period, and the resistive leak roff |",
        "| edges | sinc(π τr fRF) | the ramps of the sampling pulse |",
        "| width | sinc(π d fRF / fLO) | the width of the sampling pulse |",
        f"| balance | \\|1 − exp(−jπ fRF / fLO)\\| / 2 | the two LO phases adding on the IF, 1 at an odd harmonic and 0 at "
        f"an even one ({float(model.balance_term(design.f_rf, design.f_lo)):.4f} at {design.f_rf / 1e9:g}/{design.f_lo / 1e9:g} GHz) |",
        "",
        "| argument | meaning |",
        "|---|---|",
        "| `gamma` | γ = roff/ron. roff is the resistive leak of the hold node (off channels, common-mode resistors and "
        "the buffer's input in parallel) and ron the on resistance at V_CM with the gate at its high level. "
        "`numpy.inf` stands for no leak |",
        "| `duty` | d, the pulse's full width at half height times fLO |",
        "| `rise` | τr in seconds, the 10–90 % rise time divided by 0.8, which is the ramp of a trapezoid |",
        "| `f_rf`, `f_lo` | RF and LO frequency in Hz |",
        "",
        "Every argument may be a numpy array. For example, the gain at d = 0.16 with a 5 ps ramp and no leak is",
        "",
        "```",
        "import numpy",
        "from gismixsizer import model",
        f"model.gain_db(numpy.inf, 0.16, 5e-12, 58e9, 19e9)   # {model.gain_db(np.inf, 0.16, 5e-12, 58e9, 19e9):.3f} dB",
        "```",
        "",
        "The model raises `ModelError` for d outside (0, 1), τr below 0, γ at or below 1, a frequency at or below 0 and "
        "an argument that is not a number. It also refuses a ramp longer than the pulse's width at half height "
        "(τr·fLO > d), because such a pulse never reaches its high level. The reference names this as the limit of "
        "expression (1), τr = d in units of the LO period.",
        "",
        "## Duty and rise-time limits",
        "",
        f"A pulse lies inside the limits when expression (1), plus the quad's loading factor, meets the "
        f"{limits.row_db:g} dB row of the conversion gain with {limits.margin_db:g} dB to spare. The row refers the gain "
        "to the source EMF and the model to the quad's terminals, and the two differ by the loading factor "
        f"20·log10(2·|V_RF| / E). The smallest loading factor of the validation runs is {limits.loading_db:.2f} dB, so "
        f"expression (1) must reach {limits.row_db:g} − {limits.loading_db:.2f} + {limits.margin_db:g} = "
        f"{limits.floor_db:.2f} dB. The {limits.margin_db:g} dB to spare are the agreement band of the validation below.",
        "",
        "The rise-time limit is the largest τr at which some duty meets that floor. At a given τr the duty limits are "
        "the smallest and the largest duty that meet it, and no duty is shorter than the ramp allows. Duties run up to "
        f"fLO/fRF = {design.f_lo / design.f_rf:.3f}, the first null of the width term.",
        "",
        "| γ | rise-time limit (ps) | " + " | ".join(f"d at τr = {rise:g} ps" for rise in TABLE_RISES_PS) + " |",
        "|---|---|" + "---|" * len(TABLE_RISES_PS),
    ]
    for gamma, rise_limit, ranges in limits.rows:
        name = _gamma(gamma)
        if gamma == quad_gamma:
            name += f" (quad bench, {typical})"
        elif gamma == least_gamma:
            name += f" (device table, mos_{least['section']} at {least['corner']})"
        limit = "none" if rise_limit is None else f"{rise_limit * 1e12:.2f}"
        lines.append(f"| {name} | {limit} | " + " | ".join(_range(pair) for pair in ranges) + " |")
    lines += [
        "",
        "![Expression (1) against duty for several rise times](model_duty.png)",
        "",
        "![Expression (1) against duty for several γ](model_gamma.png)",
        "",
        "The blocking term sets the smallest duty. At d = 0.1 it costs "
        + ", ".join(f"{-_db(model.blocking(gamma, 0.1)):.2f} dB at γ = {_gamma(gamma)}" for gamma in GAMMAS)
        + ". The quad bench has no leak but its off channels, so at its smallest validation duty its blocking term "
        f"costs {-_db(model.blocking(quad_gamma, min(point.duty for point in points))):.1e} dB.",
        "",
        f"The reference reads its limits from its figure 3 as a duty below 20 % with a rise time below 7 ps (section 3). "
        f"At d = {REFERENCE_DUTY:g} and τr = {REFERENCE_RISE_PS:g} ps with no leak, expression (1) gives "
        f"{reference_db:.2f} dB, {reference_db - limits.floor_db:.1f} dB above this criterion's floor. The criterion "
        "here is therefore wider. At the quad bench's γ the rise-time limit is "
        + ("none" if quad_limit is None else f"{quad_limit * 1e12:.2f} ps")
        + f", and at {REFERENCE_RISE_PS:g} ps the duty range is {_range(reference_range)}.",
        "",
        "The block adds to that leak the common-mode resistors and the buffer's input, which the sizing states as "
        f"{design.hold_leak / 1e3:g} kΩ on each hold node. With that leak the "
        f"device table gives the sized switch a least γ of {_gamma(least_gamma)} (mos_{least['section']} at "
        f"{least['corner']}), where the rise-time limit is "
        + ("none" if table_limit is None else f"{table_limit * 1e12:.2f} ps")
        + f" and the duty range at {REFERENCE_RISE_PS:g} ps is {_range(table_range)}.",
        "",
        "Expression (1) leaves out the hold node's droop between samples. The droop term, "
        "20·log10|1 + j2π fIF (R_S/2 + ron) C_hold / (2d)| with d the duty of the conduction pulse, is a further loss. "
        f"At the sized hold load of {design.hold_cap * 1e15:g} fF, with R_S = {design.rf_source_ohm:g} ohm, "
        f"fIF = {design.f_if / 1e9:g} GHz and the extracted hold node's ron of {node.on_ohm:.1f} ohm at {typical}, "
        "it costs "
        + " and ".join(f"{model.droop_db(design.f_if, design.rf_source_ohm, node.on_ohm, design.hold_cap, duty):.2f} dB "
                       f"at d = {duty:g}" for duty in (0.1, REFERENCE_DUTY))
        + ". The table below derives the limits again with the droop subtracted from expression (1) at each duty, "
        f"against the same floor of {limits.floor_db:.2f} dB.",
        "",
        f"| γ | rise-time limit (ps) | with the droop (ps) | move (ps) | d at τr = {REFERENCE_RISE_PS:g} ps | "
        "with the droop | move of the smallest and largest d |",
        "|---|---|---|---|---|---|---|",
    ]
    for gamma, name in names.items():
        rise_move, duty_move = _move_text(moves[gamma])
        lines.append(f"| {name} | {_limit(undrooped[gamma][0])} | {_limit(drooped[gamma][0])} | {rise_move} | "
                     f"{_range(undrooped[gamma][1])} | {_range(drooped[gamma][1])} | {duty_move} |")
    rise_moves = [abs(move[0]) for move in moves.values() if move[0] is not None]
    duty_moves = [max(abs(move[1][0]), abs(move[1][1])) for move in moves.values() if move[1] is not None]
    summary = []
    if rise_moves:
        summary.append(f"the rise-time limit by {max(rise_moves):.2f} ps")
    if duty_moves:
        summary.append(f"the duty limits at {REFERENCE_RISE_PS:g} ps by {max(duty_moves):.4f}")
    if summary:
        lines += ["", f"At these γ the droop moves {' and '.join(summary)} at most."]
    lines += [
        "",
        "## Validation on the extracted quad",
        "",
        f"The quad bench drove the extracted quad with ideal gate trapezoids of known d and τr, from {design.gate_low:g} "
        f"to {design.gate_high:g} V, at each corner of the specification (runs/model_validation.md). Expression (1) "
        f"takes γ from the hold-node sweep of the same run: at {typical} the leak is {node.leak_ohm:.3g} ohm and ron "
        f"{node.on_ohm:.1f} ohm. A point whose bench figure lies more than {MISS_DB:g} dB from expression (1) at any "
        "corner is a miss.",
        "",
        "The sweep's ron belongs to the extracted switch with its wiring. The device table gives the same switch as a "
        f"lone transistor at the same corner, V_CM and gate level ({design.gate_high:g} V). Its off channels, two on "
        "each hold node, give the node's leak without the common-mode resistors.",
        "",
        "| corner | ron, device table (ohm) | ron, extracted hold node (ohm) | extracted minus table (ohm) | "
        "roff/2, device table (ohm) | leak, extracted hold node (ohm) |",
        "|---|---|---|---|---|---|",
    ]
    on_name = f"ron_{devices.level_name(design.gate_high)}_ohm"
    for name in corners:
        table_ohm = switch.rows[name][on_name]
        lines.append(f"| {name} | {table_ohm:.2f} | {nodes[name].on_ohm:.2f} | "
                     f"{nodes[name].on_ohm - table_ohm:+.2f} ({(nodes[name].on_ohm / table_ohm - 1) * 100:+.1f} %) | "
                     f"{switch.rows[name]['roff_ohm'] / 2:.3g} | {nodes[name].leak_ohm:.3g} |")
    lines += [
        "",
        "| d | τr (ps) | expression (1) (dB) | " + " | ".join(f"bench, {name} (dB)" for name in corners)
        + " | worst difference (dB) | miss | conduction d, " + typical + " | conduction τr (ps) | expression (1) at the "
        "conduction window (dB) | droop (dB) | expression (1) at the conduction window less the droop (dB) |",
        "|---|---|---|" + "---|" * len(corners) + "---|---|---|---|---|---|---|",
    ]
    for point in points:
        corner, difference = point.worst()
        window = point.conduction[typical]
        lines.append(
            f"| {point.duty:g} | {point.rise * 1e12:g} | {point.model_db[typical]:.2f} | "
            + " | ".join(f"{point.bench_db[name]:.2f}" for name in corners)
            + f" | {difference:+.2f} ({corner}) | {'miss' if point.miss else ''} | {window[0]:.3f} | "
              f"{window[1] * 1e12:.2f} | {window[2]:.2f} | {point.droop_db[typical]:.2f} | "
              f"{window[2] - point.droop_db[typical]:.2f} |")
    lines += ["", f"Misses: {len(misses)} of {len(points)} points."]
    if misses:
        lines.append("")
        for point in misses:
            corner, difference = point.worst()
            lines.append(f"- d = {point.duty:g}, τr = {point.rise * 1e12:g} ps: the bench reads "
                         f"{point.bench_db[corner]:.2f} dB at {corner} and expression (1) {point.model_db[corner]:.2f} dB, "
                         f"{abs(difference):.2f} dB apart.")
    lines += [
        "",
        "![Bench against expression (1)](model_validation.png)",
        "",
        "The switch conducts only while its gate stands well above V_CM plus its threshold, so its conductance pulse is "
        "narrower than the gate pulse and its edges are shorter. The conduction columns read the duty and rise time of "
        "the hold node's conductance under the same trapezoid, from the hold-node sweep. Expression (1) describes that "
        f"conductance pulse, and read there it lies within {MISS_DB:g} dB of the bench at {typical} for {len(near)} of "
        f"{len(points)} points.",
        "",
    ]
    below = [point for point in points if point.bench_db[typical] - point.conduction[typical][2] < -MISS_DB]
    if below:
        named = " and ".join(f"d = {point.duty:g}, τr = {point.rise * 1e12:g} ps (a window of "
                             f"{point.conduction[typical][0] / design.f_lo * 1e12:.1f} ps)" for point in below)
        lines += [
            f"Even at the conduction window, the bench lies more than {MISS_DB:g} dB below the model at {named}. "
            "There the hold capacitor charges only partly in each window, because its time constant through half the "
            f"source resistance and ron, ({design.rf_source_ohm / 2:g} + {node.on_ohm:.0f}) ohm × "
            f"{design.hold_cap * 1e15:g} fF = {charge_ps:.0f} ps, is longer than the window. Expression (1) has no term "
            "for the charge time, and the droop columns add it.",
            "",
        ]
    low, high = AGREEMENT_BANDS_DB
    outside = agreement.outside(low)
    counts = (f"The droop column gives the droop term of the limits above at {typical}, with the conduction d, and the "
              "last column subtracts it from expression (1) at the conduction window. "
              f"Over all {agreement.runs} runs ({len(points)} gate trapezoids at {len(corners)} corners), each with the "
              "ron and conduction d of its corner (runs/model_validation.md), the bench lies within "
              f"{low:g} dB of expression (1) at the conduction window less the droop at {agreement.within[low]} runs and "
              f"within {high:g} dB at {agreement.within[high]} runs.")
    if outside:
        counts += f" The table lists every run farther than {low:g} dB."
    lines += [counts, ""]
    if outside:
        lines += [
            f"| d | τr (ps) | corner | bench minus expression (1) at the conduction window less the droop (dB) | "
            f"past {high:g} dB |",
            "|---|---|---|---|---|",
        ]
        lines += [f"| {duty:g} | {rise * 1e12:g} | {corner} | {difference:+.2f} | {'yes' if abs(difference) > high else ''} |"
                  for duty, rise, corner, difference in outside]
        lines.append("")
    lines += [
        "The validation therefore supports reading the limits above as limits on the switch's conductance pulse. To "
        "apply them to a gate pulse, such as the pulse generator's output, read the pulse through the switch's "
        "conductance first, as the conduction columns do.",
        "",
    ]
    if all(point.waveform_db for point in points):
        lines += waveform_section(design, points, corners, evaluation_ms)
    lines += [
        "## Regenerating the study",
        "",
        f"Run `make build` and `{devices.COMMAND}`, then `{COMMAND}`. It reads the device table, extracts the drawn "
        f"quad with `signoff extract`, sweeps the hold node at every corner, runs the quad bench at {len(points)} points "
        f"and {len(corners)} corners, and writes this page, its three plots and runs/model_validation.md. "
        "`make studies` runs it with the quad studies.",
    ]
    return lines


def waveform_section(design, points, corners, evaluation_ms):
    """The waveform model's description and its agreement with the ideal-trapezoid runs."""
    low, high = AGREEMENT_BANDS_DB
    agreements = {source: waveform_agreement(points, source) for source in WAVEFORM_SOURCES}
    lines = [
        "## Waveform model",
        "",
        "Expression (1) assumes a trapezoidal conduction pulse and a hold node that only samples. A real conduction "
        "pulse is peaked and uneven, and the hold node partly tracks the RF while the switch conducts. "
        "`gismixsizer.waveform` therefore computes the quad's periodic steady state as a linear periodically switched "
        "RC network, from the gate waveforms of one LO period.",
        "",
        "In the differential mode the LOP switches join each RF node to its own hold node and the LON switches to the "
        "other one, so the half-circuit holds the RF node, the hold node and, where the bench has one, the DC block "
        "of the source. Each switch is a conductance g(v_gate) read from the device table's conductance sweep "
        "(`doc/devices_conductance.csv`, gds at Vds = 0) at the corner's cornerMOSlv section and the sized W, with the "
        "gate shifted by the channel's level against the sweep's V_CM where the caller gives that level. The "
        f"network is held constant over each of {waveform.POINTS_PER_PERIOD} equal steps of the period, each step is "
        "propagated exactly "
        "through the eigenvectors of its symmetric form, and the one-period map gives the periodic state directly, "
        "without a run-in. The IF is the state's harmonic at fRF − h·fLO and the RF its harmonic at fRF, each "
        "integrated exactly over every step.",
        "",
        "| element | value in the model |",
        "|---|---|",
        "| switch conductance | the sweep at the gate's voltage over one LO period, 25 mV steps, linear between them |",
        "| RF side of each switch | cgd and its overlap with the gate at 0 V, plus the drain junction at V_CM "
        "(`cgd_off_ff` + `cjd_ff` of `doc/devices.csv`) |",
        "| IF side of each switch | cgs and its overlap at 0 V, plus the source junction (`cgs_off_ff` + `cjs_ff`) |",
        "| channel | half of `cgg_on_ff` − `cgg_off_ff` on each side at the table's high gate level, in proportion to "
        "the conductance, with the charge kept from step to step |",
        "| hold node | the caller's capacitance and leak: the quad bench's ideal capacitor, or the IF buffer's input "
        "from an .ac of the ifbuffer bench in the block |",
        "| RF source | the differential source resistance, with the bench's DC block where it has one |",
        "",
        "The gate is an AC ground for the signal, so every gate capacitance counts as a capacitance to ground. Left out "
        "are the dependence of the conductance and the capacitances on Vds, the gate's charge kick (common mode, so "
        "it moves no differential IF), the drain-to-source capacitance (near zero in the table), wiring, the RF "
        "common-mode resistors and any mismatch between the two sides.",
        "",
        f"On the {agreements['table'].runs} ideal-trapezoid runs above the bench's terminal ratio lies within "
        f"{low:g} dB of the waveform model at {agreements['table'].within[low]} runs and within {high:g} dB at "
        f"{agreements['table'].within[high]} runs with the device table's switch. With the extracted hold node's "
        f"conductance, which carries the quad's wiring resistance, it lies within {low:g} dB at "
        f"{agreements['extracted'].within[low]} runs and within {high:g} dB at {agreements['extracted'].within[high]} "
        "runs.",
        "",
        "| d | τr (ps) | corner | bench (dB) | expression (1) (dB) | expression (1) at the conduction window less the "
        "droop (dB) | waveform model, device table (dB) | waveform model, extracted hold node (dB) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for point in points:
        for corner in corners:
            window = point.conduction[corner][2] - point.droop_db[corner]
            modelled = point.waveform_db[corner]
            lines.append(f"| {point.duty:g} | {point.rise * 1e12:g} | {corner} | {point.bench_db[corner]:.2f} | "
                         f"{point.model_db[corner]:.2f} | {window:.2f} | {modelled['table']:.2f} | "
                         f"{modelled['extracted']:.2f} |")
    lines.append("")
    for source, text in WAVEFORM_SOURCES.items():
        outside = agreements[source].outside(low)
        if not outside:
            lines += [f"With {text} no run lies farther than {low:g} dB from the bench.", ""]
            continue
        lines += [f"Runs farther than {low:g} dB from the waveform model with {text}, bench less model:", ""]
        lines += [f"- d = {duty:g}, τr = {rise * 1e12:g} ps at {corner}: {difference:+.2f} dB"
                  + (f", past {high:g} dB" if abs(difference) > high else "") for duty, rise, corner, difference in outside]
        lines.append("")
    lines += [
        "The model on the block's own gate waveforms, against the band bench at every corner, and the swaps of gate "
        "shape and levels that find the cause of the band's slope are in runs/band_slope.md (`gismixsizer "
        "band-slope`). The map of gain and band spread against the conduction window, with the hand current of each "
        "rise, is in runs/waveform_targets.md (`gismixsizer waveform-targets`).",
        "",
    ]
    if evaluation_ms is not None:
        lines += [f"In this run one evaluation took {evaluation_ms:.1f} ms of processor time, against the plan's "
                  "budget of 50 ms.", ""]
    return lines


def write_lines(path, lines):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")
    return path


# Study

def run(sizing):
    """Sweep the hold nodes, run the validation points, derive the limits and write the page."""
    design = Design(sizing)
    sizing_name = design.sizing_path.relative_to(ROOT) if design.sizing_path.is_relative_to(ROOT) else design.sizing_path
    corners = spice.corners()
    corner_names = [entry["name"] for entry in corners]
    typical = typical_corner(corner_names)
    switch = switch_rows(design, devices.read_csv(devices.CSV_PATH), corners)
    print(f"model: device table read, least γ {switch.least['gamma']:.4g} at mos_{switch.least['section']}, "
          f"{switch.least['corner']}")
    cells = studies.extract_quad("model")

    nodes = {}
    for name in corner_names:
        nodes[name] = hold_node(design, name, WORK / f"hold_{name}", cells)
        print(f"model: {name}: leak {nodes[name].leak_ohm:.3g} ohm, ron {nodes[name].on_ohm:.2f} ohm")

    jobs, keys = [], []
    for duty, rise_ps in POINTS:
        for name in corner_names:
            changed = quad.variant(design, duty=duty, rise=rise_ps * 1e-12)
            model.check(np.inf, duty, rise_ps * 1e-12, design.f_rf, design.f_lo)
            jobs.append((changed, name, WORK / f"d{duty:g}_tr{rise_ps:g}_{name}", {"cells": cells}))
            keys.append(((duty, rise_ps), name))
    bench = {}
    for key, (figures, settled) in zip(keys, quad.run_many(jobs, studies.WORKERS)):
        if not all(settled.values()):
            raise StudyError(f"model: d = {key[0][0]:g}, τr = {key[0][1]:g} ps at {key[1]} did not settle")
        bench[key] = figures
        print(f"model: d = {key[0][0]:g}, τr = {key[0][1]:g} ps, {key[1]}: terminal ratio {figures['ratio_db']:.3f} dB")

    points = compare(design, nodes, bench)
    timings = []
    add_waveform(design, nodes, points, timings)
    evaluation_ms = sum(timings) / len(timings) * 1e3
    loading = min(figures["loading_db"] for figures in bench.values())
    gammas = GAMMAS + [switch.least["gamma"], nodes[typical].gamma]
    limits = derive_limits(design, gammas, row_minimum(), loading)
    reference_db = model.gain_db(np.inf, REFERENCE_DUTY, REFERENCE_RISE_PS * 1e-12, design.f_rf, design.f_lo)

    DOCS.mkdir(exist_ok=True)
    plot_rises(DOCS / "model_duty.png", design, switch.least["gamma"], limits.floor_db)
    plot_gammas(DOCS / "model_gamma.png", design, gammas, limits.floor_db)
    plot_validation(DOCS / "model_validation.png", points, typical)
    write_lines(RUNS / "model_validation.md", validation_report(design, nodes, bench, points, sizing_name))
    write_lines(DOCS / "model.md", page(design, nodes, points, limits, sizing_name, reference_db, switch,
                                        evaluation_ms))
    misses = [point for point in points if point.miss]
    print(f"model: {len(misses)} of {len(points)} points miss by more than {MISS_DB:g} dB")
    agreement = droop_agreement(points)
    print("model: at the conduction window less the droop, "
          + ", ".join(f"{agreement.within[band]} of {agreement.runs} runs within {band:g} dB" for band in AGREEMENT_BANDS_DB))
    for source in WAVEFORM_SOURCES:
        found = waveform_agreement(points, source)
        print(f"model: waveform model on {source}, "
              + ", ".join(f"{found.within[band]} of {found.runs} runs within {band:g} dB" for band in AGREEMENT_BANDS_DB))
    return points, limits
