"""Figures of the feed-through bench"""

import cmath
import math

import pytest
import synthetic_decks

from gismixsizer import conversionpost, feedthroughpost, measure

PARAMETERS = {"f_rf": 58e9, "f_lo": 19e9, "f_if": 1e9, "e_rf": 0.02}
AVAILABLE_W = 1e-3


def synthesize(folder, changes=(), replace=()):
    """Run the synthetic deck with some .param values or lines changed; return its raw file."""
    return synthetic_decks.run_case("feedthrough_synthetic", folder, "feedthrough.raw", changes, replace)


def measure_raw(raw):
    return feedthroughpost.figures(feedthroughpost.load(raw, PARAMETERS))


def hand_dbc(power):
    return 10 * math.log10(power / AVAILABLE_W)


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    return synthesize(tmp_path_factory.mktemp("synthetic"))


@pytest.fixture(scope="module")
def measured(synthetic):
    return measure_raw(synthetic)


# Figures of the synthetic waveforms

def test_figures_against_hand_calculation(measured):
    values = measured.values
    print(f"lo {values['lo_dbc']:.4f} dBc, differential {values['differential_dbc']:.4f} dBc, "
          f"common {values['common_dbc']:.4f} dBc, available {values['available_dbm']:.4f} dBm")
    loadp, loadn = cmath.rect(3e-3, 0.0), cmath.rect(1e-3, math.radians(60))

    # Each EMF of 0.6325 V behind 50 ohm: 0.4 V^2 / 400 ohm = 1 mW, 0 dBm at one generator's input
    assert values["available_dbm"] == pytest.approx(0.0, abs=0.01)

    # (3 mV)^2 / 100 ohm = 90 nW, -40.458 dBc, and (1 mV)^2 / 100 ohm = 10 nW, -50.000 dBc
    assert values["loadp_dbc"] == pytest.approx(hand_dbc(abs(loadp) ** 2 / 100), abs=0.01)
    assert values["loadn_dbc"] == pytest.approx(hand_dbc(abs(loadn) ** 2 / 100), abs=0.01)
    assert values["loadp_dbc"] == pytest.approx(-40.458, abs=0.01)
    assert values["loadn_dbc"] == pytest.approx(-50.0, abs=0.01)

    # Both loads together: 100 nW, -40.000 dBc and -40.000 dBm
    assert values["lo_dbc"] == pytest.approx(hand_dbc((abs(loadp) ** 2 + abs(loadn) ** 2) / 100), abs=0.01)
    assert values["lo_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert values["leak_dbm"] == pytest.approx(-40.0, abs=0.01)

    # |3 - 1 at 60 deg|^2 = 9 + 1 - 3 = 7 mV^2 over 200 ohm = 35 nW, -44.559 dBc; LOADN with its
    # sign swapped would give 13 mV^2, -41.871 dBc
    assert values["differential_dbc"] == pytest.approx(hand_dbc(abs(loadp - loadn) ** 2 / 200), abs=0.01)
    assert values["differential_dbc"] == pytest.approx(-44.559, abs=0.01)

    # |(3 + 1 at 60 deg) / 2|^2 = 13 / 4 mV^2 over 50 ohm = 65 nW, -41.871 dBc
    assert values["common_dbc"] == pytest.approx(hand_dbc(abs((loadp + loadn) / 2) ** 2 / 50), abs=0.01)
    assert values["common_dbc"] == pytest.approx(-41.871, abs=0.01)

    # 35 nW + 65 nW = 100 nW
    parts = 10 ** (values["differential_dbc"] / 10) + 10 ** (values["common_dbc"] / 10)
    assert parts == pytest.approx(10 ** (values["lo_dbc"] / 10), rel=1e-9)

    # 0.5 mV of fLO on HOLDP: -66.021 dBV, and none on HOLDN
    assert values["holdp_lo_dbv"] == pytest.approx(20 * math.log10(0.5e-3), abs=0.01)
    assert values["holdn_lo_dbv"] == pytest.approx(-300.0)

    assert all(result.ok for result in measured.judged.values())
    assert not measured.faults


def test_sum_catches_in_phase_feedthrough(tmp_path):
    raw = synthesize(tmp_path, changes=[("loadp_amplitude", "2m"), ("loadn_amplitude", "2m"),
                                        ("loadn_phase", "0")])
    values = measure_raw(raw).values
    print(f"in phase: lo {values['lo_dbc']:.4f} dBc, differential {values['differential_dbc']:.4f} dBc")

    # Two loads of (2 mV)^2 / 100 ohm = 40 nW each: 80 nW, -40.969 dBc, all of it common
    assert values["differential_dbc"] == pytest.approx(-300.0)
    assert values["lo_dbc"] == pytest.approx(hand_dbc(2 * 2e-3 ** 2 / 100), abs=0.01)
    assert values["common_dbc"] == pytest.approx(values["lo_dbc"], abs=1e-9)


def test_balanced_case_still_prints(tmp_path, capsys):
    raw = synthesize(tmp_path, changes=[("loadp_amplitude", "0"), ("loadn_amplitude", "0")])
    measured = measure_raw(raw)
    status = conversionpost.print_figures("feedthrough", measured)
    output = capsys.readouterr().out
    print(f"balanced: lo {measured.values['lo_dbc']} dBc, status {status}")

    # No fLO on either load gives the floor of 1e-30, -300 dBc
    for name in ("lo_dbc", "differential_dbc", "common_dbc", "loadp_dbc", "loadn_dbc"):
        assert measured.values[name] == pytest.approx(-300.0), name
    assert "lo_dbc = -300" in output
    assert all(result.ok for result in measured.judged.values())
    assert status == 0


def test_figures_come_from_the_last_window(synthetic):
    # The 1 ns windows end with the record at 4 ns, so the last runs from 3 to 4 ns. LOADP's 3 mV grows
    # by 1 % there alone, to 3.03 mV: (3.03 mV)^2 / 100 ohm = 91.81 nW, -40.371 dBc against -40.458 dBc
    # in the earlier windows. Both loads give 91.81 + 10 nW, -39.922 dBc. |3.03 - 1 at 60 deg|^2
    # = 9.1809 + 1 - 3.03 = 7.1509 mV^2 over 200 ohm gives -44.467 dBc, and |(3.03 + 1 at 60 deg) / 2|^2
    # = 13.2109 / 4 mV^2 over 50 ohm gives -41.801 dBc.
    record = feedthroughpost.load(synthetic, PARAMETERS)
    assert record.tone_starts[-1] == pytest.approx(3e-9, rel=1e-9)
    values = feedthroughpost.figures(synthetic_decks.scaled_in_last_window(record, ["v(loadp)"], 1.01)).values
    print(f"LOADP 1 % up in the last window: loadp {values['loadp_dbc']:.4f} dBc, lo {values['lo_dbc']:.4f} dBc, "
          f"differential {values['differential_dbc']:.4f} dBc, common {values['common_dbc']:.4f} dBc")

    loadp_tone, loadn_tone = cmath.rect(3.03e-3, 0.0), cmath.rect(1e-3, math.radians(60))
    assert values["loadp_dbc"] == pytest.approx(hand_dbc(abs(loadp_tone) ** 2 / 100), abs=0.01)
    assert values["loadp_dbc"] == pytest.approx(-40.371, abs=0.01)
    assert values["loadn_dbc"] == pytest.approx(-50.0, abs=0.01)
    assert values["lo_dbc"] == pytest.approx(-39.922, abs=0.01)
    assert values["differential_dbc"] == pytest.approx(hand_dbc(abs(loadp_tone - loadn_tone) ** 2 / 200), abs=0.01)
    assert values["differential_dbc"] == pytest.approx(-44.467, abs=0.01)
    assert values["common_dbc"] == pytest.approx(-41.801, abs=0.01)
    assert values["available_dbm"] == pytest.approx(0.0, abs=0.01)


# Settling floor of the loads

@pytest.mark.parametrize("growth, settles", [("0.11m", False), ("0.09m", True)])
def test_settling_floor_of_a_load(tmp_path, growth, settles):
    # At 1 mW the floor is sqrt(2 * 50 ohm * 1 mW * 10^(-70 / 10)) = 1e-4 V. LOADP's 3 mV grows by the
    # growth each 1 ns window, 0.3 dB at 0.11 mV and 0.26 dB at 0.09 mV, both past the 0.1 dB tolerance,
    # so only the floor lets the smaller change pass.
    floor = math.sqrt(2 * 50 * AVAILABLE_W * 10 ** (feedthroughpost.SETTLING_FLOOR_DBC / 10))
    assert floor == pytest.approx(1e-4)
    raw = synthesize(tmp_path, changes=[("loadp_growth", growth)])
    judged = measure_raw(raw).judged
    print(f"LOADP growing {growth} V/ns: {judged['loadp fLO level'].reason}")

    assert judged["loadp fLO level"].ok is settles
    assert all(result.ok for name, result in judged.items() if name != "loadp fLO level")


# Faults of the circuit

def test_stuck_gate_still_prints(tmp_path, capsys):
    raw = synthesize(tmp_path, changes=[("lop_high", "-0.05")])
    measured = measure_raw(raw)
    conversionpost.print_figures("feedthrough", measured)
    output = capsys.readouterr()
    print(f"LOP stuck: faults {measured.faults}")

    assert measured.values["lop_duty"] == 0
    assert any(fault.startswith("LOP does not pulse") for fault in measured.faults)
    assert measured.values["lo_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert "lop_duty = 0\n" in output.out
    assert "lo_dbc = -40" in output.out
    assert "LOP does not pulse" in output.err


# Faults of the bench

def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such raw file"):
        feedthroughpost.load(tmp_path / "feedthrough.raw", PARAMETERS)
    print("missing raw fails")


def test_missing_vector_fails(tmp_path):
    raw = synthesize(tmp_path, replace=[(" v(slon)", "")])
    with pytest.raises(measure.MeasureError, match=r"no vector 'v\(slon\)'"):
        feedthroughpost.load(raw, PARAMETERS)
    print("missing vector fails")


def test_garbled_raw_fails(tmp_path, synthetic):
    garbled = tmp_path / "feedthrough.raw"
    garbled.write_bytes(synthetic.read_bytes()[:300] + b"\x00garbled")
    with pytest.raises(measure.MeasureError):
        feedthroughpost.load(garbled, PARAMETERS)
    print("garbled raw fails")


def test_silent_lo_fails(tmp_path):
    raw = synthesize(tmp_path, changes=[("e_lo", "0")])
    with pytest.raises(measure.MeasureError, match="no power"):
        measure_raw(raw)
    print("silent LO fails")


def test_short_record_fails(tmp_path):
    # 3.02 ns holds three 1 ns windows but not the LO period of 52.6 ps before them
    raw = synthesize(tmp_path, replace=[(".tran 0.2p 4n 0 0.2p", ".tran 0.2p 3.02n 0 0.2p")])
    with pytest.raises(measure.MeasureError, match="shorter than 3 windows and one LO period"):
        feedthroughpost.load(raw, PARAMETERS)
    print("short record fails")


# Post script

def test_post_script_fails_without_its_raw_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(feedthroughpost, "ROOT", synthetic_decks.rendered_root(tmp_path / "root"))
    monkeypatch.setenv("SIGNOFF_DIR", str(synthetic_decks.empty_run(tmp_path)))
    assert feedthroughpost.main() == 1
    error = capsys.readouterr().err
    assert "feedthrough.raw" in error and "no such raw file" in error
    print("post script fails without its raw file")


def test_post_script_prints_figures(synthetic, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(feedthroughpost, "ROOT", synthetic_decks.rendered_root(tmp_path / "root"))
    monkeypatch.setenv("SIGNOFF_DIR", str(synthetic.parent))
    assert feedthroughpost.main() == 0
    output = capsys.readouterr().out
    assert "lo_dbc = -40" in output
    print("post script prints its figures")
