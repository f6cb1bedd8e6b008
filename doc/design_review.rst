Design review
=============

The plan was reviewed before design work by reading and arithmetic, with device facts from the PDK's model files. Each finding below was worked as a concrete failing case, and the plan was fixed before the circuits were drawn up. The table gives the fix that is now in the circuits, the logic or the benches, and the run that covers it. A run marked "not yet run" belongs to the corner and mismatch work that follows the first whole circuit at typical.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - An always-on half-step unit shifts the searched and the held level alike, so the search truncates and the residual is one-signed, up to 0.98 mV.
     - Risks the residual offset, blocks its goal
     - The half-size DAC unit is steered by CAL to DACN during the search and to DACP afterwards (iglrefcal_dac), so the held level moves by half a step.
     - startup prints the signed residual (vos_res_signed_mv) for every mismatch sample. In `signoff run` of 2026-12-25 the 48 samples of the three corners gave residuals from -0.28 to +0.33 mV, of both signs at every corner. The model sweep of codes 30 to 34 is not yet run.
   * - DR2
     - 63 steps of 0.5 mV close the trim range at exactly 16.0 mV, and an off-centre transfer still prints 16.0 mV as half the span.
     - Blocks the trim range
     - The unit is 1/31 of IZTC_DAC for a step of about 0.54 mV at typical. trim_range_mv is the smaller of the two covered ends, each measured from zero with the systematic offset and half its local step (bench/figures.py).
     - dac at the three corners prints the step and both ends. tests/test_figures.py checks the measurement with an off-centre transfer in both directions. The crossings (ff, 85 C, 1.6 V and ss, -40 C, 2.0 V) are not yet run.
   * - DR3
     - With the first synchroniser flop capturing early, the comparator gets 2 us, and at the slow corner the LSB is rejected for an input of -0.2 mV.
     - Risks the residual offset
     - The SAR keeps four cycles a bit. The first flop captures CMP on the rising edge that opens the fourth cycle and the second on the falling edge after it (iglrefcal_sar).
     - Every startup run of `signoff run` of 2026-12-25 searches all six bits with the transistor comparator through d_cosim and ends within 0.33 mV of balance, at every corner and mismatch sample. The capture edge itself is not yet measured against a comparator of known delay: the logic bench and the logged CMPIN crossings at slow and fast are not yet run.
   * - DR4
     - Cc of 2 to 4 pF and a PTAT second stage give 36 to 55 degrees of phase margin at the slow corner.
     - Blocks the phase margin at slow
     - The second stage takes 18 uA mirrored from IZTC_AMP, with Cc and Rz sized for a crossover below 0.8 MHz (iglrefcal_amp).
     - loop at the three corners prints gm1, the crossover and pm_deg. The crossings ss, 1.6 V, 85 C and ff, 1.6 V, -40 C are not yet run.
   * - DR5
     - The stability probe returns the loop gain, 5.6 dB below the amplifier's own gain, so a 65 dB amplifier fails the 60 dB row.
     - Minor, a false failure
     - a0_db is the loop gain at DC over the simulated feedback factor, and no more than the DC gain in the calibration state at the inverter's trip point.
     - loop prints t0_db, beta, a_normal_db and a_cal_db beside a0_db at every corner.
   * - DR6
     - A pfet_01v8 diode over the I-VGS follower needs 1.96 V at ss, -40 C, so the CTAT current collapses at 1.6 V.
     - Blocks the core at slow
     - Every core mirror that stacks on an nfet VGS is pfet_01v8_lvt (iglrefcal_core).
     - corestart and tc run at ss, 1.6 V, -40 C. The operating-point listing of vds - vdsat and the supply sweep from 1.2 V are not yet run as benches.
   * - DR7
     - An nfet-only Miller switch cannot open at OUT, so the free plate follows OUT below ground at the fast corner and leaks up to 0.9 mV of input-referred error.
     - Risks the residual offset at fast
     - Cc is opened at OUT by a transmission gate of nfet_01v8 and pfet_01v8_lvt, so the free plate follows the first-stage node.
     - The plate voltage and switch current through the search at fast and at ff, 1.6 V, 85 C are not yet run.

A second review of the plan, again by reading alone, gave three more cases. Each held for the plan and is entered below.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR8
     - A trial overdriven by 4 mV leaves the first-stage node about 0.5 V off balance. A following trial of 0.1 mV then needs more than 3 us, so decisions near such codes are wrong, and 16 random samples rarely land there.
     - Risks the residual offset
     - Clamps that act only in calibration hold OUT within about one threshold of DACP, so an overdriven trial no longer drives the first stage to a rail, and the second-stage nfet is small to keep DACP light. A 9 fF capacitor from OUT to DACN returns the slope of OUT to DACP through the mirror and speeds each decision (iglrefcal_amp). No switch across DACP and DACN was needed.
     - The overdrive bench steps the code 7 codes (about 4 mV) past balance and then to 0.1 mV on the other side, in both directions, at every corner (row comparator_recovery, at most 3 us). `signoff run` of 2026-12-25 gave 0.94 us at tt, 1.55 us at slow and 0.50 us at fast. Without the 9 fF capacitor, `signoff sim` of the overdrive bench at slow took 2.97 us.
   * - DR9
     - On a 1 ms supply ramp a power-on reset released at 1.3 V starts the search with VDD near 1.4 V, where the I-VGS branch has no headroom and the DAC step is 20% small, so a wrong code is held.
     - Risks the residual offset
     - The pin table states that RST_N may rise only once VDD has settled between 1.6 and 2.0 V.
     - Row residual_offset_slow_ramp runs startup with a 1 ms ramp and RST_N released 2 us after the ramp, at every corner. In `signoff run` of 2026-12-25 it gave 0.13 mV at tt, 0.0007 mV at slow (code 31) and 0.25 mV at fast.
   * - DR10
     - During the search VREF is the comparator output and swings far from 0.9 V, while the pin table described VREF as 0.9 V, so an LDO that follows it can drop out or overshoot.
     - Misuse at system level
     - The pin table states that VREF is not a reference while CAL_DONE is low, and that the LDOs and the ADC must stay disabled or on another reference until CAL_DONE is high.
     - The startup runs of `signoff run` of 2026-12-25 (no mismatch) show the swing of VREF from 60.2 to 84 us, during the search: 0.20 to 1.16 V at tt, 0.07 to 1.31 V at slow and 0.37 to 1.00 V at fast.
