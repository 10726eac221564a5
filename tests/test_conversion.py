"""Conversion and supply bench runs"""

import numpy as np
import pytest

from gismixsizer import conversion, conversionstudies, modelstudy, pulsepost
from gismixsizer.design import ROOT, Design

SIZING = ROOT / "sizing" / "vband.toml"


def test_windows_move_to_the_asked_start():
    record = pulsepost.Record(np.linspace(0, 10e-9, 11), {}, 58e9, 19e9, 1e9, 0.02, 1e-9, [7e-9, 8e-9, 9e-9],
                              [7e-9 - 1 / 19e9, 8e-9 - 1 / 19e9, 9e-9 - 1 / 19e9])
    moved = conversion.windows(record, 2)
    assert moved.tone_starts == pytest.approx([2e-9, 3e-9, 4e-9])
    assert moved.pulse_bases == pytest.approx([2e-9 - 1 / 19e9, 3e-9 - 1 / 19e9, 4e-9 - 1 / 19e9])
    assert record.tone_starts == [7e-9, 8e-9, 9e-9]


def test_block_cells_follow_the_sizing():
    design = Design(SIZING)
    quad, generator, buffer, mixer = conversion.cells(design)
    assert ".subckt vband_switch_quad" in quad and ".subckt vband_mixer" in mixer
    assert conversion.cells(design, quad="* stand-in quad")[0] == "* stand-in quad"
    assert conversion.cells(design, generator="* stand-in generator")[1] == "* stand-in generator"


def test_planted_bias_short_renders_from_a_copy():
    design = Design(SIZING)
    text = conversionstudies.fault_generator(design)
    print(text.splitlines()[-3])
    assert conversionstudies.FAULT.read_text().startswith("Deliberate test bug")
    assert "VRR pbias VSS 0" in text
    assert "XRR " not in text
    assert "XRR pbias VSS VSS rppd" in (ROOT / "templates" / "vband_pulse_generator.spice.j2").read_text()


def test_planted_bias_short_fails_the_gain_row_at_tt(tmp_path):
    design = Design(SIZING)
    limit = modelstudy.row_minimum("conversion_gain")
    measured = conversion.run(design, "tt", tmp_path, generator=conversionstudies.fault_generator(design))
    values = measured.values
    print(f"tt under the bias short: gain {values['gain_db']:.2f} dB, LOP duty {values['lop_duty']:.3f}, "
          f"conduction duty {values['lop_conduction_duty']:.3f}, against {limit:g} dB")
    assert all(result.ok for result in measured.judged.values())
    assert values["lop_duty"] > 0.5
    assert values["gain_db"] < limit


# The row at the sizing's VCTRL, on the extracted quad

@pytest.fixture(scope="module")
def sized_corners(tmp_path_factory):
    """The conversion bench at every corner on the extracted quad, run once for the tests below."""
    from gismixsizer import studies
    design = Design(SIZING)
    quad = studies.extract_quad("test-conversion")
    folder = tmp_path_factory.mktemp("sized_corners")
    jobs = [("conversion", design, corner_name, folder / corner_name, {"quad": quad})
            for corner_name in CORNERS]
    return dict(zip(CORNERS, conversion.run_many(jobs, len(CORNERS), keep_going=True)))


CORNERS = ("tt", "slow", "fast")


@pytest.mark.parametrize("corner_name", CORNERS)
def test_block_meets_the_gain_row_at_the_sized_vctrl(sized_corners, corner_name):
    limit = modelstudy.row_minimum("conversion_gain")
    measured = sized_corners[corner_name]
    assert hasattr(measured, "values"), measured
    values = measured.values
    print(f"{corner_name}, extracted quad: gain {values['gain_db']:.2f} dB, LOP high {values['lop_high_v']:.3f} V, "
          f"conduction duty {values['lop_conduction_duty']:.3f}, against {limit:g} dB")
    assert all(result.ok for result in measured.judged.values())
    assert values["gain_db"] >= limit


def test_supply_rows_scale_each_figure_and_mark_what_is_missing():
    # One settled run, and one whose LOP generator's VCTRL current is missing: µA rows, 'none' for the gap
    values = {"vctrl_ma": 0.0712, "vctrl_p_ma": 0.0356, "vctrl_n_ma": 0.0357, "vctrl_parts_ma": 0.0713,
              "vctrl_difference_ma": -0.0001}
    results = {("supply", "tt", "schematic"): (values, {}),
               ("supply", "slow", "schematic"): ({k: v for k, v in values.items() if k != "vctrl_p_ma"}, {})}
    rows = conversionstudies._supply_rows(["tt", "slow"], [("schematic", None)], results,
                                          conversionstudies.VCTRL_COLUMNS, 1e3)
    print("\n".join(rows))
    assert rows == ["| tt | schematic | 71.2 | 35.6 | 35.7 | 71.3 | -0.100 |",
                    "| slow | schematic | 71.2 | none | 35.7 | 71.3 | -0.100 |"]
