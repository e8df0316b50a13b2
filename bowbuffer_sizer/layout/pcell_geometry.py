import json
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bowbuffer_sizer.layout.pcells import Library  # noqa: E402


def corners(box):
    return [box.left, box.bottom, box.right, box.top]


def geometry(library, entry):
    """What the placement reads from one PCell, with boxes as [left, bottom, right, top] in nm."""
    if entry["kind"] == "mos":
        found = library.mos(entry["model"], entry["w"], entry["l"], entry["fingers"])
        return {"fingers": [corners(box) for box in found.fingers], "strips": [corners(box) for box in found.strips],
                "body": corners(found.body), "poly_top": found.poly_top, "outline": corners(found.outline)}
    if entry["kind"] == "resistor":
        return {"outline": corners(library.resistor_cell(entry["model"], entry["w"], entry["l"]).bbox())}
    return {"outline": corners(library.capacitor_cell(entry["w"], entry["l"]).bbox())}


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
library = Library(layout)
entries = json.loads(Path(request).read_text())  # noqa: F821 (request comes from klayout -rd)
print("geometry " + json.dumps([geometry(library, entry) for entry in entries]))
