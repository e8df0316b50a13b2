import ast
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from bowbuffer_sizer import cli, predictions, simulate

ROOT = Path(__file__).resolve().parent.parent
MEASURED_CASE = ROOT / "tests/cases/predictions/trim_2p_miller_measured.json"
PATCH = ROOT / "tests/faults/swapped_tables.patch"
FAILED = "prediction test failed"
REFUSED = "prediction test could not run: "


def fault_says():
    entries = tomllib.loads((ROOT / "signoff/trim_2p_miller.toml").read_text())["fault"]
    return next(entry for entry in entries if entry["name"] == "swapped_tables")["says"]


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def prediction_test(out, *options):
    return cli.main(["prediction-test", "specs/trim_2p.toml", "--topology", "miller", "--out", str(out), "--jobs", "2", *options])


def refused(status, captured, words):
    """A refusal: exit 2, its own line on stderr, and neither the failure line nor the fault's text anywhere."""
    printed = captured.out + captured.err
    assert status == 2, printed
    assert REFUSED in captured.err and words in captured.err
    assert FAILED not in printed
    assert fault_says() not in printed


# Refusals before any comparison

def test_empty_tables_folder_is_a_refusal(tmp_path, at_root, capsys):
    (tmp_path / "tables").mkdir()
    out = tmp_path / "out"
    status = prediction_test(out, "--tables", str(tmp_path / "tables"))
    refused(status, capsys.readouterr(), "no such table")
    assert not out.exists()


def test_ngspice_off_path_is_a_refusal(tmp_path, at_root, capsys, monkeypatch):
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    out = tmp_path / "out"
    refused(prediction_test(out), capsys.readouterr(), "ngspice is not on PATH")
    assert not out.exists()

    status = cli.main(["predictions", str(MEASURED_CASE), "--out", str(tmp_path / "compared"), "--jobs", "1"])
    refused(status, capsys.readouterr(), "ngspice is not on PATH")


@pytest.mark.parametrize("specification, words", [
    ("specs/no_such_spec.toml", "no_such_spec.toml"),
    ("tests/cases/specs/garbled.toml", "garbled.toml"),
], ids=["missing", "garbled"])
def test_refused_specification_writes_nothing(specification, words, tmp_path, at_root, capsys):
    out = tmp_path / "out"
    status = cli.main(["prediction-test", specification, "--topology", "miller", "--out", str(out), "--jobs", "1"])
    refused(status, capsys.readouterr(), words)
    assert not out.exists()


@pytest.mark.parametrize("design, words", [
    ("designs/no_such_design.json", "cannot read the design point"),
    ("tests/cases/predictions/garbled.json", "not valid JSON"),
], ids=["missing", "garbled"])
def test_refused_design_point_writes_nothing(design, words, tmp_path, at_root, capsys):
    out = tmp_path / "out"
    status = cli.main(["predictions", design, "--out", str(out), "--jobs", "1"])
    refused(status, capsys.readouterr(), words)
    assert not out.exists()


# Comparisons on made-up measurements

def measured_as_predicted(design, corners):
    """Measured figures and device values equal to the design point's predictions at every instance."""
    found = {}
    for corner, expected in predictions.read_predictions(design, [corner.name for corner in corners]).items():
        devices = {instance: dict(expected["devices"][device.name])
                   for device in predictions.mos_devices(design) for instance in predictions.instances(device)}
        found[corner] = {"figures": dict(expected["figures"]), "devices": devices}
    return found


def moved(corner, figure, instance, share):
    """A measure() that returns the predictions with one value moved by share times its tolerance."""
    def measure(design, corners, netlist_path, out_folder, jobs):
        found = measured_as_predicted(design, corners)
        values = found[corner]["devices"][instance] if instance else found[corner]["figures"]
        quantity = figure if instance else predictions.FIGURE_QUANTITIES[figure]
        tolerance = predictions.TOLERANCES[quantity]
        values[figure] += share * max(tolerance.relative * abs(values[figure]), tolerance.absolute)
        return found, 67
    return measure


def sized_as_the_case(tmp_path):
    """A size_design that writes the measured case instead of sizing."""
    def size_design(arguments):
        path = tmp_path / "sized.json"
        shutil.copy(MEASURED_CASE, path)
        return path
    return size_design


EDGES = pytest.mark.parametrize("corner, figure, instance", [
    ("tt", "op.iq_ua", None),
    ("ff_hot", "vgs", "xm6"),
    ("ss_cold", "gds", "xm1_2"),
], ids=["iq", "vgs", "gds"])
SIDES = pytest.mark.parametrize("side", [1, -1], ids=["above", "below"])


@EDGES
@SIDES
@pytest.mark.parametrize("command", ["prediction-test", "predictions"])
def test_one_comparison_just_past_its_tolerance_fails(command, side, corner, figure, instance, tmp_path, at_root, capsys, monkeypatch):
    monkeypatch.setattr(predictions, "measure", moved(corner, figure, instance, 1.01 * side))
    monkeypatch.setattr(cli, "size_design", sized_as_the_case(tmp_path))
    if command == "prediction-test":
        status = prediction_test(tmp_path / "out")
    else:
        status = cli.main(["predictions", str(MEASURED_CASE), "--out", str(tmp_path / "out"), "--jobs", "1"])
    captured = capsys.readouterr()
    assert status == 1, captured.out + captured.err
    failed = [line for line in captured.out.splitlines() if line.startswith(FAILED)]
    assert len(failed) == 1 and failed[0].startswith(f"{FAILED}: 1 of 415 comparisons outside their tolerance")
    assert fault_says() in failed[0]
    assert REFUSED not in captured.out + captured.err


@EDGES
@SIDES
def test_one_comparison_just_inside_its_tolerance_holds(side, corner, figure, instance, tmp_path, at_root, capsys, monkeypatch):
    monkeypatch.setattr(predictions, "measure", moved(corner, figure, instance, 0.99 * side))
    monkeypatch.setattr(cli, "size_design", sized_as_the_case(tmp_path))
    status = prediction_test(tmp_path / "out")
    captured = capsys.readouterr()
    assert status == 0, captured.out + captured.err
    assert "prediction test passed: 415 of 415 comparisons inside their tolerance" in captured.out
    assert FAILED not in captured.out + captured.err
    assert fault_says() not in captured.out + captured.err


def test_unparsed_figure_is_a_refusal(tmp_path, at_root, capsys, monkeypatch):
    monkeypatch.setattr(simulate, "run", lambda *arguments, **options: {"iq_ua": 0.75})
    status = cli.main(["predictions", str(MEASURED_CASE), "--out", str(tmp_path / "out"), "--jobs", "1"])
    refused(status, capsys.readouterr(), "no measured")


def test_crash_is_a_refusal(tmp_path, at_root, capsys, monkeypatch):
    def measure(*arguments):
        raise ZeroDivisionError("float division by zero")
    monkeypatch.setattr(predictions, "measure", measure)
    status = cli.main(["predictions", str(MEASURED_CASE), "--out", str(tmp_path / "out"), "--jobs", "1"])
    refused(status, capsys.readouterr(), "ZeroDivisionError: float division by zero")


def test_fault_text_is_the_failure_line_alone():
    says = fault_says()
    assert says == "comparisons outside their tolerance"
    assert FAILED not in says and REFUSED.strip() not in says


# The planted bug

def functions(tree):
    """Every function of a module by qualified name, as its dumped syntax tree."""
    found = {}
    for node in tree.body:
        if isinstance(node, ast.ClassDef):
            found.update({f"{node.name}.{item.name}": ast.dump(item) for item in node.body if isinstance(item, ast.FunctionDef)})
        elif isinstance(node, ast.FunctionDef):
            found[node.name] = ast.dump(node)
    return found


def test_swapped_tables_patch_applies_and_touches_only_the_small_signal_lookup(tmp_path):
    text = PATCH.read_text()
    assert text.startswith("Deliberate test bug: ")
    assert [line.split()[1] for line in text.splitlines() if line.startswith(("--- ", "+++ "))] == \
        ["a/bowbuffer_sizer/miller.py", "b/bowbuffer_sizer/miller.py"]

    copied = tmp_path / "tree"
    shutil.copytree(ROOT / "bowbuffer_sizer", copied / "bowbuffer_sizer")
    dry = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(PATCH)], cwd=copied, capture_output=True, text=True)
    assert dry.returncode == 0, dry.stdout + dry.stderr
    # An offset is allowed, because the lines above the hunk may move; fuzz is not.
    assert [line for line in dry.stdout.splitlines() if line.startswith("checking file")] == ["checking file bowbuffer_sizer/miller.py"]
    assert "fuzz" not in dry.stdout

    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copied, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    changed = [path.relative_to(copied).as_posix() for path in sorted(copied.rglob("*.py"))
               if path.read_bytes() != (ROOT / path.relative_to(copied)).read_bytes()]
    assert changed == ["bowbuffer_sizer/miller.py"]

    before = functions(ast.parse((ROOT / "bowbuffer_sizer/miller.py").read_text()))
    after = functions(ast.parse((copied / "bowbuffer_sizer/miller.py").read_text()))
    assert set(before) == set(after)
    assert [name for name in before if before[name] != after[name]] == ["Corner._bias"]

    # The bias itself still comes from the device's own table, and the small-signal values from the other.
    method = next(node for node in ast.walk(ast.parse((copied / "bowbuffer_sizer/miller.py").read_text()))
                  if isinstance(node, ast.FunctionDef) and node.name == "_bias")
    call = next(node for node in ast.walk(method) if isinstance(node, ast.Return)).value
    assert [ast.unparse(argument) for argument in call.args] == [
        "point.vgs", "vds", "vsb", "point.density * width", "small.gm * width", "small.gds * width",
        "small.gmb * width", "small.cgg * width", "small.cgd * width", "point.vdsat", "point.vth"]
