# The trim_2p_miller design point

designs/trim_2p_miller.json is the design point of the two-stage Miller buffer for specs/trim_2p.toml. It is written by the Miller sizer (see "The Miller sizer"), and CI sizes it again and compares the result with the committed file. The first design point of this topology was set from schematic sweeps before the sizer existed, and has been replaced three times since.

## Circuit

A PMOS input pair with a PMOS tail feeds an NMOS mirror load. The second stage is an NMOS common source with a PMOS current source. A cap_cmim Miller capacitor in series with an rppd nulling resistor compensates the loop. Every PMOS current is mirrored from the diode that the ibias pin sinks 50 nA from. The pair's bulk is on vdd, so all PMOS devices share one NWell.

| Device | Role | Model | W (µm) | L (µm) | Fingers | Units | Current |
|---|---|---|---|---|---|---|---|
| mb | bias diode | sg13_lv_pmos | 2.0 | 8.0 | 1 | 1 | 50 nA |
| m5 | tail source | sg13_lv_pmos | 4.0 | 8.0 | 2 | 1 | 100 nA |
| m7 | second-stage source | sg13_lv_pmos | 24.0 | 8.0 | 12 | 1 | 600 nA |
| m1, m2 | input pair | sg13_lv_pmos | 1.0 | 1.0 | 2 | 2 each | 50 nA a side |
| m3, m4 | load mirror | sg13_lv_nmos | 0.3 | 10.0 | 1 | 1 each | 50 nA |
| m6 | second stage | sg13_lv_nmos | 0.9 | 2.4 | 3 | 1 | 600 nA |
| cc | Miller capacitor | cap_cmim | 21.11 | 21.11 | | | |
| rz | nulling resistor | rppd | 0.5 | 147.02 | | | |

The widths are the totals of one unit. The pair is drawn as four units in an ABBA row with a dummy at each end. The mirror is one device a side between two dummies, so it is not common-centroid (see below). The bias mirror is one row of single fingers with mb in the middle (see "Layout").

## Predictions and what limits the design

The figures of this section are those of the design point, which the .ci/run of a3a6ad4 sized again to the same file. Each loop row's worst predicted figure is read over the corner's own passives, the four corners of the res and cap square and the inputs vcm, vin_lo and vin_hi, each 4σ of the predicted mismatch spread below nominal, as "The Miller sizer" describes. The design draws fifteen times the reference in all, one unit in mb, two in the tail and twelve in the second stage. No design of sixteen units or fewer, the most that the iq row allows at nominal, holds every row with the sizer's targets, and this one holds every limit with the least shortfall. The phase margin at the hot and cold ss corners with both passives at bcs and the input at vin_lo binds Cc, which the sizer balances against the crossing, and the gain at ff_hot, where m4 has the least drain voltage, binds the mirror's length from below.

| Row | Limit | Target | Predicted worst | Where |
|---|---|---|---|---|
| iq | at most 0.8 µA | 0.792 µA | 0.785 µA | ff_cold, 3σ of the bias mirror |
| dc_gain | at least 60 dB | 61 dB | 61.8 dB | ff_hot, res and cap wcs, vin_lo, 4σ |
| ugb | at least 200 kHz | 204.6 kHz | 201.3 kHz | ff_hot, res and cap wcs, vin_hi, 4σ |
| phase_margin | at least 55° | 56.6° | 56.1° | ss_cold, res and cap bcs, vin_lo, 4σ |
| offset_sigma | at most 4 mV | 3.08 mV | 2.88 mV | fs_hot |
| tracking | at most 1 mV | 0.7 mV | 0.418 mV | ff_hot |
| area (stretch) | at most 4000 µm² | | 4953 µm², missed | bounding box of the generator's placement |
| noise (stretch) | at most 150 µV | | 196.5 µV | ss_hot |

The crossing and the phase margin both fall short of their targets at 4σ, the crossing by 1.6 % and the phase margin by 0.9 %, and hold every limit there. The headroom rule refuses m4 at ff_hot and fs_hot. Its tightest case is ff_hot at vin_hi with the load mirror moved 4σ, where m4 sits 11.5 mV below its VDSsat, and at the nominal bias m4 sits 3.7 to 8.1 mV below it at ff_hot. "The Miller sizer" gives the analysis and three attempts.

With a quarter-width pair σ is predicted at 4.98 mV, and with Cc halved the phase margin at 45.4°, so both planted faults can be caught. Rz·gm6 is at most 0.862 at the corners of the specification and 0.950 with res at wcs, both at ff_cold. iq_floor is 0.706 µA, halfway between the least predicted iq (0.753 µA) and the most that an opened tail mirror can leave when its gate starves the tail (0.660 µA). The predicted reference gain runs from 15.04 at ss_cold to 15.11 at ff_hot against the hand sum of 1 + 2 + 12 = 15, and without the tail it is at most 13.20 (ff_cold) against 13, so the reference_gain row holds the gain between 14.12 and 16.02. On the schematic `python3 -m bowbuffer_sizer bench designs/trim_2p_miller.json reference` read 15.032 at ss_cold to 15.083 at ff_cold on commit a3a6ad4. The physical bound on iq is 0.286 µA, and the worst iq is 2.64 times that bound.

## Offset shares

At tt the sizer gives the pair 2.21 mV of the offset σ and the mirror 1.78 mV, a mirror share of 39 %. `python3 -m bowbuffer_sizer offset-shares designs/trim_2p_miller.json --samples 200 --jobs 4`, run on commit a3a6ad4, measured the shares on the schematic with the same 200 seeds for the design as drawn, for the pair at ten times its gate area and for the mirror at ten times its gate area.

| Variant | σ (mV) |
|---|---|
| as drawn | 2.785 |
| pair ×10 | 1.883 |
| mirror ×10 | 2.252 |

The pair carries 60 % of the variance and the mirror 38 %, each within about ±7 % of the total, and the rest 1 %. So the mirror carries less than the pair, as the sizer's rule asks.

## Figures after extraction

The table is the sign-off in the .ci/run of a3a6ad4, whose last line for this configuration was SIGNOFF PASS. Every row is measured on the extracted netlist at 81 corners: the nine of the specification and each of them at the eight other crossings of res and cap (signoff/trim_2p_crossings.toml). The offset row takes 40 samples at each corner of the specification. The sampled loop rows take 40 samples at vcm, vin_lo and vin_hi at the eight hot corners with both passives at one end, and ugb_sampled_deep 200 samples at ff_hot with res and cap wcs and the input at vin_hi. "Crossings" gives the place of each worst figure and the σ of the sampled rows.

| Row | Limit | Worst | Where | Margin |
|---|---|---|---|---|
| iq | at most 0.8 µA | 0.756 µA | ff_hot, res and cap bcs | 5.5 % |
| dc_gain | at least 60 dB | 63.5 dB | ff_hot | 5.8 % |
| ugb | at least 200 kHz | 211.0 kHz | ff_hot, res and cap wcs | 5.5 % |
| phase_margin | at least 55° | 56.5° | ss_hot, res and cap bcs | 2.7 % |
| offset_sigma | at most 4 mV | 3.05 mV | ss_hot | 24 % |
| tracking | at most 1 mV | 0.410 mV | ff_hot, res bcs, cap wcs | 59 % |
| iq_window | 0.706 to 0.8 µA | 0.752 and 0.756 µA | ss_cold, res wcs, cap bcs, and ff_hot, res and cap bcs | 6.6 % and 5.5 % |
| reference_gain | 14.12 to 16.02 | 15.033 and 15.084 | ss_cold, res and cap bcs, and ff_cold | 6.5 % and 5.8 % |
| dc_gain_input_ends | at least 60 dB | 63.1 dB | ff_hot, vcm 0.4 V | 5.2 % |
| ugb_input_ends | at least 200 kHz | 209.9 kHz | ff_hot, res and cap wcs, vcm 0.6 V | 4.9 % |
| phase_margin_input_ends | at least 55° | 56.4° | ss_hot, res and cap bcs, vcm 0.4 V | 2.6 % |
| dc_gain_sampled | at least 60 dB | 61.8 dB | ff_hot, res and cap wcs, vcm 0.4 V | 3.1 % |
| ugb_sampled | at least 200 kHz | 203.6 kHz | ff_hot, res and cap wcs, vcm 0.6 V | 1.8 % |
| phase_margin_sampled | at least 55° | 55.4° | ss_hot, res and cap bcs, vcm 0.4 V | 0.8 % |
| ugb_sampled_deep | at least 200 kHz | 203.0 kHz | ff_hot, res and cap wcs, vcm 0.6 V | 1.5 % |
| iq_sampled | at most 0.8 µA | 0.775 µA | ff_cold | 3.2 % |
| fine_load_tracking | at most 1 mV | 0.457 mV | ff_hot, res bcs, cap wcs | 54 % |
| area (stretch) | at most 4000 µm² | 4953 µm² | bounding box | missed |
| noise (stretch) | at most 150 µV | 231.1 µV | ss_hot, res and cap bcs | missed |

iq_window and reference_gain are given at both ends. iq, its window and the reference gain do not depend on the passives, and at each corner they read alike at every crossing to six digits, so the place given is the one that the run names. Every row that the sign-off of 4b7cf65 also held read the same worst figure there.

The sampled phase margin has the least room. At ss_hot with both passives at bcs and the input at vin_lo its 40 samples have a mean of 56.53° and a σ of 0.58°, so the mean sits 2.65σ above the limit. The crossing's 200 samples sit 3.09σ above it. The offset row reads 3.05 mV where the layout before the bias row read 2.31 mV with the same pair and mirror, in the .ci/run of f664dda. The extracted netlist now holds fifteen bias fingers and more dummies, so every device draws other numbers from the same seeds, and a σ from 40 samples spreads by about 11 %. The offset shares above give 2.79 mV from 200 samples on the schematic.

The same run planted the five faults of the configuration, and each was caught.

| Fault | Caught by | Figure under the fault |
|---|---|---|
| quarter_input_pair | offset_sigma | 5.01 mV at ss_hot, all nine corners outside |
| halved_miller_cap | phase_margin | 40.3° at ss_cold, res and cap bcs, all 81 corners outside |
| open_tail_mirror_lvs | lvs | port ibias lacks one sg13_lv_pmos gate, 12 nets in the layout against 10 |
| open_tail_mirror_gain | reference_gain | 13.05 to 13.08 at the 36 hot corners, 78 of 81 corners outside |
| swapped_tables | the prediction test | 239 of 415 comparisons outside their tolerance |

The two faults of the tail mirror plant different patches. open_tail_mirror_lvs leaves out the tail's gate straps, so each finger of m5 has a gate of its own. open_tail_mirror_gain puts both fingers on one gate net of their own, so the tail has one gate, cut from ibias. In the extraction of that patched layout in the run above, 13 PMOS gate channels lie on ibias and the two channels of m5 on one net of their own, where the clean layout has all 15 on ibias.

The floating gate is held only by leakage and the shunt on every node, and the tail no longer follows ibias wherever it settles. In the .ci/run of a3a6ad4 the gain read 13.05 to 13.08 at all 36 hot corners and between 12.9 and 13.2 at 63 of 81. At the other corners, at ss_cold, fs_cold and tt, the two operating points of the bench did not settle alike, and the gain read from −138.7 to 156.5, and 14.19 at ss_cold with res wcs and cap at any corner, inside the row. Two runs of the same patch on the tree of 9fe3781 read 13.03 to 13.08 at the 36 hot corners in both, and 60 and 66 corners near 13 in all, the earlier run first. The hot corners read near 13 in every run, and the cold corners and tt change from run to run.

The earlier of the two runs on 9fe3781 also judged the patch by iq_window, and iq lay between −0.092 and 0.667 µA, below the floor at all 81 corners, because the gate starved the tail everywhere. A supply current below zero, at six corners of ss_cold and fs_cold, shows that some of the cold operating points are not physical. No fault entry is judged by iq_window, because iq catches the opened tail only where its gate starves it. With the gate held at mb's predicted bias, tests/test_bench_checks.py read iq of 0.7536 µA, inside the window, and a gain of 13.07 at tt in its run on a3a6ad4.

## The load mirror

The mirror is drawn dummy, m3, m4, dummy. A common-centroid mirror needs two units a side, and no such mirror held every row at 0.8 µA in the sizer's model:

- Two units of 0.3 µm by up to 14 µm a side at least double the mirror's W/L against 0.3/10 µm. The mirror diode's gate voltage, which m4's drain follows, falls at ff_hot, and the gain there falls below 60 dB.
- Two units of 0.3/20 µm a side keep W/L but quadruple the gate area on the mirror node, whose pole then comes down towards the crossing and costs phase margin at the hot bcs corners. L of 20 µm is also outside the noise characterisation, because the PMOS cannot reach its highest current density there.
- Two units of 0.15/10 µm a side keep W/L and area, but the narrow-width effect moves the gate voltages so that the gain and the phase margin are both short.

These were sizer runs on the working tree while this design point was made, and they were not kept. The mirror's share of 38 % above holds for random mismatch. A gradient across the two mirror devices is not cancelled.

## Layout

The generator draws the PMOS region on top in one NWell with an ntap ring, and the NMOS region below with a ptap ring. The pair and the mirror sit at the right end of their rows next to the passives, and the nets mirror and first run on short Metal3 spines over their own devices.

The bias mirror is one row at the head of the PMOS region. mb, m5 and m7 share one finger of 2 µm by 8 µm, and each finger is an instance of its own on its own Activ, which LVS merges back into the three devices of the netlist. mb stands in the middle, and bowbuffer_sizer/layout/bias_row.py gives the tail the slots that put the centroids of m5 and m7 on mb's, then those that keep the row most nearly symmetric, then those nearest mb. For this design point the row reads dummy, m7 ×6, m5, mb, m5, m7 ×6, dummy. With three tail fingers and an odd m7 the centroids still coincide, as in dummy, m7 m7 m5 m7 m7 mb m5 m5 m7 m7 m7, dummy. When m5 and m7 together have an odd number of fingers, the row has no middle slot for mb, and the centroids lie up to two thirds of a finger pitch (about 6 µm) apart.

m6 is drawn as one multi-finger device with a dummy of one of its fingers at each end. The load mirror stays dummy, m3, m4, dummy, for the reasons in the section above. The rppd resistor is drawn in series pieces beside the capacitor, and both stand in a ptap ring of their own, which a Metal1 bar along the floor ties to the NMOS ring. The gate straps of the tail source are drawn by a step of their own, so that the patch of open_tail_mirror_lvs cuts exactly those straps.

The block draws 4953 µm² in the sign-off of the .ci/run of a3a6ad4, over the 4000 µm² of the area stretch row (sizer:miller in signoff/pending). The sizer's estimate is the outline of the generator's own placement and gives the same 4953 µm² in the design point that the same run sized again ("The Miller sizer", section Area). The bias row sets the width, at 9.3 µm a finger, and the passives' ring sets the height. tests/cases/layouts holds edited copies of the design point at the ends of the range that the sizer writes (m5 of 2 and 3 fingers, m7 of 6 to 16, m6 of 1 to 12 fingers of 0.15 to 0.5 µm by 2 to 10 µm), and tests/test_layout.py draws each.
