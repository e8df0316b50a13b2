import os
import subprocess
import tempfile
from pathlib import Path


class KlayoutMissing(Exception):
    pass


def run(script, values):
    """klayout -zz on a script of this folder with -rd NAME=VALUE for each value; its exit code and output.

    The kit's PCell library writes fixed file names into the temporary folder while it loads, and KLayout
    still exits 0 when two loads collide, so each run gets a folder of its own."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    command = ["klayout", "-zz", "-r", str(Path(__file__).resolve().parent / script)]
    for name, value in values.items():
        command += ["-rd", f"{name}={value}"]
    with tempfile.TemporaryDirectory(prefix="bowbuffer-klayout-") as scratch:
        environment = dict(os.environ, PDK="ihp-sg13g2", KLAYOUT_PATH=str(kit / "libs.tech/klayout"), TMPDIR=scratch)
        try:
            done = subprocess.run(command, env=environment, capture_output=True, text=True)
        except FileNotFoundError:
            raise KlayoutMissing("klayout is not on PATH") from None
    return done.returncode, done.stdout + done.stderr
