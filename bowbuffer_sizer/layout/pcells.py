from dataclasses import dataclass

import pya

from bowbuffer_sizer.layout.placement import Box, Footprint, Sources

LIBRARY = "SG13_dev"
PCELLS = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}

# GDS layer and datatype. Ports go on the metal's pin (2) and label (25) datatypes, which Magic and the kit's deck both read.
LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal1_pin": (8, 2),
    "metal1_label": (8, 25),
    "metal2": (10, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "topmetal1": (126, 0),
}


class DrawingError(Exception):
    """KLayout exits 0 and prints nothing on a SystemExit, so a refusal is raised as an error, which it prints."""


def microns(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def plain(box):
    return Box(box.left, box.bottom, box.right, box.top)


def drawn(box):
    return pya.Box(box.left, box.bottom, box.right, box.top)


@dataclass
class CellFootprint(Footprint):
    cell: pya.Cell = None


class Library:
    """The kit's PCells, each made once, and the geometry the placement reads from them."""

    def __init__(self, layout):
        self.layout = layout
        self.cells = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, LIBRARY, {param: str(value) for param, value in params.items()})
            if cell is None:
                raise DrawingError(f"{LIBRARY} has no PCell {name}: set KLAYOUT_PATH to the kit's klayout folder")
            self.cells[key] = cell
        return self.cells[key]

    def drop_unplaced(self):
        """Cells made only to read their outline would otherwise stay in the GDS as extra top cells."""
        for key, cell in list(self.cells.items()):
            if cell.parent_cells() == 0:
                del self.cells[key]
                self.layout.delete_cell(cell.cell_index())

    def boxes(self, cell, layer):
        found = {shape.bbox() for shape in cell.shapes(self.layout.layer(*LAYERS[layer])).each() if not shape.is_text()}
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def mos(self, model, w, l, fingers):
        cell = self.pcell(PCELLS[model], w=microns(w), l=microns(l), ng=fingers)
        gates, strips = self.boxes(cell, "poly"), self.boxes(cell, "metal1")
        if len(gates) != fingers or len(strips) != fingers + 1:
            raise DrawingError(f"{model} w={w} l={l} ng={fingers}: the PCell drew {len(gates)} gates and {len(strips)} contact strips")
        body = pya.Box()
        for box in self.boxes(cell, "activ") + gates:
            body += box
        return CellFootprint([plain(box) for box in gates], [plain(box) for box in strips], plain(body),
                             max(box.top for box in gates), plain(cell.bbox()), cell)

    def resistor_cell(self, model, w, l):
        return self.pcell(model, w=microns(w), l=microns(l), b=0)

    def capacitor_cell(self, w, l):
        return self.pcell("cmim", w=microns(w), l=microns(l))

    def sources(self, resistor_model):
        return Sources(self.mos, lambda w, l: plain(self.resistor_cell(resistor_model, w, l).bbox()),
                       lambda w, l: plain(self.capacitor_cell(w, l).bbox()))
