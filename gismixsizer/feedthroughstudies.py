"""Recorded studies of the LO feed-through bench"""

import copy
import math
import statistics

from . import (conversion, feedthroughpost, ifbuffer, measure, netlist, pulse, pulsepost, quadpost, spice,
               studies)
from .conversionstudies import _figures, _mark, _value
from .design import ROOT, Design
from .pulsestudies import _t_stop_text, recommended_stop

WORK = studies.WORK / "feedthrough"
WORKERS = studies.WORKERS
ROW_DBC = -30.0
SEEDS = list(range(1, 41))
WARMUP_NS = 30.0
WARMUP_SEED = 2
STEPS_PS = [0.2, 0.1]
FAULT = ROOT / "tests" / "faults" / "quarter_width_switch.patch"

# Switch widths at the optimiser's bounds and the sizing, each with fingers that keep the
# quarter-width switch's fingers drawable, and hold loads at the bounds and the sizing
FAULT_WIDTHS = [(4.0, 2), (16.0, 4), (40.0, 8)]
FAULT_HOLDS_FF = [50.0, 100.0, 400.0]
CALIBRATION_UM = (3.0, 16.0)
# Narrowest finger that the quad's layout generator draws
MIN_FINGER_UM = 0.3


def _drawable(width, fingers, halves=2):
    """Whether the quarter-width switch's fingers are as wide as the layout draws."""
    return width / halves / fingers / 4 >= MIN_FINGER_UM - 1e-9


def fault_quad(design):
    """The quad rendered from a copy of its template with the planted quarter-width switch."""
    return netlist.render_patched(FAULT, "vband_switch_quad.spice.j2", netlist.quad_context(design))


def _corner_names():
    return [entry["name"] for entry in spice.corners()]


# Warm-up and time step

def step_change(figures):
    """Feed-through at the finer step less that at the bench's step, in dB."""
    coarse, fine = STEPS_PS
    return figures[fine]["lo_dbc"] - figures[coarse]["lo_dbc"]


def warmup(sizing):
    """30 ns of one mismatch sample at tt, judged window by window, and the same sample at two steps."""
    design = Design(sizing)
    folder = WORK / "warmup"
    jobs = [("feedthrough", design, "tt", folder / "tt_30ns", {"t_stop": WARMUP_NS * 1e-9, "seed": WARMUP_SEED})]
    for step in STEPS_PS:
        jobs.append(("feedthrough", design, "tt", folder / f"tt_step_{step:g}ps",
                     {"seed": WARMUP_SEED, "t_max": step * 1e-12}))
    results = list(conversion.run_many(jobs, WORKERS, keep_going=True))

    lines = studies._header("Warm-up of the feed-through bench", "gismixsizer feedthrough-warmup", design)
    lines += [
        f"The feed-through bench ran its pre-run and then {WARMUP_NS:g} ns of fine transient from the warm state, at tt "
        f"on mismatch sample {WARMUP_SEED} (seed {WARMUP_SEED}), "
        "whose fLO in the loads stands well above the settling floor, so that its settling is judged on the figure "
        "itself and not only on the floor. Each row judges three successive 1 ns windows from the row's start by the "
        "post script's own rules and gives the figures of the last of the three. The rules cover both generators' "
        "bias, base and pulse levels, the supply current, the levels of VCM, the hold nodes and RF, and the fLO "
        f"level of each load, where a change smaller than that of {feedthroughpost.SETTLING_FLOOR_DBC:g} dBc counts "
        "as none.",
        "",
        "| windows from (ns) | LO feed-through (dBc) | differential (dBc) | common mode (dBc) | current (mA) | "
        "LOP high (V) | failing |",
        "|---|---|---|---|---|---|---|",
    ]
    raw = folder / "tt_30ns" / "feedthrough.raw"
    record = feedthroughpost.load(raw, quadpost.read_parameters(folder / "tt_30ns" / "params.spice"))
    count = int(round(record.time[-1] / record.window))
    first = None
    for start in range(1, count - pulsepost.WINDOWS + 1):
        measured = feedthroughpost.figures(conversion.windows(record, start))
        failing = [name for name, result in measured.judged.items() if not result.ok]
        if first is None and not failing:
            first = start
        values = measured.values
        lines.append(f"| {start * record.window * 1e9:g} | {values['lo_dbc']:.2f} | {values['differential_dbc']:.2f} | "
                     f"{values['common_dbc']:.2f} | {values['current_ma']:.3f} | {values['lop_high_v']:.4f} | "
                     f"{', '.join(failing) if failing else 'none'} |")
    stop = recommended_stop(first, record.window, record.f_lo) if first is not None else None
    t_stop = pulse.bench_parameter("t_stop", conversion.BENCHES / "feedthrough.sp")
    lines += ["",
              (f"Three successive windows first pass from {first * record.window * 1e9:g} ns. The fine transient "
               "must hold that warm-up, the three windows that the post script judges and one LO period, rounded "
               "up to 0.1 ns, so the bench needs at least "
               f"{_t_stop_text(stop)}. It runs {_t_stop_text(t_stop)}." if first is not None else
               "No three successive windows pass, so the bench does not settle in this run."),
              ""]
    print(f"feedthrough-warmup: first passing window {first}")

    # Time step
    lines += ["## Time step", "",
              f"The same sample ran the bench's own record at two maximum steps. The bench runs "
              f"{pulse.bench_parameter('t_max', conversion.BENCHES / 'feedthrough.sp') * 1e12:g} ps.", "",
              "| maximum step (ps) | LO feed-through (dBc) | differential (dBc) | common mode (dBc) | LOP d | settled |",
              "|---|---|---|---|---|---|"]
    figures = {}
    for step, result in zip(STEPS_PS, results[1:]):
        values, settled, remarks = _figures(result)
        figures[step] = values
        lines.append(f"| {step:g} | {_value(values, 'lo_dbc', 2)} | {_value(values, 'differential_dbc', 2)} | "
                     f"{_value(values, 'common_dbc', 2)} | {_value(values, 'lop_duty', 3)} | "
                     f"{'yes' if settled else 'no: ' + '; '.join(remarks)} |")
    if all("lo_dbc" in figures[step] for step in STEPS_PS):
        lines += ["", f"Halving the step moves the feed-through by {step_change(figures):+.2f} dB."]
    studies._write("feedthrough_warmup.md", lines)


# Every corner and the mismatch samples

def spread(sizing):
    """The bench at every corner without mismatch, and its 40 mismatch samples at tt."""
    design = Design(sizing)
    names = _corner_names()
    jobs = [("feedthrough", design, name, WORK / "corners" / name, {}) for name in names]
    jobs += [("feedthrough", design, "tt", WORK / "mismatch" / f"seed_{seed}", {"seed": seed}) for seed in SEEDS]
    results = []
    for job, result in zip(jobs, conversion.run_many(jobs, WORKERS, keep_going=True)):
        results.append(result)
        print(f"feedthrough-spread: {job[3].name}: {'failed' if isinstance(result, pulse.Failure) else 'done'}")
    corners, samples = results[:len(names)], results[len(names):]

    lines = studies._header("LO feed-through at every corner and over mismatch", "gismixsizer feedthrough-spread",
                            design)
    lines += [
        "The feed-through bench drove the block with the LO alone, `plo_dbm` available at each generator through the "
        "ideal coupler, at the sizing's VCTRL, and read the fLO power that both 50 Ω loads take against the LO power "
        "available at one generator. The "
        "differential and common-mode parts split that power and add up to it. The hold levels are the fLO on the "
        "quad's outputs, before the buffer.",
        "",
        "## Corners without mismatch",
        "",
        "| corner | LO feed-through (dBc) | differential (dBc) | common mode (dBc) | HOLDP fLO (dBV) | HOLDN fLO (dBV) | "
        "current (mA) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, result in zip(names, corners):
        values, settled, _ = _figures(result)
        lines.append(f"| {name}{_mark(settled)} | {_value(values, 'lo_dbc', 2)} | {_value(values, 'differential_dbc', 2)} | "
                     f"{_value(values, 'common_dbc', 2)} | {_value(values, 'holdp_lo_dbv', 1)} | "
                     f"{_value(values, 'holdn_lo_dbv', 1)} | {_value(values, 'current_ma', 3)} |")
    lines += ["", "Without mismatch the block is balanced to the simulator's resolution, so these figures are residues "
              "of the start-up that still fall from window to window. They lie far below the settling floor and are "
              "printed as computed.", ""]
    lines += _mismatch_table(samples)
    studies._write("feedthrough_spread.md", lines)


def _mismatch_table(samples):
    lines = [
        f"## {len(SEEDS)} mismatch samples at tt",
        "",
        f"Each sample draws the kit's mismatch with its own fixed seed (1 to {len(SEEDS)}), as signoff does for the row's "
        "samples. The duty and high-level differences are LOP's less LON's.",
        "",
        "| seed | LO feed-through (dBc) | differential (dBc) | common mode (dBc) | duty difference | "
        "high-level difference (mV) | settled |",
        "|---|---|---|---|---|---|---|",
    ]
    figures, failed = [], []
    for seed, result in zip(SEEDS, samples):
        values, settled, remarks = _figures(result)
        if "lo_dbc" not in values:
            failed.append(seed)
            lines.append(f"| {seed} | none | none | none | none | none | no: {'; '.join(remarks)} |")
            continue
        if settled:
            figures.append((values["lo_dbc"], seed))
        lines.append(f"| {seed} | {values['lo_dbc']:.2f} | {values['differential_dbc']:.2f} | "
                     f"{values['common_dbc']:.2f} | {values['lop_duty'] - values['lon_duty']:+.4f} | "
                     f"{(values['lop_high_v'] - values['lon_high_v']) * 1e3:+.1f} | "
                     f"{'yes' if settled else 'no: ' + '; '.join(remarks)} |")
    lines.append("")
    if not figures:
        return lines + ["No sample gave a settled figure.", ""]
    worst = max(figures)
    levels = sorted(value for value, _ in figures)
    mean_power = 10 * math.log10(statistics.fmean(10 ** (value / 10) for value in levels))
    over = [seed for value, seed in figures if value > ROW_DBC]
    lines += [
        "| statistic | figure |",
        "|---|---|",
        f"| samples with a settled figure | {len(figures)} of {len(SEEDS)} |",
        f"| worst | {worst[0]:.2f} dBc (seed {worst[1]}) |",
        f"| median | {statistics.median(levels):.2f} dBc |",
        f"| best | {levels[0]:.2f} dBc |",
        f"| mean power | {mean_power:.2f} dBc |",
        f"| samples above {ROW_DBC:g} dBc | {len(over)}{' (seeds ' + ', '.join(map(str, over)) + ')' if over else ''} |",
        "",
    ]
    verdict = ("holds" if not over and len(figures) == len(SEEDS) else
               "does not hold" if over else "is undecided, because some samples gave no settled figure")
    lines.append(f"The row lo_feedthrough asks every sample to stay at or below {ROW_DBC:g} dBc, so on these runs it "
                 f"{verdict}.")
    return lines + [""]


# The quarter-width fault over the optimiser's bounds

def _hold_sides(design):
    """Side of the buffer's hold capacitor for each hold load, from two ifbuffer runs at tt."""
    measured = []
    for side in CALIBRATION_UM:
        variant = copy.deepcopy(design)
        variant.buffer["hold_cap_um"] = side
        values, _ = ifbuffer.run(variant, "tt", WORK / "hold_calibration" / f"side_{side:g}")
        measured.append((side, values["input_cap_ff"]))
    (side_a, cap_a), (side_b, cap_b) = measured
    per_area = (cap_b - cap_a) / (side_b ** 2 - side_a ** 2)
    rest = cap_a - per_area * side_a ** 2
    sides = {}
    for hold in FAULT_HOLDS_FF:
        if hold <= rest:
            raise measure.MeasureError(f"a hold load of {hold:g} fF lies below the buffer's own {rest:.1f} fF")
        sides[hold] = round(math.sqrt((hold - rest) / per_area), 2)
    return sides, rest, per_area


def quarter_width(sizing):
    """The quarter-width fault at each switch width and hold load of the optimiser's bounds, at every corner."""
    design = Design(sizing)
    names = _corner_names()
    sides, rest, per_area = _hold_sides(design)

    variants, jobs = [], []
    for width, fingers in FAULT_WIDTHS:
        for hold in FAULT_HOLDS_FF:
            variant = copy.deepcopy(design)
            variant.switch_width, variant.fingers = width, fingers
            variant.buffer["hold_cap_um"] = sides[hold]
            quad = fault_quad(variant)
            values, _ = ifbuffer.run(variant, "tt", WORK / "quarter_width" / f"w{width:g}_c{hold:g}_ifbuffer")
            variants.append((width, fingers, hold, values["input_cap_ff"]))
            for name in names:
                jobs.append(("feedthrough", variant, name, WORK / "quarter_width" / f"w{width:g}_c{hold:g}_{name}",
                             {"quad": quad}))
    results = {}
    for job, result in zip(jobs, conversion.run_many(jobs, WORKERS, keep_going=True)):
        results[job[3].name] = result
        print(f"feedthrough-fault: {job[3].name}: {'failed' if isinstance(result, pulse.Failure) else 'done'}")

    lines = studies._header("The quarter-width switch fault over the optimiser's bounds",
                            "gismixsizer feedthrough-fault", design)
    lines += [
        f"The patch `{FAULT.relative_to(ROOT)}` draws switch 1 of the quad (RFP to IFP on LOP) at a quarter of its "
        "width. The feed-through bench ran it without mismatch at every switch width and hold load below. Each "
        "width takes a finger count within the optimiser's bounds that keeps the quarter-width switch's fingers as "
        f"wide as the layout can draw ({MIN_FINGER_UM:g} µm) where the bounds allow it. At "
        f"{', '.join(f'{width:g} µm' for width, fingers in FAULT_WIDTHS if not _drawable(width, fingers))} they do "
        "not, so those rows judge the netlist alone. The side of the buffer's hold capacitor sets the hold load, "
        "and the column gives the buffer's input capacitance that the ifbuffer bench measures at tt for that side.",
        "",
        f"The buffer's input measured {rest:.1f} fF without the hold capacitor and {per_area:.3f} fF per µm² of it, "
        f"from two ifbuffer runs at tt with sides of {CALIBRATION_UM[0]:g} and {CALIBRATION_UM[1]:g} µm.",
        "",
        "| W (µm) | fingers per half | quarter-width finger (µm) | hold load (fF) | corner | LO feed-through (dBc) | "
        "differential (dBc) | common mode (dBc) | HOLDP fLO (dBV) | HOLDN fLO (dBV) | LOP d | against -30 dBc |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    misses = []
    for width, fingers, hold, capacitance in variants:
        for name in names:
            values, settled, remarks = _figures(results[f"w{width:g}_c{hold:g}_{name}"])
            verdict = ("no figure" if "lo_dbc" not in values else
                       "caught" if values["lo_dbc"] > ROW_DBC else "not caught")
            if verdict != "caught":
                misses.append(f"W = {width:g} µm, {capacitance:.0f} fF, {name}: {verdict}"
                              + (f" ({'; '.join(remarks)})" if remarks else ""))
            lines.append(f"| {width:g} | {fingers} | {width / design.halves / fingers / 4:g} | {capacitance:.0f} | "
                         f"{name}{_mark(settled)} | "
                         f"{_value(values, 'lo_dbc', 2)} | {_value(values, 'differential_dbc', 2)} | "
                         f"{_value(values, 'common_dbc', 2)} | {_value(values, 'holdp_lo_dbv', 1)} | "
                         f"{_value(values, 'holdn_lo_dbv', 1)} | {_value(values, 'lop_duty', 3)} | {verdict} |")
    lines += ["", ("The fault lifts the feed-through above -30 dBc at every point." if not misses else
                   "The fault is not caught at:"), ""]
    lines += [f"- {miss}" for miss in misses]

    # The sized design
    sized = [(name, _figures(results[f"w{design.switch_width:g}_c{design.hold_cap * 1e15:g}_{name}"])[0])
             for name in names if f"w{design.switch_width:g}_c{design.hold_cap * 1e15:g}_{name}" in results]
    if sized:
        figures = ", ".join(f"{_value(values, 'lo_dbc', 2)} dBc at {name}" for name, values in sized)
        caught = all(values.get("lo_dbc", -math.inf) > ROW_DBC for _, values in sized)
        lines += ["", f"At the sizing (W = {design.switch_width:g} µm, {design.hold_cap * 1e15:g} fF) the fault gives "
                  f"{figures}, so the row lo_feedthrough_corners {'catches it at every corner' if caught else 'misses it at some corner'}."]
    studies._write("feedthrough_quarter_width.md", lines)
