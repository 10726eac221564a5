"""Figures of the supply bench"""

import sys

from . import measure, pulsepost, quadpost
from .quadpost import run_post

WINDOWS = 3
SOURCES = {"current_ma": "i(vsup)", "generator_p_ma": "i(vsupp)", "generator_n_ma": "i(vsupn)",
           "buffer_ma": "i(vsupb)", "vctrl_ma": "i(vctrl)", "vctrl_p_ma": "i(vctrlp)", "vctrl_n_ma": "i(vctrln)"}
SOURCE_NAMES = {"current_ma": "block", "generator_p_ma": "LOP generator", "generator_n_ma": "LON generator",
                "buffer_ma": "IF buffer", "vctrl_ma": "block VCTRL", "vctrl_p_ma": "LOP generator VCTRL",
                "vctrl_n_ma": "LON generator VCTRL"}
GATES = ("v(xdut.gatep)", "v(xdut.gaten)")
SIGNALS = [*SOURCES.values(), *GATES]


def figures(raw_path, parameters):
    """Mean supply and VCTRL currents over the last window; return figures and the settling verdict.

    current_ma is the block's, drawn through its VDD port, and vctrl_ma the current that its
    VCTRL pin draws. The parts' currents come from the copy of the block beside it, and their
    sums less the block's currents show a supply or VCTRL connection that the top cell lacks
    or adds.
    """
    f_rf, f_lo, f_if, _ = quadpost.tones(parameters)
    waves = measure.read_raw(raw_path, SIGNALS)
    time = waves["time"]
    window = 1.0 / measure.grid(f_rf, f_lo, f_if)
    end = time[-1]
    starts = [end - (WINDOWS - index) * window for index in range(WINDOWS)]
    if starts[0] < 0:
        raise measure.MeasureError(f"{raw_path}: record of {end:.3g} s is shorter than {WINDOWS} windows")

    # The sources' currents flow into their positive nodes, so the current that each supplies is the opposite
    values, judged = {}, {}
    for name, vector in SOURCES.items():
        series = [-measure.tone(time, waves[vector], 0.0, start, window).real for start in starts]
        values[name] = series[-1] * 1e3
        judged[f"{SOURCE_NAMES[name]} current"] = measure.settled(
            series, tolerance_db=pulsepost.CURRENT_TOLERANCE_DB, resolution=pulsepost.CURRENT_RESOLUTION_DB)
    values["parts_ma"] = values["generator_p_ma"] + values["generator_n_ma"] + values["buffer_ma"]
    values["parts_difference_ma"] = values["current_ma"] - values["parts_ma"]
    values["vctrl_parts_ma"] = values["vctrl_p_ma"] + values["vctrl_n_ma"]
    values["vctrl_difference_ma"] = values["vctrl_ma"] - values["vctrl_parts_ma"]

    # The LO must reach both gates, so each gate's swing over the last window is printed
    last = (time >= starts[-1]) & (time < starts[-1] + window)
    for gate, name in zip(GATES, ("lop_swing_v", "lon_swing_v")):
        inside = waves[gate][last]
        values[name] = float(inside.max() - inside.min()) if inside.size else 0.0
    return values, judged


def main():
    return run_post("supply", "supply.raw", figures)


if __name__ == "__main__":
    sys.exit(main())
