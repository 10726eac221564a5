"""Tables of the feed-through, band and VCTRL studies"""

import pytest

from gismixsizer import bandpost, bandstudies, feedthroughstudies, measure, pulse, pulsepost
from gismixsizer.design import ROOT, Design

SETTLED = {"supply current": measure.Settling(True, 0.0, "dB", "")}
UNSETTLED = {"supply current": measure.Settling(False, 0.5, "dB", "change 0.5 dB between windows 1 and 2")}


def sample(lo_dbc, judged=SETTLED):
    values = {"lo_dbc": lo_dbc, "differential_dbc": lo_dbc - 20, "common_dbc": lo_dbc, "lop_duty": 0.43,
              "lon_duty": 0.42, "lop_high_v": 1.11, "lon_high_v": 1.10}
    return pulsepost.Figures(values, judged)


def statistic(lines, name):
    return next(line for line in lines if line.startswith(f"| {name} |"))


# Mismatch samples

@pytest.mark.parametrize("order", [(-35.0, -31.0), (-31.0, -35.0)])
def test_worst_sample_is_the_greatest(monkeypatch, order):
    monkeypatch.setattr(feedthroughstudies, "SEEDS", [1, 2])
    lines = feedthroughstudies._mismatch_table([sample(value) for value in order])
    worst = statistic(lines, "worst")
    print(worst)
    assert "-31.00 dBc" in worst and f"seed {order.index(-31.0) + 1}" in worst
    assert "holds" in lines[-2]


def test_sample_just_past_the_row_fails_it(monkeypatch):
    monkeypatch.setattr(feedthroughstudies, "SEEDS", [1, 2])
    lines = feedthroughstudies._mismatch_table([sample(-29.99), sample(-40.0)])
    print(statistic(lines, "samples above -30 dBc"))
    assert "1 (seeds 1)" in statistic(lines, "samples above -30 dBc")
    assert "does not hold" in lines[-2]


def test_sample_on_the_row_holds(monkeypatch):
    monkeypatch.setattr(feedthroughstudies, "SEEDS", [1, 2])
    lines = feedthroughstudies._mismatch_table([sample(-30.0), sample(-40.0)])
    assert statistic(lines, "samples above -30 dBc").endswith("| 0 |")
    assert "holds" in lines[-2] and "does not" not in lines[-2]
    print("a sample at -30 dBc holds")


def test_failed_or_unsettled_sample_leaves_the_row_undecided(monkeypatch):
    monkeypatch.setattr(feedthroughstudies, "SEEDS", [1, 2, 3])
    lines = feedthroughstudies._mismatch_table([sample(-40.0), pulse.Failure("ngspice exited with 1"),
                                                sample(-20.0, UNSETTLED)])
    print(lines[-2])
    assert "| 2 | none |" in "\n".join(lines)
    assert "1 of 3" in statistic(lines, "samples with a settled figure")
    assert "undecided" in lines[-2]


# Band

def band_result(spread):
    design = Design(ROOT / "sizing" / "vband.toml")
    values = {f"gain_{bandpost.label(f_rf)}_db": -8.0 for f_rf in design.band_points}
    values["spread_db"] = spread
    return pulsepost.Figures(values, SETTLED), []


@pytest.mark.parametrize("order", [(2.0, 3.5), (3.5, 2.0)])
def test_largest_spread_over_the_corners(order):
    design = Design(ROOT / "sizing" / "vband.toml")
    results = {("band", name): band_result(spread) for name, spread in zip(("tt", "slow"), order)}
    lines = bandstudies._band_table(design, ["tt", "slow"], results)
    verdict = next(line for line in lines if line.startswith("The largest spread"))
    print(verdict)
    assert f"3.50 dB at {('tt', 'slow')[order.index(3.5)]}" in verdict and "does not hold" in verdict


def test_spread_on_the_row_holds():
    design = Design(ROOT / "sizing" / "vband.toml")
    results = {("band", "tt"): band_result(3.0)}
    verdict = next(line for line in bandstudies._band_table(design, ["tt"], results)
                   if line.startswith("The largest spread"))
    assert "holds on" in verdict
    print(verdict)


def test_missing_point_leaves_the_spread_undecided():
    design = Design(ROOT / "sizing" / "vband.toml")
    measured, _ = band_result(2.0)
    del measured.values["spread_db"]
    results = {("band", "tt"): (measured, ["65ghz: no such raw file"])}
    lines = bandstudies._band_table(design, ["tt"], results)
    print(lines[-2])
    assert any("undecided" in line for line in lines)
    assert any("no such raw file" in line for line in lines)


def test_mean_power_and_median_against_hand_calculation(monkeypatch):
    # -30 and -40 dBc: mean power 10 log10((1e-3 + 1e-4) / 2) = -32.60 dBc, median -35.00 dBc
    monkeypatch.setattr(feedthroughstudies, "SEEDS", [1, 2])
    lines = feedthroughstudies._mismatch_table([sample(-30.0), sample(-40.0)])
    print(statistic(lines, "mean power"), statistic(lines, "median"))
    assert "-32.60 dBc" in statistic(lines, "mean power")
    assert "-35.00 dBc" in statistic(lines, "median")


def test_step_change_is_the_finer_step_less_the_bench_step():
    # -31.47 dBc at 0.2 ps and -31.30 dBc at 0.1 ps: halving the step raises the feed-through by 0.17 dB
    change = feedthroughstudies.step_change({0.2: {"lo_dbc": -31.47}, 0.1: {"lo_dbc": -31.30}})
    print(f"step change {change:+.3f} dB")
    assert change == pytest.approx(0.17, abs=1e-9)
    assert feedthroughstudies.step_change({0.2: {"lo_dbc": -31.30}, 0.1: {"lo_dbc": -31.47}}) == pytest.approx(
        -0.17, abs=1e-9)
