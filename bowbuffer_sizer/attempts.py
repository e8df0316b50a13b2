import json
import tempfile
from dataclasses import replace
from pathlib import Path

from . import miller, simulate, spec, tables

# Each attempt changes the ranges of the committed search that it names. The mirror attempts try only
# the new mirrors, because the committed run gives the figures of the committed ones.
SECOND_STAGE_STEP_UM = 0.1
ATTEMPTS = {
    "committed": (miller.RANGES, "mirror", "the committed ranges"),
    "mirror_fingers": (replace(miller.RANGES, mirror_fingers=(2, 3)), "mirror",
                       "the load mirror has 2 or 3 fingers of 0.3 um"),
    "mirror_length": (replace(miller.RANGES, mirror_length_um=(14.0, 20.0)), "mirror",
                      "the load mirror is 14 or 20 um long"),
    "mirror_past_knee": (replace(miller.RANGES, mirror_length_um=(28.0,)), "mirror",
                         "the load mirror is 28 um long, where its diode is past its knee at ff_hot"),
    "mirror_common_centroid": (replace(miller.RANGES, mirror_units=(2,), mirror_length_um=(10.0, 14.0, 20.0, 28.0)), "mirror",
                               "the load mirror has two units a side, for a common-centroid layout, 10 to 28 um long"),
    "mirror_common_centroid_narrow": (replace(miller.RANGES, mirror_units=(2,), mirror_finger_um=(0.15,), mirror_length_um=(10.0,)),
                                      "mirror", "the load mirror has two units a side of 0.15/10 um, with the W/L and gate area of one 0.3/10 um"),
    "second_stage_length": (replace(miller.RANGES, second_stage_length_um=tuple(
                                round(2.0 + SECOND_STAGE_STEP_UM * step, 1) for step in range(21))), "m6",
                            "m6 is 2.0 to 4.0 um long in 0.1 um steps"),
}


class AttemptError(Exception):
    pass


def _group(sizes, by):
    if by == "mirror":
        mirror = sizes.m3
        return f"m3/m4 {mirror.units} x {mirror.fingers} x {mirror.finger:g}/{mirror.length:g}"
    return f"m6 L {sizes.m6.length:g}"


def _summary(entry):
    sizes, with_margin, bare, tightest = entry
    worst, worst_at_limit = min(with_margin, key=with_margin.get), min(bare, key=bare.get)
    value = tightest["value"] * 1e3 if tightest["test"] == "vdsat" else tightest["value"]
    return {
        "bias_units": sizes.bias_units,
        "devices": {name: [device.finger, device.length, device.fingers, device.units] for name, device in sizes.mos().items()},
        "cc_side_um": sizes.cc_side,
        "rz_length_um": sizes.rz_length,
        "worst_row": worst,
        "worst_share": round(with_margin[worst], 4),
        "worst_row_at_limit": worst_at_limit,
        "worst_share_at_limit": round(bare[worst_at_limit], 4),
        "shares": {row: round(share, 4) for row, share in with_margin.items()},
        "shares_at_limit": {row: round(share, 4) for row, share in bare.items()},
        "headroom": {"device": tightest["device"], "test": tightest["test"],
                     "value": round(value, 2), "unit": "mV" if tightest["test"] == "vdsat" else "ratio",
                     "share": round(tightest["share"], 4), "corner": tightest["corner"], "case": tightest["case"]},
    }


def picks(tried, by):
    """Per group of candidates, the one of least worst shortfall and the one of most headroom, and among
    those that hold every row with margin the one of most headroom, and among those that keep the
    headroom margin the one of least worst shortfall."""
    groups = {}
    for entry in tried:
        groups.setdefault(_group(entry[0], by), []).append(entry)

    def shortfall(entry):
        return min(entry[1].values())

    def headroom(entry):
        return entry[3]["share"]

    found = {}
    for name, entries in sorted(groups.items()):
        holding = [entry for entry in entries if shortfall(entry) >= 0]
        keeping = [entry for entry in entries if headroom(entry) >= 0]
        found[name] = {
            "candidates": len(entries),
            "holding_rows": len(holding),
            "keeping_headroom": len(keeping),
            "least_shortfall": _summary(max(entries, key=shortfall)),
            "most_headroom": _summary(max(entries, key=headroom)),
            "rows_held_most_headroom": _summary(max(holding, key=headroom)) if holding else None,
            "headroom_kept_least_shortfall": _summary(max(keeping, key=shortfall)) if keeping else None,
        }
    return found


def run(specification_path, name, tables_folder, jobs=1):
    """One attempt: the search over every count within the iq row with the attempt's ranges, and its
    choice and per-group trade-off."""
    if name not in ATTEMPTS:
        raise AttemptError(f"no attempt named {name!r}; the attempts are {', '.join(ATTEMPTS)}")
    ranges, by, about = ATTEMPTS[name]
    specification = spec.load(specification_path)
    rows = {row.name: row for row in specification.rows}
    with tempfile.TemporaryDirectory(prefix="bowbuffer-attempt-") as scratch:
        conditions = miller.conditions_of(specification, tables_folder, scratch, jobs)
        sizes, tried = miller.search(conditions, rows, jobs, ranges=ranges, every_level=True)
    choice = next(entry for entry in tried if entry[0] == sizes)
    return {
        "attempt": name,
        "about": about,
        "specification": str(specification_path),
        "candidates": len(tried),
        "chosen": _summary(choice),
        "groups": picks(tried, by),
        "tried": [_summary(entry) for entry in tried],
    }


def _cell(summary):
    if summary is None:
        return "none"
    headroom = summary["headroom"]
    return (f"{summary['worst_row']} {100 * summary['worst_share']:+.1f} % of its target, "
            f"{summary['worst_row_at_limit']} {100 * summary['worst_share_at_limit']:+.1f} % of its limit, "
            f"{headroom['device']} {headroom['value']:+g} {headroom['unit']} at {headroom['corner']}")


def table(found):
    lines = [f"attempt {found['attempt']}: {found['about']}, {found['candidates']} candidates",
             "| Group | Candidates | Least shortfall | Most headroom | Rows held, most headroom | Headroom kept, least shortfall |",
             "|---|---|---|---|---|---|"]
    for name, group in found["groups"].items():
        cells = [_cell(group[key]) for key in ("least_shortfall", "most_headroom", "rows_held_most_headroom", "headroom_kept_least_shortfall")]
        lines.append(f"| {name} | {group['candidates']} ({group['holding_rows']} hold the rows, {group['keeping_headroom']} keep headroom) | "
                     + " | ".join(cells) + " |")
    lines.append(f"chosen: {_cell(found['chosen'])}")
    return "\n".join(lines)


def main(specification_path, name, tables_folder, out, jobs=1):
    found = run(specification_path, name, tables_folder, jobs)
    path = Path(out) / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(found, indent=1) + "\n")
    print(table(found))
    print(f"wrote {path}")
    return 0


# Mirror diode knee

KNEE_DEVICE = miller.NMOS


def knee_deck(width, lengths, current):
    lines = ["* mirror diode knee"]
    for index, length in enumerate(lengths):
        lines += [f"i{index} 0 d{index} {current:g}",
                  f"x{index} d{index} d{index} 0 0 {KNEE_DEVICE} w={width:g}u l={length:g}u ng=1"]
    lines += [".control", "op"]
    for index in range(len(lengths)):
        lines += [f"let vgs{index} = v(d{index})",
                  f"let vdss{index} = {tables._vector(KNEE_DEVICE, f'x{index}', 'vdss')}",
                  f"print vgs{index} vdss{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def knee(specification_path, corner_name, width, lengths, current, folder):
    """VGS - VDSsat in mV of a single diode-connected NMOS carrying current, at each length."""
    if not lengths or any(not length > 0 for length in lengths) or not width > 0 or not current > 0:
        raise AttemptError("the knee probe needs a positive width, current and at least one positive length")
    corner = spec.load(specification_path).corner(corner_name)
    values = simulate.run(knee_deck(width, lengths, current), corner, folder)
    found = []
    for index, length in enumerate(lengths):
        found.append((length, simulate.figure(values, f"vgs{index}"), simulate.figure(values, f"vdss{index}")))
    return found


def knee_main(specification_path, corner_name, width, lengths, current, folder):
    found = knee(specification_path, corner_name, width, lengths, current, folder)
    print(f"{KNEE_DEVICE} diode of {width:g} um carrying {current * 1e9:g} nA at {corner_name}")
    print("| L (um) | VGS (mV) | VDSsat (mV) | VGS - VDSsat (mV) |")
    print("|---|---|---|---|")
    for length, vgs, vdss in found:
        print(f"| {length:g} | {vgs * 1e3:.1f} | {vdss * 1e3:.1f} | {(vgs - vdss) * 1e3:+.1f} |")
    return 0
