"""Figures of the column bench: wrong reads, output step and linearity."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import benches  # noqa: E402


class BenchDataError(Exception):
    pass


def read_wrdata(text: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Time, vout and above from ngspice's wrdata of two vectors."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4:
            raise BenchDataError(f"line {number}: expected 4 columns, found {len(fields)}")
        try:
            rows.append([float(value) for value in fields])
        except ValueError as error:
            raise BenchDataError(f"line {number}: {error}") from None
    if len(rows) < 2:
        raise BenchDataError("no waveform data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchDataError("waveform holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise BenchDataError("time does not increase")
    return time, data[:, 1], data[:, 3]


def sample(time: np.ndarray, values: np.ndarray, at_seconds: float) -> float:
    if not time[0] <= at_seconds <= time[-1]:
        raise BenchDataError(f"sample at {at_seconds * 1e9:.1f} ns lies outside the run")
    return float(np.interp(at_seconds, time, values))


def figures(levels: list[float], bits: list[float], cycles: list[benches.Cycle], vdd: float) -> dict:
    """Errors, step and INL from the vout level and comparator output sampled in each cycle."""
    if len(levels) != len(cycles) or len(bits) != len(cycles):
        raise BenchDataError("one sample a cycle is needed")

    ramp = [(cycle.expect, level) for cycle, level in zip(cycles, levels) if cycle.kind == "ramp"]
    counts = np.array([count for count, _ in ramp], dtype=float)
    if set(counts) != set(range(benches.ROWS + 1)):
        raise BenchDataError("the ramp must read every count from 0 to 16")
    ramp_levels = np.array([level for _, level in ramp])
    slope, intercept = np.polyfit(counts, ramp_levels, 1)
    if slope >= 0:
        raise BenchDataError("vout must fall as the count rises")
    step = -slope
    residual = ramp_levels - (intercept + slope * counts)

    # level error that a tester's thresholds, placed from the count-0 crossing with the nominal step, must absorb
    nominal = vdd / 40
    zero = ramp_levels[counts == 0].mean()
    test_level = np.abs((zero - ramp_levels) / nominal - counts).max()

    errors = {"mixed": 0, "ramp": 0, "test": 0}
    for cycle, level, bit in zip(cycles, levels, bits):
        if cycle.kind in ("mixed", "ramp"):
            estimate = (intercept - level) / step
            if abs(estimate - cycle.expect) >= 0.5:
                errors[cycle.kind] += 1
        if cycle.test:
            above = bit > vdd / 2
            if above != (cycle.expect < cycle.threshold):
                errors["test"] += 1

    return {
        "errors": sum(errors.values()),
        "mixed_errors": errors["mixed"],
        "ramp_errors": errors["ramp"],
        "test_errors": errors["test"],
        "step_mv": 1e3 * step,
        "inl_count": float(np.max(np.abs(residual)) / step),
        "test_level_count": float(test_level),
        "zero_level_v": float(intercept),
    }


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, vout, above = read_wrdata((folder / "column.data").read_text())
    cycles = benches.column_cycles()
    levels, bits = [], []
    for cycle, (level_ns, bit_ns) in zip(cycles, benches.sample_times(cycles)):
        levels.append(sample(time, vout, level_ns * 1e-9))
        bits.append(sample(time, above, bit_ns * 1e-9) if cycle.test else 0.0)
    for name, value in figures(levels, bits, cycles, vdd).items():
        print(f"{name} = {value:.6g}")
    first = {}
    for cycle, level in zip(cycles, levels):
        if cycle.kind == "ramp":
            first.setdefault(cycle.expect, level)
    for count in sorted(first):
        print(f"level_{count}_v = {first[count]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
