"""Figures of the pulse bench"""

import contextlib
import io
import math
import shutil

import numpy as np
import pytest
import synthetic_decks

from gismixsizer import measure, pulsepost, quad
from gismixsizer.design import ROOT

SCHEMATIC = ROOT / "build" / "netlist" / "vband_switch_quad.spice"
PARAMETERS = {"f_rf": 58e9, "f_lo": 19e9, "f_if": 1e9, "e_rf": 0.02}
T_LO = 1 / 19e9


def synthesize(folder, changes=(), replace=()):
    """Run the synthetic deck with some .param values or lines changed; return its raw file."""
    return synthetic_decks.run_case("pulse_synthetic", folder, "pulse.raw", changes, replace)


def signoff_folder(folder, raw):
    """Lay out a signoff run folder around a raw file, with the schematic quad as its cells."""
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing (run make build)"
    folder.mkdir(parents=True, exist_ok=True)
    if raw.parent != folder:
        shutil.copy(raw, folder / "pulse.raw")
    shutil.copy(SCHEMATIC, folder / "cells.spice")
    return folder


def run_post(folder, corner="tt"):
    """Run the post script's main in a signoff folder; return its status, output and errors."""
    output, errors = io.StringIO(), io.StringIO()
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SIGNOFF_DIR", str(folder))
        patch.setenv("SIGNOFF_CORNER", corner)
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            status = pulsepost.main()
    printed = {}
    for line in output.getvalue().splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    print(f"post script returned {status} with {len(printed)} figures")
    return status, printed, errors.getvalue()


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    return synthesize(tmp_path_factory.mktemp("synthetic"))


@pytest.fixture(scope="module")
def signoff_run(synthetic, tmp_path_factory):
    folder = signoff_folder(tmp_path_factory.mktemp("signoff"), synthetic)
    return (folder,) + run_post(folder)


# Figures of the synthetic waveforms

def test_figures_against_hand_calculation(synthetic):
    measured = pulsepost.figures(pulsepost.load(synthetic, PARAMETERS))
    values = measured.values
    print(f"LOP duty {values['lop_duty']:.4f}, LON duty {values['lon_duty']:.4f}, "
          f"current {values['current_ma']:.3f} mA")

    expected = {
        "lop_duty": 0.2, "lop_rise_ps": 8.0, "lop_fall_ps": 8.0, "lop_high_v": 1.25, "lop_low_v": -0.05,
        "lon_duty": 0.16, "lon_rise_ps": 6.0, "lon_fall_ps": 6.0, "lon_high_v": 1.2, "lon_low_v": 0.02,
        "lop_current_ma": 2.5, "lon_current_ma": 3.0, "current_ma": 5.5,
        "duty_difference": 0.04, "rise_difference_ps": 2.0,
    }
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-6), name

    # 2 mV of differential IF against 8 mV of differential RF and 20 mV of EMF
    assert values["gain_db"] == pytest.approx(20 * math.log10(2 * 2e-3 / 20e-3), abs=0.01)
    assert values["ratio_db"] == pytest.approx(20 * math.log10(2e-3 / 8e-3), abs=0.01)
    assert values["loading_db"] == pytest.approx(20 * math.log10(2 * 8e-3 / 20e-3), abs=0.01)
    assert all(result.ok for result in measured.judged.values())
    assert not measured.faults


def test_difference_follows_the_wider_gate(tmp_path):
    raw = synthesize(tmp_path, changes=[("lop_duty", "0.16"), ("lon_duty", "0.2")])
    values = pulsepost.figures(pulsepost.load(raw, PARAMETERS)).values
    print(f"LON wider: duty difference {values['duty_difference']:.4f}")
    assert values["lop_duty"] == pytest.approx(0.16, abs=1e-6)
    assert values["duty_difference"] == pytest.approx(-0.04, abs=1e-6)
    assert values["rise_difference_ps"] == pytest.approx(2.0, abs=1e-6)


# Faults of the bench

def test_missing_raw_fails(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasureError, match="no such raw file"):
        pulsepost.load(tmp_path / "pulse.raw", PARAMETERS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert pulsepost.main() == 1
    print("missing raw fails")


def test_missing_vector_fails(tmp_path):
    raw = synthesize(tmp_path, replace=[(" v(xgn.base)\n", "\n")])
    with pytest.raises(measure.MeasureError, match=r"no vector 'v\(xgn.base\)'"):
        pulsepost.load(raw, PARAMETERS)
    print("missing vector fails")


def test_missing_parameter_fails(synthetic):
    with pytest.raises(measure.MeasureError, match="e_rf"):
        pulsepost.load(synthetic, {"f_rf": 58e9, "f_lo": 19e9, "f_if": 1e9})
    print("missing parameter fails")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.spice"
    path.write_text(".param f_rf = 58e9\n.param vctrl = half\n")
    with pytest.raises(measure.MeasureError, match="unreadable value"):
        pulsepost.read_parameters(path)
    print("garbled parameter file fails")


def test_missing_corner_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert pulsepost.main() == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err
    print("missing corner fails")


def test_cells_without_the_quad_fail(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* The cells of bench pulse\n.subckt vband_if_buffer IN OUT VDD VSS\n.ends\n")
    with pytest.raises(measure.MeasureError, match="vband_switch_quad"):
        pulsepost.quad_cells(path)
    print("cells without the quad fail")


def test_stuck_gate_prints_failing_gain(tmp_path):
    raw = synthesize(tmp_path / "run", changes=[("lop_high", "-0.05")])
    status, printed, errors = run_post(signoff_folder(tmp_path / "run", raw))
    assert status == 1
    assert printed["lop_duty"] == 0
    assert printed["lop_high_v"] == printed["lop_low_v"] == pytest.approx(-0.05)
    assert printed["lop_current_ma"] == pytest.approx(2.5)
    assert "lop_rise_ps" not in printed and "trapezoid_gain_db" not in printed
    assert math.isfinite(printed["gain_db"])
    assert "LOP does not pulse" in errors


def test_subharmonic_gate_prints_failing_duty(tmp_path):
    raw = synthesize(tmp_path / "run", replace=[("{lop_duty*t_lo - lop_ramp} {t_lo})",
                                                 "{lop_duty*t_lo - lop_ramp} {2*t_lo})")])
    status, printed, errors = run_post(signoff_folder(tmp_path / "run", raw))
    print(f"LOP pulsing every other LO period: duty {printed['lop_duty']}")
    assert status == 1
    assert printed["lop_duty"] == 0
    assert printed["lop_high_v"] == pytest.approx(1.25) and printed["lop_low_v"] == pytest.approx(-0.05)
    assert math.isfinite(printed["gain_db"])
    assert "no regular pulse train" in errors


def test_unsettled_current_names_it(tmp_path):
    raw = synthesize(tmp_path / "run", changes=[("current_slope", "0.05")])
    status, printed, errors = run_post(signoff_folder(tmp_path / "run", raw))
    assert status == 1
    assert "lop_current_ma" in printed and "gain_db" in printed
    assert "lop supply current" in errors and "lon supply current" not in errors


# Conduction window

def test_conduction_against_hand_calculation():
    # The switch conducts linearly above 0.6 V, so half its conductance needs 0.9 V, three quarters up the
    # gate's ramp. Each edge of the conductance pulse then lies a quarter ramp inside the gate's half
    # height, and its 10 to 90 % span is 0.4 of the ramp.
    duty, ramp = 0.2, 8e-12
    time = np.arange(0, 40 * T_LO, 0.05e-12)
    phase = np.mod(time, T_LO)
    gate = 1.2 * np.clip(np.minimum(phase, duty * T_LO + ramp - phase) / ramp, 0.0, 1.0)
    gate_volts = np.round(np.arange(-30, 181) * 0.01, 6)
    conductance = 0.05 * np.clip(gate_volts - 0.6, 0.0, None)

    window = 19 * T_LO
    start = pulsepost.aligned_start(time, gate, 19e9, 10 * T_LO)
    result = pulsepost.conduction_pulse(time, gate, 19e9, start, window, gate_volts, conductance)
    print(f"conduction duty {result.duty:.5f}, rise {result.rise * 1e12:.4f} ps")
    assert result.duty == pytest.approx(duty - 0.5 * ramp / T_LO, abs=1e-4)
    assert result.rise == pytest.approx(0.5 * ramp, rel=1e-3)
    assert result.high == pytest.approx(0.03)
    with pytest.raises(measure.MeasureError, match="must rise"):
        pulsepost.conduction(gate, gate_volts[::-1], conductance)


# Runs on the schematic quad

def test_signoff_run_on_the_schematic_quad(signoff_run):
    folder, status, printed, errors = signoff_run
    print(f"trapezoid gain {printed.get('trapezoid_gain_db')} dB; {errors.strip() or 'no messages'}")
    assert status == 0
    assert printed["lop_conduction_duty"] < printed["lop_duty"]
    assert printed["lon_conduction_duty"] < printed["lon_duty"]
    assert math.isfinite(printed["trapezoid_gain_db"])
    assert printed["gain_against_trapezoid_db"] == pytest.approx(
        printed["gain_db"] - printed["trapezoid_gain_db"], abs=1e-4)

    table = np.loadtxt(folder / "conductance" / "conductance.txt")
    print(f"conductance table of {len(table)} rows")
    assert table[0, 0] == pytest.approx(-0.3) and table[-1, 0] == pytest.approx(1.5 + 0.3)
    assert np.all(np.diff(table[:, 0]) > 0)
    assert table[-1, 1] > 1000 * table[0, 1]


def test_trapezoid_gain_agrees_with_the_quad_bench(synthetic, signoff_run, tmp_path):
    _, _, printed, _ = signoff_run
    values = pulsepost.figures(pulsepost.load(synthetic, PARAMETERS)).values
    design = pulsepost.sizing(pulsepost.read_parameters(ROOT / "build" / "params" / "vband.spice"))
    variant = quad.variant(design, duty=values["lop_duty"], rise=values["lop_rise_ps"] * 1e-12,
                           gate_low=values["lop_low_v"], gate_high=values["lop_high_v"])
    direct, judged = quad.run(variant, "tt", tmp_path, cells=SCHEMATIC.read_text())
    print(f"quad bench {direct['gain_db']:.4f} dB, post script {printed['trapezoid_gain_db']:.4f} dB")
    assert all(result.ok for result in judged.values())
    assert printed["trapezoid_gain_db"] == pytest.approx(direct["gain_db"], abs=0.01)


# Windows of a chosen length

def test_windows_of_two_grid_periods(tmp_path):
    raw = synthesize(tmp_path, replace=[(".tran 0.2p 4n 0 0.2p", ".tran 0.2p 7n 0 0.2p")])
    record = pulsepost.load(raw, PARAMETERS, window=2e-9)
    print(f"2 ns windows start at {record.tone_starts}")

    # Three 2 ns windows end at 7 ns, so they start at 1, 3 and 5 ns, each pulse window an LO period earlier
    assert record.window == 2e-9
    assert record.tone_starts == pytest.approx([1e-9, 3e-9, 5e-9], rel=1e-9)
    assert record.pulse_bases == pytest.approx([start - T_LO for start in (1e-9, 3e-9, 5e-9)], rel=1e-9)
    assert record.tone_starts[-1] + record.window == pytest.approx(record.time[-1], rel=1e-12)

    # 2 mV of differential IF against 20 mV of EMF, as on 1 ns windows
    values = pulsepost.figures(record).values
    assert values["gain_db"] == pytest.approx(20 * math.log10(2 * 2e-3 / 20e-3), abs=0.01)
    assert values["lop_duty"] == pytest.approx(0.2, abs=1e-6)


def test_window_of_no_whole_grid_period_fails(synthetic):
    # The 58, 19 and 1 GHz tones share a 1 GHz grid, so 1.5 ns is one and a half periods
    with pytest.raises(measure.MeasureError, match="no whole number"):
        pulsepost.load(synthetic, PARAMETERS, window=1.5e-9)
    print("1.5 ns window fails")


def test_windows_longer_than_the_record_fail(synthetic):
    # Three 2 ns windows and an LO period need more than the 4 ns record
    with pytest.raises(measure.MeasureError, match="shorter than 3 windows"):
        pulsepost.load(synthetic, PARAMETERS, window=2e-9)
    print("2 ns windows on a 4 ns record fail")
