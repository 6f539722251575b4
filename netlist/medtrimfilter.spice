* medtrimfilter top level: core, bias distributor, trim DACs and the integrating capacitors

.subckt medtrimfilter vdd vss iref iin iout r0 r1 r2 r3 r4 r5 g0 g1 g2 g3 s0 s1 s2 s3 s4 s5
xbias vdd vss iref ibdac iref_rx iref_ofs iba ibb vag vagq bias_dist
xrx vdd vss iref_rx ibdac r0 r1 r2 r3 r4 r5 rx_dac
xofs vdd vss iref_ofs iout s0 s1 s2 s3 s4 s5 ofs_dac
xcore vdd vss iba ibb vag vagq iin m iout g0 g1 g2 g3 core

* C1 = 4 C2 from identical 70.7u x 70.7u units (7.5 pF each, under the kit's 5625 um2 per MIM), so Q = 2
* rests on a unit count. C2 = 15 pF was sized from the simulated Rx of cccii at tt, 106 kOhm at 0.5 uA.
xc1a iin vss cap_cmim w=70.7u l=70.7u
xc1b iin vss cap_cmim w=70.7u l=70.7u
xc1c iin vss cap_cmim w=70.7u l=70.7u
xc1d iin vss cap_cmim w=70.7u l=70.7u
xc1e iin vss cap_cmim w=70.7u l=70.7u
xc1f iin vss cap_cmim w=70.7u l=70.7u
xc1g iin vss cap_cmim w=70.7u l=70.7u
xc1h iin vss cap_cmim w=70.7u l=70.7u
xc2a mc vss cap_cmim w=70.7u l=70.7u
xc2b mc vss cap_cmim w=70.7u l=70.7u

* The phase lag of the Z mirrors at 50 kHz, with the drawn core's wiring on mp and mn, raises Q to 2.46
* at tt. 23 kOhm in series with C2 puts a zero near 460 kHz that returns most of that phase. It sits
* a little past the value that centres Q, so that the gain trim has codes to spare at both ends.
xrz m mc vss rppd w=1u l=87u b=0
.ends medtrimfilter
