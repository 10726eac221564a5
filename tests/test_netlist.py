"""Renderer of the cell netlists and bench parameters"""

import re
import shutil

import pytest

from gismixsizer import netlist
from gismixsizer.design import ROOT, Design, DesignError

SIZING = ROOT / "sizing" / "vband.toml"


def copy_sizing(tmp_path, edit=None):
    text = SIZING.read_text()
    if edit:
        text = edit(text)
    path = tmp_path / "sizing.toml"
    path.write_text(text.replace('band = "bands/vband.toml"', f'band = "{ROOT / "bands" / "vband.toml"}"'))
    return path


def assert_only_kit_devices(text):
    """Every element of a cell netlist is a kit subcircuit, so no ideal element stands in it."""
    kit = {"npn13G2", "sg13_lv_pmos", "sg13_lv_nmos", "rppd", "rsil", "cap_cmim"}
    elements = [line.split() for line in text.splitlines() if line.strip() and line[0] not in "*."]
    assert elements
    for fields in elements:
        assert fields[0][0] in "Xx", f"{fields[0]} is not a kit subcircuit"
        assert len(kit.intersection(fields)) == 1, f"{fields[0]} names no kit device"


def test_quad_netlist_follows_sizing(tmp_path):
    written = netlist.write_all(SIZING, tmp_path)
    text = (tmp_path / "netlist" / "vband_switch_quad.spice").read_text()
    design = Design(SIZING)
    print(f"rendered {len(written)} files")

    assert ".subckt vband_switch_quad RFP RFN IFP IFN LOP LON VSS" in text
    switches = re.findall(r"^XM(\d)(\w) (\S+) (\S+) (\S+) VSS sg13_lv_nmos w=(\S+)u", text, re.MULTILINE)
    assert len(switches) == 4 * design.halves
    wiring = {number: (drain, gate, source) for number, _, drain, gate, source, _ in switches}
    assert wiring == {"1": ("RFP", "LOP", "IFP"), "2": ("RFN", "LOP", "IFN"),
                      "3": ("RFP", "LON", "IFN"), "4": ("RFN", "LON", "IFP")}
    total = sum(float(width) for number, _, _, _, _, width in switches if number == "1")
    assert total == pytest.approx(design.switch_width)


def test_pulse_generator_netlist_follows_sizing(tmp_path):
    netlist.write_all(SIZING, tmp_path)
    text = (tmp_path / "netlist" / "vband_pulse_generator.spice").read_text()
    design = Design(SIZING)
    print(f"pulse generator with {design.pulse['emitters']} emitters and a {design.pulse['pmos_width_um']:g} um pmos")

    assert ".subckt vband_pulse_generator LO VCTRL OUT VDD VSS" in text
    assert re.search(rf"^XQ1 OUT base VSS VSS npn13G2 Nx={design.pulse['emitters']}$", text, re.MULTILINE)
    pull_up = re.search(r"^XMP OUT pgate VDD VDD sg13_lv_pmos w=(\S+)u l=(\S+)u ng=(\d+)$", text, re.MULTILINE)
    assert pull_up and float(pull_up.group(1)) == pytest.approx(design.pulse["pmos_width_um"])
    assert int(pull_up.group(3)) == design.pulse["pmos_fingers"]

    assert_only_kit_devices(text)


def test_if_buffer_netlist_follows_sizing(tmp_path):
    netlist.write_all(SIZING, tmp_path)
    text = (tmp_path / "netlist" / "vband_if_buffer.spice").read_text()
    design = Design(SIZING)
    print(f"IF buffer with {design.buffer['emitters']} emitters a follower")

    assert ".subckt vband_if_buffer INP INN OUTP OUTN VCM VDD VSS" in text
    for side, hold in (("P", "INP"), ("N", "INN")):
        assert re.search(rf"^XQ{side} VDD base{side.lower()} OUT{side} VSS npn13G2 Nx={design.buffer['emitters']}$",
                         text, re.MULTILINE)
        coupling = re.search(rf"^XCC{side} {hold} base{side.lower()} cap_cmim w=(\S+)u l=(\S+)u$", text, re.MULTILINE)
        assert coupling and float(coupling.group(1)) == pytest.approx(design.buffer["coupling_cap_um"])
        assert re.search(rf"^XRM{side} {hold} VCM VSS rppd ", text, re.MULTILINE)
    assert re.search(r"^XRT VDD VCM VSS rppd ", text, re.MULTILINE)
    assert re.search(r"^XRL VCM VSS VSS rppd ", text, re.MULTILINE)

    assert_only_kit_devices(text)


def test_mixer_netlist_wires_its_cells(tmp_path):
    netlist.write_all(SIZING, tmp_path)
    text = (tmp_path / "netlist" / "vband_mixer.spice").read_text()
    design = Design(SIZING)
    print(f"top cell with {design.common_mode['rf_resistor_um']:g} um RF common-mode resistors")

    assert ".subckt vband_mixer RFP RFN LOP LON VCTRL IFP IFN VDD VSS" in text
    instances = {fields[0]: fields[1:] for fields in (line.split() for line in text.splitlines())
                 if fields and fields[0][0] in "Xx"}
    assert instances["XQUAD"] == ["RFP", "RFN", "holdp", "holdn", "gatep", "gaten", "VSS", "vband_switch_quad"]
    assert instances["XGP"] == ["LOP", "VCTRL", "gatep", "VDD", "VSS", "vband_pulse_generator"]
    assert instances["XGN"] == ["LON", "VCTRL", "gaten", "VDD", "VSS", "vband_pulse_generator"]
    assert instances["XBUF"] == ["holdp", "holdn", "IFP", "IFN", "vcm", "VDD", "VSS", "vband_if_buffer"]
    for side in ("P", "N"):
        resistor = instances[f"XRF{side}"]
        assert resistor[:4] == [f"RF{side}", "vcm", "VSS", "rppd"]
        assert resistor[5] == f"l={design.common_mode['rf_resistor_um']:g}u"

    # Cells of the project's own and kit devices, and no ideal element
    own = {"vband_switch_quad", "vband_pulse_generator", "vband_if_buffer"}
    for name, fields in instances.items():
        assert own.intersection(fields) or "rppd" in fields, f"{name} is neither a cell nor a kit device"
    elements = [line for line in text.splitlines() if line.strip() and line[0] not in "*.Xx"]
    assert not elements, f"ideal elements in the top cell: {elements}"


def test_parameters_hold_sized_values(tmp_path):
    netlist.write_all(SIZING, tmp_path)
    text = (tmp_path / "params" / "vband.spice").read_text()
    assert ".param f_rf = 5.8e+10" in text
    assert ".param f_lo = 1.9e+10" in text
    assert re.search(r"^\.param c_hold = 1e-13$", text, re.MULTILINE)


@pytest.mark.parametrize("old, new, message", [
    ("fingers_per_half = 4\n", "", "quad.fingers_per_half"),
    ("[quad]", "[quad", "not readable as TOML"),
    ("switch_width_um = 16.0", 'switch_width_um = "wide"', "switch_width_um"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit 'nokit' is not installed"),
    ("switch_width_um = 16.0", "switch_width_um = 16.03", "multiple of 10 nm"),
    ("leak_kohm = 16.0\n", "", "missing key 'hold.leak_kohm'"),
    ("leak_kohm = 16.0", "leak_kohm = 0.0", "hold.leak_kohm must be positive"),
    ("leak_kohm = 16.0", "leak_kohm = inf", "hold.leak_kohm must be positive and finite"),
    ("emitters = 6\n", "", "missing key 'pulse.emitters'"),
    ("emitters = 6", "emitters = 6.5", "pulse.emitters' must be int"),
    ("pmos_width_um = 40.0", "pmos_width_um = 0.0", "pulse.pmos_width_um must be positive"),
    ("vctrl_v = 1.4", "vctrl_v = 1.6", "pulse.vctrl_v must lie below"),
    ("coupling_cap_um = 16.0\n", "", "missing key 'if_buffer.coupling_cap_um'"),
    ("sink_fingers = 6", "sink_fingers = 6.5", "if_buffer.sink_fingers' must be int"),
    ("sink_length_um = 0.5", "sink_length_um = 0.1", "if_buffer.sink_length_um must be at least 0.13"),
    ("divider_top_um = 50.0", "divider_top_um = 0.0", "common_mode.divider_top_um must be positive"),
    ("rf_resistor_um = 40.0", "rf_resistor_um = nan", "common_mode.rf_resistor_um must be positive and finite"),
], ids=["missing key", "garbled file", "wrong type", "unknown kit", "finger off grid", "missing leak", "zero leak",
        "infinite leak", "missing emitters", "fractional emitters", "zero pmos", "vctrl above vdd",
        "missing coupling", "fractional sink fingers", "short sink", "zero divider", "undefined rf resistor"])
def test_bad_sizing_fails_with_a_clear_message(tmp_path, old, new, message):
    path = copy_sizing(tmp_path, lambda text: text.replace(old, new))
    with pytest.raises(DesignError, match=message):
        netlist.write_all(path, tmp_path / "build")


def test_missing_sizing_file_fails(tmp_path):
    with pytest.raises(DesignError, match="no such file"):
        netlist.write_all(tmp_path / "absent.toml", tmp_path / "build")


def test_deck_holds_no_sized_value():
    sized = Design(SIZING)
    decks = sorted((ROOT / "benches").glob("*.sp"))
    assert decks, "no bench decks found"
    for deck in decks:
        text = deck.read_text()
        for name in ("f_rf", "f_lo", "f_if", "v_cm", "c_hold", "e_rf", "quad_duty", "quad_rise", "gate_high", "vctrl"):
            assert not re.search(rf"^\.param\s+{name}\s*=", text, re.MULTILINE | re.IGNORECASE), f"{deck.name} sets {name}"
        for value in ("58g", "19g", "5.8e10", "1.9e10"):
            assert value not in text.lower(), f"{deck.name} holds {value}"
    assert sized.f_rf == 58e9
