* iglrefcal temperature coefficient

.param vdd=1.8

vsupply supply 0 {vdd}
rsupply supply vdd 10

* Closed loop at mid-scale
xdut vdd 0 vref cal t5 t4 t3 t2 t1 t0 cmp iglrefcal_analog
rcal cal 0 1k
rt5 t5 vdd 1k
rt4 t4 0 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 t0 0 1k
ccmp cmp 0 2f

* Rated load
cload vref 0 10p
rload vref 0 100k

.include ../netlist/iglrefcal_analog.spice

.dc temp -40 85 5

.control
save v(vref) v(xdut.vcore)
run
wrdata tc.txt v(vref)
meas dc vcore_min min v(xdut.vcore)
meas dc vref_min min v(vref)
meas dc vref_max max v(vref)
.endc
.end
