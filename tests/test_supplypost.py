"""Figures of the supply bench"""

import re
import shutil

import numpy as np
import pytest
import synthetic_decks

from gismixsizer import measure, quadpost, supplypost

PARAMETERS = {"f_rf": 58e9, "f_lo": 19e9, "f_if": 1e9, "e_rf": 0.02}


def synthesize(folder, changes=(), replace=()):
    """Run the synthetic deck with some .param values or lines changed; return its raw file."""
    return synthetic_decks.run_case("supply_synthetic", folder, "supply.raw", changes, replace)


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    return synthesize(tmp_path_factory.mktemp("synthetic"))


# Figures of the synthetic waveforms

def test_figures_against_hand_calculation(synthetic):
    values, judged = supplypost.figures(synthetic, PARAMETERS)
    print(f"block {values['current_ma']:.4f} mA, parts {values['parts_ma']:.4f} mA")

    # Loads of 4.6, 1.1, 1.3 and 2.0 mA, supplied by the sources and so positive
    assert values["current_ma"] == pytest.approx(4.6, abs=1e-6)
    assert values["generator_p_ma"] == pytest.approx(1.1, abs=1e-6)
    assert values["generator_n_ma"] == pytest.approx(1.3, abs=1e-6)
    assert values["buffer_ma"] == pytest.approx(2.0, abs=1e-6)

    # Parts 1.1 + 1.3 + 2.0 = 4.4 mA, 0.2 mA below the block
    assert values["parts_ma"] == pytest.approx(4.4, abs=1e-6)
    assert values["parts_difference_ma"] == pytest.approx(0.2, abs=1e-6)

    # VCTRL loads of 0.31, 0.14 and 0.16 mA, supplied by the sources and so positive; the generators'
    # 0.14 + 0.16 = 0.30 mA fall 0.01 mA short of the block's
    assert values["vctrl_ma"] == pytest.approx(0.31, abs=1e-7)
    assert values["vctrl_p_ma"] == pytest.approx(0.14, abs=1e-7)
    assert values["vctrl_n_ma"] == pytest.approx(0.16, abs=1e-7)
    assert values["vctrl_parts_ma"] == pytest.approx(0.30, abs=1e-7)
    assert values["vctrl_difference_ma"] == pytest.approx(0.01, abs=1e-7)

    # GATEP from -0.05 to 1.25 V, GATEN from 0.02 to 1.2 V
    assert values["lop_swing_v"] == pytest.approx(1.3, abs=1e-6)
    assert values["lon_swing_v"] == pytest.approx(1.18, abs=1e-6)

    assert len(judged) == 7
    assert all(result.ok for result in judged.values())


@pytest.mark.parametrize("offset, swing", [(0, 1.4), (-1, 1.3)], ids=["on_the_start", "before_the_start"])
def test_swing_counts_a_sample_on_the_last_window_start(synthetic, monkeypatch, offset, swing):
    # The 1 ns windows end with the record, so the last one starts 1 ns before its end, near 3 ns. The
    # record's first sample after that start is moved onto it, and a sample dips GATEP to -0.15 V, 0.1 V
    # below its low level: on the start it counts, 1.25 + 0.15 = 1.4 V, and one sample before it does not,
    # 1.25 + 0.05 = 1.3 V.
    reader = measure.read_raw

    def glitched(path, names):
        waves = reader(path, names)
        time = waves["time"]
        start = time[-1] - 1e-9
        index = int(np.searchsorted(time, start))
        assert time[index - 1] < start <= time[index] < start + 1e-12
        time[index] = start
        waves["v(xdut.gatep)"][index + offset] = -0.15
        return waves

    monkeypatch.setattr(measure, "read_raw", glitched)
    values, _ = supplypost.figures(synthetic, PARAMETERS)
    print(f"GATEP dip {'on' if offset == 0 else 'before'} the last window's start: swing {values['lop_swing_v']:.4f} V")
    assert values["lop_swing_v"] == pytest.approx(swing, abs=1e-6)
    assert values["lon_swing_v"] == pytest.approx(1.18, abs=1e-6)


def test_drifting_current_is_unsettled(tmp_path):
    # The block's current grows 5 % a nanosecond, about 0.4 dB a window
    raw = synthesize(tmp_path, changes=[("current_slope", "0.05")])
    values, judged = supplypost.figures(raw, PARAMETERS)
    print("; ".join(f"{name}: {result.reason}" for name, result in judged.items()))

    # Judgements follow the block, generator p, generator n and buffer, then the three VCTRL sources
    assert [result.ok for result in judged.values()] == [False, True, True, True, True, True, True]
    assert values["generator_p_ma"] == pytest.approx(1.1, abs=1e-6)


def test_drifting_vctrl_current_is_unsettled(tmp_path):
    # The block's VCTRL current grows 5 % a nanosecond, about 0.4 dB a window
    raw = synthesize(tmp_path, changes=[("vctrl_slope", "0.05")])
    values, judged = supplypost.figures(raw, PARAMETERS)
    print("; ".join(f"{name}: {result.reason}" for name, result in judged.items()))
    assert not judged["block VCTRL current"].ok
    assert [name for name, result in judged.items() if not result.ok] == ["block VCTRL current"]
    assert values["vctrl_p_ma"] == pytest.approx(0.14, abs=1e-7)


def test_judged_names_do_not_repeat_a_word(synthetic):
    _, judged = supplypost.figures(synthetic, PARAMETERS)
    print(f"judged: {', '.join(judged)}")
    for name in judged:
        words = name.split()
        assert len(set(words)) == len(words), name


# Faults of the bench

def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such raw file"):
        supplypost.figures(tmp_path / "supply.raw", PARAMETERS)
    print("missing raw fails")


@pytest.mark.parametrize("written, missing", [("i(vsupn) i(vsupb)", "i(vsupb)"), ("i(vctrl) i(vctrlp)", "i(vctrlp)")])
def test_missing_vector_fails(tmp_path, written, missing):
    raw = synthesize(tmp_path, replace=[(written, written.split()[0])])
    with pytest.raises(measure.MeasureError, match=f"no vector '{re.escape(missing)}'"):
        supplypost.figures(raw, PARAMETERS)
    print(f"missing {missing} fails")


def test_garbled_raw_fails(tmp_path, synthetic):
    garbled = tmp_path / "supply.raw"
    garbled.write_bytes(synthetic.read_bytes()[:300] + b"\x00garbled")
    with pytest.raises(measure.MeasureError):
        supplypost.figures(garbled, PARAMETERS)
    print("garbled raw fails")


@pytest.mark.parametrize("missing", sorted(PARAMETERS))
def test_missing_parameter_fails(synthetic, missing):
    parameters = {name: value for name, value in PARAMETERS.items() if name != missing}
    with pytest.raises(measure.MeasureError, match=missing):
        supplypost.figures(synthetic, parameters)
    print(f"missing {missing} fails")


def test_short_record_fails(tmp_path):
    raw = synthesize(tmp_path, replace=[(".tran 0.2p 4n 0 0.2p", ".tran 0.2p 2.9n 0 0.2p")])
    with pytest.raises(measure.MeasureError, match="shorter than 3 windows"):
        supplypost.figures(raw, PARAMETERS)
    print("short record fails")


# Post script

def test_post_script_fails_without_its_raw_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(quadpost, "ROOT", synthetic_decks.rendered_root(tmp_path / "root"))
    monkeypatch.setenv("SIGNOFF_DIR", str(synthetic_decks.empty_run(tmp_path)))
    assert supplypost.main() == 1
    assert "no such raw file" in capsys.readouterr().err
    print("post script fails without its raw file")


def test_post_script_prints_the_figures(tmp_path, monkeypatch, capsys, synthetic):
    # The bench parameters come from the parameter file that make netlists writes, rendered here
    monkeypatch.setattr(quadpost, "ROOT", synthetic_decks.rendered_root(tmp_path / "root"))
    shutil.copy(synthetic, tmp_path / "supply.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(synthetic_decks.empty_run(tmp_path)))
    status = supplypost.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    print(f"post script returned {status} with {len(printed)} figures")
    assert status == 0
    assert float(printed["current_ma"]) == pytest.approx(4.6, abs=1e-5)
    assert float(printed["parts_difference_ma"]) == pytest.approx(0.2, abs=1e-5)
    assert float(printed["vctrl_ma"]) == pytest.approx(0.31, abs=1e-5)
