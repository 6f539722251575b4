* bias_dist: DC levels, mirror ratios, supply current and quiet-tap noise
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
idac ndac 0 0.35u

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
iy vagq 0 dc 3n ac 1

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
let block = i_vdd*1e6
echo "idd_bias_ua = $&own"
echo "idd_block_ua = $&block"

* QUIET-TAP NOISE AT THE FILTER OUTPUT
* Y of conveyor A reaches iout through Ix = -Vy/Rx * s^2/(s^2 + s w0/Q + w0^2), a high-pass at f0 with a
* peak of Q/Rx, because the loop holds Ix at zero at DC. The vagq spectrum is weighted by that transfer
* at f0 = 50 kHz, Q = 2 and Rx = 171 kOhm and integrated from 1 to 200 kHz.
noise v(vagq) iy dec 50 1k 200k
setplot noise1
let x = frequency/50k
let weight = x^4/((1 - x^2)^2 + (x/2)^2)/171k^2
let density = onoise_spectrum^2*weight
let count = length(frequency)
let upper = density[1,count-1]
let lower = density[0,count-2]
let step = frequency[1,count-1] - frequency[0,count-2]
let share = sqrt(mean((upper + lower)/2*step)*(count - 1))*1e9
echo "vagq_noise_na = $&share"
.endc
.end
