v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {testmux.sch  test-input multiplexer onto the sampling nodes} -400 -800 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vssa}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=vbe_p}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=vbe_n}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=vtp}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=vtn}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=test_q}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=test_b}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=phi2}
C {ipin.sym} -400 -220 0 0 {name=p10 lab=bs}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=bs_b}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=s_p}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=s_n}
T {Transmission gates} 0 -560 0 0 0.3 0.3 {}
T {Signals stay below 1.2 V, where the NMOS half alone has 1.5 V of overdrive, so the gates are small.} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=M1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vbe_p}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=test_b}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=s_p}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vssa}
T {normal path, a few kohm into 1.8 pF} 40 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -400 0 0 {name=M2 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -430 0 0 {name=l5 lab=vbe_p}
C {lab_pin.sym} 230 -400 0 0 {name=l6 lab=test_q}
C {lab_pin.sym} 270 -370 0 0 {name=l7 lab=s_p}
C {lab_pin.sym} 270 -400 0 0 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -150 0 0 {name=M3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l9 lab=vbe_n}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=test_b}
C {lab_pin.sym} 20 -120 0 0 {name=l11 lab=s_n}
C {lab_pin.sym} 20 -150 0 0 {name=l12 lab=vssa}
T {normal, vbe_n} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -150 0 0 {name=M4 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 -180 0 0 {name=l13 lab=vbe_n}
C {lab_pin.sym} 230 -150 0 0 {name=l14 lab=test_q}
C {lab_pin.sym} 270 -120 0 0 {name=l15 lab=s_n}
C {lab_pin.sym} 270 -150 0 0 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -400 0 0 {name=M5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l17 lab=vtp}
C {lab_pin.sym} 580 -400 0 0 {name=l18 lab=straight}
C {lab_pin.sym} 620 -370 0 0 {name=l19 lab=s_p}
C {lab_pin.sym} 620 -400 0 0 {name=l20 lab=vssa}
T {test, not swapped} 640 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 -400 0 0 {name=M6 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -430 0 0 {name=l21 lab=vtp}
C {lab_pin.sym} 830 -400 0 0 {name=l22 lab=straight_b}
C {lab_pin.sym} 870 -370 0 0 {name=l23 lab=s_p}
C {lab_pin.sym} 870 -400 0 0 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -150 0 0 {name=M7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l25 lab=vtn}
C {lab_pin.sym} 580 -150 0 0 {name=l26 lab=straight}
C {lab_pin.sym} 620 -120 0 0 {name=l27 lab=s_n}
C {lab_pin.sym} 620 -150 0 0 {name=l28 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 -150 0 0 {name=M8 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 870 -180 0 0 {name=l29 lab=vtn}
C {lab_pin.sym} 830 -150 0 0 {name=l30 lab=straight_b}
C {lab_pin.sym} 870 -120 0 0 {name=l31 lab=s_n}
C {lab_pin.sym} 870 -150 0 0 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -400 0 0 {name=M9 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l33 lab=vtn}
C {lab_pin.sym} 1180 -400 0 0 {name=l34 lab=crossed}
C {lab_pin.sym} 1220 -370 0 0 {name=l35 lab=s_p}
C {lab_pin.sym} 1220 -400 0 0 {name=l36 lab=vssa}
T {test, swapped} 1240 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 -400 0 0 {name=M10 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 -430 0 0 {name=l37 lab=vtn}
C {lab_pin.sym} 1430 -400 0 0 {name=l38 lab=crossed_b}
C {lab_pin.sym} 1470 -370 0 0 {name=l39 lab=s_p}
C {lab_pin.sym} 1470 -400 0 0 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -150 0 0 {name=M11 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 0 {name=l41 lab=vtp}
C {lab_pin.sym} 1180 -150 0 0 {name=l42 lab=crossed}
C {lab_pin.sym} 1220 -120 0 0 {name=l43 lab=s_n}
C {lab_pin.sym} 1220 -150 0 0 {name=l44 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 -150 0 0 {name=M12 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 -180 0 0 {name=l45 lab=vtp}
C {lab_pin.sym} 1430 -150 0 0 {name=l46 lab=crossed_b}
C {lab_pin.sym} 1470 -120 0 0 {name=l47 lab=s_n}
C {lab_pin.sym} 1470 -150 0 0 {name=l48 lab=vdda}
T {Select logic} 0 150 0 0 0.3 0.3 {}
T {swap = phi2 and bs_b, minimum 3.3 V gates} 0 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M13 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l49 lab=swap_b}
C {lab_pin.sym} -20 300 0 0 {name=l50 lab=phi2}
C {lab_pin.sym} 20 270 0 0 {name=l51 lab=vdda}
C {lab_pin.sym} 20 300 0 0 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 300 0 0 {name=M14 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 270 330 0 0 {name=l53 lab=swap_b}
C {lab_pin.sym} 230 300 0 0 {name=l54 lab=bs_b}
C {lab_pin.sym} 270 270 0 0 {name=l55 lab=vdda}
C {lab_pin.sym} 270 300 0 0 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 550 0 0 {name=M15 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 0 {name=l57 lab=swap_b}
C {lab_pin.sym} -20 550 0 0 {name=l58 lab=phi2}
C {lab_pin.sym} 20 580 0 0 {name=l59 lab=mid1}
C {lab_pin.sym} 20 550 0 0 {name=l60 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=M16 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l61 lab=mid1}
C {lab_pin.sym} -20 750 0 0 {name=l62 lab=bs_b}
C {lab_pin.sym} 20 780 0 0 {name=l63 lab=vssa}
C {lab_pin.sym} 20 750 0 0 {name=l64 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=M17 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l65 lab=swap}
C {lab_pin.sym} 580 300 0 0 {name=l66 lab=swap_b}
C {lab_pin.sym} 620 270 0 0 {name=l67 lab=vdda}
C {lab_pin.sym} 620 300 0 0 {name=l68 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 550 0 0 {name=M18 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 520 0 0 {name=l69 lab=swap}
C {lab_pin.sym} 580 550 0 0 {name=l70 lab=swap_b}
C {lab_pin.sym} 620 580 0 0 {name=l71 lab=vssa}
C {lab_pin.sym} 620 550 0 0 {name=l72 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=M19 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 330 0 0 {name=l73 lab=straight_b}
C {lab_pin.sym} 880 300 0 0 {name=l74 lab=test_q}
C {lab_pin.sym} 920 270 0 0 {name=l75 lab=vdda}
C {lab_pin.sym} 920 300 0 0 {name=l76 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 300 0 0 {name=M20 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 330 0 0 {name=l77 lab=straight_b}
C {lab_pin.sym} 1130 300 0 0 {name=l78 lab=swap_b}
C {lab_pin.sym} 1170 270 0 0 {name=l79 lab=vdda}
C {lab_pin.sym} 1170 300 0 0 {name=l80 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 550 0 0 {name=M21 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 520 0 0 {name=l81 lab=straight_b}
C {lab_pin.sym} 880 550 0 0 {name=l82 lab=test_q}
C {lab_pin.sym} 920 580 0 0 {name=l83 lab=mid2}
C {lab_pin.sym} 920 550 0 0 {name=l84 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 750 0 0 {name=M22 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l85 lab=mid2}
C {lab_pin.sym} 880 750 0 0 {name=l86 lab=swap_b}
C {lab_pin.sym} 920 780 0 0 {name=l87 lab=vssa}
C {lab_pin.sym} 920 750 0 0 {name=l88 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 300 0 0 {name=M23 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l89 lab=straight}
C {lab_pin.sym} 1480 300 0 0 {name=l90 lab=straight_b}
C {lab_pin.sym} 1520 270 0 0 {name=l91 lab=vdda}
C {lab_pin.sym} 1520 300 0 0 {name=l92 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 550 0 0 {name=M24 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 520 0 0 {name=l93 lab=straight}
C {lab_pin.sym} 1480 550 0 0 {name=l94 lab=straight_b}
C {lab_pin.sym} 1520 580 0 0 {name=l95 lab=vssa}
C {lab_pin.sym} 1520 550 0 0 {name=l96 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 300 0 0 {name=M25 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l97 lab=crossed_b}
C {lab_pin.sym} 1780 300 0 0 {name=l98 lab=test_q}
C {lab_pin.sym} 1820 270 0 0 {name=l99 lab=vdda}
C {lab_pin.sym} 1820 300 0 0 {name=l100 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 300 0 0 {name=M26 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 330 0 0 {name=l101 lab=crossed_b}
C {lab_pin.sym} 2030 300 0 0 {name=l102 lab=swap}
C {lab_pin.sym} 2070 270 0 0 {name=l103 lab=vdda}
C {lab_pin.sym} 2070 300 0 0 {name=l104 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 550 0 0 {name=M27 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 520 0 0 {name=l105 lab=crossed_b}
C {lab_pin.sym} 1780 550 0 0 {name=l106 lab=test_q}
C {lab_pin.sym} 1820 580 0 0 {name=l107 lab=mid3}
C {lab_pin.sym} 1820 550 0 0 {name=l108 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 750 0 0 {name=M28 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 720 0 0 {name=l109 lab=mid3}
C {lab_pin.sym} 1780 750 0 0 {name=l110 lab=swap}
C {lab_pin.sym} 1820 780 0 0 {name=l111 lab=vssa}
C {lab_pin.sym} 1820 750 0 0 {name=l112 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 300 0 0 {name=M29 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 330 0 0 {name=l113 lab=crossed}
C {lab_pin.sym} 2380 300 0 0 {name=l114 lab=crossed_b}
C {lab_pin.sym} 2420 270 0 0 {name=l115 lab=vdda}
C {lab_pin.sym} 2420 300 0 0 {name=l116 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 550 0 0 {name=M30 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 520 0 0 {name=l117 lab=crossed}
C {lab_pin.sym} 2380 550 0 0 {name=l118 lab=crossed_b}
C {lab_pin.sym} 2420 580 0 0 {name=l119 lab=vssa}
C {lab_pin.sym} 2420 550 0 0 {name=l120 lab=vssa}
T {Wire loads} 0 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1150 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1120 0 0 {name=l121 lab=s_p}
C {lab_pin.sym} 0 1180 0 0 {name=l122 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 150 1150 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 150 1120 0 0 {name=l123 lab=s_n}
C {lab_pin.sym} 150 1180 0 0 {name=l124 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 1150 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 1120 0 0 {name=l125 lab=swap}
C {lab_pin.sym} 300 1180 0 0 {name=l126 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 450 1150 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 450 1120 0 0 {name=l127 lab=swap_b}
C {lab_pin.sym} 450 1180 0 0 {name=l128 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 1150 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 1120 0 0 {name=l129 lab=straight}
C {lab_pin.sym} 600 1180 0 0 {name=l130 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 750 1150 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 750 1120 0 0 {name=l131 lab=straight_b}
C {lab_pin.sym} 750 1180 0 0 {name=l132 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 900 1150 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 1120 0 0 {name=l133 lab=crossed}
C {lab_pin.sym} 900 1180 0 0 {name=l134 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1050 1150 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1050 1120 0 0 {name=l135 lab=crossed_b}
C {lab_pin.sym} 1050 1180 0 0 {name=l136 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 1150 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1200 1120 0 0 {name=l137 lab=mid1}
C {lab_pin.sym} 1200 1180 0 0 {name=l138 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1350 1150 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1350 1120 0 0 {name=l139 lab=mid2}
C {lab_pin.sym} 1350 1180 0 0 {name=l140 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1500 1150 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1120 0 0 {name=l141 lab=mid3}
C {lab_pin.sym} 1500 1180 0 0 {name=l142 lab=vssa}
