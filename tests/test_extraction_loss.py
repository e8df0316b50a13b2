import re
from pathlib import Path

import pytest
from conftest import typical_condition

from bowbuffer_sizer import cli, design, extraction_loss, miller

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "tests/fixtures/extraction_loss/trim_2p_miller_9b4b95d.json"
LATER_DESIGN = "tests/fixtures/extraction_loss/trim_2p_miller_920d317.json"
LATER_EXTRACTED = "tests/fixtures/extraction_loss/extracted_values_920d317.csv"
CASES = "tests/cases/values"
SUMMARY = re.compile(r"^(\w+) loss, .*: points (\d+), places (\d+)$")
EXTREME = re.compile(r"^  (most|least) +(\S+)(?: deg)? at (.+), row (\w+), line (\d+):")


def run(capsys, monkeypatch, values, design_path=DESIGN):
    """Exit status, and each figure's count and its most and least loss as (loss, place) from the printout."""
    monkeypatch.chdir(ROOT)
    status = cli.main(["extraction-loss", design_path, values, "--jobs", "2"])
    printed = capsys.readouterr()
    found, figure = {}, None
    for line in printed.out.splitlines():
        summary, extreme = SUMMARY.match(line), EXTREME.match(line)
        if summary:
            figure = summary[1]
            found[figure] = {"points": int(summary[2])}
        elif extreme:
            found[figure][extreme[1]] = (float(extreme[2]), extreme[3])
    return status, found, printed.err


@pytest.mark.parametrize("name", ["two_places.csv", "two_places_swapped.csv"])
def test_most_and_least_loss_do_not_follow_the_row_order(capsys, monkeypatch, name):
    status, found, _ = run(capsys, monkeypatch, f"{CASES}/{name}")
    assert status == 0
    assert found["ugb"]["most"][1] == "tt vcm=0.4"
    assert found["ugb"]["least"][1] == "tt_res_wcs_cap_wcs vcm=0.6"
    assert found["phase_margin"]["most"][1] == "tt_res_wcs_cap_wcs vcm=0.6"
    assert found["phase_margin"]["least"][1] == "tt vcm=0.4"
    assert found["ugb"]["most"][0] > found["ugb"]["least"][0]
    assert found["phase_margin"]["most"][0] > found["phase_margin"]["least"][0]


def test_rows_of_other_figures_are_skipped(capsys, monkeypatch):
    # two_places.csv also holds a dc_gain and a dc_gain_input_ends row.
    status, found, _ = run(capsys, monkeypatch, f"{CASES}/two_places.csv")
    assert status == 0
    assert found["ugb"]["points"] == 2 and found["phase_margin"]["points"] == 2


@pytest.mark.parametrize("values, message", [
    (f"{CASES}/vcm_without_number.csv", "cannot read the place 'tt vcm='"),
    (f"{CASES}/corner_not_in_spec.csv", "has no corner 'tt_warm'"),
    (f"{CASES}/no_header.csv", "not the sign-off header"),
    (f"{CASES}/gain_only.csv", "no ugb and no phase_margin row"),
    (f"{CASES}/absent.csv", "cannot read the values file"),
    (f"{CASES}/four_fields.csv", "four_fields.csv:2: 4 fields where the header names 5"),
    (f"{CASES}/wrong_unit.csv", "wrong_unit.csv:2: ugb is in 'MHz', not kHz"),
    (f"{CASES}/word_for_value.csv", "word_for_value.csv:3: phase_margin at tt vcm=0.5 has no measured value ('sixty')"),
    (f"{CASES}/one_point_schematic.csv", "one_point_schematic.csv:2: ugb at tt_res_bcs_cap_wcs vcm=0.45 was measured "
                                         "on the 'schematic' netlist, not the extracted one ('layout')"),
    (f"{CASES}/one_schematic_row.csv", "one_schematic_row.csv:4: phase_margin at tt vcm=0.5 was measured "
                                       "on the 'schematic' netlist, not the extracted one ('layout')"),
])
def test_unreadable_values_exit_2(capsys, monkeypatch, without_ngspice, values, message):
    status, found, error = run(capsys, monkeypatch, values)
    assert status == 2 and not found
    assert len(error.strip().splitlines()) == 1 and message in error


@pytest.mark.parametrize("values, status", [("one_point.csv", 0), ("one_point_schematic.csv", 2)])
def test_only_the_extracted_netlist_is_read(capsys, monkeypatch, values, status):
    # The two files differ in their netlist column alone.
    found_status, found, error = run(capsys, monkeypatch, f"{CASES}/{values}")
    assert found_status == status
    assert bool(found) is (status == 0)
    assert ("not the extracted one" in error) is (status == 2)


def test_folded_design_point_is_refused(capsys, monkeypatch):
    status, _, error = run(capsys, monkeypatch, LATER_EXTRACTED, "designs/trim_2p_folded.json")
    assert status == 2 and "is not the Miller buffer" in error


def test_one_point_by_hand(monkeypatch, tmp_path):
    # one_point.csv holds ugb 250 kHz and phase margin 60 deg at tt, res bcs, cap wcs, input 0.45 V.
    monkeypatch.chdir(ROOT)
    condition = typical_condition(tmp_path)
    sizes = miller.sizes_of(design.load(DESIGN))
    devices = miller.operating_point(sizes, condition.corner, 0.45, condition.params["ibias"])[0]
    hand = miller.crossing_figures(sizes, devices, condition.corner, condition.params["cload"],
                                   condition.corner.passives[("bcs", "wcs")])

    found = extraction_loss.losses(DESIGN, f"{CASES}/one_point.csv", "build/tables", 2)
    print(f"by hand: ugb {hand['ugb_khz']:.4f} kHz, phase margin {hand['pm_deg']:.4f} deg")
    assert found["ugb"][0].loss == pytest.approx((hand["ugb_khz"] - 250.0) / hand["ugb_khz"], abs=1e-9)
    assert found["phase_margin"][0].loss == pytest.approx(hand["pm_deg"] - 60.0, abs=1e-9)


def test_bare_corner_reads_its_own_passives_and_vcm(monkeypatch):
    # tt has res and cap typ and vcm 0.5 in specs/trim_2p.toml.
    monkeypatch.chdir(ROOT)
    found = extraction_loss.losses(DESIGN, f"{CASES}/own_passives.csv", "build/tables", 2)
    for figure in ("ugb", "phase_margin"):
        bare, named = found[figure]
        assert (bare.point.res, bare.point.cap, bare.point.vin) == ("typ", "typ", 0.5)
        assert bare.predicted == named.predicted


def test_extracted_loss_of_a_later_design_point_is_inside_the_sizer_targets(capsys, monkeypatch):
    # The targets were taken from the extraction of 9b4b95d. The design point of 920d317 was sized after them and
    # extracted in its own run, and its rows here are at the places of that run's most and least loss.
    status, found, _ = run(capsys, monkeypatch, LATER_EXTRACTED, LATER_DESIGN)
    assert status == 0
    assert found["ugb"]["points"] == 6 and found["phase_margin"]["points"] == 6
    assert found["ugb"]["most"] == (0.0211, "ss_hot_res_bcs_cap_bcs vcm=0.6")
    assert found["ugb"]["least"] == (0.0125, "fs_cold_res_bcs_cap_wcs vcm=0.6")
    assert found["phase_margin"]["most"] == (1.0357, "ss_cold_res_wcs_cap_bcs vcm=0.4")
    assert found["phase_margin"]["least"] == (0.7511, "ff_hot_res_bcs_cap_wcs")
    assert found["ugb"]["most"][0] <= miller.UGB_LOSS
    assert found["phase_margin"]["most"][0] <= miller.PHASE_MARGIN_LOSS_DEG
