import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from . import benches, netlist
from .design import DesignError, load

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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bowbuffer-sizer", description="Netlist, benches and layout of a buffer design point.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, about in (("netlist", "write the cell's subcircuit"), ("benches", "write the bench decks"),
                        ("layout", "draw the GDS with KLayout"), ("build", "netlist, benches and layout")):
        command = commands.add_parser(name, help=about)
        command.add_argument("design", help="design point, such as designs/trim_2p_miller.json")
        command.add_argument("--cells", default="cells", help="folder of the subcircuit (default cells)")
        command.add_argument("--benches", default="benches", help="folder of the bench decks (default benches)")
        command.add_argument("--gds", default="build/gds", help="folder of the layout (default build/gds)")
    args = parser.parse_args(argv)

    try:
        design = load(args.design)
        written = []
        if args.command in ("netlist", "build"):
            written += write_netlist(design, args.cells)
        if args.command in ("benches", "build"):
            written += benches.write_all(design, args.benches)
        if args.command in ("layout", "build"):
            written += write_layout(design, args.gds)
    except DesignError as error:
        print(f"bowbuffer-sizer: {error}", file=sys.stderr)
        return 2
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
