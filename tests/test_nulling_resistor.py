import math
import re
from dataclasses import replace
from pathlib import Path

import pytest
from conftest import corner_condition

from bowbuffer_sizer import benches, design, miller, passives, simulate, spec

ROOT = Path(__file__).resolve().parent.parent
SPECIFICATION = ROOT / "specs/trim_2p.toml"
DESIGN = ROOT / "designs/trim_2p_miller.json"
NETLIST = ROOT / "cells/trim_2p_miller.spice"
CORNERS = [corner.name for corner in spec.corners(SPECIFICATION)]
RESISTOR_CORNERS = ("bcs", "typ", "wcs")
STEP_V = 1e-3

# The second-stage gm and the nodes around m6 are read at the op bench's operating point.
PROBE = """let gm6 = @n.xdut.xm6.nsg13_lv_nmos[gm]
let first_v = v(xdut.first)
let out_v = v(out)
print gm6
print first_v
print out_v
"""


def edit(text, old, new):
    found = text.count(old)
    if found != 1:
        raise AssertionError(f"expected one {old!r}, found {found}")
    return text.replace(old, new)


def crossed(name, res):
    return replace(spec.corner(SPECIFICATION, name), res=res)


def run_op(corner, folder, netlist=NETLIST, extra=""):
    deck = edit(benches.deck("op", design.load(DESIGN)), "print iq_ua\n", "print iq_ua\n" + PROBE + extra)
    return simulate.run(deck, corner, folder, [netlist])


def lone_resistance(corner, folder):
    """Rz from 1 uA forced through a lone copy of the design's resistor."""
    rz = design.load(DESIGN).device("rz")
    deck = f"""* lone nulling resistor
xrz a 0 0 {rz.model} w={rz.w}u l={rz.l}u
iforce 0 a 1u
.control
op
let rz_ohms = v(a) / 1e-6
print rz_ohms
.endc
.end
"""
    return simulate.figure(simulate.run(deck, corner, folder), "rz_ohms")


def predicted_product(corner_name, res):
    prediction = design.load(DESIGN).raw["predictions"]["corners"][corner_name]
    if res not in prediction.get("rz_gm6_res", {}):
        pytest.fail(f"{DESIGN.name} has no predictions.corners.{corner_name}.rz_gm6_res.{res}, "
                    f"so Rz gm6 at res {res} has no prediction to compare with")
    return prediction["rz_gm6_res"][res]


def kit_value(text, name):
    found = re.findall(rf"(?im)^[+\s]*(?:\.param\s+)?{name}\s*=\s*({simulate.NUMBER})", text)
    if len(found) != 1:
        raise AssertionError(f"expected one {name} in the kit's model text, found {len(found)}")
    return float(found[0])


def block(path, start, end):
    found = re.search(rf"(?ims)^{start}\s*$(.*?)^{end}\s*$", path.read_text())
    if not found:
        raise AssertionError(f"{path} has no block from {start!r} to {end!r}")
    return found[1]


# Rule

CROSSING_HZ = 200e3
ORDERS = pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["lower_first", "lower_last"])


def refused(zero_ratio, pole_ratio):
    case = [("made up", zero_ratio * CROSSING_HZ, pole_ratio * CROSSING_HZ, CROSSING_HZ)]
    return miller.nulling_refusal(miller.nulling_margins(case))


@pytest.mark.parametrize("ratio, holds", [(2.9, False), (3.1, True)], ids=["zero_2.9", "zero_3.1"])
def test_zero_against_the_crossing(ratio, holds):
    words = refused(ratio, 10.0)
    assert (words is None) is holds
    if not holds:
        assert "the zero sits 2.9 times" in words


@pytest.mark.parametrize("ratio, holds", [(4.9, False), (5.1, True)], ids=["pole_4.9", "pole_5.1"])
def test_pole_against_the_crossing(ratio, holds):
    words = refused(10.0, ratio)
    assert (words is None) is holds
    if not holds:
        assert "the pole sits 4.9 times" in words


def test_no_left_half_plane_zero_holds():
    assert refused(math.inf, 10.0) is None


@ORDERS
def test_lowest_zero_and_pole_are_picked(order):
    # Each case has its own crossing, so the lowest ratio is not the lowest frequency.
    cases = [("slow", 700e3, 1.6e6, 200e3), ("fast", 960e3, 2.2e6, 300e3)]
    found = miller.nulling_margins([cases[index] for index in order])
    assert found["zero"] == {"ratio": pytest.approx(3.2), "case": "fast"}
    assert found["pole"] == {"ratio": pytest.approx(7.3333333), "case": "fast"}
    assert miller.nulling_refusal(found) is None

    cases = [("slow", 580e3, 2.0e6, 200e3), ("fast", 960e3, 1.2e6, 300e3)]
    found = miller.nulling_margins([cases[index] for index in order])
    assert found["zero"]["case"] == "slow" and found["zero"]["ratio"] == pytest.approx(2.9)
    assert found["pole"]["case"] == "fast" and found["pole"]["ratio"] == pytest.approx(4.0)
    words = miller.nulling_refusal(found)
    assert "zero sits 2.9 times above the crossing at slow" in words
    assert "pole sits 4 times above the crossing at fast" in words


@pytest.mark.parametrize("crossing", [0.0, -1.0, math.nan], ids=["zero", "negative", "nan"])
def test_crossing_that_is_not_positive_is_refused(crossing):
    with pytest.raises(miller.SizingError, match="not both positive"):
        miller.nulling_margins([("made up", 3e6, 5e6, crossing)])


def test_no_case_is_refused():
    with pytest.raises(miller.SizingError, match="no case"):
        miller.nulling_margins([])


@pytest.mark.parametrize("res", RESISTOR_CORNERS)
def test_zero_and_pole_by_hand(res, tmp_path):
    # Rz gm6 = 2 with a 1 pF Cc and a 20 fF C1 puts the zero at gm6 / (2 pi Cc) and the pole at 1 / (2 pi Rz C1).
    rz = lone_resistance(crossed("tt", res), tmp_path)
    gm6 = 2 / rz
    zero, pole = miller.nulling_frequencies(rz, gm6, 1e-12, 20e-15)
    assert zero == pytest.approx(gm6 / (2 * math.pi * 1e-12), rel=1e-12)
    assert pole == pytest.approx(1 / (2 * math.pi * rz * 20e-15), rel=1e-12)
    assert miller.nulling_frequencies(rz, 0.99 / rz, 1e-12, 20e-15)[0] == math.inf


@pytest.mark.parametrize("gm6", [0.0, -1e-5, math.nan], ids=["zero", "negative", "nan"])
def test_product_refuses_non_positive(gm6, tmp_path):
    rz = lone_resistance(crossed("tt", "typ"), tmp_path)
    with pytest.raises(miller.SizingError, match="not a positive number"):
        miller.nulling_product(rz, gm6)


@pytest.mark.parametrize("cc, first", [(0.0, 20e-15), (1e-12, math.nan)], ids=["cc_zero", "c1_nan"])
def test_capacitance_that_is_not_positive_is_refused(cc, first):
    with pytest.raises(miller.SizingError, match="not both positive"):
        miller.nulling_frequencies(1e5, 2e-5, cc, first)


# Simulated product at every corner

@pytest.mark.parametrize("res", RESISTOR_CORNERS)
@pytest.mark.parametrize("corner_name", CORNERS)
def test_simulated_product(corner_name, res, tmp_path):
    corner = crossed(corner_name, res)
    gm6 = simulate.figure(run_op(corner, tmp_path / "op"), "gm6")
    rz = lone_resistance(corner, tmp_path / "rz")
    print(f"{corner_name} res {res}: Rz {rz:.5g} ohm, gm6 {gm6:.5g} S, Rz gm6 {rz * gm6:.4f} simulated")

    assert 1e-6 < gm6 < 1e-4
    assert 1e4 < rz < 1e6
    product = miller.nulling_product(rz, gm6)
    predicted = predicted_product(corner_name, res)
    print(f"{corner_name} res {res}: Rz gm6 {predicted:.4f} predicted")
    assert predicted == pytest.approx(product, rel=0.10)


# gm6 against a finite difference

def test_gm6_against_finite_difference(tmp_path):
    corner = spec.corner(SPECIFICATION, "tt")
    point = run_op(corner, tmp_path / "op")
    gm6, first, out = (simulate.figure(point, name) for name in ("gm6", "first_v", "out_v"))

    # Cut m6 out of the cell and hold its gate and drain at the operating point
    netlist = NETLIST.read_text()
    lines = re.findall(r"(?im)^xm6\s.*$", netlist)
    assert len(lines) == 1, f"expected one xm6 line in {NETLIST.name}, found {len(lines)}"
    tokens = lines[0].split()
    assert tokens[1:3] == ["out", "first"], f"m6 is not wired from first to out: {lines[0]}"
    held = " ".join(["xm6", "drain6", "gate6", *tokens[3:]])
    held += f"\nvdrain6 drain6 {tokens[3]} {out:.9g}\nvgate6 gate6 {tokens[3]} {first:.9g}"
    (tmp_path / "cut.spice").write_text(edit(netlist, lines[0], held))

    # Gate stepped either side
    steps = ""
    for name, sign in (("plus", 1), ("minus", -1)):
        steps += (f"alter @v.xdut.vgate6[dc] = {first + sign * STEP_V:.9g}\nop\n"
                  f"let drain_{name} = -i(v.xdut.vdrain6)\nprint drain_{name}\n")
    stepped = run_op(corner, tmp_path / "cut", tmp_path / "cut.spice", steps)
    held_gm6, plus, minus = (simulate.figure(stepped, name) for name in ("gm6", "drain_plus", "drain_minus"))
    difference = (plus - minus) / (2 * STEP_V)
    print(f"tt: gm6 {gm6:.5g} S probed, {held_gm6:.5g} S held, {difference:.5g} S from +-{STEP_V * 1e3:g} mV "
          f"at v(first) {first:.5f} V, v(out) {out:.5f} V")
    assert held_gm6 == pytest.approx(gm6, rel=1e-3), "the held m6 is not at the op bench's operating point"
    assert gm6 == pytest.approx(difference, rel=0.05)


# Rz against a hand calculation

def test_rz_against_sheet_resistance(tmp_path):
    # The kit's subckt of the design's rz (rppd): its r3_cmc card's sheet resistance (rsh = rsh_rppd, set per
    # corner in cornerRES.lib, res_typ here) times l over the effective width, which is w plus the subckt's weff
    # offset plus the card's xw, and two ends of rc = rzspec / w each (resistors_mod.lib). With b = 0 there are
    # no bends, so leff is l. At 27 C, r3_cmc's default tnom, no temperature terms apply.
    rz = design.load(DESIGN).device("rz")
    models = simulate.kit_root() / "libs.tech/ngspice/models"
    resistor = block(models / "resistors_mod.lib", rf"\.subckt {re.escape(rz.model)} 1 2 bn", rf"\.ends {re.escape(rz.model)}")

    # Sheet resistance named by the model card
    cards = re.findall(r"(?im)^\.model\s+(\S+)\s+r3_cmc\s*$", resistor)
    assert len(cards) == 1, f"expected one r3_cmc card in the kit's {rz.model}, found {len(cards)}"
    sheet_names = re.findall(r"(?im)^\+\s*rsh\s*=\s*(\w+)\s*$", resistor)
    assert len(sheet_names) == 1, f"expected one rsh = parameter in the kit's {rz.model}, found {len(sheet_names)}"
    sheet = kit_value(block(models / "cornerRES.lib", r"\.LIB res_typ", r"\.ENDL res_typ"), sheet_names[0])

    # Width offsets and ends
    offset = re.findall(rf"(?im)^\+\s*weff\s*=\s*w\s*({simulate.NUMBER})\s*$", resistor)
    assert len(offset) == 1, f"expected one weff = w offset in the kit's {rz.model}, found {len(offset)}"
    model_offset_um, end_ohm_m = kit_value(resistor, "xw"), kit_value(resistor, "rzspec")

    width_um = rz.w + float(offset[0]) * 1e6 + model_offset_um
    ends = 2 * end_ohm_m / (rz.w * 1e-6)
    hand = sheet * rz.l / width_um + ends
    simulated = lone_resistance(crossed("tt", "typ"), tmp_path)
    print(f"tt res typ: {rz.model} Rz {hand:.5g} ohm by hand ({sheet_names[0]} {sheet:g} ohm/sq, {rz.l:g} um / "
          f"{width_um:g} um, ends {ends:g} ohm), {simulated:.5g} ohm simulated")
    assert hand == pytest.approx(simulated, rel=0.10)


# Zero against a second simulation

def lone_capacitance(corner, folder):
    """Cc from the current of a lone copy of the design's cap_cmim at 1 kHz."""
    cc = design.load(DESIGN).device("cc")
    deck = f"""* lone Miller capacitor
xcc a 0 cap_cmim w={cc.w}u l={cc.l}u
vdrive a 0 dc 0 ac 1
.control
ac lin 1 1k 1k
let cc_farads = -imag(i(vdrive)) / (2 * pi * 1000)
print cc_farads
.endc
.end
"""
    return simulate.figure(simulate.run(deck, corner, folder), "cc_farads")


def test_lowest_zero_against_simulation(tmp_path):
    # At the case where the design point's zero sits lowest, with nominal devices, the zero is worked out
    # from gm6 on the op bench, Rz and Cc from lone copies and the crossing from the loop bench.
    nulling = design.load(DESIGN).raw["predictions"]["nulling"]["zero"]
    corner_name = nulling["corner"]
    found = re.match(rf"{corner_name}, res (\w+), cap (\w+), (\w+) ", nulling["case"])
    assert found, f"the lowest zero's case {nulling['case']!r} names no res, cap and input"
    res, cap, side = found.groups()
    base = spec.corner(SPECIFICATION, corner_name)
    corner = replace(base, res=res, cap=cap, params={**base.params, "vcm": base.params[side]})

    gm6 = simulate.figure(run_op(corner, tmp_path / "op"), "gm6")
    rz, cc = lone_resistance(corner, tmp_path / "rz"), lone_capacitance(corner, tmp_path / "cc")
    crossing = simulate.figure(simulate.run(benches.deck("loop", design.load(DESIGN)), corner, tmp_path / "loop", [NETLIST]),
                               "ugb_khz") * 1e3
    zero = miller.nulling_frequencies(rz, gm6, cc, 1e-15)[0]
    simulated = zero / crossing

    condition = corner_condition(corner_name, tmp_path / "passives")
    sizes = miller.sizes_of(design.load(DESIGN))
    cases = miller.nulling_cases(sizes, condition, miller.evaluate_corner(sizes, condition))
    label = f"{corner_name}, res {res}, cap {cap}, {side} {base.params[side]:g} V, nominal"
    predicted = [zero_hz / crossing_hz for case, zero_hz, _, crossing_hz in cases if case == label]
    assert len(predicted) == 1, f"the sizer has {len(predicted)} cases named {label!r}"
    print(f"{label}: Rz gm6 {rz * gm6:.4f}, zero {zero / 1e3:.1f} kHz, crossing {crossing / 1e3:.2f} kHz, "
          f"zero over crossing {simulated:.4f} simulated, {predicted[0]:.4f} predicted")
    assert predicted[0] == pytest.approx(simulated, rel=0.10)


# Length of the design point's Rz

@pytest.fixture(scope="module")
def every_corner(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nulling_corners")
    sizes = miller.sizes_of(design.load(DESIGN))
    conditions = [corner_condition(name, folder / name) for name in CORNERS]
    return sizes, conditions, miller.evaluate(sizes, conditions)


@pytest.mark.parametrize("scale, holds", [(1.0, True), (1.02, False)], ids=["as_sized", "two_percent_longer"])
def test_rz_is_the_longest_that_keeps_the_rule(every_corner, scale, holds):
    sizes, conditions, evaluations = every_corner
    longer = replace(sizes, rz_length=sizes.rz_length * scale)
    found = miller.nulling_everywhere(longer, conditions, evaluations)
    print(f"rz {longer.rz_length:.2f} um: zero {found['zero']['ratio']:.4f} times the crossing at {found['zero']['case']}, "
          f"pole {found['pole']['ratio']:.4g} times at {found['pole']['case']}")
    assert (miller.nulling_refusal(found) is None) is holds


# Capacitance of Rz to the bulk against a hand calculation

@pytest.mark.parametrize("length", [10.0, 499.16])
def test_resistor_bulk_capacitance_by_hand(length, tmp_path):
    # The kit's rppd gives each end the area a = (l + lhead) w / 2 at cax and the perimeter
    # p = l + lhead + w at cpx, with postsim at 0. ngspice's figure follows cax per um2 and cpx per um,
    # so the hand sum is taken in um.
    rz = design.load(DESIGN).device("rz")
    models = simulate.kit_root() / "libs.tech/ngspice/models"
    resistor = block(models / "resistors_mod.lib", rf"\.subckt {re.escape(rz.model)} 1 2 bn", rf"\.ends {re.escape(rz.model)}")
    area_farads, edge_farads = kit_value(resistor, "cax"), kit_value(resistor, "cpx")
    head, width = kit_value(resistor, "lhead") * 1e6, passives.RESISTOR_WIDTH
    hand = 2 * (area_farads * (length + head) * width / 2 + edge_farads * (length + head + width))

    corner = crossed("tt", "typ")
    part = passives.measure([corner], tmp_path)[passives.condition(corner)]
    print(f"rppd {passives.RESISTOR_WIDTH:g} x {length:g} um: {part.resistor_capacitance(length) * 1e15:.4f} fF measured, "
          f"{hand * 1e15:.4f} fF by hand")
    assert part.resistor_capacitance(length) == pytest.approx(hand, rel=0.02, abs=0)
