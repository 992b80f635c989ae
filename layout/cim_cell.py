import sys

import klayout.db as db

from drawing import Builder, save

# abutment pitch of the column, um
# repeat the cell by translation only: mirrored about x, the nBuLay of two well ties would stand
# 0.78 um apart, under the 1.5 um of NBL.b
CELL_WIDTH = 4.8
CELL_HEIGHT = 4.2

# lines that join by abutment: layer, direction, centre (x of a vertical line, y of a horizontal one), width
PINS = {
    "bl": ("Metal2", "vertical", 0.30, 0.2),
    "blb": ("Metal2", "vertical", 2.20, 0.2),
    "vdd": ("Metal2", "vertical", 4.50, 0.3),
    "vss": ("Metal4", "vertical", 2.40, 4.5),
    "col": ("TopMetal1", "vertical", 2.40, 2.52),
    "wl": ("Metal3", "horizontal", 0.28, 0.2),
    "xb": ("Metal3", "horizontal", 1.45, 0.2),
}

# the unit capacitor: lower left corner of the mim and its size, um
MIM_ORIGIN = (1.1, 0.8)
MIM_SIZE = (2.6, 2.6)

# devices: name, pcell, parameters, origin
# the latch nmos strips run bl q vss qb blb under gates wl qb q wl, the product nmos vss plate vss
# under qb xb; the latch pmos q vdd qb under qb q, the product pmos plate mid vdd under qb xb
DEVICES = [
    ("latch_n", "nmos", {"w": "1.2u", "l": "0.13u", "ng": 4}, (0.15, 0.8)),  # xaccess_q xpull_down_q xpull_down_qb xaccess_qb
    ("product_n", "nmos", {"w": "0.3u", "l": "0.13u", "ng": 2}, (2.70, 0.8)),  # xweight_down xrow_down
    ("latch_p", "pmos", {"w": "0.3u", "l": "0.13u", "ng": 2}, (0.63, 2.30)),  # xpull_up_q xpull_up_qb
    ("product_p", "pmos", {"w": "0.3u", "l": "0.25u", "ng": 2}, (2.58, 2.30)),  # xweight_up xrow_up
    ("substrate_tie", "ptap1", {"w": "1.44u", "l": "0.3u"}, (2.70, 0.20)),
    ("well_tie", "ntap1", {"w": "1u", "l": "0.52u"}, (1.90, 3.05)),
    ("unit", "cmim", {"w": "2.6u", "l": "2.6u"}, MIM_ORIGIN),  # xunit
]

# gate poly between the pcells' fingers: net, box
# the word line reaches both access gates through a poly strap under the latch, which leaves
# metal1 there free for the vss line to the substrate tie
POLY = [
    ("wl", (0.49, 0.13, 2.15, 0.43)),
    ("wl", (0.49, 0.13, 0.62, 0.64)),
    ("wl", (2.02, 0.13, 2.15, 0.64)),
    ("qb", (1.00, 1.26, 1.13, 2.22)),
    ("q", (1.51, 1.26, 1.70, 2.22)),
    ("qb", (2.985, 1.19, 3.20, 2.22)),
    ("xb", (3.64, 1.19, 3.77, 2.22)),
]

# poly contacts: net, centre, axis of the metal1 end caps (x or y)
CONTACTS = [
    ("wl", (0.81, 0.28), "x"),
    ("q", (1.48, 1.45), "y"),
    ("qb", (1.16, 1.95), "y"),
    ("qb", (3.135, 1.95), "x"),
    ("xb", (3.875, 1.45), "x"),
]

# metal wires: net, layer, box
WIRES = [
    ("vss", "Metal1", (1.24, 0.42, 1.40, 0.82)),
    ("vss", "Metal1", (1.24, 0.42, 4.07, 0.58)),
    ("vss", "Metal1", (2.77, 0.42, 2.93, 0.82)),
    ("vss", "Metal1", (3.91, 0.42, 4.07, 0.82)),
    ("q", "Metal1", (0.70, 1.08, 0.89, 2.34)),
    ("q", "Metal1", (0.73, 1.37, 1.56, 1.53)),
    ("qb", "Metal1", (1.75, 1.08, 1.91, 2.03)),
    ("qb", "Metal1", (1.84, 1.87, 2.00, 2.32)),
    ("qb", "Metal1", (1.08, 1.87, 3.265, 2.03)),
    ("mid", "Metal1", (3.26, 2.30, 3.58, 2.60)),  # pad for the metal1 area rule
    ("vdd", "Metal1", (1.27, 2.56, 1.43, 2.80)),
    ("vdd", "Metal1", (4.03, 2.56, 4.19, 2.80)),
    ("vdd", "Metal1", (1.27, 2.80, 4.65, 3.44)),
    ("plate", "Metal2", (2.95, 0.85, 3.565, 1.05)),
    ("plate", "Metal2", (2.95, 0.85, 3.15, 2.55)),
    ("plate", "Metal2", (2.585, 2.35, 3.15, 2.55)),
]

# via stacks: net, bottom, top, centre, pads grown for the minimum metal area (layer, width, height, centre)
VIAS = [
    ("bl", "Metal1", "Metal2", (0.30, 0.95), [("Metal1", 0.29, 0.32, (0.30, 0.95))]),
    ("blb", "Metal1", "Metal2", (2.34, 0.95), [("Metal1", 0.29, 0.32, (2.34, 0.95))]),
    ("vdd", "Metal1", "Metal2", (4.50, 3.12), []),
    ("plate", "Metal1", "Metal2", (3.42, 0.95), [("Metal1", 0.29, 0.32, (3.42, 0.95))]),
    ("plate", "Metal1", "Metal2", (2.73, 2.45), [("Metal1", 0.29, 0.32, (2.73, 2.45))]),
    ("wl", "Metal1", "Metal3", (0.81, 0.28),
     [("Metal1", 0.29, 0.32, (0.81, 0.28)), ("Metal2", 0.29, 0.5, (0.81, 0.355))]),
    ("xb", "Metal1", "Metal3", (3.875, 1.45),
     [("Metal1", 0.29, 0.32, (3.875, 1.45)), ("Metal2", 0.38, 0.38, (3.875, 1.45))]),
    ("vss", "Metal1", "Metal4", (1.32, 0.95),
     [("Metal2", 0.29, 0.5, (1.32, 0.95)), ("Metal3", 0.38, 0.38, (1.32, 0.95))]),
    ("plate", "Metal2", "Metal5", (3.05, 2.45),
     [("Metal3", 0.38, 0.38, (3.05, 2.45)), ("Metal4", 0.38, 0.38, (3.05, 2.45))]),
]

# the vss line is a metal4 sheet between the row lines and the column strap, with a window for
# each via of another net
SHIELD = "vss"
SHIELD_WINDOWS = [("plate", (2.61, 2.01, 3.49, 2.89))]

# wells and implants: layer, box
# one pSD over both pmos pcells, whose own pSD boxes would stand 0.15 um apart (pSD.b)
WELLS = [
    ("NWell", (0.0, 1.70, CELL_WIDTH, 3.85)),
    ("pSD", (0.45, 2.075, 4.44, 2.825)),
]

CONTACT = 0.16
CONTACT_POLY = 0.07
CONTACT_CAP = 0.05


def build_devices(builder):
    for _, name, params, (x, y) in DEVICES:
        builder.place(builder.pcell(name, **params), x, y)


def build_gates(builder):
    for _, box in POLY:
        builder.box("GatPoly", *box)

    # a contact's metal1 ends 0.05 um past it on two opposite sides, and flush on the others
    pad = CONTACT + 2 * CONTACT_POLY
    for _, centre, caps in CONTACTS:
        builder.centred("Cont", CONTACT, CONTACT, centre)
        builder.centred("GatPoly", pad, pad, centre)
        across, along = CONTACT + 2 * CONTACT_CAP, CONTACT
        width, height = (across, along) if caps == "x" else (along, across)
        builder.centred("Metal1", width, height, centre)


def build_wires(builder):
    for _, layer, box in WIRES:
        builder.box(layer, *box)
    for _, bottom, top, (x, y), pads in VIAS:
        builder.via(bottom, top, x, y)
        for layer, width, height, centre in pads:
            builder.centred(layer, width, height, centre)


def build_shield(builder):
    layer, _, centre, width = PINS[SHIELD]
    box = (centre - width / 2, 0.0, centre + width / 2, CELL_HEIGHT)
    builder.sheet(layer, box, [window for _, window in SHIELD_WINDOWS])


def build_rails(builder):
    for name, (layer, direction, centre, width) in PINS.items():
        if direction == "vertical":
            if name != SHIELD:
                builder.box(layer, centre - width / 2, 0.0, centre + width / 2, CELL_HEIGHT)
            builder.label(name, layer, centre, CELL_HEIGHT / 2)
        else:
            builder.box(layer, 0.0, centre - width / 2, CELL_WIDTH, centre + width / 2)
            builder.label(name, layer, CELL_WIDTH / 2, centre)


def build_wells(builder):
    for layer, box in WELLS:
        builder.box(layer, *box)


def draw(layout):
    builder = Builder("cim_cell", layout)
    build_devices(builder)
    build_gates(builder)
    build_wires(builder)
    build_wells(builder)
    build_shield(builder)
    build_rails(builder)
    return builder.top


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cim_cell.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)

    save(layout, out, "cim_cell_layout.png", 480, 420)


if __name__ == "__main__":
    main()
