# The trim_2p_miller design point

designs/trim_2p_miller.json is the design point of the two-stage Miller buffer for specs/trim_2p.toml. It is written by the Miller sizer (see "The Miller sizer"), and CI sizes it again and compares the result with the committed file. It replaced a first design point that had been set from schematic sweeps before the sizer existed.

## Circuit

A PMOS input pair with a PMOS tail feeds an NMOS mirror load. The second stage is an NMOS common source with a PMOS current source. A cap_cmim Miller capacitor in series with an rhigh nulling resistor compensates the loop. Every PMOS current is mirrored from the diode that the ibias pin sinks 50 nA from. The pair's bulk is on vdd, so all PMOS devices share one NWell.

| Device | Role | Model | W (µm) | L (µm) | Fingers | Units | Current |
|---|---|---|---|---|---|---|---|
| mb | bias diode | sg13_lv_pmos | 1.0 | 4.0 | 1 | 1 | 50 nA |
| m5 | tail source | sg13_lv_pmos | 2.0 | 4.0 | 2 | 1 | 100 nA |
| m7 | second-stage source | sg13_lv_pmos | 11.0 | 4.0 | 11 | 1 | 550 nA |
| m1, m2 | input pair | sg13_lv_pmos | 1.0 | 1.0 | 2 | 2 each | 50 nA a side |
| m3, m4 | load mirror | sg13_lv_nmos | 0.3 | 10.0 | 1 | 1 each | 50 nA |
| m6 | second stage | sg13_lv_nmos | 0.9 | 2.8 | 3 | 1 | 550 nA |
| cc | Miller capacitor | cap_cmim | 21.79 | 21.79 | | | |
| rz | nulling resistor | rhigh | 0.5 | 20.15 | | | |

The widths are the totals of one unit. The pair is drawn as four units in an ABBA row with a dummy at each end, and the mirror is interleaved between two dummies.

## Predictions and what limits the design

The worst predicted figure of each row, from the design point, is given below. The second stage takes eleven units of the reference, because twelve would leave less than the sizer's 2 % of room on iq, and ten misses the phase-margin target. The gain row is held at ff_hot, where the NMOS threshold is lowest and m4 has the least drain voltage. The mirror is the longest in the tables, which gives the first stage the most gain there.

| Row | Limit | Predicted worst | Where |
|---|---|---|---|
| iq | at most 0.8 µA | 0.708 µA | ff_hot |
| dc_gain | at least 60 dB | 64.2 dB | ff_hot |
| ugb | at least 200 kHz | 220.0 kHz | ff_hot |
| phase_margin | at least 55° | 57.5° | ss_hot |
| offset_sigma | at most 4 mV | 2.88 mV | fs_hot |
| tracking | at most 1 mV | 0.491 mV | ff_hot |
| area (stretch) | at most 4000 µm² | 1846 µm² | estimate |
| noise (stretch) | at most 150 µV | 196.6 µV | ss_hot |

At tt the pair carries 2.21 mV of the offset σ and the mirror 1.78 mV, so the mirror's share of the variance is 39 %. With a quarter-width pair σ is predicted at 4.98 mV, and with Cc halved the phase margin at 42.8°, so both planted faults can be caught. Rz·gm6 is at most 0.80, at ff_cold. The physical bound on iq is 0.289 µA, and the worst iq is 2.45 times that bound.

## Figures after extraction

The table is the sign-off of `signoff run signoff/trim_2p_miller.toml` in the .ci/run of commit db506d8, whose last line was SIGNOFF PASS. Every row is measured on the extracted netlist at the nine corners of the specification, and the offset row from 40 samples at each corner.

| Row | Limit | Worst | Where | Least | Greatest |
|---|---|---|---|---|---|
| iq | at most 0.8 µA | 0.708 µA | ff_hot | 0.704 | 0.708 |
| dc_gain | at least 60 dB | 64.5 dB | ff_hot | 64.5 | 76.9 |
| ugb | at least 200 kHz | 215.8 kHz | ff_hot | 215.8 | 361.9 |
| phase_margin | at least 55° | 56.4° | ss_hot | 56.4 | 60.0 |
| offset_sigma | at most 4 mV | 2.29 mV | ss_hot | 2.07 | 2.29 |
| tracking | at most 1 mV | 0.483 mV | ff_hot | 0.167 | 0.483 |
| iq_floor | at least 0.6 µA | 0.704 µA | ss_cold | 0.704 | 0.708 |
| fine_load_tracking | at most 1 mV | 0.530 mV | ff_hot | 0.177 | 0.530 |
| area (stretch) | at most 4000 µm² | 1948 µm² | bounding box | | |
| noise (stretch) | at most 150 µV | 262.2 µV | ss_hot | 182.3 | 262.2 |

The phase margin has the least room, 1.4° after extraction against the 2.5° that the sizer keeps on the schematic. The noise stretch row is missed, and the noise prediction reads about a quarter low (196.6 µV predicted and 266.6 µV on the schematic at ss_hot).

The same run planted five faults, and each was caught.

| Fault | Caught by | Figure under the fault |
|---|---|---|
| quarter_input_pair | offset_sigma | 5.58 mV at ff_cold, all nine corners outside |
| halved_miller_cap | phase_margin | 41.6° at ss_hot, all nine corners outside |
| open_tail_mirror_lvs | lvs | port ibias lacks one sg13_lv_pmos gate |
| open_tail_mirror_iq | iq_floor | 0.409 µA at ss_cold, two corners outside |
| swapped_tables | the prediction test | the sizer cannot bias the pair inside the tables |

## Layout

The generator draws the PMOS region on top in one NWell with an ntap ring, and the NMOS region below with a ptap ring. The pair and the mirror sit at the right end of their rows next to the capacitor, and the nets mirror and first run on short Metal3 spines over their own devices. The gate strap of the tail source is drawn by a step of its own, so that the fault patch cuts exactly that strap.
