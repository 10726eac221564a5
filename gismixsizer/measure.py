"""Coherent tone and pulse measurement"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from spicelib import RawRead

LEAST_POINTS_PER_PERIOD = 8
LEAST_POINTS_PER_EDGE = 4
LEAST_SWING_V = 0.05
COHERENCE_TOLERANCE = 1e-6
SETTLING_FLOOR = 1e-12


class MeasureError(Exception):
    """A waveform or a series that can't be measured."""


class NoPulse(MeasureError):
    """A waveform that does not pulse in the window (stuck, or swing below least_swing)."""

    def __init__(self, message, high, low):
        super().__init__(message)
        self.high = high
        self.low = low


def read_raw(path, names):
    """Return time and the named vectors of a transient raw file as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")

    # Wrap every parser failure, because spicelib raises a mix of its own and builtin exceptions.
    try:
        raw = RawRead(path, "*", verbose=False)
    except Exception as error:
        raise MeasureError(f"{path}: not readable as a raw file ({error})") from None

    if raw.get_nr_plots() == 0:
        raise MeasureError(f"{path}: holds no plot")
    if raw.get_nr_plots() > 1:
        raise MeasureError(f"{path}: holds {raw.get_nr_plots()} plots, expected one transient plot")
    plot_name = raw.get_plot_name()
    if "transient" not in plot_name.lower():
        raise MeasureError(f"{path}: plot '{plot_name.strip()}' is not a transient analysis")

    # Map the stored names in lower case
    stored = raw.get_trace_names()
    lower = {name.lower(): name for name in stored}
    if not stored or stored[0].lower() != "time":
        raise MeasureError(f"{path}: first vector is '{stored[0] if stored else ''}', not time")

    result = {"time": _real_vector(raw.get_axis(), path, "time")}
    for name in names:
        if name.lower() not in lower:
            raise MeasureError(f"{path}: no vector '{name}' (has {', '.join(stored)})")
        result[name] = _real_vector(raw.get_trace(lower[name.lower()]).get_wave(), path, name)

    time = result["time"]
    if time.size < 2:
        raise MeasureError(f"{path}: {time.size} time points, need at least 2")
    for name, values in result.items():
        if values.shape != time.shape:
            raise MeasureError(f"{path}: vector '{name}' has {values.size} points, time has {time.size}")
    steps = np.diff(time)
    if not np.all(steps > 0):
        index = int(np.argmax(steps <= 0))
        raise MeasureError(f"{path}: time does not increase after point {index} ({time[index]:.6g} s)")
    return result


def _real_vector(values, path, name):
    values = np.asarray(values)
    if np.iscomplexobj(values):
        if np.any(values.imag != 0):
            raise MeasureError(f"{path}: vector '{name}' is complex, not a transient waveform")
        values = values.real
    values = values.astype(float)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: vector '{name}' holds non-finite values")
    return values


def grid(*frequencies, tolerance=1e-6, largest_multiple=1000):
    """Return the largest frequency of which every given one is a whole multiple.

    Each frequency must lie within tolerance grid steps of its multiple, and the
    largest frequency may be at most largest_multiple grid steps. Zero is ignored.
    """
    if not frequencies:
        raise MeasureError("grid needs at least one frequency")
    values = np.array(frequencies, dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasureError(f"grid frequencies must be finite and not negative, not {list(frequencies)}")
    values = values[values > 0]
    if values.size == 0:
        raise MeasureError("grid needs at least one frequency above zero")

    # Try the largest frequency divided by 1, 2, 3 and so on
    largest = values.max()
    for count in range(1, largest_multiple + 1):
        step = largest / count
        multiples = values / step
        if np.all(np.abs(multiples - np.round(multiples)) <= tolerance) and np.all(np.round(multiples) >= 1):
            return step
    raise MeasureError(
        f"frequencies {', '.join(f'{value:.9g}' for value in frequencies)} Hz have no common grid "
        f"within {largest_multiple} steps of the largest"
    )


def tone(time, values, frequency, start, window, points_per_period=32, interpolation="linear"):
    """Return the complex peak phasor of the tone at frequency in [start, start + window).

    The phase refers to time zero, so a tone A cos(2 pi f t + phi) gives A exp(j phi).
    Frequency zero gives the mean. The record is resampled by linear interpolation
    or by a cubic spline (interpolation="cubic").
    """
    time, values = _record(time, values)
    if not (math.isfinite(frequency) and frequency >= 0):
        raise MeasureError(f"frequency must be finite and not negative, not {frequency}")
    if not (math.isfinite(start) and math.isfinite(window) and window > 0):
        raise MeasureError(f"window must be finite and positive, not start {start} and length {window}")
    if int(points_per_period) != points_per_period or points_per_period < 4:
        raise MeasureError(f"points_per_period must be a whole number of at least 4, not {points_per_period}")
    if interpolation not in ("linear", "cubic"):
        raise MeasureError(f"interpolation must be 'linear' or 'cubic', not {interpolation!r}")

    # Coherence and coverage
    whole = _whole_periods(frequency, window) if frequency > 0 else 0
    stop = start + window
    _check_cover(time, start, window)

    # Largest record step that touches the window
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")), time.size - 1)
    largest_step = float(np.max(np.diff(time[first:last + 1])))
    if frequency > 0 and largest_step * frequency * LEAST_POINTS_PER_PERIOD > 1:
        raise MeasureError(
            f"record step {largest_step:.6g} s gives {1 / (largest_step * frequency):.2f} points a period "
            f"at {frequency:.9g} Hz, need {LEAST_POINTS_PER_PERIOD}"
        )

    # Resample at least twice as densely as the record, not only by points_per_period,
    # so that faster tones in the same waveform (RF, LO harmonics) do not alias onto this bin.
    inside = int(np.count_nonzero((time >= start) & (time < stop)))
    count = max(int(points_per_period) * max(whole, 1), 2 * inside)
    uniform = start + window * np.arange(count) / count
    if interpolation == "linear":
        samples = np.interp(uniform, time, values)
    else:
        # Fit the spline a few points beyond the window, so that its end conditions do not reach into it.
        low = max(first - 16, 0)
        high = min(last + 17, time.size)
        samples = CubicSpline(time[low:high], values[low:high])(uniform)
    if frequency == 0:
        return complex(np.mean(samples))

    # Single DFT bin, referred to time zero
    turns = (whole * np.arange(count, dtype=np.int64) % count) / count
    bin_value = np.dot(samples, np.exp(-2j * np.pi * turns))
    offset = math.fmod(frequency * start, 1.0)
    return complex(2.0 / count * bin_value * np.exp(-2j * np.pi * offset))


def _record(time, values):
    if np.iscomplexobj(time) or np.iscomplexobj(values):
        raise MeasureError("time and values must be real")
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError(f"time and values must be vectors of one length, not {time.shape} and {values.shape}")
    if time.size < 2:
        raise MeasureError(f"record has {time.size} points, need at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("record holds non-finite values")
    if not np.all(np.diff(time) > 0):
        raise MeasureError("record time does not increase")
    return time, values


def _whole_periods(frequency, window):
    cycles = frequency * window
    whole = round(cycles)
    if whole < 1 or abs(cycles - whole) > COHERENCE_TOLERANCE * cycles:
        raise MeasureError(
            f"{frequency:.9g} Hz is not coherent with a {window:.9g} s window ({cycles:.9f} periods)"
        )
    return whole


def _check_cover(time, start, window):
    stop = start + window
    slack = 1e-9 * window
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(
            f"record {time[0]:.6g} s to {time[-1]:.6g} s does not cover the window {start:.6g} s to {stop:.6g} s"
        )


def _largest_step(time, begin, end):
    """Largest record step that touches [begin, end]."""
    first = max(int(np.searchsorted(time, begin, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, end, side="left")), time.size - 1)
    return float(np.max(np.diff(time[first:last + 1])))


@dataclass
class Pulse:
    duty: float
    rise: float
    fall: float
    high: float
    low: float
    count: int
    duty_spread: float
    rise_spread: float


def pulse(time, values, f_lo, start, window, least_swing=LEAST_SWING_V):
    """Return the pulse of a settled window [start, start + window) of whole LO periods.

    The duty is the width at half height times f_lo, and a rise or fall is its
    10 to 90 % time divided by 0.8, the ramp of a trapezoid. Each is the mean over
    the window's pulses, and high and low are the means of each LO period's extremes.
    Every rising crossing of half height in the window starts one pulse, and there
    must be exactly one for each LO period.
    """
    time, values = _record(time, values)
    if not (math.isfinite(f_lo) and f_lo > 0):
        raise MeasureError(f"f_lo must be finite and positive, not {f_lo}")
    if not (math.isfinite(start) and math.isfinite(window) and window > 0):
        raise MeasureError(f"window must be finite and positive, not start {start} and length {window}")
    if not (math.isfinite(least_swing) and least_swing > 0):
        raise MeasureError(f"least_swing must be finite and positive, not {least_swing}")

    # Coherence, coverage and resolution
    whole = _whole_periods(f_lo, window)
    stop = start + window
    _check_cover(time, start, window)
    largest_step = _largest_step(time, start, stop)
    if largest_step * f_lo * LEAST_POINTS_PER_PERIOD > 1:
        raise MeasureError(
            f"record step {largest_step:.6g} s gives {1 / (largest_step * f_lo):.2f} points a period "
            f"at {f_lo:.9g} Hz, need {LEAST_POINTS_PER_PERIOD}"
        )

    # Levels of each LO period
    bounds = start + window * np.arange(whole + 1) / whole
    bound_values = np.interp(bounds, time, values)
    after = np.searchsorted(time, bounds, side="right")
    before = np.searchsorted(time, bounds, side="left")
    highs = np.empty(whole)
    lows = np.empty(whole)
    for k in range(whole):
        inside = np.concatenate((bound_values[k:k + 2], values[after[k]:before[k + 1]]))
        highs[k] = inside.max()
        lows[k] = inside.min()
    high = _level(highs)
    low = _level(lows)
    if high - low < least_swing:
        raise NoPulse(f"swing {high - low:.4g} V ({low:.4g} V to {high:.4g} V) is below {least_swing:.4g} V "
                      f"in the window {start:.6g} s to {stop:.6g} s", high, low)

    # Crossings
    swing = high - low
    half = (high + low) / 2
    ten_level = low + 0.1 * swing
    ninety_level = low + 0.9 * swing
    half_up, half_down = _crossings(time, values, half)
    ten_up, ten_down = _crossings(time, values, ten_level)
    ninety_up, ninety_down = _crossings(time, values, ninety_level)
    starts = np.flatnonzero((half_up >= start) & (half_up < stop))
    if starts.size == 0:
        raise MeasureError(f"no rising crossing of {half:.4g} V in the window {start:.6g} s to {stop:.6g} s, "
                           f"though the swing is {swing:.4g} V")
    if starts.size != whole:
        raise MeasureError(f"found {starts.size} pulses in the {whole} LO periods of the window "
                           f"{start:.6g} s to {stop:.6g} s")

    # Edges of each pulse
    duties, rises, falls = [], [], []
    earliest, latest = start, stop
    for index in starts:
        rise_half = float(half_up[index])
        following = int(np.searchsorted(half_down, rise_half, side="right"))
        if following == half_down.size:
            raise MeasureError(f"record ends before the pulse rising at {rise_half:.6g} s falls")
        fall_half = float(half_down[following])
        previous_fall = float(half_down[following - 1]) if following > 0 else -math.inf
        next_rise = float(half_up[index + 1]) if index + 1 < half_up.size else math.inf

        rise_start = _last_before(ten_up, rise_half, previous_fall)
        if rise_start is None:
            raise MeasureError(f"the pulse rising at {rise_half:.6g} s does not start from its 10 % level "
                               f"({ten_level:.4g} V)")
        rise_end = _first_after(ninety_up, rise_half, fall_half)
        if rise_end is None:
            raise MeasureError(f"the pulse rising at {rise_half:.6g} s does not reach its 90 % level "
                               f"({ninety_level:.4g} V) before it falls")
        fall_start = _last_before(ninety_down, fall_half, rise_half)
        fall_end = _first_after(ten_down, fall_half, next_rise)
        if fall_end is None:
            raise MeasureError(f"the pulse falling at {fall_half:.6g} s does not reach its 10 % level "
                               f"({ten_level:.4g} V) before the next rise or the end of the record")
        earliest = min(earliest, rise_start)
        latest = max(latest, fall_end)
        duties.append((fall_half - rise_half) * f_lo)
        rises.append((rise_end - rise_start) / 0.8)
        falls.append((fall_end - fall_start) / 0.8)

    # Judge the steps over every measured edge too, because the first and last edges can reach past the window.
    shortest = 0.8 * min(min(rises), min(falls))
    edge_step = _largest_step(time, earliest, latest)
    if edge_step * LEAST_POINTS_PER_EDGE > shortest:
        raise MeasureError(
            f"record step {edge_step:.6g} s gives {shortest / edge_step:.2f} points on the {shortest:.6g} s "
            f"10 to 90 % edge, need {LEAST_POINTS_PER_EDGE}"
        )

    return Pulse(
        duty=float(np.mean(duties)),
        rise=float(np.mean(rises)),
        fall=float(np.mean(falls)),
        high=high,
        low=low,
        count=whole,
        duty_spread=float(max(duties) - min(duties)),
        rise_spread=float(max(rises) - min(rises)),
    )


def _level(extremes):
    """Mean of the extremes, taken about the smallest so that a stuck waveform gives its own value exactly."""
    base = extremes.min()
    return float(base + np.mean(extremes - base))


def _crossings(time, values, level):
    """Times at which values pass level upward and downward, interpolated between samples."""
    above = values >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    before = values[index]
    after = values[index + 1]
    moments = time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])
    upward = above[index + 1]
    return moments[upward], moments[~upward]


def _last_before(moments, moment, earliest):
    index = int(np.searchsorted(moments, moment, side="right")) - 1
    if index < 0 or moments[index] <= earliest:
        return None
    return float(moments[index])


def _first_after(moments, moment, latest):
    index = int(np.searchsorted(moments, moment, side="left"))
    if index == moments.size or moments[index] >= latest:
        return None
    return float(moments[index])


def db(ratio, floor=1e-15):
    """Return 20 log10 of a magnitude, with the floor in place of anything smaller."""
    magnitude = abs(ratio)
    if not math.isfinite(magnitude):
        raise MeasureError(f"cannot express {ratio} in dB")
    if not floor > 0:
        raise MeasureError(f"dB floor must be positive, not {floor}")
    return 20.0 * math.log10(max(magnitude, floor))


@dataclass
class Settling:
    ok: bool
    last_change: float
    unit: str
    reason: str

    @property
    def last_change_db(self):
        if self.unit != "dB":
            raise MeasureError(f"settling was judged in {self.unit}, not dB")
        return self.last_change


def settled(series, tolerance_db=0.1, floor=SETTLING_FLOOR, absolute=None, resolution=0.0):
    """Judge successive window values of one quantity.

    Every successive pair must agree within tolerance_db (or within absolute volts
    for a DC level), and the last change must be no larger than the one before.
    A change of at most floor in magnitude counts as zero. For the shrinking rule
    alone, a change of at most resolution (dB, or volts for a DC level) counts as
    zero too, because the simulator's own scatter between windows is that large.
    """
    values = list(series)
    if len(values) < 3:
        raise MeasureError(f"settling needs at least 3 windows, got {len(values)}")
    if not all(math.isfinite(abs(value)) for value in values):
        raise MeasureError(f"settling series holds non-finite values: {values}")
    if not floor > 0:
        raise MeasureError(f"settling floor must be positive, not {floor}")

    # Changes between successive windows
    if absolute is None:
        if not tolerance_db >= 0:
            raise MeasureError(f"tolerance_db must not be negative, not {tolerance_db}")
        unit, tolerance = "dB", tolerance_db
        magnitudes = [abs(value) for value in values]
        changes = []
        for before, after in zip(magnitudes, magnitudes[1:]):
            if abs(after - before) <= floor:
                changes.append(0.0)
            else:
                changes.append(abs(db(after, floor) - db(before, floor)))
    else:
        if not absolute >= 0:
            raise MeasureError(f"absolute tolerance must not be negative, not {absolute}")
        if any(isinstance(value, complex) and value.imag != 0 for value in values):
            raise MeasureError("an absolute settling tolerance needs real DC levels")
        unit, tolerance = "V", absolute
        levels = [float(getattr(value, "real", value)) for value in values]
        changes = []
        for before, after in zip(levels, levels[1:]):
            change = abs(after - before)
            changes.append(0.0 if change <= floor else change)

    if not 0 <= resolution < tolerance:
        raise MeasureError(f"resolution {resolution} must lie in [0, tolerance)")
    last = changes[-1]
    worst = max(range(len(changes)), key=lambda index: changes[index])
    if changes[worst] > tolerance:
        return Settling(False, last, unit,
                        f"change {changes[worst]:.4g} {unit} between windows {worst + 1} and {worst + 2} "
                        f"exceeds {tolerance:.4g} {unit}")
    if last > resolution and last > changes[-2]:
        return Settling(False, last, unit,
                        f"changes grow from {changes[-2]:.4g} {unit} to {last:.4g} {unit} in the last windows")
    if all(abs(value) <= floor for value in values):
        return Settling(True, last, unit, f"every window is at or below the floor of {floor:.3g}")
    return Settling(True, last, unit, f"last change {last:.4g} {unit} is within {tolerance:.4g} {unit} and not growing")
