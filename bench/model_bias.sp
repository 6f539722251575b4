* model_bias: vag, vagq, the DAC references and the loop bias copies of bias_dist
* bench/model.py puts the header, the cells and the parameters ib_ref, ib_low, ib_high, ib_step (A)
* and noise_runs (0 or 1) ahead of the deck.
.csparam noise_runs={noise_runs}
.csparam ib_low={ib_low}
.csparam ib_high={ib_high}
.csparam ib_step={ib_step}
vsupply vdd 0 {vdd}

* REFERENCE, AS ON THE BENCH
iref vdd ref 1u
rref ref 0 10meg noisy=0
cref ref 0 1p

xbias vdd 0 ref ibdac iref_rx iref_ofs iba ibb vag vagq bias_dist
* The op after the sweep starts afresh, and without a nodeset at the divider tap it found vag dead at -20 C.
.nodeset v(vag)={10/23*vdd} v(vagq)={10/23*vdd}

* RX DAC
* The DAC's current into ibdac is an ideal sink here, swept over the code range.
idac ibdac 0 dc {ib_ref} ac 0

* DAC REFERENCES
* Held at 1 V, near the DACs' reference diodes. The cascoded outputs do not see the level, and the DACs
* themselves would triple the run time.
vsrx iref_rx held 0
vsofs iref_ofs held 0
vheld held 0 1

* LOOP BIAS LOADS
* Conveyors with their ports held at the analog ground, each Ib read through a sense source.
vports ports 0 {10/23*vdd}
vsa iba ia 0
xla vdd 0 ia ports ports ports mpa mna cccii
vsb ibb ib 0
xlb vdd 0 ib ports ports ports mpb mnb cccii

* VAG AND VAGQ IMPEDANCE PROBES
ivag 0 vag dc 0 ac 1
ivagq 0 vagq dc 0 ac 0

.control
* The sweep starts at its top, where Newton finds the live operating point at every corner. From the bottom
* it missed at -20 C, and the transient-op fallback left vag dead.
dc idac $&ib_high $&ib_low -$&ib_step
write bias_dc.raw
op
write bias_op.raw v(vag) v(vagq)
ac lin 3 1k 50k
write bias_ac.raw v(vag)
alter ivag acmag=0
alter ivagq acmag=1
ac lin 3 1k 50k
write bias_acq.raw v(vagq) v(vag)
alter ivagq acmag=0
alter ivag acmag=1
if noise_runs > 0
  noise v(vag) ivag dec 5 1 300k
  setplot previous
  write bias_noise_vag.raw onoise_spectrum
  noise v(vagq) ivag dec 5 1 300k
  setplot previous
  write bias_noise_vagq.raw onoise_spectrum
end
quit
.endc
.end
