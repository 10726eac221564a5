"""Tests of the npn13G2 qco change"""

import importlib
import os
import re
import shutil
import subprocess

import pytest

from gismixsizer import npnmodels, spice
from gismixsizer.design import ROOT, pdk_root

CASES = ROOT / "tests" / "cases"
KIT = "ihp-sg13g2"
NESTED_PATHS = ["xtop.xstage_0.xq1_0", "xtop.xstage_0.xq1_1", "xtop.xstage_1.xq1_0", "xtop.xstage_1.xq1_1",
                "xtop.xq12"]


def table(paths, values=None, vbic=None, end=True):
    """A printed table as the ng_script writes it, with every value zero unless given."""
    values = values or ["0"] * len(paths)
    vbic = values if vbic is None else vbic
    lines = [f"{npnmodels.BEGIN} {len(paths)} instances",
             " Resistor models (Simple linear resistor)",
             "      model                     R",
             "        qco             ?????????",
             " VBIC models (Vertical Bipolar Inter-Company Model)",
             "      model " + " ".join(f"{path[:20]:>20}" for path in paths),
             "        qco " + " ".join(f"{value:>20}" for value in vbic)]
    lines += [f"{npnmodels.ROW} {path} {value}" for path, value in zip(paths, values)]
    if end:
        lines.append(npnmodels.END)
    return lines


def log(*parts):
    return "\n".join(line for part in parts for line in part) + "\n"


LOAD = ["Circuit: * a bench"]
ANALYSIS = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
PATHS = ["xdut.xgp.xq1", "xdut.xgn.xq1"]


def run_deck(text, folder):
    """Run a deck as the project's runner would, without its check; return the log."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    init = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(text.replace("$ROOT", str(ROOT)))
    completed = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                               env={**os.environ, "PDK": KIT, "OMP_NUM_THREADS": "1"})
    (folder / "run.log").write_text(completed.stdout + completed.stderr)
    print(f"ran {folder / 'run.sp'}")
    return completed.stdout + completed.stderr


def held_currents(text):
    found = dict((name, float(value)) for name, value in re.findall(r"^held base (\S+) (\S+)\s*$", text, re.MULTILINE))
    print(f"base currents: {found}")
    return found


# Netlist

def test_nested_netlist_gives_every_renumbered_and_parallel_device():
    found = npnmodels.instances(CASES / "npn_nested" / "run.sp")
    assert [path for path, _ in found] == NESTED_PATHS
    assert all(model == f"{path}:npn13g2_nx_vbic" for path, model in found)


def test_kit_variants_name_their_own_model(tmp_path):
    (tmp_path / "run.sp").write_text("* variants\nxa c b e s npn13G2l Nx=2\nxb c b e s t npn13G2v_5t\n.end\n")
    assert npnmodels.instances(tmp_path / "run.sp") == [("xa", "xa:npn13g2l_nx_vbic"),
                                                         ("xb", "xb:npn13g2v_nx_vbic")]


def test_models_match_the_kit_card():
    library = pdk_root() / KIT / "libs.tech" / "ngspice" / "models" / "sg13g2_hbt_mod.lib"
    assert library.is_file(), library
    pairs, current = {}, None
    for line in library.read_text(errors="replace").splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            current = words[1].lower()
        elif words[:1] == [".model"] and current and current.startswith("npn13g2"):
            pairs[current] = words[1].lower()
    assert pairs == npnmodels.MODELS


@pytest.mark.parametrize("text, reason", [
    ("* open\n.subckt a x\nxq c b e s npn13G2\n", "has no .ends"),
    ("* stray\n.ends\n", ".ends without .subckt"),
    ("* bare\nxq Nx=2\n", "has no subcircuit name"),
    ("* missing\n.include nowhere.spice\n", "no such file"),
    ("* orphan\n+ npn13G2\n", "continuation line"),
])
def test_garbled_netlist_fails(tmp_path, text, reason):
    (tmp_path / "run.sp").write_text(text)
    with pytest.raises(npnmodels.NpnError, match=reason):
        npnmodels.instances(tmp_path / "run.sp")


def test_script_changes_and_prints_every_model():
    text = npnmodels.script([("xdut.xq1", "xdut.xq1:npn13g2_nx_vbic")])
    assert text.splitlines()[:3] == ["*ng_script", ".control", "altermod xdut.xq1:npn13g2_nx_vbic qco=0"]
    assert "showmod all : qco" in text and text.rstrip().endswith(".endc")


def test_command_fails_without_writing_on_a_garbled_netlist(tmp_path):
    (tmp_path / "run.sp").write_text("* open\n.subckt a x\n")
    (tmp_path / "npn_qco.cmd").write_text("stale\n")
    assert npnmodels.main([str(tmp_path / "run.sp"), str(tmp_path / "npn_qco.cmd")]) == 1
    assert not (tmp_path / "npn_qco.cmd").exists()


# Log

def test_log_with_a_table_of_zeros_after_each_load_passes():
    assert npnmodels.check_log(log(LOAD, table(PATHS), ANALYSIS, LOAD, table(PATHS), ANALYSIS), PATHS) == 2


@pytest.mark.parametrize("text, reason", [
    (log(LOAD, table(PATHS, ["0", "1e-18"]), ANALYSIS), "keeps qco = 1e-18"),
    (log(LOAD, table(PATHS, vbic=["0", "1e-18"]), ANALYSIS), "VBIC model keeps qco"),
    (log(LOAD, table(PATHS, vbic=["0"]), ANALYSIS), "1 VBIC models against 2"),
    (log(LOAD, table(PATHS[:1]), ANALYSIS), "no row for xdut.xgn.xq1"),
    (log(LOAD, table(PATHS, ["0", "zero"]), ANALYSIS), "keeps qco = zero"),
    (log(LOAD, table(PATHS, end=False), ANALYSIS), "without its end line"),
    (log(LOAD, ANALYSIS), "no table of zeros"),
    (log(LOAD, table(PATHS), ANALYSIS, LOAD, ANALYSIS), "no table of zeros"),
    (log(LOAD, table(PATHS)), "no analysis"),
    ("", "no analysis"),
])
def test_stale_partial_or_garbled_table_fails(text, reason):
    with pytest.raises(npnmodels.NpnError, match=reason):
        npnmodels.check_log(text, PATHS)


def test_row_of_an_instance_not_in_the_netlist_fails():
    with pytest.raises(npnmodels.NpnError, match="not in the netlist"):
        npnmodels.check_log(log(LOAD, table(PATHS + ["xdut.xq9"], vbic=["0", "0"]), ANALYSIS), PATHS)


def test_run_without_log_fails(tmp_path):
    shutil.copy(CASES / "npn_held.cir", tmp_path / "run.sp")
    with pytest.raises(npnmodels.NpnError, match="run.log: no such file"):
        npnmodels.check_run(tmp_path)


# ngspice

def test_transient_base_current_equals_the_operating_point_at_two_steps(tmp_path):
    text = (CASES / "npn_held.cir").read_text()
    fixed = held_currents(run_deck(text, tmp_path / "fixed"))
    assert npnmodels.check_run(tmp_path / "fixed") == 1
    for step in ("0.2ps", "0.05ps"):
        assert fixed[step] == pytest.approx(fixed["op"], rel=1e-3), step

    # The same deck without the change must not hold
    kept = held_currents(run_deck(text.replace("npn_qco\nop", "op"), tmp_path / "kept"))
    assert any(abs(kept.get(step, 0.0) / kept["op"] - 1) > 1e-3 for step in ("0.2ps", "0.05ps"))
    with pytest.raises(npnmodels.NpnError):
        npnmodels.check_run(tmp_path / "kept")


def test_change_follows_the_warm_start_reload(tmp_path):
    text = (CASES / "npn_reload.cir").read_text()
    output = run_deck(text, tmp_path / "every_load")
    assert npnmodels.check_run(tmp_path / "every_load") == 1
    assert output.count(npnmodels.END) == 2

    # Changed only before the reload, the warm run keeps qco and the check refuses it
    stale = text.replace("npn_qco\nif $?warm_start", "if $?warm_start").replace(
        "  set warm_start\n", "  set warm_start\n  npn_qco\n")
    run_deck(stale, tmp_path / "first_load")
    with pytest.raises(npnmodels.NpnError, match="no table of zeros"):
        npnmodels.check_run(tmp_path / "first_load")


def test_nested_netlist_runs_with_the_change(tmp_path):
    folder = tmp_path / "nested"
    shutil.copytree(CASES / "npn_nested", folder)
    log_text = spice.run((folder / "run.sp").read_text().replace("$ROOT", str(ROOT)), folder, KIT)
    assert all(f"{npnmodels.ROW} {path} 0" in log_text for path in NESTED_PATHS)


def test_wrong_path_is_an_ngspice_error(tmp_path):
    folder = tmp_path / "wrong"
    shutil.copytree(CASES / "npn_nested", folder)
    text = (folder / "run.sp").read_text().replace("npn_qco\nop", "altermod xtop.xq99:npn13g2_nx_vbic qco=0\nop")
    with pytest.raises(spice.SpiceError):
        spice.run(text.replace("$ROOT", str(ROOT)), folder, KIT)


@pytest.mark.parametrize("post", ["pulsepost", "conversionpost", "supplypost", "feedthroughpost", "bandpost",
                                  "vctrlpost", "ifbufferpost"])
def test_post_script_refuses_a_run_that_kept_qco(tmp_path, monkeypatch, capsys, post):
    (tmp_path / "run.sp").write_text("* bench\nxq c b 0 0 npn13G2 Nx=14\n.end\n")
    (tmp_path / "run.log").write_text(log(LOAD, ANALYSIS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert importlib.import_module(f"gismixsizer.{post}").main() == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert "qco not zeroed" in error
