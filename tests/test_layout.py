import json
import subprocess
import sys
from pathlib import Path

import pytest

from bowbuffer_sizer import miller

ROOT = Path(__file__).resolve().parent.parent
CASES = sorted((ROOT / "tests/cases/layouts").glob("*.json"))


@pytest.mark.parametrize("design", [ROOT / "designs/trim_2p_miller.json", *CASES], ids=lambda path: path.stem)
def test_generator_draws_every_case(design, tmp_path):
    done = subprocess.run([sys.executable, "-m", "bowbuffer_sizer", "layout", str(design), "--gds", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)

    assert done.returncode == 0, done.stderr
    assert (tmp_path / "trim_2p_miller.gds").stat().st_size > 0


def test_cases_cover_the_sizers_range():
    devices = [json.loads(path.read_text())["devices"] for path in CASES]

    def ends(values):
        return min(values), max(values)

    assert ends([entry["m5"]["fingers"] for entry in devices]) == (2, 3)
    assert ends([entry["m7"]["fingers"] for entry in devices]) == (6, 16)
    assert ends([entry["m6"]["fingers"] for entry in devices]) == (1, 12)
    assert ends([round(entry["m6"]["w"] / entry["m6"]["fingers"], 2) for entry in devices]) == (0.15, 0.5)
    assert ends([entry["m6"]["l"] for entry in devices]) == (2.0, 10.0)

    # m6 spans more than the sizer writes
    assert 0.15 <= min(miller.MIRROR_FINGER_UM) and max(miller.MIRROR_FINGER_UM) <= 0.5
    assert 2.0 <= min(miller.SECOND_STAGE_LENGTH_UM) and max(miller.SECOND_STAGE_LENGTH_UM) <= 10.0
