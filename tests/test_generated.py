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
                       ("offcur", benches.offcur_deck)]:
        assert (ROOT / "tb" / f"{name}.sp").read_text() == deck(), name
    for name in benches.MODEL_HALVES:
        assert (ROOT / "tb" / "model" / f"{name}.sp").read_text() == benches.model_column_deck(name), name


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
