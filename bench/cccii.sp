* cccii: Rx against Ib, Ix against Vx - Vy symmetry, Y headroom window at the top Rx code
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../build/cccii.spice
.param vdd=3.3
.param vag={0.435*vdd}
.csparam vag_level={vag}
.csparam supply={vdd}

* RX AND SYMMETRY
* Three conveyors at 0.25, 0.5 and 1 uA share Y on the analog ground and X on it plus vd.
* Each Ib source has 1 GOhm and 0.1 pF, as a cascoded mirror output.
vdd vdd 0 {vdd}
vagnd agnd 0 {vag}
vd xref agnd 0
ib1 vdd ib1 0.25u
rib1 ib1 0 1g
cib1 ib1 0 0.1p
ib2 vdd ib2 0.5u
rib2 ib2 0 1g
cib2 ib2 0 0.1p
ib3 vdd ib3 1u
rib3 ib3 0 1g
cib3 ib3 0 0.1p
vx1 x1 xref 0
vx2 x2 xref 0
vx3 x3 xref 0
xlow vdd 0 ib1 agnd x1 agnd mp1 mn1 cccii
xnom vdd 0 ib2 agnd x2 agnd mp2 mn2 cccii
xhigh vdd 0 ib3 agnd x3 agnd mp3 mn3 cccii

* Y WINDOW
* Top Rx code current, X left open so that it follows Y.
ib4 vdd ib4 1u
rib4 ib4 0 1g
cib4 ib4 0 0.1p
vyw yw 0 {vag}
xwindow vdd 0 ib4 yw xw agnd mp4 mn4 cccii

.control
dc vd -2m 2m 4m
let rx_lo_kohm = 4m/(i(vx1)[0] - i(vx1)[1])/1000
let rx_kohm = 4m/(i(vx2)[0] - i(vx2)[1])/1000
let rx_hi_kohm = 4m/(i(vx3)[0] - i(vx3)[1])/1000
let rx_alpha = ln(rx_lo_kohm/rx_hi_kohm)/ln(4)
print rx_lo_kohm rx_kohm rx_hi_kohm rx_alpha

* even part of Ix over its odd part at the X swing of 1 uA
let swing = rx_kohm*1e-3
set swing = "$&swing"
dc vd -0.3 0.3 1m
let ix = -i(vx2)
let sminus = -$swing
meas dc iplus find ix at=$swing
meas dc iminus find ix at=$&sminus
meas dc izero find ix at=0
let sym_pct = 100*((iplus + iminus)/2 - izero)/((iplus - iminus)/2)
print sym_pct

let ytop = supply - 0.3
dc vyw 0.3 $&ytop 5m
let err = v(xw) - v(yw)
meas dc errzero find err at=$&vag_level
let deviation = err - errzero
meas dc ywin_lo when deviation=5m fall=1
meas dc ywin_hi when deviation=-5m fall=1
let y_room_low_mv = (vag_level - ywin_lo)*1000
let y_room_high_mv = (ywin_hi - vag_level)*1000
print y_room_low_mv y_room_high_mv
.endc
.end
