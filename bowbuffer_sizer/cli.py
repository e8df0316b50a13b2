import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from . import benches, netlist, tables
from .design import DesignError, load
from .simulate import SimulationError
from .spec import SpecError

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = Path(__file__).resolve().parent / "layout" / "generator.py"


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
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    command = ["klayout", "-zz", "-r", str(GENERATOR), "-rd", f"design={design.path}", "-rd", f"out={path}"]

    # The kit's PCell library writes fixed file names into the temporary folder while it loads,
    # and KLayout still exits 0 when two loads collide, so each run gets a folder of its own.
    with tempfile.TemporaryDirectory(prefix="bowbuffer-klayout-") as scratch:
        environment = dict(os.environ, PDK="ihp-sg13g2", KLAYOUT_PATH=str(kit / "libs.tech/klayout"), TMPDIR=scratch)
        try:
            done = subprocess.run(command, env=environment, capture_output=True, text=True)
        except FileNotFoundError:
            raise DesignError("klayout is not on PATH") from None
    output = done.stdout + done.stderr
    if done.returncode != 0 or not path.is_file() or re.search(r"(?m)^ERROR\b", output):
        raise DesignError(f"the layout generator failed for {design.path}:\n{output.strip()[-2000:]}")
    return [path]


def build_tables(args):
    written, runs, seconds, jobs = tables.build(args.specifications, args.out, args.jobs)
    for path in written:
        print(f"wrote {path}")
    print(f"tables: {runs} ngspice runs for {len(written)} tables in {seconds:.1f} s of wall time on {jobs} workers")
    return 0


def draw_plots(args):
    # matplotlib is needed by this command alone, and loading it slows every other command by half a second.
    from . import plots

    for path in plots.draw_all(args.tables, args.out):
        print(f"wrote {path}")
    return 0


def build_views(args):
    design = load(args.design)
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
        return build_views(args)
    except (DesignError, SpecError, SimulationError, tables.TableError) as error:
        print(f"bowbuffer-sizer: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
