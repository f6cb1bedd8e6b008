# iglrefcal

iglrefcal is a 0.9 V voltage reference hard macro for a SKY130 microcontroller, where it serves the on-chip ADC and LDOs. A MOS-only subthreshold core makes VCORE, about 0.47 V, from the CTAT gate-source voltage of one subthreshold nfet and the PTAT difference of a subthreshold pair, set by res_high_po ratios. A two-stage Miller buffer with a pfet_01v8_lvt input pair and a res_high_po divider of 23/12 drives VREF. At every power-up the buffer is turned into an open-loop comparator, and SAR logic searches a 6-bit current trim DAC in its first stage, so that the buffer's own input offset is cancelled. The core is drawn by a gdstk script, and every bench of the macro simulates its extracted netlist. The macro draws 37.0 uA at 1.8 V and 27 C, the 9 uA of its rated load included, against a limit of 45 uA (results table below).

```
                          VDD, 1.6 to 2.0 V
 +----------------------+ VCORE                        +---------------------------+  OUT
 | iglrefcal_core       |----+------------------------>| INP                       |-------+----> VREF
 |  current generator   |    |       CAL=0: FB ------->| INN mux    iglrefcal_amp  |       |     10 pF || 100 kOhm
 |  and start-up leg    |    +------ CAL=1: VCORE ---->|                           |  +----+--------------+
 |  I-VGS and I-V stage | IPTAT, IZTC_AMP ------------>| bias   Cc, Rz, switch     |  | iglrefcal_divider |
 |                      |                              | DACP, DACN  readout gate  |  +----+--------------+
 |                      | IZTC_DAC  +---------------+  |                           |       | FB, to the mux
 +----------------------+---------->| iglrefcal_dac |->|                           |
                                    +---------------+  +-------------+-------------+
                                        ^ TRIM[5:0], CAL             | CMPIN
                                        |                   sky130_fd_sc_hd__inv_1
                                        |                            | CMP
                            +-----------+----------------------+     |
          CLK, RST_N ------>| iglrefcal_sar (SystemVerilog)    |<----+
                            | CAL, TRIM[5:0], CAL_DONE         |
                            +----------------------------------+
```

## Results

`signoff run signoff/iglrefcal.toml` (the command that `make test` runs) ends SIGNOFF PASS on 2026-12-25, with every row met and its four planted faults caught, and `signoff run signoff/core.toml` of the same day ends SIGNOFF PASS too. The table below is the specification table of that run. Corners are tt (1.8 V, 27 C), slow (ss, 1.6 V, -40 C, resistors and capacitors high) and fast (ff, 2.0 V, 85 C, resistors and capacitors low). Mismatch rows hold 16 fixed-seed samples at each corner. In every row the reference core is its extracted layout, and the buffer, DAC, divider and standard cells are schematic netlists. The status column is signoff's own, which calls a row "met on the schematic" while any block of it is a schematic. Rows whose about text says "model" come from the behavioural model, fitted at the same corner from block runs of those netlists. Noise figures are estimates from .noise, because transient runs are noiseless. Rows marked "(reported)" have no limit.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF after calibration, typical corner | at least 0.891, at most 0.909 | 0.90297 | V | tt | 0.90297 | 0.90297 | met on the schematic |
| VREF after calibration, untrimmed absolute value, every corner | at least 0.855, at most 0.945 | 0.90848 | V | slow | 0.90297 | 0.90848 | met on the schematic |
| VREF within 1% of final with calibration done, from the start of a 10 us supply ramp | at most 150 | 92.006 | us | slow | 92.005 | 92.006 | met on the schematic |
| Supply current with the rated load, 1.8 V and 27 C | at most 45 | 36.961 | uA | tt | 36.961 | 36.961 | met on the schematic |
| Input-referred buffer offset after calibration, every mismatch sample | at most 1 | 0.32292 | mV | slow sample 4 | 0.0059878 | 0.32292 | met on the schematic |
| Input-referred buffer offset after calibration (stretch) | at most 0.6 | 0.32292 | mV | slow sample 4 | 0.0059878 | 0.32292 | met on the schematic (stretch) |
| Input-referred buffer offset before calibration, trim at mid-scale (reported) | no limit | -0.24016 | mV | tt sample 1 | -1.979 | 1.1061 | measured on the schematic (stretch) |
| Standard deviation of calibrated VREF over mismatch, untrimmed absolute value (reported) | no limit | 0.0075798 | V | tt, sigma of 16 samples | 0.0068054 | 0.0094356 | measured on the schematic (stretch) |
| VREF temperature coefficient, box method, -40 to 85 C, untrimmed, extracted core | at most 220 | 43.542 | ppm/C | fast | 20.755 | 43.542 | met on the schematic |
| VREF temperature coefficient at the typical corner (stretch) | at most 120 | 26.326 | ppm/C | tt | 26.326 | 26.326 | met on the schematic (stretch) |
| PSRR at DC | at least 26 | 47.933 | dB | slow | 47.933 | 54.278 | met on the schematic |
| Buffer phase margin, 10 pF in parallel with 100 kOhm | at least 55 | 62.195 | deg | fast | 62.195 | 76.227 | met on the schematic |
| Buffer open-loop DC gain with the rated load | at least 60 | 68.333 | dB | fast | 68.333 | 69.441 | met on the schematic |
| Largest input offset, either sign, that the trim nulls to within half a step | at least 16 | 18.503 | mV | tt | 18.503 | 18.99 | met on the schematic |
| Core output within 1% of final after the supply settles, 10 us and 1 ms ramps | at most 40 | 11.6 | us | slow ramp=1e-05 | 0 | 11.6 | met on the schematic |
| Largest difference between model and transistors in VREF over -40 to 85 C | at most 1.5 | 0.072506 | mV | slow | 0.057844 | 0.072506 | met on the schematic |
| Failed checks in the self-checking bench of the SAR logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the SAR logic after the OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the SAR logic, slow and fast corners, 5% derate | at least 0 | 299.51 | ns | tt | 299.51 | 299.51 | met |
| Worst hold slack of the SAR logic, slow and fast corners, 5% derate | at least 0 | 0.1655 | ns | tt | 0.1655 | 0.1655 | met |
| OUT across the inverter's trip point after a 0.1 mV trial that follows a 4 mV overdrive, either sign | at most 3 | 1.5699 | us | slow | 0.65639 | 1.5699 | met on the schematic |
| Input-referred buffer offset after calibration, 1 ms supply ramp, RST_N released 2 us after the ramp | at most 1 | 0.25378 | mV | fast ramp=0.001 release=0.00100201 | 0.0099987 | 0.25378 | met on the schematic |
| Buffer open-loop DC gain with the rated load, 1.6 V supply | at least 60 | 66.573 | dB | fast vdd=1.6 | 66.573 | 68.866 | met on the schematic |
| Phase margin of the core's VGS loop with the macro's loads | at least 60 | 83.464 | deg | fast | 83.464 | 86.221 | met on the schematic |
| VCORE within 1% of final after the supply returns from 20 us at 0 V or 1.0 V | at most 40 | 11.893 | us | slow dip=0 | 1.85 | 11.893 | met on the schematic |
| Input-referred comparator noise in calibration, 1 Hz to 1 GHz, estimate from .noise | at most 50 | 25.035 | uV | fast | 21.533 | 25.035 | met on the schematic |
| PSRR at 1 kHz, rated load (reported) | no limit | 45.747 | dB | tt | 43.312 | 47.706 | measured on the schematic (stretch) |
| PSRR at 100 kHz, rated load (reported) | no limit | 7.1126 | dB | tt | 5.825 | 8.7405 | measured on the schematic (stretch) |
| Least PSRR from 1 Hz to 10 MHz, rated load (reported) | no limit | 1.5288 | dB | tt | 1.278 | 1.786 | measured on the schematic (stretch) |
| VREF noise, 0.1 to 10 Hz, rms, estimate from .noise (reported) | no limit | 31.925 | uV | tt | 31.911 | 32.647 | measured on the schematic (stretch) |
| VREF noise, 10 Hz to 100 kHz, rms, estimate from .noise (reported) | no limit | 231.37 | uV | tt | 221.85 | 235.27 | measured on the schematic (stretch) |
| VREF noise density at 1 kHz, estimate from .noise (reported) | no limit | 1047.5 | nV/rtHz | tt | 1027.5 | 1068.1 | measured on the schematic (stretch) |
| Input-referred DAC step, fitted from the closed-loop code runs of the model bench | at least 0.51 | 0.58179 | mV | fast | 0.58179 | 0.60279 | met on the schematic |
| Residual offset after calibration, model, worst of 10,000 offset draws (reported) | no limit | 0.3063 | mV | tt | 0.3063 | 0.35733 | measured on the schematic (stretch) |
| Standard deviation of the residual offset after calibration, model, 10,000 offset draws (reported) | no limit | 0.16831 | mV | tt | 0.16831 | 0.17315 | measured on the schematic (stretch) |
| Standard deviation of VREF over mismatch, untrimmed absolute value, model (reported) | no limit | 10.893 | mV | tt | 9.5579 | 13.441 | measured on the schematic (stretch) |
| Residual offset over -40 to 85 C after a calibration at 27 C, model, worst of 10,000 draws (reported) | no limit | 0.44565 | mV | tt | 0.44565 | 0.51763 | measured on the schematic (stretch) |
| Worst residual offset of the model's sweep of the input offset in 0.05 mV steps across codes 30 to 34 (reported) | no limit | 0.30325 | mV | tt | 0.29644 | 0.34511 | measured on the schematic (stretch) |
| Codes 30 to 34 whose residuals keep one sign in the model's sweep of the input offset in 0.05 mV steps | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives these figures corner by corner for the integrator, with the power-up sequence, the residual offset distribution and drift from the model, and the curves that `make datasheet` draws (VREF over temperature, start-up and calibration, loop gain and phase, PSRR over frequency, output noise density and the model's residual histogram).

The drawn core in `signoff run signoff/core.toml` has no DRC error and matches its schematic, its VCORE temperature coefficient is 23.4 to 46.3 ppm/C on the extraction against the 150 ppm/C of the core's budget, and its planted layout fault is caught. The mismatch record of the same day (`make mismatch`, 100 samples a corner under a seed that CI does not use) gives a worst residual offset of 0.384 mV at slow, an untrimmed offset with a standard deviation of 0.58 mV, and a standard deviation of calibrated VREF of 8.9 mV at fast to 12.7 mV at slow. At fast the supply current is 45.3 uA without mismatch and 43.3 to 47.2 uA over the samples. The specification states the supply current at 1.8 V and 27 C only.

The planted faults, each a patch under tests/faults that signoff applies to a copy of the project, are caught in those runs:

| Fault | Block | Row that catches it |
|---|---|---|
| Miller capacitor drawn ten times too small | buffer | phase_margin |
| DAC reference diode with 63 units in place of 31, which halves the step | DAC | model_step, a figure of the model |
| Dummy gates of the core tied to live nets | core layout | LVS of signoff/core.toml |
| SAR decision one edge early, and the second synchroniser flop on the rising edge | logic | logic_bench |

## Layout

![Layout of iglrefcal_core](doc/core_layout.png)

The reference core is drawn by layout/core.py from the PDK's layers, with the device sizes and resistor counts read from its netlist. It measures 144.4 by 153.8 um (22,204 um2 in `signoff run signoff/core.toml` of 2026-12-25, which ends SIGNOFF PASS with no DRC error in KLayout or Magic and an LVS match). The 1:8 pair is a 3 by 3 common-centroid array with the single device in the centre, inside a ring of dummies. R1, R3 and R4 are 0.69 by 72 um units of res_high_po in one interleaved array with two dummies at each end, and the mirror pfets that set the PTAT and CTAT shares sit in rows with end dummies. A p+ guard ring to VSS holds the nfets and an n+ ring to VDD the pfets. The ports are labelled on metal 3.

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
| `make mismatch` | startup with 100 samples at each corner under seed 300, which CI does not use, into the mismatch record in doc/records |
| `make crossings` | The shortest bench of each block at ten crossings of process, supply, temperature and passives, into the crossing record |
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

VREF is not a reference while CAL_DONE is low. During the wait after reset it sits near its untrimmed value, and during the search (24 us) it is the comparator output and swings far from 0.9 V: from 0.01 to 1.30 V at slow and 0.03 to 1.16 V at tt in the startup runs of the `signoff run` above. The LDOs and the ADC must stay disabled, or run from another reference, until CAL_DONE is high.

A calibration takes 80 cycles from the release of RST_N: 48 cycles of wait at mid-scale (100000) while the core settles, six bits of four cycles each, and 8 cycles of settling before CAL_DONE rises. With RST_N released at 12 us, CAL_DONE rises at 92 us (settling row of the table above).

## Files

| Path | Contents |
|---|---|
| netlist/ | One subcircuit per block: iglrefcal_core, iglrefcal_amp, iglrefcal_dac (written by tools/gen_dac.py), iglrefcal_divider and the analog top iglrefcal_analog |
| rtl/ | iglrefcal_sar and its d_cosim wrapper |
| model/ | The Verilog-A behavioural model and its notes |
| flow/ | The OpenROAD flow's configuration, SDC and flow.py, which runs the flow of iglrefcal_sar and reads its reports |
| bench/ | ngspice decks (startup, tc, psrr, loop, dac, corestart, overdrive, supplydip, noise, psrrac, vrefnoise, coretc, headroom), the command benches coreloop.py, model.py (with modelfit.py), logic.py and flow.py, macro.py with the blocks around the core that coreloop.py and model.py share, and figures.py and plotdata.py, which turn the decks' data into figures |
| layout/ | core.py, the gdstk script that draws iglrefcal_core, and plot.py, which draws doc/core_layout.png |
| signoff/ | The configurations of the macro (iglrefcal.toml) and of the drawn core (core.toml), the copy of the locked limits and the open items |
| crossings/ | The configuration of the crossing corners, kept out of signoff/ because CI runs every configuration there |
| tools/ | gm/ID table sweep, DAC netlist generator, co-simulation build, the datasheet's plots, and the scripts of the crossing, mismatch, calibration and headroom records |
| tests/ | Unit tests of the figures, the logic's testbench and reset test (tests/logic), their cases and the planted faults |
| doc/ | Datasheet, design review, design notes, plots and the records of the runs outside CI (doc/records) |
