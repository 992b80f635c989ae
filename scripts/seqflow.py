"""Routed DRC violations and per-corner slack of the test sequencer through the stock OpenROAD flow."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "sequencer" / "config.mk"
SDC = ROOT / "flow" / "sequencer" / "constraint.sdc"
WORK = ROOT / "build" / "seqflow"
VARIANT = Path("ihp-sg13g2") / "sequencer" / "base"

CORES = 2

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# A slack this large means that no path was constrained.
UNCONSTRAINED_NS = 1e6

STA_SCRIPT = """\
define_corners {corners}
{liberty}
read_db {odb}
{spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]
foreach corner {{{corners}}} {{
  puts "setup_${{corner}}_ns = [sta::worst_slack -corner $corner -max]"
  puts "hold_${{corner}}_ns = [sta::worst_slack -corner $corner -min]"
}}
set cells 0
foreach inst [[ord::get_db_block] getInsts] {{
  if {{ ![[$inst getMaster] isFiller] }} {{ incr cells }}
}}
puts "cells = $cells"
"""

STA_LINE = re.compile(r"^(setup|hold)_(\w+)_ns = (\S+)$")


class FlowError(Exception):
    pass


def count_violations(report: str) -> int:
    violations = 0
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip() or line[0].isspace():
            continue
        if not line.startswith("violation type:"):
            raise FlowError(f"DRC report line {number} not understood: {line.strip()}")
        violations += 1
    return violations


def route_drc_errors(metrics: str) -> int:
    try:
        value = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowError(f"route metrics hold no DRC error count ({error})") from None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"route metrics give {value!r} DRC errors")
    return value


def violations(report: str, metrics: str) -> int:
    listed = count_violations(report)
    counted = route_drc_errors(metrics)
    if listed != counted:
        raise FlowError(f"DRC report lists {listed} violations, route metrics count {counted}")
    return listed


def parse_sta(output: str, corners=tuple(LIBERTY)) -> dict:
    slacks = {}
    cells = None
    for line in output.splitlines():
        line = line.strip()
        match = STA_LINE.match(line)
        if match:
            check, corner, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise FlowError(f"slack not understood: {line}") from None
            if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
                raise FlowError(f"no constrained path: {line}")
            slacks[check, corner] = value
        elif line.startswith("cells = "):
            try:
                cells = int(line.removeprefix("cells = "))
            except ValueError:
                raise FlowError(f"cell count not understood: {line}") from None

    missing = [f"{check}_{corner}_ns" for check in ("setup", "hold") for corner in corners
               if (check, corner) not in slacks]
    if missing:
        raise FlowError("timing output lacks " + ", ".join(missing))
    if not cells:
        raise FlowError("timing output lacks the cell count")

    figures = {}
    for check in ("setup", "hold"):
        figures[f"{check}_ns"] = min(slacks[check, corner] for corner in corners)
    for (check, corner), value in slacks.items():
        figures[f"{check}_{corner}_ns"] = value
    figures["cells"] = cells
    return figures


def run(command: list, log: Path) -> str:
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise FlowError(f"{command[0]} not found") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")
    return result.stdout


def require(path: Path) -> Path:
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def read(path: Path) -> str:
    return require(path).read_text()


def main() -> int:
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    platform = Path(flow_home) / "platforms" / "ihp-sg13g2"

    # every run starts from an empty work folder, so no stage is reused
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"NUM_CORES={CORES}",
         "finish"], WORK / "flow.log")

    found = violations(read(WORK / "reports" / VARIANT / "5_route_drc.rpt"),
                       read(WORK / "logs" / VARIANT / "5_2_route.json"))

    results = WORK / "results" / VARIANT
    odb = require(results / "6_final.odb")
    spef = require(results / "6_final.spef")
    libraries = {corner: require(platform / "lib" / name) for corner, name in LIBERTY.items()}

    # Read the parasitics once for each corner. A single read_spef shares one reduction of the
    # networks between the corners, and the fast corner then differs from a session of its own.
    script = STA_SCRIPT.format(
        corners=" ".join(LIBERTY),
        liberty="\n".join(f"read_liberty -corner {corner} {path}" for corner, path in libraries.items()),
        odb=odb,
        spef="\n".join(f"read_spef -corner {corner} {spef}" for corner in LIBERTY),
        sdc=require(SDC),
    )
    (WORK / "corners.tcl").write_text(script)
    output = run(["openroad", "-no_init", "-exit", "-threads", "1", str(WORK / "corners.tcl")],
                 WORK / "corners.log")
    figures = parse_sta(output)

    print(f"violations = {found}")
    print(f"setup_ns = {figures.pop('setup_ns'):.4f}")
    print(f"hold_ns = {figures.pop('hold_ns'):.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"seqflow: {error}", file=sys.stderr)
        sys.exit(1)
