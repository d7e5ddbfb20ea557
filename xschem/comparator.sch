v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator.sch  StrongARM comparator with SR output latch} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=phic}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=phic_b}
C {opin.sym} -400 -180 0 0 {name=p7 lab=bs}
C {opin.sym} -400 -160 0 0 {name=p8 lab=bs_b}
T {phic_b is unused: the latch resets on phic low alone} -80 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 280 200 0 0 {name=l2 lab=phic}
C {lab_pin.sym} 320 230 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} 320 200 0 1 {name=l4 lab=vssa}
T {tail: small, so the evaluation charge stays low} 220 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l5 lab=x1}
C {lab_pin.sym} 580 200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 620 230 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 620 200 0 1 {name=l8 lab=vssa}
T {input pair 2 um2: 5 mV sigma, 7 fF on inp} 520 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=M3 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l9 lab=x2}
C {lab_pin.sym} 880 200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 920 230 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 920 200 0 1 {name=l12 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 1180 200 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 1220 230 0 1 {name=l15 lab=x1}
C {lab_pin.sym} 1220 200 0 1 {name=l16 lab=vssa}
T {NMOS latch} 1120 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=M5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 1480 200 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 1520 230 0 1 {name=l19 lab=x2}
C {lab_pin.sym} 1520 200 0 1 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=M6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 20 430 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=vdda}
T {PMOS latch} -80 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 280 400 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 320 430 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 320 400 0 1 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=M8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l29 lab=vdda}
C {lab_pin.sym} 580 400 0 0 {name=l30 lab=phic}
C {lab_pin.sym} 620 430 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 620 400 0 1 {name=l32 lab=vdda}
T {reset switches, minimum size} 520 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 880 400 0 0 {name=l34 lab=phic}
C {lab_pin.sym} 920 430 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 920 400 0 1 {name=l36 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=M10 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 1180 400 0 0 {name=l38 lab=phic}
C {lab_pin.sym} 1220 430 0 1 {name=l39 lab=x1}
C {lab_pin.sym} 1220 400 0 1 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 400 0 0 {name=M11 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 1480 400 0 0 {name=l42 lab=phic}
C {lab_pin.sym} 1520 430 0 1 {name=l43 lab=x2}
C {lab_pin.sym} 1520 400 0 1 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l45 lab=vdda}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=set}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=vdda}
T {equal, state-free loads on outp and outn} -80 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l49 lab=set}
C {lab_pin.sym} 280 600 0 0 {name=l50 lab=outn}
C {lab_pin.sym} 320 630 0 1 {name=l51 lab=vssa}
C {lab_pin.sym} 320 600 0 1 {name=l52 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=M14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l53 lab=vdda}
C {lab_pin.sym} 580 600 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 620 630 0 1 {name=l55 lab=reset}
C {lab_pin.sym} 620 600 0 1 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l57 lab=reset}
C {lab_pin.sym} 880 600 0 0 {name=l58 lab=outp}
C {lab_pin.sym} 920 630 0 1 {name=l59 lab=vssa}
C {lab_pin.sym} 920 600 0 1 {name=l60 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=M16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=reset}
C {lab_pin.sym} 1220 630 0 1 {name=l63 lab=nor_mid_1}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=vdda}
T {SR latch: outn low sets q (inp above inn)} 1120 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 600 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l65 lab=nor_mid_1}
C {lab_pin.sym} 1480 600 0 0 {name=l66 lab=q_b}
C {lab_pin.sym} 1520 630 0 1 {name=l67 lab=q}
C {lab_pin.sym} 1520 600 0 1 {name=l68 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M18 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l69 lab=q}
C {lab_pin.sym} -20 800 0 0 {name=l70 lab=reset}
C {lab_pin.sym} 20 830 0 1 {name=l71 lab=vssa}
C {lab_pin.sym} 20 800 0 1 {name=l72 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=M19 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l73 lab=q}
C {lab_pin.sym} 280 800 0 0 {name=l74 lab=q_b}
C {lab_pin.sym} 320 830 0 1 {name=l75 lab=vssa}
C {lab_pin.sym} 320 800 0 1 {name=l76 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l77 lab=vdda}
C {lab_pin.sym} 580 800 0 0 {name=l78 lab=set}
C {lab_pin.sym} 620 830 0 1 {name=l79 lab=nor_mid_2}
C {lab_pin.sym} 620 800 0 1 {name=l80 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 800 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l81 lab=nor_mid_2}
C {lab_pin.sym} 880 800 0 0 {name=l82 lab=q}
C {lab_pin.sym} 920 830 0 1 {name=l83 lab=q_b}
C {lab_pin.sym} 920 800 0 1 {name=l84 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=M22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l85 lab=q_b}
C {lab_pin.sym} 1180 800 0 0 {name=l86 lab=set}
C {lab_pin.sym} 1220 830 0 1 {name=l87 lab=vssa}
C {lab_pin.sym} 1220 800 0 1 {name=l88 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 800 0 0 {name=M23 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l89 lab=q_b}
C {lab_pin.sym} 1480 800 0 0 {name=l90 lab=q}
C {lab_pin.sym} 1520 830 0 1 {name=l91 lab=vssa}
C {lab_pin.sym} 1520 800 0 1 {name=l92 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} -20 1000 0 0 {name=l94 lab=q}
C {lab_pin.sym} 20 1030 0 1 {name=l95 lab=bs_pre_b}
C {lab_pin.sym} 20 1000 0 1 {name=l96 lab=vdda}
T {output buffers for 100 fF plus the down-shifter} -80 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=M25 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l97 lab=bs_pre_b}
C {lab_pin.sym} 280 1000 0 0 {name=l98 lab=q}
C {lab_pin.sym} 320 1030 0 1 {name=l99 lab=vssa}
C {lab_pin.sym} 320 1000 0 1 {name=l100 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=M26 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l101 lab=vdda}
C {lab_pin.sym} 580 1000 0 0 {name=l102 lab=bs_pre_b}
C {lab_pin.sym} 620 1030 0 1 {name=l103 lab=bs}
C {lab_pin.sym} 620 1000 0 1 {name=l104 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1000 0 0 {name=M27 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l105 lab=bs}
C {lab_pin.sym} 880 1000 0 0 {name=l106 lab=bs_pre_b}
C {lab_pin.sym} 920 1030 0 1 {name=l107 lab=vssa}
C {lab_pin.sym} 920 1000 0 1 {name=l108 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=M28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l109 lab=vdda}
C {lab_pin.sym} 1180 1000 0 0 {name=l110 lab=q_b}
C {lab_pin.sym} 1220 1030 0 1 {name=l111 lab=bs_b_pre}
C {lab_pin.sym} 1220 1000 0 1 {name=l112 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1000 0 0 {name=M29 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l113 lab=bs_b_pre}
C {lab_pin.sym} 1480 1000 0 0 {name=l114 lab=q_b}
C {lab_pin.sym} 1520 1030 0 1 {name=l115 lab=vssa}
C {lab_pin.sym} 1520 1000 0 1 {name=l116 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=M30 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l117 lab=vdda}
C {lab_pin.sym} -20 1200 0 0 {name=l118 lab=bs_b_pre}
C {lab_pin.sym} 20 1230 0 1 {name=l119 lab=bs_b}
C {lab_pin.sym} 20 1200 0 1 {name=l120 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1200 0 0 {name=M31 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l121 lab=bs_b}
C {lab_pin.sym} 280 1200 0 0 {name=l122 lab=bs_b_pre}
C {lab_pin.sym} 320 1230 0 1 {name=l123 lab=vssa}
C {lab_pin.sym} 320 1200 0 1 {name=l124 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 0 {name=l125 lab=tail}
C {lab_pin.sym} 600 1230 0 0 {name=l126 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l127 lab=x1}
C {lab_pin.sym} 900 1230 0 0 {name=l128 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l129 lab=x2}
C {lab_pin.sym} 1200 1230 0 0 {name=l130 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l131 lab=outp}
C {lab_pin.sym} 1500 1230 0 0 {name=l132 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l133 lab=outn}
C {lab_pin.sym} 0 1430 0 0 {name=l134 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 1400 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1370 0 0 {name=l135 lab=set}
C {lab_pin.sym} 300 1430 0 0 {name=l136 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=CW7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l137 lab=reset}
C {lab_pin.sym} 600 1430 0 0 {name=l138 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 900 1400 0 0 {name=CW8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l139 lab=q}
C {lab_pin.sym} 900 1430 0 0 {name=l140 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=CW9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l141 lab=q_b}
C {lab_pin.sym} 1200 1430 0 0 {name=l142 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1500 1400 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 0 {name=l143 lab=bs_pre_b}
C {lab_pin.sym} 1500 1430 0 0 {name=l144 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l145 lab=bs_b_pre}
C {lab_pin.sym} 0 1630 0 0 {name=l146 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 1600 0 0 {name=CW12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 300 1570 0 0 {name=l147 lab=bs}
C {lab_pin.sym} 300 1630 0 0 {name=l148 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 1600 0 0 {name=CW13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 1570 0 0 {name=l149 lab=bs_b}
C {lab_pin.sym} 600 1630 0 0 {name=l150 lab=vssa}
