import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "layout_rules.py"

ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
INDUCTOR = (27, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
LOWER_METALS = {2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5}

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")
NOTE = re.compile(r"^(LU\.b|M[1-5]\.[ef]|TM2\.bR): ")
PLACE = re.compile(r"\((-?\d+\.\d+), (-?\d+\.\d+)\) um")


class Result:
    def __init__(self, process):
        self.code = process.returncode
        self.stderr = process.stderr
        self.figures = {}
        self.notes = []
        for line in process.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                self.figures[match.group(1)] = float(match.group(2))
            else:
                assert NOTE.match(line) and " = " not in line, line
                self.notes.append(line)

    def notes_for(self, rule):
        return [note for note in self.notes if note.startswith(rule + ":")]


def write_layout(path, shapes, top="opamp", children=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for name, child_shapes, dx, dy in children:
        child = layout.create_cell(name)
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(dx, dy))))
    layout.write(str(path))
    return path


def run(path, top="opamp"):
    process = subprocess.run(
        [sys.executable, str(SCRIPT), str(path), top],
        capture_output=True, text=True, timeout=300,
    )
    return Result(process)


def measure(tmp_path, shapes, **options):
    result = run(write_layout(tmp_path / "case.gds", shapes, **options))
    assert result.code == 0, result.stderr
    return result


def places(notes):
    return [tuple(float(value) for value in PLACE.findall(note)[-1]) for note in notes]


def reach(note):
    return float(re.search(r"up to (\d+\.\d+) um", note).group(1))


def nplus(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (NSD, (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1))]


def ptap(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1))]


# LU.b

@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.1, 1)])
def test_tie_distance_threshold(tmp_path, distance, violations):
    result = measure(tmp_path, nplus(0, 0, 1, 1) + ptap(distance, 0, distance + 1, 1))
    assert result.figures["lu_b_violations"] == violations
    assert result.figures["lu_b_worst_distance_um"] == pytest.approx(distance, abs=0.003)
    assert len(result.notes_for("LU.b")) == violations


@pytest.mark.parametrize("distance, violations", [(19.9, 0), (20.1, 1)])
def test_tie_distance_is_euclidean_on_the_diagonal(tmp_path, distance, violations):
    # the far corner of the area is 14.1 um from the tie along x and along y
    offset = distance / 2 ** 0.5 - 1
    result = measure(tmp_path, nplus(-1, -1, 0, 0) + ptap(offset, offset, offset + 1, offset + 1))
    assert result.figures["lu_b_violations"] == violations
    assert result.figures["lu_b_worst_distance_um"] == pytest.approx(distance, abs=0.003)


def test_far_end_of_a_long_area_is_flagged(tmp_path):
    result = measure(tmp_path, nplus(0, 0, 30, 1) + ptap(-2, 0, -1, 1))
    assert result.figures["lu_b_violations"] == 1
    assert result.figures["lu_b_worst_distance_um"] == pytest.approx(31.0, abs=0.003)
    (x, y), = places(result.notes_for("LU.b"))
    assert x == pytest.approx(30.0, abs=0.01)
    assert y == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("left, right", [(22.0, 25.0), (25.0, 22.0)])
def test_worst_of_two_areas_in_either_order(tmp_path, left, right):
    shapes = ptap(0, 0, 1, 1) + nplus(-left, 0, -left + 1, 1) + nplus(right, 0, right + 1, 1)
    result = measure(tmp_path, shapes)
    assert result.figures["lu_b_violations"] == 2
    assert result.figures["lu_b_worst_distance_um"] == pytest.approx(max(left, right), abs=0.003)
    notes = result.notes_for("LU.b")
    found = {round(x): reach(note) for note, (x, _) in zip(notes, places(notes))}
    assert found == {-left: pytest.approx(left, abs=0.003), right + 1: pytest.approx(right, abs=0.003)}


def test_nplus_in_nwell_is_not_checked(tmp_path):
    shapes = nplus(40, 0, 41, 1) + [(NWELL, (39, -1, 42, 2))] + nplus(0, 0, 1, 1) + ptap(5, 0, 6, 1)
    result = measure(tmp_path, shapes)
    assert result.figures["lu_b_nplus_areas"] == 1
    assert result.figures["lu_b_violations"] == 0
    assert result.figures["lu_b_worst_distance_um"] == pytest.approx(5.0, abs=0.003)


def test_pplus_in_nwell_is_no_tie(tmp_path):
    shapes = nplus(0, 0, 1, 1) + ptap(3, 0, 4, 1) + [(NWELL, (2.5, -1, 4.5, 2))] + ptap(26, 0, 27, 1)
    result = measure(tmp_path, shapes)
    assert result.figures["lu_b_substrate_ties"] == 1
    assert result.figures["lu_b_violations"] == 1
    assert result.figures["lu_b_worst_distance_um"] == pytest.approx(26.0, abs=0.003)


def test_activ_without_psd_is_nplus(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1))] + ptap(25, 0, 26, 1)
    result = measure(tmp_path, shapes)
    assert result.figures["lu_b_nplus_areas"] == 1
    assert result.figures["lu_b_violations"] == 1


def test_nsd_block_removes_nplus(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1)), (NSD_BLOCK, (-0.5, -0.5, 1.5, 1.5))] + ptap(25, 0, 26, 1)
    result = measure(tmp_path, shapes)
    assert result.figures["lu_b_nplus_areas"] == 0
    assert result.figures["lu_b_violations"] == 0


def test_pwell_block_removes_nplus_and_ties(tmp_path):
    shapes = nplus(0, 0, 1, 1) + ptap(3, 0, 4, 1) + ptap(25, 0, 26, 1) + [(PWELL_BLOCK, (2.5, -1, 4.5, 2))]
    shapes += nplus(50, 0, 51, 1) + [(PWELL_BLOCK, (49, -1, 52, 2))]
    result = measure(tmp_path, shapes)
    assert result.figures["lu_b_nplus_areas"] == 1
    assert result.figures["lu_b_substrate_ties"] == 1
    assert result.figures["lu_b_worst_distance_um"] == pytest.approx(25.0, abs=0.003)


def test_no_tie_flags_every_area(tmp_path):
    result = measure(tmp_path, nplus(0, 0, 1, 1) + nplus(5, 0, 6, 1))
    assert result.figures["lu_b_substrate_ties"] == 0
    assert result.figures["lu_b_violations"] == 2
    assert "lu_b_worst_distance_um" not in result.figures
    assert all("no substrate tie" in note for note in result.notes_for("LU.b"))


def test_area_in_a_placed_subcell(tmp_path):
    child = ("device", nplus(0, 0, 1, 1), 30.0, 10.0)
    result = measure(tmp_path, ptap(0, 10, 1, 11), children=[child])
    assert result.figures["lu_b_violations"] == 1
    assert result.figures["lu_b_worst_distance_um"] == pytest.approx(30.0, abs=0.003)
    (x, y), = places(result.notes_for("LU.b"))
    assert x == pytest.approx(31.0, abs=0.01)
    assert y == pytest.approx(10.5, abs=0.01)


# wide-metal spacing

def pair(layer, width, gap, run=5.0, neighbour=0.2, length=5.0, x=0.0, y=0.0):
    """A wide line along x with a narrow neighbour above it at the given gap."""
    return [
        (layer, (x, y, x + length, y + width)),
        (layer, (x, y + width + gap, x + run, y + width + gap + neighbour)),
    ]


def wide_figures(result):
    return {name: value for name, value in result.figures.items() if re.match(r"(m\d|tm2)_", name)}


def test_metal1_gap_threshold(tmp_path):
    found = measure(tmp_path, pair(METAL1, 0.4, 0.21))
    assert found.figures["m1_e_violations"] == 1
    assert found.figures["wide_space_violations"] == 1
    (note,) = found.notes_for("M1.e")
    assert "space 0.210 um" in note
    assert places([note]) == [pytest.approx((2.5, 0.505), abs=0.001)]

    clean = measure(tmp_path, pair(METAL1, 0.4, 0.23))
    assert clean.figures["wide_space_violations"] == 0


@pytest.mark.parametrize("width, violations", [(0.29, 0), (0.31, 1)])
def test_metal1_width_threshold(tmp_path, width, violations):
    result = measure(tmp_path, pair(METAL1, width, 0.2))
    assert result.figures["m1_e_violations"] == violations


@pytest.mark.parametrize("run, violations", [(0.9, 0), (1.1, 1)])
def test_metal1_run_threshold(tmp_path, run, violations):
    result = measure(tmp_path, pair(METAL1, 0.4, 0.2, run=run))
    assert result.figures["m1_e_violations"] == violations


@pytest.mark.parametrize("level", [2, 3, 4, 5])
def test_lower_metal_gap_on_its_own_layer(tmp_path, level):
    result = measure(tmp_path, pair(LOWER_METALS[level], 0.4, 0.23))
    assert {name: value for name, value in wide_figures(result).items() if value} == {f"m{level}_e_violations": 1}
    assert result.figures["wide_space_violations"] == 1
    (note,) = result.notes_for(f"M{level}.e")
    assert f"Metal{level} space 0.230 um" in note


@pytest.mark.parametrize("layer, gap, violations", [(METAL2, 0.25, 0), (METAL1, 0.23, 0), (METAL2, 0.23, 1)])
def test_lower_metal_gap_threshold(tmp_path, layer, gap, violations):
    result = measure(tmp_path, pair(layer, 0.4, gap))
    assert result.figures["wide_space_violations"] == violations


@pytest.mark.parametrize("width, violations", [(0.38, 0), (0.40, 1)])
def test_lower_metal_width_threshold(tmp_path, width, violations):
    result = measure(tmp_path, pair(METAL3, width, 0.22))
    assert result.figures["m3_e_violations"] == violations


@pytest.mark.parametrize("first, second", [(0.20, 0.21), (0.21, 0.20)])
def test_stepped_neighbour_reports_its_smallest_gap(tmp_path, first, second):
    shapes = [
        (METAL1, (0, 0, 6, 0.4)),
        (METAL1, (0, 0.4 + first, 3, 0.8 + first)),
        (METAL1, (3, 0.4 + second, 6, 0.8 + second)),
    ]
    result = measure(tmp_path, shapes)
    assert result.figures["m1_e_violations"] == 1
    assert "space 0.200 um" in result.notes_for("M1.e")[0]


@pytest.mark.parametrize("below, above", [(0.20, 0.21), (0.21, 0.20)])
def test_gaps_on_both_sides_in_either_order(tmp_path, below, above):
    shapes = [
        (METAL2, (0, 0, 5, 0.5)),
        (METAL2, (0, -below - 0.2, 5, -below)),
        (METAL2, (0, 0.5 + above, 5, 0.7 + above)),
    ]
    result = measure(tmp_path, shapes)
    assert result.figures["m2_e_violations"] == 2
    notes = result.notes_for("M2.e")
    for note, (_, y) in zip(notes, places(notes)):
        gap = below if y < 0 else above
        assert f"space {gap:.3f} um" in note
    assert sorted(y < 0 for _, y in places(notes)) == [False, True]


def test_two_wide_lines_count_once(tmp_path):
    result = measure(tmp_path, [(METAL1, (0, 0, 5, 0.4)), (METAL1, (0, 0.6, 5, 1.0))])
    assert result.figures["m1_e_violations"] == 1


def test_notch_of_one_polygon_counts(tmp_path):
    shapes = [(METAL1, (0, 0, 5, 0.4)), (METAL1, (0, 0.6, 5, 0.8)), (METAL1, (4.8, 0, 5, 0.8))]
    result = measure(tmp_path, shapes)
    assert result.figures["m1_e_violations"] == 1


@pytest.mark.parametrize("gap, violations", [(0.55, 1), (0.65, 0)])
def test_very_wide_gap_threshold(tmp_path, gap, violations):
    shapes = [(METAL1, (0, 0, 12, 10.5)), (METAL1, (0, 10.5 + gap, 12, 11 + gap))]
    result = measure(tmp_path, shapes)
    assert result.figures["m1_f_violations"] == violations
    assert result.figures["m1_e_violations"] == 0


@pytest.mark.parametrize("width, run, violations", [(9.9, 12, 0), (10.1, 9.9, 0), (10.1, 10.1, 1)])
def test_very_wide_width_and_run_thresholds(tmp_path, width, run, violations):
    shapes = [(METAL4, (0, 0, 12, width)), (METAL4, (0, width + 0.5, run, width + 1.0))]
    result = measure(tmp_path, shapes)
    assert result.figures["m4_f_violations"] == violations
    assert result.figures["m4_e_violations"] == 0


@pytest.mark.parametrize("width, gap, run, violations", [
    (5.5, 4.9, 60, 1), (5.5, 5.1, 60, 0), (4.9, 4.9, 60, 0), (5.5, 4.9, 49, 0),
])
def test_topmetal2_thresholds(tmp_path, width, gap, run, violations):
    shapes = [(TOPMETAL2, (0, 0, 60, width)), (TOPMETAL2, (0, width + gap, run, width + gap + 2.5))]
    result = measure(tmp_path, shapes)
    assert result.figures["tm2_br_violations"] == violations
    assert result.figures["wide_space_violations"] == violations


def test_topmetal2_inductor_is_not_a_wide_line(tmp_path):
    shapes = [
        (TOPMETAL2, (0, 0, 60, 5.5)),
        (TOPMETAL2, (0, 10.4, 60, 12.9)),
        (INDUCTOR, (-1, -1, 61, 6)),
    ]
    result = measure(tmp_path, shapes)
    assert result.figures["tm2_br_violations"] == 0


# whole layouts

def test_clean_layout_passes_every_rule(tmp_path):
    shapes = nplus(0, 0, 2, 1) + ptap(7, 0, 8, 1) + [(NWELL, (20, -2, 30, 8))] + ptap(22, 0, 24, 1)
    shapes += pair(METAL1, 0.4, 0.23, y=10) + pair(METAL1, 10.5, 0.62, y=20)
    for level, layer in LOWER_METALS.items():
        shapes += pair(layer, 0.4, 0.25, y=10 * level) + pair(layer, 10.5, 0.62, x=20, y=10 * level)
    shapes += pair(TOPMETAL2, 5.5, 5.1, run=60, neighbour=2.5, length=60, y=100)
    result = measure(tmp_path, shapes)
    assert result.figures["lu_b_violations"] == 0
    assert result.figures["lu_b_worst_distance_um"] == pytest.approx(7.0, abs=0.003)
    assert result.figures["wide_space_violations"] == 0
    assert all(value == 0 for value in wide_figures(result).values())
    assert result.notes == []


def test_metal_only_layout_has_no_nplus(tmp_path):
    result = measure(tmp_path, pair(METAL5, 0.4, 0.3))
    assert result.figures["lu_b_nplus_areas"] == 0
    assert result.figures["lu_b_violations"] == 0
    assert result.figures["wide_space_violations"] == 0


# failures

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.code != 0
    assert result.figures == {}


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result = run(path)
    assert result.code != 0
    assert result.figures == {}


def test_truncated_file_fails(tmp_path):
    path = write_layout(tmp_path / "whole.gds", pair(METAL1, 0.4, 0.21))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:200])
    result = run(cut)
    assert result.code != 0
    assert result.figures == {}


def test_missing_top_cell_fails(tmp_path):
    path = write_layout(tmp_path / "case.gds", pair(METAL1, 0.4, 0.21), top="other")
    result = run(path, "opamp")
    assert result.code != 0
    assert "no cell opamp" in result.stderr


def test_empty_top_cell_fails(tmp_path):
    result = run(write_layout(tmp_path / "case.gds", [(NWELL, (0, 0, 5, 5))]))
    assert result.code != 0
    assert result.figures == {}
