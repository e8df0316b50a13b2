import math
import os
import statistics
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from . import benches, netlist, simulate, spec, tables
from .design import DesignError, load
from .simulate import SimulationError
from .spec import SpecError
from .topology import PORTS


def _same(value):
    return value


def _margin_tangent(degrees):
    return math.tan(math.radians(90 - degrees))


@dataclass(frozen=True)
class Tolerance:
    """A row holds when |measured - predicted| is at most the larger of relative x |predicted| and
    absolute, both taken on the compared form of the values."""
    figures: tuple
    compared_as: str
    relative: float = 0.0
    absolute: float = 0.0
    shown_unit: str = ""
    shown_scale: float = 1.0
    form: Callable = field(default=_same, compare=False)


# Prediction tolerances
FIGURE_TOLERANCES = {
    "iq": Tolerance(("op.iq_ua",), "current", relative=0.15),
    "dc_gain": Tolerance(("loop.gain_db",), "gain in dB", absolute=3.0, shown_unit="dB"),
    "ugb": Tolerance(("loop.ugb_khz",), "frequency", relative=0.25),
    "phase_margin": Tolerance(("loop.pm_deg",), "tan(90 deg - PM)", relative=0.30, form=_margin_tangent),
    "offset_sigma": Tolerance(("offset.vos_mv",), "sigma at tt against the 40-sample Monte Carlo", relative=0.35),
    "tracking": Tolerance(("track.err_lo_mv", "track.err_hi_mv"), "signed vout - vin at vin_lo and at vin_hi",
                          relative=0.40, absolute=0.020, shown_unit="mV"),
}
DEVICE_TOLERANCES = {
    "vgs": Tolerance(("vgs",), "VGS at its own VSB", absolute=0.008, shown_unit="mV", shown_scale=1e3),
    "cgg": Tolerance(("cgg",), "Cgg", relative=0.20),
    "gm": Tolerance(("gm",), "gm", relative=0.20),
    "gds": Tolerance(("gds",), "gds", relative=0.20),
}

TOLERANCES = {**FIGURE_TOLERANCES, **DEVICE_TOLERANCES}
FIGURE_QUANTITIES = {name: quantity for quantity, tolerance in FIGURE_TOLERANCES.items() for name in tolerance.figures}

MONTE_CARLO_CORNER = "tt"
MONTE_CARLO_SEEDS = tuple(range(1, 41))
CORNER_BENCHES = ("op", "loop", "track")

# Device values read at the op bench, as magnitudes per instance. PSP reports cgg without the
# overlaps, so the probe adds cgsol and cgdol.
DEVICE_FIELDS = ("vgs", "vds", "vsb", "id", "gm", "gds", "cgg")


@dataclass(frozen=True)
class Row:
    quantity: str
    figure: str
    corner: str
    device: str
    predicted: float
    measured: float
    error: float
    allowed: float

    @property
    def held(self):
        return abs(self.error) <= self.allowed

    @property
    def share(self):
        return abs(self.error) / self.allowed


# Comparisons

def judge(quantity, predicted, measured, figure=None, corner="", device=""):
    """One comparison; its error and allowed error are fractions of the prediction when the tolerance is relative alone."""
    tolerance = TOLERANCES[quantity]
    figure = figure or quantity
    predicted_form, measured_form = tolerance.form(predicted), tolerance.form(measured)
    if tolerance.absolute == 0:
        if predicted_form == 0:
            where = " ".join(part for part in (figure, device, corner) if part)
            raise DesignError(f"the predicted {where} is {predicted:g}, to which a relative tolerance cannot be applied")
        error, allowed = (measured_form - predicted_form) / abs(predicted_form), tolerance.relative
    else:
        error, allowed = measured_form - predicted_form, max(tolerance.relative * abs(predicted_form), tolerance.absolute)
    return Row(quantity, figure, corner, device, predicted, measured, error, allowed)


def _measured(values, name, where):
    if name not in values:
        raise SimulationError(f"no measured {name} {where}")
    value = values[name]
    if not math.isfinite(value):
        raise SimulationError(f"the measured {name} {where} is {value}")
    return value


def instances(device):
    return [line.split()[0] for line in netlist.instance_lines(device)]


def mos_devices(design):
    return [device for device in design.devices if device.family == "mos"]


def _predicted(values, name, where):
    if name not in values:
        raise DesignError(f"no predicted {name} {where}")
    return values[name]


def compare(design, predicted, measured):
    """Every comparison of the predictions with the measured figures, one row each."""
    rows = []
    for corner, expected in predicted.items():
        if corner not in measured:
            raise SimulationError(f"no measured figures at {corner}")
        found = measured[corner]
        for name in required_figures(corner):
            quantity = FIGURE_QUANTITIES[name]
            prediction = _predicted(expected["figures"], name, f"at {corner}")
            value = _measured(found["figures"], name, f"at {corner}")
            rows.append(judge(quantity, prediction, value, name, corner))

        for device in mos_devices(design):
            expected_values = _predicted(expected["devices"], device.name, f"at {corner}")
            for instance in instances(device):
                values = found["devices"].get(instance)
                if values is None:
                    raise SimulationError(f"no measured values of {instance} at {corner}")
                for quantity in DEVICE_TOLERANCES:
                    prediction = _predicted(expected_values, quantity, f"of {device.name} at {corner}")
                    value = _measured(values, quantity, f"of {instance} at {corner}")
                    rows.append(judge(quantity, prediction, value, quantity, corner, instance))
    return rows


def worst(rows):
    """The row with the largest share of its tolerance, per quantity; the first one on a tie."""
    found = {}
    for row in rows:
        if row.quantity not in found or row.share > found[row.quantity].share:
            found[row.quantity] = row
    return found


# Design point predictions

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{where} is not a finite number: {value!r}")
    return float(value)


def required_figures(corner):
    """Figures predicted at a corner; offset sigma is compared at the Monte Carlo corner alone."""
    return [name for name, quantity in FIGURE_QUANTITIES.items() if corner == MONTE_CARLO_CORNER or quantity != "offset_sigma"]


def read_predictions(design, corner_names):
    """The predictions that the test compares, {corner: {"figures": {...}, "devices": {role: {...}}}}."""
    path = design.path
    entries = design.raw.get("predictions")
    if not isinstance(entries, dict) or not isinstance(entries.get("corners"), dict):
        raise DesignError(f"{path}: the design point has no predictions by corner (predictions.corners)")
    corners = entries["corners"]
    missing = [name for name in corner_names if name not in corners]
    if missing:
        raise DesignError(f"{path}: no predictions at {', '.join(missing)}; every corner of the specification must be predicted")
    unknown = [name for name in corners if name not in corner_names]
    if unknown:
        raise DesignError(f"{path}: predictions at {', '.join(unknown)}, which the specification {design.specification} lacks")

    predicted = {}
    for corner in corner_names:
        entry = corners[corner]
        figures = entry.get("figures") if isinstance(entry, dict) else None
        devices = entry.get("devices") if isinstance(entry, dict) else None
        if not isinstance(figures, dict) or not isinstance(devices, dict):
            raise DesignError(f"{path}: the predictions at {corner} lack figures or devices")

        found = {"figures": {}, "devices": {}}
        for name in required_figures(corner):
            if name not in figures:
                raise DesignError(f"{path}: no predicted {name} at {corner}")
            found["figures"][name] = _number(figures[name], f"{path}: the predicted {name} at {corner}")
        for device in mos_devices(design):
            values = devices.get(device.name)
            if not isinstance(values, dict):
                raise DesignError(f"{path}: no predicted values of {device.name} at {corner}")
            found["devices"][device.name] = {}
            for quantity in DEVICE_TOLERANCES:
                if quantity not in values:
                    raise DesignError(f"{path}: no predicted {quantity} of {device.name} at {corner}")
                where = f"{path}: the predicted {quantity} of {device.name} at {corner}"
                found["devices"][device.name][quantity] = _number(values[quantity], where)
        predicted[corner] = found
    return predicted


# Benches

def _ports(deck_text):
    lines = [line.split() for line in deck_text.splitlines() if line.lower().startswith("xdut ")]
    if len(lines) != 1 or len(lines[0]) != len(PORTS) + 2:
        raise SimulationError("the op bench has no single xdut line with every pin of the cell")
    return dict(zip(PORTS, lines[0][1:-1]))


def probe_lines(design, deck_text):
    """Lines that print every MOS instance's values at the op bench's bias, as magnitudes."""
    ports = _ports(deck_text)

    def voltage(net):
        node = ports.get(net, f"xdut.{net}")
        return "0" if node == "0" else f"v({node})"

    lines = []
    for device in mos_devices(design):
        drain, gate, source, bulk = (voltage(net) for net in device.nets)
        if tables.polarity(device.model) < 0:
            differences = {"vgs": (source, gate), "vds": (source, drain), "vsb": (bulk, source)}
        else:
            differences = {"vgs": (gate, source), "vds": (drain, source), "vsb": (source, bulk)}
        for instance in instances(device):
            reported = f"@n.xdut.{instance}.n{device.model}"
            names = [f"{instance}_{quantity}" for quantity in DEVICE_FIELDS]
            lines += [f"let {instance}_{quantity} = {plus} - {minus}" for quantity, (plus, minus) in differences.items()]
            lines += [
                f"let {instance}_id = {reported}[ids]",
                f"let {instance}_gm = {reported}[gm]",
                f"let {instance}_gds = {reported}[gds]",
                f"let {instance}_cgg = {reported}[cgg] + {reported}[cgsol] + {reported}[cgdol]",
                f"print {' '.join(names)}",
            ]
    return lines


def probed_op_deck(design):
    text = benches.deck("op", design)
    if text.count("\n.endc") != 1:
        raise SimulationError("the op bench has no single .endc to add the device probes before")
    return text.replace("\n.endc", "\n" + "\n".join(probe_lines(design, text)) + "\n.endc")


def _device_values(design, values, corner):
    found = {}
    for device in mos_devices(design):
        for instance in instances(device):
            found[instance] = {quantity: _measured(values, f"{instance}_{quantity}", f"at {corner}") for quantity in DEVICE_FIELDS}
    return found


def monte_carlo_corner(design, corners):
    for corner in corners:
        if corner.name == MONTE_CARLO_CORNER:
            return corner
    raise SpecError(f"{design.specification}: no corner named {MONTE_CARLO_CORNER!r} for the Monte Carlo")


def measure(design, corners, netlist_path, out_folder, jobs):
    """Every bench at every corner and the Monte Carlo at tt, {corner: {"figures", "devices"}}, and the run count."""
    decks = {"op": probed_op_deck(design), "loop": benches.deck("loop", design),
             "track": benches.deck("track", design), "offset": benches.deck("offset", design)}
    work = [(bench, corner, None) for corner in corners for bench in CORNER_BENCHES]
    work += [("offset", monte_carlo_corner(design, corners), seed) for seed in MONTE_CARLO_SEEDS]

    def run(job):
        bench, corner, seed = job
        name = f"{corner.name}_{bench}" + (f"_seed{seed:02d}" if seed is not None else "")
        return simulate.run(decks[bench], corner, Path(out_folder) / "runs" / name, [netlist_path], mismatch_seed=seed)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run, work))

    measured = {corner.name: {"figures": {}, "devices": {}} for corner in corners}
    samples = []
    for (bench, corner, seed), values in zip(work, results):
        found = measured[corner.name]
        if bench == "offset":
            samples.append(_measured(values, "vos_mv", f"at {corner.name}, seed {seed}"))
            continue
        for name in benches.FIGURES[bench]:
            found["figures"][f"{bench}.{name}"] = _measured(values, name, f"at {corner.name}")
        if bench == "op":
            found["devices"] = _device_values(design, values, corner.name)
    measured[MONTE_CARLO_CORNER]["figures"]["offset.vos_mv"] = statistics.stdev(samples)
    return measured, len(work)


# Report

def _shown(row):
    tolerance = TOLERANCES[row.quantity]
    if tolerance.absolute == 0:
        return f"{100 * row.error:+.2f} %", f"±{100 * row.allowed:g} %"
    scale = tolerance.shown_scale
    return f"{row.error * scale:+.3g} {tolerance.shown_unit}", f"±{row.allowed * scale:.3g} {tolerance.shown_unit}"


def _tolerance_text(tolerance):
    parts = []
    if tolerance.relative:
        parts.append(f"±{100 * tolerance.relative:g} %")
    if tolerance.absolute:
        parts.append(f"±{tolerance.absolute * tolerance.shown_scale:g} {tolerance.shown_unit}")
    return " or ".join(parts) + (", whichever is larger" if len(parts) > 1 else "")


def _label(row):
    return row.quantity if row.figure == row.quantity else f"{row.quantity} ({row.figure})"


def report(design, rows, runs):
    lines = [
        f"# Prediction test of {design.cell}",
        "",
        f"Design point {design.path.as_posix()}, specification {design.specification}, {runs} ngspice runs on the schematic.",
        f"Device rows are per instance at the op bench. The offset row is the sample standard deviation of {len(MONTE_CARLO_SEEDS)} "
        f"mismatch samples at {MONTE_CARLO_CORNER}.",
        "",
        "| Quantity | Compared as | Tolerance |",
        "|---|---|---|",
        *(f"| {quantity} | {tolerance.compared_as} | {_tolerance_text(tolerance)} |" for quantity, tolerance in TOLERANCES.items()),
        "",
        "| Quantity | Corner | Device | Predicted | Measured | Error | Tolerance | Held |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        error, allowed = _shown(row)
        lines.append(f"| {_label(row)} | {row.corner} | {row.device} | {row.predicted:.5g} | {row.measured:.5g} | "
                     f"{error} | {allowed} | {'yes' if row.held else 'no'} |")
    return "\n".join(lines) + "\n"


def summary(rows):
    lines = []
    for quantity, row in worst(rows).items():
        error, allowed = _shown(row)
        where = f"{row.corner}, {row.device}" if row.device else row.corner
        verdict = "" if row.held else "  MISSED"
        lines.append(f"{quantity:<13} worst {error} of {allowed} at {where}{verdict}")
    return lines


def main(design_path, out_folder, jobs=None):
    """Compare the design point's predictions with the schematic benches; 0 when every row holds, 1 otherwise.
    A design point, specification or run that cannot be read raises instead."""
    design = load(design_path)
    corners = spec.corners(design.specification)
    monte_carlo_corner(design, corners)
    predicted = read_predictions(design, [corner.name for corner in corners])
    jobs = len(os.sched_getaffinity(0)) if jobs is None else jobs
    if jobs < 1:
        raise SimulationError(f"jobs must be at least 1, not {jobs}")

    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    netlist_path = out_folder / f"{design.cell}.spice"
    netlist_path.write_text(netlist.subcircuit(design))

    started = time.monotonic()
    measured, runs = measure(design, corners, netlist_path, out_folder, jobs)
    seconds = time.monotonic() - started

    rows = compare(design, predicted, measured)
    (out_folder / "report.md").write_text(report(design, rows, runs))
    missed = [row for row in rows if not row.held]
    print(f"{design.cell}: {runs} ngspice runs in {seconds:.1f} s of wall time on {jobs} workers")
    for line in summary(rows):
        print(line)
    where = out_folder / "report.md"
    if missed:
        print(f"prediction test failed: {len(missed)} of {len(rows)} comparisons outside their tolerance; report in {where}")
        return 1
    print(f"prediction test passed: {len(rows)} of {len(rows)} comparisons inside their tolerance; report in {where}")
    return 0
