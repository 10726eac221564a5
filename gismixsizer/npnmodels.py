"""npn13G2 model changes at run time"""

import re
import sys
from pathlib import Path

# ngspice 45's VBIC transient stamps the extrinsic base-collector epi charge without its correction
# term, and the kit's card switches that charge on with qco = 1e-18. Zero qco on the model card that
# each of the kit's npn13G2 subcircuits holds, per instance, and leave the kit's files alone.
MODELS = {
    "npn13g2": "npn13g2_nx_vbic",
    "npn13g2_5t": "npn13g2_nx_vbic",
    "npn13g2l": "npn13g2l_nx_vbic",
    "npn13g2l_5t": "npn13g2l_nx_vbic",
    "npn13g2v": "npn13g2v_nx_vbic",
    "npn13g2v_5t": "npn13g2v_nx_vbic",
}
SCRIPT = "npn_qco.cmd"
BEGIN = "npn13G2 qco table of"
END = "npn13G2 qco end"
ROW = "npn13G2 qco"

# The deck's own call: write the changes from the netlist in run.sp, then apply them
CONTROL = [
    f"shell $ROOT/.venv/bin/python -m gismixsizer.npnmodels run.sp {SCRIPT}",
    f"alias npn_qco source {SCRIPT}",
    "npn_qco",
]


class NpnError(Exception):
    """A netlist, script or log of the qco change that can't be read, or a run that kept qco."""


def _lines(path, seen):
    """Logical lines of a deck and of every file it includes, with continuations joined."""
    path = Path(path)
    if path in seen:
        raise NpnError(f"{path}: included twice in one chain")
    if not path.is_file():
        raise NpnError(f"{path}: no such file")
    seen = seen | {path}
    logical = []
    for raw in path.read_text(errors="replace").splitlines():
        text = re.split(r"\s;|\s\$\s", raw, maxsplit=1)[0].rstrip()
        if text.startswith("+"):
            if not logical:
                raise NpnError(f"{path}: continuation line without a line to continue")
            logical[-1] += " " + text[1:].strip()
        elif text and not text.startswith("*"):
            logical.append(text.strip())
    result, in_control = [], False
    for text in logical:
        word = text.split()[0].lower()
        if word == ".control":
            in_control = True
        elif word == ".endc":
            in_control = False
        elif in_control:
            continue
        elif word in (".include", ".inc"):
            name = text.split(None, 1)[1].strip().strip("'\"") if len(text.split()) > 1 else ""
            if not name:
                raise NpnError(f"{path}: .include without a file")
            included = Path(name) if Path(name).is_absolute() else path.parent / name
            result += _lines(included, seen)
        else:
            result.append(text)
    return result


def _subcircuit(words):
    """The subcircuit that an X line instantiates: the last word before its parameters."""
    first = next((index for index, word in enumerate(words) if "=" in word or word.lower() == "params:"),
                 len(words))
    if first < 2:
        raise NpnError(f"instance line '{' '.join(words)}' has no subcircuit name")
    return words[first - 1].lower()


def instances(deck):
    """Return the ngspice path and model of every npn13G2 instance that a deck simulates.

    The deck's .include files are read relative to the file that names them, and the kit's
    .lib sections are not read, because no npn13G2 is instantiated there.
    """
    definitions, top, current = {}, [], None
    for text in _lines(deck, frozenset()):
        words = re.sub(r"\s*=\s*", "=", text).split()
        word = words[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NpnError(f"{deck}: .subckt {words[1] if len(words) > 1 else ''} inside {current}")
            if len(words) < 2:
                raise NpnError(f"{deck}: .subckt without a name")
            current = words[1].lower()
            definitions[current] = []
        elif word == ".ends":
            if current is None:
                raise NpnError(f"{deck}: .ends without .subckt")
            current = None
        elif word.startswith("x"):
            (definitions[current] if current is not None else top).append((word, _subcircuit(words)))
    if current is not None:
        raise NpnError(f"{deck}: .subckt {current} has no .ends")

    found = []

    def walk(prefix, entries, chain):
        for name, subcircuit in entries:
            path = f"{prefix}{name}"
            if subcircuit in MODELS:
                found.append((path, f"{path}:{MODELS[subcircuit]}"))
            elif subcircuit in definitions:
                if subcircuit in chain:
                    raise NpnError(f"{deck}: subcircuit {subcircuit} instantiates itself")
                walk(f"{path}.", definitions[subcircuit], chain | {subcircuit})

    walk("", top, frozenset())
    return found


def script(found):
    """The ng_script that zeroes qco on every model and prints the table that the check reads."""
    lines = ["*ng_script", ".control"]
    lines += [f"altermod {model} qco=0" for _, model in found]
    lines.append(f"echo {BEGIN} {len(found)} instances")
    lines.append("showmod all : qco")
    for path, model in found:
        lines.append(f"let npn_qco_value = @{model}[qco]")
        lines.append(f"echo {ROW} {path} $&npn_qco_value")
    lines += [f"echo {END}", ".endc"]
    return "\n".join(lines) + "\n"


def _table(lines, start, expected):
    """Read one printed table from its first line; return the index after it and its faults."""
    faults, paths, vbic, index = [], {}, [], start + 1
    in_vbic = False
    while index < len(lines) and not lines[index].startswith((END, "Circuit:", "Doing analysis")):
        text = lines[index].strip()
        if text.startswith(ROW + " "):
            words = text.split()
            if len(words) != 4:
                faults.append(f"unreadable row '{text}'")
            else:
                paths[words[2]] = words[3]
        elif re.search(r"\bmodels\b", text):
            in_vbic = "VBIC" in text
        elif in_vbic and text.split()[:1] == ["qco"]:
            vbic += text.split()[1:]
        index += 1
    if index == len(lines) or not lines[index].startswith(END):
        return index, ["a table without its end line"]
    for path, value in paths.items():
        if _number(value) != 0.0:
            faults.append(f"{path} keeps qco = {value}")
    for value in vbic:
        if _number(value) != 0.0:
            faults.append(f"a VBIC model keeps qco = {value}")
    if len(vbic) != len(expected):
        faults.append(f"{len(vbic)} VBIC models against {len(expected)} npn13G2 instances in the netlist")
    missing = sorted(set(expected) - set(paths))
    if missing:
        faults.append("no row for " + ", ".join(missing))
    extra = sorted(set(paths) - set(expected))
    if extra:
        faults.append("rows for instances not in the netlist: " + ", ".join(extra))
    return index + 1, faults


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None


def check_log(log, expected):
    """Refuse a log in which any analysis ran without a full table of zeros since the last load.

    expected is the list of npn13G2 paths of the netlist. Return the number of analyses judged.
    """
    lines = log.splitlines()
    ready, faults_seen, analyses, index = False, [], 0, 0
    while index < len(lines):
        text = lines[index]
        if text.startswith("Circuit:"):
            ready = False
        elif text.startswith(BEGIN):
            declared = re.match(rf"{re.escape(BEGIN)} (\d+) instances$", text.strip())
            index, faults = _table(lines, index, expected)
            if declared is None:
                faults.append(f"unreadable table head '{text.strip()}'")
            ready = not faults
            faults_seen = faults
            continue
        elif text.startswith("Doing analysis at TEMP"):
            if not ready:
                reason = "; ".join(faults_seen) if faults_seen else "no table of zeros since the circuit was loaded"
                raise NpnError(f"an analysis ran with qco not zeroed on every npn13G2 ({reason})")
            analyses += 1
        index += 1
    if analyses == 0:
        raise NpnError("the log holds no analysis")
    return analyses


def check_run(folder):
    """Check a run folder's run.log against the npn13G2 instances of its run.sp.

    A netlist without npn13G2 needs no table. Return the number of instances.
    """
    folder = Path(folder)
    found = instances(folder / "run.sp")
    if not found:
        return 0
    log = folder / "run.log"
    if not log.is_file():
        raise NpnError(f"{log}: no such file")
    check_log(log.read_text(errors="replace"), [path for path, _ in found])
    return len(found)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m gismixsizer.npnmodels DECK SCRIPT", file=sys.stderr)
        return 2
    deck, target = argv
    Path(target).unlink(missing_ok=True)
    try:
        found = instances(deck)
    except NpnError as error:
        print(f"npnmodels: {error}", file=sys.stderr)
        return 1
    Path(target).write_text(script(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
