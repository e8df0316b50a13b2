from pathlib import Path

import pytest

from bowbuffer_sizer import simulate, tables

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
PROCESS, TEMP = "tt", 27

MODELS = pytest.mark.parametrize("model", tables.MODELS)


def load(model):
    return tables.load_for(TABLES, model, PROCESS, TEMP)


def deck(model, vgs, vds, vsb, width, length, fingers, control):
    """One device with its source at 0 and DC sources on gate, drain and bulk; control lines follow."""
    models = simulate.kit_root() / "libs.tech/ngspice/models"
    polarity = tables.polarity(model)
    lines = [
        f"* {model} against its table",
        f".lib {models}/cornerMOSlv.lib mos_{PROCESS}",
        f".temp {TEMP:g}",
        f"vgate gate 0 dc {polarity * vgs:.9g} ac 0",
        f"vdrain drain 0 dc {polarity * vds:.9g} ac 0",
        f"vbulk bulk 0 dc {-polarity * vsb:.9g} ac 0",
        f"xm drain gate 0 bulk {model} w={width:g}u l={length:g}u ng={fingers}",
        ".control",
        "set numdgt=10",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(folder, text):
    folder = simulate.prepare(folder)
    (folder / "deck.sp").write_text(text)
    return simulate.printed_values(simulate.ngspice(folder))


def drain_current(model, name):
    """Magnitude of the current from source to drain, printed as name."""
    return [f"let {name} = {-tables.polarity(model)} * i(vdrain)", f"print {name}"]


def gate_capacitance(name, frequency=1e6):
    """Cgg from the gate current at one frequency with only the gate driven."""
    return [
        "alter vgate acmag=1",
        f"ac lin 1 {frequency:g} {frequency:g}",
        f"let {name} = -imag(i(vgate)) / (2 * pi * {frequency:g})",
        f"print {name}",
        "alter vgate acmag=0",
    ]


def device(model, quantities):
    """Operating-point values that the model reports, printed under their own names."""
    lines = []
    for quantity in quantities:
        lines += [f"let {quantity} = @n.xm.n{model}[{quantity}]", f"print {quantity}"]
    return lines


class Comparison:
    """Table values against simulated ones; every figure is recorded before any is judged."""

    def __init__(self, record_property):
        self.record = record_property
        self.failures = []

    def relative(self, name, table, simulated, tolerance):
        error = table / simulated - 1
        self._keep(name, table, simulated, error, abs(error) <= tolerance, f"{error:+.2%}, limit {tolerance:.0%}")

    def absolute(self, name, table, simulated, tolerance, unit):
        error = table - simulated
        self._keep(name, table, simulated, error, abs(error) <= tolerance, f"{error:+.4g} {unit}, limit {tolerance:g} {unit}")

    def _keep(self, name, table, simulated, error, passed, text):
        self.record(f"{name}_table", table)
        self.record(f"{name}_simulated", simulated)
        self.record(f"{name}_error", error)
        if not passed:
            self.failures.append(f"{name}: table {table:.5g}, simulated {simulated:.5g}, error {text}")

    def check(self):
        assert not self.failures, "; ".join(self.failures)


@MODELS
def test_ft_matches_current_gain(tmp_path, record_property, model):
    length, vds, vsb, finger = 0.5, 0.6, 0.0, 1.0
    point = load(model).lookup(length, vds, vsb, finger, gm_id=15)
    frequency = point.ft / 10

    # Read fT as f * |h21| on the 20 dB/decade slope, because at the unity crossing the drain
    # transcapacitance adds to the drain current and the crossing reads 7 to 8 % high.
    control = [
        "alter vgate acmag=1",
        f"ac lin 1 {frequency:.9g} {frequency:.9g}",
        f"let ft = {frequency:.9g} * abs(i(vdrain) / i(vgate))",
        "print ft",
        f"ac dec 100 {frequency:.9g} {100 * frequency:.9g}",
        "let gain = abs(i(vdrain) / i(vgate))",
        "meas ac crossing when gain=1",
    ]
    values = run(tmp_path / "ft", deck(model, point.vgs, vds, vsb, finger, length, 1, control))

    record_property("vgs", point.vgs)
    record_property("crossing_hz", simulate.figure(values, "crossing"))
    comparison = Comparison(record_property)
    comparison.relative("ft_hz", point.ft, simulate.figure(values, "ft"), 0.10)
    comparison.check()


@MODELS
def test_four_fingers_scale_by_four(tmp_path, record_property, model):
    length, vds, vsb, vgs = 0.5, 0.3, 0.15, 0.4
    point = load(model).curve(length, vds, vsb, finger_width=1.0, fingers=4).at_vgs(vgs)

    control = [
        "op", *drain_current(model, "current"), *gate_capacitance("cgg"),
        "alter vdrain acmag=1",
        "ac lin 1 1e6 1e6",
        "let cgd = imag(i(vgate)) / (2 * pi * 1e6)",
        "print cgd",
    ]
    values = run(tmp_path / "fingers", deck(model, vgs, vds, vsb, 4, length, 4, control))

    comparison = Comparison(record_property)
    comparison.relative("id", 4 * point.density, simulate.figure(values, "current"), 0.03)
    comparison.relative("cgg", 4 * point.cgg, simulate.figure(values, "cgg"), 0.03)
    comparison.relative("cgd", 4 * point.cgd, simulate.figure(values, "cgd"), 0.03)
    comparison.check()


@MODELS
def test_off_grid_lookup_matches_device(tmp_path, record_property, model):
    length, finger, vds, vsb, density = 1.2, 0.7, 0.5, 0.25, 40e-9
    for value, axis in ((length, tables.LENGTHS), (finger, tables.FINGER_WIDTHS), (vds, tables.DRAIN_SOURCE), (vsb, tables.SOURCE_BULK)):
        assert all(abs(value - grid) > 1e-6 for grid in axis)
    point = load(model).lookup(length, vds, vsb, finger, density=density)
    target = density * finger
    polarity = tables.polarity(model)

    # VGS for the target current, read off a 1 mV sweep around the table's VGS
    control = [
        "op",
        *drain_current(model, "current"),
        *device(model, ("gm", "gds", "vth")),
        *gate_capacitance("cgg"),
        f"dc vgate {polarity * (point.vgs - 0.02):.6f} {polarity * (point.vgs + 0.02):.6f} {polarity * 0.001:g}",
        f"let current = {-polarity} * i(vdrain)",
        f"meas dc exact when current={target:.9g}",
    ]
    values = run(tmp_path / "off_grid", deck(model, point.vgs, vds, vsb, finger, length, 1, control))

    comparison = Comparison(record_property)
    comparison.relative("id", target, simulate.figure(values, "current"), 0.03)
    comparison.relative("gm", point.gm * finger, simulate.figure(values, "gm"), 0.03)
    comparison.relative("gds", point.gds * finger, simulate.figure(values, "gds"), 0.10)
    comparison.relative("cgg", point.cgg * finger, simulate.figure(values, "cgg"), 0.05)
    comparison.absolute("vth", point.vth, simulate.figure(values, "vth"), 0.003, "V")
    comparison.absolute("vgs", point.vgs, polarity * simulate.figure(values, "exact"), 0.003, "V")
    comparison.check()


@MODELS
def test_small_signal_quantities_are_derivatives(tmp_path, record_property, model):
    length, finger, vds, vsb, density = 2.0, 1.0, 0.6, 0.3, 25e-9
    point = load(model).lookup(length, vds, vsb, finger, density=density)
    polarity = tables.polarity(model)
    steps = {
        "gate": ("vgate", point.vgs, 0.001, polarity),
        "drain": ("vdrain", vds, 0.005, polarity),
        "bulk": ("vbulk", vsb, 0.005, -polarity),
    }

    # Central differences in VGS, VDS and VSB
    control = []
    for name, (source, centre, step, direction) in steps.items():
        for label, offset in (("up", step), ("down", -step)):
            control += [f"alter {source} {direction * (centre + offset):.9g}", "op", *drain_current(model, f"{name}_{label}")]
        control.append(f"alter {source} {direction * centre:.9g}")

    # Cgd from the gate current with only the drain driven
    control += [
        *gate_capacitance("cgg"),
        "alter vdrain acmag=1",
        "ac lin 1 1e6 1e6",
        "let cgd = imag(i(vgate)) / (2 * pi * 1e6)",
        "print cgd",
    ]
    values = run(tmp_path / "derivatives", deck(model, point.vgs, vds, vsb, finger, length, 1, control))

    def slope(name):
        step = steps[name][2]
        return (simulate.figure(values, f"{name}_up") - simulate.figure(values, f"{name}_down")) / (2 * step)

    # The current falls by gmb per volt of VSB, as the bulk raises the threshold.
    comparison = Comparison(record_property)
    comparison.relative("gm", point.gm * finger, slope("gate"), 0.03)
    comparison.relative("gds", point.gds * finger, slope("drain"), 0.05)
    comparison.relative("gmb", point.gmb * finger, -slope("bulk"), 0.05)
    comparison.relative("cgg", point.cgg * finger, simulate.figure(values, "cgg"), 0.03)
    comparison.relative("cgd", point.cgd * finger, simulate.figure(values, "cgd"), 0.05)
    comparison.check()


# In weak inversion PSP puts vdss at about 4 UT, while DIBL keeps the NMOS current bending up to
# 0.4 V and the PMOS knee sits nearer 3 UT. Headroom in weak inversion must not rest on vdsat alone.
WEAK_KNEE = pytest.mark.xfail(strict=True, reason="vdsat misses the knee of the output curve in weak inversion")


@pytest.mark.parametrize("model, vgs", [
    ("sg13_lv_nmos", 0.6), ("sg13_lv_nmos", 0.9), ("sg13_lv_pmos", 0.6), ("sg13_lv_pmos", 0.9),
    pytest.param("sg13_lv_nmos", 0.15, marks=WEAK_KNEE), pytest.param("sg13_lv_pmos", 0.15, marks=WEAK_KNEE),
])
def test_vdsat_marks_the_knee_of_the_output_curve(tmp_path, record_property, model, vgs):
    length, finger, vsb = 2.0, 1.0, 0.0
    point = load(model).curve(length, 0.6, vsb, finger).at_vgs(vgs)
    polarity = tables.polarity(model)

    # The knee is where the current reaches 95 % of the saturation line through 0.9 and 1.2 V.
    control = [
        f"dc vdrain 0 {polarity * 1.2:g} {polarity * 0.001:g}",
        f"let current = {-polarity} * i(vdrain)",
        "let line = current[900] + (abs(v(drain)) - 0.9) * (current[1200] - current[900]) / 0.3",
        "let share = current / line",
        "meas dc knee when share=0.95 cross=1",
    ]
    values = run(tmp_path / "knee", deck(model, vgs, 0.6, vsb, finger, length, 1, control))

    comparison = Comparison(record_property)
    comparison.relative("vdsat", point.vdsat, abs(simulate.figure(values, "knee")), 0.25)
    comparison.check()
