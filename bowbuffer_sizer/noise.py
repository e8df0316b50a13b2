import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import simulate, tables

# Characterisation grid: current density in A per um of width, length in um, one finger of
# 1 um at VDS 0.5 V and VSB 0. PMOS values are magnitudes, as in the tables.
DENSITIES = (5e-9, 1e-8, 2e-8, 5e-8, 1e-7, 2e-7, 5e-7, 1e-6, 2e-6)
LENGTHS = (0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0, 10.0)
FINGER_WIDTH = 1.0
DRAIN_SOURCE = 0.5
LOWEST, HIGHEST, POINTS_PER_DECADE = 1.0, 1e7, 4
AXES = ("density", "length", "frequency")

# Gate-referred noise of a device is its drain current noise over gm^2, in V^2/Hz, reduced to
#
#     S_vg(f) = K(density, L) / (W L f^EF) + white(density, L) * 2 q ID / gm^2 * (1 + (f / excess(density, L))^2)
#
# with W and L in um. EF is one number per model and condition. K, white and excess are fitted at
# every grid point and interpolated in log density and log length through their logarithms.
# white is the simulated white drain noise over 2 q ID. In weak inversion it is about 1 for the
# NMOS and about 1.8 for the PMOS, whose model card sets the thermal noise factor fnto to 1.85,
# and it falls in strong inversion towards 4 kT gamma gm / (2 q ID). excess is the frequency at
# which the white floor has doubled. PSP's drain noise rises as f^2 and doubles at several times
# fT, which for a long, weakly inverted device lies within the band.
#
# Stored per point: current and gm in A and S per um of width, spectrum as the simulated S_vg of
# the 1 um device, flicker as K in V^2 um^2 Hz^(EF - 1), white as a share and excess in Hz.
QUANTITIES = ("current", "gm", "spectrum", "flicker", "white", "excess")
CHARGE = 1.602176634e-19

# The flicker exponent is scanned over this range in coarse steps, then finely around the best.
EXPONENT_RANGE = (0.5, 1.5)
EXPONENT_STEPS = (0.01, 0.001)

# Gates are found by one DC sweep shared by every device, at 2 mV steps, where each drain
# current meets its target. Each gate then has its own source, which is also the noise input.
# The sweep starts below 0 V, because at ff and 125 C a short NMOS carries more than the lowest
# densities with its gate at the source.
GATE_STEP = 0.002
GATE_BOTTOM = -0.4

# A fit worse than this at any grid point and frequency fails the build.
MISFIT_LIMIT = 0.1

# The noise scales with total width over these finger widths. At tt and 27 C, an NMOS of L 0.5 um
# at 10 nA/um has 38 % more flicker noise at 1 Hz with fingers of 0.15 um than 1 um fingers give,
# and 14 % more with fingers of 0.3 um, so narrower fingers are refused.
NARROWEST, WIDEST = 0.3, 5.0

FORMAT = 1


class NoiseError(tables.TableError):
    pass


def frequency_axis():
    decades = round(math.log10(HIGHEST / LOWEST))
    return LOWEST * 10.0 ** (np.arange(decades * POINTS_PER_DECADE + 1) / POINTS_PER_DECADE)


def file_name(model, process, temp):
    return f"noise_{tables.file_name(model, process, temp)}"


# Noise decks

def noise_deck(model, process, temp):
    """One run: a device per length, biased at each density in turn, and a noise run of each."""
    sign = tables.polarity(model)
    models = simulate.kit_root() / "libs.tech/ngspice/models"
    lines = [
        f"* noise of {model} at mos_{process}, {temp:g} C",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".temp {temp:g}",
        f"vdrain supply 0 {sign * DRAIN_SOURCE:g}",
        "vsweep shared 0 0",
    ]

    # The drain current flows through a 0 V sense source, and a 1 ohm copy of it is the noise
    # output, so onoise is the drain current noise in A/sqrt(Hz) into a drain that stands still.
    for j, length in enumerate(LENGTHS):
        lines += [
            f"vsense{j} supply d{j} 0",
            f"x{j} d{j} g{j} 0 0 {model} w={FINGER_WIDTH:g}u l={length:g}u ng=1",
            f"vgate{j} g{j} shared dc 0 ac 1",
            f"hout{j} out{j} 0 vsense{j} 1",
        ]

    # Gate voltages
    lines += [".control", "set numdgt=10", "set appendwrite"]
    lines.append(f"dc vsweep {sign * GATE_BOTTOM:g} {sign * tables.GATE_TOP:g} {sign * GATE_STEP:g}")
    for j in range(len(LENGTHS)):
        lines.append(f"let drain{j} = {sign} * i(vsense{j})")
        for i, density in enumerate(DENSITIES):
            lines.append(f"meas dc vgs_{i}_{j} find v(shared) when drain{j}={density * FINGER_WIDTH:g}")
    lines.append("alter vsweep 0")

    # Bias, then a noise run per device; each run makes a spectrum plot and an integral plot.
    analyses = 0
    for i in range(len(DENSITIES)):
        lines += [f"alter vgate{j} $&dc1.vgs_{i}_{j}" for j in range(len(LENGTHS))]
        lines.append("op")
        for j in range(len(LENGTHS)):
            for quantity, saved in (("current", "ids"), ("gm", "gm")):
                lines += [f"let {quantity}_{i}_{j} = @n.x{j}.n{model}[{saved}]", f"print {quantity}_{i}_{j}"]
        for j in range(len(LENGTHS)):
            analyses += 1
            lines += [
                f"noise v(out{j}) vgate{j} dec {POINTS_PER_DECADE} {LOWEST:g} {HIGHEST:g}",
                f"setplot noise{2 * analyses - 1}",
                "write noise.raw onoise_spectrum",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _simulate(model, process, temp, folder):
    """Drain current, gm and gate-referred spectrum of the device at every grid point."""
    folder = simulate.prepare(folder)
    raw = folder / "noise.raw"
    raw.unlink(missing_ok=True)
    (folder / "deck.sp").write_text(noise_deck(model, process, temp))
    printed = simulate.printed_values(simulate.ngspice(folder))
    plots = tables.read_raw(raw)
    raw.unlink()

    points = len(DENSITIES) * len(LENGTHS)
    if len(plots) != points:
        raise NoiseError(f"{folder}: {len(plots)} noise spectra written, {points} expected")
    frequencies = frequency_axis()
    shape = (len(DENSITIES), len(LENGTHS))
    current, gm = np.empty(shape), np.empty(shape)
    drain = np.empty(shape + frequencies.shape)
    for i in range(len(DENSITIES)):
        for j in range(len(LENGTHS)):
            current[i, j] = simulate.figure(printed, f"current_{i}_{j}")
            gm[i, j] = simulate.figure(printed, f"gm_{i}_{j}")
            plot = plots[i * len(LENGTHS) + j]
            found = plot.get("frequency", np.array([]))
            if found.shape != frequencies.shape or np.max(np.abs(found / frequencies - 1)) > 1e-6:
                raise NoiseError(f"{folder}: spectrum {i * len(LENGTHS) + j + 1} does not run from {LOWEST:g} to {HIGHEST:g} Hz at {POINTS_PER_DECADE} points a decade")
            if "onoise_spectrum" not in plot:
                raise NoiseError(f"{folder}: spectrum {i * len(LENGTHS) + j + 1} lacks onoise_spectrum")
            drain[i, j] = plot["onoise_spectrum"] ** 2

    if not np.all((current > 0) & (gm > 0)):
        raise NoiseError(f"{folder}: a device has no positive drain current or gm")
    return current, gm, drain / gm[:, :, None] ** 2


def _parts(target, frequencies, exponent):
    """Flicker, white and f^2 parts of spectra over the last axis, and the summed squared error.

    The fit is least squares in relative error, with the columns scaled to unit length because
    f^-EF and f^2 span 21 decades between them.
    """
    basis = np.stack([frequencies ** -exponent / target, 1 / target, frequencies ** 2 / target], axis=-1)
    scale = np.sqrt(np.sum(basis ** 2, axis=-2))
    scaled = basis / scale[..., None, :]
    normal = np.einsum("...fa,...fb->...ab", scaled, scaled)
    parts = np.linalg.solve(normal, np.sum(scaled, axis=-2)[..., None])[..., 0] / scale
    return parts, float(np.sum((np.einsum("...fa,...a->...f", basis, parts) - 1) ** 2))


def fit(spectrum, frequencies):
    """Shared flicker exponent, and the flicker, white and f^2 parts of spectra over the last axis."""
    target = np.asarray(spectrum, dtype=float)
    low, high = EXPONENT_RANGE
    coarse, fine = EXPONENT_STEPS
    candidates = np.arange(low, high + coarse / 2, coarse)
    exponent = min(candidates, key=lambda candidate: _parts(target, frequencies, candidate)[1])
    candidates = np.arange(max(low, exponent - coarse), min(high, exponent + coarse) + fine / 2, fine)
    exponent = float(np.round(min(candidates, key=lambda candidate: _parts(target, frequencies, candidate)[1]), 6))
    if not low < exponent < high:
        raise NoiseError(f"the flicker exponent fit stopped at the end of its range, {exponent:g}")

    parts, _ = _parts(target, frequencies, exponent)
    if not np.all(parts > 0):
        raise NoiseError("a spectrum fits with a flicker, white or f^2 part that is not positive")
    model = parts[..., 0, None] * frequencies ** -exponent + parts[..., 1, None] + parts[..., 2, None] * frequencies ** 2
    misfit = float(np.max(np.abs(model / target - 1)))
    return exponent, parts[..., 0], parts[..., 1], parts[..., 2], misfit


def _characterise(job):
    model, process, temp, folder, out_folder = job
    current, gm, spectrum = _simulate(model, process, temp, folder)
    exponent, flicker, white, rising, misfit = fit(spectrum, frequency_axis())
    if misfit > MISFIT_LIMIT:
        raise NoiseError(f"{folder}: the noise model misses a simulated spectrum by {misfit:.1%}, more than {MISFIT_LIMIT:.0%}")

    data = {
        "current": current / FINGER_WIDTH, "gm": gm / FINGER_WIDTH, "spectrum": spectrum,
        "flicker": flicker * FINGER_WIDTH * np.array(LENGTHS)[None, :],
        "white": white * gm ** 2 / (2 * CHARGE * current),
        "excess": np.sqrt(white / rising),
    }
    return save(out_folder / file_name(model, process, temp), model, process, temp, exponent, misfit, data)


def build(spec_paths, out_folder, jobs=None):
    """Simulate the noise of both models at every condition of the specifications and write one file each."""
    out_folder = Path(out_folder)
    pairs = tables.conditions(spec_paths)
    jobs = len(os.sched_getaffinity(0)) if jobs is None else jobs
    if jobs < 1:
        raise NoiseError(f"jobs must be at least 1, not {jobs}")
    work = [(model, process, temp, out_folder / "runs" / f"noise_{tables.condition_label(model, process, temp)}", out_folder)
            for model in tables.MODELS for process, temp in pairs]

    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        written = list(pool.map(_characterise, work))
    seconds = time.monotonic() - started
    return written, len(work), seconds, jobs


# Noise files

def save(path, model, process, temp, exponent, misfit, data):
    meta = {
        "format": FORMAT, "model": model, "process": process, "temp": temp,
        "exponent": exponent, "misfit": misfit, "axes": list(AXES),
        "generator": "bowbuffer_sizer.noise",
    }
    axes = {"density": np.array(DENSITIES), "length": np.array(LENGTHS), "frequency": frequency_axis()}
    return tables.write_archive(path, meta, {**axes, **data})


def load(path):
    path = Path(path)
    contents, meta = tables.read_archive(path, (*AXES, *QUANTITIES), NoiseError, "noise file", "noise file",
                                         "build the noise characterisation first")
    try:
        model, process, temp = meta["model"], meta["process"], float(meta["temp"])
        exponent, misfit = float(meta["exponent"]), float(meta["misfit"])
    except (ValueError, KeyError, TypeError):
        raise NoiseError(f"{path}: the noise file's meta record is garbled") from None
    if meta.get("format") != FORMAT:
        raise NoiseError(f"{path}: noise format {meta.get('format')!r}, expected {FORMAT}; build the noise characterisation again")
    if model not in tables.MODELS or process not in tables.PROCESSES:
        raise NoiseError(f"{path}: the noise file is for {model} at {process}, which the characterisation does not cover")
    if not 0 < exponent < 3:
        raise NoiseError(f"{path}: flicker exponent {exponent:g} is not between 0 and 3")

    axes = [np.asarray(contents[name], dtype=float) for name in AXES]
    for name, axis in zip(AXES, axes):
        if axis.ndim != 1 or axis.size < 2 or not np.all(axis > 0) or not np.all(np.diff(axis) > 0):
            raise NoiseError(f"{path}: axis {name} is not a rising list of at least two positive values")
    data = {}
    for quantity in QUANTITIES:
        values = np.asarray(contents[quantity], dtype=float)
        shape = tuple(axis.size for axis in axes) if quantity == "spectrum" else (axes[0].size, axes[1].size)
        if values.shape != shape:
            raise NoiseError(f"{path}: {quantity} has shape {values.shape}, the axes give {shape}")
        if not np.all(np.isfinite(values) & (values > 0)):
            raise NoiseError(f"{path}: {quantity} must be finite and positive everywhere")
        data[quantity] = values
    return Noise(path, model, process, temp, exponent, misfit, *axes, data)


def load_for(folder, model, process, temp):
    return load(Path(folder) / file_name(model, process, temp))


# Lookups

def _bracket(axis, value, name):
    """Index and share of a value between two points of a rising axis, in logarithms."""
    low, high = axis[0], axis[-1]
    if not low * (1 - 1e-9) <= value <= high * (1 + 1e-9):
        raise NoiseError(f"{name} {value:g} is outside the characterised range {low:g} to {high:g}")
    index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, axis.size - 2))
    share = math.log(value / axis[index]) / math.log(axis[index + 1] / axis[index])
    return index, min(max(share, 0.0), 1.0)


@dataclass(frozen=True)
class Noise:
    path: Path
    model: str
    process: str
    temp: float
    exponent: float
    misfit: float
    density: np.ndarray
    length: np.ndarray
    frequency: np.ndarray
    data: dict

    def parts(self, width_um, length_um, fingers, current_a):
        """K, white share and excess frequency of one device, interpolated to its density and length."""
        where = f"{self.model} noise at {self.process}, {self.temp:g} C"
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise NoiseError(f"{where}: fingers must be a whole number of at least 1, not {fingers!r}")
        if not width_um > 0:
            raise NoiseError(f"{where}: width must be positive, not {width_um!r}")
        if not current_a > 0:
            raise NoiseError(f"{where}: drain current must be positive, not {current_a!r}")

        finger = width_um / fingers
        if not NARROWEST <= finger <= WIDEST:
            raise NoiseError(f"{where}: finger width {finger:g} um is outside {NARROWEST:g} to {WIDEST:g} um")
        brackets = [
            _bracket(self.density, current_a / width_um, f"{where}: current density (A/um)"),
            _bracket(self.length, length_um, f"{where}: length (um)"),
        ]
        corners = tuple(slice(index, index + 2) for index, _ in brackets)

        def blend(values):
            block = np.log(values[corners])
            for _, share in brackets:
                block = block[0] * (1 - share) + block[1] * share
            return float(np.exp(block))

        return blend(self.data["flicker"]), blend(self.data["white"]), blend(self.data["excess"])

    def _band(self, frequencies_hz):
        frequencies = np.asarray(frequencies_hz, dtype=float)
        low, high = self.frequency[0], self.frequency[-1]
        if not np.all((frequencies >= low * (1 - 1e-9)) & (frequencies <= high * (1 + 1e-9))):
            raise NoiseError(f"{self.model} noise: frequencies must lie in the characterised band, {low:g} to {high:g} Hz")
        return frequencies

    def flicker_psd(self, width_um, length_um, fingers, current_a, frequencies_hz):
        constant, _, _ = self.parts(width_um, length_um, fingers, current_a)
        return constant / (width_um * length_um * self._band(frequencies_hz) ** self.exponent)

    def thermal_psd(self, width_um, length_um, fingers, current_a, gm_s, frequencies_hz):
        _, white, excess = self.parts(width_um, length_um, fingers, current_a)
        if not gm_s > 0:
            raise NoiseError(f"{self.model} noise: gm must be positive, not {gm_s!r}")
        return white * 2 * CHARGE * current_a / gm_s ** 2 * (1 + (self._band(frequencies_hz) / excess) ** 2)

    def gate_psd(self, width_um, length_um, fingers, current_a, gm_s, frequencies_hz):
        """Gate-referred noise voltage density of one device, in V^2/Hz, at each frequency."""
        return (self.flicker_psd(width_um, length_um, fingers, current_a, frequencies_hz)
                + self.thermal_psd(width_um, length_um, fingers, current_a, gm_s, frequencies_hz))
