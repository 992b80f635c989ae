"""Plots of the datasheet from the run folders of `make model` and `make datasheet`."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
from benches import MODEL_HALVES  # noqa: E402

ROWS = model_bench.ROWS
VDD = 1.2
SIZE = (6.4, 3.6)
DPI = 90


def save(figure, path: Path) -> None:
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def model_levels(log: Path) -> list[float]:
    levels = {}
    for line in log.read_text().splitlines():
        fields = line.split()
        if fields[:1] == ["level"] and len(fields) == 4:
            levels[int(fields[1])] = float(fields[3])
    return [levels[model_bench.FIRST_READ_CYCLE + count] for count in range(ROWS + 1)]


def transistor_levels(run: Path) -> np.ndarray:
    levels = {}
    for half, (first, last) in MODEL_HALVES.items():
        data = model_bench.read_columns(run / f"{half}.data", 11)
        levels.update(model_bench.read_levels(data[:, 0], data[:, 1], first, last))
    return np.array([levels[count] for count in range(ROWS + 1)])


def transfer(run: Path, out: Path) -> None:
    levels = transistor_levels(run)
    model = np.array(model_levels(run / "model_ramp.log"))
    counts = np.arange(ROWS + 1)
    slope, intercept = np.polyfit(counts, levels, 1)
    inl = (levels - intercept - slope * counts) / -slope

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.plot(counts, levels, "o", label="transistors, extracted op-amp and array")
    left.plot(counts, model, "-", label="model")
    left.set_xlabel("count")
    left.set_ylabel("vout (V)")
    left.legend(fontsize=8)
    left.grid(alpha=0.3)
    right.plot(counts, inl, "o-")
    right.set_xlabel("count")
    right.set_ylabel("deviation from best fit (count)")
    right.set_title("limit 0.3 count", fontsize=9)
    right.set_ylim(-0.02, 0.02)
    right.grid(alpha=0.3)
    save(figure, out / "transfer.png")


def settling(run: Path, out: Path) -> None:
    first, _ = MODEL_HALVES["column_high"]
    data = model_bench.read_columns(run / "column_high.data", 11)
    time, vout, enable = data[:, 0], data[:, 1], data[:, 11]
    figure, axis = plt.subplots(figsize=SIZE)
    for count in (16, 12, 9):
        cycle = model_bench.FIRST_READ_CYCLE + count - first
        rise = (model_bench.FIRST_RISE_NS + cycle * model_bench.PERIOD_NS) * 1e-9
        start = model_bench.crossing(time, enable, VDD / 2, True, rise - 1e-9)
        window = (time >= start - 2e-9) & (time <= start + 43e-9)
        final = np.interp(rise + 49e-9, time, vout)
        decision = (rise + model_bench.HIGH_NS * 1e-9 - start) * 1e9
        error = (vout[window] - final) / (VDD / 40)
        axis.plot((time[window] - start) * 1e9, error, label=f"count {count}")
    axis.axvline(40, color="black", lw=0.8)
    axis.axvline(decision, color="gray", lw=0.8, ls="--", label="clk falls, cclk")
    axis.axhspan(-0.25, 0.25, color="green", alpha=0.15)
    axis.set_ylim(-2, 2)
    axis.set_xlabel("time after en rises (ns)")
    axis.set_ylabel("vout less its final value (count)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out / "settling.png")


def loop(run: Path, out: Path) -> None:
    data = model_bench.read_columns(run / "loop.data", 2)
    frequency, gain, phase = data[:, 0], data[:, 1], data[:, 2]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(frequency, gain, color="tab:blue")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("loop gain (dB)", color="tab:blue")
    axis.axhline(0, color="black", lw=0.8)
    axis.grid(alpha=0.3, which="both")
    other = axis.twinx()
    other.semilogx(frequency, phase, color="tab:orange")
    other.set_ylabel("loop phase (deg)", color="tab:orange")
    save(figure, out / "loop.png")


def supply(run: Path, out: Path) -> None:
    data = model_bench.read_columns(run / "power.data", 1)
    time, current = data[:, 0], -data[:, 1]
    start = 5e-9 + 2 * model_bench.PERIOD_NS * 1e-9
    window = (time >= start) & (time <= start + 2 * model_bench.PERIOD_NS * 1e-9)
    average = np.mean(np.interp(np.linspace(start, time[-1], 20000), time, current))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot((time[window] - start) * 1e9, 1e6 * current[window])
    axis.axhline(1e6 * average, color="red", lw=0.8, label=f"average {1e6 * average:.0f} uA")
    axis.set_xlabel("time from clk rising, count 16 then count 0 (ns)")
    axis.set_ylabel("supply current (uA)")
    axis.set_ylim(-200, 2000)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out / "supply.png")


def main() -> int:
    if len(sys.argv) != 4:
        print("usage: datasheet_plots.py MODEL_RUN DATASHEET_RUNS OUT")
        return 2
    model_run, runs, out = (Path(argument) for argument in sys.argv[1:])
    out.mkdir(parents=True, exist_ok=True)
    transfer(model_run, out)
    settling(model_run, out)
    loop(runs / "loop" / "spec" / "loop" / "tt", out)
    supply(runs / "power" / "spec" / "power" / "tt", out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
