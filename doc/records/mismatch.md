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
| tt | 98 | 0.4605 | 3000068 | -0.2908 to 0.4605 | -1.867 | 1.000 | 0.600 | 0.90187 | 10.13 |

## Supply current

The macro must draw at most 45 uA with its rated load, the figure that the specification states, at every corner and over mismatch. The supply current of each sample is the mean over the 10 us of its startup run before the VTRIM change.

| Corner | Samples | Least (uA) | Greatest (uA) | Samples above 45 uA |
|---|---|---|---|---|
| tt | 98 | 32.36 | 35.63 | none |

## Power-down and wake

Each startup run ends with a PD pulse of 20 us after CAL_DONE and a wake with the held code. VREF must be within 1% of its final value with CAL_DONE high within 40 us of PD falling, the residual offset after the wake must stay within 1 mV, and the wake must start no search.

| Corner | Samples | Latest wake (us) | Its sample | Worst residual after the wake (mV) | Its sample | Samples that miss |
|---|---|---|---|---|---|---|
| tt | 98 | 33.79 | 3000006 | 0.4732 | 3000068 | 0 |

## Absolute trim at 27 C

The trim search bench holds each part at 27 C, with the corner's process, supply and passives, by single-point DC sweeps of temperature. It first finds the offset code that puts FB nearest VCORE in closed loop at VTRIM 100000 (the closed-loop null that the calibration approximates, without its comparator and trip point), then the VTRIM code that puts VREF nearest 0.9 V, and sweeps the trimmed part from -40 to 85 C. A part must land within 2.5 mV of 0.9 V at 27 C and within 0.6% of 0.9 V over -40 to 85 C. The trim search draws its samples in its own deck, whose netlist differs from the startup deck's, so its sample N is another part than sample N of startup.

| Corner | Samples | Offset codes | VTRIM codes | Untrimmed VREF (V) | Untrimmed sigma (mV) | Worst error at 27 C (mV) | Its sample | Worst over temperature (%) | Its sample | Parts that miss |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 100 | 29 to 34 | 24 to 38 | 0.8795 to 0.9263 | 8.64 | +1.73 | 3000068 | 0.927 | 3000036 | 16 |

## Calibration of the model against the transistors

For each startup sample, the behavioural model, fitted at the corner by its own bench, is given the sample's untrimmed offset and runs the calibration. Its found code and residual are compared with the code that the transistors found and their signed residual.

| Corner | Samples compared | Codes that differ | Largest residual difference (mV) | Its sample |
|---|---|---|---|---|
| tt | 98 | 3 | 0.5892 | 3000065 |

## Failures

Samples that gave no figures, samples that miss a limit or target, and rows that signoff did not report as met, are listed here.

- tt: sample 3000099: post.log is missing
- tt: sample 3000100: post.log is missing
- tt: signoff sim ended with exit status 1
- tt: row residual_offset, not measured: 2 of 100 runs gave no value: at tt sample 3000099, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_sample_3000099/run.log
- tt: row residual_offset_goal, not measured: 2 of 100 runs gave no value: at tt sample 3000099, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_sample_3000099/run.log
- tt: row offset_untrimmed, not measured: 2 of 100 runs gave no value: at tt sample 3000099, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_sample_3000099/run.log
- tt: row vref_spread, not measured: 2 of 100 runs gave no value: at tt sample 3000099, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_sample_3000099/run.log
- tt: row residual_offset_slow_ramp, not measured: 1 of 1 runs gave no value: at tt ramp=0.001 release=0.00100201, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_ramp_0.001_release_0.00100201/run.log
- tt: row vtrim_ends_settle_time, not measured: 1 of 1 runs gave no value: at tt vtrim=0 vtrim_new=63, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_vtrim_0_vtrim_new_63/run.log
- tt: row vtrim_ends_residual_offset, not measured: 1 of 1 runs gave no value: at tt vtrim=0 vtrim_new=63, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_vtrim_0_vtrim_new_63/run.log
- tt: row vtrim_ends_change_done_high, not measured: 1 of 1 runs gave no value: at tt vtrim=0 vtrim_new=63, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_vtrim_0_vtrim_new_63/run.log
- tt: row vtrim_ends_change_settled, not measured: 1 of 1 runs gave no value: at tt vtrim=0 vtrim_new=63, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_vtrim_0_vtrim_new_63/run.log
- tt: row supply_current_mismatch, not measured: 2 of 100 runs gave no value: at tt sample 3000099, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_sample_3000099/run.log
- tt: row wake_settle_mismatch, not measured: 2 of 100 runs gave no value: at tt sample 3000099, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_sample_3000099/run.log
- tt: row wake_residual_offset, not measured: 2 of 100 runs gave no value: at tt sample 3000099, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_sample_3000099/run.log
- tt: trim search: sample 3000011: 0.716% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000016: 0.636% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000019: 0.702% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000029: 0.607% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000031: 0.630% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000032: 0.615% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000034: 0.635% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000036: 0.927% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000056: 0.658% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000064: 0.603% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000068: 0.753% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000072: 0.691% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000077: 0.630% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000084: 0.616% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000087: 0.750% from 0.9 V over -40 to 85 C
- tt: trim search: sample 3000094: 0.797% from 0.9 V over -40 to 85 C

## Rows as signoff printed them

- tt: row vref_typical, met on the schematic: 0.903353 V (at least 0.891, at most 0.909) at tt
- tt: row vref_corners, met on the schematic: 0.903353 V (at least 0.855, at most 0.945) at tt
- tt: row settle_time, met on the schematic: 92.0051 us (at most 150) at tt
- tt: row supply_current, met on the schematic: 33.7709 uA (at most 45) at tt
- tt: row residual_offset, not measured: 2 of 100 runs gave no value: at tt sample 3000099, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_sample_3000099/run.log
- tt: row residual_offset_goal, not measured: 2 of 100 runs gave no value: at tt sample 3000099, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_sample_3000099/run.log
- tt: row offset_untrimmed, not measured: 2 of 100 runs gave no value: at tt sample 3000099, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_sample_3000099/run.log
- tt: row vref_spread, not measured: 2 of 100 runs gave no value: at tt sample 3000099, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_sample_3000099/run.log
- tt: row residual_offset_slow_ramp, not measured: 1 of 1 runs gave no value: at tt ramp=0.001 release=0.00100201, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_ramp_0.001_release_0.00100201/run.log
- tt: row vtrim_change_done_low, met on the schematic: 1.7056 us (at most 2) at tt
- tt: row vtrim_change_order, met on the schematic: 1.00005 us (at least 0) at tt
- tt: row vtrim_change_done_high, met on the schematic: 7.99984 us (at most 8.1) at tt
- tt: row vtrim_change_settled, met on the schematic: 0.000964725 % (at most 1) at tt
- tt: row vtrim_ends_settle_time, not measured: 1 of 1 runs gave no value: at tt vtrim=0 vtrim_new=63, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_vtrim_0_vtrim_new_63/run.log
- tt: row vtrim_ends_residual_offset, not measured: 1 of 1 runs gave no value: at tt vtrim=0 vtrim_new=63, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_vtrim_0_vtrim_new_63/run.log
- tt: row vtrim_ends_change_done_high, not measured: 1 of 1 runs gave no value: at tt vtrim=0 vtrim_new=63, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_vtrim_0_vtrim_new_63/run.log
- tt: row vtrim_ends_change_settled, not measured: 1 of 1 runs gave no value: at tt vtrim=0 vtrim_new=63, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_vtrim_0_vtrim_new_63/run.log
- tt: row supply_current_every_corner, met on the schematic: 33.7709 uA (at most 45) at tt
- tt: row supply_current_mismatch, not measured: 2 of 100 runs gave no value: at tt sample 3000099, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_sample_3000099/run.log
- tt: row power_down_done_low, met on the schematic: 0.00560164 us (at most 0.1) at tt
- tt: row wake_settle, met on the schematic: 33.7855 us (at most 40) at tt
- tt: row wake_settle_mismatch, not measured: 2 of 100 runs gave no value: at tt sample 3000099, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_sample_3000099/run.log
- tt: row wake_residual_offset, not measured: 2 of 100 runs gave no value: at tt sample 3000099, ngspice had not finished after 30 minutes (patience = 3 triples every time-out); see build/mismatch/tt/spec/startup/tt_sample_3000099/run.log
- tt: row wake_searches, met on the schematic: 0 (at most 0) at tt
- tt: row wake_code_held, met on the schematic: 0 (at most 0) at tt
- tt: row trimmed_vref_drift, measured on the schematic: 0.362288 % (no limit) at tt sample 3000001; 100 values from 0.16879 to 0.92725
- tt: row trimmed_vref_error, measured on the schematic: 0.145949 mV (no limit) at tt sample 3000001; 100 values from -1.7098 to 1.7299

## Samples at tt

| Sample | Code | VREF (V) | Supply (uA) | Residual, signed (mV) | Untrimmed (mV) | Wake (us) | Residual after the wake (mV) | Model code | Model residual (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 3000001 | 32 | 0.90417 | 34.17 | -0.0558 | -0.056 | 33.79 | -0.0443 | 32 | -0.0559 |
| 3000002 | 31 | 0.91430 | 34.56 | 0.3056 | -0.368 | 33.79 | 0.3175 | 31 | 0.2776 |
| 3000003 | 32 | 0.90434 | 33.98 | 0.0830 | 0.083 | 33.79 | 0.0950 | 32 | 0.0830 |
| 3000004 | 32 | 0.92268 | 33.73 | 0.0790 | 0.079 | 33.79 | 0.0918 | 32 | 0.0788 |
| 3000005 | 30 | 0.89957 | 33.49 | -0.0957 | -1.405 | 33.79 | -0.0841 | 30 | -0.1139 |
| 3000006 | 31 | 0.90630 | 32.91 | -0.2099 | -0.893 | 33.79 | -0.1970 | 31 | -0.2480 |
| 3000007 | 32 | 0.89263 | 33.50 | -0.1053 | -0.105 | 33.79 | -0.0937 | 32 | -0.1053 |
| 3000008 | 31 | 0.89242 | 32.94 | 0.1068 | -0.521 | 33.79 | 0.1190 | 31 | 0.1243 |
| 3000009 | 30 | 0.89916 | 33.01 | 0.2288 | -1.049 | 33.79 | 0.2407 | 30 | 0.2418 |
| 3000010 | 32 | 0.90801 | 34.41 | -0.1708 | -0.171 | 33.79 | -0.1596 | 32 | -0.1709 |
| 3000011 | 31 | 0.89271 | 32.96 | -0.1844 | -0.808 | 33.79 | -0.1721 | 31 | -0.1621 |
| 3000012 | 31 | 0.90315 | 35.15 | -0.2373 | -0.794 | 33.79 | -0.2265 | 31 | -0.1482 |
| 3000013 | 31 | 0.90257 | 34.53 | 0.2186 | -0.518 | 33.79 | 0.2302 | 31 | 0.1271 |
| 3000014 | 31 | 0.90633 | 34.28 | 0.1016 | -0.513 | 33.79 | 0.1134 | 31 | 0.1325 |
| 3000015 | 33 | 0.89774 | 34.38 | 0.1782 | 0.815 | 33.79 | 0.1897 | 33 | 0.1696 |
| 3000016 | 31 | 0.91290 | 34.80 | -0.1917 | -0.884 | 33.79 | -0.1802 | 31 | -0.2382 |
| 3000017 | 31 | 0.91905 | 33.91 | 0.0935 | -0.573 | 33.79 | 0.1055 | 31 | 0.0721 |
| 3000018 | 32 | 0.91912 | 33.65 | -0.1227 | -0.123 | 33.79 | -0.1099 | 32 | -0.1228 |
| 3000019 | 31 | 0.90933 | 33.57 | 0.2332 | -0.513 | 33.79 | 0.2453 | 31 | 0.1324 |
| 3000020 | 30 | 0.90183 | 34.17 | 0.1747 | -1.306 | 33.79 | 0.1862 | 30 | -0.0154 |
| 3000021 | 31 | 0.89601 | 32.54 | 0.0924 | -0.557 | 33.79 | 0.1054 | 31 | 0.0886 |
| 3000022 | 31 | 0.90311 | 34.30 | -0.2304 | -0.819 | 33.79 | -0.2192 | 31 | -0.1732 |
| 3000023 | 31 | 0.89905 | 33.66 | 0.1597 | -0.583 | 33.79 | 0.1713 | 31 | 0.0629 |
| 3000024 | 31 | 0.89416 | 33.76 | 0.0135 | -0.466 | 33.79 | 0.0249 | 31 | 0.1795 |
| 3000025 | 31 | 0.90611 | 34.92 | -0.1679 | -0.761 | 33.79 | -0.1570 | 31 | -0.1155 |
| 3000026 | 34 | 0.91565 | 33.85 | -0.2298 | 1.000 | 33.79 | -0.2172 | 34 | -0.2906 |
| 3000027 | 30 | 0.89225 | 32.68 | 0.3221 | -0.891 | 33.79 | 0.3343 | 31 | -0.2450 |
| 3000028 | 29 | 0.88405 | 33.18 | 0.2043 | -1.602 | 33.79 | 0.2161 | 29 | 0.3344 |
| 3000029 | 32 | 0.90972 | 33.32 | -0.1073 | -0.107 | 33.79 | -0.0951 | 32 | -0.1074 |
| 3000030 | 31 | 0.90442 | 33.97 | 0.1826 | -0.413 | 33.79 | 0.1941 | 31 | 0.2320 |
| 3000031 | 32 | 0.89812 | 34.02 | -0.2078 | -0.208 | 33.79 | -0.1963 | 32 | -0.2078 |
| 3000032 | 31 | 0.92500 | 33.85 | -0.0991 | -0.783 | 33.79 | -0.0869 | 31 | -0.1373 |
| 3000033 | 30 | 0.90057 | 33.60 | 0.2282 | -0.946 | 33.79 | 0.2401 | 31 | -0.3010 |
| 3000034 | 30 | 0.88487 | 32.96 | 0.1036 | -1.086 | 33.79 | 0.1155 | 30 | 0.2054 |
| 3000035 | 30 | 0.89517 | 34.13 | -0.0922 | -1.286 | 33.79 | -0.0808 | 30 | 0.0054 |
| 3000036 | 32 | 0.88587 | 34.36 | 0.2843 | 0.284 | 33.79 | 0.2955 | 32 | 0.2843 |
| 3000037 | 31 | 0.90389 | 33.80 | 0.0718 | -0.549 | 33.79 | 0.0836 | 31 | 0.0964 |
| 3000038 | 30 | 0.88535 | 33.31 | -0.1709 | -1.442 | 33.79 | -0.1594 | 30 | -0.1513 |
| 3000039 | 31 | 0.88769 | 33.09 | -0.0725 | -0.756 | 33.79 | -0.0604 | 31 | -0.1106 |
| 3000040 | 33 | 0.89052 | 33.23 | -0.2670 | 0.366 | 33.79 | -0.2549 | 33 | -0.2800 |
| 3000041 | 32 | 0.90106 | 33.03 | 0.1314 | 0.131 | 33.79 | 0.1435 | 32 | 0.1313 |
| 3000042 | 32 | 0.90959 | 33.96 | -0.2631 | -0.263 | 33.79 | -0.2513 | 32 | -0.2632 |
| 3000043 | 31 | 0.89882 | 34.18 | -0.1670 | -0.838 | 33.79 | -0.1556 | 31 | -0.1921 |
| 3000044 | 30 | 0.92060 | 34.30 | 0.2422 | -0.954 | 33.79 | 0.2544 | 30 | 0.3372 |
| 3000045 | 31 | 0.91015 | 33.75 | 0.2977 | -0.324 | 33.79 | 0.3098 | 31 | 0.3213 |
| 3000046 | 31 | 0.89279 | 33.06 | 0.0790 | -0.646 | 33.79 | 0.0911 | 31 | -0.0001 |
| 3000047 | 31 | 0.90834 | 33.36 | -0.2084 | -0.762 | 33.79 | -0.1965 | 31 | -0.1163 |
| 3000048 | 32 | 0.89927 | 33.66 | 0.2036 | 0.204 | 33.79 | 0.2154 | 32 | 0.2035 |
| 3000049 | 32 | 0.89727 | 34.26 | 0.2542 | 0.254 | 33.79 | 0.2654 | 32 | 0.2542 |
| 3000050 | 31 | 0.89905 | 34.28 | 0.1417 | -0.390 | 33.79 | 0.1529 | 31 | 0.2550 |
| 3000051 | 31 | 0.90805 | 33.04 | -0.1843 | -0.831 | 33.79 | -0.1717 | 31 | -0.1856 |
| 3000052 | 32 | 0.90324 | 34.23 | 0.2866 | 0.287 | 33.79 | 0.2982 | 32 | 0.2865 |
| 3000053 | 29 | 0.93220 | 35.63 | 0.1771 | -1.699 | 33.79 | 0.1880 | 29 | 0.2375 |
| 3000054 | 32 | 0.89755 | 33.27 | -0.1879 | -0.188 | 33.79 | -0.1755 | 32 | -0.1879 |
| 3000055 | 31 | 0.90433 | 33.76 | 0.1094 | -0.519 | 33.79 | 0.1215 | 31 | 0.1268 |
| 3000056 | 32 | 0.89227 | 32.85 | -0.2222 | -0.222 | 33.79 | -0.2103 | 32 | -0.2223 |
| 3000057 | 31 | 0.90071 | 33.69 | -0.2908 | -0.942 | 33.79 | -0.2787 | 31 | -0.2965 |
| 3000058 | 31 | 0.89194 | 33.84 | -0.2105 | -0.798 | 33.79 | -0.1992 | 31 | -0.1524 |
| 3000059 | 33 | 0.89079 | 33.42 | 0.0054 | 0.652 | 33.79 | 0.0173 | 33 | 0.0069 |
| 3000060 | 30 | 0.90386 | 33.42 | 0.1633 | -1.203 | 33.79 | 0.1751 | 30 | 0.0879 |
| 3000061 | 31 | 0.87878 | 32.59 | 0.3623 | -0.332 | 33.79 | 0.3745 | 31 | 0.3131 |
| 3000062 | 32 | 0.89580 | 34.12 | 0.1291 | 0.129 | 33.79 | 0.1404 | 32 | 0.1291 |
| 3000063 | 32 | 0.89573 | 33.27 | 0.1374 | 0.137 | 33.79 | 0.1490 | 32 | 0.1373 |
| 3000064 | 30 | 0.89721 | 33.45 | -0.0657 | -1.330 | 33.79 | -0.0543 | 30 | -0.0387 |
| 3000065 | 31 | 0.89054 | 32.96 | 0.2929 | -0.296 | 33.79 | 0.3049 | 32 | -0.2963 |
| 3000066 | 32 | 0.89092 | 34.33 | 0.0492 | 0.049 | 33.79 | 0.0601 | 32 | 0.0491 |
| 3000067 | 32 | 0.91425 | 33.78 | 0.3239 | 0.324 | 33.79 | 0.3359 | 32 | 0.3238 |
| 3000068 | 31 | 0.91501 | 33.46 | 0.4605 | -0.314 | 33.79 | 0.4732 | 31 | 0.3320 |
| 3000069 | 32 | 0.90624 | 34.32 | -0.1239 | -0.124 | 33.79 | -0.1124 | 32 | -0.1240 |
| 3000070 | 30 | 0.90132 | 34.43 | -0.0609 | -1.217 | 33.79 | -0.0497 | 30 | 0.0743 |
| 3000071 | 31 | 0.89820 | 33.59 | 0.2342 | -0.341 | 33.79 | 0.2465 | 31 | 0.3043 |
| 3000072 | 30 | 0.89396 | 33.81 | -0.0751 | -1.228 | 33.79 | -0.0637 | 30 | 0.0625 |
| 3000073 | 31 | 0.91039 | 33.45 | 0.2422 | -0.461 | 33.79 | 0.2548 | 31 | 0.1848 |
| 3000074 | 31 | 0.92402 | 34.52 | 0.0063 | -0.422 | 33.79 | 0.0181 | 31 | 0.2238 |
| 3000075 | 32 | 0.90011 | 33.93 | 0.2172 | 0.217 | 33.79 | 0.2288 | 32 | 0.2171 |
| 3000076 | 32 | 0.88938 | 32.48 | -0.1102 | -0.110 | 33.79 | -0.0979 | 32 | -0.1103 |
| 3000077 | 33 | 0.89752 | 34.50 | 0.0335 | 0.686 | 33.79 | 0.0447 | 33 | 0.0405 |
| 3000078 | 30 | 0.90416 | 33.80 | 0.0726 | -1.165 | 33.79 | 0.0843 | 30 | 0.1262 |
| 3000079 | 29 | 0.88750 | 33.14 | 0.3339 | -1.597 | 33.79 | 0.3456 | 29 | 0.3398 |
| 3000080 | 30 | 0.89499 | 33.74 | 0.2679 | -1.052 | 33.79 | 0.2792 | 30 | 0.2391 |
| 3000081 | 30 | 0.91330 | 34.56 | 0.2149 | -1.127 | 33.79 | 0.2264 | 30 | 0.1638 |
| 3000082 | 31 | 0.91309 | 34.35 | 0.2269 | -0.424 | 33.79 | 0.2386 | 31 | 0.2217 |
| 3000083 | 29 | 0.90430 | 34.00 | -0.0397 | -1.867 | 33.79 | -0.0280 | 29 | 0.0691 |
| 3000084 | 30 | 0.89804 | 33.35 | 0.2247 | -1.059 | 33.79 | 0.2365 | 30 | 0.2316 |
| 3000085 | 32 | 0.89445 | 33.64 | 0.3333 | 0.333 | 33.79 | 0.3449 | 32 | 0.3332 |
| 3000086 | 32 | 0.89530 | 33.16 | 0.1303 | 0.130 | 33.79 | 0.1422 | 32 | 0.1302 |
| 3000087 | 32 | 0.89953 | 33.52 | -0.1194 | -0.119 | 33.79 | -0.1072 | 32 | -0.1195 |
| 3000088 | 32 | 0.89656 | 34.06 | 0.0617 | 0.062 | 33.79 | 0.0732 | 32 | 0.0617 |
| 3000089 | 30 | 0.89299 | 32.36 | 0.0419 | -1.264 | 33.79 | 0.0546 | 30 | 0.0274 |
| 3000090 | 31 | 0.88758 | 34.15 | 0.1449 | -0.514 | 33.79 | 0.1560 | 31 | 0.1319 |
| 3000091 | 31 | 0.91121 | 33.44 | 0.3881 | -0.310 | 33.79 | 0.4004 | 31 | 0.3353 |
| 3000092 | 30 | 0.89965 | 32.74 | 0.2113 | -1.084 | 33.79 | 0.2235 | 30 | 0.2072 |
| 3000093 | 31 | 0.91485 | 34.27 | 0.2572 | -0.446 | 33.79 | 0.2688 | 31 | 0.1993 |
| 3000094 | 33 | 0.90218 | 33.90 | 0.1035 | 0.766 | 33.79 | 0.1152 | 33 | 0.1200 |
| 3000095 | 31 | 0.90252 | 34.23 | 0.0944 | -0.605 | 33.79 | 0.1057 | 31 | 0.0406 |
| 3000096 | 31 | 0.91016 | 34.33 | 0.2898 | -0.423 | 33.79 | 0.3015 | 31 | 0.2227 |
| 3000097 | 33 | 0.90823 | 34.45 | -0.1108 | 0.510 | 33.79 | -0.0991 | 33 | -0.1356 |
| 3000098 | 31 | 0.92121 | 33.79 | -0.2133 | -0.849 | 33.79 | -0.2006 | 31 | -0.2038 |

## Trimmed parts at tt

| Sample | Offset code | VTRIM code | Untrimmed VREF (V) | Trimmed VREF (V) | Error at 27 C (mV) | Worst over temperature (%) | Misses |
|---|---|---|---|---|---|---|---|
| 3000001 | 31 | 32 | 0.90015 | 0.90015 | +0.15 | 0.362 | none |
| 3000002 | 31 | 36 | 0.88592 | 0.89968 | -0.32 | 0.341 | none |
| 3000003 | 29 | 32 | 0.89833 | 0.89833 | -1.67 | 0.201 | none |
| 3000004 | 32 | 32 | 0.89936 | 0.89936 | -0.64 | 0.318 | none |
| 3000005 | 31 | 30 | 0.90589 | 0.89900 | -1.00 | 0.230 | none |
| 3000006 | 31 | 31 | 0.90387 | 0.90041 | +0.41 | 0.472 | none |
| 3000007 | 30 | 30 | 0.90731 | 0.90042 | +0.42 | 0.538 | none |
| 3000008 | 31 | 30 | 0.90517 | 0.89829 | -1.71 | 0.263 | none |
| 3000009 | 32 | 34 | 0.89419 | 0.90109 | +1.09 | 0.558 | none |
| 3000010 | 32 | 32 | 0.90009 | 0.90009 | +0.10 | 0.513 | none |
| 3000011 | 32 | 29 | 0.91088 | 0.90053 | +0.53 | 0.716 | 0.716% from 0.9 V over -40 to 85 C |
| 3000012 | 31 | 32 | 0.90102 | 0.90102 | +1.02 | 0.493 | none |
| 3000013 | 31 | 33 | 0.89720 | 0.90066 | +0.66 | 0.597 | none |
| 3000014 | 32 | 31 | 0.90209 | 0.89865 | -1.35 | 0.245 | none |
| 3000015 | 31 | 30 | 0.90720 | 0.90029 | +0.29 | 0.384 | none |
| 3000016 | 33 | 26 | 0.92136 | 0.90067 | +0.67 | 0.636 | 0.636% from 0.9 V over -40 to 85 C |
| 3000017 | 32 | 31 | 0.90267 | 0.89922 | -0.78 | 0.238 | none |
| 3000018 | 30 | 30 | 0.90768 | 0.90077 | +0.78 | 0.453 | none |
| 3000019 | 32 | 27 | 0.91818 | 0.90094 | +0.94 | 0.702 | 0.702% from 0.9 V over -40 to 85 C |
| 3000020 | 32 | 30 | 0.90522 | 0.89834 | -1.66 | 0.238 | none |
| 3000021 | 30 | 32 | 0.90064 | 0.90064 | +0.64 | 0.512 | none |
| 3000022 | 30 | 27 | 0.91665 | 0.89945 | -0.55 | 0.348 | none |
| 3000023 | 30 | 28 | 0.91280 | 0.89901 | -0.99 | 0.525 | none |
| 3000024 | 30 | 31 | 0.90253 | 0.89909 | -0.92 | 0.282 | none |
| 3000025 | 32 | 29 | 0.91069 | 0.90035 | +0.35 | 0.438 | none |
| 3000026 | 30 | 34 | 0.89339 | 0.90029 | +0.29 | 0.394 | none |
| 3000027 | 32 | 30 | 0.90592 | 0.89903 | -0.97 | 0.296 | none |
| 3000028 | 30 | 29 | 0.91005 | 0.89972 | -0.28 | 0.356 | none |
| 3000029 | 31 | 30 | 0.90753 | 0.90063 | +0.63 | 0.607 | 0.607% from 0.9 V over -40 to 85 C |
| 3000030 | 34 | 29 | 0.91027 | 0.89993 | -0.07 | 0.422 | none |
| 3000031 | 31 | 30 | 0.90728 | 0.90037 | +0.37 | 0.630 | 0.630% from 0.9 V over -40 to 85 C |
| 3000032 | 31 | 33 | 0.89794 | 0.90138 | +1.38 | 0.615 | 0.615% from 0.9 V over -40 to 85 C |
| 3000033 | 32 | 29 | 0.91049 | 0.90015 | +0.15 | 0.557 | none |
| 3000034 | 33 | 35 | 0.89067 | 0.90099 | +0.99 | 0.635 | 0.635% from 0.9 V over -40 to 85 C |
| 3000035 | 33 | 34 | 0.89257 | 0.89947 | -0.53 | 0.502 | none |
| 3000036 | 31 | 25 | 0.92545 | 0.90128 | +1.28 | 0.927 | 0.927% from 0.9 V over -40 to 85 C |
| 3000037 | 31 | 32 | 0.90115 | 0.90115 | +1.15 | 0.498 | none |
| 3000038 | 33 | 32 | 0.89901 | 0.89901 | -0.99 | 0.373 | none |
| 3000039 | 33 | 27 | 0.91634 | 0.89910 | -0.90 | 0.245 | none |
| 3000040 | 32 | 33 | 0.89826 | 0.90171 | +1.71 | 0.516 | none |
| 3000041 | 32 | 31 | 0.90333 | 0.89988 | -0.12 | 0.395 | none |
| 3000042 | 33 | 30 | 0.90677 | 0.89986 | -0.14 | 0.428 | none |
| 3000043 | 30 | 34 | 0.89349 | 0.90039 | +0.39 | 0.558 | none |
| 3000044 | 32 | 32 | 0.90167 | 0.90167 | +1.67 | 0.536 | none |
| 3000045 | 32 | 34 | 0.89381 | 0.90070 | +0.70 | 0.585 | none |
| 3000046 | 31 | 31 | 0.90228 | 0.89884 | -1.17 | 0.360 | none |
| 3000047 | 32 | 34 | 0.89316 | 0.90006 | +0.06 | 0.376 | none |
| 3000048 | 32 | 31 | 0.90226 | 0.89881 | -1.19 | 0.283 | none |
| 3000049 | 31 | 30 | 0.90599 | 0.89909 | -0.91 | 0.540 | none |
| 3000050 | 32 | 34 | 0.89194 | 0.89881 | -1.19 | 0.367 | none |
| 3000051 | 31 | 31 | 0.90393 | 0.90048 | +0.48 | 0.475 | none |
| 3000052 | 32 | 31 | 0.90515 | 0.90170 | +1.70 | 0.571 | none |
| 3000053 | 30 | 30 | 0.90714 | 0.90025 | +0.25 | 0.430 | none |
| 3000054 | 31 | 33 | 0.89631 | 0.89976 | -0.24 | 0.391 | none |
| 3000055 | 32 | 34 | 0.89337 | 0.90026 | +0.26 | 0.361 | none |
| 3000056 | 30 | 24 | 0.92634 | 0.89881 | -1.19 | 0.658 | 0.658% from 0.9 V over -40 to 85 C |
| 3000057 | 34 | 32 | 0.89935 | 0.89935 | -0.65 | 0.350 | none |
| 3000058 | 30 | 33 | 0.89544 | 0.89889 | -1.11 | 0.274 | none |
| 3000059 | 33 | 31 | 0.90204 | 0.89861 | -1.39 | 0.190 | none |
| 3000060 | 31 | 29 | 0.91155 | 0.90119 | +1.19 | 0.539 | none |
| 3000061 | 30 | 26 | 0.91919 | 0.89855 | -1.45 | 0.420 | none |
| 3000062 | 32 | 31 | 0.90508 | 0.90162 | +1.62 | 0.526 | none |
| 3000063 | 30 | 33 | 0.89630 | 0.89974 | -0.26 | 0.316 | none |
| 3000064 | 31 | 32 | 0.90169 | 0.90169 | +1.69 | 0.603 | 0.603% from 0.9 V over -40 to 85 C |
| 3000065 | 32 | 30 | 0.90552 | 0.89863 | -1.37 | 0.264 | none |
| 3000066 | 32 | 30 | 0.90818 | 0.90128 | +1.28 | 0.488 | none |
| 3000067 | 32 | 29 | 0.90944 | 0.89914 | -0.87 | 0.375 | none |
| 3000068 | 30 | 34 | 0.89482 | 0.90173 | +1.73 | 0.753 | 0.753% from 0.9 V over -40 to 85 C |
| 3000069 | 32 | 32 | 0.90012 | 0.90012 | +0.12 | 0.378 | none |
| 3000070 | 31 | 31 | 0.90424 | 0.90080 | +0.80 | 0.474 | none |
| 3000071 | 31 | 31 | 0.90411 | 0.90065 | +0.65 | 0.410 | none |
| 3000072 | 32 | 28 | 0.91434 | 0.90055 | +0.55 | 0.691 | 0.691% from 0.9 V over -40 to 85 C |
| 3000073 | 31 | 34 | 0.89420 | 0.90110 | +1.10 | 0.509 | none |
| 3000074 | 31 | 32 | 0.90132 | 0.90132 | +1.32 | 0.545 | none |
| 3000075 | 30 | 33 | 0.89512 | 0.89858 | -1.43 | 0.169 | none |
| 3000076 | 31 | 31 | 0.90224 | 0.89880 | -1.20 | 0.291 | none |
| 3000077 | 32 | 35 | 0.89120 | 0.90154 | +1.54 | 0.630 | 0.630% from 0.9 V over -40 to 85 C |
| 3000078 | 30 | 34 | 0.89326 | 0.90016 | +0.16 | 0.398 | none |
| 3000079 | 31 | 30 | 0.90764 | 0.90074 | +0.74 | 0.545 | none |
| 3000080 | 32 | 32 | 0.89939 | 0.89939 | -0.61 | 0.348 | none |
| 3000081 | 32 | 32 | 0.90166 | 0.90166 | +1.66 | 0.511 | none |
| 3000082 | 30 | 29 | 0.90997 | 0.89962 | -0.38 | 0.463 | none |
| 3000083 | 32 | 27 | 0.91729 | 0.90005 | +0.05 | 0.518 | none |
| 3000084 | 32 | 28 | 0.91425 | 0.90044 | +0.44 | 0.616 | 0.616% from 0.9 V over -40 to 85 C |
| 3000085 | 31 | 32 | 0.90065 | 0.90065 | +0.65 | 0.425 | none |
| 3000086 | 31 | 38 | 0.87954 | 0.90024 | +0.24 | 0.535 | none |
| 3000087 | 31 | 29 | 0.91067 | 0.90032 | +0.32 | 0.750 | 0.750% from 0.9 V over -40 to 85 C |
| 3000088 | 32 | 32 | 0.90082 | 0.90082 | +0.82 | 0.460 | none |
| 3000089 | 32 | 31 | 0.90511 | 0.90165 | +1.65 | 0.521 | none |
| 3000090 | 31 | 31 | 0.90211 | 0.89867 | -1.33 | 0.176 | none |
| 3000091 | 31 | 34 | 0.89332 | 0.90021 | +0.21 | 0.450 | none |
| 3000092 | 32 | 30 | 0.90688 | 0.89999 | -0.01 | 0.435 | none |
| 3000093 | 31 | 33 | 0.89818 | 0.90163 | +1.63 | 0.549 | none |
| 3000094 | 33 | 25 | 0.92309 | 0.89899 | -1.01 | 0.797 | 0.797% from 0.9 V over -40 to 85 C |
| 3000095 | 30 | 29 | 0.90988 | 0.89956 | -0.44 | 0.318 | none |
| 3000096 | 31 | 31 | 0.90241 | 0.89897 | -1.03 | 0.222 | none |
| 3000097 | 31 | 37 | 0.88179 | 0.89900 | -1.00 | 0.296 | none |
| 3000098 | 31 | 34 | 0.89366 | 0.90055 | +0.55 | 0.534 | none |
| 3000099 | 29 | 33 | 0.89612 | 0.89957 | -0.43 | 0.421 | none |
| 3000100 | 31 | 28 | 0.91463 | 0.90082 | +0.82 | 0.458 | none |
