import re
from pathlib import Path

import pytest

from bowbuffer_sizer import simulate, spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/specs"


def test_both_locked_specifications_give_nine_corners():
    for name in ("trim_2p", "trim_5p"):
        corners = spec.corners(ROOT / f"specs/{name}.toml")
        assert [corner.name for corner in corners][:2] == ["tt", "ss_cold"]
        assert len(corners) == 9
        assert {corner.process for corner in corners} == {"tt", "ss", "ff", "sf", "fs"}


@pytest.mark.parametrize("case, words", [
    ("corner_without_temp.toml", "lacks temp"),
    ("garbled.toml", "not valid TOML"),
    ("no_corners.toml", "no [[corner]] entries"),
    ("no_such_file.toml", "cannot read"),
])
def test_bad_specification_is_refused(case, words):
    with pytest.raises(spec.SpecError, match=words.replace("[", r"\[").replace("]", r"\]")):
        spec.corners(CASES / case)


def test_unknown_corner_is_refused():
    with pytest.raises(spec.SpecError, match="no corner named 'hot'"):
        spec.corner(ROOT / "specs/trim_2p.toml", "hot")


def test_printed_values_are_read(tmp_path):
    deck = "* divider\nvsource a 0 1\nrtop a b 1k\nrbottom b 0 3k\n.control\nop\nlet tap = v(b)\nprint tap\n.endc\n.end\n"
    values = simulate.run(deck, spec.corner(ROOT / "specs/trim_2p.toml", "tt"), tmp_path)
    assert values == {"tap": pytest.approx(0.75, rel=1e-9)}


def test_ngspice_error_fails(tmp_path):
    deck = "* broken\nvsource a 0 1\nxmissing a 0 no_such_subcircuit\n.control\nop\n.endc\n.end\n"
    with pytest.raises(simulate.SimulationError):
        simulate.run(deck, spec.corner(ROOT / "specs/trim_2p.toml", "tt"), tmp_path)


def test_ngspice_exit_code_fails(tmp_path):
    deck = "* quits with a code\nvsource a 0 1\nrload a 0 1k\n.control\nop\nquit 3\n.endc\n.end\n"
    with pytest.raises(simulate.SimulationError, match="exit code 3"):
        simulate.run(deck, spec.corner(ROOT / "specs/trim_2p.toml", "tt"), tmp_path)
    assert (tmp_path / "deck.log").is_file()


def test_endless_run_is_stopped(tmp_path, monkeypatch):
    monkeypatch.setattr(simulate, "SAFETY_SECONDS", 2)
    deck = "* endless\nvsource a 0 1\nrload a 0 1k\n.control\nop\nlet count = 0\nwhile 1\nlet count = count + 1\nend\n.endc\n.end\n"
    words = f"ngspice in {tmp_path} did not finish within the safety limit of 2 s; its output so far is in deck.log"
    with pytest.raises(simulate.SimulationError, match=re.escape(words)):
        simulate.run(deck, spec.corner(ROOT / "specs/trim_2p.toml", "tt"), tmp_path)
    assert (tmp_path / "deck.log").is_file()


def test_figure_is_read_by_name():
    assert simulate.figure({"gain_db": 61.5, "pm_deg": 58.0}, "pm_deg") == 58.0


@pytest.mark.parametrize("values, words", [
    ({"gain_db": 61.5}, "printed no pm_deg; it printed gain_db"),
    ({}, "printed no pm_deg; it printed nothing"),
    ({"pm_deg": float("nan")}, "pm_deg is nan"),
    ({"pm_deg": float("inf")}, "pm_deg is inf"),
])
def test_missing_or_unfinished_figure_fails(values, words):
    with pytest.raises(simulate.SimulationError, match=words):
        simulate.figure(values, "pm_deg")
