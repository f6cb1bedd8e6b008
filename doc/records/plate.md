# Miller plate log

In calibration the transmission gate of xmccn and xmccp opens the Miller capacitor at OUT, and its free plate (CCR, and CCS behind the nulling resistor) follows the first-stage node DACP. Any current through the open switch leaves DACP through the capacitor and moves the comparator's input by that current over gm1. These are the logged startup runs of the capture log at the corners that bear on this, with the sum of the channel currents of both switch devices from CCS to OUT.

This file is written by tools/calibration_log.py, last run on 2026-12-25. The commands are listed in the capture log.

## Failures

None.

## Runs

### fast, falling

From 60.505 to 83.905 us the free plate (CCR) stays between 0.546 and 0.970 V and CCS between 0.546 and 0.970 V, while OUT swings from 0.368 to 1.261 V. The largest switch current is 0.004 pA at 60.699 us, worth 0.0001 uV at the input with gm1 of 67.24 uS.

| Bit | Capture edge (us) | Switch current (pA) | Worth at the input (uV) | CCR (V) |
|---|---|---|---|---|
| 5 | 63.002 | 0.000 | 0.0000 | 0.931 |
| 4 | 67.002 | 0.000 | 0.0000 | 0.882 |
| 3 | 71.002 | 0.000 | 0.0000 | 0.885 |
| 2 | 75.002 | 0.000 | 0.0000 | 0.888 |
| 1 | 79.002 | 0.000 | 0.0000 | 0.893 |
| 0 | 83.002 | 0.000 | 0.0000 | 0.921 |

### fast, rising

From 60.505 to 83.905 us the free plate (CCR) stays between 0.880 and 1.139 V and CCS between 0.880 and 1.139 V, while OUT swings from 0.103 to 1.165 V. The largest switch current is 7.652 pA at 64.161 us, worth 0.1138 uV at the input with gm1 of 67.24 uS.

| Bit | Capture edge (us) | Switch current (pA) | Worth at the input (uV) | CCR (V) |
|---|---|---|---|---|
| 5 | 63.002 | 0.000 | 0.0000 | 0.894 |
| 4 | 67.002 | 0.484 | 0.0072 | 0.947 |
| 3 | 71.002 | 0.037 | 0.0005 | 0.941 |
| 2 | 75.002 | 0.003 | 0.0000 | 0.937 |
| 1 | 79.002 | 0.000 | 0.0000 | 0.931 |
| 0 | 83.002 | 0.000 | 0.0000 | 0.898 |

### ff_85_1v6, falling

From 60.506 to 83.906 us the free plate (CCR) stays between 0.543 and 0.969 V and CCS between 0.543 and 0.969 V, while OUT swings from 0.367 to 1.254 V. The largest switch current is 67.437 pA at 68.006 us, worth 1.0719 uV at the input with gm1 of 62.91 uS.

| Bit | Capture edge (us) | Switch current (pA) | Worth at the input (uV) | CCR (V) |
|---|---|---|---|---|
| 5 | 63.002 | 0.006 | 0.0001 | 0.931 |
| 4 | 67.002 | 65.908 | 1.0476 | 0.878 |
| 3 | 71.003 | 20.168 | 0.3206 | 0.882 |
| 2 | 75.002 | 5.172 | 0.0822 | 0.886 |
| 1 | 79.002 | 0.640 | 0.0102 | 0.891 |
| 0 | 83.002 | 0.003 | 0.0000 | 0.924 |

### ff_85_1v6, rising

From 60.506 to 83.906 us the free plate (CCR) stays between 0.862 and 1.134 V and CCS between 0.862 and 1.134 V, while OUT swings from 0.105 to 1.155 V. The largest switch current is 7.447 pA at 64.161 us, worth 0.1184 uV at the input with gm1 of 62.91 uS.

| Bit | Capture edge (us) | Switch current (pA) | Worth at the input (uV) | CCR (V) |
|---|---|---|---|---|
| 5 | 63.002 | 1.436 | 0.0228 | 0.892 |
| 4 | 67.002 | 0.540 | 0.0086 | 0.948 |
| 3 | 71.003 | 0.049 | 0.0008 | 0.942 |
| 2 | 75.002 | 0.011 | 0.0002 | 0.938 |
| 1 | 79.002 | 0.005 | 0.0001 | 0.933 |
| 0 | 83.002 | 0.057 | 0.0009 | 0.900 |
