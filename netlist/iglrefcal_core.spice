* iglrefcal core

.subckt iglrefcal_core VDD VSS VCORE IPTAT IZTC_AMP IZTC_DAC SLEEP SLEEP_B

* Resistors are one res_high_po unit (w=0.69 l=72, about 34 kOhm) repeated, at a width that the PDK characterises.
* R1 is 2 units, R3 is 25 units and R4 is 16 units, so VCORE depends on their ratios only.

* PTAT generator, 1:8 pair
xm1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ narrow side, 0.13 uA/um, moderate inversion at slow (VGS - VTH +9 mV) and at fs, 85 C (+90 mV)
xm2a drain_wide nbias source_wide VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide side unit, gm/ID 23
xm2b drain_wide nbias source_wide VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide side unit
xm2c drain_wide nbias source_wide VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide side unit
xm2d drain_wide nbias source_wide VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide side unit
xm2e drain_wide nbias source_wide VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide side unit
xm2f drain_wide nbias source_wide VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide side unit
xm2g drain_wide nbias source_wide VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide side unit
xm2h drain_wide nbias source_wide VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide side unit
xr1_1 source_wide r1_1 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R1 unit 1 of 2
xr1_2 r1_1 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R1 unit 2 of 2
xmc2 pbias ncas drain_wide VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide and short for low VGS, holds the pair drain off VDD

* Pfet mirror and its cascode
xm4 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ lvt for headroom, 0.03 uA/um, gm/ID 13 for matching
xm3 drain_narrow pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ equal to xm4, l=8 for matching
xmc3 nbias pcas drain_narrow VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, keeps xm3 off the supply

* Cascode gate biases
xmbns ncas pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/8 copy, 0.13 uA
* Use w=0.5 for the l=20 nfets, because w=0.42 l=20 fails to converge at the ss corner.
xmbn ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak diode, sets the wide drain near 0.2 V
xmbps pcas nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/8 copy, 0.13 uA
xmbp pcas pcas VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak regular diode, gives the copies 0.5 V

* I-VGS conversion
xm5s follower_gate pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1/4 copy, 0.26 uA PTAT
xm5 follower_gate vgs_node VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ CTAT VGS, 0.03 uA/um, gm/ID 23
xm6 ctat_gate follower_gate vgs_node VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide lvt follower, leaves xm5s 0.4 V at 1.6 V, -40 C
* Compensate the VGS loop with 1 pF, because it rings and oscillates at the slow corner without it.
xcy follower_gate VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ loop crossover well below the pole at vgs_node
xr3_01 vgs_node r3_01 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit 1 of 25
xr3_02 r3_01 r3_02 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_03 r3_02 r3_03 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_04 r3_03 r3_04 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_05 r3_04 r3_05 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_06 r3_05 r3_06 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_07 r3_06 r3_07 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_08 r3_07 r3_08 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_09 r3_08 r3_09 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_10 r3_09 r3_10 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_11 r3_10 r3_11 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_12 r3_11 r3_12 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_13 r3_12 r3_13 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_14 r3_13 r3_14 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_15 r3_14 r3_15 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_16 r3_15 r3_16 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_17 r3_16 r3_17 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_18 r3_17 r3_18 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_19 r3_18 r3_19 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_20 r3_19 r3_20 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_21 r3_20 r3_21 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_22 r3_21 r3_22 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_23 r3_22 r3_23 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_24 r3_23 r3_24 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit
xr3_25 r3_24 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R3 unit 25 of 25
xmd ctat_gate ctat_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.60 as=11.60 pd=80.58 ps=80.58 $ lvt diode on the VGS stack, 0.015 uA/um, gm/ID 15

* I-V conversion into R4
* Trim VCORE and its TC with the widths of xmsp and xmsc. The DAC and amplifier copies keep the same PTAT to CTAT ratio.
xmsp sum_drain pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.46 l=8 ad=2.16 as=2.16 pd=15.50 ps=15.50 $ PTAT share, 0.25 uA
xmsc sum_drain ctat_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40.45 l=8 ad=11.73 as=11.73 pd=81.48 ps=81.48 $ CTAT share, 0.6 uA
xmc4 VCORE pcas sum_drain VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode for supply rejection
xr4_01 VCORE r4_01 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R4 unit 1 of 16
xr4_02 r4_01 r4_02 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R4 unit
xr4_03 r4_02 r4_03 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R4 unit
xr4_04 r4_03 r4_04 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R4 unit
xr4_05 r4_04 r4_05 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R4 unit
xr4_06 r4_05 r4_06 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R4 unit
xr4_07 r4_06 r4_07 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R4 unit
xr4_08 r4_07 r4_08 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R4 unit
xr4_09 r4_08 r4_09 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R4 unit
xr4_10 r4_09 r4_10 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R4 unit
xr4_11 r4_10 r4_11 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R4 unit
xr4_12 r4_11 r4_12 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R4 unit
xr4_13 r4_12 r4_13 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R4 unit
xr4_14 r4_13 r4_14 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R4 unit
xr4_15 r4_14 r4_15 VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R4 unit
xr4_16 r4_15 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=72 $ R4 unit 16 of 16

* DAC bias, summed current sourced
xmdp dac_drain pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.48 l=8 ad=1.30 as=1.30 pd=9.54 ps=9.54 $ 0.6 of the PTAT share
xmdc dac_drain ctat_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24.27 l=8 ad=7.04 as=7.04 pd=49.12 ps=49.12 $ 0.6 of the CTAT share
xmc5 IZTC_DAC pcas dac_drain VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode

* Amplifier biases, sunk
xmap amp_mirror pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.98 l=8 ad=0.86 as=0.86 pd=6.54 ps=6.54 $ 0.4 of the PTAT share
xmac amp_mirror ctat_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16.18 l=8 ad=4.69 as=4.69 pd=32.94 ps=32.94 $ 0.4 of the CTAT share
xmas amp_mirror amp_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sum diode, 0.35 uA
xmao IZTC_AMP amp_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1:3, about 1 uA
xmip IPTAT nbias VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of xm1, 1 uA PTAT

* Start-up
* xmz pulls start_sense low while pcas sits near VDD and vgs_node near VSS, which is only true with no loop current.
* Once the VGS branch runs, xmz is cut off and xmq pulls start_sense up to ctat_gate, so the kicks are off.
* xmq feeds what xmz still leaks into vgs_node from xmd, so the xmd current stays equal to the R3 current although pcas follows VDD.
* sense_gate falls well below pcas once the pair runs, because a gate at pcas left xmq under threshold at -40 C and 2.0 V, where start_sense then stayed low long after the start, with the kicks on.
* A w=8 l=1 xmq held start_sense near ctat_gate with sense_gate only 0.6 V below VDD, while the CTAT side ran alone on the sense current (fs, 85 C).
* Keep sense_gate a single diode node while running (xoff_sgate is off then). A latch, a stacked diode or a pull-up to VDD that stays on here each sent the DC solver of the psrr sweep to transient operating points at -40 C.
xmq start_sense sense_gate ctat_gate VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so that xmz wins while the pair is dead; still holds start_sense within 0.4 mV of ctat_gate once sense_gate is low
xmqd sense_gate sense_gate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weakest regular diode, sits near pcas while the pair is off
xmqn sense_gate nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/4 copy, 0.26 uA, since a 1/8 copy left sense_gate only 60 mV below pcas at sf, 2.0 V, -40 C
xmz start_sense pcas sense_source VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ overrides xmq during the ramp at ff, 85 C, leaks 4 nA once running
xmzs sense_source SLEEP_B vgs_node VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens the sense path in power-down, where pcas and start_sense sit at VDD
xmkn nbias start_sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick into the nfet gate line
xmkc ncas start_sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick into the cascode gate

* Power-down
* Pull every gate line to its off rail and hold start_sense at VDD, or the kicks would drive the pulled lines.
* Minimum width and l=1 keep the leakage into the running lines at picoamperes.
xoff_nbias nbias SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pair and IPTAT gates
xoff_ncas ncas SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode gate
xoff_follower follower_gate SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ follower gate and its 1 pF
xoff_mirror amp_mirror SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ IZTC_AMP sink gate
xoff_pbias pbias SLEEP_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ PTAT mirror gates
xoff_ctat ctat_gate SLEEP_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ CTAT mirror gates
xoff_pcas pcas SLEEP_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascode gates, so xmbp carries nothing
xoff_sense start_sense SLEEP_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kicks off
xoff_sgate sense_gate SLEEP_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ xmq off at the wake, so xmz can pull start_sense down before the pair runs

.ends iglrefcal_core
