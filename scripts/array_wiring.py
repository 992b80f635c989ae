"""col's wiring capacitance in the extracted array, by what it reaches, and the step it implies."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_bench import BenchError, capacitors, subcircuit  # noqa: E402

ROWS = 16
FEEDBACK_UNITS = 40
NOMINAL_VDD = 1.2

# the kit's typical cap_cmim: area and perimeter terms
AREA_FF_PER_UM2 = 1.5
PERIMETER_FF_PER_UM = 0.04

VALUE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)([fpna]?)$", re.I)
SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "a": 1e-3}


def farads(text: str) -> float:
    """A SPICE capacitance in fF."""
    found = VALUE.match(text)
    if not found:
        raise BenchError(f"unreadable capacitance {text}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def wiring(body: str) -> dict[str, float]:
    """Capacitance from col to out, to the cells' plates, to the row lines and to the rest, in fF."""
    totals = {"out": 0.0, "plates": 0.0, "rows": 0.0, "other": 0.0}
    seen = False
    for line in body.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) != 4:
            raise BenchError(f"unreadable capacitor line: {line.strip()}")
        ends = [fields[1].lower(), fields[2].lower()]
        if "col" not in ends:
            continue
        seen = True
        other = ends[1] if ends[0] == "col" else ends[0]
        if other == "out":
            group = "out"
        elif re.fullmatch(r"xcell\d+_plate", other):
            group = "plates"
        elif re.fullmatch(r"(word|xb)\d+", other):
            group = "rows"
        else:
            group = "other"
        totals[group] += farads(fields[3])
    if not seen:
        raise BenchError("the array holds no wiring capacitance on col; is it the extracted netlist?")
    return totals


def unit_ff(body: str) -> float:
    units = [area for plus, minus, area in capacitors(body) if (plus, minus) == ("col", "out")]
    if len(units) != FEEDBACK_UNITS or len({round(area, 6) for area in units}) != 1:
        raise BenchError(f"expected {FEEDBACK_UNITS} equal feedback units, found {len(units)}")
    for line in body.splitlines():
        fields = line.split()
        if len(fields) > 3 and fields[3].lower() == "cap_cmim" and fields[1:3] == ["col", "out"]:
            sizes = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
            width, length = (float(sizes[key].rstrip("u")) for key in ("w", "l"))
            return width * length * AREA_FF_PER_UM2 + 2 * (width + length) * PERIMETER_FF_PER_UM
    raise BenchError("no feedback unit")


def implied_step_mv(unit: float, totals: dict[str, float]) -> float:
    """vdd Cu/Cf at 1.2 V, with each cell's share of the plate wiring in Cu and col's wiring to out in Cf."""
    cu = unit + totals["plates"] / ROWS
    cf = FEEDBACK_UNITS * unit + totals["out"]
    return 1e3 * NOMINAL_VDD * cu / cf


def main(argv: list[str]) -> int:
    path = Path(argv[0]) if argv else Path(os.environ["SIGNOFF_NETLIST"])
    body = subcircuit(path.read_text(), "cim_array")
    if body is None:
        raise BenchError(f"cim_array is not in {path}")
    totals = wiring(body)
    unit = unit_ff(body)
    print(f"col_out_ff = {totals['out']:.6g}")
    print(f"col_plates_ff = {totals['plates']:.6g}")
    print(f"col_rows_ff = {totals['rows']:.6g}")
    print(f"col_other_ff = {totals['other']:.6g}")
    print(f"col_total_ff = {sum(totals.values()):.6g}")
    print(f"unit_ff = {unit:.6g}")
    print(f"implied_step_mv = {implied_step_mv(unit, totals):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, KeyError, OSError, ValueError) as error:
        print(f"array wiring: {error}", file=sys.stderr)
        sys.exit(1)
