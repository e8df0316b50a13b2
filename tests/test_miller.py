import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from conftest import typical_condition

from bowbuffer_sizer import design, miller, simulate

ROOT = Path(__file__).resolve().parent.parent
SPECIFICATION = ROOT / "specs/trim_2p.toml"
DESIGN = ROOT / "designs/trim_2p_miller.json"
CASES = ROOT / "tests/cases/specs"

# cap_cmim of the kit at cap typ: 1.5 fF/um2 of area and 0.04 fF/um of edge (capacitors_mod.lib).
MIM_AREA = 1.5e-15
MIM_EDGE = 0.04e-15


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return typical_condition(tmp_path_factory.mktemp("passives"))


@pytest.fixture(scope="module")
def sizes():
    return miller.sizes_of(design.load(DESIGN))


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


def ln_current_variance(device, bias):
    # Pelgrom threshold term through gm/ID, and the current factor from mobility, width and length.
    spread = miller.MISMATCH[device.model]
    area = device.width * device.length
    threshold = spread["threshold"] ** 2 / area
    factor = spread["mobility"] ** 2 / area + (spread["width"] / device.width) ** 2 + (spread["length"] / device.length) ** 2
    return (bias.gm / bias.id) ** 2 * threshold + factor


def pair_offset_variance(device, bias):
    # Both sides of `units` instances, each side's ln I variance taken to the gate through ID/gm
    spread = miller.MISMATCH[device.model]
    area = device.width * device.length
    threshold = spread["threshold"] ** 2 / area
    factor = spread["mobility"] ** 2 / area + (spread["width"] / device.width) ** 2 + (spread["length"] / device.length) ** 2
    return 2 * (threshold + (bias.id / bias.gm) ** 2 * factor) / device.units


def bias_mirror(typical, sizes):
    corner, params = typical.corner, typical.params
    devices = miller.operating_point(sizes, corner, params["vcm"], params["ibias"])[0]
    variances = np.array([ln_current_variance(getattr(sizes, name), devices[name]) for name in ("mb", "m5", "m7")])
    return devices, variances


def test_mismatch_moves_by_hand(typical, sizes):
    # One sigma of each device's ln I, taken to a gate voltage through its own gm/ID. mb's error reaches
    # m5 and m7 together, and the load mirror's is the sum of both sides. The load mirror's and the pair's
    # input offsets move out, the mirror's the other way from m4's gate.
    corner, params = typical.corner, typical.params
    devices, variances = bias_mirror(typical, sizes)
    slopes = {name: devices[name].gm / devices[name].id for name in ("m1", "m4", "m5", "m6", "m7")}
    mirror = sum(ln_current_variance(getattr(sizes, name), devices[name]) for name in ("m3", "m4"))
    pair = math.sqrt(pair_offset_variance(sizes.m1, devices["m1"]))
    hand = {
        "mb": (-math.sqrt(variances[0]) / slopes["m5"], -math.sqrt(variances[0]) / slopes["m7"], 0.0, 0.0, 0.0),
        "m5": (math.sqrt(variances[1]) / slopes["m5"], 0.0, 0.0, 0.0, 0.0),
        "m7": (0.0, math.sqrt(variances[2]) / slopes["m7"], 0.0, 0.0, 0.0),
        "mirror": (0.0, 0.0, math.sqrt(mirror) / slopes["m4"], 0.0, -math.sqrt(mirror) / slopes["m1"]),
        "m6": (0.0, 0.0, 0.0, math.sqrt(ln_current_variance(sizes.m6, devices["m6"])) / slopes["m6"], 0.0),
        "pair": (0.0, 0.0, 0.0, 0.0, pair),
    }
    found = miller.mismatch_moves(sizes, devices)
    for name in hand:
        print(f"{name}: {[f'{value * 1e3:.4f}' for value in found[name]]} mV, by hand {[f'{value * 1e3:.4f}' for value in hand[name]]} mV")
        assert found[name] == pytest.approx(hand[name], rel=0.01, abs=1e-12), name

    # The tail moves by one sigma of m5 alone in ln I, and the mirror splits the tail by its own sigma.
    moved = miller.operating_point(sizes, corner, params["vcm"], params["ibias"], found["m5"])[0]
    assert math.log(moved["m5"].id / devices["m5"].id) == pytest.approx(math.sqrt(variances[1]), rel=0.15)
    split = miller.operating_point(sizes, corner, params["vcm"], params["ibias"], found["mirror"])[0]
    ratio = split["m2"].id * sizes.m2.units / (split["m1"].id * sizes.m1.units)
    print(f"m2 over m1 {ratio:.5f}, ln {math.log(ratio):.5f} against one sigma {math.sqrt(mirror):.5f}")
    assert math.log(ratio) == pytest.approx(math.sqrt(mirror), rel=0.15)
    assert split["m5"].id == pytest.approx(devices["m5"].id, rel=1e-3)

    # m6's move lifts first, m4's drain, by the move itself, and the pair's moves out and m6's drain.
    _, nominal_nodes, _ = miller.operating_point(sizes, corner, params["vcm"], params["ibias"])
    gated, gated_nodes, _ = miller.operating_point(sizes, corner, params["vcm"], params["ibias"], found["m6"])
    assert gated_nodes["first"] - nominal_nodes["first"] == pytest.approx(found["m6"][3], rel=1e-9)
    assert gated["m4"].vds == pytest.approx(gated_nodes["first"], rel=1e-12)
    offset = miller.operating_point(sizes, corner, params["vcm"], params["ibias"], found["pair"])[0]
    assert offset["m6"].vds - params["vcm"] == pytest.approx(pair, rel=0.01)
    assert offset["m7"].vds == pytest.approx(corner.vdd - params["vcm"] - pair, rel=1e-9)


@pytest.fixture(scope="module")
def typical_spread(typical, sizes):
    evaluation = miller.evaluate_corner(sizes, typical)
    return miller.loop_spread(sizes, typical, evaluation, "vin_hi", typical.corner.crossings[("wcs", "wcs")])


@pytest.mark.parametrize("step, holds", [(-0.01, True), (0.01, False)], ids=["just_inside", "just_past"])
def test_spread_margin_at_four_sigma(typical_spread, step, holds):
    # A minimum set a hundredth of a sigma below or above nominal - 4 sigma, and a maximum as far above
    # or below nominal + 4 sigma, at tt with both passives wcs
    nominal, sigma = typical_spread
    lowered, raised = miller.spread_bound(nominal, sigma), miller.spread_ceiling(nominal, sigma)
    for key, row in (("ugb_khz", "ugb"), ("pm_deg", "phase_margin")):
        worst = {row: [(lowered[key], raised[key])]}
        minimum = nominal[key] - miller.SPREAD_SIGMAS * sigma[key] + step * sigma[key]
        maximum = nominal[key] + miller.SPREAD_SIGMAS * sigma[key] - step * sigma[key]
        below = miller.signed_shares(worst, {row: miller.Target(minimum=minimum)})[row]
        above = miller.signed_shares(worst, {row: miller.Target(maximum=maximum)})[row]
        print(f"{key}: nominal {nominal[key]:.3f}, sigma {sigma[key]:.4f}, limits {minimum:.4f} and {maximum:.4f}, "
              f"shares {below:+.2e} and {above:+.2e}")
        assert sigma[key] > 0
        assert (below >= 0) is holds, key
        assert (above >= 0) is holds, key


def test_iq_sigma_by_hand(typical, sizes):
    # Supply current iref + I5 + I7, with mb's error subtracted from both copies through its gate voltage
    devices, variances = bias_mirror(typical, sizes)
    tail, second, reference = (devices[name] for name in ("m5", "m7", "mb"))
    slope = {name: devices[name].gm / devices[name].id for name in ("mb", "m5", "m7")}
    sensitivity = np.array([-(tail.id * slope["m5"] + second.id * slope["m7"]) / slope["mb"], tail.id, second.id])
    hand = math.sqrt(sensitivity @ np.diag(variances) @ sensitivity)
    found = miller.iq_sigma(sizes, devices)
    print(f"iq sigma {found * 1e9:.3f} nA, by hand {hand * 1e9:.3f} nA, reference {reference.id * 1e9:.1f} nA")
    assert found == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("passive", [("typ", "typ")] + list(miller.PASSIVE_SQUARE),
                         ids=lambda key: f"res_{key[0]}_cap_{key[1]}")
def test_crossing_figures_match_the_full_sweep(typical, sizes, passive):
    corner, params = typical.corner, typical.params
    devices = miller.operating_point(sizes, corner, params["vcm"], params["ibias"])[0]
    part = corner.crossings[passive]
    found = miller.crossing_figures(sizes, devices, corner, params["cload"], part)
    swept = miller.loop_figures(miller.loop_gain(sizes, devices, corner, params["cload"],
                                                 cc=part.capacitance(sizes.cc_side, sizes.cc_side),
                                                 rz=part.resistance(sizes.rz_length)))
    print(f"refined {found}, swept {swept}")
    assert found["ugb_khz"] == pytest.approx(swept["ugb_khz"], rel=0.005)
    assert found["pm_deg"] == pytest.approx(swept["pm_deg"], abs=0.3)
    assert found["gain_db"] == pytest.approx(swept["gain_db"], abs=0.05)


def predicted(entries):
    return {name: {"figures": {"op.iq_ua": iq}, "iq_without_tail_ua": without} for name, iq, without in entries}


# The least iq and the greatest current without the tail sit at different corners.
FLOOR_ENTRIES = [("tt", 0.740, 0.410), ("ff_hot", 0.720, 0.400), ("ss_cold", 0.760, 0.450)]


@pytest.mark.parametrize("entries", [FLOOR_ENTRIES, FLOOR_ENTRIES[::-1]], ids=["forward", "reversed"])
def test_iq_floor_is_halfway(entries):
    found = miller.iq_floor(predicted(entries))
    assert found["value"] == pytest.approx((0.720 + 0.450) / 2)
    assert found["with_tail"] == pytest.approx(0.720)
    assert found["without_tail"] == pytest.approx(0.450)


@pytest.mark.parametrize("without", [0.720, 0.800], ids=["equal", "above"])
def test_iq_floor_refuses_a_tail_that_leaves_too_much(without):
    with pytest.raises(miller.SizingError, match="opened tail"):
        miller.iq_floor(predicted([("tt", 0.740, 0.410), ("ff_hot", 0.720, without)]))


def gains(entries):
    return {name: {"reference_gain": gain, "reference_gain_without_tail": without} for name, gain, without in entries}


# The least gain, the greatest gain and the greatest gain without the tail sit at three corners.
GAIN_ENTRIES = [("tt", 15.06, 13.21), ("ff_hot", 15.11, 13.16), ("ss_cold", 15.04, 13.19)]


@pytest.mark.parametrize("entries", [GAIN_ENTRIES, GAIN_ENTRIES[::-1]], ids=["forward", "reversed"])
def test_reference_gain_window_is_halfway_below_and_as_far_above(entries):
    found = miller.reference_gain_window(gains(entries))
    half = (15.04 - 13.21) / 2
    assert (found["min"], found["max"]) == (14.13, 16.02)
    assert 15.04 - half <= found["min"] < 15.04 - half + 0.01
    assert 15.11 + half - 0.01 < found["max"] <= 15.11 + half
    assert found["least"] == {"value": 15.04, "corner": "ss_cold"}
    assert found["greatest"] == {"value": 15.11, "corner": "ff_hot"}
    assert found["without_tail"] == {"value": 13.21, "corner": "tt"}


# A gap of two hundredths still leaves a whole hundredth between the gain without the tail and the floor.
def test_reference_gain_window_at_the_least_gap():
    found = miller.reference_gain_window(gains([("tt", 15.06, 13.21), ("ff_hot", 15.11, 15.04)]))
    assert (found["min"], found["max"]) == (15.05, 15.12)


@pytest.mark.parametrize("without", [15.05, 15.06, 15.20], ids=["just_inside_the_least_gap", "equal", "above"])
def test_reference_gain_window_refuses_a_tail_that_adds_nothing(without):
    with pytest.raises(miller.SizingError, match="without the tail"):
        miller.reference_gain_window(gains([("tt", 15.06, 13.21), ("ff_hot", 15.11, without)]))


def mirror_ratio(point, name):
    """A bias-mirror output's copy of mb, from the finger counts at one finger size and length."""
    reference, output = point.device("mb"), point.device(name)
    assert (output.l, output.w / output.fingers) == (reference.l, reference.w / reference.fingers)
    return output.fingers * output.units / (reference.fingers * reference.units)


def test_reference_gain_bounds_against_hand_sum_of_mirror_ratios():
    point = design.load(DESIGN)
    with_tail = 1 + mirror_ratio(point, "m5") + mirror_ratio(point, "m7")
    without_tail = 1 + mirror_ratio(point, "m7")
    half = (with_tail - without_tail) / 2
    window = point.raw["predictions"]["reference_gain"]

    # The table model differs from the hand sum by each output's drain voltage against mb's alone: m7 sits
    # 0.3 V above mb at vcm and near vdd without the tail.
    assert window["least"]["value"] == pytest.approx(with_tail, rel=0.01)
    assert window["greatest"]["value"] == pytest.approx(with_tail, rel=0.01)
    assert window["without_tail"]["value"] == pytest.approx(without_tail, rel=0.02)
    assert window["min"] == pytest.approx(with_tail - half, rel=0.01)
    assert window["max"] == pytest.approx(with_tail + half, rel=0.01)
