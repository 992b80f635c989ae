import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import array_wiring  # noqa: E402
from model_bench import BenchError  # noqa: E402

UNITS = "".join(f"X{k} col out cap_cmim l=2.6u w=2.6u\n" for k in range(40))
CELLS = "".join(f"X{k + 40} col xcell{k}_plate cap_cmim l=2.6u w=2.6u\n" for k in range(16))
WIRES = ("Cw0 col out 1.2e-14\n"
         "Cw1 xcell3_plate col 320a\n"
         "Cw2 col word4 2e-17\n"
         "Cw3 xb15 col 0.01f\n"
         "Cw4 col vss 3.5e-14\n"
         "Cw5 out vss 9e-15\n")


def array(body: str) -> str:
    return ".subckt cim_array col out vdd vss\n" + body + ".ends\n"


def test_wiring_sorts_col_by_what_it_reaches():
    totals = array_wiring.wiring(UNITS + CELLS + WIRES)
    assert totals["out"] == pytest.approx(12.0)
    assert totals["plates"] == pytest.approx(0.32)
    assert totals["rows"] == pytest.approx(0.03)
    assert totals["other"] == pytest.approx(35.0)


def test_unit_is_the_kits_typical_cmim():
    assert array_wiring.unit_ff(UNITS) == pytest.approx(2.6 * 2.6 * 1.5 + 4 * 2.6 * 0.04)


def test_implied_step_is_a_fortieth_of_the_supply_without_wiring_and_falls_with_col_to_out():
    unit = 10.556
    clean = {"out": 0.0, "plates": 0.0, "rows": 0.0, "other": 50.0}
    assert array_wiring.implied_step_mv(unit, clean) == pytest.approx(30.0)
    loaded = dict(clean, out=4 * unit)
    assert array_wiring.implied_step_mv(unit, loaded) == pytest.approx(1200 / 44)
    balanced = dict(clean, out=16.0, plates=6.4)
    assert array_wiring.implied_step_mv(unit, balanced) == pytest.approx(30.0)


def test_main_prints_every_figure(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\n.ends\n" + array(UNITS + CELLS + WIRES))
    assert array_wiring.main([str(netlist)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"col_out_ff", "col_plates_ff", "col_rows_ff", "col_other_ff", "col_total_ff",
                            "unit_ff", "implied_step_mv"}
    assert float(printed["col_total_ff"]) == pytest.approx(47.35)


def test_a_schematic_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(BenchError):
        array_wiring.wiring(UNITS + CELLS)
    with pytest.raises(BenchError):
        array_wiring.wiring("Cw0 col out 1.2e-14 extra\n")
    with pytest.raises(BenchError):
        array_wiring.wiring("Cw0 col out twelve\n")
    with pytest.raises(BenchError):
        array_wiring.unit_ff(UNITS.replace("X3 col out cap_cmim l=2.6u", "X3 col out cap_cmim l=2.9u"))
    missing = tmp_path / "cells.spice"
    missing.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(BenchError):
        array_wiring.main([str(missing)])
