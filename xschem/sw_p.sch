v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_p.sch  HV PMOS switch for core nodes at vocm} -400 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en_b}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {1u/0.5u: Ron below 20k from 1.8 V up at slow_cold, so it settles a node that ends at vocm or vbp} 40 40 0 0 0.2 0.2 {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=a}
C {iopin.sym} -700 -580 0 0 {name=p2 lab=b}
C {ipin.sym} -700 -560 0 0 {name=p3 lab=en_b}
C {iopin.sym} -700 -540 0 0 {name=p4 lab=vdda}
