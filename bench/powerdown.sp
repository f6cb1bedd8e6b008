* iglrefcal power-down during a search, the current asleep, and the calibration after it

.param vdd=1.8 vtrim=32 ramp=10u release=12.01u
.param sleep={ramp+60.22u} wake={sleep+101u}

* Supplies of the macro and of the logic, both ramped together
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 10
vlogic logicsupply 0 pwl(0 0 {ramp} {vdd})
rlogic logicsupply vlogic 10

* Clock from 10 us with rising edges on whole microseconds
vclock clocksource 0 pulse(0 {vdd} 10u 5n 5n 495n 1u)
rclock clocksource clockpin 50
vreset resetsource 0 pwl(0 0 {release} 0 {release+5n} {vdd})
rreset resetsource resetpin 50

* PD from the middle of the search, held 101 us
* PD rises between two clock edges, with the third trial bit under test.
vpd pdsource 0 pwl(0 0 {sleep} 0 {sleep+5n} {vdd} {wake} {vdd} {wake+5n} 0)
rpd pdsource pdpin 50

* VTRIM pins at code {vtrim}
vpin5 pinsource5 0 pwl(0 0 {ramp} {vdd*(floor(vtrim/32)-2*floor(vtrim/64))})
vpin4 pinsource4 0 pwl(0 0 {ramp} {vdd*(floor(vtrim/16)-2*floor(vtrim/32))})
vpin3 pinsource3 0 pwl(0 0 {ramp} {vdd*(floor(vtrim/8)-2*floor(vtrim/16))})
vpin2 pinsource2 0 pwl(0 0 {ramp} {vdd*(floor(vtrim/4)-2*floor(vtrim/8))})
vpin1 pinsource1 0 pwl(0 0 {ramp} {vdd*(floor(vtrim/2)-2*floor(vtrim/4))})
vpin0 pinsource0 0 pwl(0 0 {ramp} {vdd*(vtrim-2*floor(vtrim/2))})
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

.include ../netlist/iglrefcal_analog.spice

* A whole calibration follows the wake, so the run ends 100 us after it
.tran 20n {wake+100u} 0 50n
.csparam half={vdd/2}
.csparam asleep={sleep}
.csparam awake={wake}

.control
save v(vref) v(xdut.vcore) v(xdut.fb) v(done) i(vsupply) v(cal) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(pd) v(sleep)
run
let code = 32*(v(t5) gt const.half) + 16*(v(t4) gt const.half) + 8*(v(t3) gt const.half) + 4*(v(t2) gt const.half) + 2*(v(t1) gt const.half) + (v(t0) gt const.half)
wrdata powerdown.txt v(vref) v(xdut.vcore) v(xdut.fb) v(done) i(vsupply) v(cal) code v(pd) v(sleep)
echo $&const.asleep $&const.awake > powerdown_times.txt
.endc
.end
