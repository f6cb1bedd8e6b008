# Comparator noise in calibration

During calibration the buffer runs as an open-loop comparator, and its noise adds to the offset that the search leaves. Transient runs in ngspice are noiseless, so this figure is an estimate from a `.noise` analysis of the schematic netlists, not from the startup bench. You can repeat it with `signoff sim signoff/iglrefcal.toml noise --corner tt` (and slow, fast). The runs below were made on 2026-12-25.

## Method

bench/noise.sp holds the macro's blocks in the calibration state: CAL high, both pair inputs on VCORE, the Miller switch open and the readout gate on. A bench-only DC servo injects a differential current into DACP and DACN and holds CMPIN at the trip point of a self-biased copy of the readout inverter. Its integrator has a capacitor of 1 F, so its loop crosses over near 10 uHz and the comparator is open loop at every frequency of the analysis. CMPIN sat within 10 uV of the trip point in every run.

The input of the analysis is a current source across DACP and DACN. Its input-referred current is turned into volts by the shift of the closed-loop input per injected current, which the same deck measures in the normal state (about 2/gm1). The output noise at CMPIN is integrated from 1 Hz to 1 GHz and divided by the DC gain from the input to CMPIN, which gives the input-referred rms over the comparator's noise bandwidth. The spectrum is flat at its top end (the readout switch alone), so the upper limit adds less than 0.1 uV.

The deck selects the Sparse solver, because with KLU ngspice ends the `.noise` analysis without an error and without any output. A res_high_po unit alone in the same deck gives 1.000 times sqrt(4kTR) at every corner, so the kit's poly resistors do make thermal noise in `.noise`.

## Results

The budget is 0.05 mV rms. Every figure is from the schematic netlists.

| Corner | DC gain (dB) | Shift per current (kOhm) | Bandwidth (kHz) | Density at 100 kHz (nV/rtHz) | rms above 10 kHz (uV) | rms, 1 Hz to 1 GHz (uV) |
|---|---|---|---|---|---|---|
| tt (1.8 V, 27 C) | 70.2 | 33.5 | 189 | 44.6 | 20.5 | 22.7 |
| slow (ss, 1.6 V, -40 C) | 70.7 | 37.5 | 222 | 39.8 | 19.7 | 21.6 |
| fast (ff, 2.0 V, 85 C) | 68.6 | 29.8 | 211 | 47.0 | 22.9 | 25.0 |
| slow at 2.0 V | 70.3 | 34.1 | 209 | 37.1 | 17.8 | 19.7 |
| fast at 1.6 V | 68.1 | 31.8 | 207 | 49.5 | 24.0 | 26.2 |

The estimate is at most 26.2 uV rms, about half the budget. Flicker noise below 10 kHz adds little, and it changes slowly enough over one 80 us calibration to act as part of the offset that the search cancels.
