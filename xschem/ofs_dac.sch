v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/ofs_dac.py: edit that file, not this one.} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=iref}
C {iopin.sym} -400 -110 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=s0}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=s1}
C {iopin.sym} -400 -20 0 0 {name=p6 lab=s2}
C {iopin.sym} -400 10 0 0 {name=p7 lab=s3}
C {iopin.sym} -400 40 0 0 {name=p8 lab=s4}
C {iopin.sym} -400 70 0 0 {name=p9 lab=s5}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MREF_1 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=4u l=10u}
N 20 -30 40 -30 {lab=iref}
C {lab_pin.sym} 40 -30 0 0 {name=l0 lab=iref}
N -20 0 -40 0 {lab=iref}
C {lab_pin.sym} -40 0 0 1 {name=l1 lab=iref}
N 20 30 40 30 {lab=vss}
C {lab_pin.sym} 40 30 0 0 {name=l2 lab=vss}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 0 {name=l3 lab=vss}
T {4 fingers of 1u/10u, diode. Series-parallel division: no steering or dump per bit} 110 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MBIT4_1 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=8u l=10u}
N 20 110 40 110 {lab=bit4_1}
C {lab_pin.sym} 40 110 0 0 {name=l4 lab=bit4_1}
N -20 140 -40 140 {lab=iref}
C {lab_pin.sym} -40 140 0 1 {name=l5 lab=iref}
N 20 170 40 170 {lab=vss}
C {lab_pin.sym} 40 170 0 0 {name=l6 lab=vss}
N 20 140 40 140 {lab=vss}
C {lab_pin.sym} 40 140 0 0 {name=l7 lab=vss}
T {16 LSB: 8 fingers, 8 in series} 110 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MBIT4_2 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=8u l=10u}
N 20 250 40 250 {lab=bit4_2}
C {lab_pin.sym} 40 250 0 0 {name=l8 lab=bit4_2}
N -20 280 -40 280 {lab=iref}
C {lab_pin.sym} -40 280 0 1 {name=l9 lab=iref}
N 20 310 40 310 {lab=bit4_1}
C {lab_pin.sym} 40 310 0 0 {name=l10 lab=bit4_1}
N 20 280 40 280 {lab=vss}
C {lab_pin.sym} 40 280 0 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MBIT4_3 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=8u l=10u}
N 20 390 40 390 {lab=bit4_3}
C {lab_pin.sym} 40 390 0 0 {name=l12 lab=bit4_3}
N -20 420 -40 420 {lab=iref}
C {lab_pin.sym} -40 420 0 1 {name=l13 lab=iref}
N 20 450 40 450 {lab=bit4_2}
C {lab_pin.sym} 40 450 0 0 {name=l14 lab=bit4_2}
N 20 420 40 420 {lab=vss}
C {lab_pin.sym} 40 420 0 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 560 0 0 {name=MBIT4_4 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=8u l=10u}
N 20 530 40 530 {lab=bit4_4}
C {lab_pin.sym} 40 530 0 0 {name=l16 lab=bit4_4}
N -20 560 -40 560 {lab=iref}
C {lab_pin.sym} -40 560 0 1 {name=l17 lab=iref}
N 20 590 40 590 {lab=bit4_3}
C {lab_pin.sym} 40 590 0 0 {name=l18 lab=bit4_3}
N 20 560 40 560 {lab=vss}
C {lab_pin.sym} 40 560 0 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MBIT4_5 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=8u l=10u}
N 20 670 40 670 {lab=bit4_5}
C {lab_pin.sym} 40 670 0 0 {name=l20 lab=bit4_5}
N -20 700 -40 700 {lab=iref}
C {lab_pin.sym} -40 700 0 1 {name=l21 lab=iref}
N 20 730 40 730 {lab=bit4_4}
C {lab_pin.sym} 40 730 0 0 {name=l22 lab=bit4_4}
N 20 700 40 700 {lab=vss}
C {lab_pin.sym} 40 700 0 0 {name=l23 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=MBIT4_6 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=8u l=10u}
N 20 810 40 810 {lab=bit4_6}
C {lab_pin.sym} 40 810 0 0 {name=l24 lab=bit4_6}
N -20 840 -40 840 {lab=iref}
C {lab_pin.sym} -40 840 0 1 {name=l25 lab=iref}
N 20 870 40 870 {lab=bit4_5}
C {lab_pin.sym} 40 870 0 0 {name=l26 lab=bit4_5}
N 20 840 40 840 {lab=vss}
C {lab_pin.sym} 40 840 0 0 {name=l27 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 980 0 0 {name=MBIT4_7 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=8u l=10u}
N 20 950 40 950 {lab=bit4_7}
C {lab_pin.sym} 40 950 0 0 {name=l28 lab=bit4_7}
N -20 980 -40 980 {lab=iref}
C {lab_pin.sym} -40 980 0 1 {name=l29 lab=iref}
N 20 1010 40 1010 {lab=bit4_6}
C {lab_pin.sym} 40 1010 0 0 {name=l30 lab=bit4_6}
N 20 980 40 980 {lab=vss}
C {lab_pin.sym} 40 980 0 0 {name=l31 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MBIT4_8 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=8u l=10u}
N 540 -30 560 -30 {lab=d4}
C {lab_pin.sym} 560 -30 0 0 {name=l32 lab=d4}
N 500 0 480 0 {lab=iref}
C {lab_pin.sym} 480 0 0 1 {name=l33 lab=iref}
N 540 30 560 30 {lab=bit4_7}
C {lab_pin.sym} 560 30 0 0 {name=l34 lab=bit4_7}
N 540 0 560 0 {lab=vss}
C {lab_pin.sym} 560 0 0 0 {name=l35 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 140 0 0 {name=MBIT3_1 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=4u l=10u}
N 540 110 560 110 {lab=bit3_1}
C {lab_pin.sym} 560 110 0 0 {name=l36 lab=bit3_1}
N 500 140 480 140 {lab=iref}
C {lab_pin.sym} 480 140 0 1 {name=l37 lab=iref}
N 540 170 560 170 {lab=vss}
C {lab_pin.sym} 560 170 0 0 {name=l38 lab=vss}
N 540 140 560 140 {lab=vss}
C {lab_pin.sym} 560 140 0 0 {name=l39 lab=vss}
T {8 LSB: 4 fingers, 8 in series} 630 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 280 0 0 {name=MBIT3_2 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=4u l=10u}
N 540 250 560 250 {lab=bit3_2}
C {lab_pin.sym} 560 250 0 0 {name=l40 lab=bit3_2}
N 500 280 480 280 {lab=iref}
C {lab_pin.sym} 480 280 0 1 {name=l41 lab=iref}
N 540 310 560 310 {lab=bit3_1}
C {lab_pin.sym} 560 310 0 0 {name=l42 lab=bit3_1}
N 540 280 560 280 {lab=vss}
C {lab_pin.sym} 560 280 0 0 {name=l43 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 420 0 0 {name=MBIT3_3 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=4u l=10u}
N 540 390 560 390 {lab=bit3_3}
C {lab_pin.sym} 560 390 0 0 {name=l44 lab=bit3_3}
N 500 420 480 420 {lab=iref}
C {lab_pin.sym} 480 420 0 1 {name=l45 lab=iref}
N 540 450 560 450 {lab=bit3_2}
C {lab_pin.sym} 560 450 0 0 {name=l46 lab=bit3_2}
N 540 420 560 420 {lab=vss}
C {lab_pin.sym} 560 420 0 0 {name=l47 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 560 0 0 {name=MBIT3_4 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=4u l=10u}
N 540 530 560 530 {lab=bit3_4}
C {lab_pin.sym} 560 530 0 0 {name=l48 lab=bit3_4}
N 500 560 480 560 {lab=iref}
C {lab_pin.sym} 480 560 0 1 {name=l49 lab=iref}
N 540 590 560 590 {lab=bit3_3}
C {lab_pin.sym} 560 590 0 0 {name=l50 lab=bit3_3}
N 540 560 560 560 {lab=vss}
C {lab_pin.sym} 560 560 0 0 {name=l51 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 700 0 0 {name=MBIT3_5 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=4u l=10u}
N 540 670 560 670 {lab=bit3_5}
C {lab_pin.sym} 560 670 0 0 {name=l52 lab=bit3_5}
N 500 700 480 700 {lab=iref}
C {lab_pin.sym} 480 700 0 1 {name=l53 lab=iref}
N 540 730 560 730 {lab=bit3_4}
C {lab_pin.sym} 560 730 0 0 {name=l54 lab=bit3_4}
N 540 700 560 700 {lab=vss}
C {lab_pin.sym} 560 700 0 0 {name=l55 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 840 0 0 {name=MBIT3_6 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=4u l=10u}
N 540 810 560 810 {lab=bit3_6}
C {lab_pin.sym} 560 810 0 0 {name=l56 lab=bit3_6}
N 500 840 480 840 {lab=iref}
C {lab_pin.sym} 480 840 0 1 {name=l57 lab=iref}
N 540 870 560 870 {lab=bit3_5}
C {lab_pin.sym} 560 870 0 0 {name=l58 lab=bit3_5}
N 540 840 560 840 {lab=vss}
C {lab_pin.sym} 560 840 0 0 {name=l59 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 980 0 0 {name=MBIT3_7 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=4u l=10u}
N 540 950 560 950 {lab=bit3_7}
C {lab_pin.sym} 560 950 0 0 {name=l60 lab=bit3_7}
N 500 980 480 980 {lab=iref}
C {lab_pin.sym} 480 980 0 1 {name=l61 lab=iref}
N 540 1010 560 1010 {lab=bit3_6}
C {lab_pin.sym} 560 1010 0 0 {name=l62 lab=bit3_6}
N 540 980 560 980 {lab=vss}
C {lab_pin.sym} 560 980 0 0 {name=l63 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MBIT3_8 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=4u l=10u}
N 1060 -30 1080 -30 {lab=d3}
C {lab_pin.sym} 1080 -30 0 0 {name=l64 lab=d3}
N 1020 0 1000 0 {lab=iref}
C {lab_pin.sym} 1000 0 0 1 {name=l65 lab=iref}
N 1060 30 1080 30 {lab=bit3_7}
C {lab_pin.sym} 1080 30 0 0 {name=l66 lab=bit3_7}
N 1060 0 1080 0 {lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l67 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 140 0 0 {name=MBIT2_1 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=2u l=10u}
N 1060 110 1080 110 {lab=bit2_1}
C {lab_pin.sym} 1080 110 0 0 {name=l68 lab=bit2_1}
N 1020 140 1000 140 {lab=iref}
C {lab_pin.sym} 1000 140 0 1 {name=l69 lab=iref}
N 1060 170 1080 170 {lab=vss}
C {lab_pin.sym} 1080 170 0 0 {name=l70 lab=vss}
N 1060 140 1080 140 {lab=vss}
C {lab_pin.sym} 1080 140 0 0 {name=l71 lab=vss}
T {4 LSB: 2 fingers, 8 in series} 1150 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 280 0 0 {name=MBIT2_2 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=2u l=10u}
N 1060 250 1080 250 {lab=bit2_2}
C {lab_pin.sym} 1080 250 0 0 {name=l72 lab=bit2_2}
N 1020 280 1000 280 {lab=iref}
C {lab_pin.sym} 1000 280 0 1 {name=l73 lab=iref}
N 1060 310 1080 310 {lab=bit2_1}
C {lab_pin.sym} 1080 310 0 0 {name=l74 lab=bit2_1}
N 1060 280 1080 280 {lab=vss}
C {lab_pin.sym} 1080 280 0 0 {name=l75 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 420 0 0 {name=MBIT2_3 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=2u l=10u}
N 1060 390 1080 390 {lab=bit2_3}
C {lab_pin.sym} 1080 390 0 0 {name=l76 lab=bit2_3}
N 1020 420 1000 420 {lab=iref}
C {lab_pin.sym} 1000 420 0 1 {name=l77 lab=iref}
N 1060 450 1080 450 {lab=bit2_2}
C {lab_pin.sym} 1080 450 0 0 {name=l78 lab=bit2_2}
N 1060 420 1080 420 {lab=vss}
C {lab_pin.sym} 1080 420 0 0 {name=l79 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 560 0 0 {name=MBIT2_4 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=2u l=10u}
N 1060 530 1080 530 {lab=bit2_4}
C {lab_pin.sym} 1080 530 0 0 {name=l80 lab=bit2_4}
N 1020 560 1000 560 {lab=iref}
C {lab_pin.sym} 1000 560 0 1 {name=l81 lab=iref}
N 1060 590 1080 590 {lab=bit2_3}
C {lab_pin.sym} 1080 590 0 0 {name=l82 lab=bit2_3}
N 1060 560 1080 560 {lab=vss}
C {lab_pin.sym} 1080 560 0 0 {name=l83 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 700 0 0 {name=MBIT2_5 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=2u l=10u}
N 1060 670 1080 670 {lab=bit2_5}
C {lab_pin.sym} 1080 670 0 0 {name=l84 lab=bit2_5}
N 1020 700 1000 700 {lab=iref}
C {lab_pin.sym} 1000 700 0 1 {name=l85 lab=iref}
N 1060 730 1080 730 {lab=bit2_4}
C {lab_pin.sym} 1080 730 0 0 {name=l86 lab=bit2_4}
N 1060 700 1080 700 {lab=vss}
C {lab_pin.sym} 1080 700 0 0 {name=l87 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 840 0 0 {name=MBIT2_6 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=2u l=10u}
N 1060 810 1080 810 {lab=bit2_6}
C {lab_pin.sym} 1080 810 0 0 {name=l88 lab=bit2_6}
N 1020 840 1000 840 {lab=iref}
C {lab_pin.sym} 1000 840 0 1 {name=l89 lab=iref}
N 1060 870 1080 870 {lab=bit2_5}
C {lab_pin.sym} 1080 870 0 0 {name=l90 lab=bit2_5}
N 1060 840 1080 840 {lab=vss}
C {lab_pin.sym} 1080 840 0 0 {name=l91 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 980 0 0 {name=MBIT2_7 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=2u l=10u}
N 1060 950 1080 950 {lab=bit2_7}
C {lab_pin.sym} 1080 950 0 0 {name=l92 lab=bit2_7}
N 1020 980 1000 980 {lab=iref}
C {lab_pin.sym} 1000 980 0 1 {name=l93 lab=iref}
N 1060 1010 1080 1010 {lab=bit2_6}
C {lab_pin.sym} 1080 1010 0 0 {name=l94 lab=bit2_6}
N 1060 980 1080 980 {lab=vss}
C {lab_pin.sym} 1080 980 0 0 {name=l95 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MBIT2_8 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=2u l=10u}
N 1580 -30 1600 -30 {lab=d2}
C {lab_pin.sym} 1600 -30 0 0 {name=l96 lab=d2}
N 1540 0 1520 0 {lab=iref}
C {lab_pin.sym} 1520 0 0 1 {name=l97 lab=iref}
N 1580 30 1600 30 {lab=bit2_7}
C {lab_pin.sym} 1600 30 0 0 {name=l98 lab=bit2_7}
N 1580 0 1600 0 {lab=vss}
C {lab_pin.sym} 1600 0 0 0 {name=l99 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 140 0 0 {name=MBIT1_1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 1580 110 1600 110 {lab=bit1_1}
C {lab_pin.sym} 1600 110 0 0 {name=l100 lab=bit1_1}
N 1540 140 1520 140 {lab=iref}
C {lab_pin.sym} 1520 140 0 1 {name=l101 lab=iref}
N 1580 170 1600 170 {lab=vss}
C {lab_pin.sym} 1600 170 0 0 {name=l102 lab=vss}
N 1580 140 1600 140 {lab=vss}
C {lab_pin.sym} 1600 140 0 0 {name=l103 lab=vss}
T {2 LSB: 1 finger, 8 in series} 1670 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 280 0 0 {name=MBIT1_2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 1580 250 1600 250 {lab=bit1_2}
C {lab_pin.sym} 1600 250 0 0 {name=l104 lab=bit1_2}
N 1540 280 1520 280 {lab=iref}
C {lab_pin.sym} 1520 280 0 1 {name=l105 lab=iref}
N 1580 310 1600 310 {lab=bit1_1}
C {lab_pin.sym} 1600 310 0 0 {name=l106 lab=bit1_1}
N 1580 280 1600 280 {lab=vss}
C {lab_pin.sym} 1600 280 0 0 {name=l107 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 420 0 0 {name=MBIT1_3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 1580 390 1600 390 {lab=bit1_3}
C {lab_pin.sym} 1600 390 0 0 {name=l108 lab=bit1_3}
N 1540 420 1520 420 {lab=iref}
C {lab_pin.sym} 1520 420 0 1 {name=l109 lab=iref}
N 1580 450 1600 450 {lab=bit1_2}
C {lab_pin.sym} 1600 450 0 0 {name=l110 lab=bit1_2}
N 1580 420 1600 420 {lab=vss}
C {lab_pin.sym} 1600 420 0 0 {name=l111 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 560 0 0 {name=MBIT1_4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 1580 530 1600 530 {lab=bit1_4}
C {lab_pin.sym} 1600 530 0 0 {name=l112 lab=bit1_4}
N 1540 560 1520 560 {lab=iref}
C {lab_pin.sym} 1520 560 0 1 {name=l113 lab=iref}
N 1580 590 1600 590 {lab=bit1_3}
C {lab_pin.sym} 1600 590 0 0 {name=l114 lab=bit1_3}
N 1580 560 1600 560 {lab=vss}
C {lab_pin.sym} 1600 560 0 0 {name=l115 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 700 0 0 {name=MBIT1_5 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 1580 670 1600 670 {lab=bit1_5}
C {lab_pin.sym} 1600 670 0 0 {name=l116 lab=bit1_5}
N 1540 700 1520 700 {lab=iref}
C {lab_pin.sym} 1520 700 0 1 {name=l117 lab=iref}
N 1580 730 1600 730 {lab=bit1_4}
C {lab_pin.sym} 1600 730 0 0 {name=l118 lab=bit1_4}
N 1580 700 1600 700 {lab=vss}
C {lab_pin.sym} 1600 700 0 0 {name=l119 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 840 0 0 {name=MBIT1_6 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 1580 810 1600 810 {lab=bit1_6}
C {lab_pin.sym} 1600 810 0 0 {name=l120 lab=bit1_6}
N 1540 840 1520 840 {lab=iref}
C {lab_pin.sym} 1520 840 0 1 {name=l121 lab=iref}
N 1580 870 1600 870 {lab=bit1_5}
C {lab_pin.sym} 1600 870 0 0 {name=l122 lab=bit1_5}
N 1580 840 1600 840 {lab=vss}
C {lab_pin.sym} 1600 840 0 0 {name=l123 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 980 0 0 {name=MBIT1_7 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 1580 950 1600 950 {lab=bit1_7}
C {lab_pin.sym} 1600 950 0 0 {name=l124 lab=bit1_7}
N 1540 980 1520 980 {lab=iref}
C {lab_pin.sym} 1520 980 0 1 {name=l125 lab=iref}
N 1580 1010 1600 1010 {lab=bit1_6}
C {lab_pin.sym} 1600 1010 0 0 {name=l126 lab=bit1_6}
N 1580 980 1600 980 {lab=vss}
C {lab_pin.sym} 1600 980 0 0 {name=l127 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 0 0 0 {name=MBIT1_8 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 2100 -30 2120 -30 {lab=d1}
C {lab_pin.sym} 2120 -30 0 0 {name=l128 lab=d1}
N 2060 0 2040 0 {lab=iref}
C {lab_pin.sym} 2040 0 0 1 {name=l129 lab=iref}
N 2100 30 2120 30 {lab=bit1_7}
C {lab_pin.sym} 2120 30 0 0 {name=l130 lab=bit1_7}
N 2100 0 2120 0 {lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l131 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 140 0 0 {name=MBIT0_1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 2100 110 2120 110 {lab=bit0_1}
C {lab_pin.sym} 2120 110 0 0 {name=l132 lab=bit0_1}
N 2060 140 2040 140 {lab=iref}
C {lab_pin.sym} 2040 140 0 1 {name=l133 lab=iref}
N 2100 170 2120 170 {lab=vss}
C {lab_pin.sym} 2120 170 0 0 {name=l134 lab=vss}
N 2100 140 2120 140 {lab=vss}
C {lab_pin.sym} 2120 140 0 0 {name=l135 lab=vss}
T {LSB: 1 finger, 16 in series} 2190 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 280 0 0 {name=MBIT0_2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 2100 250 2120 250 {lab=bit0_2}
C {lab_pin.sym} 2120 250 0 0 {name=l136 lab=bit0_2}
N 2060 280 2040 280 {lab=iref}
C {lab_pin.sym} 2040 280 0 1 {name=l137 lab=iref}
N 2100 310 2120 310 {lab=bit0_1}
C {lab_pin.sym} 2120 310 0 0 {name=l138 lab=bit0_1}
N 2100 280 2120 280 {lab=vss}
C {lab_pin.sym} 2120 280 0 0 {name=l139 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 420 0 0 {name=MBIT0_3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 2100 390 2120 390 {lab=bit0_3}
C {lab_pin.sym} 2120 390 0 0 {name=l140 lab=bit0_3}
N 2060 420 2040 420 {lab=iref}
C {lab_pin.sym} 2040 420 0 1 {name=l141 lab=iref}
N 2100 450 2120 450 {lab=bit0_2}
C {lab_pin.sym} 2120 450 0 0 {name=l142 lab=bit0_2}
N 2100 420 2120 420 {lab=vss}
C {lab_pin.sym} 2120 420 0 0 {name=l143 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 560 0 0 {name=MBIT0_4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 2100 530 2120 530 {lab=bit0_4}
C {lab_pin.sym} 2120 530 0 0 {name=l144 lab=bit0_4}
N 2060 560 2040 560 {lab=iref}
C {lab_pin.sym} 2040 560 0 1 {name=l145 lab=iref}
N 2100 590 2120 590 {lab=bit0_3}
C {lab_pin.sym} 2120 590 0 0 {name=l146 lab=bit0_3}
N 2100 560 2120 560 {lab=vss}
C {lab_pin.sym} 2120 560 0 0 {name=l147 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 700 0 0 {name=MBIT0_5 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 2100 670 2120 670 {lab=bit0_5}
C {lab_pin.sym} 2120 670 0 0 {name=l148 lab=bit0_5}
N 2060 700 2040 700 {lab=iref}
C {lab_pin.sym} 2040 700 0 1 {name=l149 lab=iref}
N 2100 730 2120 730 {lab=bit0_4}
C {lab_pin.sym} 2120 730 0 0 {name=l150 lab=bit0_4}
N 2100 700 2120 700 {lab=vss}
C {lab_pin.sym} 2120 700 0 0 {name=l151 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 840 0 0 {name=MBIT0_6 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 2100 810 2120 810 {lab=bit0_6}
C {lab_pin.sym} 2120 810 0 0 {name=l152 lab=bit0_6}
N 2060 840 2040 840 {lab=iref}
C {lab_pin.sym} 2040 840 0 1 {name=l153 lab=iref}
N 2100 870 2120 870 {lab=bit0_5}
C {lab_pin.sym} 2120 870 0 0 {name=l154 lab=bit0_5}
N 2100 840 2120 840 {lab=vss}
C {lab_pin.sym} 2120 840 0 0 {name=l155 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 980 0 0 {name=MBIT0_7 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 2100 950 2120 950 {lab=bit0_7}
C {lab_pin.sym} 2120 950 0 0 {name=l156 lab=bit0_7}
N 2060 980 2040 980 {lab=iref}
C {lab_pin.sym} 2040 980 0 1 {name=l157 lab=iref}
N 2100 1010 2120 1010 {lab=bit0_6}
C {lab_pin.sym} 2120 1010 0 0 {name=l158 lab=bit0_6}
N 2100 980 2120 980 {lab=vss}
C {lab_pin.sym} 2120 980 0 0 {name=l159 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=MBIT0_8 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 2620 -30 2640 -30 {lab=bit0_8}
C {lab_pin.sym} 2640 -30 0 0 {name=l160 lab=bit0_8}
N 2580 0 2560 0 {lab=iref}
C {lab_pin.sym} 2560 0 0 1 {name=l161 lab=iref}
N 2620 30 2640 30 {lab=bit0_7}
C {lab_pin.sym} 2640 30 0 0 {name=l162 lab=bit0_7}
N 2620 0 2640 0 {lab=vss}
C {lab_pin.sym} 2640 0 0 0 {name=l163 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 140 0 0 {name=MBIT0_9 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 2620 110 2640 110 {lab=bit0_9}
C {lab_pin.sym} 2640 110 0 0 {name=l164 lab=bit0_9}
N 2580 140 2560 140 {lab=iref}
C {lab_pin.sym} 2560 140 0 1 {name=l165 lab=iref}
N 2620 170 2640 170 {lab=bit0_8}
C {lab_pin.sym} 2640 170 0 0 {name=l166 lab=bit0_8}
N 2620 140 2640 140 {lab=vss}
C {lab_pin.sym} 2640 140 0 0 {name=l167 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 280 0 0 {name=MBIT0_10 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 2620 250 2640 250 {lab=bit0_10}
C {lab_pin.sym} 2640 250 0 0 {name=l168 lab=bit0_10}
N 2580 280 2560 280 {lab=iref}
C {lab_pin.sym} 2560 280 0 1 {name=l169 lab=iref}
N 2620 310 2640 310 {lab=bit0_9}
C {lab_pin.sym} 2640 310 0 0 {name=l170 lab=bit0_9}
N 2620 280 2640 280 {lab=vss}
C {lab_pin.sym} 2640 280 0 0 {name=l171 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 420 0 0 {name=MBIT0_11 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 2620 390 2640 390 {lab=bit0_11}
C {lab_pin.sym} 2640 390 0 0 {name=l172 lab=bit0_11}
N 2580 420 2560 420 {lab=iref}
C {lab_pin.sym} 2560 420 0 1 {name=l173 lab=iref}
N 2620 450 2640 450 {lab=bit0_10}
C {lab_pin.sym} 2640 450 0 0 {name=l174 lab=bit0_10}
N 2620 420 2640 420 {lab=vss}
C {lab_pin.sym} 2640 420 0 0 {name=l175 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 560 0 0 {name=MBIT0_12 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 2620 530 2640 530 {lab=bit0_12}
C {lab_pin.sym} 2640 530 0 0 {name=l176 lab=bit0_12}
N 2580 560 2560 560 {lab=iref}
C {lab_pin.sym} 2560 560 0 1 {name=l177 lab=iref}
N 2620 590 2640 590 {lab=bit0_11}
C {lab_pin.sym} 2640 590 0 0 {name=l178 lab=bit0_11}
N 2620 560 2640 560 {lab=vss}
C {lab_pin.sym} 2640 560 0 0 {name=l179 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 700 0 0 {name=MBIT0_13 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 2620 670 2640 670 {lab=bit0_13}
C {lab_pin.sym} 2640 670 0 0 {name=l180 lab=bit0_13}
N 2580 700 2560 700 {lab=iref}
C {lab_pin.sym} 2560 700 0 1 {name=l181 lab=iref}
N 2620 730 2640 730 {lab=bit0_12}
C {lab_pin.sym} 2640 730 0 0 {name=l182 lab=bit0_12}
N 2620 700 2640 700 {lab=vss}
C {lab_pin.sym} 2640 700 0 0 {name=l183 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 840 0 0 {name=MBIT0_14 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 2620 810 2640 810 {lab=bit0_14}
C {lab_pin.sym} 2640 810 0 0 {name=l184 lab=bit0_14}
N 2580 840 2560 840 {lab=iref}
C {lab_pin.sym} 2560 840 0 1 {name=l185 lab=iref}
N 2620 870 2640 870 {lab=bit0_13}
C {lab_pin.sym} 2640 870 0 0 {name=l186 lab=bit0_13}
N 2620 840 2640 840 {lab=vss}
C {lab_pin.sym} 2640 840 0 0 {name=l187 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 980 0 0 {name=MBIT0_15 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 2620 950 2640 950 {lab=bit0_15}
C {lab_pin.sym} 2640 950 0 0 {name=l188 lab=bit0_15}
N 2580 980 2560 980 {lab=iref}
C {lab_pin.sym} 2560 980 0 1 {name=l189 lab=iref}
N 2620 1010 2640 1010 {lab=bit0_14}
C {lab_pin.sym} 2640 1010 0 0 {name=l190 lab=bit0_14}
N 2620 980 2640 980 {lab=vss}
C {lab_pin.sym} 2640 980 0 0 {name=l191 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 0 0 0 {name=MBIT0_16 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 3140 -30 3160 -30 {lab=d0}
C {lab_pin.sym} 3160 -30 0 0 {name=l192 lab=d0}
N 3100 0 3080 0 {lab=iref}
C {lab_pin.sym} 3080 0 0 1 {name=l193 lab=iref}
N 3140 30 3160 30 {lab=bit0_15}
C {lab_pin.sym} 3160 30 0 0 {name=l194 lab=bit0_15}
N 3140 0 3160 0 {lab=vss}
C {lab_pin.sym} 3160 0 0 0 {name=l195 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 140 0 0 {name=S0 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=2u}
N 3140 110 3160 110 {lab=mag}
C {lab_pin.sym} 3160 110 0 0 {name=l196 lab=mag}
N 3100 140 3080 140 {lab=s0}
C {lab_pin.sym} 3080 140 0 1 {name=l197 lab=s0}
N 3140 170 3160 170 {lab=d0}
C {lab_pin.sym} 3160 170 0 0 {name=l198 lab=d0}
N 3140 140 3160 140 {lab=vss}
C {lab_pin.sym} 3160 140 0 0 {name=l199 lab=vss}
T {drain switch, on when s high; L 2u for low leakage at 70 C} 3230 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 280 0 0 {name=S1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=2u}
N 3140 250 3160 250 {lab=mag}
C {lab_pin.sym} 3160 250 0 0 {name=l200 lab=mag}
N 3100 280 3080 280 {lab=s1}
C {lab_pin.sym} 3080 280 0 1 {name=l201 lab=s1}
N 3140 310 3160 310 {lab=d1}
C {lab_pin.sym} 3160 310 0 0 {name=l202 lab=d1}
N 3140 280 3160 280 {lab=vss}
C {lab_pin.sym} 3160 280 0 0 {name=l203 lab=vss}
T {drain switch, on when s high; L 2u for low leakage at 70 C} 3230 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 420 0 0 {name=S2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=2u}
N 3140 390 3160 390 {lab=mag}
C {lab_pin.sym} 3160 390 0 0 {name=l204 lab=mag}
N 3100 420 3080 420 {lab=s2}
C {lab_pin.sym} 3080 420 0 1 {name=l205 lab=s2}
N 3140 450 3160 450 {lab=d2}
C {lab_pin.sym} 3160 450 0 0 {name=l206 lab=d2}
N 3140 420 3160 420 {lab=vss}
C {lab_pin.sym} 3160 420 0 0 {name=l207 lab=vss}
T {drain switch, on when s high; L 2u for low leakage at 70 C} 3230 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 560 0 0 {name=S3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=2u}
N 3140 530 3160 530 {lab=mag}
C {lab_pin.sym} 3160 530 0 0 {name=l208 lab=mag}
N 3100 560 3080 560 {lab=s3}
C {lab_pin.sym} 3080 560 0 1 {name=l209 lab=s3}
N 3140 590 3160 590 {lab=d3}
C {lab_pin.sym} 3160 590 0 0 {name=l210 lab=d3}
N 3140 560 3160 560 {lab=vss}
C {lab_pin.sym} 3160 560 0 0 {name=l211 lab=vss}
T {drain switch, on when s high; L 2u for low leakage at 70 C} 3230 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 700 0 0 {name=S4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=2u}
N 3140 670 3160 670 {lab=mag}
C {lab_pin.sym} 3160 670 0 0 {name=l212 lab=mag}
N 3100 700 3080 700 {lab=s4}
C {lab_pin.sym} 3080 700 0 1 {name=l213 lab=s4}
N 3140 730 3160 730 {lab=d4}
C {lab_pin.sym} 3160 730 0 0 {name=l214 lab=d4}
N 3140 700 3160 700 {lab=vss}
C {lab_pin.sym} 3160 700 0 0 {name=l215 lab=vss}
T {drain switch, on when s high; L 2u for low leakage at 70 C} 3230 680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 840 0 0 {name=SN model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=2u}
N 3140 810 3160 810 {lab=out}
C {lab_pin.sym} 3160 810 0 0 {name=l216 lab=out}
N 3100 840 3080 840 {lab=s5n}
C {lab_pin.sym} 3080 840 0 1 {name=l217 lab=s5n}
N 3140 870 3160 870 {lab=mag}
C {lab_pin.sym} 3160 870 0 0 {name=l218 lab=mag}
N 3140 840 3160 840 {lab=vss}
C {lab_pin.sym} 3160 840 0 0 {name=l219 lab=vss}
T {sink switch} 3230 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 980 0 0 {name=SP model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=2u}
N 3140 950 3160 950 {lab=mp}
C {lab_pin.sym} 3160 950 0 0 {name=l220 lab=mp}
N 3100 980 3080 980 {lab=s5}
C {lab_pin.sym} 3080 980 0 1 {name=l221 lab=s5}
N 3140 1010 3160 1010 {lab=mag}
C {lab_pin.sym} 3160 1010 0 0 {name=l222 lab=mag}
N 3140 980 3160 980 {lab=vss}
C {lab_pin.sym} 3160 980 0 0 {name=l223 lab=vss}
T {source switch} 3230 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 0 0 0 {name=MPD model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=10u}
N 3660 30 3680 30 {lab=mp}
C {lab_pin.sym} 3680 30 0 0 {name=l224 lab=mp}
N 3620 0 3600 0 {lab=mp}
C {lab_pin.sym} 3600 0 0 1 {name=l225 lab=mp}
N 3660 -30 3680 -30 {lab=vdd}
C {lab_pin.sym} 3680 -30 0 0 {name=l226 lab=vdd}
N 3660 0 3680 0 {lab=vdd}
C {lab_pin.sym} 3680 0 0 0 {name=l227 lab=vdd}
T {1:1 turn-around, 4u/10u for matching at 62 nA} 3750 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 140 0 0 {name=MPO model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=10u}
N 3660 170 3680 170 {lab=out}
C {lab_pin.sym} 3680 170 0 0 {name=l228 lab=out}
N 3620 140 3600 140 {lab=mp}
C {lab_pin.sym} 3600 140 0 1 {name=l229 lab=mp}
N 3660 110 3680 110 {lab=vdd}
C {lab_pin.sym} 3680 110 0 0 {name=l230 lab=vdd}
N 3660 140 3680 140 {lab=vdd}
C {lab_pin.sym} 3680 140 0 0 {name=l231 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 280 0 0 {name=MIP model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=0.45u}
N 3660 310 3680 310 {lab=s5n}
C {lab_pin.sym} 3680 310 0 0 {name=l232 lab=s5n}
N 3620 280 3600 280 {lab=s5}
C {lab_pin.sym} 3600 280 0 1 {name=l233 lab=s5}
N 3660 250 3680 250 {lab=vdd}
C {lab_pin.sym} 3680 250 0 0 {name=l234 lab=vdd}
N 3660 280 3680 280 {lab=vdd}
C {lab_pin.sym} 3680 280 0 0 {name=l235 lab=vdd}
T {static inverter} 3750 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 420 0 0 {name=MIN model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.5u l=0.45u}
N 3660 390 3680 390 {lab=s5n}
C {lab_pin.sym} 3680 390 0 0 {name=l236 lab=s5n}
N 3620 420 3600 420 {lab=s5}
C {lab_pin.sym} 3600 420 0 1 {name=l237 lab=s5}
N 3660 450 3680 450 {lab=vss}
C {lab_pin.sym} 3680 450 0 0 {name=l238 lab=vss}
N 3660 420 3680 420 {lab=vss}
C {lab_pin.sym} 3680 420 0 0 {name=l239 lab=vss}
T {static inverter} 3750 400 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 3640 560 0 0 {name=CW1 model=cparasitic spiceprefix=X C=20f}
N 3640 530 3640 510 {lab=iref}
C {lab_pin.sym} 3640 510 0 0 {name=l240 lab=iref}
N 3640 590 3640 610 {lab=vss}
C {lab_pin.sym} 3640 610 0 0 {name=l241 lab=vss}
T {gate line along 50 devices} 3750 540 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 3640 700 0 0 {name=CW2 model=cparasitic spiceprefix=X C=10f}
N 3640 670 3640 650 {lab=mag}
C {lab_pin.sym} 3640 650 0 0 {name=l242 lab=mag}
N 3640 730 3640 750 {lab=vss}
C {lab_pin.sym} 3640 750 0 0 {name=l243 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3640 840 0 0 {name=CW3 model=cparasitic spiceprefix=X C=5f}
N 3640 810 3640 790 {lab=mp}
C {lab_pin.sym} 3640 790 0 0 {name=l244 lab=mp}
N 3640 870 3640 890 {lab=vss}
C {lab_pin.sym} 3640 890 0 0 {name=l245 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3640 980 0 0 {name=CW4 model=cparasitic spiceprefix=X C=20f}
N 3640 950 3640 930 {lab=out}
C {lab_pin.sym} 3640 930 0 0 {name=l246 lab=out}
N 3640 1010 3640 1030 {lab=vss}
C {lab_pin.sym} 3640 1030 0 0 {name=l247 lab=vss}
T {output routing to the pin} 3750 960 0 0 0.18 0.18 {}
