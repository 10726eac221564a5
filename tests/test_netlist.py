"""Renderer of the cell netlists and bench parameters"""

import re
import shutil

import pytest

from gismixsizer import netlist, quadpost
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
    assert re.search(rf"^XQ1 OUT base floor VSS npn13G2 Nx={design.pulse['emitters']}$", text, re.MULTILINE)
    pull_up = re.search(r"^XMP OUT pgate VDD VDD sg13_lv_pmos w=(\S+)u l=(\S+)u ng=(\d+)$", text, re.MULTILINE)
    assert pull_up and float(pull_up.group(1)) == pytest.approx(design.pulse["pmos_width_um"])
    assert int(pull_up.group(3)) == design.pulse["pmos_fingers"]
    assert re.search(r"^XQR replica replica floor VSS npn13G2 Nx=1$", text, re.MULTILINE)
    floor = re.search(r"^XRF floor VSS VSS rppd w=(\S+)u l=(\S+)u$", text, re.MULTILINE)
    assert floor and float(floor.group(2)) == pytest.approx(design.pulse["floor_resistor_um"])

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
    ("\nemitters = 10\n", "\n", "missing key 'pulse.emitters'"),
    ("\nemitters = 10", "\nemitters = 10.5", "pulse.emitters' must be int"),
    ("floor_cap_um = 30.0\n", "", "missing key 'pulse.floor_cap_um'"),
    ("pmos_width_um = 40.0", "pmos_width_um = 0.0", "pulse.pmos_width_um must be positive"),
    ("vctrl_v = 1.2", "vctrl_v = 1.6", "pulse.vctrl_v must lie below"),
    ("coupling_cap_um = 16.0\n", "", "missing key 'if_buffer.coupling_cap_um'"),
    ("sink_fingers = 6", "sink_fingers = 6.5", "if_buffer.sink_fingers' must be int"),
    ("sink_length_um = 0.5", "sink_length_um = 0.1", "if_buffer.sink_length_um must be at least 0.13"),
    ("divider_top_um = 50.0", "divider_top_um = 0.0", "common_mode.divider_top_um must be positive"),
    ("rf_resistor_um = 40.0", "rf_resistor_um = nan", "common_mode.rf_resistor_um must be positive and finite"),
], ids=["missing key", "garbled file", "wrong type", "unknown kit", "finger off grid", "missing leak", "zero leak",
        "infinite leak", "missing emitters", "fractional emitters", "missing floor cap", "zero pmos", "vctrl above vdd",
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


# Planted faults

def switch_widths(text):
    """Width in um of each switch line, XM1a to XM4b, of a rendered quad."""
    return {name: float(width) for name, width in re.findall(r"^(XM[1-4]\w) .* w=(\S+)u ", text, re.MULTILINE)}


def test_quarter_width_patch_narrows_switch_one():
    design = Design(SIZING)
    context = netlist.quad_context(design)
    plain = switch_widths(netlist.render("vband_switch_quad.spice.j2", context))
    patched = switch_widths(netlist.render_patched(ROOT / "tests" / "faults" / "quarter_width_switch.patch",
                                                   "vband_switch_quad.spice.j2", context))
    print(f"plain {plain}, patched {patched}")

    # 16 um in 2 halves is 8 um a half, and a quarter of that is 2 um
    assert len(plain) == len(patched) == 8
    assert set(plain.values()) == {8.0}
    assert {name: width for name, width in patched.items() if name.startswith("XM1")} == {"XM1a": 2.0, "XM1b": 2.0}
    assert all(width == 8.0 for name, width in patched.items() if not name.startswith("XM1"))


FAULT_HEAD = """--- a/templates/vband_switch_quad.spice.j2
+++ b/templates/vband_switch_quad.spice.j2
@@ -5,7 +5,7 @@
 
 .subckt vband_switch_quad RFP RFN IFP IFN LOP LON VSS
 {%- for half in halves %}
"""
FAULT_TAIL = """-XM1{{ half }} RFP LOP IFP VSS sg13_lv_nmos w={{ half_width }}u l={{ length }}u ng={{ fingers }}
+XM1{{ half }} RFP LOP IFP VSS sg13_lv_nmos w={{ half_width }}u l={{ length }}u ng=1
 XM2{{ half }} RFN LOP IFN VSS sg13_lv_nmos w={{ half_width }}u l={{ length }}u ng={{ fingers }}
 XM3{{ half }} RFP LON IFN VSS sg13_lv_nmos w={{ half_width }}u l={{ length }}u ng={{ fingers }}
 XM4{{ half }} RFN LON IFP VSS sg13_lv_nmos w={{ half_width }}u l={{ length }}u ng={{ fingers }}
"""


def test_patch_that_does_not_apply_fails(tmp_path):
    patch = tmp_path / "wrong_context.patch"
    patch.write_text(FAULT_HEAD.replace("half in halves", "half in sides") + FAULT_TAIL)
    with pytest.raises(DesignError, match="wrong_context.patch does not apply"):
        netlist.render_patched(patch, "vband_switch_quad.spice.j2", netlist.quad_context(Design(SIZING)))
    print("patch with a wrong context line next to its change fails")


def test_patch_with_a_wrong_outer_context_line_fails(tmp_path):
    patch = tmp_path / "wrong_context.patch"
    patch.write_text(FAULT_HEAD.replace("LON VSS", "LON VDD") + FAULT_TAIL)
    with pytest.raises(DesignError, match="does not apply"):
        netlist.render_patched(patch, "vband_switch_quad.spice.j2", netlist.quad_context(Design(SIZING)))
    print("patch with a wrong outer context line fails")


# Band points and VCTRL range

def test_parameters_hold_the_band_and_vctrl_range(tmp_path):
    design = Design(SIZING)
    text = netlist.bench_parameters(design)
    path = tmp_path / "vband.spice"
    path.write_text(text)
    values = quadpost.read_parameters(path)
    print(f"{values['band_points']:g} band points, VCTRL {values['vctrl_low']:g} to {values['vctrl_high']:g} V")

    # Points of bands/vband.toml from 46 to 65 GHz, VCTRL from 0.7 to 1.5 V
    points = [46e9, 49e9, 52e9, 55e9, 58e9, 61e9, 64e9, 65e9]
    assert values["band_points"] == 8
    assert [values[f"band_rf_{index}"] for index in range(1, 9)] == points
    assert "band_rf_9" not in values
    assert (values["vctrl_low"], values["vctrl_high"]) == (0.7, 1.5)
    assert values["vctrl"] == design.vctrl

    exports = re.findall(r"^\.csparam (\w+) = \{(\w+)\}$", text, re.MULTILINE)
    assert exports == [(f"band_rf_{index}", f"band_rf_{index}") for index in range(1, 9)]


def copy_band(tmp_path, old, new):
    """A sizing whose band file is a copy of bands/vband.toml with one edit."""
    text = (ROOT / "bands" / "vband.toml").read_text()
    assert text.count(old) == 1, old
    band = tmp_path / "band.toml"
    band.write_text(text.replace(old, new))
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(SIZING.read_text().replace('band = "bands/vband.toml"', f'band = "{band}"'))
    return sizing


POINTS = "points_ghz = [46.0, 49.0, 52.0, 55.0, 58.0, 61.0, 64.0, 65.0]"
BOUNDS = "vctrl_v = [0.7, 1.5]"


@pytest.mark.parametrize("old, new, message", [
    (POINTS, "points_ghz = [46.0, 52.0, 49.0, 65.0]", "band.points_ghz must rise"),
    (POINTS, "points_ghz = [46.0, 49.0, 49.0, 65.0]", "band.points_ghz must rise"),
    (POINTS, "points_ghz = []", "band.points_ghz must be a list of numbers"),
    (POINTS, 'points_ghz = [46.0, "fifty"]', "band.points_ghz must be a list of numbers"),
    (POINTS, "points_ghz = [3.5, 46.0, 65.0]", r"above \(harmonic \+ 1\) \* if_ghz"),
    (POINTS, "points_ghz = [4.0, 46.0, 65.0]", r"above \(harmonic \+ 1\) \* if_ghz"),
    (BOUNDS, "vctrl_v = [1.5, 0.7]", "bounds.vctrl_v must be two rising positive numbers"),
    (BOUNDS, "vctrl_v = [0.7]", "bounds.vctrl_v must be two rising positive numbers"),
    (BOUNDS, "vctrl_v = [0.0, 1.5]", "bounds.vctrl_v must be two rising positive numbers"),
    (BOUNDS, "vctrl_v = 0.7", "key 'bounds.vctrl_v' must be list"),
], ids=["falling points", "repeated point", "no points", "point not a number", "point below the IF images",
        "point on the IF images", "falling bounds", "one bound", "zero bound", "bound not a list"])
def test_bad_band_fails_with_a_clear_message(tmp_path, old, new, message):
    # Harmonic 3 and a 1 GHz IF put (harmonic + 1) * if_ghz at 4 GHz
    with pytest.raises(DesignError, match=message):
        Design(copy_band(tmp_path, old, new))
    print(f"{new} fails")
