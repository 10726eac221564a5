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
