# Capture log

The SAR logic sets each trial bit on a rising clock edge, and its first synchroniser flop captures CMP on the rising edge that opens the fourth cycle, 3 us later. These runs of the startup bench place the buffer's input offset 0.15 mV past a code boundary, so that the LSB trial decides on a 0.15 mV input after a trial that drove OUT the other way, and log every crossing of the inverter's trip point by CMPIN against the capture edge of its bit. The offset comes from a differential current into the first-stage drains (the bench's inject parameter), with mismatch off.

The injection is sized from the loop bench (trip point, gm1 and the calibration-state transfer at mid-scale) and from the closed-loop DAC transfer of the dac bench at the same corner. A current at DACP is worth the current over gm1 at the input.

This file is written by tools/calibration_log.py, last run on 2026-12-25, with these commands:

- `signoff sim crossings/iglrefcal_crossings.toml loop dac --corner slow --samples 0 -j 3 --out build/calibration/size_slow`
- `signoff sim crossings/iglrefcal_crossings.toml loop dac --corner fast --samples 0 -j 3 --out build/calibration/size_fast`
- `signoff sim crossings/iglrefcal_crossings.toml loop dac --corner ff_85_1v6 --samples 0 -j 3 --out build/calibration/size_ff_85_1v6`
- `signoff sim crossings/iglrefcal_crossings.toml loop dac --corner ss_85_1v6 --samples 0 -j 3 --out build/calibration/size_ss_85_1v6`
- `signoff sim crossings/iglrefcal_crossings.toml startup --corner slow --samples 0 --at ramp=1e-5 --at release=12.01e-6 --at search_log=1 --at inject=-2.7828e-08 -j 1 --out build/calibration/slow_falling`
- `signoff sim crossings/iglrefcal_crossings.toml startup --corner slow --samples 0 --at ramp=1e-5 --at release=12.01e-6 --at search_log=1 --at inject=1.16982e-08 -j 1 --out build/calibration/slow_rising`
- `signoff sim crossings/iglrefcal_crossings.toml startup --corner fast --samples 0 --at ramp=1e-5 --at release=12.01e-6 --at search_log=1 --at inject=-2.38274e-08 -j 1 --out build/calibration/fast_falling`
- `signoff sim crossings/iglrefcal_crossings.toml startup --corner fast --samples 0 --at ramp=1e-5 --at release=12.01e-6 --at search_log=1 --at inject=2.51868e-08 -j 1 --out build/calibration/fast_rising`
- `signoff sim crossings/iglrefcal_crossings.toml startup --corner ff_85_1v6 --samples 0 --at ramp=1e-5 --at release=12.01e-6 --at search_log=1 --at inject=-2.48713e-08 -j 1 --out build/calibration/ff_85_1v6_falling`
- `signoff sim crossings/iglrefcal_crossings.toml startup --corner ff_85_1v6 --samples 0 --at ramp=1e-5 --at release=12.01e-6 --at search_log=1 --at inject=2.3321e-08 -j 1 --out build/calibration/ff_85_1v6_rising`
- `signoff sim crossings/iglrefcal_crossings.toml startup --corner ss_85_1v6 --samples 0 --at ramp=1e-5 --at release=12.01e-6 --at search_log=1 --at inject=-1.83001e-08 -j 1 --out build/calibration/ss_85_1v6_falling`
- `signoff sim crossings/iglrefcal_crossings.toml startup --corner ss_85_1v6 --samples 0 --at ramp=1e-5 --at release=12.01e-6 --at search_log=1 --at inject=1.95928e-08 -j 1 --out build/calibration/ss_85_1v6_rising`

Schematic of sky130_fd_sc_hd__buf_1, iglrefcal_amp, iglrefcal_dac, iglrefcal_divider, sky130_fd_sc_hd__inv_1, as the closing line of signoff sim puts it. A cell that it does not name there, such as a drawn iglrefcal_core, is simulated from its extracted layout.

## Sizing

| Corner | Trip point (V) | gm1 (uS) | Mid-scale balance (nA) | Trial of 33 on the trip point (nA) | Trial of 31 on the trip point (nA) |
|---|---|---|---|---|---|
| slow | 0.6672 | 53.45 | -7.782 | -23.819 | 7.689 |
| fast | 0.8985 | 67.24 | 0.747 | -18.784 | 20.144 |
| ff_85_1v6 | 0.7532 | 62.91 | -0.639 | -20.153 | 18.603 |
| ss_85_1v6 | 0.7261 | 52.87 | 0.779 | -14.335 | 15.628 |

## Failures

None.

## Runs

### slow, falling

LSB trial at 100001 after a rejected 100010, kept by a small margin, so OUT must fall through the trip point. Injected current -27.828 nA, found code 100001 (33), expected 100001 (33), residual VCORE - FB -0.1259 mV.

| Bit | Trial code | Trial edge (us) | Capture edge (us) | CMPIN crossings (us after the trial, direction, us before the capture edge) | CMPIN at capture (V) | Kept | Last crossing before capture (us) |
|---|---|---|---|---|---|---|---|
| 5 | 100000 | 60.003 | 63.003 | 0.004 up 2.996; 0.393 down 2.607 | 0.089 | yes | 2.607 |
| 4 | 110000 | 64.003 | 67.003 | 0.460 up 2.540 | 1.421 | no | 2.540 |
| 3 | 101000 | 68.003 | 71.003 | none | 1.402 | no | no crossing |
| 2 | 100100 | 72.003 | 75.003 | none | 1.376 | no | no crossing |
| 1 | 100010 | 76.003 | 79.003 | none | 1.324 | no | no crossing |
| 0 | 100001 | 80.003 | 83.003 | 1.499 down 1.501 | 0.207 | yes | 1.501 |

### slow, rising

LSB trial at 011111 after a kept 011110, rejected by a small margin, so OUT must rise through the trip point. Injected current 11.698 nA, found code 011110 (30), expected 011110 (30), residual VCORE - FB 0.1715 mV.

| Bit | Trial code | Trial edge (us) | Capture edge (us) | CMPIN crossings (us after the trial, direction, us before the capture edge) | CMPIN at capture (V) | Kept | Last crossing before capture (us) |
|---|---|---|---|---|---|---|---|
| 5 | 100000 | 60.003 | 63.003 | 0.004 up 2.995 | 1.347 | no | 2.995 |
| 4 | 010000 | 64.003 | 67.003 | 0.122 down 2.878 | 0.016 | yes | 2.878 |
| 3 | 011000 | 68.003 | 71.003 | none | 0.027 | yes | no crossing |
| 2 | 011100 | 72.003 | 75.003 | none | 0.052 | yes | no crossing |
| 1 | 011110 | 76.003 | 79.003 | none | 0.123 | yes | no crossing |
| 0 | 011111 | 80.003 | 83.003 | 1.082 up 1.917 | 1.142 | no | 1.917 |

### fast, falling

LSB trial at 100001 after a rejected 100010, kept by a small margin, so OUT must fall through the trip point. Injected current -23.827 nA, found code 100001 (33), expected 100001 (33), residual VCORE - FB -0.1946 mV.

| Bit | Trial code | Trial edge (us) | Capture edge (us) | CMPIN crossings (us after the trial, direction, us before the capture edge) | CMPIN at capture (V) | Kept | Last crossing before capture (us) |
|---|---|---|---|---|---|---|---|
| 5 | 100000 | 60.002 | 63.002 | 0.003 up 2.997; 0.188 down 2.812 | 0.440 | yes | 2.812 |
| 4 | 110000 | 64.002 | 67.002 | 0.330 up 2.670 | 1.261 | no | 2.670 |
| 3 | 101000 | 68.002 | 71.002 | none | 1.222 | no | no crossing |
| 2 | 100100 | 72.002 | 75.002 | none | 1.179 | no | no crossing |
| 1 | 100010 | 76.002 | 79.002 | none | 1.119 | no | no crossing |
| 0 | 100001 | 80.002 | 83.002 | 0.624 down 2.376 | 0.612 | yes | 2.376 |

### fast, rising

LSB trial at 011111 after a kept 011110, rejected by a small margin, so OUT must rise through the trip point. Injected current 25.187 nA, found code 011110 (30), expected 011110 (30), residual VCORE - FB 0.0848 mV.

| Bit | Trial code | Trial edge (us) | Capture edge (us) | CMPIN crossings (us after the trial, direction, us before the capture edge) | CMPIN at capture (V) | Kept | Last crossing before capture (us) |
|---|---|---|---|---|---|---|---|
| 5 | 100000 | 60.002 | 63.002 | 0.003 up 2.997 | 1.143 | no | 2.997 |
| 4 | 010000 | 64.002 | 67.002 | 0.071 down 2.929 | 0.202 | yes | 2.929 |
| 3 | 011000 | 68.002 | 71.002 | none | 0.293 | yes | no crossing |
| 2 | 011100 | 72.002 | 75.002 | none | 0.376 | yes | no crossing |
| 1 | 011110 | 76.002 | 79.002 | none | 0.485 | yes | no crossing |
| 0 | 011111 | 80.002 | 83.002 | 0.907 up 2.093 | 1.074 | no | 2.093 |

### ff_85_1v6, falling

LSB trial at 100001 after a rejected 100010, kept by a small margin, so OUT must fall through the trip point. Injected current -24.871 nA, found code 100001 (33), expected 100001 (33), residual VCORE - FB -0.1544 mV.

| Bit | Trial code | Trial edge (us) | Capture edge (us) | CMPIN crossings (us after the trial, direction, us before the capture edge) | CMPIN at capture (V) | Kept | Last crossing before capture (us) |
|---|---|---|---|---|---|---|---|
| 5 | 100000 | 60.002 | 63.002 | 0.004 up 2.996; 0.294 down 2.706 | 0.434 | yes | 2.706 |
| 4 | 110000 | 64.002 | 67.002 | 0.241 up 2.759 | 1.254 | no | 2.759 |
| 3 | 101000 | 68.002 | 71.003 | none | 1.216 | no | no crossing |
| 2 | 100100 | 72.002 | 75.002 | none | 1.174 | no | no crossing |
| 1 | 100010 | 76.002 | 79.002 | none | 1.109 | no | no crossing |
| 0 | 100001 | 80.002 | 83.002 | 0.911 down 2.089 | 0.580 | yes | 2.089 |

### ff_85_1v6, rising

LSB trial at 011111 after a kept 011110, rejected by a small margin, so OUT must rise through the trip point. Injected current 23.321 nA, found code 011110 (30), expected 011110 (30), residual VCORE - FB 0.1643 mV.

| Bit | Trial code | Trial edge (us) | Capture edge (us) | CMPIN crossings (us after the trial, direction, us before the capture edge) | CMPIN at capture (V) | Kept | Last crossing before capture (us) |
|---|---|---|---|---|---|---|---|
| 5 | 100000 | 60.002 | 63.002 | 0.004 up 2.996 | 1.134 | no | 2.996 |
| 4 | 010000 | 64.002 | 67.002 | 0.087 down 2.913 | 0.199 | yes | 2.913 |
| 3 | 011000 | 68.002 | 71.003 | none | 0.289 | yes | no crossing |
| 2 | 011100 | 72.002 | 75.002 | none | 0.371 | yes | no crossing |
| 1 | 011110 | 76.002 | 79.002 | none | 0.472 | yes | no crossing |
| 0 | 011111 | 80.002 | 83.002 | 0.708 up 2.292 | 1.038 | no | 2.292 |

### ss_85_1v6, falling

LSB trial at 100001 after a rejected 100010, kept by a small margin, so OUT must fall through the trip point. Injected current -18.300 nA, found code 100001 (33), expected 100001 (33), residual VCORE - FB -0.1874 mV.

| Bit | Trial code | Trial edge (us) | Capture edge (us) | CMPIN crossings (us after the trial, direction, us before the capture edge) | CMPIN at capture (V) | Kept | Last crossing before capture (us) |
|---|---|---|---|---|---|---|---|
| 5 | 100000 | 60.003 | 63.003 | 0.004 up 2.996; 0.469 down 2.531 | 0.253 | yes | 2.531 |
| 4 | 110000 | 64.003 | 67.003 | 0.454 up 2.546 | 1.269 | no | 2.546 |
| 3 | 101000 | 68.003 | 71.002 | none | 1.236 | no | no crossing |
| 2 | 100100 | 72.003 | 75.003 | none | 1.196 | no | no crossing |
| 1 | 100010 | 76.003 | 79.003 | none | 1.136 | no | no crossing |
| 0 | 100001 | 80.003 | 83.003 | 1.904 down 1.096 | 0.628 | yes | 1.096 |

### ss_85_1v6, rising

LSB trial at 011111 after a kept 011110, rejected by a small margin, so OUT must rise through the trip point. Injected current 19.593 nA, found code 011110 (30), expected 011110 (30), residual VCORE - FB 0.0818 mV.

| Bit | Trial code | Trial edge (us) | Capture edge (us) | CMPIN crossings (us after the trial, direction, us before the capture edge) | CMPIN at capture (V) | Kept | Last crossing before capture (us) |
|---|---|---|---|---|---|---|---|
| 5 | 100000 | 60.003 | 63.003 | 0.004 up 2.996 | 1.161 | no | 2.996 |
| 4 | 010000 | 64.003 | 67.003 | 0.120 down 2.880 | 0.060 | yes | 2.880 |
| 3 | 011000 | 68.003 | 71.002 | none | 0.117 | yes | no crossing |
| 2 | 011100 | 72.003 | 75.003 | none | 0.190 | yes | no crossing |
| 1 | 011110 | 76.003 | 79.003 | none | 0.313 | yes | no crossing |
| 0 | 011111 | 80.003 | 83.003 | 1.076 up 1.924 | 1.106 | no | 1.924 |
