# Bench checks

tests/test_bench_checks.py compares every figure that the trim_2p_miller benches print with a second simulation or a hand calculation. It runs on the schematic netlist cells/trim_2p_miller.spice at the tt corner of specs/trim_2p.toml, through `simulate.run`, one ngspice run per folder under pytest's tmp_path. Each bench is changed only in a copy of its text inside the test, and a printed name that is missing or not a finite number fails the test.

    .venv/bin/python -m pytest -q tests/test_bench_checks.py

The whole file took 6.5 s in the run below, which ran its simulations one at a time with pytest held to two cores.

## Results

The figures below are from `pytest -s tests/test_bench_checks.py --junitxml=FILE` on commit 276435e, on the schematic at tt, read from the properties that each test records in that file. All fourteen tests passed.

| Test | Figure | Compared with | Tolerance | Bench | Reference |
|---|---|---|---|---|---|
| test_iq_equals_sum_of_vdd_branches | iq_ua | sum of the currents in every cell pin tied to vdd, read with 0 V sources in a copy of the subcircuit | 1 % | 0.70301 uA | 0.70301 uA (mb 0.04996, m5 0.09982, m7 0.55322, bulks below 1 pA) |
| test_iq_matches_unit_arithmetic | iq_ua | 50 nA times 1 + 2 + 11 units, the units taken from the drawn W/L of mb, m5 and m7 | 5 % | 0.70301 uA | 0.700 uA |
| test_probe_gain_predicts_closed_loop[bench] | probe T | T/(1+T) against a closed-loop AC run without the probe, -3 dB frequency and peaking | 2 %, 0.2 dB | 454.54 kHz, 0.000 dB | 454.00 kHz, 0.000 dB |
| test_probe_gain_predicts_closed_loop[loaded_inn] | probe T | as above, with a second cload on the inn side of the probe | 2 %, 0.2 dB | 416.90 kHz, 0.938 dB | 416.68 kHz, 0.939 dB |
| test_ugb_and_pm_match_probe_gain | gain_db | 20 log10 of the probe's T at 0.1 Hz, read in Python from the written vectors | 0.1 dB | 74.838 dB | 74.838 dB |
| test_ugb_and_pm_match_probe_gain | ugb_khz | unity crossing of the same T, interpolated in log frequency | 1 % | 318.82 kHz | 318.68 kHz |
| test_ugb_and_pm_match_probe_gain | pm_deg | 180 plus the unwrapped phase of T at that crossing | 1 % | 69.449 deg | 69.453 deg |
| test_offset_follows_shift_at_inp | vos_mv | change from the plain run with +2 mV and -2 mV in series with inp | 2 % | +1.9996, -1.9996 mV | +2, -2 mV |
| test_tracking_ends_follow_shift_at_inp | err_lo_mv, err_hi_mv | change from the plain run with +2 mV and -2 mV in series with inp | 2 % | +1.9995 and +1.9997, -1.9995 and -1.9997 mV | +2, -2 mV |
| test_track_figures_match_own_reading | err_mv | largest abs(v(out) - v(inp)) over the written sweep | 1 % | 0.24336 mV | 0.24336 mV |
| test_track_figures_match_own_reading | err_lo_mv, err_hi_mv | vout minus vin from an op with the input at vin_lo and at vin_hi | 5 uV | 0.24336, 0.20337 mV | 0.24336, 0.20337 mV |
| test_noise_total_matches_spectrum | vn_uv | square root of the trapezoid of onoise_spectrum squared over 1 Hz to 10 MHz, in log frequency | 3 % | 186.56 uV | 186.68 uV |

The plain runs read vos_mv = 0.2213 mV, err_lo_mv = 0.2434 mV and err_hi_mv = 0.2034 mV.

## Reference bench

The reference bench's three tests are part of the same run.

| Test | Figure | Compared with | Tolerance | Bench | Reference |
|---|---|---|---|---|---|
| test_reference_gain_matches_two_op_runs | gain | (iq at 1.1 ibias − iq at ibias) / 0.1 ibias from two runs of the op bench | 0.1 % | 14.05151 | 14.05150 |
| test_tail_gate_held_at_its_bias_is_caught_by_the_gain_alone | iq_ua, gain | iq_window and reference_gain of the configuration, with m5's gate held at mb's predicted source-gate voltage at tt | inside, below | 0.70331 uA, 12.062 | 0.656 to 0.8 uA, at least 13.11 |
| test_reference_bench_without_a_reference_current_fails | gain | ngspice's error on the division by a zero step | must fail | fails | |

The held gate stands for a floating gate that settles at its own bias. The tail then keeps its current, so iq stays inside its window, but it no longer follows ibias, and the gain falls to about the sum of the other ratios, 12, that is mb's own 1 plus m7's 11.

## Notes

No bench was found wrong. Note that vn_uv, at 187 uV, is above the 150 uV stretch row of the specification. That is a property of the design and not a fault of the bench.

The probe check runs twice because with only a MOS gate on inn, almost none of the injected current flows into the inn side. The current ratio then barely moves T, and a wrong sign there would still pass the plain comparison. With a second cload on inn, the current half counts. Copies of the loop bench on 276435e with `into_inn` negated, or with -2 in place of +2 in the denominator of `loop_gain`, fail the loaded case and pass the plain one. Note that the plain buffer does not peak at this design point, so the plain case compares two peakings of 0 dB, and only the loaded case, at 0.94 dB, tests the peaking.

The ±2 mV shifts move both ends of the track bench by the same amount, so they cannot tell err_lo_mv from err_hi_mv. The op runs at vin_lo and vin_hi do, because the two ends differ by 40 uV and the tolerance is 5 uV. The track error is positive across the whole sweep at tt, from 0.203 to 0.243 mV, so in the plain run a `meas max` of the signed error would give the same err_mv as the magnitude does. With -2 mV in series with inp the error is negative everywhere, and test_tracking_ends_follow_shift_at_inp then requires err_mv to equal the larger magnitude of the two ends within 2 %. A copy of the track bench on 276435e with the signed maximum fails that case.
