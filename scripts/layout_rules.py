#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
INDUCTOR = (27, 0)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_DISTANCE = 20.0

# a 256-gon inside the circle falls short of the radius by 0.008 % at most
DISK_VERTICES = 256


@dataclass(frozen=True)
class WideSpaceRule:
    name: str
    layer: str
    width: float
    run: float
    space: float

    @property
    def figure(self):
        return self.name.lower().replace(".", "_") + "_violations"


WIDE_SPACE_RULES = [
    WideSpaceRule("M1.e", "Metal1", 0.3, 1.0, 0.22),
    WideSpaceRule("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *(
        rule
        for level in range(2, 6)
        for rule in (
            WideSpaceRule(f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24),
            WideSpaceRule(f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.6),
        )
    ),
    WideSpaceRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


class Design:
    def __init__(self, path, top):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"no layout file {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"cannot read {path}: {error}") from error
        self.cell = self.layout.cell(top)
        if self.cell is None:
            raise RuleError(f"no cell {top} in {path}")
        self.top = top

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def dbu(self, microns):
        return round(microns / self.layout.dbu)

    def um(self, units):
        return units * self.layout.dbu

    def place(self, box):
        center = box.center()
        return f"({self.um(center.x):.3f}, {self.um(center.y):.3f}) um"


def disk(radius):
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / DISK_VERTICES)),
                 round(radius * math.sin(2 * math.pi * k / DISK_VERTICES)))
        for k in range(DISK_VERTICES)
    ])


def reach(ties, radius):
    # sweep every edge and vertex by hand: klayout's minkowski_sum is slow on a tie ring with a hole
    round_disk = disk(radius)
    parts = list(ties.each())
    for polygon in ties.each():
        for edge in polygon.each_edge():
            length = edge.length()
            offset = db.Vector(round(-edge.dy() * radius / length), round(edge.dx() * radius / length))
            parts.append(db.Polygon([edge.p1 + offset, edge.p2 + offset, edge.p2 - offset, edge.p1 - offset]))
            parts.append(round_disk.moved(edge.p1.x, edge.p1.y))
    return db.Region(parts).merged()


def uncovered(nplus, ties, radius):
    return nplus - reach(ties, radius)


def farthest(nplus, ties, low, high):
    """Bisect for the smallest tie distance that covers nplus; low must leave a part uncovered."""
    rest = uncovered(nplus, ties, low)
    while high - low > 1:
        middle = (low + high) // 2
        part = uncovered(nplus, ties, middle)
        if part.is_empty():
            high = middle
        else:
            low, rest = middle, part
    return high, rest.bbox()


def latchup(design):
    activ = design.region(ACTIV)
    psd = design.region(PSD)
    wells = design.region(NWELL) + design.region(PWELL_BLOCK)

    # the kit makes Activ N+ wherever pSD is absent, so nSD itself is not read
    nplus = (activ - psd - design.region(NSD_BLOCK) - wells).merged()
    ties = ((activ & psd) - wells).merged()

    # every part of an area is held to the limit, where the kit's deck flags only areas lying wholly beyond it
    limit = design.dbu(TIE_DISTANCE)
    figures = {"lu_b_nplus_areas": nplus.count(), "lu_b_substrate_ties": ties.count()}
    notes = []
    violations = 0

    if ties.is_empty():
        for area in nplus.each():
            violations += 1
            notes.append(f"LU.b: N+ area at {design.place(area.bbox())} with no substrate tie in the cell")
        figures["lu_b_violations"] = violations
        return figures, notes

    span = (nplus.bbox() + ties.bbox()).width() + (nplus.bbox() + ties.bbox()).height()
    worst = 0
    within = reach(ties, limit)
    for area in nplus.each():
        region = db.Region(area)
        if (region - within).is_empty():
            continue
        violations += 1
        distance, box = farthest(region, ties, limit, 2 * span)
        worst = max(worst, distance)
        notes.append(
            f"LU.b: N+ area at {design.place(area.bbox())} lies up to {design.um(distance):.3f} um "
            f"from a substrate tie, farthest at {design.place(box)}"
        )

    if not nplus.is_empty() and violations == 0:
        worst, _ = farthest(nplus, ties, 0, limit)

    if not nplus.is_empty():
        figures["lu_b_worst_distance_um"] = round(design.um(worst), 3)
    figures["lu_b_violations"] = violations
    return figures, notes


def wide_space(design, rule):
    metal = design.region(METALS[rule.layer])
    lines = metal
    if rule.layer == "TopMetal2":
        # the kit leaves inductor windings out of the wide lines of TM2.bR
        lines = metal - design.region(INDUCTOR)

    half = design.dbu(rule.width / 2)
    wide = lines.sized(-half).sized(half)

    # measure without shielding: a wide line's own edges, which coincide in both inputs, would
    # otherwise shield every gap between two wide lines (the kit's rule deck misses those)
    pairs = list(metal.separation_check(
        wide, design.dbu(rule.space), metrics=db.Region.Projection,
        min_projection=design.dbu(rule.run) + 1, shielded=False,
    ).each())

    # a gap between two wide lines is found from both sides, so merge the gaps before counting
    markers = db.Region([pair.polygon(0) for pair in pairs]).merged()
    notes = []
    for marker in markers.each():
        inside = [pair for pair in pairs if marker.inside(pair.bbox().center())]
        gap = min(pair.distance() for pair in inside)
        run = max(max(pair.first.length(), pair.second.length()) for pair in inside)
        notes.append(
            f"{rule.name}: {rule.layer} space {design.um(gap):.3f} um under {rule.space:.2f} um "
            f"beside a line wider than {rule.width:g} um over a run of {design.um(run):.3f} um "
            f"at {design.place(marker.bbox())}"
        )
    return markers.count(), notes


def measure(design):
    rule_layers = [ACTIV] + list(METALS.values())
    if all(design.region(layer).is_empty() for layer in rule_layers):
        raise RuleError(f"cell {design.top} holds no shapes on Activ or on the checked metals")

    lines = []
    figures, notes = latchup(design)
    lines += [f"{name} = {value}" for name, value in figures.items()]
    lines += notes

    total = 0
    for rule in WIDE_SPACE_RULES:
        count, notes = wide_space(design, rule)
        total += count
        lines.append(f"{rule.figure} = {count}")
        lines += notes
    lines.append(f"wide_space_violations = {total}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("top")
    args = parser.parse_args(argv)
    try:
        lines = measure(Design(args.gds, args.top))
    except RuleError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
