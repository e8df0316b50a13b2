import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "deck_times.py"
sys.path.insert(0, str(SCRIPT.parent))
import deck_times  # noqa: E402


def deck(folder, started, seconds):
    folder.mkdir(parents=True)
    for name in ("run.sp", "run.log.cmd", "run.log"):
        (folder / name).write_text("")
    os.utime(folder / "run.log.cmd", (started, started))
    os.utime(folder / "run.log", (started + seconds, started + seconds))


def signoff_folder(root, wall=10.0, runs=(0.2, 0.6)):
    folder = root / "trim_2p_miller"
    for index, seconds in enumerate(runs):
        deck(folder / "spec" / "op" / f"corner{index}", 1_000_000 + 10 * index, seconds)
    deck(folder / "faults" / "patched" / "run" / "spec" / "op" / "tt", 1_000_000, 0.3)
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"seconds": wall}}}))
    return folder


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_mean_run_and_core_seconds(tmp_path):
    line = deck_times.summary(signoff_folder(tmp_path, wall=10.0, runs=(0.2, 0.6)), 4)
    assert "ran 2 ngspice decks in 10 s of wall time on 4 cores" in line
    assert "a mean ngspice run of 0.40 s and 20.00 core-seconds a deck" in line
    assert line.endswith("faults ran 1 more")


def test_log_older_than_its_start_is_refused(tmp_path):
    folder = signoff_folder(tmp_path, runs=(0.2, -0.01))
    with pytest.raises(deck_times.DeckTimeError, match="older than run.log.cmd"):
        deck_times.summary(folder, 4)


@pytest.mark.parametrize("damage, words", [
    (lambda folder: (folder / "spec" / "op" / "corner1" / "run.log").unlink(), "no run.log beside run.sp"),
    (lambda folder: (folder / "spec" / "op" / "corner0" / "run.log.cmd").unlink(), "no run.log.cmd beside run.sp"),
    (lambda folder: (folder / "report.json").write_text("{\"checks\": {"), "cannot be read"),
    (lambda folder: (folder / "report.json").unlink(), "cannot be read"),
    (lambda folder: (folder / "report.json").write_text("{\"checks\": {}}"), "no checks.spec.seconds"),
    (lambda folder: (folder / "report.json").write_text("{\"checks\": {\"spec\": {\"seconds\": 0}}}"), "seconds is 0"),
    (lambda folder: [path.unlink() for path in (folder / "spec").rglob("run.sp")], "ran no ngspice deck"),
])
def test_damaged_folder_exits_2(tmp_path, damage, words):
    folder = signoff_folder(tmp_path)
    damage(folder)
    done = run(folder)
    assert done.returncode == 2
    assert words in done.stderr
    assert done.stdout == ""
