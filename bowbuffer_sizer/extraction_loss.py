import csv
import math
import os
import re
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

from . import miller, spec
from .design import load
from .simulate import NUMBER, SimulationError

HEADER = ("row", "where", "value", "unit", "netlist")

# The netlist column of a sign-off values file names the extracted netlist of the layout "layout".
EXTRACTED = "layout"

# Sign-off rows of the loop bench, each with the sizer's figure that predicts it
LOOP_ROWS = {"ugb": "ugb", "ugb_input_ends": "ugb", "phase_margin": "phase_margin", "phase_margin_input_ends": "phase_margin"}
FIGURES = {
    "ugb": {"key": "ugb_khz", "unit": "kHz", "loss": "(predicted - measured) / predicted", "loss_unit": ""},
    "phase_margin": {"key": "pm_deg", "unit": "deg", "loss": "predicted - measured", "loss_unit": " deg"},
}

# A place is a corner of the specification, or one of its crossings of the passives as the crossings
# command names them, and then the input if the run set one with --at vcm=.
PASSIVE = "|".join(miller.PASSIVE_CORNERS)
PLACE = re.compile(rf"(?P<corner>\w+?)(?:_res_(?P<res>{PASSIVE})_cap_(?P<cap>{PASSIVE}))?(?: vcm=(?P<vin>{NUMBER}))?")


class LossError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    line: int
    row: str
    where: str
    corner: str
    res: str
    cap: str
    vin: float
    measured: float


@dataclass(frozen=True)
class Loss:
    point: Point
    predicted: float
    loss: float


def place_of(where, specification, path, line):
    """Spec corner, res, cap and input of a sign-off place."""
    found = PLACE.fullmatch(where)
    if found is None:
        raise LossError(f"{path}:{line}: cannot read the place {where!r}; it takes CORNER[_res_R_cap_C][ vcm=V]")
    try:
        corner = specification.corner(found["corner"])
    except spec.SpecError:
        raise LossError(f"{path}:{line}: the specification {specification.path} has no corner {found['corner']!r}") from None
    res = found["res"] or corner.res
    cap = found["cap"] or corner.cap
    vin = corner.parameter("vcm") if found["vin"] is None else float(found["vin"])
    return corner.name, res, cap, vin


def read_points(path, specification):
    """Every ugb and phase-margin row of a sign-off values file as a Point, by figure."""
    path = Path(path)
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except OSError as error:
        raise LossError(f"{path}: cannot read the values file ({error.strerror})") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise LossError(f"{path}: not a CSV file of text ({error})") from None
    if not lines or tuple(field.strip() for field in lines[0]) != HEADER:
        raise LossError(f"{path}: the first line is not the sign-off header {','.join(HEADER)}")

    points = {figure: [] for figure in FIGURES}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise LossError(f"{path}:{number}: {len(fields)} fields where the header names {len(HEADER)}")
        row, where, value, unit, netlist = fields
        if netlist != EXTRACTED:
            raise LossError(f"{path}:{number}: {row} at {where} was measured on the {netlist!r} netlist, "
                            f"not the extracted one ({EXTRACTED!r})")
        if row not in LOOP_ROWS:
            continue
        figure = LOOP_ROWS[row]
        wanted = FIGURES[figure]["unit"]
        if unit != wanted:
            raise LossError(f"{path}:{number}: {row} is in {unit!r}, not {wanted}")
        try:
            measured = float(value)
        except ValueError:
            measured = math.nan
        if not math.isfinite(measured):
            raise LossError(f"{path}:{number}: {row} at {where} has no measured value ({value!r})")
        corner, res, cap, vin = place_of(where, specification, path, number)
        points[figure].append(Point(number, row, where, corner, res, cap, vin, measured))

    missing = [figure for figure, found in points.items() if not found]
    if missing:
        raise LossError(f"{path}: no {' and no '.join(missing)} row of the loop bench; it takes rows {', '.join(LOOP_ROWS)}")
    return points


def predict(sizes, conditions, points):
    """The sizer's nominal loop figures at every place of the points, each place solved once."""
    found, operating = {}, {}
    for point in points:
        key = (point.corner, point.res, point.cap, point.vin)
        if key in found:
            continue
        condition = conditions[point.corner]
        if (point.corner, point.vin) not in operating:
            operating[point.corner, point.vin] = miller.operating_point(sizes, condition.corner, point.vin,
                                                                        condition.params["ibias"])[0]
        part = condition.corner.passives[(point.res, point.cap)]
        found[key] = miller.crossing_figures(sizes, operating[point.corner, point.vin], condition.corner,
                                             condition.params["cload"], part)
    return found


def losses(design_path, values_path, tables_folder, jobs):
    """The loss of every ugb and phase-margin row of a values file against the sizer, by figure."""
    design = load(design_path)
    sizes = miller.sizes_of(design)
    specification = spec.load(design.specification)
    points = read_points(values_path, specification)

    # Tables and passives only at the corners the file names
    named = {point.corner for found in points.values() for point in found}
    needed = replace(specification, corners=tuple(corner for corner in specification.corners if corner.name in named))
    with tempfile.TemporaryDirectory(prefix="bowbuffer-loss-") as scratch:
        conditions = {condition.corner.name: condition for condition in miller.conditions_of(needed, tables_folder, scratch, jobs)}
    every = [point for found in points.values() for point in found]
    predicted = predict(sizes, conditions, every)

    result = {}
    for figure, found in points.items():
        result[figure] = []
        for point in found:
            value = predicted[(point.corner, point.res, point.cap, point.vin)][FIGURES[figure]["key"]]
            loss = (value - point.measured) / value if figure == "ugb" else value - point.measured
            result[figure].append(Loss(point, value, loss))
    return result


def describe(entry, unit):
    point = entry.point
    return (f"{point.where}, row {point.row}, line {point.line}: predicted {entry.predicted:.5g} {unit}, "
            f"measured {point.measured:.5g} {unit}")


def main(design_path, values_path, tables_folder, jobs=None):
    jobs = len(os.sched_getaffinity(0)) if jobs is None else jobs
    if jobs < 1:
        raise SimulationError(f"jobs must be at least 1, not {jobs}")
    found = losses(design_path, values_path, tables_folder, jobs)
    print(f"{values_path} against the Miller sizer's nominal prediction for {design_path}")
    for figure, entries in found.items():
        about = FIGURES[figure]
        most = max(entries, key=lambda entry: entry.loss)
        least = min(entries, key=lambda entry: entry.loss)
        places = {(entry.point.corner, entry.point.res, entry.point.cap, entry.point.vin) for entry in entries}
        print(f"{figure} loss, {about['loss']}: points {len(entries)}, places {len(places)}")
        print(f"  most  {most.loss:.4f}{about['loss_unit']} at {describe(most, about['unit'])}")
        print(f"  least {least.loss:.4f}{about['loss_unit']} at {describe(least, about['unit'])}")
    return 0
