# Behavioural model of iglrefcal

iglrefcal.va describes the macro by its block figures. VCORE is a cubic in temperature, FB sits at VCORE plus the buffer's effective input in closed loop, and VREF is FB times the divider's ratio. The effective input is the systematic offset, the instance's own offset and the DAC's level. The DAC level is the code minus 31.5, plus half the half-size source with CAL low and minus half of it with CAL high, times the step. In calibration both buffer inputs sit on VCORE, so OUT is the level of balance plus the calibration-state gain times the effective input, limited to the rails. CMP is high while OUT is below the readout inverter's trip point, which is where the SAR logic keeps a trial bit. The residual offset is VCORE minus FB, and a higher code lowers it.

The model is static. It has no settling, clock or supply dependence, and its parameters hold at the supply and process of the corner that they were fitted at. It compiles with OpenVAF:

```
openvaf model/iglrefcal.va -o build/model/iglrefcal.osdi
```

Load it in ngspice with `pre_osdi` in a `.control` block ahead of the netlist. Its instances start with N.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | Supply of the logic levels and the comparator's rails |
| CAL | input | Calibration state while high |
| T5 to T0 | input | Trim code, logic levels about half the supply |
| VREF | output | Closed-loop VREF with CAL low, comparator output with CAL high |
| CMPIN | output | OUT in calibration, held low otherwise |
| CMP | output | Readout inverter output, high while CMPIN is below the trip point |
| VCORE | output | Core output |
| FB | output | VREF over the divider's ratio |

## Parameters

Each figure that changes with temperature is a polynomial in T minus tref, with its coefficients named by power (vcore0 to vcore3, the others 0 to 2).

| Parameter | Unit | Meaning |
|---|---|---|
| tref | K | Expansion temperature of the polynomials (300.15 K) |
| vcore0 to vcore3 | V, V/K, V/K^2, V/K^3 | VCORE |
| ratio0 to ratio2 | V/V, 1/K, 1/K^2 | VREF over FB |
| vos0 to vos2 | V, V/K, V/K^2 | Systematic input offset with the DAC at its exact centre |
| step0 to step2 | V, V/K, V/K^2 | Input-referred DAC step |
| half | A/A | Half-size source over one unit source |
| trip0 to trip2 | V, V/K, V/K^2 | Trip point of sky130_fd_sc_hd__inv_1 |
| gain0 to gain2 | V/V, 1/K, 1/K^2 | Calibration-state gain from the effective input to OUT |
| vsharp | V | Width of a logic transition (5 mV) |
| offset | V | Instance parameter, the random part of the input offset |

## Fitting and use

bench/model.py fits every parameter at the corner that signoff gives it and writes the model card to model_parameters.txt in its run folder. The block runs are made on the macro's own netlists, with the core extracted:

| Run | Circuit | Gives |
|---|---|---|
| core | The macro in calibration at mid-scale, -40 to 85 C | vcore0 to vcore3 |
| codes | The macro in closed loop at codes 0, 16, 32, 48 and 63, at 27 C, -40 C, 85 C and the corner | step and vos, by a line through the codes at each temperature |
| dac | The core and the DAC, with DACP and DACN held at their closed-loop levels | half, from the currents drawn from DACP |
| gain | The blocks in calibration, with a servo that holds CMPIN at the inverter's trip point | trip and gain, and the decision point of the transistors |
| divider | The divider alone, -40 to 85 C | ratio0 to ratio2 |
| mismatch | 100 seeded samples of the core and the divider | Standard deviations of VCORE and the ratio |

The bench then compares the model's VREF with the macro's transistors from -40 to 85 C at mid-scale (vref_error_mv). It runs the SAR search on 10,000 instances at once, one operating point a bit, with offsets drawn from the untrimmed offset of the mismatch record, and sweeps the input offset in 0.05 mV steps across codes 30 to 34 (design review DR1). The same draws are calibrated at 27 C and held from -40 to 85 C. Its figures are:

| Figure | Unit | Meaning |
|---|---|---|
| vref_error_mv | mV | Largest difference in VREF between the model and the transistors |
| step_mv, vos_mv, half_units, unit_na | mV, mV, units, nA | DAC figures at the corner |
| trip_v, a_cal_db, ratio, vcore_v | V, dB, V/V, V | Comparator and core figures at the corner |
| decision_error_mv | mV | The model's decision point at mid-scale less the transistors' |
| residual_worst_mv, residual_signed_mv, residual_mean_mv, residual_sigma_mv | mV | Residual offset of the 10,000 draws |
| vcore_sigma_mv, ratio_sigma_ppm, vref_spread_mv | mV, ppm, mV | Untrimmed spread of VREF and its parts |
| dr1_residual_mv, dr1_one_signed_codes | mV, count | Worst residual of the sweep, and codes 30 to 34 whose residuals keep one sign |
| drift_residual_mv, drift_mv | mV | Worst residual from -40 to 85 C after a calibration at 27 C, and its largest change from 27 C |

The untrimmed spread adds three independent parts: VCORE's standard deviation over the mismatch samples times the ratio, the residual's standard deviation times the ratio, and the ratio's standard deviation times FB.
