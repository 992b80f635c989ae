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
    assert (ROOT / "spice" / "column_slice.spice").read_text() == netlists.column_slice()
    assert (ROOT / "spice" / "olivecolumn.spice").read_text() == netlists.olivecolumn()
    assert (ROOT / "spice" / "olivetile.spice").read_text() == netlists.olivetile()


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
    held = netlists.column_slice("column_slice_held", held=True).splitlines()
    switched = netlists.column_slice("column_slice_held").splitlines()
    changed = [(before, after) for before, after in zip(switched, held) if before != after]
    assert len(held) == len(switched)
    assert changed == [("xamp vcm_local col vout en enb iref vdd vss opamp",
                        "xamp vcm_local col vout vdd vss iref vdd vss opamp")]
    assert any(line.startswith("xslice0 ") and line.endswith(" column_slice_held") for line in benches.held_column())


def test_column_of_one_is_the_tiles_slice():
    column = netlists.olivecolumn()
    tile = netlists.olivetile()
    slices = [line for line in tile.splitlines() if line.startswith("xslice")]
    assert len(slices) == netlists.TILE_COLUMNS
    assert all(line.endswith(" column_slice") for line in slices)
    assert sum(line.startswith("xslice") and line.endswith(" column_slice") for line in column.splitlines()) == 1

    # the shared cells are the same in both, and each slice has its own leg
    def cells(text, prefix):
        return sorted(line.split()[-1] for line in text.splitlines() if line.startswith(prefix))
    for prefix in ("xphases", "xbias", "xrow", "xword"):
        assert cells(column, prefix) == cells(tile, prefix), prefix
    legs = [line.split()[1] for line in tile.splitlines() if line.startswith("xleg")]
    assert legs == [f"iref{column}" for column in range(netlists.TILE_COLUMNS)]
    for column, line in enumerate(slices):
        assert f" iref{column} " in line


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


def test_tile_bench_is_current():
    assert (ROOT / "tb" / "tile.sp").read_text() == benches.tile_deck()
    assert (ROOT / "tb" / "phases.sp").read_text() == benches.phases_deck()


def weights_before_each_read(reads):
    """Each column's weight (all rows alike) at each read, from the writes of the cycle before it."""
    stored, seen = None, []
    everything = (1 << benches.ROWS) - 1
    for read in reads:
        seen.append(stored)
        for mask, bits in read.cycle.writes:
            assert mask == everything
            stored = bits
    return seen


def test_tile_reads_hold_the_counts_that_they_expect():
    reads = benches.tile_reads()
    columns = range(netlists.TILE_COLUMNS)
    for read, weights in zip(reads, weights_before_each_read(reads)):
        if read.cycle.kind == "warmup":
            continue
        assert read.cycle.inputs == (1 << benches.ROWS) - 1
        assert [read.expect(column) for column in columns] == [benches.ROWS * weights[column] for column in columns]


def test_tile_crosstalk_pairs_differ_only_in_the_other_columns():
    reads = benches.tile_reads()
    kinds = {read.cycle.kind: k for k, read in enumerate(reads)}
    for quiet, busy in [("zero_quiet", "zero_busy"), ("full_quiet", "full_busy")]:
        a, b = reads[kinds[quiet]], reads[kinds[busy]]
        assert a.victim == b.victim and a.others == 0 and b.others == benches.ROWS

        # the victim's own previous count is the same before both reads, and neither follows the first window
        assert reads[kinds[quiet] - 1].victim == reads[kinds[busy] - 1].victim
        assert min(kinds[quiet], kinds[busy]) >= 2


def test_tile_test_reads_put_the_others_on_the_other_side():
    tests = [read for read in benches.tile_reads() if read.cycle.test]
    assert len(tests) == 2
    for read in tests:
        assert abs(read.victim - read.cycle.threshold) == 0.5
        victim_above = read.victim < read.cycle.threshold
        others_above = read.others < read.cycle.threshold
        assert victim_above != others_above
    assert {read.victim for read in tests} == {0, benches.ROWS}


def test_tile_wake_follows_the_victims_count_16():
    reads = benches.tile_reads()
    wake = next(k for k, read in enumerate(reads) if read.cycle.kind == "zero_after_full")
    assert reads[wake - 1].victim == benches.ROWS
