# The folded-cascode buffer

trim_2p_folded is the second topology for specs/trim_2p.toml. It is a folded cascode with a class-A output stage, sized by bowbuffer_sizer.folded from the same device tables, specification reader and prediction test as the Miller buffer, and signed off on its schematic. Its layout belongs to the next release. The figures below name the runs that made them.

## Circuit

A PMOS pair with a PMOS tail folds into NMOS sinks. NMOS cascodes carry each branch up to a PMOS cascoded mirror, and the two cascodes meet at first. A PMOS common-source device drives out from first, against an NMOS current sink. Every current is mirrored from the 50 nA reference through the cell's own devices, and no ideal source is left in the cell.

| Device | Role | Nets (d g s b) |
|---|---|---|
| mb | bias diode fed by the ibias sink | ibias ibias vdd vdd |
| m5 | tail | tail ibias vdd vdd |
| m1, m2 | input pair, mirror side and output side | fold_a inn tail vdd, fold_b inp tail vdd |
| m3, m4 | folding sinks | fold_a and fold_b, gate bias_n |
| m11, m12 | NMOS cascodes | mirror and first, gate cascode_n, sources fold_a and fold_b |
| m13, m14 | top mirror, diode and output | top_a and top_b, gate top_a |
| m15, m16 | PMOS cascodes, diode and output | mirror and first, gate mirror, sources top_a and top_b |
| m20, m21 | NMOS reference leg and its diode | bias_n |
| m22, m23 | NMOS cascode bias leg and its diode | cascode_n |
| m6, m7 | class-A output and its current sink | out, gates first and bias_n |
| cc | compensation capacitor, top plate on out | out fold_b |

The top mirror is a plain cascoded mirror whose diodes bias themselves, so the PMOS side needs no bias leg. The NMOS cascode gate comes from its own diode, m23, which runs near strong inversion. Its VGS then stands above the cascodes' by more than the sinks' VDSsat at every corner. A diode in weak inversion would need a density ratio of several hundred to the cascodes for the same step, because VDSsat is about 4 UT in weak inversion too.

The compensation capacitor runs from out to fold_b, the source of m12, and not to first. Its current reaches first through the cascode, so the second pole stands at about gm6 Cc / (C1 CL), far above gm6 / CL, and the output stage can run at 100 nA. There is no right-half-plane zero and no nulling resistor. The pole at fold_b then sets the phase margin. It stands at about gm12 / Cc against the crossing at gm1 / Cc, so each branch carries at least 1.5 times the pair's half tail.

In the buffer connection out is tied to inn. The output side of the folded stage inverts, so inp drives m2 on that side and the class-A stage inverts once more. The bare stage has no second inversion, and there inn drives m2.

## Sizing

The sizer uses the Miller sizer's corners, cases and loop solver. Each candidate is a set of unit counts for the tail, the sinks and the output sink, in order of nominal current.

1. The cascodes, the cascode bias diode and its leg current, the top mirror and the output device are chosen in turn for the most headroom at every corner and at both ends of the input range. A choice is kept when it mends the tightest device without harming a tighter one.
2. The pair and the top mirror are the least area that meets the offset target (the limit divided by 1.3) with the sinks.
3. Cc comes from gm1 at the slowest case, UGB = gm1 / (2 pi Cc), and is then corrected from the predicted slowest crossing.
4. Every row is read at the corner's own passives and at the four corners of the res and cap square, at vin_lo, vcm and vin_hi, and in the "slow" and "fast" 3-sigma cases of the bias mirrors. iq is read at 3 sigma. The margins are the Miller sizer's, and the fine ladder's load is held to 0.7 mV.

The first level of nominal current at which a candidate holds every row with its margin gives the design of least area there.

### Headroom

Every device that is not a diode must keep VDS at least 25 mV above the VDSsat of its table, at every corner, at vin_lo, vcm and vin_hi, and in both mismatch cases. A diode's VDS is its own VGS, so the mirror that copies it is judged instead. The design point lists VDS and VDSsat of every device at vin_lo and vin_hi at each corner (predictions.corners.NAME.headroom), and the tightest one. A design that cannot keep the margin is written with "headroom" among its misses.

At 1.2 V this rule is what shapes the design. Four devices are stacked in each branch, and the kit's thresholds move by more than 0.3 V between ff_hot and ss_cold. The sink's drain must stay above 4 UT plus the margin at ff_cold, and the mirror side's column must still fit under 1.2 V at ss_cold.

### Junction leakage

At 125 °C the gate-edge junction of a PMOS drain leaks about 40 pA and 0.1 nS per µm of width. On first that conductance is comparable with the cascoded output conductance. A first sizing with 16 µm PMOS cascodes read 6 to 8 dB more gain at the hot corners than ngspice, because the tables hold the channel alone. The sizer now measures the junction per µm at every corner and puts m16's share on first in the loop, and the PMOS cascodes stay at 4 µm or less. The junctions leak alike into both sides of the top mirror, so their currents cancel in the tracking error.

## Design point

designs/trim_2p_folded.json, from `python3 -m bowbuffer_sizer size specs/trim_2p.toml --topology folded`.

| Device | W/L (µm) | Fingers | Units |
|---|---|---|---|
| mb | 4 / 8 | 2 | 1 |
| m5 | 6 / 8 | 3 | 1 |
| m1, m2 | 2 / 1.4 | 4 | 2 |
| m3, m4 | 2 / 10 | 4 | 1 |
| m11, m12 | 2 / 1 | 2 | 1 |
| m13, m14 | 8 / 4 | 4 | 1 |
| m15, m16 | 4 / 0.5 | 4 | 1 |
| m20 | 4 / 8 | 2 | 1 |
| m21 | 1 / 10 | 2 | 1 |
| m22 | 8 / 8 | 4 | 1 |
| m23 | 0.15 / 10 | 1 | 1 |
| m6 | 0.5 / 4 | 1 | 1 |
| m7 | 2 / 10 | 4 | 1 |
| cc | 20.38 × 20.38 cap_cmim | | |

The reference is 50 nA, the tail 75 nA, each sink 100 nA, the output 100 nA, and the two bias legs 50 nA and 100 nA. The sinks carry the largest share of the offset, 2.3 to 2.6 mV of the predicted 2.8 to 3.1 mV.

## Comparison at trim_2p

Margins are the worst figure's distance from its limit, as a share of the limit. The Miller figures are on its extracted netlist, the folded ones on the schematic.

| Figure | Bare folded cascode | Folded cascode, class-A output | Miller buffer |
|---|---|---|---|
| iq, worst | RUN_BARE | 0.551 µA at ff_hot | RUN_MILLER |
| iq margin | | 31 % | |
| dc_gain margin | | 41 % (84.8 dB) | |
| ugb margin | | 5.7 % (211.3 kHz, sampled) | |
| phase_margin margin | | 44 % (79.4°) | |
| offset_sigma margin | | 21 % (3.18 mV) | |
| tracking margin | | 74 % (0.264 mV) | |
| fine_load error | 1.95 to 2.96 mV | 0.270 mV | |
| area, estimated | 3462 µm² | 3627 µm² | |

## The bare stage

The bare folded cascode is sized by the same sizer with `--topology folded_bare` (designs/trim_2p_bare_folded.json, `make bare`). It is compensated by the load alone, and its crossing needs gm1 = 2 pi f CL, which the sizer asks of the pair at every corner. Under the headroom rule no candidate within 0.8 µA held every row, so the sizer wrote the design of least shortfall and marked its misses: iq (0.803 µA at 3 sigma), dc_gain (54.5 dB at the hot corners, where m12 is squeezed at vin_lo) and headroom (15.7 mV at ff_cold). Its closed-loop output resistance is about 1/gm1, 330 to 490 kΩ, and with the fine ladder between two buffers each output errs by 1.95 to 2.96 mV against 2.6 to 3.7 mV predicted. It misses the 1 mV row by a factor of two or more, so the class-A output stage is the folded topology's output option and the one carried to sign-off.

## Prediction test

`python3 -m bowbuffer_sizer prediction-test specs/trim_2p.toml --topology folded` sizes afresh and compares with ngspice at the nine corners, with the tolerances of the Miller buffer. RUN_PREDICTIONS

## Open points

- The noise stretch row is missed by far (562 to 682 µV on the schematic against 150 µV), and the sizer's estimate (362 µV) leaves out the cascodes, the output stage and the bias legs.
- The DC sweeps of the track and fine_load benches run at abstol 1e-14. At 1e-15 the two-buffer sweep of this design failed to converge at single points, and ngspice's transient fallback returned first at vdd and an error of 315 mV.
- The configuration lists no fault yet.
