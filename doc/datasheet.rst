iglrefcal datasheet
===================

iglrefcal is a 0.9 V voltage reference hard macro for SKY130 microcontrollers. It is meant to serve an on-chip ADC and LDOs. A MOS-only subthreshold core makes VCORE, about 0.47 V, from the CTAT gate-source voltage of one subthreshold nfet and the PTAT difference of a subthreshold pair, set by res_high_po ratios. A two-stage Miller buffer with a pfet_01v8_lvt input pair amplifies VCORE through a res_high_po divider and drives the VREF pin. Six pins, VTRIM[5:0], choose the divider's tap and so trim the absolute value of VREF.

The buffer cancels its own input offset at every power-up. After reset its internal logic turns the buffer into an open-loop comparator, searches a 6-bit current trim DAC in the first stage, closes the loop again and raises CAL_DONE. You supply a 1 MHz clock and a reset, and the macro does the rest. It draws 33.8 uA at 1.8 V and 27 C and at most 41.5 uA at any corner, the 9 uA of its rated load included (sign-off run, table below). A power-down input stops every current of the analog macro, and the wake brings VREF back with the held code.

Every figure in this datasheet comes from simulation. No silicon has been measured.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.6 to 2.0 V
   * - VREF
     - analog output
     - 0.9 V once CAL_DONE is high. Not a reference while CAL_DONE is low.
   * - CLK
     - input
     - 1 MHz clock. It must run until CAL_DONE rises.
   * - RST_N
     - input
     - Active-low reset. Its release starts a calibration. Release it only once VDD has settled between 1.6 and 2.0 V.
   * - CAL_DONE
     - output
     - High once VREF is calibrated and settled
   * - TRIM[5:0]
     - output
     - The trim code found by the last calibration, mid-scale 100000 after reset
   * - VTRIM[5:0]
     - input
     - Absolute trim of VREF, from your trim register. 100000 is the untrimmed value. Sampled on every rising edge of CLK.
   * - PD
     - input
     - Active-high power-down. Stops every current of the analog macro and pulls VREF to VSS, with or without CLK. The code is kept for the wake.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Note
   * - Supply voltage
     - 1.6 to 2.0 V
     -
   * - Temperature
     - -40 to 85 C
     -
   * - Load on VREF
     - 10 pF in parallel with 100 kOhm
     - The rated load, the only one simulated
   * - Clock
     - 1 MHz
     - Needed from the release of RST_N until CAL_DONE rises

The stability, the settling and the calibration were simulated with the rated load only. A different capacitance or resistance on VREF changes the phase margin and the comparator's decision time during calibration, so you should buffer VREF before you load it further.

Power-up and calibration
------------------------

When RST_N rises, the logic holds the trim code at mid-scale for 48 clock cycles while the core settles. During this wait the buffer runs in closed loop and VREF sits within a few millivolts of its untrimmed value. The logic then raises its internal CAL signal. Both buffer inputs are tied to VCORE, the divider is disconnected, and the buffer output is read by an inverter. The six bits of the trim code are searched from the MSB down, four clock cycles each. The logic then lowers CAL, holds the code, and raises CAL_DONE 8 cycles later. A whole calibration takes 80 cycles from the release of RST_N.

The timing below is that of the startup bench, which ramps the supply in 10 us and releases RST_N at 12 us.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Event
     - Time from the start of the supply ramp
   * - Supply ramp
     - 0 to 10 us
   * - RST_N released
     - 12 us
   * - Wait at mid-scale, VREF near its untrimmed value
     - 12 to 60 us
   * - Search of six bits, VREF is the comparator output
     - 60 to 84 us
   * - Closed loop with the held code, VREF settling
     - 84 to 92 us
   * - CAL_DONE high, VREF within 1% of final
     - 92 us

During the search VREF swings far from 0.9 V. In the startup runs of the sign-off run it went from 0.04 to 1.13 V at tt, from 0.01 to 1.25 V at slow and from 0.11 to 0.99 V at fast. Keep the LDOs and the ADC disabled, or running from another reference, until CAL_DONE is high.

A reset at any time returns the macro to the wait with the mid-scale code, and a new calibration follows its release. If RST_N rises while VDD is still ramping, the search runs on a supply where the core has no headroom and a wrong code can be held. With a 1 ms supply ramp and RST_N released 2 us after the ramp ends, the residual offset was 0.16 mV at tt, 0.04 mV at slow and 0.26 mV at fast in the sign-off run.

.. figure:: datasheet_startup.png

   Power-up and calibration at tt (1.8 V, 27 C), startup bench without mismatch, from the sign-off run of 2026-12-26. The reference core is its extracted layout. The logic runs through d_cosim and Verilator. The peaks of supply current during the search come from the swings of VREF across its load.

Power-down and wake
-------------------

Raise PD to turn the analog macro off, for example between conversions or in a sleep mode. PD sets the logic's sleep flop asynchronously, so a pulse of any length is seen, even while CLK is stopped, and CAL_DONE falls at once. The sleep output of the logic then pulls the core's gate lines to their off rails and holds its start-up leg off, pulls the buffer's bias diodes to VDD, which stops the buffer and the DAC, and pulls VREF to VSS through an nfet, so your LDOs and ADC see a defined 0 V. The code is kept, and CLK may stop.

When PD falls, the sleep flop clears on the second rising edge of CLK that finds PD low, so CLK must run from then on. The core starts through its start-up leg as at power-up. If the code was calibrated before PD rose, the logic waits 32 cycles and raises CAL_DONE with the held code, without a search. If it was not, for example after a PD during the wait or the search or after a reset released with PD high, the whole calibration of 80 cycles runs. RST_N always runs the whole calibration.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 14 16

   * - Figure
     - tt
     - slow
     - fast
     - Limit
     - Run
   * - Supply current of the analog macro 100 us after PD rises (nA)
     - 0.30
     - 0.17
     - 27.45
     - 100 at tt, 1000 at every corner
     - powerdown bench, sign-off run
   * - VREF 90 to 100 us after PD rises (uV)
     - 0.30
     - 0.16
     - 32.23
     - 10 mV
     - powerdown bench, sign-off run
   * - CAL_DONE low after PD rises (ns)
     - 5.6
     - 6.7
     - 5.8
     - 100
     - startup bench, sign-off run
   * - VREF within 1% of final with CAL_DONE high, from PD falling, held code (us)
     - 33.79
     - 33.79
     - 33.79
     - 40
     - startup bench, sign-off run
   * - Searches in a wake with a calibrated code
     - 0
     - 0
     - 0
     - 0
     - startup bench, sign-off run
   * - Change of the code across the power-down and wake
     - 0
     - 0
     - 0
     - 0
     - startup bench, sign-off run
   * - Residual offset after the wake, without mismatch (mV)
     - 0.168
     - 0.055
     - 0.275
     - 1
     - startup bench, sign-off run
   * - Searches after a PD during a search
     - 1
     - 1
     - 1
     - exactly 1
     - powerdown bench, sign-off run
   * - Residual offset of the calibration after a PD during a search (mV)
     - 0.156
     - 0.041
     - 0.264
     - 1
     - powerdown bench, sign-off run
   * - CAL_DONE high after a PD during a search, from PD falling (us)
     - 81.8
     - 81.8
     - 81.8
     - reported
     - powerdown bench, sign-off run

The crossing record of 2026-12-26 runs the powerdown bench at all 26 crossings of supply, temperature and the skewed sf and fs corners: the new calibration after a PD during a search leaves a residual of at most 0.347 mV, and the analog macro draws at most 89 nA in power-down (fs, 2.0 V, 85 C, low passives). The startup bench at fs, 1.6 V, 85 C, the crossing where a first version of the core stayed dead after PD, gives a wake of 33.79 us with the code held and a residual of 0.30 mV (low passives) and 0.36 mV (high passives) after it (signoff sim of the crossing configuration, 2026-12-26).

The figures come from the sign-off run without mismatch. Over its 16 mismatch samples a corner, the wake took 33.79 us at every sample and left a residual offset of at most 0.403 mV (slow).

The leakage of the SAR logic is not in these figures. The power report of its OpenROAD flow gives 1.18 nA with the ff library at -40 C and 1564 nA with the ff library at 100 C, both at 1.95 V (sign-off run).

Absolute trim
-------------

The calibration cancels the buffer's offset only. The untrimmed VREF still carries the spread of the core and the divider, and the skewed process corners move it further (see below). VTRIM[5:0] moves the divider's tap to take this out. Code c puts VREF at 500/(293 - c) times FB, which the loop holds at VCORE. Code 100000 is the untrimmed value, and VREF rises with the code.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 8

   * - Figure (trim bench, sign-off run)
     - tt
     - slow
     - fast
     - Unit
   * - VREF at 000000, calibration at mid-scale
     - 0.8058
     - 0.8103
     - 0.8095
     - V
   * - VREF at 100000
     - 0.9046
     - 0.9102
     - 0.9082
     - V
   * - VREF at 111111
     - 1.0264
     - 1.0336
     - 1.0298
     - V
   * - Range below 100000
     - -10.92
     - -10.97
     - -10.87
     - %
   * - Range above 100000
     - +13.47
     - +13.56
     - +13.39
     - %
   * - Smallest and largest step
     - 0.342 to 0.435
     - 0.344 to 0.437
     - 0.341 to 0.432
     - %
   * - Change of the temperature coefficient at 000000 and 111111 from 100000 (tc bench)
     - 0.74, 0.73
     - 0.84, 0.23
     - 0.90, 1.23
     - ppm/C

Every code is in order at every corner. The trim bench runs the buffer in closed loop with the calibration DAC held at mid-scale, so its VREF differs from the calibrated VREF of the startup runs by the residual offset times the divider's ratio.

To trim a part, measure VREF at 27 C with CAL_DONE high and VTRIM at 100000, and choose

    c = 293 - 261 x VREF(100000) / 0.9 V

rounded to the nearest integer from 0 to 63. Write the code to VTRIM before or after RST_N is released. The logic samples the pins into a stage register on every rising edge of CLK, and only its own select register drives the divider, so a pin that moves between edges never reaches the tap. Before CAL_DONE has risen, the new code goes to the divider on the next edge and a change in the last 8 cycles restarts them. After CAL_DONE has risen, a new code makes CAL_DONE fall on the second rising edge, the divider takes the code on the third, and CAL_DONE rises 8 cycles after that. There is no new search, because the calibration ties both buffer inputs to VCORE and does not depend on the tap. VREF never moves while CAL_DONE is high. In every startup run of the sign-off run CAL_DONE fell 1.71 us after the pins changed, the tap moved 1.00 us later, and CAL_DONE rose 8.00 us after the tap, with VREF within 0.04% of its new value, for a change from 000000 to 111111 too. CLK must run for a new code to take effect.

A part trimmed once at 27 C lands within half a step of 0.9 V there. The mismatch record searches the trim of 100 parts a corner at 27 C, at the corner's process, supply and passives, and sweeps each trimmed part from -40 to 85 C:

.. list-table::
   :header-rows: 1
   :widths: 44 12 12 12 8 12

   * - Trimmed VREF
     - tt
     - slow
     - fast
     - Unit
     - Run
   * - Largest error at 27 C
     - 1.73
     - 1.71
     - 1.66
     - mV
     - Mismatch record
   * - Largest error from -40 to 85 C
     - 0.94
     - 0.79
     - 0.88
     - %
     - Mismatch record
   * - Parts of 100 outside 0.6% from -40 to 85 C
     - 22
     - 13
     - 46
     -
     - Mismatch record
   * - Largest error at 27 C, 10,000 draws
     - 1.76
     - 1.76
     - 1.73
     - mV
     - Sign-off run, model
   * - Largest error from -40 to 85 C, 10,000 draws
     - 0.54
     - 0.47
     - 0.74
     - %
     - Sign-off run, model

The trim takes out the value of VREF at one temperature, not its temperature coefficient. Mismatch in the core's mirrors moves each part's coefficient as well as its value, so after the trim some parts still drift by up to 0.94% over the whole range (mismatch record). The model holds the coefficient of its draws fixed and reads lower. If your system needs 0.6% over temperature, trim at the temperature where the ADC must be most accurate, or calibrate the ADC against an outside reference.

The untrimmed VREF moves furthest at the skewed process corners, because the CTAT share of the core is the VGS of one nfet_01v8 and its mirrors are pfet_01v8_lvt, whose thresholds move apart there. In the crossing record of 2026-12-26 VREF at 27 C, without mismatch, lies from 0.851 V (sf, resistors and capacitors high) to 0.959 V (fs, low), against 0.902 to 0.907 V at the three corners, and codes 000000 and 111111 bracket 0.9 V at every one of its 26 crossings. With three standard deviations of mismatch (a standard deviation of at most 11.6 mV in the mismatch record) the parts span about 0.81 to 1.00 V, which the trim's range covers.

Electrical characteristics
--------------------------

The corners are tt (1.8 V, 27 C), slow (ss, 1.6 V, -40 C, resistors and capacitors high) and fast (ff, 2.0 V, 85 C, resistors and capacitors low). Every figure comes from one of the following ngspice runs. In each of them the reference core is simulated from its extracted layout, and the buffer, trim DAC, divider and standard cells from their schematic netlists with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - Run
     - Command
     - Contents
   * - Sign-off run
     - `signoff run signoff/iglrefcal.toml` of 2026-12-26 (`make test` in `.ci/run` on a clean clone)
     - Every bench at the three corners, with 16 mismatch samples a corner for the offset, spread, supply-current and wake rows. Its run folders also give the curves below.
   * - Mismatch record
     - The steps of `make mismatch` on 2026-12-26 after the power-down and start-up changes, every sample at tt, slow and fast
     - startup and the trim search, each with 100 mismatch samples a corner under a seed of its own (300), and the model's calibration of every startup sample
   * - Crossing record
     - `make crossings` of 2026-12-26
     - The short benches at 26 crossings of process, supply, temperature and passives, sf and fs included, without mismatch

The figures marked "model" come from the behavioural model (Verilog-A, compiled by OpenVAF), whose model bench fits it at each corner from block runs of the transistors and compares it with them. Every other figure comes from transistors.

.. list-table::
   :header-rows: 1
   :widths: 30 12 9 9 9 9 22

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Unit
     - Run
   * - VREF after calibration, without mismatch
     - 0.891 to 0.909 at tt, 0.855 to 0.945 at every corner
     - 0.9034
     - 0.9090
     - 0.9070
     - V
     - Sign-off run
   * - Standard deviation of calibrated VREF over mismatch
     -
     - 9.45
     - 11.60
     - 8.33
     - mV
     - Mismatch record
   * - Supply current with the rated load
     - at most 45 at every corner
     - 33.77
     - 27.80
     - 41.45
     - uA
     - Sign-off run
   * - VREF within 1% of final with CAL_DONE high, from the start of a 10 us supply ramp
     - at most 150
     - 92.0
     - 92.0
     - 92.0
     - us
     - Sign-off run
   * - Temperature coefficient of VREF, box method, -40 to 85 C, mid-scale code
     - at most 220, and 120 at tt as a goal
     - 26.7
     - 21.2
     - 45.6
     - ppm/C
     - Sign-off run
   * - Input-referred residual offset after calibration, largest sample
     - at most 1, and 0.6 as a goal
     - 0.378
     - 0.430
     - 0.334
     - mV
     - Mismatch record
   * - Input-referred offset before calibration, code at mid-scale, standard deviation
     -
     - 0.56
     - 0.56
     - 0.55
     - mV
     - Mismatch record
   * - Input-referred offset before calibration, least and greatest sample
     -
     - -2.03 to 1.15
     - -2.17 to 0.99
     - -1.90 to 1.25
     - mV
     - Mismatch record
   * - Trim range, input-referred, either sign
     - at least 16
     - 20.48
     - 21.18
     - 20.42
     - mV
     - Sign-off run
   * - PSRR at DC
     - at least 26
     - 52.5
     - 49.5
     - 53.6
     - dB
     - Sign-off run
   * - PSRR at 1 kHz
     -
     - 48.3
     - 45.9
     - 50.0
     - dB
     - Sign-off run
   * - PSRR at 100 kHz
     -
     - 6.6
     - 4.7
     - 9.2
     - dB
     - Sign-off run
   * - Least PSRR from 1 Hz to 10 MHz
     -
     - -0.3 at 282 kHz
     - -0.03 at 224 kHz
     - -0.3 at 316 kHz
     - dB
     - Sign-off run
   * - Buffer phase margin with the rated load
     - at least 55
     - 73.4
     - 80.2
     - 67.6
     - deg
     - Sign-off run
   * - Buffer loop crossover with the rated load
     -
     - 299
     - 270
     - 341
     - kHz
     - Sign-off run
   * - Buffer open-loop DC gain with the rated load
     - at least 60
     - 67.8
     - 66.7
     - 67.2
     - dB
     - Sign-off run
   * - Output noise, 0.1 to 10 Hz, rms, estimate from .noise
     -
     - 31.9
     - 31.9
     - 32.5
     - uV
     - Sign-off run
   * - Output noise, 10 Hz to 100 kHz, rms, estimate from .noise
     -
     - 239
     - 231
     - 241
     - uV
     - Sign-off run
   * - Output noise density at 1 kHz, estimate from .noise
     -
     - 1.05
     - 1.03
     - 1.07
     - uV/rtHz
     - Sign-off run
   * - Input-referred DAC step, model fit of the code runs
     - at least 0.51 (design target)
     - 0.645
     - 0.671
     - 0.640
     - mV
     - Sign-off run, model
   * - Residual offset after calibration, largest of 10,000 offset draws
     - at most 1
     - 0.341
     - 0.403
     - 0.338
     - mV
     - Sign-off run, model
   * - Residual offset after calibration, standard deviation of 10,000 offset draws
     -
     - 0.185
     - 0.193
     - 0.186
     - mV
     - Sign-off run, model
   * - Residual offset over -40 to 85 C after a calibration at 27 C, largest of 10,000 draws
     -
     - 0.486
     - 0.564
     - 0.485
     - mV
     - Sign-off run, model
   * - Standard deviation of VREF over mismatch, untrimmed absolute value
     -
     - 10.1
     - 12.6
     - 8.8
     - mV
     - Sign-off run, model
   * - Largest difference in VREF between model and transistors, -40 to 85 C
     - at most 1.5
     - 0.112
     - 0.119
     - 0.124
     - mV
     - Sign-off run, model and transistors

The limits are the specification's, and an empty limit means that the figure is reported only. The specification states the supply current at 1.8 V and 27 C, and the macro holds the same 45 uA at every corner and over mismatch (rows supply_current_every_corner and supply_current_mismatch). In the sign-off run the 16 mismatch samples a corner drew at most 34.77 uA at tt, 28.84 uA at slow and 42.48 uA at fast.

The 16 mismatch samples a corner of the sign-off run give a largest residual offset of 0.332 mV at tt, 0.389 mV at slow and 0.320 mV at fast, and standard deviations of calibrated VREF of 10.3, 12.5 and 8.8 mV.

The calibration cancels the buffer's offset only. The untrimmed spread of VREF comes from the core and the divider, and the absolute trim (section above) takes it out.

Offset after calibration
------------------------

The calibration leaves a residual input offset of at most half a DAC step plus the comparator's decision error. The model bench runs the SAR search of the logic on the compiled model for 10,000 draws of the untrimmed input offset, with a standard deviation of 0.58 mV (0.55 to 0.56 mV in the mismatch record). The residual is then spread evenly between about -0.28 and +0.31 mV at tt, and its largest value at any corner is 0.357 mV (slow). The model leaves out the DAC's nonlinearity and the comparator's dynamics. The 100 transistor samples a corner of the mismatch record give 0.378, 0.430 and 0.334 mV. At the output the residual is multiplied by the divider's ratio of 1.916 at VTRIM 100000, so the largest transistor sample, 0.430 mV at the input, moves VREF by 0.82 mV.

The same model bench sweeps the input offset in 0.05 mV steps across codes 30 to 34. Every code of the sweep holds residuals of both signs, so the search rounds to the nearest code, and the largest residual of the sweep is 0.345 mV (slow).

The code is found once, at power-up. If the temperature then moves across the whole range, the residual grows to at most 0.512 mV (slow) in the model, because the DAC step and the buffer's systematic offset follow the temperature while the code is held. The model holds the random part of the offset constant over temperature, so this figure leaves out the drift of the mismatch itself. If your system needs a smaller residual after a large change of temperature, pull RST_N low and release it to calibrate again. VREF is not a reference again until CAL_DONE rises, 80 cycles later.

.. figure:: datasheet_residual.png

   Residual offset after calibration over 10,000 draws of the untrimmed offset, behavioural model at tt, from the model bench of the sign-off run of 2026-12-26. The model's parameters were fitted from block runs with the extracted core.

The untrimmed spread of VREF comes from the core and the divider, which the calibration does not trim. The model bench draws 100 seeded mismatch samples of the core and the divider and combines them with the residual offset, which gives a standard deviation of VREF of 10.9 mV at tt, 13.4 mV at slow and 9.6 mV at fast. The 100 transistor samples a corner of the mismatch record give 9.45, 11.60 and 8.33 mV.

The PSRR, the noise and the temperature coefficient were simulated in closed loop with the code held at mid-scale (100000), not at the calibrated code. Without mismatch the calibration found code 31 (011111) at every corner, one step from mid-scale.

Typical curves
--------------

The plots are drawn by tools/plot_datasheet.py from the run folders of the sign-off run. `make datasheet` runs the same benches without the rest of the sign-off run.

.. figure:: datasheet_tc.png

   VREF over temperature at the three corners with the code at mid-scale, tc bench, from the sign-off run of 2026-12-26. The reference core is its extracted layout. The legend gives the box-method coefficient of each corner.

.. figure:: datasheet_psrr.png

   PSRR of VREF over frequency at the three corners, psrrac bench, from the sign-off run of 2026-12-26 with the extracted core. A 1 V AC signal is applied to the supply source, which reaches VDD through 10 Ohm, and the macro runs in closed loop at mid-scale with the rated load.

The rejection falls by 20 dB a decade above about 500 Hz as the loop gain of the buffer falls, and it is least near the loop crossover between 220 and 320 kHz, where it reaches -0.1 to -0.3 dB in the sign-off run. Supply ripple in that band reaches VREF unattenuated, and slightly amplified. If your supply carries ripple there, filter VDD of the macro.

.. figure:: datasheet_loop.png

   Loop gain and phase of the buffer with the rated load at the three corners, loop bench, from the sign-off run of 2026-12-26 with the extracted core. The legend gives the phase margin and the crossover of each corner.

.. figure:: datasheet_noise.png

   Output noise density of VREF at tt, vrefnoise bench, from the sign-off run of 2026-12-26 with the extracted core. This is an estimate from a .noise analysis, because ngspice transient runs are noiseless.

At 1 kHz the core makes about 95% of the output noise power, and the narrow device of the subthreshold pair alone makes 35 to 39%. Below about 1 kHz the flicker noise of the core transistors dominates. The poly resistors of the core and the divider make 8 to 9% of the noise power at 1 kHz. The macro has no filter pin, so if your ADC needs less wideband noise than the table gives, you should filter VREF outside the macro. The vrefnoise bench checks that the kit's poly resistors are noisy in .noise. A lone res_high_po unit gave 1.000 times its thermal noise, and the resistors of the core and the divider appear in the breakdown of the output noise with 262 to 297 nV/rtHz and 108 to 120 nV/rtHz at 1 kHz.

Simulation status
-----------------

Every figure above comes from ngspice with the PDK's models, either from transistors or from the behavioural model that was fitted to them at the same corner. Only the reference core is simulated from its drawn layout, and its extraction holds capacitance only. The buffer, the DAC, the divider and the standard cells are schematic netlists, and the SAR logic runs as RTL through d_cosim. The logic itself was simulated with its own testbench and reset test in Icarus, and the OpenROAD flow places and routes it in the PDK's standard cells with no routing violation and no negative slack at the slow and fast corners with a 5% derate (sign-off run). The noise figures are estimates from .noise and were not seen in any transient run. The PSRR over frequency and the noise were not run with mismatch, and none of the curves was run at other loads or at supplies and temperatures other than those of the three corners.
