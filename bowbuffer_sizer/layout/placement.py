import math
from dataclasses import dataclass, field
from functools import lru_cache

from ..topology import PORTS
from .bias_row import finger_order

SUPPLIES = {"sg13_lv_pmos": "vdd", "sg13_lv_nmos": "vss"}
REFERENCE = "mb"
TAIL = "m5"
SECOND_STAGE = "m7"
PAIR = ("m1", "m2")
DUMMY = "dummy"

# Sizes in nm
CONT = 160
CONT_IN_POLY = 70
POLY_BAR_HEIGHT = 340
OVERLAP = 10
BAR_HALF = 100
BAR_END = 50
PAD_HALF_X = 105
PAD_HALF_Y = 145
TRACK_PITCH = 520
CONTENT_EDGE = 345
ROW_TO_TRACK = 450
TRACK_TO_ROW = 450
PART_GAP = 600
RING_GAP = 600
RING_ACTIV = 440
NWELL_OVER_RING = 400
PSD_OVER_RING = 100
REGION_GAP = 700
SPINE_WIDTH = 300
SPINE_PITCH = 700
SPINE_CLEARANCE = 750
PASSIVE_GAP = 800
SEGMENT_GAP = 600
STACK_GAP = 1200
STACK_CLEARANCE = 300
STACK_HALF = 350
PLATE_OVERLAP = 200
TOPMETAL_WIDTH = 1640
CAP_PLATE_MARGIN = 600
GRID = 10


class PlacementError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    x: int
    y: int


@dataclass(frozen=True)
class Box:
    """A rectangle in nm, with KLayout's Box arithmetic for what the placement needs."""
    left: int
    bottom: int
    right: int
    top: int

    def width(self):
        return self.right - self.left

    def height(self):
        return self.top - self.bottom

    def center(self):
        return Point((self.left + self.right) // 2, (self.bottom + self.top) // 2)

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def enlarged(self, dx, dy):
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def area_um2(self):
        return self.width() * self.height() / 1e6


def bound(boxes):
    boxes = list(boxes)
    return Box(min(box.left for box in boxes), min(box.bottom for box in boxes),
               max(box.right for box in boxes), max(box.top for box in boxes))


@dataclass
class Footprint:
    """A device's cell as placed: its gates, contact strips, Activ and gates together, and outline."""
    fingers: list
    strips: list
    body: Box
    poly_top: int
    outline: Box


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
        return Box(left, bottom, right, bottom + POLY_BAR_HEIGHT)

    def gate_pad(self, poly_top):
        """The Metal1 over the gate's one contact, at the last finger.

        The poly bar alone joins the fingers. A Metal1 bar along it would add about 0.05 fF per um to the
        gate net, while the poly's kilohm or less is of no account below a megahertz."""
        column = self.gate_columns()[-1]
        middle = self.gate_poly(poly_top).center().y
        return Box(column - CONT // 2 - BAR_END, middle - BAR_HALF, column + CONT // 2 + BAR_END, middle + BAR_HALF)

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
    content: Box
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
    content: Box = None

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


@dataclass
class Sources:
    """Where the placement reads its cells' geometry: the kit's PCells in the generator, their closed
    forms in the sizer. mos(model, w, l, fingers) gives a Footprint, resistor(w, l) and capacitor(w, l)
    the outline of an unbent rppd and of a cmim, each in its cell's own coordinates."""
    mos: object
    resistor: object
    capacitor: object


# Rows

def unit_parts(sources, device):
    footprint = sources.mos(device.model, device.w, device.l, device.fingers)
    names = [f"{device.name}_{unit + 1}" if device.units > 1 else device.name for unit in range(device.units)]
    return [Part(device.name, name, device.nets, footprint) for name in names]


def interleave(first, second):
    order = []
    for index in range(min(len(first), len(second))):
        pair = [first[index], second[index]]
        order += pair if index % 2 == 0 else pair[::-1]
    rest = first[len(second):] + second[len(first):]
    return rest[:len(rest) // 2] + order + rest[len(rest) // 2:]


def finger_parts(sources, device):
    """One instance for each finger. LVS merges them back into the one device of the netlist."""
    footprint = sources.mos(device.model, device.w / device.fingers, device.l, 1)
    return [Part(device.name, f"{device.name}_{finger + 1}", device.nets, footprint) for finger in range(device.fingers)]


def between_dummies(parts, model, footprint, label):
    supply = SUPPLIES[model]
    dummies = [Part(DUMMY, f"dummy_{label}_{side}", (supply,) * 4, footprint) for side in ("left", "right")]
    return [dummies[0]] + parts + [dummies[1]]


def matched_group(sources, devices, left, right):
    """Units of two devices in common centroid, between dummies tied to the supply."""
    first, second = devices[left], devices[right]
    footprint = sources.mos(first.model, first.w, first.l, first.fingers)
    return between_dummies(interleave(unit_parts(sources, first), unit_parts(sources, second)), first.model, footprint, f"{left}_{right}")


def bias_row(sources, devices):
    """The bias mirror finger by finger, centred on its reference, between dummies of the same finger.

    Every finger stands on its own island of Activ, so that each sees the same edges whatever its neighbours."""
    reference, *outputs = [devices[name] for name in (REFERENCE, TAIL, SECOND_STAGE)]
    sizes = {(round(device.w / device.fingers, 3), device.l) for device in (reference, *outputs)}
    if len(sizes) > 1:
        raise PlacementError(f"{REFERENCE}, {TAIL} and {SECOND_STAGE} must share one finger size to share the bias row, not {sorted(sizes)}")
    parts = {device.name: finger_parts(sources, device) for device in (reference, *outputs)}
    order = bias_order((reference.name, reference.fingers), tuple((device.name, device.fingers) for device in outputs))
    row = [parts[name].pop(0) for name in order]
    return between_dummies(row, reference.model, row[0].footprint, "bias")


@lru_cache(maxsize=None)
def bias_order(reference, outputs):
    """finger_order, kept because the sizer asks for the same few rows many times over."""
    return finger_order(reference, list(outputs))


def flanked_row(sources, device):
    """A device between one-finger dummies of its own finger size."""
    footprint = sources.mos(device.model, device.w / device.fingers, device.l, 1)
    return between_dummies(unit_parts(sources, device), device.model, footprint, device.name)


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
    boxes = []
    for row in region.rows:
        for part in row.parts:
            boxes += [part.moved(part.footprint.outline), part.gate_poly(row.poly_top)]
    box = bound(boxes)
    return bound([box] + [Box(box.left, track.y - PAD_HALF_Y, box.right, track.y + PAD_HALF_Y) for track in region.tracks])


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


# Resistor and capacitor

def segment_lengths(length, height):
    count = max(1, math.ceil(length / height - 1e-9))
    piece = (length // count) // GRID * GRID
    return [piece] * (count - 1) + [length - piece * (count - 1)]


@dataclass
class Piece:
    """One series piece of the nulling resistor: its length in nm, its outline and where its cell goes."""
    length: int
    outline: Box
    x: int
    y: int


@dataclass
class Passives:
    pieces: list
    plus_x: int
    minus_x: int
    cap_x: int
    cap_y: int
    ring: Ring


def resistor_lengths(sources, resistor, height):
    """The resistor straight, in series pieces when it is taller than height. LVS adds the pieces up again."""
    length = round(resistor.l * 1000)
    whole = sources.resistor(resistor.w, resistor.l)
    if whole.height() <= height:
        return [length]
    ends = whole.height() - length
    return segment_lengths(length, height - ends)


def place_passives(sources, devices, regions, x):
    """The resistor and the capacitor from x rightwards, inset for a ptap ring of their own.

    The resistor stands upright from the ring's floor, no taller than the rest."""
    resistor, capacitor = devices["rz"], devices["cc"]
    inset = ring_inset("vss")
    floor = min(region.ring.outline().bottom for region in regions) + inset
    left = x + inset

    cap_height = round(capacitor.l * 1000) + 2 * CAP_PLATE_MARGIN
    height = max(max(region.ring.outline().top for region in regions) - inset - floor, cap_height)
    pieces = []
    for length in resistor_lengths(sources, resistor, height):
        outline = sources.resistor(resistor.w, length / 1000)
        pieces.append(Piece(length, outline, left - outline.left, floor - outline.bottom))
        left += outline.width() + SEGMENT_GAP
    right = left - SEGMENT_GAP

    # Miller capacitor, with a stack to each plate
    mim = sources.capacitor(capacitor.w, capacitor.l)
    plus_x = right + TOPMETAL_WIDTH // 2 + STACK_CLEARANCE
    minus_x = plus_x + STACK_GAP
    cap_x = minus_x + STACK_HALF - PLATE_OVERLAP + CAP_PLATE_MARGIN
    cap_y = floor + CAP_PLATE_MARGIN

    top = floor + max(max(piece.outline.height() for piece in pieces), cap_height)
    ring = Ring(Box(x + inset, floor, cap_x + mim.right, top), "vss")
    return Passives(pieces, plus_x, minus_x, cap_x, cap_y, ring)


# The whole block

@dataclass
class Plan:
    pmos: Region
    nmos: Region
    signals: list
    edge: dict
    local: dict
    passives: Passives

    @property
    def regions(self):
        return (self.pmos, self.nmos)

    def outline(self):
        """The block's extent: the NWell and pSD of its three rings, which enclose everything else drawn."""
        return bound([region.ring.outline() for region in self.regions] + [self.passives.ring.outline()])


def plan(devices, sources):
    """Where every part, track, spine and passive of the Miller buffer goes. devices maps a role's name to
    its design.Device."""

    # Rows from the top of each region: the pair at the foot of the PMOS, the load mirror at the head of the NMOS
    pmos_rows = [
        bias_row(sources, devices),
        matched_group(sources, devices, *PAIR),
    ]
    nmos_rows = [
        matched_group(sources, devices, "m3", "m4"),
        flanked_row(sources, devices["m6"]),
    ]
    width = max(span(parts) for parts in pmos_rows + nmos_rows)
    pmos = Region("sg13_lv_pmos", place_rows(pmos_rows, width))
    nmos = Region("sg13_lv_nmos", place_rows(nmos_rows, width))
    regions = (pmos, nmos)

    # Nets
    foot_net, plus_net = devices["rz"].nets[0], devices["cc"].nets[0]
    signals = [port for port in PORTS if port not in SUPPLIES.values()]
    quiet = {devices[name].nets[0] for name in PAIR}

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
        region.content = Box(left, region.content.bottom, right, region.content.top)

    # Ports on Metal1 spines beside the rings, the one to the Miller capacitor outermost
    ring_right = max(region.ring.outline().right for region in regions)
    order = sorted(needed & set(signals) - {plus_net}) + [plus_net]
    edge = {net: Spine(ring_right + SPINE_CLEARANCE + index * SPINE_PITCH) for index, net in enumerate(order)}
    spine_heights(regions, edge)

    # Inner nets on Metal3 spines over their own devices
    local = local_spines(regions, needed - set(signals), {foot_net: ring_right})
    spine_heights(regions, local)

    # Passives in a ptap ring of their own, right of the edge spines
    passives = place_passives(sources, devices, regions, max(spine.x for spine in edge.values()) + SPINE_WIDTH // 2 + PASSIVE_GAP)
    return Plan(pmos, nmos, signals, edge, local, passives)
