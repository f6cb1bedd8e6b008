# Mismatch record

The startup bench is run here with 100 mismatch samples at each corner, with its own draw of samples (seed 300) so that it does not repeat the samples of CI. Each sample is one whole power-up, calibration and settled VREF. The residual offset is VCORE minus FB at the end of the run, and the untrimmed offset the same at the end of the wait, with the trim at mid-scale. A trim search gives the parts drawn under the same seed their absolute trim at 27 C, and the behavioural model repeats the calibration of every startup sample.

This file is written by tools/mismatch_record.py (`make mismatch`), last run on 2026-12-26, with these commands, where CORNER is each corner in turn:

- `signoff sim signoff/iglrefcal.toml startup --corner CORNER --samples 100 --seed 300 -j 4 --out build/mismatch/CORNER`
- `signoff sim records/iglrefcal_records.toml trimsearch --corner CORNER --samples 100 --seed 300 -j 4 --out build/mismatch/trimsearch/CORNER`
- `model_calibrations(CORNER, untrimmed offsets, build/mismatch/model) of tools/model_calibration.py`

The figures of each sample are read from the post.log and run.log of its run folder, build/mismatch/CORNER/spec/startup/CORNER_sample_N and build/mismatch/trimsearch/CORNER/spec/trimsearch/CORNER_sample_N. Standard deviations are taken with n - 1.

Schematic of iglrefcal_amp, iglrefcal_dac, iglrefcal_divider, sky130_fd_sc_hd__inv_1, as the closing line of signoff sim puts it. A cell that it does not name there, such as a drawn iglrefcal_core, is simulated from its extracted layout.
Schematic of sky130_fd_sc_hd__buf_1, iglrefcal_amp, iglrefcal_dac, iglrefcal_divider, sky130_fd_sc_hd__inv_1, as the closing line of signoff sim puts it. A cell that it does not name there, such as a drawn iglrefcal_core, is simulated from its extracted layout.

## Results

| Corner | Samples | Worst residual (mV) | Its sample | Signed residual (mV) | Untrimmed least (mV) | Untrimmed greatest (mV) | Untrimmed sigma (mV) | VREF mean (V) | VREF sigma (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 100 | 0.3784 | 3000019 | -0.2889 to 0.3784 | -2.033 | 1.154 | 0.556 | 0.90414 | 9.45 |
| slow | 100 | 0.4297 | 3000091 | -0.2532 to 0.4297 | -2.172 | 0.990 | 0.556 | 0.90968 | 11.60 |
| fast | 100 | 0.3339 | 3000013 | -0.3297 to 0.3339 | -1.900 | 1.254 | 0.549 | 0.90785 | 8.33 |

## Supply current

The macro must draw at most 45 uA with its rated load, the figure that the specification states, at every corner and over mismatch. The supply current of each sample is the mean over the 10 us of its startup run before the VTRIM change.

| Corner | Samples | Least (uA) | Greatest (uA) | Samples above 45 uA |
|---|---|---|---|---|
| tt | 100 | 32.36 | 35.38 | none |
| slow | 100 | 26.41 | 29.52 | none |
| fast | 100 | 39.96 | 43.05 | none |

## Power-down and wake

Each startup run ends with a PD pulse of 20 us after CAL_DONE and a wake with the held code. VREF must be within 1% of its final value with CAL_DONE high within 40 us of PD falling, the residual offset after the wake must stay within 1 mV, and the wake must start no search.

| Corner | Samples | Latest wake (us) | Its sample | Worst residual after the wake (mV) | Its sample | Samples that miss |
|---|---|---|---|---|---|---|
| tt | 100 | 33.79 | 3000006 | 0.3905 | 3000019 | 0 |
| slow | 100 | 33.79 | 3000048 | 0.4447 | 3000091 | 0 |
| fast | 100 | 33.79 | 3000055 | 0.3447 | 3000013 | 0 |

## Absolute trim at 27 C

The trim search bench holds each part at 27 C, with the corner's process, supply and passives, by single-point DC sweeps of temperature. It first finds the offset code that puts FB nearest VCORE in closed loop at VTRIM 100000 (the closed-loop null that the calibration approximates, without its comparator and trip point), then the VTRIM code that puts VREF nearest 0.9 V, and sweeps the trimmed part from -40 to 85 C. A part must land within 2.5 mV of 0.9 V at 27 C and within 0.6% of 0.9 V over -40 to 85 C. The trim search draws its samples in its own deck, whose netlist differs from the startup deck's, so its sample N is another part than sample N of startup.

| Corner | Samples | Offset codes | VTRIM codes | Untrimmed VREF (V) | Untrimmed sigma (mV) | Worst error at 27 C (mV) | Its sample | Worst over temperature (%) | Its sample | Parts that miss |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 100 | 29 to 34 | 24 to 38 | 0.8798 to 0.9267 | 9.92 | +1.73 | 3000082 | 0.936 | 3000077 | 22 |
| slow | 100 | 29 to 34 | 23 to 37 | 0.8818 to 0.9317 | 10.50 | -1.71 | 3000093 | 0.788 | 3000065 | 13 |
| fast | 100 | 29 to 34 | 25 to 38 | 0.8800 to 0.9236 | 9.32 | -1.66 | 3000092 | 0.875 | 3000018 | 46 |

## Calibration of the model against the transistors

For each startup sample, the behavioural model, fitted at the corner by its own bench, is given the sample's untrimmed offset and runs the calibration. Its found code and residual are compared with the code that the transistors found and their signed residual.

| Corner | Samples compared | Codes that differ | Largest residual difference (mV) | Its sample |
|---|---|---|---|---|
| tt | 100 | 8 | 0.6306 | 3000094 |
| slow | 100 | 7 | 0.5733 | 3000086 |
| fast | 100 | 2 | 0.5823 | 3000058 |

## Failures

Samples that gave no figures, samples that miss a limit or target, and rows that signoff did not report as met, are listed here.

- tt: trim search: sample 3000003: 0.733% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000004: 0.683% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000008: 0.733% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000018: 0.660% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000020: 0.717% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000021: 0.602% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000025: 0.655% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000026: 0.823% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000035: 0.734% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000036: 0.674% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000038: 0.652% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000044: 0.608% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000045: 0.653% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000047: 0.610% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000063: 0.655% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000065: 0.684% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000077: 0.936% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000083: 0.734% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000093: 0.629% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000094: 0.669% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000095: 0.703% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000097: 0.717% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000003: 0.739% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000019: 0.703% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000020: 0.739% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000025: 0.625% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000035: 0.785% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000036: 0.705% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000039: 0.742% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000045: 0.601% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000049: 0.638% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000065: 0.788% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000083: 0.715% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000094: 0.677% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000097: 0.681% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000010: 0.638% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000013: 0.669% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000017: 0.682% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000018: 0.875% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000019: 0.709% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000020: 0.769% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000021: 0.737% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000023: 0.611% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000024: 0.651% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000031: 0.752% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000034: 0.600% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000035: 0.738% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000036: 0.707% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000037: 0.640% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000039: 0.781% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000040: 0.651% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000043: 0.743% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000045: 0.693% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000047: 0.714% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000049: 0.611% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000051: 0.606% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000052: 0.679% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000054: 0.630% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000056: 0.610% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000057: 0.683% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000058: 0.672% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000059: 0.746% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000060: 0.643% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000061: 0.722% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000062: 0.668% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000064: 0.624% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000065: 0.633% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000066: 0.744% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000067: 0.784% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000068: 0.736% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000073: 0.674% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000077: 0.629% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000078: 0.660% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000082: 0.650% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000087: 0.625% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000088: 0.658% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000091: 0.667% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000093: 0.663% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000096: 0.609% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000099: 0.680% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000100: 0.661% from 0.9 V over -40 to 85 C

## Rows as signoff printed them

- tt: row vref_typical, met on the schematic: 0.903353 V (at least 0.891, at most 0.909) at tt
- tt: row vref_corners, met on the schematic: 0.903353 V (at least 0.855, at most 0.945) at tt
- tt: row settle_time, met on the schematic: 92.0051 us (at most 150) at tt
- tt: row supply_current, met on the schematic: 33.7709 uA (at most 45) at tt
- tt: row residual_offset, met on the schematic: 0.378419 mV (at most 1) at tt sample 3000019; 100 values from 0.0026065 to 0.37842
- tt: row residual_offset_goal, met on the schematic: 0.378419 mV (at most 0.6) at tt sample 3000019; 100 values from 0.0026065 to 0.37842
- tt: row offset_untrimmed, measured on the schematic: -1.56363 mV (no limit) at tt sample 3000001; 100 values from -2.033 to 1.1538
- tt: row vref_spread, measured on the schematic: 0.009445275 V (no limit) at tt, sigma of 100 samples
- tt: row residual_offset_slow_ramp, met on the schematic: 0.156363 mV (at most 1) at tt ramp=0.001 release=0.00100201
- tt: row vtrim_change_done_low, met on the schematic: 1.7056 us (at most 2) at tt
- tt: row vtrim_change_order, met on the schematic: 1.00005 us (at least 0) at tt
- tt: row vtrim_change_done_high, met on the schematic: 7.99984 us (at most 8.1) at tt
- tt: row vtrim_change_settled, met on the schematic: 0.000964534 % (at most 1) at tt
- tt: row vtrim_ends_settle_time, met on the schematic: 92.0051 us (at most 150) at tt vtrim=0 vtrim_new=63
- tt: row vtrim_ends_residual_offset, met on the schematic: 0.118203 mV (at most 1) at tt vtrim=0 vtrim_new=63
- tt: row vtrim_ends_change_done_high, met on the schematic: 7.99992 us (at most 8.1) at tt vtrim=0 vtrim_new=63
- tt: row vtrim_ends_change_settled, met on the schematic: 0.00937285 % (at most 1) at tt vtrim=0 vtrim_new=63
- tt: row supply_current_every_corner, met on the schematic: 33.7709 uA (at most 45) at tt
- tt: row supply_current_mismatch, met on the schematic: 35.3767 uA (at most 45) at tt sample 3000084; 100 values from 32.361 to 35.377
- tt: row power_down_done_low, met on the schematic: 0.00560163 us (at most 0.1) at tt
- tt: row wake_settle, met on the schematic: 33.7855 us (at most 40) at tt
- tt: row wake_settle_mismatch, met on the schematic: 33.7861 us (at most 40) at tt sample 3000006; 100 values from 33.785 to 33.786
- tt: row wake_residual_offset, met on the schematic: 0.390476 mV (at most 1) at tt sample 3000019; 100 values from 0.0018263 to 0.39048
- tt: row wake_searches, met on the schematic: 0 (at most 0) at tt
- tt: row wake_code_held, met on the schematic: 0 (at most 0) at tt
- slow: row vref_typical, met on the schematic: 0.908958 V (at least 0.891, at most 0.909) at slow
- slow: row vref_corners, met on the schematic: 0.908958 V (at least 0.855, at most 0.945) at slow
- slow: row settle_time, met on the schematic: 92.0056 us (at most 150) at slow
- slow: row supply_current, met on the schematic: 27.7953 uA (at most 45) at slow
- slow: row residual_offset, met on the schematic: 0.429747 mV (at most 1) at slow sample 3000091; 100 values from 0.00036541 to 0.42975
- slow: row residual_offset_goal, met on the schematic: 0.429747 mV (at most 0.6) at slow sample 3000091; 100 values from 0.00036541 to 0.42975
- slow: row offset_untrimmed, measured on the schematic: -1.68756 mV (no limit) at slow sample 3000001; 100 values from -2.1724 to 0.99013
- slow: row vref_spread, measured on the schematic: 0.01159687 V (no limit) at slow, sigma of 100 samples
- slow: row residual_offset_slow_ramp, met on the schematic: 0.0413604 mV (at most 1) at slow ramp=0.001 release=0.00100201
- slow: row vtrim_change_done_low, met on the schematic: 1.70671 us (at most 2) at slow
- slow: row vtrim_change_order, met on the schematic: 0.999897 us (at least 0) at slow
- slow: row vtrim_change_done_high, met on the schematic: 7.99999 us (at most 8.1) at slow
- slow: row vtrim_change_settled, met on the schematic: 0.00344591 % (at most 1) at slow
- slow: row vtrim_ends_settle_time, met on the schematic: 92.0056 us (at most 150) at slow vtrim=0 vtrim_new=63
- slow: row vtrim_ends_residual_offset, met on the schematic: 0.00208649 mV (at most 1) at slow vtrim=0 vtrim_new=63
- slow: row vtrim_ends_change_done_high, met on the schematic: 8.00019 us (at most 8.1) at slow vtrim=0 vtrim_new=63
- slow: row vtrim_ends_change_settled, met on the schematic: 0.0346959 % (at most 1) at slow vtrim=0 vtrim_new=63
- slow: row supply_current_every_corner, met on the schematic: 27.7953 uA (at most 45) at slow
- slow: row supply_current_mismatch, met on the schematic: 29.5217 uA (at most 45) at slow sample 3000084; 100 values from 26.413 to 29.522
- slow: row power_down_done_low, met on the schematic: 0.00672976 us (at most 0.1) at slow
- slow: row wake_settle, met on the schematic: 33.7866 us (at most 40) at slow
- slow: row wake_settle_mismatch, met on the schematic: 33.787 us (at most 40) at slow sample 3000048; 100 values from 33.786 to 33.787
- slow: row wake_residual_offset, met on the schematic: 0.44475 mV (at most 1) at slow sample 3000091; 100 values from 0.0056647 to 0.44475
- slow: row wake_searches, met on the schematic: 0 (at most 0) at slow
- slow: row wake_code_held, met on the schematic: 0 (at most 0) at slow
- fast: row vref_typical, met on the schematic: 0.906964 V (at least 0.891, at most 0.909) at fast
- fast: row vref_corners, met on the schematic: 0.906964 V (at least 0.855, at most 0.945) at fast
- fast: row settle_time, met on the schematic: 92.0051 us (at most 150) at fast
- fast: row supply_current, met on the schematic: 41.454 uA (at most 45) at fast
- fast: row residual_offset, met on the schematic: 0.333887 mV (at most 1) at fast sample 3000013; 100 values from 0.0023039 to 0.33389
- fast: row residual_offset_goal, met on the schematic: 0.333887 mV (at most 0.6) at fast sample 3000013; 100 values from 0.0023039 to 0.33389
- fast: row offset_untrimmed, measured on the schematic: -1.44372 mV (no limit) at fast sample 3000001; 100 values from -1.8997 to 1.2543
- fast: row vref_spread, measured on the schematic: 0.008327652 V (no limit) at fast, sigma of 100 samples
- fast: row residual_offset_slow_ramp, met on the schematic: 0.264082 mV (at most 1) at fast ramp=0.001 release=0.00100201
- fast: row vtrim_change_done_low, met on the schematic: 1.70535 us (at most 2) at fast
- fast: row vtrim_change_order, met on the schematic: 0.999885 us (at least 0) at fast
- fast: row vtrim_change_done_high, met on the schematic: 8.00004 us (at most 8.1) at fast
- fast: row vtrim_change_settled, met on the schematic: 0.000112029 % (at most 1) at fast
- fast: row vtrim_ends_settle_time, met on the schematic: 92.0051 us (at most 150) at fast vtrim=0 vtrim_new=63
- fast: row vtrim_ends_residual_offset, met on the schematic: 0.228107 mV (at most 1) at fast vtrim=0 vtrim_new=63
- fast: row vtrim_ends_change_done_high, met on the schematic: 8.00009 us (at most 8.1) at fast vtrim=0 vtrim_new=63
- fast: row vtrim_ends_change_settled, met on the schematic: 0.000868408 % (at most 1) at fast vtrim=0 vtrim_new=63
- fast: row supply_current_every_corner, met on the schematic: 41.454 uA (at most 45) at fast
- fast: row supply_current_mismatch, met on the schematic: 43.0472 uA (at most 45) at fast sample 3000084; 100 values from 39.962 to 43.047
- fast: row power_down_done_low, met on the schematic: 0.00576523 us (at most 0.1) at fast
- fast: row wake_settle, met on the schematic: 33.7852 us (at most 40) at fast
- fast: row wake_settle_mismatch, met on the schematic: 33.7859 us (at most 40) at fast sample 3000055; 100 values from 33.785 to 33.786
- fast: row wake_residual_offset, met on the schematic: 0.344655 mV (at most 1) at fast sample 3000013; 100 values from 0.0053116 to 0.34465
- fast: row wake_searches, met on the schematic: 0 (at most 0) at fast
- fast: row wake_code_held, met on the schematic: 0 (at most 0) at fast
- tt: row trimmed_vref_drift, measured on the schematic: 0.510446 % (no limit) at tt sample 3000001; 100 values from 0.18457 to 0.93605
- tt: row trimmed_vref_error, measured on the schematic: 1.09855 mV (no limit) at tt sample 3000001; 100 values from -1.711 to 1.7325
- slow: row trimmed_vref_drift, measured on the schematic: 0.447862 % (no limit) at slow sample 3000001; 100 values from 0.16172 to 0.78844
- slow: row trimmed_vref_error, measured on the schematic: 1.23051 mV (no limit) at slow sample 3000001; 100 values from -1.7099 to 1.6628
- fast: row trimmed_vref_drift, measured on the schematic: 0.459833 % (no limit) at fast sample 3000001; 100 values from 0.31612 to 0.87502
- fast: row trimmed_vref_error, measured on the schematic: -0.46841 mV (no limit) at fast sample 3000001; 100 values from -1.6602 to 1.6593

## Samples at tt

| Sample | Code | VREF (V) | Supply (uA) | Residual, signed (mV) | Untrimmed (mV) | Wake (us) | Residual after the wake (mV) | Model code | Model residual (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 3000001 | 29 | 0.89386 | 33.49 | 0.2684 | -1.564 | 33.79 | 0.2799 | 30 | -0.2726 |
| 3000002 | 32 | 0.90024 | 34.20 | 0.1104 | 0.110 | 33.79 | 0.1218 | 32 | 0.1103 |
| 3000003 | 31 | 0.89810 | 33.00 | 0.1892 | -0.479 | 33.79 | 0.2013 | 31 | 0.1666 |
| 3000004 | 31 | 0.90290 | 34.78 | -0.2334 | -0.829 | 33.79 | -0.2224 | 31 | -0.1834 |
| 3000005 | 31 | 0.91027 | 32.79 | -0.0110 | -0.663 | 33.79 | 0.0018 | 31 | -0.0177 |
| 3000006 | 31 | 0.91422 | 33.58 | 0.1702 | -0.551 | 33.79 | 0.1820 | 31 | 0.0946 |
| 3000007 | 31 | 0.90736 | 33.85 | 0.1338 | -0.502 | 33.79 | 0.1456 | 31 | 0.1435 |
| 3000008 | 31 | 0.89426 | 33.59 | -0.0577 | -0.685 | 33.79 | -0.0458 | 31 | -0.0395 |
| 3000009 | 31 | 0.91046 | 33.46 | 0.1111 | -0.471 | 33.79 | 0.1233 | 31 | 0.1741 |
| 3000010 | 33 | 0.90261 | 34.55 | -0.2237 | 0.443 | 33.79 | -0.2125 | 33 | -0.2025 |
| 3000011 | 31 | 0.90723 | 33.58 | -0.2065 | -0.841 | 33.79 | -0.1943 | 31 | -0.1952 |
| 3000012 | 31 | 0.89533 | 34.21 | 0.0215 | -0.476 | 33.79 | 0.0326 | 31 | 0.1691 |
| 3000013 | 31 | 0.90318 | 34.36 | 0.2334 | -0.502 | 33.79 | 0.2449 | 31 | 0.1432 |
| 3000014 | 30 | 0.90509 | 34.17 | 0.2627 | -0.969 | 33.79 | 0.2744 | 30 | 0.3223 |
| 3000015 | 31 | 0.90756 | 34.19 | 0.1483 | -0.340 | 33.79 | 0.1600 | 31 | 0.3058 |
| 3000016 | 33 | 0.92212 | 34.70 | -0.2434 | 0.397 | 33.79 | -0.2318 | 33 | -0.2485 |
| 3000017 | 32 | 0.90307 | 33.07 | -0.0563 | -0.056 | 33.79 | -0.0442 | 32 | -0.0564 |
| 3000018 | 31 | 0.90630 | 34.09 | 0.3398 | -0.316 | 33.79 | 0.3512 | 31 | 0.3296 |
| 3000019 | 31 | 0.89949 | 33.22 | 0.3784 | -0.397 | 33.79 | 0.3905 | 31 | 0.2487 |
| 3000020 | 32 | 0.90359 | 33.53 | -0.0279 | -0.028 | 33.79 | -0.0159 | 32 | -0.0280 |
| 3000021 | 29 | 0.92187 | 34.68 | -0.0872 | -2.033 | 33.79 | -0.0760 | 29 | -0.0965 |
| 3000022 | 31 | 0.91349 | 33.83 | 0.3087 | -0.317 | 33.79 | 0.3204 | 31 | 0.3284 |
| 3000023 | 32 | 0.90341 | 32.51 | -0.1027 | -0.103 | 33.79 | -0.0897 | 32 | -0.1028 |
| 3000024 | 31 | 0.89935 | 33.65 | 0.0624 | -0.385 | 33.79 | 0.0741 | 31 | 0.2608 |
| 3000025 | 31 | 0.90954 | 33.67 | 0.1334 | -0.498 | 33.79 | 0.1452 | 31 | 0.1470 |
| 3000026 | 32 | 0.90538 | 34.10 | -0.1869 | -0.187 | 33.79 | -0.1752 | 32 | -0.1870 |
| 3000027 | 31 | 0.90641 | 33.69 | -0.2574 | -0.808 | 33.79 | -0.2455 | 31 | -0.1624 |
| 3000028 | 30 | 0.89401 | 33.81 | 0.3347 | -0.878 | 33.79 | 0.3458 | 31 | -0.2325 |
| 3000029 | 31 | 0.92200 | 34.83 | 0.1455 | -0.451 | 33.79 | 0.1570 | 31 | 0.1940 |
| 3000030 | 32 | 0.91390 | 34.24 | -0.0762 | -0.076 | 33.79 | -0.0644 | 32 | -0.0763 |
| 3000031 | 30 | 0.89322 | 34.01 | -0.0026 | -1.229 | 33.79 | 0.0088 | 30 | 0.0623 |
| 3000032 | 31 | 0.90985 | 33.94 | 0.1583 | -0.488 | 33.79 | 0.1702 | 31 | 0.1571 |
| 3000033 | 32 | 0.89595 | 33.75 | 0.1595 | 0.159 | 33.79 | 0.1711 | 32 | 0.1594 |
| 3000034 | 30 | 0.91001 | 34.22 | 0.2299 | -0.940 | 33.79 | 0.2412 | 31 | -0.2948 |
| 3000035 | 31 | 0.89839 | 33.30 | 0.1678 | -0.467 | 33.79 | 0.1798 | 31 | 0.1785 |
| 3000036 | 32 | 0.89066 | 32.95 | 0.0344 | 0.034 | 33.79 | 0.0463 | 32 | 0.0343 |
| 3000037 | 31 | 0.88671 | 32.36 | 0.0983 | -0.571 | 33.79 | 0.1105 | 31 | 0.0743 |
| 3000038 | 33 | 0.91278 | 33.32 | -0.1321 | 0.490 | 33.79 | -0.1191 | 33 | -0.1557 |
| 3000039 | 33 | 0.90475 | 33.50 | -0.2500 | 0.361 | 33.79 | -0.2375 | 33 | -0.2842 |
| 3000040 | 30 | 0.91465 | 34.48 | -0.1655 | -1.377 | 33.79 | -0.1537 | 30 | -0.0864 |
| 3000041 | 32 | 0.90560 | 33.84 | 0.0699 | 0.070 | 33.79 | 0.0815 | 32 | 0.0698 |
| 3000042 | 30 | 0.88550 | 33.30 | -0.0200 | -1.339 | 33.79 | -0.0084 | 30 | -0.0485 |
| 3000043 | 30 | 0.90825 | 33.35 | -0.0178 | -1.280 | 33.79 | -0.0055 | 30 | 0.0108 |
| 3000044 | 30 | 0.89658 | 34.47 | -0.0294 | -1.272 | 33.79 | -0.0181 | 30 | 0.0192 |
| 3000045 | 32 | 0.88400 | 32.98 | -0.0678 | -0.068 | 33.79 | -0.0563 | 32 | -0.0679 |
| 3000046 | 31 | 0.90343 | 33.48 | -0.2889 | -0.968 | 33.79 | -0.2770 | 30 | 0.3228 |
| 3000047 | 32 | 0.90600 | 33.53 | -0.1995 | -0.200 | 33.79 | -0.1873 | 32 | -0.1995 |
| 3000048 | 31 | 0.91547 | 34.03 | 0.0461 | -0.595 | 33.79 | 0.0578 | 31 | 0.0509 |
| 3000049 | 31 | 0.89929 | 33.02 | 0.1669 | -0.409 | 33.79 | 0.1791 | 31 | 0.2364 |
| 3000050 | 32 | 0.91573 | 34.93 | -0.1854 | -0.185 | 33.79 | -0.1745 | 32 | -0.1854 |
| 3000051 | 30 | 0.90487 | 34.41 | -0.1044 | -1.374 | 33.79 | -0.0928 | 30 | -0.0834 |
| 3000052 | 32 | 0.91139 | 34.23 | -0.2168 | -0.217 | 33.79 | -0.2053 | 32 | -0.2168 |
| 3000053 | 30 | 0.91972 | 35.11 | 0.2312 | -0.970 | 33.79 | 0.2422 | 30 | 0.3211 |
| 3000054 | 32 | 0.90775 | 33.54 | -0.1974 | -0.197 | 33.79 | -0.1853 | 32 | -0.1975 |
| 3000055 | 30 | 0.90597 | 32.91 | -0.0030 | -1.323 | 33.79 | 0.0095 | 30 | -0.0325 |
| 3000056 | 30 | 0.89123 | 33.70 | -0.0672 | -1.448 | 33.79 | -0.0558 | 30 | -0.1569 |
| 3000057 | 30 | 0.89197 | 33.83 | 0.3361 | -0.927 | 33.79 | 0.3472 | 31 | -0.2818 |
| 3000058 | 30 | 0.91421 | 32.71 | 0.1785 | -1.040 | 33.79 | 0.1919 | 30 | 0.2515 |
| 3000059 | 31 | 0.88584 | 33.50 | -0.1384 | -0.744 | 33.79 | -0.1268 | 31 | -0.0984 |
| 3000060 | 30 | 0.90661 | 35.09 | -0.1412 | -1.387 | 33.79 | -0.1303 | 30 | -0.0957 |
| 3000061 | 30 | 0.87871 | 33.81 | -0.1841 | -1.472 | 33.79 | -0.1733 | 30 | -0.1812 |
| 3000062 | 30 | 0.90019 | 33.48 | 0.2274 | -1.209 | 33.79 | 0.2391 | 30 | 0.0824 |
| 3000063 | 31 | 0.90484 | 33.67 | 0.1631 | -0.555 | 33.79 | 0.1750 | 31 | 0.0904 |
| 3000064 | 31 | 0.90642 | 33.25 | 0.0791 | -0.455 | 33.79 | 0.0912 | 31 | 0.1904 |
| 3000065 | 31 | 0.90339 | 33.11 | -0.2019 | -0.839 | 33.79 | -0.1893 | 31 | -0.1935 |
| 3000066 | 31 | 0.89846 | 34.81 | 0.0830 | -0.581 | 33.79 | 0.0937 | 31 | 0.0646 |
| 3000067 | 32 | 0.91446 | 33.42 | -0.2178 | -0.218 | 33.79 | -0.2055 | 32 | -0.2180 |
| 3000068 | 31 | 0.90708 | 34.29 | -0.1761 | -0.961 | 33.79 | -0.1647 | 30 | 0.3302 |
| 3000069 | 31 | 0.89822 | 32.46 | 0.1274 | -0.526 | 33.79 | 0.1400 | 31 | 0.1197 |
| 3000070 | 32 | 0.89075 | 33.85 | -0.0554 | -0.055 | 33.79 | -0.0439 | 32 | -0.0555 |
| 3000071 | 30 | 0.91774 | 33.67 | 0.1733 | -1.096 | 33.79 | 0.1855 | 30 | 0.1947 |
| 3000072 | 30 | 0.89871 | 34.21 | 0.1984 | -0.921 | 33.79 | 0.2100 | 31 | -0.2750 |
| 3000073 | 31 | 0.91105 | 34.03 | 0.1288 | -0.557 | 33.79 | 0.1408 | 31 | 0.0880 |
| 3000074 | 30 | 0.90798 | 34.13 | -0.1168 | -1.149 | 33.79 | -0.1053 | 30 | 0.1423 |
| 3000075 | 32 | 0.88855 | 34.23 | 0.1752 | 0.175 | 33.79 | 0.1860 | 32 | 0.1752 |
| 3000076 | 32 | 0.89894 | 33.50 | 0.2501 | 0.250 | 33.79 | 0.2619 | 32 | 0.2501 |
| 3000077 | 31 | 0.89387 | 32.83 | 0.0252 | -0.636 | 33.79 | 0.0380 | 31 | 0.0096 |
| 3000078 | 32 | 0.89444 | 33.92 | -0.1338 | -0.134 | 33.79 | -0.1226 | 32 | -0.1339 |
| 3000079 | 33 | 0.91661 | 33.76 | -0.0517 | 0.598 | 33.79 | -0.0395 | 33 | -0.0472 |
| 3000080 | 31 | 0.91567 | 34.12 | 0.1597 | -0.496 | 33.79 | 0.1714 | 31 | 0.1498 |
| 3000081 | 31 | 0.89979 | 33.97 | 0.1217 | -0.646 | 33.79 | 0.1331 | 31 | -0.0002 |
| 3000082 | 32 | 0.92992 | 34.45 | 0.1450 | 0.145 | 33.79 | 0.1569 | 32 | 0.1448 |
| 3000083 | 32 | 0.90362 | 33.84 | -0.1993 | -0.199 | 33.79 | -0.1875 | 32 | -0.1994 |
| 3000084 | 32 | 0.91336 | 35.38 | 0.2572 | 0.257 | 33.79 | 0.2680 | 32 | 0.2571 |
| 3000085 | 29 | 0.90818 | 34.01 | 0.2142 | -1.692 | 33.79 | 0.2258 | 29 | 0.2448 |
| 3000086 | 31 | 0.90245 | 34.26 | -0.1465 | -0.735 | 33.79 | -0.1351 | 31 | -0.0898 |
| 3000087 | 31 | 0.90939 | 34.83 | 0.0920 | -0.572 | 33.79 | 0.1031 | 31 | 0.0738 |
| 3000088 | 32 | 0.90735 | 33.97 | 0.0728 | 0.073 | 33.79 | 0.0843 | 32 | 0.0728 |
| 3000089 | 32 | 0.90100 | 33.91 | -0.1699 | -0.170 | 33.79 | -0.1582 | 32 | -0.1699 |
| 3000090 | 31 | 0.89559 | 33.70 | -0.0151 | -0.692 | 33.79 | -0.0038 | 31 | -0.0464 |
| 3000091 | 31 | 0.90710 | 32.78 | -0.1738 | -0.904 | 33.79 | -0.1613 | 31 | -0.2580 |
| 3000092 | 31 | 0.91110 | 33.71 | 0.0429 | -0.615 | 33.79 | 0.0548 | 31 | 0.0305 |
| 3000093 | 31 | 0.91461 | 34.21 | -0.0135 | -0.681 | 33.79 | -0.0019 | 31 | -0.0350 |
| 3000094 | 30 | 0.90252 | 33.16 | 0.3446 | -0.932 | 33.79 | 0.3564 | 31 | -0.2860 |
| 3000095 | 31 | 0.91815 | 32.88 | -0.1124 | -0.884 | 33.79 | -0.1000 | 31 | -0.2388 |
| 3000096 | 31 | 0.90960 | 33.82 | 0.2672 | -0.382 | 33.79 | 0.2792 | 31 | 0.2631 |
| 3000097 | 32 | 0.89969 | 33.85 | -0.1862 | -0.186 | 33.79 | -0.1750 | 32 | -0.1863 |
| 3000098 | 34 | 0.90206 | 33.59 | -0.1665 | 1.154 | 33.79 | -0.1546 | 34 | -0.1372 |
| 3000099 | 30 | 0.88855 | 32.85 | -0.1461 | -1.432 | 33.79 | -0.1342 | 30 | -0.1411 |
| 3000100 | 31 | 0.89108 | 32.77 | 0.0601 | -0.647 | 33.79 | 0.0720 | 31 | -0.0019 |

## Trimmed parts at tt

| Sample | Offset code | VTRIM code | Untrimmed VREF (V) | Trimmed VREF (V) | Error at 27 C (mV) | Worst over temperature (%) | Misses |
|---|---|---|---|---|---|---|---|
| 3000001 | 32 | 30 | 0.90800 | 0.90110 | +1.10 | 0.510 | none |
| 3000002 | 31 | 31 | 0.90439 | 0.90094 | +0.94 | 0.481 | none |
| 3000003 | 31 | 29 | 0.91080 | 0.90046 | +0.46 | 0.733 | 0.733% from 0.9 V over -40 to 85 C |
| 3000004 | 32 | 26 | 0.92155 | 0.90086 | +0.86 | 0.683 | 0.683% from 0.9 V over -40 to 85 C |
| 3000005 | 32 | 31 | 0.90406 | 0.90062 | +0.62 | 0.481 | none |
| 3000006 | 31 | 28 | 0.91316 | 0.89938 | -0.62 | 0.364 | none |
| 3000007 | 30 | 31 | 0.90460 | 0.90115 | +1.15 | 0.521 | none |
| 3000008 | 33 | 28 | 0.91541 | 0.90162 | +1.61 | 0.733 | 0.733% from 0.9 V over -40 to 85 C |
| 3000009 | 32 | 33 | 0.89826 | 0.90172 | +1.72 | 0.572 | none |
| 3000010 | 32 | 32 | 0.89842 | 0.89842 | -1.58 | 0.185 | none |
| 3000011 | 33 | 31 | 0.90419 | 0.90074 | +0.74 | 0.437 | none |
| 3000012 | 31 | 31 | 0.90410 | 0.90065 | +0.65 | 0.488 | none |
| 3000013 | 31 | 26 | 0.91970 | 0.89904 | -0.97 | 0.546 | none |
| 3000014 | 30 | 29 | 0.90914 | 0.89881 | -1.19 | 0.268 | none |
| 3000015 | 30 | 31 | 0.90173 | 0.89829 | -1.71 | 0.244 | none |
| 3000016 | 32 | 33 | 0.89597 | 0.89942 | -0.58 | 0.319 | none |
| 3000017 | 31 | 27 | 0.91600 | 0.89878 | -1.22 | 0.265 | none |
| 3000018 | 33 | 38 | 0.87976 | 0.90047 | +0.47 | 0.660 | 0.660% from 0.9 V over -40 to 85 C |
| 3000019 | 32 | 37 | 0.88213 | 0.89935 | -0.65 | 0.508 | none |
| 3000020 | 31 | 28 | 0.91387 | 0.90009 | +0.09 | 0.717 | 0.717% from 0.9 V over -40 to 85 C |
| 3000021 | 31 | 36 | 0.88725 | 0.90106 | +1.06 | 0.602 | 0.602% from 0.9 V over -40 to 85 C |
| 3000022 | 33 | 29 | 0.90962 | 0.89929 | -0.70 | 0.484 | none |
| 3000023 | 33 | 28 | 0.91285 | 0.89908 | -0.92 | 0.315 | none |
| 3000024 | 31 | 30 | 0.90550 | 0.89861 | -1.39 | 0.228 | none |
| 3000025 | 32 | 28 | 0.91417 | 0.90036 | +0.36 | 0.655 | 0.655% from 0.9 V over -40 to 85 C |
| 3000026 | 31 | 25 | 0.92575 | 0.90158 | +1.58 | 0.823 | 0.823% from 0.9 V over -40 to 85 C |
| 3000027 | 34 | 32 | 0.90043 | 0.90043 | +0.42 | 0.382 | none |
| 3000028 | 31 | 31 | 0.90445 | 0.90100 | +1.00 | 0.541 | none |
| 3000029 | 32 | 33 | 0.89730 | 0.90074 | +0.74 | 0.475 | none |
| 3000030 | 31 | 29 | 0.90889 | 0.89858 | -1.42 | 0.373 | none |
| 3000031 | 30 | 34 | 0.89171 | 0.89860 | -1.40 | 0.241 | none |
| 3000032 | 31 | 32 | 0.90022 | 0.90022 | +0.22 | 0.461 | none |
| 3000033 | 31 | 36 | 0.88567 | 0.89942 | -0.58 | 0.423 | none |
| 3000034 | 29 | 33 | 0.89783 | 0.90127 | +1.27 | 0.490 | none |
| 3000035 | 30 | 25 | 0.92418 | 0.90006 | +0.06 | 0.734 | 0.734% from 0.9 V over -40 to 85 C |
| 3000036 | 31 | 27 | 0.91777 | 0.90054 | +0.54 | 0.674 | 0.674% from 0.9 V over -40 to 85 C |
| 3000037 | 31 | 31 | 0.90243 | 0.89898 | -1.02 | 0.267 | none |
| 3000038 | 31 | 28 | 0.91547 | 0.90167 | +1.67 | 0.652 | 0.652% from 0.9 V over -40 to 85 C |
| 3000039 | 30 | 37 | 0.88226 | 0.89951 | -0.49 | 0.563 | none |
| 3000040 | 30 | 34 | 0.89343 | 0.90034 | +0.34 | 0.522 | none |
| 3000041 | 31 | 28 | 0.91407 | 0.90028 | +0.28 | 0.379 | none |
| 3000042 | 30 | 33 | 0.89677 | 0.90022 | +0.22 | 0.432 | none |
| 3000043 | 31 | 33 | 0.89499 | 0.89843 | -1.57 | 0.238 | none |
| 3000044 | 30 | 33 | 0.89778 | 0.90123 | +1.23 | 0.608 | 0.608% from 0.9 V over -40 to 85 C |
| 3000045 | 33 | 30 | 0.90848 | 0.90157 | +1.57 | 0.653 | 0.653% from 0.9 V over -40 to 85 C |
| 3000046 | 32 | 30 | 0.90737 | 0.90047 | +0.47 | 0.401 | none |
| 3000047 | 31 | 33 | 0.89764 | 0.90109 | +1.09 | 0.610 | 0.610% from 0.9 V over -40 to 85 C |
| 3000048 | 30 | 31 | 0.90286 | 0.89943 | -0.58 | 0.480 | none |
| 3000049 | 30 | 27 | 0.91648 | 0.89926 | -0.74 | 0.527 | none |
| 3000050 | 31 | 33 | 0.89602 | 0.89947 | -0.53 | 0.334 | none |
| 3000051 | 31 | 29 | 0.90934 | 0.89901 | -0.99 | 0.322 | none |
| 3000052 | 31 | 31 | 0.90287 | 0.89942 | -0.58 | 0.327 | none |
| 3000053 | 33 | 36 | 0.88530 | 0.89909 | -0.91 | 0.376 | none |
| 3000054 | 30 | 32 | 0.90132 | 0.90132 | +1.32 | 0.557 | none |
| 3000055 | 30 | 28 | 0.91378 | 0.89997 | -0.03 | 0.400 | none |
| 3000056 | 33 | 32 | 0.90148 | 0.90148 | +1.48 | 0.541 | none |
| 3000057 | 30 | 36 | 0.88678 | 0.90059 | +0.59 | 0.532 | none |
| 3000058 | 30 | 36 | 0.88643 | 0.90022 | +0.22 | 0.493 | none |
| 3000059 | 29 | 33 | 0.89567 | 0.89911 | -0.89 | 0.264 | none |
| 3000060 | 32 | 29 | 0.90908 | 0.89875 | -1.24 | 0.227 | none |
| 3000061 | 32 | 34 | 0.89460 | 0.90150 | +1.50 | 0.590 | none |
| 3000062 | 30 | 30 | 0.90638 | 0.89949 | -0.51 | 0.337 | none |
| 3000063 | 30 | 30 | 0.90792 | 0.90102 | +1.02 | 0.655 | 0.655% from 0.9 V over -40 to 85 C |
| 3000064 | 33 | 28 | 0.91347 | 0.89968 | -0.32 | 0.414 | none |
| 3000065 | 31 | 24 | 0.92673 | 0.89918 | -0.82 | 0.684 | 0.684% from 0.9 V over -40 to 85 C |
| 3000066 | 32 | 31 | 0.90272 | 0.89928 | -0.72 | 0.269 | none |
| 3000067 | 31 | 31 | 0.90228 | 0.89883 | -1.17 | 0.329 | none |
| 3000068 | 31 | 32 | 0.89935 | 0.89935 | -0.65 | 0.285 | none |
| 3000069 | 31 | 28 | 0.91436 | 0.90056 | +0.56 | 0.453 | none |
| 3000070 | 32 | 32 | 0.90001 | 0.90001 | +0.01 | 0.402 | none |
| 3000071 | 30 | 29 | 0.91130 | 0.90093 | +0.93 | 0.498 | none |
| 3000072 | 30 | 33 | 0.89700 | 0.90045 | +0.45 | 0.421 | none |
| 3000073 | 31 | 29 | 0.90952 | 0.89917 | -0.83 | 0.266 | none |
| 3000074 | 32 | 34 | 0.89260 | 0.89947 | -0.53 | 0.375 | none |
| 3000075 | 33 | 33 | 0.89633 | 0.89978 | -0.22 | 0.430 | none |
| 3000076 | 31 | 31 | 0.90308 | 0.89963 | -0.37 | 0.281 | none |
| 3000077 | 31 | 30 | 0.90860 | 0.90168 | +1.68 | 0.936 | 0.936% from 0.9 V over -40 to 85 C |
| 3000078 | 33 | 33 | 0.89707 | 0.90052 | +0.52 | 0.558 | none |
| 3000079 | 32 | 27 | 0.91891 | 0.90165 | +1.65 | 0.542 | none |
| 3000080 | 31 | 30 | 0.90669 | 0.89979 | -0.21 | 0.543 | none |
| 3000081 | 31 | 29 | 0.91059 | 0.90025 | +0.25 | 0.423 | none |
| 3000082 | 32 | 34 | 0.89482 | 0.90173 | +1.73 | 0.585 | none |
| 3000083 | 31 | 30 | 0.90701 | 0.90012 | +0.12 | 0.734 | 0.734% from 0.9 V over -40 to 85 C |
| 3000084 | 33 | 28 | 0.91510 | 0.90129 | +1.29 | 0.579 | none |
| 3000085 | 31 | 27 | 0.91839 | 0.90112 | +1.12 | 0.514 | none |
| 3000086 | 30 | 32 | 0.90051 | 0.90051 | +0.51 | 0.432 | none |
| 3000087 | 30 | 30 | 0.90541 | 0.89852 | -1.48 | 0.200 | none |
| 3000088 | 31 | 33 | 0.89817 | 0.90162 | +1.62 | 0.563 | none |
| 3000089 | 30 | 31 | 0.90381 | 0.90036 | +0.36 | 0.498 | none |
| 3000090 | 30 | 31 | 0.90372 | 0.90026 | +0.26 | 0.363 | none |
| 3000091 | 31 | 35 | 0.89043 | 0.90077 | +0.77 | 0.531 | none |
| 3000092 | 30 | 31 | 0.90303 | 0.89959 | -0.41 | 0.336 | none |
| 3000093 | 32 | 31 | 0.90513 | 0.90168 | +1.68 | 0.629 | 0.629% from 0.9 V over -40 to 85 C |
| 3000094 | 32 | 26 | 0.92177 | 0.90107 | +1.07 | 0.669 | 0.669% from 0.9 V over -40 to 85 C |
| 3000095 | 32 | 31 | 0.90460 | 0.90116 | +1.16 | 0.703 | 0.703% from 0.9 V over -40 to 85 C |
| 3000096 | 32 | 30 | 0.90614 | 0.89925 | -0.75 | 0.364 | none |
| 3000097 | 31 | 30 | 0.90818 | 0.90127 | +1.27 | 0.717 | 0.717% from 0.9 V over -40 to 85 C |
| 3000098 | 31 | 29 | 0.91058 | 0.90025 | +0.25 | 0.412 | none |
| 3000099 | 31 | 29 | 0.91038 | 0.90003 | +0.03 | 0.426 | none |
| 3000100 | 31 | 35 | 0.89051 | 0.90087 | +0.87 | 0.482 | none |

## Samples at slow

| Sample | Code | VREF (V) | Supply (uA) | Residual, signed (mV) | Untrimmed (mV) | Wake (us) | Residual after the wake (mV) | Model code | Model residual (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 3000001 | 29 | 0.90061 | 27.58 | 0.1726 | -1.688 | 33.79 | 0.1861 | 29 | 0.3274 |
| 3000002 | 32 | 0.90635 | 28.26 | -0.0187 | -0.019 | 33.79 | -0.0057 | 32 | -0.0187 |
| 3000003 | 31 | 0.90263 | 27.03 | 0.0720 | -0.619 | 33.79 | 0.0865 | 31 | 0.0528 |
| 3000004 | 30 | 0.90512 | 28.82 | 0.3149 | -0.915 | 33.79 | 0.3272 | 31 | -0.2433 |
| 3000005 | 31 | 0.91675 | 26.71 | -0.1520 | -0.817 | 33.79 | -0.1362 | 31 | -0.1451 |
| 3000006 | 31 | 0.92398 | 27.73 | 0.0662 | -0.692 | 33.79 | 0.0800 | 31 | -0.0201 |
| 3000007 | 31 | 0.91165 | 27.86 | 0.0233 | -0.625 | 33.79 | 0.0370 | 31 | 0.0468 |
| 3000008 | 31 | 0.89824 | 27.51 | -0.1515 | -0.781 | 33.79 | -0.1375 | 31 | -0.1092 |
| 3000009 | 31 | 0.91818 | 27.46 | -0.0225 | -0.605 | 33.79 | -0.0080 | 31 | 0.0670 |
| 3000010 | 32 | 0.90427 | 28.60 | 0.3533 | 0.353 | 33.79 | 0.3657 | 32 | 0.3533 |
| 3000011 | 30 | 0.91255 | 27.58 | 0.3234 | -0.970 | 33.79 | 0.3378 | 30 | 0.3737 |
| 3000012 | 31 | 0.89966 | 28.32 | -0.0965 | -0.567 | 33.79 | -0.0839 | 31 | 0.1043 |
| 3000013 | 31 | 0.90851 | 28.34 | 0.1326 | -0.626 | 33.79 | 0.1460 | 31 | 0.0456 |
| 3000014 | 30 | 0.91208 | 28.23 | 0.1334 | -1.107 | 33.79 | 0.1470 | 30 | 0.2361 |
| 3000015 | 31 | 0.91203 | 28.16 | 0.0278 | -0.431 | 33.79 | 0.0414 | 31 | 0.2403 |
| 3000016 | 32 | 0.92950 | 28.70 | 0.2831 | 0.283 | 33.79 | 0.2962 | 32 | 0.2831 |
| 3000017 | 32 | 0.91101 | 27.13 | -0.1906 | -0.191 | 33.79 | -0.1761 | 32 | -0.1906 |
| 3000018 | 31 | 0.91348 | 28.20 | 0.2452 | -0.423 | 33.79 | 0.2583 | 31 | 0.2491 |
| 3000019 | 31 | 0.90400 | 27.29 | 0.2642 | -0.561 | 33.79 | 0.2784 | 31 | 0.1108 |
| 3000020 | 32 | 0.90838 | 27.51 | -0.2136 | -0.214 | 33.79 | -0.1995 | 32 | -0.2136 |
| 3000021 | 29 | 0.93107 | 28.73 | -0.1546 | -2.172 | 33.79 | -0.1418 | 29 | -0.1575 |
| 3000022 | 31 | 0.92474 | 27.94 | 0.1682 | -0.462 | 33.79 | 0.1821 | 31 | 0.2093 |
| 3000023 | 32 | 0.91208 | 26.43 | -0.2236 | -0.224 | 33.79 | -0.2073 | 32 | -0.2236 |
| 3000024 | 31 | 0.90274 | 27.66 | -0.0680 | -0.479 | 33.79 | -0.0544 | 31 | 0.1927 |
| 3000025 | 31 | 0.91730 | 27.71 | -0.0004 | -0.638 | 33.79 | 0.0136 | 31 | 0.0337 |
| 3000026 | 31 | 0.91065 | 28.12 | 0.3664 | -0.299 | 33.79 | 0.3800 | 31 | 0.3728 |
| 3000027 | 30 | 0.90985 | 27.60 | 0.2813 | -0.929 | 33.79 | 0.2954 | 31 | -0.2578 |
| 3000028 | 30 | 0.89626 | 28.03 | 0.2334 | -1.004 | 33.79 | 0.2457 | 30 | 0.3394 |
| 3000029 | 31 | 0.93052 | 28.80 | 0.0157 | -0.583 | 33.79 | 0.0290 | 31 | 0.0885 |
| 3000030 | 32 | 0.91992 | 28.23 | -0.1855 | -0.186 | 33.79 | -0.1717 | 32 | -0.1855 |
| 3000031 | 30 | 0.89602 | 28.05 | -0.0732 | -1.316 | 33.79 | -0.0601 | 30 | 0.0271 |
| 3000032 | 31 | 0.91471 | 27.90 | 0.0292 | -0.629 | 33.79 | 0.0432 | 31 | 0.0426 |
| 3000033 | 32 | 0.89880 | 27.74 | 0.0484 | 0.048 | 33.79 | 0.0618 | 32 | 0.0484 |
| 3000034 | 30 | 0.91722 | 28.28 | 0.1258 | -1.047 | 33.79 | 0.1390 | 30 | 0.2959 |
| 3000035 | 31 | 0.90642 | 27.28 | 0.0529 | -0.589 | 33.79 | 0.0673 | 31 | 0.0823 |
| 3000036 | 32 | 0.89336 | 27.02 | -0.0972 | -0.097 | 33.79 | -0.0835 | 32 | -0.0972 |
| 3000037 | 31 | 0.89046 | 26.41 | -0.0494 | -0.753 | 33.79 | -0.0348 | 31 | -0.0817 |
| 3000038 | 32 | 0.91754 | 27.17 | 0.4024 | 0.402 | 33.79 | 0.4180 | 32 | 0.4024 |
| 3000039 | 32 | 0.90882 | 27.40 | 0.2670 | 0.267 | 33.79 | 0.2820 | 32 | 0.2671 |
| 3000040 | 29 | 0.92190 | 28.43 | 0.3629 | -1.476 | 33.79 | 0.3768 | 30 | -0.1329 |
| 3000041 | 32 | 0.91366 | 27.90 | -0.0470 | -0.047 | 33.79 | -0.0336 | 32 | -0.0470 |
| 3000042 | 30 | 0.88655 | 27.35 | -0.1185 | -1.475 | 33.79 | -0.1051 | 30 | -0.1319 |
| 3000043 | 30 | 0.91662 | 27.33 | -0.0874 | -1.373 | 33.79 | -0.0724 | 30 | -0.0294 |
| 3000044 | 30 | 0.90024 | 28.43 | -0.1172 | -1.374 | 33.79 | -0.1042 | 30 | -0.0311 |
| 3000045 | 32 | 0.88637 | 27.09 | -0.2186 | -0.219 | 33.79 | -0.2054 | 32 | -0.2186 |
| 3000046 | 30 | 0.90503 | 27.47 | 0.2320 | -1.128 | 33.79 | 0.2460 | 30 | 0.2149 |
| 3000047 | 31 | 0.91294 | 27.47 | 0.2232 | -0.298 | 33.79 | 0.2379 | 31 | 0.3736 |
| 3000048 | 31 | 0.92414 | 28.10 | -0.0600 | -0.708 | 33.79 | -0.0463 | 31 | -0.0368 |
| 3000049 | 31 | 0.90547 | 27.06 | 0.0906 | -0.478 | 33.79 | 0.1051 | 31 | 0.1933 |
| 3000050 | 31 | 0.92105 | 29.14 | 0.2006 | -0.344 | 33.79 | 0.2129 | 31 | 0.3280 |
| 3000051 | 30 | 0.90861 | 28.34 | -0.2043 | -1.487 | 33.79 | -0.1906 | 30 | -0.1433 |
| 3000052 | 31 | 0.91862 | 28.35 | 0.3715 | -0.332 | 33.79 | 0.3846 | 31 | 0.3396 |
| 3000053 | 30 | 0.93046 | 29.28 | 0.1158 | -1.091 | 33.79 | 0.1283 | 30 | 0.2521 |
| 3000054 | 31 | 0.91432 | 27.56 | 0.2525 | -0.279 | 33.79 | 0.2670 | 31 | 0.3925 |
| 3000055 | 30 | 0.91163 | 26.82 | -0.0753 | -1.442 | 33.79 | -0.0598 | 30 | -0.0987 |
| 3000056 | 30 | 0.89315 | 27.74 | -0.1414 | -1.578 | 33.79 | -0.1282 | 30 | -0.2350 |
| 3000057 | 30 | 0.89569 | 27.87 | 0.2441 | -1.050 | 33.79 | 0.2570 | 30 | 0.2929 |
| 3000058 | 30 | 0.92412 | 26.54 | 0.0795 | -1.154 | 33.79 | 0.0971 | 30 | 0.1895 |
| 3000059 | 31 | 0.88698 | 27.50 | -0.2131 | -0.824 | 33.79 | -0.1996 | 31 | -0.1524 |
| 3000060 | 29 | 0.91210 | 29.19 | 0.3924 | -1.502 | 33.79 | 0.4045 | 30 | -0.1591 |
| 3000061 | 29 | 0.87852 | 27.96 | 0.4093 | -1.627 | 33.79 | 0.4214 | 29 | 0.3880 |
| 3000062 | 30 | 0.90547 | 27.50 | 0.2234 | -1.305 | 33.79 | 0.2372 | 30 | 0.0385 |
| 3000063 | 31 | 0.91101 | 27.65 | 0.0661 | -0.682 | 33.79 | 0.0801 | 31 | -0.0104 |
| 3000064 | 31 | 0.91541 | 27.40 | -0.0596 | -0.575 | 33.79 | -0.0453 | 31 | 0.0967 |
| 3000065 | 30 | 0.90499 | 26.91 | 0.3094 | -0.973 | 33.79 | 0.3249 | 30 | 0.3702 |
| 3000066 | 31 | 0.90213 | 28.99 | -0.0245 | -0.697 | 33.79 | -0.0126 | 31 | -0.0251 |
| 3000067 | 31 | 0.92114 | 27.46 | 0.2087 | -0.325 | 33.79 | 0.2233 | 31 | 0.3469 |
| 3000068 | 30 | 0.91024 | 28.34 | 0.4292 | -1.120 | 33.79 | 0.4420 | 30 | 0.2230 |
| 3000069 | 31 | 0.90259 | 26.48 | -0.0079 | -0.680 | 33.79 | 0.0074 | 31 | -0.0080 |
| 3000070 | 32 | 0.89219 | 27.82 | -0.1548 | -0.155 | 33.79 | -0.1417 | 32 | -0.1548 |
| 3000071 | 30 | 0.92753 | 27.70 | 0.0927 | -1.205 | 33.79 | 0.1075 | 30 | 0.1379 |
| 3000072 | 30 | 0.90228 | 28.15 | 0.0838 | -1.011 | 33.79 | 0.0973 | 30 | 0.3321 |
| 3000073 | 31 | 0.91833 | 27.93 | -0.0014 | -0.702 | 33.79 | 0.0128 | 31 | -0.0308 |
| 3000074 | 29 | 0.91429 | 28.18 | 0.4230 | -1.233 | 33.79 | 0.4363 | 30 | 0.1108 |
| 3000075 | 32 | 0.89200 | 28.38 | 0.0817 | 0.082 | 33.79 | 0.0936 | 32 | 0.0817 |
| 3000076 | 32 | 0.90305 | 27.48 | 0.1397 | 0.140 | 33.79 | 0.1536 | 32 | 0.1397 |
| 3000077 | 31 | 0.89739 | 26.64 | -0.0706 | -0.745 | 33.79 | -0.0548 | 31 | -0.0732 |
| 3000078 | 31 | 0.89751 | 27.99 | 0.2735 | -0.305 | 33.79 | 0.2863 | 31 | 0.3666 |
| 3000079 | 33 | 0.92586 | 27.83 | -0.1879 | 0.487 | 33.79 | -0.1737 | 33 | -0.1848 |
| 3000080 | 31 | 0.92383 | 28.18 | 0.0267 | -0.644 | 33.79 | 0.0402 | 31 | 0.0273 |
| 3000081 | 31 | 0.90577 | 28.04 | -0.0031 | -0.814 | 33.79 | 0.0101 | 31 | -0.1422 |
| 3000082 | 32 | 0.94219 | 28.46 | 0.0318 | 0.032 | 33.79 | 0.0457 | 32 | 0.0318 |
| 3000083 | 31 | 0.90663 | 27.82 | 0.2573 | -0.344 | 33.79 | 0.2711 | 31 | 0.3277 |
| 3000084 | 32 | 0.92104 | 29.52 | 0.1117 | 0.112 | 33.79 | 0.1236 | 32 | 0.1117 |
| 3000085 | 29 | 0.91219 | 27.98 | 0.1575 | -1.800 | 33.79 | 0.1710 | 29 | 0.2150 |
| 3000086 | 30 | 0.90536 | 28.31 | 0.3823 | -0.863 | 33.79 | 0.3951 | 31 | -0.1911 |
| 3000087 | 31 | 0.91653 | 28.95 | 0.0087 | -0.670 | 33.79 | 0.0212 | 31 | 0.0015 |
| 3000088 | 32 | 0.91330 | 28.03 | -0.0331 | -0.033 | 33.79 | -0.0200 | 32 | -0.0330 |
| 3000089 | 31 | 0.90341 | 27.88 | 0.4050 | -0.270 | 33.79 | 0.4186 | 31 | 0.4013 |
| 3000090 | 31 | 0.90028 | 27.84 | -0.1188 | -0.816 | 33.79 | -0.1058 | 31 | -0.1441 |
| 3000091 | 30 | 0.91239 | 26.80 | 0.4297 | -1.053 | 33.79 | 0.4447 | 30 | 0.2906 |
| 3000092 | 31 | 0.92109 | 27.70 | -0.0773 | -0.754 | 33.79 | -0.0631 | 31 | -0.0825 |
| 3000093 | 31 | 0.92251 | 28.22 | -0.0836 | -0.770 | 33.79 | -0.0700 | 31 | -0.0984 |
| 3000094 | 30 | 0.91115 | 27.31 | 0.3027 | -1.015 | 33.79 | 0.3168 | 30 | 0.3282 |
| 3000095 | 31 | 0.92924 | 26.99 | -0.1917 | -1.021 | 33.79 | -0.1767 | 30 | 0.3222 |
| 3000096 | 31 | 0.91554 | 27.82 | 0.1520 | -0.512 | 33.79 | 0.1660 | 31 | 0.1601 |
| 3000097 | 31 | 0.90514 | 27.97 | 0.2565 | -0.315 | 33.79 | 0.2694 | 31 | 0.3566 |
| 3000098 | 33 | 0.90683 | 27.67 | 0.3023 | 0.990 | 33.79 | 0.3159 | 33 | 0.3185 |
| 3000099 | 30 | 0.88986 | 26.89 | -0.2532 | -1.576 | 33.79 | -0.2392 | 30 | -0.2331 |
| 3000100 | 31 | 0.89438 | 26.82 | -0.0672 | -0.810 | 33.79 | -0.0530 | 31 | -0.1385 |

## Trimmed parts at slow

| Sample | Offset code | VTRIM code | Untrimmed VREF (V) | Trimmed VREF (V) | Error at 27 C (mV) | Worst over temperature (%) | Misses |
|---|---|---|---|---|---|---|---|
| 3000001 | 32 | 29 | 0.91163 | 0.90123 | +1.23 | 0.448 | none |
| 3000002 | 31 | 30 | 0.90757 | 0.90063 | +0.63 | 0.376 | none |
| 3000003 | 31 | 28 | 0.91485 | 0.90100 | +1.00 | 0.739 | 0.739% from 0.9 V over -40 to 85 C |
| 3000004 | 32 | 24 | 0.92600 | 0.89833 | -1.67 | 0.340 | none |
| 3000005 | 32 | 30 | 0.90727 | 0.90035 | +0.35 | 0.391 | none |
| 3000006 | 31 | 27 | 0.91722 | 0.89991 | -0.09 | 0.352 | none |
| 3000007 | 30 | 30 | 0.90792 | 0.90099 | +0.99 | 0.441 | none |
| 3000008 | 33 | 26 | 0.91944 | 0.89872 | -1.28 | 0.351 | none |
| 3000009 | 32 | 32 | 0.90119 | 0.90119 | +1.19 | 0.448 | none |
| 3000010 | 32 | 32 | 0.90145 | 0.90145 | +1.45 | 0.417 | none |
| 3000011 | 33 | 30 | 0.90718 | 0.90025 | +0.25 | 0.316 | none |
| 3000012 | 31 | 30 | 0.90759 | 0.90066 | +0.66 | 0.422 | none |
| 3000013 | 31 | 25 | 0.92337 | 0.89914 | -0.86 | 0.509 | none |
| 3000014 | 30 | 28 | 0.91282 | 0.89899 | -1.02 | 0.216 | none |
| 3000015 | 30 | 31 | 0.90476 | 0.90129 | +1.29 | 0.516 | none |
| 3000016 | 32 | 32 | 0.89912 | 0.89912 | -0.88 | 0.224 | none |
| 3000017 | 31 | 26 | 0.91956 | 0.89881 | -1.19 | 0.212 | none |
| 3000018 | 33 | 37 | 0.88177 | 0.89908 | -0.92 | 0.453 | none |
| 3000019 | 32 | 37 | 0.88423 | 0.90157 | +1.57 | 0.703 | 0.703% from 0.9 V over -40 to 85 C |
| 3000020 | 31 | 27 | 0.91802 | 0.90072 | +0.72 | 0.739 | 0.739% from 0.9 V over -40 to 85 C |
| 3000021 | 31 | 35 | 0.88991 | 0.90030 | +0.30 | 0.460 | none |
| 3000022 | 33 | 28 | 0.91318 | 0.89934 | -0.66 | 0.434 | none |
| 3000023 | 33 | 27 | 0.91657 | 0.89928 | -0.72 | 0.271 | none |
| 3000024 | 31 | 29 | 0.90900 | 0.89864 | -1.36 | 0.174 | none |
| 3000025 | 32 | 27 | 0.91794 | 0.90060 | +0.60 | 0.625 | 0.625% from 0.9 V over -40 to 85 C |
| 3000026 | 31 | 23 | 0.93004 | 0.89892 | -1.08 | 0.471 | none |
| 3000027 | 34 | 31 | 0.90375 | 0.90028 | +0.28 | 0.299 | none |
| 3000028 | 31 | 30 | 0.90795 | 0.90102 | +1.02 | 0.492 | none |
| 3000029 | 32 | 32 | 0.90036 | 0.90036 | +0.36 | 0.365 | none |
| 3000030 | 31 | 28 | 0.91265 | 0.89883 | -1.17 | 0.335 | none |
| 3000031 | 30 | 34 | 0.89449 | 0.90144 | +1.44 | 0.498 | none |
| 3000032 | 31 | 31 | 0.90358 | 0.90012 | +0.12 | 0.392 | none |
| 3000033 | 31 | 35 | 0.88812 | 0.89847 | -1.53 | 0.290 | none |
| 3000034 | 29 | 32 | 0.90077 | 0.90077 | +0.77 | 0.371 | none |
| 3000035 | 30 | 24 | 0.92872 | 0.90099 | +0.99 | 0.785 | 0.785% from 0.9 V over -40 to 85 C |
| 3000036 | 31 | 26 | 0.92212 | 0.90133 | +1.33 | 0.705 | 0.705% from 0.9 V over -40 to 85 C |
| 3000037 | 31 | 30 | 0.90578 | 0.89886 | -1.14 | 0.182 | none |
| 3000038 | 31 | 26 | 0.91939 | 0.89866 | -1.34 | 0.249 | none |
| 3000039 | 30 | 37 | 0.88416 | 0.90153 | +1.53 | 0.742 | 0.742% from 0.9 V over -40 to 85 C |
| 3000040 | 30 | 33 | 0.89607 | 0.89955 | -0.45 | 0.383 | none |
| 3000041 | 32 | 27 | 0.91890 | 0.90156 | +1.56 | 0.461 | none |
| 3000042 | 30 | 32 | 0.89928 | 0.89928 | -0.72 | 0.265 | none |
| 3000043 | 31 | 33 | 0.89789 | 0.90135 | +1.35 | 0.500 | none |
| 3000044 | 30 | 32 | 0.90108 | 0.90108 | +1.08 | 0.518 | none |
| 3000045 | 33 | 29 | 0.91201 | 0.90160 | +1.60 | 0.601 | 0.601% from 0.9 V over -40 to 85 C |
| 3000046 | 32 | 29 | 0.91107 | 0.90068 | +0.68 | 0.349 | none |
| 3000047 | 31 | 32 | 0.90056 | 0.90056 | +0.56 | 0.497 | none |
| 3000048 | 30 | 30 | 0.90599 | 0.89909 | -0.91 | 0.397 | none |
| 3000049 | 31 | 26 | 0.92158 | 0.90080 | +0.80 | 0.638 | 0.638% from 0.9 V over -40 to 85 C |
| 3000050 | 31 | 32 | 0.89907 | 0.89907 | -0.93 | 0.226 | none |
| 3000051 | 31 | 28 | 0.91286 | 0.89904 | -0.96 | 0.259 | none |
| 3000052 | 31 | 30 | 0.90620 | 0.89927 | -0.73 | 0.239 | none |
| 3000053 | 33 | 36 | 0.88760 | 0.90148 | +1.48 | 0.582 | none |
| 3000054 | 30 | 31 | 0.90455 | 0.90109 | +1.09 | 0.472 | none |
| 3000055 | 30 | 27 | 0.91746 | 0.90013 | +0.13 | 0.340 | none |
| 3000056 | 33 | 31 | 0.90483 | 0.90136 | +1.36 | 0.464 | none |
| 3000057 | 30 | 35 | 0.88930 | 0.89969 | -0.31 | 0.374 | none |
| 3000058 | 30 | 35 | 0.88873 | 0.89910 | -0.90 | 0.311 | none |
| 3000059 | 29 | 32 | 0.89870 | 0.89870 | -1.30 | 0.164 | none |
| 3000060 | 32 | 28 | 0.91269 | 0.89886 | -1.14 | 0.177 | none |
| 3000061 | 32 | 33 | 0.89739 | 0.90085 | +0.85 | 0.455 | none |
| 3000062 | 30 | 29 | 0.90989 | 0.89950 | -0.50 | 0.261 | none |
| 3000063 | 31 | 28 | 0.91301 | 0.89918 | -0.82 | 0.389 | none |
| 3000064 | 33 | 27 | 0.91751 | 0.90019 | +0.19 | 0.405 | none |
| 3000065 | 31 | 23 | 0.93173 | 0.90055 | +0.55 | 0.788 | 0.788% from 0.9 V over -40 to 85 C |
| 3000066 | 32 | 30 | 0.90591 | 0.89899 | -1.01 | 0.171 | none |
| 3000067 | 31 | 30 | 0.90546 | 0.89855 | -1.45 | 0.244 | none |
| 3000068 | 31 | 31 | 0.90267 | 0.89921 | -0.80 | 0.208 | none |
| 3000069 | 31 | 27 | 0.91822 | 0.90090 | +0.90 | 0.419 | none |
| 3000070 | 32 | 31 | 0.90289 | 0.89944 | -0.56 | 0.275 | none |
| 3000071 | 31 | 27 | 0.91608 | 0.89878 | -1.22 | 0.195 | none |
| 3000072 | 30 | 32 | 0.90055 | 0.90055 | +0.55 | 0.355 | none |
| 3000073 | 32 | 28 | 0.91443 | 0.90056 | +0.56 | 0.353 | none |
| 3000074 | 32 | 33 | 0.89521 | 0.89866 | -1.34 | 0.227 | none |
| 3000075 | 33 | 32 | 0.89917 | 0.89917 | -0.83 | 0.302 | none |
| 3000076 | 31 | 30 | 0.90622 | 0.89929 | -0.71 | 0.172 | none |
| 3000077 | 31 | 28 | 0.91253 | 0.89868 | -1.32 | 0.555 | none |
| 3000078 | 33 | 32 | 0.90006 | 0.90006 | +0.06 | 0.450 | none |
| 3000079 | 32 | 25 | 0.92299 | 0.89878 | -1.22 | 0.162 | none |
| 3000080 | 31 | 29 | 0.91006 | 0.89968 | -0.32 | 0.478 | none |
| 3000081 | 31 | 28 | 0.91429 | 0.90043 | +0.43 | 0.384 | none |
| 3000082 | 32 | 33 | 0.89810 | 0.90157 | +1.57 | 0.506 | none |
| 3000083 | 31 | 29 | 0.91072 | 0.90034 | +0.34 | 0.715 | 0.715% from 0.9 V over -40 to 85 C |
| 3000084 | 33 | 27 | 0.91896 | 0.90161 | +1.61 | 0.561 | none |
| 3000085 | 31 | 26 | 0.92249 | 0.90166 | +1.66 | 0.502 | none |
| 3000086 | 31 | 31 | 0.90502 | 0.90155 | +1.55 | 0.479 | none |
| 3000087 | 30 | 30 | 0.90855 | 0.90161 | +1.61 | 0.474 | none |
| 3000088 | 32 | 31 | 0.90222 | 0.89877 | -1.23 | 0.184 | none |
| 3000089 | 30 | 30 | 0.90729 | 0.90036 | +0.36 | 0.446 | none |
| 3000090 | 30 | 30 | 0.90689 | 0.89996 | -0.04 | 0.262 | none |
| 3000091 | 31 | 34 | 0.89310 | 0.90001 | +0.01 | 0.388 | none |
| 3000092 | 30 | 30 | 0.90635 | 0.89943 | -0.57 | 0.258 | none |
| 3000093 | 32 | 29 | 0.90865 | 0.89829 | -1.71 | 0.247 | none |
| 3000094 | 32 | 25 | 0.92594 | 0.90166 | +1.66 | 0.677 | 0.677% from 0.9 V over -40 to 85 C |
| 3000095 | 33 | 29 | 0.90928 | 0.89891 | -1.09 | 0.403 | none |
| 3000096 | 32 | 29 | 0.90955 | 0.89916 | -0.84 | 0.287 | none |
| 3000097 | 31 | 29 | 0.91187 | 0.90146 | +1.46 | 0.681 | 0.681% from 0.9 V over -40 to 85 C |
| 3000098 | 31 | 28 | 0.91431 | 0.90047 | +0.47 | 0.376 | none |
| 3000099 | 31 | 28 | 0.91429 | 0.90042 | +0.42 | 0.394 | none |
| 3000100 | 31 | 34 | 0.89299 | 0.89992 | -0.08 | 0.309 | none |

## Samples at fast

| Sample | Code | VREF (V) | Supply (uA) | Residual, signed (mV) | Untrimmed (mV) | Wake (us) | Residual after the wake (mV) | Model code | Model residual (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 3000001 | 30 | 0.89824 | 41.12 | -0.2595 | -1.444 | 33.79 | -0.2487 | 30 | -0.1641 |
| 3000002 | 32 | 0.90367 | 41.88 | 0.2187 | 0.219 | 33.79 | 0.2295 | 32 | 0.2187 |
| 3000003 | 31 | 0.90240 | 40.65 | 0.2950 | -0.364 | 33.79 | 0.3061 | 31 | 0.2761 |
| 3000004 | 31 | 0.90766 | 42.49 | -0.1231 | -0.724 | 33.79 | -0.1126 | 31 | -0.0844 |
| 3000005 | 31 | 0.91324 | 40.49 | 0.1011 | -0.546 | 33.79 | 0.1126 | 31 | 0.0939 |
| 3000006 | 31 | 0.91534 | 41.15 | 0.2700 | -0.433 | 33.79 | 0.2809 | 31 | 0.2066 |
| 3000007 | 31 | 0.91165 | 41.55 | 0.2409 | -0.392 | 33.79 | 0.2518 | 31 | 0.2477 |
| 3000008 | 31 | 0.89894 | 41.33 | 0.0477 | -0.580 | 33.79 | 0.0586 | 31 | 0.0595 |
| 3000009 | 31 | 0.91302 | 41.16 | 0.2251 | -0.362 | 33.79 | 0.2363 | 31 | 0.2779 |
| 3000010 | 33 | 0.90782 | 42.26 | -0.1254 | 0.534 | 33.79 | -0.1147 | 33 | -0.1060 |
| 3000011 | 31 | 0.91029 | 41.27 | -0.0928 | -0.725 | 33.79 | -0.0816 | 31 | -0.0855 |
| 3000012 | 31 | 0.89955 | 41.86 | 0.1375 | -0.379 | 33.79 | 0.1480 | 31 | 0.2613 |
| 3000013 | 31 | 0.90706 | 42.10 | 0.3339 | -0.389 | 33.79 | 0.3447 | 31 | 0.2505 |
| 3000014 | 31 | 0.90909 | 41.85 | -0.2417 | -0.850 | 33.79 | -0.2308 | 31 | -0.2100 |
| 3000015 | 32 | 0.91276 | 41.93 | -0.2457 | -0.246 | 33.79 | -0.2348 | 32 | -0.2457 |
| 3000016 | 33 | 0.92407 | 42.44 | -0.1427 | 0.495 | 33.79 | -0.1319 | 33 | -0.1450 |
| 3000017 | 32 | 0.90543 | 40.70 | 0.0524 | 0.052 | 33.79 | 0.0636 | 32 | 0.0524 |
| 3000018 | 32 | 0.91032 | 41.74 | -0.2107 | -0.211 | 33.79 | -0.2000 | 32 | -0.2108 |
| 3000019 | 32 | 0.90508 | 40.85 | -0.2715 | -0.272 | 33.79 | -0.2603 | 32 | -0.2716 |
| 3000020 | 32 | 0.90769 | 41.24 | 0.0977 | 0.098 | 33.79 | 0.1088 | 32 | 0.0976 |
| 3000021 | 29 | 0.92335 | 42.38 | 0.0290 | -1.900 | 33.79 | 0.0395 | 29 | 0.0198 |
| 3000022 | 32 | 0.91524 | 41.44 | -0.2044 | -0.204 | 33.79 | -0.1935 | 32 | -0.2045 |
| 3000023 | 32 | 0.90534 | 40.20 | 0.0023 | 0.002 | 33.79 | 0.0140 | 32 | 0.0022 |
| 3000024 | 32 | 0.90501 | 41.33 | -0.2891 | -0.289 | 33.79 | -0.2783 | 32 | -0.2892 |
| 3000025 | 31 | 0.91199 | 41.33 | 0.2458 | -0.383 | 33.78 | 0.2566 | 31 | 0.2573 |
| 3000026 | 32 | 0.90853 | 41.80 | -0.0833 | -0.083 | 33.79 | -0.0724 | 32 | -0.0834 |
| 3000027 | 31 | 0.91065 | 41.45 | -0.1376 | -0.697 | 33.79 | -0.1266 | 31 | -0.0572 |
| 3000028 | 31 | 0.90056 | 41.37 | -0.2096 | -0.764 | 33.79 | -0.1991 | 31 | -0.1240 |
| 3000029 | 31 | 0.92404 | 42.60 | 0.2597 | -0.341 | 33.79 | 0.2704 | 31 | 0.2990 |
| 3000030 | 32 | 0.91718 | 41.97 | 0.0210 | 0.021 | 33.78 | 0.0319 | 32 | 0.0209 |
| 3000031 | 30 | 0.89838 | 41.70 | 0.1103 | -1.118 | 33.79 | 0.1210 | 30 | 0.1613 |
| 3000032 | 31 | 0.91394 | 41.69 | 0.2687 | -0.375 | 33.79 | 0.2797 | 31 | 0.2651 |
| 3000033 | 32 | 0.90128 | 41.48 | 0.2551 | 0.255 | 33.79 | 0.2660 | 32 | 0.2551 |
| 3000034 | 31 | 0.91384 | 41.89 | -0.2924 | -0.833 | 33.78 | -0.2817 | 31 | -0.1934 |
| 3000035 | 31 | 0.90074 | 40.99 | 0.2735 | -0.358 | 33.79 | 0.2846 | 31 | 0.2813 |
| 3000036 | 32 | 0.89587 | 40.57 | 0.1457 | 0.146 | 33.78 | 0.1567 | 32 | 0.1457 |
| 3000037 | 31 | 0.89133 | 39.96 | 0.2144 | -0.441 | 33.78 | 0.2256 | 31 | 0.1984 |
| 3000038 | 33 | 0.91627 | 41.10 | -0.0489 | 0.575 | 33.79 | -0.0372 | 33 | -0.0649 |
| 3000039 | 33 | 0.90864 | 41.26 | -0.1620 | 0.451 | 33.79 | -0.1506 | 33 | -0.1886 |
| 3000040 | 30 | 0.91689 | 42.26 | -0.0424 | -1.265 | 33.79 | -0.0314 | 30 | 0.0142 |
| 3000041 | 32 | 0.90792 | 41.49 | 0.1730 | 0.173 | 33.78 | 0.1838 | 32 | 0.1729 |
| 3000042 | 30 | 0.89162 | 40.95 | 0.0924 | -1.215 | 33.78 | 0.1031 | 30 | 0.0649 |
| 3000043 | 30 | 0.91039 | 41.03 | 0.0919 | -1.169 | 33.78 | 0.1032 | 30 | 0.1110 |
| 3000044 | 30 | 0.90114 | 42.22 | 0.0883 | -1.158 | 33.78 | 0.0989 | 30 | 0.1219 |
| 3000045 | 32 | 0.88937 | 40.57 | 0.0473 | 0.047 | 33.79 | 0.0581 | 32 | 0.0472 |
| 3000046 | 31 | 0.90849 | 41.17 | -0.1703 | -0.840 | 33.78 | -0.1592 | 31 | -0.2002 |
| 3000047 | 32 | 0.90842 | 41.27 | -0.1027 | -0.103 | 33.79 | -0.0915 | 32 | -0.1028 |
| 3000048 | 31 | 0.91729 | 41.70 | 0.1526 | -0.485 | 33.79 | 0.1634 | 31 | 0.1552 |
| 3000049 | 32 | 0.90375 | 40.64 | -0.3173 | -0.317 | 33.79 | -0.3061 | 32 | -0.3173 |
| 3000050 | 32 | 0.91878 | 42.53 | -0.0718 | -0.072 | 33.79 | -0.0614 | 32 | -0.0718 |
| 3000051 | 30 | 0.90950 | 42.20 | 0.0158 | -1.257 | 33.79 | 0.0266 | 30 | 0.0226 |
| 3000052 | 32 | 0.91334 | 41.86 | -0.1104 | -0.110 | 33.79 | -0.0996 | 32 | -0.1104 |
| 3000053 | 31 | 0.92168 | 42.76 | -0.2885 | -0.858 | 33.79 | -0.2781 | 31 | -0.2178 |
| 3000054 | 32 | 0.91023 | 41.21 | -0.1067 | -0.107 | 33.79 | -0.0955 | 32 | -0.1067 |
| 3000055 | 30 | 0.90949 | 40.64 | 0.1009 | -1.203 | 33.79 | 0.1123 | 30 | 0.0764 |
| 3000056 | 30 | 0.89684 | 41.36 | 0.0394 | -1.320 | 33.79 | 0.0501 | 30 | -0.0401 |
| 3000057 | 31 | 0.89785 | 41.49 | -0.1823 | -0.810 | 33.79 | -0.1717 | 31 | -0.1705 |
| 3000058 | 30 | 0.91548 | 40.48 | 0.2912 | -0.931 | 33.79 | 0.3030 | 31 | -0.2911 |
| 3000059 | 31 | 0.89187 | 41.19 | -0.0346 | -0.642 | 33.79 | -0.0237 | 31 | -0.0024 |
| 3000060 | 30 | 0.90958 | 42.78 | -0.0189 | -1.268 | 33.79 | -0.0086 | 30 | 0.0116 |
| 3000061 | 30 | 0.88489 | 41.40 | -0.0612 | -1.338 | 33.79 | -0.0509 | 30 | -0.0588 |
| 3000062 | 31 | 0.90504 | 41.15 | -0.3297 | -1.089 | 33.79 | -0.3187 | 30 | 0.1902 |
| 3000063 | 31 | 0.90811 | 41.38 | 0.2635 | -0.439 | 33.79 | 0.2744 | 31 | 0.2005 |
| 3000064 | 31 | 0.90811 | 40.81 | 0.1961 | -0.351 | 33.79 | 0.2072 | 31 | 0.2893 |
| 3000065 | 31 | 0.90856 | 40.93 | -0.0871 | -0.723 | 33.78 | -0.0757 | 31 | -0.0830 |
| 3000066 | 31 | 0.90316 | 42.44 | 0.1901 | -0.469 | 33.78 | 0.2004 | 31 | 0.1706 |
| 3000067 | 32 | 0.91700 | 41.08 | -0.1186 | -0.119 | 33.79 | -0.1073 | 32 | -0.1187 |
| 3000068 | 31 | 0.91111 | 41.97 | -0.0699 | -0.830 | 33.78 | -0.0592 | 31 | -0.1898 |
| 3000069 | 31 | 0.90242 | 40.09 | 0.2381 | -0.407 | 33.79 | 0.2495 | 31 | 0.2330 |
| 3000070 | 32 | 0.89675 | 41.57 | 0.0414 | 0.041 | 33.79 | 0.0522 | 32 | 0.0413 |
| 3000071 | 30 | 0.91894 | 41.34 | 0.2810 | -0.984 | 33.79 | 0.2922 | 30 | 0.2955 |
| 3000072 | 31 | 0.90456 | 41.96 | -0.3044 | -0.820 | 33.78 | -0.2936 | 31 | -0.1804 |
| 3000073 | 31 | 0.91384 | 41.80 | 0.2377 | -0.441 | 33.79 | 0.2487 | 31 | 0.1992 |
| 3000074 | 30 | 0.91065 | 41.81 | 0.0133 | -1.051 | 33.79 | 0.0240 | 30 | 0.2288 |
| 3000075 | 32 | 0.89339 | 41.85 | 0.2685 | 0.268 | 33.79 | 0.2789 | 32 | 0.2685 |
| 3000076 | 33 | 0.90462 | 41.19 | -0.2961 | 0.344 | 33.79 | -0.2850 | 33 | -0.2957 |
| 3000077 | 31 | 0.89884 | 40.62 | 0.1294 | -0.526 | 33.78 | 0.1409 | 31 | 0.1139 |
| 3000078 | 32 | 0.89895 | 41.59 | -0.0158 | -0.016 | 33.79 | -0.0053 | 32 | -0.0159 |
| 3000079 | 33 | 0.91835 | 41.41 | 0.0459 | 0.691 | 33.79 | 0.0570 | 33 | 0.0510 |
| 3000080 | 31 | 0.91788 | 41.80 | 0.2706 | -0.379 | 33.79 | 0.2814 | 31 | 0.2603 |
| 3000081 | 31 | 0.90323 | 41.63 | 0.2290 | -0.515 | 33.79 | 0.2397 | 31 | 0.1249 |
| 3000082 | 32 | 0.92987 | 42.17 | 0.2452 | 0.245 | 33.79 | 0.2563 | 32 | 0.2452 |
| 3000083 | 32 | 0.90811 | 41.56 | -0.0900 | -0.090 | 33.79 | -0.0790 | 32 | -0.0900 |
| 3000084 | 33 | 0.91704 | 43.05 | -0.2753 | 0.365 | 33.78 | -0.2650 | 33 | -0.2752 |
| 3000085 | 30 | 0.91375 | 41.73 | -0.3232 | -1.573 | 33.79 | -0.3124 | 30 | -0.2929 |
| 3000086 | 31 | 0.90694 | 41.96 | -0.0276 | -0.622 | 33.78 | -0.0169 | 31 | 0.0182 |
| 3000087 | 31 | 0.91215 | 42.51 | 0.1927 | -0.464 | 33.79 | 0.2032 | 31 | 0.1754 |
| 3000088 | 32 | 0.91076 | 41.65 | 0.1692 | 0.169 | 33.79 | 0.1800 | 32 | 0.1692 |
| 3000089 | 32 | 0.90572 | 41.65 | -0.0677 | -0.068 | 33.79 | -0.0569 | 32 | -0.0678 |
| 3000090 | 31 | 0.89965 | 41.30 | 0.0898 | -0.578 | 33.79 | 0.1005 | 31 | 0.0622 |
| 3000091 | 31 | 0.91003 | 40.44 | -0.0680 | -0.776 | 33.79 | -0.0566 | 31 | -0.1365 |
| 3000092 | 31 | 0.91238 | 41.41 | 0.1524 | -0.498 | 33.79 | 0.1633 | 31 | 0.1416 |
| 3000093 | 31 | 0.91694 | 41.92 | 0.0834 | -0.576 | 33.78 | 0.0942 | 31 | 0.0635 |
| 3000094 | 31 | 0.90567 | 40.72 | -0.2287 | -0.827 | 33.78 | -0.2177 | 31 | -0.1871 |
| 3000095 | 31 | 0.91888 | 40.48 | -0.0181 | -0.760 | 33.79 | -0.0069 | 31 | -0.1204 |
| 3000096 | 32 | 0.91419 | 41.53 | -0.2718 | -0.272 | 33.79 | -0.2608 | 32 | -0.2719 |
| 3000097 | 32 | 0.90275 | 41.46 | -0.0777 | -0.078 | 33.79 | -0.0671 | 32 | -0.0778 |
| 3000098 | 34 | 0.90553 | 41.23 | -0.0520 | 1.254 | 33.79 | -0.0410 | 34 | -0.0254 |
| 3000099 | 30 | 0.89447 | 40.47 | -0.0289 | -1.304 | 33.79 | -0.0179 | 30 | -0.0243 |
| 3000100 | 31 | 0.89609 | 40.40 | 0.1689 | -0.522 | 33.78 | 0.1799 | 31 | 0.1175 |

## Trimmed parts at fast

| Sample | Offset code | VTRIM code | Untrimmed VREF (V) | Trimmed VREF (V) | Error at 27 C (mV) | Worst over temperature (%) | Misses |
|---|---|---|---|---|---|---|---|
| 3000001 | 32 | 30 | 0.90639 | 0.89953 | -0.47 | 0.460 | none |
| 3000002 | 31 | 31 | 0.90334 | 0.89991 | -0.09 | 0.492 | none |
| 3000003 | 31 | 29 | 0.90877 | 0.89850 | -1.50 | 0.423 | none |
| 3000004 | 32 | 26 | 0.91905 | 0.89850 | -1.50 | 0.336 | none |
| 3000005 | 32 | 31 | 0.90298 | 0.89956 | -0.44 | 0.564 | none |
| 3000006 | 31 | 29 | 0.91108 | 0.90077 | +0.77 | 0.594 | none |
| 3000007 | 30 | 31 | 0.90335 | 0.89992 | -0.08 | 0.588 | none |
| 3000008 | 33 | 28 | 0.91341 | 0.89971 | -0.29 | 0.435 | none |
| 3000009 | 32 | 33 | 0.89755 | 0.90098 | +0.98 | 0.595 | none |
| 3000010 | 32 | 33 | 0.89752 | 0.90096 | +0.96 | 0.638 | 0.638% from 0.9 V over -40 to 85 C |
| 3000011 | 33 | 31 | 0.90340 | 0.89997 | -0.03 | 0.496 | none |
| 3000012 | 31 | 31 | 0.90270 | 0.89927 | -0.73 | 0.412 | none |
| 3000013 | 31 | 27 | 0.91816 | 0.90097 | +0.97 | 0.669 | 0.669% from 0.9 V over -40 to 85 C |
| 3000014 | 30 | 30 | 0.90750 | 0.90062 | +0.62 | 0.575 | none |
| 3000015 | 30 | 32 | 0.90085 | 0.90085 | +0.85 | 0.561 | none |
| 3000016 | 32 | 33 | 0.89492 | 0.89835 | -1.65 | 0.405 | none |
| 3000017 | 31 | 28 | 0.91449 | 0.90076 | +0.76 | 0.682 | 0.682% from 0.9 V over -40 to 85 C |
| 3000018 | 33 | 38 | 0.88004 | 0.90066 | +0.66 | 0.875 | 0.875% from 0.9 V over -40 to 85 C |
| 3000019 | 32 | 37 | 0.88226 | 0.89941 | -0.59 | 0.709 | 0.709% from 0.9 V over -40 to 85 C |
| 3000020 | 31 | 29 | 0.91173 | 0.90141 | +1.41 | 0.769 | 0.769% from 0.9 V over -40 to 85 C |
| 3000021 | 31 | 36 | 0.88673 | 0.90047 | +0.47 | 0.737 | 0.737% from 0.9 V over -40 to 85 C |
| 3000022 | 32 | 30 | 0.90694 | 0.90009 | +0.09 | 0.489 | none |
| 3000023 | 33 | 29 | 0.91121 | 0.90092 | +0.92 | 0.611 | 0.611% from 0.9 V over -40 to 85 C |
| 3000024 | 31 | 31 | 0.90402 | 0.90058 | +0.58 | 0.651 | 0.651% from 0.9 V over -40 to 85 C |
| 3000025 | 32 | 28 | 0.91247 | 0.89875 | -1.25 | 0.385 | none |
| 3000026 | 31 | 25 | 0.92342 | 0.89942 | -0.58 | 0.492 | none |
| 3000027 | 34 | 32 | 0.89926 | 0.89926 | -0.74 | 0.450 | none |
| 3000028 | 31 | 31 | 0.90296 | 0.89953 | -0.47 | 0.571 | none |
| 3000029 | 32 | 33 | 0.89640 | 0.89982 | -0.18 | 0.469 | none |
| 3000030 | 31 | 30 | 0.90715 | 0.90029 | +0.29 | 0.488 | none |
| 3000031 | 30 | 35 | 0.89105 | 0.90136 | +1.36 | 0.752 | 0.752% from 0.9 V over -40 to 85 C |
| 3000032 | 31 | 32 | 0.89889 | 0.89889 | -1.11 | 0.514 | none |
| 3000033 | 31 | 36 | 0.88538 | 0.89907 | -0.93 | 0.586 | none |
| 3000034 | 29 | 33 | 0.89698 | 0.90041 | +0.41 | 0.600 | 0.600% from 0.9 V over -40 to 85 C |
| 3000035 | 30 | 26 | 0.92155 | 0.90095 | +0.95 | 0.738 | 0.738% from 0.9 V over -40 to 85 C |
| 3000036 | 31 | 28 | 0.91537 | 0.90162 | +1.62 | 0.707 | 0.707% from 0.9 V over -40 to 85 C |
| 3000037 | 31 | 32 | 0.90117 | 0.90117 | +1.17 | 0.640 | 0.640% from 0.9 V over -40 to 85 C |
| 3000038 | 31 | 28 | 0.91357 | 0.89985 | -0.14 | 0.473 | none |
| 3000039 | 30 | 37 | 0.88260 | 0.89977 | -0.23 | 0.781 | 0.781% from 0.9 V over -40 to 85 C |
| 3000040 | 30 | 34 | 0.89289 | 0.89977 | -0.23 | 0.651 | 0.651% from 0.9 V over -40 to 85 C |
| 3000041 | 31 | 28 | 0.91234 | 0.89863 | -1.37 | 0.396 | none |
| 3000042 | 30 | 33 | 0.89646 | 0.89989 | -0.11 | 0.600 | none |
| 3000043 | 31 | 34 | 0.89424 | 0.90112 | +1.12 | 0.743 | 0.743% from 0.9 V over -40 to 85 C |
| 3000044 | 30 | 33 | 0.89651 | 0.89994 | -0.06 | 0.432 | none |
| 3000045 | 33 | 30 | 0.90704 | 0.90018 | +0.18 | 0.693 | 0.693% from 0.9 V over -40 to 85 C |
| 3000046 | 32 | 30 | 0.90569 | 0.89884 | -1.16 | 0.409 | none |
| 3000047 | 31 | 33 | 0.89684 | 0.90027 | +0.27 | 0.714 | 0.714% from 0.9 V over -40 to 85 C |
| 3000048 | 30 | 31 | 0.90178 | 0.89836 | -1.64 | 0.548 | none |
| 3000049 | 30 | 28 | 0.91451 | 0.90077 | +0.77 | 0.611 | 0.611% from 0.9 V over -40 to 85 C |
| 3000050 | 31 | 33 | 0.89509 | 0.89852 | -1.48 | 0.435 | none |
| 3000051 | 31 | 30 | 0.90789 | 0.90101 | +1.01 | 0.606 | 0.606% from 0.9 V over -40 to 85 C |
| 3000052 | 31 | 32 | 0.90164 | 0.90164 | +1.64 | 0.679 | 0.679% from 0.9 V over -40 to 85 C |
| 3000053 | 33 | 36 | 0.88528 | 0.89901 | -1.00 | 0.571 | none |
| 3000054 | 30 | 32 | 0.90016 | 0.90016 | +0.16 | 0.630 | 0.630% from 0.9 V over -40 to 85 C |
| 3000055 | 30 | 28 | 0.91206 | 0.89834 | -1.66 | 0.334 | none |
| 3000056 | 33 | 32 | 0.90023 | 0.90023 | +0.23 | 0.610 | 0.610% from 0.9 V over -40 to 85 C |
| 3000057 | 30 | 36 | 0.88641 | 0.90016 | +0.15 | 0.683 | 0.683% from 0.9 V over -40 to 85 C |
| 3000058 | 30 | 36 | 0.88631 | 0.90004 | +0.04 | 0.672 | 0.672% from 0.9 V over -40 to 85 C |
| 3000059 | 29 | 34 | 0.89470 | 0.90158 | +1.58 | 0.746 | 0.746% from 0.9 V over -40 to 85 C |
| 3000060 | 32 | 30 | 0.90753 | 0.90066 | +0.66 | 0.643 | 0.643% from 0.9 V over -40 to 85 C |
| 3000061 | 32 | 34 | 0.89397 | 0.90084 | +0.84 | 0.722 | 0.722% from 0.9 V over -40 to 85 C |
| 3000062 | 30 | 31 | 0.90489 | 0.90145 | +1.45 | 0.668 | 0.668% from 0.9 V over -40 to 85 C |
| 3000063 | 30 | 30 | 0.90609 | 0.89924 | -0.76 | 0.375 | none |
| 3000064 | 33 | 29 | 0.91144 | 0.90112 | +1.12 | 0.624 | 0.624% from 0.9 V over -40 to 85 C |
| 3000065 | 31 | 25 | 0.92362 | 0.89961 | -0.39 | 0.633 | 0.633% from 0.9 V over -40 to 85 C |
| 3000066 | 32 | 32 | 0.90166 | 0.90166 | +1.66 | 0.744 | 0.744% from 0.9 V over -40 to 85 C |
| 3000067 | 31 | 32 | 0.90115 | 0.90115 | +1.15 | 0.784 | 0.784% from 0.9 V over -40 to 85 C |
| 3000068 | 31 | 33 | 0.89812 | 0.90156 | +1.56 | 0.736 | 0.736% from 0.9 V over -40 to 85 C |
| 3000069 | 31 | 28 | 0.91251 | 0.89880 | -1.19 | 0.392 | none |
| 3000070 | 32 | 32 | 0.89929 | 0.89929 | -0.71 | 0.527 | none |
| 3000071 | 30 | 29 | 0.90978 | 0.89948 | -0.52 | 0.537 | none |
| 3000072 | 30 | 33 | 0.89547 | 0.89890 | -1.10 | 0.410 | none |
| 3000073 | 31 | 30 | 0.90788 | 0.90099 | +0.99 | 0.674 | 0.674% from 0.9 V over -40 to 85 C |
| 3000074 | 32 | 34 | 0.89218 | 0.89902 | -0.98 | 0.529 | none |
| 3000075 | 33 | 33 | 0.89569 | 0.89912 | -0.88 | 0.559 | none |
| 3000076 | 31 | 31 | 0.90207 | 0.89864 | -1.36 | 0.376 | none |
| 3000077 | 31 | 30 | 0.90671 | 0.89984 | -0.16 | 0.629 | 0.629% from 0.9 V over -40 to 85 C |
| 3000078 | 33 | 33 | 0.89623 | 0.89966 | -0.34 | 0.660 | 0.660% from 0.9 V over -40 to 85 C |
| 3000079 | 32 | 27 | 0.91682 | 0.89967 | -0.33 | 0.525 | none |
| 3000080 | 31 | 30 | 0.90542 | 0.89856 | -1.43 | 0.316 | none |
| 3000081 | 31 | 29 | 0.90891 | 0.89864 | -1.36 | 0.443 | none |
| 3000082 | 32 | 34 | 0.89362 | 0.90049 | +0.49 | 0.650 | 0.650% from 0.9 V over -40 to 85 C |
| 3000083 | 31 | 30 | 0.90538 | 0.89853 | -1.47 | 0.454 | none |
| 3000084 | 33 | 28 | 0.91326 | 0.89954 | -0.46 | 0.578 | none |
| 3000085 | 31 | 27 | 0.91626 | 0.89911 | -0.89 | 0.449 | none |
| 3000086 | 30 | 32 | 0.89941 | 0.89941 | -0.59 | 0.513 | none |
| 3000087 | 30 | 31 | 0.90440 | 0.90096 | +0.96 | 0.625 | 0.625% from 0.9 V over -40 to 85 C |
| 3000088 | 31 | 33 | 0.89721 | 0.90064 | +0.64 | 0.658 | 0.658% from 0.9 V over -40 to 85 C |
| 3000089 | 30 | 31 | 0.90235 | 0.89892 | -1.08 | 0.530 | none |
| 3000090 | 30 | 31 | 0.90263 | 0.89920 | -0.80 | 0.455 | none |
| 3000091 | 31 | 35 | 0.88991 | 0.90020 | +0.20 | 0.667 | 0.667% from 0.9 V over -40 to 85 C |
| 3000092 | 30 | 31 | 0.90176 | 0.89834 | -1.66 | 0.401 | none |
| 3000093 | 32 | 31 | 0.90365 | 0.90022 | +0.22 | 0.663 | 0.663% from 0.9 V over -40 to 85 C |
| 3000094 | 32 | 26 | 0.91964 | 0.89907 | -0.93 | 0.361 | none |
| 3000095 | 32 | 31 | 0.90331 | 0.89988 | -0.12 | 0.470 | none |
| 3000096 | 32 | 31 | 0.90485 | 0.90140 | +1.40 | 0.609 | 0.609% from 0.9 V over -40 to 85 C |
| 3000097 | 31 | 30 | 0.90656 | 0.89969 | -0.31 | 0.456 | none |
| 3000098 | 31 | 29 | 0.90888 | 0.89861 | -1.39 | 0.431 | none |
| 3000099 | 31 | 30 | 0.90844 | 0.90157 | +1.57 | 0.680 | 0.680% from 0.9 V over -40 to 85 C |
| 3000100 | 31 | 35 | 0.89028 | 0.90058 | +0.58 | 0.661 | 0.661% from 0.9 V over -40 to 85 C |
