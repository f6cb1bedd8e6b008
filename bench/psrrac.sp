* iglrefcal supply rejection over frequency

.param vdd=1.8

* Supply with its ripple, through the source impedance
vsupply supply 0 dc {vdd} ac 1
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

.ac dec 20 1 10meg

.control
save v(vref) v(supply)
run
wrdata psrrac.txt v(vref) v(supply)
.endc
.end
