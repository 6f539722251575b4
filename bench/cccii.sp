* cccii: Rx against Ib, Ix against Vx - Vy symmetry at the trimmed Ib, Y headroom window at the top Rx code
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../build/cccii.spice
.param vdd=3.3
.param vag={0.435*vdd}
.csparam vag_level={vag}
.csparam supply={vdd}

* RX AND SYMMETRY
* Three conveyors at 0.175, 0.35 and 0.7 uA share Y on the analog ground and X on it plus vd.
* Each Ib source has 1 GOhm and 0.1 pF, as a cascoded mirror output.
vdd vdd 0 {vdd}
vagnd agnd 0 {vag}
vd xref agnd 0
ib1 vdd ib1 0.175u
rib1 ib1 0 1g
cib1 ib1 0 0.1p
ib2 vdd ib2 0.35u
rib2 ib2 0 1g
cib2 ib2 0 0.1p
ib3 vdd ib3 0.7u
rib3 ib3 0 1g
cib3 ib3 0 0.1p
vx1 x1 xref 0
vx2 x2 xref 0
vx3 x3 xref 0
xlow vdd 0 ib1 agnd x1 agnd mp1 mn1 cccii
xnom vdd 0 ib2 agnd x2 agnd mp2 mn2 cccii
xhigh vdd 0 ib3 agnd x3 agnd mp3 mn3 cccii

* SIDE CURRENTS OF THE NOMINAL CONVEYOR
* Copies of M7 and of the M8 pair from its mirror gates read the currents of M3 and M4 apart.
xsidep sidep mp2 vdd vdd sg13_hv_pmos w=6u l=5u ng=20
vsidep sidep agnd 0
xsidena sidemid mn2 0 0 sg13_hv_nmos w=6u l=5u ng=20
xsidenb siden mn2 sidemid 0 sg13_hv_nmos w=6u l=5u ng=20
vsiden agnd siden 0

* Y WINDOW
* Top Rx code current, X left open so that it follows Y.
ib4 vdd ib4 0.69u
rib4 ib4 0 1g
cib4 ib4 0 0.1p
vyw yw 0 {vag}
xwindow vdd 0 ib4 yw xw agnd mp4 mn4 cccii

* ONE MIM UNIT OF C1 AND C2
vcap cap 0 dc 0 ac 1
xunit cap 0 cap_cmim w=63.7u l=63.7u

.control
ac lin 1 50k 50k
let unit_farad = abs(imag(i(vcap)))/(2*pi*50k)
set unit_farad = "$&unit_farad"
print unit_farad

dc vd -2m 2m 4m
let rx_lo_kohm = 4m/(i(vx1)[0] - i(vx1)[1])/1000
let rx_kohm = 4m/(i(vx2)[0] - i(vx2)[1])/1000
let rx_hi_kohm = 4m/(i(vx3)[0] - i(vx3)[1])/1000
let rx_alpha = ln(rx_lo_kohm/rx_hi_kohm)/ln(4)
print rx_lo_kohm rx_kohm rx_hi_kohm rx_alpha

* The trim sets Rx to sqrt(kB)/(2 pi f0 sqrt(C1 C2)), with kB = 2 and C1, C2 six and three MIM units at
* the corner, so Ib is taken where the fitted Rx meets that value.
let rx_target_kohm = sqrt(2)/(2*pi*50k*sqrt(18)*$unit_farad)/1000
let ib_trim = 0.35u*(rx_kohm/rx_target_kohm)^(1/rx_alpha)
let rx_trim_kohm = rx_target_kohm
let ib_trim_ua = ib_trim*1e6
print rx_target_kohm ib_trim_ua
alter ib2 dc=$&ib_trim

* even part of Ix over its odd part at an X swing of 0.5 uA, the peak X current of each conveyor at the
* THD condition
let swing = rx_trim_kohm*0.5e-3
set swing = "$&swing"
dc vd -0.3 0.3 1m
let ix = -i(vx2)
let sminus = -$swing
meas dc iplus find ix at=$swing
meas dc iminus find ix at=$&sminus
meas dc izero find ix at=0
let sym_pct = 100*((iplus + iminus)/2 - izero)/((iplus - iminus)/2)
print sym_pct

* Class-AB headroom: the share of its quiescent current left in the weaker half at Ix = +-0.5 uA. A square
* law gives (1 - n Vx/Vov)^2, so a share of 0.25 or more keeps n Vx at Vov/2 or less.
let sidep = i(vsidep)
let siden = i(vsiden)
meas dc vd_plus when ix=0.5u
meas dc vd_minus when ix=-0.5u
meas dc p_plus find sidep at=$&vd_plus
meas dc p_minus find sidep at=$&vd_minus
meas dc n_plus find siden at=$&vd_plus
meas dc n_minus find siden at=$&vd_minus
meas dc p_quiet find sidep at=0
meas dc n_quiet find siden at=0
let ab_share = min(min(p_plus, p_minus)/p_quiet, min(n_plus, n_minus)/n_quiet)
print ab_share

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
