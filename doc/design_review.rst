Design review
=============

The plan was reviewed before design work by reading and arithmetic, with device facts from the PDK's model files. Each finding below was worked as a concrete failing case, and the plan was fixed before the circuits were drawn up. The table gives the fix that is now in the circuits, the logic or the benches, and the run that covers it.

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
     - startup prints the signed residual (vos_res_signed_mv) for every mismatch sample. In `signoff run` of 2026-12-25 with the extracted core, the 48 samples of the three corners gave residuals from -0.26 to +0.32 mV, of both signs at every corner. The model bench sweeps the input offset in 0.05 mV steps across codes 30 to 34 at every corner (row model_centred_transfer). In `signoff run` of 2026-12-25 every code held residuals of both signs, and the largest residual of the sweep was 0.303 mV at tt, 0.345 mV at slow and 0.296 mV at fast.
   * - DR2
     - 63 steps of 0.5 mV close the trim range at exactly 16.0 mV, and an off-centre transfer still prints 16.0 mV as half the span.
     - Blocks the trim range
     - The unit is 1/31 of IZTC_DAC for a step of about 0.54 mV at typical. trim_range_mv is the smaller of the two covered ends, each measured from zero with the systematic offset and half its local step (bench/figures.py).
     - dac at the three corners prints the step and both ends. tests/test_figures.py checks the measurement with an off-centre transfer in both directions. `make crossings` (crossing record of 2026-12-25) ran dac at ten crossings, with a trim range of 16.88 to 20.33 mV, the least at ff, 2.0 V, 85 C with the resistors and capacitors high (step 0.528 mV). The model bench fits the step at every corner (row model_step, at least 0.51 mV): 0.583, 0.603 and 0.582 mV in `signoff run` of 2026-12-25. The planted fault dac_reference_full_scale, a reference diode of 63 units, halves it to 0.287 to 0.297 mV and fails that row.
   * - DR3
     - With the first synchroniser flop capturing early, the comparator gets 2 us, and at the slow corner the LSB is rejected for an input of -0.2 mV.
     - Risks the residual offset
     - The SAR keeps four cycles a bit. The first flop captures CMP on the rising edge that opens the fourth cycle and the second on the falling edge after it (iglrefcal_sar).
     - Every startup run of `signoff run` of 2026-12-25 searches all six bits with the transistor comparator through d_cosim and ends within 0.33 mV of balance, at every corner and mismatch sample (0.32 mV at most with the extracted core). `make calibration-log` (record of 2026-12-25) ran startup at slow, fast, ff with 1.6 V and 85 C, and ss with 1.6 V and 85 C, with an offset placed 0.15 mV past the boundary of codes 33 and 31 by a current into the first-stage drains, in both directions. Every run found the expected code, and every CMPIN crossing came before its capture edge, the latest 1.90 us after its trial and 1.10 us before the capture edge (ss, 1.6 V, 85 C, OUT falling). The logic bench (row logic_bench) checks the capture edge against a comparator that settles 2.75 us after each trial and, in nine cases, against one that is right only within 250 ns of the rising edge 3 us after the trial. It fails when the first flop captures one edge early or late, and the planted faults sar_decision_early and sar_sync_rising gave 2,671 and 27,967 failed checks in runs of patched copies. In `signoff run` of 2026-12-25 the clean logic gave no failed check and both faults were caught.
   * - DR4
     - Cc of 2 to 4 pF and a PTAT second stage give 36 to 55 degrees of phase margin at the slow corner.
     - Blocks the phase margin at slow
     - The second stage takes 18 uA mirrored from IZTC_AMP, with Cc and Rz sized for a crossover below 0.8 MHz (iglrefcal_amp).
     - loop at the three corners prints gm1, the crossover and pm_deg. `make crossings` (2026-12-25) ran it at ten crossings, with ss, 1.6 V, 85 C and ff, 1.6 V, -40 C among them, and every phase margin met its row.
   * - DR5
     - The stability probe returns the loop gain, 5.6 dB below the amplifier's own gain, so a 65 dB amplifier fails the 60 dB row.
     - Minor, a false failure
     - a0_db is the loop gain at DC over the simulated feedback factor, and no more than the DC gain in the calibration state at the inverter's trip point.
     - loop prints t0_db, beta, a_normal_db and a_cal_db beside a0_db at every corner.
   * - DR6
     - A pfet_01v8 diode over the I-VGS follower needs 1.96 V at ss, -40 C, so the CTAT current collapses at 1.6 V.
     - Blocks the core at slow
     - Every core mirror that stacks on an nfet VGS is pfet_01v8_lvt (iglrefcal_core).
     - corestart and tc run at ss, 1.6 V, -40 C. `make headroom` (record of 2026-12-25, schematic core, because the extraction renumbers the devices) lists vds - vdsat of every core device at ss, 1.6 V, -40 C. The tightest are the eight wide-side devices of the 1:8 pair at 75 mV, and the I-VGS branch keeps 239 mV (xm5s) and 278 mV (xm6). In the supply sweep from 1.2 V VCORE stays within 1% of its final value above 1.35 V. The I-VGS loop's stability is row core_loop_phase_margin (DR12), at -40 C in the slow corner and at 85 C in the fast one.
   * - DR7
     - An nfet-only Miller switch cannot open at OUT, so the free plate follows OUT below ground at the fast corner and leaks up to 0.9 mV of input-referred error.
     - Risks the residual offset at fast
     - Cc is opened at OUT by a transmission gate of nfet_01v8 and pfet_01v8_lvt, so the free plate follows the first-stage node.
     - `make calibration-log` (record of 2026-12-25) logs the free plate and the current through both switch devices through the search at fast and at ff, 1.6 V, 85 C. The plate stays between 0.54 and 1.14 V while OUT swings from 0.10 to 1.26 V, and the largest switch current is 67 pA, worth 1.1 uV at the input.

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
     - The overdrive bench steps the code 7 codes (about 4 mV) past balance and then to 0.1 mV on the other side, in both directions, at every corner (row comparator_recovery, at most 3 us). `signoff run` of 2026-12-25 with the extracted core gave 0.94 us at tt, 1.57 us at slow and 0.66 us at fast. Without the 9 fF capacitor, `signoff sim` of the overdrive bench at slow took 2.97 us.
   * - DR9
     - On a 1 ms supply ramp a power-on reset released at 1.3 V starts the search with VDD near 1.4 V, where the I-VGS branch has no headroom and the DAC step is 20% small, so a wrong code is held.
     - Risks the residual offset
     - The pin table states that RST_N may rise only once VDD has settled between 1.6 and 2.0 V.
     - Row residual_offset_slow_ramp runs startup with a 1 ms ramp and RST_N released 2 us after the ramp, at every corner. In `signoff run` of 2026-12-25 with the extracted core it gave 0.13 mV at tt, 0.010 mV at slow and 0.25 mV at fast, with code 31 at every corner.
   * - DR10
     - During the search VREF is the comparator output and swings far from 0.9 V, while the pin table described VREF as 0.9 V, so an LDO that follows it can drop out or overshoot.
     - Misuse at system level
     - The pin table states that VREF is not a reference while CAL_DONE is low, and that the LDOs and the ADC must stay disabled or on another reference until CAL_DONE is high.
     - The startup runs of `signoff run` of 2026-12-25 with the extracted core (no mismatch) show the swing of VREF from 60.2 to 84 us, during the search: 0.03 to 1.16 V at tt, 0.01 to 1.30 V at slow and 0.11 to 1.00 V at fast. The low end fell by up to 0.26 V when the low clamp was made weaker (DR11).

The first whole circuit was then reviewed again from its netlists, benches and waveforms, with its short benches run at the crossings of the specification's ranges. Four more cases came out of it.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR11
     - At ff, 1.6 V, 85 C the calibration-state gain near the inverter's trip point was 58.5 dB, and 58.0 dB with the resistors and capacitors high, against the 60 dB of the open-loop gain row.
     - Misses the open-loop gain inside the ranges
     - The low clamp of the calibration state conducted near the trip point and closed a local loop around the second stage. It is now a narrow, longer device (0.42/1), so it leaks little there, and the gain at that corner is 66.6 dB.
     - Row open_loop_gain_low_supply runs loop at 1.6 V at every corner. In `signoff run` of 2026-12-25 it gave 66.6 to 68.9 dB, the least at fast, and the crossing record's least is 63.5 dB (ff, 1.6 V, 85 C, resistors and capacitors high).
   * - DR12
     - The core's VGS follower loop had no stability run, although it oscillated at ss, -40 C before its 1 pF capacitor was added.
     - Unshown stability at every corner
     - bench/coreloop.py breaks the loop at the gate of xm5 inside the netlist that signoff simulates, the extracted core included, and injects a voltage and a current there.
     - Row core_loop_phase_margin, at least 60 degrees at every corner. In `signoff run` of 2026-12-25 on the extracted core it gave 83.5 to 86.2 degrees, and 84 to 86 degrees at the ten crossings of the crossing record. Without the 1 pF capacitor the same bench gives -0.1 degrees at slow.
   * - DR13
     - The core's resistor units and Rz were 0.5 um wide and the divider's 1 um, widths at which the PDK does not characterise res_high_po.
     - A device width that the foundry does not model
     - The core's units and Rz are 0.69 um wide and the divider's 1.41 um. The core's PTAT and CTAT shares were retuned once on those units, before the core was drawn.
     - The core is drawn with these units and its LVS matches. The tc bench gives VREF of 0.8997 V at tt and 27 C on the retuned schematic, and the temperature coefficient row holds on the extracted core at 20.8 to 43.5 ppm/C in `signoff run` of 2026-12-25.
   * - DR14
     - make mismatch repeated CI's 16 samples a corner, so the untrimmed spread that the datasheet must state was known only roughly.
     - Spread of VREF known only roughly
     - make mismatch runs startup with 100 samples at each corner under a seed of its own (300) and writes the mismatch record, failures included.
     - The mismatch record of 2026-12-25 (100 samples a corner, extracted core) holds every sample. The worst residual is 0.338 mV at tt, 0.384 mV at slow and 0.333 mV at fast, of both signs at every corner. The untrimmed offset lies within -2.15 to +0.96 mV with a standard deviation of 0.57 to 0.58 mV, and the standard deviation of calibrated VREF is 10.2 mV at tt, 12.7 mV at slow and 8.9 mV at fast. The one failure listed is the supply current row, which the specification states at 1.8 V and 27 C only. At fast it read 45.3 uA, because signoff sim judges every row of the bench at the corner it is given.

Some runs of that review held without a change, and two of them are now rows. A supply dip of 20 us to 0 V or to 1.0 V is a start-up too, so row supply_dip_recovery holds VCORE back within 1% of final within 40 us of the supply's return at every corner (1.9 to 11.9 us in `signoff run` of 2026-12-25, the longest at slow after the dip to 0 V). During a 1 us fall of the supply to 0 V, VCORE goes 0.38 to 0.59 V below ground. The core alone, loaded by diodes in place of the buffer and the DAC, stays within 1 mV of ground in the same dip, so the charge comes from the buffer, most likely through the large gates of its input pair. It does not delay the recovery. The comparator noise of the calibration state is an estimate from .noise, because transient runs are noiseless. Row comparator_noise holds it to the 50 uV rms of the offset budget (21.5 to 25.0 uV rms in `signoff run` of 2026-12-25).

The crossing record of 2026-12-25 ran loop, psrr, tc, dac, overdrive, corestart and coreloop at ten crossings, and no row was missed there. These figures moved far from their corner values:

- VREF and VCORE against the passives. VCORE is 0.486 V with ss devices and low passives and 0.457 V with ff devices and high passives, against 0.470 to 0.474 V at the corners. The VGS of xm5 follows the absolute current, which goes as 1/R, and the process and resistor shifts that cancel at the corners add here. VREF at 27 C stays between 0.877 and 0.934 V.
- PSRR of 34.3 dB at ff, 2.0 V, 85 C with high passives, against 48 to 54 dB at the corners. The start-up sense device xmz leaks from start_sense into vgs_node, and its gate (pcas) follows VDD, so its current rises from 0.52 to 1.20 nA over the 40 mV step. It is taken from the CTAT share. The row's 26 dB is still met.
- The DAC step (0.527 to 0.647 mV) and the trim range. The tail current follows the supply through its uncascoded mirror while the DAC's reference is cascoded, so gm1 and with it the step move with the supply and the passives. The least trim range is 16.88 mV.
- The calibration-state gain, from 63.5 dB hot with high passives to 73 dB cold with low passives, because high passives cut the second stage's current and heat lowers the output resistance.

