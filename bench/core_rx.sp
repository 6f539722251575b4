* core: Rx of conveyors A and B on the extracted core

* SUPPLY AND BIAS
* Each Ib source has 1 GOhm and 0.1 pF, as a cascoded mirror output.
vdd vdd 0 {vdd}
iba vdd iba 0.5u
riba iba 0 1g
ciba iba 0 0.1p
ibb vdd ibb 0.5u
ribb ibb 0 1g
cibb ibb 0 0.1p

* LOOP NODES
* vagq, vag, m and n all sit at the analog ground. Steps of vdn move A's X
* (on n) against its Y (on vagq), and steps of vdg move B's X (on vag) against
* its Y (on m). i(vdn) also carries the output conductance of B's Z, so Rx_A
* reads slightly low.
vgnd agnd 0 {0.435*vdd}
vq vagq agnd 0
vdg vag agnd 0
vm m agnd 0
vdn n agnd 0

* OUTPUT AND CODE
* Code 8 (g3 high), output held at vdd/2.
vout iout half 0
vhalf half 0 {vdd/2}
rg0 g0 0 1k
rg1 g1 0 1k
rg2 g2 0 1k
rg3 g3 vdd 1k

xcore vdd 0 iba ibb vag vagq n m iout g0 g1 g2 g3 core

.control
dc vdn -10m 10m 20m
let rx_a_kohm = 20m/(i(vdn)[0] - i(vdn)[1])/1000
print rx_a_kohm
set rx_a = "$&rx_a_kohm"
dc vdg -10m 10m 20m
let rx_b_kohm = 20m/(i(vdg)[0] - i(vdg)[1])/1000
print rx_b_kohm
let rx_match_pct = 100*($rx_a/rx_b_kohm - 1)
print rx_match_pct
.endc
.end
