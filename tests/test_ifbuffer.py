"""IF buffer: gain floor, second simulation and common-mode operating points"""

import math
import shutil
import subprocess

import jinja2
import pytest

from gismixsizer import bufferstudies, ifbuffer, netlist, pulsestudies, spice
from gismixsizer.design import ROOT, Design

SIZING = ROOT / "sizing" / "vband.toml"
FAULT = ROOT / "tests" / "faults" / "lossy_if_coupling.patch"
CORNERS = [entry["name"] for entry in spice.corners()]


@pytest.fixture(scope="module")
def design():
    return Design(SIZING)


def configuration(tmp_path, old, new):
    text = ifbuffer.CONFIG.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "vband_mixer.toml"
    path.write_text(text.replace(old, new))
    return path


# Gain floor

ROW = 'name = "if_buffer_gain"\nfigure = "ifbuffer.gain_db"\ncell = "vband_if_buffer"\nmin = -6.3\n'


def test_floor_is_the_rows_limit():
    assert ifbuffer.floor() == -6.3


@pytest.mark.parametrize("new, message", [
    ('name = "if_buffer_gain_gone"\nfigure = "ifbuffer.gain_db"\ncell = "vband_if_buffer"\nmin = -6.3\n',
     "0 rows named"),
    (ROW + "stretch = true\n", "stretch row"),
    (ROW.replace("min = -6.3\n", ""), "no finite min"),
    (ROW.replace("min = -6.3", 'min = "-6.3"'), "no finite min"),
    (ROW + 'corners = ["tt"]\n', "at every corner"),
    (ROW.replace('"ifbuffer.gain_db"', '"quad.gain_db"'), "at every corner"),
])
def test_floor_refuses_a_broken_row(tmp_path, new, message):
    with pytest.raises(ifbuffer.BufferError, match=message):
        ifbuffer.floor(configuration(tmp_path, ROW, new))


def test_floor_refuses_a_missing_configuration(tmp_path):
    with pytest.raises(Exception, match="no such file"):
        ifbuffer.floor(tmp_path / "none.toml")


def test_floor_just_inside_and_just_past():
    limit = ifbuffer.floor()
    assert ifbuffer.meets_floor({"tt": limit + 0.01, "slow": limit, "fast": -3.0}, limit)
    assert not ifbuffer.meets_floor({"tt": -4.0, "slow": limit - 0.01, "fast": -3.0}, limit)

    # The one corner that misses fails, in either order
    assert not ifbuffer.meets_floor({"tt": limit - 0.01, "slow": -4.0}, limit)
    assert not ifbuffer.meets_floor({"tt": -4.0, "slow": limit - 0.01}, limit)


@pytest.mark.parametrize("gains", [{}, {"tt": math.nan}, {"tt": None}, {"tt": "-4.0"}, {"tt": -4.0, "slow": math.nan}])
def test_floor_fails_missing_or_garbled_gains(gains):
    assert not ifbuffer.meets_floor(gains, -6.3)


def test_hand_floor_takes_the_least_gain_less_the_margin():
    assert bufferstudies.hand_floor({"tt": -3.95, "slow": -5.26}) == -6.3
    assert bufferstudies.hand_floor({"slow": -5.26, "tt": -3.95}) == -6.3
    assert bufferstudies.hand_floor({"tt": -5.3}) == -6.3
    assert bufferstudies.hand_floor({"tt": -5.31}) == -6.4
    with pytest.raises(ifbuffer.BufferError):
        bufferstudies.hand_floor({})
    with pytest.raises(ifbuffer.BufferError):
        bufferstudies.hand_floor({"tt": math.nan})


def test_recorded_floor_is_the_rows_limit():
    text = bufferstudies.FLOOR_REPORT.read_text()
    assert bufferstudies.reported_floor(text) == ifbuffer.floor()
    with pytest.raises(ifbuffer.BufferError, match="0 floors"):
        bufferstudies.reported_floor(text.replace("The floor is therefore", "The floor was"))
    with pytest.raises(ifbuffer.BufferError, match="not a number"):
        bufferstudies.reported_floor("The floor is therefore -6.x dB.")


def test_hand_gain_against_a_hand_calculation():
    point = ifbuffer.FollowerPoint(collector_a=1.4e-3, transconductance_s=0.05, beta=799.0,
                                   base_resistance_ohm=16.0, cbe_f=26e-15, cbc_f=2e-15, cbep_f=4e-15, cbcp_f=4e-15)
    gain, coupling, follower = ifbuffer.hand_gain(400e-15, point, emitters=4)

    # 50 / (50 + 20 + 7.13 + 0.02) = 0.6481, and 400 / (400 + 6 + 0.3519 * 30) = 0.9606
    assert follower == pytest.approx(20 * math.log10(0.6481), abs=0.005)
    assert coupling == pytest.approx(20 * math.log10(0.9606), abs=0.005)
    assert gain == pytest.approx(coupling + follower, abs=1e-9)


def test_coupling_cap_against_a_hand_calculation(design):
    side = design.buffer["coupling_cap_um"]
    assert ifbuffer.coupling_cap(design) == pytest.approx(side * side * 1.5e-15 + 4 * side * 40e-18, rel=1e-9, abs=0)


# Bench, second simulation and planted fault

def test_gain_against_an_ac_run(design, tmp_path):
    values, judged = ifbuffer.run(design, "tt", tmp_path / "bench")
    ac = ifbuffer.run_ac(design, "tt", tmp_path / "ac")
    print(f"tt: DFT {values['gain_db']:.3f} dB, .ac {ac['gain_db']:.3f} dB; "
          f"C {values['input_cap_ff']:.2f} and {ac['input_cap_ff']:.2f} fF; "
          f"leak {values['leak_kohm']:.2f} and {ac['leak_kohm']:.2f} kohm")
    assert all(result.ok for result in judged.values())
    assert values["gain_db"] == pytest.approx(ac["gain_db"], abs=0.1)
    assert values["input_cap_ff"] == pytest.approx(ac["input_cap_ff"], rel=0.02)
    assert values["leak_kohm"] == pytest.approx(ac["leak_kohm"], rel=0.05)
    assert values["current_ma"] == pytest.approx(ac["current_ma"], rel=0.01)


def lossy_buffer(design, tmp_path):
    """The buffer rendered from a copy of the templates with the planted lossy coupling."""
    assert shutil.which("patch"), "patch is not on PATH"
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "templates", copy / "templates")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(copy / "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template("vband_if_buffer.spice.j2").render(**netlist.buffer_context(design))


def test_planted_lossy_coupling_fails_the_floor(design, tmp_path):
    assert FAULT.read_text().splitlines()[0].startswith("Deliberate test bug")
    limit = ifbuffer.floor()
    clean, _ = ifbuffer.run(design, "tt", tmp_path / "clean")
    lossy, _ = ifbuffer.run(design, "tt", tmp_path / "lossy", buffer=lossy_buffer(design, tmp_path))
    print(f"tt: clean {clean['gain_db']:.2f} dB, lossy coupling {lossy['gain_db']:.2f} dB, floor {limit:g} dB")
    assert ifbuffer.meets_floor({"tt": clean["gain_db"]}, limit)
    assert not ifbuffer.meets_floor({"tt": lossy["gain_db"]}, limit)


def test_buffer_meets_the_sizings_hold_statements(design, tmp_path):
    leaks = {}
    for name in CORNERS:
        values, _ = ifbuffer.run(design, name, tmp_path / name)
        leaks[name] = values["leak_kohm"]
        if name == "tt":
            capacitance = values["input_cap_ff"]
    print(f"leak {leaks} kohm, tt input capacitance {capacitance:.1f} fF")
    assert min(leaks.values()) >= design.hold_leak / 1e3
    assert capacitance == pytest.approx(design.hold_cap * 1e15, rel=0.05)


# Operating point of the quad with the buffer and the V_CM network

@pytest.mark.parametrize("corner_name", CORNERS)
def test_dc_levels_hold_the_plan(design, tmp_path, corner_name):
    levels, ok, reasons, figures = ifbuffer.run_dc(design, corner_name, tmp_path)
    print(f"{corner_name}: " + ", ".join(f"{node} {value:.4f}" for node, value in levels.items()) +
          f"; gate high - V_CM {figures['gate_high_minus_vcm_v']:.3f} V")
    assert ok, reasons


LEVELS = {"vcm": 0.2, "rfp": 0.2, "rfn": 0.2, "ifp": 0.2, "ifn": 0.2}


@pytest.mark.parametrize("node, value, ok", [
    ("vcm", 0.5, True), ("vcm", 0.501, False), ("vcm", 0.0, True), ("vcm", -0.001, False),
    ("ifn", 0.501, False), ("rfp", -0.001, False),
])
def test_dc_check_at_the_range_ends(node, value, ok):
    result, reasons, figures = ifbuffer.check_dc(dict(LEVELS, **{node: value}), gate_high=1.2)
    assert result == ok, reasons
    assert figures["gate_high_minus_vcm_v"] == pytest.approx(1.2 - (value if node == "vcm" else 0.2))


@pytest.mark.parametrize("levels", [{k: v for k, v in LEVELS.items() if k != "ifp"}, dict(LEVELS, vcm=math.nan)])
def test_dc_check_refuses_missing_levels(levels):
    with pytest.raises(ifbuffer.BufferError):
        ifbuffer.check_dc(levels, gate_high=1.2)


LOG = "\n".join(f"{vector} = 2.000000e-01" for vector in ifbuffer.DC_NODES.values()) + "\ni(vctrl) = -2.900000e-04\n"


@pytest.mark.parametrize("log, message", [
    ("", "no printed value"),
    (LOG.replace("v(xdut.holdn) = 2.000000e-01\n", ""), "no printed value of v\\(xdut.holdn\\)"),
    (LOG.replace("v(xdut.vcm) = 2.000000e-01", "v(xdut.vcm) = 2.0e-01x"), "unparsed value"),
    (LOG.replace("v(xdut.vcm) = 2.000000e-01", "v(xdut.vcm) = nan"), "not finite"),
    (LOG + "v(rfp) = 2.000000e-01\n", "printed twice"),
    (LOG.replace("i(vctrl) = -2.900000e-04\n", ""), "no printed value of i\\(vctrl\\)"),
    (LOG.replace("i(vctrl) = -2.900000e-04", "i(vctrl) = -2.9e-04mA"), "unparsed value"),
])
def test_dc_levels_refuse_missing_or_garbled_output(log, message):
    with pytest.raises(ifbuffer.BufferError, match=message):
        ifbuffer.dc_levels(log)


def test_dc_levels_read_a_whole_log():
    levels = ifbuffer.dc_levels("Circuit: dc\n" + LOG.replace("v(ifn) = 2.000000e-01", "v(ifn) = 5.7e-01"))
    assert levels["outn"] == pytest.approx(0.57)
    assert levels["vcm"] == pytest.approx(0.2)
    # The source's -0.29 mA flows into its positive node, so VCTRL supplies 0.29 mA
    assert levels["vctrl_ma"] == pytest.approx(0.29)


def test_vctrl_current_at_rest_is_twice_one_generator(design, tmp_path):
    # Second simulation of the block's VCTRL current: one pulse generator alone at its own operating point.
    # The two generators are alike and VCTRL feeds nothing else, so the block draws twice one generator's.
    levels, _, _, _ = ifbuffer.run_dc(design, "tt", tmp_path / "block")
    alone = pulsestudies.vctrl_current_at_rest(design, "tt", tmp_path / "generator")
    print(f"tt: block {levels['vctrl_ma']:.4f} mA, one generator alone {alone:.4f} mA")
    assert alone > 0.01
    assert levels["vctrl_ma"] == pytest.approx(2 * alone, rel=1e-3)


def test_bench_variant_refuses_a_source_it_can_not_find(design):
    with pytest.raises(ifbuffer.BufferError, match="does not stand exactly once"):
        ifbuffer.bench_variant(design, "tt", "variant", ".control\nop\n.endc\n", sources=[("sin(0 1 2)", "ac 1")])
    deck = ifbuffer.bench_variant(design, "tt", "variant", ".control\nop\n.endc\n")
    assert ".tran" not in deck and "write ifbuffer.raw" not in deck
