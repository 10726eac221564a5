"""Waveform model of the switch quad"""

import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import devices, measure, spice
from .design import DesignError

POINTS_PER_PERIOD = 1024
GAIN_FLOOR_DB = -300.0
# A waveform may stop short of either end of its LO period by this fraction of one step
COVER_TOLERANCE = 1e-3
LEAST_STEPS = 16


class WaveformError(ValueError):
    """An input of the waveform model that can't be used."""


def _number(name, value, positive=True, infinite=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise WaveformError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if math.isnan(value):
        raise WaveformError(f"{name} is NaN")
    if math.isinf(value) and not infinite:
        raise WaveformError(f"{name} must be finite, not {value}")
    if positive and not value > 0:
        raise WaveformError(f"{name} must be positive, not {value:g}")
    return value


def _series(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise WaveformError(f"{name} must be a list of numbers") from None
    if array.ndim != 1 or array.size < 2:
        raise WaveformError(f"{name} must be a list of two or more numbers")
    if np.any(np.isnan(array)):
        raise WaveformError(f"{name} holds NaN")
    if not np.all(np.isfinite(array)):
        raise WaveformError(f"{name} holds an infinite value")
    return array


# Gate waveforms

@dataclass(frozen=True)
class Gates:
    """LOP and LON gate voltages over one LO period, at the middle of each of its equal steps."""

    f_lo: float
    lop: np.ndarray
    lon: np.ndarray

    @property
    def steps(self):
        return self.lop.size

    @property
    def period(self):
        return 1.0 / self.f_lo


def _midpoints(f_lo, points):
    if isinstance(points, bool) or not isinstance(points, numbers.Integral) or points < LEAST_STEPS:
        raise WaveformError(f"an LO period needs a whole number of at least {LEAST_STEPS} steps, not {points!r}")
    return (np.arange(points) + 0.5) / (points * f_lo)


def from_samples(time, lop, lon, f_lo, start=None, points=POINTS_PER_PERIOD):
    """Gates from sampled waveforms over the one LO period from start (by default the last whole period)."""
    f_lo = _number("fLO", f_lo)
    time = _series("time", time)
    lop = _series("LOP", lop)
    lon = _series("LON", lon)
    if not (time.shape == lop.shape == lon.shape):
        raise WaveformError(f"time, LOP and LON have {time.size}, {lop.size} and {lon.size} points")
    if not np.all(np.diff(time) > 0):
        raise WaveformError("time must rise")
    period = 1.0 / f_lo
    if start is None:
        start = time[-1] - period
    start = _number("start", start, positive=False)
    slack = COVER_TOLERANCE * period / points
    if start < time[0] - slack or start + period > time[-1] + slack:
        raise WaveformError(f"the waveform spans {time[0]:.6g} to {time[-1]:.6g} s, which does not cover one LO "
                            f"period ({period:.6g} s) from {start:.6g} s")
    inside = np.count_nonzero((time >= start) & (time <= start + period))
    if inside < measure.LEAST_POINTS_PER_PERIOD:
        raise WaveformError(f"the waveform has {inside} samples in one LO period, need "
                            f"{measure.LEAST_POINTS_PER_PERIOD}")
    at = start + _midpoints(f_lo, points)
    return Gates(f_lo, np.interp(at, time, lop), np.interp(at, time, lon))


def from_raw(path, f_lo, lop="v(xdut.gatep)", lon="v(xdut.gaten)", start=None, points=POINTS_PER_PERIOD):
    """Gates from a bench's transient raw file, over its last whole LO period unless start is given."""
    try:
        waves = measure.read_raw(path, [lop, lon])
    except measure.MeasureError as error:
        raise WaveformError(str(error)) from None
    return from_samples(waves["time"], waves[lop], waves[lon], f_lo, start, points)


TABLE_COLUMNS = ("time_ps", "lop_v", "lon_v")


def from_table(path, f_lo, points=POINTS_PER_PERIOD):
    """Gates from a CSV table of time_ps, lop_v and lon_v that covers one LO period from its first row."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    rows = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
            if line.strip() and not line.startswith("#")]
    if not rows or [name.strip() for name in rows[0][1].split(",")] != list(TABLE_COLUMNS):
        raise WaveformError(f"{path}: the header must be {','.join(TABLE_COLUMNS)}")
    values = []
    for number, line in rows[1:]:
        fields = line.split(",")
        try:
            if len(fields) != len(TABLE_COLUMNS):
                raise ValueError
            values.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: unparsed line '{line.strip()}'") from None
    if len(values) < 2:
        raise WaveformError(f"{path}: {len(values)} rows, need two or more")
    table = np.array(values)
    time = table[:, 0] * 1e-12
    return from_samples(time, table[:, 1], table[:, 2], f_lo, start=time[0], points=points)


def trapezoid(duty, rise, f_lo, low, high, fall=None, points=POINTS_PER_PERIOD):
    """Ideal trapezoids of duty d (width at half height times fLO), LON half a period after LOP."""
    f_lo = _number("fLO", f_lo)
    duty = _number("duty", duty)
    rise = _number("rise", rise, positive=False)
    fall = rise if fall is None else _number("fall", fall, positive=False)
    low = _number("gate low level", low, positive=False)
    high = _number("gate high level", high, positive=False)
    if rise < 0 or fall < 0:
        raise WaveformError("rise and fall must not be negative")
    if not high > low:
        raise WaveformError(f"gate high level {high:g} V must exceed the low level {low:g} V")
    period = 1.0 / f_lo
    width = duty * period
    slack = 1e-9 * period
    if width - 0.5 * (rise + fall) < -slack or width + 0.5 * (rise + fall) > period + slack:
        raise WaveformError(f"a pulse of d = {duty:g} with {rise * 1e12:g} ps and {fall * 1e12:g} ps edges does "
                            "not fit one LO period")

    def shape(time):
        # Pulse centred on zero, folded into one period
        time = (time + 0.5 * period) % period - 0.5 * period
        up = 0.5 * width + 0.5 * rise
        down = 0.5 * width + 0.5 * fall
        rising = np.clip((time + up) / rise, 0.0, 1.0) if rise > 0 else (time >= -0.5 * width).astype(float)
        falling = np.clip((down - time) / fall, 0.0, 1.0) if fall > 0 else (time <= 0.5 * width).astype(float)
        return low + (high - low) * np.minimum(rising, falling)

    at = _midpoints(f_lo, points)
    return Gates(f_lo, shape(at), shape(at - 0.5 * period))


def levels(values):
    """Low and high level of one gate waveform over its period."""
    return float(np.min(values)), float(np.max(values))


def relevelled(shape_from, levels_from, f_lo=None):
    """Gates with the shape of one set over one LO period and the low and high levels of another.

    Each phase keeps its own shape and levels. f_lo, by default that of levels_from, lets a
    waveform held in LO phase serve another LO frequency.
    """
    result = {}
    for name in ("lop", "lon"):
        shape = getattr(shape_from, name)
        low, high = levels(shape)
        if not high > low:
            raise WaveformError(f"the {name.upper()} waveform is flat, so it has no shape to keep")
        new_low, new_high = levels(getattr(levels_from, name))
        result[name] = new_low + (shape - low) / (high - low) * (new_high - new_low)
    return Gates(levels_from.f_lo if f_lo is None else _number("fLO", f_lo), result["lop"], result["lon"])


def conduction_gates(switch, duty, rise, f_lo, low, high, points=POINTS_PER_PERIOD):
    """Gates whose switch conducts in an exact trapezoid of duty d and ramp rise between its conductances at low and high.

    The gate waveform is the conductance trapezoid read back through the switch's conductance
    table, which must rise with the gate voltage.
    """
    if not np.all(np.diff(switch.conductance) > 0):
        raise WaveformError("the switch's conductance does not rise with its gate voltage, so no gate gives a "
                            "chosen conduction window")
    low = _number("gate low level", low, positive=False)
    high = _number("gate high level", high, positive=False)
    if low < switch.gate_volts[0] or high > switch.gate_volts[-1]:
        raise WaveformError(f"gate levels {low:g} to {high:g} V lie outside the conductance table's "
                            f"{switch.gate_volts[0]:g} to {switch.gate_volts[-1]:g} V")
    shape = trapezoid(duty, rise, f_lo, 0.0, 1.0, points=points)
    floor, peak = switch.siemens(low), switch.siemens(high)

    def gate(fraction):
        return np.interp(floor + fraction * (peak - floor), switch.conductance, switch.gate_volts)

    return Gates(shape.f_lo, gate(shape.lop), gate(shape.lon))


def harmonic_ratio(switch, gate, harmonic, channel_v=None):
    """|G_h| / G_0 of the conductance under one gate waveform over its period."""
    conductance = switch.siemens(gate, channel_v)
    mean = np.mean(conductance)
    if not mean > 0:
        raise WaveformError("the switch never conducts under this gate waveform")
    turns = harmonic * np.arange(conductance.size) / conductance.size
    return float(abs(np.mean(conductance * np.exp(-2j * np.pi * turns))) / mean)


# Switch and quad

@dataclass(frozen=True)
class Switch:
    """One quad switch: channel conductance against gate voltage and its own capacitances.

    rf_cap and if_cap are the capacitances of the switch's RF and IF terminal while it is off,
    to its gate and body, which the model takes as AC ground. Each terminal takes channel_cap more
    at the conductance on_siemens, in proportion to the conductance. channel_v is the channel
    level of the conductance table.
    """

    gate_volts: np.ndarray
    conductance: np.ndarray
    rf_cap: float
    if_cap: float
    channel_v: float
    channel_cap: float = 0.0
    on_siemens: float = 1.0

    def __post_init__(self):
        gate_volts = _series("gate voltages", self.gate_volts)
        conductance = _series("conductances", self.conductance)
        if gate_volts.shape != conductance.shape:
            raise WaveformError(f"{gate_volts.size} gate voltages against {conductance.size} conductances")
        if not np.all(np.diff(gate_volts) > 0):
            raise WaveformError("the conductance table's gate voltages must rise")
        if np.any(conductance < 0):
            raise WaveformError("a conductance is negative")
        _number("RF-side capacitance", self.rf_cap)
        _number("IF-side capacitance", self.if_cap)
        _number("channel level", self.channel_v, positive=False)
        if _number("channel capacitance", self.channel_cap, positive=False) < 0:
            raise WaveformError(f"channel capacitance must not be negative, not {self.channel_cap:g}")
        _number("on-state conductance", self.on_siemens)
        object.__setattr__(self, "gate_volts", gate_volts)
        object.__setattr__(self, "conductance", conductance)

    def siemens(self, gate, channel_v=None):
        """Conductance under gate voltages, shifted by the channel's level against the table's."""
        shift = 0.0 if channel_v is None else _number("channel level", channel_v, positive=False) - self.channel_v
        return np.interp(np.asarray(gate, dtype=float) - shift, self.gate_volts, self.conductance)


def table_switch(corner_name, width, v_cm, conductance_path=None, table_path=None):
    """The sized switch at a locked corner, from the device table's conductance sweep and capacitances.

    Drains face the RF side. Each terminal takes its gate overlap and intrinsic capacitance and
    its junction with the gate low, and half of the gate capacitance that the channel adds at the
    table's high gate level.
    """
    try:
        entry = spice.corner(corner_name)
        gate_volts, conductance = devices.conductance_sweep(conductance_path or devices.CONDUCTANCE_PATH,
                                                            entry["process"], corner_name, width=width, v_cm=v_cm)
        row = devices.lookup(devices.read_csv(table_path or devices.CSV_PATH), entry["process"], corner_name,
                             width, v_cm)
    except (devices.DeviceError, DesignError) as error:
        raise WaveformError(str(error)) from None
    on_siemens = float(np.interp(row["gate_on_v"], gate_volts, conductance))
    channel = 0.5 * (row["cgg_on_ff"] - row["cgg_off_ff"]) * 1e-15
    return Switch(gate_volts, conductance, (row["cgd_off_ff"] + row["cjd_ff"]) * 1e-15,
                  (row["cgs_off_ff"] + row["cjs_ff"]) * 1e-15, v_cm, max(channel, 0.0), on_siemens)


@dataclass(frozen=True)
class Quad:
    """The quad between a differential RF source and its two hold nodes, in the differential mode.

    source_ohm is the differential source resistance, block_cap the DC block in series with each
    side of it (None for a direct source), and hold_cap and hold_leak belong to each hold node
    besides its switches.
    """

    switch: Switch
    hold_cap: float
    hold_leak: float
    source_ohm: float
    block_cap: float = None

    def __post_init__(self):
        if not isinstance(self.switch, Switch):
            raise WaveformError(f"switch must be a Switch, not {self.switch!r}")
        _number("hold capacitance", self.hold_cap)
        _number("hold leak", self.hold_leak, infinite=True)
        _number("source resistance", self.source_ohm)
        if self.block_cap is not None:
            _number("DC-block capacitance", self.block_cap)


def block_quad(design, corner_name, hold_cap, hold_leak, block_cap, conductance_path=None, table_path=None):
    """The sized quad inside the block: the device table's switch, the buffer's hold node and the bench's source."""
    switch = table_switch(corner_name, design.switch_width, design.v_cm, conductance_path, table_path)
    return Quad(switch, hold_cap, hold_leak, design.rf_source_ohm, block_cap)


@dataclass(frozen=True)
class Result:
    """Figures of one evaluation, with the differential IF and RF amplitudes for a differential EMF."""

    f_rf: float
    f_if: float
    if_volts: complex
    rf_volts: complex
    emf: float

    @property
    def ratio_db(self):
        return _db(abs(self.if_volts) / abs(self.rf_volts)) if abs(self.rf_volts) > 0 else GAIN_FLOOR_DB

    @property
    def gain_db(self):
        return _db(2.0 * abs(self.if_volts) / self.emf)

    @property
    def loading_db(self):
        return _db(2.0 * abs(self.rf_volts) / self.emf)


def _db(ratio):
    return max(20.0 * math.log10(ratio), GAIN_FLOOR_DB) if ratio > 0 else GAIN_FLOOR_DB


def intermediate(f_rf, f_lo, harmonic):
    """fIF = fRF − harmonic·fLO, which must be positive and share a grid with fRF and fLO."""
    f_rf = _number("fRF", f_rf)
    f_lo = _number("fLO", f_lo)
    if isinstance(harmonic, bool) or not isinstance(harmonic, numbers.Integral) or harmonic < 1:
        raise WaveformError(f"the harmonic must be a whole number of at least 1, not {harmonic!r}")
    f_if = f_rf - harmonic * f_lo
    if not f_if > 0:
        raise WaveformError(f"fRF {f_rf:.9g} Hz lies below {harmonic} × fLO {f_lo:.9g} Hz, so there is no IF")
    try:
        measure.grid(f_rf, f_lo, f_if)
    except measure.MeasureError:
        raise WaveformError(f"fRF {f_rf:.9g} Hz and fLO {f_lo:.9g} Hz lie on no common grid") from None
    return f_if


def _network(quad, conductance_p, conductance_n):
    """Capacitances, conductance matrices at each step and source vector of the differential half-circuit.

    The states are the DC block's voltage (with a block), the RF node and the hold node. The
    LOP switches join each RF node to its own hold node and the LON switches to the other one,
    so in the differential mode they act through their sum and their difference.
    """
    steps = conductance_p.size
    r_half = quad.source_ohm / 2.0
    leak = 0.0 if math.isinf(quad.hold_leak) else 1.0 / quad.hold_leak
    total = conductance_p + conductance_n
    cross = conductance_p - conductance_n
    channel = quad.switch.channel_cap * total / quad.switch.on_siemens
    rf_cap = 2.0 * quad.switch.rf_cap + channel
    hold_cap = quad.hold_cap + 2.0 * quad.switch.if_cap + channel
    if quad.block_cap is None:
        capacitance = np.stack([rf_cap, hold_cap], axis=1)
        matrices = np.zeros((steps, 2, 2))
        matrices[:, 0, 0] = 1.0 / r_half + total
        matrices[:, 0, 1] = matrices[:, 1, 0] = -cross
        matrices[:, 1, 1] = leak + total
        source = np.array([1.0 / r_half, 0.0])
        return capacitance, matrices, source, (0, 1)
    capacitance = np.stack([np.full(steps, quad.block_cap), rf_cap, hold_cap], axis=1)
    matrices = np.zeros((steps, 3, 3))
    matrices[:, 0, 0] = matrices[:, 0, 1] = matrices[:, 1, 0] = 1.0 / r_half
    matrices[:, 1, 1] = 1.0 / r_half + total
    matrices[:, 1, 2] = matrices[:, 2, 1] = -cross
    matrices[:, 2, 2] = leak + total
    source = np.array([1.0 / r_half, 1.0 / r_half, 0.0])
    return capacitance, matrices, source, (1, 2)


def _integral(exponent, length):
    """(exp(s·length) − 1)/s elementwise, with the length itself where s is near zero."""
    small = np.abs(exponent * length) < 1e-9
    safe = np.where(small, 1.0, exponent)
    return np.where(small, length, np.expm1(safe * length) / safe)


def steady_state(capacitance, matrices, source, f_lo, omega, harmonics=()):
    """Periodic steady state of d(C(t)·x)/dt = −G(t)·x + b·exp(jωt) over one LO period.

    C(t) is diagonal, and C(t) and G(t) are held constant over each of the equal steps. Each
    step is propagated exactly through the eigenvectors of the symmetric C^−1/2·G·C^−1/2, and
    the charge C·x carries over from one step to the next. The state is written as
    x(t) = exp(jωt)·p(t) with p periodic. Returns p at the start of each step and, for each
    k of harmonics, the period's mean of p(t)·exp(jk·2π·fLO·t), integrated exactly over each
    step, so that a fast settling after a change of capacitance is not sampled once a step.
    """
    steps = matrices.shape[0]
    step = 1.0 / (f_lo * steps)
    scale = 1.0 / np.sqrt(capacitance)
    symmetric = matrices * scale[:, :, None] * scale[:, None, :]
    rates, vectors = np.linalg.eigh(symmetric)
    exponent = -rates - 1j * omega
    decay = np.exp(exponent * step)
    gathered = _integral(exponent, step)

    # Step propagators and source terms, each ending with the charge handed to the next step
    back = vectors.transpose(0, 2, 1)
    handover = capacitance / np.roll(capacitance, -1, axis=0)
    forcing = np.einsum("nij,nj->ni", back, scale * source[None, :])
    propagators = (handover * scale)[:, :, None] * (vectors * decay[:, None, :]) @ back / scale[:, None, :]
    drive = (handover * scale) * np.einsum("nij,nj->ni", vectors, gathered * forcing)

    # Maps from the period's start to each step's start, as a doubling scan of affine maps
    size = capacitance.shape[1]
    maps = np.zeros((steps, size + 1, size + 1), dtype=complex)
    maps[:, :size, :size] = propagators
    maps[:, :size, size] = drive
    maps[:, size, size] = 1.0
    reach = 1
    while reach < steps:
        maps[reach:] = maps[reach:] @ maps[:-reach]
        reach *= 2
    whole, offset = maps[-1, :size, :size], maps[-1, :size, size]
    start = np.linalg.solve(np.eye(size) - whole, offset)
    periodic = np.empty((steps, size), dtype=complex)
    periodic[0] = start
    periodic[1:] = maps[:-1, :size, :size] @ start + maps[:-1, :size, size]

    # Harmonics over each step from its own modes: z(τ) = exp(sτ)·z0 + forcing·(exp(sτ) − 1)/s
    modes = np.einsum("nij,nj->ni", back, periodic / scale)
    found = []
    for harmonic in harmonics:
        turn = 2j * np.pi * harmonic * f_lo
        weight = _integral(exponent + turn, step)
        inside = modes * weight + forcing / exponent * (weight - _integral(np.full(1, turn), step))
        rotation = np.exp(turn * step * np.arange(steps))[:, None]
        found.append(np.sum(rotation * scale * np.einsum("nij,nj->ni", vectors, inside), axis=0) * f_lo)
    return periodic, found


def evaluate(quad, gates, f_rf, harmonic, emf=1.0, channel_v=None):
    """Terminal ratio, gain and loading of the quad at fRF, with the IF at fRF − harmonic·fLO.

    emf is the differential RF EMF amplitude, and channel_v the level of the switches'
    channel (by default that of the conductance table).
    """
    if not isinstance(quad, Quad):
        raise WaveformError(f"quad must be a Quad, not {quad!r}")
    if not isinstance(gates, Gates):
        raise WaveformError(f"gates must be Gates, not {gates!r}")
    f_if = intermediate(f_rf, gates.f_lo, harmonic)
    emf = _number("EMF", emf)
    if gates.lop.shape != gates.lon.shape or gates.lop.ndim != 1 or gates.lop.size < LEAST_STEPS:
        raise WaveformError(f"LOP and LON must hold the same number of steps, at least {LEAST_STEPS}")
    for name, values in (("LOP", gates.lop), ("LON", gates.lon)):
        if np.any(np.isnan(values)):
            raise WaveformError(f"the {name} gate waveform holds NaN")

    conductance_p = quad.switch.siemens(gates.lop, channel_v)
    conductance_n = quad.switch.siemens(gates.lon, channel_v)
    capacitance, matrices, source, (rf, hold) = _network(quad, conductance_p, conductance_n)
    # Harmonic −h of p is the IF and harmonic 0 the RF. Each side's EMF is half the differential
    # one, and each differential amplitude twice the half-circuit's, so the two factors cancel.
    _, (intermediate_part, radio_part) = steady_state(capacitance, matrices, source, gates.f_lo,
                                                      2.0 * math.pi * f_rf, harmonics=(harmonic, 0))
    if_volts = intermediate_part[hold] * emf
    rf_volts = radio_part[rf] * emf
    return Result(float(f_rf), f_if, complex(if_volts), complex(rf_volts), emf)
