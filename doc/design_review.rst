Design review table
===================

This table carries each finding of "Design review of the first plan" with the test or run that covers it. A finding whose covering part is not built yet says so, and its part stands in signoff/pending. Two cases found later by reading the architecture and the specification follow as C1 and C2. The cases of a later review of the signed-off trim_2p_miller, which ran its benches at crossings of the passive corners and in fresh mismatch draws, follow as D1 to D7. The cases found while the folded cascode was sized and first simulated follow as F1 to F4. The cases of a second review of trim_2p_miller, which ran its benches on the extracted netlist with fresh seeds and at the input ends, read every device's operating point and read the layout, follow as E1 to E5. Their figures after the fix come from ``signoff run signoff/trim_2p_miller.toml`` on commit 4b7cf65, and the .ci/run of a3a6ad4 read the same sampled figures. The cases of a review of the project's own checks and documents, which probed them in a scratch copy, follow as G1 to G6, and a case found while G2 was fixed as G7. The findings of the section "Review of the plan for any specification and refinement" follow as P1 to P5. Their figures come from the .ci/run of a3a6ad4 unless a row names another run. The cases of a review that ran the loop benches of trim_2p_miller on the extracted netlist of a55b42d with two fresh seeds, where each loop row binds, follow as M1 to M3. The design point was sized again for them, and the rows that name the present design point take their figures from ``signoff run signoff/trim_2p_miller.toml`` on commit 0d2c7de. The cases of a reading of the project's own claims and tests at a55b42d, with small probes on one core, follow as H1 to H6.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The fine ladder spans the coarse step plus the offset difference of OTA_C and OTA_D, so a search that leaves gaps between fine windows leaves more than 2·LSB_f. The paper's 1.5625 mV was locked as the pass mark.
     - high
     - The residual row is the residual over the tool's own bound for the ladder, the codes and the Δ of each run. The bound reduces to 2·LSB_f at Δ = 0, and step III moves the fine window without gaps.
     - Not built yet. The ladder bench (trim_ladder) and the offset-budget study are open in signoff/pending.
   * - R2
     - In weak inversion a wrong width leaves gm and gds where they were and moves VGS by only n·UT·ln 2, so a swapped table was not proven to be caught.
     - high
     - Each device is compared by VGS at its own VSB within ±8 mV and by Cgg within ±20 %, and the tables are looked up by current density in weak inversion.
     - The tables are built with a finger-width axis, because at equal current density the kit's VGS moves by up to 36 mV for the NMOS and 23 mV for the PMOS between finger widths of 0.15 and 5 µm ("Device tables"). A gm/ID lookup above 90 % of the curve's peak is refused and must go by current density, which tests/test_tables.py checks at both ends. The prediction test compares every device's VGS within ±8 mV and its Cgg, gm and gds within ±20 % at all nine corners, and tests/test_predictions.py shows that a value at twice or half the prediction fails. In the .ci/run of a3a6ad4 the worst VGS error was −0.46 mV, for m6 at sf_cold, and the worst gds error −18.97 %, for mb at ff_hot, which is 0.95 of its tolerance. The swapped_tables fault in signoff/trim_2p_miller.toml runs the prediction test with each device's gm, gds, gmb, cgg and cgd read from the other polarity's table at its own bias. Sizing completes, and in the .ci/run of a3a6ad4 239 of 415 comparisons missed (the section "Prediction test" of "The Miller sizer"). A prediction test that cannot size or run exits 2 with a line of its own, so a refusal is no catch.
   * - R3
     - A 0.15 mV floor on tracking hides a factor of 2 for every normal prediction, and a magnitude hides a swapped sign.
     - medium
     - Tracking errors are compared signed at vin_lo and vin_hi, within ±40 % or 20 µV, simulated with reltol 1e-6 and vntol 1 nV.
     - The track bench prints err_lo_mv and err_hi_mv signed and runs at reltol 1e-6 and vntol 1 nV. tests/test_bench_checks.py shows both follow a ±2 mV source in series with inp. The prediction test compares both signed errors at every corner within ±40 % or 20 µV, and tests/test_predictions.py shows that a swapped sign fails for predictions of 0.05 mV and more. Below about 10 µV a swapped sign fits inside the 20 µV floor.
   * - R4
     - A doubled second pole moves a 74° margin to 81.6°, inside a ±8° tolerance.
     - medium
     - Phase margin is compared as tan(90° − PM) within ±30 %.
     - The prediction test compares tan(90° − PM) at every corner, and tests/test_predictions.py shows that a doubled or halved tangent fails.
   * - R5
     - A quarter-width input pair only doubles the pair's share of σ, so a well-matched design still passes with it.
     - high
     - The pair is sized at the least area that meets the offset row with a margin, the load mirror's share is kept small, and σ with a quarter-width pair is predicted.
     - The sizer takes the pair of least area whose predicted σ meets the limit divided by 1.3, with the mirror's variance at most half of the total (39 % at tt in the design point). It predicts σ with a quarter-width pair, 4.98 mV at fs_hot. The quarter_input_pair fault is caught by offset_sigma at all nine corners (see D5 for the measured shares, and "The trim_2p_miller design point" for the figures). The mirror is still drawn one device a side between dummies, not in common centroid.
   * - R6
     - With Rz above 1/gm6 a left-half-plane zero can sit near p2, and a halved Cc still passes.
     - high
     - Rz·gm6 stayed at or below 1 at every corner. This rule was made for the fault's sake and is replaced by the nulling rule of M3, which places the zero and the pole. The margin with Cc halved is still predicted.
     - The nulling rule and its tests (M3). The sizer predicts 47.4° with Cc halved at ss_hot, and the halved_miller_cap fault is caught by phase_margin (42.2° at ss_hot with res and cap bcs, 77 of 81 corners outside, in the sign-off run of 0d2c7de).
   * - R7
     - Voltage injection alone reads T(1 + Zs/Zl) + Zs/Zl, which is about 2° off at the crossing with a wide pair.
     - medium
     - The probe's T is checked against a plain closed-loop AC run through T/(1 + T), within 2 % in −3 dB frequency and 0.2 dB in peaking.
     - The loop bench uses the double-injection probe, and tests/test_bench_checks.py makes the closed-loop comparison at tt.
   * - R8
     - The opened tail-mirror gate floats towards vdd, the tail starves and iq falls to a value that a maximum-only row passes.
     - high
     - The configuration adds iq_floor, at least 85 % of the predicted iq, and the fault is planted against whichever current row its side reaches.
     - The iq_window row holds iq between the sizer's floor, halfway between the least predicted iq and the most that an opened tail can leave (0.656 µA for the present design point), and the specification's 0.8 µA, and tests/test_design.py checks that the configuration carries the floor. A current row catches the opened tail only where its gate starves or opens it, so the catch is the reference gain of G5 and P5. open_tail_mirror_lvs is caught by lvs.
   * - R9
     - The coarse-range figure was measured from a level inside the range by construction, so it could never go negative.
     - medium
     - The figure is the signed distance from the sample's total offset to the nearer end of the coarse range.
     - Not built yet (trim_ladder).
   * - R10
     - The area row's figure is printed by no bench, so the tool refused both locked specification files.
     - medium
     - Layout figures are accepted and predicted from the design point, and a test loads both locked files.
     - The specification reader accepts bench and layout figures, and tests/test_spec.py loads both locked files and refuses 33 bad ones with the file, the row or corner and the key named. Sign-off measures $top.area_um2 on the drawn layout, 5297 µm² for the present design point, and the sizer's estimate from the generator's placement gives the same (G2).
   * - R11
     - One unmet row made the sizer exit non-zero, so make stopped before layout and sign-off.
     - medium
     - A design point with marked misses is written and the tool exits 0, and each topology has its own make target.
     - Each design has its own make target. tests/test_miller.py sizes a specification whose iq row no Miller buffer can meet, and checks that the design point is written with the miss marked, that the miss is printed and that the command exits 0.
   * - R12
     - The sign-off and refinement runs of four designs do not fit 60 minutes on two cores at one second a run.
     - high
     - Trial counts are fixed so that two cores fit, CI prints its run counts and time, and a committed best trial is replayed if the search does not fit.
     - .ci/run prints the number of sign-off decks and its own time. Refinement is not built yet (sizer:refine).
   * - R13
     - At 80 kHz into 5 pF the hand budget leaves about 8 % of room on 0.4 µA.
     - medium
     - The trim_5p bandwidth row was set to 60 kHz before the file was locked, and the bound counts C1(1 + CL/Cc), the crossing factor and every bias leg.
     - Not built yet (trim_5p_miller, trim_5p_folded).
   * - C1
     - The residual bound grows with the codes that step I settled on, so a step I that cannot reduce the fine span (18.25 mV at Δ = +12 mV) still prints a passing residual ratio.
     - high
     - The ladder bench measures the fine-ladder span after step I and prints a failing residual_ratio whenever the span lies outside one to two coarse LSBs.
     - Not built yet. The rule is part of the ladder bench's description in signoff/pending (``trim_ladder:*``).
   * - C2
     - The fine ladder, a resistor between two buffer outputs, is not stated, and the benches load out only with cload, so a buffer with a high closed-loop output resistance passes every row and still misses tracking in the ladder.
     - high
     - The fine ladder's total resistance is stated as 1 MΩ, and every topology is held to the tracking limit with that load between two buffers two coarse steps apart.
     - The fine_load bench and the fine_load_tracking rows of signoff/trim_2p_miller.toml and signoff/trim_2p_folded.toml. In the .ci/run of 920d317 the Miller buffer's row read at most 0.531 mV on its extracted netlist. The folded buffer is built and simulated on its schematic, where fine_load_tracking/schematic read at most 0.270 mV in the same run. Its layout belongs to the next release, so its fine_load_tracking row waits for the extracted netlist as ``trim_2p_folded:spec:fine_load_tracking``, one of the folded buffer's 14 pending rows in signoff/pending.
   * - D1
     - At ff_hot with res and cap wcs the crossing was 199.75 kHz, and 22 of 40 mismatch samples fell below 200 kHz (least 190.8 kHz). The crossing had been set just above 200 kHz at typical Cc.
     - high
     - The sizer sets Cc at the largest cap_cmim of the crossings with the tail current 3σ low, and the configuration carries every corner at the other eight crossings of res and cap, and ugb in 40 samples.
     - signoff/trim_2p_crossings.toml, written by ``python3 -m bowbuffer_sizer crossings``, and the rows ugb and ugb_sampled of signoff/trim_2p_miller.toml. tests/test_miller.py checks the mismatch cases and the crossing read by hand and against the full sweep.
   * - D2
     - At sf_hot with res and cap bcs the phase margin was 56.4°, and 55.6° in the least of 40 samples.
     - high
     - The sizer reads the phase margin at the smallest Cc and Rz with the tail current high against the second stage's by 3σ, and the nulling resistor is rppd, whose resistance moves little with temperature.
     - The rows phase_margin, phase_margin_input_ends and phase_margin_sampled at the hot corners with both passives at bcs, and phase_margin_sampled_deep (M1). The least phase margin of any row is 59.48°, in phase_margin_sampled_deep at ss_hot with both passives at bcs and the input at vin_lo.
   * - D3
     - At ff_cold with res wcs Rz·gm6 was 1.14, above the design's own bound of 1.
     - high
     - Rz is set from the largest resistance of the res corners as well as the largest gm6.
     - The nulling rule reads every res corner (M3). tests/test_nulling_resistor.py measures gm6 and the resistance at all nine corners and res bcs, typ and wcs and holds the simulated Rz·gm6 within 10 % of the design point's, whose greatest is 2.88, at ff_cold with res wcs.
   * - D4
     - At ff_cold, 200 samples gave an iq σ of 18 nA and a greatest iq of 0.8002 µA, because the single bias diode mb is mirrored twelve times over.
     - medium
     - The bias finger is 2 µm by 8 µm, four times the area, and the sizer reads iq at 3σ of the bias mirror's mismatch.
     - The row iq_sampled, 40 samples at each corner of the specification. tests/test_miller.py checks the iq σ by hand.
   * - D5
     - With 200 samples at tt on the schematic, σ was 2.79 mV as drawn, 1.99 mV with the pair at ten times its area and 1.56 mV with the mirror at ten times its area, so the mirror carried more than the pair, against the design note.
     - medium
     - The sizer keeps the mirror's variance at most half of the total, and the shares are measured by a kept command.
     - ``python3 -m bowbuffer_sizer offset-shares`` and tests/test_offset_shares.py. On the present design point it gives the pair 60 % and the mirror 38 % (run named in "The trim_2p_miller design point"). The mirror is not common-centroid: two units a side did not hold the gain and the phase margin (see that note), and this stays open.
   * - D6
     - The opened tail mirror was caught at two of nine corners. At the other seven iq was 0.643 to 0.674 µA, at or above the floor of 0.643 µA.
     - high
     - iq_floor lies halfway between the predicted iq with and without the tail current.
     - Replaced by the reference gain of G5, because the floating gate settles differently from run to run. In the .ci/run of commit 6d05442 one fault run left tt with res at wcs at 0.796 µA, between the two current rows of that time.
   * - D7
     - At ff_hot the least of 40 samples had a loop gain of 61.3 dB, with m4 at a drain voltage of 0.166 V.
     - medium
     - The sizer reads the gain at vin_lo, vcm and vin_hi and at every crossing, and it chooses the mirror as part of the search, so a mirror whose gate voltage starves m4 is not taken.
     - The rows dc_gain_input_ends and dc_gain_sampled at the hot corners with both passives at either end.
   * - F1
     - With 16 µm PMOS cascodes the folded buffer's loop gain at the hot corners was 6 to 8 dB below the sizer's, and its tracking error 2.7 times the prediction at ff_hot. The gate-edge junction of m16's drain leaked 0.68 nA with 1.7 nS into first, against 1.5 nS of cascoded output conductance, and the tables hold the channel alone.
     - high
     - The sizer measures the PMOS drain junction per µm at every corner, puts m16's share on first in the loop, and keeps the PMOS cascodes at 4 µm or less.
     - The prediction test of trim_2p_folded, whose gain is compared within ±3 dB at every corner, and tests/test_folded.py, which checks the measured junction at ff and both temperatures.
   * - F2
     - The two-buffer DC sweep of the fine_load bench failed to converge at single points at abstol 1e-15, and ngspice's transient fallback returned first at vdd and an error of 315 mV at 18 of 81 corners.
     - medium
     - The track and fine_load benches run at abstol 1e-14, which removed every fallback in the failing sweep.
     - The row fine_load_tracking/schematic of signoff/trim_2p_folded.toml at 81 corners, and the Miller configuration's tracking and fine_load rows, which run the same decks.
   * - F3
     - The first bare folded stage drew out on m2's side with inn on m1, so out followed inn and the buffer connection fed back positively. The loop solver read its phase margin as about 268°, which passed the row.
     - high
     - The bare stage takes inn on the output side, and the loop readers refuse a loop whose gain at the lowest frequency is not positive.
     - tests/test_folded.py checks that both folded options feed back negatively and that a positive loop is refused.
   * - F4
     - ``build`` on designs/trim_2p_folded.json wrote the netlist and benches and then failed inside the layout generator with "no device rz".
     - low
     - ``layout`` and ``build`` refuse a topology that the generator does not draw, with a plain line and before anything is written.
     - test_folded_design_has_no_layout in tests/test_design.py. The folded faults rebuild with ``netlist`` alone.
   * - E1
     - At ff_hot with res and cap wcs and the input at 0.6 V, one of 200 mismatch samples crossed at 198.85 kHz. The sizer's 3σ "slow" case had been read at vcm alone, where the crossing is 1.1 kHz higher.
     - high
     - The sizer reads every loop row at every input and passive crossing with each mismatch that moves the loop moved 4σ either way (M2), and holds nominal − 4σ of the predicted spread above the limit plus the measured loss to extraction. The sampled loop rows run at the three inputs, and ugb_sampled_deep holds 200 samples at that corner and input.
     - ugb_sampled (least 207.79 kHz in 960 samples) and ugb_sampled_deep (least 205.04 kHz in 200, mean 4.71σ above the limit). tests/test_loop_spread.py compares the predicted σ of ugb at that corner and input with 40 samples of ngspice (3.26 against 3.46 kHz in a run of the file on 0d2c7de), and tests/test_miller.py holds a case just inside and one just past the 4σ target.
   * - E2
     - At ss_hot with res and cap bcs the phase margin sat only 3.3σ of its sampled spread above 55° (least 55.24°, mean 56.51°, σ 0.46° in 80 samples).
     - high
     - The same spread rule. Where no design holds both loop rows at 4σ, Cc is grown until the crossing and the phase margin hold the same count of σ.
     - phase_margin_sampled at the three inputs (least 59.71° in 960 samples) and phase_margin_sampled_deep (least 59.48° in 400, mean 14.9σ above the limit at ss_hot). The 4σ target was out of reach while Rz·gm6 was held at 1, and is met under the nulling rule of M3.
   * - E3
     - At ff_hot m4 had VDS 0.178 to 0.180 V against PSP's vdss of 0.186 V, and its gds was three times its gds at 0.30 V, so the gain spread there was 0.70 dB.
     - high
     - A headroom rule in the Miller sizer: every saturated device keeps VDS 25 mV above its table VDSsat at every corner, input and mismatch case, and a device below threshold keeps its gds within 1.5 times its gds 100 mV higher. The design point lists VDS and VDSsat of every device and marks "headroom" among its misses.
     - tests/test_headroom.py, with cases 10 mV either side of the margin, ratios either side of the bound, the tightest device and case in both orders, and m4's VDS − VDSsat against ngspice at ff_hot. With nominal devices m4 stays 1.0 to 5.2 mV below its knee at ff_hot in ngspice (a run of the file on 0d2c7de), because the mirror diode of 0.3 µm by 10 µm is itself 16.9 mV below its knee there. The diode clears its knee only between 14 and 20 µm long, and the designs with such mirrors that keep the headroom margin miss the ugb limit (H1, H2). This stays listed in sizer:miller.
   * - E4
     - In the layout mb was one finger at the open end of its row with no dummy, 13.5 µm from m5, m7 was a 12-finger row with bare ends, m6 had no dummies, and rppd and cap_cmim sat outside both guard rings.
     - medium
     - The bias mirror is one row of single fingers with mb in the middle, m5 either side of it and m7 outside, between dummies. m6 has a dummy at each end, and the passives stand in a ptap ring of their own.
     - drc and lvs of signoff/trim_2p_miller.toml, tests/test_bias_row.py for the finger order and tests/test_layout.py, which draws the design point and four edited copies. The copies reach both ends of the sizer's range for m5 and m7 and span more than it writes for m6 ("The trim_2p_miller design point", section Layout). The load mirror is still one device a side between dummies. The row and the longer Rz make the block 5297 µm², over the area stretch row, listed in sizer:miller. No layout check of rings and dummies exists yet (layout:ring_and_dummy_check).
   * - E5
     - At ss_cold with vdd 1.08 V and the input at 0.6 V, outside the 1.2 V of the specification, the tail m5 had VDS 0.072 V against vdss 0.098 V and its current was 7 % low.
     - low
     - None, because the supply is fixed at 1.2 V by the specification. The supply ends are run as scores.
     - "Crossings" gives the scores at 1.08 and 1.32 V.
   * - G1
     - The swapped_tables fault was caught because the sizer refused to size, not by a comparison. A prediction test run with an empty tables folder or without ngspice printed the same "prediction test failed" line and exit code, and would also have counted as a catch.
     - high
     - A prediction test or predictions run that cannot size or run exits 2 with "prediction test could not run", and only comparisons outside their tolerance print "prediction test failed" with their count and exit 1. The fault entry expects that count. The planted bug now reads each device's gm, gds, gmb, cgg and cgd from the other polarity's table at its own bias, so sizing completes and the predictions reach ngspice.
     - tests/test_prediction_command.py (an empty tables folder, ngspice off PATH, missing and garbled inputs, a comparison at 1.01 and 0.99 of its tolerance, and the patch applied to a copy). The swapped_tables fault: in the .ci/run of a3a6ad4 sizing completed, 239 of 415 comparisons missed (gds at all 90, dc_gain and phase_margin at all nine corners) and the command exited 1 with the count.
   * - G2
     - With the iq bound halved, the referred noise density doubled or the area constant doubled in a copy, every test still passed. The noise prediction read 12 % below the schematic's noise bench, the area estimate was scaled from the first layout, and neither figure had a second source.
     - medium
     - The noise prediction is held to the noise bench at its worst corner, the iq bound to its closed form, and the area estimate to the drawn layout. The area estimate is now made from the layout generator's own placement, which the generator and the sizer share.
     - tests/test_noise_bench.py holds the Miller prediction within ±18 % of the bench at ff_hot (−15.7 % for the present design point, where a doubled density reads +19.2 %; −12.9 % and +23.2 % for the one before). The folded buffer's estimate is −51 % of its bench at sf_cold, and its case stays in as an expected failure (sizer:folded). tests/test_iq_bound.py holds the bound to ibias + b + 2√(ac) within 1 % at ff_hot (0.28621 µA both). tests/test_layout_area.py compares the placement's closed-form footprints with 206 PCells and the estimate with the drawn box of the design point and four edited copies within 1 %, and all five were equal to the nm in the test run of 276435e (5297.2 µm² for the design point). The folded sizer keeps the old scaling, because the folded cascode has no layout. For the present Miller design point that scaling gives 2458 µm² (``python3 -c "from bowbuffer_sizer import design, folded, miller; print(folded.area_estimate(miller.sizes_of(design.load('designs/trim_2p_miller.json'))))"`` on commit 920d317), 54 % below the 5297 µm² drawn in the .ci/run of 920d317. The folded design point's 3627 µm² is therefore no evidence that its area row is met (sizer:folded).
   * - G3
     - ``tables`` accepted 12 of 14 refused specification cases and wrote tables for kit nokit. A table with gds 0 loaded and a lookup divided by zero. A design point with cell "trim 2p" wrote a broken subcircuit, and "../escaped/trim" wrote outside the cells folder.
     - medium
     - Every command reads its specification through the specification reader, tables refuse an id, gds or cgg that is not positive, and a cell must be a letter followed by letters, digits and underscores.
     - tests/test_spec.py runs ``tables`` on every refused case (33, each exit 2 with nothing written), tests/test_tables.py loads tables with gds 0, below 0 and at the least positive float, and tests/test_design.py refuses "trim 2p", "../escaped/trim" and "trim.2p" through ``netlist`` with nothing written.
   * - G4
     - For a row with both a minimum and a maximum the worst-corner pick read the maximum alone, so a row with min 0.70 and max 0.80 and values 0.65 at tt and 0.78 at ff_cold was marked met. The shortfall's maximum side was untested.
     - medium
     - A row with both limits is judged by the least margin on either side in the worst-corner pick, the targets and the shortfall of both sizers, each side read at its own bound of the predicted spread.
     - tests/test_row_limits.py, with unequal values in both orders for each side, cases just past each limit on each side, and the shortfall's maximum side. The specifications have no such row yet, so the design points did not change.
   * - G5
     - The opened tail mirror was caught by a current row only where its floating gate happened to starve or open the tail. In two CI runs of an earlier layout the gate settled low at 3 corners and at 12, so the second fault entry was caught by chance.
     - high
     - The patch puts both m5 fingers on one gate net of their own. iq_window holds iq between the sizer's floor and the specification's maximum, in place of iq_floor. The reference bench solves the operating point at ibias and 1.1·ibias and prints Δiq/Δibias, and reference_gain holds it between bounds that the sizer writes (13.11 to 15.02 for the present design point, around 14 with the tail and 12 without it). The fault open_tail_mirror_gain is judged by that row.
     - In the .ci/run of 920d317 reference_gain read 14.03 to 14.08 on the extracted netlist, and under open_tail_mirror_gain all 81 corners were outside its bounds. The 36 hot corners read 12.05 to 12.07. At the cold corners and tt the floating gate does not settle alike in the bench's two operating points, and the gain read from −117.4 to 19.17 there. The sign-off run of 0d2c7de, on the same design point, also had all 81 corners outside, from −264.6 to 159.4. For the design point before this one the .ci/run of a3a6ad4 read 13.05 to 13.08 at the hot corners and left three ss_cold corners at 14.19, inside that design point's bounds, and an earlier run read 14.86 at three fs_cold corners. So the row catches the fault in every run at the hot corners, but not at every corner in every run. tests/test_miller.py compares the bounds with a hand sum of the mirror ratios from the finger counts, tests/test_design.py checks that the configuration carries the design point's numbers, and tests/test_bench_checks.py compares the bench with two op runs and holds a tail gate at its own bias inside the iq window.
   * - G6
     - Figures in the documents named no run, and several came from older netlists (the drawn area, the iq_floor catch count, "Bench checks", the worst gds error and the fault rows).
     - low
     - Every figure in the documents is restated from the newest CI run or names the run that made it, or is dropped.
     - The documents restate their figures from the .ci/run of a3a6ad4. Figures from runs outside CI (the offset shares, "Bench checks", the noise bench and the crossing scores) name their own runs.
   * - G7
     - The iq bound's weak-inversion slope was read from the least ID/gm of the pair's table, and at the cold corners gm changes sign in the leakage below a few fA, so the bound there was negative (−8.39 µA at ss_cold). The design point's bound, the greatest over the corners, was set at a hot corner and did not change.
     - low
     - The slope is read only where gm is positive, and the folded sizer shares the same function.
     - tests/test_iq_bound.py holds n between 1 and 1.5 at every corner (1.17 to 1.21).
   * - P1
     - Refinement that minimises iq alone, with Rz free, runs to Rz·gm6 = 2 (I6 from 600 to 400 nA at 59.6°), past the nulling rule of that time, and a pair grown to twice its area lets a quarter-width pair pass (4.8 → 3.6 mV predicted).
     - high
     - Every trial is held to the sizer's rules (the nulling rule, headroom, mirror share, least-area pair), with area the second objective and the full case list run before a trial is committed.
     - Not built yet (sizer:refine).
   * - P2
     - Four designs with sampled loop and iq rows at three inputs need 3127 decks a Miller design, 12,508 in all, 46 minutes on two cores at today's deck times before tables and faults.
     - high
     - Passive crossings only where the cell holds the passive, the loop sampled at three inputs at the hot corners only, iq at vin_lo only, no search in CI, and deck counts with the mean deck time printed.
     - .ci/run prints each configuration's deck count with its mean ngspice run time (tools/deck_times.py, tests/test_deck_times.py). The rest waits for the trim_5p designs (``trim_5p_miller:*``, ``trim_5p_folded:*``).
   * - P3
     - On trim_5p the gain and the phase margin trade, and each attempt's tie rule picks a different end, so a row met by one attempt fails CI in the next and neither row can be shown out of reach.
     - high
     - The row given up is named in advance (iq for the Miller buffer), and every attempt holds every other row and minimises iq.
     - Not built yet (``trim_5p_miller:*``).
   * - P4
     - A refined design point written by the replay fails [[rebuilt]] on the first landing, or by a last-digit difference later.
     - medium
     - The hand design point stays what ``size`` writes, refined sizes come from a committed trial log and are rebuilt exactly from it, and the replay's figures are compared with the log within 0.1 %.
     - Not built yet (sizer:refine).
   * - P5
     - A floating tail gate that settles within n·UT·ln 2.8 of its bias (27 mV at −40 °C to 46 mV at 125 °C) leaves iq inside a two-sided current row, and opening one tap of an m5 split around mb puts iq on the floor itself (0.70596 against 0.706 µA). No current row can catch such a fault.
     - medium
     - The reference gain, which loses the tail's ratio wherever its gate settles, as in G5.
     - reference_gain and open_tail_mirror_gain, as in G5. A gate that settles near its bias leaves iq inside the window and the gain near 1 plus m7's ratio (12.06 for the present design point), which tests/test_bench_checks.py holds outside the bounds.
   * - M1
     - At ss_hot and at ss_cold with res and cap bcs and the input at vin_lo, one of 200 fresh samples fell below 55° with each of two seeds at ss_hot (54.90° and 54.91°, mean 56.4°, σ 0.5°), and one with one seed at ss_cold (54.90°). The same die failed at both corners.
     - high
     - The nulling rule of M3 lets Rz grow, which lifts the phase margin, and phase_margin_sampled_deep holds 200 samples at both places.
     - phase_margin_sampled_deep (least 59.48° in 400 samples, at ss_hot with sample 181). With seeds 777001 and 777002, which no configuration uses, the least of 200 samples was 59.02° and 59.51° at ss_hot and 64.09° and 64.69° at ss_cold, none below 55°, and the means sat 13.1σ to 22.9σ above the limit (``signoff sim signoff/trim_2p_miller.toml loop --corner ss_hot_res_bcs_cap_bcs,ss_cold_res_bcs_cap_bcs --at vcm=0.4 --samples 200 --seed S`` on 0d2c7de).
   * - M2
     - The sizer's spread left out m6, whose gate voltage is m4's drain voltage, so it predicted a gain σ of 0.242 dB at ff_hot with res and cap wcs where 100 samples of each of two seeds gave 0.75 and 0.67 dB.
     - medium
     - Every device whose mismatch moves a loop figure is in the spread. m6 moves its own gate voltage, the pair's offset moves out, and the load mirror's offset moves out as well as the tail's split.
     - tests/test_loop_spread.py compares the predicted gain σ at ff_hot with res and cap wcs and the input at vin_lo with 200 samples of the schematic within 0.85 to 1.15 (0.609 dB predicted against 0.610 dB sampled, in a run of the file on 0d2c7de). tests/test_miller.py works out each device's move by hand. dc_gain_sampled's mean sits 6.43σ above the limit where it binds.
   * - M3
     - The sizer held Rz·gm6 at or below 1 so that a halved Cc would not pass. The phase margin at ss_hot with res and cap bcs was 57.43° with rz at 147 µm and 60.91° at 294 µm on the schematic.
     - high
     - A nulling rule on where the zero and the pole sit. Above Rz·gm6 = 1 the left-half-plane zero must stay 3 times above the crossing and the pole of Rz with C1 5 times above it, at every corner, input, res and cap corner and mismatch case. Rz is the longest that keeps the rule. The loop model carries the resistor's own capacitance to the bulk, which a 0.5 µm rppd of 499 µm puts at about 47 fF. The halved_miller_cap fault stays and is judged as before.
     - tests/test_nulling_resistor.py, with zeros at 2.9 and 3.1 times the crossing, poles at 4.9 and 5.1 times, the lowest of each in both orders, refused inputs, and the lowest zero of the design point worked out from ngspice (3.23 predicted against 3.24 from ngspice, at ff_cold with res and cap wcs and the input at vin_lo, in a run on 0d2c7de). tests/test_nulling_step.py steps the input by 10 mV at the lowest zero's corner and at ss_hot with res and cap bcs, and the design settles to 0.1 % sooner than a copy with Rz·gm6 = 1 at both (the section "Nulling rule" of "The Miller sizer").
   * - H1
     - The three attempts behind sizer:miller and "What the topology cannot reach" were sizer runs on an uncommitted tree. The committed sizer could run none of them (one mirror finger, tables to 10 µm, no 0.1 µm step for m6), and their figures (52.6 dB, 3 %, 13 to 16 %, −1.2 mV) named no run. The load mirror's reason in "The trim_2p_miller design point" was of the same kind.
     - high
     - Each attempt is a command, ``python3 -m bowbuffer_sizer attempt specs/trim_2p.toml NAME``, that searches with one range widened over every count within the iq row (``miller.Ranges``). The tables run to 28 µm. The attempts were run again on the current sizer, with a 28 µm mirror and common-centroid mirrors added, and the reasons follow their figures.
     - tests/test_attempts.py checks that each attempt changes only the ranges it names, the picks and the search's choice with unequal values in both orders, and refuses an unknown attempt and a missing tables folder. The table of "What the topology cannot reach" names each command, and its figures come from runs on 30216da (the common-centroid attempt of 0.15 µm units from a run on 5b5da9b). In no attempt does a design keep the headroom margin and hold every row, even at the limits. sizer:miller now gives those figures.
   * - H2
     - "The mirror diode sits below its own knee at 50 nA, whatever its size" was false beyond 20 µm. A 0.3 µm diode at ff_hot read VGS − VDSsat of −34.9, −24.1, −16.9, −5.2, +8.3 and +22.0 mV at 5.6, 8, 10, 14, 20 and 28 µm.
     - medium
     - The claim is restated in "The Miller sizer", in E3 and in sizer:miller, with the probe as a command, ``python3 -m bowbuffer_sizer knee``. What the longer mirrors cost is the attempts' figures (H1).
     - tests/test_attempts.py runs the probe at 14 and 20 µm and holds it to −5.2 and +8.3 mV within 0.1 mV, and compares it with the tables at 10, 20 and 28 µm within 2 mV (at most 1.2 mV apart in a run of the file on 59727b3). ``knee specs/trim_2p.toml --corner ff_hot --lengths 5.6,8,10,14,20,28`` on e5f7628 printed the six figures of the case to 0.1 mV.
   * - H3
     - The starved_cascode_bias patch said "4 fingers of 2 um", but w is the total width, so it draws 2 µm in four fingers of 0.5 µm instead of one finger of 0.15 µm.
     - low
     - The patch's comment and "The folded-cascode buffer" say what the patch draws. The patch itself is unchanged.
     - The fault runs of the .ci/run of 920d317, where the patched copy caught tracking at 3.61 mV at ss_cold with 45 of 81 corners outside.
   * - H4
     - Three own tests could not fail for want of their tool or figure. The folded noise case was a loose xfail, so it read XFAIL without ngspice and would pass once mended. The unfed reference bench accepted any SimulationError. tests/test_layout_area.py compared the area estimate with itself.
     - medium
     - The folded noise case holds its error within a point of the measured −51.21 % and is a strict xfail on its own exception, so a failed bench is a failure. The reference case matches its own error text and the divide in its log. The area case compares the estimate with the area the design point was written with. The PMOS thermal-floor miss of tests/test_noise.py, strict but without its exception, now names AssertionError too.
     - tests/test_noise_bench.py (with the band's edges just inside and outside), tests/test_bench_checks.py, tests/test_layout_area.py and tests/test_noise.py. With ngspice taken off PATH, both noise-bench cases, the reference case and the thermal-floor cases fail or error instead of passing.
   * - H5
     - "The folded-cascode buffer" said the bare stage's 703 comparisons came from a .ci/run, which never runs them. C2 said the folded buffer was not built, and G2 gave a 31 % area figure with no run.
     - low
     - Each figure names the run that made it, or is dropped.
     - ``prediction-test specs/trim_2p.toml --topology folded_bare`` on 920d317 held 703 of 703 comparisons, named in the note. C2 and G2 are restated from the .ci/run of 920d317, and G2 gives the old scaling's 2458 µm² against the 5297 µm² drawn.
   * - H6
     - Lesser points. extraction-loss had no tests for a short line, a wrong unit or a word for a number, and read a file of schematic rows as loss to extraction. Its target test compared the targets with the file they came from. sizer:miller left out the headroom refusal at fs_hot. The folded design point marked area met from the old scaling, and sizer:folded did not say so. The prediction command's tolerance tests tried only the upper side. The layout cases were called the ends of the sizer's range. The docs gave open_tail_mirror_gain as 78 of 81 corners outside.
     - low
     - extraction-loss refuses a row of any netlist but the extracted one. The target test reads a later extraction. sizer:miller names fs_hot, and sizer:folded the area mark. The layout cases are described as what they are, and the fault's figures come from the .ci/run of 920d317.
     - tests/test_extraction_loss.py (each garbled line exits 2 with its own message, the same file passes as layout rows and is refused as schematic rows, and the targets hold over the extraction of 920d317, ugb loss 1.25 to 2.11 % and phase-margin loss 0.75° to 1.04°). tests/test_prediction_command.py tries 0.99 and 1.01 of each command-level tolerance on both sides. tests/test_layout.py checks that the cases span what the sizer writes. G5 gives all 81 corners outside.
