* iglrefcal comparator noise

.param vdd=1.8 vtrim=32 calstate=0 servo=1u
.options sparse

vsupply supply 0 {vdd}
rsupply supply vdd 10

* Blocks as in the analog top
xcore vdd 0 vcore iptat iztc_amp iztc_dac 0 vdd iglrefcal_core
xamp vdd 0 vcore fb vref cmpin cal cal_b iptat iztc_amp dacp dacn 0 vdd iglrefcal_amp
xdac vdd 0 iztc_dac cal cal_b t5 t4 t3 t2 t1 t0 tb5 tb4 tb3 tb2 tb1 tb0 dacp dacn iglrefcal_dac
xdivider vref fb 0 vs5 vs4 vs3 vs2 vs1 vs0 vsb5 vsb4 vsb3 vsb2 vsb1 vsb0 iglrefcal_divider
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

* Mode and mid-scale code
vcal calsource 0 {vdd*calstate}
rcal calsource cal 1k
rt5 t5 vdd 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k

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

* Differential current into the first-stage drains, the input of the noise analysis
iinject dacn dacp dc 0 ac 0

* Inverter with its input on its output, which sits at its trip point
xtrip trip 0 0 vdd vdd trip sky130_fd_sc_hd__inv_1

* DC servo that holds CMPIN at the trip point in calibration
* Its integrator puts the servo's crossover near 10 uHz, so the comparator is open loop at 1 Hz and above.
gerror 0 servo cmpin trip 1u
cservo servo 0 1
rservo servo 0 1e9 noisy=0
ginject dacn dacp servo 0 {servo*calstate}
* Start the servo near balance, because its DC gain of 100 dB otherwise leads the operating point astray at slow
.nodeset v(trip)={vdd/2} v(cmpin)={vdd/2} v(servo)=0

* Kit resistor alone, fed by a current, for its thermal noise
xrcheck rcheck 0 0 sky130_fd_pr__res_high_po w=0.69 l=72
icheck 0 rcheck dc 0 ac 1
btemp kelvin 0 v = temper + 273.15
rtemp kelvin 0 1meg noisy=0

.control
save v(fb) v(vcore) v(cmpin) v(trip) v(rcheck) v(kelvin)

* Input shift per injected current, closed loop
alter @iinject[acmag] = 1
ac dec 10 1 10
let shift = v(fb) - v(vcore)
wrdata noise_referral.txt shift

* Calibration state with CMPIN held at the trip point
alterparam calstate = 1
reset
op
let held = v(cmpin) - v(trip)
let trip = v(trip)
let kelvin = v(kelvin)
echo $&held > noise_held.txt
echo $&trip > noise_trip.txt
echo $&kelvin > noise_kelvin.txt
noise v(cmpin) iinject dec 20 1 1g
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum inoise_spectrum

* Kit resistor
noise v(rcheck) icheck dec 1 10 1k
setplot noise3
wrdata noise_resistor.txt onoise_spectrum inoise_spectrum
.endc
.end
