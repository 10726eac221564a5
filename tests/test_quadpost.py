"""Figures of the quad bench"""

import math
import os
import shutil
import subprocess

import pytest

from gismixsizer import measure, quad, quadpost
from gismixsizer.design import ROOT, Design

CASES = ROOT / "tests" / "cases"
PARAMETERS = {"f_rf": 58e9, "f_lo": 19e9, "f_if": 1e9, "e_rf": 0.02}


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("synthetic")
    shutil.copy(CASES / "quad_synthetic.cir", folder)
    subprocess.run(["ngspice", "-b", "quad_synthetic.cir"], cwd=folder, check=True,
                   capture_output=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    print(f"synthetic quad waveforms in {folder}")
    return folder / "quad.raw"


def test_figures_against_hand_calculation(synthetic):
    values, judged = quadpost.figures(synthetic, PARAMETERS)

    # 2 mV of differential IF against 8 mV of differential RF and 20 mV of EMF
    assert values["ratio_db"] == pytest.approx(20 * math.log10(2e-3 / 8e-3), abs=0.01)
    assert values["gain_db"] == pytest.approx(20 * math.log10(2 * 2e-3 / 20e-3), abs=0.01)
    assert values["loading_db"] == pytest.approx(20 * math.log10(2 * 8e-3 / 20e-3), abs=0.01)
    assert values["lo_ifp_dbv"] == pytest.approx(20 * math.log10(0.5e-3), abs=0.05)
    assert values["if_level_v"] == pytest.approx(0.2, abs=1e-6)
    assert all(result.ok for result in judged.values())


def test_balanced_residue_still_prints(synthetic):
    values, _ = quadpost.figures(synthetic, PARAMETERS)
    assert math.isfinite(values["lo_diff_dbv"])
    assert values["lo_diff_dbv"] < -150


def test_missing_parameter_fails(synthetic):
    with pytest.raises(measure.MeasureError, match="e_rf"):
        quadpost.figures(synthetic, {"f_rf": 58e9, "f_lo": 19e9, "f_if": 1e9})


def test_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        quadpost.figures(tmp_path / "quad.raw", PARAMETERS)


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.spice"
    path.write_text(".param f_rf = 58e9\n.param f_lo = nineteen\n")
    with pytest.raises(measure.MeasureError, match="unreadable value"):
        quadpost.read_parameters(path)
    path.write_text(".param f_rf = 58e9\nf_lo 19e9\n")
    with pytest.raises(measure.MeasureError, match="unparsed line"):
        quadpost.read_parameters(path)


def test_post_exits_nonzero_without_raw(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert quadpost.main() == 1


def test_stuck_gate_prints_failing_gain(tmp_path):
    design = quad.variant(Design(ROOT / "sizing" / "vband.toml"), gate_high=0.0)
    values, judged = quad.run(design, "tt", tmp_path)
    print(f"stuck gate: gain {values['gain_db']:.1f} dB")
    assert values["gain_db"] < -60
    assert judged["IF tone"].ok


def test_exported_parameter_needs_its_own_param(tmp_path):
    path = tmp_path / "params.spice"
    path.write_text("* parameters\n.param x = 1\n.csparam x = {x}\n")
    assert quadpost.read_parameters(path) == {"x": 1.0}
    print(".csparam x with its .param reads")

    path.write_text(".param x = 1\n.csparam y = {y}\n")
    with pytest.raises(measure.MeasureError, match=r"\.csparam y has no \.param"):
        quadpost.read_parameters(path)
    print(".csparam y without a .param fails")

    path.write_text(".param x = 1\n.param z = 2\n.csparam x = {z}\n")
    with pytest.raises(measure.MeasureError, match=r"unparsed line '\.csparam x = \{z\}'"):
        quadpost.read_parameters(path)
    print(".csparam x of z fails")
