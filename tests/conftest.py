from dataclasses import replace
from pathlib import Path

from bowbuffer_sizer import miller, passives, spec

ROOT = Path(__file__).resolve().parent.parent


def corner_condition(name, folder):
    """A corner of specs/trim_2p.toml with its tables and its passives at every crossing."""
    corner = spec.load(ROOT / "specs/trim_2p.toml").corner(name)
    crossed = [replace(corner, res=res, cap=cap) for res in miller.PASSIVE_CORNERS for cap in miller.PASSIVE_CORNERS]
    parts = passives.measure(crossed, folder)
    return miller.Condition(miller.Corner(corner, ROOT / "build/tables", parts),
                            {name: corner.parameter(name) for name in miller.PARAMETERS})


def typical_condition(folder):
    return corner_condition("tt", folder)
