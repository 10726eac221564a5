"""Tone, pulse and settling measurement tests"""

import cmath
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gismixsizer.measure import (LEAST_SWING_V, MeasureError, NoPulse, db, grid, pulse, read_raw, settled,
                                 tone)

CASES = Path(__file__).resolve().parent / "cases"
TWO_PI = 2 * math.pi


def jittered_time(stop, mean_step, seed):
    """Return increasing time points from 0 to stop with steps of 0.5 to 1.5 mean_step."""
    rng = np.random.default_rng(seed)
    steps = mean_step * rng.uniform(0.5, 1.5, int(1.2 * stop / mean_step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def write_raw(path, columns, plot="Transient Analysis", binary=True, points=None):
    """Write an ngspice style raw file, with points in place of the true count when given."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    kinds = ["time" if name == "time" else "voltage" for name in names]
    header = [
        "Title: * measure test",
        "Date: Thu Jan  1 00:00:00  1970",
        "Command: ngspice-45",
        f"Plotname: {plot}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points if points is not None else data.shape[0]}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    if binary:
        header.append("Binary:")
        Path(path).write_bytes(("\n".join(header) + "\n").encode("ascii") + data.astype("<f8").tobytes())
        return
    lines = header + ["Values:"]
    for index, row in enumerate(data):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    Path(path).write_text("\n".join(lines) + "\n")


# DFT against a hand calculation

def test_tone_against_hand_calculation():
    time = jittered_time(3e-9, 1e-12, seed=1)
    angle = TWO_PI * 1e9 * time
    values = 0.3 + 0.75 * np.cos(angle - math.radians(40)) + 0.5 * np.sin(2 * angle)

    # 0.75 cos(wt - 40 deg) is 0.75 exp(-j 40 deg) = 0.75 (0.766044 - j 0.642788) = 0.574533 - j 0.482091
    fundamental = tone(time, values, 1e9, 1e-9, 2e-9)
    print(f"1 GHz phasor {fundamental:.6f}")
    assert fundamental.real == pytest.approx(0.574533, abs=1e-4)
    assert fundamental.imag == pytest.approx(-0.482091, abs=1e-4)

    # 0.5 sin(2wt) is 0.5 cos(2wt - 90 deg), so its phasor is -j 0.5 (start off a period, phase still from t = 0)
    second = tone(time, values, 2e9, 1.25e-9, 1e-9)
    print(f"2 GHz phasor {second:.6f}")
    assert second.real == pytest.approx(0.0, abs=1e-4)
    assert second.imag == pytest.approx(-0.5, abs=1e-4)

    mean = tone(time, values, 0.0, 1e-9, 2e-9)
    print(f"mean {mean:.6f}")
    assert mean.real == pytest.approx(0.3, abs=1e-5)
    assert mean.imag == 0.0


def test_tones_on_the_grid_do_not_leak():
    time = jittered_time(3e-9, 0.1e-12, seed=2)
    values = (0.2 * np.cos(TWO_PI * 1e9 * time + math.radians(10))
              + 1.0 * np.cos(TWO_PI * 58e9 * time - math.radians(70))
              + 0.5 * np.cos(TWO_PI * 95e9 * time))

    # 95 GHz would alias onto the 1 GHz bin with only 32 points a period
    intermediate = tone(time, values, 1e9, 1e-9, 2e-9)
    radio = tone(time, values, 58e9, 1e-9, 2e-9)
    print(f"1 GHz {abs(intermediate):.6f} at {math.degrees(cmath.phase(intermediate)):.3f} deg, "
          f"58 GHz {abs(radio):.6f} at {math.degrees(cmath.phase(radio)):.3f} deg")
    assert abs(intermediate) == pytest.approx(0.2, abs=1e-4)
    assert math.degrees(cmath.phase(intermediate)) == pytest.approx(10.0, abs=0.05)
    assert abs(radio) == pytest.approx(1.0, abs=1e-3)
    assert math.degrees(cmath.phase(radio)) == pytest.approx(-70.0, abs=0.05)

    for empty in (2e9, 57e9, 59e9):
        residue = abs(tone(time, values, empty, 1e-9, 2e-9))
        print(f"{empty / 1e9:g} GHz residue {residue:.2e}")
        assert residue < 1e-4


def test_cubic_interpolation_on_a_sparse_record():
    time = jittered_time(3e-9, 1e-12, seed=6)
    values = np.cos(TWO_PI * 58e9 * time) + 0.01 * np.cos(TWO_PI * 1e9 * time)

    # About 17 points a 58 GHz period, where linear interpolation loses about 1 %
    for interpolation, radio_error, intermediate_error, residue_limit in (
            ("linear", 0.02, 0.02, 2e-4), ("cubic", 2e-4, 1e-3, 2e-6)):
        radio = tone(time, values, 58e9, 1e-9, 2e-9, interpolation=interpolation)
        intermediate = tone(time, values, 1e9, 1e-9, 2e-9, interpolation=interpolation)
        residue = abs(tone(time, values, 2e9, 1e-9, 2e-9, interpolation=interpolation))
        print(f"{interpolation}: 58 GHz {abs(radio):.6f}, 1 GHz {abs(intermediate):.6f}, 2 GHz residue {residue:.2e}")
        assert abs(radio) == pytest.approx(1.0, rel=radio_error)
        assert abs(intermediate) == pytest.approx(0.01, rel=intermediate_error)
        assert residue < residue_limit

    with pytest.raises(MeasureError, match="interpolation"):
        tone(time, values, 1e9, 1e-9, 2e-9, interpolation="quadratic")


# Against ngspice's fourier

def parse_fourier(text, vector):
    rows = {}
    block = text.split(f"Fourier analysis for {vector}:", 1)
    if len(block) != 2:
        return rows
    for line in block[1].splitlines():
        match = re.match(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s*$", line)
        if match:
            rows[int(match.group(1))] = (float(match.group(2)), float(match.group(3)), float(match.group(4)))
        elif rows:
            break
    return rows


def test_tone_against_ngspice_fourier(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, and the fourier comparison needs it")
    deck = CASES / "fourier.cir"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    print(f"running ngspice on {deck.name}")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = parse_fourier(run.stdout, "v(out)")
    assert sorted(rows) == list(range(10)), f"fourier table not found in ngspice output:\n{run.stdout}"

    # Fourier takes the last period of 1 GHz before tstop = 4 ns and refers its phase to a sine
    record = read_raw(tmp_path / "fourier.raw", ["v(out)"])
    ascii_record = read_raw(tmp_path / "fourier_ascii.raw", ["V(OUT)"])
    print(f"binary and ASCII raw files hold {record['time'].size} points")
    assert np.allclose(ascii_record["time"], record["time"], rtol=1e-14, atol=0)
    assert np.allclose(ascii_record["V(OUT)"], record["v(out)"], rtol=1e-14, atol=1e-15)
    for harmonic, (frequency, magnitude, phase) in rows.items():
        measured = tone(record["time"], record["v(out)"], frequency, 3e-9, 1e-9)
        measured_phase = math.degrees(cmath.phase(measured)) + 90
        print(f"harmonic {harmonic}: fourier {magnitude:.6g} at {phase:.4g} deg, "
              f"tone {abs(measured):.6g} at {measured_phase:.4g} deg")
        if magnitude < 1e-6:
            assert abs(measured) < 1e-6
            continue
        assert abs(measured) == pytest.approx(magnitude, rel=1e-4)
        if harmonic > 0:
            assert (measured_phase - phase + 180) % 360 - 180 == pytest.approx(0.0, abs=0.01)

    # Known source amplitudes
    for harmonic, magnitude in ((0, 0.1), (1, 1.0), (2, 0.5), (3, 0.25)):
        assert rows[harmonic][1] == pytest.approx(magnitude, rel=1e-3)


# Records that must be refused

def test_tone_refuses_incoherent_short_coarse_and_non_finite_records():
    time = jittered_time(3.2e-9, 1e-12, seed=3)
    values = np.cos(TWO_PI * 1e9 * time)

    # Coherence just inside and just past the limit
    tone(time, values, 1e9, 1e-9, 2e-9 * (1 + 5e-7))
    with pytest.raises(MeasureError, match="not coherent"):
        tone(time, values, 1e9, 1e-9, 2e-9 * (1 + 2e-6))
    with pytest.raises(MeasureError, match="not coherent"):
        tone(time, values, 1e9, 1e-9, 1.5e-9)
    print("incoherent windows refused")

    # Record too short at either end
    with pytest.raises(MeasureError, match="does not cover"):
        tone(time, values, 1e9, 1.3e-9, 2e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        tone(time + 0.1e-9, values, 1e9, 0.05e-9, 2e-9)
    print("short records refused")

    # Steps just under and just over 8 points a period
    for points, fails in ((8.1, False), (7.9, True)):
        coarse = np.arange(0.0, 3.2e-9, 1e-9 / points)
        wave = np.cos(TWO_PI * 1e9 * coarse)
        if fails:
            with pytest.raises(MeasureError, match="points a period"):
                tone(coarse, wave, 1e9, 1e-9, 2e-9)
        else:
            tone(coarse, wave, 1e9, 1e-9, 2e-9)
    print("coarse record refused")

    broken = values.copy()
    broken[len(broken) // 2] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        tone(time, broken, 1e9, 1e-9, 2e-9)
    print("non-finite record refused")


# Raw files

def test_read_raw_binary_and_ascii(tmp_path):
    time = jittered_time(1e-9, 10e-12, seed=4)
    columns = {"time": time, "v(ifp)": np.sin(TWO_PI * 1e9 * time), "v(ifn)": -np.sin(TWO_PI * 1e9 * time)}
    for binary in (True, False):
        path = tmp_path / f"bench_{'binary' if binary else 'ascii'}.raw"
        write_raw(path, columns, binary=binary)
        record = read_raw(path, ["V(IFP)", "v(ifn)"])
        print(f"{path.name}: {record['time'].size} points")
        assert set(record) == {"time", "V(IFP)", "v(ifn)"}
        assert np.allclose(record["time"], time, rtol=1e-14, atol=0)
        assert np.allclose(record["V(IFP)"], columns["v(ifp)"], rtol=0, atol=1e-14)
        assert record["v(ifn)"].dtype == float


def test_read_raw_refuses_bad_files(tmp_path):
    time = np.linspace(0.0, 1e-9, 11)
    good = {"time": time, "v(ifp)": np.zeros(11)}

    with pytest.raises(MeasureError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw", ["v(ifp)"])

    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(np.random.default_rng(5).bytes(4000))
    with pytest.raises(MeasureError, match="not readable"):
        read_raw(garbled, ["v(ifp)"])

    truncated = tmp_path / "truncated.raw"
    write_raw(truncated, good, points=100)
    with pytest.raises(MeasureError, match="not readable"):
        read_raw(truncated, ["v(ifp)"])

    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(MeasureError, match="no plot"):
        read_raw(empty, ["v(ifp)"])
    print("missing, garbled, truncated and empty files refused")

    missing = tmp_path / "missing.raw"
    write_raw(missing, good)
    with pytest.raises(MeasureError, match="no vector 'v\\(ifn\\)'"):
        read_raw(missing, ["v(ifp)", "v(ifn)"])

    sweep = tmp_path / "sweep.raw"
    write_raw(sweep, {"v-sweep": time, "v(ifp)": time}, plot="DC transfer characteristic")
    with pytest.raises(MeasureError, match="not a transient"):
        read_raw(sweep, ["v(ifp)"])

    backwards = tmp_path / "backwards.raw"
    write_raw(backwards, {"time": time[[0, 1, 3, 2, 4, 5, 6, 7, 8, 9, 10]], "v(ifp)": np.zeros(11)}, binary=False)
    with pytest.raises(MeasureError, match="does not increase"):
        read_raw(backwards, ["v(ifp)"])
    print("missing vector, sweep and backward time refused")


# dB and settling

def test_db():
    assert db(1.0) == 0.0
    assert db(0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert db(-2.0) == pytest.approx(6.0206, abs=1e-4)
    assert db(complex(3, 4)) == pytest.approx(13.9794, abs=1e-4)
    assert db(0.0) == pytest.approx(-300.0)
    assert db(0.0, floor=1e-9) == pytest.approx(-180.0)
    with pytest.raises(MeasureError):
        db(float("nan"))


def series_from_changes(first, changes_db):
    values = [first]
    for change in changes_db:
        values.append(values[-1] * 10 ** (change / 20))
    return values


def test_settled_around_the_tolerance():
    for sign in (1, -1):
        inside = settled(series_from_changes(0.25, [sign * 0.0999, sign * 0.0995]))
        outside = settled(series_from_changes(0.25, [sign * 0.1002, sign * 0.1001]))
        print(f"sign {sign}: inside {inside.reason}; outside {outside.reason}")
        assert inside.ok and inside.unit == "dB"
        assert inside.last_change_db == pytest.approx(0.0995, abs=1e-9)
        assert not outside.ok and "exceeds" in outside.reason


def test_settled_finds_the_worst_change_in_either_order():
    early = settled(series_from_changes(0.25, [0.3, 0.05, 0.04]))
    late = settled(series_from_changes(0.25, [0.04, 0.05, 0.3]))
    print(f"early: {early.reason}; late: {late.reason}")
    assert not early.ok and "windows 1 and 2" in early.reason
    assert not late.ok and "windows 3 and 4" in late.reason


def test_settled_refuses_growing_changes():
    growing = settled(series_from_changes(0.25, [0.01, 0.02]))
    shrinking = settled(series_from_changes(0.25, [0.02, 0.01]))
    print(f"growing: {growing.reason}; shrinking: {shrinking.reason}")
    assert not growing.ok and "grow" in growing.reason
    assert shrinking.ok
    assert settled([0.5, 0.5, 0.5]).ok


def test_settled_floor():
    balanced = settled([0.0, 0.0, 0.0, 0.0])
    print(f"balanced residue {db(0.0):.1f} dB: {balanced.reason}")
    assert balanced.ok and balanced.last_change == 0.0
    assert math.isfinite(db(0.0))
    assert settled([0.0, 1e-13, 0.0]).ok
    assert settled([2e-12, 2.5e-12, 2e-12]).ok
    assert not settled([0.0, 0.0, 1e-3]).ok
    assert not settled([1e-3, 0.0, 0.0]).ok


def test_settled_absolute_dc_levels():
    inside = settled([0.6, 0.6004, 0.6007], absolute=1e-3)
    outside = settled([0.6, 0.6012, 0.6020], absolute=1e-3)
    print(f"DC inside: {inside.reason}; outside: {outside.reason}")
    assert inside.ok and inside.unit == "V"
    assert inside.last_change == pytest.approx(3e-4)
    assert not outside.ok
    with pytest.raises(MeasureError):
        inside.last_change_db


def test_settled_needs_three_finite_windows():
    for series in ([], [1.0], [1.0, 1.0]):
        with pytest.raises(MeasureError, match="at least 3"):
            settled(series)
    with pytest.raises(MeasureError, match="non-finite"):
        settled([1.0, float("inf"), 1.0])


# Frequency grid

def test_grid_of_both_design_points():
    for frequencies in ((58e9, 19e9, 1e9), (1e9, 19e9, 58e9)):
        step = grid(*frequencies)
        print(f"{frequencies} -> {step:.6g} Hz")
        assert step == pytest.approx(1e9, rel=1e-12)
    for frequencies in ((65e9, 64e9 / 3, 1e9), (1e9, 64e9 / 3, 65e9)):
        step = grid(*frequencies)
        print(f"{frequencies} -> {step:.6g} Hz")
        assert step == pytest.approx(1e9 / 3, rel=1e-12)


def test_grid_tolerance_and_no_common_grid():
    assert grid(58e9, 19e9 + 5e-7 * 1e9, 1e9) == pytest.approx(1e9, rel=1e-12)
    with pytest.raises(MeasureError, match="no common grid"):
        grid(58e9, 19e9 + 2e-6 * 1e9, 1e9)
    with pytest.raises(MeasureError, match="no common grid"):
        grid(58e9, 19e9 * math.sqrt(2))
    for frequencies in ((58e9, 1e9), (1e9, 58e9)):
        assert grid(*frequencies, largest_multiple=58) == pytest.approx(1e9, rel=1e-12)
        with pytest.raises(MeasureError, match="within 57 steps"):
            grid(*frequencies, largest_multiple=57)
    with pytest.raises(MeasureError):
        grid()
    with pytest.raises(MeasureError):
        grid(58e9, -1e9)
    print("grid tolerance and incommensurate set checked")


def test_settled_resolution_lets_scatter_grow():
    # Changes of 0.01 then 0.04 dB grow, but stay within a 0.05 dB resolution
    series = [1.0, 10 ** (0.01 / 20), 10 ** (0.05 / 20)]
    assert not settled(series).ok
    assert settled(series, resolution=0.05).ok
    assert not settled(series, resolution=0.039).ok


def test_settled_resolution_keeps_the_tolerance():
    series = [1.0, 10 ** (0.01 / 20), 10 ** (0.12 / 20)]
    assert not settled(series, resolution=0.09).ok
    with pytest.raises(MeasureError, match="resolution"):
        settled(series, resolution=0.2)


# Pulses

F_LO = 19e9
PERIOD = 1 / F_LO
DELAY = 10e-12


def trapezoids(time, duties, rise, fall=None, low=0.0, high=1.2):
    """Return a trapezoid train whose duty steps through duties, one a period.

    A duty is the width at half height times F_LO, and rise and fall are the full
    0 to 100 % ramps. Each pulse's rising ramp starts DELAY after a whole period.
    """
    fall = rise if fall is None else fall
    duties = np.atleast_1d(duties)
    periods = np.floor((time - DELAY) / PERIOD)
    phase = time - DELAY - periods * PERIOD
    end = duties[periods.astype(int) % duties.size] * PERIOD + (rise + fall) / 2
    shape = np.minimum(np.clip(phase / rise, 0.0, 1.0), np.clip((end - phase) / fall, 0.0, 1.0))
    return low + (high - low) * shape


def fine_time(seed=None):
    """Return 3 ns of 0.05 ps steps, jittered by up to half a step when seeded."""
    if seed is None:
        return np.linspace(0.0, 3e-9, 60001)
    return jittered_time(3e-9, 0.05e-12, seed)


def test_pulse_recovers_ideal_trapezoids():
    time = fine_time(seed=7)

    # A 7 ps ramp rises 10 to 90 % in 5.6 ps, so rise = 5.6 / 0.8 = 7 ps; 1 ns at 19 GHz is 19 periods
    result = pulse(time, trapezoids(time, 0.2, 7e-12), F_LO, 1e-9, 1e-9)
    print(f"symmetric: {result}")
    assert result.duty == pytest.approx(0.2, rel=1e-9)
    assert result.rise == pytest.approx(7e-12, rel=1e-9)
    assert result.fall == pytest.approx(7e-12, rel=1e-9)
    assert result.high == pytest.approx(1.2, rel=1e-12)
    assert result.low == pytest.approx(0.0, abs=1e-12)
    assert result.count == 19
    assert result.duty_spread < 1e-9
    assert result.rise_spread < 1e-20

    # Rise 5 ps and fall 9 ps stay on their own edges
    skewed = pulse(time, trapezoids(time, 0.2, 5e-12, 9e-12, low=0.1, high=1.1), F_LO, 1e-9, 1e-9)
    print(f"skewed: {skewed}")
    assert skewed.duty == pytest.approx(0.2, rel=1e-9)
    assert skewed.rise == pytest.approx(5e-12, rel=1e-9)
    assert skewed.fall == pytest.approx(9e-12, rel=1e-9)
    assert skewed.high == pytest.approx(1.1, rel=1e-12)
    assert skewed.low == pytest.approx(0.1, rel=1e-12)


def test_pulse_tolerances():
    time = fine_time()

    # Swing 0.1 % either side of LEAST_SWING_V
    for high, fails in ((0.999 * LEAST_SWING_V, True), (1.001 * LEAST_SWING_V, False)):
        values = trapezoids(time, 0.2, 7e-12, high=high)
        if fails:
            with pytest.raises(NoPulse, match="below") as caught:
                pulse(time, values, F_LO, 1e-9, 1e-9)
            assert caught.value.high == pytest.approx(high, rel=1e-12)
            assert caught.value.low == 0.0
        else:
            assert pulse(time, values, F_LO, 1e-9, 1e-9).high == pytest.approx(high, rel=1e-12)
    print("swing just below LEAST_SWING_V refused, just above measured")

    # 19 periods and 0.5 or 2 in a million, against a tolerance of 1 in a million
    values = trapezoids(time, 0.2, 7e-12)
    assert pulse(time, values, F_LO, 1e-9, 1e-9 * (1 + 5e-7)).count == 19
    with pytest.raises(MeasureError, match="not coherent"):
        pulse(time, values, F_LO, 1e-9, 1e-9 * (1 + 2e-6))
    print("incoherent window refused")

    # A 5.6 ps edge needs steps of at most 5.6 / 4 = 1.4 ps; one gap sits on a low stretch inside the window
    gap_start = 1.35e-9
    for points, fails in ((3.95, True), (4.05, False)):
        gap = 5.6e-12 / points
        gapped = np.union1d(time[(time < gap_start) | (time > gap_start + gap)], [gap_start, gap_start + gap])
        wave = trapezoids(gapped, 0.2, 7e-12)
        if fails:
            with pytest.raises(MeasureError, match="3.95 points on the 5.6e-12 s 10 to 90 % edge"):
                pulse(gapped, wave, F_LO, 1e-9, 1e-9)
        else:
            assert pulse(gapped, wave, F_LO, 1e-9, 1e-9).rise == pytest.approx(7e-12, rel=1e-9)
    print("record step just too coarse for the edge refused")


def test_pulse_judges_its_edge_rule_on_the_shortest_edge():
    # 40 points a period, 1.316 ps apart. Each pulse rises over 6 steps, holds 8 and falls over 6, so its
    # 10 to 90 % edges span 4.8 steps, and the pulse of period 12 rises over 3 steps, 2.4 of them from 10 to 90 %.
    # The mean rise, (19 x 4.8 + 2.4) / 20 = 4.68 steps, would pass the rule of 4, the shortest does not.
    step = PERIOD / 40
    index = np.arange(30 * 40 + 1)
    time = index * step

    def train(short_period):
        knots, levels = [], []
        for period in range(30):
            rise = 3 if period == short_period else 6
            base = 40 * period + 5
            knots += [base, base + rise, base + rise + 8, base + rise + 14]
            levels += [0.0, 1.2, 1.2, 0.0]
        return np.interp(index, knots, levels)

    # Half height lies 3 steps into each edge, so each pulse is 6 + 8 = 14 steps wide there, d = 14 / 40
    even = pulse(time, train(None), F_LO, 5 * PERIOD, 20 * PERIOD)
    print(f"even edges: rise {even.rise * 1e12:.4f} ps, duty {even.duty:.4f}")
    assert even.rise == pytest.approx(6 * step, rel=1e-9)
    assert even.duty == pytest.approx(14 / 40, rel=1e-9)

    with pytest.raises(MeasureError, match=r"gives 2\.40 points on the 3\.15789e-12 s 10 to 90 % edge, need 4"):
        pulse(time, train(12), F_LO, 5 * PERIOD, 20 * PERIOD)
    print("one rise of 3 steps among rises of 6 refused")


def test_pulse_refuses_too_few_points_a_period():
    # Steps of a 7.9th of a period, against the 8 points a period that the rule needs
    time = np.arange(0.0, 3e-9, PERIOD / 7.9)
    with pytest.raises(MeasureError, match=r"gives 7\.90 points a period at 1\.9e\+10 Hz, need 8"):
        pulse(time, trapezoids(time, 0.2, 7e-12), F_LO, 1e-9, 1e-9)
    print("7.9 points a period refused")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_pulse_judges_edges_that_reach_past_a_one_period_window(edge):
    # A slow pulse of d = 0.4 with 20 ps ramps reaches half height 10 ps into its rise. A one-period
    # window that starts 1 ps before the half height of a rise leaves the lower part of that rise before
    # it, and one that ends 1 ps after it leaves the whole fall after it. A 5 ps gap in the record on that
    # part of the edge gives 16 / 5 = 3.2 points on the 16 ps edge from 10 to 90 %, and lies outside the
    # window, where the points-a-period rule does not look.
    time = fine_time()
    rise_half = 30 * PERIOD + DELAY + 10e-12
    if edge == "rise":
        start = rise_half - 1e-12
        gap = (start - 7.5e-12, start - 2.5e-12)
    else:
        start = rise_half + 1e-12 - PERIOD
        gap = (start + PERIOD + 17e-12, start + PERIOD + 22e-12)

    whole = pulse(time, trapezoids(time, 0.4, 20e-12), F_LO, start, PERIOD)
    print(f"one period over the {edge}: duty {whole.duty:.6f}, rise {whole.rise * 1e12:.4f} ps")
    assert whole.count == 1
    assert whole.duty == pytest.approx(0.4, rel=1e-9)
    assert whole.rise == pytest.approx(20e-12, rel=1e-9)

    gapped = np.union1d(time[(time < gap[0]) | (time > gap[1])], gap)
    with pytest.raises(MeasureError, match=r"gives 3\.20 points on the 1\.6e-11 s 10 to 90 % edge, need 4"):
        pulse(gapped, trapezoids(gapped, 0.4, 20e-12), F_LO, start, PERIOD)
    print(f"5 ps gap on the {edge} outside the window refused")


def test_pulse_refuses_single_edges():
    time = fine_time()

    # A step or a ramp that only falls or only rises, over 19 periods and over one
    falling_step = np.where(time < 1.5e-9, 1.2, 0.0)
    falling_ramp = np.interp(time, [1.2e-9, 1.5e-9], [1.2, 0.0])
    for name, values in (("falling step", falling_step), ("falling ramp", falling_ramp)):
        for start, window in ((1e-9, 1e-9), (1.48e-9, PERIOD)):
            with pytest.raises(MeasureError, match="no rising crossing"):
                pulse(time, values, F_LO, start, window)
            print(f"{name} in {window * 1e12:.1f} ps refused")
    for name, values in (("rising step", 1.2 - falling_step), ("rising ramp", 1.2 - falling_ramp)):
        with pytest.raises(MeasureError, match="found 1 pulses in the 19"):
            pulse(time, values, F_LO, 1e-9, 1e-9)
        with pytest.raises(MeasureError, match="record ends before"):
            pulse(time, values, F_LO, 1.48e-9, PERIOD)
        print(f"{name} refused")


def test_pulse_refuses_stuck_garbled_and_broken_trains():
    time = fine_time()
    values = trapezoids(time, 0.2, 7e-12)

    with pytest.raises(NoPulse) as caught:
        pulse(time, np.full_like(time, 0.7), F_LO, 1e-9, 1e-9)
    assert caught.value.high == 0.7 and caught.value.low == 0.7
    print(f"stuck: {caught.value}")

    broken = values.copy()
    broken[30000] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        pulse(time, broken, F_LO, 1e-9, 1e-9)
    with pytest.raises(MeasureError, match="one length"):
        pulse(time, values[:-1], F_LO, 1e-9, 1e-9)
    with pytest.raises(MeasureError, match="does not increase"):
        pulse(time[::-1], values, F_LO, 1e-9, 1e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        pulse(time, values, F_LO, 2.5e-9, 1e-9)
    print("non-finite, unequal, backward and short records refused")

    # Period 25 runs from 25 T + 10 ps = 1.326 ns; its low stretch is 17.5 to 52.6 ps into it
    period = (time >= 25 * PERIOD) & (time < 26 * PERIOD)
    extra = values + 1.2 * np.clip((6e-12 - np.abs(time - 1.36e-9)) / 2e-12, 0.0, 1.0)
    with pytest.raises(MeasureError, match="found 20 pulses in the 19"):
        pulse(time, extra, F_LO, 1e-9, 1e-9)
    missing = np.where(period, 0.0, values)
    with pytest.raises(MeasureError, match="found 18 pulses in the 19"):
        pulse(time, missing, F_LO, 1e-9, 1e-9)

    # A pulse of 0.72 V against a 90 % level of 0.9 (18 x 1.2 + 0.72) / 19 = 1.057 V
    short = np.where(period, 0.6 * values, values)
    with pytest.raises(MeasureError, match="does not reach its 90 % level"):
        pulse(time, short, F_LO, 1e-9, 1e-9)
    print("extra, missing and short pulses refused")


def test_pulse_sense_of_a_negative_going_train():
    time = fine_time(seed=8)

    # Dips of d = 0.2 leave the high part 1 - 0.2 = 0.8 wide
    result = pulse(time, 1.2 - trapezoids(time, 0.2, 7e-12, 5e-12), F_LO, 1e-9, 1e-9)
    print(f"negative-going: {result}")
    assert result.duty == pytest.approx(0.8, rel=1e-9)
    assert result.rise == pytest.approx(5e-12, rel=1e-9)
    assert result.fall == pytest.approx(7e-12, rel=1e-9)
    assert result.count == 19


def test_pulse_averages_alternating_duties():
    time = fine_time(seed=9)

    # 20 periods hold 10 of each, so the mean is (0.18 + 0.22) / 2 = 0.2 and the spread 0.04
    for duties in ((0.18, 0.22), (0.22, 0.18)):
        result = pulse(time, trapezoids(time, duties, 7e-12), F_LO, 1e-9, 20 * PERIOD)
        print(f"duties {duties}: duty {result.duty:.9f}, spread {result.duty_spread:.9f}")
        assert result.count == 20
        assert result.duty == pytest.approx(0.2, rel=1e-9)
        assert result.duty_spread == pytest.approx(0.04, rel=1e-8)
        assert result.rise == pytest.approx(7e-12, rel=1e-9)


# Settling of complex DC levels

def test_settled_absolute_takes_complex_levels_with_no_imaginary_part():
    # Three levels of 0.2 + 0j V change by 0 V, well within 1 mV
    result = settled([0.2 + 0j, 0.2 + 0j, 0.2 + 0j], absolute=1e-3)
    print(f"complex DC levels: {result.reason}")
    assert result.ok and result.unit == "V"
    assert result.last_change == 0.0

    # A level with 0.1 mV of imaginary part is no DC level
    with pytest.raises(MeasureError, match="real DC levels"):
        settled([0.2 + 0j, 0.2 + 1e-4j, 0.2 + 0j], absolute=1e-3)
    print("complex level with an imaginary part refused")
