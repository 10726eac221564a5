"""ngspice runs"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import npnmodels
from .design import ROOT, DesignError, load_toml, pdk_root

LIMITS = ROOT / "signoff" / "vband_mixer.limits.toml"

LIBRARIES = (
    ("cornerMOSlv.lib", "mos_{process}"),
    ("cornerMOShv.lib", "mos_{process}"),
    ("cornerRES.lib", "res_{res}"),
    ("cornerCAP.lib", "cap_{cap}"),
    ("cornerHBT.lib", "hbt_{hbt}"),
    ("cornerDIO.lib", "dio_{diode}"),
)
# Libraries with a mismatch section beside each corner section; the diodes have none
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")
DIODE_SECTION = {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"}
# The qco change of every npn13G2, for a control block that the package writes itself
NPN_CONTROL = "\n".join(line.replace("$ROOT", str(ROOT)) for line in npnmodels.CONTROL)


class SpiceError(Exception):
    """An ngspice run that failed or left no usable output."""


def corners(path=LIMITS):
    """Return the corners of the locked limits file, in its order."""
    table = load_toml(path)
    found = table.get("corner")
    if not found:
        raise DesignError(f"{path}: no [[corner]] tables")
    result = []
    for entry in found:
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise DesignError(f"{path}: corner {entry.get('name', '?')} lacks '{key}'")
        result.append({
            "name": entry["name"],
            "process": entry["process"],
            "res": entry.get("res", "typ"),
            "cap": entry.get("cap", "typ"),
            "hbt": entry.get("hbt", "typ"),
            "vdd": float(entry["vdd"]),
            "temp": float(entry["temp"]),
            "params": dict(entry.get("params", {})),
        })
    return result


def crossings(path=LIMITS):
    """Return the crossings of the locked corners that the specification's ranges allow.

    slow_cold takes the slow corner's sections at the fast corner's temperature, and fast_hot
    the fast corner's sections at the slow corner's temperature, both at the lowest supply.
    """
    found = {entry["name"]: entry for entry in corners(path)}
    for name in ("slow", "fast"):
        if name not in found:
            raise DesignError(f"{path}: no corner named '{name}' to cross")
    low = min(entry["vdd"] for entry in found.values())
    return [dict(found["slow"], name="slow_cold", temp=found["fast"]["temp"], vdd=low),
            dict(found["fast"], name="fast_hot", temp=found["slow"]["temp"], vdd=low)]


def corner(name, path=LIMITS):
    """Return a locked corner, or one of their crossings, by name."""
    for entry in corners(path) + crossings(path):
        if entry["name"] == name:
            return entry
    raise DesignError(f"{path}: no corner named '{name}'")


def header(kit, entry, seed=None):
    """Return the model and condition lines of one corner.

    A seed selects the kit's mismatch sections, as signoff does for a mismatch sample, and
    draws the sample with that seed.
    """
    models = pdk_root() / kit / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise DesignError(f"kit '{kit}' is not installed under PDK_ROOT ({pdk_root()})")
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise DesignError(f"a mismatch seed must be a whole number of at least 1, not {seed}")
    values = dict(entry, diode=DIODE_SECTION[entry["process"]])
    lines = [f"* corner {entry['name']}" + (f", mismatch sample of seed {seed}" if seed is not None else "")]
    for library, section in LIBRARIES:
        name = section.format(**values)
        if seed is not None and library in MISMATCH_LIBRARIES:
            name += "_mismatch"
        lines.append(f".lib {models / library} {name}")
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".temp {entry['temp']:g}")
    lines.append(f".param vdd = {entry['vdd']:g}")
    lines += [f".param {name} = {value:g}" for name, value in entry["params"].items()]
    return "\n".join(lines) + "\n"


def deck_body(path):
    """Return a bench deck without its title line and .end, for wrapping."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise SpiceError(f"{path}: empty deck")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join(body) + "\n"


def set_parameter(text, name, value):
    """Replace the value of one .param line of a deck."""
    pattern = re.compile(rf"^(\.param\s+{re.escape(name)}\s*=\s*)\S+", re.IGNORECASE | re.MULTILINE)
    text, count = pattern.subn(lambda match: match.group(1) + value, text)
    if count != 1:
        raise SpiceError(f"deck has {count} lines of .param {name}, not one")
    return text


def bench_deck(bench, title, kit, corner_name, parameters, netlists, replace=(), settings=None, seed=None):
    """Wrap a bench deck with a corner, its parameters and cell netlists, as signoff does.

    Each (old, new) pair of replace edits one line of the bench, settings maps a .param of
    the bench to its new value, and a seed makes the run a mismatch sample.
    """
    bench = Path(bench)
    body = deck_body(bench)
    for old, new in replace:
        if body.count(old) != 1:
            raise SpiceError(f"{bench.name}: '{old}' does not stand exactly once")
        body = body.replace(old, new)
    for name, value in (settings or {}).items():
        if value is not None:
            body = set_parameter(body, name, f"{value:.6g}")
    body = body.replace("$ROOT", str(ROOT))
    return "\n".join([title, header(kit, corner(corner_name), seed), parameters, *netlists, body, ".end"]) + "\n"


def run(deck, folder, kit, outputs=(), kit_qco=False):
    """Run one deck in its own folder on one thread and return the log.

    A deck that holds an npn13G2 must zero its qco after every load, and the log must show it.
    kit_qco runs the kit's card unchanged instead, for a study of the simulator's fault.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = pdk_root() / kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SpiceError(f"{init}: no such file")
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    for name in (*outputs, npnmodels.SCRIPT):
        (folder / name).unlink(missing_ok=True)

    environment = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    completed = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL,
    )
    log = completed.stdout
    (folder / "run.log").write_text(log)
    fatal = [line for line in log.splitlines() if re.search(r"\berror\b|unknown model|interrupted", line, re.IGNORECASE)]
    if completed.returncode != 0:
        causes = fatal or [line for line in log.splitlines() if re.search(r"not found", line, re.IGNORECASE)]
        cause = f" ({causes[0].strip()})" if causes else ""
        raise SpiceError(f"{folder}/run.sp: ngspice exited with {completed.returncode}{cause}")
    if fatal:
        raise SpiceError(f"{folder}/run.sp: {fatal[0].strip()}")
    for name in outputs:
        if not (folder / name).is_file():
            raise SpiceError(f"{folder}/run.sp: ngspice wrote no {name}")
    if kit_qco:
        return log
    try:
        npnmodels.check_run(folder)
    except npnmodels.NpnError as error:
        raise SpiceError(f"{folder}/run.sp: {error}") from error
    return log
