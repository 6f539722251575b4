* model_conveyor: conveyors A and B and the output copy inside the core, against the loop bias
* bench/model.py puts the header, the cells and these parameters ahead of the deck:
* vag_level vagq_level n_low n_high (V), ib1 ib2 ib3 ib4 ib_ref (A), gain_codes (0 or 1)
.csparam gain_codes={gain_codes}
.csparam supply={vdd}
.csparam n_low={n_low}
.csparam n_high={n_high}

.option rshunt=1e12
vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}

* N and M are held at their levels in the filter. vvag holds X of B and reads its current, vvagq
* reads the current that Y of A puts into the quiet tap.
vvag vag 0 {vag_level}
vvagq vagq 0 {vagq_level}
vn n 0 dc {vagq_level} ac 1
vm m 0 dc {vag_level} ac 0
vout iout mid 0

* LOOP BIAS
* The current that bias_dist gives, at ib1 to ib4 and ib_ref for vstep 0 to 4, so that one DC sweep
* visits every point. A shunt resistor would take a share of it, so each source has a capacitor alone.
vstep step 0 0
bbias bias 0 v={ib1} + ({ib2} - {ib1})*(v(step) > 0.5) + ({ib3} - {ib2})*(v(step) > 1.5)
+ + ({ib4} - {ib3})*(v(step) > 2.5) + ({ib_ref} - {ib4})*(v(step) > 3.5)
biba vdd iba i=v(bias)
ciba iba 0 0.1p
bibb vdd ibb i=v(bias)
cibb ibb 0 0.1p

* GAIN CODE PINS
vg0 g0_drive 0 0
vg1 g1_drive 0 0
vg2 g2_drive 0 0
vg3 g3_drive 0 {vdd}
rg0 g0_drive g0 1k
rg1 g1_drive g1 1k
rg2 g2_drive g2 1k
rg3 g3_drive g3 1k

xdut vdd 0 iba ibb vag vagq n m iout g0 g1 g2 g3 core

.control
* HELD DC CURRENTS AT EVERY POINT, GAIN CODE 8
dc vstep 0 3 1
write conveyor_dc.raw
setplot const

* LOOP BIAS POINTS, GAIN CODE 8
* The A run drives N and the B run drives M.
let point = 0
while point < 4
  alter vstep dc=$&point
  set tag = "$&point"
  alter vn acmag=1
  alter vm acmag=0
  ac lin 3 1k 50k
  write conveyor_a{$tag}.raw i(vn) i(vm) i(vout) i(vvag) i(vvagq)
  setplot const
  alter vn acmag=0
  alter vm acmag=1
  ac lin 3 1k 50k
  write conveyor_b{$tag}.raw i(vn) i(vm) i(vout) i(vvag) i(vvagq)
  setplot const
  let point = point + 1
end

* GAIN CODES AT IB_REF
* Each code is a DC sweep of N by 2 mV: the mean gives the DC currents, the slope the copy ratio.
if gain_codes > 0
  alter vstep dc=4
  foreach code 0 1 2 4 8 15
    let level0 = supply*($code - 2*floor($code/2))
    let level1 = supply*(floor($code/2) - 2*floor($code/4))
    let level2 = supply*(floor($code/4) - 2*floor($code/8))
    let level3 = supply*(floor($code/8) - 2*floor($code/16))
    alter vg0 dc=$&level0
    alter vg1 dc=$&level1
    alter vg2 dc=$&level2
    alter vg3 dc=$&level3
    dc vn $&n_low $&n_high 2m
    write conveyor_gain{$code}.raw i(vn) i(vm) i(vout)
    setplot const
  end
end
quit
.endc
.end
