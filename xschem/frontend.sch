v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {frontend.sch  npn13G2 pair with steered 1:5 PTAT bias} -400 -800 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=vbpc}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=phi1}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=phi2}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=bs}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=bs_b}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vbe_p}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=vbe_n}
T {Unit sources} 0 -560 0 0 0.3 0.3 {}
T {The units are placed in one row as S1 S2 Fp Fn S3 S4.} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l1 lab=cas1}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -430 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdda}
T {Fp, 40 um2 unit in strong inversion} 40 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M7 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 0 {name=l5 lab=vbe_p}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=vbpc}
C {lab_pin.sym} 20 -230 0 0 {name=l7 lab=cas1}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vdda}
T {cascode, holds the 1:5 ratio} 40 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=M2 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -370 0 0 {name=l9 lab=cas2}
C {lab_pin.sym} 280 -400 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 320 -430 0 0 {name=l11 lab=vdda}
C {lab_pin.sym} 320 -400 0 0 {name=l12 lab=vdda}
T {S1} 340 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=M8 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -170 0 0 {name=l13 lab=unit1}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=vbpc}
C {lab_pin.sym} 320 -230 0 0 {name=l15 lab=cas2}
C {lab_pin.sym} 320 -200 0 0 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M3 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -370 0 0 {name=l17 lab=cas3}
C {lab_pin.sym} 580 -400 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 620 -430 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 620 -400 0 0 {name=l20 lab=vdda}
T {S2} 640 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=M9 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 0 {name=l21 lab=unit2}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=vbpc}
C {lab_pin.sym} 620 -230 0 0 {name=l23 lab=cas3}
C {lab_pin.sym} 620 -200 0 0 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=M4 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -370 0 0 {name=l25 lab=cas4}
C {lab_pin.sym} 880 -400 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 920 -430 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} 920 -400 0 0 {name=l28 lab=vdda}
T {S3} 940 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=M10 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -170 0 0 {name=l29 lab=unit3}
C {lab_pin.sym} 880 -200 0 0 {name=l30 lab=vbpc}
C {lab_pin.sym} 920 -230 0 0 {name=l31 lab=cas4}
C {lab_pin.sym} 920 -200 0 0 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=M5 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -370 0 0 {name=l33 lab=cas5}
C {lab_pin.sym} 1180 -400 0 0 {name=l34 lab=vbp}
C {lab_pin.sym} 1220 -430 0 0 {name=l35 lab=vdda}
C {lab_pin.sym} 1220 -400 0 0 {name=l36 lab=vdda}
T {S4} 1240 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=M11 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 0 {name=l37 lab=unit4}
C {lab_pin.sym} 1180 -200 0 0 {name=l38 lab=vbpc}
C {lab_pin.sym} 1220 -230 0 0 {name=l39 lab=cas5}
C {lab_pin.sym} 1220 -200 0 0 {name=l40 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=M6 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -370 0 0 {name=l41 lab=cas6}
C {lab_pin.sym} 1480 -400 0 0 {name=l42 lab=vbp}
C {lab_pin.sym} 1520 -430 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 1520 -400 0 0 {name=l44 lab=vdda}
T {Fn} 1540 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=M12 w=2u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 0 {name=l45 lab=vbe_n}
C {lab_pin.sym} 1480 -200 0 0 {name=l46 lab=vbpc}
C {lab_pin.sym} 1520 -230 0 0 {name=l47 lab=cas6}
C {lab_pin.sym} 1520 -200 0 0 {name=l48 lab=vdda}
T {Steering} 0 40 0 0 0.3 0.3 {}
T {One switch of each pair is always on, so a steered unit never floats.} 0 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M13 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l49 lab=unit1}
C {lab_pin.sym} 280 200 0 0 {name=l50 lab=swap_b}
C {lab_pin.sym} 320 230 0 0 {name=l51 lab=vbe_p}
C {lab_pin.sym} 320 200 0 0 {name=l52 lab=vssa}
T {to vbe_p, millivolt drop at Iu} 340 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 450 0 0 {name=M17 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=l53 lab=unit1}
C {lab_pin.sym} 280 450 0 0 {name=l54 lab=swap}
C {lab_pin.sym} 320 480 0 0 {name=l55 lab=vbe_n}
C {lab_pin.sym} 320 450 0 0 {name=l56 lab=vssa}
T {to vbe_n} 340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M14 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l57 lab=unit2}
C {lab_pin.sym} 580 200 0 0 {name=l58 lab=swap_b}
C {lab_pin.sym} 620 230 0 0 {name=l59 lab=vbe_p}
C {lab_pin.sym} 620 200 0 0 {name=l60 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 450 0 0 {name=M18 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=l61 lab=unit2}
C {lab_pin.sym} 580 450 0 0 {name=l62 lab=swap}
C {lab_pin.sym} 620 480 0 0 {name=l63 lab=vbe_n}
C {lab_pin.sym} 620 450 0 0 {name=l64 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=M15 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l65 lab=unit3}
C {lab_pin.sym} 880 200 0 0 {name=l66 lab=swap_b}
C {lab_pin.sym} 920 230 0 0 {name=l67 lab=vbe_p}
C {lab_pin.sym} 920 200 0 0 {name=l68 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 450 0 0 {name=M19 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 420 0 0 {name=l69 lab=unit3}
C {lab_pin.sym} 880 450 0 0 {name=l70 lab=swap}
C {lab_pin.sym} 920 480 0 0 {name=l71 lab=vbe_n}
C {lab_pin.sym} 920 450 0 0 {name=l72 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=M16 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l73 lab=unit4}
C {lab_pin.sym} 1180 200 0 0 {name=l74 lab=swap_b}
C {lab_pin.sym} 1220 230 0 0 {name=l75 lab=vbe_p}
C {lab_pin.sym} 1220 200 0 0 {name=l76 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 450 0 0 {name=M20 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 420 0 0 {name=l77 lab=unit4}
C {lab_pin.sym} 1180 450 0 0 {name=l78 lab=swap}
C {lab_pin.sym} 1220 480 0 0 {name=l79 lab=vbe_n}
C {lab_pin.sym} 1220 450 0 0 {name=l80 lab=vssa}
T {Swap logic} 1800 40 0 0 0.3 0.3 {}
T {swap = phi2 and bs_b, minimum 3.3 V gates} 1800 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 200 0 0 {name=M21 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l81 lab=swap_b}
C {lab_pin.sym} 1780 200 0 0 {name=l82 lab=phi2}
C {lab_pin.sym} 1820 170 0 0 {name=l83 lab=vdda}
C {lab_pin.sym} 1820 200 0 0 {name=l84 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 200 0 0 {name=M22 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l85 lab=swap_b}
C {lab_pin.sym} 2080 200 0 0 {name=l86 lab=bs_b}
C {lab_pin.sym} 2120 170 0 0 {name=l87 lab=vdda}
C {lab_pin.sym} 2120 200 0 0 {name=l88 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 450 0 0 {name=M23 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 420 0 0 {name=l89 lab=swap_b}
C {lab_pin.sym} 1780 450 0 0 {name=l90 lab=phi2}
C {lab_pin.sym} 1820 480 0 0 {name=l91 lab=nand_mid}
C {lab_pin.sym} 1820 450 0 0 {name=l92 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 650 0 0 {name=M24 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 620 0 0 {name=l93 lab=nand_mid}
C {lab_pin.sym} 1780 650 0 0 {name=l94 lab=bs_b}
C {lab_pin.sym} 1820 680 0 0 {name=l95 lab=vssa}
C {lab_pin.sym} 1820 650 0 0 {name=l96 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 200 0 0 {name=M25 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 230 0 0 {name=l97 lab=swap}
C {lab_pin.sym} 2380 200 0 0 {name=l98 lab=swap_b}
C {lab_pin.sym} 2420 170 0 0 {name=l99 lab=vdda}
C {lab_pin.sym} 2420 200 0 0 {name=l100 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 450 0 0 {name=M26 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 420 0 0 {name=l101 lab=swap}
C {lab_pin.sym} 2380 450 0 0 {name=l102 lab=swap_b}
C {lab_pin.sym} 2420 480 0 0 {name=l103 lab=vssa}
C {lab_pin.sym} 2420 450 0 0 {name=l104 lab=vssa}
T {Transistors (four separate instances per half)} 0 800 0 0 0.3 0.3 {}
T {Self-heating is off (selft=0). At 60 nA it is a few mK, and the thermal node of the kit model goes to NaN at zero current during power-up.} 0 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 970 0 0 {name=l105 lab=vbe_p}
C {lab_pin.sym} -20 1000 0 0 {name=l106 lab=vbe_p}
C {lab_pin.sym} 20 1030 0 0 {name=l107 lab=vssa}
C {lab_pin.sym} 20 1000 0 0 {name=l108 lab=vssa}
T {VBE averages four IS draws} 40 930 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1000 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 320 970 0 0 {name=l109 lab=vbe_p}
C {lab_pin.sym} 280 1000 0 0 {name=l110 lab=vbe_p}
C {lab_pin.sym} 320 1030 0 0 {name=l111 lab=vssa}
C {lab_pin.sym} 320 1000 0 0 {name=l112 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 600 1000 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 970 0 0 {name=l113 lab=vbe_p}
C {lab_pin.sym} 580 1000 0 0 {name=l114 lab=vbe_p}
C {lab_pin.sym} 620 1030 0 0 {name=l115 lab=vssa}
C {lab_pin.sym} 620 1000 0 0 {name=l116 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 900 1000 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 920 970 0 0 {name=l117 lab=vbe_p}
C {lab_pin.sym} 880 1000 0 0 {name=l118 lab=vbe_p}
C {lab_pin.sym} 920 1030 0 0 {name=l119 lab=vssa}
C {lab_pin.sym} 920 1000 0 0 {name=l120 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 1200 1000 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1220 970 0 0 {name=l121 lab=vbe_n}
C {lab_pin.sym} 1180 1000 0 0 {name=l122 lab=vbe_n}
C {lab_pin.sym} 1220 1030 0 0 {name=l123 lab=vssa}
C {lab_pin.sym} 1220 1000 0 0 {name=l124 lab=vssa}
T {VBE averages four IS draws} 1240 930 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 1000 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1520 970 0 0 {name=l125 lab=vbe_n}
C {lab_pin.sym} 1480 1000 0 0 {name=l126 lab=vbe_n}
C {lab_pin.sym} 1520 1030 0 0 {name=l127 lab=vssa}
C {lab_pin.sym} 1520 1000 0 0 {name=l128 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 1800 1000 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1820 970 0 0 {name=l129 lab=vbe_n}
C {lab_pin.sym} 1780 1000 0 0 {name=l130 lab=vbe_n}
C {lab_pin.sym} 1820 1030 0 0 {name=l131 lab=vssa}
C {lab_pin.sym} 1820 1000 0 0 {name=l132 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 2100 1000 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2120 970 0 0 {name=l133 lab=vbe_n}
C {lab_pin.sym} 2080 1000 0 0 {name=l134 lab=vbe_n}
C {lab_pin.sym} 2120 1030 0 0 {name=l135 lab=vssa}
C {lab_pin.sym} 2120 1000 0 0 {name=l136 lab=vssa}
T {Wire loads} 0 1250 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1400 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l137 lab=vbe_p}
C {lab_pin.sym} 0 1430 0 0 {name=l138 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 150 1400 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 150 1370 0 0 {name=l139 lab=vbe_n}
C {lab_pin.sym} 150 1430 0 0 {name=l140 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 1400 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 1370 0 0 {name=l141 lab=swap}
C {lab_pin.sym} 300 1430 0 0 {name=l142 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 450 1400 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 450 1370 0 0 {name=l143 lab=swap_b}
C {lab_pin.sym} 450 1430 0 0 {name=l144 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 1370 0 0 {name=l145 lab=nand_mid}
C {lab_pin.sym} 600 1430 0 0 {name=l146 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 750 1400 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 750 1370 0 0 {name=l147 lab=unit1}
C {lab_pin.sym} 750 1430 0 0 {name=l148 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 900 1400 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l149 lab=unit2}
C {lab_pin.sym} 900 1430 0 0 {name=l150 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1050 1400 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1050 1370 0 0 {name=l151 lab=unit3}
C {lab_pin.sym} 1050 1430 0 0 {name=l152 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 1400 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 1370 0 0 {name=l153 lab=unit4}
C {lab_pin.sym} 1200 1430 0 0 {name=l154 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1350 1400 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1350 1370 0 0 {name=l155 lab=cas1}
C {lab_pin.sym} 1350 1430 0 0 {name=l156 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1500 1400 0 0 {name=C11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1500 1370 0 0 {name=l157 lab=cas2}
C {lab_pin.sym} 1500 1430 0 0 {name=l158 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1650 1400 0 0 {name=C12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1650 1370 0 0 {name=l159 lab=cas3}
C {lab_pin.sym} 1650 1430 0 0 {name=l160 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1800 1400 0 0 {name=C13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 1370 0 0 {name=l161 lab=cas4}
C {lab_pin.sym} 1800 1430 0 0 {name=l162 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1950 1400 0 0 {name=C14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1950 1370 0 0 {name=l163 lab=cas5}
C {lab_pin.sym} 1950 1430 0 0 {name=l164 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2100 1400 0 0 {name=C15 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 0 {name=l165 lab=cas6}
C {lab_pin.sym} 2100 1430 0 0 {name=l166 lab=vssa}
