import math
import re
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from .benches import FIGURES
from .simulate import NUMBER

KIND = "analog"
KIT = "ihp-sg13g2"
TOP_KEYS = ("kind", "kit", "include", "corner", "spec")

# Corners
CORNER_KEYS = ("name", "process", "vdd", "temp", "res", "cap", "params")
CORNER_NEEDS = ("name", "process", "vdd", "temp")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")
PARAMETERS = ("cload", "ibias", "vcm", "vin_lo", "vin_hi")
SUFFIXES = {"": 0, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}

# Rows
ROWS = ("iq", "dc_gain", "ugb", "phase_margin", "offset_sigma", "tracking", "area", "noise")
ROW_KEYS = ("name", "figure", "min", "max", "unit", "about", "stretch", "samples", "statistic", "corners", "reason")
BENCH_UNITS = {
    "iq_ua": "uA", "gain_db": "dB", "ugb_khz": "kHz", "pm_deg": "deg", "vos_mv": "mV",
    "err_mv": "mV", "err_lo_mv": "mV", "err_hi_mv": "mV", "vn_uv": "uV", "gain": "A/A", "settle_us": "us",
    "overshoot_pct": "%",
}
LAYOUT_UNITS = {"area_um2": "um2", "width_um": "um", "height_um": "um"}
STATISTICS = ("worst", "mean", "sigma", "sigma/mean", "3sigma")

_SPICE_NUMBER = re.compile(rf"({NUMBER})({'|'.join(suffix for suffix in SUFFIXES if suffix)})?", re.I)
_CELL = re.compile(r"\$top|[A-Za-z_][\w+-]*")


class SpecError(Exception):
    pass


def spice_number(value):
    """A number, or a string such as "2p" or "50n" read as ngspice reads it; ValueError otherwise."""
    if isinstance(value, bool):
        raise ValueError(f"{value!r} is not a number")
    if isinstance(value, (int, float)):
        number = float(value)
    elif isinstance(value, str) and (found := _SPICE_NUMBER.fullmatch(value)):
        number = float(Decimal(found[1]).scaleb(SUFFIXES[(found[2] or "").lower()]))
    else:
        raise ValueError(f"{value!r} is not a number")
    if not math.isfinite(number):
        raise ValueError(f"{value!r} is not finite")
    return number


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict
    res: str = "typ"
    cap: str = "typ"

    def parameter(self, name):
        if name not in self.params:
            raise SpecError(f"corner {self.name!r}: params.{name} is missing")
        try:
            return spice_number(self.params[name])
        except ValueError:
            raise SpecError(f"corner {self.name!r}: params.{name} = {self.params[name]!r} is not a number or a SPICE number") from None


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    samples: int = None
    statistic: str = "worst"
    corners: tuple = None
    reason: str = ""

    @property
    def layout(self):
        return self.figure.rpartition(".")[0] not in FIGURES

    @property
    def bench(self):
        return None if self.layout else self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]

    def holds(self, value):
        if not math.isfinite(value):
            return False
        return (self.minimum is None or value >= self.minimum) and (self.maximum is None or value <= self.maximum)


@dataclass(frozen=True)
class Specification:
    path: Path
    kind: str
    kit: str
    corners: tuple
    rows: tuple

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"{self.path}: no corner named {name!r}")

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise SpecError(f"{self.path}: no row named {name!r}")


# Files and includes

def _read(path, included_by=None):
    try:
        text = path.read_text()
    except OSError as error:
        if included_by is not None:
            raise SpecError(f"{included_by}: include {str(path)!r} cannot be read ({error.strerror})") from None
        raise SpecError(f"{path}: cannot read the specification ({error.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None


def _gather(path, included_by=None, parents=(), seen=None):
    """(file, table) of the file and all that it includes, included files first."""
    seen = set() if seen is None else seen
    here = path.resolve()
    seen.add(here)
    table = _read(path, included_by)

    # Include paths are relative to the working directory, as signoff takes them from the project's root.
    names = table.get("include", [])
    names = [names] if isinstance(names, str) else names
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise SpecError(f"{path}: include must be a path or a list of paths")
    parts = []
    for name in names:
        other = Path(name)
        if other.resolve() in (*parents, here):
            raise SpecError(f"{path}: include {name!r} leads back to a file that includes it")
        if other.resolve() not in seen:
            parts += _gather(other, path, (*parents, here), seen)
    return parts + [(path, table)]


def _entries(parts, key):
    found = []
    for source, table in parts:
        entries = table.get(key, [])
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise SpecError(f"{source}: {key} must be an array of tables, written [[{key}]]")
        found += [(source, entry) for entry in entries]
    return found


def _where(kind, index, entry):
    name = entry.get("name")
    return f"{kind} {name!r}" if isinstance(name, str) else f"[[{'spec' if kind == 'row' else kind}]] number {index}"


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# Corners

def _corner(source, index, entry):
    where = _where("corner", index, entry)
    missing = [key for key in CORNER_NEEDS if key not in entry]
    if missing:
        raise SpecError(f"{source}: {where} lacks {', '.join(missing)}")
    for key in ("vdd", "temp"):
        if not _is_number(entry[key]):
            raise SpecError(f"{source}: {where}: {key} = {entry[key]!r} is not a number")
    return Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), dict(entry.get("params", {})),
                  entry.get("res", "typ"), entry.get("cap", "typ"))


def _check_corner(source, index, entry, earlier):
    where = _where("corner", index, entry)
    if not isinstance(entry.get("name"), str):
        raise SpecError(f"{source}: {where}: name must be a string")
    unknown = [key for key in entry if key not in CORNER_KEYS]
    if unknown:
        raise SpecError(f"{source}: {where}: unknown key {unknown[0]!r}; a corner takes {', '.join(CORNER_KEYS)}")
    if entry["name"] in earlier:
        raise SpecError(f"{source}: {where}: name is already given to another corner")
    if entry["process"] not in PROCESSES:
        raise SpecError(f"{source}: {where}: process {entry['process']!r} is unknown; known: {', '.join(PROCESSES)}")
    for key in ("res", "cap"):
        if entry.get(key, "typ") not in PASSIVES:
            raise SpecError(f"{source}: {where}: {key} = {entry[key]!r} is not {', '.join(PASSIVES[:-1])} or {PASSIVES[-1]}")

    params = entry.get("params", {})
    if not isinstance(params, dict):
        raise SpecError(f"{source}: {where}: params must be a table, such as params = {{cload = \"2p\"}}")
    for name in PARAMETERS:
        if name not in params:
            raise SpecError(f"{source}: {where}: params.{name} is missing; a corner needs {', '.join(PARAMETERS)}")
    for name, value in params.items():
        try:
            spice_number(value)
        except ValueError:
            raise SpecError(f"{source}: {where}: params.{name} = {value!r} is not a number or a SPICE number") from None


# Rows

def _figure(source, where, figure):
    if not isinstance(figure, str):
        raise SpecError(f"{source}: {where}: figure must be a string, such as \"op.iq_ua\"")
    owner, _, quantity = figure.rpartition(".")
    if owner in FIGURES:
        if quantity not in FIGURES[owner]:
            raise SpecError(f"{source}: {where}: figure {figure!r} is not one that bench {owner} prints ({', '.join(FIGURES[owner])})")
        return BENCH_UNITS[quantity]
    if _CELL.fullmatch(owner) and quantity in LAYOUT_UNITS:
        return LAYOUT_UNITS[quantity]
    raise SpecError(f"{source}: {where}: figure {figure!r} is neither a bench figure ({', '.join(FIGURES)}) "
                    f"nor a layout figure (CELL or $top, then {', '.join(LAYOUT_UNITS)})")


def _row(source, index, entry, corner_names, earlier):
    where = _where("row", index, entry)
    if "name" not in entry:
        raise SpecError(f"{source}: {where} lacks name")
    if entry["name"] not in ROWS:
        raise SpecError(f"{source}: {where}: name is not a row the tool knows; known: {', '.join(ROWS)}")
    unknown = [key for key in entry if key not in ROW_KEYS]
    if unknown:
        raise SpecError(f"{source}: {where}: unknown key {unknown[0]!r}; a row takes {', '.join(ROW_KEYS)}")
    if entry["name"] in earlier:
        raise SpecError(f"{source}: {where}: name is already given to another row")
    if "figure" not in entry:
        raise SpecError(f"{source}: {where} lacks figure")
    unit = _figure(source, where, entry["figure"])

    # Limits
    if "min" not in entry and "max" not in entry:
        raise SpecError(f"{source}: {where} has neither min nor max")
    for key in ("min", "max"):
        if key in entry and not _is_number(entry[key]):
            raise SpecError(f"{source}: {where}: {key} = {entry[key]!r} is not a number")
    if "min" in entry and "max" in entry and entry["min"] > entry["max"]:
        raise SpecError(f"{source}: {where}: min {entry['min']} is above max {entry['max']}")
    if entry.get("unit", unit) != unit:
        raise SpecError(f"{source}: {where}: unit {entry['unit']!r} is not the unit of {entry['figure']}, {unit!r}")

    # Words
    for key in ("about", "reason"):
        if not isinstance(entry.get(key, ""), str):
            raise SpecError(f"{source}: {where}: {key} must be a string")
    if not isinstance(entry.get("stretch", False), bool):
        raise SpecError(f"{source}: {where}: stretch must be true or false")

    # Mismatch samples
    samples = entry.get("samples")
    if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 2):
        raise SpecError(f"{source}: {where}: samples = {samples!r} is not a whole number of at least 2")
    statistic = entry.get("statistic", "worst")
    if statistic not in STATISTICS:
        raise SpecError(f"{source}: {where}: statistic {statistic!r} is not one that signoff takes; known: {', '.join(STATISTICS)}")
    if statistic != "worst" and samples is None:
        raise SpecError(f"{source}: {where}: statistic {statistic!r} needs samples, a whole number of at least 2")

    # Corners of the row
    names = entry.get("corners")
    if names is not None:
        if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
            raise SpecError(f"{source}: {where}: corners must be a list of corner names")
        unknown = [name for name in names if name not in corner_names]
        if unknown:
            raise SpecError(f"{source}: {where}: corners names {unknown[0]!r}, which is not a corner of the specification")
        names = tuple(names)

    minimum, maximum = (float(entry[key]) if key in entry else None for key in ("min", "max"))
    return Row(entry["name"], entry["figure"], minimum, maximum, entry.get("unit", unit), entry.get("about", ""),
               entry.get("stretch", False), samples, statistic, names, entry.get("reason", ""))


# Whole specification

def _setting(path, parts, key, allowed):
    value, where = None, path
    for source, table in parts:
        if key not in table:
            continue
        if value is not None and table[key] != value:
            raise SpecError(f"{source}: {key} = {table[key]!r}, but an included file sets {key} = {value!r}")
        value, where = table[key], source
    if value != allowed:
        raise SpecError(f"{where}: {key} = {value!r}; the tool takes only {key} = {allowed!r}" if value is not None
                        else f"{where}: {key} is missing; the tool takes only {key} = {allowed!r}")
    return value


def load(path):
    path = Path(path)
    parts = _gather(path)
    for source, table in parts:
        unknown = [key for key in table if key not in TOP_KEYS]
        if unknown:
            raise SpecError(f"{source}: unknown top-level key {unknown[0]!r}; a specification takes {', '.join(TOP_KEYS)}")
    kind = _setting(path, parts, "kind", KIND)
    kit = _setting(path, parts, "kit", KIT)

    found = []
    for index, (source, entry) in enumerate(_entries(parts, "corner"), 1):
        made = _corner(source, index, entry)
        _check_corner(source, index, entry, [corner.name for corner in found])
        found.append(made)
    if not found:
        raise SpecError(f"{path}: no [[corner]] entries")

    rows = []
    for index, (source, entry) in enumerate(_entries(parts, "spec"), 1):
        rows.append(_row(source, index, entry, [corner.name for corner in found], [row.name for row in rows]))
    if not rows:
        raise SpecError(f"{path}: no [[spec]] rows")
    return Specification(path, kind, kit, tuple(found), tuple(rows))


def corners(path):
    return list(load(path).corners)


def corner(path, name):
    return load(path).corner(name)
