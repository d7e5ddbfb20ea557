v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cap_array.sch  integrator capacitors of the core} -400 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l1 lab=t1_p}
C {lab_pin.sym} 0 90 0 0 {name=l2 lab=bka_p}
T {bank A, a = 11 units of 150 fF} 20 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 60 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 30 0 0 {name=l3 lab=t1_p}
C {lab_pin.sym} 260 90 0 0 {name=l4 lab=bka_p}
C {sg13g2_pr/cap_cmim.sym} 520 60 0 0 {name=C3 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l5 lab=t1_p}
C {lab_pin.sym} 520 90 0 0 {name=l6 lab=bka_p}
C {sg13g2_pr/cap_cmim.sym} 780 60 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 30 0 0 {name=l7 lab=t1_p}
C {lab_pin.sym} 780 90 0 0 {name=l8 lab=bka_p}
C {sg13g2_pr/cap_cmim.sym} 1040 60 0 0 {name=C5 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 30 0 0 {name=l9 lab=t1_p}
C {lab_pin.sym} 1040 90 0 0 {name=l10 lab=bka_p}
C {sg13g2_pr/cap_cmim.sym} 1300 60 0 0 {name=C6 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l11 lab=t1_p}
C {lab_pin.sym} 1300 90 0 0 {name=l12 lab=bka_p}
C {sg13g2_pr/cap_cmim.sym} 1560 60 0 0 {name=C7 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 30 0 0 {name=l13 lab=t1_p}
C {lab_pin.sym} 1560 90 0 0 {name=l14 lab=bka_p}
C {sg13g2_pr/cap_cmim.sym} 1820 60 0 0 {name=C8 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 0 {name=l15 lab=t1_p}
C {lab_pin.sym} 1820 90 0 0 {name=l16 lab=bka_p}
C {sg13g2_pr/cap_cmim.sym} 2080 60 0 0 {name=C9 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 30 0 0 {name=l17 lab=t1_p}
C {lab_pin.sym} 2080 90 0 0 {name=l18 lab=bka_p}
C {sg13g2_pr/cap_cmim.sym} 2340 60 0 0 {name=C10 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2340 30 0 0 {name=l19 lab=t1_p}
C {lab_pin.sym} 2340 90 0 0 {name=l20 lab=bka_p}
C {sg13g2_pr/cap_cmim.sym} 2600 60 0 0 {name=C11 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 30 0 0 {name=l21 lab=t1_p}
C {lab_pin.sym} 2600 90 0 0 {name=l22 lab=bka_p}
C {sg13g2_pr/cap_cmim.sym} 0 340 0 0 {name=C12 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 310 0 0 {name=l23 lab=t1_p}
C {lab_pin.sym} 0 370 0 0 {name=l24 lab=bkb_p}
T {bank B, one unit} 20 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 620 0 0 {name=C13 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 590 0 0 {name=l25 lab=t1_p}
C {lab_pin.sym} 0 650 0 0 {name=l26 lab=y1_p}
T {Cint1 = 4 units keeps x1 near 0.25 V a side} 20 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 620 0 0 {name=C14 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 590 0 0 {name=l27 lab=t1_p}
C {lab_pin.sym} 260 650 0 0 {name=l28 lab=y1_p}
C {sg13g2_pr/cap_cmim.sym} 520 620 0 0 {name=C15 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 590 0 0 {name=l29 lab=t1_p}
C {lab_pin.sym} 520 650 0 0 {name=l30 lab=y1_p}
C {sg13g2_pr/cap_cmim.sym} 780 620 0 0 {name=C16 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 590 0 0 {name=l31 lab=t1_p}
C {lab_pin.sym} 780 650 0 0 {name=l32 lab=y1_p}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C17 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l33 lab=t2_p}
C {lab_pin.sym} 0 930 0 0 {name=l34 lab=cs2_p}
T {Cs2/Cint2 = 1/2} 20 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 900 0 0 {name=C18 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 870 0 0 {name=l35 lab=t2_p}
C {lab_pin.sym} 260 930 0 0 {name=l36 lab=cs2_p}
C {sg13g2_pr/cap_cmim.sym} 0 1180 0 0 {name=C19 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1150 0 0 {name=l37 lab=t2_p}
C {lab_pin.sym} 0 1210 0 0 {name=l38 lab=y2_p}
T {Cint2} 20 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1180 0 0 {name=C20 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1150 0 0 {name=l39 lab=t2_p}
C {lab_pin.sym} 260 1210 0 0 {name=l40 lab=y2_p}
C {sg13g2_pr/cap_cmim.sym} 520 1180 0 0 {name=C21 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1150 0 0 {name=l41 lab=t2_p}
C {lab_pin.sym} 520 1210 0 0 {name=l42 lab=y2_p}
C {sg13g2_pr/cap_cmim.sym} 780 1180 0 0 {name=C22 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1150 0 0 {name=l43 lab=t2_p}
C {lab_pin.sym} 780 1210 0 0 {name=l44 lab=y2_p}
C {sg13g2_pr/cap_cmim.sym} 0 1460 0 0 {name=C23 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1430 0 0 {name=l45 lab=q_p}
C {lab_pin.sym} 0 1490 0 0 {name=l46 lab=ff1_p}
T {Cff1/Cff2 = Cs2/Cint2} 20 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1740 0 0 {name=C24 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1710 0 0 {name=l47 lab=q_p}
C {lab_pin.sym} 0 1770 0 0 {name=l48 lab=ff2_p}
T {Cff2} 20 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1740 0 0 {name=C25 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1710 0 0 {name=l49 lab=q_p}
C {lab_pin.sym} 260 1770 0 0 {name=l50 lab=ff2_p}
C {sg13g2_pr/cap_cmim.sym} 0 2020 0 0 {name=C26 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1990 0 0 {name=l51 lab=t1_n}
C {lab_pin.sym} 0 2050 0 0 {name=l52 lab=bka_n}
C {sg13g2_pr/cap_cmim.sym} 260 2020 0 0 {name=C27 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1990 0 0 {name=l53 lab=t1_n}
C {lab_pin.sym} 260 2050 0 0 {name=l54 lab=bka_n}
C {sg13g2_pr/cap_cmim.sym} 520 2020 0 0 {name=C28 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1990 0 0 {name=l55 lab=t1_n}
C {lab_pin.sym} 520 2050 0 0 {name=l56 lab=bka_n}
C {sg13g2_pr/cap_cmim.sym} 780 2020 0 0 {name=C29 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1990 0 0 {name=l57 lab=t1_n}
C {lab_pin.sym} 780 2050 0 0 {name=l58 lab=bka_n}
C {sg13g2_pr/cap_cmim.sym} 1040 2020 0 0 {name=C30 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1990 0 0 {name=l59 lab=t1_n}
C {lab_pin.sym} 1040 2050 0 0 {name=l60 lab=bka_n}
C {sg13g2_pr/cap_cmim.sym} 1300 2020 0 0 {name=C31 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1990 0 0 {name=l61 lab=t1_n}
C {lab_pin.sym} 1300 2050 0 0 {name=l62 lab=bka_n}
C {sg13g2_pr/cap_cmim.sym} 1560 2020 0 0 {name=C32 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1990 0 0 {name=l63 lab=t1_n}
C {lab_pin.sym} 1560 2050 0 0 {name=l64 lab=bka_n}
C {sg13g2_pr/cap_cmim.sym} 1820 2020 0 0 {name=C33 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1990 0 0 {name=l65 lab=t1_n}
C {lab_pin.sym} 1820 2050 0 0 {name=l66 lab=bka_n}
C {sg13g2_pr/cap_cmim.sym} 2080 2020 0 0 {name=C34 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2080 1990 0 0 {name=l67 lab=t1_n}
C {lab_pin.sym} 2080 2050 0 0 {name=l68 lab=bka_n}
C {sg13g2_pr/cap_cmim.sym} 2340 2020 0 0 {name=C35 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2340 1990 0 0 {name=l69 lab=t1_n}
C {lab_pin.sym} 2340 2050 0 0 {name=l70 lab=bka_n}
C {sg13g2_pr/cap_cmim.sym} 2600 2020 0 0 {name=C36 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1990 0 0 {name=l71 lab=t1_n}
C {lab_pin.sym} 2600 2050 0 0 {name=l72 lab=bka_n}
C {sg13g2_pr/cap_cmim.sym} 0 2300 0 0 {name=C37 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2270 0 0 {name=l73 lab=t1_n}
C {lab_pin.sym} 0 2330 0 0 {name=l74 lab=bkb_n}
C {sg13g2_pr/cap_cmim.sym} 0 2580 0 0 {name=C38 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2550 0 0 {name=l75 lab=t1_n}
C {lab_pin.sym} 0 2610 0 0 {name=l76 lab=y1_n}
C {sg13g2_pr/cap_cmim.sym} 260 2580 0 0 {name=C39 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 2550 0 0 {name=l77 lab=t1_n}
C {lab_pin.sym} 260 2610 0 0 {name=l78 lab=y1_n}
C {sg13g2_pr/cap_cmim.sym} 520 2580 0 0 {name=C40 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 2550 0 0 {name=l79 lab=t1_n}
C {lab_pin.sym} 520 2610 0 0 {name=l80 lab=y1_n}
C {sg13g2_pr/cap_cmim.sym} 780 2580 0 0 {name=C41 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 2550 0 0 {name=l81 lab=t1_n}
C {lab_pin.sym} 780 2610 0 0 {name=l82 lab=y1_n}
C {sg13g2_pr/cap_cmim.sym} 0 2860 0 0 {name=C42 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2830 0 0 {name=l83 lab=t2_n}
C {lab_pin.sym} 0 2890 0 0 {name=l84 lab=cs2_n}
C {sg13g2_pr/cap_cmim.sym} 260 2860 0 0 {name=C43 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 2830 0 0 {name=l85 lab=t2_n}
C {lab_pin.sym} 260 2890 0 0 {name=l86 lab=cs2_n}
C {sg13g2_pr/cap_cmim.sym} 0 3140 0 0 {name=C44 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3110 0 0 {name=l87 lab=t2_n}
C {lab_pin.sym} 0 3170 0 0 {name=l88 lab=y2_n}
C {sg13g2_pr/cap_cmim.sym} 260 3140 0 0 {name=C45 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 3110 0 0 {name=l89 lab=t2_n}
C {lab_pin.sym} 260 3170 0 0 {name=l90 lab=y2_n}
C {sg13g2_pr/cap_cmim.sym} 520 3140 0 0 {name=C46 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 3110 0 0 {name=l91 lab=t2_n}
C {lab_pin.sym} 520 3170 0 0 {name=l92 lab=y2_n}
C {sg13g2_pr/cap_cmim.sym} 780 3140 0 0 {name=C47 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 3110 0 0 {name=l93 lab=t2_n}
C {lab_pin.sym} 780 3170 0 0 {name=l94 lab=y2_n}
C {sg13g2_pr/cap_cmim.sym} 0 3420 0 0 {name=C48 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3390 0 0 {name=l95 lab=q_n}
C {lab_pin.sym} 0 3450 0 0 {name=l96 lab=ff1_n}
C {sg13g2_pr/cap_cmim.sym} 0 3700 0 0 {name=C49 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3670 0 0 {name=l97 lab=q_n}
C {lab_pin.sym} 0 3730 0 0 {name=l98 lab=ff2_n}
C {sg13g2_pr/cap_cmim.sym} 260 3700 0 0 {name=C50 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 3670 0 0 {name=l99 lab=q_n}
C {lab_pin.sym} 260 3730 0 0 {name=l100 lab=ff2_n}
T {dummies} -300 3940 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 4020 0 0 {name=C51 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3990 0 0 {name=l101 lab=vssa}
C {lab_pin.sym} 0 4050 0 0 {name=l102 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 260 4020 0 0 {name=C52 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 3990 0 0 {name=l103 lab=vssa}
C {lab_pin.sym} 260 4050 0 0 {name=l104 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 520 4020 0 0 {name=C53 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 3990 0 0 {name=l105 lab=vssa}
C {lab_pin.sym} 520 4050 0 0 {name=l106 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 780 4020 0 0 {name=C54 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 3990 0 0 {name=l107 lab=vssa}
C {lab_pin.sym} 780 4050 0 0 {name=l108 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1040 4020 0 0 {name=C55 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1040 3990 0 0 {name=l109 lab=vssa}
C {lab_pin.sym} 1040 4050 0 0 {name=l110 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1300 4020 0 0 {name=C56 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 3990 0 0 {name=l111 lab=vssa}
C {lab_pin.sym} 1300 4050 0 0 {name=l112 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1560 4020 0 0 {name=C57 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 3990 0 0 {name=l113 lab=vssa}
C {lab_pin.sym} 1560 4050 0 0 {name=l114 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 1820 4020 0 0 {name=C58 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1820 3990 0 0 {name=l115 lab=vssa}
C {lab_pin.sym} 1820 4050 0 0 {name=l116 lab=vssa}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=t1_p}
C {iopin.sym} -700 -580 0 0 {name=p2 lab=bka_p}
C {iopin.sym} -700 -560 0 0 {name=p3 lab=bkb_p}
C {iopin.sym} -700 -540 0 0 {name=p4 lab=y1_p}
C {iopin.sym} -700 -520 0 0 {name=p5 lab=t2_p}
C {iopin.sym} -700 -500 0 0 {name=p6 lab=cs2_p}
C {iopin.sym} -700 -480 0 0 {name=p7 lab=y2_p}
C {iopin.sym} -700 -460 0 0 {name=p8 lab=q_p}
C {iopin.sym} -700 -440 0 0 {name=p9 lab=ff1_p}
C {iopin.sym} -700 -420 0 0 {name=p10 lab=ff2_p}
C {iopin.sym} -700 -400 0 0 {name=p11 lab=t1_n}
C {iopin.sym} -700 -380 0 0 {name=p12 lab=bka_n}
C {iopin.sym} -700 -360 0 0 {name=p13 lab=bkb_n}
C {iopin.sym} -700 -340 0 0 {name=p14 lab=y1_n}
C {iopin.sym} -700 -320 0 0 {name=p15 lab=t2_n}
C {iopin.sym} -700 -300 0 0 {name=p16 lab=cs2_n}
C {iopin.sym} -700 -280 0 0 {name=p17 lab=y2_n}
C {iopin.sym} -700 -260 0 0 {name=p18 lab=q_n}
C {iopin.sym} -700 -240 0 0 {name=p19 lab=ff1_n}
C {iopin.sym} -700 -220 0 0 {name=p20 lab=ff2_n}
C {iopin.sym} -700 -200 0 0 {name=p21 lab=vssa}
