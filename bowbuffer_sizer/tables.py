import json
import math
import os
import re
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import simulate, spec

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PROCESSES = spec.PROCESSES

# Sweep grid, in um and V. Each table holds one device of one finger (ng=1) per finger width and
# length. The finger width is an axis because at equal current density this kit's VGS moves by up
# to 36 mV between finger widths, far more than the 8 mV the sizer may miss a device's VGS by.
# PMOS tables hold magnitudes: VGS is VSG, VDS is VSD, VSB is VBS and ID flows from source to
# drain, which is also how PSP reports a PMOS device's operating point.
FINGER_WIDTHS = (0.15, 0.3, 0.5, 1.0, 2.0, 5.0)
LENGTHS = (0.13, 0.16, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0, 10.0, 14.0, 20.0, 28.0)
SOURCE_BULK = (0.0, 0.15, 0.3, 0.45, 0.6)
DRAIN_SOURCE = (0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.2)
GATE_STEP = 0.01
GATE_TOP = 1.2
AXES = ("finger_width", "length", "source_bulk", "drain_source", "gate_source")
AXIS_UNITS = ("um", "um", "V", "V", "V")

# Quantities per point. Currents, transconductances and capacitances are per um of drawn width.
# Cgg is the whole gate capacitance and Cgd includes the overlap, because PSP reports the
# overlaps apart from its intrinsic cgg and cgd.
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgd", "vth", "vdsat")
PER_WIDTH = ("id", "gm", "gds", "gmb", "cgg", "cgd")

# A lookup divides by these, so each must be positive at every point. gm and gmb are not among
# them, because a deep-off device at -40 C reports them slightly negative.
POSITIVE = ("id", "gds", "cgg")

# The kit divides the outer fringe (cfrw) by ng, so a device carries the fringe of one finger
# however many it has. Each table keeps that edge apart, per um of finger width, from an op of
# one and of two fingers, and cgg and cgd hold the part that grows with every finger. The edge
# does not depend on bias.
EDGES = ("cgg_edge", "cgd_edge")
EDGE_BIAS = 0.6
EDGE_SAVED = ("cgg", "cgsol", "cgdol", "cgd")

# Between grid points the current is interpolated in its logarithm and gm, gds and gmb as
# shares of it, because those ratios are smooth where the currents span decades. A deep-off
# short device at -40 C reports a slightly negative gm, so gm itself cannot go through a log.
# Across the grid, gds goes through the logarithm of its share, because near the knee it falls
# exponentially with VDS and a straight blend between 0.1 and 0.2 V read a diode's gds 20 % high.
RATIOS = ("gm", "gds", "gmb")
LOGARITHMIC = ("gds",)
SAVED = ("ids", "gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "cgd", "vth", "vdss")

# Above this share of its peak, gm/ID is too flat to fix the bias, so weak inversion is looked
# up by current density instead.
FLAT_SHARE = 0.9

FORMAT = 2


class TableError(Exception):
    pass


def gate_axis():
    return np.round(np.arange(0.0, GATE_TOP + GATE_STEP / 2, GATE_STEP), 6)


def temperature_label(temp):
    return f"m{-temp:g}C" if temp < 0 else f"{temp:g}C"


def condition_label(model, process, temp):
    return f"{model}_{process}_{temperature_label(temp)}"


def file_name(model, process, temp):
    return f"{condition_label(model, process, temp)}.npz"


def conditions(spec_paths):
    """(process, temperature) pairs to tabulate: every corner, and typical at every temperature."""
    found = set()
    for path in spec_paths:
        for corner in spec.corners(path):
            if corner.vdd > GATE_TOP + 1e-9:
                raise TableError(f"{path}: corner {corner.name} has vdd {corner.vdd:g} V, above the tables' {GATE_TOP:g} V sweep")
            found.add((corner.process, corner.temp))
            found.add(("tt", corner.temp))
    return sorted(found, key=lambda pair: (PROCESSES.index(pair[0]), pair[1]))


# Sweep decks

def _instance(width_index, length_index):
    return f"xw{width_index}l{length_index}"


def _vector(model, instance, quantity):
    return f"@n.{instance}.n{model}[{quantity}]"


def polarity(model):
    return -1 if model == "sg13_lv_pmos" else 1


def _deck_start(title, process, temp):
    models = simulate.kit_root() / "libs.tech/ngspice/models"
    return [f"* {title}", f".lib {models}/cornerMOSlv.lib mos_{process}", f".temp {temp:g}"]


def sweep_deck(model, process, temp, source_bulk):
    """One run: every finger width and length at one source-bulk voltage, a VGS sweep per VDS."""
    sign = polarity(model)
    lines = _deck_start(f"table sweep of {model} at mos_{process}, {temp:g} C, vsb {source_bulk:g} V", process, temp)
    lines += [
        "vgate gate 0 0",
        "vdrain drain 0 0",
        f"vbulk bulk 0 {-sign * source_bulk:g}",
    ]
    saves = []
    for i, width in enumerate(FINGER_WIDTHS):
        for j, length in enumerate(LENGTHS):
            instance = _instance(i, j)
            lines.append(f"{instance} drain gate 0 bulk {model} w={width:g}u l={length:g}u ng=1")
            saves.append(".save " + " ".join(_vector(model, instance, quantity) for quantity in SAVED))
    lines += saves
    lines += [".control", "set appendwrite"]
    for drain in DRAIN_SOURCE:
        lines += [f"alter vdrain {sign * drain:g}", f"dc vgate 0 {sign * GATE_TOP:g} {sign * GATE_STEP:g}", "write sweep.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_deck(model, process, temp):
    """An op of one and of two fingers of every finger width and length, for the edge capacitance."""
    sign = polarity(model)
    lines = _deck_start(f"edge capacitance of {model} at mos_{process}, {temp:g} C", process, temp)
    lines += [
        f"vgate gate 0 {sign * EDGE_BIAS:g}",
        f"vdrain drain 0 {sign * EDGE_BIAS:g}",
    ]
    saves = []
    for i, width in enumerate(FINGER_WIDTHS):
        for j, length in enumerate(LENGTHS):
            for fingers in (1, 2):
                instance = f"{_instance(i, j)}f{fingers}"
                lines.append(f"{instance} drain gate 0 0 {model} w={fingers * width:g}u l={length:g}u ng={fingers}")
                saves.append(".save " + " ".join(_vector(model, instance, quantity) for quantity in EDGE_SAVED))
    lines += saves
    lines += [".control", "op", "write edges.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path):
    """Plots of a binary ngspice raw file as a list of {vector name: array}."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise TableError(f"{path}: cannot read the raw file ({error.strerror})") from None
    plots = []
    position = 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise TableError(f"{path}: plot {len(plots) + 1} has no binary section")
        lines = data[position:marker].decode(errors="replace").splitlines()
        try:
            count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
            points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
            start = lines.index("Variables:") + 1
            names = [lines[start + k].split("\t")[2] for k in range(count)]
        except (StopIteration, ValueError, IndexError):
            raise TableError(f"{path}: plot {len(plots) + 1} has a garbled header") from None
        if "Flags: real" not in lines:
            raise TableError(f"{path}: plot {len(plots) + 1} is not real-valued")
        position = marker + len(b"Binary:\n")
        size = count * points * 8
        if position + size > len(data):
            raise TableError(f"{path}: plot {len(plots) + 1} is cut short")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=position).reshape(points, count)
        position += size
        names = [re.sub(r"^[iv]\((.*)\)$", r"\1", name) for name in names]
        plots.append(dict(zip(names, values.T.copy())))
    return plots


def _plots(folder, text, raw):
    """Run a deck in a fresh run folder and read the raw file it wrote, which is then deleted."""
    folder = simulate.prepare(folder)
    (folder / raw).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(text)
    simulate.ngspice(folder)
    plots = read_raw(folder / raw)
    (folder / raw).unlink()
    return plots


def _sweep(job):
    model, process, temp, source_bulk, folder = job
    plots = _plots(folder, sweep_deck(model, process, temp, source_bulk), "sweep.raw")
    if len(plots) != len(DRAIN_SOURCE):
        raise TableError(f"{folder}: {len(plots)} sweeps written, {len(DRAIN_SOURCE)} expected")

    gates = gate_axis()
    shape = (len(FINGER_WIDTHS), len(LENGTHS), len(DRAIN_SOURCE), len(gates))
    out = {quantity: np.empty(shape) for quantity in QUANTITIES}
    for k, plot in enumerate(plots):
        sweep = np.abs(plot.get("v-sweep", np.array([])))
        if sweep.shape != gates.shape or np.max(np.abs(sweep - gates)) > 1e-9:
            raise TableError(f"{folder}: sweep {k + 1} does not step VGS from 0 to {GATE_TOP:g} V by {GATE_STEP:g} V")
        for i, width in enumerate(FINGER_WIDTHS):
            for j in range(len(LENGTHS)):
                instance = _instance(i, j)
                try:
                    read = {quantity: plot[_vector(model, instance, quantity)] for quantity in SAVED}
                except KeyError as error:
                    raise TableError(f"{folder}: sweep {k + 1} lacks {error.args[0]}") from None
                values = {
                    "id": read["ids"], "gm": read["gm"], "gds": read["gds"], "gmb": read["gmb"],
                    "cgg": read["cgg"] + read["cgsol"] + read["cgdol"], "cgd": read["cgd"] + read["cgdol"],
                    "vth": read["vth"], "vdsat": read["vdss"],
                }
                for quantity in QUANTITIES:
                    scale = width if quantity in PER_WIDTH else 1.0
                    out[quantity][i, j, k, :] = values[quantity] / scale
    return out


def _edges(job):
    model, process, temp, folder = job
    plots = _plots(folder, edge_deck(model, process, temp), "edges.raw")
    if len(plots) != 1:
        raise TableError(f"{folder}: {len(plots)} operating points written, one expected")

    shape = (len(FINGER_WIDTHS), len(LENGTHS))
    out = {name: np.empty(shape) for name in EDGES}
    for i, width in enumerate(FINGER_WIDTHS):
        for j in range(len(LENGTHS)):
            found = {}
            for fingers in (1, 2):
                instance = f"{_instance(i, j)}f{fingers}"
                try:
                    read = {quantity: float(plots[0][_vector(model, instance, quantity)][0]) for quantity in EDGE_SAVED}
                except KeyError as error:
                    raise TableError(f"{folder}: the operating point lacks {error.args[0]}") from None
                found[fingers] = (read["cgg"] + read["cgsol"] + read["cgdol"], read["cgd"] + read["cgdol"])
            out["cgg_edge"][i, j] = (2 * found[1][0] - found[2][0]) / width
            out["cgd_edge"][i, j] = (2 * found[1][1] - found[2][1]) / width
    return out


def build(spec_paths, out_folder, jobs=None):
    """Sweep every model at every condition of the specifications and write one table file each."""
    out_folder = Path(out_folder)
    pairs = conditions(spec_paths)
    jobs = len(os.sched_getaffinity(0)) if jobs is None else jobs
    if jobs < 1:
        raise TableError(f"jobs must be at least 1, not {jobs}")
    work = []
    for model in MODELS:
        for process, temp in pairs:
            for source_bulk in SOURCE_BULK:
                folder = out_folder / "runs" / f"{condition_label(model, process, temp)}_vsb{source_bulk:g}"
                work.append((model, process, temp, source_bulk, folder))

    edge_work = [(model, process, temp, out_folder / "runs" / f"{condition_label(model, process, temp)}_edges")
                 for model in MODELS for process, temp in pairs]

    def assemble(condition, edges):
        model, process, temp = condition
        parts = [result for (m, p, t, _, _), result in zip(work, results) if (m, p, t) == condition]
        data = {quantity: np.stack([part[quantity] for part in parts], axis=2) for quantity in QUANTITIES}
        for quantity in ("cgg", "cgd"):
            data[quantity] -= edges[f"{quantity}_edge"][:, :, None, None, None]
        data.update(edges)
        data = {name: values.astype(np.float32) for name, values in data.items()}
        return save(out_folder / file_name(model, process, temp), model, process, temp, data)

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(_sweep, work))
        edges = list(pool.map(_edges, edge_work))
        written = list(pool.map(assemble, [job[:3] for job in edge_work], edges))
    seconds = time.monotonic() - started
    return written, len(work) + len(edge_work), seconds, jobs


# Table files

def save(path, model, process, temp, data):
    meta = {
        "format": FORMAT, "model": model, "process": process, "temp": temp,
        "axes": list(AXES),
        "generator": "bowbuffer_sizer.tables",
    }
    axes = zip(AXES, (np.array(FINGER_WIDTHS), np.array(LENGTHS), np.array(SOURCE_BULK), np.array(DRAIN_SOURCE), gate_axis()))
    return write_archive(path, meta, {**dict(axes), **data})


def write_archive(path, meta, arrays):
    """Write through a partial file, so that a build cut short leaves no file that looks whole."""
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as stream:
        np.savez_compressed(stream, meta=np.array(json.dumps(meta)), **arrays)
    os.replace(partial, path)
    return path


def read_archive(path, required, error, name, readable, hint):
    """The arrays and the meta record of an archive, refused with `error` when missing, unreadable or short."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such {name}; {hint}")
    try:
        with np.load(path, allow_pickle=False) as archive:
            contents = {key: archive[key] for key in archive.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, KeyError) as failure:
        raise error(f"{path}: not a readable {readable} ({type(failure).__name__}: {failure})") from None

    missing = [key for key in ("meta", *required) if key not in contents]
    if missing:
        raise error(f"{path}: the {name} lacks {', '.join(missing)}")
    try:
        meta = json.loads(str(contents["meta"]))
        if not isinstance(meta, dict):
            raise ValueError
    except ValueError:
        raise error(f"{path}: the {name}'s meta record is garbled") from None
    return contents, meta


def _first(bad, values, axes):
    """Where the first flagged value of a table lies, and how many are flagged, in words."""
    index = tuple(int(where[0]) for where in np.nonzero(bad))
    point = ", ".join(f"{name} {axis[k]:g} {unit}" for name, unit, axis, k in zip(AXES, AXIS_UNITS, axes, index))
    count = int(np.count_nonzero(bad))
    others = {1: "", 2: " and at 1 other point"}.get(count, f" and at {count - 1} other points")
    return f"{values[index]:g} at {point}{others}"


def load(path):
    contents, meta = read_archive(path, (*AXES, *QUANTITIES), TableError, "table", "table file", "run `make tables` first")
    try:
        model, process, temp = meta["model"], meta["process"], float(meta["temp"])
    except (ValueError, KeyError, TypeError):
        raise TableError(f"{path}: the table's meta record is garbled") from None
    if meta.get("format") != FORMAT:
        raise TableError(f"{path}: table format {meta.get('format')!r}, expected {FORMAT}; run `make tables` again")
    if model not in MODELS or process not in PROCESSES:
        raise TableError(f"{path}: the table is for {model} at {process}, which the tables do not cover")

    axes = [np.asarray(contents[name], dtype=float) for name in AXES]
    for name, axis in zip(AXES, axes):
        if axis.ndim != 1 or axis.size < 2 or not np.all(np.diff(axis) > 0):
            raise TableError(f"{path}: axis {name} is not a rising list of at least two values")
    shape = tuple(axis.size for axis in axes)
    data = {}
    for quantity in QUANTITIES:
        values = np.asarray(contents[quantity], dtype=float)
        if values.shape != shape:
            raise TableError(f"{path}: {quantity} has shape {values.shape}, the axes give {shape}")
        bad = ~np.isfinite(values)
        if bad.any():
            raise TableError(f"{path}: {quantity} holds values that are not finite ({_first(bad, values, axes)})")
        bad = values <= 0
        if quantity in POSITIVE and bad.any():
            raise TableError(f"{path}: {quantity} must be positive everywhere, as a lookup divides by it, "
                             f"but is {_first(bad, values, axes)}")
        data[quantity] = values
    for name in EDGES:
        if name not in contents:
            raise TableError(f"{path}: the table lacks {name}")
        values = np.asarray(contents[name], dtype=float)
        if values.shape != shape[:2]:
            raise TableError(f"{path}: {name} has shape {values.shape}, the finger widths and lengths give {shape[:2]}")
        if not np.all(np.isfinite(values) & (values >= 0)):
            raise TableError(f"{path}: {name} must be finite and not negative")
        data[name] = values
    return Table(path, model, process, temp, *axes, data)


def load_for(folder, model, process, temp):
    return load(Path(folder) / file_name(model, process, temp))


# Lookups

def _bracket(axis, value, name, logarithmic):
    low, high = axis[0], axis[-1]
    tolerance = 1e-9 * max(abs(low), abs(high))
    if not low - tolerance <= value <= high + tolerance:
        raise TableError(f"{name} {value:g} is outside the swept range {low:g} to {high:g}")
    index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, axis.size - 2))
    left, right = axis[index], axis[index + 1]
    if logarithmic:
        share = math.log(value / left) / math.log(right / left)
    else:
        share = (value - left) / (right - left)
    return index, min(max(share, 0.0), 1.0)


@dataclass(frozen=True)
class Point:
    """One bias point of a device, with its currents, conductances and capacitances per um of width."""
    vgs: float
    density: float
    gm: float
    gds: float
    gmb: float
    cgg: float
    cgd: float
    vth: float
    vdsat: float

    @property
    def gm_id(self):
        return self.gm / self.density

    @property
    def gm_gds(self):
        return self.gm / self.gds

    @property
    def ft(self):
        return self.gm / (2 * math.pi * self.cgg)


@dataclass(frozen=True)
class Curve:
    """Every quantity against VGS at one length, finger width, VDS and VSB."""
    vgs: np.ndarray
    values: dict
    where: str

    def _at(self, vgs):
        current = float(np.exp(np.interp(vgs, self.vgs, np.log(self.values["id"]))))
        found = {"id": current}
        for quantity, values in self.values.items():
            if quantity in RATIOS:
                found[quantity] = current * float(np.interp(vgs, self.vgs, values / self.values["id"]))
            elif quantity != "id":
                found[quantity] = float(np.interp(vgs, self.vgs, values))
        return Point(vgs=float(vgs), density=found["id"], gm=found["gm"], gds=found["gds"], gmb=found["gmb"],
                     cgg=found["cgg"], cgd=found["cgd"], vth=found["vth"], vdsat=found["vdsat"])

    def at_vgs(self, vgs):
        if not self.vgs[0] - 1e-9 <= vgs <= self.vgs[-1] + 1e-9:
            raise TableError(f"{self.where}: VGS {vgs:g} V is outside the swept range {self.vgs[0]:g} to {self.vgs[-1]:g} V")
        return self._at(vgs)

    def at_density(self, density):
        current = self.values["id"]
        if not np.all(np.diff(current) > 0):
            raise TableError(f"{self.where}: the drain current does not rise with VGS")
        if not current[0] <= density <= current[-1]:
            raise TableError(f"{self.where}: current density {density:.4g} A/um is outside the swept range {current[0]:.4g} to {current[-1]:.4g} A/um")
        return self._at(float(np.interp(math.log(density), np.log(current), self.vgs)))

    def at_gm_id(self, gm_id):
        ratio = self.values["gm"] / self.values["id"]
        peak = int(np.argmax(ratio))
        branch = ratio[peak:]
        if not np.all(np.diff(branch) < 0):
            raise TableError(f"{self.where}: gm/ID does not fall steadily above its peak")
        flat = FLAT_SHARE * ratio[peak]
        if gm_id > flat:
            raise TableError(f"{self.where}: gm/ID {gm_id:g} /V is in weak inversion, above {flat:.3g} /V where gm/ID is flat; look it up by current density")
        if gm_id < branch[-1]:
            raise TableError(f"{self.where}: gm/ID {gm_id:g} /V is below the swept range, which ends at {branch[-1]:.3g} /V")
        return self._at(float(np.interp(gm_id, branch[::-1], self.vgs[peak:][::-1])))


@dataclass(frozen=True)
class Table:
    path: Path
    model: str
    process: str
    temp: float
    finger_width: np.ndarray
    length: np.ndarray
    source_bulk: np.ndarray
    drain_source: np.ndarray
    gate_source: np.ndarray
    data: dict

    def curve(self, length, vds, vsb=0.0, finger_width=1.0, fingers=1):
        """Interpolate in log finger width, log length, VSB and VDS, keeping the VGS axis."""
        where = f"{self.model} at {self.process}, {self.temp:g} C"
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise TableError(f"{where}: fingers must be a whole number of at least 1, not {fingers!r}")
        brackets = [
            _bracket(self.finger_width, finger_width, f"{where}: finger width (um)", True),
            _bracket(self.length, length, f"{where}: length (um)", True),
            _bracket(self.source_bulk, vsb, f"{where}: VSB (V)", False),
            _bracket(self.drain_source, vds, f"{where}: VDS (V)", False),
        ]
        corners = tuple(slice(index, index + 2) for index, _ in brackets)

        def blend(block, axes=len(brackets)):
            for _, share in brackets[:axes]:
                block = block[0] * (1 - share) + block[1] * share
            return block

        current = self.data["id"][corners]
        values = {"id": np.exp(blend(np.log(current)))}
        for quantity in QUANTITIES:
            if quantity in LOGARITHMIC:
                values[quantity] = values["id"] * np.exp(blend(np.log(self.data[quantity][corners] / current)))
            elif quantity in RATIOS:
                values[quantity] = values["id"] * blend(self.data[quantity][corners] / current)
            elif quantity != "id":
                values[quantity] = blend(self.data[quantity][corners])
        for quantity in ("cgg", "cgd"):
            values[quantity] = values[quantity] + blend(self.data[f"{quantity}_edge"][corners[:2]], axes=2) / fingers
        where += f", L {length:g} um, finger {finger_width:g} um, {fingers} fingers, VDS {vds:g} V, VSB {vsb:g} V"
        return Curve(self.gate_source, values, where)

    def lookup(self, length, vds, vsb=0.0, finger_width=1.0, fingers=1, density=None, gm_id=None):
        if (density is None) == (gm_id is None):
            raise TableError("give either a current density or a gm/ID, not both or neither")
        curve = self.curve(length, vds, vsb, finger_width, fingers)
        return curve.at_density(density) if density is not None else curve.at_gm_id(gm_id)
