import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402

VDD = 1.2


def test_settling_recovers_a_known_exponential():
    time = np.arange(0, 60e-9, 0.05e-9)
    start, tau = 12e-9, 3e-9
    vout = np.where(time < start, 0.9, 0.42 + 0.48 * np.exp(-(time - start) / tau))
    found_tau, found_start = model_bench.settling(time, vout, 10e-9, 59e-9)
    assert found_tau == pytest.approx(tau, rel=0.01)
    assert found_start == pytest.approx(start, abs=0.05e-9)


def test_settling_refuses_a_missing_step():
    time = np.arange(0, 60e-9, 0.05e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.settling(time, np.full_like(time, 0.9), 10e-9, 59e-9)


def comparator_run(offset, hysteresis):
    """Decisions of an ideal comparator with offset and hysteresis on the bench's up and down ramp."""
    time = np.arange(0, 4.8e-6, 0.5e-9)
    difference = np.interp(time, [0, 2.4e-6, 4.8e-6], [-6e-3, 6e-3, -6e-3])
    clock = np.where((time % 20e-9) >= 10e-9, VDD, 0.0)
    out = np.zeros_like(time)
    state = False
    for k in range(1, len(time)):
        if clock[k] > VDD / 2 >= clock[k - 1]:
            trip = offset - hysteresis / 2 if state else offset + hysteresis / 2
            state = difference[k] > trip
        out[k] = VDD if state else 0.0
    return time, 0.9 + difference, np.full_like(time, 0.9), clock, out


@pytest.mark.parametrize("offset,hysteresis", [(1.5e-3, 0.8e-3), (-2.2e-3, 0.0)])
def test_comparator_trip_finds_offset_and_hysteresis(offset, hysteresis):
    found_offset, found_hysteresis = model_bench.comparator_trip(*comparator_run(offset, hysteresis), VDD)
    assert found_offset == pytest.approx(offset, abs=0.15e-3)
    assert found_hysteresis == pytest.approx(hysteresis, abs=0.25e-3)


def test_comparator_that_never_flips_fails():
    time, inp, inn, clock, out = comparator_run(0.0, 0.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.comparator_trip(time, inp, inn, clock, np.zeros_like(out), VDD)


def test_thresholds_alternate_half_a_count_about_the_crossing():
    levels = model_bench.thresholds(0.9, VDD)
    step = VDD / 40
    assert levels[0] == pytest.approx(0.9 + step / 2)
    assert levels[1] == pytest.approx(0.9 - 1.5 * step)
    assert levels[16] == pytest.approx(0.9 - 15.5 * step)
    assert model_bench.expected_bits()[:3] == [0, 1, 0]


def test_unit_ratio_reads_the_cell_and_the_feedback_units():
    netlist = (".subckt cim_cell wl bl blb xb col vdd vss\nxunit col plate cap_cmim w=2.6u l=2.9u\n.ends\n"
               ".subckt cim_array col out vdd vss\n"
               + "".join(f"xcf{k} col out cap_cmim w=2.6u l=2.6u\n" for k in range(40)) + ".ends\n")
    assert model_bench.unit_ratio(netlist) == pytest.approx(2.9 / 2.6 / 40)


def test_unit_ratio_reads_an_extracted_array():
    units = "".join(f"X{k} col xcell{k}_plate cap_cmim l=2.6u w=2.6u\n" for k in range(16))
    feedback = "".join(f"X{k + 16} col out cap_cmim l=2.6u w=2.6u\n" for k in range(39))
    dummy = "X99 vss vss cap_cmim l=2.6u w=2.6u\n"
    wide = "X98 col out cap_cmim l=2.6u w=5.2u\n"
    netlist = ".subckt cim_array col out vdd vss\n" + units + feedback + dummy + wide + ".ends\n"
    assert model_bench.unit_ratio(netlist) == pytest.approx(1 / 41)
    reversed_order = netlist.replace("l=2.6u w=2.6u", "w=2.6u l=2.6u")
    assert model_bench.unit_ratio(reversed_order) == pytest.approx(1 / 41)


def test_unit_ratio_without_an_array_or_with_a_unit_missing_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.unit_ratio(".subckt other a b\n.ends\n")
    units = "".join(f"X{k} col xcell{k}_plate cap_cmim l=2.6u w=2.6u\n" for k in range(15))
    with pytest.raises(model_bench.BenchError):
        model_bench.unit_ratio(".subckt cim_array col out\n" + units + "X20 col out cap_cmim l=2.6u w=2.6u\n.ends\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.unit_ratio(".subckt cim_array col out\nX20 col out cap_cmim l=2.6u\n.ends\n")


def test_read_columns_refuses_garbled_and_short_lines(tmp_path):
    good = tmp_path / "good.data"
    good.write_text("0 1 0 2\n1e-9 1.5 1e-9 2.5\n")
    assert model_bench.read_columns(good, 2).tolist() == [[0, 1, 2], [1e-9, 1.5, 2.5]]
    garbled = tmp_path / "garbled.data"
    garbled.write_text("0 1 0 2\n1e-9 x 1e-9 2.5\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(garbled, 2)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(good, 3)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(tmp_path / "missing.data", 2)


def test_levels_are_sampled_before_each_read_window_falls():
    time = np.arange(0, 2.0e-6, 0.5e-9)
    cycle = np.floor((time * 1e9 - 5) / 100).astype(int)
    vout = 0.9 - 0.03 * np.clip(cycle - 2, 0, 16)
    levels = model_bench.read_levels(time, vout)
    assert [levels[count] for count in range(17)] == pytest.approx([0.9 - 0.03 * count for count in range(17)])


def test_levels_of_a_run_that_starts_at_count_9():
    time = np.arange(0, 1.1e-6, 0.5e-9)
    cycle = np.floor((time * 1e9 - 5) / 100).astype(int)
    vout = 0.9 - 0.03 * (9 + np.clip(cycle - 2, 0, 7))
    levels = model_bench.read_levels(time, vout, 9, 16)
    assert sorted(levels) == list(range(9, 17))
    assert levels[9] == pytest.approx(0.9 - 0.27)
    assert levels[16] == pytest.approx(0.9 - 0.48)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_levels(time, vout, 0, 16)


def test_results_are_decoded_msb_first():
    time = np.arange(0, 2.1e-6, 0.5e-9)
    result = np.zeros_like(time)
    valid = np.zeros_like(time)
    counts = np.zeros((len(time), 5))
    for count in range(17):
        fall = 5 + (count + 3) * 100 + 50
        window = (time * 1e9 > fall) & (time * 1e9 < fall + 100)
        valid[window] = VDD
        result[window] = VDD * (count % 2)
        for bit in range(5):
            counts[window, bit] = VDD * ((count >> (4 - bit)) & 1)
    bits = model_bench.read_results(time, result, valid, counts, VDD)
    assert bits == {count: count % 2 for count in range(17)}
    assert math.isclose(sum(bits.values()), 8)
