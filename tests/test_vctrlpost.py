"""Figures of the VCTRL bench"""

import dataclasses
import math
import shutil

import pytest
import synthetic_decks

from gismixsizer import measure, pulsepost, vctrlpost
from gismixsizer.design import ROOT

DECK = synthetic_decks.CASES / "vctrl_synthetic.cir"
BENCH = ROOT / "benches" / "vctrl.sp"
PARAMETERS = {"f_rf": 58e9, "f_lo": 19e9, "f_if": 1e9, "e_rf": 0.02, "vctrl_low": 0.7, "vctrl_high": 1.5,
              "vctrl": 1.5}
SOURCE_OHM = 100.0
EMF = 0.02


def gain(differential):
    return 20 * math.log10(2 * differential / EMF)


def shifted(record, start, stop, offset):
    """The record with VCTRL moved by offset volts between start and stop."""
    time = record.time
    vctrl = record.waves["v(vctrl)"] + offset * ((time > start) & (time <= stop))
    return dataclasses.replace(record, waves=dict(record.waves, **{"v(vctrl)": vctrl}))


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    return synthetic_decks.run_case("vctrl_synthetic", tmp_path_factory.mktemp("synthetic"), "vctrl.raw")


@pytest.fixture(scope="module")
def record(synthetic):
    return pulsepost.load(synthetic, PARAMETERS, vctrlpost.SIGNALS)


@pytest.fixture(scope="module")
def plan():
    return vctrlpost.schedule(DECK, PARAMETERS)


@pytest.fixture(scope="module")
def measured(record, plan):
    return vctrlpost.figures(record, SOURCE_OHM, plan, PARAMETERS["vctrl"])


# Step plan

def test_schedule_of_the_synthetic_deck(plan):
    print(f"plan {plan}")

    # Steps end at 4, 4 + 3 and 4 + 6 ns, at 1.5 V and then (1.5 - 0.7) / 2 = 0.4 V lower each
    assert [end for end, _ in plan] == pytest.approx([4e-9, 7e-9, 10e-9], rel=1e-9)
    assert [vctrl for _, vctrl in plan] == pytest.approx([1.5, 1.1, 0.7], abs=1e-12)


def test_schedule_of_the_bench_holds_the_sizing():
    plan = vctrlpost.schedule(BENCH, PARAMETERS | {"vctrl": 1.2})
    print(f"bench plan of {len(plan)} steps, last ending at {plan[-1][0]:.3g} s")

    # Nine steps of 0.1 V down from 1.5 V, ending at 6 + 8 * 23 = 190 ns of the fine transient, so 1.2 V is step 4
    assert len(plan) == 9
    assert plan[0][0] == pytest.approx(6e-9, rel=1e-9)
    assert plan[-1][0] == pytest.approx(190e-9, rel=1e-9)
    assert [vctrl for _, vctrl in plan] == pytest.approx([1.5 - 0.1 * index for index in range(9)], abs=1e-12)
    assert plan[3][1] == pytest.approx(1.2, abs=1e-12)


def test_schedule_without_steps_fails(tmp_path):
    deck = tmp_path / "vctrl.sp"
    deck.write_text("* no steps\n.param t_first = 4n\n.param t_hold = 3n\n.end\n")
    with pytest.raises(measure.MeasureError, match="vctrl_steps"):
        vctrlpost.schedule(deck, PARAMETERS)
    print("deck without vctrl_steps fails")


def test_schedule_of_one_step_fails(tmp_path):
    deck = tmp_path / "vctrl.sp"
    deck.write_text(DECK.read_text().replace(".param vctrl_steps = 3", ".param vctrl_steps = 1"))
    with pytest.raises(measure.MeasureError, match="at least 2"):
        vctrlpost.schedule(deck, PARAMETERS)
    print("one step fails")


def test_schedule_with_a_garbled_step_time_fails(tmp_path):
    deck = tmp_path / "vctrl.sp"
    deck.write_text(DECK.read_text().replace(".param t_hold = 3n", ".param t_hold = 3nx!"))
    with pytest.raises(measure.MeasureError, match="t_hold|SPICE number"):
        vctrlpost.schedule(deck, PARAMETERS)
    print("garbled t_hold fails")


def test_garbled_raw_fails(tmp_path, synthetic):
    garbled = tmp_path / "vctrl.raw"
    garbled.write_bytes(synthetic.read_bytes()[:300] + b"\x00garbled")
    with pytest.raises(measure.MeasureError):
        pulsepost.load(garbled, PARAMETERS, vctrlpost.SIGNALS)
    print("garbled raw fails")


def test_schedule_without_vctrl_low_fails():
    parameters = {name: value for name, value in PARAMETERS.items() if name != "vctrl_low"}
    with pytest.raises(measure.MeasureError, match="vctrl_low is missing"):
        vctrlpost.schedule(DECK, parameters)
    print("missing vctrl_low fails")


# Figures of the synthetic waveforms

def test_steps_against_hand_calculation(measured):
    values = measured.values
    print(", ".join(f"step {index} {values[f'vctrl_{index}_v']:.4f} V {values[f'gain_{index}_db']:.4f} dB"
                    for index in (1, 2, 3)))

    # 2, 3 and 1 mV of differential IF against 20 mV of EMF: -13.98, -10.46 and -20.00 dB
    for index, (vctrl, differential) in enumerate([(1.5, 2e-3), (1.1, 3e-3), (0.7, 1e-3)], start=1):
        assert values[f"gain_{index}_db"] == pytest.approx(gain(differential), abs=0.01), index
        assert values[f"vctrl_{index}_v"] == pytest.approx(vctrl, abs=1e-6), index

    # Trapezoids and supply of the conversion deck on every step
    for index in (1, 2, 3):
        assert values[f"lop_duty_{index}"] == pytest.approx(0.2, abs=1e-6)
        assert values[f"lop_rise_{index}_ps"] == pytest.approx(8.0, abs=1e-6)
        assert values[f"current_{index}_ma"] == pytest.approx(4.2, abs=1e-6)
    assert all(result.ok for result in measured.judged.values())
    assert not measured.faults


def test_best_and_sizing_against_hand_calculation(measured):
    values = measured.values
    print(f"best {values['best_vctrl_v']:.4f} V at {values['best_gain_db']:.4f} dB, "
          f"sizing {values['sizing_gain_db']:.4f} dB, margin {values['best_margin_db']:.4f} dB")

    # Best at the middle step, 1.1 V and -10.46 dB
    assert values["best_vctrl_v"] == pytest.approx(1.1, abs=1e-6)
    assert values["best_gain_db"] == pytest.approx(gain(3e-3), abs=0.01)

    # Sizing at 1.5 V holds -13.98 dB, so the margin is 20 log10(3 / 2) = 3.52 dB
    assert values["sizing_vctrl_v"] == 1.5
    assert values["sizing_gain_db"] == pytest.approx(gain(2e-3), abs=0.01)
    assert values["best_margin_db"] == pytest.approx(20 * math.log10(3 / 2), abs=0.01)
    assert values["best_margin_db"] == pytest.approx(values["best_gain_db"] - values["sizing_gain_db"], abs=1e-12)


def test_sizing_off_every_step_fails(record, plan):
    # 1.45 V lies 0.05 V below step 1 and 0.35 V above step 2
    with pytest.raises(measure.MeasureError, match="no step holds the sizing's VCTRL of 1.45 V"):
        vctrlpost.figures(record, SOURCE_OHM, plan, 1.45)
    print("sizing off every step fails")


def test_step_off_its_plan_fails(record, plan):
    # Step 2 holds 1.1 + 0.002 V, 2 mV off, past the tolerance of 1 mV
    with pytest.raises(measure.MeasureError, match="step 2 holds VCTRL at 1.1020 V, not the planned 1.1000 V"):
        vctrlpost.figures(shifted(record, 4.5e-9, 7e-9, 2e-3), SOURCE_OHM, plan, 1.5)
    print("step 2 mV off its plan fails")


def test_step_near_its_plan_passes(record, plan):
    # Step 2 holds 1.1 + 0.0005 V, within the tolerance of 1 mV
    values = vctrlpost.figures(shifted(record, 4.5e-9, 7e-9, 0.5e-3), SOURCE_OHM, plan, 1.5).values
    print(f"step 0.5 mV off its plan holds {values['vctrl_2_v']:.5f} V")
    assert values["vctrl_2_v"] == pytest.approx(1.1005, abs=1e-6)
    assert values["best_vctrl_v"] == pytest.approx(1.1005, abs=1e-6)


# Best step

@pytest.mark.parametrize("steps", [[(0.7, -9.0), (0.8, -8.0)], [(0.8, -8.0), (0.7, -9.0)]],
                         ids=["rising", "falling"])
def test_best_takes_the_greatest_gain(steps):
    assert vctrlpost.best(steps) == (0.8, -8.0)
    print(f"best of {steps} is (0.8, -8.0)")


def test_best_of_equal_gains_takes_the_lower_vctrl():
    assert vctrlpost.best([(0.9, -8.0), (0.7, -8.0), (0.8, -8.0)]) == (0.7, -8.0)
    print("equal gains take the lower VCTRL")


def test_best_of_no_steps_fails():
    with pytest.raises(measure.MeasureError, match="no steps"):
        vctrlpost.best([])
    print("no steps fail")


# Windows of a step

def test_step_windows_end_with_the_step(record):
    # Step 2 ends at 7 ns, so its 1 ns windows start at 4, 5 and 6 ns, each LO period earlier for the pulses
    stepped = vctrlpost.step_record(record, 7e-9)
    print(f"step windows start at {stepped.tone_starts}")
    assert stepped.tone_starts == pytest.approx([4e-9, 5e-9, 6e-9], rel=1e-9)
    assert stepped.pulse_bases == pytest.approx([start - 1 / 19e9 for start in (4e-9, 5e-9, 6e-9)], rel=1e-9)


def test_windows_after_the_record_fail(record):
    # 11 ns lies 1 ns past the 10 ns record
    with pytest.raises(measure.MeasureError, match="does not hold the windows"):
        vctrlpost.step_record(record, 11e-9)
    print("windows after the record fail")


def test_windows_before_the_record_fail(record):
    # Ending at 3 ns, the first window starts at 0 and its pulse window one LO period before the record
    with pytest.raises(measure.MeasureError, match="does not hold the windows"):
        vctrlpost.step_record(record, 3e-9)
    print("windows before the record fail")


# Post script

def test_missing_corner_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(synthetic_decks.empty_run(tmp_path)))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert vctrlpost.main() == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err
    print("missing corner fails")


def test_post_script_fails_in_an_empty_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(vctrlpost, "ROOT", synthetic_decks.rendered_root(tmp_path / "root"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert vctrlpost.main() == 1
    error = capsys.readouterr().err
    assert error.startswith("vctrl: ") and "run.sp" in error
    print("post script fails in an empty folder")


def test_post_script_past_its_schedule_names_the_missing_cells(synthetic, tmp_path, monkeypatch, capsys):
    # run.sp gives the plan and vctrl.raw the record, so main gets as far as the cell netlists
    monkeypatch.setattr(vctrlpost, "ROOT", synthetic_decks.rendered_root(tmp_path / "root"))
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(DECK, folder / "run.sp")
    shutil.copy(synthetic, folder / "vctrl.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")

    status = vctrlpost.main()
    error = capsys.readouterr().err
    print(f"post script returned {status}: {error.strip()}")
    assert status == 1
    assert error == f"vctrl: {folder / 'cells.spice'}: no such file\n"
