"""IF buffer runs, gain floor and common-mode operating points"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import ifbufferpost, measure, netlist, quadpost, spice
from .design import ROOT, load_toml

BENCH = ROOT / "benches" / "ifbuffer.sp"
CONFIG = ROOT / "signoff" / "vband_mixer.toml"
FLOOR_ROW = "if_buffer_gain"

# DC plan
V_CM_RANGE = (0.0, 0.5)
CURRENT_BUDGET_MA = 4.0

# Kit constants of the hand calculation: the cap_cmim area and edge densities of the typical
# section, and the npn13G2 emitter resistance of 7.13 ohm at Nx = 4, which scales as 4/Nx.
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_EDGE_F_PER_UM = 40e-18
EMITTER_RESISTANCE_OHM_NX4 = 7.13
LOAD_OHM = 50.0


class BufferError(Exception):
    """A buffer run, operating point or floor that can't be used."""


def cell(design):
    return netlist.render("vband_if_buffer.spice.j2", netlist.buffer_context(design))


def run(design, corner_name, folder, buffer=None, replace=(), settings=None):
    """Run the ifbuffer bench for one sizing at one corner; return its figures and settling.

    buffer replaces the rendered cell netlist, and each (old, new) pair of replace edits one
    line of the bench.
    """
    folder = Path(folder)
    parameters = netlist.bench_parameters(design)
    deck = spice.bench_deck(BENCH, f"* ifbuffer bench, corner {corner_name}", design.kit, corner_name, parameters,
                            [buffer if buffer is not None else cell(design)], replace, settings)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.spice").write_text(parameters)
    spice.run(deck, folder, design.kit, outputs=["ifbuffer.raw"])
    return ifbufferpost.figures(folder / "ifbuffer.raw", quadpost.read_parameters(folder / "params.spice"))


# Second simulation: .ac of the same bench

AC_CONTROL = """.control
{npn}
ac lin 1 {f} {f}
let vin = v(inp) - v(inn)
let gain = mag((v(loadp) - v(loadn)) / vin)
let admittance = (i(vinn) - i(vinp)) / vin
print gain real(admittance) imag(admittance)
op
print i(vsup)
.endc
"""


def bench_variant(design, corner_name, title, control, buffer=None, sources=()):
    """The bench's netlist with its .tran and control block replaced, wrapped as signoff does.

    Each (old, new) pair of sources edits one source line, and must stand exactly once.
    """
    body = spice.deck_body(BENCH)
    body = re.sub(r"^\.tran .*$", "", body, flags=re.MULTILINE)
    body, count = re.subn(r"^\.control.*?^\.endc\s*$", control, body, flags=re.MULTILINE | re.DOTALL)
    if count != 1:
        raise BufferError(f"{BENCH.name}: {count} control blocks, not one")
    for old, new in sources:
        if body.count(old) != 1:
            raise BufferError(f"{BENCH.name}: '{old}' does not stand exactly once")
        body = body.replace(old, new)
    return "\n".join([f"* {title}, corner {corner_name}", spice.header(design.kit, spice.corner(corner_name)),
                      netlist.bench_parameters(design), buffer if buffer is not None else cell(design), body,
                      ".end"]) + "\n"


def run_ac(design, corner_name, folder, buffer=None):
    """Run the bench's netlist as an .ac at fIF with an operating point; return gain, C, leak, current."""
    sources = [("sin(0 {e_if/2} {f_if} 0 0 0)", "ac {e_if/2}"), ("sin(0 {e_if/2} {f_if} 0 0 180)", "ac {e_if/2} 180")]
    deck = bench_variant(design, corner_name, "ifbuffer bench as .ac", AC_CONTROL.format(npn=spice.NPN_CONTROL, f=f"{design.f_if:.9g}"),
                         buffer, sources)
    log = spice.run(deck, folder, design.kit)
    values = printed(log, ["gain", "real(admittance)", "imag(admittance)", "i(vsup)"])
    omega = 2 * math.pi * design.f_if
    conductance = values["real(admittance)"]
    return {
        "gain_db": measure.db(values["gain"]),
        "input_cap_ff": values["imag(admittance)"] / omega * 1e15,
        "leak_kohm": 1.0 / conductance / 1e3 if conductance != 0 else math.inf,
        "current_ma": -values["i(vsup)"] * 1e3,
    }


def printed(log, names):
    """Values of ngspice print lines 'name = number' for each name, or fail naming the first missing one."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if match and match.group(1).lower() in [name.lower() for name in names]:
            key = next(name for name in names if name.lower() == match.group(1).lower())
            if key in found:
                raise BufferError(f"'{key}' is printed twice")
            try:
                found[key] = float(match.group(2))
            except ValueError:
                raise BufferError(f"unparsed value in '{line.strip()}'") from None
            if not math.isfinite(found[key]):
                raise BufferError(f"'{key}' is not finite in '{line.strip()}'")
    missing = [name for name in names if name not in found]
    if missing:
        raise BufferError(f"no printed value of {', '.join(missing)}")
    return found


# Hand calculation of the gain

@dataclass
class FollowerPoint:
    """Operating point of one emitter follower, from ngspice's op."""

    collector_a: float
    transconductance_s: float
    beta: float
    base_resistance_ohm: float
    cbe_f: float
    cbc_f: float
    cbep_f: float
    cbcp_f: float


FOLLOWER = "q.xdut.xqp.qnpn13g2"
FOLLOWER_PARAMETERS = {"collector_a": "ic", "transconductance_s": "gm", "beta": "beta", "gx": "gx",
                       "cbe_f": "cbe", "cbc_f": "cbc", "cbep_f": "cbep", "cbcp_f": "cbcp"}


def follower_point(design, corner_name, folder, buffer=None):
    """Operating point of the INP follower on the bench at one corner."""
    names = " ".join(f"@{FOLLOWER}[{name}]" for name in FOLLOWER_PARAMETERS.values())
    deck = bench_variant(design, corner_name, "ifbuffer operating point", f".control\n{spice.NPN_CONTROL}\nop\nprint {names}\n.endc\n",
                         buffer)
    log = spice.run(deck, folder, design.kit)
    values = printed(log, [f"@{FOLLOWER}[{name}]" for name in FOLLOWER_PARAMETERS.values()])
    point = {key: values[f"@{FOLLOWER}[{name}]"] for key, name in FOLLOWER_PARAMETERS.items()}
    gx = point.pop("gx")
    if not gx > 0:
        raise BufferError(f"follower base conductance gx is {gx}, not positive")
    return FollowerPoint(base_resistance_ohm=1.0 / gx, **point)


def coupling_cap(design):
    """Coupling capacitance of the drawn cap_cmim, from its area and edge."""
    side = design.buffer["coupling_cap_um"]
    return side * side * CMIM_AREA_F_PER_UM2 + 4 * side * CMIM_EDGE_F_PER_UM


def hand_gain(coupling_f, point, emitters, load_ohm=LOAD_OHM):
    """Gain at fIF from the hold node to the 50 ohm load, by hand calculation.

    The coupling capacitor divides against the base node's capacitance, where the follower
    bootstraps cbe and cbep by (1 - A), and the follower's gain into the load is
    RL / (RL + 1/gm + RE + rbb/(beta + 1)). Returns (gain in dB, coupling in dB, follower in dB).
    """
    emitter_resistance = EMITTER_RESISTANCE_OHM_NX4 * 4.0 / emitters
    source = 1.0 / point.transconductance_s + emitter_resistance + point.base_resistance_ohm / (point.beta + 1)
    follower = load_ohm / (load_ohm + source)
    base_cap = point.cbc_f + point.cbcp_f + (1.0 - follower) * (point.cbe_f + point.cbep_f)
    coupling = coupling_f / (coupling_f + base_cap)
    return measure.db(coupling * follower), measure.db(coupling), measure.db(follower)


# The project's gain floor, a row of the sign-off configuration

def floor(config=CONFIG):
    """The buffer's gain floor in dB: the limit of the configuration's row if_buffer_gain."""
    table = load_toml(config)
    rows = [row for row in table.get("spec", []) if row.get("name") == FLOOR_ROW]
    if len(rows) != 1:
        raise BufferError(f"{config}: {len(rows)} rows named {FLOOR_ROW}, not one")
    row = rows[0]
    if row.get("stretch", False):
        raise BufferError(f"{config}: row {FLOOR_ROW} is a stretch row, so it would gate nothing")
    if row.get("figure") != "ifbuffer.gain_db" or "corners" in row or "max" in row:
        raise BufferError(f"{config}: row {FLOOR_ROW} must bound ifbuffer.gain_db from below at every corner")
    limit = row.get("min")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
        raise BufferError(f"{config}: row {FLOOR_ROW} has no finite min")
    return float(limit)


def meets_floor(gains, limit):
    """True when every corner's gain (a mapping of corner to dB) reaches the floor.

    A missing or non-finite gain fails.
    """
    if not gains:
        return False
    return all(isinstance(gain, (int, float)) and math.isfinite(gain) and gain >= limit for gain in gains.values())


# Operating point of the top cell

DC_NODES = {
    "vcm": "v(xdut.vcm)",
    "rfp": "v(rfp)",
    "rfn": "v(rfn)",
    "ifp": "v(xdut.holdp)",
    "ifn": "v(xdut.holdn)",
    "lop": "v(xdut.gatep)",
    "lon": "v(xdut.gaten)",
    "outp": "v(ifp)",
    "outn": "v(ifn)",
}
DC_VCTRL = "i(vctrl)"


def dc_deck(design, corner_name, quad=None):
    """Deck of the top cell at DC, with the LO pins on the LO sources' 50 ohm, the RF behind DC blocks and the outputs open.

    At DC only the block's own network sets the levels, because the cell's LO pins meet coupling
    capacitors alone. The quad's IF nodes are the hold nodes.
    """
    cells = [quad if quad is not None else netlist.render("vband_switch_quad.spice.j2", netlist.quad_context(design)),
             netlist.render("vband_pulse_generator.spice.j2", netlist.pulse_context(design)), cell(design),
             netlist.render("vband_mixer.spice.j2", netlist.mixer_context(design))]
    prints = " ".join([*DC_NODES.values(), DC_VCTRL])
    lines = [
        f"* vband_mixer at DC, corner {corner_name}",
        spice.header(design.kit, spice.corner(corner_name)),
        netlist.bench_parameters(design),
        *cells,
        "xdut rfp rfn lop lon vctrl ifp ifn vdd 0 vband_mixer",
        "vsup vdd 0 dc {vdd}",
        "vctrl vctrl 0 dc {vctrl}",
        # LO pins on the LO sources' 50 ohm, as on the benches, so that no node floats at DC
        "rlop lop 0 50",
        "rlon lon 0 50",
        "crfp rfp 0 1p",
        "crfn rfn 0 1p",
        ".control",
        spice.NPN_CONTROL,
        "op",
        f"print {prints}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dc_levels(log):
    """Node levels of the DC deck's log, by node name, and the current that VCTRL supplies (vctrl_ma)."""
    values = printed(log, [*DC_NODES.values(), DC_VCTRL])
    levels = {node: values[vector] for node, vector in DC_NODES.items()}
    # The VCTRL source's current flows into its positive node, so the current that VCTRL supplies is its opposite
    levels["vctrl_ma"] = -values[DC_VCTRL] * 1e3
    return levels


def check_dc(levels, gate_high, v_cm_range=V_CM_RANGE):
    """Judge one corner's DC levels against the DC plan; return (ok, reasons, figures).

    V_CM and the quad's RF and IF nodes must lie in the plan's range. The difference between
    the quad bench's gate high level and V_CM is returned and printed, not judged.
    """
    for node in ("vcm", "rfp", "rfn", "ifp", "ifn"):
        if node not in levels or not isinstance(levels[node], (int, float)) or not math.isfinite(levels[node]):
            raise BufferError(f"no finite DC level of {node}")
    low, high = v_cm_range
    reasons = [f"{node} at {levels[node]:.4f} V lies outside {low:g} to {high:g} V"
               for node in ("vcm", "rfp", "rfn", "ifp", "ifn") if not low <= levels[node] <= high]
    figures = {"gate_high_minus_vcm_v": gate_high - levels["vcm"]}
    return not reasons, reasons, figures


def run_dc(design, corner_name, folder, quad=None):
    """DC levels of the quad with the buffer and the V_CM network at one corner, and their verdict."""
    log = spice.run(dc_deck(design, corner_name, quad), folder, design.kit)
    levels = dc_levels(log)
    ok, reasons, figures = check_dc(levels, design.gate_high)
    return levels, ok, reasons, figures
