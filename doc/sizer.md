# The Miller sizer

`python3 -m bowbuffer_sizer size SPEC --topology miller` sizes the two-stage Miller buffer for a specification from the device tables, and writes designs/CELL.json with a predicted figure for every row at every corner. `make designs` runs it for specs/trim_2p.toml. The netlist, the benches and the layout then follow from the design point as before.

## Specification

A specification is a signoff limits file, read by bowbuffer_sizer/spec.py. Bench figures (BENCH.NAME, which a bench of bowbuffer_sizer/benches.py must print) and layout figures (CELL.area_um2 or $top.area_um2) are both accepted. Every corner needs the parameters cload, ibias, vcm, vin_lo and vin_hi. The reader refuses a malformed file, an unknown key, row or bench figure, a missing corner parameter, a unit that is not the figure's own and any kit but ihp-sg13g2, and names the file, the row or corner and the key. Nothing is written then. The refusal cases are in tests/cases/specs and are run through the reader and through `size` by tests/test_spec.py.

## Method

The sizer works in gm/ID form. Every value it uses comes from the device tables at the device's own VDS and VSB, and from one ngspice run per passive condition that measures rhigh and cap_cmim (bowbuffer_sizer/passives.py).

1. The bias leg is fixed. mb is one PMOS finger of 1 µm by 4 µm that sinks the 50 nA reference, and the tail m5 and the second-stage source m7 are whole numbers of the same finger.
2. The first stage is sized for the offset row. The kit's Pelgrom coefficients give the input-referred variance of the pair and of the load mirror, with threshold, mobility, width and length mismatch. The mirror is the one that gives the first stage the most gain at its worst corner among those that can stay below half the target variance. The pair is then the one of least area whose σ meets the limit divided by 1.3 at every corner, with the mirror's variance at most half of the total.
3. m6 starts at the mirror diode's gate voltage at the typical corner, which is the zero systematic offset condition, in fingers of the mirror's width. Its finger count is then chosen by golden-section search so that the worst tracking error over the corners is least. m6 is shorter than the mirror, so the two gate voltages part over the corners, and at ff_hot a wider m6 starves m4 of drain voltage.
4. Cc comes from GBW = gm1/Cc at the slowest corner, with the crossing at 0.9 of GBW, and is then corrected three times from the predicted crossing. Rz is rhigh of 0.5 µm width, as long as Rz·gm6 = 0.8 allows at the corner of largest gm6.
5. Every tail and second-stage unit count whose nominal current fits the iq row is tried with four second-stage lengths. The design of least worst iq whose rows all hold with the margins below wins, ties going to the least area. If none does, the design that holds every limit with the least shortfall is written with its misses marked, and the command still exits 0.

| Row | Target on the schematic prediction |
|---|---|
| iq | 2 % below the limit |
| dc_gain | 1 dB above the limit |
| ugb | 10 % above the limit |
| phase_margin | 2.5° above the limit |
| offset_sigma | the limit divided by 1.3 |
| tracking | 70 % of the limit |

The margins cover extraction and the prediction's own error. The ugb margin also leaves room for the cap_cmim spread that the crossing corners will add.

## Predictions

The operating point is found from the tables by fixed-point iteration on the bias diode, the tail voltage and the mirror diode. The tracking error at vin_lo and vin_hi is the signed input that makes the first stage balance, (V(first) − V(mirror)) divided by the first stage's gain, with gds taken as the mean at the two drain voltages. The loop gain T(f) is solved from a five-node small-signal model (tail, mirror, first, zero, out) with each device's gm, gmb, gds, Cgg and Cgd. gain_db, ugb_khz and pm_deg are read from it as the loop bench reads its probe. The offset σ is the Pelgrom sum of step 2. The noise is the pair's and the mirror's gate noise from the noise characterisation, shaped by T/(1 + T) and integrated from 1 Hz to 10 MHz. The area is an estimate from gate area, device count and the capacitor.

The design point also carries σ with a quarter-width pair, the phase margin with Cc halved, Rz·gm6 at every corner, and the physical bound on iq. The bound is the reference plus the least tail and second-stage current that any Cc allows for the ugb row in weak inversion, with the second pole 1.7 times above the crossing and the first-stage node loaded by C1(1 + CL/Cc).

## Prediction test

`python3 -m bowbuffer_sizer prediction-test SPEC --topology miller` (`make predictions`) sizes afresh into build/predictions, simulates the new design point's schematic with the project's op, loop and track benches at every corner and 40 offset samples at tt, and compares. The tolerances are stated once, in bowbuffer_sizer/predictions.py.

| Quantity | Compared as | Tolerance |
|---|---|---|
| iq | current | ±15 % |
| dc_gain | gain in dB | ±3 dB |
| ugb | frequency | ±25 % |
| phase_margin | tan(90° − PM) | ±30 % |
| offset_sigma | σ at tt against 40 samples | ±35 % |
| tracking | signed vout − vin at vin_lo and vin_hi | ±40 % or 20 µV, whichever is larger |
| every MOS device | VGS at its own VSB | ±8 mV |
| every MOS device | Cgg, gm and gds | ±20 % |

The test fails when any comparison misses, and also when the sizer cannot size at all. The swapped_tables fault of signoff/trim_2p_miller.toml runs it with the NMOS and PMOS tables exchanged and must see it fail. Note that with the tables exchanged the sizer already stops at the first operating point, because the input pair's VSB at ff_hot falls outside the tables, so that fault is caught by the refusal and not by a comparison.
