import dataclasses
import math
import re
import tomllib
from pathlib import Path

import pytest

from bowbuffer_sizer import simulate, spec
from bowbuffer_sizer.design import load
from bowbuffer_sizer.topology import MOS_MODELS

ROOT = Path(__file__).resolve().parent.parent
CELL = "trim_2p_miller"
NETLIST = ROOT / "cells" / f"{CELL}.spice"
DESIGN = ROOT / "designs" / f"{CELL}.json"
TT = spec.corner(ROOT / "specs" / "trim_2p.toml", "tt")

MOS_PINS = ("drain", "gate", "source", "bulk")
SHIFTS_MV = pytest.mark.parametrize("shift_mv", [2.0, -2.0], ids=["plus_2mv", "minus_2mv"])


def bench(name):
    return (ROOT / "benches" / f"{CELL}_{name}.sp").read_text()


def edit(text, old, new):
    # Every edit must hit exactly once, so that a bench whose text has changed
    # stops the test instead of running unedited.
    found = text.count(old)
    if found != 1:
        raise AssertionError(f"expected one {old!r} in the deck, found {found}")
    return text.replace(old, new)


def simulate_deck(text, folder, netlists=(NETLIST,)):
    return simulate.run(text, TT, folder, netlists=[str(path) for path in netlists])


def table(path):
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    names, rows = lines[0], [[float(cell) for cell in line] for line in lines[1:]]
    if len(rows) < 10 or any(len(row) != len(names) or not all(map(math.isfinite, row)) for row in rows):
        raise AssertionError(f"{path} is short or garbled")
    return {name: [row[column] for row in rows] for column, name in enumerate(names)}


def write_table(vectors, file):
    return f"set wr_singlescale\nset wr_vecnames\nwrdata {file} {' '.join(vectors)}\n"


def probe_deck(loop):
    vectors = "let probe_re = real(loop_gain)\nlet probe_im = imag(loop_gain)\n"
    return edit(loop, "print pm_deg\n", "print pm_deg\n" + vectors + write_table(["probe_re", "probe_im"], "probe.txt"))


def complex_table(path, real, imaginary):
    columns = table(path)
    return columns["frequency"], [complex(a, b) for a, b in zip(columns[real], columns[imaginary])]


def crossing(frequencies, values, level):
    """Frequency where values first fall through level, interpolated in log frequency."""
    for index in range(1, len(frequencies)):
        if values[index - 1] >= level > values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            return math.exp(low + fraction * (high - low)), index, fraction
    raise AssertionError(f"the response never falls through {level}")


def unwrapped_degrees(values):
    phases = []
    for value in values:
        phase = math.degrees(math.atan2(value.imag, value.real))
        if phases:
            phase -= 360 * round((phase - phases[-1]) / 360)
        phases.append(phase)
    return phases


def db(values):
    return [20 * math.log10(abs(value)) for value in values]


def probed_subcircuit(text):
    """Copy of the cell with a 0 V source in every pin that the cell ties to vdd."""
    lines, branches, inside = [], [], False
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            inside = True
        elif tokens and tokens[0].lower() == ".ends":
            inside = False
        elif inside and tokens and tokens[0][0] in "xX":
            split = next(index for index, token in enumerate(tokens) if "=" in token)
            model = tokens[split - 1]
            for position in range(1, split - 1):
                if tokens[position] != "vdd":
                    continue
                pin = MOS_PINS[position - 1] if model in MOS_MODELS else f"pin{position}"
                name = f"{tokens[0]}_{pin}".lower()
                tokens[position] = f"vdd_{name}"
                lines.append(f"vsense_{name} vdd vdd_{name} 0")
                branches.append(name)
            line = " ".join(tokens)
        lines.append(line)
    return "\n".join(lines) + "\n", branches


def shifted(text, shift_mv):
    old = f"xdut vdd 0 ibias inp out out {CELL}"
    return edit(text, old, f"vshift inp_cell inp {shift_mv:g}m\n" + old.replace(" inp ", " inp_cell "))


def test_iq_equals_sum_of_vdd_branches(tmp_path, record_property):
    subcircuit, branches = probed_subcircuit(NETLIST.read_text())
    (tmp_path / "probed.spice").write_text(subcircuit)
    sources = [f"x{device.name}_source" for device in load(DESIGN).devices if device.nets[1:3] == ("ibias", "vdd")]
    assert len(sources) == 3 and set(sources) <= set(branches)

    prints = "".join(f"let branch_{name} = i(v.xdut.vsense_{name}) * 1e6\nprint branch_{name}\n" for name in branches)
    deck = edit(bench("op"), "print iq_ua\n", "print iq_ua\n" + prints)
    values = simulate_deck(deck, tmp_path / "op", netlists=[tmp_path / "probed.spice"])

    currents = {name: simulate.figure(values, f"branch_{name}") for name in branches}
    iq = simulate.figure(values, "iq_ua")
    for name in sources:
        record_property(name, currents[name])
    record_property("iq_ua", iq)
    record_property("branch_sum_ua", sum(currents.values()))
    assert iq == pytest.approx(sum(currents.values()), rel=0.01)


def test_iq_matches_unit_arithmetic(tmp_path, record_property):
    design = load(DESIGN)

    # Mirror ratios from the drawn sizes
    sources = [device for device in design.devices if device.nets[1:3] == ("ibias", "vdd")]
    diode = design.device("mb")
    units = sum((device.w * device.units / device.l) / (diode.w * diode.units / diode.l) for device in sources)
    expected_ua = design.raw["currents_na"]["reference"] * units / 1000

    iq = simulate.figure(simulate_deck(bench("op"), tmp_path / "op"), "iq_ua")
    record_property("units", units)
    record_property("expected_ua", expected_ua)
    record_property("iq_ua", iq)
    currents = design.raw["currents_na"]
    assert units == pytest.approx(sum(currents.values()) / currents["reference"])
    assert iq == pytest.approx(expected_ua, rel=0.05)


# With only a gate on inn the current injection barely moves T, so a wrong sign in the
# current ratio would pass. The loaded case puts a second cload on the inn side of the
# probe, and on out in the closed loop, to make that half of the probe count.
@pytest.mark.parametrize("inn_load", [False, True], ids=["bench", "loaded_inn"])
def test_probe_gain_predicts_closed_loop(tmp_path, record_property, inn_load):
    loop = bench("loop")
    sweep = re.search(r"(?m)^ac .*$", loop).group(0)
    if inn_load:
        loop = edit(loop, "vprobe inn out", "cinn inn 0 {cload}\nvprobe inn out")

    # Probe's T as the bench forms it
    simulate.figure(simulate_deck(probe_deck(loop), tmp_path / "probe"), "pm_deg")
    frequencies, gain = complex_table(tmp_path / "probe" / "probe.txt", "probe_re", "probe_im")
    predicted = [value / (1 + value) for value in gain]

    # Buffer without the probe
    closed = edit(loop, "vinput inp 0 {vcm}", "vinput inp 0 dc {vcm} ac 1")
    closed = edit(closed, "vprobe inn out dc 0 ac 1\n", "")
    closed = edit(closed, "iprobe 0 out dc 0 ac 0\n", "")
    closed = edit(closed, f"inp inn out {CELL}", f"inp out out {CELL}")
    closed = closed.replace("cinn inn 0", "cinn out 0")
    closed = closed[:closed.index(".control")] + (
        f".control\n{sweep}\nlet closed_re = real(v(out))\nlet closed_im = imag(v(out))\n"
        + write_table(["closed_re", "closed_im"], "closed.txt") + ".endc\n.end\n")
    simulate_deck(closed, tmp_path / "closed")
    closed_frequencies, response = complex_table(tmp_path / "closed" / "closed.txt", "closed_re", "closed_im")
    assert closed_frequencies == frequencies

    # Bandwidth and peaking of both
    figures = {}
    for label, values in (("predicted", predicted), ("closed", response)):
        levels = db(values)
        figures[f"{label}_f3db_khz"] = crossing(frequencies, levels, levels[0] - 3)[0] / 1000
        figures[f"{label}_peaking_db"] = max(levels) - levels[0]
    for name, value in figures.items():
        record_property(name, value)
    assert figures["predicted_f3db_khz"] == pytest.approx(figures["closed_f3db_khz"], rel=0.02)
    assert figures["predicted_peaking_db"] == pytest.approx(figures["closed_peaking_db"], abs=0.2)


def test_ugb_and_pm_match_probe_gain(tmp_path, record_property):
    values = simulate_deck(probe_deck(bench("loop")), tmp_path / "loop")
    gain_db, ugb_khz, pm_deg = simulate.figure(values, "gain_db"), simulate.figure(values, "ugb_khz"), simulate.figure(values, "pm_deg")

    # Gain at 0.1 Hz
    frequencies, gain = complex_table(tmp_path / "loop" / "probe.txt", "probe_re", "probe_im")
    levels = db(gain)
    index = next(index for index, frequency in enumerate(frequencies) if frequency >= 0.1)
    fraction = math.log(0.1 / frequencies[index - 1]) / math.log(frequencies[index] / frequencies[index - 1])
    low_gain_db = levels[index - 1] + fraction * (levels[index] - levels[index - 1])

    # Unity crossing of |T| and the phase there
    magnitudes = [math.log(abs(value)) for value in gain]
    ugb_hz, index, fraction = crossing(frequencies, magnitudes, 0.0)
    phases = unwrapped_degrees(gain)
    margin = 180 + phases[index - 1] + fraction * (phases[index] - phases[index - 1])

    record_property("gain_db", gain_db)
    record_property("own_gain_db", low_gain_db)
    record_property("ugb_khz", ugb_khz)
    record_property("own_ugb_khz", ugb_hz / 1000)
    record_property("pm_deg", pm_deg)
    record_property("own_pm_deg", margin)
    assert gain_db == pytest.approx(low_gain_db, abs=0.1)
    assert ugb_khz == pytest.approx(ugb_hz / 1000, rel=0.01)
    assert pm_deg == pytest.approx(margin, rel=0.01)


@SHIFTS_MV
def test_offset_follows_shift_at_inp(tmp_path, record_property, shift_mv):
    plain = simulate.figure(simulate_deck(bench("offset"), tmp_path / "plain"), "vos_mv")
    moved = simulate.figure(simulate_deck(shifted(bench("offset"), shift_mv), tmp_path / "shifted"), "vos_mv")
    record_property("vos_mv", plain)
    record_property("change_mv", moved - plain)
    assert moved - plain == pytest.approx(shift_mv, rel=0.02)


@SHIFTS_MV
def test_tracking_ends_follow_shift_at_inp(tmp_path, record_property, shift_mv):
    plain = simulate_deck(bench("track"), tmp_path / "plain")
    moved = simulate_deck(shifted(bench("track"), shift_mv), tmp_path / "shifted")
    for name in ("err_lo_mv", "err_hi_mv"):
        change = simulate.figure(moved, name) - simulate.figure(plain, name)
        record_property(name, simulate.figure(plain, name))
        record_property(f"{name}_change", change)
        assert change == pytest.approx(shift_mv, rel=0.02), name

    # With -2 mV the error is negative over the whole sweep, so a largest signed error
    # in place of the largest magnitude would read negative here.
    ends = [abs(simulate.figure(moved, name)) for name in ("err_lo_mv", "err_hi_mv")]
    assert simulate.figure(moved, "err_mv") == pytest.approx(max(ends), rel=0.02)


def test_track_figures_match_own_reading(tmp_path, record_property):
    track = bench("track")
    vectors = "let vout_v = v(out)\nlet vin_v = v(inp)\n" + write_table(["vout_v", "vin_v"], "sweep.txt")
    values = simulate_deck(edit(track, ".endc\n", vectors + ".endc\n"), tmp_path / "track")

    # Largest error over the sweep
    columns = table(tmp_path / "track" / "sweep.txt")
    largest_mv = max(abs(vout - vin) * 1000 for vout, vin in zip(columns["vout_v"], columns["vin_v"]))
    record_property("err_mv", simulate.figure(values, "err_mv"))
    record_property("own_err_mv", largest_mv)
    assert simulate.figure(values, "err_mv") == pytest.approx(largest_mv, rel=0.01)

    # Each end from an op at that input
    # The op decks take the track bench's .options line, so both solve to the same tolerances.
    options = re.search(r"(?m)^\.options .*\n", track).group(0)
    for name, level in (("err_lo_mv", "vin_lo"), ("err_hi_mv", "vin_hi")):
        deck = edit(bench("offset"), "vinput inp 0 {vcm}", f"vinput inp 0 {{{level}}}")
        deck = edit(deck, "\nvsupply", f"\n{options}vsupply")
        end_mv = simulate.figure(simulate_deck(deck, tmp_path / level), "vos_mv")
        record_property(name, simulate.figure(values, name))
        record_property(f"op_{name}", end_mv)
        assert simulate.figure(values, name) == pytest.approx(end_mv, abs=0.005), name


def test_noise_total_matches_spectrum(tmp_path, record_property):
    deck = edit(bench("noise"), "print vn_uv\n", "print vn_uv\nsetplot noise1\n" + write_table(["onoise_spectrum"], "spectrum.txt"))
    vn_uv = simulate.figure(simulate_deck(deck, tmp_path / "noise"), "vn_uv")
    columns = table(tmp_path / "noise" / "spectrum.txt")
    frequencies, density = columns["frequency"], columns["onoise_spectrum"]
    assert frequencies[0] == pytest.approx(1) and frequencies[-1] == pytest.approx(1e7)

    # Trapezoid of S^2 f over ln f
    power = sum(
        (density[index] ** 2 * frequencies[index] + density[index - 1] ** 2 * frequencies[index - 1]) / 2
        * math.log(frequencies[index] / frequencies[index - 1])
        for index in range(1, len(frequencies))
    )
    record_property("vn_uv", vn_uv)
    record_property("own_vn_uv", 1e6 * math.sqrt(power))
    assert vn_uv == pytest.approx(1e6 * math.sqrt(power), rel=0.03)



def configured_row(name):
    rows = tomllib.loads((ROOT / "signoff" / f"{CELL}.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)


def test_reference_gain_matches_two_op_runs(tmp_path, record_property):
    gain = simulate.figure(simulate_deck(bench("reference"), tmp_path / "reference"), "gain")
    at_reference = simulate.figure(simulate_deck(bench("op"), tmp_path / "op"), "iq_ua")
    stepped = edit(bench("op"), "ireference ibias 0 {ibias}", "ireference ibias 0 {ibias * 1.1}")
    at_step = simulate.figure(simulate_deck(stepped, tmp_path / "stepped"), "iq_ua")
    own = (at_step - at_reference) * 1e-6 / (0.1 * spec.spice_number(TT.params["ibias"]))

    record_property("gain", gain)
    record_property("own_gain", own)
    assert gain == pytest.approx(own, rel=1e-3)


def held_tail(text, volts):
    """Copy of the cell with m5's gate held at a fixed voltage below vdd, so that the tail keeps a current but
    no longer follows ibias."""
    return edit(text, "xm5 tail ibias vdd vdd", f"vheld held vdd {-volts:.5f}\nxm5 tail held vdd vdd")


# A floating tail gate that settles at its own bias leaves iq inside the window, and only the reference gain
# sees it. The gate is held at mb's predicted source-gate voltage at tt.
def test_tail_gate_held_at_its_bias_is_caught_by_the_gain_alone(tmp_path, record_property):
    gate = load(DESIGN).raw["predictions"]["corners"]["tt"]["devices"]["mb"]["vgs"]
    (tmp_path / "held.spice").write_text(held_tail(NETLIST.read_text(), gate))
    netlists = [tmp_path / "held.spice"]
    iq = simulate.figure(simulate_deck(bench("op"), tmp_path / "op", netlists), "iq_ua")
    gain = simulate.figure(simulate_deck(bench("reference"), tmp_path / "reference", netlists), "gain")

    window, bounds = configured_row("iq_window"), configured_row("reference_gain")
    record_property("iq_ua", iq)
    record_property("gain", gain)
    assert window["min"] <= iq <= window["max"]
    assert gain < bounds["min"]

    # Without the tail's ratio the gain is mb's own 1 and m7's ratio to mb.
    point = load(DESIGN)
    others = 1 + point.device("m7").fingers / point.device("mb").fingers
    assert gain == pytest.approx(others, rel=0.02)


def test_reference_bench_without_a_reference_current_fails(tmp_path):
    unfed = dataclasses.replace(TT, params={**TT.params, "ibias": 0})
    folder = tmp_path / "reference"
    with pytest.raises(simulate.SimulationError, match=rf"^ngspice failed in {re.escape(str(folder))}: Error$"):
        simulate.run(bench("reference"), unfed, folder, [str(NETLIST)])

    # The error keeps only the first word of ngspice's message, so the log must show the divide by the zero step.
    log = (folder / "deck.log").read_text()
    assert ("Error: argument out of range for divide\n"
            "  in term: (-i(vsupply) - op1.iq_reference) / op1.reference_step\n") in log
