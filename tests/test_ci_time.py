import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ci_time  # noqa: E402


def run_folder(path: Path, start: float, seconds: float) -> None:
    path.mkdir(parents=True)
    for name, at in (("run.sp", start), ("run.log", start + seconds)):
        (path / name).write_text("")
        os.utime(path / name, (at, at))


def test_benches_add_their_runs_and_sort_longest_first(tmp_path):
    run_folder(tmp_path / "olivecolumn" / "spec" / "column" / "tt", 1000, 300)
    run_folder(tmp_path / "olivecolumn" / "spec" / "column" / "ss_cold", 1000, 420)
    run_folder(tmp_path / "olivecolumn" / "spec" / "loop" / "tt", 5000, 9)
    run_folder(tmp_path / "olivecolumn" / "faults" / "strongarm", 2000, 60)
    run_folder(tmp_path / "cim_cell" / "spec" / "cell" / "tt", 100, 3)
    rows = ci_time.minutes(ci_time.bench_runs(tmp_path))
    assert rows[0] == ("olivecolumn column", 2, pytest.approx(12.0))
    assert [row[0] for row in rows] == ["olivecolumn column", "olivecolumn faults", "olivecolumn loop", "cim_cell cell"]
    assert rows[1][2] == pytest.approx(1.0)


def test_an_empty_run_folder_or_root_fails(tmp_path):
    (tmp_path / "olivecolumn" / "spec" / "column" / "tt").mkdir(parents=True)
    with pytest.raises(ci_time.TimeError):
        ci_time.bench_runs(tmp_path)
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(ci_time.TimeError):
        ci_time.bench_runs(empty)
    assert ci_time.main([str(tmp_path / "missing")]) == 1
