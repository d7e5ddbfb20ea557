v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {core_ctl.sch  gated phases for bank B and reset} -400 -700 0 0 0.4 0.4 {}
T {phi2_one} -300 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MPphi2_onea l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l1 lab=phi2_one_b}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=phi2}
C {lab_pin.sym} 20 70 0 0 {name=l3 lab=vdda}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 100 0 0 {name=MPphi2_oneb l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 130 0 0 {name=l5 lab=phi2_one_b}
C {lab_pin.sym} 240 100 0 0 {name=l6 lab=bs}
C {lab_pin.sym} 280 70 0 0 {name=l7 lab=vdda}
C {lab_pin.sym} 280 100 0 0 {name=l8 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 100 0 0 {name=MNphi2_onea l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 0 {name=l9 lab=phi2_one_b}
C {lab_pin.sym} 500 100 0 0 {name=l10 lab=phi2}
C {lab_pin.sym} 540 130 0 0 {name=l11 lab=mphi2_one}
C {lab_pin.sym} 540 100 0 0 {name=l12 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 100 0 0 {name=MNphi2_oneb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 70 0 0 {name=l13 lab=mphi2_one}
C {lab_pin.sym} 760 100 0 0 {name=l14 lab=bs}
C {lab_pin.sym} 800 130 0 0 {name=l15 lab=vssa}
C {lab_pin.sym} 800 100 0 0 {name=l16 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 100 0 0 {name=MPiphi2_one l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 130 0 0 {name=l17 lab=phi2_one}
C {lab_pin.sym} 1020 100 0 0 {name=l18 lab=phi2_one_b}
C {lab_pin.sym} 1060 70 0 0 {name=l19 lab=vdda}
C {lab_pin.sym} 1060 100 0 0 {name=l20 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=MNiphi2_one l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l21 lab=phi2_one}
C {lab_pin.sym} 1280 100 0 0 {name=l22 lab=phi2_one_b}
C {lab_pin.sym} 1320 130 0 0 {name=l23 lab=vssa}
C {lab_pin.sym} 1320 100 0 0 {name=l24 lab=vssa}
T {phi2_zero} -300 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 420 0 0 {name=MPphi2_zeroa l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l25 lab=phi2_zero_b}
C {lab_pin.sym} -20 420 0 0 {name=l26 lab=phi2}
C {lab_pin.sym} 20 390 0 0 {name=l27 lab=vdda}
C {lab_pin.sym} 20 420 0 0 {name=l28 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 420 0 0 {name=MPphi2_zerob l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 0 {name=l29 lab=phi2_zero_b}
C {lab_pin.sym} 240 420 0 0 {name=l30 lab=bs_b}
C {lab_pin.sym} 280 390 0 0 {name=l31 lab=vdda}
C {lab_pin.sym} 280 420 0 0 {name=l32 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 420 0 0 {name=MNphi2_zeroa l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 390 0 0 {name=l33 lab=phi2_zero_b}
C {lab_pin.sym} 500 420 0 0 {name=l34 lab=phi2}
C {lab_pin.sym} 540 450 0 0 {name=l35 lab=mphi2_zero}
C {lab_pin.sym} 540 420 0 0 {name=l36 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 420 0 0 {name=MNphi2_zerob l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 390 0 0 {name=l37 lab=mphi2_zero}
C {lab_pin.sym} 760 420 0 0 {name=l38 lab=bs_b}
C {lab_pin.sym} 800 450 0 0 {name=l39 lab=vssa}
C {lab_pin.sym} 800 420 0 0 {name=l40 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 420 0 0 {name=MPiphi2_zero l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 0 {name=l41 lab=phi2_zero}
C {lab_pin.sym} 1020 420 0 0 {name=l42 lab=phi2_zero_b}
C {lab_pin.sym} 1060 390 0 0 {name=l43 lab=vdda}
C {lab_pin.sym} 1060 420 0 0 {name=l44 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 420 0 0 {name=MNiphi2_zero l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 390 0 0 {name=l45 lab=phi2_zero}
C {lab_pin.sym} 1280 420 0 0 {name=l46 lab=phi2_zero_b}
C {lab_pin.sym} 1320 450 0 0 {name=l47 lab=vssa}
C {lab_pin.sym} 1320 420 0 0 {name=l48 lab=vssa}
T {phi1_run} -300 660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 740 0 0 {name=MPphi1_runa l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l49 lab=phi1_run_b}
C {lab_pin.sym} -20 740 0 0 {name=l50 lab=phi1}
C {lab_pin.sym} 20 710 0 0 {name=l51 lab=vdda}
C {lab_pin.sym} 20 740 0 0 {name=l52 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 740 0 0 {name=MPphi1_runb l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 770 0 0 {name=l53 lab=phi1_run_b}
C {lab_pin.sym} 240 740 0 0 {name=l54 lab=rst_b}
C {lab_pin.sym} 280 710 0 0 {name=l55 lab=vdda}
C {lab_pin.sym} 280 740 0 0 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 740 0 0 {name=MNphi1_runa l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 710 0 0 {name=l57 lab=phi1_run_b}
C {lab_pin.sym} 500 740 0 0 {name=l58 lab=phi1}
C {lab_pin.sym} 540 770 0 0 {name=l59 lab=mphi1_run}
C {lab_pin.sym} 540 740 0 0 {name=l60 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 740 0 0 {name=MNphi1_runb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 710 0 0 {name=l61 lab=mphi1_run}
C {lab_pin.sym} 760 740 0 0 {name=l62 lab=rst_b}
C {lab_pin.sym} 800 770 0 0 {name=l63 lab=vssa}
C {lab_pin.sym} 800 740 0 0 {name=l64 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 740 0 0 {name=MPiphi1_run l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 770 0 0 {name=l65 lab=phi1_run}
C {lab_pin.sym} 1020 740 0 0 {name=l66 lab=phi1_run_b}
C {lab_pin.sym} 1060 710 0 0 {name=l67 lab=vdda}
C {lab_pin.sym} 1060 740 0 0 {name=l68 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 740 0 0 {name=MNiphi1_run l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 710 0 0 {name=l69 lab=phi1_run}
C {lab_pin.sym} 1280 740 0 0 {name=l70 lab=phi1_run_b}
C {lab_pin.sym} 1320 770 0 0 {name=l71 lab=vssa}
C {lab_pin.sym} 1320 740 0 0 {name=l72 lab=vssa}
T {phi2_run} -300 980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1060 0 0 {name=MPphi2_runa l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l73 lab=phi2_run_b}
C {lab_pin.sym} -20 1060 0 0 {name=l74 lab=phi2}
C {lab_pin.sym} 20 1030 0 0 {name=l75 lab=vdda}
C {lab_pin.sym} 20 1060 0 0 {name=l76 lab=vdda}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1060 0 0 {name=MPphi2_runb l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1090 0 0 {name=l77 lab=phi2_run_b}
C {lab_pin.sym} 240 1060 0 0 {name=l78 lab=rst_b}
C {lab_pin.sym} 280 1030 0 0 {name=l79 lab=vdda}
C {lab_pin.sym} 280 1060 0 0 {name=l80 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1060 0 0 {name=MNphi2_runa l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1030 0 0 {name=l81 lab=phi2_run_b}
C {lab_pin.sym} 500 1060 0 0 {name=l82 lab=phi2}
C {lab_pin.sym} 540 1090 0 0 {name=l83 lab=mphi2_run}
C {lab_pin.sym} 540 1060 0 0 {name=l84 lab=vssa}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1060 0 0 {name=MNphi2_runb l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1030 0 0 {name=l85 lab=mphi2_run}
C {lab_pin.sym} 760 1060 0 0 {name=l86 lab=rst_b}
C {lab_pin.sym} 800 1090 0 0 {name=l87 lab=vssa}
C {lab_pin.sym} 800 1060 0 0 {name=l88 lab=vssa}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1060 0 0 {name=MPiphi2_run l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1090 0 0 {name=l89 lab=phi2_run}
C {lab_pin.sym} 1020 1060 0 0 {name=l90 lab=phi2_run_b}
C {lab_pin.sym} 1060 1030 0 0 {name=l91 lab=vdda}
C {lab_pin.sym} 1060 1060 0 0 {name=l92 lab=vdda}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1060 0 0 {name=MNiphi2_run l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1030 0 0 {name=l93 lab=phi2_run}
C {lab_pin.sym} 1280 1060 0 0 {name=l94 lab=phi2_run_b}
C {lab_pin.sym} 1320 1090 0 0 {name=l95 lab=vssa}
C {lab_pin.sym} 1320 1060 0 0 {name=l96 lab=vssa}
T {each output drives about six switch gates, so minimum devices give edges near 2 ns} -300 1280 0 0 0.2 0.2 {}
T {wire loads} -300 1330 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1410 0 0 {name=CP1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1380 0 0 {name=l97 lab=phi2_one}
C {lab_pin.sym} 0 1440 0 0 {name=l98 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 260 1410 0 0 {name=CP2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 260 1380 0 0 {name=l99 lab=phi2_one_b}
C {lab_pin.sym} 260 1440 0 0 {name=l100 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 520 1410 0 0 {name=CP3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 1380 0 0 {name=l101 lab=phi2_zero}
C {lab_pin.sym} 520 1440 0 0 {name=l102 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 780 1410 0 0 {name=CP4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 780 1380 0 0 {name=l103 lab=phi2_zero_b}
C {lab_pin.sym} 780 1440 0 0 {name=l104 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1040 1410 0 0 {name=CP5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 1380 0 0 {name=l105 lab=phi1_run}
C {lab_pin.sym} 1040 1440 0 0 {name=l106 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1300 1410 0 0 {name=CP6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 1380 0 0 {name=l107 lab=phi1_run_b}
C {lab_pin.sym} 1300 1440 0 0 {name=l108 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 0 1630 0 0 {name=CP7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1600 0 0 {name=l109 lab=phi2_run}
C {lab_pin.sym} 0 1660 0 0 {name=l110 lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 260 1630 0 0 {name=CP8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 260 1600 0 0 {name=l111 lab=phi2_run_b}
C {lab_pin.sym} 260 1660 0 0 {name=l112 lab=vssa}
C {iopin.sym} -700 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -700 -580 0 0 {name=p2 lab=vssa}
C {ipin.sym} -700 -560 0 0 {name=p3 lab=phi1}
C {ipin.sym} -700 -540 0 0 {name=p4 lab=phi2}
C {ipin.sym} -700 -520 0 0 {name=p5 lab=bs}
C {ipin.sym} -700 -500 0 0 {name=p6 lab=bs_b}
C {ipin.sym} -700 -480 0 0 {name=p7 lab=rst_b}
C {opin.sym} -700 -460 0 0 {name=p8 lab=phi1_run}
C {opin.sym} -700 -440 0 0 {name=p9 lab=phi1_run_b}
C {opin.sym} -700 -420 0 0 {name=p10 lab=phi2_run}
C {opin.sym} -700 -400 0 0 {name=p11 lab=phi2_run_b}
C {opin.sym} -700 -380 0 0 {name=p12 lab=phi2_one}
C {opin.sym} -700 -360 0 0 {name=p13 lab=phi2_one_b}
C {opin.sym} -700 -340 0 0 {name=p14 lab=phi2_zero}
C {opin.sym} -700 -320 0 0 {name=p15 lab=phi2_zero_b}
