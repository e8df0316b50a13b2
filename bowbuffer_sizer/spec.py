import tomllib
from dataclasses import dataclass
from pathlib import Path


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict


def _read(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise SpecError(f"{path}: cannot read the specification ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None


def corners(path):
    data = _read(path)
    found = []
    for entry in data.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise SpecError(f"{path}: a [[corner]] lacks {', '.join(missing)}")
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), dict(entry.get("params", {}))))
    if not found:
        raise SpecError(f"{path}: no [[corner]] entries")
    return found


def corner(path, name):
    for one in corners(path):
        if one.name == name:
            return one
    raise SpecError(f"{path}: no corner named {name!r}")
