import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bowbuffer_sizer import cli, simulate, spec

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "designs/trim_2p_folded.json"
CORNERS = [corner.name for corner in spec.corners(ROOT / "specs/trim_2p.toml")]
SUMMARY = re.compile(r"^(\w+): least (\S+) at (\w+), greatest (\S+) at (\w+)$")


def bench(*arguments):
    return subprocess.run([sys.executable, "-m", "bowbuffer_sizer", "bench", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def read_output(text):
    """The figures of each corner line, and the least and greatest of each summary line."""
    rows, summaries = {}, {}
    for line in text.splitlines():
        found = SUMMARY.match(line)
        if found:
            name, least, least_corner, greatest, greatest_corner = found.groups()
            summaries[name] = (float(least), least_corner, float(greatest), greatest_corner)
            continue
        corner, *rest = line.split()
        rows[corner] = {name: float(value) for name, value in zip(rest[::2], rest[1::2])}
    return rows, summaries


def fake_runs(monkeypatch, printed):
    """Replace ngspice with printed(corner name), and keep the corners asked for."""
    asked = []

    def run(deck_text, corner, folder, netlists=(), mismatch_seed=None, options=""):
        asked.append(corner.name)
        return printed(corner.name)

    monkeypatch.setattr(simulate, "run", run)
    monkeypatch.chdir(ROOT)
    return asked


def spread(low_corner, low, high_corner, high):
    """One figure per corner, low and high at the two named corners and strictly between elsewhere."""
    values = {}
    for index, name in enumerate(CORNERS):
        values[name] = low + (high - low) * (index + 1) / (len(CORNERS) + 1)
    values[low_corner], values[high_corner] = low, high
    return values


# Real run

def test_op_at_tt_agrees_with_prediction(tmp_path):
    done = bench(DESIGN, "op", "--corner", "tt", "--out", str(tmp_path), "--jobs", "1")
    assert done.returncode == 0, done.stderr
    rows, summaries = read_output(done.stdout)

    # The design point's prediction comes from the sizer's device tables, not from this bench, so it is
    # a second estimate of the same figure and is held to the tolerance of the iq prediction.
    predicted = json.loads((ROOT / DESIGN).read_text())["predictions"]["corners"]["tt"]["figures"]["op.iq_ua"]
    assert list(rows) == ["tt"]
    assert rows["tt"]["iq_ua"] == pytest.approx(predicted, rel=0.15)
    assert summaries["iq_ua"] == (rows["tt"]["iq_ua"], "tt", rows["tt"]["iq_ua"], "tt")
    assert "set num_threads=1" in (tmp_path / "tt/.spiceinit").read_text()


# Refusals

REFUSED = {
    "unknown bench": ([DESIGN, "nobench"], "unknown bench 'nobench'"),
    "missing design": (["designs/no_such_design.json", "op"], "designs/no_such_design.json: cannot read the design point"),
    "garbled design": (["tests/cases/designs/garbled.json", "op"], "garbled.json: not valid JSON"),
    "unknown corner": ([DESIGN, "op", "--corner", "nokit_cold"], "no corner named 'nokit_cold'"),
    "no jobs": ([DESIGN, "op", "--jobs", "0"], "jobs must be at least 1"),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refused_before_any_run(case, tmp_path):
    arguments, message = REFUSED[case]
    out = tmp_path / "bench"
    done = bench(*arguments, "--out", str(out))

    assert done.returncode == 2
    assert message in done.stderr
    assert "Traceback" not in done.stderr
    assert done.stdout == ""
    assert not out.exists()


# Least and greatest

@pytest.mark.parametrize("low_corner, high_corner", [("ss_hot", "sf_cold"), ("sf_cold", "ss_hot")])
def test_fine_load_least_and_greatest(low_corner, high_corner, monkeypatch, capsys, tmp_path):
    errors = spread(low_corner, 2.0, high_corner, 3.0)
    asked = fake_runs(monkeypatch, lambda corner: {"err_mv": errors[corner]})

    assert cli.main(["bench", DESIGN, "fine_load", "--out", str(tmp_path), "--jobs", "2"]) == 0
    rows, summaries = read_output(capsys.readouterr().out)
    assert sorted(asked) == sorted(CORNERS)
    assert list(rows) == CORNERS
    assert {corner: row["err_mv"] for corner, row in rows.items()} == pytest.approx(errors, rel=1e-4)
    assert summaries == {"err_mv": (2.0, low_corner, 3.0, high_corner)}


@pytest.mark.parametrize("swapped", [False, True])
def test_loop_least_and_greatest_per_figure(swapped, monkeypatch, capsys, tmp_path):
    ends = {"gain_db": ("tt", "ff_hot", 80.0, 95.0), "ugb_khz": ("fs_cold", "ss_cold", 250.0, 400.0),
            "pm_deg": ("sf_hot", "fs_hot", 60.0, 85.0)}
    if swapped:
        ends = {name: (high_corner, low_corner, low, high) for name, (low_corner, high_corner, low, high) in ends.items()}
    figures = {name: spread(low_corner, low, high_corner, high) for name, (low_corner, high_corner, low, high) in ends.items()}
    fake_runs(monkeypatch, lambda corner: {name: values[corner] for name, values in figures.items()})

    assert cli.main(["bench", DESIGN, "loop", "--out", str(tmp_path), "--jobs", "1"]) == 0
    rows, summaries = read_output(capsys.readouterr().out)
    assert list(rows) == CORNERS
    assert all(list(row) == ["gain_db", "ugb_khz", "pm_deg"] for row in rows.values())
    assert list(summaries) == ["gain_db", "ugb_khz", "pm_deg"]
    for name, (low_corner, high_corner, low, high) in ends.items():
        assert summaries[name] == (low, low_corner, high, high_corner)


def test_one_corner_runs_alone(monkeypatch, capsys, tmp_path):
    asked = fake_runs(monkeypatch, lambda corner: {"err_mv": 1.5})

    assert cli.main(["bench", DESIGN, "fine_load", "--corner", "ff_cold", "--out", str(tmp_path), "--jobs", "1"]) == 0
    rows, summaries = read_output(capsys.readouterr().out)
    assert asked == ["ff_cold"]
    assert rows == {"ff_cold": {"err_mv": 1.5}}
    assert summaries == {"err_mv": (1.5, "ff_cold", 1.5, "ff_cold")}


# Missing and non-finite figures

BROKEN = {
    "nothing printed": (lambda corner: {}, "the deck printed no err_mv"),
    "another figure": (lambda corner: {"worst_low": 2.0}, "the deck printed no err_mv"),
    "nan everywhere": (lambda corner: {"err_mv": float("nan")}, "err_mv is nan"),
    "missing at one corner": (lambda corner: {} if corner == "fs_cold" else {"err_mv": 2.0}, "the deck printed no err_mv"),
    "nan at one corner": (lambda corner: {"err_mv": math.nan if corner == "ss_hot" else 2.0}, "err_mv is nan"),
    "infinite at one corner": (lambda corner: {"err_mv": math.inf if corner == "tt" else 2.0}, "err_mv is inf"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_missing_or_non_finite_figure_fails(case, monkeypatch, capsys, tmp_path):
    printed, message = BROKEN[case]
    fake_runs(monkeypatch, printed)

    # simulate.figure raises SimulationError, and cli.main must turn it into exit 2 with its message.
    assert cli.main(["bench", DESIGN, "fine_load", "--out", str(tmp_path), "--jobs", "1"]) == 2
    output = capsys.readouterr()
    assert message in output.err
    assert "least" not in output.out


def test_figure_raises_simulation_error():
    with pytest.raises(simulate.SimulationError, match="err_mv"):
        simulate.figure({}, "err_mv")
    with pytest.raises(simulate.SimulationError, match="err_mv is nan"):
        simulate.figure({"err_mv": float("nan")}, "err_mv")
