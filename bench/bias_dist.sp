* bias_dist: DC levels, mirror ratios and supply current
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/bias_dist.spice
.param vdd=3.3
.csparam supply={vdd}
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vidd vdd vddc 0
xdut vddc 0 iref ibdac iref_rx iref_ofs iba ibb vag vagq bias_dist

* REFERENCE
iref vdd iref 1u
rref iref 0 10meg
cref iref 0 1p

* RX DAC LOOP BIAS SINK
vsdac ibdac ndac 0
idac ndac 0 0.5u

* TRIM DAC DIODES
vsrx iref_rx nrx 0
xnrx nrx nrx 0 0 sg13_hv_nmos w=1u l=10u
vsofs iref_ofs nofs 0
xnofs nofs nofs 0 0 sg13_hv_nmos w=1u l=10u

* CONVEYOR IB DIODES
vsa iba na 0
xna na na 0 0 sg13_hv_nmos w=2u l=5u
vsb ibb nb 0
xnb nb nb 0 0 sg13_hv_nmos w=2u l=5u

* CONVEYOR B X PORT AND CONVEYOR A Y INPUT
rx vag nx 130k
vx nx 0 {0.435*vdd}
cx vag 0 0.5p
iy vagq 0 3n

.control
tran 1u 400u
let t_end = 395u
meas tran vag_end find v(vag) at=395u
meas tran vagq_end find v(vagq) at=395u
meas tran i_dac find i(vsdac) at=395u
meas tran i_a find i(vsa) at=395u
meas tran i_b find i(vsb) at=395u
meas tran i_rx find i(vsrx) at=395u
meas tran i_ofs find i(vsofs) at=395u
meas tran i_vdd find i(vidd) at=395u
let offset = (vagq_end - vag_end)*1e3
let ratio_a = i_a/i_dac
let ratio_b = i_b/i_dac
let rx_na = i_rx*1e9
let ofs_na = i_ofs*1e9
let own = (i_vdd - i_dac - i_a - i_b - i_rx - i_ofs)*1e6
let ratio = vag_end/supply
echo "vag_v = $&vag_end"
echo "vag_ratio = $&ratio"
echo "vagq_offset_mv = $&offset"
echo "iba_ratio = $&ratio_a"
echo "ibb_ratio = $&ratio_b"
echo "iref_rx_na = $&rx_na"
echo "iref_ofs_na = $&ofs_na"
echo "idd_bias_ua = $&own"
.endc
.end
