import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cim_cell  # noqa: E402
from drawing import Builder, save, snap  # noqa: E402

WIDTH = cim_cell.CELL_WIDTH
HEIGHT = cim_cell.CELL_HEIGHT
ROWS = 16

# feedback capacitor: the first row and the number of units of each column inside the dummy ring,
# None for an empty column, then the ring's lower left corner, x in um and y in cell rows
# each column of units stands alone, as the cells' column does, with a dummy at each end: the
# extraction counts a topmetal1 edge's fringe to metal5 up to 8 um away, and with columns side by
# side every col line coupled to its neighbours' plates, 0.02 fF a unit for each neighbour
FEEDBACK = [(0, 16), None, (0, 16), None, (0, 8)]
FEEDBACK_ORIGIN = (6.0, -1)
RING_RIGHT = FEEDBACK_ORIGIN[0] + (len(FEEDBACK) + 2) * WIDTH

# out's plate vias sit under the mim, as the cells' plate via does, in a window of the vss sheet;
# out leaves for the switches from the vias of one active row
UNIT_VIA = (3.05, 2.45)
WINDOW = 0.88
OUT_ROW = 1
OUT_EXIT = RING_RIGHT + 0.6

# switches: name, kind, finger width, strip nets, gate net, x and y from the switch origin, extra strap depth
# the n and p devices of one switch share their strip columns, so one metal3 line serves both;
# col's lines leave downwards and the others upwards, and the pmos vias sit low, so that col runs
# beside vcm only between the two devices, and beside out nowhere once out's nmos via jogs
SWITCHES = [
    ("rst_n", "nmos", 0.5, "col vcm", "rst", 0.0, 0.0, 0.62),
    ("az_n", "nmos", 1.0, "col out", "az", 1.6, 0.0, 0.0),
    ("rst_p", "pmos", 2.0, "col vcm", "rstb", 0.0, 1.7, 0.62),
    ("az_p", "pmos", 4.0, "col out", "azb", 1.6, 1.7, 0.0),
]
SWITCH_NWELL = (1.35, 7.54)
SWITCH_TAPS = [("ptap1", -2.3, "vss"), ("ntap1", 6.7, "vdd")]
SWITCH_TAP_SPAN = (-1.2, 3.2)

# the metal2 pads that the strips' vias need grow away from the other strip of their device;
# out's via in the auto-zero nmos jogs right on metal2, so that out rises on a metal3 line of its
# own rather than beside col's
JOGS = {("az_n", "out"): 0.65}

# metal4 tracks to the op-amp edge, y from the switch origin: out level with its plate vias,
# col under the nmos, so that the two meet only inside the auto-zero switch
TRACKS = {"out": 6.6, "col": -1.45, "vcm": 7.2}
TRACK_WIDTH = 0.3
SWITCH_ORIGIN = (RING_RIGHT + 4.6, (FEEDBACK_ORIGIN[1] + 1 + OUT_ROW) * HEIGHT + UNIT_VIA[1] - TRACKS["out"])

# supply rails under the column and the ring: layer, bottom, top, from the foot of the lower dummy
RAILS = {"vss": ("Metal4", -1.4, 0.2), "vdd": ("Metal3", -2.4, -1.8)}

# col on topmetal2: the bus's bottom and top, the height of its vias onto the col lines, which
# start at the foot of the first cell, and the x of its drop to the switches' track
COL_BUS = (-2.9, -0.9)
COL_STUB = 1.0
COL_STRAP = 3.0
COL_DROP = RING_RIGHT + 3.2

PORTS_LEFT = {"word": "wl", "xb": "xb"}
PORTS_TOP = ["bl", "blb"]

MIM_X, MIM_Y = cim_cell.MIM_ORIGIN
MIM = cim_cell.MIM_SIZE[0]

# a dummy unit drawn facing up, in the mim's own coordinates; the others are turned about its centre
# the top plate keeps 0.86 um clear on the inner side, so that it stays 1.64 um from col's
# topmetal1 line, which runs to the edge of the last active tile
DUMMY = [
    ("MIM", (0.0, 0.0, MIM, MIM)),
    ("Metal5", (-0.6, -0.6, MIM + 0.6, MIM + 1.12)),
    ("Vmim", (MIM / 2 - 0.21, 1.72, MIM / 2 + 0.21, 2.14)),
    ("TopMetal1", (0.04, 0.86, MIM - 0.04, MIM - 0.04)),
    ("TopMetal1", (MIM / 2 - 0.82, MIM - 0.04, MIM / 2 + 0.82, MIM + 1.44)),
    ("TopVia1", (MIM / 2 - 0.21, MIM + 0.6, MIM / 2 + 0.21, MIM + 1.02)),
]
DUMMY_BAND = (MIM + 0.6, MIM + 1.12)
TURNS = {"up": 0, "left": 1, "down": 2, "right": 3}


def require(condition, message):
    if not condition:
        raise SystemExit(f"layout/cim_array.py: {message}")


def pin(name):
    layer, _, centre, width = cim_cell.PINS[name]
    return layer, centre, width


def track(net):
    return SWITCH_ORIGIN[1] + TRACKS[net]


def rail(net):
    layer, bottom, top = RAILS[net]
    return layer, bottom - HEIGHT, top - HEIGHT


def unit_origin(column_x, row):
    return column_x + MIM_X, row * HEIGHT + MIM_Y


def dummy(builder, x, y, facing):
    # x, y: lower left corner of the mim
    turn = db.DCplxTrans(1.0, 90.0 * TURNS[facing], False, db.DVector(x + MIM / 2, y + MIM / 2))
    centre = db.DCplxTrans(db.DVector(-MIM / 2, -MIM / 2))
    for layer, (x0, y0, x1, y1) in DUMMY:
        box = (turn * centre) * db.DBox(x0, y0, x1, y1)
        builder.box(layer, box.left, box.bottom, box.right, box.top)


def band(x, y, facing):
    # the outer strip of a dummy's metal5, beyond its mim: x0, y0, x1, y1
    near, far = DUMMY_BAND
    if facing == "up":
        return x - 0.6, y + near, x + MIM + 0.6, y + far
    if facing == "down":
        return x - 0.6, y + MIM - far, x + MIM + 0.6, y + MIM - near
    if facing == "left":
        return x + MIM - far, y - 0.6, x + MIM - near, y + MIM + 0.6
    return x + near, y - 0.6, x + far, y + MIM + 0.6


def via4_row(builder, x0, x1, y, skip):
    # via4 down to a vss sheet, clear of the topvia1 at skip
    x = x0 + 0.3
    while x <= x1 - 0.3:
        if abs(x - skip) > 0.6:
            builder.square("Via4", x, y, 0.19)
        x += 0.6


def build_column(builder):
    cell = cim_cell.draw(builder.layout)
    for row in range(ROWS):
        builder.place(cell, 0.0, row * HEIGHT)

    # dummies above and below, tied to the vss sheet of metal4
    _, vss_x, vss_width = pin("vss")
    for row, facing in ((-1, "down"), (ROWS, "up")):
        x, y = unit_origin(0.0, row)
        dummy(builder, x, y, facing)
        x0, y0, x1, y1 = band(x, y, facing)
        builder.box("Metal4", vss_x - vss_width / 2, min(y0, row * HEIGHT), vss_x + vss_width / 2, max(y1, (row + 1) * HEIGHT))
        via4_row(builder, x0, x1, (y0 + y1) / 2, x + MIM / 2)

    # bit lines up to the top edge, vdd down to its rail, the vss sheet down to its rail
    top = ROWS * HEIGHT + MIM_Y + MIM + 1.44
    for name in PORTS_TOP:
        layer, x, width = pin(name)
        builder.box(layer, x - width / 2, ROWS * HEIGHT, x + width / 2, top)
        builder.label(name, layer, x, top - 0.2)
    layer, x, width = pin("vdd")
    _, bottom, rail_top = rail("vdd")
    builder.box(layer, x - width / 2, bottom, x + width / 2, 0.0)
    builder.square("Via2", x, (bottom + rail_top) / 2, 0.19)
    builder.box("Metal4", vss_x - vss_width / 2, rail("vss")[1], vss_x + vss_width / 2, 0.0)

    # row lines: a stub in the top cell at the left edge carries each label
    for row in range(ROWS):
        for port, line in PORTS_LEFT.items():
            layer, y, width = pin(line)
            y = row * HEIGHT + y
            builder.box(layer, 0.0, y - width / 2, 0.6, y + width / 2)
            builder.label(f"{port}{row}", layer, 0.3, y)


def build_feedback(builder):
    origin_x, origin_row = FEEDBACK_ORIGIN
    _, col_x, col_width = pin("col")
    _, vss_x, vss_width = pin("vss")
    unit = builder.pcell("cmim", w=f"{MIM:g}u", l=f"{MIM:g}u")
    via_x, via_y = UNIT_VIA
    inner = len(FEEDBACK)
    bottom = origin_row * HEIGHT
    top = (origin_row + ROWS + 2) * HEIGHT
    windows = []
    rows = {}

    for column in range(inner + 2):
        tile_x = origin_x + column * WIDTH
        span = FEEDBACK[column - 1] if 0 < column <= inner else None
        first, count = span or (ROWS, 0)
        for row in range(-1, ROWS + 1):
            x, y = unit_origin(tile_x, row)
            if first <= row < first + count:
                builder.place(unit, x, y)
                centre_y = row * HEIGHT + via_y
                builder.via("Metal3", "Metal5", tile_x + via_x, centre_y)
                builder.square("Metal4", tile_x + via_x, centre_y, 0.38)
                windows.append((tile_x + via_x, centre_y))
                rows.setdefault(row, []).append(tile_x + via_x)
                continue
            if row == -1:
                dummy(builder, x, y, "down")
            elif row == ROWS:
                dummy(builder, x, y, "up")
            elif column in (0, inner + 1):
                dummy(builder, x, y, "left" if column == 0 else "right")
            elif span and row == first + count:
                # the end dummy of a short column, tied down to the vss sheet
                dummy(builder, x, y, "up")
                x0, y0, x1, y1 = band(x, y, "up")
                via4_row(builder, x0, x1, (y0 + y1) / 2, x + MIM / 2)

        # col: the column's top plates on one topmetal1 line, edge to edge like the cells'
        if span:
            builder.box("TopMetal1", tile_x + col_x - col_width / 2, first * HEIGHT,
                        tile_x + col_x + col_width / 2, (first + count) * HEIGHT)

    # one vss sheet under the whole capacitor, down to the vss rail, with a window at each of out's vias
    builder.sheet("Metal4", (origin_x + vss_x - vss_width / 2, rail("vss")[1],
                             origin_x + (inner + 1) * WIDTH + vss_x + vss_width / 2, top),
                  [(x - WINDOW / 2, y - WINDOW / 2, x + WINDOW / 2, y + WINDOW / 2) for x, y in windows])

    # the ring's metal5 closed by its four bands
    left = origin_x + MIM_X
    right = origin_x + (inner + 1) * WIDTH + MIM_X
    low = bottom + MIM_Y
    high = (origin_row + ROWS + 1) * HEIGHT + MIM_Y
    near, far = DUMMY_BAND
    builder.box("Metal5", left - 0.6, low + MIM - far, right + MIM + 0.6, low - 0.6)
    builder.box("Metal5", left - 0.6, high + MIM + 0.6, right + MIM + 0.6, high + far)
    builder.box("Metal5", left + MIM - far, low - 0.6, left - 0.6, high + MIM + 0.6)
    builder.box("Metal5", right + MIM + 0.6, low - 0.6, right + far, high + MIM + 0.6)
    y = low + MIM - (near + far) / 2
    for column in range(inner + 2):
        x = origin_x + column * WIDTH + MIM_X
        via4_row(builder, x - 0.6, x + MIM + 0.6, y, x + MIM / 2)

    # out: the bottom plates' vias joined on metal3 under the vss sheet, row by row, then up the
    # last column that holds every row
    for row, xs in rows.items():
        y = row * HEIGHT + via_y
        builder.box("Metal3", min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)
    spine = max(x for x in rows[0] if all(x in xs for xs in rows.values()))
    builder.box("Metal3", spine - 0.15, via_y - 0.15, spine + 0.15, (ROWS - 1) * HEIGHT + via_y + 0.15)

    # and out to the switches on the track's height, up to metal4 past the ring
    y = track("out")
    builder.box("Metal3", max(rows[OUT_ROW]) - 0.15, y - 0.15, OUT_EXIT + 0.15, y + 0.15)
    builder.via("Metal3", "Metal4", OUT_EXIT, y)

    return [origin_x + column * WIDTH + col_x for column in range(1, inner + 1) if FEEDBACK[column - 1]]


def gate_strap(builder, cell, x, y, finger, outward, depth, count):
    fingers = sorted({(box.left, box.right) for box in builder.shapes(cell, "GatPoly") if box.height() > finger})
    require(len(fingers) == count, "pcell fingers not found")
    base = finger if outward > 0 else 0.0
    near = base + outward * (0.38 + depth)
    far = near + outward * 0.30
    middle = (near + far) / 2
    centres = [(left + right) / 2 for left, right in fingers]
    builder.box("GatPoly", x + min(fingers[0][0], centres[0] - 0.15), y + near,
                x + max(fingers[-1][1], centres[-1] + 0.15), y + far)
    for (left, right), centre in zip(fingers, centres):
        builder.box("GatPoly", x + left, y + base + outward * 0.18, x + right, y + near)
        builder.via("GatPoly", "Metal1", x + centre, y + middle)
    m1_left = min(centres) - 0.13
    m1_right = max(max(centres) + 0.13, m1_left + 0.5)
    builder.box("Metal1", x + m1_left, y + middle - 0.1, x + m1_right, y + middle + 0.1)
    via_x = x + m1_right - 0.1
    builder.via("Metal1", "Metal2", via_x, y + middle)
    return via_x, y + middle


def build_switches(builder, right, starts):
    origin_x, origin_y = SWITCH_ORIGIN
    lines = {}
    gates = {}
    for name, kind, finger, strips, gate, dx, dy, depth in SWITCHES:
        strips = strips.split()
        count = len(strips) - 1
        cell = builder.pcell(kind, w=f"{snap(finger * count, 0.01):g}u", l="0.13u", ng=count)
        x, y = origin_x + dx, origin_y + dy
        builder.place(cell, x, y)

        columns = sorted({round(box.center().x, 3) for box in builder.shapes(cell, "Metal1") if box.height() >= finger - 0.01})
        require(len(columns) == len(strips), f"{name}: pcell strips not found")
        level = finger / 2 if kind == "nmos" else 0.4
        for side, (column, net) in zip((-1, 1), zip(columns, strips)):
            strip_x, via_y = x + column, y + level
            jog = JOGS.get((name, net), 0.0)
            if jog:
                builder.via("Metal1", "Metal2", strip_x, via_y)
                builder.box("Metal2", strip_x - 0.145, via_y - 0.1, strip_x + jog + 0.145, via_y + 0.1)
                builder.via("Metal2", "Metal3", strip_x + jog, via_y)
            else:
                builder.via("Metal1", "Metal3", strip_x, via_y)
                builder.box("Metal2", strip_x - 0.145 + min(side * 0.25, 0), via_y - 0.145,
                            strip_x + 0.145 + max(side * 0.25, 0), via_y + 0.145)
            lines.setdefault((strip_x + jog, net), []).append(via_y)

        outward = 1 if kind == "pmos" else -1
        gates[gate] = gate_strap(builder, cell, x, y, finger, outward, depth, count)

    # strip columns: metal3 through both devices to the net's track; col's lines cross only the
    # switches' own gate lines, which lie on metal2 beside the gates they serve
    for (x, net), ys in lines.items():
        y = track(net)
        builder.box("Metal3", x - 0.1, min(ys + [y]) - 0.1, x + 0.1, max(ys + [y]) + 0.1)
        builder.via("Metal3", "Metal4", x, y)

    # tracks and gate lines to the op-amp edge
    for net in TRACKS:
        y = track(net)
        start = starts.get(net, min(x for (x, line), _ in lines.items() if line == net))
        builder.box("Metal4", start - 0.3, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        builder.label(net, "Metal4", right - 0.3, y)
    for net, (x, y) in gates.items():
        builder.box("Metal2", x - 0.1, y - 0.1, right, y + 0.1)
        builder.label(net, "Metal2", right - 0.3, y)

    # well and taps
    builder.box("NWell", origin_x + SWITCH_TAP_SPAN[0] - 0.4, origin_y + SWITCH_NWELL[0],
                origin_x + SWITCH_TAP_SPAN[1] + 0.4, origin_y + SWITCH_NWELL[1])
    left, end = SWITCH_TAP_SPAN
    for kind, dy, net in SWITCH_TAPS:
        builder.place(builder.pcell(kind, w=f"{end - left:g}u", l="0.6u"), origin_x + left, origin_y + dy)
    ptap_y = origin_y + SWITCH_TAPS[0][1] + 0.3
    x = origin_x + 0.3
    while x < origin_x + end - 0.3:
        builder.via("Metal1", "Metal4", x, ptap_y)
        builder.box("Metal2", x - 0.4, ptap_y - 0.1, x + 0.4, ptap_y + 0.1)
        builder.box("Metal3", x - 0.4, ptap_y - 0.1, x + 0.4, ptap_y + 0.1)
        last = x
        x += 1.2
    builder.box("Metal4", origin_x + 0.15, rail("vss")[2], last + 0.15, ptap_y + 0.1)

    # the well tie's vdd down the switches' left side to its rail
    vdd_x = origin_x + left + 0.4
    ntap_y = origin_y + SWITCH_TAPS[1][1] + 0.3
    _, rail_bottom, rail_top = rail("vdd")
    builder.via("Metal1", "Metal2", vdd_x, ntap_y)
    builder.box("Metal2", vdd_x - 0.15, rail_bottom, vdd_x + 0.15, ntap_y + 0.1)
    builder.square("Via2", vdd_x, (rail_bottom + rail_top) / 2, 0.19)


def build_col(builder, strips):
    # the bus runs through the lower dummy row, where no row line and no plate lies under it, and
    # a stub as wide as the via's landing rises onto each of cf's col lines, inside the line's width
    _, col_x, _ = pin("col")
    drop = track("col")
    low, high = COL_BUS
    builder.box("TopMetal2", col_x - 1.0, low, COL_DROP + 1.0, high)
    for x in strips:
        builder.box("TopMetal2", x - 1.0, high - 0.5, x + 1.0, COL_STUB + 0.95)
    for x in [col_x] + strips:
        builder.square("TopVia2", x, COL_STUB, 0.9)

    # over the cells the bus goes on as a strap above the topmetal1 one, 0.24 um wider at each side.
    # its edges over the plates' margins add about 0.02 fF to each cell's cu, 0.35 fF in all, which
    # balances the 0.8 fF of col to out wiring left in the auto-zero switch, mostly the devices' own
    # source and drain strips; 0.24 um keeps the row lines clear, 0.29 um reaches xb0
    builder.box("TopMetal2", col_x - COL_STRAP / 2, high - 0.5, col_x + COL_STRAP / 2, ROWS * HEIGHT)

    # down to the switches' metal4 track at the end of the bus
    builder.box("TopMetal2", COL_DROP - 1.0, drop - 0.95, COL_DROP + 1.0, drop + 0.95)
    builder.square("TopVia2", COL_DROP, drop, 0.9)
    builder.square("TopMetal1", COL_DROP, drop, 2.0)
    builder.via("Metal4", "TopMetal1", COL_DROP, drop)


def build_rails(builder, right):
    for net in RAILS:
        layer, bottom, top = rail(net)
        builder.box(layer, 0.15, bottom, right, top)
        builder.label(net, layer, 0.5, (bottom + top) / 2)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cim_array.gds"
    builder = Builder("cim_array")
    build_column(builder)
    strips = build_feedback(builder)
    right = SWITCH_ORIGIN[0] + SWITCH_TAP_SPAN[1] + 0.4
    build_switches(builder, right, {"out": OUT_EXIT, "col": COL_DROP})
    build_col(builder, strips)
    build_rails(builder, right)

    save(builder.layout, out, "cim_array_layout.png", 400, 640)


if __name__ == "__main__":
    main()
