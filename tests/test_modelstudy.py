"""Tests of the model study"""

import math

import numpy as np
import pytest

from gismixsizer import model, modelstudy, netlist, quad, spice
from gismixsizer.design import ROOT, Design, DesignError
from gismixsizer.modelstudy import HoldNode, Point, StudyError

SIZING = ROOT / "sizing" / "vband.toml"


@pytest.fixture(scope="module")
def design():
    return Design(SIZING)


@pytest.fixture(scope="module")
def cells(design):
    return netlist.render("vband_switch_quad.spice.j2", netlist.quad_context(design))


@pytest.fixture(scope="module")
def typical_node(design, cells, tmp_path_factory):
    return modelstudy.hold_node(design, "tt", tmp_path_factory.mktemp("hold") / "hold", cells)


# Conductance table

def table_lines():
    volts = np.arange(121) * 0.01
    conductance = 2.11783846e-10 + 1.65464093e-02 * np.clip((volts - 0.3) / 0.9, 0.0, 1.0) ** 2
    return [f" {volt:.8e}  {value:.8e} " for volt, value in zip(volts, conductance)]


def write_table(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_conductance_takes_a_wrdata_table(tmp_path):
    path = write_table(tmp_path / "conductance.txt", table_lines())

    volts, conductance = modelstudy.read_conductance(path, 0.0, 1.2, 121)
    assert len(volts) == len(conductance) == 121
    assert (volts[0], volts[-1]) == (0.0, 1.2)
    assert conductance[0] == 2.11783846e-10
    assert conductance[-1] == pytest.approx(1.65464093e-02 + 2.11783846e-10, rel=1e-8)


@pytest.mark.parametrize("row, line, message", [
    (5, "gate conductance", "unparsed"),
    (5, " 5.00000000e-02  2.11783846e-10  1.0e-03", "unparsed"),
    (60, None, "120 rows"),
    (0, " 5.00000000e-03  2.11783846e-10", "do not rise"),
    (120, " 1.19500000e+00  1.65464093e-02", "do not rise"),
    (61, " 6.00000000e-01  5.0e-03", "do not rise"),
    (30, " 3.00000000e-01  0.00000000e+00", "zero or negative"),
    (30, " 3.00000000e-01  -1.00000000e-03", "zero or negative"),
    (30, " 3.00000000e-01  nan", "non-finite"),
    (30, " 3.00000000e-01  inf", "non-finite"),
], ids=["text", "three_columns", "row_too_few", "late_start", "early_stop", "not_rising", "zero", "negative",
        "nan", "inf"])
def test_read_conductance_refuses_garbled_tables(tmp_path, row, line, message):
    lines = table_lines()
    if line is None:
        del lines[row]
    else:
        lines[row] = line
    path = write_table(tmp_path / "conductance.txt", lines)

    with pytest.raises(StudyError, match=message):
        modelstudy.read_conductance(path, 0.0, 1.2, 121)


def test_read_conductance_refuses_a_missing_file(tmp_path):
    with pytest.raises(StudyError, match="no such file"):
        modelstudy.read_conductance(tmp_path / "conductance.txt", 0.0, 1.2, 121)


# Sweep of the gate

@pytest.mark.parametrize("gate_low, gate_high, rows", [(0.0, 1.2, 121), (0.1, 1.2, 111), (0.0, 1.21, 122)])
def test_sweep_count_of_whole_steps(design, gate_low, gate_high, rows):
    assert modelstudy.sweep_count(quad.variant(design, gate_low=gate_low, gate_high=gate_high)) == rows


@pytest.mark.parametrize("gate_high", [1.205, 1.2 + 2e-9, 0.0, -0.5])
def test_sweep_count_refuses_partial_steps(design, gate_high):
    with pytest.raises(StudyError, match="whole number"):
        modelstudy.sweep_count(quad.variant(design, gate_high=gate_high))


# Hold node

def test_hold_node_figures_against_hand_calculation():
    node = HoldNode("tt", np.array([0.0, 0.6, 1.2]), np.array([2e-10, 1e-3, 1 / 60]))

    assert node.leak_ohm == pytest.approx(5e9, rel=1e-12)
    assert node.on_ohm == pytest.approx(60.0, rel=1e-12)
    assert node.gamma == pytest.approx(5e9 / 60, rel=1e-12)


def printed_resistance(design, cells, folder, lop_volts, analysis):
    """Run the quad with IFP probed at one LOP level and return the resistance that the analysis prints."""
    deck = "\n".join([
        "* resistance of the hold node",
        spice.header(design.kit, spice.corner("tt")),
        cells,
        "xdut rfp rfn ifp ifn lop lon 0 vband_switch_quad",
        f"vrfp rfp 0 {design.v_cm:.6g}",
        f"vrfn rfn 0 {design.v_cm:.6g}",
        f"vifp ifp 0 dc {design.v_cm + 1e-3:.6g} ac 1",
        f"vifn ifn 0 {design.v_cm:.6g}",
        f"vlop lop 0 {lop_volts:.6g}",
        f"vlon lon 0 {design.gate_low:.6g}",
        ".control",
        *analysis,
        "print resistance",
        ".endc",
        ".end",
    ]) + "\n"
    log = spice.run(deck, folder, design.kit)

    values = [line.split("=")[1] for line in log.splitlines() if line.startswith("resistance =")]
    assert len(values) == 1, log
    resistance = float(values[0])
    assert math.isfinite(resistance) and resistance > 0
    return resistance


def test_on_resistance_against_an_ac_run(design, cells, typical_node, tmp_path):
    # The source's current flows into its positive node, so the quad's impedance is −1/i
    analysis = ["ac lin 1 1k 1k", "let resistance = real(-1 / i(vifp))"]
    resistance = printed_resistance(design, cells, tmp_path, design.gate_high, analysis)
    print(f"ron: sweep {typical_node.on_ohm:.3f} ohm, ac {resistance:.3f} ohm")

    assert len(typical_node.gate_volts) == 121
    assert typical_node.on_ohm == pytest.approx(resistance, rel=0.02)


def test_leak_against_a_dc_slope(design, cells, typical_node, tmp_path):
    # At 1 kHz the off node's capacitance shunts the leak, so the second run takes the slope of a DC sweep
    low, high = design.v_cm - 1e-3, design.v_cm + 1e-3
    analysis = [f"dc vifp {low:.6g} {high:.6g} 0.001", "let resistance = -0.002 / (i(vifp)[2] - i(vifp)[0])"]
    resistance = printed_resistance(design, cells, tmp_path, design.gate_low, analysis)
    print(f"leak: sweep {typical_node.leak_ohm:.4g} ohm, dc slope {resistance:.4g} ohm")

    assert typical_node.leak_ohm == pytest.approx(resistance, rel=0.1)


def test_unknown_kit_fails_before_any_run(design, cells, tmp_path):
    with pytest.raises(DesignError, match="nokit"):
        spice.header("nokit", spice.corner("tt"))

    with pytest.raises(DesignError, match="nokit"):
        modelstudy.hold_node(quad.variant(design, kit="nokit"), "tt", tmp_path / "hold", cells)
    assert not (tmp_path / "hold").exists()


# Worst difference

@pytest.mark.parametrize("differences, expected", [
    ({"tt": 1.0, "slow": -1.5}, ("slow", -1.5)),
    ({"tt": 1.5, "slow": -1.0}, ("tt", 1.5)),
], ids=["negative_larger", "positive_larger"])
@pytest.mark.parametrize("order", [["tt", "slow"], ["slow", "tt"]], ids=["tt_first", "slow_first"])
def test_worst_difference_in_either_order(differences, expected, order):
    model_db = {corner: {"tt": -3.0, "slow": -4.0}[corner] for corner in order}
    bench_db = {corner: model_db[corner] + differences[corner] for corner in order}

    corner, difference = modelstudy.worst_difference(model_db, bench_db)
    assert corner == expected[0]
    assert difference == pytest.approx(expected[1], abs=1e-12)


@pytest.mark.parametrize("bench_db, message", [
    ({}, "no bench figure"),
    ({"tt": None, "slow": -4.0}, "no finite figure"),
    ({"tt": math.nan, "slow": -4.0}, "no finite figure"),
    ({"tt": -3.0}, "no bench figure at slow"),
    ({"tt": -3.0, "slow": -4.0, "fast": -2.0}, "no model figure"),
], ids=["empty", "none", "nan", "missing_corner", "extra_corner"])
def test_worst_difference_refuses_incomplete_figures(bench_db, message):
    with pytest.raises(StudyError, match=message):
        modelstudy.worst_difference({"tt": -3.0, "slow": -4.0}, bench_db)


@pytest.mark.parametrize("difference, miss", [(2.01, True), (-2.01, True), (1.99, False), (-1.99, False)])
def test_point_misses_past_two_db(difference, miss):
    point = Point(0.12, 3e-12, {"tt": -5.0, "slow": -6.0}, {"tt": -5.0 + difference, "slow": -5.5}, {})
    assert point.miss is miss


# Limits

def test_row_minimum_of_the_locked_file():
    assert modelstudy.row_minimum() == -12.0


@pytest.mark.parametrize("text, message", [
    ("[[spec]]\nname = 'gain_spread'\nmax = 3.0\n", "no row named conversion_gain"),
    ("[[spec]]\nname = 'conversion_gain'\nmin = '-12'\n", "no finite numeric min"),
    ("[[spec]]\nname = 'conversion_gain'\nmin = true\n", "no finite numeric min"),
    ("[[spec]]\nname = 'conversion_gain'\nmax = -12.0\n", "no finite numeric min"),
    ("[[spec]]\nname = 'conversion_gain'\nmin = nan\n", "no finite numeric min"),
    ("[[spec]\nname = 'conversion_gain'\n", "not readable"),
], ids=["no_row", "string_min", "bool_min", "no_min", "nan_min", "garbled"])
def test_row_minimum_refuses_bad_limits(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)

    with pytest.raises(DesignError, match=message):
        modelstudy.row_minimum(path=path)


def test_row_minimum_refuses_a_missing_file(tmp_path):
    with pytest.raises(DesignError, match="no such file"):
        modelstudy.row_minimum(path=tmp_path / "limits.toml")


def test_derive_limits_against_hand_calculation(design):
    limits = modelstudy.derive_limits(design, [np.inf], -12.0, 4.0, 2.0)
    looser = modelstudy.derive_limits(design, [np.inf], -12.0, 5.0, 2.0)

    assert limits.floor_db == pytest.approx(-14.0, abs=1e-12)
    assert looser.floor_db == pytest.approx(-15.0, abs=1e-12)

    # With d = τr·fLO the gain is sinc²(π τr fRF)·0.9966, which reaches −14 dB near 11.07 ps
    rise_limit = limits.rows[0][1]
    assert 10e-12 < rise_limit < 12e-12
    assert looser.rows[0][1] > rise_limit


# Page and validation report

CORNERS = {"tt": 1 / 60, "slow": 1 / 70, "fast": 1 / 50}
# Bench minus model
OFFSETS = {
    (0.12, 3.0): {"tt": 0.2, "slow": -0.3, "fast": 0.1},
    (0.16, 5.0): {"tt": 0.5, "slow": -3.0, "fast": 0.4},
    (0.20, 7.0): {"tt": -0.2, "slow": 0.3, "fast": 1.0},
}


def synthetic_nodes():
    volts = np.arange(121) * 0.01
    ramp = np.clip((volts - 0.4) / 0.8, 0.0, 1.0) ** 2
    return {corner: HoldNode(corner, volts, 1e-10 + on * ramp) for corner, on in CORNERS.items()}


def synthetic_bench(design, nodes):
    bench = {}
    for (duty, rise_ps), offsets in OFFSETS.items():
        for corner, node in nodes.items():
            ratio = model.gain_db(node.gamma, duty, rise_ps * 1e-12, design.f_rf, design.f_lo) + offsets[corner]
            bench[((duty, rise_ps), corner)] = {"ratio_db": ratio, "gain_db": ratio + 4.5, "loading_db": 4.5}
    return bench


@pytest.fixture
def synthetic(design, monkeypatch):
    monkeypatch.setattr(modelstudy, "POINTS", list(OFFSETS))
    nodes = synthetic_nodes()
    bench = synthetic_bench(design, nodes)
    return nodes, bench, modelstudy.compare(design, nodes, bench)


def synthetic_switch():
    rows = {corner: {"ron_1v2_ohm": ron, "roff_ohm": 2e11} for corner, ron in (("tt", 50.0), ("slow", 56.0),
                                                                               ("fast", 45.0))}
    return modelstudy.Switch(rows, {"section": "ss", "corner": "slow", "gamma": 280.0})


def test_page_lists_the_misses(design, synthetic):
    nodes, _, points = synthetic
    switch = synthetic_switch()
    limits = modelstudy.Limits(-12.0, 4.5, 2.0, [(nodes["tt"].gamma, 11e-12, [(0.1, 0.2)] * 6),
                                                 (switch.least["gamma"], 9e-12, [(0.1, 0.18)] * 6)])

    lines = modelstudy.page(design, nodes, points, limits, "sizing/vband.toml", -5.0, switch)
    assert [line for line in lines if line][1].startswith("Generated by `gismixsizer model`")
    assert "Misses: 1 of 3 points." in lines
    misses = [line for line in lines if line.startswith("- d = ")]
    assert len(misses) == 1
    assert misses[0].startswith("- d = 0.16, τr = 5 ps:")
    assert "at slow" in misses[0] and "3.00 dB apart" in misses[0]
    assert "| tt | 50.00 | 60.00 | +10.00 (+20.0 %) | 1e+11 | 1e+10 |" in lines
    assert any(line.startswith("| 280 (device table, mos_ss at slow) | 9.00 |") for line in lines)


def test_validation_report_prints_the_bench(design, synthetic):
    nodes, bench, points = synthetic

    lines = modelstudy.validation_report(design, nodes, bench, points, "sizing/vband.toml")
    assert [line for line in lines if line][1].startswith("Generated by `gismixsizer model`")
    assert f"| tt | {1e10:.4g} | 60.00 | {1e10 / 60:.3g} |" in lines
    slow = [line for line in lines if line.startswith("| 0.16 | 5 | slow |")]
    assert len(slow) == 1
    assert slow[0].split(" | ")[3] == f"{bench[((0.16, 5.0), 'slow')]['ratio_db']:.3f}"


def test_compare_refuses_a_missing_bench_run(design, synthetic):
    nodes, bench, _ = synthetic
    del bench[((0.16, 5.0), "fast")]

    with pytest.raises(StudyError, match="d = 0.16, τr = 5 ps, corner fast"):
        modelstudy.compare(design, nodes, bench)
