import math
import re

from ..design import parse
from . import footprints, placement, runner

# The estimate and the drawn bounding box agree to the nm on the design point and on the four layout
# cases. The tolerance covers the design point's figure, which is rounded to four significant digits.
AREA_TOLERANCE = 0.01


class AreaError(Exception):
    pass


def miller_devices(entries):
    """The Miller buffer's devices from a design point's "devices" entries, read as design.load reads them."""
    data = {"cell": "estimate", "topology": "miller", "specification": "", "origin": "", "devices": entries}
    return {device.name: device for device in parse(data, "area estimate").devices}


def estimate_um2(entries):
    """The bounding box that the layout generator draws for these devices, from its own placement with the
    kit's cells in closed form."""
    return placement.plan(miller_devices(entries), footprints.CLOSED_FORMS).outline().area_um2()


def drawn_um2(gds):
    """The bounding-box area of a GDS's one top cell, read by KLayout."""
    try:
        status, output = runner.run("extent.py", {"gds": gds})
    except runner.KlayoutMissing as error:
        raise AreaError(str(error)) from None
    found = re.findall(r"(?m)^extent \S+ (\d+) (\d+) ([0-9.e-]+)$", output)
    if status != 0 or len(found) != 1 or re.search(r"(?m)^ERROR\b", output):
        raise AreaError(f"cannot read the extent of {gds}:\n{output.strip()[-1000:]}")
    width, height, unit = found[0]
    return int(width) * int(height) * float(unit) ** 2


def compare(estimate, drawn, tolerance=AREA_TOLERANCE):
    """(drawn - estimate) / estimate, refused when it is beyond the tolerance either way."""
    for name, value in (("estimate", estimate), ("drawn area", drawn)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise AreaError(f"the {name} must be a positive number of um2, not {value!r}")
    error = (drawn - estimate) / estimate
    if abs(error) > tolerance:
        raise AreaError(f"the drawn area {drawn:.1f} um2 is {100 * error:+.2f} % from the estimate {estimate:.1f} um2, "
                        f"beyond {100 * tolerance:g} %")
    return error
