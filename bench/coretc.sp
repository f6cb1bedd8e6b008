* iglrefcal core temperature coefficient

.param vdd=1.8

vsupply supply 0 {vdd}
rsupply supply vdd 10

xdut vdd 0 vcore iptat iztc_amp iztc_dac 0 vdd iglrefcal_core

* The buffer's bias diodes and the DAC's reference diodes load the core as in the macro
xbias_iptat iptat iptat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_iztc_amp iztc_amp iztc_amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_iztc_dac iztc_dac iztc_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 m=31 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VCORE sees only the buffer's input gates and its wire
cvcore vcore 0 12f

.include ../netlist/iglrefcal_core.spice

.dc temp -40 85 5

.control
save v(vcore)
run
meas dc vcore_max max v(vcore)
meas dc vcore_min min v(vcore)
meas dc vcore_mean avg v(vcore)
* Box method over the 125 C span, against the mean
let tc_ppm = (vcore_max - vcore_min) / (vcore_mean * 125) * 1e6
print tc_ppm
.endc
.end
