"""Figures of the IF buffer bench"""

import math
import sys

from . import measure
from .quadpost import LEVEL_RESOLUTION_V, LEVEL_TOLERANCE_V, TONE_RESOLUTION_DB, run_post

WINDOWS = 3
SIGNALS = ["v(inp)", "v(inn)", "v(loadp)", "v(loadn)", "v(outp)", "v(outn)", "v(vcm)", "i(vsup)", "i(vinp)",
           "i(vinn)"]
CURRENT_TOLERANCE_DB = 0.01
CURRENT_RESOLUTION_DB = 0.005


def judge(output_tone, current, levels, drive):
    """Settling of the output tone, the supply current and the DC levels over successive windows."""
    judged = {
        "output tone": measure.settled(output_tone, floor=1e-6 * drive, resolution=TONE_RESOLUTION_DB),
        "supply current": measure.settled(current, tolerance_db=CURRENT_TOLERANCE_DB, floor=1e-9,
                                          resolution=CURRENT_RESOLUTION_DB),
    }
    for name, series in levels.items():
        judged[f"{name} level"] = measure.settled(series, absolute=LEVEL_TOLERANCE_V, resolution=LEVEL_RESOLUTION_V)
    return judged


def if_frequency(parameters):
    """Return fIF from a bench's parameters, or fail."""
    if "f_if" not in parameters:
        raise measure.MeasureError("parameter f_if is missing")
    f_if = parameters["f_if"]
    if not (f_if > 0 and math.isfinite(f_if)):
        raise measure.MeasureError(f"f_if must be finite and positive, not {f_if}")
    return f_if


def figures(raw_path, parameters):
    """Measure the IF buffer bench from its raw file; return figures and the settling verdict.

    The input admittance is that of the differential mode on each hold node, the current
    into INP less the current into INN over V(INP) less V(INN). Its capacitance is the hold
    capacitance of expression (1) and its conductance the buffer's part of the hold node's leak.
    """
    f_if = if_frequency(parameters)
    waves = measure.read_raw(raw_path, SIGNALS)
    time = waves["time"]
    window = 1.0 / f_if
    end = time[-1]
    starts = [end - (WINDOWS - index) * window for index in range(WINDOWS)]
    if starts[0] < 0:
        raise measure.MeasureError(f"{raw_path}: record of {end:.3g} s is shorter than {WINDOWS} windows")

    # The sources' currents flow into their positive nodes, so the current into each hold node is the opposite
    input_diff = waves["v(inp)"] - waves["v(inn)"]
    output_diff = waves["v(loadp)"] - waves["v(loadn)"]
    current_diff = waves["i(vinn)"] - waves["i(vinp)"]
    supply = -waves["i(vsup)"]

    def mean(values, start):
        return measure.tone(time, values, 0.0, start, window).real

    drive = abs(measure.tone(time, input_diff, f_if, starts[-1], window))
    if drive == 0:
        raise measure.MeasureError(f"{raw_path}: no drive at {f_if:.6g} Hz on the hold nodes")
    output_tone = [abs(measure.tone(time, output_diff, f_if, start, window)) for start in starts]
    current = [mean(supply, start) for start in starts]
    level_names = {"OUTP": "v(outp)", "OUTN": "v(outn)", "VCM": "v(vcm)", "INP": "v(inp)", "INN": "v(inn)"}
    levels = {name: [mean(waves[vector], start) for start in starts] for name, vector in level_names.items()}
    judged = judge(output_tone, current, levels, drive)

    last = starts[-1]
    v_in = measure.tone(time, input_diff, f_if, last, window)
    v_out = measure.tone(time, output_diff, f_if, last, window)
    i_in = measure.tone(time, current_diff, f_if, last, window)
    admittance = i_in / v_in
    omega = 2 * math.pi * f_if
    values = {
        "gain_db": measure.db(abs(v_out) / abs(v_in)),
        "input_cap_ff": admittance.imag / omega * 1e15,
        "leak_kohm": (1.0 / admittance.real / 1e3) if admittance.real != 0 else math.inf,
        "current_ma": current[-1] * 1e3,
        "vcm_v": levels["VCM"][-1],
        "hold_level_v": 0.5 * (levels["INP"][-1] + levels["INN"][-1]),
        "outp_level_v": levels["OUTP"][-1],
        "outn_level_v": levels["OUTN"][-1],
        "settle_db": max(abs(result.last_change) for result in judged.values() if result.unit == "dB"),
    }
    return values, judged


def main():
    return run_post("ifbuffer", "ifbuffer.raw", figures)


if __name__ == "__main__":
    sys.exit(main())
