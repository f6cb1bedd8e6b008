* iglrefcal core headroom

.param vdd=1.8 vtrim=32 ramp=10u hold=50u sweep=2m vstart={vdd} vstop={vdd}

* Supply ramp through the grid resistance, then held or swept
vsupply supply 0 pwl(0 0 {ramp} {vstart} {ramp+hold} {vstart} {ramp+hold+sweep} {vstop})
rsupply supply vdd 10

* Macro with its inputs static: closed loop at mid-scale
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

.csparam sweep_start={ramp+hold}

.control
save v(xdut.vcore) v(vdd)

* Operating point at the corner's supply, reached through a start-up
tran 100n 60u 0 100n
echo device vgs vth vds vdsat id > headroom_op.txt
foreach device xm1 xm2a xm2b xm2c xm2d xm2e xm2f xm2g xm2h xmc2 xmbn xmbps xm5 xmas xmao xmip xmqn xmz xmzs xoff_nbias xoff_ncas xoff_follower xoff_mirror
  set name = m.xdut.xcore.$device
  let vgs = @{$name}.msky130_fd_pr__nfet_01v8[vgs]
  let vth = @{$name}.msky130_fd_pr__nfet_01v8[vth]
  let vds = @{$name}.msky130_fd_pr__nfet_01v8[vds]
  let vdsat = @{$name}.msky130_fd_pr__nfet_01v8[vdsat]
  let id = @{$name}.msky130_fd_pr__nfet_01v8[id]
  echo $device nfet $&vgs $&vth $&vds $&vdsat $&id >> headroom_op.txt
end
foreach device xm6
  set name = m.xdut.xcore.$device
  let vgs = @{$name}.msky130_fd_pr__nfet_01v8_lvt[vgs]
  let vth = @{$name}.msky130_fd_pr__nfet_01v8_lvt[vth]
  let vds = @{$name}.msky130_fd_pr__nfet_01v8_lvt[vds]
  let vdsat = @{$name}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let id = @{$name}.msky130_fd_pr__nfet_01v8_lvt[id]
  echo $device nfet_lvt $&vgs $&vth $&vds $&vdsat $&id >> headroom_op.txt
end
foreach device xm4 xm3 xmc3 xmbns xm5s xmd xmsp xmsc xmc4 xmdp xmdc xmc5 xmap xmac xmq
  set name = m.xdut.xcore.$device
  let vgs = @{$name}.msky130_fd_pr__pfet_01v8_lvt[vgs]
  let vth = @{$name}.msky130_fd_pr__pfet_01v8_lvt[vth]
  let vds = @{$name}.msky130_fd_pr__pfet_01v8_lvt[vds]
  let vdsat = @{$name}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let id = @{$name}.msky130_fd_pr__pfet_01v8_lvt[id]
  echo $device pfet_lvt $&vgs $&vth $&vds $&vdsat $&id >> headroom_op.txt
end
foreach device xmbp xmqd xmkn xmkc xoff_pbias xoff_ctat xoff_pcas xoff_sense xoff_sgate
  set name = m.xdut.xcore.$device
  let vgs = @{$name}.msky130_fd_pr__pfet_01v8[vgs]
  let vth = @{$name}.msky130_fd_pr__pfet_01v8[vth]
  let vds = @{$name}.msky130_fd_pr__pfet_01v8[vds]
  let vdsat = @{$name}.msky130_fd_pr__pfet_01v8[vdsat]
  let id = @{$name}.msky130_fd_pr__pfet_01v8[id]
  echo $device pfet $&vgs $&vth $&vds $&vdsat $&id >> headroom_op.txt
end
let vcore_op = v(xdut.vcore)[length(v(xdut.vcore)) - 1]
echo $&vcore_op > headroom_vcore.txt
echo $&const.sweep_start > headroom_start.txt

* Supply swept up from 1.2 V, then down from 2.0 V
alterparam vstart = 1.2
alterparam vstop = 2.0
reset
tran 1u 2.06m 0 1u
wrdata headroom_up.txt v(vdd) v(xdut.vcore)
alterparam vstart = 2.0
alterparam vstop = 1.2
reset
tran 1u 2.06m 0 1u
wrdata headroom_down.txt v(vdd) v(xdut.vcore)
.endc
.end
