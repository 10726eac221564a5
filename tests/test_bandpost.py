"""Figures of the band bench"""

import math

import pytest
import synthetic_decks

from gismixsizer import bandpost, conversionpost, measure, pulsepost
EMF = 0.02
BAND = {"band_points": 2, "band_rf_1": 46e9, "band_rf_2": 65e9, "f_if": 1e9, "harmonic": 3, "e_rf": EMF,
        "r_source": 100, "f_rf": 58e9, "f_lo": 19e9}

# Differential IF on the hold nodes at each point
IF_AMPLITUDES = {1: 2e-3, 2: 1.5e-3}


def synthesize(folder, index, f_rf, if_amplitude):
    """Run the synthetic deck for one band point; return its band_INDEX.raw."""
    changes = [("f_rf", f"{f_rf:.6g}"), ("if_amplitude", f"{if_amplitude:.6g}")]
    replace = [("write band_1.raw", f"write band_{index}.raw")]
    return synthetic_decks.run_case("band_synthetic", folder, f"band_{index}.raw", changes, replace)


def hand_gain(if_amplitude):
    return 20 * math.log10(2 * if_amplitude / EMF)


@pytest.fixture(scope="module")
def band_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("band")
    for index, amplitude in IF_AMPLITUDES.items():
        synthesize(folder, index, BAND[f"band_rf_{index}"], amplitude)
    return folder


# Spread

@pytest.mark.parametrize("gains, greatest, least", [({"a": -5.0, "b": -8.0}, "a", "b"),
                                                     ({"a": -8.0, "b": -5.0}, "b", "a")])
def test_spread_of_unequal_gains(gains, greatest, least):
    assert bandpost.spread(gains) == (pytest.approx(3.0), greatest, least)
    print(f"spread of {gains}: 3 dB, greatest at {greatest}, least at {least}")


@pytest.mark.parametrize("gain", [None, math.nan])
def test_spread_without_a_gain_fails(gain):
    with pytest.raises(measure.MeasureError, match="no gain at 65ghz"):
        bandpost.spread({"46ghz": -5.0, "65ghz": gain})
    print(f"spread with a gain of {gain} fails")


def test_spread_of_no_points_fails():
    with pytest.raises(measure.MeasureError, match="no points"):
        bandpost.spread({})
    print("spread of no points fails")


# Band points and window

def test_points_put_lo_below_rf():
    band = bandpost.points(BAND)
    print(f"band points {band}")

    # (46 - 1) / 3 = 15 GHz and (65 - 1) / 3 = 21.333 GHz
    assert band == [(46e9, pytest.approx(15e9)), (65e9, pytest.approx(64e9 / 3))]


@pytest.mark.parametrize("missing", ["band_rf_2", "f_if", "band_points"])
def test_missing_band_parameter_fails(missing):
    parameters = {name: value for name, value in BAND.items() if name != missing}
    with pytest.raises(measure.MeasureError, match=missing):
        bandpost.points(parameters)
    print(f"missing {missing} fails")


def test_fractional_band_points_fails():
    with pytest.raises(measure.MeasureError, match="whole number"):
        bandpost.points(dict(BAND, band_points=2.5))
    print("band_points of 2.5 fails")


def test_band_points_not_a_number_fails():
    with pytest.raises(measure.MeasureError):
        bandpost.points(dict(BAND, band_points=math.nan))
    print("band_points of nan fails")


def test_common_window_on_a_gigahertz_grid():
    # LO at 15, 16 and 17 GHz: every tone lies on the 1 GHz grid
    band = bandpost.points(dict(BAND, band_points=3, band_rf_2=49e9, band_rf_3=52e9))
    assert bandpost.common_window(band, 1e9) == pytest.approx(1e-9)
    print("1 GHz grid gives a 1 ns window")


def test_common_window_with_the_top_point():
    # 65 GHz puts the LO at 64 / 3 GHz, on a grid of 1 / 3 GHz
    assert bandpost.common_window(bandpost.points(BAND), 1e9) == pytest.approx(3e-9)
    print("65 GHz gives a 3 ns window")


def test_common_window_of_unequal_grids():
    # 47.5 GHz puts the LO at 15.5 GHz, on a 2 ns grid; with the 3 ns grid of 65 GHz the shortest
    # window holding whole periods of both is 6 ns
    band = bandpost.points(dict(BAND, band_rf_1=47.5e9))
    assert bandpost.common_window(band, 1e9) == pytest.approx(6e-9)
    print("2 ns and 3 ns grids give a 6 ns window")


def test_window_of_no_whole_grid_periods_fails(band_folder):
    tones = dict(BAND, f_rf=46e9, f_lo=15e9)
    with pytest.raises(measure.MeasureError, match="no whole number"):
        pulsepost.load(band_folder / "band_1.raw", tones, conversionpost.SIGNALS, window=1.5e-9)
    print("1.5 ns window on a 1 GHz grid fails")


# Figures of the synthetic waveforms

def test_figures_against_hand_calculation(band_folder):
    measured, missing = bandpost.figures(band_folder, BAND)
    values = measured.values
    print(f"gain {values['gain_46ghz_db']:.4f} dB at 46 GHz, {values['gain_65ghz_db']:.4f} dB at 65 GHz, "
          f"spread {values['spread_db']:.4f} dB")

    # 2 mV of IF against 20 mV of EMF: -13.979 dB, and 1.5 mV: -16.478 dB, so the spread is 2.499 dB
    assert not missing
    assert values["gain_46ghz_db"] == pytest.approx(hand_gain(2e-3), abs=0.01)
    assert values["gain_65ghz_db"] == pytest.approx(hand_gain(1.5e-3), abs=0.01)
    assert values["spread_db"] == pytest.approx(hand_gain(2e-3) - hand_gain(1.5e-3), abs=0.01)
    assert values["greatest_gain_db"] == values["gain_46ghz_db"]
    assert values["least_gain_db"] == values["gain_65ghz_db"]
    assert "greatest gain at 46ghz, least at 65ghz" in measured.notes

    # Trapezoids and 4.2 mA as set in the deck, at each point's LO
    for name in ("46ghz", "65ghz"):
        assert values[f"lop_duty_{name}"] == pytest.approx(0.2, abs=1e-6)
        assert values[f"current_{name}_ma"] == pytest.approx(4.2, abs=1e-6)
    assert all(result.ok for result in measured.judged.values())
    assert not measured.faults


def test_missing_point_voids_the_spread(tmp_path):
    synthesize(tmp_path, 1, BAND["band_rf_1"], IF_AMPLITUDES[1])
    measured, missing = bandpost.figures(tmp_path, BAND)
    print(f"points without a figure: {missing}")

    assert len(missing) == 1
    assert missing[0].startswith("65ghz:") and "band_2.raw" in missing[0]
    assert "spread_db" not in measured.values
    assert measured.values["gain_46ghz_db"] == pytest.approx(hand_gain(2e-3), abs=0.01)


def test_garbled_point_voids_the_spread(tmp_path, band_folder):
    for index in IF_AMPLITUDES:
        raw = (band_folder / f"band_{index}.raw").read_bytes()
        (tmp_path / f"band_{index}.raw").write_bytes(raw[:300] + b"\x00garbled" if index == 2 else raw)
    measured, missing = bandpost.figures(tmp_path, BAND)
    print(f"points without a figure: {missing}")
    assert len(missing) == 1 and missing[0].startswith("65ghz:")
    assert "spread_db" not in measured.values


# Post script

def test_post_script_fails_without_its_raw_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bandpost, "ROOT", synthetic_decks.rendered_root(tmp_path / "root"))
    monkeypatch.setenv("SIGNOFF_DIR", str(synthetic_decks.empty_run(tmp_path)))
    assert bandpost.main() == 1
    error = capsys.readouterr().err
    assert "band_1.raw" in error and "fails the band" in error
    print("post script fails without its raw files")
