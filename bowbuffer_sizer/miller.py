import math
import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace

import numpy as np

from . import noise, passives, tables
from .benches import REFERENCE_STEP
from .predictions import DEVICE_FIELDS
from .spec import PARAMETERS
from .design import GRID_UM
from .layout import area as layout_area
from .tables import TableError

NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"

# Kit mismatch, from sg13g2_moslv_mismatch.lib: threshold and mobility in V um and 1 um, width and length in um.
MISMATCH = {
    NMOS: {"threshold": 0.0039, "mobility": 0.005, "width": 0.004, "length": 0.002},
    PMOS: {"threshold": 0.0022, "mobility": 0.0033, "width": 0.004, "length": 0.002},
}

# Bias leg and mirror ratios. The bias unit is large because the supply current and the tail's share
# of it follow the mismatch of mb against m5 and m7.
BIAS_FINGER_UM = 2.0
BIAS_LENGTH_UM = 8.0
TAIL_UNITS = (2, 3)
SECOND_STAGE_UNITS = tuple(range(6, 17))

# Candidate geometries
PAIR_FINGER_UM = (0.5, 1.0, 2.0)
PAIR_LENGTH_UM = (1.0, 1.4, 2.0, 2.8, 4.0)
PAIR_FINGERS = (1, 2, 3, 4)
PAIR_UNITS = 2
MIRROR_FINGER_UM = (0.3,)
MIRROR_LENGTH_UM = (5.6, 8.0, 10.0)
MIRROR_FINGERS = (1,)
MIRROR_UNITS = 1
SECOND_STAGE_LENGTH_UM = (2.0, 2.4, 2.8, 3.6)
RESISTOR_WIDTH_UM = passives.RESISTOR_WIDTH


@dataclass(frozen=True)
class Ranges:
    """The unit counts and geometries that the search tries."""
    tail_units: tuple = TAIL_UNITS
    second_stage_units: tuple = SECOND_STAGE_UNITS
    mirror_finger_um: tuple = MIRROR_FINGER_UM
    mirror_length_um: tuple = MIRROR_LENGTH_UM
    mirror_fingers: tuple = MIRROR_FINGERS
    mirror_units: tuple = (MIRROR_UNITS,)
    second_stage_length_um: tuple = SECOND_STAGE_LENGTH_UM


RANGES = Ranges()

# The ugb and phase-margin targets sit above the limit by the loss from the sizer's nominal prediction to
# the extracted netlist, the most found at the 243 points of the loop rows at the three inputs (see "The
# Miller sizer"). The mismatch is allowed for apart, through SPREAD_SIGMAS. The other rows keep fixed
# margins for extraction and the prediction's own error.
UGB_LOSS = 0.023
PHASE_MARGIN_LOSS_DEG = 1.6
GAIN_MARGIN_DB = 1.0
IQ_MARGIN = 0.01
OFFSET_MARGIN = 1.30
MIRROR_VARIANCE_SHARE = 0.5
TRACKING_MARGIN = 0.3

# The reference-gain row's bounds are written in hundredths.
GAIN_STEPS = 100

# Above Rz gm6 = 1 the nulling zero lies in the left half-plane. It must stay ZERO_RATIO times above the
# crossing, and the pole of Rz with the first stage's node POLE_RATIO times above it, at every corner,
# input, passive crossing and mismatch case. A zero nearer the crossing leaves a pole-zero doublet there,
# and with it a slow tail on the trim reference after each code change (see "The Miller sizer").
ZERO_RATIO = 3.0
POLE_RATIO = 5.0

# Bisection steps of Rz's length between Rz gm6 = 1 and the rule's bound
RESISTOR_STEPS = 8

# The loop crosses a little below gm1/Cc, and the second pole must sit near 1.7 times the crossing.
CROSSING_SHARE = 0.9
SECOND_POLE_RATIO = 1.7

FREQUENCIES = np.logspace(-2, 8, 1001)

# Fixed-point bias loops stop once a node moves by less than SETTLED_V, and fail after DIODE_STEPS.
SETTLED_V = 1e-5
DIODE_STEPS = 20

# m6's width is searched within CENTRING_SPAN either side of the balanced width, in a fixed count of steps.
CENTRING_SPAN = 3.0
CENTRING_STEPS = 10

# Corrections of Cc from the predicted crossing, and the bisection that balances it against the phase
# margin within BALANCE_SPAN times the side that meets the ugb target
CAPACITOR_STEPS = 3
BALANCE_SPAN = 1.15
BALANCE_STEPS = 8

# The loop is read at the corner's own passives and at the four corners of the res and cap
# square, which bound every figure that moves one way with Rz and another with Cc.
PASSIVE_CORNERS = passives.PASSIVE_CORNERS
PASSIVE_SQUARE = (("bcs", "bcs"), ("bcs", "wcs"), ("wcs", "bcs"), ("wcs", "wcs"))

# Inputs at which the op point and the loop are read
INPUTS = ("vcm", "vin_lo", "vin_hi")

# The supply current is read with the bias mirror's mismatch at MISMATCH_SIGMAS. The loop figures are
# read SPREAD_SIGMAS of their predicted mismatch spread below nominal, at every input and passive crossing.
MISMATCH_SIGMAS = 3.0
SPREAD_SIGMAS = 4.0

# Curves kept on each corner, about 8 kB each, because the search reads the same biases again for every
# second stage of a first stage
CURVE_CACHE = 20000

# Coarse points per decade of the loop sweep before the crossing is refined
LOOP_POINTS_PER_DECADE = 10
CROSSING_STEPS = 30
CROSSING_TOLERANCE = 1e-7


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Mos:
    model: str
    finger: float
    length: float
    fingers: int = 1
    units: int = 1

    @property
    def width(self):
        return round(self.finger * self.fingers, 6)

    @property
    def area(self):
        return self.width * self.length * self.units


@dataclass(frozen=True)
class Sizes:
    mb: Mos
    m5: Mos
    m7: Mos
    m1: Mos
    m2: Mos
    m3: Mos
    m4: Mos
    m6: Mos
    cc_side: float
    rz_length: float

    def mos(self):
        return {name: getattr(self, name) for name in ("mb", "m5", "m7", "m1", "m2", "m3", "m4", "m6")}

    @property
    def bias_units(self):
        """Bias fingers that draw from the supply, in the reference leg, the tail and the second stage."""
        return self.mb.fingers + self.m5.fingers + self.m7.fingers


@dataclass(frozen=True)
class Bias:
    """One device at its bias: magnitudes per instance, with the table's values per um scaled to the instance."""
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gds: float
    gmb: float
    cgg: float
    cgd: float
    vdsat: float
    vth: float


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 2)


# Table access

class Corner:
    """One corner of the specification with its device tables and its passives. `parts` holds the nulling
    resistor and cap_cmim at every (res, cap) that passives.measure read at this temperature."""

    def __init__(self, corner, folder, parts):
        self.corner = corner
        self.name = corner.name
        self.nmos = tables.load_for(folder, "sg13_lv_nmos", corner.process, corner.temp)
        self.pmos = tables.load_for(folder, "sg13_lv_pmos", corner.process, corner.temp)
        self.noise = {model: noise.load_for(folder, model, corner.process, corner.temp) for model in tables.MODELS}
        self.first_stages = {}
        self.curves = {}
        self.passives = {(res, cap): part for (res, cap, temp), part in parts.items() if temp == corner.temp}
        self.parts = self.passives[(corner.res, corner.cap)]
        self.crossings = {(corner.res, corner.cap): self.parts}
        self.crossings.update({key: self.passives[key] for key in PASSIVE_SQUARE})
        self.vdd = corner.vdd
        self.temp = corner.temp

    def table(self, device):
        return self.nmos if device.model == NMOS else self.pmos

    def curve(self, device, vds, vsb=0.0):
        key = (device.model, device.length, device.finger, device.fingers, vds, vsb)
        if key not in self.curves:
            if len(self.curves) >= CURVE_CACHE:
                self.curves.clear()
            self.curves[key] = self.table(device).curve(device.length, vds, vsb, device.finger, device.fingers)
        return self.curves[key]

    def at_current(self, device, current, vds, vsb=0.0):
        return self._bias(device, self.curve(device, vds, vsb).at_density(current / device.width), vds, vsb)

    def at_gate(self, device, vgs, vds, vsb=0.0):
        return self._bias(device, self.curve(device, vds, vsb).at_vgs(vgs), vds, vsb)

    def diode(self, device, current, vsb=0.0):
        vds = 0.4
        for _ in range(DIODE_STEPS):
            point = self.at_current(device, current, vds, vsb)
            if abs(point.vgs - vds) < SETTLED_V:
                return point
            vds = point.vgs
        raise SizingError(f"{device.model} diode at {self.name} does not settle at {current:.3g} A")

    @staticmethod
    def _bias(device, point, vds, vsb):
        width = device.width
        return Bias(point.vgs, vds, vsb, point.density * width, point.gm * width, point.gds * width,
                    point.gmb * width, point.cgg * width, point.cgd * width, point.vdsat, point.vth)


# Operating point from the tables

def first_stage(sizes, corner, vin, iref, tail_shift=0.0):
    """Bias leg, tail, pair and mirror diode, with the tail's drain found by iteration. tail_shift moves
    m5's gate voltage against mb's, as a mismatch would. The result is kept on the corner, because every
    second stage of a search shares it."""
    key = (sizes.mb, sizes.m5, sizes.m1, sizes.m3, vin, iref, tail_shift)
    if key not in corner.first_stages:
        corner.first_stages[key] = _first_stage(sizes, corner, vin, iref, tail_shift)
    devices, vtail = corner.first_stages[key]
    return dict(devices), vtail


def _first_stage(sizes, corner, vin, iref, tail_shift):
    vdd = corner.vdd
    mb = corner.diode(sizes.mb, iref)
    vtail = vin + 0.3
    for _ in range(DIODE_STEPS):
        m5 = corner.at_gate(sizes.m5, mb.vgs + tail_shift, vdd - vtail)
        half = m5.id / 2
        m3 = corner.diode(sizes.m3, half / sizes.m3.units)
        m1 = corner.at_current(sizes.m1, half / sizes.m1.units, vtail - m3.vgs, vdd - vtail)
        if abs(vin + m1.vgs - vtail) < SETTLED_V:
            return {"mb": mb, "m5": m5, "m1": m1, "m3": m3}, vtail
        vtail = vin + m1.vgs
    raise SizingError(f"the tail voltage at {corner.name} does not settle")


# Mismatch moves of the operating point: the gate voltages of m5 and m7 against mb's, of m4 against
# m3's and of m6 against the gate voltage that its current needs, and the output against the input.
NO_SHIFT = (0.0, 0.0, 0.0, 0.0, 0.0)


def operating_point(sizes, corner, vin, iref, shifts=NO_SHIFT):
    """Every device's bias in the buffer connection at input vin, and the signed error vout - vin that the
    first stage's imbalance leaves, with the mismatch moves of NO_SHIFT's order. An output move stands for
    the input offset of the pair or the load mirror, which the loop carries to out."""
    tail_shift, second_shift, mirror_shift, m6_shift, output_shift = shifts
    vdd = corner.vdd
    vout = vin + output_shift
    devices, vtail = first_stage(sizes, corner, vin, iref, tail_shift)
    if mirror_shift:
        devices, vtail = _split(sizes, corner, devices, vin, mirror_shift)
    m3 = devices["m3"]
    m7 = corner.at_gate(sizes.m7, devices["mb"].vgs + second_shift, vdd - vout)
    m6 = corner.at_current(sizes.m6, m7.id, vout)
    first = m6.vgs + m6_shift
    m4 = corner.at_gate(sizes.m4, m3.vgs + mirror_shift, first)
    m2 = corner.at_current(sizes.m2, (devices["m5"].id - devices["m1"].id * sizes.m1.units) / sizes.m2.units,
                           vtail - first, vdd - vtail)

    # The mirror output and the pair's drain see first instead of the diode voltage, and the pair
    # makes up the difference in current with a differential input. Near the knee gds moves fast with
    # VDS, so the current step is taken with the mean of gds at the two drain voltages.
    units = sizes.m2.units
    extra = ((m3.gds + m4.gds) / 2 * sizes.m3.units + (devices["m1"].gds + m2.gds) / 2 * units) * (first - m3.vgs)
    error = extra / ((devices["m1"].gm + m2.gm) / 2 * units)

    devices.update({"m7": m7, "m2": m2, "m4": m4, "m6": m6})
    nodes = {"bias": vdd - devices["mb"].vgs, "tail": vtail, "mirror": m3.vgs, "first": first, "out": vout}
    return {name: devices[name] for name in sizes.mos()}, nodes, error


def _split(sizes, corner, devices, vin, mirror_shift):
    """The first stage with m4's gate moved against m3's. The mirror then copies r times m3's current at
    equal drain voltage, and the tail divides as 1 : r between m1 and m2, the input taking up the rest."""
    m3 = devices["m3"]
    ratio = corner.at_gate(sizes.m4, m3.vgs + mirror_shift, m3.vgs).id * sizes.m4.units / (m3.id * sizes.m3.units)
    side = devices["m5"].id / (1 + ratio)
    m3 = corner.diode(sizes.m3, side / sizes.m3.units)
    vtail = vin + devices["m1"].vgs
    m1 = corner.at_current(sizes.m1, side / sizes.m1.units, vtail - m3.vgs, corner.vdd - vtail)
    return {**devices, "m1": m1, "m3": m3}, vin + m1.vgs


# Small-signal loop

NODES = ("tail", "mirror", "first", "zero", "out")


class Network:
    """Conductance and capacitance matrices of a loop broken at the inn gate, with the driven inn as the
    last column. Nodes not listed are at AC ground."""

    def __init__(self, nodes):
        self.index = {name: number for number, name in enumerate(nodes)}
        self.size = len(nodes)
        self.driven = self.size
        self.conductance = np.zeros((self.size, self.size + 1))
        self.capacitance = np.zeros((self.size, self.size + 1))

    def node(self, name):
        if name == "inn":
            return self.driven
        return self.index.get(name)

    def _branch(self, matrix, a, b, value):
        for one, other in ((a, b), (b, a)):
            if one is None or one == self.driven:
                continue
            matrix[one, one] += value
            if other is not None:
                matrix[one, other] -= value

    def _transconductance(self, d, a, b, value):
        # Current value * (v(a) - v(b)) into the drain node d, out of the source.
        for terminal, sign in ((d[0], 1), (d[1], -1)):
            if terminal is None or terminal == self.driven:
                continue
            if a is not None:
                self.conductance[terminal, a] += sign * value
            if b is not None:
                self.conductance[terminal, b] -= sign * value

    def mos(self, bias, drain, gate, source, bulk, copies=1):
        d, g, s, b = (self.node(name) for name in (drain, gate, source, bulk))
        for _ in range(copies):
            self._transconductance((d, s), g, s, bias.gm)
            self._transconductance((d, s), b, s, bias.gmb)
            self._branch(self.conductance, d, s, bias.gds)
            self._branch(self.capacitance, g, d, bias.cgd)
            self._branch(self.capacitance, g, s, bias.cgg - bias.cgd)

    def resistor(self, a, b, ohms):
        self._branch(self.conductance, self.node(a), self.node(b), 1 / ohms)

    def capacitor(self, a, b, farads):
        self._branch(self.capacitance, self.node(a), self.node(b), farads)

    def matrices(self, out="out"):
        return self.conductance, self.capacitance, self.index[out]


def loop_matrices(sizes, devices, corner, cload, cc=None, rz=None, part=None):
    """Conductance and capacitance matrices of the buffer loop broken at the inn gate, and the index of out,
    with the passives of `part` or of the corner."""
    part = corner.parts if part is None else part
    cc = part.capacitance(sizes.cc_side, sizes.cc_side) if cc is None else cc
    rz = part.resistance(sizes.rz_length) if rz is None else rz
    network = Network(NODES)
    network.mos(devices["m1"], "mirror", "inn", "tail", None, sizes.m1.units)
    network.mos(devices["m2"], "first", None, "tail", None, sizes.m2.units)
    network.mos(devices["m5"], "tail", None, None, None)
    network.mos(devices["m3"], "mirror", "mirror", None, None, sizes.m3.units)
    network.mos(devices["m4"], "first", "mirror", None, None, sizes.m4.units)
    network.mos(devices["m6"], "out", "first", None, None)
    network.mos(devices["m7"], "out", None, None, None)
    network.resistor("first", "zero", rz)
    bulk = part.resistor_capacitance(sizes.rz_length)
    network.capacitor("first", None, bulk / 2)
    network.capacitor("zero", None, bulk / 2)
    network.capacitor("zero", "out", cc)
    network.capacitor("out", None, cload + devices["m1"].cgg * sizes.m1.units)
    return network.matrices()


def loop_response(matrices, frequencies):
    conductance, capacitance, out = matrices
    size = conductance.shape[0]
    omega = 2j * math.pi * np.asarray(frequencies, dtype=float)
    matrix = conductance[:, :size][None] + omega[:, None, None] * capacitance[:, :size][None]
    source = -(conductance[:, size][None] + omega[:, None] * capacitance[:, size][None])
    voltages = np.linalg.solve(matrix, source[..., None])[..., 0]
    return -voltages[:, out]


def loop_gain(sizes, devices, corner, cload, cc=None, rz=None):
    """T(f) of the buffer loop at FREQUENCIES, from the devices' small-signal values."""
    return loop_response(loop_matrices(sizes, devices, corner, cload, cc, rz), FREQUENCIES)


def loop_figures(gain):
    if gain[0].real <= 0:
        raise SizingError(f"the loop gain at {FREQUENCIES[0]:g} Hz is {gain[0]:.4g}, so the buffer feeds back positively")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    gain_db = float(np.interp(math.log10(0.1), np.log10(FREQUENCIES), 20 * np.log10(magnitude)))
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise SizingError("the loop gain does not cross unity inside 10 mHz to 100 MHz")
    k = below[0]
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    log_ugb = math.log10(FREQUENCIES[k - 1]) + share * (math.log10(FREQUENCIES[k]) - math.log10(FREQUENCIES[k - 1]))
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return {"gain_db": gain_db, "ugb_khz": 10 ** log_ugb / 1e3, "pm_deg": float(180 + phase_at)}


COARSE_FREQUENCIES = np.logspace(-2, 8, 10 * LOOP_POINTS_PER_DECADE + 1)


def crossing_figures(sizes, devices, corner, cload, part=None):
    """Gain, crossing and phase margin of the loop with the passives of `part`, the crossing found on a
    coarse sweep and refined by false position in log f. The search reads the loop this way because a full
    sweep at every crossing corner would take most of its time."""
    part = corner.parts if part is None else part
    return crossing_of(loop_matrices(sizes, devices, corner, cload, part=part))


def crossing_of(matrices):
    """Gain at 0.1 Hz, crossing and phase margin of a loop, the crossing found on a coarse sweep and
    refined by false position in log f."""
    gain = loop_response(matrices, COARSE_FREQUENCIES)
    if gain[0].real <= 0:
        raise SizingError(f"the loop gain at {COARSE_FREQUENCIES[0]:g} Hz is {gain[0]:.4g}, so the buffer feeds back positively")
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise SizingError("the loop gain does not cross unity inside 10 mHz to 100 MHz")
    k = below[0]

    # False position on log |T| against log f, which is nearly straight between the two points. The
    # Illinois step halves the end that stays put, so that neither end can stall.
    low, high = math.log10(COARSE_FREQUENCIES[k - 1]), math.log10(COARSE_FREQUENCIES[k])
    low_value, high_value = math.log(magnitude[k - 1]), math.log(magnitude[k])
    middle, kept = low, 0
    for _ in range(CROSSING_STEPS):
        middle = low - low_value * (high - low) / (high_value - low_value)
        value = math.log(abs(loop_response(matrices, [10 ** middle])[0]))
        if abs(value) < CROSSING_TOLERANCE:
            break
        if value > 0:
            low, low_value = middle, value
            high_value, kept = (high_value / 2, kept) if kept > 0 else (high_value, 1)
        else:
            high, high_value = middle, value
            low_value, kept = (low_value / 2, kept) if kept < 0 else (low_value, -1)
    else:
        raise SizingError(f"the loop crossing did not settle in {CROSSING_STEPS} steps")
    ugb = 10 ** middle

    # Phase unwrapped along the coarse sweep up to the crossing, then continued to it
    phase = np.degrees(np.unwrap(np.angle(np.append(gain[:k], loop_response(matrices, [ugb])))))
    at_dc = loop_response(matrices, [0.1])[0]
    return {"gain_db": float(20 * math.log10(abs(at_dc))), "ugb_khz": ugb / 1e3, "pm_deg": float(180 + phase[-1])}


# Mismatch

def _side_variances(device, units):
    """Threshold and current-factor variances of one side made of `units` instances."""
    spread = MISMATCH[device.model]
    area = device.width * device.length
    threshold = spread["threshold"] ** 2 / area / units
    current = (spread["mobility"] ** 2 / area + (spread["width"] / device.width) ** 2
               + (spread["length"] / device.length) ** 2) / units
    return threshold, current


def offset_shares(sizes, devices):
    """Offset variance in V^2 of the pair and of the load mirror, input-referred."""
    pair, load = devices["m1"], devices["m3"]
    gm_pair = pair.gm * sizes.m1.units
    side = pair.id * sizes.m1.units
    pair_threshold, pair_current = _side_variances(sizes.m1, sizes.m1.units)
    load_threshold, load_current = _side_variances(sizes.m3, sizes.m3.units)
    gm_load = load.gm * sizes.m3.units
    pair_variance = 2 * (pair_threshold + (side / gm_pair) ** 2 * pair_current)
    load_variance = 2 * ((gm_load / gm_pair) ** 2 * load_threshold + (side / gm_pair) ** 2 * load_current)
    return pair_variance, load_variance


def bias_spread(sizes, devices, names=("mb", "m5", "m7")):
    """Variance of ln I of each device named, from its own threshold and current-factor mismatch."""
    spread = {}
    for name in names:
        threshold, current = _side_variances(getattr(sizes, name), 1)
        bias = devices[name]
        spread[name] = (bias.gm / bias.id) ** 2 * threshold + current
    return spread


def mirror_spread(sizes, devices):
    """Variance of ln I4 / I3 of the load mirror, from the threshold and current-factor mismatch of both sides."""
    found = 0.0
    for name in ("m3", "m4"):
        device = getattr(sizes, name)
        threshold, current = _side_variances(device, device.units)
        found += (devices[name].gm / devices[name].id) ** 2 * threshold + current
    return found


def mismatch_moves(sizes, devices):
    """Moves of the operating point, in NO_SHIFT's order, of one sigma of each independent mismatch that
    moves the loop. mb's error reaches m5 and m7 together through its gate, and m5 and m7 carry their own.
    The load mirror's sets the share of the tail that m2 carries, and its input offset moves out the other
    way. m6's sets its gate voltage, which is m4's drain voltage. The pair's mismatch leaves the currents as
    they are, but its offset moves out, and with it the drain voltages of m6 and m7."""
    spread = bias_spread(sizes, devices, ("mb", "m5", "m7", "m6"))
    slope = {name: devices[name].gm / devices[name].id for name in ("m1", "m5", "m7", "m4", "m6")}
    reference = math.sqrt(spread["mb"])
    mirror = math.sqrt(mirror_spread(sizes, devices))
    pair_variance, _ = offset_shares(sizes, devices)
    return {
        "mb": (-reference / slope["m5"], -reference / slope["m7"], 0.0, 0.0, 0.0),
        "m5": (math.sqrt(spread["m5"]) / slope["m5"], 0.0, 0.0, 0.0, 0.0),
        "m7": (0.0, math.sqrt(spread["m7"]) / slope["m7"], 0.0, 0.0, 0.0),
        "mirror": (0.0, 0.0, mirror / slope["m4"], 0.0, -mirror / slope["m1"]),
        "m6": (0.0, 0.0, 0.0, math.sqrt(spread["m6"]) / slope["m6"], 0.0),
        "pair": (0.0, 0.0, 0.0, 0.0, math.sqrt(pair_variance)),
    }


def spread(nominal, moved):
    """Nominal figures and each figure's sigma, from the figures with each mismatch moved SPREAD_SIGMAS
    either way: {mismatch: (figures raised, figures lowered)}. Each mismatch's share is taken by central
    difference, and the shares add as variances because the mismatches are independent."""
    for name, pair in moved.items():
        for direction, figures in zip(("raised", "lowered"), pair):
            if set(figures) != set(nominal):
                raise SizingError(f"the loop read with {name} {direction} gives {', '.join(sorted(figures))}, "
                                  f"not the nominal's {', '.join(sorted(nominal))}")
    sigma = {}
    for key in nominal:
        variance = sum(((up[key] - down[key]) / (2 * SPREAD_SIGMAS)) ** 2 for up, down in moved.values())
        sigma[key] = math.sqrt(variance)
    return sigma


def spread_bound(nominal, sigma):
    """Each figure lowered by SPREAD_SIGMAS of its spread."""
    return {key: value - SPREAD_SIGMAS * sigma[key] for key, value in nominal.items()}


def spread_ceiling(nominal, sigma):
    """Each figure raised by SPREAD_SIGMAS of its spread."""
    return {key: value + SPREAD_SIGMAS * sigma[key] for key, value in nominal.items()}


def iq_sigma(sizes, devices):
    """Standard deviation of the supply current from the bias mirror's mismatch; the reference is exact."""
    spread = bias_spread(sizes, devices)
    tail, second = devices["m5"].id, devices["m7"].id
    return math.sqrt((tail + second) ** 2 * spread["mb"] + tail ** 2 * spread["m5"] + second ** 2 * spread["m7"])


# Rows read at the bounds of the crossing and mismatch cases, not at the corner alone. Each is bounded
# both ways, and the design point records the side that the usual limit reads, a maximum for iq and a
# minimum for the loop.
RECORDED_SIDES = {"op.iq_ua": "high", "loop.gain_db": "low", "loop.ugb_khz": "low", "loop.pm_deg": "low"}
BOUND_FIGURES = tuple(RECORDED_SIDES)
SIDES = ("low", "high")


# Headroom

# Every device meant to be saturated keeps VDS at least HEADROOM_V above the VDSsat of its table, at every
# corner, input and mismatch case. Below threshold the table's VDSsat is not the knee (see "Device
# tables"), so there a device is judged by its gds, which may be at most KNEE_GDS_RATIO times its gds
# KNEE_STEP_V further up. The knee's part of gds falls e-fold every UT, so at that ratio the knee adds at
# most about half again to the saturated gds.
HEADROOM_V = 0.025
KNEE_STEP_V = 0.1
KNEE_GDS_RATIO = 1.5
SATURATED = ("m1", "m2", "m4", "m5", "m6", "m7")


def judged(corner, device, bias):
    """How one device meets the headroom rule, as (test, value, share): VDS - VDSsat in V at or above
    threshold, or its gds over the gds KNEE_STEP_V higher below it, with the share of the margin left,
    negative where the rule refuses the device."""
    if not all(math.isfinite(value) for value in (bias.vgs, bias.vds, bias.vdsat, bias.vth, bias.gds)):
        raise SizingError("a device has no finite VGS, VDS, VDSsat, threshold or gds")
    if bias.vgs >= bias.vth:
        slack = bias.vds - bias.vdsat
        return "vdsat", slack, (slack - HEADROOM_V) / HEADROOM_V
    higher = corner.curve(device, bias.vds + KNEE_STEP_V, bias.vsb).at_vgs(bias.vgs).gds * device.width
    if not higher > 0:
        raise SizingError(f"gds {KNEE_STEP_V * 1e3:.0f} mV above VDS {bias.vds:.3f} V is {higher!r}")
    ratio = bias.gds / higher
    return "gds", ratio, (KNEE_GDS_RATIO - ratio) / (KNEE_GDS_RATIO - 1)


def tightest_case(corner, sizes, cases):
    """The device nearest to failing the headroom rule, or furthest past it, over {case: devices}, as
    {"case", "device", "test", "value", "share"}."""
    found = None
    for case, devices in cases.items():
        for name in SATURATED:
            test, value, share = judged(corner, getattr(sizes, name), devices[name])
            if found is None or share < found["share"]:
                found = {"case": case, "device": name, "test": test, "value": value, "share": share}
    if found is None:
        raise SizingError("no case to judge for headroom")
    return found


def refusal(found):
    """The headroom rule's words on a tightest entry, or None where the device keeps its margin."""
    if found["share"] >= 0:
        return None
    if found["test"] == "vdsat":
        return (f"{found['device']} has VDS {found['value'] * 1e3:.1f} mV above VDSsat at {found['case']}, "
                f"where at least {HEADROOM_V * 1e3:.0f} mV is kept")
    return (f"{found['device']} has gds {found['value']:.2f} times its gds {KNEE_STEP_V * 1e3:.0f} mV higher at "
            f"{found['case']}, where at most {KNEE_GDS_RATIO:g} is kept")


# Nulling resistor

def nulling_product(rz_ohms, gm6):
    """Rz gm6, refused when it is not a positive number."""
    product = rz_ohms * gm6
    if not math.isfinite(product) or product <= 0:
        raise SizingError(f"Rz gm6 = {rz_ohms!r} ohm x {gm6!r} S is not a positive number")
    return product


def first_node_capacitance(sizes, devices, part):
    """C1 at first: m6's gate, the drains of m4 and m2 and Rz's end."""
    return (devices["m6"].cgg + devices["m4"].cgd * sizes.m4.units + devices["m2"].cgd * sizes.m2.units
            + part.resistor_capacitance(sizes.rz_length) / 2)


def nulling_frequencies(rz_ohms, gm6, cc, first_node):
    """The left-half-plane zero gm6 / (Cc (Rz gm6 - 1)) and the pole 1 / (Rz C1), in Hz. At or below Rz gm6
    = 1 there is no left-half-plane zero, and the zero is given as inf, because the loop figures carry the
    right-half-plane zero that is left."""
    product = nulling_product(rz_ohms, gm6)
    if not (math.isfinite(cc) and cc > 0 and math.isfinite(first_node) and first_node > 0):
        raise SizingError(f"Cc {cc!r} F and C1 {first_node!r} F are not both positive")
    zero = gm6 / (2 * math.pi * cc * (product - 1)) if product > 1 else math.inf
    return zero, 1 / (2 * math.pi * rz_ohms * first_node)


def nulling_margins(cases):
    """The lowest zero and the lowest pole over [(case, zero_hz, pole_hz, crossing_hz)], each as a ratio to
    the crossing of its own case, as {"zero": {"ratio", "case"}, "pole": {"ratio", "case"}}."""
    if not cases:
        raise SizingError("no case to judge the nulling rule")
    found = {}
    for key, index in (("zero", 1), ("pole", 2)):
        ratios = []
        for entry in cases:
            crossing = entry[3]
            if not (math.isfinite(crossing) and crossing > 0) or not entry[index] > 0:
                raise SizingError(f"{entry[0]}: crossing {crossing!r} Hz and {key} {entry[index]!r} Hz are not both positive")
            ratios.append((entry[index] / crossing, entry[0]))
        ratio, case = min(ratios, key=lambda pair: pair[0])
        found[key] = {"ratio": ratio, "case": case}
    return found


def nulling_refusal(found):
    """The nulling rule's words on nulling_margins, or None where both ratios hold."""
    words = []
    for key, least in (("zero", ZERO_RATIO), ("pole", POLE_RATIO)):
        if found[key]["ratio"] < least:
            words.append(f"the {key} sits {found[key]['ratio']:.3g} times above the crossing at {found[key]['case']}, "
                         f"where at least {least:g} is kept")
    return "; ".join(words) or None


def device_sets(evaluation, side):
    """{case: devices} at one input, nominal and with each mismatch moved SPREAD_SIGMAS either way."""
    sets = {"nominal": evaluation.points[side][0]}
    for name, pair in evaluation.moved[side].items():
        sets.update({f"{name} {sign}{SPREAD_SIGMAS:g} sigma": devices for sign, devices in zip("+-", pair)})
    return sets


def nulling_cases(sizes, condition, evaluation):
    """[(case, zero_hz, pole_hz, crossing_hz)] of one corner at every input, passive crossing and mismatch
    case of the loop rows."""
    corner, params = condition.corner, condition.params
    found = []
    for (res, cap), part in corner.crossings.items():
        cc, rz = part.capacitance(sizes.cc_side, sizes.cc_side), part.resistance(sizes.rz_length)
        for side in INPUTS:
            for label, devices in device_sets(evaluation, side).items():
                crossing = crossing_figures(sizes, devices, corner, params["cload"], part)["ugb_khz"] * 1e3
                zero, pole = nulling_frequencies(rz, devices["m6"].gm, cc, first_node_capacitance(sizes, devices, part))
                found.append((f"{corner.name}, res {res}, cap {cap}, {side} {params[side]:g} V, {label}", zero, pole, crossing))
    return found


def nulling_everywhere(sizes, conditions, evaluations):
    return nulling_margins([entry for condition in conditions
                            for entry in nulling_cases(sizes, condition, evaluations[condition.corner.name])])


def nulling_length(sizes, conditions, evaluations):
    """The longest Rz on the layout grid that keeps the nulling rule, by bisection between Rz gm6 = 1 at the
    largest gm6 and resistance, where no left-half-plane zero exists, and the rule's bound read at the
    crossings of that length. A longer Rz raises the crossing a little, so each length is judged at its own
    crossings."""
    def holds(length):
        return nulling_refusal(nulling_everywhere(replace(sizes, rz_length=length), conditions, evaluations)) is None

    low = resistor_length(sizes, conditions, evaluations, 1.0)
    if not holds(low):
        return low
    high = _on_grid(_rule_length(replace(sizes, rz_length=low), conditions, evaluations))
    if high <= low or holds(high):
        return max(low, high)
    for _ in range(RESISTOR_STEPS):
        middle = _on_grid((low + high) / 2)
        if middle in (low, high):
            break
        if holds(middle):
            low = middle
        else:
            high = middle
    return low


def _rule_length(sizes, conditions, evaluations):
    """The least length over every case that the zero and the pole allow at the crossings of `sizes`."""
    lengths = []
    for condition in conditions:
        corner, evaluation = condition.corner, evaluations[condition.corner.name]
        for (res, cap), part in corner.crossings.items():
            cc = part.capacitance(sizes.cc_side, sizes.cc_side)
            for side in INPUTS:
                for devices in device_sets(evaluation, side).values():
                    crossing = crossing_figures(sizes, devices, corner, condition.params["cload"], part)["ugb_khz"] * 1e3
                    zero_bound = 1 / devices["m6"].gm + 1 / (2 * math.pi * cc * ZERO_RATIO * crossing)
                    pole_bound = 1 / (2 * math.pi * first_node_capacitance(sizes, devices, part) * POLE_RATIO * crossing)
                    lengths.append(part.length_for(min(zero_bound, pole_bound)))
    return min(lengths)


def resistor_length(sizes, conditions, evaluations, product):
    """The longest Rz on the layout grid with Rz gm6 at or below product at the largest gm6 and the largest
    resistance over every corner, input, res corner and mismatch case."""
    lengths = []
    for condition in conditions:
        evaluation = evaluations[condition.corner.name]
        for side in INPUTS:
            lengths += [part.length_for(product / devices["m6"].gm)
                        for part in condition.corner.passives.values() for devices in device_sets(evaluation, side).values()]
    return _on_grid(min(lengths))


def _on_grid(length):
    return max(1.0, round(math.floor(length / GRID_UM + 1e-9) * GRID_UM, 2))


# Predictions at one corner

def supply_current(iref, devices):
    """Current from vdd: the reference through mb, the tail and the second stage."""
    return iref + devices["m5"].id + devices["m7"].id


def supply_current_without_tail(sizes, corner, devices):
    """The supply current with the tail cut off and m6 sinking all of m7's current, out near ground. It is
    the most that an opened tail mirror can leave."""
    return devices["mb"].id + corner.at_gate(sizes.m7, devices["mb"].vgs, corner.vdd).id


def reference_gains(sizes, corner, vin, iref):
    """d iq / d ibias over the reference bench's step in ibias, with the tail and with the tail cut off."""
    step = iref * REFERENCE_STEP
    low = operating_point(sizes, corner, vin, iref)[0]
    high = operating_point(sizes, corner, vin, iref + step)[0]
    with_tail = (supply_current(iref + step, high) - supply_current(iref, low)) / step
    without_tail = (supply_current_without_tail(sizes, corner, high) - supply_current_without_tail(sizes, corner, low)) / step
    return with_tail, without_tail


def predict_corner(sizes, condition):
    corner, params = condition.corner, condition.params
    iref = params["ibias"]
    evaluation = evaluate_corner(sizes, condition)
    devices = evaluation.points["vcm"][0]
    gain = loop_gain(sizes, devices, corner, params["cload"])
    figures = loop_figures(gain)
    pair_variance, load_variance = offset_shares(sizes, devices)
    halved = loop_figures(loop_gain(sizes, devices, corner, params["cload"],
                                    cc=corner.parts.capacitance(sizes.cc_side, sizes.cc_side) / 2))
    quarter = replace(sizes, m1=_quarter(sizes.m1), m2=_quarter(sizes.m2))
    quarter_devices = operating_point(quarter, corner, params["vcm"], iref)[0]
    quarter_variance = sum(offset_shares(quarter, quarter_devices))
    errors = {side: evaluation.points[side][2] for side in ("vin_lo", "vin_hi")}

    iq = supply_current(iref, devices)
    gain_with_tail, gain_without_tail = reference_gains(sizes, corner, params["vcm"], iref)
    cases = loop_cases(sizes, condition, evaluation)
    gm6 = max(evaluation.points[side][0]["m6"].gm for side in INPUTS)
    nulling = {res: nulling_product(corner.passives[(res, corner.corner.cap)].resistance(sizes.rz_length), gm6)
               for res in PASSIVE_CORNERS}
    drains = {side: {name: {"vds": _significant(bias.vds, 4), "vdsat": _significant(bias.vdsat, 4)}
                     for name, bias in evaluation.points[side][0].items()} for side in INPUTS}
    return {
        "figures": {
            "op.iq_ua": iq * 1e6,
            "loop.gain_db": figures["gain_db"],
            "loop.ugb_khz": figures["ugb_khz"],
            "loop.pm_deg": figures["pm_deg"],
            "offset.vos_mv": math.sqrt(pair_variance + load_variance) * 1e3,
            "track.err_lo_mv": errors["vin_lo"] * 1e3,
            "track.err_hi_mv": errors["vin_hi"] * 1e3,
            "track.err_mv": max(abs(errors["vin_lo"]), abs(errors["vin_hi"])) * 1e3,
            "noise.vn_uv": output_noise(sizes, devices, corner, gain) * 1e6,
        },
        "devices": devices,
        "bounds": bounds(cases, iq - MISMATCH_SIGMAS * evaluation.iq_sigma, iq + MISMATCH_SIGMAS * evaluation.iq_sigma),
        "iq_sigma_ua": evaluation.iq_sigma * 1e6,
        "iq_without_tail_ua": supply_current_without_tail(sizes, corner, devices) * 1e6,
        "reference_gain": gain_with_tail,
        "reference_gain_without_tail": gain_without_tail,
        "offset_pair_mv": math.sqrt(pair_variance) * 1e3,
        "offset_load_mv": math.sqrt(load_variance) * 1e3,
        "offset_quarter_pair_mv": math.sqrt(quarter_variance) * 1e3,
        "pm_halved_cc_deg": halved["pm_deg"],
        "rz_gm6": nulling_product(corner.parts.resistance(sizes.rz_length), devices["m6"].gm),
        "rz_gm6_res": nulling,
        "nulling": nulling_margins(nulling_cases(sizes, condition, evaluation)),
        "loop_sigma": loop_spread(sizes, condition, evaluation, "vcm", corner.parts)[1],
        "headroom": drains,
        "tightest": evaluation.tightest,
    }


def sizes_of(point):
    """The sizes of a Miller design point read by design.load."""
    if point.topology != "miller":
        raise SizingError(f"{point.path}: topology {point.topology!r} is not the Miller buffer")
    capacitor = point.device("cc")
    if capacitor.w != capacitor.l:
        raise SizingError(f"{point.path}: cc is {capacitor.w:g} x {capacitor.l:g} um, and the Miller sizer reads a square cap_cmim")

    def mos(name):
        device = point.device(name)
        return Mos(device.model, round(device.w / device.fingers, 2), device.l, device.fingers, device.units)

    return Sizes(**{name: mos(name) for name in ("mb", "m5", "m7", "m1", "m2", "m3", "m4", "m6")},
                 cc_side=capacitor.w, rz_length=point.device("rz").l)


def _quarter(device):
    fingers = max(1, device.fingers // 4)
    return replace(device, finger=max(tables.FINGER_WIDTHS[0], snap(device.width / 4 / fingers)), fingers=fingers)


# Sizing

@dataclass(frozen=True)
class Condition:
    corner: Corner
    params: dict


def _bias_device(fingers):
    return Mos(PMOS, BIAS_FINGER_UM, BIAS_LENGTH_UM, fingers)


def _candidates_first_stage(ranges=RANGES):
    pairs = [Mos(PMOS, finger, length, fingers, PAIR_UNITS)
             for finger in PAIR_FINGER_UM for length in PAIR_LENGTH_UM for fingers in PAIR_FINGERS]
    mirrors = [Mos(NMOS, finger, length, fingers, units) for finger in ranges.mirror_finger_um
               for length in ranges.mirror_length_um for fingers in ranges.mirror_fingers for units in ranges.mirror_units]
    return sorted(pairs, key=lambda device: (device.area, -device.length)), sorted(mirrors, key=lambda device: (device.area, -device.length))


def first_stages(conditions, tail_units, offset_target, ranges=RANGES):
    """Every mirror whose offset share can meet the rule, each with the pair of least area that meets the
    offset target with it. The mirror is not chosen here, because its gate voltage sets both m4's drain
    voltage, and so the gain at the fast hot corner, and the inversion of m6, and so the phase margin.

    The pair and the mirror are
    looked up apart, at the tail current and tail voltage of a reference pair, because each moves the
    other's bias by little."""
    pairs, mirrors = _candidates_first_stage(ranges)
    reference = Sizes(mb=_bias_device(1), m5=_bias_device(tail_units), m7=_bias_device(1),
                      m1=Mos(PMOS, 1.0, 2.0, 1, PAIR_UNITS), m2=Mos(PMOS, 1.0, 2.0, 1, PAIR_UNITS),
                      m3=mirrors[0], m4=mirrors[0], m6=mirrors[0], cc_side=1.0, rz_length=1.0)
    references = []
    for condition in conditions:
        try:
            devices, vtail = first_stage(reference, condition.corner, condition.params["vcm"], condition.params["ibias"])
        except (TableError, SizingError):
            return []
        references.append((condition, devices["m5"].id / 2, vtail))

    def stage(pair, mirror):
        """Worst offset and worst mirror share over the corners, or None off the tables."""
        totals, shares = [], []
        for condition, half, vtail in references:
            corner = condition.corner
            try:
                diode = corner.diode(mirror, half / mirror.units)
                unit = corner.at_current(pair, half / pair.units, vtail - diode.vgs, corner.vdd - vtail)
            except TableError:
                return None
            pair_variance, load_variance = offset_shares(replace(reference, m1=pair, m3=mirror), {"m1": unit, "m3": diode})
            totals.append(math.sqrt(pair_variance + load_variance))
            shares.append(load_variance / (pair_variance + load_variance))
        return max(totals), max(shares)

    # The mirror alone may carry at most its share of the target variance.
    ceiling = offset_target * math.sqrt(MIRROR_VARIANCE_SHARE)
    found_stages = []
    for mirror in mirrors:
        found = stage(reference.m1, mirror)
        if found is None or found[0] * math.sqrt(found[1]) > ceiling:
            continue
        for pair in pairs:
            found = stage(pair, mirror)
            if found is not None and found[0] <= offset_target and found[1] <= MIRROR_VARIANCE_SHARE:
                found_stages.append((pair, mirror))
                break
    return found_stages


def second_stage(corner, mirror, length, current, vcm):
    """m6 at the mirror diode's gate voltage, so that the first stage balances with no systematic offset
    at the typical corner, in fingers of the mirror's width."""
    diode = corner.diode(mirror, current["half"] / mirror.units)
    probe = Mos(NMOS, mirror.finger, length, 1)
    width = current["second"] / corner.curve(probe, vcm).at_vgs(diode.vgs).density
    return Mos(NMOS, mirror.finger, length, max(1, round(width / mirror.finger)))


def centre_second_stage(sizes, conditions):
    """m6's finger count that makes the worst tracking error over the corners least, by golden-section
    search in ln W6 around the balanced width. m6 and the mirror differ in length, so their gate voltages
    part over the corners, and a wider m6 lowers first, which starves m4 of drain voltage at the fast hot
    corner. The fingers keep the mirror's width, because the narrow-width effect would otherwise move
    m6's gate voltage by more than the tracking error can take."""
    mirror = sizes.m3

    def trial(log_width):
        fingers = max(1, round(math.exp(log_width) / mirror.finger))
        candidate = replace(sizes, m6=replace(sizes.m6, finger=mirror.finger, fingers=fingers))
        try:
            errors = [operating_point(candidate, condition.corner, condition.params[side], condition.params["ibias"])[2]
                      for condition in conditions for side in ("vin_lo", "vin_hi")]
        except (TableError, SizingError):
            return math.inf, candidate
        return max(abs(error) for error in errors), candidate

    golden = (math.sqrt(5) - 1) / 2
    low, high = math.log(sizes.m6.width / CENTRING_SPAN), math.log(sizes.m6.width * CENTRING_SPAN)
    inner = high - golden * (high - low), low + golden * (high - low)
    found = [trial(inner[0]), trial(inner[1])]
    best = min(found + [trial(math.log(sizes.m6.width))], key=lambda entry: entry[0])
    for _ in range(CENTRING_STEPS):
        if found[0][0] <= found[1][0]:
            high = inner[1]
            inner = (high - golden * (high - low), inner[0])
            found = [trial(inner[0]), found[0]]
        else:
            low = inner[0]
            inner = (inner[1], low + golden * (high - low))
            found = [found[1], trial(inner[1])]
        best = min(found + [best], key=lambda entry: entry[0])
    return best[1]


def _capacitor_side(part, capacitance):
    # Solve a s^2 + 4 e s = C for the side of a square cap_cmim.
    area, edge = part.farads_per_um2, part.farads_per_um
    return (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * capacitance)) / (2 * area)


@dataclass(frozen=True)
class Evaluation:
    """A design at one corner: the op point at each input, the devices at each input with each mismatch
    moved SPREAD_SIGMAS either way, the supply current's sigma and the tightest device of the headroom rule."""
    points: dict
    moved: dict
    iq_sigma: float
    tightest: dict


def evaluate_corner(sizes, condition):
    corner, params = condition.corner, condition.params
    iref = params["ibias"]
    points, moved = {}, {}
    for side in INPUTS:
        points[side] = operating_point(sizes, corner, params[side], iref)
        moved[side] = {name: tuple(operating_point(sizes, corner, params[side], iref,
                                                   tuple(sign * SPREAD_SIGMAS * value for value in move))[0]
                                   for sign in (1, -1))
                       for name, move in mismatch_moves(sizes, points[side][0]).items()}
    cases = {f"{side} {params[side]:g} V": points[side][0] for side in INPUTS}
    for side in INPUTS:
        for name, pair in moved[side].items():
            for sign, devices in zip(("+", "-"), pair):
                cases[f"{side} {params[side]:g} V, {name} {sign}{SPREAD_SIGMAS:g} sigma"] = devices
    return Evaluation(points, moved, iq_sigma(sizes, points["vcm"][0]), tightest_case(corner, sizes, cases))


def evaluate(sizes, conditions):
    return {condition.corner.name: evaluate_corner(sizes, condition) for condition in conditions}


def loop_spread(sizes, condition, evaluation, side, part):
    """Nominal loop figures at one input and passive part, and the sigma of each from the mismatch."""
    corner, cload = condition.corner, condition.params["cload"]

    def read(devices):
        return crossing_figures(sizes, devices, corner, cload, part)

    nominal = read(evaluation.points[side][0])
    return nominal, spread(nominal, {name: (read(up), read(down)) for name, (up, down) in evaluation.moved[side].items()})


def spread_cases(sizes, condition, evaluation, crossing_only=False):
    """Loop figures of one corner as [(case, nominal, sigma)] at every input and passive crossing. With
    crossing_only, only the crossings of the largest capacitance, which set the slowest crossing."""
    corner, params = condition.corner, condition.params
    crossings = corner.crossings.items()
    if crossing_only:
        largest = max(part.capacitance(sizes.cc_side, sizes.cc_side) for _, part in crossings)
        crossings = [(key, part) for key, part in crossings if part.capacitance(sizes.cc_side, sizes.cc_side) == largest]
    found = []
    for (res, cap), part in crossings:
        for side in INPUTS:
            nominal, sigma = loop_spread(sizes, condition, evaluation, side, part)
            found.append((f"{corner.name}, res {res}, cap {cap}, {side} {params[side]:g} V, {SPREAD_SIGMAS:g} sigma", nominal, sigma))
    return found


def loop_cases(sizes, condition, evaluation, crossing_only=False):
    """Loop figures of one corner as [(case, lowered, raised)], each figure SPREAD_SIGMAS of its spread
    below and above nominal."""
    return [(label, spread_bound(nominal, sigma), spread_ceiling(nominal, sigma))
            for label, nominal, sigma in spread_cases(sizes, condition, evaluation, crossing_only)]


def sigma_margins(spreads, goals):
    """The least count of sigma by which the crossing and the phase margin sit above their targets over
    [(case, nominal, sigma)], as (ugb, phase margin)."""
    found = []
    for key, row in (("ugb_khz", "ugb"), ("pm_deg", "phase_margin")):
        found.append(min((nominal[key] - goals[row].minimum) / sigma[key] for _, nominal, sigma in spreads))
    return tuple(found)


def balanced_capacitor(sizes, conditions, evaluations, goals):
    """Cc grown from the least that meets the ugb target, where the phase margin holds fewer sigma above
    its target than the crossing does, until both hold the same. A larger Cc lowers the crossing and
    raises the phase margin, so the count that both hold is greatest where they meet."""
    def margins(side):
        trying = replace(sizes, cc_side=side)
        spreads = [entry for condition in conditions
                   for entry in spread_cases(trying, condition, evaluations[condition.corner.name])]
        return sigma_margins(spreads, goals)

    found = {sizes.cc_side: margins(sizes.cc_side)}
    if found[sizes.cc_side][1] >= found[sizes.cc_side][0]:
        return sizes
    low, high = sizes.cc_side, snap(sizes.cc_side * BALANCE_SPAN)
    found[high] = margins(high)
    for _ in range(BALANCE_STEPS):
        middle = snap((low + high) / 2)
        if middle in (low, high):
            break
        found[middle] = margins(middle)
        if found[middle][1] < found[middle][0]:
            low = middle
        else:
            high = middle
    return replace(sizes, cc_side=max((low, high), key=lambda side: min(found[side])))


def bounds(cases, iq_low, iq_high, mirrors="the bias mirror"):
    """Each bounded figure at its low and its high bound with the case that sets it: the loop figures over
    [(case, lowered, raised)], and the supply current at MISMATCH_SIGMAS of the bias mirrors either way."""
    where = f"{MISMATCH_SIGMAS:g} sigma of {mirrors}"
    found = {"op.iq_ua": {"low": {"value": iq_low * 1e6, "case": f"-{where}"}, "high": {"value": iq_high * 1e6, "case": where}}}
    for figure, key in (("loop.gain_db", "gain_db"), ("loop.ugb_khz", "ugb_khz"), ("loop.pm_deg", "pm_deg")):
        case, lowered, _ = min(cases, key=lambda entry: entry[1][key])
        low = {"value": lowered[key], "case": case}
        case, _, raised = max(cases, key=lambda entry: entry[2][key])
        found[figure] = {"low": low, "high": {"value": raised[key], "case": case}}
    return found


def loop_everywhere(sizes, conditions, evaluations, crossing_only=False):
    return {condition.corner.name: loop_cases(sizes, condition, evaluations[condition.corner.name], crossing_only)
            for condition in conditions}


def assemble(conditions, goals, tail_units, second_units, pair, mirror, length):
    """A whole design from its unit counts, pair, mirror and second-stage length: m6 by the balance rule,
    Cc from the slowest crossing, Rz as long as the nulling rule allows, and Cc balanced against the phase
    margin."""
    typical = next(condition for condition in conditions if condition.corner.corner.process == "tt")
    sizes = Sizes(mb=_bias_device(1), m5=_bias_device(tail_units), m7=_bias_device(second_units),
                  m1=pair, m2=pair, m3=mirror, m4=mirror, m6=Mos(NMOS, mirror.finger, length, 1),
                  cc_side=20.0, rz_length=20.0)
    corner, params = typical.corner, typical.params
    bias = first_stage(sizes, corner, params["vcm"], params["ibias"])[0]
    second = corner.at_gate(sizes.m7, bias["mb"].vgs, corner.vdd - params["vcm"]).id
    sizes = replace(sizes, m6=second_stage(corner, mirror, length, {"half": bias["m5"].id / 2, "second": second}, params["vcm"]))
    sizes = centre_second_stage(sizes, conditions)
    evaluations = evaluate(sizes, conditions)

    # Cc from gm1 at the slowest corner and the largest capacitance: ugb is about CROSSING_SHARE gm1 /
    # (2 pi Cc). The corrections below take the spread off.
    wanted = goals["ugb"].minimum * 1e3
    side = min(_capacitor_side(part, CROSSING_SHARE * evaluations[condition.corner.name].points["vcm"][0]["m1"].gm * pair.units
                               / (2 * math.pi * wanted))
               for condition in conditions for part in condition.corner.crossings.values())

    # Rz starts at Rz gm6 = 1 at the largest gm6 and resistance, where the zero is at infinity.
    sizes = replace(sizes, cc_side=snap(side))
    sizes = replace(sizes, rz_length=resistor_length(sizes, conditions, evaluations, 1.0))
    sizes = corrected_capacitor(sizes, conditions, evaluations, wanted)

    # Rz as long as the nulling rule allows, and Cc corrected again for the crossing that it raises
    sizes = replace(sizes, rz_length=nulling_length(sizes, conditions, evaluations))
    sizes = corrected_capacitor(sizes, conditions, evaluations, wanted)
    sizes = balanced_capacitor(sizes, conditions, evaluations, goals)

    # A larger Cc brings the crossing nearer gm1 / Cc, and the zero nearer the crossing.
    if nulling_refusal(nulling_everywhere(sizes, conditions, evaluations)):
        sizes = replace(sizes, rz_length=nulling_length(sizes, conditions, evaluations))
    return sizes, evaluations, loop_everywhere(sizes, conditions, evaluations)


def corrected_capacitor(sizes, conditions, evaluations, wanted):
    """Cc corrected CAPACITOR_STEPS times from the predicted slowest crossing, which the second pole pulls
    below gm1 / Cc."""
    for _ in range(CAPACITOR_STEPS):
        loops = loop_everywhere(sizes, conditions, evaluations, crossing_only=True)
        slowest = min(figures["ugb_khz"] for cases in loops.values() for _, figures, _ in cases) * 1e3
        side = sizes.cc_side * math.sqrt(slowest / wanted)
        sizes = replace(sizes, cc_side=round(math.floor(side / GRID_UM) * GRID_UM, 2))
    return sizes


def shortfalls(conditions, evaluations, loops, limits):
    """Each row's worst predicted figure against its targets, as a signed share (negative misses). iq is
    read at MISMATCH_SIGMAS of the bias mirror, the loop rows SPREAD_SIGMAS of their spread from nominal
    at every input and crossing, each below nominal against a minimum and above it against a maximum."""
    worst = {"iq": [], "dc_gain": [], "ugb": [], "phase_margin": [], "tracking": []}
    for condition in conditions:
        name = condition.corner.name
        evaluation = evaluations[name]
        iq = supply_current(condition.params["ibias"], evaluation.points["vcm"][0])
        spread = MISMATCH_SIGMAS * evaluation.iq_sigma
        worst["iq"].append(((iq - spread) * 1e6, (iq + spread) * 1e6))
        tracking = max(abs(evaluation.points[side][2]) for side in ("vin_lo", "vin_hi")) * 1e3
        worst["tracking"].append((tracking, tracking))
        for _, lowered, raised in loops[name]:
            worst["dc_gain"].append((lowered["gain_db"], raised["gain_db"]))
            worst["ugb"].append((lowered["ugb_khz"], raised["ugb_khz"]))
            worst["phase_margin"].append((lowered["pm_deg"], raised["pm_deg"]))
    return signed_shares(worst, limits)


def signed_shares(worst, limits):
    """Each row's worst figure against its Target, as a signed share of the target. worst holds each row's
    (low, high) of every case, the low read against the minimum and the high against the maximum, and a
    row with both limits takes the side of least share."""
    found = {}
    for row, target in limits.items():
        sides = []
        if target.minimum is not None:
            sides.append((min(low for low, _ in worst[row]) - target.minimum) / abs(target.minimum))
        if target.maximum is not None:
            sides.append((target.maximum - max(high for _, high in worst[row])) / abs(target.maximum))
        found[row] = min(sides)
    return found


@dataclass(frozen=True)
class Target:
    """A row's limits as the sizer holds them, in the units the benches print; either may be None."""
    minimum: float = None
    maximum: float = None


def targets(rows, margins=True, ugb_share=UGB_LOSS, phase_deg=PHASE_MARGIN_LOSS_DEG):
    """Each row's limits, each moved inwards by the sizer's margin, as a Target in the units the benches
    print. The margin is a share of the limit or an amount in its unit."""
    share = 1 if margins else 0
    moves = {"iq": (IQ_MARGIN, True), "dc_gain": (GAIN_MARGIN_DB, False), "ugb": (ugb_share, True),
             "phase_margin": (phase_deg, False), "tracking": (TRACKING_MARGIN, True)}

    def inwards(limit, direction, margin, relative):
        if limit is None:
            return None
        step = direction * share * margin
        return limit * (1 + step * math.copysign(1.0, limit)) if relative else limit + step

    found = {}
    for name, (margin, relative) in moves.items():
        if name in rows:
            row = rows[name]
            found[name] = Target(inwards(row.minimum, 1, margin, relative), inwards(row.maximum, -1, margin, relative))
    return found


def search(conditions, rows, jobs=1, ranges=RANGES, every_level=False):
    """Every tail and second-stage unit count whose nominal current fits the iq row, with every mirror
    that meets the offset rule and at every second-stage length. Counts are tried in order of nominal
    current, and the first count at which some design holds every row with margin gives the design there.
    Of those, the designs that keep the headroom margin come first, or else the one of most headroom, and
    then the one of least area. With none at any count, the designs that hold every limit come first, and
    among them the one whose worst shortfall is least. With every_level, the counts above the first that
    holds are tried too, and the choice is made over all of them.

    Returns the chosen sizes and every candidate that stayed inside the tables, as (sizes, shares with
    margin, shares at the limits, tightest headroom case)."""
    goals, limits = targets(rows), targets(rows, margins=False)
    offset_target = rows["offset_sigma"].maximum * 1e-3 / OFFSET_MARGIN
    reference = conditions[0].params["ibias"] * 1e6
    counts = [(tail_units, second_units) for tail_units in ranges.tail_units for second_units in ranges.second_stage_units]
    nominal = {count: (1 + sum(count)) * reference for count in counts}
    within = [count for count in counts if nominal[count] <= rows["iq"].maximum]
    if not within:
        least = min(nominal.values())
        within = [count for count in counts if nominal[count] == least]
    firsts = {tail_units: first_stages(conditions, tail_units, offset_target, ranges) for tail_units in ranges.tail_units}
    levels = {}
    for tail_units, second_units in within:
        levels.setdefault(1 + tail_units + second_units, []).extend(
            (tail_units, second_units, pair, mirror, length)
            for pair, mirror in firsts[tail_units] for length in ranges.second_stage_length_um)

    global _SEARCH
    _SEARCH = (conditions, goals, limits)
    tried = []
    pool = ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("fork")) if jobs > 1 else None
    try:
        for count in sorted(levels):
            found = list(pool.map(_try_candidate, levels[count])) if pool else [_try_candidate(task) for task in levels[count]]
            tried += [entry for entry in found if entry is not None]
            if not every_level and any(min(entry[1].values()) >= 0 for entry in tried):
                break
    finally:
        if pool:
            pool.shutdown()
    if not tried:
        raise SizingError("no candidate design stays inside the device tables at every corner")
    return chosen(tried), tried


def chosen(tried):
    """The search's choice over its candidates. At the least current at which a design holds every row
    with margin, the one that keeps the headroom margin or else has most headroom, then the one of least
    area. With none, the one that holds every limit and has the least worst shortfall."""
    passing = [entry for entry in tried if min(entry[1].values()) >= 0]
    if passing:
        least = min(entry[0].bias_units for entry in passing)
        passing = [entry for entry in passing if entry[0].bias_units == least]
        return min(passing, key=lambda entry: (-min(entry[3]["share"], 0.0), area_estimate(entry[0])))[0]
    return max(tried, key=lambda entry: (min(entry[2].values()) >= 0, min(entry[1].values())))[0]


# Set by search before its workers fork, so that the tables are not pickled for every candidate.
_SEARCH = None


def _try_candidate(task):
    conditions, goals, limits = _SEARCH
    tail_units, second_units, pair, mirror, length = task
    try:
        sizes, evaluations, loops = assemble(conditions, goals, tail_units, second_units, pair, mirror, length)
    except (TableError, SizingError):
        return None
    with_margin = shortfalls(conditions, evaluations, loops, goals)
    bare = shortfalls(conditions, evaluations, loops, limits)
    corner, tightest = min(((name, evaluation.tightest) for name, evaluation in evaluations.items()),
                           key=lambda entry: entry[1]["share"])
    return sizes, with_margin, bare, {**tightest, "corner": corner}


# Area

def area_estimate(sizes):
    """The bounding box in um2 that the layout generator would draw for these sizes, from its placement."""
    return layout_area.estimate_um2(device_entries(sizes))


# Physical bound on current

def iq_bound(sizes, conditions, rows, predictions):
    """Least current any Miller buffer could draw for the ugb row: the reference, a tail that gives
    gm1 = 2 pi GBW Cc in weak inversion, and a second stage whose pole sits SECOND_POLE_RATIO times above
    the crossing with the load, m6's gate and the first stage's output carried as C1 (1 + CL / Cc).
    The worst corner over Cc is taken at its best Cc."""
    wanted = rows["ugb"].minimum * 1e3 / CROSSING_SHARE
    found = []
    for condition in conditions:
        name = condition.corner.name
        slope = _weak_inversion_slope(condition.corner)
        devices = predictions[name]["devices"]
        first_node = devices["m6"].cgg + devices["m4"].cgd * sizes.m4.units + devices["m2"].cgd * sizes.m2.units
        load = condition.params["cload"]
        best = math.inf
        for capacitance in np.geomspace(0.05e-12, 5e-12, 400):
            tail = 2 * 2 * math.pi * wanted * capacitance * slope
            second = SECOND_POLE_RATIO * 2 * math.pi * wanted * slope * (load + first_node * (1 + load / capacitance))
            best = min(best, tail + second)
        found.append(condition.params["ibias"] + best)
    return max(found)


def _weak_inversion_slope(corner):
    """n UT of the PMOS pair device, from the peak of its gm/ID. At the cold corners the table's gm
    changes sign below a few fA, where only leakage flows, so points without a positive gm are left out."""
    curve = corner.pmos.curve(2.0, 0.3, 0.3, 1.0, 1)
    rising = curve.values["gm"] > 0
    return float(np.min(curve.values["id"][rising] / curve.values["gm"][rising]))


# Noise

NOISE_BAND_HZ = (1.0, 1e7)


def output_noise(sizes, devices, corner, gain):
    """Output noise in V rms over NOISE_BAND_HZ in the buffer connection, from the pair and the mirror.
    The second stage and the bias leg are left out: their noise reaches the input divided by the first
    stage's gain, or is common to both sides."""
    pair_gm = devices["m1"].gm * sizes.m1.units
    mirror_share = (devices["m3"].gm * sizes.m3.units / pair_gm) ** 2
    return closed_loop_noise(sizes, devices, corner, gain,
                             lambda gate: 2 * (gate("m1") / sizes.m1.units + mirror_share * gate("m3") / sizes.m3.units))


def closed_loop_noise(sizes, devices, corner, gain, referred):
    """Output noise in V rms over NOISE_BAND_HZ of an input-referred density, which referred builds from
    each device's gate-referred density, shaped by the closed loop T / (1 + T)."""
    band = (FREQUENCIES >= NOISE_BAND_HZ[0]) & (FREQUENCIES <= NOISE_BAND_HZ[1])
    frequencies = FREQUENCIES[band]

    def gate(name):
        device, bias = getattr(sizes, name), devices[name]
        return corner.noise[device.model].gate_psd(device.width, device.length, device.fingers, bias.id, bias.gm, frequencies)

    closed = np.abs(gain[band] / (1 + gain[band])) ** 2
    return math.sqrt(float(np.trapezoid(referred(gate) * closed, frequencies)))


# Design point

def size(specification, tables_folder, scratch, jobs=1):
    """The design point of the Miller buffer for a specification, as a dict ready for JSON."""
    rows = {row.name: row for row in specification.rows}
    for needed in ("iq", "ugb", "offset_sigma"):
        if needed not in rows:
            raise SizingError(f"{specification.path}: the Miller sizer needs the row {needed!r}")
    conditions = conditions_of(specification, tables_folder, scratch, jobs)
    sizes, tried = search(conditions, rows, jobs)
    return design_point(specification, sizes, conditions, rows, len(tried))


def conditions_of(specification, tables_folder, scratch, jobs=1):
    """Every corner of a specification with its tables, its passives at every crossing and its parameters."""
    crossed = [replace(corner, res=res, cap=cap) for corner in specification.corners
               for res in PASSIVE_CORNERS for cap in PASSIVE_CORNERS]
    parts = passives.measure(crossed, scratch, jobs)
    return [Condition(Corner(corner, tables_folder, parts), {name: corner.parameter(name) for name in PARAMETERS})
            for corner in specification.corners]


def _significant(value, digits=5):
    if value == 0 or not math.isfinite(value):
        return value
    return float(f"{value:.{digits}g}")


def _device_entry(device):
    return {"model": device.model, "w": round(device.width, 2), "l": device.length, "fingers": device.fingers, "units": device.units}


def device_entries(sizes):
    return {
        **{name: _device_entry(device) for name, device in sizes.mos().items()},
        "cc": {"model": "cap_cmim", "w": sizes.cc_side, "l": sizes.cc_side},
        "rz": {"model": passives.RESISTOR_MODEL, "w": RESISTOR_WIDTH_UM, "l": round(sizes.rz_length, 2)},
    }


def _bias_entry(bias):
    return {key: _significant(getattr(bias, key)) for key in DEVICE_FIELDS}


def least_margin(row, low, high):
    """The least margin of a prediction to either limit of a row, negative past it, as (margin, side). low
    is read against the minimum and high against the maximum, and a value that is not finite has none."""
    found = []
    if row.minimum is not None:
        found.append((low - row.minimum if math.isfinite(low) else -math.inf, "low"))
    if row.maximum is not None:
        found.append((row.maximum - high if math.isfinite(high) else -math.inf, "high"))
    return min(found, key=lambda entry: entry[0])


def _worst_row(row, values):
    """The corner whose prediction comes nearest to failing the row on either side, or goes furthest past
    it, and that side. values holds each corner's {"low": ..., "high": ...}, the prediction at the bound
    that the minimum reads and at the one that the maximum reads."""
    judged = {corner: least_margin(row, found["low"], found["high"]) for corner, found in values.items()}
    corner = min(judged, key=lambda name: judged[name][0])
    return corner, judged[corner][1]


def row_summary(rows, predicted, area):
    """Each row's worst prediction with its corner and case, and the rows missed."""
    summary, misses = {}, []
    for name, row in rows.items():
        case = ""
        if row.layout:
            corner, value = "", area
        elif row.figure in BOUND_FIGURES:
            bounded = {corner: entry["bounds"][row.figure] for corner, entry in predicted.items()}
            corner, side = _worst_row(row, {corner: {side: found[side]["value"] for side in SIDES}
                                            for corner, found in bounded.items()})
            value, case = bounded[corner][side]["value"], bounded[corner][side]["case"]
        else:
            figures = {corner: entry["figures"][row.figure] for corner, entry in predicted.items()}
            corner, _ = _worst_row(row, {corner: {side: value for side in SIDES} for corner, value in figures.items()})
            value = figures[corner]
        held = bool(row.holds(value))
        summary[name] = {"figure": row.figure, "min": row.minimum, "max": row.maximum, "predicted": _significant(value, 4),
                         "corner": corner, "case": case, "met": held, "stretch": row.stretch}
        if not held:
            misses.append(name)
    return summary, misses


def corner_entry(entry):
    """The figures, bounds and device values of one corner's prediction, rounded for the design point."""
    return {
        "figures": {key: _significant(value) for key, value in entry["figures"].items()},
        "bounds": {key: {"value": _significant(bounded[RECORDED_SIDES[key]]["value"], 5), "case": bounded[RECORDED_SIDES[key]]["case"]}
                   for key, bounded in entry["bounds"].items()},
        "devices": {device: _bias_entry(bias) for device, bias in entry["devices"].items()},
    }


def design_point(specification, sizes, conditions, rows, tried):
    predicted = {condition.corner.name: predict_corner(sizes, condition) for condition in conditions}
    stem = specification.path.stem
    area = area_estimate(sizes)
    bound = iq_bound(sizes, conditions, rows, predicted)

    summary, misses = row_summary(rows, predicted, area)
    worst_iq = max(entry["figures"]["op.iq_ua"] for entry in predicted.values())
    least = min(({**entry["tightest"], "corner": name} for name, entry in predicted.items()), key=lambda entry: entry["share"])
    refused = {name: refusal(entry["tightest"]) for name, entry in predicted.items() if refusal(entry["tightest"])}
    if refused:
        misses.append("headroom")
    nulling = {key: min(({**entry["nulling"][key], "corner": name} for name, entry in predicted.items()),
                        key=lambda found: found["ratio"])
               for key in ("zero", "pole")}
    nulling_refused = nulling_refusal(nulling)
    if nulling_refused:
        misses.append("nulling")
    corners = {}
    for name, entry in predicted.items():
        corners[name] = {
            **corner_entry(entry),
            "loop_sigma": {key: _significant(value, 4) for key, value in entry["loop_sigma"].items()},
            "headroom": entry["headroom"],
            "tightest": _tightest_entry(entry["tightest"]),
            "iq_sigma_ua": _significant(entry["iq_sigma_ua"], 4),
            "iq_without_tail_ua": _significant(entry["iq_without_tail_ua"], 4),
            "reference_gain": _significant(entry["reference_gain"], 4),
            "reference_gain_without_tail": _significant(entry["reference_gain_without_tail"], 4),
            "offset_pair_mv": _significant(entry["offset_pair_mv"], 4),
            "offset_load_mv": _significant(entry["offset_load_mv"], 4),
            "rz_gm6": _significant(entry["rz_gm6"], 4),
            "rz_gm6_res": {res: _significant(value, 4) for res, value in entry["rz_gm6_res"].items()},
            "nulling": _nulling_entry(entry["nulling"]),
        }

    def worst_of(key, greatest):
        values = {name: entry[key] for name, entry in predicted.items()}
        corner = (max if greatest else min)(values, key=values.get)
        return {"value": _significant(values[corner], 4), "corner": corner}

    iref = conditions[0].params["ibias"]
    return {
        "cell": f"{stem}_miller",
        "topology": "miller",
        "specification": specification.path.as_posix(),
        "origin": (f"Sized by bowbuffer_sizer.miller from {specification.path.as_posix()} and the device tables, "
                   f"by hand equations in gm/ID form; {tried} candidate designs were predicted at every corner."),
        "devices": device_entries(sizes),
        "currents_na": {"reference": _significant(iref * 1e9), "tail": _significant(iref * 1e9 * sizes.m5.fingers),
                        "second_stage": _significant(iref * 1e9 * sizes.m7.fingers)},
        "rows": summary,
        "misses": misses,
        "predictions": {
            "corners": corners,
            "offset_sigma_quarter_pair_mv": worst_of("offset_quarter_pair_mv", True),
            "phase_margin_halved_cc_deg": worst_of("pm_halved_cc_deg", False),
            "rz_gm6": worst_of("rz_gm6", True),
            "nulling": {**_nulling_entry(nulling), "zero_ratio": ZERO_RATIO, "pole_ratio": POLE_RATIO,
                        "refused": nulling_refused},
            "headroom_margin_mv": HEADROOM_V * 1e3,
            "knee_gds_ratio": KNEE_GDS_RATIO,
            "tightest_headroom": {**_tightest_entry(least), "corner": least["corner"]},
            "headroom_refused": refused,
            "iq_floor_ua": iq_floor(predicted),
            "reference_gain": reference_gain_window(predicted),
            "area_um2": _significant(area, 4),
            "iq_bound_ua": _significant(bound * 1e6, 4),
            "iq_to_bound": _significant(worst_iq / (bound * 1e6), 4),
        },
    }


def _nulling_entry(found):
    return {key: {**entry, "ratio": _significant(entry["ratio"], 4)} for key, entry in found.items()}


def _tightest_entry(found):
    value = found["value"] * 1e3 if found["test"] == "vdsat" else found["value"]
    return {"device": found["device"], "test": found["test"], "value": _significant(value, 4),
            "unit": "mV" if found["test"] == "vdsat" else "ratio", "case": found["case"]}


def iq_floor(predicted):
    """Halfway between the least predicted iq and the most that an opened tail mirror can leave when its
    gate starves the tail. A floating gate that settles near its bias leaves iq above it."""
    with_tail = min(entry["figures"]["op.iq_ua"] for entry in predicted.values())
    without_tail = max(entry["iq_without_tail_ua"] for entry in predicted.values())
    if without_tail >= with_tail:
        raise SizingError(f"the opened tail can leave {without_tail:.4g} uA, above the least iq {with_tail:.4g} uA")
    return {"value": round((with_tail + without_tail) / 2, 3), "with_tail": _significant(with_tail, 4),
            "without_tail": _significant(without_tail, 4)}


def reference_gain_window(predicted):
    """Bounds of the reference-gain row: the predicted gains widened on either side by half the gap from the
    least of them to the greatest gain without the tail, so that the lower bound lies halfway between the two.
    Each bound is rounded inwards to a whole count of 1 / GAIN_STEPS."""
    gains = {name: entry["reference_gain"] for name, entry in predicted.items()}
    without = {name: entry["reference_gain_without_tail"] for name, entry in predicted.items()}
    least, greatest, opened = min(gains, key=gains.get), max(gains, key=gains.get), max(without, key=without.get)
    if round((gains[least] - without[opened]) * GAIN_STEPS, 6) < 2:
        raise SizingError(f"the reference gain without the tail, {without[opened]:.4g} at {opened}, is not "
                          f"{2 / GAIN_STEPS:g} below the least gain with it, {gains[least]:.4g} at {least}")
    half = (gains[least] - without[opened]) / 2

    # Steps are counted to six places first, so that a float just off a whole step does not round past it.
    lower = math.ceil(round((gains[least] - half) * GAIN_STEPS, 6)) / GAIN_STEPS
    upper = math.floor(round((gains[greatest] + half) * GAIN_STEPS, 6)) / GAIN_STEPS
    return {"min": lower, "max": upper,
            "least": {"value": _significant(gains[least], 4), "corner": least},
            "greatest": {"value": _significant(gains[greatest], 4), "corner": greatest},
            "without_tail": {"value": _significant(without[opened], 4), "corner": opened}}
