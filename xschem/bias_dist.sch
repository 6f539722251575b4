v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/bias_dist.py: edit that file, not this one.} -400 -260 0 0 0.3 0.3 {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=iref}
C {iopin.sym} -400 -110 0 0 {name=p3 lab=ibdac}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=iref_rx}
C {iopin.sym} -400 -50 0 0 {name=p5 lab=iref_ofs}
C {iopin.sym} -400 -20 0 0 {name=p6 lab=iba}
C {iopin.sym} -400 10 0 0 {name=p7 lab=ibb}
C {iopin.sym} -400 40 0 0 {name=p8 lab=vag}
C {iopin.sym} -400 70 0 0 {name=p9 lab=vagq}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MR0 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4u l=10u}
N 20 -30 40 -30 {lab=iref}
C {lab_pin.sym} 40 -30 0 0 {name=l0 lab=iref}
N -20 0 -40 0 {lab=iref}
C {lab_pin.sym} -40 0 0 1 {name=l1 lab=iref}
N 20 30 40 30 {lab=vss}
C {lab_pin.sym} 40 30 0 0 {name=l2 lab=vss}
N 20 0 40 0 {lab=vss}
C {lab_pin.sym} 40 0 0 0 {name=l3 lab=vss}
T {iref diode, L 10u like every sink it feeds} 110 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MR1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.64u l=10u}
N 20 110 40 110 {lab=sink}
C {lab_pin.sym} 40 110 0 0 {name=l4 lab=sink}
N -20 140 -40 140 {lab=iref}
C {lab_pin.sym} -40 140 0 1 {name=l5 lab=iref}
N 20 170 40 170 {lab=vss}
C {lab_pin.sym} 40 170 0 0 {name=l6 lab=vss}
N 20 140 40 140 {lab=vss}
C {lab_pin.sym} 40 140 0 0 {name=l7 lab=vss}
T {W 0.64u: 125 nA for the trim DAC references} 110 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MR2 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=2u}
N 20 250 40 250 {lab=vbp}
C {lab_pin.sym} 40 250 0 0 {name=l8 lab=vbp}
N -20 280 -40 280 {lab=vcn}
C {lab_pin.sym} -40 280 0 1 {name=l9 lab=vcn}
N 20 310 40 310 {lab=sink}
C {lab_pin.sym} 40 310 0 0 {name=l10 lab=sink}
N 20 280 40 280 {lab=vss}
C {lab_pin.sym} 40 280 0 0 {name=l11 lab=vss}
T {cascode, keeps iref_rx flat over vdd} 110 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MR3 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=0.3u l=10u}
N 20 390 40 390 {lab=vcp}
C {lab_pin.sym} 40 390 0 0 {name=l12 lab=vcp}
N -20 420 -40 420 {lab=iref}
C {lab_pin.sym} -40 420 0 1 {name=l13 lab=iref}
N 20 450 40 450 {lab=vss}
C {lab_pin.sym} 40 450 0 0 {name=l14 lab=vss}
N 20 420 40 420 {lab=vss}
C {lab_pin.sym} 40 420 0 0 {name=l15 lab=vss}
T {bias current of the PMOS cascode gate} 110 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 560 0 0 {name=MK0 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=10u}
N 20 590 40 590 {lab=kp0}
C {lab_pin.sym} 40 590 0 0 {name=l16 lab=kp0}
N -20 560 -40 560 {lab=vcp}
C {lab_pin.sym} -40 560 0 1 {name=l17 lab=vcp}
N 20 530 40 530 {lab=vdd}
C {lab_pin.sym} 40 530 0 0 {name=l18 lab=vdd}
N 20 560 40 560 {lab=vdd}
C {lab_pin.sym} 40 560 0 0 {name=l19 lab=vdd}
T {stack of three: vdd - vcp covers the cascode Vsg and the Ib stack} 110 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MK1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=10u}
N 20 730 40 730 {lab=kp1}
C {lab_pin.sym} 40 730 0 0 {name=l20 lab=kp1}
N -20 700 -40 700 {lab=vcp}
C {lab_pin.sym} -40 700 0 1 {name=l21 lab=vcp}
N 20 670 40 670 {lab=kp0}
C {lab_pin.sym} 40 670 0 0 {name=l22 lab=kp0}
N 20 700 40 700 {lab=vdd}
C {lab_pin.sym} 40 700 0 0 {name=l23 lab=vdd}
T {middle of the vcp stack} 110 680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=MK2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=10u}
N 20 870 40 870 {lab=vcp}
C {lab_pin.sym} 40 870 0 0 {name=l24 lab=vcp}
N -20 840 -40 840 {lab=vcp}
C {lab_pin.sym} -40 840 0 1 {name=l25 lab=vcp}
N 20 810 40 810 {lab=kp1}
C {lab_pin.sym} 40 810 0 0 {name=l26 lab=kp1}
N 20 840 40 840 {lab=vdd}
C {lab_pin.sym} 40 840 0 0 {name=l27 lab=vdd}
T {bottom of the vcp stack} 110 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 980 0 0 {name=MK3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=10u}
N 20 1010 40 1010 {lab=kn0}
C {lab_pin.sym} 40 1010 0 0 {name=l28 lab=kn0}
N -20 980 -40 980 {lab=vcp}
C {lab_pin.sym} -40 980 0 1 {name=l29 lab=vcp}
N 20 950 40 950 {lab=vdd}
C {lab_pin.sym} 40 950 0 0 {name=l30 lab=vdd}
N 20 980 40 980 {lab=vdd}
C {lab_pin.sym} 40 980 0 0 {name=l31 lab=vdd}
T {copy of the MK0 to MK2 stack} 110 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MK4 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=10u}
N 540 30 560 30 {lab=kn1}
C {lab_pin.sym} 560 30 0 0 {name=l32 lab=kn1}
N 500 0 480 0 {lab=vcp}
C {lab_pin.sym} 480 0 0 1 {name=l33 lab=vcp}
N 540 -30 560 -30 {lab=kn0}
C {lab_pin.sym} 560 -30 0 0 {name=l34 lab=kn0}
N 540 0 560 0 {lab=vdd}
C {lab_pin.sym} 560 0 0 0 {name=l35 lab=vdd}
T {middle of the copy} 630 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 140 0 0 {name=MK5 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=0.3u l=10u}
N 540 170 560 170 {lab=vcn}
C {lab_pin.sym} 560 170 0 0 {name=l36 lab=vcn}
N 500 140 480 140 {lab=vcp}
C {lab_pin.sym} 480 140 0 1 {name=l37 lab=vcp}
N 540 110 560 110 {lab=kn1}
C {lab_pin.sym} 560 110 0 0 {name=l38 lab=kn1}
N 540 140 560 140 {lab=vdd}
C {lab_pin.sym} 560 140 0 0 {name=l39 lab=vdd}
T {bottom of the copy} 630 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 280 0 0 {name=MK6 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 540 250 560 250 {lab=vcn}
C {lab_pin.sym} 560 250 0 0 {name=l40 lab=vcn}
N 500 280 480 280 {lab=vcn}
C {lab_pin.sym} 480 280 0 1 {name=l41 lab=vcn}
N 540 310 560 310 {lab=kd}
C {lab_pin.sym} 560 310 0 0 {name=l42 lab=kd}
N 540 280 560 280 {lab=vss}
C {lab_pin.sym} 560 280 0 0 {name=l43 lab=vss}
T {two diodes: vcn near 2 Vgs, MR1 Vds near one Vgs} 630 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 420 0 0 {name=MK7 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 540 390 560 390 {lab=kd}
C {lab_pin.sym} 560 390 0 0 {name=l44 lab=kd}
N 500 420 480 420 {lab=kd}
C {lab_pin.sym} 480 420 0 1 {name=l45 lab=kd}
N 540 450 560 450 {lab=vss}
C {lab_pin.sym} 560 450 0 0 {name=l46 lab=vss}
N 540 420 560 420 {lab=vss}
C {lab_pin.sym} 560 420 0 0 {name=l47 lab=vss}
T {lower diode} 630 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 560 0 0 {name=MQ0 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 540 590 560 590 {lab=qd}
C {lab_pin.sym} 560 590 0 0 {name=l48 lab=qd}
N 500 560 480 560 {lab=vbp}
C {lab_pin.sym} 480 560 0 1 {name=l49 lab=vbp}
N 540 530 560 530 {lab=vdd}
C {lab_pin.sym} 560 530 0 0 {name=l50 lab=vdd}
N 540 560 560 560 {lab=vdd}
C {lab_pin.sym} 560 560 0 0 {name=l51 lab=vdd}
T {reference mirror input, 1:1 with MQ2 and MQ4} 630 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 700 0 0 {name=MQ1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=2u}
N 540 730 560 730 {lab=vbp}
C {lab_pin.sym} 560 730 0 0 {name=l52 lab=vbp}
N 500 700 480 700 {lab=vcp}
C {lab_pin.sym} 480 700 0 1 {name=l53 lab=vcp}
N 540 670 560 670 {lab=qd}
C {lab_pin.sym} 560 670 0 0 {name=l54 lab=qd}
N 540 700 560 700 {lab=vdd}
C {lab_pin.sym} 560 700 0 0 {name=l55 lab=vdd}
T {cascode, low Vov} 630 680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 840 0 0 {name=MQ2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 540 870 560 870 {lab=qr}
C {lab_pin.sym} 560 870 0 0 {name=l56 lab=qr}
N 500 840 480 840 {lab=vbp}
C {lab_pin.sym} 480 840 0 1 {name=l57 lab=vbp}
N 540 810 560 810 {lab=vdd}
C {lab_pin.sym} 560 810 0 0 {name=l58 lab=vdd}
N 540 840 560 840 {lab=vdd}
C {lab_pin.sym} 560 840 0 0 {name=l59 lab=vdd}
T {iref_rx source} 630 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 980 0 0 {name=MQ3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=2u}
N 540 1010 560 1010 {lab=iref_rx}
C {lab_pin.sym} 560 1010 0 0 {name=l60 lab=iref_rx}
N 500 980 480 980 {lab=vcp}
C {lab_pin.sym} 480 980 0 1 {name=l61 lab=vcp}
N 540 950 560 950 {lab=qr}
C {lab_pin.sym} 560 950 0 0 {name=l62 lab=qr}
N 540 980 560 980 {lab=vdd}
C {lab_pin.sym} 560 980 0 0 {name=l63 lab=vdd}
T {iref_rx cascode} 630 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=MQ4 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=10u}
N 1060 30 1080 30 {lab=qo}
C {lab_pin.sym} 1080 30 0 0 {name=l64 lab=qo}
N 1020 0 1000 0 {lab=vbp}
C {lab_pin.sym} 1000 0 0 1 {name=l65 lab=vbp}
N 1060 -30 1080 -30 {lab=vdd}
C {lab_pin.sym} 1080 -30 0 0 {name=l66 lab=vdd}
N 1060 0 1080 0 {lab=vdd}
C {lab_pin.sym} 1080 0 0 0 {name=l67 lab=vdd}
T {iref_ofs source} 1150 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 140 0 0 {name=MQ5 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=2u}
N 1060 170 1080 170 {lab=iref_ofs}
C {lab_pin.sym} 1080 170 0 0 {name=l68 lab=iref_ofs}
N 1020 140 1000 140 {lab=vcp}
C {lab_pin.sym} 1000 140 0 1 {name=l69 lab=vcp}
N 1060 110 1080 110 {lab=qo}
C {lab_pin.sym} 1080 110 0 0 {name=l70 lab=qo}
N 1060 140 1080 140 {lab=vdd}
C {lab_pin.sym} 1080 140 0 0 {name=l71 lab=vdd}
T {iref_ofs cascode} 1150 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 280 0 0 {name=MI0 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=5u l=10u}
N 1060 310 1080 310 {lab=ibdac_s0}
C {lab_pin.sym} 1080 310 0 0 {name=l72 lab=ibdac_s0}
N 1020 280 1000 280 {lab=ibdac}
C {lab_pin.sym} 1000 280 0 1 {name=l73 lab=ibdac}
N 1060 250 1080 250 {lab=vdd}
C {lab_pin.sym} 1080 250 0 0 {name=l74 lab=vdd}
N 1060 280 1080 280 {lab=vdd}
C {lab_pin.sym} 1080 280 0 0 {name=l75 lab=vdd}
T {Ib input, stack of 3 x 5u/10u} 1150 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 420 0 0 {name=MI1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=5u l=10u}
N 1060 450 1080 450 {lab=ibdac_s1}
C {lab_pin.sym} 1080 450 0 0 {name=l76 lab=ibdac_s1}
N 1020 420 1000 420 {lab=ibdac}
C {lab_pin.sym} 1000 420 0 1 {name=l77 lab=ibdac}
N 1060 390 1080 390 {lab=ibdac_s0}
C {lab_pin.sym} 1080 390 0 0 {name=l78 lab=ibdac_s0}
N 1060 420 1080 420 {lab=vdd}
C {lab_pin.sym} 1080 420 0 0 {name=l79 lab=vdd}
T {Ib input, stack of 3 x 5u/10u} 1150 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 560 0 0 {name=MI2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=5u l=10u}
N 1060 590 1080 590 {lab=ibdac_s2}
C {lab_pin.sym} 1080 590 0 0 {name=l80 lab=ibdac_s2}
N 1020 560 1000 560 {lab=ibdac}
C {lab_pin.sym} 1000 560 0 1 {name=l81 lab=ibdac}
N 1060 530 1080 530 {lab=ibdac_s1}
C {lab_pin.sym} 1080 530 0 0 {name=l82 lab=ibdac_s1}
N 1060 560 1080 560 {lab=vdd}
C {lab_pin.sym} 1080 560 0 0 {name=l83 lab=vdd}
T {Ib input, stack of 3 x 5u/10u} 1150 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 700 0 0 {name=MI3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=2u}
N 1060 730 1080 730 {lab=ibdac}
C {lab_pin.sym} 1080 730 0 0 {name=l84 lab=ibdac}
N 1020 700 1000 700 {lab=vcp}
C {lab_pin.sym} 1000 700 0 1 {name=l85 lab=vcp}
N 1060 670 1080 670 {lab=ibdac_s2}
C {lab_pin.sym} 1080 670 0 0 {name=l86 lab=ibdac_s2}
N 1060 700 1080 700 {lab=vdd}
C {lab_pin.sym} 1080 700 0 0 {name=l87 lab=vdd}
T {Ib input cascode, low Vov} 1150 680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 840 0 0 {name=MA0 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=5u l=10u}
N 1060 870 1080 870 {lab=iba_s0}
C {lab_pin.sym} 1080 870 0 0 {name=l88 lab=iba_s0}
N 1020 840 1000 840 {lab=ibdac}
C {lab_pin.sym} 1000 840 0 1 {name=l89 lab=ibdac}
N 1060 810 1080 810 {lab=vdd}
C {lab_pin.sym} 1080 810 0 0 {name=l90 lab=vdd}
N 1060 840 1080 840 {lab=vdd}
C {lab_pin.sym} 1080 840 0 0 {name=l91 lab=vdd}
T {iba copy, stack of 3 x 5u/10u} 1150 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 980 0 0 {name=MA1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=5u l=10u}
N 1060 1010 1080 1010 {lab=iba_s1}
C {lab_pin.sym} 1080 1010 0 0 {name=l92 lab=iba_s1}
N 1020 980 1000 980 {lab=ibdac}
C {lab_pin.sym} 1000 980 0 1 {name=l93 lab=ibdac}
N 1060 950 1080 950 {lab=iba_s0}
C {lab_pin.sym} 1080 950 0 0 {name=l94 lab=iba_s0}
N 1060 980 1080 980 {lab=vdd}
C {lab_pin.sym} 1080 980 0 0 {name=l95 lab=vdd}
T {iba copy, stack of 3 x 5u/10u} 1150 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=MA2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=5u l=10u}
N 1580 30 1600 30 {lab=iba_s2}
C {lab_pin.sym} 1600 30 0 0 {name=l96 lab=iba_s2}
N 1540 0 1520 0 {lab=ibdac}
C {lab_pin.sym} 1520 0 0 1 {name=l97 lab=ibdac}
N 1580 -30 1600 -30 {lab=iba_s1}
C {lab_pin.sym} 1600 -30 0 0 {name=l98 lab=iba_s1}
N 1580 0 1600 0 {lab=vdd}
C {lab_pin.sym} 1600 0 0 0 {name=l99 lab=vdd}
T {iba copy, stack of 3 x 5u/10u} 1670 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 140 0 0 {name=MA3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=2u}
N 1580 170 1600 170 {lab=iba}
C {lab_pin.sym} 1600 170 0 0 {name=l100 lab=iba}
N 1540 140 1520 140 {lab=vcp}
C {lab_pin.sym} 1520 140 0 1 {name=l101 lab=vcp}
N 1580 110 1600 110 {lab=iba_s2}
C {lab_pin.sym} 1600 110 0 0 {name=l102 lab=iba_s2}
N 1580 140 1600 140 {lab=vdd}
C {lab_pin.sym} 1600 140 0 0 {name=l103 lab=vdd}
T {iba copy cascode, low Vov} 1670 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 280 0 0 {name=MB0 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=5u l=10u}
N 1580 310 1600 310 {lab=ibb_s0}
C {lab_pin.sym} 1600 310 0 0 {name=l104 lab=ibb_s0}
N 1540 280 1520 280 {lab=ibdac}
C {lab_pin.sym} 1520 280 0 1 {name=l105 lab=ibdac}
N 1580 250 1600 250 {lab=vdd}
C {lab_pin.sym} 1600 250 0 0 {name=l106 lab=vdd}
N 1580 280 1600 280 {lab=vdd}
C {lab_pin.sym} 1600 280 0 0 {name=l107 lab=vdd}
T {ibb copy, stack of 3 x 5u/10u} 1670 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 420 0 0 {name=MB1 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=5u l=10u}
N 1580 450 1600 450 {lab=ibb_s1}
C {lab_pin.sym} 1600 450 0 0 {name=l108 lab=ibb_s1}
N 1540 420 1520 420 {lab=ibdac}
C {lab_pin.sym} 1520 420 0 1 {name=l109 lab=ibdac}
N 1580 390 1600 390 {lab=ibb_s0}
C {lab_pin.sym} 1600 390 0 0 {name=l110 lab=ibb_s0}
N 1580 420 1600 420 {lab=vdd}
C {lab_pin.sym} 1600 420 0 0 {name=l111 lab=vdd}
T {ibb copy, stack of 3 x 5u/10u} 1670 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 560 0 0 {name=MB2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=5u l=10u}
N 1580 590 1600 590 {lab=ibb_s2}
C {lab_pin.sym} 1600 590 0 0 {name=l112 lab=ibb_s2}
N 1540 560 1520 560 {lab=ibdac}
C {lab_pin.sym} 1520 560 0 1 {name=l113 lab=ibdac}
N 1580 530 1600 530 {lab=ibb_s1}
C {lab_pin.sym} 1600 530 0 0 {name=l114 lab=ibb_s1}
N 1580 560 1600 560 {lab=vdd}
C {lab_pin.sym} 1600 560 0 0 {name=l115 lab=vdd}
T {ibb copy, stack of 3 x 5u/10u} 1670 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 700 0 0 {name=MB3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=4u l=2u}
N 1580 730 1600 730 {lab=ibb}
C {lab_pin.sym} 1600 730 0 0 {name=l116 lab=ibb}
N 1540 700 1520 700 {lab=vcp}
C {lab_pin.sym} 1520 700 0 1 {name=l117 lab=vcp}
N 1580 670 1600 670 {lab=ibb_s2}
C {lab_pin.sym} 1600 670 0 0 {name=l118 lab=ibb_s2}
N 1580 700 1600 700 {lab=vdd}
C {lab_pin.sym} 1600 700 0 0 {name=l119 lab=vdd}
T {ibb copy cascode, low Vov} 1670 680 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 840 0 0 {name=MV0 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=10u l=2u}
N 1580 810 1600 810 {lab=ota}
C {lab_pin.sym} 1600 810 0 0 {name=l120 lab=ota}
N 1540 840 1520 840 {lab=vagq}
C {lab_pin.sym} 1520 840 0 1 {name=l121 lab=vagq}
N 1580 870 1600 870 {lab=tail}
C {lab_pin.sym} 1600 870 0 0 {name=l122 lab=tail}
N 1580 840 1600 840 {lab=vss}
C {lab_pin.sym} 1600 840 0 0 {name=l123 lab=vss}
T {weak inversion, small: its gate loads vag} 1670 820 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 980 0 0 {name=MV1 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=10u l=2u}
N 1580 950 1600 950 {lab=drive}
C {lab_pin.sym} 1600 950 0 0 {name=l124 lab=drive}
N 1540 980 1520 980 {lab=vag}
C {lab_pin.sym} 1520 980 0 1 {name=l125 lab=vag}
N 1580 1010 1600 1010 {lab=tail}
C {lab_pin.sym} 1600 1010 0 0 {name=l126 lab=tail}
N 1580 980 1600 980 {lab=vss}
C {lab_pin.sym} 1600 980 0 0 {name=l127 lab=vss}
T {matched to MV0} 1670 960 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 0 0 0 {name=MV2 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=2u}
N 2100 30 2120 30 {lab=ota}
C {lab_pin.sym} 2120 30 0 0 {name=l128 lab=ota}
N 2060 0 2040 0 {lab=ota}
C {lab_pin.sym} 2040 0 0 1 {name=l129 lab=ota}
N 2100 -30 2120 -30 {lab=vdd}
C {lab_pin.sym} 2120 -30 0 0 {name=l130 lab=vdd}
N 2100 0 2120 0 {lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l131 lab=vdd}
T {mirror load, short: its pole sits above 15 MHz} 2190 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 140 0 0 {name=MV3 model=sg13_hv_pmos spiceprefix=X ng=1 m=1 w=1u l=2u}
N 2100 170 2120 170 {lab=drive}
C {lab_pin.sym} 2120 170 0 0 {name=l132 lab=drive}
N 2060 140 2040 140 {lab=ota}
C {lab_pin.sym} 2040 140 0 1 {name=l133 lab=ota}
N 2100 110 2120 110 {lab=vdd}
C {lab_pin.sym} 2120 110 0 0 {name=l134 lab=vdd}
N 2100 140 2120 140 {lab=vdd}
C {lab_pin.sym} 2120 140 0 0 {name=l135 lab=vdd}
T {matched to MV2} 2190 120 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 280 0 0 {name=MV4 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=1.2u l=10u}
N 2100 250 2120 250 {lab=tail}
C {lab_pin.sym} 2120 250 0 0 {name=l136 lab=tail}
N 2060 280 2040 280 {lab=iref}
C {lab_pin.sym} 2040 280 0 1 {name=l137 lab=iref}
N 2100 310 2120 310 {lab=vss}
C {lab_pin.sym} 2120 310 0 0 {name=l138 lab=vss}
N 2100 280 2120 280 {lab=vss}
C {lab_pin.sym} 2120 280 0 0 {name=l139 lab=vss}
T {tail 0.25 uA} 2190 260 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 420 0 0 {name=MV5 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=10u l=1u}
N 2100 390 2120 390 {lab=vdd}
C {lab_pin.sym} 2120 390 0 0 {name=l140 lab=vdd}
N 2060 420 2040 420 {lab=drive}
C {lab_pin.sym} 2040 420 0 1 {name=l141 lab=drive}
N 2100 450 2120 450 {lab=vag}
C {lab_pin.sym} 2120 450 0 0 {name=l142 lab=vag}
N 2100 420 2120 420 {lab=vss}
C {lab_pin.sym} 2120 420 0 0 {name=l143 lab=vss}
T {follower, weak inversion at 1 uA} 2190 400 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 560 0 0 {name=MV6 model=sg13_hv_nmos spiceprefix=X ng=1 m=1 w=4.8u l=10u}
N 2100 530 2120 530 {lab=vag}
C {lab_pin.sym} 2120 530 0 0 {name=l144 lab=vag}
N 2060 560 2040 560 {lab=iref}
C {lab_pin.sym} 2040 560 0 1 {name=l145 lab=iref}
N 2100 590 2120 590 {lab=vss}
C {lab_pin.sym} 2120 590 0 0 {name=l146 lab=vss}
N 2100 560 2120 560 {lab=vss}
C {lab_pin.sym} 2120 560 0 0 {name=l147 lab=vss}
T {follower sink, 1.2 uA: above the 1 uA load peak} 2190 540 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2080 700 0 0 {name=CC model=cap_cmim spiceprefix=X m=1 w=6u l=6u}
N 2080 670 2080 650 {lab=drive}
C {lab_pin.sym} 2080 650 0 0 {name=l148 lab=drive}
N 2080 730 2080 750 {lab=vss}
C {lab_pin.sym} 2080 750 0 0 {name=l149 lab=vss}
T {dominant pole of the vag loop} 2190 680 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 2080 840 0 0 {name=RD0 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 2080 810 2080 790 {lab=d1}
C {lab_pin.sym} 2080 790 0 0 {name=l150 lab=d1}
N 2080 870 2080 890 {lab=vss}
C {lab_pin.sym} 2080 890 0 0 {name=l151 lab=vss}
T {divider unit, about 540k} 2190 820 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 2080 980 0 0 {name=RD1 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 2080 950 2080 930 {lab=d2}
C {lab_pin.sym} 2080 930 0 0 {name=l152 lab=d2}
N 2080 1010 2080 1030 {lab=d1}
C {lab_pin.sym} 2080 1030 0 0 {name=l153 lab=d1}
T {divider unit, about 540k} 2190 960 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 2600 0 0 0 {name=RD2 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 2600 -30 2600 -50 {lab=d3}
C {lab_pin.sym} 2600 -50 0 0 {name=l154 lab=d3}
N 2600 30 2600 50 {lab=d2}
C {lab_pin.sym} 2600 50 0 0 {name=l155 lab=d2}
T {divider unit, about 540k} 2710 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 2600 140 0 0 {name=RD3 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 2600 110 2600 90 {lab=d4}
C {lab_pin.sym} 2600 90 0 0 {name=l156 lab=d4}
N 2600 170 2600 190 {lab=d3}
C {lab_pin.sym} 2600 190 0 0 {name=l157 lab=d3}
T {divider unit, about 540k} 2710 120 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 2600 280 0 0 {name=RD4 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 2600 250 2600 230 {lab=d5}
C {lab_pin.sym} 2600 230 0 0 {name=l158 lab=d5}
N 2600 310 2600 330 {lab=d4}
C {lab_pin.sym} 2600 330 0 0 {name=l159 lab=d4}
T {divider unit, about 540k} 2710 260 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 2600 420 0 0 {name=RD5 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 2600 390 2600 370 {lab=d6}
C {lab_pin.sym} 2600 370 0 0 {name=l160 lab=d6}
N 2600 450 2600 470 {lab=d5}
C {lab_pin.sym} 2600 470 0 0 {name=l161 lab=d5}
T {divider unit, about 540k} 2710 400 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 2600 560 0 0 {name=RD6 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 2600 530 2600 510 {lab=d7}
C {lab_pin.sym} 2600 510 0 0 {name=l162 lab=d7}
N 2600 590 2600 610 {lab=d6}
C {lab_pin.sym} 2600 610 0 0 {name=l163 lab=d6}
T {divider unit, about 540k} 2710 540 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 2600 700 0 0 {name=RD7 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 2600 670 2600 650 {lab=d8}
C {lab_pin.sym} 2600 650 0 0 {name=l164 lab=d8}
N 2600 730 2600 750 {lab=d7}
C {lab_pin.sym} 2600 750 0 0 {name=l165 lab=d7}
T {divider unit, about 540k} 2710 680 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 2600 840 0 0 {name=RD8 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 2600 810 2600 790 {lab=d9}
C {lab_pin.sym} 2600 790 0 0 {name=l166 lab=d9}
N 2600 870 2600 890 {lab=d8}
C {lab_pin.sym} 2600 890 0 0 {name=l167 lab=d8}
T {divider unit, about 540k} 2710 820 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 2600 980 0 0 {name=RD9 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 2600 950 2600 930 {lab=vagq}
C {lab_pin.sym} 2600 930 0 0 {name=l168 lab=vagq}
N 2600 1010 2600 1030 {lab=d9}
C {lab_pin.sym} 2600 1030 0 0 {name=l169 lab=d9}
T {divider unit, about 540k} 2710 960 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3120 0 0 0 {name=RD10 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 3120 -30 3120 -50 {lab=d11}
C {lab_pin.sym} 3120 -50 0 0 {name=l170 lab=d11}
N 3120 30 3120 50 {lab=vagq}
C {lab_pin.sym} 3120 50 0 0 {name=l171 lab=vagq}
T {divider unit, about 540k} 3230 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3120 140 0 0 {name=RD11 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 3120 110 3120 90 {lab=d12}
C {lab_pin.sym} 3120 90 0 0 {name=l172 lab=d12}
N 3120 170 3120 190 {lab=d11}
C {lab_pin.sym} 3120 190 0 0 {name=l173 lab=d11}
T {divider unit, about 540k} 3230 120 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3120 280 0 0 {name=RD12 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 3120 250 3120 230 {lab=d13}
C {lab_pin.sym} 3120 230 0 0 {name=l174 lab=d13}
N 3120 310 3120 330 {lab=d12}
C {lab_pin.sym} 3120 330 0 0 {name=l175 lab=d12}
T {divider unit, about 540k} 3230 260 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3120 420 0 0 {name=RD13 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 3120 390 3120 370 {lab=d14}
C {lab_pin.sym} 3120 370 0 0 {name=l176 lab=d14}
N 3120 450 3120 470 {lab=d13}
C {lab_pin.sym} 3120 470 0 0 {name=l177 lab=d13}
T {divider unit, about 540k} 3230 400 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3120 560 0 0 {name=RD14 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 3120 530 3120 510 {lab=d15}
C {lab_pin.sym} 3120 510 0 0 {name=l178 lab=d15}
N 3120 590 3120 610 {lab=d14}
C {lab_pin.sym} 3120 610 0 0 {name=l179 lab=d14}
T {divider unit, about 540k} 3230 540 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3120 700 0 0 {name=RD15 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 3120 670 3120 650 {lab=d16}
C {lab_pin.sym} 3120 650 0 0 {name=l180 lab=d16}
N 3120 730 3120 750 {lab=d15}
C {lab_pin.sym} 3120 750 0 0 {name=l181 lab=d15}
T {divider unit, about 540k} 3230 680 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3120 840 0 0 {name=RD16 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 3120 810 3120 790 {lab=d17}
C {lab_pin.sym} 3120 790 0 0 {name=l182 lab=d17}
N 3120 870 3120 890 {lab=d16}
C {lab_pin.sym} 3120 890 0 0 {name=l183 lab=d16}
T {divider unit, about 540k} 3230 820 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3120 980 0 0 {name=RD17 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 3120 950 3120 930 {lab=d18}
C {lab_pin.sym} 3120 930 0 0 {name=l184 lab=d18}
N 3120 1010 3120 1030 {lab=d17}
C {lab_pin.sym} 3120 1030 0 0 {name=l185 lab=d17}
T {divider unit, about 540k} 3230 960 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3640 0 0 0 {name=RD18 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 3640 -30 3640 -50 {lab=d19}
C {lab_pin.sym} 3640 -50 0 0 {name=l186 lab=d19}
N 3640 30 3640 50 {lab=d18}
C {lab_pin.sym} 3640 50 0 0 {name=l187 lab=d18}
T {divider unit, about 540k} 3750 -20 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3640 140 0 0 {name=RD19 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 3640 110 3640 90 {lab=d20}
C {lab_pin.sym} 3640 90 0 0 {name=l188 lab=d20}
N 3640 170 3640 190 {lab=d19}
C {lab_pin.sym} 3640 190 0 0 {name=l189 lab=d19}
T {divider unit, about 540k} 3750 120 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3640 280 0 0 {name=RD20 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 3640 250 3640 230 {lab=d21}
C {lab_pin.sym} 3640 230 0 0 {name=l190 lab=d21}
N 3640 310 3640 330 {lab=d20}
C {lab_pin.sym} 3640 330 0 0 {name=l191 lab=d20}
T {divider unit, about 540k} 3750 260 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3640 420 0 0 {name=RD21 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 3640 390 3640 370 {lab=d22}
C {lab_pin.sym} 3640 370 0 0 {name=l192 lab=d22}
N 3640 450 3640 470 {lab=d21}
C {lab_pin.sym} 3640 470 0 0 {name=l193 lab=d21}
T {divider unit, about 540k} 3750 400 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 3640 560 0 0 {name=RD22 model=rhigh spiceprefix=X m=1 b=0 body=vss w=0.5u l=200u}
N 3640 530 3640 510 {lab=vdd}
C {lab_pin.sym} 3640 510 0 0 {name=l194 lab=vdd}
N 3640 590 3640 610 {lab=d22}
C {lab_pin.sym} 3640 610 0 0 {name=l195 lab=d22}
T {divider unit, about 540k} 3750 540 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3640 700 0 0 {name=CF model=sg13_hv_nmos spiceprefix=X ng=20 m=1 w=200u l=10u}
N 3660 670 3680 670 {lab=vss}
C {lab_pin.sym} 3680 670 0 0 {name=l196 lab=vss}
N 3620 700 3600 700 {lab=vagq}
C {lab_pin.sym} 3600 700 0 1 {name=l197 lab=vagq}
N 3660 730 3680 730 {lab=vss}
C {lab_pin.sym} 3680 730 0 0 {name=l198 lab=vss}
N 3660 700 3680 700 {lab=vss}
C {lab_pin.sym} 3680 700 0 0 {name=l199 lab=vss}
T {filter capacitor, 9 pF in inversion} 3750 680 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 3640 840 0 0 {name=CW0 model=cparasitic spiceprefix=X C=20f}
N 3640 810 3640 790 {lab=vag}
C {lab_pin.sym} 3640 790 0 0 {name=l200 lab=vag}
N 3640 870 3640 890 {lab=vss}
C {lab_pin.sym} 3640 890 0 0 {name=l201 lab=vss}
T {vag routing to conveyor B} 3750 820 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 3640 980 0 0 {name=CW1 model=cparasitic spiceprefix=X C=20f}
N 3640 950 3640 930 {lab=vagq}
C {lab_pin.sym} 3640 930 0 0 {name=l202 lab=vagq}
N 3640 1010 3640 1030 {lab=vss}
C {lab_pin.sym} 3640 1030 0 0 {name=l203 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4160 0 0 0 {name=CW2 model=cparasitic spiceprefix=X C=5f}
N 4160 -30 4160 -50 {lab=drive}
C {lab_pin.sym} 4160 -50 0 0 {name=l204 lab=drive}
N 4160 30 4160 50 {lab=vss}
C {lab_pin.sym} 4160 50 0 0 {name=l205 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4160 140 0 0 {name=CW3 model=cparasitic spiceprefix=X C=15f}
N 4160 110 4160 90 {lab=vcp}
C {lab_pin.sym} 4160 90 0 0 {name=l206 lab=vcp}
N 4160 170 4160 190 {lab=vss}
C {lab_pin.sym} 4160 190 0 0 {name=l207 lab=vss}
T {gate line along the mirrors} 4270 120 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cpara.sym} 4160 280 0 0 {name=CW4 model=cparasitic spiceprefix=X C=5f}
N 4160 250 4160 230 {lab=vcn}
C {lab_pin.sym} 4160 230 0 0 {name=l208 lab=vcn}
N 4160 310 4160 330 {lab=vss}
C {lab_pin.sym} 4160 330 0 0 {name=l209 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4160 420 0 0 {name=CW5 model=cparasitic spiceprefix=X C=10f}
N 4160 390 4160 370 {lab=vbp}
C {lab_pin.sym} 4160 370 0 0 {name=l210 lab=vbp}
N 4160 450 4160 470 {lab=vss}
C {lab_pin.sym} 4160 470 0 0 {name=l211 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4160 560 0 0 {name=CW6 model=cparasitic spiceprefix=X C=15f}
N 4160 530 4160 510 {lab=ibdac}
C {lab_pin.sym} 4160 510 0 0 {name=l212 lab=ibdac}
N 4160 590 4160 610 {lab=vss}
C {lab_pin.sym} 4160 610 0 0 {name=l213 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4160 700 0 0 {name=CW7 model=cparasitic spiceprefix=X C=15f}
N 4160 670 4160 650 {lab=iref}
C {lab_pin.sym} 4160 650 0 0 {name=l214 lab=iref}
N 4160 730 4160 750 {lab=vss}
C {lab_pin.sym} 4160 750 0 0 {name=l215 lab=vss}
