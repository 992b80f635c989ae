"""Sequencer benches in Icarus: the self-checking bench around the column's model and the reset test."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "olivecolumn_cells.sv", ROOT / "model" / "olivecolumn.sv"]
FIGURES = {"seqbench": "failures", "seqreset": "unknown_outputs"}


class BenchError(Exception):
    pass


def figure(log: str, name: str) -> int:
    """The one count that a bench prints as 'name = N'; a time-out, a missing or a garbled line fails."""
    if re.search(r"\btime-out\b", log, re.I):
        raise BenchError(f"the bench reported a time-out before printing {name}")
    lines = [line for line in log.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise BenchError(f"{name} was not printed")
    if len(lines) > 1:
        raise BenchError(f"{name} was printed {len(lines)} times")
    found = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not found:
        raise BenchError(f"cannot read {name} from '{lines[0].strip()}'")
    return int(found.group(1))


def run_bench(bench: str, folder: Path) -> str:
    program = folder / f"{bench}.vvp"
    sources = [str(source) for source in SOURCES + [ROOT / "tb" / f"{bench}.sv"]]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(program)] + sources,
                              capture_output=True, text=True)
    (folder / f"{bench}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {bench}:\n{compiled.stdout}{compiled.stderr}")
    if compiled.stderr.strip():
        print(compiled.stderr.rstrip(), file=sys.stderr)

    # vvp runs in the build folder, so nothing it writes lands in the project
    run = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{bench}.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode} on {bench}, see {folder / bench}.log")
    if re.search(r"^(ERROR|FATAL)\b", log, re.M):
        raise BenchError(f"vvp reported an error on {bench}, see {folder / bench}.log")
    return log


def measure(folder: Path) -> int:
    values = {name: figure(run_bench(bench, folder), name) for bench, name in FIGURES.items()}
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        Path(folder).mkdir(parents=True, exist_ok=True)
        return measure(Path(folder))
    with tempfile.TemporaryDirectory(prefix="seqbench-") as scratch:
        return measure(Path(scratch))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"seqbench: {error}", file=sys.stderr)
        sys.exit(1)
