import copy
import json
import math
import re
from pathlib import Path

import pytest

from bowbuffer_sizer import design, predictions, spec
from bowbuffer_sizer.simulate import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/predictions"
MEASURED_CASE = CASES / "trim_2p_miller_measured.json"
CORNERS = [corner.name for corner in spec.corners(ROOT / "specs/trim_2p.toml")]

# A prediction of each quantity near the trim_2p_miller figures at tt
PREDICTED = {
    "iq": 0.756, "dc_gain": 74.2, "ugb": 293.6, "phase_margin": 62.2, "offset_sigma": 2.74, "tracking": 0.194,
    "vgs": 0.373, "cgg": 7.9e-15, "gm": 6.9e-7, "gds": 6.8e-10,
}

# The tolerances of the table, written out again so that a changed constant fails here
RELATIVE = {"iq": 0.15, "ugb": 0.25, "phase_margin": 0.30, "offset_sigma": 0.35, "tracking": 0.40, "cgg": 0.20, "gm": 0.20, "gds": 0.20}
ABSOLUTE = {"dc_gain": 3.0, "vgs": 0.008}
QUANTITIES = pytest.mark.parametrize("quantity", sorted(PREDICTED))


def margin_tangent(degrees):
    return math.tan(math.radians(90 - degrees))


def margin_from_tangent(tangent):
    return 90 - math.degrees(math.atan(tangent))


def scaled(quantity, factor):
    """A measured value at a factor of the prediction, taken on the quantity as it is compared."""
    predicted = PREDICTED[quantity]
    if quantity == "dc_gain":
        return predicted + 20 * math.log10(factor)
    if quantity == "phase_margin":
        return margin_from_tangent(factor * margin_tangent(predicted))
    return factor * predicted


def at_edge(quantity, share):
    """A measured value whose error is share times the allowed error."""
    predicted = PREDICTED[quantity]
    if quantity in ABSOLUTE:
        return predicted + share * ABSOLUTE[quantity]
    if quantity == "phase_margin":
        return margin_from_tangent(margin_tangent(predicted) * (1 + share * RELATIVE[quantity]))
    return predicted * (1 + share * RELATIVE[quantity])


def held(quantity, measured, predicted=None):
    return predictions.judge(quantity, PREDICTED[quantity] if predicted is None else predicted, measured).held


def measured_case():
    return design.load(MEASURED_CASE)


def predicted_and_measured():
    """The generated case's predictions, and measured figures equal to them for every unit instance."""
    point = measured_case()
    predicted = predictions.read_predictions(point, CORNERS)
    measured = {}
    for corner, expected in predicted.items():
        devices = {}
        for device in predictions.mos_devices(point):
            for instance in predictions.instances(device):
                devices[instance] = dict(expected["devices"][device.name])
        measured[corner] = {"figures": dict(expected["figures"]), "devices": devices}
    return point, predicted, measured


def write_edited(tmp_path, edit, name="edited.json"):
    data = json.loads(MEASURED_CASE.read_text())
    edit(data)
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


# Tolerances

def test_every_quantity_has_a_stated_tolerance():
    assert set(predictions.TOLERANCES) == set(PREDICTED) == set(RELATIVE) | set(ABSOLUTE)
    assert predictions.TOLERANCES["tracking"].absolute == pytest.approx(0.020)


@QUANTITIES
@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["twice", "half"])
def test_factor_of_two_fails(quantity, factor):
    assert not held(quantity, scaled(quantity, factor))


@QUANTITIES
@pytest.mark.parametrize("sense", [1, -1], ids=["above", "below"])
def test_edge_of_the_tolerance(quantity, sense):
    assert held(quantity, PREDICTED[quantity])
    assert held(quantity, at_edge(quantity, 0.99 * sense))
    assert not held(quantity, at_edge(quantity, 1.01 * sense))


@pytest.mark.parametrize("sense", [1, -1], ids=["above", "below"])
def test_tracking_floor_of_20_microvolts(sense):
    predicted = 0.010
    assert held("tracking", predicted + sense * 0.0199, predicted)
    assert not held("tracking", predicted + sense * 0.0201, predicted)


@pytest.mark.parametrize("predicted", [0.194, -0.31, 0.05], ids=["positive", "negative", "small"])
def test_swapped_tracking_sign_fails(predicted):
    assert not held("tracking", -predicted, predicted)


def test_phase_margin_off_in_the_other_sense_fails():
    predicted = PREDICTED["phase_margin"]
    assert not held("phase_margin", 180 - predicted)
    assert held("phase_margin", predicted + 2)
    assert not held("phase_margin", predicted - 7)


def test_zero_prediction_with_relative_tolerance_is_refused():
    with pytest.raises(design.DesignError, match="the predicted gds xm3 ff_hot is 0"):
        predictions.judge("gds", 0.0, 1e-9, corner="ff_hot", device="xm3")


# Worst corner and device

@pytest.mark.parametrize("order", [1, -1], ids=["small_first", "large_first"])
def test_worst_corner_and_device(order):
    rows = [
        predictions.judge("iq", 0.756, 0.80, "op.iq_ua", "tt"),
        predictions.judge("iq", 0.756, 0.70, "op.iq_ua", "ff_hot"),
        predictions.judge("vgs", 0.373, 0.375, corner="tt", device="xm1_1"),
        predictions.judge("vgs", 0.373, 0.368, corner="tt", device="xm6"),
    ][::order]
    found = predictions.worst(rows)
    assert (found["iq"].corner, found["vgs"].device) == ("ff_hot", "xm6")


@pytest.mark.parametrize("order", [1, -1], ids=["small_first", "large_first"])
def test_worst_tracking_is_by_share_of_its_tolerance(order):
    # The larger error has the wider tolerance, so the smaller one is the worse.
    rows = [
        predictions.judge("tracking", 0.50, 0.60, "track.err_hi_mv", "ss_hot"),
        predictions.judge("tracking", 0.010, 0.025, "track.err_lo_mv", "ff_cold"),
    ][::order]
    found = predictions.worst(rows)["tracking"]
    assert (found.corner, found.figure) == ("ff_cold", "track.err_lo_mv")
    assert found.share == pytest.approx(0.75)


def test_summary_names_the_worst_corner_and_device():
    rows = [
        predictions.judge("cgg", 7.9e-15, 8.0e-15, corner="tt", device="xm2_1"),
        predictions.judge("cgg", 7.9e-15, 1.2e-14, corner="sf_hot", device="xm2_2"),
    ]
    assert predictions.summary(rows) == ["cgg           worst +51.90 % of ±20 % at sf_hot, xm2_2  MISSED"]


# Comparison of a whole design point

def test_equal_figures_hold_everywhere():
    point, predicted, measured = predicted_and_measured()
    rows = predictions.compare(point, predicted, measured)

    figure_rows = 6 * len(CORNERS) + 1
    device_rows = 4 * sum(device.units for device in predictions.mos_devices(point)) * len(CORNERS)
    assert len(rows) == figure_rows + device_rows == 415
    assert all(row.held and row.error == 0 for row in rows)
    assert [row.corner for row in rows if row.quantity == "offset_sigma"] == ["tt"]


def test_every_unit_instance_is_compared():
    point, predicted, measured = predicted_and_measured()
    measured["ss_cold"]["devices"]["xm1_2"]["vgs"] += 0.010
    missed = [row for row in predictions.compare(point, predicted, measured) if not row.held]
    assert [(row.quantity, row.corner, row.device) for row in missed] == [("vgs", "ss_cold", "xm1_2")]


@pytest.mark.parametrize("edit, words", [
    (lambda found: found["ss_hot"]["figures"].pop("loop.pm_deg"), "no measured loop.pm_deg at ss_hot"),
    (lambda found: found["tt"]["figures"].pop("offset.vos_mv"), "no measured offset.vos_mv at tt"),
    (lambda found: found["ff_cold"]["devices"].pop("xm2_2"), "no measured values of xm2_2 at ff_cold"),
    (lambda found: found["fs_hot"]["devices"]["xm7"].pop("gds"), "no measured gds of xm7 at fs_hot"),
    (lambda found: found["sf_cold"]["figures"].update({"track.err_hi_mv": float("nan")}), "track.err_hi_mv at sf_cold is nan"),
    (lambda found: found.pop("ff_hot"), "no measured figures at ff_hot"),
], ids=["figure", "offset", "instance", "device_value", "not_finite", "corner"])
def test_missing_measured_figure_is_an_error(edit, words):
    point, predicted, measured = predicted_and_measured()
    edit(measured)
    with pytest.raises(SimulationError, match=re.escape(words)):
        predictions.compare(point, predicted, measured)


def test_missing_prediction_in_comparison_is_an_error():
    point, predicted, measured = predicted_and_measured()
    broken = copy.deepcopy(predicted)
    del broken["sf_hot"]["devices"]["m4"]["cgg"]
    with pytest.raises(design.DesignError, match="no predicted cgg of m4 at sf_hot"):
        predictions.compare(point, broken, measured)


# Refused design points, before any run

def refused(path, tmp_path, words, error=design.DesignError):
    out = tmp_path / "out"
    with pytest.raises(error, match=re.escape(words)):
        predictions.main(path, out, jobs=1)
    assert not out.exists()


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_prediction_at_one_corner_is_refused(tmp_path, at_root):
    missing = ", ".join(CORNERS[1:])
    refused(CASES / "one_corner.json", tmp_path, f"no predictions at {missing}; every corner of the specification must be predicted")


def test_garbled_design_point_is_refused(tmp_path, at_root):
    refused(CASES / "garbled.json", tmp_path, "not valid JSON")


def test_design_point_without_corner_predictions_is_refused(tmp_path, at_root):
    refused(CASES / "no_corner_predictions.json", tmp_path, "no predictions by corner")


def drop(*keys):
    def edit(data):
        entry = data["predictions"]["corners"]
        for key in keys[:-1]:
            entry = entry[key]
        del entry[keys[-1]]
    return edit


def put(value, *keys):
    def edit(data):
        entry = data["predictions"]["corners"]
        for key in keys[:-1]:
            entry = entry[key]
        entry[keys[-1]] = value
    return edit


@pytest.mark.parametrize("edit, words", [
    (drop("ff_cold", "figures", "loop.ugb_khz"), "no predicted loop.ugb_khz at ff_cold"),
    (drop("tt", "figures", "offset.vos_mv"), "no predicted offset.vos_mv at tt"),
    (drop("ss_hot", "figures", "track.err_hi_mv"), "no predicted track.err_hi_mv at ss_hot"),
    (drop("sf_hot", "devices", "m4", "gds"), "no predicted gds of m4 at sf_hot"),
    (drop("tt", "devices", "m1"), "no predicted values of m1 at tt"),
    (drop("fs_cold", "devices"), "the predictions at fs_cold lack figures or devices"),
    (put("0.756", "tt", "figures", "op.iq_ua"), "the predicted op.iq_ua at tt is not a finite number: '0.756'"),
    (put(float("inf"), "ss_cold", "devices", "m6", "vgs"), "the predicted vgs of m6 at ss_cold is not a finite number: inf"),
    (put({"figures": {}, "devices": {}}, "hot"), "predictions at hot, which the specification specs/trim_2p.toml lacks"),
], ids=["figure", "offset", "tracking", "device_value", "device", "no_devices", "text", "infinite", "unknown_corner"])
def test_missing_or_bad_prediction_is_refused(edit, words, tmp_path, at_root):
    refused(write_edited(tmp_path, edit), tmp_path, words)


def test_no_workers_is_refused(tmp_path, at_root):
    with pytest.raises(SimulationError, match="jobs must be at least 1, not 0"):
        predictions.main(MEASURED_CASE, tmp_path / "out", jobs=0)
    assert not (tmp_path / "out").exists()


# Device probes at the op bench

def test_probes_read_magnitudes_from_the_cell_nets():
    point = measured_case()
    text = predictions.probed_op_deck(point)
    prints = [line for line in text.splitlines() if line.startswith("print ") and "_vgs" in line]

    assert len(prints) == sum(device.units for device in predictions.mos_devices(point)) == 10
    assert "let xm1_2_vgs = v(xdut.tail) - v(out)\n" in text
    assert "let xm1_2_vsb = v(vdd) - v(xdut.tail)\n" in text
    assert "let xm2_1_vgs = v(xdut.tail) - v(inp)\n" in text
    assert "let xm6_vgs = v(xdut.first) - 0\n" in text
    assert "let xm4_vds = v(xdut.first) - 0\n" in text
    assert "let xm7_cgg = @n.xdut.xm7.nsg13_lv_pmos[cgg] + @n.xdut.xm7.nsg13_lv_pmos[cgsol] + @n.xdut.xm7.nsg13_lv_pmos[cgdol]\n" in text
    assert text.index("print xm6_vgs") < text.index(".endc")


# Whole run on the schematic

def test_generated_case_holds_and_a_doubled_width_fails(tmp_path, at_root, capsys):
    assert predictions.main(MEASURED_CASE, tmp_path / "good", jobs=None) == 0
    text = (tmp_path / "good" / "report.md").read_text()
    assert len(re.findall(r"(?m)^\| .* \| yes \|$", text)) == 415
    assert len(list((tmp_path / "good" / "runs").iterdir())) == 3 * len(CORNERS) + 40
    assert "67 ngspice runs" in capsys.readouterr().out

    def wide_m6(data):
        data["devices"]["m6"]["w"] *= 2
    wide = write_edited(tmp_path, wide_m6, "wide_m6.json")
    assert predictions.main(wide, tmp_path / "wide", jobs=None) == 1
    assert "xm6 out first vss vss sg13_lv_nmos w=3.6u l=4.5u ng=6" in (tmp_path / "wide" / "trim_2p_miller.spice").read_text()
    missed = {(quantity, corner, device) for quantity, corner, device in
              re.findall(r"(?m)^\| (\w+) \| (\w+) \| (\w+) \| .* \| no \|$", (tmp_path / "wide" / "report.md").read_text())}
    assert {("vgs", corner, "xm6") for corner in CORNERS} <= missed
    assert {("cgg", corner, "xm6") for corner in CORNERS} <= missed
