v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sw_n.sch  HV NMOS switch for low core nodes} -400 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
T {0.5u/0.5u: Ron below 7k up to 1.2 V at slow_cold, small injection and leakage} 40 40 0 0 0.2 0.2 {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=a}
C {iopin.sym} -700 -580 0 0 {name=p2 lab=b}
C {ipin.sym} -700 -560 0 0 {name=p3 lab=en}
C {iopin.sym} -700 -540 0 0 {name=p4 lab=vssa}
