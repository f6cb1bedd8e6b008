* iglrefcal supply rejection over frequency

.param vdd=1.8 vtrim=32

* Supply with its ripple, through the source impedance
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 10

* Closed loop at mid-scale
xdut vdd 0 vref cal t5 t4 t3 t2 t1 t0 cmp vs5 vs4 vs3 vs2 vs1 vs0 0 iglrefcal_analog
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

.ac dec 20 1 10meg

.control
save v(vref) v(supply)
run
wrdata psrrac.txt v(vref) v(supply)
.endc
.end
