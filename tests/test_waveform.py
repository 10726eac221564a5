"""Waveform model of the switch quad"""

import math
import time

import numpy as np
import pytest

from gismixsizer import devices, model, waveform
from gismixsizer.design import ROOT, Design

SIZING = ROOT / "sizing" / "vband.toml"
CASES = ROOT / "tests" / "cases"
BUDGET_S = 0.05


def linear_switch(peak, rf_cap=1e-15, if_cap=1e-15):
    """A switch whose conductance rises linearly from 0 at 0 V to peak at 1 V."""
    return waveform.Switch(np.array([0.0, 1.0]), np.array([0.0, peak]), rf_cap, if_cap, 0.0)


def sized_quad(corner="tt"):
    design = Design(SIZING)
    switch = waveform.table_switch(corner, design.switch_width, design.v_cm)
    return waveform.Quad(switch, design.hold_cap, design.hold_leak, design.rf_source_ohm, 10e-12)


# Hand calculation and expression (1)

def closed_form_db(peak, duty, harmonic, hold_cap, f_if):
    """A rectangle of duty d and conductance g on both phases into a large hold capacitance.

    Averaged over an LO period the hold node sees 2gd to ground, and the difference of the two
    phases' conductances drives it from the RF with 2gd·sinc(π·h·d).
    """
    mean = 2 * peak * duty
    drive = mean * np.sinc(harmonic * duty)
    return 20 * math.log10(abs(drive) / abs(mean + 2j * math.pi * f_if * hold_cap))


def test_rectangle_into_a_large_hold_capacitance_against_hand_calculation():
    peak, duty, hold_cap = 1e-3, 0.2, 10e-12
    quad = waveform.Quad(linear_switch(peak), hold_cap, math.inf, 1.0)
    gates = waveform.trapezoid(duty, 0.0, 19e9, 0.0, 1.0)
    result = waveform.evaluate(quad, gates, 58e9, 3)
    hand = closed_form_db(peak, duty, 3, hold_cap, 1e9)
    print(f"model {result.ratio_db:.3f} dB, hand {hand:.3f} dB")
    assert result.ratio_db == pytest.approx(hand, abs=0.1)

    # A factor of 2 in d or g, or another harmonic, lies well outside that band
    for wrong in (closed_form_db(2 * peak, duty, 3, hold_cap, 1e9), closed_form_db(peak, 2 * duty, 3, hold_cap, 1e9),
                  closed_form_db(peak, duty, 1, hold_cap, 1e9), closed_form_db(peak, duty, 5, hold_cap, 1e9)):
        print(f"wrong hand figure {wrong:.3f} dB")
        assert abs(result.ratio_db - wrong) > 1.0


def test_narrow_trapezoid_agrees_with_expression_one():
    """d = 0.1 with 1 ps edges, γ = 1.67e4, a 1 pF hold node and an IF of 100 MHz.

    The hold node then barely moves within the 5.3 ps window (60 ohm × 1 pF = 60 ps) and does not
    droop at the IF, which is where expression (1) holds. Expression (1) gives −1.383 dB and the
    model −1.640 dB.
    """
    ron, leak = 60.0, 1e6
    quad = waveform.Quad(linear_switch(1 / ron), 1e-12, leak, 100.0)
    f_lo, f_rf = 19e9, 57.1e9
    gates = waveform.trapezoid(0.1, 1e-12, f_lo, 0.0, 1.0)
    result = waveform.evaluate(quad, gates, f_rf, 3)
    expression = model.gain_db(leak / ron, 0.1, 1e-12, f_rf, f_lo)
    print(f"model {result.ratio_db:.3f} dB, expression (1) {expression:.3f} dB")
    assert expression == pytest.approx(-1.383, abs=0.001)
    assert result.ratio_db == pytest.approx(expression, abs=0.5)


def test_gain_is_ratio_plus_loading():
    result = waveform.evaluate(sized_quad(), waveform.trapezoid(0.4, 20e-12, 19e9, 0.0, 1.3), 58e9, 3, emf=0.02)
    assert result.gain_db == pytest.approx(result.ratio_db + result.loading_db, abs=1e-9)
    assert result.f_if == pytest.approx(1e9)


def test_steps_per_period_converge():
    quad = sized_quad()
    coarse = waveform.evaluate(quad, waveform.trapezoid(0.4, 20e-12, 19e9, 0.0, 1.3), 58e9, 3)
    fine = waveform.evaluate(quad, waveform.trapezoid(0.4, 20e-12, 19e9, 0.0, 1.3, points=4096), 58e9, 3)
    print(f"1024 steps {coarse.gain_db:.4f} dB, 4096 steps {fine.gain_db:.4f} dB")
    assert coarse.gain_db == pytest.approx(fine.gain_db, abs=0.02)
    assert coarse.ratio_db == pytest.approx(fine.ratio_db, abs=0.02)


def test_dead_gates_give_the_floor():
    result = waveform.evaluate(sized_quad(), waveform.trapezoid(0.4, 20e-12, 19e9, -0.5, -0.4), 58e9, 3)
    assert result.ratio_db < -100


def test_swapped_phases_only_turn_the_if():
    quad = sized_quad()
    gates = waveform.trapezoid(0.3, 15e-12, 19e9, 0.0, 1.2)
    swapped = waveform.Gates(gates.f_lo, gates.lon, gates.lop)
    first, second = waveform.evaluate(quad, gates, 58e9, 3), waveform.evaluate(quad, swapped, 58e9, 3)
    assert second.gain_db == pytest.approx(first.gain_db, abs=1e-6)
    assert abs(second.if_volts + first.if_volts) < 1e-6 * abs(first.if_volts)


def test_one_evaluation_within_its_budget():
    quad = sized_quad()
    gates = waveform.trapezoid(0.3, 15e-12, 19e9, 0.0, 1.2)
    count = 40
    waveform.evaluate(quad, gates, 58e9, 3)
    begin = time.process_time()
    for _ in range(count):
        waveform.evaluate(quad, gates, 58e9, 3)
    ratio = (time.process_time() - begin) / count / BUDGET_S
    print(f"{count} evaluations took {ratio:.2f} of the {BUDGET_S * 1e3:g} ms budget each")
    assert ratio < 1.0


# Gate waveforms

def test_trapezoid_duty_and_levels():
    gates = waveform.trapezoid(0.25, 0.0, 20e9, 0.1, 1.1, points=1000)
    assert np.count_nonzero(gates.lop > 0.6) == 250
    assert gates.lop.min() == pytest.approx(0.1) and gates.lop.max() == pytest.approx(1.1)
    assert np.allclose(np.roll(gates.lop, 500), gates.lon)


def test_samples_cover_one_period_exactly_and_just_short():
    f_lo = 20e9
    time_axis = np.linspace(0, 50e-12, 501)
    wave = np.sin(2 * np.pi * f_lo * time_axis)
    gates = waveform.from_samples(time_axis, wave, -wave, f_lo, start=0.0)
    assert gates.lop.size == waveform.POINTS_PER_PERIOD
    with pytest.raises(waveform.WaveformError, match="does not cover one LO period"):
        waveform.from_samples(time_axis[:-1], wave[:-1], -wave[:-1], f_lo, start=0.0)
    with pytest.raises(waveform.WaveformError, match="does not cover one LO period"):
        waveform.from_samples(time_axis, wave, -wave, f_lo, start=0.2e-12)


def test_samples_take_the_last_period_by_default():
    f_lo = 20e9
    time_axis = np.linspace(0, 100e-12, 1001)
    ramp = time_axis * 1e10
    gates = waveform.from_samples(time_axis, ramp, ramp, f_lo)
    assert gates.lop.min() > 0.5 - 1e-9


def test_samples_refuse_nan_and_too_few_points():
    time_axis = np.linspace(0, 50e-12, 101)
    wave = np.zeros(101)
    broken = wave.copy()
    broken[40] = np.nan
    with pytest.raises(waveform.WaveformError, match="NaN"):
        waveform.from_samples(time_axis, broken, wave, 20e9, start=0.0)
    with pytest.raises(waveform.WaveformError, match="samples in one LO period"):
        waveform.from_samples(np.linspace(0, 50e-12, 5), np.zeros(5), np.zeros(5), 20e9, start=0.0)


def test_table_reads_a_period_and_refuses_garbled_or_missing_files(tmp_path):
    table = tmp_path / "gates.csv"
    rows = "\n".join(f"{t:g},{1.0 if t < 12.5 else 0.0},{0.0 if t < 12.5 else 1.0}" for t in np.arange(0, 50.5, 0.5))
    table.write_text("# gate table\ntime_ps,lop_v,lon_v\n" + rows + "\n")
    gates = waveform.from_table(table, 20e9, points=100)
    assert np.count_nonzero(gates.lop > 0.5) == 25
    table.write_text("time_ps,lop_v,lon_v\n0,1,0\n10,one,0\n50,1,0\n")
    with pytest.raises(waveform.WaveformError, match=":3: unparsed line"):
        waveform.from_table(table, 20e9)
    table.write_text("time_ps,lop_v\n0,1\n50,1\n")
    with pytest.raises(waveform.WaveformError, match="header"):
        waveform.from_table(table, 20e9)
    with pytest.raises(waveform.WaveformError, match="no such file"):
        waveform.from_table(tmp_path / "missing.csv", 20e9)


def test_raw_must_exist(tmp_path):
    with pytest.raises(waveform.WaveformError, match="no such raw file"):
        waveform.from_raw(tmp_path / "missing.raw", 19e9)


# Refused inputs

def test_frequencies_just_on_and_just_off_the_grid():
    quad = sized_quad()
    gates = waveform.trapezoid(0.3, 15e-12, 19e9, 0.0, 1.2)
    waveform.evaluate(quad, gates, 58e9 + 0.5e3, 3)
    with pytest.raises(waveform.WaveformError, match="no common grid"):
        waveform.evaluate(quad, gates, 58e9 + 2e3, 3)
    with pytest.raises(waveform.WaveformError, match="no IF"):
        waveform.evaluate(quad, gates, 57e9, 3)
    with pytest.raises(waveform.WaveformError, match="NaN"):
        waveform.evaluate(quad, gates, math.nan, 3)
    with pytest.raises(waveform.WaveformError, match="harmonic"):
        waveform.evaluate(quad, gates, 58e9, 3.0)


def test_capacitances_just_above_and_at_zero():
    switch = linear_switch(1e-2)
    waveform.Quad(switch, 1e-18, 1e4, 100.0)
    for hold_cap, block_cap in ((0.0, None), (-1e-15, None), (1e-13, 0.0)):
        with pytest.raises(waveform.WaveformError, match="capacitance must be positive"):
            waveform.Quad(switch, hold_cap, 1e4, 100.0, block_cap)
    with pytest.raises(waveform.WaveformError, match="capacitance must be positive"):
        linear_switch(1e-2, rf_cap=0.0)
    with pytest.raises(waveform.WaveformError, match="NaN"):
        linear_switch(1e-2, if_cap=math.nan)
    with pytest.raises(waveform.WaveformError, match="NaN"):
        waveform.Quad(switch, 1e-13, math.nan, 100.0)


def test_conductance_table_refuses_nan_and_falling_volts():
    with pytest.raises(waveform.WaveformError, match="NaN"):
        waveform.Switch(np.array([0.0, 1.0]), np.array([0.0, math.nan]), 1e-15, 1e-15, 0.0)
    with pytest.raises(waveform.WaveformError, match="must rise"):
        waveform.Switch(np.array([1.0, 0.0]), np.array([0.0, 1e-2]), 1e-15, 1e-15, 0.0)


def test_gate_waveform_with_nan_is_refused():
    gates = waveform.trapezoid(0.3, 15e-12, 19e9, 0.0, 1.2)
    broken = gates.lop.copy()
    broken[7] = math.nan
    with pytest.raises(waveform.WaveformError, match="LOP gate waveform holds NaN"):
        waveform.evaluate(sized_quad(), waveform.Gates(gates.f_lo, broken, gates.lon), 58e9, 3)


def test_corner_missing_from_the_conductance_table():
    design = Design(SIZING)
    with pytest.raises(waveform.WaveformError, match="0 rows of mos_ss at slow_cold"):
        waveform.table_switch("slow_cold", design.switch_width, design.v_cm)
    with pytest.raises(waveform.WaveformError, match="no corner named 'nocorner'"):
        waveform.table_switch("nocorner", design.switch_width, design.v_cm)


def test_switch_of_another_width_or_channel_level_is_refused():
    design = Design(SIZING)
    with pytest.raises(waveform.WaveformError, match="w_um"):
        waveform.table_switch("tt", 8.0, design.v_cm)
    with pytest.raises(waveform.WaveformError, match="vcm_v"):
        waveform.table_switch("tt", design.switch_width, 0.25)


def test_table_switch_takes_the_rows_of_its_corner():
    design = Design(SIZING)
    switch = waveform.table_switch("fast", design.switch_width, design.v_cm)
    row = devices.lookup(devices.read_csv(devices.CSV_PATH), "ff", "fast", design.switch_width, design.v_cm)
    assert switch.rf_cap == pytest.approx((row["cgd_off_ff"] + row["cjd_ff"]) * 1e-15, rel=1e-9, abs=0)
    assert switch.if_cap == pytest.approx((row["cgs_off_ff"] + row["cjs_ff"]) * 1e-15, rel=1e-9, abs=0)
    assert switch.channel_cap == pytest.approx(0.5 * (row["cgg_on_ff"] - row["cgg_off_ff"]) * 1e-15, rel=1e-9, abs=0)
    assert 1 / switch.on_siemens == pytest.approx(row["ron_1v2_ohm"], rel=0.02)
    print(f"fast: RF side {switch.rf_cap * 1e15:.2f} fF, IF side {switch.if_cap * 1e15:.2f} fF, "
          f"channel {switch.channel_cap * 1e15:.2f} fF")
    assert 1 / switch.siemens(1.2) == pytest.approx(row["ron_1v2_ohm"], rel=0.02)
    assert switch.siemens(1.2, channel_v=design.v_cm - 0.05) > switch.siemens(1.2)


# Conduction windows and harmonics

def test_harmonic_ratio_of_a_rectangle_against_hand_calculation():
    """A conductance rectangle of duty 0.2 has |G3|/G0 = |sinc(3π·0.2)| = 0.5046, and |G1|/G0 = 0.9355."""
    switch = linear_switch(1e-2)
    gate = waveform.trapezoid(0.2, 0.0, 19e9, 0.0, 1.0, points=1000).lop
    assert waveform.harmonic_ratio(switch, gate, 3) == pytest.approx(0.5046, abs=2e-4)
    assert waveform.harmonic_ratio(switch, gate, 1) == pytest.approx(0.9355, abs=2e-4)
    with pytest.raises(waveform.WaveformError, match="never conducts"):
        waveform.harmonic_ratio(switch, np.full(100, -1.0), 3)


def test_conduction_gates_give_the_asked_window():
    switch = sized_quad().switch
    f_lo = 19e9
    gates = waveform.conduction_gates(switch, 0.14, 0.06 / f_lo, f_lo, 0.0, 1.5, points=4000)
    conductance = switch.siemens(gates.lop)
    floor, peak = switch.siemens(0.0), switch.siemens(1.5)
    assert conductance.max() == pytest.approx(peak, rel=1e-6) and conductance.min() == pytest.approx(floor, rel=1e-3)
    half = np.count_nonzero(conductance > floor + 0.5 * (peak - floor)) / conductance.size
    edge = np.count_nonzero((conductance > floor + 0.1 * (peak - floor)) & (conductance < floor + 0.9 * (peak - floor)))
    print(f"duty {half:.4f}, rise {edge / 2 / conductance.size / 0.8:.4f} LO periods")
    assert half == pytest.approx(0.14, abs=1e-3)
    assert edge / 2 / conductance.size / 0.8 == pytest.approx(0.06, abs=1e-3)
    with pytest.raises(waveform.WaveformError, match="outside the conductance table"):
        waveform.conduction_gates(switch, 0.14, 3e-12, f_lo, 0.0, 1.6)


def test_relevelled_keeps_the_shape_and_takes_the_levels():
    shape = waveform.trapezoid(0.3, 10e-12, 19e9, 0.0, 1.0)
    levels = waveform.trapezoid(0.4, 20e-12, 19e9, -0.2, 1.3)
    moved = waveform.relevelled(shape, levels, f_lo=15e9)
    assert moved.f_lo == 15e9
    assert waveform.levels(moved.lop) == pytest.approx((-0.2, 1.3))
    assert np.allclose((moved.lop + 0.2) / 1.5, shape.lop)
    flat = waveform.Gates(19e9, np.zeros(16), np.ones(16))
    with pytest.raises(waveform.WaveformError, match="LOP waveform is flat"):
        waveform.relevelled(flat, levels)


def test_step_count_just_at_and_below_its_least():
    waveform.trapezoid(0.3, 10e-12, 19e9, 0.0, 1.0, points=16)
    for points in (15, 16.0, True):
        with pytest.raises(waveform.WaveformError, match="whole number of at least 16 steps"):
            waveform.trapezoid(0.3, 10e-12, 19e9, 0.0, 1.0, points=points)
    gates = waveform.trapezoid(0.3, 10e-12, 19e9, 0.0, 1.0)
    with pytest.raises(waveform.WaveformError, match="same number of steps"):
        waveform.evaluate(sized_quad(), waveform.Gates(gates.f_lo, gates.lop, gates.lon[:-1]), 58e9, 3)


# Capacitances

def test_steady_state_against_a_step_by_step_run():
    """A two-node network whose capacitances and conductances switch within the period, against a second solver.

    The second solver marches the charge C·x through 60 LO periods in 16 substeps a step, one
    matrix exponential of the state and the source together per substep. The model's periodic
    state must match its last period, and the model's harmonics the trapezoid rule over its
    substeps.
    """
    from scipy.linalg import expm

    steps, substeps, f_lo, omega = 64, 16, 19e9, 2 * math.pi * 58e9
    phase = np.arange(steps) / steps
    on = (phase < 0.3).astype(float)
    capacitance = np.stack([1e-12 + 0.5e-12 * on, 2e-12 - 0.8e-12 * on], axis=1)
    coupling = 1e-3 + 2e-2 * on
    matrices = np.zeros((steps, 2, 2))
    matrices[:, 0, 0] = 1e-2 + coupling
    matrices[:, 0, 1] = matrices[:, 1, 0] = -coupling
    matrices[:, 1, 1] = 2e-3 + coupling
    source = np.array([1e-2, 0.0])
    periodic, (third, mean) = waveform.steady_state(capacitance, matrices, source, f_lo, omega, harmonics=(3, 0))

    step = 1 / (f_lo * steps)
    charge = np.zeros(2, dtype=complex)
    expected = np.zeros((steps, 2), dtype=complex)
    sums = {3: np.zeros(2, dtype=complex), 0: np.zeros(2, dtype=complex)}
    for period in range(60):
        for index in range(steps):
            begin = (period * steps + index) * step
            samples = []
            for part in range(substeps + 1):
                now = begin + part * step / substeps
                samples.append(charge / capacitance[index] * np.exp(-1j * omega * now))
                if part == substeps:
                    break
                augmented = np.zeros((3, 3), dtype=complex)
                augmented[:2, :2] = -matrices[index] / capacitance[index][None, :]
                augmented[:2, 2] = source * np.exp(1j * omega * now)
                augmented[2, 2] = 1j * omega
                charge = (expm(augmented * step / substeps) @ np.append(charge, 1.0))[:2]
            if period == 59:
                expected[index] = samples[0]
                times = begin + np.arange(substeps + 1) * step / substeps
                for harmonic in sums:
                    weighted = np.array(samples) * np.exp(2j * np.pi * harmonic * f_lo * times)[:, None]
                    sums[harmonic] += (weighted[:-1] + weighted[1:]).sum(axis=0) / 2 / substeps / steps
    scale = np.max(np.abs(expected))
    print(f"largest differences of the largest state: states {np.max(np.abs(periodic - expected)) / scale:.2e}, "
          f"third harmonic {np.max(np.abs(third - sums[3])) / scale:.2e}, mean {np.max(np.abs(mean - sums[0])) / scale:.2e}")
    assert np.max(np.abs(periodic - expected)) < 1e-5 * scale
    assert np.max(np.abs(third - sums[3])) < 1e-3 * scale
    assert np.max(np.abs(mean - sums[0])) < 1e-3 * scale
    assert np.max(np.abs(third)) > 1e-2 * scale


def test_rf_node_capacitance_against_hand_calculation():
    """With both gates low the RF node is the source's 50 ohm into two 50 fF switch sides.

    An open node would take the whole EMF, a loading factor of +6.02 dB, and the capacitance takes
    20·log10|1 + jωRC| = 6.355 dB of it at 58 GHz.
    """
    switch = linear_switch(1e-2, rf_cap=50e-15)
    quad = waveform.Quad(switch, 1e-13, math.inf, 100.0)
    result = waveform.evaluate(quad, waveform.trapezoid(0.2, 0.0, 19e9, -1.0, -0.5), 58e9, 3)
    hand = 20 * math.log10(2 / abs(1 + 2j * math.pi * 58e9 * 50.0 * 100e-15))
    print(f"loading: model {result.loading_db:.3f} dB, hand {hand:.3f} dB")
    assert hand == pytest.approx(-0.335, abs=0.001)
    assert result.loading_db == pytest.approx(hand, abs=0.01)


def test_switch_and_channel_capacitances_join_the_hold_node():
    """The rectangle of the hand calculation with part of the hold node in the switches.

    Each hold node takes 6 pF of its own and two IF sides of 1 pF, so 8 pF between the pulses,
    and a channel of 5 pF more while either phase conducts, 40 % of the period. The node keeps
    its charge as the channel comes and goes, so the IF sees the period's mean of 1/C (0.1058/pF),
    where 1/(8 pF) would leave the channel out and 1/(13 pF) would keep the voltage instead.
    """
    peak, duty, f_if = 1e-3, 0.2, 1e9
    switch = waveform.Switch(np.array([0.0, 1.0]), np.array([0.0, peak]), 1e-15, 1e-12, 0.0, 5e-12, peak)
    quad = waveform.Quad(switch, 6e-12, math.inf, 1e-3)
    result = waveform.evaluate(quad, waveform.trapezoid(duty, 0.0, 19e9, 0.0, 1.0), 58e9, 3)

    def hand_db(inverse_mean, on_cap):
        mean = 2 * peak * duty
        return 20 * math.log10(abs(mean * np.sinc(3 * duty)) * inverse_mean * on_cap
                               / abs(mean + 2j * math.pi * f_if * on_cap))

    hand = hand_db((1 - 2 * duty) / 8e-12 + 2 * duty / 13e-12, 13e-12)
    print(f"model {result.ratio_db:.3f} dB, hand {hand:.3f} dB")
    assert result.ratio_db == pytest.approx(hand, abs=0.1)
    for wrong in (hand_db(1 / 8e-12, 8e-12), hand_db(1 / 13e-12, 13e-12)):
        print(f"wrong hand figure {wrong:.3f} dB")
        assert abs(result.ratio_db - wrong) > 1.0


def test_network_against_the_hand_written_half_circuit():
    """States: DC block, RF node, hold node. The LOP switch joins the RF node to its own hold node and the LON switch to the other one."""
    switch = waveform.Switch(np.array([0.0, 1.0]), np.array([0.0, 1e-2]), 3e-15, 4e-15, 0.2, 6e-15, 1e-2)
    quad = waveform.Quad(switch, 100e-15, 20e3, 100.0, 10e-12)
    lop, lon = np.array([1e-2, 0.0, 5e-3]), np.array([0.0, 1e-2, 0.0])
    capacitance, matrices, source, (rf, hold) = waveform._network(quad, lop, lon)
    assert (rf, hold) == (1, 2)
    channel = 6e-15 * (lop + lon) / 1e-2
    assert capacitance[:, 0] == pytest.approx(np.full(3, 10e-12), rel=1e-9, abs=0)
    assert capacitance[:, 1] == pytest.approx(6e-15 + channel, rel=1e-9, abs=0)
    assert capacitance[:, 2] == pytest.approx(100e-15 + 8e-15 + channel, rel=1e-9, abs=0)
    for index in range(3):
        total, cross = lop[index] + lon[index], lop[index] - lon[index]
        expected = np.array([[1 / 50, 1 / 50, 0.0],
                             [1 / 50, 1 / 50 + total, -cross],
                             [0.0, -cross, 1 / 20e3 + total]])
        assert matrices[index] == pytest.approx(expected, rel=1e-9, abs=0)
    assert source == pytest.approx([1 / 50, 1 / 50, 0.0], rel=1e-9, abs=0)

    direct = waveform.Quad(switch, 100e-15, math.inf, 100.0)
    capacitance, matrices, source, (rf, hold) = waveform._network(direct, lop, lon)
    assert (rf, hold) == (0, 1) and capacitance.shape == (3, 2)
    assert matrices[0] == pytest.approx(np.array([[1 / 50 + 1e-2, -1e-2], [-1e-2, 1e-2]]), rel=1e-9, abs=0)
    assert source == pytest.approx([1 / 50, 0.0], rel=1e-9, abs=0)
