"""Warm start of the block benches"""

import re
from fractions import Fraction

import pytest

from gismixsizer import conversionstudies, measure
from gismixsizer.design import ROOT, Design

BENCHES = ROOT / "benches"
WARM_BENCHES = ("pulse", "conversion", "supply", "feedthrough", "band", "vctrl")
PRE_RUN = re.compile(r"^\s*tran 1p (\d+(?:\.\d+)?)n 0 1p\s*$", re.MULTILINE)
SOURCING = ("wrnodev warm.ic", "echo .include warm.ic >> warm.sp", "echo .include run.sp >> warm.sp",
            "echo .param warm = 1 >> warm.sp", "source warm.sp", "if $?warm_start", "set warm_start")


def pre_run_ns(text):
    """Length of a deck's one pre-run in ns; a deck without exactly one fails."""
    found = PRE_RUN.findall(text)
    if len(found) != 1:
        raise AssertionError(f"{len(found)} pre-runs, not one")
    return Fraction(found[0])


def tones(design):
    """Every tone of the block benches: the design point's and each band point's RF and LO."""
    found = [design.f_rf, design.f_lo, design.f_if]
    for f_rf in design.band_points:
        found += [f_rf, (f_rf - design.f_if) / design.harmonic]
    return found


def check_whole_periods(length_ns, frequencies):
    for frequency in frequencies:
        periods = float(length_ns) * 1e-9 * frequency
        if abs(periods - round(periods)) > 1e-6:
            raise AssertionError(f"a pre-run of {float(length_ns):g} ns holds {periods:.4f} periods of "
                                 f"{frequency / 1e9:.4g} GHz")


@pytest.mark.parametrize("bench", WARM_BENCHES)
def test_block_deck_starts_warm(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    length = pre_run_ns(text)
    print(f"{bench}: pre-run of {float(length):g} ns")
    for line in SOURCING:
        assert text.count(line) == 1, line
    assert re.search(r"^\.param warm = 0$", text, re.MULTILINE)


@pytest.mark.parametrize("bench", WARM_BENCHES)
def test_pre_run_ends_on_a_whole_period_of_every_tone(bench):
    design = Design(ROOT / "sizing" / "vband.toml")
    length = pre_run_ns((BENCHES / f"{bench}.sp").read_text())

    # 15 ns holds 320 periods of the 65 GHz point's LO of 64/3 GHz, and 285 of 19 GHz
    check_whole_periods(length, tones(design))
    print(f"{bench}: {float(length):g} ns holds whole periods of {len(tones(design))} tones")


def test_pre_run_off_the_grid_is_refused():
    design = Design(ROOT / "sizing" / "vband.toml")

    # 10.5 ns holds 224 periods of 64/3 GHz but 199.5 of 19 GHz
    with pytest.raises(AssertionError, match="199.5000 periods of 19 GHz"):
        check_whole_periods(Fraction("10.5"), tones(design))
    with pytest.raises(AssertionError, match="2 pre-runs"):
        pre_run_ns("tran 1p 15n 0 1p\ntran 1p 9n 0 1p\n")
    with pytest.raises(AssertionError, match="0 pre-runs"):
        pre_run_ns("tran 2p 15n 0 2p\n")
    print("a pre-run off the grid, a second pre-run and one at another step are refused")


def test_cold_thermal_sets_only_the_thermal_nodes(tmp_path):
    warm = tmp_path / "warm.ic"
    warm.write_text("* Intermediate Transient Solution\n.ic v(xdut.gatep) = 0.94\n"
                    ".ic v(xdut.xgp.xq1.t) = 1.947\n.ic v(xdut.xgp.xq1.s1) = 0.14\n.ic v(xdut.xbuf.xqp.t) = 2.88\n")
    lines = conversionstudies.cold_thermal(warm).splitlines()
    print(lines)
    assert lines == ["* Intermediate Transient Solution", ".ic v(xdut.gatep) = 0.94", ".ic v(xdut.xgp.xq1.t) = 0",
                     ".ic v(xdut.xgp.xq1.s1) = 0.14", ".ic v(xdut.xbuf.xqp.t) = 0"]


def test_cold_thermal_without_a_thermal_node_fails(tmp_path):
    warm = tmp_path / "warm.ic"
    warm.write_text(".ic v(xdut.gatep) = 0.94\n")
    with pytest.raises(measure.MeasureError, match="no npn13G2 thermal node"):
        conversionstudies.cold_thermal(warm)
    with pytest.raises(OSError):
        conversionstudies.cold_thermal(tmp_path / "absent.ic")
