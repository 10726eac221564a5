"""Device table of the switch transistor"""

import csv
import datetime
import math
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice
from .design import ROOT, Design, DesignError, pdk_root, require

DOCS = ROOT / "doc"
CSV_PATH = DOCS / "devices.csv"
MARKDOWN_PATH = DOCS / "devices.md"
CONDUCTANCE_PATH = DOCS / "devices_conductance.csv"
WORK = ROOT / "build" / "devices"
COMMAND = "gismixsizer table"

DEVICE = "sg13_lv_nmos"
INNER = "nsg13_lv_nmos"
LIBRARY = "cornerMOSlv.lib"
SECTIONS = ("tt", "ss", "ff", "sf", "fs")
NOMINAL_TEMP = 27.0
WIDTHS_UM = (1.0, 2.0, 4.0, 6.0, 8.0, 10.0, 12.0, 16.0, 20.0, 24.0, 28.0, 32.0, 36.0, 40.0)
CM_VOLTS = (0.0, 0.25, 0.5)
GATE_HIGHS = (1.0, 1.2, 1.4)
PARAMETERS = ("gds", "cgg", "cgs", "cgd", "cds", "cgsol", "cgdol", "cjs", "cjd")
SWEEP_STEP_V = 0.025

# Quad floorplan's smallest finger, as the layout generator draws it
DRAWN_FINGER_UM = 0.3

BASE_COLUMNS = (
    "section", "corner", "temp_c", "vdd_v", "vcm_v", "w_um", "length_um", "halves", "fingers_per_half", "finger_um",
    "gate_low_v", "roff_ohm", "cgs_off_ff", "cgd_off_ff", "cds_off_ff", "cgg_off_ff", "cjs_ff", "cjd_ff",
    "gate_on_v", "cgg_on_ff", "leak_ohm", "gamma",
)
TEXT_COLUMNS = ("section", "corner")
COUNT_COLUMNS = ("halves", "fingers_per_half")
RON_COLUMN = re.compile(r"^ron_(\d+v\d+|vdd)_ohm$")
SWEEP_COLUMNS = ("section", "condition", "temp_c", "vdd_v", "vcm_v", "w_um", "gate_v", "conductance_s")
SWEEP_TEXT_COLUMNS = ("section", "condition")


class DeviceError(Exception):
    """A device run or table that can't give a figure."""


@dataclass(frozen=True)
class Condition:
    """Temperature and supply of one locked corner."""

    corner: str
    temp: float
    vdd: float


@dataclass(frozen=True)
class Geometry:
    """One switch of total width W, drawn as halves of several fingers each."""

    width: float
    halves: int
    fingers: int

    @property
    def finger(self):
        return self.width / self.halves / self.fingers


def level_name(volts):
    """Column tag of a gate level, 1.2 V as 1v2."""
    text = f"{volts:.3f}".rstrip("0")
    whole, _, fraction = text.partition(".")
    return f"{whole}v{fraction or '0'}"


# Plan of the table

def on_grid(finger):
    return abs(finger * 100 - round(finger * 100)) < 1e-6


def fingering(width, halves, target, bounds):
    """Split a switch as the quad layout can draw it, with the finger nearest the target width.

    The layout draws fingers on a 0.01 um grid, so only counts that give such a finger are taken.
    A tie goes to the smaller count.
    """
    low, high = bounds
    if width <= 0 or target <= 0 or halves < 1 or not 1 <= low <= high:
        raise DeviceError(f"no fingering for W = {width:g} um, {halves} halves, target {target:g} um, bounds {bounds}")
    counts = [count for count in range(low, high + 1) if on_grid(width / halves / count)]
    if not counts:
        raise DeviceError(f"W = {width:g} um can't be split into {halves} halves of {low} to {high} fingers "
                          "on a 0.01 um grid")
    # Round the distance, so that two fingers equally far from the target tie exactly
    best = min(counts, key=lambda count: (round(abs(width / halves / count - target), 9), count))
    return Geometry(width, halves, best)


def conditions(corners, nominal_vdd):
    """Temperature and supply of every locked corner, with 27 °C first.

    Where no locked corner lies at 27 °C, a condition named nominal is added there at the band's supply.
    """
    found = [Condition(entry["name"], entry["temp"], entry["vdd"]) for entry in corners]
    if not found:
        raise DeviceError("no corners to take the table at")
    if not any(condition.temp == NOMINAL_TEMP for condition in found):
        found.append(Condition("nominal", NOMINAL_TEMP, nominal_vdd))
    return sorted(found, key=lambda condition: condition.temp != NOMINAL_TEMP)


@dataclass
class Plan:
    """Everything one table run needs, read from the sizing and the locked corners."""

    kit: str
    sizing_name: str
    length: float
    geometries: list
    cm_levels: list
    conditions: list
    gate_low: float
    gate_on: float
    gate_highs: list
    leak: float
    sized_width: float
    sized_cm: float

    @property
    def jobs(self):
        return [(section, condition) for section in SECTIONS for condition in self.conditions]


def make_plan(design):
    bounds = require(design.band, "bounds.fingers_per_half", design.band_path, list)
    if len(bounds) != 2 or not all(isinstance(value, int) and not isinstance(value, bool) for value in bounds):
        raise DesignError(f"{design.band_path}: bounds.fingers_per_half must be two integers")
    widths = sorted(set(WIDTHS_UM) | {design.switch_width})
    geometries = [fingering(width, design.halves, design.finger_width, bounds) for width in widths]
    sized = fingering(design.switch_width, design.halves, design.finger_width, bounds)
    if sized.fingers != design.fingers:
        raise DesignError(f"{design.sizing_path}: {design.fingers} fingers per half differ from the {sized.fingers} "
                          f"that the table draws for W = {design.switch_width:g} um within bounds {bounds}")
    name = design.sizing_path.relative_to(ROOT) if design.sizing_path.is_relative_to(ROOT) else design.sizing_path
    return Plan(
        kit=design.kit,
        sizing_name=str(name),
        length=design.length,
        geometries=geometries,
        cm_levels=sorted(set(CM_VOLTS) | {design.v_cm}),
        conditions=conditions(spice.corners(), require(design.band, "bias.vdd", design.band_path)),
        gate_low=design.gate_low,
        gate_on=design.gate_high,
        gate_highs=sorted(set(GATE_HIGHS) | {design.gate_high}),
        leak=design.hold_leak,
        sized_width=design.switch_width,
        sized_cm=design.v_cm,
    )


# Decks

def library(kit):
    """Return the kit's MOS corner library, or fail naming what is missing."""
    models = pdk_root() / kit / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise DesignError(f"kit '{kit}' is not installed under PDK_ROOT ({pdk_root()})")
    path = models / LIBRARY
    if not path.is_file():
        raise DeviceError(f"model library {path} is missing")
    return path


def instance(geometry_index, cm_index):
    return f"xw{geometry_index}c{cm_index}"


def levels(condition, plan):
    """Gate levels of one run: the low level, every high level and the supply."""
    return [plan.gate_low] + plan.gate_highs + [condition.vdd]


def sweep_levels(condition):
    """Gate levels of the conductance sweep, from 0 V up to VDD in 25 mV steps.

    A supply off the 25 mV grid is added as the last level, so the sweep always ends at VDD.
    """
    if not condition.vdd > 0:
        raise DeviceError(f"no gate sweep up to a supply of {condition.vdd:g} V")
    count = math.floor(condition.vdd / SWEEP_STEP_V + 1e-9)
    volts = [round(index * SWEEP_STEP_V, 9) for index in range(count + 1)]
    if condition.vdd - volts[-1] > 1e-9:
        volts.append(condition.vdd)
    return volts


def sized_instance(plan):
    """Name the instance of the sized switch at the sizing's V_CM."""
    widths = [index for index, geometry in enumerate(plan.geometries) if abs(geometry.width - plan.sized_width) < 1e-9]
    cms = [index for index, cm in enumerate(plan.cm_levels) if abs(cm - plan.sized_cm) < 1e-9]
    if not widths or not cms:
        raise DeviceError(f"the table draws no switch of W = {plan.sized_width:g} um at V_CM = {plan.sized_cm:g} V")
    return instance(widths[0], cms[0])


def deck(section, condition, plan):
    """Operating points of every width and V_CM at each gate level, printed to op.txt.

    The sized switch's gds at each level of the gate sweep follows in sweep.txt.
    """
    lines = [
        f"* device table of {DEVICE}, mos_{section} at {condition.temp:g} C and {condition.vdd:g} V",
        f".lib {library(plan.kit)} mos_{section}",
        f".temp {condition.temp:g}",
        f"vg g 0 {plan.gate_low:.6g}",
    ]
    for cm_index, cm in enumerate(plan.cm_levels):
        lines.append(f"vcm{cm_index} cm{cm_index} 0 {cm:.6g}")

    # Tie drain and source to V_CM, so every switch sits at Vds = 0 with its body on VSS
    for geometry_index, geometry in enumerate(plan.geometries):
        half = geometry.width / geometry.halves
        for cm_index, _ in enumerate(plan.cm_levels):
            lines.append(f"{instance(geometry_index, cm_index)} cm{cm_index} g cm{cm_index} 0 {DEVICE} "
                         f"w={half:.6g}u l={plan.length:.6g}u ng={geometry.fingers} m={geometry.halves}")

    lines.append(".control")
    for number, volts in enumerate(levels(condition, plan)):
        if number:
            lines.append(f"alter vg dc = {volts:.6g}")
        lines.append("op")
        lines.append(f"echo gate {volts:.6g} {'>' if number == 0 else '>>'} op.txt")
        for geometry_index, _ in enumerate(plan.geometries):
            for cm_index, _ in enumerate(plan.cm_levels):
                name = instance(geometry_index, cm_index)
                vectors = " ".join(f"@n.{name}.{INNER}[{parameter}]" for parameter in PARAMETERS)
                lines.append(f"print {vectors} >> op.txt")

    # Sweep the sized switch's gate
    name = sized_instance(plan)
    for number, volts in enumerate(sweep_levels(condition)):
        lines.append(f"alter vg dc = {volts:.6g}")
        lines.append("op")
        lines.append(f"echo gate {volts:.6g} {'>' if number == 0 else '>>'} sweep.txt")
        lines.append(f"print @n.{name}.{INNER}[gds] >> sweep.txt")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Output of a run

GATE_LINE = re.compile(r"^gate\s+(\S+)$")
VALUE_LINE = re.compile(r"^@n\.(\w+)\." + INNER + r"\[(\w+)\]\s*=\s*(\S+)$")


def _number(text, path, number, line):
    try:
        value = float(text)
    except ValueError:
        raise DeviceError(f"{path}:{number}: unparsed line '{line}'") from None
    if not math.isfinite(value):
        raise DeviceError(f"{path}:{number}: non-finite value in '{line}'")
    return value


def read_points(path, gate_levels, names, parameters=PARAMETERS):
    """Read op.txt into {(level index, instance): {parameter: value}}, failing on any line it can't place."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"{path}: no such file")
    points = {}
    level = None
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        match = GATE_LINE.match(line)
        if match:
            level = 0 if level is None else level + 1
            volts = _number(match.group(1), path, number, line)
            if level >= len(gate_levels) or abs(volts - gate_levels[level]) > 1e-6:
                raise DeviceError(f"{path}:{number}: gate level {volts:g} V out of order")
            continue
        match = VALUE_LINE.match(line)
        if not match or level is None or match.group(1) not in names or match.group(2) not in parameters:
            raise DeviceError(f"{path}:{number}: unparsed line '{line}'")
        values = points.setdefault((level, match.group(1)), {})
        if match.group(2) in values:
            raise DeviceError(f"{path}:{number}: {match.group(2)} of {match.group(1)} given twice")
        values[match.group(2)] = _number(match.group(3), path, number, line)

    for level in range(len(gate_levels)):
        for name in names:
            missing = set(parameters) - set(points.get((level, name), {}))
            if missing:
                raise DeviceError(f"{path}: no {', '.join(sorted(missing))} of {name} at gate "
                                  f"{gate_levels[level]:g} V")
    return points


def gamma(ron, roff, leak):
    """γ of the hold node: its leak over ron.

    During the hold both switches on an IF node are off, so the node's leak is the stated leak
    in parallel with two off channels.
    """
    if not ron > 0 or not roff > 0 or not leak > 0:
        raise DeviceError(f"γ needs positive resistances, not ron {ron}, roff {roff}, leak {leak}")
    return 1.0 / (1.0 / leak + 2.0 / roff) / ron


def _resistance(conductance, what):
    if not conductance > 0:
        raise DeviceError(f"{what}: gds {conductance:g} S is not positive")
    return 1.0 / conductance


def make_row(section, condition, geometry, cm, plan, by_level):
    """Build one table row from the operating points of one device, keyed by gate level."""
    what = f"{section} at {condition.corner}, W = {geometry.width:g} um, V_CM = {cm:g} V"
    off = by_level[plan.gate_low]
    on = by_level[plan.gate_on]
    row = {
        "section": section, "corner": condition.corner, "temp_c": condition.temp, "vdd_v": condition.vdd,
        "vcm_v": cm, "w_um": geometry.width, "length_um": plan.length, "halves": geometry.halves,
        "fingers_per_half": geometry.fingers, "finger_um": geometry.finger, "gate_low_v": plan.gate_low,
    }
    for volts in plan.gate_highs:
        row[f"ron_{level_name(volts)}_ohm"] = _resistance(by_level[volts]["gds"], f"{what}, gate {volts:g} V")
    row["ron_vdd_ohm"] = _resistance(by_level[condition.vdd]["gds"], f"{what}, gate at VDD")
    row["roff_ohm"] = _resistance(off["gds"], f"{what}, gate low")

    # Add the overlaps, which PSP reports apart from the intrinsic charges
    row["cgs_off_ff"] = (off["cgs"] + off["cgsol"]) * 1e15
    row["cgd_off_ff"] = (off["cgd"] + off["cgdol"]) * 1e15
    row["cds_off_ff"] = off["cds"] * 1e15
    row["cgg_off_ff"] = (off["cgg"] + off["cgsol"] + off["cgdol"]) * 1e15
    row["cjs_ff"] = off["cjs"] * 1e15
    row["cjd_ff"] = off["cjd"] * 1e15
    row["gate_on_v"] = plan.gate_on
    row["cgg_on_ff"] = (on["cgg"] + on["cgsol"] + on["cgdol"]) * 1e15
    row["leak_ohm"] = plan.leak
    row["gamma"] = gamma(row[f"ron_{level_name(plan.gate_on)}_ohm"], row["roff_ohm"], plan.leak)
    return row


def run_condition(section, condition, plan, folder):
    """Run one section at one temperature and supply; return its rows."""
    folder = Path(folder)
    spice.run(deck(section, condition, plan), folder, plan.kit, outputs=["op.txt", "sweep.txt"])
    gate_levels = levels(condition, plan)
    names = [instance(g, c) for g in range(len(plan.geometries)) for c in range(len(plan.cm_levels))]
    points = read_points(folder / "op.txt", gate_levels, names)
    rows = []
    for geometry_index, geometry in enumerate(plan.geometries):
        for cm_index, cm in enumerate(plan.cm_levels):
            name = instance(geometry_index, cm_index)
            by_level = {volts: points[(index, name)] for index, volts in enumerate(gate_levels)}
            rows.append(make_row(section, condition, geometry, cm, plan, by_level))
    return rows


def read_sweep(path, section, condition, plan):
    """Read a run's sweep.txt into rows of the sized switch's conductance against gate voltage."""
    volts = sweep_levels(condition)
    name = sized_instance(plan)
    points = read_points(path, volts, [name], parameters=("gds",))
    return [{"section": section, "condition": condition.corner, "temp_c": condition.temp, "vdd_v": condition.vdd,
             "vcm_v": plan.sized_cm, "w_um": plan.sized_width, "gate_v": gate, "conductance_s": points[(index, name)]["gds"]}
            for index, gate in enumerate(volts)]


def _job(arguments):
    section, condition, plan, folder = arguments
    rows = run_condition(section, condition, plan, folder)
    return rows, read_sweep(Path(folder) / "sweep.txt", section, condition, plan)


def run_all(plan, work, workers):
    """Run every section at every condition, each in its own folder, reporting progress.

    Return the table's rows and the rows of the sized switch's gate sweeps.
    """
    jobs = [(section, condition, plan, Path(work) / f"{section}_{condition.corner}")
            for section, condition in plan.jobs]
    rows, sweeps = [], []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for number, (job, (found, sweep)) in enumerate(zip(jobs, pool.map(_job, jobs)), 1):
            section, condition = job[0], job[1]
            rows += found
            sweeps += sweep
            print(f"table: {number}/{len(jobs)} mos_{section} at {condition.temp:g} °C and {condition.vdd:g} V "
                  f"({condition.corner}): {len(found)} rows, {len(sweep)} gate levels swept", flush=True)
    return rows, sweeps


# Worst values

def worst(rows, column, largest=True):
    """Return the row with the greatest value of a column, or the least; the first one on a tie."""
    if not rows:
        raise DeviceError(f"no rows to take the worst {column} from")
    for row in rows:
        value = row.get(column)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise DeviceError(f"row {row.get('section')} at {row.get('corner')} has no finite {column}")
    pick = max if largest else min
    return pick(rows, key=lambda row: row[column])


def select(rows, width, cm):
    """Rows of one width and V_CM."""
    return [row for row in rows if abs(row["w_um"] - width) < 1e-9 and abs(row["vcm_v"] - cm) < 1e-9]


def lookup(rows, section, corner, width, cm):
    """Return the one row of a section, corner, width and V_CM, or fail."""
    found = [row for row in select(rows, width, cm) if row["section"] == section and row["corner"] == corner]
    if len(found) != 1:
        raise DeviceError(f"the device table has {len(found)} rows at mos_{section}, {corner}, W = {width:g} um, "
                          f"V_CM = {cm:g} V, not one (run `{COMMAND}`)")
    return found[0]


# Files

def ron_columns(plan):
    return [f"ron_{level_name(volts)}_ohm" for volts in plan.gate_highs] + ["ron_vdd_ohm"]


def columns(plan):
    head = list(BASE_COLUMNS[:BASE_COLUMNS.index("roff_ohm")])
    return head + ron_columns(plan) + list(BASE_COLUMNS[BASE_COLUMNS.index("roff_ohm"):])


def _format(value):
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def write_csv(path, rows, header_lines, names):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        for line in header_lines:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(names)
        for row in rows:
            writer.writerow([_format(row[name]) for name in names])
    print(f"wrote {path}")
    return path


def _csv_lines(path):
    """Return the header's line number, the column names and the numbered rows of a generated CSV."""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"{path}: no such file (run `{COMMAND}`)")
    body = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
            if line.strip() and not line.startswith("#")]
    if not body:
        raise DeviceError(f"{path}: no header line")
    header_number, header = body[0]
    return header_number, next(csv.reader([header])), body[1:]


def _parse_row(path, number, line, names, text_columns):
    """One CSV row as a dict, failing on a wrong field count, an empty text or an unparsed number."""
    fields = next(csv.reader([line]))
    if len(fields) != len(names):
        raise DeviceError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
    row = {}
    for name, text in zip(names, fields):
        if name in text_columns:
            if not text:
                raise DeviceError(f"{path}:{number}: empty {name}")
            row[name] = text
            continue
        try:
            value = int(text) if name in COUNT_COLUMNS else float(text)
        except ValueError:
            raise DeviceError(f"{path}:{number}: unparsed {name} '{text}'") from None
        if not math.isfinite(value):
            raise DeviceError(f"{path}:{number}: non-finite {name}")
        row[name] = value
    return row


def read_csv(path):
    """Read the table, failing on a missing file, an unknown or missing column and any unparsed field."""
    header_number, names, body = _csv_lines(path)
    missing = [name for name in BASE_COLUMNS if name not in names]
    unknown = [name for name in names if name not in BASE_COLUMNS and not RON_COLUMN.match(name)]
    if missing or unknown or len(set(names)) != len(names) or "ron_vdd_ohm" not in names:
        raise DeviceError(f"{path}:{header_number}: columns {names} differ from the table's "
                          f"(missing {missing}, unknown {unknown})")
    rows = [_parse_row(path, number, line, names, TEXT_COLUMNS) for number, line in body]
    if not rows:
        raise DeviceError(f"{path}: no rows")
    return rows


def conductance_sweep(path, section, condition, width=None, v_cm=None):
    """Return the gate volts and conductances of one section at one condition as numpy arrays.

    Every line of the file is checked, not only those of the section and condition asked for.
    A width or V_CM that is given must be the sweep's own.
    """
    header_number, names, body = _csv_lines(path)
    if names != list(SWEEP_COLUMNS):
        raise DeviceError(f"{path}:{header_number}: columns {names} differ from {list(SWEEP_COLUMNS)}")
    rows = [_parse_row(path, number, line, names, SWEEP_TEXT_COLUMNS) for number, line in body]
    chosen = [row for row in rows if row["section"] == section and row["condition"] == condition]
    if len(chosen) < 2:
        raise DeviceError(f"{path}: {len(chosen)} rows of mos_{section} at {condition}, need two or more "
                          f"(run `{COMMAND}`)")
    for column, wanted, unit in (("w_um", width, "um"), ("vcm_v", v_cm, "V")):
        taken = {row[column] for row in chosen}
        if wanted is not None and (len(taken) != 1 or not math.isclose(taken.pop(), wanted, rel_tol=1e-9, abs_tol=1e-12)):
            raise DeviceError(f"{path}: the sweep of mos_{section} at {condition} has {column} "
                              f"{sorted({row[column] for row in chosen})}, not {wanted:g} {unit} (run `{COMMAND}`)")
    volts = np.array([row["gate_v"] for row in chosen])
    conductance = np.array([row["conductance_s"] for row in chosen])
    if not np.all(np.diff(volts) > 0):
        raise DeviceError(f"{path}: gate volts of mos_{section} at {condition} do not rise")
    return volts, conductance


def _ohm(value):
    if value >= 1e6:
        return f"{value:.3g}"
    return f"{value:.4g}" if value >= 100 else f"{value:.2f}"


def _ff(value):
    return f"{value:.3g}" if abs(value) >= 0.01 else f"{value:.1e}"


def _condition(row):
    return f"{row['temp_c']:g} °C, {row['vdd_v']:g} V"


def markdown(rows, plan, run_line):
    ron_names = ron_columns(plan)
    on_name = f"ron_{level_name(plan.gate_on)}_ohm"
    sized = select(rows, plan.sized_width, plan.sized_cm)
    levels_text = ", ".join(f"{volts:g}" for volts in plan.gate_highs)
    lines = [
        f"# Device table of {DEVICE}",
        "",
        f"Generated by `{COMMAND}` from {plan.sizing_name}; do not edit. {run_line}",
        "",
        f"Each row is one switch of total width W and L = 0.13 µm, drawn as the quad layout draws it: "
        f"{plan.geometries[0].halves} halves of several fingers each, with the finger count per half nearest to "
        f"the sizing's finger width and within the optimiser's bounds. Drain and source sit at V_CM and the body on "
        f"VSS, so Vsb equals V_CM and Vds is 0. The table covers every cornerMOSlv section ({', '.join(SECTIONS)}), "
        "each at the temperature and supply of every locked corner, and V_CM at "
        + ", ".join(f"{cm:g}" for cm in plan.cm_levels) + " V.",
        "",
        "| column | unit | meaning |",
        "|---|---|---|",
        "| `section`, `corner` | | model section, and the locked corner whose temperature and supply the row takes |",
        "| `w_um`, `fingers_per_half`, `finger_um` | µm | total width, fingers in each half, width of one finger |",
        f"| `ron_<level>_ohm` | Ω | 1/gds from the operating point with the gate at {levels_text} V and at VDD |",
        f"| `roff_ohm` | Ω | 1/gds with the gate at its low level, {plan.gate_low:g} V |",
        "| `cgs_off_ff`, `cgd_off_ff`, `cgg_off_ff` | fF | gate capacitances at the low level, intrinsic plus overlap |",
        "| `cds_off_ff` | fF | intrinsic drain-to-source capacitance at the low level |",
        "| `cjs_ff`, `cjd_ff` | fF | source and drain junction capacitance to the body at V_CM, with the gate low |",
        f"| `cgg_on_ff` | fF | gate capacitance at the sizing's high level, {plan.gate_on:g} V, intrinsic plus overlap |",
        "| `gamma` | | γ of expression (1) for the stated hold-node leak |",
        "",
        "The capacitances are those of the transistor alone, with the junctions that the kit's model draws for "
        "the finger count. Wiring is left out, so the drain-to-source coupling of an off switch comes from the "
        "layout, and `cds_off_ff` stays near zero.",
        "",
        f"γ takes ron at {plan.gate_on:g} V. Its leak is the hold node's resistance during the hold, the stated "
        f"leak of {plan.leak / 1e3:g} kΩ (the common-mode resistors and the buffer's input, from the sizing) in "
        "parallel with the off channels of the two switches on the node, so γ = (leak ∥ roff/2) / ron.",
        "",
        f"The quad floorplan draws fingers of {DRAWN_FINGER_UM:g} µm or more. Rows with a narrower finger are "
        "for the model only.",
        "",
        f"## The sized switch, W = {plan.sized_width:g} µm at V_CM = {plan.sized_cm:g} V",
        "",
    ]
    lines += _ron_table(
        ["section", "temperature, supply (corner)"], ["roff (Ω)", "cgg off (fF)", "cgg on (fF)", "γ"], ron_names, sized,
        lambda row: [row["section"], f"{_condition(row)} ({row['corner']})"],
        lambda row: [_ohm(row["roff_ohm"]), _ff(row["cgg_off_ff"]), _ff(row["cgg_on_ff"]), f"{row['gamma']:.4g}"])

    lines += [
        "",
        f"## Worst over the {len(SECTIONS) * len(plan.conditions)} corners",
        "",
        f"Each entry is the worst value of one width and V_CM over every section at every temperature and supply, "
        f"with the section and corner where it lies: the greatest ron at {plan.gate_on:g} V, the least roff, the "
        "greatest on-state cgg and the least γ.",
        "",
        f"| V_CM (V) | W (µm) | fingers | ron at {plan.gate_on:g} V (Ω) | where | roff (Ω) | where | cgg on (fF) | "
        "where | γ | where |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for cm in plan.cm_levels:
        for geometry in plan.geometries:
            group = select(rows, geometry.width, cm)
            entries = [(worst(group, on_name), on_name, _ohm), (worst(group, "roff_ohm", largest=False), "roff_ohm", _ohm),
                       (worst(group, "cgg_on_ff"), "cgg_on_ff", _ff), (worst(group, "gamma", largest=False), "gamma",
                                                                         lambda value: f"{value:.4g}")]
            lines.append(f"| {cm:g} | {geometry.width:g} | {geometry.halves} × {geometry.fingers} | "
                         + " | ".join(f"{form(row[name])} | {row['section']}, {row['corner']}"
                                      for row, name, form in entries) + " |")

    typical = [row for row in rows if row["section"] == SECTIONS[0] and row["corner"] == plan.conditions[0].corner]
    lines += [
        "",
        f"## mos_{SECTIONS[0]} at {_condition(typical[0])}",
        "",
    ]
    lines += _ron_table(
        ["V_CM (V)", "W (µm)", "finger (µm)"],
        ["roff (Ω)", "cgs off (fF)", "cgd off (fF)", "cgg off (fF)", "cgg on (fF)", "γ"], ron_names, typical,
        lambda row: [f"{row['vcm_v']:g}", f"{row['w_um']:g}", f"{row['finger_um']:.3g}"],
        lambda row: [_ohm(row["roff_ohm"]), _ff(row["cgs_off_ff"]), _ff(row["cgd_off_ff"]), _ff(row["cgg_off_ff"]),
                     _ff(row["cgg_on_ff"]), f"{row['gamma']:.4g}"])
    lines += [
        "",
        f"The CSV beside this page holds all {len(rows)} rows with every column.",
        "",
        "## Regenerating the table",
        "",
        f"Run `{COMMAND}`. It writes one deck for each section at each temperature and supply under build/devices/, "
        "runs them on one ngspice thread each, and writes this page and the CSV.",
    ]
    return lines


def _ron_table(lead_names, tail_names, ron_names, rows, lead, tail):
    """Markdown table of rows with the ron columns between lead and tail cells."""
    names = lead_names + [f"ron at {_level_label(name)} (Ω)" for name in ron_names] + tail_names
    lines = ["| " + " | ".join(names) + " |", "|" + "---|" * len(names)]
    for row in rows:
        lines.append("| " + " | ".join(lead(row) + [_ohm(row[name]) for name in ron_names] + tail(row)) + " |")
    return lines


def _level_label(name):
    tag = RON_COLUMN.match(name).group(1)
    return "VDD" if tag == "vdd" else tag.replace("v", ".") + " V"


def ngspice_version():
    try:
        completed = subprocess.run(["ngspice", "--version"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise DeviceError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-\S+", completed.stdout)
    if completed.returncode != 0 or not match:
        raise DeviceError("ngspice --version printed no version")
    return match.group(0)


# Sources that decide the table's values
INPUTS = ("gismixsizer", "sizing", "bands", "signoff/vband_mixer.limits.toml")


def commit():
    """Name the commit that the run's sources come from, and say whether they were changed since."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", *INPUTS],
                                 capture_output=True, text=True)
    except FileNotFoundError:
        return "no git"
    if head.returncode != 0 or changed.returncode != 0:
        return "not a git checkout"
    return head.stdout.strip() + (" with changed sources" if changed.stdout.strip() else "")


def run(sizing, workers=None):
    """Build the table for a sizing and write its CSV and Markdown."""
    from . import studies

    design = Design(sizing)
    plan = make_plan(design)
    version = ngspice_version()
    print(f"table: {len(plan.jobs)} runs of {len(plan.geometries)} widths and {len(plan.cm_levels)} V_CM levels "
          f"on {workers or studies.WORKERS} workers", flush=True)
    rows, sweeps = run_all(plan, WORK, workers or studies.WORKERS)

    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    run_line = (f"Run of {stamp} at commit {commit()}, {version}, models of {design.kit} from PDK_ROOT, "
                f"{len(plan.jobs)} decks under build/devices/.")
    header = [f"Generated by {COMMAND} from {plan.sizing_name}; do not edit.", run_line,
              f"sg13_lv_nmos at L = 0.13 um, drain and source at vcm_v, body on VSS; see devices.md for the columns."]
    write_csv(CSV_PATH, rows, header, columns(plan))
    sized = plan.geometries[[geometry.width for geometry in plan.geometries].index(plan.sized_width)]
    sweep_header = [
        header[0], run_line,
        f"Channel conductance (gds at Vds = 0) of the sized switch, W = {plan.sized_width:g} um as {sized.halves} halves "
        f"of {sized.fingers} fingers, L = {plan.length:g} um, drain and source at vcm_v, body on VSS.",
        f"Gate from 0 V to vdd_v in {SWEEP_STEP_V * 1e3:g} mV steps, for every section at every condition of devices.csv.",
    ]
    write_csv(CONDUCTANCE_PATH, sweeps, sweep_header, SWEEP_COLUMNS)
    MARKDOWN_PATH.write_text("\n".join(markdown(rows, plan, run_line)) + "\n")
    print(f"wrote {MARKDOWN_PATH}")
    return rows
