import math
from types import SimpleNamespace

import pytest

from bowbuffer_sizer import folded, miller
from bowbuffer_sizer.miller import Target
from bowbuffer_sizer.spec import Row

MINIMUM, MAXIMUM = 0.70, 0.80
IQ_ROW = Row("iq", "op.iq_ua", MINIMUM, MAXIMUM)
PLAIN_ROW = Row("offset_sigma", "offset.vos_mv", MINIMUM, MAXIMUM)
BOTH = Target(MINIMUM, MAXIMUM)
STEP = 1e-4


def orders(entries):
    """Both orders of the corners, so that no pick can lean on the first or the last."""
    return pytest.mark.parametrize("corners", [entries, entries[::-1]], ids=["forward", "reversed"])


def share_below(value):
    return (value - MINIMUM) / MINIMUM


def share_above(value):
    return (MAXIMUM - value) / MAXIMUM


# Each corner as (name, low, high), the figure at the bound a minimum reads and at the one a maximum
# reads, with the share of the least margin and the corner, side and value that set it.
SCENARIOS = {
    "minimum missed": ([("tt", 0.65, 0.75), ("ff_cold", 0.72, 0.78)], share_below(0.65), ("tt", "low", 0.65)),
    "maximum missed": ([("tt", 0.72, 0.79), ("ff_cold", 0.75, 0.83)], share_above(0.83), ("ff_cold", "high", 0.83)),
    "met, minimum nearer": ([("tt", 0.71, 0.76), ("ff_cold", 0.73, 0.785)], share_below(0.71), ("tt", "low", 0.71)),
    "met, maximum nearer": ([("tt", 0.74, 0.77), ("ff_cold", 0.72, 0.795)], share_above(0.795), ("ff_cold", "high", 0.795)),
}
CASES = [(name, corners) for name, (entries, _, _) in SCENARIOS.items() for corners in (entries, entries[::-1])]
CASE_IDS = [f"{name}, {'forward' if index % 2 == 0 else 'reversed'}" for index, (name, _) in enumerate(CASES)]

# One corner just inside or just past each limit
EDGES = {
    "just below the minimum": (MINIMUM - STEP, False),
    "just above the minimum": (MINIMUM + STEP, True),
    "just below the maximum": (MAXIMUM - STEP, True),
    "just above the maximum": (MAXIMUM + STEP, False),
}


# Worst-corner pick

@pytest.mark.parametrize("name, corners", CASES, ids=CASE_IDS)
def test_bounded_row_is_judged_on_its_side_of_least_margin(name, corners):
    predicted = {corner: {"bounds": {"op.iq_ua": {"low": {"value": low, "case": "-3 sigma"}, "high": {"value": high, "case": "+3 sigma"}}}}
                 for corner, low, high in corners}
    summary, misses = miller.row_summary({"iq": IQ_ROW}, predicted, 0.0)
    _, share, (corner, side, value) = SCENARIOS[name]
    assert summary["iq"]["corner"] == corner
    assert summary["iq"]["predicted"] == pytest.approx(value)
    assert summary["iq"]["case"] == ("-3 sigma" if side == "low" else "+3 sigma")
    assert summary["iq"]["met"] is (share >= 0)
    assert misses == ([] if share >= 0 else ["iq"])


# The same corners with one value each: the low of the minimum's cases and the high of the maximum's
PLAIN = {
    "minimum missed": ([("tt", 0.65), ("ff_cold", 0.78)], ("tt", 0.65, False)),
    "maximum missed": ([("tt", 0.71), ("ff_cold", 0.83)], ("ff_cold", 0.83, False)),
    "met, minimum nearer": ([("tt", 0.705), ("ff_cold", 0.79)], ("tt", 0.705, True)),
    "met, maximum nearer": ([("tt", 0.72), ("ff_cold", 0.79)], ("ff_cold", 0.79, True)),
    "not finite": ([("tt", math.nan), ("ff_cold", 0.75)], ("tt", math.nan, False)),
}
PLAIN_CASES = [(name, corners) for name, (entries, _) in PLAIN.items() for corners in (entries, entries[::-1])]


@pytest.mark.parametrize("name, corners", PLAIN_CASES,
                         ids=[f"{name}, {'forward' if index % 2 == 0 else 'reversed'}" for index, (name, _) in enumerate(PLAIN_CASES)])
def test_plain_row_is_judged_on_its_side_of_least_margin(name, corners):
    predicted = {corner: {"figures": {"offset.vos_mv": value}} for corner, value in corners}
    summary, misses = miller.row_summary({"offset_sigma": PLAIN_ROW}, predicted, 0.0)
    corner, value, met = PLAIN[name][1]
    assert summary["offset_sigma"]["corner"] == corner
    assert summary["offset_sigma"]["predicted"] == pytest.approx(value, nan_ok=True)
    assert summary["offset_sigma"]["met"] is met
    assert misses == ([] if met else ["offset_sigma"])


@pytest.mark.parametrize("edge", sorted(EDGES))
def test_row_just_inside_or_past_each_limit(edge):
    value, met = EDGES[edge]
    predicted = {"tt": {"figures": {"offset.vos_mv": 0.75}}, "ff_cold": {"figures": {"offset.vos_mv": value}}}
    summary, _ = miller.row_summary({"offset_sigma": PLAIN_ROW}, predicted, 0.0)
    assert (summary["offset_sigma"]["corner"], summary["offset_sigma"]["met"]) == ("ff_cold", met)


@orders([("tt", 0.70), ("ff_hot", 0.72)])
def test_maximum_alone_takes_the_greatest(corners):
    values = {corner: {"low": value, "high": value} for corner, value in corners}
    assert miller._worst_row(Row("iq", "op.iq_ua", maximum=0.8), values) == ("ff_hot", "high")


@orders([("tt", 62.0), ("ff_hot", 61.0)])
def test_minimum_alone_takes_the_least(corners):
    values = {corner: {"low": value, "high": value} for corner, value in corners}
    assert miller._worst_row(Row("dc_gain", "loop.gain_db", minimum=60.0), values) == ("ff_hot", "low")


# Shortfall

@pytest.mark.parametrize("name, corners", CASES, ids=CASE_IDS)
def test_signed_share_takes_the_side_of_least_margin(name, corners):
    worst = {"iq": [(low, high) for _, low, high in corners]}
    assert miller.signed_shares(worst, {"iq": BOTH})["iq"] == pytest.approx(SCENARIOS[name][1])


@pytest.mark.parametrize("edge", sorted(EDGES))
def test_signed_share_just_inside_or_past_each_limit(edge):
    value, met = EDGES[edge]
    share = miller.signed_shares({"iq": [(0.75, 0.75), (value, value)]}, {"iq": BOTH})["iq"]
    assert (share >= 0) is met


@orders([(0.70, 0.70), (0.82, 0.82)])
def test_signed_share_of_a_maximum_alone_reads_the_greatest(corners):
    assert miller.signed_shares({"iq": list(corners)}, {"iq": Target(maximum=0.8)})["iq"] == pytest.approx(-0.025)


def miller_corner(name, iq_ua, iq_spread_ua, tracking_mv, loop):
    """A Miller corner whose supply current is iq_ua with iq_spread_ua at MISMATCH_SIGMAS, its tracking
    error and its loop cases, each (lowered, raised) of the crossing."""
    reference, tail = 0.05e-6, 0.10e-6
    devices = {"m5": SimpleNamespace(id=tail), "m7": SimpleNamespace(id=iq_ua * 1e-6 - reference - tail)}
    points = {"vcm": (devices, {}, 0.0), "vin_lo": (devices, {}, -tracking_mv * 1e-3), "vin_hi": (devices, {}, tracking_mv * 1e-3)}
    evaluation = SimpleNamespace(points=points, iq_sigma=iq_spread_ua * 1e-6 / miller.MISMATCH_SIGMAS)
    cases = [(f"case {index}", {"gain_db": 70.0, "ugb_khz": low, "pm_deg": 60.0}, {"gain_db": 70.0, "ugb_khz": high, "pm_deg": 60.0})
             for index, (low, high) in enumerate(loop)]
    return miller.Condition(SimpleNamespace(name=name), {"ibias": reference}), evaluation, cases


def miller_shortfalls(corners, limits, loops_of):
    conditions, evaluations, loops = [], {}, {}
    for name, low, high in corners:
        condition, evaluation, cases = miller_corner(name, (low + high) / 2, (high - low) / 2, 0.5, loops_of(low, high))
        conditions.append(condition)
        evaluations[name], loops[name] = evaluation, cases
    return miller.shortfalls(conditions, evaluations, loops, limits)


@pytest.mark.parametrize("name, corners", CASES, ids=CASE_IDS)
def test_miller_shortfall_reads_iq_at_either_side_of_its_spread(name, corners):
    found = miller_shortfalls(corners, {"iq": BOTH}, lambda low, high: [(200.0, 200.0)])
    assert found["iq"] == pytest.approx(SCENARIOS[name][1], rel=1e-9)


@pytest.mark.parametrize("name, corners", CASES, ids=CASE_IDS)
def test_miller_shortfall_reads_the_loop_lowered_and_raised(name, corners):
    # The same shares with the figures scaled to a ugb row of 700 to 800 kHz, the lowered and raised
    # figures of each case spread over two cases of the corner.
    scale = 1000.0
    limits = {"ugb": Target(MINIMUM * scale, MAXIMUM * scale)}
    found = miller_shortfalls(corners, limits, lambda low, high: [(low * scale, 0.75 * scale), (0.75 * scale, high * scale)])
    assert found["ugb"] == pytest.approx(SCENARIOS[name][1], rel=1e-9)


@pytest.mark.parametrize("edge", sorted(EDGES))
def test_miller_tracking_just_inside_or_past_each_limit(edge):
    value, met = EDGES[edge]
    condition, evaluation, cases = miller_corner("tt", 0.75, 0.0, value, [(200.0, 200.0)])
    found = miller.shortfalls([condition], {"tt": evaluation}, {"tt": cases}, {"tracking": BOTH})
    assert (found["tracking"] >= 0) is met


def folded_shortfalls(monkeypatch, corners, limits):
    """folded.shortfalls over corners whose supply current spans (low, high) at 3 sigma of the bias
    mirrors, with the output resistance and the fine-load error held still."""
    monkeypatch.setattr(folded, "output_resistance", lambda *given: 1e5)
    monkeypatch.setattr(folded, "fine_load_error", lambda resistance, tracking: 0.0)
    reference = 0.05e-6
    conditions, evaluations, loops = [], {}, {}
    for name, low, high in corners:
        rest = ((low + high) / 2 * 1e-6 - reference) / 4
        devices = {device: SimpleNamespace(id=rest) for device in ("m20", "m22", "m3", "m4")}
        points = {side: (devices, {}, 0.2e-3) for side in miller.INPUTS}
        evaluations[name] = SimpleNamespace(points=points, iq_sigma=(high - low) / 2 * 1e-6 / miller.MISMATCH_SIGMAS, slack=0.05)
        conditions.append(miller.Condition(SimpleNamespace(name=name), {"ibias": reference, "cload": 2e-12}))
        loops[name] = [(f"{name} vcm", {"gain_db": 70.0, "ugb_khz": 300.0, "pm_deg": 60.0})]
    return folded.shortfalls(None, conditions, evaluations, loops, limits)


@pytest.mark.parametrize("name, corners", CASES, ids=CASE_IDS)
def test_folded_shortfall_reads_iq_at_either_side_of_its_spread(monkeypatch, name, corners):
    found = folded_shortfalls(monkeypatch, corners, {"iq": BOTH})
    assert found["iq"] == pytest.approx(SCENARIOS[name][1], rel=1e-9)


@pytest.mark.parametrize("edge", sorted(EDGES))
def test_folded_shortfall_just_inside_or_past_each_limit(monkeypatch, edge):
    value, met = EDGES[edge]
    found = folded_shortfalls(monkeypatch, [("tt", 0.75, 0.75), ("ff_cold", value, value)], {"iq": BOTH})
    assert (found["iq"] >= 0) is met


# Targets

def test_both_limits_are_moved_inwards():
    rows = {"iq": Row("iq", "op.iq_ua", 0.5, 0.8), "dc_gain": Row("dc_gain", "loop.gain_db", 60.0, 90.0),
            "tracking": Row("tracking", "track.err_mv", -1.0, 1.0)}
    found = miller.targets(rows)
    assert found["iq"] == Target(pytest.approx(0.5 * (1 + miller.IQ_MARGIN)), pytest.approx(0.8 * (1 - miller.IQ_MARGIN)))
    assert found["dc_gain"] == Target(60.0 + miller.GAIN_MARGIN_DB, 90.0 - miller.GAIN_MARGIN_DB)
    assert found["tracking"] == Target(pytest.approx(-1.0 + miller.TRACKING_MARGIN), pytest.approx(1.0 - miller.TRACKING_MARGIN))
    assert miller.targets(rows, margins=False) == {"iq": Target(0.5, 0.8), "dc_gain": Target(60.0, 90.0), "tracking": Target(-1.0, 1.0)}


def test_one_limit_keeps_the_other_side_open():
    found = miller.targets({"iq": Row("iq", "op.iq_ua", maximum=0.8), "ugb": Row("ugb", "loop.ugb_khz", minimum=200.0)})
    assert found["iq"] == Target(None, pytest.approx(0.8 * (1 - miller.IQ_MARGIN)))
    assert found["ugb"] == Target(pytest.approx(200.0 * (1 + miller.UGB_LOSS)), None)


def test_folded_goals_move_both_limits():
    rows = {"ugb": Row("ugb", "loop.ugb_khz", 200.0, 400.0), "tracking": Row("tracking", "track.err_mv", maximum=1.0)}
    found = folded.goals_for(rows, "class_a")
    assert found["ugb"] == Target(pytest.approx(200.0 * (1 + folded.UGB_MARGIN)), pytest.approx(400.0 * (1 - folded.UGB_MARGIN)))
    assert found["headroom"] == Target(minimum=folded.HEADROOM_V * 1e3)
    assert found["fine_load"] == Target(maximum=pytest.approx(1.0 - folded.FINE_LOAD_MARGIN))


# Bounds of the loop cases, and the side the design point records

LOOP_CASES = [
    ("tt, res bcs, cap bcs, fast mismatch", {"gain_db": 74.4, "ugb_khz": 341.0, "pm_deg": 58.7}, {"gain_db": 75.0, "ugb_khz": 390.0, "pm_deg": 63.1}),
    ("tt, res wcs, cap wcs, slow mismatch", {"gain_db": 74.2, "ugb_khz": 277.2, "pm_deg": 64.3}, {"gain_db": 74.9, "ugb_khz": 320.5, "pm_deg": 68.0}),
    ("tt, res wcs, cap wcs, vin_lo 0.4 V", {"gain_db": 73.3, "ugb_khz": 287.2, "pm_deg": 64.1}, {"gain_db": 75.6, "ugb_khz": 330.0, "pm_deg": 69.2}),
]


@orders(LOOP_CASES)
def test_bounds_are_the_least_lowered_and_the_greatest_raised(corners):
    found = miller.bounds(list(corners), 0.692e-6, 0.778e-6)
    assert found["op.iq_ua"]["low"]["value"] == pytest.approx(0.692)
    assert found["op.iq_ua"]["high"]["value"] == pytest.approx(0.778)
    assert found["loop.gain_db"]["low"] == {"value": 73.3, "case": "tt, res wcs, cap wcs, vin_lo 0.4 V"}
    assert found["loop.gain_db"]["high"] == {"value": 75.6, "case": "tt, res wcs, cap wcs, vin_lo 0.4 V"}
    assert found["loop.ugb_khz"]["low"] == {"value": 277.2, "case": "tt, res wcs, cap wcs, slow mismatch"}
    assert found["loop.ugb_khz"]["high"] == {"value": 390.0, "case": "tt, res bcs, cap bcs, fast mismatch"}
    assert found["loop.pm_deg"]["low"] == {"value": 58.7, "case": "tt, res bcs, cap bcs, fast mismatch"}
    assert found["loop.pm_deg"]["high"] == {"value": 69.2, "case": "tt, res wcs, cap wcs, vin_lo 0.4 V"}


def test_design_point_records_the_usual_side_of_each_bound():
    found = miller.bounds(LOOP_CASES, 0.692e-6, 0.778e-6)
    written = miller.corner_entry({"figures": {}, "bounds": found, "devices": {}})["bounds"]
    assert written == {
        "op.iq_ua": {"value": 0.778, "case": "3 sigma of the bias mirror"},
        "loop.gain_db": {"value": 73.3, "case": "tt, res wcs, cap wcs, vin_lo 0.4 V"},
        "loop.ugb_khz": {"value": 277.2, "case": "tt, res wcs, cap wcs, slow mismatch"},
        "loop.pm_deg": {"value": 58.7, "case": "tt, res bcs, cap bcs, fast mismatch"},
    }
