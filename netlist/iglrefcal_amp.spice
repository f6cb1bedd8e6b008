* iglrefcal buffer amplifier

.subckt iglrefcal_amp VDD VSS INP FB OUT CMPIN CAL CAL_B IPTAT IZTC_AMP DACP DACN SLEEP SLEEP_B

* bias mirrors
* Every mirror unit is its own instance, because copies made with m share one mismatch draw.
* The tail and the second stage are held to 7 and 16 units, which keeps the macro within 45 uA at fast and at fs, 2.0 V, 85 C with low passives.
* The second stage still carries 16.4 uA at slow, so OUT clears the inverter's trip point in calibration, and both cuts lower DACN and the VGS of xm5 together.
xmbias1 IPTAT IPTAT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ L=4 for matching, 0.25 uA/um at 1 uA, pin at VDD-0.66 V
xmtail_1 TAIL IPTAT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:7 copy gives the 7 uA tail, unit 1 of 7
xmtail_2 TAIL IPTAT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit
xmtail_3 TAIL IPTAT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit
xmtail_4 TAIL IPTAT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit
xmtail_5 TAIL IPTAT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit
xmtail_6 TAIL IPTAT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit
xmtail_7 TAIL IPTAT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail unit
xmbias2 IZTC_AMP IZTC_AMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as the tail mirror
xmsource_1 OUT IZTC_AMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:16 gives 16 uA, L=4 keeps ro near 2 MOhm, unit 1 of 16
xmsource_2 OUT IZTC_AMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second-stage unit
xmsource_3 OUT IZTC_AMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second-stage unit
xmsource_4 OUT IZTC_AMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second-stage unit
xmsource_5 OUT IZTC_AMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second-stage unit
xmsource_6 OUT IZTC_AMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second-stage unit
xmsource_7 OUT IZTC_AMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second-stage unit
xmsource_8 OUT IZTC_AMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second-stage unit
xmsource_9 OUT IZTC_AMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second-stage unit
xmsource_10 OUT IZTC_AMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second-stage unit
xmsource_11 OUT IZTC_AMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second-stage unit
xmsource_12 OUT IZTC_AMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second-stage unit
xmsource_13 OUT IZTC_AMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second-stage unit
xmsource_14 OUT IZTC_AMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second-stage unit
xmsource_15 OUT IZTC_AMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second-stage unit
xmsource_16 OUT IZTC_AMP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second-stage unit

* input pair and mirror load
* The pair wells sit at VDD. The body effect lifts TAIL by about 0.15 V, which keeps 0.5 V across the pair at the fast corner, where its ro would otherwise set the gain.
xm1 DACP INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=8 ad=29 as=29 pd=200.58 ps=200.58 $ 40 nA/um, gm/ID 13 gives gm1 near 55 uS, L=8 for ro and matching
xm2 DACN INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=8 ad=29 as=29 pd=200.58 ps=200.58 $ matched to xm1
xm3 DACN DACN VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=8 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ L=8 for ro, 0.18 uA/um at 3.3 uA keeps DACN near 0.63 V
xm4 DACP DACN VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=8 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ matched to xm3

* output stage
xm5 OUT DACP VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ VGS matches xm3 at 8 uA, short L keeps the DACP load small

* swing clamps for calibration
* In calibration the clamps hold OUT within about one threshold of DACP, so an overdriven trial never drives DACP to a rail and the next trial resolves from near balance. Their supply switches are open outside calibration.
xmclamph CLAMPH OUT DACP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, its leakage of 0.2 nA at most moves the input by a few uV
xmclamphs CLAMPH CAL_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=1, because a minimum switch leaks at ff 85 C into a clamp that OUT above 1 V turns on
xmclampl CLAMPL OUT DACP DACP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ own well at DACP for a low threshold, narrow and long so that it leaks little near the trip point
xmclampls CLAMPL CAL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch

* Miller compensation
xcc DACP CCR sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ 7.9 pF puts the loop crossover near 0.4 MHz with gm1 of 55 uS
xrz CCR CCS VSS sky130_fd_pr__res_high_po w=0.69 l=28 $ about 14 kOhm plus the gate, zero near the output pole
xmccn CCS CAL_B OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with xmccp 0.4 to 2 kOhm at 0.9 V over corners
xmccp CCS CAL OUT VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ carries the switch at 1.6 V, where the nfet is near threshold

* comparator speed-up
* xcx feeds the slope of OUT back to DACP through the mirror, against the gate-drain capacitance of xm5, which speeds each calibration decision. Keep it small, since 16 fF already rings at the slow corner.
xcx OUT DACN sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, cuts the slow-corner recovery after an overdriven trial from 3.0 to 1.6 us

* inverting input mux
xmfbn INN CAL_B FB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives only the pair gate
xmfbp INN CAL FB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum lvt
xmcoren INN CAL INP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives only the pair gate
xmcorep INN CAL_B INP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum lvt

* comparator readout
xmreadn CMPIN CAL OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one inverter input
xmreadp CMPIN CAL_B OUT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes 0.67 to 0.9 V at 1.6 V
xmhold CMPIN CAL_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, holds CMPIN low outside calibration

* power-down
* SLEEP_B pulls both bias diodes to VDD, so the tail and the second stage stop together, and OUT is held at VSS for the LDOs and the ADC.
xmsleep_iptat IPTAT SLEEP_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regular vt and L=1 leak pA into the 1 uA diode, yet pull it to VDD at once
xmsleep_iztc IZTC_AMP SLEEP_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmsleep_iptat
xmsleep_out OUT SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5 leaks pA at 85 C and adds 1 fF to OUT, yet sinks about 0.1 mA, so 10 pF falls in 0.1 us

* wire loads
cw_vdd VDD VSS 10f
cw_inp INP VSS 5f
cw_inn INN VSS 3f
cw_fb FB VSS 3f
cw_out OUT VSS 10f
cw_tail TAIL VSS 4f
cw_dacp DACP VSS 10f
cw_dacn DACN VSS 10f
cw_ccr CCR VSS 2f
cw_ccs CCS VSS 2f
cw_clamph CLAMPH VSS 1f
cw_clampl CLAMPL VSS 1f
cw_iptat IPTAT VSS 5f
cw_iztc_amp IZTC_AMP VSS 5f
cw_cmpin CMPIN VSS 3f
cw_cal CAL VSS 5f
cw_cal_b CAL_B VSS 5f
cw_sleep SLEEP VSS 2f
cw_sleep_b SLEEP_B VSS 3f

.ends iglrefcal_amp
