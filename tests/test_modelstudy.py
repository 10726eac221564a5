"""Tests of the model study"""

import math

import numpy as np
import pytest

from gismixsizer import devices, model, modelstudy, netlist, quad, spice, studies, waveform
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


# Typical corner

def test_typical_corner_is_tt_wherever_it_stands():
    for names in (["tt", "slow", "fast"], ["slow", "tt", "fast"], ["slow", "fast", "tt"]):
        assert modelstudy.typical_corner(names) == "tt"
        print(f"{names}: typical tt")
    with pytest.raises(StudyError, match="no corner named tt"):
        modelstudy.typical_corner(["slow", "fast"])
    print("corners without tt refused")


def synthetic_limits(nodes, switch):
    return modelstudy.Limits(-12.0, 4.5, 2.0, [(nodes["tt"].gamma, 11e-12, [(0.1, 0.2)] * 6),
                                               (switch.least["gamma"], 9e-12, [(0.1, 0.18)] * 6)])


def test_page_takes_tt_as_typical_when_it_is_not_first(design, synthetic):
    nodes, bench, _ = synthetic
    nodes = {name: nodes[name] for name in ("slow", "tt", "fast")}
    points = modelstudy.compare(design, nodes, bench)
    switch = synthetic_switch()

    # The quad bench's row and the leak in the text are tt's, 1e10 ohm and ron 60.0 ohm
    lines = modelstudy.page(design, nodes, points, synthetic_limits(nodes, switch), "sizing/vband.toml", -5.0, switch)
    print("page with slow first: " + next(line for line in lines if "(quad bench," in line))
    assert any(line.startswith(f"| {nodes['tt'].gamma:.3g} (quad bench, tt) | 11.00 |") for line in lines)
    assert any("at tt the leak is 1e+10 ohm and ron 60.0 ohm" in line for line in lines)


def test_page_refuses_corners_without_tt(design, synthetic):
    nodes, bench, _ = synthetic
    all_nodes = nodes
    nodes = {name: all_nodes[name] for name in ("slow", "fast")}
    points = modelstudy.compare(design, nodes, bench)
    switch = synthetic_switch()

    with pytest.raises(StudyError, match="no corner named tt"):
        modelstudy.page(design, nodes, points, synthetic_limits(all_nodes, switch), "sizing/vband.toml", -5.0,
                        switch)
    print("page without tt refused")


@pytest.fixture
def stubbed_run(design, monkeypatch, tmp_path):
    """Replace every simulation, table and plot of modelstudy.run; return what it swept, plotted and derived."""
    monkeypatch.setattr(modelstudy, "POINTS", list(OFFSETS))
    monkeypatch.setattr(modelstudy, "DOCS", tmp_path / "doc")
    monkeypatch.setattr(modelstudy, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(modelstudy, "WORK", tmp_path / "work")
    nodes = synthetic_nodes()
    bench = synthetic_bench(design, nodes)
    record = {"swept": [], "plotted": [], "gammas": []}

    def hold_node(design, corner, folder, cells):
        record["swept"].append(corner)
        return nodes[corner]

    def run_many(jobs, workers):
        for changed, corner, folder, options in jobs:
            yield bench[((changed.duty, round(changed.rise * 1e12, 9)), corner)], {"IF tone": True}

    def derive_limits(design, gammas, row_db, loading_db):
        record["gammas"] = list(gammas)
        return modelstudy.Limits(row_db, loading_db, modelstudy.MARGIN_DB,
                                 [(gamma, 11e-12, [(0.1, 0.2)] * 6) for gamma in gammas])

    monkeypatch.setattr(devices, "read_csv", lambda path: [])
    monkeypatch.setattr(modelstudy, "switch_rows", lambda design, rows, corners: synthetic_switch())
    monkeypatch.setattr(studies, "extract_quad", lambda study: "* extracted quad\n")
    monkeypatch.setattr(modelstudy, "hold_node", hold_node)
    monkeypatch.setattr(quad, "run_many", run_many)
    monkeypatch.setattr(modelstudy, "derive_limits", derive_limits)
    monkeypatch.setattr(modelstudy, "plot_rises", lambda *arguments: None)
    monkeypatch.setattr(modelstudy, "plot_gammas", lambda *arguments: None)
    monkeypatch.setattr(modelstudy, "plot_validation", lambda path, points, corner: record["plotted"].append(corner))

    def waveform_switches(design, nodes):
        switch = waveform.Switch(np.array([0.0, 1.2]), np.array([1e-10, 1 / 60]), 1e-15, 1e-15, design.v_cm)
        return {corner: {"table": switch, "extracted": switch} for corner in nodes}

    monkeypatch.setattr(modelstudy, "waveform_switches", waveform_switches)
    return nodes, record


def test_run_takes_tt_as_typical_when_it_is_not_first(stubbed_run, monkeypatch, tmp_path):
    nodes, record = stubbed_run
    monkeypatch.setattr(spice, "corners", lambda: [{"name": name} for name in ("slow", "tt", "fast")])

    modelstudy.run(SIZING)
    page = (tmp_path / "doc" / "model.md").read_text()
    print(f"run with slow first: swept {record['swept']}, plotted {record['plotted']}")

    # γ of tt is (1e-10 + 1/60) / 1e-10 = 1.667e8, against 1.429e8 at slow
    assert record["swept"] == ["slow", "tt", "fast"]
    assert record["plotted"] == ["tt"]
    assert record["gammas"][-1] == pytest.approx(1 + 1e10 / 60, rel=1e-9)
    assert record["gammas"][-1] != pytest.approx(nodes["slow"].gamma, rel=1e-3)
    assert "| 1.67e+08 (quad bench, tt) |" in page


def test_run_refuses_corners_without_tt_before_any_run(stubbed_run, monkeypatch):
    _, record = stubbed_run
    monkeypatch.setattr(spice, "corners", lambda: [{"name": name} for name in ("slow", "fast")])

    with pytest.raises(StudyError, match="no corner named tt"):
        modelstudy.run(SIZING)
    assert record["swept"] == []
    print("run without tt refused before any sweep")


# Droop beside expression (1)

def droop_point(duty, rise_ps, differences):
    """A made-up point whose bench lies the given dB from expression (1) at the conduction window less the droop."""
    window = {"tt": -2.0, "slow": -2.5, "fast": -1.5}
    droop = {"tt": 0.7, "slow": 0.9, "fast": 0.5}
    bench = {corner: window[corner] - droop[corner] + difference for corner, difference in differences.items()}
    conduction = {corner: (0.1, 1e-12, window[corner]) for corner in differences}
    return Point(duty, rise_ps * 1e-12, {corner: -3.0 for corner in differences}, bench, conduction,
                 {corner: droop[corner] for corner in differences})


AGREEMENT_POINTS = [
    ((0.12, 3.0), {"tt": 0.99, "slow": -1.01, "fast": 1.99}),
    ((0.16, 5.0), {"tt": -2.01, "slow": 0.5, "fast": -1.5}),
    ((0.20, 7.0), {"tt": 2.01, "slow": -0.99, "fast": -1.99}),
]


@pytest.mark.parametrize("point_order", [[0, 1, 2], [2, 1, 0]], ids=["points_forward", "points_reversed"])
@pytest.mark.parametrize("corner_order", [["tt", "slow", "fast"], ["fast", "slow", "tt"]],
                         ids=["tt_first", "fast_first"])
def test_droop_agreement_counts_each_band(point_order, corner_order):
    points = []
    for index in point_order:
        (duty, rise_ps), differences = AGREEMENT_POINTS[index]
        points.append(droop_point(duty, rise_ps, {corner: differences[corner] for corner in corner_order}))

    agreement = modelstudy.droop_agreement(points)
    print(f"points {point_order}, corners {corner_order}: {agreement.within} of {agreement.runs} runs")

    # Within 1 dB: 0.99, 0.5, −0.99. Within 2 dB: those and −1.01, 1.99, −1.5, −1.99.
    assert agreement.runs == 9
    assert agreement.within == {1.0: 3, 2.0: 7}
    found = {(duty, round(rise * 1e12, 9), corner): difference for duty, rise, corner, difference in agreement.outside(2.0)}
    assert found.keys() == {(0.16, 5.0, "tt"), (0.20, 7.0, "tt")}
    assert found[(0.16, 5.0, "tt")] == pytest.approx(-2.01, abs=1e-9)
    assert found[(0.20, 7.0, "tt")] == pytest.approx(2.01, abs=1e-9)
    assert len(agreement.outside(1.0)) == 6


@pytest.mark.parametrize("change, message", [
    (lambda point: point.bench_db.pop("slow"), "corner slow lacks"),
    (lambda point: point.droop_db.pop("fast"), "corner fast lacks"),
    (lambda point: point.conduction.pop("tt"), "corner tt lacks"),
    (lambda point: point.bench_db.update(slow=None), "no finite figure"),
    (lambda point: point.bench_db.update(slow=math.nan), "no finite figure"),
    (lambda point: point.droop_db.update(tt=math.inf), "no finite figure"),
    (lambda point: point.conduction.update(fast=(0.1, 1e-12, -math.inf)), "no finite figure"),
], ids=["bench_missing", "droop_missing", "conduction_missing", "bench_none", "bench_nan", "droop_inf",
        "window_minus_inf"])
def test_droop_agreement_refuses_missing_or_non_finite_figures(change, message):
    points = [droop_point(duty, rise_ps, differences) for (duty, rise_ps), differences in AGREEMENT_POINTS]
    change(points[1])

    with pytest.raises(StudyError, match=message):
        modelstudy.droop_agreement(points)
    print(f"refused: {message}")


def test_droop_agreement_refuses_no_points():
    with pytest.raises(StudyError, match="no points"):
        modelstudy.droop_agreement([])
    with pytest.raises(StudyError, match="no corner"):
        modelstudy.droop_agreement([Point(0.12, 3e-12, {}, {}, {}, {})])
    print("empty points refused")


def test_droop_range_against_hand_calculation(design):
    assert (design.f_if, design.rf_source_ohm, design.hold_cap) == (1e9, 100.0, pytest.approx(100e-15, rel=1e-12))
    assert (design.f_rf, design.f_lo) == (58e9, 19e9)

    # With ron 50 ohm the droop's argument is 2π × 1 GHz × 100 ohm × 100 fF / (2d) = 0.0314159 / d. At d = 0.05
    # the droop costs 10 log10(1 + 0.628319²) = 1.44507 dB, the width term sinc(0.479506) −0.33544 dB and the
    # balance term −0.02972 dB, so expression (1) less the droop is −1.81023 dB there and −1.81381 dB at d = 0.0499.
    floor_db = -1.811
    smallest, largest, _ = modelstudy.droop_range(design, np.inf, 50.0, 0.0, floor_db)
    plain = model.duty_range(np.inf, modelstudy.duties(design), 0.0, design.f_rf, design.f_lo, floor_db)
    print(f"smallest d at {floor_db} dB, γ = inf, τr = 0: {plain[0]:.4f} without the droop, {smallest:.4f} with it")

    assert plain[0] == pytest.approx(modelstudy.DUTY_STEP, abs=1e-12)
    assert smallest == pytest.approx(0.05, abs=1e-9)
    assert largest < plain[1]


def test_droop_limits_without_resistance_match_the_limits(design):
    ideal = quad.variant(design, rf_source_ohm=0.0)
    floor_db = -13.7

    # With no source resistance and no ron the droop is 0 dB, so the limits are those of expression (1) alone
    rows = modelstudy.droop_limits(ideal, [30.0], 0.0, floor_db)
    plain = modelstudy.derive_limits(ideal, [30.0], -12.0, 3.7)
    reference = model.duty_range(30.0, modelstudy.duties(ideal), modelstudy.REFERENCE_RISE_PS * 1e-12, ideal.f_rf,
                                 ideal.f_lo, floor_db)[:2]
    print(f"γ = 30: rise-time limit {rows[0][1] * 1e12:.2f} ps against {plain.rows[0][1] * 1e12:.2f} ps, "
          f"duties {rows[0][2]} against {reference}")

    assert plain.floor_db == pytest.approx(floor_db, abs=1e-12)
    assert rows[0][1] == plain.rows[0][1]
    assert rows[0][2] == reference

    # The sized source and a real ron can only narrow them
    drooped = modelstudy.droop_limits(design, [30.0], 69.0, floor_db)
    print(f"with 100 ohm and 69 ohm: {drooped[0][1] * 1e12:.2f} ps, duties {drooped[0][2]}")
    assert drooped[0][1] <= rows[0][1]
    assert drooped[0][2][0] >= reference[0] and drooped[0][2][1] <= reference[1]


def test_page_prints_the_droop_and_its_counts(design, synthetic):
    nodes, bench, points = synthetic
    switch = synthetic_switch()

    lines = modelstudy.page(design, nodes, points, synthetic_limits(nodes, switch), "sizing/vband.toml", -5.0, switch)
    agreement = modelstudy.droop_agreement(points)
    row = next(line for line in lines if line.startswith("| 0.16 | 5 | "))
    print(f"validation row: {row}")
    print(f"agreement: {agreement.within} of {agreement.runs} runs")

    # The synthetic tt node has ron 1/(1/60 + 1e-10) ohm, a hair under 60 ohm
    window = points[1].conduction["tt"]
    droop = model.droop_db(design.f_if, design.rf_source_ohm, nodes["tt"].on_ohm, design.hold_cap, window[0])
    assert points[1].droop_db["tt"] == pytest.approx(droop, rel=1e-12)
    assert droop > 0.1
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[-2:] == [f"{droop:.2f}", f"{window[2] - droop:.2f}"]

    assert agreement.runs == 9
    counts = [line for line in lines if "runs (3 gate trapezoids at 3 corners)" in line]
    assert len(counts) == 1
    assert f"within 1 dB of expression (1) at the conduction window less the droop at {agreement.within[1.0]} runs" \
        in counts[0]
    assert f"within 2 dB at {agreement.within[2.0]} runs" in counts[0]
    start = next(index for index, line in enumerate(lines) if line.startswith("| d | τr (ps) | corner | bench minus"))
    listed = lines[start + 2:lines.index("", start)]
    print(f"runs past 1 dB: {listed}")
    assert len(listed) == len(agreement.outside(1.0)) > 0
    assert sum(line.endswith("| yes |") for line in listed) == len(agreement.outside(2.0))

    # The droop-aware row of the quad bench's γ, beside the limits of the synthetic table
    gamma, rise_limit, reference = modelstudy.droop_limits(design, [nodes["tt"].gamma], nodes["tt"].on_ohm,
                                                           modelstudy.Limits(-12.0, 4.5, 2.0, []).floor_db)[0]
    moved = [line for line in lines if line.startswith(f"| {gamma:.3g} (quad bench, tt) | 11.00 | ")
             and line.count("|") == 8]
    print(f"droop limits: {moved}")
    assert len(moved) == 1
    cells = [cell.strip() for cell in moved[0].strip("|").split("|")]
    assert cells[2:4] == [f"{rise_limit * 1e12:.2f}", f"{rise_limit * 1e12 - 11.0:+.2f}"]
    assert cells[5] == f"{reference[0]:.3g} to {reference[1]:.3g}"


def test_validation_report_prints_each_corners_droop(design, synthetic):
    nodes, bench, points = synthetic

    lines = modelstudy.validation_report(design, nodes, bench, points, "sizing/vband.toml")
    for corner in CORNERS:
        row = next(line for line in lines if line.startswith(f"| 0.16 | 5 | {corner} |"))
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        window = points[1].conduction[corner]
        droop = model.droop_db(design.f_if, design.rf_source_ohm, nodes[corner].on_ohm, design.hold_cap, window[0])
        print(f"{corner}: conduction d {window[0]:.4f}, droop {droop:.3f} dB")
        assert cells[-5:-2] == [f"{window[2]:.3f}", f"{droop:.3f}", f"{window[2] - droop:.3f}"]
        assert cells[-2:] == ["none", "none"]


# Waveform model beside the runs

def waveform_point(duty, rise_ps, differences):
    """A made-up point whose bench lies the given dB above the waveform model on the device table's switch."""
    point = droop_point(duty, rise_ps, differences)
    for corner, difference in differences.items():
        point.waveform_db[corner] = {"table": point.bench_db[corner] - difference,
                                     "extracted": point.bench_db[corner]}
    return point


def test_waveform_agreement_counts_each_band_in_both_orders():
    points = [waveform_point(0.12, 3.0, {"tt": 0.99, "slow": -1.01, "fast": 2.01}),
              waveform_point(0.16, 5.0, {"tt": -2.01, "slow": 1.99, "fast": -0.5})]
    for order in (points, points[::-1]):
        found = modelstudy.waveform_agreement(order, "table")
        print(f"within 1 dB {found.within[1.0]}, within 2 dB {found.within[2.0]} of {found.runs}")
        assert found.runs == 6
        assert found.within == {1.0: 2, 2.0: 4}
        assert sorted(run[3] for run in found.outside(1.0)) == pytest.approx([-2.01, -1.01, 1.99, 2.01])
    assert modelstudy.waveform_agreement(points, "extracted").within == {1.0: 6, 2.0: 6}


def test_waveform_agreement_refuses_a_missing_figure():
    point = waveform_point(0.12, 3.0, {"tt": 0.5})
    del point.waveform_db["tt"]["table"]
    with pytest.raises(StudyError, match="no waveform-model figure on table"):
        modelstudy.waveform_agreement([point], "table")
    with pytest.raises(StudyError, match="no points"):
        modelstudy.waveform_agreement([], "table")


def test_add_waveform_evaluates_each_trapezoid_on_each_source(design):
    nodes = synthetic_nodes()
    points = [Point(0.16, 5e-12, {}, {}, {})]
    modelstudy.add_waveform(design, {"tt": nodes["tt"]}, points)
    figures = points[0].waveform_db["tt"]
    switch = waveform.table_switch("tt", design.switch_width, design.v_cm)
    direct = waveform.evaluate(waveform.Quad(switch, design.hold_cap, math.inf, design.rf_source_ohm),
                               waveform.trapezoid(0.16, 5e-12, design.f_lo, design.gate_low, design.gate_high),
                               design.f_rf, design.harmonic).ratio_db
    print(f"device table {figures['table']:.3f} dB, direct {direct:.3f} dB, extracted {figures['extracted']:.3f} dB")
    assert figures["table"] == pytest.approx(direct, abs=1e-9)
    assert math.isfinite(figures["extracted"]) and figures["extracted"] != pytest.approx(figures["table"], abs=1e-3)
