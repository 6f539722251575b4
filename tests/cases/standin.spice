* Ideal stand-in for medtrimfilter with known answers, test input only
.param standin_f0=55k standin_alpha=0.55 standin_fg=0.001 standin_kr=0.002
.param standin_i2=50u standin_ofs=13.3n standin_idd=15u
.param standin_c1=46p standin_c2=11.5p standin_rn=1meg standin_gn=10u

.subckt medtrimfilter vdd vss iref iin iout r0 r1 r2 r3 r4 r5 g0 g1 g2 g3 s0 s1 s2 s3 s4 s5

* PIN LOADS AND REFERENCES
Rr0 r0 vss 10meg
Rr1 r1 vss 10meg
Rr2 r2 vss 10meg
Rr3 r3 vss 10meg
Rr4 r4 vss 10meg
Rr5 r5 vss 10meg
Rg0 g0 vss 10meg
Rg1 g1 vss 10meg
Rg2 g2 vss 10meg
Rg3 g3 vss 10meg
Rs0 s0 vss 10meg
Rs1 s1 vss 10meg
Rs2 s2 vss 10meg
Rs3 s3 vss 10meg
Rs4 s4 vss 10meg
Rs5 s5 vss 10meg
Rref iref vss 100k
Idd vdd vss {standin_idd}
Eag vag vss vdd vss 0.45
Eagq vagq vss vdd vss 0.45

* CODES
Brx rx vss V = u(v(r0,vss)-0.5*v(vdd,vss)) + 2*u(v(r1,vss)-0.5*v(vdd,vss)) + 4*u(v(r2,vss)-0.5*v(vdd,vss))
+ + 8*u(v(r3,vss)-0.5*v(vdd,vss)) + 16*u(v(r4,vss)-0.5*v(vdd,vss)) + 32*u(v(r5,vss)-0.5*v(vdd,vss))
Bgc gc vss V = u(v(g0,vss)-0.5*v(vdd,vss)) + 2*u(v(g1,vss)-0.5*v(vdd,vss)) + 4*u(v(g2,vss)-0.5*v(vdd,vss))
+ + 8*u(v(g3,vss)-0.5*v(vdd,vss))
Bsc sc vss V = (2*u(v(s5,vss)-0.5*v(vdd,vss)) - 1)*(u(v(s0,vss)-0.5*v(vdd,vss)) + 2*u(v(s1,vss)-0.5*v(vdd,vss))
+ + 4*u(v(s2,vss)-0.5*v(vdd,vss)) + 8*u(v(s3,vss)-0.5*v(vdd,vss)) + 16*u(v(s4,vss)-0.5*v(vdd,vss)))
Bgm gm vss V = 6.283185307179586*sqrt(standin_c1*standin_c2)*standin_f0*pow((20+v(rx,vss))/42, standin_alpha)
+ *(1+standin_fg*(v(gc,vss)-8))
Bk k vss V = (69+v(gc,vss))/81*(1+standin_kr*(v(rx,vss)-22))

* TWO-INTEGRATOR LOOP
C1 iin vss {standin_c1}
C2 m vss {standin_c2}
Bxa iin vag I = v(gm,vss)*v(iin,vag)
Bza vag m I = v(gm,vss)*v(iin,vag)
Bxb iin vag I = v(gm,vss)*v(m,vag)

* OUTPUT, OFFSET AND NOISE
Bout vss iout I = -v(k,vss)*v(gm,vss)*v(iin,vag)*(1+v(gm,vss)*v(iin,vag)/standin_i2) + standin_ofs + 2n*v(sc,vss)
Rnoise z vss {standin_rn}
Gnoise vss iout z vss {standin_gn}
.ends
