import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bowbuffer_sizer import benches, design, netlist, offset_shares, spec
from bowbuffer_sizer.simulate import SimulationError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "trim_2p_miller.json"
GARBLED = ROOT / "tests/cases/designs/garbled.json"
VARIANTS = ("as drawn", "pair x10", "mirror x10")
SCALED = {"pair x10": ("m1", "m2"), "mirror x10": ("m3", "m4")}


def samples_with(sigmas):
    """Three samples per variant about a made-up mean, whose sample sigmas are exactly the given ones."""
    return {name: [1.5 - sigma, 1.5, 1.5 + sigma] for name, sigma in zip(VARIANTS, sigmas)}


def run_command(*arguments):
    command = [sys.executable, "-m", "bowbuffer_sizer", "offset-shares", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def on_grid(value):
    return abs(value / design.GRID_UM - round(value / design.GRID_UM)) < 1e-6


# Arithmetic

def test_shares_match_a_hand_calculation():
    # s0 = 3, sp = 2, sm = 2.5 mV: pair (9 - 4) / 0.9, mirror (9 - 6.25) / 0.9, rest 9 less both
    sigmas, parts = offset_shares.divide(samples_with((3.0, 2.0, 2.5)))
    found = {part.name: part for part in parts}

    assert sigmas == pytest.approx(dict(zip(VARIANTS, (3.0, 2.0, 2.5))))
    assert found["pair"].variance == pytest.approx(5.5556, abs=1e-4)
    assert found["mirror"].variance == pytest.approx(3.0556, abs=1e-4)
    assert found["rest"].variance == pytest.approx(0.3889, abs=1e-4)
    assert [found[name].share for name in ("pair", "mirror", "rest")] == pytest.approx([0.6173, 0.3395, 0.0432], abs=1e-4)


@pytest.mark.parametrize("sigmas, larger", [((3.0, 2.0, 2.5), "pair"), ((3.0, 2.5, 2.0), "mirror")],
                         ids=["pair_larger", "mirror_larger"])
def test_the_larger_part_is_reported_larger(sigmas, larger):
    _, parts = offset_shares.divide(samples_with(sigmas))
    found = {part.name: part.share for part in parts}
    smaller = "mirror" if larger == "pair" else "pair"
    assert found[larger] > found[smaller]
    assert found[larger] == pytest.approx(0.6173, abs=1e-4)


def test_a_negative_part_beyond_noise_fails():
    # Both tenfold variants at a tenth of the offset leave the rest at -1.2 of the whole.
    offsets = np.random.default_rng(1).normal(0, 3, 200)
    _, parts = offset_shares.divide({"as drawn": offsets, "pair x10": 0.1 * offsets, "mirror x10": 0.1 * offsets})
    with pytest.raises(offset_shares.ShareError, match="the rest variance is .* below zero"):
        offset_shares.check(parts)


def test_a_small_negative_rest_is_kept_as_computed():
    # Independent pair and mirror draws and nothing else: the rest is zero but for their sample covariance.
    generator = np.random.default_rng(3)
    pair, mirror = generator.normal(0, 2, 50), generator.normal(0, 1.5, 50)
    samples = {"as drawn": pair + mirror, "pair x10": pair / math.sqrt(10) + mirror, "mirror x10": pair + mirror / math.sqrt(10)}
    _, parts = offset_shares.divide(samples)
    offset_shares.check(parts)
    rest = parts[-1]

    assert rest.name == "rest" and rest.variance < 0 and rest.within_noise
    assert sum(part.share for part in parts) == pytest.approx(1.0)


def test_fewer_than_three_samples_fail(tmp_path):
    with pytest.raises(offset_shares.ShareError, match="2 samples per variant; a sigma needs at least 3"):
        offset_shares.divide({name: [0.1, 0.4] for name in VARIANTS})
    done = run_command(DESIGN, "--samples", 2, "--out", tmp_path / "out")
    assert done.returncode != 0
    assert "2 samples per variant" in done.stderr
    assert not (tmp_path / "out").exists()


# Scaled variants

def two_unit_mirror(tmp_path):
    data = json.loads(DESIGN.read_text())
    for name in ("m3", "m4"):
        data["devices"][name].update(units=2, fingers=1, w=0.15, l=0.13)
    path = tmp_path / "two_unit_mirror.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("point", ["committed", "two_unit_mirror"])
def test_scaled_devices_have_ten_times_the_area_on_the_grid(point, tmp_path):
    drawn = design.load(DESIGN if point == "committed" else two_unit_mirror(tmp_path))
    variants = offset_shares.variants(drawn)

    assert variants["as drawn"].devices == drawn.devices
    for variant, names in SCALED.items():
        for before, after in zip(drawn.devices, variants[variant].devices):
            if before.name not in names:
                assert after == before
                continue
            assert after.w * after.l / (before.w * before.l) == pytest.approx(10, rel=0.02)
            assert (after.w / after.l) / (before.w / before.l) == pytest.approx(1, rel=0.02)
            assert on_grid(after.w / after.fingers) and on_grid(after.l)
            assert (after.fingers, after.units, after.model) == (before.fingers, before.units, before.model)


# Refusals

@pytest.mark.parametrize("fault, words", [("no_print", "printed no vos_mv"), ("no_netlist", "ngspice failed")])
def test_missing_vos_mv_or_failed_run_fails(fault, words, tmp_path):
    point = design.load(DESIGN)
    netlist_path = tmp_path / "as_drawn.spice"
    if fault != "no_netlist":
        netlist_path.write_text(netlist.subcircuit(point))
    deck_text = benches.deck("offset", point)
    assert deck_text.count("print vos_mv\n") == 1
    if fault == "no_print":
        deck_text = deck_text.replace("print vos_mv\n", "")
    corner = spec.corner(ROOT / point.specification, "tt")

    with pytest.raises(SimulationError, match=words):
        offset_shares.sample((deck_text, corner, netlist_path, tmp_path / "run", 1))


def test_garbled_design_point_fails(tmp_path):
    done = run_command(GARBLED, "--samples", 6, "--out", tmp_path / "out")
    assert done.returncode == 2
    assert "not valid JSON" in done.stderr and str(GARBLED) in done.stderr
    assert not (tmp_path / "out").exists()


# Whole run

def test_command_writes_the_report(tmp_path):
    out = tmp_path / "out"
    done = run_command(DESIGN, "--samples", 6, "--jobs", 2, "--out", out)
    assert done.returncode == 0, done.stderr
    lines = (out / "report.md").read_text().splitlines()

    assert lines[0].startswith("Made by `python3 -m bowbuffer_sizer offset-shares") and "--samples 6 --jobs 2" in lines[0]
    rows = {found[1]: found for found in (re.fullmatch(r"\| (as drawn|pair x10|mirror x10) \| (\d+) \| (\S+) \| (\S+) \|", line)
                                          for line in lines) if found}
    assert set(rows) == set(VARIANTS) and all(row[2] == "6" for row in rows.values())
    assert float(rows["as drawn"][4]) > 0
    assert len(list((out / "runs").iterdir())) == 18
    assert "18 ngspice runs" in done.stdout
