"""Levels of the op-amp's held and floating nodes over a long off phase after a count-16 read, from the drift bench."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benches import DRIFT_AFTER_NS, HELD_LINES  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ff_hot")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# the drift bench is no row of the column's sign-off, so it runs from a configuration of its own
CONFIG = """include = "signoff/olivecolumn.toml"

[[bench]]
name = "drift"
deck = "tb/drift.sp"
"""


class DriftError(Exception):
    pass


def read_figures(log: Path) -> dict[str, float]:
    if not log.exists():
        raise DriftError(f"{log} was not written")
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DriftError(f"{log}: unreadable figure in '{line.strip()}'")
        figures[match[1]] = value
    return figures


def levels(figures: dict[str, float]) -> dict[str, list[float]]:
    """Each line's level in mV 1 ns before en falls and at the drift bench's times after it."""
    if "off_ns" not in figures:
        raise DriftError("the bench gave no off phase length")
    if figures["off_ns"] <= max(DRIFT_AFTER_NS):
        raise DriftError(f"the off phase lasted {figures['off_ns']:.0f} ns, less than the last sample")
    table = {}
    for net in HELD_LINES:
        names = [f"{net}_on_mv"] + [f"{net}_off{after}_mv" for after in DRIFT_AFTER_NS]
        missing = [name for name in names if name not in figures]
        if missing:
            raise DriftError(f"the bench gave no {', '.join(missing)}")
        table[net] = [figures[name] for name in names]
    return table


def per_efold(after: list[float]) -> float:
    """Change per e-fold of off time from the second time after en falls to the last, where the drift is logarithmic."""
    return (after[-1] - after[1]) / math.log(DRIFT_AFTER_NS[-1] / DRIFT_AFTER_NS[1])


def format_table(corners: dict[str, dict[str, list[float]]]) -> str:
    times = [f"{after} ns" if after < 1000 else f"{after / 1000:g} us" for after in DRIFT_AFTER_NS]
    header = ["corner", "net", "on"] + times + [f"per e-fold, {times[1]} to {times[-1]}"]
    rows = [[corner, net] + [f"{level:.1f}" for level in samples] + [f"{per_efold(samples[1:]):+.1f}"]
            for corner, table in corners.items() for net, samples in table.items()]
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells: list[str]) -> str:
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def run(out: Path, corners: list[str]) -> None:
    out.mkdir(parents=True, exist_ok=True)
    config = out / "drift.toml"
    config.write_text(CONFIG)
    command = ["signoff", "sim", str(config.resolve()), "drift", "--corner", ",".join(corners),
               "--schematic", "-j", "2", "--out", str((out / "run").resolve())]
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise DriftError(f"{' '.join(command)} failed")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "drift")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--no-run", action="store_true", help="read the runs already in OUT")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    try:
        if not arguments.no_run:
            run(arguments.out, corners)
        tables = {corner: levels(read_figures(arguments.out / "run" / "spec" / "drift" / corner / "run.log"))
                  for corner in corners}
    except DriftError as error:
        print(f"drift_table: {error}", file=sys.stderr)
        return 1
    print("levels in mV 1 ns before en falls (on) and after it, following a count-16 read; schematics")
    print(format_table(tables))
    return 0


if __name__ == "__main__":
    sys.exit(main())
