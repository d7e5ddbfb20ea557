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
C {ipin.sym} -400 -280 0 0 {name=p7 lab=test_b}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=swap}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=swap_b}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=s_p}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=s_n}
T {Switches} 0 -560 0 0 0.3 0.3 {}
T {Every signal here stays below 1.2 V, which an NMOS alone passes at 3.0 V and -20 C, so no PMOS half is needed.} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=M1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vbe_p}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=test_b}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=s_p}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vssa}
T {normal path, a few kohm into 1.8 pF} 40 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -400 0 0 {name=M2 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=vbe_n}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=test_b}
C {lab_pin.sym} 320 -370 0 1 {name=l7 lab=s_n}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=vssa}
T {normal, vbe_n} 340 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -400 0 0 {name=M3 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l9 lab=vtp}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=straight}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=s_p}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=vssa}
T {test, not swapped} 640 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -400 0 0 {name=M4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l13 lab=vtn}
C {lab_pin.sym} 880 -400 0 0 {name=l14 lab=straight}
C {lab_pin.sym} 920 -370 0 1 {name=l15 lab=s_n}
C {lab_pin.sym} 920 -400 0 1 {name=l16 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -400 0 0 {name=M5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l17 lab=vtn}
C {lab_pin.sym} 1180 -400 0 0 {name=l18 lab=crossed}
C {lab_pin.sym} 1220 -370 0 1 {name=l19 lab=s_p}
C {lab_pin.sym} 1220 -400 0 1 {name=l20 lab=vssa}
T {test, swapped} 1240 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -400 0 0 {name=M6 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l21 lab=vtp}
C {lab_pin.sym} 1480 -400 0 0 {name=l22 lab=crossed}
C {lab_pin.sym} 1520 -370 0 1 {name=l23 lab=s_n}
C {lab_pin.sym} 1520 -400 0 1 {name=l24 lab=vssa}
T {Select logic} 0 -90 0 0 0.3 0.3 {}
T {swap and swap_b come from the front end's swap latch. Their edges are one gate apart, so straight and crossed overlap for that gate delay and s_p is never left floating.} 0 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 70 0 0 {name=M7 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 40 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} -20 70 0 0 {name=l26 lab=test_b}
C {lab_pin.sym} 20 100 0 1 {name=l27 lab=straight_mid}
C {lab_pin.sym} 20 70 0 1 {name=l28 lab=vdda}
T {straight = not (test_b or swap)} 40 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 70 0 0 {name=M8 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 40 0 1 {name=l29 lab=straight_mid}
C {lab_pin.sym} 280 70 0 0 {name=l30 lab=swap}
C {lab_pin.sym} 320 100 0 1 {name=l31 lab=straight}
C {lab_pin.sym} 320 70 0 1 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 70 0 0 {name=M9 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 40 0 1 {name=l33 lab=straight}
C {lab_pin.sym} 580 70 0 0 {name=l34 lab=test_b}
C {lab_pin.sym} 620 100 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} 620 70 0 1 {name=l36 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 70 0 0 {name=M10 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 40 0 1 {name=l37 lab=straight}
C {lab_pin.sym} 880 70 0 0 {name=l38 lab=swap}
C {lab_pin.sym} 920 100 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 920 70 0 1 {name=l40 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=M11 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} -20 320 0 0 {name=l42 lab=test_b}
C {lab_pin.sym} 20 350 0 1 {name=l43 lab=crossed_mid}
C {lab_pin.sym} 20 320 0 1 {name=l44 lab=vdda}
T {crossed = not (test_b or swap_b)} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 320 0 0 {name=M12 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l45 lab=crossed_mid}
C {lab_pin.sym} 280 320 0 0 {name=l46 lab=swap_b}
C {lab_pin.sym} 320 350 0 1 {name=l47 lab=crossed}
C {lab_pin.sym} 320 320 0 1 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 320 0 0 {name=M13 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l49 lab=crossed}
C {lab_pin.sym} 580 320 0 0 {name=l50 lab=test_b}
C {lab_pin.sym} 620 350 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 620 320 0 1 {name=l52 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 320 0 0 {name=M14 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l53 lab=crossed}
C {lab_pin.sym} 880 320 0 0 {name=l54 lab=swap_b}
C {lab_pin.sym} 920 350 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} 920 320 0 1 {name=l56 lab=vssa}
T {Wire loads} 0 630 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 790 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 760 0 0 {name=l57 lab=s_p}
C {lab_pin.sym} 0 820 0 0 {name=l58 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 150 790 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 150 760 0 0 {name=l59 lab=s_n}
C {lab_pin.sym} 150 820 0 0 {name=l60 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 790 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 760 0 0 {name=l61 lab=straight}
C {lab_pin.sym} 300 820 0 0 {name=l62 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 450 790 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 450 760 0 0 {name=l63 lab=crossed}
C {lab_pin.sym} 450 820 0 0 {name=l64 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 790 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 760 0 0 {name=l65 lab=straight_mid}
C {lab_pin.sym} 600 820 0 0 {name=l66 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 750 790 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 760 0 0 {name=l67 lab=crossed_mid}
C {lab_pin.sym} 750 820 0 0 {name=l68 lab=vssa}
