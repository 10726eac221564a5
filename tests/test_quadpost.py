"""Figures of the quad bench"""

import math
import os
import shutil
import subprocess

import pytest
import synthetic_decks

from gismixsizer import measure, quad, quadpost
from gismixsizer.design import ROOT, Design

CASES = ROOT / "tests" / "cases"
PARAMETERS = {"f_rf": 58e9, "f_lo": 19e9, "f_if": 1e9, "e_rf": 0.02}


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("synthetic")
    shutil.copy(CASES / "quad_synthetic.cir", folder)
    shutil.copy(CASES / "quad_synthetic.cir", folder / "run.sp")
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


def test_post_exits_nonzero_without_raw(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(quadpost, "ROOT", synthetic_decks.rendered_root(tmp_path / "root"))
    monkeypatch.setenv("SIGNOFF_DIR", str(synthetic_decks.empty_run(tmp_path)))
    assert quadpost.main() == 1
    error = capsys.readouterr().err
    assert "quad.raw" in error and "no such raw file" in error
    print("post script fails without its raw file")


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


# Figures of the last window

def growing(folder, percent_per_ns):
    """Run the synthetic deck with its IF amplitude growing by a percentage each ns; return its raw file."""
    theta = -math.log(1 + percent_per_ns / 100) / 1e-9
    replace = [(f"sin(0 1m 1g 0 0 {phase})", f"sin(0 1m 1g 0 {theta:.9g} {phase})") for phase in (0, 180)]
    return synthetic_decks.run_case("quad_synthetic", folder, "quad.raw", replace=replace)


@pytest.fixture(scope="module")
def slow_growth(tmp_path_factory):
    return growing(tmp_path_factory.mktemp("slow_growth"), 0.5)


@pytest.fixture(scope="module")
def fast_growth(tmp_path_factory):
    return growing(tmp_path_factory.mktemp("fast_growth"), 5.0)


@pytest.fixture(scope="module")
def drifting(tmp_path_factory):
    replace = [("v = v(ifb) + v(lo) + v(kick)", "v = v(ifb) + v(lo) + v(kick) + 2e5 * time")]
    return synthetic_decks.run_case("quad_synthetic", tmp_path_factory.mktemp("drifting"), "quad.raw", replace=replace)


def test_gain_comes_from_the_last_window(slow_growth):
    values, _ = quadpost.figures(slow_growth, PARAMETERS)

    # The windows are 1 to 2, 2 to 3 and 3 to 4 ns. The envelope 1.005^(t/ns) averages
    # 1.005³ × 0.005 / ln(1.005) = 1.01761 over the last, so 20 log10(2 × 2 mV × 1.01761 / 20 mV) = −13.828 dB
    last = 20 * math.log10(2 * 2e-3 * 1.005 ** 3 * 0.005 / math.log(1.005) / 20e-3)
    middle = 20 * math.log10(2 * 2e-3 * 1.005 ** 2 * 0.005 / math.log(1.005) / 20e-3)
    print(f"growing IF: gain {values['gain_db']:.4f} dB, last window {last:.4f} dB, middle {middle:.4f} dB")
    assert last == pytest.approx(-13.828, abs=1e-3)
    assert values["gain_db"] == pytest.approx(last, abs=0.005)
    assert values["gain_db"] != pytest.approx(middle, abs=0.005)


def test_if_level_comes_from_the_last_window(drifting):
    values, _ = quadpost.figures(drifting, PARAMETERS)

    # IFN rises 0.2 mV a ns from 0.2 V, so it averages 0.2007 V over 3 to 4 ns, and with IFP at 0.2 V
    # the level is (0.2 + 0.2007) / 2 = 0.20035 V, against 0.20025 V over 2 to 3 ns
    print(f"drifting IFN: IF level {values['if_level_v']:.6f} V")
    assert values["if_level_v"] == pytest.approx(0.20035, abs=1e-6)


def test_if_level_takes_the_last_window_of_ifp_too(tmp_path):
    replace = [("v = v(ifa) + v(lo) + v(kick)", "v = v(ifa) + v(lo) + v(kick) + 2e5 * time")]
    values, _ = quadpost.figures(synthetic_decks.run_case("quad_synthetic", tmp_path, "quad.raw", replace=replace),
                                 PARAMETERS)

    # As with IFN: 0.2007 V on IFP over 3 to 4 ns and 0.2 V on IFN give 0.20035 V
    print(f"drifting IFP: IF level {values['if_level_v']:.6f} V")
    assert values["if_level_v"] == pytest.approx(0.20035, abs=1e-6)


def test_settling_figure_is_the_largest_change(slow_growth):
    values, judged = quadpost.figures(slow_growth, PARAMETERS)

    # The IF tone grows 20 log10(1.005) = 0.0433 dB a window and 2fLO not at all, so the figure is 0.0433 dB
    print(f"growing IF: settling {values['settle_db']:.4f} dB, 2fLO change {judged['2fLO at IFP'].last_change:.2g} dB")
    assert judged["2fLO at IFP"].last_change < 1e-3
    assert values["settle_db"] == pytest.approx(20 * math.log10(1.005), abs=1e-3)


# Post script

def test_post_prints_the_figures_of_a_settled_raw(synthetic, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(quadpost, "ROOT", synthetic_decks.rendered_root(tmp_path / "root"))
    monkeypatch.setenv("SIGNOFF_DIR", str(synthetic.parent))

    code = quadpost.main()
    printed = capsys.readouterr()
    figures = dict(line.split(" = ") for line in printed.out.splitlines() if " = " in line)
    print(printed.out)

    # The sizing's tones are the deck's and its EMF is 20 mV, so 20 log10(2 × 2 mV / 20 mV) = −13.98 dB
    assert code == 0, printed.err
    assert set(figures) == {"ratio_db", "gain_db", "loading_db", "lo_ifp_dbv", "lo_ifn_dbv", "lo_diff_dbv",
                            "if_level_v", "settle_db"}
    assert float(figures["gain_db"]) == pytest.approx(20 * math.log10(0.2), abs=0.01)


def test_post_names_what_did_not_settle(fast_growth, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(quadpost, "ROOT", synthetic_decks.rendered_root(tmp_path / "root"))
    monkeypatch.setenv("SIGNOFF_DIR", str(fast_growth.parent))

    code = quadpost.main()
    printed = capsys.readouterr()
    print(printed.out + printed.err)

    # The IF tone grows 20 log10(1.05) = 0.42 dB a window, past the 0.1 dB tolerance
    assert code != 0
    assert "gain_db = " in printed.out and "settle_db = 0.42" in printed.out
    assert "not settled" in printed.err and "IF tone" in printed.err
    assert "2fLO" not in printed.err and "Traceback" not in printed.err
