"""Recorded studies of the band and VCTRL benches"""

import dataclasses
import math

from concurrent.futures import ProcessPoolExecutor

from . import (bandpost, conversion, conversionpost, netlist, pulse, pulsepost, quadpost, spice, studies,
               vctrlpost)
from .conversionstudies import _figures, _mark, _value
from .design import Design
from .pulsestudies import THERMAL_NS, _t_stop_text

WORK = studies.WORK
WORKERS = studies.WORKERS
SPREAD_ROW_DB = 3.0
WARMUP_NS = 30.0
# The band settles later at fast than at tt, as the conversion bench does
BAND_CORNERS = ("tt", "fast")
# A longer hold, to find how long each VCTRL step takes to settle
WARMUP_HOLD_NS = 20.0


def _run_deck(arguments):
    deck, folder, raw, kit, parameters = arguments
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.spice").write_text(parameters)
    spice.run(deck, folder, kit, outputs=[raw])


def _corner_names():
    return [entry["name"] for entry in spice.corners()]


def _first_passing(record, starts_ns, measure_at):
    """First start (ns) whose three windows pass the judge, and each start's failing quantities."""
    rows, first = [], None
    for start in starts_ns:
        begins = [(start * 1e-9) + index * record.window for index in range(pulsepost.WINDOWS)]
        moved = dataclasses.replace(record, tone_starts=begins, pulse_bases=[b - 1.0 / record.f_lo for b in begins])
        measured = measure_at(moved)
        failing = [name for name, result in measured.judged.items() if not result.ok]
        if first is None and not failing:
            first = start
        rows.append((start, measured.values, failing))
    return first, rows


# Warm-up of both benches

def warmup(sizing):
    """30 ns of fine transient at every band point at tt and fast, and the VCTRL sweep with longer steps at tt."""
    design = Design(sizing)
    folder = WORK / "band_warmup"
    band_decks = {corner_name: spice.bench_deck(conversion.BENCHES / "band.sp", "* band warm-up", design.kit,
                                                corner_name, netlist.bench_parameters(design), conversion.cells(design),
                                                settings={"t_stop": WARMUP_NS * 1e-9})
                  for corner_name in BAND_CORNERS}
    vctrl_deck = spice.bench_deck(conversion.BENCHES / "vctrl.sp", "* vctrl warm-up", design.kit, "tt",
                                  netlist.bench_parameters(design), conversion.cells(design),
                                  settings={"t_hold": WARMUP_HOLD_NS * 1e-9})
    count = len(design.band_points)
    jobs = [(deck, folder / f"band_{corner_name}", f"band_{count}.raw") for corner_name, deck in band_decks.items()]
    jobs.append((vctrl_deck, folder / "vctrl", "vctrl.raw"))
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(_run_deck, [(deck, path, raw, design.kit, netlist.bench_parameters(design))
                                  for deck, path, raw in jobs]))
    parameters = quadpost.read_parameters(folder / "vctrl" / "params.spice")

    lines = studies._header("Warm-up of the band and VCTRL benches", "gismixsizer band-warmup", design)

    # Band
    band = bandpost.points(parameters)
    window = bandpost.common_window(band, parameters["f_if"])
    t_stop = pulse.bench_parameter("t_stop", conversion.BENCHES / "band.sp")
    lines += [
        "## Band",
        "",
        f"The band bench ran its eight points in order at tt and at fast on the schematic, each with its pre-run and then "
        f"{WARMUP_NS:g} ns of fine transient from the warm state. The first point's pre-run starts from the operating "
        "point and each later one from the point before, as in the bench. Every point uses the "
        f"{window * 1e9:g} ns window of the band's coarsest grid. For each point the table gives the first start at "
        "which three successive windows pass the post script's own rules, the gain over those windows, and the gain "
        "over the last three windows of the run.",
        "",
        "| corner | point | RF (GHz) | first passing (ns) | gain there (dB re E) | gain at the end (dB re E) | "
        "fine record (ns) |",
        "|---|---|---|---|---|---|---|",
    ]
    needs = []
    cases = [(corner_name, index, f_rf, f_lo) for corner_name in BAND_CORNERS
             for index, (f_rf, f_lo) in enumerate(band, start=1)]
    for corner_name, index, f_rf, f_lo in cases:
        tones = dict(parameters, f_rf=f_rf, f_lo=f_lo)
        record = pulsepost.load(folder / f"band_{corner_name}" / f"band_{index}.raw", tones, conversionpost.SIGNALS,
                                window)
        last_start = int(record.time[-1] * 1e9 - pulsepost.WINDOWS * window * 1e9 + 1e-6)
        first, rows = _first_passing(record, range(1, last_start + 1),
                                     lambda moved: conversionpost.figures(moved, parameters["r_source"]))
        end_gain = conversionpost.figures(record, parameters["r_source"]).values["gain_db"]
        if first is None:
            needs.append(None)
            lines.append(f"| {corner_name} | {index} | {f_rf / 1e9:g} | none | none | {end_gain:.3f} | none |")
            continue
        need = math.ceil(round((first + pulsepost.WINDOWS * window * 1e9 + 1e9 / f_lo) * 10, 6)) / 10
        needs.append(need)
        gain = next(values["gain_db"] for start, values, _ in rows if start == first)
        lines.append(f"| {corner_name} | {index} | {f_rf / 1e9:g} | {first} | {gain:.3f} | {end_gain:.3f} | {need:g} |")
        print(f"band-warmup: {corner_name} point {index} first passing at {first} ns")
    if None in needs:
        lines += ["", "A point does not settle in this run.", ""]
    else:
        lines += ["", f"Each point's fine transient must hold its warm-up, the three windows that the post script "
                  "judges and one LO period, rounded up to 0.1 ns, so the band needs "
                  f"{max(needs):g} ns. The pre-run carries the npn13G2 thermal nodes, so no thermal time constant is "
                  f"added. The bench runs {_t_stop_text(t_stop)} at every point.", ""]

    # VCTRL
    plan = vctrlpost.schedule(folder / "vctrl" / "run.sp", parameters)
    record = pulsepost.load(folder / "vctrl" / "vctrl.raw", parameters, vctrlpost.SIGNALS)
    hold = pulse.bench_parameter("t_hold", conversion.BENCHES / "vctrl.sp")
    first_hold = pulse.bench_parameter("t_first", conversion.BENCHES / "vctrl.sp")
    lines += [
        "## VCTRL",
        "",
        f"The VCTRL bench ran at tt on the schematic, its pre-run and then the fine transient from the warm state, "
        f"with each later step held for {WARMUP_HOLD_NS:g} ns instead of its own {hold * 1e9:g} ns. For each step the "
        "table gives the first time after the step's ramp at which three successive 1 ns windows pass the judge. "
        "Only the first step starts from the pre-run's state, so a later step's thermal state is not carried.",
        "",
        "| step | VCTRL (V) | first passing (ns after the step) | gain there (dB re E) |",
        "|---|---|---|---|",
    ]
    offsets = []
    begin_ns = 1
    for index, (end, planned) in enumerate(plan, start=1):
        end_ns = round(end * 1e9)
        found, rows = _first_passing(record, range(begin_ns, end_ns - pulsepost.WINDOWS + 1),
                                     lambda moved: conversionpost.figures(moved, design.rf_source_ohm))
        offset = None if found is None else found - (begin_ns if index > 1 else 0)
        offsets.append(offset)
        gain = next((values["gain_db"] for start, values, _ in rows if start == found), None)
        shown = "none" if gain is None else f"{gain:.3f}"
        lines.append(f"| {index} | {planned:.3f} | {offset if offset is not None else 'none'} | {shown} |")
        begin_ns = end_ns
    later = [offset for offset in offsets[1:] if offset is not None]
    if len(later) == len(offsets) - 1 and offsets[0] is not None:
        need_first = math.ceil(round((offsets[0] + pulsepost.WINDOWS + 1e9 / design.f_lo) * 10, 6)) / 10
        need_hold = math.ceil(max(max(later) + pulsepost.WINDOWS, max(later) + THERMAL_NS + 1) - 1e-6)
        lines += ["", f"Three successive windows of the first step first pass from {offsets[0]} ns of the fine "
                  "transient, so with the three judged windows and one LO period the first step needs "
                  f"{need_first:g} ns, against the bench's {first_hold * 1e9:g} ns. Every later step settles within "
                  f"{max(later)} ns of its ramp. Its last window must start at least one thermal time constant "
                  f"({THERMAL_NS:g} ns) after that, so it needs a hold of {need_hold} ns, against the bench's "
                  f"{hold * 1e9:g} ns."]
    else:
        lines += ["", "Some step does not settle within its longer hold in this run."]
    studies._write("band_warmup.md", lines)


# Every corner

def corners(sizing):
    """The band and VCTRL benches at every corner on the schematic, with the VCTRL plot at tt."""
    design = Design(sizing)
    names = _corner_names()
    jobs = [("band", design, name, WORK / "band_corners" / f"{name}_band", {}) for name in names]
    jobs += [("vctrl", design, name, WORK / "band_corners" / f"{name}_vctrl", {}) for name in names]
    results = {}
    for job, result in zip(jobs, conversion.run_many(jobs, WORKERS, keep_going=True)):
        results[(job[0], job[2])] = result
        print(f"band-corners: {job[0]} at {job[2]}: {'failed' if isinstance(result, pulse.Failure) else 'done'}")

    lines = studies._header("Band and VCTRL benches at every corner", "gismixsizer band-corners", design)
    lines += _band_table(design, names, results)
    lines += _vctrl_table(design, names, results)
    studies._write("band_corners.md", lines)


def _band_values(result):
    if isinstance(result, pulse.Failure):
        return {}, False, [result.reason]
    measured, missing = result
    values, settled, remarks = _figures(measured)
    return values, settled and not missing, remarks + missing


def _band_table(design, names, results):
    labels = [bandpost.label(f_rf) for f_rf in design.band_points]
    lines = [
        "## Band",
        "",
        "The band bench ran the conversion bench's circuit at each RF point with the LO at (fRF - fIF)/3, each point "
        "from its own operating point, and read the mixer-only gain over the same window length at every point. The "
        "gain is the terminal ratio plus the loading factor.",
        "",
        "| corner | " + " | ".join(f"{f_rf / 1e9:g} GHz" for f_rf in design.band_points) + " | spread (dB) |",
        "|---|" + "---|" * (len(labels) + 1),
    ]
    remarks = []
    for name in names:
        values, settled, notes = _band_values(results[("band", name)])
        remarks += [f"{name}: {note}" for note in notes]
        lines.append(f"| {name}{_mark(settled)} | " + " | ".join(_value(values, f"gain_{label}_db", 2) for label in labels)
                     + f" | {_value(values, 'spread_db', 2)} |")
    for figure, text, digits in (("ratio_{}_db", "The quad's terminal ratio, 20·log10(|V_IF| / |V_RF|), in dB", 2),
                                 ("loading_{}_db", "The loading factor, 20·log10(2·|V_RF| / E), in dB", 2),
                                 ("lop_duty_{}", "The LOP gate duty", 3)):
        lines += ["", f"{text}, at each point:", "",
                  "| corner | " + " | ".join(f"{f_rf / 1e9:g} GHz" for f_rf in design.band_points) + " |",
                  "|---|" + "---|" * len(labels)]
        for name in names:
            values, _, _ = _band_values(results[("band", name)])
            lines.append(f"| {name} | " + " | ".join(_value(values, figure.format(label), digits) for label in labels)
                         + " |")
    lines += [""] + [f"- {remark}" for remark in remarks] + ([""] if remarks else [])
    spreads = [(_band_values(results[("band", name)])[0].get("spread_db"), name) for name in names]
    known = [(spread, name) for spread, name in spreads if spread is not None]
    if len(known) == len(names):
        worst = max(known)
        lines.append(f"The largest spread is {worst[0]:.2f} dB at {worst[1]}, against the row's {SPREAD_ROW_DB:g} dB, "
                     f"so the row gain_spread {'holds' if worst[0] <= SPREAD_ROW_DB else 'does not hold'} on the "
                     "schematic.")
    else:
        lines.append("Some corner gave no spread, so the row gain_spread is undecided on these runs.")
    return lines + [""]


def _vctrl_table(design, names, results):
    lines = [
        "## VCTRL",
        "",
        f"The VCTRL bench held VCTRL on nine equal steps from {design.vctrl_bounds[0]:g} to {design.vctrl_bounds[1]:g} V "
        "in one transient and read the mixer-only gain at 58 GHz with the LOP gate's and conduction window's duty and "
        "rise time at each step. The sizing's VCTRL is "
        f"{design.vctrl:g} V. Section 4 of *Subsampling resistive mixer in the 46–65 GHz band integrated in 0.13 µm "
        "BiCMOS technology* (figure 6) finds its optimal Vctrl the same way, from the conversion gain against Vctrl at "
        "0 dBm of LO, 58 GHz RF and 19 GHz LO.",
        "",
    ]
    rows_tt = None
    for name in names:
        result = results[("vctrl", name)]
        values, settled, remarks = _figures(result)
        lines += [f"### {name}{_mark(settled)}", "",
                  "| VCTRL (V) | gain (dB re E) | LOP d | rise (ps) | conduction d | conduction rise (ps) | current (mA) |",
                  "|---|---|---|---|---|---|---|"]
        index, rows = 1, []
        while f"vctrl_{index}_v" in values:
            rows.append((values[f"vctrl_{index}_v"], index))
            lines.append(f"| {values[f'vctrl_{index}_v']:.3f} | {_value(values, f'gain_{index}_db', 2)} | "
                         f"{_value(values, f'lop_duty_{index}', 3)} | {_value(values, f'lop_rise_{index}_ps', 1)} | "
                         f"{_value(values, f'lop_conduction_duty_{index}', 3)} | "
                         f"{_value(values, f'lop_conduction_rise_{index}_ps', 1)} | {_value(values, f'current_{index}_ma', 3)} |")
            index += 1
        lines += ["", *[f"- {remark}" for remark in remarks]]
        if "best_gain_db" in values:
            lines += [f"The best gain is {values['best_gain_db']:.2f} dB at VCTRL = {values['best_vctrl_v']:.3f} V, and "
                      f"the sizing's {values['sizing_vctrl_v']:g} V gives {values['sizing_gain_db']:.2f} dB, "
                      f"{values['best_margin_db']:.2f} dB less.", ""]
        if name == "tt":
            rows_tt = values
    if rows_tt:
        plot(studies.RUNS / "vctrl_sweep.png", rows_tt)
        lines += ["![Gain and duty against VCTRL at tt](vctrl_sweep.png)", ""]
    return lines


def plot(path, values):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    count = 1
    while f"vctrl_{count}_v" in values:
        count += 1
    steps = range(1, count)
    controls = [values[f"vctrl_{index}_v"] for index in steps]
    figure, (gain_axes, duty_axes) = pyplot.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=80)
    gain_axes.plot(controls, [values.get(f"gain_{index}_db", math.nan) for index in steps], "o-")
    gain_axes.axvline(values["sizing_vctrl_v"], color="grey", linestyle=":", label="sizing")
    gain_axes.set_ylabel("gain (dB re E)")
    gain_axes.legend(fontsize=7)
    duty_axes.plot(controls, [values.get(f"lop_conduction_duty_{index}", math.nan) for index in steps], "o-",
                   label="conduction")
    duty_axes.plot(controls, [values.get(f"lop_duty_{index}", math.nan) for index in steps], "s--", label="LOP gate")
    duty_axes.set_ylabel("duty")
    duty_axes.set_xlabel("VCTRL (V)")
    duty_axes.legend(fontsize=7)
    for axes in (gain_axes, duty_axes):
        axes.grid(True, alpha=0.3)
    gain_axes.set_title("VCTRL bench at tt, schematic block, RF 58 GHz", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "gismixsizer band-corners",
                                   "Description": "Generated by gismixsizer band-corners; do not edit."})
    pyplot.close(figure)
    print(f"wrote {path}")
