# Behavioural model of iglrefcal

iglrefcal.va describes the macro by its block figures. VCORE is a cubic in temperature, FB sits at VCORE plus the buffer's effective input in closed loop, and VREF is FB times the divider's ratio at the select code. The effective input is the systematic offset, the instance's own offset and the DAC's level. The DAC level is the code minus 31.5, plus half the half-size source with CAL low and minus half of it with CAL high, times the step. In calibration both buffer inputs sit on VCORE, so OUT is the mid-scale level of balance plus the calibration-state gain times the effective input, limited to the rails. CMP is high while OUT is below the readout inverter's trip point, which is where the SAR logic keeps a trial bit. The residual offset is VCORE minus FB, and a higher code lowers it.

The select code (VSEL5 to VSEL0, the registered VTRIM code) moves the divider's tap. FB over VREF falls by one trim segment over the whole string for each step of the code, so

VREF = (1 + ratio_error) FB / (1/ratio - segment (select - 32))

where ratio is VREF over FB at code 100000 and segment is about 1/500. The select code does not reach the calibration state, because the divider is off the buffer's inputs there.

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
| T5 to T0 | input | Trim DAC code, logic levels about half the supply |
| VSEL5 to VSEL0 | input | Select code of the divider's tap, logic levels about half the supply |
| VREF | output | Closed-loop VREF with CAL low, comparator output with CAL high |
| CMPIN | output | OUT in calibration, held low otherwise |
| CMP | output | Readout inverter output, high while CMPIN is below the trip point |
| VCORE | output | Core output, the instance's core offset included |
| FB | output | VREF over the divider's ratio at the select code |

## Parameters

Each figure that changes with temperature is a polynomial in T minus tref, with its coefficients named by power (vcore0 to vcore3, the others 0 to 2).

| Parameter | Unit | Meaning |
|---|---|---|
| tref | K | Expansion temperature of the polynomials (300.15 K) |
| vcore0 to vcore3 | V, V/K, V/K^2, V/K^3 | VCORE |
| ratio0 to ratio2 | V/V, 1/K, 1/K^2 | VREF over FB at select code 100000 |
| segment0 to segment2 | V/V, 1/K, 1/K^2 | Fall of FB over VREF for one step of the select code |
| vos0 to vos2 | V, V/K, V/K^2 | Systematic input offset with the DAC at its exact centre |
| step0 to step2 | V, V/K, V/K^2 | Input-referred DAC step |
| half | A/A | Half-size source over one unit source |
| trip0 to trip2 | V, V/K, V/K^2 | Trip point of sky130_fd_sc_hd__inv_1 |
| gain0 to gain2 | V/V, 1/K, 1/K^2 | Calibration-state gain from the effective input to OUT |
| vsharp | V | Width of a logic transition (5 mV) |
| offset | V | Instance parameter, the random part of the input offset |
| core_offset | V | Instance parameter, the random part of VCORE |
| ratio_error | V/V | Instance parameter, the relative random error of VREF over FB |

The model holds these constant over temperature: half, the three instance parameters, and the codes on its pins. The ratio error is also the same at every select code, although a real divider's mismatch changes a little with the tap. The model therefore has no temperature coefficient of mismatch, and its drift over temperature is that of the corner's own polynomials. In a real part the mismatch of the core also changes VCORE's temperature coefficient, so the model's trimmed figures over temperature hold the corner's own curve plus the trim's error at 27 C, and the transistors' spread over temperature will be wider.

## Fitting

bench/model.py fits every parameter at the corner that signoff gives it and writes the model card to model_parameters.txt in its run folder, with the corner, supply and temperature in model_corner.txt beside it. The block runs are made on the macro's own netlists, with the core extracted. No fit uses the states that the bench compares afterwards. The fit temperatures are -40, -10, 20, 50 and 85 C, where the comparison runs from -40 to 85 C in 5 C steps. The closed-loop codes of the fit leave out mid-scale and the compared codes 8, 24, 40 and 56, and the divider is fitted at select codes 16 and 48, away from the compared codes 0, 32 and 63.

| Run | Circuit | Gives |
|---|---|---|
| core | The macro in calibration at mid-scale, at the fit temperatures | vcore0 to vcore3, a cubic by least squares |
| codes | The macro in closed loop at codes 0, 16, 48 and 63, at the fit temperatures and the corner's own | step and vos, by a line through the codes at each temperature, then quadratics over the fit temperatures |
| dac | The core and the DAC, with DACP and DACN held at their closed-loop levels | half, from the currents drawn from DACP |
| gain | The blocks in calibration, with a servo that holds CMPIN at the inverter's trip point | trip and gain over the fit temperatures, and the decision point of the transistors at the corner |
| divider | The divider alone at select codes 16 and 48, driven so that FB sits near VCORE, at the fit temperatures | ratio and segment, by a line through the two codes at each temperature, then quadratics |
| mismatch | 100 seeded samples of the core and the divider at mid-scale | Standard deviations of VCORE and the ratio |

The other block runs take their bias levels (the bias lines, DACP, DACN, FB and VREF) midway between the closed-loop runs at codes 16 and 48, at the corner's temperature.

## Comparisons with the transistors

The bench compares the model's VREF with the whole macro's transistors in closed loop:

| Figure | State | Temperatures |
|---|---|---|
| vref_error_mv | DAC and select at mid-scale | -40 to 85 C in 5 C steps |
| dac_codes_error_mv | DAC codes 8, 24, 40 and 56, select at mid-scale | -40, -15, 10, 27, 35, 60 and 85 C |
| trim_codes_error_mv | Select codes 0 and 63, DAC at mid-scale | -40, -15, 10, 27, 35, 60 and 85 C |

Each figure is the largest magnitude of the difference. decision_error_mv compares the SAR's first decision at mid-scale in calibration. The model's decision is the instance offset at which its CMPIN crosses the trip point, found from 401 instances 0.01 mV apart. The transistors' decision is the servo's current times the closed-loop shift of FB minus VCORE per unit of that current. Both are referred to FB minus VCORE, so the figure says how far the model's found codes and residuals can sit from the transistors'. The comparator's trip point and gain come from the same servo run, so the figure chiefly tests the systematic offset, step and half-size source that the model carries over from the closed-loop runs at other codes into the calibration state.

## Calibration and trim

The bench runs the SAR search on 10,000 instances at once, one operating point a bit, with offsets drawn from the untrimmed offset of the mismatch record, and sweeps the input offset in 0.05 mV steps across codes 30 to 34 (design review DR1). The same draws are then calibrated at 27 C and trimmed once at 27 C. Each draw also gets a core offset and a ratio error, drawn from the standard deviations of the mismatch run with a generator of their own, so the offset draws, and with them the calibration figures, do not change with the trim.

The trim picks, for every draw, the select code whose VREF at 27 C lies nearest 0.9 V. It takes the draw's VREF at code 100000 and the model's own VREF over FB at every select code, both from operating points of the model at 27 C, and the bench then checks the chosen code's VREF in a run of its own. The DAC code and the select code are then held from -40 to 85 C in 12.5 C steps. At slow (-40 C) and fast (85 C), the calibration and the trim at 27 C evaluate the polynomials that were fitted at that corner's process and supply at 27 C, which lies inside the fit temperatures. The mismatch run's standard deviations stay those of the corner's own temperature.

The untrimmed spread adds three independent parts: VCORE's standard deviation over the mismatch samples times the ratio, the residual's standard deviation times the ratio, and the ratio's standard deviation times FB.

## Figures

| Figure | Unit | Meaning |
|---|---|---|
| vref_error_mv, dac_codes_error_mv, trim_codes_error_mv | mV | Largest difference in VREF between the model and the transistors, see above |
| decision_error_mv | mV | The model's decision point at mid-scale less the transistors' |
| step_mv, vos_mv, half_units, unit_na | mV, mV, units, nA | DAC figures at the corner |
| trip_v, a_cal_db, ratio, vcore_v | V, dB, V/V, V | Comparator and core figures at the corner |
| residual_worst_mv, residual_signed_mv, residual_mean_mv, residual_sigma_mv | mV | Residual offset of the 10,000 draws |
| vcore_sigma_mv, ratio_sigma_ppm, vref_spread_mv | mV, ppm, mV | Untrimmed spread of VREF and its parts |
| dr1_residual_mv, dr1_one_signed_codes | mV, count | Worst residual of the sweep, and codes 30 to 34 whose residuals keep one sign |
| drift_residual_mv, drift_mv | mV | Worst residual from -40 to 85 C after a calibration at 27 C, and its largest change from 27 C |
| trimmed_27c_mv | mV | Worst magnitude of VREF minus 0.9 V at 27 C after the trim |
| trimmed_percent | % | Worst magnitude of VREF minus 0.9 V over -40 to 85 C after the trim, over 0.9 V |
| trim_select_least, trim_select_greatest | code | Range of the chosen select codes |

## Model calibrations of the mismatch record

tools/model_calibration.py gives the model's own search for samples of the mismatch record, so that you can set the model's found code and residual beside the transistors'. `model_calibrations(corner, untrimmed_mv, folder)` runs the model bench once at the corner into the folder, converts each sample's untrimmed offset into an instance offset, and searches and holds every sample at the corner's supply and temperature. It returns a mapping of sample to found code and residual in mV, and raises ModelCalibrationError on any failure. From the shell:

```
python3 tools/model_calibration.py tt offsets.csv --out build/model_calibration
```

The offsets file holds lines of sample,untrimmed_mv under that header. The untrimmed offset is VCORE minus FB at the end of the wait, with the DAC and the select code at 100000, as the startup bench reports it. The model's VCORE minus FB in that state is its own value at zero instance offset less the instance offset, so the instance offset is that value less the sample's untrimmed offset. The conversion thereby carries the model's systematic offset, and a sample whose FB sits above VCORE gets a positive offset.
