import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from conftest import drain_errors, typical_condition

from bowbuffer_sizer import design, folded, miller, predictions, simulate, spec

ROOT = Path(__file__).resolve().parent.parent
SPECIFICATION = ROOT / "specs/trim_2p.toml"
DESIGN = ROOT / "designs/trim_2p_folded.json"

# Bare single stage: 8 tail units and 8 sink units, held fixed here so that no test searches
BARE_COUNTS = (8, 8, None)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    condition = typical_condition(tmp_path_factory.mktemp("passives"))
    corner = condition.corner.corner
    junctions = folded.measure_junctions([corner], tmp_path_factory.mktemp("junctions"))
    condition.corner.junction = junctions[(corner.process, corner.temp)]
    return condition


@pytest.fixture(scope="module")
def bare():
    return folded.base_sizes("bare", *BARE_COUNTS)


@pytest.fixture(scope="module")
def class_a():
    return folded.sizes_of(design.load(DESIGN))


def at_vcm(sizes, condition):
    params = condition.params
    return folded.operating_point(sizes, condition.corner, params["vcm"], params["ibias"])[0]


# Hand equations at tt

def test_crossing_of_the_bare_stage_is_gm1_over_cload(typical, bare):
    corner, cload = typical.corner, typical.params["cload"]
    devices = at_vcm(bare, typical)
    gm1 = devices["m1"].gm * bare.m1.units
    hand = gm1 / (2 * math.pi * cload)
    crossing = folded.crossing_figures(bare, devices, corner, cload)["ugb_khz"] * 1e3
    print(f"gm1 {gm1:.4g} S, CL {cload:.3g} F, by hand {hand / 1e3:.1f} kHz, crossing {crossing / 1e3:.1f} kHz")
    assert folded.unity_gain_estimate(gm1, cload) == hand
    assert crossing == pytest.approx(hand, rel=0.15)


def folding_node_capacitance(sizes, devices):
    # Cgs taken as Cgg - Cgd, as the loop network does
    m2, m4, m12 = devices["m2"], devices["m4"], devices["m12"]
    return m2.cgd * sizes.m2.units + m4.cgd + (m12.cgg - m12.cgd)


def test_folding_pole_by_hand(typical, bare):
    devices = at_vcm(bare, typical)
    m12 = devices["m12"]
    hand = (m12.gm + m12.gmb) / (2 * math.pi * folding_node_capacitance(bare, devices))
    found = folded.folding_pole(devices, bare)
    print(f"folding pole by hand {hand / 1e6:.2f} MHz, folding_pole {found / 1e6:.2f} MHz")
    assert found == pytest.approx(hand, rel=1e-6)

    doubled = {**devices, "m12": replace(m12, gm=2 * m12.gm, gmb=2 * m12.gmb)}
    assert folded.folding_pole(doubled, bare) == pytest.approx(2 * found, rel=1e-6)


def cascode_current_gain(sizes, devices, frequencies):
    """Current that reaches out through m12 per ampere driven into fold_b, with out at AC ground."""
    conductance, capacitance, out = folded.loop_matrices(sizes, devices, 0.0)
    size = conductance.shape[0]
    fold = folded.NODES[sizes.output].index("fold_b")
    kept = [node for node in range(size) if node != out]
    source = np.zeros(len(kept))
    source[kept.index(fold)] = 1.0
    found = []
    for frequency in frequencies:
        matrix = conductance[:, :size] + 2j * math.pi * frequency * capacitance[:, :size]
        voltages = np.linalg.solve(matrix[np.ix_(kept, kept)], source)
        found.append(matrix[out, kept] @ voltages)
    return np.abs(found)


def test_loop_network_puts_the_folding_pole_at_fold_b(typical, bare):
    # The sinks' and the cascode's gds raise the pole a few per cent above (gm12 + gmb12) / C.
    devices = at_vcm(bare, typical)
    pole = folded.folding_pole(devices, bare)
    frequencies = pole * np.logspace(-3, 2, 501)
    gain = cascode_current_gain(bare, devices, frequencies)
    falling = gain[::-1] / gain[0]
    corner = float(np.interp(1 / math.sqrt(2), falling, frequencies[::-1]))
    print(f"cascode current gain {gain[0]:.4f} at DC, -3 dB at {corner / 1e6:.2f} MHz, folding_pole {pole / 1e6:.2f} MHz")
    assert corner == pytest.approx(pole, rel=0.15)


def test_dc_gain_is_gm1_into_the_cascoded_resistance(typical, bare):
    # The loop also holds m16's drain junction, 0.08 pS at 27 C against about 3 nS of cascoded output
    # conductance, so the hand figure leaves it out.
    corner, cload = typical.corner, typical.params["cload"]
    devices = at_vcm(bare, typical)
    m1, m2, m4, m12, m14, m16 = (devices[name] for name in ("m1", "m2", "m4", "m12", "m14", "m16"))
    up = (m16.gm + m16.gmb) / m16.gds / m14.gds
    down = (m12.gm + m12.gmb) / m12.gds / (m4.gds + m2.gds * bare.m2.units)
    hand = m1.gm * bare.m1.units * up * down / (up + down)
    hand_db = 20 * math.log10(hand)
    loop_db = folded.crossing_figures(bare, devices, corner, cload)["gain_db"]
    estimate_db = 20 * math.log10(folded.output_gain(devices, bare))
    junction = corner.junction.conductance * bare.m16.width
    print(f"Rup {up / 1e9:.2f} Gohm, Rdown {down / 1e6:.1f} Mohm, by hand {hand_db:.2f} dB, "
          f"output_gain {estimate_db:.2f} dB, loop {loop_db:.2f} dB, m16 junction {junction * 1e12:.3f} pS")
    assert junction * up * down / (up + down) < 1e-3
    assert loop_db == pytest.approx(hand_db, abs=1.0)
    assert estimate_db == pytest.approx(hand_db, abs=0.01)


@pytest.mark.parametrize("output", ["bare", "class_a"])
def test_buffer_loop_is_negative_feedback(typical, bare, class_a, output):
    # T(0) positive real and a phase margin below 180 degrees
    sizes = bare if output == "bare" else class_a
    corner, cload = typical.corner, typical.params["cload"]
    devices = at_vcm(sizes, typical)
    at_dc = folded.loop_gain(sizes, devices, corner, cload)[0]
    figures = folded.crossing_figures(sizes, devices, corner, cload)
    print(f"{output}: T at {miller.FREQUENCIES[0]:g} Hz {at_dc:.4g}, phase margin {figures['pm_deg']:.1f} degrees")
    assert at_dc.real > 0
    assert abs(at_dc.imag) < 0.01 * abs(at_dc)
    assert 0 < figures["pm_deg"] < 180



def test_a_positive_loop_is_refused():
    gain = -np.ones(len(miller.FREQUENCIES), dtype=complex) * 1e3
    with pytest.raises(miller.SizingError, match="feeds back positively"):
        miller.loop_figures(gain)


# Headroom

MARGIN = 0.025


def biased(slack, vdsat=0.1):
    return miller.Bias(vgs=0.3, vds=vdsat + slack, vsb=0.0, id=1e-7, gm=2e-6, gds=1e-8, gmb=3e-7,
                       cgg=1e-14, cgd=1e-15, vdsat=vdsat, vth=0.2)


def test_headroom_just_below_the_margin_is_refused():
    with pytest.raises(miller.SizingError, match="m4 has VDS"):
        folded.headroom({"m4": biased(MARGIN - 0.010)}, MARGIN)


def test_headroom_just_above_the_margin_is_accepted():
    name, slack = folded.headroom({"m4": biased(MARGIN + 0.010)}, MARGIN)
    assert name == "m4"
    assert slack == pytest.approx(MARGIN + 0.010)


@pytest.mark.parametrize("order", [("m3", "m16"), ("m16", "m3")])
def test_headroom_returns_the_tightest_device(order):
    slacks = {"m3": 0.040, "m16": 0.060}
    devices = {name: biased(slacks[name]) for name in order}
    name, slack = folded.headroom(devices, MARGIN)
    assert name == "m3"
    assert slack == pytest.approx(0.040)


@pytest.mark.parametrize("order", [("m3", "m16"), ("m16", "m3")])
def test_headroom_refuses_on_the_tightest_device(order):
    slacks = {"m3": 0.060, "m16": MARGIN - 0.010}
    devices = {name: biased(slacks[name]) for name in order}
    with pytest.raises(miller.SizingError, match="m16 has VDS"):
        folded.headroom(devices, MARGIN)


@pytest.mark.parametrize("diode", folded.DIODES)
def test_diode_is_not_judged(diode):
    name, slack = folded.headroom({diode: biased(-0.050), "m4": biased(0.060)}, MARGIN)
    assert name == "m4"
    assert slack == pytest.approx(0.060)


@pytest.mark.parametrize("vds, vdsat", [(0.3, math.nan), (math.inf, 0.1), (math.nan, 0.1)],
                         ids=["nan_vdsat", "infinite_vds", "nan_vds"])
def test_headroom_refuses_a_non_finite_slack(vds, vdsat):
    devices = {"m4": biased(0.060), "m12": replace(biased(0.0), vds=vds, vdsat=vdsat)}
    with pytest.raises(miller.SizingError, match="m12 has no finite"):
        folded.headroom(devices, MARGIN)


@pytest.mark.parametrize("devices", [{}, {"m13": biased(0.060), "m23": biased(0.060)}], ids=["empty", "diodes_only"])
def test_headroom_refuses_nothing_to_judge(devices):
    with pytest.raises(miller.SizingError, match="no device to judge"):
        folded.headroom(devices, MARGIN)


# Fine ladder load

@pytest.mark.parametrize("resistance, tracking, expected", [
    (400e3, 0.0, 12.5e-3 / (2.5 + 2)),
    (400e3, 0.5e-3, 12.5e-3 / (2.5 + 2) + 0.5e-3),
    (1e6, 0.0, 12.5e-3 / (1 + 2)),
])
def test_fine_load_error_by_hand(resistance, tracking, expected):
    assert folded.fine_load_error(resistance, tracking) == pytest.approx(expected, rel=1e-9)


# Headroom against ngspice

@pytest.mark.parametrize("end", ["vin_lo", "vin_hi"])
def test_headroom_drain_voltages_agree_with_ngspice(tmp_path, end):
    # ff_cold is where m16 has the least headroom. The op bench is run with its input moved to the end of
    # the range, and every instance's VDS is compared with the design point's headroom entry.
    point = design.load(DESIGN)
    corner = spec.load(SPECIFICATION).corner("ff_cold")
    moved = replace(corner, params={**corner.params, "vcm": corner.params[end]})
    values = simulate.run(predictions.probed_op_deck(point), moved, tmp_path, [ROOT / "cells/trim_2p_folded.spice"])
    entries = json.loads(DESIGN.read_text())["predictions"]["corners"]["ff_cold"]["headroom"][end]

    errors = drain_errors(point, values, entries)
    largest = max(errors, key=lambda name: abs(errors[name]))
    print(f"{end}: largest VDS error {errors[largest] * 1e3:+.2f} mV on {largest}")
    assert len(errors) == 20
    assert abs(errors[largest]) < 5e-3


# Drain junction

def test_drain_junction_at_ff(tmp_path):
    specification = spec.load(SPECIFICATION)
    corners = [specification.corner(name) for name in ("ff_hot", "ff_cold")]
    found = folded.measure_junctions(corners, tmp_path)
    hot, cold = found[("ff", 125.0)], found[("ff", -40.0)]
    print(f"ff 125 C {hot.conductance * 1e12:.4g} pS/um {hot.current * 1e12:.4g} pA/um, "
          f"ff -40 C {cold.conductance * 1e12:.4g} pS/um")
    assert 10e-12 < hot.conductance < 1e-9
    assert 0 <= cold.conductance <= hot.conductance / 1000


@pytest.mark.parametrize("printed, message", [
    ("", "printed no current"),
    ("current = 4.16e-11\n", "printed no conductance"),
    ("current = 4.16e-11\nconductance = -1.07e-10\n", "reverse-biased junction cannot"),
    ("current = -4.16e-11\nconductance = 1.07e-10\n", "reverse-biased junction cannot"),
], ids=["nothing", "no_conductance", "negative_conductance", "negative_current"])
def test_garbled_junction_run_fails(tmp_path, monkeypatch, printed, message):
    monkeypatch.setattr(simulate, "ngspice", lambda folder, deck="deck.sp": printed)
    corner = spec.load(SPECIFICATION).corner("ff_hot")
    with pytest.raises(simulate.SimulationError, match=message):
        folded.measure_junctions([corner], tmp_path)
