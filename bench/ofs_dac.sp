* ofs_dac: output current against sign and magnitude, LSB, DNL and zero
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/ofs_dac.spice
.param vdd=3.3

vdd vdd 0 {vdd}
xdut vdd 0 iref out s0m s1m s2m s3m s4m s5m ofs_dac

* REFERENCE
* The bias distributor's cascoded output, about 1 GOhm and 0.1 pF.
iref vdd iref 125n
rref iref 0 1g
cref iref 0 0.1p

* OUT HELD AT VDD/2
* i(vsout) is the current that leaves the cell into the node.
vsout out outh 0
vout outh 0 {vdd/2}

* CODE PINS
vs0 s0 0 0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
vs5 s5 0 0
rs0 s0 s0m 1k
rs1 s1 s1m 1k
rs2 s2 s2m 1k
rs3 s3 s3m 1k
rs4 s4 s4m 1k
rs5 s5 s5m 1k

.control
op
let supply = v(vdd)
set supply = "$&supply"
destroy

* Codes 0 to 31 sink (s5 low), 32 to 63 source. Results go to the constant plot.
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
  alter vs0 dc = $&level0
  alter vs1 dc = $&level1
  alter vs2 dc = $&level2
  alter vs3 dc = $&level3
  alter vs4 dc = $&level4
  alter vs5 dc = $&level5
  op
  let icode[code] = i(vsout)
  destroy
  let code = code + 1
end
setplot const

* FIGURES
* Each sign is judged against its own end-point step, since the two go through different mirrors.
let sink = -icode[0,31]
let source = icode[32,63]
let sink_unit = (sink[31] - sink[0])/31
let source_unit = (source[31] - source[0])/31
let sink_dnl = abs((sink[1,31] - sink[0,30])/sink_unit - 1)
let source_dnl = abs((source[1,31] - source[0,30])/source_unit - 1)
let lsb = 1e9*(sink_unit + source_unit)/2
let dnl_max = max(vecmax(sink_dnl), vecmax(source_dnl))
let zero = 1e9*max(abs(icode[0]), abs(icode[32]))
let full_pos = 1e9*icode[63]
let full_neg = 1e9*icode[31]
echo "ofs_lsb_na = $&lsb"
echo "ofs_dnl_max_lsb = $&dnl_max"
echo "ofs_zero_na = $&zero"
echo "ofs_full_pos_na = $&full_pos"
echo "ofs_full_neg_na = $&full_neg"
.endc
.end
