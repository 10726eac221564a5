"""Tests of the conversion-gain model"""

import math

import numpy as np
import pytest

from gismixsizer.design import ROOT, Design
from gismixsizer.model import (ModelError, balance_term, conduction_window, conversion_gain, duty_range,
                               gain_db, largest_meeting, rise_limit, smallest_meeting)
from gismixsizer.model import _first_crossing, droop_db

F_RF = 58e9
F_LO = 19e9
DUTIES = np.arange(1, 3277) / 10000


# Expression (1) against a hand calculation

def test_conversion_gain_against_hand_calculation():
    # Blocking, 9.8/10.8
    blocking = 0.9074074
    # Rise, sinc(0.9110619)
    rise = 0.8672902
    # Duty, sinc(1.9180250)
    duty = 0.4902540
    # Balance, |sin(29π/19)|
    balance = 0.9965845
    # Duty sinc with fLO/fRF in place of fRF/fLO, sinc(0.2058285)
    swapped_duty = 0.9929540
    expected = blocking * rise * duty * balance

    gain = conversion_gain(50.0, 0.2, 5e-12, F_RF, F_LO)
    assert gain == pytest.approx(expected, rel=1e-5)

    # Wrong variants
    for wrong in (2 * expected, blocking * rise * swapped_duty * balance, blocking * rise * duty):
        assert wrong != pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("f_rf, expected", [(57e9, 1.0), (38e9, 0.0)])
def test_balance_term_at_odd_and_even_harmonics(f_rf, expected):
    assert balance_term(f_rf, F_LO) == pytest.approx(expected, abs=1e-12)


# Limit finders

VALUES = [0.1, 0.2, 0.3, 0.4, 0.5]
GAINS = [-9.0, -6.0, -4.0, -5.0, -8.0]


@pytest.mark.parametrize("finder, edge_db, met, missed", [
    (largest_meeting, -5.0, 0.4, 0.3),
    (smallest_meeting, -6.0, 0.2, 0.3),
])
def test_finders_at_the_edge_of_the_floor(finder, edge_db, met, missed):
    assert finder(VALUES, GAINS, edge_db) == met
    assert finder(VALUES, GAINS, edge_db - 1e-9) == met
    assert finder(VALUES, GAINS, edge_db + 1e-9) == missed
    assert finder(VALUES, GAINS, -3.0) is None


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [4, 3, 2, 1, 0], [3, 0, 4, 1, 2]])
def test_finders_ignore_the_order_of_values(order):
    values = [VALUES[index] for index in order]
    gains = [GAINS[index] for index in order]
    assert largest_meeting(values, gains, -5.0) == 0.4
    assert smallest_meeting(values, gains, -6.0) == 0.2


@pytest.mark.parametrize("finder", [largest_meeting, smallest_meeting])
@pytest.mark.parametrize("values, gains, floor_db, message", [
    ([0.1, 0.2], [-1.0], -3.0, "against"),
    ([], [], -3.0, "empty"),
    ([0.1, 0.2], [-1.0, math.nan], -3.0, "NaN"),
    ([0.1, "0.2"], [-1.0, -2.0], -3.0, "number"),
    ([0.1, 0.2], [-1.0, -2.0], "-3 dB", "floor"),
    ([0.1, 0.2], [-1.0, -2.0], None, "floor"),
    ([0.1, 0.2], [-1.0, -2.0], -math.inf, "floor"),
    ([0.1, 0.2], [-1.0, -2.0], math.inf, "floor"),
], ids=["lengths", "empty", "nan_gain", "string_in_list", "text_floor", "none_floor", "minus_inf_floor",
        "inf_floor"])
def test_finders_refuse_bad_series_and_floors(finder, values, gains, floor_db, message):
    with pytest.raises(ModelError, match=message):
        finder(values, gains, floor_db)


@pytest.mark.parametrize("floor_db", [-5, -5.0, np.float64(-5.0), np.int64(-5)],
                         ids=["int", "float", "numpy_float", "numpy_int"])
def test_finders_take_any_finite_number_as_floor(floor_db):
    assert largest_meeting(VALUES, GAINS, floor_db) == 0.4


# Limit functions against a hand calculation

def test_duty_range_with_ideal_switch_against_hand_calculation():
    # With no leak and no ramp, only the duty sinc is left, and it is 2/π where π d fRF/fLO = π/2
    floor_db = 20 * math.log10(2 / math.pi * balance_term(F_RF, F_LO))

    _, largest, _ = duty_range(np.inf, DUTIES, 0.0, F_RF, F_LO, floor_db)
    assert largest == pytest.approx(0.5 * F_LO / F_RF, abs=1e-4)


def test_rise_limit_with_ideal_switch_against_hand_calculation():
    floor_db = 20 * math.log10((2 / math.pi) ** 2 * balance_term(F_RF, F_LO))
    rises = np.arange(0, 1201) * 1e-14

    # The best duty at a rise time is the smallest the trapezoid allows, d = τr fLO, so the gain is sinc²(π τr fRF)
    limit = rise_limit(np.inf, DUTIES, rises, F_RF, F_LO, floor_db)
    assert limit == pytest.approx(1 / (2 * F_RF), abs=1e-14 + 1e-4 / F_LO)


# Domain of the model

@pytest.mark.parametrize("gamma, duty, rise, f_rf, f_lo, message", [
    (50.0, 0.0, 5e-12, F_RF, F_LO, "duty"),
    (50.0, 1.0, 5e-12, F_RF, F_LO, "duty"),
    (50.0, -0.1, 5e-12, F_RF, F_LO, "duty"),
    (50.0, 1.1, 5e-12, F_RF, F_LO, "duty"),
    (50.0, 0.2, -1e-12, F_RF, F_LO, "rise time"),
    (1.0, 0.2, 5e-12, F_RF, F_LO, "γ"),
    (0.5, 0.2, 5e-12, F_RF, F_LO, "γ"),
    (50.0, 0.2, 5e-12, F_RF, 0.0, "fLO"),
    (50.0, 0.2, 5e-12, F_RF, -19e9, "fLO"),
    (50.0, 0.2, 5e-12, 0.0, F_LO, "fRF"),
    (50.0, "0.1x", 5e-12, F_RF, F_LO, "number"),
    (50.0, "0.1", 5e-12, F_RF, F_LO, "number"),
    (None, 0.2, 5e-12, F_RF, F_LO, "number"),
    (50.0, [0.1, "0.2x"], 5e-12, F_RF, F_LO, "number"),
    (50.0, [0.1, "0.2"], 5e-12, F_RF, F_LO, "number"),
    (50.0, math.nan, 5e-12, F_RF, F_LO, "NaN"),
    (50.0, 0.12, 7e-12, F_RF, F_LO, "high level"),
], ids=["duty_0", "duty_1", "duty_below_0", "duty_above_1", "rise_below_0", "gamma_1", "gamma_below_1",
        "f_lo_0", "f_lo_below_0", "f_rf_0", "garbled_string", "numeric_string", "none", "list_with_garbled_string",
        "list_with_numeric_string", "nan", "past_trapezoid"])
def test_conversion_gain_refuses_arguments_outside_its_domain(gamma, duty, rise, f_rf, f_lo, message):
    with pytest.raises(ModelError, match=message):
        conversion_gain(gamma, duty, rise, f_rf, f_lo)


def test_trapezoid_at_its_limit_is_taken():
    # A 7 ps ramp at 19 GHz has no flat top at d = 0.133
    assert conversion_gain(50.0, 0.133, 7e-12, F_RF, F_LO) > 0


def test_duty_range_refuses_a_garbled_rise_time():
    with pytest.raises(ModelError, match="rise time"):
        duty_range(50.0, DUTIES, "5 ps", F_RF, F_LO, -10.0)


# Conduction window against a hand calculation

GATE_VOLTS = np.linspace(0.0, 1.2, 121)
THRESHOLD_CONDUCTANCE = np.maximum(0.0, GATE_VOLTS - 0.6)


def test_conduction_window_against_hand_calculation():
    # The conductance ramps over the gate ramp's upper half, from 0.6 to 1.2 V, so it rises in τr/2 = 3 ps
    # and reaches half height at 0.9 V, τr/4 later than the gate does on each edge, so its width is d/fLO − τr/2
    duty, rise = conduction_window(0.2, 6e-12, F_LO, 0.0, 1.2, GATE_VOLTS, THRESHOLD_CONDUCTANCE)
    assert duty == pytest.approx((0.2 / F_LO - 6e-12 * 0.6 / 1.2) * F_LO, rel=1e-3)
    assert rise * 1e12 == pytest.approx(6.0 * (1.2 - 0.6) / 1.2, rel=1e-3)


@pytest.mark.parametrize("gate_volts, conductance, message", [
    (np.linspace(0.0, 1.0, 101), np.maximum(0.0, np.linspace(0.0, 1.0, 101) - 0.6), "spans"),
    (GATE_VOLTS[::-1], THRESHOLD_CONDUCTANCE[::-1], "must rise"),
    (GATE_VOLTS, np.full(GATE_VOLTS.size, 1e-3), "does not change"),
], ids=["short_table", "falling_gate_volts", "flat_conductance"])
def test_conduction_window_refuses_bad_tables(gate_volts, conductance, message):
    with pytest.raises(ModelError, match=message):
        conduction_window(0.2, 6e-12, F_LO, 0.0, 1.2, gate_volts, conductance)


def test_conduction_window_takes_a_table_of_two_rows():
    # A conductance linear from 0 at 0 V to 10 mS at 1.2 V follows the gate's 0 to 1.2 V trapezoid, so the
    # rise stays 6 ps and the duty 0.4 but for the grid. The width at half height is read on whole samples,
    # 20001 points over 2 x (21.053 / 2 + 6 / 2 + 6) ps, 1.95263 fs apart, of which the 5390 on each side
    # of the centre lie within half the width: d = 2 x 5390 x 1.95263 fs x 19 GHz = 0.399938.
    width = 0.4 / F_LO
    spacing = 2 * (width / 2 + 6e-12 / 2 + 6e-12) / 20000
    assert math.floor(width / 2 / spacing) == 5390
    duty, rise = conduction_window(0.4, 6e-12, F_LO, 0.0, 1.2, [0.0, 1.2], [0.0, 1e-2])
    print(f"two-row table: duty {duty:.6f}, rise {rise * 1e12:.4f} ps")
    assert duty == pytest.approx(2 * 5390 * spacing * F_LO, abs=1e-9)
    assert duty == pytest.approx(0.399938, abs=1e-6)
    assert rise * 1e12 == pytest.approx(6.0, rel=1e-6)

    with pytest.raises(ModelError, match="two or more rows"):
        conduction_window(0.4, 6e-12, F_LO, 0.0, 1.2, [0.0], [1e-2])
    print("one-row table refused")


# Vectorisation

def test_gain_db_over_an_array_matches_scalar_calls():
    duties = np.array([0.1, 0.15, 0.2, 0.3, 0.45])

    gains = gain_db(50.0, duties, 5e-12, F_RF, F_LO)
    assert isinstance(gains, np.ndarray)
    assert gains == pytest.approx([gain_db(50.0, duty, 5e-12, F_RF, F_LO) for duty in duties], rel=1e-12)
    assert type(gain_db(50.0, 0.2, 5e-12, F_RF, F_LO)) is float
    assert type(conversion_gain(50.0, 0.2, 5e-12, F_RF, F_LO)) is float


# Listed miss C3 of the review table

@pytest.mark.xfail(strict=True, raises=ModelError,
                   reason="listed miss C3: the sizing's quad-bench pulse, d = 0.12 with a 7 ps ramp, has no flat top")
def test_sizing_pulse_lies_inside_the_trapezoid():
    design = Design(ROOT / "sizing" / "vband.toml")
    conversion_gain(np.inf, design.duty, design.rise, design.f_rf, design.f_lo)


# Interpolated crossings

def test_first_crossing_interpolates_between_samples():
    # Level 2 lies halfway from 1 to 3, so at t = 1 + (2 − 1)/(3 − 1) = 1.5
    crossing = _first_crossing(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 3.0]), 2.0)
    print(f"crossing of 2 at {crossing:g}")
    assert crossing == pytest.approx(1.5, abs=1e-12)


def test_conduction_window_rise_on_a_coarse_grid():
    # A 12 ps gate ramp from 0 to 1.2 V, and a conductance linear above 0.6 V, give a 12 × 0.6/1.2 = 6 ps rise;
    # both its 10 and 90 % crossings lie on that linear part, so interpolation on a 1.1 ps grid keeps it exact
    _, rise = conduction_window(0.4, 12e-12, F_LO, 0.0, 1.2, GATE_VOLTS, THRESHOLD_CONDUCTANCE, points=51)
    print(f"conduction rise on 51 points: {rise * 1e12:.4f} ps")
    assert rise * 1e12 == pytest.approx(6.0, rel=1e-3)


# Droop of the hold node

def test_droop_against_hand_calculation():
    # 2π × 1 GHz × (50 + 50) ohm × 100 fF / (2 × 0.2) = 0.15708, and 10 log10(1 + 0.15708²) = 0.10586 dB
    cost = droop_db(1e9, 100.0, 50.0, 100e-15, 0.2)
    print(f"droop at 1 GHz, 100 fF, d = 0.2: {cost:.5f} dB")
    assert cost == pytest.approx(0.10586, abs=1e-4)

    # Twice the capacitor or half the duty doubles the argument, 10 log10(1 + 0.31416²) = 0.40883 dB
    for wrong in (droop_db(1e9, 100.0, 50.0, 200e-15, 0.2), droop_db(1e9, 100.0, 50.0, 100e-15, 0.1)):
        print(f"droop with the argument doubled: {wrong:.5f} dB")
        assert wrong == pytest.approx(0.40883, abs=1e-4)
        assert wrong != pytest.approx(cost, abs=1e-4)


def test_droop_takes_an_ideal_source_and_switch():
    # With no resistance the capacitor never droops
    assert droop_db(1e9, 0.0, 0.0, 100e-15, 0.2) == 0.0


@pytest.mark.parametrize("changes, message", [
    ({"f_if": None}, "fIF"),
    ({"f_if": math.inf}, "fIF"),
    ({"f_if": math.nan}, "NaN"),
    ({"f_if": 0.0}, "fIF"),
    ({"f_if": -1e9}, "fIF"),
    ({"c_hold": None}, "hold capacitance"),
    ({"c_hold": math.inf}, "hold capacitance"),
    ({"c_hold": math.nan}, "NaN"),
    ({"c_hold": 0.0}, "hold capacitance"),
    ({"c_hold": -100e-15}, "hold capacitance"),
    ({"duty": None}, "duty"),
    ({"duty": math.inf}, "duty"),
    ({"duty": math.nan}, "NaN"),
    ({"duty": 0.0}, "duty"),
    ({"duty": -0.2}, "duty"),
    ({"duty": 1.0}, "duty"),
    ({"duty": 1.2}, "duty"),
    ({"source_ohm": -100.0}, "source resistance"),
    ({"ron": -50.0}, "ron"),
], ids=["f_if_none", "f_if_inf", "f_if_nan", "f_if_0", "f_if_below_0", "c_hold_none", "c_hold_inf", "c_hold_nan",
        "c_hold_0", "c_hold_below_0", "duty_none", "duty_inf", "duty_nan", "duty_0", "duty_below_0", "duty_1",
        "duty_above_1", "source_below_0", "ron_below_0"])
def test_droop_refuses_arguments_outside_its_domain(changes, message):
    arguments = {"f_if": 1e9, "source_ohm": 100.0, "ron": 50.0, "c_hold": 100e-15, "duty": 0.2}
    arguments.update(changes)
    with pytest.raises(ModelError, match=message):
        droop_db(**arguments)
    print(f"refused {changes}")
