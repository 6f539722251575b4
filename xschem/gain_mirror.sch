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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPF model=sg13_hv_pmos spiceprefix=X ng=34 m=1 w=10.2u l=5u}
N 20 30 40 30 {lab=out}
C {lab_pin.sym} 40 30 0 0 {name=l0 lab=out}
N -20 0 -40 0 {lab=mp}
C {lab_pin.sym} -40 0 0 1 {name=l1 lab=mp}
N 20 -30 40 -30 {lab=vdd}
C {lab_pin.sym} 40 -30 0 0 {name=l2 lab=vdd}
N 20 0 40 0 {lab=vdd}
C {lab_pin.sym} 40 0 0 0 {name=l3 lab=vdd}
T {34 of M5's 40 fingers} 110 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MNFA model=sg13_hv_nmos spiceprefix=X ng=34 m=1 w=10.2u l=5u}
N 20 110 40 110 {lab=MNF_t1}
C {lab_pin.sym} 40 110 0 0 {name=l4 lab=MNF_t1}
N -20 140 -40 140 {lab=mn}
C {lab_pin.sym} -40 140 0 1 {name=l5 lab=mn}
N 20 170 40 170 {lab=vss}
C {lab_pin.sym} 40 170 0 0 {name=l6 lab=vss}
N 20 140 40 140 {lab=vss}
C {lab_pin.sym} 40 140 0 0 {name=l7 lab=vss}
T {34 of M6's 40 fingers, as a pair} 110 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MNFB model=sg13_hv_nmos spiceprefix=X ng=34 m=1 w=10.2u l=5u}
N 20 250 40 250 {lab=out}
C {lab_pin.sym} 40 250 0 0 {name=l8 lab=out}
N -20 280 -40 280 {lab=mn}
C {lab_pin.sym} -40 280 0 1 {name=l9 lab=mn}
N 20 310 40 310 {lab=MNF_t1}
C {lab_pin.sym} 40 310 0 0 {name=l10 lab=MNF_t1}
N 20 280 40 280 {lab=vss}
C {lab_pin.sym} 40 280 0 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 420 0 0 {name=MP0 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 20 450 40 450 {lab=dp0}
C {lab_pin.sym} 40 450 0 0 {name=l12 lab=dp0}
N -20 420 -40 420 {lab=mp}
C {lab_pin.sym} -40 420 0 1 {name=l13 lab=mp}
N 20 390 40 390 {lab=vdd}
C {lab_pin.sym} 40 390 0 0 {name=l14 lab=vdd}
N 20 420 40 420 {lab=vdd}
C {lab_pin.sym} 40 420 0 0 {name=l15 lab=vdd}
T {1 LSB, 1 of M5's fingers} 110 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 560 0 0 {name=SP0 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
N 20 590 40 590 {lab=out}
C {lab_pin.sym} 40 590 0 0 {name=l16 lab=out}
N -20 560 -40 560 {lab=gb0}
C {lab_pin.sym} -40 560 0 1 {name=l17 lab=gb0}
N 20 530 40 530 {lab=dp0}
C {lab_pin.sym} 40 530 0 0 {name=l18 lab=dp0}
N 20 560 40 560 {lab=vdd}
C {lab_pin.sym} 40 560 0 0 {name=l19 lab=vdd}
T {drain switch, on when g high} 110 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X ng=2 m=1 w=0.6u l=5u}
N 20 730 40 730 {lab=dp1}
C {lab_pin.sym} 40 730 0 0 {name=l20 lab=dp1}
N -20 700 -40 700 {lab=mp}
C {lab_pin.sym} -40 700 0 1 {name=l21 lab=mp}
N 20 670 40 670 {lab=vdd}
C {lab_pin.sym} 40 670 0 0 {name=l22 lab=vdd}
N 20 700 40 700 {lab=vdd}
C {lab_pin.sym} 40 700 0 0 {name=l23 lab=vdd}
T {2 LSB, 2 of M5's fingers} 110 680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=SP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
N 20 870 40 870 {lab=out}
C {lab_pin.sym} 40 870 0 0 {name=l24 lab=out}
N -20 840 -40 840 {lab=gb1}
C {lab_pin.sym} -40 840 0 1 {name=l25 lab=gb1}
N 20 810 40 810 {lab=dp1}
C {lab_pin.sym} 40 810 0 0 {name=l26 lab=dp1}
N 20 840 40 840 {lab=vdd}
C {lab_pin.sym} 40 840 0 0 {name=l27 lab=vdd}
T {drain switch, on when g high} 110 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 980 0 0 {name=MP2 model=sg13_hv_pmos spiceprefix=X ng=4 m=1 w=1.2u l=5u}
N 20 1010 40 1010 {lab=dp2}
C {lab_pin.sym} 40 1010 0 0 {name=l28 lab=dp2}
N -20 980 -40 980 {lab=mp}
C {lab_pin.sym} -40 980 0 1 {name=l29 lab=mp}
N 20 950 40 950 {lab=vdd}
C {lab_pin.sym} 40 950 0 0 {name=l30 lab=vdd}
N 20 980 40 980 {lab=vdd}
C {lab_pin.sym} 40 980 0 0 {name=l31 lab=vdd}
T {4 LSB, 4 of M5's fingers} 110 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=SP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
N 540 30 560 30 {lab=out}
C {lab_pin.sym} 560 30 0 0 {name=l32 lab=out}
N 500 0 480 0 {lab=gb2}
C {lab_pin.sym} 480 0 0 1 {name=l33 lab=gb2}
N 540 -30 560 -30 {lab=dp2}
C {lab_pin.sym} 560 -30 0 0 {name=l34 lab=dp2}
N 540 0 560 0 {lab=vdd}
C {lab_pin.sym} 560 0 0 0 {name=l35 lab=vdd}
T {drain switch, on when g high} 630 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 140 0 0 {name=MP3 model=sg13_hv_pmos spiceprefix=X ng=8 m=1 w=2.4u l=5u}
N 540 170 560 170 {lab=dp3}
C {lab_pin.sym} 560 170 0 0 {name=l36 lab=dp3}
N 500 140 480 140 {lab=mp}
C {lab_pin.sym} 480 140 0 1 {name=l37 lab=mp}
N 540 110 560 110 {lab=vdd}
C {lab_pin.sym} 560 110 0 0 {name=l38 lab=vdd}
N 540 140 560 140 {lab=vdd}
C {lab_pin.sym} 560 140 0 0 {name=l39 lab=vdd}
T {8 LSB, 8 of M5's fingers} 630 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 280 0 0 {name=SP3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
N 540 310 560 310 {lab=out}
C {lab_pin.sym} 560 310 0 0 {name=l40 lab=out}
N 500 280 480 280 {lab=gb3}
C {lab_pin.sym} 480 280 0 1 {name=l41 lab=gb3}
N 540 250 560 250 {lab=dp3}
C {lab_pin.sym} 560 250 0 0 {name=l42 lab=dp3}
N 540 280 560 280 {lab=vdd}
C {lab_pin.sym} 560 280 0 0 {name=l43 lab=vdd}
T {drain switch, on when g high} 630 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 420 0 0 {name=MN0A model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 540 390 560 390 {lab=MN0_t1}
C {lab_pin.sym} 560 390 0 0 {name=l44 lab=MN0_t1}
N 500 420 480 420 {lab=mn}
C {lab_pin.sym} 480 420 0 1 {name=l45 lab=mn}
N 540 450 560 450 {lab=vss}
C {lab_pin.sym} 560 450 0 0 {name=l46 lab=vss}
N 540 420 560 420 {lab=vss}
C {lab_pin.sym} 560 420 0 0 {name=l47 lab=vss}
T {1 LSB, 1 pairs} 630 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 560 0 0 {name=MN0B model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=5u}
N 540 530 560 530 {lab=dn0}
C {lab_pin.sym} 560 530 0 0 {name=l48 lab=dn0}
N 500 560 480 560 {lab=mn}
C {lab_pin.sym} 480 560 0 1 {name=l49 lab=mn}
N 540 590 560 590 {lab=MN0_t1}
C {lab_pin.sym} 560 590 0 0 {name=l50 lab=MN0_t1}
N 540 560 560 560 {lab=vss}
C {lab_pin.sym} 560 560 0 0 {name=l51 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 700 0 0 {name=SN0 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
N 540 670 560 670 {lab=out}
C {lab_pin.sym} 560 670 0 0 {name=l52 lab=out}
N 500 700 480 700 {lab=g0}
C {lab_pin.sym} 480 700 0 1 {name=l53 lab=g0}
N 540 730 560 730 {lab=dn0}
C {lab_pin.sym} 560 730 0 0 {name=l54 lab=dn0}
N 540 700 560 700 {lab=vss}
C {lab_pin.sym} 560 700 0 0 {name=l55 lab=vss}
T {drain switch} 630 680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 840 0 0 {name=MN1A model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=0.6u l=5u}
N 540 810 560 810 {lab=MN1_t1}
C {lab_pin.sym} 560 810 0 0 {name=l56 lab=MN1_t1}
N 500 840 480 840 {lab=mn}
C {lab_pin.sym} 480 840 0 1 {name=l57 lab=mn}
N 540 870 560 870 {lab=vss}
C {lab_pin.sym} 560 870 0 0 {name=l58 lab=vss}
N 540 840 560 840 {lab=vss}
C {lab_pin.sym} 560 840 0 0 {name=l59 lab=vss}
T {2 LSB, 2 pairs} 630 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 980 0 0 {name=MN1B model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=0.6u l=5u}
N 540 950 560 950 {lab=dn1}
C {lab_pin.sym} 560 950 0 0 {name=l60 lab=dn1}
N 500 980 480 980 {lab=mn}
C {lab_pin.sym} 480 980 0 1 {name=l61 lab=mn}
N 540 1010 560 1010 {lab=MN1_t1}
C {lab_pin.sym} 560 1010 0 0 {name=l62 lab=MN1_t1}
N 540 980 560 980 {lab=vss}
C {lab_pin.sym} 560 980 0 0 {name=l63 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=SN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
N 1060 -30 1080 -30 {lab=out}
C {lab_pin.sym} 1080 -30 0 0 {name=l64 lab=out}
N 1020 0 1000 0 {lab=g1}
C {lab_pin.sym} 1000 0 0 1 {name=l65 lab=g1}
N 1060 30 1080 30 {lab=dn1}
C {lab_pin.sym} 1080 30 0 0 {name=l66 lab=dn1}
N 1060 0 1080 0 {lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l67 lab=vss}
T {drain switch} 1150 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 140 0 0 {name=MN2A model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=1.2u l=5u}
N 1060 110 1080 110 {lab=MN2_t1}
C {lab_pin.sym} 1080 110 0 0 {name=l68 lab=MN2_t1}
N 1020 140 1000 140 {lab=mn}
C {lab_pin.sym} 1000 140 0 1 {name=l69 lab=mn}
N 1060 170 1080 170 {lab=vss}
C {lab_pin.sym} 1080 170 0 0 {name=l70 lab=vss}
N 1060 140 1080 140 {lab=vss}
C {lab_pin.sym} 1080 140 0 0 {name=l71 lab=vss}
T {4 LSB, 4 pairs} 1150 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 280 0 0 {name=MN2B model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=1.2u l=5u}
N 1060 250 1080 250 {lab=dn2}
C {lab_pin.sym} 1080 250 0 0 {name=l72 lab=dn2}
N 1020 280 1000 280 {lab=mn}
C {lab_pin.sym} 1000 280 0 1 {name=l73 lab=mn}
N 1060 310 1080 310 {lab=MN2_t1}
C {lab_pin.sym} 1080 310 0 0 {name=l74 lab=MN2_t1}
N 1060 280 1080 280 {lab=vss}
C {lab_pin.sym} 1080 280 0 0 {name=l75 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 420 0 0 {name=SN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
N 1060 390 1080 390 {lab=out}
C {lab_pin.sym} 1080 390 0 0 {name=l76 lab=out}
N 1020 420 1000 420 {lab=g2}
C {lab_pin.sym} 1000 420 0 1 {name=l77 lab=g2}
N 1060 450 1080 450 {lab=dn2}
C {lab_pin.sym} 1080 450 0 0 {name=l78 lab=dn2}
N 1060 420 1080 420 {lab=vss}
C {lab_pin.sym} 1080 420 0 0 {name=l79 lab=vss}
T {drain switch} 1150 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 560 0 0 {name=MN3A model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=2.4u l=5u}
N 1060 530 1080 530 {lab=MN3_t1}
C {lab_pin.sym} 1080 530 0 0 {name=l80 lab=MN3_t1}
N 1020 560 1000 560 {lab=mn}
C {lab_pin.sym} 1000 560 0 1 {name=l81 lab=mn}
N 1060 590 1080 590 {lab=vss}
C {lab_pin.sym} 1080 590 0 0 {name=l82 lab=vss}
N 1060 560 1080 560 {lab=vss}
C {lab_pin.sym} 1080 560 0 0 {name=l83 lab=vss}
T {8 LSB, 8 pairs} 1150 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 700 0 0 {name=MN3B model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=2.4u l=5u}
N 1060 670 1080 670 {lab=dn3}
C {lab_pin.sym} 1080 670 0 0 {name=l84 lab=dn3}
N 1020 700 1000 700 {lab=mn}
C {lab_pin.sym} 1000 700 0 1 {name=l85 lab=mn}
N 1060 730 1080 730 {lab=MN3_t1}
C {lab_pin.sym} 1080 730 0 0 {name=l86 lab=MN3_t1}
N 1060 700 1080 700 {lab=vss}
C {lab_pin.sym} 1080 700 0 0 {name=l87 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 840 0 0 {name=SN3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
N 1060 810 1080 810 {lab=out}
C {lab_pin.sym} 1080 810 0 0 {name=l88 lab=out}
N 1020 840 1000 840 {lab=g3}
C {lab_pin.sym} 1000 840 0 1 {name=l89 lab=g3}
N 1060 870 1080 870 {lab=dn3}
C {lab_pin.sym} 1080 870 0 0 {name=l90 lab=dn3}
N 1060 840 1080 840 {lab=vss}
C {lab_pin.sym} 1080 840 0 0 {name=l91 lab=vss}
T {drain switch} 1150 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 980 0 0 {name=MIP0 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
N 1060 1010 1080 1010 {lab=gb0}
C {lab_pin.sym} 1080 1010 0 0 {name=l92 lab=gb0}
N 1020 980 1000 980 {lab=g0}
C {lab_pin.sym} 1000 980 0 1 {name=l93 lab=g0}
N 1060 950 1080 950 {lab=vdd}
C {lab_pin.sym} 1080 950 0 0 {name=l94 lab=vdd}
N 1060 980 1080 980 {lab=vdd}
C {lab_pin.sym} 1080 980 0 0 {name=l95 lab=vdd}
T {static inverter} 1150 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MIN0 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
N 1580 -30 1600 -30 {lab=gb0}
C {lab_pin.sym} 1600 -30 0 0 {name=l96 lab=gb0}
N 1540 0 1520 0 {lab=g0}
C {lab_pin.sym} 1520 0 0 1 {name=l97 lab=g0}
N 1580 30 1600 30 {lab=vss}
C {lab_pin.sym} 1600 30 0 0 {name=l98 lab=vss}
N 1580 0 1600 0 {lab=vss}
C {lab_pin.sym} 1600 0 0 0 {name=l99 lab=vss}
T {static inverter} 1670 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 140 0 0 {name=MIP1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
N 1580 170 1600 170 {lab=gb1}
C {lab_pin.sym} 1600 170 0 0 {name=l100 lab=gb1}
N 1540 140 1520 140 {lab=g1}
C {lab_pin.sym} 1520 140 0 1 {name=l101 lab=g1}
N 1580 110 1600 110 {lab=vdd}
C {lab_pin.sym} 1600 110 0 0 {name=l102 lab=vdd}
N 1580 140 1600 140 {lab=vdd}
C {lab_pin.sym} 1600 140 0 0 {name=l103 lab=vdd}
T {static inverter} 1670 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 280 0 0 {name=MIN1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
N 1580 250 1600 250 {lab=gb1}
C {lab_pin.sym} 1600 250 0 0 {name=l104 lab=gb1}
N 1540 280 1520 280 {lab=g1}
C {lab_pin.sym} 1520 280 0 1 {name=l105 lab=g1}
N 1580 310 1600 310 {lab=vss}
C {lab_pin.sym} 1600 310 0 0 {name=l106 lab=vss}
N 1580 280 1600 280 {lab=vss}
C {lab_pin.sym} 1600 280 0 0 {name=l107 lab=vss}
T {static inverter} 1670 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 420 0 0 {name=MIP2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
N 1580 450 1600 450 {lab=gb2}
C {lab_pin.sym} 1600 450 0 0 {name=l108 lab=gb2}
N 1540 420 1520 420 {lab=g2}
C {lab_pin.sym} 1520 420 0 1 {name=l109 lab=g2}
N 1580 390 1600 390 {lab=vdd}
C {lab_pin.sym} 1600 390 0 0 {name=l110 lab=vdd}
N 1580 420 1600 420 {lab=vdd}
C {lab_pin.sym} 1600 420 0 0 {name=l111 lab=vdd}
T {static inverter} 1670 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 560 0 0 {name=MIN2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
N 1580 530 1600 530 {lab=gb2}
C {lab_pin.sym} 1600 530 0 0 {name=l112 lab=gb2}
N 1540 560 1520 560 {lab=g2}
C {lab_pin.sym} 1520 560 0 1 {name=l113 lab=g2}
N 1580 590 1600 590 {lab=vss}
C {lab_pin.sym} 1600 590 0 0 {name=l114 lab=vss}
N 1580 560 1600 560 {lab=vss}
C {lab_pin.sym} 1600 560 0 0 {name=l115 lab=vss}
T {static inverter} 1670 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 700 0 0 {name=MIP3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
N 1580 730 1600 730 {lab=gb3}
C {lab_pin.sym} 1600 730 0 0 {name=l116 lab=gb3}
N 1540 700 1520 700 {lab=g3}
C {lab_pin.sym} 1520 700 0 1 {name=l117 lab=g3}
N 1580 670 1600 670 {lab=vdd}
C {lab_pin.sym} 1600 670 0 0 {name=l118 lab=vdd}
N 1580 700 1600 700 {lab=vdd}
C {lab_pin.sym} 1600 700 0 0 {name=l119 lab=vdd}
T {static inverter} 1670 680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 840 0 0 {name=MIN3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
N 1580 810 1600 810 {lab=gb3}
C {lab_pin.sym} 1600 810 0 0 {name=l120 lab=gb3}
N 1540 840 1520 840 {lab=g3}
C {lab_pin.sym} 1520 840 0 1 {name=l121 lab=g3}
N 1580 870 1600 870 {lab=vss}
C {lab_pin.sym} 1600 870 0 0 {name=l122 lab=vss}
N 1580 840 1600 840 {lab=vss}
C {lab_pin.sym} 1600 840 0 0 {name=l123 lab=vss}
T {static inverter} 1670 820 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1560 980 0 0 {name=CW1 model=cparasitic spiceprefix=X C=30f}
N 1560 950 1560 930 {lab=out}
C {lab_pin.sym} 1560 930 0 0 {name=l124 lab=out}
N 1560 1010 1560 1030 {lab=vss}
C {lab_pin.sym} 1560 1030 0 0 {name=l125 lab=vss}
T {output routing to the pin} 1670 960 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 2080 0 0 0 {name=CW2 model=cparasitic spiceprefix=X C=10f}
N 2080 -30 2080 -50 {lab=mp}
C {lab_pin.sym} 2080 -50 0 0 {name=l126 lab=mp}
N 2080 30 2080 50 {lab=vss}
C {lab_pin.sym} 2080 50 0 0 {name=l127 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 140 0 0 {name=CW3 model=cparasitic spiceprefix=X C=10f}
N 2080 110 2080 90 {lab=mn}
C {lab_pin.sym} 2080 90 0 0 {name=l128 lab=mn}
N 2080 170 2080 190 {lab=vss}
C {lab_pin.sym} 2080 190 0 0 {name=l129 lab=vss}
