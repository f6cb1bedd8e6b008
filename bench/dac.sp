* iglrefcal trim DAC transfer

.param vdd=1.8 vtrim=32
.param b5=0 b4=0 b3=0 b2=0 b1=0 b0=0

vsupply supply 0 {vdd}
rsupply supply vdd 10

* Closed loop, half-size unit in its held position
xdut vdd 0 vref cal t5 t4 t3 t2 t1 t0 cmp vs5 vs4 vs3 vs2 vs1 vs0 0 iglrefcal_analog
rcal cal 0 1k
vt5 code5 0 {vdd*b5}
vt4 code4 0 {vdd*b4}
vt3 code3 0 {vdd*b3}
vt2 code2 0 {vdd*b2}
vt1 code1 0 {vdd*b1}
vt0 code0 0 {vdd*b0}
rt5 code5 t5 1k
rt4 code4 t4 1k
rt3 code3 t3 1k
rt2 code2 t2 1k
rt1 code1 t1 1k
rt0 code0 t0 1k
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

.control
save v(xdut.fb) v(xdut.vcore)
let codes = vector(64)
let offsets = vector(64)
let code = 0

* Step every code from an operating point of its own
while code < 64
  let bit5 = floor(code/32) - 2*floor(code/64)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alterparam b5 = $&bit5
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  op
  let offset = v(xdut.fb) - v(xdut.vcore)
  let const.codes[code] = code
  let const.offsets[code] = offset
  destroy
  let code = code + 1
end

setplot new
let code = const.codes
let offset = const.offsets
setscale code
wrdata dac.txt offset
.endc
.end
