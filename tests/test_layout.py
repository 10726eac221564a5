"""Switch-quad layout generator"""

import importlib.util
import os
import shutil
import subprocess

import pytest

from gismixsizer.design import ROOT, Design, DesignError, pdk_root

GENERATOR = ROOT / "layout" / "vband_switch_quad.py"
SIZING = ROOT / "sizing" / "vband.toml"
PORTS = {"RFP", "RFN", "IFP", "IFN", "LOP", "LON", "VSS"}


def generator():
    spec = importlib.util.spec_from_file_location("quad_layout", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def klayout(*arguments):
    assert shutil.which("klayout"), "klayout is not on PATH"
    environment = dict(os.environ, KLAYOUT_PATH=str(pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout"))
    return subprocess.run(["klayout", "-zz", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_bounding_box_without_klayout():
    module = generator()
    left, bottom, right, top = module.bounding_box(Design(SIZING))
    print(f"quad box {right - left:.2f} x {top - bottom:.2f} um")
    assert left == pytest.approx(-right) and right > 0 and top > 0


def test_bounding_box_grows_with_width():
    module = generator()
    design = Design(SIZING)
    narrow = module.bounding_box(design)
    wide = module.bounding_box(design, {switch: 2 * design.switch_width for switch in (1, 2, 3, 4)})
    assert wide[3] - wide[1] > narrow[3] - narrow[1]


def test_missing_switch_width_fails():
    module = generator()
    with pytest.raises(DesignError):
        module.bounding_box(Design(SIZING), {1: 16.0, 2: 16.0, 3: 16.0})


def test_drawn_cell_has_every_port_and_the_computed_box(tmp_path):
    gds = tmp_path / "quad.gds"
    drawn = klayout("-rd", f"sizing={SIZING}", "-rd", f"out={gds}", "-r", str(GENERATOR))
    assert drawn.returncode == 0, drawn.stderr
    listed = klayout("-rd", f"gds={gds}", "-r", str(ROOT / "tests" / "cases" / "gds_labels.py"))
    assert listed.returncode == 0, listed.stderr
    lines = listed.stdout.splitlines()
    cell = next(line.split() for line in lines if line.startswith("cell "))
    assert cell[1] == "vband_switch_quad"
    box = tuple(float(value) for value in cell[2:])
    assert box == pytest.approx(generator().bounding_box(Design(SIZING)), abs=1e-3)
    labels = {line.split()[1] for line in lines if line.startswith("label ")}
    assert PORTS <= labels


def test_bad_sizing_stops_the_generator(tmp_path):
    result = klayout("-rd", f"sizing={tmp_path / 'absent.toml'}", "-rd", f"out={tmp_path / 'x.gds'}", "-r", str(GENERATOR))
    assert result.returncode != 0
    assert "no such file" in result.stderr + result.stdout
    assert not (tmp_path / "x.gds").exists()


# Planted quarter-width switch

def gate_area(gds):
    measured = klayout("-rd", f"gds={gds}", "-r", str(ROOT / "tests" / "cases" / "gds_gate_area.py"))
    assert measured.returncode == 0, measured.stderr
    return float(measured.stdout.split()[-1])


def test_planted_quarter_width_switch_draws_a_quarter_gate(tmp_path):
    # The patch must shrink switch 1 in the layout as it does in the netlist: of its 16 um of gate,
    # 12 um go, which at L = 0.13 um is 1.56 um2 of gate area less
    copy = tmp_path / "copy"
    for name in ("layout", "gismixsizer", "templates", "sizing", "bands"):
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "quarter_width_switch.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout
    assert patch.read_text().startswith("Deliberate test bug")

    areas = {}
    for name, folder in (("sized", ROOT), ("planted", copy)):
        gds = tmp_path / f"{name}.gds"
        drawn = klayout("-rd", f"sizing={folder / 'sizing' / 'vband.toml'}", "-rd", f"out={gds}", "-r",
                        str(folder / "layout" / "vband_switch_quad.py"))
        assert drawn.returncode == 0, drawn.stderr
        areas[name] = gate_area(gds)
    design = Design(SIZING)
    removed = 0.75 * design.switch_width * design.length
    print(f"gate area {areas['sized']:.4f} um2 sized, {areas['planted']:.4f} um2 planted, hand {removed:.4f} um2 less")
    assert areas["sized"] - areas["planted"] == pytest.approx(removed, abs=1e-3)
