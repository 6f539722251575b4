* model_noise: short-circuit noise currents at the ports of conveyors A and B, the output copy and the offset DAC
* bench/model.py puts the header, the cells and these parameters ahead of the deck:
* vag_level vagq_level (V), ib_a ib_b iref_ofs (A), level_g0..level_g3 and level_s0..level_s5 (code pins, V)
vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}

* CONVEYOR A AND THE OUTPUT COPY
* Y, X and Z are held where the filter keeps them, so each sense source carries the port's noise current.
iba vdd iba {ib_a}
ciba iba 0 0.1p
vya ya 0 {vagq_level}
vxa xa 0 {vagq_level}
vza za 0 {vag_level}
xa vdd 0 iba ya xa za mpa mna cccii
vout out mid 0
xcopy vdd 0 mpa mna out g0 g1 g2 g3 gain_mirror
vg0 g0 0 {level_g0}
vg1 g1 0 {level_g1}
vg2 g2 0 {level_g2}
vg3 g3 0 {level_g3}

* CONVEYOR B
ibb vdd ibb {ib_b}
cibb ibb 0 0.1p
vyb yb 0 {vag_level}
vxb xb 0 {vag_level}
vzb zb 0 {vagq_level}
xb vdd 0 ibb yb xb zb mpb mnb cccii

* OFFSET DAC AT ITS CODE
iro vdd ro {iref_ofs}
cro ro 0 0.1p
vofs ofs mid 0
xofs vdd 0 ro ofs s0 s1 s2 s3 s4 s5 ofs_dac
vs0 s0 0 {level_s0}
vs1 s1 0 {level_s1}
vs2 s2 0 {level_s2}
vs3 s3 0 {level_s3}
vs4 s4 0 {level_s4}
vs5 s5 0 {level_s5}

* PORT CURRENTS AND THEIR PAIRWISE SUMS AS VOLTAGES (1 V/A)
* A's X, Z and Y and the output copy share devices, and so do B's Z and Y.
hxa pxa 0 vxa 1
hza pza 0 vza 1
hout pout 0 vout 1
hya pya 0 vya 1
hxz pxz 0 poly(2) vxa vza 0 1 1
hxo pxo 0 poly(2) vxa vout 0 1 1
hzo pzo 0 poly(2) vza vout 0 1 1
hxy pxy 0 poly(2) vxa vya 0 1 1
hzy pzy 0 poly(2) vza vya 0 1 1
hoy poy 0 poly(2) vout vya 0 1 1
hzb pzb 0 vzb 1
hyb pyb 0 vyb 1
hbb pbb 0 poly(2) vzb vyb 0 1 1
hofs pofs 0 vofs 1

* The noise input is a dummy source, since only the output densities are used.
inoise 0 dummy dc 0 ac 1
rdummy dummy 0 1 noisy=0

.control
foreach port xa za out ya xz xo zo xy zy oy zb yb bb ofs
  noise v(p$port) inoise dec 5 1 300k
  setplot previous
  write noise_{$port}.raw onoise_spectrum
end
quit
.endc
.end
