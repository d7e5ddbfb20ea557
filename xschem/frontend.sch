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
C {ipin.sym} -400 -280 0 0 {name=p7 lab=bs_b}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=vbe_p}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=vbe_n}
C {opin.sym} -400 -220 0 0 {name=p10 lab=swap}
C {opin.sym} -400 -200 0 0 {name=p11 lab=swap_b}
T {Unit sources} 0 -560 0 0 0.3 0.3 {}
T {The units are placed in one row as S1 S2 Fp Fn S3 S4. Each cascode sits in its own n-well tied to its source.} 0 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=cas1}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vdda}
T {Fp, copy of the reference diode M2 (2u/20u), so one unit is Iu and each of twelve bipolars takes Iu/12} 40 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=M2 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l5 lab=vdda}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 320 -370 0 1 {name=l7 lab=cas2}
C {lab_pin.sym} 320 -400 0 1 {name=l8 lab=vdda}
T {S1} 340 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=M3 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 620 -370 0 1 {name=l11 lab=cas3}
C {lab_pin.sym} 620 -400 0 1 {name=l12 lab=vdda}
T {S2} 640 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=M4 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 880 -400 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 920 -370 0 1 {name=l15 lab=cas4}
C {lab_pin.sym} 920 -400 0 1 {name=l16 lab=vdda}
T {S3} 940 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=M5 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 1180 -400 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1220 -370 0 1 {name=l19 lab=cas5}
C {lab_pin.sym} 1220 -400 0 1 {name=l20 lab=vdda}
T {S4} 1240 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=M6 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 1480 -400 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 1520 -370 0 1 {name=l23 lab=cas6}
C {lab_pin.sym} 1520 -400 0 1 {name=l24 lab=vdda}
T {Fn} 1540 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=M7 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l25 lab=cas1}
C {lab_pin.sym} -20 -150 0 0 {name=l26 lab=vbpc}
C {lab_pin.sym} 20 -120 0 1 {name=l27 lab=vbe_p}
C {lab_pin.sym} 20 -150 0 1 {name=l28 lab=cas1}
T {own well: no body effect, so the unit keeps 0.2 V of margin at slow_cold} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -150 0 0 {name=M8 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 1 {name=l29 lab=cas2}
C {lab_pin.sym} 280 -150 0 0 {name=l30 lab=vbpc}
C {lab_pin.sym} 320 -120 0 1 {name=l31 lab=unit1}
C {lab_pin.sym} 320 -150 0 1 {name=l32 lab=cas2}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -150 0 0 {name=M9 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l33 lab=cas3}
C {lab_pin.sym} 580 -150 0 0 {name=l34 lab=vbpc}
C {lab_pin.sym} 620 -120 0 1 {name=l35 lab=unit2}
C {lab_pin.sym} 620 -150 0 1 {name=l36 lab=cas3}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -150 0 0 {name=M10 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=l37 lab=cas4}
C {lab_pin.sym} 880 -150 0 0 {name=l38 lab=vbpc}
C {lab_pin.sym} 920 -120 0 1 {name=l39 lab=unit3}
C {lab_pin.sym} 920 -150 0 1 {name=l40 lab=cas4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -150 0 0 {name=M11 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 1 {name=l41 lab=cas5}
C {lab_pin.sym} 1180 -150 0 0 {name=l42 lab=vbpc}
C {lab_pin.sym} 1220 -120 0 1 {name=l43 lab=unit4}
C {lab_pin.sym} 1220 -150 0 1 {name=l44 lab=cas5}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -150 0 0 {name=M12 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 1 {name=l45 lab=cas6}
C {lab_pin.sym} 1480 -150 0 0 {name=l46 lab=vbpc}
C {lab_pin.sym} 1520 -120 0 1 {name=l47 lab=vbe_n}
C {lab_pin.sym} 1520 -150 0 1 {name=l48 lab=cas6}
T {Steering} 0 160 0 0 0.3 0.3 {}
T {swap_b falls before swap rises and the other way round, so for one gate delay a unit charges its own 5 fF drain node and never shorts vbe_p to vbe_n.} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 320 0 0 {name=M13 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l49 lab=unit1}
C {lab_pin.sym} -20 320 0 0 {name=l50 lab=swap_b}
C {lab_pin.sym} 20 350 0 1 {name=l51 lab=vbe_p}
C {lab_pin.sym} 20 320 0 1 {name=l52 lab=vssa}
T {to vbe_p, millivolt drop at Iu} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 320 0 0 {name=M14 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 290 0 1 {name=l53 lab=unit2}
C {lab_pin.sym} 280 320 0 0 {name=l54 lab=swap_b}
C {lab_pin.sym} 320 350 0 1 {name=l55 lab=vbe_p}
C {lab_pin.sym} 320 320 0 1 {name=l56 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 320 0 0 {name=M15 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 290 0 1 {name=l57 lab=unit3}
C {lab_pin.sym} 580 320 0 0 {name=l58 lab=swap_b}
C {lab_pin.sym} 620 350 0 1 {name=l59 lab=vbe_p}
C {lab_pin.sym} 620 320 0 1 {name=l60 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 320 0 0 {name=M16 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 1 {name=l61 lab=unit4}
C {lab_pin.sym} 880 320 0 0 {name=l62 lab=swap_b}
C {lab_pin.sym} 920 350 0 1 {name=l63 lab=vbe_p}
C {lab_pin.sym} 920 320 0 1 {name=l64 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 570 0 0 {name=M17 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 540 0 1 {name=l65 lab=unit1}
C {lab_pin.sym} -20 570 0 0 {name=l66 lab=swap}
C {lab_pin.sym} 20 600 0 1 {name=l67 lab=vbe_n}
C {lab_pin.sym} 20 570 0 1 {name=l68 lab=vssa}
T {to vbe_n} 40 500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 570 0 0 {name=M18 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 540 0 1 {name=l69 lab=unit2}
C {lab_pin.sym} 280 570 0 0 {name=l70 lab=swap}
C {lab_pin.sym} 320 600 0 1 {name=l71 lab=vbe_n}
C {lab_pin.sym} 320 570 0 1 {name=l72 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 570 0 0 {name=M19 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 540 0 1 {name=l73 lab=unit3}
C {lab_pin.sym} 580 570 0 0 {name=l74 lab=swap}
C {lab_pin.sym} 620 600 0 1 {name=l75 lab=vbe_n}
C {lab_pin.sym} 620 570 0 1 {name=l76 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 570 0 0 {name=M20 w=1u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 540 0 1 {name=l77 lab=unit4}
C {lab_pin.sym} 880 570 0 0 {name=l78 lab=swap}
C {lab_pin.sym} 920 600 0 1 {name=l79 lab=vbe_n}
C {lab_pin.sym} 920 570 0 1 {name=l80 lab=vssa}
T {Swap latch} 0 880 0 0 0.3 0.3 {}
T {Set by phi2 with bs_b high, cleared by phi1. The swap ends after phi1 has closed, while every top plate of the banks is held at vcm, and the test multiplexer uses the same two lines.} 0 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=M21 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} -20 1040 0 0 {name=l82 lab=phi2}
C {lab_pin.sym} 20 1070 0 1 {name=l83 lab=pull_up}
C {lab_pin.sym} 20 1040 0 1 {name=l84 lab=vdda}
T {AOI21: swap_b = not (phi2 and bs_b or swap)} 40 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1040 0 0 {name=M22 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 280 1040 0 0 {name=l86 lab=bs_b}
C {lab_pin.sym} 320 1070 0 1 {name=l87 lab=pull_up}
C {lab_pin.sym} 320 1040 0 1 {name=l88 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1040 0 0 {name=M23 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l89 lab=pull_up}
C {lab_pin.sym} 580 1040 0 0 {name=l90 lab=swap}
C {lab_pin.sym} 620 1070 0 1 {name=l91 lab=swap_b}
C {lab_pin.sym} 620 1040 0 1 {name=l92 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1040 0 0 {name=M24 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l93 lab=swap_b}
C {lab_pin.sym} 880 1040 0 0 {name=l94 lab=phi2}
C {lab_pin.sym} 920 1070 0 1 {name=l95 lab=and_mid}
C {lab_pin.sym} 920 1040 0 1 {name=l96 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1040 0 0 {name=M25 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l97 lab=and_mid}
C {lab_pin.sym} 1180 1040 0 0 {name=l98 lab=bs_b}
C {lab_pin.sym} 1220 1070 0 1 {name=l99 lab=vssa}
C {lab_pin.sym} 1220 1040 0 1 {name=l100 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1040 0 0 {name=M26 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 1 {name=l101 lab=swap_b}
C {lab_pin.sym} 1480 1040 0 0 {name=l102 lab=swap}
C {lab_pin.sym} 1520 1070 0 1 {name=l103 lab=vssa}
C {lab_pin.sym} 1520 1040 0 1 {name=l104 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1290 0 0 {name=M27 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1260 0 1 {name=l105 lab=vdda}
C {lab_pin.sym} -20 1290 0 0 {name=l106 lab=phi1}
C {lab_pin.sym} 20 1320 0 1 {name=l107 lab=nor_mid}
C {lab_pin.sym} 20 1290 0 1 {name=l108 lab=vdda}
T {NOR2: swap = not (phi1 or swap_b)} 40 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1290 0 0 {name=M28 w=2u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1260 0 1 {name=l109 lab=nor_mid}
C {lab_pin.sym} 280 1290 0 0 {name=l110 lab=swap_b}
C {lab_pin.sym} 320 1320 0 1 {name=l111 lab=swap}
C {lab_pin.sym} 320 1290 0 1 {name=l112 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1290 0 0 {name=M29 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1260 0 1 {name=l113 lab=swap}
C {lab_pin.sym} 580 1290 0 0 {name=l114 lab=phi1}
C {lab_pin.sym} 620 1320 0 1 {name=l115 lab=vssa}
C {lab_pin.sym} 620 1290 0 1 {name=l116 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1290 0 0 {name=M30 w=1u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1260 0 1 {name=l117 lab=swap}
C {lab_pin.sym} 880 1290 0 0 {name=l118 lab=swap_b}
C {lab_pin.sym} 920 1320 0 1 {name=l119 lab=vssa}
C {lab_pin.sym} 920 1290 0 1 {name=l120 lab=vssa}
T {Transistors (twelve separate instances per half)} 0 1600 0 0 0.3 0.3 {}
T {Self-heating is off (selft=0). At 0.2 uA a device heats by a few mK, and the thermal node of the kit model goes to NaN at zero current during power-up.} 0 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1760 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 1730 0 1 {name=l187 lab=vbe_p}
C {lab_pin.sym} -20 1760 0 0 {name=l188 lab=vbe_p}
C {lab_pin.sym} 20 1790 0 1 {name=l189 lab=vssa}
C {lab_pin.sym} 20 1760 0 1 {name=l190 lab=vssa}
T {Nx=1 each. The kit draws its 10% area sigma once per instance whatever Nx, so only separate instances average it.} 40 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1760 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 320 1730 0 1 {name=l191 lab=vbe_p}
C {lab_pin.sym} 280 1760 0 0 {name=l192 lab=vbe_p}
C {lab_pin.sym} 320 1790 0 1 {name=l193 lab=vssa}
C {lab_pin.sym} 320 1760 0 1 {name=l194 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 600 1760 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 1730 0 1 {name=l195 lab=vbe_p}
C {lab_pin.sym} 580 1760 0 0 {name=l196 lab=vbe_p}
C {lab_pin.sym} 620 1790 0 1 {name=l197 lab=vssa}
C {lab_pin.sym} 620 1760 0 1 {name=l198 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 900 1760 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 920 1730 0 1 {name=l199 lab=vbe_p}
C {lab_pin.sym} 880 1760 0 0 {name=l200 lab=vbe_p}
C {lab_pin.sym} 920 1790 0 1 {name=l201 lab=vssa}
C {lab_pin.sym} 920 1760 0 1 {name=l202 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 1200 1760 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1220 1730 0 1 {name=l203 lab=vbe_p}
C {lab_pin.sym} 1180 1760 0 0 {name=l204 lab=vbe_p}
C {lab_pin.sym} 1220 1790 0 1 {name=l205 lab=vssa}
C {lab_pin.sym} 1220 1760 0 1 {name=l206 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 1500 1760 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1520 1730 0 1 {name=l207 lab=vbe_p}
C {lab_pin.sym} 1480 1760 0 0 {name=l208 lab=vbe_p}
C {lab_pin.sym} 1520 1790 0 1 {name=l209 lab=vssa}
C {lab_pin.sym} 1520 1760 0 1 {name=l210 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 1800 1760 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1820 1730 0 1 {name=l211 lab=vbe_p}
C {lab_pin.sym} 1780 1760 0 0 {name=l212 lab=vbe_p}
C {lab_pin.sym} 1820 1790 0 1 {name=l213 lab=vssa}
C {lab_pin.sym} 1820 1760 0 1 {name=l214 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 2100 1760 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2120 1730 0 1 {name=l215 lab=vbe_p}
C {lab_pin.sym} 2080 1760 0 0 {name=l216 lab=vbe_p}
C {lab_pin.sym} 2120 1790 0 1 {name=l217 lab=vssa}
C {lab_pin.sym} 2120 1760 0 1 {name=l218 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 2400 1760 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2420 1730 0 1 {name=l219 lab=vbe_p}
C {lab_pin.sym} 2380 1760 0 0 {name=l220 lab=vbe_p}
C {lab_pin.sym} 2420 1790 0 1 {name=l221 lab=vssa}
C {lab_pin.sym} 2420 1760 0 1 {name=l222 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 2700 1760 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2720 1730 0 1 {name=l223 lab=vbe_p}
C {lab_pin.sym} 2680 1760 0 0 {name=l224 lab=vbe_p}
C {lab_pin.sym} 2720 1790 0 1 {name=l225 lab=vssa}
C {lab_pin.sym} 2720 1760 0 1 {name=l226 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 3000 1760 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 3020 1730 0 1 {name=l227 lab=vbe_p}
C {lab_pin.sym} 2980 1760 0 0 {name=l228 lab=vbe_p}
C {lab_pin.sym} 3020 1790 0 1 {name=l229 lab=vssa}
C {lab_pin.sym} 3020 1760 0 1 {name=l230 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 3300 1760 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 3320 1730 0 1 {name=l231 lab=vbe_p}
C {lab_pin.sym} 3280 1760 0 0 {name=l232 lab=vbe_p}
C {lab_pin.sym} 3320 1790 0 1 {name=l233 lab=vssa}
C {lab_pin.sym} 3320 1760 0 1 {name=l234 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 0 1960 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 1930 0 1 {name=l235 lab=vbe_n}
C {lab_pin.sym} -20 1960 0 0 {name=l236 lab=vbe_n}
C {lab_pin.sym} 20 1990 0 1 {name=l237 lab=vssa}
C {lab_pin.sym} 20 1960 0 1 {name=l238 lab=vssa}
T {VBE averages twelve IS draws} 40 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 1960 0 0 {name=Q14 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 320 1930 0 1 {name=l239 lab=vbe_n}
C {lab_pin.sym} 280 1960 0 0 {name=l240 lab=vbe_n}
C {lab_pin.sym} 320 1990 0 1 {name=l241 lab=vssa}
C {lab_pin.sym} 320 1960 0 1 {name=l242 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 600 1960 0 0 {name=Q15 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 620 1930 0 1 {name=l243 lab=vbe_n}
C {lab_pin.sym} 580 1960 0 0 {name=l244 lab=vbe_n}
C {lab_pin.sym} 620 1990 0 1 {name=l245 lab=vssa}
C {lab_pin.sym} 620 1960 0 1 {name=l246 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 900 1960 0 0 {name=Q16 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 920 1930 0 1 {name=l247 lab=vbe_n}
C {lab_pin.sym} 880 1960 0 0 {name=l248 lab=vbe_n}
C {lab_pin.sym} 920 1990 0 1 {name=l249 lab=vssa}
C {lab_pin.sym} 920 1960 0 1 {name=l250 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 1200 1960 0 0 {name=Q17 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1220 1930 0 1 {name=l251 lab=vbe_n}
C {lab_pin.sym} 1180 1960 0 0 {name=l252 lab=vbe_n}
C {lab_pin.sym} 1220 1990 0 1 {name=l253 lab=vssa}
C {lab_pin.sym} 1220 1960 0 1 {name=l254 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 1500 1960 0 0 {name=Q18 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1520 1930 0 1 {name=l255 lab=vbe_n}
C {lab_pin.sym} 1480 1960 0 0 {name=l256 lab=vbe_n}
C {lab_pin.sym} 1520 1990 0 1 {name=l257 lab=vssa}
C {lab_pin.sym} 1520 1960 0 1 {name=l258 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 1800 1960 0 0 {name=Q19 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1820 1930 0 1 {name=l259 lab=vbe_n}
C {lab_pin.sym} 1780 1960 0 0 {name=l260 lab=vbe_n}
C {lab_pin.sym} 1820 1990 0 1 {name=l261 lab=vssa}
C {lab_pin.sym} 1820 1960 0 1 {name=l262 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 2100 1960 0 0 {name=Q20 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2120 1930 0 1 {name=l263 lab=vbe_n}
C {lab_pin.sym} 2080 1960 0 0 {name=l264 lab=vbe_n}
C {lab_pin.sym} 2120 1990 0 1 {name=l265 lab=vssa}
C {lab_pin.sym} 2120 1960 0 1 {name=l266 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 2400 1960 0 0 {name=Q21 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2420 1930 0 1 {name=l267 lab=vbe_n}
C {lab_pin.sym} 2380 1960 0 0 {name=l268 lab=vbe_n}
C {lab_pin.sym} 2420 1990 0 1 {name=l269 lab=vssa}
C {lab_pin.sym} 2420 1960 0 1 {name=l270 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 2700 1960 0 0 {name=Q22 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 2720 1930 0 1 {name=l271 lab=vbe_n}
C {lab_pin.sym} 2680 1960 0 0 {name=l272 lab=vbe_n}
C {lab_pin.sym} 2720 1990 0 1 {name=l273 lab=vssa}
C {lab_pin.sym} 2720 1960 0 1 {name=l274 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 3000 1960 0 0 {name=Q23 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 3020 1930 0 1 {name=l275 lab=vbe_n}
C {lab_pin.sym} 2980 1960 0 0 {name=l276 lab=vbe_n}
C {lab_pin.sym} 3020 1990 0 1 {name=l277 lab=vssa}
C {lab_pin.sym} 3020 1960 0 1 {name=l278 lab=vssa}
C {sg13g2_pr/npn13G2.sym} 3300 1960 0 0 {name=Q24 model=npn13G2 spiceprefix=X Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 3320 1930 0 1 {name=l279 lab=vbe_n}
C {lab_pin.sym} 3280 1960 0 0 {name=l280 lab=vbe_n}
C {lab_pin.sym} 3320 1990 0 1 {name=l281 lab=vssa}
C {lab_pin.sym} 3320 1960 0 1 {name=l282 lab=vssa}
T {Wire loads} 0 2070 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 2230 0 0 {name=C1 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 0 2200 0 0 {name=l153 lab=vbe_p}
C {lab_pin.sym} 0 2260 0 0 {name=l154 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 150 2230 0 0 {name=C2 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 150 2200 0 0 {name=l155 lab=vbe_n}
C {lab_pin.sym} 150 2260 0 0 {name=l156 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 2230 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 2200 0 0 {name=l157 lab=swap}
C {lab_pin.sym} 300 2260 0 0 {name=l158 lab=vssa}
T {to the test multiplexer} 340 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 2230 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 450 2200 0 0 {name=l159 lab=swap_b}
C {lab_pin.sym} 450 2260 0 0 {name=l160 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 2230 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 2200 0 0 {name=l161 lab=and_mid}
C {lab_pin.sym} 600 2260 0 0 {name=l162 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 750 2230 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 750 2200 0 0 {name=l163 lab=pull_up}
C {lab_pin.sym} 750 2260 0 0 {name=l164 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 900 2230 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 2200 0 0 {name=l165 lab=nor_mid}
C {lab_pin.sym} 900 2260 0 0 {name=l166 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1050 2230 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1050 2200 0 0 {name=l167 lab=unit1}
C {lab_pin.sym} 1050 2260 0 0 {name=l168 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 2230 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 2200 0 0 {name=l169 lab=unit2}
C {lab_pin.sym} 1200 2260 0 0 {name=l170 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 0 2480 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 2450 0 0 {name=l171 lab=unit3}
C {lab_pin.sym} 0 2510 0 0 {name=l172 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 150 2480 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 150 2450 0 0 {name=l173 lab=unit4}
C {lab_pin.sym} 150 2510 0 0 {name=l174 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 2480 0 0 {name=C12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 300 2450 0 0 {name=l175 lab=cas1}
C {lab_pin.sym} 300 2510 0 0 {name=l176 lab=vssa}
T {own n-well} 340 2410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 2480 0 0 {name=C13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 450 2450 0 0 {name=l177 lab=cas2}
C {lab_pin.sym} 450 2510 0 0 {name=l178 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 2480 0 0 {name=C14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 2450 0 0 {name=l179 lab=cas3}
C {lab_pin.sym} 600 2510 0 0 {name=l180 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 750 2480 0 0 {name=C15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 750 2450 0 0 {name=l181 lab=cas4}
C {lab_pin.sym} 750 2510 0 0 {name=l182 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 900 2480 0 0 {name=C16 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 900 2450 0 0 {name=l183 lab=cas5}
C {lab_pin.sym} 900 2510 0 0 {name=l184 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1050 2480 0 0 {name=C17 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1050 2450 0 0 {name=l185 lab=cas6}
C {lab_pin.sym} 1050 2510 0 0 {name=l186 lab=vssa}
