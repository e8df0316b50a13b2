from pathlib import Path

from . import simulate

BENCHES = ("op", "loop", "offset", "track", "noise", "fine_load", "reference", "step")

# Figures that each bench prints, as the specification's rows name them.
FIGURES = {
    "op": ("iq_ua",),
    "loop": ("gain_db", "ugb_khz", "pm_deg"),
    "offset": ("vos_mv",),
    "track": ("err_mv", "err_lo_mv", "err_hi_mv"),
    "noise": ("vn_uv",),
    "fine_load": ("err_mv",),
    "reference": ("gain",),
    "step": ("settle_us", "overshoot_pct"),
}

# The reference bench raises ibias by this share of itself.
REFERENCE_STEP = 0.1

# The step bench raises inp by STEP_V at STEP_EDGE_US. The output's final value is its mean from
# STEP_FINAL_US to STEP_STOP_US, and the settling time is read to a band of SETTLING_SHARE of the step
# around it. The deck refuses a run whose output moves by more than a tenth of the band over that
# stretch, because it had not settled there. It runs at reltol 1e-6, because the band of 10 uV is 2.5e-5
# of the output's level, below what the default 1e-3 holds.
STEP_V = 0.01
SETTLING_SHARE = 1e-3
STEP_EDGE_US = 2
STEP_FINAL_US = 30
STEP_STOP_US = 40
STEP_TIME_NS = 10

_SUPPLY = """vsupply vdd 0 {{vdd}}
ireference ibias 0 {{ibias}}
cload out 0 {{cload}}"""

# The DC sweeps run at abstol 1e-14. At 1e-15 the folded cascode's sweep failed to converge at single
# points, and ngspice's transient fallback then returned a state that had not settled (first at vdd).
_TEXT = {
    "op": """* op bench of {cell}: quiescent current in the buffer connection, input at vcm
{supply}
vinput inp 0 {{vcm}}
xdut vdd 0 ibias inp out out {cell}

.control
op
let iq_ua = -i(vsupply) * 1e6
print iq_ua
.endc
.end
""",
    "loop": """* loop bench of {cell}: loop gain read with a Tian probe in the out-to-inn wire
{supply}
vinput inp 0 {{vcm}}
xdut vdd 0 ibias inp inn out {cell}
vprobe inn out dc 0 ac 1
iprobe 0 out dc 0 ac 0

.control
ac dec 40 0.01 100meg
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 0.01 100meg

* Middlebrook's double injection: T from the voltage and current ratios
let voltage_ratio = -ac1.v(out) / ac1.v(inn)
let into_inn = -i(vprobe)
let current_ratio = (1 - into_inn) / into_inn
let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_magnitude = mag(loop_gain)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)

meas ac gain_db find loop_db at=0.1
meas ac ugb_hz when loop_magnitude=1 fall=1
meas ac phase_at_ugb find loop_phase at=ugb_hz
let ugb_khz = ugb_hz / 1000
let pm_deg = 180 + phase_at_ugb
print ugb_khz
print pm_deg
.endc
.end
""",
    "offset": """* offset bench of {cell}: vout minus vin at vcm in the buffer connection
{supply}
vinput inp 0 {{vcm}}
xdut vdd 0 ibias inp out out {cell}

.control
op
let vos_mv = (v(out) - v(inp)) * 1000
print vos_mv
.endc
.end
""",
    "track": """* track bench of {cell}: vout minus vin with the input swept from vin_lo to vin_hi
.options reltol=1e-6 vntol=1e-9 abstol=1e-14
{supply}
vsweep sweep 0 0
binput inp 0 v = {{vin_lo}} + ({{vin_hi}} - {{vin_lo}}) * v(sweep)
xdut vdd 0 ibias inp out out {cell}

.control
dc vsweep 0 1 0.01
let error_mv = (v(out) - v(inp)) * 1000
let error_magnitude = abs(error_mv)
meas dc err_mv max error_magnitude
meas dc err_lo_mv find error_mv at=0
meas dc err_hi_mv find error_mv at=1
.endc
.end
""",
    "noise": """* noise bench of {cell}: output noise from 1 Hz to 10 MHz in the buffer connection
{supply}
vinput inp 0 dc {{vcm}} ac 1
xdut vdd 0 ibias inp out out {cell}

.control
noise v(out) vinput dec 20 1 10meg
setplot noise2
let vn_uv = onoise_total * 1e6
print vn_uv
.endc
.end
""",
    "fine_load": """* fine_load bench of {cell}: two buffers two coarse steps apart with the fine ladder between their outputs
* The fine ladder is 1 Mohm in total, and two coarse steps (12.5 mV) is the widest span that step I leaves.
.param fine_ladder_ohms = 1meg
.param fine_span = 12.5m
.options reltol=1e-6 vntol=1e-9 abstol=1e-14
vsupply vdd 0 {{vdd}}
ireference_low bias_low 0 {{ibias}}
ireference_high bias_high 0 {{ibias}}
vsweep sweep 0 0
binput_low in_low 0 v = {{vin_lo}} + ({{vin_hi}} - {{vin_lo}} - fine_span) * v(sweep)
binput_high in_high 0 v = v(in_low) + fine_span
xbuffer_low vdd 0 bias_low in_low out_low out_low {cell}
xbuffer_high vdd 0 bias_high in_high out_high out_high {cell}
rfine out_low out_high {{fine_ladder_ohms}}
cload_low out_low 0 {{cload}}
cload_high out_high 0 {{cload}}

.control
dc vsweep 0 1 0.05
let error_low = abs(v(out_low) - v(in_low)) * 1000
let error_high = abs(v(out_high) - v(in_high)) * 1000
meas dc worst_low max error_low
meas dc worst_high max error_high
let err_mv = max(worst_low, worst_high)
print err_mv
.endc
.end
""",
    "reference": """* reference bench of {cell}: gain of the supply current on the reference, d iq / d ibias from ibias to {step_ratio:g} ibias
{supply}
istep ibias 0 0
vinput inp 0 {{vcm}}
xdut vdd 0 ibias inp out out {cell}

.control
op
let iq_reference = -i(vsupply)
let reference_step = @ireference[dc] * {step:g}
alter istep dc = reference_step
op
let gain = (-i(vsupply) - op1.iq_reference) / op1.reference_step
print gain
.endc
.end
""",
    "step": """* step bench of {cell}: settling time to {share_pct:g} % of a {step_mv:g} mV step on inp from vcm in the buffer connection
.options reltol=1e-6 vntol=1e-9 abstol=1e-14
{supply}
vinput inp 0 pwl(0 {{vcm}} {edge:g}u {{vcm}} {edge_end:g}u {{vcm + {step_v:g}}})
xdut vdd 0 ibias inp out out {cell}

.control
tran {time_step:g}n {stop:g}u 0 {time_step:g}n
meas tran start_v avg v(out) from={before:g}u to={edge:g}u
meas tran final_v avg v(out) from={final:g}u to={stop:g}u
meas tran final_pp pp v(out) from={final:g}u to={stop:g}u
meas tran peak_v max v(out) from={edge:g}u to={stop:g}u

* The last crossing of the band's edge, after which the output stays inside
let deviation = abs(v(out) - final_v)
meas tran leaving_s when deviation={band:g} cross=last
let settle_us = leaving_s * 1e6 - {edge:g}
let overshoot_pct = 100 * (peak_v - final_v) / (final_v - start_v)
if final_pp > {settled:g}
  echo Error: the output moved by $&final_pp V over the final stretch and had not settled
else
  print settle_us
  print overshoot_pct
end
.endc
.end
""",
}


def deck(name, design, generator="bowbuffer_sizer.benches"):
    if name not in _TEXT:
        raise ValueError(f"unknown bench {name!r}; known: {', '.join(BENCHES)}")
    body = _TEXT[name].format(cell=design.cell, supply=_SUPPLY.format(), step=REFERENCE_STEP, step_ratio=1 + REFERENCE_STEP,
                              **_step_values())
    title, rest = body.split("\n", 1)
    return f"{title}; generated by {generator} from {design.path.as_posix()}\n{rest}"


def _step_values():
    band = SETTLING_SHARE * STEP_V
    return {"share_pct": SETTLING_SHARE * 100, "step_mv": STEP_V * 1e3, "step_v": STEP_V, "edge": STEP_EDGE_US,
            "edge_end": STEP_EDGE_US + 1e-3, "before": STEP_EDGE_US / 2, "final": STEP_FINAL_US, "stop": STEP_STOP_US,
            "time_step": STEP_TIME_NS, "band": band, "settled": band / 10}


def settling(values):
    """settle_us and overshoot_pct of a step run, refused unless the output settled between the edge and
    the final stretch."""
    settle, overshoot = (simulate.figure(values, name) for name in FIGURES["step"])
    latest = STEP_FINAL_US - STEP_EDGE_US
    if not 0 < settle < latest:
        raise simulate.SimulationError(f"settle_us {settle:g} is not between the edge and the final stretch, "
                                       f"0 to {latest:g} us after the edge")
    return settle, overshoot


def write_all(design, folder):
    folder = Path(folder)
    texts = {name: deck(name, design) for name in BENCHES}
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        path = folder / f"{design.cell}_{name}.sp"
        path.write_text(text)
        paths.append(path)
    return paths
