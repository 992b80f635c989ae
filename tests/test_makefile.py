import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DRAWING = "layout/opamp.py build/gds/opamp.gds"
MODEL_PARAMS = Path("build/model/spec/model/tt/model_params.svh")


def dry_run(folder, target):
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
    done = subprocess.run(["make", "--no-print-directory", "-n", target], cwd=folder,
                          capture_output=True, text=True, check=True)
    return done.stdout.splitlines()


def first(lines, *words):
    return min((number for number, line in enumerate(lines) if any(word in line for word in words)), default=None)


# the column benches simulate the op-amp's extracted layout, which a fresh clone does not have
@pytest.mark.parametrize("target", ["column", "test", "signoff", "model", "model-corners", "datasheet", "crossings"])
def test_layout_is_drawn_before_the_first_simulation(tmp_path, target):
    lines = dry_run(tmp_path, target)
    simulated = first(lines, "signoff sim", "signoff run")
    assert simulated is not None, target
    drawn = first(lines, DRAWING)
    assert drawn is not None and drawn < simulated, target


def test_model_records_runs_the_model_where_it_has_not_run(tmp_path):
    lines = dry_run(tmp_path, "model-records")
    simulated = first(lines, "signoff sim signoff/olivecolumn.toml model ")
    assert simulated is not None
    assert first(lines, DRAWING) < simulated < first(lines, "iverilog")


def test_model_records_reuses_the_last_model_run(tmp_path):
    (tmp_path / MODEL_PARAMS).parent.mkdir(parents=True)
    (tmp_path / MODEL_PARAMS).write_text("")
    lines = dry_run(tmp_path, "model-records")
    assert first(lines, "signoff sim") is None
    assert first(lines, "vvp -n") is not None
