import dataclasses
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import corner_condition

from bowbuffer_sizer import attempts, miller

ROOT = Path(__file__).resolve().parent.parent
SPECIFICATION = ROOT / "specs/trim_2p.toml"

# VGS - VDSsat of a 0.3 um sg13_lv_nmos diode carrying 50 nA at ff_hot, from
# `python3 -m bowbuffer_sizer knee specs/trim_2p.toml --corner ff_hot --lengths 14,20`.
KNEE_MV = {14.0: -5.2, 20.0: 8.3}
KNEE_TOLERANCE_MV = 0.1

# The tables blend VDSsat and VGS between grid lengths, so a length on the grid must read the probe's
# figure closely.
TABLE_TOLERANCE_MV = 2.0


def pmos(fingers):
    return miller.Mos(miller.PMOS, 2.0, 8.0, fingers)


def sizes(second_units=11, mirror_length=10.0, m6_length=2.8):
    mirror = miller.Mos(miller.NMOS, 0.3, mirror_length)
    pair = miller.Mos(miller.PMOS, 1.0, 1.0, 2, 2)
    return miller.Sizes(mb=pmos(1), m5=pmos(2), m7=pmos(second_units), m1=pair, m2=pair, m3=mirror, m4=mirror,
                        m6=miller.Mos(miller.NMOS, 0.3, m6_length, 3), cc_side=20.68, rz_length=499.16)


def entry(design, least_share, headroom_share, row="dc_gain", limits=None):
    shares = {"iq": 0.05, "dc_gain": 0.05, "ugb": 0.05, "phase_margin": 0.05, "tracking": 0.05, row: least_share}
    tightest = {"device": "m4", "test": "vdsat", "value": miller.HEADROOM_V * (1 + headroom_share),
                "share": headroom_share, "corner": "ff_hot", "case": "vin_hi 0.6 V, m6 -4 sigma"}
    return design, shares, {**shares, **(limits or {})}, tightest


CHANGED = {
    "committed": [],
    "mirror_fingers": ["mirror_fingers"],
    "mirror_length": ["mirror_length_um"],
    "mirror_past_knee": ["mirror_length_um"],
    "mirror_common_centroid": ["mirror_length_um", "mirror_units"],
    "mirror_common_centroid_narrow": ["mirror_finger_um", "mirror_length_um", "mirror_units"],
    "second_stage_length": ["second_stage_length_um"],
}


def test_each_attempt_changes_only_the_ranges_it_names():
    fields = [field.name for field in dataclasses.fields(miller.Ranges)]
    assert set(attempts.ATTEMPTS) == set(CHANGED)
    for name, (ranges, _, _) in attempts.ATTEMPTS.items():
        assert [field for field in fields if getattr(ranges, field) != getattr(miller.RANGES, field)] == CHANGED[name], name


def test_the_second_stage_attempt_steps_by_a_tenth():
    lengths = attempts.ATTEMPTS["second_stage_length"][0].second_stage_length_um
    assert lengths[0] == 2.0 and lengths[-1] == 4.0 and len(lengths) == 21
    assert set(miller.SECOND_STAGE_LENGTH_UM) <= set(lengths)


@pytest.mark.parametrize("order", [1, -1])
def test_picks_take_the_most_headroom_among_designs_that_hold_the_rows(order):
    tight, loose, failing = (entry(sizes(m6_length=2.8), 0.02, -0.4), entry(sizes(m6_length=2.8, second_units=12), 0.01, -0.1),
                             entry(sizes(m6_length=2.8, second_units=13), -0.01, 0.5))
    found = attempts.picks([tight, loose, failing][::order], "m6")["m6 L 2.8"]
    assert found["candidates"] == 3 and found["holding_rows"] == 2 and found["keeping_headroom"] == 1
    assert found["rows_held_most_headroom"]["bias_units"] == 15
    assert found["headroom_kept_least_shortfall"]["bias_units"] == 16
    assert found["least_shortfall"]["bias_units"] == 14
    assert found["most_headroom"]["bias_units"] == 16


@pytest.mark.parametrize("order", [1, -1])
def test_picks_take_the_least_shortfall_among_designs_that_keep_headroom(order):
    deep, shallow, refused = (entry(sizes(mirror_length=20.0), -0.2, 0.1, "phase_margin"), entry(sizes(mirror_length=20.0, second_units=12), -0.1, 0.05),
                              entry(sizes(mirror_length=20.0, second_units=13), -0.05, -0.2))
    found = attempts.picks([deep, shallow, refused][::order], "mirror")["m3/m4 1 x 1 x 0.3/20"]
    assert found["headroom_kept_least_shortfall"]["worst_row"] == "dc_gain"
    assert found["headroom_kept_least_shortfall"]["worst_share"] == -0.1
    assert found["least_shortfall"]["worst_share"] == -0.05
    assert found["most_headroom"]["worst_row"] == "phase_margin"
    assert found["rows_held_most_headroom"] is None


@pytest.mark.parametrize("order", [1, -1])
def test_picks_give_the_most_headroom_where_none_keeps_it(order):
    found = attempts.picks([entry(sizes(), 0.01, -0.9), entry(sizes(second_units=12), 0.01, -0.3)][::order], "mirror")["m3/m4 1 x 1 x 0.3/10"]
    assert found["headroom_kept_least_shortfall"] is None
    assert found["most_headroom"]["headroom"]["share"] == -0.3
    assert found["most_headroom"]["headroom"]["value"] == pytest.approx(17.5)


@pytest.mark.parametrize("order", [1, -1])
def test_a_summary_names_the_worst_row_at_the_limits_apart(order):
    rows = [("ugb", -0.105), ("phase_margin", -0.043)][::order]
    found = attempts.picks([entry(sizes(), -0.153, 0.1, "tracking", dict(rows + [("tracking", 0.193)]))], "mirror")
    summary = found["m3/m4 1 x 1 x 0.3/10"]["least_shortfall"]
    assert (summary["worst_row"], summary["worst_share"]) == ("tracking", -0.153)
    assert (summary["worst_row_at_limit"], summary["worst_share_at_limit"]) == ("ugb", -0.105)
    assert "tracking -15.3 % of its target, ugb -10.5 % of its limit" in attempts.table(
        {"attempt": "committed", "about": "", "candidates": 1, "groups": found, "chosen": summary})


def test_picks_keep_groups_apart():
    found = attempts.picks([entry(sizes(mirror_length=10.0), 0.01, 0.1), entry(sizes(mirror_length=20.0), -0.05, 0.2)], "mirror")
    assert set(found) == {"m3/m4 1 x 1 x 0.3/10", "m3/m4 1 x 1 x 0.3/20"}


@pytest.mark.parametrize("order", [1, -1])
def test_the_choice_takes_the_least_current_that_holds_every_row(order):
    cheap, dear = entry(sizes(second_units=11), 0.01, -0.5), entry(sizes(second_units=12), 0.01, 0.5)
    assert miller.chosen([cheap, dear][::order]) == cheap[0]


@pytest.mark.parametrize("order", [1, -1])
def test_the_choice_keeps_headroom_before_area(order):
    kept, refused = entry(sizes(m6_length=3.6), 0.01, 0.0), entry(sizes(m6_length=2.0), 0.01, -0.01)
    assert miller.chosen([kept, refused][::order]) == kept[0]


@pytest.mark.parametrize("order", [1, -1])
def test_the_choice_with_no_design_that_holds_takes_the_least_shortfall(order):
    near, far = entry(sizes(second_units=12), -0.01, 0.5), entry(sizes(second_units=11), -0.02, 0.5)
    assert miller.chosen([near, far][::order]) == near[0]


def test_an_unknown_attempt_is_refused():
    with pytest.raises(attempts.AttemptError, match="no attempt named 'nokit'"):
        attempts.run(SPECIFICATION, "nokit", ROOT / "build/tables")
    done = subprocess.run([sys.executable, "-m", "bowbuffer_sizer", "attempt", str(SPECIFICATION), "nokit"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and "invalid choice" in done.stderr


def test_an_attempt_without_tables_is_refused(tmp_path):
    done = subprocess.run([sys.executable, "-m", "bowbuffer_sizer", "attempt", str(SPECIFICATION), "committed",
                           "--tables", str(tmp_path / "none"), "--out", str(tmp_path), "--jobs", "1"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and done.stderr.startswith("bowbuffer-sizer: "), done.stderr
    assert not (tmp_path / "committed.json").exists()


def test_an_attempt_with_no_workers_is_refused(tmp_path):
    done = subprocess.run([sys.executable, "-m", "bowbuffer_sizer", "attempt", str(SPECIFICATION), "committed",
                           "--jobs", "0", "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and "jobs must be at least 1, not 0" in done.stderr, done.stderr
    assert not (tmp_path / "committed.json").exists()


@pytest.mark.parametrize("lengths", ["", "10,abc", "10,-4"])
def test_the_knee_probe_refuses_garbled_lengths(lengths, tmp_path):
    done = subprocess.run([sys.executable, "-m", "bowbuffer_sizer", "knee", str(SPECIFICATION), "--corner", "ff_hot",
                           "--lengths", lengths, "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and "length" in done.stderr and "|" not in done.stdout


def test_the_knee_probe_refuses_an_unknown_corner(tmp_path):
    with pytest.raises(Exception, match="no corner named 'nokit_hot'"):
        attempts.knee(SPECIFICATION, "nokit_hot", 0.3, [10.0], 50e-9, tmp_path)


def test_the_mirror_diode_leaves_its_knee_between_14_and_20_um(tmp_path):
    found = attempts.knee(SPECIFICATION, "ff_hot", 0.3, list(KNEE_MV), 50e-9, tmp_path / "knee")
    for length, vgs, vdss in found:
        print(f"L {length:g} um: VGS - VDSsat {(vgs - vdss) * 1e3:+.2f} mV")
        assert (vgs - vdss) * 1e3 == pytest.approx(KNEE_MV[length], abs=KNEE_TOLERANCE_MV)


def test_the_tables_read_the_probe_at_grid_lengths(tmp_path):
    condition = corner_condition("ff_hot", tmp_path / "passives")
    found = attempts.knee(SPECIFICATION, "ff_hot", 0.3, [10.0, 20.0, 28.0], 50e-9, tmp_path / "knee")
    for length, vgs, vdss in found:
        diode = condition.corner.diode(miller.Mos(miller.NMOS, 0.3, length), 50e-9)
        print(f"L {length:g} um: probe {vgs * 1e3:.1f} / {vdss * 1e3:.1f} mV, tables {diode.vgs * 1e3:.1f} / {diode.vdsat * 1e3:.1f} mV")
        assert diode.vgs * 1e3 == pytest.approx(vgs * 1e3, abs=TABLE_TOLERANCE_MV)
        assert diode.vdsat * 1e3 == pytest.approx(vdss * 1e3, abs=TABLE_TOLERANCE_MV)
