"""Figures of the IF buffer bench"""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest
import synthetic_decks

from gismixsizer import ifbufferpost, measure, quadpost
from gismixsizer.design import ROOT

CASES = ROOT / "tests" / "cases"
PARAMETERS = {"f_if": 1e9}


def synthetic_run(folder, *edits, name="ifbuffer.raw"):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = (CASES / "ifbuffer_synthetic.cir").read_text()
    for old, new in edits:
        assert text.count(old) == 1
        text = text.replace(old, new)
    (folder / "run.cir").write_text(text.replace("write ifbuffer.raw", f"write {name}"))
    subprocess.run(["ngspice", "-b", "run.cir"], cwd=folder, check=True, capture_output=True,
                   env=dict(os.environ, OMP_NUM_THREADS="1"))
    print(f"synthetic IF buffer waveforms in {folder / name}")
    return folder / name


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    return synthetic_run(tmp_path_factory.mktemp("synthetic"))


def test_figures_against_hand_calculation(synthetic):
    values, judged = ifbufferpost.figures(synthetic, PARAMETERS)

    # Half the drive on the loads, and 100 fF with 20 kohm on each hold node
    assert values["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert values["input_cap_ff"] == pytest.approx(100.0, rel=0.01)
    assert values["leak_kohm"] == pytest.approx(20.0, rel=0.01)
    assert values["current_ma"] == pytest.approx(2.9, rel=1e-3)
    assert values["vcm_v"] == pytest.approx(0.2, abs=1e-6)
    assert values["hold_level_v"] == pytest.approx(0.2, abs=1e-6)

    # Unequal output levels, so that swapped outputs show
    assert values["outp_level_v"] == pytest.approx(0.55, abs=1e-6)
    assert values["outn_level_v"] == pytest.approx(0.56, abs=1e-6)
    assert all(result.ok for result in judged.values())


def test_settling_figure_of_a_current_that_steps_in_the_last_window(synthetic, monkeypatch):
    # The 1 ns windows end with the record at 4 ns. The supply current steps up by 0.1 % from 3 ns, so it
    # reads 2.9 mA in the first two windows and 2.9029 mA in the last, a change of 20 log10(1.001)
    # = 0.008682 dB. The output tone does not change, so the largest last change in dB is the current's.
    # No sample lies on 3 ns, so the windows' edges interpolate across the step, about 5e-6 dB of it.
    reader = measure.read_raw

    def stepped(path, names):
        waves = reader(path, names)
        last = waves["time"] >= waves["time"][-1] - 1e-9
        waves["i(vsup)"] = np.where(last, 1.001 * waves["i(vsup)"], waves["i(vsup)"])
        return waves

    monkeypatch.setattr(measure, "read_raw", stepped)
    values, judged = ifbufferpost.figures(synthetic, PARAMETERS)
    print(f"current {values['current_ma']:.5f} mA, settle {values['settle_db']:.6f} dB, "
          f"supply current last change {judged['supply current'].last_change:.6f} dB")

    assert values["current_ma"] == pytest.approx(2.9029, abs=1e-5)
    assert values["settle_db"] == pytest.approx(20 * math.log10(1.001), abs=2e-5)
    assert values["settle_db"] == pytest.approx(0.008682, abs=2e-5)
    assert judged["output tone"].last_change == pytest.approx(0.0, abs=1e-5)


def test_dead_buffer_prints_a_failing_gain(tmp_path):
    raw = synthetic_run(tmp_path, (".param half = 0.5", ".param half = 0"))
    values, judged = ifbufferpost.figures(raw, PARAMETERS)
    print(f"dead buffer: {values['gain_db']:.1f} dB")
    assert values["gain_db"] < -200
    assert judged["output tone"].ok


def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such raw file"):
        ifbufferpost.figures(tmp_path / "ifbuffer.raw", PARAMETERS)


def test_garbled_raw_fails(tmp_path, synthetic):
    garbled = tmp_path / "ifbuffer.raw"
    garbled.write_bytes(synthetic.read_bytes()[:300] + b"\x00garbled")
    with pytest.raises(measure.MeasureError):
        ifbufferpost.figures(garbled, PARAMETERS)


def test_raw_without_a_vector_fails(tmp_path):
    raw = synthetic_run(tmp_path, ("i(vinp) i(vinn)", "i(vinp)"))
    with pytest.raises(measure.MeasureError, match="i\\(vinn\\)"):
        ifbufferpost.figures(raw, PARAMETERS)


def test_short_record_fails(tmp_path):
    raw = synthetic_run(tmp_path, (".tran 2p 4n 0 2p", ".tran 2p 2.5n 0 2p"))
    with pytest.raises(measure.MeasureError, match="shorter than 3 windows"):
        ifbufferpost.figures(raw, PARAMETERS)


def test_missing_or_garbled_frequency_fails(synthetic):
    with pytest.raises(measure.MeasureError, match="f_if"):
        ifbufferpost.figures(synthetic, {})
    with pytest.raises(measure.MeasureError, match="f_if"):
        ifbufferpost.figures(synthetic, {"f_if": math.nan})


@pytest.mark.parametrize("f_if", [0.0, -1e9, math.inf], ids=["zero", "negative", "infinite"])
def test_frequency_outside_its_domain_fails_with_its_own_message(synthetic, f_if):
    # 1 / f_if would give no window, a negative one or one of 0 s, so each is refused before any division
    with pytest.raises(measure.MeasureError, match=f"f_if must be finite and positive, not {f_if}"):
        ifbufferpost.figures(synthetic, {"f_if": f_if})
    print(f"f_if = {f_if} refused")


def test_undriven_hold_nodes_fail(tmp_path):
    raw = synthetic_run(tmp_path, ("sin(0.2 5m 1g 0 0 0)", "sin(0.2 0 1g 0 0 0)"),
                        ("sin(0.2 5m 1g 0 0 180)", "sin(0.2 0 1g 0 0 180)"))
    with pytest.raises(measure.MeasureError, match="no drive"):
        ifbufferpost.figures(raw, PARAMETERS)


def test_post_script_fails_without_its_raw_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(quadpost, "ROOT", synthetic_decks.rendered_root(tmp_path / "root"))
    monkeypatch.setenv("SIGNOFF_DIR", str(synthetic_decks.empty_run(tmp_path)))
    assert ifbufferpost.main() == 1
    assert "no such raw file" in capsys.readouterr().err
