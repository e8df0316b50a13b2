import json
import math
import subprocess
import sys
from functools import cache
from pathlib import Path

import numpy as np
import pytest

from bowbuffer_sizer import simulate, tables

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build/tables"
SPECS = [ROOT / "specs/trim_2p.toml", ROOT / "specs/trim_5p.toml"]
CASES = ROOT / "tests/cases"
CONDITIONS = tables.conditions(SPECS)
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19


@cache
def table(model, process="tt", temp=27.0):
    return tables.load_for(TABLES, model, process, temp)


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


# Conditions and files

def test_conditions_are_the_corners_and_typical_at_each_temperature():
    assert CONDITIONS == [("tt", -40.0), ("tt", 27.0), ("tt", 125.0), ("ss", -40.0), ("ss", 125.0),
                          ("ff", -40.0), ("ff", 125.0), ("sf", -40.0), ("sf", 125.0), ("fs", -40.0), ("fs", 125.0)]


@pytest.mark.parametrize("model", tables.MODELS)
@pytest.mark.parametrize("process, temp", CONDITIONS)
def test_every_table_is_built_for_its_condition(model, process, temp):
    found = table(model, process, temp)
    assert (found.model, found.process, found.temp) == (model, process, temp)
    assert found.data["id"].shape == (len(tables.FINGER_WIDTHS), len(tables.LENGTHS), len(tables.SOURCE_BULK),
                                      len(tables.DRAIN_SOURCE), len(tables.gate_axis()))


@pytest.mark.parametrize("case, words", [
    ("unknown_process.toml", "process 'typical'"),
    ("supply_above_sweep.toml", "above the tables' 1.2 V sweep"),
])
def test_specification_outside_the_tables_is_refused(case, words, tmp_path):
    out = tmp_path / "tables"
    done = subprocess.run([sys.executable, "-m", "bowbuffer_sizer", "tables", str(CASES / "specs" / case), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert words in done.stderr and case in done.stderr
    assert not out.exists()


def test_missing_specification_is_refused(tmp_path):
    out = tmp_path / "tables"
    done = subprocess.run([sys.executable, "-m", "bowbuffer_sizer", "tables", str(CASES / "specs/no_such_file.toml"), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert "cannot read the specification" in done.stderr
    assert not out.exists()


@pytest.mark.parametrize("jobs", ["0", "-2"])
def test_worker_count_below_one_is_refused(jobs, tmp_path):
    out = tmp_path / "tables"
    done = subprocess.run([sys.executable, "-m", "bowbuffer_sizer", "tables", str(SPECS[0]), "--out", str(out), "--jobs", jobs],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert f"jobs must be at least 1, not {jobs}" in done.stderr
    assert not out.exists()


def test_failed_sweep_names_its_run(tmp_path):
    with pytest.raises(simulate.SimulationError, match="ngspice failed in .*sweep"):
        tables._sweep(("sg13_lv_nmos", "xx", 27.0, 0.0, tmp_path / "sweep"))


# Bad table files

def _contents(model="sg13_lv_nmos"):
    with np.load(TABLES / tables.file_name(model, "tt", 27.0)) as archive:
        return {key: archive[key] for key in archive.files}


def _write(path, contents):
    with open(path, "wb") as stream:
        np.savez(stream, **contents)
    return path


def _meta(**changes):
    meta = json.loads(str(_contents()["meta"]))
    meta.update(changes)
    return np.array(json.dumps(meta))


def _without(key):
    contents = _contents()
    del contents[key]
    return contents


def _changed(key, change):
    contents = _contents()
    contents[key] = change(contents[key])
    return contents


def _poisoned(key, value):
    def change(values):
        values = values.copy()
        values[1, 2, 0, 3, 40] = value
        return values
    return _changed(key, change)


BROKEN = {
    "quantity_missing": (lambda: _without("gm"), "lacks gm"),
    "axis_missing": (lambda: _without("length"), "lacks length"),
    "wrong_shape": (lambda: _changed("gds", lambda values: values[:, :-1]), "gds has shape"),
    "not_finite": (lambda: _poisoned("cgd", np.nan), "cgd holds values that are not finite"),
    "negative_current": (lambda: _poisoned("id", -1e-12), "id must be positive"),
    "zero_gds": (lambda: _poisoned("gds", 0.0), "gds must be positive"),
    "negative_gds": (lambda: _poisoned("gds", -1e-15), "gds must be positive"),
    "zero_cgg": (lambda: _poisoned("cgg", 0.0), "cgg must be positive"),
    "falling_axis": (lambda: _changed("length", lambda values: values[::-1].copy()), "axis length is not a rising list"),
    "edge_missing": (lambda: _without("cgd_edge"), "lacks cgd_edge"),
    "edge_wrong_shape": (lambda: _changed("cgg_edge", lambda values: values[:-1]), "cgg_edge has shape"),
    "edge_negative": (lambda: _changed("cgg_edge", lambda values: -values), "cgg_edge must be finite and not negative"),
    "meta_garbled": (lambda: _changed("meta", lambda values: np.array("{model: nmos")), "meta record is garbled"),
    "old_format": (lambda: _changed("meta", lambda values: _meta(format=0)), "table format 0"),
    "other_process": (lambda: _changed("meta", lambda values: _meta(process="typical")), "which the tables do not cover"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_table_is_refused(case, tmp_path):
    build, words = BROKEN[case]
    path = _write(tmp_path / "broken.npz", build())
    with pytest.raises(tables.TableError, match=words):
        tables.load(path)


def test_refusal_names_the_file_the_quantity_and_the_point(tmp_path):
    path = _write(tmp_path / "zero_gds.npz", _poisoned("gds", 0.0))
    point = "finger_width 0.3 um, length 0.2 um, source_bulk 0 V, drain_source 0.2 V, gate_source 0.4 V"
    with pytest.raises(tables.TableError) as refused:
        tables.load(path)
    assert str(refused.value) == f"{path}: gds must be positive everywhere, as a lookup divides by it, but is 0 at {point}"


def test_refusal_counts_the_other_points(tmp_path):
    contents = _changed("gds", lambda values: np.where(np.arange(values.shape[-1]) < 3, 0.0, values))
    with pytest.raises(tables.TableError, match=r"gate_source 0 V and at \d+ other points$"):
        tables.load(_write(tmp_path / "zero_gds.npz", contents))


def test_gds_just_above_zero_loads(tmp_path):
    least = np.nextafter(np.float32(0), np.float32(1))
    found = tables.load(_write(tmp_path / "small_gds.npz", _poisoned("gds", least)))
    assert found.data["gds"][1, 2, 0, 3, 40] == pytest.approx(float(least), rel=1e-6)
    assert found.data["gds"][1, 2, 0, 3, 40] > 0


def test_missing_table_is_refused(tmp_path):
    with pytest.raises(tables.TableError, match="no such table; run `make tables` first"):
        tables.load_for(tmp_path, "sg13_lv_nmos", "tt", 27.0)


def test_garbled_table_is_refused():
    with pytest.raises(tables.TableError, match="not a readable table file"):
        tables.load(CASES / "tables/garbled.npz")


def test_truncated_table_is_refused(tmp_path):
    whole = (TABLES / tables.file_name("sg13_lv_pmos", "tt", 27.0)).read_bytes()
    path = tmp_path / "truncated.npz"
    path.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(tables.TableError, match="not a readable table file"):
        tables.load(path)


# Raw files

def _raw(points, cut=0):
    header = ("Title: * small\nDate: today\nPlotname: DC transfer characteristic\nFlags: real\n"
              f"No. Variables: 2\nNo. Points: {len(points)}\nVariables:\n"
              "\t0\tv(v-sweep)\tvoltage\n\t1\ti(@n.xw0l0.nsg13_lv_nmos[ids])\tcurrent\nBinary:\n")
    body = np.array(points, dtype="<f8").tobytes()
    return header.encode() + body[: len(body) - cut]


def test_raw_plots_are_read_with_plain_names(tmp_path):
    path = tmp_path / "two.raw"
    path.write_bytes(_raw([(0.0, 1e-9), (0.5, 2e-9)]) + _raw([(0.0, 3e-9), (0.5, 4e-9), (1.0, 5e-9)]))
    plots = tables.read_raw(path)
    assert len(plots) == 2
    assert list(plots[1]) == ["v-sweep", "@n.xw0l0.nsg13_lv_nmos[ids]"]
    assert plots[1]["@n.xw0l0.nsg13_lv_nmos[ids]"].tolist() == [3e-9, 4e-9, 5e-9]


@pytest.mark.parametrize("case, words", [
    (lambda: _raw([(0.0, 1e-9), (0.5, 2e-9)], cut=8), "cut short"),
    (lambda: _raw([(0.0, 1e-9)]).replace(b"Binary:\n", b"Values:\n"), "no binary section"),
    (lambda: _raw([(0.0, 1e-9)]).replace(b"No. Points: 1", b"No. Points: one"), "garbled header"),
    (lambda: _raw([(0.0, 1e-9)]).replace(b"Flags: real", b"Flags: complex"), "not real-valued"),
])
def test_broken_raw_file_is_refused(case, words, tmp_path):
    path = tmp_path / "broken.raw"
    path.write_bytes(case())
    with pytest.raises(tables.TableError, match=words):
        tables.read_raw(path)


# Physics of the tables

@pytest.mark.parametrize("model", tables.MODELS)
@pytest.mark.parametrize("process, temp", CONDITIONS)
def test_weak_inversion_gm_id_lies_between_slope_factor_bounds(model, process, temp):
    thermal = thermal_voltage(temp)
    for length in tables.LENGTHS:
        curve = table(model, process, temp).curve(length, vds=0.6, vsb=0.0, finger_width=1.0)
        peak = float(np.max(curve.values["gm"] / curve.values["id"]))
        assert 1 / (1.7 * thermal) < peak < 1 / thermal, f"{model} {process} {temp:g} C, L {length:g} um: gm/ID {peak:.2f} /V"


@pytest.mark.parametrize("temp", [-40.0, 27.0, 125.0])
def test_pmos_table_is_not_the_nmos_table(temp):
    # A 2/2 diode at 25 nA
    density = 25e-9 / 2.0
    nmos = table("sg13_lv_nmos", "tt", temp).lookup(2.0, vds=0.4, finger_width=2.0, density=density)
    pmos = table("sg13_lv_pmos", "tt", temp).lookup(2.0, vds=0.4, finger_width=2.0, density=density)
    assert pmos.vgs - nmos.vgs > 0.05


# Lookup limits

def _grid_ends():
    cases = []
    for name, axis in (("length", tables.LENGTHS), ("finger_width", tables.FINGER_WIDTHS),
                       ("vds", tables.DRAIN_SOURCE), ("vsb", tables.SOURCE_BULK)):
        step = 1e-3 * (axis[-1] - axis[0])
        cases += [(name, axis[0], axis[0] - step), (name, axis[-1], axis[-1] + step)]
    return cases


@pytest.mark.parametrize("axis, inside, outside", _grid_ends())
def test_lookup_just_past_each_end_of_the_grid_fails(axis, inside, outside):
    base = {"length": 2.0, "vds": 0.6, "vsb": 0.0, "finger_width": 1.0}
    nmos = table("sg13_lv_nmos")
    assert nmos.lookup(**dict(base, **{axis: inside}), density=1e-7).density == pytest.approx(1e-7, rel=1e-9)
    with pytest.raises(tables.TableError, match="outside the swept range"):
        nmos.lookup(**dict(base, **{axis: outside}), density=1e-7)


@pytest.mark.parametrize("model", tables.MODELS)
def test_density_just_past_each_end_of_the_curve_fails(model):
    curve = table(model).curve(2.0, vds=0.6)
    low, high = curve.values["id"][0], curve.values["id"][-1]
    assert curve.at_density(low * (1 + 1e-6)).vgs == pytest.approx(0.0, abs=1e-3)
    assert curve.at_density(high * (1 - 1e-6)).vgs == pytest.approx(tables.GATE_TOP, abs=1e-3)
    for density in (low * (1 - 1e-3), high * (1 + 1e-3)):
        with pytest.raises(tables.TableError, match="current density .* is outside the swept range"):
            curve.at_density(density)


@pytest.mark.parametrize("model", tables.MODELS)
def test_gm_id_just_past_each_end_fails(model):
    curve = table(model).curve(2.0, vds=0.6)
    ratio = curve.values["gm"] / curve.values["id"]
    flat, strong = tables.FLAT_SHARE * ratio.max(), ratio[-1]
    assert curve.at_gm_id(flat * (1 - 1e-3)).gm_id == pytest.approx(flat, rel=2e-3)
    assert curve.at_gm_id(strong * (1 + 1e-3)).gm_id == pytest.approx(strong, rel=2e-3)
    with pytest.raises(tables.TableError, match="weak inversion.*look it up by current density"):
        curve.at_gm_id(flat * (1 + 1e-3))
    with pytest.raises(tables.TableError, match="below the swept range"):
        curve.at_gm_id(strong * (1 - 1e-3))


def test_lookup_takes_exactly_one_target():
    nmos = table("sg13_lv_nmos")
    for targets in ({}, {"density": 1e-7, "gm_id": 15.0}):
        with pytest.raises(tables.TableError, match="either a current density or a gm/ID"):
            nmos.lookup(2.0, 0.6, **targets)


@pytest.mark.parametrize("fingers", [0, 1.5, True])
def test_finger_count_must_be_whole(fingers):
    with pytest.raises(tables.TableError, match="fingers must be a whole number"):
        table("sg13_lv_nmos").curve(2.0, 0.6, fingers=fingers)


@pytest.mark.parametrize("model", tables.MODELS)
def test_edge_capacitance_is_shared_by_the_fingers(model):
    device = table(model)
    one, four = (device.lookup(0.5, 0.6, finger_width=1.0, fingers=count, density=1e-7) for count in (1, 4))
    assert four.vgs == one.vgs and four.gm == one.gm
    for quantity in ("cgg", "cgd"):
        edge = device.data[f"{quantity}_edge"][tables.FINGER_WIDTHS.index(1.0), tables.LENGTHS.index(0.5)]
        assert getattr(one, quantity) - getattr(four, quantity) == pytest.approx(0.75 * edge, rel=1e-6)
        print(f"{model}: a one-finger {quantity} overstates a four-finger device by {getattr(one, quantity) / getattr(four, quantity) - 1:.1%}")


def test_density_and_gm_id_lookups_agree():
    nmos = table("sg13_lv_nmos")
    by_density = nmos.lookup(1.4, 0.5, 0.15, 0.5, density=3e-7)
    by_gm_id = nmos.lookup(1.4, 0.5, 0.15, 0.5, gm_id=by_density.gm_id)
    assert by_gm_id.vgs == pytest.approx(by_density.vgs, abs=1e-4)
    assert by_gm_id.density == pytest.approx(3e-7, rel=1e-3)


# Synthetic curves

def _curve(ratio, current=None):
    vgs = np.linspace(0.0, 1.0, len(ratio))
    current = np.exp(np.linspace(-20.0, -12.0, len(ratio))) if current is None else np.asarray(current, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    values = {"id": current, "gm": ratio * current, "gds": current / 10, "gmb": current, "cgg": np.full(len(ratio), 1e-15),
              "cgd": np.full(len(ratio), 1e-16), "vth": np.full(len(ratio), 0.3), "vdsat": np.full(len(ratio), 0.1)}
    return tables.Curve(vgs, values, "synthetic curve")


@pytest.mark.parametrize("ratio, target, expected", [
    ([10, 20, 30, 25, 20, 15, 10, 8, 6, 4, 3], 20.0, 0.4),
    ([5, 10, 15, 20, 25, 30, 20, 10, 5, 3, 2], 10.0, 0.7),
])
def test_gm_id_lookup_takes_the_branch_above_the_peak(ratio, target, expected):
    assert _curve(ratio).at_gm_id(target).vgs == pytest.approx(expected, abs=1e-9)


def test_gm_id_that_rises_again_is_refused():
    with pytest.raises(tables.TableError, match="does not fall steadily"):
        _curve([10, 30, 25, 20, 22, 15, 10, 8, 6, 4, 3]).at_gm_id(12.0)


def test_current_that_falls_is_refused():
    current = np.exp(np.linspace(-20.0, -12.0, 11))
    current[6] = current[4]
    with pytest.raises(tables.TableError, match="does not rise with VGS"):
        _curve([30] * 11, current).at_density(current[2])


def test_point_figures_follow_from_the_stored_quantities():
    point = tables.Point(vgs=0.3, density=1e-7, gm=2e-6, gds=4e-8, gmb=3e-7, cgg=2e-15, cgd=2e-16, vth=0.25, vdsat=0.1)
    assert point.gm_id == pytest.approx(20.0)
    assert point.gm_gds == pytest.approx(50.0)
    assert point.ft == pytest.approx(2e-6 / (2 * math.pi * 2e-15))


@pytest.mark.parametrize("model", tables.MODELS)
def test_finger_width_moves_vgs_by_more_than_the_sizer_may_miss(model):
    # The prediction test holds each device's VGS to 8 mV, so a single reference width would not do.
    device = table(model)
    spreads = []
    for length in tables.LENGTHS:
        for density in (1e-8, 1e-7):
            gates = [device.lookup(length, 0.6, finger_width=width, density=density).vgs for width in tables.FINGER_WIDTHS]
            spreads.append(max(gates) - min(gates))
    print(f"{model}: VGS spread over finger widths {min(spreads) * 1e3:.1f} to {max(spreads) * 1e3:.1f} mV")
    assert max(spreads) > 0.008
