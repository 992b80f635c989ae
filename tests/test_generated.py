import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import numpy as np  # noqa: E402

import benches  # noqa: E402
import netlists  # noqa: E402


def test_parent_netlists_are_current():
    assert (ROOT / "spice" / "cim_array.spice").read_text() == netlists.cim_array()
    for name in netlists.SWITCHES:
        assert (ROOT / "spice" / f"{name}.spice").read_text() == netlists.switch(name)
    assert (ROOT / "spice" / "olivecolumn.spice").read_text() == netlists.olivecolumn()


def test_benches_are_current():
    for name, deck in [("column", benches.column_deck), ("offset", benches.offset_deck),
                       ("settle", benches.settle_deck), ("power", benches.power_deck),
                       ("offcur", benches.offcur_deck), ("slowrate", benches.slowrate_deck),
                       ("drift", benches.drift_deck), ("coupling", benches.coupling_deck)]:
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
    for cycle in cycles:
        if cycle.kind in ("ramp", "test"):
            assert cycle.inputs == (1 << cycle.expect) - 1


def test_pattern_and_complement_reads_show_every_stored_bit():
    cycles = benches.column_cycles()
    ones = sum(1 << row for row, bit in enumerate(benches.PATTERN) if bit)
    everything = (1 << benches.ROWS) - 1
    assert cycles[0].writes == [(ones, 1), (everything ^ ones, 0)]
    mixed = [cycle for cycle in cycles if cycle.kind == "mixed"]
    assert [(cycle.inputs, cycle.expect) for cycle in mixed] == [(ones, sum(benches.PATTERN)), (everything ^ ones, 0)]
    assert 0 < sum(benches.PATTERN) < benches.ROWS

    # all ones are written after both reads and before the ramp
    first_ramp = next(k for k, cycle in enumerate(cycles) if cycle.kind == "ramp")
    assert [k for k, cycle in enumerate(cycles) if cycle.writes] == [0, first_ramp - 1]
    assert cycles[first_ramp - 1].writes == [(everything, 1)]


def test_test_bits_sit_half_a_count_either_side_of_both_ends():
    cycles = benches.column_cycles()
    tested = sorted((cycle.threshold, cycle.expect, cycle.kind) for cycle in cycles if cycle.test)
    assert tested == [(-0.5, 0, "ramp"), (0.5, 0, "mixed"), (14.5, 15, "ramp"), (16.5, 16, "ramp")]


def test_coupling_reads_count_zero_with_inputs_low_and_high():
    cycles = benches.coupling_cycles()
    everything = (1 << benches.ROWS) - 1
    assert cycles[0].writes == [(everything, 0)]
    assert all(not cycle.writes for cycle in cycles[1:])
    reads = [(cycle.kind, cycle.inputs, cycle.expect) for cycle in cycles if cycle.expect is not None]
    assert reads == [("inputs_low", 0, 0), ("inputs_high", everything, 0)]
    assert cycles[-1].kind == "inputs_high"


def tran_end(deck):
    line = next(line for line in deck.splitlines() if line.startswith("tran "))
    return float(line.split()[2].rstrip("n"))


def test_runs_end_after_their_last_read():
    for cycles, deck in [(benches.column_cycles(), benches.column_deck()),
                         (benches.offset_cycles(), benches.offset_deck()),
                         (benches.settle_cycles(), benches.settle_deck()),
                         (benches.coupling_cycles(), benches.coupling_deck())]:
        end = tran_end(deck)
        for cycle, (level_ns, bit_ns) in zip(cycles, benches.sample_times(cycles)):
            if cycle.expect is not None:
                assert level_ns + benches.SAMPLE_BEFORE_FALL_NS < end
            if cycle.test:
                assert bit_ns < end
        assert end < benches.starts(cycles)[-1]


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
    assert changed == [("xamp vcm col vout en enb iref vdd vss opamp",
                        "xamp vcm col vout vdd vss iref vdd vss opamp")]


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
