* iglrefcal_core, extracted by Magic
.subckt iglrefcal_core VDD VSS VCORE IPTAT IZTC_AMP IZTC_DAC SLEEP SLEEP_B
X0 follower_gate pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
X1 follower_gate vgs_node VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
X2 VSS vgs_node follower_gate VSS sky130_fd_pr__nfet_01v8 w=4 l=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
X3 ctat_gate follower_gate vgs_node VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
X4 vgs_node follower_gate ctat_gate VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
X5 start_sense pcas sense_source VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
X6 follower_gate VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
X7 vgs_node r3_01 VSS sky130_fd_pr__res_high_po w=0.69 l=72
X8 ctat_gate ctat_gate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
X9 sense_source SLEEP_B vgs_node VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Cw0 VSS follower_gate 2.31e-15
Cw1 VSS vgs_node 4.02e-15
Cw2 follower_gate vgs_node 0.35e-15
Rtie0 VSS VSS 1m
.ends iglrefcal_core
* iglrefcal_amp
.subckt iglrefcal_amp VDD VSS INP FB OUT CMPIN CAL CAL_B IPTAT IZTC_AMP DACP DACN
xm5 OUT DACP VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends iglrefcal_amp
