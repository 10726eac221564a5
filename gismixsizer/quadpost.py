"""Figures of the quad bench"""

import os
import re
import sys
from pathlib import Path

from . import measure, npnmodels
from .design import ROOT

WINDOWS = 3
SIGNALS = ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"]

# Scatter between windows at the chosen step, from the warm-up run
TONE_RESOLUTION_DB = 0.05
LEVEL_TOLERANCE_V = 1e-3
LEVEL_RESOLUTION_V = 0.5e-3


def judge(if_tone, kick, level_p, level_n, emf):
    """Settling of the large quantities over successive windows."""
    floor = 1e-6 * emf
    return {
        "IF tone": measure.settled(if_tone, floor=floor, resolution=TONE_RESOLUTION_DB),
        "2fLO at IFP": measure.settled(kick, floor=floor, resolution=TONE_RESOLUTION_DB),
        "IFP level": measure.settled(level_p, absolute=LEVEL_TOLERANCE_V, resolution=LEVEL_RESOLUTION_V),
        "IFN level": measure.settled(level_n, absolute=LEVEL_TOLERANCE_V, resolution=LEVEL_RESOLUTION_V),
    }


def read_parameters(path):
    """Return the numeric .param values of a rendered parameter file."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    values, exported = {}, []
    for line in path.read_text().splitlines():
        match = re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        export = re.match(r"^\.csparam\s+(\w+)\s*=\s*\{(\w+)\}\s*$", line, re.IGNORECASE)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise measure.MeasureError(f"{path}: unreadable value in '{line}'") from None
        elif export and export.group(1).lower() == export.group(2).lower():
            exported.append(export.group(1).lower())
        elif line.strip() and not line.startswith("*"):
            raise measure.MeasureError(f"{path}: unparsed line '{line}'")

    # A .csparam only hands a .param of the same name to the control language
    for name in exported:
        if name not in values:
            raise measure.MeasureError(f"{path}: .csparam {name} has no .param")
    return values


def tones(parameters):
    """Return fRF, fLO, fIF and the RF EMF from a bench's parameters, or fail naming the missing one."""
    for name in ("f_rf", "f_lo", "f_if", "e_rf"):
        if name not in parameters:
            raise measure.MeasureError(f"parameter {name} is missing")
    return tuple(parameters[name] for name in ("f_rf", "f_lo", "f_if", "e_rf"))


def figures(raw_path, parameters):
    """Measure the quad bench from its raw file; return figures and the settling verdict."""
    f_rf, f_lo, f_if, emf = tones(parameters)
    waves = measure.read_raw(raw_path, SIGNALS)
    time = waves["time"]
    if_diff = waves["v(ifp)"] - waves["v(ifn)"]
    rf_diff = waves["v(rfp)"] - waves["v(rfn)"]

    window = 1.0 / measure.grid(f_rf, f_lo, f_if)
    end = time[-1]
    starts = [end - (WINDOWS - index) * window for index in range(WINDOWS)]
    if starts[0] < 0:
        raise measure.MeasureError(f"{raw_path}: record of {end:.3g} s is shorter than {WINDOWS} windows")

    if_tone = [abs(measure.tone(time, if_diff, f_if, start, window)) for start in starts]
    lo_single = [abs(measure.tone(time, waves["v(ifp)"], f_lo, start, window)) for start in starts]
    kick = [abs(measure.tone(time, waves["v(ifp)"], 2 * f_lo, start, window)) for start in starts]
    level_p = [measure.tone(time, waves["v(ifp)"], 0.0, start, window).real for start in starts]
    level_n = [measure.tone(time, waves["v(ifn)"], 0.0, start, window).real for start in starts]
    judged = judge(if_tone, kick, level_p, level_n, emf)

    last = starts[-1]
    v_if = abs(measure.tone(time, if_diff, f_if, last, window))
    v_rf = abs(measure.tone(time, rf_diff, f_rf, last, window))
    lo_diff = abs(measure.tone(time, if_diff, f_lo, last, window))
    lo_n = abs(measure.tone(time, waves["v(ifn)"], f_lo, last, window))
    values = {
        "ratio_db": measure.db(v_if / v_rf if v_rf > 0 else 0.0),
        "gain_db": measure.db(2.0 * v_if / emf),
        "loading_db": measure.db(2.0 * v_rf / emf),
        "lo_ifp_dbv": measure.db(lo_single[-1]),
        "lo_ifn_dbv": measure.db(lo_n),
        "lo_diff_dbv": measure.db(lo_diff),
        "if_level_v": 0.5 * (level_p[-1] + level_n[-1]),
        "settle_db": max(abs(result.last_change) for name, result in judged.items() if result.unit == "dB"),
    }
    return values, judged


def run_post(bench, raw_name, measure_figures):
    """Print a bench's figures from the raw file in SIGNOFF_DIR; return 1 when none stands."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        npnmodels.check_run(folder)
        parameters = read_parameters(ROOT / "build" / "params" / "vband.spice")
        values, judged = measure_figures(folder / raw_name, parameters)
    except (measure.MeasureError, npnmodels.NpnError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    unsettled = [f"{name}: {result.reason}" for name, result in judged.items() if not result.ok]
    if unsettled:
        print(f"{bench}: not settled, so no figure stands: " + "; ".join(unsettled), file=sys.stderr)
        return 1
    return 0


def main():
    return run_post("quad", "quad.raw", figures)


if __name__ == "__main__":
    sys.exit(main())
