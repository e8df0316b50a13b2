# The Miller sizer

`python3 -m bowbuffer_sizer size SPEC --topology miller` sizes the two-stage Miller buffer for a specification from the device tables, and writes designs/CELL.json with a predicted figure for every row at every corner. `make designs` runs it for specs/trim_2p.toml. The netlist, the benches and the layout then follow from the design point as before.

## Specification

A specification is a signoff limits file, read by bowbuffer_sizer/spec.py. Bench figures (BENCH.NAME, which a bench of bowbuffer_sizer/benches.py must print) and layout figures (CELL.area_um2 or $top.area_um2) are both accepted. Every corner needs the parameters cload, ibias, vcm, vin_lo and vin_hi. The reader refuses a malformed file, an unknown key, row or bench figure, a missing corner parameter, a unit that is not the figure's own and any kit but ihp-sg13g2, and names the file, the row or corner and the key. Nothing is written then. Every command that reads a specification, directly or through a design point, reads it through this reader, so a refused file stops `tables`, `crossings`, `bench` and the rest alike with exit 2. The refusal cases are in tests/cases/specs. tests/test_spec.py runs each through the reader, `size` and `tables`, and tests/test_design.py runs a design point whose specification is refused through every command that reads one.

## Method

The sizer works in gm/ID form. Every value it uses comes from the device tables at the device's own VDS and VSB, and from one ngspice run per passive condition that measures the nulling resistor's model and cap_cmim at every res and cap corner of the kit and every temperature of the specification (bowbuffer_sizer/passives.py). The run reads the resistor's capacitance to the bulk as well as its resistance, because a long rppd carries tens of fF, which the kit's model puts half at each end. The loop model places it so.

1. The bias leg is fixed. mb is one PMOS finger of 2 µm by 8 µm that sinks the 50 nA reference, and the tail m5 and the second-stage source m7 are whole numbers of the same finger. The finger is large because the supply current and the tail's share of it follow the mismatch of mb against m5 and m7.
2. The first stage is sized for the offset row. The kit's Pelgrom coefficients give the input-referred variance of the pair and of the load mirror, with threshold, mobility, width and length mismatch. Every mirror candidate that can stay below half the target variance is kept, each with the pair of least area whose σ meets the limit divided by 1.3 at every corner and whose mirror share is at most half of the total. The mirror is not chosen at this step, because its gate voltage sets both m4's drain voltage, and so the gain at ff_hot, and the inversion of m6, and so the phase margin.
3. m6 starts at the mirror diode's gate voltage at the typical corner, which is the zero systematic offset condition, in fingers of the mirror's width. Its finger count is then chosen by golden-section search so that the worst tracking error over the corners is least.
4. Cc comes from GBW = gm1/Cc at the slowest corner, with the crossing at 0.9 of GBW and with the largest cap_cmim of the crossings. It is then corrected three times from the least crossing of the cases below, spread included. Rz is rppd of 0.5 µm width. It starts at Rz·gm6 = 1 at the largest gm6 and resistance of every case and is then made as long as the nulling rule below allows, found by bisection on the layout grid. Cc is corrected again for the crossing that the longer Rz raises, and balanced against the phase margin as described below.
5. Unit counts are tried in order of nominal current, each with every mirror of step 2 and four second-stage lengths. At the first count where some design holds every row with the targets below, the designs that also keep the headroom margin come first, then the one of most headroom, then the one of least area. If no design holds every target at any count, the design that holds every limit with the least shortfall is written with its misses marked, and the command still exits 0.

Every loop row is read at vcm, vin_lo and vin_hi, each at the corner's own passives and at the four corners of the square of res and cap (bcs and wcs). At each of those points the loop is also read with each independent mismatch moved 4σ up and 4σ down, and the σ of each figure is the sum in quadrature of the six central differences. The mismatches are mb, m5 and m7 of the bias mirror, each from its own threshold and current-factor spread, the load mirror, m6 and the pair. The load mirror's error sets the share of the tail that m2 carries, and its input offset moves out the other way. m6's error moves its gate voltage, which is m4's drain voltage, and so moves the gain most at ff_hot, where m4 sits near its knee. The pair's error leaves the currents as they are, but its offset moves out and with it the drain voltages of m6 and m7. Before m6 and the pair came in, the sizer predicted a gain σ of 0.242 dB at ff_hot where 200 samples on the extracted netlist gave 0.67 to 0.75 dB. The figure that a row is held to is the nominal minus 4σ. The iq row is read at the predicted iq plus 3σ of the bias mirror's mismatch.

A row may also carry a maximum, or both a minimum and a maximum. A minimum is read at the low bound of its figure (the nominal minus 4σ, or iq minus 3σ) and a maximum at the high bound (the nominal plus 4σ, or iq plus 3σ). The margins of the table below move each limit inwards, a minimum up and a maximum down. A row with both limits is then judged on the side with the least margin, both in the search's shortfall, where each side counts as a share of its own target, and in the design point's row summary, which names the corner, the case and the value of that side. The design point records each bound on the side that the usual limit reads, the high bound for iq and the low bound for the loop rows. The folded-cascode sizer shares these rules. Neither locked specification has a row with both limits, so the committed design points did not change when these rules came in, and tests/test_row_limits.py holds them with made-up values on both sides of each limit, in both orders of the corners.

The nulling resistor is rppd rather than rhigh because of temperature. The kit gives rppd a first-order coefficient of +170 ppm/K and rhigh one of −2300 ppm/K, while 1/gm6 rises with temperature. With the length set where the zero binds, at the cold wcs corners, rhigh would leave about half the product of rppd at the hot bcs corners, where the phase margin is least.

| Row | Target on the schematic prediction |
|---|---|
| iq | 1 % below the limit, at 3σ |
| dc_gain | 1 dB above the limit, at 4σ |
| ugb | 2.3 % above the limit, at 4σ |
| phase_margin | 1.6° above the limit, at 4σ |
| offset_sigma | the limit divided by 1.3 |
| tracking | 70 % of the limit |

The ugb and phase-margin targets are the loss from the sizer's nominal prediction to the extracted netlist, which takes in both the parasitics and the prediction's own error. It was measured on the design point of commit 9b4b95d at all 243 points of the loop rows at the three inputs. `signoff sim signoff/trim_2p_miller.toml loop --samples 0 --at vcm=0.4,0.5,0.6` ran the loop bench on the extracted netlist, and `python3 -m bowbuffer_sizer extraction-loss` compared its values.csv with the sizer's prediction at the same points. The loss ran from 1.38 to 2.27 % for ugb and from 1.08° to 1.56° for the phase margin, and the targets take the largest. Against the schematic of the same tree the prediction's own error was 0.28 to 0.85 % and 0.34° to 0.58°, from the command as it stood on 9b4b95d. The command now refuses a values.csv whose rows were not measured on the extracted netlist, so that comparison can only be run again on that commit.

When no design holds every target, Cc is grown from the least that meets the ugb target until the crossing and the phase margin hold the same count of σ above their targets (`balanced_capacitor`). That way the miss is shared between the two rows rather than left on the phase margin alone.

### Nulling rule

The sizer lets Rz·gm6 rise above 1. There the nulling zero moves into the left half-plane, at gm6/(2π·Cc·(Rz·gm6 − 1)), where its phase lead helps the loop. A zero near the crossing would leave a pole-zero doublet there, though, and with it a slow tail on the trim reference after each code change. The sizer therefore takes the longest Rz whose zero stays at least 3 times above the crossing and whose pole with the first stage's node, 1/(2π·Rz·C1), stays at least 5 times above it, at every corner, input, passive crossing and mismatch case. For the committed design point the zero sits lowest at ff_cold with res and cap wcs and the input at vin_lo.

The step bench shows that the zero leaves no slow tail. It raises inp by 10 mV from vcm in the buffer connection and reads the last time that the output leaves a band of 10 µV around its mean over the last quarter of the run, from the step's edge. A run whose output moves by more than a tenth of the band over that quarter is refused. tests/test_nulling_step.py runs it with nominal devices at the lowest zero's corner and at ss_hot with res and cap bcs, where the phase margin is least, both with the input at vin_lo. Each run of the design point is compared with one of a copy whose rz is shortened to Rz·gm6 = 1 at the same corner and input, with gm6 read from the op bench and the length from the passives' model of rppd. The table gives a run of `PYTHONPATH=. .venv/bin/python -m pytest -s tests/test_nulling_step.py` on commit 0d2c7de.

| Corner, input at vin_lo | rz length (µm) | Rz·gm6 | Settling time (µs) | Overshoot |
|---|---|---|---|---|
| ff_cold, res wcs, cap wcs | 499.16 | 2.878 | 2.620 | 0.40 % |
| ff_cold, res wcs, cap wcs | 173.25 | 1.000 | 2.864 | 7.03 % |
| ss_hot, res bcs, cap bcs | 499.16 | 1.478 | 4.329 | 8.02 % |
| ss_hot, res bcs, cap bcs | 337.59 | 1.000 | 5.346 | 10.6 % |

The design settles sooner and with less overshoot than Rz·gm6 = 1 at both corners. In a run of tests/test_step_bench.py on the same commit, a run to 80 µs left the settling time at ff_cold as it was and 2 ns steps moved it by 0.004 %. There is no limit on settling, so the step bench carries no row of the sign-off configuration.

### Headroom

Every device meant to be saturated (m1, m2, m4, m5, m6 and m7) must keep VDS at least 25 mV above the VDSsat of its table at every corner, input and mismatch case. Below its threshold the table's VDSsat is not the knee ("Device tables"), so there a device is judged by its gds instead, which may be at most 1.5 times its gds 100 mV further up. The knee's part of gds falls e-fold every UT, so at that ratio the knee adds at most about half again to the saturated gds. The design point lists VDS and VDSsat of every device at each input and corner, the tightest device with its case, and each corner where the rule refuses a device. Such a design point carries "headroom" among its misses.

Finally the sizer writes two figures that hold the bias mirror to its design. The first is iq_floor, halfway between the least predicted iq and the most that an opened tail mirror can leave when its floating gate starves the tail, which is the reference plus m7's current with out near ground. The configuration's iq_window row holds iq between that floor and the specification's maximum.

A floating gate need not starve the tail. Where it settles near its bias, the tail keeps most of its current and iq stays inside the window, as a gate held at mb's predicted bias shows in tests/test_bench_checks.py. The tail then no longer follows the reference, though, so the sizer also predicts the reference gain d iq/d ibias. It solves the operating point at ibias and at 1.1 ibias at every corner, as the reference bench does, once with the tail and once with the tail cut off. With the tail the gain is about the sum of the mirror ratios (mb's 1 and the ratios of m5 and m7), and without it that sum less the tail's ratio. The bounds of the reference_gain row are the predicted gains widened on either side by half the gap from the least of them to the greatest gain without the tail, each rounded inwards to a hundredth, so that the lower bound lies halfway between the two. The sizer refuses a design whose gap is less than two hundredths.

The configuration carries the floor and both bounds. tests/test_design.py compares them with the design point, and tests/test_miller.py compares the bounds with a hand sum of the mirror ratios from the finger counts.

## Predictions

The operating point is found from the tables by fixed-point iteration on the bias diode, the tail voltage and the mirror diode. The tracking error at vin_lo and vin_hi is the signed input that makes the first stage balance, (V(first) − V(mirror)) divided by the first stage's gain, with gds taken as the mean at the two drain voltages. The loop gain T(f) is solved from a five-node small-signal model (tail, mirror, first, zero, out) with each device's gm, gmb, gds, Cgg and Cgd. gain_db, ugb_khz and pm_deg are read from it as the loop bench reads its probe. In the search the crossing is found on a sweep of ten points a decade and refined by false position, which tests/test_miller.py compares with the full 1001-point sweep. The offset σ is the Pelgrom sum of step 2. The noise is the pair's and the mirror's gate noise from the noise characterisation, shaped by T/(1 + T) and integrated from 1 Hz to 10 MHz. It is compared with the schematic's noise bench below. The area is the bounding box that the layout generator would draw, described below.

The design point also carries, at every corner, the worst of each loop row over the crossing and mismatch cases with the case that set it, the σ of each loop figure at vcm with the corner's own passives, the iq σ, Rz·gm6 at each res corner and the iq without the tail. It also carries the reference gain with the tail and without it at every corner. Over all corners it carries σ with a quarter-width pair, the phase margin with Cc halved, the iq floor, the bounds of the reference gain and the physical bound on iq. The bound is the reference plus the least tail and second-stage current that any Cc allows for the ugb row in weak inversion, with the second pole 1.7 times above the crossing and the first-stage node loaded by C1(1 + CL/Cc).

With a tail of a·Cc and a second stage of b + c/Cc, the sizer takes the least over 400 values of Cc from 0.05 to 5 pF, and the closed form is ibias + b + 2√(ac) at Cc = √(c/a). tests/test_iq_bound.py works out the closed form at ff_hot, the corner that sets the design point's bound, from the design's own devices, and holds both the sizer's bound and the design point's figure to it within 1 %. The grid itself misses the minimum by about 4·10⁻⁵. In a run of the file on commit a3a6ad4, both gave 0.28621 µA at ff_hot, at Cc = 0.166 pF. The slope n·UT is the least ID/gm of the pair's table at gm above zero. At the cold corners the table's gm changes sign in the leakage below a few fA, where the unfiltered least was negative, and so was the bound at those corners. The design point was not affected, because it takes the greatest bound over the corners, which is at a hot corner. The test also holds n between 1 and 1.5 at every corner, and the same run read 1.17 to 1.21.

### Noise against the bench

tests/test_noise_bench.py runs the noise bench of the committed design point once, at the corner where the prediction stands furthest from the bench, and compares the sizer's prediction, worked out afresh from the tables, with it. The tolerance is ±18 % of the bench's figure. In a run of the test on commit d26c195 the prediction read 15.7 % below the bench at ff_hot, and with the referred density doubled it would read 19.2 % above, so 18 % lies between the two and refuses either change. The room is less than it was for the design point before this one, whose prediction read 12.9 % below and 23.2 % above in the .ci/run of a3a6ad4. The table gives `python3 -m bowbuffer_sizer bench designs/trim_2p_miller.json noise` on the schematic of d26c195 at every corner of specs/trim_2p.toml against the design point's prediction.

| Corner | Predicted (µV) | Bench (µV) | Error |
|---|---|---|---|
| tt | 158.63 | 186.56 | −15.0 % |
| ss_cold | 139.48 | 164.07 | −15.0 % |
| ss_hot | 187.54 | 220.69 | −15.0 % |
| ff_cold | 136.94 | 161.42 | −15.2 % |
| ff_hot | 181.39 | 215.29 | −15.7 % |
| sf_cold | 137.44 | 162.20 | −15.3 % |
| sf_hot | 184.26 | 217.99 | −15.5 % |
| fs_cold | 138.76 | 163.24 | −15.0 % |
| fs_hot | 185.85 | 218.99 | −15.1 % |

The prediction leaves out the second stage, the bias leg and the nulling resistor, and the error is nearly the same at every corner. The longer Rz does not explain the larger error, because the bench read 222.66 µV at ff_hot with rz shortened to 173.25 µm, more than with the design's 499.16 µm. Which part of the circuit the prediction misses more now was not measured. The folded-cascode buffer has the same test at sf_cold, where its estimate stands furthest from the bench, and misses it ("The folded-cascode buffer").

### Area

The area estimate is the outline of the layout generator's own placement. bowbuffer_sizer/layout/placement.py places the rows and their dummies, the two regions with their channels and rings, the spines and the passives' block, and both the generator and the sizer call it. The generator gives it the geometry of the kit's PCells as KLayout draws them. The sizer gives it closed forms of the same PCells in plain Python (bowbuffer_sizer/layout/footprints.py), so no KLayout run takes place inside the search. The estimate is the box around the NWell and pSD of the three rings, which enclose everything else that is drawn.

tests/test_layout_area.py holds both sides to each other. It compares the closed forms with the PCells that KLayout makes for 192 sizes of sg13_lv_nmos and sg13_lv_pmos, ten of rppd and four of cmim, box by box to the nm. It draws the design point and the four edited copies in tests/cases/layouts, reads each GDS's bounding box with KLayout, and compares it with the estimate of the same devices and, for the design point, with the predictions.area_um2 it carries. The tolerance is 1 %, stated once as AREA_TOLERANCE in bowbuffer_sizer/layout/area.py. In a run of `pytest -s tests/test_layout_area.py` on 276435e all 23 tests passed. The test prints no areas, so the table below was read on the same tree by a short script that makes the test's own calls, area.estimate_um2 on each file's devices and area.drawn_um2 on the GDS that cli.write_layout draws. Every estimate equalled its drawn box to the nm, and the design point's figure, rounded to four significant digits, was 0.003 % below it.

| Layout | Estimate (µm²) | Drawn (µm²) |
|---|---|---|
| designs/trim_2p_miller.json | 5297.2 | 5297.2 |
| tail_2_second_6_m6_1 | 3590.6 | 3590.6 |
| tail_2_second_16_m6_2 | 5876.2 | 5876.2 |
| tail_3_second_7_m6_9 | 4047.7 | 4047.7 |
| tail_3_second_16_m6_12 | 6104.8 | 6104.8 |

The earlier estimate scaled gate area, device count and the capacitor from the first layout, and gave 2544 µm² for the design point of cab6582. The folded sizer keeps that scaling, because the folded cascode has no layout.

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

The test exits 0 when every comparison holds. When any misses, it prints "prediction test failed: N of M comparisons outside their tolerance" and exits 1. A test that cannot size or run, for want of tables, of ngspice, of a readable specification or design point or of a printed figure, exits 2 with a line of its own, "prediction test could not run", and `predictions` does the same for a given design point. A refusal is therefore never counted as a missed prediction.

The swapped_tables fault of signoff/trim_2p_miller.toml finds each device's bias in its own table and reads its gm, gds, gmb, cgg and cgd from the other polarity's table at the same current density, VDS and VSB. Sizing completes, and the fault expects the failure line. The fault's command was run with two workers on a patched and on a clean copy of the tree of commit 7b3ce48. With the patch, 239 of 415 comparisons missed. They were every gds, 64 of 90 cgg, 58 of 90 gm, the gain and the phase margin at all nine corners, 8 of 18 tracking errors and the offset. iq, ugb and VGS held, because the operating point is still found in the right tables. The clean copy held all 415. In the .ci/run of a3a6ad4 the fault entry read 239 of 415 outside as well, and the prediction test of the clean tree held all 415. An exchange of the whole tables is not planted, because the sizer then stops at the first operating point, where the input pair's VSB at the four hot corners lies above the tables' 0.6 V.

## What the topology cannot reach

For specs/trim_2p.toml the sizer finds no Miller design that keeps m4 25 mV past its VDSsat at ff_hot and fs_hot. The design point carries "headroom" among its misses, and sizer:miller in signoff/pending says so. The limit comes from the load mirror. The loop rows no longer bind. Since the nulling rule lets Rz·gm6 rise above 1, the design point holds every row at 4σ of its spread with the loss to extraction, with one second-stage unit fewer than the design point before it.

### The mirror diode's knee

At ff_hot the kit's NMOS threshold is low, and a mirror diode of 0.3 µm carrying 50 nA sits below its own knee unless it is long. m4 has the diode's VDS when the first stage is balanced, so it sits there too, and m6's mismatch moves m4's drain voltage by its own gate voltage. `python3 -m bowbuffer_sizer knee specs/trim_2p.toml --corner ff_hot --lengths 5.6,8,10,14,20,28` runs one op deck of single diodes through the project's simulation header. On commit e5f7628 it gave the following.

| L (µm) | VGS (mV) | VDSsat (mV) | VGS − VDSsat (mV) |
|---|---|---|---|
| 5.6 | 133.9 | 168.8 | −34.9 |
| 8 | 154.2 | 178.3 | −24.1 |
| 10 | 168.7 | 185.5 | −16.9 |
| 14 | 193.6 | 198.8 | −5.2 |
| 20 | 224.5 | 216.3 | +8.3 |
| 28 | 258.7 | 236.7 | +22.0 |

So the diode leaves its knee between 14 and 20 µm, and even at 28 µm it sits 3 mV short of the 25 mV that m4 must keep. A wider diode sits lower. With `--width 0.6` the same command gave −3.4 mV at 20 µm and +9.1 mV at 28 µm, and with `--width 0.9` it gave −4.1 mV at 28 µm. m4 can only be lifted further by letting m6 stand above the balance, which costs tracking, or by a longer mirror, which costs the loop. tests/test_attempts.py holds the probe at 14 and 20 µm to 0.1 mV and compares it with the tables at 10, 20 and 28 µm, where they agree within 1.2 mV.

### Attempts

Each attempt is a run of `python3 -m bowbuffer_sizer attempt specs/trim_2p.toml NAME`, which searches with one range of the sizer widened (bowbuffer_sizer/attempts.py). Unlike `size`, it tries every count of bias units within the iq row and not only the first at which a design holds. It writes every candidate into build/attempts/NAME.json and prints, for each mirror or m6 length, the candidate of least shortfall, the one of most headroom, the one of most headroom among those that hold every row with the sizer's margins, and the one of least shortfall among those that keep the headroom margin. The device tables run to 28 µm for these attempts ("Device tables"). Every figure below comes from those files, written by runs on commit 30216da with `--jobs 4`, except mirror_common_centroid_narrow, which was added and run on commit 5b5da9b. Commit 93df094 only prints the worst row at the limits apart from the worst row against the targets, and its runs of `committed` and `mirror_past_knee` wrote the same figures. A share below is the distance of the worst case from the limit, as a share of the limit. "The nearest" is the candidate of least shortfall against the sizer's targets, with the share of its worst row at the limits.

| Attempt (NAME) | What is changed | Best figure | Why it was not kept |
|---|---|---|---|
| committed | nothing, 60 candidates | 3 designs hold every row with margin. The one of most headroom draws 15 units and leaves m4 9.57 mV below VDSsat at ff_hot, against 15.37 mV for the design point | no design keeps the headroom margin. The one of most headroom leaves m4 22.0 mV above VDSsat, but its phase margin falls 19.9 % below its limit |
| mirror_fingers | the mirror has 2 or 3 fingers of 0.3 µm | no design holds every limit. The nearest, two fingers of 10 µm, is 5.8 % short on the gain, with m4 27.9 mV below VDSsat | a wider mirror puts m4 deeper below its knee (22 to 65 mV below at best), and the gain at ff_hot falls with it |
| mirror_length | the mirror is 14 or 20 µm long | at 14 µm, 4 designs hold every row with margin, the best leaving m4 0.88 mV below VDSsat, and 4 keep the headroom margin | of the designs that keep the headroom margin, the one of least shortfall misses the ugb limit by 10.5 % at 14 µm and 9.0 % at 20 µm. The attempt does not divide that shortfall between the mirror's gate capacitance and the other sizes of those designs |
| mirror_past_knee | the mirror is 28 µm long | 10 designs keep the headroom margin | none holds every limit. The nearest is 5.1 % short on ugb, and the nearest of those that keep the headroom margin is 11.7 % short |
| mirror_common_centroid | two units a side, 10 to 28 µm long, as a common-centroid layout would need | at 14 µm a side the gain is 0.2 % short of its limit, with m4 17.2 mV below VDSsat | no design holds every limit. At 28 µm 3 designs keep the headroom margin, and the nearest of them is 16.3 % short on ugb |
| mirror_common_centroid_narrow | two units a side of 0.15/10 µm, which keep the W/L and gate area of one 0.3/10 µm device | none holds every limit. The nearest is 1.8 % short on ugb | m4 sits 37.7 mV below VDSsat at best, because the narrow-width effect lowers the diode's gate voltage |
| second_stage_length | m6 is 2.0 to 4.0 µm long in 0.1 µm steps | among designs that hold every row with margin, m6 of 0.6/2.7 µm at 15 units leaves m4 0.03 mV above VDSsat | no design keeps the headroom margin. The search's own choice moves to 13 units, with m6 of 0.9/3.1 µm and m4 15.9 mV below VDSsat |

In no attempt does a candidate keep the headroom margin and hold every row, even at the limits without the sizer's margins.

Two attempts found designs that hold every row with margin and that the committed ranges leave out. With the finer m6 step the search's choice draws 13 bias units instead of 14, and a 14 µm mirror at 14 units leaves m4 6.6 mV below VDSsat instead of 15.37 mV. Neither was taken here. The noise characterisation stops at 10 µm, so a 14 µm mirror has no noise prediction, and a new design point must be signed off before it replaces the committed one.

The mirror would need a topology of its own, such as a cascoded or level-shifted load, to keep m4 saturated at ff_hot with every row held.
