# The trim_2p_miller design point

designs/trim_2p_miller.json is the design point of the two-stage Miller buffer for specs/trim_2p.toml. It is written by the Miller sizer (see "The Miller sizer"), and CI sizes it again and compares the result with the committed file. The first design point of this topology was set from schematic sweeps before the sizer existed, and the sizer has replaced it since, most recently when the nulling rule came in.

## Circuit

A PMOS input pair with a PMOS tail feeds an NMOS mirror load. The second stage is an NMOS common source with a PMOS current source. A cap_cmim Miller capacitor in series with an rppd nulling resistor compensates the loop. Every PMOS current is mirrored from the diode that the ibias pin sinks 50 nA from. The pair's bulk is on vdd, so all PMOS devices share one NWell.

| Device | Role | Model | W (µm) | L (µm) | Fingers | Units | Current |
|---|---|---|---|---|---|---|---|
| mb | bias diode | sg13_lv_pmos | 2.0 | 8.0 | 1 | 1 | 50 nA |
| m5 | tail source | sg13_lv_pmos | 4.0 | 8.0 | 2 | 1 | 100 nA |
| m7 | second-stage source | sg13_lv_pmos | 22.0 | 8.0 | 11 | 1 | 550 nA |
| m1, m2 | input pair | sg13_lv_pmos | 1.0 | 1.0 | 2 | 2 each | 50 nA a side |
| m3, m4 | load mirror | sg13_lv_nmos | 0.3 | 10.0 | 1 | 1 each | 50 nA |
| m6 | second stage | sg13_lv_nmos | 0.9 | 2.8 | 3 | 1 | 550 nA |
| cc | Miller capacitor | cap_cmim | 20.68 | 20.68 | | | |
| rz | nulling resistor | rppd | 0.5 | 499.16 | | | |

The widths are the totals of one unit. The pair is drawn as four units in an ABBA row with a dummy at each end. The mirror is one device a side between two dummies, so it is not common-centroid (see below). The bias mirror is one row of single fingers with mb in the middle (see "Layout").

## Predictions and what limits the design

The figures of this section are those of the design point, which a run of `python3 -m bowbuffer_sizer size specs/trim_2p.toml --topology miller` on commit 9d95eb5 wrote again to the same file. Each loop row's worst predicted figure is read over the corner's own passives, the four corners of the res and cap square and the inputs vcm, vin_lo and vin_hi, each 4σ of the predicted mismatch spread below nominal, as "The Miller sizer" describes. The design draws fourteen times the reference in all, one unit in mb, two in the tail and eleven in the second stage. Fourteen units is the first count, in order of nominal current, at which some design holds every row with the sizer's targets. None of those designs keeps the headroom margin at every corner, so the one with the most headroom was written. The crossing at ff_hot with res bcs and cap wcs and the input at vin_hi sits on its target and so sets Cc, and the nulling zero at ff_cold with res and cap wcs and the input at vin_lo sets Rz. The gain at ff_hot, where m4 has the least drain voltage, binds the mirror's length from below.

| Row | Limit | Target | Predicted worst | Where |
|---|---|---|---|---|
| iq | at most 0.8 µA | 0.792 µA | 0.733 µA | ff_cold, 3σ of the bias mirror |
| dc_gain | at least 60 dB | 61 dB | 61.3 dB | ff_hot, res and cap wcs, vin_lo, 4σ |
| ugb | at least 200 kHz | 204.6 kHz | 204.6 kHz | ff_hot, res bcs, cap wcs, vin_hi, 4σ |
| phase_margin | at least 55° | 56.6° | 60.1° | ss_hot, res and cap bcs, vin_lo, 4σ |
| offset_sigma | at most 4 mV | 3.08 mV | 2.88 mV | fs_hot |
| tracking | at most 1 mV | 0.7 mV | 0.490 mV | ff_hot |
| area (stretch) | at most 4000 µm² | | 5297 µm², missed | bounding box of the generator's placement |
| noise (stretch) | at most 150 µV | | 187.5 µV | ss_hot |

No loop row falls short of its 4σ target now. The crossing meets its target with no room to spare, and the phase margin holds 3.5° above its own, because the longer Rz puts the nulling zero in the left half-plane. The headroom rule still refuses m4 at ff_hot and fs_hot. Its tightest case is ff_hot at vin_hi with m6 moved −4σ, where m4 sits 15.4 mV below its VDSsat, and with nominal devices m4 sits 1.1 to 5.3 mV below it at ff_hot. At fs_hot m4 keeps 14.2 mV above its VDSsat in the same case, short of the 25 mV margin. "The Miller sizer" gives the analysis and the attempts, each a command that can be run again.

With a quarter-width pair σ is predicted at 4.98 mV, and with Cc halved the phase margin at 47.4°, so both planted faults can be caught. Rz·gm6 is at most 2.625 at the corners of the specification and 2.893 with res at wcs, both at ff_cold. The nulling zero sits at least 3.01 times above the crossing, at ff_cold with res and cap wcs, the input at vin_lo and mb moved −4σ, and the pole of Rz with C1 at least 28.5 times above it, against the rule's 3 and 5. iq_floor is 0.656 µA, halfway between the least predicted iq (0.702 µA) and the most that an opened tail mirror can leave when its gate starves the tail (0.609 µA). The predicted reference gain runs from 14.04 at ss_cold to 14.10 at ff_hot against the hand sum of 1 + 2 + 11 = 14, and without the tail it is at most 12.18 (ff_cold) against 12, so the reference_gain row holds the gain between 13.11 and 15.02. On the schematic `python3 -m bowbuffer_sizer bench designs/trim_2p_miller.json reference` read 14.028 at ss_cold to 14.076 at ff_cold on commit 9d95eb5. The physical bound on iq is 0.289 µA, and the worst iq is 2.44 times that bound.

## Offset shares

At tt the sizer gives the pair 2.21 mV of the offset σ and the mirror 1.78 mV, a mirror share of 39 %. `python3 -m bowbuffer_sizer offset-shares designs/trim_2p_miller.json --samples 200 --jobs 2`, run on commit 9d95eb5, measured the shares on the schematic with the same 200 seeds for the design as drawn, for the pair at ten times its gate area and for the mirror at ten times its gate area.

| Variant | σ (mV) |
|---|---|
| as drawn | 2.785 |
| pair ×10 | 1.883 |
| mirror ×10 | 2.252 |

The pair carries 60 % of the variance and the mirror 38 %, each within about ±7 % of the total, and the rest 1 %. So the mirror carries less than the pair, as the sizer's rule asks. The run of the design point before this one, on commit a3a6ad4, gave the same three σ to four digits, with the same pair and mirror.

## Figures after extraction

The table is the sign-off of commit 0d2c7de, `signoff run signoff/trim_2p_miller.toml` through `make trim_2p_miller`, whose last line was SIGNOFF PASS. Every row is measured on the extracted netlist at 81 corners: the nine of the specification and each of them at the eight other crossings of res and cap (signoff/trim_2p_crossings.toml). The offset row takes 40 samples at each corner of the specification. The sampled loop rows take 40 samples at vcm, vin_lo and vin_hi at the eight hot corners with both passives at one end. ugb_sampled_deep takes 200 samples at ff_hot with res and cap wcs and the input at vin_hi, and phase_margin_sampled_deep 200 samples at ss_hot and at ss_cold with res and cap bcs and the input at vin_lo. "Crossings" gives the place of each worst figure and the σ of the sampled rows.

| Row | Limit | Worst | Where | Margin |
|---|---|---|---|---|
| iq | at most 0.8 µA | 0.706 µA | ff_hot, res and cap bcs | 12 % |
| dc_gain | at least 60 dB | 64.6 dB | ff_hot | 7.6 % |
| ugb | at least 200 kHz | 214.8 kHz | ff_hot, res bcs, cap wcs | 7.4 % |
| phase_margin | at least 55° | 60.6° | ss_hot, res and cap bcs | 10 % |
| offset_sigma | at most 4 mV | 2.52 mV | ss_hot | 37 % |
| tracking | at most 1 mV | 0.484 mV | ff_hot | 52 % |
| iq_window | 0.656 to 0.8 µA | 0.702 and 0.706 µA | ss_cold, res and cap bcs, and ff_hot, res and cap bcs | 7.0 % and 12 % |
| reference_gain | 13.11 to 15.02 | 14.028 and 14.076 | ss_cold, res wcs, cap bcs, and ff_cold | 7.0 % and 6.3 % |
| dc_gain_input_ends | at least 60 dB | 64.1 dB | ff_hot, vcm 0.4 V | 6.9 % |
| ugb_input_ends | at least 200 kHz | 213.6 kHz | ff_hot, res bcs, cap wcs, vcm 0.6 V | 6.8 % |
| phase_margin_input_ends | at least 55° | 60.6° | ss_hot, res and cap bcs, vcm 0.4 V | 10 % |
| dc_gain_sampled | at least 60 dB | 62.6 dB | ff_hot, res and cap wcs, vcm 0.4 V | 4.4 % |
| ugb_sampled | at least 200 kHz | 207.8 kHz | ff_hot, res and cap wcs, vcm 0.6 V | 3.9 % |
| phase_margin_sampled | at least 55° | 59.7° | ss_hot, res and cap bcs, vcm 0.4 V | 8.6 % |
| ugb_sampled_deep | at least 200 kHz | 205.0 kHz | ff_hot, res and cap wcs, vcm 0.6 V | 2.5 % |
| phase_margin_sampled_deep | at least 55° | 59.5° | ss_hot, res and cap bcs, vcm 0.4 V | 8.1 % |
| iq_sampled | at most 0.8 µA | 0.731 µA | ff_cold | 8.6 % |
| fine_load_tracking | at most 1 mV | 0.531 mV | ff_hot, res and cap bcs | 47 % |
| area (stretch) | at most 4000 µm² | 5297 µm² | bounding box | missed |
| noise (stretch) | at most 150 µV | 227.0 µV | ss_hot, res and cap bcs | missed |

iq_window and reference_gain are given at both ends. iq, its window and the reference gain do not depend on the passives, and at each corner they read alike at every crossing to five digits, so the place given is the one that the run names.

At the place where each binds, every sampled row's mean now lies more than 4σ of its own samples from the limit. The deep crossing row has the least room. Its 200 samples at ff_hot with res and cap wcs and the input at vin_hi have a mean of 214.64 kHz and a σ of 3.11 kHz, so the mean sits 4.71σ above the limit. There the 40 samples of ugb_sampled sit 5.35σ above it, and the sampled gain sits 6.43σ above its limit at the same corner with the input at vin_lo. The phase margin at ss_hot with res and cap bcs and the input at vin_lo sits 16.8σ above its limit in 40 samples and 14.9σ in the 200 of the deep row, and iq_sampled sits 9.12σ below its limit at ff_cold.

The offset row reads 2.52 mV, where the design point before this one read 3.05 mV with the same pair and mirror, in the .ci/run of a3a6ad4. The extracted netlist now holds fourteen bias fingers instead of fifteen, so every device draws other numbers from the same seeds, and a σ from 40 samples spreads by about 11 %. The offset shares above give 2.79 mV from 200 samples on the schematic.

The same run planted the five faults of the configuration, and each was caught.

| Fault | Caught by | Figure under the fault |
|---|---|---|
| quarter_input_pair | offset_sigma | 5.53 mV at ss_hot, all nine corners outside |
| halved_miller_cap | phase_margin | 42.2° at ss_hot, res and cap bcs, 77 of 81 corners outside |
| open_tail_mirror_lvs | lvs | port ibias lacks one sg13_lv_pmos gate, 12 nets in the layout against 10 |
| open_tail_mirror_gain | reference_gain | 12.05 to 12.07 at the 36 hot corners, all 81 corners outside |
| swapped_tables | the prediction test | 228 of 415 comparisons outside their tolerance |

The two faults of the tail mirror plant different patches. open_tail_mirror_lvs leaves out the tail's gate straps, so each finger of m5 has a gate of its own. open_tail_mirror_gain puts both fingers on one gate net of their own, so the tail has one gate, cut from ibias. In the extraction of that patched layout in the run above, 12 PMOS gate channels lie on ibias and the two channels of m5 on one net of their own, where the clean layout, which passes LVS, has all 14 on ibias.

The floating gate is held only by leakage and the shunt on every node, and the tail no longer follows ibias wherever it settles. In the run above the gain read 12.05 to 12.07 at all 36 hot corners, near mb's 1 plus m7's ratio of 11, and between 12.05 and 12.09 at 60 of 81. At the other corners, at ss_cold, fs_cold and tt, the two operating points of the bench did not settle alike, and the gain read from −264.6 to 159.4. No corner read inside the row. The .ci/run of 920d317, on the same design point, read 12.05 to 12.07 at the hot corners again and between 12.05 and 12.09 at 63 of 81. The other 18 corners read from −117.4 to 19.17, and again all 81 corners were outside. For the design point before this one, the .ci/run of a3a6ad4 read 13.05 to 13.08 at the 36 hot corners and 14.19, inside the row, at three corners of ss_cold, and two runs of the same patch on the tree of 9fe3781 read 13.03 to 13.08 at the 36 hot corners in both. The hot corners read near 1 plus m7's ratio in every run, and the cold corners and tt change from run to run.

The earlier of the two runs on 9fe3781 also judged the patch by iq_window, and iq lay between −0.092 and 0.667 µA, below that design point's floor of 0.706 µA at all 81 corners, because the gate starved the tail everywhere. A supply current below zero, at six corners of ss_cold and fs_cold, shows that some of the cold operating points are not physical. No fault entry is judged by iq_window, because iq catches the opened tail only where its gate starves it. With the gate held at mb's predicted bias, tests/test_bench_checks.py read iq of 0.7033 µA, inside the window, and a gain of 12.06 at tt in a run of that test alone on commit 9d95eb5.

## The load mirror

The mirror is drawn dummy, m3, m4, dummy. A common-centroid mirror needs two units a side, and no such mirror holds every limit at 0.8 µA in the sizer's model. Two attempts of "The Miller sizer" (section "What the topology cannot reach") searched with two units a side.

| Units a side | Worst row at the limits, design of least shortfall | m4 past VDSsat at ff_hot |
|---|---|---|
| 0.3/10 µm, twice the W/L | gain 5.8 % short | −27.9 mV |
| 0.3/14 µm | gain 0.2 % short | −17.2 mV |
| 0.3/20 µm, the same W/L | gain 1.3 % short | −23.9 mV |
| 0.3/28 µm | iq 4.7 % over | −25.6 mV |
| 0.15/10 µm, the same W/L and area | ugb 1.8 % short | −39.2 mV |

The 0.3 µm rows come from `python3 -m bowbuffer_sizer attempt specs/trim_2p.toml mirror_common_centroid` on commit 30216da, and the 0.15 µm row from `attempt specs/trim_2p.toml mirror_common_centroid_narrow` on commit 5b5da9b. A 14 µm mirror is also outside the noise characterisation. The mirror's share of 38 % above holds for random mismatch. A gradient across the two mirror devices is not cancelled.

## Layout

The generator draws the PMOS region on top in one NWell with an ntap ring, and the NMOS region below with a ptap ring. The pair and the mirror sit at the right end of their rows next to the passives, and the nets mirror and first run on short Metal3 spines over their own devices.

The bias mirror is one row at the head of the PMOS region. mb, m5 and m7 share one finger of 2 µm by 8 µm, and each finger is an instance of its own on its own Activ, which LVS merges back into the three devices of the netlist. mb stands in the middle, and bowbuffer_sizer/layout/bias_row.py gives the tail the slots that put the centroids of m5 and m7 on mb's, then those that keep the row most nearly symmetric, then those nearest mb. With three tail fingers and an odd m7 the centroids still coincide, as in dummy, m7 m7 m5 m7 m7 mb m5 m5 m7 m7 m7, dummy. When m5 and m7 together have an odd number of fingers, the row has no middle slot for mb, which takes the left one of the two middle slots, and the centroids lie up to two thirds of a finger pitch (about 6 µm) apart. This design point is such a case, with two tail fingers and eleven of m7. Its row reads dummy, m7 ×5, m5, mb, m7, m5, m7 ×5, dummy, and the centroid of m5 lies half a pitch from mb's and that of m7 6/11 of a pitch, about 4.6 and 5.1 µm.

m6 is drawn as one multi-finger device with a dummy of one of its fingers at each end. The load mirror stays dummy, m3, m4, dummy, for the reasons in the section above. The rppd resistor is drawn in series pieces beside the capacitor, and both stand in a ptap ring of their own, which a Metal1 bar along the floor ties to the NMOS ring. The gate straps of the tail source are drawn by a step of their own, so that the patch of open_tail_mirror_lvs cuts exactly those straps.

The block draws 5297 µm² in the sign-off of commit 0d2c7de, over the 4000 µm² of the area stretch row (sizer:miller in signoff/pending). The sizer's estimate is the outline of the generator's own placement and gives the same 5297 µm² in the design point ("The Miller sizer", section Area). In the placement that the estimate reads, on commit 9d95eb5, the block is 218.7 µm wide and 24.2 µm high. The bias row, at 9.3 µm a finger, and the passives' ring beside it, 63.5 µm wide around the 499 µm of rppd, set the width. The two MOS regions set the height, and the passives' ring falls short of it by 0.06 µm. tests/cases/layouts holds four edited copies of an earlier design point, with its Rz of 147 µm, and tests/test_layout.py draws each. They reach both ends of the sizer's range for m5, 2 and 3 fingers, and for m7, 6 to 16 fingers. m6 spans more than the sizer writes, 1 to 12 fingers of 0.15 to 0.5 µm by 2 to 10 µm, where the sizer draws m6 in fingers of 0.3 µm at 2.0 to 3.6 µm long.
