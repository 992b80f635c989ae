"""Model bench: the real-number model's parameters from block runs, and the model against the transistor column."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benches import MODEL_HALVES  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "tb" / "model"
ROWS = 16
PERIOD_NS = 100.0
FIRST_RISE_NS = 5.0
HIGH_NS = 50.0
FIRST_READ_CYCLE = 2
SAMPLE_BEFORE_FALL_NS = 1.0
RESULT_AFTER_FALL_NS = 5.0
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class BenchError(Exception):
    pass


def read_columns(path: Path, columns: int) -> np.ndarray:
    """Rows of ngspice's wrdata, which repeats the time before every vector."""
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * columns:
            raise BenchError(f"{path.name} line {number}: expected {2 * columns} columns, found {len(fields)}")
        try:
            rows.append([float(value) for value in fields[::2][:1] + fields[1::2]])
        except ValueError as error:
            raise BenchError(f"{path.name} line {number}: {error}") from None
    if len(rows) < 2:
        raise BenchError(f"{path.name} holds no waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path.name} holds a value that is not finite or a time that does not increase")
    return data


def crossing(time: np.ndarray, values: np.ndarray, level: float, rising: bool, after: float) -> float:
    """First time after `after` at which values cross level in the given sense."""
    above = values > level
    edges = np.flatnonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))
    edges = edges[time[edges] > after]
    if not len(edges):
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after * 1e9:.1f} ns")
    k = edges[0]
    return float(time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k]))


def subcircuit(netlist: str, name: str) -> str | None:
    found = re.search(rf"^\.subckt {name}\b(.*?)^\.ends", netlist, re.M | re.S | re.I)
    return found.group(1) if found else None


def capacitors(body: str) -> list[tuple[str, str, float]]:
    """The cap_cmim instances of a subcircuit: top plate, bottom plate and area in um^2."""
    found = []
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[3].lower() != "cap_cmim" or not fields[0].lower().startswith("x"):
            continue
        sizes = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
        try:
            width, length = (float(sizes[key].rstrip("u")) for key in ("w", "l"))
        except (KeyError, ValueError):
            raise BenchError(f"a cap_cmim without a readable size: {line.strip()}") from None
        found.append((fields[1].lower(), fields[2].lower(), width * length))
    return found


def unit_ratio(netlist: str) -> float:
    """Cu over Cf from the units of the array, drawn and extracted or from its schematic."""
    array = subcircuit(netlist, "cim_array")
    if array is None:
        raise BenchError("cim_array is not in the netlist")
    units = capacitors(array)
    feedback = [area for plus, minus, area in units if (plus, minus) == ("col", "out")]
    cells = [area for plus, minus, area in units if plus == "col" and minus not in ("out", "vdd", "vss")]
    if not cells:
        cell = subcircuit(netlist, "cim_cell")
        if cell is None:
            raise BenchError("the array holds no unit of its own and cim_cell is not in the netlist")
        cells = [area for plus, _, area in capacitors(cell) if plus == "col"]
        if len(cells) != 1:
            raise BenchError(f"cim_cell holds {len(cells)} units on col, not one")
    elif len(cells) != ROWS:
        raise BenchError(f"the array holds {len(cells)} units on col besides the feedback units, not {ROWS}")
    if not feedback:
        raise BenchError("the array holds no feedback units")
    return float(np.mean(cells)) / sum(feedback)


def settling(time: np.ndarray, vout: np.ndarray, start: float, end: float) -> tuple[float, float]:
    """Settling constant from the 10% and 1% points of the step, and the start of the equivalent exponential."""
    window = (time >= start) & (time <= end)
    t, v = time[window], vout[window]
    final, initial = v[-1], v[0]
    step = initial - final
    if abs(step) < 0.05:
        raise BenchError(f"the count-16 step is only {step * 1e3:.1f} mV")
    remaining = (v - final) / step
    ten = crossing(t, remaining, 0.1, rising=False, after=start)
    one = crossing(t, remaining, 0.01, rising=False, after=ten)
    tau = (one - ten) / math.log(10)
    return tau, ten - tau * math.log(10)


def comparator_trip(time, inp, inn, clock, out, vdd) -> tuple[float, float]:
    """Offset and hysteresis from the decisions of a rising and a falling input ramp."""
    rises = np.flatnonzero((clock[1:] > vdd / 2) & (clock[:-1] <= vdd / 2))
    decisions = []
    for k in rises:
        at = time[k]
        held = at + 8e-9
        if held > time[-1]:
            break
        difference = np.interp(at, time, inp) - np.interp(at, time, inn)
        decisions.append((at, difference, np.interp(held, time, out) > vdd / 2))
    if len(decisions) < 20:
        raise BenchError("too few comparator decisions")
    half = time[-1] / 2
    up = [(d, bit) for at, d, bit in decisions if at < half]
    down = [(d, bit) for at, d, bit in decisions if at >= half]
    up_trip = next((d for d, bit in up if bit), None)
    down_trip = next((d for d, bit in down if not bit), None)
    if up_trip is None or down_trip is None or up[0][1] or not down[0][1]:
        raise BenchError("the comparator did not flip once each way within the ramp")
    return (up_trip + down_trip) / 2, up_trip - down_trip


def thresholds(crossing_zero: float, vdd: float) -> list[float]:
    """Tester thresholds from the count-0 crossing: half a count above even counts and below odd ones."""
    step = vdd / 40
    return [crossing_zero - (count - 0.5 if count % 2 == 0 else count + 0.5) * step for count in range(ROWS + 1)]


def expected_bits() -> list[int]:
    return [count % 2 for count in range(ROWS + 1)]


def ngspice(decks: list[str], folder: Path) -> dict[str, str]:
    """Runs the block decks side by side, one ngspice process and one thread each, and returns their logs."""
    processes = {deck: subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True) for deck in decks}
    logs = {deck: process.communicate()[0] for deck, process in processes.items()}
    for deck, log in logs.items():
        name = Path(deck).stem
        (folder / f"{name}.log").write_text(log)
        if processes[deck].returncode != 0 or re.search(r"^\s*(Error|Fatal)", log, re.M | re.I) \
                or "simulation interrupted" in log:
            raise BenchError(f"ngspice failed on {deck}, see {name}.log")
    return logs


def figure(log: str, name: str) -> float:
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise BenchError(f"{name} was not printed")
    value = float(found[-1])
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def read_levels(time: np.ndarray, vout: np.ndarray, first: int = 0, last: int = ROWS) -> dict[int, float]:
    """vout before the end of each read window of a run that reads counts first to last."""
    levels = {}
    for count in range(first, last + 1):
        cycle = FIRST_READ_CYCLE + count - first
        at = (FIRST_RISE_NS + cycle * PERIOD_NS + HIGH_NS - SAMPLE_BEFORE_FALL_NS) * 1e-9
        if at > time[-1]:
            raise BenchError(f"the run ends before the read of count {count}")
        levels[count] = float(np.interp(at, time, vout))
    return levels


def read_results(time: np.ndarray, result: np.ndarray, valid: np.ndarray, counts: np.ndarray, vdd: float) -> dict:
    """The sequencer's result for each count, taken while result_valid is high."""
    bits = {}
    for cycle in range(FIRST_READ_CYCLE + 1, FIRST_READ_CYCLE + ROWS + 3):
        at = (FIRST_RISE_NS + cycle * PERIOD_NS + HIGH_NS + RESULT_AFTER_FALL_NS) * 1e-9
        if at > time[-1]:
            break
        if np.interp(at, time, valid) < vdd / 2:
            continue
        count = int(sum(int(np.interp(at, time, counts[:, b]) > vdd / 2) << (4 - b) for b in range(5)))
        bits[count] = int(np.interp(at, time, result) > vdd / 2)
    return bits


def model_run(folder: Path, parameters: dict, levels_of: list[float]) -> tuple[list[float], dict]:
    lines = [f"localparam real {name} = {float(value):.9g};" for name, value in parameters.items()]
    lines += ["function automatic real threshold(input int count);", "    case (count)"]
    lines += [f"        {count}: return {float(level):.9g};" for count, level in enumerate(levels_of)]
    lines += ["        default: return Vcm;", "    endcase", "endfunction", ""]
    (folder / "model_params.svh").write_text("\n".join(lines))
    sources = [ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "olivecolumn_cells.sv",
               ROOT / "model" / "olivecolumn.sv", ROOT / "tb" / "model_ramp.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-o", str(folder / "model_ramp.vvp")]
                              + [str(source) for source in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed on the model:\n" + compiled.stderr)
    run = subprocess.run(["vvp", "-n", str(folder / "model_ramp.vvp")], capture_output=True, text=True, cwd=folder)
    (folder / "model_ramp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError("the model run failed, see model_ramp.log")
    levels, bits = {}, {}
    for line in run.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["level"] and len(fields) == 4:
            levels[int(fields[1])] = float(fields[3])
        elif fields[:1] == ["bit"] and len(fields) == 3:
            bits[int(fields[1])] = int(fields[2])
    missing = [cycle for cycle in range(FIRST_READ_CYCLE, FIRST_READ_CYCLE + ROWS + 1) if cycle not in levels]
    if missing:
        raise BenchError(f"the model printed no level in cycles {missing}")
    return [levels[FIRST_READ_CYCLE + count] for count in range(ROWS + 1)], bits


def main() -> int:
    mode = sys.argv[1:]
    if mode not in ([], ["--step-only"]):
        raise BenchError(f"unknown arguments {mode}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])

    # run folder: the kit's compiled models, the cells and the project's parent netlists
    pdk = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {pdk / name}\n" for name in OSDI))
    for name, source in (("header.spice", header), ("cells.spice", netlist)):
        if (folder / name).resolve() != source.resolve():
            shutil.copy(source, folder / name)
    if not (folder / "spice").exists():
        (folder / "spice").symlink_to(ROOT / "spice")

    cu_over_cf = unit_ratio(netlist.read_text())
    params = [f".param level={0.75 * vdd}"]
    (folder / "params.spice").write_text("\n".join(params) + "\n")
    for deck in ["chargeamp.sp", "loop.sp", "comparator.sp"] + [f"{half}.sp" for half in MODEL_HALVES]:
        shutil.copy(DECKS / deck, folder / deck)

    # loop gain at low frequency for the finite-gain term, and with it the model's step
    blocks = ["loop.sp"] if mode == ["--step-only"] else ["chargeamp.sp", "loop.sp", "comparator.sp"]
    logs = ngspice(blocks, folder)
    loop_gain_db = figure(logs["loop.sp"], "loop_gain_db")
    loop_gain = 10 ** (loop_gain_db / 20)
    gain = 1 / (1 + 1 / loop_gain)
    print(f"step_mv = {1e3 * vdd * cu_over_cf * gain:.6g}")
    print(f"loop_gain_db = {loop_gain_db:.6g}")
    if mode == ["--step-only"]:
        return 0

    # charge amplifier: offset, step and settling
    data = read_columns(folder / "chargeamp.data", 4)
    time, vout, vcm, xen, en = data.T
    zero_at = (FIRST_RISE_NS + PERIOD_NS + HIGH_NS - SAMPLE_BEFORE_FALL_NS) * 1e-9
    full_at = (FIRST_RISE_NS + 2 * PERIOD_NS + HIGH_NS - SAMPLE_BEFORE_FALL_NS) * 1e-9
    offset = float(np.interp(zero_at, time, vout) - np.interp(zero_at, time, vcm))
    block_step = float(np.interp(zero_at, time, vout) - np.interp(full_at, time, vout)) / ROWS
    rise = (FIRST_RISE_NS + 2 * PERIOD_NS) * 1e-9
    plates_up = crossing(time, xen, vdd / 2, True, rise)
    enable = crossing(time, en, vdd / 2, True, rise)
    hold = crossing(time, xen, vdd / 2, False, rise + HIGH_NS * 1e-9) - (rise + HIGH_NS * 1e-9)
    disable = crossing(time, en, vdd / 2, False, rise + HIGH_NS * 1e-9) - (rise + HIGH_NS * 1e-9)
    tau, start = settling(time, vout, plates_up, full_at)

    # comparator at the count-0 level
    data = read_columns(folder / "comparator.data", 4)
    comparator_offset, hysteresis = comparator_trip(*data.T, vdd)

    # model, with the tester's thresholds from the count-0 crossing that the block runs give
    vcm_level = 0.75 * vdd
    crossing_zero = vcm_level + offset + comparator_offset
    levels_of = thresholds(crossing_zero, vdd)
    parameters = {
        "Vdd": vdd, "Vcm": vcm_level, "CuOverCf": cu_over_cf, "LoopGain": loop_gain, "OffsetV": offset,
        "TauNs": tau * 1e9, "ComparatorOffsetV": comparator_offset, "HysteresisV": hysteresis,
        "PlatesUpNs": (start - rise) * 1e9, "HoldNs": hold * 1e9,
        "EnableNs": (enable - rise) * 1e9, "EnableOffNs": disable * 1e9,
    }
    model_levels, model_bits = model_run(folder, parameters, levels_of)

    step = vdd / 40
    expected = expected_bits()
    print(f"model_bit_errors = {sum(model_bits.get(count, -1) != bit for count, bit in enumerate(expected))}")
    print(f"block_step_mv = {1e3 * block_step:.6g}")
    print(f"offset_mv = {1e3 * offset:.6g}")
    print(f"tau_ns = {tau * 1e9:.6g}")
    print(f"plates_up_ns = {(plates_up - rise) * 1e9:.6g}")
    print(f"comparator_offset_mv = {1e3 * comparator_offset:.6g}")
    print(f"hysteresis_mv = {1e3 * hysteresis:.6g}")
    print(f"settle_count = {ROWS * math.exp(-((enable + 40e-9) - start) / tau):.6g}")

    # transistor column driven by the sequencer's RTL
    (folder / "params.spice").write_text("\n".join(params + [
        ".param " + " ".join(f"th{count}={float(level):.9g}" for count, level in enumerate(levels_of))]) + "\n")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(folder / "sequencer.vvp"),
                               str(ROOT / "rtl" / "sequencer.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed on the sequencer:\n" + compiled.stderr)
    # the two halves of the ramp side by side, each started by the sequencer at its first count
    ngspice([f"{half}.sp" for half in MODEL_HALVES], folder)
    levels, bits = {}, {}
    for half, (first, last) in MODEL_HALVES.items():
        data = read_columns(folder / f"{half}.data", 11)
        time, vout, above, clock, result, valid = data.T[:6]
        levels.update(read_levels(time, vout, first, last))
        found = read_results(time, result, valid, data[:, 6:11], vdd)
        bits.update({count: bit for count, bit in found.items() if first <= count <= last})

    print(f"err_count = {max(abs(model_levels[count] - levels[count]) for count in range(ROWS + 1)) / step:.6g}")
    print(f"bit_errors = {sum(bits.get(count, -1) != bit for count, bit in enumerate(expected))}")
    for count in range(ROWS + 1):
        print(f"level_{count}_v = {levels[count]:.6g}")
        print(f"model_level_{count}_v = {model_levels[count]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, KeyError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
