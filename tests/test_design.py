import json
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from bowbuffer_sizer import cli, design, netlist, spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/designs"
GOOD = ROOT / "designs/trim_2p_miller.json"

REFUSED = {
    "missing_width.json": "device m6 has no field 'w'",
    "missing_device.json": "missing device rz",
    "missing_cell.json": "missing field 'cell'",
    "negative_width.json": "device m1 field 'w' must be positive",
    "zero_length.json": "device m3 field 'l' must be positive",
    "unknown_device.json": "unknown device m8",
    "unknown_model.json": "unknown model 'sg13_hv_nmos'",
    "wrong_polarity.json": "must be sg13_lv_pmos",
    "off_grid_finger.json": "off the 10 nm grid",
    "below_least_finger.json": "device m6 is below the kit's least finger width or length",
    "below_least_length.json": "device m6 is below the kit's least finger width or length",
    "fractional_units.json": "field 'units' must be a whole number",
    "unknown_topology.json": "unknown topology 'class_ab'",
    "garbled.json": "not valid JSON",
    "no_such_file.json": "cannot read the design point",
    "folded_missing_cascode_bias.json": "missing device m23",
    "folded_unknown_device.json": "unknown device m30",
}
ACCEPTED = ("least_finger.json", "least_length.json")


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refused_design_writes_nothing(case, tmp_path):
    folders = {name: tmp_path / name for name in ("cells", "benches", "gds")}
    command = [sys.executable, "-m", "bowbuffer_sizer", "build", str(CASES / case)]
    command += [f"--{name}={path}" for name, path in folders.items()]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    assert done.returncode == 2
    assert REFUSED[case] in done.stderr
    assert str(CASES / case) in done.stderr
    assert not any(path.exists() for path in folders.values())


def test_every_case_file_is_listed():
    assert {path.name for path in CASES.glob("*.json")} == (set(REFUSED) | set(ACCEPTED)) - {"no_such_file.json"}


def _written(folder, **changes):
    path = folder / "design.json"
    path.write_text(json.dumps(json.loads(GOOD.read_text()) | changes))
    return path


# Cell names

@pytest.mark.parametrize("cell", ["trim 2p", "../escaped/trim", "trim.2p"])
def test_cell_that_is_no_spice_name_is_refused_by_the_netlist_command(cell, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    path = _written(tmp_path, cell=cell)
    assert cli.main(["netlist", str(path), "--cells", str(tmp_path / "work/cells")]) == 2
    assert f"cell {cell!r} is not a plain SPICE name" in capsys.readouterr().err
    assert [found.name for found in tmp_path.iterdir()] == ["design.json"]


def test_plain_cell_name_is_netlisted(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    path = _written(tmp_path, cell="trim_2p")
    assert cli.main(["netlist", str(path), "--cells", str(tmp_path / "work/cells")]) == 0
    assert sorted(found.name for found in (tmp_path / "work").rglob("*")) == ["cells", "trim_2p.spice"]
    assert ".subckt trim_2p vdd vss ibias inp inn out" in (tmp_path / "work/cells/trim_2p.spice").read_text().splitlines()


@pytest.mark.parametrize("cell", ["2p_trim", "_trim", "trim-2p", "trim/2p", "trim\\2p", "tr\u00edm", "trim\n", "", 7, None])
def test_cell_that_is_no_spice_name_is_refused(cell):
    data = json.loads(GOOD.read_text()) | {"cell": cell}
    with pytest.raises(design.DesignError, match="is not a plain SPICE name"):
        design.parse(data, "cell.json")


@pytest.mark.parametrize("cell", ["t", "T2", "trim_2p_miller_", "trim__2p"])
def test_plain_cell_name_is_accepted(cell):
    assert design.parse(json.loads(GOOD.read_text()) | {"cell": cell}, "cell.json").cell == cell


# The design point's specification

COMMANDS = {
    "netlist": ["--cells", "{out}/cells"],
    "benches": ["--benches", "{out}/benches"],
    "build": ["--cells", "{out}/cells", "--benches", "{out}/benches", "--gds", "{out}/gds"],
    "bench": ["op", "--out", "{out}/bench"],
    "predictions": ["--out", "{out}/predictions"],
    "offset-shares": ["--out", "{out}/offset_shares"],
    "extraction-loss": ["{out}/values.csv", "--tables", "build/tables"],
}


@pytest.mark.parametrize("command", sorted(COMMANDS))
@pytest.mark.parametrize("case", ["kit_nokit.toml", "garbled.toml", "no_such_file.toml"])
def test_design_with_a_refused_specification_writes_nothing(command, case, tmp_path, monkeypatch, capsys, without_ngspice):
    monkeypatch.chdir(ROOT)
    path = _written(tmp_path, specification=f"tests/cases/specs/{case}")
    out = tmp_path / "work"
    arguments = [part.format(out=out) for part in COMMANDS[command]]
    assert cli.main([command, str(path), *arguments]) == 2
    assert case in capsys.readouterr().err
    assert not out.exists()


def _parsed(case):
    path = CASES / case
    return design.parse(json.loads(path.read_text()), path)


def test_least_finger_width_is_accepted():
    m6 = _parsed("least_finger.json").device("m6")
    assert m6.w / m6.fingers == pytest.approx(0.15)


def test_least_length_is_accepted():
    m6 = _parsed("least_length.json").device("m6")
    assert m6.l == pytest.approx(0.13)



def test_units_are_repeated_instances(tmp_path):
    data = json.loads(GOOD.read_text())
    data["devices"]["m1"]["units"] = 3
    path = tmp_path / "three.json"
    path.write_text(json.dumps(data))
    text = netlist.subcircuit(design.load(path))

    pair = [line for line in text.splitlines() if line.startswith("xm1")]
    assert [line.split()[0] for line in pair] == ["xm1_1", "xm1_2", "xm1_3"]
    assert all(" mirror inn tail vdd sg13_lv_pmos " in line for line in pair)
    assert " m=" not in text


def test_netlist_ports_and_first_line():
    text = (ROOT / "cells/trim_2p_miller.spice").read_text()
    lines = text.splitlines()
    assert lines[0].startswith("* Generated by bowbuffer_sizer.netlist")
    assert lines[1] == ".subckt trim_2p_miller vdd vss ibias inp inn out"
    assert lines[-1] == ".ends trim_2p_miller"



def test_layout_run_that_prints_an_error_fails(tmp_path, monkeypatch):
    from types import SimpleNamespace

    from bowbuffer_sizer import cli
    from bowbuffer_sizer.layout import runner

    def quiet_failure(command, **options):
        # KLayout exits 0 when the kit's PCell library fails to load, and writes no layout.
        return SimpleNamespace(returncode=0, stdout="ERROR: FileNotFoundError: bondpad_code_pre.py\n", stderr="")

    monkeypatch.setattr(runner.subprocess, "run", quiet_failure)
    (tmp_path / "trim_2p_miller.gds").write_text("left over from an earlier run")
    with pytest.raises(design.DesignError, match="layout generator failed"):
        cli.write_layout(design.load(GOOD), tmp_path)
    assert not (tmp_path / "trim_2p_miller.gds").exists()


@pytest.mark.parametrize("command", ["layout", "build"])
def test_folded_design_has_no_layout(command, tmp_path):
    folders = {"--gds": tmp_path / "gds", "--cells": tmp_path / "cells", "--benches": tmp_path / "benches"}
    arguments = [part for option, folder in folders.items() for part in (option, str(folder))]
    done = subprocess.run([sys.executable, "-m", "bowbuffer_sizer", command, "designs/trim_2p_folded.json", *arguments],
                          cwd=ROOT, capture_output=True, text=True)

    assert done.returncode == 2
    assert "trim_2p_folded.json: the layout generator draws the miller topology alone" in done.stderr
    assert "Traceback" not in done.stderr
    assert not any(folder.exists() for folder in folders.values())


def configuration():
    return tomllib.loads((ROOT / "signoff/trim_2p_miller.toml").read_text())


def configuration_row(name):
    return next(row for row in configuration()["spec"] if row["name"] == name)


def test_iq_window_is_the_design_points_floor_and_the_specifications_maximum():
    row = configuration_row("iq_window")
    floor = json.loads(GOOD.read_text())["predictions"]["iq_floor_ua"]
    limit = spec.load(ROOT / "specs/trim_2p.toml").row("iq").maximum

    assert row["figure"] == "op.iq_ua"
    assert (row["min"], row["max"]) == (floor["value"], limit)
    assert floor["without_tail"] < row["min"] < floor["with_tail"] < row["max"]


def test_reference_gain_row_is_the_design_points():
    row = configuration_row("reference_gain")
    window = json.loads(GOOD.read_text())["predictions"]["reference_gain"]
    benches = {bench["name"]: bench["deck"] for bench in configuration()["bench"]}

    assert row["figure"] == "reference.gain"
    assert benches["reference"] == "benches/trim_2p_miller_reference.sp"
    assert (row["min"], row["max"]) == (window["min"], window["max"])
    assert window["without_tail"]["value"] < row["min"] < window["least"]["value"] <= window["greatest"]["value"] < row["max"]


def test_opened_tail_fault_is_held_by_the_reference_gain():
    faults = {fault["name"]: fault for fault in configuration()["fault"]}
    assert faults["open_tail_mirror_gain"]["fails"] == "spec:reference_gain"
    assert faults["open_tail_mirror_lvs"]["fails"] == "lvs"