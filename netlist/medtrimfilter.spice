* medtrimfilter top level: core, bias distributor, trim DACs and the integrating capacitors

.subckt medtrimfilter vdd vss iref iin iout r0 r1 r2 r3 r4 r5 g0 g1 g2 g3 s0 s1 s2 s3 s4 s5
xbias vdd vss iref ibdac iref_rx iref_ofs iba ibb vag vagq bias_dist
xrx vdd vss iref_rx ibdac r0 r1 r2 r3 r4 r5 rx_dac
xofs vdd vss iref_ofs iout s0 s1 s2 s3 s4 s5 ofs_dac
xcore vdd vss iba ibb vag vagq iin m iout g0 g1 g2 g3 core

* With B's Z ratio kB = 2, Q = sqrt(kB C1/C2), so C1 = 2 C2 from identical 63.7u x 63.7u units (6.1 pF
* each) keeps Q = 2 on a unit count. C1 = Q/(2 pi f0 Rx) with Rx near 172 kOhm at the trimmed loop bias:
* 36.6 pF. A 63.8u unit reads 6.116 pF with its fringe at tt, nine of them 55.04 pF, over the 55 pF of C1 + C2.
xc1a iin vss cap_cmim w=63.7u l=63.7u
xc1b iin vss cap_cmim w=63.7u l=63.7u
xc1c iin vss cap_cmim w=63.7u l=63.7u
xc1d iin vss cap_cmim w=63.7u l=63.7u
xc1e iin vss cap_cmim w=63.7u l=63.7u
xc1f iin vss cap_cmim w=63.7u l=63.7u
xc2a mc vss cap_cmim w=63.7u l=63.7u
xc2b mc vss cap_cmim w=63.7u l=63.7u
xc2c mc vss cap_cmim w=63.7u l=63.7u

* The phase lag of the Z mirrors at 50 kHz raises Q above 2. 20 kOhm in series with C2 puts a zero near
* 440 kHz that returns that phase (Q 1.99 at tt on the extracted core, 14 kOhm gave 2.13), with gain codes
* to spare both ways.
xrz m mc vss rppd w=1u l=75u b=0
.ends medtrimfilter
