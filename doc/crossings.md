# Crossings

This note lists the crossings that the ranges of specs/trim_2p.toml allow for trim_2p_miller, and where each is held. The figures come from the sign-off in the .ci/run of a3a6ad4, on the extracted netlist, unless a section names another run.

## What the specification allows

| Quantity | Range in specs/trim_2p.toml | Where it is held |
|---|---|---|
| MOS process | tt, ss, ff, sf and fs | the nine corners of the specification, in every row |
| Temperature | −40 and 125 °C at the four skewed corners, 27 °C at tt | the same nine corners |
| res and cap | bcs, typ and wcs each, as the kit names its corners | each of the nine corners at all nine (res, cap) pairs, 81 corners in all (signoff/trim_2p_crossings.toml, written by `python3 -m bowbuffer_sizer crossings`) |
| Input | vin_lo 0.4 V to vin_hi 0.6 V, vcm 0.5 V | the loop rows at vcm and, as the _input_ends rows, at both ends at all 81 corners; the track and fine_load benches sweep the whole range |
| Mismatch | the kit's mismatch models | offset_sigma and iq_sampled at the nine corners, and the sampled loop rows at the three inputs at the eight hot corners with res and cap both bcs or both wcs, 40 samples each; ugb_sampled_deep holds 200 samples at ff_hot with res and cap wcs and the input at vin_hi |
| Supply | 1.2 V at every corner | 1.2 V in every row; 1.08 and 1.32 V are scores below, outside CI |
| Load, reference | cload 2 pF and ibias 50 nA at every corner | fixed in every bench |

The kit's hbt corner does not reach this cell, which holds no bipolar device.

## Where each row binds

| Row | Worst after extraction | Where | Limit | Margin |
|---|---|---|---|---|
| iq | 0.7561 µA | ff_hot, res bcs, cap bcs | ≤ 0.8 µA | 5.5 % |
| dc_gain | 63.51 dB | ff_hot | ≥ 60 dB | 5.8 % |
| ugb | 211.00 kHz | ff_hot, res wcs, cap wcs | ≥ 200 kHz | 5.5 % |
| phase_margin | 56.47° | ss_hot, res bcs, cap bcs | ≥ 55° | 2.7 % |
| offset_sigma | 3.054 mV | ss_hot, σ of 40 samples | ≤ 4 mV | 24 % |
| tracking | 0.410 mV | ff_hot, res bcs, cap wcs | ≤ 1 mV | 59 % |
| iq_window | 0.7524 and 0.7561 µA | ss_cold, res wcs, cap bcs, and ff_hot, res bcs, cap bcs | 0.706 to 0.8 µA | 6.6 % and 5.5 % |
| reference_gain | 15.033 and 15.084 | ss_cold, res bcs, cap bcs, and ff_cold | 14.12 to 16.02 | 6.5 % and 5.8 % |
| dc_gain_input_ends | 63.11 dB | ff_hot, vin_lo | ≥ 60 dB | 5.2 % |
| ugb_input_ends | 209.86 kHz | ff_hot, res wcs, cap wcs, vin_hi | ≥ 200 kHz | 4.9 % |
| phase_margin_input_ends | 56.44° | ss_hot, res bcs, cap bcs, vin_lo | ≥ 55° | 2.6 % |
| dc_gain_sampled | 61.84 dB | ff_hot, res wcs, cap wcs, vin_lo, sample 15 | ≥ 60 dB | 3.1 % |
| ugb_sampled | 203.61 kHz | ff_hot, res wcs, cap wcs, vin_hi, sample 7 | ≥ 200 kHz | 1.8 % |
| phase_margin_sampled | 55.44° | ss_hot, res bcs, cap bcs, vin_lo, sample 9 | ≥ 55° | 0.8 % |
| ugb_sampled_deep | 203.01 kHz | ff_hot, res wcs, cap wcs, vin_hi, sample 74 | ≥ 200 kHz | 1.5 % |
| iq_sampled | 0.7746 µA | ff_cold, sample 35 | ≤ 0.8 µA | 3.2 % |
| fine_load_tracking | 0.457 mV | ff_hot, res bcs, cap wcs | ≤ 1 mV | 54 % |

The sampled rows that bind sit this far above their limits, in σ of their own samples at the place that binds:

| Row | Mean | σ | Mean above the limit |
|---|---|---|---|
| dc_gain_sampled, ff_hot with res and cap wcs, vin_lo | 63.07 dB | 0.758 dB | 4.05σ |
| ugb_sampled, ff_hot with res and cap wcs, vin_hi | 209.03 kHz | 2.83 kHz | 3.19σ |
| ugb_sampled_deep, the same place, 200 samples | 209.74 kHz | 3.15 kHz | 3.09σ |
| phase_margin_sampled, ss_hot with res and cap bcs, vin_lo | 56.53° | 0.578° | 2.65σ |
| iq_sampled, ff_cold | 0.754 µA | 0.0093 µA | 5.00σ |

iq, iq_window and reference_gain read alike at every crossing of a corner to six digits, and the place given is the one that the run names. The loop rows bind at the hot corners with both passives at one end and the input at one end of its range. The crossing and the phase margin hold less than the 4σ that the sizer asks for, and "The Miller sizer" explains why this topology cannot give more within the iq row.

## The supply ends

`signoff sim signoff/trim_2p_miller.toml op loop track --samples 0 --at vdd=1.08,1.32` ran on the extracted netlist of commit 4b7cf65 at all 81 corners, without the sampled rows. iq_floor was the row before iq_window, with the floor alone. These are scores, because the specification fixes the supply at 1.2 V, and nothing gates on them.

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

The .ci/run of a3a6ad4 printed these counts for the spec check.

| Configuration | Spec decks | Spec wall time | Cores | Mean ngspice run | Core-seconds a deck |
|---|---|---|---|---|---|
| signoff/trim_2p_miller.toml | 2488 | 168.2 s | 8 | 0.50 s | 0.54 |
| signoff/trim_2p_folded.toml | 1607 | 66.5 s | 8 | 0.30 s | 0.33 |

The faults ran 522 more decks for the Miller buffer and 162 for the folded cascode. .ci/run prints the same count and mean for every configuration it signs off, so that the time on two cores can be estimated from any run.
