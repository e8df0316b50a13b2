import sys
from dataclasses import dataclass
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bowbuffer_sizer import design as design_points  # noqa: E402
from bowbuffer_sizer.layout.pcells import LAYERS, Library, drawn  # noqa: E402
from bowbuffer_sizer.layout.placement import (CAP_PLATE_MARGIN, CONT, OVERLAP, PAD_HALF_X, PAD_HALF_Y,  # noqa: E402
                                              PSD_OVER_RING, RING_ACTIV, RING_GAP, SPINE_WIDTH, STACK_HALF, TAIL,
                                              TOPMETAL_WIDTH, Part, plan)

# Sizes in nm of what is drawn but not placed
VIA = 190
TRACK_HALF = 130
TRACK_END = 145
TRACK_MIN = 560
RING_METAL = 300
RING_CONT_PITCH = 500
SPINE_END = 250
WIRE_HALF = 130
STACK_INSET = 500
PIN_HALF = 100


def square(x, y, half):
    return pya.Box(x - half, y - half, x + half, y + half)


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*LAYERS[layer]))

    def draw(self, layer, shape):
        if not isinstance(shape, (pya.Box, pya.Region, pya.Text)):
            shape = drawn(shape)
        self.shapes(layer).insert(shape)

    def place(self, child, x, y):
        self.cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(x, y)))

    def via1(self, x, y):
        self.draw("via1", square(x, y, VIA // 2))

    def via2(self, x, y):
        self.draw("via2", square(x, y, VIA // 2))

    def pad(self, x, y):
        self.draw("metal1", pya.Box(x - PAD_HALF_X, y - PAD_HALF_Y, x + PAD_HALF_X, y + PAD_HALF_Y))
        self.via1(x, y)

    def track(self, y, left, right):
        if right - left < TRACK_MIN:
            middle = (left + right) // 2
            left, right = middle - TRACK_MIN // 2, middle + TRACK_MIN // 2
        self.draw("metal2", pya.Box(left, y - TRACK_HALF, right, y + TRACK_HALF))

    def port(self, text, x, y):
        self.draw("metal1_pin", square(x, y, PIN_HALF))
        self.draw("metal1_label", pya.Text(text, pya.Trans(x, y)))


# Drawing

def draw_ring(canvas, ring):
    inner = drawn(ring.content).enlarged(RING_GAP, RING_GAP)
    outer = inner.enlarged(RING_ACTIV, RING_ACTIV)
    line = drawn(ring.line())
    half = RING_METAL // 2
    canvas.draw("activ", pya.Region(outer) - pya.Region(inner))
    canvas.draw("metal1", pya.Region(line.enlarged(half, half)) - pya.Region(line.enlarged(-half, -half)))
    sides = [(line.left, line.bottom, line.right, line.bottom), (line.left, line.top, line.right, line.top),
             (line.left, line.bottom, line.left, line.top), (line.right, line.bottom, line.right, line.top)]
    for x0, y0, x1, y1 in sides:
        length = max(x1 - x0, y1 - y0)
        for offset in range(RING_CONT_PITCH, length - RING_CONT_PITCH + 1, RING_CONT_PITCH):
            x, y = (x0 + offset, y0) if y0 == y1 else (x0, y0 + offset)
            canvas.draw("cont", square(x, y, CONT // 2))
    if ring.supply == "vdd":
        canvas.draw("nwell", ring.outline())
    else:
        implant = pya.Region(drawn(ring.outline())) - pya.Region(inner.enlarged(-PSD_OVER_RING, -PSD_OVER_RING))
        canvas.draw("psd", implant)


def draw_devices(canvas, region):
    psd = canvas.layout.layer(*LAYERS["psd"])
    for row in region.rows:
        for part in row.parts:
            canvas.place(part.footprint.cell, part.x, part.y)
            poly = part.gate_poly(row.poly_top)
            canvas.draw("poly", poly)
            canvas.draw("metal1", part.gate_pad(row.poly_top))
            canvas.draw("cont", square(part.gate_columns()[-1], poly.center().y, CONT // 2))
            if part.dummy:
                draw_dummy_tie(canvas, part, row.poly_top)

        # One implant over the row, so that no notch opens between devices of unequal width
        if region.supply == "vdd":
            implant = pya.Box()
            for part in row.parts:
                for shape in part.footprint.cell.shapes(psd).each():
                    implant += part.moved(shape.bbox())
            canvas.draw("psd", implant)


def draw_dummy_tie(canvas, part, poly_top):
    """A dummy's contact strips up to a Metal1 bar through its gate pad."""
    pad = part.gate_pad(poly_top)
    strips = [part.moved(strip) for strip in part.footprint.strips]
    canvas.draw("metal1", pya.Box(strips[0].left, pad.bottom, strips[-1].right, pad.top))
    for strip in strips:
        canvas.draw("metal1", pya.Box(strip.left, strip.top - OVERLAP, strip.right, pad.bottom + OVERLAP))


def draw_strips(canvas, region):
    for row, (upper, _) in zip(region.rows, region.channels[1:]):
        heights = {track.net: track.y for track in upper}
        for part in row.parts:
            for strip, net in part.strip_nets():
                y = heights[net]
                canvas.draw("metal1", pya.Box(strip.left, y, strip.right, strip.bottom + OVERLAP))
                canvas.pad(strip.center().x, y)


@dataclass
class GateStrap:
    part: Part
    x: int
    bottom: int
    y: int


def gate_straps(region):
    straps = []
    for row, (_, lower) in zip(region.rows, region.channels):
        heights = {track.net: track.y for track in lower}
        for part in row.parts:
            if not part.dummy:
                straps.append(GateStrap(part, part.strap_x, part.gate_pad(row.poly_top).top - OVERLAP, heights[part.gate]))
    return straps


def draw_gate_strap(canvas, strap):
    canvas.draw("metal1", pya.Box(strap.x - PAD_HALF_X, strap.bottom, strap.x + PAD_HALF_X, strap.y))
    canvas.pad(strap.x, strap.y)


def draw_tail_gate_strap(canvas, straps):
    """The Metal1 strap and via from the tail source's gate pad up to its ibias track."""
    for strap in straps:
        if strap.part.role == TAIL:
            draw_gate_strap(canvas, strap)


def draw_tracks(canvas, region, edge, local):
    ring = region.ring.line()
    for track in region.tracks:
        left, right = min(track.columns), max(track.columns)

        # Supplies to the nearer side of the ring
        if track.net == region.supply:
            side = ring.left if left - ring.left <= ring.right - right else ring.right
            left, right = min(left, side), max(right, side)
            canvas.via1(side, track.y)

        if track.net in edge:
            right = edge[track.net].x
            canvas.via1(right, track.y)
        if track.net in local:
            x = local[track.net].x
            left, right = min(left, x), max(right, x)
            canvas.via2(x, track.y)
        canvas.track(track.y, left - TRACK_END, right + TRACK_END)


def draw_spines(canvas, spines, layer):
    for spine in spines.values():
        canvas.draw(layer, pya.Box(spine.x - SPINE_WIDTH // 2, min(spine.heights) - SPINE_END, spine.x + SPINE_WIDTH // 2, max(spine.heights) + SPINE_END))


# Resistor and capacitor

def draw_resistor(canvas, library, resistor, pieces):
    """Returns the metal of the first piece's lower end and that of the last free end."""
    ends = []
    for piece in pieces:
        cell = library.resistor_cell(resistor.model, resistor.w, piece.length / 1000)
        canvas.place(cell, piece.x, piece.y)
        lower, upper = sorted(library.boxes(cell, "metal1"), key=lambda end: end.bottom)
        ends.append((lower.moved(piece.x, piece.y), upper.moved(piece.x, piece.y)))

    # Links between pieces, upper ends first
    for index in range(len(ends) - 1):
        side = 1 if index % 2 == 0 else 0
        one, other = ends[index][side].center(), ends[index + 1][side].center()
        canvas.draw("metal1", pya.Box(one.x, one.y - WIRE_HALF, other.x, other.y + WIRE_HALF))
    last = ends[-1][1] if len(ends) % 2 == 1 else ends[-1][0]
    return ends[0][0], last


def draw_passives(canvas, library, design, placed, edge, local):
    resistor, capacitor = design.device("rz"), design.device("cc")
    foot_net = resistor.nets[0]
    plus_net = capacitor.nets[0]
    foot, head = draw_resistor(canvas, library, resistor, placed.pieces)

    # Its lower end to its local spine over Metal3, across both rings and the edge spines
    foot = foot.center()
    spine = local[foot_net]
    canvas.draw("metal3", pya.Box(spine.x - TRACK_END, foot.y - TRACK_HALF, foot.x + TRACK_END, foot.y + TRACK_HALF))
    canvas.via2(foot.x, foot.y)
    canvas.track(foot.y, foot.x - TRACK_END, foot.x + TRACK_END)
    canvas.via1(foot.x, foot.y)
    spine.heights.append(foot.y)

    # Miller capacitor, with a stack to each plate
    mim = library.capacitor_cell(capacitor.w, capacitor.l)
    top_plate = library.boxes(mim, "topmetal1")[0]
    plus_x, minus_x, cap_x, cap_y = placed.plus_x, placed.minus_x, placed.cap_x, placed.cap_y
    canvas.place(mim, cap_x, cap_y)
    top_plate = top_plate.moved(cap_x, cap_y)

    # Top plate to its spine over TopMetal1, halfway up the spine and so away from the resistor's ends
    half = TOPMETAL_WIDTH // 2
    plus_y = min(max(edge[plus_net].middle, top_plate.bottom + half), top_plate.top - half)
    edge[plus_net].heights.append(plus_y)
    canvas.draw("metal2", pya.Box(edge[plus_net].x - TRACK_END, plus_y - TRACK_HALF, plus_x + STACK_HALF, plus_y + TRACK_HALF))
    canvas.via1(edge[plus_net].x, plus_y)
    canvas.place(library.pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1"), plus_x, plus_y)
    canvas.draw("topmetal1", pya.Box(plus_x - half, plus_y - half, top_plate.center().x, plus_y + half))

    # Bottom plate to the resistor's free end over Metal1
    bottom_plate = pya.Box(cap_x, cap_y, cap_x + round(capacitor.w * 1000), cap_y + round(capacitor.l * 1000))
    bottom_plate = bottom_plate.enlarged(CAP_PLATE_MARGIN, CAP_PLATE_MARGIN)
    head = head.center()
    minus_y = min(max(head.y, bottom_plate.bottom + STACK_INSET), bottom_plate.top - STACK_INSET)
    canvas.draw("metal1", pya.Box(head.x, head.y - WIRE_HALF, minus_x + WIRE_HALF, head.y + WIRE_HALF))
    canvas.draw("metal1", pya.Box(minus_x - WIRE_HALF, min(head.y, minus_y) - WIRE_HALF, minus_x + WIRE_HALF, max(head.y, minus_y) + WIRE_HALF))
    canvas.place(library.pcell("via_stack", b_layer="Metal1", t_layer="Metal5"), minus_x, minus_y)


def draw_floor_bridge(canvas, one, other):
    """Metal1 along the floor between two ptap rings whose lower sides are level.

    It crosses the column of edge spines below their lower ends, which stop short of the NMOS region's lowest track."""
    start, end = one.line(), other.line()
    half = RING_METAL // 2
    canvas.draw("metal1", pya.Box(start.right, start.bottom - half, end.left, start.bottom + half))


def generate(design, out):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(design.cell)
    canvas = Canvas(layout, top)
    library = Library(layout)
    placed = plan({device.name: device for device in design.devices}, library.sources(design.device("rz").model))

    for region in placed.regions:
        draw_ring(canvas, region.ring)
        draw_devices(canvas, region)
        draw_strips(canvas, region)

    # Gate straps, the tail source's on its own
    straps = [strap for region in placed.regions for strap in gate_straps(region)]
    for strap in straps:
        if strap.part.role != TAIL:
            draw_gate_strap(canvas, strap)
    draw_tail_gate_strap(canvas, straps)

    for region in placed.regions:
        draw_tracks(canvas, region, placed.edge, placed.local)
    # Passives in a ptap ring of their own, tied to the NMOS ring along the floor
    draw_passives(canvas, library, design, placed.passives, placed.edge, placed.local)
    draw_ring(canvas, placed.passives.ring)
    draw_floor_bridge(canvas, placed.nmos.ring, placed.passives.ring)
    draw_spines(canvas, placed.edge, "metal1")
    draw_spines(canvas, placed.local, "metal3")

    # Ports
    for net in placed.signals:
        canvas.port(net, placed.edge[net].x, placed.edge[net].middle)
    for region in placed.regions:
        line = region.ring.line()
        canvas.port(region.supply, line.center().x, line.top if region.supply == "vdd" else line.bottom)

    library.drop_unplaced()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(out)
    box = top.dbbox()
    print(f"{design.cell}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


generate(design_points.load(design), out)  # noqa: F821 (design and out come from klayout -rd)
