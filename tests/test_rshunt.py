import math
from pathlib import Path

import pytest

from bowbuffer_sizer import benches, design, simulate, spec

ROOT = Path(__file__).resolve().parent.parent
SPECIFICATION = ROOT / "specs/trim_2p.toml"
SHUNT = "rshunt=1e15"
LIMIT = 1e-3


def _configured_shunt():
    text = (ROOT / "signoff/trim_2p_miller.toml").read_text()
    return next(line.split('"')[1] for line in text.splitlines() if line.startswith("options"))


def test_configuration_uses_the_studied_shunt():
    assert _configured_shunt() == SHUNT


@pytest.mark.parametrize("corner_name", [corner.name for corner in spec.corners(SPECIFICATION)])
def test_shunt_moves_no_figure_by_a_tenth_of_a_percent(corner_name, tmp_path):
    point = design.load(ROOT / "designs/trim_2p_miller.json")
    corner = spec.corner(SPECIFICATION, corner_name)
    netlists = [ROOT / "cells/trim_2p_miller.spice"]
    for name in benches.BENCHES:
        deck = benches.deck(name, point)
        plain = simulate.run(deck, corner, tmp_path / f"{name}_plain", netlists)
        shunted = simulate.run(deck, corner, tmp_path / f"{name}_shunted", netlists, options=SHUNT)
        for figure in benches.FIGURES[name]:
            before, after = plain[figure], shunted[figure]
            assert math.isfinite(before) and math.isfinite(after)
            assert abs(after - before) <= LIMIT * abs(before), f"{name}.{figure}: {before} without, {after} with {SHUNT}"
