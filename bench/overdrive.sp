* iglrefcal comparator recovery after an overdriven trial

.param vdd=1.8 vtrim=32 calstate=0 ilow=-20n ihigh=20n tsweep=200u
.param a5=1 a4=0 a3=0 a2=0 a1=0 a0=0 b5=1 b4=0 b3=0 b2=0 b1=0 b0=0

vsupply supply 0 {vdd}
rsupply supply vdd 10

* Macro with the code stepped from a to b at 1 us
xdut vdd 0 vref cal t5 t4 t3 t2 t1 t0 cmp vs5 vs4 vs3 vs2 vs1 vs0 0 iglrefcal_analog
vcal calsource 0 {vdd*calstate}
rcal calsource cal 1k
vt5 code5 0 pwl(0 {vdd*a5} 1u {vdd*a5} 1.005u {vdd*b5})
vt4 code4 0 pwl(0 {vdd*a4} 1u {vdd*a4} 1.005u {vdd*b4})
vt3 code3 0 pwl(0 {vdd*a3} 1u {vdd*a3} 1.005u {vdd*b3})
vt2 code2 0 pwl(0 {vdd*a2} 1u {vdd*a2} 1.005u {vdd*b2})
vt1 code1 0 pwl(0 {vdd*a1} 1u {vdd*a1} 1.005u {vdd*b1})
vt0 code0 0 pwl(0 {vdd*a0} 1u {vdd*a0} 1.005u {vdd*b0})
rt5 code5 t5 1k
rt4 code4 t4 1k
rt3 code3 t3 1k
rt2 code2 t2 1k
rt1 code1 t1 1k
rt0 code0 t0 1k
ccmp cmp 0 2f

* Differential current into the first-stage drains, to place the input exactly
vsweep sweep 0 pwl(0 {ilow} {tsweep} {ihigh})
rsweep sweep 0 1meg
binject xdut.dacp xdut.dacn i = v(sweep)

* Inverter alone, ramped slowly for its trip point
xtrip tripin 0 0 vdd vdd tripout sky130_fd_sc_hd__inv_1
vtrip tripin 0 pwl(0 0 200u {vdd})

* Rated load
cload vref 0 10p
rload vref 0 100k

* Trim select, VTRIM code {vtrim}
vselect5 select5 0 {vdd*(floor(vtrim/32)-2*floor(vtrim/64))}
vselect4 select4 0 {vdd*(floor(vtrim/16)-2*floor(vtrim/32))}
vselect3 select3 0 {vdd*(floor(vtrim/8)-2*floor(vtrim/16))}
vselect2 select2 0 {vdd*(floor(vtrim/4)-2*floor(vtrim/8))}
vselect1 select1 0 {vdd*(floor(vtrim/2)-2*floor(vtrim/4))}
vselect0 select0 0 {vdd*(vtrim-2*floor(vtrim/2))}
rselect5 select5 vs5 1k
rselect4 select4 vs4 1k
rselect3 select3 vs3 1k
rselect2 select2 vs2 1k
rselect1 select1 vs1 1k
rselect0 select0 vs0 1k

.include ../netlist/iglrefcal_analog.spice

.control
save v(vref) v(xdut.fb) v(xdut.vcore) v(tripin) v(tripout) v(sweep)
let trip = 0
let referred = 0
let balance = 0
let low = 0
let high = 0
let side = 0
let middle = 0
let level = 0

* Find the trip point and the input-referred shift per injected current, in closed loop at mid-scale
tran 0.2u 200u 0 0.2u
let gap = v(tripout) - v(tripin)
meas tran trip_time when gap=0
meas tran trip_v find v(tripin) at=trip_time
let shift = v(xdut.fb) - v(xdut.vcore)
meas tran shift_low find shift at=1u
meas tran shift_high find shift at=199u
let const.trip[0] = trip_v
let const.referred[0] = (shift_high - shift_low) / 39.6n

* Find the balance current at mid-scale in the calibration state
* Bisect it with single-point DC runs. A transient ramp from far off balance lags by some
* nanoamperes, which is a large part of a 0.1 mV trial at some corners.
alterparam calstate = 1
reset
let const.low[0] = -1u
let const.high[0] = 1u
dc vsweep $&const.low $&const.low 1
let const.side[0] = v(vref) gt const.trip
dc vsweep $&const.high $&const.high 1
if (v(vref) gt const.trip) eq const.side
  echo "the output does not cross the trip point between -1 and 1 uA"
  quit 1
end
while const.high - const.low > 0.05n
  let const.middle[0] = (const.low + const.high) / 2
  dc vsweep $&const.middle $&const.middle 1
  if (v(vref) gt const.trip) eq const.side
    let const.low[0] = const.middle
  else
    let const.high[0] = const.middle
  end
end
let const.balance[0] = (const.low + const.high) / 2
let balance_current = const.balance
print balance_current

* Trial of -0.1 mV after a trial 7 codes (about 4 mV) above
let const.level[0] = const.balance - 0.1m / const.referred
alterparam ilow = $&const.level
alterparam ihigh = $&const.level
alterparam a2 = 1
alterparam a1 = 1
alterparam a0 = 1
reset
tran 2n 5u 0 5n
let out = v(vref)
wrdata overdrive_fall.txt out

* Trial of +0.1 mV after a trial 7 codes below
let const.level[0] = const.balance + 0.1m / const.referred
alterparam ilow = $&const.level
alterparam ihigh = $&const.level
alterparam a5 = 0
alterparam a4 = 1
alterparam a3 = 1
alterparam a2 = 0
alterparam a1 = 0
alterparam a0 = 1
reset
tran 2n 5u 0 5n
let out = v(vref)
wrdata overdrive_rise.txt out
echo $&const.trip > trip.txt
.endc
.end
