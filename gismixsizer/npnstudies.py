"""Recorded study of the npn13G2 qco change"""

import cmath
import math
import re

from . import spice, studies
from .design import Design
from .modelstudy import StudyError

WORK = studies.WORK / "npn_qco"
REPORT = "npn_qco.md"
EMITTERS = 14
BIASES = ((0.85, 0.05), (0.85, 1.0))
STEPS_PS = (0.2, 0.05, 0.0125)
AC_GHZ = (1.0, 19.0, 58.0)


def deck(design, corner_name, vbe, vce, changed):
    """One npn13G2 held at Vbe and Vce: its operating point, a transient at each step and an .ac."""
    lines = [
        f"* npn13G2 of {EMITTERS} emitters at Vbe {vbe:g} V and Vce {vce:g} V, corner {corner_name}",
        spice.header(design.kit, spice.corner(corner_name)),
        f"xq c b 0 0 npn13G2 Nx={EMITTERS}",
        f"vb b 0 dc {vbe:g} ac 1",
        f"vc c 0 dc {vce:g}",
        ".options method=gear maxord=2 reltol=1e-5 vntol=1e-9 abstol=1e-15",
        ".control",
    ]
    if changed:
        lines.append(spice.NPN_CONTROL)
    lines += ["op", "let base = -i(vb)", "echo npn base op $&base"]

    # The .ac runs first, because the kit's card may stop the finest transient
    for frequency in AC_GHZ:
        lines += [f"ac lin 1 {frequency:g}g {frequency:g}g",
                  "let input_re = real(-i(vb))", "let input_im = imag(-i(vb))",
                  "let forward_re = real(-i(vc))", "let forward_im = imag(-i(vc))",
                  f"echo npn ac {frequency:g} $&input_re $&input_im $&forward_re $&forward_im"]
    for step in STEPS_PS:
        lines += [f"tran {step:g}p 20p 0 {step:g}p", "let base = -i(vb)[length(i(vb)) - 1]",
                  f"echo npn base {step:g}ps $&base"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read(log):
    """Base currents by step name and .ac admittances by frequency from a study log.

    A step whose transient did not run has no entry.
    """
    currents = {name: float(value) for name, value in re.findall(r"^npn base (\S+) (\S+)\s*$", log, re.MULTILINE)}
    admittances = {}
    for frequency, *numbers in re.findall(r"^npn ac (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", log, re.MULTILINE):
        values = [float(number) for number in numbers]
        admittances[float(frequency)] = (complex(values[0], values[1]), complex(values[2], values[3]))
    if "op" not in currents:
        raise StudyError("no operating-point base current in the log")
    missing = [frequency for frequency in AC_GHZ if frequency not in admittances]
    if missing:
        raise StudyError(f"no .ac admittance at {', '.join(f'{value:g}' for value in missing)} GHz in the log")
    return currents, admittances


def qco(sizing):
    """The held device with the kit's qco and with qco zeroed, in transient and in .ac."""
    design = Design(sizing)
    found = {}
    for vbe, vce in BIASES:
        for changed in (False, True):
            folder = WORK / f"vce_{vce:g}_{'changed' if changed else 'kit'}"
            try:
                log = spice.run(deck(design, "tt", vbe, vce, changed), folder, design.kit, kit_qco=not changed)
            except spice.SpiceError as error:
                if changed:
                    raise
                log = (folder / "run.log").read_text()
                print(f"npn-qco: the kit's card at Vce {vce:g} V stopped: {error}")
            found[(vce, changed)] = read(log)
            print(f"npn-qco: Vce {vce:g} V, {'qco zeroed' if changed else 'kit card'}: {found[(vce, changed)][0]}")

    lines = studies._header("The npn13G2 with its qco zeroed", "gismixsizer npn-qco", design)
    lines += [
        f"One npn13G2 of {EMITTERS} emitters, the generator's pull-down, was held at fixed voltages at tt, once with "
        "the kit's card and once with qco set to zero on its model after the circuit was loaded. Every source is "
        "constant, so a transient's base current must equal the operating point's. The transient ran 20 ps at "
        "each maximum step, and the .ac drove the base with 1 V and read both terminal currents.",
        "",
        "| Vbe (V) | Vce (V) | card | operating point (uA) | " +
        " | ".join(f"transient at {step:g} ps (uA)" for step in STEPS_PS) + " |",
        "|---|---|---|---|" + "---|" * len(STEPS_PS),
    ]
    for vbe, vce in BIASES:
        for changed in (False, True):
            currents = found[(vce, changed)][0]
            cells = [f"{currents[f'{step:g}ps'] * 1e6:.2f}" if f"{step:g}ps" in currents else "no first step"
                     for step in STEPS_PS]
            lines.append(f"| {vbe:g} | {vce:g} | {'qco = 0' if changed else 'kit'} | {currents['op'] * 1e6:.2f} | " +
                         " | ".join(cells) + " |")
    lines += ["", "The small-signal admittances with and without the change:", "",
              "| Vce (V) | f (GHz) | y11, kit (mS) | y11, qco = 0 (mS) | y21, kit (mS) | y21, qco = 0 (mS) | "
              "largest change of \\|y\\| (%) |", "|---|---|---|---|---|---|---|"]
    for _, vce in BIASES:
        for frequency in AC_GHZ:
            kit = found[(vce, False)][1][frequency]
            zeroed = found[(vce, True)][1][frequency]
            change = max(abs(abs(a) - abs(b)) / abs(a) * 100 for a, b in zip(kit, zeroed))
            lines.append(f"| {vce:g} | {frequency:g} | {_complex(kit[0])} | {_complex(zeroed[0])} | "
                         f"{_complex(kit[1])} | {_complex(zeroed[1])} | {change:.2f} |")
    lines.append("")
    studies._write(REPORT, lines)
    return found


def _complex(value):
    magnitude, phase = cmath.polar(value * 1e3)
    return f"{magnitude:.4g} at {math.degrees(phase):.1f} deg"
