"""Figures of the IF buffer bench"""

import math
import os
import shutil
import subprocess

import pytest

from gismixsizer import ifbufferpost, measure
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


def test_undriven_hold_nodes_fail(tmp_path):
    raw = synthetic_run(tmp_path, ("sin(0.2 5m 1g 0 0 0)", "sin(0.2 0 1g 0 0 0)"),
                        ("sin(0.2 5m 1g 0 0 180)", "sin(0.2 0 1g 0 0 180)"))
    with pytest.raises(measure.MeasureError, match="no drive"):
        ifbufferpost.figures(raw, PARAMETERS)


def test_post_script_fails_without_its_raw_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ifbufferpost.main() == 1
    assert "no such raw file" in capsys.readouterr().err
