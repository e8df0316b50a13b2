import subprocess
import sys
from pathlib import Path

import pytest

from bowbuffer_sizer import benches, cli, spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/specs"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "sf_hot", "fs_cold", "fs_hot")

# Refused files: the case, where in the file the fault is (None for the file as a whole) and the key named.
REFUSALS = [
    ("no_such_file.toml", None, "cannot read"),
    ("garbled.toml", None, "not valid TOML"),
    ("top_level_vars.toml", None, "vars"),
    ("kind_digital.toml", None, "kind"),
    ("kit_nokit.toml", None, "kit"),
    ("no_corners.toml", None, "[[corner]]"),
    ("no_rows.toml", None, "[[spec]]"),
    ("corner_without_vdd.toml", "corner 'tt'", "vdd"),
    ("corner_without_temp.toml", "corner 'tt'", "temp"),
    ("corner_process_typical.toml", "corner 'tt'", "process"),
    ("unknown_process.toml", "corner 'typical'", "process"),
    ("corner_res_high.toml", "corner 'tt'", "res"),
    ("corner_cap_max.toml", "corner 'tt'", "cap"),
    ("corner_without_vin_hi.toml", "corner 'tt'", "params.vin_hi"),
    ("corner_cload_2_pf.toml", "corner 'tt'", "params.cload"),
    ("corner_unknown_key.toml", "corner 'tt'", "supply"),
    ("corner_twice.toml", "corner 'tt'", "name"),
    ("row_unknown_name.toml", "row 'gain'", "name"),
    ("row_unknown_bench.toml", "row 'dc_gain'", "figure"),
    ("row_unknown_bench_figure.toml", "row 'iq'", "figure"),
    ("row_unknown_layout_figure.toml", "row 'area'", "figure"),
    ("row_without_limit.toml", "row 'iq'", "min"),
    ("row_limit_not_number.toml", "row 'iq'", "max"),
    ("row_min_above_max.toml", "row 'iq'", "min"),
    ("row_unit_na.toml", "row 'iq'", "unit"),
    ("row_unknown_key.toml", "row 'iq'", "cell"),
    ("row_twice.toml", "row 'iq'", "name"),
    ("row_one_sample.toml", "row 'offset_sigma'", "samples"),
    ("row_unknown_statistic.toml", "row 'offset_sigma'", "statistic"),
    ("row_statistic_without_samples.toml", "row 'offset_sigma'", "samples"),
    ("row_unknown_corner.toml", "row 'iq'", "corners"),
    ("include_loop.toml", None, "include"),
    ("include_missing.toml", None, "include"),
]

# Files the reader takes. supply_above_sweep.toml is refused by the tables alone.
ACCEPTED = ("adds_up.toml", "iq_out_of_reach.toml", "supply_above_sweep.toml")


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # Includes are read from the working directory, as signoff reads them from the project's root.
    monkeypatch.chdir(ROOT)


def row(**fields):
    return spec.Row(**{"name": "iq", "figure": "op.iq_ua"} | fields)


def corner(**params):
    return spec.Corner("tt", "tt", 1.2, 27.0, params)


# Locked specifications

@pytest.mark.parametrize("name, iq_max, ugb_min, cload", [("trim_2p", 0.8, 200, 2e-12), ("trim_5p", 0.4, 60, 5e-12)])
def test_locked_specification_loads(name, iq_max, ugb_min, cload):
    found = spec.load(ROOT / f"specs/{name}.toml")
    assert (found.kind, found.kit) == ("analog", "ihp-sg13g2")
    assert tuple(corner.name for corner in found.corners) == CORNERS
    assert {(corner.vdd, corner.res, corner.cap) for corner in found.corners} == {(1.2, "typ", "typ")}
    assert {corner.temp for corner in found.corners} == {27.0, -40.0, 125.0}
    for one in found.corners:
        assert [one.parameter(key) for key in ("cload", "ibias", "vcm", "vin_lo", "vin_hi")] == [cload, 5e-8, 0.5, 0.4, 0.6]

    limits = {row.name: (row.minimum, row.maximum, row.unit) for row in found.rows}
    assert limits == {
        "iq": (None, iq_max, "uA"), "dc_gain": (60, None, "dB"), "ugb": (ugb_min, None, "kHz"), "phase_margin": (55, None, "deg"),
        "offset_sigma": (None, 4, "mV"), "tracking": (None, 1, "mV"), "area": (None, 4000, "um2"), "noise": (None, 150, "uV"),
    }
    assert tuple(limits) == spec.ROWS

    area = found.row("area")
    assert (area.layout, area.bench, area.quantity, area.stretch) == (True, None, "area_um2", True)
    assert [row.name for row in found.rows if row.stretch] == ["area", "noise"]
    iq = found.row("iq")
    assert (iq.layout, iq.bench, iq.quantity, iq.corners, iq.samples, iq.statistic) == (False, "op", "iq_ua", None, None, "worst")
    offset = found.row("offset_sigma")
    assert (offset.bench, offset.samples, offset.statistic, offset.corners) == ("offset", 40, "sigma", CORNERS)


def test_limits_file_that_includes_a_specification_reads_the_same():
    limits = spec.load("signoff/trim_2p_miller.limits.toml")
    locked = spec.load("specs/trim_2p.toml")
    assert (limits.corners, limits.rows) == (locked.corners, locked.rows)


def test_corners_and_corner_agree_with_load():
    found = spec.load(ROOT / "specs/trim_2p.toml")
    assert tuple(spec.corners(ROOT / "specs/trim_2p.toml")) == found.corners
    assert spec.corner(ROOT / "specs/trim_2p.toml", "ff_hot") == found.corner("ff_hot")


@pytest.mark.parametrize("lookup, words", [("corner", "no corner named 'hot'"), ("row", "no row named 'hot'")])
def test_unknown_name_is_refused(lookup, words):
    found = spec.load(ROOT / "specs/trim_2p.toml")
    with pytest.raises(spec.SpecError, match=words):
        getattr(found, lookup)("hot")


def test_every_bench_figure_has_a_unit():
    assert {quantity for quantities in benches.FIGURES.values() for quantity in quantities} <= set(spec.BENCH_UNITS)


# Includes

def test_included_files_add_up():
    found = spec.load(CASES / "adds_up.toml")
    assert [corner.name for corner in found.corners] == ["ss_cold", "ff_hot"]
    assert [row.name for row in found.rows] == ["dc_gain", "phase_margin", "iq"]
    assert found.row("phase_margin").corners == ("ss_cold",)
    assert found.path == CASES / "adds_up.toml"


def test_include_loop_is_refused():
    with pytest.raises(spec.SpecError, match="leads back to a file that includes it") as refused:
        spec.load(CASES / "include_loop.toml")
    assert "loop_back.toml" in str(refused.value) and "include 'tests/cases/specs/include_loop.toml'" in str(refused.value)


# Limits

@pytest.mark.parametrize("value, holds", [(59.999, False), (60.0, True), (60.001, True)])
def test_min_row_holds_from_its_limit(value, holds):
    assert row(name="dc_gain", figure="loop.gain_db", minimum=60.0).holds(value) is holds


@pytest.mark.parametrize("value, holds", [(0.8001, False), (0.8, True), (0.7999, True)])
def test_max_row_holds_up_to_its_limit(value, holds):
    assert row(maximum=0.8).holds(value) is holds


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf")])
def test_unfinished_figure_never_holds(value):
    assert not row(maximum=0.8).holds(value)


# Corner parameters

@pytest.mark.parametrize("value, number", [
    ("2p", 2e-12), ("50n", 5e-8), (0.5, 0.5), (3, 3.0), ("1.5meg", 1.5e6), ("1MEG", 1e6), ("10k", 1e4),
    ("3m", 3e-3), ("4u", 4e-6), ("7f", 7e-15), ("-1.5e-3", -1.5e-3), ("0.6", 0.6),
])
def test_parameter_is_read_as_spice_reads_it(value, number):
    assert corner(cload=value).parameter("cload") == number


@pytest.mark.parametrize("value", ["2 pF", "2pF", "two", "", "1e", True, [2]])
def test_garbled_parameter_is_refused(value):
    with pytest.raises(spec.SpecError, match=r"corner 'tt': params\.cload = .* is not a number or a SPICE number"):
        corner(cload=value).parameter("cload")


def test_missing_parameter_is_refused():
    with pytest.raises(spec.SpecError, match=r"corner 'tt': params\.cload is missing"):
        corner(ibias="50n").parameter("cload")


# Refused files

@pytest.mark.parametrize("case, where, key", REFUSALS)
def test_bad_specification_is_refused(case, where, key):
    with pytest.raises(spec.SpecError) as refused:
        spec.load(CASES / case)
    message = str(refused.value)
    assert case in message
    assert where is None or where in message
    assert key in message


@pytest.mark.parametrize("case, where, key", REFUSALS)
def test_size_refuses_a_bad_specification_and_writes_nothing(case, where, key, tmp_path):
    out = tmp_path / "design"
    done = subprocess.run([sys.executable, "-m", "bowbuffer_sizer", "size", str(CASES / case), "--topology", "miller", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2
    assert case in done.stderr and key in done.stderr
    assert where is None or where in done.stderr
    assert not out.exists()


def test_every_case_file_is_listed():
    refused = {case for case, _, _ in REFUSALS} - {"no_such_file.toml"}
    assert {path.name for path in CASES.glob("*.toml")} == refused | set(ACCEPTED)


@pytest.mark.parametrize("case", ACCEPTED)
def test_accepted_specification_loads(case):
    assert spec.load(CASES / case).rows


@pytest.mark.parametrize("case, where, key", REFUSALS)
def test_tables_refuses_a_bad_specification_and_writes_nothing(case, where, key, tmp_path, capsys, without_ngspice):
    out = tmp_path / "tables"
    assert cli.main(["tables", str(CASES / case), "--out", str(out), "--jobs", "1"]) == 2
    stderr = capsys.readouterr().err
    assert case in stderr and key in stderr
    assert where is None or where in stderr
    assert not out.exists()


def test_tables_refuses_a_bad_specification_after_a_good_one(tmp_path, capsys, without_ngspice):
    out = tmp_path / "tables"
    assert cli.main(["tables", "specs/trim_2p.toml", str(CASES / "kit_nokit.toml"), "--out", str(out), "--jobs", "1"]) == 2
    assert "kit_nokit.toml: kit = 'nokit'" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("case", ["kit_nokit.toml", "garbled.toml", "no_such_file.toml"])
def test_crossings_refuses_a_bad_specification_and_writes_nothing(case, tmp_path, capsys):
    out = tmp_path / "crossings.toml"
    assert cli.main(["crossings", str(CASES / case), "--out", str(out)]) == 2
    assert case in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("name", ["trim 2p", "trim.2p", "2p_trim"])
def test_size_refuses_a_specification_whose_name_is_no_cell_name(name, tmp_path, capsys, without_ngspice):
    path = tmp_path / f"{name}.toml"
    path.write_text((ROOT / "specs/trim_2p.toml").read_text())
    out = tmp_path / "design"
    assert cli.main(["size", str(path), "--topology", "miller", "--out", str(out), "--jobs", "1"]) == 2
    assert f"{name!r} is not a plain SPICE name" in capsys.readouterr().err
    assert not out.exists()
