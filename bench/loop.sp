* iglrefcal buffer loop gain and phase margin

.param vdd=1.8 vtrim=32 calstate=0 ilow=-20n ihigh=20n tsweep=200u

vsupply supply 0 {vdd}
rsupply supply vdd 10

* Blocks as in the analog top, with the loop broken at FB
xcore vdd 0 vcore iptat iztc_amp iztc_dac 0 vdd iglrefcal_core
xamp vdd 0 vcore fby vref cmpin cal cal_b iptat iztc_amp dacp dacn 0 vdd iglrefcal_amp
xdac vdd 0 iztc_dac cal cal_b t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 dacp dacn iglrefcal_dac
xdivider vref fbx 0 vs5 vs4 vs3 vs2 vs1 vs0 vsb5 vsb4 vsb3 vsb2 vsb1 vsb0 iglrefcal_divider
xread cmpin 0 0 vdd vdd cmp sky130_fd_sc_hd__inv_1
xcalb cal 0 0 vdd vdd cal_b sky130_fd_sc_hd__inv_1
xtb5 t5 0 0 vdd vdd tb5 sky130_fd_sc_hd__inv_1
xtb4 t4 0 0 vdd vdd tb4 sky130_fd_sc_hd__inv_1
xtb3 t3 0 0 vdd vdd tb3 sky130_fd_sc_hd__inv_1
xtb2 t2 0 0 vdd vdd tb2 sky130_fd_sc_hd__inv_1
xtb1 t1 0 0 vdd vdd tb1 sky130_fd_sc_hd__inv_1
xtb0 t0 0 0 vdd vdd tb0 sky130_fd_sc_hd__inv_1
xvsb5 vs5 0 0 vdd vdd vsb5 sky130_fd_sc_hd__inv_1
xvsb4 vs4 0 0 vdd vdd vsb4 sky130_fd_sc_hd__inv_1
xvsb3 vs3 0 0 vdd vdd vsb3 sky130_fd_sc_hd__inv_1
xvsb2 vs2 0 0 vdd vdd vsb2 sky130_fd_sc_hd__inv_1
xvsb1 vs1 0 0 vdd vdd vsb1 sky130_fd_sc_hd__inv_1
xvsb0 vs0 0 0 vdd vdd vsb0 sky130_fd_sc_hd__inv_1
ccmp cmp 0 2f

* Mid-scale code and the mode
vcal calsource 0 {vdd*calstate}
rcal calsource cal 1k
rt5 t5 vdd 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

* Stability probe: series voltage and shunt current injection
vprobe fby fbx dc 0 ac 0
iprobe 0 fby dc 0 ac 0

* Slow differential current ramp into the first-stage drains, like steering the DAC
vsweep sweep 0 pwl(0 {ilow} {tsweep} {ihigh})
rsweep sweep 0 1meg
binject dacp dacn i = v(sweep)

* Inverter alone, ramped slowly for its trip point
xtrip tripin 0 0 vdd vdd tripout sky130_fd_sc_hd__inv_1
vtrip tripin 0 pwl(0 0 200u {vdd})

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

* Rated load
cload vref 0 10p
rload vref 0 100k

.control
save v(fbx) v(fby) v(vref) i(vprobe) v(vcore) v(tripin) v(tripout) v(sweep)

* Inject a voltage, then a current, at the break
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1 100meg
let x = v(fbx)
let y = v(fby)
let ix = -i(vprobe)
let out = v(vref)
wrdata loop_voltage.txt x y ix out
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 100meg
let x = v(fbx)
let y = v(fby)
let ix = -i(vprobe)
let iy = ix + 1
wrdata loop_current.txt x y ix iy

* Ramp the inverter and the injected current in closed loop
* Slow transients stand in for DC sweeps, which need gmin stepping at every point here.
tran 0.2u 200u 0 0.2u
let gap = v(tripout) - v(tripin)
let ramp = v(tripin)
wrdata trip.txt gap ramp
let shift = v(fby) - v(vcore)
let injected = v(sweep)
wrdata inject_closed.txt shift injected

* Ramp the injected current in the calibration state
alterparam calstate = 1
alterparam ilow = -1u
alterparam ihigh = 1u
alterparam tsweep = 2m
reset
tran 0.5u 2m 0 0.5u
let out = v(vref)
let injected = v(sweep)
wrdata inject_cal.txt out injected
.endc
.csparam vddc={vdd}
.end
