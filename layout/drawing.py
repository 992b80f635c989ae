import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
LABEL_DATATYPE = 25


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


class Builder:
    """A top cell drawn from the kit's PCells and plain boxes; a layer is a name of LAYERS or a pair."""

    def __init__(self, name, layout=None):
        if layout is None:
            layout = db.Layout()
            layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        self.layout = layout
        self.top = layout.create_cell(name)
        self.cells = {}

    def index(self, layer):
        return self.layout.layer(*(LAYERS[layer] if isinstance(layer, str) else layer))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"no pcell {name} in SG13_dev")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
        self.top.shapes(self.index(layer)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def centred(self, layer, width, height, centre):
        x, y = centre
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def square(self, layer, x, y, side):
        self.centred(layer, side, side, (x, y))

    def sheet(self, layer, box, windows):
        region = db.Region(db.DBox(*(snap(value) for value in box)).to_itype(self.layout.dbu))
        for window in windows:
            region -= db.Region(db.DBox(*(snap(value) for value in window)).to_itype(self.layout.dbu))
        self.top.shapes(self.index(layer)).insert(region)

    def via(self, bottom, top, x, y):
        self.place(self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1), x, y)

    def label(self, name, layer, x, y):
        number, _ = LAYERS[layer]
        index = self.layout.layer(number, LABEL_DATATYPE)
        self.top.shapes(index).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))

    def shapes(self, cell, layer):
        boxes = {shape.dbbox() for shape in cell.shapes(self.index(layer)).each()}
        return sorted(boxes, key=lambda box: (box.left, box.bottom))


def save(layout, path, image, width, height):
    """Write the GDS, and its picture under doc/."""
    import klayout.lay as lay

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    view = lay.LayoutView()
    view.load_layout(path, True)
    view.max_hier()
    view.zoom_fit()
    os.makedirs("doc", exist_ok=True)
    view.save_image(os.path.join("doc", image), width, height)
