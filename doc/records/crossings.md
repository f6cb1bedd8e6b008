# Crossing runs

The short benches of iglrefcal are run here, outside CI, at the crossings of process, supply and temperature that the specification's ranges allow, and at the kit's skewed process corners sf and fs, each with both passive corners. Each row's verdict names the netlist it was judged on. Beside each figure stand the same bench's figures at tt, slow and fast, and a figure is marked as moved far when it lies more than 2 times the spread of those three values outside their range. A bench whose rows run at more than one setting (such as VTRIM codes 0 and 63) is listed at each setting.

This file is written by tools/crossings.py (`make crossings`), last run on 2026-12-26. Each corner is one call of `signoff sim crossings/iglrefcal_crossings.toml loop psrr tc dac overdrive corestart coreloop trim --corner CORNER --samples 0 -j 3 --out build/crossings/CORNER`. A bench that the configuration lacks is left out of the call and listed as a failed run.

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
| sf_m40_1v6_rclow | sf, 1.6 V, -40 C, res and cap low |
| sf_m40_2v0_rclow | sf, 2 V, -40 C, res and cap low |
| sf_85_1v6_rclow | sf, 1.6 V, 85 C, res and cap low |
| sf_85_2v0_rclow | sf, 2 V, 85 C, res and cap low |
| sf_m40_1v6_rchigh | sf, 1.6 V, -40 C, res and cap high |
| sf_m40_2v0_rchigh | sf, 2 V, -40 C, res and cap high |
| sf_85_1v6_rchigh | sf, 1.6 V, 85 C, res and cap high |
| sf_85_2v0_rchigh | sf, 2 V, 85 C, res and cap high |
| fs_m40_1v6_rclow | fs, 1.6 V, -40 C, res and cap low |
| fs_m40_2v0_rclow | fs, 2 V, -40 C, res and cap low |
| fs_85_1v6_rclow | fs, 1.6 V, 85 C, res and cap low |
| fs_85_2v0_rclow | fs, 2 V, 85 C, res and cap low |
| fs_m40_1v6_rchigh | fs, 1.6 V, -40 C, res and cap high |
| fs_m40_2v0_rchigh | fs, 2 V, -40 C, res and cap high |
| fs_85_1v6_rchigh | fs, 1.6 V, 85 C, res and cap high |
| fs_85_2v0_rchigh | fs, 2 V, 85 C, res and cap high |

## Missed rows

- open_loop_gain at sf_85_2v0_rchigh: missed on the schematic, 59.8907 dB (at least 60) at sf_85_2v0_rchigh
- vtrim_ends_open_loop_gain at sf_85_2v0_rchigh: missed on the schematic, 59.8984 dB (at least 60) at sf_85_2v0_rchigh vtrim=63; 2 values from 59.898 to 59.979, 2 outside
- comparator_recovery at fs_85_1v6_rclow: not measured, 1 of 1 runs gave no value: at fs_85_1v6_rclow, the post of bench overdrive exited with 1: figures: overdrive: the output never falls below 0.827283 V after 1e-06 s; see build/crossings/fs_85_1v6_rclow/spec/overdrive/fs_85_1v6_rclow/post.log

## Failed runs

- overdrive fs_85_1v6_rclow: the post of bench overdrive exited with 1: figures: overdrive: the output never falls below 0.827283 V after 1e-06 s; see build/crossings/fs_85_1v6_rclow/spec/overdrive/fs_85_1v6_rclow/post.log

## Figures that moved far

- tc.tc_shift_ppm (vtrim=0) at ss_m40_2v0: 0.52086 against 0.80703, 0.80614, 0.88738 at tt, slow and fast
- dac.trim_range_mv at ss_m40_2v0: 17.309 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.trim_low_mv at ss_m40_2v0: 17.309 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.offset_code0_mv at ss_m40_2v0: -17.031 against -18.209, -18.684, -18.279 at tt, slow and fast
- dac.trim_range_mv (vtrim=0) at ss_m40_2v0: 17.283 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.trim_low_mv (vtrim=0) at ss_m40_2v0: 17.283 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.offset_code0_mv (vtrim=0) at ss_m40_2v0: -17.005 against -18.183, -18.655, -18.252 at tt, slow and fast
- dac.trim_range_mv (vtrim=63) at ss_m40_2v0: 17.343 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.trim_low_mv (vtrim=63) at ss_m40_2v0: 17.343 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.offset_code0_mv (vtrim=63) at ss_m40_2v0: -17.065 against -18.244, -18.723, -18.314 at tt, slow and fast
- loop.t0_db (vtrim=0) at ff_85_1v6: 63.922 against 65.469, 65.05, 65.495 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at ff_85_1v6: 68.569 against 70.111, 69.688, 70.142 at tt, slow and fast
- loop.t0_db at ss_85_1v6: 60.766 against 63.872, 63.18, 64.101 at tt, slow and fast
- loop.a_normal_db at ss_85_1v6: 66.414 against 69.519, 68.827, 69.748 at tt, slow and fast
- loop.a_cal_db at ss_85_1v6: 64.505 against 69.844, 70.183, 68.467 at tt, slow and fast
- loop.a0_db at ss_85_1v6: 64.505 against 69.519, 68.827, 68.467 at tt, slow and fast
- loop.t0_db (vdd=1.6) at ss_85_1v6: 60.766 against 63.299, 63.18, 62.477 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at ss_85_1v6: 66.414 against 68.947, 68.827, 68.124 at tt, slow and fast
- loop.t0_db (vtrim=0) at ss_85_1v6: 62.719 against 65.469, 65.05, 65.495 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at ss_85_1v6: 67.358 against 70.111, 69.688, 70.142 at tt, slow and fast
- loop.a_cal_db (vtrim=0) at ss_85_1v6: 64.497 against 69.846, 70.17, 68.459 at tt, slow and fast
- loop.a0_db (vtrim=0) at ss_85_1v6: 64.497 against 69.846, 69.688, 68.459 at tt, slow and fast
- loop.a_cal_db (vtrim=63) at ss_85_1v6: 64.514 against 69.836, 70.186, 68.471 at tt, slow and fast
- loop.a0_db (vtrim=63) at ss_85_1v6: 64.514 against 68.62, 67.479, 68.471 at tt, slow and fast
- loop.a_cal_db at ss_85_2v0: 63.707 against 69.844, 70.183, 68.467 at tt, slow and fast
- loop.a0_db at ss_85_2v0: 63.707 against 69.519, 68.827, 68.467 at tt, slow and fast
- loop.t0_db (vdd=1.6) at ss_85_2v0: 60.766 against 63.299, 63.18, 62.477 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at ss_85_2v0: 66.414 against 68.947, 68.827, 68.124 at tt, slow and fast
- loop.t0_db (vtrim=0) at ss_85_2v0: 63.703 against 65.469, 65.05, 65.495 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at ss_85_2v0: 68.341 against 70.111, 69.688, 70.142 at tt, slow and fast
- loop.a_cal_db (vtrim=0) at ss_85_2v0: 63.693 against 69.846, 70.17, 68.459 at tt, slow and fast
- loop.a0_db (vtrim=0) at ss_85_2v0: 63.693 against 69.846, 69.688, 68.459 at tt, slow and fast
- loop.a_cal_db (vtrim=63) at ss_85_2v0: 63.723 against 69.836, 70.186, 68.471 at tt, slow and fast
- loop.a0_db (vtrim=63) at ss_85_2v0: 63.723 against 68.62, 67.479, 68.471 at tt, slow and fast
- psrr.psrr_db at ss_85_2v0: 80.18 against 52.408, 47.937, 54.271 at tt, slow and fast
- psrr.psrr_db (vtrim=0) at ss_85_2v0: 79.588 against 53.478, 48.939, 55.178 at tt, slow and fast
- psrr.psrr_db (vtrim=63) at ss_85_2v0: 82.463 against 51.213, 46.812, 53.307 at tt, slow and fast
- tc.tc_shift_ppm (vtrim=0) at ss_85_2v0: 0.52086 against 0.80703, 0.80614, 0.88738 at tt, slow and fast
- dac.trim_range_mv at ss_85_2v0: 17.198 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.trim_low_mv at ss_85_2v0: 17.198 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.step_mv at ss_85_2v0: 0.53904 against 0.58378, 0.60353, 0.58208 at tt, slow and fast
- dac.offset_code0_mv at ss_85_2v0: -16.927 against -18.209, -18.684, -18.279 at tt, slow and fast
- dac.trim_range_mv (vtrim=0) at ss_85_2v0: 17.164 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.trim_low_mv (vtrim=0) at ss_85_2v0: 17.164 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.offset_code0_mv (vtrim=0) at ss_85_2v0: -16.894 against -18.183, -18.655, -18.252 at tt, slow and fast
- dac.trim_range_mv (vtrim=63) at ss_85_2v0: 17.236 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.trim_low_mv (vtrim=63) at ss_85_2v0: 17.244 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.step_mv (vtrim=63) at ss_85_2v0: 0.53872 against 0.58351, 0.60318, 0.58187 at tt, slow and fast
- dac.offset_code0_mv (vtrim=63) at ss_85_2v0: -16.974 against -18.244, -18.723, -18.314 at tt, slow and fast
- loop.t0_db (vdd=1.6) at ff_m40_1v6: 65.817 against 63.299, 63.18, 62.477 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at ff_m40_1v6: 71.463 against 68.947, 68.827, 68.124 at tt, slow and fast
- loop.t0_db (vtrim=0) at ff_m40_1v6: 67.272 against 65.469, 65.05, 65.495 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at ff_m40_1v6: 71.917 against 70.111, 69.688, 70.142 at tt, slow and fast
- dac.trim_range_mv (vtrim=0) at ff_m40_1v6: 19.929 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.trim_low_mv (vtrim=0) at ff_m40_1v6: 19.929 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.offset_code0_mv (vtrim=0) at ff_m40_1v6: -19.61 against -18.183, -18.655, -18.252 at tt, slow and fast
- loop.t0_db at ff_m40_2v0: 66.85 against 63.872, 63.18, 64.101 at tt, slow and fast
- loop.a_normal_db at ff_m40_2v0: 72.497 against 69.519, 68.827, 69.748 at tt, slow and fast
- loop.a0_db at ff_m40_2v0: 72.347 against 69.519, 68.827, 68.467 at tt, slow and fast
- loop.t0_db (vdd=1.6) at ff_m40_2v0: 65.817 against 63.299, 63.18, 62.477 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at ff_m40_2v0: 71.463 against 68.947, 68.827, 68.124 at tt, slow and fast
- loop.t0_db (vtrim=0) at ff_m40_2v0: 68.21 against 65.469, 65.05, 65.495 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at ff_m40_2v0: 72.856 against 70.111, 69.688, 70.142 at tt, slow and fast
- loop.a0_db (vtrim=63) at ff_m40_2v0: 71.953 against 68.62, 67.479, 68.471 at tt, slow and fast
- overdrive.shift_low at ff_m40_2v0: 1.1831e-05 against -0.00022171, -0.00017499, -0.00026486 at tt, slow and fast
- loop.t0_db at ss_m40_1v6_rclow: 66.755 against 63.872, 63.18, 64.101 at tt, slow and fast
- loop.a_normal_db at ss_m40_1v6_rclow: 72.402 against 69.519, 68.827, 69.748 at tt, slow and fast
- loop.a0_db at ss_m40_1v6_rclow: 72.402 against 69.519, 68.827, 68.467 at tt, slow and fast
- loop.crossover_hz (vdd=1.6) at ss_m40_1v6_rclow: 4.3263e+05 against 3.0953e+05, 2.9745e+05, 3.3869e+05 at tt, slow and fast
- loop.t0_db (vdd=1.6) at ss_m40_1v6_rclow: 66.755 against 63.299, 63.18, 62.477 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at ss_m40_1v6_rclow: 72.402 against 68.947, 68.827, 68.124 at tt, slow and fast
- loop.t0_db (vtrim=0) at ss_m40_1v6_rclow: 68.275 against 65.469, 65.05, 65.495 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at ss_m40_1v6_rclow: 72.911 against 70.111, 69.688, 70.142 at tt, slow and fast
- loop.a0_db (vtrim=0) at ss_m40_1v6_rclow: 72.911 against 69.846, 69.688, 68.459 at tt, slow and fast
- loop.a0_db (vtrim=63) at ss_m40_1v6_rclow: 71.571 against 68.62, 67.479, 68.471 at tt, slow and fast
- tc.vcore_min at ss_m40_1v6_rclow: 0.48546 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at ss_m40_1v6_rclow: 0.93123 against 0.90361, 0.90695, 0.90209 at tt, slow and fast
- tc.vref_max at ss_m40_1v6_rclow: 0.93911 against 0.90665, 0.90942, 0.9071 at tt, slow and fast
- tc.vref_27c_v at ss_m40_1v6_rclow: 0.93306 against 0.90369, 0.90703, 0.90243 at tt, slow and fast
- tc.vcore_min (vtrim=0) at ss_m40_1v6_rclow: 0.48546 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=0) at ss_m40_1v6_rclow: 0.82897 against 0.80493, 0.80748, 0.80397 at tt, slow and fast
- tc.vref_max (vtrim=0) at ss_m40_1v6_rclow: 0.8361 against 0.80772, 0.80976, 0.80852 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at ss_m40_1v6_rclow: 0.83064 against 0.80501, 0.80756, 0.80428 at tt, slow and fast
- tc.tc_shift_ppm (vtrim=0) at ss_m40_1v6_rclow: 1.1737 against 0.80703, 0.80614, 0.88738 at tt, slow and fast
- tc.vcore_min (vtrim=63) at ss_m40_1v6_rclow: 0.48546 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=63) at ss_m40_1v6_rclow: 1.0576 against 1.0254, 1.0298, 1.0231 at tt, slow and fast
- tc.vref_max (vtrim=63) at ss_m40_1v6_rclow: 1.0664 against 1.0288, 1.0325, 1.0286 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at ss_m40_1v6_rclow: 1.0596 against 1.0254, 1.0299, 1.0234 at tt, slow and fast
- dac.trim_range_mv at ss_m40_1v6_rclow: 20.328 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.trim_low_mv at ss_m40_1v6_rclow: 20.328 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.step_mv at ss_m40_1v6_rclow: 0.64725 against 0.58378, 0.60353, 0.58208 at tt, slow and fast
- dac.offset_code0_mv at ss_m40_1v6_rclow: -20.002 against -18.209, -18.684, -18.279 at tt, slow and fast
- dac.trim_range_mv (vtrim=0) at ss_m40_1v6_rclow: 20.308 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.trim_low_mv (vtrim=0) at ss_m40_1v6_rclow: 20.308 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.step_mv (vtrim=0) at ss_m40_1v6_rclow: 0.64739 against 0.58396, 0.60376, 0.58223 at tt, slow and fast
- dac.offset_code0_mv (vtrim=0) at ss_m40_1v6_rclow: -19.982 against -18.183, -18.655, -18.252 at tt, slow and fast
- dac.trim_range_mv (vtrim=63) at ss_m40_1v6_rclow: 20.355 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.trim_low_mv (vtrim=63) at ss_m40_1v6_rclow: 20.355 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.step_mv (vtrim=63) at ss_m40_1v6_rclow: 0.64704 against 0.58351, 0.60318, 0.58187 at tt, slow and fast
- dac.offset_code0_mv (vtrim=63) at ss_m40_1v6_rclow: -20.029 against -18.244, -18.723, -18.314 at tt, slow and fast
- overdrive.shift_low at ss_m40_1v6_rclow: 3.9756e-05 against -0.00022171, -0.00017499, -0.00026486 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at ss_m40_1v6_rclow: 0.48567 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at ss_m40_1v6_rclow: 0.48567 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at ss_m40_1v6_rclow: 0.48567 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- trim.vref_code0_v at ss_m40_1v6_rclow: 0.82935 against 0.805, 0.80946, 0.80852 at tt, slow and fast
- trim.vref_code32_v at ss_m40_1v6_rclow: 0.93169 against 0.90368, 0.90924, 0.9071 at tt, slow and fast
- trim.vref_code63_v at ss_m40_1v6_rclow: 1.0582 against 1.0254, 1.0325, 1.0286 at tt, slow and fast
- loop.t0_db at ss_m40_2v0_rclow: 67.305 against 63.872, 63.18, 64.101 at tt, slow and fast
- loop.a_normal_db at ss_m40_2v0_rclow: 72.953 against 69.519, 68.827, 69.748 at tt, slow and fast
- loop.a0_db at ss_m40_2v0_rclow: 72.953 against 69.519, 68.827, 68.467 at tt, slow and fast
- loop.crossover_hz (vdd=1.6) at ss_m40_2v0_rclow: 4.3263e+05 against 3.0953e+05, 2.9745e+05, 3.3869e+05 at tt, slow and fast
- loop.t0_db (vdd=1.6) at ss_m40_2v0_rclow: 66.755 against 63.299, 63.18, 62.477 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at ss_m40_2v0_rclow: 72.402 against 68.947, 68.827, 68.124 at tt, slow and fast
- loop.crossover_hz (vtrim=0) at ss_m40_2v0_rclow: 5.1533e+05 against 3.4476e+05, 3.2408e+05, 3.8568e+05 at tt, slow and fast
- loop.t0_db (vtrim=0) at ss_m40_2v0_rclow: 68.69 against 65.469, 65.05, 65.495 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at ss_m40_2v0_rclow: 73.327 against 70.111, 69.688, 70.142 at tt, slow and fast
- loop.a0_db (vtrim=0) at ss_m40_2v0_rclow: 73.077 against 69.846, 69.688, 68.459 at tt, slow and fast
- loop.a0_db (vtrim=63) at ss_m40_2v0_rclow: 72.39 against 68.62, 67.479, 68.471 at tt, slow and fast
- tc.vcore_min at ss_m40_2v0_rclow: 0.48606 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at ss_m40_2v0_rclow: 0.93233 against 0.90361, 0.90695, 0.90209 at tt, slow and fast
- tc.vref_max at ss_m40_2v0_rclow: 0.94 against 0.90665, 0.90942, 0.9071 at tt, slow and fast
- tc.vref_27c_v at ss_m40_2v0_rclow: 0.93404 against 0.90369, 0.90703, 0.90243 at tt, slow and fast
- tc.vcore_min (vtrim=0) at ss_m40_2v0_rclow: 0.48606 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=0) at ss_m40_2v0_rclow: 0.82993 against 0.80493, 0.80748, 0.80397 at tt, slow and fast
- tc.vref_max (vtrim=0) at ss_m40_2v0_rclow: 0.83689 against 0.80772, 0.80976, 0.80852 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at ss_m40_2v0_rclow: 0.83151 against 0.80501, 0.80756, 0.80428 at tt, slow and fast
- tc.tc_shift_ppm (vtrim=0) at ss_m40_2v0_rclow: 1.1489 against 0.80703, 0.80614, 0.88738 at tt, slow and fast
- tc.vcore_min (vtrim=63) at ss_m40_2v0_rclow: 0.48606 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=63) at ss_m40_2v0_rclow: 1.0589 against 1.0254, 1.0298, 1.0231 at tt, slow and fast
- tc.vref_max (vtrim=63) at ss_m40_2v0_rclow: 1.0674 against 1.0288, 1.0325, 1.0286 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at ss_m40_2v0_rclow: 1.0607 against 1.0254, 1.0299, 1.0234 at tt, slow and fast
- overdrive.shift_low at ss_m40_2v0_rclow: 6.3387e-05 against -0.00022171, -0.00017499, -0.00026486 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at ss_m40_2v0_rclow: 0.48631 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at ss_m40_2v0_rclow: 0.48631 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at ss_m40_2v0_rclow: 0.48631 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- trim.vref_code0_v at ss_m40_2v0_rclow: 0.83039 against 0.805, 0.80946, 0.80852 at tt, slow and fast
- trim.vref_code32_v at ss_m40_2v0_rclow: 0.93286 against 0.90368, 0.90924, 0.9071 at tt, slow and fast
- trim.vref_code63_v at ss_m40_2v0_rclow: 1.0595 against 1.0254, 1.0325, 1.0286 at tt, slow and fast
- loop.t0_db at ff_85_1v6_rchigh: 59.294 against 63.872, 63.18, 64.101 at tt, slow and fast
- loop.a_normal_db at ff_85_1v6_rchigh: 64.941 against 69.519, 68.827, 69.748 at tt, slow and fast
- loop.a_cal_db at ff_85_1v6_rchigh: 63.734 against 69.844, 70.183, 68.467 at tt, slow and fast
- loop.a0_db at ff_85_1v6_rchigh: 63.734 against 69.519, 68.827, 68.467 at tt, slow and fast
- loop.t0_db (vdd=1.6) at ff_85_1v6_rchigh: 59.294 against 63.299, 63.18, 62.477 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at ff_85_1v6_rchigh: 64.941 against 68.947, 68.827, 68.124 at tt, slow and fast
- loop.t0_db (vtrim=0) at ff_85_1v6_rchigh: 61.117 against 65.469, 65.05, 65.495 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at ff_85_1v6_rchigh: 65.764 against 70.111, 69.688, 70.142 at tt, slow and fast
- loop.a_cal_db (vtrim=0) at ff_85_1v6_rchigh: 63.751 against 69.846, 70.17, 68.459 at tt, slow and fast
- loop.a0_db (vtrim=0) at ff_85_1v6_rchigh: 63.751 against 69.846, 69.688, 68.459 at tt, slow and fast
- loop.t0_db (vtrim=63) at ff_85_1v6_rchigh: 56.872 against 61.874, 60.727, 62.428 at tt, slow and fast
- loop.a_normal_db (vtrim=63) at ff_85_1v6_rchigh: 63.61 against 68.62, 67.479, 69.168 at tt, slow and fast
- loop.a_cal_db (vtrim=63) at ff_85_1v6_rchigh: 63.715 against 69.836, 70.186, 68.471 at tt, slow and fast
- loop.a0_db (vtrim=63) at ff_85_1v6_rchigh: 63.61 against 68.62, 67.479, 68.471 at tt, slow and fast
- tc.vcore_min at ff_85_1v6_rchigh: 0.4572 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at ff_85_1v6_rchigh: 0.87658 against 0.90361, 0.90695, 0.90209 at tt, slow and fast
- tc.vref_max at ff_85_1v6_rchigh: 0.88279 against 0.90665, 0.90942, 0.9071 at tt, slow and fast
- tc.vref_27c_v at ff_85_1v6_rchigh: 0.8768 against 0.90369, 0.90703, 0.90243 at tt, slow and fast
- tc.vcore_min (vtrim=0) at ff_85_1v6_rchigh: 0.4572 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=0) at ff_85_1v6_rchigh: 0.78137 against 0.80493, 0.80748, 0.80397 at tt, slow and fast
- tc.vref_max (vtrim=0) at ff_85_1v6_rchigh: 0.78681 against 0.80772, 0.80976, 0.80852 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at ff_85_1v6_rchigh: 0.78154 against 0.80501, 0.80756, 0.80428 at tt, slow and fast
- tc.vcore_min (vtrim=63) at ff_85_1v6_rchigh: 0.4572 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=63) at ff_85_1v6_rchigh: 0.99389 against 1.0254, 1.0298, 1.0231 at tt, slow and fast
- tc.vref_max (vtrim=63) at ff_85_1v6_rchigh: 1.0011 against 1.0288, 1.0325, 1.0286 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at ff_85_1v6_rchigh: 0.99416 against 1.0254, 1.0299, 1.0234 at tt, slow and fast
- overdrive.shift_low at ff_85_1v6_rchigh: -0.00053602 against -0.00022171, -0.00017499, -0.00026486 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at ff_85_1v6_rchigh: 0.45804 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at ff_85_1v6_rchigh: 0.45804 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at ff_85_1v6_rchigh: 0.45804 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- trim.vref_code0_v at ff_85_1v6_rchigh: 0.78275 against 0.805, 0.80946, 0.80852 at tt, slow and fast
- trim.vref_code32_v at ff_85_1v6_rchigh: 0.87808 against 0.90368, 0.90924, 0.9071 at tt, slow and fast
- trim.vref_code63_v at ff_85_1v6_rchigh: 0.99548 against 1.0254, 1.0325, 1.0286 at tt, slow and fast
- loop.t0_db at ff_85_2v0_rchigh: 60.875 against 63.872, 63.18, 64.101 at tt, slow and fast
- loop.a_normal_db at ff_85_2v0_rchigh: 66.522 against 69.519, 68.827, 69.748 at tt, slow and fast
- loop.a_cal_db at ff_85_2v0_rchigh: 64.209 against 69.844, 70.183, 68.467 at tt, slow and fast
- loop.a0_db at ff_85_2v0_rchigh: 64.209 against 69.519, 68.827, 68.467 at tt, slow and fast
- loop.t0_db (vdd=1.6) at ff_85_2v0_rchigh: 59.294 against 63.299, 63.18, 62.477 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at ff_85_2v0_rchigh: 64.941 against 68.947, 68.827, 68.124 at tt, slow and fast
- loop.t0_db (vtrim=0) at ff_85_2v0_rchigh: 62.637 against 65.469, 65.05, 65.495 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at ff_85_2v0_rchigh: 67.285 against 70.111, 69.688, 70.142 at tt, slow and fast
- loop.a_cal_db (vtrim=0) at ff_85_2v0_rchigh: 64.178 against 69.846, 70.17, 68.459 at tt, slow and fast
- loop.a0_db (vtrim=0) at ff_85_2v0_rchigh: 64.178 against 69.846, 69.688, 68.459 at tt, slow and fast
- loop.a_cal_db (vtrim=63) at ff_85_2v0_rchigh: 64.231 against 69.836, 70.186, 68.471 at tt, slow and fast
- loop.a0_db (vtrim=63) at ff_85_2v0_rchigh: 64.231 against 68.62, 67.479, 68.471 at tt, slow and fast
- psrr.psrr_db at ff_85_2v0_rchigh: 34.345 against 52.408, 47.937, 54.271 at tt, slow and fast
- psrr.psrr_db (vtrim=0) at ff_85_2v0_rchigh: 35.331 against 53.478, 48.939, 55.178 at tt, slow and fast
- psrr.psrr_db (vtrim=63) at ff_85_2v0_rchigh: 33.274 against 51.213, 46.812, 53.307 at tt, slow and fast
- tc.vcore_min at ff_85_2v0_rchigh: 0.4577 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at ff_85_2v0_rchigh: 0.8775 against 0.90361, 0.90695, 0.90209 at tt, slow and fast
- tc.vref_max at ff_85_2v0_rchigh: 0.88388 against 0.90665, 0.90942, 0.9071 at tt, slow and fast
- tc.vref_27c_v at ff_85_2v0_rchigh: 0.87778 against 0.90369, 0.90703, 0.90243 at tt, slow and fast
- tc.vcore_min (vtrim=0) at ff_85_2v0_rchigh: 0.4577 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=0) at ff_85_2v0_rchigh: 0.78218 against 0.80493, 0.80748, 0.80397 at tt, slow and fast
- tc.vref_max (vtrim=0) at ff_85_2v0_rchigh: 0.78778 against 0.80772, 0.80976, 0.80852 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at ff_85_2v0_rchigh: 0.78241 against 0.80501, 0.80756, 0.80428 at tt, slow and fast
- tc.vcore_min (vtrim=63) at ff_85_2v0_rchigh: 0.4577 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=63) at ff_85_2v0_rchigh: 0.99494 against 1.0254, 1.0298, 1.0231 at tt, slow and fast
- tc.vref_max (vtrim=63) at ff_85_2v0_rchigh: 1.0023 against 1.0288, 1.0325, 1.0286 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at ff_85_2v0_rchigh: 0.9953 against 1.0254, 1.0299, 1.0234 at tt, slow and fast
- dac.trim_range_mv at ff_85_2v0_rchigh: 16.875 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.trim_low_mv at ff_85_2v0_rchigh: 16.875 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.step_mv at ff_85_2v0_rchigh: 0.5276 against 0.58378, 0.60353, 0.58208 at tt, slow and fast
- dac.offset_code0_mv at ff_85_2v0_rchigh: -16.611 against -18.209, -18.684, -18.279 at tt, slow and fast
- dac.trim_range_mv (vtrim=0) at ff_85_2v0_rchigh: 16.839 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.trim_low_mv (vtrim=0) at ff_85_2v0_rchigh: 16.839 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.step_mv (vtrim=0) at ff_85_2v0_rchigh: 0.52782 against 0.58396, 0.60376, 0.58223 at tt, slow and fast
- dac.offset_code0_mv (vtrim=0) at ff_85_2v0_rchigh: -16.574 against -18.183, -18.655, -18.252 at tt, slow and fast
- dac.trim_range_mv (vtrim=63) at ff_85_2v0_rchigh: 16.823 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.trim_low_mv (vtrim=63) at ff_85_2v0_rchigh: 16.925 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.step_mv (vtrim=63) at ff_85_2v0_rchigh: 0.52728 against 0.58351, 0.60318, 0.58187 at tt, slow and fast
- dac.offset_code0_mv (vtrim=63) at ff_85_2v0_rchigh: -16.661 against -18.244, -18.723, -18.314 at tt, slow and fast
- overdrive.shift_low at ff_85_2v0_rchigh: -0.00047909 against -0.00022171, -0.00017499, -0.00026486 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at ff_85_2v0_rchigh: 0.45801 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at ff_85_2v0_rchigh: 0.45801 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at ff_85_2v0_rchigh: 0.45801 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- trim.vref_code0_v at ff_85_2v0_rchigh: 0.7827 against 0.805, 0.80946, 0.80852 at tt, slow and fast
- trim.vref_code32_v at ff_85_2v0_rchigh: 0.87804 against 0.90368, 0.90924, 0.9071 at tt, slow and fast
- trim.vref_code63_v at ff_85_2v0_rchigh: 0.99547 against 1.0254, 1.0325, 1.0286 at tt, slow and fast
- loop.crossover_hz (vdd=1.6) at sf_m40_1v6_rclow: 4.4191e+05 against 3.0953e+05, 2.9745e+05, 3.3869e+05 at tt, slow and fast
- loop.t0_db (vdd=1.6) at sf_m40_1v6_rclow: 65.912 against 63.299, 63.18, 62.477 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at sf_m40_1v6_rclow: 71.559 against 68.947, 68.827, 68.124 at tt, slow and fast
- loop.t0_db (vtrim=0) at sf_m40_1v6_rclow: 67.394 against 65.469, 65.05, 65.495 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at sf_m40_1v6_rclow: 72.034 against 70.111, 69.688, 70.142 at tt, slow and fast
- tc.vcore_min at sf_m40_1v6_rclow: 0.45647 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at sf_m40_1v6_rclow: 0.87553 against 0.90361, 0.90695, 0.90209 at tt, slow and fast
- tc.vref_max at sf_m40_1v6_rclow: 0.88281 against 0.90665, 0.90942, 0.9071 at tt, slow and fast
- tc.vref_27c_v at sf_m40_1v6_rclow: 0.87714 against 0.90369, 0.90703, 0.90243 at tt, slow and fast
- tc.vcore_min (vtrim=0) at sf_m40_1v6_rclow: 0.45647 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=0) at sf_m40_1v6_rclow: 0.77982 against 0.80493, 0.80748, 0.80397 at tt, slow and fast
- tc.vref_max (vtrim=0) at sf_m40_1v6_rclow: 0.78642 against 0.80772, 0.80976, 0.80852 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at sf_m40_1v6_rclow: 0.78131 against 0.80501, 0.80756, 0.80428 at tt, slow and fast
- tc.tc_shift_ppm (vtrim=0) at sf_m40_1v6_rclow: 1.1464 against 0.80703, 0.80614, 0.88738 at tt, slow and fast
- tc.vcore_min (vtrim=63) at sf_m40_1v6_rclow: 0.45647 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=63) at sf_m40_1v6_rclow: 0.99365 against 1.0254, 1.0298, 1.0231 at tt, slow and fast
- tc.vref_max (vtrim=63) at sf_m40_1v6_rclow: 1.0017 against 1.0288, 1.0325, 1.0286 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at sf_m40_1v6_rclow: 0.99542 against 1.0254, 1.0299, 1.0234 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at sf_m40_1v6_rclow: 0.4567 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at sf_m40_1v6_rclow: 0.4567 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at sf_m40_1v6_rclow: 0.4567 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- trim.vref_code0_v at sf_m40_1v6_rclow: 0.78027 against 0.805, 0.80946, 0.80852 at tt, slow and fast
- trim.vref_code32_v at sf_m40_1v6_rclow: 0.87605 against 0.90368, 0.90924, 0.9071 at tt, slow and fast
- trim.vref_code63_v at sf_m40_1v6_rclow: 0.99428 against 1.0254, 1.0325, 1.0286 at tt, slow and fast
- loop.t0_db at sf_m40_2v0_rclow: 66.777 against 63.872, 63.18, 64.101 at tt, slow and fast
- loop.a_normal_db at sf_m40_2v0_rclow: 72.424 against 69.519, 68.827, 69.748 at tt, slow and fast
- loop.a0_db at sf_m40_2v0_rclow: 72.424 against 69.519, 68.827, 68.467 at tt, slow and fast
- loop.crossover_hz (vdd=1.6) at sf_m40_2v0_rclow: 4.4191e+05 against 3.0953e+05, 2.9745e+05, 3.3869e+05 at tt, slow and fast
- loop.t0_db (vdd=1.6) at sf_m40_2v0_rclow: 65.912 against 63.299, 63.18, 62.477 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at sf_m40_2v0_rclow: 71.559 against 68.947, 68.827, 68.124 at tt, slow and fast
- loop.crossover_hz (vtrim=0) at sf_m40_2v0_rclow: 5.1947e+05 against 3.4476e+05, 3.2408e+05, 3.8568e+05 at tt, slow and fast
- loop.t0_db (vtrim=0) at sf_m40_2v0_rclow: 68.168 against 65.469, 65.05, 65.495 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at sf_m40_2v0_rclow: 72.808 against 70.111, 69.688, 70.142 at tt, slow and fast
- loop.a0_db (vtrim=63) at sf_m40_2v0_rclow: 71.844 against 68.62, 67.479, 68.471 at tt, slow and fast
- tc.vcore_min at sf_m40_2v0_rclow: 0.45707 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at sf_m40_2v0_rclow: 0.87661 against 0.90361, 0.90695, 0.90209 at tt, slow and fast
- tc.vref_max at sf_m40_2v0_rclow: 0.88368 against 0.90665, 0.90942, 0.9071 at tt, slow and fast
- tc.vref_27c_v at sf_m40_2v0_rclow: 0.87814 against 0.90369, 0.90703, 0.90243 at tt, slow and fast
- tc.vcore_min (vtrim=0) at sf_m40_2v0_rclow: 0.45707 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=0) at sf_m40_2v0_rclow: 0.78078 against 0.80493, 0.80748, 0.80397 at tt, slow and fast
- tc.vref_max (vtrim=0) at sf_m40_2v0_rclow: 0.78719 against 0.80772, 0.80976, 0.80852 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at sf_m40_2v0_rclow: 0.78219 against 0.80501, 0.80756, 0.80428 at tt, slow and fast
- tc.tc_shift_ppm (vtrim=0) at sf_m40_2v0_rclow: 1.0954 against 0.80703, 0.80614, 0.88738 at tt, slow and fast
- tc.vcore_min (vtrim=63) at sf_m40_2v0_rclow: 0.45707 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=63) at sf_m40_2v0_rclow: 0.99489 against 1.0254, 1.0298, 1.0231 at tt, slow and fast
- tc.vref_max (vtrim=63) at sf_m40_2v0_rclow: 1.0027 against 1.0288, 1.0325, 1.0286 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at sf_m40_2v0_rclow: 0.99656 against 1.0254, 1.0299, 1.0234 at tt, slow and fast
- dac.trim_range_mv at sf_m40_2v0_rclow: 17.418 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.trim_low_mv at sf_m40_2v0_rclow: 17.418 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.offset_code0_mv at sf_m40_2v0_rclow: -17.139 against -18.209, -18.684, -18.279 at tt, slow and fast
- dac.trim_range_mv (vtrim=0) at sf_m40_2v0_rclow: 17.399 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.trim_low_mv (vtrim=0) at sf_m40_2v0_rclow: 17.399 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.offset_code0_mv (vtrim=0) at sf_m40_2v0_rclow: -17.121 against -18.183, -18.655, -18.252 at tt, slow and fast
- dac.trim_range_mv (vtrim=63) at sf_m40_2v0_rclow: 17.442 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.trim_low_mv (vtrim=63) at sf_m40_2v0_rclow: 17.442 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.offset_code0_mv (vtrim=63) at sf_m40_2v0_rclow: -17.163 against -18.244, -18.723, -18.314 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at sf_m40_2v0_rclow: 0.45734 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at sf_m40_2v0_rclow: 0.45734 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at sf_m40_2v0_rclow: 0.45734 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- trim.vref_code0_v at sf_m40_2v0_rclow: 0.78129 against 0.805, 0.80946, 0.80852 at tt, slow and fast
- trim.vref_code32_v at sf_m40_2v0_rclow: 0.8772 against 0.90368, 0.90924, 0.9071 at tt, slow and fast
- trim.vref_code63_v at sf_m40_2v0_rclow: 0.99559 against 1.0254, 1.0325, 1.0286 at tt, slow and fast
- loop.a0_db at sf_85_1v6_rclow: 65.065 against 69.519, 68.827, 68.467 at tt, slow and fast
- loop.a0_db (vtrim=0) at sf_85_1v6_rclow: 65.062 against 69.846, 69.688, 68.459 at tt, slow and fast
- loop.a0_db (vtrim=63) at sf_85_1v6_rclow: 65.069 against 68.62, 67.479, 68.471 at tt, slow and fast
- tc.vcore_min at sf_85_1v6_rclow: 0.45647 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at sf_85_1v6_rclow: 0.87553 against 0.90361, 0.90695, 0.90209 at tt, slow and fast
- tc.vref_max at sf_85_1v6_rclow: 0.88281 against 0.90665, 0.90942, 0.9071 at tt, slow and fast
- tc.vref_27c_v at sf_85_1v6_rclow: 0.87714 against 0.90369, 0.90703, 0.90243 at tt, slow and fast
- tc.vcore_min (vtrim=0) at sf_85_1v6_rclow: 0.45647 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=0) at sf_85_1v6_rclow: 0.77982 against 0.80493, 0.80748, 0.80397 at tt, slow and fast
- tc.vref_max (vtrim=0) at sf_85_1v6_rclow: 0.78642 against 0.80772, 0.80976, 0.80852 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at sf_85_1v6_rclow: 0.78131 against 0.80501, 0.80756, 0.80428 at tt, slow and fast
- tc.tc_shift_ppm (vtrim=0) at sf_85_1v6_rclow: 1.1464 against 0.80703, 0.80614, 0.88738 at tt, slow and fast
- tc.vcore_min (vtrim=63) at sf_85_1v6_rclow: 0.45647 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=63) at sf_85_1v6_rclow: 0.99365 against 1.0254, 1.0298, 1.0231 at tt, slow and fast
- tc.vref_max (vtrim=63) at sf_85_1v6_rclow: 1.0017 against 1.0288, 1.0325, 1.0286 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at sf_85_1v6_rclow: 0.99542 against 1.0254, 1.0299, 1.0234 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at sf_85_1v6_rclow: 0.46044 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at sf_85_1v6_rclow: 0.46044 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at sf_85_1v6_rclow: 0.46044 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- trim.vref_code0_v at sf_85_1v6_rclow: 0.78642 against 0.805, 0.80946, 0.80852 at tt, slow and fast
- trim.vref_code32_v at sf_85_1v6_rclow: 0.88281 against 0.90368, 0.90924, 0.9071 at tt, slow and fast
- trim.vref_code63_v at sf_85_1v6_rclow: 1.0017 against 1.0254, 1.0325, 1.0286 at tt, slow and fast
- loop.a_cal_db at sf_85_2v0_rclow: 65.015 against 69.844, 70.183, 68.467 at tt, slow and fast
- loop.a0_db at sf_85_2v0_rclow: 65.015 against 69.519, 68.827, 68.467 at tt, slow and fast
- loop.a_cal_db (vtrim=0) at sf_85_2v0_rclow: 65.011 against 69.846, 70.17, 68.459 at tt, slow and fast
- loop.a0_db (vtrim=0) at sf_85_2v0_rclow: 65.011 against 69.846, 69.688, 68.459 at tt, slow and fast
- loop.a_cal_db (vtrim=63) at sf_85_2v0_rclow: 65.019 against 69.836, 70.186, 68.471 at tt, slow and fast
- loop.a0_db (vtrim=63) at sf_85_2v0_rclow: 65.019 against 68.62, 67.479, 68.471 at tt, slow and fast
- tc.vcore_min at sf_85_2v0_rclow: 0.45707 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at sf_85_2v0_rclow: 0.87661 against 0.90361, 0.90695, 0.90209 at tt, slow and fast
- tc.vref_max at sf_85_2v0_rclow: 0.88368 against 0.90665, 0.90942, 0.9071 at tt, slow and fast
- tc.vref_27c_v at sf_85_2v0_rclow: 0.87814 against 0.90369, 0.90703, 0.90243 at tt, slow and fast
- tc.vcore_min (vtrim=0) at sf_85_2v0_rclow: 0.45707 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=0) at sf_85_2v0_rclow: 0.78078 against 0.80493, 0.80748, 0.80397 at tt, slow and fast
- tc.vref_max (vtrim=0) at sf_85_2v0_rclow: 0.78719 against 0.80772, 0.80976, 0.80852 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at sf_85_2v0_rclow: 0.78219 against 0.80501, 0.80756, 0.80428 at tt, slow and fast
- tc.tc_shift_ppm (vtrim=0) at sf_85_2v0_rclow: 1.0954 against 0.80703, 0.80614, 0.88738 at tt, slow and fast
- tc.vcore_min (vtrim=63) at sf_85_2v0_rclow: 0.45707 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=63) at sf_85_2v0_rclow: 0.99489 against 1.0254, 1.0298, 1.0231 at tt, slow and fast
- tc.vref_max (vtrim=63) at sf_85_2v0_rclow: 1.0027 against 1.0288, 1.0325, 1.0286 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at sf_85_2v0_rclow: 0.99656 against 1.0254, 1.0299, 1.0234 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at sf_85_2v0_rclow: 0.46091 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at sf_85_2v0_rclow: 0.46091 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at sf_85_2v0_rclow: 0.46091 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- trim.vref_code0_v at sf_85_2v0_rclow: 0.78719 against 0.805, 0.80946, 0.80852 at tt, slow and fast
- trim.vref_code32_v at sf_85_2v0_rclow: 0.88368 against 0.90368, 0.90924, 0.9071 at tt, slow and fast
- trim.vref_code63_v at sf_85_2v0_rclow: 1.0027 against 1.0254, 1.0325, 1.0286 at tt, slow and fast
- tc.vcore_min at sf_m40_1v6_rchigh: 0.44385 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at sf_m40_1v6_rchigh: 0.8511 against 0.90361, 0.90695, 0.90209 at tt, slow and fast
- tc.vref_max at sf_m40_1v6_rchigh: 0.85354 against 0.90665, 0.90942, 0.9071 at tt, slow and fast
- tc.vref_27c_v at sf_m40_1v6_rchigh: 0.85114 against 0.90369, 0.90703, 0.90243 at tt, slow and fast
- tc.vcore_min (vtrim=0) at sf_m40_1v6_rchigh: 0.44385 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=0) at sf_m40_1v6_rchigh: 0.75819 against 0.80493, 0.80748, 0.80397 at tt, slow and fast
- tc.vref_max (vtrim=0) at sf_m40_1v6_rchigh: 0.76031 against 0.80772, 0.80976, 0.80852 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at sf_m40_1v6_rchigh: 0.75823 against 0.80501, 0.80756, 0.80428 at tt, slow and fast
- tc.tc_shift_ppm (vtrim=0) at sf_m40_1v6_rchigh: 0.5738 against 0.80703, 0.80614, 0.88738 at tt, slow and fast
- tc.vcore_min (vtrim=63) at sf_m40_1v6_rchigh: 0.44385 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=63) at sf_m40_1v6_rchigh: 0.96572 against 1.0254, 1.0298, 1.0231 at tt, slow and fast
- tc.vref_max (vtrim=63) at sf_m40_1v6_rchigh: 0.96858 against 1.0288, 1.0325, 1.0286 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at sf_m40_1v6_rchigh: 0.96575 against 1.0254, 1.0299, 1.0234 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at sf_m40_1v6_rchigh: 0.44501 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at sf_m40_1v6_rchigh: 0.44501 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at sf_m40_1v6_rchigh: 0.44501 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- trim.vref_code0_v at sf_m40_1v6_rchigh: 0.76031 against 0.805, 0.80946, 0.80852 at tt, slow and fast
- trim.vref_code32_v at sf_m40_1v6_rchigh: 0.85354 against 0.90368, 0.90924, 0.9071 at tt, slow and fast
- trim.vref_code63_v at sf_m40_1v6_rchigh: 0.96857 against 1.0254, 1.0325, 1.0286 at tt, slow and fast
- tc.vcore_min at sf_m40_2v0_rchigh: 0.44447 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at sf_m40_2v0_rchigh: 0.85224 against 0.90361, 0.90695, 0.90209 at tt, slow and fast
- tc.vref_max at sf_m40_2v0_rchigh: 0.85484 against 0.90665, 0.90942, 0.9071 at tt, slow and fast
- tc.vref_27c_v at sf_m40_2v0_rchigh: 0.85226 against 0.90369, 0.90703, 0.90243 at tt, slow and fast
- tc.vcore_min (vtrim=0) at sf_m40_2v0_rchigh: 0.44447 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=0) at sf_m40_2v0_rchigh: 0.7592 against 0.80493, 0.80748, 0.80397 at tt, slow and fast
- tc.vref_max (vtrim=0) at sf_m40_2v0_rchigh: 0.76146 against 0.80772, 0.80976, 0.80852 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at sf_m40_2v0_rchigh: 0.75923 against 0.80501, 0.80756, 0.80428 at tt, slow and fast
- tc.tc_shift_ppm (vtrim=0) at sf_m40_2v0_rchigh: 0.57252 against 0.80703, 0.80614, 0.88738 at tt, slow and fast
- tc.vcore_min (vtrim=63) at sf_m40_2v0_rchigh: 0.44447 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=63) at sf_m40_2v0_rchigh: 0.96703 against 1.0254, 1.0298, 1.0231 at tt, slow and fast
- tc.vref_max (vtrim=63) at sf_m40_2v0_rchigh: 0.97006 against 1.0288, 1.0325, 1.0286 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at sf_m40_2v0_rchigh: 0.96704 against 1.0254, 1.0299, 1.0234 at tt, slow and fast
- dac.trim_range_mv at sf_m40_2v0_rchigh: 16.355 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.trim_low_mv at sf_m40_2v0_rchigh: 16.355 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.step_mv at sf_m40_2v0_rchigh: 0.51859 against 0.58378, 0.60353, 0.58208 at tt, slow and fast
- dac.offset_code0_mv at sf_m40_2v0_rchigh: -16.093 against -18.209, -18.684, -18.279 at tt, slow and fast
- dac.trim_range_mv (vtrim=0) at sf_m40_2v0_rchigh: 16.329 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.trim_low_mv (vtrim=0) at sf_m40_2v0_rchigh: 16.329 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.step_mv (vtrim=0) at sf_m40_2v0_rchigh: 0.51879 against 0.58396, 0.60376, 0.58223 at tt, slow and fast
- dac.offset_code0_mv (vtrim=0) at sf_m40_2v0_rchigh: -16.067 against -18.183, -18.655, -18.252 at tt, slow and fast
- dac.trim_range_mv (vtrim=63) at sf_m40_2v0_rchigh: 16.39 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.trim_low_mv (vtrim=63) at sf_m40_2v0_rchigh: 16.39 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.step_mv (vtrim=63) at sf_m40_2v0_rchigh: 0.51831 against 0.58351, 0.60318, 0.58187 at tt, slow and fast
- dac.offset_code0_mv (vtrim=63) at sf_m40_2v0_rchigh: -16.128 against -18.244, -18.723, -18.314 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at sf_m40_2v0_rchigh: 0.44571 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at sf_m40_2v0_rchigh: 0.44571 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at sf_m40_2v0_rchigh: 0.44571 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- trim.vref_code0_v at sf_m40_2v0_rchigh: 0.76146 against 0.805, 0.80946, 0.80852 at tt, slow and fast
- trim.vref_code32_v at sf_m40_2v0_rchigh: 0.85484 against 0.90368, 0.90924, 0.9071 at tt, slow and fast
- trim.vref_code63_v at sf_m40_2v0_rchigh: 0.97006 against 1.0254, 1.0325, 1.0286 at tt, slow and fast
- loop.t0_db at sf_85_1v6_rchigh: 60.326 against 63.872, 63.18, 64.101 at tt, slow and fast
- loop.a_normal_db at sf_85_1v6_rchigh: 65.973 against 69.519, 68.827, 69.748 at tt, slow and fast
- loop.a_cal_db at sf_85_1v6_rchigh: 60.281 against 69.844, 70.183, 68.467 at tt, slow and fast
- loop.a0_db at sf_85_1v6_rchigh: 60.281 against 69.519, 68.827, 68.467 at tt, slow and fast
- loop.t0_db (vdd=1.6) at sf_85_1v6_rchigh: 60.326 against 63.299, 63.18, 62.477 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at sf_85_1v6_rchigh: 65.973 against 68.947, 68.827, 68.124 at tt, slow and fast
- loop.a0_db (vdd=1.6) at sf_85_1v6_rchigh: 60.281 against 68.947, 68.827, 66.501 at tt, slow and fast
- loop.t0_db (vtrim=0) at sf_85_1v6_rchigh: 62.302 against 65.469, 65.05, 65.495 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at sf_85_1v6_rchigh: 66.945 against 70.111, 69.688, 70.142 at tt, slow and fast
- loop.a_cal_db (vtrim=0) at sf_85_1v6_rchigh: 60.276 against 69.846, 70.17, 68.459 at tt, slow and fast
- loop.a0_db (vtrim=0) at sf_85_1v6_rchigh: 60.276 against 69.846, 69.688, 68.459 at tt, slow and fast
- loop.a_cal_db (vtrim=63) at sf_85_1v6_rchigh: 60.288 against 69.836, 70.186, 68.471 at tt, slow and fast
- loop.a0_db (vtrim=63) at sf_85_1v6_rchigh: 60.288 against 68.62, 67.479, 68.471 at tt, slow and fast
- tc.vcore_min at sf_85_1v6_rchigh: 0.44385 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at sf_85_1v6_rchigh: 0.8511 against 0.90361, 0.90695, 0.90209 at tt, slow and fast
- tc.vref_max at sf_85_1v6_rchigh: 0.85354 against 0.90665, 0.90942, 0.9071 at tt, slow and fast
- tc.vref_27c_v at sf_85_1v6_rchigh: 0.85114 against 0.90369, 0.90703, 0.90243 at tt, slow and fast
- tc.vcore_min (vtrim=0) at sf_85_1v6_rchigh: 0.44385 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=0) at sf_85_1v6_rchigh: 0.75819 against 0.80493, 0.80748, 0.80397 at tt, slow and fast
- tc.vref_max (vtrim=0) at sf_85_1v6_rchigh: 0.76031 against 0.80772, 0.80976, 0.80852 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at sf_85_1v6_rchigh: 0.75823 against 0.80501, 0.80756, 0.80428 at tt, slow and fast
- tc.tc_shift_ppm (vtrim=0) at sf_85_1v6_rchigh: 0.5738 against 0.80703, 0.80614, 0.88738 at tt, slow and fast
- tc.vcore_min (vtrim=63) at sf_85_1v6_rchigh: 0.44385 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=63) at sf_85_1v6_rchigh: 0.96572 against 1.0254, 1.0298, 1.0231 at tt, slow and fast
- tc.vref_max (vtrim=63) at sf_85_1v6_rchigh: 0.96858 against 1.0288, 1.0325, 1.0286 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at sf_85_1v6_rchigh: 0.96575 against 1.0254, 1.0299, 1.0234 at tt, slow and fast
- dac.trim_range_mv at sf_85_1v6_rchigh: 17.054 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.trim_low_mv at sf_85_1v6_rchigh: 17.057 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.step_mv at sf_85_1v6_rchigh: 0.53295 against 0.58378, 0.60353, 0.58208 at tt, slow and fast
- dac.offset_code0_mv at sf_85_1v6_rchigh: -16.79 against -18.209, -18.684, -18.279 at tt, slow and fast
- dac.trim_range_mv (vtrim=0) at sf_85_1v6_rchigh: 17.02 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.trim_low_mv (vtrim=0) at sf_85_1v6_rchigh: 17.02 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.step_mv (vtrim=0) at sf_85_1v6_rchigh: 0.5332 against 0.58396, 0.60376, 0.58223 at tt, slow and fast
- dac.offset_code0_mv (vtrim=0) at sf_85_1v6_rchigh: -16.753 against -18.183, -18.655, -18.252 at tt, slow and fast
- dac.trim_range_mv (vtrim=63) at sf_85_1v6_rchigh: 16.977 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.trim_low_mv (vtrim=63) at sf_85_1v6_rchigh: 17.109 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.step_mv (vtrim=63) at sf_85_1v6_rchigh: 0.53256 against 0.58351, 0.60318, 0.58187 at tt, slow and fast
- dac.offset_code0_mv (vtrim=63) at sf_85_1v6_rchigh: -16.842 against -18.244, -18.723, -18.314 at tt, slow and fast
- overdrive.shift_low at sf_85_1v6_rchigh: -0.00051372 against -0.00022171, -0.00017499, -0.00026486 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at sf_85_1v6_rchigh: 0.44503 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at sf_85_1v6_rchigh: 0.44503 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at sf_85_1v6_rchigh: 0.44503 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- trim.vref_code0_v at sf_85_1v6_rchigh: 0.76013 against 0.805, 0.80946, 0.80852 at tt, slow and fast
- trim.vref_code32_v at sf_85_1v6_rchigh: 0.85319 against 0.90368, 0.90924, 0.9071 at tt, slow and fast
- trim.vref_code63_v at sf_85_1v6_rchigh: 0.96796 against 1.0254, 1.0325, 1.0286 at tt, slow and fast
- loop.a_cal_db at sf_85_2v0_rchigh: 59.891 against 69.844, 70.183, 68.467 at tt, slow and fast
- loop.a0_db at sf_85_2v0_rchigh: 59.891 against 69.519, 68.827, 68.467 at tt, slow and fast
- loop.t0_db (vdd=1.6) at sf_85_2v0_rchigh: 60.326 against 63.299, 63.18, 62.477 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at sf_85_2v0_rchigh: 65.973 against 68.947, 68.827, 68.124 at tt, slow and fast
- loop.a0_db (vdd=1.6) at sf_85_2v0_rchigh: 60.281 against 68.947, 68.827, 66.501 at tt, slow and fast
- loop.t0_db (vtrim=0) at sf_85_2v0_rchigh: 63.201 against 65.469, 65.05, 65.495 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at sf_85_2v0_rchigh: 67.844 against 70.111, 69.688, 70.142 at tt, slow and fast
- loop.a_cal_db (vtrim=0) at sf_85_2v0_rchigh: 59.979 against 69.846, 70.17, 68.459 at tt, slow and fast
- loop.a0_db (vtrim=0) at sf_85_2v0_rchigh: 59.979 against 69.846, 69.688, 68.459 at tt, slow and fast
- loop.a_cal_db (vtrim=63) at sf_85_2v0_rchigh: 59.898 against 69.836, 70.186, 68.471 at tt, slow and fast
- loop.a0_db (vtrim=63) at sf_85_2v0_rchigh: 59.898 against 68.62, 67.479, 68.471 at tt, slow and fast
- tc.vcore_min at sf_85_2v0_rchigh: 0.44447 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at sf_85_2v0_rchigh: 0.85224 against 0.90361, 0.90695, 0.90209 at tt, slow and fast
- tc.vref_max at sf_85_2v0_rchigh: 0.85484 against 0.90665, 0.90942, 0.9071 at tt, slow and fast
- tc.vref_27c_v at sf_85_2v0_rchigh: 0.85226 against 0.90369, 0.90703, 0.90243 at tt, slow and fast
- tc.vcore_min (vtrim=0) at sf_85_2v0_rchigh: 0.44447 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=0) at sf_85_2v0_rchigh: 0.7592 against 0.80493, 0.80748, 0.80397 at tt, slow and fast
- tc.vref_max (vtrim=0) at sf_85_2v0_rchigh: 0.76146 against 0.80772, 0.80976, 0.80852 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at sf_85_2v0_rchigh: 0.75923 against 0.80501, 0.80756, 0.80428 at tt, slow and fast
- tc.tc_shift_ppm (vtrim=0) at sf_85_2v0_rchigh: 0.57252 against 0.80703, 0.80614, 0.88738 at tt, slow and fast
- tc.vcore_min (vtrim=63) at sf_85_2v0_rchigh: 0.44447 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=63) at sf_85_2v0_rchigh: 0.96703 against 1.0254, 1.0298, 1.0231 at tt, slow and fast
- tc.vref_max (vtrim=63) at sf_85_2v0_rchigh: 0.97006 against 1.0288, 1.0325, 1.0286 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at sf_85_2v0_rchigh: 0.96704 against 1.0254, 1.0299, 1.0234 at tt, slow and fast
- dac.trim_range_mv at sf_85_2v0_rchigh: 16.076 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.trim_low_mv at sf_85_2v0_rchigh: 16.076 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.trim_high_mv at sf_85_2v0_rchigh: 16.076 against 18.864, 19.646, 18.684 at tt, slow and fast
- dac.step_mv at sf_85_2v0_rchigh: 0.50234 against 0.58378, 0.60353, 0.58208 at tt, slow and fast
- dac.offset_code0_mv at sf_85_2v0_rchigh: -15.824 against -18.209, -18.684, -18.279 at tt, slow and fast
- dac.offset_code63_mv at sf_85_2v0_rchigh: 15.823 against 18.569, 19.338, 18.392 at tt, slow and fast
- dac.trim_range_mv (vtrim=0) at sf_85_2v0_rchigh: 16.043 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.trim_low_mv (vtrim=0) at sf_85_2v0_rchigh: 16.043 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.trim_high_mv (vtrim=0) at sf_85_2v0_rchigh: 16.123 against 18.902, 19.689, 18.721 at tt, slow and fast
- dac.step_mv (vtrim=0) at sf_85_2v0_rchigh: 0.50255 against 0.58396, 0.60376, 0.58223 at tt, slow and fast
- dac.offset_code0_mv (vtrim=0) at sf_85_2v0_rchigh: -15.791 against -18.183, -18.655, -18.252 at tt, slow and fast
- dac.offset_code63_mv (vtrim=0) at sf_85_2v0_rchigh: 15.87 against 18.607, 19.381, 18.428 at tt, slow and fast
- dac.trim_range_mv (vtrim=63) at sf_85_2v0_rchigh: 16.01 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.trim_low_mv (vtrim=63) at sf_85_2v0_rchigh: 16.123 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.trim_high_mv (vtrim=63) at sf_85_2v0_rchigh: 16.01 against 18.812, 19.585, 18.637 at tt, slow and fast
- dac.step_mv (vtrim=63) at sf_85_2v0_rchigh: 0.50203 against 0.58351, 0.60318, 0.58187 at tt, slow and fast
- dac.offset_code0_mv (vtrim=63) at sf_85_2v0_rchigh: -15.871 against -18.244, -18.723, -18.314 at tt, slow and fast
- dac.offset_code63_mv (vtrim=63) at sf_85_2v0_rchigh: 15.757 against 18.517, 19.277, 18.344 at tt, slow and fast
- overdrive.shift_low at sf_85_2v0_rchigh: -0.000474 against -0.00022171, -0.00017499, -0.00026486 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at sf_85_2v0_rchigh: 0.44538 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at sf_85_2v0_rchigh: 0.44538 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at sf_85_2v0_rchigh: 0.44538 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- trim.vref_code0_v at sf_85_2v0_rchigh: 0.7607 against 0.805, 0.80946, 0.80852 at tt, slow and fast
- trim.vref_code32_v at sf_85_2v0_rchigh: 0.85384 against 0.90368, 0.90924, 0.9071 at tt, slow and fast
- trim.vref_code63_v at sf_85_2v0_rchigh: 0.96871 against 1.0254, 1.0325, 1.0286 at tt, slow and fast
- loop.t0_db at fs_m40_1v6_rclow: 66.339 against 63.872, 63.18, 64.101 at tt, slow and fast
- loop.a_normal_db at fs_m40_1v6_rclow: 71.986 against 69.519, 68.827, 69.748 at tt, slow and fast
- loop.a0_db at fs_m40_1v6_rclow: 71.626 against 69.519, 68.827, 68.467 at tt, slow and fast
- loop.t0_db (vdd=1.6) at fs_m40_1v6_rclow: 66.339 against 63.299, 63.18, 62.477 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at fs_m40_1v6_rclow: 71.986 against 68.947, 68.827, 68.124 at tt, slow and fast
- loop.t0_db (vtrim=0) at fs_m40_1v6_rclow: 67.84 against 65.469, 65.05, 65.495 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at fs_m40_1v6_rclow: 72.481 against 70.111, 69.688, 70.142 at tt, slow and fast
- loop.a0_db (vtrim=63) at fs_m40_1v6_rclow: 71.084 against 68.62, 67.479, 68.471 at tt, slow and fast
- tc.vcore_min at fs_m40_1v6_rclow: 0.49916 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at fs_m40_1v6_rclow: 0.95747 against 0.90361, 0.90695, 0.90209 at tt, slow and fast
- tc.vref_max at fs_m40_1v6_rclow: 0.96491 against 0.90665, 0.90942, 0.9071 at tt, slow and fast
- tc.vref_27c_v at fs_m40_1v6_rclow: 0.95813 against 0.90369, 0.90703, 0.90243 at tt, slow and fast
- tc.vcore_min (vtrim=0) at fs_m40_1v6_rclow: 0.49916 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=0) at fs_m40_1v6_rclow: 0.85283 against 0.80493, 0.80748, 0.80397 at tt, slow and fast
- tc.vref_max (vtrim=0) at fs_m40_1v6_rclow: 0.85958 against 0.80772, 0.80976, 0.80852 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at fs_m40_1v6_rclow: 0.85345 against 0.80501, 0.80756, 0.80428 at tt, slow and fast
- tc.tc_shift_ppm (vtrim=0) at fs_m40_1v6_rclow: 1.2035 against 0.80703, 0.80614, 0.88738 at tt, slow and fast
- tc.vcore_min (vtrim=63) at fs_m40_1v6_rclow: 0.49916 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=63) at fs_m40_1v6_rclow: 1.0866 against 1.0254, 1.0298, 1.0231 at tt, slow and fast
- tc.vref_max (vtrim=63) at fs_m40_1v6_rclow: 1.0948 against 1.0288, 1.0325, 1.0286 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at fs_m40_1v6_rclow: 1.0873 against 1.0254, 1.0299, 1.0234 at tt, slow and fast
- dac.trim_range_mv at fs_m40_1v6_rclow: 21.637 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.trim_low_mv at fs_m40_1v6_rclow: 21.637 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.trim_high_mv at fs_m40_1v6_rclow: 22.451 against 18.864, 19.646, 18.684 at tt, slow and fast
- dac.step_mv at fs_m40_1v6_rclow: 0.68872 against 0.58378, 0.60353, 0.58208 at tt, slow and fast
- dac.offset_code0_mv at fs_m40_1v6_rclow: -21.29 against -18.209, -18.684, -18.279 at tt, slow and fast
- dac.offset_code63_mv at fs_m40_1v6_rclow: 22.1 against 18.569, 19.338, 18.392 at tt, slow and fast
- dac.trim_range_mv (vtrim=0) at fs_m40_1v6_rclow: 21.615 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.trim_low_mv (vtrim=0) at fs_m40_1v6_rclow: 21.615 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.trim_high_mv (vtrim=0) at fs_m40_1v6_rclow: 22.482 against 18.902, 19.689, 18.721 at tt, slow and fast
- dac.step_mv (vtrim=0) at fs_m40_1v6_rclow: 0.68886 against 0.58396, 0.60376, 0.58223 at tt, slow and fast
- dac.offset_code0_mv (vtrim=0) at fs_m40_1v6_rclow: -21.267 against -18.183, -18.655, -18.252 at tt, slow and fast
- dac.offset_code63_mv (vtrim=0) at fs_m40_1v6_rclow: 22.131 against 18.607, 19.381, 18.428 at tt, slow and fast
- dac.trim_range_mv (vtrim=63) at fs_m40_1v6_rclow: 21.667 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.trim_low_mv (vtrim=63) at fs_m40_1v6_rclow: 21.667 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.trim_high_mv (vtrim=63) at fs_m40_1v6_rclow: 22.408 against 18.812, 19.585, 18.637 at tt, slow and fast
- dac.step_mv (vtrim=63) at fs_m40_1v6_rclow: 0.68852 against 0.58351, 0.60318, 0.58187 at tt, slow and fast
- dac.offset_code0_mv (vtrim=63) at fs_m40_1v6_rclow: -21.319 against -18.244, -18.723, -18.314 at tt, slow and fast
- dac.offset_code63_mv (vtrim=63) at fs_m40_1v6_rclow: 22.058 against 18.517, 19.277, 18.344 at tt, slow and fast
- overdrive.shift_low at fs_m40_1v6_rclow: 5.7446e-05 against -0.00022171, -0.00017499, -0.00026486 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at fs_m40_1v6_rclow: 0.50024 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at fs_m40_1v6_rclow: 0.50024 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at fs_m40_1v6_rclow: 0.50024 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- trim.vref_code0_v at fs_m40_1v6_rclow: 0.85474 against 0.805, 0.80946, 0.80852 at tt, slow and fast
- trim.vref_code32_v at fs_m40_1v6_rclow: 0.95966 against 0.90368, 0.90924, 0.9071 at tt, slow and fast
- trim.vref_code63_v at fs_m40_1v6_rclow: 1.0892 against 1.0254, 1.0325, 1.0286 at tt, slow and fast
- loop.t0_db at fs_m40_2v0_rclow: 66.99 against 63.872, 63.18, 64.101 at tt, slow and fast
- loop.a_normal_db at fs_m40_2v0_rclow: 72.637 against 69.519, 68.827, 69.748 at tt, slow and fast
- loop.a0_db at fs_m40_2v0_rclow: 72.472 against 69.519, 68.827, 68.467 at tt, slow and fast
- loop.t0_db (vdd=1.6) at fs_m40_2v0_rclow: 66.339 against 63.299, 63.18, 62.477 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at fs_m40_2v0_rclow: 71.986 against 68.947, 68.827, 68.124 at tt, slow and fast
- loop.t0_db (vtrim=0) at fs_m40_2v0_rclow: 68.339 against 65.469, 65.05, 65.495 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at fs_m40_2v0_rclow: 72.98 against 70.111, 69.688, 70.142 at tt, slow and fast
- loop.a0_db (vtrim=63) at fs_m40_2v0_rclow: 72.112 against 68.62, 67.479, 68.471 at tt, slow and fast
- tc.vcore_min at fs_m40_2v0_rclow: 0.49968 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at fs_m40_2v0_rclow: 0.95839 against 0.90361, 0.90695, 0.90209 at tt, slow and fast
- tc.vref_max at fs_m40_2v0_rclow: 0.96574 against 0.90665, 0.90942, 0.9071 at tt, slow and fast
- tc.vref_27c_v at fs_m40_2v0_rclow: 0.95901 against 0.90369, 0.90703, 0.90243 at tt, slow and fast
- tc.vcore_min (vtrim=0) at fs_m40_2v0_rclow: 0.49968 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=0) at fs_m40_2v0_rclow: 0.85365 against 0.80493, 0.80748, 0.80397 at tt, slow and fast
- tc.vref_max (vtrim=0) at fs_m40_2v0_rclow: 0.8603 against 0.80772, 0.80976, 0.80852 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at fs_m40_2v0_rclow: 0.85423 against 0.80501, 0.80756, 0.80428 at tt, slow and fast
- tc.vcore_min (vtrim=63) at fs_m40_2v0_rclow: 0.49968 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=63) at fs_m40_2v0_rclow: 1.0877 against 1.0254, 1.0298, 1.0231 at tt, slow and fast
- tc.vref_max (vtrim=63) at fs_m40_2v0_rclow: 1.0958 against 1.0288, 1.0325, 1.0286 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at fs_m40_2v0_rclow: 1.0883 against 1.0254, 1.0299, 1.0234 at tt, slow and fast
- overdrive.shift_low at fs_m40_2v0_rclow: 8.7117e-05 against -0.00022171, -0.00017499, -0.00026486 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at fs_m40_2v0_rclow: 0.50082 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at fs_m40_2v0_rclow: 0.50082 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at fs_m40_2v0_rclow: 0.50082 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- trim.vref_code0_v at fs_m40_2v0_rclow: 0.85568 against 0.805, 0.80946, 0.80852 at tt, slow and fast
- trim.vref_code32_v at fs_m40_2v0_rclow: 0.96072 against 0.90368, 0.90924, 0.9071 at tt, slow and fast
- trim.vref_code63_v at fs_m40_2v0_rclow: 1.0904 against 1.0254, 1.0325, 1.0286 at tt, slow and fast
- loop.t0_db at fs_85_1v6_rclow: 60.549 against 63.872, 63.18, 64.101 at tt, slow and fast
- loop.a_normal_db at fs_85_1v6_rclow: 66.196 against 69.519, 68.827, 69.748 at tt, slow and fast
- loop.a_cal_db at fs_85_1v6_rclow: 64.219 against 69.844, 70.183, 68.467 at tt, slow and fast
- loop.a0_db at fs_85_1v6_rclow: 64.219 against 69.519, 68.827, 68.467 at tt, slow and fast
- loop.t0_db (vdd=1.6) at fs_85_1v6_rclow: 60.549 against 63.299, 63.18, 62.477 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at fs_85_1v6_rclow: 66.196 against 68.947, 68.827, 68.124 at tt, slow and fast
- loop.t0_db (vtrim=0) at fs_85_1v6_rclow: 61.889 against 65.469, 65.05, 65.495 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at fs_85_1v6_rclow: 66.531 against 70.111, 69.688, 70.142 at tt, slow and fast
- loop.a_cal_db (vtrim=0) at fs_85_1v6_rclow: 64.236 against 69.846, 70.17, 68.459 at tt, slow and fast
- loop.a0_db (vtrim=0) at fs_85_1v6_rclow: 64.236 against 69.846, 69.688, 68.459 at tt, slow and fast
- loop.a_cal_db (vtrim=63) at fs_85_1v6_rclow: 64.203 against 69.836, 70.186, 68.471 at tt, slow and fast
- loop.a0_db (vtrim=63) at fs_85_1v6_rclow: 64.203 against 68.62, 67.479, 68.471 at tt, slow and fast
- tc.vcore_min at fs_85_1v6_rclow: 0.49916 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at fs_85_1v6_rclow: 0.95747 against 0.90361, 0.90695, 0.90209 at tt, slow and fast
- tc.vref_max at fs_85_1v6_rclow: 0.96491 against 0.90665, 0.90942, 0.9071 at tt, slow and fast
- tc.vref_27c_v at fs_85_1v6_rclow: 0.95813 against 0.90369, 0.90703, 0.90243 at tt, slow and fast
- tc.vcore_min (vtrim=0) at fs_85_1v6_rclow: 0.49916 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=0) at fs_85_1v6_rclow: 0.85283 against 0.80493, 0.80748, 0.80397 at tt, slow and fast
- tc.vref_max (vtrim=0) at fs_85_1v6_rclow: 0.85958 against 0.80772, 0.80976, 0.80852 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at fs_85_1v6_rclow: 0.85345 against 0.80501, 0.80756, 0.80428 at tt, slow and fast
- tc.tc_shift_ppm (vtrim=0) at fs_85_1v6_rclow: 1.2035 against 0.80703, 0.80614, 0.88738 at tt, slow and fast
- tc.vcore_min (vtrim=63) at fs_85_1v6_rclow: 0.49916 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=63) at fs_85_1v6_rclow: 1.0866 against 1.0254, 1.0298, 1.0231 at tt, slow and fast
- tc.vref_max (vtrim=63) at fs_85_1v6_rclow: 1.0948 against 1.0288, 1.0325, 1.0286 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at fs_85_1v6_rclow: 1.0873 against 1.0254, 1.0299, 1.0234 at tt, slow and fast
- dac.trim_range_mv at fs_85_1v6_rclow: 21.539 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.trim_low_mv at fs_85_1v6_rclow: 21.539 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.trim_high_mv at fs_85_1v6_rclow: 21.706 against 18.864, 19.646, 18.684 at tt, slow and fast
- dac.step_mv at fs_85_1v6_rclow: 0.67564 against 0.58378, 0.60353, 0.58208 at tt, slow and fast
- dac.offset_code0_mv at fs_85_1v6_rclow: -21.2 against -18.209, -18.684, -18.279 at tt, slow and fast
- dac.offset_code63_mv at fs_85_1v6_rclow: 21.365 against 18.569, 19.338, 18.392 at tt, slow and fast
- dac.trim_range_mv (vtrim=0) at fs_85_1v6_rclow: 21.494 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.trim_low_mv (vtrim=0) at fs_85_1v6_rclow: 21.494 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.trim_high_mv (vtrim=0) at fs_85_1v6_rclow: 21.764 against 18.902, 19.689, 18.721 at tt, slow and fast
- dac.step_mv (vtrim=0) at fs_85_1v6_rclow: 0.67585 against 0.58396, 0.60376, 0.58223 at tt, slow and fast
- dac.offset_code0_mv (vtrim=0) at fs_85_1v6_rclow: -21.155 against -18.183, -18.655, -18.252 at tt, slow and fast
- dac.offset_code63_mv (vtrim=0) at fs_85_1v6_rclow: 21.423 against 18.607, 19.381, 18.428 at tt, slow and fast
- dac.trim_range_mv (vtrim=63) at fs_85_1v6_rclow: 21.596 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.trim_low_mv (vtrim=63) at fs_85_1v6_rclow: 21.596 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.trim_high_mv (vtrim=63) at fs_85_1v6_rclow: 21.628 against 18.812, 19.585, 18.637 at tt, slow and fast
- dac.step_mv (vtrim=63) at fs_85_1v6_rclow: 0.67531 against 0.58351, 0.60318, 0.58187 at tt, slow and fast
- dac.offset_code0_mv (vtrim=63) at fs_85_1v6_rclow: -21.258 against -18.244, -18.723, -18.314 at tt, slow and fast
- dac.offset_code63_mv (vtrim=63) at fs_85_1v6_rclow: 21.287 against 18.517, 19.277, 18.344 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at fs_85_1v6_rclow: 0.50322 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at fs_85_1v6_rclow: 0.50322 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at fs_85_1v6_rclow: 0.50322 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- trim.vref_code0_v at fs_85_1v6_rclow: 0.85958 against 0.805, 0.80946, 0.80852 at tt, slow and fast
- trim.vref_code32_v at fs_85_1v6_rclow: 0.96491 against 0.90368, 0.90924, 0.9071 at tt, slow and fast
- trim.vref_code63_v at fs_85_1v6_rclow: 1.0948 against 1.0254, 1.0325, 1.0286 at tt, slow and fast
- loop.t0_db (vdd=1.6) at fs_85_2v0_rclow: 60.549 against 63.299, 63.18, 62.477 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at fs_85_2v0_rclow: 66.196 against 68.947, 68.827, 68.124 at tt, slow and fast
- tc.vcore_min at fs_85_2v0_rclow: 0.49968 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at fs_85_2v0_rclow: 0.95839 against 0.90361, 0.90695, 0.90209 at tt, slow and fast
- tc.vref_max at fs_85_2v0_rclow: 0.96574 against 0.90665, 0.90942, 0.9071 at tt, slow and fast
- tc.vref_27c_v at fs_85_2v0_rclow: 0.95901 against 0.90369, 0.90703, 0.90243 at tt, slow and fast
- tc.vcore_min (vtrim=0) at fs_85_2v0_rclow: 0.49968 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=0) at fs_85_2v0_rclow: 0.85365 against 0.80493, 0.80748, 0.80397 at tt, slow and fast
- tc.vref_max (vtrim=0) at fs_85_2v0_rclow: 0.8603 against 0.80772, 0.80976, 0.80852 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at fs_85_2v0_rclow: 0.85423 against 0.80501, 0.80756, 0.80428 at tt, slow and fast
- tc.vcore_min (vtrim=63) at fs_85_2v0_rclow: 0.49968 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=63) at fs_85_2v0_rclow: 1.0877 against 1.0254, 1.0298, 1.0231 at tt, slow and fast
- tc.vref_max (vtrim=63) at fs_85_2v0_rclow: 1.0958 against 1.0288, 1.0325, 1.0286 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at fs_85_2v0_rclow: 1.0883 against 1.0254, 1.0299, 1.0234 at tt, slow and fast
- dac.trim_range_mv at fs_85_2v0_rclow: 20.108 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.trim_low_mv at fs_85_2v0_rclow: 20.108 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.offset_code0_mv at fs_85_2v0_rclow: -19.792 against -18.209, -18.684, -18.279 at tt, slow and fast
- dac.trim_range_mv (vtrim=0) at fs_85_2v0_rclow: 20.077 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.trim_low_mv (vtrim=0) at fs_85_2v0_rclow: 20.077 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.offset_code0_mv (vtrim=0) at fs_85_2v0_rclow: -19.76 against -18.183, -18.655, -18.252 at tt, slow and fast
- dac.trim_range_mv (vtrim=63) at fs_85_2v0_rclow: 20.149 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.trim_low_mv (vtrim=63) at fs_85_2v0_rclow: 20.149 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.offset_code0_mv (vtrim=63) at fs_85_2v0_rclow: -19.832 against -18.244, -18.723, -18.314 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at fs_85_2v0_rclow: 0.50365 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at fs_85_2v0_rclow: 0.50365 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at fs_85_2v0_rclow: 0.50365 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- trim.vref_code0_v at fs_85_2v0_rclow: 0.8603 against 0.805, 0.80946, 0.80852 at tt, slow and fast
- trim.vref_code32_v at fs_85_2v0_rclow: 0.96574 against 0.90368, 0.90924, 0.9071 at tt, slow and fast
- trim.vref_code63_v at fs_85_2v0_rclow: 1.0958 against 1.0254, 1.0325, 1.0286 at tt, slow and fast
- tc.vcore_min at fs_m40_1v6_rchigh: 0.48674 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at fs_m40_1v6_rchigh: 0.93341 against 0.90361, 0.90695, 0.90209 at tt, slow and fast
- tc.vref_max at fs_m40_1v6_rchigh: 0.93878 against 0.90665, 0.90942, 0.9071 at tt, slow and fast
- tc.vref_27c_v at fs_m40_1v6_rchigh: 0.93344 against 0.90369, 0.90703, 0.90243 at tt, slow and fast
- tc.vcore_min (vtrim=0) at fs_m40_1v6_rchigh: 0.48674 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=0) at fs_m40_1v6_rchigh: 0.83154 against 0.80493, 0.80748, 0.80397 at tt, slow and fast
- tc.vref_max (vtrim=0) at fs_m40_1v6_rchigh: 0.83624 against 0.80772, 0.80976, 0.80852 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at fs_m40_1v6_rchigh: 0.83156 against 0.80501, 0.80756, 0.80428 at tt, slow and fast
- tc.vcore_min (vtrim=63) at fs_m40_1v6_rchigh: 0.48674 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=63) at fs_m40_1v6_rchigh: 1.0591 against 1.0254, 1.0298, 1.0231 at tt, slow and fast
- tc.vref_max (vtrim=63) at fs_m40_1v6_rchigh: 1.0653 against 1.0288, 1.0325, 1.0286 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at fs_m40_1v6_rchigh: 1.0591 against 1.0254, 1.0299, 1.0234 at tt, slow and fast
- dac.trim_range_mv at fs_m40_1v6_rchigh: 19.977 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.trim_low_mv at fs_m40_1v6_rchigh: 19.977 against 18.502, 18.989, 18.571 at tt, slow and fast
- dac.offset_code0_mv at fs_m40_1v6_rchigh: -19.656 against -18.209, -18.684, -18.279 at tt, slow and fast
- dac.trim_range_mv (vtrim=0) at fs_m40_1v6_rchigh: 19.946 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.trim_low_mv (vtrim=0) at fs_m40_1v6_rchigh: 19.946 against 18.476, 18.96, 18.544 at tt, slow and fast
- dac.offset_code0_mv (vtrim=0) at fs_m40_1v6_rchigh: -19.625 against -18.183, -18.655, -18.252 at tt, slow and fast
- dac.trim_range_mv (vtrim=63) at fs_m40_1v6_rchigh: 20.018 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.trim_low_mv (vtrim=63) at fs_m40_1v6_rchigh: 20.018 against 18.537, 19.028, 18.606 at tt, slow and fast
- dac.offset_code0_mv (vtrim=63) at fs_m40_1v6_rchigh: -19.698 against -18.244, -18.723, -18.314 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at fs_m40_1v6_rchigh: 0.4894 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at fs_m40_1v6_rchigh: 0.4894 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at fs_m40_1v6_rchigh: 0.4894 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- trim.vref_code0_v at fs_m40_1v6_rchigh: 0.83624 against 0.805, 0.80946, 0.80852 at tt, slow and fast
- trim.vref_code32_v at fs_m40_1v6_rchigh: 0.93878 against 0.90368, 0.90924, 0.9071 at tt, slow and fast
- trim.vref_code63_v at fs_m40_1v6_rchigh: 1.0653 against 1.0254, 1.0325, 1.0286 at tt, slow and fast
- tc.vcore_min at fs_m40_2v0_rchigh: 0.48725 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at fs_m40_2v0_rchigh: 0.93437 against 0.90361, 0.90695, 0.90209 at tt, slow and fast
- tc.vref_max at fs_m40_2v0_rchigh: 0.93987 against 0.90665, 0.90942, 0.9071 at tt, slow and fast
- tc.vref_27c_v at fs_m40_2v0_rchigh: 0.93439 against 0.90369, 0.90703, 0.90243 at tt, slow and fast
- tc.vcore_min (vtrim=0) at fs_m40_2v0_rchigh: 0.48725 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=0) at fs_m40_2v0_rchigh: 0.83237 against 0.80493, 0.80748, 0.80397 at tt, slow and fast
- tc.vref_max (vtrim=0) at fs_m40_2v0_rchigh: 0.8372 against 0.80772, 0.80976, 0.80852 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at fs_m40_2v0_rchigh: 0.83239 against 0.80501, 0.80756, 0.80428 at tt, slow and fast
- tc.vcore_min (vtrim=63) at fs_m40_2v0_rchigh: 0.48725 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=63) at fs_m40_2v0_rchigh: 1.0602 against 1.0254, 1.0298, 1.0231 at tt, slow and fast
- tc.vref_max (vtrim=63) at fs_m40_2v0_rchigh: 1.0666 against 1.0288, 1.0325, 1.0286 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at fs_m40_2v0_rchigh: 1.0602 against 1.0254, 1.0299, 1.0234 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at fs_m40_2v0_rchigh: 0.48999 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at fs_m40_2v0_rchigh: 0.48999 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at fs_m40_2v0_rchigh: 0.48999 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- trim.vref_code0_v at fs_m40_2v0_rchigh: 0.8372 against 0.805, 0.80946, 0.80852 at tt, slow and fast
- trim.vref_code32_v at fs_m40_2v0_rchigh: 0.93987 against 0.90368, 0.90924, 0.9071 at tt, slow and fast
- trim.vref_code63_v at fs_m40_2v0_rchigh: 1.0666 against 1.0254, 1.0325, 1.0286 at tt, slow and fast
- loop.t0_db at fs_85_1v6_rchigh: 57.995 against 63.872, 63.18, 64.101 at tt, slow and fast
- loop.a_normal_db at fs_85_1v6_rchigh: 63.643 against 69.519, 68.827, 69.748 at tt, slow and fast
- loop.a_cal_db at fs_85_1v6_rchigh: 62.374 against 69.844, 70.183, 68.467 at tt, slow and fast
- loop.a0_db at fs_85_1v6_rchigh: 62.374 against 69.519, 68.827, 68.467 at tt, slow and fast
- loop.t0_db (vdd=1.6) at fs_85_1v6_rchigh: 57.995 against 63.299, 63.18, 62.477 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at fs_85_1v6_rchigh: 63.643 against 68.947, 68.827, 68.124 at tt, slow and fast
- loop.t0_db (vtrim=0) at fs_85_1v6_rchigh: 59.642 against 65.469, 65.05, 65.495 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at fs_85_1v6_rchigh: 64.285 against 70.111, 69.688, 70.142 at tt, slow and fast
- loop.a_cal_db (vtrim=0) at fs_85_1v6_rchigh: 62.393 against 69.846, 70.17, 68.459 at tt, slow and fast
- loop.a0_db (vtrim=0) at fs_85_1v6_rchigh: 62.393 against 69.846, 69.688, 68.459 at tt, slow and fast
- loop.t0_db (vtrim=63) at fs_85_1v6_rchigh: 55.695 against 61.874, 60.727, 62.428 at tt, slow and fast
- loop.a_normal_db (vtrim=63) at fs_85_1v6_rchigh: 62.44 against 68.62, 67.479, 69.168 at tt, slow and fast
- loop.a_cal_db (vtrim=63) at fs_85_1v6_rchigh: 62.356 against 69.836, 70.186, 68.471 at tt, slow and fast
- loop.a0_db (vtrim=63) at fs_85_1v6_rchigh: 62.356 against 68.62, 67.479, 68.471 at tt, slow and fast
- tc.vcore_min at fs_85_1v6_rchigh: 0.48674 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at fs_85_1v6_rchigh: 0.93341 against 0.90361, 0.90695, 0.90209 at tt, slow and fast
- tc.vref_max at fs_85_1v6_rchigh: 0.93878 against 0.90665, 0.90942, 0.9071 at tt, slow and fast
- tc.vref_27c_v at fs_85_1v6_rchigh: 0.93344 against 0.90369, 0.90703, 0.90243 at tt, slow and fast
- tc.vcore_min (vtrim=0) at fs_85_1v6_rchigh: 0.48674 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=0) at fs_85_1v6_rchigh: 0.83154 against 0.80493, 0.80748, 0.80397 at tt, slow and fast
- tc.vref_max (vtrim=0) at fs_85_1v6_rchigh: 0.83624 against 0.80772, 0.80976, 0.80852 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at fs_85_1v6_rchigh: 0.83156 against 0.80501, 0.80756, 0.80428 at tt, slow and fast
- tc.vcore_min (vtrim=63) at fs_85_1v6_rchigh: 0.48674 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=63) at fs_85_1v6_rchigh: 1.0591 against 1.0254, 1.0298, 1.0231 at tt, slow and fast
- tc.vref_max (vtrim=63) at fs_85_1v6_rchigh: 1.0653 against 1.0288, 1.0325, 1.0286 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at fs_85_1v6_rchigh: 1.0591 against 1.0254, 1.0299, 1.0234 at tt, slow and fast
- overdrive.trip_time at fs_85_1v6_rchigh: 0.00010342 against 8.8652e-05, 8.3397e-05, 8.9846e-05 at tt, slow and fast
- overdrive.shift_low at fs_85_1v6_rchigh: -0.00049008 against -0.00022171, -0.00017499, -0.00026486 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at fs_85_1v6_rchigh: 0.48866 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at fs_85_1v6_rchigh: 0.48866 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at fs_85_1v6_rchigh: 0.48866 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- trim.vref_code0_v at fs_85_1v6_rchigh: 0.83471 against 0.805, 0.80946, 0.80852 at tt, slow and fast
- trim.vref_code32_v at fs_85_1v6_rchigh: 0.93688 against 0.90368, 0.90924, 0.9071 at tt, slow and fast
- trim.vref_code63_v at fs_85_1v6_rchigh: 1.0629 against 1.0254, 1.0325, 1.0286 at tt, slow and fast
- loop.t0_db at fs_85_2v0_rchigh: 60.518 against 63.872, 63.18, 64.101 at tt, slow and fast
- loop.a_normal_db at fs_85_2v0_rchigh: 66.165 against 69.519, 68.827, 69.748 at tt, slow and fast
- loop.a0_db at fs_85_2v0_rchigh: 65.136 against 69.519, 68.827, 68.467 at tt, slow and fast
- loop.t0_db (vdd=1.6) at fs_85_2v0_rchigh: 57.995 against 63.299, 63.18, 62.477 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at fs_85_2v0_rchigh: 63.643 against 68.947, 68.827, 68.124 at tt, slow and fast
- loop.t0_db (vtrim=0) at fs_85_2v0_rchigh: 62.176 against 65.469, 65.05, 65.495 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at fs_85_2v0_rchigh: 66.819 against 70.111, 69.688, 70.142 at tt, slow and fast
- loop.a0_db (vtrim=0) at fs_85_2v0_rchigh: 65.13 against 69.846, 69.688, 68.459 at tt, slow and fast
- loop.a0_db (vtrim=63) at fs_85_2v0_rchigh: 65.132 against 68.62, 67.479, 68.471 at tt, slow and fast
- tc.vcore_min at fs_85_2v0_rchigh: 0.48725 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min at fs_85_2v0_rchigh: 0.93437 against 0.90361, 0.90695, 0.90209 at tt, slow and fast
- tc.vref_max at fs_85_2v0_rchigh: 0.93987 against 0.90665, 0.90942, 0.9071 at tt, slow and fast
- tc.vref_27c_v at fs_85_2v0_rchigh: 0.93439 against 0.90369, 0.90703, 0.90243 at tt, slow and fast
- tc.vcore_min (vtrim=0) at fs_85_2v0_rchigh: 0.48725 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=0) at fs_85_2v0_rchigh: 0.83237 against 0.80493, 0.80748, 0.80397 at tt, slow and fast
- tc.vref_max (vtrim=0) at fs_85_2v0_rchigh: 0.8372 against 0.80772, 0.80976, 0.80852 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at fs_85_2v0_rchigh: 0.83239 against 0.80501, 0.80756, 0.80428 at tt, slow and fast
- tc.vcore_min (vtrim=63) at fs_85_2v0_rchigh: 0.48725 against 0.47119, 0.47291, 0.4704 at tt, slow and fast
- tc.vref_min (vtrim=63) at fs_85_2v0_rchigh: 1.0602 against 1.0254, 1.0298, 1.0231 at tt, slow and fast
- tc.vref_max (vtrim=63) at fs_85_2v0_rchigh: 1.0666 against 1.0288, 1.0325, 1.0286 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at fs_85_2v0_rchigh: 1.0602 against 1.0254, 1.0299, 1.0234 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at fs_85_2v0_rchigh: 0.489 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at fs_85_2v0_rchigh: 0.489 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- coreloop.vcore_v at fs_85_2v0_rchigh: 0.489 against 0.47125, 0.474, 0.47313 at tt, slow and fast
- trim.vref_code0_v at fs_85_2v0_rchigh: 0.8353 against 0.805, 0.80946, 0.80852 at tt, slow and fast
- trim.vref_code32_v at fs_85_2v0_rchigh: 0.93756 against 0.90368, 0.90924, 0.9071 at tt, slow and fast
- trim.vref_code63_v at fs_85_2v0_rchigh: 1.0637 against 1.0254, 1.0325, 1.0286 at tt, slow and fast

## VREF at 27 C

VCORE adds a PTAT share, the VGS difference of the subthreshold pair over a resistor ratio, to a CTAT share, the VGS of one subthreshold nfet_01v8 over R3. The CTAT share is an absolute VGS and follows the nfet_01v8 threshold, while pfet_01v8_lvt mirrors set how much of each share reaches R4, so VCORE also follows the pfet_01v8_lvt threshold. In the ss and ff corners both thresholds move the same way and the two effects largely cancel. The skewed corners move them apart (in the kit's fs corner the nfet_01v8 threshold rises by about 27 mV while the pfet_01v8_lvt threshold falls by about 155 mV), so the effects add there and the untrimmed VREF moves furthest. The absolute trim (VTRIM) must bring every corner back to 0.9 V.

The table gives the tc bench's VREF at 27 C at the untrimmed code 100000 and, where the rows run them, at codes 0 and 63. VREF at 27 C lies from 0.9024 to 0.9024 V at fast, from 0.8768 to 0.9024 V at ff, from 0.9334 to 0.9590 V at fs, from 0.8511 to 0.8781 V at sf, from 0.9070 to 0.9070 V at slow, from 0.9070 to 0.9340 V at ss, from 0.9037 to 0.9037 V at tt.

| Corner | Process | VREF at 27 C (V) | From 0.9 V (mV) | From 0.9 V (%) | Code 0 (V) | Code 63 (V) | 0.9 V within the trim |
|---|---|---|---|---|---|---|---|
| tt | tt | 0.90369 | +3.7 | +0.41 | 0.80501 | 1.0254 | yes |
| slow | slow | 0.90703 | +7.0 | +0.78 | 0.80756 | 1.0299 | yes |
| fast | fast | 0.90243 | +2.4 | +0.27 | 0.80428 | 1.0234 | yes |
| ss_m40_2v0 | ss | 0.9081 | +8.1 | +0.90 | 0.80851 | 1.0311 | yes |
| ff_85_1v6 | ff | 0.90155 | +1.5 | +0.17 | 0.8035 | 1.0224 | yes |
| ss_85_1v6 | ss | 0.90703 | +7.0 | +0.78 | 0.80756 | 1.0299 | yes |
| ss_85_2v0 | ss | 0.9081 | +8.1 | +0.90 | 0.80851 | 1.0311 | yes |
| ff_m40_1v6 | ff | 0.90155 | +1.5 | +0.17 | 0.8035 | 1.0224 | yes |
| ff_m40_2v0 | ff | 0.90243 | +2.4 | +0.27 | 0.80428 | 1.0234 | yes |
| ss_m40_1v6_rclow | ss | 0.93306 | +33.1 | +3.67 | 0.83064 | 1.0596 | yes |
| ss_m40_2v0_rclow | ss | 0.93404 | +34.0 | +3.78 | 0.83151 | 1.0607 | yes |
| ff_85_1v6_rchigh | ff | 0.8768 | -23.2 | -2.58 | 0.78154 | 0.99416 | yes |
| ff_85_2v0_rchigh | ff | 0.87778 | -22.2 | -2.47 | 0.78241 | 0.9953 | yes |
| sf_m40_1v6_rclow | sf | 0.87714 | -22.9 | -2.54 | 0.78131 | 0.99542 | yes |
| sf_m40_2v0_rclow | sf | 0.87814 | -21.9 | -2.43 | 0.78219 | 0.99656 | yes |
| sf_85_1v6_rclow | sf | 0.87714 | -22.9 | -2.54 | 0.78131 | 0.99542 | yes |
| sf_85_2v0_rclow | sf | 0.87814 | -21.9 | -2.43 | 0.78219 | 0.99656 | yes |
| sf_m40_1v6_rchigh | sf | 0.85114 | -48.9 | -5.43 | 0.75823 | 0.96575 | yes |
| sf_m40_2v0_rchigh | sf | 0.85226 | -47.7 | -5.30 | 0.75923 | 0.96704 | yes |
| sf_85_1v6_rchigh | sf | 0.85114 | -48.9 | -5.43 | 0.75823 | 0.96575 | yes |
| sf_85_2v0_rchigh | sf | 0.85226 | -47.7 | -5.30 | 0.75923 | 0.96704 | yes |
| fs_m40_1v6_rclow | fs | 0.95813 | +58.1 | +6.46 | 0.85345 | 1.0873 | yes |
| fs_m40_2v0_rclow | fs | 0.95901 | +59.0 | +6.56 | 0.85423 | 1.0883 | yes |
| fs_85_1v6_rclow | fs | 0.95813 | +58.1 | +6.46 | 0.85345 | 1.0873 | yes |
| fs_85_2v0_rclow | fs | 0.95901 | +59.0 | +6.56 | 0.85423 | 1.0883 | yes |
| fs_m40_1v6_rchigh | fs | 0.93344 | +33.4 | +3.72 | 0.83156 | 1.0591 | yes |
| fs_m40_2v0_rchigh | fs | 0.93439 | +34.4 | +3.82 | 0.83239 | 1.0602 | yes |
| fs_85_1v6_rchigh | fs | 0.93344 | +33.4 | +3.72 | 0.83156 | 1.0591 | yes |
| fs_85_2v0_rchigh | fs | 0.93439 | +34.4 | +3.82 | 0.83239 | 1.0602 | yes |

Corners where 0.9 V lies outside the VREF of codes 0 and 63:

None.

## Cases

### loop at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.213 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 3.3102e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 64.14 | 63.872 | 63.18 | 64.101 | none | no |
| beta | 0.52194 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 69.788 | 69.519 | 68.827 | 69.748 | none | no |
| trip_v | 0.84544 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 58.761 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 69.88 | 69.844 | 70.183 | 68.467 | none | no |
| a0_db | 69.788 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vdd=1.6) | 83.609 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 2.9745e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | no |
| t0_db (vdd=1.6) | 63.18 | 63.299 | 63.18 | 62.477 | none | no |
| beta (vdd=1.6) | 0.52194 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 68.827 | 68.947 | 68.827 | 68.124 | none | no |
| trip_v (vdd=1.6) | 0.66717 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 53.455 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 70.183 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 68.827 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 87.011 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 3.5651e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 65.841 | 65.469 | 65.05 | 65.495 | none | no |
| beta (vtrim=0) | 0.58632 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 70.479 | 70.111 | 69.688 | 70.142 | none | no |
| trip_v (vtrim=0) | 0.84544 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 58.745 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 69.866 | 69.846 | 70.17 | 68.459 | none | no |
| a0_db (vtrim=0) | 69.866 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vtrim=63) | 87.613 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 3.1715e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 61.993 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.45958 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 68.746 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.84544 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 58.784 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 69.89 | 69.836 | 70.186 | 68.471 | none | no |
| a0_db (vtrim=63) | 68.746 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 50.968 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 52.029 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 49.782 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.4735 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min | 0.90804 | 0.90361 | 0.90695 | 0.90209 | none | no |
| vref_max | 0.91048 | 0.90665 | 0.90942 | 0.9071 | none | no |
| tc_ppm | 21.474 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.9081 | 0.90369 | 0.90703 | 0.90243 | none | no |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.4735 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min (vtrim=0) | 0.80845 | 0.80493 | 0.80748 | 0.80397 | none | no |
| vref_max (vtrim=0) | 0.81057 | 0.80772 | 0.80976 | 0.80852 | none | no |
| tc_ppm (vtrim=0) | 20.954 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.80851 | 0.80501 | 0.80756 | 0.80428 | none | no |
| tc_shift_ppm (vtrim=0) | 0.52086 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | yes, 3.5 spreads outside |
| vcore_min (vtrim=63) | 0.4735 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min (vtrim=63) | 1.0311 | 1.0254 | 1.0298 | 1.0231 | none | no |
| vref_max (vtrim=63) | 1.0339 | 1.0288 | 1.0325 | 1.0286 | none | no |
| tc_ppm (vtrim=63) | 22.184 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0311 | 1.0254 | 1.0299 | 1.0234 | none | no |
| tc_shift_ppm (vtrim=63) | 0.70989 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 17.309 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | yes, 2.4 spreads outside |
| trim_low_mv | 17.309 | 18.502 | 18.989 | 18.571 | none | yes, 2.4 spreads outside |
| trim_high_mv | 17.907 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.55013 | 0.58378 | 0.60353 | 0.58208 | none | no |
| offset_code0_mv | -17.031 | -18.209 | -18.684 | -18.279 | none | yes, 2.5 spreads outside |
| offset_code63_mv | 17.628 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 17.283 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 2.5 spreads outside |
| trim_low_mv (vtrim=0) | 17.283 | 18.476 | 18.96 | 18.544 | none | yes, 2.5 spreads outside |
| trim_high_mv (vtrim=0) | 17.945 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.55033 | 0.58396 | 0.60376 | 0.58223 | none | no |
| offset_code0_mv (vtrim=0) | -17.005 | -18.183 | -18.655 | -18.252 | none | yes, 2.5 spreads outside |
| offset_code63_mv (vtrim=0) | 17.666 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 17.343 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 2.4 spreads outside |
| trim_low_mv (vtrim=63) | 17.343 | 18.537 | 19.028 | 18.606 | none | yes, 2.4 spreads outside |
| trim_high_mv (vtrim=63) | 17.854 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.54985 | 0.58351 | 0.60318 | 0.58187 | none | no |
| offset_code0_mv (vtrim=63) | -17.065 | -18.244 | -18.723 | -18.314 | none | yes, 2.5 spreads outside |
| offset_code63_mv (vtrim=63) | 17.575 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.4544e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.84544 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.00013181 | -0.00022171 | -0.00017499 | -0.00026486 | none | no |
| shift_high | 0.0012186 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | -8.1329e-09 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 1.1038 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 1.2562 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 1.2562 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.47468 | 0.47125 | 0.474 | 0.47313 | none | no |
| start_us (ramp=1e-05) | 9.3125 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.47468 | 0.47125 | 0.474 | 0.47313 | none | no |

### coreloop at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 86.106 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.6214e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.775 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.47468 | 0.47125 | 0.474 | 0.47313 | none | no |

### trim at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34411 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43735 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.974 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.559 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.81057 | 0.805 | 0.80946 | 0.80852 | none | no |
| vref_code32_v | 0.91048 | 0.90368 | 0.90924 | 0.9071 | none | no |
| vref_code63_v | 1.0339 | 1.0254 | 1.0325 | 1.0286 | none | no |

### loop at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 69.62 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 3.3869e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 62.477 | 63.872 | 63.18 | 64.101 | none | no |
| beta | 0.52199 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 68.124 | 69.519 | 68.827 | 69.748 | none | no |
| trip_v | 0.75319 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 62.903 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 66.501 | 69.844 | 70.183 | 68.467 | none | no |
| a0_db | 66.501 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vdd=1.6) | 69.62 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 3.3869e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | no |
| t0_db (vdd=1.6) | 62.477 | 63.299 | 63.18 | 62.477 | none | no |
| beta (vdd=1.6) | 0.52199 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 68.124 | 68.947 | 68.827 | 68.124 | none | no |
| trip_v (vdd=1.6) | 0.75319 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 62.903 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 66.501 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 66.501 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 70.425 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 3.5933e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 63.922 | 65.469 | 65.05 | 65.495 | none | yes, 2.5 spreads outside |
| beta (vtrim=0) | 0.58568 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 68.569 | 70.111 | 69.688 | 70.142 | none | yes, 2.5 spreads outside |
| trip_v (vtrim=0) | 0.75319 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 62.887 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 66.518 | 69.846 | 70.17 | 68.459 | none | no |
| a0_db (vtrim=0) | 66.518 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vtrim=63) | 72.166 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 3.2375e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 60.6 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.46031 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 67.34 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.75319 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 62.925 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 66.484 | 69.836 | 70.186 | 68.471 | none | no |
| a0_db (vtrim=63) | 66.484 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 52.215 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 53.374 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 50.877 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.4699 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min | 0.90119 | 0.90361 | 0.90695 | 0.90209 | none | no |
| vref_max | 0.90641 | 0.90665 | 0.90942 | 0.9071 | none | no |
| tc_ppm | 46.227 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.90155 | 0.90369 | 0.90703 | 0.90243 | none | no |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.4699 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min (vtrim=0) | 0.80316 | 0.80493 | 0.80748 | 0.80397 | none | no |
| vref_max (vtrim=0) | 0.80791 | 0.80772 | 0.80976 | 0.80852 | none | no |
| tc_ppm (vtrim=0) | 47.215 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.8035 | 0.80501 | 0.80756 | 0.80428 | none | no |
| tc_shift_ppm (vtrim=0) | 0.98816 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.4699 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min (vtrim=63) | 1.022 | 1.0254 | 1.0298 | 1.0231 | none | no |
| vref_max (vtrim=63) | 1.0278 | 1.0288 | 1.0325 | 1.0286 | none | no |
| tc_ppm (vtrim=63) | 44.954 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0224 | 1.0254 | 1.0299 | 1.0234 | none | no |
| tc_shift_ppm (vtrim=63) | 1.273 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 19.84 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 19.84 | 18.502 | 18.989 | 18.571 | none | no |
| trim_high_mv | 19.939 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.62151 | 0.58378 | 0.60353 | 0.58208 | none | no |
| offset_code0_mv | -19.529 | -18.209 | -18.684 | -18.279 | none | no |
| offset_code63_mv | 19.626 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 19.808 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 19.808 | 18.476 | 18.96 | 18.544 | none | no |
| trim_high_mv (vtrim=0) | 19.983 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.6217 | 0.58396 | 0.60376 | 0.58223 | none | no |
| offset_code0_mv (vtrim=0) | -19.497 | -18.183 | -18.655 | -18.252 | none | no |
| offset_code63_mv (vtrim=0) | 19.67 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 19.88 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 19.882 | 18.537 | 19.028 | 18.606 | none | no |
| trim_high_mv (vtrim=63) | 19.88 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.62125 | 0.58351 | 0.60318 | 0.58187 | none | no |
| offset_code0_mv (vtrim=63) | -19.571 | -18.244 | -18.723 | -18.314 | none | no |
| offset_code63_mv (vtrim=63) | 19.567 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 9.4149e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.75319 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.00030289 | -0.00022171 | -0.00017499 | -0.00026486 | none | no |
| shift_high | 0.00095846 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | -1.7853e-09 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 0.71321 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 0.57287 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 0.71321 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.47276 | 0.47125 | 0.474 | 0.47313 | none | no |
| start_us (ramp=1e-05) | 5.6125 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.47276 | 0.47125 | 0.474 | 0.47313 | none | no |

### coreloop at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 83.736 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 8.3609e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.84 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.47276 | 0.47125 | 0.474 | 0.47313 | none | no |

### trim at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34074 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.4319 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.867 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.389 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.80791 | 0.805 | 0.80946 | 0.80852 | none | no |
| vref_code32_v | 0.90641 | 0.90368 | 0.90924 | 0.9071 | none | no |
| vref_code63_v | 1.0278 | 1.0254 | 1.0325 | 1.0286 | none | no |

### loop at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 74.606 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.5156e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 60.766 | 63.872 | 63.18 | 64.101 | none | yes, 2.6 spreads outside |
| beta | 0.52195 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 66.414 | 69.519 | 68.827 | 69.748 | none | yes, 2.6 spreads outside |
| trip_v | 0.72614 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 52.867 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 64.505 | 69.844 | 70.183 | 68.467 | none | yes, 2.3 spreads outside |
| a0_db | 64.505 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | yes, 3.8 spreads outside |
| pm_deg (vdd=1.6) | 74.606 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 2.5156e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | no |
| t0_db (vdd=1.6) | 60.766 | 63.299 | 63.18 | 62.477 | none | yes, 2.1 spreads outside |
| beta (vdd=1.6) | 0.52195 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 66.414 | 68.947 | 68.827 | 68.124 | none | yes, 2.1 spreads outside |
| trip_v (vdd=1.6) | 0.72614 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 52.867 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 64.505 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 64.505 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 77.201 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 2.7003e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 62.719 | 65.469 | 65.05 | 65.495 | none | yes, 5.2 spreads outside |
| beta (vtrim=0) | 0.58623 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 67.358 | 70.111 | 69.688 | 70.142 | none | yes, 5.1 spreads outside |
| trip_v (vtrim=0) | 0.72614 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 52.846 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 64.497 | 69.846 | 70.17 | 68.459 | none | yes, 2.3 spreads outside |
| a0_db (vtrim=0) | 64.497 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 2.9 spreads outside |
| pm_deg (vtrim=63) | 76.108 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.3901e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 58.132 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.45967 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 64.883 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.72614 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 52.899 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 64.514 | 69.836 | 70.186 | 68.471 | none | yes, 2.3 spreads outside |
| a0_db (vtrim=63) | 64.514 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 2.6 spreads outside |

### psrr at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 51.227 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 52.331 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 49.941 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.47291 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min | 0.90695 | 0.90361 | 0.90695 | 0.90209 | none | no |
| vref_max | 0.90942 | 0.90665 | 0.90942 | 0.9071 | none | no |
| tc_ppm | 21.784 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.90703 | 0.90369 | 0.90703 | 0.90243 | none | no |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.47291 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min (vtrim=0) | 0.80748 | 0.80493 | 0.80748 | 0.80397 | none | no |
| vref_max (vtrim=0) | 0.80976 | 0.80772 | 0.80976 | 0.80852 | none | no |
| tc_ppm (vtrim=0) | 22.59 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.80756 | 0.80501 | 0.80756 | 0.80428 | none | no |
| tc_shift_ppm (vtrim=0) | 0.80614 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.47291 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min (vtrim=63) | 1.0298 | 1.0254 | 1.0298 | 1.0231 | none | no |
| vref_max (vtrim=63) | 1.0325 | 1.0288 | 1.0325 | 1.0286 | none | no |
| tc_ppm (vtrim=63) | 20.835 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0299 | 1.0254 | 1.0299 | 1.0234 | none | no |
| tc_shift_ppm (vtrim=63) | 0.94922 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 18.282 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 18.282 | 18.502 | 18.989 | 18.571 | none | no |
| trim_high_mv | 18.389 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.57293 | 0.58378 | 0.60353 | 0.58208 | none | no |
| offset_code0_mv | -17.995 | -18.209 | -18.684 | -18.279 | none | no |
| offset_code63_mv | 18.1 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 18.245 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 18.245 | 18.476 | 18.96 | 18.544 | none | no |
| trim_high_mv (vtrim=0) | 18.443 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.57319 | 0.58396 | 0.60376 | 0.58223 | none | no |
| offset_code0_mv (vtrim=0) | -17.957 | -18.183 | -18.655 | -18.252 | none | no |
| offset_code63_mv (vtrim=0) | 18.154 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 18.31 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 18.335 | 18.537 | 19.028 | 18.606 | none | no |
| trim_high_mv (vtrim=63) | 18.31 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.57253 | 0.58351 | 0.60318 | 0.58187 | none | no |
| offset_code0_mv (vtrim=63) | -18.048 | -18.244 | -18.723 | -18.314 | none | no |
| offset_code63_mv (vtrim=63) | 18.022 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 9.0767e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.72614 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.00044225 | -0.00022171 | -0.00017499 | -0.00026486 | none | no |
| shift_high | 0.0010594 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | -2.182e-09 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 1.1521 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 1.0619 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 1.1521 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.4743 | 0.47125 | 0.474 | 0.47313 | none | no |
| start_us (ramp=1e-05) | 8.9875 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.4743 | 0.47125 | 0.474 | 0.47313 | none | no |

### coreloop at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 85.077 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.1393e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.331 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.4743 | 0.47125 | 0.474 | 0.47313 | none | no |

### trim at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34363 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43645 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.959 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.531 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.80976 | 0.805 | 0.80946 | 0.80852 | none | no |
| vref_code32_v | 0.90942 | 0.90368 | 0.90924 | 0.9071 | none | no |
| vref_code63_v | 1.0325 | 1.0254 | 1.0325 | 1.0286 | none | no |

### loop at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 74.758 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.6979e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 61.877 | 63.872 | 63.18 | 64.101 | none | no |
| beta | 0.52195 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 67.524 | 69.519 | 68.827 | 69.748 | none | no |
| trip_v | 0.89073 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 56.266 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 63.707 | 69.844 | 70.183 | 68.467 | none | yes, 2.8 spreads outside |
| a0_db | 63.707 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | yes, 4.5 spreads outside |
| pm_deg (vdd=1.6) | 74.606 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 2.5156e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | no |
| t0_db (vdd=1.6) | 60.766 | 63.299 | 63.18 | 62.477 | none | yes, 2.1 spreads outside |
| beta (vdd=1.6) | 0.52195 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 66.414 | 68.947 | 68.827 | 68.124 | none | yes, 2.1 spreads outside |
| trip_v (vdd=1.6) | 0.72614 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 52.867 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 64.505 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 64.505 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 77.261 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 2.8908e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 63.703 | 65.469 | 65.05 | 65.495 | none | yes, 3.0 spreads outside |
| beta (vtrim=0) | 0.58623 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 68.341 | 70.111 | 69.688 | 70.142 | none | yes, 3.0 spreads outside |
| trip_v (vtrim=0) | 0.89073 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 56.247 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 63.693 | 69.846 | 70.17 | 68.459 | none | yes, 2.8 spreads outside |
| a0_db (vtrim=0) | 63.693 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 3.4 spreads outside |
| pm_deg (vtrim=63) | 77.189 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.5694e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 59.525 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.45967 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 66.276 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.89073 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 56.294 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 63.723 | 69.836 | 70.186 | 68.471 | none | yes, 2.8 spreads outside |
| a0_db (vtrim=63) | 63.723 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 3.3 spreads outside |

### psrr at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 80.18 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | yes, 4.1 spreads outside |
| psrr_db (vtrim=0) | 79.588 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | yes, 3.9 spreads outside |
| psrr_db (vtrim=63) | 82.463 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | yes, 4.5 spreads outside |

### tc at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.4735 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min | 0.90804 | 0.90361 | 0.90695 | 0.90209 | none | no |
| vref_max | 0.91048 | 0.90665 | 0.90942 | 0.9071 | none | no |
| tc_ppm | 21.474 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.9081 | 0.90369 | 0.90703 | 0.90243 | none | no |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.4735 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min (vtrim=0) | 0.80845 | 0.80493 | 0.80748 | 0.80397 | none | no |
| vref_max (vtrim=0) | 0.81057 | 0.80772 | 0.80976 | 0.80852 | none | no |
| tc_ppm (vtrim=0) | 20.954 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.80851 | 0.80501 | 0.80756 | 0.80428 | none | no |
| tc_shift_ppm (vtrim=0) | 0.52086 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | yes, 3.5 spreads outside |
| vcore_min (vtrim=63) | 0.4735 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min (vtrim=63) | 1.0311 | 1.0254 | 1.0298 | 1.0231 | none | no |
| vref_max (vtrim=63) | 1.0339 | 1.0288 | 1.0325 | 1.0286 | none | no |
| tc_ppm (vtrim=63) | 22.184 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0311 | 1.0254 | 1.0299 | 1.0234 | none | no |
| tc_shift_ppm (vtrim=63) | 0.70989 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 17.198 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | yes, 2.7 spreads outside |
| trim_low_mv | 17.198 | 18.502 | 18.989 | 18.571 | none | yes, 2.7 spreads outside |
| trim_high_mv | 17.303 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.53904 | 0.58378 | 0.60353 | 0.58208 | none | yes, 2.0 spreads outside |
| offset_code0_mv | -16.927 | -18.209 | -18.684 | -18.279 | none | yes, 2.7 spreads outside |
| offset_code63_mv | 17.032 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 17.164 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 2.7 spreads outside |
| trim_low_mv (vtrim=0) | 17.164 | 18.476 | 18.96 | 18.544 | none | yes, 2.7 spreads outside |
| trim_high_mv (vtrim=0) | 17.351 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.53925 | 0.58396 | 0.60376 | 0.58223 | none | no |
| offset_code0_mv (vtrim=0) | -16.894 | -18.183 | -18.655 | -18.252 | none | yes, 2.7 spreads outside |
| offset_code63_mv (vtrim=0) | 17.079 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 17.236 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 2.6 spreads outside |
| trim_low_mv (vtrim=63) | 17.244 | 18.537 | 19.028 | 18.606 | none | yes, 2.6 spreads outside |
| trim_high_mv (vtrim=63) | 17.236 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.53872 | 0.58351 | 0.60318 | 0.58187 | none | yes, 2.0 spreads outside |
| offset_code0_mv (vtrim=63) | -16.974 | -18.244 | -18.723 | -18.314 | none | yes, 2.7 spreads outside |
| offset_code63_mv (vtrim=63) | 16.965 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.9073e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.89073 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.00040223 | -0.00022171 | -0.00017499 | -0.00026486 | none | no |
| shift_high | 0.0010086 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | -6.5613e-10 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 0.79189 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 1.3247 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 1.3247 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.47476 | 0.47125 | 0.474 | 0.47313 | none | no |
| start_us (ramp=1e-05) | 6.4625 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.47476 | 0.47125 | 0.474 | 0.47313 | none | no |

### coreloop at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.861 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.1884e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.714 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.47476 | 0.47125 | 0.474 | 0.47313 | none | no |

### trim at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34365 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43653 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.96 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.533 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.81054 | 0.805 | 0.80946 | 0.80852 | none | no |
| vref_code32_v | 0.91031 | 0.90368 | 0.90924 | 0.9071 | none | no |
| vref_code63_v | 1.0335 | 1.0254 | 1.0325 | 1.0286 | none | no |

### loop at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 77.09 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 4.0362e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 65.817 | 63.872 | 63.18 | 64.101 | none | no |
| beta | 0.52199 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 71.463 | 69.519 | 68.827 | 69.748 | none | no |
| trip_v | 0.69568 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 65.469 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 71.5 | 69.844 | 70.183 | 68.467 | none | no |
| a0_db | 71.463 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vdd=1.6) | 77.09 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 4.0362e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | no |
| t0_db (vdd=1.6) | 65.817 | 63.299 | 63.18 | 62.477 | none | yes, 3.1 spreads outside |
| beta (vdd=1.6) | 0.52199 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 71.463 | 68.947 | 68.827 | 68.124 | none | yes, 3.1 spreads outside |
| trip_v (vdd=1.6) | 0.69568 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 65.469 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 71.5 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 71.463 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 78.519 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 4.3026e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 67.272 | 65.469 | 65.05 | 65.495 | none | yes, 4.0 spreads outside |
| beta (vtrim=0) | 0.58577 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 71.917 | 70.111 | 69.688 | 70.142 | none | yes, 3.9 spreads outside |
| trip_v (vtrim=0) | 0.69568 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 65.455 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 71.514 | 69.846 | 70.17 | 68.459 | none | no |
| a0_db (vtrim=0) | 71.514 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vtrim=63) | 79.832 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 3.8616e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 63.982 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.46021 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 70.723 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.69568 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 65.487 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 71.483 | 69.836 | 70.186 | 68.471 | none | no |
| a0_db (vtrim=63) | 70.723 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 50.261 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 51.293 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 49.106 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.4699 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min | 0.90119 | 0.90361 | 0.90695 | 0.90209 | none | no |
| vref_max | 0.90641 | 0.90665 | 0.90942 | 0.9071 | none | no |
| tc_ppm | 46.227 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.90155 | 0.90369 | 0.90703 | 0.90243 | none | no |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.4699 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min (vtrim=0) | 0.80316 | 0.80493 | 0.80748 | 0.80397 | none | no |
| vref_max (vtrim=0) | 0.80791 | 0.80772 | 0.80976 | 0.80852 | none | no |
| tc_ppm (vtrim=0) | 47.215 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.8035 | 0.80501 | 0.80756 | 0.80428 | none | no |
| tc_shift_ppm (vtrim=0) | 0.98816 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.4699 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min (vtrim=63) | 1.022 | 1.0254 | 1.0298 | 1.0231 | none | no |
| vref_max (vtrim=63) | 1.0278 | 1.0288 | 1.0325 | 1.0286 | none | no |
| tc_ppm (vtrim=63) | 44.954 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0224 | 1.0254 | 1.0299 | 1.0234 | none | no |
| tc_shift_ppm (vtrim=63) | 1.273 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 19.95 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 19.95 | 18.502 | 18.989 | 18.571 | none | no |
| trim_high_mv | 20.631 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.63396 | 0.58378 | 0.60353 | 0.58208 | none | no |
| offset_code0_mv | -19.63 | -18.209 | -18.684 | -18.279 | none | no |
| offset_code63_mv | 20.309 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 19.929 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 2.0 spreads outside |
| trim_low_mv (vtrim=0) | 19.929 | 18.476 | 18.96 | 18.544 | none | yes, 2.0 spreads outside |
| trim_high_mv (vtrim=0) | 20.662 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.63412 | 0.58396 | 0.60376 | 0.58223 | none | no |
| offset_code0_mv (vtrim=0) | -19.61 | -18.183 | -18.655 | -18.252 | none | yes, 2.0 spreads outside |
| offset_code63_mv (vtrim=0) | 20.34 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 19.977 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 19.977 | 18.537 | 19.028 | 18.606 | none | no |
| trim_high_mv (vtrim=63) | 20.588 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.63372 | 0.58351 | 0.60318 | 0.58187 | none | no |
| offset_code0_mv (vtrim=63) | -19.658 | -18.244 | -18.723 | -18.314 | none | no |
| offset_code63_mv (vtrim=63) | 20.267 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.696e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.69568 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -4.5267e-06 | -0.00022171 | -0.00017499 | -0.00026486 | none | no |
| shift_high | 0.0012071 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | -1.0605e-08 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 0.96108 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 0.53539 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 0.96108 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.47116 | 0.47125 | 0.474 | 0.47313 | none | no |
| start_us (ramp=1e-05) | 7.3625 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.47116 | 0.47125 | 0.474 | 0.47313 | none | no |

### coreloop at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 85.029 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 9.045e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.325 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.47116 | 0.47125 | 0.474 | 0.47313 | none | no |

### trim at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34124 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43275 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.883 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.416 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.80542 | 0.805 | 0.80946 | 0.80852 | none | no |
| vref_code32_v | 0.90377 | 0.90368 | 0.90924 | 0.9071 | none | no |
| vref_code63_v | 1.025 | 1.0254 | 1.0325 | 1.0286 | none | no |

### loop at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 78.135 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 4.4978e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 66.85 | 63.872 | 63.18 | 64.101 | none | yes, 3.0 spreads outside |
| beta | 0.52199 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 72.497 | 69.519 | 68.827 | 69.748 | none | yes, 3.0 spreads outside |
| trip_v | 0.85875 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 72.043 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 72.347 | 69.844 | 70.183 | 68.467 | none | no |
| a0_db | 72.347 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | yes, 2.7 spreads outside |
| pm_deg (vdd=1.6) | 77.09 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 4.0362e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | no |
| t0_db (vdd=1.6) | 65.817 | 63.299 | 63.18 | 62.477 | none | yes, 3.1 spreads outside |
| beta (vdd=1.6) | 0.52199 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 71.463 | 68.947 | 68.827 | 68.124 | none | yes, 3.1 spreads outside |
| trip_v (vdd=1.6) | 0.69568 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 65.469 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 71.5 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 71.463 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 79.686 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 4.7963e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 68.21 | 65.469 | 65.05 | 65.495 | none | yes, 6.1 spreads outside |
| beta (vtrim=0) | 0.58577 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 72.856 | 70.111 | 69.688 | 70.142 | none | yes, 6.0 spreads outside |
| trip_v (vtrim=0) | 0.85875 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 72.031 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 72.344 | 69.846 | 70.17 | 68.459 | none | no |
| a0_db (vtrim=0) | 72.344 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vtrim=63) | 81.551 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 4.3107e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 65.212 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.46021 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 71.953 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.85875 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 72.06 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 72.346 | 69.836 | 70.186 | 68.471 | none | no |
| a0_db (vtrim=63) | 71.953 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 2.9 spreads outside |

### psrr at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 52.985 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 54.031 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 51.829 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.4704 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min | 0.90209 | 0.90361 | 0.90695 | 0.90209 | none | no |
| vref_max | 0.9071 | 0.90665 | 0.90942 | 0.9071 | none | no |
| tc_ppm | 44.337 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.90243 | 0.90369 | 0.90703 | 0.90243 | none | no |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.4704 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min (vtrim=0) | 0.80397 | 0.80493 | 0.80748 | 0.80397 | none | no |
| vref_max (vtrim=0) | 0.80852 | 0.80772 | 0.80976 | 0.80852 | none | no |
| tc_ppm (vtrim=0) | 45.224 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.80428 | 0.80501 | 0.80756 | 0.80428 | none | no |
| tc_shift_ppm (vtrim=0) | 0.88738 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.4704 | 0.47119 | 0.47291 | 0.4704 | none | no |
| vref_min (vtrim=63) | 1.0231 | 1.0254 | 1.0298 | 1.0231 | none | no |
| vref_max (vtrim=63) | 1.0286 | 1.0288 | 1.0325 | 1.0286 | none | no |
| tc_ppm (vtrim=63) | 43.129 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0234 | 1.0254 | 1.0299 | 1.0234 | none | no |
| tc_shift_ppm (vtrim=63) | 1.2076 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 18.158 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 18.158 | 18.502 | 18.989 | 18.571 | none | no |
| trim_high_mv | 18.775 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.57699 | 0.58378 | 0.60353 | 0.58208 | none | no |
| offset_code0_mv | -17.867 | -18.209 | -18.684 | -18.279 | none | no |
| offset_code63_mv | 18.483 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 18.139 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 18.139 | 18.476 | 18.96 | 18.544 | none | no |
| trim_high_mv (vtrim=0) | 18.803 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.57713 | 0.58396 | 0.60376 | 0.58223 | none | no |
| offset_code0_mv (vtrim=0) | -17.849 | -18.183 | -18.655 | -18.252 | none | no |
| offset_code63_mv (vtrim=0) | 18.511 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 18.182 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 18.182 | 18.537 | 19.028 | 18.606 | none | no |
| trim_high_mv (vtrim=63) | 18.739 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.5768 | 0.58351 | 0.60318 | 0.58187 | none | no |
| offset_code0_mv (vtrim=63) | -17.892 | -18.244 | -18.723 | -18.314 | none | no |
| offset_code63_mv (vtrim=63) | 18.447 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.5875e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.85875 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | 1.1831e-05 | -0.00022171 | -0.00017499 | -0.00026486 | none | yes, 2.1 spreads outside |
| shift_high | 0.0011127 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | -9.8114e-09 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 0.69218 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 0.65859 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 0.69218 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.47171 | 0.47125 | 0.474 | 0.47313 | none | no |
| start_us (ramp=1e-05) | 4.9625 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.47171 | 0.47125 | 0.474 | 0.47313 | none | no |

### coreloop at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.923 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 9.1703e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 44.261 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.47171 | 0.47125 | 0.474 | 0.47313 | none | no |

### trim at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34125 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43279 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.883 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.417 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.80629 | 0.805 | 0.80946 | 0.80852 | none | no |
| vref_code32_v | 0.90475 | 0.90368 | 0.90924 | 0.9071 | none | no |
| vref_code63_v | 1.0261 | 1.0254 | 1.0325 | 1.0286 | none | no |

### loop at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 80.043 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 4.3263e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 66.755 | 63.872 | 63.18 | 64.101 | none | yes, 2.9 spreads outside |
| beta | 0.52195 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 72.402 | 69.519 | 68.827 | 69.748 | none | yes, 2.9 spreads outside |
| trip_v | 0.66713 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 67.829 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 73.121 | 69.844 | 70.183 | 68.467 | none | no |
| a0_db | 72.402 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | yes, 2.7 spreads outside |
| pm_deg (vdd=1.6) | 80.043 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 4.3263e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | yes, 2.3 spreads outside |
| t0_db (vdd=1.6) | 66.755 | 63.299 | 63.18 | 62.477 | none | yes, 4.2 spreads outside |
| beta (vdd=1.6) | 0.52195 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 72.402 | 68.947 | 68.827 | 68.124 | none | yes, 4.2 spreads outside |
| trip_v (vdd=1.6) | 0.66713 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 67.829 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 73.121 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 72.402 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 84.12 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 4.6702e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 68.275 | 65.469 | 65.05 | 65.495 | none | yes, 6.2 spreads outside |
| beta (vtrim=0) | 0.58638 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 72.911 | 70.111 | 69.688 | 70.142 | none | yes, 6.1 spreads outside |
| trip_v (vtrim=0) | 0.66713 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 67.816 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 73.12 | 69.846 | 70.17 | 68.459 | none | no |
| a0_db (vtrim=0) | 72.911 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 2.2 spreads outside |
| pm_deg (vtrim=63) | 82.386 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 4.142e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 64.818 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.45953 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 71.571 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.66713 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 67.847 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 73.118 | 69.836 | 70.186 | 68.471 | none | no |
| a0_db (vtrim=63) | 71.571 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 2.6 spreads outside |

### psrr at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 47.401 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 48.378 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 46.321 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.48546 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.0 spreads outside |
| vref_min | 0.93123 | 0.90361 | 0.90695 | 0.90209 | none | yes, 5.0 spreads outside |
| vref_max | 0.93911 | 0.90665 | 0.90942 | 0.9071 | none | yes, 10.7 spreads outside |
| tc_ppm | 67.484 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.93306 | 0.90369 | 0.90703 | 0.90243 | none | yes, 5.7 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.48546 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.0 spreads outside |
| vref_min (vtrim=0) | 0.82897 | 0.80493 | 0.80748 | 0.80397 | none | yes, 6.1 spreads outside |
| vref_max (vtrim=0) | 0.8361 | 0.80772 | 0.80976 | 0.80852 | none | yes, 12.9 spreads outside |
| tc_ppm (vtrim=0) | 68.658 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.83064 | 0.80501 | 0.80756 | 0.80428 | none | yes, 7.0 spreads outside |
| tc_shift_ppm (vtrim=0) | 1.1737 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | yes, 3.5 spreads outside |
| vcore_min (vtrim=63) | 0.48546 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.0 spreads outside |
| vref_min (vtrim=63) | 1.0576 | 1.0254 | 1.0298 | 1.0231 | none | yes, 4.1 spreads outside |
| vref_max (vtrim=63) | 1.0664 | 1.0288 | 1.0325 | 1.0286 | none | yes, 8.7 spreads outside |
| tc_ppm (vtrim=63) | 65.909 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0596 | 1.0254 | 1.0299 | 1.0234 | none | yes, 4.6 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.5748 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 20.328 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | yes, 2.7 spreads outside |
| trim_low_mv | 20.328 | 18.502 | 18.989 | 18.571 | none | yes, 2.7 spreads outside |
| trim_high_mv | 21.105 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.64725 | 0.58378 | 0.60353 | 0.58208 | none | yes, 2.0 spreads outside |
| offset_code0_mv | -20.002 | -18.209 | -18.684 | -18.279 | none | yes, 2.8 spreads outside |
| offset_code63_mv | 20.775 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 20.308 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 2.8 spreads outside |
| trim_low_mv (vtrim=0) | 20.308 | 18.476 | 18.96 | 18.544 | none | yes, 2.8 spreads outside |
| trim_high_mv (vtrim=0) | 21.134 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.64739 | 0.58396 | 0.60376 | 0.58223 | none | yes, 2.0 spreads outside |
| offset_code0_mv (vtrim=0) | -19.982 | -18.183 | -18.655 | -18.252 | none | yes, 2.8 spreads outside |
| offset_code63_mv (vtrim=0) | 20.804 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 20.355 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 2.7 spreads outside |
| trim_low_mv (vtrim=63) | 20.355 | 18.537 | 19.028 | 18.606 | none | yes, 2.7 spreads outside |
| trim_high_mv (vtrim=63) | 21.065 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.64704 | 0.58351 | 0.60318 | 0.58187 | none | yes, 2.1 spreads outside |
| offset_code0_mv (vtrim=63) | -20.029 | -18.244 | -18.723 | -18.314 | none | yes, 2.7 spreads outside |
| offset_code63_mv (vtrim=63) | 20.735 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.3391e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.66713 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | 3.9756e-05 | -0.00022171 | -0.00017499 | -0.00026486 | none | yes, 2.4 spreads outside |
| shift_high | 0.0012091 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | -1.1795e-08 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 1.1331 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 0.95428 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 1.1331 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.48567 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.2 spreads outside |
| start_us (ramp=1e-05) | 8.4368 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.48567 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.2 spreads outside |

### coreloop at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 85.218 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 9.2413e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 42.278 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.48567 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.2 spreads outside |

### trim at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34443 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.4379 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.984 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.576 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.82935 | 0.805 | 0.80946 | 0.80852 | none | yes, 4.5 spreads outside |
| vref_code32_v | 0.93169 | 0.90368 | 0.90924 | 0.9071 | none | yes, 4.0 spreads outside |
| vref_code63_v | 1.0582 | 1.0254 | 1.0325 | 1.0286 | none | yes, 3.6 spreads outside |

### loop at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 80.335 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 4.8143e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 67.305 | 63.872 | 63.18 | 64.101 | none | yes, 3.5 spreads outside |
| beta | 0.52195 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 72.953 | 69.519 | 68.827 | 69.748 | none | yes, 3.5 spreads outside |
| trip_v | 0.84539 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 74.945 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 73.081 | 69.844 | 70.183 | 68.467 | none | no |
| a0_db | 72.953 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | yes, 3.3 spreads outside |
| pm_deg (vdd=1.6) | 80.043 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 4.3263e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | yes, 2.3 spreads outside |
| t0_db (vdd=1.6) | 66.755 | 63.299 | 63.18 | 62.477 | none | yes, 4.2 spreads outside |
| beta (vdd=1.6) | 0.52195 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 72.402 | 68.947 | 68.827 | 68.124 | none | yes, 4.2 spreads outside |
| trip_v (vdd=1.6) | 0.66713 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 67.829 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 73.121 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 72.402 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 82.037 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 5.1533e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | yes, 2.1 spreads outside |
| t0_db (vtrim=0) | 68.69 | 65.469 | 65.05 | 65.495 | none | yes, 7.2 spreads outside |
| beta (vtrim=0) | 0.58638 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 73.327 | 70.111 | 69.688 | 70.142 | none | yes, 7.0 spreads outside |
| trip_v (vtrim=0) | 0.84539 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 74.933 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 73.077 | 69.846 | 70.17 | 68.459 | none | no |
| a0_db (vtrim=0) | 73.077 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 2.3 spreads outside |
| pm_deg (vtrim=63) | 84.122 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 4.6198e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 65.636 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.45953 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 72.39 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.84539 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 74.962 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 73.085 | 69.836 | 70.186 | 68.471 | none | no |
| a0_db (vtrim=63) | 72.39 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 3.3 spreads outside |

### psrr at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 51.93 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 52.974 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 50.776 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.48606 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.2 spreads outside |
| vref_min | 0.93233 | 0.90361 | 0.90695 | 0.90209 | none | yes, 5.2 spreads outside |
| vref_max | 0.94 | 0.90665 | 0.90942 | 0.9071 | none | yes, 11.0 spreads outside |
| tc_ppm | 65.7 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.93404 | 0.90369 | 0.90703 | 0.90243 | none | yes, 5.9 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.48606 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.2 spreads outside |
| vref_min (vtrim=0) | 0.82993 | 0.80493 | 0.80748 | 0.80397 | none | yes, 6.4 spreads outside |
| vref_max (vtrim=0) | 0.83689 | 0.80772 | 0.80976 | 0.80852 | none | yes, 13.3 spreads outside |
| tc_ppm (vtrim=0) | 66.849 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.83151 | 0.80501 | 0.80756 | 0.80428 | none | yes, 7.3 spreads outside |
| tc_shift_ppm (vtrim=0) | 1.1489 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | yes, 3.2 spreads outside |
| vcore_min (vtrim=63) | 0.48606 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.2 spreads outside |
| vref_min (vtrim=63) | 1.0589 | 1.0254 | 1.0298 | 1.0231 | none | yes, 4.3 spreads outside |
| vref_max (vtrim=63) | 1.0674 | 1.0288 | 1.0325 | 1.0286 | none | yes, 8.9 spreads outside |
| tc_ppm (vtrim=63) | 64.196 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0607 | 1.0254 | 1.0299 | 1.0234 | none | yes, 4.7 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.5041 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 18.46 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 18.46 | 18.502 | 18.989 | 18.571 | none | no |
| trim_high_mv | 19.13 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.58723 | 0.58378 | 0.60353 | 0.58208 | none | no |
| offset_code0_mv | -18.164 | -18.209 | -18.684 | -18.279 | none | no |
| offset_code63_mv | 18.831 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 18.442 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 18.442 | 18.476 | 18.96 | 18.544 | none | no |
| trim_high_mv (vtrim=0) | 19.157 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.58738 | 0.58396 | 0.60376 | 0.58223 | none | no |
| offset_code0_mv (vtrim=0) | -18.146 | -18.183 | -18.655 | -18.252 | none | no |
| offset_code63_mv (vtrim=0) | 18.859 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 18.484 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 18.484 | 18.537 | 19.028 | 18.606 | none | no |
| trim_high_mv (vtrim=63) | 19.093 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.58704 | 0.58351 | 0.60318 | 0.58187 | none | no |
| offset_code0_mv (vtrim=63) | -18.188 | -18.244 | -18.723 | -18.314 | none | no |
| offset_code63_mv (vtrim=63) | 18.796 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.4539e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.84539 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | 6.3387e-05 | -0.00022171 | -0.00017499 | -0.00026486 | none | yes, 2.7 spreads outside |
| shift_high | 0.0011215 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | -1.152e-08 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 0.80682 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 1.0171 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 1.0171 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.48631 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.5 spreads outside |
| start_us (ramp=1e-05) | 6.1625 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.48631 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.5 spreads outside |

### coreloop at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 85.05 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 9.405e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 44.144 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.48631 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.5 spreads outside |

### trim at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34443 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43793 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.984 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.576 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.83039 | 0.805 | 0.80946 | 0.80852 | none | yes, 4.7 spreads outside |
| vref_code32_v | 0.93286 | 0.90368 | 0.90924 | 0.9071 | none | yes, 4.2 spreads outside |
| vref_code63_v | 1.0595 | 1.0254 | 1.0325 | 1.0286 | none | yes, 3.8 spreads outside |

### loop at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 72.662 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.3724e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 59.294 | 63.872 | 63.18 | 64.101 | none | yes, 4.2 spreads outside |
| beta | 0.52199 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 64.941 | 69.519 | 68.827 | 69.748 | none | yes, 4.2 spreads outside |
| trip_v | 0.75324 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 50.755 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 63.734 | 69.844 | 70.183 | 68.467 | none | yes, 2.8 spreads outside |
| a0_db | 63.734 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | yes, 4.5 spreads outside |
| pm_deg (vdd=1.6) | 72.662 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 2.3724e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | no |
| t0_db (vdd=1.6) | 59.294 | 63.299 | 63.18 | 62.477 | none | yes, 3.9 spreads outside |
| beta (vdd=1.6) | 0.52199 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 64.941 | 68.947 | 68.827 | 68.124 | none | yes, 3.9 spreads outside |
| trip_v (vdd=1.6) | 0.75324 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 50.755 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 63.734 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 63.734 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 74.639 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 2.5331e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 61.117 | 65.469 | 65.05 | 65.495 | none | yes, 8.8 spreads outside |
| beta (vtrim=0) | 0.58562 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 65.764 | 70.111 | 69.688 | 70.142 | none | yes, 8.6 spreads outside |
| trip_v (vtrim=0) | 0.75324 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 50.733 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 63.751 | 69.846 | 70.17 | 68.459 | none | yes, 2.8 spreads outside |
| a0_db (vtrim=0) | 63.751 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 3.4 spreads outside |
| pm_deg (vtrim=63) | 74.334 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.2511e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 56.872 | 61.874 | 60.727 | 62.428 | none | yes, 2.3 spreads outside |
| beta (vtrim=63) | 0.46035 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 63.61 | 68.62 | 67.479 | 69.168 | none | yes, 2.3 spreads outside |
| trip_v (vtrim=63) | 0.75324 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 50.787 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 63.715 | 69.836 | 70.186 | 68.471 | none | yes, 2.8 spreads outside |
| a0_db (vtrim=63) | 63.61 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 3.4 spreads outside |

### psrr at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 51.494 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 52.678 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 50.119 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.4572 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.3 spreads outside |
| vref_min | 0.87658 | 0.90361 | 0.90695 | 0.90209 | none | yes, 5.2 spreads outside |
| vref_max | 0.88279 | 0.90665 | 0.90942 | 0.9071 | none | yes, 8.6 spreads outside |
| tc_ppm | 56.493 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.8768 | 0.90369 | 0.90703 | 0.90243 | none | yes, 5.6 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.4572 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.3 spreads outside |
| vref_min (vtrim=0) | 0.78137 | 0.80493 | 0.80748 | 0.80397 | none | yes, 6.4 spreads outside |
| vref_max (vtrim=0) | 0.78681 | 0.80772 | 0.80976 | 0.80852 | none | yes, 10.2 spreads outside |
| tc_ppm (vtrim=0) | 55.574 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.78154 | 0.80501 | 0.80756 | 0.80428 | none | yes, 6.9 spreads outside |
| tc_shift_ppm (vtrim=0) | 0.91996 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.4572 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.3 spreads outside |
| vref_min (vtrim=63) | 0.99389 | 1.0254 | 1.0298 | 1.0231 | none | yes, 4.4 spreads outside |
| vref_max (vtrim=63) | 1.0011 | 1.0288 | 1.0325 | 1.0286 | none | yes, 7.1 spreads outside |
| tc_ppm (vtrim=63) | 57.662 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 0.99416 | 1.0254 | 1.0299 | 1.0234 | none | yes, 4.5 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.1684 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 17.988 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 18.008 | 18.502 | 18.989 | 18.571 | none | no |
| trim_high_mv | 17.988 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.56239 | 0.58378 | 0.60353 | 0.58208 | none | no |
| offset_code0_mv | -17.726 | -18.209 | -18.684 | -18.279 | none | no |
| offset_code63_mv | 17.705 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 17.965 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 17.965 | 18.476 | 18.96 | 18.544 | none | no |
| trim_high_mv (vtrim=0) | 18.049 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.56266 | 0.58396 | 0.60376 | 0.58223 | none | no |
| offset_code0_mv (vtrim=0) | -17.682 | -18.183 | -18.655 | -18.252 | none | no |
| offset_code63_mv (vtrim=0) | 17.765 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 17.902 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 18.068 | 18.537 | 19.028 | 18.606 | none | no |
| trim_high_mv (vtrim=63) | 17.902 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.56198 | 0.58351 | 0.60318 | 0.58187 | none | no |
| offset_code0_mv (vtrim=63) | -17.786 | -18.244 | -18.723 | -18.314 | none | no |
| offset_code63_mv (vtrim=63) | 17.619 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 9.4155e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.75324 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.00053602 | -0.00022171 | -0.00017499 | -0.00026486 | none | yes, 3.0 spreads outside |
| shift_high | 0.0010283 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | -3.2043e-10 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 0.93621 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 0.85705 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 0.93621 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.45804 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.8 spreads outside |
| start_us (ramp=1e-05) | 7.4375 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.45804 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.8 spreads outside |

### coreloop at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.9 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 4.9857e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.448 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.45804 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.8 spreads outside |

### trim at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34041 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43126 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.856 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.37 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.78275 | 0.805 | 0.80946 | 0.80852 | none | yes, 5.0 spreads outside |
| vref_code32_v | 0.87808 | 0.90368 | 0.90924 | 0.9071 | none | yes, 4.6 spreads outside |
| vref_code63_v | 0.99548 | 1.0254 | 1.0325 | 1.0286 | none | yes, 4.2 spreads outside |

### loop at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 73.18 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.5519e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 60.875 | 63.872 | 63.18 | 64.101 | none | yes, 2.5 spreads outside |
| beta | 0.52199 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 66.522 | 69.519 | 68.827 | 69.748 | none | yes, 2.5 spreads outside |
| trip_v | 0.8985 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 54.111 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 64.209 | 69.844 | 70.183 | 68.467 | none | yes, 2.5 spreads outside |
| a0_db | 64.209 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | yes, 4.0 spreads outside |
| pm_deg (vdd=1.6) | 72.662 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 2.3724e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | no |
| t0_db (vdd=1.6) | 59.294 | 63.299 | 63.18 | 62.477 | none | yes, 3.9 spreads outside |
| beta (vdd=1.6) | 0.52199 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 64.941 | 68.947 | 68.827 | 68.124 | none | yes, 3.9 spreads outside |
| trip_v (vdd=1.6) | 0.75324 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 50.755 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 63.734 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 63.734 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 75.445 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 2.7245e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 62.637 | 65.469 | 65.05 | 65.495 | none | yes, 5.4 spreads outside |
| beta (vtrim=0) | 0.58562 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 67.285 | 70.111 | 69.688 | 70.142 | none | yes, 5.3 spreads outside |
| trip_v (vtrim=0) | 0.8985 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 54.091 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 64.178 | 69.846 | 70.17 | 68.459 | none | yes, 2.5 spreads outside |
| a0_db (vtrim=0) | 64.178 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 3.1 spreads outside |
| pm_deg (vtrim=63) | 75.472 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.4294e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 58.636 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.46035 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 65.374 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.8985 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 54.139 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 64.231 | 69.836 | 70.186 | 68.471 | none | yes, 2.5 spreads outside |
| a0_db (vtrim=63) | 64.231 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 2.8 spreads outside |

### psrr at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 34.345 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | yes, 2.1 spreads outside |
| psrr_db (vtrim=0) | 35.331 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | yes, 2.2 spreads outside |
| psrr_db (vtrim=63) | 33.274 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | yes, 2.1 spreads outside |

### tc at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.4577 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.1 spreads outside |
| vref_min | 0.8775 | 0.90361 | 0.90695 | 0.90209 | none | yes, 5.1 spreads outside |
| vref_max | 0.88388 | 0.90665 | 0.90942 | 0.9071 | none | yes, 8.2 spreads outside |
| tc_ppm | 58.085 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.87778 | 0.90369 | 0.90703 | 0.90243 | none | yes, 5.4 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.4577 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.1 spreads outside |
| vref_min (vtrim=0) | 0.78218 | 0.80493 | 0.80748 | 0.80397 | none | yes, 6.2 spreads outside |
| vref_max (vtrim=0) | 0.78778 | 0.80772 | 0.80976 | 0.80852 | none | yes, 9.8 spreads outside |
| tc_ppm (vtrim=0) | 57.154 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.78241 | 0.80501 | 0.80756 | 0.80428 | none | yes, 6.7 spreads outside |
| tc_shift_ppm (vtrim=0) | 0.93137 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.4577 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.1 spreads outside |
| vref_min (vtrim=63) | 0.99494 | 1.0254 | 1.0298 | 1.0231 | none | yes, 4.2 spreads outside |
| vref_max (vtrim=63) | 1.0023 | 1.0288 | 1.0325 | 1.0286 | none | yes, 6.7 spreads outside |
| tc_ppm (vtrim=63) | 59.291 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 0.9953 | 1.0254 | 1.0299 | 1.0234 | none | yes, 4.3 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.2058 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 16.875 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | yes, 3.3 spreads outside |
| trim_low_mv | 16.875 | 18.502 | 18.989 | 18.571 | none | yes, 3.3 spreads outside |
| trim_high_mv | 16.893 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.5276 | 0.58378 | 0.60353 | 0.58208 | none | yes, 2.5 spreads outside |
| offset_code0_mv | -16.611 | -18.209 | -18.684 | -18.279 | none | yes, 3.4 spreads outside |
| offset_code63_mv | 16.628 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 16.839 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 3.4 spreads outside |
| trim_low_mv (vtrim=0) | 16.839 | 18.476 | 18.96 | 18.544 | none | yes, 3.4 spreads outside |
| trim_high_mv (vtrim=0) | 16.944 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.52782 | 0.58396 | 0.60376 | 0.58223 | none | yes, 2.5 spreads outside |
| offset_code0_mv (vtrim=0) | -16.574 | -18.183 | -18.655 | -18.252 | none | yes, 3.4 spreads outside |
| offset_code63_mv (vtrim=0) | 16.679 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 16.823 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 3.5 spreads outside |
| trim_low_mv (vtrim=63) | 16.925 | 18.537 | 19.028 | 18.606 | none | yes, 3.3 spreads outside |
| trim_high_mv (vtrim=63) | 16.823 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.52728 | 0.58351 | 0.60318 | 0.58187 | none | yes, 2.6 spreads outside |
| offset_code0_mv (vtrim=63) | -16.661 | -18.244 | -18.723 | -18.314 | none | yes, 3.3 spreads outside |
| offset_code63_mv (vtrim=63) | 16.558 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.985e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.8985 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.00047909 | -0.00022171 | -0.00017499 | -0.00026486 | none | yes, 2.4 spreads outside |
| shift_high | 0.00098806 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | 1.1749e-09 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 0.59728 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 1.1129 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 1.1129 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.45801 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.8 spreads outside |
| start_us (ramp=1e-05) | 5.2625 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.45801 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.8 spreads outside |

### coreloop at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.654 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.0194e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.684 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.45801 | 0.47125 | 0.474 | 0.47313 | none | yes, 4.8 spreads outside |

### trim at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34046 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43137 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.858 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.374 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.7827 | 0.805 | 0.80946 | 0.80852 | none | yes, 5.0 spreads outside |
| vref_code32_v | 0.87804 | 0.90368 | 0.90924 | 0.9071 | none | yes, 4.6 spreads outside |
| vref_code63_v | 0.99547 | 1.0254 | 1.0325 | 1.0286 | none | yes, 4.2 spreads outside |

### loop at sf_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 82.353 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 4.4191e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 65.912 | 63.872 | 63.18 | 64.101 | none | no |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 71.559 | 69.519 | 68.827 | 69.748 | none | no |
| trip_v | 0.59433 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 67.317 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 72.351 | 69.844 | 70.183 | 68.467 | none | no |
| a0_db | 71.559 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vdd=1.6) | 82.353 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 4.4191e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | yes, 2.5 spreads outside |
| t0_db (vdd=1.6) | 65.912 | 63.299 | 63.18 | 62.477 | none | yes, 3.2 spreads outside |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 71.559 | 68.947 | 68.827 | 68.124 | none | yes, 3.2 spreads outside |
| trip_v (vdd=1.6) | 0.59433 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 67.317 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 72.351 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 71.559 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 84.33 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 4.7365e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 67.394 | 65.469 | 65.05 | 65.495 | none | yes, 4.3 spreads outside |
| beta (vtrim=0) | 0.58607 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 72.034 | 70.111 | 69.688 | 70.142 | none | yes, 4.2 spreads outside |
| trip_v (vtrim=0) | 0.59433 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 67.304 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 72.35 | 69.846 | 70.17 | 68.459 | none | no |
| a0_db (vtrim=0) | 72.034 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vtrim=63) | 82.979 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 4.2015e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 64.072 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.45987 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 70.819 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.59433 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 67.335 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 72.35 | 69.836 | 70.186 | 68.471 | none | no |
| a0_db (vtrim=63) | 70.819 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at sf_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 49.959 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 50.996 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 48.806 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at sf_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.45647 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.5 spreads outside |
| vref_min | 0.87553 | 0.90361 | 0.90695 | 0.90209 | none | yes, 5.5 spreads outside |
| vref_max | 0.88281 | 0.90665 | 0.90942 | 0.9071 | none | yes, 8.6 spreads outside |
| tc_ppm | 66.387 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.87714 | 0.90369 | 0.90703 | 0.90243 | none | yes, 5.5 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.45647 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.5 spreads outside |
| vref_min (vtrim=0) | 0.77982 | 0.80493 | 0.80748 | 0.80397 | none | yes, 6.9 spreads outside |
| vref_max (vtrim=0) | 0.78642 | 0.80772 | 0.80976 | 0.80852 | none | yes, 10.4 spreads outside |
| tc_ppm (vtrim=0) | 67.533 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.78131 | 0.80501 | 0.80756 | 0.80428 | none | yes, 7.0 spreads outside |
| tc_shift_ppm (vtrim=0) | 1.1464 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | yes, 3.2 spreads outside |
| vcore_min (vtrim=63) | 0.45647 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.5 spreads outside |
| vref_min (vtrim=63) | 0.99365 | 1.0254 | 1.0298 | 1.0231 | none | yes, 4.4 spreads outside |
| vref_max (vtrim=63) | 1.0017 | 1.0288 | 1.0325 | 1.0286 | none | yes, 6.9 spreads outside |
| tc_ppm (vtrim=63) | 64.898 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 0.99542 | 1.0254 | 1.0299 | 1.0234 | none | yes, 4.3 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.4892 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at sf_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 19.054 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 19.054 | 18.502 | 18.989 | 18.571 | none | no |
| trim_high_mv | 19.722 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.60576 | 0.58378 | 0.60353 | 0.58208 | none | no |
| offset_code0_mv | -18.749 | -18.209 | -18.684 | -18.279 | none | no |
| offset_code63_mv | 19.414 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 19.034 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 19.034 | 18.476 | 18.96 | 18.544 | none | no |
| trim_high_mv (vtrim=0) | 19.753 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.60592 | 0.58396 | 0.60376 | 0.58223 | none | no |
| offset_code0_mv (vtrim=0) | -18.729 | -18.183 | -18.655 | -18.252 | none | no |
| offset_code63_mv (vtrim=0) | 19.444 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 19.08 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 19.08 | 18.537 | 19.028 | 18.606 | none | no |
| trim_high_mv (vtrim=63) | 19.682 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.60553 | 0.58351 | 0.60318 | 0.58187 | none | no |
| offset_code0_mv (vtrim=63) | -18.775 | -18.244 | -18.723 | -18.314 | none | no |
| offset_code63_mv (vtrim=63) | 19.373 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at sf_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 7.4291e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.59433 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -2.1813e-05 | -0.00022171 | -0.00017499 | -0.00026486 | none | no |
| shift_high | 0.0011564 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | -1.0818e-08 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 1.0093 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 1.4174 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 1.4174 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at sf_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.4567 | 0.47125 | 0.474 | 0.47313 | none | yes, 5.3 spreads outside |
| start_us (ramp=1e-05) | 7.9875 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.4567 | 0.47125 | 0.474 | 0.47313 | none | yes, 5.3 spreads outside |

### coreloop at sf_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 85.036 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 9.0525e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.306 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.4567 | 0.47125 | 0.474 | 0.47313 | none | yes, 5.3 spreads outside |

### trim at sf_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34283 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43532 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.933 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.496 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.78027 | 0.805 | 0.80946 | 0.80852 | none | yes, 5.5 spreads outside |
| vref_code32_v | 0.87605 | 0.90368 | 0.90924 | 0.9071 | none | yes, 5.0 spreads outside |
| vref_code63_v | 0.99428 | 1.0254 | 1.0325 | 1.0286 | none | yes, 4.4 spreads outside |

### loop at sf_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 80.444 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 4.8587e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 66.777 | 63.872 | 63.18 | 64.101 | none | yes, 2.9 spreads outside |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 72.424 | 69.519 | 68.827 | 69.748 | none | yes, 2.9 spreads outside |
| trip_v | 0.77077 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 73.866 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 72.479 | 69.844 | 70.183 | 68.467 | none | no |
| a0_db | 72.424 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | yes, 2.8 spreads outside |
| pm_deg (vdd=1.6) | 82.353 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 4.4191e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | yes, 2.5 spreads outside |
| t0_db (vdd=1.6) | 65.912 | 63.299 | 63.18 | 62.477 | none | yes, 3.2 spreads outside |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 71.559 | 68.947 | 68.827 | 68.124 | none | yes, 3.2 spreads outside |
| trip_v (vdd=1.6) | 0.59433 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 67.317 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 72.351 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 71.559 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 82.141 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 5.1947e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | yes, 2.2 spreads outside |
| t0_db (vtrim=0) | 68.168 | 65.469 | 65.05 | 65.495 | none | yes, 6.0 spreads outside |
| beta (vtrim=0) | 0.58608 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 72.808 | 70.111 | 69.688 | 70.142 | none | yes, 5.9 spreads outside |
| trip_v (vtrim=0) | 0.77077 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 73.853 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 72.475 | 69.846 | 70.17 | 68.459 | none | no |
| a0_db (vtrim=0) | 72.475 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vtrim=63) | 83.948 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 4.6604e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 65.097 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.45987 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 71.844 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.77077 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 73.882 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 72.482 | 69.836 | 70.186 | 68.471 | none | no |
| a0_db (vtrim=63) | 71.844 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 2.8 spreads outside |

### psrr at sf_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 51.254 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 52.286 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 50.115 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at sf_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.45707 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.3 spreads outside |
| vref_min | 0.87661 | 0.90361 | 0.90695 | 0.90209 | none | yes, 5.2 spreads outside |
| vref_max | 0.88368 | 0.90665 | 0.90942 | 0.9071 | none | yes, 8.3 spreads outside |
| tc_ppm | 64.386 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.87814 | 0.90369 | 0.90703 | 0.90243 | none | yes, 5.3 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.45707 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.3 spreads outside |
| vref_min (vtrim=0) | 0.78078 | 0.80493 | 0.80748 | 0.80397 | none | yes, 6.6 spreads outside |
| vref_max (vtrim=0) | 0.78719 | 0.80772 | 0.80976 | 0.80852 | none | yes, 10.1 spreads outside |
| tc_ppm (vtrim=0) | 65.481 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.78219 | 0.80501 | 0.80756 | 0.80428 | none | yes, 6.7 spreads outside |
| tc_shift_ppm (vtrim=0) | 1.0954 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | yes, 2.6 spreads outside |
| vcore_min (vtrim=63) | 0.45707 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.3 spreads outside |
| vref_min (vtrim=63) | 0.99489 | 1.0254 | 1.0298 | 1.0231 | none | yes, 4.2 spreads outside |
| vref_max (vtrim=63) | 1.0027 | 1.0288 | 1.0325 | 1.0286 | none | yes, 6.6 spreads outside |
| tc_ppm (vtrim=63) | 62.909 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 0.99656 | 1.0254 | 1.0299 | 1.0234 | none | yes, 4.1 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.4768 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at sf_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 17.418 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | yes, 2.2 spreads outside |
| trim_low_mv | 17.418 | 18.502 | 18.989 | 18.571 | none | yes, 2.2 spreads outside |
| trim_high_mv | 17.971 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.55287 | 0.58378 | 0.60353 | 0.58208 | none | no |
| offset_code0_mv | -17.139 | -18.209 | -18.684 | -18.279 | none | yes, 2.3 spreads outside |
| offset_code63_mv | 17.692 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 17.399 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 2.2 spreads outside |
| trim_low_mv (vtrim=0) | 17.399 | 18.476 | 18.96 | 18.544 | none | yes, 2.2 spreads outside |
| trim_high_mv (vtrim=0) | 17.999 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.553 | 0.58396 | 0.60376 | 0.58223 | none | no |
| offset_code0_mv (vtrim=0) | -17.121 | -18.183 | -18.655 | -18.252 | none | yes, 2.2 spreads outside |
| offset_code63_mv (vtrim=0) | 17.719 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 17.442 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 2.2 spreads outside |
| trim_low_mv (vtrim=63) | 17.442 | 18.537 | 19.028 | 18.606 | none | yes, 2.2 spreads outside |
| trim_high_mv (vtrim=63) | 17.936 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.55268 | 0.58351 | 0.60318 | 0.58187 | none | no |
| offset_code0_mv (vtrim=63) | -17.163 | -18.244 | -18.723 | -18.314 | none | yes, 2.3 spreads outside |
| offset_code63_mv (vtrim=63) | 17.656 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at sf_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 7.7077e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.77077 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -6.8612e-06 | -0.00022171 | -0.00017499 | -0.00026486 | none | no |
| shift_high | 0.0010667 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | -9.8419e-09 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 0.77191 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 1.4242 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 1.4242 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at sf_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.45734 | 0.47125 | 0.474 | 0.47313 | none | yes, 5.1 spreads outside |
| start_us (ramp=1e-05) | 5.7125 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.45734 | 0.47125 | 0.474 | 0.47313 | none | yes, 5.1 spreads outside |

### coreloop at sf_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.926 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 9.2023e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.96 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.45734 | 0.47125 | 0.474 | 0.47313 | none | yes, 5.1 spreads outside |

### trim at sf_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34284 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43535 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.934 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.496 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.78129 | 0.805 | 0.80946 | 0.80852 | none | yes, 5.3 spreads outside |
| vref_code32_v | 0.8772 | 0.90368 | 0.90924 | 0.9071 | none | yes, 4.8 spreads outside |
| vref_code63_v | 0.99559 | 1.0254 | 1.0325 | 1.0286 | none | yes, 4.2 spreads outside |

### loop at sf_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 72.076 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 3.6688e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 64.035 | 63.872 | 63.18 | 64.101 | none | no |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 69.682 | 69.519 | 68.827 | 69.748 | none | no |
| trip_v | 0.65939 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 65.766 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 65.065 | 69.844 | 70.183 | 68.467 | none | no |
| a0_db | 65.065 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | yes, 3.2 spreads outside |
| pm_deg (vdd=1.6) | 72.076 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 3.6688e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | no |
| t0_db (vdd=1.6) | 64.035 | 63.299 | 63.18 | 62.477 | none | no |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 69.682 | 68.947 | 68.827 | 68.124 | none | no |
| trip_v (vdd=1.6) | 0.65939 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 65.766 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 65.065 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 65.065 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 72.994 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 3.9014e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 65.582 | 65.469 | 65.05 | 65.495 | none | no |
| beta (vtrim=0) | 0.58599 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 70.225 | 70.111 | 69.688 | 70.142 | none | no |
| trip_v (vtrim=0) | 0.65939 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 65.751 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 65.062 | 69.846 | 70.17 | 68.459 | none | no |
| a0_db (vtrim=0) | 65.062 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 2.4 spreads outside |
| pm_deg (vtrim=63) | 74.38 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 3.5072e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 62.065 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.45996 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 68.81 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.65939 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 65.787 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 65.069 | 69.836 | 70.186 | 68.471 | none | no |
| a0_db (vtrim=63) | 65.069 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 2.1 spreads outside |

### psrr at sf_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 52.093 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 53.157 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 50.89 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at sf_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.45647 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.5 spreads outside |
| vref_min | 0.87553 | 0.90361 | 0.90695 | 0.90209 | none | yes, 5.5 spreads outside |
| vref_max | 0.88281 | 0.90665 | 0.90942 | 0.9071 | none | yes, 8.6 spreads outside |
| tc_ppm | 66.387 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.87714 | 0.90369 | 0.90703 | 0.90243 | none | yes, 5.5 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.45647 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.5 spreads outside |
| vref_min (vtrim=0) | 0.77982 | 0.80493 | 0.80748 | 0.80397 | none | yes, 6.9 spreads outside |
| vref_max (vtrim=0) | 0.78642 | 0.80772 | 0.80976 | 0.80852 | none | yes, 10.4 spreads outside |
| tc_ppm (vtrim=0) | 67.533 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.78131 | 0.80501 | 0.80756 | 0.80428 | none | yes, 7.0 spreads outside |
| tc_shift_ppm (vtrim=0) | 1.1464 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | yes, 3.2 spreads outside |
| vcore_min (vtrim=63) | 0.45647 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.5 spreads outside |
| vref_min (vtrim=63) | 0.99365 | 1.0254 | 1.0298 | 1.0231 | none | yes, 4.4 spreads outside |
| vref_max (vtrim=63) | 1.0017 | 1.0288 | 1.0325 | 1.0286 | none | yes, 6.9 spreads outside |
| tc_ppm (vtrim=63) | 64.898 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 0.99542 | 1.0254 | 1.0299 | 1.0234 | none | yes, 4.3 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.4892 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at sf_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 18.698 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 18.698 | 18.502 | 18.989 | 18.571 | none | no |
| trim_high_mv | 18.82 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.58617 | 0.58378 | 0.60353 | 0.58208 | none | no |
| offset_code0_mv | -18.404 | -18.209 | -18.684 | -18.279 | none | no |
| offset_code63_mv | 18.525 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 18.672 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 18.672 | 18.476 | 18.96 | 18.544 | none | no |
| trim_high_mv (vtrim=0) | 18.856 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.58633 | 0.58396 | 0.60376 | 0.58223 | none | no |
| offset_code0_mv (vtrim=0) | -18.378 | -18.183 | -18.655 | -18.252 | none | no |
| offset_code63_mv (vtrim=0) | 18.561 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 18.732 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 18.732 | 18.537 | 19.028 | 18.606 | none | no |
| trim_high_mv (vtrim=63) | 18.771 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.58593 | 0.58351 | 0.60318 | 0.58187 | none | no |
| offset_code0_mv (vtrim=63) | -18.438 | -18.244 | -18.723 | -18.314 | none | no |
| offset_code63_mv (vtrim=63) | 18.476 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at sf_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.2424e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.65939 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.00028391 | -0.00022171 | -0.00017499 | -0.00026486 | none | no |
| shift_high | 0.00092236 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | -2.5177e-09 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 0.76716 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 0.98633 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 0.98633 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at sf_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.46044 | 0.47125 | 0.474 | 0.47313 | none | yes, 3.9 spreads outside |
| start_us (ramp=1e-05) | 5.8875 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.46044 | 0.47125 | 0.474 | 0.47313 | none | yes, 3.9 spreads outside |

### coreloop at sf_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 83.708 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 8.4097e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.7 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.46044 | 0.47125 | 0.474 | 0.47313 | none | yes, 3.9 spreads outside |

### trim at sf_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34237 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43452 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.919 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.471 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.78642 | 0.805 | 0.80946 | 0.80852 | none | yes, 4.2 spreads outside |
| vref_code32_v | 0.88281 | 0.90368 | 0.90924 | 0.9071 | none | yes, 3.8 spreads outside |
| vref_code63_v | 1.0017 | 1.0254 | 1.0325 | 1.0286 | none | yes, 3.3 spreads outside |

### loop at sf_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 71.624 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 3.9181e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 64.892 | 63.872 | 63.18 | 64.101 | none | no |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 70.539 | 69.519 | 68.827 | 69.748 | none | no |
| trip_v | 0.82025 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 70.082 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 65.015 | 69.844 | 70.183 | 68.467 | none | yes, 2.0 spreads outside |
| a0_db | 65.015 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | yes, 3.3 spreads outside |
| pm_deg (vdd=1.6) | 72.076 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 3.6688e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | no |
| t0_db (vdd=1.6) | 64.035 | 63.299 | 63.18 | 62.477 | none | no |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 69.682 | 68.947 | 68.827 | 68.124 | none | no |
| trip_v (vdd=1.6) | 0.65939 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 65.766 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 65.065 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 65.065 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 72.921 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 4.1688e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 66.353 | 65.469 | 65.05 | 65.495 | none | no |
| beta (vtrim=0) | 0.58599 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 70.996 | 70.111 | 69.688 | 70.142 | none | no |
| trip_v (vtrim=0) | 0.82025 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 70.067 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 65.011 | 69.846 | 70.17 | 68.459 | none | yes, 2.0 spreads outside |
| a0_db (vtrim=0) | 65.011 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 2.5 spreads outside |
| pm_deg (vtrim=63) | 74.58 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 3.7497e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 63.111 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.45996 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 69.856 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.82025 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 70.101 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 65.019 | 69.836 | 70.186 | 68.471 | none | yes, 2.0 spreads outside |
| a0_db (vtrim=63) | 65.019 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 2.2 spreads outside |

### psrr at sf_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 62.342 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 63.466 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 61.071 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at sf_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.45707 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.3 spreads outside |
| vref_min | 0.87661 | 0.90361 | 0.90695 | 0.90209 | none | yes, 5.2 spreads outside |
| vref_max | 0.88368 | 0.90665 | 0.90942 | 0.9071 | none | yes, 8.3 spreads outside |
| tc_ppm | 64.386 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.87814 | 0.90369 | 0.90703 | 0.90243 | none | yes, 5.3 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.45707 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.3 spreads outside |
| vref_min (vtrim=0) | 0.78078 | 0.80493 | 0.80748 | 0.80397 | none | yes, 6.6 spreads outside |
| vref_max (vtrim=0) | 0.78719 | 0.80772 | 0.80976 | 0.80852 | none | yes, 10.1 spreads outside |
| tc_ppm (vtrim=0) | 65.481 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.78219 | 0.80501 | 0.80756 | 0.80428 | none | yes, 6.7 spreads outside |
| tc_shift_ppm (vtrim=0) | 1.0954 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | yes, 2.6 spreads outside |
| vcore_min (vtrim=63) | 0.45707 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.3 spreads outside |
| vref_min (vtrim=63) | 0.99489 | 1.0254 | 1.0298 | 1.0231 | none | yes, 4.2 spreads outside |
| vref_max (vtrim=63) | 1.0027 | 1.0288 | 1.0325 | 1.0286 | none | yes, 6.6 spreads outside |
| tc_ppm (vtrim=63) | 62.909 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 0.99656 | 1.0254 | 1.0299 | 1.0234 | none | yes, 4.1 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.4768 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at sf_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 17.58 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 17.58 | 18.502 | 18.989 | 18.571 | none | no |
| trim_high_mv | 17.672 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.55077 | 0.58378 | 0.60353 | 0.58208 | none | no |
| offset_code0_mv | -17.304 | -18.209 | -18.684 | -18.279 | none | no |
| offset_code63_mv | 17.395 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 17.556 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 17.556 | 18.476 | 18.96 | 18.544 | none | no |
| trim_high_mv (vtrim=0) | 17.704 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.55091 | 0.58396 | 0.60376 | 0.58223 | none | no |
| offset_code0_mv (vtrim=0) | -17.28 | -18.183 | -18.655 | -18.252 | none | no |
| offset_code63_mv (vtrim=0) | 17.427 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 17.611 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 17.611 | 18.537 | 19.028 | 18.606 | none | no |
| trim_high_mv (vtrim=63) | 17.628 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.55058 | 0.58351 | 0.60318 | 0.58187 | none | no |
| offset_code0_mv (vtrim=63) | -17.335 | -18.244 | -18.723 | -18.314 | none | no |
| offset_code63_mv (vtrim=63) | 17.351 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at sf_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.2025e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.82025 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.00026319 | -0.00022171 | -0.00017499 | -0.00026486 | none | no |
| shift_high | 0.00086869 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | -9.9182e-10 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 0.51952 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 1.1555 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 1.1555 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at sf_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.46091 | 0.47125 | 0.474 | 0.47313 | none | yes, 3.8 spreads outside |
| start_us (ramp=1e-05) | 3.9125 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.46091 | 0.47125 | 0.474 | 0.47313 | none | yes, 3.8 spreads outside |

### coreloop at sf_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 83.455 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 8.4838e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.982 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.46091 | 0.47125 | 0.474 | 0.47313 | none | yes, 3.8 spreads outside |

### trim at sf_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34239 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43456 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.919 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.472 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.78719 | 0.805 | 0.80946 | 0.80852 | none | yes, 4.0 spreads outside |
| vref_code32_v | 0.88368 | 0.90368 | 0.90924 | 0.9071 | none | yes, 3.6 spreads outside |
| vref_code63_v | 1.0027 | 1.0254 | 1.0325 | 1.0286 | none | yes, 3.2 spreads outside |

### loop at sf_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 85.689 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 3.0105e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 62.373 | 63.872 | 63.18 | 64.101 | none | no |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 68.021 | 69.519 | 68.827 | 69.748 | none | no |
| trip_v | 0.59437 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 52.853 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 69.894 | 69.844 | 70.183 | 68.467 | none | no |
| a0_db | 68.021 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vdd=1.6) | 85.689 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 3.0105e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | no |
| t0_db (vdd=1.6) | 62.373 | 63.299 | 63.18 | 62.477 | none | no |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 68.021 | 68.947 | 68.827 | 68.124 | none | no |
| trip_v (vdd=1.6) | 0.59437 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 52.853 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 69.894 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 68.021 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 87.083 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 3.2275e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 64.231 | 65.469 | 65.05 | 65.495 | none | no |
| beta (vtrim=0) | 0.58601 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 68.873 | 70.111 | 69.688 | 70.142 | none | no |
| trip_v (vtrim=0) | 0.59437 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 52.835 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 69.885 | 69.846 | 70.17 | 68.459 | none | no |
| a0_db (vtrim=0) | 68.873 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vtrim=63) | 85.421 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.8407e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 59.956 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.45992 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 66.702 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.59437 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 52.879 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 69.894 | 69.836 | 70.186 | 68.471 | none | no |
| a0_db (vtrim=63) | 66.702 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at sf_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 49.026 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 50.087 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 47.829 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at sf_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.44385 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.6 spreads outside |
| vref_min | 0.8511 | 0.90361 | 0.90695 | 0.90209 | none | yes, 10.5 spreads outside |
| vref_max | 0.85354 | 0.90665 | 0.90942 | 0.9071 | none | yes, 19.2 spreads outside |
| tc_ppm | 22.921 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.85114 | 0.90369 | 0.90703 | 0.90243 | none | yes, 11.1 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.44385 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.6 spreads outside |
| vref_min (vtrim=0) | 0.75819 | 0.80493 | 0.80748 | 0.80397 | none | yes, 13.0 spreads outside |
| vref_max (vtrim=0) | 0.76031 | 0.80772 | 0.80976 | 0.80852 | none | yes, 23.2 spreads outside |
| tc_ppm (vtrim=0) | 22.348 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.75823 | 0.80501 | 0.80756 | 0.80428 | none | yes, 14.0 spreads outside |
| tc_shift_ppm (vtrim=0) | 0.5738 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | yes, 2.9 spreads outside |
| vcore_min (vtrim=63) | 0.44385 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.6 spreads outside |
| vref_min (vtrim=63) | 0.96572 | 1.0254 | 1.0298 | 1.0231 | none | yes, 8.6 spreads outside |
| vref_max (vtrim=63) | 0.96858 | 1.0288 | 1.0325 | 1.0286 | none | yes, 15.4 spreads outside |
| tc_ppm (vtrim=63) | 23.648 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 0.96575 | 1.0254 | 1.0299 | 1.0234 | none | yes, 8.9 spreads outside |
| tc_shift_ppm (vtrim=63) | 0.72627 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at sf_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 17.835 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 17.835 | 18.502 | 18.989 | 18.571 | none | no |
| trim_high_mv | 18.38 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.56575 | 0.58378 | 0.60353 | 0.58208 | none | no |
| offset_code0_mv | -17.55 | -18.209 | -18.684 | -18.279 | none | no |
| offset_code63_mv | 18.092 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 17.807 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 17.807 | 18.476 | 18.96 | 18.544 | none | no |
| trim_high_mv (vtrim=0) | 18.424 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.56599 | 0.58396 | 0.60376 | 0.58223 | none | no |
| offset_code0_mv (vtrim=0) | -17.521 | -18.183 | -18.655 | -18.252 | none | no |
| offset_code63_mv (vtrim=0) | 18.136 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 17.874 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 17.874 | 18.537 | 19.028 | 18.606 | none | no |
| trim_high_mv (vtrim=63) | 18.318 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.56539 | 0.58351 | 0.60318 | 0.58187 | none | no |
| offset_code0_mv (vtrim=63) | -17.589 | -18.244 | -18.723 | -18.314 | none | no |
| offset_code63_mv (vtrim=63) | 18.03 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at sf_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 7.4297e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.59437 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.0002455 | -0.00022171 | -0.00017499 | -0.00026486 | none | no |
| shift_high | 0.0012561 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | -7.9498e-09 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 1.3349 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 1.6898 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 1.6898 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at sf_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.44501 | 0.47125 | 0.474 | 0.47313 | none | yes, 9.5 spreads outside |
| start_us (ramp=1e-05) | 11.287 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.44501 | 0.47125 | 0.474 | 0.47313 | none | yes, 9.5 spreads outside |

### coreloop at sf_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 86.084 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.4012e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.106 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.44501 | 0.47125 | 0.474 | 0.47313 | none | yes, 9.5 spreads outside |

### trim at sf_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34249 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43471 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.922 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.477 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.76031 | 0.805 | 0.80946 | 0.80852 | none | yes, 10.0 spreads outside |
| vref_code32_v | 0.85354 | 0.90368 | 0.90924 | 0.9071 | none | yes, 9.0 spreads outside |
| vref_code63_v | 0.96857 | 1.0254 | 1.0325 | 1.0286 | none | yes, 8.0 spreads outside |

### loop at sf_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.027 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 3.311e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 63.517 | 63.872 | 63.18 | 64.101 | none | no |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 69.164 | 69.519 | 68.827 | 69.748 | none | no |
| trip_v | 0.77081 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 57.746 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 69.213 | 69.844 | 70.183 | 68.467 | none | no |
| a0_db | 69.164 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vdd=1.6) | 85.689 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 3.0105e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | no |
| t0_db (vdd=1.6) | 62.373 | 63.299 | 63.18 | 62.477 | none | no |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 68.021 | 68.947 | 68.827 | 68.124 | none | no |
| trip_v (vdd=1.6) | 0.59437 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 52.853 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 69.894 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 68.021 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 86.819 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 3.5619e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 65.233 | 65.469 | 65.05 | 65.495 | none | no |
| beta (vtrim=0) | 0.58601 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 69.875 | 70.111 | 69.688 | 70.142 | none | no |
| trip_v (vtrim=0) | 0.77081 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 57.73 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 69.201 | 69.846 | 70.17 | 68.459 | none | no |
| a0_db (vtrim=0) | 69.201 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vtrim=63) | 87.044 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 3.1668e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 61.345 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.45992 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 68.091 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.77081 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 57.77 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 69.227 | 69.836 | 70.186 | 68.471 | none | no |
| a0_db (vtrim=63) | 68.091 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at sf_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 50.183 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 51.232 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 49.014 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at sf_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.44447 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.3 spreads outside |
| vref_min | 0.85224 | 0.90361 | 0.90695 | 0.90209 | none | yes, 10.3 spreads outside |
| vref_max | 0.85484 | 0.90665 | 0.90942 | 0.9071 | none | yes, 18.7 spreads outside |
| tc_ppm | 24.392 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.85226 | 0.90369 | 0.90703 | 0.90243 | none | yes, 10.9 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.44447 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.3 spreads outside |
| vref_min (vtrim=0) | 0.7592 | 0.80493 | 0.80748 | 0.80397 | none | yes, 12.8 spreads outside |
| vref_max (vtrim=0) | 0.76146 | 0.80772 | 0.80976 | 0.80852 | none | yes, 22.7 spreads outside |
| tc_ppm (vtrim=0) | 23.82 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.75923 | 0.80501 | 0.80756 | 0.80428 | none | yes, 13.7 spreads outside |
| tc_shift_ppm (vtrim=0) | 0.57252 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | yes, 2.9 spreads outside |
| vcore_min (vtrim=63) | 0.44447 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.3 spreads outside |
| vref_min (vtrim=63) | 0.96703 | 1.0254 | 1.0298 | 1.0231 | none | yes, 8.4 spreads outside |
| vref_max (vtrim=63) | 0.97006 | 1.0288 | 1.0325 | 1.0286 | none | yes, 15.0 spreads outside |
| tc_ppm (vtrim=63) | 25.116 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 0.96704 | 1.0254 | 1.0299 | 1.0234 | none | yes, 8.7 spreads outside |
| tc_shift_ppm (vtrim=63) | 0.72408 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at sf_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 16.355 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | yes, 4.4 spreads outside |
| trim_low_mv | 16.355 | 18.502 | 18.989 | 18.571 | none | yes, 4.4 spreads outside |
| trim_high_mv | 16.841 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.51859 | 0.58378 | 0.60353 | 0.58208 | none | yes, 3.0 spreads outside |
| offset_code0_mv | -16.093 | -18.209 | -18.684 | -18.279 | none | yes, 4.5 spreads outside |
| offset_code63_mv | 16.578 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 16.329 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 4.4 spreads outside |
| trim_low_mv (vtrim=0) | 16.329 | 18.476 | 18.96 | 18.544 | none | yes, 4.4 spreads outside |
| trim_high_mv (vtrim=0) | 16.879 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.51879 | 0.58396 | 0.60376 | 0.58223 | none | yes, 2.9 spreads outside |
| offset_code0_mv (vtrim=0) | -16.067 | -18.183 | -18.655 | -18.252 | none | yes, 4.5 spreads outside |
| offset_code63_mv (vtrim=0) | 16.616 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 16.39 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 4.4 spreads outside |
| trim_low_mv (vtrim=63) | 16.39 | 18.537 | 19.028 | 18.606 | none | yes, 4.4 spreads outside |
| trim_high_mv (vtrim=63) | 16.788 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.51831 | 0.58351 | 0.60318 | 0.58187 | none | yes, 3.0 spreads outside |
| offset_code0_mv (vtrim=63) | -16.128 | -18.244 | -18.723 | -18.314 | none | yes, 4.4 spreads outside |
| offset_code63_mv (vtrim=63) | 16.526 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at sf_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 7.7081e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.77081 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.00020589 | -0.00022171 | -0.00017499 | -0.00026486 | none | no |
| shift_high | 0.0011683 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | -6.8817e-09 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 1.0518 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 1.7027 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 1.7027 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at sf_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.44571 | 0.47125 | 0.474 | 0.47313 | none | yes, 9.3 spreads outside |
| start_us (ramp=1e-05) | 9.0875 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.44571 | 0.47125 | 0.474 | 0.47313 | none | yes, 9.3 spreads outside |

### coreloop at sf_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 85.999 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.4965e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.577 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.44571 | 0.47125 | 0.474 | 0.47313 | none | yes, 9.3 spreads outside |

### trim at sf_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34252 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43478 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.923 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.479 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.76146 | 0.805 | 0.80946 | 0.80852 | none | yes, 9.8 spreads outside |
| vref_code32_v | 0.85484 | 0.90368 | 0.90924 | 0.9071 | none | yes, 8.8 spreads outside |
| vref_code63_v | 0.97006 | 1.0254 | 1.0325 | 1.0286 | none | yes, 7.8 spreads outside |

### loop at sf_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 74.341 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.5338e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 60.326 | 63.872 | 63.18 | 64.101 | none | yes, 3.1 spreads outside |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 65.973 | 69.519 | 68.827 | 69.748 | none | yes, 3.1 spreads outside |
| trip_v | 0.65944 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 52.662 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 60.281 | 69.844 | 70.183 | 68.467 | none | yes, 4.8 spreads outside |
| a0_db | 60.281 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | yes, 7.8 spreads outside |
| pm_deg (vdd=1.6) | 74.341 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 2.5338e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | no |
| t0_db (vdd=1.6) | 60.326 | 63.299 | 63.18 | 62.477 | none | yes, 2.6 spreads outside |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 65.973 | 68.947 | 68.827 | 68.124 | none | yes, 2.6 spreads outside |
| trip_v (vdd=1.6) | 0.65944 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 52.662 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 60.281 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 60.281 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | yes, 2.5 spreads outside |
| pm_deg (vtrim=0) | 76.517 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 2.7159e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 62.302 | 65.469 | 65.05 | 65.495 | none | yes, 6.2 spreads outside |
| beta (vtrim=0) | 0.58593 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 66.945 | 70.111 | 69.688 | 70.142 | none | yes, 6.0 spreads outside |
| trip_v (vtrim=0) | 0.65944 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 52.64 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 60.276 | 69.846 | 70.17 | 68.459 | none | yes, 4.8 spreads outside |
| a0_db (vtrim=0) | 60.276 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 5.9 spreads outside |
| pm_deg (vtrim=63) | 75.641 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.4006e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 57.701 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.46001 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 64.445 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.65944 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 52.694 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 60.288 | 69.836 | 70.186 | 68.471 | none | yes, 4.8 spreads outside |
| a0_db (vtrim=63) | 60.288 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 6.3 spreads outside |

### psrr at sf_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 51.143 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 52.233 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 49.894 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at sf_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.44385 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.6 spreads outside |
| vref_min | 0.8511 | 0.90361 | 0.90695 | 0.90209 | none | yes, 10.5 spreads outside |
| vref_max | 0.85354 | 0.90665 | 0.90942 | 0.9071 | none | yes, 19.2 spreads outside |
| tc_ppm | 22.921 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.85114 | 0.90369 | 0.90703 | 0.90243 | none | yes, 11.1 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.44385 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.6 spreads outside |
| vref_min (vtrim=0) | 0.75819 | 0.80493 | 0.80748 | 0.80397 | none | yes, 13.0 spreads outside |
| vref_max (vtrim=0) | 0.76031 | 0.80772 | 0.80976 | 0.80852 | none | yes, 23.2 spreads outside |
| tc_ppm (vtrim=0) | 22.348 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.75823 | 0.80501 | 0.80756 | 0.80428 | none | yes, 14.0 spreads outside |
| tc_shift_ppm (vtrim=0) | 0.5738 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | yes, 2.9 spreads outside |
| vcore_min (vtrim=63) | 0.44385 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.6 spreads outside |
| vref_min (vtrim=63) | 0.96572 | 1.0254 | 1.0298 | 1.0231 | none | yes, 8.6 spreads outside |
| vref_max (vtrim=63) | 0.96858 | 1.0288 | 1.0325 | 1.0286 | none | yes, 15.4 spreads outside |
| tc_ppm (vtrim=63) | 23.648 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 0.96575 | 1.0254 | 1.0299 | 1.0234 | none | yes, 8.9 spreads outside |
| tc_shift_ppm (vtrim=63) | 0.72627 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at sf_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 17.054 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | yes, 3.0 spreads outside |
| trim_low_mv | 17.057 | 18.502 | 18.989 | 18.571 | none | yes, 3.0 spreads outside |
| trim_high_mv | 17.054 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.53295 | 0.58378 | 0.60353 | 0.58208 | none | yes, 2.3 spreads outside |
| offset_code0_mv | -16.79 | -18.209 | -18.684 | -18.279 | none | yes, 3.0 spreads outside |
| offset_code63_mv | 16.785 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 17.02 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 3.0 spreads outside |
| trim_low_mv (vtrim=0) | 17.02 | 18.476 | 18.96 | 18.544 | none | yes, 3.0 spreads outside |
| trim_high_mv (vtrim=0) | 17.107 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.5332 | 0.58396 | 0.60376 | 0.58223 | none | yes, 2.3 spreads outside |
| offset_code0_mv (vtrim=0) | -16.753 | -18.183 | -18.655 | -18.252 | none | yes, 3.0 spreads outside |
| offset_code63_mv (vtrim=0) | 16.838 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 16.977 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 3.2 spreads outside |
| trim_low_mv (vtrim=63) | 17.109 | 18.537 | 19.028 | 18.606 | none | yes, 2.9 spreads outside |
| trim_high_mv (vtrim=63) | 16.977 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.53256 | 0.58351 | 0.60318 | 0.58187 | none | yes, 2.3 spreads outside |
| offset_code0_mv (vtrim=63) | -16.842 | -18.244 | -18.723 | -18.314 | none | yes, 2.9 spreads outside |
| offset_code63_mv (vtrim=63) | 16.709 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at sf_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.243e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.65944 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.00051372 | -0.00022171 | -0.00017499 | -0.00026486 | none | yes, 2.8 spreads outside |
| shift_high | 0.00099381 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | -1.1139e-09 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 1.0374 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 1.2979 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 1.2979 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at sf_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.44503 | 0.47125 | 0.474 | 0.47313 | none | yes, 9.5 spreads outside |
| start_us (ramp=1e-05) | 8.2875 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.44503 | 0.47125 | 0.474 | 0.47313 | none | yes, 9.5 spreads outside |

### coreloop at sf_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.88 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.0075e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.258 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.44503 | 0.47125 | 0.474 | 0.47313 | none | yes, 9.5 spreads outside |

### trim at sf_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34204 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43387 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.908 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.451 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.76013 | 0.805 | 0.80946 | 0.80852 | none | yes, 10.1 spreads outside |
| vref_code32_v | 0.85319 | 0.90368 | 0.90924 | 0.9071 | none | yes, 9.1 spreads outside |
| vref_code63_v | 0.96796 | 1.0254 | 1.0325 | 1.0286 | none | yes, 8.1 spreads outside |

### loop at sf_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 74.559 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.7171e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 61.346 | 63.872 | 63.18 | 64.101 | none | no |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 66.994 | 69.519 | 68.827 | 69.748 | none | no |
| trip_v | 0.8203 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 55.923 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 59.891 | 69.844 | 70.183 | 68.467 | none | yes, 5.0 spreads outside |
| a0_db | 59.891 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: missed on the schematic | yes, 8.2 spreads outside |
| pm_deg (vdd=1.6) | 74.341 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 2.5338e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | no |
| t0_db (vdd=1.6) | 60.326 | 63.299 | 63.18 | 62.477 | none | yes, 2.6 spreads outside |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 65.973 | 68.947 | 68.827 | 68.124 | none | yes, 2.6 spreads outside |
| trip_v (vdd=1.6) | 0.65944 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 52.662 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 60.281 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 60.281 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | yes, 2.5 spreads outside |
| pm_deg (vtrim=0) | 77.109 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 2.9103e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 63.201 | 65.469 | 65.05 | 65.495 | none | yes, 4.2 spreads outside |
| beta (vtrim=0) | 0.58593 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 67.844 | 70.111 | 69.688 | 70.142 | none | yes, 4.1 spreads outside |
| trip_v (vtrim=0) | 0.8203 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 55.904 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 59.979 | 69.846 | 70.17 | 68.459 | none | yes, 5.0 spreads outside |
| a0_db (vtrim=0) | 59.979 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: missed on the schematic | yes, 6.1 spreads outside |
| pm_deg (vtrim=63) | 76.65 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.5836e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 58.955 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.46001 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 65.7 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.8203 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 55.952 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 59.898 | 69.836 | 70.186 | 68.471 | none | yes, 5.0 spreads outside |
| a0_db (vtrim=63) | 59.898 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: missed on the schematic | yes, 6.6 spreads outside |

### psrr at sf_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 44.402 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 45.38 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 43.348 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at sf_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.44447 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.3 spreads outside |
| vref_min | 0.85224 | 0.90361 | 0.90695 | 0.90209 | none | yes, 10.3 spreads outside |
| vref_max | 0.85484 | 0.90665 | 0.90942 | 0.9071 | none | yes, 18.7 spreads outside |
| tc_ppm | 24.392 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.85226 | 0.90369 | 0.90703 | 0.90243 | none | yes, 10.9 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.44447 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.3 spreads outside |
| vref_min (vtrim=0) | 0.7592 | 0.80493 | 0.80748 | 0.80397 | none | yes, 12.8 spreads outside |
| vref_max (vtrim=0) | 0.76146 | 0.80772 | 0.80976 | 0.80852 | none | yes, 22.7 spreads outside |
| tc_ppm (vtrim=0) | 23.82 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.75923 | 0.80501 | 0.80756 | 0.80428 | none | yes, 13.7 spreads outside |
| tc_shift_ppm (vtrim=0) | 0.57252 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | yes, 2.9 spreads outside |
| vcore_min (vtrim=63) | 0.44447 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.3 spreads outside |
| vref_min (vtrim=63) | 0.96703 | 1.0254 | 1.0298 | 1.0231 | none | yes, 8.4 spreads outside |
| vref_max (vtrim=63) | 0.97006 | 1.0288 | 1.0325 | 1.0286 | none | yes, 15.0 spreads outside |
| tc_ppm (vtrim=63) | 25.116 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 0.96704 | 1.0254 | 1.0299 | 1.0234 | none | yes, 8.7 spreads outside |
| tc_shift_ppm (vtrim=63) | 0.72408 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at sf_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 16.076 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | yes, 5.0 spreads outside |
| trim_low_mv | 16.076 | 18.502 | 18.989 | 18.571 | none | yes, 5.0 spreads outside |
| trim_high_mv | 16.076 | 18.864 | 19.646 | 18.684 | none | yes, 2.7 spreads outside |
| step_mv | 0.50234 | 0.58378 | 0.60353 | 0.58208 | none | yes, 3.7 spreads outside |
| offset_code0_mv | -15.824 | -18.209 | -18.684 | -18.279 | none | yes, 5.0 spreads outside |
| offset_code63_mv | 15.823 | 18.569 | 19.338 | 18.392 | none | yes, 2.7 spreads outside |
| trim_range_mv (vtrim=0) | 16.043 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 5.0 spreads outside |
| trim_low_mv (vtrim=0) | 16.043 | 18.476 | 18.96 | 18.544 | none | yes, 5.0 spreads outside |
| trim_high_mv (vtrim=0) | 16.123 | 18.902 | 19.689 | 18.721 | none | yes, 2.7 spreads outside |
| step_mv (vtrim=0) | 0.50255 | 0.58396 | 0.60376 | 0.58223 | none | yes, 3.7 spreads outside |
| offset_code0_mv (vtrim=0) | -15.791 | -18.183 | -18.655 | -18.252 | none | yes, 5.1 spreads outside |
| offset_code63_mv (vtrim=0) | 15.87 | 18.607 | 19.381 | 18.428 | none | yes, 2.7 spreads outside |
| trim_range_mv (vtrim=63) | 16.01 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 5.1 spreads outside |
| trim_low_mv (vtrim=63) | 16.123 | 18.537 | 19.028 | 18.606 | none | yes, 4.9 spreads outside |
| trim_high_mv (vtrim=63) | 16.01 | 18.812 | 19.585 | 18.637 | none | yes, 2.8 spreads outside |
| step_mv (vtrim=63) | 0.50203 | 0.58351 | 0.60318 | 0.58187 | none | yes, 3.7 spreads outside |
| offset_code0_mv (vtrim=63) | -15.871 | -18.244 | -18.723 | -18.314 | none | yes, 5.0 spreads outside |
| offset_code63_mv (vtrim=63) | 15.757 | 18.517 | 19.277 | 18.344 | none | yes, 2.8 spreads outside |

### overdrive at sf_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.203e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.8203 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.000474 | -0.00022171 | -0.00017499 | -0.00026486 | none | yes, 2.3 spreads outside |
| shift_high | 0.00094544 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | 5.6458e-10 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 0.69415 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 1.5274 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 1.5274 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at sf_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.44538 | 0.47125 | 0.474 | 0.47313 | none | yes, 9.4 spreads outside |
| start_us (ramp=1e-05) | 5.9875 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.44538 | 0.47125 | 0.474 | 0.47313 | none | yes, 9.4 spreads outside |

### coreloop at sf_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.629 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.052e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.456 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.44538 | 0.47125 | 0.474 | 0.47313 | none | yes, 9.4 spreads outside |

### trim at sf_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34206 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43395 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.909 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.454 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.7607 | 0.805 | 0.80946 | 0.80852 | none | yes, 9.9 spreads outside |
| vref_code32_v | 0.85384 | 0.90368 | 0.90924 | 0.9071 | none | yes, 9.0 spreads outside |
| vref_code63_v | 0.96871 | 1.0254 | 1.0325 | 1.0286 | none | yes, 8.0 spreads outside |

### loop at fs_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 75.978 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 3.886e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 66.339 | 63.872 | 63.18 | 64.101 | none | yes, 2.4 spreads outside |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 71.986 | 69.519 | 68.827 | 69.748 | none | yes, 2.4 spreads outside |
| trip_v | 0.76964 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 64.729 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 71.626 | 69.844 | 70.183 | 68.467 | none | no |
| a0_db | 71.626 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | yes, 2.0 spreads outside |
| pm_deg (vdd=1.6) | 75.978 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 3.886e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | no |
| t0_db (vdd=1.6) | 66.339 | 63.299 | 63.18 | 62.477 | none | yes, 3.7 spreads outside |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 71.986 | 68.947 | 68.827 | 68.124 | none | yes, 3.7 spreads outside |
| trip_v (vdd=1.6) | 0.76964 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 64.729 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 71.626 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 71.626 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 77.281 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 4.1421e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 67.84 | 65.469 | 65.05 | 65.495 | none | yes, 5.3 spreads outside |
| beta (vtrim=0) | 0.58607 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 72.481 | 70.111 | 69.688 | 70.142 | none | yes, 5.2 spreads outside |
| trip_v (vtrim=0) | 0.76964 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 64.716 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 71.645 | 69.846 | 70.17 | 68.459 | none | no |
| a0_db (vtrim=0) | 71.645 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vtrim=63) | 78.939 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 3.7234e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 64.337 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.45987 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 71.084 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.76964 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 64.748 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 71.603 | 69.836 | 70.186 | 68.471 | none | no |
| a0_db (vtrim=63) | 71.084 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 2.2 spreads outside |

### psrr at fs_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 45.625 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 46.595 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 44.551 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at fs_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.49916 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.5 spreads outside |
| vref_min | 0.95747 | 0.90361 | 0.90695 | 0.90209 | none | yes, 10.4 spreads outside |
| vref_max | 0.96491 | 0.90665 | 0.90942 | 0.9071 | none | yes, 20.0 spreads outside |
| tc_ppm | 62.004 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.95813 | 0.90369 | 0.90703 | 0.90243 | none | yes, 11.1 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.49916 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.5 spreads outside |
| vref_min (vtrim=0) | 0.85283 | 0.80493 | 0.80748 | 0.80397 | none | yes, 12.9 spreads outside |
| vref_max (vtrim=0) | 0.85958 | 0.80772 | 0.80976 | 0.80852 | none | yes, 24.4 spreads outside |
| tc_ppm (vtrim=0) | 63.207 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.85345 | 0.80501 | 0.80756 | 0.80428 | none | yes, 14.0 spreads outside |
| tc_shift_ppm (vtrim=0) | 1.2035 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | yes, 3.9 spreads outside |
| vcore_min (vtrim=63) | 0.49916 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.5 spreads outside |
| vref_min (vtrim=63) | 1.0866 | 1.0254 | 1.0298 | 1.0231 | none | yes, 8.5 spreads outside |
| vref_max (vtrim=63) | 1.0948 | 1.0288 | 1.0325 | 1.0286 | none | yes, 16.0 spreads outside |
| tc_ppm (vtrim=63) | 60.422 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0873 | 1.0254 | 1.0299 | 1.0234 | none | yes, 8.8 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.5817 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at fs_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 21.637 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | yes, 5.4 spreads outside |
| trim_low_mv | 21.637 | 18.502 | 18.989 | 18.571 | none | yes, 5.4 spreads outside |
| trim_high_mv | 22.451 | 18.864 | 19.646 | 18.684 | none | yes, 2.9 spreads outside |
| step_mv | 0.68872 | 0.58378 | 0.60353 | 0.58208 | none | yes, 4.0 spreads outside |
| offset_code0_mv | -21.29 | -18.209 | -18.684 | -18.279 | none | yes, 5.5 spreads outside |
| offset_code63_mv | 22.1 | 18.569 | 19.338 | 18.392 | none | yes, 2.9 spreads outside |
| trim_range_mv (vtrim=0) | 21.615 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 5.5 spreads outside |
| trim_low_mv (vtrim=0) | 21.615 | 18.476 | 18.96 | 18.544 | none | yes, 5.5 spreads outside |
| trim_high_mv (vtrim=0) | 22.482 | 18.902 | 19.689 | 18.721 | none | yes, 2.9 spreads outside |
| step_mv (vtrim=0) | 0.68886 | 0.58396 | 0.60376 | 0.58223 | none | yes, 4.0 spreads outside |
| offset_code0_mv (vtrim=0) | -21.267 | -18.183 | -18.655 | -18.252 | none | yes, 5.5 spreads outside |
| offset_code63_mv (vtrim=0) | 22.131 | 18.607 | 19.381 | 18.428 | none | yes, 2.9 spreads outside |
| trim_range_mv (vtrim=63) | 21.667 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 5.4 spreads outside |
| trim_low_mv (vtrim=63) | 21.667 | 18.537 | 19.028 | 18.606 | none | yes, 5.4 spreads outside |
| trim_high_mv (vtrim=63) | 22.408 | 18.812 | 19.585 | 18.637 | none | yes, 3.0 spreads outside |
| step_mv (vtrim=63) | 0.68852 | 0.58351 | 0.60318 | 0.58187 | none | yes, 4.0 spreads outside |
| offset_code0_mv (vtrim=63) | -21.319 | -18.244 | -18.723 | -18.314 | none | yes, 5.4 spreads outside |
| offset_code63_mv (vtrim=63) | 22.058 | 18.517 | 19.277 | 18.344 | none | yes, 3.0 spreads outside |

### overdrive at fs_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 9.6205e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.76964 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | 5.7446e-05 | -0.00022171 | -0.00017499 | -0.00026486 | none | yes, 2.6 spreads outside |
| shift_high | 0.0012829 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | -1.1581e-08 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 1.1855 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 0.47715 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 1.1855 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at fs_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.50024 | 0.47125 | 0.474 | 0.47313 | none | yes, 9.5 spreads outside |
| start_us (ramp=1e-05) | 8.2125 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.50024 | 0.47125 | 0.474 | 0.47313 | none | yes, 9.5 spreads outside |

### coreloop at fs_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 85.262 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 9.2215e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 41.329 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.50024 | 0.47125 | 0.474 | 0.47313 | none | yes, 9.5 spreads outside |

### trim at fs_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34284 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43533 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.934 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.496 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.85474 | 0.805 | 0.80946 | 0.80852 | none | yes, 10.2 spreads outside |
| vref_code32_v | 0.95966 | 0.90368 | 0.90924 | 0.9071 | none | yes, 9.1 spreads outside |
| vref_code63_v | 1.0892 | 1.0254 | 1.0325 | 1.0286 | none | yes, 8.0 spreads outside |

### loop at fs_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 77.064 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 4.3207e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 66.99 | 63.872 | 63.18 | 64.101 | none | yes, 3.1 spreads outside |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 72.637 | 69.519 | 68.827 | 69.748 | none | yes, 3.1 spreads outside |
| trip_v | 0.9421 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 71.279 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 72.472 | 69.844 | 70.183 | 68.467 | none | no |
| a0_db | 72.472 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | yes, 2.8 spreads outside |
| pm_deg (vdd=1.6) | 75.978 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 3.886e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | no |
| t0_db (vdd=1.6) | 66.339 | 63.299 | 63.18 | 62.477 | none | yes, 3.7 spreads outside |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 71.986 | 68.947 | 68.827 | 68.124 | none | yes, 3.7 spreads outside |
| trip_v (vdd=1.6) | 0.76964 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 64.729 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 71.626 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 71.626 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 78.518 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 4.6077e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 68.339 | 65.469 | 65.05 | 65.495 | none | yes, 6.4 spreads outside |
| beta (vtrim=0) | 0.58608 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 72.98 | 70.111 | 69.688 | 70.142 | none | yes, 6.3 spreads outside |
| trip_v (vtrim=0) | 0.9421 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 71.266 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 72.473 | 69.846 | 70.17 | 68.459 | none | no |
| a0_db (vtrim=0) | 72.473 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vtrim=63) | 80.57 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 4.1368e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 65.365 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.45987 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 72.112 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.94211 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 71.295 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 72.466 | 69.836 | 70.186 | 68.471 | none | no |
| a0_db (vtrim=63) | 72.112 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 3.1 spreads outside |

### psrr at fs_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 53.707 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 54.77 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 52.529 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at fs_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.49968 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.7 spreads outside |
| vref_min | 0.95839 | 0.90361 | 0.90695 | 0.90209 | none | yes, 10.6 spreads outside |
| vref_max | 0.96574 | 0.90665 | 0.90942 | 0.9071 | none | yes, 20.3 spreads outside |
| tc_ppm | 61.239 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.95901 | 0.90369 | 0.90703 | 0.90243 | none | yes, 11.3 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.49968 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.7 spreads outside |
| vref_min (vtrim=0) | 0.85365 | 0.80493 | 0.80748 | 0.80397 | none | yes, 13.2 spreads outside |
| vref_max (vtrim=0) | 0.8603 | 0.80772 | 0.80976 | 0.80852 | none | yes, 24.8 spreads outside |
| tc_ppm (vtrim=0) | 62.241 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.85423 | 0.80501 | 0.80756 | 0.80428 | none | yes, 14.2 spreads outside |
| tc_shift_ppm (vtrim=0) | 1.0018 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.49968 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.7 spreads outside |
| vref_min (vtrim=63) | 1.0877 | 1.0254 | 1.0298 | 1.0231 | none | yes, 8.6 spreads outside |
| vref_max (vtrim=63) | 1.0958 | 1.0288 | 1.0325 | 1.0286 | none | yes, 16.2 spreads outside |
| tc_ppm (vtrim=63) | 59.906 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0883 | 1.0254 | 1.0299 | 1.0234 | none | yes, 9.0 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.3333 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at fs_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 19.709 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 19.709 | 18.502 | 18.989 | 18.571 | none | no |
| trim_high_mv | 20.454 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.62744 | 0.58378 | 0.60353 | 0.58208 | none | no |
| offset_code0_mv | -19.393 | -18.209 | -18.684 | -18.279 | none | no |
| offset_code63_mv | 20.136 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 19.689 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 19.689 | 18.476 | 18.96 | 18.544 | none | no |
| trim_high_mv (vtrim=0) | 20.484 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.62759 | 0.58396 | 0.60376 | 0.58223 | none | no |
| offset_code0_mv (vtrim=0) | -19.373 | -18.183 | -18.655 | -18.252 | none | no |
| offset_code63_mv (vtrim=0) | 20.165 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 19.734 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 19.734 | 18.537 | 19.028 | 18.606 | none | no |
| trim_high_mv (vtrim=63) | 20.416 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.62723 | 0.58351 | 0.60318 | 0.58187 | none | no |
| offset_code0_mv (vtrim=63) | -19.418 | -18.244 | -18.723 | -18.314 | none | no |
| offset_code63_mv (vtrim=63) | 20.098 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at fs_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 9.421e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.9421 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | 8.7117e-05 | -0.00022171 | -0.00017499 | -0.00026486 | none | yes, 2.9 spreads outside |
| shift_high | 0.0011998 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | -1.149e-08 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 0.73151 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 0.60967 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 0.73151 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at fs_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.50082 | 0.47125 | 0.474 | 0.47313 | none | yes, 9.8 spreads outside |
| start_us (ramp=1e-05) | 5.7125 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.50082 | 0.47125 | 0.474 | 0.47313 | none | yes, 9.8 spreads outside |

### coreloop at fs_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 85.041 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 9.3719e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 44.439 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.50082 | 0.47125 | 0.474 | 0.47313 | none | yes, 9.8 spreads outside |

### trim at fs_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34285 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43536 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.934 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.497 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.85568 | 0.805 | 0.80946 | 0.80852 | none | yes, 10.4 spreads outside |
| vref_code32_v | 0.96072 | 0.90368 | 0.90924 | 0.9071 | none | yes, 9.3 spreads outside |
| vref_code63_v | 1.0904 | 1.0254 | 1.0325 | 1.0286 | none | yes, 8.2 spreads outside |

### loop at fs_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 69.18 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 3.2938e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 60.549 | 63.872 | 63.18 | 64.101 | none | yes, 2.9 spreads outside |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 66.196 | 69.519 | 68.827 | 69.748 | none | yes, 2.9 spreads outside |
| trip_v | 0.82728 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 62.363 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 64.219 | 69.844 | 70.183 | 68.467 | none | yes, 2.5 spreads outside |
| a0_db | 64.219 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | yes, 4.0 spreads outside |
| pm_deg (vdd=1.6) | 69.18 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 3.2938e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | no |
| t0_db (vdd=1.6) | 60.549 | 63.299 | 63.18 | 62.477 | none | yes, 2.3 spreads outside |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 66.196 | 68.947 | 68.827 | 68.124 | none | yes, 2.3 spreads outside |
| trip_v (vdd=1.6) | 0.82728 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 62.363 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 64.219 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 64.219 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 70.031 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 3.4964e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 61.889 | 65.469 | 65.05 | 65.495 | none | yes, 7.1 spreads outside |
| beta (vtrim=0) | 0.58599 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 66.531 | 70.111 | 69.688 | 70.142 | none | yes, 7.0 spreads outside |
| trip_v (vtrim=0) | 0.82728 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 62.346 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 64.236 | 69.846 | 70.17 | 68.459 | none | yes, 2.5 spreads outside |
| a0_db (vtrim=0) | 64.236 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 3.0 spreads outside |
| pm_deg (vtrim=63) | 71.859 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 3.1486e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 58.569 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.45996 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 65.315 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.82728 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 62.389 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 64.203 | 69.836 | 70.186 | 68.471 | none | yes, 2.5 spreads outside |
| a0_db (vtrim=63) | 64.203 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 2.9 spreads outside |

### psrr at fs_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 50.965 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 52.316 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 49.332 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at fs_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.49916 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.5 spreads outside |
| vref_min | 0.95747 | 0.90361 | 0.90695 | 0.90209 | none | yes, 10.4 spreads outside |
| vref_max | 0.96491 | 0.90665 | 0.90942 | 0.9071 | none | yes, 20.0 spreads outside |
| tc_ppm | 62.004 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.95813 | 0.90369 | 0.90703 | 0.90243 | none | yes, 11.1 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.49916 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.5 spreads outside |
| vref_min (vtrim=0) | 0.85283 | 0.80493 | 0.80748 | 0.80397 | none | yes, 12.9 spreads outside |
| vref_max (vtrim=0) | 0.85958 | 0.80772 | 0.80976 | 0.80852 | none | yes, 24.4 spreads outside |
| tc_ppm (vtrim=0) | 63.207 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.85345 | 0.80501 | 0.80756 | 0.80428 | none | yes, 14.0 spreads outside |
| tc_shift_ppm (vtrim=0) | 1.2035 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | yes, 3.9 spreads outside |
| vcore_min (vtrim=63) | 0.49916 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.5 spreads outside |
| vref_min (vtrim=63) | 1.0866 | 1.0254 | 1.0298 | 1.0231 | none | yes, 8.5 spreads outside |
| vref_max (vtrim=63) | 1.0948 | 1.0288 | 1.0325 | 1.0286 | none | yes, 16.0 spreads outside |
| tc_ppm (vtrim=63) | 60.422 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0873 | 1.0254 | 1.0299 | 1.0234 | none | yes, 8.8 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.5817 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at fs_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 21.539 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | yes, 5.2 spreads outside |
| trim_low_mv | 21.539 | 18.502 | 18.989 | 18.571 | none | yes, 5.2 spreads outside |
| trim_high_mv | 21.706 | 18.864 | 19.646 | 18.684 | none | yes, 2.1 spreads outside |
| step_mv | 0.67564 | 0.58378 | 0.60353 | 0.58208 | none | yes, 3.4 spreads outside |
| offset_code0_mv | -21.2 | -18.209 | -18.684 | -18.279 | none | yes, 5.3 spreads outside |
| offset_code63_mv | 21.365 | 18.569 | 19.338 | 18.392 | none | yes, 2.1 spreads outside |
| trim_range_mv (vtrim=0) | 21.494 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 5.2 spreads outside |
| trim_low_mv (vtrim=0) | 21.494 | 18.476 | 18.96 | 18.544 | none | yes, 5.2 spreads outside |
| trim_high_mv (vtrim=0) | 21.764 | 18.902 | 19.689 | 18.721 | none | yes, 2.1 spreads outside |
| step_mv (vtrim=0) | 0.67585 | 0.58396 | 0.60376 | 0.58223 | none | yes, 3.3 spreads outside |
| offset_code0_mv (vtrim=0) | -21.155 | -18.183 | -18.655 | -18.252 | none | yes, 5.3 spreads outside |
| offset_code63_mv (vtrim=0) | 21.423 | 18.607 | 19.381 | 18.428 | none | yes, 2.1 spreads outside |
| trim_range_mv (vtrim=63) | 21.596 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 5.2 spreads outside |
| trim_low_mv (vtrim=63) | 21.596 | 18.537 | 19.028 | 18.606 | none | yes, 5.2 spreads outside |
| trim_high_mv (vtrim=63) | 21.628 | 18.812 | 19.585 | 18.637 | none | yes, 2.2 spreads outside |
| step_mv (vtrim=63) | 0.67531 | 0.58351 | 0.60318 | 0.58187 | none | yes, 3.4 spreads outside |
| offset_code0_mv (vtrim=63) | -21.258 | -18.244 | -18.723 | -18.314 | none | yes, 5.3 spreads outside |
| offset_code63_mv (vtrim=63) | 21.287 | 18.517 | 19.277 | 18.344 | none | yes, 2.2 spreads outside |

### overdrive at fs_85_1v6_rclow

Failed run: `the post of bench overdrive exited with 1: figures: overdrive: the output never falls below 0.827283 V after 1e-06 s; see build/crossings/fs_85_1v6_rclow/spec/overdrive/fs_85_1v6_rclow/post.log`

### corestart at fs_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.50322 | 0.47125 | 0.474 | 0.47313 | none | yes, 10.6 spreads outside |
| start_us (ramp=1e-05) | 4.7375 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.50322 | 0.47125 | 0.474 | 0.47313 | none | yes, 10.6 spreads outside |

### coreloop at fs_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 83.964 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 8.5869e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.61 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.50322 | 0.47125 | 0.474 | 0.47313 | none | yes, 10.6 spreads outside |

### trim at fs_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34227 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43435 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.916 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.466 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.85958 | 0.805 | 0.80946 | 0.80852 | none | yes, 11.2 spreads outside |
| vref_code32_v | 0.96491 | 0.90368 | 0.90924 | 0.9071 | none | yes, 10.0 spreads outside |
| vref_code63_v | 1.0948 | 1.0254 | 1.0325 | 1.0286 | none | yes, 8.8 spreads outside |

### loop at fs_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 69.048 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 3.5354e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 63.392 | 63.872 | 63.18 | 64.101 | none | no |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 69.039 | 69.519 | 68.827 | 69.748 | none | no |
| trip_v | 0.98401 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 66.807 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 68.23 | 69.844 | 70.183 | 68.467 | none | no |
| a0_db | 68.23 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vdd=1.6) | 69.18 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 3.2938e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | no |
| t0_db (vdd=1.6) | 60.549 | 63.299 | 63.18 | 62.477 | none | yes, 2.3 spreads outside |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 66.196 | 68.947 | 68.827 | 68.124 | none | yes, 2.3 spreads outside |
| trip_v (vdd=1.6) | 0.82728 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 62.363 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 64.219 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 64.219 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 70.105 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 3.7558e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 64.701 | 65.469 | 65.05 | 65.495 | none | no |
| beta (vtrim=0) | 0.58599 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 69.343 | 70.111 | 69.688 | 70.142 | none | no |
| trip_v (vtrim=0) | 0.98401 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 66.792 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 68.233 | 69.846 | 70.17 | 68.459 | none | no |
| a0_db (vtrim=0) | 68.233 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vtrim=63) | 72.212 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 3.3821e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 61.793 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.45996 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 68.538 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.98401 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 66.827 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 68.224 | 69.836 | 70.186 | 68.471 | none | no |
| a0_db (vtrim=63) | 68.224 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at fs_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 60.969 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 62.374 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 59.38 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at fs_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.49968 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.7 spreads outside |
| vref_min | 0.95839 | 0.90361 | 0.90695 | 0.90209 | none | yes, 10.6 spreads outside |
| vref_max | 0.96574 | 0.90665 | 0.90942 | 0.9071 | none | yes, 20.3 spreads outside |
| tc_ppm | 61.239 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.95901 | 0.90369 | 0.90703 | 0.90243 | none | yes, 11.3 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.49968 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.7 spreads outside |
| vref_min (vtrim=0) | 0.85365 | 0.80493 | 0.80748 | 0.80397 | none | yes, 13.2 spreads outside |
| vref_max (vtrim=0) | 0.8603 | 0.80772 | 0.80976 | 0.80852 | none | yes, 24.8 spreads outside |
| tc_ppm (vtrim=0) | 62.241 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.85423 | 0.80501 | 0.80756 | 0.80428 | none | yes, 14.2 spreads outside |
| tc_shift_ppm (vtrim=0) | 1.0018 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.49968 | 0.47119 | 0.47291 | 0.4704 | none | yes, 10.7 spreads outside |
| vref_min (vtrim=63) | 1.0877 | 1.0254 | 1.0298 | 1.0231 | none | yes, 8.6 spreads outside |
| vref_max (vtrim=63) | 1.0958 | 1.0288 | 1.0325 | 1.0286 | none | yes, 16.2 spreads outside |
| tc_ppm (vtrim=63) | 59.906 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0883 | 1.0254 | 1.0299 | 1.0234 | none | yes, 9.0 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.3333 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at fs_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 20.108 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | yes, 2.3 spreads outside |
| trim_low_mv | 20.108 | 18.502 | 18.989 | 18.571 | none | yes, 2.3 spreads outside |
| trim_high_mv | 20.318 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.63161 | 0.58378 | 0.60353 | 0.58208 | none | no |
| offset_code0_mv | -19.792 | -18.209 | -18.684 | -18.279 | none | yes, 2.3 spreads outside |
| offset_code63_mv | 20 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 20.077 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 2.3 spreads outside |
| trim_low_mv (vtrim=0) | 20.077 | 18.476 | 18.96 | 18.544 | none | yes, 2.3 spreads outside |
| trim_high_mv (vtrim=0) | 20.36 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.63178 | 0.58396 | 0.60376 | 0.58223 | none | no |
| offset_code0_mv (vtrim=0) | -19.76 | -18.183 | -18.655 | -18.252 | none | yes, 2.3 spreads outside |
| offset_code63_mv (vtrim=0) | 20.042 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 20.149 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 2.3 spreads outside |
| trim_low_mv (vtrim=63) | 20.149 | 18.537 | 19.028 | 18.606 | none | yes, 2.3 spreads outside |
| trim_high_mv (vtrim=63) | 20.263 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.63138 | 0.58351 | 0.60318 | 0.58187 | none | no |
| offset_code0_mv (vtrim=63) | -19.832 | -18.244 | -18.723 | -18.314 | none | yes, 2.3 spreads outside |
| offset_code63_mv (vtrim=63) | 19.945 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at fs_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 9.8401e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.98401 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.00019979 | -0.00022171 | -0.00017499 | -0.00026486 | none | no |
| shift_high | 0.00098774 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | -1.7853e-09 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 0.51649 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 0.70127 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 0.70127 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at fs_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.50365 | 0.47125 | 0.474 | 0.47313 | none | yes, 10.8 spreads outside |
| start_us (ramp=1e-05) | 4.1375 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.50365 | 0.47125 | 0.474 | 0.47313 | none | yes, 10.8 spreads outside |

### coreloop at fs_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 83.72 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 8.659e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 44.442 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.50365 | 0.47125 | 0.474 | 0.47313 | none | yes, 10.8 spreads outside |

### trim at fs_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34235 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43451 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.918 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.47 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.8603 | 0.805 | 0.80946 | 0.80852 | none | yes, 11.4 spreads outside |
| vref_code32_v | 0.96574 | 0.90368 | 0.90924 | 0.9071 | none | yes, 10.2 spreads outside |
| vref_code63_v | 1.0958 | 1.0254 | 1.0325 | 1.0286 | none | yes, 8.9 spreads outside |

### loop at fs_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 80.357 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.7396e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 63.054 | 63.872 | 63.18 | 64.101 | none | no |
| beta | 0.52196 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 68.702 | 69.519 | 68.827 | 69.748 | none | no |
| trip_v | 0.76969 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 51.752 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 68.945 | 69.844 | 70.183 | 68.467 | none | no |
| a0_db | 68.702 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vdd=1.6) | 80.357 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 2.7396e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | no |
| t0_db (vdd=1.6) | 63.054 | 63.299 | 63.18 | 62.477 | none | no |
| beta (vdd=1.6) | 0.52196 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 68.702 | 68.947 | 68.827 | 68.124 | none | no |
| trip_v (vdd=1.6) | 0.76969 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 51.752 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 68.945 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 68.702 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 82.728 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 2.9371e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 64.875 | 65.469 | 65.05 | 65.495 | none | no |
| beta (vtrim=0) | 0.58601 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 69.517 | 70.111 | 69.688 | 70.142 | none | no |
| trip_v (vtrim=0) | 0.76969 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 51.735 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 68.964 | 69.846 | 70.17 | 68.459 | none | no |
| a0_db (vtrim=0) | 68.964 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vtrim=63) | 82.882 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.6168e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 60.634 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.45992 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 67.38 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.76969 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 51.778 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 68.918 | 69.836 | 70.186 | 68.471 | none | no |
| a0_db (vtrim=63) | 67.38 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at fs_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 47.428 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 48.402 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 46.336 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at fs_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.48674 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.5 spreads outside |
| vref_min | 0.93341 | 0.90361 | 0.90695 | 0.90209 | none | yes, 5.4 spreads outside |
| vref_max | 0.93878 | 0.90665 | 0.90942 | 0.9071 | none | yes, 10.6 spreads outside |
| tc_ppm | 45.925 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.93344 | 0.90369 | 0.90703 | 0.90243 | none | yes, 5.7 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.48674 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.5 spreads outside |
| vref_min (vtrim=0) | 0.83154 | 0.80493 | 0.80748 | 0.80397 | none | yes, 6.9 spreads outside |
| vref_max (vtrim=0) | 0.83624 | 0.80772 | 0.80976 | 0.80852 | none | yes, 13.0 spreads outside |
| tc_ppm (vtrim=0) | 45.123 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.83156 | 0.80501 | 0.80756 | 0.80428 | none | yes, 7.3 spreads outside |
| tc_shift_ppm (vtrim=0) | 0.80139 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.48674 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.5 spreads outside |
| vref_min (vtrim=63) | 1.0591 | 1.0254 | 1.0298 | 1.0231 | none | yes, 4.4 spreads outside |
| vref_max (vtrim=63) | 1.0653 | 1.0288 | 1.0325 | 1.0286 | none | yes, 8.4 spreads outside |
| tc_ppm (vtrim=63) | 46.94 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0591 | 1.0254 | 1.0299 | 1.0234 | none | yes, 4.5 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.0155 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at fs_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 19.977 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | yes, 2.0 spreads outside |
| trim_low_mv | 19.977 | 18.502 | 18.989 | 18.571 | none | yes, 2.0 spreads outside |
| trim_high_mv | 20.679 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.63511 | 0.58378 | 0.60353 | 0.58208 | none | no |
| offset_code0_mv | -19.656 | -18.209 | -18.684 | -18.279 | none | yes, 2.0 spreads outside |
| offset_code63_mv | 20.356 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 19.946 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 2.0 spreads outside |
| trim_low_mv (vtrim=0) | 19.946 | 18.476 | 18.96 | 18.544 | none | yes, 2.0 spreads outside |
| trim_high_mv (vtrim=0) | 20.723 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.63533 | 0.58396 | 0.60376 | 0.58223 | none | no |
| offset_code0_mv (vtrim=0) | -19.625 | -18.183 | -18.655 | -18.252 | none | yes, 2.1 spreads outside |
| offset_code63_mv (vtrim=0) | 20.4 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 20.018 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 2.0 spreads outside |
| trim_low_mv (vtrim=63) | 20.018 | 18.537 | 19.028 | 18.606 | none | yes, 2.0 spreads outside |
| trim_high_mv (vtrim=63) | 20.616 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.63477 | 0.58351 | 0.60318 | 0.58187 | none | no |
| offset_code0_mv (vtrim=63) | -19.698 | -18.244 | -18.723 | -18.314 | none | yes, 2.0 spreads outside |
| offset_code63_mv (vtrim=63) | 20.293 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at fs_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 9.6211e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.76969 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.00016013 | -0.00022171 | -0.00017499 | -0.00026486 | none | no |
| shift_high | 0.0013736 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | -8.6212e-09 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 1.4224 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 0.68098 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 1.4224 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at fs_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.4894 | 0.47125 | 0.474 | 0.47313 | none | yes, 5.6 spreads outside |
| start_us (ramp=1e-05) | 10.963 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.4894 | 0.47125 | 0.474 | 0.47313 | none | yes, 5.6 spreads outside |

### coreloop at fs_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 86.23 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.5237e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 42.204 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.4894 | 0.47125 | 0.474 | 0.47313 | none | yes, 5.6 spreads outside |

### trim at fs_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34251 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43474 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.923 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.478 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.83624 | 0.805 | 0.80946 | 0.80852 | none | yes, 6.0 spreads outside |
| vref_code32_v | 0.93878 | 0.90368 | 0.90924 | 0.9071 | none | yes, 5.3 spreads outside |
| vref_code63_v | 1.0653 | 1.0254 | 1.0325 | 1.0286 | none | yes, 4.6 spreads outside |

### loop at fs_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 81.776 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 3.0485e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 64.08 | 63.872 | 63.18 | 64.101 | none | no |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 69.727 | 69.519 | 68.827 | 69.748 | none | no |
| trip_v | 0.94215 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 56.827 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 69.573 | 69.844 | 70.183 | 68.467 | none | no |
| a0_db | 69.573 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vdd=1.6) | 80.357 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 2.7396e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | no |
| t0_db (vdd=1.6) | 63.054 | 63.299 | 63.18 | 62.477 | none | no |
| beta (vdd=1.6) | 0.52196 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 68.702 | 68.947 | 68.827 | 68.124 | none | no |
| trip_v (vdd=1.6) | 0.76969 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 51.752 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 68.945 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 68.702 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 84.29 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 3.2689e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 65.73 | 65.469 | 65.05 | 65.495 | none | no |
| beta (vtrim=0) | 0.58601 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 70.372 | 70.111 | 69.688 | 70.142 | none | no |
| trip_v (vtrim=0) | 0.94215 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 56.811 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 69.566 | 69.846 | 70.17 | 68.459 | none | no |
| a0_db (vtrim=0) | 69.566 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vtrim=63) | 85.079 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.9188e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 62.005 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.45992 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 68.752 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.94215 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 56.85 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 69.571 | 69.836 | 70.186 | 68.471 | none | no |
| a0_db (vtrim=63) | 68.752 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at fs_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 52.614 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 53.696 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 51.403 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at fs_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.48725 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.7 spreads outside |
| vref_min | 0.93437 | 0.90361 | 0.90695 | 0.90209 | none | yes, 5.6 spreads outside |
| vref_max | 0.93987 | 0.90665 | 0.90942 | 0.9071 | none | yes, 11.0 spreads outside |
| tc_ppm | 47.061 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.93439 | 0.90369 | 0.90703 | 0.90243 | none | yes, 5.9 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.48725 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.7 spreads outside |
| vref_min (vtrim=0) | 0.83237 | 0.80493 | 0.80748 | 0.80397 | none | yes, 7.1 spreads outside |
| vref_max (vtrim=0) | 0.8372 | 0.80772 | 0.80976 | 0.80852 | none | yes, 13.5 spreads outside |
| tc_ppm (vtrim=0) | 46.335 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.83239 | 0.80501 | 0.80756 | 0.80428 | none | yes, 7.6 spreads outside |
| tc_shift_ppm (vtrim=0) | 0.72673 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.48725 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.7 spreads outside |
| vref_min (vtrim=63) | 1.0602 | 1.0254 | 1.0298 | 1.0231 | none | yes, 4.5 spreads outside |
| vref_max (vtrim=63) | 1.0666 | 1.0288 | 1.0325 | 1.0286 | none | yes, 8.7 spreads outside |
| tc_ppm (vtrim=63) | 48.02 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0602 | 1.0254 | 1.0299 | 1.0234 | none | yes, 4.7 spreads outside |
| tc_shift_ppm (vtrim=63) | 0.9584 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at fs_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 18.227 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 18.227 | 18.502 | 18.989 | 18.571 | none | no |
| trim_high_mv | 18.886 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.57977 | 0.58378 | 0.60353 | 0.58208 | none | no |
| offset_code0_mv | -17.934 | -18.209 | -18.684 | -18.279 | none | no |
| offset_code63_mv | 18.591 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 18.2 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 18.2 | 18.476 | 18.96 | 18.544 | none | no |
| trim_high_mv (vtrim=0) | 18.925 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.57998 | 0.58396 | 0.60376 | 0.58223 | none | no |
| offset_code0_mv (vtrim=0) | -17.908 | -18.183 | -18.655 | -18.252 | none | no |
| offset_code63_mv (vtrim=0) | 18.631 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 18.262 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 18.262 | 18.537 | 19.028 | 18.606 | none | no |
| trim_high_mv (vtrim=63) | 18.831 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.57947 | 0.58351 | 0.60318 | 0.58187 | none | no |
| offset_code0_mv (vtrim=63) | -17.97 | -18.244 | -18.723 | -18.314 | none | no |
| offset_code63_mv (vtrim=63) | 18.537 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at fs_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 9.4215e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.94215 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.00011491 | -0.00022171 | -0.00017499 | -0.00026486 | none | no |
| shift_high | 0.0012816 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | -7.9803e-09 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 0.9918 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 0.87843 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 0.9918 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at fs_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.48999 | 0.47125 | 0.474 | 0.47313 | none | yes, 5.8 spreads outside |
| start_us (ramp=1e-05) | 8.6375 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.48999 | 0.47125 | 0.474 | 0.47313 | none | yes, 5.8 spreads outside |

### coreloop at fs_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 86.09 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.6122e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 44.093 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.48999 | 0.47125 | 0.474 | 0.47313 | none | yes, 5.8 spreads outside |

### trim at fs_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34253 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.4348 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.924 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.48 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.8372 | 0.805 | 0.80946 | 0.80852 | none | yes, 6.2 spreads outside |
| vref_code32_v | 0.93987 | 0.90368 | 0.90924 | 0.9071 | none | yes, 5.5 spreads outside |
| vref_code63_v | 1.0666 | 1.0254 | 1.0325 | 1.0286 | none | yes, 4.8 spreads outside |

### loop at fs_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 72.635 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.3263e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 57.995 | 63.872 | 63.18 | 64.101 | none | yes, 5.6 spreads outside |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 63.643 | 69.519 | 68.827 | 69.748 | none | yes, 5.6 spreads outside |
| trip_v | 0.82733 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 50.519 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 62.374 | 69.844 | 70.183 | 68.467 | none | yes, 3.6 spreads outside |
| a0_db | 62.374 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | yes, 5.8 spreads outside |
| pm_deg (vdd=1.6) | 72.635 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 2.3263e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | no |
| t0_db (vdd=1.6) | 57.995 | 63.299 | 63.18 | 62.477 | none | yes, 5.5 spreads outside |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 63.643 | 68.947 | 68.827 | 68.124 | none | yes, 5.4 spreads outside |
| trip_v (vdd=1.6) | 0.82733 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 50.519 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 62.374 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 62.374 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 74.636 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 2.4843e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 59.642 | 65.469 | 65.05 | 65.495 | none | yes, 12.2 spreads outside |
| beta (vtrim=0) | 0.58593 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 64.285 | 70.111 | 69.688 | 70.142 | none | yes, 11.9 spreads outside |
| trip_v (vtrim=0) | 0.82733 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 50.497 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 62.393 | 69.846 | 70.17 | 68.459 | none | yes, 3.5 spreads outside |
| a0_db (vtrim=0) | 62.393 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 4.4 spreads outside |
| pm_deg (vtrim=63) | 74.546 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.2113e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 55.695 | 61.874 | 60.727 | 62.428 | none | yes, 3.0 spreads outside |
| beta (vtrim=63) | 0.46001 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 62.44 | 68.62 | 67.479 | 69.168 | none | yes, 3.0 spreads outside |
| trip_v (vtrim=63) | 0.82733 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 50.553 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 62.356 | 69.836 | 70.186 | 68.471 | none | yes, 3.6 spreads outside |
| a0_db (vtrim=63) | 62.356 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 4.5 spreads outside |

### psrr at fs_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 50.868 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 52.25 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 49.229 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at fs_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.48674 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.5 spreads outside |
| vref_min | 0.93341 | 0.90361 | 0.90695 | 0.90209 | none | yes, 5.4 spreads outside |
| vref_max | 0.93878 | 0.90665 | 0.90942 | 0.9071 | none | yes, 10.6 spreads outside |
| tc_ppm | 45.925 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.93344 | 0.90369 | 0.90703 | 0.90243 | none | yes, 5.7 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.48674 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.5 spreads outside |
| vref_min (vtrim=0) | 0.83154 | 0.80493 | 0.80748 | 0.80397 | none | yes, 6.9 spreads outside |
| vref_max (vtrim=0) | 0.83624 | 0.80772 | 0.80976 | 0.80852 | none | yes, 13.0 spreads outside |
| tc_ppm (vtrim=0) | 45.123 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.83156 | 0.80501 | 0.80756 | 0.80428 | none | yes, 7.3 spreads outside |
| tc_shift_ppm (vtrim=0) | 0.80139 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.48674 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.5 spreads outside |
| vref_min (vtrim=63) | 1.0591 | 1.0254 | 1.0298 | 1.0231 | none | yes, 4.4 spreads outside |
| vref_max (vtrim=63) | 1.0653 | 1.0288 | 1.0325 | 1.0286 | none | yes, 8.4 spreads outside |
| tc_ppm (vtrim=63) | 46.94 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0591 | 1.0254 | 1.0299 | 1.0234 | none | yes, 4.5 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.0155 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at fs_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 19.513 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 19.513 | 18.502 | 18.989 | 18.571 | none | no |
| trim_high_mv | 19.55 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.6103 | 0.58378 | 0.60353 | 0.58208 | none | no |
| offset_code0_mv | -19.206 | -18.209 | -18.684 | -18.279 | none | no |
| offset_code63_mv | 19.243 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 19.456 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 19.456 | 18.476 | 18.96 | 18.544 | none | no |
| trim_high_mv (vtrim=0) | 19.625 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.61059 | 0.58396 | 0.60376 | 0.58223 | none | no |
| offset_code0_mv (vtrim=0) | -19.15 | -18.183 | -18.655 | -18.252 | none | no |
| offset_code63_mv (vtrim=0) | 19.317 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 19.445 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 19.588 | 18.537 | 19.028 | 18.606 | none | no |
| trim_high_mv (vtrim=63) | 19.445 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.60984 | 0.58351 | 0.60318 | 0.58187 | none | no |
| offset_code0_mv (vtrim=63) | -19.282 | -18.244 | -18.723 | -18.314 | none | no |
| offset_code63_mv (vtrim=63) | 19.138 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at fs_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 0.00010342 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | yes, 2.1 spreads outside |
| trip_v | 0.82733 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.00049008 | -0.00022171 | -0.00017499 | -0.00026486 | none | yes, 2.5 spreads outside |
| shift_high | 0.0010816 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | -1.0529e-09 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 1.2691 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 0.79698 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 1.2691 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at fs_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.48866 | 0.47125 | 0.474 | 0.47313 | none | yes, 5.3 spreads outside |
| start_us (ramp=1e-05) | 7.1375 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.48866 | 0.47125 | 0.474 | 0.47313 | none | yes, 5.3 spreads outside |

### coreloop at fs_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 85.09 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.1264e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.436 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.48866 | 0.47125 | 0.474 | 0.47313 | none | yes, 5.3 spreads outside |

### trim at fs_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34194 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43373 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.905 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.447 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.83471 | 0.805 | 0.80946 | 0.80852 | none | yes, 5.7 spreads outside |
| vref_code32_v | 0.93688 | 0.90368 | 0.90924 | 0.9071 | none | yes, 5.0 spreads outside |
| vref_code63_v | 1.0629 | 1.0254 | 1.0325 | 1.0286 | none | yes, 4.3 spreads outside |

### loop at fs_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 72.942 | 75.954 | 83.609 | 69.674 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.5017e+05 | 3.2311e+05 | 2.9745e+05 | 3.6336e+05 | none | no |
| t0_db | 60.518 | 63.872 | 63.18 | 64.101 | none | yes, 2.9 spreads outside |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 66.165 | 69.519 | 68.827 | 69.748 | none | yes, 2.9 spreads outside |
| trip_v | 0.98406 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us | 53.96 | 59.747 | 53.455 | 67.235 | none | no |
| a_cal_db | 65.136 | 69.844 | 70.183 | 68.467 | none | no |
| a0_db | 65.136 | 69.519 | 68.827 | 68.467 | open_loop_gain, at least 60: met on the schematic | yes, 3.2 spreads outside |
| pm_deg (vdd=1.6) | 72.635 | 75.824 | 83.609 | 69.62 | none | no |
| crossover_hz (vdd=1.6) | 2.3263e+05 | 3.0953e+05 | 2.9745e+05 | 3.3869e+05 | none | no |
| t0_db (vdd=1.6) | 57.995 | 63.299 | 63.18 | 62.477 | none | yes, 5.5 spreads outside |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 63.643 | 68.947 | 68.827 | 68.124 | none | yes, 5.4 spreads outside |
| trip_v (vdd=1.6) | 0.82733 | 0.71306 | 0.66717 | 0.75319 | none | no |
| gm1_us (vdd=1.6) | 50.519 | 57.408 | 53.455 | 62.903 | none | no |
| a_cal_db (vdd=1.6) | 62.374 | 69.368 | 70.183 | 66.501 | none | no |
| a0_db (vdd=1.6) | 62.374 | 68.947 | 68.827 | 66.501 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 75.119 | 77.564 | 89.178 | 70.768 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 2.6714e+05 | 3.4476e+05 | 3.2408e+05 | 3.8568e+05 | none | no |
| t0_db (vtrim=0) | 62.176 | 65.469 | 65.05 | 65.495 | none | yes, 6.5 spreads outside |
| beta (vtrim=0) | 0.58593 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 66.819 | 70.111 | 69.688 | 70.142 | none | yes, 6.3 spreads outside |
| trip_v (vtrim=0) | 0.98406 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=0) | 53.94 | 59.731 | 53.437 | 67.22 | none | no |
| a_cal_db (vtrim=0) | 65.13 | 69.846 | 70.17 | 68.459 | none | no |
| a0_db (vtrim=0) | 65.13 | 69.846 | 69.688 | 68.459 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 2.4 spreads outside |
| pm_deg (vtrim=63) | 75.537 | 78.81 | 85.273 | 72.639 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.3846e+05 | 3.0877e+05 | 2.832e+05 | 3.4749e+05 | none | no |
| t0_db (vtrim=63) | 58.388 | 61.874 | 60.727 | 62.428 | none | no |
| beta (vtrim=63) | 0.46001 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 65.132 | 68.62 | 67.479 | 69.168 | none | no |
| trip_v (vtrim=63) | 0.98406 | 0.79786 | 0.66717 | 0.89846 | none | no |
| gm1_us (vtrim=63) | 53.988 | 59.768 | 53.48 | 67.254 | none | no |
| a_cal_db (vtrim=63) | 65.135 | 69.836 | 70.186 | 68.471 | none | no |
| a0_db (vtrim=63) | 65.132 | 68.62 | 67.479 | 68.471 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 2.1 spreads outside |

### psrr at fs_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 48.05 | 52.408 | 47.937 | 54.271 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 48.946 | 53.478 | 48.939 | 55.178 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 47.103 | 51.213 | 46.812 | 53.307 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at fs_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.48725 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.7 spreads outside |
| vref_min | 0.93437 | 0.90361 | 0.90695 | 0.90209 | none | yes, 5.6 spreads outside |
| vref_max | 0.93987 | 0.90665 | 0.90942 | 0.9071 | none | yes, 11.0 spreads outside |
| tc_ppm | 47.061 | 26.913 | 21.784 | 44.337 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.93439 | 0.90369 | 0.90703 | 0.90243 | none | yes, 5.9 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.48725 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.7 spreads outside |
| vref_min (vtrim=0) | 0.83237 | 0.80493 | 0.80748 | 0.80397 | none | yes, 7.1 spreads outside |
| vref_max (vtrim=0) | 0.8372 | 0.80772 | 0.80976 | 0.80852 | none | yes, 13.5 spreads outside |
| tc_ppm (vtrim=0) | 46.335 | 27.72 | 22.59 | 45.224 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.83239 | 0.80501 | 0.80756 | 0.80428 | none | yes, 7.6 spreads outside |
| tc_shift_ppm (vtrim=0) | 0.72673 | 0.80703 | 0.80614 | 0.88738 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.48725 | 0.47119 | 0.47291 | 0.4704 | none | yes, 5.7 spreads outside |
| vref_min (vtrim=63) | 1.0602 | 1.0254 | 1.0298 | 1.0231 | none | yes, 4.5 spreads outside |
| vref_max (vtrim=63) | 1.0666 | 1.0288 | 1.0325 | 1.0286 | none | yes, 8.7 spreads outside |
| tc_ppm (vtrim=63) | 48.02 | 27.03 | 20.835 | 43.129 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0602 | 1.0254 | 1.0299 | 1.0234 | none | yes, 4.7 spreads outside |
| tc_shift_ppm (vtrim=63) | 0.9584 | 0.11694 | 0.94922 | 1.2076 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at fs_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 18.25 | 18.502 | 18.989 | 18.571 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 18.25 | 18.502 | 18.989 | 18.571 | none | no |
| trim_high_mv | 18.36 | 18.864 | 19.646 | 18.684 | none | no |
| step_mv | 0.572 | 0.58378 | 0.60353 | 0.58208 | none | no |
| offset_code0_mv | -17.963 | -18.209 | -18.684 | -18.279 | none | no |
| offset_code63_mv | 18.072 | 18.569 | 19.338 | 18.392 | none | no |
| trim_range_mv (vtrim=0) | 18.209 | 18.476 | 18.96 | 18.544 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 18.209 | 18.476 | 18.96 | 18.544 | none | no |
| trim_high_mv (vtrim=0) | 18.417 | 18.902 | 19.689 | 18.721 | none | no |
| step_mv (vtrim=0) | 0.57223 | 0.58396 | 0.60376 | 0.58223 | none | no |
| offset_code0_mv (vtrim=0) | -17.922 | -18.183 | -18.655 | -18.252 | none | no |
| offset_code63_mv (vtrim=0) | 18.129 | 18.607 | 19.381 | 18.428 | none | no |
| trim_range_mv (vtrim=63) | 18.282 | 18.537 | 19.028 | 18.606 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 18.306 | 18.537 | 19.028 | 18.606 | none | no |
| trim_high_mv (vtrim=63) | 18.282 | 18.812 | 19.585 | 18.637 | none | no |
| step_mv (vtrim=63) | 0.57165 | 0.58351 | 0.60318 | 0.58187 | none | no |
| offset_code0_mv (vtrim=63) | -18.019 | -18.244 | -18.723 | -18.314 | none | no |
| offset_code63_mv (vtrim=63) | 17.995 | 18.517 | 19.277 | 18.344 | none | no |

### overdrive at fs_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 9.8406e-05 | 8.8652e-05 | 8.3397e-05 | 8.9846e-05 | none | no |
| trip_v | 0.98406 | 0.79786 | 0.66717 | 0.89846 | none | no |
| shift_low | -0.00041627 | -0.00022171 | -0.00017499 | -0.00026486 | none | no |
| shift_high | 0.001055 | 0.0011064 | 0.0013097 | 0.00091508 | none | no |
| balance_current | 2.8992e-10 | -5.0507e-09 | -8.8348e-09 | -5.6458e-10 | none | no |
| recovery_fall_us | 0.6772 | 0.87571 | 1.4327 | 0.45822 | none | no |
| recovery_rise_us | 1.0718 | 0.8594 | 1.162 | 0.73645 | none | no |
| recovery_us | 1.0718 | 0.87571 | 1.4327 | 0.73645 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at fs_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.489 | 0.47125 | 0.474 | 0.47313 | none | yes, 5.5 spreads outside |
| start_us (ramp=1e-05) | 5.5875 | 6.8375 | 11.654 | 3.6375 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.489 | 0.47125 | 0.474 | 0.47313 | none | yes, 5.5 spreads outside |

### coreloop at fs_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.859 | 85.033 | 86.222 | 83.463 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.1688e+05 | 6.7724e+05 | 5.5218e+05 | 8.4243e+05 | none | no |
| t0_db | 43.948 | 43.967 | 42.57 | 44.204 | none | no |
| vcore_v | 0.489 | 0.47125 | 0.474 | 0.47313 | none | yes, 5.5 spreads outside |

### trim at fs_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34203 | 0.3424 | 0.34409 | 0.34078 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43392 | 0.4346 | 0.4373 | 0.43197 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.908 | 10.92 | 10.973 | 10.868 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.452 | 13.473 | 13.558 | 13.392 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.8353 | 0.805 | 0.80946 | 0.80852 | none | yes, 5.8 spreads outside |
| vref_code32_v | 0.93756 | 0.90368 | 0.90924 | 0.9071 | none | yes, 5.1 spreads outside |
| vref_code63_v | 1.0637 | 1.0254 | 1.0325 | 1.0286 | none | yes, 4.4 spreads outside |
