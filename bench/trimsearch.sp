* iglrefcal offset code and absolute trim of one part at 27 C

.param vdd=1.8 vtrim=32
.param b5=1 b4=0 b3=0 b2=0 b1=0 b0=0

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

* Every operating point is a single-point DC sweep of temperature, so the part is
* trimmed at 27 C whatever the corner's temperature. The run keeps its mismatch
* sample across alterparam and reset.
.control
save v(vref) v(xdut.vcore) v(xdut.fb)
let dac_codes = vector(16) * 0
let dac_offsets = vector(16) * 0
let dac_count = 0
let trim_codes = vector(16) * 0
let trim_vrefs = vector(16) * 0
let trim_count = 0
let code = 0
let weight = 0
let trial = 0
let value = 0
let best = 0
let last = 0
let stop = 0
let bit5 = 0
let bit4 = 0
let bit3 = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0

* Search the offset code that nulls FB minus VCORE in closed loop at VTRIM 100000
let const.code[0] = 0
let const.weight[0] = 32
while const.weight > 0.5
  let const.trial[0] = const.code + const.weight
  let const.bit5[0] = floor(const.trial/32) - 2*floor(const.trial/64)
  let const.bit4[0] = floor(const.trial/16) - 2*floor(const.trial/32)
  let const.bit3[0] = floor(const.trial/8) - 2*floor(const.trial/16)
  let const.bit2[0] = floor(const.trial/4) - 2*floor(const.trial/8)
  let const.bit1[0] = floor(const.trial/2) - 2*floor(const.trial/4)
  let const.bit0[0] = const.trial - 2*floor(const.trial/2)
  alterparam b5 = $&const.bit5
  alterparam b4 = $&const.bit4
  alterparam b3 = $&const.bit3
  alterparam b2 = $&const.bit2
  alterparam b1 = $&const.bit1
  alterparam b0 = $&const.bit0
  reset
  dc temp 27 27 1
  let const.value[0] = v(xdut.fb) - v(xdut.vcore)
  let const.dac_codes[const.dac_count] = const.trial
  let const.dac_offsets[const.dac_count] = const.value
  let const.dac_count[0] = const.dac_count + 1
  if const.value le 0
    let const.code[0] = const.trial
  end
  let const.weight[0] = const.weight / 2
end

* Try the code below the boundary and the one above it, and keep the nearer
let const.best[0] = const.code
let const.value[0] = 1
let const.trial[0] = const.code
let const.stop[0] = const.code + 1 - (const.code ge 63)
while const.trial le const.stop
  let const.bit5[0] = floor(const.trial/32) - 2*floor(const.trial/64)
  let const.bit4[0] = floor(const.trial/16) - 2*floor(const.trial/32)
  let const.bit3[0] = floor(const.trial/8) - 2*floor(const.trial/16)
  let const.bit2[0] = floor(const.trial/4) - 2*floor(const.trial/8)
  let const.bit1[0] = floor(const.trial/2) - 2*floor(const.trial/4)
  let const.bit0[0] = const.trial - 2*floor(const.trial/2)
  alterparam b5 = $&const.bit5
  alterparam b4 = $&const.bit4
  alterparam b3 = $&const.bit3
  alterparam b2 = $&const.bit2
  alterparam b1 = $&const.bit1
  alterparam b0 = $&const.bit0
  reset
  dc temp 27 27 1
  let offset = v(xdut.fb) - v(xdut.vcore)
  let const.dac_codes[const.dac_count] = const.trial
  let const.dac_offsets[const.dac_count] = offset
  let const.dac_count[0] = const.dac_count + 1
  if abs(offset) lt const.value
    let const.value[0] = abs(offset)
    let const.best[0] = const.trial
  end
  let const.trial[0] = const.trial + 1
end

* Hold the offset code found
let const.bit5[0] = floor(const.best/32) - 2*floor(const.best/64)
let const.bit4[0] = floor(const.best/16) - 2*floor(const.best/32)
let const.bit3[0] = floor(const.best/8) - 2*floor(const.best/16)
let const.bit2[0] = floor(const.best/4) - 2*floor(const.best/8)
let const.bit1[0] = floor(const.best/2) - 2*floor(const.best/4)
let const.bit0[0] = const.best - 2*floor(const.best/2)
alterparam b5 = $&const.bit5
alterparam b4 = $&const.bit4
alterparam b3 = $&const.bit3
alterparam b2 = $&const.bit2
alterparam b1 = $&const.bit1
alterparam b0 = $&const.bit0
echo $&const.best > trimsearch_dac_code.txt

* Search the VTRIM code that puts VREF nearest 0.9 V, starting from 100000
let const.code[0] = 0
let const.weight[0] = 32
while const.weight > 0.5
  let const.trial[0] = const.code + const.weight
  alterparam vtrim = $&const.trial
  reset
  dc temp 27 27 1
  let const.value[0] = v(vref)
  let const.trim_codes[const.trim_count] = const.trial
  let const.trim_vrefs[const.trim_count] = const.value
  let const.trim_count[0] = const.trim_count + 1
  if const.value le 0.9
    let const.code[0] = const.trial
  end
  let const.weight[0] = const.weight / 2
end

* Try the code below 0.9 V and the one above it, and keep the nearer
let const.best[0] = const.code
let const.value[0] = 1
let const.trial[0] = const.code
let const.stop[0] = const.code + 1 - (const.code ge 63)
while const.trial le const.stop
  alterparam vtrim = $&const.trial
  reset
  dc temp 27 27 1
  let out = v(vref)
  let const.trim_codes[const.trim_count] = const.trial
  let const.trim_vrefs[const.trim_count] = out
  let const.trim_count[0] = const.trim_count + 1
  if abs(out - 0.9) lt const.value
    let const.value[0] = abs(out - 0.9)
    let const.best[0] = const.trial
  end
  let const.trial[0] = const.trial + 1
end
echo $&const.best > trimsearch_trim_code.txt

* Sweep the trimmed part over temperature
alterparam vtrim = $&const.best
reset
dc temp -40 85 5
wrdata trimsearch_tc.txt v(vref)

* Write every code that was tried
setplot new
let const.last[0] = const.dac_count - 1
let code = const.dac_codes[0,$&const.last]
let offset = const.dac_offsets[0,$&const.last]
setscale code
wrdata trimsearch_dac.txt offset
setplot new
let const.last[0] = const.trim_count - 1
let code = const.trim_codes[0,$&const.last]
let vref = const.trim_vrefs[0,$&const.last]
setscale code
wrdata trimsearch_trim.txt vref
.endc
.end
