* iglrefcal SAR logic with its kit buffers

* Input buffers of the logic
xclockbuffer clockpin 0 0 vlogic vlogic clock sky130_fd_sc_hd__buf_1
xresetbuffer resetpin 0 0 vlogic vlogic reset_n sky130_fd_sc_hd__buf_1
xpdbuffer pdpin 0 0 vlogic vlogic pd sky130_fd_sc_hd__buf_1
xpinbuffer5 pin5 0 0 vlogic vlogic vtrim5 sky130_fd_sc_hd__buf_1
xpinbuffer4 pin4 0 0 vlogic vlogic vtrim4 sky130_fd_sc_hd__buf_1
xpinbuffer3 pin3 0 0 vlogic vlogic vtrim3 sky130_fd_sc_hd__buf_1
xpinbuffer2 pin2 0 0 vlogic vlogic vtrim2 sky130_fd_sc_hd__buf_1
xpinbuffer1 pin1 0 0 vlogic vlogic vtrim1 sky130_fd_sc_hd__buf_1
xpinbuffer0 pin0 0 0 vlogic vlogic vtrim0 sky130_fd_sc_hd__buf_1

* SAR logic through Verilator, first node of each list is the top bit
abridgein [pd vtrim5 vtrim4 vtrim3 vtrim2 vtrim1 vtrim0 cmp reset_n clock] [pd_d vtrim5_d vtrim4_d vtrim3_d vtrim2_d vtrim1_d vtrim0_d cmp_d reset_d clock_d] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2}
asar [pd_d vtrim5_d vtrim4_d vtrim3_d vtrim2_d vtrim1_d vtrim0_d cmp_d reset_d clock_d] [sleep_d vs5_d vs4_d vs3_d vs2_d vs1_d vs0_d done_d cal_d t5_d t4_d t3_d t2_d t1_d t0_d] sar
.model sar d_cosim simulation="$ROOT/build/cosim/iglrefcal_sar_cosim.so"
abridgeout [sleep_d vs5_d vs4_d vs3_d vs2_d vs1_d vs0_d done_d cal_d t5_d t4_d t3_d t2_d t1_d t0_d] [sleep_raw vs5_raw vs4_raw vs3_raw vs2_raw vs1_raw vs0_raw done_raw cal_raw t5_raw t4_raw t3_raw t2_raw t1_raw t0_raw] fromlogic
.model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* Output drivers of the logic
xdonebuffer done_raw 0 0 vlogic vlogic done sky130_fd_sc_hd__buf_1
xcalbuffer cal_raw 0 0 vlogic vlogic cal sky130_fd_sc_hd__buf_1
xt5buffer t5_raw 0 0 vlogic vlogic t5 sky130_fd_sc_hd__buf_1
xt4buffer t4_raw 0 0 vlogic vlogic t4 sky130_fd_sc_hd__buf_1
xt3buffer t3_raw 0 0 vlogic vlogic t3 sky130_fd_sc_hd__buf_1
xt2buffer t2_raw 0 0 vlogic vlogic t2 sky130_fd_sc_hd__buf_1
xt1buffer t1_raw 0 0 vlogic vlogic t1 sky130_fd_sc_hd__buf_1
xt0buffer t0_raw 0 0 vlogic vlogic t0 sky130_fd_sc_hd__buf_1
xvs5buffer vs5_raw 0 0 vlogic vlogic vs5 sky130_fd_sc_hd__buf_1
xvs4buffer vs4_raw 0 0 vlogic vlogic vs4 sky130_fd_sc_hd__buf_1
xvs3buffer vs3_raw 0 0 vlogic vlogic vs3 sky130_fd_sc_hd__buf_1
xvs2buffer vs2_raw 0 0 vlogic vlogic vs2 sky130_fd_sc_hd__buf_1
xvs1buffer vs1_raw 0 0 vlogic vlogic vs1 sky130_fd_sc_hd__buf_1
xvs0buffer vs0_raw 0 0 vlogic vlogic vs0 sky130_fd_sc_hd__buf_1
xsleepbuffer sleep_raw 0 0 vlogic vlogic sleep sky130_fd_sc_hd__buf_1
