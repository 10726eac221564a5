"""Figures of the conversion bench"""

import math

import numpy as np
import pytest
import synthetic_decks

from gismixsizer import conversionpost, measure

PARAMETERS = {"f_rf": 58e9, "f_lo": 19e9, "f_if": 1e9, "e_rf": 0.02}
SOURCE_OHM = 100.0
F_LO = 19e9


def synthesize(folder, changes=(), replace=()):
    """Run the synthetic deck with some .param values or lines changed; return its raw file."""
    return synthetic_decks.run_case("conversion_synthetic", folder, "conversion.raw", changes, replace)


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    return synthesize(tmp_path_factory.mktemp("synthetic"))


@pytest.fixture(scope="module")
def measured(synthetic):
    return conversionpost.figures(conversionpost.load(synthetic, PARAMETERS), SOURCE_OHM)


# Figures of the synthetic waveforms

def test_figures_against_hand_calculation(measured):
    values = measured.values
    print(f"gain {values['gain_db']:.4f} dB, total gain {values['total_gain_db']:.4f} dB, "
          f"LOP duty {values['lop_duty']:.4f}, LON duty {values['lon_duty']:.4f}")

    # Trapezoids, levels and 4.2 mA as set in the deck
    expected = {
        "lop_duty": 0.2, "lop_rise_ps": 8.0, "lop_fall_ps": 8.0, "lop_high_v": 1.25, "lop_low_v": -0.05,
        "lon_duty": 0.16, "lon_rise_ps": 6.0, "lon_fall_ps": 6.0, "lon_high_v": 1.2, "lon_low_v": 0.02,
        "current_ma": 4.2, "vcm_level_v": 0.22,
    }
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-6), name

    # Hold nodes at 0.2 and 0.21 V, RF nodes at 0.3 and 0.31 V, each pair averaged
    assert values["hold_level_v"] == pytest.approx(0.205, abs=1e-6)
    assert values["rf_level_v"] == pytest.approx(0.305, abs=1e-6)

    # 2 mV of differential IF against 20 mV of EMF: 20 log10(0.2) = -13.98 dB
    assert values["gain_db"] == pytest.approx(20 * math.log10(2 * 2e-3 / 20e-3), abs=0.01)

    # 2 mV of IF against 8 mV of differential RF: -12.04 dB, and 8 mV against half the EMF: -1.94 dB
    assert values["ratio_db"] == pytest.approx(20 * math.log10(2e-3 / 8e-3), abs=0.01)
    assert values["loading_db"] == pytest.approx(20 * math.log10(2 * 8e-3 / 20e-3), abs=0.01)

    # 4 mV differential on the loads against 2 mV on the hold nodes: 6.02 dB
    assert values["buffer_gain_db"] == pytest.approx(20 * math.log10(4e-3 / 2e-3), abs=0.01)

    # Loads take (3 mV)^2 / 100 ohm + (1 mV)^2 / 100 ohm = 0.1 uW, the source offers
    # (20 mV)^2 / 800 ohm = 0.5 uW, so the total gain is 10 log10(0.2) = -6.99 dB
    load_power = (3e-3 ** 2 + 1e-3 ** 2) / (2 * 50)
    available = 0.02 ** 2 / (8 * 100)
    assert values["total_gain_db"] == pytest.approx(10 * math.log10(load_power / available), abs=0.01)

    assert all(result.ok for result in measured.judged.values())
    assert not measured.faults


def test_conduction_against_hand_calculation(synthetic):
    # The switch conducts linearly above 0.6 V, so its conductance peaks at 0.05 (high - 0.6) S and
    # reaches half of that at (high + 0.6) / 2. LOP's half height is 0.6 V itself, so its conductance
    # pulse is narrower by a quarter ramp at each edge, d = 0.2 - 0.5 * 8 ps * 19 GHz = 0.124, and
    # its edges span the upper half of the ramp, 4 ps. LON's half height is 0.61 V and its conductance
    # reaches half at 0.9 V, 0.29 / 1.18 of a ramp later, so d = 0.16 - 2 * 0.29 / 1.18 * 6 ps * 19 GHz
    # = 0.1040, and its edges span 0.6 / 1.18 of its 6 ps ramp, 3.051 ps.
    gate_volts = np.round(np.arange(-30, 181) * 0.01, 6)
    conductance = 0.05 * np.clip(gate_volts - 0.6, 0.0, None)
    record = conversionpost.load(synthetic, PARAMETERS)
    measured = conversionpost.figures(record, SOURCE_OHM, (gate_volts, conductance))
    values = measured.values
    print(f"conduction duty LOP {values['lop_conduction_duty']:.5f}, LON {values['lon_conduction_duty']:.5f}")

    assert values["lop_conduction_duty"] == pytest.approx(0.2 - 0.5 * 8e-12 * F_LO, abs=1e-4)
    assert values["lop_conduction_rise_ps"] == pytest.approx(4.0, rel=1e-3)
    assert values["lon_conduction_duty"] == pytest.approx(0.16 - 2 * 0.29 / 1.18 * 6e-12 * F_LO, abs=1e-4)
    assert values["lon_conduction_rise_ps"] == pytest.approx(0.6 / 1.18 * 6.0, rel=1e-3)
    assert not measured.faults


def test_figures_come_from_the_last_window(synthetic):
    # The 1 ns windows end with the record at 4 ns, so the last runs from 3 to 4 ns, and each pair of
    # nodes grows by 1 % there alone
    record = conversionpost.load(synthetic, PARAMETERS)
    assert record.tone_starts[-1] == pytest.approx(3e-9, rel=1e-9)
    hold = conversionpost.figures(synthetic_decks.scaled_in_last_window(record, conversionpost.HOLD, 1.01),
                                  SOURCE_OHM).values
    rf = conversionpost.figures(synthetic_decks.scaled_in_last_window(record, ["v(rfp)", "v(rfn)"], 1.01),
                                SOURCE_OHM).values
    print(f"hold nodes 1 % up: level {hold['hold_level_v']:.6f} V, gain {hold['gain_db']:.4f} dB, "
          f"ratio {hold['ratio_db']:.4f} dB, buffer {hold['buffer_gain_db']:.4f} dB")
    print(f"RF nodes 1 % up: level {rf['rf_level_v']:.6f} V, loading {rf['loading_db']:.4f} dB, "
          f"ratio {rf['ratio_db']:.4f} dB")

    # Hold nodes at 1.01 x 0.205 = 0.20705 V, with 2.02 mV of differential IF: 20 log10(2 x 2.02 / 20) = -13.893 dB,
    # 20 log10(2.02 / 8) = -11.955 dB against the RF and 20 log10(4 / 2.02) = 5.934 dB of buffer gain
    assert hold["hold_level_v"] == pytest.approx(0.20705, abs=1e-5)
    assert hold["gain_db"] == pytest.approx(20 * math.log10(2 * 2.02e-3 / 20e-3), abs=0.01)
    assert hold["gain_db"] == pytest.approx(-13.893, abs=0.01)
    assert hold["ratio_db"] == pytest.approx(-11.955, abs=0.01)
    assert hold["buffer_gain_db"] == pytest.approx(5.934, abs=0.01)
    assert hold["rf_level_v"] == pytest.approx(0.305, abs=1e-5)

    # RF nodes at 1.01 x 0.305 = 0.30805 V, with 8.08 mV of differential RF: 20 log10(2 x 8.08 / 20) = -1.852 dB
    # against half the EMF and 20 log10(2 / 8.08) = -12.128 dB of IF against RF
    assert rf["rf_level_v"] == pytest.approx(0.30805, abs=1e-5)
    assert rf["loading_db"] == pytest.approx(20 * math.log10(2 * 8.08e-3 / 20e-3), abs=0.01)
    assert rf["loading_db"] == pytest.approx(-1.852, abs=0.01)
    assert rf["ratio_db"] == pytest.approx(-12.128, abs=0.01)
    assert rf["gain_db"] == pytest.approx(-13.979, abs=0.01)


# Faults of the circuit

def test_stuck_gate_prints_failing_gain(tmp_path):
    raw = synthesize(tmp_path, changes=[("lop_high", "-0.05")])
    gate_volts = np.round(np.arange(-30, 181) * 0.01, 6)
    conductance = 0.05 * np.clip(gate_volts - 0.6, 0.0, None)
    measured = conversionpost.figures(conversionpost.load(raw, PARAMETERS), SOURCE_OHM,
                                      (gate_volts, conductance))
    values = measured.values
    print(f"LOP stuck: duty {values['lop_duty']}, faults {measured.faults}")

    assert values["lop_duty"] == 0
    assert values["lop_high_v"] == values["lop_low_v"] == pytest.approx(-0.05)
    assert "lop_rise_ps" not in values
    assert values["lop_conduction_duty"] == 0
    assert any("LOP does not pulse" in fault for fault in measured.faults)
    assert not any(fault.startswith("LON") for fault in measured.faults)

    # LON and the hold nodes still give their figures
    assert values["lon_duty"] == pytest.approx(0.16, abs=1e-6)
    assert values["gain_db"] == pytest.approx(20 * math.log10(2 * 2e-3 / 20e-3), abs=0.01)


def test_unsettled_current_names_it(tmp_path):
    raw = synthesize(tmp_path, changes=[("current_slope", "0.05")])
    judged = conversionpost.figures(conversionpost.load(raw, PARAMETERS), SOURCE_OHM).judged
    print(f"drifting supply: {judged['supply current'].reason}")
    assert not judged["supply current"].ok
    assert all(result.ok for name, result in judged.items() if name != "supply current")


# Faults of the bench

def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such raw file"):
        conversionpost.load(tmp_path / "conversion.raw", PARAMETERS)
    print("missing raw fails")


def test_missing_vector_fails(tmp_path):
    raw = synthesize(tmp_path, replace=[(" v(xdut.xgn.base)\n", "\n")])
    with pytest.raises(measure.MeasureError, match=r"no vector 'v\(xdut.xgn.base\)'"):
        conversionpost.load(raw, PARAMETERS)
    print("missing vector fails")


def test_garbled_raw_fails(tmp_path, synthetic):
    garbled = tmp_path / "conversion.raw"
    garbled.write_bytes(synthetic.read_bytes()[:300] + b"\x00garbled")
    with pytest.raises(measure.MeasureError):
        conversionpost.load(garbled, PARAMETERS)
    print("garbled raw fails")


@pytest.mark.parametrize("missing", sorted(PARAMETERS))
def test_missing_parameter_fails(synthetic, missing):
    parameters = {name: value for name, value in PARAMETERS.items() if name != missing}
    with pytest.raises(measure.MeasureError, match=missing):
        conversionpost.load(synthetic, parameters)
    print(f"missing {missing} fails")


def test_short_record_fails(tmp_path):
    # 3.02 ns holds three 1 ns windows but not the LO period of 52.6 ps before them
    raw = synthesize(tmp_path, replace=[(".tran 0.2p 4n 0 0.2p", ".tran 0.2p 3.02n 0 0.2p")])
    with pytest.raises(measure.MeasureError, match="shorter than 3 windows and one LO period"):
        conversionpost.load(raw, PARAMETERS)
    print("short record fails")


# Post script

def test_missing_corner_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(synthetic_decks.empty_run(tmp_path)))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert conversionpost.main() == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err
    print("missing corner fails")


def test_post_script_fails_without_its_raw_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(conversionpost, "ROOT", synthetic_decks.rendered_root(tmp_path / "root"))
    monkeypatch.setenv("SIGNOFF_DIR", str(synthetic_decks.empty_run(tmp_path)))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert conversionpost.main() == 1
    assert "no such raw file" in capsys.readouterr().err
    print("post script fails without its raw file")
