import math
from dataclasses import replace
from pathlib import Path

import pytest

from bowbuffer_sizer import benches, design, simulate, spec

ROOT = Path(__file__).resolve().parent.parent
SPECIFICATION = ROOT / "specs/trim_2p.toml"
DESIGN = ROOT / "designs/trim_2p_miller.json"
NETLIST = ROOT / "cells/trim_2p_miller.spice"

BAND_V = benches.SETTLING_SHARE * benches.STEP_V
EDGE_US = benches.STEP_EDGE_US

# The input's edge rises over 1 ns, so a first-order output lags an ideal step by half of it.
RAMP_DELAY_US = 0.5e-3

# A first-order output of 1 us, from 1 kohm and 1 nF. Past 12 us after the edge its tail lies below
# 10 mV e^-12 = 61 nV, well inside the band.
TAU_US = 1.0
FILTER = "rfilter inp shaped 1k\ncfilter shaped 0 1n"


def made_up(output, folder):
    """The step bench's source and reader on a made-up output in place of the buffer."""
    text = benches.deck("step", design.load(DESIGN))
    source = [line for line in text.splitlines() if line.startswith("vinput ")]
    assert len(source) == 1, "the step bench has no single vinput line"
    deck = f"* made-up output for the step bench's reader\n{source[0]}\n{output}\n\n{text[text.index('.control'):]}"
    return simulate.run(deck, spec.corner(SPECIFICATION, "tt"), folder)


def bump(name, centre_us, height_v, top="out", bottom="shaped"):
    """A triangle of 1 us base in series with the filter's output."""
    return f"v{name} {top} {bottom} pwl(0 0 {centre_us - 0.5:g}u 0 {centre_us:g}u {height_v:g} {centre_us + 0.5:g}u 0)"


def exit_us(centre_us, height_v):
    """Where a triangle's falling side crosses the band's edge, after the input's edge."""
    return centre_us + 0.5 * (1 - BAND_V / abs(height_v)) - EDGE_US


# First-order output

def test_first_order_settles_in_tau_ln_1000(tmp_path):
    settle, overshoot = benches.settling(made_up(f"{FILTER}\nvwire out shaped 0", tmp_path))
    hand = TAU_US * math.log(1000) + RAMP_DELAY_US
    print(f"first order of {TAU_US:g} us: settles in {settle:.5f} us, {hand:.5f} us by hand, overshoot {overshoot:.2g} %")
    assert settle == pytest.approx(hand, rel=0.02)
    assert abs(overshoot) < 0.01


# Leaving the band once more

@pytest.mark.parametrize("height_v, settled_at", [
    (1.1 * BAND_V, exit_us(16, 1.1 * BAND_V)),
    (-1.1 * BAND_V, exit_us(16, 1.1 * BAND_V)),
    (0.9 * BAND_V, TAU_US * math.log(1000) + RAMP_DELAY_US),
    (-0.9 * BAND_V, TAU_US * math.log(1000) + RAMP_DELAY_US),
], ids=["rise_past_band", "dip_past_band", "rise_inside_band", "dip_inside_band"])
def test_late_excursion_counts_only_past_the_band(height_v, settled_at, tmp_path):
    settle, _ = benches.settling(made_up(f"{FILTER}\n{bump('late', 16, height_v)}", tmp_path))
    assert settle == pytest.approx(settled_at, rel=0.01)


@pytest.mark.parametrize("first, second", [(0.5e-3, 0.3e-3), (0.3e-3, 0.5e-3)], ids=["larger_first", "larger_second"])
def test_last_excursion_sets_the_time_and_the_highest_the_overshoot(first, second, tmp_path):
    output = f"{FILTER}\n{bump('first', 16, first, top='middle')}\n{bump('second', 20, second, bottom='middle')}"
    settle, overshoot = benches.settling(made_up(output, tmp_path))
    assert settle == pytest.approx(exit_us(20, second), rel=0.01)
    assert overshoot == pytest.approx(100 * max(first, second) / benches.STEP_V, rel=0.01)


# Runs that do not settle

@pytest.mark.parametrize("drift_v", [1.1 * BAND_V / 10, -1.1 * BAND_V / 10], ids=["rising", "falling"])
def test_drift_just_past_a_tenth_of_the_band_fails(drift_v, tmp_path):
    drift = f"vdrift out shaped pwl(0 0 {benches.STEP_FINAL_US:g}u 0 {benches.STEP_STOP_US:g}u {drift_v:g})"
    with pytest.raises(simulate.SimulationError, match="Error"):
        made_up(f"{FILTER}\n{drift}", tmp_path)
    assert "over the final stretch and had not settled" in (tmp_path / "deck.log").read_text()


@pytest.mark.parametrize("drift_v", [0.9 * BAND_V / 10, -0.9 * BAND_V / 10], ids=["rising", "falling"])
def test_drift_just_inside_a_tenth_of_the_band_passes(drift_v, tmp_path):
    drift = f"vdrift out shaped pwl(0 0 {benches.STEP_FINAL_US:g}u 0 {benches.STEP_STOP_US:g}u {drift_v:g})"
    settle, _ = benches.settling(made_up(f"{FILTER}\n{drift}", tmp_path))
    assert settle == pytest.approx(TAU_US * math.log(1000), rel=0.02)


def test_slow_first_order_fails(tmp_path):
    # 10 us: the output still moves by about 0.38 mV over the final stretch
    with pytest.raises(simulate.SimulationError, match="Error"):
        made_up("rfilter inp out 10k\ncfilter out 0 1n", tmp_path)
    assert "over the final stretch and had not settled" in (tmp_path / "deck.log").read_text()


def test_output_that_never_moves_fails(tmp_path):
    with pytest.raises(simulate.SimulationError, match="Error"):
        made_up("vstill out 0 {vcm}", tmp_path)
    assert "leaving_s" in (tmp_path / "deck.log").read_text()


# Printed figures

SETTLED = {"settle_us": 2.636, "overshoot_pct": 0.358}


def test_printed_figures_are_read():
    assert benches.settling(simulate.printed_values("settle_us = 2.636\novershoot_pct = 0.358\n")) == (2.636, 0.358)


@pytest.mark.parametrize("text, words", [
    ("overshoot_pct = 0.358\n", "printed no settle_us"),
    ("settle_us = 2.636\n", "printed no overshoot_pct"),
    ("settle_us = 2.6.36\novershoot_pct = 0.358\n", "printed no settle_us"),
    ("settle_us = nan\novershoot_pct = 0.358\n", "printed no settle_us"),
    ("settle_us = 2.636\novershoot_pct = 1e999\n", "overshoot_pct is inf"),
    ("", "printed nothing"),
], ids=["no_settle", "no_overshoot", "garbled_settle", "nan_settle", "infinite_overshoot", "empty"])
def test_missing_or_garbled_figure_fails(text, words):
    with pytest.raises(simulate.SimulationError, match=words):
        benches.settling(simulate.printed_values(text))


LATEST_US = benches.STEP_FINAL_US - EDGE_US


@pytest.mark.parametrize("settle", [0.0, -0.01, LATEST_US, LATEST_US + 0.01], ids=["at_edge", "before_edge", "at_final", "past_final"])
def test_settling_outside_the_settling_stretch_fails(settle):
    with pytest.raises(simulate.SimulationError, match="not between the edge and the final stretch"):
        benches.settling({**SETTLED, "settle_us": settle})


@pytest.mark.parametrize("settle", [0.01, LATEST_US - 0.01], ids=["just_after_edge", "just_before_final"])
def test_settling_just_inside_the_settling_stretch_is_read(settle):
    assert benches.settling({**SETTLED, "settle_us": settle}) == (settle, SETTLED["overshoot_pct"])


# Resolution on the design

@pytest.mark.parametrize("changes", [{"STEP_FINAL_US": 60, "STEP_STOP_US": 80}, {"STEP_TIME_NS": 2}], ids=["longer", "finer"])
def test_longer_or_finer_run_moves_no_figure(changes, tmp_path, monkeypatch):
    point = design.load(DESIGN)
    corner = spec.corner(SPECIFICATION, "ff_cold")
    corner = replace(corner, res="wcs", cap="wcs", params={**corner.params, "vcm": corner.params["vin_lo"]})
    settle, overshoot = benches.settling(simulate.run(benches.deck("step", point), corner, tmp_path / "committed", [NETLIST]))
    for name, value in changes.items():
        monkeypatch.setattr(benches, name, value)
    changed_settle, changed_overshoot = benches.settling(simulate.run(benches.deck("step", point), corner, tmp_path / "changed", [NETLIST]))
    print(f"ff_cold res wcs cap wcs, vin_lo: {settle:.5f} us and {overshoot:.4f} %, with {changes} {changed_settle:.5f} us and {changed_overshoot:.4f} %")
    assert changed_settle == pytest.approx(settle, rel=0.01)
    assert changed_overshoot == pytest.approx(overshoot, abs=0.05)
