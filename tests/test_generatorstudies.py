"""Pulse-generator attempts: their file, hand currents and choice"""

import math

import numpy as np
import pytest

from gismixsizer import generatorstudies, netlist
from gismixsizer.design import ROOT, Design
from gismixsizer.modelstudy import StudyError

ATTEMPT = """
[[attempt]]
name = "I9"
title = "an inverter attempt of the tests"
kind = "inverter"
template = "attempts/inverter.spice.j2"
vctrl_v = 1.0

[attempt.values]
load_width_um = 2.0
load_length_um = 0.71

[attempt.resistors]
load = ["load_width_um", "load_length_um"]
"""


def written(tmp_path, text):
    path = tmp_path / "attempts.toml"
    path.write_text(text)
    return path


# The attempts file

def test_committed_attempts_load_and_render():
    design = Design(ROOT / "sizing" / "vband.toml")
    attempts = generatorstudies.load_attempts()
    print("attempts: " + ", ".join(attempt.name for attempt in attempts))
    assert len(attempts) >= 3
    for attempt in attempts:
        text = generatorstudies.render(attempt, design)
        assert ".subckt vband_pulse_generator LO VCTRL OUT VDD VSS" in text


def test_an_attempt_loads(tmp_path):
    attempts = generatorstudies.load_attempts(written(tmp_path, ATTEMPT))
    assert [attempt.name for attempt in attempts] == ["I9"]
    assert attempts[0].resistors["load"] == ["load_width_um", "load_length_um"]


@pytest.mark.parametrize("change, message", [
    (("", ""), None),
    (('kind = "inverter"', 'kind = "nokind"'), "not one of"),
    (('template = "attempts/inverter.spice.j2"', 'template = "attempts/none.spice.j2"'), "not in templates"),
    (("vctrl_v = 1.0", "vctrl_v = -1.0"), "positive vctrl_v"),
    (("load_width_um = 2.0", "load_width_um = 0.0"), "positive number"),
    (('load = ["load_width_um", "load_length_um"]', 'load = ["load_width_um"]'), "resistors.load"),
    (('kind = "inverter"\ntemplate = "attempts/inverter.spice.j2"', 'kind = "push-pull"\ntemplate = "attempts/push_pull.spice.j2"'),
     "needs the value pmos_width_um"),
])
def test_a_bad_attempt_fails(tmp_path, change, message):
    text = ATTEMPT.replace(*change)
    if message is None:
        text = ATTEMPT + ATTEMPT
        message = "stands twice"
    with pytest.raises(StudyError, match=message):
        generatorstudies.load_attempts(written(tmp_path, text))


@pytest.mark.parametrize("text", ["", "[[attempt]\nname = ", "attempt = 3\n"])
def test_a_missing_or_garbled_file_fails(tmp_path, text):
    with pytest.raises(StudyError):
        generatorstudies.load_attempts(written(tmp_path, text))
    with pytest.raises(StudyError, match="no such file"):
        generatorstudies.load_attempts(tmp_path / "none.toml")


# Band points

def test_the_last_point_keeps_its_lo_exact():
    design = Design(ROOT / "sizing" / "vband.toml")
    changed = generatorstudies.at_point(design, 65e9, 1.2)
    text = netlist.bench_parameters(changed)
    print(text)
    assert ".param f_lo = 21333333333.3" in text
    assert ".param vctrl = 1.2" in text
    assert ".param f_lo = 1.9e+10" in netlist.bench_parameters(design)


# Hand currents

def test_push_pull_current_is_the_gate_charge_and_the_mirrored_replica():
    # 1.2 mA of gate charge, and 0.6 V / 3 kohm times 20 over the 0.6 of the period that OUT is low
    current, terms = generatorstudies.hand_current("push-pull", 50e-15, 1.5, 20e9, 1.2, 0.4,
                                                   {"pbias": (0.55, 0.5, 0.6)}, {"replica": 3000.0}, 20.0)
    print(terms)
    assert current == pytest.approx(1.2e-3 + 2.4e-3)
    assert len(terms) == 2


def test_inverter_current_adds_the_load_while_first_is_low():
    # 1.2 mA of gate charge and (1.5 - 0.3) V / 200 ohm over 0.4 of the period
    current, terms = generatorstudies.hand_current("inverter", 50e-15, 1.5, 20e9, 1.2, 0.4,
                                                   {"first": (0.3, 0.4, 0.9)}, {"load": 200.0})
    print(terms)
    assert current == pytest.approx(1.2e-3 + 2.4e-3)


def test_mirror_current_is_its_two_resistors():
    current, _ = generatorstudies.hand_current("mirror", 50e-15, 1.5, 20e9, 1.0, 0.25,
                                               {"first": (0.5, 0.3, 1.0)}, {"recovery": 500.0, "pull_down": 100.0})
    assert current == pytest.approx(1.0 / 100 * 0.25 + 1.0 / 500 * 0.3)


def test_common_base_current_adds_its_load_while_the_drive_is_low():
    # 1.2 mA of gate charge and (1.5 - 1.0) V / 500 ohm over 0.4 of the period
    current, terms = generatorstudies.hand_current("common base", 50e-15, 1.5, 20e9, 1.2, 0.4,
                                                   {"drive": (1.0, 0.4, 1.2)}, {"load": 500.0})
    print(terms)
    assert current == pytest.approx(1.2e-3 + 0.4e-3)
    assert "V_drive,low" in terms[1]


def test_an_unknown_kind_has_no_hand_current():
    with pytest.raises(StudyError, match="nokind"):
        generatorstudies.hand_current("nokind", 50e-15, 1.5, 20e9, 1.0, 0.25, {}, {})


@pytest.mark.parametrize("hand, simulated, text, within", [
    (2.0, 1.0, "2.00", True),
    (2.01, 1.0, "2.01", False),
    (1.0, 2.01, "0.50", False),
    (1.0, 2.0, "0.50", True),
    (0.0, 1.0, "none", None),
    (1.0, math.nan, "none", None),
])
def test_ratio_of_hand_and_simulation(hand, simulated, text, within):
    assert generatorstudies.ratio_text(hand, simulated) == (text, within)


def test_node_levels_of_a_square_wave():
    f_lo = 20e9
    time = np.linspace(0, 4 / f_lo, 4001)
    phase = (time * f_lo) % 1.0
    values = np.where(phase < 0.3, 0.2, 1.5)
    low, share, mean = generatorstudies.node_levels(time, values, f_lo)
    print(f"low {low:.3f} V, share {share:.3f}, mean {mean:.3f} V")
    assert low == pytest.approx(0.2)
    assert share == pytest.approx(0.3, abs=0.002)
    assert mean == pytest.approx(0.3 * 0.2 + 0.7 * 1.5, abs=0.003)


def test_node_levels_need_a_whole_period():
    with pytest.raises(StudyError, match="fewer than 8"):
        generatorstudies.node_levels(np.array([0.0, 1e-12]), np.array([0.0, 1.0]), 20e9)


# Spread, worst and choice

def test_spread_and_worst_in_both_orders():
    assert generatorstudies.spread([-3.0, -5.5, -4.0]) == pytest.approx(2.5)
    assert generatorstudies.spread([-5.5, -3.0]) == pytest.approx(2.5)
    assert math.isnan(generatorstudies.spread([-3.0, math.nan]))
    assert generatorstudies.worst([-3.0, -5.0]) == -5.0
    assert generatorstudies.worst([-5.0, -3.0]) == -5.0
    assert generatorstudies.worst([1.0, 2.0], least=False) == 2.0
    assert generatorstudies.worst([2.0, 1.0], least=False) == 2.0
    assert math.isnan(generatorstudies.worst([]))


def standing(name, gain, spread, current=15.0):
    return generatorstudies.Standing(name, gain, spread, current)


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_least_spread_among_those_that_meet_the_rows(order):
    standings = [standing("A", -5.0, 2.5), standing("B", -6.0, 1.5), standing("C", -13.0, 0.5)][::order]
    chosen, rule = generatorstudies.choose(standings)
    assert (chosen.name, rule) == ("B", "rows")


@pytest.mark.parametrize("gain, spread, current, meets", [
    (-12.0, 3.0, 20.0, True),
    (-12.01, 3.0, 20.0, False),
    (-12.0, 3.01, 20.0, False),
    (-12.0, 3.0, 20.01, False),
])
def test_rows_just_past_each_limit(gain, spread, current, meets):
    assert standing("A", gain, spread, current).meets(generatorstudies.GAIN_ROW_DB, generatorstudies.SPREAD_ROW_DB,
                                                      generatorstudies.CURRENT_ROW_MA) is meets


def test_choice_without_a_passing_attempt_says_so():
    chosen, rule = generatorstudies.choose([standing("A", -13.0, 4.0), standing("B", -14.0, 3.5)])
    assert (chosen.name, rule) == ("B", "none")


@pytest.mark.parametrize("order", [1, -1])
def test_choice_past_the_spread_row_takes_the_least_spread_that_meets_the_targets(order):
    # A misses the gain target, C the current target, D covers no duty range; B and E meet both
    standings = [standing("A", -10.01, 3.5), standing("B", -5.0, 6.0, 16.0), standing("C", -5.0, 4.0, 16.01),
                 generatorstudies.Standing("D", -5.0, 3.2, 12.0, covers=False), standing("E", -10.0, 6.5, 12.0)][::order]
    chosen, rule = generatorstudies.choose(standings)
    assert (chosen.name, rule) == ("B", "targets")


def test_an_attempt_with_a_missing_figure_is_never_chosen():
    chosen, _ = generatorstudies.choose([standing("A", -5.0, math.nan), standing("B", -13.0, 4.0)])
    assert chosen.name == "B"
    with pytest.raises(StudyError, match="no attempt"):
        generatorstudies.choose([standing("A", math.nan, 1.0)])


def test_an_attempt_past_the_null_or_without_the_duty_range_does_not_meet_the_rows():
    inside = generatorstudies.Standing("A", -10.0, 1.0, 15.0, 0.33, 1 / 3)
    past = generatorstudies.Standing("B", -10.0, 1.0, 15.0, 1 / 3, 1 / 3)
    narrow = generatorstudies.Standing("C", -10.0, 1.0, 15.0, 0.2, 1 / 3, covers=False)
    limits = (generatorstudies.GAIN_ROW_DB, generatorstudies.SPREAD_ROW_DB, generatorstudies.CURRENT_ROW_MA)
    assert inside.meets(*limits)
    assert not past.meets(*limits)
    assert not narrow.meets(*limits)
    chosen, rule = generatorstudies.choose([past, inside])
    assert (chosen.name, rule) == ("A", "rows")


def test_sweep_values_span_the_bounds():
    assert generatorstudies.sweep_values((0.7, 1.5)) == pytest.approx([0.7 + 0.1 * index for index in range(9)])
    assert generatorstudies.sweep_values((0.7, 1.25)) == pytest.approx([0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.25])


@pytest.mark.parametrize("duties, covered", [
    ([0.10, 0.15, 0.20], True),
    ([0.20, 0.15, 0.10], True),
    ([0.101, 0.25], False),
    ([0.05, 0.199], False),
    ([math.nan, 0.05, 0.3], True),
    ([math.nan], False),
])
def test_duty_range_is_covered_only_past_both_ends(duties, covered):
    assert generatorstudies.covers(duties) is covered


def test_misses_name_each_row_past_its_limit():
    assert generatorstudies.misses(generatorstudies.Standing("A", -12.0, 3.0, 20.0, 0.3, 1 / 3)) == []
    found = generatorstudies.misses(generatorstudies.Standing("B", -12.01, 3.01, 20.01, 1 / 3, 1 / 3, covers=False))
    print(found)
    assert len(found) == 5
    assert found[0] == "gain -12.01 dB" and found[1] == "spread 3.01 dB" and found[2] == "current 20.01 mA"
    assert "first null" in found[3] and "VCTRL" in found[4]
    assert generatorstudies.misses(generatorstudies.Standing("C", math.nan, 1.0, 10.0, 0.2, 1 / 3)) == ["gain none dB"]


def test_the_block_generator_is_found_among_the_attempts():
    design = Design(ROOT / "sizing" / "vband.toml")
    attempts = generatorstudies.load_attempts()
    kept = generatorstudies.sized_attempt(attempts, design)
    print(f"the block's generator is attempt {kept.name if kept else None}")
    assert kept is not None and kept.vctrl == design.vctrl
    others = [attempt for attempt in attempts if attempt is not kept]
    assert generatorstudies.sized_attempt(others, design) is None


def test_conduction_window_in_picoseconds():
    point = generatorstudies.Point({"lop_conduction_duty": 0.19}, True, [], 58e9, 19e9)
    assert generatorstudies.window_ps(point) == pytest.approx(10.0)
    assert math.isnan(generatorstudies.window_ps(generatorstudies.Point({"lop_conduction_duty": 0.0}, True, [], 58e9, 19e9)))
    assert math.isnan(generatorstudies.window_ps(generatorstudies.Point({}, False, [], 58e9, 19e9)))


def test_an_unsettled_sweep_run_does_not_count_toward_the_duty_range():
    swept = {("A", 0.7): (0.05, -20.0, False), ("A", 1.0): (0.15, -3.0, True), ("A", 1.5): (0.25, -9.0, True)}
    duties = generatorstudies.settled_duties(swept, "A", [0.7, 1.0, 1.5])
    print(duties)
    assert math.isnan(duties[0]) and duties[1:] == [0.15, 0.25]
    assert not generatorstudies.covers(duties)
    swept[("A", 0.7)] = (0.05, -20.0, True)
    assert generatorstudies.covers(generatorstudies.settled_duties(swept, "A", [0.7, 1.0, 1.5]))
