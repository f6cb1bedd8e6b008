* iglrefcal power-up, calibration and settled output

.param vdd=1.8 vtrim=32 vtrim_new=40 ramp=10u release=12.01u inject=0 search_log=0
.param change={ramp+140.3u}
.param sleep={change+19.92u} wake={sleep+20u}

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

* Power-down pulse after the new code has settled
* PD rises between two clock edges, so CAL_DONE can only fall through the asynchronous sleep flop.
vpd pdsource 0 pwl(0 0 {sleep} 0 {sleep+5n} {vdd} {wake} {vdd} {wake+5n} 0)
rpd pdsource pdpin 50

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

* SAR logic, buffered pins to buffered outputs
.include sar_logic.spice

* Macro with its rated load
xdut vdd 0 vref cal t5 t4 t3 t2 t1 t0 cmp vs5 vs4 vs3 vs2 vs1 vs0 sleep iglrefcal_analog
cload vref 0 10p
rload vref 0 100k
cdone done 0 5f

* Offset source for the logged calibration runs, off by default
* A differential current into the first-stage drains moves the input offset by about 0.03 mV per nA.
iinject xdut.dacp xdut.dacn {inject}

.include ../netlist/iglrefcal_analog.spice

.tran 20n {wake+55u} 0 50n
.csparam half={vdd/2}
.csparam logging={search_log}
.csparam changed={change}
.csparam asleep={sleep}
.csparam awake={wake}

.control
save v(vref) v(xdut.vcore) v(xdut.fb) v(done) i(vsupply) v(cal) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
save v(vs5) v(vs4) v(vs3) v(vs2) v(vs1) v(vs0) v(pd)
if const.logging > 0
  save v(clock) v(xdut.cmpin) v(cmp) v(xdut.dacp) v(xdut.xamp.ccr) v(xdut.xamp.ccs)
  save @m.xdut.xamp.xmccn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xamp.xmccp.msky130_fd_pr__pfet_01v8_lvt[id]
end
run
let select = 32*(v(vs5) gt const.half) + 16*(v(vs4) gt const.half) + 8*(v(vs3) gt const.half) + 4*(v(vs2) gt const.half) + 2*(v(vs1) gt const.half) + (v(vs0) gt const.half)
let code = 32*(v(t5) gt const.half) + 16*(v(t4) gt const.half) + 8*(v(t3) gt const.half) + 4*(v(t2) gt const.half) + 2*(v(t1) gt const.half) + (v(t0) gt const.half)
wrdata startup.txt v(vref) v(xdut.vcore) v(xdut.fb) v(done) i(vsupply) select v(cal) code v(pd)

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
echo $&const.asleep $&const.awake > powerdown.txt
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
