v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/gain_mirror.py: edit that file, not this one.} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=mp}
C {iopin.sym} -400 -110 0 0 {name=p3 lab=mn}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=g0}
C {iopin.sym} -400 -20 0 0 {name=p6 lab=g1}
C {iopin.sym} -400 10 0 0 {name=p7 lab=g2}
C {iopin.sym} -400 40 0 0 {name=p8 lab=g3}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPF model=sg13_hv_pmos spiceprefix=X ng=36 m=1 w=10.8u l=5u}
N 20 30 40 30 {lab=out}
C {lab_pin.sym} 40 30 0 0 {name=l0 lab=out}
N -20 0 -40 0 {lab=mp}
C {lab_pin.sym} -40 0 0 1 {name=l1 lab=mp}
N 20 -30 40 -30 {lab=vdd}
C {lab_pin.sym} 40 -30 0 0 {name=l2 lab=vdd}
N 20 0 40 0 {lab=vdd}
C {lab_pin.sym} 40 0 0 0 {name=l3 lab=vdd}
T {36 of M5's 40 fingers} 110 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MNFA model=sg13_hv_nmos spiceprefix=X ng=36 m=1 w=10.8u l=5u}
N 20 110 40 110 {lab=MNF_t1}
C {lab_pin.sym} 40 110 0 0 {name=l4 lab=MNF_t1}
N -20 140 -40 140 {lab=mn}
C {lab_pin.sym} -40 140 0 1 {name=l5 lab=mn}
N 20 170 40 170 {lab=vss}
C {lab_pin.sym} 40 170 0 0 {name=l6 lab=vss}
N 20 140 40 140 {lab=vss}
C {lab_pin.sym} 40 140 0 0 {name=l7 lab=vss}
T {36 of M6's 40 fingers, as a pair} 110 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MNFB model=sg13_hv_nmos spiceprefix=X ng=36 m=1 w=10.8u l=5u}
N 20 250 40 250 {lab=out}
C {lab_pin.sym} 40 250 0 0 {name=l8 lab=out}
N -20 280 -40 280 {lab=mn}
C {lab_pin.sym} -40 280 0 1 {name=l9 lab=mn}
N 20 310 40 310 {lab=MNF_t1}
C {lab_pin.sym} 40 310 0 0 {name=l10 lab=MNF_t1}
N 20 280 40 280 {lab=vss}
C {lab_pin.sym} 40 280 0 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 420 0 0 {name=MP0A model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 20 450 40 450 {lab=MP0_t1}
C {lab_pin.sym} 40 450 0 0 {name=l12 lab=MP0_t1}
N -20 420 -40 420 {lab=mp}
C {lab_pin.sym} -40 420 0 1 {name=l13 lab=mp}
N 20 390 40 390 {lab=vdd}
C {lab_pin.sym} 40 390 0 0 {name=l14 lab=vdd}
N 20 420 40 420 {lab=vdd}
C {lab_pin.sym} 40 420 0 0 {name=l15 lab=vdd}
T {LSB: half a finger, two in series} 110 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 560 0 0 {name=MP0B model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 20 590 40 590 {lab=dp0}
C {lab_pin.sym} 40 590 0 0 {name=l16 lab=dp0}
N -20 560 -40 560 {lab=mp}
C {lab_pin.sym} -40 560 0 1 {name=l17 lab=mp}
N 20 530 40 530 {lab=MP0_t1}
C {lab_pin.sym} 40 530 0 0 {name=l18 lab=MP0_t1}
N 20 560 40 560 {lab=vdd}
C {lab_pin.sym} 40 560 0 0 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 20 730 40 730 {lab=dp1}
C {lab_pin.sym} 40 730 0 0 {name=l20 lab=dp1}
N -20 700 -40 700 {lab=mp}
C {lab_pin.sym} -40 700 0 1 {name=l21 lab=mp}
N 20 670 40 670 {lab=vdd}
C {lab_pin.sym} 40 670 0 0 {name=l22 lab=vdd}
N 20 700 40 700 {lab=vdd}
C {lab_pin.sym} 40 700 0 0 {name=l23 lab=vdd}
T {2 LSB: one unit} 110 680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=MP2A model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 20 870 40 870 {lab=dp2}
C {lab_pin.sym} 40 870 0 0 {name=l24 lab=dp2}
N -20 840 -40 840 {lab=mp}
C {lab_pin.sym} -40 840 0 1 {name=l25 lab=mp}
N 20 810 40 810 {lab=vdd}
C {lab_pin.sym} 40 810 0 0 {name=l26 lab=vdd}
N 20 840 40 840 {lab=vdd}
C {lab_pin.sym} 40 840 0 0 {name=l27 lab=vdd}
T {4 LSB: two units} 110 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 980 0 0 {name=MP2B model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 20 1010 40 1010 {lab=dp2}
C {lab_pin.sym} 40 1010 0 0 {name=l28 lab=dp2}
N -20 980 -40 980 {lab=mp}
C {lab_pin.sym} -40 980 0 1 {name=l29 lab=mp}
N 20 950 40 950 {lab=vdd}
C {lab_pin.sym} 40 950 0 0 {name=l30 lab=vdd}
N 20 980 40 980 {lab=vdd}
C {lab_pin.sym} 40 980 0 0 {name=l31 lab=vdd}
T {4 LSB: two units} 110 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MP3A model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 540 30 560 30 {lab=dp3}
C {lab_pin.sym} 560 30 0 0 {name=l32 lab=dp3}
N 500 0 480 0 {lab=mp}
C {lab_pin.sym} 480 0 0 1 {name=l33 lab=mp}
N 540 -30 560 -30 {lab=vdd}
C {lab_pin.sym} 560 -30 0 0 {name=l34 lab=vdd}
N 540 0 560 0 {lab=vdd}
C {lab_pin.sym} 560 0 0 0 {name=l35 lab=vdd}
T {8 LSB: four units} 630 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 140 0 0 {name=MP3B model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 540 170 560 170 {lab=dp3}
C {lab_pin.sym} 560 170 0 0 {name=l36 lab=dp3}
N 500 140 480 140 {lab=mp}
C {lab_pin.sym} 480 140 0 1 {name=l37 lab=mp}
N 540 110 560 110 {lab=vdd}
C {lab_pin.sym} 560 110 0 0 {name=l38 lab=vdd}
N 540 140 560 140 {lab=vdd}
C {lab_pin.sym} 560 140 0 0 {name=l39 lab=vdd}
T {8 LSB: four units} 630 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 280 0 0 {name=MP3C model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 540 310 560 310 {lab=dp3}
C {lab_pin.sym} 560 310 0 0 {name=l40 lab=dp3}
N 500 280 480 280 {lab=mp}
C {lab_pin.sym} 480 280 0 1 {name=l41 lab=mp}
N 540 250 560 250 {lab=vdd}
C {lab_pin.sym} 560 250 0 0 {name=l42 lab=vdd}
N 540 280 560 280 {lab=vdd}
C {lab_pin.sym} 560 280 0 0 {name=l43 lab=vdd}
T {8 LSB: four units} 630 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 420 0 0 {name=MP3D model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 540 450 560 450 {lab=dp3}
C {lab_pin.sym} 560 450 0 0 {name=l44 lab=dp3}
N 500 420 480 420 {lab=mp}
C {lab_pin.sym} 480 420 0 1 {name=l45 lab=mp}
N 540 390 560 390 {lab=vdd}
C {lab_pin.sym} 560 390 0 0 {name=l46 lab=vdd}
N 540 420 560 420 {lab=vdd}
C {lab_pin.sym} 560 420 0 0 {name=l47 lab=vdd}
T {8 LSB: four units} 630 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 560 0 0 {name=SP0 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
N 540 590 560 590 {lab=out}
C {lab_pin.sym} 560 590 0 0 {name=l48 lab=out}
N 500 560 480 560 {lab=gb0}
C {lab_pin.sym} 480 560 0 1 {name=l49 lab=gb0}
N 540 530 560 530 {lab=dp0}
C {lab_pin.sym} 560 530 0 0 {name=l50 lab=dp0}
N 540 560 560 560 {lab=vdd}
C {lab_pin.sym} 560 560 0 0 {name=l51 lab=vdd}
T {drain switch, on when g high} 630 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 700 0 0 {name=SP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
N 540 730 560 730 {lab=out}
C {lab_pin.sym} 560 730 0 0 {name=l52 lab=out}
N 500 700 480 700 {lab=gb1}
C {lab_pin.sym} 480 700 0 1 {name=l53 lab=gb1}
N 540 670 560 670 {lab=dp1}
C {lab_pin.sym} 560 670 0 0 {name=l54 lab=dp1}
N 540 700 560 700 {lab=vdd}
C {lab_pin.sym} 560 700 0 0 {name=l55 lab=vdd}
T {drain switch, on when g high} 630 680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 840 0 0 {name=SP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
N 540 870 560 870 {lab=out}
C {lab_pin.sym} 560 870 0 0 {name=l56 lab=out}
N 500 840 480 840 {lab=gb2}
C {lab_pin.sym} 480 840 0 1 {name=l57 lab=gb2}
N 540 810 560 810 {lab=dp2}
C {lab_pin.sym} 560 810 0 0 {name=l58 lab=dp2}
N 540 840 560 840 {lab=vdd}
C {lab_pin.sym} 560 840 0 0 {name=l59 lab=vdd}
T {drain switch, on when g high} 630 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 980 0 0 {name=SP3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
N 540 1010 560 1010 {lab=out}
C {lab_pin.sym} 560 1010 0 0 {name=l60 lab=out}
N 500 980 480 980 {lab=gb3}
C {lab_pin.sym} 480 980 0 1 {name=l61 lab=gb3}
N 540 950 560 950 {lab=dp3}
C {lab_pin.sym} 560 950 0 0 {name=l62 lab=dp3}
N 540 980 560 980 {lab=vdd}
C {lab_pin.sym} 560 980 0 0 {name=l63 lab=vdd}
T {drain switch, on when g high} 630 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MN0A model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 1060 -30 1080 -30 {lab=MN0_t1}
C {lab_pin.sym} 1080 -30 0 0 {name=l64 lab=MN0_t1}
N 1020 0 1000 0 {lab=mn}
C {lab_pin.sym} 1000 0 0 1 {name=l65 lab=mn}
N 1060 30 1080 30 {lab=vss}
C {lab_pin.sym} 1080 30 0 0 {name=l66 lab=vss}
N 1060 0 1080 0 {lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l67 lab=vss}
T {LSB: half a unit, four in series} 1150 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 140 0 0 {name=MN0B model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 1060 110 1080 110 {lab=MN0_t2}
C {lab_pin.sym} 1080 110 0 0 {name=l68 lab=MN0_t2}
N 1020 140 1000 140 {lab=mn}
C {lab_pin.sym} 1000 140 0 1 {name=l69 lab=mn}
N 1060 170 1080 170 {lab=MN0_t1}
C {lab_pin.sym} 1080 170 0 0 {name=l70 lab=MN0_t1}
N 1060 140 1080 140 {lab=vss}
C {lab_pin.sym} 1080 140 0 0 {name=l71 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 280 0 0 {name=MN0C model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 1060 250 1080 250 {lab=MN0_t3}
C {lab_pin.sym} 1080 250 0 0 {name=l72 lab=MN0_t3}
N 1020 280 1000 280 {lab=mn}
C {lab_pin.sym} 1000 280 0 1 {name=l73 lab=mn}
N 1060 310 1080 310 {lab=MN0_t2}
C {lab_pin.sym} 1080 310 0 0 {name=l74 lab=MN0_t2}
N 1060 280 1080 280 {lab=vss}
C {lab_pin.sym} 1080 280 0 0 {name=l75 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 420 0 0 {name=MN0D model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 1060 390 1080 390 {lab=dn0}
C {lab_pin.sym} 1080 390 0 0 {name=l76 lab=dn0}
N 1020 420 1000 420 {lab=mn}
C {lab_pin.sym} 1000 420 0 1 {name=l77 lab=mn}
N 1060 450 1080 450 {lab=MN0_t3}
C {lab_pin.sym} 1080 450 0 0 {name=l78 lab=MN0_t3}
N 1060 420 1080 420 {lab=vss}
C {lab_pin.sym} 1080 420 0 0 {name=l79 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 560 0 0 {name=MN1A model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 1060 530 1080 530 {lab=MN1_t1}
C {lab_pin.sym} 1080 530 0 0 {name=l80 lab=MN1_t1}
N 1020 560 1000 560 {lab=mn}
C {lab_pin.sym} 1000 560 0 1 {name=l81 lab=mn}
N 1060 590 1080 590 {lab=vss}
C {lab_pin.sym} 1080 590 0 0 {name=l82 lab=vss}
N 1060 560 1080 560 {lab=vss}
C {lab_pin.sym} 1080 560 0 0 {name=l83 lab=vss}
T {2 LSB: one unit} 1150 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 700 0 0 {name=MN1B model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 1060 670 1080 670 {lab=dn1}
C {lab_pin.sym} 1080 670 0 0 {name=l84 lab=dn1}
N 1020 700 1000 700 {lab=mn}
C {lab_pin.sym} 1000 700 0 1 {name=l85 lab=mn}
N 1060 730 1080 730 {lab=MN1_t1}
C {lab_pin.sym} 1080 730 0 0 {name=l86 lab=MN1_t1}
N 1060 700 1080 700 {lab=vss}
C {lab_pin.sym} 1080 700 0 0 {name=l87 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 840 0 0 {name=MN2AA model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 1060 810 1080 810 {lab=MN2A_t1}
C {lab_pin.sym} 1080 810 0 0 {name=l88 lab=MN2A_t1}
N 1020 840 1000 840 {lab=mn}
C {lab_pin.sym} 1000 840 0 1 {name=l89 lab=mn}
N 1060 870 1080 870 {lab=vss}
C {lab_pin.sym} 1080 870 0 0 {name=l90 lab=vss}
N 1060 840 1080 840 {lab=vss}
C {lab_pin.sym} 1080 840 0 0 {name=l91 lab=vss}
T {4 LSB: two units} 1150 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 980 0 0 {name=MN2AB model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 1060 950 1080 950 {lab=dn2}
C {lab_pin.sym} 1080 950 0 0 {name=l92 lab=dn2}
N 1020 980 1000 980 {lab=mn}
C {lab_pin.sym} 1000 980 0 1 {name=l93 lab=mn}
N 1060 1010 1080 1010 {lab=MN2A_t1}
C {lab_pin.sym} 1080 1010 0 0 {name=l94 lab=MN2A_t1}
N 1060 980 1080 980 {lab=vss}
C {lab_pin.sym} 1080 980 0 0 {name=l95 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MN2BA model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 1580 -30 1600 -30 {lab=MN2B_t1}
C {lab_pin.sym} 1600 -30 0 0 {name=l96 lab=MN2B_t1}
N 1540 0 1520 0 {lab=mn}
C {lab_pin.sym} 1520 0 0 1 {name=l97 lab=mn}
N 1580 30 1600 30 {lab=vss}
C {lab_pin.sym} 1600 30 0 0 {name=l98 lab=vss}
N 1580 0 1600 0 {lab=vss}
C {lab_pin.sym} 1600 0 0 0 {name=l99 lab=vss}
T {4 LSB: two units} 1670 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 140 0 0 {name=MN2BB model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 1580 110 1600 110 {lab=dn2}
C {lab_pin.sym} 1600 110 0 0 {name=l100 lab=dn2}
N 1540 140 1520 140 {lab=mn}
C {lab_pin.sym} 1520 140 0 1 {name=l101 lab=mn}
N 1580 170 1600 170 {lab=MN2B_t1}
C {lab_pin.sym} 1600 170 0 0 {name=l102 lab=MN2B_t1}
N 1580 140 1600 140 {lab=vss}
C {lab_pin.sym} 1600 140 0 0 {name=l103 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 280 0 0 {name=MN3AA model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 1580 250 1600 250 {lab=MN3A_t1}
C {lab_pin.sym} 1600 250 0 0 {name=l104 lab=MN3A_t1}
N 1540 280 1520 280 {lab=mn}
C {lab_pin.sym} 1520 280 0 1 {name=l105 lab=mn}
N 1580 310 1600 310 {lab=vss}
C {lab_pin.sym} 1600 310 0 0 {name=l106 lab=vss}
N 1580 280 1600 280 {lab=vss}
C {lab_pin.sym} 1600 280 0 0 {name=l107 lab=vss}
T {8 LSB: four units} 1670 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 420 0 0 {name=MN3AB model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 1580 390 1600 390 {lab=dn3}
C {lab_pin.sym} 1600 390 0 0 {name=l108 lab=dn3}
N 1540 420 1520 420 {lab=mn}
C {lab_pin.sym} 1520 420 0 1 {name=l109 lab=mn}
N 1580 450 1600 450 {lab=MN3A_t1}
C {lab_pin.sym} 1600 450 0 0 {name=l110 lab=MN3A_t1}
N 1580 420 1600 420 {lab=vss}
C {lab_pin.sym} 1600 420 0 0 {name=l111 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 560 0 0 {name=MN3BA model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 1580 530 1600 530 {lab=MN3B_t1}
C {lab_pin.sym} 1600 530 0 0 {name=l112 lab=MN3B_t1}
N 1540 560 1520 560 {lab=mn}
C {lab_pin.sym} 1520 560 0 1 {name=l113 lab=mn}
N 1580 590 1600 590 {lab=vss}
C {lab_pin.sym} 1600 590 0 0 {name=l114 lab=vss}
N 1580 560 1600 560 {lab=vss}
C {lab_pin.sym} 1600 560 0 0 {name=l115 lab=vss}
T {8 LSB: four units} 1670 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 700 0 0 {name=MN3BB model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 1580 670 1600 670 {lab=dn3}
C {lab_pin.sym} 1600 670 0 0 {name=l116 lab=dn3}
N 1540 700 1520 700 {lab=mn}
C {lab_pin.sym} 1520 700 0 1 {name=l117 lab=mn}
N 1580 730 1600 730 {lab=MN3B_t1}
C {lab_pin.sym} 1600 730 0 0 {name=l118 lab=MN3B_t1}
N 1580 700 1600 700 {lab=vss}
C {lab_pin.sym} 1600 700 0 0 {name=l119 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 840 0 0 {name=MN3CA model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 1580 810 1600 810 {lab=MN3C_t1}
C {lab_pin.sym} 1600 810 0 0 {name=l120 lab=MN3C_t1}
N 1540 840 1520 840 {lab=mn}
C {lab_pin.sym} 1520 840 0 1 {name=l121 lab=mn}
N 1580 870 1600 870 {lab=vss}
C {lab_pin.sym} 1600 870 0 0 {name=l122 lab=vss}
N 1580 840 1600 840 {lab=vss}
C {lab_pin.sym} 1600 840 0 0 {name=l123 lab=vss}
T {8 LSB: four units} 1670 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 980 0 0 {name=MN3CB model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 1580 950 1600 950 {lab=dn3}
C {lab_pin.sym} 1600 950 0 0 {name=l124 lab=dn3}
N 1540 980 1520 980 {lab=mn}
C {lab_pin.sym} 1520 980 0 1 {name=l125 lab=mn}
N 1580 1010 1600 1010 {lab=MN3C_t1}
C {lab_pin.sym} 1600 1010 0 0 {name=l126 lab=MN3C_t1}
N 1580 980 1600 980 {lab=vss}
C {lab_pin.sym} 1600 980 0 0 {name=l127 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 0 0 0 {name=MN3DA model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 2100 -30 2120 -30 {lab=MN3D_t1}
C {lab_pin.sym} 2120 -30 0 0 {name=l128 lab=MN3D_t1}
N 2060 0 2040 0 {lab=mn}
C {lab_pin.sym} 2040 0 0 1 {name=l129 lab=mn}
N 2100 30 2120 30 {lab=vss}
C {lab_pin.sym} 2120 30 0 0 {name=l130 lab=vss}
N 2100 0 2120 0 {lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l131 lab=vss}
T {8 LSB: four units} 2190 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 140 0 0 {name=MN3DB model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 2100 110 2120 110 {lab=dn3}
C {lab_pin.sym} 2120 110 0 0 {name=l132 lab=dn3}
N 2060 140 2040 140 {lab=mn}
C {lab_pin.sym} 2040 140 0 1 {name=l133 lab=mn}
N 2100 170 2120 170 {lab=MN3D_t1}
C {lab_pin.sym} 2120 170 0 0 {name=l134 lab=MN3D_t1}
N 2100 140 2120 140 {lab=vss}
C {lab_pin.sym} 2120 140 0 0 {name=l135 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 280 0 0 {name=SN0 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
N 2100 250 2120 250 {lab=out}
C {lab_pin.sym} 2120 250 0 0 {name=l136 lab=out}
N 2060 280 2040 280 {lab=g0}
C {lab_pin.sym} 2040 280 0 1 {name=l137 lab=g0}
N 2100 310 2120 310 {lab=dn0}
C {lab_pin.sym} 2120 310 0 0 {name=l138 lab=dn0}
N 2100 280 2120 280 {lab=vss}
C {lab_pin.sym} 2120 280 0 0 {name=l139 lab=vss}
T {drain switch} 2190 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 420 0 0 {name=SN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
N 2100 390 2120 390 {lab=out}
C {lab_pin.sym} 2120 390 0 0 {name=l140 lab=out}
N 2060 420 2040 420 {lab=g1}
C {lab_pin.sym} 2040 420 0 1 {name=l141 lab=g1}
N 2100 450 2120 450 {lab=dn1}
C {lab_pin.sym} 2120 450 0 0 {name=l142 lab=dn1}
N 2100 420 2120 420 {lab=vss}
C {lab_pin.sym} 2120 420 0 0 {name=l143 lab=vss}
T {drain switch} 2190 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 560 0 0 {name=SN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
N 2100 530 2120 530 {lab=out}
C {lab_pin.sym} 2120 530 0 0 {name=l144 lab=out}
N 2060 560 2040 560 {lab=g2}
C {lab_pin.sym} 2040 560 0 1 {name=l145 lab=g2}
N 2100 590 2120 590 {lab=dn2}
C {lab_pin.sym} 2120 590 0 0 {name=l146 lab=dn2}
N 2100 560 2120 560 {lab=vss}
C {lab_pin.sym} 2120 560 0 0 {name=l147 lab=vss}
T {drain switch} 2190 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 700 0 0 {name=SN3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
N 2100 670 2120 670 {lab=out}
C {lab_pin.sym} 2120 670 0 0 {name=l148 lab=out}
N 2060 700 2040 700 {lab=g3}
C {lab_pin.sym} 2040 700 0 1 {name=l149 lab=g3}
N 2100 730 2120 730 {lab=dn3}
C {lab_pin.sym} 2120 730 0 0 {name=l150 lab=dn3}
N 2100 700 2120 700 {lab=vss}
C {lab_pin.sym} 2120 700 0 0 {name=l151 lab=vss}
T {drain switch} 2190 680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 840 0 0 {name=MIP0 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
N 2100 870 2120 870 {lab=gb0}
C {lab_pin.sym} 2120 870 0 0 {name=l152 lab=gb0}
N 2060 840 2040 840 {lab=g0}
C {lab_pin.sym} 2040 840 0 1 {name=l153 lab=g0}
N 2100 810 2120 810 {lab=vdd}
C {lab_pin.sym} 2120 810 0 0 {name=l154 lab=vdd}
N 2100 840 2120 840 {lab=vdd}
C {lab_pin.sym} 2120 840 0 0 {name=l155 lab=vdd}
T {static inverter} 2190 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 980 0 0 {name=MIN0 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
N 2100 950 2120 950 {lab=gb0}
C {lab_pin.sym} 2120 950 0 0 {name=l156 lab=gb0}
N 2060 980 2040 980 {lab=g0}
C {lab_pin.sym} 2040 980 0 1 {name=l157 lab=g0}
N 2100 1010 2120 1010 {lab=vss}
C {lab_pin.sym} 2120 1010 0 0 {name=l158 lab=vss}
N 2100 980 2120 980 {lab=vss}
C {lab_pin.sym} 2120 980 0 0 {name=l159 lab=vss}
T {static inverter} 2190 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=MIP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
N 2620 30 2640 30 {lab=gb1}
C {lab_pin.sym} 2640 30 0 0 {name=l160 lab=gb1}
N 2580 0 2560 0 {lab=g1}
C {lab_pin.sym} 2560 0 0 1 {name=l161 lab=g1}
N 2620 -30 2640 -30 {lab=vdd}
C {lab_pin.sym} 2640 -30 0 0 {name=l162 lab=vdd}
N 2620 0 2640 0 {lab=vdd}
C {lab_pin.sym} 2640 0 0 0 {name=l163 lab=vdd}
T {static inverter} 2710 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 140 0 0 {name=MIN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
N 2620 110 2640 110 {lab=gb1}
C {lab_pin.sym} 2640 110 0 0 {name=l164 lab=gb1}
N 2580 140 2560 140 {lab=g1}
C {lab_pin.sym} 2560 140 0 1 {name=l165 lab=g1}
N 2620 170 2640 170 {lab=vss}
C {lab_pin.sym} 2640 170 0 0 {name=l166 lab=vss}
N 2620 140 2640 140 {lab=vss}
C {lab_pin.sym} 2640 140 0 0 {name=l167 lab=vss}
T {static inverter} 2710 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 280 0 0 {name=MIP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
N 2620 310 2640 310 {lab=gb2}
C {lab_pin.sym} 2640 310 0 0 {name=l168 lab=gb2}
N 2580 280 2560 280 {lab=g2}
C {lab_pin.sym} 2560 280 0 1 {name=l169 lab=g2}
N 2620 250 2640 250 {lab=vdd}
C {lab_pin.sym} 2640 250 0 0 {name=l170 lab=vdd}
N 2620 280 2640 280 {lab=vdd}
C {lab_pin.sym} 2640 280 0 0 {name=l171 lab=vdd}
T {static inverter} 2710 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 420 0 0 {name=MIN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
N 2620 390 2640 390 {lab=gb2}
C {lab_pin.sym} 2640 390 0 0 {name=l172 lab=gb2}
N 2580 420 2560 420 {lab=g2}
C {lab_pin.sym} 2560 420 0 1 {name=l173 lab=g2}
N 2620 450 2640 450 {lab=vss}
C {lab_pin.sym} 2640 450 0 0 {name=l174 lab=vss}
N 2620 420 2640 420 {lab=vss}
C {lab_pin.sym} 2640 420 0 0 {name=l175 lab=vss}
T {static inverter} 2710 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 560 0 0 {name=MIP3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
N 2620 590 2640 590 {lab=gb3}
C {lab_pin.sym} 2640 590 0 0 {name=l176 lab=gb3}
N 2580 560 2560 560 {lab=g3}
C {lab_pin.sym} 2560 560 0 1 {name=l177 lab=g3}
N 2620 530 2640 530 {lab=vdd}
C {lab_pin.sym} 2640 530 0 0 {name=l178 lab=vdd}
N 2620 560 2640 560 {lab=vdd}
C {lab_pin.sym} 2640 560 0 0 {name=l179 lab=vdd}
T {static inverter} 2710 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 700 0 0 {name=MIN3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
N 2620 670 2640 670 {lab=gb3}
C {lab_pin.sym} 2640 670 0 0 {name=l180 lab=gb3}
N 2580 700 2560 700 {lab=g3}
C {lab_pin.sym} 2560 700 0 1 {name=l181 lab=g3}
N 2620 730 2640 730 {lab=vss}
C {lab_pin.sym} 2640 730 0 0 {name=l182 lab=vss}
N 2620 700 2640 700 {lab=vss}
C {lab_pin.sym} 2640 700 0 0 {name=l183 lab=vss}
T {static inverter} 2710 680 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2600 840 0 0 {name=CW1 model=cparasitic spiceprefix=X C=30f}
N 2600 810 2600 790 {lab=out}
C {lab_pin.sym} 2600 790 0 0 {name=l184 lab=out}
N 2600 870 2600 890 {lab=vss}
C {lab_pin.sym} 2600 890 0 0 {name=l185 lab=vss}
T {output routing to the pin} 2710 820 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2600 980 0 0 {name=CW2 model=cparasitic spiceprefix=X C=10f}
N 2600 950 2600 930 {lab=mp}
C {lab_pin.sym} 2600 930 0 0 {name=l186 lab=mp}
N 2600 1010 2600 1030 {lab=vss}
C {lab_pin.sym} 2600 1030 0 0 {name=l187 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3120 0 0 0 {name=CW3 model=cparasitic spiceprefix=X C=10f}
N 3120 -30 3120 -50 {lab=mn}
C {lab_pin.sym} 3120 -50 0 0 {name=l188 lab=mn}
N 3120 30 3120 50 {lab=vss}
C {lab_pin.sym} 3120 50 0 0 {name=l189 lab=vss}
