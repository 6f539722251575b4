* gain_mirror: the 16 gain codes copied from one conveyor's X current
* Typed out by bench/gain_mirror_deck.py.
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../build/cccii.spice
.include ../build/gain_mirror.spice
.param vdd=3.3
.param vag={0.435*vdd}

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vagnd agnd 0 {vag}
vd xref agnd 0
vx x xref 0
ib vdd ib 0.5u
rib ib 0 1g
cib ib 0 0.1p
xconv vdd 0 ib agnd x agnd mp mn cccii

* One copy per code, its pins tied through 1 kOhm, each output held at vdd/2.
vhigh high 0 {vdd}
vlow low 0 0
rg0_0 g0_0 low 1k
rg0_1 g0_1 low 1k
rg0_2 g0_2 low 1k
rg0_3 g0_3 low 1k
vo0 out0 mid 0
xcopy0 vdd 0 mp mn out0 g0_0 g0_1 g0_2 g0_3 gain_mirror
rg1_0 g1_0 high 1k
rg1_1 g1_1 low 1k
rg1_2 g1_2 low 1k
rg1_3 g1_3 low 1k
vo1 out1 mid 0
xcopy1 vdd 0 mp mn out1 g1_0 g1_1 g1_2 g1_3 gain_mirror
rg2_0 g2_0 low 1k
rg2_1 g2_1 high 1k
rg2_2 g2_2 low 1k
rg2_3 g2_3 low 1k
vo2 out2 mid 0
xcopy2 vdd 0 mp mn out2 g2_0 g2_1 g2_2 g2_3 gain_mirror
rg3_0 g3_0 high 1k
rg3_1 g3_1 high 1k
rg3_2 g3_2 low 1k
rg3_3 g3_3 low 1k
vo3 out3 mid 0
xcopy3 vdd 0 mp mn out3 g3_0 g3_1 g3_2 g3_3 gain_mirror
rg4_0 g4_0 low 1k
rg4_1 g4_1 low 1k
rg4_2 g4_2 high 1k
rg4_3 g4_3 low 1k
vo4 out4 mid 0
xcopy4 vdd 0 mp mn out4 g4_0 g4_1 g4_2 g4_3 gain_mirror
rg5_0 g5_0 high 1k
rg5_1 g5_1 low 1k
rg5_2 g5_2 high 1k
rg5_3 g5_3 low 1k
vo5 out5 mid 0
xcopy5 vdd 0 mp mn out5 g5_0 g5_1 g5_2 g5_3 gain_mirror
rg6_0 g6_0 low 1k
rg6_1 g6_1 high 1k
rg6_2 g6_2 high 1k
rg6_3 g6_3 low 1k
vo6 out6 mid 0
xcopy6 vdd 0 mp mn out6 g6_0 g6_1 g6_2 g6_3 gain_mirror
rg7_0 g7_0 high 1k
rg7_1 g7_1 high 1k
rg7_2 g7_2 high 1k
rg7_3 g7_3 low 1k
vo7 out7 mid 0
xcopy7 vdd 0 mp mn out7 g7_0 g7_1 g7_2 g7_3 gain_mirror
rg8_0 g8_0 low 1k
rg8_1 g8_1 low 1k
rg8_2 g8_2 low 1k
rg8_3 g8_3 high 1k
vo8 out8 mid 0
xcopy8 vdd 0 mp mn out8 g8_0 g8_1 g8_2 g8_3 gain_mirror
rg9_0 g9_0 high 1k
rg9_1 g9_1 low 1k
rg9_2 g9_2 low 1k
rg9_3 g9_3 high 1k
vo9 out9 mid 0
xcopy9 vdd 0 mp mn out9 g9_0 g9_1 g9_2 g9_3 gain_mirror
rg10_0 g10_0 low 1k
rg10_1 g10_1 high 1k
rg10_2 g10_2 low 1k
rg10_3 g10_3 high 1k
vo10 out10 mid 0
xcopy10 vdd 0 mp mn out10 g10_0 g10_1 g10_2 g10_3 gain_mirror
rg11_0 g11_0 high 1k
rg11_1 g11_1 high 1k
rg11_2 g11_2 low 1k
rg11_3 g11_3 high 1k
vo11 out11 mid 0
xcopy11 vdd 0 mp mn out11 g11_0 g11_1 g11_2 g11_3 gain_mirror
rg12_0 g12_0 low 1k
rg12_1 g12_1 low 1k
rg12_2 g12_2 high 1k
rg12_3 g12_3 high 1k
vo12 out12 mid 0
xcopy12 vdd 0 mp mn out12 g12_0 g12_1 g12_2 g12_3 gain_mirror
rg13_0 g13_0 high 1k
rg13_1 g13_1 low 1k
rg13_2 g13_2 high 1k
rg13_3 g13_3 high 1k
vo13 out13 mid 0
xcopy13 vdd 0 mp mn out13 g13_0 g13_1 g13_2 g13_3 gain_mirror
rg14_0 g14_0 low 1k
rg14_1 g14_1 high 1k
rg14_2 g14_2 high 1k
rg14_3 g14_3 high 1k
vo14 out14 mid 0
xcopy14 vdd 0 mp mn out14 g14_0 g14_1 g14_2 g14_3 gain_mirror
rg15_0 g15_0 high 1k
rg15_1 g15_1 high 1k
rg15_2 g15_2 high 1k
rg15_3 g15_3 high 1k
vo15 out15 mid 0
xcopy15 vdd 0 mp mn out15 g15_0 g15_1 g15_2 g15_3 gain_mirror

.control
dc vd -10m 10m 20m
let k = vector(16)
let k[0] = (i(vo0)[1] - i(vo0)[0])/(i(vx)[1] - i(vx)[0])
let k[1] = (i(vo1)[1] - i(vo1)[0])/(i(vx)[1] - i(vx)[0])
let k[2] = (i(vo2)[1] - i(vo2)[0])/(i(vx)[1] - i(vx)[0])
let k[3] = (i(vo3)[1] - i(vo3)[0])/(i(vx)[1] - i(vx)[0])
let k[4] = (i(vo4)[1] - i(vo4)[0])/(i(vx)[1] - i(vx)[0])
let k[5] = (i(vo5)[1] - i(vo5)[0])/(i(vx)[1] - i(vx)[0])
let k[6] = (i(vo6)[1] - i(vo6)[0])/(i(vx)[1] - i(vx)[0])
let k[7] = (i(vo7)[1] - i(vo7)[0])/(i(vx)[1] - i(vx)[0])
let k[8] = (i(vo8)[1] - i(vo8)[0])/(i(vx)[1] - i(vx)[0])
let k[9] = (i(vo9)[1] - i(vo9)[0])/(i(vx)[1] - i(vx)[0])
let k[10] = (i(vo10)[1] - i(vo10)[0])/(i(vx)[1] - i(vx)[0])
let k[11] = (i(vo11)[1] - i(vo11)[0])/(i(vx)[1] - i(vx)[0])
let k[12] = (i(vo12)[1] - i(vo12)[0])/(i(vx)[1] - i(vx)[0])
let k[13] = (i(vo13)[1] - i(vo13)[0])/(i(vx)[1] - i(vx)[0])
let k[14] = (i(vo14)[1] - i(vo14)[0])/(i(vx)[1] - i(vx)[0])
let k[15] = (i(vo15)[1] - i(vo15)[0])/(i(vx)[1] - i(vx)[0])
let steps = 100*(k[1,15] - k[0,14])/k[0,14]
let gain_k_low = k[0]
let gain_k_mid = k[8]
let gain_k_high = k[15]
let gain_step_min_pct = vecmin(steps)
let gain_step_max_pct = vecmax(steps)
print gain_k_low gain_k_mid gain_k_high gain_step_min_pct gain_step_max_pct
.endc
.end
