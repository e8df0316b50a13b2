import json
import math
import re
from dataclasses import astuple
from pathlib import Path

import pytest

from bowbuffer_sizer import cli, design, miller
from bowbuffer_sizer.layout import area, footprints, runner
from bowbuffer_sizer.layout.area import AREA_TOLERANCE, AreaError

ROOT = Path(__file__).resolve().parent.parent
DESIGN_POINT = ROOT / "designs/trim_2p_miller.json"
LAYOUTS = [DESIGN_POINT, *sorted((ROOT / "tests/cases/layouts").glob("*.json"))]

# Finger widths across the narrow contact case, each change of contact count and the sizer's range
FINGER_UM = (0.15, 0.17, 0.25, 0.3, 0.31, 0.5, 0.64, 0.84, 0.9, 1.0, 2.0, 3.3)
LENGTH_UM = (0.13, 0.45, 1.0, 2.4, 8.0, 10.0)
MOS = ([{"kind": "mos", "model": model, "w": finger, "l": length, "fingers": 1}
        for model in ("sg13_lv_nmos", "sg13_lv_pmos") for finger in FINGER_UM for length in LENGTH_UM]
       + [{"kind": "mos", "model": model, "w": round(finger * fingers, 2), "l": length, "fingers": fingers}
          for model in ("sg13_lv_nmos", "sg13_lv_pmos") for finger in (0.15, 0.3, 0.5, 2.0)
          for length in (1.0, 8.0) for fingers in (2, 3, 4)])
PASSIVES = ([{"kind": "resistor", "model": "rppd", "w": w, "l": l} for w in (0.5, 1.0) for l in (1.0, 10.0, 22.31, 73.51, 147.02)]
            + [{"kind": "capacitor", "w": side, "l": side} for side in (5.0, 10.03, 21.11, 30.0)])


def corners(box):
    return list(astuple(box))


def closed_form(entry):
    if entry["kind"] == "mos":
        found = footprints.mos(entry["model"], entry["w"], entry["l"], entry["fingers"])
        return {"fingers": [corners(box) for box in found.fingers], "strips": [corners(box) for box in found.strips],
                "body": corners(found.body), "poly_top": found.poly_top, "outline": corners(found.outline)}
    return {"outline": corners(getattr(footprints, entry["kind"])(entry["w"], entry["l"]))}


@pytest.fixture(scope="module")
def pcell_geometry(tmp_path_factory):
    request = tmp_path_factory.mktemp("pcells") / "request.json"
    request.write_text(json.dumps(MOS + PASSIVES))
    status, output = runner.run("pcell_geometry.py", {"request": request})
    found = re.findall(r"(?m)^geometry (.*)$", output)
    assert status == 0 and len(found) == 1 and not re.search(r"(?m)^ERROR\b", output), output
    return json.loads(found[0])


def test_closed_forms_give_the_kits_pcell_geometry(pcell_geometry):
    assert len(pcell_geometry) == len(MOS + PASSIVES)
    for entry, measured in zip(MOS + PASSIVES, pcell_geometry):
        assert closed_form(entry) == measured, entry


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    found = {}
    for path in LAYOUTS:
        folder = tmp_path_factory.mktemp(path.stem)
        gds, = cli.write_layout(design.load(path), folder)
        found[path.stem] = area.drawn_um2(gds)
    return found


@pytest.mark.parametrize("path", LAYOUTS, ids=lambda path: path.stem)
def test_estimate_matches_the_drawn_area(path, drawn):
    estimate = area.estimate_um2(json.loads(path.read_text())["devices"])

    assert abs(area.compare(estimate, drawn[path.stem])) <= AREA_TOLERANCE


def test_design_points_area_matches_the_drawn_area(drawn):
    written = json.loads(DESIGN_POINT.read_text())["predictions"]["area_um2"]

    assert abs(area.compare(written, drawn[DESIGN_POINT.stem])) <= AREA_TOLERANCE


@pytest.mark.parametrize("factor", [1 + AREA_TOLERANCE / 2, 1 - AREA_TOLERANCE / 2, 1.0])
def test_area_within_the_tolerance_passes(factor):
    assert area.compare(4000.0, 4000.0 * factor) == pytest.approx(factor - 1)


@pytest.mark.parametrize("factor", [1 + AREA_TOLERANCE + 0.001, 1 - AREA_TOLERANCE - 0.001, 2.0, 0.5])
def test_area_past_the_tolerance_fails(factor):
    with pytest.raises(AreaError, match="from the estimate"):
        area.compare(4000.0, 4000.0 * factor)


@pytest.mark.parametrize("estimate, drawn_area", [(0.0, 4000.0), (4000.0, -1.0), (math.nan, 4000.0), (4000.0, math.inf), ("4000", 4000.0)])
def test_area_that_is_not_a_positive_number_is_refused(estimate, drawn_area):
    with pytest.raises(AreaError, match="positive number"):
        area.compare(estimate, drawn_area)


def test_missing_gds_is_refused(tmp_path):
    with pytest.raises(AreaError, match="cannot read"):
        area.drawn_um2(tmp_path / "trim_2p_miller.gds")


def test_garbled_gds_is_refused(tmp_path):
    text = tmp_path / "text.gds"
    text.write_text("not a stream file\n")
    with pytest.raises(AreaError, match="cannot read"):
        area.drawn_um2(text)


def test_truncated_gds_is_refused(tmp_path):
    gds, = cli.write_layout(design.load(DESIGN_POINT), tmp_path)
    cut = tmp_path / "cut.gds"
    cut.write_bytes(gds.read_bytes()[:len(gds.read_bytes()) // 2])
    with pytest.raises(AreaError, match="cannot read"):
        area.drawn_um2(cut)


def test_sizer_estimates_the_devices_it_writes(monkeypatch):
    def no_klayout(*arguments, **options):
        raise AssertionError("the area estimate ran a program")

    monkeypatch.setattr(runner.subprocess, "run", no_klayout)
    entries = json.loads(DESIGN_POINT.read_text())["devices"]
    mos = {name: miller.Mos(entry["model"], round(entry["w"] / entry["fingers"], 2), entry["l"], entry["fingers"], entry["units"])
           for name, entry in entries.items() if entry["model"].startswith("sg13_lv")}
    sizes = miller.Sizes(**mos, cc_side=entries["cc"]["w"], rz_length=entries["rz"]["l"])

    assert miller.device_entries(sizes) == entries

    # The design point was written with the area to four significant digits.
    written = json.loads(DESIGN_POINT.read_text())["predictions"]["area_um2"]
    assert float(f"{miller.area_estimate(sizes):.4g}") == written
