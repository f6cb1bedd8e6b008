Design notes
============

Each entry is a failure met while the first whole circuit was brought up, with its cause and the fix that is now in the design. The figures come from ngspice runs on the schematic netlists made during bring-up: `signoff sim signoff/iglrefcal.toml BENCH` of the bench that an entry names, or a short deck around one block that was not kept. They record the failure, not a current result; current figures are in the results table of the README.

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

Benches
-------

DC sweeps of the whole macro
   Under the PDK's HSPICE compatibility mode, every point of a DC sweep of the whole macro needed true gmin stepping, about 0.6 s a point, so the first loop bench did not finish. The loop bench ramps the inverter input and the injected current slowly in transient runs instead, where each step starts from the last solution.

RST_N released just before a clock edge
   Released just before the 12 us edge, the logic counts that edge and every event of the search comes 1 us early. The startup bench releases RST_N 10 ns after a rising edge.
