v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ptat_ref.sch  PTAT beta-multiplier bias and common-mode levels} -400 -800 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vssa}
C {opin.sym} -400 -360 0 0 {name=p3 lab=vbp}
C {opin.sym} -400 -340 0 0 {name=p4 lab=vbpc}
C {opin.sym} -400 -320 0 0 {name=p5 lab=vbn}
C {opin.sym} -400 -300 0 0 {name=p6 lab=vbnc}
C {opin.sym} -400 -280 0 0 {name=p7 lab=vcm}
C {opin.sym} -400 -260 0 0 {name=p8 lab=vocm}
T {Core} 0 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=M1 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l1 lab=gate_n}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -430 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdda}
T {unit, mirrors Iu into M3} 40 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=M2 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -370 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 320 -430 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 320 -400 0 0 {name=l8 lab=vdda}
T {unit diode, sets vbp} 340 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M3 w=20u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=gate_n}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=gate_n}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=vssa}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=vssa}
T {40 um2 for matching, weak inversion at Iu} 40 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=M4 w=20u l=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=gate_n}
C {lab_pin.sym} 320 -70 0 0 {name=l15 lab=degen}
C {lab_pin.sym} 320 -100 0 0 {name=l16 lab=vssa}
T {K = 8 as m = 8, mismatch of the mean of eight units} 340 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R1 w=0.5e-6 l=456e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 0 {name=l45 lab=degen}
C {lab_pin.sym} 300 230 0 0 {name=l46 lab=vssa}
T {456 um, the eight 57 um segments in one, 232 k for Iu at tt} 340 130 0 0 0.2 0.2 {}
T {Bias outputs} 0 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M12 w=2u l=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l61 lab=vbn}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 20 570 0 0 {name=l63 lab=vdda}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=vdda}
T {unit} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=M13 w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l65 lab=vbn}
C {lab_pin.sym} -20 900 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 20 930 0 0 {name=l67 lab=vssa}
C {lab_pin.sym} 20 900 0 0 {name=l68 lab=vssa}
T {unit diode, sets vbn} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=M14 w=2u l=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l69 lab=vbnc}
C {lab_pin.sym} 280 600 0 0 {name=l70 lab=vbp}
C {lab_pin.sym} 320 570 0 0 {name=l71 lab=vdda}
C {lab_pin.sym} 320 600 0 0 {name=l72 lab=vdda}
T {quarter unit current} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 900 0 0 {name=M15 w=1u l=100u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l73 lab=vbnc}
C {lab_pin.sym} 280 900 0 0 {name=l74 lab=vbnc}
C {lab_pin.sym} 320 930 0 0 {name=l75 lab=vssa}
C {lab_pin.sym} 320 900 0 0 {name=l76 lab=vssa}
T {holds a unit drain near 0.3 V} 340 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=M16 w=1u l=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l77 lab=vbpc}
C {lab_pin.sym} 580 600 0 0 {name=l78 lab=vbpc}
C {lab_pin.sym} 620 570 0 0 {name=l79 lab=vdda}
C {lab_pin.sym} 620 600 0 0 {name=l80 lab=vdda}
T {holds a unit drain 0.4 V below vdda} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 900 0 0 {name=M17 w=1u l=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l81 lab=vbpc}
C {lab_pin.sym} 580 900 0 0 {name=l82 lab=vbn}
C {lab_pin.sym} 620 930 0 0 {name=l83 lab=vssa}
C {lab_pin.sym} 620 900 0 0 {name=l84 lab=vssa}
T {quarter unit current} 640 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=M18 w=2u l=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l85 lab=vocm}
C {lab_pin.sym} 880 600 0 0 {name=l86 lab=vbp}
C {lab_pin.sym} 920 570 0 0 {name=l87 lab=vdda}
C {lab_pin.sym} 920 600 0 0 {name=l88 lab=vdda}
T {quarter unit current} 940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 900 0 0 {name=M19 w=8u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l89 lab=vocm}
C {lab_pin.sym} 880 900 0 0 {name=l90 lab=vocm}
C {lab_pin.sym} 920 930 0 0 {name=l91 lab=vcm}
C {lab_pin.sym} 920 900 0 0 {name=l92 lab=vssa}
T {wide, sets vocm 0.8 V above vcm} 940 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1200 0 0 {name=M20 w=0.5u l=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l93 lab=vcm}
C {lab_pin.sym} 880 1200 0 0 {name=l94 lab=vcm}
C {lab_pin.sym} 920 1230 0 0 {name=l95 lab=vssa}
C {lab_pin.sym} 920 1200 0 0 {name=l96 lab=vssa}
T {long, near zero TC at 1.1 V} 940 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=C1 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l97 lab=vocm}
C {lab_pin.sym} 1200 930 0 0 {name=l98 lab=vssa}
T {3.7 pF bypass} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C2 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l99 lab=vcm}
C {lab_pin.sym} 1200 1230 0 0 {name=l100 lab=vssa}
T {3.7 pF bypass} 1240 1130 0 0 0.2 0.2 {}
T {Start-up} 1500 420 0 0 0.3 0.3 {}
T {M21 turns off once vocm is up, so the branch draws only leakage in operation.} 1500 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 600 0 0 {name=M21 w=1u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l101 lab=start}
C {lab_pin.sym} 1480 600 0 0 {name=l102 lab=vocm}
C {lab_pin.sym} 1520 570 0 0 {name=l103 lab=vbpc}
C {lab_pin.sym} 1520 600 0 0 {name=l104 lab=vdda}
T {weak pull-up while vocm is low} 1540 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 900 0 0 {name=M22 w=1u l=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l105 lab=start}
C {lab_pin.sym} 1480 900 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 1520 930 0 0 {name=l107 lab=vssa}
C {lab_pin.sym} 1520 900 0 0 {name=l108 lab=vssa}
T {unit, holds start low once running} 1540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 900 0 0 {name=M23 w=1u l=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l109 lab=vbp}
C {lab_pin.sym} 1780 900 0 0 {name=l110 lab=start}
C {lab_pin.sym} 1820 930 0 0 {name=l111 lab=vssa}
C {lab_pin.sym} 1820 900 0 0 {name=l112 lab=vssa}
T {pulls vbp low at power-up} 1840 830 0 0 0.2 0.2 {}
T {Common-mode pre-charge} 0 1400 0 0 0.3 0.3 {}
T {M26 charges vocm, and vcm through M19, while vcm is below the trip level of M25, so both are up a few microseconds after vdda.} 0 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=M24 w=0.5u l=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l131 lab=precharge}
C {lab_pin.sym} -20 1600 0 0 {name=l132 lab=vbp}
C {lab_pin.sym} 20 1570 0 0 {name=l133 lab=vdda}
C {lab_pin.sym} 20 1600 0 0 {name=l134 lab=vdda}
T {sixteenth unit current, a quarter of that in M20} 40 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1900 0 0 {name=M25 w=0.5u l=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 0 {name=l135 lab=precharge}
C {lab_pin.sym} -20 1900 0 0 {name=l136 lab=vcm}
C {lab_pin.sym} 20 1930 0 0 {name=l137 lab=vssa}
C {lab_pin.sym} 20 1900 0 0 {name=l138 lab=vssa}
T {copy of M20, trips below vcm} 40 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1900 0 0 {name=M26 w=1u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1870 0 0 {name=l139 lab=vdda}
C {lab_pin.sym} 280 1900 0 0 {name=l140 lab=precharge}
C {lab_pin.sym} 320 1930 0 0 {name=l141 lab=vocm}
C {lab_pin.sym} 320 1900 0 0 {name=l142 lab=vssa}
T {tens of uA into 7.4 pF while on} 340 1830 0 0 0.2 0.2 {}
T {Wire loads} 2400 420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2400 600 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l113 lab=gate_n}
C {lab_pin.sym} 2400 630 0 0 {name=l114 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2550 600 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2550 570 0 0 {name=l115 lab=degen}
C {lab_pin.sym} 2550 630 0 0 {name=l116 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2700 600 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2700 570 0 0 {name=l117 lab=start}
C {lab_pin.sym} 2700 630 0 0 {name=l118 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2850 600 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2850 570 0 0 {name=l119 lab=vbp}
C {lab_pin.sym} 2850 630 0 0 {name=l120 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3000 600 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3000 570 0 0 {name=l121 lab=vbn}
C {lab_pin.sym} 3000 630 0 0 {name=l122 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3150 600 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3150 570 0 0 {name=l123 lab=vbpc}
C {lab_pin.sym} 3150 630 0 0 {name=l124 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3300 600 0 0 {name=C9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3300 570 0 0 {name=l125 lab=vbnc}
C {lab_pin.sym} 3300 630 0 0 {name=l126 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3450 600 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3450 570 0 0 {name=l127 lab=vcm}
C {lab_pin.sym} 3450 630 0 0 {name=l128 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 3600 600 0 0 {name=C11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3600 570 0 0 {name=l129 lab=vocm}
C {lab_pin.sym} 3600 630 0 0 {name=l130 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1900 0 0 {name=M27 w=0.5u l=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1870 0 0 {name=l145 lab=precharge}
C {lab_pin.sym} 580 1900 0 0 {name=l146 lab=vssa}
C {lab_pin.sym} 620 1930 0 0 {name=l147 lab=vssa}
C {lab_pin.sym} 620 1900 0 0 {name=l148 lab=vssa}
T {off device: its leakage gives precharge a DC path, without which the operating point failed with ss devices at 85 C} 640 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3750 600 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 3750 570 0 0 {name=l143 lab=precharge}
C {lab_pin.sym} 3750 630 0 0 {name=l144 lab=vssa}
