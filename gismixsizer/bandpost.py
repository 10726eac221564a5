"""Figures of the band bench"""

import math
import os
import sys
from pathlib import Path

from . import conversionpost, measure, npnmodels, pulsepost
from .design import ROOT
from .quadpost import read_parameters


def points(parameters):
    """Return (fRF, fLO) of each band point from the bench parameters, in order."""
    for name in ("band_points", "f_if", "harmonic", "e_rf", "r_source"):
        if name not in parameters:
            raise measure.MeasureError(f"parameter {name} is missing")
    count, harmonic = parameters["band_points"], parameters["harmonic"]
    if not (math.isfinite(count) and math.isfinite(harmonic)):
        raise measure.MeasureError(f"band_points and harmonic must be finite, not {count:g} and {harmonic:g}")
    if count != int(count) or count < 2:
        raise measure.MeasureError(f"band_points must be a whole number of at least 2, not {count:g}")
    if harmonic != int(harmonic) or harmonic < 1:
        raise measure.MeasureError(f"harmonic must be a whole number of at least 1, not {harmonic:g}")
    found = []
    for index in range(1, int(count) + 1):
        name = f"band_rf_{index}"
        if name not in parameters:
            raise measure.MeasureError(f"parameter {name} is missing")
        f_rf = parameters[name]
        f_lo = (f_rf - parameters["f_if"]) / harmonic
        if not f_lo > parameters["f_if"]:
            raise measure.MeasureError(f"{name} = {f_rf:g} Hz puts the LO at {f_lo:g} Hz, not above the IF")
        found.append((f_rf, f_lo))
    return found


def common_window(band, f_if):
    """The shortest window that holds whole periods of every point's tone grid."""
    frequencies = [frequency for point in band for frequency in point] + [f_if]
    return 1.0 / measure.grid(*frequencies)


def label(f_rf):
    return f"{f_rf / 1e9:.6g}ghz".replace(".", "p")


def spread(gains):
    """Return the greatest less the least gain of a {point: gain} map, and both points.

    Every point must have a finite gain, so that a point without a figure fails the band
    instead of dropping out of the spread.
    """
    if not gains:
        raise measure.MeasureError("the band has no points")
    missing = [name for name, gain in gains.items() if gain is None or not math.isfinite(gain)]
    if missing:
        raise measure.MeasureError(f"no gain at {', '.join(missing)}, so the band has no spread")
    greatest = max(gains, key=gains.get)
    least = min(gains, key=gains.get)
    return gains[greatest] - gains[least], greatest, least


def figures(folder, parameters):
    """Measure band_N.raw of every point in folder; return the Figures and the points without a figure.

    Each point reads the conversion bench's figures over windows of the same length. The spread
    is printed only when every point has its gain.
    """
    band = points(parameters)
    window = common_window(band, parameters["f_if"])
    values, judged, faults, notes, missing = {}, {}, [], [], []
    gains = {}
    for index, (f_rf, f_lo) in enumerate(band, start=1):
        name = label(f_rf)
        tones = dict(parameters, f_rf=f_rf, f_lo=f_lo)
        try:
            record = pulsepost.load(Path(folder) / f"band_{index}.raw", tones, conversionpost.SIGNALS, window)
            measured = conversionpost.figures(record, parameters["r_source"])
        except measure.MeasureError as error:
            missing.append(f"{name}: {error}")
            gains[name] = None
            continue
        gains[name] = measured.values["gain_db"]
        values[f"gain_{name}_db"] = measured.values["gain_db"]
        values[f"ratio_{name}_db"] = measured.values["ratio_db"]
        values[f"loading_{name}_db"] = measured.values["loading_db"]
        values[f"lop_duty_{name}"] = measured.values["lop_duty"]
        values[f"current_{name}_ma"] = measured.values["current_ma"]
        judged.update({f"{name} {quantity}": result for quantity, result in measured.judged.items()})
        faults += [f"{name}: {fault}" for fault in measured.faults]

    if not missing:
        values["spread_db"], greatest, least = spread(gains)
        values["greatest_gain_db"], values["least_gain_db"] = gains[greatest], gains[least]
        notes.append(f"greatest gain at {greatest}, least at {least}")
    return pulsepost.Figures(values, judged, faults, notes), missing


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        npnmodels.check_run(folder)
        parameters = read_parameters(ROOT / "build" / "params" / "vband.spice")
        measured, missing = figures(folder, parameters)
    except (measure.MeasureError, npnmodels.NpnError) as error:
        print(f"band: {error}", file=sys.stderr)
        return 1
    status = conversionpost.print_figures("band", measured)
    if missing:
        print("band: a point without a figure fails the band: " + "; ".join(missing), file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
