v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clockgen.sch  gate-chain phase generator at the clock edges} -400 -400 0 0 0.4 0.4 {}
T {Every edge comes from a gate chain started by a clk edge and lands within about 20 ns of it. No RC stage and no capacitor sets a delay, because an edge that fires late inside a long simulator step stops ngspice.} -300 120 0 0 0.30 0.30 {}
T {minimum logic 0.5u/0.45u N and 1u/0.45u P, internal loads only} -300 120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=Mclkinvp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=ckb}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vdda}
T {clk inverted for the phi2 side} -80 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=Mclkinvn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 280 200 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 320 230 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 320 200 0 1 {name=l8 lab=vssa}
T {phi1e and phi1 (clk high, after the chop window)} -300 320 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=Mp1epa l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=phi1e_b}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vdda}
T {drives phi1e_b: falls first at clk fall} -80 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=Mp1epb l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 280 400 0 0 {name=l14 lab=h4}
C {lab_pin.sym} 320 430 0 1 {name=l15 lab=phi1e_b}
C {lab_pin.sym} 320 400 0 1 {name=l16 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=Mp1ena l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l17 lab=phi1e_b}
C {lab_pin.sym} 580 400 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 620 430 0 1 {name=l19 lab=p1e_mid}
C {lab_pin.sym} 620 400 0 1 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=Mp1enb l=0.45u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l21 lab=p1e_mid}
C {lab_pin.sym} 880 400 0 0 {name=l22 lab=h4}
C {lab_pin.sym} 920 430 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 920 400 0 1 {name=l24 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=Mp1edp l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l25 lab=vdda}
C {lab_pin.sym} 1180 400 0 0 {name=l26 lab=phi1e_b}
C {lab_pin.sym} 1220 430 0 1 {name=l27 lab=phi1e}
C {lab_pin.sym} 1220 400 0 1 {name=l28 lab=vdda}
T {phase driver, about 0.3 ns into 100 fF} 1120 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=Mp1edn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l29 lab=phi1e}
C {lab_pin.sym} 1480 400 0 0 {name=l30 lab=phi1e_b}
C {lab_pin.sym} 1520 430 0 1 {name=l31 lab=vssa}
C {lab_pin.sym} 1520 400 0 1 {name=l32 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=Mp1bdp l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=phi1e}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=phi1_b}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=vdda}
T {phase driver, from phi1e so phi1 follows it} -80 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=Mp1bdn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l45 lab=phi1_b}
C {lab_pin.sym} 280 600 0 0 {name=l46 lab=phi1e}
C {lab_pin.sym} 320 630 0 1 {name=l47 lab=vssa}
C {lab_pin.sym} 320 600 0 1 {name=l48 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=Mp1odp l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l49 lab=vdda}
C {lab_pin.sym} 580 600 0 0 {name=l50 lab=phi1_b}
C {lab_pin.sym} 620 630 0 1 {name=l51 lab=phi1}
C {lab_pin.sym} 620 600 0 1 {name=l52 lab=vdda}
T {phase driver} 520 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=Mp1odn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l53 lab=phi1}
C {lab_pin.sym} 880 600 0 0 {name=l54 lab=phi1_b}
C {lab_pin.sym} 920 630 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} 920 600 0 1 {name=l56 lab=vssa}
T {phi2e and phi2 (clk low, after phis)} -300 720 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=Mp2epa l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} -20 800 0 0 {name=l58 lab=ckb}
C {lab_pin.sym} 20 830 0 1 {name=l59 lab=phi2e_b}
C {lab_pin.sym} 20 800 0 1 {name=l60 lab=vdda}
T {drives phi2e_b: waits for phis to fall} -80 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 800 0 0 {name=Mp2epb l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l61 lab=vdda}
C {lab_pin.sym} 280 800 0 0 {name=l62 lab=ga}
C {lab_pin.sym} 320 830 0 1 {name=l63 lab=phi2e_b}
C {lab_pin.sym} 320 800 0 1 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=Mp2epc l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 580 800 0 0 {name=l66 lab=phis_b}
C {lab_pin.sym} 620 830 0 1 {name=l67 lab=phi2e_b}
C {lab_pin.sym} 620 800 0 1 {name=l68 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 800 0 0 {name=Mp2ena l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l69 lab=phi2e_b}
C {lab_pin.sym} 880 800 0 0 {name=l70 lab=ckb}
C {lab_pin.sym} 920 830 0 1 {name=l71 lab=p2e_mid1}
C {lab_pin.sym} 920 800 0 1 {name=l72 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=Mp2enb l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l73 lab=p2e_mid1}
C {lab_pin.sym} 1180 800 0 0 {name=l74 lab=ga}
C {lab_pin.sym} 1220 830 0 1 {name=l75 lab=p2e_mid2}
C {lab_pin.sym} 1220 800 0 1 {name=l76 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 800 0 0 {name=Mp2enc l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l77 lab=p2e_mid2}
C {lab_pin.sym} 1480 800 0 0 {name=l78 lab=phis_b}
C {lab_pin.sym} 1520 830 0 1 {name=l79 lab=vssa}
C {lab_pin.sym} 1520 800 0 1 {name=l80 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 800 0 0 {name=Mp2edp l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 1780 800 0 0 {name=l82 lab=phi2e_b}
C {lab_pin.sym} 1820 830 0 1 {name=l83 lab=phi2e}
C {lab_pin.sym} 1820 800 0 1 {name=l84 lab=vdda}
T {phase driver} 1720 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 800 0 0 {name=Mp2edn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l85 lab=phi2e}
C {lab_pin.sym} 2080 800 0 0 {name=l86 lab=phi2e_b}
C {lab_pin.sym} 2120 830 0 1 {name=l87 lab=vssa}
C {lab_pin.sym} 2120 800 0 1 {name=l88 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=Mp2bdp l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l97 lab=vdda}
C {lab_pin.sym} 580 1000 0 0 {name=l98 lab=phi2e}
C {lab_pin.sym} 620 1030 0 1 {name=l99 lab=phi2_b}
C {lab_pin.sym} 620 1000 0 1 {name=l100 lab=vdda}
T {phase driver, from phi2e so phi2 follows it} 520 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1000 0 0 {name=Mp2bdn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l101 lab=phi2_b}
C {lab_pin.sym} 880 1000 0 0 {name=l102 lab=phi2e}
C {lab_pin.sym} 920 1030 0 1 {name=l103 lab=vssa}
C {lab_pin.sym} 920 1000 0 1 {name=l104 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=Mp2odp l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l105 lab=vdda}
C {lab_pin.sym} 1180 1000 0 0 {name=l106 lab=phi2_b}
C {lab_pin.sym} 1220 1030 0 1 {name=l107 lab=phi2}
C {lab_pin.sym} 1220 1000 0 1 {name=l108 lab=vdda}
T {phase driver} 1120 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1000 0 0 {name=Mp2odn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l109 lab=phi2}
C {lab_pin.sym} 1480 1000 0 0 {name=l110 lab=phi2_b}
C {lab_pin.sym} 1520 1030 0 1 {name=l111 lab=vssa}
C {lab_pin.sym} 1520 1000 0 1 {name=l112 lab=vssa}
T {phiq holds the sum nodes at vcm in phi1e and phi2e} -300 1120 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=Mpqpa l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l113 lab=vdda}
C {lab_pin.sym} -20 1200 0 0 {name=l114 lab=phi1e_b}
C {lab_pin.sym} 20 1230 0 1 {name=l115 lab=phiq}
C {lab_pin.sym} 20 1200 0 1 {name=l116 lab=vdda}
T {four switch gates of load} -80 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1200 0 0 {name=Mpqpb l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l117 lab=vdda}
C {lab_pin.sym} 280 1200 0 0 {name=l118 lab=phi2e_b}
C {lab_pin.sym} 320 1230 0 1 {name=l119 lab=phiq}
C {lab_pin.sym} 320 1200 0 1 {name=l120 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1200 0 0 {name=Mpqna l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l121 lab=phiq}
C {lab_pin.sym} 580 1200 0 0 {name=l122 lab=phi1e_b}
C {lab_pin.sym} 620 1230 0 1 {name=l123 lab=pq_mid}
C {lab_pin.sym} 620 1200 0 1 {name=l124 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1200 0 0 {name=Mpqnb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l125 lab=pq_mid}
C {lab_pin.sym} 880 1200 0 0 {name=l126 lab=phi2e_b}
C {lab_pin.sym} 920 1230 0 1 {name=l127 lab=vssa}
C {lab_pin.sym} 920 1200 0 1 {name=l128 lab=vssa}
T {gap after clk falls: phis, settle, strobe} -300 1320 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=Mg0pa l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l137 lab=g0_mid}
C {lab_pin.sym} -20 1400 0 0 {name=l138 lab=clk}
C {lab_pin.sym} 20 1430 0 1 {name=l139 lab=g0}
C {lab_pin.sym} 20 1400 0 1 {name=l140 lab=vdda}
T {starts once phi1 is really low} -80 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1400 0 0 {name=Mg0pb l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l141 lab=vdda}
C {lab_pin.sym} 280 1400 0 0 {name=l142 lab=phi1}
C {lab_pin.sym} 320 1430 0 1 {name=l143 lab=g0_mid}
C {lab_pin.sym} 320 1400 0 1 {name=l144 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=Mg0na l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l145 lab=g0}
C {lab_pin.sym} 580 1400 0 0 {name=l146 lab=clk}
C {lab_pin.sym} 620 1430 0 1 {name=l147 lab=vssa}
C {lab_pin.sym} 620 1400 0 1 {name=l148 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1400 0 0 {name=Mg0nb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 1 {name=l149 lab=g0}
C {lab_pin.sym} 880 1400 0 0 {name=l150 lab=phi1}
C {lab_pin.sym} 920 1430 0 1 {name=l151 lab=vssa}
C {lab_pin.sym} 920 1400 0 1 {name=l152 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1400 0 0 {name=Mga1p l=3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 1 {name=l153 lab=vdda}
C {lab_pin.sym} 1180 1400 0 0 {name=l154 lab=g0}
C {lab_pin.sym} 1220 1430 0 1 {name=l155 lab=ga_n}
C {lab_pin.sym} 1220 1400 0 1 {name=l156 lab=vdda}
T {L = 3u: 1.8 ns a stage, the sum settles over two} 1120 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1400 0 0 {name=Mga1n l=3u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l157 lab=ga_n}
C {lab_pin.sym} 1480 1400 0 0 {name=l158 lab=g0}
C {lab_pin.sym} 1520 1430 0 1 {name=l159 lab=vssa}
C {lab_pin.sym} 1520 1400 0 1 {name=l160 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1400 0 0 {name=Mga2p l=3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l161 lab=vdda}
C {lab_pin.sym} 1780 1400 0 0 {name=l162 lab=ga_n}
C {lab_pin.sym} 1820 1430 0 1 {name=l163 lab=ga}
C {lab_pin.sym} 1820 1400 0 1 {name=l164 lab=vdda}
T {L = 3u, second settling stage} 1720 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1400 0 0 {name=Mga2n l=3u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 1 {name=l165 lab=ga}
C {lab_pin.sym} 2080 1400 0 0 {name=l166 lab=ga_n}
C {lab_pin.sym} 2120 1430 0 1 {name=l167 lab=vssa}
C {lab_pin.sym} 2120 1400 0 1 {name=l168 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=Mgb1p l=3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l169 lab=vdda}
C {lab_pin.sym} -20 1600 0 0 {name=l170 lab=ga}
C {lab_pin.sym} 20 1630 0 1 {name=l171 lab=gb_n}
C {lab_pin.sym} 20 1600 0 1 {name=l172 lab=vdda}
T {strobe width about 5.5 ns, 2 ns over the slowest decision} -80 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1600 0 0 {name=Mgb1n l=3u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l173 lab=gb_n}
C {lab_pin.sym} 280 1600 0 0 {name=l174 lab=ga}
C {lab_pin.sym} 320 1630 0 1 {name=l175 lab=vssa}
C {lab_pin.sym} 320 1600 0 1 {name=l176 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1600 0 0 {name=Mgb2p l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l177 lab=vdda}
C {lab_pin.sym} 580 1600 0 0 {name=l178 lab=gb_n}
C {lab_pin.sym} 620 1630 0 1 {name=l179 lab=gb}
C {lab_pin.sym} 620 1600 0 1 {name=l180 lab=vdda}
T {L = 4u, 2.9 ns of strobe width} 520 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1600 0 0 {name=Mgb2n l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1570 0 1 {name=l181 lab=gb}
C {lab_pin.sym} 880 1600 0 0 {name=l182 lab=gb_n}
C {lab_pin.sym} 920 1630 0 1 {name=l183 lab=vssa}
C {lab_pin.sym} 920 1600 0 1 {name=l184 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1600 0 0 {name=Mgc1p l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l185 lab=vdda}
C {lab_pin.sym} 1180 1600 0 0 {name=l186 lab=gb}
C {lab_pin.sym} 1220 1630 0 1 {name=l187 lab=gc_n}
C {lab_pin.sym} 1220 1600 0 1 {name=l188 lab=vdda}
T {L = 2u: 0.9 ns a stage, strobe end} 1120 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1600 0 0 {name=Mgc1n l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l189 lab=gc_n}
C {lab_pin.sym} 1480 1600 0 0 {name=l190 lab=gb}
C {lab_pin.sym} 1520 1630 0 1 {name=l191 lab=vssa}
C {lab_pin.sym} 1520 1600 0 1 {name=l192 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1600 0 0 {name=Mgc2p l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=l193 lab=vdda}
C {lab_pin.sym} 1780 1600 0 0 {name=l194 lab=gc_n}
C {lab_pin.sym} 1820 1630 0 1 {name=l195 lab=gc}
C {lab_pin.sym} 1820 1600 0 1 {name=l196 lab=vdda}
T {L = 2u, 0.9 ns before phis ends} 1720 1645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1600 0 0 {name=Mgc2n l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=l197 lab=gc}
C {lab_pin.sym} 2080 1600 0 0 {name=l198 lab=gc_n}
C {lab_pin.sym} 2120 1630 0 1 {name=l199 lab=vssa}
C {lab_pin.sym} 2120 1600 0 1 {name=l200 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=Mgd1p l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l201 lab=vdda}
C {lab_pin.sym} -20 1800 0 0 {name=l202 lab=gc}
C {lab_pin.sym} 20 1830 0 1 {name=l203 lab=gd_n}
C {lab_pin.sym} 20 1800 0 1 {name=l204 lab=vdda}
T {phis end, 1.8 ns after the strobe ends} -80 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1800 0 0 {name=Mgd1n l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 1 {name=l205 lab=gd_n}
C {lab_pin.sym} 280 1800 0 0 {name=l206 lab=gc}
C {lab_pin.sym} 320 1830 0 1 {name=l207 lab=vssa}
C {lab_pin.sym} 320 1800 0 1 {name=l208 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1800 0 0 {name=Mpspa l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 1 {name=l209 lab=vdda}
C {lab_pin.sym} 580 1800 0 0 {name=l210 lab=g0}
C {lab_pin.sym} 620 1830 0 1 {name=l211 lab=phis_b}
C {lab_pin.sym} 620 1800 0 1 {name=l212 lab=vdda}
T {drives phis_b} 520 1845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1800 0 0 {name=Mpspb l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l213 lab=vdda}
C {lab_pin.sym} 880 1800 0 0 {name=l214 lab=gd_n}
C {lab_pin.sym} 920 1830 0 1 {name=l215 lab=phis_b}
C {lab_pin.sym} 920 1800 0 1 {name=l216 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=Mpsna l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l217 lab=phis_b}
C {lab_pin.sym} 1180 1800 0 0 {name=l218 lab=g0}
C {lab_pin.sym} 1220 1830 0 1 {name=l219 lab=ps_mid}
C {lab_pin.sym} 1220 1800 0 1 {name=l220 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1800 0 0 {name=Mpsnb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l221 lab=ps_mid}
C {lab_pin.sym} 1480 1800 0 0 {name=l222 lab=gd_n}
C {lab_pin.sym} 1520 1830 0 1 {name=l223 lab=vssa}
C {lab_pin.sym} 1520 1800 0 1 {name=l224 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=Mpcpa l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l233 lab=vdda}
C {lab_pin.sym} -20 2000 0 0 {name=l234 lab=ga}
C {lab_pin.sym} 20 2030 0 1 {name=l235 lab=phic_n}
C {lab_pin.sym} 20 2000 0 1 {name=l236 lab=vdda}
T {no strobe while the integrators are in reset} -80 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2000 0 0 {name=Mpcpb l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l237 lab=vdda}
C {lab_pin.sym} 280 2000 0 0 {name=l238 lab=gc_n}
C {lab_pin.sym} 320 2030 0 1 {name=l239 lab=phic_n}
C {lab_pin.sym} 320 2000 0 1 {name=l240 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2000 0 0 {name=Mpcpc l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=l241 lab=vdda}
C {lab_pin.sym} 580 2000 0 0 {name=l242 lab=rst_b}
C {lab_pin.sym} 620 2030 0 1 {name=l243 lab=phic_n}
C {lab_pin.sym} 620 2000 0 1 {name=l244 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2000 0 0 {name=Mpcna l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1970 0 1 {name=l245 lab=phic_n}
C {lab_pin.sym} 880 2000 0 0 {name=l246 lab=ga}
C {lab_pin.sym} 920 2030 0 1 {name=l247 lab=pc_mid1}
C {lab_pin.sym} 920 2000 0 1 {name=l248 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2000 0 0 {name=Mpcnb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 1 {name=l249 lab=pc_mid1}
C {lab_pin.sym} 1180 2000 0 0 {name=l250 lab=gc_n}
C {lab_pin.sym} 1220 2030 0 1 {name=l251 lab=pc_mid2}
C {lab_pin.sym} 1220 2000 0 1 {name=l252 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2000 0 0 {name=Mpcnc l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 1 {name=l253 lab=pc_mid2}
C {lab_pin.sym} 1480 2000 0 0 {name=l254 lab=rst_b}
C {lab_pin.sym} 1520 2030 0 1 {name=l255 lab=vssa}
C {lab_pin.sym} 1520 2000 0 1 {name=l256 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2000 0 0 {name=Mpcdp l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1970 0 1 {name=l257 lab=vdda}
C {lab_pin.sym} 1780 2000 0 0 {name=l258 lab=phic_n}
C {lab_pin.sym} 1820 2030 0 1 {name=l259 lab=phic}
C {lab_pin.sym} 1820 2000 0 1 {name=l260 lab=vdda}
T {comparator clock driver} 1720 2045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2000 0 0 {name=Mpcdn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 1 {name=l261 lab=phic}
C {lab_pin.sym} 2080 2000 0 0 {name=l262 lab=phic_n}
C {lab_pin.sym} 2120 2030 0 1 {name=l263 lab=vssa}
C {lab_pin.sym} 2120 2000 0 1 {name=l264 lab=vssa}
T {chop window after clk rises, once phi2 is low} -300 2120 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2200 0 0 {name=Mh0pa l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l265 lab=h0_mid}
C {lab_pin.sym} -20 2200 0 0 {name=l266 lab=ckb}
C {lab_pin.sym} 20 2230 0 1 {name=l267 lab=h0}
C {lab_pin.sym} 20 2200 0 1 {name=l268 lab=vdda}
T {starts once phi2 is really low} -80 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2200 0 0 {name=Mh0pb l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=l269 lab=vdda}
C {lab_pin.sym} 280 2200 0 0 {name=l270 lab=phi2}
C {lab_pin.sym} 320 2230 0 1 {name=l271 lab=h0_mid}
C {lab_pin.sym} 320 2200 0 1 {name=l272 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2200 0 0 {name=Mh0na l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2170 0 1 {name=l273 lab=h0}
C {lab_pin.sym} 580 2200 0 0 {name=l274 lab=ckb}
C {lab_pin.sym} 620 2230 0 1 {name=l275 lab=vssa}
C {lab_pin.sym} 620 2200 0 1 {name=l276 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2200 0 0 {name=Mh0nb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2170 0 1 {name=l277 lab=h0}
C {lab_pin.sym} 880 2200 0 0 {name=l278 lab=phi2}
C {lab_pin.sym} 920 2230 0 1 {name=l279 lab=vssa}
C {lab_pin.sym} 920 2200 0 1 {name=l280 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2200 0 0 {name=Mha1p l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 1 {name=l281 lab=vdda}
C {lab_pin.sym} 1180 2200 0 0 {name=l282 lab=h0}
C {lab_pin.sym} 1220 2230 0 1 {name=l283 lab=ha_n}
C {lab_pin.sym} 1220 2200 0 1 {name=l284 lab=vdda}
T {L = 2u: the core gates phi2_run two gates after phi2} 1120 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2200 0 0 {name=Mha1n l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 1 {name=l285 lab=ha_n}
C {lab_pin.sym} 1480 2200 0 0 {name=l286 lab=h0}
C {lab_pin.sym} 1520 2230 0 1 {name=l287 lab=vssa}
C {lab_pin.sym} 1520 2200 0 1 {name=l288 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2200 0 0 {name=Mha2p l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 1 {name=l289 lab=vdda}
C {lab_pin.sym} 1780 2200 0 0 {name=l290 lab=ha_n}
C {lab_pin.sym} 1820 2230 0 1 {name=l291 lab=ha}
C {lab_pin.sym} 1820 2200 0 1 {name=l292 lab=vdda}
T {L = 2u, second stage of the margin} 1720 2245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2200 0 0 {name=Mha2n l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2170 0 1 {name=l293 lab=ha}
C {lab_pin.sym} 2080 2200 0 0 {name=l294 lab=ha_n}
C {lab_pin.sym} 2120 2230 0 1 {name=l295 lab=vssa}
C {lab_pin.sym} 2120 2200 0 1 {name=l296 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=Mhb1p l=3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l297 lab=vdda}
C {lab_pin.sym} -20 2400 0 0 {name=l298 lab=ha}
C {lab_pin.sym} 20 2430 0 1 {name=l299 lab=hb_n}
C {lab_pin.sym} 20 2400 0 1 {name=l300 lab=vdda}
T {L = 3u: window width about 1.8 ns} -80 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2400 0 0 {name=Mhb1n l=3u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2370 0 1 {name=l301 lab=hb_n}
C {lab_pin.sym} 280 2400 0 0 {name=l302 lab=ha}
C {lab_pin.sym} 320 2430 0 1 {name=l303 lab=vssa}
C {lab_pin.sym} 320 2400 0 1 {name=l304 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2400 0 0 {name=Mhb2p l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l305 lab=vdda}
C {lab_pin.sym} 580 2400 0 0 {name=l306 lab=hb_n}
C {lab_pin.sym} 620 2430 0 1 {name=l307 lab=h4}
C {lab_pin.sym} 620 2400 0 1 {name=l308 lab=vdda}
T {phi1e waits for the window to close} 520 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2400 0 0 {name=Mhb2n l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 1 {name=l309 lab=h4}
C {lab_pin.sym} 880 2400 0 0 {name=l310 lab=hb_n}
C {lab_pin.sym} 920 2430 0 1 {name=l311 lab=vssa}
C {lab_pin.sym} 920 2400 0 1 {name=l312 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2400 0 0 {name=Mwpa l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l313 lab=vdda}
C {lab_pin.sym} 1180 2400 0 0 {name=l314 lab=ha}
C {lab_pin.sym} 1220 2430 0 1 {name=l315 lab=win_b}
C {lab_pin.sym} 1220 2400 0 1 {name=l316 lab=vdda}
T {minimum, drives two latch gates} 1120 2445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2400 0 0 {name=Mwpb l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 1 {name=l317 lab=vdda}
C {lab_pin.sym} 1480 2400 0 0 {name=l318 lab=hb_n}
C {lab_pin.sym} 1520 2430 0 1 {name=l319 lab=win_b}
C {lab_pin.sym} 1520 2400 0 1 {name=l320 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2400 0 0 {name=Mwna l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 1 {name=l321 lab=win_b}
C {lab_pin.sym} 1780 2400 0 0 {name=l322 lab=ha}
C {lab_pin.sym} 1820 2430 0 1 {name=l323 lab=w_mid}
C {lab_pin.sym} 1820 2400 0 1 {name=l324 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2400 0 0 {name=Mwnb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2370 0 1 {name=l325 lab=w_mid}
C {lab_pin.sym} 2080 2400 0 0 {name=l326 lab=hb_n}
C {lab_pin.sym} 2120 2430 0 1 {name=l327 lab=vssa}
C {lab_pin.sym} 2120 2400 0 1 {name=l328 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=Mwip l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l329 lab=vdda}
C {lab_pin.sym} -20 2600 0 0 {name=l330 lab=win_b}
C {lab_pin.sym} 20 2630 0 1 {name=l331 lab=win}
C {lab_pin.sym} 20 2600 0 1 {name=l332 lab=vdda}
T {minimum, drives two latch gates} -80 2645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2600 0 0 {name=Mwin l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2570 0 1 {name=l333 lab=win}
C {lab_pin.sym} 280 2600 0 0 {name=l334 lab=win_b}
C {lab_pin.sym} 320 2630 0 1 {name=l335 lab=vssa}
C {lab_pin.sym} 320 2600 0 1 {name=l336 lab=vssa}
T {chop: master open in phi1, slave open in the window} -300 2720 0 0 0.30 0.30 {}
T {chop_in is sent one cycle early. It settles within a few ns of clk rising, while phi1 is low, so the master never samples it in motion.} -300 2720 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2800 0 0 {name=Mcmn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l337 lab=chop_in}
C {lab_pin.sym} -20 2800 0 0 {name=l338 lab=phi1}
C {lab_pin.sym} 20 2830 0 1 {name=l339 lab=chop_m}
C {lab_pin.sym} 20 2800 0 1 {name=l340 lab=vssa}
T {overrides the keeper} -80 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2800 0 0 {name=Mcmp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2770 0 1 {name=l341 lab=chop_m}
C {lab_pin.sym} 280 2800 0 0 {name=l342 lab=phi1_b}
C {lab_pin.sym} 320 2830 0 1 {name=l343 lab=chop_in}
C {lab_pin.sym} 320 2800 0 1 {name=l344 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2800 0 0 {name=Mcmfp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2770 0 1 {name=l345 lab=vdda}
C {lab_pin.sym} 580 2800 0 0 {name=l346 lab=chop_m}
C {lab_pin.sym} 620 2830 0 1 {name=l347 lab=chop_mb}
C {lab_pin.sym} 620 2800 0 1 {name=l348 lab=vdda}
T {minimum, feeds the slave and keeper} 520 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2800 0 0 {name=Mcmfn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2770 0 1 {name=l349 lab=chop_mb}
C {lab_pin.sym} 880 2800 0 0 {name=l350 lab=chop_m}
C {lab_pin.sym} 920 2830 0 1 {name=l351 lab=vssa}
C {lab_pin.sym} 920 2800 0 1 {name=l352 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2800 0 0 {name=Mcmkp l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 1 {name=l353 lab=vdda}
C {lab_pin.sym} 1180 2800 0 0 {name=l354 lab=chop_mb}
C {lab_pin.sym} 1220 2830 0 1 {name=l355 lab=chop_m}
C {lab_pin.sym} 1220 2800 0 1 {name=l356 lab=vdda}
T {weak keeper, L = 4u} 1120 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2800 0 0 {name=Mcmkn l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2770 0 1 {name=l357 lab=chop_m}
C {lab_pin.sym} 1480 2800 0 0 {name=l358 lab=chop_mb}
C {lab_pin.sym} 1520 2830 0 1 {name=l359 lab=vssa}
C {lab_pin.sym} 1520 2800 0 1 {name=l360 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2800 0 0 {name=Mcsn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2770 0 1 {name=l361 lab=chop_mb}
C {lab_pin.sym} 1780 2800 0 0 {name=l362 lab=win}
C {lab_pin.sym} 1820 2830 0 1 {name=l363 lab=chop_s}
C {lab_pin.sym} 1820 2800 0 1 {name=l364 lab=vssa}
T {overrides the keeper} 1720 2845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 2800 0 0 {name=Mcsp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2770 0 1 {name=l365 lab=chop_s}
C {lab_pin.sym} 2080 2800 0 0 {name=l366 lab=win_b}
C {lab_pin.sym} 2120 2830 0 1 {name=l367 lab=chop_mb}
C {lab_pin.sym} 2120 2800 0 1 {name=l368 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3000 0 0 {name=Mcsfp l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 1 {name=l369 lab=vdda}
C {lab_pin.sym} -20 3000 0 0 {name=l370 lab=chop_s}
C {lab_pin.sym} 20 3030 0 1 {name=l371 lab=chop_sb}
C {lab_pin.sym} 20 3000 0 1 {name=l372 lab=vdda}
T {minimum, feeds a driver and keeper} -80 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3000 0 0 {name=Mcsfn l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2970 0 1 {name=l373 lab=chop_sb}
C {lab_pin.sym} 280 3000 0 0 {name=l374 lab=chop_s}
C {lab_pin.sym} 320 3030 0 1 {name=l375 lab=vssa}
C {lab_pin.sym} 320 3000 0 1 {name=l376 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3000 0 0 {name=Mcskp l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2970 0 1 {name=l377 lab=vdda}
C {lab_pin.sym} 580 3000 0 0 {name=l378 lab=chop_sb}
C {lab_pin.sym} 620 3030 0 1 {name=l379 lab=chop_s}
C {lab_pin.sym} 620 3000 0 1 {name=l380 lab=vdda}
T {weak keeper, L = 4u} 520 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3000 0 0 {name=Mcskn l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2970 0 1 {name=l381 lab=chop_s}
C {lab_pin.sym} 880 3000 0 0 {name=l382 lab=chop_sb}
C {lab_pin.sym} 920 3030 0 1 {name=l383 lab=vssa}
C {lab_pin.sym} 920 3000 0 1 {name=l384 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3000 0 0 {name=Mchdp l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 1 {name=l385 lab=vdda}
C {lab_pin.sym} 1180 3000 0 0 {name=l386 lab=chop_s}
C {lab_pin.sym} 1220 3030 0 1 {name=l387 lab=chop}
C {lab_pin.sym} 1220 3000 0 1 {name=l388 lab=vdda}
T {eight chopper gates of load} 1120 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3000 0 0 {name=Mchdn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2970 0 1 {name=l389 lab=chop}
C {lab_pin.sym} 1480 3000 0 0 {name=l390 lab=chop_s}
C {lab_pin.sym} 1520 3030 0 1 {name=l391 lab=vssa}
C {lab_pin.sym} 1520 3000 0 1 {name=l392 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 3000 0 0 {name=Mchbdp l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2970 0 1 {name=l393 lab=vdda}
C {lab_pin.sym} 1780 3000 0 0 {name=l394 lab=chop_sb}
C {lab_pin.sym} 1820 3030 0 1 {name=l395 lab=chop_b}
C {lab_pin.sym} 1820 3000 0 1 {name=l396 lab=vdda}
T {eight chopper gates of load} 1720 3045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3000 0 0 {name=Mchbdn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2970 0 1 {name=l397 lab=chop_b}
C {lab_pin.sym} 2080 3000 0 0 {name=l398 lab=chop_sb}
C {lab_pin.sym} 2120 3030 0 1 {name=l399 lab=vssa}
C {lab_pin.sym} 2120 3000 0 1 {name=l400 lab=vssa}
T {integrator reset: set at once, released in the window} -300 3120 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3200 0 0 {name=Mrln l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l401 lab=rst_in}
C {lab_pin.sym} -20 3200 0 0 {name=l402 lab=win}
C {lab_pin.sym} 20 3230 0 1 {name=l403 lab=rst_l}
C {lab_pin.sym} 20 3200 0 1 {name=l404 lab=vssa}
T {overrides the keeper} -80 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 3200 0 0 {name=Mrlp l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3170 0 1 {name=l405 lab=rst_l}
C {lab_pin.sym} 280 3200 0 0 {name=l406 lab=win_b}
C {lab_pin.sym} 320 3230 0 1 {name=l407 lab=rst_in}
C {lab_pin.sym} 320 3200 0 1 {name=l408 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3200 0 0 {name=Mrlkp l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 1 {name=l417 lab=vdda}
C {lab_pin.sym} 1180 3200 0 0 {name=l418 lab=rst_b}
C {lab_pin.sym} 1220 3230 0 1 {name=l419 lab=rst_l}
C {lab_pin.sym} 1220 3200 0 1 {name=l420 lab=vdda}
T {weak keeper, L = 4u, fed back from rst_b} 1120 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3200 0 0 {name=Mrlkn l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 1 {name=l421 lab=rst_l}
C {lab_pin.sym} 1480 3200 0 0 {name=l422 lab=rst_b}
C {lab_pin.sym} 1520 3230 0 1 {name=l423 lab=vssa}
C {lab_pin.sym} 1520 3200 0 1 {name=l424 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 3200 0 0 {name=Mrbpa l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3170 0 1 {name=l425 lab=rb_mid}
C {lab_pin.sym} 1780 3200 0 0 {name=l426 lab=rst_in}
C {lab_pin.sym} 1820 3230 0 1 {name=l427 lab=rst_b}
C {lab_pin.sym} 1820 3200 0 1 {name=l428 lab=vdda}
T {drives rst_b, about 20 switch gates} 1720 3245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 3200 0 0 {name=Mrbpb l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 3170 0 1 {name=l429 lab=vdda}
C {lab_pin.sym} 2080 3200 0 0 {name=l430 lab=rst_l}
C {lab_pin.sym} 2120 3230 0 1 {name=l431 lab=rb_mid}
C {lab_pin.sym} 2120 3200 0 1 {name=l432 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3400 0 0 {name=Mrbna l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l433 lab=rst_b}
C {lab_pin.sym} -20 3400 0 0 {name=l434 lab=rst_in}
C {lab_pin.sym} 20 3430 0 1 {name=l435 lab=vssa}
C {lab_pin.sym} 20 3400 0 1 {name=l436 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3400 0 0 {name=Mrbnb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3370 0 1 {name=l437 lab=rst_b}
C {lab_pin.sym} 280 3400 0 0 {name=l438 lab=rst_l}
C {lab_pin.sym} 320 3430 0 1 {name=l439 lab=vssa}
C {lab_pin.sym} 320 3400 0 1 {name=l440 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3400 0 0 {name=Mrdp l=0.45u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3370 0 1 {name=l441 lab=vdda}
C {lab_pin.sym} 580 3400 0 0 {name=l442 lab=rst_b}
C {lab_pin.sym} 620 3430 0 1 {name=l443 lab=rst}
C {lab_pin.sym} 620 3400 0 1 {name=l444 lab=vdda}
T {drives rst} 520 3445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3400 0 0 {name=Mrdn l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3370 0 1 {name=l445 lab=rst}
C {lab_pin.sym} 880 3400 0 0 {name=l446 lab=rst_b}
C {lab_pin.sym} 920 3430 0 1 {name=l447 lab=vssa}
C {lab_pin.sym} 920 3400 0 1 {name=l448 lab=vssa}
T {wire loads} -300 3520 0 0 0.30 0.30 {}
C {sg13g2_pr/cap_cpara.sym} 0 3600 0 0 {name=Cw1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 3570 0 0 {name=l449 lab=phi1}
C {lab_pin.sym} 0 3630 0 0 {name=l450 lab=vssa}
T {phase lines, estimated} -80 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 3600 0 0 {name=Cw2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 3570 0 0 {name=l451 lab=phi1_b}
C {lab_pin.sym} 300 3630 0 0 {name=l452 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 3600 0 0 {name=Cw3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 3570 0 0 {name=l453 lab=phi1e}
C {lab_pin.sym} 600 3630 0 0 {name=l454 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 900 3600 0 0 {name=Cw4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 3570 0 0 {name=l455 lab=phi1e_b}
C {lab_pin.sym} 900 3630 0 0 {name=l456 lab=vssa}
T {phi1e_b and phi2e_b stay inside, 2 fF} 820 3645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3600 0 0 {name=Cw5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 3570 0 0 {name=l457 lab=phi2}
C {lab_pin.sym} 1200 3630 0 0 {name=l458 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1500 3600 0 0 {name=Cw6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 3570 0 0 {name=l459 lab=phi2_b}
C {lab_pin.sym} 1500 3630 0 0 {name=l460 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1800 3600 0 0 {name=Cw7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 3570 0 0 {name=l461 lab=phi2e}
C {lab_pin.sym} 1800 3630 0 0 {name=l462 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2100 3600 0 0 {name=Cw8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 3570 0 0 {name=l463 lab=phi2e_b}
C {lab_pin.sym} 2100 3630 0 0 {name=l464 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 3800 0 0 {name=Cw10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 3770 0 0 {name=l467 lab=phis_b}
C {lab_pin.sym} 300 3830 0 0 {name=l468 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 600 3800 0 0 {name=Cw11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 3770 0 0 {name=l469 lab=phiq}
C {lab_pin.sym} 600 3830 0 0 {name=l470 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 3800 0 0 {name=Cw13 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 3770 0 0 {name=l473 lab=phic}
C {lab_pin.sym} 1200 3830 0 0 {name=l474 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1500 3800 0 0 {name=Cw14 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 3770 0 0 {name=l475 lab=chop}
C {lab_pin.sym} 1500 3830 0 0 {name=l476 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1800 3800 0 0 {name=Cw15 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 3770 0 0 {name=l477 lab=chop_b}
C {lab_pin.sym} 1800 3830 0 0 {name=l478 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2100 3800 0 0 {name=Cw16 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2100 3770 0 0 {name=l479 lab=rst}
C {lab_pin.sym} 2100 3830 0 0 {name=l480 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 0 4000 0 0 {name=Cw17 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 3970 0 0 {name=l481 lab=rst_b}
C {lab_pin.sym} 0 4030 0 0 {name=l482 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 4000 0 0 {name=Cw18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 3970 0 0 {name=l483 lab=g0}
C {lab_pin.sym} 300 4030 0 0 {name=l484 lab=vssa}
T {internal nodes} 220 4045 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 4000 0 0 {name=Cw19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 3970 0 0 {name=l485 lab=ga}
C {lab_pin.sym} 600 4030 0 0 {name=l486 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 900 4000 0 0 {name=Cw20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 3970 0 0 {name=l487 lab=gc_n}
C {lab_pin.sym} 900 4030 0 0 {name=l488 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1200 4000 0 0 {name=Cw21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 3970 0 0 {name=l489 lab=h0}
C {lab_pin.sym} 1200 4030 0 0 {name=l490 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1500 4000 0 0 {name=Cw22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 3970 0 0 {name=l491 lab=h4}
C {lab_pin.sym} 1500 4030 0 0 {name=l492 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1800 4000 0 0 {name=Cw23 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 3970 0 0 {name=l493 lab=win}
C {lab_pin.sym} 1800 4030 0 0 {name=l494 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 2100 4000 0 0 {name=Cw24 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 3970 0 0 {name=l495 lab=chop_m}
C {lab_pin.sym} 2100 4030 0 0 {name=l496 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 0 4200 0 0 {name=Cw25 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 4170 0 0 {name=l497 lab=chop_s}
C {lab_pin.sym} 0 4230 0 0 {name=l498 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 300 4200 0 0 {name=Cw26 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 4170 0 0 {name=l499 lab=rst_l}
C {lab_pin.sym} 300 4230 0 0 {name=l500 lab=vssa}
C {iopin.sym} -700 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -700 -280 0 0 {name=p2 lab=vssa}
C {ipin.sym} -700 -260 0 0 {name=p3 lab=clk}
C {ipin.sym} -700 -240 0 0 {name=p4 lab=chop_in}
C {ipin.sym} -700 -220 0 0 {name=p5 lab=rst_in}
C {opin.sym} -700 -200 0 0 {name=p6 lab=phi1}
C {opin.sym} -700 -180 0 0 {name=p7 lab=phi1_b}
C {opin.sym} -700 -160 0 0 {name=p8 lab=phi1e}
C {opin.sym} -700 -120 0 0 {name=p10 lab=phi2}
C {opin.sym} -700 -100 0 0 {name=p11 lab=phi2_b}
C {opin.sym} -700 -80 0 0 {name=p12 lab=phi2e}
C {opin.sym} -700 -20 0 0 {name=p15 lab=phis_b}
C {opin.sym} -700 0 0 0 {name=p16 lab=phic}
C {opin.sym} -700 20 0 0 {name=p17 lab=phiq}
C {opin.sym} -700 60 0 0 {name=p19 lab=chop}
C {opin.sym} -700 80 0 0 {name=p20 lab=chop_b}
C {opin.sym} -700 100 0 0 {name=p21 lab=rst}
C {opin.sym} -700 120 0 0 {name=p22 lab=rst_b}
