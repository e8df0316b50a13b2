import json
import re
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import corner_condition

from bowbuffer_sizer import cli, design, folded, miller, simulate
from bowbuffer_sizer.simulate import NUMBER

ROOT = Path(__file__).resolve().parent.parent

# Each design at the corner where its noise prediction stands furthest from the bench, from a run of the
# noise bench at all nine corners of specs/trim_2p.toml
DESIGNS = {
    "miller": ("designs/trim_2p_miller.json", "ff_hot"),
    "folded": ("designs/trim_2p_folded.json", "sf_cold"),
}

# The Miller prediction reads 15.7 % below the bench at ff_hot, and a doubled referred density would
# read 19.2 % above it there. 18 % lies between the two, so that either change to the density is refused.
TOLERANCE = 0.18


def noise_error(predicted, measured):
    """(predicted - measured) / measured, refused where the bench gives no positive noise."""
    if not measured > 0:
        raise ValueError(f"the bench gives {measured!r} uV of noise")
    return (predicted - measured) / measured


def held(predicted, measured):
    return abs(noise_error(predicted, measured)) <= TOLERANCE


def measured_noise(output, corner):
    """vn_uv of the one line that `bench ... noise --corner CORNER` prints for its corner."""
    found = re.findall(rf"^{re.escape(corner)}\s+vn_uv\s+({NUMBER})\s*$", output, re.M)
    if len(found) != 1:
        raise ValueError(f"the noise bench printed {len(found)} readable vn_uv lines for {corner}:\n{output}")
    return float(found[0])


def predicted_noise(topology, corner, folder):
    """The sizer's noise prediction in uV for the committed design at one corner, made afresh from the tables."""
    path, _ = DESIGNS[topology]
    condition = corner_condition(corner, folder / "passives")
    sizer = miller if topology == "miller" else folded
    if topology == "folded":
        place = condition.corner.corner
        condition.corner.junction = folded.measure_junctions([place], folder / "junctions")[(place.process, place.temp)]
    sizes = sizer.sizes_of(design.load(ROOT / path))
    params = condition.params
    devices = sizer.operating_point(sizes, condition.corner, params["vcm"], params["ibias"])[0]
    gain = sizer.loop_gain(sizes, devices, condition.corner, params["cload"])
    return sizer.output_noise(sizes, devices, condition.corner, gain) * 1e6


def recorded_noise(topology, corner):
    path, _ = DESIGNS[topology]
    return json.loads((ROOT / path).read_text())["predictions"]["corners"][corner]["figures"]["noise.vn_uv"]


FOLDED_MISS = ("the folded sizer's estimate leaves out the cascodes, the output stage and the bias legs and reads "
               "about half of the bench (283.4 against 580.9 uV at sf_cold); listed in sizer:folded")

# The folded error as the bench gives it now, -51.21 % at sf_cold (283.41 against 580.86 uV), is held to a point
# either way. A mended estimate or a changed bench then fails instead of passing as the listed miss.
FOLDED_ERROR = -0.5121
BANDS = {"folded": (FOLDED_ERROR - 0.01, FOLDED_ERROR + 0.01)}


class ToleranceMiss(Exception):
    pass


def in_band(error, band):
    low, high = band
    return low <= error <= high


@pytest.mark.parametrize("topology", [
    "miller",
    pytest.param("folded", marks=pytest.mark.xfail(reason=FOLDED_MISS, strict=True, raises=ToleranceMiss)),
])
def test_noise_prediction_against_the_bench(topology, tmp_path):
    path, corner = DESIGNS[topology]
    done = subprocess.run([sys.executable, "-m", "bowbuffer_sizer", "bench", path, "noise", "--corner", corner,
                           "--jobs", "1", "--out", str(tmp_path / "bench")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    measured = measured_noise(done.stdout, corner)
    predicted = predicted_noise(topology, corner, tmp_path)
    error = noise_error(predicted, measured)
    print(f"{topology} at {corner}: predicted {predicted:.2f} uV, bench {measured:.2f} uV, "
          f"error {100 * error:+.2f} % of ±{100 * TOLERANCE:g} %")

    # The design point carries the same prediction to its five digits.
    assert predicted == pytest.approx(recorded_noise(topology, corner), rel=1e-4)

    if topology in BANDS:
        low, high = BANDS[topology]
        assert in_band(error, (low, high)), f"error {100 * error:+.2f} % outside {100 * low:+.2f} to {100 * high:+.2f} %"

    # Only this exception marks the folded miss, so that a failed bench is a failure and not the listed miss.
    if not held(predicted, measured):
        raise ToleranceMiss(f"{topology} at {corner}: error {100 * error:+.2f} % beyond ±{100 * TOLERANCE:g} %")


@pytest.mark.parametrize("error, inside", [(FOLDED_ERROR - 0.0101, False), (FOLDED_ERROR - 0.0099, True),
                                           (FOLDED_ERROR + 0.0099, True), (FOLDED_ERROR + 0.0101, False)],
                         ids=["just_below", "just_inside_below", "just_inside_above", "just_above"])
def test_folded_band_at_its_edges(error, inside):
    assert in_band(error, BANDS["folded"]) is inside


@pytest.mark.parametrize("factor, inside", [(1 + 1.01 * TOLERANCE, False), (1 + 0.99 * TOLERANCE, True),
                                            (1 - 0.99 * TOLERANCE, True), (1 - 1.01 * TOLERANCE, False)],
                         ids=["just_above", "just_inside_above", "just_inside_below", "just_below"])
def test_comparison_at_its_edges(factor, inside):
    assert held(217.77 * factor, 217.77) is inside


def test_doubled_density_is_refused():
    # 181.39 uV predicted and 215.29 uV on the bench at ff_hot, the prediction with its density doubled
    assert held(181.39, 215.29)
    assert not held(181.39 * 2 ** 0.5, 215.29)


BROKEN = {
    "missing": "",
    "another corner": "tt           vn_uv 188.93\n",
    "garbled number": "ff_hot       vn_uv 21.7.77\n",
    "not a number": "ff_hot       vn_uv nan\n",
    "twice": "ff_hot       vn_uv 217.77\nff_hot       vn_uv 217.77\n",
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_bench_output_fails(case):
    with pytest.raises(ValueError, match="readable vn_uv lines"):
        measured_noise(BROKEN[case], "ff_hot")


@pytest.mark.parametrize("measured", [0.0, -1.0, float("nan")], ids=["zero", "negative", "not_finite"])
def test_no_positive_noise_fails(measured):
    with pytest.raises(ValueError, match="uV of noise"):
        noise_error(189.65, measured)


@pytest.mark.parametrize("printed", [{}, {"vn_uv": float("nan")}], ids=["missing", "not_finite"])
def test_bench_that_prints_no_noise_fails(printed, monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(simulate, "run", lambda *given, **options: printed)
    monkeypatch.chdir(ROOT)
    path, corner = DESIGNS["miller"]
    assert cli.main(["bench", path, "noise", "--corner", corner, "--jobs", "1", "--out", str(tmp_path)]) == 2
    output = capsys.readouterr().out
    with pytest.raises(ValueError):
        measured_noise(output, corner)
