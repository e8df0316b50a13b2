import os
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import pytest
from conftest import corner_condition

from bowbuffer_sizer import benches, design, miller, simulate

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs/trim_2p_miller.json"
NETLIST = ROOT / "cells/trim_2p_miller.spice"

# A sigma from 40 samples has about 11 % standard error: 0.70 to 1.40 is three of them either way, and a
# factor of 2 fails. From 200 samples the error is about 5 %, and 0.85 to 1.15 is three of them.
SIGMA_RATIO = {40: (0.70, 1.40), 200: (0.85, 1.15)}

# The mean of the draws against the sizer's nominal. The mismatch moves the mean by little, so this
# mostly reads the sizer's own error from the tables to the schematic.
MEAN_TOLERANCE = {"ugb_khz": {"rel": 0.05}, "pm_deg": {"abs": 1.0}, "gain_db": {"abs": 1.0}}

# One ngspice run per core that this process may use, never more than os.cpu_count()
WORKERS = len(os.sched_getaffinity(0))


@dataclass(frozen=True)
class Case:
    figure: str
    corner: str
    res: str
    cap: str
    side: str
    samples: int

    @property
    def seeds(self):
        return range(1, self.samples + 1)

    def __str__(self):
        return f"{self.figure} at {self.corner}, res {self.res}, cap {self.cap}, {self.side}"


# The gain's spread is widest at ff_hot, where m4's drain voltage is m6's gate voltage and sits near
# m4's knee, so its mismatch and m6's move the gain most there.
CASES = (Case("ugb_khz", "ff_hot", "wcs", "wcs", "vin_hi", 40), Case("pm_deg", "ss_hot", "bcs", "bcs", "vin_lo", 40),
         Case("gain_db", "ff_hot", "wcs", "wcs", "vin_lo", 200))


def predicted(case, sizes, folder):
    """The sizer's nominal figures and sigma at the case, and the corner that feeds its bench."""
    condition = corner_condition(case.corner, folder)
    evaluation = miller.evaluate_corner(sizes, condition)
    part = condition.corner.passives[(case.res, case.cap)]
    nominal, sigma = miller.loop_spread(sizes, condition, evaluation, case.side, part)

    # The loop bench drives inp from vcm, so the input side is handed to it as vcm.
    corner = condition.corner.corner
    bench = replace(corner, res=case.res, cap=case.cap, params={**corner.params, "vcm": corner.params[case.side]})
    return nominal, sigma, bench


@pytest.fixture(scope="module")
def spreads(tmp_path_factory):
    """{case: (nominal, sigma, sampled figures)}, all 280 mismatch runs in one pool."""
    folder = tmp_path_factory.mktemp("loop_spread")
    point = design.load(DESIGN)
    sizes = miller.sizes_of(point)
    deck = benches.deck("loop", point)
    found = {case: predicted(case, sizes, folder / f"passives_{case.corner}") for case in CASES}

    def sample(job):
        case, seed = job
        bench = found[case][2]
        values = simulate.run(deck, bench, folder / f"{case.corner}_{case.side}_seed{seed:02d}", [NETLIST], mismatch_seed=seed)
        return simulate.figure(values, case.figure)

    jobs = [(case, seed) for case in CASES for seed in case.seeds]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        values = list(pool.map(sample, jobs))

    samples = {case: [] for case in CASES}
    for (case, _), value in zip(jobs, values):
        samples[case].append(value)
    return {case: (found[case][0], found[case][1], samples[case]) for case in CASES}


@pytest.mark.parametrize("case", CASES, ids=lambda case: case.figure)
def test_sampled_sigma_meets_the_prediction(spreads, case):
    _, sigma, samples = spreads[case]
    sampled = statistics.stdev(samples)
    ratio = sampled / sigma[case.figure]
    print(f"{case}: predicted sigma {sigma[case.figure]:.4g}, sampled {sampled:.4g} over {len(samples)} seeds, ratio {ratio:.3f}")
    low, high = SIGMA_RATIO[case.samples]
    assert low <= ratio <= high


@pytest.mark.parametrize("case", CASES, ids=lambda case: case.figure)
def test_sampled_mean_sits_at_the_nominal(spreads, case):
    nominal, _, samples = spreads[case]
    mean = statistics.fmean(samples)
    print(f"{case}: sizer nominal {nominal[case.figure]:.2f}, sampled mean {mean:.2f}")
    assert mean == pytest.approx(nominal[case.figure], **MEAN_TOLERANCE[case.figure])


# Spread by hand

NOMINAL = {"ugb_khz": 200.0, "pm_deg": 60.0}

# Each mismatch's move per sigma. By hand the ugb sigma is sqrt(3.0^2 + 1.25^2) = 3.25 kHz and the
# phase margin's sqrt(0.3^2 + 0.4^2) = 0.5 degree, whatever the sign of each move.
SHARES = {"mb": {"ugb_khz": 3.0, "pm_deg": -0.3}, "mirror": {"ugb_khz": 1.25, "pm_deg": 0.4}}
HAND_SIGMA = {"ugb_khz": 3.25, "pm_deg": 0.5}

# An even term, added to both moved sets alike, which a central difference must cancel
BOW = {"ugb_khz": -2.0, "pm_deg": 0.1}

ORDERS = pytest.mark.parametrize("order", [("mb", "mirror"), ("mirror", "mb")], ids=["mb_first", "mirror_first"])


def moved_sets(order):
    return {name: tuple({key: NOMINAL[key] + sign * miller.SPREAD_SIGMAS * SHARES[name][key] + BOW[key] for key in NOMINAL}
                        for sign in (1, -1))
            for name in order}


@ORDERS
def test_spread_by_hand(order):
    assert miller.spread(NOMINAL, moved_sets(order)) == pytest.approx(HAND_SIGMA, rel=1e-12)


@ORDERS
def test_spread_bound_by_hand(order):
    bound = miller.spread_bound(NOMINAL, miller.spread(NOMINAL, moved_sets(order)))
    hand = {key: NOMINAL[key] - miller.SPREAD_SIGMAS * HAND_SIGMA[key] for key in NOMINAL}
    assert bound == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("side", [0, 1], ids=["raised", "lowered"])
def test_figure_missing_from_one_moved_set_is_an_error(side):
    moved = moved_sets(("mb", "mirror"))
    del moved["mirror"][side]["pm_deg"]
    with pytest.raises(miller.SizingError, match="mirror"):
        miller.spread(NOMINAL, moved)


def test_sigma_missing_a_figure_is_an_error():
    with pytest.raises(KeyError, match="pm_deg"):
        miller.spread_bound(NOMINAL, {"ugb_khz": HAND_SIGMA["ugb_khz"]})


def test_figure_missing_from_the_nominal_is_an_error():
    with pytest.raises(miller.SizingError, match="not the nominal"):
        miller.spread({"ugb_khz": NOMINAL["ugb_khz"]}, moved_sets(("mb", "mirror")))
