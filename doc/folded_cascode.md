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
4. Every row is read at the corner's own passives and at the four corners of the res and cap square, at vin_lo, vcm and vin_hi, and in the "slow" and "fast" 3-sigma cases of the bias mirrors at vcm. iq is read at 3 sigma. The margins are those the Miller sizer kept before it took the loss to extraction and 4σ of the predicted spread: 4 % on ugb, 1.5° on the phase margin, 1 dB on the gain and 1 % on iq. The folded buffer has no layout yet, so its loss to extraction cannot be measured. The fine ladder's load is held to 0.7 mV.

The first level of nominal current at which a candidate holds every row with its margin gives the design of least area there.

### Headroom

Every device that is not a diode must keep VDS at least 25 mV above the VDSsat of its table, at every corner, at vin_lo, vcm and vin_hi, and in both mismatch cases. A diode's VDS is its own VGS, so the mirror that copies it is judged instead. The design point lists VDS and VDSsat of every device at vin_lo and vin_hi at each corner (predictions.corners.NAME.headroom), and the tightest one. A design that cannot keep the margin is written with "headroom" among its misses. The drain voltages come from the sizer's own operating point, so tests/test_folded.py runs the op bench at ff_cold, where m16 is tightest, with the input at each end of the range, and holds every instance's VDS within 5 mV of the design point's.

At 1.2 V this rule is what shapes the design. Four devices are stacked in each branch, and the kit's thresholds move by about 0.25 V between ff_hot and ss_cold. The sink's drain must stay above 4 UT plus the margin at ff_cold, and the mirror side's column must still fit under 1.2 V at ss_cold.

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

The reference is 50 nA, the tail 75 nA, each sink 100 nA, the output 100 nA, and the two bias legs 50 nA and 100 nA. The sinks carry the largest share of the offset, 2.3 to 2.6 mV of the predicted 2.6 to 3.1 mV.

## Comparison at trim_2p

Each margin is the worst figure's distance from its limit, as a share of the limit. Each figure is the worst over the rows of the configuration that read it, at the 81 corners, at the input ends and in the sampled rows. The folded cascode's figures come from the .ci/run of a3a6ad4, on its schematic. The Miller buffer's come from `signoff run signoff/trim_2p_miller.toml` on commit 0d2c7de, on its extracted netlist. The bare stage's come from `python3 -m bowbuffer_sizer bench designs/trim_2p_bare_folded.json BENCH` at commit f664dda, whose bare design point has the same devices as now, at the nine corners of the specification with the passives typical and the input at vcm, and its offset from the 40 samples at tt of `python3 -m bowbuffer_sizer predictions designs/trim_2p_bare_folded.json`. It was not run at the crossings or in the sampled rows, so its margins are wider than a sign-off run would find.

| Figure | Bare folded cascode | Folded cascode, class-A output | Miller buffer |
|---|---|---|---|
| iq | 0.762 µA at ff_hot, 4.8 % | 0.563 µA at ff_hot, 29.6 % | 0.731 µA at ff_cold, 8.6 % |
| dc_gain | 56.3 dB at ss_hot, missed by 6.2 % | 84.8 dB at ss_hot, 41 % | 62.6 dB at ff_hot, 4.4 % |
| ugb | 229.8 kHz at ss_hot, 15 % | 211.3 kHz at ss_hot, 5.7 % | 205.0 kHz at ff_hot, 2.5 % |
| phase_margin | 83.8° at sf_cold, 52 % | 79.4° at ss_cold, 44 % | 59.5° at ss_hot, 8.1 % |
| offset_sigma | 2.56 mV at tt, 36 % | 3.18 mV at ff_hot, 21 % | 2.52 mV at ss_hot, 37 % |
| tracking | 0.452 mV at ff_hot, 55 % | 0.264 mV at ss_cold, 74 % | 0.484 mV at ff_hot, 52 % |
| fine_load error | 2.96 mV at ff_hot, missed by 196 % | 0.270 mV at ss_cold, 73 % | 0.531 mV at ff_hot, 47 % |
| area | 3462 µm², estimated | 3627 µm², estimated | 5297 µm², drawn |
| noise (stretch) | not run | 682 µV at ff_hot, missed | 227 µV at ss_hot, missed |

The folded cascode with its output stage draws about a quarter less than the Miller buffer and holds every row but the offset with more margin, but it has no layout yet, and its area is the sizer's estimate, scaled from the first Miller layout. That scaling reads about half of a drawn Miller block (see the open points below). The Miller buffer is the one signed off on its extracted netlist.

## The bare stage

The bare folded cascode is sized by the same sizer with `--topology folded_bare` (designs/trim_2p_bare_folded.json, `make bare`). It is compensated by the load alone, and its crossing needs gm1 = 2 pi f CL, which the sizer asks of the pair at every corner. Under the headroom rule no candidate within 0.8 µA held every row, so the sizer wrote the design of least shortfall and marked its misses: iq (0.803 µA at 3 sigma), dc_gain (54.5 dB at the hot corners, where m12 is squeezed at vin_lo) and headroom (15.7 mV at ff_cold). Its closed-loop output resistance is about 1/gm1, 215 to 345 kΩ in the sizer's model, and with the fine ladder between two buffers each output errs by 1.95 to 2.96 mV in `make bare` on commit 920d317, against a worst of 2.93 mV at ff_hot predicted in the design point. It misses the 1 mV row by a factor of two or more, so the class-A output stage is the folded topology's output option and the one carried to sign-off.

## Prediction test

`python3 -m bowbuffer_sizer prediction-test specs/trim_2p.toml --topology folded` sizes afresh and compares with ngspice at the nine corners, with the tolerances of the Miller buffer. In the .ci/run of a3a6ad4 all 775 comparisons held. The worst share of each tolerance is below.

| Quantity | Worst error | Tolerance | Where |
|---|---|---|---|
| iq | +0.38 % | ±15 % | sf_hot |
| dc_gain | +1.1 dB | ±3 dB | ff_cold |
| ugb | +1.81 % | ±25 % | ff_cold |
| phase_margin | +19.76 % | ±30 % | sf_cold |
| offset_sigma | +5.46 % | ±35 % | tt |
| tracking | +0.0203 mV | ±0.0205 mV | fs_hot |
| VGS | −1.18 mV | ±8 mV | fs_hot, m13 |
| Cgg | −1.76 % | ±20 % | ff_hot, m23 |
| gm | +2.23 % | ±20 % | ff_hot, m23 |
| gds | −17.84 % | ±20 % | sf_hot, mb |

Note that the tracking error at fs_hot uses 99 % of its tolerance. The hot corners are where the junctions leak, and the residual there is the part of the leakage that differs between the two sides of the top mirror, which the sizer does not model. The phase margin reads about 2.5° high at every corner, because the tables hold no junction capacitance. `make test` does not run the bare stage's prediction test. `python3 -m bowbuffer_sizer prediction-test specs/trim_2p.toml --topology folded_bare --out build/predictions/bare --jobs 3` on commit 920d317 held all 703 of its comparisons. Its tightest were gds at −18.31 % of ±20 % (m3 at ff_cold) and the tracking error at −0.0107 mV of ±0.020 mV (ff_cold).

## Planted faults

Two faults are planted in a copy by signoff/trim_2p_folded.toml, and each must make a schematic row fail. Both were caught in the .ci/run of 920d317.

| Fault | What the patch does | Row that must catch it | Figure under the fault |
|---|---|---|---|
| starved_cascode_bias | draws m23 2 µm wide in four fingers of 0.5 µm instead of one finger of 0.15 µm, so the cascode gate voltage no longer clears the folding sinks | tracking | 3.61 mV at ss_cold, 45 of 81 corners outside |
| compensation_on_first | ties cc to first instead of fold_b, which puts the second pole at about gm6 / CL | phase_margin | −0.96° at ss_cold, res and cap bcs, all 81 corners outside |

Note that w in the design point is the total width of a device. The patch sets m23's w to 2 µm and its finger count to four, and keeps its length of 10 µm.

Faults in the layout, such as the Miller buffer's opened tail mirror, wait for the folded layout.

## Open points

- The noise stretch row is missed by far (562 to 682 µV on the schematic in the .ci/run of a3a6ad4, against 150 µV), and the sizer's estimate (362 µV in the same run's design point) leaves out the cascodes, the output stage and the bias legs. On the schematic of cab6582 with the corners' own passives the estimate reads 46 to 51 % below the noise bench, most at sf_cold (283.41 against 580.86 µV, the same in a run of that test on a3a6ad4). tests/test_noise_bench.py holds it to the Miller buffer's tolerance of ±18 % at sf_cold and fails, so that case is kept as an expected failure with this reason.
- The design point marks the area stretch row as met at 3627 µm², but the folded sizer still scales its area from the first Miller layout. For the present Miller design point that scaling gives 2458 µm² (`python3 -c "from bowbuffer_sizer import design, folded, miller; print(folded.area_estimate(miller.sizes_of(design.load('designs/trim_2p_miller.json'))))"` on commit 920d317), where the block draws 5297 µm² in the .ci/run of 920d317. The mark therefore says only that the scaled estimate is below 4000 µm². The folded block's area stays unknown until it is drawn, and sizer:folded in signoff/pending says so.
- The DC sweeps of the track and fine_load benches run at abstol 1e-14. At 1e-15 the two-buffer sweep of this design failed to converge at single points, and ngspice's transient fallback returned first at vdd and an error of 315 mV.
- The folded sizer still reads its mismatch cases at vcm alone and judges headroom by the table's VDSsat alone. The Miller sizer now reads 4σ of the predicted spread at every input and judges a device below threshold by its gds, and the folded sizer has not been moved to those rules.
