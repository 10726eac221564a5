"""Figures of the LO feed-through bench"""

import math
import os
import sys
from pathlib import Path

from . import conversionpost, measure, npnmodels, pulsepost
from .conversionpost import HOLD, LOAD_OHM, LOADS
from .design import ROOT
from .quadpost import TONE_RESOLUTION_DB, read_parameters

SOURCES = ("v(slop)", "v(slon)")
SOURCE_OHM = 50.0
SIGNALS = [*SOURCES, *conversionpost.SIGNALS]

# A load's fLO level that changes by less than the level of this much summed power counts as settled
SETTLING_FLOOR_DBC = -70.0
# Power ratio printed in place of log10(0)
NUMERICAL_FLOOR = 1e-30


def load(raw_path, parameters):
    """Read the bench's raw file and lay out its windows, as the conversion bench does."""
    return pulsepost.load(raw_path, parameters, SIGNALS)


def dbc(power, available):
    return 10.0 * math.log10(max(power / available, NUMERICAL_FLOOR))


def figures(record):
    """Measure the fLO power in the IF loads against the available LO power.

    lo_dbc sums the power at fLO delivered to both 50 ohm loads, so that fLO in phase on both
    outputs counts as much as fLO in antiphase. differential_dbc and common_dbc split the same
    power between the differential mode (the 100 ohm of both loads in series) and the common
    mode (both loads in parallel), and add up to lo_dbc. The reference is the LO power available
    at one generator's input, the mean of the two LO sources' EMF behind their 50 ohm, and
    leak_dbm gives the summed power itself.
    """
    time, waves, window = record.time, record.waves, record.window
    starts, last = record.tone_starts, record.tone_starts[-1]
    values, judged, faults, notes = {}, {}, [], []
    conversionpost.block_figures(record, values, judged, faults)

    def lo_tone(vector, start):
        return measure.tone(time, waves[vector], record.f_lo, start, window)

    # LO power available at one generator
    available = sum(abs(lo_tone(source, last)) ** 2 for source in SOURCES) / (8 * SOURCE_OHM) / len(SOURCES)
    if not available > 0:
        raise measure.MeasureError("the LO sources carry no power at fLO")
    values["available_dbm"] = 10.0 * math.log10(available / 1e-3)

    # Each load's fLO, judged on its own because the balanced residue can be far smaller
    floor = math.sqrt(2 * LOAD_OHM * available * 10 ** (SETTLING_FLOOR_DBC / 10))
    loads = {}
    for name, vector in zip(("loadp", "loadn"), LOADS):
        series = [lo_tone(vector, start) for start in starts]
        judged[f"{name} fLO level"] = measure.settled(series, floor=floor, resolution=TONE_RESOLUTION_DB)
        loads[name] = series[-1]
        values[f"{name}_dbc"] = dbc(abs(series[-1]) ** 2 / (2 * LOAD_OHM), available)

    # Summed, differential and common-mode power
    differential = loads["loadp"] - loads["loadn"]
    common = (loads["loadp"] + loads["loadn"]) / 2
    total = sum(abs(tone) ** 2 for tone in loads.values()) / (2 * LOAD_OHM)
    values["lo_dbc"] = dbc(total, available)
    values["leak_dbm"] = 10.0 * math.log10(max(total / 1e-3, NUMERICAL_FLOOR))
    values["differential_dbc"] = dbc(abs(differential) ** 2 / (2 * 2 * LOAD_OHM), available)
    values["common_dbc"] = dbc(abs(common) ** 2 / (2 * LOAD_OHM / 2), available)

    # fLO on the quad's outputs, before the buffer
    for name, vector in zip(("holdp", "holdn"), HOLD):
        values[f"{name}_lo_dbv"] = measure.db(abs(lo_tone(vector, last)))
    return pulsepost.Figures(values, judged, faults, notes)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        npnmodels.check_run(folder)
        parameters = read_parameters(ROOT / "build" / "params" / "vband.spice")
        measured = figures(load(folder / "feedthrough.raw", parameters))
    except (measure.MeasureError, npnmodels.NpnError) as error:
        print(f"feedthrough: {error}", file=sys.stderr)
        return 1
    return conversionpost.print_figures("feedthrough", measured)


if __name__ == "__main__":
    sys.exit(main())
