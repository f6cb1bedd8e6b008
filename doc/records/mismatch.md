# Mismatch record

The startup bench is run here with 100 mismatch samples at each corner, with its own draw of samples (seed 300) so that it does not repeat the samples of CI. Each sample is one whole power-up, calibration and settled VREF. The residual offset is VCORE minus FB at the end of the run, and the untrimmed offset the same at the end of the wait, with the trim at mid-scale. A trim search gives the parts drawn under the same seed their absolute trim at 27 C, and the behavioural model repeats the calibration of every startup sample.

This file is written by tools/mismatch_record.py (`make mismatch`), last run on 2026-12-26, with these commands, where CORNER is each corner in turn:

- `signoff sim signoff/iglrefcal.toml startup --corner CORNER --samples 100 --seed 300 -j 6 --out build/mismatch/CORNER`
- `signoff sim records/iglrefcal_records.toml trimsearch --corner CORNER --samples 100 --seed 300 -j 6 --out build/mismatch/trimsearch/CORNER`
- `model_calibrations(CORNER, untrimmed offsets, build/mismatch/model) of tools/model_calibration.py`

The figures of each sample are read from the post.log and run.log of its run folder, build/mismatch/CORNER/spec/startup/CORNER_sample_N and build/mismatch/trimsearch/CORNER/spec/trimsearch/CORNER_sample_N. Standard deviations are taken with n - 1.

Schematic of iglrefcal_amp, iglrefcal_dac, iglrefcal_divider, sky130_fd_sc_hd__inv_1, as the closing line of signoff sim puts it. A cell that it does not name there, such as a drawn iglrefcal_core, is simulated from its extracted layout.
Schematic of sky130_fd_sc_hd__buf_1, iglrefcal_amp, iglrefcal_dac, iglrefcal_divider, sky130_fd_sc_hd__inv_1, as the closing line of signoff sim puts it. A cell that it does not name there, such as a drawn iglrefcal_core, is simulated from its extracted layout.

## Results

| Corner | Samples | Worst residual (mV) | Its sample | Signed residual (mV) | Untrimmed least (mV) | Untrimmed greatest (mV) | Untrimmed sigma (mV) | VREF mean (V) | VREF sigma (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 100 | 0.2836 | 3000057 | -0.2760 to 0.2836 | -1.906 | 0.993 | 0.599 | 0.90186 | 10.70 |
| slow | 100 | 0.3543 | 3000008 | -0.2482 to 0.3543 | -2.009 | 0.898 | 0.598 | 0.90675 | 13.03 |
| fast | 100 | 0.3241 | 3000068 | -0.3063 to 0.3241 | -1.775 | 1.079 | 0.591 | 0.90575 | 9.58 |

## Supply current

The macro must draw at most 45 uA with its rated load, the figure that the specification states, at every corner and over mismatch. The supply current of each sample is the mean over the last 10 us of its startup run.

| Corner | Samples | Least (uA) | Greatest (uA) | Samples above 45 uA |
|---|---|---|---|---|
| tt | 100 | 35.31 | 39.22 | none |
| slow | 100 | 28.51 | 32.73 | none |
| fast | 100 | 43.60 | 47.67 | 3000036 (47.67 uA), 3000031 (47.36 uA), 3000055 (46.99 uA), 3000002 (46.94 uA), 3000001 (46.68 uA), 3000012 (46.48 uA), 3000094 (46.45 uA), 3000043 (46.44 uA), 3000015 (46.33 uA), 3000057 (46.25 uA), 3000040 (46.23 uA), 3000022 (46.22 uA), 3000041 (46.20 uA), 3000080 (46.16 uA), 3000037 (46.14 uA), 3000095 (46.12 uA), 3000050 (46.11 uA), 3000052 (46.07 uA), 3000042 (46.07 uA), 3000019 (46.06 uA), 3000033 (46.04 uA), 3000099 (46.02 uA), 3000013 (46.00 uA), 3000067 (45.95 uA), 3000014 (45.94 uA), 3000054 (45.91 uA), 3000044 (45.89 uA), 3000056 (45.88 uA), 3000064 (45.87 uA), 3000075 (45.87 uA), 3000078 (45.84 uA), 3000007 (45.84 uA), 3000028 (45.82 uA), 3000039 (45.80 uA), 3000086 (45.80 uA), 3000060 (45.72 uA), 3000074 (45.66 uA), 3000003 (45.65 uA), 3000024 (45.63 uA), 3000038 (45.63 uA), 3000065 (45.63 uA), 3000011 (45.63 uA), 3000026 (45.58 uA), 3000051 (45.56 uA), 3000018 (45.54 uA), 3000093 (45.53 uA), 3000087 (45.51 uA), 3000030 (45.42 uA), 3000021 (45.40 uA), 3000004 (45.38 uA), 3000032 (45.35 uA), 3000059 (45.35 uA), 3000025 (45.31 uA), 3000088 (45.26 uA), 3000027 (45.25 uA), 3000066 (45.21 uA), 3000081 (45.19 uA), 3000085 (45.18 uA), 3000045 (45.17 uA), 3000049 (45.17 uA), 3000017 (45.17 uA), 3000047 (45.11 uA), 3000035 (45.10 uA), 3000100 (45.09 uA), 3000097 (45.04 uA), 3000072 (45.03 uA), 3000006 (45.02 uA), 3000073 (45.02 uA), 3000029 (45.02 uA), 3000082 (45.00 uA) |

## Absolute trim at 27 C

The trim search bench holds each part at 27 C, with the corner's process, supply and passives, by single-point DC sweeps of temperature. It first finds the offset code that puts FB nearest VCORE in closed loop at VTRIM 100000 (the closed-loop null that the calibration approximates, without its comparator and trip point), then the VTRIM code that puts VREF nearest 0.9 V, and sweeps the trimmed part from -40 to 85 C. A part must land within 2.5 mV of 0.9 V at 27 C and within 0.6% of 0.9 V over -40 to 85 C. The trim search draws its samples in its own deck, whose netlist differs from the startup deck's, so its sample N is another part than sample N of startup.

| Corner | Samples | Offset codes | VTRIM codes | Untrimmed VREF (V) | Untrimmed sigma (mV) | Worst error at 27 C (mV) | Its sample | Worst over temperature (%) | Its sample | Parts that miss |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 100 | 29 to 34 | 23 to 36 | 0.8858 to 0.9302 | 9.36 | -1.69 | 3000097 | 0.960 | 3000071 | 24 |
| slow | 100 | 29 to 34 | 22 to 35 | 0.8884 to 0.9349 | 9.89 | -1.70 | 3000081 | 0.881 | 3000026 | 13 |
| fast | 100 | 29 to 34 | 24 to 36 | 0.8854 to 0.9275 | 8.77 | +1.69 | 3000038 | 0.888 | 3000026 | 37 |

## Calibration of the model against the transistors

For each startup sample, the behavioural model, fitted at the corner by its own bench, is given the sample's untrimmed offset and runs the calibration. Its found code and residual are compared with the code that the transistors found and their signed residual.

| Corner | Samples compared | Codes that differ | Largest residual difference (mV) | Its sample |
|---|---|---|---|---|
| tt | 100 | 2 | 0.5239 | 3000002 |
| slow | 100 | 8 | 0.6031 | 3000051 |
| fast | 100 | 5 | 0.5779 | 3000082 |

## Failures

Samples that gave no figures, samples that miss a limit or target, and rows that signoff did not report as met, are listed here.

- fast: signoff sim ended with exit status 1
- fast: row supply_current, missed on the schematic: 45.3182 uA (at most 45) at fast
- fast: sample 3000036: supply current 47.67 uA, above 45 uA
- fast: sample 3000031: supply current 47.36 uA, above 45 uA
- fast: sample 3000055: supply current 46.99 uA, above 45 uA
- fast: sample 3000002: supply current 46.94 uA, above 45 uA
- fast: sample 3000001: supply current 46.68 uA, above 45 uA
- fast: sample 3000012: supply current 46.48 uA, above 45 uA
- fast: sample 3000094: supply current 46.45 uA, above 45 uA
- fast: sample 3000043: supply current 46.44 uA, above 45 uA
- fast: sample 3000015: supply current 46.33 uA, above 45 uA
- fast: sample 3000057: supply current 46.25 uA, above 45 uA
- fast: sample 3000040: supply current 46.23 uA, above 45 uA
- fast: sample 3000022: supply current 46.22 uA, above 45 uA
- fast: sample 3000041: supply current 46.20 uA, above 45 uA
- fast: sample 3000080: supply current 46.16 uA, above 45 uA
- fast: sample 3000037: supply current 46.14 uA, above 45 uA
- fast: sample 3000095: supply current 46.12 uA, above 45 uA
- fast: sample 3000050: supply current 46.11 uA, above 45 uA
- fast: sample 3000052: supply current 46.07 uA, above 45 uA
- fast: sample 3000042: supply current 46.07 uA, above 45 uA
- fast: sample 3000019: supply current 46.06 uA, above 45 uA
- fast: sample 3000033: supply current 46.04 uA, above 45 uA
- fast: sample 3000099: supply current 46.02 uA, above 45 uA
- fast: sample 3000013: supply current 46.00 uA, above 45 uA
- fast: sample 3000067: supply current 45.95 uA, above 45 uA
- fast: sample 3000014: supply current 45.94 uA, above 45 uA
- fast: sample 3000054: supply current 45.91 uA, above 45 uA
- fast: sample 3000044: supply current 45.89 uA, above 45 uA
- fast: sample 3000056: supply current 45.88 uA, above 45 uA
- fast: sample 3000064: supply current 45.87 uA, above 45 uA
- fast: sample 3000075: supply current 45.87 uA, above 45 uA
- fast: sample 3000078: supply current 45.84 uA, above 45 uA
- fast: sample 3000007: supply current 45.84 uA, above 45 uA
- fast: sample 3000028: supply current 45.82 uA, above 45 uA
- fast: sample 3000039: supply current 45.80 uA, above 45 uA
- fast: sample 3000086: supply current 45.80 uA, above 45 uA
- fast: sample 3000060: supply current 45.72 uA, above 45 uA
- fast: sample 3000074: supply current 45.66 uA, above 45 uA
- fast: sample 3000003: supply current 45.65 uA, above 45 uA
- fast: sample 3000024: supply current 45.63 uA, above 45 uA
- fast: sample 3000038: supply current 45.63 uA, above 45 uA
- fast: sample 3000065: supply current 45.63 uA, above 45 uA
- fast: sample 3000011: supply current 45.63 uA, above 45 uA
- fast: sample 3000026: supply current 45.58 uA, above 45 uA
- fast: sample 3000051: supply current 45.56 uA, above 45 uA
- fast: sample 3000018: supply current 45.54 uA, above 45 uA
- fast: sample 3000093: supply current 45.53 uA, above 45 uA
- fast: sample 3000087: supply current 45.51 uA, above 45 uA
- fast: sample 3000030: supply current 45.42 uA, above 45 uA
- fast: sample 3000021: supply current 45.40 uA, above 45 uA
- fast: sample 3000004: supply current 45.38 uA, above 45 uA
- fast: sample 3000032: supply current 45.35 uA, above 45 uA
- fast: sample 3000059: supply current 45.35 uA, above 45 uA
- fast: sample 3000025: supply current 45.31 uA, above 45 uA
- fast: sample 3000088: supply current 45.26 uA, above 45 uA
- fast: sample 3000027: supply current 45.25 uA, above 45 uA
- fast: sample 3000066: supply current 45.21 uA, above 45 uA
- fast: sample 3000081: supply current 45.19 uA, above 45 uA
- fast: sample 3000085: supply current 45.18 uA, above 45 uA
- fast: sample 3000045: supply current 45.17 uA, above 45 uA
- fast: sample 3000049: supply current 45.17 uA, above 45 uA
- fast: sample 3000017: supply current 45.17 uA, above 45 uA
- fast: sample 3000047: supply current 45.11 uA, above 45 uA
- fast: sample 3000035: supply current 45.10 uA, above 45 uA
- fast: sample 3000100: supply current 45.09 uA, above 45 uA
- fast: sample 3000097: supply current 45.04 uA, above 45 uA
- fast: sample 3000072: supply current 45.03 uA, above 45 uA
- fast: sample 3000006: supply current 45.02 uA, above 45 uA
- fast: sample 3000073: supply current 45.02 uA, above 45 uA
- fast: sample 3000029: supply current 45.02 uA, above 45 uA
- fast: sample 3000082: supply current 45.00 uA, above 45 uA
- tt: trim search: sample 3000011: 0.610% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000016: 0.604% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000024: 0.906% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000025: 0.615% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000026: 0.852% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000028: 0.601% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000032: 0.632% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000040: 0.691% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000052: 0.611% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000058: 0.618% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000061: 0.732% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000062: 0.742% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000063: 0.723% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000065: 0.701% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000069: 0.703% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000070: 0.712% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000071: 0.960% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000081: 0.677% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000083: 0.677% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000085: 0.612% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000090: 0.648% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000092: 0.621% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000094: 0.753% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000096: 0.687% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000016: 0.600% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000024: 0.604% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000025: 0.620% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000026: 0.881% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000060: 0.672% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000063: 0.671% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000065: 0.754% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000070: 0.785% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000071: 0.607% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000085: 0.625% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000089: 0.605% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000092: 0.639% from 0.9 V over -40 to 85 C
- slow: trim search: sample 3000094: 0.833% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000003: 0.691% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000005: 0.725% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000006: 0.628% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000009: 0.694% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000011: 0.689% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000015: 0.615% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000016: 0.671% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000018: 0.619% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000019: 0.884% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000025: 0.685% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000026: 0.888% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000035: 0.608% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000038: 0.744% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000040: 0.765% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000041: 0.634% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000044: 0.624% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000047: 0.653% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000048: 0.633% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000051: 0.784% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000056: 0.676% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000057: 0.729% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000060: 0.830% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000064: 0.720% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000065: 0.711% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000069: 0.874% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000070: 0.699% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000071: 0.619% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000077: 0.712% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000078: 0.615% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000082: 0.642% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000083: 0.809% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000085: 0.664% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000089: 0.759% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000092: 0.674% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000094: 0.723% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000096: 0.807% from 0.9 V over -40 to 85 C
- fast: trim search: sample 3000097: 0.827% from 0.9 V over -40 to 85 C

## Rows as signoff printed them

- tt: row vref_typical, met on the schematic: 0.902579 V (at least 0.891, at most 0.909) at tt
- tt: row vref_corners, met on the schematic: 0.902579 V (at least 0.855, at most 0.945) at tt
- tt: row settle_time, met on the schematic: 92.0051 us (at most 150) at tt
- tt: row supply_current, met on the schematic: 36.9613 uA (at most 45) at tt
- tt: row residual_offset, met on the schematic: 0.283623 mV (at most 1) at tt sample 3000057; 100 values from 0.0022089 to 0.28362
- tt: row residual_offset_goal, met on the schematic: 0.283623 mV (at most 0.6) at tt sample 3000057; 100 values from 0.0022089 to 0.28362
- tt: row offset_untrimmed, measured on the schematic: -0.45095 mV (no limit) at tt sample 3000001; 100 values from -1.9059 to 0.993
- tt: row vref_spread, measured on the schematic: 0.0107011 V (no limit) at tt, sigma of 100 samples
- tt: row residual_offset_slow_ramp, met on the schematic: 0.131588 mV (at most 1) at tt ramp=0.001 release=0.00100201
- tt: row vtrim_change_done_low, met on the schematic: 1.7056 us (at most 2) at tt
- tt: row vtrim_change_order, met on the schematic: 1.00005 us (at least 0) at tt
- tt: row vtrim_change_done_high, met on the schematic: 7.99984 us (at most 8.1) at tt
- tt: row vtrim_change_settled, met on the schematic: 0.00122744 % (at most 1) at tt
- tt: row vtrim_ends_settle_time, met on the schematic: 92.0051 us (at most 150) at tt vtrim=0 vtrim_new=63
- tt: row vtrim_ends_residual_offset, met on the schematic: 0.0998571 mV (at most 1) at tt vtrim=0 vtrim_new=63
- tt: row vtrim_ends_change_done_high, met on the schematic: 7.99992 us (at most 8.1) at tt vtrim=0 vtrim_new=63
- tt: row vtrim_ends_change_settled, met on the schematic: 0.0120307 % (at most 1) at tt vtrim=0 vtrim_new=63
- slow: row vref_typical, met on the schematic: 0.908126 V (at least 0.891, at most 0.909) at slow
- slow: row vref_corners, met on the schematic: 0.908126 V (at least 0.855, at most 0.945) at slow
- slow: row settle_time, met on the schematic: 92.0056 us (at most 150) at slow
- slow: row supply_current, met on the schematic: 30.4453 uA (at most 45) at slow
- slow: row residual_offset, met on the schematic: 0.354258 mV (at most 1) at slow sample 3000008; 100 values from 0.0067483 to 0.35426
- slow: row residual_offset_goal, met on the schematic: 0.354258 mV (at most 0.6) at slow sample 3000008; 100 values from 0.0067483 to 0.35426
- slow: row offset_untrimmed, measured on the schematic: -0.563733 mV (no limit) at slow sample 3000001; 100 values from -2.0092 to 0.89789
- slow: row vref_spread, measured on the schematic: 0.01302797 V (no limit) at slow, sigma of 100 samples
- slow: row residual_offset_slow_ramp, met on the schematic: 0.00873648 mV (at most 1) at slow ramp=0.001 release=0.00100201
- slow: row vtrim_change_done_low, met on the schematic: 1.70671 us (at most 2) at slow
- slow: row vtrim_change_order, met on the schematic: 0.999896 us (at least 0) at slow
- slow: row vtrim_change_done_high, met on the schematic: 7.99999 us (at most 8.1) at slow
- slow: row vtrim_change_settled, met on the schematic: 0.00479549 % (at most 1) at slow
- slow: row vtrim_ends_settle_time, met on the schematic: 92.0056 us (at most 150) at slow vtrim=0 vtrim_new=63
- slow: row vtrim_ends_residual_offset, met on the schematic: 0.0260933 mV (at most 1) at slow vtrim=0 vtrim_new=63
- slow: row vtrim_ends_change_done_high, met on the schematic: 8.00019 us (at most 8.1) at slow vtrim=0 vtrim_new=63
- slow: row vtrim_ends_change_settled, met on the schematic: 0.0477142 % (at most 1) at slow vtrim=0 vtrim_new=63
- fast: row vref_typical, met on the schematic: 0.905997 V (at least 0.891, at most 0.909) at fast
- fast: row vref_corners, met on the schematic: 0.905997 V (at least 0.855, at most 0.945) at fast
- fast: row settle_time, met on the schematic: 92.0051 us (at most 150) at fast
- fast: row supply_current, missed on the schematic: 45.3182 uA (at most 45) at fast
- fast: row residual_offset, met on the schematic: 0.324097 mV (at most 1) at fast sample 3000068; 100 values from 0.00078221 to 0.3241
- fast: row residual_offset_goal, met on the schematic: 0.324097 mV (at most 0.6) at fast sample 3000068; 100 values from 0.00078221 to 0.3241
- fast: row offset_untrimmed, measured on the schematic: -0.335211 mV (no limit) at fast sample 3000001; 100 values from -1.7749 to 1.0789
- fast: row vref_spread, measured on the schematic: 0.00957545 V (no limit) at fast, sigma of 100 samples
- fast: row residual_offset_slow_ramp, met on the schematic: 0.2503 mV (at most 1) at fast ramp=0.001 release=0.00100201
- fast: row vtrim_change_done_low, met on the schematic: 1.70535 us (at most 2) at fast
- fast: row vtrim_change_order, met on the schematic: 0.999884 us (at least 0) at fast
- fast: row vtrim_change_done_high, met on the schematic: 8.00004 us (at most 8.1) at fast
- fast: row vtrim_change_settled, met on the schematic: 0.000163679 % (at most 1) at fast
- fast: row vtrim_ends_settle_time, met on the schematic: 92.0051 us (at most 150) at fast vtrim=0 vtrim_new=63
- fast: row vtrim_ends_residual_offset, met on the schematic: 0.219086 mV (at most 1) at fast vtrim=0 vtrim_new=63
- fast: row vtrim_ends_change_done_high, met on the schematic: 8.00009 us (at most 8.1) at fast vtrim=0 vtrim_new=63
- fast: row vtrim_ends_change_settled, met on the schematic: 0.00130216 % (at most 1) at fast vtrim=0 vtrim_new=63
- tt: row trimmed_vref_drift, measured on the schematic: 0.36474 % (no limit) at tt sample 3000001; 100 values from 0.18913 to 0.95969
- tt: row trimmed_vref_error, measured on the schematic: -0.784092 mV (no limit) at tt sample 3000001; 100 values from -1.694 to 1.659
- slow: row trimmed_vref_drift, measured on the schematic: 0.337244 % (no limit) at slow sample 3000001; 100 values from 0.1546 to 0.8807
- slow: row trimmed_vref_error, measured on the schematic: -0.402962 mV (no limit) at slow sample 3000001; 100 values from -1.7007 to 1.6603
- fast: row trimmed_vref_drift, measured on the schematic: 0.5632 % (no limit) at fast sample 3000001; 100 values from 0.25887 to 0.88807
- fast: row trimmed_vref_error, measured on the schematic: 0.777936 mV (no limit) at fast sample 3000001; 100 values from -1.6884 to 1.6925

## Samples at tt

| Sample | Code | VREF (V) | Supply (uA) | Residual, signed (mV) | Untrimmed (mV) | Model code | Model residual (mV) |
|---|---|---|---|---|---|---|---|
| 3000001 | 31 | 0.91697 | 38.28 | 0.1711 | -0.451 | 31 | 0.1326 |
| 3000002 | 31 | 0.90090 | 38.64 | 0.2573 | -0.267 | 32 | -0.2666 |
| 3000003 | 32 | 0.90751 | 37.22 | -0.1238 | -0.124 | 32 | -0.1239 |
| 3000004 | 32 | 0.90459 | 37.00 | 0.0849 | 0.085 | 32 | 0.0849 |
| 3000005 | 33 | 0.91994 | 36.18 | 0.1701 | 0.748 | 33 | 0.1640 |
| 3000006 | 31 | 0.89888 | 36.74 | 0.1356 | -0.497 | 31 | 0.0866 |
| 3000007 | 32 | 0.88515 | 37.49 | 0.0598 | 0.060 | 32 | 0.0598 |
| 3000008 | 33 | 0.89374 | 36.26 | -0.1142 | 0.480 | 33 | -0.1036 |
| 3000009 | 32 | 0.88147 | 36.61 | 0.0505 | 0.050 | 32 | 0.0504 |
| 3000010 | 31 | 0.89154 | 36.52 | 0.0168 | -0.583 | 31 | 0.0010 |
| 3000011 | 31 | 0.90588 | 37.14 | -0.2354 | -0.669 | 31 | -0.0856 |
| 3000012 | 32 | 0.90768 | 38.20 | -0.0467 | -0.047 | 32 | -0.0467 |
| 3000013 | 30 | 0.89619 | 37.55 | 0.1856 | -0.941 | 30 | 0.2262 |
| 3000014 | 32 | 0.90740 | 37.52 | -0.1600 | -0.160 | 32 | -0.1601 |
| 3000015 | 33 | 0.90588 | 38.00 | 0.1390 | 0.704 | 33 | 0.1208 |
| 3000016 | 31 | 0.90866 | 36.28 | -0.0114 | -0.678 | 31 | -0.0942 |
| 3000017 | 32 | 0.90094 | 36.83 | -0.1983 | -0.198 | 32 | -0.1983 |
| 3000018 | 33 | 0.90646 | 37.28 | -0.0503 | 0.539 | 33 | -0.0446 |
| 3000019 | 33 | 0.91034 | 37.68 | 0.2782 | 0.856 | 33 | 0.2727 |
| 3000020 | 32 | 0.88838 | 35.72 | 0.0194 | 0.019 | 32 | 0.0193 |
| 3000021 | 31 | 0.90774 | 37.05 | -0.0028 | -0.440 | 31 | 0.1438 |
| 3000022 | 30 | 0.89611 | 37.82 | 0.1920 | -0.948 | 30 | 0.2188 |
| 3000023 | 33 | 0.89650 | 35.31 | -0.2387 | 0.332 | 33 | -0.2520 |
| 3000024 | 31 | 0.89900 | 37.31 | 0.2164 | -0.302 | 31 | 0.2817 |
| 3000025 | 30 | 0.89345 | 37.04 | 0.2421 | -0.908 | 30 | 0.2588 |
| 3000026 | 31 | 0.87698 | 37.24 | 0.0033 | -0.568 | 31 | 0.0152 |
| 3000027 | 29 | 0.88350 | 36.97 | 0.2694 | -1.575 | 29 | 0.1759 |
| 3000028 | 31 | 0.89400 | 37.46 | 0.0667 | -0.485 | 31 | 0.0985 |
| 3000029 | 30 | 0.89931 | 36.73 | 0.1434 | -1.015 | 30 | 0.1526 |
| 3000030 | 32 | 0.90990 | 37.19 | -0.0856 | -0.086 | 32 | -0.0856 |
| 3000031 | 31 | 0.91288 | 38.99 | 0.2786 | -0.372 | 31 | 0.2121 |
| 3000032 | 32 | 0.90067 | 37.02 | -0.2102 | -0.210 | 32 | -0.2102 |
| 3000033 | 31 | 0.91309 | 37.70 | 0.0356 | -0.561 | 31 | 0.0226 |
| 3000034 | 30 | 0.90042 | 36.49 | 0.2545 | -0.984 | 30 | 0.1829 |
| 3000035 | 34 | 0.90647 | 36.65 | -0.1514 | 0.993 | 34 | -0.1742 |
| 3000036 | 33 | 0.92292 | 39.22 | -0.0790 | 0.461 | 33 | -0.1221 |
| 3000037 | 30 | 0.88843 | 37.83 | -0.0315 | -1.155 | 30 | 0.0125 |
| 3000038 | 33 | 0.91736 | 37.21 | -0.1061 | 0.492 | 33 | -0.0914 |
| 3000039 | 30 | 0.91212 | 37.43 | 0.2761 | -0.991 | 30 | 0.1762 |
| 3000040 | 32 | 0.90376 | 37.91 | -0.0383 | -0.038 | 32 | -0.0383 |
| 3000041 | 30 | 0.90258 | 37.85 | 0.2663 | -0.866 | 30 | 0.3009 |
| 3000042 | 32 | 0.90129 | 37.81 | -0.1452 | -0.145 | 32 | -0.1452 |
| 3000043 | 31 | 0.92864 | 37.96 | -0.0465 | -0.700 | 31 | -0.1167 |
| 3000044 | 33 | 0.91908 | 37.52 | 0.0233 | 0.604 | 33 | 0.0205 |
| 3000045 | 33 | 0.89342 | 36.91 | -0.1241 | 0.467 | 33 | -0.1165 |
| 3000046 | 31 | 0.89896 | 36.04 | -0.0240 | -0.664 | 31 | -0.0808 |
| 3000047 | 33 | 0.90421 | 36.76 | -0.1306 | 0.474 | 33 | -0.1096 |
| 3000048 | 31 | 0.90077 | 36.07 | 0.1044 | -0.461 | 31 | 0.1222 |
| 3000049 | 30 | 0.90876 | 36.77 | 0.2604 | -0.861 | 30 | 0.3058 |
| 3000050 | 31 | 0.89945 | 37.71 | 0.0257 | -0.531 | 31 | 0.0521 |
| 3000051 | 32 | 0.88384 | 37.21 | -0.1142 | -0.114 | 32 | -0.1143 |
| 3000052 | 32 | 0.92036 | 37.70 | 0.1137 | 0.114 | 32 | 0.1137 |
| 3000053 | 32 | 0.88971 | 36.46 | -0.1464 | -0.146 | 32 | -0.1464 |
| 3000054 | 31 | 0.90598 | 37.60 | -0.0648 | -0.654 | 31 | -0.0709 |
| 3000055 | 32 | 0.91631 | 38.59 | 0.2570 | 0.257 | 32 | 0.2570 |
| 3000056 | 29 | 0.91922 | 37.53 | -0.1220 | -1.876 | 29 | -0.1252 |
| 3000057 | 32 | 0.89995 | 37.85 | 0.2836 | 0.284 | 32 | 0.2836 |
| 3000058 | 30 | 0.90782 | 36.41 | 0.2055 | -1.030 | 30 | 0.1370 |
| 3000059 | 32 | 0.89501 | 36.94 | -0.1712 | -0.171 | 32 | -0.1712 |
| 3000060 | 31 | 0.91102 | 37.38 | 0.0022 | -0.593 | 31 | -0.0092 |
| 3000061 | 30 | 0.89292 | 35.59 | -0.0623 | -1.144 | 30 | 0.0235 |
| 3000062 | 31 | 0.87824 | 35.95 | -0.0323 | -0.548 | 31 | 0.0357 |
| 3000063 | 31 | 0.88534 | 36.67 | 0.0852 | -0.380 | 31 | 0.2038 |
| 3000064 | 32 | 0.89902 | 37.50 | 0.0300 | 0.030 | 32 | 0.0300 |
| 3000065 | 30 | 0.89728 | 37.19 | -0.0694 | -1.122 | 30 | 0.0448 |
| 3000066 | 31 | 0.91226 | 36.76 | -0.1273 | -0.646 | 31 | -0.0626 |
| 3000067 | 31 | 0.92077 | 37.65 | -0.0535 | -0.672 | 31 | -0.0881 |
| 3000068 | 31 | 0.90117 | 36.20 | 0.2132 | -0.454 | 31 | 0.1293 |
| 3000069 | 31 | 0.89587 | 36.35 | 0.1185 | -0.373 | 31 | 0.2105 |
| 3000070 | 31 | 0.89635 | 36.13 | 0.1337 | -0.566 | 31 | 0.0172 |
| 3000071 | 32 | 0.89787 | 36.23 | 0.2800 | 0.280 | 32 | 0.2800 |
| 3000072 | 32 | 0.90980 | 36.64 | 0.1394 | 0.139 | 32 | 0.1393 |
| 3000073 | 31 | 0.90380 | 36.64 | -0.2034 | -0.792 | 31 | -0.2087 |
| 3000074 | 31 | 0.89723 | 37.52 | -0.1953 | -0.737 | 31 | -0.1534 |
| 3000075 | 30 | 0.91256 | 37.43 | 0.1755 | -1.042 | 30 | 0.1247 |
| 3000076 | 31 | 0.89864 | 36.49 | 0.0635 | -0.554 | 31 | 0.0299 |
| 3000077 | 30 | 0.89982 | 35.52 | 0.0984 | -1.210 | 30 | -0.0431 |
| 3000078 | 32 | 0.91431 | 37.48 | 0.0911 | 0.091 | 32 | 0.0910 |
| 3000079 | 31 | 0.89003 | 36.39 | 0.0091 | -0.721 | 31 | -0.1371 |
| 3000080 | 29 | 0.89820 | 37.76 | -0.1816 | -1.906 | 29 | -0.1552 |
| 3000081 | 31 | 0.91711 | 36.76 | -0.0087 | -0.484 | 31 | 0.0992 |
| 3000082 | 32 | 0.91348 | 36.61 | 0.1673 | 0.167 | 32 | 0.1672 |
| 3000083 | 31 | 0.88476 | 36.52 | -0.1964 | -0.895 | 30 | 0.2720 |
| 3000084 | 33 | 0.89098 | 35.86 | -0.2112 | 0.369 | 33 | -0.2142 |
| 3000085 | 31 | 0.88906 | 36.84 | -0.0875 | -0.639 | 31 | -0.0559 |
| 3000086 | 31 | 0.88865 | 37.50 | 0.2551 | -0.342 | 31 | 0.2420 |
| 3000087 | 33 | 0.91644 | 37.12 | -0.0709 | 0.506 | 33 | -0.0772 |
| 3000088 | 30 | 0.90529 | 36.83 | 0.2463 | -0.962 | 30 | 0.2054 |
| 3000089 | 33 | 0.89422 | 35.83 | -0.2760 | 0.324 | 33 | -0.2592 |
| 3000090 | 31 | 0.91160 | 36.30 | 0.0148 | -0.564 | 31 | 0.0197 |
| 3000091 | 32 | 0.89918 | 36.07 | 0.0177 | 0.018 | 32 | 0.0177 |
| 3000092 | 31 | 0.90443 | 36.51 | 0.1289 | -0.553 | 31 | 0.0303 |
| 3000093 | 32 | 0.90137 | 37.25 | -0.0622 | -0.062 | 32 | -0.0622 |
| 3000094 | 29 | 0.90868 | 38.04 | 0.0740 | -1.685 | 29 | 0.0659 |
| 3000095 | 32 | 0.90048 | 37.62 | -0.0484 | -0.048 | 32 | -0.0485 |
| 3000096 | 32 | 0.88038 | 35.35 | -0.2206 | -0.221 | 32 | -0.2206 |
| 3000097 | 31 | 0.90133 | 36.65 | 0.1033 | -0.487 | 31 | 0.0964 |
| 3000098 | 33 | 0.88855 | 36.53 | 0.0784 | 0.644 | 33 | 0.0605 |
| 3000099 | 30 | 0.90719 | 37.62 | 0.0241 | -1.194 | 30 | -0.0266 |
| 3000100 | 30 | 0.90148 | 36.73 | 0.1869 | -0.908 | 30 | 0.2594 |

## Trimmed parts at tt

| Sample | Offset code | VTRIM code | Untrimmed VREF (V) | Trimmed VREF (V) | Error at 27 C (mV) | Worst over temperature (%) | Misses |
|---|---|---|---|---|---|---|---|
| 3000001 | 31 | 30 | 0.90609 | 0.89922 | -0.78 | 0.365 | none |
| 3000002 | 32 | 34 | 0.89328 | 0.90017 | +0.17 | 0.326 | none |
| 3000003 | 32 | 31 | 0.90183 | 0.89838 | -1.61 | 0.259 | none |
| 3000004 | 31 | 28 | 0.91248 | 0.89872 | -1.28 | 0.269 | none |
| 3000005 | 30 | 32 | 0.89909 | 0.89909 | -0.92 | 0.290 | none |
| 3000006 | 31 | 34 | 0.89422 | 0.90112 | +1.12 | 0.547 | none |
| 3000007 | 30 | 29 | 0.91017 | 0.89982 | -0.18 | 0.396 | none |
| 3000008 | 33 | 33 | 0.89625 | 0.89968 | -0.32 | 0.298 | none |
| 3000009 | 31 | 35 | 0.89048 | 0.90084 | +0.84 | 0.549 | none |
| 3000010 | 31 | 30 | 0.90705 | 0.90014 | +0.14 | 0.445 | none |
| 3000011 | 29 | 28 | 0.91380 | 0.89997 | -0.03 | 0.610 | 0.610% from 0.9 V over -40 to 85 C |
| 3000012 | 33 | 31 | 0.90505 | 0.90160 | +1.60 | 0.587 | none |
| 3000013 | 32 | 35 | 0.88925 | 0.89957 | -0.43 | 0.367 | none |
| 3000014 | 32 | 32 | 0.90126 | 0.90126 | +1.26 | 0.521 | none |
| 3000015 | 31 | 33 | 0.89525 | 0.89869 | -1.31 | 0.191 | none |
| 3000016 | 31 | 26 | 0.92068 | 0.89997 | -0.02 | 0.604 | 0.604% from 0.9 V over -40 to 85 C |
| 3000017 | 32 | 33 | 0.89765 | 0.90110 | +1.10 | 0.477 | none |
| 3000018 | 33 | 31 | 0.90233 | 0.89888 | -1.12 | 0.254 | none |
| 3000019 | 32 | 32 | 0.89892 | 0.89892 | -1.08 | 0.408 | none |
| 3000020 | 30 | 32 | 0.90100 | 0.90100 | +1.00 | 0.471 | none |
| 3000021 | 32 | 35 | 0.88891 | 0.89924 | -0.76 | 0.325 | none |
| 3000022 | 30 | 28 | 0.91252 | 0.89877 | -1.23 | 0.256 | none |
| 3000023 | 31 | 27 | 0.91591 | 0.89868 | -1.32 | 0.345 | none |
| 3000024 | 31 | 24 | 0.92894 | 0.90131 | +1.31 | 0.906 | 0.906% from 0.9 V over -40 to 85 C |
| 3000025 | 31 | 28 | 0.91327 | 0.89950 | -0.50 | 0.615 | 0.615% from 0.9 V over -40 to 85 C |
| 3000026 | 31 | 29 | 0.91059 | 0.90025 | +0.25 | 0.852 | 0.852% from 0.9 V over -40 to 85 C |
| 3000027 | 32 | 30 | 0.90562 | 0.89873 | -1.27 | 0.270 | none |
| 3000028 | 31 | 29 | 0.91172 | 0.90138 | +1.38 | 0.601 | 0.601% from 0.9 V over -40 to 85 C |
| 3000029 | 31 | 28 | 0.91371 | 0.89992 | -0.08 | 0.477 | none |
| 3000030 | 30 | 32 | 0.90017 | 0.90017 | +0.17 | 0.443 | none |
| 3000031 | 29 | 28 | 0.91306 | 0.89928 | -0.72 | 0.522 | none |
| 3000032 | 30 | 30 | 0.90838 | 0.90146 | +1.46 | 0.632 | 0.632% from 0.9 V over -40 to 85 C |
| 3000033 | 32 | 31 | 0.90233 | 0.89889 | -1.11 | 0.378 | none |
| 3000034 | 31 | 30 | 0.90768 | 0.90079 | +0.79 | 0.471 | none |
| 3000035 | 31 | 31 | 0.90226 | 0.89881 | -1.19 | 0.214 | none |
| 3000036 | 33 | 26 | 0.91921 | 0.89855 | -1.45 | 0.404 | none |
| 3000037 | 32 | 31 | 0.90375 | 0.90031 | +0.31 | 0.403 | none |
| 3000038 | 32 | 31 | 0.90336 | 0.89992 | -0.08 | 0.364 | none |
| 3000039 | 30 | 31 | 0.90368 | 0.90023 | +0.23 | 0.440 | none |
| 3000040 | 31 | 34 | 0.89465 | 0.90156 | +1.56 | 0.691 | 0.691% from 0.9 V over -40 to 85 C |
| 3000041 | 31 | 34 | 0.89316 | 0.90006 | +0.06 | 0.503 | none |
| 3000042 | 31 | 26 | 0.91945 | 0.89879 | -1.21 | 0.393 | none |
| 3000043 | 32 | 32 | 0.90082 | 0.90082 | +0.82 | 0.412 | none |
| 3000044 | 30 | 30 | 0.90655 | 0.89965 | -0.35 | 0.419 | none |
| 3000045 | 31 | 31 | 0.90228 | 0.89884 | -1.16 | 0.364 | none |
| 3000046 | 31 | 31 | 0.90338 | 0.89994 | -0.06 | 0.360 | none |
| 3000047 | 30 | 34 | 0.89340 | 0.90027 | +0.27 | 0.551 | none |
| 3000048 | 34 | 36 | 0.88578 | 0.89956 | -0.44 | 0.499 | none |
| 3000049 | 30 | 31 | 0.90474 | 0.90128 | +1.28 | 0.591 | none |
| 3000050 | 34 | 30 | 0.90654 | 0.89965 | -0.35 | 0.435 | none |
| 3000051 | 30 | 34 | 0.89147 | 0.89836 | -1.64 | 0.280 | none |
| 3000052 | 34 | 29 | 0.91059 | 0.90025 | +0.25 | 0.611 | 0.611% from 0.9 V over -40 to 85 C |
| 3000053 | 31 | 33 | 0.89756 | 0.90102 | +1.02 | 0.459 | none |
| 3000054 | 30 | 33 | 0.89567 | 0.89911 | -0.88 | 0.335 | none |
| 3000055 | 32 | 34 | 0.89257 | 0.89945 | -0.55 | 0.309 | none |
| 3000056 | 31 | 32 | 0.89845 | 0.89845 | -1.55 | 0.204 | none |
| 3000057 | 30 | 35 | 0.89024 | 0.90059 | +0.59 | 0.587 | none |
| 3000058 | 30 | 28 | 0.91509 | 0.90126 | +1.26 | 0.618 | 0.618% from 0.9 V over -40 to 85 C |
| 3000059 | 32 | 31 | 0.90405 | 0.90059 | +0.59 | 0.426 | none |
| 3000060 | 31 | 31 | 0.90204 | 0.89860 | -1.40 | 0.379 | none |
| 3000061 | 32 | 29 | 0.91191 | 0.90156 | +1.56 | 0.732 | 0.732% from 0.9 V over -40 to 85 C |
| 3000062 | 32 | 28 | 0.91529 | 0.90149 | +1.49 | 0.742 | 0.742% from 0.9 V over -40 to 85 C |
| 3000063 | 30 | 31 | 0.90478 | 0.90133 | +1.33 | 0.723 | 0.723% from 0.9 V over -40 to 85 C |
| 3000064 | 32 | 31 | 0.90267 | 0.89922 | -0.78 | 0.316 | none |
| 3000065 | 32 | 26 | 0.92087 | 0.90017 | +0.17 | 0.701 | 0.701% from 0.9 V over -40 to 85 C |
| 3000066 | 33 | 32 | 0.89959 | 0.89959 | -0.41 | 0.385 | none |
| 3000067 | 31 | 31 | 0.90180 | 0.89835 | -1.65 | 0.240 | none |
| 3000068 | 30 | 27 | 0.91575 | 0.89857 | -1.43 | 0.265 | none |
| 3000069 | 32 | 36 | 0.88759 | 0.90139 | +1.40 | 0.703 | 0.703% from 0.9 V over -40 to 85 C |
| 3000070 | 33 | 23 | 0.93021 | 0.89920 | -0.80 | 0.712 | 0.712% from 0.9 V over -40 to 85 C |
| 3000071 | 33 | 29 | 0.91157 | 0.90123 | +1.23 | 0.960 | 0.960% from 0.9 V over -40 to 85 C |
| 3000072 | 32 | 30 | 0.90817 | 0.90127 | +1.27 | 0.477 | none |
| 3000073 | 31 | 32 | 0.90016 | 0.90016 | +0.16 | 0.443 | none |
| 3000074 | 31 | 34 | 0.89264 | 0.89954 | -0.46 | 0.387 | none |
| 3000075 | 32 | 32 | 0.90083 | 0.90083 | +0.83 | 0.427 | none |
| 3000076 | 31 | 33 | 0.89716 | 0.90060 | +0.60 | 0.453 | none |
| 3000077 | 32 | 35 | 0.88989 | 0.90023 | +0.23 | 0.582 | none |
| 3000078 | 32 | 35 | 0.89066 | 0.90101 | +1.01 | 0.494 | none |
| 3000079 | 32 | 32 | 0.89932 | 0.89932 | -0.68 | 0.282 | none |
| 3000080 | 32 | 33 | 0.89768 | 0.90114 | +1.14 | 0.506 | none |
| 3000081 | 31 | 31 | 0.90508 | 0.90163 | +1.63 | 0.677 | 0.677% from 0.9 V over -40 to 85 C |
| 3000082 | 32 | 28 | 0.91355 | 0.89979 | -0.21 | 0.400 | none |
| 3000083 | 30 | 35 | 0.89109 | 0.90144 | +1.44 | 0.677 | 0.677% from 0.9 V over -40 to 85 C |
| 3000084 | 31 | 32 | 0.90140 | 0.90140 | +1.40 | 0.503 | none |
| 3000085 | 32 | 28 | 0.91413 | 0.90034 | +0.34 | 0.612 | 0.612% from 0.9 V over -40 to 85 C |
| 3000086 | 32 | 30 | 0.90842 | 0.90150 | +1.50 | 0.518 | none |
| 3000087 | 30 | 31 | 0.90404 | 0.90059 | +0.59 | 0.401 | none |
| 3000088 | 30 | 32 | 0.90108 | 0.90108 | +1.08 | 0.526 | none |
| 3000089 | 30 | 33 | 0.89497 | 0.89840 | -1.60 | 0.311 | none |
| 3000090 | 30 | 32 | 0.90158 | 0.90158 | +1.58 | 0.648 | 0.648% from 0.9 V over -40 to 85 C |
| 3000091 | 31 | 32 | 0.90098 | 0.90098 | +0.98 | 0.532 | none |
| 3000092 | 32 | 27 | 0.91639 | 0.89919 | -0.80 | 0.621 | 0.621% from 0.9 V over -40 to 85 C |
| 3000093 | 33 | 33 | 0.89748 | 0.90093 | +0.93 | 0.471 | none |
| 3000094 | 33 | 24 | 0.92704 | 0.89948 | -0.52 | 0.753 | 0.753% from 0.9 V over -40 to 85 C |
| 3000095 | 34 | 32 | 0.90114 | 0.90114 | +1.14 | 0.488 | none |
| 3000096 | 29 | 36 | 0.88785 | 0.90166 | +1.66 | 0.687 | 0.687% from 0.9 V over -40 to 85 C |
| 3000097 | 29 | 33 | 0.89485 | 0.89831 | -1.69 | 0.337 | none |
| 3000098 | 32 | 31 | 0.90310 | 0.89966 | -0.34 | 0.356 | none |
| 3000099 | 31 | 31 | 0.90371 | 0.90026 | +0.26 | 0.505 | none |
| 3000100 | 32 | 29 | 0.90866 | 0.89835 | -1.65 | 0.189 | none |

## Samples at slow

| Sample | Code | VREF (V) | Supply (uA) | Residual, signed (mV) | Untrimmed (mV) | Model code | Model residual (mV) |
|---|---|---|---|---|---|---|---|
| 3000001 | 31 | 0.92509 | 31.79 | 0.0573 | -0.564 | 31 | 0.0393 |
| 3000002 | 31 | 0.90616 | 32.30 | 0.1497 | -0.355 | 31 | 0.2481 |
| 3000003 | 31 | 0.91171 | 30.63 | 0.3024 | -0.262 | 31 | 0.3415 |
| 3000004 | 32 | 0.91025 | 30.48 | -0.0770 | -0.077 | 32 | -0.0770 |
| 3000005 | 33 | 0.93102 | 29.52 | 0.0218 | 0.617 | 33 | 0.0136 |
| 3000006 | 31 | 0.90455 | 30.31 | 0.0564 | -0.591 | 31 | 0.0119 |
| 3000007 | 32 | 0.88635 | 31.01 | -0.0679 | -0.068 | 32 | -0.0679 |
| 3000008 | 32 | 0.89564 | 29.72 | 0.3543 | 0.354 | 32 | 0.3543 |
| 3000009 | 32 | 0.88395 | 30.23 | -0.0823 | -0.082 | 32 | -0.0823 |
| 3000010 | 31 | 0.89456 | 29.99 | -0.0945 | -0.709 | 31 | -0.1057 |
| 3000011 | 30 | 0.90899 | 30.46 | 0.2105 | -0.760 | 31 | -0.1572 |
| 3000012 | 32 | 0.91422 | 31.87 | -0.1889 | -0.189 | 32 | -0.1889 |
| 3000013 | 30 | 0.89869 | 30.94 | 0.0613 | -1.069 | 30 | 0.1372 |
| 3000014 | 31 | 0.91451 | 30.95 | 0.2511 | -0.270 | 31 | 0.3328 |
| 3000015 | 33 | 0.91363 | 31.57 | 0.0117 | 0.588 | 33 | -0.0153 |
| 3000016 | 31 | 0.91385 | 29.73 | -0.1078 | -0.806 | 31 | -0.2030 |
| 3000017 | 31 | 0.90590 | 30.30 | 0.1983 | -0.357 | 31 | 0.2459 |
| 3000018 | 33 | 0.91393 | 30.91 | -0.1967 | 0.409 | 33 | -0.1937 |
| 3000019 | 33 | 0.91451 | 31.17 | 0.1492 | 0.740 | 33 | 0.1372 |
| 3000020 | 32 | 0.89037 | 28.99 | -0.1203 | -0.120 | 32 | -0.1203 |
| 3000021 | 31 | 0.91496 | 30.55 | -0.1544 | -0.564 | 31 | 0.0391 |
| 3000022 | 30 | 0.89831 | 31.26 | 0.0795 | -1.050 | 30 | 0.1557 |
| 3000023 | 32 | 0.90063 | 28.51 | 0.2399 | 0.240 | 32 | 0.2399 |
| 3000024 | 31 | 0.90541 | 30.86 | 0.0947 | -0.412 | 31 | 0.1908 |
| 3000025 | 30 | 0.89715 | 30.63 | 0.1284 | -1.033 | 30 | 0.1730 |
| 3000026 | 31 | 0.87363 | 30.74 | -0.1033 | -0.671 | 31 | -0.0681 |
| 3000027 | 29 | 0.88388 | 30.54 | 0.2280 | -1.690 | 29 | 0.1195 |
| 3000028 | 31 | 0.89761 | 30.96 | -0.0454 | -0.589 | 31 | 0.0141 |
| 3000029 | 30 | 0.90480 | 30.30 | 0.0347 | -1.157 | 30 | 0.0490 |
| 3000030 | 32 | 0.91706 | 30.87 | -0.2284 | -0.228 | 32 | -0.2284 |
| 3000031 | 31 | 0.92019 | 32.58 | 0.1321 | -0.534 | 31 | 0.0689 |
| 3000032 | 31 | 0.90493 | 30.52 | 0.2317 | -0.368 | 31 | 0.2350 |
| 3000033 | 31 | 0.91847 | 31.28 | -0.0763 | -0.680 | 31 | -0.0772 |
| 3000034 | 30 | 0.90630 | 30.03 | 0.1518 | -1.135 | 30 | 0.0711 |
| 3000035 | 33 | 0.91237 | 29.97 | 0.3152 | 0.898 | 33 | 0.2948 |
| 3000036 | 33 | 0.92873 | 32.73 | -0.2125 | 0.330 | 32 | 0.3297 |
| 3000037 | 30 | 0.88918 | 31.46 | -0.1402 | -1.269 | 30 | -0.0631 |
| 3000038 | 32 | 0.92509 | 30.62 | 0.3407 | 0.341 | 32 | 0.3407 |
| 3000039 | 30 | 0.91884 | 30.92 | 0.1740 | -1.136 | 30 | 0.0699 |
| 3000040 | 32 | 0.90968 | 31.49 | -0.1176 | -0.118 | 32 | -0.1176 |
| 3000041 | 30 | 0.90735 | 31.44 | 0.1583 | -0.984 | 30 | 0.2222 |
| 3000042 | 31 | 0.90522 | 31.48 | 0.2359 | -0.282 | 31 | 0.3207 |
| 3000043 | 31 | 0.94006 | 31.33 | -0.1366 | -0.804 | 31 | -0.2005 |
| 3000044 | 33 | 0.92805 | 31.01 | -0.0978 | 0.493 | 33 | -0.1101 |
| 3000045 | 32 | 0.89624 | 30.51 | 0.3209 | 0.321 | 32 | 0.3209 |
| 3000046 | 31 | 0.90457 | 29.42 | -0.1367 | -0.788 | 31 | -0.1848 |
| 3000047 | 32 | 0.90923 | 30.26 | 0.3300 | 0.330 | 32 | 0.3300 |
| 3000048 | 31 | 0.90430 | 29.34 | 0.0074 | -0.556 | 31 | 0.0470 |
| 3000049 | 30 | 0.91564 | 30.17 | 0.1387 | -0.987 | 30 | 0.2188 |
| 3000050 | 31 | 0.90380 | 31.17 | -0.0829 | -0.632 | 31 | -0.0286 |
| 3000051 | 32 | 0.88431 | 30.71 | -0.2482 | -0.248 | 31 | 0.3549 |
| 3000052 | 32 | 0.92985 | 31.21 | 0.0108 | 0.011 | 32 | 0.0108 |
| 3000053 | 31 | 0.89271 | 30.03 | 0.1430 | -0.246 | 32 | -0.2455 |
| 3000054 | 31 | 0.91251 | 31.21 | -0.1906 | -0.788 | 31 | -0.1851 |
| 3000055 | 32 | 0.92257 | 32.13 | 0.1395 | 0.139 | 32 | 0.1394 |
| 3000056 | 29 | 0.92974 | 31.05 | -0.2098 | -2.009 | 29 | -0.1999 |
| 3000057 | 32 | 0.90452 | 31.33 | 0.1644 | 0.164 | 32 | 0.1644 |
| 3000058 | 30 | 0.91649 | 30.00 | 0.1491 | -1.143 | 30 | 0.0632 |
| 3000059 | 31 | 0.89658 | 30.35 | 0.3050 | -0.309 | 31 | 0.2942 |
| 3000060 | 31 | 0.91905 | 30.94 | -0.1262 | -0.732 | 31 | -0.1292 |
| 3000061 | 30 | 0.89922 | 29.07 | -0.1625 | -1.257 | 30 | -0.0512 |
| 3000062 | 31 | 0.87814 | 29.45 | -0.1731 | -0.678 | 31 | -0.0744 |
| 3000063 | 31 | 0.88727 | 30.20 | -0.0570 | -0.505 | 31 | 0.0976 |
| 3000064 | 32 | 0.90108 | 31.00 | -0.1095 | -0.109 | 32 | -0.1095 |
| 3000065 | 30 | 0.89973 | 30.58 | -0.1799 | -1.223 | 30 | -0.0167 |
| 3000066 | 30 | 0.91714 | 30.09 | 0.3282 | -0.765 | 31 | -0.1618 |
| 3000067 | 31 | 0.93024 | 31.24 | -0.1645 | -0.793 | 31 | -0.1903 |
| 3000068 | 31 | 0.90899 | 29.67 | 0.0997 | -0.594 | 31 | 0.0089 |
| 3000069 | 31 | 0.90167 | 29.93 | -0.0306 | -0.504 | 31 | 0.0990 |
| 3000070 | 31 | 0.90001 | 29.56 | 0.0382 | -0.706 | 31 | -0.1028 |
| 3000071 | 32 | 0.90559 | 29.80 | 0.1348 | 0.135 | 32 | 0.1348 |
| 3000072 | 32 | 0.91542 | 30.07 | 0.0203 | 0.020 | 32 | 0.0202 |
| 3000073 | 30 | 0.90666 | 30.08 | 0.2393 | -0.965 | 30 | 0.2416 |
| 3000074 | 30 | 0.90305 | 31.35 | 0.3086 | -0.847 | 31 | -0.2438 |
| 3000075 | 30 | 0.92035 | 30.84 | 0.0677 | -1.182 | 30 | 0.0244 |
| 3000076 | 31 | 0.90301 | 30.04 | -0.0873 | -0.718 | 31 | -0.1144 |
| 3000077 | 30 | 0.90301 | 28.91 | 0.0307 | -1.364 | 30 | -0.1576 |
| 3000078 | 32 | 0.92161 | 31.01 | -0.0607 | -0.061 | 32 | -0.0607 |
| 3000079 | 31 | 0.89205 | 29.93 | -0.0934 | -0.872 | 30 | 0.3345 |
| 3000080 | 28 | 0.90060 | 31.24 | 0.3172 | -2.007 | 29 | -0.1977 |
| 3000081 | 31 | 0.92578 | 30.12 | -0.1467 | -0.598 | 31 | 0.0052 |
| 3000082 | 32 | 0.92094 | 30.03 | 0.0554 | 0.055 | 32 | 0.0554 |
| 3000083 | 30 | 0.88500 | 29.95 | 0.3027 | -1.001 | 30 | 0.2054 |
| 3000084 | 32 | 0.89362 | 29.29 | 0.2383 | 0.238 | 32 | 0.2383 |
| 3000085 | 31 | 0.89082 | 30.35 | -0.2153 | -0.760 | 31 | -0.1572 |
| 3000086 | 31 | 0.89262 | 31.10 | 0.1429 | -0.454 | 31 | 0.1495 |
| 3000087 | 33 | 0.92498 | 30.55 | -0.1922 | 0.398 | 33 | -0.2050 |
| 3000088 | 30 | 0.90912 | 30.21 | 0.1426 | -1.091 | 30 | 0.1151 |
| 3000089 | 32 | 0.89668 | 29.31 | 0.2109 | 0.211 | 32 | 0.2109 |
| 3000090 | 31 | 0.91988 | 29.68 | -0.0917 | -0.673 | 31 | -0.0700 |
| 3000091 | 32 | 0.90298 | 29.41 | -0.1457 | -0.146 | 32 | -0.1457 |
| 3000092 | 31 | 0.90819 | 29.94 | 0.0276 | -0.682 | 31 | -0.0785 |
| 3000093 | 32 | 0.90643 | 30.87 | -0.2227 | -0.223 | 32 | -0.2227 |
| 3000094 | 29 | 0.91462 | 31.52 | -0.0108 | -1.800 | 29 | 0.0089 |
| 3000095 | 32 | 0.90154 | 30.96 | -0.1593 | -0.159 | 32 | -0.1593 |
| 3000096 | 31 | 0.88176 | 28.90 | 0.2707 | -0.373 | 31 | 0.2300 |
| 3000097 | 31 | 0.90561 | 30.08 | -0.0067 | -0.604 | 31 | -0.0008 |
| 3000098 | 33 | 0.89314 | 30.02 | -0.0582 | 0.524 | 33 | -0.0796 |
| 3000099 | 30 | 0.91117 | 31.11 | -0.0565 | -1.321 | 30 | -0.1147 |
| 3000100 | 30 | 0.90773 | 30.21 | 0.0935 | -0.999 | 30 | 0.2067 |

## Trimmed parts at slow

| Sample | Offset code | VTRIM code | Untrimmed VREF (V) | Trimmed VREF (V) | Error at 27 C (mV) | Worst over temperature (%) | Misses |
|---|---|---|---|---|---|---|---|
| 3000001 | 31 | 29 | 0.90997 | 0.89960 | -0.40 | 0.337 | none |
| 3000002 | 32 | 33 | 0.89618 | 0.89963 | -0.37 | 0.197 | none |
| 3000003 | 32 | 31 | 0.90512 | 0.90165 | +1.65 | 0.564 | none |
| 3000004 | 31 | 27 | 0.91600 | 0.89872 | -1.28 | 0.201 | none |
| 3000005 | 30 | 31 | 0.90224 | 0.89878 | -1.22 | 0.199 | none |
| 3000006 | 31 | 33 | 0.89721 | 0.90067 | +0.67 | 0.437 | none |
| 3000007 | 30 | 28 | 0.91357 | 0.89970 | -0.30 | 0.310 | none |
| 3000008 | 33 | 32 | 0.89928 | 0.89928 | -0.73 | 0.177 | none |
| 3000009 | 31 | 34 | 0.89296 | 0.89989 | -0.11 | 0.383 | none |
| 3000010 | 31 | 29 | 0.91068 | 0.90027 | +0.27 | 0.388 | none |
| 3000011 | 29 | 27 | 0.91777 | 0.90042 | +0.42 | 0.591 | none |
| 3000012 | 33 | 30 | 0.90834 | 0.90140 | +1.40 | 0.496 | none |
| 3000013 | 32 | 34 | 0.89175 | 0.89866 | -1.34 | 0.209 | none |
| 3000014 | 32 | 31 | 0.90442 | 0.90096 | +0.96 | 0.429 | none |
| 3000015 | 31 | 32 | 0.89834 | 0.89834 | -1.66 | 0.189 | none |
| 3000016 | 31 | 25 | 0.92481 | 0.90052 | +0.52 | 0.600 | 0.600% from 0.9 V over -40 to 85 C |
| 3000017 | 32 | 32 | 0.90076 | 0.90076 | +0.76 | 0.367 | none |
| 3000018 | 33 | 30 | 0.90555 | 0.89862 | -1.38 | 0.155 | none |
| 3000019 | 32 | 31 | 0.90177 | 0.89831 | -1.69 | 0.338 | none |
| 3000020 | 30 | 31 | 0.90436 | 0.90089 | +0.89 | 0.376 | none |
| 3000021 | 32 | 34 | 0.89170 | 0.89861 | -1.39 | 0.212 | none |
| 3000022 | 30 | 27 | 0.91628 | 0.89899 | -1.01 | 0.201 | none |
| 3000023 | 31 | 26 | 0.91983 | 0.89905 | -0.95 | 0.319 | none |
| 3000024 | 31 | 22 | 0.93368 | 0.89908 | -0.92 | 0.604 | 0.604% from 0.9 V over -40 to 85 C |
| 3000025 | 31 | 27 | 0.91731 | 0.90002 | +0.02 | 0.620 | 0.620% from 0.9 V over -40 to 85 C |
| 3000026 | 31 | 28 | 0.91477 | 0.90090 | +0.90 | 0.881 | 0.881% from 0.9 V over -40 to 85 C |
| 3000027 | 32 | 29 | 0.90904 | 0.89866 | -1.34 | 0.190 | none |
| 3000028 | 31 | 28 | 0.91543 | 0.90159 | +1.59 | 0.552 | none |
| 3000029 | 31 | 27 | 0.91724 | 0.89992 | -0.08 | 0.410 | none |
| 3000030 | 30 | 31 | 0.90342 | 0.89995 | -0.05 | 0.364 | none |
| 3000031 | 29 | 27 | 0.91706 | 0.89975 | -0.25 | 0.509 | none |
| 3000032 | 30 | 28 | 0.91228 | 0.89845 | -1.55 | 0.219 | none |
| 3000033 | 32 | 30 | 0.90554 | 0.89863 | -1.37 | 0.289 | none |
| 3000034 | 31 | 29 | 0.91101 | 0.90062 | +0.62 | 0.378 | none |
| 3000035 | 31 | 30 | 0.90553 | 0.89861 | -1.39 | 0.160 | none |
| 3000036 | 33 | 25 | 0.92332 | 0.89909 | -0.91 | 0.406 | none |
| 3000037 | 32 | 30 | 0.90736 | 0.90044 | +0.44 | 0.336 | none |
| 3000038 | 32 | 30 | 0.90704 | 0.90012 | +0.12 | 0.328 | none |
| 3000039 | 31 | 30 | 0.90827 | 0.90134 | +1.34 | 0.493 | none |
| 3000040 | 31 | 33 | 0.89753 | 0.90100 | +1.00 | 0.581 | none |
| 3000041 | 31 | 33 | 0.89562 | 0.89909 | -0.91 | 0.343 | none |
| 3000042 | 31 | 25 | 0.92377 | 0.89953 | -0.47 | 0.407 | none |
| 3000043 | 32 | 31 | 0.90394 | 0.90047 | +0.47 | 0.308 | none |
| 3000044 | 30 | 29 | 0.91011 | 0.89971 | -0.29 | 0.353 | none |
| 3000045 | 31 | 30 | 0.90553 | 0.89861 | -1.39 | 0.277 | none |
| 3000046 | 31 | 30 | 0.90686 | 0.89994 | -0.06 | 0.299 | none |
| 3000047 | 30 | 33 | 0.89609 | 0.89955 | -0.45 | 0.419 | none |
| 3000048 | 34 | 35 | 0.88836 | 0.89873 | -1.27 | 0.351 | none |
| 3000049 | 30 | 30 | 0.90801 | 0.90106 | +1.06 | 0.498 | none |
| 3000050 | 34 | 29 | 0.90997 | 0.89958 | -0.42 | 0.366 | none |
| 3000051 | 30 | 34 | 0.89416 | 0.90111 | +1.11 | 0.530 | none |
| 3000052 | 34 | 28 | 0.91407 | 0.90023 | +0.23 | 0.559 | none |
| 3000053 | 31 | 32 | 0.90096 | 0.90096 | +0.96 | 0.390 | none |
| 3000054 | 30 | 32 | 0.89840 | 0.89840 | -1.60 | 0.244 | none |
| 3000055 | 32 | 33 | 0.89569 | 0.89915 | -0.85 | 0.200 | none |
| 3000056 | 31 | 32 | 0.90145 | 0.90145 | +1.45 | 0.477 | none |
| 3000057 | 30 | 34 | 0.89264 | 0.89957 | -0.43 | 0.424 | none |
| 3000058 | 30 | 27 | 0.91895 | 0.90158 | +1.58 | 0.587 | none |
| 3000059 | 32 | 30 | 0.90762 | 0.90070 | +0.70 | 0.377 | none |
| 3000060 | 31 | 31 | 0.90513 | 0.90166 | +1.66 | 0.672 | 0.672% from 0.9 V over -40 to 85 C |
| 3000061 | 32 | 27 | 0.91580 | 0.89851 | -1.49 | 0.327 | none |
| 3000062 | 32 | 26 | 0.91960 | 0.89885 | -1.15 | 0.380 | none |
| 3000063 | 30 | 30 | 0.90834 | 0.90142 | +1.42 | 0.671 | 0.671% from 0.9 V over -40 to 85 C |
| 3000064 | 32 | 30 | 0.90613 | 0.89920 | -0.80 | 0.261 | none |
| 3000065 | 32 | 25 | 0.92540 | 0.90112 | +1.12 | 0.754 | 0.754% from 0.9 V over -40 to 85 C |
| 3000066 | 33 | 31 | 0.90266 | 0.89921 | -0.79 | 0.284 | none |
| 3000067 | 31 | 31 | 0.90500 | 0.90153 | +1.53 | 0.525 | none |
| 3000068 | 30 | 26 | 0.91966 | 0.89894 | -1.06 | 0.229 | none |
| 3000069 | 32 | 35 | 0.88981 | 0.90019 | +0.19 | 0.517 | none |
| 3000070 | 33 | 22 | 0.93487 | 0.90021 | +0.21 | 0.785 | 0.785% from 0.9 V over -40 to 85 C |
| 3000071 | 33 | 27 | 0.91573 | 0.89843 | -1.57 | 0.607 | 0.607% from 0.9 V over -40 to 85 C |
| 3000072 | 32 | 29 | 0.91174 | 0.90134 | +1.35 | 0.422 | none |
| 3000073 | 31 | 31 | 0.90331 | 0.89986 | -0.14 | 0.351 | none |
| 3000074 | 31 | 33 | 0.89536 | 0.89882 | -1.18 | 0.247 | none |
| 3000075 | 32 | 31 | 0.90384 | 0.90038 | +0.38 | 0.312 | none |
| 3000076 | 31 | 32 | 0.90040 | 0.90040 | +0.40 | 0.353 | none |
| 3000077 | 32 | 34 | 0.89234 | 0.89926 | -0.74 | 0.426 | none |
| 3000078 | 32 | 34 | 0.89334 | 0.90027 | +0.27 | 0.349 | none |
| 3000079 | 32 | 31 | 0.90245 | 0.89899 | -1.01 | 0.182 | none |
| 3000080 | 32 | 32 | 0.90069 | 0.90069 | +0.69 | 0.395 | none |
| 3000081 | 31 | 29 | 0.90867 | 0.89830 | -1.70 | 0.241 | none |
| 3000082 | 33 | 27 | 0.91868 | 0.90136 | +1.37 | 0.507 | none |
| 3000083 | 30 | 34 | 0.89357 | 0.90051 | +0.51 | 0.523 | none |
| 3000084 | 31 | 31 | 0.90443 | 0.90097 | +0.97 | 0.382 | none |
| 3000085 | 32 | 27 | 0.91835 | 0.90100 | +1.00 | 0.625 | 0.625% from 0.9 V over -40 to 85 C |
| 3000086 | 32 | 29 | 0.91194 | 0.90151 | +1.51 | 0.459 | none |
| 3000087 | 30 | 30 | 0.90749 | 0.90056 | +0.56 | 0.338 | none |
| 3000088 | 30 | 31 | 0.90459 | 0.90113 | +1.13 | 0.451 | none |
| 3000089 | 30 | 33 | 0.89803 | 0.90150 | +1.50 | 0.605 | 0.605% from 0.9 V over -40 to 85 C |
| 3000090 | 30 | 31 | 0.90501 | 0.90154 | +1.54 | 0.575 | none |
| 3000091 | 31 | 31 | 0.90451 | 0.90104 | +1.05 | 0.467 | none |
| 3000092 | 32 | 26 | 0.92052 | 0.89977 | -0.23 | 0.639 | 0.639% from 0.9 V over -40 to 85 C |
| 3000093 | 33 | 32 | 0.90053 | 0.90053 | +0.53 | 0.355 | none |
| 3000094 | 33 | 23 | 0.93181 | 0.90061 | +0.61 | 0.833 | 0.833% from 0.9 V over -40 to 85 C |
| 3000095 | 34 | 31 | 0.90450 | 0.90103 | +1.03 | 0.412 | none |
| 3000096 | 29 | 35 | 0.89038 | 0.90077 | +0.77 | 0.536 | none |
| 3000097 | 29 | 33 | 0.89754 | 0.90102 | +1.02 | 0.593 | none |
| 3000098 | 32 | 30 | 0.90641 | 0.89948 | -0.52 | 0.278 | none |
| 3000099 | 31 | 30 | 0.90703 | 0.90010 | +0.10 | 0.437 | none |
| 3000100 | 32 | 28 | 0.91239 | 0.89857 | -1.43 | 0.165 | none |

## Samples at fast

| Sample | Code | VREF (V) | Supply (uA) | Residual, signed (mV) | Untrimmed (mV) | Model code | Model residual (mV) |
|---|---|---|---|---|---|---|---|
| 3000001 | 31 | 0.91909 | 46.68 | 0.2864 | -0.335 | 31 | 0.2465 |
| 3000002 | 32 | 0.90551 | 46.94 | -0.1636 | -0.164 | 32 | -0.1636 |
| 3000003 | 32 | 0.91117 | 45.65 | -0.0083 | -0.008 | 32 | -0.0083 |
| 3000004 | 32 | 0.90801 | 45.38 | 0.2093 | 0.209 | 32 | 0.2093 |
| 3000005 | 34 | 0.92145 | 44.59 | -0.3016 | 0.848 | 33 | 0.2665 |
| 3000006 | 31 | 0.90220 | 45.02 | 0.2416 | -0.384 | 31 | 0.1981 |
| 3000007 | 32 | 0.89087 | 45.84 | 0.1698 | 0.170 | 32 | 0.1698 |
| 3000008 | 33 | 0.89848 | 44.60 | -0.0058 | 0.585 | 33 | 0.0030 |
| 3000009 | 32 | 0.88661 | 44.86 | 0.1665 | 0.166 | 32 | 0.1664 |
| 3000010 | 31 | 0.89635 | 44.87 | 0.1345 | -0.461 | 31 | 0.1210 |
| 3000011 | 31 | 0.91004 | 45.63 | -0.1067 | -0.563 | 31 | 0.0190 |
| 3000012 | 32 | 0.91066 | 46.48 | 0.0709 | 0.071 | 32 | 0.0709 |
| 3000013 | 31 | 0.90237 | 46.00 | -0.2333 | -0.817 | 31 | -0.2351 |
| 3000014 | 32 | 0.90960 | 45.94 | -0.0508 | -0.051 | 32 | -0.0509 |
| 3000015 | 33 | 0.90805 | 46.33 | 0.2351 | 0.804 | 33 | 0.2219 |
| 3000016 | 31 | 0.91224 | 44.65 | 0.0978 | -0.553 | 31 | 0.0284 |
| 3000017 | 32 | 0.90396 | 45.17 | -0.0786 | -0.079 | 32 | -0.0786 |
| 3000018 | 33 | 0.90893 | 45.54 | 0.0547 | 0.643 | 33 | 0.0616 |
| 3000019 | 34 | 0.91554 | 46.06 | -0.2069 | 0.952 | 34 | -0.2112 |
| 3000020 | 32 | 0.89376 | 44.15 | 0.1347 | 0.135 | 32 | 0.1347 |
| 3000021 | 31 | 0.91020 | 45.40 | 0.1313 | -0.327 | 31 | 0.2552 |
| 3000022 | 31 | 0.90247 | 46.22 | -0.2277 | -0.828 | 31 | -0.2466 |
| 3000023 | 33 | 0.90025 | 43.79 | -0.1394 | 0.431 | 33 | -0.1510 |
| 3000024 | 32 | 0.90301 | 45.63 | -0.1929 | -0.193 | 32 | -0.1929 |
| 3000025 | 31 | 0.89879 | 45.31 | -0.1984 | -0.785 | 31 | -0.2034 |
| 3000026 | 31 | 0.88521 | 45.58 | 0.1215 | -0.453 | 31 | 0.1282 |
| 3000027 | 30 | 0.89070 | 45.25 | -0.2019 | -1.439 | 30 | -0.2759 |
| 3000028 | 31 | 0.89855 | 45.82 | 0.1867 | -0.371 | 31 | 0.2107 |
| 3000029 | 30 | 0.90275 | 45.02 | 0.2678 | -0.885 | 31 | -0.3030 |
| 3000030 | 32 | 0.91233 | 45.42 | 0.0390 | 0.039 | 32 | 0.0390 |
| 3000031 | 32 | 0.91654 | 47.36 | -0.2426 | -0.243 | 32 | -0.2427 |
| 3000032 | 32 | 0.90417 | 45.35 | -0.0877 | -0.088 | 32 | -0.0877 |
| 3000033 | 31 | 0.91657 | 46.04 | 0.1524 | -0.442 | 31 | 0.1398 |
| 3000034 | 31 | 0.90472 | 44.77 | -0.2211 | -0.851 | 31 | -0.2696 |
| 3000035 | 34 | 0.90910 | 45.10 | -0.0705 | 1.079 | 34 | -0.0844 |
| 3000036 | 33 | 0.92628 | 47.67 | 0.0162 | 0.565 | 33 | -0.0166 |
| 3000037 | 30 | 0.89446 | 46.14 | 0.1026 | -1.028 | 30 | 0.1350 |
| 3000038 | 33 | 0.91897 | 45.63 | 0.0120 | 0.606 | 33 | 0.0247 |
| 3000039 | 31 | 0.91592 | 45.80 | -0.1999 | -0.858 | 31 | -0.2763 |
| 3000040 | 32 | 0.90687 | 46.23 | 0.0617 | 0.062 | 32 | 0.0616 |
| 3000041 | 31 | 0.90761 | 46.20 | -0.1745 | -0.745 | 31 | -0.1632 |
| 3000042 | 32 | 0.90494 | 46.07 | -0.0306 | -0.031 | 32 | -0.0307 |
| 3000043 | 31 | 0.92882 | 46.44 | 0.0638 | -0.584 | 31 | -0.0020 |
| 3000044 | 33 | 0.92060 | 45.89 | 0.1168 | 0.701 | 33 | 0.1190 |
| 3000045 | 33 | 0.89770 | 45.17 | -0.0091 | 0.577 | 33 | -0.0046 |
| 3000046 | 31 | 0.90224 | 44.42 | 0.0914 | -0.543 | 31 | 0.0391 |
| 3000047 | 33 | 0.90728 | 45.11 | -0.0094 | 0.586 | 33 | 0.0046 |
| 3000048 | 31 | 0.90523 | 44.53 | 0.2180 | -0.351 | 31 | 0.2303 |
| 3000049 | 31 | 0.91255 | 45.17 | -0.1728 | -0.740 | 31 | -0.1579 |
| 3000050 | 31 | 0.90351 | 46.11 | 0.1454 | -0.420 | 31 | 0.1622 |
| 3000051 | 32 | 0.89003 | 45.56 | -0.0008 | -0.001 | 32 | -0.0008 |
| 3000052 | 32 | 0.92168 | 46.07 | 0.2161 | 0.216 | 32 | 0.2160 |
| 3000053 | 32 | 0.89402 | 44.71 | -0.0451 | -0.045 | 32 | -0.0452 |
| 3000054 | 31 | 0.90891 | 45.91 | 0.0590 | -0.530 | 31 | 0.0521 |
| 3000055 | 33 | 0.92071 | 46.99 | -0.2158 | 0.362 | 33 | -0.2196 |
| 3000056 | 29 | 0.91983 | 45.88 | 0.0174 | -1.735 | 29 | 0.0105 |
| 3000057 | 33 | 0.90505 | 46.25 | -0.1702 | 0.390 | 33 | -0.1915 |
| 3000058 | 31 | 0.91056 | 44.67 | -0.2763 | -0.906 | 30 | 0.2572 |
| 3000059 | 32 | 0.90001 | 45.35 | -0.0540 | -0.054 | 32 | -0.0541 |
| 3000060 | 31 | 0.91321 | 45.72 | 0.1228 | -0.468 | 31 | 0.1137 |
| 3000061 | 30 | 0.89580 | 43.87 | 0.0663 | -1.021 | 30 | 0.1419 |
| 3000062 | 31 | 0.88468 | 44.24 | 0.0956 | -0.429 | 31 | 0.1526 |
| 3000063 | 32 | 0.89153 | 44.97 | -0.2653 | -0.265 | 32 | -0.2653 |
| 3000064 | 32 | 0.90444 | 45.87 | 0.1469 | 0.147 | 32 | 0.1469 |
| 3000065 | 30 | 0.90239 | 45.63 | 0.0667 | -1.005 | 30 | 0.1581 |
| 3000066 | 31 | 0.91533 | 45.21 | -0.0018 | -0.531 | 31 | 0.0507 |
| 3000067 | 31 | 0.92189 | 45.95 | 0.0639 | -0.551 | 31 | 0.0304 |
| 3000068 | 31 | 0.90349 | 44.54 | 0.3241 | -0.330 | 31 | 0.2513 |
| 3000069 | 32 | 0.90009 | 44.60 | -0.2591 | -0.259 | 32 | -0.2591 |
| 3000070 | 31 | 0.90074 | 44.50 | 0.2406 | -0.438 | 31 | 0.1432 |
| 3000071 | 33 | 0.90122 | 44.49 | -0.1750 | 0.398 | 33 | -0.1839 |
| 3000072 | 32 | 0.91307 | 45.03 | 0.2466 | 0.246 | 32 | 0.2465 |
| 3000073 | 31 | 0.90801 | 45.02 | -0.0712 | -0.658 | 31 | -0.0762 |
| 3000074 | 31 | 0.89980 | 45.66 | -0.0745 | -0.620 | 31 | -0.0386 |
| 3000075 | 31 | 0.91589 | 45.87 | -0.2768 | -0.912 | 30 | 0.2512 |
| 3000076 | 31 | 0.90267 | 44.78 | 0.1884 | -0.422 | 31 | 0.1594 |
| 3000077 | 30 | 0.90442 | 43.90 | 0.2028 | -1.069 | 30 | 0.0939 |
| 3000078 | 32 | 0.91673 | 45.84 | 0.2128 | 0.213 | 32 | 0.2127 |
| 3000079 | 31 | 0.89541 | 44.68 | 0.1171 | -0.586 | 31 | -0.0044 |
| 3000080 | 29 | 0.90277 | 46.16 | -0.0385 | -1.775 | 29 | -0.0299 |
| 3000081 | 31 | 0.91888 | 45.19 | 0.1188 | -0.372 | 31 | 0.2093 |
| 3000082 | 33 | 0.91698 | 45.00 | -0.3063 | 0.272 | 32 | 0.2716 |
| 3000083 | 31 | 0.89058 | 44.88 | -0.0871 | -0.771 | 31 | -0.1897 |
| 3000084 | 33 | 0.89533 | 44.19 | -0.0985 | 0.481 | 33 | -0.1008 |
| 3000085 | 31 | 0.89460 | 45.18 | 0.0367 | -0.520 | 31 | 0.0622 |
| 3000086 | 32 | 0.89418 | 45.80 | -0.2274 | -0.227 | 32 | -0.2274 |
| 3000087 | 33 | 0.91820 | 45.51 | 0.0255 | 0.605 | 33 | 0.0230 |
| 3000088 | 31 | 0.91069 | 45.26 | -0.1938 | -0.834 | 31 | -0.2519 |
| 3000089 | 33 | 0.89847 | 44.12 | -0.1666 | 0.430 | 33 | -0.1521 |
| 3000090 | 31 | 0.91334 | 44.67 | 0.1292 | -0.451 | 31 | 0.1305 |
| 3000091 | 32 | 0.90355 | 44.49 | 0.1440 | 0.144 | 32 | 0.1439 |
| 3000092 | 31 | 0.90882 | 44.88 | 0.2395 | -0.429 | 31 | 0.1523 |
| 3000093 | 32 | 0.90493 | 45.53 | 0.0611 | 0.061 | 32 | 0.0610 |
| 3000094 | 29 | 0.91176 | 46.45 | 0.2117 | -1.551 | 29 | 0.1944 |
| 3000095 | 32 | 0.90644 | 46.12 | 0.0584 | 0.058 | 32 | 0.0583 |
| 3000096 | 32 | 0.88548 | 43.60 | -0.0946 | -0.095 | 32 | -0.0947 |
| 3000097 | 31 | 0.90548 | 45.04 | 0.2193 | -0.369 | 31 | 0.2127 |
| 3000098 | 33 | 0.89258 | 44.87 | 0.1806 | 0.746 | 33 | 0.1646 |
| 3000099 | 30 | 0.91138 | 46.02 | 0.1416 | -1.064 | 30 | 0.0998 |
| 3000100 | 31 | 0.90559 | 45.09 | -0.2596 | -0.792 | 31 | -0.2104 |

## Trimmed parts at fast

| Sample | Offset code | VTRIM code | Untrimmed VREF (V) | Trimmed VREF (V) | Error at 27 C (mV) | Worst over temperature (%) | Misses |
|---|---|---|---|---|---|---|---|
| 3000001 | 31 | 31 | 0.90421 | 0.90078 | +0.78 | 0.563 | none |
| 3000002 | 32 | 34 | 0.89254 | 0.89939 | -0.61 | 0.434 | none |
| 3000003 | 32 | 32 | 0.90063 | 0.90063 | +0.63 | 0.691 | 0.691% from 0.9 V over -40 to 85 C |
| 3000004 | 31 | 29 | 0.91101 | 0.90072 | +0.72 | 0.571 | none |
| 3000005 | 30 | 33 | 0.89796 | 0.90139 | +1.40 | 0.725 | 0.725% from 0.9 V over -40 to 85 C |
| 3000006 | 31 | 34 | 0.89333 | 0.90020 | +0.20 | 0.628 | 0.628% from 0.9 V over -40 to 85 C |
| 3000007 | 30 | 29 | 0.90883 | 0.89854 | -1.46 | 0.308 | none |
| 3000008 | 33 | 33 | 0.89536 | 0.89877 | -1.23 | 0.348 | none |
| 3000009 | 31 | 35 | 0.89020 | 0.90050 | +0.50 | 0.694 | 0.694% from 0.9 V over -40 to 85 C |
| 3000010 | 31 | 30 | 0.90546 | 0.89859 | -1.41 | 0.323 | none |
| 3000011 | 29 | 29 | 0.91173 | 0.90140 | +1.40 | 0.689 | 0.689% from 0.9 V over -40 to 85 C |
| 3000012 | 33 | 31 | 0.90389 | 0.90046 | +0.46 | 0.517 | none |
| 3000013 | 32 | 35 | 0.88893 | 0.89920 | -0.80 | 0.510 | none |
| 3000014 | 32 | 32 | 0.90018 | 0.90018 | +0.18 | 0.581 | none |
| 3000015 | 31 | 34 | 0.89424 | 0.90110 | +1.10 | 0.615 | 0.615% from 0.9 V over -40 to 85 C |
| 3000016 | 31 | 27 | 0.91853 | 0.90131 | +1.31 | 0.671 | 0.671% from 0.9 V over -40 to 85 C |
| 3000017 | 32 | 33 | 0.89664 | 0.90007 | +0.07 | 0.503 | none |
| 3000018 | 33 | 32 | 0.90123 | 0.90123 | +1.23 | 0.619 | 0.619% from 0.9 V over -40 to 85 C |
| 3000019 | 32 | 33 | 0.89819 | 0.90163 | +1.63 | 0.884 | 0.884% from 0.9 V over -40 to 85 C |
| 3000020 | 30 | 32 | 0.89966 | 0.89966 | -0.34 | 0.450 | none |
| 3000021 | 32 | 35 | 0.88826 | 0.89854 | -1.46 | 0.432 | none |
| 3000022 | 30 | 29 | 0.91073 | 0.90045 | +0.45 | 0.545 | none |
| 3000023 | 31 | 28 | 0.91400 | 0.90025 | +0.25 | 0.474 | none |
| 3000024 | 31 | 24 | 0.92608 | 0.89866 | -1.34 | 0.511 | none |
| 3000025 | 31 | 29 | 0.91126 | 0.90096 | +0.96 | 0.685 | 0.685% from 0.9 V over -40 to 85 C |
| 3000026 | 31 | 30 | 0.90839 | 0.90152 | +1.52 | 0.888 | 0.888% from 0.9 V over -40 to 85 C |
| 3000027 | 32 | 31 | 0.90428 | 0.90085 | +0.85 | 0.568 | none |
| 3000028 | 31 | 29 | 0.91003 | 0.89976 | -0.24 | 0.432 | none |
| 3000029 | 31 | 28 | 0.91223 | 0.89853 | -1.47 | 0.270 | none |
| 3000030 | 30 | 32 | 0.89895 | 0.89895 | -1.05 | 0.489 | none |
| 3000031 | 29 | 29 | 0.91099 | 0.90067 | +0.67 | 0.597 | none |
| 3000032 | 30 | 30 | 0.90642 | 0.89955 | -0.45 | 0.410 | none |
| 3000033 | 32 | 32 | 0.90123 | 0.90123 | +1.23 | 0.557 | none |
| 3000034 | 31 | 30 | 0.90644 | 0.89959 | -0.41 | 0.442 | none |
| 3000035 | 31 | 32 | 0.90105 | 0.90105 | +1.05 | 0.608 | 0.608% from 0.9 V over -40 to 85 C |
| 3000036 | 32 | 27 | 0.91601 | 0.89886 | -1.14 | 0.354 | none |
| 3000037 | 32 | 31 | 0.90213 | 0.89871 | -1.29 | 0.352 | none |
| 3000038 | 32 | 32 | 0.90169 | 0.90169 | +1.69 | 0.744 | 0.744% from 0.9 V over -40 to 85 C |
| 3000039 | 31 | 31 | 0.90338 | 0.89995 | -0.05 | 0.475 | none |
| 3000040 | 31 | 34 | 0.89385 | 0.90072 | +0.72 | 0.765 | 0.765% from 0.9 V over -40 to 85 C |
| 3000041 | 31 | 34 | 0.89285 | 0.89972 | -0.28 | 0.634 | 0.634% from 0.9 V over -40 to 85 C |
| 3000042 | 31 | 27 | 0.91706 | 0.89990 | -0.10 | 0.440 | none |
| 3000043 | 32 | 32 | 0.89981 | 0.89981 | -0.19 | 0.490 | none |
| 3000044 | 30 | 31 | 0.90503 | 0.90158 | +1.58 | 0.624 | 0.624% from 0.9 V over -40 to 85 C |
| 3000045 | 31 | 32 | 0.90116 | 0.90116 | +1.16 | 0.547 | none |
| 3000046 | 31 | 31 | 0.90195 | 0.89853 | -1.47 | 0.389 | none |
| 3000047 | 30 | 34 | 0.89280 | 0.89964 | -0.36 | 0.653 | 0.653% from 0.9 V over -40 to 85 C |
| 3000048 | 34 | 36 | 0.88543 | 0.89914 | -0.86 | 0.633 | 0.633% from 0.9 V over -40 to 85 C |
| 3000049 | 30 | 31 | 0.90358 | 0.90014 | +0.14 | 0.469 | none |
| 3000050 | 34 | 30 | 0.90526 | 0.89841 | -1.59 | 0.259 | none |
| 3000051 | 30 | 35 | 0.89090 | 0.90122 | +1.22 | 0.784 | 0.784% from 0.9 V over -40 to 85 C |
| 3000052 | 34 | 29 | 0.90926 | 0.89899 | -1.01 | 0.375 | none |
| 3000053 | 31 | 33 | 0.89620 | 0.89964 | -0.36 | 0.494 | none |
| 3000054 | 30 | 33 | 0.89506 | 0.89849 | -1.51 | 0.445 | none |
| 3000055 | 32 | 34 | 0.89154 | 0.89839 | -1.61 | 0.298 | none |
| 3000056 | 31 | 33 | 0.89756 | 0.90100 | +1.00 | 0.676 | 0.676% from 0.9 V over -40 to 85 C |
| 3000057 | 30 | 35 | 0.89000 | 0.90030 | +0.30 | 0.729 | 0.729% from 0.9 V over -40 to 85 C |
| 3000058 | 30 | 28 | 0.91323 | 0.89949 | -0.51 | 0.401 | none |
| 3000059 | 32 | 31 | 0.90250 | 0.89907 | -0.93 | 0.440 | none |
| 3000060 | 31 | 32 | 0.90104 | 0.90104 | +1.04 | 0.830 | 0.830% from 0.9 V over -40 to 85 C |
| 3000061 | 32 | 29 | 0.91005 | 0.89976 | -0.24 | 0.449 | none |
| 3000062 | 32 | 28 | 0.91292 | 0.89921 | -0.79 | 0.406 | none |
| 3000063 | 30 | 31 | 0.90328 | 0.89985 | -0.14 | 0.476 | none |
| 3000064 | 32 | 32 | 0.90126 | 0.90126 | +1.25 | 0.720 | 0.720% from 0.9 V over -40 to 85 C |
| 3000065 | 32 | 27 | 0.91829 | 0.90111 | +1.11 | 0.711 | 0.711% from 0.9 V over -40 to 85 C |
| 3000066 | 33 | 32 | 0.89864 | 0.89864 | -1.36 | 0.460 | none |
| 3000067 | 31 | 32 | 0.90070 | 0.90070 | +0.70 | 0.541 | none |
| 3000068 | 30 | 28 | 0.91380 | 0.90009 | +0.09 | 0.504 | none |
| 3000069 | 32 | 36 | 0.88759 | 0.90133 | +1.33 | 0.874 | 0.874% from 0.9 V over -40 to 85 C |
| 3000070 | 33 | 24 | 0.92753 | 0.90006 | +0.06 | 0.699 | 0.699% from 0.9 V over -40 to 85 C |
| 3000071 | 33 | 29 | 0.90945 | 0.89917 | -0.83 | 0.619 | 0.619% from 0.9 V over -40 to 85 C |
| 3000072 | 32 | 30 | 0.90666 | 0.89981 | -0.19 | 0.502 | none |
| 3000073 | 31 | 32 | 0.89910 | 0.89910 | -0.90 | 0.507 | none |
| 3000074 | 31 | 34 | 0.89207 | 0.89893 | -1.07 | 0.497 | none |
| 3000075 | 32 | 32 | 0.89995 | 0.89995 | -0.05 | 0.525 | none |
| 3000076 | 31 | 33 | 0.89599 | 0.89942 | -0.58 | 0.399 | none |
| 3000077 | 32 | 35 | 0.88959 | 0.89988 | -0.12 | 0.712 | 0.712% from 0.9 V over -40 to 85 C |
| 3000078 | 32 | 35 | 0.89014 | 0.90044 | +0.44 | 0.615 | 0.615% from 0.9 V over -40 to 85 C |
| 3000079 | 32 | 32 | 0.89831 | 0.89831 | -1.69 | 0.360 | none |
| 3000080 | 32 | 33 | 0.89679 | 0.90023 | +0.23 | 0.587 | none |
| 3000081 | 31 | 31 | 0.90357 | 0.90015 | +0.15 | 0.457 | none |
| 3000082 | 32 | 29 | 0.91156 | 0.90128 | +1.28 | 0.642 | 0.642% from 0.9 V over -40 to 85 C |
| 3000083 | 30 | 35 | 0.89074 | 0.90104 | +1.04 | 0.809 | 0.809% from 0.9 V over -40 to 85 C |
| 3000084 | 31 | 32 | 0.90052 | 0.90052 | +0.52 | 0.550 | none |
| 3000085 | 32 | 29 | 0.91189 | 0.90158 | +1.58 | 0.664 | 0.664% from 0.9 V over -40 to 85 C |
| 3000086 | 32 | 30 | 0.90695 | 0.90007 | +0.07 | 0.545 | none |
| 3000087 | 30 | 31 | 0.90260 | 0.89917 | -0.83 | 0.426 | none |
| 3000088 | 30 | 32 | 0.89955 | 0.89955 | -0.45 | 0.421 | none |
| 3000089 | 30 | 34 | 0.89395 | 0.90082 | +0.82 | 0.759 | 0.759% from 0.9 V over -40 to 85 C |
| 3000090 | 30 | 32 | 0.90017 | 0.90017 | +0.17 | 0.463 | none |
| 3000091 | 31 | 32 | 0.89947 | 0.89947 | -0.53 | 0.419 | none |
| 3000092 | 32 | 28 | 0.91430 | 0.90058 | +0.58 | 0.674 | 0.674% from 0.9 V over -40 to 85 C |
| 3000093 | 33 | 33 | 0.89659 | 0.90002 | +0.02 | 0.478 | none |
| 3000094 | 33 | 25 | 0.92418 | 0.90015 | +0.15 | 0.723 | 0.723% from 0.9 V over -40 to 85 C |
| 3000095 | 34 | 32 | 0.89990 | 0.89990 | -0.10 | 0.540 | none |
| 3000096 | 29 | 36 | 0.88741 | 0.90115 | +1.15 | 0.807 | 0.807% from 0.9 V over -40 to 85 C |
| 3000097 | 29 | 34 | 0.89425 | 0.90114 | +1.14 | 0.827 | 0.827% from 0.9 V over -40 to 85 C |
| 3000098 | 32 | 31 | 0.90184 | 0.89842 | -1.58 | 0.394 | none |
| 3000099 | 31 | 31 | 0.90241 | 0.89899 | -1.01 | 0.535 | none |
| 3000100 | 32 | 30 | 0.90694 | 0.90007 | +0.08 | 0.520 | none |
