"""Wiring capacitance of the quad's buses"""

import os
import shutil
import subprocess

import pytest

from gismixsizer import buses, netlist
from gismixsizer.design import ROOT, pdk_root

CASE = ROOT / "tests" / "cases" / "quad_wiring.spice"
EXTRACTED = ROOT / "build" / "extracted" / "vband_switch_quad.spice"
FF = 1e-15


def edited(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "quad.spice"
    path.write_text(text.replace(old, new))
    return path


def test_sums_match_the_hand_calculation():
    totals = buses.to_vss(CASE)
    print({net: round(value / FF, 3) for net, value in totals.items()})
    assert totals["RFP"] == pytest.approx(1.5 * FF, rel=1e-9, abs=0)
    assert totals["RFN"] == pytest.approx(1.4 * FF, rel=1e-9, abs=0)
    assert totals["IFP"] == pytest.approx(2.0 * FF, rel=1e-9, abs=0)
    assert totals["IFN"] == pytest.approx(2.1 * FF, rel=1e-9, abs=0)
    assert buses.check(totals) == []


def test_mismatch_is_taken_on_the_smaller():
    assert buses.mismatch(1.0, 1.1) == pytest.approx(0.1)
    assert buses.mismatch(1.1, 1.0) == pytest.approx(0.1)
    with pytest.raises(buses.BusError):
        buses.mismatch(0.0, 1.0)


@pytest.mark.parametrize("pair", buses.PAIRS)
@pytest.mark.parametrize("order", ["first larger", "second larger"])
def test_just_past_the_limit_fails(pair, order):
    totals = {net: 2.0 * FF for net in ("RFP", "RFN", "IFP", "IFN")}
    larger = pair[0] if order == "first larger" else pair[1]
    totals[larger] = 2.0 * FF * 1.1002
    failures = buses.check(totals)
    print(failures)
    assert len(failures) == 1 and failures[0].startswith(pair[0])


@pytest.mark.parametrize("pair", buses.PAIRS)
@pytest.mark.parametrize("order", ["first larger", "second larger"])
def test_just_inside_the_limit_passes(pair, order):
    totals = {net: 2.0 * FF for net in ("RFP", "RFN", "IFP", "IFN")}
    totals[pair[0] if order == "first larger" else pair[1]] = 2.0 * FF * 1.0998
    assert buses.check(totals) == []


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(buses.BusError, match="no extracted netlist"):
        buses.to_vss(tmp_path / "absent.spice")


@pytest.mark.parametrize("old, new, message", [
    ("Cw4 IFP VSS 2.0e-15", "Cw4 IFP VSS 2.0e-15x", "cannot read the value"),
    ("Cw4 IFP VSS 2.0e-15", "Cw4 IFP VSS", "cannot read"),
    ("Cw4 IFP VSS 2.0e-15", "+ IFP VSS 2.0e-15", "cannot read"),
    ("Cw5 IFN__label6xt0 VSS", "Cw5 a_10_20# VSS", "belongs to no port"),
    ("Cw4 IFP VSS 2.0e-15", "Cw4 IFP VSS -2.0e-15", "negative"),
    (".ends vband_switch_quad", "", "no complete"),
    (".subckt vband_switch_quad RFP", ".subckt nokit_quad RFP", "expected one .subckt"),
    (" LON VSS\n", " LON\n", "has no port VSS"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    with pytest.raises(buses.BusError, match=message):
        buses.to_vss(edited(tmp_path, old, new))


def test_bus_without_capacitance_fails(tmp_path):
    with pytest.raises(buses.BusError, match="no capacitance from IFN"):
        buses.to_vss(edited(tmp_path, "Cw5 IFN__label6xt0 VSS 2.1e-15\n", ""))


def extract(project):
    print(f"signoff extract signoff/vband_mixer.toml vband_switch_quad in {project}")
    extracted = project / "build" / "extracted" / "vband_switch_quad.spice"
    extracted.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "extract", "signoff/vband_mixer.toml", "vband_switch_quad"],
                            cwd=project, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    totals = buses.to_vss(extracted)
    print({net: round(value / FF, 3) for net, value in totals.items()})
    return totals


def test_drawn_quad_buses_are_symmetric():
    layout = ROOT / "build" / "gds" / "vband_switch_quad.gds"
    assert layout.is_file(), f"{layout} is missing; run make build first"
    assert buses.check(extract(ROOT)) == []


def test_quad_of_two_wide_fingers_keeps_its_buses_symmetric(tmp_path):
    # Check two fingers of 2 um per half, where a probe of a straight IF pair found it 24.5 % apart.
    sizing = tmp_path / "sizing.toml"
    text = (ROOT / "sizing" / "vband.toml").read_text()
    for old, new in (("switch_width_um = 16.0", "switch_width_um = 8.0"), ("fingers_per_half = 4", "fingers_per_half = 2")):
        assert old in text
        text = text.replace(old, new)
    sizing.write_text(text)

    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    netlist.write_all(sizing, tmp_path / "build")
    gds = tmp_path / "build" / "gds" / "vband_switch_quad.gds"
    gds.parent.mkdir(parents=True)
    assert shutil.which("klayout"), "klayout is not on PATH"
    environment = dict(os.environ, KLAYOUT_PATH=str(pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout"))
    drawn = subprocess.run(["klayout", "-zz", "-rd", f"sizing={sizing}", "-rd", f"out={gds}", "-r",
                            str(ROOT / "layout" / "vband_switch_quad.py")], env=environment, capture_output=True, text=True)
    assert drawn.returncode == 0, drawn.stderr
    assert buses.check(extract(tmp_path)) == []
