# iglrefcal

iglrefcal is a 0.9 V voltage reference hard macro for a SKY130 microcontroller, where it serves the on-chip ADC and LDOs. A MOS-only subthreshold core makes VCORE, about 0.47 V, from the CTAT gate-source voltage of one subthreshold nfet and the PTAT difference of a subthreshold pair, set by res_high_po ratios. A two-stage Miller buffer with a pfet_01v8_lvt input pair and a res_high_po divider of 23/12 drives VREF. At every power-up the buffer is turned into an open-loop comparator, and SAR logic searches a 6-bit current trim DAC in its first stage, so that the buffer's own input offset is cancelled. The macro draws about 37 uA at 1.8 V and 27 C, the 9 uA of its rated load included, against a limit of 45 uA.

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

The table below is spec/table.md of `signoff run signoff/iglrefcal.toml` (the command that `make test` runs) on 2026-12-25, with every analog block as a schematic netlist. Corners are tt (1.8 V, 27 C), slow (ss, 1.6 V, -40 C, resistors and capacitors high) and fast (ff, 2.0 V, 85 C, resistors and capacitors low). Mismatch rows hold 16 fixed-seed samples at each corner. The core is not drawn yet, so the temperature coefficient is that of the schematic, not of the extracted core.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF after calibration, typical corner | at least 0.891, at most 0.909 | 0.89982 | V | tt | 0.89982 | 0.89982 | met on the schematic |
| VREF after calibration, untrimmed absolute value, every corner | at least 0.855, at most 0.945 | 0.90596 | V | fast | 0.89982 | 0.90596 | met on the schematic |
| VREF within 1% of final with calibration done, from the start of a 10 us supply ramp | at most 150 | 92.006 | us | slow | 92.005 | 92.006 | met on the schematic |
| Supply current with the rated load, 1.8 V and 27 C | at most 45 | 36.786 | uA | tt | 36.786 | 36.786 | met on the schematic |
| Input-referred buffer offset after calibration, every mismatch sample | at most 1 | 0.32902 | mV | slow sample 3 | 0.0039727 | 0.32902 | met on the schematic |
| Input-referred buffer offset after calibration (stretch) | at most 0.6 | 0.32902 | mV | slow sample 3 | 0.0039727 | 0.32902 | met on the schematic (stretch) |
| Input-referred buffer offset before calibration, trim at mid-scale (reported) | no limit | -0.71183 | mV | tt sample 1 | -1.6307 | 0.96019 | measured on the schematic (stretch) |
| Standard deviation of calibrated VREF over mismatch, untrimmed absolute value (reported) | no limit | 0.0063405 | V | tt, sigma of 16 samples | 0.0059455 | 0.0070987 | measured on the schematic (stretch) |
| VREF temperature coefficient, box method, -40 to 85 C, untrimmed, extracted core | at most 220 | 43.616 | ppm/C | fast | 21.498 | 43.616 | met on the schematic |
| VREF temperature coefficient at the typical corner (stretch) | at most 120 | 26.504 | ppm/C | tt | 26.504 | 26.504 | met on the schematic (stretch) |
| PSRR at DC | at least 26 | 47.943 | dB | slow | 47.943 | 52.596 | met on the schematic |
| Buffer phase margin, 10 pF in parallel with 100 kOhm | at least 55 | 63.401 | deg | fast | 63.401 | 78.55 | met on the schematic |
| Buffer open-loop DC gain with the rated load | at least 60 | 66.935 | dB | fast | 66.935 | 68.97 | met on the schematic |
| Largest input offset, either sign, that the trim nulls to within half a step | at least 16 | 18.361 | mV | tt | 18.361 | 18.749 | met on the schematic |
| Core output within 1% of final after the supply settles, 10 us and 1 ms ramps | at most 40 | 9.9875 | us | slow ramp=1e-05 | 0 | 9.9875 | met on the schematic |
| Largest difference between model and transistors in VREF over -40 to 85 C | at most 1.5 |  | mV |  |  |  | not measured |
| Failed checks in the self-checking bench of the SAR logic | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing and DRC violations of the SAR logic after the OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the SAR logic, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the SAR logic, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| OUT across the inverter's trip point after a 0.1 mV trial that follows a 4 mV overdrive, either sign | at most 3 | 1.5528 | us | slow | 0.50356 | 1.5528 | met on the schematic |
| Input-referred buffer offset after calibration, 1 ms supply ramp, RST_N released 2 us after the ramp | at most 1 | 0.25145 | mV | fast ramp=0.001 release=0.00100201 | 0.00070923 | 0.25145 | met on the schematic |

doc/startup_tt.png is the startup bench at tt without mismatch (`signoff sim signoff/iglrefcal.toml startup --corner tt --samples 0`, plotted by tools/plot_startup.py): the 10 us supply ramp, the core start-up, the 48-cycle wait, the six searched bits with VREF as the comparator output, the return to closed loop and the settled VREF, with the SAR logic running through d_cosim and Verilator.

The rows of the model, the logic bench and the logic's flow are not built yet and stand in signoff/pending with every other open item.

## Using it

You need the machine's ngspice, Verilator, Python 3 and the `signoff` tool, and the PDK under `PDK_ROOT`.

```
make typ     # gm/ID tables, the SAR logic for d_cosim, then every bench at typical
make test    # everything from source, signoff run, the unit tests, and the open items
```

`make corners` and `make mismatch` run the same benches at the three corners and with 16 mismatch samples. `make layout`, `make model`, `make logic` and `make datasheet` are not built yet and say so.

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

VREF is not a reference while CAL_DONE is low. During the wait after reset it sits near its untrimmed value, and during the search (24 us) it is the comparator output and swings far from 0.9 V: from 0.07 to 1.31 V at slow and 0.20 to 1.16 V at tt in the startup runs of the `signoff run` above. The LDOs and the ADC must stay disabled, or run from another reference, until CAL_DONE is high.

A calibration takes 80 cycles from the release of RST_N: 48 cycles of wait at mid-scale (100000) while the core settles, six bits of four cycles each, and 8 cycles of settling before CAL_DONE rises. With RST_N released at 12 us, CAL_DONE rises at 92 us (settling row of the table above).

## Files

| Path | Contents |
|---|---|
| netlist/ | One subcircuit per block: iglrefcal_core, iglrefcal_amp, iglrefcal_dac (written by tools/gen_dac.py), iglrefcal_divider and the analog top iglrefcal_analog |
| rtl/ | iglrefcal_sar and its d_cosim wrapper |
| bench/ | ngspice decks (startup, tc, psrr, loop, dac, corestart, overdrive) and bench/figures.py, which turns their data into figures |
| signoff/ | The configuration, the copy of the locked limits and the open items |
| tools/ | gm/ID table sweep, DAC netlist generator, co-simulation build, start-up plot |
| tests/ | Unit tests of the figures, their cases and the planted faults |
| doc/ | Design review and design notes |
