"""Recorded studies of the pulse bench"""

import math
import re
import time as clock

import numpy as np

from . import devices, measure, modelstudy, netlist, pulse, pulsepost, spice, studies
from .design import ROOT, Design
from .modelstudy import StudyError

WORK = studies.WORK
WORKERS = studies.WORKERS
GUARD_REPORT = studies.RUNS / "quad_guard_band.md"

WARMUP_NS = 30.0
THERMAL_NS = 5.0
SWEEP_VCTRL = [round(0.8 + 0.1 * index, 2) for index in range(8)]

# Stage B of the output-stage study
FIRST_OHM = 500.0
FIRST_WIDTH_UM = 0.5
PULL_UP_WIDTH_UM = 4.0
SATURATION_V = 0.15
BASE_V = 0.9
AGREEMENT = 2.0
TEST_V = 0.1
PROBES = ("v(xgn.bias) v(xgn.base)", "v(xgn.bias) v(xgn.base) v(xgp.pgate) v(xgp.pbias)")
# The output-stage study keeps the first generator, which the block no longer carries
FIRST_ATTEMPT = "P0"

# What must hold
GATE_OVERDRIVE_V = 0.9
CURRENT_BUDGET_MA = 14.0

STAGE_B = """* vband_pulse_generator, stage B of gismixsizer pulse-stages
* The cell's LO coupling and class-C npn drive a second npn, and a resistor pulls OUT up.

.subckt vband_pulse_generator LO VCTRL OUT VDD VSS
* npn class-C stage
XCB LO base cap_cmim w={base_cap}u l={base_cap}u
XRB bias base VSS rppd w={resistor_width}u l={base_resistor}u
XQ1 first base VSS VSS npn13G2 Nx={emitters}
XR1 VDD first VSS rppd w={first_width}u l={first_length}u

* npn bias from VCTRL over a replica diode
XRC VCTRL bias VSS rppd w={resistor_width}u l={control_resistor}u
XRS bias replica VSS rppd w={resistor_width}u l={offset_resistor}u
XQR replica replica VSS VSS npn13G2 Nx=1
XCD bias VSS cap_cmim w={decoupling_cap}u l={decoupling_cap}u

* second inversion with a resistive pull-up
XQ2 OUT first VSS VSS npn13G2 Nx=2
XRP VDD OUT VSS rppd w={pull_up_width}u l={pull_up_length}u
.ends vband_pulse_generator
"""


# Hand formulas

def raised_cosine_rise(period):
    """τr of an edge that follows a sinusoid, its 10 to 90 % time divided by 0.8."""
    return (math.acos(-0.8) - math.acos(0.8)) / (2 * math.pi) * period / 0.8


def resistive_rise(resistance, load):
    return 2.2 * resistance * load / 0.8


def pull_up_resistance(rise, load):
    return 0.8 * rise / (2.2 * load)


def push_pull_high(peak_current, period, load, vdd):
    """High level from the charge of a half-sine pull-up current, limited to VDD."""
    return min(vdd, peak_current * period / math.pi / load)


def push_pull_current(load, high, f_lo):
    return load * high * f_lo


def resistive_current(vdd, low, pull_up, first, duty, base=BASE_V):
    """Mean current of stage B: the pull-up and the first stage's load, both while OUT is low."""
    return ((vdd - low) / pull_up + (vdd - base) / first) * (1 - duty)


def recommended_stop(first, window, f_lo, count=pulsepost.WINDOWS):
    """Fine record of a warm-started bench whose windows pass from window first, rounded up to 0.1 ns.

    It holds the warm-up of first windows, the count windows that the post script judges and
    one LO period, because each pulse is measured from the gate's minimum in the LO period
    before its window. The pre-run carries the npn13G2 thermal nodes, so no thermal time
    constant is added.
    """
    stop = (first + count) * window + 1.0 / f_lo
    return math.ceil(round(stop * 1e10, 6)) * 1e-10


# Inputs of the hand calculation

def gate_load(design, corner_name="tt"):
    """Two switches' on-state gate capacitance from the device table, and its row."""
    row = devices.lookup(devices.read_csv(devices.CSV_PATH), corner_name, corner_name, design.switch_width, design.v_cm)
    return 2 * row["cgg_on_ff"] * 1e-15, row


def operating_currents(design, corner_name, folder, elements, sources):
    """Branch currents of some voltage sources at one operating point."""
    deck = "\n".join([
        "* operating point",
        spice.header(design.kit, spice.corner(corner_name)),
        *elements,
        ".control",
        spice.NPN_CONTROL,
        "op",
        "print " + " ".join(f"{source}#branch" for source in sources),
        ".endc",
        ".end",
    ]) + "\n"
    log = spice.run(deck, folder, design.kit)
    currents = {}
    for source in sources:
        match = re.search(rf"^{source}#branch\s*=\s*(\S+)", log, re.IGNORECASE | re.MULTILINE)
        if not match:
            raise spice.SpiceError(f"{folder}/run.sp: no current of {source} in the log")
        try:
            currents[source] = float(match.group(1))
        except ValueError:
            raise spice.SpiceError(f"{folder}/run.sp: current of {source} '{match.group(1)}' is not a number") from None
    return currents


def pmos_current(design, corner_name, folder, gate, drain):
    """Drain current of the sized pull-up pmos with its source at VDD."""
    values = design.pulse
    elements = [
        f"xmp d g s s sg13_lv_pmos w={values['pmos_width_um']:g}u l={design.length:g}u ng={values['pmos_fingers']}",
        "vs s 0 {vdd}",
        f"vg g 0 {gate:.6g}",
        f"vd d 0 {drain:.6g}",
    ]
    return abs(operating_currents(design, corner_name, folder, elements, ["vd"])["vd"])


def vctrl_current_at_rest(design, corner_name, folder):
    """Current in mA that one pulse generator alone draws from VCTRL at the sizing's VCTRL, without LO.

    The LO pin stands on the LO source's 50 ohm and OUT is open, as the quad's gates draw no DC
    current. The block's two generators draw twice this from its VCTRL pin.
    """
    elements = [
        netlist.bench_parameters(design),
        netlist.render("vband_pulse_generator.spice.j2", netlist.pulse_context(design)),
        "xgen lo vctrl out vdd 0 vband_pulse_generator",
        "vsup vdd 0 dc {vdd}",
        "vctrl vctrl 0 dc {vctrl}",
        "rlo lo 0 50",
    ]
    # The source's current flows into its positive node, so the current that VCTRL supplies is its opposite
    return -operating_currents(design, corner_name, folder, elements, ["vctrl"])["vctrl"] * 1e3


def rppd_length(design, corner_name, folder, width_um, ohms):
    """Length of an rppd of one width for a resistance; return it and the resistance it gives."""
    lengths = (1.0, 5.0)
    elements = []
    for index, length in enumerate(lengths):
        elements += [f"xr{index} a{index} 0 0 rppd w={width_um:g}u l={length:g}u", f"va{index} a{index} 0 {TEST_V:g}"]
    currents = operating_currents(design, corner_name, folder, elements, ["va0", "va1"])
    ends = [TEST_V / abs(currents[f"va{index}"]) for index in range(2)]
    slope = (ends[1] - ends[0]) / (lengths[1] - lengths[0])
    offset = ends[0] - slope * lengths[0]
    length = round((ohms - offset) / slope, 2)
    if length <= 0:
        raise StudyError(f"an rppd of {width_um:g} um width cannot give {ohms:.4g} ohm (length {length:g} um)")
    return length, offset + slope * length


def stage_b(values, pull_up_length, first_length):
    """The resistive-pull-up generator of the study, from the first generator's sizes, as a netlist."""
    context = {name: netlist._number(values[f"{name}_um"]) for name in
               ("base_cap", "resistor_width", "base_resistor", "control_resistor", "offset_resistor", "decoupling_cap")}
    return STAGE_B.format(**context, emitters=values["emitters"], first_width=f"{FIRST_WIDTH_UM:g}",
                          first_length=f"{first_length:g}", pull_up_width=f"{PULL_UP_WIDTH_UM:g}",
                          pull_up_length=f"{pull_up_length:g}")


def first_generator(design):
    """The first generator, attempt FIRST_ATTEMPT of the attempts file, as its netlist and a sizing copy that carries it."""
    # Imported here, because generatorstudies imports this module
    from .generatorstudies import load_attempts, render

    found = [attempt for attempt in load_attempts() if attempt.name == FIRST_ATTEMPT]
    if not found:
        raise StudyError(f"sizing/pulse_attempts.toml holds no attempt {FIRST_ATTEMPT}, the first generator")
    attempt = found[0]
    changed = pulse.with_vctrl(design, attempt.vctrl)
    changed.pulse = dict(attempt.values, vctrl_v=attempt.vctrl)
    return render(attempt, design), changed


# Reporting helpers

def _settled(figures):
    return not figures.faults and all(result.ok for result in figures.judged.values())


def _unsettled(figures):
    return [f"{name}: {result.reason}" for name, result in figures.judged.items() if not result.ok] + figures.faults


def _value(values, name, digits, scale=1.0):
    return f"{values[name] * scale:.{digits}f}" if name in values else "none"


def _ratio(hand, simulated):
    """hand / simulation as text, and whether it lies within the agreement factor (None if it has no ratio)."""
    if not math.isfinite(simulated):
        return "none (no simulated value)", None
    if hand == 0:
        return "none (hand value 0)", None
    if simulated == 0 or (hand > 0) != (simulated > 0):
        return "none (opposite signs)", None
    ratio = hand / simulated
    return f"{ratio:.2f}", 1 / AGREEMENT <= ratio <= AGREEMENT


def _level(value, digits=4):
    return "none" if math.isnan(value) else f"{value:.{digits}f}"


def _t_stop_text(t_stop):
    return f"{t_stop * 1e9:g} ns"


# Output stages

def stages(sizing):
    """Compare the first generator's push-pull output stage with a resistive pull-up, in hand calculation and simulation."""
    generator, design = first_generator(Design(sizing))
    entry = spice.corner("tt")
    vdd, period = entry["vdd"], 1 / design.f_lo
    folder = WORK / "pulse_stages"
    t_stop = pulse.bench_parameter("t_stop")
    load, row = gate_load(design)
    print(f"pulse-stages: gate load {load * 1e15:.2f} fF from the device table")

    # Stage A, with its pmos gate probed
    print(f"pulse-stages: stage A, the first generator (attempt {FIRST_ATTEMPT})")
    stage_a = pulse.run(design, "tt", folder / "a", generator=generator, replace=(PROBES,))
    if "lop_rise_ps" not in stage_a.values:
        raise StudyError("pulse-stages: stage A does not pulse: " + "; ".join(stage_a.faults))
    waves = measure.read_raw(folder / "a" / "pulse.raw", ["v(xgp.pgate)", "v(xgp.pbias)"])
    time = waves["time"]
    window = 1 / measure.grid(design.f_rf, design.f_lo, design.f_if)
    start = time[-1] - window
    pbias = measure.tone(time, waves["v(xgp.pbias)"], 0.0, start, window).real
    amplitude = abs(measure.tone(time, waves["v(xgp.pgate)"], design.f_lo, start, window))
    trough = pbias - amplitude
    drain = vdd / 2
    peak = pmos_current(design, "tt", folder / "pmos", trough, drain)
    charge = peak * period / math.pi
    high_a = push_pull_high(peak, period, load, vdd)
    hand_a = {"swing": high_a, "low": 0.0, "high": high_a, "rise": raised_cosine_rise(period),
              "current": push_pull_current(load, high_a, design.f_lo)}
    print(f"pulse-stages: stage A rise {stage_a.values['lop_rise_ps']:.2f} ps, "
          f"current {stage_a.values['lop_current_ma']:.3f} mA; pmos {peak * 1e3:.3f} mA at gate {trough:.3f} V")

    # Stage B, sized for stage A's rise
    measured_rise = stage_a.values["lop_rise_ps"] * 1e-12
    target = pull_up_resistance(measured_rise, load)
    pull_up_length, pull_up = rppd_length(design, "tt", folder / "pull_up", PULL_UP_WIDTH_UM, target)
    first_length, first = rppd_length(design, "tt", folder / "first", FIRST_WIDTH_UM, FIRST_OHM)
    print(f"pulse-stages: stage B, R_P {pull_up:.1f} ohm (l = {pull_up_length:g} um), R_1 {first:.1f} ohm")
    netlist_b = stage_b(design.pulse, pull_up_length, first_length)
    (folder / "stage_b.spice").write_text(netlist_b)
    stage_b_figures = pulse.run(design, "tt", folder / "b", generator=netlist_b,
                                replace=((PROBES[0], PROBES[0] + " v(xgp.first)"),))
    duty_b = stage_b_figures.values["lop_duty"]
    waves = measure.read_raw(folder / "b" / "pulse.raw", ["v(xgp.first)"])
    last = waves["time"] >= waves["time"][-1] - window
    first_low, first_high = waves["v(xgp.first)"][last].min(), waves["v(xgp.first)"][last].max()
    hand_b = {"swing": vdd - SATURATION_V, "low": SATURATION_V, "high": vdd, "rise": resistive_rise(pull_up, load),
              "current": resistive_current(vdd, SATURATION_V, pull_up, first, duty_b)}
    print(f"pulse-stages: stage B rise {_value(stage_b_figures.values, 'lop_rise_ps', 2)} ps, "
          f"current {stage_b_figures.values['lop_current_ma']:.3f} mA")

    # Report
    lines = studies._header("Output stages of the pulse generator", "gismixsizer pulse-stages", design)
    lines += [
        f"The pulse bench ran at tt on the schematic quad with t_stop = {_t_stop_text(t_stop)} (the bench's own) and "
        f"VCTRL = {design.vctrl:g} V, once with each output stage on the same gate load. Stage A is the first "
        f"vband_pulse_generator, attempt {FIRST_ATTEMPT} of sizing/pulse_attempts.toml, an npn pull-down and a 40 um "
        "pmos pull-up in push-pull. Stage B keeps that "
        "cell's LO coupling and class-C npn with its VCTRL and replica bias, loads that npn's collector (node "
        f"`first`) with R_1 to VDD, and drives a second npn13G2 (Nx = 2) whose collector pulls OUT down against a "
        f"pull-up R_P. Its netlist is in {(folder / 'stage_b.spice').relative_to(ROOT)}. Every figure is LOP's, and "
        "the current is that of one generator.",
        "",
        "## Hand calculation",
        "",
        f"The gate load is the on-state gate capacitance of the two switches on one LO phase, column `cgg_on_ff` of "
        f"doc/devices.csv at mos_tt, tt, W = {design.switch_width:g} um and V_CM = {design.v_cm:g} V (taken with the "
        f"gate at {row['gate_on_v']:g} V). C_L = 2 × {row['cgg_on_ff']:.2f} fF = {load * 1e15:.2f} fF. Nothing else "
        "is counted, neither wiring nor the generator's own output capacitance. The LO period is "
        f"T_LO = {period * 1e12:.2f} ps and VDD = {vdd:g} V.",
        "",
        "Stage A:",
        "",
        f"- τr follows the LO as a raised-cosine edge, whose 10 to 90 % time is (acos(-0.8) - acos(0.8)) / 2π × T_LO "
        f"= {raised_cosine_rise(period) * 0.8 * 1e12:.2f} ps, so τr = {hand_a['rise'] * 1e12:.2f} ps.",
        "- The low level is 0 V, because the npn pulls OUT to VSS.",
        f"- The pmos gate sits at pbias = {pbias:.3f} V with an LO amplitude of {amplitude:.3f} V at fLO, both read "
        f"from the stage A run (v(xgp.pbias) and v(xgp.pgate) in its last window). The LO trough puts the gate at "
        f"{trough:.3f} V, where one ngspice operating point of sg13_lv_pmos (W = {design.pulse['pmos_width_um']:g} um, "
        f"ng = {design.pulse['pmos_fingers']}, source and body at VDD, drain at VDD/2 = {drain:g} V) gives "
        f"I_p = {peak * 1e3:.3f} mA.",
        f"- The pmos delivers Q = I_p × T_LO / π = {charge * 1e15:.1f} fC a period, so V_high = min(VDD, Q / C_L) = "
        f"min({vdd:g}, {charge / load:.3f}) = {high_a:.3f} V.",
        f"- The current is the charge taken from VDD each period, I = C_L × V_high × fLO = {load * 1e15:.2f} fF × "
        f"{high_a:.3f} V × {design.f_lo / 1e9:g} GHz = {hand_a['current'] * 1e3:.3f} mA, with the crowbar current "
        "neglected.",
        "",
        "Stage B:",
        "",
        f"- R_P = 0.8 × τr / (2.2 × C_L) for stage A's simulated τr of {measured_rise * 1e12:.2f} ps gives "
        f"{target:.1f} Ω. An rppd of {PULL_UP_WIDTH_UM:g} um by {pull_up_length:g} um gives {pull_up:.1f} Ω at tt, "
        "and τr = 2.2 × R_P × C_L / 0.8 = " + f"{hand_b['rise'] * 1e12:.2f} ps.",
        f"- R_1 is {FIRST_OHM:g} Ω, which feeds (VDD - {BASE_V:g} V) / R_1 = {(vdd - BASE_V) / first * 1e3:.2f} mA into "
        f"the second npn's base. An rppd of {FIRST_WIDTH_UM:g} um by {first_length:g} um gives {first:.1f} Ω.",
        f"- The high level is VDD = {vdd:g} V, and the low level is V_CE,sat, taken as {SATURATION_V:g} V.",
        f"- Both resistors draw current while OUT is low, (1 - d) of the period, with d = {duty_b:.3f} from the "
        f"stage B run. I = (VDD - V_low) / R_P × (1 - d) + (VDD - {BASE_V:g} V) / R_1 × (1 - d) = "
        f"{(vdd - SATURATION_V) / pull_up * (1 - duty_b) * 1e3:.3f} mA + {(vdd - BASE_V) / first * (1 - duty_b) * 1e3:.3f} "
        f"mA = {hand_b['current'] * 1e3:.3f} mA.",
        "",
        f"In the stage B run, `first` swings between {first_low:.3f} and {first_high:.3f} V in the last window.",
        "",
    ]

    misses, unjudged = [], []
    for name, figures, hand in (("Stage A", stage_a, hand_a), ("Stage B", stage_b_figures, hand_b)):
        values = figures.values
        simulated = {"high": values["lop_high_v"], "low": values["lop_low_v"],
                     "swing": values["lop_high_v"] - values["lop_low_v"],
                     "rise": values.get("lop_rise_ps", math.nan) * 1e-12, "current": values["lop_current_ma"] * 1e-3}
        lines += [
            f"## {name}",
            "",
            "The run settled." if _settled(figures) else "The run did not settle: " + "; ".join(_unsettled(figures)) + ".",
            "",
            "| quantity | hand | simulation | hand / simulation | within a factor of 2 |",
            "|---|---|---|---|---|",
        ]
        for key, label, unit, scale, digits in (("swing", "swing", "V", 1, 3), ("low", "gate low level", "V", 1, 3),
                                                ("high", "gate high level", "V", 1, 3), ("rise", "τr", "ps", 1e12, 1),
                                                ("current", "supply current of one generator", "mA", 1e3, 3)):
            ratio, agrees = _ratio(hand[key], simulated[key])
            pair = (f"{name}'s {label} ({hand[key] * scale:.{digits}f} {unit} in the hand calculation, "
                    f"{simulated[key] * scale:.{digits}f} {unit} simulated)")
            if agrees is None:
                unjudged.append(pair)
            elif not agrees:
                misses.append(pair)
            verdict = "cannot be judged" if agrees is None else ("yes" if agrees else "no")
            lines.append(f"| {label} ({unit}) | {hand[key] * scale:.{digits}f} | {simulated[key] * scale:.{digits}f} | "
                         f"{ratio} | {verdict} |")
        lines += [
            f"| gain (dB re E) | none | {values['gain_db']:.2f} | | |",
            f"| conduction duty | none | {_value(values, 'lop_conduction_duty', 3)} | | |",
            f"| LOP duty | none | {values['lop_duty']:.3f} | | |",
            "",
        ]

    lines += ["## Agreement", ""]
    if misses:
        lines.append("These pairs miss the factor of 2, and the formulas were left as stated: " + "; ".join(misses) + ".")
    else:
        lines.append("Every pair with a ratio lies within a factor of 2.")
    if unjudged:
        lines.append("A factor cannot be judged where the hand value is 0 V or the values differ in sign: "
                     + "; ".join(unjudged) + ".")
    lines += [
        "",
        "## Choice",
        "",
        f"Stage A is chosen, because it draws {stage_a.values['lop_current_ma']:.2f} mA per generator against "
        f"{stage_b_figures.values['lop_current_ma']:.2f} mA for stage B at a similar τr "
        f"({stage_a.values['lop_rise_ps']:.1f} ps and {_value(stage_b_figures.values, 'lop_rise_ps', 1)} ps). "
        f"The gains ({stage_a.values['gain_db']:.2f} and {stage_b_figures.values['gain_db']:.2f} dB) do not compare "
        f"the stages, because at one VCTRL their duties differ (d = {stage_a.values['lop_duty']:.3f} and "
        f"{duty_b:.3f}).",
    ]
    studies._write("pulse_output_stages.md", lines)


# Warm-up

def window_series(record):
    """Every whole window's currents, bias levels, pulse levels and IF tone."""
    time, waves, window, f_lo = record.time, record.waves, record.window, record.f_lo
    count = int(round(time[-1] / window))
    series = {generator: {name: [] for name in ("current", "bias", "base", "high", "low", "duty")}
              for generator in pulsepost.GENERATORS}
    series["if_tone"] = []
    if_diff = waves["v(ifp)"] - waves["v(ifn)"]
    for index in range(count):
        start = index * window
        for generator, probes in pulsepost.GENERATORS.items():
            values = series[generator]
            values["current"].append(-measure.tone(time, waves[probes["supply"]], 0.0, start, window).real)
            for node in ("bias", "base"):
                values[node].append(measure.tone(time, waves[probes[node]], 0.0, start, window).real)

            # Start each pulse window one LO period early, as the bench's figures do
            gate = waves[probes["gate"]]
            aligned = pulsepost.aligned_start(time, gate, f_lo, max(time[0], start - 1 / f_lo))
            try:
                result = measure.pulse(time, gate, f_lo, aligned, window)
                high, low, duty = result.high, result.low, result.duty
            except measure.NoPulse as stuck:
                high, low, duty = stuck.high, stuck.low, 0.0
            except measure.MeasureError:
                high = low = duty = math.nan
            values["high"].append(high)
            values["low"].append(low)
            values["duty"].append(duty)
        series["if_tone"].append(abs(measure.tone(time, if_diff, record.f_if, start, window)))
    return series


WARMUP_CASES = (("tt", "schematic"), ("slow", "extracted"), ("fast", "extracted"))


def warmup(sizing):
    """Record how the pulse bench settles over 30 ns, at tt on the schematic and at slow and fast on the extracted quad.

    The slow corner on the extracted quad is the case that settles last, because its npn13G2
    self-heating moves the gate's peak and so the conduction window.
    """
    design = Design(sizing)
    bench_stop = pulse.bench_parameter("t_stop")
    extracted = studies.extract_quad("pulse-warmup")
    jobs = [(design, corner_name, WORK / "pulse_warmup" / f"{corner_name}_{view}",
             {"t_stop": WARMUP_NS * 1e-9, "cells": extracted if view == "extracted" else None})
            for corner_name, view in WARMUP_CASES]
    print(f"pulse-warmup: {WARMUP_NS:g} ns at " + " and ".join(f"{corner_name} on the {view} quad"
                                                              for corner_name, view in WARMUP_CASES))
    began = clock.monotonic()
    finals = list(pulse.run_many(jobs, min(WORKERS, len(jobs))))
    cost = clock.monotonic() - began

    workers = min(WORKERS, len(jobs))
    if workers == len(jobs):
        pace = (f"The {len(jobs)} runs went side by side, one core each, and took {cost:.0f} s, {cost / WARMUP_NS:.1f} s "
                "per simulated ns of the slowest one with its conductance sweep.")
    else:
        pace = f"The {len(jobs)} runs shared {workers} cores and took {cost:.0f} s with their conductance sweeps."
    lines = studies._header("Warm-up of the pulse bench", "gismixsizer pulse-warmup", design)
    lines += [
        f"The pulse bench ran for {WARMUP_NS:g} ns with VCTRL = {design.vctrl:g} V (t_stop = {WARMUP_NS:g} ns in place "
        f"of the bench's {_t_stop_text(bench_stop)}), at tt on the schematic quad and at slow and fast on the "
        f"netlist of `signoff extract`. {pace} Each row is one "
        "window. The currents and levels are window means, and each pulse is measured over whole LO periods from the "
        "gate's minimum in the LO period before its window, as the bench's figures are. A pulse that cannot be "
        "measured in its window, such as the first one from the supply ramp, shows none and fails the judge.",
        "",
        "The judge is the pulse bench's own. Over three successive windows, both supply currents must agree within "
        f"{pulsepost.CURRENT_TOLERANCE_DB:g} dB, the bias and base levels within 1 mV, the pulse high and low levels "
        f"within {pulsepost.EDGE_TOLERANCE_V * 1e3:g} mV and the IF tone within 0.1 dB, and no change may grow.",
    ]
    stops = []
    for (corner_name, view), (_, _, folder, _), final in zip(WARMUP_CASES, jobs, finals):
        section, stop = _warmup_section(design, corner_name, view, folder, final)
        lines += section
        if stop is not None:
            stops.append(stop)
    lines += ["", "## Recommendation", ""]
    if len(stops) == len(WARMUP_CASES):
        lines.append(f"The bench's t_stop must be at least {max(stops) * 1e9:g} ns, the longest of the cases.")
        print(f"pulse-warmup: recommended t_stop {max(stops) * 1e9:g} ns")
    else:
        lines.append("A case never settled, so no t_stop is recommended.")
        print("pulse-warmup: a case never settled")
    studies._write("pulse_warmup.md", lines)
    return max(stops) if len(stops) == len(WARMUP_CASES) else None


def _warmup_section(design, corner_name, view, folder, final):
    """Table and verdict of one warm-up run; return its lines and its recommended t_stop."""
    record = pulsepost.load(folder / "pulse.raw", pulsepost.read_parameters(folder / "params.spice"))
    series = window_series(record)
    window, count = record.window, len(series["if_tone"])
    first = pulse.settled_from(series, design.rf_emf)
    print(f"pulse-warmup: {corner_name}, {view}: first settled window {first}")

    lines = [
        "",
        f"## {corner_name}, {view} quad",
        "",
        "| window (ns) | LOP current (mA) | LON current (mA) | v(xgp.bias) (V) | v(xgp.base) (V) | v(xgn.bias) (V) | "
        "v(xgn.base) (V) | LOP high (V) | LOP low (V) | LOP duty | LON high (V) | LON low (V) | IF gain (dB re E) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    positive, negative = series["lop"], series["lon"]
    for index in range(count):
        lines.append(
            f"| {index * window * 1e9:g} to {(index + 1) * window * 1e9:g} | {positive['current'][index] * 1e3:.4f} | "
            f"{negative['current'][index] * 1e3:.4f} | {positive['bias'][index]:.4f} | {positive['base'][index]:.4f} | "
            f"{negative['bias'][index]:.4f} | {negative['base'][index]:.4f} | {_level(positive['high'][index])} | "
            f"{_level(positive['low'][index])} | {_level(positive['duty'][index])} | {_level(negative['high'][index])} | "
            f"{_level(negative['low'][index])} | {measure.db(2 * series['if_tone'][index] / design.rf_emf):.3f} |")
    lines.append("")
    if first is None:
        lines.append("No three successive windows passed the judge.")
        return lines, None

    stop = recommended_stop(first, window, record.f_lo)
    stop_windows = int(math.floor(round(stop / window, 6)))
    at_stop = None
    if stop_windows <= count:
        at_stop = pulse.judge(pulse.part(series, stop_windows - pulsepost.WINDOWS, pulsepost.WINDOWS), design.rf_emf)
    failing = [index for index in range(first, count - pulsepost.WINDOWS + 1)
               if not all(result.ok for result in pulse.judge(pulse.part(series, index, pulsepost.WINDOWS),
                                                               design.rf_emf).values())]
    lines += [
        f"From the window starting at {first * window * 1e9:g} ns, three successive windows pass the judge. "
        f"The recommended t_stop is {stop * 1e9:g} ns: that warm-up, the three windows that the post script "
        f"judges and one LO period, rounded up to 0.1 ns. The pre-run carries the npn13G2 thermal nodes into "
        "the fine run, so no thermal time constant is added.",
        "",
    ]
    if at_stop is not None:
        verdict = ("pass the judge" if all(result.ok for result in at_stop.values()) else
                   "fail the judge (" + "; ".join(f"{name}: {result.reason}" for name, result in at_stop.items()
                                                  if not result.ok) + ")")
        lines.append(f"In this run, the three windows that end at {stop * 1e9:g} ns {verdict}.")
    if failing:
        lines.append("Three successive windows fail the judge again from the windows starting at " +
                     ", ".join(f"{index * window * 1e9:g}" for index in failing) + " ns.")
    else:
        lines.append("Every later run of three successive windows passes the judge too.")
    lines += [
        "",
        f"The last windows give LOP d = {final.values['lop_duty']:.3f}, rise {_value(final.values, 'lop_rise_ps', 1)} ps, "
        f"{final.values['current_ma']:.3f} mA for both generators and a gain of {final.values['gain_db']:.2f} dB.",
    ]
    return lines, stop


# VCTRL sweep

def plain_figures(folder):
    """Both generators' current and the gain in the last window of a run whose pulses gave no figures."""
    try:
        record = pulsepost.load(folder / "pulse.raw", pulsepost.read_parameters(folder / "params.spice"))
    except measure.MeasureError:
        return {}
    time, waves, window, start = record.time, record.waves, record.window, record.tone_starts[-1]
    values = {}
    for generator, probes in pulsepost.GENERATORS.items():
        values[f"{generator}_current_ma"] = -measure.tone(time, waves[probes["supply"]], 0.0, start, window).real * 1e3
    values["current_ma"] = values["lop_current_ma"] + values["lon_current_ma"]
    if_diff = waves["v(ifp)"] - waves["v(ifn)"]
    values["gain_db"] = measure.db(2 * abs(measure.tone(time, if_diff, record.f_if, start, window)) / record.emf)
    return values


def outcome(result, folder):
    """Values of a run, whether it settled, and the reasons to note under its row."""
    if isinstance(result, pulse.Failure):
        return plain_figures(folder), False, [f"no pulse figures, because {result.reason}"]
    unsettled = [name for name, judged in result.judged.items() if not judged.ok]
    reasons = (["not settled in " + ", ".join(unsettled)] if unsettled else []) + result.faults + result.notes
    return result.values, _settled(result), reasons


def _swing(values):
    if "lop_high_v" not in values:
        return "none"
    return f"{values['lop_high_v'] - values['lop_low_v']:.3f}"


def plot_sweep(path, rows):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    controls = [vctrl for vctrl, _ in rows]
    figure, (gain_axes, duty_axes, current_axes) = pyplot.subplots(3, 1, sharex=True, figsize=(7, 5), dpi=80)
    gain_axes.plot(controls, [values.get("gain_db", math.nan) for _, values in rows], "o-")
    gain_axes.set_ylabel("gain (dB re E)")
    duty_axes.plot(controls, [values.get("lop_conduction_duty", math.nan) for _, values in rows], "o-",
                   label="conduction")
    duty_axes.plot(controls, [values.get("lop_duty", math.nan) for _, values in rows], "s--", label="LOP gate")
    duty_axes.set_ylabel("duty")
    duty_axes.legend(fontsize=7)
    current_axes.plot(controls, [values.get("current_ma", math.nan) for _, values in rows], "o-")
    current_axes.set_ylabel("both (mA)")
    current_axes.set_xlabel("VCTRL (V)")
    for axes in (gain_axes, duty_axes, current_axes):
        axes.grid(True, alpha=0.3)
    gain_axes.set_title("Pulse bench against VCTRL, tt, schematic quad", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "gismixsizer pulse-sweep",
                                   "Description": "Generated by gismixsizer pulse-sweep; do not edit."})
    pyplot.close(figure)
    print(f"wrote {path}")


def sweep(sizing):
    """Sweep VCTRL at tt on the schematic quad."""
    design = Design(sizing)
    t_stop = pulse.bench_parameter("t_stop")
    folders = [WORK / "pulse_sweep" / f"vctrl{vctrl:g}" for vctrl in SWEEP_VCTRL]
    jobs = [(pulse.with_vctrl(design, vctrl), "tt", folder, {}) for vctrl, folder in zip(SWEEP_VCTRL, folders)]
    rows, settled, remarks = [], [], []
    for vctrl, folder, result in zip(SWEEP_VCTRL, folders, pulse.run_many(jobs, WORKERS, keep_going=True)):
        values, ok, reasons = outcome(result, folder)
        rows.append((vctrl, values))
        settled.append(ok)
        remarks += [f"VCTRL = {vctrl:g} V: {reason}" for reason in reasons]
        print(f"pulse-sweep: VCTRL {vctrl:g} V: gain {_value(values, 'gain_db', 3)} dB, "
              f"{_value(values, 'current_ma', 3)} mA{'' if ok else ' (not settled)'}")

    lines = studies._header("VCTRL sweep of the pulse bench", "gismixsizer pulse-sweep", design)
    lines += [
        f"The pulse bench ran at tt on the schematic quad with t_stop = {_t_stop_text(t_stop)} (the bench's own) for "
        f"each VCTRL below, the sizing's being {design.vctrl:g} V. The pulse and conduction figures are LOP's, the "
        "current is that of both generators, and a row is settled when every quantity of the bench's judge passes "
        "and both gates pulse. Where the gate pulse could not be measured, the current and gain are still read from "
        "the last window, and the notes below the table give the reason.",
        "",
        "| VCTRL (V) | LOP duty | rise (ps) | fall (ps) | high (V) | low (V) | swing (V) | conduction duty | "
        "conduction rise (ps) | both generators (mA) | gain (dB re E) | settled |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (vctrl, values), ok in zip(rows, settled):
        lines.append(
            f"| {vctrl:g} | {_value(values, 'lop_duty', 3)} | {_value(values, 'lop_rise_ps', 1)} | "
            f"{_value(values, 'lop_fall_ps', 1)} | {_value(values, 'lop_high_v', 3)} | {_value(values, 'lop_low_v', 3)} | "
            f"{_swing(values)} | {_value(values, 'lop_conduction_duty', 3)} | "
            f"{_value(values, 'lop_conduction_rise_ps', 1)} | {_value(values, 'current_ma', 3)} | "
            f"{_value(values, 'gain_db', 2)} | {'yes' if ok else 'no'} |")
    if remarks:
        lines += ["", "Notes of the runs:", ""] + [f"- {remark}" for remark in remarks]
    measured = [index for index, (_, values) in enumerate(rows) if "gain_db" in values]
    if measured:
        best = max(measured, key=lambda index: rows[index][1]["gain_db"])
        lines += ["", f"The best gain is {rows[best][1]['gain_db']:.2f} dB at VCTRL = {rows[best][0]:g} V"
                  + ("." if settled[best] else ", in a row that did not settle.")]
    else:
        lines += ["", "No run gave a gain."]
    lines += ["", "![Gain, duty and current against VCTRL](pulse_vctrl_sweep.png)"]
    plot_sweep(studies.RUNS / "pulse_vctrl_sweep.png", rows)
    studies._write("pulse_vctrl_sweep.md", lines)


# Corners

def guard_bands(text, source=GUARD_REPORT):
    """Guard band of the gain at each corner, from the table of the quad-guard report."""
    lines = text.splitlines()
    heads = [index for index, line in enumerate(lines)
             if line.strip().startswith("| corner | guard band of the gain (dB) |")]
    if len(heads) != 1:
        raise StudyError(f"{source}: {len(heads)} guard-band tables, not one (run `gismixsizer quad-guard`)")
    head = heads[0]
    if head + 1 >= len(lines) or not lines[head + 1].strip().startswith("|---"):
        raise StudyError(f"{source}: the guard-band table has no separator line")
    bands = {}
    for line in lines[head + 2:]:
        if not line.strip().startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        try:
            value = float(cells[1])
        except (IndexError, ValueError):
            raise StudyError(f"{source}: unreadable guard-band row '{line.strip()}'") from None
        if not math.isfinite(value):
            raise StudyError(f"{source}: guard band '{cells[1]}' is not finite")
        bands[cells[0]] = value
    if not bands:
        raise StudyError(f"{source}: the guard-band table has no rows")
    return bands


def largest_guard_band(bands):
    """The largest schematic-to-extracted loss over the corners."""
    if not bands:
        raise StudyError("no guard bands to choose from")
    return max(bands.values())


def lowest_high(values):
    """The lower of the two gates' high levels."""
    return min(values["lop_high_v"], values["lon_high_v"])


def highest_low(values):
    """The higher of the two gates' low levels."""
    return max(values["lop_low_v"], values["lon_low_v"])


def largest_current(results):
    """Key and value of the run with the largest current of both generators, among runs that gave one."""
    measured = [key for key in results if "current_ma" in results[key]]
    if not measured:
        return None, None
    key = max(measured, key=lambda name: results[name]["current_ma"])
    return key, results[key]["current_ma"]


def conductance_at(folder, corner_name, gate):
    """Switch conductance at one gate voltage, from a run's conductance sweep."""
    low, high, count = pulsepost.sweep_levels(spice.corner(corner_name)["vdd"])
    volts, conductance = modelstudy.read_conductance(folder / "conductance" / "conductance.txt", low, high, count)
    return float(np.interp(gate, volts, conductance))


def run_views(design, names, extracted, study, options=None):
    """The pulse bench at each named corner on the schematic and the extracted quad.

    Returns the (corner, quad) keys in order, each key's values and settling, and the remarks of
    the runs.
    """
    views = [("schematic", None), ("extracted", extracted)]
    jobs, keys = [], []
    for corner_name in names:
        for view, cells in views:
            jobs.append((design, corner_name, WORK / study / f"{corner_name}_{view}", dict(options or {}, cells=cells)))
            keys.append((corner_name, view))
    results, settled, remarks = {}, {}, []
    for key, (_, _, folder, _), result in zip(keys, jobs, pulse.run_many(jobs, WORKERS, keep_going=True)):
        values, ok, reasons = outcome(result, folder)
        results[key], settled[key] = values, ok
        remarks += [f"{key[0]}, {key[1]}: {reason}" for reason in reasons]
        print(f"{study.replace('_', '-')}: {key[0]}, {key[1]}: gain {_value(values, 'gain_db', 3)} dB, "
              f"{_value(values, 'current_ma', 3)} mA{'' if ok else ' (not settled)'}")
    return keys, results, settled, remarks


def corners(sizing):
    """The sizing's VCTRL at every corner on the schematic and extracted quad, against trapezoids."""
    design = Design(sizing)
    if not GUARD_REPORT.is_file():
        raise StudyError(f"{GUARD_REPORT}: no such file (run `gismixsizer quad-guard`)")
    bands = guard_bands(GUARD_REPORT.read_text())
    largest = largest_guard_band(bands)
    minimum = modelstudy.row_minimum()
    t_stop = pulse.bench_parameter("t_stop")
    extracted = studies.extract_quad("pulse-corners")

    names = [entry["name"] for entry in spice.corners()]
    keys, results, settled, remarks = run_views(design, names, extracted, "pulse_corners", {"reference": True})

    lines = studies._header("Pulse bench at every corner", "gismixsizer pulse-corners", design)
    lines += [
        f"The pulse bench ran with the sizing's VCTRL = {design.vctrl:g} V and t_stop = {_t_stop_text(t_stop)} (the "
        "bench's own) at each corner of the locked specification, on the schematic quad and on the netlist of "
        "`signoff extract`. Each run was repeated on the quad bench under ideal trapezoids of its measured LOP "
        "pulse (duty, rise, fall and levels), whose gain is the trapezoid gain. Rise and fall are LOP's, and the "
        "conduction figures are LOP's, read through the switch's conductance at the same corner and quad netlist.",
        "",
        "| corner | quad netlist | LOP duty | LON duty | rise (ps) | fall (ps) | high (V) | low (V) | conduction duty | "
        "conduction rise (ps) | LOP current (mA) | LON current (mA) | both (mA) | gain (dB re E) | trapezoid gain (dB) | "
        "gain - trapezoid (dB) | LOP - LON duty | LOP - LON rise (ps) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner_name, view in keys:
        values = results[(corner_name, view)]
        mark = "" if settled[(corner_name, view)] else " (not settled)"
        lines.append(
            f"| {corner_name} | {view}{mark} | {_value(values, 'lop_duty', 3)} | {_value(values, 'lon_duty', 3)} | "
            f"{_value(values, 'lop_rise_ps', 1)} | {_value(values, 'lop_fall_ps', 1)} | {_value(values, 'lop_high_v', 3)} | "
            f"{_value(values, 'lop_low_v', 3)} | {_value(values, 'lop_conduction_duty', 3)} | "
            f"{_value(values, 'lop_conduction_rise_ps', 1)} | {_value(values, 'lop_current_ma', 3)} | "
            f"{_value(values, 'lon_current_ma', 3)} | {_value(values, 'current_ma', 3)} | {_value(values, 'gain_db', 2)} | "
            f"{_value(values, 'trapezoid_gain_db', 2)} | {_value(values, 'gain_against_trapezoid_db', 2)} | "
            f"{_value(values, 'duty_difference', 4)} | {_value(values, 'rise_difference_ps', 2)} |")
    if remarks:
        lines += ["", "Notes of the runs:", ""] + [f"- {remark}" for remark in remarks]

    # Extracted against schematic
    pairs = [(name, results[(name, "schematic")], results[(name, "extracted")]) for name in names]
    pairs = [(name, schematic, full) for name, schematic, full in pairs
             if "gain_db" in schematic and "gain_db" in full]
    if pairs:
        lower = all(full.get("lop_high_v", math.inf) < schematic.get("lop_high_v", -math.inf)
                    for _, schematic, full in pairs)
        lines += [
            "",
            "With the generators driving the gates, the extracted quad's gain minus the schematic quad's is " +
            ", ".join(f"{full['gain_db'] - schematic['gain_db']:+.2f} dB at {name}" for name, schematic, full in pairs) +
            f". Under ideal trapezoids it lies between {-max(bands.values()):+.3f} and {-min(bands.values()):+.3f} dB "
            f"({GUARD_REPORT.relative_to(ROOT)})." +
            (" The LOP high level is lower on the extracted quad at every corner." if lower else ""),
        ]

    # What must hold
    def verdict(met, key=None):
        if key is not None and not settled[key]:
            return "undecided, the run did not settle"
        return "met" if met else "not met"

    lines += ["", "## What must hold", "", "| requirement | figure | need | verdict |", "|---|---|---|---|"]
    slow = results[("slow", "extracted")]
    if "lop_high_v" in slow and "lon_high_v" in slow:
        high_slow = lowest_high(slow)
        overdrive = high_slow - design.v_cm
        lines.append(f"| (1) gate high minus V_CM at slow, extracted quad | {high_slow:.3f} - {design.v_cm:g} = "
                     f"{overdrive:.3f} V (the lower of LOP and LON) | at least {GATE_OVERDRIVE_V:g} V (DC plan) | "
                     f"{verdict(overdrive >= GATE_OVERDRIVE_V, ('slow', 'extracted'))} |")
    else:
        lines.append(f"| (1) gate high minus V_CM at slow, extracted quad | no figure, the gates gave no pulse levels | "
                     f"at least {GATE_OVERDRIVE_V:g} V (DC plan) | not met |")

    fast = results[("fast", "extracted")]
    budget = 1 / design.hold_leak
    need = f"below 1/leak = 1/{design.hold_leak / 1e3:g} kΩ = {budget:.3g} S, the hold node's stated leak"
    if "lop_low_v" in fast and "lon_low_v" in fast:
        low_fast, high_fast = highest_low(fast), lowest_high(fast)
        folder_fast = WORK / "pulse_corners" / "fast_extracted"
        off = conductance_at(folder_fast, "fast", low_fast)
        on = conductance_at(folder_fast, "fast", high_fast)
        lines.append(f"| (2) gate low at fast, extracted quad | {low_fast:.4f} V (the higher of LOP and LON), where the "
                     f"switch conducts {off:.3g} S, {off / on:.2e} of its {on:.3g} S at the gate high level of "
                     f"{high_fast:.3f} V, and {off / budget:.2e} of 1/leak | {need} | {verdict(off < budget, ('fast', 'extracted'))} |")
    else:
        lines.append(f"| (2) gate low at fast, extracted quad | no figure, the gates gave no pulse levels | {need} | "
                     "not met |")

    worst_key, worst_current = largest_current(results)
    if worst_key is not None:
        complete = all("current_ma" in results[key] and settled[key] for key in keys)
        lines.append(f"| (3) both generators' current at every corner | at most {worst_current:.3f} mA ({worst_key[0]}, "
                     f"{worst_key[1]}){'' if complete else ', with some runs unsettled or giving no current'} | at most "
                     f"{CURRENT_BUDGET_MA:g} mA | {verdict(complete and worst_current <= CURRENT_BUDGET_MA)} |")
    else:
        lines.append(f"| (3) both generators' current at every corner | no figure | at most {CURRENT_BUDGET_MA:g} mA | "
                     "not met |")

    for corner_name in names:
        gain = results[(corner_name, "schematic")].get("gain_db")
        figure = "no figure" if gain is None else f"{gain:.2f} - {largest:.3f} = {gain - largest:.2f} dB"
        met = gain is not None and gain - largest >= minimum
        lines.append(f"| (4) gain at {corner_name}, schematic quad less the largest guard band | {figure} | "
                     f"at least {minimum:g} dB | {verdict(met, (corner_name, 'schematic'))} |")
    for corner_name in names:
        gain = results[(corner_name, "extracted")].get("gain_db")
        figure = "no figure" if gain is None else f"{gain:.2f} dB"
        lines.append(f"| (4) gain at {corner_name}, extracted quad | {figure} | at least {minimum:g} dB | "
                     f"{verdict(gain is not None and gain >= minimum, (corner_name, 'extracted'))} |")
    lines += [
        "",
        f"The largest guard band, {largest:.3f} dB, is read from the guard-band table of "
        f"{GUARD_REPORT.relative_to(ROOT)}. A figure of a run that did not settle decides nothing.",
    ]
    studies._write("pulse_corners.md", lines)


# Crossings of the locked corners

def crossing_verdicts(results, settled, largest, minimum):
    """The gain rows of every run against the row's minimum, the schematic's less the largest guard band.

    Returns (corner, quad, figure text, verdict) for each run, where a run whose gate does not
    pulse or that did not settle cannot meet the row.
    """
    rows = []
    for (corner_name, view), values in results.items():
        gain = values.get("gain_db")
        stopped = values.get("lop_duty", 0.0) == 0.0 or values.get("lon_duty", 0.0) == 0.0
        if gain is None:
            rows.append((corner_name, view, "no figure", "not met"))
            continue
        judged = gain - largest if view == "schematic" else gain
        figure = f"{gain:.2f} - {largest:.3f} = {judged:.2f} dB" if view == "schematic" else f"{gain:.2f} dB"
        if stopped:
            verdict = "not met, a gate does not pulse"
        elif not settled[(corner_name, view)]:
            verdict = "undecided, the run did not settle"
        else:
            verdict = "met" if judged >= minimum else f"not met, by {minimum - judged:.2f} dB"
        rows.append((corner_name, view, figure, verdict))
    return rows


def crossings(sizing):
    """The pulse bench at the crossings of the locked corners, beside the locked corners themselves."""
    design = Design(sizing)
    if not GUARD_REPORT.is_file():
        raise StudyError(f"{GUARD_REPORT}: no such file (run `gismixsizer quad-guard`)")
    largest = largest_guard_band(guard_bands(GUARD_REPORT.read_text()))
    minimum = modelstudy.row_minimum()
    extracted = studies.extract_quad("pulse-crossings")
    crossed = spice.crossings()
    names = [entry["name"] for entry in spice.corners()] + [entry["name"] for entry in crossed]

    keys, results, settled, remarks = run_views(design, names, extracted, "pulse_crossings")

    lines = studies._header("Pulse bench at the crossings of the corners", "gismixsizer pulse-crossings", design)
    lines += [
        "The locked corners pair each MOS section with one temperature and supply, but the specification's ranges "
        "also allow the crossings where the switch's conduction window moves most (finding T3 of the design "
        "review). The pulse bench ran at the sizing's VCTRL at these two crossings and at the three locked corners, "
        "on the schematic quad and on the netlist of `signoff extract`:",
        "",
        "| corner | sections | temperature (°C) | VDD (V) |",
        "|---|---|---|---|",
    ]
    for entry in spice.corners() + crossed:
        lines.append(f"| {entry['name']} | mos_{entry['process']}, res {entry['res']}, cap {entry['cap']}, "
                     f"hbt {entry['hbt']} | {entry['temp']:g} | {entry['vdd']:g} |")
    lines += [
        "",
        "The conduction figures are read through the switch's conductance at the same condition and quad netlist.",
        "",
        "| corner | quad | LOP d | LON d | LOP high (V) | LON high (V) | LOP low (V) | LOP conduction d | "
        "LON conduction d | conduction rise (ps) | both generators (mA) | gain (dB re E) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner_name, view in keys:
        values = results[(corner_name, view)]
        lines.append(
            f"| {corner_name} | {view}{'' if settled[(corner_name, view)] else ' (not settled)'} | "
            f"{_value(values, 'lop_duty', 3)} | {_value(values, 'lon_duty', 3)} | {_value(values, 'lop_high_v', 3)} | "
            f"{_value(values, 'lon_high_v', 3)} | {_value(values, 'lop_low_v', 3)} | "
            f"{_value(values, 'lop_conduction_duty', 3)} | {_value(values, 'lon_conduction_duty', 3)} | "
            f"{_value(values, 'lop_conduction_rise_ps', 1)} | {_value(values, 'current_ma', 3)} | "
            f"{_value(values, 'gain_db', 2)} |")
    if remarks:
        lines += ["", "Notes of the runs:", ""] + [f"- {remark}" for remark in remarks]

    lines += ["", "## Against the gain row", "", "| corner | quad | gain judged | need | verdict |",
              "|---|---|---|---|---|"]
    verdicts = crossing_verdicts(results, settled, largest, minimum)
    lines += [f"| {name} | {view} | {figure} | at least {minimum:g} dB | {verdict} |"
              for name, view, figure, verdict in verdicts]
    misses = [(name, view, figure) for name, view, figure, verdict in verdicts
              if name in {entry["name"] for entry in crossed} and not verdict.startswith("met")]
    lines += ["", f"The schematic's gain is judged less the largest guard band, {largest:.3f} dB, from "
              f"{GUARD_REPORT.relative_to(ROOT)}, and the extracted quad's as it is."]
    if misses:
        lines.append("At the crossings the row is missed at " + ", ".join(f"{name} on the {view} quad ({figure})"
                                                                          for name, view, figure in misses) + ".")
    else:
        lines.append("At both crossings the row is met on both quad netlists.")
    studies._write("pulse_crossings.md", lines)
