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
     - startup prints the signed residual (vos_res_signed_mv) for every mismatch sample. In `signoff run` of 2026-12-25 with the extracted core, the 48 samples of the three corners gave residuals from -0.28 to +0.37 mV, of both signs at every corner. The model bench sweeps the input offset in 0.05 mV steps across codes 30 to 34 at every corner (row model_centred_transfer). In `signoff run` of 2026-12-25 every code held residuals of both signs, and the largest residual of the sweep was 0.303 mV at tt, 0.345 mV at slow and 0.296 mV at fast.
   * - DR2
     - 63 steps of 0.5 mV close the trim range at exactly 16.0 mV, and an off-centre transfer still prints 16.0 mV as half the span.
     - Blocks the trim range
     - The unit is 1/31 of IZTC_DAC for a step of about 0.54 mV at typical. trim_range_mv is the smaller of the two covered ends, each measured from zero with the systematic offset and half its local step (bench/figures.py).
     - dac at the three corners prints the step and both ends. tests/test_figures.py checks the measurement with an off-centre transfer in both directions. `make crossings` (crossing record of 2026-12-26) ran dac at 26 crossings, with a trim range of 16.08 to 21.64 mV, the least at sf, 2.0 V, 85 C with the resistors and capacitors high (step 0.502 mV). The model bench fits the step at every corner (row model_step, at least 0.51 mV): 0.583, 0.603 and 0.582 mV in `signoff run` of 2026-12-25. The planted fault dac_reference_full_scale, a reference diode of 63 units, halves it to 0.287 to 0.297 mV and fails that row.
   * - DR3
     - With the first synchroniser flop capturing early, the comparator gets 2 us, and at the slow corner the LSB is rejected for an input of -0.2 mV.
     - Risks the residual offset
     - The SAR keeps four cycles a bit. The first flop captures CMP on the rising edge that opens the fourth cycle and the second on the falling edge after it (iglrefcal_sar).
     - Every startup run of `signoff run` of 2026-12-25 searches all six bits with the transistor comparator through d_cosim and ends within 0.33 mV of balance, at every corner and mismatch sample (0.37 mV at most with the extracted core). `make calibration-log` (record of 2026-12-25) ran startup at slow, fast, ff with 1.6 V and 85 C, and ss with 1.6 V and 85 C, with an offset placed 0.15 mV past the boundary of codes 33 and 31 by a current into the first-stage drains, in both directions. Every run found the expected code, and every CMPIN crossing came before its capture edge, the latest 1.90 us after its trial and 1.10 us before the capture edge (ss, 1.6 V, 85 C, OUT falling). The logic bench (row logic_bench) checks the capture edge against a comparator that settles 2.75 us after each trial and, in nine cases, against one that is right only within 250 ns of the rising edge 3 us after the trial. It fails when the first flop captures one edge early or late, and the planted faults sar_decision_early and sar_sync_rising gave 2,895 and 30,435 failed checks in runs of patched copies. In `signoff run` of 2026-12-25 the clean logic gave no failed check and both faults were caught.
   * - DR4
     - Cc of 2 to 4 pF and a PTAT second stage give 36 to 55 degrees of phase margin at the slow corner.
     - Blocks the phase margin at slow
     - The second stage takes 18 uA mirrored from IZTC_AMP, with Cc and Rz sized for a crossover below 0.8 MHz (iglrefcal_amp).
     - loop at the three corners prints gm1, the crossover and pm_deg. `make crossings` (2026-12-26) ran it at 26 crossings, with ss, 1.6 V, 85 C and ff, 1.6 V, -40 C among them, and every phase margin met its row (69.0 degrees at least).
   * - DR5
     - The stability probe returns the loop gain, 5.6 dB below the amplifier's own gain, so a 65 dB amplifier fails the 60 dB row.
     - Minor, a false failure
     - a0_db is the loop gain at DC over the simulated feedback factor, and no more than the DC gain in the calibration state at the inverter's trip point.
     - loop prints t0_db, beta, a_normal_db and a_cal_db beside a0_db at every corner.
   * - DR6
     - A pfet_01v8 diode over the I-VGS follower needs 1.96 V at ss, -40 C, so the CTAT current collapses at 1.6 V.
     - Blocks the core at slow
     - Every core mirror that stacks on an nfet VGS is pfet_01v8_lvt (iglrefcal_core).
     - corestart and tc run at ss, 1.6 V, -40 C. `make headroom` (record of 2026-12-26, schematic core, because the extraction renumbers the devices) lists vds - vdsat of every core device at ss, 1.6 V, -40 C. The tightest are the eight wide-side devices of the 1:8 pair at 75 mV, and the I-VGS branch keeps 368 mV (xm5s) and 276 mV (xm6). In the supply sweep from 1.2 V VCORE stays within 1% of its final value above 1.29 V. The I-VGS loop's stability is row core_loop_phase_margin (DR12), at -40 C in the slow corner and at 85 C in the fast one.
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
     - Row open_loop_gain_low_supply runs loop at 1.6 V at every corner. In `signoff run` of 2026-12-25 it gave 66.5 to 68.9 dB, the least at fast, and the crossing record's least at 1.6 V is 60.3 dB (sf, 85 C, resistors and capacitors high). At 2.0 V the same crossing gives 59.89 dB and misses the open-loop gain row, which stands in the open items.
   * - DR12
     - The core's VGS follower loop had no stability run, although it oscillated at ss, -40 C before its 1 pF capacitor was added.
     - Unshown stability at every corner
     - bench/coreloop.py breaks the loop at the gate of xm5 inside the netlist that signoff simulates, the extracted core included, and injects a voltage and a current there.
     - Row core_loop_phase_margin, at least 60 degrees at every corner. In `signoff run` of 2026-12-25 on the extracted core it gave 83.5 to 86.2 degrees, and 83.5 to 86.2 degrees at the 26 crossings of the crossing record. Without the 1 pF capacitor the same bench gives -0.1 degrees at slow.
   * - DR13
     - The core's resistor units and Rz were 0.5 um wide and the divider's 1 um, widths at which the PDK does not characterise res_high_po.
     - A device width that the foundry does not model
     - The core's units and Rz are 0.69 um wide and the divider's 1.41 um. The core's PTAT and CTAT shares were retuned once on those units, before the core was drawn.
     - The core is drawn with these units and its LVS matches. The tc bench gave VREF of 0.8997 V at tt and 27 C on the retuned schematic, and the temperature coefficient row holds on the extracted core at 21.8 to 44.3 ppm/C in `signoff run` of 2026-12-25.
   * - DR14
     - make mismatch repeated CI's 16 samples a corner, so the untrimmed spread that the datasheet must state was known only roughly.
     - Spread of VREF known only roughly
     - make mismatch runs startup with 100 samples at each corner under a seed of its own (300) and writes the mismatch record, failures included.
     - The mismatch record of 2026-12-26 before the power-down changes (100 samples a corner, extracted core) held every sample. The worst residual was 0.284 mV at tt, 0.354 mV at slow and 0.324 mV at fast, of both signs at every corner. The untrimmed offset lies within -2.01 to +1.08 mV with a standard deviation of 0.59 to 0.60 mV, and the standard deviation of calibrated VREF is 10.7 mV at tt, 13.0 mV at slow and 9.6 mV at fast. Its failures are the supply current at fast (45.3 uA without mismatch, up to 47.7 uA over the samples, design review DR16, not built yet), the trimmed parts that leave 0.6% over temperature (DR22) and the row supply_current, which the specification states at 1.8 V and 27 C only but signoff sim judges at every corner it is given.

Some runs of that review held without a change, and two of them are now rows. A supply dip of 20 us to 0 V or to 1.0 V is a start-up too, so row supply_dip_recovery holds VCORE back within 1% of final within 40 us of the supply's return at every corner (2.3 to 12.0 us in `signoff run` of 2026-12-25, the longest at slow after the dip to 0 V). During a 1 us fall of the supply to 0 V, VCORE goes 0.38 to 0.59 V below ground. The core alone, loaded by diodes in place of the buffer and the DAC, stays within 1 mV of ground in the same dip, so the charge comes from the buffer, most likely through the large gates of its input pair. It does not delay the recovery. The comparator noise of the calibration state is an estimate from .noise, because transient runs are noiseless. Row comparator_noise holds it to the 50 uV rms of the offset budget (20.8 to 24.4 uV rms in `signoff run` of 2026-12-25).

The crossing record of 2026-12-26 ran loop, psrr, tc, dac, overdrive, corestart, coreloop and trim at 26 crossings, 16 of them at the skewed sf and fs corners (design review DR23 below). These figures moved far from their corner values:

- VREF and VCORE against the process and the passives. VCORE runs from 0.445 to 0.504 V, against 0.471 to 0.474 V at the corners, and VREF at 27 C from 0.851 to 0.959 V. The VGS of xm5 follows the absolute current, which goes as 1/R, and the nfet threshold, and the process and resistor shifts that cancel at the corners add at the crossings. The absolute trim brings every crossing back to 0.9 V.
- PSRR of 33.3 dB at ff, 2.0 V, 85 C with high passives, against 47 to 55 dB at the corners. The start-up sense device xmz leaks from start_sense into vgs_node, and its gate (pcas) follows VDD, so its current rises with the supply step and is taken from the CTAT share. The row's 26 dB is still met.
- The DAC step (0.502 to 0.689 mV) and the trim range (16.08 to 21.64 mV). The tail current follows the supply through its uncascoded mirror while the DAC's reference is cascoded, so gm1 and with it the step move with the supply and the passives.
- The calibration-state gain, from 59.9 dB at sf, 2.0 V, 85 C with high passives to 73 dB cold with low passives, because high passives cut the second stage's current and heat lowers the output resistance. The least misses the open-loop gain row by 0.11 dB and stands in the open items.


The absolute trim was reviewed the same way before it was built, with the signed-off macro's netlists, records and curves. Each finding below was worked as a failing case on those netlists, and the fix is in the trim, the logic, the model or the records.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR18
     - With the feed-forward capacitor on a fixed tap and a switch pole at 5 MHz, the feedback factor at code 000000 turns by -6.8 degrees at the fast crossover, and the phase margin falls to about 55.6 degrees at fast and 54.6 degrees at ff, 1.6 V, 85 C.
     - Misses the phase margin inside the ranges
     - The feed-forward capacitor stays from OUT to FB, on the pair side of the switch tree, so the tree and its off switches sit inside the compensated path. The trim section's own poly capacitance (about 1 pF) took the margin to 44.6 degrees with the old 0.97 pF, and the capacitor is now 2.6 pF (36 by 36 um).
     - Rows vtrim_ends_phase_margin and vtrim_ends_open_loop_gain run loop at codes 000000 and 111111 at every corner, beside the locked rows at 100000. In `signoff run` of 2026-12-25 the margin was 69.7 to 83.6 degrees at 100000 and 70.8 to 89.2 degrees at the end codes, and the gain at least 67.5 dB. The crossing record of 2026-12-26 gives 70.4 and 72.2 degrees at codes 000000 and 111111 at ff, 1.6 V, 85 C, and at least 69.0 degrees at every one of its 26 crossings and codes.
   * - DR19
     - At code 000000 VREF is 0.831 V and at 111111 0.973 V, outside both locked VREF rows, and every code at every mismatch sample would take 81.6 CPU-hours.
     - A release could never be cut, and CI would pass its time
     - The locked VREF rows are judged at code 100000, the untrimmed value that they name. Codes 000000 and 111111 run in loop, tc, psrr and dac at every corner and in one startup run a corner without mismatch (VTRIM 000000 from power-up, then 111111 after CAL_DONE). The change of VTRIM is folded into every startup run.
     - Rows vtrim_ends_* in `signoff run` of 2026-12-25. That run took 24 min 19 s on 8 cores (945 s of rows and 514 s of planted faults) while other runs shared the cores, against 12 min 20 s before the trim. The fault of the model bench runs its three corners one after another and takes most of the 514 s.
   * - DR20
     - Equal segments of 1/705 of the string leave code 000000 at -7.41% and a part at 0.978 V untrimmable, and 1.41 um segments 3.9 um long carry heads that give the ratio +5.8 ppm/C at code 000000 and -7.5 ppm/C at 111111.
     - The trim misses its range, and its ends take the TC budget
     - 63 segments of 1/500 of the string (tools/gen_divider.py), 5.73 by 32 um with heads of about 4% of a segment, between legs of 9 and 10 units of 23 segments each. Code c selects tap 63 - c, so VREF goes as 500/(293 - c) of FB, from -10.9% to +13.5% of code 100000 in steps of 0.34 to 0.44%. Code 100000 is 500/261, 0.05% below 23/12.
     - Bench trim runs every code at every corner (rows vtrim_step_least, vtrim_step_greatest, vtrim_range_down, vtrim_range_up and vtrim_monotonic). In `signoff run` of 2026-12-25 the steps were 0.341 to 0.437%, the range -10.87 to -10.97% and +13.39 to +13.56%, and no code was out of order. Row vtrim_ends_tc_shift holds the TC at the end codes within 5 ppm/C of code 100000, and it moved by 0.12 to 1.21 ppm/C. The planted fault vtrim_segment_shorted joins taps 39 and 40 and fails vtrim_step_least.
   * - DR21
     - Boot code writes VTRIM after RST_N. The calibration then finishes at the reset code, CAL_DONE rises, and the new code moves VREF by up to 72 mV while CAL_DONE stays high.
     - A valid flag over an invalid reference
     - The logic samples the pins into a stage register and hands the divider its own select register. When the stage differs from the select after CAL_DONE, CAL_DONE falls on that edge, the select takes the new code on the next edge, and CAL_DONE rises 8 cycles later, without a new search.
     - The logic bench changes VTRIM before RST_N, in the wait, in the search, in the final settle and after CAL_DONE, and checks that the select never moves on an edge where CAL_DONE was high. The planted fault sar_vtrim_done_held fails it. Every startup run changes VTRIM after CAL_DONE (rows vtrim_change_done_low, vtrim_change_order, vtrim_change_done_high and vtrim_change_settled). In `signoff run` of 2026-12-25 CAL_DONE fell 1.71 us after the pins, the select moved 1.00 us after that, CAL_DONE rose 8.00 us after the select, and VREF was then within 0.05% of its new value, the step from 000000 to 111111 included.
   * - DR22
     - The VREF rows have no samples, so they are judged on the run without mismatch, while the mismatch record has 39 samples at tt and 55 at slow outside 1% of 0.9 V.
     - The results table reads as the part's accuracy
     - The locked rows say that they are judged without mismatch and untrimmed. The absolute trim gives the accuracy, stated as the VREF of a part trimmed once at 27 C.
     - The mismatch record of 2026-12-26 searches the trim of 100 parts a corner at 27 C and sweeps each trimmed part from -40 to 85 C. Before the power-down changes every part landed within 1.70 mV of 0.9 V at 27 C, against the target of 2.5 mV, the worst part left 0.96% at tt, 0.88% at slow and 0.89% at fast over temperature, and 24, 13 and 37 parts of 100 missed the target of 0.6%, because mismatch changes each part's temperature coefficient too. The record run again after the power-down and start-up changes gives 1.73 mV at 27 C, 0.94%, 0.79% and 0.88% over temperature, and 22, 13 and 46 parts that miss. The figure stands in the open items. The model bench reports the same figure over 10,000 draws (rows model_trimmed_27c and model_trimmed_temperature): within 1.75 to 1.79 mV of 0.9 V at 27 C, and within 0.54% at tt, 0.48% at slow and 0.73% at fast over -40 to 85 C. The fast corner misses the 0.6% target, because its untrimmed VREF rises by 0.52% from 27 to 85 C and half a step adds up to 0.22%.
   * - DR23
     - At the skewed process corners, without mismatch, VREF at 27 C is 0.8515 V at sf, -40 C, 1.6 V and 0.959 V at fs, 85 C.
     - Parts up to 7% off before mismatch
     - The crossing record adds sf and fs with both passive corners at both temperature ends and both supplies, and the trim's range covers them with three standard deviations of mismatch.
     - The crossing record of 2026-12-26 runs the eight benches at 26 crossings, 16 of them at sf and fs. VREF at 27 C lies from 0.851 V (sf, resistors and capacitors high) to 0.959 V (fs, low), and codes 000000 and 111111 bracket 0.9 V at every crossing, with room for three standard deviations of mismatch (13 mV at most). The record traces the move to the CTAT share, an absolute nfet_01v8 VGS, and the pfet_01v8_lvt mirrors, whose thresholds move apart at the skewed corners. A core whose CTAT share does not follow one threshold would be another core and another layout, so the core is unchanged and the trim takes the move out. The same runs missed the open-loop gain row at sf, 2.0 V, 85 C with high passives (calibration-state gain 59.89 dB) and could not measure the comparator recovery at fs, 1.6 V, 85 C with low passives. Both stand in the open items.
   * - DR24
     - The model's agreement row compared the model with the very sweep and mid-scale state that it was fitted on.
     - The agreement row proved nothing
     - The model is fitted at -40, -10, 20, 50 and 85 C, the systematic offset and step from DAC codes 0, 16, 48 and 63, and the divider from select codes 16 and 48. It is compared over -40 to 85 C in 5 C steps at mid-scale (row model_agreement), at DAC codes 8, 24, 40 and 56 (row model_dac_codes) and at VTRIM 000000 and 111111 (row model_trim_codes), and its decision point on the first trial is compared with the transistors' (row model_decision, within 0.1 mV).
     - In `signoff run` of 2026-12-25 the differences were at most 0.114, 0.128 and 0.254 mV against 1.5 mV, and the decision error -0.015 to -0.032 mV. The mismatch record of 2026-12-26 calibrates the model from each startup sample's untrimmed offset: before the power-down changes its code differed from the transistors' in 2, 8 and 5 of 100 samples at tt, slow and fast, each time by one code, and where the codes agreed the residuals differed by at most 0.15, 0.19 and 0.13 mV. After the power-down and start-up changes the codes differ in 8, 7 and 2 samples, and where they agree the residuals differ by at most 0.26, 0.26 and 0.22 mV (read from the record's sample tables). The model is fitted again at each corner for this comparison; why the agreement is looser than before is not investigated yet.
   * - DR25
     - The overdrive bench took its balance current from a slow ramp that starts about 30 mV overdriven, so at sf, 85 C, 1.6 V the -0.1 mV trial was really +0.08 mV.
     - The recovery row measured a trial of unknown size
     - bench/overdrive.sp finds the balance current by bisection of single operating points in the calibration state, from -1 to +1 uA down to 0.05 nA, and fails if OUT never crosses the trip point. A DC sweep would need gmin stepping at every point.
     - Row comparator_recovery at every corner: 0.74 to 1.43 us in `signoff run` of 2026-12-25, the same as before at the three corners. At sf, 85 C, 1.6 V the bench now measures 0.99 us with low passives and 1.30 us with high passives (scratch runs of the crossing configuration). In the crossing record of 2026-12-26 it measured 1.70 us at most at 25 of the 26 crossings. At fs, 1.6 V, 85 C with low passives the trial never crossed the trip point, because the pfet of the Miller switch leaks into OUT there (design notes), and that case stands in the open items.

The landed macro with its absolute trim was reviewed again from its crossing and mismatch records before the power-down was built. Three findings came out of it, and the power-down and its logic were planned with them.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 28 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR15
     - The start-up sense device xmz had its gate on pcas, which follows VDD, so its leakage from start_sense into vgs_node rose from 0.52 to 1.20 nA over the 40 mV step of the psrr bench and was taken from the CTAT share. PSRR at DC was 34.3 dB at ff, 2.0 V, 85 C with high passives.
     - The worst figure of the datasheet, 8 dB above its row
     - Once the core runs, the pull-up xmq holds start_sense at ctat_gate, so what xmz still leaks into vgs_node is drawn through xmd and returns to the same branch, and the xmd current stays equal to the R3 current whatever VDD does. xmq takes its gate from a node of its own (sense_gate, the weak diode xmqd against xmqn, a 1/4 copy of the pair current), because with its gate on pcas it passed only about 10 pA at -40 C and 2.0 V and left the kicks feeding 20 nA into the gate lines. xmzs opens the sense path in power-down, where pcas and start_sense sit at VDD. xoff_sgate holds sense_gate at VDD in power-down and xmq is a weak 0.42/2 device, so xmz pulls start_sense down whenever the pair is dead, after a wake as after a supply ramp.
     - Row psrr_dc at the three corners: 52.5, 49.5 and 53.6 dB in `signoff run` of 2026-12-26 (48.3 dB at least at codes 000000 and 111111). The crossing record of 2026-12-26, run again after the start-up change, runs psrr at 26 crossings, and ff, 2.0 V, 85 C with high passives gives 52.1 dB there, against 34.3 dB before. Its least PSRR at DC over every crossing and trim code is 48.2 dB (sf, 1.6 V, -40 C, high passives), and corestart takes at most 15.5 us there (sf, 1.6 V, -40 C, high passives). The same runs showed the kicks still on at -40 C and 2.0 V with the first version of the repair (design notes), and corestart, supplydip and coreloop hold their rows at every corner.
   * - DR16
     - The supply current was 45.3 uA at fast without mismatch, 46.4 uA at fs, 2.0 V, 85 C with low passives and up to 47.7 uA over the mismatch record's samples at fast, against the 45 uA that the macro is stated to draw.
     - The headline figure broken at a corner
     - The buffer's tail has 7 units and its second stage 16, each unit its own instance, so the tail is 7 uA and the second stage 16 uA at typical. The instances also give each unit its own mismatch draw, where a multiplier drew one for the whole mirror. Rows supply_current_every_corner and supply_current_mismatch hold the supply current with the rated load to 45 uA at every corner and every sample.
     - In `signoff run` of 2026-12-26 row supply_current_every_corner reads 33.77, 27.80 and 41.45 uA at tt, slow and fast, and row supply_current_mismatch at most 34.77, 28.84 and 42.48 uA over 16 samples a corner. The crossing record of 2026-12-26 gives at most 43.7 uA at its 26 crossings (fs, 2.0 V, 85 C, low passives, against 46.4 uA before), from the powerdown bench's reading after its calibration. The mismatch record of 2026-12-26 after these changes gives 32.36 to 35.38 uA at tt, 26.41 to 29.52 uA at slow and 39.96 to 43.05 uA at fast over 100 samples a corner.
   * - DR17
     - With CLK stopped, with a PD pulse between two clock edges, or with RST_N released while PD is high, a PD that reaches the logic only through a synchroniser leaves CAL_DONE high over a dead core, or runs the search against it and holds code 111111 (+18.6 mV).
     - A valid flag over an invalid reference, and a residual 18 times its row
     - PD sets two sleep flops asynchronously. They clear CAL and CAL_DONE at once, hold the sequencer in its wait with the count at 0 and keep the code, and they clear on the second rising edge that finds PD low. The analog power-down follows the flop through the SLEEP output, not the pin. A calibrated flag is set only when a sequence ends with the flops clear, and a wake with it set raises CAL_DONE after 32 cycles with the held code, while any other wake runs the whole calibration.
     - The logic bench (row logic_bench) runs 44 power-down cases in five groups: PD with the clock stopped (8), PD pulses shorter than a clock cycle (9), RST_N released with PD high (7), PD during the wait, the search, the wake and after CAL_DONE (14), and VTRIM moved while asleep and in the wake (6). In `signoff run` of 2026-12-26 its 390,590 checks gave no failure, the reset test no unknown output, and the planted fault sar_sleep_unsynchronised, whose flops clear straight from PD, gave 1,314 failed checks. The startup bench raises PD between two clock edges after CAL_DONE and lowers it 20 us later at every corner and sample: CAL_DONE fell 5.6 to 6.7 ns after PD, VREF was within 1% with CAL_DONE high 33.79 us after PD fell, with no search and the code unchanged, and the residual after the wake was at most 0.403 mV over the 48 samples (rows power_down_done_low, wake_settle, wake_settle_mismatch, wake_searches, wake_code_held and wake_residual_offset). The powerdown bench raises PD during the search and holds it 101 us: the analog macro drew 0.30, 0.17 and 27.4 nA 100 us after PD at tt, slow and fast, VREF sat within 33 uV of VSS, and the wake ran one whole new search with a residual of at most 0.264 mV. At fs, 1.6 V, 85 C the first crossing record found the core dead after PD fell, with a residual of 18.0 and 21.2 mV. After the start-up change (design notes) the crossing record of 2026-12-26 gives a residual of at most 0.347 mV at every crossing (ff, 1.6 V, 85 C, high passives) and 0.28 and 0.34 mV at fs, 1.6 V, 85 C, and the startup bench at fs, 1.6 V, 85 C gives a wake of 33.79 us with the code held and a residual of 0.30 and 0.36 mV after it (signoff sim of the crossing configuration). The OpenROAD flow gives no violation, a setup slack of at least 297 ns and a hold slack of at least 0.19 ns at the slow and fast corners.
