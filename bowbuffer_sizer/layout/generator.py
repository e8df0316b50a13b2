import sys
from dataclasses import dataclass, field
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from bowbuffer_sizer import design as design_points  # noqa: E402

LIBRARY = "SG13_dev"
SUPPLIES = {"sg13_lv_pmos": "vdd", "sg13_lv_nmos": "vss"}
PCELLS = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}

LAYERS = {
    "activ": (1, 0),
    "poly": (5, 0),
    "cont": (6, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "metal1": (8, 0),
    "metal1_pin": (8, 2),
    "metal1_label": (8, 25),
    "via1": (19, 0),
    "metal2": (10, 0),
    "topmetal1": (126, 0),
}

# Sizes in nm
CONT = 160
CONT_IN_POLY = 70
STRAP_HEIGHT = 340
BAR_HALF = 100
VIA = 190
PAD_HALF_X = 105
PAD_HALF_Y = 145
TRACK_HALF = 130
TRACK_PITCH = 520
TRACK_END = 145
ROW_TO_TRACK = 450
TRACK_TO_ROW = 450
PART_GAP = 600
ROW_PSD_MARGIN = 0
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
STACK_GAP = 1200
TOPMETAL_WIDTH = 1640
CAP_PLATE_MARGIN = 600


def nm(microns):
    return int(round(microns * 1000))


def microns(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


@dataclass
class Footprint:
    cell: pya.Cell
    fingers: list
    strips: list
    body: pya.Box
    poly_top: int


@dataclass
class Part:
    name: str
    model: str
    nets: tuple
    footprint: Footprint
    x: int = 0
    y: int = 0

    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def source(self):
        return self.nets[2]

    def moved(self, box):
        return box.moved(self.x, self.y)

    @property
    def body(self):
        return self.moved(self.footprint.body)

    def strip_nets(self):
        for index, strip in enumerate(self.footprint.strips):
            yield self.moved(strip), self.source if index % 2 == 0 else self.drain

    def gate_contacts(self):
        for finger in self.footprint.fingers:
            finger = self.moved(finger)
            middle = finger.center().x
            yield pya.Box(middle - CONT // 2, 0, middle + CONT // 2, 0)

    def strap(self, poly_top):
        fingers = [self.moved(finger) for finger in self.footprint.fingers]
        left = min(finger.left for finger in fingers)
        right = max(finger.right for finger in fingers)
        for contact in self.gate_contacts():
            left = min(left, contact.left - CONT_IN_POLY)
            right = max(right, contact.right + CONT_IN_POLY)
        return pya.Box(left, poly_top - 10, right, poly_top - 10 + STRAP_HEIGHT)

    def bar(self, poly_top):
        contacts = list(self.gate_contacts())
        middle = poly_top - 10 + STRAP_HEIGHT // 2
        return pya.Box(contacts[0].left - 50, middle - BAR_HALF, contacts[-1].right + 50, middle + BAR_HALF)

    def stub_x(self, poly_top):
        return self.bar(poly_top).right - PAD_HALF_X


@dataclass
class Track:
    net: str
    y: int = 0
    xs: list = field(default_factory=list)


@dataclass
class Row:
    parts: list
    poly_top: int = 0

    @property
    def width(self):
        return self.parts[-1].body.right - self.parts[0].body.left


@dataclass
class Region:
    model: str
    rows: list
    channels: list = field(default_factory=list)
    content: pya.Box = None
    ring: pya.Box = None

    @property
    def supply(self):
        return SUPPLIES[self.model]


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*LAYERS[layer]))

    def box(self, layer, box):
        self.shapes(layer).insert(box)

    def region(self, layer, region):
        self.shapes(layer).insert(region)

    def place(self, child, x, y):
        self.cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(x, y)))

    def via1(self, x, y):
        self.box("via1", pya.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))

    def pad(self, x, y):
        self.box("metal1", pya.Box(x - PAD_HALF_X, y - PAD_HALF_Y, x + PAD_HALF_X, y + PAD_HALF_Y))
        self.via1(x, y)

    def track(self, y, left, right):
        if right - left < 560:
            middle = (left + right) // 2
            left, right = middle - 280, middle + 280
        self.box("metal2", pya.Box(left, y - TRACK_HALF, right, y + TRACK_HALF))

    def port(self, text, x, y):
        self.box("metal1_pin", pya.Box(x - 100, y - 100, x + 100, y + 100))
        self.shapes("metal1_label").insert(pya.Text(text, pya.Trans(x, y)))


class Library:
    def __init__(self, layout):
        self.layout = layout
        self.cache = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, LIBRARY, {key: str(value) for key, value in params.items()})
            if cell is None:
                raise SystemExit(f"the library {LIBRARY} has no PCell {name}; is KLAYOUT_PATH set to the kit's klayout folder?")
            self.cache[key] = cell
        return self.cache[key]

    def boxes(self, cell, layer):
        found = {shape.bbox() for shape in cell.shapes(self.layout.layer(*LAYERS[layer])).each() if not shape.is_text()}
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def mos(self, model, w, l, fingers):
        cell = self.pcell(PCELLS[model], w=microns(w), l=microns(l), ng=fingers)
        fingers_drawn = self.boxes(cell, "poly")
        strips = self.boxes(cell, "metal1")
        if len(fingers_drawn) != fingers or len(strips) != fingers + 1:
            raise SystemExit(f"{model} w={w} l={l} ng={fingers}: the PCell drew {len(fingers_drawn)} gates and {len(strips)} contact strips")
        body = pya.Box()
        for box in self.boxes(cell, "activ") + fingers_drawn:
            body += box
        return Footprint(cell, fingers_drawn, strips, body, max(box.top for box in fingers_drawn))


# Placement

def interleave(first, second):
    order = []
    for index in range(min(len(first), len(second))):
        pair = (first[index], second[index])
        order += pair if index % 2 == 0 else pair[::-1]
    rest = first[len(second):] + second[len(first):]
    half = len(rest) // 2
    return rest[:half] + order + rest[half:]


def units(library, device):
    footprint = library.mos(device.model, device.w, device.l, device.fingers)
    names = [f"{device.name}_{unit + 1}" if device.units > 1 else device.name for unit in range(device.units)]
    return [Part(name, device.model, device.nets, footprint) for name in names]


def matched_row(library, design, left, right):
    """Common-centroid units of two devices between dummies on the supply."""
    first, second = design.device(left), design.device(right)
    supply = SUPPLIES[first.model]
    footprint = library.mos(first.model, first.w, first.l, first.fingers)
    dummy = [Part(f"dummy_{left}{right}_{side}", first.model, (supply,) * 4, footprint) for side in ("left", "right")]
    return [dummy[0]] + interleave(units(library, first), units(library, second)) + [dummy[1]]


def groups(library, design):
    pmos = [
        units(library, design.device("m7")),
        matched_row(library, design, "m1", "m2"),
        units(library, design.device("mb")) + units(library, design.device("m5")),
    ]
    nmos = [
        units(library, design.device("m6")),
        matched_row(library, design, "m3", "m4"),
    ]
    return pmos, nmos


def span(parts):
    return sum(part.footprint.body.width() for part in parts) + PART_GAP * (len(parts) - 1)


def pack(groups_of_region, limit):
    rows = []
    for group in sorted(groups_of_region, key=span, reverse=True):
        for row in rows:
            if span(row) + PART_GAP + span(group) <= limit:
                row += group
                break
        else:
            rows.append(list(group))
    return rows


def place_rows(rows):
    placed = []
    for parts in rows:
        x = 0
        for part in parts:
            part.x = x - part.footprint.body.left
            x += part.footprint.body.width() + PART_GAP
        placed.append(Row(parts))
    return placed


# Routing plan

def plan_channels(region, external):
    """Per channel: the S/D tracks of the row above, then the gate tracks of the row below."""
    rows = region.rows
    channels = []
    for index in range(len(rows) + 1):
        upper, lower = {}, {}
        if index > 0:
            for part in rows[index - 1].parts:
                for strip, net in part.strip_nets():
                    upper.setdefault(net, Track(net)).xs.append(strip.center().x)
        if index < len(rows):
            for part in rows[index].parts:
                lower.setdefault(part.gate, Track(part.gate)).xs.append(part)
        channels.append((list(upper.values()), list(lower.values())))
    region.channels = channels


def spine_nets(regions, external):
    sections = {}
    for region in regions:
        for upper, lower in region.channels:
            for section in (upper, lower):
                for track in section:
                    sections[track.net] = sections.get(track.net, 0) + 1
    supplies = set(SUPPLIES.values())
    return {net for net, count in sections.items() if net not in supplies and (count > 1 or net in external)}


def plan_heights(region):
    """Local heights from the top of the content downwards."""
    cursor = -PAD_HALF_Y - 200
    for index, (upper, lower) in enumerate(region.channels):
        if index > 0:
            cursor -= ROW_TO_TRACK
        tracks = upper + lower
        for offset, track in enumerate(tracks):
            track.y = cursor - offset * TRACK_PITCH
        if tracks:
            cursor = tracks[-1].y
        if index < len(region.rows):
            row = region.rows[index]
            row.poly_top = cursor - TRACK_TO_ROW - STRAP_HEIGHT + 10
            for part in row.parts:
                part.y = row.poly_top - part.footprint.poly_top
            cursor = min(part.body.bottom for part in row.parts)


def shift_region(region, dy):
    for row in region.rows:
        row.poly_top += dy
        for part in row.parts:
            part.y += dy
    for upper, lower in region.channels:
        for track in upper + lower:
            track.y += dy


def content_box(region):
    box = pya.Box()
    for row in region.rows:
        for part in row.parts:
            box += part.moved(part.footprint.cell.bbox())
            box += part.strap(row.poly_top)
    for upper, lower in region.channels:
        for track in upper + lower:
            box += pya.Box(box.left, track.y - PAD_HALF_Y, box.right, track.y + PAD_HALF_Y)
    return box


# Drawing

def draw_ring(canvas, region):
    inner = region.content.enlarged(RING_GAP, RING_GAP)
    outer = inner.enlarged(RING_ACTIV, RING_ACTIV)
    region.ring = outer
    canvas.region("activ", pya.Region(outer) - pya.Region(inner))
    middle = inner.enlarged(RING_ACTIV // 2, RING_ACTIV // 2)
    half = RING_METAL // 2
    canvas.region("metal1", pya.Region(middle.enlarged(half, half)) - pya.Region(middle.enlarged(-half, -half)))
    for x0, y0, x1, y1 in (
        (middle.left, middle.bottom, middle.right, middle.bottom),
        (middle.left, middle.top, middle.right, middle.top),
        (middle.left, middle.bottom, middle.left, middle.top),
        (middle.right, middle.bottom, middle.right, middle.top),
    ):
        length = max(x1 - x0, y1 - y0)
        count = (length - 2 * RING_CONT_PITCH) // RING_CONT_PITCH + 1
        for step in range(count):
            offset = RING_CONT_PITCH + step * RING_CONT_PITCH
            x, y = (x0 + offset, y0) if y0 == y1 else (x0, y0 + offset)
            canvas.box("cont", pya.Box(x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2))
    if region.supply == "vdd":
        canvas.box("nwell", outer.enlarged(NWELL_OVER_RING, NWELL_OVER_RING))
        return outer.enlarged(NWELL_OVER_RING, NWELL_OVER_RING)
    canvas.region("psd", pya.Region(outer.enlarged(PSD_OVER_RING, PSD_OVER_RING)) - pya.Region(inner.enlarged(-PSD_OVER_RING, -PSD_OVER_RING)))
    return outer.enlarged(PSD_OVER_RING, PSD_OVER_RING)


def ring_middle(region):
    inner = region.content.enlarged(RING_GAP, RING_GAP)
    return inner.enlarged(RING_ACTIV // 2, RING_ACTIV // 2)


def draw_devices(canvas, region):
    for row in region.rows:
        for part in row.parts:
            canvas.place(part.footprint.cell, part.x, part.y)
            canvas.box("poly", part.strap(row.poly_top))
            canvas.box("metal1", part.bar(row.poly_top))
            middle = row.poly_top - 10 + STRAP_HEIGHT // 2
            for contact in part.gate_contacts():
                canvas.box("cont", pya.Box(contact.left, middle - CONT // 2, contact.right, middle + CONT // 2))
        if region.supply == "vdd":
            implant = pya.Box()
            for part in row.parts:
                for shape in part.footprint.cell.shapes(canvas.layout.layer(*LAYERS["psd"])).each():
                    implant += part.moved(shape.bbox())
            canvas.box("psd", implant)


def draw_strips(canvas, region):
    for index, (upper, lower) in enumerate(region.channels):
        if index == 0:
            continue
        heights = {track.net: track.y for track in upper}
        for part in region.rows[index - 1].parts:
            for strip, net in part.strip_nets():
                x, y = strip.center().x, heights[net]
                canvas.box("metal1", pya.Box(strip.left, y, strip.right, strip.bottom + 10))
                canvas.pad(x, y)


def gate_stubs(region):
    stubs = []
    for index, (upper, lower) in enumerate(region.channels):
        if index == len(region.rows):
            continue
        row = region.rows[index]
        heights = {track.net: track.y for track in lower}
        for part in row.parts:
            bar = part.bar(row.poly_top)
            stubs.append((part, part.stub_x(row.poly_top), bar.top - 10, heights[part.gate]))
    return stubs


def draw_stub(canvas, stub):
    part, x, bottom, y = stub
    canvas.box("metal1", pya.Box(x - PAD_HALF_X, bottom, x + PAD_HALF_X, y))
    canvas.pad(x, y)


def draw_tail_gate_strap(canvas, stubs):
    """The tail source's gate to ibias, kept apart so that a fault case can cut it."""
    for stub in stubs:
        if stub[0].name.split("_")[0] == "m5":
            draw_stub(canvas, stub)


def draw_tracks(canvas, region, spines):
    ring = ring_middle(region)
    ends = {}
    for upper, lower in region.channels:
        for track in upper:
            xs = list(track.xs)
            ends[id(track)] = xs
        for track in lower:
            xs = [part.stub_x(next(row.poly_top for row in region.rows if part in row.parts)) for part in track.xs]
            ends[id(track)] = xs
        for track in upper + lower:
            xs = ends[id(track)]
            left, right = min(xs), max(xs)
            if track.net == region.supply:
                left = ring.left
                canvas.via1(ring.left, track.y)
            if track.net in spines:
                right = spines[track.net]
                canvas.via1(right, track.y)
            canvas.track(track.y, left - TRACK_END, right + TRACK_END)


def draw_spines(canvas, spines, reach):
    for net, x in spines.items():
        low, high = reach[net]
        canvas.box("metal1", pya.Box(x - SPINE_WIDTH // 2, low - 250, x + SPINE_WIDTH // 2, high + 250))


def generate(design, out):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(design.cell)
    canvas = Canvas(layout, top)
    library = Library(layout)

    # Rows
    pmos_groups, nmos_groups = groups(library, design)
    limit = max(span(group) for group in pmos_groups + nmos_groups)
    pmos = Region("sg13_lv_pmos", place_rows(pack(pmos_groups, limit)))
    nmos = Region("sg13_lv_nmos", place_rows(pack(nmos_groups, limit)))
    regions = (pmos, nmos)

    # Channels and spines
    external = {"ibias", "inp", "inn", "out", "first"}
    for region in regions:
        plan_channels(region, external)
    needed = spine_nets(regions, external)

    # Heights, NMOS at the bottom
    for region in regions:
        plan_heights(region)
    nmos_floor = content_box(nmos).bottom - RING_GAP - RING_ACTIV - PSD_OVER_RING
    shift_region(nmos, -nmos_floor)
    nmos.content = content_box(nmos)
    nmos_top = nmos.content.top + RING_GAP + RING_ACTIV + PSD_OVER_RING
    pmos_floor = content_box(pmos).bottom - RING_GAP - RING_ACTIV - NWELL_OVER_RING
    shift_region(pmos, nmos_top + REGION_GAP - pmos_floor)
    pmos.content = content_box(pmos)
    left = min(region.content.left for region in regions)
    right = max(region.content.right for region in regions)
    for region in regions:
        region.content = pya.Box(left, region.content.bottom, right, region.content.top)

    # Draw regions
    edges = [draw_ring(canvas, region) for region in regions]
    for region in regions:
        draw_devices(canvas, region)
        draw_strips(canvas, region)

    # Spines
    order = sorted(needed, key=lambda net: (net in ("first", "out"), net == "out", net))
    first_x = max(edge.right for edge in edges) + SPINE_CLEARANCE
    spines = {net: first_x + index * SPINE_PITCH for index, net in enumerate(order)}
    reach = {}
    for region in regions:
        for upper, lower in region.channels:
            for track in upper + lower:
                if track.net in spines:
                    low, high = reach.get(track.net, (track.y, track.y))
                    reach[track.net] = (min(low, track.y), max(high, track.y))

    stubs = [stub for region in regions for stub in gate_stubs(region)]
    for stub in stubs:
        if stub[0].name.split("_")[0] != "m5":
            draw_stub(canvas, stub)
    draw_tail_gate_strap(canvas, stubs)
    for region in regions:
        draw_tracks(canvas, region, spines)

    # Resistor and capacitor
    passives_x = max(spines.values()) + SPINE_WIDTH // 2 + 800
    draw_passives(canvas, library, design, regions, spines, reach, passives_x)
    draw_spines(canvas, spines, reach)

    # Ports
    for net in ("ibias", "inp", "inn", "out"):
        low, high = reach[net]
        canvas.port(net, spines[net], (low + high) // 2)
    for region in regions:
        middle = ring_middle(region)
        canvas.port(region.supply, middle.center().x, middle.top if region.supply == "vdd" else middle.bottom)

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(out)
    box = top.dbbox()
    print(f"{design.cell}: {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.0f} um2")


def draw_passives(canvas, library, design, regions, spines, reach, x):
    resistor, capacitor = design.device("rz"), design.device("cc")

    # Nulling resistor, straight and upright from the block's floor
    rz = library.pcell("rhigh", w=microns(resistor.w), l=microns(resistor.l), b=0)
    plus, minus = library.boxes(rz, "metal1")
    rz_box = rz.bbox()
    rz_x, rz_y = x - rz_box.left, -rz_box.bottom
    canvas.place(rz, rz_x, rz_y)
    plus, minus = plus.moved(rz_x, rz_y), minus.moved(rz_x, rz_y)

    # first from its spine to the resistor's lower end
    foot = plus.center()
    canvas.box("metal2", pya.Box(spines["first"] - 250, foot.y - TRACK_HALF, foot.x + 250, foot.y + TRACK_HALF))
    canvas.via1(spines["first"], foot.y)
    canvas.via1(foot.x, foot.y)
    low, high = reach["first"]
    reach["first"] = (min(low, foot.y), high)

    # Miller capacitor beside the stacks
    out_x = rz_x + rz_box.right + TOPMETAL_WIDTH // 2 + 300
    zero_x = out_x + STACK_GAP
    mim = library.pcell("cmim", w=microns(capacitor.w), l=microns(capacitor.l))
    plate = library.boxes(mim, "topmetal1")[0]
    cap_x = zero_x + 350 - 200 + CAP_PLATE_MARGIN
    out_y = choose_out_track(regions, plate)
    cap_y = CAP_PLATE_MARGIN
    if not (plate.bottom + cap_y + TOPMETAL_WIDTH // 2 <= out_y <= plate.top + cap_y - TOPMETAL_WIDTH // 2):
        cap_y = out_y - TOPMETAL_WIDTH // 2 - plate.bottom
    canvas.place(mim, cap_x, cap_y)
    plate = plate.moved(cap_x, cap_y)

    # out from its spine to the top plate
    canvas.box("metal2", pya.Box(spines["out"], out_y - TRACK_HALF, out_x + 300, out_y + TRACK_HALF))
    canvas.via1(spines["out"], out_y)
    canvas.place(library.pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1"), out_x, out_y)
    half = TOPMETAL_WIDTH // 2
    canvas.box("topmetal1", pya.Box(out_x - half, out_y - half, plate.center().x, out_y + half))

    # zero from the resistor's upper end to the bottom plate
    head = minus.center()
    bottom_plate = pya.Box(cap_x - CAP_PLATE_MARGIN, cap_y - CAP_PLATE_MARGIN,
                           cap_x + nm(capacitor.w) + CAP_PLATE_MARGIN, cap_y + nm(capacitor.l) + CAP_PLATE_MARGIN)
    zero_y = min(max(head.y, bottom_plate.bottom + 500), bottom_plate.top - 500)
    canvas.box("metal1", pya.Box(head.x - 150, head.y - 130, zero_x + 150, head.y + 130))
    canvas.box("metal1", pya.Box(zero_x - 150, min(head.y, zero_y) - 130, zero_x + 150, max(head.y, zero_y) + 130))
    canvas.place(library.pcell("via_stack", b_layer="Metal1", t_layer="Metal5"), zero_x, zero_y)


def choose_out_track(regions, plate):
    heights = [track.y for region in regions for upper, lower in region.channels for track in upper + lower if track.net == "out"]
    floor = plate.bottom + CAP_PLATE_MARGIN + TOPMETAL_WIDTH // 2
    fitting = [y for y in heights if y >= floor]
    return min(fitting) if fitting else min(heights)


generate(design_points.load(design), out)
