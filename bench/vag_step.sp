* bias_dist: vag response to load current steps, and vag output impedance
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/bias_dist.spice
.include ../build/cccii.spice
.param vdd=3.3
.option method=gear reltol=1e-5

vdd vdd 0 {vdd}
xdut vdd 0 iref ibdac iref_rx iref_ofs iba ibb vag vagq bias_dist

* REFERENCE
iref vdd iref 1u
rref iref 0 10meg
cref iref 0 1p

* RX DAC LOOP BIAS SINK
idac ibdac 0 0.35u

* TRIM DAC AND CONVEYOR IB DIODES
xnrx iref_rx iref_rx 0 0 sg13_hv_nmos w=1u l=10u
xnofs iref_ofs iref_ofs 0 0 sg13_hv_nmos w=1u l=10u
xna iba iba 0 0 sg13_hv_nmos w=2u l=5u
xnb ibb ibb 0 0 sg13_hv_nmos w=2u l=5u

* CONVEYOR B AS IN THE FILTER
* X on vag, Y held at the analog ground in place of node m, Z into a held node in place of n, and
* Ib at its trimmed 0.35 uA from a cascoded mirror output.
ibconv vdd ibconv 0.35u
ribconv ibconv 0 1g
cibconv ibconv 0 0.1p
vyfix yfix 0 {0.435*vdd}
eyconv yconv yfix vag yfix 0
vzconv zconv 0 {vdd/2}
xconv vdd 0 ibconv yconv vag zconv mpconv mnconv cccii
cwire vag 0 0.2p

* LOAD STEP, 10 ns EDGES
istep 0 vag dc 0 ac 1 pwl(0 0 10u 0 10.01u 1u 30u 1u 30.01u 0)

.control
save v(vag)
tran 2n 50u 0 2n

* A current step into a node held by feedback gives a spike that decays to a
* tiny settled change, so each step is judged against its first excursion from
* the settled level: the overshoot is the later swing to the other side, and
* the settling band is 2% of that excursion. For a plain step response the
* first excursion is the change itself and both reduce to the usual figures.
let t = time
let v = v(vag)
let worst = 0
let settle = 0
foreach start 10u 30u
  let t0 = $start
  let t1 = t0 + 20u
  let win = (t ge t0) * (t le t1)
  let tail = (t ge t1 - 2u) * (t le t1)
  let vf = mean(v * tail) / mean(tail)
  let e = v - vf
  let emax = vecmax(e * win - (1 - win))
  let emin = vecmin(e * win + (1 - win))
  if emax ge -emin
    let first = emax
    let tpeak = vecmax(t * win * (e eq emax))
    let after = win * (t ge tpeak)
    let other = -vecmin(e * after + (1 - after))
  else
    let first = -emin
    let tpeak = vecmax(t * win * (e eq emin))
    let after = win * (t ge tpeak)
    let other = vecmax(e * after - (1 - after))
  end
  let pct = 100 * other / first
  if pct lt 0
    let pct = 0
  end
  if pct gt worst
    let worst = pct
  end
  let out = win * (abs(e) gt 0.02 * first)
  let tlast = (vecmax(t * out) - t0) * 1e6
  if tlast gt settle
    let settle = tlast
  end
end
echo "vag_overshoot_pct = $&worst"
echo "vag_settle_us = $&settle"

* For the AC run the conveyor's Y follows vag, so that its X port carries
* no current and the figure is the cell's output impedance with the
* conveyor's capacitance on it. Turning the conveyor's Ib off instead left
* ngspice without an operating point at slow_cold.
alter eyconv gain=1
ac dec 100 1k 1meg
meas ac zrout find vm(vag) at=50k
meas ac zmax max vm(vag) from=1k to=200k
echo "vag_rout_ohm = $&zrout"
echo "vag_rout_max_ohm = $&zmax"
.endc
.end
