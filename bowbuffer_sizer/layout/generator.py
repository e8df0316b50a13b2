import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bowbuffer_sizer import design as design_points  # noqa: E402
from bowbuffer_sizer.layout.bias_row import finger_order  # noqa: E402
from bowbuffer_sizer.topology import PORTS  # noqa: E402

LIBRARY = "SG13_dev"
PCELLS = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}
SUPPLIES = {"sg13_lv_pmos": "vdd", "sg13_lv_nmos": "vss"}
REFERENCE = "mb"
TAIL = "m5"
SECOND_STAGE = "m7"
PAIR = ("m1", "m2")
DUMMY = "dummy"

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

# Sizes in nm
CONT = 160
CONT_IN_POLY = 70
POLY_BAR_HEIGHT = 340
OVERLAP = 10
BAR_HALF = 100
BAR_END = 50
VIA = 190
PAD_HALF_X = 105
PAD_HALF_Y = 145
TRACK_HALF = 130
TRACK_PITCH = 520
TRACK_END = 145
TRACK_MIN = 560
CONTENT_EDGE = 345
ROW_TO_TRACK = 450
TRACK_TO_ROW = 450
PART_GAP = 600
RING_GAP = 600
RING_ACTIV = 440
RING_METAL = 300
RING_CONT_PITCH = 500
NWELL_OVER_RING = 400
PSD_OVER_RING = 100
REGION_GAP = 700
SPINE_WIDTH = 300
SPINE_PITCH = 700
SPINE_CLEARANCE = 750
SPINE_END = 250
PASSIVE_GAP = 800
SEGMENT_GAP = 600
WIRE_HALF = 130
STACK_GAP = 1200
STACK_CLEARANCE = 300
STACK_INSET = 500
STACK_HALF = 350
PLATE_OVERLAP = 200
TOPMETAL_WIDTH = 1640
CAP_PLATE_MARGIN = 600
PIN_HALF = 100
GRID = 10


class DrawingError(Exception):
    """KLayout exits 0 and prints nothing on a SystemExit, so a refusal is raised as an error, which it prints."""


def microns(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def square(x, y, half):
    return pya.Box(x - half, y - half, x + half, y + half)


@dataclass
class Footprint:
    cell: pya.Cell
    fingers: list
    strips: list
    body: pya.Box
    poly_top: int


@dataclass
class Part:
    role: str
    name: str
    nets: tuple
    footprint: Footprint
    x: int = 0
    y: int = 0

    @property
    def gate(self):
        return self.nets[1]

    @property
    def dummy(self):
        return self.role == DUMMY

    def moved(self, box):
        return box.moved(self.x, self.y)

    @property
    def body(self):
        return self.moved(self.footprint.body)

    def strip_nets(self):
        drain, _, source = self.nets[:3]
        for index, strip in enumerate(self.footprint.strips):
            yield self.moved(strip), source if index % 2 == 0 else drain

    def gate_columns(self):
        return [self.moved(finger).center().x for finger in self.footprint.fingers]

    def gate_poly(self, poly_top):
        fingers = [self.moved(finger) for finger in self.footprint.fingers]
        columns = self.gate_columns()
        left = min(fingers[0].left, columns[0] - CONT // 2 - CONT_IN_POLY)
        right = max(fingers[-1].right, columns[-1] + CONT // 2 + CONT_IN_POLY)
        bottom = poly_top - OVERLAP
        return pya.Box(left, bottom, right, bottom + POLY_BAR_HEIGHT)

    def gate_pad(self, poly_top):
        """The Metal1 over the gate's one contact, at the last finger.

        The poly bar alone joins the fingers. A Metal1 bar along it would add about 0.05 fF per um to the
        gate net, while the poly's kilohm or less is of no account below a megahertz."""
        column = self.gate_columns()[-1]
        middle = self.gate_poly(poly_top).center().y
        return pya.Box(column - CONT // 2 - BAR_END, middle - BAR_HALF, column + CONT // 2 + BAR_END, middle + BAR_HALF)

    @property
    def strap_x(self):
        return self.gate_columns()[-1] + CONT // 2 + BAR_END - PAD_HALF_X


@dataclass
class Track:
    net: str
    columns: list = field(default_factory=list)
    y: int = 0


@dataclass
class Row:
    parts: list
    poly_top: int = 0


def ring_inset(supply):
    """From a ring's outline in to its content."""
    margin = NWELL_OVER_RING if supply == "vdd" else PSD_OVER_RING
    return margin + RING_ACTIV + RING_GAP


@dataclass
class Ring:
    """An ntap ring in an NWell on vdd, or a ptap ring on vss, around its content."""
    content: pya.Box
    supply: str

    def line(self):
        """The centre line of the ring."""
        inner = self.content.enlarged(RING_GAP, RING_GAP)
        return inner.enlarged(RING_ACTIV // 2, RING_ACTIV // 2)

    def outline(self):
        inset = ring_inset(self.supply)
        return self.content.enlarged(inset, inset)


@dataclass
class Region:
    model: str
    rows: list
    channels: list = field(default_factory=list)
    content: pya.Box = None

    @property
    def supply(self):
        return SUPPLIES[self.model]

    @property
    def tracks(self):
        return [track for upper, lower in self.channels for track in upper + lower]

    @property
    def ring(self):
        return Ring(self.content, self.supply)


@dataclass
class Spine:
    x: int
    heights: list = field(default_factory=list)

    @property
    def middle(self):
        return (min(self.heights) + max(self.heights)) // 2

    def box(self):
        return pya.Box(self.x - SPINE_WIDTH // 2, min(self.heights) - SPINE_END, self.x + SPINE_WIDTH // 2, max(self.heights) + SPINE_END)


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*LAYERS[layer]))

    def draw(self, layer, shape):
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


class Library:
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

    def drop(self, cell):
        self.cells = {key: kept for key, kept in self.cells.items() if kept is not cell}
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
        return Footprint(cell, gates, strips, body, max(box.top for box in gates))


# Rows

def unit_parts(library, device):
    footprint = library.mos(device.model, device.w, device.l, device.fingers)
    names = [f"{device.name}_{unit + 1}" if device.units > 1 else device.name for unit in range(device.units)]
    return [Part(device.name, name, device.nets, footprint) for name in names]


def interleave(first, second):
    order = []
    for index in range(min(len(first), len(second))):
        pair = [first[index], second[index]]
        order += pair if index % 2 == 0 else pair[::-1]
    rest = first[len(second):] + second[len(first):]
    return rest[:len(rest) // 2] + order + rest[len(rest) // 2:]


def finger_parts(library, device):
    """One instance for each finger. LVS merges them back into the one device of the netlist."""
    footprint = library.mos(device.model, device.w / device.fingers, device.l, 1)
    return [Part(device.name, f"{device.name}_{finger + 1}", device.nets, footprint) for finger in range(device.fingers)]


def between_dummies(parts, model, footprint, label):
    supply = SUPPLIES[model]
    dummies = [Part(DUMMY, f"dummy_{label}_{side}", (supply,) * 4, footprint) for side in ("left", "right")]
    return [dummies[0]] + parts + [dummies[1]]


def matched_group(library, design, left, right):
    """Units of two devices in common centroid, between dummies tied to the supply."""
    first, second = design.device(left), design.device(right)
    footprint = library.mos(first.model, first.w, first.l, first.fingers)
    return between_dummies(interleave(unit_parts(library, first), unit_parts(library, second)), first.model, footprint, f"{left}_{right}")


def bias_row(library, design):
    """The bias mirror finger by finger, centred on its reference, between dummies of the same finger.

    Every finger stands on its own island of Activ, so that each sees the same edges whatever its neighbours."""
    reference, *outputs = [design.device(name) for name in (REFERENCE, TAIL, SECOND_STAGE)]
    sizes = {(round(device.w / device.fingers, 3), device.l) for device in (reference, *outputs)}
    if len(sizes) > 1:
        raise DrawingError(f"{REFERENCE}, {TAIL} and {SECOND_STAGE} must share one finger size to share the bias row, not {sorted(sizes)}")
    parts = {device.name: finger_parts(library, device) for device in (reference, *outputs)}
    order = finger_order((reference.name, reference.fingers), [(device.name, device.fingers) for device in outputs])
    row = [parts[name].pop(0) for name in order]
    return between_dummies(row, reference.model, row[0].footprint, "bias")


def flanked_row(library, device):
    """A device between one-finger dummies of its own finger size."""
    footprint = library.mos(device.model, device.w / device.fingers, device.l, 1)
    return between_dummies(unit_parts(library, device), device.model, footprint, device.name)


def span(parts):
    return sum(part.footprint.body.width() for part in parts) + PART_GAP * (len(parts) - 1)


def place_rows(rows, width):
    """Each row flush right, so that the pair, the load mirror and m6 stack up beside the passives."""
    placed = []
    for parts in rows:
        x = width - span(parts)
        for part in parts:
            part.x = x - part.footprint.body.left
            x += part.footprint.body.width() + PART_GAP
        placed.append(Row(parts))
    return placed


# Channels

def plan_channels(region, quiet):
    """Each channel holds the source and drain tracks of the row above it, then the gate tracks of the row below.

    Quiet tracks gather in the middle of the channel, where one net's tracks can lie side by side. The
    supply track runs between the other source and drain tracks and whatever follows them, or else
    next to the row, between its gates and those tracks."""
    rows = region.rows
    for index in range(len(rows) + 1):
        upper, lower = {}, {}
        for part in rows[index - 1].parts if index > 0 else []:
            for strip, net in part.strip_nets():
                upper.setdefault(net, Track(net)).columns.append(strip.center().x)
        for part in rows[index].parts if index < len(rows) else []:
            if not part.dummy:
                lower.setdefault(part.gate, Track(part.gate)).columns.append(part.strap_x)
        followed = bool(lower) or bool(upper.keys() & quiet)
        upper = sorted(upper.values(), key=lambda track: track_rank(track.net, region.supply, quiet, followed))
        lower = sorted(lower.values(), key=lambda track: track.net not in quiet)
        region.channels.append((upper, lower))


def track_rank(net, supply, quiet, followed):
    if net in quiet:
        return 3
    if net == supply:
        return 2 if followed else 0
    return 1


def spine_nets(regions, external):
    sections = {}
    for region in regions:
        for upper, lower in region.channels:
            for track in upper + lower:
                sections[track.net] = sections.get(track.net, 0) + 1
    supplies = set(SUPPLIES.values())
    return {net for net, count in sections.items() if net not in supplies and (count > 1 or net in external)}


def plan_heights(region, quiet):
    """Tracks from the top down.

    A quiet net is a drain of the input pair, a high-impedance node whose capacitance costs phase margin.
    Its track keeps a free track's width from any other net's, which cuts the side coupling, most of a
    short Metal2 track's capacitance, to about a third."""
    cursor = -CONTENT_EDGE
    for index, (upper, lower) in enumerate(region.channels):
        if index > 0:
            cursor -= ROW_TO_TRACK
        tracks = upper + lower
        for previous, track in zip([None] + tracks, tracks):
            if previous is not None:
                apart = previous.net != track.net and {previous.net, track.net} & quiet
                cursor -= 2 * TRACK_PITCH if apart else TRACK_PITCH
            track.y = cursor
        if index < len(region.rows):
            row = region.rows[index]
            row.poly_top = cursor - TRACK_TO_ROW - POLY_BAR_HEIGHT + OVERLAP
            for part in row.parts:
                part.y = row.poly_top - part.footprint.poly_top
            cursor = min(part.body.bottom for part in row.parts)


def shift(region, distance):
    for row in region.rows:
        row.poly_top += distance
        for part in row.parts:
            part.y += distance
    for track in region.tracks:
        track.y += distance
    region.content = content_box(region)


def content_box(region):
    box = pya.Box()
    for row in region.rows:
        for part in row.parts:
            box += part.moved(part.footprint.cell.bbox())
            box += part.gate_poly(row.poly_top)
    for track in region.tracks:
        box += pya.Box(box.left, track.y - PAD_HALF_Y, box.right, track.y + PAD_HALF_Y)
    return box


# Spines

def added_length(spans, x):
    return sum(max(0, low - x) + max(0, x - high) for low, high in spans)


def cheapest_x(spans):
    """The middle of the places where a spine adds the least track length."""
    ends = sorted({end for span in spans for end in span})
    least = min(added_length(spans, x) for x in ends)
    cheapest = [x for x in ends if added_length(spans, x) == least]
    return (cheapest[0] + cheapest[-1]) // 2 // GRID * GRID


def local_spines(regions, nets, exits):
    """Metal3 spines over the devices, each where its tracks need the least extra length.

    exits maps a net to the x where it leaves the block for a passive."""
    spans = {net: [] for net in nets}
    for region in regions:
        for track in region.tracks:
            if track.net in spans:
                spans[track.net].append((min(track.columns), max(track.columns)))
    for net, x in exits.items():
        spans[net].append((x, x))
    spines = {}
    for net in sorted(nets, key=lambda net: (cheapest_x(spans[net]), net)):
        x = cheapest_x(spans[net])
        if spines:
            x = max(x, max(spine.x for spine in spines.values()) + SPINE_PITCH)
        spines[net] = Spine(x)
    return spines


def spine_heights(regions, spines):
    for region in regions:
        for track in region.tracks:
            if track.net in spines:
                spines[track.net].heights.append(track.y)


# Drawing

def draw_ring(canvas, ring):
    inner = ring.content.enlarged(RING_GAP, RING_GAP)
    outer = inner.enlarged(RING_ACTIV, RING_ACTIV)
    line = ring.line()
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
        implant = pya.Region(ring.outline()) - pya.Region(inner.enlarged(-PSD_OVER_RING, -PSD_OVER_RING))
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
        canvas.draw(layer, spine.box())


# Resistor and capacitor

def segment_lengths(length, height):
    count = max(1, math.ceil(length / height - 1e-9))
    piece = (length // count) // GRID * GRID
    return [piece] * (count - 1) + [length - piece * (count - 1)]


def resistor_pieces(library, resistor, height):
    """The resistor drawn straight, in series pieces when it is taller than height. LVS adds the pieces up again."""
    width, length = microns(resistor.w), round(resistor.l * 1000)
    whole = library.pcell(resistor.model, w=width, l=microns(resistor.l), b=0)
    if whole.bbox().height() <= height:
        return [whole]
    ends = whole.bbox().height() - length
    library.drop(whole)
    return [library.pcell(resistor.model, w=width, l=microns(piece / 1000), b=0) for piece in segment_lengths(length, height - ends)]


def draw_resistor(canvas, library, pieces, x, y):
    """Returns the metal of the first piece's lower end, that of the last free end, and the right edge."""
    ends = []
    for cell in pieces:
        box = cell.bbox()
        cell_x, cell_y = x - box.left, y - box.bottom
        canvas.place(cell, cell_x, cell_y)
        lower, upper = sorted(library.boxes(cell, "metal1"), key=lambda end: end.bottom)
        ends.append((lower.moved(cell_x, cell_y), upper.moved(cell_x, cell_y)))
        x += box.width() + SEGMENT_GAP

    # Links between pieces, upper ends first
    for index in range(len(ends) - 1):
        side = 1 if index % 2 == 0 else 0
        one, other = ends[index][side].center(), ends[index + 1][side].center()
        canvas.draw("metal1", pya.Box(one.x, one.y - WIRE_HALF, other.x, other.y + WIRE_HALF))
    last = ends[-1][1] if len(ends) % 2 == 1 else ends[-1][0]
    return ends[0][0], last, x - SEGMENT_GAP


def draw_passives(canvas, library, design, regions, edge, local, x):
    """The resistor and the capacitor from x rightwards, inset for a ptap ring. Returns that ring."""
    resistor, capacitor = design.device("rz"), design.device("cc")
    foot_net = resistor.nets[0]
    plus_net = capacitor.nets[0]
    inset = ring_inset("vss")
    floor = min(region.ring.outline().bottom for region in regions) + inset
    left = x + inset

    # Nulling resistor, upright from the ring's floor and no taller than the rest
    cap_height = round(capacitor.l * 1000) + 2 * CAP_PLATE_MARGIN
    height = max(max(region.ring.outline().top for region in regions) - inset - floor, cap_height)
    pieces = resistor_pieces(library, resistor, height)
    foot, head, right = draw_resistor(canvas, library, pieces, left, floor)

    # Its lower end to its local spine over Metal3, across both rings and the edge spines
    foot = foot.center()
    spine = local[foot_net]
    canvas.draw("metal3", pya.Box(spine.x - TRACK_END, foot.y - TRACK_HALF, foot.x + TRACK_END, foot.y + TRACK_HALF))
    canvas.via2(foot.x, foot.y)
    canvas.track(foot.y, foot.x - TRACK_END, foot.x + TRACK_END)
    canvas.via1(foot.x, foot.y)
    spine.heights.append(foot.y)

    # Miller capacitor, with a stack to each plate
    mim = library.pcell("cmim", w=microns(capacitor.w), l=microns(capacitor.l))
    top_plate = library.boxes(mim, "topmetal1")[0]
    plus_x = right + TOPMETAL_WIDTH // 2 + STACK_CLEARANCE
    minus_x = plus_x + STACK_GAP
    cap_x = minus_x + STACK_HALF - PLATE_OVERLAP + CAP_PLATE_MARGIN
    cap_y = floor + CAP_PLATE_MARGIN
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

    top = floor + max(max(cell.bbox().height() for cell in pieces), cap_height)
    return Ring(pya.Box(left, floor, cap_x + mim.bbox().right, top), "vss")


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

    # Rows from the top of each region: the pair at the foot of the PMOS, the load mirror at the head of the NMOS
    pmos_rows = [
        bias_row(library, design),
        matched_group(library, design, *PAIR),
    ]
    nmos_rows = [
        matched_group(library, design, "m3", "m4"),
        flanked_row(library, design.device("m6")),
    ]
    width = max(span(parts) for parts in pmos_rows + nmos_rows)
    pmos = Region("sg13_lv_pmos", place_rows(pmos_rows, width))
    nmos = Region("sg13_lv_nmos", place_rows(nmos_rows, width))
    regions = (pmos, nmos)

    # Nets
    resistor, capacitor = design.device("rz"), design.device("cc")
    foot_net, plus_net = resistor.nets[0], capacitor.nets[0]
    signals = [port for port in PORTS if port not in SUPPLIES.values()]
    quiet = {design.device(name).nets[0] for name in PAIR}

    # Channels
    for region in regions:
        plan_channels(region, quiet)
        plan_heights(region, quiet)
        region.content = content_box(region)
    needed = spine_nets(regions, set(signals) | {foot_net, plus_net})

    # NMOS on the floor, PMOS above it
    shift(nmos, -nmos.ring.outline().bottom)
    shift(pmos, nmos.ring.outline().top + REGION_GAP - pmos.ring.outline().bottom)
    left = min(region.content.left for region in regions)
    right = max(region.content.right for region in regions)
    for region in regions:
        region.content = pya.Box(left, region.content.bottom, right, region.content.top)

    for region in regions:
        draw_ring(canvas, region.ring)
        draw_devices(canvas, region)
        draw_strips(canvas, region)

    # Ports on Metal1 spines beside the rings, the one to the Miller capacitor outermost
    ring_right = max(region.ring.outline().right for region in regions)
    order = sorted(needed & set(signals) - {plus_net}) + [plus_net]
    edge = {net: Spine(ring_right + SPINE_CLEARANCE + index * SPINE_PITCH) for index, net in enumerate(order)}
    spine_heights(regions, edge)

    # Inner nets on Metal3 spines over their own devices
    local = local_spines(regions, needed - set(signals), {foot_net: ring_right})
    spine_heights(regions, local)

    # Gate straps, the tail source's on its own
    straps = [strap for region in regions for strap in gate_straps(region)]
    for strap in straps:
        if strap.part.role != TAIL:
            draw_gate_strap(canvas, strap)
    draw_tail_gate_strap(canvas, straps)

    for region in regions:
        draw_tracks(canvas, region, edge, local)
    # Passives in a ptap ring of their own, tied to the NMOS ring along the floor
    passives = draw_passives(canvas, library, design, regions, edge, local, max(spine.x for spine in edge.values()) + SPINE_WIDTH // 2 + PASSIVE_GAP)
    draw_ring(canvas, passives)
    draw_floor_bridge(canvas, nmos.ring, passives)
    draw_spines(canvas, edge, "metal1")
    draw_spines(canvas, local, "metal3")

    # Ports
    for net in signals:
        canvas.port(net, edge[net].x, edge[net].middle)
    for region in regions:
        line = region.ring.line()
        canvas.port(region.supply, line.center().x, line.top if region.supply == "vdd" else line.bottom)

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(out)
    box = top.dbbox()
    print(f"{design.cell}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


generate(design_points.load(design), out)  # noqa: F821 (design and out come from klayout -rd)
