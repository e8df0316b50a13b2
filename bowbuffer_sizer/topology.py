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

TOPOLOGIES = {"miller": MILLER}


def kind_family(model):
    if model in MOS_MODELS:
        return "mos"
    if model in CAPACITOR_MODELS:
        return "capacitor"
    if model in RESISTOR_MODELS:
        return "resistor"
    return None
