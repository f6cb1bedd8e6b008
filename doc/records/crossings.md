# Crossing runs

The short benches of iglrefcal are run here, outside CI, at the crossings of process, supply and temperature that the specification's ranges allow, and at the kit's skewed process corners sf and fs, each with both passive corners. Each row's verdict names the netlist it was judged on. Beside each figure stand the same bench's figures at tt, slow and fast, and a figure is marked as moved far when it lies more than 2 times the spread of those three values outside their range. A bench whose rows run at more than one setting (such as VTRIM codes 0 and 63) is listed at each setting.

This file is written by tools/crossings.py (`make crossings`), last run on 2026-12-26. Each corner is one call of `signoff sim crossings/iglrefcal_crossings.toml loop psrr tc dac overdrive corestart coreloop trim powerdown --corner CORNER --samples 0 -j 2 --out build/crossings/CORNER`. A bench that the configuration lacks is left out of the call and listed as a failed run.

Schematic of iglrefcal_amp, iglrefcal_dac, iglrefcal_divider, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__buf_1, as the closing line of signoff sim puts it. A cell that it does not name there, such as a drawn iglrefcal_core, is simulated from its extracted layout.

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

- open_loop_gain at sf_85_1v6_rchigh: missed on the schematic, 58.2918 dB (at least 60) at sf_85_1v6_rchigh
- open_loop_gain_low_supply at sf_85_1v6_rchigh: missed on the schematic, 58.2918 dB (at least 60) at sf_85_1v6_rchigh vdd=1.6
- vtrim_ends_open_loop_gain at sf_85_1v6_rchigh: missed on the schematic, 58.2853 dB (at least 60) at sf_85_1v6_rchigh vtrim=0; 2 values from 58.285 to 58.302, 2 outside
- open_loop_gain at sf_85_2v0_rchigh: missed on the schematic, 57.6777 dB (at least 60) at sf_85_2v0_rchigh
- open_loop_gain_low_supply at sf_85_2v0_rchigh: missed on the schematic, 58.2918 dB (at least 60) at sf_85_2v0_rchigh vdd=1.6
- vtrim_ends_open_loop_gain at sf_85_2v0_rchigh: missed on the schematic, 57.6696 dB (at least 60) at sf_85_2v0_rchigh vtrim=0; 2 values from 57.67 to 57.688, 2 outside
- comparator_recovery at fs_85_1v6_rclow: not measured, 1 of 1 runs gave no value: at fs_85_1v6_rclow, the post of bench overdrive exited with 1: figures: overdrive: the output never falls below 0.827299 V after 1e-06 s; see build/crossings/fs_85_1v6_rclow/spec/overdrive/fs_85_1v6_rclow/post.log

## Failed runs

- overdrive fs_85_1v6_rclow: the post of bench overdrive exited with 1: figures: overdrive: the output never falls below 0.827299 V after 1e-06 s; see build/crossings/fs_85_1v6_rclow/spec/overdrive/fs_85_1v6_rclow/post.log

## Figures that moved far

- loop.a_cal_db at ss_85_1v6: 62.277 against 68.294, 68.728, 67.191 at tt, slow and fast
- loop.a0_db at ss_85_1v6: 62.277 against 67.815, 66.747, 67.191 at tt, slow and fast
- loop.t0_db (vdd=1.6) at ss_85_1v6: 58.587 against 61.564, 61.1, 61.222 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at ss_85_1v6: 64.234 against 67.211, 66.747, 66.868 at tt, slow and fast
- loop.t0_db (vtrim=0) at ss_85_1v6: 60.892 against 63.974, 63.268, 64.301 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at ss_85_1v6: 65.531 against 68.616, 67.905, 68.948 at tt, slow and fast
- loop.a_cal_db (vtrim=0) at ss_85_1v6: 62.262 against 68.291, 68.714, 67.185 at tt, slow and fast
- loop.a0_db (vtrim=0) at ss_85_1v6: 62.262 against 68.291, 67.905, 67.185 at tt, slow and fast
- loop.a_cal_db (vtrim=63) at ss_85_1v6: 62.29 against 68.293, 68.733, 67.192 at tt, slow and fast
- overdrive.shift_low at ss_85_1v6: -0.0005032 against -0.00025598, -0.00022447, -0.00028003 at tt, slow and fast
- loop.a_cal_db at ss_85_2v0: 60.879 against 68.294, 68.728, 67.191 at tt, slow and fast
- loop.a0_db at ss_85_2v0: 60.879 against 67.815, 66.747, 67.191 at tt, slow and fast
- loop.t0_db (vdd=1.6) at ss_85_2v0: 58.587 against 61.564, 61.1, 61.222 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at ss_85_2v0: 64.234 against 67.211, 66.747, 66.868 at tt, slow and fast
- loop.a_cal_db (vtrim=0) at ss_85_2v0: 60.864 against 68.291, 68.714, 67.185 at tt, slow and fast
- loop.a0_db (vtrim=0) at ss_85_2v0: 60.864 against 68.291, 67.905, 67.185 at tt, slow and fast
- loop.a_cal_db (vtrim=63) at ss_85_2v0: 60.898 against 68.293, 68.733, 67.192 at tt, slow and fast
- overdrive.shift_low at ss_85_2v0: -0.0004561 against -0.00025598, -0.00022447, -0.00028003 at tt, slow and fast
- loop.a0_db at ff_m40_1v6: 70.064 against 67.815, 66.747, 67.191 at tt, slow and fast
- loop.t0_db (vdd=1.6) at ff_m40_1v6: 64.417 against 61.564, 61.1, 61.222 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at ff_m40_1v6: 70.064 against 67.211, 66.747, 66.868 at tt, slow and fast
- overdrive.shift_low at ff_m40_1v6: -2.0813e-05 against -0.00025598, -0.00022447, -0.00028003 at tt, slow and fast
- loop.a0_db at ff_m40_2v0: 71.017 against 67.815, 66.747, 67.191 at tt, slow and fast
- loop.t0_db (vdd=1.6) at ff_m40_2v0: 64.417 against 61.564, 61.1, 61.222 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at ff_m40_2v0: 70.064 against 67.211, 66.747, 66.868 at tt, slow and fast
- loop.t0_db (vtrim=0) at ff_m40_2v0: 66.984 against 63.974, 63.268, 64.301 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at ff_m40_2v0: 71.629 against 68.616, 67.905, 68.948 at tt, slow and fast
- loop.a0_db (vtrim=0) at ff_m40_2v0: 71.013 against 68.291, 67.905, 67.185 at tt, slow and fast
- overdrive.shift_low at ff_m40_2v0: -9.2103e-07 against -0.00025598, -0.00022447, -0.00028003 at tt, slow and fast
- loop.a_cal_db at ss_m40_1v6_rclow: 71.931 against 68.294, 68.728, 67.191 at tt, slow and fast
- loop.a0_db at ss_m40_1v6_rclow: 70.927 against 67.815, 66.747, 67.191 at tt, slow and fast
- loop.t0_db (vdd=1.6) at ss_m40_1v6_rclow: 65.28 against 61.564, 61.1, 61.222 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at ss_m40_1v6_rclow: 70.927 against 67.211, 66.747, 66.868 at tt, slow and fast
- loop.a0_db (vdd=1.6) at ss_m40_1v6_rclow: 70.927 against 67.211, 66.747, 65.354 at tt, slow and fast
- loop.t0_db (vtrim=0) at ss_m40_1v6_rclow: 66.948 against 63.974, 63.268, 64.301 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at ss_m40_1v6_rclow: 71.584 against 68.616, 67.905, 68.948 at tt, slow and fast
- loop.a_cal_db (vtrim=0) at ss_m40_1v6_rclow: 71.929 against 68.291, 68.714, 67.185 at tt, slow and fast
- loop.a0_db (vtrim=0) at ss_m40_1v6_rclow: 71.584 against 68.291, 67.905, 67.185 at tt, slow and fast
- loop.a_cal_db (vtrim=63) at ss_m40_1v6_rclow: 71.93 against 68.293, 68.733, 67.192 at tt, slow and fast
- tc.vcore_min at ss_m40_1v6_rclow: 0.48591 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min at ss_m40_1v6_rclow: 0.93219 against 0.90451, 0.90784, 0.90302 at tt, slow and fast
- tc.vref_max at ss_m40_1v6_rclow: 0.93997 against 0.90753, 0.91025, 0.90818 at tt, slow and fast
- tc.vref_27c_v at ss_m40_1v6_rclow: 0.93396 against 0.90458, 0.90791, 0.90335 at tt, slow and fast
- tc.vcore_min (vtrim=0) at ss_m40_1v6_rclow: 0.48591 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=0) at ss_m40_1v6_rclow: 0.82982 against 0.80574, 0.80829, 0.8048 at tt, slow and fast
- tc.vref_max (vtrim=0) at ss_m40_1v6_rclow: 0.83687 against 0.8085, 0.81052, 0.80949 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at ss_m40_1v6_rclow: 0.83145 against 0.80581, 0.80836, 0.80511 at tt, slow and fast
- tc.vcore_min (vtrim=63) at ss_m40_1v6_rclow: 0.48591 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=63) at ss_m40_1v6_rclow: 1.0587 against 1.0264, 1.0308, 1.0241 at tt, slow and fast
- tc.vref_max (vtrim=63) at ss_m40_1v6_rclow: 1.0673 against 1.0299, 1.0336, 1.0298 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at ss_m40_1v6_rclow: 1.0606 against 1.0264, 1.0309, 1.0244 at tt, slow and fast
- overdrive.shift_low at ss_m40_1v6_rclow: 2.7533e-05 against -0.00025598, -0.00022447, -0.00028003 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at ss_m40_1v6_rclow: 0.48614 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at ss_m40_1v6_rclow: 0.48614 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- coreloop.vcore_v at ss_m40_1v6_rclow: 0.48614 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- trim.vref_code0_v at ss_m40_1v6_rclow: 0.83024 against 0.80581, 0.81033, 0.80949 at tt, slow and fast
- trim.vref_code32_v at ss_m40_1v6_rclow: 0.93268 against 0.90457, 0.91019, 0.90818 at tt, slow and fast
- trim.vref_code63_v at ss_m40_1v6_rclow: 1.0593 against 1.0264, 1.0336, 1.0298 at tt, slow and fast
- loop.a_cal_db at ss_m40_2v0_rclow: 71.847 against 68.294, 68.728, 67.191 at tt, slow and fast
- loop.a0_db at ss_m40_2v0_rclow: 71.563 against 67.815, 66.747, 67.191 at tt, slow and fast
- loop.t0_db (vdd=1.6) at ss_m40_2v0_rclow: 65.28 against 61.564, 61.1, 61.222 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at ss_m40_2v0_rclow: 70.927 against 67.211, 66.747, 66.868 at tt, slow and fast
- loop.a0_db (vdd=1.6) at ss_m40_2v0_rclow: 70.927 against 67.211, 66.747, 65.354 at tt, slow and fast
- loop.t0_db (vtrim=0) at ss_m40_2v0_rclow: 67.431 against 63.974, 63.268, 64.301 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at ss_m40_2v0_rclow: 72.067 against 68.616, 67.905, 68.948 at tt, slow and fast
- loop.a_cal_db (vtrim=0) at ss_m40_2v0_rclow: 71.842 against 68.291, 68.714, 67.185 at tt, slow and fast
- loop.a0_db (vtrim=0) at ss_m40_2v0_rclow: 71.842 against 68.291, 67.905, 67.185 at tt, slow and fast
- loop.a_cal_db (vtrim=63) at ss_m40_2v0_rclow: 71.851 against 68.293, 68.733, 67.192 at tt, slow and fast
- tc.vcore_min at ss_m40_2v0_rclow: 0.48648 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min at ss_m40_2v0_rclow: 0.93322 against 0.90451, 0.90784, 0.90302 at tt, slow and fast
- tc.vref_max at ss_m40_2v0_rclow: 0.94086 against 0.90753, 0.91025, 0.90818 at tt, slow and fast
- tc.vref_27c_v at ss_m40_2v0_rclow: 0.93491 against 0.90458, 0.90791, 0.90335 at tt, slow and fast
- tc.vcore_min (vtrim=0) at ss_m40_2v0_rclow: 0.48648 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=0) at ss_m40_2v0_rclow: 0.83074 against 0.80574, 0.80829, 0.8048 at tt, slow and fast
- tc.vref_max (vtrim=0) at ss_m40_2v0_rclow: 0.83766 against 0.8085, 0.81052, 0.80949 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at ss_m40_2v0_rclow: 0.83229 against 0.80581, 0.80836, 0.80511 at tt, slow and fast
- tc.vcore_min (vtrim=63) at ss_m40_2v0_rclow: 0.48648 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=63) at ss_m40_2v0_rclow: 1.0599 against 1.0264, 1.0308, 1.0241 at tt, slow and fast
- tc.vref_max (vtrim=63) at ss_m40_2v0_rclow: 1.0683 against 1.0299, 1.0336, 1.0298 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at ss_m40_2v0_rclow: 1.0617 against 1.0264, 1.0309, 1.0244 at tt, slow and fast
- overdrive.shift_low at ss_m40_2v0_rclow: 5.4254e-05 against -0.00025598, -0.00022447, -0.00028003 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at ss_m40_2v0_rclow: 0.48673 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at ss_m40_2v0_rclow: 0.48673 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- coreloop.vcore_v at ss_m40_2v0_rclow: 0.48673 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- trim.vref_code0_v at ss_m40_2v0_rclow: 0.8312 against 0.80581, 0.81033, 0.80949 at tt, slow and fast
- trim.vref_code32_v at ss_m40_2v0_rclow: 0.93376 against 0.90457, 0.91019, 0.90818 at tt, slow and fast
- trim.vref_code63_v at ss_m40_2v0_rclow: 1.0605 against 1.0264, 1.0336, 1.0298 at tt, slow and fast
- loop.t0_db at ff_85_1v6_rchigh: 57.322 against 62.168, 61.1, 62.772 at tt, slow and fast
- loop.a_normal_db at ff_85_1v6_rchigh: 62.969 against 67.815, 66.747, 68.418 at tt, slow and fast
- loop.a_cal_db at ff_85_1v6_rchigh: 62.275 against 68.294, 68.728, 67.191 at tt, slow and fast
- loop.a0_db at ff_85_1v6_rchigh: 62.275 against 67.815, 66.747, 67.191 at tt, slow and fast
- loop.t0_db (vdd=1.6) at ff_85_1v6_rchigh: 57.322 against 61.564, 61.1, 61.222 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at ff_85_1v6_rchigh: 62.969 against 67.211, 66.747, 66.868 at tt, slow and fast
- loop.t0_db (vtrim=0) at ff_85_1v6_rchigh: 59.465 against 63.974, 63.268, 64.301 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at ff_85_1v6_rchigh: 64.112 against 68.616, 67.905, 68.948 at tt, slow and fast
- loop.a_cal_db (vtrim=0) at ff_85_1v6_rchigh: 62.282 against 68.291, 68.714, 67.185 at tt, slow and fast
- loop.a0_db (vtrim=0) at ff_85_1v6_rchigh: 62.282 against 68.291, 67.905, 67.185 at tt, slow and fast
- loop.a_cal_db (vtrim=63) at ff_85_1v6_rchigh: 62.266 against 68.293, 68.733, 67.192 at tt, slow and fast
- tc.vcore_min at ff_85_1v6_rchigh: 0.45766 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min at ff_85_1v6_rchigh: 0.87749 against 0.90451, 0.90784, 0.90302 at tt, slow and fast
- tc.vref_max at ff_85_1v6_rchigh: 0.88377 against 0.90753, 0.91025, 0.90818 at tt, slow and fast
- tc.vref_27c_v at ff_85_1v6_rchigh: 0.87772 against 0.90458, 0.90791, 0.90335 at tt, slow and fast
- tc.vcore_min (vtrim=0) at ff_85_1v6_rchigh: 0.45766 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=0) at ff_85_1v6_rchigh: 0.7822 against 0.80574, 0.80829, 0.8048 at tt, slow and fast
- tc.vref_max (vtrim=0) at ff_85_1v6_rchigh: 0.7877 against 0.8085, 0.81052, 0.80949 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at ff_85_1v6_rchigh: 0.78238 against 0.80581, 0.80836, 0.80511 at tt, slow and fast
- tc.vcore_min (vtrim=63) at ff_85_1v6_rchigh: 0.45766 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=63) at ff_85_1v6_rchigh: 0.99488 against 1.0264, 1.0308, 1.0241 at tt, slow and fast
- tc.vref_max (vtrim=63) at ff_85_1v6_rchigh: 1.0021 against 1.0299, 1.0336, 1.0298 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at ff_85_1v6_rchigh: 0.99517 against 1.0264, 1.0309, 1.0244 at tt, slow and fast
- overdrive.shift_low at ff_85_1v6_rchigh: -0.00060013 against -0.00025598, -0.00022447, -0.00028003 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at ff_85_1v6_rchigh: 0.45848 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at ff_85_1v6_rchigh: 0.45848 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- coreloop.vcore_v at ff_85_1v6_rchigh: 0.45848 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- trim.vref_code0_v at ff_85_1v6_rchigh: 0.78356 against 0.80581, 0.81033, 0.80949 at tt, slow and fast
- trim.vref_code32_v at ff_85_1v6_rchigh: 0.87896 against 0.90457, 0.91019, 0.90818 at tt, slow and fast
- trim.vref_code63_v at ff_85_1v6_rchigh: 0.99644 against 1.0264, 1.0336, 1.0298 at tt, slow and fast
- loop.a_cal_db at ff_85_2v0_rchigh: 61.537 against 68.294, 68.728, 67.191 at tt, slow and fast
- loop.a0_db at ff_85_2v0_rchigh: 61.537 against 67.815, 66.747, 67.191 at tt, slow and fast
- loop.t0_db (vdd=1.6) at ff_85_2v0_rchigh: 57.322 against 61.564, 61.1, 61.222 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at ff_85_2v0_rchigh: 62.969 against 67.211, 66.747, 66.868 at tt, slow and fast
- loop.t0_db (vtrim=0) at ff_85_2v0_rchigh: 60.967 against 63.974, 63.268, 64.301 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at ff_85_2v0_rchigh: 65.615 against 68.616, 67.905, 68.948 at tt, slow and fast
- loop.a_cal_db (vtrim=0) at ff_85_2v0_rchigh: 61.497 against 68.291, 68.714, 67.185 at tt, slow and fast
- loop.a0_db (vtrim=0) at ff_85_2v0_rchigh: 61.497 against 68.291, 67.905, 67.185 at tt, slow and fast
- loop.a_cal_db (vtrim=63) at ff_85_2v0_rchigh: 61.572 against 68.293, 68.733, 67.192 at tt, slow and fast
- tc.vcore_min at ff_85_2v0_rchigh: 0.45818 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min at ff_85_2v0_rchigh: 0.87848 against 0.90451, 0.90784, 0.90302 at tt, slow and fast
- tc.vref_max at ff_85_2v0_rchigh: 0.88484 against 0.90753, 0.91025, 0.90818 at tt, slow and fast
- tc.vref_27c_v at ff_85_2v0_rchigh: 0.87872 against 0.90458, 0.90791, 0.90335 at tt, slow and fast
- tc.vcore_min (vtrim=0) at ff_85_2v0_rchigh: 0.45818 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=0) at ff_85_2v0_rchigh: 0.78307 against 0.80574, 0.80829, 0.8048 at tt, slow and fast
- tc.vref_max (vtrim=0) at ff_85_2v0_rchigh: 0.78865 against 0.8085, 0.81052, 0.80949 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at ff_85_2v0_rchigh: 0.78325 against 0.80581, 0.80836, 0.80511 at tt, slow and fast
- tc.vcore_min (vtrim=63) at ff_85_2v0_rchigh: 0.45818 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=63) at ff_85_2v0_rchigh: 0.99602 against 1.0264, 1.0308, 1.0241 at tt, slow and fast
- tc.vref_max (vtrim=63) at ff_85_2v0_rchigh: 1.0034 against 1.0299, 1.0336, 1.0298 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at ff_85_2v0_rchigh: 0.99633 against 1.0264, 1.0309, 1.0244 at tt, slow and fast
- dac.trim_range_mv at ff_85_2v0_rchigh: 18.668 against 20.48, 21.184, 20.419 at tt, slow and fast
- dac.trim_low_mv at ff_85_2v0_rchigh: 18.668 against 20.48, 21.184, 20.419 at tt, slow and fast
- dac.offset_code0_mv at ff_85_2v0_rchigh: -18.375 against -20.154, -20.843, -20.097 at tt, slow and fast
- dac.trim_range_mv (vtrim=0) at ff_85_2v0_rchigh: 18.624 against 20.449, 21.15, 20.388 at tt, slow and fast
- dac.trim_low_mv (vtrim=0) at ff_85_2v0_rchigh: 18.624 against 20.449, 21.15, 20.388 at tt, slow and fast
- dac.offset_code0_mv (vtrim=0) at ff_85_2v0_rchigh: -18.331 against -20.123, -20.808, -20.067 at tt, slow and fast
- dac.trim_range_mv (vtrim=63) at ff_85_2v0_rchigh: 18.581 against 20.522, 21.233, 20.459 at tt, slow and fast
- dac.trim_low_mv (vtrim=63) at ff_85_2v0_rchigh: 18.73 against 20.522, 21.233, 20.459 at tt, slow and fast
- dac.offset_code0_mv (vtrim=63) at ff_85_2v0_rchigh: -18.437 against -20.197, -20.892, -20.137 at tt, slow and fast
- overdrive.shift_low at ff_85_2v0_rchigh: -0.00053571 against -0.00025598, -0.00022447, -0.00028003 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at ff_85_2v0_rchigh: 0.45898 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at ff_85_2v0_rchigh: 0.45898 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- coreloop.vcore_v at ff_85_2v0_rchigh: 0.45898 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- trim.vref_code0_v at ff_85_2v0_rchigh: 0.78442 against 0.80581, 0.81033, 0.80949 at tt, slow and fast
- trim.vref_code32_v at ff_85_2v0_rchigh: 0.87995 against 0.90457, 0.91019, 0.90818 at tt, slow and fast
- trim.vref_code63_v at ff_85_2v0_rchigh: 0.99759 against 1.0264, 1.0336, 1.0298 at tt, slow and fast
- loop.a0_db at sf_m40_1v6_rclow: 70.057 against 67.815, 66.747, 67.191 at tt, slow and fast
- loop.t0_db (vdd=1.6) at sf_m40_1v6_rclow: 64.409 against 61.564, 61.1, 61.222 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at sf_m40_1v6_rclow: 70.057 against 67.211, 66.747, 66.868 at tt, slow and fast
- loop.a0_db (vtrim=0) at sf_m40_1v6_rclow: 70.683 against 68.291, 67.905, 67.185 at tt, slow and fast
- tc.vcore_min at sf_m40_1v6_rclow: 0.45692 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min at sf_m40_1v6_rclow: 0.87648 against 0.90451, 0.90784, 0.90302 at tt, slow and fast
- tc.vref_max at sf_m40_1v6_rclow: 0.8837 against 0.90753, 0.91025, 0.90818 at tt, slow and fast
- tc.vref_27c_v at sf_m40_1v6_rclow: 0.87807 against 0.90458, 0.90791, 0.90335 at tt, slow and fast
- tc.vcore_min (vtrim=0) at sf_m40_1v6_rclow: 0.45692 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=0) at sf_m40_1v6_rclow: 0.78068 against 0.80574, 0.80829, 0.8048 at tt, slow and fast
- tc.vref_max (vtrim=0) at sf_m40_1v6_rclow: 0.78722 against 0.8085, 0.81052, 0.80949 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at sf_m40_1v6_rclow: 0.78214 against 0.80581, 0.80836, 0.80511 at tt, slow and fast
- tc.vcore_min (vtrim=63) at sf_m40_1v6_rclow: 0.45692 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=63) at sf_m40_1v6_rclow: 0.99472 against 1.0264, 1.0308, 1.0241 at tt, slow and fast
- tc.vref_max (vtrim=63) at sf_m40_1v6_rclow: 1.0027 against 1.0299, 1.0336, 1.0298 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at sf_m40_1v6_rclow: 0.99645 against 1.0264, 1.0309, 1.0244 at tt, slow and fast
- overdrive.shift_low at sf_m40_1v6_rclow: -3.946e-05 against -0.00025598, -0.00022447, -0.00028003 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at sf_m40_1v6_rclow: 0.45717 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at sf_m40_1v6_rclow: 0.45717 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- coreloop.vcore_v at sf_m40_1v6_rclow: 0.45717 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- trim.vref_code0_v at sf_m40_1v6_rclow: 0.78114 against 0.80581, 0.81033, 0.80949 at tt, slow and fast
- trim.vref_code32_v at sf_m40_1v6_rclow: 0.87702 against 0.90457, 0.91019, 0.90818 at tt, slow and fast
- trim.vref_code63_v at sf_m40_1v6_rclow: 0.99537 against 1.0264, 1.0336, 1.0298 at tt, slow and fast
- loop.a0_db at sf_m40_2v0_rclow: 70.999 against 67.815, 66.747, 67.191 at tt, slow and fast
- loop.t0_db (vdd=1.6) at sf_m40_2v0_rclow: 64.409 against 61.564, 61.1, 61.222 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at sf_m40_2v0_rclow: 70.057 against 67.211, 66.747, 66.868 at tt, slow and fast
- loop.t0_db (vtrim=0) at sf_m40_2v0_rclow: 66.876 against 63.974, 63.268, 64.301 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at sf_m40_2v0_rclow: 71.517 against 68.616, 67.905, 68.948 at tt, slow and fast
- loop.a0_db (vtrim=0) at sf_m40_2v0_rclow: 71.409 against 68.291, 67.905, 67.185 at tt, slow and fast
- tc.vcore_min at sf_m40_2v0_rclow: 0.45752 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min at sf_m40_2v0_rclow: 0.87754 against 0.90451, 0.90784, 0.90302 at tt, slow and fast
- tc.vref_max at sf_m40_2v0_rclow: 0.88463 against 0.90753, 0.91025, 0.90818 at tt, slow and fast
- tc.vref_27c_v at sf_m40_2v0_rclow: 0.87906 against 0.90458, 0.90791, 0.90335 at tt, slow and fast
- tc.vcore_min (vtrim=0) at sf_m40_2v0_rclow: 0.45752 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=0) at sf_m40_2v0_rclow: 0.78162 against 0.80574, 0.80829, 0.8048 at tt, slow and fast
- tc.vref_max (vtrim=0) at sf_m40_2v0_rclow: 0.78804 against 0.8085, 0.81052, 0.80949 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at sf_m40_2v0_rclow: 0.78301 against 0.80581, 0.80836, 0.80511 at tt, slow and fast
- tc.vcore_min (vtrim=63) at sf_m40_2v0_rclow: 0.45752 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=63) at sf_m40_2v0_rclow: 0.99593 against 1.0264, 1.0308, 1.0241 at tt, slow and fast
- tc.vref_max (vtrim=63) at sf_m40_2v0_rclow: 1.0038 against 1.0299, 1.0336, 1.0298 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at sf_m40_2v0_rclow: 0.99758 against 1.0264, 1.0309, 1.0244 at tt, slow and fast
- overdrive.shift_low at sf_m40_2v0_rclow: -2.0661e-05 against -0.00025598, -0.00022447, -0.00028003 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at sf_m40_2v0_rclow: 0.45779 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at sf_m40_2v0_rclow: 0.45779 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- coreloop.vcore_v at sf_m40_2v0_rclow: 0.45779 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- trim.vref_code0_v at sf_m40_2v0_rclow: 0.78214 against 0.80581, 0.81033, 0.80949 at tt, slow and fast
- trim.vref_code32_v at sf_m40_2v0_rclow: 0.87815 against 0.90457, 0.91019, 0.90818 at tt, slow and fast
- trim.vref_code63_v at sf_m40_2v0_rclow: 0.99666 against 1.0264, 1.0336, 1.0298 at tt, slow and fast
- loop.a_cal_db at sf_85_1v6_rclow: 63.526 against 68.294, 68.728, 67.191 at tt, slow and fast
- loop.a0_db at sf_85_1v6_rclow: 63.526 against 67.815, 66.747, 67.191 at tt, slow and fast
- loop.t0_db (vdd=1.6) at sf_85_1v6_rclow: 62.496 against 61.564, 61.1, 61.222 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at sf_85_1v6_rclow: 68.143 against 67.211, 66.747, 66.868 at tt, slow and fast
- loop.a_cal_db (vtrim=0) at sf_85_1v6_rclow: 63.522 against 68.291, 68.714, 67.185 at tt, slow and fast
- loop.a0_db (vtrim=0) at sf_85_1v6_rclow: 63.522 against 68.291, 67.905, 67.185 at tt, slow and fast
- loop.a_cal_db (vtrim=63) at sf_85_1v6_rclow: 63.531 against 68.293, 68.733, 67.192 at tt, slow and fast
- tc.vcore_min at sf_85_1v6_rclow: 0.45692 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min at sf_85_1v6_rclow: 0.87648 against 0.90451, 0.90784, 0.90302 at tt, slow and fast
- tc.vref_max at sf_85_1v6_rclow: 0.8837 against 0.90753, 0.91025, 0.90818 at tt, slow and fast
- tc.vref_27c_v at sf_85_1v6_rclow: 0.87807 against 0.90458, 0.90791, 0.90335 at tt, slow and fast
- tc.vcore_min (vtrim=0) at sf_85_1v6_rclow: 0.45692 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=0) at sf_85_1v6_rclow: 0.78068 against 0.80574, 0.80829, 0.8048 at tt, slow and fast
- tc.vref_max (vtrim=0) at sf_85_1v6_rclow: 0.78722 against 0.8085, 0.81052, 0.80949 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at sf_85_1v6_rclow: 0.78214 against 0.80581, 0.80836, 0.80511 at tt, slow and fast
- tc.vcore_min (vtrim=63) at sf_85_1v6_rclow: 0.45692 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=63) at sf_85_1v6_rclow: 0.99472 against 1.0264, 1.0308, 1.0241 at tt, slow and fast
- tc.vref_max (vtrim=63) at sf_85_1v6_rclow: 1.0027 against 1.0299, 1.0336, 1.0298 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at sf_85_1v6_rclow: 0.99645 against 1.0264, 1.0309, 1.0244 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at sf_85_1v6_rclow: 0.46086 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at sf_85_1v6_rclow: 0.46086 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- coreloop.vcore_v at sf_85_1v6_rclow: 0.46086 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- trim.vref_code0_v at sf_85_1v6_rclow: 0.78722 against 0.80581, 0.81033, 0.80949 at tt, slow and fast
- trim.vref_code32_v at sf_85_1v6_rclow: 0.8837 against 0.90457, 0.91019, 0.90818 at tt, slow and fast
- trim.vref_code63_v at sf_85_1v6_rclow: 1.0027 against 1.0264, 1.0336, 1.0298 at tt, slow and fast
- loop.a_cal_db at sf_85_2v0_rclow: 63.244 against 68.294, 68.728, 67.191 at tt, slow and fast
- loop.a0_db at sf_85_2v0_rclow: 63.244 against 67.815, 66.747, 67.191 at tt, slow and fast
- loop.t0_db (vdd=1.6) at sf_85_2v0_rclow: 62.496 against 61.564, 61.1, 61.222 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at sf_85_2v0_rclow: 68.143 against 67.211, 66.747, 66.868 at tt, slow and fast
- loop.a_cal_db (vtrim=0) at sf_85_2v0_rclow: 63.239 against 68.291, 68.714, 67.185 at tt, slow and fast
- loop.a0_db (vtrim=0) at sf_85_2v0_rclow: 63.239 against 68.291, 67.905, 67.185 at tt, slow and fast
- loop.a_cal_db (vtrim=63) at sf_85_2v0_rclow: 63.249 against 68.293, 68.733, 67.192 at tt, slow and fast
- tc.vcore_min at sf_85_2v0_rclow: 0.45752 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min at sf_85_2v0_rclow: 0.87754 against 0.90451, 0.90784, 0.90302 at tt, slow and fast
- tc.vref_max at sf_85_2v0_rclow: 0.88463 against 0.90753, 0.91025, 0.90818 at tt, slow and fast
- tc.vref_27c_v at sf_85_2v0_rclow: 0.87906 against 0.90458, 0.90791, 0.90335 at tt, slow and fast
- tc.vcore_min (vtrim=0) at sf_85_2v0_rclow: 0.45752 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=0) at sf_85_2v0_rclow: 0.78162 against 0.80574, 0.80829, 0.8048 at tt, slow and fast
- tc.vref_max (vtrim=0) at sf_85_2v0_rclow: 0.78804 against 0.8085, 0.81052, 0.80949 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at sf_85_2v0_rclow: 0.78301 against 0.80581, 0.80836, 0.80511 at tt, slow and fast
- tc.vcore_min (vtrim=63) at sf_85_2v0_rclow: 0.45752 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=63) at sf_85_2v0_rclow: 0.99593 against 1.0264, 1.0308, 1.0241 at tt, slow and fast
- tc.vref_max (vtrim=63) at sf_85_2v0_rclow: 1.0038 against 1.0299, 1.0336, 1.0298 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at sf_85_2v0_rclow: 0.99758 against 1.0264, 1.0309, 1.0244 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at sf_85_2v0_rclow: 0.46136 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at sf_85_2v0_rclow: 0.46136 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- coreloop.vcore_v at sf_85_2v0_rclow: 0.46136 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- trim.vref_code0_v at sf_85_2v0_rclow: 0.78804 against 0.80581, 0.81033, 0.80949 at tt, slow and fast
- trim.vref_code32_v at sf_85_2v0_rclow: 0.88463 against 0.90457, 0.91019, 0.90818 at tt, slow and fast
- trim.vref_code63_v at sf_85_2v0_rclow: 1.0038 against 1.0264, 1.0336, 1.0298 at tt, slow and fast
- tc.vcore_min at sf_m40_1v6_rchigh: 0.44431 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min at sf_m40_1v6_rchigh: 0.85201 against 0.90451, 0.90784, 0.90302 at tt, slow and fast
- tc.vref_max at sf_m40_1v6_rchigh: 0.85451 against 0.90753, 0.91025, 0.90818 at tt, slow and fast
- tc.vref_27c_v at sf_m40_1v6_rchigh: 0.85205 against 0.90458, 0.90791, 0.90335 at tt, slow and fast
- tc.vcore_min (vtrim=0) at sf_m40_1v6_rchigh: 0.44431 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=0) at sf_m40_1v6_rchigh: 0.75902 against 0.80574, 0.80829, 0.8048 at tt, slow and fast
- tc.vref_max (vtrim=0) at sf_m40_1v6_rchigh: 0.76119 against 0.8085, 0.81052, 0.80949 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at sf_m40_1v6_rchigh: 0.75906 against 0.80581, 0.80836, 0.80511 at tt, slow and fast
- tc.vcore_min (vtrim=63) at sf_m40_1v6_rchigh: 0.44431 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=63) at sf_m40_1v6_rchigh: 0.96672 against 1.0264, 1.0308, 1.0241 at tt, slow and fast
- tc.vref_max (vtrim=63) at sf_m40_1v6_rchigh: 0.96964 against 1.0299, 1.0336, 1.0298 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at sf_m40_1v6_rchigh: 0.96674 against 1.0264, 1.0309, 1.0244 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at sf_m40_1v6_rchigh: 0.44549 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at sf_m40_1v6_rchigh: 0.44549 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- coreloop.vcore_v at sf_m40_1v6_rchigh: 0.44549 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- trim.vref_code0_v at sf_m40_1v6_rchigh: 0.76119 against 0.80581, 0.81033, 0.80949 at tt, slow and fast
- trim.vref_code32_v at sf_m40_1v6_rchigh: 0.85451 against 0.90457, 0.91019, 0.90818 at tt, slow and fast
- trim.vref_code63_v at sf_m40_1v6_rchigh: 0.96964 against 1.0264, 1.0336, 1.0298 at tt, slow and fast
- tc.vcore_min at sf_m40_2v0_rchigh: 0.44492 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min at sf_m40_2v0_rchigh: 0.85316 against 0.90451, 0.90784, 0.90302 at tt, slow and fast
- tc.vref_max at sf_m40_2v0_rchigh: 0.8558 against 0.90753, 0.91025, 0.90818 at tt, slow and fast
- tc.vref_27c_v at sf_m40_2v0_rchigh: 0.85318 against 0.90458, 0.90791, 0.90335 at tt, slow and fast
- tc.vcore_min (vtrim=0) at sf_m40_2v0_rchigh: 0.44492 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=0) at sf_m40_2v0_rchigh: 0.76003 against 0.80574, 0.80829, 0.8048 at tt, slow and fast
- tc.vref_max (vtrim=0) at sf_m40_2v0_rchigh: 0.76233 against 0.8085, 0.81052, 0.80949 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at sf_m40_2v0_rchigh: 0.76006 against 0.80581, 0.80836, 0.80511 at tt, slow and fast
- tc.vcore_min (vtrim=63) at sf_m40_2v0_rchigh: 0.44492 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=63) at sf_m40_2v0_rchigh: 0.96803 against 1.0264, 1.0308, 1.0241 at tt, slow and fast
- tc.vref_max (vtrim=63) at sf_m40_2v0_rchigh: 0.97113 against 1.0299, 1.0336, 1.0298 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at sf_m40_2v0_rchigh: 0.96805 against 1.0264, 1.0309, 1.0244 at tt, slow and fast
- dac.trim_range_mv at sf_m40_2v0_rchigh: 18.291 against 20.48, 21.184, 20.419 at tt, slow and fast
- dac.trim_low_mv at sf_m40_2v0_rchigh: 18.291 against 20.48, 21.184, 20.419 at tt, slow and fast
- dac.offset_code0_mv at sf_m40_2v0_rchigh: -17.997 against -20.154, -20.843, -20.097 at tt, slow and fast
- dac.trim_range_mv (vtrim=0) at sf_m40_2v0_rchigh: 18.26 against 20.449, 21.15, 20.388 at tt, slow and fast
- dac.trim_low_mv (vtrim=0) at sf_m40_2v0_rchigh: 18.26 against 20.449, 21.15, 20.388 at tt, slow and fast
- dac.offset_code0_mv (vtrim=0) at sf_m40_2v0_rchigh: -17.966 against -20.123, -20.808, -20.067 at tt, slow and fast
- dac.trim_range_mv (vtrim=63) at sf_m40_2v0_rchigh: 18.334 against 20.522, 21.233, 20.459 at tt, slow and fast
- dac.trim_low_mv (vtrim=63) at sf_m40_2v0_rchigh: 18.334 against 20.522, 21.233, 20.459 at tt, slow and fast
- dac.offset_code0_mv (vtrim=63) at sf_m40_2v0_rchigh: -18.04 against -20.197, -20.892, -20.137 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at sf_m40_2v0_rchigh: 0.44618 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at sf_m40_2v0_rchigh: 0.4462 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- coreloop.vcore_v at sf_m40_2v0_rchigh: 0.44618 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- trim.vref_code0_v at sf_m40_2v0_rchigh: 0.76233 against 0.80581, 0.81033, 0.80949 at tt, slow and fast
- trim.vref_code32_v at sf_m40_2v0_rchigh: 0.8558 against 0.90457, 0.91019, 0.90818 at tt, slow and fast
- trim.vref_code63_v at sf_m40_2v0_rchigh: 0.97113 against 1.0264, 1.0336, 1.0298 at tt, slow and fast
- loop.a_cal_db at sf_85_1v6_rchigh: 58.292 against 68.294, 68.728, 67.191 at tt, slow and fast
- loop.a0_db at sf_85_1v6_rchigh: 58.292 against 67.815, 66.747, 67.191 at tt, slow and fast
- loop.t0_db (vdd=1.6) at sf_85_1v6_rchigh: 58.049 against 61.564, 61.1, 61.222 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at sf_85_1v6_rchigh: 63.696 against 67.211, 66.747, 66.868 at tt, slow and fast
- loop.a_cal_db (vdd=1.6) at sf_85_1v6_rchigh: 58.292 against 68.03, 68.728, 65.354 at tt, slow and fast
- loop.a0_db (vdd=1.6) at sf_85_1v6_rchigh: 58.292 against 67.211, 66.747, 65.354 at tt, slow and fast
- loop.t0_db (vtrim=0) at sf_85_1v6_rchigh: 60.392 against 63.974, 63.268, 64.301 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at sf_85_1v6_rchigh: 65.035 against 68.616, 67.905, 68.948 at tt, slow and fast
- loop.a_cal_db (vtrim=0) at sf_85_1v6_rchigh: 58.285 against 68.291, 68.714, 67.185 at tt, slow and fast
- loop.a0_db (vtrim=0) at sf_85_1v6_rchigh: 58.285 against 68.291, 67.905, 67.185 at tt, slow and fast
- loop.a_cal_db (vtrim=63) at sf_85_1v6_rchigh: 58.302 against 68.293, 68.733, 67.192 at tt, slow and fast
- loop.a0_db (vtrim=63) at sf_85_1v6_rchigh: 58.302 against 66.581, 64.875, 67.192 at tt, slow and fast
- tc.vcore_min at sf_85_1v6_rchigh: 0.44431 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min at sf_85_1v6_rchigh: 0.85201 against 0.90451, 0.90784, 0.90302 at tt, slow and fast
- tc.vref_max at sf_85_1v6_rchigh: 0.85451 against 0.90753, 0.91025, 0.90818 at tt, slow and fast
- tc.vref_27c_v at sf_85_1v6_rchigh: 0.85205 against 0.90458, 0.90791, 0.90335 at tt, slow and fast
- tc.vcore_min (vtrim=0) at sf_85_1v6_rchigh: 0.44431 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=0) at sf_85_1v6_rchigh: 0.75902 against 0.80574, 0.80829, 0.8048 at tt, slow and fast
- tc.vref_max (vtrim=0) at sf_85_1v6_rchigh: 0.76119 against 0.8085, 0.81052, 0.80949 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at sf_85_1v6_rchigh: 0.75906 against 0.80581, 0.80836, 0.80511 at tt, slow and fast
- tc.vcore_min (vtrim=63) at sf_85_1v6_rchigh: 0.44431 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=63) at sf_85_1v6_rchigh: 0.96672 against 1.0264, 1.0308, 1.0241 at tt, slow and fast
- tc.vref_max (vtrim=63) at sf_85_1v6_rchigh: 0.96964 against 1.0299, 1.0336, 1.0298 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at sf_85_1v6_rchigh: 0.96674 against 1.0264, 1.0309, 1.0244 at tt, slow and fast
- dac.trim_range_mv at sf_85_1v6_rchigh: 18.847 against 20.48, 21.184, 20.419 at tt, slow and fast
- dac.trim_low_mv at sf_85_1v6_rchigh: 18.876 against 20.48, 21.184, 20.419 at tt, slow and fast
- dac.offset_code0_mv at sf_85_1v6_rchigh: -18.579 against -20.154, -20.843, -20.097 at tt, slow and fast
- dac.trim_range_mv (vtrim=0) at sf_85_1v6_rchigh: 18.83 against 20.449, 21.15, 20.388 at tt, slow and fast
- dac.trim_low_mv (vtrim=0) at sf_85_1v6_rchigh: 18.83 against 20.449, 21.15, 20.388 at tt, slow and fast
- dac.offset_code0_mv (vtrim=0) at sf_85_1v6_rchigh: -18.534 against -20.123, -20.808, -20.067 at tt, slow and fast
- dac.trim_range_mv (vtrim=63) at sf_85_1v6_rchigh: 18.738 against 20.522, 21.233, 20.459 at tt, slow and fast
- overdrive.shift_low at sf_85_1v6_rchigh: -0.00058042 against -0.00025598, -0.00022447, -0.00028003 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at sf_85_1v6_rchigh: 0.44547 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at sf_85_1v6_rchigh: 0.44547 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- coreloop.vcore_v at sf_85_1v6_rchigh: 0.44547 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- trim.vref_code0_v at sf_85_1v6_rchigh: 0.76092 against 0.80581, 0.81033, 0.80949 at tt, slow and fast
- trim.vref_code32_v at sf_85_1v6_rchigh: 0.85406 against 0.90457, 0.91019, 0.90818 at tt, slow and fast
- trim.vref_code63_v at sf_85_1v6_rchigh: 0.96889 against 1.0264, 1.0336, 1.0298 at tt, slow and fast
- loop.a_cal_db at sf_85_2v0_rchigh: 57.678 against 68.294, 68.728, 67.191 at tt, slow and fast
- loop.a0_db at sf_85_2v0_rchigh: 57.678 against 67.815, 66.747, 67.191 at tt, slow and fast
- loop.t0_db (vdd=1.6) at sf_85_2v0_rchigh: 58.049 against 61.564, 61.1, 61.222 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at sf_85_2v0_rchigh: 63.696 against 67.211, 66.747, 66.868 at tt, slow and fast
- loop.a_cal_db (vdd=1.6) at sf_85_2v0_rchigh: 58.292 against 68.03, 68.728, 65.354 at tt, slow and fast
- loop.a0_db (vdd=1.6) at sf_85_2v0_rchigh: 58.292 against 67.211, 66.747, 65.354 at tt, slow and fast
- loop.a_cal_db (vtrim=0) at sf_85_2v0_rchigh: 57.67 against 68.291, 68.714, 67.185 at tt, slow and fast
- loop.a0_db (vtrim=0) at sf_85_2v0_rchigh: 57.67 against 68.291, 67.905, 67.185 at tt, slow and fast
- loop.a_cal_db (vtrim=63) at sf_85_2v0_rchigh: 57.688 against 68.293, 68.733, 67.192 at tt, slow and fast
- loop.a0_db (vtrim=63) at sf_85_2v0_rchigh: 57.688 against 66.581, 64.875, 67.192 at tt, slow and fast
- tc.vcore_min at sf_85_2v0_rchigh: 0.44492 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min at sf_85_2v0_rchigh: 0.85316 against 0.90451, 0.90784, 0.90302 at tt, slow and fast
- tc.vref_max at sf_85_2v0_rchigh: 0.8558 against 0.90753, 0.91025, 0.90818 at tt, slow and fast
- tc.vref_27c_v at sf_85_2v0_rchigh: 0.85318 against 0.90458, 0.90791, 0.90335 at tt, slow and fast
- tc.vcore_min (vtrim=0) at sf_85_2v0_rchigh: 0.44492 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=0) at sf_85_2v0_rchigh: 0.76003 against 0.80574, 0.80829, 0.8048 at tt, slow and fast
- tc.vref_max (vtrim=0) at sf_85_2v0_rchigh: 0.76233 against 0.8085, 0.81052, 0.80949 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at sf_85_2v0_rchigh: 0.76006 against 0.80581, 0.80836, 0.80511 at tt, slow and fast
- tc.vcore_min (vtrim=63) at sf_85_2v0_rchigh: 0.44492 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=63) at sf_85_2v0_rchigh: 0.96803 against 1.0264, 1.0308, 1.0241 at tt, slow and fast
- tc.vref_max (vtrim=63) at sf_85_2v0_rchigh: 0.97113 against 1.0299, 1.0336, 1.0298 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at sf_85_2v0_rchigh: 0.96805 against 1.0264, 1.0309, 1.0244 at tt, slow and fast
- dac.trim_range_mv at sf_85_2v0_rchigh: 17.802 against 20.48, 21.184, 20.419 at tt, slow and fast
- dac.trim_low_mv at sf_85_2v0_rchigh: 17.819 against 20.48, 21.184, 20.419 at tt, slow and fast
- dac.trim_high_mv at sf_85_2v0_rchigh: 17.802 against 20.861, 21.862, 20.568 at tt, slow and fast
- dac.step_mv at sf_85_2v0_rchigh: 0.55651 against 0.64585, 0.67238, 0.64036 at tt, slow and fast
- dac.offset_code0_mv at sf_85_2v0_rchigh: -17.539 against -20.154, -20.843, -20.097 at tt, slow and fast
- dac.offset_code63_mv at sf_85_2v0_rchigh: 17.521 against 20.534, 21.517, 20.246 at tt, slow and fast
- dac.trim_range_mv (vtrim=0) at sf_85_2v0_rchigh: 17.778 against 20.449, 21.15, 20.388 at tt, slow and fast
- dac.trim_low_mv (vtrim=0) at sf_85_2v0_rchigh: 17.778 against 20.449, 21.15, 20.388 at tt, slow and fast
- dac.trim_high_mv (vtrim=0) at sf_85_2v0_rchigh: 17.862 against 20.908, 21.918, 20.612 at tt, slow and fast
- dac.step_mv (vtrim=0) at sf_85_2v0_rchigh: 0.55682 against 0.64611, 0.67271, 0.64056 at tt, slow and fast
- dac.offset_code0_mv (vtrim=0) at sf_85_2v0_rchigh: -17.498 against -20.123, -20.808, -20.067 at tt, slow and fast
- dac.offset_code63_mv (vtrim=0) at sf_85_2v0_rchigh: 17.582 against 20.581, 21.573, 20.289 at tt, slow and fast
- dac.trim_range_mv (vtrim=63) at sf_85_2v0_rchigh: 17.711 against 20.522, 21.233, 20.459 at tt, slow and fast
- dac.trim_low_mv (vtrim=63) at sf_85_2v0_rchigh: 17.878 against 20.522, 21.233, 20.459 at tt, slow and fast
- dac.trim_high_mv (vtrim=63) at sf_85_2v0_rchigh: 17.711 against 20.794, 21.777, 20.51 at tt, slow and fast
- dac.step_mv (vtrim=63) at sf_85_2v0_rchigh: 0.55601 against 0.64547, 0.67183, 0.64007 at tt, slow and fast
- dac.offset_code0_mv (vtrim=63) at sf_85_2v0_rchigh: -17.598 against -20.197, -20.892, -20.137 at tt, slow and fast
- dac.offset_code63_mv (vtrim=63) at sf_85_2v0_rchigh: 17.431 against 20.468, 21.433, 20.188 at tt, slow and fast
- overdrive.shift_low at sf_85_2v0_rchigh: -0.00053306 against -0.00025598, -0.00022447, -0.00028003 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at sf_85_2v0_rchigh: 0.44603 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at sf_85_2v0_rchigh: 0.44603 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- coreloop.vcore_v at sf_85_2v0_rchigh: 0.44603 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- trim.vref_code0_v at sf_85_2v0_rchigh: 0.76185 against 0.80581, 0.81033, 0.80949 at tt, slow and fast
- trim.vref_code32_v at sf_85_2v0_rchigh: 0.85511 against 0.90457, 0.91019, 0.90818 at tt, slow and fast
- trim.vref_code63_v at sf_85_2v0_rchigh: 0.97012 against 1.0264, 1.0336, 1.0298 at tt, slow and fast
- loop.a0_db at fs_m40_1v6_rclow: 70.497 against 67.815, 66.747, 67.191 at tt, slow and fast
- loop.t0_db (vdd=1.6) at fs_m40_1v6_rclow: 65.018 against 61.564, 61.1, 61.222 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at fs_m40_1v6_rclow: 70.665 against 67.211, 66.747, 66.868 at tt, slow and fast
- loop.t0_db (vtrim=0) at fs_m40_1v6_rclow: 66.664 against 63.974, 63.268, 64.301 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at fs_m40_1v6_rclow: 71.305 against 68.616, 67.905, 68.948 at tt, slow and fast
- loop.a0_db (vtrim=0) at fs_m40_1v6_rclow: 70.515 against 68.291, 67.905, 67.185 at tt, slow and fast
- tc.vcore_min at fs_m40_1v6_rclow: 0.49962 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min at fs_m40_1v6_rclow: 0.95844 against 0.90451, 0.90784, 0.90302 at tt, slow and fast
- tc.vref_max at fs_m40_1v6_rclow: 0.96581 against 0.90753, 0.91025, 0.90818 at tt, slow and fast
- tc.vref_27c_v at fs_m40_1v6_rclow: 0.95907 against 0.90458, 0.90791, 0.90335 at tt, slow and fast
- tc.vcore_min (vtrim=0) at fs_m40_1v6_rclow: 0.49962 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=0) at fs_m40_1v6_rclow: 0.8537 against 0.80574, 0.80829, 0.8048 at tt, slow and fast
- tc.vref_max (vtrim=0) at fs_m40_1v6_rclow: 0.86039 against 0.8085, 0.81052, 0.80949 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at fs_m40_1v6_rclow: 0.85429 against 0.80581, 0.80836, 0.80511 at tt, slow and fast
- tc.vcore_min (vtrim=63) at fs_m40_1v6_rclow: 0.49962 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=63) at fs_m40_1v6_rclow: 1.0877 against 1.0264, 1.0308, 1.0241 at tt, slow and fast
- tc.vref_max (vtrim=63) at fs_m40_1v6_rclow: 1.0958 against 1.0299, 1.0336, 1.0298 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at fs_m40_1v6_rclow: 1.0884 against 1.0264, 1.0309, 1.0244 at tt, slow and fast
- dac.trim_range_mv at fs_m40_1v6_rclow: 23.87 against 20.48, 21.184, 20.419 at tt, slow and fast
- dac.trim_low_mv at fs_m40_1v6_rclow: 23.87 against 20.48, 21.184, 20.419 at tt, slow and fast
- dac.trim_high_mv at fs_m40_1v6_rclow: 24.735 against 20.861, 21.862, 20.568 at tt, slow and fast
- dac.step_mv at fs_m40_1v6_rclow: 0.75925 against 0.64585, 0.67238, 0.64036 at tt, slow and fast
- dac.offset_code0_mv at fs_m40_1v6_rclow: -23.486 against -20.154, -20.843, -20.097 at tt, slow and fast
- dac.offset_code63_mv at fs_m40_1v6_rclow: 24.347 against 20.534, 21.517, 20.246 at tt, slow and fast
- dac.trim_range_mv (vtrim=0) at fs_m40_1v6_rclow: 23.845 against 20.449, 21.15, 20.388 at tt, slow and fast
- dac.trim_low_mv (vtrim=0) at fs_m40_1v6_rclow: 23.845 against 20.449, 21.15, 20.388 at tt, slow and fast
- dac.trim_high_mv (vtrim=0) at fs_m40_1v6_rclow: 24.773 against 20.908, 21.918, 20.612 at tt, slow and fast
- dac.step_mv (vtrim=0) at fs_m40_1v6_rclow: 0.75943 against 0.64611, 0.67271, 0.64056 at tt, slow and fast
- dac.offset_code0_mv (vtrim=0) at fs_m40_1v6_rclow: -23.46 against -20.123, -20.808, -20.067 at tt, slow and fast
- dac.offset_code63_mv (vtrim=0) at fs_m40_1v6_rclow: 24.384 against 20.581, 21.573, 20.289 at tt, slow and fast
- dac.trim_range_mv (vtrim=63) at fs_m40_1v6_rclow: 23.903 against 20.522, 21.233, 20.459 at tt, slow and fast
- dac.trim_low_mv (vtrim=63) at fs_m40_1v6_rclow: 23.903 against 20.522, 21.233, 20.459 at tt, slow and fast
- dac.trim_high_mv (vtrim=63) at fs_m40_1v6_rclow: 24.684 against 20.794, 21.777, 20.51 at tt, slow and fast
- dac.step_mv (vtrim=63) at fs_m40_1v6_rclow: 0.75897 against 0.64547, 0.67183, 0.64007 at tt, slow and fast
- dac.offset_code0_mv (vtrim=63) at fs_m40_1v6_rclow: -23.519 against -20.197, -20.892, -20.137 at tt, slow and fast
- dac.offset_code63_mv (vtrim=63) at fs_m40_1v6_rclow: 24.296 against 20.468, 21.433, 20.188 at tt, slow and fast
- overdrive.shift_low at fs_m40_1v6_rclow: 4.5342e-05 against -0.00025598, -0.00022447, -0.00028003 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at fs_m40_1v6_rclow: 0.50074 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at fs_m40_1v6_rclow: 0.50074 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- coreloop.vcore_v at fs_m40_1v6_rclow: 0.50074 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- trim.vref_code0_v at fs_m40_1v6_rclow: 0.85568 against 0.80581, 0.81033, 0.80949 at tt, slow and fast
- trim.vref_code32_v at fs_m40_1v6_rclow: 0.96072 against 0.90457, 0.91019, 0.90818 at tt, slow and fast
- trim.vref_code63_v at fs_m40_1v6_rclow: 1.0904 against 1.0264, 1.0336, 1.0298 at tt, slow and fast
- loop.a0_db at fs_m40_2v0_rclow: 71.063 against 67.815, 66.747, 67.191 at tt, slow and fast
- loop.t0_db (vdd=1.6) at fs_m40_2v0_rclow: 65.018 against 61.564, 61.1, 61.222 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at fs_m40_2v0_rclow: 70.665 against 67.211, 66.747, 66.868 at tt, slow and fast
- loop.t0_db (vtrim=0) at fs_m40_2v0_rclow: 67.176 against 63.974, 63.268, 64.301 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at fs_m40_2v0_rclow: 71.817 against 68.616, 67.905, 68.948 at tt, slow and fast
- loop.a0_db (vtrim=0) at fs_m40_2v0_rclow: 71.061 against 68.291, 67.905, 67.185 at tt, slow and fast
- tc.vcore_min at fs_m40_2v0_rclow: 0.50009 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min at fs_m40_2v0_rclow: 0.95928 against 0.90451, 0.90784, 0.90302 at tt, slow and fast
- tc.vref_max at fs_m40_2v0_rclow: 0.96665 against 0.90753, 0.91025, 0.90818 at tt, slow and fast
- tc.vref_27c_v at fs_m40_2v0_rclow: 0.95989 against 0.90458, 0.90791, 0.90335 at tt, slow and fast
- tc.vcore_min (vtrim=0) at fs_m40_2v0_rclow: 0.50009 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=0) at fs_m40_2v0_rclow: 0.85444 against 0.80574, 0.80829, 0.8048 at tt, slow and fast
- tc.vref_max (vtrim=0) at fs_m40_2v0_rclow: 0.86112 against 0.8085, 0.81052, 0.80949 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at fs_m40_2v0_rclow: 0.85501 against 0.80581, 0.80836, 0.80511 at tt, slow and fast
- tc.vcore_min (vtrim=63) at fs_m40_2v0_rclow: 0.50009 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=63) at fs_m40_2v0_rclow: 1.0887 against 1.0264, 1.0308, 1.0241 at tt, slow and fast
- tc.vref_max (vtrim=63) at fs_m40_2v0_rclow: 1.0968 against 1.0299, 1.0336, 1.0298 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at fs_m40_2v0_rclow: 1.0893 against 1.0264, 1.0309, 1.0244 at tt, slow and fast
- overdrive.shift_low at fs_m40_2v0_rclow: 7.7996e-05 against -0.00025598, -0.00022447, -0.00028003 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at fs_m40_2v0_rclow: 0.50125 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at fs_m40_2v0_rclow: 0.50125 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- coreloop.vcore_v at fs_m40_2v0_rclow: 0.50125 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- trim.vref_code0_v at fs_m40_2v0_rclow: 0.8565 against 0.80581, 0.81033, 0.80949 at tt, slow and fast
- trim.vref_code32_v at fs_m40_2v0_rclow: 0.96163 against 0.90457, 0.91019, 0.90818 at tt, slow and fast
- trim.vref_code63_v at fs_m40_2v0_rclow: 1.0914 against 1.0264, 1.0336, 1.0298 at tt, slow and fast
- loop.a_cal_db at fs_85_1v6_rclow: 63.486 against 68.294, 68.728, 67.191 at tt, slow and fast
- loop.a0_db at fs_85_1v6_rclow: 63.486 against 67.815, 66.747, 67.191 at tt, slow and fast
- loop.t0_db (vdd=1.6) at fs_85_1v6_rclow: 59.685 against 61.564, 61.1, 61.222 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at fs_85_1v6_rclow: 65.332 against 67.211, 66.747, 66.868 at tt, slow and fast
- loop.t0_db (vtrim=0) at fs_85_1v6_rclow: 61.18 against 63.974, 63.268, 64.301 at tt, slow and fast
- loop.a_cal_db (vtrim=0) at fs_85_1v6_rclow: 63.503 against 68.291, 68.714, 67.185 at tt, slow and fast
- loop.a0_db (vtrim=0) at fs_85_1v6_rclow: 63.503 against 68.291, 67.905, 67.185 at tt, slow and fast
- loop.a_cal_db (vtrim=63) at fs_85_1v6_rclow: 63.471 against 68.293, 68.733, 67.192 at tt, slow and fast
- tc.vcore_min at fs_85_1v6_rclow: 0.49962 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min at fs_85_1v6_rclow: 0.95844 against 0.90451, 0.90784, 0.90302 at tt, slow and fast
- tc.vref_max at fs_85_1v6_rclow: 0.96581 against 0.90753, 0.91025, 0.90818 at tt, slow and fast
- tc.vref_27c_v at fs_85_1v6_rclow: 0.95907 against 0.90458, 0.90791, 0.90335 at tt, slow and fast
- tc.vcore_min (vtrim=0) at fs_85_1v6_rclow: 0.49962 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=0) at fs_85_1v6_rclow: 0.8537 against 0.80574, 0.80829, 0.8048 at tt, slow and fast
- tc.vref_max (vtrim=0) at fs_85_1v6_rclow: 0.86039 against 0.8085, 0.81052, 0.80949 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at fs_85_1v6_rclow: 0.85429 against 0.80581, 0.80836, 0.80511 at tt, slow and fast
- tc.vcore_min (vtrim=63) at fs_85_1v6_rclow: 0.49962 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=63) at fs_85_1v6_rclow: 1.0877 against 1.0264, 1.0308, 1.0241 at tt, slow and fast
- tc.vref_max (vtrim=63) at fs_85_1v6_rclow: 1.0958 against 1.0299, 1.0336, 1.0298 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at fs_85_1v6_rclow: 1.0884 against 1.0264, 1.0309, 1.0244 at tt, slow and fast
- dac.trim_range_mv at fs_85_1v6_rclow: 23.599 against 20.48, 21.184, 20.419 at tt, slow and fast
- dac.trim_low_mv at fs_85_1v6_rclow: 23.599 against 20.48, 21.184, 20.419 at tt, slow and fast
- dac.step_mv at fs_85_1v6_rclow: 0.74082 against 0.64585, 0.67238, 0.64036 at tt, slow and fast
- dac.offset_code0_mv at fs_85_1v6_rclow: -23.227 against -20.154, -20.843, -20.097 at tt, slow and fast
- dac.trim_range_mv (vtrim=0) at fs_85_1v6_rclow: 23.551 against 20.449, 21.15, 20.388 at tt, slow and fast
- dac.trim_low_mv (vtrim=0) at fs_85_1v6_rclow: 23.551 against 20.449, 21.15, 20.388 at tt, slow and fast
- dac.step_mv (vtrim=0) at fs_85_1v6_rclow: 0.74109 against 0.64611, 0.67271, 0.64056 at tt, slow and fast
- dac.offset_code0_mv (vtrim=0) at fs_85_1v6_rclow: -23.179 against -20.123, -20.808, -20.067 at tt, slow and fast
- dac.trim_range_mv (vtrim=63) at fs_85_1v6_rclow: 23.661 against 20.522, 21.233, 20.459 at tt, slow and fast
- dac.trim_low_mv (vtrim=63) at fs_85_1v6_rclow: 23.661 against 20.522, 21.233, 20.459 at tt, slow and fast
- dac.step_mv (vtrim=63) at fs_85_1v6_rclow: 0.74038 against 0.64547, 0.67183, 0.64007 at tt, slow and fast
- dac.offset_code0_mv (vtrim=63) at fs_85_1v6_rclow: -23.289 against -20.197, -20.892, -20.137 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at fs_85_1v6_rclow: 0.50364 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at fs_85_1v6_rclow: 0.50364 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- coreloop.vcore_v at fs_85_1v6_rclow: 0.50364 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- trim.vref_code0_v at fs_85_1v6_rclow: 0.86039 against 0.80581, 0.81033, 0.80949 at tt, slow and fast
- trim.vref_code32_v at fs_85_1v6_rclow: 0.96581 against 0.90457, 0.91019, 0.90818 at tt, slow and fast
- trim.vref_code63_v at fs_85_1v6_rclow: 1.0958 against 1.0264, 1.0336, 1.0298 at tt, slow and fast
- powerdown.idd_pd_ua at fs_85_1v6_rclow: 0.086702 against 0.00029809, 0.00015957, 0.027435 at tt, slow and fast
- powerdown.vref_pd_mv at fs_85_1v6_rclow: 0.14664 against 0.00029596, 0.0001612, 0.032228 at tt, slow and fast
- loop.t0_db (vdd=1.6) at fs_85_2v0_rclow: 59.685 against 61.564, 61.1, 61.222 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at fs_85_2v0_rclow: 65.332 against 67.211, 66.747, 66.868 at tt, slow and fast
- tc.vcore_min at fs_85_2v0_rclow: 0.50009 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min at fs_85_2v0_rclow: 0.95928 against 0.90451, 0.90784, 0.90302 at tt, slow and fast
- tc.vref_max at fs_85_2v0_rclow: 0.96665 against 0.90753, 0.91025, 0.90818 at tt, slow and fast
- tc.vref_27c_v at fs_85_2v0_rclow: 0.95989 against 0.90458, 0.90791, 0.90335 at tt, slow and fast
- tc.vcore_min (vtrim=0) at fs_85_2v0_rclow: 0.50009 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=0) at fs_85_2v0_rclow: 0.85444 against 0.80574, 0.80829, 0.8048 at tt, slow and fast
- tc.vref_max (vtrim=0) at fs_85_2v0_rclow: 0.86112 against 0.8085, 0.81052, 0.80949 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at fs_85_2v0_rclow: 0.85501 against 0.80581, 0.80836, 0.80511 at tt, slow and fast
- tc.vcore_min (vtrim=63) at fs_85_2v0_rclow: 0.50009 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=63) at fs_85_2v0_rclow: 1.0887 against 1.0264, 1.0308, 1.0241 at tt, slow and fast
- tc.vref_max (vtrim=63) at fs_85_2v0_rclow: 1.0968 against 1.0299, 1.0336, 1.0298 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at fs_85_2v0_rclow: 1.0893 against 1.0264, 1.0309, 1.0244 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at fs_85_2v0_rclow: 0.50408 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at fs_85_2v0_rclow: 0.50408 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- coreloop.vcore_v at fs_85_2v0_rclow: 0.50408 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- trim.vref_code0_v at fs_85_2v0_rclow: 0.86112 against 0.80581, 0.81033, 0.80949 at tt, slow and fast
- trim.vref_code32_v at fs_85_2v0_rclow: 0.96665 against 0.90457, 0.91019, 0.90818 at tt, slow and fast
- trim.vref_code63_v at fs_85_2v0_rclow: 1.0968 against 1.0264, 1.0336, 1.0298 at tt, slow and fast
- powerdown.idd_pd_ua at fs_85_2v0_rclow: 0.089189 against 0.00029809, 0.00015957, 0.027435 at tt, slow and fast
- powerdown.vref_pd_mv at fs_85_2v0_rclow: 0.12042 against 0.00029596, 0.0001612, 0.032228 at tt, slow and fast
- tc.vcore_min at fs_m40_1v6_rchigh: 0.48718 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min at fs_m40_1v6_rchigh: 0.93431 against 0.90451, 0.90784, 0.90302 at tt, slow and fast
- tc.vref_max at fs_m40_1v6_rchigh: 0.93978 against 0.90753, 0.91025, 0.90818 at tt, slow and fast
- tc.vref_27c_v at fs_m40_1v6_rchigh: 0.93434 against 0.90458, 0.90791, 0.90335 at tt, slow and fast
- tc.vcore_min (vtrim=0) at fs_m40_1v6_rchigh: 0.48718 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=0) at fs_m40_1v6_rchigh: 0.83236 against 0.80574, 0.80829, 0.8048 at tt, slow and fast
- tc.vref_max (vtrim=0) at fs_m40_1v6_rchigh: 0.83714 against 0.8085, 0.81052, 0.80949 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at fs_m40_1v6_rchigh: 0.83237 against 0.80581, 0.80836, 0.80511 at tt, slow and fast
- tc.vcore_min (vtrim=63) at fs_m40_1v6_rchigh: 0.48718 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=63) at fs_m40_1v6_rchigh: 1.0601 against 1.0264, 1.0308, 1.0241 at tt, slow and fast
- tc.vref_max (vtrim=63) at fs_m40_1v6_rchigh: 1.0664 against 1.0299, 1.0336, 1.0298 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at fs_m40_1v6_rchigh: 1.0601 against 1.0264, 1.0309, 1.0244 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at fs_m40_1v6_rchigh: 0.48989 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at fs_m40_1v6_rchigh: 0.48989 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- coreloop.vcore_v at fs_m40_1v6_rchigh: 0.48989 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- trim.vref_code0_v at fs_m40_1v6_rchigh: 0.83714 against 0.80581, 0.81033, 0.80949 at tt, slow and fast
- trim.vref_code32_v at fs_m40_1v6_rchigh: 0.93978 against 0.90457, 0.91019, 0.90818 at tt, slow and fast
- trim.vref_code63_v at fs_m40_1v6_rchigh: 1.0664 against 1.0264, 1.0336, 1.0298 at tt, slow and fast
- tc.vcore_min at fs_m40_2v0_rchigh: 0.48768 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min at fs_m40_2v0_rchigh: 0.93524 against 0.90451, 0.90784, 0.90302 at tt, slow and fast
- tc.vref_max at fs_m40_2v0_rchigh: 0.94078 against 0.90753, 0.91025, 0.90818 at tt, slow and fast
- tc.vref_27c_v at fs_m40_2v0_rchigh: 0.93527 against 0.90458, 0.90791, 0.90335 at tt, slow and fast
- tc.vcore_min (vtrim=0) at fs_m40_2v0_rchigh: 0.48768 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=0) at fs_m40_2v0_rchigh: 0.83317 against 0.80574, 0.80829, 0.8048 at tt, slow and fast
- tc.vref_max (vtrim=0) at fs_m40_2v0_rchigh: 0.83803 against 0.8085, 0.81052, 0.80949 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at fs_m40_2v0_rchigh: 0.83319 against 0.80581, 0.80836, 0.80511 at tt, slow and fast
- tc.vcore_min (vtrim=63) at fs_m40_2v0_rchigh: 0.48768 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=63) at fs_m40_2v0_rchigh: 1.0611 against 1.0264, 1.0308, 1.0241 at tt, slow and fast
- tc.vref_max (vtrim=63) at fs_m40_2v0_rchigh: 1.0676 against 1.0299, 1.0336, 1.0298 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at fs_m40_2v0_rchigh: 1.0612 against 1.0264, 1.0309, 1.0244 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at fs_m40_2v0_rchigh: 0.49044 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at fs_m40_2v0_rchigh: 0.49044 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- coreloop.vcore_v at fs_m40_2v0_rchigh: 0.49044 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- trim.vref_code0_v at fs_m40_2v0_rchigh: 0.83803 against 0.80581, 0.81033, 0.80949 at tt, slow and fast
- trim.vref_code32_v at fs_m40_2v0_rchigh: 0.94078 against 0.90457, 0.91019, 0.90818 at tt, slow and fast
- trim.vref_code63_v at fs_m40_2v0_rchigh: 1.0676 against 1.0264, 1.0336, 1.0298 at tt, slow and fast
- loop.t0_db at fs_85_1v6_rchigh: 56.418 against 62.168, 61.1, 62.772 at tt, slow and fast
- loop.a_normal_db at fs_85_1v6_rchigh: 62.065 against 67.815, 66.747, 68.418 at tt, slow and fast
- loop.a_cal_db at fs_85_1v6_rchigh: 61.485 against 68.294, 68.728, 67.191 at tt, slow and fast
- loop.a0_db at fs_85_1v6_rchigh: 61.485 against 67.815, 66.747, 67.191 at tt, slow and fast
- loop.t0_db (vdd=1.6) at fs_85_1v6_rchigh: 56.418 against 61.564, 61.1, 61.222 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at fs_85_1v6_rchigh: 62.065 against 67.211, 66.747, 66.868 at tt, slow and fast
- loop.a0_db (vdd=1.6) at fs_85_1v6_rchigh: 61.485 against 67.211, 66.747, 65.354 at tt, slow and fast
- loop.t0_db (vtrim=0) at fs_85_1v6_rchigh: 58.386 against 63.974, 63.268, 64.301 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at fs_85_1v6_rchigh: 63.029 against 68.616, 67.905, 68.948 at tt, slow and fast
- loop.a_cal_db (vtrim=0) at fs_85_1v6_rchigh: 61.497 against 68.291, 68.714, 67.185 at tt, slow and fast
- loop.a0_db (vtrim=0) at fs_85_1v6_rchigh: 61.497 against 68.291, 67.905, 67.185 at tt, slow and fast
- loop.a_cal_db (vtrim=63) at fs_85_1v6_rchigh: 61.473 against 68.293, 68.733, 67.192 at tt, slow and fast
- tc.vcore_min at fs_85_1v6_rchigh: 0.48718 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min at fs_85_1v6_rchigh: 0.93431 against 0.90451, 0.90784, 0.90302 at tt, slow and fast
- tc.vref_max at fs_85_1v6_rchigh: 0.93978 against 0.90753, 0.91025, 0.90818 at tt, slow and fast
- tc.vref_27c_v at fs_85_1v6_rchigh: 0.93434 against 0.90458, 0.90791, 0.90335 at tt, slow and fast
- tc.vcore_min (vtrim=0) at fs_85_1v6_rchigh: 0.48718 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=0) at fs_85_1v6_rchigh: 0.83236 against 0.80574, 0.80829, 0.8048 at tt, slow and fast
- tc.vref_max (vtrim=0) at fs_85_1v6_rchigh: 0.83714 against 0.8085, 0.81052, 0.80949 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at fs_85_1v6_rchigh: 0.83237 against 0.80581, 0.80836, 0.80511 at tt, slow and fast
- tc.vcore_min (vtrim=63) at fs_85_1v6_rchigh: 0.48718 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=63) at fs_85_1v6_rchigh: 1.0601 against 1.0264, 1.0308, 1.0241 at tt, slow and fast
- tc.vref_max (vtrim=63) at fs_85_1v6_rchigh: 1.0664 against 1.0299, 1.0336, 1.0298 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at fs_85_1v6_rchigh: 1.0601 against 1.0264, 1.0309, 1.0244 at tt, slow and fast
- overdrive.trip_time at fs_85_1v6_rchigh: 0.00010342 against 8.8653e-05, 8.3398e-05, 8.9847e-05 at tt, slow and fast
- overdrive.shift_low at fs_85_1v6_rchigh: -0.0005494 against -0.00025598, -0.00022447, -0.00028003 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at fs_85_1v6_rchigh: 0.48909 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at fs_85_1v6_rchigh: 0.48909 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- coreloop.vcore_v at fs_85_1v6_rchigh: 0.48909 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- trim.vref_code0_v at fs_85_1v6_rchigh: 0.83549 against 0.80581, 0.81033, 0.80949 at tt, slow and fast
- trim.vref_code32_v at fs_85_1v6_rchigh: 0.93773 against 0.90457, 0.91019, 0.90818 at tt, slow and fast
- trim.vref_code63_v at fs_85_1v6_rchigh: 1.0638 against 1.0264, 1.0336, 1.0298 at tt, slow and fast
- powerdown.idd_pd_ua at fs_85_1v6_rchigh: 0.086702 against 0.00029809, 0.00015957, 0.027435 at tt, slow and fast
- powerdown.vref_pd_mv at fs_85_1v6_rchigh: 0.1476 against 0.00029596, 0.0001612, 0.032228 at tt, slow and fast
- loop.a_cal_db at fs_85_2v0_rchigh: 63.159 against 68.294, 68.728, 67.191 at tt, slow and fast
- loop.a0_db at fs_85_2v0_rchigh: 63.159 against 67.815, 66.747, 67.191 at tt, slow and fast
- loop.t0_db (vdd=1.6) at fs_85_2v0_rchigh: 56.418 against 61.564, 61.1, 61.222 at tt, slow and fast
- loop.a_normal_db (vdd=1.6) at fs_85_2v0_rchigh: 62.065 against 67.211, 66.747, 66.868 at tt, slow and fast
- loop.a0_db (vdd=1.6) at fs_85_2v0_rchigh: 61.485 against 67.211, 66.747, 65.354 at tt, slow and fast
- loop.t0_db (vtrim=0) at fs_85_2v0_rchigh: 60.718 against 63.974, 63.268, 64.301 at tt, slow and fast
- loop.a_normal_db (vtrim=0) at fs_85_2v0_rchigh: 65.361 against 68.616, 67.905, 68.948 at tt, slow and fast
- loop.a_cal_db (vtrim=0) at fs_85_2v0_rchigh: 63.145 against 68.291, 68.714, 67.185 at tt, slow and fast
- loop.a0_db (vtrim=0) at fs_85_2v0_rchigh: 63.145 against 68.291, 67.905, 67.185 at tt, slow and fast
- loop.a_cal_db (vtrim=63) at fs_85_2v0_rchigh: 63.168 against 68.293, 68.733, 67.192 at tt, slow and fast
- tc.vcore_min at fs_85_2v0_rchigh: 0.48768 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min at fs_85_2v0_rchigh: 0.93524 against 0.90451, 0.90784, 0.90302 at tt, slow and fast
- tc.vref_max at fs_85_2v0_rchigh: 0.94078 against 0.90753, 0.91025, 0.90818 at tt, slow and fast
- tc.vref_27c_v at fs_85_2v0_rchigh: 0.93527 against 0.90458, 0.90791, 0.90335 at tt, slow and fast
- tc.vcore_min (vtrim=0) at fs_85_2v0_rchigh: 0.48768 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=0) at fs_85_2v0_rchigh: 0.83317 against 0.80574, 0.80829, 0.8048 at tt, slow and fast
- tc.vref_max (vtrim=0) at fs_85_2v0_rchigh: 0.83803 against 0.8085, 0.81052, 0.80949 at tt, slow and fast
- tc.vref_27c_v (vtrim=0) at fs_85_2v0_rchigh: 0.83319 against 0.80581, 0.80836, 0.80511 at tt, slow and fast
- tc.vcore_min (vtrim=63) at fs_85_2v0_rchigh: 0.48768 against 0.47162, 0.47335, 0.47084 at tt, slow and fast
- tc.vref_min (vtrim=63) at fs_85_2v0_rchigh: 1.0611 against 1.0264, 1.0308, 1.0241 at tt, slow and fast
- tc.vref_max (vtrim=63) at fs_85_2v0_rchigh: 1.0676 against 1.0299, 1.0336, 1.0298 at tt, slow and fast
- tc.vref_27c_v (vtrim=63) at fs_85_2v0_rchigh: 1.0612 against 1.0264, 1.0309, 1.0244 at tt, slow and fast
- overdrive.shift_low at fs_85_2v0_rchigh: -0.00046874 against -0.00025598, -0.00022447, -0.00028003 at tt, slow and fast
- corestart.vcore_v (ramp=0.001) at fs_85_2v0_rchigh: 0.48956 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- corestart.vcore_v (ramp=1e-05) at fs_85_2v0_rchigh: 0.48956 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- coreloop.vcore_v at fs_85_2v0_rchigh: 0.48956 against 0.47168, 0.47447, 0.47365 at tt, slow and fast
- trim.vref_code0_v at fs_85_2v0_rchigh: 0.83632 against 0.80581, 0.81033, 0.80949 at tt, slow and fast
- trim.vref_code32_v at fs_85_2v0_rchigh: 0.93869 against 0.90457, 0.91019, 0.90818 at tt, slow and fast
- trim.vref_code63_v at fs_85_2v0_rchigh: 1.0649 against 1.0264, 1.0336, 1.0298 at tt, slow and fast
- powerdown.idd_pd_ua at fs_85_2v0_rchigh: 0.089069 against 0.00029809, 0.00015957, 0.027435 at tt, slow and fast
- powerdown.vref_pd_mv at fs_85_2v0_rchigh: 0.1181 against 0.00029596, 0.0001612, 0.032228 at tt, slow and fast

## VREF at 27 C

VCORE adds a PTAT share, the VGS difference of the subthreshold pair over a resistor ratio, to a CTAT share, the VGS of one subthreshold nfet_01v8 over R3. The CTAT share is an absolute VGS and follows the nfet_01v8 threshold, while pfet_01v8_lvt mirrors set how much of each share reaches R4, so VCORE also follows the pfet_01v8_lvt threshold. In the ss and ff corners both thresholds move the same way and the two effects largely cancel. The skewed corners move them apart (in the kit's fs corner the nfet_01v8 threshold rises by about 27 mV while the pfet_01v8_lvt threshold falls by about 155 mV), so the effects add there and the untrimmed VREF moves furthest. The absolute trim (VTRIM) must bring every corner back to 0.9 V.

The table gives the tc bench's VREF at 27 C at the untrimmed code 100000 and, where the rows run them, at codes 0 and 63. VREF at 27 C lies from 0.9033 to 0.9033 V at fast, from 0.8777 to 0.9033 V at ff, from 0.9343 to 0.9599 V at fs, from 0.8520 to 0.8791 V at sf, from 0.9079 to 0.9079 V at slow, from 0.9079 to 0.9349 V at ss, from 0.9046 to 0.9046 V at tt.

| Corner | Process | VREF at 27 C (V) | From 0.9 V (mV) | From 0.9 V (%) | Code 0 (V) | Code 63 (V) | 0.9 V within the trim |
|---|---|---|---|---|---|---|---|
| tt | tt | 0.90458 | +4.6 | +0.51 | 0.80581 | 1.0264 | yes |
| slow | slow | 0.90791 | +7.9 | +0.88 | 0.80836 | 1.0309 | yes |
| fast | fast | 0.90335 | +3.3 | +0.37 | 0.80511 | 1.0244 | yes |
| ss_m40_2v0 | ss | 0.90897 | +9.0 | +1.00 | 0.80929 | 1.0321 | yes |
| ff_85_1v6 | ff | 0.90248 | +2.5 | +0.28 | 0.80435 | 1.0234 | yes |
| ss_85_1v6 | ss | 0.90791 | +7.9 | +0.88 | 0.80836 | 1.0309 | yes |
| ss_85_2v0 | ss | 0.90897 | +9.0 | +1.00 | 0.80929 | 1.0321 | yes |
| ff_m40_1v6 | ff | 0.90248 | +2.5 | +0.28 | 0.80435 | 1.0234 | yes |
| ff_m40_2v0 | ff | 0.90335 | +3.3 | +0.37 | 0.80511 | 1.0244 | yes |
| ss_m40_1v6_rclow | ss | 0.93396 | +34.0 | +3.77 | 0.83145 | 1.0606 | yes |
| ss_m40_2v0_rclow | ss | 0.93491 | +34.9 | +3.88 | 0.83229 | 1.0617 | yes |
| ff_85_1v6_rchigh | ff | 0.87772 | -22.3 | -2.48 | 0.78238 | 0.99517 | yes |
| ff_85_2v0_rchigh | ff | 0.87872 | -21.3 | -2.36 | 0.78325 | 0.99633 | yes |
| sf_m40_1v6_rclow | sf | 0.87807 | -21.9 | -2.44 | 0.78214 | 0.99645 | yes |
| sf_m40_2v0_rclow | sf | 0.87906 | -20.9 | -2.33 | 0.78301 | 0.99758 | yes |
| sf_85_1v6_rclow | sf | 0.87807 | -21.9 | -2.44 | 0.78214 | 0.99645 | yes |
| sf_85_2v0_rclow | sf | 0.87906 | -20.9 | -2.33 | 0.78301 | 0.99758 | yes |
| sf_m40_1v6_rchigh | sf | 0.85205 | -48.0 | -5.33 | 0.75906 | 0.96674 | yes |
| sf_m40_2v0_rchigh | sf | 0.85318 | -46.8 | -5.20 | 0.76006 | 0.96805 | yes |
| sf_85_1v6_rchigh | sf | 0.85205 | -48.0 | -5.33 | 0.75906 | 0.96674 | yes |
| sf_85_2v0_rchigh | sf | 0.85318 | -46.8 | -5.20 | 0.76006 | 0.96805 | yes |
| fs_m40_1v6_rclow | fs | 0.95907 | +59.1 | +6.56 | 0.85429 | 1.0884 | yes |
| fs_m40_2v0_rclow | fs | 0.95989 | +59.9 | +6.65 | 0.85501 | 1.0893 | yes |
| fs_85_1v6_rclow | fs | 0.95907 | +59.1 | +6.56 | 0.85429 | 1.0884 | yes |
| fs_85_2v0_rclow | fs | 0.95989 | +59.9 | +6.65 | 0.85501 | 1.0893 | yes |
| fs_m40_1v6_rchigh | fs | 0.93434 | +34.3 | +3.82 | 0.83237 | 1.0601 | yes |
| fs_m40_2v0_rchigh | fs | 0.93527 | +35.3 | +3.92 | 0.83319 | 1.0612 | yes |
| fs_85_1v6_rchigh | fs | 0.93434 | +34.3 | +3.82 | 0.83237 | 1.0601 | yes |
| fs_85_2v0_rchigh | fs | 0.93527 | +35.3 | +3.92 | 0.83319 | 1.0612 | yes |

Corners where 0.9 V lies outside the VREF of codes 0 and 63:

None.

## Cases

### loop at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 81.061 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 3.0035e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 62.236 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52194 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 67.883 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.84545 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 52.788 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 67.894 | 68.294 | 68.728 | 67.191 | none | no |
| a0_db | 67.883 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vdd=1.6) | 80.207 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 2.6974e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 61.1 | 61.564 | 61.1 | 61.222 | none | no |
| beta (vdd=1.6) | 0.52194 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 66.747 | 67.211 | 66.747 | 66.868 | none | no |
| trip_v (vdd=1.6) | 0.66719 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 48.117 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 68.728 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 66.747 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 83.835 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 3.2375e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 64.182 | 63.974 | 63.268 | 64.301 | none | no |
| beta (vtrim=0) | 0.58632 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 68.819 | 68.616 | 67.905 | 68.948 | none | no |
| trip_v (vtrim=0) | 0.84545 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 52.77 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 67.88 | 68.291 | 68.714 | 67.185 | none | no |
| a0_db (vtrim=0) | 67.88 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vtrim=63) | 83.484 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.8471e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 59.678 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.45958 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 66.431 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.84545 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 52.815 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 67.911 | 68.293 | 68.733 | 67.192 | none | no |
| a0_db (vtrim=63) | 66.431 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 50.928 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 52.008 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 49.705 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.47393 | 0.47162 | 0.47335 | 0.47084 | none | no |
| vref_min | 0.90892 | 0.90451 | 0.90784 | 0.90302 | none | no |
| vref_max | 0.9114 | 0.90753 | 0.91025 | 0.90818 | none | no |
| tc_ppm | 21.806 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.90897 | 0.90458 | 0.90791 | 0.90335 | none | no |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.47393 | 0.47162 | 0.47335 | 0.47084 | none | no |
| vref_min (vtrim=0) | 0.80924 | 0.80574 | 0.80829 | 0.8048 | none | no |
| vref_max (vtrim=0) | 0.8114 | 0.8085 | 0.81052 | 0.80949 | none | no |
| tc_ppm (vtrim=0) | 21.321 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.80929 | 0.80581 | 0.80836 | 0.80511 | none | no |
| tc_shift_ppm (vtrim=0) | 0.48511 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.47393 | 0.47162 | 0.47335 | 0.47084 | none | no |
| vref_min (vtrim=63) | 1.032 | 1.0264 | 1.0308 | 1.0241 | none | no |
| vref_max (vtrim=63) | 1.0349 | 1.0299 | 1.0336 | 1.0298 | none | no |
| tc_ppm (vtrim=63) | 22.569 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0321 | 1.0264 | 1.0309 | 1.0244 | none | no |
| tc_shift_ppm (vtrim=63) | 0.76303 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 19.342 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 19.342 | 20.48 | 21.184 | 20.419 | none | no |
| trim_high_mv | 19.959 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.61391 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -19.03 | -20.154 | -20.843 | -20.097 | none | no |
| offset_code63_mv | 19.646 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 19.311 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 19.311 | 20.449 | 21.15 | 20.388 | none | no |
| trim_high_mv (vtrim=0) | 20.008 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.61419 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -19 | -20.123 | -20.808 | -20.067 | none | no |
| offset_code63_mv (vtrim=0) | 19.694 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 19.384 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 19.384 | 20.522 | 21.233 | 20.459 | none | no |
| trim_high_mv (vtrim=63) | 19.889 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.61348 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -19.073 | -20.197 | -20.892 | -20.137 | none | no |
| offset_code63_mv (vtrim=63) | 19.576 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.4545e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.84545 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | -0.00017405 | -0.00025598 | -0.00022447 | -0.00028003 | none | no |
| shift_high | 0.0013295 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | -7.4921e-09 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 1.3766 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 1.4673 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 1.4673 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.47512 | 0.47168 | 0.47447 | 0.47365 | none | no |
| start_us (ramp=1e-05) | 10.012 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.47512 | 0.47168 | 0.47447 | 0.47365 | none | no |

### coreloop at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 85.854 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.7547e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 43.961 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.47512 | 0.47168 | 0.47447 | 0.47365 | none | no |

### trim at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34407 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43725 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.973 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.556 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.81139 | 0.80581 | 0.81033 | 0.80949 | none | no |
| vref_code32_v | 0.91139 | 0.90457 | 0.91019 | 0.90818 | none | no |
| vref_code63_v | 1.035 | 1.0264 | 1.0336 | 1.0298 | none | no |

### powerdown at ss_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.00019597 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | no |
| vref_pd_mv | 0.00014321 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | no |
| sleep_release_us | 1.7858 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.785 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.023311 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | 0.023311 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 29.234 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 67.476 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 3.1767e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 61.222 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52199 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 66.868 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.75321 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 57.336 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 65.354 | 68.294 | 68.728 | 67.191 | none | no |
| a0_db | 65.354 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vdd=1.6) | 67.476 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 3.1767e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 61.222 | 61.564 | 61.1 | 61.222 | none | no |
| beta (vdd=1.6) | 0.52199 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 66.868 | 67.211 | 66.747 | 66.868 | none | no |
| trip_v (vdd=1.6) | 0.75321 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 57.336 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 65.354 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 65.354 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 68.328 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 3.3784e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 62.812 | 63.974 | 63.268 | 64.301 | none | no |
| beta (vtrim=0) | 0.58568 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 67.459 | 68.616 | 67.905 | 68.948 | none | no |
| trip_v (vtrim=0) | 0.75321 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 57.319 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 65.37 | 68.291 | 68.714 | 67.185 | none | no |
| a0_db (vtrim=0) | 65.37 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vtrim=63) | 69.622 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 3.0223e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 59.096 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.46031 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 65.835 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.75321 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 57.361 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 65.338 | 68.293 | 68.733 | 67.192 | none | no |
| a0_db (vtrim=63) | 65.338 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 52.707 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 53.887 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 51.327 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.47035 | 0.47162 | 0.47335 | 0.47084 | none | no |
| vref_min | 0.90214 | 0.90451 | 0.90784 | 0.90302 | none | no |
| vref_max | 0.90732 | 0.90753 | 0.91025 | 0.90818 | none | no |
| tc_ppm | 45.862 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.90248 | 0.90458 | 0.90791 | 0.90335 | none | no |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.47035 | 0.47162 | 0.47335 | 0.47084 | none | no |
| vref_min (vtrim=0) | 0.80402 | 0.80574 | 0.80829 | 0.8048 | none | no |
| vref_max (vtrim=0) | 0.80873 | 0.8085 | 0.81052 | 0.80949 | none | no |
| tc_ppm (vtrim=0) | 46.832 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.80435 | 0.80581 | 0.80836 | 0.80511 | none | no |
| tc_shift_ppm (vtrim=0) | 0.97018 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.47035 | 0.47162 | 0.47335 | 0.47084 | none | no |
| vref_min (vtrim=63) | 1.0231 | 1.0264 | 1.0308 | 1.0241 | none | no |
| vref_max (vtrim=63) | 1.0288 | 1.0299 | 1.0336 | 1.0298 | none | no |
| tc_ppm (vtrim=63) | 44.565 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0234 | 1.0264 | 1.0309 | 1.0244 | none | no |
| tc_shift_ppm (vtrim=63) | 1.2965 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 21.775 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 21.775 | 20.48 | 21.184 | 20.419 | none | no |
| trim_high_mv | 21.913 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.68256 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -21.432 | -20.154 | -20.843 | -20.097 | none | no |
| offset_code63_mv | 21.569 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 21.739 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 21.739 | 20.449 | 21.15 | 20.388 | none | no |
| trim_high_mv (vtrim=0) | 21.965 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.6828 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -21.396 | -20.123 | -20.808 | -20.067 | none | no |
| offset_code63_mv (vtrim=0) | 21.62 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 21.823 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 21.823 | 20.522 | 21.233 | 20.459 | none | no |
| trim_high_mv (vtrim=63) | 21.842 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.68219 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -21.48 | -20.197 | -20.892 | -20.137 | none | no |
| offset_code63_mv (vtrim=63) | 21.498 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 9.4151e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.75321 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | -0.00031929 | -0.00025598 | -0.00022447 | -0.00028003 | none | no |
| shift_high | 0.0010647 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | -2.2125e-09 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 0.78528 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 0.65542 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 0.78528 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.4732 | 0.47168 | 0.47447 | 0.47365 | none | no |
| start_us (ramp=1e-05) | 5.5125 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.4732 | 0.47168 | 0.47447 | 0.47365 | none | no |

### coreloop at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 83.306 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 8.6018e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 44.233 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.4732 | 0.47168 | 0.47447 | 0.47365 | none | no |

### trim at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34071 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43182 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.866 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.387 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.80873 | 0.80581 | 0.81033 | 0.80949 | none | no |
| vref_code32_v | 0.90732 | 0.90457 | 0.91019 | 0.90818 | none | no |
| vref_code63_v | 1.0288 | 1.0264 | 1.0336 | 1.0298 | none | no |

### powerdown at ff_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.026432 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | no |
| vref_pd_mv | 0.038635 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | no |
| sleep_release_us | 1.7859 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.786 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.29683 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | 0.29683 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 40.215 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 70.826 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.301e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 58.587 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52195 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 64.234 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.72615 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 47.908 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 62.277 | 68.294 | 68.728 | 67.191 | none | yes, 3.2 spreads outside |
| a0_db | 62.277 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | yes, 4.2 spreads outside |
| pm_deg (vdd=1.6) | 70.826 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 2.301e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 58.587 | 61.564 | 61.1 | 61.222 | none | yes, 5.4 spreads outside |
| beta (vdd=1.6) | 0.52195 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 64.234 | 67.211 | 66.747 | 66.868 | none | yes, 5.4 spreads outside |
| trip_v (vdd=1.6) | 0.72615 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 47.908 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 62.277 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 62.277 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 73.736 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 2.4801e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 60.892 | 63.974 | 63.268 | 64.301 | none | yes, 2.3 spreads outside |
| beta (vtrim=0) | 0.58623 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 65.531 | 68.616 | 67.905 | 68.948 | none | yes, 2.3 spreads outside |
| trip_v (vtrim=0) | 0.72615 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 47.883 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 62.262 | 68.291 | 68.714 | 67.185 | none | yes, 3.2 spreads outside |
| a0_db (vtrim=0) | 62.262 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 4.5 spreads outside |
| pm_deg (vtrim=63) | 70.794 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.1495e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 55.314 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.45967 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 62.065 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.72615 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 47.95 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 62.29 | 68.293 | 68.733 | 67.192 | none | yes, 3.2 spreads outside |
| a0_db (vtrim=63) | 62.065 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 51.567 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 52.71 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 50.187 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.47335 | 0.47162 | 0.47335 | 0.47084 | none | no |
| vref_min | 0.90784 | 0.90451 | 0.90784 | 0.90302 | none | no |
| vref_max | 0.91025 | 0.90753 | 0.91025 | 0.90818 | none | no |
| tc_ppm | 21.242 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.90791 | 0.90458 | 0.90791 | 0.90335 | none | no |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.47335 | 0.47162 | 0.47335 | 0.47084 | none | no |
| vref_min (vtrim=0) | 0.80829 | 0.80574 | 0.80829 | 0.8048 | none | no |
| vref_max (vtrim=0) | 0.81052 | 0.8085 | 0.81052 | 0.80949 | none | no |
| tc_ppm (vtrim=0) | 22.082 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.80836 | 0.80581 | 0.80836 | 0.80511 | none | no |
| tc_shift_ppm (vtrim=0) | 0.84003 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.47335 | 0.47162 | 0.47335 | 0.47084 | none | no |
| vref_min (vtrim=63) | 1.0308 | 1.0264 | 1.0308 | 1.0241 | none | no |
| vref_max (vtrim=63) | 1.0336 | 1.0299 | 1.0336 | 1.0298 | none | no |
| tc_ppm (vtrim=63) | 21.459 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0309 | 1.0264 | 1.0309 | 1.0244 | none | no |
| tc_shift_ppm (vtrim=63) | 0.21712 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 20.213 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 20.213 | 20.48 | 21.184 | 20.419 | none | no |
| trim_high_mv | 20.302 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.63298 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -19.895 | -20.154 | -20.843 | -20.097 | none | no |
| offset_code63_mv | 19.982 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 20.167 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 20.167 | 20.449 | 21.15 | 20.388 | none | no |
| trim_high_mv (vtrim=0) | 20.373 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.63336 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -19.849 | -20.123 | -20.808 | -20.067 | none | no |
| offset_code63_mv (vtrim=0) | 20.053 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 20.192 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 20.281 | 20.522 | 21.233 | 20.459 | none | no |
| trim_high_mv (vtrim=63) | 20.192 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.63232 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -19.963 | -20.197 | -20.892 | -20.137 | none | no |
| offset_code63_mv (vtrim=63) | 19.873 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 9.0769e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.72615 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | -0.0005032 | -0.00025598 | -0.00022447 | -0.00028003 | none | yes, 4.0 spreads outside |
| shift_high | 0.0011543 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | -2.0905e-09 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 1.3888 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 1.2366 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 1.3888 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.47471 | 0.47168 | 0.47447 | 0.47365 | none | no |
| start_us (ramp=1e-05) | 9.5125 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.47471 | 0.47168 | 0.47447 | 0.47365 | none | no |

### coreloop at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.75 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.2973e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 43.754 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.47471 | 0.47168 | 0.47447 | 0.47365 | none | no |

### trim at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34357 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43624 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.956 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.526 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.81052 | 0.80581 | 0.81033 | 0.80949 | none | no |
| vref_code32_v | 0.91025 | 0.90457 | 0.91019 | 0.90818 | none | no |
| vref_code63_v | 1.0334 | 1.0264 | 1.0336 | 1.0298 | none | no |

### powerdown at ss_85_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.00093158 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | no |
| vref_pd_mv | 0.0014819 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | no |
| sleep_release_us | 1.7858 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.786 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.29129 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | 0.29129 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 30.321 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 71.279 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.473e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 59.804 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52195 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 65.451 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.89074 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 50.911 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 60.879 | 68.294 | 68.728 | 67.191 | none | yes, 4.1 spreads outside |
| a0_db | 60.879 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | yes, 5.5 spreads outside |
| pm_deg (vdd=1.6) | 70.826 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 2.301e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 58.587 | 61.564 | 61.1 | 61.222 | none | yes, 5.4 spreads outside |
| beta (vdd=1.6) | 0.52195 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 64.234 | 67.211 | 66.747 | 66.868 | none | yes, 5.4 spreads outside |
| trip_v (vdd=1.6) | 0.72615 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 47.908 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 62.277 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 62.277 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 74.016 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 2.6597e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 61.936 | 63.974 | 63.268 | 64.301 | none | no |
| beta (vtrim=0) | 0.58623 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 66.574 | 68.616 | 67.905 | 68.948 | none | no |
| trip_v (vtrim=0) | 0.89074 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 50.888 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 60.864 | 68.291 | 68.714 | 67.185 | none | yes, 4.1 spreads outside |
| a0_db (vtrim=0) | 60.864 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 5.7 spreads outside |
| pm_deg (vtrim=63) | 72.424 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.3246e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 56.92 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.45967 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 63.671 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.89074 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 50.946 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 60.898 | 68.293 | 68.733 | 67.192 | none | yes, 4.1 spreads outside |
| a0_db (vtrim=63) | 60.898 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 52.362 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 53.469 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 51.09 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.47393 | 0.47162 | 0.47335 | 0.47084 | none | no |
| vref_min | 0.90892 | 0.90451 | 0.90784 | 0.90302 | none | no |
| vref_max | 0.9114 | 0.90753 | 0.91025 | 0.90818 | none | no |
| tc_ppm | 21.806 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.90897 | 0.90458 | 0.90791 | 0.90335 | none | no |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.47393 | 0.47162 | 0.47335 | 0.47084 | none | no |
| vref_min (vtrim=0) | 0.80924 | 0.80574 | 0.80829 | 0.8048 | none | no |
| vref_max (vtrim=0) | 0.8114 | 0.8085 | 0.81052 | 0.80949 | none | no |
| tc_ppm (vtrim=0) | 21.321 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.80929 | 0.80581 | 0.80836 | 0.80511 | none | no |
| tc_shift_ppm (vtrim=0) | 0.48511 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.47393 | 0.47162 | 0.47335 | 0.47084 | none | no |
| vref_min (vtrim=63) | 1.032 | 1.0264 | 1.0308 | 1.0241 | none | no |
| vref_max (vtrim=63) | 1.0349 | 1.0299 | 1.0336 | 1.0298 | none | no |
| tc_ppm (vtrim=63) | 22.569 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0321 | 1.0264 | 1.0309 | 1.0244 | none | no |
| tc_shift_ppm (vtrim=63) | 0.76303 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 19.041 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 19.041 | 20.48 | 21.184 | 20.419 | none | no |
| trim_high_mv | 19.136 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.59646 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -18.742 | -20.154 | -20.843 | -20.097 | none | no |
| offset_code63_mv | 18.836 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 19.001 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 19.001 | 20.449 | 21.15 | 20.388 | none | no |
| trim_high_mv (vtrim=0) | 19.197 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.59678 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -18.701 | -20.123 | -20.808 | -20.067 | none | no |
| offset_code63_mv (vtrim=0) | 18.896 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 19.046 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 19.1 | 20.522 | 21.233 | 20.459 | none | no |
| trim_high_mv (vtrim=63) | 19.046 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.59596 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -18.8 | -20.197 | -20.892 | -20.137 | none | no |
| offset_code63_mv (vtrim=63) | 18.745 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.9074e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.89074 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | -0.0004561 | -0.00025598 | -0.00022447 | -0.00028003 | none | yes, 3.2 spreads outside |
| shift_high | 0.0011034 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | -4.1199e-10 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 0.93432 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 1.57 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 1.57 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.47523 | 0.47168 | 0.47447 | 0.47365 | none | no |
| start_us (ramp=1e-05) | 6.8375 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.47523 | 0.47168 | 0.47447 | 0.47365 | none | no |

### coreloop at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.665 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.3477e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 43.938 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.47523 | 0.47168 | 0.47447 | 0.47365 | none | no |

### trim at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.3436 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43637 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.958 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.529 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.8114 | 0.80581 | 0.81033 | 0.80949 | none | no |
| vref_code32_v | 0.91125 | 0.90457 | 0.91019 | 0.90818 | none | no |
| vref_code63_v | 1.0345 | 1.0264 | 1.0336 | 1.0298 | none | no |

### powerdown at ss_85_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.0010063 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | no |
| vref_pd_mv | 0.0012435 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | no |
| sleep_release_us | 1.7855 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.785 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.26302 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | 0.26302 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 31.371 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 75.183 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 3.77e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 64.417 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52199 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 70.064 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.69569 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 59.421 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 70.386 | 68.294 | 68.728 | 67.191 | none | no |
| a0_db | 70.064 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | yes, 2.1 spreads outside |
| pm_deg (vdd=1.6) | 75.183 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 3.77e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 64.417 | 61.564 | 61.1 | 61.222 | none | yes, 6.1 spreads outside |
| beta (vdd=1.6) | 0.52199 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 70.064 | 67.211 | 66.747 | 66.868 | none | yes, 6.1 spreads outside |
| trip_v (vdd=1.6) | 0.69569 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 59.421 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 70.386 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 70.064 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 76.508 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 4.0202e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 66.016 | 63.974 | 63.268 | 64.301 | none | no |
| beta (vtrim=0) | 0.58577 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 70.661 | 68.616 | 67.905 | 68.948 | none | no |
| trip_v (vtrim=0) | 0.69569 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 59.406 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 70.397 | 68.291 | 68.714 | 67.185 | none | no |
| a0_db (vtrim=0) | 70.397 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vtrim=63) | 77.583 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 3.5899e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 62.372 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.46021 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 69.113 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.69569 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 59.44 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 70.371 | 68.293 | 68.733 | 67.192 | none | no |
| a0_db (vtrim=63) | 69.113 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 51.72 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 52.768 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 50.536 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.47035 | 0.47162 | 0.47335 | 0.47084 | none | no |
| vref_min | 0.90214 | 0.90451 | 0.90784 | 0.90302 | none | no |
| vref_max | 0.90732 | 0.90753 | 0.91025 | 0.90818 | none | no |
| tc_ppm | 45.862 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.90248 | 0.90458 | 0.90791 | 0.90335 | none | no |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.47035 | 0.47162 | 0.47335 | 0.47084 | none | no |
| vref_min (vtrim=0) | 0.80402 | 0.80574 | 0.80829 | 0.8048 | none | no |
| vref_max (vtrim=0) | 0.80873 | 0.8085 | 0.81052 | 0.80949 | none | no |
| tc_ppm (vtrim=0) | 46.832 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.80435 | 0.80581 | 0.80836 | 0.80511 | none | no |
| tc_shift_ppm (vtrim=0) | 0.97018 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.47035 | 0.47162 | 0.47335 | 0.47084 | none | no |
| vref_min (vtrim=63) | 1.0231 | 1.0264 | 1.0308 | 1.0241 | none | no |
| vref_max (vtrim=63) | 1.0288 | 1.0299 | 1.0336 | 1.0298 | none | no |
| tc_ppm (vtrim=63) | 44.565 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0234 | 1.0264 | 1.0309 | 1.0244 | none | no |
| tc_shift_ppm (vtrim=63) | 1.2965 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 22.043 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 22.043 | 20.48 | 21.184 | 20.419 | none | no |
| trim_high_mv | 22.77 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.70004 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -21.689 | -20.154 | -20.843 | -20.097 | none | no |
| offset_code63_mv | 22.413 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 22.019 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 22.019 | 20.449 | 21.15 | 20.388 | none | no |
| trim_high_mv (vtrim=0) | 22.808 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.70026 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -21.666 | -20.123 | -20.808 | -20.067 | none | no |
| offset_code63_mv (vtrim=0) | 22.451 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 22.074 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 22.074 | 20.522 | 21.233 | 20.459 | none | no |
| trim_high_mv (vtrim=63) | 22.718 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.69972 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -21.721 | -20.197 | -20.892 | -20.137 | none | no |
| offset_code63_mv (vtrim=63) | 22.361 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.6962e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.69569 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | -2.0813e-05 | -0.00025598 | -0.00022447 | -0.00028003 | none | yes, 3.7 spreads outside |
| shift_high | 0.0013143 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | -1.0208e-08 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 1.0903 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 0.61023 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 1.0903 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.47163 | 0.47168 | 0.47447 | 0.47365 | none | no |
| start_us (ramp=1e-05) | 9.5375 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.47163 | 0.47168 | 0.47447 | 0.47365 | none | no |

### coreloop at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.645 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 9.2445e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 44.129 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.47163 | 0.47168 | 0.47447 | 0.47365 | none | no |

### trim at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34121 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.4327 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.882 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.414 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.80631 | 0.80581 | 0.81033 | 0.80949 | none | no |
| vref_code32_v | 0.90477 | 0.90457 | 0.91019 | 0.90818 | none | no |
| vref_code63_v | 1.0261 | 1.0264 | 1.0336 | 1.0298 | none | no |

### powerdown at ff_m40_1v6

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.00016439 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | no |
| vref_pd_mv | 0.00010797 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | no |
| sleep_release_us | 1.7856 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.786 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.032697 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | 0.032697 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 36.942 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 76.23 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 4.1935e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 65.495 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52199 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 71.142 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.85876 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 65.259 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 71.017 | 68.294 | 68.728 | 67.191 | none | no |
| a0_db | 71.017 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | yes, 3.0 spreads outside |
| pm_deg (vdd=1.6) | 75.183 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 3.77e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 64.417 | 61.564 | 61.1 | 61.222 | none | yes, 6.1 spreads outside |
| beta (vdd=1.6) | 0.52199 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 70.064 | 67.211 | 66.747 | 66.868 | none | yes, 6.1 spreads outside |
| trip_v (vdd=1.6) | 0.69569 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 59.421 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 70.386 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 70.064 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 77.64 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 4.4706e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 66.984 | 63.974 | 63.268 | 64.301 | none | yes, 2.6 spreads outside |
| beta (vtrim=0) | 0.58577 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 71.629 | 68.616 | 67.905 | 68.948 | none | yes, 2.6 spreads outside |
| trip_v (vtrim=0) | 0.85876 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 65.245 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 71.013 | 68.291 | 68.714 | 67.185 | none | no |
| a0_db (vtrim=0) | 71.013 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 2.5 spreads outside |
| pm_deg (vtrim=63) | 79.284 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 4.0003e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 63.668 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.46021 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 70.409 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.85876 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 65.277 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 71.018 | 68.293 | 68.733 | 67.192 | none | no |
| a0_db (vtrim=63) | 70.409 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 52.984 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 54.039 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 51.812 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.47084 | 0.47162 | 0.47335 | 0.47084 | none | no |
| vref_min | 0.90302 | 0.90451 | 0.90784 | 0.90302 | none | no |
| vref_max | 0.90818 | 0.90753 | 0.91025 | 0.90818 | none | no |
| tc_ppm | 45.639 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.90335 | 0.90458 | 0.90791 | 0.90335 | none | no |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.47084 | 0.47162 | 0.47335 | 0.47084 | none | no |
| vref_min (vtrim=0) | 0.8048 | 0.80574 | 0.80829 | 0.8048 | none | no |
| vref_max (vtrim=0) | 0.80949 | 0.8085 | 0.81052 | 0.80949 | none | no |
| tc_ppm (vtrim=0) | 46.538 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.80511 | 0.80581 | 0.80836 | 0.80511 | none | no |
| tc_shift_ppm (vtrim=0) | 0.89856 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.47084 | 0.47162 | 0.47335 | 0.47084 | none | no |
| vref_min (vtrim=63) | 1.0241 | 1.0264 | 1.0308 | 1.0241 | none | no |
| vref_max (vtrim=63) | 1.0298 | 1.0299 | 1.0336 | 1.0298 | none | no |
| tc_ppm (vtrim=63) | 44.409 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0244 | 1.0264 | 1.0309 | 1.0244 | none | no |
| tc_shift_ppm (vtrim=63) | 1.2299 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 20.099 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 20.099 | 20.48 | 21.184 | 20.419 | none | no |
| trim_high_mv | 20.759 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.63827 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -19.777 | -20.154 | -20.843 | -20.097 | none | no |
| offset_code63_mv | 20.434 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 20.078 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 20.078 | 20.449 | 21.15 | 20.388 | none | no |
| trim_high_mv (vtrim=0) | 20.792 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.63846 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -19.756 | -20.123 | -20.808 | -20.067 | none | no |
| offset_code63_mv (vtrim=0) | 20.467 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 20.127 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 20.127 | 20.522 | 21.233 | 20.459 | none | no |
| trim_high_mv (vtrim=63) | 20.715 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.63802 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -19.805 | -20.197 | -20.892 | -20.137 | none | no |
| offset_code63_mv (vtrim=63) | 20.39 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.5876e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.85876 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | -9.2103e-07 | -0.00025598 | -0.00022447 | -0.00028003 | none | yes, 4.0 spreads outside |
| shift_high | 0.0012145 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | -9.3842e-09 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 0.79038 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 0.76117 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 0.79038 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.47216 | 0.47168 | 0.47447 | 0.47365 | none | no |
| start_us (ramp=1e-05) | 5.9375 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.47216 | 0.47168 | 0.47447 | 0.47365 | none | no |

### coreloop at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.574 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 9.3726e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 44.434 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.47216 | 0.47168 | 0.47447 | 0.47365 | none | no |

### trim at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34123 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43274 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.883 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.416 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.80714 | 0.80581 | 0.81033 | 0.80949 | none | no |
| vref_code32_v | 0.90571 | 0.90457 | 0.91019 | 0.90818 | none | no |
| vref_code63_v | 1.0272 | 1.0264 | 1.0336 | 1.0298 | none | no |

### powerdown at ff_m40_2v0

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.00021324 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | no |
| vref_pd_mv | 0.00014307 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | no |
| sleep_release_us | 1.7857 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.785 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.021387 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | 0.021387 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 38.588 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 77.774 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 4.006e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 65.28 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52195 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 70.927 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.66714 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 61.394 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 71.931 | 68.294 | 68.728 | 67.191 | none | yes, 2.1 spreads outside |
| a0_db | 70.927 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | yes, 2.9 spreads outside |
| pm_deg (vdd=1.6) | 77.774 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 4.006e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 65.28 | 61.564 | 61.1 | 61.222 | none | yes, 8.0 spreads outside |
| beta (vdd=1.6) | 0.52195 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 70.927 | 67.211 | 66.747 | 66.868 | none | yes, 8.0 spreads outside |
| trip_v (vdd=1.6) | 0.66714 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 61.394 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 71.931 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 70.927 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | yes, 2.0 spreads outside |
| pm_deg (vtrim=0) | 81.527 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 4.3184e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 66.948 | 63.974 | 63.268 | 64.301 | none | yes, 2.6 spreads outside |
| beta (vtrim=0) | 0.58638 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 71.584 | 68.616 | 67.905 | 68.948 | none | yes, 2.5 spreads outside |
| trip_v (vtrim=0) | 0.66714 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 61.38 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 71.929 | 68.291 | 68.714 | 67.185 | none | yes, 2.1 spreads outside |
| a0_db (vtrim=0) | 71.584 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 3.0 spreads outside |
| pm_deg (vtrim=63) | 79.796 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 3.8178e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 63.123 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.45953 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 69.877 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.66714 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 61.413 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 71.93 | 68.293 | 68.733 | 67.192 | none | yes, 2.1 spreads outside |
| a0_db (vtrim=63) | 69.877 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 49.991 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 50.955 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 48.916 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.48591 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.0 spreads outside |
| vref_min | 0.93219 | 0.90451 | 0.90784 | 0.90302 | none | yes, 5.1 spreads outside |
| vref_max | 0.93997 | 0.90753 | 0.91025 | 0.90818 | none | yes, 10.9 spreads outside |
| tc_ppm | 66.593 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.93396 | 0.90458 | 0.90791 | 0.90335 | none | yes, 5.7 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.48591 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.0 spreads outside |
| vref_min (vtrim=0) | 0.82982 | 0.80574 | 0.80829 | 0.8048 | none | yes, 6.2 spreads outside |
| vref_max (vtrim=0) | 0.83687 | 0.8085 | 0.81052 | 0.80949 | none | yes, 13.0 spreads outside |
| tc_ppm (vtrim=0) | 67.784 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.83145 | 0.80581 | 0.80836 | 0.80511 | none | yes, 7.1 spreads outside |
| tc_shift_ppm (vtrim=0) | 1.1912 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.48591 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.0 spreads outside |
| vref_min (vtrim=63) | 1.0587 | 1.0264 | 1.0308 | 1.0241 | none | yes, 4.2 spreads outside |
| vref_max (vtrim=63) | 1.0673 | 1.0299 | 1.0336 | 1.0298 | none | yes, 8.9 spreads outside |
| tc_ppm (vtrim=63) | 64.988 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0606 | 1.0264 | 1.0309 | 1.0244 | none | yes, 4.6 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.6051 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 22.534 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 22.534 | 20.48 | 21.184 | 20.419 | none | no |
| trim_high_mv | 23.369 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.71703 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -22.171 | -20.154 | -20.843 | -20.097 | none | no |
| offset_code63_mv | 23.001 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 22.511 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 22.511 | 20.449 | 21.15 | 20.388 | none | no |
| trim_high_mv (vtrim=0) | 23.405 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.71722 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -22.148 | -20.123 | -20.808 | -20.067 | none | no |
| offset_code63_mv (vtrim=0) | 23.037 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 22.565 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 22.565 | 20.522 | 21.233 | 20.459 | none | no |
| trim_high_mv (vtrim=63) | 23.32 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.71674 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -22.202 | -20.197 | -20.892 | -20.137 | none | no |
| offset_code63_mv (vtrim=63) | 22.952 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.3393e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.66714 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | 2.7533e-05 | -0.00025598 | -0.00022447 | -0.00028003 | none | yes, 4.5 spreads outside |
| shift_high | 0.0013196 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | -1.1398e-08 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 1.2764 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 1.0779 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 1.2764 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.48614 | 0.47168 | 0.47447 | 0.47365 | none | yes, 4.2 spreads outside |
| start_us (ramp=1e-05) | 10.037 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.48614 | 0.47168 | 0.47447 | 0.47365 | none | yes, 4.2 spreads outside |

### coreloop at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.832 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 9.4434e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 43.809 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.48614 | 0.47168 | 0.47447 | 0.47365 | none | yes, 4.2 spreads outside |

### trim at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34441 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43785 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.983 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.574 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.83024 | 0.80581 | 0.81033 | 0.80949 | none | yes, 4.4 spreads outside |
| vref_code32_v | 0.93268 | 0.90457 | 0.91019 | 0.90818 | none | yes, 4.0 spreads outside |
| vref_code63_v | 1.0593 | 1.0264 | 1.0336 | 1.0298 | none | yes, 3.6 spreads outside |

### powerdown at ss_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.00016307 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | no |
| vref_pd_mv | 0.00012205 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | no |
| sleep_release_us | 1.7868 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.786 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.003189 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | 0.003189 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 37.739 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 78.15 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 4.4529e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 65.916 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52195 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 71.563 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.84541 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 67.69 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 71.847 | 68.294 | 68.728 | 67.191 | none | yes, 2.0 spreads outside |
| a0_db | 71.563 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | yes, 3.5 spreads outside |
| pm_deg (vdd=1.6) | 77.774 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 4.006e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 65.28 | 61.564 | 61.1 | 61.222 | none | yes, 8.0 spreads outside |
| beta (vdd=1.6) | 0.52195 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 70.927 | 67.211 | 66.747 | 66.868 | none | yes, 8.0 spreads outside |
| trip_v (vdd=1.6) | 0.66714 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 61.394 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 71.931 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 70.927 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | yes, 2.0 spreads outside |
| pm_deg (vtrim=0) | 79.724 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 4.7679e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 67.431 | 63.974 | 63.268 | 64.301 | none | yes, 3.0 spreads outside |
| beta (vtrim=0) | 0.58638 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 72.067 | 68.616 | 67.905 | 68.948 | none | yes, 3.0 spreads outside |
| trip_v (vtrim=0) | 0.84541 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 67.677 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 71.842 | 68.291 | 68.714 | 67.185 | none | yes, 2.0 spreads outside |
| a0_db (vtrim=0) | 71.842 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 3.2 spreads outside |
| pm_deg (vtrim=63) | 81.536 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 4.2534e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 64.055 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.45953 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 70.809 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.84541 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 67.708 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 71.851 | 68.293 | 68.733 | 67.192 | none | yes, 2.0 spreads outside |
| a0_db (vtrim=63) | 70.809 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 51.946 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 52.998 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 50.778 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.48648 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.2 spreads outside |
| vref_min | 0.93322 | 0.90451 | 0.90784 | 0.90302 | none | yes, 5.3 spreads outside |
| vref_max | 0.94086 | 0.90753 | 0.91025 | 0.90818 | none | yes, 11.3 spreads outside |
| tc_ppm | 65.344 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.93491 | 0.90458 | 0.90791 | 0.90335 | none | yes, 5.9 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.48648 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.2 spreads outside |
| vref_min (vtrim=0) | 0.83074 | 0.80574 | 0.80829 | 0.8048 | none | yes, 6.4 spreads outside |
| vref_max (vtrim=0) | 0.83766 | 0.8085 | 0.81052 | 0.80949 | none | yes, 13.4 spreads outside |
| tc_ppm (vtrim=0) | 66.506 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.83229 | 0.80581 | 0.80836 | 0.80511 | none | yes, 7.4 spreads outside |
| tc_shift_ppm (vtrim=0) | 1.1618 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.48648 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.2 spreads outside |
| vref_min (vtrim=63) | 1.0599 | 1.0264 | 1.0308 | 1.0241 | none | yes, 4.3 spreads outside |
| vref_max (vtrim=63) | 1.0683 | 1.0299 | 1.0336 | 1.0298 | none | yes, 9.1 spreads outside |
| tc_ppm (vtrim=63) | 63.838 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0617 | 1.0264 | 1.0309 | 1.0244 | none | yes, 4.7 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.5057 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 20.5 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 20.5 | 20.48 | 21.184 | 20.419 | none | no |
| trim_high_mv | 21.217 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.65166 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -20.17 | -20.154 | -20.843 | -20.097 | none | no |
| offset_code63_mv | 20.884 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 20.479 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 20.479 | 20.449 | 21.15 | 20.388 | none | no |
| trim_high_mv (vtrim=0) | 21.25 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.65185 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -20.149 | -20.123 | -20.808 | -20.067 | none | no |
| offset_code63_mv (vtrim=0) | 20.917 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 20.528 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 20.528 | 20.522 | 21.233 | 20.459 | none | no |
| trim_high_mv (vtrim=63) | 21.172 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.65141 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -20.198 | -20.197 | -20.892 | -20.137 | none | no |
| offset_code63_mv (vtrim=63) | 20.84 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.4541e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.84541 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | 5.4254e-05 | -0.00025598 | -0.00022447 | -0.00028003 | none | yes, 5.0 spreads outside |
| shift_high | 0.0012259 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | -1.1032e-08 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 0.92444 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 1.1617 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 1.1617 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.48673 | 0.47168 | 0.47447 | 0.47365 | none | yes, 4.4 spreads outside |
| start_us (ramp=1e-05) | 6.7375 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.48673 | 0.47168 | 0.47447 | 0.47365 | none | yes, 4.4 spreads outside |

### coreloop at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.73 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 9.5993e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 44.343 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.48673 | 0.47168 | 0.47447 | 0.47365 | none | yes, 4.4 spreads outside |

### trim at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34442 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43788 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.984 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.575 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.8312 | 0.80581 | 0.81033 | 0.80949 | none | yes, 4.6 spreads outside |
| vref_code32_v | 0.93376 | 0.90457 | 0.91019 | 0.90818 | none | yes, 4.2 spreads outside |
| vref_code63_v | 1.0605 | 1.0264 | 1.0336 | 1.0298 | none | yes, 3.7 spreads outside |

### powerdown at ss_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.00020184 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | no |
| vref_pd_mv | 0.00011342 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | no |
| sleep_release_us | 1.7858 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.785 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.0015552 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | -0.0015552 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 39.565 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 69.173 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.1806e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 57.322 | 62.168 | 61.1 | 62.772 | none | yes, 2.3 spreads outside |
| beta | 0.52199 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 62.969 | 67.815 | 66.747 | 68.418 | none | yes, 2.3 spreads outside |
| trip_v | 0.75325 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 46.076 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 62.275 | 68.294 | 68.728 | 67.191 | none | yes, 3.2 spreads outside |
| a0_db | 62.275 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | yes, 4.2 spreads outside |
| pm_deg (vdd=1.6) | 69.173 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 2.1806e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 57.322 | 61.564 | 61.1 | 61.222 | none | yes, 8.1 spreads outside |
| beta (vdd=1.6) | 0.52199 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 62.969 | 67.211 | 66.747 | 66.868 | none | yes, 8.1 spreads outside |
| trip_v (vdd=1.6) | 0.75325 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 46.076 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 62.275 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 62.275 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 71.51 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 2.3413e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 59.465 | 63.974 | 63.268 | 64.301 | none | yes, 3.7 spreads outside |
| beta (vtrim=0) | 0.58562 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 64.112 | 68.616 | 67.905 | 68.948 | none | yes, 3.6 spreads outside |
| trip_v (vtrim=0) | 0.75325 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 46.05 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 62.282 | 68.291 | 68.714 | 67.185 | none | yes, 3.2 spreads outside |
| a0_db (vtrim=0) | 62.282 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 4.4 spreads outside |
| pm_deg (vtrim=63) | 69.465 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.0383e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 54.286 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.46035 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 61.024 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.75325 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 46.119 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 62.266 | 68.293 | 68.733 | 67.192 | none | yes, 3.2 spreads outside |
| a0_db (vtrim=63) | 61.024 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 51.663 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 52.888 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 50.195 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.45766 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.3 spreads outside |
| vref_min | 0.87749 | 0.90451 | 0.90784 | 0.90302 | none | yes, 5.3 spreads outside |
| vref_max | 0.88377 | 0.90753 | 0.91025 | 0.90818 | none | yes, 8.7 spreads outside |
| tc_ppm | 57.082 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.87772 | 0.90458 | 0.90791 | 0.90335 | none | yes, 5.6 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.45766 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.3 spreads outside |
| vref_min (vtrim=0) | 0.7822 | 0.80574 | 0.80829 | 0.8048 | none | yes, 6.5 spreads outside |
| vref_max (vtrim=0) | 0.7877 | 0.8085 | 0.81052 | 0.80949 | none | yes, 10.3 spreads outside |
| tc_ppm (vtrim=0) | 56.125 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.78238 | 0.80581 | 0.80836 | 0.80511 | none | yes, 7.0 spreads outside |
| tc_shift_ppm (vtrim=0) | 0.9572 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.45766 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.3 spreads outside |
| vref_min (vtrim=63) | 0.99488 | 1.0264 | 1.0308 | 1.0241 | none | yes, 4.4 spreads outside |
| vref_max (vtrim=63) | 1.0021 | 1.0299 | 1.0336 | 1.0298 | none | yes, 7.3 spreads outside |
| tc_ppm (vtrim=63) | 58.324 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 0.99517 | 1.0264 | 1.0309 | 1.0244 | none | yes, 4.5 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.2419 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 19.828 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 19.868 | 20.48 | 21.184 | 20.419 | none | no |
| trim_high_mv | 19.828 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.62019 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -19.557 | -20.154 | -20.843 | -20.097 | none | no |
| offset_code63_mv | 19.515 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 19.816 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 19.816 | 20.449 | 21.15 | 20.388 | none | no |
| trim_high_mv (vtrim=0) | 19.906 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.62059 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -19.504 | -20.123 | -20.808 | -20.067 | none | no |
| offset_code63_mv (vtrim=0) | 19.593 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 19.711 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 19.943 | 20.522 | 21.233 | 20.459 | none | no |
| trim_high_mv (vtrim=63) | 19.711 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.61952 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -19.631 | -20.197 | -20.892 | -20.137 | none | no |
| offset_code63_mv (vtrim=63) | 19.398 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 9.4156e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.75325 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | -0.00060013 | -0.00025598 | -0.00022447 | -0.00028003 | none | yes, 5.8 spreads outside |
| shift_high | 0.0011235 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | -2.8992e-10 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 1.0974 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 1.0167 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 1.0974 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.45848 | 0.47168 | 0.47447 | 0.47365 | none | yes, 4.7 spreads outside |
| start_us (ramp=1e-05) | 7.7094 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.45848 | 0.47168 | 0.47447 | 0.47365 | none | yes, 4.7 spreads outside |

### coreloop at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.555 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.146e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 43.766 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.45848 | 0.47168 | 0.47447 | 0.47365 | none | yes, 4.7 spreads outside |

### trim at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34034 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43105 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.854 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.365 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.78356 | 0.80581 | 0.81033 | 0.80949 | none | yes, 4.9 spreads outside |
| vref_code32_v | 0.87896 | 0.90457 | 0.91019 | 0.90818 | none | yes, 4.6 spreads outside |
| vref_code63_v | 0.99644 | 1.0264 | 1.0336 | 1.0298 | none | yes, 4.2 spreads outside |

### powerdown at ff_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.026432 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | no |
| vref_pd_mv | 0.039113 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | no |
| sleep_release_us | 1.7859 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.786 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.34662 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | 0.34662 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 29.61 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 69.948 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.3501e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 58.926 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52199 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 64.572 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.89851 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 49.039 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 61.537 | 68.294 | 68.728 | 67.191 | none | yes, 3.7 spreads outside |
| a0_db | 61.537 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | yes, 4.9 spreads outside |
| pm_deg (vdd=1.6) | 69.173 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 2.1806e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 57.322 | 61.564 | 61.1 | 61.222 | none | yes, 8.1 spreads outside |
| beta (vdd=1.6) | 0.52199 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 62.969 | 67.211 | 66.747 | 66.868 | none | yes, 8.1 spreads outside |
| trip_v (vdd=1.6) | 0.75325 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 46.076 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 62.275 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 62.275 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 72.414 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 2.5177e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 60.967 | 63.974 | 63.268 | 64.301 | none | yes, 2.2 spreads outside |
| beta (vtrim=0) | 0.58562 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 65.615 | 68.616 | 67.905 | 68.948 | none | yes, 2.2 spreads outside |
| trip_v (vtrim=0) | 0.89851 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 49.016 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 61.497 | 68.291 | 68.714 | 67.185 | none | yes, 3.7 spreads outside |
| a0_db (vtrim=0) | 61.497 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 5.1 spreads outside |
| pm_deg (vtrim=63) | 71.05 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.2096e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 56.166 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.46035 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 62.905 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.89851 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 49.075 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 61.572 | 68.293 | 68.733 | 67.192 | none | yes, 3.6 spreads outside |
| a0_db (vtrim=63) | 61.572 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 52.135 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 53.265 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 50.836 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.45818 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.0 spreads outside |
| vref_min | 0.87848 | 0.90451 | 0.90784 | 0.90302 | none | yes, 5.1 spreads outside |
| vref_max | 0.88484 | 0.90753 | 0.91025 | 0.90818 | none | yes, 8.3 spreads outside |
| tc_ppm | 57.843 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.87872 | 0.90458 | 0.90791 | 0.90335 | none | yes, 5.4 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.45818 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.0 spreads outside |
| vref_min (vtrim=0) | 0.78307 | 0.80574 | 0.80829 | 0.8048 | none | yes, 6.2 spreads outside |
| vref_max (vtrim=0) | 0.78865 | 0.8085 | 0.81052 | 0.80949 | none | yes, 9.8 spreads outside |
| tc_ppm (vtrim=0) | 56.92 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.78325 | 0.80581 | 0.80836 | 0.80511 | none | yes, 6.7 spreads outside |
| tc_shift_ppm (vtrim=0) | 0.92292 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.45818 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.0 spreads outside |
| vref_min (vtrim=63) | 0.99602 | 1.0264 | 1.0308 | 1.0241 | none | yes, 4.2 spreads outside |
| vref_max (vtrim=63) | 1.0034 | 1.0299 | 1.0336 | 1.0298 | none | yes, 6.9 spreads outside |
| tc_ppm (vtrim=63) | 59.032 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 0.99633 | 1.0264 | 1.0309 | 1.0244 | none | yes, 4.3 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.1885 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 18.668 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | yes, 2.3 spreads outside |
| trim_low_mv | 18.668 | 20.48 | 21.184 | 20.419 | none | yes, 2.3 spreads outside |
| trim_high_mv | 18.675 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.58344 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -18.375 | -20.154 | -20.843 | -20.097 | none | yes, 2.3 spreads outside |
| offset_code63_mv | 18.381 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 18.624 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 2.3 spreads outside |
| trim_low_mv (vtrim=0) | 18.624 | 20.449 | 21.15 | 20.388 | none | yes, 2.3 spreads outside |
| trim_high_mv (vtrim=0) | 18.739 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.58375 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -18.331 | -20.123 | -20.808 | -20.067 | none | yes, 2.3 spreads outside |
| offset_code63_mv (vtrim=0) | 18.445 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 18.581 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 2.4 spreads outside |
| trim_low_mv (vtrim=63) | 18.73 | 20.522 | 21.233 | 20.459 | none | yes, 2.2 spreads outside |
| trim_high_mv (vtrim=63) | 18.581 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.58293 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -18.437 | -20.197 | -20.892 | -20.137 | none | yes, 2.3 spreads outside |
| offset_code63_mv (vtrim=63) | 18.287 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.9851e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.89851 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | -0.00053571 | -0.00025598 | -0.00022447 | -0.00028003 | none | yes, 4.6 spreads outside |
| shift_high | 0.0010835 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | 1.4191e-09 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 0.67644 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 1.3425 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 1.3425 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.45898 | 0.47168 | 0.47447 | 0.47365 | none | yes, 4.6 spreads outside |
| start_us (ramp=1e-05) | 5.3125 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.45898 | 0.47168 | 0.47447 | 0.47365 | none | yes, 4.6 spreads outside |

### coreloop at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.528 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.1552e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 43.83 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.45898 | 0.47168 | 0.47447 | 0.47365 | none | yes, 4.6 spreads outside |

### trim at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.3404 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43121 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.856 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.369 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.78442 | 0.80581 | 0.81033 | 0.80949 | none | yes, 4.7 spreads outside |
| vref_code32_v | 0.87995 | 0.90457 | 0.91019 | 0.90818 | none | yes, 4.4 spreads outside |
| vref_code63_v | 0.99759 | 1.0264 | 1.0336 | 1.0298 | none | yes, 4.0 spreads outside |

### powerdown at ff_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.027432 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | no |
| vref_pd_mv | 0.031872 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | no |
| sleep_release_us | 1.7854 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.785 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.27756 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | -0.27756 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 30.584 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at sf_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 79.743 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 4.0712e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 64.409 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 70.057 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.59434 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 60.847 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 71.361 | 68.294 | 68.728 | 67.191 | none | no |
| a0_db | 70.057 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | yes, 2.1 spreads outside |
| pm_deg (vdd=1.6) | 79.743 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 4.0712e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 64.409 | 61.564 | 61.1 | 61.222 | none | yes, 6.1 spreads outside |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 70.057 | 67.211 | 66.747 | 66.868 | none | yes, 6.1 spreads outside |
| trip_v (vdd=1.6) | 0.59434 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 60.847 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 71.361 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 70.057 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 81.645 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 4.3636e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 66.042 | 63.974 | 63.268 | 64.301 | none | no |
| beta (vtrim=0) | 0.58607 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 70.683 | 68.616 | 67.905 | 68.948 | none | no |
| trip_v (vtrim=0) | 0.59434 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 60.833 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 71.361 | 68.291 | 68.714 | 67.185 | none | no |
| a0_db (vtrim=0) | 70.683 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 2.2 spreads outside |
| pm_deg (vtrim=63) | 80.148 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 3.8554e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 62.343 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.45987 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 69.09 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.59434 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 60.867 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 71.358 | 68.293 | 68.733 | 67.192 | none | no |
| a0_db (vtrim=63) | 69.09 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at sf_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 50.769 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 51.819 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 49.592 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at sf_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.45692 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.5 spreads outside |
| vref_min | 0.87648 | 0.90451 | 0.90784 | 0.90302 | none | yes, 5.5 spreads outside |
| vref_max | 0.8837 | 0.90753 | 0.91025 | 0.90818 | none | yes, 8.8 spreads outside |
| tc_ppm | 65.746 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.87807 | 0.90458 | 0.90791 | 0.90335 | none | yes, 5.5 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.45692 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.5 spreads outside |
| vref_min (vtrim=0) | 0.78068 | 0.80574 | 0.80829 | 0.8048 | none | yes, 6.9 spreads outside |
| vref_max (vtrim=0) | 0.78722 | 0.8085 | 0.81052 | 0.80949 | none | yes, 10.5 spreads outside |
| tc_ppm (vtrim=0) | 66.871 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.78214 | 0.80581 | 0.80836 | 0.80511 | none | yes, 7.1 spreads outside |
| tc_shift_ppm (vtrim=0) | 1.1248 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.45692 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.5 spreads outside |
| vref_min (vtrim=63) | 0.99472 | 1.0264 | 1.0308 | 1.0241 | none | yes, 4.4 spreads outside |
| vref_max (vtrim=63) | 1.0027 | 1.0299 | 1.0336 | 1.0298 | none | yes, 7.1 spreads outside |
| tc_ppm (vtrim=63) | 64.227 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 0.99645 | 1.0264 | 1.0309 | 1.0244 | none | yes, 4.3 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.5188 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at sf_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 21.144 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 21.144 | 20.48 | 21.184 | 20.419 | none | no |
| trim_high_mv | 21.863 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.67182 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -20.805 | -20.154 | -20.843 | -20.097 | none | no |
| offset_code63_mv | 21.519 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 21.121 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 21.121 | 20.449 | 21.15 | 20.388 | none | no |
| trim_high_mv (vtrim=0) | 21.9 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.67204 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -20.782 | -20.123 | -20.808 | -20.067 | none | no |
| offset_code63_mv (vtrim=0) | 21.556 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 21.175 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 21.175 | 20.522 | 21.233 | 20.459 | none | no |
| trim_high_mv (vtrim=63) | 21.812 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.6715 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -20.836 | -20.197 | -20.892 | -20.137 | none | no |
| offset_code63_mv (vtrim=63) | 21.469 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at sf_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 7.4293e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.59434 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | -3.946e-05 | -0.00025598 | -0.00022447 | -0.00028003 | none | yes, 3.3 spreads outside |
| shift_high | 0.0012642 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | -1.0452e-08 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 1.1539 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 1.5717 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 1.5717 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at sf_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.45717 | 0.47168 | 0.47447 | 0.47365 | none | yes, 5.2 spreads outside |
| start_us (ramp=1e-05) | 10.887 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.45717 | 0.47168 | 0.47447 | 0.47365 | none | yes, 5.2 spreads outside |

### coreloop at sf_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.668 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 9.2528e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 43.875 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.45717 | 0.47168 | 0.47447 | 0.47365 | none | yes, 5.2 spreads outside |

### trim at sf_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34281 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43526 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.932 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.494 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.78114 | 0.80581 | 0.81033 | 0.80949 | none | yes, 5.5 spreads outside |
| vref_code32_v | 0.87702 | 0.90457 | 0.91019 | 0.90818 | none | yes, 4.9 spreads outside |
| vref_code63_v | 0.99537 | 1.0264 | 1.0336 | 1.0298 | none | yes, 4.3 spreads outside |

### powerdown at sf_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.00015804 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | no |
| vref_pd_mv | 0.00010557 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | no |
| sleep_release_us | 1.786 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.786 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.040543 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | 0.040543 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 35.562 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at sf_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 78.15 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 4.4806e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 65.352 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 70.999 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.77078 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 66.665 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 71.413 | 68.294 | 68.728 | 67.191 | none | no |
| a0_db | 70.999 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | yes, 3.0 spreads outside |
| pm_deg (vdd=1.6) | 79.743 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 4.0712e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 64.409 | 61.564 | 61.1 | 61.222 | none | yes, 6.1 spreads outside |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 70.057 | 67.211 | 66.747 | 66.868 | none | yes, 6.1 spreads outside |
| trip_v (vdd=1.6) | 0.59434 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 60.847 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 71.361 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 70.057 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 79.72 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 4.792e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 66.876 | 63.974 | 63.268 | 64.301 | none | yes, 2.5 spreads outside |
| beta (vtrim=0) | 0.58608 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 71.517 | 68.616 | 67.905 | 68.948 | none | yes, 2.5 spreads outside |
| trip_v (vtrim=0) | 0.77078 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 66.652 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 71.409 | 68.291 | 68.714 | 67.185 | none | no |
| a0_db (vtrim=0) | 71.409 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 2.8 spreads outside |
| pm_deg (vtrim=63) | 81.244 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 4.2772e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 63.475 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.45987 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 70.222 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.77078 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 66.683 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 71.418 | 68.293 | 68.733 | 67.192 | none | no |
| a0_db (vtrim=63) | 70.222 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at sf_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 51.224 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 52.264 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 50.073 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at sf_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.45752 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.3 spreads outside |
| vref_min | 0.87754 | 0.90451 | 0.90784 | 0.90302 | none | yes, 5.3 spreads outside |
| vref_max | 0.88463 | 0.90753 | 0.91025 | 0.90818 | none | yes, 8.4 spreads outside |
| tc_ppm | 64.463 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.87906 | 0.90458 | 0.90791 | 0.90335 | none | yes, 5.3 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.45752 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.3 spreads outside |
| vref_min (vtrim=0) | 0.78162 | 0.80574 | 0.80829 | 0.8048 | none | yes, 6.6 spreads outside |
| vref_max (vtrim=0) | 0.78804 | 0.8085 | 0.81052 | 0.80949 | none | yes, 10.1 spreads outside |
| tc_ppm (vtrim=0) | 65.575 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.78301 | 0.80581 | 0.80836 | 0.80511 | none | yes, 6.8 spreads outside |
| tc_shift_ppm (vtrim=0) | 1.1121 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.45752 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.3 spreads outside |
| vref_min (vtrim=63) | 0.99593 | 1.0264 | 1.0308 | 1.0241 | none | yes, 4.2 spreads outside |
| vref_max (vtrim=63) | 1.0038 | 1.0299 | 1.0336 | 1.0298 | none | yes, 6.8 spreads outside |
| tc_ppm (vtrim=63) | 62.958 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 0.99758 | 1.0264 | 1.0309 | 1.0244 | none | yes, 4.1 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.5046 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at sf_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 19.354 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 19.354 | 20.48 | 21.184 | 20.419 | none | no |
| trim_high_mv | 19.947 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.61394 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -19.044 | -20.154 | -20.843 | -20.097 | none | no |
| offset_code63_mv | 19.635 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 19.333 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 19.333 | 20.449 | 21.15 | 20.388 | none | no |
| trim_high_mv (vtrim=0) | 19.98 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.61412 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -19.022 | -20.123 | -20.808 | -20.067 | none | no |
| offset_code63_mv (vtrim=0) | 19.668 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 19.382 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 19.382 | 20.522 | 21.233 | 20.459 | none | no |
| trim_high_mv (vtrim=63) | 19.903 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.61369 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -19.072 | -20.197 | -20.892 | -20.137 | none | no |
| offset_code63_mv (vtrim=63) | 19.591 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at sf_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 7.7078e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.77078 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | -2.0661e-05 | -0.00025598 | -0.00022447 | -0.00028003 | none | yes, 3.7 spreads outside |
| shift_high | 0.0011691 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | -9.4757e-09 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 0.88418 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 1.5946 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 1.5946 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at sf_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.45779 | 0.47168 | 0.47447 | 0.47365 | none | yes, 5.0 spreads outside |
| start_us (ramp=1e-05) | 6.9625 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.45779 | 0.47168 | 0.47447 | 0.47365 | none | yes, 5.0 spreads outside |

### coreloop at sf_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.576 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 9.4077e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 44.133 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.45779 | 0.47168 | 0.47447 | 0.47365 | none | yes, 5.0 spreads outside |

### trim at sf_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34282 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.4353 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.933 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.495 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.78214 | 0.80581 | 0.81033 | 0.80949 | none | yes, 5.2 spreads outside |
| vref_code32_v | 0.87815 | 0.90457 | 0.91019 | 0.90818 | none | yes, 4.7 spreads outside |
| vref_code63_v | 0.99666 | 1.0264 | 1.0336 | 1.0298 | none | yes, 4.1 spreads outside |

### powerdown at sf_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.00020045 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | no |
| vref_pd_mv | 0.00010959 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | no |
| sleep_release_us | 1.7853 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.785 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.029626 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | 0.029626 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 37.362 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at sf_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 69.535 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 3.4174e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 62.496 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 68.143 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.65941 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 59.812 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 63.526 | 68.294 | 68.728 | 67.191 | none | yes, 2.4 spreads outside |
| a0_db | 63.526 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | yes, 3.0 spreads outside |
| pm_deg (vdd=1.6) | 69.535 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 3.4174e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 62.496 | 61.564 | 61.1 | 61.222 | none | yes, 2.0 spreads outside |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 68.143 | 67.211 | 66.747 | 66.868 | none | yes, 2.0 spreads outside |
| trip_v (vdd=1.6) | 0.65941 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 59.812 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 63.526 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 63.526 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 70.498 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 3.6407e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 64.217 | 63.974 | 63.268 | 64.301 | none | no |
| beta (vtrim=0) | 0.58599 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 68.859 | 68.616 | 67.905 | 68.948 | none | no |
| trip_v (vtrim=0) | 0.65941 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 59.795 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 63.522 | 68.291 | 68.714 | 67.185 | none | yes, 2.4 spreads outside |
| a0_db (vtrim=0) | 63.522 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 3.3 spreads outside |
| pm_deg (vtrim=63) | 71.352 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 3.2486e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 60.262 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.45996 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 67.008 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.65941 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 59.836 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 63.531 | 68.293 | 68.733 | 67.192 | none | yes, 2.4 spreads outside |
| a0_db (vtrim=63) | 63.531 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at sf_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 52.339 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 53.418 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 51.106 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at sf_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.45692 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.5 spreads outside |
| vref_min | 0.87648 | 0.90451 | 0.90784 | 0.90302 | none | yes, 5.5 spreads outside |
| vref_max | 0.8837 | 0.90753 | 0.91025 | 0.90818 | none | yes, 8.8 spreads outside |
| tc_ppm | 65.746 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.87807 | 0.90458 | 0.90791 | 0.90335 | none | yes, 5.5 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.45692 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.5 spreads outside |
| vref_min (vtrim=0) | 0.78068 | 0.80574 | 0.80829 | 0.8048 | none | yes, 6.9 spreads outside |
| vref_max (vtrim=0) | 0.78722 | 0.8085 | 0.81052 | 0.80949 | none | yes, 10.5 spreads outside |
| tc_ppm (vtrim=0) | 66.871 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.78214 | 0.80581 | 0.80836 | 0.80511 | none | yes, 7.1 spreads outside |
| tc_shift_ppm (vtrim=0) | 1.1248 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.45692 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.5 spreads outside |
| vref_min (vtrim=63) | 0.99472 | 1.0264 | 1.0308 | 1.0241 | none | yes, 4.4 spreads outside |
| vref_max (vtrim=63) | 1.0027 | 1.0299 | 1.0336 | 1.0298 | none | yes, 7.1 spreads outside |
| tc_ppm (vtrim=63) | 64.227 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 0.99645 | 1.0264 | 1.0309 | 1.0244 | none | yes, 4.3 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.5188 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at sf_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 20.573 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 20.573 | 20.48 | 21.184 | 20.419 | none | no |
| trim_high_mv | 20.725 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.64522 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -20.25 | -20.154 | -20.843 | -20.097 | none | no |
| offset_code63_mv | 20.399 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 20.544 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 20.544 | 20.449 | 21.15 | 20.388 | none | no |
| trim_high_mv (vtrim=0) | 20.769 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.64544 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -20.22 | -20.123 | -20.808 | -20.067 | none | no |
| offset_code63_mv (vtrim=0) | 20.443 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 20.614 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 20.614 | 20.522 | 21.233 | 20.459 | none | no |
| trim_high_mv (vtrim=63) | 20.663 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.64489 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -20.29 | -20.197 | -20.892 | -20.137 | none | no |
| offset_code63_mv (vtrim=63) | 20.338 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at sf_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.2426e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.6594 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | -0.00030532 | -0.00025598 | -0.00022447 | -0.00028003 | none | no |
| shift_high | 0.0010212 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | -2.8534e-09 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 0.85874 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 1.1189 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 1.1189 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at sf_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.46086 | 0.47168 | 0.47447 | 0.47365 | none | yes, 3.9 spreads outside |
| start_us (ramp=1e-05) | 6.5875 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.46086 | 0.47168 | 0.47447 | 0.47365 | none | yes, 3.9 spreads outside |

### coreloop at sf_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 83.277 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 8.6518e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 44.042 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.46086 | 0.47168 | 0.47447 | 0.47365 | none | yes, 3.9 spreads outside |

### trim at sf_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34234 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43444 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.918 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.469 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.78722 | 0.80581 | 0.81033 | 0.80949 | none | yes, 4.1 spreads outside |
| vref_code32_v | 0.8837 | 0.90457 | 0.91019 | 0.90818 | none | yes, 3.7 spreads outside |
| vref_code63_v | 1.0027 | 1.0264 | 1.0336 | 1.0298 | none | yes, 3.3 spreads outside |

### powerdown at sf_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.00099753 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | no |
| vref_pd_mv | 0.00051589 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | no |
| sleep_release_us | 1.7854 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.785 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.2751 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | 0.2751 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 39.138 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at sf_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 69.255 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 3.6541e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 63.395 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 69.043 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.82027 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 63.644 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 63.244 | 68.294 | 68.728 | 67.191 | none | yes, 2.6 spreads outside |
| a0_db | 63.244 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | yes, 3.3 spreads outside |
| pm_deg (vdd=1.6) | 69.535 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 3.4174e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 62.496 | 61.564 | 61.1 | 61.222 | none | yes, 2.0 spreads outside |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 68.143 | 67.211 | 66.747 | 66.868 | none | yes, 2.0 spreads outside |
| trip_v (vdd=1.6) | 0.65941 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 59.812 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 63.526 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 63.526 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 70.533 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 3.892e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 65.016 | 63.974 | 63.268 | 64.301 | none | no |
| beta (vtrim=0) | 0.58599 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 69.658 | 68.616 | 67.905 | 68.948 | none | no |
| trip_v (vtrim=0) | 0.82027 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 63.629 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 63.239 | 68.291 | 68.714 | 67.185 | none | yes, 2.6 spreads outside |
| a0_db (vtrim=0) | 63.239 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 3.6 spreads outside |
| pm_deg (vtrim=63) | 71.736 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 3.4781e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 61.375 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.45996 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 68.121 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.82027 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 63.666 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 63.249 | 68.293 | 68.733 | 67.192 | none | yes, 2.6 spreads outside |
| a0_db (vtrim=63) | 63.249 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at sf_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 52.939 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 53.994 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 51.764 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at sf_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.45752 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.3 spreads outside |
| vref_min | 0.87754 | 0.90451 | 0.90784 | 0.90302 | none | yes, 5.3 spreads outside |
| vref_max | 0.88463 | 0.90753 | 0.91025 | 0.90818 | none | yes, 8.4 spreads outside |
| tc_ppm | 64.463 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.87906 | 0.90458 | 0.90791 | 0.90335 | none | yes, 5.3 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.45752 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.3 spreads outside |
| vref_min (vtrim=0) | 0.78162 | 0.80574 | 0.80829 | 0.8048 | none | yes, 6.6 spreads outside |
| vref_max (vtrim=0) | 0.78804 | 0.8085 | 0.81052 | 0.80949 | none | yes, 10.1 spreads outside |
| tc_ppm (vtrim=0) | 65.575 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.78301 | 0.80581 | 0.80836 | 0.80511 | none | yes, 6.8 spreads outside |
| tc_shift_ppm (vtrim=0) | 1.1121 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.45752 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.3 spreads outside |
| vref_min (vtrim=63) | 0.99593 | 1.0264 | 1.0308 | 1.0241 | none | yes, 4.2 spreads outside |
| vref_max (vtrim=63) | 1.0038 | 1.0299 | 1.0336 | 1.0298 | none | yes, 6.8 spreads outside |
| tc_ppm (vtrim=63) | 62.958 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 0.99758 | 1.0264 | 1.0309 | 1.0244 | none | yes, 4.1 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.5046 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at sf_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 19.37 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 19.37 | 20.48 | 21.184 | 20.419 | none | no |
| trim_high_mv | 19.491 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.60715 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -19.065 | -20.154 | -20.843 | -20.097 | none | no |
| offset_code63_mv | 19.185 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 19.343 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 19.343 | 20.449 | 21.15 | 20.388 | none | no |
| trim_high_mv (vtrim=0) | 19.53 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.60733 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -19.038 | -20.123 | -20.808 | -20.067 | none | no |
| offset_code63_mv (vtrim=0) | 19.224 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 19.407 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 19.407 | 20.522 | 21.233 | 20.459 | none | no |
| trim_high_mv (vtrim=63) | 19.437 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.60688 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -19.102 | -20.197 | -20.892 | -20.137 | none | no |
| offset_code63_mv (vtrim=63) | 19.131 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at sf_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.2027e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.82027 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | -0.0002813 | -0.00025598 | -0.00022447 | -0.00028003 | none | no |
| shift_high | 0.00096526 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | -1.297e-09 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 0.57142 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 1.32 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 1.32 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at sf_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.46136 | 0.47168 | 0.47447 | 0.47365 | none | yes, 3.7 spreads outside |
| start_us (ramp=1e-05) | 4.6125 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.46136 | 0.47168 | 0.47447 | 0.47365 | none | yes, 3.7 spreads outside |

### coreloop at sf_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 83.175 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 8.7294e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 44.184 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.46136 | 0.47168 | 0.47447 | 0.47365 | none | yes, 3.7 spreads outside |

### trim at sf_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34236 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43449 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.918 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.47 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.78804 | 0.80581 | 0.81033 | 0.80949 | none | yes, 3.9 spreads outside |
| vref_code32_v | 0.88463 | 0.90457 | 0.91019 | 0.90818 | none | yes, 3.5 spreads outside |
| vref_code63_v | 1.0038 | 1.0264 | 1.0336 | 1.0298 | none | yes, 3.1 spreads outside |

### powerdown at sf_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.0011533 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | no |
| vref_pd_mv | 0.00047006 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | no |
| sleep_release_us | 1.7851 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.785 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.25749 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | 0.25749 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 40.505 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at sf_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 81.816 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.7107e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 60.245 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 65.892 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.59438 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 47.505 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 68.044 | 68.294 | 68.728 | 67.191 | none | no |
| a0_db | 65.892 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vdd=1.6) | 81.816 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 2.7107e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 60.245 | 61.564 | 61.1 | 61.222 | none | no |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 65.892 | 67.211 | 66.747 | 66.868 | none | no |
| trip_v (vdd=1.6) | 0.59438 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 47.505 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 68.044 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 65.892 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 83.517 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 2.9182e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 62.411 | 63.974 | 63.268 | 64.301 | none | no |
| beta (vtrim=0) | 0.58601 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 67.053 | 68.616 | 67.905 | 68.948 | none | no |
| trip_v (vtrim=0) | 0.59438 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 47.484 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 68.028 | 68.291 | 68.714 | 67.185 | none | no |
| a0_db (vtrim=0) | 67.053 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vtrim=63) | 80.568 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.5291e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 57.282 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.45992 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 64.028 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.59438 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 47.538 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 68.043 | 68.293 | 68.733 | 67.192 | none | no |
| a0_db (vtrim=63) | 64.028 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at sf_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 49.457 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 50.547 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 48.198 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at sf_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.44431 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.6 spreads outside |
| vref_min | 0.85201 | 0.90451 | 0.90784 | 0.90302 | none | yes, 10.6 spreads outside |
| vref_max | 0.85451 | 0.90753 | 0.91025 | 0.90818 | none | yes, 19.5 spreads outside |
| tc_ppm | 23.393 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.85205 | 0.90458 | 0.90791 | 0.90335 | none | yes, 11.2 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.44431 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.6 spreads outside |
| vref_min (vtrim=0) | 0.75902 | 0.80574 | 0.80829 | 0.8048 | none | yes, 13.1 spreads outside |
| vref_max (vtrim=0) | 0.76119 | 0.8085 | 0.81052 | 0.80949 | none | yes, 23.4 spreads outside |
| tc_ppm (vtrim=0) | 22.799 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.75906 | 0.80581 | 0.80836 | 0.80511 | none | yes, 14.2 spreads outside |
| tc_shift_ppm (vtrim=0) | 0.59451 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.44431 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.6 spreads outside |
| vref_min (vtrim=63) | 0.96672 | 1.0264 | 1.0308 | 1.0241 | none | yes, 8.6 spreads outside |
| vref_max (vtrim=63) | 0.96964 | 1.0299 | 1.0336 | 1.0298 | none | yes, 15.8 spreads outside |
| tc_ppm (vtrim=63) | 24.161 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 0.96674 | 1.0264 | 1.0309 | 1.0244 | none | yes, 8.9 spreads outside |
| tc_shift_ppm (vtrim=63) | 0.76792 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at sf_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 19.923 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 19.923 | 20.48 | 21.184 | 20.419 | none | no |
| trim_high_mv | 20.479 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.63111 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -19.603 | -20.154 | -20.843 | -20.097 | none | no |
| offset_code63_mv | 20.156 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 19.888 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 19.888 | 20.449 | 21.15 | 20.388 | none | no |
| trim_high_mv (vtrim=0) | 20.537 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.63146 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -19.569 | -20.123 | -20.808 | -20.067 | none | no |
| offset_code63_mv (vtrim=0) | 20.214 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 19.973 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 19.973 | 20.522 | 21.233 | 20.459 | none | no |
| trim_high_mv (vtrim=63) | 20.392 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.63053 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -19.653 | -20.197 | -20.892 | -20.137 | none | no |
| offset_code63_mv (vtrim=63) | 20.07 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at sf_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 7.4298e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.59438 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | -0.00030197 | -0.00025598 | -0.00022447 | -0.00028003 | none | no |
| shift_high | 0.001369 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | -7.4921e-09 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 1.6584 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 1.8911 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 1.8911 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at sf_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.44549 | 0.47168 | 0.47447 | 0.47365 | none | yes, 9.4 spreads outside |
| start_us (ramp=1e-05) | 15.512 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.44549 | 0.47168 | 0.47447 | 0.47365 | none | yes, 9.4 spreads outside |

### coreloop at sf_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 85.803 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.5357e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 43.534 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.44549 | 0.47168 | 0.47447 | 0.47365 | none | yes, 9.4 spreads outside |

### trim at sf_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34244 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43455 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.921 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.473 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.76119 | 0.80581 | 0.81033 | 0.80949 | none | yes, 9.9 spreads outside |
| vref_code32_v | 0.85451 | 0.90457 | 0.91019 | 0.90818 | none | yes, 8.9 spreads outside |
| vref_code63_v | 0.96964 | 1.0264 | 1.0336 | 1.0298 | none | yes, 7.9 spreads outside |

### powerdown at sf_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.00015546 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | no |
| vref_pd_mv | 0.00014012 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | no |
| sleep_release_us | 1.786 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.786 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.080664 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | 0.080664 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 26.162 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at sf_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 80.719 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.9932e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 61.565 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 67.212 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.77082 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 51.829 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 67.576 | 68.294 | 68.728 | 67.191 | none | no |
| a0_db | 67.212 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vdd=1.6) | 81.816 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 2.7107e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 60.245 | 61.564 | 61.1 | 61.222 | none | no |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 65.892 | 67.211 | 66.747 | 66.868 | none | no |
| trip_v (vdd=1.6) | 0.59438 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 47.505 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 68.044 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 65.892 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 83.512 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 3.2241e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 63.533 | 63.974 | 63.268 | 64.301 | none | no |
| beta (vtrim=0) | 0.58601 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 68.175 | 68.616 | 67.905 | 68.948 | none | no |
| trip_v (vtrim=0) | 0.77082 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 51.81 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 67.561 | 68.291 | 68.714 | 67.185 | none | no |
| a0_db (vtrim=0) | 67.561 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vtrim=63) | 82.721 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.8313e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 58.969 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.45992 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 65.715 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.77082 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 51.857 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 67.593 | 68.293 | 68.733 | 67.192 | none | no |
| a0_db (vtrim=63) | 65.715 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at sf_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 50.117 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 51.184 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 48.912 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at sf_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.44492 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.3 spreads outside |
| vref_min | 0.85316 | 0.90451 | 0.90784 | 0.90302 | none | yes, 10.3 spreads outside |
| vref_max | 0.8558 | 0.90753 | 0.91025 | 0.90818 | none | yes, 19.0 spreads outside |
| tc_ppm | 24.742 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.85318 | 0.90458 | 0.90791 | 0.90335 | none | yes, 11.0 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.44492 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.3 spreads outside |
| vref_min (vtrim=0) | 0.76003 | 0.80574 | 0.80829 | 0.8048 | none | yes, 12.8 spreads outside |
| vref_max (vtrim=0) | 0.76233 | 0.8085 | 0.81052 | 0.80949 | none | yes, 22.9 spreads outside |
| tc_ppm (vtrim=0) | 24.149 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.76006 | 0.80581 | 0.80836 | 0.80511 | none | yes, 13.9 spreads outside |
| tc_shift_ppm (vtrim=0) | 0.59295 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.44492 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.3 spreads outside |
| vref_min (vtrim=63) | 0.96803 | 1.0264 | 1.0308 | 1.0241 | none | yes, 8.4 spreads outside |
| vref_max (vtrim=63) | 0.97113 | 1.0299 | 1.0336 | 1.0298 | none | yes, 15.4 spreads outside |
| tc_ppm (vtrim=63) | 25.523 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 0.96805 | 1.0264 | 1.0309 | 1.0244 | none | yes, 8.7 spreads outside |
| tc_shift_ppm (vtrim=63) | 0.78007 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at sf_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 18.291 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | yes, 2.8 spreads outside |
| trim_low_mv | 18.291 | 20.48 | 21.184 | 20.419 | none | yes, 2.8 spreads outside |
| trim_high_mv | 18.787 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.5792 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -17.997 | -20.154 | -20.843 | -20.097 | none | yes, 2.8 spreads outside |
| offset_code63_mv | 18.492 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 18.26 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 2.8 spreads outside |
| trim_low_mv (vtrim=0) | 18.26 | 20.449 | 21.15 | 20.388 | none | yes, 2.8 spreads outside |
| trim_high_mv (vtrim=0) | 18.836 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.57947 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -17.966 | -20.123 | -20.808 | -20.067 | none | yes, 2.8 spreads outside |
| offset_code63_mv (vtrim=0) | 18.541 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 18.334 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 2.7 spreads outside |
| trim_low_mv (vtrim=63) | 18.334 | 20.522 | 21.233 | 20.459 | none | yes, 2.7 spreads outside |
| trim_high_mv (vtrim=63) | 18.717 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.57877 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -18.04 | -20.197 | -20.892 | -20.137 | none | yes, 2.8 spreads outside |
| offset_code63_mv (vtrim=63) | 18.422 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at sf_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 7.7082e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.77082 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | -0.00025408 | -0.00025598 | -0.00022447 | -0.00028003 | none | no |
| shift_high | 0.0012773 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | -6.3324e-09 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 1.2996 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 1.9319 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 1.9319 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at sf_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.44618 | 0.47168 | 0.47447 | 0.47365 | none | yes, 9.1 spreads outside |
| start_us (ramp=1e-05) | 10.188 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.4462 | 0.47168 | 0.47447 | 0.47365 | none | yes, 9.1 spreads outside |

### coreloop at sf_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 85.736 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.6366e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 43.743 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.44618 | 0.47168 | 0.47447 | 0.47365 | none | yes, 9.1 spreads outside |

### trim at sf_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34247 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43466 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.922 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.476 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.76233 | 0.80581 | 0.81033 | 0.80949 | none | yes, 9.6 spreads outside |
| vref_code32_v | 0.8558 | 0.90457 | 0.91019 | 0.90818 | none | yes, 8.7 spreads outside |
| vref_code63_v | 0.97113 | 1.0264 | 1.0336 | 1.0298 | none | yes, 7.7 spreads outside |

### powerdown at sf_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.00019968 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | no |
| vref_pd_mv | 0.00013704 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | no |
| sleep_release_us | 1.7853 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.785 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.056391 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | 0.056391 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 27.58 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at sf_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 70.27 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.3074e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 58.049 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 63.696 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.65945 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 47.676 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 58.292 | 68.294 | 68.728 | 67.191 | none | yes, 5.8 spreads outside |
| a0_db | 58.292 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: missed on the schematic | yes, 7.9 spreads outside |
| pm_deg (vdd=1.6) | 70.27 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 2.3074e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 58.049 | 61.564 | 61.1 | 61.222 | none | yes, 6.6 spreads outside |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 63.696 | 67.211 | 66.747 | 66.868 | none | yes, 6.6 spreads outside |
| trip_v (vdd=1.6) | 0.65945 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 47.676 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 58.292 | 68.03 | 68.728 | 65.354 | none | yes, 2.1 spreads outside |
| a0_db (vdd=1.6) | 58.292 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: missed on the schematic | yes, 3.8 spreads outside |
| pm_deg (vtrim=0) | 72.867 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 2.4865e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 60.392 | 63.974 | 63.268 | 64.301 | none | yes, 2.8 spreads outside |
| beta (vtrim=0) | 0.58593 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 65.035 | 68.616 | 67.905 | 68.948 | none | yes, 2.8 spreads outside |
| trip_v (vtrim=0) | 0.65945 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 47.651 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 58.285 | 68.291 | 68.714 | 67.185 | none | yes, 5.8 spreads outside |
| a0_db (vtrim=0) | 58.285 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: missed on the schematic | yes, 8.0 spreads outside |
| pm_deg (vtrim=63) | 69.909 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.1472e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 54.753 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.46001 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 61.497 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.65945 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 47.721 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 58.302 | 68.293 | 68.733 | 67.192 | none | yes, 5.8 spreads outside |
| a0_db (vtrim=63) | 58.302 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: missed on the schematic | yes, 2.8 spreads outside |

### psrr at sf_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 51.202 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 52.327 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 49.868 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at sf_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.44431 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.6 spreads outside |
| vref_min | 0.85201 | 0.90451 | 0.90784 | 0.90302 | none | yes, 10.6 spreads outside |
| vref_max | 0.85451 | 0.90753 | 0.91025 | 0.90818 | none | yes, 19.5 spreads outside |
| tc_ppm | 23.393 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.85205 | 0.90458 | 0.90791 | 0.90335 | none | yes, 11.2 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.44431 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.6 spreads outside |
| vref_min (vtrim=0) | 0.75902 | 0.80574 | 0.80829 | 0.8048 | none | yes, 13.1 spreads outside |
| vref_max (vtrim=0) | 0.76119 | 0.8085 | 0.81052 | 0.80949 | none | yes, 23.4 spreads outside |
| tc_ppm (vtrim=0) | 22.799 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.75906 | 0.80581 | 0.80836 | 0.80511 | none | yes, 14.2 spreads outside |
| tc_shift_ppm (vtrim=0) | 0.59451 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.44431 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.6 spreads outside |
| vref_min (vtrim=63) | 0.96672 | 1.0264 | 1.0308 | 1.0241 | none | yes, 8.6 spreads outside |
| vref_max (vtrim=63) | 0.96964 | 1.0299 | 1.0336 | 1.0298 | none | yes, 15.8 spreads outside |
| tc_ppm (vtrim=63) | 24.161 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 0.96674 | 1.0264 | 1.0309 | 1.0244 | none | yes, 8.9 spreads outside |
| tc_shift_ppm (vtrim=63) | 0.76792 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at sf_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 18.847 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | yes, 2.1 spreads outside |
| trim_low_mv | 18.876 | 20.48 | 21.184 | 20.419 | none | yes, 2.0 spreads outside |
| trim_high_mv | 18.847 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.58935 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -18.579 | -20.154 | -20.843 | -20.097 | none | yes, 2.0 spreads outside |
| offset_code63_mv | 18.55 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 18.83 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 2.0 spreads outside |
| trim_low_mv (vtrim=0) | 18.83 | 20.449 | 21.15 | 20.388 | none | yes, 2.0 spreads outside |
| trim_high_mv (vtrim=0) | 18.917 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.58973 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -18.534 | -20.123 | -20.808 | -20.067 | none | yes, 2.1 spreads outside |
| offset_code63_mv (vtrim=0) | 18.619 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 18.738 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 2.2 spreads outside |
| trim_low_mv (vtrim=63) | 18.942 | 20.522 | 21.233 | 20.459 | none | no |
| trim_high_mv (vtrim=63) | 18.738 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.5887 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -18.647 | -20.197 | -20.892 | -20.137 | none | no |
| offset_code63_mv (vtrim=63) | 18.442 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at sf_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.2431e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.65945 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | -0.00058042 | -0.00025598 | -0.00022447 | -0.00028003 | none | yes, 5.4 spreads outside |
| shift_high | 0.0010852 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | -1.1139e-09 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 1.2332 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 1.5062 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 1.5062 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at sf_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.44547 | 0.47168 | 0.47447 | 0.47365 | none | yes, 9.4 spreads outside |
| start_us (ramp=1e-05) | 9.6875 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.44547 | 0.47168 | 0.47447 | 0.47365 | none | yes, 9.4 spreads outside |

### coreloop at sf_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.529 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.1686e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 43.55 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.44547 | 0.47168 | 0.47447 | 0.47365 | none | yes, 9.4 spreads outside |

### trim at sf_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34197 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43365 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.905 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.446 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.76092 | 0.80581 | 0.81033 | 0.80949 | none | yes, 9.9 spreads outside |
| vref_code32_v | 0.85406 | 0.90457 | 0.91019 | 0.90818 | none | yes, 9.0 spreads outside |
| vref_code63_v | 0.96889 | 1.0264 | 1.0336 | 1.0298 | none | yes, 8.0 spreads outside |

### powerdown at sf_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.00099311 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | no |
| vref_pd_mv | 0.0006195 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | no |
| sleep_release_us | 1.7854 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.785 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.3257 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | 0.3257 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 28.744 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at sf_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 70.844 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.4814e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 59.207 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 64.854 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.82031 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 50.559 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 57.678 | 68.294 | 68.728 | 67.191 | none | yes, 6.2 spreads outside |
| a0_db | 57.678 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: missed on the schematic | yes, 8.5 spreads outside |
| pm_deg (vdd=1.6) | 70.27 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 2.3074e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 58.049 | 61.564 | 61.1 | 61.222 | none | yes, 6.6 spreads outside |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 63.696 | 67.211 | 66.747 | 66.868 | none | yes, 6.6 spreads outside |
| trip_v (vdd=1.6) | 0.65945 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 47.676 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 58.292 | 68.03 | 68.728 | 65.354 | none | yes, 2.1 spreads outside |
| a0_db (vdd=1.6) | 58.292 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: missed on the schematic | yes, 3.8 spreads outside |
| pm_deg (vtrim=0) | 73.669 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 2.669e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 61.378 | 63.974 | 63.268 | 64.301 | none | no |
| beta (vtrim=0) | 0.58593 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 66.022 | 68.616 | 67.905 | 68.948 | none | no |
| trip_v (vtrim=0) | 0.82031 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 50.535 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 57.67 | 68.291 | 68.714 | 67.185 | none | yes, 6.2 spreads outside |
| a0_db (vtrim=0) | 57.67 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: missed on the schematic | yes, 8.6 spreads outside |
| pm_deg (vtrim=63) | 71.566 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.3266e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 56.263 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.46001 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 63.008 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.82031 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 50.596 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 57.688 | 68.293 | 68.733 | 67.192 | none | yes, 6.2 spreads outside |
| a0_db (vtrim=63) | 57.688 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: missed on the schematic | yes, 3.1 spreads outside |

### psrr at sf_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 51.769 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 52.861 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 50.517 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at sf_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.44492 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.3 spreads outside |
| vref_min | 0.85316 | 0.90451 | 0.90784 | 0.90302 | none | yes, 10.3 spreads outside |
| vref_max | 0.8558 | 0.90753 | 0.91025 | 0.90818 | none | yes, 19.0 spreads outside |
| tc_ppm | 24.742 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.85318 | 0.90458 | 0.90791 | 0.90335 | none | yes, 11.0 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.44492 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.3 spreads outside |
| vref_min (vtrim=0) | 0.76003 | 0.80574 | 0.80829 | 0.8048 | none | yes, 12.8 spreads outside |
| vref_max (vtrim=0) | 0.76233 | 0.8085 | 0.81052 | 0.80949 | none | yes, 22.9 spreads outside |
| tc_ppm (vtrim=0) | 24.149 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.76006 | 0.80581 | 0.80836 | 0.80511 | none | yes, 13.9 spreads outside |
| tc_shift_ppm (vtrim=0) | 0.59295 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.44492 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.3 spreads outside |
| vref_min (vtrim=63) | 0.96803 | 1.0264 | 1.0308 | 1.0241 | none | yes, 8.4 spreads outside |
| vref_max (vtrim=63) | 0.97113 | 1.0299 | 1.0336 | 1.0298 | none | yes, 15.4 spreads outside |
| tc_ppm (vtrim=63) | 25.523 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 0.96805 | 1.0264 | 1.0309 | 1.0244 | none | yes, 8.7 spreads outside |
| tc_shift_ppm (vtrim=63) | 0.78007 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at sf_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 17.802 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | yes, 3.4 spreads outside |
| trim_low_mv | 17.819 | 20.48 | 21.184 | 20.419 | none | yes, 3.4 spreads outside |
| trim_high_mv | 17.802 | 20.861 | 21.862 | 20.568 | none | yes, 2.1 spreads outside |
| step_mv | 0.55651 | 0.64585 | 0.67238 | 0.64036 | none | yes, 2.6 spreads outside |
| offset_code0_mv | -17.539 | -20.154 | -20.843 | -20.097 | none | yes, 3.4 spreads outside |
| offset_code63_mv | 17.521 | 20.534 | 21.517 | 20.246 | none | yes, 2.1 spreads outside |
| trim_range_mv (vtrim=0) | 17.778 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 3.4 spreads outside |
| trim_low_mv (vtrim=0) | 17.778 | 20.449 | 21.15 | 20.388 | none | yes, 3.4 spreads outside |
| trim_high_mv (vtrim=0) | 17.862 | 20.908 | 21.918 | 20.612 | none | yes, 2.1 spreads outside |
| step_mv (vtrim=0) | 0.55682 | 0.64611 | 0.67271 | 0.64056 | none | yes, 2.6 spreads outside |
| offset_code0_mv (vtrim=0) | -17.498 | -20.123 | -20.808 | -20.067 | none | yes, 3.5 spreads outside |
| offset_code63_mv (vtrim=0) | 17.582 | 20.581 | 21.573 | 20.289 | none | yes, 2.1 spreads outside |
| trim_range_mv (vtrim=63) | 17.711 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 3.6 spreads outside |
| trim_low_mv (vtrim=63) | 17.878 | 20.522 | 21.233 | 20.459 | none | yes, 3.3 spreads outside |
| trim_high_mv (vtrim=63) | 17.711 | 20.794 | 21.777 | 20.51 | none | yes, 2.2 spreads outside |
| step_mv (vtrim=63) | 0.55601 | 0.64547 | 0.67183 | 0.64007 | none | yes, 2.6 spreads outside |
| offset_code0_mv (vtrim=63) | -17.598 | -20.197 | -20.892 | -20.137 | none | yes, 3.4 spreads outside |
| offset_code63_mv (vtrim=63) | 17.431 | 20.468 | 21.433 | 20.188 | none | yes, 2.2 spreads outside |

### overdrive at sf_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 8.2031e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.82031 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | -0.00053306 | -0.00025598 | -0.00022447 | -0.00028003 | none | yes, 4.6 spreads outside |
| shift_high | 0.0010374 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | 7.1716e-10 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 0.79977 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 1.7975 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 1.7975 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at sf_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.44603 | 0.47168 | 0.47447 | 0.47365 | none | yes, 9.2 spreads outside |
| start_us (ramp=1e-05) | 6.9125 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.44603 | 0.47168 | 0.47447 | 0.47365 | none | yes, 9.2 spreads outside |

### coreloop at sf_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.456 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.207e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 43.64 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.44603 | 0.47168 | 0.47447 | 0.47365 | none | yes, 9.2 spreads outside |

### trim at sf_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34201 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43377 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.907 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.449 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.76185 | 0.80581 | 0.81033 | 0.80949 | none | yes, 9.7 spreads outside |
| vref_code32_v | 0.85511 | 0.90457 | 0.91019 | 0.90818 | none | yes, 8.8 spreads outside |
| vref_code63_v | 0.97012 | 1.0264 | 1.0336 | 1.0298 | none | yes, 7.8 spreads outside |

### powerdown at sf_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.0011446 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | no |
| vref_pd_mv | 0.00048092 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | no |
| sleep_release_us | 1.7851 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.785 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.25558 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | -0.25558 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 29.77 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at fs_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 74.297 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 3.6468e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 65.018 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 70.665 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.76966 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 58.868 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 70.497 | 68.294 | 68.728 | 67.191 | none | no |
| a0_db | 70.497 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | yes, 2.5 spreads outside |
| pm_deg (vdd=1.6) | 74.297 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 3.6468e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 65.018 | 61.564 | 61.1 | 61.222 | none | yes, 7.4 spreads outside |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 70.665 | 67.211 | 66.747 | 66.868 | none | yes, 7.4 spreads outside |
| trip_v (vdd=1.6) | 0.76966 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 58.868 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 70.497 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 70.497 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 75.507 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 3.8895e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 66.664 | 63.974 | 63.268 | 64.301 | none | yes, 2.3 spreads outside |
| beta (vtrim=0) | 0.58607 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 71.305 | 68.616 | 67.905 | 68.948 | none | yes, 2.3 spreads outside |
| trip_v (vtrim=0) | 0.76966 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 58.854 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 70.515 | 68.291 | 68.714 | 67.185 | none | no |
| a0_db (vtrim=0) | 70.515 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 2.0 spreads outside |
| pm_deg (vtrim=63) | 76.948 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 3.4786e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 62.807 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.45987 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 69.555 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.76966 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 58.888 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 70.477 | 68.293 | 68.733 | 67.192 | none | no |
| a0_db (vtrim=63) | 69.555 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at fs_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 50.113 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 51.042 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 49.069 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at fs_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.49962 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.5 spreads outside |
| vref_min | 0.95844 | 0.90451 | 0.90784 | 0.90302 | none | yes, 10.5 spreads outside |
| vref_max | 0.96581 | 0.90753 | 0.91025 | 0.90818 | none | yes, 20.4 spreads outside |
| tc_ppm | 61.392 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.95907 | 0.90458 | 0.90791 | 0.90335 | none | yes, 11.2 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.49962 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.5 spreads outside |
| vref_min (vtrim=0) | 0.8537 | 0.80574 | 0.80829 | 0.8048 | none | yes, 13.0 spreads outside |
| vref_max (vtrim=0) | 0.86039 | 0.8085 | 0.81052 | 0.80949 | none | yes, 24.7 spreads outside |
| tc_ppm (vtrim=0) | 62.584 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.85429 | 0.80581 | 0.80836 | 0.80511 | none | yes, 14.1 spreads outside |
| tc_shift_ppm (vtrim=0) | 1.1921 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.49962 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.5 spreads outside |
| vref_min (vtrim=63) | 1.0877 | 1.0264 | 1.0308 | 1.0241 | none | yes, 8.5 spreads outside |
| vref_max (vtrim=63) | 1.0958 | 1.0299 | 1.0336 | 1.0298 | none | yes, 16.4 spreads outside |
| tc_ppm (vtrim=63) | 59.84 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0884 | 1.0264 | 1.0309 | 1.0244 | none | yes, 8.8 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.5514 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at fs_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 23.87 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | yes, 3.5 spreads outside |
| trim_low_mv | 23.87 | 20.48 | 21.184 | 20.419 | none | yes, 3.5 spreads outside |
| trim_high_mv | 24.735 | 20.861 | 21.862 | 20.568 | none | yes, 2.2 spreads outside |
| step_mv | 0.75925 | 0.64585 | 0.67238 | 0.64036 | none | yes, 2.7 spreads outside |
| offset_code0_mv | -23.486 | -20.154 | -20.843 | -20.097 | none | yes, 3.5 spreads outside |
| offset_code63_mv | 24.347 | 20.534 | 21.517 | 20.246 | none | yes, 2.2 spreads outside |
| trim_range_mv (vtrim=0) | 23.845 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 3.5 spreads outside |
| trim_low_mv (vtrim=0) | 23.845 | 20.449 | 21.15 | 20.388 | none | yes, 3.5 spreads outside |
| trim_high_mv (vtrim=0) | 24.773 | 20.908 | 21.918 | 20.612 | none | yes, 2.2 spreads outside |
| step_mv (vtrim=0) | 0.75943 | 0.64611 | 0.67271 | 0.64056 | none | yes, 2.7 spreads outside |
| offset_code0_mv (vtrim=0) | -23.46 | -20.123 | -20.808 | -20.067 | none | yes, 3.6 spreads outside |
| offset_code63_mv (vtrim=0) | 24.384 | 20.581 | 21.573 | 20.289 | none | yes, 2.2 spreads outside |
| trim_range_mv (vtrim=63) | 23.903 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 3.4 spreads outside |
| trim_low_mv (vtrim=63) | 23.903 | 20.522 | 21.233 | 20.459 | none | yes, 3.4 spreads outside |
| trim_high_mv (vtrim=63) | 24.684 | 20.794 | 21.777 | 20.51 | none | yes, 2.3 spreads outside |
| step_mv (vtrim=63) | 0.75897 | 0.64547 | 0.67183 | 0.64007 | none | yes, 2.7 spreads outside |
| offset_code0_mv (vtrim=63) | -23.519 | -20.197 | -20.892 | -20.137 | none | yes, 3.5 spreads outside |
| offset_code63_mv (vtrim=63) | 24.296 | 20.468 | 21.433 | 20.188 | none | yes, 2.3 spreads outside |

### overdrive at fs_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 9.6207e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.76966 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | 4.5342e-05 | -0.00025598 | -0.00022447 | -0.00028003 | none | yes, 4.9 spreads outside |
| shift_high | 0.001393 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | -1.1124e-08 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 1.3178 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 0.54532 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 1.3178 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at fs_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.50074 | 0.47168 | 0.47447 | 0.47365 | none | yes, 9.4 spreads outside |
| start_us (ramp=1e-05) | 8.9375 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.50074 | 0.47168 | 0.47447 | 0.47365 | none | yes, 9.4 spreads outside |

### coreloop at fs_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.805 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 9.4333e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 43.93 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.50074 | 0.47168 | 0.47447 | 0.47365 | none | yes, 9.4 spreads outside |

### trim at fs_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34282 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43528 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.933 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.495 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.85568 | 0.80581 | 0.81033 | 0.80949 | none | yes, 10.0 spreads outside |
| vref_code32_v | 0.96072 | 0.90457 | 0.91019 | 0.90818 | none | yes, 9.0 spreads outside |
| vref_code63_v | 1.0904 | 1.0264 | 1.0336 | 1.0298 | none | yes, 7.9 spreads outside |

### powerdown at fs_m40_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.00018956 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | no |
| vref_pd_mv | 0.00014241 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | no |
| sleep_release_us | 1.7868 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.786 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.01167 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | -0.01167 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 39.085 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at fs_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 75.357 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 4.0471e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 65.701 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 71.348 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.94212 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 64.698 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 71.063 | 68.294 | 68.728 | 67.191 | none | no |
| a0_db | 71.063 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | yes, 3.0 spreads outside |
| pm_deg (vdd=1.6) | 74.297 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 3.6468e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 65.018 | 61.564 | 61.1 | 61.222 | none | yes, 7.4 spreads outside |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 70.665 | 67.211 | 66.747 | 66.868 | none | yes, 7.4 spreads outside |
| trip_v (vdd=1.6) | 0.76966 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 58.868 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 70.497 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 70.497 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 76.703 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 4.3185e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 67.176 | 63.974 | 63.268 | 64.301 | none | yes, 2.8 spreads outside |
| beta (vtrim=0) | 0.58608 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 71.817 | 68.616 | 67.905 | 68.948 | none | yes, 2.8 spreads outside |
| trip_v (vtrim=0) | 0.94212 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 64.685 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 71.061 | 68.291 | 68.714 | 67.185 | none | no |
| a0_db (vtrim=0) | 71.061 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 2.5 spreads outside |
| pm_deg (vtrim=63) | 78.554 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 3.8602e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 63.892 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.45987 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 70.64 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.94212 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 64.716 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 71.063 | 68.293 | 68.733 | 67.192 | none | no |
| a0_db (vtrim=63) | 70.64 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at fs_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 53.777 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 54.85 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 52.581 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at fs_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.50009 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.7 spreads outside |
| vref_min | 0.95928 | 0.90451 | 0.90784 | 0.90302 | none | yes, 10.7 spreads outside |
| vref_max | 0.96665 | 0.90753 | 0.91025 | 0.90818 | none | yes, 20.7 spreads outside |
| tc_ppm | 61.379 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.95989 | 0.90458 | 0.90791 | 0.90335 | none | yes, 11.4 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.50009 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.7 spreads outside |
| vref_min (vtrim=0) | 0.85444 | 0.80574 | 0.80829 | 0.8048 | none | yes, 13.2 spreads outside |
| vref_max (vtrim=0) | 0.86112 | 0.8085 | 0.81052 | 0.80949 | none | yes, 25.0 spreads outside |
| tc_ppm (vtrim=0) | 62.381 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.85501 | 0.80581 | 0.80836 | 0.80511 | none | yes, 14.4 spreads outside |
| tc_shift_ppm (vtrim=0) | 1.0016 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.50009 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.7 spreads outside |
| vref_min (vtrim=63) | 1.0887 | 1.0264 | 1.0308 | 1.0241 | none | yes, 8.6 spreads outside |
| vref_max (vtrim=63) | 1.0968 | 1.0299 | 1.0336 | 1.0298 | none | yes, 16.6 spreads outside |
| tc_ppm (vtrim=63) | 60.026 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0893 | 1.0264 | 1.0309 | 1.0244 | none | yes, 9.0 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.3525 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at fs_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 21.774 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 21.774 | 20.48 | 21.184 | 20.419 | none | no |
| trim_high_mv | 22.568 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.69269 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -21.424 | -20.154 | -20.843 | -20.097 | none | no |
| offset_code63_mv | 22.215 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 21.752 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 21.752 | 20.449 | 21.15 | 20.388 | none | no |
| trim_high_mv (vtrim=0) | 22.602 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.69289 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -21.402 | -20.123 | -20.808 | -20.067 | none | no |
| offset_code63_mv (vtrim=0) | 22.25 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 21.803 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 21.803 | 20.522 | 21.233 | 20.459 | none | no |
| trim_high_mv (vtrim=63) | 22.521 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.69242 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -21.453 | -20.197 | -20.892 | -20.137 | none | no |
| offset_code63_mv (vtrim=63) | 22.169 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at fs_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 9.4212e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.94212 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | 7.7996e-05 | -0.00025598 | -0.00022447 | -0.00028003 | none | yes, 5.4 spreads outside |
| shift_high | 0.001304 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | -1.091e-08 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 0.83714 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 0.70684 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 0.83714 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at fs_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.50125 | 0.47168 | 0.47447 | 0.47365 | none | yes, 9.6 spreads outside |
| start_us (ramp=1e-05) | 5.8625 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.50125 | 0.47168 | 0.47447 | 0.47365 | none | yes, 9.6 spreads outside |

### coreloop at fs_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.716 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 9.5641e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 44.646 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.50125 | 0.47168 | 0.47447 | 0.47365 | none | yes, 9.6 spreads outside |

### trim at fs_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34283 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43532 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.933 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.495 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.8565 | 0.80581 | 0.81033 | 0.80949 | none | yes, 10.2 spreads outside |
| vref_code32_v | 0.96163 | 0.90457 | 0.91019 | 0.90818 | none | yes, 9.2 spreads outside |
| vref_code63_v | 1.0914 | 1.0264 | 1.0336 | 1.0298 | none | yes, 8.0 spreads outside |

### powerdown at fs_m40_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.00022699 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | no |
| vref_pd_mv | 0.00014137 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | no |
| sleep_release_us | 1.7855 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.786 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.011751 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | -0.011751 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 40.768 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at fs_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 67.237 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 3.1008e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 59.685 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 65.332 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.8273 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 56.937 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 63.486 | 68.294 | 68.728 | 67.191 | none | yes, 2.4 spreads outside |
| a0_db | 63.486 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | yes, 3.1 spreads outside |
| pm_deg (vdd=1.6) | 67.237 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 3.1008e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 59.685 | 61.564 | 61.1 | 61.222 | none | yes, 3.0 spreads outside |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 65.332 | 67.211 | 66.747 | 66.868 | none | yes, 3.0 spreads outside |
| trip_v (vdd=1.6) | 0.8273 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 56.937 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 63.486 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 63.486 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 68.101 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 3.298e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 61.18 | 63.974 | 63.268 | 64.301 | none | yes, 2.0 spreads outside |
| beta (vtrim=0) | 0.58599 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 65.823 | 68.616 | 67.905 | 68.948 | none | no |
| trip_v (vtrim=0) | 0.8273 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 56.919 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 63.503 | 68.291 | 68.714 | 67.185 | none | yes, 2.4 spreads outside |
| a0_db (vtrim=0) | 63.503 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 3.3 spreads outside |
| pm_deg (vtrim=63) | 69.553 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.9505e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 57.484 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.45996 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 64.23 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.8273 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 56.966 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 63.471 | 68.293 | 68.733 | 67.192 | none | yes, 2.4 spreads outside |
| a0_db (vtrim=63) | 63.471 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at fs_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 52.26 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 53.661 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 50.532 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at fs_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.49962 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.5 spreads outside |
| vref_min | 0.95844 | 0.90451 | 0.90784 | 0.90302 | none | yes, 10.5 spreads outside |
| vref_max | 0.96581 | 0.90753 | 0.91025 | 0.90818 | none | yes, 20.4 spreads outside |
| tc_ppm | 61.392 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.95907 | 0.90458 | 0.90791 | 0.90335 | none | yes, 11.2 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.49962 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.5 spreads outside |
| vref_min (vtrim=0) | 0.8537 | 0.80574 | 0.80829 | 0.8048 | none | yes, 13.0 spreads outside |
| vref_max (vtrim=0) | 0.86039 | 0.8085 | 0.81052 | 0.80949 | none | yes, 24.7 spreads outside |
| tc_ppm (vtrim=0) | 62.584 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.85429 | 0.80581 | 0.80836 | 0.80511 | none | yes, 14.1 spreads outside |
| tc_shift_ppm (vtrim=0) | 1.1921 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.49962 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.5 spreads outside |
| vref_min (vtrim=63) | 1.0877 | 1.0264 | 1.0308 | 1.0241 | none | yes, 8.5 spreads outside |
| vref_max (vtrim=63) | 1.0958 | 1.0299 | 1.0336 | 1.0298 | none | yes, 16.4 spreads outside |
| tc_ppm (vtrim=63) | 59.84 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0884 | 1.0264 | 1.0309 | 1.0244 | none | yes, 8.8 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.5514 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at fs_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 23.599 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | yes, 3.2 spreads outside |
| trim_low_mv | 23.599 | 20.48 | 21.184 | 20.419 | none | yes, 3.2 spreads outside |
| trim_high_mv | 23.819 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.74082 | 0.64585 | 0.67238 | 0.64036 | none | yes, 2.1 spreads outside |
| offset_code0_mv | -23.227 | -20.154 | -20.843 | -20.097 | none | yes, 3.2 spreads outside |
| offset_code63_mv | 23.445 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 23.551 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 3.2 spreads outside |
| trim_low_mv (vtrim=0) | 23.551 | 20.449 | 21.15 | 20.388 | none | yes, 3.2 spreads outside |
| trim_high_mv (vtrim=0) | 23.884 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.74109 | 0.64611 | 0.67271 | 0.64056 | none | yes, 2.1 spreads outside |
| offset_code0_mv (vtrim=0) | -23.179 | -20.123 | -20.808 | -20.067 | none | yes, 3.2 spreads outside |
| offset_code63_mv (vtrim=0) | 23.51 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 23.661 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | yes, 3.1 spreads outside |
| trim_low_mv (vtrim=63) | 23.661 | 20.522 | 21.233 | 20.459 | none | yes, 3.1 spreads outside |
| trim_high_mv (vtrim=63) | 23.728 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.74038 | 0.64547 | 0.67183 | 0.64007 | none | yes, 2.2 spreads outside |
| offset_code0_mv (vtrim=63) | -23.289 | -20.197 | -20.892 | -20.137 | none | yes, 3.2 spreads outside |
| offset_code63_mv (vtrim=63) | 23.355 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at fs_85_1v6_rclow

Failed run: `the post of bench overdrive exited with 1: figures: overdrive: the output never falls below 0.827299 V after 1e-06 s; see build/crossings/fs_85_1v6_rclow/spec/overdrive/fs_85_1v6_rclow/post.log`

### corestart at fs_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.50364 | 0.47168 | 0.47447 | 0.47365 | none | yes, 10.5 spreads outside |
| start_us (ramp=1e-05) | 5.5875 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.50364 | 0.47168 | 0.47447 | 0.47365 | none | yes, 10.5 spreads outside |

### coreloop at fs_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 83.552 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 8.8251e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 44.348 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.50364 | 0.47168 | 0.47447 | 0.47365 | none | yes, 10.5 spreads outside |

### trim at fs_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34225 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43429 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.915 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.464 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.86039 | 0.80581 | 0.81033 | 0.80949 | none | yes, 11.1 spreads outside |
| vref_code32_v | 0.96581 | 0.90457 | 0.91019 | 0.90818 | none | yes, 9.9 spreads outside |
| vref_code63_v | 1.0958 | 1.0264 | 1.0336 | 1.0298 | none | yes, 8.6 spreads outside |

### powerdown at fs_85_1v6_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.086702 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | yes, 2.2 spreads outside |
| vref_pd_mv | 0.14664 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | yes, 3.6 spreads outside |
| sleep_release_us | 1.786 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.786 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.28214 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | 0.28214 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 42.437 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at fs_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 67.204 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 3.3294e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 62.269 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 67.916 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.98403 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 60.883 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 67.095 | 68.294 | 68.728 | 67.191 | none | no |
| a0_db | 67.095 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vdd=1.6) | 67.237 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 3.1008e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 59.685 | 61.564 | 61.1 | 61.222 | none | yes, 3.0 spreads outside |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 65.332 | 67.211 | 66.747 | 66.868 | none | yes, 3.0 spreads outside |
| trip_v (vdd=1.6) | 0.8273 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 56.937 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 63.486 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 63.486 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 68.192 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 3.5388e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 63.729 | 63.974 | 63.268 | 64.301 | none | no |
| beta (vtrim=0) | 0.58599 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 68.371 | 68.616 | 67.905 | 68.948 | none | no |
| trip_v (vtrim=0) | 0.98403 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 60.867 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 67.099 | 68.291 | 68.714 | 67.185 | none | no |
| a0_db (vtrim=0) | 67.099 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vtrim=63) | 69.964 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 3.1695e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 60.448 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.45996 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 67.194 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.98403 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 60.904 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 67.088 | 68.293 | 68.733 | 67.192 | none | no |
| a0_db (vtrim=63) | 67.088 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at fs_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 53.94 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 55.128 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 52.604 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at fs_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.50009 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.7 spreads outside |
| vref_min | 0.95928 | 0.90451 | 0.90784 | 0.90302 | none | yes, 10.7 spreads outside |
| vref_max | 0.96665 | 0.90753 | 0.91025 | 0.90818 | none | yes, 20.7 spreads outside |
| tc_ppm | 61.379 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.95989 | 0.90458 | 0.90791 | 0.90335 | none | yes, 11.4 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.50009 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.7 spreads outside |
| vref_min (vtrim=0) | 0.85444 | 0.80574 | 0.80829 | 0.8048 | none | yes, 13.2 spreads outside |
| vref_max (vtrim=0) | 0.86112 | 0.8085 | 0.81052 | 0.80949 | none | yes, 25.0 spreads outside |
| tc_ppm (vtrim=0) | 62.381 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.85501 | 0.80581 | 0.80836 | 0.80511 | none | yes, 14.4 spreads outside |
| tc_shift_ppm (vtrim=0) | 1.0016 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.50009 | 0.47162 | 0.47335 | 0.47084 | none | yes, 10.7 spreads outside |
| vref_min (vtrim=63) | 1.0887 | 1.0264 | 1.0308 | 1.0241 | none | yes, 8.6 spreads outside |
| vref_max (vtrim=63) | 1.0968 | 1.0299 | 1.0336 | 1.0298 | none | yes, 16.6 spreads outside |
| tc_ppm (vtrim=63) | 60.026 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0893 | 1.0264 | 1.0309 | 1.0244 | none | yes, 9.0 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.3525 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at fs_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 22.076 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 22.076 | 20.48 | 21.184 | 20.419 | none | no |
| trim_high_mv | 22.329 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.69376 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -21.727 | -20.154 | -20.843 | -20.097 | none | no |
| offset_code63_mv | 21.98 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 22.041 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 22.041 | 20.449 | 21.15 | 20.388 | none | no |
| trim_high_mv (vtrim=0) | 22.378 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.69398 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -21.693 | -20.123 | -20.808 | -20.067 | none | no |
| offset_code63_mv (vtrim=0) | 22.028 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 22.121 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 22.121 | 20.522 | 21.233 | 20.459 | none | no |
| trim_high_mv (vtrim=63) | 22.264 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.69346 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -21.773 | -20.197 | -20.892 | -20.137 | none | no |
| offset_code63_mv (vtrim=63) | 21.915 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at fs_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 9.8403e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.98403 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | -0.00020944 | -0.00025598 | -0.00022447 | -0.00028003 | none | no |
| shift_high | 0.0010938 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | -2.0599e-09 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 0.56171 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 0.81178 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 0.81178 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at fs_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.50408 | 0.47168 | 0.47447 | 0.47365 | none | yes, 10.6 spreads outside |
| start_us (ramp=1e-05) | 3.7125 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.50408 | 0.47168 | 0.47447 | 0.47365 | none | yes, 10.6 spreads outside |

### coreloop at fs_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 83.458 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 8.8962e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 44.67 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.50408 | 0.47168 | 0.47447 | 0.47365 | none | yes, 10.6 spreads outside |

### trim at fs_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34233 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43445 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.917 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.469 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.86112 | 0.80581 | 0.81033 | 0.80949 | none | yes, 11.2 spreads outside |
| vref_code32_v | 0.96665 | 0.90457 | 0.91019 | 0.90818 | none | yes, 10.0 spreads outside |
| vref_code63_v | 1.0968 | 1.0264 | 1.0336 | 1.0298 | none | yes, 8.8 spreads outside |

### powerdown at fs_85_2v0_rclow

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.089189 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | yes, 2.3 spreads outside |
| vref_pd_mv | 0.12042 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | yes, 2.8 spreads outside |
| sleep_release_us | 1.7859 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.785 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.24166 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | 0.24166 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 43.716 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at fs_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 77.643 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.5218e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 61.134 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52196 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 66.781 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.7697 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 46.844 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 67.39 | 68.294 | 68.728 | 67.191 | none | no |
| a0_db | 66.781 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vdd=1.6) | 77.643 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 2.5218e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 61.134 | 61.564 | 61.1 | 61.222 | none | no |
| beta (vdd=1.6) | 0.52196 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 66.781 | 67.211 | 66.747 | 66.868 | none | no |
| trip_v (vdd=1.6) | 0.7697 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 46.844 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 67.39 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 66.781 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 80.09 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 2.71e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 63.238 | 63.974 | 63.268 | 64.301 | none | no |
| beta (vtrim=0) | 0.58601 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 67.879 | 68.616 | 67.905 | 68.948 | none | no |
| trip_v (vtrim=0) | 0.7697 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 46.824 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 67.408 | 68.291 | 68.714 | 67.185 | none | no |
| a0_db (vtrim=0) | 67.408 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vtrim=63) | 79.243 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.3837e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 58.229 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.45992 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 64.976 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.7697 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 46.874 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 67.365 | 68.293 | 68.733 | 67.192 | none | no |
| a0_db (vtrim=63) | 64.976 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at fs_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 50.222 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 51.187 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 49.101 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at fs_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.48718 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.5 spreads outside |
| vref_min | 0.93431 | 0.90451 | 0.90784 | 0.90302 | none | yes, 5.5 spreads outside |
| vref_max | 0.93978 | 0.90753 | 0.91025 | 0.90818 | none | yes, 10.9 spreads outside |
| tc_ppm | 46.735 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.93434 | 0.90458 | 0.90791 | 0.90335 | none | yes, 5.8 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.48718 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.5 spreads outside |
| vref_min (vtrim=0) | 0.83236 | 0.80574 | 0.80829 | 0.8048 | none | yes, 6.9 spreads outside |
| vref_max (vtrim=0) | 0.83714 | 0.8085 | 0.81052 | 0.80949 | none | yes, 13.2 spreads outside |
| tc_ppm (vtrim=0) | 45.903 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.83237 | 0.80581 | 0.80836 | 0.80511 | none | yes, 7.4 spreads outside |
| tc_shift_ppm (vtrim=0) | 0.83203 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.48718 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.5 spreads outside |
| vref_min (vtrim=63) | 1.0601 | 1.0264 | 1.0308 | 1.0241 | none | yes, 4.4 spreads outside |
| vref_max (vtrim=63) | 1.0664 | 1.0299 | 1.0336 | 1.0298 | none | yes, 8.6 spreads outside |
| tc_ppm (vtrim=63) | 47.856 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0601 | 1.0264 | 1.0309 | 1.0244 | none | yes, 4.5 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.1207 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at fs_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 22.16 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 22.16 | 20.48 | 21.184 | 20.419 | none | no |
| trim_high_mv | 22.878 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.70352 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -21.803 | -20.154 | -20.843 | -20.097 | none | no |
| offset_code63_mv | 22.518 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 22.124 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 22.124 | 20.449 | 21.15 | 20.388 | none | no |
| trim_high_mv (vtrim=0) | 22.935 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.70384 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -21.767 | -20.123 | -20.808 | -20.067 | none | no |
| offset_code63_mv (vtrim=0) | 22.575 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 22.21 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 22.21 | 20.522 | 21.233 | 20.459 | none | no |
| trim_high_mv (vtrim=63) | 22.793 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.70298 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -21.854 | -20.197 | -20.892 | -20.137 | none | no |
| offset_code63_mv (vtrim=63) | 22.433 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at fs_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 9.6213e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.7697 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | -0.0002084 | -0.00025598 | -0.00022447 | -0.00028003 | none | no |
| shift_high | 0.0014864 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | -8.0414e-09 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 1.7219 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 0.80046 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 1.7219 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at fs_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.48989 | 0.47168 | 0.47447 | 0.47365 | none | yes, 5.5 spreads outside |
| start_us (ramp=1e-05) | 12.812 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.48989 | 0.47168 | 0.47447 | 0.47365 | none | yes, 5.5 spreads outside |

### coreloop at fs_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 85.903 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.6597e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 43.779 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.48989 | 0.47168 | 0.47447 | 0.47365 | none | yes, 5.5 spreads outside |

### trim at fs_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34247 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43461 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.921 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.475 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.83714 | 0.80581 | 0.81033 | 0.80949 | none | yes, 5.9 spreads outside |
| vref_code32_v | 0.93978 | 0.90457 | 0.91019 | 0.90818 | none | yes, 5.3 spreads outside |
| vref_code63_v | 1.0664 | 1.0264 | 1.0336 | 1.0298 | none | yes, 4.6 spreads outside |

### powerdown at fs_m40_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.0001777 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | no |
| vref_pd_mv | 0.00018002 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | no |
| sleep_release_us | 1.7868 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.786 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.026855 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | 0.026855 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 28.897 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at fs_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 79.147 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.8036e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 62.289 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 67.936 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.94216 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 51.332 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 67.642 | 68.294 | 68.728 | 67.191 | none | no |
| a0_db | 67.642 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vdd=1.6) | 77.643 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 2.5218e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 61.134 | 61.564 | 61.1 | 61.222 | none | no |
| beta (vdd=1.6) | 0.52196 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 66.781 | 67.211 | 66.747 | 66.868 | none | no |
| trip_v (vdd=1.6) | 0.7697 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 46.844 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 67.39 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 66.781 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | no |
| pm_deg (vtrim=0) | 81.652 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 3.0106e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 64.174 | 63.974 | 63.268 | 64.301 | none | no |
| beta (vtrim=0) | 0.58601 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 68.816 | 68.616 | 67.905 | 68.948 | none | no |
| trip_v (vtrim=0) | 0.94216 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 51.314 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 67.63 | 68.291 | 68.714 | 67.185 | none | no |
| a0_db (vtrim=0) | 67.63 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |
| pm_deg (vtrim=63) | 81.648 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.6614e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 59.827 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.45992 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 66.574 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.94216 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 51.359 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 67.648 | 68.293 | 68.733 | 67.192 | none | no |
| a0_db (vtrim=63) | 66.574 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at fs_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 52.601 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 53.704 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 51.346 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at fs_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.48768 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.7 spreads outside |
| vref_min | 0.93524 | 0.90451 | 0.90784 | 0.90302 | none | yes, 5.7 spreads outside |
| vref_max | 0.94078 | 0.90753 | 0.91025 | 0.90818 | none | yes, 11.2 spreads outside |
| tc_ppm | 47.348 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.93527 | 0.90458 | 0.90791 | 0.90335 | none | yes, 6.0 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.48768 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.7 spreads outside |
| vref_min (vtrim=0) | 0.83317 | 0.80574 | 0.80829 | 0.8048 | none | yes, 7.1 spreads outside |
| vref_max (vtrim=0) | 0.83803 | 0.8085 | 0.81052 | 0.80949 | none | yes, 13.6 spreads outside |
| tc_ppm (vtrim=0) | 46.596 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.83319 | 0.80581 | 0.80836 | 0.80511 | none | yes, 7.6 spreads outside |
| tc_shift_ppm (vtrim=0) | 0.75205 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.48768 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.7 spreads outside |
| vref_min (vtrim=63) | 1.0611 | 1.0264 | 1.0308 | 1.0241 | none | yes, 4.5 spreads outside |
| vref_max (vtrim=63) | 1.0676 | 1.0299 | 1.0336 | 1.0298 | none | yes, 8.9 spreads outside |
| tc_ppm (vtrim=63) | 48.358 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0612 | 1.0264 | 1.0309 | 1.0244 | none | yes, 4.7 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.0099 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at fs_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 20.252 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 20.252 | 20.48 | 21.184 | 20.419 | none | no |
| trim_high_mv | 20.929 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.64328 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -19.926 | -20.154 | -20.843 | -20.097 | none | no |
| offset_code63_mv | 20.601 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 20.22 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 20.22 | 20.449 | 21.15 | 20.388 | none | no |
| trim_high_mv (vtrim=0) | 20.979 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.64358 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -19.895 | -20.123 | -20.808 | -20.067 | none | no |
| offset_code63_mv (vtrim=0) | 20.651 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 20.294 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 20.294 | 20.522 | 21.233 | 20.459 | none | no |
| trim_high_mv (vtrim=63) | 20.858 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.64285 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -19.969 | -20.197 | -20.892 | -20.137 | none | no |
| offset_code63_mv (vtrim=63) | 20.53 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at fs_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 9.4216e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.94216 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | -0.00015627 | -0.00025598 | -0.00022447 | -0.00028003 | none | no |
| shift_high | 0.00139 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | -7.2479e-09 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 1.236 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 1.055 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 1.236 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at fs_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.49044 | 0.47168 | 0.47447 | 0.47365 | none | yes, 5.7 spreads outside |
| start_us (ramp=1e-05) | 9.3375 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.49044 | 0.47168 | 0.47447 | 0.47365 | none | yes, 5.7 spreads outside |

### coreloop at fs_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 85.834 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.7444e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 44.283 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.49044 | 0.47168 | 0.47447 | 0.47365 | none | yes, 5.7 spreads outside |

### trim at fs_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34249 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.4347 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.922 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.477 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.83803 | 0.80581 | 0.81033 | 0.80949 | none | yes, 6.1 spreads outside |
| vref_code32_v | 0.94078 | 0.90457 | 0.91019 | 0.90818 | none | yes, 5.4 spreads outside |
| vref_code63_v | 1.0676 | 1.0264 | 1.0336 | 1.0298 | none | yes, 4.7 spreads outside |

### powerdown at fs_m40_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.00022364 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | no |
| vref_pd_mv | 0.00016999 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | no |
| sleep_release_us | 1.7855 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.786 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.013443 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | 0.013443 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 30.248 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at fs_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 69.464 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.1491e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 56.418 | 62.168 | 61.1 | 62.772 | none | yes, 2.8 spreads outside |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 62.065 | 67.815 | 66.747 | 68.418 | none | yes, 2.8 spreads outside |
| trip_v | 0.82734 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 45.938 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 61.485 | 68.294 | 68.728 | 67.191 | none | yes, 3.7 spreads outside |
| a0_db | 61.485 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | yes, 4.9 spreads outside |
| pm_deg (vdd=1.6) | 69.464 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 2.1491e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 56.418 | 61.564 | 61.1 | 61.222 | none | yes, 10.1 spreads outside |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 62.065 | 67.211 | 66.747 | 66.868 | none | yes, 10.1 spreads outside |
| trip_v (vdd=1.6) | 0.82734 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 45.938 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 61.485 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 61.485 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | yes, 2.1 spreads outside |
| pm_deg (vtrim=0) | 71.752 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 2.306e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 58.386 | 63.974 | 63.268 | 64.301 | none | yes, 4.7 spreads outside |
| beta (vtrim=0) | 0.58593 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 63.029 | 68.616 | 67.905 | 68.948 | none | yes, 4.7 spreads outside |
| trip_v (vtrim=0) | 0.82734 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 45.912 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 61.497 | 68.291 | 68.714 | 67.185 | none | yes, 3.7 spreads outside |
| a0_db (vtrim=0) | 61.497 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 5.1 spreads outside |
| pm_deg (vtrim=63) | 70.106 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.0138e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 53.547 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.46001 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 60.292 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.82734 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 45.982 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 61.473 | 68.293 | 68.733 | 67.192 | none | yes, 3.7 spreads outside |
| a0_db (vtrim=63) | 60.292 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at fs_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 51.454 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 52.89 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 49.694 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at fs_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.48718 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.5 spreads outside |
| vref_min | 0.93431 | 0.90451 | 0.90784 | 0.90302 | none | yes, 5.5 spreads outside |
| vref_max | 0.93978 | 0.90753 | 0.91025 | 0.90818 | none | yes, 10.9 spreads outside |
| tc_ppm | 46.735 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.93434 | 0.90458 | 0.90791 | 0.90335 | none | yes, 5.8 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.48718 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.5 spreads outside |
| vref_min (vtrim=0) | 0.83236 | 0.80574 | 0.80829 | 0.8048 | none | yes, 6.9 spreads outside |
| vref_max (vtrim=0) | 0.83714 | 0.8085 | 0.81052 | 0.80949 | none | yes, 13.2 spreads outside |
| tc_ppm (vtrim=0) | 45.903 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.83237 | 0.80581 | 0.80836 | 0.80511 | none | yes, 7.4 spreads outside |
| tc_shift_ppm (vtrim=0) | 0.83203 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.48718 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.5 spreads outside |
| vref_min (vtrim=63) | 1.0601 | 1.0264 | 1.0308 | 1.0241 | none | yes, 4.4 spreads outside |
| vref_max (vtrim=63) | 1.0664 | 1.0299 | 1.0336 | 1.0298 | none | yes, 8.6 spreads outside |
| tc_ppm (vtrim=63) | 47.856 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0601 | 1.0264 | 1.0309 | 1.0244 | none | yes, 4.5 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.1207 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at fs_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 21.492 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 21.492 | 20.48 | 21.184 | 20.419 | none | no |
| trim_high_mv | 21.515 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.67191 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -21.154 | -20.154 | -20.843 | -20.097 | none | no |
| offset_code63_mv | 21.176 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 21.428 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 21.428 | 20.449 | 21.15 | 20.388 | none | no |
| trim_high_mv (vtrim=0) | 21.607 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.67233 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -21.09 | -20.123 | -20.808 | -20.067 | none | no |
| offset_code63_mv (vtrim=0) | 21.267 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 21.379 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 21.581 | 20.522 | 21.233 | 20.459 | none | no |
| trim_high_mv (vtrim=63) | 21.379 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.67118 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -21.244 | -20.197 | -20.892 | -20.137 | none | no |
| offset_code63_mv (vtrim=63) | 21.041 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at fs_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 0.00010342 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | yes, 2.1 spreads outside |
| trip_v | 0.82734 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | -0.0005494 | -0.00025598 | -0.00022447 | -0.00028003 | none | yes, 4.8 spreads outside |
| shift_high | 0.0011794 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | -9.3079e-10 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 1.4036 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 0.94581 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 1.4036 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at fs_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.48909 | 0.47168 | 0.47447 | 0.47365 | none | yes, 5.2 spreads outside |
| start_us (ramp=1e-05) | 7.8375 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.48909 | 0.47168 | 0.47447 | 0.47365 | none | yes, 5.2 spreads outside |

### coreloop at fs_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.761 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.2843e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 43.95 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.48909 | 0.47168 | 0.47447 | 0.47365 | none | yes, 5.2 spreads outside |

### trim at fs_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34188 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43353 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.903 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.442 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.83549 | 0.80581 | 0.81033 | 0.80949 | none | yes, 5.6 spreads outside |
| vref_code32_v | 0.93773 | 0.90457 | 0.91019 | 0.90818 | none | yes, 4.9 spreads outside |
| vref_code63_v | 1.0638 | 1.0264 | 1.0336 | 1.0298 | none | yes, 4.2 spreads outside |

### powerdown at fs_85_1v6_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.086702 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | yes, 2.2 spreads outside |
| vref_pd_mv | 0.1476 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | yes, 3.6 spreads outside |
| sleep_release_us | 1.786 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.786 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.33907 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | 0.33907 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 31.295 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |

### loop at fs_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 69.991 | 73.427 | 80.207 | 67.636 | phase_margin, at least 55: met on the schematic | no |
| crossover_hz | 2.3146e+05 | 2.9923e+05 | 2.6974e+05 | 3.4098e+05 | none | no |
| t0_db | 58.771 | 62.168 | 61.1 | 62.772 | none | no |
| beta | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db | 64.418 | 67.815 | 66.747 | 68.418 | none | no |
| trip_v | 0.98407 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us | 48.977 | 54.084 | 48.117 | 61.187 | none | no |
| a_cal_db | 63.159 | 68.294 | 68.728 | 67.191 | none | yes, 2.6 spreads outside |
| a0_db | 63.159 | 67.815 | 66.747 | 67.191 | open_loop_gain, at least 60: met on the schematic | yes, 3.4 spreads outside |
| pm_deg (vdd=1.6) | 69.464 | 73.214 | 80.207 | 67.476 | none | no |
| crossover_hz (vdd=1.6) | 2.1491e+05 | 2.8656e+05 | 2.6974e+05 | 3.1767e+05 | none | no |
| t0_db (vdd=1.6) | 56.418 | 61.564 | 61.1 | 61.222 | none | yes, 10.1 spreads outside |
| beta (vdd=1.6) | 0.52197 | 0.52197 | 0.52194 | 0.52199 | none | no |
| a_normal_db (vdd=1.6) | 62.065 | 67.211 | 66.747 | 66.868 | none | yes, 10.1 spreads outside |
| trip_v (vdd=1.6) | 0.82734 | 0.71307 | 0.66719 | 0.75321 | none | no |
| gm1_us (vdd=1.6) | 45.938 | 52.017 | 48.117 | 57.336 | none | no |
| a_cal_db (vdd=1.6) | 61.485 | 68.03 | 68.728 | 65.354 | none | no |
| a0_db (vdd=1.6) | 61.485 | 67.211 | 66.747 | 65.354 | open_loop_gain_low_supply, at least 60: met on the schematic | yes, 2.1 spreads outside |
| pm_deg (vtrim=0) | 72.325 | 75.057 | 85.555 | 68.699 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=0) | 2.4789e+05 | 3.1977e+05 | 2.9364e+05 | 3.6238e+05 | none | no |
| t0_db (vtrim=0) | 60.718 | 63.974 | 63.268 | 64.301 | none | yes, 2.5 spreads outside |
| beta (vtrim=0) | 0.58593 | 0.58599 | 0.58632 | 0.58568 | none | no |
| a_normal_db (vtrim=0) | 65.361 | 68.616 | 67.905 | 68.948 | none | yes, 2.4 spreads outside |
| trip_v (vtrim=0) | 0.98407 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=0) | 48.954 | 54.067 | 48.097 | 61.171 | none | no |
| a_cal_db (vtrim=0) | 63.145 | 68.291 | 68.714 | 67.185 | none | yes, 2.6 spreads outside |
| a0_db (vtrim=0) | 63.145 | 68.291 | 67.905 | 67.185 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | yes, 3.7 spreads outside |
| pm_deg (vtrim=63) | 71.483 | 75.604 | 80.818 | 70.2 | vtrim_ends_phase_margin, at least 55: met on the schematic | no |
| crossover_hz (vtrim=63) | 2.1808e+05 | 2.8379e+05 | 2.5374e+05 | 3.2462e+05 | none | no |
| t0_db (vtrim=63) | 56.15 | 59.836 | 58.123 | 60.866 | none | no |
| beta (vtrim=63) | 0.46001 | 0.45995 | 0.45958 | 0.46031 | none | no |
| a_normal_db (vtrim=63) | 62.894 | 66.581 | 64.875 | 67.605 | none | no |
| trip_v (vtrim=63) | 0.98407 | 0.79788 | 0.66719 | 0.89847 | none | no |
| gm1_us (vtrim=63) | 49.012 | 54.109 | 48.148 | 61.208 | none | no |
| a_cal_db (vtrim=63) | 63.168 | 68.293 | 68.733 | 67.192 | none | yes, 2.6 spreads outside |
| a0_db (vtrim=63) | 62.894 | 66.581 | 64.875 | 67.192 | vtrim_ends_open_loop_gain, at least 60: met on the schematic | no |

### psrr at fs_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| psrr_db | 52.592 | 52.483 | 49.483 | 53.572 | psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=0) | 53.809 | 53.569 | 50.499 | 54.67 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |
| psrr_db (vtrim=63) | 51.189 | 51.253 | 48.311 | 52.345 | vtrim_ends_psrr_dc, at least 26: met on the schematic | no |

### tc at fs_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| vcore_min | 0.48768 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.7 spreads outside |
| vref_min | 0.93524 | 0.90451 | 0.90784 | 0.90302 | none | yes, 5.7 spreads outside |
| vref_max | 0.94078 | 0.90753 | 0.91025 | 0.90818 | none | yes, 11.2 spreads outside |
| tc_ppm | 47.348 | 26.663 | 21.242 | 45.639 | temperature_coefficient, at most 220: met on the schematic; temperature_coefficient_goal (stretch), at most 120: met on the schematic | no |
| vref_27c_v | 0.93527 | 0.90458 | 0.90791 | 0.90335 | none | yes, 6.0 spreads outside |
| tc_shift_ppm | 0 | 0 | 0 | 0 | none | no |
| vcore_min (vtrim=0) | 0.48768 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.7 spreads outside |
| vref_min (vtrim=0) | 0.83317 | 0.80574 | 0.80829 | 0.8048 | none | yes, 7.1 spreads outside |
| vref_max (vtrim=0) | 0.83803 | 0.8085 | 0.81052 | 0.80949 | none | yes, 13.6 spreads outside |
| tc_ppm (vtrim=0) | 46.596 | 27.412 | 22.082 | 46.538 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=0) | 0.83319 | 0.80581 | 0.80836 | 0.80511 | none | yes, 7.6 spreads outside |
| tc_shift_ppm (vtrim=0) | 0.75205 | 0.74925 | 0.84003 | 0.89856 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |
| vcore_min (vtrim=63) | 0.48768 | 0.47162 | 0.47335 | 0.47084 | none | yes, 5.7 spreads outside |
| vref_min (vtrim=63) | 1.0611 | 1.0264 | 1.0308 | 1.0241 | none | yes, 4.5 spreads outside |
| vref_max (vtrim=63) | 1.0676 | 1.0299 | 1.0336 | 1.0298 | none | yes, 8.9 spreads outside |
| tc_ppm (vtrim=63) | 48.358 | 27.394 | 21.459 | 44.409 | vtrim_ends_temperature_coefficient, at most 220: met on the schematic | no |
| vref_27c_v (vtrim=63) | 1.0612 | 1.0264 | 1.0309 | 1.0244 | none | yes, 4.7 spreads outside |
| tc_shift_ppm (vtrim=63) | 1.0099 | 0.7314 | 0.21712 | 1.2299 | vtrim_ends_tc_shift, at most 5: met on the schematic | no |

### dac at fs_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trim_range_mv | 20.144 | 20.48 | 21.184 | 20.419 | trim_range, at least 16: met on the schematic | no |
| trim_low_mv | 20.144 | 20.48 | 21.184 | 20.419 | none | no |
| trim_high_mv | 20.247 | 20.861 | 21.862 | 20.568 | none | no |
| step_mv | 0.63104 | 0.64585 | 0.67238 | 0.64036 | none | no |
| offset_code0_mv | -19.827 | -20.154 | -20.843 | -20.097 | none | no |
| offset_code63_mv | 19.929 | 20.534 | 21.517 | 20.246 | none | no |
| trim_range_mv (vtrim=0) | 20.095 | 20.449 | 21.15 | 20.388 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=0) | 20.095 | 20.449 | 21.15 | 20.388 | none | no |
| trim_high_mv (vtrim=0) | 20.317 | 20.908 | 21.918 | 20.612 | none | no |
| step_mv (vtrim=0) | 0.63137 | 0.64611 | 0.67271 | 0.64056 | none | no |
| offset_code0_mv (vtrim=0) | -19.778 | -20.123 | -20.808 | -20.067 | none | no |
| offset_code63_mv (vtrim=0) | 19.998 | 20.581 | 21.573 | 20.289 | none | no |
| trim_range_mv (vtrim=63) | 20.145 | 20.522 | 21.233 | 20.459 | vtrim_ends_trim_range, at least 16: met on the schematic | no |
| trim_low_mv (vtrim=63) | 20.211 | 20.522 | 21.233 | 20.459 | none | no |
| trim_high_mv (vtrim=63) | 20.145 | 20.794 | 21.777 | 20.51 | none | no |
| step_mv (vtrim=63) | 0.63051 | 0.64547 | 0.67183 | 0.64007 | none | no |
| offset_code0_mv (vtrim=63) | -19.895 | -20.197 | -20.892 | -20.137 | none | no |
| offset_code63_mv (vtrim=63) | 19.827 | 20.468 | 21.433 | 20.188 | none | no |

### overdrive at fs_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| trip_time | 9.8407e-05 | 8.8653e-05 | 8.3398e-05 | 8.9847e-05 | none | no |
| trip_v | 0.98407 | 0.79788 | 0.66718 | 0.89847 | none | no |
| shift_low | -0.00046874 | -0.00025598 | -0.00022447 | -0.00028003 | none | yes, 3.4 spreads outside |
| shift_high | 0.0011526 | 0.0012115 | 0.0014253 | 0.0010167 | none | no |
| balance_current | 6.2561e-10 | -4.837e-09 | -8.3466e-09 | -9.0027e-10 | none | no |
| recovery_fall_us | 0.77973 | 1.0254 | 1.7752 | 0.49714 | none | no |
| recovery_rise_us | 1.3028 | 0.99657 | 1.3363 | 0.8536 | none | no |
| recovery_us | 1.3028 | 1.0254 | 1.7752 | 0.8536 | comparator_recovery, at most 3: met on the schematic | no |

### corestart at fs_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| start_us (ramp=0.001) | 0 | 0 | 0 | 0 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=0.001) | 0.48956 | 0.47168 | 0.47447 | 0.47365 | none | yes, 5.4 spreads outside |
| start_us (ramp=1e-05) | 5.8625 | 7.5125 | 14.363 | 3.6125 | core_startup, at most 40: met on the schematic | no |
| vcore_v (ramp=1e-05) | 0.48956 | 0.47168 | 0.47447 | 0.47365 | none | yes, 5.4 spreads outside |

### coreloop at fs_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| pm_deg | 84.689 | 84.711 | 85.933 | 83.218 | core_loop_phase_margin, at least 60: met on the schematic | no |
| crossover_hz | 5.3225e+05 | 6.9519e+05 | 5.6547e+05 | 8.6624e+05 | none | no |
| t0_db | 44.161 | 44.221 | 43.567 | 44.392 | none | no |
| vcore_v | 0.48956 | 0.47168 | 0.47447 | 0.47365 | none | yes, 5.4 spreads outside |

### trim at fs_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| step_min_pct | 0.34198 | 0.34236 | 0.34405 | 0.34075 | vtrim_step_least, at least 0.3: met on the schematic | no |
| step_max_pct | 0.43377 | 0.43451 | 0.43716 | 0.43191 | vtrim_step_greatest, at most 0.45: met on the schematic | no |
| range_down_pct | 10.906 | 10.918 | 10.972 | 10.867 | vtrim_range_down, at least 10.5: met on the schematic | no |
| range_up_pct | 13.448 | 13.471 | 13.554 | 13.39 | vtrim_range_up, at least 10.5: met on the schematic | no |
| reversals | 0 | 0 | 0 | 0 | vtrim_monotonic, at most 0: met on the schematic | no |
| vref_code0_v | 0.83632 | 0.80581 | 0.81033 | 0.80949 | none | yes, 5.8 spreads outside |
| vref_code32_v | 0.93869 | 0.90457 | 0.91019 | 0.90818 | none | yes, 5.1 spreads outside |
| vref_code63_v | 1.0649 | 1.0264 | 1.0336 | 1.0298 | none | yes, 4.3 spreads outside |

### powerdown at fs_85_2v0_rchigh

| Figure | Value | tt | slow | fast | Rows | Moved far |
|---|---|---|---|---|---|---|
| idd_pd_ua | 0.089069 | 0.00029809 | 0.00015957 | 0.027435 | power_down_current_typical, at most 0.1: met on the schematic; power_down_current, at most 1: met on the schematic | yes, 2.3 spreads outside |
| vref_pd_mv | 0.1181 | 0.00029596 | 0.0001612 | 0.032228 | power_down_vref, at most 10: met on the schematic | yes, 2.7 spreads outside |
| sleep_release_us | 1.7859 | 1.7858 | 1.7868 | 1.7854 | none | no |
| recal_searches | 1 | 1 | 1 | 1 | power_down_search_restart, at least 1, at most 1: met on the schematic | no |
| recal_us | 81.785 | 81.785 | 81.787 | 81.785 | power_down_search_settle (stretch), no limit: measured on the schematic | no |
| vos_res_mv | 0.34448 | 0.15635 | 0.041367 | 0.26409 | power_down_search_residual, at most 1: met on the schematic | no |
| vos_res_signed_mv | -0.34448 | 0.15635 | 0.041367 | 0.26409 | none | no |
| idd_ua | 32.3 | 33.771 | 27.795 | 41.454 | supply_current_after_power_down, at most 45: met on the schematic | no |
