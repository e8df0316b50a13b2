import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bowbuffer_sizer import design, miller, passives, simulate, spec

ROOT = Path(__file__).resolve().parent.parent
SPECIFICATION = ROOT / "specs/trim_2p.toml"
DESIGN = ROOT / "designs/trim_2p_miller.json"
CASES = ROOT / "tests/cases/specs"

# cap_cmim of the kit at cap typ: 1.5 fF/um2 of area and 0.04 fF/um of edge (capacitors_mod.lib).
MIM_AREA = 1.5e-15
MIM_EDGE = 0.04e-15


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    specification = spec.load(SPECIFICATION)
    corner = specification.corner("tt")
    parts = passives.measure([corner], tmp_path_factory.mktemp("passives"))
    condition = miller.Condition(miller.Corner(corner, ROOT / "build/tables", parts[passives.condition(corner)]),
                                 {name: corner.parameter(name) for name in miller.PARAMETERS})
    return condition


@pytest.fixture(scope="module")
def sizes():
    point = design.load(DESIGN)

    def mos(name):
        device = point.device(name)
        return miller.Mos(device.model, round(device.w / device.fingers, 2), device.l, device.fingers, device.units)

    return miller.Sizes(**{name: mos(name) for name in ("mb", "m5", "m7", "m1", "m2", "m3", "m4", "m6")},
                        cc_side=point.device("cc").w, rz_length=point.device("rz").l)


def test_mim_capacitance_by_hand(typical, sizes):
    side = sizes.cc_side
    hand = MIM_AREA * side ** 2 + MIM_EDGE * 4 * side
    assert typical.corner.parts.capacitance(side, side) == pytest.approx(hand, rel=0.01)


def test_loop_gain_falls_as_gm1_over_cc(typical, sizes):
    # Between the dominant pole and the second pole |T| f is the gain-bandwidth product gm1 / (2 pi Cc).
    corner, params = typical.corner, typical.params
    devices = miller.operating_point(sizes, corner, params["vcm"], params["ibias"])[0]
    gm1 = devices["m1"].gm * sizes.m1.units
    capacitance = MIM_AREA * sizes.cc_side ** 2 + MIM_EDGE * 4 * sizes.cc_side
    bandwidth = gm1 / (2 * math.pi * capacitance)

    gain = miller.loop_gain(sizes, devices, corner, params["cload"])
    probe = bandwidth / 20
    magnitude = float(np.interp(math.log10(probe), np.log10(miller.FREQUENCIES), np.abs(gain)))
    print(f"gm1 {gm1:.4g} S, Cc {capacitance:.4g} F, GBW by hand {bandwidth / 1e3:.1f} kHz, |T| f at GBW/20 {magnitude * probe / 1e3:.1f} kHz")
    assert magnitude * probe == pytest.approx(bandwidth, rel=0.05)

    crossing = miller.loop_figures(gain)["ugb_khz"] * 1e3
    assert miller.CROSSING_SHARE - 0.15 < crossing / bandwidth < 1.0


def test_second_stage_balances_the_mirror_at_typical(typical, sizes):
    # Zero systematic offset: m6 carries I7 at the gate voltage of the mirror diode, within half a finger.
    corner, params = typical.corner, typical.params
    first = miller.first_stage(sizes, corner, params["vcm"], params["ibias"])[0]
    second = corner.at_gate(sizes.m7, first["mb"].vgs, corner.vdd - params["vcm"]).id
    half = first["m5"].id / 2
    m6 = miller.second_stage(corner, sizes.m3, sizes.m6.length, {"half": half, "second": second}, params["vcm"])
    balanced = corner.at_current(m6, second, params["vcm"])
    diode = corner.diode(sizes.m3, half)
    slope = balanced.id / balanced.gm
    step = slope * math.log(1 + 0.5 / m6.fingers)
    print(f"VGS6 {balanced.vgs * 1e3:.2f} mV, VGS3 {diode.vgs * 1e3:.2f} mV, half a finger {step * 1e3:.2f} mV")
    assert abs(balanced.vgs - diode.vgs) <= step


def test_tracking_error_by_hand(typical, sizes):
    corner, params = typical.corner, typical.params
    devices, nodes, error = miller.operating_point(sizes, corner, params["vin_hi"], params["ibias"])
    first_gain = devices["m2"].gm * sizes.m2.units / (devices["m2"].gds * sizes.m2.units + devices["m4"].gds)
    hand = (nodes["first"] - nodes["mirror"]) / first_gain
    print(f"error {error * 1e6:.2f} uV, by hand {hand * 1e6:.2f} uV")
    assert error == pytest.approx(hand, rel=0.15)
    assert np.sign(error) == np.sign(hand)


class Row:
    def __init__(self, minimum=None, maximum=None):
        self.minimum, self.maximum = minimum, maximum


@pytest.mark.parametrize("values", [{"tt": 0.70, "ff_hot": 0.72}, {"ff_hot": 0.72, "tt": 0.70}])
def test_worst_of_a_maximum_row_is_the_greatest(values):
    assert miller._worst_row(Row(maximum=0.8), values) == ("ff_hot", 0.72)


@pytest.mark.parametrize("values", [{"tt": 62.0, "ff_hot": 61.0}, {"ff_hot": 61.0, "tt": 62.0}])
def test_worst_of_a_minimum_row_is_the_least(values):
    assert miller._worst_row(Row(minimum=60), values) == ("ff_hot", 61.0)


def test_quarter_pair_has_a_quarter_of_the_width():
    pair = miller.Mos("sg13_lv_pmos", 0.5, 1.0, 2, 2)
    quarter = miller._quarter(pair)
    assert quarter.width == pytest.approx(pair.width / 4)
    assert quarter.units == pair.units


def test_unmet_row_is_written_and_exits_zero(tmp_path):
    out = tmp_path / "designs"
    done = subprocess.run([sys.executable, "-m", "bowbuffer_sizer", "size", str(CASES / "iq_out_of_reach.toml"),
                           "--topology", "miller", "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    written = json.loads((out / "iq_out_of_reach_miller.json").read_text())
    assert "iq" in written["misses"]
    assert written["rows"]["iq"]["met"] is False
    assert "MISSED" in done.stdout


def test_worker_count_below_one_is_refused(tmp_path):
    out = tmp_path / "designs"
    done = subprocess.run([sys.executable, "-m", "bowbuffer_sizer", "size", str(SPECIFICATION), "--topology", "miller",
                           "--out", str(out), "--jobs", "0"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert "jobs must be at least 1" in done.stderr
    assert not out.exists()


def test_mismatch_constants_are_the_kits():
    text = (simulate.kit_root() / "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib").read_text()
    names = {"threshold": "delvto", "mobility": "factuo", "width": "dw", "length": "dl"}
    for model, spreads in miller.MISMATCH.items():
        for name, value in spreads.items():
            key = f"sg13g2_{model.removeprefix('sg13_')}_{names[name]}_mm"
            found = re.search(rf"\.param\s+{key}\s*=\s*([0-9.eE+-]+)", text)
            assert found, key
            scale = 1e6 if name in ("width", "length") else 1
            assert float(found.group(1)) * scale == pytest.approx(value), key
