import math
from pathlib import Path
from types import SimpleNamespace

import pytest
from conftest import corner_condition

from bowbuffer_sizer import design, miller, spec, tables

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs/trim_2p_miller.json"

SPECIFICATION = ROOT / "specs/trim_2p.toml"

# The corner that sets the design point's bound, the greatest over the corners
CORNER = "ff_hot"

# The crossing at 0.9 of gm1/Cc and the second pole 1.7 times above it, as "The Miller sizer" states
# them, so that a change of either constant in the sizer shows here.
CROSSING_SHARE = 0.9
SECOND_POLE_RATIO = 1.7

# The grid of 400 Cc over two decades misses the minimum by about (ln 1.012 / 2)^2, some 4e-5, and the
# design point keeps four digits. 1 % holds both and refuses a bound off by a factor of 2 fifty times over.
TOLERANCE = 0.01

BOLTZMANN_OVER_CHARGE = 8.617333e-5


def within(found, hand):
    return abs(found - hand) <= TOLERANCE * hand


@pytest.fixture(scope="module")
def bounded(tmp_path_factory):
    """The condition at CORNER, the design's sizes and rows, and its devices at vcm as the sizer predicts them."""
    condition = corner_condition(CORNER, tmp_path_factory.mktemp("passives"))
    point = design.load(DESIGN)
    sizes = miller.sizes_of(point)
    rows = {row.name: row for row in spec.load(ROOT / point.specification).rows}
    devices = miller.operating_point(sizes, condition.corner, condition.params["vcm"], condition.params["ibias"])[0]
    return condition, sizes, rows, {CORNER: {"devices": devices}}, point


def closed_form(condition, sizes, rows, predictions):
    """ibias + b + 2 sqrt(a c) and the Cc of the minimum sqrt(c / a), for a tail a Cc and a second stage
    b + c / Cc in weak inversion."""
    wanted = rows["ugb"].minimum * 1e3 / CROSSING_SHARE
    slope = miller._weak_inversion_slope(condition.corner)
    devices = predictions[CORNER]["devices"]
    first = devices["m6"].cgg + devices["m4"].cgd * sizes.m4.units + devices["m2"].cgd * sizes.m2.units
    load = condition.params["cload"]
    a = 2 * 2 * math.pi * wanted * slope
    b = SECOND_POLE_RATIO * 2 * math.pi * wanted * slope * (load + first)
    c = SECOND_POLE_RATIO * 2 * math.pi * wanted * slope * first * load
    return condition.params["ibias"] + b + 2 * math.sqrt(a * c), math.sqrt(c / a)


@pytest.mark.parametrize("corner", spec.corners(SPECIFICATION), ids=lambda corner: corner.name)
def test_slope_is_a_weak_inversion_slope(corner):
    # At the cold corners the table's gm changes sign in the leakage below a few fA, which once gave a
    # negative slope and a negative bound there.
    thermal = BOLTZMANN_OVER_CHARGE * (corner.temp + 273.15)
    slope = miller._weak_inversion_slope(SimpleNamespace(pmos=tables.load_for(ROOT / "build/tables", miller.PMOS, corner.process, corner.temp)))
    print(f"{corner.name}: n UT {slope * 1e3:.2f} mV, UT {thermal * 1e3:.2f} mV, n {slope / thermal:.3f}")
    assert 1.0 < slope / thermal < 1.5


def test_bound_is_its_closed_form(bounded):
    condition, sizes, rows, predictions, point = bounded
    hand, capacitance = closed_form(condition, sizes, rows, predictions)
    found = miller.iq_bound(sizes, [condition], rows, predictions)
    recorded = point.raw["predictions"]["iq_bound_ua"] * 1e-6
    print(f"{CORNER}: iq_bound {found * 1e6:.5f} uA, closed form {hand * 1e6:.5f} uA at Cc {capacitance * 1e12:.3f} pF, "
          f"design point {recorded * 1e6:.4g} uA")
    assert 0.05e-12 < capacitance < 5e-12
    assert within(found, hand)
    assert within(recorded, hand)


@pytest.mark.parametrize("factor, held", [(1 - 1.01 * TOLERANCE, False), (1 - 0.99 * TOLERANCE, True),
                                          (1 + 0.99 * TOLERANCE, True), (1 + 1.01 * TOLERANCE, False), (0.5, False), (2.0, False)],
                         ids=["just_below", "just_inside_below", "just_inside_above", "just_above", "halved", "doubled"])
def test_comparison_at_its_edges(factor, held):
    assert within(0.2862e-6 * factor, 0.2862e-6) is held


def test_doubled_crossing_share_is_caught(bounded, monkeypatch):
    # Doubling the sizer's crossing share halves the current it asks for above the reference.
    condition, sizes, rows, predictions, _ = bounded
    hand, _ = closed_form(condition, sizes, rows, predictions)
    monkeypatch.setattr(miller, "CROSSING_SHARE", 2 * miller.CROSSING_SHARE)
    found = miller.iq_bound(sizes, [condition], rows, predictions)
    print(f"iq_bound {found * 1e6:.5f} uA against {hand * 1e6:.5f} uA")
    assert (found - condition.params["ibias"]) == pytest.approx((hand - condition.params["ibias"]) / 2, rel=TOLERANCE)
    assert not within(found, hand)
