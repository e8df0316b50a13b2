from dataclasses import dataclass

PORTS = ("vdd", "vss", "ibias", "inp", "inn", "out")

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAPACITOR_MODELS = ("cap_cmim",)
RESISTOR_MODELS = ("rhigh", "rppd")


@dataclass(frozen=True)
class Role:
    name: str
    kind: str
    nets: tuple
    about: str


# Pin order of each kind: MOS d g s b, capacitor plus minus, resistor 1 2 bulk.
# The input pair is split into units so the layout can draw them as ABBA.
MILLER = (
    Role("mb", "sg13_lv_pmos", ("ibias", "ibias", "vdd", "vdd"), "bias diode fed by the ibias sink"),
    Role("m5", "sg13_lv_pmos", ("tail", "ibias", "vdd", "vdd"), "tail current source"),
    Role("m7", "sg13_lv_pmos", ("out", "ibias", "vdd", "vdd"), "second-stage current source"),
    Role("m1", "sg13_lv_pmos", ("mirror", "inn", "tail", "vdd"), "input pair, inverting side"),
    Role("m2", "sg13_lv_pmos", ("first", "inp", "tail", "vdd"), "input pair, non-inverting side"),
    Role("m3", "sg13_lv_nmos", ("mirror", "mirror", "vss", "vss"), "load mirror diode"),
    Role("m4", "sg13_lv_nmos", ("first", "mirror", "vss", "vss"), "load mirror output"),
    Role("m6", "sg13_lv_nmos", ("out", "first", "vss", "vss"), "second-stage common source"),
    Role("cc", "cap_cmim", ("out", "zero"), "Miller capacitor, top plate on out"),
    Role("rz", "rppd", ("first", "zero", "vss"), "nulling resistor"),
)


def _folded(output):
    """Roles of the folded cascode; drain is the net where the two cascodes meet."""
    drain = "first" if output else "out"

    # The output side inverts. With the class-A stage after it, inp drives that side, and alone, inn.
    gates = ("inn", "inp") if output else ("inp", "inn")
    roles = (
        Role("mb", "sg13_lv_pmos", ("ibias", "ibias", "vdd", "vdd"), "bias diode fed by the ibias sink"),
        Role("m5", "sg13_lv_pmos", ("tail", "ibias", "vdd", "vdd"), "tail current source"),
        Role("m1", "sg13_lv_pmos", ("fold_a", gates[0], "tail", "vdd"), "input pair, mirror side"),
        Role("m2", "sg13_lv_pmos", ("fold_b", gates[1], "tail", "vdd"), "input pair, output side"),
        Role("m3", "sg13_lv_nmos", ("fold_a", "bias_n", "vss", "vss"), "folding sink, mirror side"),
        Role("m4", "sg13_lv_nmos", ("fold_b", "bias_n", "vss", "vss"), "folding sink, output side"),
        Role("m11", "sg13_lv_nmos", ("mirror", "cascode_n", "fold_a", "vss"), "NMOS cascode, mirror side"),
        Role("m12", "sg13_lv_nmos", (drain, "cascode_n", "fold_b", "vss"), "NMOS cascode, output side"),
        Role("m13", "sg13_lv_pmos", ("top_a", "top_a", "vdd", "vdd"), "top mirror diode"),
        Role("m14", "sg13_lv_pmos", ("top_b", "top_a", "vdd", "vdd"), "top mirror output"),
        Role("m15", "sg13_lv_pmos", ("mirror", "mirror", "top_a", "vdd"), "PMOS cascode diode, mirror side"),
        Role("m16", "sg13_lv_pmos", (drain, "mirror", "top_b", "vdd"), "PMOS cascode, output side"),
        Role("m20", "sg13_lv_pmos", ("bias_n", "ibias", "vdd", "vdd"), "current source of the NMOS reference"),
        Role("m21", "sg13_lv_nmos", ("bias_n", "bias_n", "vss", "vss"), "NMOS reference diode"),
        Role("m22", "sg13_lv_pmos", ("cascode_n", "ibias", "vdd", "vdd"), "current source of the NMOS cascode bias"),
        Role("m23", "sg13_lv_nmos", ("cascode_n", "cascode_n", "vss", "vss"), "NMOS cascode bias diode"),
    )
    if output:
        roles += (
            Role("m6", "sg13_lv_pmos", ("out", "first", "vdd", "vdd"), "class-A output, common source"),
            Role("m7", "sg13_lv_nmos", ("out", "bias_n", "vss", "vss"), "class-A output current sink"),
            Role("cc", "cap_cmim", ("out", "fold_b"), "compensation capacitor from out to the cascode source, top plate on out"),
        )
    return roles


FOLDED = _folded(output=True)
FOLDED_BARE = _folded(output=False)

TOPOLOGIES = {"miller": MILLER, "folded": FOLDED, "folded_bare": FOLDED_BARE}


def kind_family(model):
    if model in MOS_MODELS:
        return "mos"
    if model in CAPACITOR_MODELS:
        return "capacitor"
    if model in RESISTOR_MODELS:
        return "resistor"
    return None
