* rx_dac: loop bias against code, unit step, DNL, step range and ib compliance
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/rx_dac.spice
.param vdd=3.3

vdd vdd 0 {vdd}
xdut vdd 0 iref ibm r0m r1m r2m r3m r4m r5m rx_dac

* REFERENCE
* The bias distributor's cascoded output, about 1 GOhm and 0.1 pF.
iref vdd iref 125n
rref iref 0 1g
cref iref 0 0.1p

* IB PIN HELD AT VDD - 1 V
vsib ib ibm 0
vib ib 0 {vdd - 1}

* CODE PINS
vr0 r0 0 0
vr1 r1 0 0
vr2 r2 0 0
vr3 r3 0 0
vr4 r4 0 0
vr5 r5 0 0
rr0 r0 r0m 1k
rr1 r1 r1m 1k
rr2 r2 r2m 1k
rr3 r3 r3m 1k
rr4 r4 r4m 1k
rr5 r5 r5m 1k

.control
op
let supply = v(vdd)
set supply = "$&supply"
destroy

* The codes are stored in the constant plot, because every op makes a new plot.
setplot const
let icode = vector(64)
let code = 0
while code < 64
  let level0 = $supply*(code - 2*floor(code/2))
  let level1 = $supply*(floor(code/2) - 2*floor(code/4))
  let level2 = $supply*(floor(code/4) - 2*floor(code/8))
  let level3 = $supply*(floor(code/8) - 2*floor(code/16))
  let level4 = $supply*(floor(code/16) - 2*floor(code/32))
  let level5 = $supply*(floor(code/32) - 2*floor(code/64))
  alter vr0 dc = $&level0
  alter vr1 dc = $&level1
  alter vr2 dc = $&level2
  alter vr3 dc = $&level3
  alter vr4 dc = $&level4
  alter vr5 dc = $&level5
  op
  let icode[code] = i(vsib)
  destroy
  let code = code + 1
end
setplot const

* COMPLIANCE
* Codes 0 and 63, with ib from vdd - 1.2 V to vdd - 0.7 V in 0.1 V steps.
let drift = vector(2)
let side = 0
while side < 2
  let level = $supply*side
  alter vr0 dc = $&level
  alter vr1 dc = $&level
  alter vr2 dc = $&level
  alter vr3 dc = $&level
  alter vr4 dc = $&level
  alter vr5 dc = $&level
  let iheld = vector(6)
  let step = 0
  while step < 6
    let held = $supply - 1.2 + 0.1*step
    alter vib dc = $&held
    op
    let iheld[step] = i(vsib)
    destroy
    let step = step + 1
  end
  setplot const
  let drift[side] = 100*(vecmax(iheld) - vecmin(iheld))/icode[63*side]
  let side = side + 1
end

* FIGURES
let unit = (icode[63] - icode[0])/63
let steps = icode[1,63] - icode[0,62]
let dnl = abs(steps/unit - 1)
let rel = 100*steps/icode[0,62]
let nominal = icode[22]*1e9
let unit_na = unit*1e9
let zero_na = icode[0]*1e9
let full_na = icode[63]*1e9
let dnl_max = vecmax(dnl)
let step_min = vecmin(rel)
let step_max = vecmax(rel)
let range = icode[63]/icode[0]
let compliance = vecmax(drift)
echo "rx_ib_nom_na = $&nominal"
echo "rx_unit_na = $&unit_na"
echo "rx_ib_zero_na = $&zero_na"
echo "rx_ib_full_na = $&full_na"
echo "rx_dnl_max_lsb = $&dnl_max"
echo "rx_step_min_pct = $&step_min"
echo "rx_step_max_pct = $&step_max"
echo "rx_range_ratio = $&range"
echo "rx_compliance_pct = $&compliance"
.endc
.end
