v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/cccii.py: edit that file, not this one.} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=ib}
C {iopin.sym} -400 -110 0 0 {name=p3 lab=y}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=x}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=z}
C {iopin.sym} -400 -20 0 0 {name=p6 lab=mp}
C {iopin.sym} -400 10 0 0 {name=p7 lab=mn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0A model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=48u l=10u}
N 20 -30 40 -30 {lab=mb0_mid}
C {lab_pin.sym} 40 -30 0 0 {name=l0 lab=mb0_mid}
N -20 0 -40 0 {lab=ibl}
C {lab_pin.sym} -40 0 0 1 {name=l1 lab=ibl}
N 20 30 40 30 {lab=vss}
C {lab_pin.sym} 40 30 0 0 {name=l2 lab=vss}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 0 {name=l3 lab=vss}
T {Ib diode, 8 fingers of 6u} 110 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MB0B model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=48u l=10u}
N 20 110 40 110 {lab=ibl}
C {lab_pin.sym} 40 110 0 0 {name=l4 lab=ibl}
N -20 140 -40 140 {lab=ibl}
C {lab_pin.sym} -40 140 0 1 {name=l5 lab=ibl}
N 20 170 40 170 {lab=mb0_mid}
C {lab_pin.sym} 40 170 0 0 {name=l6 lab=mb0_mid}
N 20 140 40 140 {lab=vss}
C {lab_pin.sym} 40 140 0 0 {name=l7 lab=vss}
T {upper half of the pair} 110 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MB1A model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=48u l=10u}
N 20 250 40 250 {lab=mb1_mid}
C {lab_pin.sym} 40 250 0 0 {name=l8 lab=mb1_mid}
N -20 280 -40 280 {lab=ibl}
C {lab_pin.sym} -40 280 0 1 {name=l9 lab=ibl}
N 20 310 40 310 {lab=vss}
C {lab_pin.sym} 40 310 0 0 {name=l10 lab=vss}
N 20 280 40 280 {lab=vss}
C {lab_pin.sym} 40 280 0 0 {name=l11 lab=vss}
T {Ib sink, Vdsat near 0.1 V at 1 uA for the Y window} 110 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MB1B model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=48u l=10u}
N 20 390 40 390 {lab=gp}
C {lab_pin.sym} 40 390 0 0 {name=l12 lab=gp}
N -20 420 -40 420 {lab=ibl}
C {lab_pin.sym} -40 420 0 1 {name=l13 lab=ibl}
N 20 450 40 450 {lab=mb1_mid}
C {lab_pin.sym} 40 450 0 0 {name=l14 lab=mb1_mid}
N 20 420 40 420 {lab=vss}
C {lab_pin.sym} 40 420 0 0 {name=l15 lab=vss}
T {upper half of the pair} 110 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 560 0 0 {name=MB2A model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=48u l=10u}
N 20 530 40 530 {lab=mb2_mid}
C {lab_pin.sym} 40 530 0 0 {name=l16 lab=mb2_mid}
N -20 560 -40 560 {lab=ibl}
C {lab_pin.sym} -40 560 0 1 {name=l17 lab=ibl}
N 20 590 40 590 {lab=vss}
C {lab_pin.sym} 40 590 0 0 {name=l18 lab=vss}
N 20 560 40 560 {lab=vss}
C {lab_pin.sym} 40 560 0 0 {name=l19 lab=vss}
T {feeds the PMOS Ib reference} 110 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MB2B model=sg13_hv_nmos spiceprefix=X ng=8 m=1 w=48u l=10u}
N 20 670 40 670 {lab=mb2_casc}
C {lab_pin.sym} 40 670 0 0 {name=l20 lab=mb2_casc}
N -20 700 -40 700 {lab=ibl}
C {lab_pin.sym} -40 700 0 1 {name=l21 lab=ibl}
N 20 730 40 730 {lab=mb2_mid}
C {lab_pin.sym} 40 730 0 0 {name=l22 lab=mb2_mid}
N 20 700 40 700 {lab=vss}
C {lab_pin.sym} 40 700 0 0 {name=l23 lab=vss}
T {upper half of the pair} 110 680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=MB3A model=sg13_hv_pmos spiceprefix=X ng=16 m=1 w=112u l=10u}
N 20 870 40 870 {lab=mb3_mid}
C {lab_pin.sym} 40 870 0 0 {name=l24 lab=mb3_mid}
N -20 840 -40 840 {lab=pb}
C {lab_pin.sym} -40 840 0 1 {name=l25 lab=pb}
N 20 810 40 810 {lab=vdd}
C {lab_pin.sym} 40 810 0 0 {name=l26 lab=vdd}
N 20 840 40 840 {lab=vdd}
C {lab_pin.sym} 40 840 0 0 {name=l27 lab=vdd}
T {PMOS Ib diode, 16 fingers of 7u} 110 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 980 0 0 {name=MB3B model=sg13_hv_pmos spiceprefix=X ng=16 m=1 w=112u l=10u}
N 20 1010 40 1010 {lab=pb}
C {lab_pin.sym} 40 1010 0 0 {name=l28 lab=pb}
N -20 980 -40 980 {lab=pb}
C {lab_pin.sym} -40 980 0 1 {name=l29 lab=pb}
N 20 950 40 950 {lab=mb3_mid}
C {lab_pin.sym} 40 950 0 0 {name=l30 lab=mb3_mid}
N 20 980 40 980 {lab=vdd}
C {lab_pin.sym} 40 980 0 0 {name=l31 lab=vdd}
T {upper half of the pair} 110 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MB4A model=sg13_hv_pmos spiceprefix=X ng=16 m=1 w=112u l=10u}
N 540 30 560 30 {lab=mb4_mid}
C {lab_pin.sym} 560 30 0 0 {name=l32 lab=mb4_mid}
N 500 0 480 0 {lab=pb}
C {lab_pin.sym} 480 0 0 1 {name=l33 lab=pb}
N 540 -30 560 -30 {lab=vdd}
C {lab_pin.sym} 560 -30 0 0 {name=l34 lab=vdd}
N 540 0 560 0 {lab=vdd}
C {lab_pin.sym} 560 0 0 0 {name=l35 lab=vdd}
T {plain Ib source, no cascode: drives a 1/gm node} 630 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 140 0 0 {name=MB4B model=sg13_hv_pmos spiceprefix=X ng=16 m=1 w=112u l=10u}
N 540 170 560 170 {lab=gn}
C {lab_pin.sym} 560 170 0 0 {name=l36 lab=gn}
N 500 140 480 140 {lab=pb}
C {lab_pin.sym} 480 140 0 1 {name=l37 lab=pb}
N 540 110 560 110 {lab=mb4_mid}
C {lab_pin.sym} 560 110 0 0 {name=l38 lab=mb4_mid}
N 540 140 560 140 {lab=vdd}
C {lab_pin.sym} 560 140 0 0 {name=l39 lab=vdd}
T {upper half of the pair} 630 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 280 0 0 {name=MB0C model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=2u}
N 540 250 560 250 {lab=ib}
C {lab_pin.sym} 560 250 0 0 {name=l40 lab=ib}
N 500 280 480 280 {lab=ib}
C {lab_pin.sym} 480 280 0 1 {name=l41 lab=ib}
N 540 310 560 310 {lab=ibl}
C {lab_pin.sym} 560 310 0 0 {name=l42 lab=ibl}
N 540 280 560 280 {lab=vss}
C {lab_pin.sym} 560 280 0 0 {name=l43 lab=vss}
T {level shift diode, same size and current as MB2C} 630 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 420 0 0 {name=MB2C model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=2u l=2u}
N 540 390 560 390 {lab=pb}
C {lab_pin.sym} 560 390 0 0 {name=l44 lab=pb}
N 500 420 480 420 {lab=ib}
C {lab_pin.sym} 480 420 0 1 {name=l45 lab=ib}
N 540 450 560 450 {lab=mb2_casc}
C {lab_pin.sym} 560 450 0 0 {name=l46 lab=mb2_casc}
N 540 420 560 420 {lab=vss}
C {lab_pin.sym} 560 420 0 0 {name=l47 lab=vss}
T {cascode: MB2 drain at MB0's} 630 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 560 0 0 {name=M1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1.5u l=7u}
N 540 530 560 530 {lab=gn}
C {lab_pin.sym} 560 530 0 0 {name=l48 lab=gn}
N 500 560 480 560 {lab=gn}
C {lab_pin.sym} 480 560 0 1 {name=l49 lab=gn}
N 540 590 560 590 {lab=y}
C {lab_pin.sym} 560 590 0 0 {name=l50 lab=y}
N 540 560 560 560 {lab=vss}
C {lab_pin.sym} 560 560 0 0 {name=l51 lab=vss}
T {Vov 0.25 V at 0.5 uA: Y window at the top code} 630 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 700 0 0 {name=M2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=7.35u l=7u}
N 540 730 560 730 {lab=gp}
C {lab_pin.sym} 560 730 0 0 {name=l52 lab=gp}
N 500 700 480 700 {lab=gp}
C {lab_pin.sym} 480 700 0 1 {name=l53 lab=gp}
N 540 670 560 670 {lab=y}
C {lab_pin.sym} 560 670 0 0 {name=l54 lab=y}
N 540 700 560 700 {lab=y}
C {lab_pin.sym} 560 700 0 0 {name=l55 lab=y}
T {well on source; 4.9 times M1 gives gm_p = n gm_n} 630 680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 840 0 0 {name=M3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1.5u l=7u}
N 540 810 560 810 {lab=mp}
C {lab_pin.sym} 560 810 0 0 {name=l56 lab=mp}
N 500 840 480 840 {lab=gn}
C {lab_pin.sym} 480 840 0 1 {name=l57 lab=gn}
N 540 870 560 870 {lab=x}
C {lab_pin.sym} 560 870 0 0 {name=l58 lab=x}
N 540 840 560 840 {lab=vss}
C {lab_pin.sym} 560 840 0 0 {name=l59 lab=vss}
T {equal to M1, so Iq = Ib} 630 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 980 0 0 {name=M4 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=7.35u l=7u}
N 540 1010 560 1010 {lab=mn}
C {lab_pin.sym} 560 1010 0 0 {name=l60 lab=mn}
N 500 980 480 980 {lab=gp}
C {lab_pin.sym} 480 980 0 1 {name=l61 lab=gp}
N 540 950 560 950 {lab=x}
C {lab_pin.sym} 560 950 0 0 {name=l62 lab=x}
N 540 980 560 980 {lab=x}
C {lab_pin.sym} 560 980 0 0 {name=l63 lab=x}
T {equal to M2, well on source} 630 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=M5 model=sg13_hv_pmos spiceprefix=X ng=40 m=1 w=12u l=5u}
N 1060 30 1080 30 {lab=mp}
C {lab_pin.sym} 1080 30 0 0 {name=l64 lab=mp}
N 1020 0 1000 0 {lab=mp}
C {lab_pin.sym} 1000 0 0 1 {name=l65 lab=mp}
N 1060 -30 1080 -30 {lab=vdd}
C {lab_pin.sym} 1080 -30 0 0 {name=l66 lab=vdd}
N 1060 0 1080 0 {lab=vdd}
C {lab_pin.sym} 1080 0 0 0 {name=l67 lab=vdd}
T {40 fingers of 0.3u, the gain mirror unit; L 5u for the mirror pole} 1150 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 140 0 0 {name=M6A model=sg13_hv_nmos spiceprefix=X ng=40 m=1 w=12u l=5u}
N 1060 110 1080 110 {lab=m6_mid}
C {lab_pin.sym} 1080 110 0 0 {name=l68 lab=m6_mid}
N 1020 140 1000 140 {lab=mn}
C {lab_pin.sym} 1000 140 0 1 {name=l69 lab=mn}
N 1060 170 1080 170 {lab=vss}
C {lab_pin.sym} 1080 170 0 0 {name=l70 lab=vss}
N 1060 140 1080 140 {lab=vss}
C {lab_pin.sym} 1080 140 0 0 {name=l71 lab=vss}
T {lower half: 40 of the gain mirror's N fingers} 1150 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 280 0 0 {name=M6B model=sg13_hv_nmos spiceprefix=X ng=40 m=1 w=12u l=5u}
N 1060 250 1080 250 {lab=mn}
C {lab_pin.sym} 1080 250 0 0 {name=l72 lab=mn}
N 1020 280 1000 280 {lab=mn}
C {lab_pin.sym} 1000 280 0 1 {name=l73 lab=mn}
N 1060 310 1080 310 {lab=m6_mid}
C {lab_pin.sym} 1080 310 0 0 {name=l74 lab=m6_mid}
N 1060 280 1080 280 {lab=vss}
C {lab_pin.sym} 1080 280 0 0 {name=l75 lab=vss}
T {upper half} 1150 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 420 0 0 {name=M7 model=sg13_hv_pmos spiceprefix=X ng=40 m=1 w=12u l=5u}
N 1060 450 1080 450 {lab=z}
C {lab_pin.sym} 1080 450 0 0 {name=l76 lab=z}
N 1020 420 1000 420 {lab=mp}
C {lab_pin.sym} 1000 420 0 1 {name=l77 lab=mp}
N 1060 390 1080 390 {lab=vdd}
C {lab_pin.sym} 1080 390 0 0 {name=l78 lab=vdd}
N 1060 420 1080 420 {lab=vdd}
C {lab_pin.sym} 1080 420 0 0 {name=l79 lab=vdd}
T {1:1 copy of M3's current} 1150 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 560 0 0 {name=M8A model=sg13_hv_nmos spiceprefix=X ng=40 m=1 w=12u l=5u}
N 1060 530 1080 530 {lab=m8_mid}
C {lab_pin.sym} 1080 530 0 0 {name=l80 lab=m8_mid}
N 1020 560 1000 560 {lab=mn}
C {lab_pin.sym} 1000 560 0 1 {name=l81 lab=mn}
N 1060 590 1080 590 {lab=vss}
C {lab_pin.sym} 1080 590 0 0 {name=l82 lab=vss}
N 1060 560 1080 560 {lab=vss}
C {lab_pin.sym} 1080 560 0 0 {name=l83 lab=vss}
T {1:1 copy of M4's current} 1150 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 700 0 0 {name=M8B model=sg13_hv_nmos spiceprefix=X ng=40 m=1 w=12u l=5u}
N 1060 670 1080 670 {lab=z}
C {lab_pin.sym} 1080 670 0 0 {name=l84 lab=z}
N 1020 700 1000 700 {lab=mn}
C {lab_pin.sym} 1000 700 0 1 {name=l85 lab=mn}
N 1060 730 1080 730 {lab=m8_mid}
C {lab_pin.sym} 1080 730 0 0 {name=l86 lab=m8_mid}
N 1060 700 1080 700 {lab=vss}
C {lab_pin.sym} 1080 700 0 0 {name=l87 lab=vss}
T {upper half} 1150 680 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1040 840 0 0 {name=CW1 model=cparasitic spiceprefix=X C=20f}
N 1040 810 1040 790 {lab=x}
C {lab_pin.sym} 1040 790 0 0 {name=l88 lab=x}
N 1040 870 1040 890 {lab=vss}
C {lab_pin.sym} 1040 890 0 0 {name=l89 lab=vss}
T {X and its routing} 1150 820 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1040 980 0 0 {name=CW2 model=cparasitic spiceprefix=X C=20f}
N 1040 950 1040 930 {lab=z}
C {lab_pin.sym} 1040 930 0 0 {name=l90 lab=z}
N 1040 1010 1040 1030 {lab=vss}
C {lab_pin.sym} 1040 1030 0 0 {name=l91 lab=vss}
T {Z and its routing} 1150 960 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1560 0 0 0 {name=CW3 model=cparasitic spiceprefix=X C=5f}
N 1560 -30 1560 -50 {lab=gn}
C {lab_pin.sym} 1560 -50 0 0 {name=l92 lab=gn}
N 1560 30 1560 50 {lab=vss}
C {lab_pin.sym} 1560 50 0 0 {name=l93 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 140 0 0 {name=CW4 model=cparasitic spiceprefix=X C=5f}
N 1560 110 1560 90 {lab=gp}
C {lab_pin.sym} 1560 90 0 0 {name=l94 lab=gp}
N 1560 170 1560 190 {lab=vss}
C {lab_pin.sym} 1560 190 0 0 {name=l95 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 280 0 0 {name=CW5 model=cparasitic spiceprefix=X C=15f}
N 1560 250 1560 230 {lab=mp}
C {lab_pin.sym} 1560 230 0 0 {name=l96 lab=mp}
N 1560 310 1560 330 {lab=vss}
C {lab_pin.sym} 1560 330 0 0 {name=l97 lab=vss}
T {gate line to the gain mirror} 1670 260 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 1560 420 0 0 {name=CW6 model=cparasitic spiceprefix=X C=15f}
N 1560 390 1560 370 {lab=mn}
C {lab_pin.sym} 1560 370 0 0 {name=l98 lab=mn}
N 1560 450 1560 470 {lab=vss}
C {lab_pin.sym} 1560 470 0 0 {name=l99 lab=vss}
T {gate line to the gain mirror} 1670 400 0 0 0.18 0.18 {}
