import math
import multiprocessing
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from . import simulate
from .design import GRID_UM
from .miller import (FREQUENCIES, INPUTS, MISMATCH_SIGMAS, NMOS, PMOS, SETTLED_V, Mos, Network, SizingError, Target,
                     _capacitor_side, _device_entry, _side_variances, _significant, _weak_inversion_slope, bounds,
                     closed_loop_noise, conditions_of, corner_entry, crossing_of, loop_figures, loop_response,
                     row_summary, signed_shares, snap, targets)
from .tables import TableError

OUTPUTS = ("bare", "class_a")

# Bias units. The PMOS unit is the Miller buffer's. The NMOS unit runs dense enough that its diode keeps
# VGS above about 4 UT at ff_hot, where the kit's NMOS threshold is lowest, so that the sinks at their
# higher VDS copy it within a few per cent.
PMOS_UNIT = (2.0, 8.0)
NMOS_UNIT = (0.5, 10.0)
REFERENCE_FINGERS = 2
NMOS_LEG_FINGERS = 2
NMOS_REFERENCE_FINGERS = 2

# The NMOS cascode bias diode runs near strong inversion, so that its VGS stands above the cascodes' by
# more than the sinks' VDSsat at every corner. A diode in weak inversion would need a density ratio of
# several hundred to the cascodes, because VDSsat is about 4 UT there too.
CASCODE_LEG_FINGERS = (2, 4)

# Search ranges in bias units, and the counts at which the geometry is first centred
TAIL_UNITS = tuple(range(2, 13))
SINK_UNITS = tuple(range(2, 17))
OUTPUT_UNITS = tuple(range(2, 9))
REFERENCE_COUNTS = {"bare": (8, 6, None), "class_a": (4, 5, 4)}

# The class-A option's compensation current reaches first through m12, so the folding node's pole
# stands at about gm12 / Cc against the crossing at gm1 / Cc, and the branch must carry well above the
# pair's half tail. The bare stage only keeps its cascodes from starving.
BRANCH_SHARE = {"bare": 0.5, "class_a": 1.5}

# Candidate geometries
PAIR_FINGER_UM = (0.5, 1.0, 2.0)
PAIR_LENGTH_UM = (1.0, 1.4, 2.0, 2.8, 4.0)
PAIR_FINGERS = (1, 2, 3, 4)
PAIR_UNITS = 2
MIRROR_FINGER_UM = (0.5, 1.0, 2.0)
MIRROR_LENGTH_UM = (4.0, 8.0, 10.0)
MIRROR_FINGERS = (1, 2, 4)

# The cascodes stay narrow. At ff_hot a wide NMOS cascode at the branch current would need a negative
# VGS, and at 125 C the gate-edge junction leakage of a wide PMOS cascode's drain loads first by more
# than the cascoded output conductance (1.7 nS at 16 um against 1.5 nS), which the tables do not hold.
NMOS_CASCODES = ((0.3, 2.0, 1), (0.5, 1.0, 1), (1.0, 1.0, 1), (1.0, 1.0, 2))
PMOS_CASCODES = ((0.5, 1.0, 2), (1.0, 1.0, 2), (1.0, 0.5, 2), (1.0, 0.5, 4))
BIAS_DIODE_FINGER_UM = (0.15, 0.3)
BIAS_DIODE_LENGTH_UM = (6.0, 8.0, 10.0)
OUTPUT_FINGER_UM = (0.3, 0.5)
OUTPUT_LENGTH_UM = (4.0, 10.0)

# Every device that is not a diode must keep VDS at least HEADROOM_V above the VDSsat of its table, at
# every corner, input and mismatch case. A diode's VDS is its own VGS, and the mirror that copies it
# is judged instead.
HEADROOM_V = 0.025

# Margins kept for extraction and the prediction's own error. The folded buffer has no layout yet, so its
# loss to extraction cannot be measured, and ugb and phase margin keep fixed margins in its place.
OFFSET_MARGIN = 1.30
FINE_LOAD_MARGIN = 0.3
UGB_MARGIN = 0.04
PHASE_MARGIN_DEG = 1.5

# The fine ladder between two buffer outputs, and the widest span that step I leaves across it
FINE_LADDER_OHMS = 1e6
FINE_SPAN_V = 12.5e-3

# At 125 C the gate-edge junction of a PMOS drain leaks about 40 pA and 0.1 nS per um, and on first that
# conductance is comparable with the cascoded output conductance. The tables hold the channel alone, so
# the junction of m16's drain is measured per um of width at each corner, at the bias that first sees.
JUNCTION_WIDTH_UM = 4.0
JUNCTION_BIAS_V = {"drain": 0.84, "gate": 0.93}

FIXED_POINT_STEPS = 60
BATCH = 16
CENTRING_PASSES = 3
CAPACITOR_STEPS = 3

# Loop nodes; the bias nodes are at AC ground.
NODES = {
    "bare": ("tail", "fold_a", "fold_b", "mirror", "top_a", "top_b", "out"),
    "class_a": ("tail", "fold_a", "fold_b", "mirror", "top_a", "top_b", "first", "out"),
}
DIODES = ("mb", "m13", "m15", "m21", "m23")


@dataclass(frozen=True)
class Sizes:
    output: str
    mb: Mos
    m5: Mos
    m1: Mos
    m2: Mos
    m3: Mos
    m4: Mos
    m11: Mos
    m12: Mos
    m13: Mos
    m14: Mos
    m15: Mos
    m16: Mos
    m20: Mos
    m21: Mos
    m22: Mos
    m23: Mos
    m6: Mos = None
    m7: Mos = None
    cc_side: float = None

    def mos(self):
        return {field.name: getattr(self, field.name) for field in fields(self)
                if isinstance(getattr(self, field.name), Mos)}


def pmos_unit(fingers):
    return Mos(PMOS, PMOS_UNIT[0], PMOS_UNIT[1], fingers)


def nmos_unit(fingers):
    return Mos(NMOS, NMOS_UNIT[0], NMOS_UNIT[1], fingers)


# Operating point from the tables

def _settle(name, corner, step, start):
    """Fixed-point iteration of a dict of node voltages; step maps the voltages to (new voltages, devices)."""
    voltages = dict(start)
    for _ in range(FIXED_POINT_STEPS):
        found, devices = step(voltages)
        moved = max(abs(found[key] - voltages[key]) for key in found)
        voltages = found
        if moved < SETTLED_V:
            return voltages, devices
    raise SizingError(f"the {name} at {corner.name} does not settle in {FIXED_POINT_STEPS} steps")


def bias_network(sizes, corner, iref):
    """The reference, the NMOS reference diode that gives bias_n and the cascode bias diode that gives
    cascode_n, each fed by a PMOS mirror of the reference. The result is kept on the corner, because every
    first stage of a search shares it."""
    kept = corner.__dict__.setdefault("folded_bias", {})
    key = (sizes.mb, sizes.m20, sizes.m21, sizes.m22, sizes.m23, iref)
    if key not in kept:
        kept[key] = _bias_network(sizes, corner, iref)
    devices, nodes = kept[key]
    return dict(devices), dict(nodes)


def _bias_network(sizes, corner, iref):
    vdd = corner.vdd
    mb = corner.diode(sizes.mb, iref)

    def legs(nodes):
        m20 = corner.at_gate(sizes.m20, mb.vgs, vdd - nodes["bias_n"])
        m21 = corner.diode(sizes.m21, m20.id)
        m22 = corner.at_gate(sizes.m22, mb.vgs, vdd - nodes["cascode_n"])
        m23 = corner.diode(sizes.m23, m22.id)
        return {"bias_n": m21.vgs, "cascode_n": m23.vgs}, {"mb": mb, "m20": m20, "m21": m21, "m22": m22, "m23": m23}

    nodes, devices = _settle("bias legs", corner, legs, {"bias_n": 0.3, "cascode_n": 0.5})
    nodes["ibias"] = vdd - mb.vgs
    return devices, nodes


def operating_point(sizes, corner, vin, iref, shifts=(0.0, 0.0)):
    """Every device's bias in the buffer connection at input vin, the node voltages and the signed error
    vout - vin. shifts move m5's gate against mb's and the NMOS mirrors' gates against m21's, as the bias
    mismatch would."""
    vdd = corner.vdd
    devices, nodes = bias_network(sizes, corner, iref)
    gate_p, bias_n = devices["mb"].vgs + shifts[0], nodes["bias_n"] + shifts[1]
    cascode_n = nodes["cascode_n"]
    vout = vin

    if sizes.output == "class_a":
        m7 = corner.at_gate(sizes.m7, bias_n, vout)
        m6 = corner.at_current(sizes.m6, m7.id, vdd - vout)
        first = vdd - m6.vgs
        devices.update({"m6": m6, "m7": m7})
    else:
        first = vout

    def step(v):
        m5 = corner.at_gate(sizes.m5, gate_p, vdd - v["tail"])
        half = m5.id / 2
        m3 = corner.at_gate(sizes.m3, bias_n, v["fold_a"])
        m4 = corner.at_gate(sizes.m4, bias_n, v["fold_b"])
        branch_a, branch_b = m3.id - half, m4.id - half
        if branch_a <= 0 or branch_b <= 0:
            raise SizingError(f"the sinks at {corner.name} carry less than the half tail, so the cascodes starve")
        m13 = corner.diode(sizes.m13, branch_a)
        top_a = vdd - m13.vgs
        m15 = corner.diode(sizes.m15, branch_a, vdd - top_a)
        mirror = top_a - m15.vgs
        m11 = corner.at_current(sizes.m11, branch_a, mirror - v["fold_a"], v["fold_a"])
        m12 = corner.at_current(sizes.m12, branch_b, first - v["fold_b"], v["fold_b"])
        m14 = corner.at_gate(sizes.m14, m13.vgs, vdd - v["top_b"])
        m16 = corner.at_current(sizes.m16, m14.id, v["top_b"] - first, vdd - v["top_b"])
        m1 = corner.at_current(sizes.m1, half / sizes.m1.units, v["tail"] - v["fold_a"], vdd - v["tail"])
        m2 = corner.at_current(sizes.m2, half / sizes.m2.units, v["tail"] - v["fold_b"], vdd - v["tail"])
        found = {"tail": vin + m1.vgs, "fold_a": cascode_n - m11.vgs, "fold_b": cascode_n - m12.vgs,
                 "top_b": mirror + m16.vgs}
        return found, {"m5": m5, "m1": m1, "m2": m2, "m3": m3, "m4": m4, "m11": m11, "m12": m12,
                       "m13": m13, "m14": m14, "m15": m15, "m16": m16, "nodes": {"top_a": top_a, "mirror": mirror}}

    start = {"tail": vin + 0.3, "fold_a": cascode_n / 2, "fold_b": cascode_n / 2, "top_b": vdd - 0.3}
    found, stage = _settle("first stage", corner, step, start)
    nodes.update(stage.pop("nodes"))
    devices.update(stage)
    nodes.update(found)
    nodes.update({"bias_n": bias_n, "first": first, "out": vout})

    # The current into first from the top less the current out through m12 is made up by a differential
    # input, one pair side's gm per ampere. The PMOS junctions leak alike into both sides of the top, so
    # their currents cancel here and only their conductance on first is kept, in the loop. The bare stage
    # has inn on the output side, so its input moves the other way.
    surplus = devices["m14"].id - (devices["m4"].id - devices["m5"].id / 2)
    sense = -1 if sizes.output == "class_a" else 1
    error = sense * surplus / (devices["m2"].gm * sizes.m2.units)
    return {name: devices[name] for name in sizes.mos()}, nodes, error


@dataclass(frozen=True)
class Junction:
    """A PMOS drain junction per um of width: the current it drives into its node and its conductance."""
    current: float
    conductance: float


def leakage(corner):
    found = getattr(corner, "junction", None)
    if found is None:
        raise SizingError(f"no measured drain junction at {corner.name}")
    return found


def _junction_deck(process, temp):
    kit = simulate.kit_root() / "libs.tech/ngspice/models"
    width, fingers = JUNCTION_WIDTH_UM, 4
    return "\n".join([
        f"* PMOS drain junction at {process}, {temp:g} C",
        f".lib {kit}/cornerMOSlv.lib mos_{process}",
        f".temp {temp:g}",
        "vwell well 0 1.2",
        f"vdrain drain 0 {JUNCTION_BIAS_V['drain']}",
        f"vgate gate 0 {JUNCTION_BIAS_V['gate']}",
        f"xprobe drain gate drain well sg13_lv_pmos w={width:g}u l=1u ng={fingers}",
        ".control",
        "op",
        f"let current = -@n.xprobe.nsg13_lv_pmos[ijd] / {width:g}",
        f"let conductance = abs(@n.xprobe.nsg13_lv_pmos[gjd]) / {width:g}",
        "print current conductance",
        ".endc",
        ".end",
    ]) + "\n"


def _measure_junction(job):
    (process, temp), folder = job
    folder = simulate.prepare(folder)
    (folder / "deck.sp").write_text(_junction_deck(process, temp))
    values = simulate.printed_values(simulate.ngspice(folder))
    found = Junction(simulate.figure(values, "current"), simulate.figure(values, "conductance"))
    if found.current < 0 or found.conductance < 0:
        raise simulate.SimulationError(f"{folder}: the drain junction reads {found}, which a reverse-biased junction cannot")
    return found


def measure_junctions(corners, folder, jobs=1):
    """The PMOS drain junction per um at every (process, temperature) of the corners, one run each.
    The drain sits at the source's voltage, so that the channel carries nothing."""
    wanted = sorted({(corner.process, corner.temp) for corner in corners})
    work = [(key, Path(folder) / f"junction_{key[0]}_{key[1]:g}C") for key in wanted]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = list(pool.map(_measure_junction, work))
    return dict(zip(wanted, found))


def supply_current(iref, devices):
    """Current from vdd: the reference, the two bias legs, and the sinks and output sink, which carry the
    tail and the top branches."""
    found = iref + devices["m20"].id + devices["m22"].id + devices["m3"].id + devices["m4"].id
    return found + (devices["m7"].id if "m7" in devices else 0.0)


# Headroom

def tightest(devices):
    """The device of least VDS - VDSsat among those that are not diodes, as (name, slack in V)."""
    slacks = {name: bias.vds - bias.vdsat for name, bias in devices.items() if name not in DIODES}
    if not slacks:
        raise SizingError("no device to judge for headroom")
    for name, slack in slacks.items():
        if not math.isfinite(slack):
            raise SizingError(f"{name} has no finite VDS - VDSsat")
    name = min(slacks, key=slacks.get)
    return name, slacks[name]


def headroom(devices, margin=HEADROOM_V):
    """The tightest device as (name, slack in V), refused where its slack is below margin."""
    name, slack = tightest(devices)
    if slack < margin:
        bias = devices[name]
        raise SizingError(f"{name} has VDS {bias.vds:.3f} V against VDSsat {bias.vdsat:.3f} V, "
                          f"{1e3 * slack:.1f} mV where at least {1e3 * margin:.0f} mV is kept")
    return name, slack


# Small-signal loop

def loop_matrices(sizes, devices, cload, cc=None, junction=0.0):
    """Matrices of the buffer loop broken at the inn gate, with junction the conductance of m16's drain
    junction. In the class-A option the compensation capacitor runs from out to fold_b, so that its
    current reaches first through the cascode m12."""
    network = Network(NODES[sizes.output])
    drain = "first" if sizes.output == "class_a" else "out"
    inverting = ("inn", None) if sizes.output == "class_a" else (None, "inn")
    network.mos(devices["m1"], "fold_a", inverting[0], "tail", None, sizes.m1.units)
    network.mos(devices["m2"], "fold_b", inverting[1], "tail", None, sizes.m2.units)
    network.mos(devices["m5"], "tail", None, None, None)
    network.mos(devices["m3"], "fold_a", None, None, None)
    network.mos(devices["m4"], "fold_b", None, None, None)
    network.mos(devices["m11"], "mirror", None, "fold_a", None)
    network.mos(devices["m12"], drain, None, "fold_b", None)
    network.mos(devices["m13"], "top_a", "top_a", None, None)
    network.mos(devices["m14"], "top_b", "top_a", None, None)
    network.mos(devices["m15"], "mirror", "mirror", "top_a", None)
    network.mos(devices["m16"], drain, "mirror", "top_b", None)
    if junction > 0:
        network.resistor(drain, None, 1 / junction)
    if sizes.output == "class_a":
        network.mos(devices["m6"], "out", "first", None, None)
        network.mos(devices["m7"], "out", None, None, None)
        network.capacitor("out", "fold_b", cc)
    network.capacitor("out", None, cload + devices["m1"].cgg * sizes.m1.units)
    return network.matrices()


def capacitance(sizes, part):
    return part.capacitance(sizes.cc_side, sizes.cc_side) if sizes.output == "class_a" else None


def _matrices(sizes, devices, corner, cload, part):
    junction = leakage(corner).conductance * sizes.m16.width
    return loop_matrices(sizes, devices, cload, capacitance(sizes, part), junction)


def loop_gain(sizes, devices, corner, cload, part=None):
    return loop_response(_matrices(sizes, devices, corner, cload, corner.parts if part is None else part), FREQUENCIES)


def crossing_figures(sizes, devices, corner, cload, part=None):
    return crossing_of(_matrices(sizes, devices, corner, cload, corner.parts if part is None else part))


def output_resistance(sizes, devices, corner, cload):
    """Closed-loop output resistance at DC in the buffer connection, from the loop's conductance matrix
    with inn joined to out and a test current into out."""
    conductance, _, out = _matrices(sizes, devices, corner, cload, corner.parts)
    size = conductance.shape[0]
    closed = conductance[:, :size].copy()
    closed[:, out] += conductance[:, size]
    source = np.zeros(size)
    source[out] = 1.0
    return float(np.linalg.solve(closed, source)[out])


def fine_load_error(resistance, tracking):
    """Largest error of either buffer with the fine ladder between their outputs: the span divides
    between the ladder and the two output resistances, and the tracking error adds."""
    return FINE_SPAN_V / (FINE_LADDER_OHMS / resistance + 2) + tracking


# Hand equations

def unity_gain_estimate(gm1, farads):
    """gm1 / (2 pi C) in Hz: the crossing of a single stage into C, or of the class-A option into Cc."""
    return gm1 / (2 * math.pi * farads)


def folding_pole(devices, sizes):
    """gm12 / (2 pi C) at fold_b in Hz, with the capacitance of the pair's drain, the sink's drain and the
    cascode's source. The compensation capacitor is left out."""
    m2, m4, m12 = devices["m2"], devices["m4"], devices["m12"]
    node = m2.cgd * sizes.m2.units + m4.cgd + (m12.cgg - m12.cgd)
    return (m12.gm + m12.gmb) / (2 * math.pi * node)


def output_gain(devices, sizes):
    """DC gain of the first stage into its cascoded output resistance, gm1 (Rup || Rdown)."""
    m2, m4, m12, m14, m16 = (devices[name] for name in ("m2", "m4", "m12", "m14", "m16"))
    down = (m12.gm + m12.gmb) / m12.gds / (m4.gds + m2.gds * sizes.m2.units)
    up = (m16.gm + m16.gmb) / m16.gds / m14.gds
    return m2.gm * sizes.m2.units * down * up / (down + up)


# Mismatch

def offset_shares(sizes, devices):
    """Input-referred offset variances in V^2 of the pair, the sinks and the top mirror."""
    pair = devices["m1"]
    gm_pair = pair.gm * sizes.m1.units
    found = {}
    for share, name, units in (("pair", "m1", sizes.m1.units), ("sinks", "m3", 1), ("mirror", "m13", 1)):
        device, bias = getattr(sizes, name), devices[name]
        threshold, current = _side_variances(device, units)
        gm, side = bias.gm * units, bias.id * units
        if share == "pair":
            found[share] = 2 * (threshold + (side / gm_pair) ** 2 * current)
        else:
            found[share] = 2 * ((gm / gm_pair) ** 2 * threshold + (side / gm_pair) ** 2 * current)
    return found


def bias_spread(sizes, devices):
    """Variance of ln I of every mirror device from its own threshold and current-factor mismatch."""
    spread = {}
    for name in ("mb", "m5", "m20", "m21", "m22", "m3", "m4", "m7"):
        device = getattr(sizes, name)
        if device is None:
            continue
        threshold, current = _side_variances(device, 1)
        bias = devices[name]
        spread[name] = (bias.gm / bias.id) ** 2 * threshold + current
    return spread


def mismatch_shifts(sizes, devices):
    """Gate-voltage shifts of m5 against mb and of the NMOS mirrors against m21 at MISMATCH_SIGMAS. "slow"
    lowers the tail the most, which lowers the crossing. "fast" raises the tail against the NMOS mirrors
    the most, which raises the crossing against the folding and output poles."""
    spread = bias_spread(sizes, devices)
    slope = {name: devices[name].gm / devices[name].id for name in ("m5", "m21")}
    k = MISMATCH_SIGMAS
    tail = math.sqrt(spread["mb"] + spread["m5"])
    ratio = math.sqrt(spread["m5"] + spread["m20"] + spread["m21"])
    return {
        "slow": (-k * tail / slope["m5"], -k * spread["mb"] / tail / slope["m21"]),
        "fast": (k * spread["m5"] / ratio / slope["m5"], -k * (spread["m20"] + spread["m21"]) / ratio / slope["m21"]),
    }


def iq_sigma(sizes, devices):
    """Standard deviation of the supply current from the bias mirrors' mismatch; the reference is exact.
    The NMOS mirrors follow m20's current through m21, and the cascode leg follows m22's."""
    spread = bias_spread(sizes, devices)
    mirrored = [name for name in ("m3", "m4", "m7") if name in spread]
    nmos = sum(devices[name].id for name in mirrored)
    reference, cascode = devices["m20"].id, devices["m22"].id
    variance = ((reference + cascode + nmos) ** 2 * spread["mb"] + (reference + nmos) ** 2 * spread["m20"]
                + cascode ** 2 * spread["m22"] + nmos ** 2 * spread["m21"])
    variance += sum(devices[name].id ** 2 * spread[name] for name in mirrored)
    return math.sqrt(variance)


# Noise

def output_noise(sizes, devices, corner, gain):
    """Output noise in V rms over NOISE_BAND_HZ in the buffer connection, from the pair, the sinks and the
    top mirror. The cascodes, the output stage and the bias legs are left out: their noise reaches the
    input divided by a gain, or is common to both sides."""
    gm_pair = devices["m1"].gm * sizes.m1.units
    return closed_loop_noise(sizes, devices, corner, gain,
                             lambda gate: 2 * (gate("m1") / sizes.m1.units + (devices["m3"].gm / gm_pair) ** 2 * gate("m3")
                                               + (devices["m13"].gm / gm_pair) ** 2 * gate("m13")))


# Evaluation at one corner

@dataclass(frozen=True)
class Evaluation:
    """A design at one corner: the op point at each input, the devices in the "slow" and "fast" mismatch
    cases at vcm, the supply current's sigma and the least VDS - VDSsat of any of them."""
    points: dict
    shifted: dict
    iq_sigma: float
    slack: float


def cases_of(sizes, condition, operating_point, mismatch_shifts):
    """A topology's op point at every input, and its devices in each mismatch case at vcm."""
    corner, params = condition.corner, condition.params
    iref = params["ibias"]
    points = {side: operating_point(sizes, corner, params[side], iref) for side in INPUTS}
    shifted = {case: operating_point(sizes, corner, params["vcm"], iref, shifts)[0]
               for case, shifts in mismatch_shifts(sizes, points["vcm"][0]).items()}
    return points, shifted


def cases_at(condition, evaluation, places, figures_at):
    """[(case, figures)] of every input and both mismatch cases at each (place, part) of places, where
    figures_at(devices, part) reads the loop."""
    devices = [(side, evaluation.points[side][0]) for side in INPUTS] + list(evaluation.shifted.items())
    found = []
    for place, part in places:
        for case, biased in devices:
            where = f"{case} {condition.params[case]:g} V" if case in INPUTS else f"{case} mismatch"
            label = f"{condition.corner.name}, {place}, {where}"
            found.append((label, figures_at(biased, part)))
    return found


def evaluate_corner(sizes, condition):
    points, shifted = cases_of(sizes, condition, operating_point, mismatch_shifts)
    slacks = [tightest(found)[1] for found, _, _ in points.values()] + [tightest(found)[1] for found in shifted.values()]
    return Evaluation(points, shifted, iq_sigma(sizes, points["vcm"][0]), min(slacks))


def evaluate(sizes, conditions):
    return {condition.corner.name: evaluate_corner(sizes, condition) for condition in conditions}


def crossings(sizes, corner):
    """The capacitor corners that move the loop, each with one measured part, or the corner's own part
    where there is no capacitor. The folded loop holds no resistor, so crossings that differ in res alone
    give the same loop and are read once."""
    if sizes.output == "bare":
        return {corner.corner.cap: corner.parts}
    found = {}
    for (_, cap), part in corner.crossings.items():
        found.setdefault(cap, part)
    return found


def loop_cases(sizes, condition, evaluation, crossing_only=False):
    """Loop figures of one corner as [(case, figures)], every input and both mismatch cases at every
    corner of the capacitor. With crossing_only, only the crossings of the largest capacitance."""
    corner, cload = condition.corner, condition.params["cload"]
    found = list(crossings(sizes, corner).items())
    if crossing_only and sizes.output == "class_a":
        largest = max(capacitance(sizes, part) for _, part in found)
        found = [(cap, part) for cap, part in found if capacitance(sizes, part) == largest]
    places = [(f"cap {cap}", part) for cap, part in found]
    return cases_at(condition, evaluation, places, lambda biased, part: crossing_figures(sizes, biased, corner, cload, part))


def refusals(evaluation):
    """What the headroom rule says of each input and mismatch case that it refuses."""
    cases = {side: devices for side, (devices, _, _) in evaluation.points.items()}
    cases.update({f"{case} mismatch": devices for case, devices in evaluation.shifted.items()})
    found = {}
    for case, devices in cases.items():
        try:
            headroom(devices)
        except SizingError as refusal:
            found[case] = str(refusal)
    return found


def predict_corner(sizes, condition):
    corner, params = condition.corner, condition.params
    iref, cload = params["ibias"], params["cload"]
    evaluation = evaluate_corner(sizes, condition)
    devices = evaluation.points["vcm"][0]
    gain = loop_gain(sizes, devices, corner, cload)
    figures = loop_figures(gain)
    shares = offset_shares(sizes, devices)
    errors = {side: evaluation.points[side][2] for side in ("vin_lo", "vin_hi")}
    tracking = max(abs(error) for error in errors.values())
    resistance = max(output_resistance(sizes, evaluation.points[side][0], corner, cload) for side in INPUTS)
    iq = supply_current(iref, devices)
    cases = loop_cases(sizes, condition, evaluation)
    limits = {side: {name: {"vds": _significant(bias.vds, 4), "vdsat": _significant(bias.vdsat, 4)}
                     for name, bias in evaluation.points[side][0].items()} for side in ("vin_lo", "vin_hi")}
    least = min((tightest(evaluation.points[side][0]) + (side,) for side in INPUTS), key=lambda entry: entry[1])
    return {
        "figures": {
            "op.iq_ua": iq * 1e6,
            "loop.gain_db": figures["gain_db"],
            "loop.ugb_khz": figures["ugb_khz"],
            "loop.pm_deg": figures["pm_deg"],
            "offset.vos_mv": math.sqrt(sum(shares.values())) * 1e3,
            "track.err_lo_mv": errors["vin_lo"] * 1e3,
            "track.err_hi_mv": errors["vin_hi"] * 1e3,
            "track.err_mv": tracking * 1e3,
            "noise.vn_uv": output_noise(sizes, devices, corner, gain) * 1e6,
            "fine_load.err_mv": fine_load_error(resistance, tracking) * 1e3,
        },
        "devices": devices,
        "bounds": bounds([(case, figures, figures) for case, figures in cases], iq - MISMATCH_SIGMAS * evaluation.iq_sigma,
                         iq + MISMATCH_SIGMAS * evaluation.iq_sigma, "the bias mirrors"),
        "iq_sigma_ua": evaluation.iq_sigma * 1e6,
        "offset_mv": {share: math.sqrt(variance) * 1e3 for share, variance in shares.items()},
        "output_resistance_ohm": resistance,
        "folding_pole_mhz": folding_pole(devices, sizes) / 1e6,
        "first_stage_gain_db": 20 * math.log10(output_gain(devices, sizes)),
        "headroom": limits,
        "tightest": {"device": least[0], "slack_mv": least[1] * 1e3, "input": least[2]},
        "refusals": refusals(evaluation),
        "nodes": evaluation.points["vcm"][1],
    }


# Sizing

def _pair_candidates():
    pairs = [Mos(PMOS, finger, length, fingers, PAIR_UNITS)
             for finger in PAIR_FINGER_UM for length in PAIR_LENGTH_UM for fingers in PAIR_FINGERS]
    return sorted(pairs, key=lambda device: (device.area, -device.length))


def _mirror_candidates():
    mirrors = [Mos(PMOS, finger, length, fingers)
               for finger in MIRROR_FINGER_UM for length in MIRROR_LENGTH_UM for fingers in MIRROR_FINGERS]
    return sorted(mirrors, key=lambda device: (device.area, -device.length))


def base_sizes(output, tail_units, sink_units, output_units):
    """A design with the given unit counts and the middle of every geometry range."""
    cascode_n = Mos(NMOS, *NMOS_CASCODES[2])
    cascode_p = Mos(PMOS, *PMOS_CASCODES[-1])
    mirror = Mos(PMOS, MIRROR_FINGER_UM[1], MIRROR_LENGTH_UM[0], MIRROR_FINGERS[-1])
    pair = Mos(PMOS, 1.0, 2.0, 1, PAIR_UNITS)
    diode = Mos(NMOS, BIAS_DIODE_FINGER_UM[0], BIAS_DIODE_LENGTH_UM[-1])
    sizes = Sizes(output=output, mb=pmos_unit(REFERENCE_FINGERS), m5=pmos_unit(tail_units), m1=pair, m2=pair,
                  m3=nmos_unit(sink_units), m4=nmos_unit(sink_units), m11=cascode_n, m12=cascode_n,
                  m13=mirror, m14=mirror, m15=cascode_p, m16=cascode_p,
                  m20=pmos_unit(NMOS_LEG_FINGERS), m21=nmos_unit(NMOS_REFERENCE_FINGERS),
                  m22=pmos_unit(CASCODE_LEG_FINGERS[-1]), m23=diode)
    if output == "class_a":
        sizes = replace(sizes, m6=Mos(PMOS, OUTPUT_FINGER_UM[0], OUTPUT_LENGTH_UM[-1], 2), m7=nmos_unit(output_units), cc_side=20.0)
    return sizes


def least_slack(sizes, conditions):
    """The least VDS - VDSsat of any device that is not a diode, at every corner and input, or -inf where
    the design leaves the tables or does not settle."""
    failed, slacks = _headroom_score(sizes, conditions)
    return slacks[0] if failed == 0 else -math.inf


def _headroom_score(sizes, conditions):
    """(minus the op points that fail, every device's least VDS - VDSsat in rising order). Compared as a
    tuple, a choice that mends one tight device without harming a tighter one scores higher, so that the
    search can mend several tight devices one after another and climb out of a start that leaves the
    tables at some corners. Only the ends of the input range are read, because the input moves the
    tail and the pair's drain voltage one way."""
    kept = conditions[0].corner.__dict__.setdefault("folded_scores", {})
    if sizes not in kept:
        kept[sizes] = _score(sizes, conditions)
    return kept[sizes]


def _score(sizes, conditions):
    failed, least = 0, {}
    for condition in conditions:
        for side in ("vin_lo", "vin_hi"):
            try:
                devices = operating_point(sizes, condition.corner, condition.params[side], condition.params["ibias"])[0]
            except (TableError, SizingError):
                failed += 1
                continue
            for name, bias in devices.items():
                if name not in DIODES:
                    least[name] = min(least.get(name, math.inf), bias.vds - bias.vdsat)
    return -failed, tuple(sorted(least.values())) or (-math.inf,)


def centre(sizes, conditions, passes=CENTRING_PASSES):
    """The cascodes, both cascode bias diodes and the output device, each chosen in turn for the most
    headroom at the worst corner and input. A second pass settles the choices against each other."""
    choices = {
        "cascode_n": [{"m11": Mos(NMOS, *shape), "m12": Mos(NMOS, *shape)} for shape in NMOS_CASCODES],
        "cascode_p": [{"m15": Mos(PMOS, *shape), "m16": Mos(PMOS, *shape)} for shape in PMOS_CASCODES],
        "mirror": [{"m13": mirror, "m14": mirror} for mirror in _mirror_candidates()],
        "m23": [{"m23": replace(sizes.m23, finger=finger, length=length), "m22": pmos_unit(fingers)}
                for finger in BIAS_DIODE_FINGER_UM for length in BIAS_DIODE_LENGTH_UM for fingers in CASCODE_LEG_FINGERS],
    }
    if sizes.output == "class_a":
        choices["m6"] = [{"m6": Mos(PMOS, finger, length, fingers)}
                         for finger in OUTPUT_FINGER_UM for length in OUTPUT_LENGTH_UM for fingers in (1, 2)]
    best = _headroom_score(sizes, conditions)
    for _ in range(passes):
        start = sizes
        for options in choices.values():
            for option in options:
                candidate = replace(sizes, **option)
                score = _headroom_score(candidate, conditions)
                if score > best:
                    sizes, best = candidate, score
        if sizes == start:
            break
    return sizes, (best[1][0] if best[0] == 0 else -math.inf)


def first_stage(sizes, conditions, offset_target, crossing=0.0):
    """The top mirror and the pair of least area that meet the offset target with the sinks, at the
    currents of the given design. Each is looked up apart, at the design's own op point, because each
    moves the other's bias by little. For the bare stage the pair must also give gm1 = 2 pi f CL at the
    crossing f at every corner."""
    references = []
    for condition in conditions:
        try:
            devices = operating_point(sizes, condition.corner, condition.params["vcm"], condition.params["ibias"])[0]
        except (TableError, SizingError):
            return None
        references.append((condition.corner, devices))

    def worst(pair, mirror):
        found = 0.0
        for (corner, devices), condition in zip(references, conditions):
            try:
                unit = corner.at_current(pair, devices["m1"].id, devices["m1"].vds, devices["m1"].vsb)
                top = corner.diode(mirror, devices["m13"].id)
            except TableError:
                return math.inf
            if unit.gm * pair.units < 2 * math.pi * crossing * condition.params["cload"]:
                return math.inf
            shares = offset_shares(replace(sizes, m1=pair, m13=mirror), {**devices, "m1": unit, "m13": top})
            found = max(found, math.sqrt(sum(shares.values())))
        return found

    # A mirror may not take the headroom below the margin, or below what the design has where it is
    # already short of the margin.
    floor = min(HEADROOM_V, least_slack(sizes, conditions))
    for mirror in _mirror_candidates():
        for pair in _pair_candidates():
            if worst(pair, mirror) <= offset_target:
                candidate = replace(sizes, m1=pair, m2=pair, m13=mirror, m14=mirror)
                if least_slack(candidate, conditions) >= floor:
                    return candidate
                break
    return None


def with_headroom(sizes, conditions):
    """The design as it is where it keeps the headroom margin, or centred again in one pass. Its
    headroom is judged with the rows."""
    if least_slack(sizes, conditions) >= HEADROOM_V:
        return sizes
    return centre(sizes, conditions, passes=1)[0]


def with_counts(sizes, tail_units, sink_units, output_units):
    sizes = replace(sizes, m5=pmos_unit(tail_units), m3=nmos_unit(sink_units), m4=nmos_unit(sink_units))
    return replace(sizes, m7=nmos_unit(output_units)) if sizes.output == "class_a" else sizes


def assemble(conditions, goals, sizes, offset_target):
    """A whole design from its unit counts: headroom kept, the pair and the top mirror from the offset
    target, and for the class-A option Cc from the slowest crossing."""
    sizes = with_headroom(sizes, conditions)
    crossing = goals["ugb"].minimum * 1e3 if sizes.output == "bare" else 0.0
    sizes = first_stage(sizes, conditions, offset_target, crossing)
    if sizes is None:
        raise SizingError("no pair and top mirror meet the offset target with headroom")
    sizes = with_headroom(sizes, conditions)
    evaluations = evaluate(sizes, conditions)
    if sizes.output == "class_a":
        # Cc from gm1 at the slowest corner, tail current low by the mismatch allowance and the largest
        # capacitance, then corrected from the predicted slowest crossing.
        wanted = goals["ugb"].minimum * 1e3
        side = min(_capacitor_side(part, unity_gain_estimate(evaluations[condition.corner.name].shifted["slow"]["m1"].gm
                                                             * sizes.m1.units, wanted))
                   for condition in conditions for part in condition.corner.crossings.values())
        sizes = replace(sizes, cc_side=snap(side))
        for _ in range(CAPACITOR_STEPS):
            loops = loop_everywhere(sizes, conditions, evaluations, crossing_only=True)
            slowest = min(figures["ugb_khz"] for cases in loops.values() for _, figures in cases) * 1e3
            side = sizes.cc_side * math.sqrt(slowest / wanted)
            sizes = replace(sizes, cc_side=round(math.floor(side / GRID_UM) * GRID_UM, 2))
    return sizes, evaluations, loop_everywhere(sizes, conditions, evaluations)


def loop_everywhere(sizes, conditions, evaluations, crossing_only=False):
    return {condition.corner.name: loop_cases(sizes, condition, evaluations[condition.corner.name], crossing_only)
            for condition in conditions}


def shortfalls(sizes, conditions, evaluations, loops, limits):
    """Each row's worst predicted figure against its targets, as a signed share (negative misses). iq is
    read at MISMATCH_SIGMAS of the bias mirrors either way, and the other figures at every case."""
    worst = {"iq": [], "dc_gain": [], "ugb": [], "phase_margin": [], "tracking": [], "fine_load": [], "headroom": []}
    for condition in conditions:
        name = condition.corner.name
        evaluation = evaluations[name]
        iq = supply_current(condition.params["ibias"], evaluation.points["vcm"][0])
        spread = MISMATCH_SIGMAS * evaluation.iq_sigma
        worst["iq"].append(((iq - spread) * 1e6, (iq + spread) * 1e6))
        tracking = max(abs(evaluation.points[side][2]) for side in ("vin_lo", "vin_hi"))
        resistance = max(output_resistance(sizes, evaluation.points[side][0], condition.corner, condition.params["cload"])
                         for side in INPUTS)
        fine_load, slack = fine_load_error(resistance, tracking) * 1e3, evaluation.slack * 1e3
        worst["tracking"].append((tracking * 1e3, tracking * 1e3))
        worst["fine_load"].append((fine_load, fine_load))
        worst["headroom"].append((slack, slack))
        for _, figures in loops[name]:
            for row, key in (("dc_gain", "gain_db"), ("ugb", "ugb_khz"), ("phase_margin", "pm_deg")):
                worst[row].append((figures[key], figures[key]))
    return signed_shares(worst, limits)


def goals_for(rows, output, margins=True):
    """The Miller sizer's targets, the headroom margin in mV, and for the class-A option the fine ladder's
    load on the tracking limit."""
    found = targets(rows, margins, UGB_MARGIN, PHASE_MARGIN_DEG)
    found["headroom"] = Target(minimum=HEADROOM_V * 1e3)
    if output == "class_a" and "tracking" in rows:
        found["fine_load"] = Target(maximum=rows["tracking"].maximum * (1 - (FINE_LOAD_MARGIN if margins else 0)))
    return found


def nominal_current(iref, sizes):
    unit_p, unit_n = iref / sizes.mb.fingers, iref / sizes.mb.fingers * sizes.m20.fingers / sizes.m21.fingers
    nmos = 2 * sizes.m3.fingers + (sizes.m7.fingers if sizes.m7 else 0)
    return iref + unit_p * (sizes.m20.fingers + sizes.m22.fingers) + unit_n * nmos


def search(conditions, rows, output, jobs=1):
    """Every tail, sink and output count whose nominal current fits the iq row and whose branch carries at
    least BRANCH_SHARE of the half tail. Counts are tried in order of nominal current, a batch at a time,
    and the least current at which some design holds every row with margin gives the design of least
    area there."""
    goals, limits = goals_for(rows, output), goals_for(rows, output, margins=False)
    offset_target = rows["offset_sigma"].maximum * 1e-3 / OFFSET_MARGIN
    iref = conditions[0].params["ibias"]
    outputs = OUTPUT_UNITS if output == "class_a" else (None,)
    reference, _ = centre(base_sizes(output, *REFERENCE_COUNTS[output]), conditions)
    least_tail = least_tail_current(conditions, rows) if output == "bare" else 0.0
    candidates = []
    for tail in TAIL_UNITS:
        for sink in SINK_UNITS:
            for count in outputs:
                sizes = with_counts(reference, tail, sink, count)
                unit_p = iref / sizes.mb.fingers
                half = sizes.m5.fingers / 2 * unit_p
                branch = sizes.m3.fingers * unit_p * sizes.m20.fingers / sizes.m21.fingers - half
                current = nominal_current(iref, sizes)
                if branch < BRANCH_SHARE[output] * half or 2 * half < least_tail or current > rows["iq"].maximum * 1e-6:
                    continue
                candidates.append((round(current * 1e9, 3), sizes))
    if not candidates:
        raise SizingError("no unit count of the folded cascode fits the iq row")
    candidates.sort(key=lambda entry: entry[0])

    global _SEARCH
    _SEARCH = (conditions, goals, limits, offset_target)
    tried = []
    pool = ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("fork")) if jobs > 1 else None
    try:
        for group in batches(candidates):
            tasks = [sizes for _, sizes in group]
            found = list(pool.map(_try_candidate, tasks)) if pool else [_try_candidate(task) for task in tasks]
            found = [(current, entry) for (current, _), entry in zip(group, found) if entry is not None]
            tried += [entry for _, entry in found]
            passing = [(current, entry) for current, entry in found if min(entry[1].values()) >= 0]
            if passing:
                least = min(current for current, _ in passing)
                return min((entry for current, entry in passing if current == least),
                           key=lambda entry: area_estimate(entry[0]))[0], len(tried)
    finally:
        if pool:
            pool.shutdown()
    if not tried:
        raise SizingError("no folded-cascode candidate stays inside the device tables and the headroom rule at every corner")
    return max(tried, key=lambda entry: (min(entry[2].values()) >= 0, min(entry[1].values())))[0], len(tried)


def batches(candidates):
    """Candidates in runs of at least BATCH, each run ending with a whole level of nominal current, so
    that the design found does not depend on the number of workers."""
    first = 0
    while first < len(candidates):
        last = min(first + BATCH, len(candidates))
        while last < len(candidates) and candidates[last][0] == candidates[last - 1][0]:
            last += 1
        yield candidates[first:last]
        first = last


def least_tail_current(conditions, rows):
    """The tail that a single stage needs at the least for the ugb row with its pair in weak inversion,
    2 n UT 2 pi f CL at the hottest corner."""
    wanted = rows["ugb"].minimum * 1e3
    found = []
    for condition in conditions:
        slope = _weak_inversion_slope(condition.corner)
        found.append(2 * slope * 2 * math.pi * wanted * condition.params["cload"])
    return max(found)


# Set by search before its workers fork, so that the tables are not pickled for every candidate.
_SEARCH = None


def _try_candidate(sizes):
    conditions, goals, limits, offset_target = _SEARCH
    try:
        sizes, evaluations, loops = assemble(conditions, goals, sizes, offset_target)
    except (TableError, SizingError):
        return None
    return sizes, shortfalls(sizes, conditions, evaluations, loops, goals), shortfalls(sizes, conditions, evaluations, loops, limits)


# Area. The folded cascode has no layout, so its area is scaled from the first layout of the Miller buffer,
# which drew a 2034 um2 bounding box for 59 um2 of gate and a 441 um2 capacitor.
AREA_PER_GATE = 4.0
AREA_PER_DEVICE_UM2 = 80.0
AREA_CAPACITOR_RING_UM = 3.0


def area_estimate(sizes):
    gates = sum(device.area for device in sizes.mos().values())
    devices = sum(device.units for device in sizes.mos().values())
    capacitor = (sizes.cc_side + 2 * AREA_CAPACITOR_RING_UM) ** 2 if sizes.cc_side else 0.0
    return AREA_PER_GATE * gates + AREA_PER_DEVICE_UM2 * devices + capacitor


# Physical bound on current

def iq_bound(conditions, rows):
    """Least current any single-stage buffer could draw for the ugb row: the reference and the least tail,
    whose one side drives the load."""
    return conditions[0].params["ibias"] + least_tail_current(conditions, rows)


# Design point

def size(specification, tables_folder, scratch, jobs=1, output="class_a"):
    """The design point of the folded-cascode buffer for a specification, as a dict ready for JSON."""
    if output not in OUTPUTS:
        raise SizingError(f"unknown output option {output!r}; known: {', '.join(OUTPUTS)}")
    rows = {row.name: row for row in specification.rows}
    for needed in ("iq", "ugb", "offset_sigma", "tracking"):
        if needed not in rows:
            raise SizingError(f"{specification.path}: the folded-cascode sizer needs the row {needed!r}")
    conditions = conditions_of(specification, tables_folder, scratch, jobs)
    junctions = measure_junctions(specification.corners, scratch, jobs)
    for condition in conditions:
        condition.corner.junction = junctions[(condition.corner.corner.process, condition.corner.corner.temp)]
    sizes, tried = search(conditions, rows, output, jobs)
    return design_point(specification, sizes, conditions, rows, tried)


def _cell(specification, output):
    stem = specification.path.stem
    return f"{stem}_folded" if output == "class_a" else f"{stem}_bare_folded"


def design_point(specification, sizes, conditions, rows, tried):
    predicted = {condition.corner.name: predict_corner(sizes, condition) for condition in conditions}
    area = area_estimate(sizes)
    bound = iq_bound(conditions, rows)

    summary, misses = row_summary(rows, predicted, area)
    least = min(({**entry["tightest"], "corner": name} for name, entry in predicted.items()), key=lambda entry: entry["slack_mv"])
    refused = {f"{name}, {case}": refusal for name, entry in predicted.items() for case, refusal in entry["refusals"].items()}
    if refused:
        misses.append("headroom")

    corners = {}
    for name, entry in predicted.items():
        corners[name] = {
            **corner_entry(entry),
            "headroom": entry["headroom"],
            "tightest": {"device": entry["tightest"]["device"], "slack_mv": _significant(entry["tightest"]["slack_mv"], 4),
                         "input": entry["tightest"]["input"]},
            "nodes_v": {node: _significant(value, 5) for node, value in entry["nodes"].items()},
            "iq_sigma_ua": _significant(entry["iq_sigma_ua"], 4),
            "offset_mv": {share: _significant(value, 4) for share, value in entry["offset_mv"].items()},
            "output_resistance_ohm": _significant(entry["output_resistance_ohm"], 4),
            "folding_pole_mhz": _significant(entry["folding_pole_mhz"], 4),
            "first_stage_gain_db": _significant(entry["first_stage_gain_db"], 4),
        }

    def worst_of(values, greatest):
        corner = (max if greatest else min)(values, key=values.get)
        return {"value": _significant(values[corner], 4), "corner": corner}

    iref = conditions[0].params["ibias"]
    unit_p = iref / sizes.mb.fingers
    unit_n = unit_p * sizes.m20.fingers / sizes.m21.fingers
    worst_iq = max(entry["figures"]["op.iq_ua"] for entry in predicted.values())
    devices = {name: _device_entry(device) for name, device in sizes.mos().items()}
    if sizes.output == "class_a":
        devices["cc"] = {"model": "cap_cmim", "w": sizes.cc_side, "l": sizes.cc_side}
    currents = {"reference": iref, "tail": unit_p * sizes.m5.fingers, "nmos_reference": unit_p * sizes.m20.fingers,
                "cascode_leg": unit_p * sizes.m22.fingers, "sink": unit_n * sizes.m3.fingers}
    if sizes.m7:
        currents["output"] = unit_n * sizes.m7.fingers
    return {
        "cell": _cell(specification, sizes.output),
        "topology": "folded" if sizes.output == "class_a" else "folded_bare",
        "specification": specification.path.as_posix(),
        "origin": (f"Sized by bowbuffer_sizer.folded from {specification.path.as_posix()} and the device tables, "
                   f"by hand equations in gm/ID form; {tried} candidate designs were predicted at every corner."),
        "devices": devices,
        "currents_na": {name: _significant(value * 1e9) for name, value in currents.items()},
        "rows": summary,
        "misses": misses,
        "predictions": {
            "corners": corners,
            "headroom_margin_mv": HEADROOM_V * 1e3,
            "tightest_headroom": {**least, "slack_mv": _significant(least["slack_mv"], 4)},
            "headroom_refused": refused,
            "fine_load_mv": worst_of({name: entry["figures"]["fine_load.err_mv"] for name, entry in predicted.items()}, True),
            "area_um2": _significant(area, 4),
            "iq_bound_ua": _significant(bound * 1e6, 4),
            "iq_to_bound": _significant(worst_iq / (bound * 1e6), 4),
        },
    }


def sizes_of(point):
    """The sizes of a folded design point read by design.load."""
    output = {"folded": "class_a", "folded_bare": "bare"}.get(point.topology)
    if output is None:
        raise SizingError(f"{point.path}: topology {point.topology} is not a folded cascode")
    found = {}
    for device in point.devices:
        if device.family == "mos":
            found[device.name] = Mos(device.model, round(device.w / device.fingers, 2), device.l, device.fingers, device.units)
    cc = point.device("cc").w if output == "class_a" else None
    return Sizes(output=output, cc_side=cc, **found)
