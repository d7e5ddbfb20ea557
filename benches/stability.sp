stability
* ============================================================================
* stability.sp  shared-OTA loop gain in both integrator phases
* ============================================================================

.param vac_dm=0 iac_dm=0 vac_cm=0 iac_cm=0

Vdd vdda 0 {vdd}

* ----------------------------------------------------------------------------
* Bias stand-in
* ----------------------------------------------------------------------------
Ibn   vdda vbn  0.25u
xbn   vbn  vbn  0    0    sg13_hv_nmos w=1u l=10u ng=1 m=1
Ibp   vbp  0    0.25u
xbp   vbp  vbp  vdda vdda sg13_hv_pmos w=2u l=20u ng=1 m=1
Ibnc  vdda vbnc 62.5n
xbnc  vbnc vbnc 0    0    sg13_hv_nmos w=1u l=100u ng=1 m=1
Ibpc  vbpc 0    62.5n
xbpc  vbpc vbpc vdda vdda sg13_hv_pmos w=1u l=80u ng=1 m=1

Vcm   vcm_src  0 1.1
Rcm   vcm_src  vcm  100k
xccm  vcm  0 cap_cmim w=50e-6 l=50e-6 m=1
Vocm  vocm_src 0 1.9
Rocm  vocm_src vocm 100k
xcocm vocm 0 cap_cmim w=50e-6 l=50e-6 m=1

* ----------------------------------------------------------------------------
* Static phases
* ----------------------------------------------------------------------------
Vhi   hi_src 0 {vdd}
Rhi   hi_src hi 2k
Rlo   lo 0 2k

* Front end in a phi2 with bs = 0 (halves swapped) and in phi1
Vsa   sa_src 0 0.625
Rsa   sa_src spa 50k
Vna   na_src 0 0.667
Rna   na_src sna 50k
Vsb   sb_src 0 0.667
Rsb   sb_src spb 50k
Vnb   nb_src 0 0.625
Rnb   nb_src snb 50k

* ----------------------------------------------------------------------------
* Core with its OTA outputs brought out
* ----------------------------------------------------------------------------
* A copy of the core's netlist in which the OTA output pins leave as oo_p and
* oo_n, so a probe can sit between the OTA and its switches.
.subckt core_probe vdda vssa vbn vbnc vbp vbpc vcm vocm s_p s_n sum_p sum_n
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b phis phis_b phiq phiq_b
+ bs bs_b rst rst_b chop chop_b oo_p oo_n ota_outp ota_outn
* ----------------------------------------------------------------------------
* Shared OTA and gated phases
* ----------------------------------------------------------------------------
xota   vdda vssa ota_inp ota_inn oo_p oo_n vbn vbnc vbp vbpc vocm
+      phi1 phi1_b phi2 phi2_b rst rst_b ota
xctl   vdda vssa phi1 phi2 bs bs_b rst_b phi1_run phi1_run_b phi2_run phi2_run_b
+      phi2_one phi2_one_b phi2_zero phi2_zero_b core_ctl

* ----------------------------------------------------------------------------
* Capacitor array
* ----------------------------------------------------------------------------
* The passive sum of the negative half is sum_p, because q falls when x rises.
xcap   t1_p s_p bkb_p y1_p t2_p cs2_p y2_p sum_n ff1_p ff2_p
+      t1_n s_n bkb_n y1_n t2_n cs2_n y2_n sum_p ff1_n ff2_n vssa cap_array

* ----------------------------------------------------------------------------
* Chopper
* ----------------------------------------------------------------------------
* Straight: vg_p to inp and vo_p to outn. Crossed: vg_p to inn and vo_p to
* outp. Both keep the integrators in negative feedback.
xci1   vg_p ota_inp chop   chop_b vdda vssa sw_tg
xci2   vg_n ota_inn chop   chop_b vdda vssa sw_tg
xci3   vg_p ota_inn chop_b chop   vdda vssa sw_tg
xci4   vg_n ota_inp chop_b chop   vdda vssa sw_tg
xco1   vo_p ota_outn chop   chop_b vdda vssa sw_tg
xco2   vo_n ota_outp chop   chop_b vdda vssa sw_tg
xco3   vo_p ota_outp chop_b chop   vdda vssa sw_tg
xco4   vo_n ota_outn chop_b chop   vdda vssa sw_tg

* ----------------------------------------------------------------------------
* Bank B bottom plates
* ----------------------------------------------------------------------------
xbp1   bkb_p vssa phi1      phi1_b      vdda vssa sw_tg
xbp2   bkb_p vssa phi2_zero phi2_zero_b vdda vssa sw_tg
xbp3   bkb_p s_n  phi2_one  phi2_one_b  vdda vssa sw_tg
xbn1   bkb_n s_n  phi1      phi1_b      vdda vssa sw_tg
xbn2   bkb_n vssa phi2_one  phi2_one_b  vdda vssa sw_tg
xbn3   bkb_n s_p  phi2_zero phi2_zero_b vdda vssa sw_tg

* ----------------------------------------------------------------------------
* Integrator 1, positive half
* ----------------------------------------------------------------------------
xt1ap  t1_p  vcm  phi1e    phi1e_b    vdda vssa sw_tg
xt1rp  t1_p  vcm  rst      rst_b      vdda vssa sw_tg
xt1vp  t1_p  vg_p phi2e    phi2e_b    vdda vssa sw_tg
xy1vp  y1_p  vo_p phi2_run phi2_run_b vdda vssa sw_tg
xy1rp  y1_p  vocm rst      rst_b      vdda vssa sw_tg

* ----------------------------------------------------------------------------
* Integrator 1, negative half
* ----------------------------------------------------------------------------
xt1an  t1_n  vcm  phi1e    phi1e_b    vdda vssa sw_tg
xt1rn  t1_n  vcm  rst      rst_b      vdda vssa sw_tg
xt1vn  t1_n  vg_n phi2e    phi2e_b    vdda vssa sw_tg
xy1vn  y1_n  vo_n phi2_run phi2_run_b vdda vssa sw_tg
xy1rn  y1_n  vocm rst      rst_b      vdda vssa sw_tg

* ----------------------------------------------------------------------------
* Integrator 2, positive half
* ----------------------------------------------------------------------------
xs2vp  cs2_p vo_p phi2     phi2_b     vdda vssa sw_tg
xs2rp  cs2_p vocm phi1     phi1_b     vdda vssa sw_tg
xt2ap  t2_p  vcm  phi2e    phi2e_b    vdda vssa sw_tg
xt2rp  t2_p  vcm  rst      rst_b      vdda vssa sw_tg
xt2vp  t2_p  vg_p phi1e    phi1e_b    vdda vssa sw_tg
xy2vp  y2_p  vo_p phi1_run phi1_run_b vdda vssa sw_tg
xy2rp  y2_p  vocm rst      rst_b      vdda vssa sw_tg

* ----------------------------------------------------------------------------
* Integrator 2, negative half
* ----------------------------------------------------------------------------
xs2vn  cs2_n vo_n phi2     phi2_b     vdda vssa sw_tg
xs2rn  cs2_n vocm phi1     phi1_b     vdda vssa sw_tg
xt2an  t2_n  vcm  phi2e    phi2e_b    vdda vssa sw_tg
xt2rn  t2_n  vcm  rst      rst_b      vdda vssa sw_tg
xt2vn  t2_n  vg_n phi1e    phi1e_b    vdda vssa sw_tg
xy2vn  y2_n  vo_n phi1_run phi1_run_b vdda vssa sw_tg
xy2rn  y2_n  vocm rst      rst_b      vdda vssa sw_tg

* ----------------------------------------------------------------------------
* Feed-forward and passive sum
* ----------------------------------------------------------------------------
xf1vp  ff1_p vo_p phi2     phi2_b     vdda vssa sw_tg
xf1sp  ff1_p vocm phis     phis_b     vdda vssa sw_tg
xf1rp  ff1_p vocm rst      rst_b      vdda vssa sw_tg
xf2vp  ff2_p vo_p phi1     phi1_b     vdda vssa sw_tg
xf2sp  ff2_p vocm phis     phis_b     vdda vssa sw_tg
xf2rp  ff2_p vocm rst      rst_b      vdda vssa sw_tg
xqap   sum_n vcm  phiq     phiq_b     vdda vssa sw_tg
xqrp   sum_n vcm  rst      rst_b      vdda vssa sw_tg

xf1vn  ff1_n vo_n phi2     phi2_b     vdda vssa sw_tg
xf1sn  ff1_n vocm phis     phis_b     vdda vssa sw_tg
xf1rn  ff1_n vocm rst      rst_b      vdda vssa sw_tg
xf2vn  ff2_n vo_n phi1     phi1_b     vdda vssa sw_tg
xf2sn  ff2_n vocm phis     phis_b     vdda vssa sw_tg
xf2rn  ff2_n vocm rst      rst_b      vdda vssa sw_tg
xqan   sum_p vcm  phiq     phiq_b     vdda vssa sw_tg
xqrn   sum_p vcm  rst      rst_b      vdda vssa sw_tg

* ----------------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------------
xwvgp  vg_p     vssa cparasitic C=8f
xwvgn  vg_n     vssa cparasitic C=8f
xwvop  vo_p     vssa cparasitic C=10f
xwvon  vo_n     vssa cparasitic C=10f
xwip   ota_inp  vssa cparasitic C=3f
xwin   ota_inn  vssa cparasitic C=3f
xwop   ota_outp vssa cparasitic C=3f
xwon   ota_outn vssa cparasitic C=3f
.ends core_probe

* Integrator 1 amplifying (phi2, bs = 0, chop straight)
Vmeasa vdda vdda_a 0
xa    vdda_a 0 vbn vbnc vbp vbpc vcm vocm spa sna suma_p suma_n
+     lo hi lo hi hi lo hi lo lo hi hi lo lo hi lo hi hi lo
+     ooa_p ooa_n oa_p oa_n core_probe
Csa1  suma_p 0 10f
Csa2  suma_n 0 10f

* Integrator 2 amplifying (phi1, chop straight)
Vmeasb vdda vdda_b 0
xb    vdda_b 0 vbn vbnc vbp vbpc vcm vocm spb snb sumb_p sumb_n
+     hi lo hi lo lo hi lo hi lo hi hi lo lo hi lo hi hi lo
+     oob_p oob_n ob_p ob_n core_probe
Csb1  sumb_p 0 10f
Csb2  sumb_n 0 10f

* ----------------------------------------------------------------------------
* Bench-only DC paths
* ----------------------------------------------------------------------------
* The virtual grounds and the held plates have no DC path. 100M ideal
* resistors give them one: across each amplifying Cint through a vocm - vcm
* level shift (the charge that reset leaves on it), from each held plate to
* vocm, and from the CMFB node to the level the switched capacitors settle to.
* Their poles lie below 3 kHz, two decades under the unity-gain frequencies.
Elap  lap xa.t1_p vocm vcm 1
Rlap  xa.y1_p lap 100meg
Elan  lan xa.t1_n vocm vcm 1
Rlan  xa.y1_n lan 100meg
Rhap  xa.y2_p vocm 100meg
Rhan  xa.y2_n vocm 100meg
Rfap  xa.ff2_p vocm 100meg
Rfan  xa.ff2_n vocm 100meg
Ecma  cma 0 vol='0.5*(v(ooa_p)+v(ooa_n)) - v(vocm) + v(vbp)'
Rcma  xa.xota.cmc cma 100meg

Elbp  lbp xb.t2_p vocm vcm 1
Rlbp  xb.y2_p lbp 100meg
Elbn  lbn xb.t2_n vocm vcm 1
Rlbn  xb.y2_n lbn 100meg
Rhbp  xb.y1_p vocm 100meg
Rhbn  xb.y1_n vocm 100meg
Rfbp  xb.ff1_p vocm 100meg
Rfbn  xb.ff1_n vocm 100meg
Ecmb  cmb 0 vol='0.5*(v(oob_p)+v(oob_n)) - v(vocm) + v(vbp)'
Rcmb  xb.xota.cmc cmb 100meg

.nodeset v(xa.ota_inp)=1.1 v(xa.ota_inn)=1.1 v(ooa_p)=1.9 v(ooa_n)=1.9
.nodeset v(xb.ota_inp)=1.1 v(xb.ota_inn)=1.1 v(oob_p)=1.9 v(oob_n)=1.9
.nodeset v(xa.vg_p)=1.1 v(xa.vg_n)=1.1 v(xb.vg_p)=1.1 v(xb.vg_n)=1.1

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------
* Middlebrook double injection. The differential probe sits at the OTA output
* pins, the common-mode probe across the load gate line RG (it shorts RG).
Vzap  oa_p ooa_p dc 0 ac {vac_dm}
Vzan  oa_n ooa_n dc 0 ac {vac_dm} 180
Izap  0 oa_p dc 0 ac {iac_dm}
Izan  0 oa_n dc 0 ac {iac_dm} 180
Vzbp  ob_p oob_p dc 0 ac {vac_dm}
Vzbn  ob_n oob_n dc 0 ac {vac_dm} 180
Izbp  0 ob_p dc 0 ac {iac_dm}
Izbn  0 ob_n dc 0 ac {iac_dm} 180

Vzac  xa.xota.cmg xa.xota.cmc dc 0 ac {vac_cm}
Izac  0 xa.xota.cmg dc 0 ac {iac_cm}
Vzbc  xb.xota.cmg xb.xota.cmc dc 0 ac {vac_cm}
Izbc  0 xb.xota.cmg dc 0 ac {iac_cm}

.control
set num_threads=1

* Operating points
op
let icm_a = 0.5 * (v(xa.ota_inp) + v(xa.ota_inn))
let ocm_a = 0.5 * (v(ooa_p) + v(ooa_n))
let idd_a = 1e6 * i(vmeasa)
let icm_b = 0.5 * (v(xb.ota_inp) + v(xb.ota_inn))
let ocm_b = 0.5 * (v(oob_p) + v(oob_n))
let idd_b = 1e6 * i(vmeasb)
let tail_a = v(xa.xota.tail)
let tail_b = v(xb.xota.tail)
echo "int1_input_cm_v = $&icm_a"
echo "int1_output_cm_v = $&ocm_a"
echo "int1_ota_supply_ua = $&idd_a"
echo "int1_tail_node_v = $&tail_a"
echo "int2_input_cm_v = $&icm_b"
echo "int2_output_cm_v = $&ocm_b"
echo "int2_ota_supply_ua = $&idd_b"
echo "int2_tail_node_v = $&tail_b"

* Differential, voltage then current injection
alterparam vac_dm=1
reset
ac dec 20 10 1g
let gain_a = abs((v(ooa_p) - v(ooa_n)) / (v(xa.ota_inp) - v(xa.ota_inn)))
let gain_b = abs((v(oob_p) - v(oob_n)) / (v(xb.ota_inp) - v(xb.ota_inn)))
meas ac gain_a_lin find gain_a at=10
meas ac gain_b_lin find gain_b at=10
let dva = -(v(ooa_p) - v(ooa_n)) / (v(oa_p) - v(oa_n))
let dvb = -(v(oob_p) - v(oob_n)) / (v(ob_p) - v(ob_n))
alterparam vac_dm=0
alterparam iac_dm=1
reset
ac dec 20 10 1g
let ia = 0.5 * (i(vzap) - i(vzan))
let ib = 0.5 * (i(vzbp) - i(vzbn))
let dia = ia / (1 - ia)
let dib = ib / (1 - ib)
let tva = ac1.dva
let tvb = ac1.dvb
let ta = (tva * dia - 1) / (tva + dia + 2)
let tb = (tvb * dib - 1) / (tvb + dib + 2)

* Common mode, voltage then current injection
alterparam iac_dm=0
alterparam vac_cm=1
reset
ac dec 20 10 1g
let cva = -v(xa.xota.cmc) / v(xa.xota.cmg)
let cvb = -v(xb.xota.cmc) / v(xb.xota.cmg)
alterparam vac_cm=0
alterparam iac_cm=1
reset
ac dec 20 10 1g
let cia = i(vzac) / (1 - i(vzac))
let cib = i(vzbc) / (1 - i(vzbc))
let tcva = ac3.cva
let tcvb = ac3.cvb
let tca = (tcva * cia - 1) / (tcva + cia + 2)
let tcb = (tcvb * cib - 1) / (tcvb + cib + 2)

* Margins
let mag_a = abs(ac2.ta)
let ph_a = 180 / pi * cph(ac2.ta)
let mag_b = abs(ac2.tb)
let ph_b = 180 / pi * cph(ac2.tb)
let mag_ca = abs(tca)
let ph_ca = 180 / pi * cph(tca)
let mag_cb = abs(tcb)
let ph_cb = 180 / pi * cph(tcb)
meas ac ugf_a when mag_a=1 fall=1
meas ac phu_a find ph_a when mag_a=1 fall=1
meas ac ugf_b when mag_b=1 fall=1
meas ac phu_b find ph_b when mag_b=1 fall=1
meas ac ugf_ca when mag_ca=1 fall=1
meas ac phu_ca find ph_ca when mag_ca=1 fall=1
meas ac ugf_cb when mag_cb=1 fall=1
meas ac phu_cb find ph_cb when mag_cb=1 fall=1
let pm_a = 180 + phu_a
let pm_b = 180 + phu_b
let pmc_a = 180 + phu_ca
let pmc_b = 180 + phu_cb
let dca = db(ac1.gain_a_lin)
let dcb = db(ac1.gain_b_lin)
echo "phase_margin_deg = $&pm_a"
echo "phase_margin_deg = $&pm_b"
echo "cm_phase_margin_deg = $&pmc_a"
echo "cm_phase_margin_deg = $&pmc_b"
echo "ota_dc_gain_db = $&dca"
echo "ota_dc_gain_db = $&dcb"
echo "int1_unity_gain_hz = $&ugf_a"
echo "int2_unity_gain_hz = $&ugf_b"
echo "int1_cm_unity_gain_hz = $&ugf_ca"
echo "int2_cm_unity_gain_hz = $&ugf_cb"
.endc
.end
