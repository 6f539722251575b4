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
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MREF_1 model=sg13_hv_nmos spiceprefix=X ng=21 m=1 w=21u l=10u}
N 20 -30 40 -30 {lab=ref_1}
C {lab_pin.sym} 40 -30 0 0 {name=l0 lab=ref_1}
N -20 0 -40 0 {lab=iref}
C {lab_pin.sym} -40 0 0 1 {name=l1 lab=iref}
N 20 30 40 30 {lab=vss}
C {lab_pin.sym} 40 30 0 0 {name=l2 lab=vss}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 0 {name=l3 lab=vss}
T {unit: 1u finger, 8 x 10u in series} 110 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MREF_2 model=sg13_hv_nmos spiceprefix=X ng=21 m=1 w=21u l=10u}
N 20 110 40 110 {lab=ref_2}
C {lab_pin.sym} 40 110 0 0 {name=l4 lab=ref_2}
N -20 140 -40 140 {lab=iref}
C {lab_pin.sym} -40 140 0 1 {name=l5 lab=iref}
N 20 170 40 170 {lab=ref_1}
C {lab_pin.sym} 40 170 0 0 {name=l6 lab=ref_1}
N 20 140 40 140 {lab=vss}
C {lab_pin.sym} 40 140 0 0 {name=l7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MREF_3 model=sg13_hv_nmos spiceprefix=X ng=21 m=1 w=21u l=10u}
N 20 250 40 250 {lab=ref_3}
C {lab_pin.sym} 40 250 0 0 {name=l8 lab=ref_3}
N -20 280 -40 280 {lab=iref}
C {lab_pin.sym} -40 280 0 1 {name=l9 lab=iref}
N 20 310 40 310 {lab=ref_2}
C {lab_pin.sym} 40 310 0 0 {name=l10 lab=ref_2}
N 20 280 40 280 {lab=vss}
C {lab_pin.sym} 40 280 0 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MREF_4 model=sg13_hv_nmos spiceprefix=X ng=21 m=1 w=21u l=10u}
N 20 390 40 390 {lab=ref_4}
C {lab_pin.sym} 40 390 0 0 {name=l12 lab=ref_4}
N -20 420 -40 420 {lab=iref}
C {lab_pin.sym} -40 420 0 1 {name=l13 lab=iref}
N 20 450 40 450 {lab=ref_3}
C {lab_pin.sym} 40 450 0 0 {name=l14 lab=ref_3}
N 20 420 40 420 {lab=vss}
C {lab_pin.sym} 40 420 0 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 560 0 0 {name=MREF_5 model=sg13_hv_nmos spiceprefix=X ng=21 m=1 w=21u l=10u}
N 20 530 40 530 {lab=ref_5}
C {lab_pin.sym} 40 530 0 0 {name=l16 lab=ref_5}
N -20 560 -40 560 {lab=iref}
C {lab_pin.sym} -40 560 0 1 {name=l17 lab=iref}
N 20 590 40 590 {lab=ref_4}
C {lab_pin.sym} 40 590 0 0 {name=l18 lab=ref_4}
N 20 560 40 560 {lab=vss}
C {lab_pin.sym} 40 560 0 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MREF_6 model=sg13_hv_nmos spiceprefix=X ng=21 m=1 w=21u l=10u}
N 20 670 40 670 {lab=ref_6}
C {lab_pin.sym} 40 670 0 0 {name=l20 lab=ref_6}
N -20 700 -40 700 {lab=iref}
C {lab_pin.sym} -40 700 0 1 {name=l21 lab=iref}
N 20 730 40 730 {lab=ref_5}
C {lab_pin.sym} 40 730 0 0 {name=l22 lab=ref_5}
N 20 700 40 700 {lab=vss}
C {lab_pin.sym} 40 700 0 0 {name=l23 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=MREF_7 model=sg13_hv_nmos spiceprefix=X ng=21 m=1 w=21u l=10u}
N 20 810 40 810 {lab=ref_7}
C {lab_pin.sym} 40 810 0 0 {name=l24 lab=ref_7}
N -20 840 -40 840 {lab=iref}
C {lab_pin.sym} -40 840 0 1 {name=l25 lab=iref}
N 20 870 40 870 {lab=ref_6}
C {lab_pin.sym} 40 870 0 0 {name=l26 lab=ref_6}
N 20 840 40 840 {lab=vss}
C {lab_pin.sym} 40 840 0 0 {name=l27 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 980 0 0 {name=MREF_8 model=sg13_hv_nmos spiceprefix=X ng=21 m=1 w=21u l=10u}
N 20 950 40 950 {lab=ref_8}
C {lab_pin.sym} 40 950 0 0 {name=l28 lab=ref_8}
N -20 980 -40 980 {lab=iref}
C {lab_pin.sym} -40 980 0 1 {name=l29 lab=iref}
N 20 1010 40 1010 {lab=ref_7}
C {lab_pin.sym} 40 1010 0 0 {name=l30 lab=ref_7}
N 20 980 40 980 {lab=vss}
C {lab_pin.sym} 40 980 0 0 {name=l31 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MREFC model=sg13_hv_nmos spiceprefix=X ng=42 m=1 w=420u l=2u}
N 540 -30 560 -30 {lab=iref}
C {lab_pin.sym} 560 -30 0 0 {name=l32 lab=iref}
N 500 0 480 0 {lab=iref}
C {lab_pin.sym} 480 0 0 1 {name=l33 lab=iref}
N 540 30 560 30 {lab=ref_8}
C {lab_pin.sym} 560 30 0 0 {name=l34 lab=ref_8}
N 540 0 560 0 {lab=vss}
C {lab_pin.sym} 560 0 0 0 {name=l35 lab=vss}
T {self-cascode top, two 10u/2u fingers a unit: low Vgs, high Rout} 630 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 140 0 0 {name=MFIX_1 model=sg13_hv_nmos spiceprefix=X ng=20 m=1 w=20u l=10u}
N 540 110 560 110 {lab=fix_1}
C {lab_pin.sym} 560 110 0 0 {name=l36 lab=fix_1}
N 500 140 480 140 {lab=iref}
C {lab_pin.sym} 480 140 0 1 {name=l37 lab=iref}
N 540 170 560 170 {lab=vss}
C {lab_pin.sym} 560 170 0 0 {name=l38 lab=vss}
N 540 140 560 140 {lab=vss}
C {lab_pin.sym} 560 140 0 0 {name=l39 lab=vss}
T {20 units, always on} 630 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 280 0 0 {name=MFIX_2 model=sg13_hv_nmos spiceprefix=X ng=20 m=1 w=20u l=10u}
N 540 250 560 250 {lab=fix_2}
C {lab_pin.sym} 560 250 0 0 {name=l40 lab=fix_2}
N 500 280 480 280 {lab=iref}
C {lab_pin.sym} 480 280 0 1 {name=l41 lab=iref}
N 540 310 560 310 {lab=fix_1}
C {lab_pin.sym} 560 310 0 0 {name=l42 lab=fix_1}
N 540 280 560 280 {lab=vss}
C {lab_pin.sym} 560 280 0 0 {name=l43 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 420 0 0 {name=MFIX_3 model=sg13_hv_nmos spiceprefix=X ng=20 m=1 w=20u l=10u}
N 540 390 560 390 {lab=fix_3}
C {lab_pin.sym} 560 390 0 0 {name=l44 lab=fix_3}
N 500 420 480 420 {lab=iref}
C {lab_pin.sym} 480 420 0 1 {name=l45 lab=iref}
N 540 450 560 450 {lab=fix_2}
C {lab_pin.sym} 560 450 0 0 {name=l46 lab=fix_2}
N 540 420 560 420 {lab=vss}
C {lab_pin.sym} 560 420 0 0 {name=l47 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 560 0 0 {name=MFIX_4 model=sg13_hv_nmos spiceprefix=X ng=20 m=1 w=20u l=10u}
N 540 530 560 530 {lab=fix_4}
C {lab_pin.sym} 560 530 0 0 {name=l48 lab=fix_4}
N 500 560 480 560 {lab=iref}
C {lab_pin.sym} 480 560 0 1 {name=l49 lab=iref}
N 540 590 560 590 {lab=fix_3}
C {lab_pin.sym} 560 590 0 0 {name=l50 lab=fix_3}
N 540 560 560 560 {lab=vss}
C {lab_pin.sym} 560 560 0 0 {name=l51 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 700 0 0 {name=MFIX_5 model=sg13_hv_nmos spiceprefix=X ng=20 m=1 w=20u l=10u}
N 540 670 560 670 {lab=fix_5}
C {lab_pin.sym} 560 670 0 0 {name=l52 lab=fix_5}
N 500 700 480 700 {lab=iref}
C {lab_pin.sym} 480 700 0 1 {name=l53 lab=iref}
N 540 730 560 730 {lab=fix_4}
C {lab_pin.sym} 560 730 0 0 {name=l54 lab=fix_4}
N 540 700 560 700 {lab=vss}
C {lab_pin.sym} 560 700 0 0 {name=l55 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 840 0 0 {name=MFIX_6 model=sg13_hv_nmos spiceprefix=X ng=20 m=1 w=20u l=10u}
N 540 810 560 810 {lab=fix_6}
C {lab_pin.sym} 560 810 0 0 {name=l56 lab=fix_6}
N 500 840 480 840 {lab=iref}
C {lab_pin.sym} 480 840 0 1 {name=l57 lab=iref}
N 540 870 560 870 {lab=fix_5}
C {lab_pin.sym} 560 870 0 0 {name=l58 lab=fix_5}
N 540 840 560 840 {lab=vss}
C {lab_pin.sym} 560 840 0 0 {name=l59 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 980 0 0 {name=MFIX_7 model=sg13_hv_nmos spiceprefix=X ng=20 m=1 w=20u l=10u}
N 540 950 560 950 {lab=fix_7}
C {lab_pin.sym} 560 950 0 0 {name=l60 lab=fix_7}
N 500 980 480 980 {lab=iref}
C {lab_pin.sym} 480 980 0 1 {name=l61 lab=iref}
N 540 1010 560 1010 {lab=fix_6}
C {lab_pin.sym} 560 1010 0 0 {name=l62 lab=fix_6}
N 540 980 560 980 {lab=vss}
C {lab_pin.sym} 560 980 0 0 {name=l63 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=MFIX_8 model=sg13_hv_nmos spiceprefix=X ng=20 m=1 w=20u l=10u}
N 1060 -30 1080 -30 {lab=fix_8}
C {lab_pin.sym} 1080 -30 0 0 {name=l64 lab=fix_8}
N 1020 0 1000 0 {lab=iref}
C {lab_pin.sym} 1000 0 0 1 {name=l65 lab=iref}
N 1060 30 1080 30 {lab=fix_7}
C {lab_pin.sym} 1080 30 0 0 {name=l66 lab=fix_7}
N 1060 0 1080 0 {lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l67 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 140 0 0 {name=MFIXC model=sg13_hv_nmos spiceprefix=X ng=40 m=1 w=400u l=2u}
N 1060 110 1080 110 {lab=swf}
C {lab_pin.sym} 1080 110 0 0 {name=l68 lab=swf}
N 1020 140 1000 140 {lab=iref}
C {lab_pin.sym} 1000 140 0 1 {name=l69 lab=iref}
N 1060 170 1080 170 {lab=fix_8}
C {lab_pin.sym} 1080 170 0 0 {name=l70 lab=fix_8}
N 1060 140 1080 140 {lab=vss}
C {lab_pin.sym} 1080 140 0 0 {name=l71 lab=vss}
T {self-cascode top, two 10u/2u fingers a unit: low Vgs, high Rout} 1150 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 280 0 0 {name=SF model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.5u}
N 1060 250 1080 250 {lab=ib}
C {lab_pin.sym} 1080 250 0 0 {name=l72 lab=ib}
N 1020 280 1000 280 {lab=vdd}
C {lab_pin.sym} 1000 280 0 1 {name=l73 lab=vdd}
N 1060 310 1080 310 {lab=swf}
C {lab_pin.sym} 1080 310 0 0 {name=l74 lab=swf}
N 1060 280 1080 280 {lab=vss}
C {lab_pin.sym} 1080 280 0 0 {name=l75 lab=vss}
T {always-on copy of the drain switch} 1150 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 420 0 0 {name=MSEG0_1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 1060 390 1080 390 {lab=seg0_1}
C {lab_pin.sym} 1080 390 0 0 {name=l76 lab=seg0_1}
N 1020 420 1000 420 {lab=iref}
C {lab_pin.sym} 1000 420 0 1 {name=l77 lab=iref}
N 1060 450 1080 450 {lab=vss}
C {lab_pin.sym} 1080 450 0 0 {name=l78 lab=vss}
N 1060 420 1080 420 {lab=vss}
C {lab_pin.sym} 1080 420 0 0 {name=l79 lab=vss}
T {1 units} 1150 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 560 0 0 {name=MSEG0_2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 1060 530 1080 530 {lab=seg0_2}
C {lab_pin.sym} 1080 530 0 0 {name=l80 lab=seg0_2}
N 1020 560 1000 560 {lab=iref}
C {lab_pin.sym} 1000 560 0 1 {name=l81 lab=iref}
N 1060 590 1080 590 {lab=seg0_1}
C {lab_pin.sym} 1080 590 0 0 {name=l82 lab=seg0_1}
N 1060 560 1080 560 {lab=vss}
C {lab_pin.sym} 1080 560 0 0 {name=l83 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 700 0 0 {name=MSEG0_3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 1060 670 1080 670 {lab=seg0_3}
C {lab_pin.sym} 1080 670 0 0 {name=l84 lab=seg0_3}
N 1020 700 1000 700 {lab=iref}
C {lab_pin.sym} 1000 700 0 1 {name=l85 lab=iref}
N 1060 730 1080 730 {lab=seg0_2}
C {lab_pin.sym} 1080 730 0 0 {name=l86 lab=seg0_2}
N 1060 700 1080 700 {lab=vss}
C {lab_pin.sym} 1080 700 0 0 {name=l87 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 840 0 0 {name=MSEG0_4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 1060 810 1080 810 {lab=seg0_4}
C {lab_pin.sym} 1080 810 0 0 {name=l88 lab=seg0_4}
N 1020 840 1000 840 {lab=iref}
C {lab_pin.sym} 1000 840 0 1 {name=l89 lab=iref}
N 1060 870 1080 870 {lab=seg0_3}
C {lab_pin.sym} 1080 870 0 0 {name=l90 lab=seg0_3}
N 1060 840 1080 840 {lab=vss}
C {lab_pin.sym} 1080 840 0 0 {name=l91 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 980 0 0 {name=MSEG0_5 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 1060 950 1080 950 {lab=seg0_5}
C {lab_pin.sym} 1080 950 0 0 {name=l92 lab=seg0_5}
N 1020 980 1000 980 {lab=iref}
C {lab_pin.sym} 1000 980 0 1 {name=l93 lab=iref}
N 1060 1010 1080 1010 {lab=seg0_4}
C {lab_pin.sym} 1080 1010 0 0 {name=l94 lab=seg0_4}
N 1060 980 1080 980 {lab=vss}
C {lab_pin.sym} 1080 980 0 0 {name=l95 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 0 0 0 {name=MSEG0_6 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 1580 -30 1600 -30 {lab=seg0_6}
C {lab_pin.sym} 1600 -30 0 0 {name=l96 lab=seg0_6}
N 1540 0 1520 0 {lab=iref}
C {lab_pin.sym} 1520 0 0 1 {name=l97 lab=iref}
N 1580 30 1600 30 {lab=seg0_5}
C {lab_pin.sym} 1600 30 0 0 {name=l98 lab=seg0_5}
N 1580 0 1600 0 {lab=vss}
C {lab_pin.sym} 1600 0 0 0 {name=l99 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 140 0 0 {name=MSEG0_7 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 1580 110 1600 110 {lab=seg0_7}
C {lab_pin.sym} 1600 110 0 0 {name=l100 lab=seg0_7}
N 1540 140 1520 140 {lab=iref}
C {lab_pin.sym} 1520 140 0 1 {name=l101 lab=iref}
N 1580 170 1600 170 {lab=seg0_6}
C {lab_pin.sym} 1600 170 0 0 {name=l102 lab=seg0_6}
N 1580 140 1600 140 {lab=vss}
C {lab_pin.sym} 1600 140 0 0 {name=l103 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 280 0 0 {name=MSEG0_8 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 1580 250 1600 250 {lab=seg0_8}
C {lab_pin.sym} 1600 250 0 0 {name=l104 lab=seg0_8}
N 1540 280 1520 280 {lab=iref}
C {lab_pin.sym} 1520 280 0 1 {name=l105 lab=iref}
N 1580 310 1600 310 {lab=seg0_7}
C {lab_pin.sym} 1600 310 0 0 {name=l106 lab=seg0_7}
N 1580 280 1600 280 {lab=vss}
C {lab_pin.sym} 1600 280 0 0 {name=l107 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 420 0 0 {name=MSEG0C model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=20u l=2u}
N 1580 390 1600 390 {lab=sw0}
C {lab_pin.sym} 1600 390 0 0 {name=l108 lab=sw0}
N 1540 420 1520 420 {lab=iref}
C {lab_pin.sym} 1520 420 0 1 {name=l109 lab=iref}
N 1580 450 1600 450 {lab=seg0_8}
C {lab_pin.sym} 1600 450 0 0 {name=l110 lab=seg0_8}
N 1580 420 1600 420 {lab=vss}
C {lab_pin.sym} 1600 420 0 0 {name=l111 lab=vss}
T {self-cascode top, two 10u/2u fingers a unit: low Vgs, high Rout} 1670 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 560 0 0 {name=S0 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.5u}
N 1580 530 1600 530 {lab=ib}
C {lab_pin.sym} 1600 530 0 0 {name=l112 lab=ib}
N 1540 560 1520 560 {lab=r0}
C {lab_pin.sym} 1520 560 0 1 {name=l113 lab=r0}
N 1580 590 1600 590 {lab=sw0}
C {lab_pin.sym} 1600 590 0 0 {name=l114 lab=sw0}
N 1580 560 1600 560 {lab=vss}
C {lab_pin.sym} 1600 560 0 0 {name=l115 lab=vss}
T {drain switch, on when r high} 1670 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 700 0 0 {name=MSEG1_1 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=2u l=10u}
N 1580 670 1600 670 {lab=seg1_1}
C {lab_pin.sym} 1600 670 0 0 {name=l116 lab=seg1_1}
N 1540 700 1520 700 {lab=iref}
C {lab_pin.sym} 1520 700 0 1 {name=l117 lab=iref}
N 1580 730 1600 730 {lab=vss}
C {lab_pin.sym} 1600 730 0 0 {name=l118 lab=vss}
N 1580 700 1600 700 {lab=vss}
C {lab_pin.sym} 1600 700 0 0 {name=l119 lab=vss}
T {2 units} 1670 680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 840 0 0 {name=MSEG1_2 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=2u l=10u}
N 1580 810 1600 810 {lab=seg1_2}
C {lab_pin.sym} 1600 810 0 0 {name=l120 lab=seg1_2}
N 1540 840 1520 840 {lab=iref}
C {lab_pin.sym} 1520 840 0 1 {name=l121 lab=iref}
N 1580 870 1600 870 {lab=seg1_1}
C {lab_pin.sym} 1600 870 0 0 {name=l122 lab=seg1_1}
N 1580 840 1600 840 {lab=vss}
C {lab_pin.sym} 1600 840 0 0 {name=l123 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 980 0 0 {name=MSEG1_3 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=2u l=10u}
N 1580 950 1600 950 {lab=seg1_3}
C {lab_pin.sym} 1600 950 0 0 {name=l124 lab=seg1_3}
N 1540 980 1520 980 {lab=iref}
C {lab_pin.sym} 1520 980 0 1 {name=l125 lab=iref}
N 1580 1010 1600 1010 {lab=seg1_2}
C {lab_pin.sym} 1600 1010 0 0 {name=l126 lab=seg1_2}
N 1580 980 1600 980 {lab=vss}
C {lab_pin.sym} 1600 980 0 0 {name=l127 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 0 0 0 {name=MSEG1_4 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=2u l=10u}
N 2100 -30 2120 -30 {lab=seg1_4}
C {lab_pin.sym} 2120 -30 0 0 {name=l128 lab=seg1_4}
N 2060 0 2040 0 {lab=iref}
C {lab_pin.sym} 2040 0 0 1 {name=l129 lab=iref}
N 2100 30 2120 30 {lab=seg1_3}
C {lab_pin.sym} 2120 30 0 0 {name=l130 lab=seg1_3}
N 2100 0 2120 0 {lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l131 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 140 0 0 {name=MSEG1_5 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=2u l=10u}
N 2100 110 2120 110 {lab=seg1_5}
C {lab_pin.sym} 2120 110 0 0 {name=l132 lab=seg1_5}
N 2060 140 2040 140 {lab=iref}
C {lab_pin.sym} 2040 140 0 1 {name=l133 lab=iref}
N 2100 170 2120 170 {lab=seg1_4}
C {lab_pin.sym} 2120 170 0 0 {name=l134 lab=seg1_4}
N 2100 140 2120 140 {lab=vss}
C {lab_pin.sym} 2120 140 0 0 {name=l135 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 280 0 0 {name=MSEG1_6 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=2u l=10u}
N 2100 250 2120 250 {lab=seg1_6}
C {lab_pin.sym} 2120 250 0 0 {name=l136 lab=seg1_6}
N 2060 280 2040 280 {lab=iref}
C {lab_pin.sym} 2040 280 0 1 {name=l137 lab=iref}
N 2100 310 2120 310 {lab=seg1_5}
C {lab_pin.sym} 2120 310 0 0 {name=l138 lab=seg1_5}
N 2100 280 2120 280 {lab=vss}
C {lab_pin.sym} 2120 280 0 0 {name=l139 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 420 0 0 {name=MSEG1_7 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=2u l=10u}
N 2100 390 2120 390 {lab=seg1_7}
C {lab_pin.sym} 2120 390 0 0 {name=l140 lab=seg1_7}
N 2060 420 2040 420 {lab=iref}
C {lab_pin.sym} 2040 420 0 1 {name=l141 lab=iref}
N 2100 450 2120 450 {lab=seg1_6}
C {lab_pin.sym} 2120 450 0 0 {name=l142 lab=seg1_6}
N 2100 420 2120 420 {lab=vss}
C {lab_pin.sym} 2120 420 0 0 {name=l143 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 560 0 0 {name=MSEG1_8 model=sg13_hv_nmos spiceprefix=X ng=2 m=1 w=2u l=10u}
N 2100 530 2120 530 {lab=seg1_8}
C {lab_pin.sym} 2120 530 0 0 {name=l144 lab=seg1_8}
N 2060 560 2040 560 {lab=iref}
C {lab_pin.sym} 2040 560 0 1 {name=l145 lab=iref}
N 2100 590 2120 590 {lab=seg1_7}
C {lab_pin.sym} 2120 590 0 0 {name=l146 lab=seg1_7}
N 2100 560 2120 560 {lab=vss}
C {lab_pin.sym} 2120 560 0 0 {name=l147 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 700 0 0 {name=MSEG1C model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=40u l=2u}
N 2100 670 2120 670 {lab=sw1}
C {lab_pin.sym} 2120 670 0 0 {name=l148 lab=sw1}
N 2060 700 2040 700 {lab=iref}
C {lab_pin.sym} 2040 700 0 1 {name=l149 lab=iref}
N 2100 730 2120 730 {lab=seg1_8}
C {lab_pin.sym} 2120 730 0 0 {name=l150 lab=seg1_8}
N 2100 700 2120 700 {lab=vss}
C {lab_pin.sym} 2120 700 0 0 {name=l151 lab=vss}
T {self-cascode top, two 10u/2u fingers a unit: low Vgs, high Rout} 2190 680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 840 0 0 {name=S1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.5u}
N 2100 810 2120 810 {lab=ib}
C {lab_pin.sym} 2120 810 0 0 {name=l152 lab=ib}
N 2060 840 2040 840 {lab=r1}
C {lab_pin.sym} 2040 840 0 1 {name=l153 lab=r1}
N 2100 870 2120 870 {lab=sw1}
C {lab_pin.sym} 2120 870 0 0 {name=l154 lab=sw1}
N 2100 840 2120 840 {lab=vss}
C {lab_pin.sym} 2120 840 0 0 {name=l155 lab=vss}
T {drain switch, on when r high} 2190 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 980 0 0 {name=MSEG2_1 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=4u l=10u}
N 2100 950 2120 950 {lab=seg2_1}
C {lab_pin.sym} 2120 950 0 0 {name=l156 lab=seg2_1}
N 2060 980 2040 980 {lab=iref}
C {lab_pin.sym} 2040 980 0 1 {name=l157 lab=iref}
N 2100 1010 2120 1010 {lab=vss}
C {lab_pin.sym} 2120 1010 0 0 {name=l158 lab=vss}
N 2100 980 2120 980 {lab=vss}
C {lab_pin.sym} 2120 980 0 0 {name=l159 lab=vss}
T {4 units} 2190 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=MSEG2_2 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=4u l=10u}
N 2620 -30 2640 -30 {lab=seg2_2}
C {lab_pin.sym} 2640 -30 0 0 {name=l160 lab=seg2_2}
N 2580 0 2560 0 {lab=iref}
C {lab_pin.sym} 2560 0 0 1 {name=l161 lab=iref}
N 2620 30 2640 30 {lab=seg2_1}
C {lab_pin.sym} 2640 30 0 0 {name=l162 lab=seg2_1}
N 2620 0 2640 0 {lab=vss}
C {lab_pin.sym} 2640 0 0 0 {name=l163 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 140 0 0 {name=MSEG2_3 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=4u l=10u}
N 2620 110 2640 110 {lab=seg2_3}
C {lab_pin.sym} 2640 110 0 0 {name=l164 lab=seg2_3}
N 2580 140 2560 140 {lab=iref}
C {lab_pin.sym} 2560 140 0 1 {name=l165 lab=iref}
N 2620 170 2640 170 {lab=seg2_2}
C {lab_pin.sym} 2640 170 0 0 {name=l166 lab=seg2_2}
N 2620 140 2640 140 {lab=vss}
C {lab_pin.sym} 2640 140 0 0 {name=l167 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 280 0 0 {name=MSEG2_4 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=4u l=10u}
N 2620 250 2640 250 {lab=seg2_4}
C {lab_pin.sym} 2640 250 0 0 {name=l168 lab=seg2_4}
N 2580 280 2560 280 {lab=iref}
C {lab_pin.sym} 2560 280 0 1 {name=l169 lab=iref}
N 2620 310 2640 310 {lab=seg2_3}
C {lab_pin.sym} 2640 310 0 0 {name=l170 lab=seg2_3}
N 2620 280 2640 280 {lab=vss}
C {lab_pin.sym} 2640 280 0 0 {name=l171 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 420 0 0 {name=MSEG2_5 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=4u l=10u}
N 2620 390 2640 390 {lab=seg2_5}
C {lab_pin.sym} 2640 390 0 0 {name=l172 lab=seg2_5}
N 2580 420 2560 420 {lab=iref}
C {lab_pin.sym} 2560 420 0 1 {name=l173 lab=iref}
N 2620 450 2640 450 {lab=seg2_4}
C {lab_pin.sym} 2640 450 0 0 {name=l174 lab=seg2_4}
N 2620 420 2640 420 {lab=vss}
C {lab_pin.sym} 2640 420 0 0 {name=l175 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 560 0 0 {name=MSEG2_6 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=4u l=10u}
N 2620 530 2640 530 {lab=seg2_6}
C {lab_pin.sym} 2640 530 0 0 {name=l176 lab=seg2_6}
N 2580 560 2560 560 {lab=iref}
C {lab_pin.sym} 2560 560 0 1 {name=l177 lab=iref}
N 2620 590 2640 590 {lab=seg2_5}
C {lab_pin.sym} 2640 590 0 0 {name=l178 lab=seg2_5}
N 2620 560 2640 560 {lab=vss}
C {lab_pin.sym} 2640 560 0 0 {name=l179 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 700 0 0 {name=MSEG2_7 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=4u l=10u}
N 2620 670 2640 670 {lab=seg2_7}
C {lab_pin.sym} 2640 670 0 0 {name=l180 lab=seg2_7}
N 2580 700 2560 700 {lab=iref}
C {lab_pin.sym} 2560 700 0 1 {name=l181 lab=iref}
N 2620 730 2640 730 {lab=seg2_6}
C {lab_pin.sym} 2640 730 0 0 {name=l182 lab=seg2_6}
N 2620 700 2640 700 {lab=vss}
C {lab_pin.sym} 2640 700 0 0 {name=l183 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 840 0 0 {name=MSEG2_8 model=sg13_hv_nmos spiceprefix=X ng=4 m=1 w=4u l=10u}
N 2620 810 2640 810 {lab=seg2_8}
C {lab_pin.sym} 2640 810 0 0 {name=l184 lab=seg2_8}
N 2580 840 2560 840 {lab=iref}
C {lab_pin.sym} 2560 840 0 1 {name=l185 lab=iref}
N 2620 870 2640 870 {lab=seg2_7}
C {lab_pin.sym} 2640 870 0 0 {name=l186 lab=seg2_7}
N 2620 840 2640 840 {lab=vss}
C {lab_pin.sym} 2640 840 0 0 {name=l187 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 980 0 0 {name=MSEG2C model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=80u l=2u}
N 2620 950 2640 950 {lab=sw2}
C {lab_pin.sym} 2640 950 0 0 {name=l188 lab=sw2}
N 2580 980 2560 980 {lab=iref}
C {lab_pin.sym} 2560 980 0 1 {name=l189 lab=iref}
N 2620 1010 2640 1010 {lab=seg2_8}
C {lab_pin.sym} 2640 1010 0 0 {name=l190 lab=seg2_8}
N 2620 980 2640 980 {lab=vss}
C {lab_pin.sym} 2640 980 0 0 {name=l191 lab=vss}
T {self-cascode top, two 10u/2u fingers a unit: low Vgs, high Rout} 2710 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 0 0 0 {name=S2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.5u}
N 3140 -30 3160 -30 {lab=ib}
C {lab_pin.sym} 3160 -30 0 0 {name=l192 lab=ib}
N 3100 0 3080 0 {lab=r2}
C {lab_pin.sym} 3080 0 0 1 {name=l193 lab=r2}
N 3140 30 3160 30 {lab=sw2}
C {lab_pin.sym} 3160 30 0 0 {name=l194 lab=sw2}
N 3140 0 3160 0 {lab=vss}
C {lab_pin.sym} 3160 0 0 0 {name=l195 lab=vss}
T {drain switch, on when r high} 3230 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 140 0 0 {name=MSEG3_1 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=8u l=10u}
N 3140 110 3160 110 {lab=seg3_1}
C {lab_pin.sym} 3160 110 0 0 {name=l196 lab=seg3_1}
N 3100 140 3080 140 {lab=iref}
C {lab_pin.sym} 3080 140 0 1 {name=l197 lab=iref}
N 3140 170 3160 170 {lab=vss}
C {lab_pin.sym} 3160 170 0 0 {name=l198 lab=vss}
N 3140 140 3160 140 {lab=vss}
C {lab_pin.sym} 3160 140 0 0 {name=l199 lab=vss}
T {8 units} 3230 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 280 0 0 {name=MSEG3_2 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=8u l=10u}
N 3140 250 3160 250 {lab=seg3_2}
C {lab_pin.sym} 3160 250 0 0 {name=l200 lab=seg3_2}
N 3100 280 3080 280 {lab=iref}
C {lab_pin.sym} 3080 280 0 1 {name=l201 lab=iref}
N 3140 310 3160 310 {lab=seg3_1}
C {lab_pin.sym} 3160 310 0 0 {name=l202 lab=seg3_1}
N 3140 280 3160 280 {lab=vss}
C {lab_pin.sym} 3160 280 0 0 {name=l203 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 420 0 0 {name=MSEG3_3 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=8u l=10u}
N 3140 390 3160 390 {lab=seg3_3}
C {lab_pin.sym} 3160 390 0 0 {name=l204 lab=seg3_3}
N 3100 420 3080 420 {lab=iref}
C {lab_pin.sym} 3080 420 0 1 {name=l205 lab=iref}
N 3140 450 3160 450 {lab=seg3_2}
C {lab_pin.sym} 3160 450 0 0 {name=l206 lab=seg3_2}
N 3140 420 3160 420 {lab=vss}
C {lab_pin.sym} 3160 420 0 0 {name=l207 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 560 0 0 {name=MSEG3_4 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=8u l=10u}
N 3140 530 3160 530 {lab=seg3_4}
C {lab_pin.sym} 3160 530 0 0 {name=l208 lab=seg3_4}
N 3100 560 3080 560 {lab=iref}
C {lab_pin.sym} 3080 560 0 1 {name=l209 lab=iref}
N 3140 590 3160 590 {lab=seg3_3}
C {lab_pin.sym} 3160 590 0 0 {name=l210 lab=seg3_3}
N 3140 560 3160 560 {lab=vss}
C {lab_pin.sym} 3160 560 0 0 {name=l211 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 700 0 0 {name=MSEG3_5 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=8u l=10u}
N 3140 670 3160 670 {lab=seg3_5}
C {lab_pin.sym} 3160 670 0 0 {name=l212 lab=seg3_5}
N 3100 700 3080 700 {lab=iref}
C {lab_pin.sym} 3080 700 0 1 {name=l213 lab=iref}
N 3140 730 3160 730 {lab=seg3_4}
C {lab_pin.sym} 3160 730 0 0 {name=l214 lab=seg3_4}
N 3140 700 3160 700 {lab=vss}
C {lab_pin.sym} 3160 700 0 0 {name=l215 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 840 0 0 {name=MSEG3_6 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=8u l=10u}
N 3140 810 3160 810 {lab=seg3_6}
C {lab_pin.sym} 3160 810 0 0 {name=l216 lab=seg3_6}
N 3100 840 3080 840 {lab=iref}
C {lab_pin.sym} 3080 840 0 1 {name=l217 lab=iref}
N 3140 870 3160 870 {lab=seg3_5}
C {lab_pin.sym} 3160 870 0 0 {name=l218 lab=seg3_5}
N 3140 840 3160 840 {lab=vss}
C {lab_pin.sym} 3160 840 0 0 {name=l219 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3120 980 0 0 {name=MSEG3_7 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=8u l=10u}
N 3140 950 3160 950 {lab=seg3_7}
C {lab_pin.sym} 3160 950 0 0 {name=l220 lab=seg3_7}
N 3100 980 3080 980 {lab=iref}
C {lab_pin.sym} 3080 980 0 1 {name=l221 lab=iref}
N 3140 1010 3160 1010 {lab=seg3_6}
C {lab_pin.sym} 3160 1010 0 0 {name=l222 lab=seg3_6}
N 3140 980 3160 980 {lab=vss}
C {lab_pin.sym} 3160 980 0 0 {name=l223 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 0 0 0 {name=MSEG3_8 model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=8u l=10u}
N 3660 -30 3680 -30 {lab=seg3_8}
C {lab_pin.sym} 3680 -30 0 0 {name=l224 lab=seg3_8}
N 3620 0 3600 0 {lab=iref}
C {lab_pin.sym} 3600 0 0 1 {name=l225 lab=iref}
N 3660 30 3680 30 {lab=seg3_7}
C {lab_pin.sym} 3680 30 0 0 {name=l226 lab=seg3_7}
N 3660 0 3680 0 {lab=vss}
C {lab_pin.sym} 3680 0 0 0 {name=l227 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 140 0 0 {name=MSEG3C model=sg13_hv_nmos spiceprefix=X ng=16 m=1 w=160u l=2u}
N 3660 110 3680 110 {lab=sw3}
C {lab_pin.sym} 3680 110 0 0 {name=l228 lab=sw3}
N 3620 140 3600 140 {lab=iref}
C {lab_pin.sym} 3600 140 0 1 {name=l229 lab=iref}
N 3660 170 3680 170 {lab=seg3_8}
C {lab_pin.sym} 3680 170 0 0 {name=l230 lab=seg3_8}
N 3660 140 3680 140 {lab=vss}
C {lab_pin.sym} 3680 140 0 0 {name=l231 lab=vss}
T {self-cascode top, two 10u/2u fingers a unit: low Vgs, high Rout} 3750 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 280 0 0 {name=S3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.5u}
N 3660 250 3680 250 {lab=ib}
C {lab_pin.sym} 3680 250 0 0 {name=l232 lab=ib}
N 3620 280 3600 280 {lab=r3}
C {lab_pin.sym} 3600 280 0 1 {name=l233 lab=r3}
N 3660 310 3680 310 {lab=sw3}
C {lab_pin.sym} 3680 310 0 0 {name=l234 lab=sw3}
N 3660 280 3680 280 {lab=vss}
C {lab_pin.sym} 3680 280 0 0 {name=l235 lab=vss}
T {drain switch, on when r high} 3750 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 420 0 0 {name=MSEG4_1 model=sg13_hv_nmos spiceprefix=X ng=16 m=1 w=16u l=10u}
N 3660 390 3680 390 {lab=seg4_1}
C {lab_pin.sym} 3680 390 0 0 {name=l236 lab=seg4_1}
N 3620 420 3600 420 {lab=iref}
C {lab_pin.sym} 3600 420 0 1 {name=l237 lab=iref}
N 3660 450 3680 450 {lab=vss}
C {lab_pin.sym} 3680 450 0 0 {name=l238 lab=vss}
N 3660 420 3680 420 {lab=vss}
C {lab_pin.sym} 3680 420 0 0 {name=l239 lab=vss}
T {16 units} 3750 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 560 0 0 {name=MSEG4_2 model=sg13_hv_nmos spiceprefix=X ng=16 m=1 w=16u l=10u}
N 3660 530 3680 530 {lab=seg4_2}
C {lab_pin.sym} 3680 530 0 0 {name=l240 lab=seg4_2}
N 3620 560 3600 560 {lab=iref}
C {lab_pin.sym} 3600 560 0 1 {name=l241 lab=iref}
N 3660 590 3680 590 {lab=seg4_1}
C {lab_pin.sym} 3680 590 0 0 {name=l242 lab=seg4_1}
N 3660 560 3680 560 {lab=vss}
C {lab_pin.sym} 3680 560 0 0 {name=l243 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 700 0 0 {name=MSEG4_3 model=sg13_hv_nmos spiceprefix=X ng=16 m=1 w=16u l=10u}
N 3660 670 3680 670 {lab=seg4_3}
C {lab_pin.sym} 3680 670 0 0 {name=l244 lab=seg4_3}
N 3620 700 3600 700 {lab=iref}
C {lab_pin.sym} 3600 700 0 1 {name=l245 lab=iref}
N 3660 730 3680 730 {lab=seg4_2}
C {lab_pin.sym} 3680 730 0 0 {name=l246 lab=seg4_2}
N 3660 700 3680 700 {lab=vss}
C {lab_pin.sym} 3680 700 0 0 {name=l247 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 840 0 0 {name=MSEG4_4 model=sg13_hv_nmos spiceprefix=X ng=16 m=1 w=16u l=10u}
N 3660 810 3680 810 {lab=seg4_4}
C {lab_pin.sym} 3680 810 0 0 {name=l248 lab=seg4_4}
N 3620 840 3600 840 {lab=iref}
C {lab_pin.sym} 3600 840 0 1 {name=l249 lab=iref}
N 3660 870 3680 870 {lab=seg4_3}
C {lab_pin.sym} 3680 870 0 0 {name=l250 lab=seg4_3}
N 3660 840 3680 840 {lab=vss}
C {lab_pin.sym} 3680 840 0 0 {name=l251 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 980 0 0 {name=MSEG4_5 model=sg13_hv_nmos spiceprefix=X ng=16 m=1 w=16u l=10u}
N 3660 950 3680 950 {lab=seg4_5}
C {lab_pin.sym} 3680 950 0 0 {name=l252 lab=seg4_5}
N 3620 980 3600 980 {lab=iref}
C {lab_pin.sym} 3600 980 0 1 {name=l253 lab=iref}
N 3660 1010 3680 1010 {lab=seg4_4}
C {lab_pin.sym} 3680 1010 0 0 {name=l254 lab=seg4_4}
N 3660 980 3680 980 {lab=vss}
C {lab_pin.sym} 3680 980 0 0 {name=l255 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 0 0 0 {name=MSEG4_6 model=sg13_hv_nmos spiceprefix=X ng=16 m=1 w=16u l=10u}
N 4180 -30 4200 -30 {lab=seg4_6}
C {lab_pin.sym} 4200 -30 0 0 {name=l256 lab=seg4_6}
N 4140 0 4120 0 {lab=iref}
C {lab_pin.sym} 4120 0 0 1 {name=l257 lab=iref}
N 4180 30 4200 30 {lab=seg4_5}
C {lab_pin.sym} 4200 30 0 0 {name=l258 lab=seg4_5}
N 4180 0 4200 0 {lab=vss}
C {lab_pin.sym} 4200 0 0 0 {name=l259 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 140 0 0 {name=MSEG4_7 model=sg13_hv_nmos spiceprefix=X ng=16 m=1 w=16u l=10u}
N 4180 110 4200 110 {lab=seg4_7}
C {lab_pin.sym} 4200 110 0 0 {name=l260 lab=seg4_7}
N 4140 140 4120 140 {lab=iref}
C {lab_pin.sym} 4120 140 0 1 {name=l261 lab=iref}
N 4180 170 4200 170 {lab=seg4_6}
C {lab_pin.sym} 4200 170 0 0 {name=l262 lab=seg4_6}
N 4180 140 4200 140 {lab=vss}
C {lab_pin.sym} 4200 140 0 0 {name=l263 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 280 0 0 {name=MSEG4_8 model=sg13_hv_nmos spiceprefix=X ng=16 m=1 w=16u l=10u}
N 4180 250 4200 250 {lab=seg4_8}
C {lab_pin.sym} 4200 250 0 0 {name=l264 lab=seg4_8}
N 4140 280 4120 280 {lab=iref}
C {lab_pin.sym} 4120 280 0 1 {name=l265 lab=iref}
N 4180 310 4200 310 {lab=seg4_7}
C {lab_pin.sym} 4200 310 0 0 {name=l266 lab=seg4_7}
N 4180 280 4200 280 {lab=vss}
C {lab_pin.sym} 4200 280 0 0 {name=l267 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 420 0 0 {name=MSEG4C model=sg13_hv_nmos spiceprefix=X ng=32 m=1 w=320u l=2u}
N 4180 390 4200 390 {lab=sw4}
C {lab_pin.sym} 4200 390 0 0 {name=l268 lab=sw4}
N 4140 420 4120 420 {lab=iref}
C {lab_pin.sym} 4120 420 0 1 {name=l269 lab=iref}
N 4180 450 4200 450 {lab=seg4_8}
C {lab_pin.sym} 4200 450 0 0 {name=l270 lab=seg4_8}
N 4180 420 4200 420 {lab=vss}
C {lab_pin.sym} 4200 420 0 0 {name=l271 lab=vss}
T {self-cascode top, two 10u/2u fingers a unit: low Vgs, high Rout} 4270 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 560 0 0 {name=S4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.5u}
N 4180 530 4200 530 {lab=ib}
C {lab_pin.sym} 4200 530 0 0 {name=l272 lab=ib}
N 4140 560 4120 560 {lab=r4}
C {lab_pin.sym} 4120 560 0 1 {name=l273 lab=r4}
N 4180 590 4200 590 {lab=sw4}
C {lab_pin.sym} 4200 590 0 0 {name=l274 lab=sw4}
N 4180 560 4200 560 {lab=vss}
C {lab_pin.sym} 4200 560 0 0 {name=l275 lab=vss}
T {drain switch, on when r high} 4270 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 700 0 0 {name=MSEG5_1 model=sg13_hv_nmos spiceprefix=X ng=32 m=1 w=32u l=10u}
N 4180 670 4200 670 {lab=seg5_1}
C {lab_pin.sym} 4200 670 0 0 {name=l276 lab=seg5_1}
N 4140 700 4120 700 {lab=iref}
C {lab_pin.sym} 4120 700 0 1 {name=l277 lab=iref}
N 4180 730 4200 730 {lab=vss}
C {lab_pin.sym} 4200 730 0 0 {name=l278 lab=vss}
N 4180 700 4200 700 {lab=vss}
C {lab_pin.sym} 4200 700 0 0 {name=l279 lab=vss}
T {32 units} 4270 680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 840 0 0 {name=MSEG5_2 model=sg13_hv_nmos spiceprefix=X ng=32 m=1 w=32u l=10u}
N 4180 810 4200 810 {lab=seg5_2}
C {lab_pin.sym} 4200 810 0 0 {name=l280 lab=seg5_2}
N 4140 840 4120 840 {lab=iref}
C {lab_pin.sym} 4120 840 0 1 {name=l281 lab=iref}
N 4180 870 4200 870 {lab=seg5_1}
C {lab_pin.sym} 4200 870 0 0 {name=l282 lab=seg5_1}
N 4180 840 4200 840 {lab=vss}
C {lab_pin.sym} 4200 840 0 0 {name=l283 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4160 980 0 0 {name=MSEG5_3 model=sg13_hv_nmos spiceprefix=X ng=32 m=1 w=32u l=10u}
N 4180 950 4200 950 {lab=seg5_3}
C {lab_pin.sym} 4200 950 0 0 {name=l284 lab=seg5_3}
N 4140 980 4120 980 {lab=iref}
C {lab_pin.sym} 4120 980 0 1 {name=l285 lab=iref}
N 4180 1010 4200 1010 {lab=seg5_2}
C {lab_pin.sym} 4200 1010 0 0 {name=l286 lab=seg5_2}
N 4180 980 4200 980 {lab=vss}
C {lab_pin.sym} 4200 980 0 0 {name=l287 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 0 0 0 {name=MSEG5_4 model=sg13_hv_nmos spiceprefix=X ng=32 m=1 w=32u l=10u}
N 4700 -30 4720 -30 {lab=seg5_4}
C {lab_pin.sym} 4720 -30 0 0 {name=l288 lab=seg5_4}
N 4660 0 4640 0 {lab=iref}
C {lab_pin.sym} 4640 0 0 1 {name=l289 lab=iref}
N 4700 30 4720 30 {lab=seg5_3}
C {lab_pin.sym} 4720 30 0 0 {name=l290 lab=seg5_3}
N 4700 0 4720 0 {lab=vss}
C {lab_pin.sym} 4720 0 0 0 {name=l291 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 140 0 0 {name=MSEG5_5 model=sg13_hv_nmos spiceprefix=X ng=32 m=1 w=32u l=10u}
N 4700 110 4720 110 {lab=seg5_5}
C {lab_pin.sym} 4720 110 0 0 {name=l292 lab=seg5_5}
N 4660 140 4640 140 {lab=iref}
C {lab_pin.sym} 4640 140 0 1 {name=l293 lab=iref}
N 4700 170 4720 170 {lab=seg5_4}
C {lab_pin.sym} 4720 170 0 0 {name=l294 lab=seg5_4}
N 4700 140 4720 140 {lab=vss}
C {lab_pin.sym} 4720 140 0 0 {name=l295 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 280 0 0 {name=MSEG5_6 model=sg13_hv_nmos spiceprefix=X ng=32 m=1 w=32u l=10u}
N 4700 250 4720 250 {lab=seg5_6}
C {lab_pin.sym} 4720 250 0 0 {name=l296 lab=seg5_6}
N 4660 280 4640 280 {lab=iref}
C {lab_pin.sym} 4640 280 0 1 {name=l297 lab=iref}
N 4700 310 4720 310 {lab=seg5_5}
C {lab_pin.sym} 4720 310 0 0 {name=l298 lab=seg5_5}
N 4700 280 4720 280 {lab=vss}
C {lab_pin.sym} 4720 280 0 0 {name=l299 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 420 0 0 {name=MSEG5_7 model=sg13_hv_nmos spiceprefix=X ng=32 m=1 w=32u l=10u}
N 4700 390 4720 390 {lab=seg5_7}
C {lab_pin.sym} 4720 390 0 0 {name=l300 lab=seg5_7}
N 4660 420 4640 420 {lab=iref}
C {lab_pin.sym} 4640 420 0 1 {name=l301 lab=iref}
N 4700 450 4720 450 {lab=seg5_6}
C {lab_pin.sym} 4720 450 0 0 {name=l302 lab=seg5_6}
N 4700 420 4720 420 {lab=vss}
C {lab_pin.sym} 4720 420 0 0 {name=l303 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 560 0 0 {name=MSEG5_8 model=sg13_hv_nmos spiceprefix=X ng=32 m=1 w=32u l=10u}
N 4700 530 4720 530 {lab=seg5_8}
C {lab_pin.sym} 4720 530 0 0 {name=l304 lab=seg5_8}
N 4660 560 4640 560 {lab=iref}
C {lab_pin.sym} 4640 560 0 1 {name=l305 lab=iref}
N 4700 590 4720 590 {lab=seg5_7}
C {lab_pin.sym} 4720 590 0 0 {name=l306 lab=seg5_7}
N 4700 560 4720 560 {lab=vss}
C {lab_pin.sym} 4720 560 0 0 {name=l307 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 700 0 0 {name=MSEG5C model=sg13_hv_nmos spiceprefix=X ng=64 m=1 w=640u l=2u}
N 4700 670 4720 670 {lab=sw5}
C {lab_pin.sym} 4720 670 0 0 {name=l308 lab=sw5}
N 4660 700 4640 700 {lab=iref}
C {lab_pin.sym} 4640 700 0 1 {name=l309 lab=iref}
N 4700 730 4720 730 {lab=seg5_8}
C {lab_pin.sym} 4720 730 0 0 {name=l310 lab=seg5_8}
N 4700 700 4720 700 {lab=vss}
C {lab_pin.sym} 4720 700 0 0 {name=l311 lab=vss}
T {self-cascode top, two 10u/2u fingers a unit: low Vgs, high Rout} 4790 680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 840 0 0 {name=S5 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=0.5u}
N 4700 810 4720 810 {lab=ib}
C {lab_pin.sym} 4720 810 0 0 {name=l312 lab=ib}
N 4660 840 4640 840 {lab=r5}
C {lab_pin.sym} 4640 840 0 1 {name=l313 lab=r5}
N 4700 870 4720 870 {lab=sw5}
C {lab_pin.sym} 4720 870 0 0 {name=l314 lab=sw5}
N 4700 840 4720 840 {lab=vss}
C {lab_pin.sym} 4720 840 0 0 {name=l315 lab=vss}
T {drain switch, on when r high} 4790 820 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 4680 980 0 0 {name=CW1 model=cparasitic spiceprefix=X C=30f}
N 4680 950 4680 930 {lab=iref}
C {lab_pin.sym} 4680 930 0 0 {name=l316 lab=iref}
N 4680 1010 4680 1030 {lab=vss}
C {lab_pin.sym} 4680 1030 0 0 {name=l317 lab=vss}
T {gate line along 104 units} 4790 960 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 5200 0 0 0 {name=CW2 model=cparasitic spiceprefix=X C=20f}
N 5200 -30 5200 -50 {lab=ib}
C {lab_pin.sym} 5200 -50 0 0 {name=l318 lab=ib}
N 5200 30 5200 50 {lab=vss}
C {lab_pin.sym} 5200 50 0 0 {name=l319 lab=vss}
T {output routing to the pin} 5310 -20 0 0 0.18 0.18 {}
