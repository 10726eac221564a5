"""Short report of a signoff run"""

import json
import os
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
    stamp_run(tmp_path / "run" / "spec" / "quad" / "tt", 100.0, 130.0)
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


# Cost of each bench

def stamp_run(folder, start, end, post_end=None):
    """A run folder whose command and log files carry the given times in seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    files = [("run.log.cmd", start), ("run.log", end)]
    if post_end is not None:
        files += [("post.log.cmd", end), ("post.log", post_end)]
    for name, moment in files:
        (folder / name).write_text(name)
        os.utime(folder / name, (moment, moment))


def test_costs_sum_each_bench_and_the_faults(tmp_path):
    stamp_run(tmp_path / "spec" / "conversion" / "tt", 100.0, 130.0, 135.0)
    stamp_run(tmp_path / "spec" / "conversion" / "slow", 100.0, 140.0, 142.0)
    stamp_run(tmp_path / "spec" / "band" / "tt", 200.0, 500.0)
    stamp_run(tmp_path / "faults" / "bias_short" / "run" / "spec" / "conversion" / "fast", 10.0, 70.0, 71.0)

    # The fault's own log spans its runs, so it is not counted again
    stamp_run(tmp_path / "faults" / "bias_short", 0.0, 80.0)
    found = report.costs(tmp_path)
    print(found)

    # conversion: 30 + 5 and 40 + 2 s; band 300 s; the fault's run 60 + 1 s
    assert found["conversion"] == (2, pytest.approx(77.0, abs=1e-6))
    assert found["band"] == (1, pytest.approx(300.0, abs=1e-6))
    assert found["faults"] == (1, pytest.approx(61.0, abs=1e-6))


def test_run_without_its_log_fails(tmp_path):
    stamp_run(tmp_path / "spec" / "conversion" / "tt", 100.0, 130.0)
    (tmp_path / "spec" / "conversion" / "tt" / "run.log").unlink()
    with pytest.raises(report.ReportError, match="never ended"):
        report.costs(tmp_path)


def test_log_older_than_its_command_fails(tmp_path):
    stamp_run(tmp_path / "spec" / "conversion" / "tt", 130.0, 100.0)
    with pytest.raises(report.ReportError, match="older"):
        report.costs(tmp_path)


def test_run_outside_a_bench_folder_fails(tmp_path):
    stamp_run(tmp_path / "spec" / "conversion", 100.0, 130.0)
    with pytest.raises(report.ReportError, match="outside"):
        report.costs(tmp_path)


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(report.ReportError, match="no run"):
        report.costs(tmp_path)


@pytest.mark.parametrize("order", [(2, 8), (8, 2)])
def test_cost_table_puts_the_most_cores_first(tmp_path, order):
    for cores in order:
        seconds = 100.0 * cores
        (tmp_path / f"signoff_costs_{cores}cores.csv").write_text(
            "# test\nitem,kind,runs,seconds\n"
            f"ci,ci,1,{seconds}\nspec,check,1,{seconds / 2}\nquad,bench,3,{cores}\nifbuffer,bench,3,{cores + 1}\n"
            f"vctrl,bench,1,{cores}\nabc{cores},commit,0,0\n")
    lines = report.cost_lines(tmp_path)
    print("\n".join(lines))
    assert "| item | line ÷ 1.7 (core-s) | 8 cores at abc8 | 2 cores at abc2 |" in lines
    assert "| VCTRL | 88 | 8 in 1 run | 2 in 1 run |" in lines

    # quad and IF buffer share one line of 135 / 1.7 = 79 core-s: 8 + 9 s and 2 + 3 s
    assert "| quad and IF buffer | 79 | 17 in 6 runs | 5 in 6 runs |" in lines
    assert "| conversion | 88 | none | none |" in lines
    assert "| check spec | | 400 | 100 |" in lines
    assert "| whole CI run | | 800 | 200 |" in lines


def test_garbled_cost_file_fails(tmp_path):
    (tmp_path / "signoff_costs_2cores.csv").write_text("item,kind,runs,seconds\nquad,bench,three,4\n")
    with pytest.raises(report.ReportError):
        report.cost_lines(tmp_path)
