* iglrefcal power-up, calibration and settled output

.param vdd=1.8 ramp=10u release=12.01u inject=0 search_log=0

* Supplies of the macro and of the logic, both ramped together
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 10
vlogic logicsupply 0 pwl(0 0 {ramp} {vdd})
rlogic logicsupply vlogic 10

* Clock from 10 us with rising edges on whole microseconds
* RST_N must rise just after a rising edge, or every event of the search comes a cycle early.
vclock clocksource 0 pulse(0 {vdd} 10u 5n 5n 495n 1u)
rclock clocksource clockpin 50
vreset resetsource 0 pwl(0 0 {release} 0 {release+5n} {vdd})
rreset resetsource resetpin 50

* Input buffers of the logic
xclockbuffer clockpin 0 0 vlogic vlogic clock sky130_fd_sc_hd__buf_1
xresetbuffer resetpin 0 0 vlogic vlogic reset_n sky130_fd_sc_hd__buf_1

* SAR logic through Verilator, first node of each list is the top bit
abridgein [cmp reset_n clock] [cmp_d reset_d clock_d] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2}
asar [cmp_d reset_d clock_d] [done_d cal_d t5_d t4_d t3_d t2_d t1_d t0_d] sar
.model sar d_cosim simulation="$ROOT/build/cosim/iglrefcal_sar_cosim.so"
abridgeout [done_d cal_d t5_d t4_d t3_d t2_d t1_d t0_d] [done_raw cal_raw t5_raw t4_raw t3_raw t2_raw t1_raw t0_raw] fromlogic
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

* Macro with its rated load
xdut vdd 0 vref cal t5 t4 t3 t2 t1 t0 cmp iglrefcal_analog
cload vref 0 10p
rload vref 0 100k
cdone done 0 5f

* Offset source for the logged calibration runs, off by default
* A differential current into the first-stage drains moves the input offset by about 0.03 mV per nA.
iinject xdut.dacp xdut.dacn {inject}

.include ../netlist/iglrefcal_analog.spice

.tran 20n {ramp+190u} 0 50n
.csparam half={vdd/2}
.csparam logging={search_log}

.control
save v(vref) v(xdut.vcore) v(xdut.fb) v(done) i(vsupply) v(cal) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
if const.logging > 0
  save v(clock) v(xdut.cmpin) v(cmp) v(xdut.dacp) v(xdut.xamp.ccr) v(xdut.xamp.ccs)
  save @m.xdut.xamp.xmccn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xamp.xmccp.msky130_fd_pr__pfet_01v8_lvt[id]
end
run
wrdata startup.txt v(vref) v(xdut.vcore) v(xdut.fb) v(done) i(vsupply)

* Write the search signals of a logged run
if const.logging > 0
  let switch_n = @m.xdut.xamp.xmccn.msky130_fd_pr__nfet_01v8[id]
  let switch_p = @m.xdut.xamp.xmccp.msky130_fd_pr__pfet_01v8_lvt[id]
  wrdata startup_log.txt v(clock) v(cal) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(xdut.cmpin) v(cmp) v(vref) v(xdut.dacp) v(xdut.xamp.ccr) v(xdut.xamp.ccs) switch_n switch_p
end

* Mark the end of the wait and the code that was found
meas tran cal_rise when v(cal)=$&const.half rise=1
echo $&cal_rise > wait_end.txt
let last = length(time) - 1
let code5 = v(t5)[last]
let code4 = v(t4)[last]
let code3 = v(t3)[last]
let code2 = v(t2)[last]
let code1 = v(t1)[last]
let code0 = v(t0)[last]
let trim_code = 32*(code5 gt const.half) + 16*(code4 gt const.half) + 8*(code3 gt const.half) + 4*(code2 gt const.half) + 2*(code1 gt const.half) + (code0 gt const.half)
print trim_code
.endc
.end
