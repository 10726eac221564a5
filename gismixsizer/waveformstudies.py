"""Recorded studies of the waveform model"""

import math
import re
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import (bandpost, conversion, conversionpost, devices, ifbuffer, model, modelstudy, netlist, pulse, pulsepost,
               spice, studies, waveform)
from .design import Design
from .quadpost import read_parameters

WORK = studies.WORK
WORKERS = studies.WORKERS
AGREEMENT_DB = 1.0
SHARE_LEAST_DB = 1.0
BUDGET_MS = 50.0
BLOCK_LINE = re.compile(r"^cblockp\s+\S+\s+\S+\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)

# Gate swaps of the band-slope study, each with its description
CASES = {
    "own": "each point's own gate",
    "held": "the reference point's gate held in LO phase",
    "shape": "the reference point's shape with each point's own levels",
    "levels": "each point's own shape with the reference point's levels",
}

# Conduction windows of the targets map, in LO periods
DUTIES = np.round(np.arange(0.06, 0.30 + 1e-9, 0.02), 4)
RISES = np.round(np.arange(0.02, 0.15 + 1e-9, 0.01), 4)
# The plan's current budget of one pulse generator, judged at fast
GENERATOR_BUDGET_MA = 7.0
HAND_CORNER = "fast"
# Output stages of the hand calculation, by the current that must fit the budget
STAGES = {"resistive_ma": "a resistive pull-up, by its current while the gate is low",
          "edge_ma": "a stage that draws current only during its edge, by its current while the edge lasts"}


class Timer:
    """Processor time of the model's evaluations, for its budget line."""

    def __init__(self):
        self.count = 0
        self.seconds = 0.0

    def evaluate(self, *arguments, **options):
        begin = time.process_time()
        result = waveform.evaluate(*arguments, **options)
        self.seconds += time.process_time() - begin
        self.count += 1
        return result

    def line(self):
        each = self.seconds / self.count * 1e3
        return (f"The {self.count} evaluations of the waveform model took {each:.1f} ms of processor time each, "
                f"against the plan's budget of {BUDGET_MS:g} ms for one evaluation.")


def block_cap(path=conversion.BENCHES / "conversion.sp"):
    """The DC block in series with each side of the RF source, as the bench deck gives it."""
    found = BLOCK_LINE.findall(Path(path).read_text())
    if len(found) != 1:
        raise waveform.WaveformError(f"{path}: {len(found)} lines of cblockp, not one")
    return pulse.number(found[0])


def hold_nodes(design, names, folder):
    """Input capacitance and leak of the IF buffer at each corner, from the .ac of its bench."""
    return {name: ifbuffer.run_ac(design, name, Path(folder) / f"hold_{name}") for name in names}


def block_quads(design, names, holds, cap):
    return {name: waveform.block_quad(design, name, holds[name]["input_cap_ff"] * 1e-15,
                                      holds[name]["leak_kohm"] * 1e3, cap) for name in names}


def spread(gains):
    """Greatest less least of a list of gains."""
    return max(gains) - min(gains)


# Band slope

def _band_point(arguments):
    design, corner_name, index, folder = arguments
    points = " ".join(str(number) for number in range(1, len(design.band_points) + 1))
    deck = spice.bench_deck(conversion.BENCHES / "band.sp", f"* band point {index}, corner {corner_name}", design.kit,
                            corner_name, netlist.bench_parameters(design), conversion.cells(design),
                            replace=[(f"foreach point {points}", f"foreach point {index}")])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.spice").write_text(netlist.bench_parameters(design))
    spice.run(deck, folder, design.kit, outputs=[f"band_{index}.raw"])
    print(f"band-slope: point {index} at {corner_name} done", flush=True)
    return folder / f"band_{index}.raw"


@dataclass
class BandPoint:
    """One band point of one corner: the bench's figures and the gate waveforms of its last LO period."""

    corner: str
    f_rf: float
    f_lo: float
    values: dict
    settled: bool
    remarks: list
    gates: waveform.Gates


def read_point(raw, design, corner_name, f_rf, f_lo, window, table):
    parameters = dict(bench_parameters(raw), f_rf=f_rf, f_lo=f_lo)
    record = pulsepost.load(raw, parameters, conversionpost.SIGNALS, window)
    measured = conversionpost.figures(record, design.rf_source_ohm, table)
    unsettled = [name for name, result in measured.judged.items() if not result.ok]
    remarks = (["not settled in " + ", ".join(unsettled)] if unsettled else []) + measured.faults
    return BandPoint(corner_name, f_rf, f_lo, measured.values, not unsettled, remarks,
                     waveform.from_raw(raw, f_lo))


def bench_parameters(raw):
    return read_parameters(Path(raw).parent / "params.spice")


def expression_db(switch, quad, point):
    """Expression (1) at the conduction window, with γ from the hold node's leak and ron at the gate's high level.

    Returns None where the window lies past the trapezoid's limit.
    """
    values = point.values
    if "lop_conduction_rise_ps" not in values:
        return None
    leak = 1.0 / (1.0 / quad.hold_leak + 2.0 * float(switch.siemens(values["lop_low_v"])))
    gamma = leak * float(switch.siemens(values["lop_high_v"]))
    try:
        return model.gain_db(gamma, values["lop_conduction_duty"], values["lop_conduction_rise_ps"] * 1e-12,
                             point.f_rf, point.f_lo)
    except model.ModelError:
        return None


def swapped(points, reference, case):
    """The gates of each point under one case of the swap, keyed as points."""
    held = reference.gates
    result = {}
    for key, point in points.items():
        if case == "own":
            result[key] = point.gates
        elif case == "held":
            result[key] = waveform.Gates(point.f_lo, held.lop, held.lon)
        elif case == "shape":
            result[key] = waveform.relevelled(held, point.gates, f_lo=point.f_lo)
        elif case == "levels":
            result[key] = waveform.relevelled(point.gates, held, f_lo=point.f_lo)
        else:
            raise ValueError(f"no gate swap named {case!r}")
    return result


def slope_share(own, shape, least_db=SHARE_LEAST_DB):
    """Share of the gain's rise from the first to the last point that the levels alone give.

    None where the own gates' rise is smaller than least_db, which leaves no rise to share.
    """
    rise = own[-1] - own[0]
    if not abs(rise) >= least_db:
        return None
    return (shape[-1] - shape[0]) / rise


def band_slope(sizing):
    """Band bench at every locked corner, with the waveform model on each point's gate waveforms and on swapped ones."""
    design = Design(sizing)
    names = [entry["name"] for entry in spice.corners()]
    folder = WORK / "band_slope"
    count = len(design.band_points)
    reference_index = min(range(count), key=lambda index: abs(design.band_points[index] - design.f_rf))

    # Runs
    jobs = [(design, name, index, folder / f"{name}_{index}") for name in names for index in range(1, count + 1)]
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        raws = list(pool.map(_band_point, jobs))
    holds = hold_nodes(design, names, folder)
    cap = block_cap()
    quads = block_quads(design, names, holds, cap)
    quad_netlist = conversion.cells(design)[0]
    tables = {name: pulsepost.conductance_table(design, name, folder / f"conductance_{name}", quad_netlist)
              for name in names}

    # Bench figures and gate waveforms of every point
    parameters = bench_parameters(raws[0])
    band = bandpost.points(parameters)
    window = bandpost.common_window(band, parameters["f_if"])
    points = {}
    for (_, name, index, _), raw in zip(jobs, raws):
        f_rf, f_lo = band[index - 1]
        points[(name, index)] = read_point(raw, design, name, f_rf, f_lo, window, tables[name])

    # Model on every case
    timer = Timer()
    model_figures = {}
    for case in CASES:
        for name in names:
            corner_points = {key: point for key, point in points.items() if key[0] == name}
            gates = swapped(corner_points, points[(name, reference_index + 1)], case)
            for key, point in corner_points.items():
                model_figures[(case, key)] = timer.evaluate(quads[name], gates[key], point.f_rf, design.harmonic,
                                                            emf=design.rf_emf, channel_v=point.values["hold_level_v"])
    print(f"band-slope: {timer.count} model evaluations")

    lines = studies._header("Band slope of the push-pull pulse generator", "gismixsizer band-slope", design)
    lines += _slope_intro(design, names, holds, quads, cap, reference_index)
    lines += _point_tables(design, names, points, quads, model_figures)
    lines += _agreement(design, names, points, model_figures)
    lines += _swap_tables(design, names, points, model_figures, reference_index)
    lines += ["## Cost", "", timer.line(), ""]
    studies._write("band_slope.md", lines)
    return points, model_figures


def _slope_intro(design, names, holds, quads, cap, reference_index):
    lines = [
        f"The band bench ran the schematic block at each of its {len(design.band_points)} points and each locked "
        "corner, each point as its own run, with the LO at (fRF − fIF)/3. The bench figures come from its post "
        "script's rules over its own windows, and the conduction figures from a DC sweep of the schematic quad at "
        "the same corner, read from LOP.",
        "",
        "The waveform model (`gismixsizer.waveform`) read each point's LOP and LON gate waveforms over the record's "
        "last LO period and computed the quad's periodic steady state. Its switches take the device table's "
        "conductance sweep and capacitances at the corner, with the channel at the point's measured hold level. "
        "Each hold node takes the IF buffer's input capacitance and leak from an .ac of the ifbuffer bench at the "
        f"corner, and the RF source is the bench's {design.rf_source_ohm:g} Ω with a {cap * 1e12:g} pF DC block on "
        "each side.",
        "",
        "| corner | hold capacitance (fF) | hold leak (kΩ) | switch RF side, off (fF) | switch IF side, off (fF) | "
        "channel at the table's high level, each side (fF) |",
        "|---|---|---|---|---|---|",
    ]
    for name in names:
        switch = quads[name].switch
        lines.append(f"| {name} | {holds[name]['input_cap_ff']:.1f} | {holds[name]['leak_kohm']:.2f} | "
                     f"{switch.rf_cap * 1e15:.2f} | {switch.if_cap * 1e15:.2f} | {switch.channel_cap * 1e15:.2f} |")
    lines += ["", f"The gate swaps take the {design.band_points[reference_index] / 1e9:g} GHz point's waveforms as "
              "the reference.", ""]
    return lines


def _number_text(value, digits):
    return "none" if value is None or not math.isfinite(value) else f"{value:.{digits}f}"


def _point_tables(design, names, points, quads, model_figures):
    lines = ["## Each point", "",
             "The gate figures are LOP's over the bench's last window. |G3|/G0 is the third harmonic of the switch's "
             "conductance under the LOP gate over its mean, from the device table's sweep. Expression (1) is read at "
             "the conduction window, with γ from the hold node's leak and the switch's ron at the gate's high level, "
             "and 'none' where that window lies past the trapezoid's limit of expression (1).", ""]
    for name in names:
        lines += [f"### {name}", "",
                  "| fRF (GHz) | gate d | gate high (V) | gate low (V) | conduction d | conduction rise (ps) | \\|G3\\|/G0 | "
                  "bench ratio (dB) | expression (1) (dB) | model ratio (dB) | bench gain (dB) | model gain (dB) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        remarks = []
        for key in sorted(key for key in points if key[0] == name):
            point = points[key]
            values = point.values
            ratio = waveform.harmonic_ratio(quads[name].switch, point.gates.lop, design.harmonic,
                                            values["hold_level_v"])
            result = model_figures[("own", key)]
            lines.append(
                f"| {point.f_rf / 1e9:g} | {values['lop_duty']:.3f} | {values['lop_high_v']:.3f} | "
                f"{values['lop_low_v']:.3f} | {values.get('lop_conduction_duty', 0.0):.3f} | "
                f"{_number_text(values.get('lop_conduction_rise_ps'), 1)} | {ratio:.3f} | {values['ratio_db']:.2f} | "
                f"{_number_text(expression_db(quads[name].switch, quads[name], point), 2)} | {result.ratio_db:.2f} | "
                f"{values['gain_db']:.2f} | {result.gain_db:.2f} |")
            remarks += [f"{point.f_rf / 1e9:g} GHz: {remark}" for remark in point.remarks]
        lines += [""] + [f"- {remark}" for remark in remarks] + ([""] if remarks else [])
    return lines


def agreement(points, model_figures, band_db=AGREEMENT_DB):
    """Count the points whose model lies within band_db of the bench in terminal ratio and in gain; list the rest."""
    within = {"ratio": 0, "gain": 0}
    misses = []
    for key, point in points.items():
        result = model_figures[("own", key)]
        for figure, model_db in (("ratio", result.ratio_db), ("gain", result.gain_db)):
            difference = model_db - point.values[f"{figure}_db"]
            if not math.isfinite(difference):
                raise waveform.WaveformError(f"{key}: no finite {figure} to compare")
            if abs(difference) <= band_db:
                within[figure] += 1
            else:
                misses.append((key, figure, difference))
    return within, misses


def _agreement(design, names, points, model_figures):
    within, misses = agreement(points, model_figures)
    differences = {figure: [getattr(model_figures[("own", key)], f"{figure}_db") - point.values[f"{figure}_db"]
                            for key, point in points.items()] for figure in ("ratio", "gain")}
    unsettled = [key for key, point in points.items() if not point.settled]
    lines = ["## Agreement", "",
             f"Of the {len(points)} points, the model lies within {AGREEMENT_DB:g} dB of the bench at "
             f"{within['ratio']} in terminal ratio and at {within['gain']} in gain. The largest differences, model "
             f"less bench, are {max(differences['ratio'], key=abs):+.2f} dB in terminal ratio and "
             f"{max(differences['gain'], key=abs):+.2f} dB in gain.", ""]
    if misses:
        lines += ["Points past that band:", ""]
        lines += [f"- {key[0]}, {points[key].f_rf / 1e9:g} GHz: {figure}, model less bench {difference:+.2f} dB"
                  for key, figure, difference in misses]
        lines.append("")
    if unsettled:
        lines += ["The bench did not settle at " + ", ".join(f"{key[0]} {points[key].f_rf / 1e9:g} GHz"
                                                              for key in unsettled) + ".", ""]
    return lines


def _swap_tables(design, names, points, model_figures, reference_index):
    lines = ["## Gate swaps", "",
             "The model ran again with the gate waveforms swapped: " + "; ".join(
                 f"'{case}' takes {text}" for case, text in CASES.items()) + ". A waveform held in LO phase keeps "
             "its shape against the LO's phase, so its edges scale with the LO period. The spread is the greatest "
             "less the least over the band, and the rise is the last point's figure less the first's.", "",
             "| corner | bench gain spread (dB) | " + " | ".join(f"{case}: ratio spread (dB) | {case}: gain spread (dB)"
                                                          for case in CASES) + " |",
             "|---|---|" + "---|---|" * len(CASES)]
    rises = {}
    for name in names:
        keys = sorted(key for key in points if key[0] == name)
        bench = [points[key].values["gain_db"] for key in keys]
        cells = []
        for case in CASES:
            ratios = [model_figures[(case, key)].ratio_db for key in keys]
            gains = [model_figures[(case, key)].gain_db for key in keys]
            rises[(name, case)] = gains
            cells.append(f"{spread(ratios):.2f} | {spread(gains):.2f}")
        lines.append(f"| {name} | {spread(bench):.2f} | " + " | ".join(cells) + " |")
    lines.append("")
    for name in names:
        keys = sorted(key for key in points if key[0] == name)
        lines += [f"Model gain at each point at {name} (dB):", "",
                  "| case | " + " | ".join(f"{points[key].f_rf / 1e9:g} GHz" for key in keys) + " |",
                  "|---|" + "---|" * len(keys)]
        for case in CASES:
            lines.append(f"| {case} | " + " | ".join(f"{model_figures[(case, key)].gain_db:.2f}" for key in keys) + " |")
        lines.append("")
    lines += ["## Cause", ""]
    for name in names:
        keys = sorted(key for key in points if key[0] == name)
        first, last = points[keys[0]], points[keys[-1]]
        share = slope_share(rises[(name, "own")], rises[(name, "shape")])
        lines.append(
            f"At {name} the LOP gate's high level moves from {first.values['lop_high_v']:.3f} V at "
            f"{first.f_rf / 1e9:g} GHz to {last.values['lop_high_v']:.3f} V at {last.f_rf / 1e9:g} GHz while its duty "
            f"moves from {first.values['lop_duty']:.3f} to {last.values['lop_duty']:.3f}, and the conduction duty "
            f"from {first.values.get('lop_conduction_duty', 0.0):.3f} to "
            f"{last.values.get('lop_conduction_duty', 0.0):.3f}. From the first point to the last, the model's gain "
            f"moves by {rises[(name, 'own')][-1] - rises[(name, 'own')][0]:+.2f} dB on the points' own gates and by "
            f"{rises[(name, 'held')][-1] - rises[(name, 'held')][0]:+.2f} dB with the reference gate held in LO phase. "
            + (f"The reference shape at each point's own levels gives {share * 100:.0f} % of the first move."
               if share is not None else f"The first move is smaller than {SHARE_LEAST_DB:g} dB, so no share of it is "
               "given."))
        lines.append("")
    return lines


# Targets of the next generator

@dataclass
class HandCurrent:
    """Hand currents of one generator that gives the switch a conduction rise, on the gate load at one corner."""

    rise: float
    time_constant: float
    resistor_ohm: float
    resistive_ma: float
    slew_v_per_ps: float
    edge_ma: float


def crossing_levels(switch, low, high):
    """Gate levels at which the conductance passes 10 % and 90 % of its way from the low to the high level."""
    floor, peak = float(switch.siemens(low)), float(switch.siemens(high))
    if not peak > floor:
        raise waveform.WaveformError(f"the conductance does not rise from {low:g} to {high:g} V")
    return tuple(float(np.interp(floor + share * (peak - floor), switch.conductance, switch.gate_volts))
                 for share in (0.1, 0.9))


def hand_current(switch, low, high, load, rise):
    """Currents that give a conduction rise (the 10 to 90 % time over 0.8) into the gate load.

    A resistive pull-up settles exponentially onto the high level and draws (high − low)/R while
    the gate is low. A stage that draws current only during its edge ramps the gate linearly
    between the two crossing levels.
    """
    ten, ninety = crossing_levels(switch, low, high)
    edge = 0.8 * rise
    time_constant = edge / math.log((high - ten) / (high - ninety))
    resistor = time_constant / load
    slew = (ninety - ten) / edge
    return HandCurrent(rise, time_constant, resistor, (high - low) / resistor * 1e3, slew * 1e-12, load * slew * 1e3)


@dataclass
class Window:
    """One conduction window of the map at one corner: gain at the reference point and spreads over the band."""

    duty: float
    rise: float
    gain_db: float
    held_spread_db: float
    timed_spread_db: float


def fits(duty, rise):
    return rise <= duty + 1e-12 and duty + rise < 1.0


def _corner_map(arguments):
    """Every window of the map at one corner; returns the windows and the evaluations' processor time."""
    design, name, quad, reference_index = arguments
    vdd = spice.corner(name)["vdd"]
    band = [(f_rf, (f_rf - design.f_if) / design.harmonic) for f_rf in design.band_points]
    reference_lo = band[reference_index][1]
    timer = Timer()
    windows = []
    for duty in DUTIES:
        for rise in RISES:
            if not fits(duty, rise):
                continue
            held, timed = [], []
            for f_rf, f_lo in band:
                gates = waveform.conduction_gates(quad.switch, duty, rise / f_lo, f_lo, 0.0, vdd)
                held.append(timer.evaluate(quad, gates, f_rf, design.harmonic, emf=design.rf_emf).gain_db)
                if f_lo == reference_lo:
                    timed.append(held[-1])
                    continue
                gates = waveform.conduction_gates(quad.switch, duty * f_lo / reference_lo, rise / reference_lo, f_lo,
                                                  0.0, vdd)
                timed.append(timer.evaluate(quad, gates, f_rf, design.harmonic, emf=design.rf_emf).gain_db)
            windows.append(Window(float(duty), float(rise), held[reference_index], spread(held), spread(timed)))
    print(f"waveform-targets: {name}: {len(windows)} windows", flush=True)
    return windows, timer.count, timer.seconds


def worst_windows(maps):
    """Each window's worst figures over the corners: least gain and greatest spreads."""
    keys = None
    for windows in maps.values():
        found = {(window.duty, window.rise) for window in windows}
        if keys is not None and found != keys:
            raise waveform.WaveformError("the corners' maps hold different windows")
        keys = found
    result = []
    for duty, rise in sorted(keys):
        entries = [next(window for window in windows if (window.duty, window.rise) == (duty, rise))
                   for windows in maps.values()]
        result.append(Window(duty, rise, min(entry.gain_db for entry in entries),
                             max(entry.held_spread_db for entry in entries),
                             max(entry.timed_spread_db for entry in entries)))
    return result


def best_window(windows, gain_floor_db, spread_limit_db, currents, budget_ma, field="resistive_ma"):
    """The window held in LO phase with the greatest worst gain that meets both rows and fits the budget, or None.

    currents maps each rise to its HandCurrent, and field names the current that must fit.
    """
    chosen = None
    for window in windows:
        if window.gain_db < gain_floor_db or window.held_spread_db > spread_limit_db:
            continue
        if getattr(currents[window.rise], field) > budget_ma:
            continue
        if chosen is None or window.gain_db > chosen.gain_db:
            chosen = window
    return chosen


def targets(sizing):
    """Map the gain and band spread against the conduction window at every corner, with each rise's hand current."""
    design = Design(sizing)
    names = [entry["name"] for entry in spice.corners()]
    if HAND_CORNER not in names:
        raise waveform.WaveformError(f"no locked corner named {HAND_CORNER} for the hand currents")
    folder = WORK / "waveform_targets"
    reference_index = min(range(len(design.band_points)), key=lambda index: abs(design.band_points[index] - design.f_rf))
    reference_lo = (design.band_points[reference_index] - design.f_if) / design.harmonic
    holds = hold_nodes(design, names, folder)
    quads = block_quads(design, names, holds, block_cap())

    with ProcessPoolExecutor(max_workers=min(WORKERS, len(names))) as pool:
        results = list(pool.map(_corner_map, [(design, name, quads[name], reference_index) for name in names]))
    maps = {name: result[0] for name, result in zip(names, results)}
    count = sum(result[1] for result in results)
    seconds = sum(result[2] for result in results)

    # Hand currents at the corner that draws most
    row = devices.lookup(devices.read_csv(devices.CSV_PATH), spice.corner(HAND_CORNER)["process"], HAND_CORNER,
                         design.switch_width, design.v_cm)
    load = 2.0 * row["cgg_on_ff"] * 1e-15
    vdd = spice.corner(HAND_CORNER)["vdd"]
    currents = {float(rise): hand_current(quads[HAND_CORNER].switch, 0.0, vdd, load, rise / reference_lo)
                for rise in RISES}
    worst = worst_windows(maps)
    gain_floor = modelstudy.row_limit("conversion_gain", "min")
    spread_limit = modelstudy.row_limit("gain_spread", "max")
    chosen = {field: best_window(worst, gain_floor, spread_limit, currents, GENERATOR_BUDGET_MA, field)
              for field in STAGES}
    unbounded = best_window(worst, gain_floor, spread_limit, currents, math.inf)

    plot(studies.RUNS / "waveform_targets.png", worst, gain_floor, spread_limit, currents)
    lines = studies._header("Targets of the next pulse generator", "gismixsizer waveform-targets", design)
    lines += _targets_intro(design, names, holds, reference_lo)
    lines += _current_table(currents, load, vdd, quads[HAND_CORNER].switch, reference_lo)
    lines += _map_tables(names, maps, worst)
    lines += _choice(chosen, unbounded, currents, gain_floor, spread_limit)
    lines += ["## Cost", "", f"The {count} evaluations of the waveform model took {seconds / count * 1e3:.1f} ms of "
              f"processor time each, against the plan's budget of {BUDGET_MS:g} ms for one evaluation.", ""]
    studies._write("waveform_targets.md", lines)
    return maps, currents


def _targets_intro(design, names, holds, reference_lo):
    return [
        "Each conduction window is an exact trapezoid of the switch's conductance, from its conductance with the "
        "gate at 0 V to its conductance with the gate at the corner's VDD, with the duty d (width at half height "
        f"times fLO) and the rise (10 to 90 % time over 0.8) given in LO periods at {reference_lo / 1e9:.4g} GHz. "
        "The gate waveform that gives it is read back through the device table's conductance sweep, and the waveform "
        "model runs the sized quad in the block, with each corner's hold node from an .ac of the ifbuffer bench and "
        "the bench's RF source and DC blocks. The gain is mixer-only, referred to the EMF, on the schematic.",
        "",
        f"A window held in LO phase keeps d and the rise in LO periods at every band point. A window held in seconds "
        f"keeps its width and rise in seconds at their {design.f_rf / 1e9:g} GHz values, so its duty moves with fLO. "
        "Both give the same gain at the reference point.",
        "",
    ]


def _current_table(currents, load, vdd, switch, reference_lo):
    ten, ninety = crossing_levels(switch, 0.0, vdd)
    return [
        "## Hand current of each rise",
        "",
        f"The gate load is two sized switches at {HAND_CORNER}, {load * 1e15:.1f} fF, and the gate swings from 0 V to "
        f"VDD ({vdd:g} V). The conductance passes 10 % and 90 % of its way at {ten:.3f} and {ninety:.3f} V "
        f"({ten / vdd * 100:.0f} % and {ninety / vdd * 100:.0f} % of the swing). A resistive pull-up settles "
        "exponentially onto VDD, so its time constant is the conduction's 10 to 90 % time over "
        "ln((VDD − V10)/(VDD − V90)), and it draws VDD/R while the gate is low. A stage that draws current only "
        "during its edge ramps the gate linearly between the two levels and draws C·dV/dt while the edge lasts. Its "
        f"mean current is C·VDD·fLO, {load * vdd * reference_lo * 1e3:.2f} mA, whatever the rise.",
        "",
        "| rise (LO periods) | rise (ps) | time constant (ps) | pull-up R (Ω) | pull-up current while low (mA) | "
        "edge slew (V/ps) | edge-only current during the edge (mA) |",
        "|---|---|---|---|---|---|---|",
    ] + [f"| {rise:.2f} | {hand.rise * 1e12:.2f} | {hand.time_constant * 1e12:.2f} | {hand.resistor_ohm:.1f} | "
         f"{hand.resistive_ma:.1f} | {hand.slew_v_per_ps:.3f} | {hand.edge_ma:.1f} |"
         for rise, hand in currents.items()] + [""]


def _grid_table(title, windows, figure, digits=2):
    duties = sorted({window.duty for window in windows})
    rises = sorted({window.rise for window in windows})
    found = {(window.duty, window.rise): getattr(window, figure) for window in windows}
    lines = [title, "", "| rise \\ d | " + " | ".join(f"{duty:.2f}" for duty in duties) + " |",
             "|---|" + "---|" * len(duties)]
    for rise in rises:
        lines.append(f"| {rise:.2f} | " + " | ".join(
            f"{found[(duty, rise)]:.{digits}f}" if (duty, rise) in found else "" for duty in duties) + " |")
    return lines + [""]


def _map_tables(names, maps, worst):
    lines = ["## Maps", "",
             "Each table has the rise in LO periods down and the conduction duty across. A window whose rise exceeds "
             "its duty never reaches its peak and is left blank.", ""]
    lines += _grid_table("### Worst over the corners: least gain at the reference point (dB)", worst, "gain_db")
    lines += _grid_table("### Worst over the corners: greatest spread, held in LO phase (dB)", worst, "held_spread_db")
    lines += _grid_table("### Worst over the corners: greatest spread, held in seconds (dB)", worst, "timed_spread_db")
    for name in names:
        lines += _grid_table(f"### {name}: gain at the reference point (dB)", maps[name], "gain_db")
        lines += _grid_table(f"### {name}: spread, held in LO phase (dB)", maps[name], "held_spread_db")
        lines += _grid_table(f"### {name}: spread, held in seconds (dB)", maps[name], "timed_spread_db")
    lines += ["![Worst gain and spreads against the conduction window](waveform_targets.png)", ""]
    return lines


def _choice(chosen, unbounded, currents, gain_floor, spread_limit):
    lines = ["## The window to reach", "",
             f"The rows ask for {gain_floor:g} dB of gain and a spread of at most {spread_limit:g} dB at every corner, "
             f"and the plan gives one generator {GENERATOR_BUDGET_MA:g} mA at {HAND_CORNER}. For each output stage the "
             "window below is the one held in LO phase whose worst gain is greatest among those that meet both rows "
             "at every corner and whose hand current fits the budget.", ""]
    for field, text in STAGES.items():
        within = [rise for rise, hand in currents.items() if getattr(hand, field) <= GENERATOR_BUDGET_MA]
        window = chosen[field]
        if window is None:
            reach = (f"It fits the budget from a rise of {min(within):.2f} LO periods, but no window there meets both "
                     "rows." if within else "no rise of the map fits the budget.")
            lines += [f"- With {text}: {reach}"]
            continue
        hand = currents[window.rise]
        lines.append(
            f"- With {text}: it fits the budget from a rise of {min(within):.2f} LO periods. The window is "
            f"d = {window.duty:.2f} with a rise of {window.rise:.2f} LO periods ({hand.rise * 1e12:.1f} ps), with a "
            f"worst gain of {window.gain_db:.2f} dB and a worst spread of {window.held_spread_db:.2f} dB "
            f"({window.timed_spread_db:.2f} dB if held in seconds), for {getattr(hand, field):.1f} mA.")
    if unbounded is not None:
        hand = currents[unbounded.rise]
        lines += ["", f"Without the budget, the best window is d = {unbounded.duty:.2f} with a rise of "
                  f"{unbounded.rise:.2f} LO periods ({hand.rise * 1e12:.1f} ps), worst gain {unbounded.gain_db:.2f} dB "
                  f"and worst spread {unbounded.held_spread_db:.2f} dB. A resistive pull-up would draw "
                  f"{hand.resistive_ma:.1f} mA for it, and a stage that draws current only during its edge "
                  f"{hand.edge_ma:.1f} mA while the edge lasts."]
    lines += ["", "These figures are on the schematic quad, with no guard band for extraction.", ""]
    return lines


def plot(path, worst, gain_floor, spread_limit, currents):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    duties = sorted({window.duty for window in worst})
    rises = sorted({window.rise for window in worst})
    figure, axes = pyplot.subplots(1, 3, figsize=(13, 4), dpi=80, sharey=True)
    panels = (("gain_db", "worst gain at the reference point (dB)", gain_floor),
              ("held_spread_db", "worst spread, held in LO phase (dB)", spread_limit),
              ("timed_spread_db", "worst spread, held in seconds (dB)", spread_limit))
    for panel, (figure_name, title, limit) in zip(axes, panels):
        grid = np.full((len(rises), len(duties)), np.nan)
        for window in worst:
            grid[rises.index(window.rise), duties.index(window.duty)] = getattr(window, figure_name)
        image = panel.pcolormesh(duties, rises, grid, shading="nearest", cmap="viridis")
        figure.colorbar(image, ax=panel)
        panel.contour(duties, rises, np.ma.masked_invalid(grid), [limit], colors="white", linewidths=1.5)
        for field, colour in zip(STAGES, ("red", "orange")):
            within = [rise for rise, hand in currents.items() if getattr(hand, field) <= GENERATOR_BUDGET_MA]
            if within:
                panel.axhline(min(within), color=colour, linestyle="--", linewidth=1)
        panel.set_title(title, fontsize=9)
        panel.set_xlabel("conduction duty d")
    axes[0].set_ylabel("conduction rise (LO periods)")
    figure.suptitle("Waveform model, schematic quad in the block. White: the row's limit. Dashed: least rise within "
                    f"{GENERATOR_BUDGET_MA:g} mA, red for a resistive pull-up, orange for an edge-only stage", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "gismixsizer waveform-targets",
                                   "Description": "Generated by gismixsizer waveform-targets; do not edit."})
    pyplot.close(figure)
    print(f"wrote {path}")
