import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import simulate

RESISTOR_WIDTH = 0.5
RESISTOR_LENGTHS = (10.0, 40.0)
CAPACITOR_SIDES = (10.0, 40.0)


@dataclass(frozen=True)
class Passives:
    """rhigh of width RESISTOR_WIDTH as a line in its length, and cap_cmim as area plus edge."""
    ohms_per_um: float
    ohms_ends: float
    farads_per_um2: float
    farads_per_um: float

    def resistance(self, length):
        return self.ohms_per_um * length + self.ohms_ends

    def length_for(self, ohms):
        return (ohms - self.ohms_ends) / self.ohms_per_um

    def capacitance(self, width, length):
        return self.farads_per_um2 * width * length + self.farads_per_um * 2 * (width + length)


def condition(corner):
    return (getattr(corner, "res", "typ"), getattr(corner, "cap", "typ"), corner.temp)


def _deck(res, cap, temp):
    kit = simulate.kit_root() / "libs.tech/ngspice/models"
    lines = [
        f"* rhigh and cap_cmim at res {res}, cap {cap}, {temp:g} C",
        f".lib {kit}/cornerRES.lib res_{res}",
        f".lib {kit}/cornerCAP.lib cap_{cap}",
        f".temp {temp:g}",
    ]
    for index, length in enumerate(RESISTOR_LENGTHS):
        lines += [f"xr{index} r{index} 0 0 rhigh w={RESISTOR_WIDTH}u l={length}u", f"ir{index} 0 r{index} 1u"]
    for index, side in enumerate(CAPACITOR_SIDES):
        lines += [f"xc{index} c{index} 0 cap_cmim w={side}u l={side}u", f"vc{index} c{index} 0 dc 0 ac 1"]
    lines += [".control", "op"]
    lines += [f"let ohms{index} = v(r{index}) / 1e-6\nprint ohms{index}" for index in range(len(RESISTOR_LENGTHS))]
    lines += ["ac lin 1 1k 1k"]
    lines += [f"let farads{index} = -imag(i(vc{index})) / (2 * pi * 1000)\nprint farads{index}" for index in range(len(CAPACITOR_SIDES))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _measure(job):
    (res, cap, temp), folder = job
    folder = simulate.prepare(folder)
    (folder / "deck.sp").write_text(_deck(res, cap, temp))
    values = simulate.printed_values(simulate.ngspice(folder))
    ohms = [simulate.figure(values, f"ohms{index}") for index in range(len(RESISTOR_LENGTHS))]
    farads = [simulate.figure(values, f"farads{index}") for index in range(len(CAPACITOR_SIDES))]

    per_um = (ohms[1] - ohms[0]) / (RESISTOR_LENGTHS[1] - RESISTOR_LENGTHS[0])
    ends = ohms[0] - per_um * RESISTOR_LENGTHS[0]
    small, large = CAPACITOR_SIDES
    # Area and edge from two squares: C = a s^2 + 4 e s.
    edge = (farads[0] * large ** 2 - farads[1] * small ** 2) / (4 * small * large * (large - small))
    area = (farads[0] - 4 * edge * small) / small ** 2
    found = Passives(per_um, ends, area, edge)
    if not all(math.isfinite(value) for value in (per_um, ends, area, edge)) or per_um <= 0 or area <= 0:
        raise simulate.SimulationError(f"{folder}: passives out of reason: {found}")
    return found


def measure(corners, folder, jobs=1):
    """Passive values at every (res, cap, temperature) of the corners, one ngspice run each."""
    wanted = sorted({condition(corner) for corner in corners}, key=lambda key: (key[0], key[1], key[2]))
    jobs_list = [(key, Path(folder) / f"res_{key[0]}_cap_{key[1]}_{key[2]:g}C") for key in wanted]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = list(pool.map(_measure, jobs_list))
    return dict(zip(wanted, found))
