v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/rx_dac.py: edit that file, not this one.} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=iref}
C {iopin.sym} -400 -110 0 0 {name=p3 lab=ib}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=r0}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=r1}
C {iopin.sym} -400 -20 0 0 {name=p6 lab=r2}
C {iopin.sym} -400 10 0 0 {name=p7 lab=r3}
C {iopin.sym} -400 40 0 0 {name=p8 lab=r4}
C {iopin.sym} -400 70 0 0 {name=p9 lab=r5}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MREF_1 model=sg13_hv_nmos spiceprefix=X ng=5 m=1 w=1.5u l=10u}
N 20 -30 40 -30 {lab=ref_1}
C {lab_pin.sym} 40 -30 0 0 {name=l0 lab=ref_1}
N -20 0 -40 0 {lab=iref}
C {lab_pin.sym} -40 0 0 1 {name=l1 lab=iref}
N 20 30 40 30 {lab=vss}
C {lab_pin.sym} 40 30 0 0 {name=l2 lab=vss}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 0 {name=l3 lab=vss}
T {15 units: 5 fingers, 2 in series} 110 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MREF_2 model=sg13_hv_nmos spiceprefix=X ng=5 m=1 w=1.5u l=10u}
N 20 110 40 110 {lab=ref_2}
C {lab_pin.sym} 40 110 0 0 {name=l4 lab=ref_2}
N -20 140 -40 140 {lab=iref}
C {lab_pin.sym} -40 140 0 1 {name=l5 lab=iref}
N 20 170 40 170 {lab=ref_1}
C {lab_pin.sym} 40 170 0 0 {name=l6 lab=ref_1}
N 20 140 40 140 {lab=vss}
C {lab_pin.sym} 40 140 0 0 {name=l7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MREFC model=sg13_hv_nmos spiceprefix=X ng=15 m=1 w=30u l=0.5u}
N 20 250 40 250 {lab=iref}
C {lab_pin.sym} 40 250 0 0 {name=l8 lab=iref}
N -20 280 -40 280 {lab=iref}
C {lab_pin.sym} -40 280 0 1 {name=l9 lab=iref}
N 20 310 40 310 {lab=ref_2}
C {lab_pin.sym} 40 310 0 0 {name=l10 lab=ref_2}
N 20 280 40 280 {lab=vss}
C {lab_pin.sym} 40 280 0 0 {name=l11 lab=vss}
T {self-cascode top, one 2u/0.5u finger a unit: W/L 400 times the unit's} 110 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MFIX_1 model=sg13_hv_nmos spiceprefix=X ng=10 m=1 w=3u l=10u}
N 20 390 40 390 {lab=fix_1}
C {lab_pin.sym} 40 390 0 0 {name=l12 lab=fix_1}
N -20 420 -40 420 {lab=iref}
C {lab_pin.sym} -40 420 0 1 {name=l13 lab=iref}
N 20 450 40 450 {lab=vss}
C {lab_pin.sym} 40 450 0 0 {name=l14 lab=vss}
N 20 420 40 420 {lab=vss}
C {lab_pin.sym} 40 420 0 0 {name=l15 lab=vss}
T {20 units, always on: 10 fingers, 3 in series} 110 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 560 0 0 {name=MFIX_2 model=sg13_hv_nmos spiceprefix=X ng=10 m=1 w=3u l=10u}
N 20 530 40 530 {lab=fix_2}
C {lab_pin.sym} 40 530 0 0 {name=l16 lab=fix_2}
N -20 560 -40 560 {lab=iref}
C {lab_pin.sym} -40 560 0 1 {name=l17 lab=iref}
N 20 590 40 590 {lab=fix_1}
C {lab_pin.sym} 40 590 0 0 {name=l18 lab=fix_1}
N 20 560 40 560 {lab=vss}
C {lab_pin.sym} 40 560 0 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MFIX_3 model=sg13_hv_nmos spiceprefix=X ng=10 m=1 w=3u l=10u}
N 20 670 40 670 {lab=fix_3}
C {lab_pin.sym} 40 670 0 0 {name=l20 lab=fix_3}
N -20 700 -40 700 {lab=iref}
C {lab_pin.sym} -40 700 0 1 {name=l21 lab=iref}
N 20 730 40 730 {lab=fix_2}
C {lab_pin.sym} 40 730 0 0 {name=l22 lab=fix_2}
N 20 700 40 700 {lab=vss}
C {lab_pin.sym} 40 700 0 0 {name=l23 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=MFIXC model=sg13_hv_nmos spiceprefix=X ng=20 m=1 w=40u l=0.5u}
N 20 810 40 810 {lab=swf}
C {lab_pin.sym} 40 810 0 0 {name=l24 lab=swf}
N -20 840 -40 840 {lab=iref}
C {lab_pin.sym} -40 840 0 1 {name=l25 lab=iref}
N 20 870 40 870 {lab=fix_3}
C {lab_pin.sym} 40 870 0 0 {name=l26 lab=fix_3}
N 20 840 40 840 {lab=vss}
C {lab_pin.sym} 40 840 0 0 {name=l27 lab=vss}
T {self-cascode top, one 2u/0.5u finger a unit: W/L 400 times the unit's} 110 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 980 0 0 {name=SF model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.5u}
N 20 950 40 950 {lab=ib}
C {lab_pin.sym} 40 950 0 0 {name=l28 lab=ib}
N -20 980 -40 980 {lab=vdd}
C {lab_pin.sym} -40 980 0 1 {name=l29 lab=vdd}
N 20 1010 40 1010 {lab=swf}
C {lab_pin.sym} 40 1010 0 0 {name=l30 lab=swf}
N 20 980 40 980 {lab=vss}
C {lab_pin.sym} 40 980 0 0 {name=l31 lab=vss}
T {always-on copy of the drain switch} 110 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MSEG0_1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=10u}
N 540 -30 560 -30 {lab=seg0_1}
C {lab_pin.sym} 560 -30 0 0 {name=l32 lab=seg0_1}
N 500 0 480 0 {lab=iref}
C {lab_pin.sym} 480 0 0 1 {name=l33 lab=iref}
N 540 30 560 30 {lab=vss}
C {lab_pin.sym} 560 30 0 0 {name=l34 lab=vss}
N 540 0 560 0 {lab=vss}
C {lab_pin.sym} 560 0 0 0 {name=l35 lab=vss}
T {1 units} 630 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 140 0 0 {name=MSEG0_2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=10u}
N 540 110 560 110 {lab=seg0_2}
C {lab_pin.sym} 560 110 0 0 {name=l36 lab=seg0_2}
N 500 140 480 140 {lab=iref}
C {lab_pin.sym} 480 140 0 1 {name=l37 lab=iref}
N 540 170 560 170 {lab=seg0_1}
C {lab_pin.sym} 560 170 0 0 {name=l38 lab=seg0_1}
N 540 140 560 140 {lab=vss}
C {lab_pin.sym} 560 140 0 0 {name=l39 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 280 0 0 {name=MSEG0_3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=10u}
N 540 250 560 250 {lab=seg0_3}
C {lab_pin.sym} 560 250 0 0 {name=l40 lab=seg0_3}
N 500 280 480 280 {lab=iref}
C {lab_pin.sym} 480 280 0 1 {name=l41 lab=iref}
N 540 310 560 310 {lab=seg0_2}
C {lab_pin.sym} 560 310 0 0 {name=l42 lab=seg0_2}
N 540 280 560 280 {lab=vss}
C {lab_pin.sym} 560 280 0 0 {name=l43 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 420 0 0 {name=MSEG0_4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=10u}
N 540 390 560 390 {lab=seg0_4}
C {lab_pin.sym} 560 390 0 0 {name=l44 lab=seg0_4}
N 500 420 480 420 {lab=iref}
C {lab_pin.sym} 480 420 0 1 {name=l45 lab=iref}
N 540 450 560 450 {lab=seg0_3}
C {lab_pin.sym} 560 450 0 0 {name=l46 lab=seg0_3}
N 540 420 560 420 {lab=vss}
C {lab_pin.sym} 560 420 0 0 {name=l47 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 560 0 0 {name=MSEG0_5 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=10u}
N 540 530 560 530 {lab=seg0_5}
C {lab_pin.sym} 560 530 0 0 {name=l48 lab=seg0_5}
N 500 560 480 560 {lab=iref}
C {lab_pin.sym} 480 560 0 1 {name=l49 lab=iref}
N 540 590 560 590 {lab=seg0_4}
C {lab_pin.sym} 560 590 0 0 {name=l50 lab=seg0_4}
N 540 560 560 560 {lab=vss}
C {lab_pin.sym} 560 560 0 0 {name=l51 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 700 0 0 {name=MSEG0_6 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=10u}
N 540 670 560 670 {lab=seg0_6}
C {lab_pin.sym} 560 670 0 0 {name=l52 lab=seg0_6}
N 500 700 480 700 {lab=iref}
C {lab_pin.sym} 480 700 0 1 {name=l53 lab=iref}
N 540 730 560 730 {lab=seg0_5}
C {lab_pin.sym} 560 730 0 0 {name=l54 lab=seg0_5}
N 540 700 560 700 {lab=vss}
C {lab_pin.sym} 560 700 0 0 {name=l55 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 840 0 0 {name=MSEG0C model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=0.5u}
N 540 810 560 810 {lab=sw0}
C {lab_pin.sym} 560 810 0 0 {name=l56 lab=sw0}
N 500 840 480 840 {lab=iref}
C {lab_pin.sym} 480 840 0 1 {name=l57 lab=iref}
N 540 870 560 870 {lab=seg0_6}
C {lab_pin.sym} 560 870 0 0 {name=l58 lab=seg0_6}
N 540 840 560 840 {lab=vss}
C {lab_pin.sym} 560 840 0 0 {name=l59 lab=vss}
T {self-cascode top, one 2u/0.5u finger a unit: W/L 400 times the unit's} 630 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 980 0 0 {name=S0 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.5u}
N 540 950 560 950 {lab=ib}
C {lab_pin.sym} 560 950 0 0 {name=l60 lab=ib}
N 500 980 480 980 {lab=r0}
C {lab_pin.sym} 480 980 0 1 {name=l61 lab=r0}
N 540 1010 560 1010 {lab=sw0}
C {lab_pin.sym} 560 1010 0 0 {name=l62 lab=sw0}
N 540 980 560 980 {lab=vss}
C {lab_pin.sym} 560 980 0 0 {name=l63 lab=vss}
T {drain switch, on when r high} 630 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MSEG1_1 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=0.6u l=10u}
N 1060 -30 1080 -30 {lab=seg1_1}
C {lab_pin.sym} 1080 -30 0 0 {name=l64 lab=seg1_1}
N 1020 0 1000 0 {lab=iref}
C {lab_pin.sym} 1000 0 0 1 {name=l65 lab=iref}
N 1060 30 1080 30 {lab=vss}
C {lab_pin.sym} 1080 30 0 0 {name=l66 lab=vss}
N 1060 0 1080 0 {lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l67 lab=vss}
T {2 units} 1150 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 140 0 0 {name=MSEG1_2 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=0.6u l=10u}
N 1060 110 1080 110 {lab=seg1_2}
C {lab_pin.sym} 1080 110 0 0 {name=l68 lab=seg1_2}
N 1020 140 1000 140 {lab=iref}
C {lab_pin.sym} 1000 140 0 1 {name=l69 lab=iref}
N 1060 170 1080 170 {lab=seg1_1}
C {lab_pin.sym} 1080 170 0 0 {name=l70 lab=seg1_1}
N 1060 140 1080 140 {lab=vss}
C {lab_pin.sym} 1080 140 0 0 {name=l71 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 280 0 0 {name=MSEG1_3 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=0.6u l=10u}
N 1060 250 1080 250 {lab=seg1_3}
C {lab_pin.sym} 1080 250 0 0 {name=l72 lab=seg1_3}
N 1020 280 1000 280 {lab=iref}
C {lab_pin.sym} 1000 280 0 1 {name=l73 lab=iref}
N 1060 310 1080 310 {lab=seg1_2}
C {lab_pin.sym} 1080 310 0 0 {name=l74 lab=seg1_2}
N 1060 280 1080 280 {lab=vss}
C {lab_pin.sym} 1080 280 0 0 {name=l75 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 420 0 0 {name=MSEG1_4 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=0.6u l=10u}
N 1060 390 1080 390 {lab=seg1_4}
C {lab_pin.sym} 1080 390 0 0 {name=l76 lab=seg1_4}
N 1020 420 1000 420 {lab=iref}
C {lab_pin.sym} 1000 420 0 1 {name=l77 lab=iref}
N 1060 450 1080 450 {lab=seg1_3}
C {lab_pin.sym} 1080 450 0 0 {name=l78 lab=seg1_3}
N 1060 420 1080 420 {lab=vss}
C {lab_pin.sym} 1080 420 0 0 {name=l79 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 560 0 0 {name=MSEG1_5 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=0.6u l=10u}
N 1060 530 1080 530 {lab=seg1_5}
C {lab_pin.sym} 1080 530 0 0 {name=l80 lab=seg1_5}
N 1020 560 1000 560 {lab=iref}
C {lab_pin.sym} 1000 560 0 1 {name=l81 lab=iref}
N 1060 590 1080 590 {lab=seg1_4}
C {lab_pin.sym} 1080 590 0 0 {name=l82 lab=seg1_4}
N 1060 560 1080 560 {lab=vss}
C {lab_pin.sym} 1080 560 0 0 {name=l83 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 700 0 0 {name=MSEG1_6 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=0.6u l=10u}
N 1060 670 1080 670 {lab=seg1_6}
C {lab_pin.sym} 1080 670 0 0 {name=l84 lab=seg1_6}
N 1020 700 1000 700 {lab=iref}
C {lab_pin.sym} 1000 700 0 1 {name=l85 lab=iref}
N 1060 730 1080 730 {lab=seg1_5}
C {lab_pin.sym} 1080 730 0 0 {name=l86 lab=seg1_5}
N 1060 700 1080 700 {lab=vss}
C {lab_pin.sym} 1080 700 0 0 {name=l87 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 840 0 0 {name=MSEG1C model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=4u l=0.5u}
N 1060 810 1080 810 {lab=sw1}
C {lab_pin.sym} 1080 810 0 0 {name=l88 lab=sw1}
N 1020 840 1000 840 {lab=iref}
C {lab_pin.sym} 1000 840 0 1 {name=l89 lab=iref}
N 1060 870 1080 870 {lab=seg1_6}
C {lab_pin.sym} 1080 870 0 0 {name=l90 lab=seg1_6}
N 1060 840 1080 840 {lab=vss}
C {lab_pin.sym} 1080 840 0 0 {name=l91 lab=vss}
T {self-cascode top, one 2u/0.5u finger a unit: W/L 400 times the unit's} 1150 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 980 0 0 {name=S1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.5u}
N 1060 950 1080 950 {lab=ib}
C {lab_pin.sym} 1080 950 0 0 {name=l92 lab=ib}
N 1020 980 1000 980 {lab=r1}
C {lab_pin.sym} 1000 980 0 1 {name=l93 lab=r1}
N 1060 1010 1080 1010 {lab=sw1}
C {lab_pin.sym} 1080 1010 0 0 {name=l94 lab=sw1}
N 1060 980 1080 980 {lab=vss}
C {lab_pin.sym} 1080 980 0 0 {name=l95 lab=vss}
T {drain switch, on when r high} 1150 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MSEG2_1 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=1.2u l=10u}
N 1580 -30 1600 -30 {lab=seg2_1}
C {lab_pin.sym} 1600 -30 0 0 {name=l96 lab=seg2_1}
N 1540 0 1520 0 {lab=iref}
C {lab_pin.sym} 1520 0 0 1 {name=l97 lab=iref}
N 1580 30 1600 30 {lab=vss}
C {lab_pin.sym} 1600 30 0 0 {name=l98 lab=vss}
N 1580 0 1600 0 {lab=vss}
C {lab_pin.sym} 1600 0 0 0 {name=l99 lab=vss}
T {4 units} 1670 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 140 0 0 {name=MSEG2_2 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=1.2u l=10u}
N 1580 110 1600 110 {lab=seg2_2}
C {lab_pin.sym} 1600 110 0 0 {name=l100 lab=seg2_2}
N 1540 140 1520 140 {lab=iref}
C {lab_pin.sym} 1520 140 0 1 {name=l101 lab=iref}
N 1580 170 1600 170 {lab=seg2_1}
C {lab_pin.sym} 1600 170 0 0 {name=l102 lab=seg2_1}
N 1580 140 1600 140 {lab=vss}
C {lab_pin.sym} 1600 140 0 0 {name=l103 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 280 0 0 {name=MSEG2_3 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=1.2u l=10u}
N 1580 250 1600 250 {lab=seg2_3}
C {lab_pin.sym} 1600 250 0 0 {name=l104 lab=seg2_3}
N 1540 280 1520 280 {lab=iref}
C {lab_pin.sym} 1520 280 0 1 {name=l105 lab=iref}
N 1580 310 1600 310 {lab=seg2_2}
C {lab_pin.sym} 1600 310 0 0 {name=l106 lab=seg2_2}
N 1580 280 1600 280 {lab=vss}
C {lab_pin.sym} 1600 280 0 0 {name=l107 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 420 0 0 {name=MSEG2_4 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=1.2u l=10u}
N 1580 390 1600 390 {lab=seg2_4}
C {lab_pin.sym} 1600 390 0 0 {name=l108 lab=seg2_4}
N 1540 420 1520 420 {lab=iref}
C {lab_pin.sym} 1520 420 0 1 {name=l109 lab=iref}
N 1580 450 1600 450 {lab=seg2_3}
C {lab_pin.sym} 1600 450 0 0 {name=l110 lab=seg2_3}
N 1580 420 1600 420 {lab=vss}
C {lab_pin.sym} 1600 420 0 0 {name=l111 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 560 0 0 {name=MSEG2_5 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=1.2u l=10u}
N 1580 530 1600 530 {lab=seg2_5}
C {lab_pin.sym} 1600 530 0 0 {name=l112 lab=seg2_5}
N 1540 560 1520 560 {lab=iref}
C {lab_pin.sym} 1520 560 0 1 {name=l113 lab=iref}
N 1580 590 1600 590 {lab=seg2_4}
C {lab_pin.sym} 1600 590 0 0 {name=l114 lab=seg2_4}
N 1580 560 1600 560 {lab=vss}
C {lab_pin.sym} 1600 560 0 0 {name=l115 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 700 0 0 {name=MSEG2_6 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=1.2u l=10u}
N 1580 670 1600 670 {lab=seg2_6}
C {lab_pin.sym} 1600 670 0 0 {name=l116 lab=seg2_6}
N 1540 700 1520 700 {lab=iref}
C {lab_pin.sym} 1520 700 0 1 {name=l117 lab=iref}
N 1580 730 1600 730 {lab=seg2_5}
C {lab_pin.sym} 1600 730 0 0 {name=l118 lab=seg2_5}
N 1580 700 1600 700 {lab=vss}
C {lab_pin.sym} 1600 700 0 0 {name=l119 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 840 0 0 {name=MSEG2C model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=8u l=0.5u}
N 1580 810 1600 810 {lab=sw2}
C {lab_pin.sym} 1600 810 0 0 {name=l120 lab=sw2}
N 1540 840 1520 840 {lab=iref}
C {lab_pin.sym} 1520 840 0 1 {name=l121 lab=iref}
N 1580 870 1600 870 {lab=seg2_6}
C {lab_pin.sym} 1600 870 0 0 {name=l122 lab=seg2_6}
N 1580 840 1600 840 {lab=vss}
C {lab_pin.sym} 1600 840 0 0 {name=l123 lab=vss}
T {self-cascode top, one 2u/0.5u finger a unit: W/L 400 times the unit's} 1670 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 980 0 0 {name=S2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.5u}
N 1580 950 1600 950 {lab=ib}
C {lab_pin.sym} 1600 950 0 0 {name=l124 lab=ib}
N 1540 980 1520 980 {lab=r2}
C {lab_pin.sym} 1520 980 0 1 {name=l125 lab=r2}
N 1580 1010 1600 1010 {lab=sw2}
C {lab_pin.sym} 1600 1010 0 0 {name=l126 lab=sw2}
N 1580 980 1600 980 {lab=vss}
C {lab_pin.sym} 1600 980 0 0 {name=l127 lab=vss}
T {drain switch, on when r high} 1670 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 0 0 0 {name=MSEG3_1 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=2.4u l=10u}
N 2100 -30 2120 -30 {lab=seg3_1}
C {lab_pin.sym} 2120 -30 0 0 {name=l128 lab=seg3_1}
N 2060 0 2040 0 {lab=iref}
C {lab_pin.sym} 2040 0 0 1 {name=l129 lab=iref}
N 2100 30 2120 30 {lab=vss}
C {lab_pin.sym} 2120 30 0 0 {name=l130 lab=vss}
N 2100 0 2120 0 {lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l131 lab=vss}
T {8 units} 2190 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 140 0 0 {name=MSEG3_2 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=2.4u l=10u}
N 2100 110 2120 110 {lab=seg3_2}
C {lab_pin.sym} 2120 110 0 0 {name=l132 lab=seg3_2}
N 2060 140 2040 140 {lab=iref}
C {lab_pin.sym} 2040 140 0 1 {name=l133 lab=iref}
N 2100 170 2120 170 {lab=seg3_1}
C {lab_pin.sym} 2120 170 0 0 {name=l134 lab=seg3_1}
N 2100 140 2120 140 {lab=vss}
C {lab_pin.sym} 2120 140 0 0 {name=l135 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 280 0 0 {name=MSEG3_3 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=2.4u l=10u}
N 2100 250 2120 250 {lab=seg3_3}
C {lab_pin.sym} 2120 250 0 0 {name=l136 lab=seg3_3}
N 2060 280 2040 280 {lab=iref}
C {lab_pin.sym} 2040 280 0 1 {name=l137 lab=iref}
N 2100 310 2120 310 {lab=seg3_2}
C {lab_pin.sym} 2120 310 0 0 {name=l138 lab=seg3_2}
N 2100 280 2120 280 {lab=vss}
C {lab_pin.sym} 2120 280 0 0 {name=l139 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 420 0 0 {name=MSEG3_4 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=2.4u l=10u}
N 2100 390 2120 390 {lab=seg3_4}
C {lab_pin.sym} 2120 390 0 0 {name=l140 lab=seg3_4}
N 2060 420 2040 420 {lab=iref}
C {lab_pin.sym} 2040 420 0 1 {name=l141 lab=iref}
N 2100 450 2120 450 {lab=seg3_3}
C {lab_pin.sym} 2120 450 0 0 {name=l142 lab=seg3_3}
N 2100 420 2120 420 {lab=vss}
C {lab_pin.sym} 2120 420 0 0 {name=l143 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 560 0 0 {name=MSEG3_5 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=2.4u l=10u}
N 2100 530 2120 530 {lab=seg3_5}
C {lab_pin.sym} 2120 530 0 0 {name=l144 lab=seg3_5}
N 2060 560 2040 560 {lab=iref}
C {lab_pin.sym} 2040 560 0 1 {name=l145 lab=iref}
N 2100 590 2120 590 {lab=seg3_4}
C {lab_pin.sym} 2120 590 0 0 {name=l146 lab=seg3_4}
N 2100 560 2120 560 {lab=vss}
C {lab_pin.sym} 2120 560 0 0 {name=l147 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 700 0 0 {name=MSEG3_6 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=2.4u l=10u}
N 2100 670 2120 670 {lab=seg3_6}
C {lab_pin.sym} 2120 670 0 0 {name=l148 lab=seg3_6}
N 2060 700 2040 700 {lab=iref}
C {lab_pin.sym} 2040 700 0 1 {name=l149 lab=iref}
N 2100 730 2120 730 {lab=seg3_5}
C {lab_pin.sym} 2120 730 0 0 {name=l150 lab=seg3_5}
N 2100 700 2120 700 {lab=vss}
C {lab_pin.sym} 2120 700 0 0 {name=l151 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 840 0 0 {name=MSEG3C model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=16u l=0.5u}
N 2100 810 2120 810 {lab=sw3}
C {lab_pin.sym} 2120 810 0 0 {name=l152 lab=sw3}
N 2060 840 2040 840 {lab=iref}
C {lab_pin.sym} 2040 840 0 1 {name=l153 lab=iref}
N 2100 870 2120 870 {lab=seg3_6}
C {lab_pin.sym} 2120 870 0 0 {name=l154 lab=seg3_6}
N 2100 840 2120 840 {lab=vss}
C {lab_pin.sym} 2120 840 0 0 {name=l155 lab=vss}
T {self-cascode top, one 2u/0.5u finger a unit: W/L 400 times the unit's} 2190 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 980 0 0 {name=S3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.5u}
N 2100 950 2120 950 {lab=ib}
C {lab_pin.sym} 2120 950 0 0 {name=l156 lab=ib}
N 2060 980 2040 980 {lab=r3}
C {lab_pin.sym} 2040 980 0 1 {name=l157 lab=r3}
N 2100 1010 2120 1010 {lab=sw3}
C {lab_pin.sym} 2120 1010 0 0 {name=l158 lab=sw3}
N 2100 980 2120 980 {lab=vss}
C {lab_pin.sym} 2120 980 0 0 {name=l159 lab=vss}
T {drain switch, on when r high} 2190 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=MSEG4_1 model=sg13_hv_nmos spiceprefix=X ng=16 m=1 w=4.8u l=10u}
N 2620 -30 2640 -30 {lab=seg4_1}
C {lab_pin.sym} 2640 -30 0 0 {name=l160 lab=seg4_1}
N 2580 0 2560 0 {lab=iref}
C {lab_pin.sym} 2560 0 0 1 {name=l161 lab=iref}
N 2620 30 2640 30 {lab=vss}
C {lab_pin.sym} 2640 30 0 0 {name=l162 lab=vss}
N 2620 0 2640 0 {lab=vss}
C {lab_pin.sym} 2640 0 0 0 {name=l163 lab=vss}
T {16 units} 2710 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 140 0 0 {name=MSEG4_2 model=sg13_hv_nmos spiceprefix=X ng=16 m=1 w=4.8u l=10u}
N 2620 110 2640 110 {lab=seg4_2}
C {lab_pin.sym} 2640 110 0 0 {name=l164 lab=seg4_2}
N 2580 140 2560 140 {lab=iref}
C {lab_pin.sym} 2560 140 0 1 {name=l165 lab=iref}
N 2620 170 2640 170 {lab=seg4_1}
C {lab_pin.sym} 2640 170 0 0 {name=l166 lab=seg4_1}
N 2620 140 2640 140 {lab=vss}
C {lab_pin.sym} 2640 140 0 0 {name=l167 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 280 0 0 {name=MSEG4_3 model=sg13_hv_nmos spiceprefix=X ng=16 m=1 w=4.8u l=10u}
N 2620 250 2640 250 {lab=seg4_3}
C {lab_pin.sym} 2640 250 0 0 {name=l168 lab=seg4_3}
N 2580 280 2560 280 {lab=iref}
C {lab_pin.sym} 2560 280 0 1 {name=l169 lab=iref}
N 2620 310 2640 310 {lab=seg4_2}
C {lab_pin.sym} 2640 310 0 0 {name=l170 lab=seg4_2}
N 2620 280 2640 280 {lab=vss}
C {lab_pin.sym} 2640 280 0 0 {name=l171 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 420 0 0 {name=MSEG4_4 model=sg13_hv_nmos spiceprefix=X ng=16 m=1 w=4.8u l=10u}
N 2620 390 2640 390 {lab=seg4_4}
C {lab_pin.sym} 2640 390 0 0 {name=l172 lab=seg4_4}
N 2580 420 2560 420 {lab=iref}
C {lab_pin.sym} 2560 420 0 1 {name=l173 lab=iref}
N 2620 450 2640 450 {lab=seg4_3}
C {lab_pin.sym} 2640 450 0 0 {name=l174 lab=seg4_3}
N 2620 420 2640 420 {lab=vss}
C {lab_pin.sym} 2640 420 0 0 {name=l175 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 560 0 0 {name=MSEG4_5 model=sg13_hv_nmos spiceprefix=X ng=16 m=1 w=4.8u l=10u}
N 2620 530 2640 530 {lab=seg4_5}
C {lab_pin.sym} 2640 530 0 0 {name=l176 lab=seg4_5}
N 2580 560 2560 560 {lab=iref}
C {lab_pin.sym} 2560 560 0 1 {name=l177 lab=iref}
N 2620 590 2640 590 {lab=seg4_4}
C {lab_pin.sym} 2640 590 0 0 {name=l178 lab=seg4_4}
N 2620 560 2640 560 {lab=vss}
C {lab_pin.sym} 2640 560 0 0 {name=l179 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 700 0 0 {name=MSEG4_6 model=sg13_hv_nmos spiceprefix=X ng=16 m=1 w=4.8u l=10u}
N 2620 670 2640 670 {lab=seg4_6}
C {lab_pin.sym} 2640 670 0 0 {name=l180 lab=seg4_6}
N 2580 700 2560 700 {lab=iref}
C {lab_pin.sym} 2560 700 0 1 {name=l181 lab=iref}
N 2620 730 2640 730 {lab=seg4_5}
C {lab_pin.sym} 2640 730 0 0 {name=l182 lab=seg4_5}
N 2620 700 2640 700 {lab=vss}
C {lab_pin.sym} 2640 700 0 0 {name=l183 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 840 0 0 {name=MSEG4C model=sg13_hv_nmos spiceprefix=X ng=16 m=1 w=32u l=0.5u}
N 2620 810 2640 810 {lab=sw4}
C {lab_pin.sym} 2640 810 0 0 {name=l184 lab=sw4}
N 2580 840 2560 840 {lab=iref}
C {lab_pin.sym} 2560 840 0 1 {name=l185 lab=iref}
N 2620 870 2640 870 {lab=seg4_6}
C {lab_pin.sym} 2640 870 0 0 {name=l186 lab=seg4_6}
N 2620 840 2640 840 {lab=vss}
C {lab_pin.sym} 2640 840 0 0 {name=l187 lab=vss}
T {self-cascode top, one 2u/0.5u finger a unit: W/L 400 times the unit's} 2710 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 980 0 0 {name=S4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.5u}
N 2620 950 2640 950 {lab=ib}
C {lab_pin.sym} 2640 950 0 0 {name=l188 lab=ib}
N 2580 980 2560 980 {lab=r4}
C {lab_pin.sym} 2560 980 0 1 {name=l189 lab=r4}
N 2620 1010 2640 1010 {lab=sw4}
C {lab_pin.sym} 2640 1010 0 0 {name=l190 lab=sw4}
N 2620 980 2640 980 {lab=vss}
C {lab_pin.sym} 2640 980 0 0 {name=l191 lab=vss}
T {drain switch, on when r high} 2710 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 0 0 0 {name=MSEG5_1 model=sg13_hv_nmos spiceprefix=X ng=32 m=1 w=9.6u l=10u}
N 3140 -30 3160 -30 {lab=seg5_1}
C {lab_pin.sym} 3160 -30 0 0 {name=l192 lab=seg5_1}
N 3100 0 3080 0 {lab=iref}
C {lab_pin.sym} 3080 0 0 1 {name=l193 lab=iref}
N 3140 30 3160 30 {lab=vss}
C {lab_pin.sym} 3160 30 0 0 {name=l194 lab=vss}
N 3140 0 3160 0 {lab=vss}
C {lab_pin.sym} 3160 0 0 0 {name=l195 lab=vss}
T {32 units} 3230 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 140 0 0 {name=MSEG5_2 model=sg13_hv_nmos spiceprefix=X ng=32 m=1 w=9.6u l=10u}
N 3140 110 3160 110 {lab=seg5_2}
C {lab_pin.sym} 3160 110 0 0 {name=l196 lab=seg5_2}
N 3100 140 3080 140 {lab=iref}
C {lab_pin.sym} 3080 140 0 1 {name=l197 lab=iref}
N 3140 170 3160 170 {lab=seg5_1}
C {lab_pin.sym} 3160 170 0 0 {name=l198 lab=seg5_1}
N 3140 140 3160 140 {lab=vss}
C {lab_pin.sym} 3160 140 0 0 {name=l199 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 280 0 0 {name=MSEG5_3 model=sg13_hv_nmos spiceprefix=X ng=32 m=1 w=9.6u l=10u}
N 3140 250 3160 250 {lab=seg5_3}
C {lab_pin.sym} 3160 250 0 0 {name=l200 lab=seg5_3}
N 3100 280 3080 280 {lab=iref}
C {lab_pin.sym} 3080 280 0 1 {name=l201 lab=iref}
N 3140 310 3160 310 {lab=seg5_2}
C {lab_pin.sym} 3160 310 0 0 {name=l202 lab=seg5_2}
N 3140 280 3160 280 {lab=vss}
C {lab_pin.sym} 3160 280 0 0 {name=l203 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 420 0 0 {name=MSEG5_4 model=sg13_hv_nmos spiceprefix=X ng=32 m=1 w=9.6u l=10u}
N 3140 390 3160 390 {lab=seg5_4}
C {lab_pin.sym} 3160 390 0 0 {name=l204 lab=seg5_4}
N 3100 420 3080 420 {lab=iref}
C {lab_pin.sym} 3080 420 0 1 {name=l205 lab=iref}
N 3140 450 3160 450 {lab=seg5_3}
C {lab_pin.sym} 3160 450 0 0 {name=l206 lab=seg5_3}
N 3140 420 3160 420 {lab=vss}
C {lab_pin.sym} 3160 420 0 0 {name=l207 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 560 0 0 {name=MSEG5_5 model=sg13_hv_nmos spiceprefix=X ng=32 m=1 w=9.6u l=10u}
N 3140 530 3160 530 {lab=seg5_5}
C {lab_pin.sym} 3160 530 0 0 {name=l208 lab=seg5_5}
N 3100 560 3080 560 {lab=iref}
C {lab_pin.sym} 3080 560 0 1 {name=l209 lab=iref}
N 3140 590 3160 590 {lab=seg5_4}
C {lab_pin.sym} 3160 590 0 0 {name=l210 lab=seg5_4}
N 3140 560 3160 560 {lab=vss}
C {lab_pin.sym} 3160 560 0 0 {name=l211 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 700 0 0 {name=MSEG5_6 model=sg13_hv_nmos spiceprefix=X ng=32 m=1 w=9.6u l=10u}
N 3140 670 3160 670 {lab=seg5_6}
C {lab_pin.sym} 3160 670 0 0 {name=l212 lab=seg5_6}
N 3100 700 3080 700 {lab=iref}
C {lab_pin.sym} 3080 700 0 1 {name=l213 lab=iref}
N 3140 730 3160 730 {lab=seg5_5}
C {lab_pin.sym} 3160 730 0 0 {name=l214 lab=seg5_5}
N 3140 700 3160 700 {lab=vss}
C {lab_pin.sym} 3160 700 0 0 {name=l215 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 840 0 0 {name=MSEG5C model=sg13_hv_nmos spiceprefix=X ng=32 m=1 w=64u l=0.5u}
N 3140 810 3160 810 {lab=sw5}
C {lab_pin.sym} 3160 810 0 0 {name=l216 lab=sw5}
N 3100 840 3080 840 {lab=iref}
C {lab_pin.sym} 3080 840 0 1 {name=l217 lab=iref}
N 3140 870 3160 870 {lab=seg5_6}
C {lab_pin.sym} 3160 870 0 0 {name=l218 lab=seg5_6}
N 3140 840 3160 840 {lab=vss}
C {lab_pin.sym} 3160 840 0 0 {name=l219 lab=vss}
T {self-cascode top, one 2u/0.5u finger a unit: W/L 400 times the unit's} 3230 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 980 0 0 {name=S5 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.5u}
N 3140 950 3160 950 {lab=ib}
C {lab_pin.sym} 3160 950 0 0 {name=l220 lab=ib}
N 3100 980 3080 980 {lab=r5}
C {lab_pin.sym} 3080 980 0 1 {name=l221 lab=r5}
N 3140 1010 3160 1010 {lab=sw5}
C {lab_pin.sym} 3160 1010 0 0 {name=l222 lab=sw5}
N 3140 980 3160 980 {lab=vss}
C {lab_pin.sym} 3160 980 0 0 {name=l223 lab=vss}
T {drain switch, on when r high} 3230 960 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 3640 0 0 0 {name=CW1 model=cparasitic spiceprefix=X C=30f}
N 3640 -30 3640 -50 {lab=iref}
C {lab_pin.sym} 3640 -50 0 0 {name=l224 lab=iref}
N 3640 30 3640 50 {lab=vss}
C {lab_pin.sym} 3640 50 0 0 {name=l225 lab=vss}
T {gate line along 98 units} 3750 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 3640 140 0 0 {name=CW2 model=cparasitic spiceprefix=X C=20f}
N 3640 110 3640 90 {lab=ib}
C {lab_pin.sym} 3640 90 0 0 {name=l226 lab=ib}
N 3640 170 3640 190 {lab=vss}
C {lab_pin.sym} 3640 190 0 0 {name=l227 lab=vss}
T {output routing to the pin} 3750 120 0 0 0.18 0.18 {}
