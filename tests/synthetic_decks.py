"""Synthetic decks of the post-script tests"""

import os
import shutil
import subprocess

from gismixsizer import spice
from gismixsizer.design import ROOT

CASES = ROOT / "tests" / "cases"


def run_case(case, folder, raw, changes=(), replace=()):
    """Run tests/cases/CASE.cir with some .param values or lines changed; return its raw file."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = (CASES / f"{case}.cir").read_text()
    for name, value in changes:
        text = spice.set_parameter(text, name, value)
    for old, new in replace:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{case}.cir").write_text(text)
    subprocess.run(["ngspice", "-b", f"{case}.cir"], cwd=folder, check=True, capture_output=True,
                   env=dict(os.environ, OMP_NUM_THREADS="1"))
    print(f"synthetic waveforms of {case} in {folder}")
    return folder / raw
