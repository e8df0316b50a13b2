import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from bowbuffer_sizer import benches, design, miller, simulate, spec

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


# Bound

@pytest.mark.parametrize("res", RESISTOR_CORNERS)
def test_bound_accepts_just_below_one(res, tmp_path):
    rz = lone_resistance(crossed("tt", res), tmp_path)
    assert miller.nulling_product(rz, 0.99 / rz) == pytest.approx(0.99)


@pytest.mark.parametrize("res", RESISTOR_CORNERS)
def test_bound_refuses_just_above_one(res, tmp_path):
    rz = lone_resistance(crossed("tt", res), tmp_path)
    with pytest.raises(miller.SizingError, match="above"):
        miller.nulling_product(rz, 1.01 / rz)


@pytest.mark.parametrize("gm6", [0.0, -1e-5, math.nan], ids=["zero", "negative", "nan"])
def test_bound_refuses_non_positive(gm6, tmp_path):
    rz = lone_resistance(crossed("tt", "typ"), tmp_path)
    with pytest.raises(miller.SizingError, match="not a positive number"):
        miller.nulling_product(rz, gm6)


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
