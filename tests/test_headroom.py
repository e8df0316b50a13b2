import json
import math
from dataclasses import replace
from pathlib import Path

import pytest
from conftest import drain_errors

from bowbuffer_sizer import design, miller, predictions, simulate, spec

MARGIN = miller.HEADROOM_V
RATIO = miller.KNEE_GDS_RATIO
DEVICE = miller.Mos(miller.NMOS, 0.3, 10.0)


class Curve:
    def __init__(self, gds):
        self.gds = gds

    def at_vgs(self, vgs):
        return self


class Corner:
    """A corner whose table gives the same gds per um at any bias, so that a test sets the gds ratio."""

    def __init__(self, gds_per_um):
        self.gds_per_um = gds_per_um

    def curve(self, device, vds, vsb=0.0):
        return Curve(self.gds_per_um)


def above(slack, vdsat=0.15):
    return miller.Bias(vgs=0.3, vds=vdsat + slack, vsb=0.0, id=5e-8, gm=1e-6, gds=1e-9, gmb=2e-7,
                       cgg=1e-14, cgd=1e-15, vdsat=vdsat, vth=0.25)


def below(ratio, higher=1e-9):
    # A device under its threshold whose gds is ratio times the gds that Corner(higher) gives for its width
    return miller.Bias(vgs=0.2, vds=0.3, vsb=0.0, id=5e-8, gm=1e-6, gds=ratio * higher * DEVICE.width, gmb=2e-7,
                       cgg=1e-14, cgd=1e-15, vdsat=0.1, vth=0.25)


def devices(**chosen):
    found = {name: above(0.2) for name in miller.SATURATED}
    found.update(chosen)
    return found


SIZES = miller.Sizes(**{name: DEVICE for name in ("mb", "m5", "m7", "m1", "m2", "m3", "m4", "m6")}, cc_side=20.0, rz_length=100.0)


@pytest.mark.parametrize("step, refused", [(-0.010, True), (0.010, False)], ids=["inside", "outside"])
def test_vdsat_margin(step, refused):
    found = miller.tightest_case(Corner(1e-9), SIZES, {"vcm": devices(m4=above(MARGIN + step))})
    assert found["device"] == "m4" and found["test"] == "vdsat"
    assert found["value"] == pytest.approx(MARGIN + step)
    assert (miller.refusal(found) is not None) is refused


@pytest.mark.parametrize("step, refused", [(0.1, True), (-0.1, False)], ids=["past", "within"])
def test_gds_ratio_below_threshold(step, refused):
    found = miller.tightest_case(Corner(1e-9), SIZES, {"vcm": devices(m1=below(RATIO + step))})
    assert found["device"] == "m1" and found["test"] == "gds"
    assert found["value"] == pytest.approx(RATIO + step)
    assert (miller.refusal(found) is not None) is refused


def test_diodes_are_not_judged():
    found = miller.tightest_case(Corner(1e-9), SIZES, {"vcm": devices(mb=above(-0.1), m3=above(-0.1))})
    assert found["device"] not in ("mb", "m3")
    assert miller.refusal(found) is None


@pytest.mark.parametrize("order", [("m4", "m6"), ("m6", "m4")])
def test_tightest_device_in_either_order(order):
    slacks = {"m4": 0.030, "m6": 0.045}
    chosen = {name: above(slacks[name]) for name in order}
    found = miller.tightest_case(Corner(1e-9), SIZES, {"vcm": devices(**chosen)})
    assert found["device"] == "m4"
    assert found["value"] == pytest.approx(0.030)


@pytest.mark.parametrize("order", [("vin_lo", "vin_hi"), ("vin_hi", "vin_lo")])
def test_tightest_case_in_either_order(order):
    cases = {"vin_lo": devices(m5=above(0.050)), "vin_hi": devices(m5=above(0.035))}
    found = miller.tightest_case(Corner(1e-9), SIZES, {case: cases[case] for case in order})
    assert (found["case"], found["device"]) == ("vin_hi", "m5")


def test_gds_and_vdsat_shares_compare():
    # m2 is a fifth of its ratio margin past the bound and m4 a tenth of its voltage margin short, so m2 is the tighter.
    chosen = {"m2": below(RATIO + 0.2 * (RATIO - 1)), "m4": above(MARGIN * 0.9)}
    found = miller.tightest_case(Corner(1e-9), SIZES, {"vcm": devices(**chosen)})
    assert found["device"] == "m2"
    assert found["share"] == pytest.approx(-0.2)


@pytest.mark.parametrize("field", ["vds", "vdsat", "vth", "gds"])
def test_non_finite_bias_is_refused(field):
    broken = replace(above(0.1), **{field: math.nan})
    with pytest.raises(miller.SizingError, match="no finite"):
        miller.tightest_case(Corner(1e-9), SIZES, {"vcm": devices(m6=broken)})


def test_gds_higher_up_must_be_positive():
    with pytest.raises(miller.SizingError, match="gds"):
        miller.tightest_case(Corner(0.0), SIZES, {"vcm": devices(m1=below(1.2))})


def test_nothing_to_judge_is_refused():
    with pytest.raises(miller.SizingError, match="no case"):
        miller.tightest_case(Corner(1e-9), SIZES, {})


# Against ngspice

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs/trim_2p_miller.json"


@pytest.mark.parametrize("side", miller.INPUTS)
def test_drain_voltages_and_m4_knee_agree_with_ngspice(tmp_path, side):
    # ff_hot is where m4 has the least headroom. The op bench is run with its input at each point of the
    # range, every instance's VDS is compared with the design point's entry, and m4's VDS - VDSsat with
    # PSP's own vdss.
    point = design.load(DESIGN)
    corner = spec.load(ROOT / "specs/trim_2p.toml").corner("ff_hot")
    moved = replace(corner, params={**corner.params, "vcm": corner.params[side]})
    deck = predictions.probed_op_deck(point).replace(
        "\n.endc", "\nlet m4_vdss = @n.xdut.xm4.nsg13_lv_nmos[vdss]\nprint m4_vdss\n.endc")
    values = simulate.run(deck, moved, tmp_path, [ROOT / "cells/trim_2p_miller.spice"])
    entries = json.loads(DESIGN.read_text())["predictions"]["corners"]["ff_hot"]["headroom"][side]

    errors = drain_errors(point, values, entries)
    largest = max(errors, key=lambda name: abs(errors[name]))
    measured = simulate.figure(values, "xm4_vds") - simulate.figure(values, "m4_vdss")
    predicted = entries["m4"]["vds"] - entries["m4"]["vdsat"]
    print(f"{side}: largest VDS error {errors[largest] * 1e3:+.2f} mV on {largest}; m4 VDS - VDSsat "
          f"{measured * 1e3:+.2f} mV in ngspice, {predicted * 1e3:+.2f} mV predicted")
    assert len(errors) == 10
    assert abs(errors[largest]) < 5e-3
    assert measured == pytest.approx(predicted, abs=5e-3)
