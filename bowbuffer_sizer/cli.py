import argparse
import json
import os
import re
import sys
import tempfile
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import attempts, benches, extraction_loss, folded, miller, netlist, noise, offset_shares, passives, predictions, simulate, spec, tables
from .design import CELL_NAME, CELL_RULE, DesignError, load
from .layout import runner
from .simulate import SimulationError
from .spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
LAID_OUT = ("miller",)


def write_netlist(design, folder):
    text = netlist.subcircuit(design)
    path = Path(folder) / f"{design.cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return [path]


def write_layout(design, folder):
    path = Path(folder) / f"{design.cell}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.unlink(missing_ok=True)
    try:
        status, output = runner.run("generator.py", {"design": design.path, "out": path})
    except runner.KlayoutMissing as error:
        raise DesignError(str(error)) from None
    if status != 0 or not path.is_file() or re.search(r"(?m)^ERROR\b", output):
        raise DesignError(f"the layout generator failed for {design.path}:\n{output.strip()[-2000:]}")
    return [path]


def read_design(path):
    """A design point and its specification, each through its own reader."""
    design = load(path)
    return design, spec.load(design.specification)


def build_tables(args):
    written, runs, seconds, jobs = tables.build(args.specifications, args.out, args.jobs)
    for path in written:
        print(f"wrote {path}")
    print(f"tables: {runs} ngspice runs for {len(written)} tables in {seconds:.1f} s of wall time on {jobs} workers")
    written, runs, seconds, jobs = noise.build(args.specifications, args.out, args.jobs)
    for path in written:
        print(f"wrote {path}")
    print(f"noise: {runs} ngspice runs for {len(written)} files in {seconds:.1f} s of wall time on {jobs} workers")
    return 0


def worker_count(jobs):
    """The runs at once that --jobs asks for, or the cores this process may use."""
    jobs = len(os.sched_getaffinity(0)) if jobs is None else jobs
    if jobs < 1:
        raise SimulationError(f"jobs must be at least 1, not {jobs}")
    return jobs


def design_text(data, command):
    text = json.dumps({"generator": command, **data}, indent=2)
    return "{" + text[1:].lstrip("\n ") + "\n"


def size_design(args):
    """Size, write the design point and print each row's prediction; the path of the design point."""
    specification = spec.load(args.specification)
    if not CELL_NAME.fullmatch(specification.path.stem):
        raise SpecError(f"{specification.path}: the design's cell is named after the file, and {specification.path.stem!r} "
                        f"is not a plain SPICE name ({CELL_RULE})")
    sizers = {"miller": miller.size,
              "folded": lambda *given: folded.size(*given, output="class_a"),
              "folded_bare": lambda *given: folded.size(*given, output="bare")}
    jobs = worker_count(args.jobs)
    with tempfile.TemporaryDirectory(prefix="bowbuffer-size-") as scratch:
        data = sizers[args.topology](specification, args.tables, scratch, jobs)
    command = f"python3 -m bowbuffer_sizer size {args.specification} --topology {args.topology}"
    path = Path(args.out) / f"{data['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(design_text(data, command))
    print(f"wrote {path}")
    for name, row in data["rows"].items():
        limit = " and ".join(f"{key} {row[key]:g}" for key in ("min", "max") if row[key] is not None)
        state = "met" if row["met"] else ("missed (stretch)" if row["stretch"] else "MISSED")
        where = f" at {row['corner']}" if row["corner"] else ""
        print(f"{name:14} {row['figure']:16} predicted {row['predicted']:<10g}{where:12} limit {limit:14} {state}")
    bound = data["predictions"]
    print(f"iq bound {bound['iq_bound_ua']:g} uA, worst iq to bound {bound['iq_to_bound']:g}")
    return path


REFUSALS = (DesignError, SpecError, SimulationError, tables.TableError, miller.SizingError)


def compared(comparison):
    """Run a comparison of predictions with ngspice: its status when it ran, or 2 when it could not size or
    run. Only the comparison prints the failure line, so a refusal is never taken for a missed prediction."""
    try:
        return comparison()
    except REFUSALS as error:
        print(f"prediction test could not run: {error}", file=sys.stderr)
        return 2
    # A crash exits 2 as well, because Python's own exit code for it is the failure's 1.
    except Exception as error:
        traceback.print_exc()
        print(f"prediction test could not run: {type(error).__name__}: {error}", file=sys.stderr)
        return 2


def check_predictions(args):
    return compared(lambda: predictions.main(args.design, args.out, args.jobs))


def prediction_test(args):
    """Size afresh from the specification and compare the new design point's predictions with ngspice."""
    out = Path(args.out)
    sizing = argparse.Namespace(specification=args.specification, topology=args.topology, out=out / "design",
                                tables=args.tables, jobs=args.jobs)
    return compared(lambda: predictions.main(size_design(sizing), out / "runs", args.jobs))


def divide_offset(args):
    try:
        return offset_shares.main(args.design, args.out, args.samples, args.jobs)
    except offset_shares.ShareError as error:
        print(f"bowbuffer-sizer: {error}", file=sys.stderr)
        return 1


def write_crossings(args):
    specification = spec.load(args.specification)
    path = Path(args.out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(passives.crossing_corners(specification, f"python3 -m bowbuffer_sizer crossings {args.specification}"))
    print(f"wrote {path}")
    return 0


def run_bench(args):
    """One bench of a design on its schematic at every corner of its specification, or at one."""
    design, specification = read_design(args.design)
    if args.bench not in benches.BENCHES:
        raise DesignError(f"unknown bench {args.bench!r}; known: {', '.join(benches.BENCHES)}")
    corners = specification.corners if args.corner is None else [specification.corner(args.corner)]
    jobs = worker_count(args.jobs)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    cells = out / f"{design.cell}.spice"
    cells.write_text(netlist.subcircuit(design))
    deck = benches.deck(args.bench, design)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(lambda corner: simulate.run(deck, corner, out / corner.name, [cells]), corners))

    names = benches.FIGURES[args.bench]
    figures = [{name: simulate.figure(values, name) for name in names} for values in found]
    for corner, values in zip(corners, figures):
        print(f"{corner.name:12} " + "  ".join(f"{name} {value:.5g}" for name, value in values.items()))
    for name in names:
        values = {corner.name: entry[name] for corner, entry in zip(corners, figures)}
        least, greatest = min(values, key=values.get), max(values, key=values.get)
        print(f"{name}: least {values[least]:.5g} at {least}, greatest {values[greatest]:.5g} at {greatest}")
    return 0


def extraction_loss_of(args):
    return extraction_loss.main(args.design, args.values, args.tables, args.jobs)


def draw_plots(args):
    # matplotlib is needed by this command alone, and loading it slows every other command by half a second.
    from . import plots

    for path in plots.draw_all(args.tables, args.out):
        print(f"wrote {path}")
    return 0


def build_views(args):
    design, _ = read_design(args.design)
    if args.command in ("layout", "build") and design.topology not in LAID_OUT:
        raise DesignError(f"{design.path}: the layout generator draws the {' and '.join(LAID_OUT)} topology alone, "
                          f"and {design.topology} has no layout in this release")
    written = []
    if args.command in ("netlist", "build"):
        written += write_netlist(design, args.cells)
    if args.command in ("benches", "build"):
        written += benches.write_all(design, args.benches)
    if args.command in ("layout", "build"):
        written += write_layout(design, args.gds)
    for path in written:
        print(f"wrote {path}")
    return 0


def knee_lengths(text):
    try:
        return [float(part) for part in text.split(",")]
    except ValueError:
        raise attempts.AttemptError(f"--lengths {text!r} is not a list of numbers separated by commas") from None


def sizing_arguments(command, out, about):
    command.add_argument("specification", help="specification file, such as specs/trim_2p.toml")
    command.add_argument("--topology", choices=("miller", "folded", "folded_bare"), required=True)
    command.add_argument("--out", default=out, help=f"{about} (default {out})")
    command.add_argument("--tables", default="build/tables", help="folder of the tables (default build/tables)")
    command.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the cores this process may use)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bowbuffer-sizer", description="Device tables, and the netlist, benches and layout of a buffer design point.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("tables", help="sweep both devices at every condition of the specifications")
    command.add_argument("specifications", nargs="+", help="specification files, such as specs/trim_2p.toml")
    command.add_argument("--out", default="build/tables", help="folder of the tables (default build/tables)")
    command.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the cores this process may use)")
    command = commands.add_parser("plots", help="draw gm/ID, intrinsic gain and fT of both devices from the tables")
    command.add_argument("--tables", default="build/tables", help="folder of the tables (default build/tables)")
    command.add_argument("--out", default="doc/tables", help="folder of the figures (default doc/tables)")
    command = commands.add_parser("size", help="size a buffer for a specification from the device tables")
    sizing_arguments(command, "designs", "folder of the design point")
    command = commands.add_parser("predictions", help="simulate a design point's schematic and compare it with its predictions")
    command.add_argument("design", help="design point, such as designs/trim_2p_miller.json")
    command.add_argument("--out", default="build/predictions", help="folder of the runs and the report (default build/predictions)")
    command.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the cores this process may use)")
    command = commands.add_parser("prediction-test", help="size afresh and compare the predictions with the schematic benches")
    sizing_arguments(command, "build/predictions", "folder of the design, runs and report")
    command = commands.add_parser("offset-shares", help="divide the offset variance between the input pair, the load mirror and the rest")
    command.add_argument("design", help="design point, such as designs/trim_2p_miller.json")
    command.add_argument("--samples", type=int, default=200, help="mismatch seeds per variant (default 200)")
    command.add_argument("--out", default="build/offset_shares", help="folder of the runs and the report (default build/offset_shares)")
    command.add_argument("--jobs", type=int, default=1, help="ngspice runs at once (default 1)")
    command = commands.add_parser("crossings", help="write every corner of a specification at the other crossings of the passives")
    command.add_argument("specification", help="specification file, such as specs/trim_2p.toml")
    command.add_argument("--out", required=True, help="TOML file of the corners, such as signoff/trim_2p_crossings.toml")
    command = commands.add_parser("bench", help="run one bench of a design on its schematic at every corner")
    command.add_argument("design", help="design point, such as designs/trim_2p_folded.json")
    command.add_argument("bench", help=f"bench name, one of {', '.join(benches.BENCHES)}")
    command.add_argument("--corner", default=None, help="one corner of the specification (default every corner)")
    command.add_argument("--out", default="build/bench", help="folder of the runs (default build/bench)")
    command.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the cores this process may use)")
    command = commands.add_parser("attempt", help="search the Miller buffer with one range widened, over every count within the iq row")
    command.add_argument("specification", help="specification file, such as specs/trim_2p.toml")
    command.add_argument("attempt", choices=tuple(attempts.ATTEMPTS), help="which range is widened")
    command.add_argument("--out", default="build/attempts", help="folder of the attempt's JSON (default build/attempts)")
    command.add_argument("--tables", default="build/tables", help="folder of the tables (default build/tables)")
    command.add_argument("--jobs", type=int, default=None, help="candidates at once (default: the cores this process may use)")
    command = commands.add_parser("knee", help="VGS - VDSsat of a diode-connected sg13_lv_nmos at several lengths")
    command.add_argument("specification", help="specification file, such as specs/trim_2p.toml")
    command.add_argument("--corner", required=True, help="corner of the specification, such as ff_hot")
    command.add_argument("--width", type=float, default=0.3, help="finger width in um (default 0.3)")
    command.add_argument("--lengths", required=True, help="lengths in um, separated by commas")
    command.add_argument("--current", type=float, default=50e-9, help="diode current in A (default 50e-9)")
    command.add_argument("--out", default="build/knee", help="folder of the run (default build/knee)")
    command = commands.add_parser("extraction-loss", help="compare the sign-off's loop crossing and phase margin with the Miller sizer's prediction")
    command.add_argument("design", help="Miller design point the values were signed off on, such as designs/trim_2p_miller.json")
    command.add_argument("values", help="values.csv that signoff left, with rows ugb and phase_margin")
    command.add_argument("--tables", default="build/tables", help="folder of the tables (default build/tables)")
    command.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the cores this process may use)")
    for name, about in (("netlist", "write the cell's subcircuit"), ("benches", "write the bench decks"),
                        ("layout", "draw the GDS with KLayout"), ("build", "netlist, benches and layout")):
        command = commands.add_parser(name, help=about)
        command.add_argument("design", help="design point, such as designs/trim_2p_miller.json")
        command.add_argument("--cells", default="cells", help="folder of the subcircuit (default cells)")
        command.add_argument("--benches", default="benches", help="folder of the bench decks (default benches)")
        command.add_argument("--gds", default="build/gds", help="folder of the layout (default build/gds)")
    args = parser.parse_args(argv)

    try:
        if args.command == "tables":
            return build_tables(args)
        if args.command == "plots":
            return draw_plots(args)
        if args.command == "size":
            size_design(args)
            return 0
        if args.command == "predictions":
            return check_predictions(args)
        if args.command == "prediction-test":
            return prediction_test(args)
        if args.command == "offset-shares":
            return divide_offset(args)
        if args.command == "crossings":
            return write_crossings(args)
        if args.command == "bench":
            return run_bench(args)
        if args.command == "extraction-loss":
            return extraction_loss_of(args)
        if args.command == "attempt":
            return attempts.main(args.specification, args.attempt, args.tables, args.out, worker_count(args.jobs))
        if args.command == "knee":
            return attempts.knee_main(args.specification, args.corner, args.width, knee_lengths(args.lengths), args.current, args.out)
        return build_views(args)
    except (DesignError, SpecError, SimulationError, tables.TableError, miller.SizingError, extraction_loss.LossError,
            attempts.AttemptError) as error:
        print(f"bowbuffer-sizer: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
