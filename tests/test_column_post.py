import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import benches  # noqa: E402
import column_post  # noqa: E402

VDD = 1.2
ZERO = 0.9
STEP = 0.030


def ideal_levels(cycles, step=STEP):
    return [ZERO - step * (cycle.expect or 0) for cycle in cycles]


def ideal_bits(cycles, levels):
    bits = []
    for cycle, level in zip(cycles, levels):
        threshold = ZERO - cycle.threshold * STEP
        bits.append(VDD if cycle.test and level > threshold else 0.0)
    return bits


def ramp_index(cycles, count):
    return next(k for k, cycle in enumerate(cycles) if cycle.kind == "ramp" and cycle.expect == count)


def test_ideal_column_has_no_errors():
    cycles = benches.column_cycles()
    levels = ideal_levels(cycles)
    result = column_post.figures(levels, ideal_bits(cycles, levels), cycles, VDD)
    assert result["errors"] == 0
    assert result["step_mv"] == pytest.approx(30.0, abs=1e-9)
    assert result["inl_count"] == pytest.approx(0.0, abs=1e-9)


def test_single_bump_gives_known_inl_and_step():
    # a 6 mV bump at count 5 leaves 6 * (1 - 1/17 - 9/408) mV of residual and tilts the fit by 6 * 3/408 mV
    cycles = benches.column_cycles()
    levels = ideal_levels(cycles)
    levels[ramp_index(cycles, 5)] += 0.006
    result = column_post.figures(levels, ideal_bits(cycles, levels), cycles, VDD)
    step = 0.030 + 0.006 * 3 / 408
    assert result["step_mv"] == pytest.approx(1e3 * step, rel=1e-9)
    assert result["inl_count"] == pytest.approx(0.006 * (1 - 1 / 17 - 9 / 408) / step, rel=1e-9)
    assert result["errors"] == 0


@pytest.mark.parametrize("order", [(3, 12), (12, 3)])
def test_worst_bump_wins_in_either_order(order):
    cycles = benches.column_cycles()
    levels = ideal_levels(cycles)
    levels[ramp_index(cycles, order[0])] += 0.004
    levels[ramp_index(cycles, order[1])] -= 0.002
    result = column_post.figures(levels, ideal_bits(cycles, levels), cycles, VDD)
    counts = np.array([cycle.expect for cycle in cycles if cycle.kind == "ramp"], dtype=float)
    ramp = np.array([level for cycle, level in zip(cycles, levels) if cycle.kind == "ramp"])
    slope, intercept = np.polyfit(counts, ramp, 1)
    worst = np.max(np.abs(ramp - intercept - slope * counts)) / -slope
    assert result["inl_count"] == pytest.approx(worst, rel=1e-9)
    assert result["inl_count"] > 0.004 * 0.8 / STEP


def test_half_the_step_is_caught():
    cycles = benches.column_cycles()
    levels = ideal_levels(cycles, step=STEP / 2)
    result = column_post.figures(levels, ideal_bits(cycles, levels), cycles, VDD)
    assert result["step_mv"] == pytest.approx(15.0)


def mixed_index(cycles, inputs):
    return next(k for k, cycle in enumerate(cycles) if cycle.kind == "mixed" and cycle.inputs == inputs)


def test_lost_one_in_the_pattern_read_counts_once():
    cycles = benches.column_cycles()
    ones = sum(1 << row for row, bit in enumerate(benches.PATTERN) if bit)
    levels = ideal_levels(cycles)
    levels[mixed_index(cycles, ones)] += STEP
    result = column_post.figures(levels, ideal_bits(cycles, levels), cycles, VDD)
    assert result["mixed_errors"] == 1
    assert result["errors"] == 1


def test_stray_one_in_the_complement_read_misses_its_count_and_test_bit():
    cycles = benches.column_cycles()
    zeros = sum(1 << row for row, bit in enumerate(benches.PATTERN) if not bit)
    levels = ideal_levels(cycles)
    levels[mixed_index(cycles, zeros)] -= STEP
    result = column_post.figures(levels, ideal_bits(cycles, levels), cycles, VDD)
    assert result["mixed_errors"] == 1
    assert result["test_errors"] == 1
    assert result["errors"] == 2


def test_shift_under_half_a_count_is_no_error():
    cycles = benches.column_cycles()
    levels = ideal_levels(cycles)
    for k, cycle in enumerate(cycles):
        if cycle.kind == "mixed":
            levels[k] += 0.4 * STEP if cycle.expect else -0.4 * STEP
    result = column_post.figures(levels, ideal_bits(cycles, levels), cycles, VDD)
    assert result["errors"] == 0


def test_swapped_comparator_bits_are_all_wrong():
    cycles = benches.column_cycles()
    levels = ideal_levels(cycles)
    bits = [VDD - bit if cycle.test else bit for cycle, bit in zip(cycles, ideal_bits(cycles, levels))]
    result = column_post.figures(levels, bits, cycles, VDD)
    assert result["test_errors"] == 4


def test_rising_output_is_rejected():
    cycles = benches.column_cycles()
    levels = [ZERO + STEP * (cycle.expect or 0) for cycle in cycles]
    with pytest.raises(column_post.BenchDataError):
        column_post.figures(levels, [0.0] * len(cycles), cycles, VDD)


def test_missing_cycle_is_rejected():
    cycles = benches.column_cycles()
    levels = ideal_levels(cycles)
    with pytest.raises(column_post.BenchDataError):
        column_post.figures(levels[:-1], ideal_bits(cycles, levels), cycles, VDD)


@pytest.mark.parametrize("text", ["", "1e-9 0.9 1e-9\n", "0 0.9 0 0\n1e-9 x 1e-9 0\n",
                                  "0 0.9 0 0\n0 0.9 0 0\n", "0 0.9 0 0\n1e-9 nan 1e-9 0\n"])
def test_garbled_wrdata_is_rejected(text):
    with pytest.raises(column_post.BenchDataError):
        column_post.read_wrdata(text)


def test_sample_outside_the_run_is_rejected():
    time = np.array([0.0, 1e-9])
    with pytest.raises(column_post.BenchDataError):
        column_post.sample(time, np.array([0.0, 1.0]), 2e-9)


def test_missing_data_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "column_post.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "errors =" not in result.stdout


def test_whole_file_gives_figures(tmp_path):
    cycles = benches.column_cycles()
    levels = ideal_levels(cycles)
    bits = ideal_bits(cycles, levels)
    # the run ends after the last level, before the last cycle's comparator bit
    rows = []
    for cycle, (level_ns, bit_ns), level, bit in zip(cycles, benches.sample_times(cycles), levels, bits):
        for time in (level_ns - 0.5, level_ns + 0.5):
            rows.append((time, level, bit if time > level_ns else 0.0))
        if cycle.test:
            for time in (bit_ns - 0.5, bit_ns + 0.5):
                rows.append((time, level, bit))
    rows.sort()
    assert rows[-1][0] < benches.sample_times(cycles)[-1][1]
    text = "".join(f"{t * 1e-9:.6e} {v:.6e} {t * 1e-9:.6e} {b:.6e}\n" for t, v, b in rows)
    (tmp_path / "column.data").write_text(text)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "column_post.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True, check=True)
    assert "errors = 0" in result.stdout
    assert "step_mv = 30" in result.stdout


def test_test_level_follows_the_count_zero_crossing_and_nominal_step():
    # a step 2% short of vdd/40 leaves 16 * 0.02 count at count 16; a common shift leaves nothing
    cycles = benches.column_cycles()
    levels = [level + 0.011 for level in ideal_levels(cycles, step=0.98 * STEP)]
    result = column_post.figures(levels, ideal_bits(cycles, levels), cycles, VDD)
    assert result["test_level_count"] == pytest.approx(16 * 0.02, rel=1e-9)


@pytest.mark.parametrize("order", [(4, 13), (13, 4)])
def test_test_level_takes_the_larger_miss_in_either_order(order):
    cycles = benches.column_cycles()
    levels = ideal_levels(cycles)
    levels[ramp_index(cycles, order[0])] += 0.003
    levels[ramp_index(cycles, order[1])] -= 0.006
    result = column_post.figures(levels, ideal_bits(cycles, levels), cycles, VDD)
    assert result["test_level_count"] == pytest.approx(0.006 / STEP, rel=1e-9)
