import math
import os
import re
import shutil
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_VALUE = re.compile(rf"^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*({NUMBER})(?:[ \t].*)?$", re.M)
_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|Unable to open|^Undefined parameter", re.M)

# A guard against a hung ngspice only: every run of this project ends within seconds, so no figure
# depends on it.
SAFETY_SECONDS = 1800


class SimulationError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root, "ihp-sg13g2")
    if not path.is_dir():
        raise SimulationError(f"the kit ihp-sg13g2 is not under {root}")
    return path


def header(corner, mismatch_seed=None, options=""):
    models = kit_root() / "libs.tech/ngspice/models"
    end = "_mismatch" if mismatch_seed is not None else ""
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}{end}",
        f".lib {models}/cornerRES.lib res_{corner.res}{end}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}{end}",
        f".option seed={1 if mismatch_seed is None else mismatch_seed} {options}".rstrip(),
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    lines += [f".param {name}={value}" for name, value in corner.params.items()]
    return "\n".join(lines) + "\n"


def prepare(folder):
    """Make a run folder with the kit's .spiceinit, held to one ngspice thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = kit_root() / "libs.tech/ngspice/.spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("\nset num_threads=1\n")
    return folder


def ngspice(folder, deck="deck.sp"):
    """Run a deck in batch mode in its folder, keep the log beside it and return the printed output."""
    folder = Path(folder)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit_root().parent))
    log_path = folder / Path(deck).with_suffix(".log").name
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, env=environment,
                              timeout=SAFETY_SECONDS)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired as expired:
        # A timed-out run hands back its partial output as bytes or None, even with text=True.
        parts = (expired.stdout, expired.stderr)
        log_path.write_text("".join(part.decode(errors="replace") if isinstance(part, bytes) else part or "" for part in parts))
        raise SimulationError(f"ngspice in {folder} did not finish within the safety limit of {SAFETY_SECONDS} s; "
                              f"its output so far is in {log_path.name}") from None
    log = done.stdout + done.stderr
    log_path.write_text(log)
    if done.returncode != 0 or _ERROR.search(log):
        found = _ERROR.search(log)
        raise SimulationError(f"ngspice failed in {folder}: {found.group(0) if found else f'exit code {done.returncode}'}")
    return done.stdout


def run(deck_text, corner, folder, netlists=(), mismatch_seed=None, options=""):
    """Run one deck body at one corner in its own folder, and return {name: value} of what it printed."""
    folder = prepare(folder)
    title, body = deck_text.split("\n", 1)
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    includes = "".join(f".include {Path(path).resolve()}\n" for path in netlists)
    (folder / "deck.sp").write_text(f"{title}\n{header(corner, mismatch_seed, options)}{includes}{body}\n.end\n")

    return printed_values(ngspice(folder))


def printed_values(text):
    return {name.lower(): float(value) for name, value in _VALUE.findall(text)}


def figure(values, name):
    """A printed figure by name; a missing or non-finite one is an error, never a zero."""
    if name not in values:
        raise SimulationError(f"the deck printed no {name}; it printed {', '.join(sorted(values)) or 'nothing'}")
    value = values[name]
    if not math.isfinite(value):
        raise SimulationError(f"{name} is {value}")
    return value
