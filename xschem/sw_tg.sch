v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=en_b}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=b}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdda}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=b}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=en}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=en_b}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=vdda}
C {iopin.sym} -200 0 0 0 {name=p6 lab=vssa}
