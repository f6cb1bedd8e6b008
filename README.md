# iglrefcal

iglrefcal is a 0.9 V voltage reference hard macro for a SKY130 microcontroller, where it serves the on-chip ADC and LDOs. A MOS-only subthreshold core makes VCORE, about 0.47 V, from the CTAT gate-source voltage of one subthreshold nfet and the PTAT difference of a subthreshold pair, set by res_high_po ratios. A two-stage Miller buffer with a pfet_01v8_lvt input pair and a res_high_po divider drives VREF. At every power-up the buffer is turned into an open-loop comparator, and SAR logic searches a 6-bit current trim DAC in its first stage, so that the buffer's own input offset is cancelled. The divider's tap is chosen by six pins, VTRIM[5:0], which trim the absolute value of VREF from -10.9% to +13.5% of its untrimmed value in steps of 0.34 to 0.44% (trim rows of the sign-off run below), so a part trimmed once at 27 C holds 0.9 V within 1.70 mV there (trim search of the mismatch record of 2026-12-26). The core is drawn by a gdstk script, and every bench of the macro simulates its extracted netlist. The macro draws 33.8 uA at 1.8 V and 27 C, the 9 uA of its rated load included, and at most 41.5 uA at any corner, against a limit of 45 uA (results table below). A power-down input, PD, stops every current of the analog macro and brings VREF back with the held code within 34 us.

```
                          VDD, 1.6 to 2.0 V
 +----------------------+ VCORE                        +---------------------------+  OUT
 | iglrefcal_core       |----+------------------------>| INP                       |-------+----> VREF
 |  current generator   |    |       CAL=0: FB ------->| INN mux    iglrefcal_amp  |       |     10 pF || 100 kOhm
 |  and start-up leg    |    +------ CAL=1: VCORE ---->|                           |  +----+--------------+
 |  I-VGS and I-V stage | IPTAT, IZTC_AMP ------------>| bias   Cc, Rz, switch     |  | iglrefcal_divider |
 |                      |                              | DACP, DACN  readout gate  |  +----+--------------+
 |                      | IZTC_DAC  +---------------+  |                           |       | FB, to the mux
 +----------------------+---------->| iglrefcal_dac |->|                           |       ^ tap select
                                    +---------------+  +-------------+-------------+       |
                                        ^ TRIM[5:0], CAL             | CMPIN               |
                                        |                   sky130_fd_sc_hd__inv_1         |
                                        |                            | CMP                 |
                            +-----------+----------------------+     |                     |
      CLK, RST_N, PD ------>| iglrefcal_sar (SystemVerilog)    |<----+                     |
          VTRIM[5:0] ------>| CAL, TRIM[5:0], CAL_DONE, VSEL   |---------------------------+
                            +-----------------+----------------+
                                              | SLEEP, through sky130_fd_sc_hd__inv_1 also SLEEP_B,
                                              +--> to the core's and the buffer's power-down pulls
```

## Results

`signoff run signoff/iglrefcal.toml` (the command that `make test` runs) ends SIGNOFF PASS on 2026-12-26, with every row met and its seven planted faults caught, and `signoff run signoff/core.toml` of the same run ends SIGNOFF PASS too. That run was `.ci/run` on a clean clone of commit 1754f68 (the later commits change documents only) with an empty HOME and the folder of locked limits beside it (lock check passed), which took 29 min 17 s on 8 cores (1757 s: 1481 s of rows and 208 s of planted faults). A second clean-clone run, of commit 29dca57, took 27 min 3 s (1290 s of rows and 254 s of planted faults), and both configurations again ended SIGNOFF PASS. The margin is thin: the rows took 1290 to 1543 s in four clean-clone runs of the same day, so a slower machine can go over 30 minutes. The table below is the specification table of that run. Corners are tt (1.8 V, 27 C), slow (ss, 1.6 V, -40 C, resistors and capacitors high) and fast (ff, 2.0 V, 85 C, resistors and capacitors low). Mismatch rows hold 16 fixed-seed samples at each corner. The VREF rows are judged at VTRIM 100000 without mismatch, and rows that name VTRIM 000000 and 111111 run those codes in place of 100000. In every row the reference core is its extracted layout, and the buffer, DAC, divider and standard cells are schematic netlists. The status column is signoff's own, which calls a row "met on the schematic" while any block of it is a schematic. Rows whose about text says "model" come from the behavioural model, fitted at the same corner from block runs of those netlists. Noise figures are estimates from .noise, because transient runs are noiseless. Rows marked "(reported)" have no limit.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF after calibration, typical corner, without mismatch, untrimmed (VTRIM 100000 once the trim exists) | at least 0.891, at most 0.909 | 0.90335 | V | tt | 0.90335 | 0.90335 | met on the schematic |
| VREF after calibration, untrimmed absolute value (VTRIM 100000 once the trim exists), every corner, without mismatch | at least 0.855, at most 0.945 | 0.90896 | V | slow | 0.90335 | 0.90896 | met on the schematic |
| VREF within 1% of final with calibration done, from the start of a 10 us supply ramp | at most 150 | 92.006 | us | slow | 92.005 | 92.006 | met on the schematic |
| Supply current with the rated load, 1.8 V and 27 C | at most 45 | 33.771 | uA | tt | 33.771 | 33.771 | met on the schematic |
| Input-referred buffer offset after calibration, every mismatch sample | at most 1 | 0.38854 | mV | slow sample 7 | 0.010696 | 0.38854 | met on the schematic |
| Input-referred buffer offset after calibration (stretch) | at most 0.6 | 0.38854 | mV | slow sample 7 | 0.010696 | 0.38854 | met on the schematic (stretch) |
| Input-referred buffer offset before calibration, trim at mid-scale (reported) | no limit | -0.73595 | mV | tt sample 1 | -1.3719 | 1.0954 | measured on the schematic (stretch) |
| Standard deviation of calibrated VREF over mismatch, untrimmed absolute value (reported) | no limit | 0.010349 | V | tt, sigma of 16 samples | 0.0088042 | 0.012513 | measured on the schematic (stretch) |
| VREF temperature coefficient, box method, -40 to 85 C, untrimmed, extracted core | at most 220 | 45.639 | ppm/C | fast | 21.242 | 45.639 | met on the schematic |
| VREF temperature coefficient at the typical corner (stretch) | at most 120 | 26.663 | ppm/C | tt | 26.663 | 26.663 | met on the schematic (stretch) |
| PSRR at DC | at least 26 | 49.483 | dB | slow | 49.483 | 53.572 | met on the schematic |
| Buffer phase margin, 10 pF in parallel with 100 kOhm | at least 55 | 67.636 | deg | fast | 67.636 | 80.207 | met on the schematic |
| Buffer open-loop DC gain with the rated load | at least 60 | 66.747 | dB | slow | 66.747 | 67.815 | met on the schematic |
| Largest input offset, either sign, that the trim nulls to within half a step | at least 16 | 20.419 | mV | fast | 20.419 | 21.184 | met on the schematic |
| Core output within 1% of final after the supply settles, 10 us and 1 ms ramps | at most 40 | 14.363 | us | slow ramp=1e-05 | 0 | 14.363 | met on the schematic |
| Largest difference between model and transistors in VREF over -40 to 85 C | at most 1.5 | 0.12437 | mV | fast | 0.11263 | 0.12437 | met on the schematic |
| Failed checks in the self-checking bench of the SAR logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the SAR logic after the OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the SAR logic, slow and fast corners, 5% derate | at least 0 | 297.66 | ns | tt | 297.66 | 297.66 | met |
| Worst hold slack of the SAR logic, slow and fast corners, 5% derate | at least 0 | 0.1888 | ns | tt | 0.1888 | 0.1888 | met |
| OUT across the inverter's trip point after a 0.1 mV trial that follows a 4 mV overdrive, either sign | at most 3 | 1.7752 | us | slow | 0.8536 | 1.7752 | met on the schematic |
| Input-referred buffer offset after calibration, 1 ms supply ramp, RST_N released 2 us after the ramp | at most 1 | 0.26408 | mV | fast ramp=0.001 release=0.00100201 | 0.04136 | 0.26408 | met on the schematic |
| Buffer open-loop DC gain with the rated load, 1.6 V supply | at least 60 | 65.354 | dB | fast vdd=1.6 | 65.354 | 67.211 | met on the schematic |
| Phase margin of the core's VGS loop with the macro's loads | at least 60 | 83.218 | deg | fast | 83.218 | 85.933 | met on the schematic |
| VCORE within 1% of final after the supply returns from 20 us at 0 V or 1.0 V | at most 40 | 15.634 | us | slow dip=0 | 2.2136 | 15.634 | met on the schematic |
| Input-referred comparator noise in calibration, 1 Hz to 1 GHz, estimate from .noise | at most 50 | 24.951 | uV | fast | 20.607 | 24.951 | met on the schematic |
| PSRR at 1 kHz, rated load (reported) | no limit | 48.306 | dB | tt | 45.929 | 49.998 | measured on the schematic (stretch) |
| PSRR at 100 kHz, rated load (reported) | no limit | 6.6216 | dB | tt | 4.7399 | 9.2121 | measured on the schematic (stretch) |
| Least PSRR from 1 Hz to 10 MHz, rated load (reported) | no limit | -0.25979 | dB | tt | -0.26011 | -0.026708 | measured on the schematic (stretch) |
| VREF noise, 0.1 to 10 Hz, rms, estimate from .noise (reported) | no limit | 31.881 | uV | tt | 31.868 | 32.479 | measured on the schematic (stretch) |
| VREF noise, 10 Hz to 100 kHz, rms, estimate from .noise (reported) | no limit | 238.81 | uV | tt | 230.73 | 240.34 | measured on the schematic (stretch) |
| VREF noise density at 1 kHz, estimate from .noise (reported) | no limit | 1047.4 | nV/rtHz | tt | 1027.3 | 1065.3 | measured on the schematic (stretch) |
| Input-referred DAC step, fitted from the closed-loop code runs of the model bench | at least 0.51 | 0.64006 | mV | fast | 0.64006 | 0.67133 | met on the schematic |
| Residual offset after calibration, model, worst of 10,000 offset draws (reported) | no limit | 0.3414 | mV | tt | 0.338 | 0.40288 | measured on the schematic (stretch) |
| Standard deviation of the residual offset after calibration, model, 10,000 offset draws (reported) | no limit | 0.18534 | mV | tt | 0.18534 | 0.19284 | measured on the schematic (stretch) |
| Standard deviation of VREF over mismatch, untrimmed absolute value, model (reported) | no limit | 10.14 | mV | tt | 8.8205 | 12.646 | measured on the schematic (stretch) |
| Residual offset over -40 to 85 C after a calibration at 27 C, model, worst of 10,000 draws (reported) | no limit | 0.48561 | mV | tt | 0.48487 | 0.56404 | measured on the schematic (stretch) |
| Worst residual offset of the model's sweep of the input offset in 0.05 mV steps across codes 30 to 34 (reported) | no limit | 0.31463 | mV | tt | 0.31463 | 0.39358 | measured on the schematic (stretch) |
| Codes 30 to 34 whose residuals keep one sign in the model's sweep of the input offset in 0.05 mV steps | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Smallest VREF step of the absolute trim, every code, in percent of VREF | at least 0.3 | 0.34075 | % | fast | 0.34075 | 0.34405 | met on the schematic |
| Largest VREF step of the absolute trim, every code, in percent of VREF | at most 0.45 | 0.43716 | % | slow | 0.43191 | 0.43716 | met on the schematic |
| VREF range of the absolute trim below code 100000, at code 000000 | at least 10.5 | 10.867 | % | fast | 10.867 | 10.972 | met on the schematic |
| VREF range of the absolute trim above code 100000, at code 111111 | at least 10.5 | 13.39 | % | fast | 13.39 | 13.554 | met on the schematic |
| VTRIM codes whose VREF does not rise above the code below | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Change of the VREF temperature coefficient from code 100000, VTRIM 000000 and 111111 | at most 5 | 1.2299 | ppm/C | fast vtrim=63 | 0.21712 | 1.2299 | met on the schematic |
| VREF temperature coefficient, box method, -40 to 85 C, VTRIM 000000 and 111111 | at most 220 | 46.538 | ppm/C | fast vtrim=0 | 21.459 | 46.538 | met on the schematic |
| Buffer phase margin, 10 pF in parallel with 100 kOhm, VTRIM 000000 and 111111 | at least 55 | 68.699 | deg | fast vtrim=0 | 68.699 | 85.555 | met on the schematic |
| Buffer open-loop DC gain with the rated load, VTRIM 000000 and 111111 | at least 60 | 64.875 | dB | slow vtrim=63 | 64.875 | 68.291 | met on the schematic |
| PSRR at DC, VTRIM 000000 and 111111 | at least 26 | 48.311 | dB | slow vtrim=63 | 48.311 | 54.67 | met on the schematic |
| Largest input offset, either sign, that the offset trim nulls to within half a step, VTRIM 000000 and 111111 | at least 16 | 20.388 | mV | fast vtrim=0 | 20.388 | 21.233 | met on the schematic |
| CAL_DONE low after a change of the VTRIM pins, from the change, 1 MHz clock | at most 2 | 1.7067 | us | slow | 1.7053 | 1.7067 | met on the schematic |
| Time from CAL_DONE falling to the divider's new select after a change of VTRIM, so that VREF never moves under a high CAL_DONE | at least 0 | 0.99989 | us | fast | 0.99989 | 1.0001 | met on the schematic |
| CAL_DONE high again after a change of VTRIM, from the divider's new select: eight cycles of the 1 MHz clock and the buffers' delays | at most 8.1 | 8 | us | fast | 7.9998 | 8 | met on the schematic |
| Largest error of VREF from its new value while CAL_DONE is high again after a change of VTRIM | at most 1 | 0.0034459 | % | slow | 0.00011203 | 0.0034459 | met on the schematic |
| VREF within 1% of final with calibration done, from the start of a 10 us supply ramp, VTRIM 000000 | at most 150 | 92.006 | us | slow vtrim=0 vtrim_new=63 | 92.005 | 92.006 | met on the schematic |
| Input-referred buffer offset after calibration, VTRIM 000000, without mismatch | at most 1 | 0.22811 | mV | fast vtrim=0 vtrim_new=63 | 0.0020865 | 0.22811 | met on the schematic |
| CAL_DONE high again after VTRIM changes from 000000 to 111111, from the divider's new select | at most 8.1 | 8.0002 | us | slow vtrim=0 vtrim_new=63 | 7.9999 | 8.0002 | met on the schematic |
| Largest error of VREF from its new value while CAL_DONE is high again after VTRIM changes from 000000 to 111111 | at most 1 | 0.034696 | % | slow vtrim=0 vtrim_new=63 | 0.00086841 | 0.034696 | met on the schematic |
| Largest difference between model and transistors in VREF at DAC codes 8, 24, 40 and 56, closed loop, -40 to 85 C | at most 1.5 | 0.16265 | mV | slow | 0.1349 | 0.16265 | met on the schematic |
| Largest difference between model and transistors in VREF at VTRIM 000000 and 111111, closed loop, -40 to 85 C | at most 1.5 | 0.30346 | mV | slow | 0.22482 | 0.30346 | met on the schematic |
| Model's decision point on the first SAR trial at mid-scale less the transistors', referred to FB minus VCORE | at least -0.1, at most 0.1 | -0.034037 | mV | slow | -0.034037 | -0.018074 | met on the schematic |
| Largest VREF minus 0.9 V at 27 C after a one-point trim at 27 C, model, worst of 10,000 draws (reported) | no limit | 1.76 | mV | tt | 1.7349 | 1.76 | measured on the schematic (stretch) |
| Largest VREF minus 0.9 V over -40 to 85 C after a one-point trim at 27 C, model, worst of 10,000 draws, percent of 0.9 V (reported) | no limit | 0.53991 | % | tt | 0.47499 | 0.74317 | measured on the schematic (stretch) |
| Supply current with the rated load, every corner, without mismatch | at most 45 | 41.454 | uA | fast | 27.795 | 41.454 | met on the schematic |
| Supply current with the rated load, every mismatch sample | at most 45 | 42.477 | uA | fast sample 11 | 26.306 | 42.477 | met on the schematic |
| CAL_DONE low after PD rises between two clock edges | at most 0.1 | 0.0067298 | us | slow | 0.0056016 | 0.0067298 | met on the schematic |
| VREF within 1% of final with CAL_DONE high, from PD falling, held code | at most 40 | 33.787 | us | slow | 33.785 | 33.787 | met on the schematic |
| VREF within 1% of final with CAL_DONE high, from PD falling, held code, every mismatch sample | at most 40 | 33.787 | us | slow sample 1 | 33.785 | 33.787 | met on the schematic |
| Input-referred buffer offset after a wake with the held code, every mismatch sample | at most 1 | 0.4034 | mV | slow sample 7 | 0.0028648 | 0.4034 | met on the schematic |
| Searches that a wake with a calibrated code starts | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Change of the offset code across a power-down and wake | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Supply current of the analog macro 100 us after PD rises, typical corner | at most 0.1 | 0.00029809 | uA | tt | 0.00029809 | 0.00029809 | met on the schematic |
| Supply current of the analog macro 100 us after PD rises | at most 1 | 0.027435 | uA | fast | 0.00015957 | 0.027435 | met on the schematic |
| VREF 90 to 100 us after PD rises, pulled to VSS | at most 10 | 0.032228 | mV | fast | 0.0001612 | 0.032228 | met on the schematic |
| Searches after a wake from a power-down during a search | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| Input-referred buffer offset after the calibration that follows a power-down during a search | at most 1 | 0.26409 | mV | fast | 0.041367 | 0.26409 | met on the schematic |
| Supply current with the rated load after the calibration that follows a power-down during a search | at most 45 | 41.454 | uA | fast | 27.795 | 41.454 | met on the schematic |
| VREF within 1% of final with CAL_DONE high, from PD falling, after a power-down during a search (reported) | no limit | 81.785 | us | tt | 81.785 | 81.787 | measured on the schematic (stretch) |
| Leakage current of the SAR logic after routing, ff at -40 C (sky130_fd_sc_hd__ff_n40C_1v95, 1.95 V) (reported) | no limit | 1.1795 | nA | tt | 1.1795 | 1.1795 | measured (stretch) |
| Leakage current of the SAR logic after routing, ff at 100 C (sky130_fd_sc_hd__ff_100C_1v95, 1.95 V) (reported) | no limit | 1564.3 | nA | tt | 1564.3 | 1564.3 | measured (stretch) |

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives these figures corner by corner for the integrator, with the power-up sequence, the residual offset distribution and drift from the model, and the curves that `make datasheet` draws (VREF over temperature, start-up and calibration, loop gain and phase, PSRR over frequency, output noise density and the model's residual histogram).

The drawn core in `signoff run signoff/core.toml` of the same CI run has no DRC error and matches its schematic, its VCORE temperature coefficient is 23.0 to 47.6 ppm/C on the extraction against the 150 ppm/C of the core's budget, and its planted layout fault is caught. The mismatch record of 2026-12-26 (the steps of `make mismatch`, 100 samples a corner under a seed that CI does not use), run again after the power-down and start-up changes, holds every sample at tt, slow and fast. It gives a worst residual offset of 0.378, 0.430 and 0.334 mV, an untrimmed offset with a standard deviation of 0.56, 0.56 and 0.55 mV, a standard deviation of calibrated VREF of 9.45, 11.60 and 8.33 mV, a supply current of at most 35.38, 29.52 and 43.05 uA, and wakes within 33.79 us with a residual of at most 0.391, 0.445 and 0.345 mV. Its trim search brings every part within 1.73 mV of 0.9 V at 27 C, but 22, 13 and 46 of the 100 parts then leave 0.6% of 0.9 V somewhere from -40 to 85 C, the worst by 0.94%, because mismatch moves each part's temperature coefficient too. The crossing record of 2026-12-26 (`make crossings`, 26 crossings with the skewed sf and fs corners), run again after the same changes, gives PSRR at DC of at least 48.2 dB, a supply current of at most 43.7 uA, a power-down current of at most 89 nA and a residual of at most 0.347 mV after a power-down during a search at every crossing. It misses the calibration-state gain at sf, 85 C with high passives (57.7 dB at 2.0 V and 58.3 dB at 1.6 V, since the second stage was cut to 16 units for the supply current) and the comparator recovery at fs, 1.6 V, 85 C with low passives. These misses and the trimmed accuracy over temperature stand in signoff/pending, which `make test` prints.

The planted faults, each a patch under tests/faults that signoff applies to a copy of the project, are caught in those runs:

| Fault | Block | Row that catches it |
|---|---|---|
| Miller capacitor drawn ten times too small | buffer | phase_margin |
| DAC reference diode with 63 units in place of 31, which halves the step | DAC | model_step, a figure of the model |
| Dummy gates of the core tied to live nets | core layout | LVS of signoff/core.toml |
| SAR decision one edge early, and the second synchroniser flop on the rising edge | logic | logic_bench |
| Taps 39 and 40 of the trim section drawn as one net, which shorts a segment | divider | vtrim_step_least |
| CAL_DONE left high through a change of VTRIM | logic | logic_bench |
| Sleep flops cleared straight from PD, without the two-flop synchroniser | logic | logic_bench |

## Layout

![Layout of iglrefcal_core](doc/core_layout.png)

The reference core is drawn by layout/core.py from the PDK's layers, with the device sizes and resistor counts read from its netlist. It measures 148.0 by 156.8 um (23,201 um2 in `signoff run signoff/core.toml` of 2026-12-26, which ends SIGNOFF PASS with no DRC error in KLayout or Magic and an LVS match). The 1:8 pair is a 3 by 3 common-centroid array with the single device in the centre, inside a ring of dummies. R1, R3 and R4 are 0.69 by 72 um units of res_high_po in one interleaved array with two dummies at each end, and the mirror pfets that set the PTAT and CTAT shares sit in rows with end dummies. A p+ guard ring to VSS holds the nfets and an n+ ring to VDD the pfets. The ports are labelled on metal 3.

## Using it

You need the machine's ngspice, OpenVAF, Verilator, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, Magic, Netgen, KLayout, Python 3 with gdstk and matplotlib, and the `signoff` tool, and the PDK under `PDK_ROOT`.

```
make typ     # gm/ID tables, the SAR logic for d_cosim, the core's GDS, then every bench at typical
make test    # everything from source, the unit tests, signoff run of the core and of the macro, and the open items
```

| Target | What it does |
|---|---|
| `make layout` | Draws the core (layout/core.py into build/gds), runs `signoff run signoff/core.toml` (DRC in KLayout and Magic, LVS, extraction and the core's own row) and redraws doc/core_layout.png |
| `make corners` | Every bench at tt, slow and fast, without mismatch |
| `make mismatch` | startup with 100 samples at each corner under seed 300, which CI does not use, each part's trim search (records/iglrefcal_records.toml) and the model's calibration of every sample, into the mismatch record in doc/records |
| `make crossings` | The shortest bench of each block at 26 crossings of process, supply, temperature and passives, the skewed sf and fs corners included, into the crossing record |
| `make calibration-log` | Calibrations with an offset near a code boundary, logged against the capture edges, and the Miller plate through the search |
| `make headroom` | The core's operating point at the slow corner, with vds - vdsat of every device, and a supply sweep from 1.2 V |
| `make model` | Compiles the Verilog-A model into build/model and runs the model bench at tt, slow and fast |
| `make logic` | The SAR logic's testbench and reset test in Icarus, then its OpenROAD flow (flow/flow.py into build/flow) |
| `make datasheet` | The curve runs of the datasheet and its plots in doc/ (tools/plot_datasheet.py) |

The records in doc/records name the command and the date of the run that wrote them.

`signoff` is a tool that the project needs: it is installed on the machine, not in this repository, and it judges the benches against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has failed only on items listed in signoff/pending, which is printed at the end of `make test`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.6 to 2.0 V |
| VREF | analog output | 0.9 V once CAL_DONE is high, rated load 10 pF in parallel with 100 kOhm |
| CLK | input | 1 MHz clock, which must run until CAL_DONE rises |
| RST_N | input | Active-low reset. Its release starts a calibration. It may rise only once VDD has settled between 1.6 and 2.0 V. |
| CAL_DONE | output | High once VREF is calibrated and settled |
| TRIM[5:0] | output | The code found by the last calibration |
| VTRIM[5:0] | input | Absolute trim of VREF, from the microcontroller's trim register. 100000 is the untrimmed value, and each code above it raises VREF by one step. |
| PD | input | Active-high power-down. It stops every current of the analog macro and pulls VREF to VSS, with or without CLK. The code is kept for the wake. |

VREF is not a reference while CAL_DONE is low. During the wait after reset it sits near its untrimmed value, and during the search (24 us) it is the comparator output and swings far from 0.9 V: from 0.01 to 1.25 V at slow and 0.04 to 1.13 V at tt in the startup runs of the `signoff run` above. The LDOs and the ADC must stay disabled, or run from another reference, until CAL_DONE is high.

A calibration takes 80 cycles from the release of RST_N: 48 cycles of wait at mid-scale (100000) while the core settles, six bits of four cycles each, and 8 cycles of settling before CAL_DONE rises. With RST_N released at 12 us, CAL_DONE rises at 92 us (settling row of the table above).

## Absolute trim

VTRIM[5:0] selects one of 64 taps of the divider. Code c puts VREF at 500/(293 - c) times VCORE, so code 100000 is the untrimmed value, 000000 lowers VREF by 10.9% and 111111 raises it by 13.5%, and each step is 0.34% at the low end to 0.44% at the high end (row vtrim_step_least and the rows after it in the table above). The trim is a ratio of identical res_high_po segments, so it moves the temperature coefficient by at most 1.23 ppm/C (row vtrim_ends_tc_shift, sign-off run of 2026-12-26).

To trim a part, measure VREF at 27 C with CAL_DONE high and VTRIM at 100000, and write the code nearest to

    c = 293 - 261 x VREF(100000) / 0.9 V

into the microcontroller's trim register, rounded to an integer from 0 to 63. You can write VTRIM before or after RST_N is released. The logic samples the pins on every rising edge of CLK. Before CAL_DONE rises the new code simply reaches the divider. After CAL_DONE, a new code makes CAL_DONE fall on the second edge, the divider takes the code one edge later, and CAL_DONE rises again 8 cycles after that, with VREF settled at its new value and no new search. VREF never moves while CAL_DONE is high. CLK must run for the new code to take effect.

## Power-down and wake

PD turns the analog macro off between conversions or in sleep and brings VREF back without a new search. PD sets the logic's sleep flop asynchronously, so a pulse of any length is seen, even with CLK stopped. CAL_DONE falls within 7 ns of PD, and the sleep output of the logic then pulls the core's gate lines to their off rails, holds its start-up leg off, pulls the buffer's bias diodes to VDD, which stops the buffer and the DAC, and pulls VREF to VSS through an nfet. The logic keeps the code. CLK may stop while PD is high.

The sleep flop clears on the second rising edge of CLK that finds PD low, so CLK must run for the wake. The core then starts through its start-up leg as at power-up. If the code was calibrated before PD rose, the logic waits 32 cycles and raises CAL_DONE with the held code. Otherwise, for example after a PD during the wait or the search, or after RST_N released with PD high, the whole 80-cycle calibration runs. RST_N always runs the whole calibration.

| Figure | tt | slow | fast | Limit | Run |
|---|---|---|---|---|---|
| Supply current of the analog macro 100 us after PD rises (nA) | 0.30 | 0.17 | 27.45 | 100 at tt, 1000 at every corner | powerdown bench |
| VREF 90 to 100 us after PD rises (uV) | 0.30 | 0.16 | 32.23 | 10 mV | powerdown bench |
| CAL_DONE low after PD rises (ns) | 5.6 | 6.7 | 5.8 | 100 | startup bench |
| VREF within 1% of final with CAL_DONE high, from PD falling, held code (us) | 33.79 | 33.79 | 33.79 | 40 | startup bench |
| Searches in a wake with a calibrated code | 0 | 0 | 0 | 0 | startup bench |
| Change of the code across the power-down and wake | 0 | 0 | 0 | 0 | startup bench |
| Residual offset after the wake, without mismatch (mV) | 0.168 | 0.055 | 0.275 | 1 | startup bench |
| Searches after a PD during a search | 1 | 1 | 1 | exactly 1 | powerdown bench |
| Residual offset of the calibration after a PD during a search (mV) | 0.156 | 0.041 | 0.264 | 1 | powerdown bench |
| CAL_DONE high after a PD during a search, from PD falling (us) | 81.8 | 81.8 | 81.8 | reported | powerdown bench |

At fs, 1.6 V, 85 C, where a first version of the core stayed dead after PD, the startup bench gives a wake of 33.79 us with the code held and a residual of at most 0.36 mV after it (signoff sim of the crossing configuration, 2026-12-26). The figures come from the sign-off run of 2026-12-26, without mismatch. Over its 16 mismatch samples a corner, the wake took 33.79 us at every sample and left a residual offset of at most 0.403 mV (slow), and the supply current with the rated load was at most 42.48 uA (fast).

The leakage of the SAR logic is not part of these figures. The OpenROAD flow's power report gives 1.18 nA with the ff library at -40 C and 1564 nA with the ff library at 100 C (both 1.95 V).

## Files

| Path | Contents |
|---|---|
| netlist/ | One subcircuit per block: iglrefcal_core, iglrefcal_amp, iglrefcal_dac (written by tools/gen_dac.py), iglrefcal_divider (written by tools/gen_divider.py) and the analog top iglrefcal_analog |
| rtl/ | iglrefcal_sar and its d_cosim wrapper |
| model/ | The Verilog-A behavioural model and its notes |
| flow/ | The OpenROAD flow's configuration, SDC and flow.py, which runs the flow of iglrefcal_sar and reads its reports |
| bench/ | ngspice decks (startup, tc, psrr, loop, dac, trim, corestart, overdrive, supplydip, noise, psrrac, vrefnoise, coretc, headroom, and trimsearch with its post script trimsearch.py for the mismatch record), the command benches coreloop.py, model.py (with modelfit.py), logic.py and flow.py, macro.py with the blocks around the core that coreloop.py and model.py share, and figures.py and plotdata.py, which turn the decks' data into figures |
| layout/ | core.py, the gdstk script that draws iglrefcal_core, and plot.py, which draws doc/core_layout.png |
| signoff/ | The configurations of the macro (iglrefcal.toml) and of the drawn core (core.toml), the copy of the locked limits and the open items |
| crossings/ | The configuration of the crossing corners, kept out of signoff/ because CI runs every configuration there |
| records/ | The configuration of the mismatch record's trim search, kept out of signoff/ for the same reason |
| tools/ | gm/ID table sweep, DAC and divider netlist generators, co-simulation build, the model's calibration of the mismatch record's samples (model_calibration.py), the datasheet's plots, and the scripts of the crossing, mismatch, calibration and headroom records |
| tests/ | Unit tests of the figures, the logic's testbench and reset test (tests/logic), their cases and the planted faults |
| doc/ | Datasheet, design review, design notes, plots and the records of the runs outside CI (doc/records) |
