Design notes
============

Each entry is a failure met while the circuit was brought up and its core drawn, with its cause and the fix that is now in the design. The figures come from ngspice runs, `signoff sim signoff/iglrefcal.toml BENCH` of the bench that an entry names or a short deck around one block that was not kept, on the schematic netlists unless an entry names the extracted core. They record the failure, not a current result. Current figures are in the results table of the README.

Core
----

Start-up latch held the dead state
   The first start-up leg was a set-reset latch. At tt and ss it powered up in its "running" state with no loop current, because the pfet gate line lags VDD during the ramp and the sense copy set the latch first. Leakage then held the dead state at DC. The latch was replaced by an unlatched sense node that a weak nfet pulls low only while the VGS branch carries no current, so the zero-current state is not a DC solution.

Start-up released too early
   Two later versions let go of the kick before the loop was established, one because the sense saw the kick's own current and one because the kick cut off its own sense. At ss, -40 C with a 1 ms ramp the loop then crawled up over about 1 ms. The kick now drives both the nfet gate line and the nfet cascode gate, and is released only once the VGS branch conducts.

I-VGS loop oscillated at ss, -40 C
   The follower loop that holds one VGS across R3 crossed over near the pole of the VGS node and went into a relaxation oscillation of 0.1 to 0.63 V. A 1 pF MIM capacitor on the follower gate gives it 85 to 87 degrees of margin at every corner.

Singular matrix with a long narrow nfet
   nfet_01v8 with w=0.42 and l=20 gives a singular matrix at the ss corner, even alone. Every long weak nfet of the core uses w=0.5 and l=20.

PSRR of 33 dB at 1.6 V
   A variant stacked a cascode diode on the narrow device and left no headroom for the cascode of the narrow-side pfet mirror. Separate cascode biases restored at least 53 dB at the core.

Mismatch overstated by m=
   Mirror pfets written with m= share one mismatch draw, and the PDK's mult parameter is not set by m=, so VCORE showed a sigma of 19 mV. The mirrors are single wide devices with L=8, and VCORE's sigma is 4.4 to 6.6 mV.

VCORE 2 mV high after tuning
   R4 was tuned as one long resistor, while the netlist uses a string of units that each add their own head resistance. The ratios were retuned on the unit strings.

Resistors at widths the PDK does not characterise
   res_high_po is characterised only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, and the core's units and Rz were 0.5 um wide and the divider's 1 um. The core's units and Rz are now 0.69 um wide and the divider's 1.41 um, each at the length that keeps its squares. The head resistance changes with the width, so VREF at tt and 27 C rose from 0.9009 to 0.9017 V (tc bench). The PTAT and CTAT shares and their DAC and buffer copies were scaled by 0.998 together, which gives 0.8997 V on the schematic.

Extracted VCORE 2.3 mV above the schematic
   The drawn pfets are split into fingers of about 8 um, and the PDK's models are binned by finger width, so the extracted core gives 0.4717 V at tt where the schematic gives 0.4694 V (coretc bench of the core configuration). Splitting one schematic device at a time into its drawn fingers moved VCORE by +6.0 mV (xmd), -5.8 mV (xmsc), +3.6 mV (xm4) and -1.4 mV (xm3). Every bench of the macro now simulates the extracted core, so the offset is in every figure. The schematic keeps its single wide devices.

Diffusion too far from a tap
   Magic's latch-up rules (LU.2 and LU.3) flagged 61 diffusions more than 15 um from a tap, because the inner rows of each group sat far from its guard ring. A tap bar now crosses each ring between rows.

Buffer
------

Open-loop gain of 56.9 dB
   The first cut had a 4 uA tail and a pair of W/L 100/4. Only 0.23 V sat across the pair and gm1 was 33 uS, because pfet_01v8_lvt reaches a gm/ID of only 18 to 20 at usable sizes. The tail is 8 uA (1:8 from IPTAT), the pair is L=8 and the load is wider. The amplifier then draws 28 uA rather than the 23 uA of the first budget, and the macro stays at about 37 uA.

Gain of 56.9 dB at the fast corner
   With the pair's wells at TAIL only 0.27 V sat across the pair, so its output resistance set the gain. The wells are tied to VDD, which lifts TAIL by about 0.18 V and gives 67 dB.

Phase margin of 47 degrees
   With the L=8 pair, FB (224 kOhm of divider against about 1 pF of pair gate) made a pole near crossover. A 0.97 pF feed-forward capacitor across the divider's top leg raised the margin to 76 degrees at tt.

Comparator took over 4 us
   The 123 fF gate of the second-stage nfet loaded DACP, and an overdriven trial drove DACP to 0.14 V or 0.88 V, from where the next trial started. A smaller second-stage nfet (12/0.5) and clamps that hold OUT within about one threshold of DACP, enabled only in calibration, brought the worst case to 1.3 us at tt and 2.4 us at slow.

Comparator recovery of 2.97 us at slow
   The directed overdrive bench showed that a 0.1 mV trial after a 4 mV overdrive crossed the trip point only 2.97 us after the code step at the slow corner, against the 3 us capture. The clamp releases within 0.2 us, but DACP, about 20 mV from balance, is then charged by only 5 nA into 170 fF, much of it the gate-drain load of the second-stage nfet. A 9 fF capacitor from OUT to DACN returns the slope of OUT through the mirror against that load, and the slow corner resolves in 1.55 us. An ideal 16 fF overshot at slow, since the positive feedback nears latching at about 20 fF, so the capacitor is kept at the smallest MIM.

Clamp too tight at fast
   A high clamp of nfet_01v8_lvt cut the slow recovery to 2.48 us, but at fast it held OUT 50 mV above the 0.90 V trip point. The clamp level falls from slow to fast while the trip point rises with VDD, so no lower clamp suits every corner, and the plain nfet clamp was kept.

Calibration-state gain of 58.5 dB at 1.6 V
   At ff, 1.6 V and 85 C the inverter trips at 0.753 V, only 0.15 V above DACP. The low clamp (pfet_01v8_lvt, 1/0.5, gate on OUT and source on DACP) then conducted 1.5 nA with a transconductance of 32 nS from OUT into DACP. Through the 2.6 MOhm of the first-stage node and the second stage's gain of 18, it closed a local loop with a gain of 1.5, which took 8 dB off the comparator's gain (operating point of the loop bench's blocks in calibration at that corner). The clamp is now 0.42/1. The calibration-state gain at that corner rose from 58.5 to 66.6 dB (63.6 dB with the resistors and capacitors high), and the overdrive recovery at slow stayed at 1.55 us.

Miller switch of 3 kOhm at slow
   At 1.6 V the nfet of the Miller transmission gate is near threshold at 0.9 V. A 12 um pfet_01v8_lvt brings the switch to 2 kOhm or less at every corner.

DAC and logic
-------------

Step below its target
   With 32 unit devices as the reference diode the unit was 15.7 nA, a step of 0.522 mV at a gm1 of 60 uS. The diode has 31 units, which gives 16.2 nA. With the measured gm1 of about 56 uS the step is 0.58 mV.

Half-size unit too small
   A unit of half the width gave 0.43 of a unit, because of narrow-width effects. Two unit devices in series give 0.53 of a unit and match like units.

Unit length out of range
   A unit of L=32 found no model, since nfet_01v8 is binned up to L=20. The units are 2/16.

Verilator options taken by ngspice
   `ngspice vlnggen -Wall --top-module ...` failed, because ngspice parses dashed arguments itself. A `--` after vlnggen passes them on to Verilator. vlnggen also exits with 0 when Verilator fails, so tools/build_cosim.sh checks that the library exists.

Unknown test in Icarus 13
   `$isunknown` on a concatenation returned 1 with every bit known. A reduction XOR compared with `1'bx` gives the right answer.

Absolute trim
-------------

Phase margin of 44.6 degrees with the trim section
   With the 63 wide segments between the legs, the loop bench gave 44.6 degrees at fast, code 100000, against 62.2 degrees with the plain divider (loop bench of the same day, scratch copy with the old divider). Each 5.73 by 32 um segment brings about 17 fF of poly-to-substrate capacitance in the PDK's res_high_po model, so about 1 pF sits at the taps behind the switch tree, and the 0.97 pF feed-forward capacitor no longer cancels the pole at FB. The capacitor is now 36 by 36 um (2.6 pF), which gives 69.7 degrees at code 100000 and 70.8 and 72.6 degrees at codes 000000 and 111111 at fast.

Open-loop gain of 58.1 dB at code 111111
   At fast and code 111111 VREF sits at 1.03 V, and the loop gain at DC fell by 11 dB. The calibration clamp's supply switch, a minimum pfet_01v8, leaks at ff and 85 C into the high clamp, and with OUT above 1 V the clamp device conducts that leakage into DACP, which closes a local loop around the second stage. The switch is now 1/1, and the gain at that code and corner is 69.2 dB.

A shorted segment that reads as monotonic
   With taps 39 and 40 joined, codes 23 and 24 select the same node through two switch paths whose leakage differs, so the step between them reads 3.6e-5 % and not zero or less. The planted fault of a shorted segment is therefore caught by the row of the smallest step, not by the monotonic row.

VREF moved while CAL_DONE was high
   The first register of VTRIM fed the divider on the same edge that it saw the change, and CAL_DONE fell only on the next edge, so the new tap moved VREF for one cycle under a high CAL_DONE. The pins are now sampled into a stage register first. CAL_DONE falls on the edge that sees the stage differ from the select, and the select takes the new code on the next edge, when CAL_DONE is already low.

Trimmed VREF 0.73% off at fast
   The model's one-point trim at 27 C leaves VREF within 0.54% of 0.9 V over -40 to 85 C at tt and 0.48% at slow, but 0.73% at fast, against the target of 0.6% (model bench of `signoff run` of 2026-12-25). The untrimmed VREF at fast is a bowl with its bottom near 10 C and rises by 0.52% from 27 to 85 C, and the trim adds up to half a step (0.22%). Only a lower curvature of the core at the ff corner or finer steps would meet the target, so the figure stands in the open items.

Comparator recovery of 16.4 us at fs, 85 C, 1.6 V
   The crossing runs with low passives found the 0.1 mV trial after a 4 mV overdrive crossing the trip point 16.4 us after the code step, against 3 us. The pfet half of the Miller switch (xmccp, 12/0.35) is off with only 0.23 V of VSG, because the free plate was left at 1.37 V by the overdriven OUT, and at fs and 85 C it leaks 7.5 to 8 nA into OUT. Through Cc that reaches DACP as about 0.25 mV at the input, more than the trial, and it decays over tens of microseconds. The circuit is unchanged for now and the case stands in the open items. Holding the free plate at a fixed level in calibration, or a T-switch, would remove the leak.

Trimmed parts that drift past 0.6%
   In the mismatch record's trim search every part lands within 2.5 mV of 0.9 V at 27 C, but 24, 13 and 37 of the 100 parts at tt, slow and fast leave 0.6% somewhere from -40 to 85 C, the worst by 0.96% (mismatch record of 2026-12-26). Mismatch in the pfet_01v8_lvt mirrors that set the PTAT and CTAT shares changes each part's temperature coefficient as well as its value, and a trim at one temperature takes out only the value. The model holds the coefficient fixed over its draws, so it does not see this. Larger mirror devices, or a second trim of the PTAT share, would narrow it. Both change the drawn core, so the figure stands in the open items.

Calibration-state gain of 59.89 dB at sf, 2.0 V, 85 C
   The crossing record of 2026-12-26 gives 59.89 dB against 60 dB at sf, 2.0 V, 85 C with high passives, 0.11 dB short. It is the calibration-state gain at the inverter's trip point (0.82 V), while the normal-mode open-loop gain there is 67.0 dB. High passives cut the second stage's current and heat lowers its output resistance, the same trend that set the least gain of the earlier crossings. The cause inside the second stage has not been isolated yet, so the circuit is unchanged and the case stands in the open items.

Power-down and supply current
-----------------------------

PSRR of 34.3 dB from the start-up sense
   The crossing record of 2026-12-26 gave 34.3 dB of PSRR at DC at ff, 2.0 V, 85 C with high passives. The sense device xmz, with its gate on pcas, leaked from start_sense into vgs_node, and its leakage rose with VDD and was taken from the CTAT share. The pull-up xmq now holds start_sense at ctat_gate once the core runs, so the leakage is drawn through xmd and returns to the same branch. The least PSRR at DC over the 26 crossings is now above 48 dB (psrr at every crossing of the same day).

Kicks left on at -40 C and 2.0 V
   With its gate on pcas, xmq had about 0.5 V of VSG against a threshold of 0.92 V at sf and ss, -40 C, 2.0 V and passed about 10 pA. start_sense then stayed 0.3 V below ctat_gate for hundreds of microseconds after a start or a wake, the kicks fed about 20 nA into nbias and ncas, and VCORE sat 0.7% high (3.2 mV on the schematic at sf, 2.0 V, -40 C, short deck around the core). xmq now takes its gate from sense_gate, a weak diode (xmqd, 0.42/20) against a 1/4 copy of the pair current (xmqn), which sits at 0.21 to 0.60 V once the core runs, so start_sense equals ctat_gate at every corner. A 1/8 copy left sense_gate only 60 mV below pcas at sf, 2.0 V, -40 C. The copy costs about 0.3 uA at fast.

Start-up legs that misled the DC sweep
   A PTAT copy pulling start_sense to VDD, a latch on a dead-core node, a latch on sense_gate and a stacked diode each started the core in transient runs, but the DC sweep of the psrr bench then fell back to transient operating points at -40 C and gave -25 dB at slow and 33.4 dB at sf, 1.6 V, -40 C. sense_gate is kept a single diode node, and the netlist says so beside it.

Pull-up in its own well slowed the hot start
   xmq in a well of its own at ctat_gate fixed the cold case, but it won against xmz while the core was half started, and the power-up at fast took 38.9 us against 40 us. The separate sense_gate keeps xmq off until the pair runs.

Core dead after a power-down at fs, 1.6 V, 85 C
   In the crossing record of 2026-12-26 the powerdown bench left a residual offset of 18.0 mV with low passives and 21.2 mV with high passives at fs, 1.6 V, 85 C. After PD fell, VCORE stayed near 15 mV while the buffer drew about 15 uA, so the new search ran against a dead core and kept every trial bit. The same crossings start the core within 5.4 us from a supply ramp (corestart), so only the start from the power-down state fails. A copy of that powerdown run with the core's inner nodes saved (fs, 1.6 V, 85 C, high passives, not kept) shows why. Once SLEEP falls, the CTAT side settles on its own with vgs_node at 0.63 V and ctat_gate at 1.34 V, while nbias stays near 0 V, so the pair is dead. xmz, whose source follows vgs_node through xmzs, pulls start_sense only to 1.30 V against xmq, whose gate (sense_gate) sits at 1.0 V and leaves it 0.34 V of VSG at this fast-pfet, hot corner. The kicks then have about 0.3 V of VSG and raise nbias by only 0.14 V in 26 us. The sense reads vgs_node, which a running CTAT side lifts without the pair, so it has to read the pair current itself, or xmq has to be held off firmly while the pair is dead. The same weakness slowed the start from a supply ramp on the extracted core at fs, 85 C, where corestart took 25.3 us with low passives at 1.6 V against 40 us. Two changes mend it. A power-down pull-up, xoff_sgate, now holds sense_gate at VDD while asleep, so xmq is off when SLEEP falls and xmz pulls start_sense down before the CTAT side can settle alone. xmq is cut from w=8 l=1 to w=0.42 l=2, so xmz also wins while the pair is dead after a ramp, and still holds start_sense within 0.4 mV of ctat_gate once the pair runs. Scratch decks of the whole analog macro with the extracted core (PD released after 20 us of sleep, at tt, ss, ff, sf and fs, 1.6 and 2.0 V, -40 and 85 C, both passives, not kept) then bring VCORE within 5% of its final value at most 11.9 us after SLEEP falls, against never within 70 us at fs, 1.6 V, 85 C before, and at most 13.1 us after a 10 us supply ramp, against 28.5 us at fs, 1.6 V, 85 C with high passives. The powerdown bench at fs, 1.6 V, 85 C now leaves a residual of 0.28 mV with low passives and 0.34 mV with high passives, corestart takes 7.8 us at fs, 1.6 V, 85 C with high passives, PSRR at DC stays at least 48.2 dB at the -40 C crossings, and the startup bench at fs, 1.6 V, 85 C gives a wake of 33.79 us with the code held and no search, with a residual of 0.30 mV (low passives) and 0.36 mV (high passives) after it (signoff sim of the crossing configuration, 2026-12-26).

Flop with an asynchronous set and clear refused
   The sleep flops are set by PD and cleared by RST_N while PD is low, both asynchronously. The slang frontend of Yosys refused a process with two asynchronous controls. The flow reads the logic with Yosys's own Verilog frontend, which maps the flops to sky130_fd_sc_hd__dfbbp cells.

Revival of the modelled core cancelled by a second sleep
   The logic testbench models the analog side as dead while asleep and until a delay after the wake. Its first version used one revival event, so a short sleep that followed a wake cancelled the revival of the earlier wake and the core stayed dead in the model. Each wake now schedules an event with its own number.

Padded case names in Icarus
   Case names built with the conditional operator from two string literals came out padded to the longer literal in Icarus 13, because it treats the literals as bit vectors. A function that returns a string builds them now.

Buffer mirrors with m share one draw
   The tail (m=8) and the second-stage source (m=18) were single instances with a multiplier, which ngspice draws as one device, so their mismatch was overstated. Each unit is now its own instance, 7 in the tail and 16 in the second stage, which also brings the macro within 45 uA at fast (41.1 uA, startup at fast of 2026-12-26) and at fs, 2.0 V, 85 C with low passives (43.4 uA, crossing run of the same day). Its cost is the gain in the calibration state at sf, 85 C with high passives. xm5 carries the source current less the fixed rated load, so two fewer units cut it from 7.9 to 6.0 uA, and with the 100 kOhm load setting the output conductance the gain fell from 59.99 to 57.68 dB at 2.0 V and from 60.28 to 58.29 dB at 1.6 V (loop at that crossing before and after). There was no current to spare for it, so the case stands in the open items.

Benches
-------

Record runs lost to the run limit
   The mismatch and crossing runs of 2026-12-26 were held stopped while CI ran on the same cores. signoff ends any ngspice run that has not finished after 30 minutes, so the runs in flight were lost: two tt samples of the mismatch record and some runs at ff, 2.0 V, -40 C and fs, 1.6 V, 85 C of the crossing record. The two crossings were run again, and the two samples stand as failures of the record. The records are now run on their own and never paused.

CI over 30 minutes
   Two clean-clone runs of .ci/run took 29 min 37 s and 34 min 21 s, against 30 minutes on 8 cores. Of the 419 to 464 s of planted faults, most went to the model bench, which the DAC fault reruns at the three corners, and which ran its ten transistor decks one after another at each corner. The independent decks (core, codes, gain, transistors, check) now run side by side, then the DAC, divider and the mismatch samples in two halves of 50, each ngspice run on one thread, with the same seeds and figures: the model bench at tt gave the same printed figures and took 1 min 36 s against 3 min 48 s, both beside the record runs (signoff sim of the model bench at tt, 2026-12-26). The next two clean-clone runs took 29 min 17 s and 27 min 3 s, with 208 and 254 s of planted faults. The rows, 1290 to 1543 s in four runs, are mostly the startup bench with its mismatch samples, and they leave a margin of only a few minutes.

Wake figure blind to a dead core
   The startup bench first timed the wake against the mean of VREF at the end of its run. A core that stays dead after PD still lets the loop hold FB at VCORE, so VREF settles at a wrong value, CAL_DONE rises after 32 cycles, and the wake would read about 34 us with a small residual, as it would have at fs, 1.6 V, 85 C (design note above). The wake is now timed against VREF over the 5 us before PD, so such a wake lasts to the end of the run and fails its 40 us row. The powerdown bench keeps the end of its run as its reference, because a whole new calibration follows there and its residual row catches a dead core.

DC sweeps of the whole macro
   Under the PDK's HSPICE compatibility mode, every point of a DC sweep of the whole macro needed true gmin stepping, about 0.6 s a point, so the first loop bench did not finish. The loop bench ramps the inverter input and the injected current slowly in transient runs instead, where each step starts from the last solution.

RST_N released just before a clock edge
   Released just before the 12 us edge, the logic counts that edge and every event of the search comes 1 us early. The startup bench releases RST_N 10 ns after a rising edge.

False operating point of the noise bench
   The noise bench holds CMPIN at the inverter's trip point with a slow DC servo. With a leak of 1 TOhm across its integrator, the operating point at slow converged to a false state with the self-biased inverter copy at 2.4 V on a 1.6 V supply. The leak is 1 GOhm (100 dB of servo gain) and a .nodeset starts the copy at VDD/2, so CMPIN sits within 10 uV of the trip point at every corner.

.noise ends silently under KLU
   With the KLU solver ngspice ends a .noise analysis with no error and no output. The noise bench selects the sparse solver, and a missing spectrum fails the figure.

Parameter named after a function
   A startup parameter named log gave "Expression err" in a .csparam, because log is a built-in function of ngspice's expressions. The logging switch is search_log.


Mismatch samples that repeated the first draw
   The model bench draws its own mismatch samples of the core and the divider for the untrimmed spread of VREF. Re-read with mc_source, the corner's header set its fixed seed again, so every sample repeated the first draw. The bench's mismatch header drops that seed line and seeds each sample itself.

Silent failure of a long write
   A write of about 10,000 vectors, one for each offset draw of the model, printed "too many args" without the word "error" and left the raw file of an earlier run in place. The model bench removes stale raw files before each run and fails on that message.

Temperature lost on reset
   A reset in a .control block returns the circuit to the deck's temperature, so the first calibration-state gain run meant for 85 C ran at 27 C. The model bench sets the temperature again after every reset.

Supply ripple near the buffer crossover
   The psrrac bench shows the rejection falling by 20 dB a decade from about 500 Hz and reaching 1.3 to 1.8 dB at 250 to 320 kHz, near the loop crossover. No limit of the specification covers it, so the circuit is unchanged and the datasheet tells you to filter VDD where ripple in that band matters.

One operating point for every mismatch sample
   The model bench first solved 100 extracted cores with their dividers in one operating point, which took 6 minutes because expansion and convergence grow faster than the count. It now solves one core and divider a sample, re-read under its own seed, in about 0.17 s a sample.

Save list of 10,000 vectors
   A .save list naming every model instance made each operating point of the calibration search take 5 s. The bench saves everything and writes the vectors that it reads, 0.8 s a point.

Vectors lost between analyses
   Vectors computed after an analysis belong to its plot, so destroy all removed them before the next run read them. The model bench keeps them in the const plot.

Noise breakdown without data
   With a save list, a .noise run that prints the contribution of each device ended with "no data saved", and without an AC value on the supply source the analysis aborted. The vrefnoise deck has no save list, and its supply source carries ac 1.

Overdrive trial placed from a lagging ramp
   The overdrive bench took its balance current from a slow ramp that started about 30 mV overdriven. At sf, 85 C, 1.6 V the ramp read +2.8 nA where the static balance is -2.5 nA, so the -0.1 mV trial was really +0.08 mV and the row could not be measured. The bench now bisects the balance current with single operating points in the calibration state, down to 0.05 nA, and fails if OUT never crosses the trip point (0.99 us at that crossing in a scratch run of the crossing configuration).

Model's calibration lost its compiled model
   The mismatch record's comparison with the model first failed at every corner with "Error opening osdi lib", because it was given a relative folder and ngspice runs in the search folder below it. tools/model_calibration.py resolves the folder before it writes any path into a deck.
