import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import seqbench  # noqa: E402


def test_figure_known_answer():
    log = "1475.0 ns, run 1: count 3 returned 0, expected 1\nfailures = 2\nseqbench.sv:94: $finish called\n"
    assert seqbench.figure(log, "failures") == 2
    assert seqbench.figure("x: 16 bits x or z after reset\nunknown_outputs = 16\n", "unknown_outputs") == 16


def test_missing_line_fails():
    with pytest.raises(seqbench.BenchError, match="not printed"):
        seqbench.figure("seqbench.sv:94: $finish called\n", "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = two", "failures = -1", "failures = 3 4",
                                  "failures: 3", "failures = 1.5"])
def test_garbled_line_fails(line):
    with pytest.raises(seqbench.BenchError, match="cannot read"):
        seqbench.figure(line + "\n", "failures")


def test_repeated_line_fails():
    with pytest.raises(seqbench.BenchError, match="2 times"):
        seqbench.figure("failures = 0\nfailures = 0\n", "failures")


def test_time_out_fails():
    log = "20000.0 ns, run 1: time-out before the tester finished\nfailures = 1\n"
    with pytest.raises(seqbench.BenchError, match="time-out"):
        seqbench.figure(log, "failures")


def test_benches_pass(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "scripts" / "seqbench.py")], cwd=ROOT,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert seqbench.figure(run.stdout, "failures") == 0
    assert seqbench.figure(run.stdout, "unknown_outputs") == 0
