v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota.sch  telescopic OTA with switched-capacitor CMFB} -400 -700 0 0 0.4 0.4 {}
T {tail} -300 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MT1 l=10u w=6u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vssa}
T {6u/10u in six 1u fingers: six vbn units in one device, each finger as wide as the unit} 40 140 0 0 0.2 0.2 {}
T {input pair and NMOS cascodes} -300 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MI1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l25 lab=dn1}
C {lab_pin.sym} -20 420 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 20 450 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 20 420 0 0 {name=l28 lab=vssa}
T {10u/1u: weak inversion for gm, 10 um2 for offset} 40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 420 0 0 {name=MI2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 390 0 0 {name=l29 lab=dn2}
C {lab_pin.sym} 240 420 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 280 450 0 0 {name=l31 lab=tail}
C {lab_pin.sym} 280 420 0 0 {name=l32 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 420 0 0 {name=MC1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 390 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 500 420 0 0 {name=l34 lab=vnc}
C {lab_pin.sym} 540 450 0 0 {name=l35 lab=dn1}
C {lab_pin.sym} 540 420 0 0 {name=l36 lab=vssa}
T {2u/2u: L for gain, Vgs sets input Vds with MF} 560 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 420 0 0 {name=MC2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 390 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 760 420 0 0 {name=l38 lab=vnc}
C {lab_pin.sym} 800 450 0 0 {name=l39 lab=dn2}
C {lab_pin.sym} 800 420 0 0 {name=l40 lab=vssa}
T {PMOS cascodes and loads} -300 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 740 0 0 {name=MPC1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l41 lab=outn}
C {lab_pin.sym} -20 740 0 0 {name=l42 lab=vpc}
C {lab_pin.sym} 20 710 0 0 {name=l43 lab=dp1}
C {lab_pin.sym} 20 740 0 0 {name=l44 lab=vdda}
T {4u/1u cascode} 40 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 740 0 0 {name=MPC2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 240 740 0 0 {name=l46 lab=vpc}
C {lab_pin.sym} 280 710 0 0 {name=l47 lab=dp2}
C {lab_pin.sym} 280 740 0 0 {name=l48 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 740 0 0 {name=ML1 l=20u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 770 0 0 {name=l49 lab=dp1}
C {lab_pin.sym} 500 740 0 0 {name=l50 lab=cmg}
C {lab_pin.sym} 540 710 0 0 {name=l51 lab=vdda}
C {lab_pin.sym} 540 740 0 0 {name=l52 lab=vdda}
T {6u/20u in three 2u fingers: three vbp units in one device, so vbp stays the nominal CMFB control level} 560 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 740 0 0 {name=ML2 l=20u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l61 lab=dp2}
C {lab_pin.sym} 1280 740 0 0 {name=l62 lab=cmg}
C {lab_pin.sym} 1320 710 0 0 {name=l63 lab=vdda}
C {lab_pin.sym} 1320 740 0 0 {name=l64 lab=vdda}
C {sg13g2_pr/rppd.sym} 520 960 0 0 {name=RG w=0.5e-6 l=2e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 930 0 0 {name=l73 lab=cmc}
C {lab_pin.sym} 520 990 0 0 {name=l74 lab=cmg}
T {gate line of the loads, about 1k, where the stability bench breaks the CMFB loop} 540 1000 0 0 0.2 0.2 {}
T {cascode bias branches, 0.25 uA each} -300 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1280 0 0 {name=MB1 l=20u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l75 lab=nbp}
C {lab_pin.sym} -20 1280 0 0 {name=l76 lab=vbp}
C {lab_pin.sym} 20 1250 0 0 {name=l77 lab=vdda}
C {lab_pin.sym} 20 1280 0 0 {name=l78 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1280 0 0 {name=MB2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1310 0 0 {name=l79 lab=vnc}
C {lab_pin.sym} 240 1280 0 0 {name=l80 lab=vbpc}
C {lab_pin.sym} 280 1250 0 0 {name=l81 lab=nbp}
C {lab_pin.sym} 280 1280 0 0 {name=l82 lab=vdda}
T {8u/1u: low VSG, so MB1 keeps 0.1 V of saturation margin at slow_cold} 300 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1280 0 0 {name=MF l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1310 0 0 {name=l83 lab=vssa}
C {lab_pin.sym} 500 1280 0 0 {name=l84 lab=tail}
C {lab_pin.sym} 540 1250 0 0 {name=l85 lab=vnc}
C {lab_pin.sym} 540 1280 0 0 {name=l86 lab=vnc}
T {1u/20u follower from the tail: input pair Vds 0.31 to 0.43 V, so the NMOS cascodes keep 0.3 V of margin at the lowest output} 560 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1280 0 0 {name=MB3 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1250 0 0 {name=l87 lab=nbn}
C {lab_pin.sym} 760 1280 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 800 1310 0 0 {name=l89 lab=vssa}
C {lab_pin.sym} 800 1280 0 0 {name=l90 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1280 0 0 {name=MB4 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1250 0 0 {name=l91 lab=vpc}
C {lab_pin.sym} 1020 1280 0 0 {name=l92 lab=vbnc}
C {lab_pin.sym} 1060 1310 0 0 {name=l93 lab=nbn}
C {lab_pin.sym} 1060 1280 0 0 {name=l94 lab=vssa}
T {20u/1u: low VGS lifts nbn, so MB3 keeps 0.1 V of saturation margin at slow_cold} 1060 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1280 0 0 {name=MD l=30u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1310 0 0 {name=l95 lab=vpc}
C {lab_pin.sym} 1280 1280 0 0 {name=l96 lab=vpc}
C {lab_pin.sym} 1320 1250 0 0 {name=l97 lab=vdda}
C {lab_pin.sym} 1320 1280 0 0 {name=l98 lab=vdda}
T {1u/30u: leaves 0.38 to 0.59 V across the loads, at least 135 mV above their VDSAT} 1340 1320 0 0 0.2 0.2 {}
T {CMFB fixed capacitors} -300 1520 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CC1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l99 lab=cmc}
C {lab_pin.sym} 0 1630 0 0 {name=l100 lab=outp}
T {Cc 150 fF, Cs = Cc/4} 20 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1600 0 0 {name=CC2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1570 0 0 {name=l101 lab=cmc}
C {lab_pin.sym} 260 1630 0 0 {name=l102 lab=outn}
T {CMFB sampling capacitors} -300 1840 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1920 0 0 {name=CS1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1890 0 0 {name=l103 lab=sa_p2}
C {lab_pin.sym} 0 1950 0 0 {name=l104 lab=sa_p1}
T {Cs 37.5 fF, one pair samples in each phase} 20 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1920 0 0 {name=CS2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 1890 0 0 {name=l105 lab=sa_n2}
C {lab_pin.sym} 260 1950 0 0 {name=l106 lab=sa_n1}
C {sg13g2_pr/cap_cmim.sym} 520 1920 0 0 {name=CS3 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 1890 0 0 {name=l107 lab=sb_p2}
C {lab_pin.sym} 520 1950 0 0 {name=l108 lab=sb_p1}
C {sg13g2_pr/cap_cmim.sym} 780 1920 0 0 {name=CS4 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 1890 0 0 {name=l109 lab=sb_n2}
C {lab_pin.sym} 780 1950 0 0 {name=l110 lab=sb_n1}
T {CMFB switches} -300 2160 0 0 0.3 0.3 {}
T {PMOS alone where the node sits at vocm, vbp or cmc (1.8 V and up at every corner), transmission gates on the outputs} -300 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2240 0 0 {name=MPS1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2270 0 0 {name=l115 lab=sa_p1}
C {lab_pin.sym} 240 2240 0 0 {name=l116 lab=phi1_b}
C {lab_pin.sym} 280 2210 0 0 {name=l117 lab=vocm}
C {lab_pin.sym} 280 2240 0 0 {name=l118 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2240 0 0 {name=MPS2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2270 0 0 {name=l123 lab=sa_p2}
C {lab_pin.sym} 760 2240 0 0 {name=l124 lab=phi1_b}
C {lab_pin.sym} 800 2210 0 0 {name=l125 lab=vbp}
C {lab_pin.sym} 800 2240 0 0 {name=l126 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2240 0 0 {name=MNS3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2210 0 0 {name=l127 lab=sa_p1}
C {lab_pin.sym} 1020 2240 0 0 {name=l128 lab=phi2}
C {lab_pin.sym} 1060 2270 0 0 {name=l129 lab=outp}
C {lab_pin.sym} 1060 2240 0 0 {name=l130 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2240 0 0 {name=MPS3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2270 0 0 {name=l131 lab=sa_p1}
C {lab_pin.sym} 1280 2240 0 0 {name=l132 lab=phi2_b}
C {lab_pin.sym} 1320 2210 0 0 {name=l133 lab=outp}
C {lab_pin.sym} 1320 2240 0 0 {name=l134 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2460 0 0 {name=MPS4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2490 0 0 {name=l139 lab=sa_p2}
C {lab_pin.sym} 240 2460 0 0 {name=l140 lab=phi2_b}
C {lab_pin.sym} 280 2430 0 0 {name=l141 lab=cmc}
C {lab_pin.sym} 280 2460 0 0 {name=l142 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2460 0 0 {name=MPS5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2490 0 0 {name=l147 lab=sa_n1}
C {lab_pin.sym} 760 2460 0 0 {name=l148 lab=phi1_b}
C {lab_pin.sym} 800 2430 0 0 {name=l149 lab=vocm}
C {lab_pin.sym} 800 2460 0 0 {name=l150 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2460 0 0 {name=MPS6 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2490 0 0 {name=l155 lab=sa_n2}
C {lab_pin.sym} 1280 2460 0 0 {name=l156 lab=phi1_b}
C {lab_pin.sym} 1320 2430 0 0 {name=l157 lab=vbp}
C {lab_pin.sym} 1320 2460 0 0 {name=l158 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2680 0 0 {name=MNS7 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2650 0 0 {name=l159 lab=sa_n1}
C {lab_pin.sym} -20 2680 0 0 {name=l160 lab=phi2}
C {lab_pin.sym} 20 2710 0 0 {name=l161 lab=outn}
C {lab_pin.sym} 20 2680 0 0 {name=l162 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2680 0 0 {name=MPS7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2710 0 0 {name=l163 lab=sa_n1}
C {lab_pin.sym} 240 2680 0 0 {name=l164 lab=phi2_b}
C {lab_pin.sym} 280 2650 0 0 {name=l165 lab=outn}
C {lab_pin.sym} 280 2680 0 0 {name=l166 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2680 0 0 {name=MPS8 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2710 0 0 {name=l171 lab=sa_n2}
C {lab_pin.sym} 760 2680 0 0 {name=l172 lab=phi2_b}
C {lab_pin.sym} 800 2650 0 0 {name=l173 lab=cmc}
C {lab_pin.sym} 800 2680 0 0 {name=l174 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2680 0 0 {name=MPS9 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2710 0 0 {name=l179 lab=sb_p1}
C {lab_pin.sym} 1280 2680 0 0 {name=l180 lab=phi2_b}
C {lab_pin.sym} 1320 2650 0 0 {name=l181 lab=vocm}
C {lab_pin.sym} 1320 2680 0 0 {name=l182 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2900 0 0 {name=MPS10 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2930 0 0 {name=l187 lab=sb_p2}
C {lab_pin.sym} 240 2900 0 0 {name=l188 lab=phi2_b}
C {lab_pin.sym} 280 2870 0 0 {name=l189 lab=vbp}
C {lab_pin.sym} 280 2900 0 0 {name=l190 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2900 0 0 {name=MNS11 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2870 0 0 {name=l191 lab=sb_p1}
C {lab_pin.sym} 500 2900 0 0 {name=l192 lab=phi1}
C {lab_pin.sym} 540 2930 0 0 {name=l193 lab=outp}
C {lab_pin.sym} 540 2900 0 0 {name=l194 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2900 0 0 {name=MPS11 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2930 0 0 {name=l195 lab=sb_p1}
C {lab_pin.sym} 760 2900 0 0 {name=l196 lab=phi1_b}
C {lab_pin.sym} 800 2870 0 0 {name=l197 lab=outp}
C {lab_pin.sym} 800 2900 0 0 {name=l198 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2900 0 0 {name=MPS12 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2930 0 0 {name=l203 lab=sb_p2}
C {lab_pin.sym} 1280 2900 0 0 {name=l204 lab=phi1_b}
C {lab_pin.sym} 1320 2870 0 0 {name=l205 lab=cmc}
C {lab_pin.sym} 1320 2900 0 0 {name=l206 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 3120 0 0 {name=MPS13 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3150 0 0 {name=l211 lab=sb_n1}
C {lab_pin.sym} 240 3120 0 0 {name=l212 lab=phi2_b}
C {lab_pin.sym} 280 3090 0 0 {name=l213 lab=vocm}
C {lab_pin.sym} 280 3120 0 0 {name=l214 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 3120 0 0 {name=MPS14 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3150 0 0 {name=l219 lab=sb_n2}
C {lab_pin.sym} 760 3120 0 0 {name=l220 lab=phi2_b}
C {lab_pin.sym} 800 3090 0 0 {name=l221 lab=vbp}
C {lab_pin.sym} 800 3120 0 0 {name=l222 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 3120 0 0 {name=MNS15 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 3090 0 0 {name=l223 lab=sb_n1}
C {lab_pin.sym} 1020 3120 0 0 {name=l224 lab=phi1}
C {lab_pin.sym} 1060 3150 0 0 {name=l225 lab=outn}
C {lab_pin.sym} 1060 3120 0 0 {name=l226 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 3120 0 0 {name=MPS15 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3150 0 0 {name=l227 lab=sb_n1}
C {lab_pin.sym} 1280 3120 0 0 {name=l228 lab=phi1_b}
C {lab_pin.sym} 1320 3090 0 0 {name=l229 lab=outn}
C {lab_pin.sym} 1320 3120 0 0 {name=l230 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 3340 0 0 {name=MPS16 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3370 0 0 {name=l235 lab=sb_n2}
C {lab_pin.sym} 240 3340 0 0 {name=l236 lab=phi1_b}
C {lab_pin.sym} 280 3310 0 0 {name=l237 lab=cmc}
C {lab_pin.sym} 280 3340 0 0 {name=l238 lab=vdda}
T {reset: outputs shorted, CMFB loop left running} -300 3580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3660 0 0 {name=MNR1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3630 0 0 {name=l239 lab=outp}
C {lab_pin.sym} -20 3660 0 0 {name=l240 lab=rst}
C {lab_pin.sym} 20 3690 0 0 {name=l241 lab=outn}
C {lab_pin.sym} 20 3660 0 0 {name=l242 lab=vssa}
T {The short carries only the differential imbalance, so no tail-to-load mismatch current reaches vocm.} 40 3700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 3660 0 0 {name=MPR1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3690 0 0 {name=l243 lab=outp}
C {lab_pin.sym} 240 3660 0 0 {name=l244 lab=rst_b}
C {lab_pin.sym} 280 3630 0 0 {name=l245 lab=outn}
C {lab_pin.sym} 280 3660 0 0 {name=l246 lab=vdda}
T {transmission gate sized as sw_tg, outputs near vocm} 300 3700 0 0 0.2 0.2 {}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -700 -580 0 0 {name=p2 lab=vssa}
C {ipin.sym} -700 -560 0 0 {name=p3 lab=inp}
C {ipin.sym} -700 -540 0 0 {name=p4 lab=inn}
C {opin.sym} -700 -520 0 0 {name=p5 lab=outp}
C {opin.sym} -700 -500 0 0 {name=p6 lab=outn}
C {ipin.sym} -700 -480 0 0 {name=p7 lab=vbn}
C {ipin.sym} -700 -460 0 0 {name=p8 lab=vbnc}
C {ipin.sym} -700 -440 0 0 {name=p9 lab=vbp}
C {ipin.sym} -700 -420 0 0 {name=p10 lab=vbpc}
C {ipin.sym} -700 -400 0 0 {name=p11 lab=vocm}
C {ipin.sym} -700 -380 0 0 {name=p12 lab=phi1}
C {ipin.sym} -700 -360 0 0 {name=p13 lab=phi1_b}
C {ipin.sym} -700 -340 0 0 {name=p14 lab=phi2}
C {ipin.sym} -700 -320 0 0 {name=p15 lab=phi2_b}
C {ipin.sym} -700 -300 0 0 {name=p16 lab=rst}
C {ipin.sym} -700 -280 0 0 {name=p17 lab=rst_b}
