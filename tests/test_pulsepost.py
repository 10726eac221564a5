"""Figures of the pulse bench"""

import contextlib
import io
import math
import shutil

import numpy as np
import pytest
import synthetic_decks

from gismixsizer import measure, pulsepost, quad

PARAMETERS = {"f_rf": 58e9, "f_lo": 19e9, "f_if": 1e9, "e_rf": 0.02}
T_LO = 1 / 19e9


def synthesize(folder, changes=(), replace=()):
    """Run the synthetic deck with some .param values or lines changed; return its raw file."""
    return synthetic_decks.run_case("pulse_synthetic", folder, "pulse.raw", changes, replace)


def schematic(root):
    return root / "build" / "netlist" / "vband_switch_quad.spice"


def signoff_folder(folder, raw, root):
    """Lay out a signoff run folder around a raw file, with the schematic quad rendered under root as its cells."""
    folder.mkdir(parents=True, exist_ok=True)
    if raw.parent != folder:
        shutil.copy(raw, folder / "pulse.raw")
        for name in ("run.sp", "run.log"):
            shutil.copy(raw.parent / name, folder / name)
    shutil.copy(schematic(root), folder / "cells.spice")
    return folder


def run_post(folder, root, corner="tt"):
    """Run the post script's main in a signoff folder, on the parameter file rendered under root.

    Return its status, output and errors.
    """
    output, errors = io.StringIO(), io.StringIO()
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(pulsepost, "ROOT", root)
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
def root(tmp_path_factory):
    return synthetic_decks.rendered_root(tmp_path_factory.mktemp("root"))


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    return synthesize(tmp_path_factory.mktemp("synthetic"))


@pytest.fixture(scope="module")
def signoff_run(synthetic, root, tmp_path_factory):
    folder = signoff_folder(tmp_path_factory.mktemp("signoff"), synthetic, root)
    return (folder,) + run_post(folder, root)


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


def test_generator_current_comes_from_the_last_window(synthetic):
    # The 1 ns windows end with the record at 4 ns, so the last runs from 3 to 4 ns. LOP's supply draws
    # 2.5 mA before it and 1 % more, 2.525 mA, in it; LON's stays at 3.0 mA, so the sum is 5.525 mA.
    record = pulsepost.load(synthetic, PARAMETERS)
    assert record.tone_starts[-1] == pytest.approx(3e-9, rel=1e-9)
    values = pulsepost.figures(synthetic_decks.scaled_in_last_window(record, ["i(vsupp)"], 1.01)).values
    print(f"LOP supply 1 % up in the last window: LOP {values['lop_current_ma']:.5f} mA, "
          f"LON {values['lon_current_ma']:.5f} mA, sum {values['current_ma']:.5f} mA")

    assert values["lop_current_ma"] == pytest.approx(2.525, abs=1e-4)
    assert values["lon_current_ma"] == pytest.approx(3.0, abs=1e-4)
    assert values["current_ma"] == pytest.approx(5.525, abs=1e-4)


# Faults of the bench

def test_missing_raw_fails(tmp_path, root):
    with pytest.raises(measure.MeasureError, match="no such raw file"):
        pulsepost.load(tmp_path / "pulse.raw", PARAMETERS)
    status, _, errors = run_post(synthetic_decks.empty_run(tmp_path), root)
    assert status == 1
    assert "pulse.raw" in errors and "no such raw file" in errors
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
    monkeypatch.setenv("SIGNOFF_DIR", str(synthetic_decks.empty_run(tmp_path)))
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


def test_stuck_gate_prints_failing_gain(tmp_path, root):
    raw = synthesize(tmp_path / "run", changes=[("lop_high", "-0.05")])
    status, printed, errors = run_post(signoff_folder(tmp_path / "run", raw, root), root)
    assert status == 1
    assert printed["lop_duty"] == 0
    assert printed["lop_high_v"] == printed["lop_low_v"] == pytest.approx(-0.05)
    assert printed["lop_current_ma"] == pytest.approx(2.5)
    assert "lop_rise_ps" not in printed and "trapezoid_gain_db" not in printed
    assert math.isfinite(printed["gain_db"])
    assert "LOP does not pulse" in errors


def test_subharmonic_gate_prints_failing_duty(tmp_path, root):
    raw = synthesize(tmp_path / "run", replace=[("{lop_duty*t_lo - lop_ramp} {t_lo})",
                                                 "{lop_duty*t_lo - lop_ramp} {2*t_lo})")])
    status, printed, errors = run_post(signoff_folder(tmp_path / "run", raw, root), root)
    print(f"LOP pulsing every other LO period: duty {printed['lop_duty']}")
    assert status == 1
    assert printed["lop_duty"] == 0
    assert printed["lop_high_v"] == pytest.approx(1.25) and printed["lop_low_v"] == pytest.approx(-0.05)
    assert math.isfinite(printed["gain_db"])
    assert "no regular pulse train" in errors


def test_unsettled_current_names_it(tmp_path, root):
    raw = synthesize(tmp_path / "run", changes=[("current_slope", "0.05")])
    status, printed, errors = run_post(signoff_folder(tmp_path / "run", raw, root), root)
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


def test_table_that_spans_the_gate_exactly_adds_no_note(synthetic):
    # LOP swings from -0.05 to 1.25 V and LON within it, so a table from LOP's own minimum to its own
    # maximum covers both gates. The switch conducts linearly above 0.6 V, so LOP's conductance reaches
    # half height three quarters up its 8 ps ramp, a quarter ramp after the gate's half height on each
    # edge: d = 0.2 - 0.5 x 8 ps x 19 GHz = 0.124.
    record = pulsepost.load(synthetic, PARAMETERS)
    gates = {generator: record.waves[probes["gate"]] for generator, probes in pulsepost.GENERATORS.items()}
    lowest, highest = float(gates["lop"].min()), float(gates["lop"].max())
    assert (lowest, highest) == (pytest.approx(-0.05, abs=1e-9), pytest.approx(1.25, abs=1e-9))
    assert gates["lon"].min() > lowest and gates["lon"].max() < highest

    def run(low, high):
        gate_volts = np.linspace(low, high, 131)
        conductance = 0.05 * np.clip(gate_volts - 0.6, 0.0, None)
        values, faults, notes = {}, [], []
        pulsepost.conduction_figures(record, gates, (gate_volts, conductance), values, faults, notes)
        print(f"table from {low:.4g} to {high:.4g} V: LOP conduction duty {values['lop_conduction_duty']:.5f}, "
              f"notes {notes}")
        assert not faults
        return values, notes

    values, notes = run(lowest, highest)
    assert notes == []
    assert values["lop_conduction_duty"] == pytest.approx(0.2 - 0.5 * 8e-12 * 19e9, abs=1e-4)

    # A table that starts 10 mV above the minimum, or ends 10 mV below the maximum, misses LOP alone
    for low, high in ((lowest + 0.01, highest), (lowest, highest - 0.01)):
        _, notes = run(low, high)
        assert len(notes) == 1 and notes[0].startswith("LOP spans -0.05 to 1.25 V, beyond the conductance table's")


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


def test_trapezoid_gain_agrees_with_the_quad_bench(synthetic, signoff_run, root, tmp_path):
    _, _, printed, _ = signoff_run
    values = pulsepost.figures(pulsepost.load(synthetic, PARAMETERS)).values
    design = pulsepost.sizing(pulsepost.read_parameters(root / "build" / "params" / "vband.spice"))
    variant = quad.variant(design, duty=values["lop_duty"], rise=values["lop_rise_ps"] * 1e-12,
                           gate_low=values["lop_low_v"], gate_high=values["lop_high_v"])
    direct, judged = quad.run(variant, "tt", tmp_path, cells=schematic(root).read_text())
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
