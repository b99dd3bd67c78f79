"""Drawing helpers shared by Orcip's layout scripts: the kit's layers, PCell placement, boxes,
via stacks, port labels, and the GDS and PNG that each script writes.

The scripts run inside `klayout -zz -r`, with KLAYOUT_PATH on the kit's klayout folder, so that
the kit's PCell library (SG13_dev) loads by itself.
"""

import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def um(value):
    """Database units (1 nm) from micrometres, on the 5 nm grid."""
    return int(round(value * 200)) * 5


class Block:
    """One top cell in a fresh layout with the kit's technology."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.name = name
        self.top = self.layout.create_cell(name)
        self.pcells = {}

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def device(self, kind, params, x, y, rotation=0, mirror=False):
        """Place one of the kit's PCells with its lower left origin at (x, y) um."""
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            # sizes as strings ('2u'), counts as integers
            given = {k: v if isinstance(v, int) else str(v) for k, v in params.items()}
            cell = self.layout.create_cell(kind, "SG13_dev", given)
            if cell is None or cell.bbox().empty():
                raise RuntimeError(f"the kit's PCell {kind} drew nothing for {params}")
            self.pcells[key] = cell
        cell = self.pcells[key]
        transform = pya.Trans(rotation, mirror, um(x), um(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), transform))
        return cell.bbox().transformed(transform)

    def box(self, layer, x1, y1, x2, y2):
        """A rectangle in um, corners in either order."""
        shape = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.top.shapes(self.layer(layer)).insert(shape)
        return shape

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """A via stack from metal bottom to metal top centred on (x, y) um."""
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                  "vt1_columns": columns, "vt1_rows": rows, "vt2_columns": columns, "vt2_rows": rows}
        return self.device("via_stack", params, x, y)

    def label(self, metal, x, y, text):
        """A port label on metal (drawing datatype and the kit's text purpose)."""
        number, _ = LAYERS[metal]
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.Text(text, um(x), um(y)))

    def write(self):
        """build/gds/NAME.gds, flattened to one cell, and doc/layout/NAME.png."""
        folder = os.path.join(ROOT, "build", "gds")
        os.makedirs(folder, exist_ok=True)
        self.top.flatten(True)
        for index in list(self.layout.each_cell()):
            if index.cell_index() != self.top.cell_index():
                self.layout.delete_cell(index.cell_index())
        path = os.path.join(folder, f"{self.name}.gds")
        self.layout.write(path)
        picture(path, os.path.join(ROOT, "doc", "layout", f"{self.name}.png"))
        return path


def picture(gds, png, width=640):
    """A small PNG of the GDS with the kit's layer colours."""
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view = pya.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    # the PCells' device names would bury the picture, so no text is drawn
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(1.0, 1.0)
    height = max(1, int(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png, width, min(height, 2 * width))
