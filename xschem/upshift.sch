v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {upshift.sch  1.2 V to 3.3 V cross-coupled level shifter} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd_logic}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vdda}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=vssa}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=in}
C {opin.sym} -400 -200 0 0 {name=p6 lab=out_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=vdd_logic}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=in_b}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vdd_logic}
T {input inverter, thin oxide} -80 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l5 lab=in_b}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 320 230 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 320 200 0 1 {name=l8 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=M3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l9 lab=x}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=in}
C {lab_pin.sym} 620 230 0 1 {name=l11 lab=vssa}
C {lab_pin.sym} 620 200 0 1 {name=l12 lab=vssa}
T {pull-downs 3 um: 110 uA at 1.08 V, ss, -20 C} 520 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=M4 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l13 lab=y}
C {lab_pin.sym} 880 200 0 0 {name=l14 lab=in_b}
C {lab_pin.sym} 920 230 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 920 200 0 1 {name=l16 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=M5 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l17 lab=vdda}
C {lab_pin.sym} 1180 200 0 0 {name=l18 lab=y}
C {lab_pin.sym} 1220 230 0 1 {name=l19 lab=x}
C {lab_pin.sym} 1220 200 0 1 {name=l20 lab=vdda}
T {weak long pull-ups, about 4x below the NMOS} 1120 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 200 0 0 {name=M6 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 1480 200 0 0 {name=l22 lab=x}
C {lab_pin.sym} 1520 230 0 1 {name=l23 lab=y}
C {lab_pin.sym} 1520 200 0 1 {name=l24 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 400 0 0 {name=M7 l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l33 lab=vdda}
C {lab_pin.sym} 580 400 0 0 {name=l34 lab=y}
C {lab_pin.sym} 620 430 0 1 {name=l35 lab=out_b}
C {lab_pin.sym} 620 400 0 1 {name=l36 lab=vdda}
T {output driver for 100 fF, inverts in} 520 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=M8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l37 lab=out_b}
C {lab_pin.sym} 880 400 0 0 {name=l38 lab=y}
C {lab_pin.sym} 920 430 0 1 {name=l39 lab=vssa}
C {lab_pin.sym} 920 400 0 1 {name=l40 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l41 lab=in_b}
C {lab_pin.sym} 1200 430 0 0 {name=l42 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1500 400 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l43 lab=x}
C {lab_pin.sym} 1500 430 0 0 {name=l44 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l45 lab=y}
C {lab_pin.sym} 0 630 0 0 {name=l46 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l49 lab=out_b}
C {lab_pin.sym} 600 630 0 0 {name=l50 lab=vssa}
