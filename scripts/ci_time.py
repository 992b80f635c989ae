"""Each bench's time in a sign-off run, from the times of its run folders."""

import argparse
import sys
from pathlib import Path


class TimeError(Exception):
    pass


def span(folder: Path) -> float:
    """Seconds from the first file written in a folder to the last one changed."""
    times = [entry.stat().st_mtime for entry in folder.rglob("*") if entry.is_file()]
    if not times:
        raise TimeError(f"{folder} holds no file")
    return max(times) - min(times)


def bench_runs(root: Path) -> dict[str, list[float]]:
    """Run folders of every bench under build/signoff/CONFIG/spec/BENCH/CORNER, and of every fault."""
    runs: dict[str, list[float]] = {}
    for config in sorted(path for path in root.iterdir() if path.is_dir()):
        spec = config / "spec"
        if spec.is_dir():
            for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
                corners = [path for path in bench.iterdir() if path.is_dir()]
                runs[f"{config.name} {bench.name}"] = [span(corner) for corner in corners]
        faults = config / "faults"
        if faults.is_dir():
            runs[f"{config.name} faults"] = [span(fault) for fault in faults.iterdir() if fault.is_dir()]
    if not runs:
        raise TimeError(f"no run folder under {root}")
    return runs


def minutes(runs: dict[str, list[float]]) -> list[tuple[str, int, float]]:
    """Each bench's runs and minutes, longest first."""
    rows = [(name, len(times), sum(times) / 60) for name, times in runs.items()]
    return sorted(rows, key=lambda row: (-row[2], row[0]))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff")
    args = parser.parse_args(argv)
    try:
        rows = minutes(bench_runs(Path(args.root)))
    except (TimeError, OSError) as error:
        print(f"ci_time: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':40} {'runs':>5} {'minutes':>8}")
    for name, count, total in rows:
        print(f"{name:40} {count:5d} {total:8.1f}")
    print(f"{'all':40} {sum(row[1] for row in rows):5d} {sum(row[2] for row in rows):8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
