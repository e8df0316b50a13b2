import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from bowbuffer_sizer import benches, design, netlist, passives, simulate, spec

ROOT = Path(__file__).resolve().parent.parent
SPECIFICATION = ROOT / "specs/trim_2p.toml"
DESIGN = ROOT / "designs/trim_2p_miller.json"
NETLIST = ROOT / "cells/trim_2p_miller.spice"

# The zero sits lowest at ff_cold with both passives wcs, and the phase margin is least at ss_hot with
# both passives bcs. Both are read with the input at vin_lo, nominal devices and no mismatch.
CASES = [("ff_cold", "wcs", "wcs"), ("ss_hot", "bcs", "bcs")]

PROBE = """let gm6 = @n.xdut.xm6.nsg13_lv_nmos[gm]
print gm6
"""


def case_corner(name, res, cap):
    corner = spec.corner(SPECIFICATION, name)
    return replace(corner, name=f"{name}_res_{res}_cap_{cap}", res=res, cap=cap,
                   params={**corner.params, "vcm": corner.params["vin_lo"]})


def second_stage_gm(point, corner, folder):
    deck = benches.deck("op", point)
    assert deck.count("print iq_ua\n") == 1
    deck = deck.replace("print iq_ua\n", "print iq_ua\n" + PROBE)
    return simulate.figure(simulate.run(deck, corner, folder, [NETLIST]), "gm6")


def unity_copy(part, gm6, folder):
    """A copy of the design point whose rz has Rz gm6 = 1 at the case, and its netlist."""
    data = json.loads(DESIGN.read_text())
    data["devices"]["rz"]["l"] = round(part.length_for(1 / gm6), 2)
    path = folder / DESIGN.name
    path.write_text(json.dumps(data, indent=2))
    point = design.load(path)
    cells = folder / NETLIST.name
    cells.write_text(netlist.subcircuit(point))
    return point, cells


@pytest.mark.parametrize("name, res, cap", CASES, ids=[f"{name}_res_{res}_cap_{cap}" for name, res, cap in CASES])
def test_design_settles_no_later_than_unity_product(name, res, cap, tmp_path):
    point = design.load(DESIGN)
    corner = case_corner(name, res, cap)
    gm6 = second_stage_gm(point, corner, tmp_path / "op")
    part = passives.measure([corner], tmp_path / "passives")[passives.condition(corner)]
    copy, copy_cells = unity_copy(part, gm6, tmp_path)

    rz, copy_rz = (part.resistance(found.device("rz").l) for found in (point, copy))
    assert copy_rz * gm6 == pytest.approx(1, abs=1e-3)
    print(f"{corner.name}, vin_lo: gm6 {gm6:.5g} S, design rz {point.device('rz').l:g} um, Rz gm6 {rz * gm6:.4f}, "
          f"copy rz {copy.device('rz').l:g} um, Rz gm6 {copy_rz * gm6:.4f}")

    deck = benches.deck("step", point)
    runs = [("design", NETLIST), ("unity", copy_cells)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = list(pool.map(lambda run: simulate.run(deck, corner, tmp_path / run[0], [run[1]]), runs))
    (settle, overshoot), (unity_settle, unity_overshoot) = (benches.settling(values) for values in found)
    print(f"{corner.name}, vin_lo: design settles in {settle:.4g} us with {overshoot:.3g} % overshoot, "
          f"Rz gm6 = 1 in {unity_settle:.4g} us with {unity_overshoot:.3g} %")
    assert settle <= unity_settle
