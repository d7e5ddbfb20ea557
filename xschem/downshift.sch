v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {downshift.sch  3.3 V to 1.2 V down-shifter} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd_logic}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=in}
C {opin.sym} -400 -240 0 0 {name=p4 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=vdd_logic}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=in_b}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vdd_logic}
T {thick oxide takes the 3.3 V input, wide P for 1.08 V drive} -80 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l5 lab=in_b}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=in}
C {lab_pin.sym} 320 230 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 320 200 0 1 {name=l8 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l9 lab=vdd_logic}
C {lab_pin.sym} 580 200 0 0 {name=l10 lab=in_b}
C {lab_pin.sym} 620 230 0 1 {name=l11 lab=out}
C {lab_pin.sym} 620 200 0 1 {name=l12 lab=vdd_logic}
T {thin-oxide output stage, input never above vdd_logic} 520 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l13 lab=out}
C {lab_pin.sym} 880 200 0 0 {name=l14 lab=in_b}
C {lab_pin.sym} 920 230 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 920 200 0 1 {name=l16 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=CW1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l17 lab=in_b}
C {lab_pin.sym} 1200 230 0 0 {name=l18 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 170 0 0 {name=l19 lab=out}
C {lab_pin.sym} 1500 230 0 0 {name=l20 lab=vssa}
