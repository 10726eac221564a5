"""Recorded studies of the block's conversion and supply benches"""

from pathlib import Path

from . import conversion, conversionpost, ifbuffer, measure, model, netlist, pulse, spice, studies
from .design import ROOT, Design
from .pulsestudies import (GUARD_REPORT, _t_stop_text, guard_bands, largest_guard_band,
                           recommended_stop)

WORK = studies.WORK
WORKERS = studies.WORKERS
WARMUP_NS = 30.0
FAULT = ROOT / "tests" / "faults" / "bias_resistor_short.patch"
GAIN_ROW_DB = -12.0
CURRENT_ROW_MA = 20.0


def _value(values, name, digits):
    return f"{values[name]:.{digits}f}" if name in values else "none"


# Warm-up

def warmup(sizing):
    """30 ns of the conversion bench from its warm start, at tt and fast on the schematic quad and at slow extracted."""
    design = Design(sizing)
    extracted = studies.extract_quad("conversion-warmup")
    cases = [("tt", "schematic", None), ("slow", "extracted", extracted), ("fast", "schematic", None)]
    jobs = [("conversion", design, corner_name, WORK / "conversion_warmup" / f"{corner_name}_{view}",
             {"quad": quad, "t_stop": WARMUP_NS * 1e-9}) for corner_name, view, quad in cases]
    list(conversion.run_many(jobs, WORKERS))

    lines = studies._header("Warm-up of the conversion bench", "gismixsizer conversion-warmup", design)
    lines += [
        f"The conversion bench ran its pre-run and then {WARMUP_NS:g} ns of fine transient from the warm state, at tt "
        "and fast on the schematic quad and at slow on the netlist of `signoff extract`. Each row judges three "
        "successive 1 ns "
        "windows of the fine transient from the row's start by the post "
        "script's own rules, and gives the figures of the last of the three. The rules cover both generators' "
        "bias and base levels and pulse levels, the supply current, the levels of VCM, the hold nodes and RF, and "
        "the IF tone on the hold nodes and on the loads.",
        "",
    ]
    stops = []
    for (corner_name, view, _), (_, _, _, folder, _) in zip(cases, jobs):
        parameters = {"f_rf": design.f_rf, "f_lo": design.f_lo, "f_if": design.f_if, "e_rf": design.rf_emf}
        record = conversionpost.load(folder / "conversion.raw", parameters)
        count = int(round(record.time[-1] / record.window))
        rows, first = [], None
        for start in range(1, count - conversionpost.WINDOWS + 1):
            measured = conversionpost.figures(conversion.windows(record, start), design.rf_source_ohm)
            failing = [name for name, result in measured.judged.items() if not result.ok]
            if first is None and not failing:
                first = start
            rows.append((start, measured.values, failing))
        stop = recommended_stop(first, record.window, record.f_lo) if first is not None else None
        stops.append(stop)
        lines += [f"## {corner_name}, {view} quad", "",
                  "| windows from (ns) | gain (dB re E) | buffer gain (dB) | current (mA) | hold level (V) | "
                  "LOP high (V) | failing |", "|---|---|---|---|---|---|---|"]
        for start, values, failing in rows:
            lines.append(f"| {start * record.window * 1e9:g} | {_value(values, 'gain_db', 3)} | "
                         f"{_value(values, 'buffer_gain_db', 3)} | {_value(values, 'current_ma', 3)} | "
                         f"{_value(values, 'hold_level_v', 4)} | {_value(values, 'lop_high_v', 4)} | "
                         f"{', '.join(failing) if failing else 'none'} |")
        settled_text = (f"Three successive windows first pass from {first * record.window * 1e9:g} ns, so the fine "
                        f"transient needs a t_stop of at least {_t_stop_text(stop)}." if first is not None else
                        "No three successive windows pass, so the bench does not settle in this run.")
        lines += ["", settled_text, ""]
        print(f"conversion-warmup: {corner_name}, {view}: first passing window {first}")

    t_stop = pulse.bench_parameter("t_stop", conversion.BENCHES / "conversion.sp")
    need = max(stop for stop in stops if stop is not None) if all(stop is not None for stop in stops) else None
    lines += [
        "## Record length",
        "",
        "The fine transient must hold the warm-up from the warm state, the three windows that the post script "
        "judges and one LO period, rounded up to 0.1 ns. The pre-run carries the npn13G2 thermal nodes, so no "
        f"thermal time constant is added. The bench runs {_t_stop_text(t_stop)}, against the "
        f"{_t_stop_text(need) if need else 'unknown need'} that these runs ask. The supply bench, which runs the "
        f"same block beside a copy of its parts, runs "
        f"{_t_stop_text(pulse.bench_parameter('t_stop', conversion.BENCHES / 'supply.sp'))}.",
    ]
    lines += _start_checks(design, jobs[0][3])
    studies._write("conversion_warmup.md", lines)


PRE_RUN = "tran 1p 15n 0 1p"
SHORT_PRE_RUN = "tran 1p 1n 0 1p"
WARM_INCLUDE = "echo .include warm.ic >> warm.sp"


def cold_thermal(warm_ic):
    """The .ic lines of a warm state with every npn13G2 thermal node set back to 0 K of self-heating."""
    lines = []
    for line in Path(warm_ic).read_text().splitlines():
        if line.startswith(".ic v(") and line.split(")")[0].endswith(".t"):
            line = line.split("=")[0] + "= 0"
        lines.append(line)
    if not any(line.endswith(".t) = 0") for line in lines):
        raise measure.MeasureError(f"{warm_ic}: no npn13G2 thermal node")
    return "\n".join(lines) + "\n"


def _start_checks(design, warm_folder):
    """The bench's own record at tt from its warm start, from a 1 ns pre-run and with cold thermal nodes."""
    folder = WORK / "conversion_warmup" / "starts"
    cold = folder / "thermal_cold"
    cold.mkdir(parents=True, exist_ok=True)
    (cold / "thermal_cold.ic").write_text(cold_thermal(Path(warm_folder) / "warm.ic"))
    cases = [
        ("warm start", folder / "bench", ()),
        ("pre-run of 1 ns in place of 15 ns", folder / "short_pre_run", ((PRE_RUN, SHORT_PRE_RUN),)),
        ("warm start with every thermal node at 0 K", cold,
         ((WARM_INCLUDE, WARM_INCLUDE.replace("warm.ic", "thermal_cold.ic")),)),
    ]
    jobs = [("conversion", design, "tt", path, {"replace": replace}) for _, path, replace in cases]
    results = list(conversion.run_many(jobs, WORKERS))

    t_stop = pulse.bench_parameter("t_stop", conversion.BENCHES / "conversion.sp")
    lines = [
        "## Starts",
        "",
        f"The bench ran its own record of {_t_stop_text(t_stop)} at tt on the schematic quad from three starts: its "
        "own warm start, a deliberately wrong start whose pre-run lasts 1 ns in place of 15 ns so that the fine "
        "transient starts nearly cold, and its own warm start with every npn13G2 thermal node set back to 0 K of "
        "self-heating. A figure stands only where every quantity of the post script's judge passes.",
        "",
        "| start | gain (dB re E) | buffer gain (dB) | current (mA) | failing | figure |",
        "|---|---|---|---|---|---|",
    ]
    for (name, _, _), result in zip(cases, results):
        failing = [quantity for quantity, judged in result.judged.items() if not judged.ok]
        lines.append(f"| {name} | {_value(result.values, 'gain_db', 3)} | {_value(result.values, 'buffer_gain_db', 3)} | "
                     f"{_value(result.values, 'current_ma', 3)} | {', '.join(failing) if failing else 'none'} | "
                     f"{'voided' if failing else 'stands'} |")
        print(f"conversion-warmup: {name}: {'voided' if failing else 'stands'}")
    return lines + [""]


# Every corner

def fault_generator(design):
    """The pulse generator rendered from a copy of its template with the planted bias short."""
    return netlist.render_patched(FAULT, "vband_pulse_generator.spice.j2", netlist.pulse_context(design))


def corners(sizing):
    """Both benches at every corner on the schematic and extracted quad, the fault, and the current's hand sum."""
    design = Design(sizing)
    bands = guard_bands(GUARD_REPORT.read_text())
    largest = largest_guard_band(bands)
    extracted = studies.extract_quad("conversion-corners")
    generator = fault_generator(design)
    names = [entry["name"] for entry in spice.corners()]
    views = [("schematic", None), ("extracted", extracted)]

    jobs, keys = [], []
    for corner_name in names:
        for view, quad in views:
            for bench in ("conversion", "supply"):
                jobs.append((bench, design, corner_name, WORK / "conversion_corners" / f"{corner_name}_{view}_{bench}",
                             {"quad": quad}))
                keys.append((bench, corner_name, view))
        jobs.append(("conversion", design, corner_name, WORK / "conversion_corners" / f"{corner_name}_fault",
                     {"quad": extracted, "generator": generator}))
        keys.append(("fault", corner_name, "extracted"))
    jobs.append(("pulse", design, "tt", WORK / "conversion_corners" / "tt_pulse", {"cells": extracted}))
    keys.append(("pulse", "tt", "extracted"))

    results = {}
    block_jobs = [job for job in jobs if job[0] != "pulse"]
    for key, result in zip(keys, conversion.run_many(block_jobs, WORKERS, keep_going=True)):
        results[key] = result
        print(f"conversion-corners: {key}: {'failed' if isinstance(result, pulse.Failure) else 'done'}")
    pulse_job = [(design, "tt", jobs[-1][3], jobs[-1][4])]
    results[keys[-1]] = next(pulse.run_many(pulse_job, 1, keep_going=True))
    buffer_values, _ = ifbuffer.run(design, "tt", WORK / "conversion_corners" / "tt_ifbuffer")

    lines = studies._header("Conversion and supply benches at every corner", "gismixsizer conversion-corners",
                            design)
    lines += _conversion_table(names, views, results)
    lines += _supply_table(names, views, results)
    lines += _fault_table(names, results)
    lines += _hand_sum(results, buffer_values)
    lines += _what_must_hold(names, results, largest)
    studies._write("conversion_corners.md", lines)


def _figures(result):
    """Values, whether they settled, and remarks, of a conversion, supply or pulse result."""
    if isinstance(result, pulse.Failure):
        return {}, False, [result.reason]
    if isinstance(result, tuple):
        values, judged = result
        unsettled = [name for name, judged_one in judged.items() if not judged_one.ok]
        return values, not unsettled, (["not settled in " + ", ".join(unsettled)] if unsettled else [])
    unsettled = [name for name, judged_one in result.judged.items() if not judged_one.ok]
    remarks = (["not settled in " + ", ".join(unsettled)] if unsettled else []) + result.faults + result.notes
    return result.values, not unsettled, remarks


def _mark(settled):
    return "" if settled else " (not settled)"


def _conversion_table(names, views, results):
    lines = [
        "The conversion bench fed the block with 20 mV of RF EMF at 58 GHz and each generator with `plo_dbm` through "
        "the ideal coupler, at the sizing's VCTRL, on the schematic quad and on the netlist of `signoff extract`. The "
        "gain is "
        "mixer-only (hold nodes, re the EMF), the total gain the transducer gain to the two 50 Ω loads, and the "
        "buffer gain the loads' IF over the hold nodes' IF in the same run. The pulse figures are LOP's unless "
        "named, and the conduction figures come from a DC sweep of the same quad at the same corner.",
        "",
        "| corner | quad | gain (dB) | total gain (dB) | buffer gain (dB) | ratio (dB) | LOP d | LON d | rise (ps) | "
        "high (V) | conduction d | conduction rise (ps) | hold level (V) | current (mA) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    remarks = []
    for corner_name in names:
        for view, _ in views:
            values, settled, notes = _figures(results[("conversion", corner_name, view)])
            remarks += [f"{corner_name}, {view}: {note}" for note in notes]
            lines.append(
                f"| {corner_name} | {view}{_mark(settled)} | {_value(values, 'gain_db', 2)} | "
                f"{_value(values, 'total_gain_db', 2)} | {_value(values, 'buffer_gain_db', 2)} | "
                f"{_value(values, 'ratio_db', 2)} | {_value(values, 'lop_duty', 3)} | {_value(values, 'lon_duty', 3)} | "
                f"{_value(values, 'lop_rise_ps', 1)} | {_value(values, 'lop_high_v', 3)} | "
                f"{_value(values, 'lop_conduction_duty', 3)} | {_value(values, 'lop_conduction_rise_ps', 1)} | "
                f"{_value(values, 'hold_level_v', 4)} | {_value(values, 'current_ma', 3)} |")
    lines += [""] + [f"- {remark}" for remark in remarks] + ([""] if remarks else [])
    return lines


SUPPLY_COLUMNS = [("current_ma", 3), ("generator_p_ma", 3), ("generator_n_ma", 3), ("buffer_ma", 3), ("parts_ma", 3),
                  ("parts_difference_ma", 4)]
VCTRL_COLUMNS = [("vctrl_ma", 1), ("vctrl_p_ma", 1), ("vctrl_n_ma", 1), ("vctrl_parts_ma", 1), ("vctrl_difference_ma", 3)]


def _supply_rows(names, views, results, columns, scale):
    """One row of the supply bench's figures, times scale, for each corner and quad."""
    rows = []
    for corner_name in names:
        for view, _ in views:
            values, settled, _ = _figures(results[("supply", corner_name, view)])
            scaled = {name: values[name] * scale for name, _ in columns if name in values}
            rows.append(f"| {corner_name} | {view}{_mark(settled)} | " +
                        " | ".join(_value(scaled, name, digits) for name, digits in columns) + " |")
    return rows


def _supply_table(names, views, results):
    lines = [
        "## Supply bench",
        "",
        "The supply bench ran the block with the LO applied and no RF, and beside it a copy of the block built "
        "from the same cells, with each pulse generator and the IF buffer on its own supply source and each pulse "
        "generator on its own `VCTRL` source.",
        "",
        "| corner | quad | block (mA) | LOP generator (mA) | LON generator (mA) | IF buffer (mA) | parts (mA) | "
        "block - parts (mA) |",
        "|---|---|---|---|---|---|---|---|",
        *_supply_rows(names, views, results, SUPPLY_COLUMNS, 1.0),
        "",
        "The same runs give the current that the block's `VCTRL` pin draws with the LO applied, and that of each "
        "generator of the copy from its own `VCTRL` source, in µA.",
        "",
        "| corner | quad | block VCTRL (µA) | LOP generator (µA) | LON generator (µA) | generators (µA) | "
        "block - generators (µA) |",
        "|---|---|---|---|---|---|---|",
        *_supply_rows(names, views, results, VCTRL_COLUMNS, 1e3),
    ]
    return lines + [""]


def _fault_table(names, results):
    lines = [
        "## The bias-short fault",
        "",
        f"The patch `{FAULT.relative_to(ROOT)}` shorts the resistor that feeds each generator's pmos replica, so the "
        "pull-up's gate bias falls to VSS. The conversion bench ran it on the extracted quad at every corner.",
        "",
        "| corner | LOP d | LON d | conduction d | high (V) | low (V) | gain (dB) | current (mA) | against -12 dB |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner_name in names:
        values, settled, _ = _figures(results[("fault", corner_name, "extracted")])
        verdict = ("no figure" if "gain_db" not in values else
                   "fails" if values["gain_db"] < GAIN_ROW_DB else "holds, so the fault passes here")
        lines.append(
            f"| {corner_name}{_mark(settled)} | {_value(values, 'lop_duty', 3)} | {_value(values, 'lon_duty', 3)} | "
            f"{_value(values, 'lop_conduction_duty', 3)} | {_value(values, 'lop_high_v', 3)} | "
            f"{_value(values, 'lop_low_v', 3)} | {_value(values, 'gain_db', 2)} | {_value(values, 'current_ma', 2)} | "
            f"{verdict} |")
    return lines + [""]


def _hand_sum(results, buffer_values):
    pulse_values, pulse_settled, _ = _figures(results[("pulse", "tt", "extracted")])
    supply_values, supply_settled, _ = _figures(results[("supply", "tt", "extracted")])
    lines = ["## Hand sum of the current at tt", ""]
    if "current_ma" not in pulse_values or "current_ma" not in supply_values:
        return lines + ["No sum, because the pulse or supply bench gave no current at tt.", ""]
    generators, buffer = pulse_values["current_ma"], buffer_values["current_ma"]
    total = generators + buffer
    block = supply_values["current_ma"]
    return lines + [
        "Each cell's current comes from its own bench at tt: both pulse generators from the pulse bench on the "
        "extracted quad, whose hold nodes carry ideal capacitors, and the IF buffer from the ifbuffer bench.",
        "",
        "| part | current (mA) | bench |",
        "|---|---|---|",
        f"| both pulse generators | {generators:.3f}{_mark(pulse_settled)} | pulse |",
        f"| IF buffer | {buffer:.3f} | ifbuffer |",
        f"| sum | {total:.3f} | |",
        f"| block | {block:.3f}{_mark(supply_settled)} | supply |",
        "",
        f"The block draws {block - total:+.3f} mA ({(block - total) / total * 100:+.1f} %) against the sum of its "
        "cells.",
        "",
    ]


def _verdict(gain):
    return "met" if gain >= GAIN_ROW_DB else f"not met, by {GAIN_ROW_DB - gain:.2f} dB"


def _what_must_hold(names, results, largest):
    lines = ["## What must hold", "", "| requirement | figure | need | verdict |", "|---|---|---|---|"]
    for corner_name in names:
        values, _, _ = _figures(results[("conversion", corner_name, "extracted")])
        if "gain_db" in values:
            lines.append(f"| mixer-only gain at {corner_name}, extracted quad | {values['gain_db']:.2f} dB | at least "
                         f"{GAIN_ROW_DB:g} dB | {_verdict(values['gain_db'])} |")
        schematic, _, _ = _figures(results[("conversion", corner_name, "schematic")])
        if "gain_db" in schematic:
            guarded = schematic["gain_db"] - largest
            lines.append(f"| mixer-only gain at {corner_name}, schematic quad less the largest guard band | "
                         f"{schematic['gain_db']:.2f} - {largest:.3f} = {guarded:.2f} dB | at least {GAIN_ROW_DB:g} dB "
                         f"| {_verdict(guarded)} |")
    currents = []
    for corner_name in names:
        for view in ("schematic", "extracted"):
            values, _, _ = _figures(results[("supply", corner_name, view)])
            if "current_ma" in values:
                currents.append((values["current_ma"], corner_name, view))
    if currents:
        worst = max(currents)
        lines.append(f"| block current at every corner | at most {worst[0]:.3f} mA ({worst[1]}, {worst[2]}) | at most "
                     f"{CURRENT_ROW_MA:g} mA | {'met' if worst[0] <= CURRENT_ROW_MA else 'not met'} |")
    lines += ["", f"The guard band is the largest of the quad's schematic-to-extracted differences under ideal "
              f"trapezoids ({GUARD_REPORT.relative_to(ROOT)}), which review row C5 shows does not carry over to real "
              "gate pulses."]
    lines += _trade(names, results, largest)
    return lines


def _width_loss(values, design_ratio):
    """Loss in dB of the width term of expression (1) at a run's LOP conduction duty."""
    return -measure.db(abs(float(model.duty_term(values["lop_conduction_duty"], design_ratio, 1.0))))


def _trade(names, results, largest):
    """Sentences on each corner that misses with the guard band taken off, and what the optimiser must trade."""
    design = Design(ROOT / "sizing" / "vband.toml")
    ratio = design.f_rf / design.f_lo
    lines = []
    for corner_name in names:
        schematic, _, _ = _figures(results[("conversion", corner_name, "schematic")])
        extracted, _, _ = _figures(results[("conversion", corner_name, "extracted")])
        needed = ("gain_db", "lop_high_v", "lop_conduction_duty")
        if not all(name in schematic and name in extracted for name in needed):
            continue
        if schematic["gain_db"] - largest >= GAIN_ROW_DB:
            continue
        lines += ["", f"At {corner_name} the schematic quad's gates peak at {schematic['lop_high_v']:.3f} V, so its "
                  f"switches conduct over d = {schematic['lop_conduction_duty']:.3f}, where the width term "
                  f"sinc(π·d·fRF/fLO) of expression (1) costs {_width_loss(schematic, ratio):.2f} dB. The null of that "
                  f"term lies at d = fLO/fRF = {1 / ratio:.3f}. On the extracted quad the gate wiring lowers the peak to "
                  f"{extracted['lop_high_v']:.3f} V, d to {extracted['lop_conduction_duty']:.3f} and the cost to "
                  f"{_width_loss(extracted, ratio):.2f} dB. The optimiser must narrow the conduction window at "
                  f"{corner_name} without lowering the gate's peak at slow, where it already stands below the DC "
                  "plan's overdrive (review row C6): a pull-up whose peak follows the corner less, a lighter gate load, "
                  "or a V_CM that rises with the corner. VCTRL is a weak lever here: from 0.8 to 1.5 V it moves the "
                  "peak at tt by only 49 mV (runs/pulse_vctrl_sweep.md), because the pull-up and not the npn sets it."]
    return lines
