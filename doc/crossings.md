# Crossings

This note lists the crossings that the ranges of specs/trim_2p.toml allow for trim_2p_miller, and where each is held. The figures come from `signoff run signoff/trim_2p_miller.toml` on commit 0d2c7de, through `make trim_2p_miller`, on the extracted netlist, unless a section names another run.

## What the specification allows

| Quantity | Range in specs/trim_2p.toml | Where it is held |
|---|---|---|
| MOS process | tt, ss, ff, sf and fs | the nine corners of the specification, in every row |
| Temperature | −40 and 125 °C at the four skewed corners, 27 °C at tt | the same nine corners |
| res and cap | bcs, typ and wcs each, as the kit names its corners | each of the nine corners at all nine (res, cap) pairs, 81 corners in all (signoff/trim_2p_crossings.toml, written by `python3 -m bowbuffer_sizer crossings`) |
| Input | vin_lo 0.4 V to vin_hi 0.6 V, vcm 0.5 V | the loop rows at vcm and, as the _input_ends rows, at both ends at all 81 corners; the track and fine_load benches sweep the whole range |
| Mismatch | the kit's mismatch models | offset_sigma and iq_sampled at the nine corners, and the sampled loop rows at the three inputs at the eight hot corners with res and cap both bcs or both wcs, 40 samples each; ugb_sampled_deep holds 200 samples at ff_hot with res and cap wcs and the input at vin_hi, and phase_margin_sampled_deep 200 samples at ss_hot and at ss_cold with res and cap bcs and the input at vin_lo |
| Supply | 1.2 V at every corner | 1.2 V in every row; 1.08 and 1.32 V are scores below, outside CI |
| Load, reference | cload 2 pF and ibias 50 nA at every corner | fixed in every bench |

The kit's hbt corner does not reach this cell, which holds no bipolar device.

## Where each row binds

| Row | Worst after extraction | Where | Limit | Margin |
|---|---|---|---|---|
| iq | 0.7058 µA | ff_hot, res bcs, cap bcs | ≤ 0.8 µA | 12 % |
| dc_gain | 64.56 dB | ff_hot | ≥ 60 dB | 7.6 % |
| ugb | 214.82 kHz | ff_hot, res bcs, cap wcs | ≥ 200 kHz | 7.4 % |
| phase_margin | 60.57° | ss_hot, res bcs, cap bcs | ≥ 55° | 10 % |
| offset_sigma | 2.517 mV | ss_hot, σ of 40 samples | ≤ 4 mV | 37 % |
| tracking | 0.484 mV | ff_hot | ≤ 1 mV | 52 % |
| iq_window | 0.7022 and 0.7058 µA | ss_cold, res bcs, cap bcs, and ff_hot, res bcs, cap bcs | 0.656 to 0.8 µA | 7.0 % and 12 % |
| reference_gain | 14.028 and 14.076 | ss_cold, res wcs, cap bcs, and ff_cold | 13.11 to 15.02 | 7.0 % and 6.3 % |
| dc_gain_input_ends | 64.12 dB | ff_hot, vin_lo | ≥ 60 dB | 6.9 % |
| ugb_input_ends | 213.63 kHz | ff_hot, res bcs, cap wcs, vin_hi | ≥ 200 kHz | 6.8 % |
| phase_margin_input_ends | 60.57° | ss_hot, res bcs, cap bcs, vin_lo | ≥ 55° | 10 % |
| dc_gain_sampled | 62.63 dB | ff_hot, res wcs, cap wcs, vin_lo, sample 17 | ≥ 60 dB | 4.4 % |
| ugb_sampled | 207.79 kHz | ff_hot, res wcs, cap wcs, vin_hi, sample 30 | ≥ 200 kHz | 3.9 % |
| phase_margin_sampled | 59.71° | ss_hot, res bcs, cap bcs, vin_lo, sample 29 | ≥ 55° | 8.6 % |
| ugb_sampled_deep | 205.04 kHz | ff_hot, res wcs, cap wcs, vin_hi, sample 149 | ≥ 200 kHz | 2.5 % |
| phase_margin_sampled_deep | 59.48° | ss_hot, res bcs, cap bcs, vin_lo, sample 181 | ≥ 55° | 8.1 % |
| iq_sampled | 0.7311 µA | ff_cold, sample 23 | ≤ 0.8 µA | 8.6 % |
| fine_load_tracking | 0.531 mV | ff_hot, res bcs, cap bcs | ≤ 1 mV | 47 % |

The sampled rows that bind sit this far from their limits, in σ of their own samples at the place that binds. The σ is that of the samples (n − 1 in the denominator).

| Row | Mean | σ | Mean from the limit |
|---|---|---|---|
| dc_gain_sampled, ff_hot with res and cap wcs, vin_lo | 64.11 dB | 0.639 dB | 6.43σ |
| ugb_sampled, ff_hot with res and cap wcs, vin_hi | 215.21 kHz | 2.85 kHz | 5.35σ |
| ugb_sampled_deep, the same place, 200 samples | 214.64 kHz | 3.11 kHz | 4.71σ |
| phase_margin_sampled, ss_hot with res and cap bcs, vin_lo | 60.59° | 0.332° | 16.8σ |
| phase_margin_sampled_deep, the same place, 200 samples | 60.57° | 0.374° | 14.9σ |
| iq_sampled, ff_cold | 0.706 µA | 0.0103 µA | 9.12σ |

At ss_cold with res and cap bcs and the input at vin_lo, the other place of phase_margin_sampled_deep, the 200 samples have a mean of 66.03° and a σ of 0.473°, 23.3σ above the limit. The least sample has the same number, 181, at both places.

iq, iq_window and reference_gain read alike at every crossing of a corner to five digits, and the sampled gain reads alike with both passives at bcs and at wcs, so the place given is the one that the run names. The loop rows bind at the hot corners with the input at one end of its range, the crossing with cap at wcs and the phase margin with both passives at bcs. Every sampled loop row holds its mean more than the 4σ above its limit that the sizer asks for, and the deep crossing row comes nearest, at 4.71σ.

## The supply ends

`signoff sim signoff/trim_2p_miller.toml op loop track --samples 0 --at vdd=1.08,1.32` ran on the extracted netlist of commit 4b7cf65 at all 81 corners, without the sampled rows. That commit held the design point before this one, with twelve second-stage fingers, Cc of 21.11 µm and rz of 147.02 µm, and the supply ends have not been run on the present one. iq_floor was the row before iq_window, with the floor alone. These are scores, because the specification fixes the supply at 1.2 V, and nothing gates on them.

| Row | Worst at 1.08 V | Worst at 1.32 V |
|---|---|---|
| iq | 0.7545 µA | 0.7575 µA |
| iq_floor | 0.7501 µA | 0.7542 µA |
| dc_gain_input_ends | 63.00 dB | 63.20 dB |
| ugb_input_ends | 207.91 kHz | 211.46 kHz |
| phase_margin_input_ends | 56.62° | 56.29° |
| tracking | 0.417 mV | 0.405 mV |

Every row holds at both ends. At 1.08 V the tail is the first device to leave saturation. An op run of the schematic of a3a6ad4 with the prediction test's device probes, at ss_cold with the input at 0.6 V, gave m5 a VDS of 72.1 mV against PSP's vdss of 97.5 mV and a tail current of 92.6 nA, against 174 mV and 98.5 nA at 1.2 V.

## Deck budget

`python3 tools/deck_times.py` printed these counts for the spec check, for the Miller buffer from the sign-off run of 0d2c7de and for the folded cascode from the .ci/run of a3a6ad4. The Miller buffer's count holds the 400 decks of phase_margin_sampled_deep.

| Configuration | Spec decks | Spec wall time | Cores | Mean ngspice run | Core-seconds a deck |
|---|---|---|---|---|---|
| signoff/trim_2p_miller.toml | 2848 | 228.2 s | 8 | 0.60 s | 0.64 |
| signoff/trim_2p_folded.toml | 1607 | 66.5 s | 8 | 0.30 s | 0.33 |

The faults ran 522 more decks for the Miller buffer and 162 for the folded cascode. .ci/run prints the same count and mean for every configuration it signs off, so that the time on two cores can be estimated from any run.
