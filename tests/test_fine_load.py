import math
import re
from pathlib import Path

import pytest

from bowbuffer_sizer import benches, design, simulate, spec

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "trim_2p_miller.json"
NETLIST = ROOT / "cells" / "trim_2p_miller.spice"
TT = spec.corner(ROOT / "specs" / "trim_2p.toml", "tt")

SIDES = ("low", "high")
COLUMNS = ("sweep", "in_low", "in_high", "out_low", "out_high")
SOURCE_MV = 3.0
MICROVOLT_IN_MV = 1e-3


def edit(text, old, new):
    # Every edit must hit exactly once, so that a bench whose text has changed
    # stops the test instead of running unedited.
    found = text.count(old)
    if found != 1:
        raise AssertionError(f"expected one {old!r} in the deck, found {found}")
    return text.replace(old, new)


def fine_load():
    point = design.load(DESIGN)
    return benches.deck("fine_load", point), point.cell


def with_sweep(text):
    written = f"set wr_singlescale\nset wr_vecnames\nwrdata sweep.txt {' '.join(COLUMNS)}\n"
    return edit(text, "print err_mv\n", "print err_mv\n" + written)


def disturbed(text, cell, side):
    """Copy of the bench with a DC source between in_<side> and that buffer's inp pin."""
    old = f"xbuffer_{side} vdd 0 bias_{side} in_{side} out_{side} out_{side} {cell}"
    source = f"vdisturb_{side} in_{side}_pin in_{side} {SOURCE_MV:g}m\n"
    return edit(text, old, source + old.replace(f" in_{side} ", f" in_{side}_pin "))


def sweep_points(text):
    found = re.search(r"(?m)^dc vsweep (\S+) (\S+) (\S+)$", text)
    if not found:
        raise AssertionError("the deck has no dc sweep of vsweep")
    start, stop, step = map(float, found.groups())
    return round((stop - start) / step) + 1


def sweep_table(path, points):
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or not set(COLUMNS) <= set(lines[0]):
        raise AssertionError(f"{path} has no header naming {', '.join(COLUMNS)}")
    names, rows = lines[0], lines[1:]
    if len(rows) != points or any(len(row) != len(names) for row in rows):
        raise AssertionError(f"{path} has {len(rows)} rows or ragged rows; the sweep has {points} points")
    try:
        values = [[float(cell) for cell in row] for row in rows]
    except ValueError:
        raise AssertionError(f"{path} holds a cell that is not a number") from None
    if not all(math.isfinite(value) for row in values for value in row):
        raise AssertionError(f"{path} holds a non-finite value")
    return {name: [row[column] for row in values] for column, name in enumerate(names)}


def side_errors_mv(columns):
    return {
        side: 1000 * max(abs(vout - vin) for vout, vin in zip(columns[f"out_{side}"], columns[f"in_{side}"]))
        for side in SIDES
    }


def run_bench(text, folder, record_property):
    values = simulate.run(with_sweep(text), TT, folder, [str(NETLIST)])
    sides = side_errors_mv(sweep_table(folder / "sweep.txt", sweep_points(text)))
    err_mv = simulate.figure(values, "err_mv")
    record_property("err_mv", err_mv)
    for side in SIDES:
        record_property(f"own_worst_{side}_mv", sides[side])
        assert simulate.figure(values, f"worst_{side}") == pytest.approx(sides[side], abs=MICROVOLT_IN_MV), side
    return err_mv, sides


def test_plain_err_is_larger_side(tmp_path, record_property):
    deck, _ = fine_load()
    err_mv, sides = run_bench(deck, tmp_path / "plain", record_property)
    assert err_mv == pytest.approx(max(sides.values()), abs=MICROVOLT_IN_MV)


@pytest.mark.parametrize("side", SIDES)
def test_err_follows_disturbed_side(tmp_path, record_property, side):
    deck, cell = fine_load()
    err_mv, sides = run_bench(disturbed(deck, cell, side), tmp_path / side, record_property)
    other = next(name for name in SIDES if name != side)

    assert err_mv == pytest.approx(max(sides.values()), abs=MICROVOLT_IN_MV)
    assert sides[side] > sides[other]

    # A pick of the undisturbed side would read below this
    assert err_mv > SOURCE_MV - sides[other]


def test_sweep_reader_refuses_garbled_or_missing(tmp_path):
    header = " v-sweep " + " ".join(COLUMNS) + "\n"
    row = " 0.0 " + " ".join(["4.0e-01"] * len(COLUMNS)) + "\n"
    cases = {
        "short": header + row,
        "ragged": header + row + row.rsplit(" ", 2)[0] + "\n",
        "word": header + row + row.replace("4.0e-01", "nan-ish", 1),
        "nonfinite": header + row + row.replace("4.0e-01", "nan", 1),
        "no_header": row + row,
        "empty": "",
    }
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(AssertionError):
            sweep_table(tmp_path / name, 2)
    with pytest.raises(FileNotFoundError):
        sweep_table(tmp_path / "missing.txt", 2)
