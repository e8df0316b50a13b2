# The trim_2p_miller design point

designs/trim_2p_miller.json holds the first design point of the two-stage Miller buffer for specs/trim_2p.toml. It was written by hand, before the sizer exists, so that the netlist, the benches, the layout and the sign-off could be built end to end. The sizer will replace it.

## Circuit

A PMOS input pair with a PMOS tail feeds an NMOS mirror load. The second stage is an NMOS common source with a PMOS current source. A cap_cmim Miller capacitor in series with an rhigh nulling resistor compensates the loop. Every PMOS current is mirrored from the diode that the ibias pin sinks 50 nA from. The pair's bulk is on vdd, so all PMOS devices share one NWell.

| Device | Role | Model | W (um) | L (um) | Fingers | Units | Current |
|---|---|---|---|---|---|---|---|
| mb | bias diode | sg13_lv_pmos | 1.0 | 4.0 | 1 | 1 | 50 nA |
| m5 | tail source | sg13_lv_pmos | 2.0 | 4.0 | 2 | 1 | 100 nA |
| m7 | second-stage source | sg13_lv_pmos | 12.0 | 4.0 | 12 | 1 | 600 nA |
| m1, m2 | input pair | sg13_lv_pmos | 1.0 | 2.0 | 1 | 2 each | 50 nA a side |
| m3, m4 | load mirror | sg13_lv_nmos | 0.3 | 8.0 | 1 | 1 each | 50 nA |
| m6 | second stage | sg13_lv_nmos | 1.8 | 4.5 | 6 | 1 | 600 nA |
| cc | Miller capacitor | cap_cmim | 21 | 21 | | | |
| rz | nulling resistor | rhigh | 0.5 | 20 | | | |

The widths are the totals of one unit. The pair is drawn as four units in an ABBA row with a dummy at each end, and the mirror is interleaved between two dummies.

## How it was sized

The currents come from whole units of the 50 nA reference. The tail takes two units and the second stage twelve, so iq is about 0.76 µA against the 0.8 µA row. The iq row is set by mirror ratios and hardly moves over corners, so its 5 % of room is real.

The second pole decides the design. Its frequency follows gm6, and the unity crossing at the hot corners follows gm1/Cc, so the phase margin at a given bandwidth rests on gm6 alone. That is why most of the current goes to the second stage.

The DC gain rests on the first stage. The kit's sg13_lv_nmos has an intrinsic gain gm/gds of only 30 to 65 at these currents, nearly whatever its length, so the second stage gives no more than about 50. The first stage must therefore keep the mirror output m4 well in saturation. Its drain sits at the gate voltage of m6, and at ff_hot the NMOS threshold falls to about 0.07 V, so a weakly inverted m6 left m4 at 0.15 V and the gain below 60 dB in early sweeps. The mirror and m6 are therefore held in moderate inversion at the same current density. They also share the 0.3 µm finger width, because the narrow-width effect moved the gate voltage by about 25 mV between 0.3 µm and wide fingers. m6 is shorter than the mirror to keep the first-stage load small, and a little narrower than equal density, because the reverse short-channel effect raises the gate voltage of the shorter device.

The nulling resistor is set so that Rz·gm6 stays at or below 1 at every corner. rhigh falls with temperature while gm6 rises in the cold, so the product is highest at the cold corners (tests/test_nulling_resistor.py). Cc sets the crossing at the hot corners just above 200 kHz with about 4° of phase margin to spare.

The input pair has the least area that keeps σ well inside the 4 mV row, so that the pair carries the larger share of the offset. The mirror's share was read as about 1.2 mV from a run with a very wide pair. A quarter-width pair must then fail the offset row, and the halved Miller capacitor must fail the phase-margin row. Both faults are planted in the sign-off configuration.

The sizes, and the figures quoted in this section, come from exploratory sweeps of the schematic at all nine corners and from 40-sample Monte Carlo runs, made with scratch scripts that are not kept. The figures below come from the project's own benches only.

## Figures after extraction

The table is spec/table.md of `signoff run signoff/trim_2p_miller.toml` at commit 94f26c6, whose last line was SIGNOFF PASS. Every row is measured on the extracted netlist at the nine corners of the specification, and the offset row from 40 samples at each corner.

| Row | Limit | Worst | Where | Least | Greatest |
|---|---|---|---|---|---|
| iq | at most 0.8 µA | 0.759 µA | ff_hot | 0.754 | 0.759 |
| dc_gain | at least 60 dB | 62.1 dB | ff_hot | 62.1 | 76.4 |
| ugb | at least 200 kHz | 217.8 kHz | ff_hot | 217.8 | 362.0 |
| phase_margin | at least 55° | 59.2° | sf_hot | 59.2 | 62.9 |
| offset_sigma | at most 4 mV | 2.40 mV | ss_hot | 2.16 | 2.40 |
| tracking | at most 1 mV | 0.516 mV | ff_hot | 0.134 | 0.516 |
| iq_floor | at least 0.643 µA | 0.754 µA | ss_cold | 0.754 | 0.759 |
| fine_load_tracking | at most 1 mV | 0.580 mV | ff_hot | 0.145 | 0.580 |
| area (stretch) | at most 4000 µm² | 2034 µm² | bounding box | | |
| noise (stretch) | at most 150 µV | 254.6 µV | ss_hot | 179.3 | 254.6 |

The noise stretch row is missed. The integrated noise from 1 Hz is mostly flicker noise of small devices, and the input pair is kept small on purpose.

The same run planted four faults, and each was caught.

| Fault | Caught by | Figure under the fault |
|---|---|---|
| quarter_input_pair | offset_sigma | 5.82 mV at ss_hot, all nine corners outside |
| halved_miller_cap | phase_margin | 43.8° at sf_hot, all nine corners outside |
| open_tail_mirror_lvs | lvs | port ibias lacks one sg13_lv_pmos gate |
| open_tail_mirror_iq | iq_floor | 0.256 µA at ss_cold, two corners outside |

## Layout

The generator draws the PMOS region on top in one NWell with an ntap ring, and the NMOS region below with a ptap ring. The pair and the mirror sit at the right end of their rows next to the capacitor, and the nets mirror and first run on short Metal3 spines over their own devices. Moving them there raised the worst phase margin after extraction from 55.5° to 59.2°, because each of the two nets had carried about 35 fF of wiring before. The gate strap of the tail source is drawn by a step of its own, so that the fault patch cuts exactly that strap.
