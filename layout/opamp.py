import sys

import klayout.db as db

from drawing import Builder, save, snap

# rows: name, bottom of the active area, strap side, stub slot parity, device groups
# device groups, one pcell each: name, kind, l, finger width, strip nets, gate nets, strap sides
# a gate marked * is a dummy tied to its outer strip, which carries the same net as the inner one,
# so the dummy has source, drain and gate on one net and drops out of LVS
# dummies stay off d5, and xm6 ends its device group bare: the auto-zero loop's gain margin at ff_hot
# falls with every femtofarad on d5
ROWS = [
    ("n1", 0.0, "t", 0, [
        ("m10a", "nmos", 1.0, 5.0, "s10 s10 out s10 out s10 out s10 out s10", "* " + "vbn " * 8, ""),  # xm10, dummy
        ("taila", "nmos", 1.0, 5.0, "vss dtail vss", "vbn vbn", ""),  # xtail
        ("nbn", "nmos", 1.0, 5.0, "vss abn", "vbn", ""),  # xnbn
        ("tailb", "nmos", 1.0, 5.0, "vss dtail vss", "vbn vbn", ""),  # xtail
        ("m10b", "nmos", 1.0, 5.0, "s10 out s10 out s10 out s10 out s10 s10", "vbn " * 8 + "*", ""),  # xm10, dummy
    ]),
    ("n2", 11.5, "t", 1, [
        ("pair", "nmos", 1.4, 2.8, "d1 d1 tail o1 tail d1 d1", "* inn inp inp inn *", "ttbbtt"),  # xin1 xin2
        ("stail", "nmos", 0.13, 6.0, "dtail tail dtail", "en en", ""),  # xstail
        ("m67", "nmos", 0.25, 4.0, "o2 o2 vss o2 vss d5", "* d5 d5 d5 d5", ""),  # dummy, xm7 x3, xm6
        ("rm2", "rppd", 3.0, 0.5, "c2 o2", "", ""),  # xrm2
        ("rm1", "rppd", 2.0, 0.5, "c1 o1", "", ""),  # xrm1
        ("s10", "nmos", 0.13, 10.0, "vss s10 vss s10", "en en en", ""),  # xs10
        ("sbn", "nmos", 0.13, 2.0, "dbn abn", "en", ""),  # xsbn
        ("dbn", "nmos", 0.13, 1.0, "abn vbn", "en", ""),  # xdbn
        ("sref", "nmos", 0.13, 2.0, "iref dref", "en", ""),  # xsref
        ("dref", "nmos", 0.13, 1.0, "dref vbp", "en", ""),  # xdref
    ]),
    ("p", 41.0, "b", 0, [
        ("load", "pmos", 0.35, 7.5, "d1 d1 vdd o1 vdd d1 vdd o1 vdd d1 d1", "d1 " * 10, ""),  # xld1 xld2, abba abba
        ("s5", "pmos", 0.13, 4.0, "s5 vdd", "enb", ""),  # xs5
        ("m5", "pmos", 0.35, 7.5, "s5 s5 d5 s5 s5", "* o1 o1 *", ""),  # xm5, dummies on s5
        ("m8", "pmos", 0.5, 10.0, "o2 s8 o2 s8", "vbp vbp vbp", ""),  # xm8
        ("s8", "pmos", 0.13, 9.0, "s8 vdd", "enb", ""),  # xs8
        ("m9", "pmos", 0.25, 10.0, "out " + "s9 out " * 8, "o2 " * 16, ""),  # xm9
        ("s9", "pmos", 0.13, 10.0, "s9 vdd s9 vdd s9 vdd s9", "enb " * 6, ""),  # xs9
        ("drefp", "pmos", 0.13, 1.0, "dref vbp", "enb", ""),  # xdrefp
        ("refs", "pmos", 0.5, 10.0, "dref dref vdd dbn dbn", "* vbp vbp *", ""),  # xref, xpbn
    ]),
]

# routing channels: centre of the first track, then nets from the bottom up
CHANNELS = {
    "c2": (6.6, "out s10 dtail abn vbn vss"),
    "c1": (24.8, "tail inp inn iref en dref dbn vbp d1 o1 d5 o2 c1 c2 out s5 s8 s9 enb vdd"),
}
ROW_CHANNELS = {"n1": ["c2"], "n2": ["c2", "c1"], "p": ["c1"]}
TRACK_WIDTH = {"vss": 0.6, "vdd": 0.6, "out": 0.4, "s9": 0.4, "s10": 0.4}

# taps: kind, bottom edge, supply, spine
TAPS = [
    ("ptap1", -1.6, "vss"),
    ("ptap1", 8.0, "vss"),
    ("ptap1", 23.0, "vss"),
    ("ntap1", 52.0, "vdd"),
]
SPINES = {"vss": -2.2, "vdd": -1.2}
NWELL_ROWS = ["p"]

# capacitors: name, plus, minus, side, lower left corner of the mim, tab heights (plus, minus)
CAPACITORS = [
    ("xcm1", "c1", "out", 20.0, (0.0, 0.0), (18.0, 16.5)),
    ("xcm2", "c2", "out", 17.5, (0.0, 28.0), (44.0, 45.3)),
    ("xcbn", "vbn", "vss", 20.0, (26.0, 0.0), (4.5, 3.0)),
    ("xcbp", "vbp", "vdd", 12.0, (26.0, 44.5), (46.5, 45.0)),
]
CAPACITOR_GAP = 6.0

PORTS = ["inp", "inn", "out", "en", "enb", "iref", "vdd", "vss"]

GATPOLY = (5, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
METAL4_LABEL = (50, 25)

SLOT = 0.55
GROUP_GAP = 0.8
TRACK_GAP = 0.4
STRAP = 0.38
STRAP_HEIGHT = 0.30


class RowBuilder(Builder):
    """The builder with the stubs and device extents that the rows leave for the tracks."""

    def __init__(self):
        super().__init__("opamp")
        self.stubs = []
        self.extents = {}


def require(condition, message):
    if not condition:
        raise SystemExit(f"layout/opamp.py: {message}")


def slots(x0, x1, parity):
    first = int((x0 / SLOT - parity) // 2) - 1
    found = []
    for k in range(first, first + int((x1 - x0) / SLOT) + 4):
        x = round(SLOT * (2 * k + parity), 3)
        if x0 <= x <= x1:
            found.append(x)
    return found


def device_cell(builder, group):
    _, kind, length, finger, _, gates, _ = group
    count = len(gates.split())
    return builder.pcell(kind, w=f"{snap(finger * count, 0.01):g}u", l=f"{length:g}u", ng=count)


def transistor(builder, side, group, x, y):
    name, kind, length, finger, strips, gates, sides = group
    strips = strips.split()
    gates = gates.split()
    count = len(gates)
    require(len(strips) == count + 1, f"{name}: {count} gates need {count + 1} strips")
    sides = (sides or side * count)
    cell = device_cell(builder, group)

    columns = [box.center().x for box in builder.shapes(cell, METAL1) if box.height() >= finger - 0.01]
    columns = sorted(set(round(c, 3) for c in columns))
    fingers = [(box.left, box.right) for box in builder.shapes(cell, GATPOLY) if box.height() > finger]
    fingers = sorted(set(fingers))
    require(len(columns) == count + 1 and len(fingers) == count, f"{name}: pcell strips or fingers not found")

    nets = []
    for net in strips:
        if net not in nets:
            nets.append(net)
    terminals = []
    for level, net in enumerate(nets):
        height = snap(finger * (level + 0.5) / len(nets), 0.01)
        xs = [columns[i] for i, strip in enumerate(strips) if strip == net]
        terminals.append((net, height, min(xs), max(xs), "strip"))

    # gate straps, one for each net on each side
    segments = []
    for strap_side in "tb":
        seen = {}
        for index, (net, this) in enumerate(zip(gates, sides)):
            if this != strap_side:
                continue
            key = f"*{index}" if net == "*" else net
            seen.setdefault(key, []).append(index)
        for key, members in seen.items():
            segments.append((strap_side, key, members))
    for a in segments:
        for b in segments:
            if a is not b and a[0] == b[0]:
                require(max(a[2]) < min(b[2]) or max(b[2]) < min(a[2]), f"{name}: straps {a[1]} and {b[1]} overlap")

    for strap_side, key, members in segments:
        if strap_side == "t":
            base, outward = finger, 1
        else:
            base, outward = 0.0, -1
        near = base + outward * STRAP
        far = near + outward * STRAP_HEIGHT
        middle = (near + far) / 2
        centres = [(fingers[i][0] + fingers[i][1]) / 2 for i in members]
        left = min(min(fingers[i][0] for i in members), min(centres) - 0.15)
        right = max(max(fingers[i][1] for i in members), max(centres) + 0.15)
        builder.box(GATPOLY, x + left, y + near, x + right, y + far)
        for i in members:
            edge = base + outward * 0.18
            builder.box(GATPOLY, x + fingers[i][0], y + edge, x + fingers[i][1], y + near)
            builder.via("GatPoly", "Metal1", x + (fingers[i][0] + fingers[i][1]) / 2, y + middle)
        m1_left = min(centres) - 0.13
        m1_right = max(centres) + 0.13
        # a dummy, or a diode whose gate net ends the row, takes its gate from the outer strip in metal1
        outer = None
        if key.startswith("*"):
            outer = 0 if members[0] == 0 else count
            inner = 1 if members[0] == 0 else count - 1
            require(strips[outer] == strips[inner], f"{name}: dummy strips differ")
        elif 0 in members and strips[0] == key:
            outer = 0
        elif count - 1 in members and strips[count] == key:
            outer = count
        if outer is not None:
            m1_left = min(m1_left, columns[outer] - 0.08)
            m1_right = max(m1_right, columns[outer] + 0.08)
            builder.box(METAL1, x + columns[outer] - 0.08, y + base, x + columns[outer] + 0.08, y + middle)
        if m1_right - m1_left < 0.5:
            grow = (0.5 - (m1_right - m1_left)) / 2
            m1_left, m1_right = m1_left - grow, m1_right + grow
        builder.box(METAL1, x + m1_left, y + middle - 0.1, x + m1_right, y + middle + 0.1)
        if outer is None:
            terminals.append((key, middle, m1_left + 0.13, m1_right - 0.13, "gate"))
    return strips, columns, terminals


def resistor(builder, group):
    _, _, length, width, nets, _, _ = group
    cell = builder.pcell("rppd", w=f"{width:g}u", l=f"{length:g}u", b=0)
    pads = builder.shapes(cell, METAL1)
    pads = sorted({(round(box.center().x, 3), round(box.center().y, 3)) for box in pads}, key=lambda p: p[1])
    bottom, top = nets.split()
    terminals = [(bottom, pads[0][1], pads[0][0], pads[0][0], "pad"), (top, pads[-1][1], pads[-1][0], pads[-1][0], "pad")]
    return cell, terminals


def build_rows(builder):
    channel_nets = {name: nets.split() for name, (_, nets) in CHANNELS.items()}
    for row, y, side, parity, groups in ROWS:
        cursor = 0.0
        for group in groups:
            if group[1] == "rppd":
                cell, terminals = resistor(builder, group)
                width = 0.5
                count = len(terminals)
            else:
                gates = group[5].split()
                strap_sides = group[6] or side * len(gates)
                count = len(set(group[4].split())) + len({(s, g) for g, s in zip(gates, strap_sides) if g != "*"})
                cell = device_cell(builder, group)
                width = max(box.right for box in builder.shapes(cell, (1, 0)))
            extent = max(width + 0.6, count * 2 * SLOT + 0.6)
            x = snap(cursor + (extent - width) / 2, 0.01)
            builder.place(cell, x, y)

            # source and drain strips onto one metal2 bar for each net
            if group[1] != "rppd":
                strips, columns, terminals = transistor(builder, side, group, x, y)
                levels = {net: height for net, height, _, _, kind in terminals if kind == "strip"}
                for column, net in zip(columns, strips):
                    builder.via("Metal1", "Metal2", x + column, y + levels[net])

            # one stub for each bar, to its net's track
            free = slots(cursor + 0.3, cursor + extent - 0.3, parity)
            require(len(free) >= len(terminals), f"{group[0]}: too few stub slots")
            for net, height, left, right, kind in sorted(terminals, key=lambda t: (t[2] + t[3]) / 2):
                centre = x + (left + right) / 2
                slot = min(free, key=lambda s: abs(s - centre))
                free.remove(slot)
                if kind == "gate":
                    via_x = min(max(slot, x + left), x + right)
                    builder.via("Metal1", "Metal2", via_x, y + height)
                    span = (min(via_x, slot), max(via_x, slot))
                elif kind == "pad":
                    builder.via("Metal1", "Metal2", x + left, y + height)
                    span = (min(x + left, slot), max(x + left, slot))
                else:
                    span = (min(x + left, slot), max(x + right, slot))
                bar(builder, METAL2, span, y + height)
                channel = [c for c in ROW_CHANNELS[row] if net in channel_nets[c]]
                require(channel, f"{group[0]}: net {net} has no track beside row {row}")
                builder.stubs.append((net, channel[0], slot, y + height))
            builder.extents[group[0]] = (cursor, cursor + extent)
            cursor = snap(cursor + extent + GROUP_GAP, 0.01)
    return max(end for _, end in builder.extents.values())


def bar(builder, layer, span, height, width=0.2):
    # a bar at least 0.8 um long, so that it meets the metal area rules alone
    left, right = span[0] - 0.145, span[1] + 0.145
    if right - left < 0.8:
        grow = (0.8 - (right - left)) / 2
        left, right = left - grow, right + grow
    builder.box(layer, left, height - width / 2, right, height + width / 2)


def track_heights():
    heights = {}
    for channel, (start, nets) in CHANNELS.items():
        y = start
        previous = None
        for net in nets.split():
            width = TRACK_WIDTH.get(net, 0.3)
            if previous is not None:
                y = snap(y + previous / 2 + TRACK_GAP + width / 2, 0.01)
            heights[(channel, net)] = (y, width)
            previous = width
    return heights


def build_tracks(builder, heights, ends):
    # stubs: metal3 from each bar to its track
    reach = {}
    for net, channel, x, y in builder.stubs:
        track, _ = heights[(channel, net)]
        builder.box(METAL3, x - 0.1, min(y, track), x + 0.1, max(y, track))
        builder.via("Metal2", "Metal3", x, y)
        builder.via("Metal3", "Metal4", x, track)
        reach.setdefault((channel, net), []).append(x)
    for key, xs in ends.items():
        reach.setdefault(key, []).extend(xs)
    for (channel, net), xs in reach.items():
        track, width = heights[(channel, net)]
        builder.box(METAL4, min(xs) - 0.3, track - width / 2, max(xs) + 0.3, track + width / 2)
    return reach


def build_taps(builder, width, heights, ends):
    spans = {}
    for kind, y, net in TAPS:
        cell = builder.pcell(kind, w=f"{snap(width, 0.01):g}u", l="1u")
        builder.place(cell, 0.0, y)
        spine = SPINES[net]
        builder.box(METAL1, spine - 0.3, y + 0.2, 0.5, y + 0.8)
        builder.via("Metal1", "Metal3", spine, y + 0.5)
        bar(builder, METAL2, (spine, spine), y + 0.5)
        spans.setdefault(net, []).append(y + 0.5)
    for channel, (_, nets) in CHANNELS.items():
        for net in nets.split():
            if net in SPINES:
                track, _ = heights[(channel, net)]
                builder.via("Metal3", "Metal4", SPINES[net], track)
                ends.setdefault((channel, net), []).append(SPINES[net])
                spans.setdefault(net, []).append(track)
    for net, ys in spans.items():
        builder.box(METAL3, SPINES[net] - 0.3, min(ys) - 0.3, SPINES[net] + 0.3, max(ys) + 0.3)


def build_nwell(builder, width):
    tops = [tap_y for kind, tap_y, _ in TAPS if kind == "ntap1"]
    for row, y, _, _, _ in ROWS:
        if row in NWELL_ROWS:
            builder.box(NWELL, -0.6, y - STRAP - STRAP_HEIGHT - 0.6, width + 0.6, max(tops) + 1.5)


def build_capacitors(builder, origin, heights, ends):
    channels_of = {}
    for channel, (_, nets) in CHANNELS.items():
        for net in nets.split():
            channels_of.setdefault(net, []).append(channel)
    for name, plus, minus, side, (dx, dy), (plus_y, minus_y) in CAPACITORS:
        x0 = origin + dx
        builder.place(builder.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u"), x0, dy)

        # top plate, a topmetal1 tab out past the bottom plate
        plus_x = x0 - 2.2
        builder.box(TOPMETAL1, plus_x - 0.82, plus_y - 0.82, x0 + 1.0, plus_y + 0.82)
        builder.via("Metal3", "TopMetal1", plus_x, plus_y)

        # bottom plate, a metal5 tab
        minus_x = x0 - 4.0
        builder.box(METAL5, minus_x - 0.31, minus_y - 0.5, x0 - 0.5, minus_y + 0.5)
        builder.via("Metal3", "Metal5", minus_x, minus_y)

        # a net with a track in both channels is joined here, on the tab's metal3
        for net, x, y in ((plus, plus_x, plus_y), (minus, minus_x, minus_y)):
            for channel in channels_of[net]:
                track, _ = heights[(channel, net)]
                builder.box(METAL3, x - 0.15, min(y, track), x + 0.15, max(y, track))
                builder.via("Metal3", "Metal4", x, track)
                ends.setdefault((channel, net), []).append(x)
            bar(builder, METAL4, (x, x), y)


def build_labels(builder, heights, reach):
    index = builder.layout.layer(*METAL4_LABEL)
    for port in PORTS:
        keys = [key for key in reach if key[1] == port]
        require(keys, f"port {port} has no track")
        track, _ = heights[keys[0]]
        x = min(reach[keys[0]])
        builder.top.shapes(index).insert(db.DText(port, db.DTrans(db.DVector(x, track))))


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/opamp.gds"
    builder = RowBuilder()
    width = build_rows(builder)
    heights = track_heights()
    ends = {}
    build_taps(builder, width, heights, ends)
    build_nwell(builder, width)
    build_capacitors(builder, width + CAPACITOR_GAP, heights, ends)
    reach = build_tracks(builder, heights, ends)
    build_labels(builder, heights, reach)

    save(builder.layout, out, "opamp_layout.png", 640, 400)


if __name__ == "__main__":
    main()
