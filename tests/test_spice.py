"""ngspice runner and corner headers"""

import re

import pytest

from gismixsizer import spice
from gismixsizer.design import ROOT, DesignError, load_toml


def test_corners_follow_the_locked_file():
    names = [entry["name"] for entry in spice.corners()]
    assert names == ["tt", "slow", "fast"]
    slow = spice.corner("slow")
    assert (slow["process"], slow["res"], slow["hbt"], slow["vdd"], slow["temp"]) == ("ss", "wcs", "wcs", 1.425, 85.0)


def test_header_of_slow_corner():
    text = spice.header("ihp-sg13g2", spice.corner("slow"))
    assert "cornerMOSlv.lib mos_ss" in text
    assert "cornerRES.lib res_wcs" in text
    assert "cornerHBT.lib hbt_wcs" in text
    assert ".temp 85" in text
    assert ".param vdd = 1.425" in text
    assert ".param plo_dbm = 0" in text


def test_header_refuses_unknown_kit():
    with pytest.raises(DesignError, match="nokit"):
        spice.header("nokit", spice.corner("tt"))


def test_unknown_corner_fails():
    with pytest.raises(DesignError, match="no corner named 'hot'"):
        spice.corner("hot")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(DesignError, match="not readable"):
        spice.corners(path)


def test_set_parameter_needs_one_line():
    assert spice.set_parameter(".param t_max = 0.2p\n", "t_max", "1p") == ".param t_max = 1p\n"
    with pytest.raises(spice.SpiceError, match="0 lines"):
        spice.set_parameter(".param t_stop = 4n\n", "t_max", "1p")


def test_failed_run_fails(tmp_path):
    deck = "* broken\nr1 a 0 1k\nv1 a 0 dc 1\nxbad a 0 no_such_subckt\n.op\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "ihp-sg13g2")


def test_missing_output_fails(tmp_path):
    deck = "* no raw\nr1 a 0 1k\nv1 a 0 dc 1\n.op\n.end\n"
    with pytest.raises(spice.SpiceError, match="wrote no out.raw"):
        spice.run(deck, tmp_path, "ihp-sg13g2", outputs=["out.raw"])


def test_operating_point_against_ohms_law(tmp_path):
    deck = ("* divider\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    log = spice.run(deck, tmp_path, "ihp-sg13g2")
    line = next(line for line in log.splitlines() if line.strip().startswith("v(b)"))
    assert float(line.split("=")[1]) == pytest.approx(0.75, rel=1e-9)


# Mismatch samples

def test_header_with_a_seed_takes_the_mismatch_sections():
    text = spice.header("ihp-sg13g2", spice.corner("tt"), seed=3)
    libraries = {line.split()[1].rsplit("/", 1)[1]: line.split()[2] for line in text.splitlines()
                 if line.startswith(".lib ")}
    print(f"sections of seed 3: {libraries}")

    for library in spice.MISMATCH_LIBRARIES:
        assert libraries[library].endswith("_mismatch"), library
    assert libraries["cornerMOSlv.lib"] == "mos_tt_mismatch"
    assert libraries["cornerRES.lib"] == "res_typ_mismatch"
    assert libraries["cornerDIO.lib"] == "dio_tt"
    assert ".option seed=3\n" in text


def test_mismatch_sections_stand_in_the_kit():
    for entry in spice.corners():
        text = spice.header("ihp-sg13g2", entry, seed=1)
        for line in text.splitlines():
            if line.startswith(".lib "):
                _, path, section = line.split()
                sections = [fields[1] for fields in (row.split() for row in open(path).read().splitlines())
                            if len(fields) > 1 and fields[0].lower() == ".lib"]
                assert section in sections, f"{path} has no section {section}"
        print(f"every section of corner {entry['name']} with a seed stands in the kit")


def test_header_without_a_seed_has_no_mismatch():
    text = spice.header("ihp-sg13g2", spice.corner("tt"))
    print("header without a seed")
    assert "_mismatch" not in text
    assert "seed" not in text


@pytest.mark.parametrize("seed", [0, -1, 2.5])
def test_header_refuses_a_bad_seed(seed):
    with pytest.raises(DesignError, match="mismatch seed"):
        spice.header("ihp-sg13g2", spice.corner("tt"), seed=seed)
    print(f"seed {seed} fails")


@pytest.mark.parametrize("seed", [float("nan"), True], ids=["nan", "true"])
def test_header_refuses_a_seed_that_is_no_number(seed):
    with pytest.raises(DesignError, match="mismatch seed"):
        spice.header("ihp-sg13g2", spice.corner("tt"), seed=seed)
    print(f"seed {seed} fails")


def test_header_with_a_seed_refuses_unknown_kit():
    with pytest.raises(DesignError, match="nokit"):
        spice.header("nokit", spice.corner("tt"), seed=3)
    print("unknown kit fails with a seed too")


# Crossings of the locked corners

def test_crossings_take_the_other_extreme_temperature_at_the_lowest_supply():
    slow_cold, fast_hot = spice.crossings()
    print(slow_cold, fast_hot)

    # slow is ss at 85 C and 1.425 V, fast ff at -40 C and 1.575 V in the locked file
    assert (slow_cold["process"], slow_cold["res"], slow_cold["temp"], slow_cold["vdd"]) == ("ss", "wcs", -40.0, 1.425)
    assert (fast_hot["process"], fast_hot["hbt"], fast_hot["temp"], fast_hot["vdd"]) == ("ff", "bcs", 85.0, 1.425)
    assert spice.corner("fast_hot") == fast_hot
    assert "fast_hot" not in [entry["name"] for entry in spice.corners()]


def test_crossings_need_both_extremes(tmp_path):
    limits = tmp_path / "limits.toml"
    text = spice.LIMITS.read_text()
    limits.write_text(text.replace('name = "fast"', 'name = "quick"'))
    with pytest.raises(DesignError, match="no corner named 'fast' to cross"):
        spice.crossings(limits)
    print("a limits file without a fast corner has no crossings")


def test_lo_drive_of_band_file_is_the_benches():
    """The band file's LO power is plo_dbm at every corner, and each LO input is driven from its source_ohm."""
    lo = load_toml(ROOT / "bands" / "vband.toml")["lo"]
    corners = spice.corners()
    assert corners and all(entry["params"]["plo_dbm"] == lo["power_dbm"] for entry in corners)
    source = f"{lo['source_ohm']:g}"
    benches = [path for path in sorted((ROOT / "benches").glob("*.sp")) if "plo_dbm" in path.read_text()]
    assert len(benches) == 6
    for path in benches:
        text = path.read_text()
        assert f".param e_lo = {{sqrt(8*{source}*p_lo)}}" in text, path.name
        resistors = re.findall(r"^rlo[pn]\d*\s+slo[pn]\d*\s+\S+\s+(\S+)$", text, re.MULTILINE)
        assert len(resistors) >= 2 and set(resistors) == {source}, path.name
