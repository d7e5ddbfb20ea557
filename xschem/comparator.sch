v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch  StrongARM comparator with SR output latch} -400 -800 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=phic}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=rst}
C {opin.sym} -400 -280 0 0 {name=p7 lab=bs}
C {opin.sym} -400 -260 0 0 {name=p8 lab=bs_b}
T {StrongARM latch} 0 -560 0 0 0.3 0.3 {}
T {M3 is made wider than M2 on purpose. Its offset of about 32 mV lies more than four sigma of mismatch above zero, so a 0 V input resolves in bounded time on every die, and the loop shapes the offset like quantization error. The tail is precharged with x1 and x2, so it does not creep up through the input pair for microseconds after each strobe.} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=M1 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=phic}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vssa}
T {tail switch, 1u: 3 ns decisions on 65 to 87 nA} 40 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -400 0 0 {name=M2 w=2u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=x1}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 320 -370 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=vssa}
T {input pair, 2 um2: 7.2 mV sigma of offset} 340 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -400 0 0 {name=M3 w=2.6u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l9 lab=x2}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=vssa}
T {30 % wider: over 4 sigma of offset, so 0 V gives bs = 0} 640 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -400 0 0 {name=M4 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 880 -400 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 920 -370 0 1 {name=l15 lab=x1}
C {lab_pin.sym} 920 -400 0 1 {name=l16 lab=vssa}
T {NMOS latch} 940 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -400 0 0 {name=M5 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 1180 -400 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 1220 -370 0 1 {name=l19 lab=x2}
C {lab_pin.sym} 1220 -400 0 1 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=M6 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 1480 -400 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 1520 -370 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 1520 -400 0 1 {name=l24 lab=vdda}
T {PMOS latch} 1540 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=M7 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} -20 -150 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 20 -120 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 20 -150 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -150 0 0 {name=M8 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 280 -150 0 0 {name=l30 lab=phic}
C {lab_pin.sym} 320 -120 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 320 -150 0 1 {name=l32 lab=vdda}
T {precharge, minimum size} 340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -150 0 0 {name=M9 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 580 -150 0 0 {name=l34 lab=phic}
C {lab_pin.sym} 620 -120 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 620 -150 0 1 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -150 0 0 {name=M10 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 880 -150 0 0 {name=l38 lab=phic}
C {lab_pin.sym} 920 -120 0 1 {name=l39 lab=x1}
C {lab_pin.sym} 920 -150 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -150 0 0 {name=M11 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1180 -150 0 0 {name=l42 lab=phic}
C {lab_pin.sym} 1220 -120 0 1 {name=l43 lab=x2}
C {lab_pin.sym} 1220 -150 0 1 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -150 0 0 {name=M12 w=0.5u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} 1480 -150 0 0 {name=l46 lab=phic}
C {lab_pin.sym} 1520 -120 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 1520 -150 0 1 {name=l48 lab=vdda}
T {tail precharge} 1540 -220 0 0 0.2 0.2 {}
T {SR latch} 0 160 0 0 0.3 0.3 {}
T {outn low sets q (inp above inn). rst holds q low, and bs follows q alone, so bs stays 0 in reset even if a strobe came.} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=M13 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} -20 320 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 20 350 0 1 {name=l51 lab=set}
C {lab_pin.sym} 20 320 0 1 {name=l52 lab=vdda}
T {equal, state-free loads on outp and outn} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 320 0 0 {name=M14 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l53 lab=set}
C {lab_pin.sym} 280 320 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 320 350 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} 320 320 0 1 {name=l56 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 320 0 0 {name=M15 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 580 320 0 0 {name=l58 lab=outp}
C {lab_pin.sym} 620 350 0 1 {name=l59 lab=reset}
C {lab_pin.sym} 620 320 0 1 {name=l60 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 320 0 0 {name=M16 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l61 lab=reset}
C {lab_pin.sym} 880 320 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 920 350 0 1 {name=l63 lab=vssa}
C {lab_pin.sym} 920 320 0 1 {name=l64 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 320 0 0 {name=M17 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 290 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 1180 320 0 0 {name=l66 lab=reset}
C {lab_pin.sym} 1220 350 0 1 {name=l67 lab=nor3_mid1}
C {lab_pin.sym} 1220 320 0 1 {name=l68 lab=vdda}
T {NOR3: reset or rst clears q, 2u PMOS for the stack of three} 1240 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 320 0 0 {name=M18 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 290 0 1 {name=l69 lab=nor3_mid1}
C {lab_pin.sym} 1480 320 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 1520 350 0 1 {name=l71 lab=nor3_mid2}
C {lab_pin.sym} 1520 320 0 1 {name=l72 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 570 0 0 {name=M19 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 540 0 1 {name=l73 lab=nor3_mid2}
C {lab_pin.sym} -20 570 0 0 {name=l74 lab=q_b}
C {lab_pin.sym} 20 600 0 1 {name=l75 lab=q}
C {lab_pin.sym} 20 570 0 1 {name=l76 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 570 0 0 {name=M20 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 540 0 1 {name=l77 lab=q}
C {lab_pin.sym} 280 570 0 0 {name=l78 lab=reset}
C {lab_pin.sym} 320 600 0 1 {name=l79 lab=vssa}
C {lab_pin.sym} 320 570 0 1 {name=l80 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 570 0 0 {name=M21 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 540 0 1 {name=l81 lab=q}
C {lab_pin.sym} 580 570 0 0 {name=l82 lab=rst}
C {lab_pin.sym} 620 600 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 620 570 0 1 {name=l84 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 570 0 0 {name=M22 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 540 0 1 {name=l85 lab=q}
C {lab_pin.sym} 880 570 0 0 {name=l86 lab=q_b}
C {lab_pin.sym} 920 600 0 1 {name=l87 lab=vssa}
C {lab_pin.sym} 920 570 0 1 {name=l88 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 570 0 0 {name=M23 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 540 0 1 {name=l89 lab=vdda}
C {lab_pin.sym} 1180 570 0 0 {name=l90 lab=set}
C {lab_pin.sym} 1220 600 0 1 {name=l91 lab=nor2_mid}
C {lab_pin.sym} 1220 570 0 1 {name=l92 lab=vdda}
T {NOR2: set clears q_b} 1240 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 570 0 0 {name=M24 w=1u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 540 0 1 {name=l93 lab=nor2_mid}
C {lab_pin.sym} 1480 570 0 0 {name=l94 lab=q}
C {lab_pin.sym} 1520 600 0 1 {name=l95 lab=q_b}
C {lab_pin.sym} 1520 570 0 1 {name=l96 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 820 0 0 {name=M25 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 790 0 1 {name=l97 lab=q_b}
C {lab_pin.sym} -20 820 0 0 {name=l98 lab=set}
C {lab_pin.sym} 20 850 0 1 {name=l99 lab=vssa}
C {lab_pin.sym} 20 820 0 1 {name=l100 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 820 0 0 {name=M26 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 790 0 1 {name=l101 lab=q_b}
C {lab_pin.sym} 280 820 0 0 {name=l102 lab=q}
C {lab_pin.sym} 320 850 0 1 {name=l103 lab=vssa}
C {lab_pin.sym} 320 820 0 1 {name=l104 lab=vssa}
T {Output drivers} 0 1130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1290 0 0 {name=M27 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1260 0 1 {name=l105 lab=vdda}
C {lab_pin.sym} -20 1290 0 0 {name=l106 lab=q}
C {lab_pin.sym} 20 1320 0 1 {name=l107 lab=bs_b}
C {lab_pin.sym} 20 1290 0 1 {name=l108 lab=vdda}
T {drives 100 fF of switch gates and the down-shifter} 40 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1290 0 0 {name=M28 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1260 0 1 {name=l109 lab=bs_b}
C {lab_pin.sym} 280 1290 0 0 {name=l110 lab=q}
C {lab_pin.sym} 320 1320 0 1 {name=l111 lab=vssa}
C {lab_pin.sym} 320 1290 0 1 {name=l112 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1290 0 0 {name=M29 w=4u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1260 0 1 {name=l113 lab=vdda}
C {lab_pin.sym} 580 1290 0 0 {name=l114 lab=bs_b}
C {lab_pin.sym} 620 1320 0 1 {name=l115 lab=bs}
C {lab_pin.sym} 620 1290 0 1 {name=l116 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1290 0 0 {name=M30 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1260 0 1 {name=l117 lab=bs}
C {lab_pin.sym} 880 1290 0 0 {name=l118 lab=bs_b}
C {lab_pin.sym} 920 1320 0 1 {name=l119 lab=vssa}
C {lab_pin.sym} 920 1290 0 1 {name=l120 lab=vssa}
T {Wire loads} 0 1600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1760 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l121 lab=tail}
C {lab_pin.sym} 0 1790 0 0 {name=l122 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 150 1760 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 150 1730 0 0 {name=l123 lab=x1}
C {lab_pin.sym} 150 1790 0 0 {name=l124 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 1760 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1730 0 0 {name=l125 lab=x2}
C {lab_pin.sym} 300 1790 0 0 {name=l126 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 450 1760 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 450 1730 0 0 {name=l127 lab=outp}
C {lab_pin.sym} 450 1790 0 0 {name=l128 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 1760 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1730 0 0 {name=l129 lab=outn}
C {lab_pin.sym} 600 1790 0 0 {name=l130 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 750 1760 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 750 1730 0 0 {name=l131 lab=set}
C {lab_pin.sym} 750 1790 0 0 {name=l132 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 900 1760 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1730 0 0 {name=l133 lab=reset}
C {lab_pin.sym} 900 1790 0 0 {name=l134 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 0 2010 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1980 0 0 {name=l135 lab=q}
C {lab_pin.sym} 0 2040 0 0 {name=l136 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 150 2010 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 150 1980 0 0 {name=l137 lab=q_b}
C {lab_pin.sym} 150 2040 0 0 {name=l138 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 2010 0 0 {name=CW10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 300 1980 0 0 {name=l139 lab=nor3_mid1}
C {lab_pin.sym} 300 2040 0 0 {name=l140 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 450 2010 0 0 {name=CW11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 450 1980 0 0 {name=l141 lab=nor3_mid2}
C {lab_pin.sym} 450 2040 0 0 {name=l142 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 2010 0 0 {name=CW12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1980 0 0 {name=l143 lab=nor2_mid}
C {lab_pin.sym} 600 2040 0 0 {name=l144 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 750 2010 0 0 {name=CW13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 750 1980 0 0 {name=l145 lab=bs}
C {lab_pin.sym} 750 2040 0 0 {name=l146 lab=vssa}
T {route to the banks} 790 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 2010 0 0 {name=CW14 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 1980 0 0 {name=l147 lab=bs_b}
C {lab_pin.sym} 900 2040 0 0 {name=l148 lab=vssa}
