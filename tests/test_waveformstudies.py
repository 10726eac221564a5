"""Band-slope and targets studies of the waveform model"""

import math

import numpy as np
import pytest

from gismixsizer import conversion, ifbuffer, waveform, waveformstudies
from gismixsizer.design import ROOT, Design
from gismixsizer.waveformstudies import BandPoint, HandCurrent, Window

SIZING = ROOT / "sizing" / "vband.toml"


# Hand currents

def knee_switch(knee, vdd, peak=2e-2):
    """A switch that barely conducts below the knee and rises linearly to peak at VDD."""
    return waveform.Switch(np.array([0.0, knee, vdd]), np.array([0.0, 1e-9, peak]), 1e-15, 1e-15, 0.2)


def test_hand_current_against_hand_calculation():
    """The plan's case: 10 % and 90 % of the conductance at 53 % and 95 % of a 1.5 V swing, 53 fF, 3 ps.

    The knee at 0.7167 V puts 10 % at 0.795 V and 90 % at 1.4217 V. The 2.4 ps edge gives
    τ = 2.4 / ln(0.705 / 0.0783) = 1.092 ps, R = 20.6 ohm and 72.8 mA while the gate is low, and a
    linear edge of 0.261 V/ps draws 13.8 mA.
    """
    switch = knee_switch(0.645 / 0.9, 1.5)
    ten, ninety = waveformstudies.crossing_levels(switch, 0.0, 1.5)
    assert (ten, ninety) == pytest.approx((0.795, 1.42167), abs=2e-4)
    hand = waveformstudies.hand_current(switch, 0.0, 1.5, 53e-15, 3e-12)
    print(f"τ {hand.time_constant * 1e12:.3f} ps, R {hand.resistor_ohm:.2f} ohm, {hand.resistive_ma:.1f} mA, "
          f"{hand.slew_v_per_ps:.3f} V/ps, {hand.edge_ma:.2f} mA")
    assert hand.time_constant == pytest.approx(1.092e-12, rel=2e-3, abs=0)
    assert hand.resistor_ohm == pytest.approx(20.61, rel=3e-3)
    assert hand.resistive_ma == pytest.approx(72.8, rel=3e-3)
    assert hand.slew_v_per_ps == pytest.approx(0.2611, rel=2e-3)
    assert hand.edge_ma == pytest.approx(13.84, rel=3e-3)

    # Twice the rise halves both currents
    slower = waveformstudies.hand_current(switch, 0.0, 1.5, 53e-15, 6e-12)
    assert slower.resistive_ma == pytest.approx(hand.resistive_ma / 2, rel=1e-9)
    assert slower.edge_ma == pytest.approx(hand.edge_ma / 2, rel=1e-9)


def test_crossing_levels_refuse_a_flat_conductance():
    switch = waveform.Switch(np.array([0.0, 1.5]), np.array([1e-3, 1e-3]), 1e-15, 1e-15, 0.2)
    with pytest.raises(waveform.WaveformError, match="does not rise"):
        waveformstudies.crossing_levels(switch, 0.0, 1.5)


# Choosing a window

RISE_CURRENTS = {0.05: 8.0, 0.10: 7.0, 0.15: 6.0}


def hand_table():
    return {rise: HandCurrent(rise * 52.6e-12, 1e-12, 20.0, milliamps, 0.2, milliamps / 10)
            for rise, milliamps in RISE_CURRENTS.items()}


def test_best_window_takes_the_greatest_worst_gain_in_both_orders():
    windows = [Window(0.12, 0.10, -5.0, 1.0, 4.0), Window(0.14, 0.10, -4.0, 1.0, 4.0), Window(0.16, 0.15, -6.0, 1.0, 4.0)]
    for order in (windows, windows[::-1]):
        chosen = waveformstudies.best_window(order, -12.0, 3.0, hand_table(), 7.0)
        assert (chosen.duty, chosen.rise) == (0.14, 0.10)


@pytest.mark.parametrize("window, budget, expected", [
    (Window(0.12, 0.10, -12.0, 3.0, 9.0), 7.0, True),
    (Window(0.12, 0.10, -12.01, 3.0, 9.0), 7.0, False),
    (Window(0.12, 0.10, -5.0, 3.01, 9.0), 7.0, False),
    (Window(0.12, 0.10, -5.0, 1.0, 9.0), 6.99, False),
    (Window(0.12, 0.05, -5.0, 1.0, 9.0), 7.0, False),
], ids=["on_every_limit", "gain_just_below", "spread_just_above", "budget_just_below", "current_over"])
def test_best_window_just_inside_and_just_past_each_limit(window, budget, expected):
    chosen = waveformstudies.best_window([window], -12.0, 3.0, hand_table(), budget)
    assert (chosen is not None) == expected


def test_best_window_judges_the_named_current():
    window = Window(0.12, 0.05, -5.0, 1.0, 9.0)
    assert waveformstudies.best_window([window], -12.0, 3.0, hand_table(), 7.0, "resistive_ma") is None
    assert waveformstudies.best_window([window], -12.0, 3.0, hand_table(), 7.0, "edge_ma") == window


def test_worst_windows_take_the_least_gain_and_greatest_spreads_in_both_orders():
    first = [Window(0.12, 0.05, -3.0, 0.4, 5.0), Window(0.14, 0.05, -2.0, 0.9, 1.0)]
    second = [Window(0.12, 0.05, -4.0, 0.3, 6.0), Window(0.14, 0.05, -1.0, 1.1, 0.5)]
    for maps in ({"tt": first, "fast": second}, {"fast": second, "tt": first}):
        worst = waveformstudies.worst_windows(maps)
        assert worst == [Window(0.12, 0.05, -4.0, 0.4, 6.0), Window(0.14, 0.05, -2.0, 1.1, 1.0)]


def test_worst_windows_refuse_maps_of_different_windows():
    with pytest.raises(waveform.WaveformError, match="different windows"):
        waveformstudies.worst_windows({"tt": [Window(0.12, 0.05, -3.0, 0.4, 5.0)],
                                       "fast": [Window(0.14, 0.05, -3.0, 0.4, 5.0)]})


@pytest.mark.parametrize("duty, rise, expected", [(0.12, 0.12, True), (0.12, 0.1201, False), (0.9, 0.1, False)])
def test_a_window_fits_while_its_rise_stays_within_its_duty(duty, rise, expected):
    assert waveformstudies.fits(duty, rise) == expected


# Band slope

def band_point(f_rf, gain, ratio):
    f_lo = (f_rf - 1e9) / 3
    return BandPoint("tt", f_rf, f_lo, {"gain_db": gain, "ratio_db": ratio}, True, [],
                     waveform.trapezoid(0.4, 20e-12, f_lo, 0.0, 1.2))


def results(values):
    return {key: waveform.Result(58e9, 1e9, complex(10 ** (gain / 20) / 2 * 0.02), complex(10 ** ((gain - ratio) / 20) / 2 * 0.02),
                                 0.02) for key, (gain, ratio) in values.items()}


def test_agreement_counts_both_figures_and_lists_the_misses():
    points = {("tt", 1): band_point(46e9, -10.0, -13.0), ("tt", 2): band_point(58e9, -8.0, -11.0)}
    modelled = results({("tt", 1): (-9.0, -11.99), ("tt", 2): (-8.5, -11.0)})
    within, misses = waveformstudies.agreement(points, {("own", key): value for key, value in modelled.items()})
    print(f"within {within}, misses {misses}")
    assert within == {"ratio": 1, "gain": 2}
    assert [(key, figure) for key, figure, _ in misses] == [(("tt", 1), "ratio")]
    assert misses[0][2] == pytest.approx(1.01, abs=1e-6)


def test_agreement_refuses_a_missing_figure():
    points = {("tt", 1): band_point(46e9, math.nan, -13.0)}
    modelled = results({("tt", 1): (-9.0, -12.0)})
    with pytest.raises(waveform.WaveformError, match="no finite gain"):
        waveformstudies.agreement(points, {("own", key): value for key, value in modelled.items()})


@pytest.mark.parametrize("own, shape, share", [
    ([-11.0, -5.0], [-10.5, -5.0], 5.5 / 6.0),
    ([-5.0, -11.0], [-5.0, -10.5], 5.5 / 6.0),
    ([-5.0, -6.0], [-5.0, -5.5], 0.5),
    ([-5.0, -5.99], [-5.0, -5.5], None),
], ids=["rising", "falling", "just_at_the_least", "just_below_the_least"])
def test_slope_share(own, shape, share):
    found = waveformstudies.slope_share(own, shape)
    assert found == (None if share is None else pytest.approx(share, rel=1e-9))


def test_swaps_keep_each_points_lo_and_take_the_reference_parts():
    reference = band_point(58e9, -8.0, -11.0)
    other = band_point(46e9, -10.0, -13.0)
    other.gates = waveform.trapezoid(0.3, 10e-12, other.f_lo, -0.1, 1.0)
    points = {("tt", 1): other, ("tt", 5): reference}
    held = waveformstudies.swapped(points, reference, "held")[("tt", 1)]
    assert held.f_lo == other.f_lo and np.array_equal(held.lop, reference.gates.lop)
    shape = waveformstudies.swapped(points, reference, "shape")[("tt", 1)]
    assert waveform.levels(shape.lop) == pytest.approx((-0.1, 1.0))
    assert np.count_nonzero(shape.lop > 0.45) == np.count_nonzero(reference.gates.lop > 0.6)
    levels = waveformstudies.swapped(points, reference, "levels")[("tt", 1)]
    assert waveform.levels(levels.lon) == pytest.approx((0.0, 1.2))
    assert np.count_nonzero(levels.lop > 0.6) == np.count_nonzero(other.gates.lop > 0.45)
    assert waveformstudies.swapped(points, reference, "own")[("tt", 1)] is other.gates
    with pytest.raises(ValueError, match="no gate swap named"):
        waveformstudies.swapped(points, reference, "mirror")


def test_block_cap_reads_the_deck_and_refuses_a_garbled_one(tmp_path):
    assert waveformstudies.block_cap() == pytest.approx(10e-12, rel=1e-9, abs=0)
    deck = tmp_path / "conversion.sp"
    deck.write_text("* deck\ncblockp blockp rfp 10p\ncblockp blockp rfp 12p\n")
    with pytest.raises(waveform.WaveformError, match="2 lines of cblockp"):
        waveformstudies.block_cap(deck)
    deck.write_text("* deck\n")
    with pytest.raises(waveform.WaveformError, match="0 lines of cblockp"):
        waveformstudies.block_cap(deck)


# The model against the conversion bench

def test_model_against_the_conversion_bench_at_tt(tmp_path):
    """The conversion bench at 58 GHz and tt, and the waveform model on that run's own gate waveforms."""
    design = Design(SIZING)
    measured = conversion.run(design, "tt", tmp_path / "conversion")
    values = measured.values
    unsettled = [name for name, result in measured.judged.items() if not result.ok]
    assert not unsettled, unsettled

    hold = ifbuffer.run_ac(design, "tt", tmp_path / "hold")
    quad = waveform.block_quad(design, "tt", hold["input_cap_ff"] * 1e-15, hold["leak_kohm"] * 1e3,
                               waveformstudies.block_cap())
    gates = waveform.from_raw(tmp_path / "conversion" / "conversion.raw", design.f_lo)
    result = waveform.evaluate(quad, gates, design.f_rf, design.harmonic, emf=design.rf_emf,
                               channel_v=values["hold_level_v"])
    print(f"terminal ratio: bench {values['ratio_db']:.2f} dB, model {result.ratio_db:.2f} dB; "
          f"gain: bench {values['gain_db']:.2f} dB, model {result.gain_db:.2f} dB")
    assert result.ratio_db == pytest.approx(values["ratio_db"], abs=1.0)
    assert result.gain_db == pytest.approx(values["gain_db"], abs=1.0)
