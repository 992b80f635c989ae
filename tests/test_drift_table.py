import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import drift_table  # noqa: E402
from benches import DRIFT_AFTER_NS, HELD_LINES  # noqa: E402


def log_text(level_of, off_ns: float = 1080.0) -> str:
    lines = ["Note: simulation", f"off_ns = {off_ns}"]
    for index, net in enumerate(HELD_LINES):
        lines.append(f"{net}_on_mv = {level_of(index, 0)}")
        lines += [f"{net}_off{after}_mv = {level_of(index, after)}" for after in DRIFT_AFTER_NS]
    return "\n".join(lines) + "\n"


def test_levels_follow_the_times_and_nets(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(log_text(lambda index, after: 100 * index + after / 1000))
    table = drift_table.levels(drift_table.read_figures(log))
    assert list(table) == list(HELD_LINES)
    assert table["vbp"] == [100 + after / 1000 for after in (0,) + DRIFT_AFTER_NS]


def test_logarithmic_drift_reads_its_slope_with_its_sign():
    rising = [500 + 40 * math.log(after / 33) for after in DRIFT_AFTER_NS]
    falling = [500 - 40 * math.log(after / 33) for after in DRIFT_AFTER_NS]
    assert drift_table.per_efold(rising) == pytest.approx(40)
    assert drift_table.per_efold(falling) == pytest.approx(-40)


def test_table_has_a_row_a_net_and_corner(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(log_text(lambda index, after: 400 + index))
    table = drift_table.levels(drift_table.read_figures(log))
    text = drift_table.format_table({"tt": table, "ff_hot": table})
    rows = [line for line in text.splitlines() if line.startswith(("tt ", "ff_hot "))]
    assert len(rows) == 2 * len(HELD_LINES)
    assert rows[0].split()[:3] == ["tt", "vbn", "400.0"]


def test_missing_log_fails(tmp_path):
    with pytest.raises(drift_table.DriftError):
        drift_table.read_figures(tmp_path / "run.log")


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(log_text(lambda index, after: 1.0).replace("d5_off300_mv", "d5_off301_mv"))
    with pytest.raises(drift_table.DriftError, match="d5_off300_mv"):
        drift_table.levels(drift_table.read_figures(log))


@pytest.mark.parametrize("garbled", ["nan?", "nan", "-inf"])
def test_garbled_figure_fails(tmp_path, garbled):
    log = tmp_path / "run.log"
    log.write_text(log_text(lambda index, after: 1.0).replace("o2_off100_mv = 1.0", f"o2_off100_mv = {garbled}"))
    with pytest.raises(drift_table.DriftError):
        drift_table.read_figures(log)


def test_off_phase_shorter_than_the_last_sample_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(log_text(lambda index, after: 1.0, off_ns=max(DRIFT_AFTER_NS) - 20))
    with pytest.raises(drift_table.DriftError, match="off phase"):
        drift_table.levels(drift_table.read_figures(log))
