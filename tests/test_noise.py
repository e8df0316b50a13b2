import json
import math
from pathlib import Path

import numpy as np
import pytest

from bowbuffer_sizer import noise, simulate, tables

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build/tables"
SPECS = [ROOT / "specs/trim_2p.toml", ROOT / "specs/trim_5p.toml"]
CASES = ROOT / "tests/cases"
CONDITIONS = tables.conditions(SPECS)

# Off-grid point, between grid values of length and current density, in weak inversion
LENGTH, DENSITY = 1.2, 30e-9
CORNERS = pytest.mark.parametrize("process, temp", [("tt", 27.0), ("ss", 125.0)])
MODELS = pytest.mark.parametrize("model", tables.MODELS)

# A fresh simulation reads the spectrum once a decade from 1 Hz to 10 MHz.
CHECKED = (1.0, 100.0, 1e6)
DECADES = 8


@pytest.fixture(scope="session")
def characterised(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    written, runs, seconds, workers = noise.build(SPECS, folder)
    print(f"\nnoise: {runs} ngspice runs for {len(written)} files in {seconds:.1f} s of wall time on {workers} workers")
    return folder


def load(folder, model, process="tt", temp=27.0):
    return noise.load_for(folder, model, process, temp)


def simulate_device(folder, model, process, temp, width, length, fingers, density):
    """Drain current, gm and gate-referred noise of one device.

    The gate is set from the tables' density lookup, not by the characterisation's own sweep, so
    that the bias is found another way.
    """
    point = tables.load_for(TABLES, model, process, temp).lookup(
        length, noise.DRAIN_SOURCE, 0.0, width / fingers, fingers, density=density)
    polarity = tables.polarity(model)
    models = simulate.kit_root() / "libs.tech/ngspice/models"
    lines = [
        f"* {model} noise against its characterisation",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".temp {temp:g}",
        f"vgate gate 0 dc {polarity * point.vgs:.9g} ac 1",
        f"vdrain supply 0 dc {polarity * noise.DRAIN_SOURCE:g}",
        "vsense supply drain 0",
        f"xm drain gate 0 0 {model} w={width:g}u l={length:g}u ng={fingers}",
        "hout out 0 vsense 1",
        ".control",
        "set numdgt=10",
        "op",
        f"let current = @n.xm.n{model}[ids]",
        "print current",
        f"let gm = @n.xm.n{model}[gm]",
        "print gm",
        f"noise v(out) vgate dec 1 1 {10 ** (DECADES - 1):g}",
        "setplot noise1",
    ]
    for decade in range(DECADES):
        lines += [f"let drain_{decade} = onoise_spectrum[{decade}] ^ 2", f"print drain_{decade}"]
    lines += [".endc", ".end"]

    folder = simulate.prepare(folder)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    values = simulate.printed_values(simulate.ngspice(folder))
    current, gm = simulate.figure(values, "current"), simulate.figure(values, "gm")
    spectrum = {10.0 ** decade: simulate.figure(values, f"drain_{decade}") / gm ** 2 for decade in range(DECADES)}
    return current, gm, spectrum


@pytest.fixture(scope="session")
def off_grid(tmp_path_factory):
    found = {}

    def run(model, process, temp):
        if (model, process, temp) not in found:
            folder = tmp_path_factory.mktemp(f"off_grid_{model}_{process}")
            found[model, process, temp] = simulate_device(folder, model, process, temp, 1.0, LENGTH, 1, DENSITY)
        return found[model, process, temp]

    assert all(abs(LENGTH - length) > 1e-6 for length in noise.LENGTHS)
    assert all(abs(DENSITY - density) > 1e-12 for density in noise.DENSITIES)
    return run


def compare(record_property, name, model_psd, reference_psd, tolerance, reference="simulation"):
    """A failure message, or None; the figures are recorded and printed either way."""
    error = model_psd / reference_psd - 1
    record_property(f"{name}_model", model_psd)
    record_property(f"{name}_reference", reference_psd)
    record_property(f"{name}_error", error)
    text = f"{name}: model {model_psd:.4g}, {reference} {reference_psd:.4g} V^2/Hz, error {error:+.1%}"
    print(text)
    return None if abs(error) <= tolerance else f"{text}, limit {tolerance:.0%}"


# Files

@MODELS
@pytest.mark.parametrize("process, temp", CONDITIONS)
def test_every_file_is_built_for_its_condition(characterised, model, process, temp):
    found = load(characterised, model, process, temp)
    assert (found.model, found.process, found.temp) == (model, process, temp)
    assert found.data["spectrum"].shape == (len(noise.DENSITIES), len(noise.LENGTHS), len(noise.frequency_axis()))
    for quantity in ("current", "gm", "flicker", "white", "excess"):
        assert found.data[quantity].shape == (len(noise.DENSITIES), len(noise.LENGTHS))
    print(f"{model} {process} {temp:g} C: flicker exponent {found.exponent:.3f}, worst misfit {found.misfit:.2%}")
    assert 0.7 <= found.exponent <= 1.3


@MODELS
def test_characterised_current_meets_the_grid(characterised, model):
    errors = {}
    for process, temp in CONDITIONS:
        current = load(characterised, model, process, temp).data["current"]
        errors[process, temp] = np.max(np.abs(current / np.array(noise.DENSITIES)[:, None] - 1))
    worst = max(errors, key=errors.get)
    print(f"{model}: channel current off its grid density by at most {errors[worst]:.2%}, at {worst[0]} {worst[1]:g} C")
    assert errors[worst] < 0.02


def test_fit_recovers_a_known_spectrum():
    frequencies = noise.frequency_axis()
    spectrum = 3e-10 * frequencies ** -0.87 + 2e-14 * (1 + (frequencies / 4e6) ** 2)
    exponent, flicker, white, rising, misfit = noise.fit(spectrum[None, :], frequencies)
    assert exponent == pytest.approx(0.87, abs=1e-9)
    assert flicker[0] == pytest.approx(3e-10, rel=1e-6)
    assert white[0] == pytest.approx(2e-14, rel=1e-6)
    assert math.sqrt(white[0] / rising[0]) == pytest.approx(4e6, rel=1e-6)
    assert misfit < 1e-9


# Against fresh simulations

@MODELS
@CORNERS
def test_model_matches_a_fresh_simulation_off_the_grid(characterised, off_grid, record_property, model, process, temp):
    current, gm, spectrum = off_grid(model, process, temp)
    psd = load(characterised, model, process, temp).gate_psd(1.0, LENGTH, 1, current, gm, CHECKED)
    failures = [compare(record_property, f"psd_{frequency:g}hz", predicted, spectrum[frequency], 0.25)
                for frequency, predicted in zip(CHECKED, psd)]
    failures = [failure for failure in failures if failure]
    assert not failures, "; ".join(failures)


@MODELS
@CORNERS
def test_low_frequency_slope_is_near_one_over_f(characterised, off_grid, record_property, model, process, temp):
    current, gm, spectrum = off_grid(model, process, temp)
    psd = load(characterised, model, process, temp).gate_psd(1.0, LENGTH, 1, current, gm, [1.0, 10.0])
    slopes = {"simulated": math.log10(spectrum[10.0] / spectrum[1.0]), "model": math.log10(psd[1] / psd[0])}
    for name, slope in slopes.items():
        record_property(f"slope_{name}", slope)
        print(f"{model} {process} {temp:g} C: {name} slope from 1 to 10 Hz {slope:+.3f} decades per decade")
    for name, slope in slopes.items():
        assert -1.3 <= slope <= -0.7, f"{name} slope {slope:+.3f}"


# The kit's PMOS card sets the thermal noise factor fnto to 1.85 (the NMOS card 1.0), so its white
# floor sits about 1.75 times above 2qI/gm^2. The case stays in as a listed miss.
@pytest.mark.parametrize("model", [
    "sg13_lv_nmos",
    pytest.param("sg13_lv_pmos", marks=pytest.mark.xfail(strict=True, raises=AssertionError,
                                                     reason="the kit's PMOS thermal noise factor fnto is 1.85")),
])
@CORNERS
def test_thermal_floor_is_shot_noise_in_weak_inversion(characterised, off_grid, record_property, model, process, temp):
    current, gm, _ = off_grid(model, process, temp)
    floor = load(characterised, model, process, temp).thermal_psd(1.0, LENGTH, 1, current, gm, [1.0])[0]
    record_property("gm_id", gm / current)
    print(f"{model} {process} {temp:g} C: gm/ID {gm / current:.1f} /V")
    failure = compare(record_property, "thermal_floor", floor, 2 * noise.CHARGE * current / gm ** 2, 0.30, "2qI/gm^2")
    assert not failure, failure


@MODELS
@pytest.mark.parametrize("width, fingers", [(4.0, 1), (4.0, 4), (0.3, 1)], ids=["wide_finger", "four_fingers", "narrow_finger"])
def test_noise_scales_with_total_width(characterised, tmp_path, record_property, model, width, fingers):
    length, density = 2.0, 1e-7
    current, gm, spectrum = simulate_device(tmp_path, model, "tt", 27.0, width, length, fingers, density)
    psd = load(characterised, model).gate_psd(width, length, fingers, current, gm, CHECKED)
    failures = [compare(record_property, f"psd_{frequency:g}hz", predicted, spectrum[frequency], 0.25)
                for frequency, predicted in zip(CHECKED, psd)]
    failures = [failure for failure in failures if failure]
    assert not failures, "; ".join(failures)


# Lookup limits

OUTSIDE = {
    "short": ({"length_um": 0.49}, "length .* outside the characterised range"),
    "long": ({"length_um": 10.1}, "length .* outside the characterised range"),
    "sparse": ({"current_a": 4.9e-9}, "current density .* outside the characterised range"),
    "dense": ({"current_a": 2.1e-6}, "current density .* outside the characterised range"),
    "below_band": ({"frequencies_hz": [0.9, 10.0]}, "characterised band"),
    "above_band": ({"frequencies_hz": [10.0, 1.1e7]}, "characterised band"),
    "narrow_finger": ({"width_um": 1.0, "fingers": 4}, "finger width 0.25 um is outside 0.3 to 5 um"),
    "wide_finger": ({"width_um": 6.0}, "finger width 6 um is outside"),
    "no_fingers": ({"fingers": 0}, "fingers must be a whole number"),
    "half_finger": ({"fingers": 1.5}, "fingers must be a whole number"),
    "no_current": ({"current_a": 0.0}, "drain current must be positive"),
    "no_gm": ({"gm_s": -1e-6}, "gm must be positive"),
}


@pytest.mark.parametrize("case", sorted(OUTSIDE))
def test_lookup_outside_the_characterisation_is_refused(characterised, case):
    change, words = OUTSIDE[case]
    inside = {"width_um": 1.0, "length_um": 2.0, "fingers": 1, "current_a": 1e-7, "gm_s": 2.5e-6, "frequencies_hz": [1.0, 1e7]}
    nmos = load(characterised, "sg13_lv_nmos")
    assert np.all(nmos.gate_psd(**inside) > 0)
    with pytest.raises(noise.NoiseError, match=words):
        nmos.gate_psd(**dict(inside, **change))


def test_lookup_at_the_ends_of_the_grid_is_accepted(characterised):
    nmos = load(characterised, "sg13_lv_nmos")
    for length in (noise.LENGTHS[0], noise.LENGTHS[-1]):
        for density in (noise.DENSITIES[0], noise.DENSITIES[-1]):
            assert np.all(nmos.gate_psd(1.0, length, 1, density, 30 * density, [noise.LOWEST, noise.HIGHEST]) > 0)


def test_build_refuses_a_worker_count_below_one(tmp_path):
    with pytest.raises(noise.NoiseError, match="jobs must be at least 1, not 0"):
        noise.build(SPECS, tmp_path, jobs=0)
    assert not any(tmp_path.iterdir())


# Bad noise files

def _contents(folder):
    with np.load(folder / noise.file_name("sg13_lv_nmos", "tt", 27.0)) as archive:
        return {key: archive[key] for key in archive.files}


def _meta(contents, **changes):
    meta = json.loads(str(contents["meta"]))
    meta.update(changes)
    return np.array(json.dumps(meta))


def _without(key):
    def change(contents):
        del contents[key]
    return change


def _set(key, make):
    def change(contents):
        contents[key] = make(contents)
    return change


def _poisoned(key, value):
    def make(contents):
        values = contents[key].copy()
        values[2, 3] = value
        return values
    return _set(key, make)


BROKEN = {
    "quantity_missing": (_without("flicker"), "lacks flicker"),
    "axis_missing": (_without("density"), "lacks density"),
    "wrong_shape": (_set("white", lambda contents: contents["white"][:, :-1]), "white has shape"),
    "spectrum_wrong_shape": (_set("spectrum", lambda contents: contents["spectrum"][..., :-1]), "spectrum has shape"),
    "not_finite": (_poisoned("excess", np.nan), "excess must be finite and positive"),
    "negative": (_poisoned("flicker", -1e-10), "flicker must be finite and positive"),
    "falling_axis": (_set("length", lambda contents: contents["length"][::-1].copy()), "axis length is not a rising list"),
    "meta_garbled": (_set("meta", lambda contents: np.array("{model: nmos")), "meta record is garbled"),
    "old_format": (_set("meta", lambda contents: _meta(contents, format=0)), "noise format 0"),
    "other_process": (_set("meta", lambda contents: _meta(contents, process="nokit")), "which the characterisation does not cover"),
    "exponent_out": (_set("meta", lambda contents: _meta(contents, exponent=-1.0)), "flicker exponent -1 is not between"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_noise_file_is_refused(characterised, tmp_path, case):
    change, words = BROKEN[case]
    contents = _contents(characterised)
    change(contents)
    path = tmp_path / "broken.npz"
    with open(path, "wb") as stream:
        np.savez(stream, **contents)
    with pytest.raises(noise.NoiseError, match=words):
        noise.load(path)


def test_missing_noise_file_is_refused(tmp_path):
    with pytest.raises(noise.NoiseError, match="no such noise file"):
        noise.load_for(tmp_path, "sg13_lv_nmos", "tt", 27.0)


def test_garbled_noise_file_is_refused():
    with pytest.raises(noise.NoiseError, match="not a readable noise file"):
        noise.load(CASES / "tables/garbled.npz")


def test_truncated_noise_file_is_refused(characterised, tmp_path):
    whole = (characterised / noise.file_name("sg13_lv_pmos", "tt", 27.0)).read_bytes()
    path = tmp_path / "truncated.npz"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(noise.NoiseError, match="not a readable noise file"):
        noise.load(path)
