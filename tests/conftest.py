from dataclasses import replace
from pathlib import Path

import pytest

from bowbuffer_sizer import miller, passives, predictions, simulate, spec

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


def drain_errors(point, values, entries):
    """Each MOS instance's VDS from a probed op run minus the design point's headroom entry for its device."""
    errors = {}
    for device in predictions.mos_devices(point):
        for instance in predictions.instances(device):
            errors[instance] = simulate.figure(values, f"{instance}_vds") - entries[device.name]["vds"]
    return errors


@pytest.fixture
def without_ngspice(monkeypatch):
    """Fail the test if it starts an ngspice run, for a refusal that must come before any."""
    def started(*arguments, **options):
        pytest.fail("an ngspice run was started")

    monkeypatch.setattr(simulate, "prepare", started)
    monkeypatch.setattr(simulate, "ngspice", started)
