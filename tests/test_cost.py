# ------------------------------------------------------------------
# test_cost.py  Known answers for the bench cost table
# ------------------------------------------------------------------
import json
import os
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import cost  # noqa: E402


def run_folder(path, start, stop):
    """A run folder whose first file dates from start and last from stop (seconds)."""
    path.mkdir(parents=True)
    for name, when in (("run.sp", start), ("run.log", stop)):
        (path / name).write_text("x")
        os.utime(path / name, (when, when))


def test_runs_are_grouped_by_bench_corner_and_kind(tmp_path):
    spec = tmp_path / "spec"
    run_folder(spec / "ota" / "ss_wide_1", 1000, 1030)
    run_folder(spec / "ota" / "ss_vdd_1.62", 1000, 1010)
    run_folder(spec / "ota" / "ss_wide_0_sample_12", 2000, 2007)
    run_folder(spec / "startup" / "ff_release_-1_tramp_1e-07", 0, 4)
    run_folder(spec / "noise" / "ff_hot_low_supply_wide_1", 0, 3)
    groups = cost.runs(spec)
    assert groups[("noise", "ff_hot_low_supply", "corner runs")] == pytest.approx([3])
    assert groups[("ota", "ss", "corner runs")] == pytest.approx([10, 30])
    assert groups[("ota", "ss", "mismatch samples")] == pytest.approx([7])
    assert groups[("startup", "ff", "corner runs")] == pytest.approx([4])


def test_the_table_adds_faults_and_checks(tmp_path):
    run_folder(tmp_path / "spec" / "func" / "tt", 0, 100)
    fault = tmp_path / "faults" / "slip"
    run_folder(fault / "run" / "spec" / "ota" / "ss_wide_0", 0, 20)
    for name, when in (("build.log.cmd", 0), ("build.log", 5)):
        (fault / name).write_text("x")
        os.utime(fault / name, (when, when))
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": 120.4}, "lock": {"seconds": 0}}}))
    lines, total = cost.table(tmp_path)
    assert total == pytest.approx(125)
    assert "| func | tt | corner runs | 1 | 100 | 100 |" in lines
    assert "| fault slip | | build and runs | 1 | 25 | 20 |" in lines
    assert lines[-1] == "Wall time of each check (report.json): spec 120 s, lock 0 s."


def test_a_missing_or_foreign_folder_fails(tmp_path):
    with pytest.raises(cost.CostError, match="missing"):
        cost.table(tmp_path)
    (tmp_path / "spec" / "func" / "tt").mkdir(parents=True)
    with pytest.raises(cost.CostError, match="fewer than two files"):
        cost.table(tmp_path)
    (tmp_path / "spec" / "func" / "not a run").mkdir()
    with pytest.raises(cost.CostError, match="naming"):
        cost.runs(tmp_path / "spec")
    assert cost.main(["cost.py", str(tmp_path / "none")]) == 1
