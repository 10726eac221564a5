"""Recorded studies of the IF buffer"""

import math
import re

from . import ifbuffer, pulse, spice, studies
from .design import Design
from .pulsestudies import outcome, vctrl_current_at_rest

WORK = studies.WORK
WORKERS = studies.WORKERS
MARGIN_DB = 1.0
FLOOR_REPORT = studies.RUNS / "if_buffer_floor.md"
FLOOR_SENTENCE = re.compile(r"^The floor is therefore (\S+) dB\.$", re.MULTILINE)
SUPPLY_ROW_MA = 20.0
PLAN_TOTAL_MA = 19.0


def hand_floor(hand_gains, margin=MARGIN_DB):
    """The floor from the hand-calculated gains of every corner: the least less the margin, rounded down to 0.1 dB."""
    if not hand_gains:
        raise ifbuffer.BufferError("no hand-calculated gain to take a floor from")
    least = min(hand_gains.values())
    if not math.isfinite(least):
        raise ifbuffer.BufferError(f"hand-calculated gain {least} is not finite")
    return math.floor(round((least - margin) * 10, 6)) / 10


def reported_floor(text):
    """The floor that a floor report states."""
    found = FLOOR_SENTENCE.findall(text)
    if len(found) != 1:
        raise ifbuffer.BufferError(f"the floor report states {len(found)} floors, not one")
    try:
        return float(found[0])
    except ValueError:
        raise ifbuffer.BufferError(f"the floor report's floor '{found[0]}' is not a number") from None


def floor(sizing):
    """Hand calculation of the buffer's gain at every corner, and the floor taken from it."""
    design = Design(sizing)
    names = [entry["name"] for entry in spice.corners()]
    coupling_f = ifbuffer.coupling_cap(design)
    emitters = design.buffer["emitters"]
    rows, hands = [], {}
    for name in names:
        point = ifbuffer.follower_point(design, name, WORK / "if_buffer_floor" / f"{name}_op")
        gain, coupling, follower = ifbuffer.hand_gain(coupling_f, point, emitters)
        simulated, _ = ifbuffer.run(design, name, WORK / "if_buffer_floor" / f"{name}_bench")
        hands[name] = gain
        rows.append((name, point, gain, coupling, follower, simulated["gain_db"]))
        print(f"buffer-floor: {name}: hand {gain:.2f} dB, bench {simulated['gain_db']:.2f} dB")
    value = hand_floor(hands)
    configured = ifbuffer.floor()
    least = min(hands, key=hands.get)
    emitter_resistance = ifbuffer.EMITTER_RESISTANCE_OHM_NX4 * 4.0 / emitters

    lines = studies._header("Gain floor of the IF buffer", "gismixsizer buffer-floor", design)
    lines += [
        "Each hold node drives an emitter follower through a coupling cap_cmim, and the follower drives 50 Ω "
        "through an ideal DC block. The gain from the hold nodes to the loads is the coupling ratio times the "
        "follower's gain, both at fIF.",
        "",
        "- The coupling ratio is Cc / (Cc + Cb). Cc is the drawn capacitor, "
        f"{design.buffer['coupling_cap_um']:g} µm square at {ifbuffer.CMIM_AREA_F_PER_UM2 * 1e15:g} fF/µm² and "
        f"{ifbuffer.CMIM_EDGE_F_PER_UM * 1e18:g} aF/µm of edge, so {coupling_f * 1e15:.1f} fF. Cb is the base "
        "node's capacitance, cbc + cbcp + (1 − A)·(cbe + cbep), because the follower's gain A bootstraps the "
        "base-emitter capacitances.",
        "- The follower's gain is RL / (RL + 1/gm + RE + rbb/(β + 1)) with RL = 50 Ω. RE is the kit's "
        f"7.13 Ω at Nx = 4 scaled to Nx = {emitters}, so {emitter_resistance:.2f} Ω.",
        "",
        "gm, β, rbb (1/gx) and the capacitances come from ngspice's operating point of the INP follower on the "
        "`ifbuffer` bench at each corner. The rest is arithmetic. The bench column is the coherent DFT of the "
        "`ifbuffer` bench at the same corner.",
        "",
        "| corner | Ic (mA) | gm (mS) | 1/gm (Ω) | rbb/(β+1) (Ω) | A (dB) | Cb (fF) | coupling (dB) | hand gain (dB) | "
        "bench gain (dB) | bench - hand (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, point, gain, coupling, follower, simulated in rows:
        amplitude = 10 ** (follower / 20)
        base_cap = point.cbc_f + point.cbcp_f + (1 - amplitude) * (point.cbe_f + point.cbep_f)
        lines.append(
            f"| {name} | {point.collector_a * 1e3:.3f} | {point.transconductance_s * 1e3:.1f} | "
            f"{1 / point.transconductance_s:.1f} | {point.base_resistance_ohm / (point.beta + 1):.3f} | "
            f"{follower:.2f} | {base_cap * 1e15:.1f} | {coupling:.2f} | {gain:.2f} | {simulated:.2f} | "
            f"{simulated - gain:+.2f} |")
    lines += [
        "",
        f"The least hand-calculated gain is {hands[least]:.2f} dB at {least}. The floor lies {MARGIN_DB:g} dB below "
        "it and is rounded down to 0.1 dB. The margin takes in what the hand calculation leaves out: the bias "
        "resistors' own capacitance and conductance, the sinks' output capacitance, the feedback through cbc at fIF "
        "and the emitter resistance's corner. A coupling or follower that loses more than the margin at any corner "
        "fails.",
        "",
        f"The floor is therefore {value:.1f} dB.",
        "",
        f"The row `{ifbuffer.FLOOR_ROW}` of the sign-off configuration holds {configured:g} dB, which "
        f"{'agrees with' if math.isclose(configured, value) else 'differs from'} this floor.",
    ]
    studies._write("if_buffer_floor.md", lines)


def corners(sizing):
    """The buffer's figures at every corner, their .ac check, the block's DC levels and the current budget."""
    design = Design(sizing)
    names = [entry["name"] for entry in spice.corners()]
    bench, ac, dc, alone = {}, {}, {}, {}
    for name in names:
        bench[name] = ifbuffer.run(design, name, WORK / "if_buffer_corners" / f"{name}_bench")
        ac[name] = ifbuffer.run_ac(design, name, WORK / "if_buffer_corners" / f"{name}_ac")
        dc[name] = ifbuffer.run_dc(design, name, WORK / "if_buffer_corners" / f"{name}_dc")
        alone[name] = vctrl_current_at_rest(design, name, WORK / "if_buffer_corners" / f"{name}_generator_dc")
        print(f"buffer-corners: {name}: gain {bench[name][0]['gain_db']:.3f} dB, .ac {ac[name]['gain_db']:.3f} dB, "
              f"V_CM {dc[name][0]['vcm']:.3f} V")

    # Both pulse generators' current on the pulse bench, for the block total
    jobs = [(design, name, WORK / "if_buffer_corners" / f"{name}_pulse", {}) for name in names]
    generators = {}
    for name, (_, _, folder, _), result in zip(names, jobs, pulse.run_many(jobs, WORKERS, keep_going=True)):
        values, ok, reasons = outcome(result, folder)
        generators[name] = (values.get("current_ma"), ok, reasons)
        print(f"buffer-corners: {name}: pulse generators {values.get('current_ma')} mA")

    lines = studies._header("IF buffer at every corner", "gismixsizer buffer-corners", design)
    lines += [
        "The `ifbuffer` bench drove the buffer's hold nodes with a differential tone at fIF through ideal DC blocks "
        "and loaded each output with 50 Ω through an ideal DC block, at each corner of the locked specification. "
        "Its figures come from a coherent DFT of the transient's last 1 ns window. The same netlist then ran as an "
        "ngspice .ac at fIF, with its operating point for the current. The capacitance and leak belong to each hold "
        "node in the differential mode.",
        "",
        "| corner | gain, DFT (dB) | gain, .ac (dB) | DFT - .ac (dB) | input C, DFT (fF) | input C, .ac (fF) | "
        "leak, DFT (kΩ) | leak, .ac (kΩ) | current (mA) | V_CM (V) | OUTP (V) | OUTN (V) | settled |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name in names:
        values, judged = bench[name]
        settled = all(result.ok for result in judged.values())
        lines.append(
            f"| {name} | {values['gain_db']:.3f} | {ac[name]['gain_db']:.3f} | "
            f"{values['gain_db'] - ac[name]['gain_db']:+.3f} | {values['input_cap_ff']:.1f} | "
            f"{ac[name]['input_cap_ff']:.1f} | {values['leak_kohm']:.2f} | {ac[name]['leak_kohm']:.2f} | "
            f"{values['current_ma']:.3f} | {values['vcm_v']:.4f} | {values['outp_level_v']:.4f} | "
            f"{values['outn_level_v']:.4f} | {'yes' if settled else 'no'} |")

    least_leak = min(names, key=lambda name: bench[name][0]["leak_kohm"])
    tt_cap = bench["tt"][0]["input_cap_ff"] if "tt" in bench else math.nan
    lines += [
        "",
        f"The sizing states a hold capacitance of {design.hold_cap * 1e15:g} fF, and the buffer presents "
        f"{tt_cap:.1f} fF at tt. It states a hold-node leak of {design.hold_leak / 1e3:g} kΩ, and the least leak "
        f"that the buffer gives is {bench[least_leak][0]['leak_kohm']:.2f} kΩ at {least_leak}, where the follower's "
        "input (about β times 50 Ω, seen through the coupling capacitor) lies in parallel with the common-mode and "
        "base resistors.",
        "",
        "## DC levels of the block",
        "",
        "The top cell `vband_mixer` on its schematic (the quad, both pulse generators at the sizing's VCTRL, the "
        f"buffer and {design.common_mode['rf_resistor_um']:g} µm of rppd from RFP and RFN to VCM) ran as an "
        "ngspice operating point at each corner, with LOP, LON, RFP and RFN on capacitors, as behind the benches' "
        "DC blocks. IFP and IFN in the table are the quad's IF nodes, the hold nodes, and OUTP and OUTN the "
        "block's IF outputs. LOP and LON are the gates at rest. The gate-high column is the quad bench's gate high level "
        f"({design.gate_high:g} V) less V_CM. The DC plan asks for V_CM and the quad's RF and IF nodes between "
        f"{ifbuffer.V_CM_RANGE[0]:g} and {ifbuffer.V_CM_RANGE[1]:g} V.",
        "",
        "| corner | VCM (V) | RFP (V) | RFN (V) | IFP (V) | IFN (V) | LOP (V) | LON (V) | OUTP (V) | OUTN (V) | "
        "gate high - V_CM (V) | in range |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name in names:
        levels, ok, reasons, figures = dc[name]
        lines.append(
            f"| {name} | " + " | ".join(f"{levels[node]:.4f}" for node in ifbuffer.DC_NODES) +
            f" | {figures['gate_high_minus_vcm_v']:.3f} | {'yes' if ok else 'no: ' + '; '.join(reasons)} |")
    lines += [
        "",
        "### VCTRL current without LO",
        "",
        f"The same operating point gives the current that the block's `VCTRL` pin draws at {design.vctrl:g} V, that "
        "of both pulse generators' bias networks. A second operating point ran one pulse generator alone with its "
        "own `VCTRL` source, its LO pin on 50 Ω and OUT open. The block's current less twice that generator's shows "
        "a connection to `VCTRL` that the top cell lacks or adds.",
        "",
        "| corner | block (µA) | one generator alone (µA) | block - 2 × one generator (µA) |",
        "|---|---|---|---|",
    ]
    for name in names:
        block = dc[name][0]["vctrl_ma"] * 1e3
        single = alone[name] * 1e3
        lines.append(f"| {name} | {block:.1f} | {single:.1f} | {block - 2 * single:+.3f} |")
    lines += [
        "",
        "## Supply current",
        "",
        f"The plan gives the buffer {ifbuffer.CURRENT_BUDGET_MA:g} mA, with the V_CM divider and the current "
        "reference inside it. The generators' current is that of both pulse generators on the pulse bench at the "
        "same corner, on the schematic quad. The block total is the sum, against the specification's "
        f"{SUPPLY_ROW_MA:g} mA and the plan's total of {PLAN_TOTAL_MA:g} mA.",
        "",
        "| corner | buffer (mA) | within the buffer's budget | generators (mA) | block total (mA) | within the row |",
        "|---|---|---|---|---|---|",
    ]
    for name in names:
        buffer_current = bench[name][0]["current_ma"]
        generator_current, ok, reasons = generators[name]
        if generator_current is None:
            total_text, verdict = "no figure", "no figure: " + "; ".join(reasons)
            generator_text = "no figure"
        else:
            total = buffer_current + generator_current
            generator_text = f"{generator_current:.3f}{'' if ok else ' (not settled)'}"
            total_text, verdict = f"{total:.3f}", "yes" if total <= SUPPLY_ROW_MA else "no"
        lines.append(f"| {name} | {buffer_current:.3f} | "
                     f"{'yes' if buffer_current <= ifbuffer.CURRENT_BUDGET_MA else 'no'} | {generator_text} | "
                     f"{total_text} | {verdict} |")
    studies._write("if_buffer_corners.md", lines)
