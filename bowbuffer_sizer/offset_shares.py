import copy
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import benches, netlist, simulate, spec
from .design import GRID_UM, load, parse
from .simulate import SimulationError

AREA_FACTOR = 10
SIDE_FACTOR = math.sqrt(AREA_FACTOR)
AREA_TOLERANCE = 0.02
CORNER = "tt"
LEAST_SAMPLES = 3

# Share of a group's offset variance that ten times its gate area takes away, by Pelgrom's law
REMOVED = 1 - 1 / AREA_FACTOR

# A part more than this many standard errors below zero is not noise, and stops the command.
NOISE_LIMIT = 3.0

# Variants: name, file label and the devices drawn at ten times the area
VARIANTS = (
    ("as drawn", "as_drawn", ()),
    ("pair x10", "pair_x10", ("m1", "m2")),
    ("mirror x10", "mirror_x10", ("m3", "m4")),
)

# Each part of the as-drawn variance as weights on the variants' sample variances
WEIGHTS = {
    "pair": {"as drawn": 1 / REMOVED, "pair x10": -1 / REMOVED},
    "mirror": {"as drawn": 1 / REMOVED, "mirror x10": -1 / REMOVED},
    "rest": {"as drawn": 1 - 2 / REMOVED, "pair x10": 1 / REMOVED, "mirror x10": 1 / REMOVED},
}


class ShareError(Exception):
    pass


@dataclass(frozen=True)
class Part:
    name: str
    variance: float
    error: float
    share: float

    @property
    def within_noise(self):
        return self.variance < 0 and self.variance >= -NOISE_LIMIT * self.error


# Scaled variants

def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 2)


def scaled(design, names):
    """The design point with the named devices at ten times the gate area and the same fingers, units and W/L."""
    data = copy.deepcopy(design.raw)
    for name in names:
        device = design.device(name)
        entry = data["devices"][name]
        entry["w"] = round(snap(device.w / device.fingers * SIDE_FACTOR) * device.fingers, 2)
        entry["l"] = snap(device.l * SIDE_FACTOR)
        ratio = entry["w"] * entry["l"] / (device.w * device.l)
        if abs(ratio / AREA_FACTOR - 1) > AREA_TOLERANCE:
            raise ShareError(f"{design.path}: {name} on the 10 nm grid has {ratio:.3f} times its area, "
                             f"more than {100 * AREA_TOLERANCE:g} % from {AREA_FACTOR}")
    return parse(data, design.path)


def variants(design):
    return {name: scaled(design, names) for name, _, names in VARIANTS}


# Runs

def sample(job):
    """One mismatch sample of the offset bench, in mV."""
    deck_text, corner, netlist_path, folder, seed = job
    values = simulate.run(deck_text, corner, folder, [netlist_path], mismatch_seed=seed)
    try:
        return simulate.figure(values, "vos_mv")
    except SimulationError as error:
        raise SimulationError(f"{folder}: {error}") from None


def measure(designs, corner, out_folder, samples, jobs):
    """The offset samples of every variant for seeds 1 to samples, {variant: [mV, ...]}."""
    out_folder = Path(out_folder)
    labels = {name: label for name, label, _ in VARIANTS}
    work = []
    for name, design in designs.items():
        path = out_folder / f"{labels[name]}.spice"
        path.write_text(netlist.subcircuit(design, generator=f"bowbuffer_sizer.offset_shares ({name})"))
        deck_text = benches.deck("offset", design)
        work += [(deck_text, corner, path, out_folder / "runs" / f"{labels[name]}_seed{seed:03d}", seed)
                 for seed in range(1, samples + 1)]

    # Drop the queued runs when one fails, so that a broken bench stops at once and not after every seed.
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        values = list(pool.map(sample, work))
    finally:
        pool.shutdown(cancel_futures=True)
    return {name: values[index * samples:(index + 1) * samples] for index, name in enumerate(designs)}


# Division of the variance

def split(sigmas):
    """Pair, mirror and rest variances from the sample sigmas of the three variants."""
    return {part: sum(weight * sigmas[name] ** 2 for name, weight in weights.items()) for part, weights in WEIGHTS.items()}


def divide(samples):
    """The sigma of each variant and the three parts with their standard errors.

    Each part is a fixed sum of the variants' sample variances, and so the mean of one term per
    seed; its standard error comes from the spread of those terms. The same seeds in every variant
    make the terms of one seed move together, and the spread of the terms takes that in."""
    counts = {len(values) for values in samples.values()}
    if len(counts) != 1:
        raise ShareError(f"the variants hold unequal sample counts: {sorted(counts)}")
    count = counts.pop()
    if count < LEAST_SAMPLES:
        raise ShareError(f"{count} samples per variant; a sigma needs at least {LEAST_SAMPLES}")

    squares = {name: (np.asarray(values) - np.mean(values)) ** 2 for name, values in samples.items()}
    sigmas = {name: math.sqrt(square.sum() / (count - 1)) for name, square in squares.items()}
    total = sigmas["as drawn"] ** 2
    if total == 0:
        raise ShareError("the as-drawn offset is equal for every seed, so there is no variance to divide")

    parts = []
    for part, variance in split(sigmas).items():
        terms = sum(weight * squares[name] for name, weight in WEIGHTS[part].items())
        error = math.sqrt(count) * float(np.std(terms, ddof=1)) / (count - 1)
        parts.append(Part(part, variance, error, variance / total))
    return sigmas, parts


def check(parts):
    for part in parts:
        if part.variance < -NOISE_LIMIT * part.error:
            raise ShareError(f"the {part.name} variance is {part.variance:.4g} mV2, more than {NOISE_LIMIT:g} standard errors "
                             f"({part.error:.3g} mV2) below zero; the tenfold area did not act as Pelgrom's law has it")


# Report

def _size(device):
    return f"{device.w:g} x {device.l:g}"


def report(command, design, corner, designs, found, sigmas, parts, seconds, jobs):
    count = len(found["as drawn"])
    runs = count * len(found)
    lines = [
        f"Made by `{command}`.",
        "",
        f"# Offset variance shares of {design.cell}",
        "",
        f"Design point {design.path.as_posix()}, specification {design.specification}, corner {corner.name}, "
        f"mismatch seeds 1 to {count} in every variant, {runs} ngspice runs of the offset bench in {seconds:.1f} s "
        f"of wall time on {jobs} workers.",
        "",
        "| Variant | Samples | Mean mV | Sigma mV |",
        "|---|---|---|---|",
        *(f"| {name} | {len(values)} | {np.mean(values):.4f} | {sigmas[name]:.4f} |" for name, values in found.items()),
        "",
        "| Device | Units | Fingers | Drawn w x l um | Scaled w x l um | Area ratio |",
        "|---|---|---|---|---|---|",
    ]
    for name, _, names in VARIANTS:
        for device_name in names:
            drawn, grown = design.device(device_name), designs[name].device(device_name)
            ratio = grown.w * grown.l / (drawn.w * drawn.l)
            lines.append(f"| {device_name} | {drawn.units} | {drawn.fingers} | {_size(drawn)} | {_size(grown)} | {ratio:.4f} |")
    lines += [
        "",
        "| Part | Variance mV2 | Standard error mV2 | Share |",
        "|---|---|---|---|",
        *(f"| {part.name} | {part.variance:.4f} | {part.error:.4f} | {part.share:.4f}"
          f"{' (negative, within noise)' if part.within_noise else ''} |" for part in parts),
        "",
        f"With s0, sp and sm the sigmas as drawn, with the pair at ten times its area and with the mirror at ten "
        f"times its area, the pair variance is (s0² − sp²) / {REMOVED:g}, the mirror variance (s0² − sm²) / {REMOVED:g}, "
        f"and the rest is s0² less both; the shares are fractions of s0². The scaled devices keep their fingers and "
        f"units, with w and l times √{AREA_FACTOR} on the 10 nm grid.",
        "",
        f"A part more than {NOISE_LIMIT:g} standard errors below zero stops the command. A smaller negative part is "
        f"kept as computed, not set to zero, so that the three shares still add up to one. The rest also carries the "
        f"sample covariance of the pair and mirror draws, which is zero on average but not in {count} seeds.",
    ]
    return "\n".join(lines) + "\n"


def main(design_path, out_folder, samples=200, jobs=1):
    """Measure and divide the offset variance of a design point; 0 when it divides."""
    design = load(design_path)
    if samples < LEAST_SAMPLES:
        raise ShareError(f"{samples} samples per variant; a sigma needs at least {LEAST_SAMPLES}")
    if jobs < 1:
        raise SimulationError(f"jobs must be at least 1, not {jobs}")
    corner = spec.corner(design.specification, CORNER)
    designs = variants(design)

    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    found = measure(designs, corner, out_folder, samples, jobs)
    seconds = time.monotonic() - started

    sigmas, parts = divide(found)
    check(parts)
    command = (f"python3 -m bowbuffer_sizer offset-shares {Path(design_path).as_posix()} "
               f"--samples {samples} --jobs {jobs} --out {out_folder.as_posix()}")
    path = out_folder / "report.md"
    path.write_text(report(command, design, corner, designs, found, sigmas, parts, seconds, jobs))

    print(f"{design.cell}: {len(designs) * samples} ngspice runs in {seconds:.1f} s of wall time on {jobs} workers")
    print(f"{'variant':12} {'samples':>7} {'sigma mV':>9}")
    for name, values in found.items():
        print(f"{name:12} {len(values):7d} {sigmas[name]:9.4f}")
    for part in parts:
        noise = "  negative, within noise" if part.within_noise else ""
        print(f"{part.name:12} share {part.share:7.4f}  variance {part.variance:8.4f} mV2 ± {part.error:.4f}{noise}")
    print(f"report in {path}")
    return 0
