v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_tg.sch  HV transmission gate for the core} -400 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
T {0.5u/0.5u: Ron 5 to 13k at slow_cold, off leakage below 0.01 fC a cycle at fast_hot} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=en_b}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=b}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdda}
T {1u/0.5u: carries the 1.9 V output side where the NMOS is weak} 300 40 0 0 0.2 0.2 {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=a}
C {iopin.sym} -700 -580 0 0 {name=p2 lab=b}
C {ipin.sym} -700 -560 0 0 {name=p3 lab=en}
C {ipin.sym} -700 -540 0 0 {name=p4 lab=en_b}
C {iopin.sym} -700 -520 0 0 {name=p5 lab=vdda}
C {iopin.sym} -700 -500 0 0 {name=p6 lab=vssa}
