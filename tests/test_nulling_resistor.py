from pathlib import Path

import pytest

from bowbuffer_sizer import benches, design, simulate, spec

ROOT = Path(__file__).resolve().parent.parent
CORNERS = [corner.name for corner in spec.corners(ROOT / "specs/trim_2p.toml")]

# The second-stage gm is read at the op bench's operating point, and Rz from 1 uA forced
# through a lone copy of the resistor at the same corner.
GM_PROBE = """let gm6 = @n.xdut.xm6.nsg13_lv_nmos[gm]
print gm6
"""


def _resistance(point, corner, folder):
    rz = point.device("rz")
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
    return simulate.run(deck, corner, folder)["rz_ohms"]


@pytest.mark.parametrize("corner_name", CORNERS)
def test_rz_times_gm6_at_most_one(corner_name, tmp_path):
    point = design.load(ROOT / "designs/trim_2p_miller.json")
    corner = spec.corner(ROOT / "specs/trim_2p.toml", corner_name)
    deck = benches.deck("op", point).replace("print iq_ua\n", "print iq_ua\n" + GM_PROBE)
    gm6 = simulate.run(deck, corner, tmp_path / "op", [ROOT / "cells/trim_2p_miller.spice"])["gm6"]
    rz = _resistance(point, corner, tmp_path / "rz")

    assert 1e-6 < gm6 < 1e-4
    assert 1e4 < rz < 1e6
    assert rz * gm6 <= 1.0, f"Rz {rz:.4g} ohm times gm6 {gm6:.4g} S is {rz * gm6:.3f} at {corner_name}"

    predicted = point.raw["predictions"]["corners"][corner_name]["rz_gm6"]
    print(f"{corner_name}: Rz gm6 {rz * gm6:.4f} simulated, {predicted:.4f} predicted")
    assert predicted == pytest.approx(rz * gm6, rel=0.10)
