# Crossing runs

The short benches of iglrefcal are run here, outside CI, at the crossings of process, supply and temperature that the specification's ranges allow. Each row's verdict names the netlist it was judged on. Beside each figure stand the same bench's figures at tt, slow and fast, and a figure is marked as moved far when it lies more than 2 times the spread of those three values outside their range.

This file is written by tools/crossings.py (`make crossings`), last run on 2026-12-25. Each corner is one call of `signoff sim crossings/iglrefcal_crossings.toml loop psrr tc dac overdrive corestart coreloop --corner CORNER --samples 0 -j 3 --out build/crossings/CORNER`. A bench that the configuration lacks is left out of the call and listed as a failed run.

Schematic of iglrefcal_amp, iglrefcal_dac, iglrefcal_divider, sky130_fd_sc_hd__inv_1, as the closing line of signoff sim puts it. A cell that it does not name there, such as a drawn iglrefcal_core, is simulated from its extracted layout.

## Corners

| Corner | Process, supply, temperature, passives |
|---|---|
| ss_m40_2v0 | ss, 2 V, -40 C, res and cap high |
| ff_85_1v6 | ff, 1.6 V, 85 C, res and cap low |
| ss_85_1v6 | ss, 1.6 V, 85 C, res and cap high |
| ss_85_2v0 | ss, 2 V, 85 C, res and cap high |
| ff_m40_1v6 | ff, 1.6 V, -40 C, res and cap low |
| ff_m40_2v0 | ff, 2 V, -40 C, res and cap low |
| ss_m40_1v6_rclow | ss, 1.6 V, -40 C, res and cap low |
| ss_m40_2v0_rclow | ss, 2 V, -40 C, res and cap low |
| ff_85_1v6_rchigh | ff, 1.6 V, 85 C, res and cap high |
| ff_85_2v0_rchigh | ff, 2 V, 85 C, res and cap high |

## Missed rows

None.

## Failed runs

None.

## Figures that moved far

- dac.trim_range_mv at ss_m40_2v0: 17.309 against 18.503, 18.99, 18.573 at tt, slow and fast
- dac.trim_low_mv at ss_m40_2v0: 17.309 against 18.503, 18.99, 18.573 at tt, slow and fast
- dac.offset_code0_mv at ss_m40_2v0: -17.032 against -18.21, -18.685, -18.281 at tt, slow and fast
- loop.t0_db at ss_85_1v6: 60.314 against 63.79, 63.111, 62.682 at tt, slow and fast
- loop.a_normal_db at ss_85_1v6: 65.965 against 69.441, 68.762, 68.333 at tt, slow and fast
- loop.a_cal_db at ss_85_1v6: 64.428 against 69.849, 70.522, 68.712 at tt, slow and fast
- loop.a0_db at ss_85_1v6: 64.428 against 69.441, 68.762, 68.333 at tt, slow and fast
- loop.a_cal_db at ss_85_2v0: 63.601 against 69.849, 70.522, 68.712 at tt, slow and fast
- loop.a0_db at ss_85_2v0: 63.601 against 69.441, 68.762, 68.333 at tt, slow and fast
- psrr.psrr_db at ss_85_2v0: 80.324 against 52.401, 47.933, 54.278 at tt, slow and fast
- dac.trim_range_mv at ss_85_2v0: 17.2 against 18.503, 18.99, 18.573 at tt, slow and fast
- dac.trim_low_mv at ss_85_2v0: 17.2 against 18.503, 18.99, 18.573 at tt, slow and fast
- dac.offset_code0_mv at ss_85_2v0: -16.929 against -18.21, -18.685, -18.281 at tt, slow and fast
- loop.t0_db at ff_m40_2v0: 66.791 against 63.79, 63.111, 62.682 at tt, slow and fast
- loop.a_normal_db at ff_m40_2v0: 72.442 against 69.441, 68.762, 68.333 at tt, slow and fast
- loop.a0_db at ff_m40_2v0: 72.305 against 69.441, 68.762, 68.333 at tt, slow and fast
- overdrive.shift_low at ff_m40_2v0: 1.0967e-05 against -0.00022292, -0.00017622, -0.00026829 at tt, slow and fast
- loop.t0_db at ss_m40_1v6_rclow: 66.689 against 63.79, 63.111, 62.682 at tt, slow and fast
- loop.a_normal_db at ss_m40_1v6_rclow: 72.34 against 69.441, 68.762, 68.333 at tt, slow and fast
- loop.a0_db at ss_m40_1v6_rclow: 72.34 against 69.441, 68.762, 68.333 at tt, slow and fast
- loop.crossover_hz (vdd=1.6) at ss_m40_1v6_rclow: 4.4661e+05 against 3.2034e+05, 3.083e+05, 3.5047e+05 at tt, slow and fast
- tc.vcore_min at ss_m40_1v6_rclow: 0.48546 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at ss_m40_1v6_rclow: 0.9316 against 0.90401, 0.9073, 0.90253 at tt, slow and fast
- tc.vref_max at ss_m40_1v6_rclow: 0.9394 against 0.90698, 0.90966, 0.90745 at tt, slow and fast
- tc.vref_27c_v at ss_m40_1v6_rclow: 0.93343 against 0.90408, 0.90738, 0.90287 at tt, slow and fast
- dac.trim_range_mv at ss_m40_1v6_rclow: 20.329 against 18.503, 18.99, 18.573 at tt, slow and fast
- dac.trim_low_mv at ss_m40_1v6_rclow: 20.329 against 18.503, 18.99, 18.573 at tt, slow and fast
- dac.step_mv at ss_m40_1v6_rclow: 0.64724 against 0.58377, 0.60352, 0.582 at tt, slow and fast
- dac.offset_code0_mv at ss_m40_1v6_rclow: -20.003 against -18.21, -18.685, -18.281 at tt, slow and fast
- overdrive.shift_low at ss_m40_1v6_rclow: 3.8823e-05 against -0.00022292, -0.00017622, -0.00026829 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at ss_m40_1v6_rclow: 0.48567 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at ss_m40_1v6_rclow: 0.48567 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at ss_m40_1v6_rclow: 0.48567 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- loop.t0_db at ss_m40_2v0_rclow: 67.244 against 63.79, 63.111, 62.682 at tt, slow and fast
- loop.a_normal_db at ss_m40_2v0_rclow: 72.895 against 69.441, 68.762, 68.333 at tt, slow and fast
- loop.a0_db at ss_m40_2v0_rclow: 72.895 against 69.441, 68.762, 68.333 at tt, slow and fast
- loop.crossover_hz (vdd=1.6) at ss_m40_2v0_rclow: 4.4661e+05 against 3.2034e+05, 3.083e+05, 3.5047e+05 at tt, slow and fast
- tc.vcore_min at ss_m40_2v0_rclow: 0.48606 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at ss_m40_2v0_rclow: 0.9327 against 0.90401, 0.9073, 0.90253 at tt, slow and fast
- tc.vref_max at ss_m40_2v0_rclow: 0.94029 against 0.90698, 0.90966, 0.90745 at tt, slow and fast
- tc.vref_27c_v at ss_m40_2v0_rclow: 0.93441 against 0.90408, 0.90738, 0.90287 at tt, slow and fast
- overdrive.shift_low at ss_m40_2v0_rclow: 6.2531e-05 against -0.00022292, -0.00017622, -0.00026829 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at ss_m40_2v0_rclow: 0.48631 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at ss_m40_2v0_rclow: 0.48631 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at ss_m40_2v0_rclow: 0.48631 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- loop.t0_db at ff_85_1v6_rchigh: 57.885 against 63.79, 63.111, 62.682 at tt, slow and fast
- loop.a_normal_db at ff_85_1v6_rchigh: 63.536 against 69.441, 68.762, 68.333 at tt, slow and fast
- loop.a_cal_db at ff_85_1v6_rchigh: 63.83 against 69.849, 70.522, 68.712 at tt, slow and fast
- loop.a0_db at ff_85_1v6_rchigh: 63.536 against 69.441, 68.762, 68.333 at tt, slow and fast
- tc.vcore_min at ff_85_1v6_rchigh: 0.4572 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at ff_85_1v6_rchigh: 0.877 against 0.90401, 0.9073, 0.90253 at tt, slow and fast
- tc.vref_max at ff_85_1v6_rchigh: 0.8832 against 0.90698, 0.90966, 0.90745 at tt, slow and fast
- tc.vref_27c_v at ff_85_1v6_rchigh: 0.87721 against 0.90408, 0.90738, 0.90287 at tt, slow and fast
- overdrive.shift_low at ff_85_1v6_rchigh: -0.00054152 against -0.00022292, -0.00017622, -0.00026829 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at ff_85_1v6_rchigh: 0.45804 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at ff_85_1v6_rchigh: 0.45804 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at ff_85_1v6_rchigh: 0.45804 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- loop.t0_db at ff_85_2v0_rchigh: 59.413 against 63.79, 63.111, 62.682 at tt, slow and fast
- loop.a_normal_db at ff_85_2v0_rchigh: 65.064 against 69.441, 68.762, 68.333 at tt, slow and fast
- loop.a_cal_db at ff_85_2v0_rchigh: 64.042 against 69.849, 70.522, 68.712 at tt, slow and fast
- loop.a0_db at ff_85_2v0_rchigh: 64.042 against 69.441, 68.762, 68.333 at tt, slow and fast
- psrr.psrr_db at ff_85_2v0_rchigh: 34.344 against 52.401, 47.933, 54.278 at tt, slow and fast
- tc.vcore_min at ff_85_2v0_rchigh: 0.4577 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at ff_85_2v0_rchigh: 0.87791 against 0.90401, 0.9073, 0.90253 at tt, slow and fast
- tc.vref_max at ff_85_2v0_rchigh: 0.8843 against 0.90698, 0.90966, 0.90745 at tt, slow and fast
- tc.vref_27c_v at ff_85_2v0_rchigh: 0.8782 against 0.90408, 0.90738, 0.90287 at tt, slow and fast
- dac.trim_range_mv at ff_85_2v0_rchigh: 16.878 against 18.503, 18.99, 18.573 at tt, slow and fast
- dac.trim_low_mv at ff_85_2v0_rchigh: 16.878 against 18.503, 18.99, 18.573 at tt, slow and fast
- dac.step_mv at ff_85_2v0_rchigh: 0.5275 against 0.58377, 0.60352, 0.582 at tt, slow and fast
- dac.offset_code0_mv at ff_85_2v0_rchigh: -16.613 against -18.21, -18.685, -18.281 at tt, slow and fast
- overdrive.shift_low at ff_85_2v0_rchigh: -0.00048378 against -0.00022292, -0.00017622, -0.00026829 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at ff_85_2v0_rchigh: 0.45801 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at ff_85_2v0_rchigh: 0.45801 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at ff_85_2v0_rchigh: 0.45801 against 0.47125, 0.474, 0.47313 at tt, slow and fast

## Cases

### loop at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 78.319 | 68.629 | 76.227 | 62.195 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 3.4579e+05 | 3.355e+05 | 3.083e+05 | 3.7706e+05 | none | no |
| t0_db | 64.078 | 63.79 | 63.111 | 62.682 | none | no |
| beta | 0.52174 | 0.52174 | 0.52174 | 0.52174 | none | no |
| a_normal_db | 69.728 | 69.441 | 68.762 | 68.333 | none | no |
| trip_v | 0.84544 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 58.761 | 59.747 | 53.455 | 67.242 | none | no |
| a_cal_db | 69.769 | 69.849 | 70.522 | 68.712 | none | no |
| a0_db | 69.728 | 69.441 | 68.762 | 68.333 | open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vdd=1.6) | 76.227 | 67.662 | 76.227 | 60.917 | none | no |
| crossover_hz (vdd=1.6) | 3.083e+05 | 3.2034e+05 | 3.083e+05 | 3.5047e+05 | none | no |
| t0_db (vdd=1.6) | 63.111 | 63.215 | 63.111 | 61.174 | none | no |
| beta (vdd=1.6) | 0.52174 | 0.52174 | 0.52174 | 0.52174 | none | no |
| a_normal_db (vdd=1.6) | 68.762 | 68.866 | 68.762 | 66.825 | none | no |
| trip_v (vdd=1.6) | 0.66717 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 53.455 | 57.409 | 53.455 | 62.911 | none | no |
| a_cal_db (vdd=1.6) | 70.522 | 69.432 | 70.522 | 66.573 | none | no |
| a0_db (vdd=1.6) | 68.762 | 68.866 | 68.762 | 66.573 | open_loop_gain_low_supply, at least 60: met on the schematic | no |

### psrr at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 50.962 | 52.401 | 47.933 | 54.278 | psrr_dc, at least 26: met on the schematic | no |

### tc at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.4735 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min | 0.9084 | 0.90401 | 0.9073 | 0.90253 | none | no |
| vref_max | 0.91084 | 0.90698 | 0.90966 | 0.90745 | none | no |
| tc_ppm | 21.454 | 26.326 | 20.755 | 43.542 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.90845 | 0.90408 | 0.90738 | 0.90287 | none | no |

### dac at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 17.309 | 18.503 | 18.99 | 18.573 | trim_range, at least 16: met on the schematic | yes, 2.5 spreads outside |
| trim_low_mv | 17.309 | 18.503 | 18.99 | 18.573 | none | yes, 2.5 spreads outside |
| trim_high_mv | 17.906 | 18.862 | 19.645 | 18.677 | none | no |
| step_mv | 0.55012 | 0.58377 | 0.60352 | 0.582 | none | no |
| offset_code0_mv | -17.032 | -18.21 | -18.685 | -18.281 | none | yes, 2.5 spreads outside |
| offset_code63_mv | 17.626 | 18.567 | 19.337 | 18.385 | none | no |

### overdrive at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.4544e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.84544 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.00013285 | -0.00022292 | -0.00017622 | -0.00026829 | none | no |
| shift_high | 0.0012175 | 0.0011052 | 0.0013085 | 0.00091146 | none | no |
| balance_time | 0.000993 | 0.00099621 | 0.00099226 | 0.0010008 | none | no |
| recovery_fall_us | 1.1871 | 0.93643 | 1.5699 | 0.45845 | none | no |
| recovery_rise_us | 1.0745 | 0.75497 | 0.99914 | 0.65639 | none | no |
| recovery_us | 1.1871 | 0.93643 | 1.5699 | 0.65639 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.47468 | 0.47125 | 0.474 | 0.47313 | none | no |
| start_us (ramp=1e-05) | 9.3375 | 6.7875 | 11.6 | 3.7375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.47468 | 0.47125 | 0.474 | 0.47313 | none | no |

### coreloop at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 86.106 | 85.033 | 86.221 | 83.464 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.6214e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.775 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.47468 | 0.47125 | 0.474 | 0.47313 | none | no |

### loop at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 60.917 | 68.629 | 76.227 | 62.195 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 3.5047e+05 | 3.355e+05 | 3.083e+05 | 3.7706e+05 | none | no |
| t0_db | 61.174 | 63.79 | 63.111 | 62.682 | none | no |
| beta | 0.52174 | 0.52174 | 0.52174 | 0.52174 | none | no |
| a_normal_db | 66.825 | 69.441 | 68.762 | 68.333 | none | no |
| trip_v | 0.75319 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 62.911 | 59.747 | 53.455 | 67.242 | none | no |
| a_cal_db | 66.573 | 69.849 | 70.522 | 68.712 | none | no |
| a0_db | 66.573 | 69.441 | 68.762 | 68.333 | open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vdd=1.6) | 60.917 | 67.662 | 76.227 | 60.917 | none | no |
| crossover_hz (vdd=1.6) | 3.5047e+05 | 3.2034e+05 | 3.083e+05 | 3.5047e+05 | none | no |
| t0_db (vdd=1.6) | 61.174 | 63.215 | 63.111 | 61.174 | none | no |
| beta (vdd=1.6) | 0.52174 | 0.52174 | 0.52174 | 0.52174 | none | no |
| a_normal_db (vdd=1.6) | 66.825 | 68.866 | 68.762 | 66.825 | none | no |
| trip_v (vdd=1.6) | 0.75319 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 62.911 | 57.409 | 53.455 | 62.911 | none | no |
| a_cal_db (vdd=1.6) | 66.573 | 69.432 | 70.522 | 66.573 | none | no |
| a0_db (vdd=1.6) | 66.573 | 68.866 | 68.762 | 66.573 | open_loop_gain_low_supply, at least 60: met on the schematic | no |

### psrr at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 52.197 | 52.401 | 47.933 | 54.278 | psrr_dc, at least 26: met on the schematic | no |

### tc at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.4699 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min | 0.90163 | 0.90401 | 0.9073 | 0.90253 | none | no |
| vref_max | 0.90676 | 0.90698 | 0.90966 | 0.90745 | none | no |
| tc_ppm | 45.427 | 26.326 | 20.755 | 43.542 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.90198 | 0.90408 | 0.90738 | 0.90287 | none | no |

### dac at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 19.843 | 18.503 | 18.99 | 18.573 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 19.843 | 18.503 | 18.99 | 18.573 | none | no |
| trim_high_mv | 19.931 | 18.862 | 19.645 | 18.677 | none | no |
| step_mv | 0.62142 | 0.58377 | 0.60352 | 0.582 | none | no |
| offset_code0_mv | -19.531 | -18.21 | -18.685 | -18.281 | none | no |
| offset_code63_mv | 19.618 | 18.567 | 19.337 | 18.385 | none | no |

### overdrive at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 9.4149e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.75319 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.00030681 | -0.00022292 | -0.00017622 | -0.00026829 | none | no |
| shift_high | 0.00095436 | 0.0011052 | 0.0013085 | 0.00091146 | none | no |
| balance_time | 0.00099938 | 0.00099621 | 0.00099226 | 0.0010008 | none | no |
| recovery_fall_us | 0.73785 | 0.93643 | 1.5699 | 0.45845 | none | no |
| recovery_rise_us | 0.52118 | 0.75497 | 0.99914 | 0.65639 | none | no |
| recovery_us | 0.73785 | 0.93643 | 1.5699 | 0.65639 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.47276 | 0.47125 | 0.474 | 0.47313 | none | no |
| start_us (ramp=1e-05) | 5.5625 | 6.7875 | 11.6 | 3.7375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.47276 | 0.47125 | 0.474 | 0.47313 | none | no |

### coreloop at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 83.737 | 85.033 | 86.221 | 83.464 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 8.3609e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.84 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.47276 | 0.47125 | 0.474 | 0.47313 | none | no |

### loop at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 66.954 | 68.629 | 76.227 | 62.195 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.5998e+05 | 3.355e+05 | 3.083e+05 | 3.7706e+05 | none | no |
| t0_db | 60.314 | 63.79 | 63.111 | 62.682 | none | yes, 2.1 spreads outside |
| beta | 0.52174 | 0.52174 | 0.52174 | 0.52174 | none | no |
| a_normal_db | 65.965 | 69.441 | 68.762 | 68.333 | none | yes, 2.1 spreads outside |
| trip_v | 0.72614 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 52.87 | 59.747 | 53.455 | 67.242 | none | no |
| a_cal_db | 64.428 | 69.849 | 70.522 | 68.712 | none | yes, 2.4 spreads outside |
| a0_db | 64.428 | 69.441 | 68.762 | 68.333 | open_loop_gain, at least 60: met on the schematic | yes, 3.5 spreads outside |
| pm_deg (vdd=1.6) | 66.954 | 67.662 | 76.227 | 60.917 | none | no |
| crossover_hz (vdd=1.6) | 2.5998e+05 | 3.2034e+05 | 3.083e+05 | 3.5047e+05 | none | no |
| t0_db (vdd=1.6) | 60.314 | 63.215 | 63.111 | 61.174 | none | no |
| beta (vdd=1.6) | 0.52174 | 0.52174 | 0.52174 | 0.52174 | none | no |
| a_normal_db (vdd=1.6) | 65.965 | 68.866 | 68.762 | 66.825 | none | no |
| trip_v (vdd=1.6) | 0.72614 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 52.87 | 57.409 | 53.455 | 62.911 | none | no |
| a_cal_db (vdd=1.6) | 64.428 | 69.432 | 70.522 | 66.573 | none | no |
| a0_db (vdd=1.6) | 64.428 | 68.866 | 68.762 | 66.573 | open_loop_gain_low_supply, at least 60: met on the schematic | no |

### psrr at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 51.214 | 52.401 | 47.933 | 54.278 | psrr_dc, at least 26: met on the schematic | no |

### tc at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.47291 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min | 0.9073 | 0.90401 | 0.9073 | 0.90253 | none | no |
| vref_max | 0.90966 | 0.90698 | 0.90966 | 0.90745 | none | no |
| tc_ppm | 20.755 | 26.326 | 20.755 | 43.542 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.90738 | 0.90408 | 0.90738 | 0.90287 | none | no |

### dac at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 18.284 | 18.503 | 18.99 | 18.573 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 18.284 | 18.503 | 18.99 | 18.573 | none | no |
| trim_high_mv | 18.385 | 18.862 | 19.645 | 18.677 | none | no |
| step_mv | 0.5729 | 0.58377 | 0.60352 | 0.582 | none | no |
| offset_code0_mv | -17.997 | -18.21 | -18.685 | -18.281 | none | no |
| offset_code63_mv | 18.096 | 18.567 | 19.337 | 18.385 | none | no |

### overdrive at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 9.0767e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.72614 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.00044471 | -0.00022292 | -0.00017622 | -0.00026829 | none | no |
| shift_high | 0.0010569 | 0.0011052 | 0.0013085 | 0.00091146 | none | no |
| balance_time | 0.0010008 | 0.00099621 | 0.00099226 | 0.0010008 | none | no |
| recovery_fall_us | 2.1817 | 0.93643 | 1.5699 | 0.45845 | none | no |
| recovery_rise_us | 0.87022 | 0.75497 | 0.99914 | 0.65639 | none | no |
| recovery_us | 2.1817 | 0.93643 | 1.5699 | 0.65639 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.4743 | 0.47125 | 0.474 | 0.47313 | none | no |
| start_us (ramp=1e-05) | 8.9875 | 6.7875 | 11.6 | 3.7375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.4743 | 0.47125 | 0.474 | 0.47313 | none | no |

### coreloop at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 85.077 | 85.033 | 86.221 | 83.464 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.1393e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.331 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.4743 | 0.47125 | 0.474 | 0.47313 | none | no |

### loop at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 68.557 | 68.629 | 76.227 | 62.195 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.8078e+05 | 3.355e+05 | 3.083e+05 | 3.7706e+05 | none | no |
| t0_db | 61.423 | 63.79 | 63.111 | 62.682 | none | no |
| beta | 0.52174 | 0.52174 | 0.52174 | 0.52174 | none | no |
| a_normal_db | 67.074 | 69.441 | 68.762 | 68.333 | none | no |
| trip_v | 0.89073 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 56.269 | 59.747 | 53.455 | 67.242 | none | no |
| a_cal_db | 63.601 | 69.849 | 70.522 | 68.712 | none | yes, 2.8 spreads outside |
| a0_db | 63.601 | 69.441 | 68.762 | 68.333 | open_loop_gain, at least 60: met on the schematic | yes, 4.3 spreads outside |
| pm_deg (vdd=1.6) | 66.954 | 67.662 | 76.227 | 60.917 | none | no |
| crossover_hz (vdd=1.6) | 2.5998e+05 | 3.2034e+05 | 3.083e+05 | 3.5047e+05 | none | no |
| t0_db (vdd=1.6) | 60.314 | 63.215 | 63.111 | 61.174 | none | no |
| beta (vdd=1.6) | 0.52174 | 0.52174 | 0.52174 | 0.52174 | none | no |
| a_normal_db (vdd=1.6) | 65.965 | 68.866 | 68.762 | 66.825 | none | no |
| trip_v (vdd=1.6) | 0.72614 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 52.87 | 57.409 | 53.455 | 62.911 | none | no |
| a_cal_db (vdd=1.6) | 64.428 | 69.432 | 70.522 | 66.573 | none | no |
| a0_db (vdd=1.6) | 64.428 | 68.866 | 68.762 | 66.573 | open_loop_gain_low_supply, at least 60: met on the schematic | no |

### psrr at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 80.324 | 52.401 | 47.933 | 54.278 | psrr_dc, at least 26: met on the schematic | yes, 4.1 spreads outside |

### tc at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.4735 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min | 0.9084 | 0.90401 | 0.9073 | 0.90253 | none | no |
| vref_max | 0.91084 | 0.90698 | 0.90966 | 0.90745 | none | no |
| tc_ppm | 21.454 | 26.326 | 20.755 | 43.542 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.90845 | 0.90408 | 0.90738 | 0.90287 | none | no |

### dac at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 17.2 | 18.503 | 18.99 | 18.573 | trim_range, at least 16: met on the schematic | yes, 2.7 spreads outside |
| trim_low_mv | 17.2 | 18.503 | 18.99 | 18.573 | none | yes, 2.7 spreads outside |
| trim_high_mv | 17.3 | 18.862 | 19.645 | 18.677 | none | no |
| step_mv | 0.53901 | 0.58377 | 0.60352 | 0.582 | none | no |
| offset_code0_mv | -16.929 | -18.21 | -18.685 | -18.281 | none | yes, 2.7 spreads outside |
| offset_code63_mv | 17.029 | 18.567 | 19.337 | 18.385 | none | no |

### overdrive at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.9073e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.89073 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.00040435 | -0.00022292 | -0.00017622 | -0.00026829 | none | no |
| shift_high | 0.0010064 | 0.0011052 | 0.0013085 | 0.00091146 | none | no |
| balance_time | 0.0010029 | 0.00099621 | 0.00099226 | 0.0010008 | none | no |
| recovery_fall_us | 1.1212 | 0.93643 | 1.5699 | 0.45845 | none | no |
| recovery_rise_us | 1.0455 | 0.75497 | 0.99914 | 0.65639 | none | no |
| recovery_us | 1.1212 | 0.93643 | 1.5699 | 0.65639 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.47476 | 0.47125 | 0.474 | 0.47313 | none | no |
| start_us (ramp=1e-05) | 6.6875 | 6.7875 | 11.6 | 3.7375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.47476 | 0.47125 | 0.474 | 0.47313 | none | no |

### coreloop at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.861 | 85.033 | 86.221 | 83.464 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.1884e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.714 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.47476 | 0.47125 | 0.474 | 0.47313 | none | no |

### loop at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 68.282 | 68.629 | 76.227 | 62.195 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 4.1713e+05 | 3.355e+05 | 3.083e+05 | 3.7706e+05 | none | no |
| t0_db | 65.754 | 63.79 | 63.111 | 62.682 | none | no |
| beta | 0.52174 | 0.52174 | 0.52174 | 0.52174 | none | no |
| a_normal_db | 71.405 | 69.441 | 68.762 | 68.333 | none | no |
| trip_v | 0.69568 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 65.469 | 59.747 | 53.455 | 67.242 | none | no |
| a_cal_db | 71.571 | 69.849 | 70.522 | 68.712 | none | no |
| a0_db | 71.405 | 69.441 | 68.762 | 68.333 | open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vdd=1.6) | 68.282 | 67.662 | 76.227 | 60.917 | none | no |
| crossover_hz (vdd=1.6) | 4.1713e+05 | 3.2034e+05 | 3.083e+05 | 3.5047e+05 | none | no |
| t0_db (vdd=1.6) | 65.754 | 63.215 | 63.111 | 61.174 | none | no |
| beta (vdd=1.6) | 0.52174 | 0.52174 | 0.52174 | 0.52174 | none | no |
| a_normal_db (vdd=1.6) | 71.405 | 68.866 | 68.762 | 66.825 | none | no |
| trip_v (vdd=1.6) | 0.69568 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 65.469 | 57.409 | 53.455 | 62.911 | none | no |
| a_cal_db (vdd=1.6) | 71.571 | 69.432 | 70.522 | 66.573 | none | no |
| a0_db (vdd=1.6) | 71.405 | 68.866 | 68.762 | 66.573 | open_loop_gain_low_supply, at least 60: met on the schematic | no |

### psrr at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 50.255 | 52.401 | 47.933 | 54.278 | psrr_dc, at least 26: met on the schematic | no |

### tc at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.4699 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min | 0.90163 | 0.90401 | 0.9073 | 0.90253 | none | no |
| vref_max | 0.90676 | 0.90698 | 0.90966 | 0.90745 | none | no |
| tc_ppm | 45.427 | 26.326 | 20.755 | 43.542 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.90198 | 0.90408 | 0.90738 | 0.90287 | none | no |

### dac at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 19.95 | 18.503 | 18.99 | 18.573 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 19.95 | 18.503 | 18.99 | 18.573 | none | no |
| trim_high_mv | 20.629 | 18.862 | 19.645 | 18.677 | none | no |
| step_mv | 0.63395 | 0.58377 | 0.60352 | 0.582 | none | no |
| offset_code0_mv | -19.631 | -18.21 | -18.685 | -18.281 | none | no |
| offset_code63_mv | 20.307 | 18.567 | 19.337 | 18.385 | none | no |

### overdrive at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.696e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.69568 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -5.529e-06 | -0.00022292 | -0.00017622 | -0.00026829 | none | no |
| shift_high | 0.001206 | 0.0011052 | 0.0013085 | 0.00091146 | none | no |
| balance_time | 0.00099047 | 0.00099621 | 0.00099226 | 0.0010008 | none | no |
| recovery_fall_us | 1.0382 | 0.93643 | 1.5699 | 0.45845 | none | no |
| recovery_rise_us | 0.48383 | 0.75497 | 0.99914 | 0.65639 | none | no |
| recovery_us | 1.0382 | 0.93643 | 1.5699 | 0.65639 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.47116 | 0.47125 | 0.474 | 0.47313 | none | no |
| start_us (ramp=1e-05) | 7.2625 | 6.7875 | 11.6 | 3.7375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.47116 | 0.47125 | 0.474 | 0.47313 | none | no |

### coreloop at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 85.029 | 85.033 | 86.221 | 83.464 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 9.045e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.325 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.47116 | 0.47125 | 0.474 | 0.47313 | none | no |

### loop at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 70.473 | 68.629 | 76.227 | 62.195 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 4.6538e+05 | 3.355e+05 | 3.083e+05 | 3.7706e+05 | none | no |
| t0_db | 66.791 | 63.79 | 63.111 | 62.682 | none | yes, 2.7 spreads outside |
| beta | 0.52174 | 0.52174 | 0.52174 | 0.52174 | none | no |
| a_normal_db | 72.442 | 69.441 | 68.762 | 68.333 | none | yes, 2.7 spreads outside |
| trip_v | 0.85875 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 72.043 | 59.747 | 53.455 | 67.242 | none | no |
| a_cal_db | 72.305 | 69.849 | 70.522 | 68.712 | none | no |
| a0_db | 72.305 | 69.441 | 68.762 | 68.333 | open_loop_gain, at least 60: met on the schematic | yes, 2.6 spreads outside |
| pm_deg (vdd=1.6) | 68.282 | 67.662 | 76.227 | 60.917 | none | no |
| crossover_hz (vdd=1.6) | 4.1713e+05 | 3.2034e+05 | 3.083e+05 | 3.5047e+05 | none | no |
| t0_db (vdd=1.6) | 65.754 | 63.215 | 63.111 | 61.174 | none | no |
| beta (vdd=1.6) | 0.52174 | 0.52174 | 0.52174 | 0.52174 | none | no |
| a_normal_db (vdd=1.6) | 71.405 | 68.866 | 68.762 | 66.825 | none | no |
| trip_v (vdd=1.6) | 0.69568 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 65.469 | 57.409 | 53.455 | 62.911 | none | no |
| a_cal_db (vdd=1.6) | 71.571 | 69.432 | 70.522 | 66.573 | none | no |
| a0_db (vdd=1.6) | 71.405 | 68.866 | 68.762 | 66.573 | open_loop_gain_low_supply, at least 60: met on the schematic | no |

### psrr at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 52.979 | 52.401 | 47.933 | 54.278 | psrr_dc, at least 26: met on the schematic | no |

### tc at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.4704 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min | 0.90253 | 0.90401 | 0.9073 | 0.90253 | none | no |
| vref_max | 0.90745 | 0.90698 | 0.90966 | 0.90745 | none | no |
| tc_ppm | 43.542 | 26.326 | 20.755 | 43.542 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.90287 | 0.90408 | 0.90738 | 0.90287 | none | no |

### dac at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 18.159 | 18.503 | 18.99 | 18.573 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 18.159 | 18.503 | 18.99 | 18.573 | none | no |
| trim_high_mv | 18.774 | 18.862 | 19.645 | 18.677 | none | no |
| step_mv | 0.57698 | 0.58377 | 0.60352 | 0.582 | none | no |
| offset_code0_mv | -17.868 | -18.21 | -18.685 | -18.281 | none | no |
| offset_code63_mv | 18.482 | 18.567 | 19.337 | 18.385 | none | no |

### overdrive at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.5875e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.85875 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | 1.0967e-05 | -0.00022292 | -0.00017622 | -0.00026829 | none | yes, 2.0 spreads outside |
| shift_high | 0.0011117 | 0.0011052 | 0.0013085 | 0.00091146 | none | no |
| balance_time | 0.00099129 | 0.00099621 | 0.00099226 | 0.0010008 | none | no |
| recovery_fall_us | 0.72426 | 0.93643 | 1.5699 | 0.45845 | none | no |
| recovery_rise_us | 0.58751 | 0.75497 | 0.99914 | 0.65639 | none | no |
| recovery_us | 0.72426 | 0.93643 | 1.5699 | 0.65639 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.47171 | 0.47125 | 0.474 | 0.47313 | none | no |
| start_us (ramp=1e-05) | 4.9125 | 6.7875 | 11.6 | 3.7375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.47171 | 0.47125 | 0.474 | 0.47313 | none | no |

### coreloop at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.923 | 85.033 | 86.221 | 83.464 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 9.1703e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 44.261 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.47171 | 0.47125 | 0.474 | 0.47313 | none | no |

### loop at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 70.251 | 68.629 | 76.227 | 62.195 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 4.4661e+05 | 3.355e+05 | 3.083e+05 | 3.7706e+05 | none | no |
| t0_db | 66.689 | 63.79 | 63.111 | 62.682 | none | yes, 2.6 spreads outside |
| beta | 0.52174 | 0.52174 | 0.52174 | 0.52174 | none | no |
| a_normal_db | 72.34 | 69.441 | 68.762 | 68.333 | none | yes, 2.6 spreads outside |
| trip_v | 0.66713 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 67.829 | 59.747 | 53.455 | 67.242 | none | no |
| a_cal_db | 73.095 | 69.849 | 70.522 | 68.712 | none | no |
| a0_db | 72.34 | 69.441 | 68.762 | 68.333 | open_loop_gain, at least 60: met on the schematic | yes, 2.6 spreads outside |
| pm_deg (vdd=1.6) | 70.251 | 67.662 | 76.227 | 60.917 | none | no |
| crossover_hz (vdd=1.6) | 4.4661e+05 | 3.2034e+05 | 3.083e+05 | 3.5047e+05 | none | yes, 2.3 spreads outside |
| t0_db (vdd=1.6) | 66.689 | 63.215 | 63.111 | 61.174 | none | no |
| beta (vdd=1.6) | 0.52174 | 0.52174 | 0.52174 | 0.52174 | none | no |
| a_normal_db (vdd=1.6) | 72.34 | 68.866 | 68.762 | 66.825 | none | no |
| trip_v (vdd=1.6) | 0.66713 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 67.829 | 57.409 | 53.455 | 62.911 | none | no |
| a_cal_db (vdd=1.6) | 73.095 | 69.432 | 70.522 | 66.573 | none | no |
| a0_db (vdd=1.6) | 72.34 | 68.866 | 68.762 | 66.573 | open_loop_gain_low_supply, at least 60: met on the schematic | no |

### psrr at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 47.398 | 52.401 | 47.933 | 54.278 | psrr_dc, at least 26: met on the schematic | no |

### tc at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.48546 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.0 spreads outside |
| vref_min | 0.9316 | 0.90401 | 0.9073 | 0.90253 | none | yes, 5.1 spreads outside |
| vref_max | 0.9394 | 0.90698 | 0.90966 | 0.90745 | none | yes, 11.1 spreads outside |
| tc_ppm | 66.769 | 26.326 | 20.755 | 43.542 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.93343 | 0.90408 | 0.90738 | 0.90287 | none | yes, 5.8 spreads outside |

### dac at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 20.329 | 18.503 | 18.99 | 18.573 | trim_range, at least 16: met on the schematic | yes, 2.7 spreads outside |
| trim_low_mv | 20.329 | 18.503 | 18.99 | 18.573 | none | yes, 2.7 spreads outside |
| trim_high_mv | 21.104 | 18.862 | 19.645 | 18.677 | none | no |
| step_mv | 0.64724 | 0.58377 | 0.60352 | 0.582 | none | yes, 2.0 spreads outside |
| offset_code0_mv | -20.003 | -18.21 | -18.685 | -18.281 | none | yes, 2.8 spreads outside |
| offset_code63_mv | 20.773 | 18.567 | 19.337 | 18.385 | none | no |

### overdrive at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.3391e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.66713 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | 3.8823e-05 | -0.00022292 | -0.00017622 | -0.00026829 | none | yes, 2.3 spreads outside |
| shift_high | 0.001208 | 0.0011052 | 0.0013085 | 0.00091146 | none | no |
| balance_time | 0.00098929 | 0.00099621 | 0.00099226 | 0.0010008 | none | no |
| recovery_fall_us | 1.2343 | 0.93643 | 1.5699 | 0.45845 | none | no |
| recovery_rise_us | 0.83935 | 0.75497 | 0.99914 | 0.65639 | none | no |
| recovery_us | 1.2343 | 0.93643 | 1.5699 | 0.65639 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.48567 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.2 spreads outside |
| start_us (ramp=1e-05) | 8.3875 | 6.7875 | 11.6 | 3.7375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.48567 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.2 spreads outside |

### coreloop at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 85.218 | 85.033 | 86.221 | 83.464 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 9.2412e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 42.278 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.48567 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.2 spreads outside |

### loop at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 72.158 | 68.629 | 76.227 | 62.195 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 4.9938e+05 | 3.355e+05 | 3.083e+05 | 3.7706e+05 | none | no |
| t0_db | 67.244 | 63.79 | 63.111 | 62.682 | none | yes, 3.1 spreads outside |
| beta | 0.52174 | 0.52174 | 0.52174 | 0.52174 | none | no |
| a_normal_db | 72.895 | 69.441 | 68.762 | 68.333 | none | yes, 3.1 spreads outside |
| trip_v | 0.84539 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 74.946 | 59.747 | 53.455 | 67.242 | none | no |
| a_cal_db | 73.029 | 69.849 | 70.522 | 68.712 | none | no |
| a0_db | 72.895 | 69.441 | 68.762 | 68.333 | open_loop_gain, at least 60: met on the schematic | yes, 3.1 spreads outside |
| pm_deg (vdd=1.6) | 70.251 | 67.662 | 76.227 | 60.917 | none | no |
| crossover_hz (vdd=1.6) | 4.4661e+05 | 3.2034e+05 | 3.083e+05 | 3.5047e+05 | none | yes, 2.3 spreads outside |
| t0_db (vdd=1.6) | 66.689 | 63.215 | 63.111 | 61.174 | none | no |
| beta (vdd=1.6) | 0.52174 | 0.52174 | 0.52174 | 0.52174 | none | no |
| a_normal_db (vdd=1.6) | 72.34 | 68.866 | 68.762 | 66.825 | none | no |
| trip_v (vdd=1.6) | 0.66713 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 67.829 | 57.409 | 53.455 | 62.911 | none | no |
| a_cal_db (vdd=1.6) | 73.095 | 69.432 | 70.522 | 66.573 | none | no |
| a0_db (vdd=1.6) | 72.34 | 68.866 | 68.762 | 66.573 | open_loop_gain_low_supply, at least 60: met on the schematic | no |

### psrr at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 51.925 | 52.401 | 47.933 | 54.278 | psrr_dc, at least 26: met on the schematic | no |

### tc at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.48606 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.2 spreads outside |
| vref_min | 0.9327 | 0.90401 | 0.9073 | 0.90253 | none | yes, 5.3 spreads outside |
| vref_max | 0.94029 | 0.90698 | 0.90966 | 0.90745 | none | yes, 11.4 spreads outside |
| tc_ppm | 64.989 | 26.326 | 20.755 | 43.542 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.93441 | 0.90408 | 0.90738 | 0.90287 | none | yes, 6.0 spreads outside |

### dac at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 18.461 | 18.503 | 18.99 | 18.573 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 18.461 | 18.503 | 18.99 | 18.573 | none | no |
| trim_high_mv | 19.128 | 18.862 | 19.645 | 18.677 | none | no |
| step_mv | 0.58723 | 0.58377 | 0.60352 | 0.582 | none | no |
| offset_code0_mv | -18.165 | -18.21 | -18.685 | -18.281 | none | no |
| offset_code63_mv | 18.83 | 18.567 | 19.337 | 18.385 | none | no |

### overdrive at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.4539e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.84539 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | 6.2531e-05 | -0.00022292 | -0.00017622 | -0.00026829 | none | yes, 2.6 spreads outside |
| shift_high | 0.0011206 | 0.0011052 | 0.0013085 | 0.00091146 | none | no |
| balance_time | 0.00098961 | 0.00099621 | 0.00099226 | 0.0010008 | none | no |
| recovery_fall_us | 0.85258 | 0.93643 | 1.5699 | 0.45845 | none | no |
| recovery_rise_us | 0.88676 | 0.75497 | 0.99914 | 0.65639 | none | no |
| recovery_us | 0.88676 | 0.93643 | 1.5699 | 0.65639 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.48631 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.5 spreads outside |
| start_us (ramp=1e-05) | 6.0375 | 6.7875 | 11.6 | 3.7375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.48631 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.5 spreads outside |

### coreloop at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 85.05 | 85.033 | 86.221 | 83.464 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 9.405e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 44.144 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.48631 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.5 spreads outside |

### loop at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 65.841 | 68.629 | 76.227 | 62.195 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.4492e+05 | 3.355e+05 | 3.083e+05 | 3.7706e+05 | none | no |
| t0_db | 57.885 | 63.79 | 63.111 | 62.682 | none | yes, 4.3 spreads outside |
| beta | 0.52174 | 0.52174 | 0.52174 | 0.52174 | none | no |
| a_normal_db | 63.536 | 69.441 | 68.762 | 68.333 | none | yes, 4.3 spreads outside |
| trip_v | 0.75324 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 50.765 | 59.747 | 53.455 | 67.242 | none | no |
| a_cal_db | 63.83 | 69.849 | 70.522 | 68.712 | none | yes, 2.7 spreads outside |
| a0_db | 63.536 | 69.441 | 68.762 | 68.333 | open_loop_gain, at least 60: met on the schematic | yes, 4.3 spreads outside |
| pm_deg (vdd=1.6) | 65.841 | 67.662 | 76.227 | 60.917 | none | no |
| crossover_hz (vdd=1.6) | 2.4492e+05 | 3.2034e+05 | 3.083e+05 | 3.5047e+05 | none | no |
| t0_db (vdd=1.6) | 57.885 | 63.215 | 63.111 | 61.174 | none | no |
| beta (vdd=1.6) | 0.52174 | 0.52174 | 0.52174 | 0.52174 | none | no |
| a_normal_db (vdd=1.6) | 63.536 | 68.866 | 68.762 | 66.825 | none | no |
| trip_v (vdd=1.6) | 0.75324 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 50.765 | 57.409 | 53.455 | 62.911 | none | no |
| a_cal_db (vdd=1.6) | 63.83 | 69.432 | 70.522 | 66.573 | none | no |
| a0_db (vdd=1.6) | 63.536 | 68.866 | 68.762 | 66.573 | open_loop_gain_low_supply, at least 60: met on the schematic | no |

### psrr at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 51.473 | 52.401 | 47.933 | 54.278 | psrr_dc, at least 26: met on the schematic | no |

### tc at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.4572 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.3 spreads outside |
| vref_min | 0.877 | 0.90401 | 0.9073 | 0.90253 | none | yes, 5.4 spreads outside |
| vref_max | 0.8832 | 0.90698 | 0.90966 | 0.90745 | none | yes, 8.9 spreads outside |
| tc_ppm | 56.487 | 26.326 | 20.755 | 43.542 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.87721 | 0.90408 | 0.90738 | 0.90287 | none | yes, 5.7 spreads outside |

### dac at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 17.977 | 18.503 | 18.99 | 18.573 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 18.011 | 18.503 | 18.99 | 18.573 | none | no |
| trim_high_mv | 17.977 | 18.862 | 19.645 | 18.677 | none | no |
| step_mv | 0.56226 | 0.58377 | 0.60352 | 0.582 | none | no |
| offset_code0_mv | -17.729 | -18.21 | -18.685 | -18.281 | none | no |
| offset_code63_mv | 17.694 | 18.567 | 19.337 | 18.385 | none | no |

### overdrive at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 9.4155e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.75324 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.00054152 | -0.00022292 | -0.00017622 | -0.00026829 | none | yes, 3.0 spreads outside |
| shift_high | 0.0010226 | 0.0011052 | 0.0013085 | 0.00091146 | none | no |
| balance_time | 0.0010012 | 0.00099621 | 0.00099226 | 0.0010008 | none | no |
| recovery_fall_us | 1.0202 | 0.93643 | 1.5699 | 0.45845 | none | no |
| recovery_rise_us | 0.7493 | 0.75497 | 0.99914 | 0.65639 | none | no |
| recovery_us | 1.0202 | 0.93643 | 1.5699 | 0.65639 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.45804 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.8 spreads outside |
| start_us (ramp=1e-05) | 7.7125 | 6.7875 | 11.6 | 3.7375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.45804 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.8 spreads outside |

### coreloop at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.9 | 85.033 | 86.221 | 83.464 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 4.9857e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.448 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.45804 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.8 spreads outside |

### loop at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 67.511 | 68.629 | 76.227 | 62.195 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.6469e+05 | 3.355e+05 | 3.083e+05 | 3.7706e+05 | none | no |
| t0_db | 59.413 | 63.79 | 63.111 | 62.682 | none | yes, 3.0 spreads outside |
| beta | 0.52174 | 0.52174 | 0.52174 | 0.52174 | none | no |
| a_normal_db | 65.064 | 69.441 | 68.762 | 68.333 | none | yes, 3.0 spreads outside |
| trip_v | 0.8985 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 54.12 | 59.747 | 53.455 | 67.242 | none | no |
| a_cal_db | 64.042 | 69.849 | 70.522 | 68.712 | none | yes, 2.6 spreads outside |
| a0_db | 64.042 | 69.441 | 68.762 | 68.333 | open_loop_gain, at least 60: met on the schematic | yes, 3.9 spreads outside |
| pm_deg (vdd=1.6) | 65.841 | 67.662 | 76.227 | 60.917 | none | no |
| crossover_hz (vdd=1.6) | 2.4492e+05 | 3.2034e+05 | 3.083e+05 | 3.5047e+05 | none | no |
| t0_db (vdd=1.6) | 57.885 | 63.215 | 63.111 | 61.174 | none | no |
| beta (vdd=1.6) | 0.52174 | 0.52174 | 0.52174 | 0.52174 | none | no |
| a_normal_db (vdd=1.6) | 63.536 | 68.866 | 68.762 | 66.825 | none | no |
| trip_v (vdd=1.6) | 0.75324 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 50.765 | 57.409 | 53.455 | 62.911 | none | no |
| a_cal_db (vdd=1.6) | 63.83 | 69.432 | 70.522 | 66.573 | none | no |
| a0_db (vdd=1.6) | 63.536 | 68.866 | 68.762 | 66.573 | open_loop_gain_low_supply, at least 60: met on the schematic | no |

### psrr at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 34.344 | 52.401 | 47.933 | 54.278 | psrr_dc, at least 26: met on the schematic | yes, 2.1 spreads outside |

### tc at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.4577 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.1 spreads outside |
| vref_min | 0.87791 | 0.90401 | 0.9073 | 0.90253 | none | yes, 5.2 spreads outside |
| vref_max | 0.8843 | 0.90698 | 0.90966 | 0.90745 | none | yes, 8.5 spreads outside |
| tc_ppm | 58.092 | 26.326 | 20.755 | 43.542 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.8782 | 0.90408 | 0.90738 | 0.90287 | none | yes, 5.5 spreads outside |

### dac at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 16.878 | 18.503 | 18.99 | 18.573 | trim_range, at least 16: met on the schematic | yes, 3.3 spreads outside |
| trim_low_mv | 16.878 | 18.503 | 18.99 | 18.573 | none | yes, 3.3 spreads outside |
| trim_high_mv | 16.884 | 18.862 | 19.645 | 18.677 | none | no |
| step_mv | 0.5275 | 0.58377 | 0.60352 | 0.582 | none | yes, 2.5 spreads outside |
| offset_code0_mv | -16.613 | -18.21 | -18.685 | -18.281 | none | yes, 3.4 spreads outside |
| offset_code63_mv | 16.619 | 18.567 | 19.337 | 18.385 | none | no |

### overdrive at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.985e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.8985 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.00048378 | -0.00022292 | -0.00017622 | -0.00026829 | none | yes, 2.3 spreads outside |
| shift_high | 0.00098312 | 0.0011052 | 0.0013085 | 0.00091146 | none | no |
| balance_time | 0.0010028 | 0.00099621 | 0.00099226 | 0.0010008 | none | no |
| recovery_fall_us | 0.60948 | 0.93643 | 1.5699 | 0.45845 | none | no |
| recovery_rise_us | 0.95082 | 0.75497 | 0.99914 | 0.65639 | none | no |
| recovery_us | 0.95082 | 0.93643 | 1.5699 | 0.65639 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.45801 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.8 spreads outside |
| start_us (ramp=1e-05) | 5.6625 | 6.7875 | 11.6 | 3.7375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.45801 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.8 spreads outside |

### coreloop at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.655 | 85.033 | 86.221 | 83.464 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.0194e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.684 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.45801 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.8 spreads outside |
