import json
import os
import sys
from pathlib import Path


class DeckTimeError(Exception):
    pass


def run_seconds(deck):
    """Wall time of one ngspice run: signoff writes run.log.cmd as it starts the run, and run.log last as it ends."""
    folder = deck.parent
    times = []
    for name in ("run.log.cmd", "run.log"):
        path = folder / name
        if not path.is_file():
            raise DeckTimeError(f"{folder}: no {name} beside run.sp")
        times.append(path.stat().st_mtime)
    seconds = times[1] - times[0]
    if seconds < 0:
        raise DeckTimeError(f"{folder}: run.log is older than run.log.cmd")
    return seconds


def spec_seconds(folder):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
        seconds = report["checks"]["spec"]["seconds"]
    except (OSError, ValueError) as error:
        raise DeckTimeError(f"{path}: cannot be read ({error})") from None
    except (KeyError, TypeError):
        raise DeckTimeError(f"{path}: no checks.spec.seconds") from None
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or seconds <= 0:
        raise DeckTimeError(f"{path}: checks.spec.seconds is {seconds!r}")
    return float(seconds)


def summary(folder, cores):
    folder = Path(folder)
    wall = spec_seconds(folder)
    decks = sorted((folder / "spec").rglob("run.sp"))
    if not decks:
        raise DeckTimeError(f"{folder}: the spec check ran no ngspice deck")
    mean = sum(run_seconds(deck) for deck in decks) / len(decks)
    faults = len(list((folder / "faults").rglob("*.sp")))
    return (f"{folder.name}: spec check ran {len(decks)} ngspice decks in {wall:g} s of wall time on {cores} cores, "
            f"a mean ngspice run of {mean:.2f} s and {wall * cores / len(decks):.2f} core-seconds a deck; "
            f"faults ran {faults} more")


def main(argv):
    if len(argv) != 1:
        print("usage: deck_times.py build/signoff/NAME", file=sys.stderr)
        return 2
    try:
        print(summary(argv[0], len(os.sched_getaffinity(0))))
    except DeckTimeError as error:
        print(f"deck_times: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
