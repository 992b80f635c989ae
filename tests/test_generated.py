import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import numpy as np  # noqa: E402

import benches  # noqa: E402
import netlists  # noqa: E402


def test_parent_netlists_are_current():
    assert (ROOT / "spice" / "chargeamp.spice").read_text() == netlists.chargeamp()
    assert (ROOT / "spice" / "olivecolumn.spice").read_text() == netlists.olivecolumn()


def test_benches_are_current():
    for name, deck in [("column", benches.column_deck), ("offset", benches.offset_deck),
                       ("settle", benches.settle_deck), ("power", benches.power_deck),
                       ("offcur", benches.offcur_deck), ("slowrate", benches.slowrate_deck),
                       ("drift", benches.drift_deck)]:
        assert (ROOT / "tb" / f"{name}.sp").read_text() == deck(), name
    for name in benches.MODEL_HALVES:
        assert (ROOT / "tb" / "model" / f"{name}.sp").read_text() == benches.model_column_deck(name), name
    for low in benches.SWEEP_LOW_NS:
        deck = (ROOT / "tb" / "sweep" / f"slowrate_{low}.sp").read_text()
        assert deck == benches.slowrate_deck(deck.splitlines()[0], float(low)), low


def test_column_sequence():
    cycles = benches.column_cycles()
    ramp = [cycle.expect for cycle in cycles if cycle.kind == "ramp"]
    assert sorted(ramp) == list(range(17))
    # the count read before each read must not track it, or a residue of the previous read hides in the fit
    assert abs(np.corrcoef(ramp[:-1], ramp[1:])[0, 1]) < 0.1
    mixed = [cycle for cycle in cycles if cycle.kind == "mixed"]
    ones = sum(1 << row for row, bit in enumerate(benches.PATTERN) if bit)
    assert len(mixed) >= 3
    assert all(cycle.expect == bin(cycle.inputs & ones).count("1") for cycle in mixed)
    assert len({cycle.expect for cycle in mixed}) == len(mixed)
    readback = [cycle.expect for cycle in cycles if cycle.kind == "readback"]
    assert readback == benches.PATTERN
    for cycle in cycles:
        if cycle.kind in ("ramp", "test"):
            assert cycle.inputs == (1 << cycle.expect) - 1


def test_word_pulses_start_on_the_falling_clock_edge():
    deck = benches.column_deck()
    line = next(line for line in deck.splitlines() if line.startswith("vwl0_source"))
    first_rise = float(line.split("pwl(")[1].split()[2].rstrip("n"))
    first_fall_of_clock = 5 + benches.HIGH_NS
    assert first_rise == first_fall_of_clock


def test_held_column_ties_only_the_amplifier_enable():
    held = benches.held_column()
    switched = netlists.olivecolumn("olivecolumn_held").splitlines()[2:]
    changed = [(before, after) for before, after in zip(switched, held) if before != after]
    assert len(held) == len(switched)
    assert changed == [("xamp col vcm vout vout rst rstb az azb en enb iref vdd vss chargeamp",
                        "xamp col vcm vout vout rst rstb az azb vdd vss iref vdd vss chargeamp")]


def test_power_bench_runs_both_columns_alike():
    deck = benches.power_deck().splitlines()
    for net in ["clk", "x0", "wl15", "vcm", "vth"]:
        assert any(line.split()[2:3] == [f"{net}_held"] for line in deck if line.startswith("r")), net
    assert any(line.startswith("xheld ") and line.endswith(" vdd_held 0 olivecolumn_held") for line in deck)


def test_slowrate_off_phase():
    cycles = benches.slowrate_cycles()
    begin = benches.starts(cycles)
    before_off = next(k for k, cycle in enumerate(cycles) if cycle.kind == "before_off")
    assert cycles[before_off].expect == 16
    assert begin[before_off + 1] - begin[before_off] == benches.HIGH_NS + benches.SLOW_LOW_NS == 1000
    assert cycles[before_off + 1].kind == "slow" and cycles[before_off + 1].expect == 0
    fast = [k for k, cycle in enumerate(cycles) if cycle.kind == "fast"]
    assert fast and all(begin[k + 1] - begin[k] == benches.PERIOD_NS for k in range(before_off))
    assert all(cycle.expect in (None, 0) for cycle in cycles[:before_off])


def test_drift_samples_lie_inside_the_off_phase():
    assert max(benches.DRIFT_AFTER_NS) + 30 <= benches.DRIFT_LOW_NS
    deck = benches.drift_deck()
    for after in benches.DRIFT_AFTER_NS:
        assert f'echo "vbn_off{after}_mv = $&vbn_off{after}_mv"' in deck
