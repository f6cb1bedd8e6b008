* iglrefcal power-up, calibration and settled output

.param vdd=1.8 vtrim=32 vtrim_new=40 ramp=10u release=12.01u inject=0 search_log=0
.param change={ramp+140.3u}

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

* VTRIM pins, code vtrim from the ramp and vtrim_new from change on
* The change falls between two clock edges, as a write by the microcontroller would.
vpin5 pinsource5 0 pwl(0 0 {ramp} {vdd*(floor(vtrim/32)-2*floor(vtrim/64))} {change} {vdd*(floor(vtrim/32)-2*floor(vtrim/64))} {change+5n} {vdd*(floor(vtrim_new/32)-2*floor(vtrim_new/64))})
vpin4 pinsource4 0 pwl(0 0 {ramp} {vdd*(floor(vtrim/16)-2*floor(vtrim/32))} {change} {vdd*(floor(vtrim/16)-2*floor(vtrim/32))} {change+5n} {vdd*(floor(vtrim_new/16)-2*floor(vtrim_new/32))})
vpin3 pinsource3 0 pwl(0 0 {ramp} {vdd*(floor(vtrim/8)-2*floor(vtrim/16))} {change} {vdd*(floor(vtrim/8)-2*floor(vtrim/16))} {change+5n} {vdd*(floor(vtrim_new/8)-2*floor(vtrim_new/16))})
vpin2 pinsource2 0 pwl(0 0 {ramp} {vdd*(floor(vtrim/4)-2*floor(vtrim/8))} {change} {vdd*(floor(vtrim/4)-2*floor(vtrim/8))} {change+5n} {vdd*(floor(vtrim_new/4)-2*floor(vtrim_new/8))})
vpin1 pinsource1 0 pwl(0 0 {ramp} {vdd*(floor(vtrim/2)-2*floor(vtrim/4))} {change} {vdd*(floor(vtrim/2)-2*floor(vtrim/4))} {change+5n} {vdd*(floor(vtrim_new/2)-2*floor(vtrim_new/4))})
vpin0 pinsource0 0 pwl(0 0 {ramp} {vdd*(vtrim-2*floor(vtrim/2))} {change} {vdd*(vtrim-2*floor(vtrim/2))} {change+5n} {vdd*(vtrim_new-2*floor(vtrim_new/2))})
rpin5 pinsource5 pin5 50
rpin4 pinsource4 pin4 50
rpin3 pinsource3 pin3 50
rpin2 pinsource2 pin2 50
rpin1 pinsource1 pin1 50
rpin0 pinsource0 pin0 50

* Input buffers of the logic
xclockbuffer clockpin 0 0 vlogic vlogic clock sky130_fd_sc_hd__buf_1
xresetbuffer resetpin 0 0 vlogic vlogic reset_n sky130_fd_sc_hd__buf_1
xpinbuffer5 pin5 0 0 vlogic vlogic vtrim5 sky130_fd_sc_hd__buf_1
xpinbuffer4 pin4 0 0 vlogic vlogic vtrim4 sky130_fd_sc_hd__buf_1
xpinbuffer3 pin3 0 0 vlogic vlogic vtrim3 sky130_fd_sc_hd__buf_1
xpinbuffer2 pin2 0 0 vlogic vlogic vtrim2 sky130_fd_sc_hd__buf_1
xpinbuffer1 pin1 0 0 vlogic vlogic vtrim1 sky130_fd_sc_hd__buf_1
xpinbuffer0 pin0 0 0 vlogic vlogic vtrim0 sky130_fd_sc_hd__buf_1

* SAR logic through Verilator, first node of each list is the top bit
abridgein [vtrim5 vtrim4 vtrim3 vtrim2 vtrim1 vtrim0 cmp reset_n clock] [vtrim5_d vtrim4_d vtrim3_d vtrim2_d vtrim1_d vtrim0_d cmp_d reset_d clock_d] tologic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2}
asar [vtrim5_d vtrim4_d vtrim3_d vtrim2_d vtrim1_d vtrim0_d cmp_d reset_d clock_d] [vs5_d vs4_d vs3_d vs2_d vs1_d vs0_d done_d cal_d t5_d t4_d t3_d t2_d t1_d t0_d] sar
.model sar d_cosim simulation="$ROOT/build/cosim/iglrefcal_sar_cosim.so"
abridgeout [vs5_d vs4_d vs3_d vs2_d vs1_d vs0_d done_d cal_d t5_d t4_d t3_d t2_d t1_d t0_d] [vs5_raw vs4_raw vs3_raw vs2_raw vs1_raw vs0_raw done_raw cal_raw t5_raw t4_raw t3_raw t2_raw t1_raw t0_raw] fromlogic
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

* Macro with its rated load
xdut vdd 0 vref cal t5 t4 t3 t2 t1 t0 cmp vs5 vs4 vs3 vs2 vs1 vs0 0 iglrefcal_analog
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
.csparam changed={change}

.control
save v(vref) v(xdut.vcore) v(xdut.fb) v(done) i(vsupply) v(cal) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
save v(vs5) v(vs4) v(vs3) v(vs2) v(vs1) v(vs0)
if const.logging > 0
  save v(clock) v(xdut.cmpin) v(cmp) v(xdut.dacp) v(xdut.xamp.ccr) v(xdut.xamp.ccs)
  save @m.xdut.xamp.xmccn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xamp.xmccp.msky130_fd_pr__pfet_01v8_lvt[id]
end
run
let select = 32*(v(vs5) gt const.half) + 16*(v(vs4) gt const.half) + 8*(v(vs3) gt const.half) + 4*(v(vs2) gt const.half) + 2*(v(vs1) gt const.half) + (v(vs0) gt const.half)
wrdata startup.txt v(vref) v(xdut.vcore) v(xdut.fb) v(done) i(vsupply) select

* Write the search signals of a logged run
if const.logging > 0
  let switch_n = @m.xdut.xamp.xmccn.msky130_fd_pr__nfet_01v8[id]
  let switch_p = @m.xdut.xamp.xmccp.msky130_fd_pr__pfet_01v8_lvt[id]
  wrdata startup_log.txt v(clock) v(cal) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(xdut.cmpin) v(cmp) v(vref) v(xdut.dacp) v(xdut.xamp.ccr) v(xdut.xamp.ccs) switch_n switch_p
end

* Mark the end of the wait and the code that was found
meas tran cal_rise when v(cal)=$&const.half rise=1
echo $&cal_rise > wait_end.txt
echo $&const.changed > change.txt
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
