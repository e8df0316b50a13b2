import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .topology import TOPOLOGIES, kind_family

GRID_UM = 0.01
MOS_MIN_FINGER_UM = 0.15
MOS_MIN_LENGTH_UM = 0.13
TOP_FIELDS = ("cell", "topology", "specification", "origin", "devices")

# The cell names the subcircuit and the files written for it, so it is a plain SPICE name
# and can hold no space, dot or path separator.
CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
CELL_RULE = "a letter, then letters, digits and underscores"


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple
    w: float
    l: float
    fingers: int = 1
    units: int = 1
    about: str = ""

    @property
    def family(self):
        return kind_family(self.model)


@dataclass(frozen=True)
class Design:
    path: Path
    cell: str
    topology: str
    specification: str
    origin: str
    devices: tuple
    raw: dict

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise DesignError(f"{self.path}: no device {name}")


def _on_grid(value):
    return abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6


def _number(path, name, entry, key):
    if key not in entry:
        raise DesignError(f"{path}: device {name} has no field {key!r}")
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DesignError(f"{path}: device {name} field {key!r} is not a number: {value!r}")
    if value <= 0:
        raise DesignError(f"{path}: device {name} field {key!r} must be positive, not {value}")
    return float(value)


def _count(path, name, entry, key):
    value = entry.get(key, 1)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DesignError(f"{path}: device {name} field {key!r} must be a whole number of at least 1, not {value!r}")
    return value


def parse(data, path="design point"):
    if not isinstance(data, dict):
        raise DesignError(f"{path}: the design point must be a JSON object")
    for key in TOP_FIELDS:
        if key not in data:
            raise DesignError(f"{path}: missing field {key!r}")
    cell = data["cell"]
    if not isinstance(cell, str) or not CELL_NAME.fullmatch(cell):
        raise DesignError(f"{path}: cell {cell!r} is not a plain SPICE name ({CELL_RULE})")
    topology = data["topology"]
    if topology not in TOPOLOGIES:
        raise DesignError(f"{path}: unknown topology {topology!r}; known: {', '.join(TOPOLOGIES)}")
    entries = data["devices"]
    if not isinstance(entries, dict):
        raise DesignError(f"{path}: 'devices' must be an object of device names")
    roles = {role.name: role for role in TOPOLOGIES[topology]}
    unknown = sorted(set(entries) - set(roles))
    if unknown:
        raise DesignError(f"{path}: unknown device {', '.join(unknown)} for topology {topology}")
    missing = [name for name in roles if name not in entries]
    if missing:
        raise DesignError(f"{path}: missing device {', '.join(missing)} for topology {topology}")

    devices = []
    for name, role in roles.items():
        entry = entries[name]
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: device {name} must be an object")
        model = entry.get("model")
        if model is None:
            raise DesignError(f"{path}: device {name} has no field 'model'")
        if kind_family(model) is None or kind_family(model) != kind_family(role.kind):
            raise DesignError(f"{path}: device {name} has unknown model {model!r}; it takes a {kind_family(role.kind)} such as {role.kind}")
        if kind_family(model) == "mos" and model != role.kind:
            raise DesignError(f"{path}: device {name} must be {role.kind}, not {model}")
        w = _number(path, name, entry, "w")
        l = _number(path, name, entry, "l")
        fingers = _count(path, name, entry, "fingers")
        units = _count(path, name, entry, "units")
        if kind_family(model) == "mos":
            finger = w / fingers
            if finger < MOS_MIN_FINGER_UM - 1e-9 or l < MOS_MIN_LENGTH_UM - 1e-9:
                raise DesignError(f"{path}: device {name} is below the kit's least finger width or length")
            if not (_on_grid(finger) and _on_grid(l)):
                raise DesignError(f"{path}: device {name} finger width {finger:g} um or length {l:g} um is off the 10 nm grid")
        elif not (_on_grid(w) and _on_grid(l)):
            raise DesignError(f"{path}: device {name} size {w:g} x {l:g} um is off the 10 nm grid")
        devices.append(Device(name, model, role.nets, w, l, fingers, units, role.about))

    return Design(Path(path), cell, topology, data["specification"], data["origin"], tuple(devices), data)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"{path}: cannot read the design point ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: not valid JSON ({error.msg} at line {error.lineno})") from None
    return parse(data, path)
