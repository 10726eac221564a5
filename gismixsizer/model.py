"""Conversion-gain model of the subsampling quad"""

import math
import numbers

import numpy as np

GAIN_FLOOR_DB = -300.0


class ModelError(ValueError):
    """An argument of the model that lies outside its domain or can't be read."""


def _values(name, value):
    """Return a value as a float array, or fail naming the argument."""
    if isinstance(value, (str, bytes)) or value is None:
        raise ModelError(f"{name} must be a number or an array of numbers, not {value!r}")
    try:
        array = np.asarray(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} must be a number or an array of numbers, not {value!r}") from None
    if array.dtype.kind not in "iuf":
        raise ModelError(f"{name} must be a number or an array of numbers, not {value!r}")
    array = array.astype(float)
    if array.size == 0:
        raise ModelError(f"{name} is empty")
    if np.any(np.isnan(array)):
        raise ModelError(f"{name} holds NaN")
    return array


def sinc(x):
    """sin(x)/x, with 1 at x = 0."""
    return np.sinc(np.asarray(x, dtype=float) / np.pi)


def blocking(gamma, duty):
    """Blocking term of the hold capacitor, d(γ−1)/(d(γ−1)+1)."""
    product = duty * (gamma - 1.0)
    with np.errstate(divide="ignore"):
        return 1.0 / (1.0 + 1.0 / product)


def rise_term(rise, f_rf):
    """Loss of the pulse's finite edges, sinc(π τr fRF)."""
    return sinc(np.pi * rise * f_rf)


def duty_term(duty, f_rf, f_lo):
    """Loss of the pulse's finite width, sinc(π d fRF/fLO)."""
    return sinc(np.pi * duty * f_rf / f_lo)


def balance_term(f_rf, f_lo):
    """Double-balanced factor, |1 − exp(−jπ fRF/fLO)| / 2."""
    return np.abs(1.0 - np.exp(-1j * np.pi * np.asarray(f_rf, dtype=float) / f_lo)) / 2.0


def past_trapezoid(duty, rise, f_lo):
    """True where the ramp is longer than the pulse's width at half height.

    Such a pulse never reaches its high level, and expression (1) no longer holds.
    """
    return np.asarray(rise, dtype=float) * f_lo > np.asarray(duty, dtype=float) * (1.0 + 1e-12)


def _refuse(array, wrong, text):
    if np.any(wrong):
        raise ModelError(f"{text}, not {array[wrong].flat[0]:g}")


def _rise(rise):
    rise = _values("rise time τr", rise)
    _refuse(rise, ~(np.isfinite(rise) & (rise >= 0.0)), "rise time τr must be finite and not negative (s)")
    return rise


def check(gamma, duty, rise, f_rf, f_lo):
    """Return the arguments as arrays, or fail on the first one outside the model's domain."""
    gamma = _values("γ", gamma)
    duty = _values("duty d", duty)
    f_rf = _values("fRF", f_rf)
    f_lo = _values("fLO", f_lo)
    _refuse(gamma, gamma <= 1.0, "γ = roff/ron must exceed 1")
    _refuse(duty, ~((duty > 0.0) & (duty < 1.0)), "duty d must lie in (0, 1)")
    rise = _rise(rise)
    _refuse(f_rf, ~(np.isfinite(f_rf) & (f_rf > 0.0)), "fRF must be finite and positive (Hz)")
    _refuse(f_lo, ~(np.isfinite(f_lo) & (f_lo > 0.0)), "fLO must be finite and positive (Hz)")
    try:
        past = past_trapezoid(*np.broadcast_arrays(duty, rise, f_lo))
    except ValueError:
        raise ModelError("the arguments' shapes do not broadcast together") from None
    if np.any(past):
        where = np.argwhere(past)[0]
        d, tr, lo = (np.broadcast_to(value, past.shape)[tuple(where)] for value in (duty, rise, f_lo))
        raise ModelError(f"rise time {tr * 1e12:g} ps is longer than the pulse's width at half height "
                         f"({d / lo * 1e12:g} ps at d = {d:g}), so the pulse never reaches its high level")
    return gamma, duty, rise, f_rf, f_lo


def conversion_gain(gamma, duty, rise, f_rf, f_lo):
    """Expression (1): the terminal voltage ratio |V_IF| / |V_RF| of the quad, as a linear ratio.

    gamma is roff/ron of the hold node (numpy.inf for no leak), duty d the pulse's
    width at half height times fLO, rise τr the trapezoid's ramp in seconds. The
    magnitude is returned, so a pulse past the first null of a sinc gives its sidelobe.
    """
    gamma, duty, rise, f_rf, f_lo = check(gamma, duty, rise, f_rf, f_lo)
    gain = np.abs(blocking(gamma, duty) * rise_term(rise, f_rf) * duty_term(duty, f_rf, f_lo) * balance_term(f_rf, f_lo))
    return float(gain) if gain.ndim == 0 else gain


def gain_db(gamma, duty, rise, f_rf, f_lo):
    """Expression (1) in dB, with a floor of −300 dB in place of a null."""
    gain = np.asarray(conversion_gain(gamma, duty, rise, f_rf, f_lo))
    with np.errstate(divide="ignore"):
        result = np.maximum(20.0 * np.log10(gain), GAIN_FLOOR_DB)
    return float(result) if result.ndim == 0 else result


def _series(name, values):
    array = _values(name, values)
    if array.ndim != 1:
        raise ModelError(f"{name} must be a list of numbers, not an array of shape {array.shape}")
    return array


def _meeting(values, gains_db, floor_db):
    """Values whose gain meets the floor, after checking both series."""
    values = _series("values", values)
    gains = _series("gains", gains_db)
    if values.shape != gains.shape:
        raise ModelError(f"{values.size} values against {gains.size} gains")
    if not np.all(np.isfinite(values)):
        raise ModelError("values must be finite")
    if isinstance(floor_db, (bool, np.bool_)) or not isinstance(floor_db, numbers.Real) or not math.isfinite(floor_db):
        raise ModelError(f"the floor must be a finite number of dB, not {floor_db!r}")
    return values[gains >= floor_db]


def largest_meeting(values, gains_db, floor_db):
    """Return the largest value whose gain meets the floor, or None where none does.

    The values may come in any order, each with its own gain in dB.
    """
    meeting = _meeting(values, gains_db, floor_db)
    return float(meeting.max()) if meeting.size else None


def smallest_meeting(values, gains_db, floor_db):
    """Return the smallest value whose gain meets the floor, or None where none does."""
    meeting = _meeting(values, gains_db, floor_db)
    return float(meeting.min()) if meeting.size else None


def duty_range(gamma, duties, rise, f_rf, f_lo, floor_db):
    """Smallest and largest duty that meet the floor at one rise time, and the best gain.

    Duties past the trapezoid's limit are left out. Where none of the rest meets
    the floor both duties are None, and where none is left the best gain is None too.
    """
    duties = _series("duties", duties)
    inside = duties[~past_trapezoid(duties, _rise(rise), f_lo)]
    if inside.size == 0:
        return None, None, None
    gains = gain_db(gamma, inside, rise, f_rf, f_lo)
    best = float(np.max(gains))
    return smallest_meeting(inside, gains, floor_db), largest_meeting(inside, gains, floor_db), best


def rise_limit(gamma, duties, rises, f_rf, f_lo, floor_db):
    """Return the largest rise time at which some duty meets the floor, or None."""
    rises = _series("rise times", rises)
    best = []
    for rise in rises:
        _, _, gain = duty_range(gamma, duties, rise, f_rf, f_lo, floor_db)
        best.append(GAIN_FLOOR_DB if gain is None else gain)
    return largest_meeting(rises, best, floor_db)


def conduction_window(duty, rise, f_lo, gate_low, gate_high, gate_volts, conductance, points=20001):
    """Duty and rise time of the switch's conductance under an ideal gate trapezoid.

    gate_volts and conductance tabulate the switch's conductance against its gate
    voltage. The conductance pulse is read as the gate pulse is: its width at half
    height times fLO, and its 10 to 90 % rise divided by 0.8.
    """
    check(np.inf, duty, rise, 1.0, f_lo)
    gate_volts = _series("gate voltages", gate_volts)
    conductance = _series("conductances", conductance)
    if gate_volts.shape != conductance.shape or gate_volts.size < 2:
        raise ModelError("the conductance table needs two or more rows of gate voltage and conductance")
    if not np.all(np.diff(gate_volts) > 0):
        raise ModelError("the conductance table's gate voltages must rise")
    if gate_volts[0] > gate_low or gate_volts[-1] < gate_high:
        raise ModelError(f"the conductance table spans {gate_volts[0]:g} to {gate_volts[-1]:g} V, "
                         f"not the gate's {gate_low:g} to {gate_high:g} V")
    if not gate_high > gate_low:
        raise ModelError(f"gate high level {gate_high:g} V must exceed the low level {gate_low:g} V")

    # One pulse, centred on a grid that spans it with a margin
    period = 1.0 / f_lo
    width = duty * period
    span = width + rise
    margin = rise if rise > 0 else 0.25 * width
    time = np.linspace(-0.5 * span - margin, 0.5 * span + margin, points)
    if rise > 0:
        shape = np.clip((0.5 * span - np.abs(time)) / rise, 0.0, 1.0)
    else:
        shape = (np.abs(time) <= 0.5 * width).astype(float)
    conducting = np.interp(gate_low + shape * (gate_high - gate_low), gate_volts, conductance)

    low, high = conducting.min(), conducting.max()
    if not high > low:
        raise ModelError("the switch's conductance does not change under the gate pulse")
    above = time[conducting >= low + 0.5 * (high - low)]
    rising = time <= 0
    start = _first_crossing(time[rising], conducting[rising], low + 0.1 * (high - low))
    stop = _first_crossing(time[rising], conducting[rising], low + 0.9 * (high - low))
    return float((above[-1] - above[0]) / period), float((stop - start) / 0.8)


def switch_conduction_window(duty, rise, f_lo, gate_low, gate_high, section, condition, path=None):
    """conduction_window read through the sized switch's conductance sweep of the device table.

    The sweep runs from 0 V to VDD for each cornerMOSlv section at each locked condition
    (doc/devices_conductance.csv, written by `gismixsizer table`).
    """
    from . import devices

    gate_volts, conductance = devices.conductance_sweep(path or devices.CONDUCTANCE_PATH, section, condition)
    return conduction_window(duty, rise, f_lo, gate_low, gate_high, gate_volts, conductance)


def _first_crossing(time, values, level):
    """Time at which values first reach level, interpolated between two samples."""
    index = int(np.argmax(values >= level))
    if values[index] < level:
        raise ModelError(f"the conductance never reaches {level:g}")
    if index == 0:
        return float(time[0])
    before, after = values[index - 1], values[index]
    return float(time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1]))


def droop_db(f_if, source_ohm, ron, c_hold, duty):
    """Cost in dB of the hold node's droop at fIF, 20 log10|1 + j2π fIF (Rs/2 + ron) C / (2d)|.

    source_ohm is the differential source resistance, c_hold the hold capacitor
    and duty the conduction duty. A positive figure is a loss beside expression (1).
    """
    f_if = _values("fIF", f_if)
    source_ohm = _values("source resistance", source_ohm)
    ron = _values("ron", ron)
    c_hold = _values("hold capacitance", c_hold)
    duty = _values("duty d", duty)
    _refuse(f_if, ~(np.isfinite(f_if) & (f_if > 0.0)), "fIF must be finite and positive (Hz)")
    _refuse(source_ohm, ~(np.isfinite(source_ohm) & (source_ohm >= 0.0)),
            "source resistance must be finite and not negative (ohm)")
    _refuse(ron, ~(np.isfinite(ron) & (ron >= 0.0)), "ron must be finite and not negative (ohm)")
    _refuse(c_hold, ~(np.isfinite(c_hold) & (c_hold > 0.0)), "hold capacitance must be finite and positive (F)")
    _refuse(duty, ~((duty > 0.0) & (duty < 1.0)), "duty d must lie in (0, 1)")

    try:
        argument = 2.0 * np.pi * f_if * (source_ohm / 2.0 + ron) * c_hold / (2.0 * duty)
    except ValueError:
        raise ModelError("the arguments' shapes do not broadcast together") from None
    cost = 20.0 * np.log10(np.hypot(1.0, argument))
    return float(cost) if cost.ndim == 0 else cost
