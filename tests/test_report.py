"""Short report of a signoff run"""

import json
import shutil

import pytest

from gismixsizer import report
from gismixsizer.design import ROOT

CASE = ROOT / "tests" / "cases" / "signoff_run"


def test_report_lists_checks_rows_and_failures(tmp_path):
    out = tmp_path / "report.md"
    report.write(out, CASE)
    text = out.read_text()
    assert "Verdict: SIGNOFF OPEN." in text
    assert "| drc | pass |" in text
    assert "| quad_gain | slow | -0.352 | dB | layout |" in text
    assert "- conversion_gain: not built yet" in text
    assert "- gain_spread: NOT ON THE PENDING LIST" in text


def test_missing_run_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.write(tmp_path / "report.md", tmp_path / "absent")


def test_garbled_report_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / "report.json").write_text('{"verdict": "OPEN", "checks": ')
    with pytest.raises(report.ReportError):
        report.write(tmp_path / "report.md", tmp_path / "run")


def test_report_without_checks_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / "report.json").write_text('{"verdict": "OPEN", "figures": {}}')
    with pytest.raises(report.ReportError, match="checks"):
        report.write(tmp_path / "report.md", tmp_path / "run")


def test_garbled_value_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nquad_gain,tt,high,dB,layout\n")
    with pytest.raises(report.ReportError, match="numeric"):
        report.write(tmp_path / "report.md", tmp_path / "run")


def test_report_lists_planted_faults(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    path = tmp_path / "run" / "report.json"
    run = json.loads(path.read_text())
    run["checks"]["faults"] = {"status": "pass", "items": [
        {"name": "lossy_if_coupling", "status": "pass", "text": "caught by spec:if_buffer_gain/schematic"}]}
    path.write_text(json.dumps(run))
    report.write(tmp_path / "report.md", tmp_path / "run")
    text = (tmp_path / "report.md").read_text()
    assert "- lossy_if_coupling (pass): caught by spec:if_buffer_gain/schematic" in text


def test_report_gives_check_times_and_the_ci_time(tmp_path):
    shutil.copytree(CASE, tmp_path / "run")
    path = tmp_path / "run" / "report.json"
    run = json.loads(path.read_text())
    run["checks"]["drc"]["seconds"] = 13.4
    path.write_text(json.dumps(run))
    report.write(tmp_path / "report.md", tmp_path / "run", ci_seconds=2946.0, cores=8)
    text = (tmp_path / "report.md").read_text()
    print(next(line for line in text.splitlines() if line.startswith("The whole CI run")))

    # 2946 s is 49.1 minutes
    assert "took 49.1 minutes (2946 s) on 8 cores" in text
    assert "| drc | pass | 13 |" in text


@pytest.mark.parametrize("ci_seconds, cores", [(2946.0, None), (None, 8), (0.0, 8), (2946.0, 0)])
def test_ci_time_without_its_core_count_fails(tmp_path, ci_seconds, cores):
    with pytest.raises(report.ReportError):
        report.write(tmp_path / "report.md", CASE, ci_seconds=ci_seconds, cores=cores)
    print(f"CI time {ci_seconds} on {cores} cores fails")
