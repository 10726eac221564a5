"""Synthetic decks of the post-script tests"""

import dataclasses
import os
import shutil
import subprocess

import numpy as np

from gismixsizer import netlist, spice
from gismixsizer.design import ROOT

CASES = ROOT / "tests" / "cases"
SIZING = ROOT / "sizing" / "vband.toml"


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
    completed = subprocess.run(["ngspice", "-b", f"{case}.cir"], cwd=folder, check=True, capture_output=True,
                               text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))

    # A post script checks the run's deck and log for npn13G2 models, as signoff leaves them
    (folder / "run.sp").write_text(text)
    (folder / "run.log").write_text(completed.stdout)
    print(f"synthetic waveforms of {case} in {folder}")
    return folder / raw


def empty_run(folder):
    """A run folder whose deck holds no npn13G2, for a post script that must fail on something else."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("* a deck without devices\n.end\n")
    return folder


def rendered_root(folder):
    """Render the cell netlists and the parameter file under folder/build, as make netlists does; return folder.

    A post script's main reads ROOT/build/params/vband.spice, so a test sets the script's ROOT to
    this folder and needs no make build before it.
    """
    for path in netlist.write_all(SIZING, folder / "build"):
        assert path.is_file(), path
    print(f"parameter file rendered in {folder / 'build' / 'params'}")
    return folder


def scaled_in_last_window(record, vectors, factor, window=1e-9):
    """The record with the named vectors scaled by factor in the last window before its end."""
    last = record.time >= record.time[-1] - window
    waves = dict(record.waves)
    for vector in vectors:
        waves[vector] = np.where(last, factor * waves[vector], waves[vector])
    print(f"{', '.join(vectors)} scaled by {factor:g} from {record.time[-1] - window:.6g} s")
    return dataclasses.replace(record, waves=waves)
