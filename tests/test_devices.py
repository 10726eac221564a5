"""Tests of the device table"""

import dataclasses
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from gismixsizer import cli, devices, model, modelstudy, netlist, quad, spice
from gismixsizer.design import ROOT, Design, DesignError
from gismixsizer.devices import Condition, DeviceError, Geometry
from gismixsizer.modelstudy import StudyError
from gismixsizer.spice import SpiceError

SIZING = ROOT / "sizing" / "vband.toml"
FREQUENCY = 1e6


@pytest.fixture(scope="module")
def design():
    return Design(SIZING)


@pytest.fixture(scope="module")
def plan(design):
    return devices.make_plan(design)


@pytest.fixture(scope="module")
def small_plan(design, plan):
    sized = [geometry for geometry in plan.geometries if geometry.width == design.switch_width]
    return dataclasses.replace(plan, geometries=sized, cm_levels=[design.v_cm])


@pytest.fixture(scope="module")
def typical(plan):
    return next(condition for condition in plan.conditions if condition.corner == "tt")


@pytest.fixture(scope="module")
def fresh_row(small_plan, typical, tmp_path_factory):
    rows = devices.run_condition("tt", typical, small_plan, tmp_path_factory.mktemp("table") / "tt_tt")
    assert len(rows) == 1
    return rows[0]


# Hand decks

def hand_deck(design, condition, gate, analysis):
    """The sized switch alone at mos_tt, drain and source at V_CM and the body on 0."""
    models = Path(os.environ["PDK_ROOT"]) / design.kit / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        "* sized switch, second deck of the table checks",
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        f".temp {condition.temp:g}",
        f"xm d g s 0 sg13_lv_nmos w={design.switch_width / design.halves:g}u l=0.13u ng={design.fingers} "
        f"m={design.halves}",
        f"vg g 0 dc {gate:g} ac 0",
        f"vd d 0 dc {design.v_cm:g} ac 0",
        f"vs s 0 dc {design.v_cm:g} ac 0",
        ".control",
        *analysis,
        ".endc",
        ".end",
    ]) + "\n"


def read_columns(path):
    return [[float(field) for field in line.split()] for line in Path(path).read_text().splitlines() if line.strip()]


def swept_resistance(design, condition, gate, folder):
    """Resistance from the slope of the drain current over a ±1 mV drain sweep around V_CM."""
    low, high = design.v_cm - 1e-3, design.v_cm + 1e-3
    analysis = [f"dc vd {low:.6g} {high:.6g} 0.001", "wrdata sweep.txt i(vd)"]
    spice.run(hand_deck(design, condition, gate, analysis), folder, design.kit, outputs=["sweep.txt"])
    rows = read_columns(Path(folder) / "sweep.txt")

    assert [row[0] for row in rows] == pytest.approx([low, design.v_cm, high], abs=1e-9)
    # ngspice counts a voltage source's current into its positive node, so the drain draws −i(vd)
    return -(high - low) / (rows[-1][1] - rows[0][1])


def ac_capacitance(design, condition, gate, drive, probe, folder):
    """Im(i(probe))/ω with 1 V of AC on one source."""
    analysis = [f"alter {drive} ac = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"wrdata ac.txt i({probe})"]
    spice.run(hand_deck(design, condition, gate, analysis), folder, design.kit, outputs=["ac.txt"])
    rows = read_columns(Path(folder) / "ac.txt")

    assert len(rows) == 1 and rows[0][0] == pytest.approx(FREQUENCY)
    return rows[0][2] / (2 * math.pi * FREQUENCY)


# Second simulations

def test_on_resistance_against_a_drain_sweep(design, typical, fresh_row, tmp_path):
    swept = swept_resistance(design, typical, design.gate_high, tmp_path)
    table = fresh_row[f"ron_{devices.level_name(design.gate_high)}_ohm"]
    print(f"ron: table {table:.6g} ohm, sweep {swept:.6g} ohm")

    assert table == pytest.approx(swept, rel=0.02)


def test_off_resistance_against_a_drain_sweep(design, typical, fresh_row, tmp_path):
    # The drain's own current is what a hold node sees; the source's misses the drain's path to the gate
    swept = swept_resistance(design, typical, design.gate_low, tmp_path)
    print(f"roff: table {fresh_row['roff_ohm']:.6g} ohm, sweep {swept:.6g} ohm")

    assert fresh_row["roff_ohm"] == pytest.approx(swept, rel=0.02)


def test_on_gate_capacitance_against_an_ac_run(design, typical, fresh_row, tmp_path):
    measured = -ac_capacitance(design, typical, design.gate_high, "vg", "vg", tmp_path) * 1e15
    print(f"cgg on: table {fresh_row['cgg_on_ff']:.6g} fF, ac {measured:.6g} fF")

    assert fresh_row["cgg_on_ff"] == pytest.approx(measured, rel=0.02)


# A driven gate reads −cgg and the gate beside a driven source or drain reads +cgs or +cgd
@pytest.mark.parametrize("drive, column, sign", [
    ("vs", "cgs_off_ff", 1.0),
    ("vd", "cgd_off_ff", 1.0),
    ("vg", "cgg_off_ff", -1.0),
], ids=["cgs", "cgd", "cgg"])
def test_off_gate_capacitances_against_ac_runs(design, typical, fresh_row, tmp_path, drive, column, sign):
    measured = sign * ac_capacitance(design, typical, design.gate_low, drive, "vg", tmp_path) * 1e15
    print(f"{column}: table {fresh_row[column]:.6g} fF, ac {measured:.6g} fF")

    assert fresh_row[column] == pytest.approx(measured, rel=0.02)


def test_off_drain_source_capacitance_against_an_ac_run(design, typical, fresh_row, tmp_path):
    measured = ac_capacitance(design, typical, design.gate_low, "vs", "vd", tmp_path)
    print(f"cds off: table {fresh_row['cds_off_ff'] * 1e-15:.4g} F, ac {measured:.4g} F")

    assert fresh_row["cds_off_ff"] * 1e-15 == pytest.approx(measured, abs=1e-18)


# A driven terminal reads its own gate, junction and drain-to-source capacitances
@pytest.mark.parametrize("drive, junction, gate", [
    ("vs", "cjs_ff", "cgs_off_ff"),
    ("vd", "cjd_ff", "cgd_off_ff"),
], ids=["cjs", "cjd"])
def test_junction_capacitances_against_ac_runs(design, typical, fresh_row, tmp_path, drive, junction, gate):
    measured = -ac_capacitance(design, typical, design.gate_low, drive, drive, tmp_path) * 1e15
    table = fresh_row[junction] + fresh_row[gate] + fresh_row["cds_off_ff"]
    print(f"{junction}: table {fresh_row[junction]:.6g} fF, ac less {gate} {measured - fresh_row[gate]:.6g} fF")

    assert table == pytest.approx(measured, rel=0.02)


# Committed table

def test_committed_table_matches_a_fresh_run(design, fresh_row):
    committed = devices.lookup(devices.read_csv(devices.CSV_PATH), "tt", "tt", design.switch_width, design.v_cm)

    assert set(committed) == set(fresh_row)
    for name, value in committed.items():
        if name in devices.TEXT_COLUMNS:
            assert fresh_row[name] == value
        elif name.endswith("_ff"):
            assert fresh_row[name] == pytest.approx(value, rel=1e-4, abs=1e-6), name
        else:
            assert fresh_row[name] == pytest.approx(value, rel=1e-4), name


# γ and rows

@pytest.mark.parametrize("ron, roff, leak, gamma", [
    (50.0, 1e6, 20e3, 5000 / 13),
    (50.0, 40e3, 20e3, 200.0),
    (25.0, 1e18, 20e3, 800.0),
])
def test_gamma_against_hand_calculation(ron, roff, leak, gamma):
    assert devices.gamma(ron, roff, leak) == pytest.approx(gamma, rel=1e-9)


@pytest.mark.parametrize("ron, roff, leak", [
    (0.0, 1e6, 20e3), (50.0, -1e6, 20e3), (50.0, 1e6, 0.0), (math.nan, 1e6, 20e3),
], ids=["zero_ron", "negative_roff", "zero_leak", "nan_ron"])
def test_gamma_refuses_non_positive_resistances(ron, roff, leak):
    with pytest.raises(DeviceError, match="positive resistances"):
        devices.gamma(ron, roff, leak)


def operating_point(gds, cgg=1e-15, cgsol=7e-15, cgdol=6e-15):
    return {"gds": gds, "cgg": cgg, "cgs": 2e-16, "cgd": 3e-16, "cds": 4e-24, "cgsol": cgsol, "cgdol": cgdol,
            "cjs": 2.5e-15, "cjd": 1.5e-15}


def by_level(changes=()):
    """Operating points with a different gds at each gate level and other capacitances at the high level."""
    levels = {
        0.0: operating_point(1 / 40e3),
        1.0: operating_point(1 / 100),
        1.2: operating_point(1 / 50, cgg=11e-15, cgsol=8e-15, cgdol=9e-15),
        1.4: operating_point(1 / 40),
        1.5: operating_point(1 / 25),
    }
    for volts, gds in dict(changes).items():
        levels[volts]["gds"] = gds
    return levels


def test_make_row_takes_each_column_at_its_gate_level(plan):
    row = devices.make_row("tt", Condition("tt", 27.0, 1.5), Geometry(16.0, 2, 4), 0.2, plan, by_level())

    assert set(row) == set(devices.columns(plan))
    assert (row["section"], row["corner"], row["temp_c"], row["vdd_v"], row["vcm_v"]) == ("tt", "tt", 27.0, 1.5, 0.2)
    assert (row["w_um"], row["halves"], row["fingers_per_half"], row["finger_um"]) == (16.0, 2, 4, 2.0)
    assert row["ron_1v0_ohm"] == pytest.approx(100.0, rel=1e-12)
    assert row["ron_1v2_ohm"] == pytest.approx(50.0, rel=1e-12)
    assert row["ron_1v4_ohm"] == pytest.approx(40.0, rel=1e-12)
    assert row["ron_vdd_ohm"] == pytest.approx(25.0, rel=1e-12)
    assert row["roff_ohm"] == pytest.approx(40e3, rel=1e-12)
    assert row["cgs_off_ff"] == pytest.approx(7.2, rel=1e-12)
    assert row["cgd_off_ff"] == pytest.approx(6.3, rel=1e-12)
    assert row["cds_off_ff"] == pytest.approx(4e-9, rel=1e-12)
    assert row["cgg_off_ff"] == pytest.approx(14.0, rel=1e-12)
    assert (row["cjs_ff"], row["cjd_ff"]) == pytest.approx((2.5, 1.5), rel=1e-12)
    assert row["cgg_on_ff"] == pytest.approx(28.0, rel=1e-12)
    assert (row["gate_low_v"], row["gate_on_v"], row["leak_ohm"]) == (0.0, 1.2, 16e3)

    # Two off channels of 40 kohm beside the stated 16 kohm, over 50 ohm
    assert row["gamma"] == pytest.approx(1 / (1 / 20e3 + 1 / 16e3) / 50, rel=1e-12)


@pytest.mark.parametrize("changes, message", [
    ({0.0: 0.0}, "gate low: gds 0 S"),
    ({1.2: -1e-3}, "gate 1.2 V: gds -0.001 S"),
    ({1.5: 0.0}, "gate at VDD: gds 0 S"),
], ids=["off", "on", "vdd"])
def test_make_row_refuses_a_non_positive_gds(plan, changes, message):
    with pytest.raises(DeviceError, match=message):
        devices.make_row("tt", Condition("tt", 27.0, 1.5), Geometry(16.0, 2, 4), 0.2, plan, by_level(changes))


# Failed runs

@pytest.fixture
def kit_without_library(design, tmp_path, monkeypatch):
    """A tree of links to the kit's models without cornerMOSlv.lib, set as PDK_ROOT."""
    source = Path(os.environ["PDK_ROOT"]) / design.kit / "libs.tech" / "ngspice" / "models"
    models = tmp_path / "pdk" / design.kit / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for path in source.iterdir():
        if path.name != "cornerMOSlv.lib":
            (models / path.name).symlink_to(path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return models / "cornerMOSlv.lib"


def test_missing_model_library_fails_naming_it(kit_without_library, small_plan, typical, tmp_path):
    with pytest.raises(DeviceError, match=re.escape(f"model library {kit_without_library} is missing")):
        devices.library(small_plan.kit)
    with pytest.raises(DeviceError, match="cornerMOSlv.lib is missing"):
        devices.deck("tt", typical, small_plan)
    with pytest.raises(DeviceError, match="cornerMOSlv.lib is missing"):
        devices.run_condition("tt", typical, small_plan, tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_unknown_kit_fails_before_any_run(small_plan, typical, tmp_path):
    with pytest.raises(DesignError, match="kit 'nokit' is not installed"):
        devices.library("nokit")
    with pytest.raises(DesignError, match="kit 'nokit' is not installed"):
        devices.run_condition("tt", typical, dataclasses.replace(small_plan, kit="nokit"), tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_unknown_section_fails_the_run(small_plan, typical, tmp_path):
    with pytest.raises(SpiceError, match="ngspice exited"):
        devices.run_condition("nosection", typical, small_plan, tmp_path)
    assert "section definition mos_nosection not found" in (tmp_path / "run.log").read_text()


def test_broken_deck_line_fails_the_run(small_plan, typical, tmp_path):
    deck = devices.deck("tt", typical, small_plan).replace(f" {devices.DEVICE} ", " no_such_device ", 1)
    assert "no_such_device" in deck

    with pytest.raises(SpiceError):
        spice.run(deck, tmp_path, small_plan.kit, outputs=["op.txt"])


# Operating points

LEVELS = [0.0, 1.2]
NAMES = ["xw0c0"]


def op_lines():
    """An op.txt as ngspice prints it, one instance at two gate levels."""
    lines = []
    for volts, gds in zip(LEVELS, (8.249273e-12, 1.6566e-02)):
        lines.append(f"gate {volts:g}")
        values = dict(operating_point(gds), cgg=1.52508e-15)
        lines += [f"@n.xw0c0.nsg13_lv_nmos[{name}] = {values[name]:.6e}" for name in devices.PARAMETERS]
    return lines


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_points_takes_every_level(tmp_path):
    points = devices.read_points(write_lines(tmp_path / "op.txt", op_lines()), LEVELS, NAMES)

    assert set(points) == {(0, "xw0c0"), (1, "xw0c0")}
    assert points[(0, "xw0c0")]["gds"] == 8.249273e-12
    assert points[(1, "xw0c0")]["gds"] == 1.6566e-02
    assert points[(1, "xw0c0")]["cgg"] == 1.52508e-15
    assert set(points[(1, "xw0c0")]) == set(devices.PARAMETERS)


@pytest.mark.parametrize("row, line, message", [
    (3, "@n.xw0c0.nsg13_lv_nmos[cgs] = 2.0e-16.5", "op.txt:4: unparsed line"),
    (3, "Warning: singular matrix", "op.txt:4: unparsed line"),
    (3, "@n.xw9c9.nsg13_lv_nmos[cgs] = 2.0e-16", "op.txt:4: unparsed line"),
    (3, "@n.xw0c0.nsg13_lv_nmos[vth] = 0.4", "op.txt:4: unparsed line"),
    (0, None, "op.txt:1: unparsed line"),
    (3, "@n.xw0c0.nsg13_lv_nmos[gds] = 8.249273e-12", "op.txt:4: gds of xw0c0 given twice"),
    (8, "gate 1.4", "op.txt:9: gate level 1.4 V out of order"),
    (0, "gate 1.2", "op.txt:1: gate level 1.2 V out of order"),
    (3, None, "no cgs of xw0c0 at gate 0 V"),
    (19, None, "no cjd of xw0c0 at gate 1.2 V"),
    (3, "@n.xw0c0.nsg13_lv_nmos[cgs] = nan", "op.txt:4: non-finite value"),
    (3, "@n.xw0c0.nsg13_lv_nmos[cgs] = inf", "op.txt:4: non-finite value"),
], ids=["garbled_number", "text", "unknown_instance", "unknown_parameter", "value_before_gate", "twice",
        "level_out_of_order", "first_level_wrong", "missing_parameter", "missing_last", "nan", "inf"])
def test_read_points_refuses_garbled_files(tmp_path, row, line, message):
    lines = op_lines()
    if line is None:
        del lines[row]
    else:
        lines[row] = line

    with pytest.raises(DeviceError, match=message):
        devices.read_points(write_lines(tmp_path / "op.txt", lines), LEVELS, NAMES)


def test_read_points_refuses_an_extra_level(tmp_path):
    lines = op_lines() + ["gate 1.4"]

    with pytest.raises(DeviceError, match="op.txt:21: gate level 1.4 V out of order"):
        devices.read_points(write_lines(tmp_path / "op.txt", lines), LEVELS, NAMES)


def test_read_points_refuses_a_missing_file(tmp_path):
    with pytest.raises(DeviceError, match="op.txt: no such file"):
        devices.read_points(tmp_path / "op.txt", LEVELS, NAMES)


# Worst values

@pytest.mark.parametrize("values, largest, expected", [
    ((1.0, 2.0), True, 1),
    ((2.0, 1.0), True, 0),
    ((1.0, 2.0), False, 0),
    ((2.0, 1.0), False, 1),
    ((2.0, 2.0), True, 0),
    ((2.0, 2.0), False, 0),
], ids=["largest_last", "largest_first", "least_first", "least_last", "tie_largest", "tie_least"])
def test_worst_in_either_order(values, largest, expected):
    rows = [{"section": section, "corner": "tt", "gamma": value} for section, value in zip(("tt", "ss"), values)]

    assert devices.worst(rows, "gamma", largest=largest) is rows[expected]


@pytest.mark.parametrize("value", [math.nan, math.inf, None, True, "2.0"], ids=["nan", "inf", "none", "bool", "text"])
@pytest.mark.parametrize("largest", [True, False], ids=["largest", "least"])
def test_worst_refuses_a_value_that_is_not_finite(value, largest):
    rows = [{"section": "tt", "corner": "tt", "gamma": 2.0}, {"section": "ss", "corner": "slow", "gamma": value}]

    with pytest.raises(DeviceError, match="ss at slow has no finite gamma"):
        devices.worst(rows, "gamma", largest=largest)


def test_worst_refuses_a_missing_value_and_no_rows():
    with pytest.raises(DeviceError, match="ss at slow has no finite gamma"):
        devices.worst([{"section": "tt", "corner": "tt", "gamma": 2.0}, {"section": "ss", "corner": "slow"}], "gamma")
    with pytest.raises(DeviceError, match="no rows"):
        devices.worst([], "gamma")


# Fingering

@pytest.mark.parametrize("width, target, bounds, fingers", [
    (16.0, 2.0, (2, 8), 4),
    (10.0, 2.0, (2, 8), 2),
    (1.0, 2.0, (2, 8), 2),
    (12.0, 2.5, (2, 8), 2),
    (10.8, 2.25, (2, 8), 2),
    (16.0, 100.0, (2, 8), 2),
    (16.0, 0.01, (2, 8), 8),
    (16.0, 2.0, (5, 8), 5),
    (16.0, 2.0, (2, 3), 2),
], ids=["sized", "third_off_grid", "narrow", "tie", "tie_inexact", "clamp_low", "clamp_high", "bounds_above",
        "bounds_below"])
def test_fingering_picks_the_nearest_finger_on_grid(width, target, bounds, fingers):
    assert devices.fingering(width, 2, target, bounds) == Geometry(width, 2, fingers)


@pytest.mark.parametrize("width, halves, target, bounds, message", [
    (0.22, 2, 2.0, (2, 8), "W = 0.22 um can't be split"),
    (1.0, 2, 2.0, (3, 4), "W = 1 um can't be split"),
    (0.0, 2, 2.0, (2, 8), "no fingering"),
    (16.0, 0, 2.0, (2, 8), "no fingering"),
    (16.0, 2, 0.0, (2, 8), "no fingering"),
    (16.0, 2, 2.0, (0, 8), "no fingering"),
    (16.0, 2, 2.0, (8, 2), "no fingering"),
], ids=["no_count_on_grid", "none_in_bounds", "zero_width", "no_halves", "zero_target", "zero_bound",
        "bounds_reversed"])
def test_fingering_refuses_a_width_it_cannot_split(width, halves, target, bounds, message):
    with pytest.raises(DeviceError, match=message):
        devices.fingering(width, halves, target, bounds)


def copy_sizing(tmp_path, old, new):
    text = SIZING.read_text().replace('band = "bands/vband.toml"', f'band = "{ROOT / "bands" / "vband.toml"}"')
    assert old in text
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace(old, new))
    return path


def test_plan_refuses_a_sizing_the_table_draws_otherwise(tmp_path):
    path = copy_sizing(tmp_path, "switch_width_um = 16.0\nhalves = 2\nfingers_per_half = 4",
                       "switch_width_um = 10.0\nhalves = 2\nfingers_per_half = 3")

    with pytest.raises(DesignError, match="3 fingers per half differ from the 4 that the table draws for W = 10 um"):
        devices.make_plan(Design(path))


def test_conditions_put_27_degrees_first():
    corners = [{"name": "slow", "temp": 85.0, "vdd": 1.425}, {"name": "tt", "temp": 27.0, "vdd": 1.5}]
    assert devices.conditions(corners, 1.5) == [Condition("tt", 27.0, 1.5), Condition("slow", 85.0, 1.425)]

    hot = [{"name": "slow", "temp": 85.0, "vdd": 1.425}]
    assert devices.conditions(hot, 1.5) == [Condition("nominal", 27.0, 1.5), Condition("slow", 85.0, 1.425)]
    with pytest.raises(DeviceError, match="no corners"):
        devices.conditions([], 1.5)


# CSV

def table_row(**changes):
    """A row of the sized switch at tt, in six significant digits as the CSV holds them."""
    row = {
        "section": "tt", "corner": "tt", "temp_c": 27.0, "vdd_v": 1.5, "vcm_v": 0.2, "w_um": 16.0, "length_um": 0.13,
        "halves": 2, "fingers_per_half": 4, "finger_um": 2.0, "gate_low_v": 0.0, "ron_1v0_ohm": 108.59, "ron_1v2_ohm": 60.3646,
        "ron_1v4_ohm": 43.3434, "ron_vdd_ohm": 38.6966, "roff_ohm": 1.21223e11, "cgs_off_ff": 7.10275,
        "cgd_off_ff": 7.10275, "cds_off_ff": -1.55272e-08, "cgg_off_ff": 15.7299, "cjs_ff": 4.64, "cjd_ff": 3.32,
        "gate_on_v": 1.2,
        "cgg_on_ff": 26.6991, "leak_ohm": 16000.0, "gamma": 331.32,
    }
    row.update(changes)
    return row


def two_rows():
    return [table_row(), table_row(section="ss", corner="slow", temp_c=85.0, vdd_v=1.425, ron_1v2_ohm=72.0257,
                                   gamma=277.72)]


def write_table(path, rows, names):
    return devices.write_csv(path, rows, ["table of the tests", "second header line"], names)


def test_csv_round_trip_keeps_every_row(plan, tmp_path):
    rows = two_rows()
    path = write_table(tmp_path / "devices.csv", rows, devices.columns(plan))

    assert devices.read_csv(path) == rows


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(",60.3646,", ",60.36.46,"), r"devices.csv:4: unparsed ron_1v2_ohm '60.36.46'"),
    (lambda text: text.replace(",331.32\n", ",nan\n"), r"devices.csv:4: non-finite gamma"),
    (lambda text: text.replace("\ntt,tt,", "\n,tt,"), r"devices.csv:4: empty section"),
    (lambda text: text.replace(",2,4,2,", ",2,4.0,2,"), r"devices.csv:4: unparsed fingers_per_half '4.0'"),
    (lambda text: text.replace(",331.32\n", "\n"), r"devices.csv:4: 25 fields, expected 26"),
    (lambda text: text.replace(",gamma\n", "\n").replace(",331.32\n", "\n").replace(",277.72\n", "\n"),
     r"missing \['gamma'\]"),
    (lambda text: text.replace(",gamma\n", ",gamma,colour\n").replace(",331.32\n", ",331.32,red\n")
     .replace(",277.72\n", ",277.72,red\n"), r"unknown \['colour'\]"),
    (lambda text: text.replace("ron_vdd_ohm,", "").replace(",38.6966,", ",", 2), r"devices.csv:3: columns"),
    (lambda text: text.replace("ron_1v4_ohm", "ron_1v2_ohm"), r"devices.csv:3: columns"),
    (lambda text: "\n".join(line for line in text.splitlines() if line.startswith("#")) + "\n", "no header line"),
    (lambda text: "\n".join(text.splitlines()[:3]) + "\n", "devices.csv: no rows"),
], ids=["garbled", "nan", "empty_text", "count_as_float", "too_few_fields", "missing_column", "unknown_column",
        "no_ron_at_vdd", "column_twice", "no_header", "no_rows"])
def test_read_csv_refuses_garbled_tables(plan, tmp_path, edit, message):
    path = write_table(tmp_path / "devices.csv", two_rows(), devices.columns(plan))
    path.write_text(edit(path.read_text()))

    with pytest.raises(DeviceError, match=message):
        devices.read_csv(path)


def test_read_csv_refuses_a_missing_file(tmp_path):
    with pytest.raises(DeviceError, match="devices.csv: no such file"):
        devices.read_csv(tmp_path / "devices.csv")


def test_lookup_needs_exactly_one_row():
    rows = two_rows()

    assert devices.lookup(rows, "ss", "slow", 16.0, 0.2) is rows[1]
    with pytest.raises(DeviceError, match="0 rows at mos_ff, fast"):
        devices.lookup(rows, "ff", "fast", 16.0, 0.2)
    with pytest.raises(DeviceError, match="0 rows at mos_tt, tt, W = 16 um, V_CM = 0.25 V"):
        devices.lookup(rows, "tt", "tt", 16.0, 0.25)
    with pytest.raises(DeviceError, match="2 rows at mos_tt, tt"):
        devices.lookup(rows + [table_row(gamma=300.0)], "tt", "tt", 16.0, 0.2)


# Sized switch in the model study

def corner_rows(gammas, **changes):
    """One row of the sized switch at each locked corner, with its section and its temperature and supply."""
    return [table_row(section=entry["process"], corner=entry["name"], temp_c=entry["temp"], vdd_v=entry["vdd"],
                      gamma=gamma, **changes) for entry, gamma in zip(spice.corners(), gammas)]


@pytest.mark.parametrize("lesser", [0, 1], ids=["first", "second"])
def test_switch_rows_take_each_corner_and_the_least_gamma(design, lesser):
    extra = [table_row(section="sf", corner="slow", temp_c=85.0, vdd_v=1.425, gamma=290.0),
             table_row(section="fs", corner="fast", temp_c=-40.0, vdd_v=1.575, gamma=290.0)]
    extra[lesser]["gamma"] = 280.0
    rows = corner_rows([331.0, 307.0, 343.0]) + extra + [table_row(vcm_v=0.5, gamma=90.0)]

    switch = modelstudy.switch_rows(design, rows, spice.corners())
    assert list(switch.rows) == ["tt", "slow", "fast"]
    assert [switch.rows[name] for name in ("tt", "slow", "fast")] == rows[:3]
    assert switch.least is extra[lesser]


@pytest.mark.parametrize("column, value", [
    ("fingers_per_half", 3),
    ("halves", 4),
    ("leak_ohm", 30000.0),
    ("gate_low_v", 0.1),
    ("gate_on_v", 1.4),
])
def test_switch_rows_refuse_a_table_of_another_sizing(design, column, value):
    rows = corner_rows([331.0, 307.0, 343.0])
    rows[1][column] = value

    with pytest.raises(StudyError, match=f"row at slow differs from the sizing in {column} "):
        modelstudy.switch_rows(design, rows, spice.corners())


def test_switch_rows_refuse_a_table_of_other_corners(design):
    rows = corner_rows([331.0, 307.0, 343.0])
    rows[2]["vdd_v"] = 1.5

    with pytest.raises(StudyError, match="row at fast differs from the sizing in vdd_v"):
        modelstudy.switch_rows(design, rows, spice.corners())
    with pytest.raises(DeviceError, match="0 rows at mos_ff, fast"):
        modelstudy.switch_rows(design, rows[:2], spice.corners())


def test_switch_rows_refuse_a_table_of_another_length(design):
    with pytest.raises(StudyError, match="length"):
        modelstudy.switch_rows(quad.variant(design, length=0.15), corner_rows([331.0, 307.0, 343.0]), spice.corners())


def test_model_command_reports_a_missing_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(devices, "CSV_PATH", tmp_path / "devices.csv")

    assert cli.main(["model", "--sizing", str(SIZING)]) == 2
    assert "devices.csv: no such file" in capsys.readouterr().err


# Conductance sweep

CASE = Path(__file__).parent / "cases" / "devices_conductance.csv"


@pytest.mark.parametrize("vdd, count", [(1.5, 61), (1.425, 58), (1.575, 64), (1.51, 62)],
                         ids=["tt", "slow", "fast", "off_grid"])
def test_sweep_levels_run_from_zero_to_vdd(vdd, count):
    volts = devices.sweep_levels(Condition("tt", 27.0, vdd))
    print(f"sweep to {vdd:g} V: {len(volts)} levels, last {volts[-1]:g} V")

    assert len(volts) == count
    assert volts[0] == 0.0
    assert volts[-1] == pytest.approx(vdd, abs=1e-12)
    assert np.diff(volts[:-1]) == pytest.approx(0.025, abs=1e-12)
    assert volts[-1] > volts[-2]


def test_sweep_levels_refuse_a_supply_of_zero():
    with pytest.raises(DeviceError, match="no gate sweep up to a supply of 0 V"):
        devices.sweep_levels(Condition("tt", 27.0, 0.0))


def test_deck_sweeps_only_the_sized_switch(design, plan, typical):
    name = devices.sized_instance(plan)
    geometry = plan.geometries[int(re.match(r"xw(\d+)c", name).group(1))]
    lines = devices.deck("tt", typical, plan).splitlines()
    prints = [line for line in lines if line.startswith("print") and "sweep.txt" in line]
    print(f"sized instance {name}, {len(prints)} sweep prints")

    assert (geometry.width, geometry.fingers) == (design.switch_width, design.fingers)
    assert f"{name} cm{plan.cm_levels.index(design.v_cm)} g " in "\n".join(lines)
    assert prints == [f"print @n.{name}.nsg13_lv_nmos[gds] >> sweep.txt"] * len(devices.sweep_levels(typical))
    assert sum("> sweep.txt" in line and ">>" not in line for line in lines) == 1


def test_sized_instance_refuses_a_plan_without_the_sized_switch(small_plan):
    with pytest.raises(DeviceError, match="no switch of W = 16 um at V_CM = 0.2 V"):
        devices.sized_instance(dataclasses.replace(small_plan, cm_levels=[0.5]))


def sweep_lines(condition, name="xw0c0"):
    """A sweep.txt as ngspice prints it, with gds rising by 1 mS a level."""
    lines = []
    for index, volts in enumerate(devices.sweep_levels(condition)):
        lines += [f"gate {volts:.6g}", f"@n.{name}.nsg13_lv_nmos[gds] = {(index + 1) * 1e-3:.6e}"]
    return lines


def test_read_sweep_takes_gds_at_every_level(small_plan, tmp_path):
    condition = Condition("slow", 85.0, 1.425)
    rows = devices.read_sweep(write_lines(tmp_path / "sweep.txt", sweep_lines(condition)), "ss", condition,
                              small_plan)
    print(f"read {len(rows)} sweep rows")

    assert len(rows) == 58
    assert rows[0] == {"section": "ss", "condition": "slow", "temp_c": 85.0, "vdd_v": 1.425, "vcm_v": 0.2,
                       "w_um": 16.0, "gate_v": 0.0, "conductance_s": 1e-3}
    assert (rows[-1]["gate_v"], rows[-1]["conductance_s"]) == (1.425, pytest.approx(58e-3, rel=1e-12))
    assert set(rows[0]) == set(devices.SWEEP_COLUMNS)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-2], "no gds of xw0c0 at gate 1.425 V"),
    (lambda lines: lines[:4] + lines[6:], "sweep.txt:5: gate level 0.075 V out of order"),
    (lambda lines: [line.replace("xw0c0", "xw1c0") for line in lines], "sweep.txt:2: unparsed line"),
    (lambda lines: lines[:1] + ["@n.xw0c0.nsg13_lv_nmos[cgg] = 1e-15"] + lines[1:], "sweep.txt:2: unparsed line"),
], ids=["last_missing", "level_missing", "other_instance", "other_parameter"])
def test_read_sweep_refuses_a_broken_sweep(small_plan, tmp_path, edit, message):
    condition = Condition("slow", 85.0, 1.425)
    path = write_lines(tmp_path / "sweep.txt", edit(sweep_lines(condition)))

    with pytest.raises(DeviceError, match=message):
        devices.read_sweep(path, "ss", condition, small_plan)


@pytest.fixture(scope="module")
def fresh_sweep(small_plan, typical, tmp_path_factory):
    """The table's row of the sized switch at tt and its gate sweep, from one fresh deck."""
    folder = tmp_path_factory.mktemp("sweep") / "tt_tt"
    rows = devices.run_condition("tt", typical, small_plan, folder)
    return rows[0], devices.read_sweep(folder / "sweep.txt", "tt", typical, small_plan)


def test_fresh_sweep_meets_the_table_at_its_levels(design, typical, fresh_sweep):
    row, sweep = fresh_sweep
    volts = np.array([entry["gate_v"] for entry in sweep])
    conductance = np.array([entry["conductance_s"] for entry in sweep])
    at = {level: conductance[np.isclose(volts, level, atol=1e-9)] for level in (0.0, design.gate_high, typical.vdd)}
    print(f"sweep: {len(sweep)} levels, {at[0.0][0]:.4g} S at 0 V, {at[design.gate_high][0]:.6g} S at "
          f"{design.gate_high:g} V, {at[typical.vdd][0]:.6g} S at VDD")

    assert volts == pytest.approx(devices.sweep_levels(typical), abs=1e-12)
    assert all(len(found) == 1 for found in at.values())
    assert at[0.0][0] == pytest.approx(1 / row["roff_ohm"], rel=1e-6)
    assert at[design.gate_high][0] == pytest.approx(1 / row[f"ron_{devices.level_name(design.gate_high)}_ohm"],
                                                    rel=1e-6)
    assert at[typical.vdd][0] == pytest.approx(1 / row["ron_vdd_ohm"], rel=1e-6)
    assert np.all(np.diff(conductance) > 0)


def test_committed_sweep_matches_a_fresh_run(fresh_sweep):
    volts, conductance = devices.conductance_sweep(devices.CONDUCTANCE_PATH, "tt", "tt")
    fresh = fresh_sweep[1]
    print(f"committed sweep: {len(volts)} levels against {len(fresh)} fresh")

    assert volts == pytest.approx([entry["gate_v"] for entry in fresh], abs=1e-9)
    assert conductance == pytest.approx([entry["conductance_s"] for entry in fresh], rel=1e-4)


def test_committed_sweep_covers_every_section_and_condition(plan):
    lines = devices.CONDUCTANCE_PATH.read_text().splitlines()
    assert lines[0].startswith(f"# Generated by {devices.COMMAND} from ") and "do not edit" in lines[0]

    count = 0
    for section in devices.SECTIONS:
        for condition in plan.conditions:
            volts, conductance = devices.conductance_sweep(devices.CONDUCTANCE_PATH, section, condition.corner)
            print(f"committed sweep of mos_{section} at {condition.corner}: {len(volts)} levels up to {volts[-1]:g} V")
            assert volts == pytest.approx(devices.sweep_levels(condition), abs=1e-9)
            assert np.all(conductance > 0)
            count += len(volts)
    assert count == sum(not line.startswith("#") for line in lines) - 1


# Conductance file

def test_conductance_sweep_reads_a_known_file():
    volts, conductance = devices.conductance_sweep(CASE, "tt", "tt")
    print(f"tt: {volts.tolist()}")

    assert list(volts) == [0.0, 0.5, 1.2, 1.5]
    assert list(conductance) == [8.24927e-12, 1.25e-05, 0.016566, 0.0258421]

    volts, conductance = devices.conductance_sweep(CASE, "ss", "slow")
    print(f"ss at slow: {volts.tolist()}")

    assert list(volts) == [0.0, 0.475, 0.95, 1.425]
    assert list(conductance) == [3.5e-10, 2.5e-06, 0.00625, 0.01875]


def test_conductance_sweep_checks_a_given_width_and_channel_level():
    volts, _ = devices.conductance_sweep(CASE, "tt", "tt", width=16.0, v_cm=0.2)
    assert list(volts) == [0.0, 0.5, 1.2, 1.5]
    with pytest.raises(DeviceError, match=r"w_um \[16.0\], not 16.01 um"):
        devices.conductance_sweep(CASE, "tt", "tt", width=16.01)
    with pytest.raises(DeviceError, match=r"vcm_v \[0.2\], not 0.201 V"):
        devices.conductance_sweep(CASE, "ss", "slow", v_cm=0.201)


def test_conductance_sweep_refuses_a_missing_file(tmp_path):
    with pytest.raises(DeviceError, match="devices_conductance.csv: no such file"):
        devices.conductance_sweep(tmp_path / "devices_conductance.csv", "tt", "tt")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(",0.0165660\n", ",0.01656.60\n"), r"csv:5: unparsed conductance_s '0.01656.60'"),
    (lambda text: text.replace(",16,1.2,", ",16,high,"), r"csv:5: unparsed gate_v 'high'"),
    (lambda text: text.replace(",0.00625\n", ",nan\n"), r"csv:9: non-finite conductance_s"),
    (lambda text: text.replace(",16,0.95,", ",16,"), r"csv:9: 7 fields, expected 8"),
    (lambda text: text.replace(",0.0165660\n", ",0.0165660,1\n"), r"csv:5: 9 fields, expected 8"),
    (lambda text: text.replace("\ntt,tt,27,1.5,0.2,16,0.5,", "\n,tt,27,1.5,0.2,16,0.5,"), r"csv:4: empty section"),
    (lambda text: text.replace(",conductance_s\n", ",gds\n"), r"csv:2: columns"),
    (lambda text: text.splitlines()[0] + "\n", "no header line"),
], ids=["garbled_number", "text", "nan", "too_few_fields", "too_many_fields", "empty_section", "wrong_header",
        "no_header"])
@pytest.mark.parametrize("section, condition", [("tt", "tt"), ("ss", "slow")], ids=["tt", "slow"])
def test_conductance_sweep_refuses_a_garbled_line(tmp_path, edit, message, section, condition):
    # A garbled line fails every read, also one of another section
    path = tmp_path / "devices_conductance.csv"
    path.write_text(edit(CASE.read_text()))

    with pytest.raises(DeviceError, match=message):
        devices.conductance_sweep(path, section, condition)


@pytest.mark.parametrize("section, condition", [("ff", "tt"), ("tt", "slow"), ("ss", "fast"), ("nosection", "tt")],
                         ids=["section", "condition_of_section", "condition", "unknown_section"])
def test_conductance_sweep_refuses_a_missing_sweep(section, condition):
    with pytest.raises(DeviceError, match=f"0 rows of mos_{section} at {condition}"):
        devices.conductance_sweep(CASE, section, condition)


def test_conductance_sweep_takes_two_rows_and_refuses_one(tmp_path):
    # tt keeps its rows at 0 and 1.5 V and ss at slow its row at 0 V alone
    lines = CASE.read_text().splitlines()
    dropped = (",16,0.5,", ",16,1.2,", ",16,0.475,", ",16,0.95,", ",16,1.425,")
    kept = [line for line in lines if not any(field in line for field in dropped)]
    assert len(kept) == len(lines) - 5
    path = tmp_path / "devices_conductance.csv"
    path.write_text("\n".join(kept) + "\n")

    volts, conductance = devices.conductance_sweep(path, "tt", "tt")
    print(f"two rows: {volts.tolist()} V, {conductance.tolist()} S")
    assert list(volts) == [0.0, 1.5]
    assert list(conductance) == [8.24927e-12, 0.0258421]
    with pytest.raises(DeviceError, match="1 rows of mos_ss at slow, need two or more"):
        devices.conductance_sweep(path, "ss", "slow")
    print("one row refused")

    # The two rows are linear in the gate, so under a 0 to 1.2 V trapezoid of d = 0.4 and 6 ps ramps the
    # conductance keeps the gate's shape: rise 6 ps and d = 0.399938 on the model's grid, as in
    # tests/test_model.py::test_conduction_window_takes_a_table_of_two_rows
    duty, rise = model.switch_conduction_window(0.4, 6e-12, 19e9, 0.0, 1.2, "tt", "tt", path=path)
    print(f"conduction window through two rows: d = {duty:.6f}, rise {rise * 1e12:.4f} ps")
    assert duty == pytest.approx(0.399938, abs=1e-6)
    assert rise * 1e12 == pytest.approx(6.0, rel=1e-6)


@pytest.mark.parametrize("old, new", [
    ("16,0.5,1.25e-05\ntt,tt,27,1.5,0.2,16,1.2,0.0165660", "16,1.2,0.0165660\ntt,tt,27,1.5,0.2,16,0.5,1.25e-05"),
    (",16,0.5,1.25e-05", ",16,0,1.25e-05"),
    (",16,1.5,0.0258421", ",16,1.2,0.0258421"),
], ids=["swapped", "repeated_first", "repeated_last"])
def test_conductance_sweep_refuses_gate_volts_that_do_not_rise(tmp_path, old, new):
    text = CASE.read_text()
    assert text.count(old) == 1
    path = tmp_path / "devices_conductance.csv"
    path.write_text(text.replace(old, new))

    with pytest.raises(DeviceError, match="gate volts of mos_tt at tt do not rise"):
        devices.conductance_sweep(path, "tt", "tt")
    assert len(devices.conductance_sweep(path, "ss", "slow")[0]) == 4


# Conductance sweep against the hold node

@pytest.fixture(scope="module")
def typical_hold(design, tmp_path_factory):
    cells = netlist.render("vband_switch_quad.spice.j2", netlist.quad_context(design))
    return modelstudy.hold_node(design, "tt", tmp_path_factory.mktemp("hold") / "hold", cells)


def test_committed_sweep_against_the_hold_node(design, typical_hold):
    # The hold deck sweeps LOP with LON held low. IFP joins switch 1 (RFP-IFP, on LOP) and switch 4
    # (RFN-IFP, on LON), so at the high level the node sees one switch on and one off in parallel.
    volts, conductance = devices.conductance_sweep(devices.CONDUCTANCE_PATH, "tt", "tt")
    on = conductance[np.isclose(volts, design.gate_high, atol=1e-9)]
    off = conductance[np.isclose(volts, design.gate_low, atol=1e-9)]
    assert len(on) == len(off) == 1
    assert typical_hold.gate_volts[-1] == pytest.approx(design.gate_high, abs=1e-9)
    table = on[0] + off[0]
    node = typical_hold.conductance[-1]
    print(f"conductance at {design.gate_high:g} V: sweep {on[0]:.6g} S on plus {off[0]:.4g} S off = {table:.6g} S, "
          f"hold node {node:.6g} S, {(node / table - 1) * 100:+.3f} %")

    assert table == pytest.approx(node, rel=0.02)


def test_model_reads_the_sweep_as_the_hold_node_gives_it(design, typical_hold):
    # A gate trapezoid of d = 0.16 with a 5 ps ramp: read through the committed sweep of one switch and
    # through the hold node's own sweep, whose off switch adds only 8 pS, the conduction window agrees
    by_table = model.switch_conduction_window(0.16, 5e-12, design.f_lo, design.gate_low, design.gate_high, "tt", "tt")
    by_node = model.conduction_window(0.16, 5e-12, design.f_lo, design.gate_low, design.gate_high,
                                      typical_hold.gate_volts, typical_hold.conductance)
    print(f"conduction window by table d = {by_table[0]:.4f}, {by_table[1] * 1e12:.3f} ps; by hold node "
          f"d = {by_node[0]:.4f}, {by_node[1] * 1e12:.3f} ps")
    assert by_table[0] == pytest.approx(by_node[0], abs=2e-3)
    assert by_table[1] * 1e12 == pytest.approx(by_node[1] * 1e12, rel=0.02)


def test_model_refuses_a_sweep_of_no_such_condition(design):
    with pytest.raises(devices.DeviceError):
        model.switch_conduction_window(0.16, 5e-12, design.f_lo, design.gate_low, design.gate_high, "tt", "nocondition")
    print("a condition that the sweep lacks fails")
