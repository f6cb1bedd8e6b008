* iglrefcal analog top

.subckt iglrefcal_analog VDD VSS VREF CAL TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP VSEL5 VSEL4 VSEL3 VSEL2 VSEL1 VSEL0 SLEEP

* Reference core and bias currents
xcore VDD VSS VCORE IPTAT IZTC_AMP IZTC_DAC SLEEP SLEEP_B iglrefcal_core

* Buffer, with the core output on both inputs in calibration
xamp VDD VSS VCORE FB VREF CMPIN CAL CAL_B IPTAT IZTC_AMP DACP DACN SLEEP SLEEP_B iglrefcal_amp

* Trim DAC into the first-stage drains
xdac VDD VSS IZTC_DAC CAL CAL_B TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TB5 TB4 TB3 TB2 TB1 TB0 DACP DACN iglrefcal_dac

* Feedback divider, tap chosen by the registered VTRIM code
xdivider VREF FB VSS VSEL5 VSEL4 VSEL3 VSEL2 VSEL1 VSEL0 VSELB5 VSELB4 VSELB3 VSELB2 VSELB1 VSELB0 iglrefcal_divider

* Comparator readout, input held low outside calibration
xread CMPIN VSS VSS VDD VDD CMP sky130_fd_sc_hd__inv_1

* Complements for the switches and the steering pairs
xsleepb SLEEP VSS VSS VDD VDD SLEEP_B sky130_fd_sc_hd__inv_1
xcalb CAL VSS VSS VDD VDD CAL_B sky130_fd_sc_hd__inv_1
xtb5 TRIM5 VSS VSS VDD VDD TB5 sky130_fd_sc_hd__inv_1
xtb4 TRIM4 VSS VSS VDD VDD TB4 sky130_fd_sc_hd__inv_1
xtb3 TRIM3 VSS VSS VDD VDD TB3 sky130_fd_sc_hd__inv_1
xtb2 TRIM2 VSS VSS VDD VDD TB2 sky130_fd_sc_hd__inv_1
xtb1 TRIM1 VSS VSS VDD VDD TB1 sky130_fd_sc_hd__inv_1
xtb0 TRIM0 VSS VSS VDD VDD TB0 sky130_fd_sc_hd__inv_1
xvselb5 VSEL5 VSS VSS VDD VDD VSELB5 sky130_fd_sc_hd__inv_1
xvselb4 VSEL4 VSS VSS VDD VDD VSELB4 sky130_fd_sc_hd__inv_1
xvselb3 VSEL3 VSS VSS VDD VDD VSELB3 sky130_fd_sc_hd__inv_1
xvselb2 VSEL2 VSS VSS VDD VDD VSELB2 sky130_fd_sc_hd__inv_1
xvselb1 VSEL1 VSS VSS VDD VDD VSELB1 sky130_fd_sc_hd__inv_1
xvselb0 VSEL0 VSS VSS VDD VDD VSELB0 sky130_fd_sc_hd__inv_1

* Estimated wire loads between blocks
* VCORE runs from the core to the pair and the mux, about 150 um of metal 2
cw_vcore VCORE VSS 12f
cw_fb FB VSS 8f
cw_vref VREF VSS 20f
cw_cmpin CMPIN VSS 3f
cw_cmp CMP VSS 3f
cw_iptat IPTAT VSS 6f
cw_iztc_amp IZTC_AMP VSS 6f
cw_iztc_dac IZTC_DAC VSS 6f
cw_dacp DACP VSS 10f
cw_dacn DACN VSS 10f
cw_cal_b CAL_B VSS 8f
cw_sleep SLEEP VSS 4f
cw_sleep_b SLEEP_B VSS 8f
cw_tb5 TB5 VSS 4f
cw_tb4 TB4 VSS 4f
cw_tb3 TB3 VSS 4f
cw_tb2 TB2 VSS 4f
cw_tb1 TB1 VSS 4f
cw_tb0 TB0 VSS 4f
cw_vselb5 VSELB5 VSS 4f
cw_vselb4 VSELB4 VSS 4f
cw_vselb3 VSELB3 VSS 4f
cw_vselb2 VSELB2 VSS 4f
cw_vselb1 VSELB1 VSS 4f
cw_vselb0 VSELB0 VSS 4f

.ends iglrefcal_analog
