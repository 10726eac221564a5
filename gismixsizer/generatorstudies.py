"""Attempts at a pulse generator held in LO phase"""

import copy
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import devices, measure, netlist, pulse, spice, studies, waveform, waveformstudies
from .design import ROOT, Design, DesignError, load_toml
from .modelstudy import StudyError
from .pulsestudies import operating_currents

ATTEMPTS = ROOT / "sizing" / "pulse_attempts.toml"
WORK = studies.WORK / "pulse_attempts"
WORKERS = studies.WORKERS
REPORT = "pulse_generator_attempts.md"
TEST_V = 0.1
AGREEMENT = 2.0

# Rows of the specification and the design targets on the schematic block
GAIN_ROW_DB = -12.0
GAIN_TARGET_DB = -10.0
SPREAD_ROW_DB = 3.0
SPREAD_TARGET_DB = 2.0
CURRENT_ROW_MA = 20.0
CURRENT_TARGET_MA = 16.0
# VCTRL must move the conduction duty over this range at tt
DUTY_RANGE = (0.10, 0.20)
SWEEP_STEP_V = 0.1

# Nodes and resistors that each kind of output stage's hand current needs
KINDS = {
    "push-pull": {"nodes": ("pbias",), "resistors": ("replica",), "values": ("pmos_width_um", "replica_width_um")},
    "inverter": {"nodes": ("first",), "resistors": ("load",), "values": ()},
    "mirror": {"nodes": ("first",), "resistors": ("recovery", "pull_down"), "values": ()},
    "common base": {"nodes": ("drive",), "resistors": ("load",), "values": ()},
}


@dataclass
class Attempt:
    """One output stage or bias scheme with its sizing and the VCTRL it runs at."""

    name: str
    title: str
    kind: str
    template: str
    vctrl: float
    values: dict
    resistors: dict


def _text(entry, key, path):
    value = entry.get(key)
    if not isinstance(value, str) or not value.strip():
        raise StudyError(f"{path}: attempt {entry.get('name', '?')!r} needs a text '{key}'")
    return value


def load_attempts(path=ATTEMPTS):
    """The attempts of the study, in their file's order."""
    try:
        data = load_toml(path)
    except DesignError as error:
        raise StudyError(str(error)) from None
    entries = data.get("attempt")
    if not isinstance(entries, list) or not entries:
        raise StudyError(f"{path}: no [[attempt]] entries")
    attempts, names = [], set()
    for entry in entries:
        name = _text(entry, "name", path)
        if name in names:
            raise StudyError(f"{path}: attempt {name!r} stands twice")
        names.add(name)
        kind = _text(entry, "kind", path)
        if kind not in KINDS:
            raise StudyError(f"{path}: attempt {name!r} has the kind {kind!r}, not one of {', '.join(KINDS)}")
        template = _text(entry, "template", path)
        if not (netlist.TEMPLATES / template).is_file():
            raise StudyError(f"{path}: attempt {name!r} names {template}, which is not in templates/")
        vctrl = entry.get("vctrl_v")
        if isinstance(vctrl, bool) or not isinstance(vctrl, (int, float)) or not math.isfinite(vctrl) or vctrl <= 0:
            raise StudyError(f"{path}: attempt {name!r} needs a positive vctrl_v")
        values = entry.get("values")
        if not isinstance(values, dict) or not values:
            raise StudyError(f"{path}: attempt {name!r} has no [attempt.values]")
        for key, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise StudyError(f"{path}: attempt {name!r} value {key} must be a positive number, not {value!r}")
        for key in KINDS[kind]["values"]:
            if key not in values:
                raise StudyError(f"{path}: attempt {name!r} of the kind {kind!r} needs the value {key}")
        resistors = entry.get("resistors", {})
        for role in KINDS[kind]["resistors"]:
            pair = resistors.get(role)
            if not (isinstance(pair, list) and len(pair) == 2 and all(key in values for key in pair)):
                raise StudyError(f"{path}: attempt {name!r} needs resistors.{role} as [width key, length key]")
        attempts.append(Attempt(name, _text(entry, "title", path), kind, template, float(vctrl), values, resistors))
    return attempts


def render(attempt, design):
    """The attempt's vband_pulse_generator netlist."""
    context = {"sizing_path": netlist._shown(ATTEMPTS), "length": netlist._number(design.length)}
    context.update({key: value if isinstance(value, int) else netlist._number(value)
                    for key, value in attempt.values.items()})
    return netlist.render(attempt.template, context)


def at_point(design, f_rf, vctrl):
    """A copy of the sizing at another RF point of the band, with its LO, and another VCTRL."""
    changed = pulse.with_vctrl(copy.copy(design), vctrl)
    changed.f_rf = f_rf
    changed.f_lo = (f_rf - design.f_if) / design.harmonic
    return changed


# Hand calculation

def gate_load(design, corner_name):
    """Two switches' on-state gate capacitance from the device table at a locked corner."""
    entry = spice.corner(corner_name)
    row = devices.lookup(devices.read_csv(devices.CSV_PATH), entry["process"], corner_name, design.switch_width,
                         design.v_cm)
    return 2 * row["cgg_on_ff"] * 1e-15


def resistance(design, corner_name, folder, width_um, length_um):
    """Resistance of one rppd at a corner, from an operating point."""
    elements = [f"xr a 0 0 rppd w={width_um:g}u l={length_um:g}u", f"va a 0 {TEST_V:g}"]
    current = operating_currents(design, corner_name, folder, elements, ["va"])["va"]
    if current == 0:
        raise StudyError(f"{folder}: the rppd of {width_um:g} by {length_um:g} um carries no current")
    return TEST_V / abs(current)


def node_levels(time, values, f_lo):
    """Low level of a node over its last LO period, the share of that period it spends below half way
    to its high level, and its mean."""
    period = 1.0 / f_lo
    inside = time >= time[-1] - period
    if np.count_nonzero(inside) < 8:
        raise StudyError("fewer than 8 samples in the last LO period")
    grid = np.linspace(time[-1] - period, time[-1], 2000, endpoint=False)
    samples = np.interp(grid, time, values)
    low, high = float(samples.min()), float(samples.max())
    return low, float(np.mean(samples < 0.5 * (low + high))), float(np.mean(samples))


def _resistor_branch(vdd, node, levels, role, resistance):
    """Current of a resistor from VDD into a node while the node is low, and its term as text."""
    low, share, _ = levels
    current = (vdd - low) / resistance * share
    text = (f"(VDD − V_{node},low)/R_{role} × d_{node} = ({vdd:.3f} − {low:.3f}) V / {resistance:.0f} Ω × "
            f"{share:.3f} = {current * 1e3:.3f} mA")
    return current, text


def hand_current(kind, load, vdd, f_lo, high, duty, nodes, resistors, mirror=1.0):
    """Mean current of one generator from its hand formula; returns the current and its terms as text.

    nodes maps an internal node to its (low level, share of the period spent low, mean),
    resistors maps a role to its resistance, and mirror is the pull-up's width over its
    replica's.
    """
    charge = load * high * f_lo
    terms = [f"C_L·V_high·fLO = {load * 1e15:.1f} fF × {high:.3f} V × {f_lo / 1e9:.2f} GHz = {charge * 1e3:.3f} mA"]
    if kind == "push-pull":
        # The pull-up carries its replica's current times the width ratio while the npn holds OUT low
        bias = nodes["pbias"][2]
        crowbar = bias / resistors["replica"] * mirror * (1 - duty)
        terms.append(f"V_pbias/R_replica × W/W_replica × (1 − d) = {bias:.3f} V / {resistors['replica']:.0f} Ω × "
                     f"{mirror:.1f} × {1 - duty:.3f} = {crowbar * 1e3:.3f} mA")
        return charge + crowbar, terms
    if kind in ("inverter", "common base"):
        node = "first" if kind == "inverter" else "drive"
        branch, text = _resistor_branch(vdd, node, nodes[node], "load", resistors["load"])
        return charge + branch, terms + [text]
    if kind == "mirror":
        output = high / resistors["pull_down"] * duty
        recovery, text = _resistor_branch(vdd, "first", nodes["first"], "recovery", resistors["recovery"])
        return output + recovery, [f"V_high/R_pull-down × d = {high:.3f} V / {resistors['pull_down']:.0f} Ω × "
                                   f"{duty:.3f} = {output * 1e3:.3f} mA", text]
    raise StudyError(f"no hand calculation for the kind {kind!r}")


def ratio_text(hand, simulated):
    """hand / simulation as text, and whether it lies within a factor of 2 (None where it has no ratio)."""
    if not (math.isfinite(hand) and math.isfinite(simulated)) or hand <= 0 or simulated <= 0:
        return "none", None
    ratio = hand / simulated
    return f"{ratio:.2f}", 1 / AGREEMENT <= ratio <= AGREEMENT


# Figures of a band

def spread(gains):
    """Greatest less least of a list of gains, or nan if one is missing."""
    if not gains or any(not math.isfinite(gain) for gain in gains):
        return math.nan
    return max(gains) - min(gains)


def worst(values, least=True):
    """Least (or greatest) of some figures, or nan if one is missing."""
    if not values or any(not math.isfinite(value) for value in values):
        return math.nan
    return min(values) if least else max(values)


@dataclass
class Standing:
    """An attempt's worst figures over the corners, against the rows and the targets."""

    name: str
    gain_db: float
    spread_db: float
    current_ma: float
    duty: float = 0.0
    null: float = 1.0
    covers: bool = True

    def meets(self, gain_floor, spread_limit, current_limit):
        return (self.gain_db >= gain_floor and self.spread_db <= spread_limit and self.current_ma <= current_limit
                and self.duty < self.null and self.covers)


def choose(standings):
    """The chosen attempt, and which rule chose it.

    Among the attempts that meet the rows, the least spread ("rows"). Where none does, the least
    spread among those that meet the gain and current targets with their window on the first
    lobe and a VCTRL sweep that covers the duty range ("targets"): such a stage goes on the block
    although it misses the spread row. Where none of those exists either, the least spread of all
    ("none"), which the block does not take. An attempt with a missing figure is never chosen.
    """
    complete = [standing for standing in standings
                if all(math.isfinite(value)
                       for value in (standing.gain_db, standing.spread_db, standing.current_ma, standing.duty))]
    if not complete:
        raise StudyError("no attempt has every figure, so none can be chosen")
    meeting = [standing for standing in complete if standing.meets(GAIN_ROW_DB, SPREAD_ROW_DB, CURRENT_ROW_MA)]
    fitting = [standing for standing in complete if standing.meets(GAIN_TARGET_DB, math.inf, CURRENT_TARGET_MA)]
    rule, pool = ("rows", meeting) if meeting else (("targets", fitting) if fitting else ("none", complete))
    chosen = min(pool, key=lambda standing: (standing.spread_db, -standing.gain_db))
    return chosen, rule


# Runs

def _jobs(design, attempts, names, points):
    t_reference = pulse.bench_parameter("t_stop")
    t_band = pulse.bench_parameter("t_stop", pulse.BENCH.parent / "band.sp")
    reference_window = 1.0 / measure.grid(design.f_rf, design.f_lo, design.f_if)
    jobs, keys = [], []
    for attempt in attempts:
        generator = render(attempt, design)
        nodes = KINDS[attempt.kind]["nodes"]
        probes = " ".join(f"v(xgp.{node})" for node in nodes)
        replace = [("v(xgn.base)\n", f"v(xgn.base) {probes}\n")] if probes else []
        for corner_name in names:
            for f_rf in points:
                changed = at_point(design, f_rf, attempt.vctrl)
                window = 1.0 / measure.grid(changed.f_rf, changed.f_lo, changed.f_if)
                t_stop = t_reference if window <= reference_window * (1 + 1e-9) else t_band
                folder = WORK / attempt.name / f"{corner_name}_{f_rf / 1e9:g}"
                jobs.append((changed, corner_name, folder,
                             {"generator": generator, "t_stop": t_stop, "replace": replace}))
                keys.append((attempt.name, corner_name, f_rf))
    return jobs, keys


@dataclass
class Point:
    """One attempt at one corner and RF point: the bench's figures and the model's."""

    values: dict
    settled: bool
    remarks: list
    f_rf: float
    f_lo: float
    model_gain_db: float = math.nan
    model_ratio_db: float = math.nan
    expression_db: float = math.nan
    edge_ma: float = math.nan
    nodes: dict = None


def _model_point(point, folder, quad, load, kind, design):
    """The waveform model and expression (1) on a run's gate waveforms, and its internal nodes' levels."""
    raw = Path(folder) / "pulse.raw"
    values = point.values
    if "lop_duty" not in values or values.get("lop_duty", 0.0) <= 0:
        point.remarks.append("no model figures, because LOP does not pulse")
        return
    try:
        gates = waveform.from_raw(raw, point.f_lo, lop="v(lop)", lon="v(lon)")
        result = waveform.evaluate(quad, gates, point.f_rf, design.harmonic, emf=design.rf_emf, channel_v=design.v_cm)
    except waveform.WaveformError as error:
        point.remarks.append(f"no model figures, because {error}")
        return
    point.model_gain_db, point.model_ratio_db = result.gain_db, result.ratio_db
    switch = quad.switch
    expression = waveformstudies.expression_db(switch, quad, point)
    point.expression_db = math.nan if expression is None else expression
    try:
        edge = waveformstudies.hand_current(switch, values["lop_low_v"], values["lop_high_v"], load,
                                            values["lop_conduction_rise_ps"] * 1e-12)
        point.edge_ma = edge.edge_ma
    except (KeyError, waveform.WaveformError):
        pass
    nodes = KINDS[kind]["nodes"]
    if nodes:
        waves = measure.read_raw(raw, [f"v(xgp.{node})" for node in nodes])
        point.nodes = {node: node_levels(waves["time"], waves[f"v(xgp.{node})"], point.f_lo) for node in nodes}


def run(design, attempts, names, points):
    """Every attempt at every corner and point; returns the points keyed by (attempt, corner, fRF)."""
    jobs, keys = _jobs(design, attempts, names, points)
    found = {}
    for key, (changed, corner_name, folder, _), result in zip(keys, jobs, pulse.run_many(jobs, WORKERS, keep_going=True)):
        if isinstance(result, pulse.Failure):
            found[key] = Point({}, False, [f"no pulse figures, because {result.reason}"], changed.f_rf, changed.f_lo)
        else:
            unsettled = [name for name, judged in result.judged.items() if not judged.ok]
            remarks = (["not settled in " + ", ".join(unsettled)] if unsettled else []) + result.faults + result.notes
            found[key] = Point(result.values, not unsettled and not result.faults, remarks, changed.f_rf, changed.f_lo)
        print(f"pulse-attempts: {key[0]} at {key[1]}, {key[2] / 1e9:g} GHz: "
              f"gain {found[key].values.get('gain_db', math.nan):.2f} dB", flush=True)
    return found, {key: job[2] for key, job in zip(keys, jobs)}


def sweep_values(bounds, step=SWEEP_STEP_V):
    """VCTRL values from the lower to the upper bound in whole steps, both bounds included."""
    low, high = bounds
    count = int(math.floor((high - low) / step + 1e-9))
    values = [round(low + index * step, 6) for index in range(count + 1)]
    if high - values[-1] > 1e-9:
        values.append(high)
    return values


def covers(duties, wanted=DUTY_RANGE):
    """Whether a sweep's conduction duties reach below the range's low end and above its high end."""
    found = [duty for duty in duties if math.isfinite(duty)]
    return bool(found) and min(found) <= wanted[0] and max(found) >= wanted[1]


def settled_duties(swept, name, values):
    """An attempt's sweep duties, with nan wherever the run did not settle, so that only settled runs count."""
    return [swept[(name, vctrl)][0] if swept[(name, vctrl)][2] else math.nan for vctrl in values]


def sweep(design, attempts, reference):
    """Each attempt at tt and the reference point over VCTRL; returns its conduction duties and gains."""
    values = sweep_values(design.vctrl_bounds)
    jobs, keys = [], []
    for attempt in attempts:
        generator = render(attempt, design)
        for vctrl in values:
            jobs.append((at_point(design, reference, vctrl), "tt", WORK / attempt.name / f"sweep_{vctrl:g}",
                         {"generator": generator}))
            keys.append((attempt.name, vctrl))
    found = {}
    for key, result in zip(keys, pulse.run_many(jobs, WORKERS, keep_going=True)):
        if isinstance(result, pulse.Failure):
            found[key] = (math.nan, math.nan, False)
        else:
            settled = all(judged.ok for judged in result.judged.values()) and not result.faults
            found[key] = (result.values.get("lop_conduction_duty", math.nan), result.values.get("gain_db", math.nan),
                          settled)
        print(f"pulse-attempts: {key[0]} at VCTRL {key[1]:g} V: conduction duty {found[key][0]:.3f}", flush=True)
    return values, found


def attempts(sizing):
    """Run every attempt of sizing/pulse_attempts.toml and write runs/pulse_generator_attempts.md."""
    design = Design(sizing)
    chosen_list = load_attempts()
    names = [entry["name"] for entry in spice.corners()]
    band = design.band_points
    reference = min(band, key=lambda value: abs(value - design.f_rf))
    points = [band[0], reference, band[-1]]
    for attempt in chosen_list:
        low, high = design.vctrl_bounds
        if not low <= attempt.vctrl <= high:
            raise StudyError(f"attempt {attempt.name!r}: VCTRL {attempt.vctrl:g} V lies outside bounds.vctrl_v")

    found, folders = run(design, chosen_list, names, points)
    sweep_points, swept = sweep(design, chosen_list, reference)

    # Model, expression (1) and hand currents
    holds = waveformstudies.hold_nodes(design, names, WORK)
    cap = waveformstudies.block_cap()
    quads = waveformstudies.block_quads(design, names, holds, cap)
    loads = {name: gate_load(design, name) for name in names}
    for (attempt_name, corner_name, f_rf), point in found.items():
        attempt = next(entry for entry in chosen_list if entry.name == attempt_name)
        _model_point(point, folders[(attempt_name, corner_name, f_rf)], quads[corner_name], loads[corner_name],
                     attempt.kind, design)
    resistances = {}
    for attempt in chosen_list:
        for corner_name in names:
            for role, (width_key, length_key) in attempt.resistors.items():
                if role in KINDS[attempt.kind]["resistors"]:
                    resistances[(attempt.name, corner_name, role)] = resistance(
                        design, corner_name, WORK / attempt.name / f"r_{role}_{corner_name}",
                        attempt.values[width_key], attempt.values[length_key])

    lines = studies._header("Attempts at a pulse generator held in LO phase", "gismixsizer pulse-attempts", design)
    lines += _intro(design, chosen_list, names, points, holds)
    standings, current_lines = _currents(design, chosen_list, names, reference, found, loads, resistances, holds)
    for standing in standings:
        standing.covers = covers(settled_duties(swept, standing.name, sweep_points))
    lines += current_lines
    for attempt in chosen_list:
        lines += _attempt_section(design, attempt, names, points, reference, found)
    lines += _sweep_section(chosen_list, sweep_points, swept, reference)
    lines += _comparison(standings, holds, sized_attempt(chosen_list, design))
    studies._write(REPORT, lines)
    return found, standings


# Report

def _number(value, digits):
    return f"{value:.{digits}f}" if isinstance(value, (int, float)) and math.isfinite(value) else "none"


def _intro(design, attempts, names, points, holds):
    frequencies = ", ".join(f"{value / 1e9:g}" for value in points)
    lines = [
        "Each attempt replaced both pulse generators of the pulse bench, on the schematic quad with the bench's "
        f"hold capacitors, at fRF = {frequencies} GHz with fLO = (fRF − fIF)/{design.harmonic}, at every locked corner "
        "and at one VCTRL for all corners. A point whose window is the 58 GHz point's ran the pulse bench's own record, "
        "and the 65 GHz point, whose window is 3 ns, ran the band bench's record. The gate figures are LOP's over the "
        "bench's last window, and the conduction figures are LOP's, read through the switch's conductance at the "
        "same corner. The current is that of one generator.",
        "",
        "The waveform model (`gismixsizer.waveform`) read each run's LOP and LON gate waveforms over the last LO period "
        "and computed the gain of the quad inside the block. Each hold node takes the IF buffer's input capacitance "
        "and leak from an .ac of the ifbuffer bench at the corner, and the RF source is the bench's 100 Ω with its DC "
        "blocks. Expression (1) is read at the conduction window, with γ from the hold node's leak and the switch's "
        "ron at the gate's high level, and 'none' where that window lies past the trapezoid's limit. The spread is "
        "the greatest less the least of the three points, so it is a screen of the band's eight points.",
        "",
        "The hand edge current is the current that a stage drawing current only during its edge needs for the "
        "measured conduction rise, C_L times the slew between the conductance's 10 % and 90 % gate levels, as in "
        "the waveform-targets map.",
        "",
        "| attempt | kind | template | VCTRL (V) | stage |",
        "|---|---|---|---|---|",
    ]
    for attempt in attempts:
        lines.append(f"| {attempt.name} | {attempt.kind} | templates/{attempt.template} | {attempt.vctrl:g} | "
                     f"{attempt.title} |")
    lines += ["", "Each attempt's sizes are in sizing/pulse_attempts.toml.", ""]
    return lines


def _currents(design, attempts, names, reference, found, loads, resistances, holds):
    lines = [
        "## Current of one generator",
        "",
        "The hand calculation takes the gate load C_L as the on-state gate capacitance of two switches from the "
        "device table at the corner, the gate's high level and duty and the internal nodes' low levels and shares "
        "of the period from the run, and each resistor from an operating point of the rppd at the corner. "
        f"Every figure is at {reference / 1e9:g} GHz.",
        "",
        "| attempt | corner | hand (mA) | simulation (mA) | hand / simulation | within a factor of 2 | terms |",
        "|---|---|---|---|---|---|---|",
    ]
    standings = []
    for attempt in attempts:
        worst_current = []
        for corner_name in names:
            point = found[(attempt.name, corner_name, reference)]
            values = point.values
            simulated = values.get("lop_current_ma", math.nan)
            hand, terms = math.nan, ["no hand figure, because the run gave no gate levels"]
            if "lop_high_v" in values and "lop_duty" in values and (point.nodes is not None or not KINDS[attempt.kind]["nodes"]):
                vdd = spice.corner(corner_name)["vdd"]
                roles = {role: resistances[(attempt.name, corner_name, role)] for role in KINDS[attempt.kind]["resistors"]}
                mirror = (attempt.values["pmos_width_um"] / attempt.values["replica_width_um"]
                          if attempt.kind == "push-pull" else 1.0)
                hand_a, terms = hand_current(attempt.kind, loads[corner_name], vdd, point.f_lo, values["lop_high_v"],
                                             values["lop_duty"], point.nodes or {}, roles, mirror)
                hand = hand_a * 1e3
            text, within = ratio_text(hand, simulated)
            verdict = "cannot be judged" if within is None else ("yes" if within else "no")
            lines.append(f"| {attempt.name} | {corner_name} | {_number(hand, 3)} | {_number(simulated, 3)} | {text} | "
                         f"{verdict} | {'; '.join(terms)} |")
            if corner_name == "fast":
                worst_current.append(2 * simulated + holds[corner_name]["current_ma"])
        gains, spreads = [], []
        duties = [point.values.get("lop_conduction_duty", math.nan)
                  for key, point in found.items() if key[0] == attempt.name]
        for corner_name in names:
            band = [found[(attempt.name, corner_name, f_rf)].model_gain_db
                    for f_rf in sorted({key[2] for key in found if key[0] == attempt.name})]
            gains.append(found[(attempt.name, corner_name, reference)].model_gain_db)
            spreads.append(spread(band))
        standings.append(Standing(attempt.name, worst(gains), worst(spreads, least=False),
                                  worst(worst_current, least=False), worst(duties, least=False), 1.0 / design.harmonic))
    lines.append("")
    return standings, lines


def _attempt_section(design, attempt, names, points, reference, found):
    lines = [
        f"## {attempt.name}: {attempt.title}",
        "",
        "| corner | fRF (GHz) | gate duty | high (V) | low (V) | rise (ps) | fall (ps) | conduction duty | "
        "conduction rise (ps) | hand edge current (mA) | current (mA) | bench gain (dB) | model gain (dB) | "
        "expression (1) (dB) | settled |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    remarks = []
    for corner_name in names:
        for f_rf in points:
            point = found[(attempt.name, corner_name, f_rf)]
            values = point.values
            lines.append(
                f"| {corner_name} | {f_rf / 1e9:g} | {_number(values.get('lop_duty'), 3)} | "
                f"{_number(values.get('lop_high_v'), 3)} | {_number(values.get('lop_low_v'), 3)} | "
                f"{_number(values.get('lop_rise_ps'), 1)} | {_number(values.get('lop_fall_ps'), 1)} | "
                f"{_number(values.get('lop_conduction_duty'), 3)} | {_number(values.get('lop_conduction_rise_ps'), 1)} | "
                f"{_number(point.edge_ma, 1)} | {_number(values.get('lop_current_ma'), 3)} | "
                f"{_number(values.get('gain_db'), 2)} | {_number(point.model_gain_db, 2)} | "
                f"{_number(point.expression_db, 2)} | {'yes' if point.settled else 'no'} |")
            remarks += [f"{corner_name}, {f_rf / 1e9:g} GHz: {remark}" for remark in point.remarks]
    lines += ["", "| corner | model gain at the reference point (dB) | model spread (dB) | expression (1) at the "
              "reference point (dB) | expression (1) spread (dB) | high level, first point less last (mV) | "
              "conduction window, first and last point (ps) |",
              "|---|---|---|---|---|---|---|"]
    for corner_name in names:
        band = [found[(attempt.name, corner_name, f_rf)] for f_rf in points]
        centre = found[(attempt.name, corner_name, reference)]
        highs = [point.values.get("lop_high_v", math.nan) for point in band]
        move = (highs[0] - highs[-1]) * 1e3 if all(math.isfinite(value) for value in highs) else math.nan
        lines.append(f"| {corner_name} | {_number(centre.model_gain_db, 2)} | "
                     f"{_number(spread([point.model_gain_db for point in band]), 2)} | "
                     f"{_number(centre.expression_db, 2)} | {_number(spread([point.expression_db for point in band]), 2)} | "
                     f"{_number(move, 0)} | {_number(window_ps(band[0]), 1)}, {_number(window_ps(band[-1]), 1)} |")
    lines.append("")
    if remarks:
        lines += ["Remarks:", ""] + [f"- {remark}" for remark in remarks] + [""]
    return lines


def window_ps(point):
    """The conduction window of a point in ps, its conduction duty over fLO (nan without one)."""
    duty = point.values.get("lop_conduction_duty", math.nan)
    return duty / point.f_lo * 1e12 if math.isfinite(duty) and duty > 0 else math.nan


def _sweep_section(attempts, values, swept, reference):
    lines = [
        "## VCTRL at tt",
        "",
        f"Each attempt ran again at tt and {reference / 1e9:g} GHz with VCTRL over bounds.vctrl_v. A sweep covers "
        f"the range when its settled runs reach a conduction duty of {DUTY_RANGE[0]:g} or less and {DUTY_RANGE[1]:g} or more. "
        "Each cell gives the conduction duty and the bench's gain in dB, with an asterisk where the run did not settle.",
        "",
        "| attempt | " + " | ".join(f"{vctrl:g} V" for vctrl in values) + " | covers |",
        "|---|" + "---|" * (len(values) + 1),
    ]
    for attempt in attempts:
        cells = []
        for vctrl in values:
            duty, gain, settled = swept[(attempt.name, vctrl)]
            cells.append(f"{_number(duty, 3)}, {_number(gain, 2)}{'' if settled else '*'}")
        duties = settled_duties(swept, attempt.name, values)
        lines.append(f"| {attempt.name} | " + " | ".join(cells) + f" | {'yes' if covers(duties) else 'no'} |")
    lines.append("")
    return lines


def misses(standing):
    """What keeps an attempt from meeting the rows, as text."""
    found = []
    if not standing.gain_db >= GAIN_ROW_DB:
        found.append(f"gain {_number(standing.gain_db, 2)} dB")
    if not standing.spread_db <= SPREAD_ROW_DB:
        found.append(f"spread {_number(standing.spread_db, 2)} dB")
    if not standing.current_ma <= CURRENT_ROW_MA:
        found.append(f"current {_number(standing.current_ma, 2)} mA")
    if not standing.duty < standing.null:
        found.append(f"conduction duty {_number(standing.duty, 3)} past the first null at {standing.null:.3f}")
    if not standing.covers:
        found.append(f"VCTRL does not cover {DUTY_RANGE[0]:g} to {DUTY_RANGE[1]:g}")
    return found


def cell_lines(text):
    """Device and subcircuit lines of a netlist, without comments and blank lines."""
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]


def sized_attempt(attempts, design):
    """The attempt whose netlist and VCTRL equal the block's generator, or None."""
    cell = cell_lines(netlist.render("vband_pulse_generator.spice.j2", netlist.pulse_context(design)))
    for attempt in attempts:
        if abs(attempt.vctrl - design.vctrl) < 1e-9 and cell_lines(render(attempt, design)) == cell:
            return attempt
    return None


def _comparison(standings, holds, kept):
    buffer = holds["fast"]["current_ma"] if "fast" in holds else math.nan
    lines = [
        "## Comparison",
        "",
        f"The current is that of both generators at fast and 58 GHz plus the IF buffer's {buffer:.2f} mA at fast "
        "(from its .ac operating point). The gain is the least model gain at the reference point over the corners, "
        "the spread the greatest model spread, and the conduction duty the greatest over the nine points. The rows "
        f"are {GAIN_ROW_DB:g} dB of gain, {SPREAD_ROW_DB:g} dB of spread and {CURRENT_ROW_MA:g} mA, the targets "
        f"{GAIN_TARGET_DB:g} dB, {SPREAD_TARGET_DB:g} dB and {CURRENT_TARGET_MA:g} mA. Meeting either also asks for "
        f"a conduction duty below the width term's first null (1/{round(1 / standings[0].null)} of the LO period), "
        f"so that the gain stands on the first lobe, and a VCTRL sweep that covers {DUTY_RANGE[0]:g} to "
        f"{DUTY_RANGE[1]:g}.",
        "",
        "| attempt | least gain (dB) | greatest spread (dB) | current at fast (mA) | greatest conduction duty | "
        "VCTRL covers | meets the rows | meets the targets | misses the rows by |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for standing in standings:
        rows = standing.meets(GAIN_ROW_DB, SPREAD_ROW_DB, CURRENT_ROW_MA)
        targets = standing.meets(GAIN_TARGET_DB, SPREAD_TARGET_DB, CURRENT_TARGET_MA)
        lines.append(f"| {standing.name} | {_number(standing.gain_db, 2)} | {_number(standing.spread_db, 2)} | "
                     f"{_number(standing.current_ma, 2)} | {_number(standing.duty, 3)} | "
                     f"{'yes' if standing.covers else 'no'} | {'yes' if rows else 'no'} | {'yes' if targets else 'no'} | "
                     f"{'; '.join(misses(standing)) or 'none'} |")
    lines.append("")
    chosen, rule = choose(standings)
    lines += ["## Choice", ""]
    kept_text = (f"The block's generator in the sizing file is attempt {kept.name}."
                 if kept else "No attempt equals the block's generator in the sizing file.")
    if rule == "rows":
        lines.append(f"Attempt {chosen.name} is chosen, because among the attempts that meet the rows at every corner "
                     f"on the first lobe it has the least spread, {chosen.spread_db:.2f} dB. {kept_text}")
    elif rule == "targets":
        lines.append(f"No attempt meets the rows at every corner on the first lobe. Among the attempts that meet the "
                     f"gain and current targets with their window on the first lobe and a VCTRL sweep that covers "
                     f"{DUTY_RANGE[0]:g} to {DUTY_RANGE[1]:g}, attempt {chosen.name} has the least spread, "
                     f"{chosen.spread_db:.2f} dB, with a least gain of {chosen.gain_db:.2f} dB and "
                     f"{chosen.current_ma:.2f} mA at fast, so it is chosen for the block although it misses the spread "
                     f"row. {kept_text}")
    else:
        lines.append(f"No attempt meets the rows at every corner on the first lobe, and none meets the gain and current "
                     f"targets there with a VCTRL sweep that covers {DUTY_RANGE[0]:g} to {DUTY_RANGE[1]:g}. Attempt "
                     f"{chosen.name} has the least spread, {chosen.spread_db:.2f} dB, with a least gain of "
                     f"{chosen.gain_db:.2f} dB, and misses by {'; '.join(misses(chosen)) or 'nothing'}. {kept_text}")
    lines.append("")
    return lines
