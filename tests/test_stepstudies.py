"""Tests of the step-convergence judgement and the npn13G2 study's log reading"""

import math

import pytest

from gismixsizer import npnstudies, stepstudies
from gismixsizer.modelstudy import StudyError

FIGURES = (("gain_db", "dB"), ("lop_duty", "duty"), ("lop_high_v", "level"), ("current_ma", "current"))
BASE = {"gain_db": -3.0, "lop_duty": 0.25, "lop_high_v": 0.9, "current_ma": 10.0}


def shifted(**changes):
    return {name: value + changes.get(name, 0.0) for name, value in BASE.items()}


@pytest.mark.parametrize("name, inside, outside", [
    ("gain_db", 0.049, 0.051),
    ("lop_duty", 0.0049, 0.0051),
    ("lop_high_v", 0.0019, 0.0021),
    ("current_ma", 0.049, 0.051),
])
def test_each_tolerance_holds_inside_and_fails_just_past(name, inside, outside):
    assert stepstudies.halving_holds(FIGURES, shifted(**{name: inside}), BASE) == (True, [])
    assert stepstudies.halving_holds(FIGURES, shifted(**{name: outside}), BASE) == (False, [name])
    assert stepstudies.halving_holds(FIGURES, shifted(**{name: -outside}), BASE) == (False, [name])


def test_current_moves_relatively():
    assert stepstudies.moved("current", 1.004, 1.0) == pytest.approx(0.004)
    assert stepstudies.moved("current", 10.04, 10.0) == pytest.approx(0.004)


def test_residue_below_its_floor_counts_as_unmoved():
    assert stepstudies.moved("dB", -95.0, -80.0) == 0.0
    assert stepstudies.moved("dB", -69.0, -80.0) == pytest.approx(11.0)


@pytest.mark.parametrize("coarse, fine", [(None, 1.0), (math.nan, 1.0), (1.0, math.inf), ("1.0", 1.0)])
def test_missing_or_garbled_figure_fails(coarse, fine):
    assert math.isnan(stepstudies.moved("level", coarse, fine))
    assert not stepstudies.halving_holds((("lop_high_v", "level"),), {"lop_high_v": coarse}, {"lop_high_v": fine})[0]


def test_figure_of_no_known_kind_fails():
    with pytest.raises(StudyError):
        stepstudies.moved("volts", 1.0, 1.0)


def test_largest_step_is_the_coarsest_halving_that_holds_in_either_order():
    runs = {0.4: shifted(gain_db=0.2), 0.2: shifted(gain_db=0.01), 0.1: dict(BASE)}
    assert stepstudies.largest_step(FIGURES, runs) == 0.2
    assert stepstudies.largest_step(FIGURES, dict(reversed(list(runs.items())))) == 0.2
    runs[0.4] = shifted(gain_db=0.04)
    assert stepstudies.largest_step(FIGURES, runs) == 0.4


def test_no_halving_holds_gives_none():
    assert stepstudies.largest_step(FIGURES, {0.4: shifted(gain_db=1.0), 0.2: dict(BASE)}) is None
    assert stepstudies.largest_step(FIGURES, {0.4: dict(BASE)}) is None


def test_steps_not_one_halving_apart_fail():
    with pytest.raises(StudyError):
        stepstudies.largest_step(FIGURES, {0.4: dict(BASE), 0.1: dict(BASE)})


def test_run_without_conduction_does_not_count():
    duty = "lop_conduction_duty"
    assert stepstudies.conducts({duty: 0.1, "gain_db": -5.0}, duty)
    assert not stepstudies.conducts({duty: 0.0, "gain_db": -5.0}, duty)
    assert not stepstudies.conducts({duty: 0.1, "gain_db": -101.6}, duty)
    assert not stepstudies.conducts({duty: 0.1}, duty)
    assert not stepstudies.conducts({"lop_high_v": 0.29}, "lop_high_v")
    assert stepstudies.conducts({"lop_high_v": 0.71}, "lop_high_v")
    assert not stepstudies.conducts({"lop_high_v": 0.69}, "lop_high_v")
    assert stepstudies.conducts({"least_gain_db": -59.9}, "least_gain_db")
    assert not stepstudies.conducts({"least_gain_db": -60.1}, "least_gain_db")
    assert not stepstudies.conducts({}, "least_gain_db")
    assert not stepstudies.conducts({"least_gain_db": math.nan}, "least_gain_db")
    assert stepstudies.conducts({}, None)


def test_every_bench_names_a_conduction_figure_that_it_judges_or_prints():
    for bench in stepstudies.BENCHES:
        print(f"{bench.name}: conduction from {bench.conduction}")
        assert bench.conduction in (None, "conversion", "lop_conduction_duty", "lop_high_v", "least_gain_db",
                                    "sizing_gain_db")
    assert {bench.name: bench.conduction for bench in stepstudies.BENCHES}["ifbuffer"] is None


def test_study_log_is_read():
    log = ("npn base op 1.87301e-05\nnpn base 0.2ps 9.87525e-05\n" +
           "".join(f"npn ac {value:g} 1e-3 2e-3 3e-2 -4e-3\n" for value in npnstudies.AC_GHZ))
    currents, admittances = npnstudies.read(log)
    assert currents == {"op": 1.87301e-05, "0.2ps": 9.87525e-05}
    assert admittances[19.0] == (complex(1e-3, 2e-3), complex(3e-2, -4e-3))


@pytest.mark.parametrize("log, reason", [
    ("npn ac 1 1 2 3 4\n", "no operating-point"),
    ("npn base op 1e-5\nnpn ac 1 1 2 3 4\n", "no .ac admittance at 19, 58"),
    ("npn base op 1e-5\nnpn ac 1 1 2 3\n", "no .ac admittance at 1, 19, 58"),
])
def test_study_log_without_its_lines_fails(log, reason):
    with pytest.raises(StudyError, match=reason):
        npnstudies.read(log)
