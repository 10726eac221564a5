"""Pulse bench runner and its studies"""

import math

import pytest

from gismixsizer import pulse, pulsepost, pulsestudies, spice
from gismixsizer.design import ROOT, Design
from gismixsizer.modelstudy import StudyError

EMF = 0.02
T_LO = 1 / 19e9


def series(count, drift=None):
    """A window series that settles from its second window, with one quantity drifting if named."""
    values = {}
    for generator in pulsepost.GENERATORS:
        values[generator] = {
            "current": [1.5e-3] + [1.8e-3] * (count - 1),
            "bias": [0.70] + [0.75] * (count - 1),
            "base": [0.60] + [0.65] * (count - 1),
            "high": [0.90] + [1.10] * (count - 1),
            "low": [0.00] + [-0.02] * (count - 1),
        }
    values["if_tone"] = [2e-3] + [4e-3] * (count - 1)
    if drift:
        generator, name, step = drift
        values[generator][name] = [1.8e-3 * (1 + step) ** index for index in range(count)]
    return values


# Warm-up judge

def test_judge_passes_a_settled_series():
    first = pulse.settled_from(series(8), EMF)
    print(f"settled from window {first}")
    assert first == 1


def test_judge_finds_no_settling():
    values = series(8)
    values["if_tone"] = [4e-3 * (1.05 if index % 2 else 1.0) for index in range(8)]
    assert pulse.settled_from(values, EMF) is None
    judged = pulse.judge(pulse.part(values, 4, 3), EMF)
    print(f"IF tone: {judged['IF tone'].reason}")
    assert not judged["IF tone"].ok and judged["lop supply current"].ok


def test_judge_names_a_drifting_current():
    values = series(8, drift=("lon", "current", 0.02))
    assert pulse.settled_from(values, EMF) is None
    judged = pulse.judge(pulse.part(values, 5, 3), EMF)
    failing = [name for name, result in judged.items() if not result.ok]
    print(f"failing: {failing}")
    assert failing == ["lon supply current"]


def test_judge_fails_an_unmeasured_window():
    values = series(5)
    values["lop"]["high"][3] = math.nan
    judged = pulse.judge(pulse.part(values, 2, 3), EMF)
    print(f"lop pulse high level: {judged['lop pulse high level'].reason}")
    assert not judged["lop pulse high level"].ok


def test_recommended_stop():
    # Settled from 1 ns at 19 GHz: 1 + 3 windows + 52.6 ps is 4.0526 ns, rounded up to 4.1 ns
    assert pulsestudies.recommended_stop(1, 1e-9, 19e9) == pytest.approx(4.1e-9, abs=1e-15)

    # 3 ns windows from 3 ns at 64/3 GHz: 3 + 9 + 0.046875 ns is 12.046875 ns, so 12.1 ns
    assert pulsestudies.recommended_stop(1, 3e-9, 64e9 / 3) == pytest.approx(12.1e-9, abs=1e-15)

    # Exactly on a tenth of a ns, 2 + 3 windows + 0.1 ns at 10 GHz, it is not rounded up
    assert pulsestudies.recommended_stop(2, 1e-9, 10e9) == pytest.approx(5.1e-9, abs=1e-15)
    print("recommended t_stop holds the warm-up, three windows and one LO period")


# Guard-band report

GUARD_TEXT = """# Schematic-to-extracted guard band of the switch quad

| corner | guard band of the gain (dB) | of it from wiring resistance (dB) |
|---|---|---|
| tt | 1.489 | 0.363 |
| slow | 1.621 | 0.370 |
| fast | 1.381 | 0.356 |

## Symmetry
"""


def test_guard_bands_are_read():
    bands = pulsestudies.guard_bands(GUARD_TEXT)
    print(f"guard bands {bands}")
    assert bands == {"tt": 1.489, "slow": 1.621, "fast": 1.381}


def test_largest_guard_band_in_both_orders():
    print("the largest guard band, wherever its row stands")
    shuffled = GUARD_TEXT.replace("| slow | 1.621 | 0.370 |\n", "").replace("| tt | 1.489", "| slow | 1.621 | 0.370 |\n| tt | 1.489")
    for text in (GUARD_TEXT, shuffled):
        assert pulsestudies.largest_guard_band(pulsestudies.guard_bands(text)) == 1.621
    with pytest.raises(StudyError):
        pulsestudies.largest_guard_band({})


def test_missing_guard_table_fails():
    with pytest.raises(StudyError, match="0 guard-band tables"):
        pulsestudies.guard_bands("# Schematic-to-extracted guard band\n\nNo table here.\n")
    print("missing guard-band table fails")


def test_garbled_guard_band_fails():
    with pytest.raises(StudyError, match="unreadable guard-band row"):
        pulsestudies.guard_bands(GUARD_TEXT.replace("1.621", "1,621"))
    print("garbled guard band fails")


# Hand formulas

def test_hand_formulas():
    rise = pulsestudies.raised_cosine_rise(52.63e-12)
    print(f"raised-cosine τr {rise * 1e12:.2f} ps")
    assert rise * 0.8 == pytest.approx(15.5e-12, abs=0.05e-12)
    assert rise == pytest.approx(19.4e-12, abs=0.05e-12)

    # 20 ps into 53.4 fF needs 136.2 ohm, and that resistor gives 20 ps back
    resistance = pulsestudies.pull_up_resistance(20e-12, 53.4e-15)
    assert resistance == pytest.approx(136.2, abs=0.1)
    assert pulsestudies.resistive_rise(resistance, 53.4e-15) == pytest.approx(20e-12)

    # 5 mA for half a 52.63 ps period gives 83.8 fC, 1.57 V on 53.4 fF, so the level stops at VDD
    assert pulsestudies.push_pull_high(5e-3, 52.63e-12, 53.4e-15, 1.5) == 1.5
    assert pulsestudies.push_pull_high(4e-3, 52.63e-12, 53.4e-15, 1.5) == pytest.approx(1.2549, abs=1e-4)
    assert pulsestudies.push_pull_current(53.4e-15, 1.0, 19e9) == pytest.approx(1.0146e-3, abs=1e-7)

    # 1.35 V over 135 ohm and 0.6 V over 500 ohm, for 60 % of the period
    current = pulsestudies.resistive_current(1.5, 0.15, 135.0, 500.0, 0.4)
    assert current == pytest.approx((10e-3 + 1.2e-3) * 0.6)
    print("hand formulas agree with hand numbers")


def test_bench_stop_is_read():
    t_stop = pulse.bench_parameter("t_stop")
    print(f"bench t_stop {t_stop * 1e9:g} ns")
    assert t_stop > 4e-9
    assert pulse.number("0.2p") == pytest.approx(0.2e-12)
    assert pulse.number("1.5meg") == pytest.approx(1.5e6)


def test_bench_parameter_refuses_missing_and_garbled_decks(tmp_path):
    deck = tmp_path / "pulse.sp"
    with pytest.raises(spice.SpiceError, match="no such deck"):
        pulse.bench_parameter("t_stop", deck)
    deck.write_text("* deck\n.param t_stop = fast\n")
    with pytest.raises(spice.SpiceError, match="not a SPICE number"):
        pulse.bench_parameter("t_stop", deck)
    deck.write_text("* deck\n.param t_stop = 8n\n.param t_stop = 9n\n")
    with pytest.raises(spice.SpiceError, match="2 lines"):
        pulse.bench_parameter("t_stop", deck)
    deck.write_text("* deck\n.param t_stop = 8n\n")
    assert pulse.bench_parameter("t_stop", deck) == pytest.approx(8e-9)
    print("missing, garbled and doubled t_stop lines are refused")


# One short run of the bench

def test_short_run(tmp_path):
    design = Design(ROOT / "sizing" / "vband.toml")
    changed = pulse.with_vctrl(design, 1.3)
    assert changed.pulse["vctrl_v"] == 1.3 and design.pulse["vctrl_v"] == design.vctrl
    # Take 6 ns, because the bench's supplies ramp up from zero and its pulses can be measured from about 3 ns.
    figures = pulse.run(design, "tt", tmp_path / "run", t_stop=6e-9)
    values = figures.values
    print(f"6 ns at tt: LOP d = {values['lop_duty']:.3f}, rise {values.get('lop_rise_ps', math.nan):.1f} ps, "
          f"{values['current_ma']:.3f} mA, gain {values['gain_db']:.2f} dB")
    assert not figures.faults
    assert 0 < values["lop_duty"] < 1 and 0 < values["lop_conduction_duty"] < values["lop_duty"]
    assert 0 < values["current_ma"] < 20
    assert math.isfinite(values["gain_db"])
    assert (tmp_path / "run" / "params.spice").is_file()


def test_worst_gate_levels_in_both_orders():
    print("the lower high and the higher low, whichever gate has them")
    lop_worse = {"lop_high_v": 0.78, "lon_high_v": 0.80, "lop_low_v": 0.004, "lon_low_v": 0.001}
    lon_worse = {"lop_high_v": 0.80, "lon_high_v": 0.78, "lop_low_v": 0.001, "lon_low_v": 0.004}
    for values in (lop_worse, lon_worse):
        assert pulsestudies.lowest_high(values) == 0.78
        assert pulsestudies.highest_low(values) == 0.004
    with pytest.raises(KeyError):
        pulsestudies.lowest_high({"lop_high_v": 0.8})


def test_largest_current_in_both_orders():
    print("the run with the most current, whichever comes first")
    first = {("tt", "schematic"): {"current_ma": 3.5}, ("fast", "extracted"): {"current_ma": 4.4}}
    second = {("fast", "extracted"): {"current_ma": 4.4}, ("tt", "schematic"): {"current_ma": 3.5}}
    for results in (first, second):
        assert pulsestudies.largest_current(results) == (("fast", "extracted"), 4.4)
    assert pulsestudies.largest_current({("tt", "schematic"): {}}) == (None, None)


# Crossings against the gain row

@pytest.mark.parametrize("gain, verdict", [(-10.38, "not met, by 0.01 dB"), (-10.37, "met")])
def test_crossing_schematic_gain_just_past_the_row(gain, verdict):
    # -10.38 - 1.63 = -12.01 dB misses -12 dB by 0.01 dB, and -10.37 - 1.63 = -12.00 dB meets it
    results = {("fast_hot", "schematic"): {"gain_db": gain, "lop_duty": 0.4, "lon_duty": 0.4}}
    rows = pulsestudies.crossing_verdicts(results, {("fast_hot", "schematic"): True}, 1.63, -12.0)
    print(rows)
    assert rows[0][3] == verdict


def test_crossing_with_a_stopped_gate_or_no_settling_fails():
    results = {("slow_cold", "extracted"): {"gain_db": -5.0, "lop_duty": 0.0, "lon_duty": 0.4},
               ("fast_hot", "extracted"): {"gain_db": -5.0, "lop_duty": 0.4, "lon_duty": 0.4},
               ("tt", "extracted"): {}}
    settled = {("slow_cold", "extracted"): True, ("fast_hot", "extracted"): False, ("tt", "extracted"): True}
    rows = {row[0]: row for row in pulsestudies.crossing_verdicts(results, settled, 1.63, -12.0)}
    print(rows)
    assert rows["slow_cold"][3] == "not met, a gate does not pulse"
    assert rows["fast_hot"][3].startswith("undecided")
    assert rows["tt"][2:] == ("no figure", "not met")


@pytest.mark.parametrize("log, message", [("Circuit: operating point\n", "no current of vctrl"),
                                          ("vctrl#branch = -3.4e-0x5\n", "is not a number")])
def test_vctrl_current_at_rest_fails_on_a_missing_or_garbled_log(tmp_path, monkeypatch, log, message):
    design = Design(ROOT / "sizing" / "vband.toml")
    monkeypatch.setattr(pulsestudies.spice, "run", lambda deck, folder, kit: log)
    with pytest.raises(spice.SpiceError, match=message):
        pulsestudies.vctrl_current_at_rest(design, "tt", tmp_path)
    print(f"log {log!r} fails")


def test_vctrl_current_at_rest_is_the_sources_opposite(tmp_path, monkeypatch):
    design = Design(ROOT / "sizing" / "vband.toml")
    monkeypatch.setattr(pulsestudies.spice, "run", lambda deck, folder, kit: "vctrl#branch = -3.39e-05\n")
    assert pulsestudies.vctrl_current_at_rest(design, "tt", tmp_path) == pytest.approx(0.0339)
