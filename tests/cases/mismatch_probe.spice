* One kit transistor with the medtrimfilter ports, to see its mismatch draw, test input only
.subckt medtrimfilter vdd vss iref iin iout r0 r1 r2 r3 r4 r5 g0 g1 g2 g3 s0 s1 s2 s3 s4 s5
XM1 iref iref vss vss sg13_hv_nmos w=1u l=1u ng=1

* NODES THAT THE BENCH SETS AND CHECKS
Eag vag vss vdd vss 0.435
Eagq vagq vss vdd vss 0.435
Rdd vdd vss 330k
Rm m vss 1meg
.ends
