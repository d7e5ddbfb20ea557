stability
* ============================================================================
* stability.sp  shared-OTA loop gain in both integrator phases
* ============================================================================

.include $ROOT/spice/core_sc.spice
.include $ROOT/spice/core.spice

.param vac_dm=0 iac_dm=0 vac_cm=0 iac_cm=0

Vdd vdda 0 {vdd}

* ----------------------------------------------------------------------------
* References, one for each configuration
* ----------------------------------------------------------------------------
xrefa vdda 0 vbpa vbpca vbna vbnca vcma vocma ptat_ref
xrefb vdda 0 vbpb vbpcb vbnb vbncb vcmb vocmb ptat_ref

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
* Integrator 1 amplifying (phi2, bs = 0, chop straight)
* ----------------------------------------------------------------------------
Vmeasa vdda vdda_a 0
xca   vdda 0 lo hi lo hi hi runa1 runa1_b runa2 runa2_b onea onea_b zeroa zeroa_b
+     core_ctl
xsa   vdda 0 vcma vocma spa sna suma_p suma_n
+     lo hi lo hi lo hi hi hi lo hi hi lo
+     runa1 runa1_b runa2 runa2_b onea zeroa
+     ina_p ina_n oa_p oa_n core_sc
xoa   vdda_a 0 ina_p ina_n ooa_p ooa_n vbna vbnca vbpa vbpca vocma
+     lo hi hi lo lo hi ota
Csa1  suma_p 0 10f
Csa2  suma_n 0 10f

* ----------------------------------------------------------------------------
* Integrator 2 amplifying (phi1, chop straight)
* ----------------------------------------------------------------------------
Vmeasb vdda vdda_b 0
xcb   vdda 0 hi lo lo hi hi runb1 runb1_b runb2 runb2_b oneb oneb_b zerob zerob_b
+     core_ctl
xsb   vdda 0 vcmb vocmb spb snb sumb_p sumb_n
+     hi lo hi lo hi lo hi hi lo hi hi lo
+     runb1 runb1_b runb2 runb2_b oneb zerob
+     inb_p inb_n ob_p ob_n core_sc
xob   vdda_b 0 inb_p inb_n oob_p oob_n vbnb vbncb vbpb vbpcb vocmb
+     hi lo lo hi lo hi ota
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
Elap  lap xsa.t1_p vocma vcma 1
Rlap  xsa.y1_p lap 100meg
Elan  lan xsa.t1_n vocma vcma 1
Rlan  xsa.y1_n lan 100meg
Rhap  xsa.y2_p vocma 100meg
Rhan  xsa.y2_n vocma 100meg
Rfap  xsa.ff2_p vocma 100meg
Rfan  xsa.ff2_n vocma 100meg
Ecma  cma 0 vol='0.5*(v(ooa_p)+v(ooa_n)) - v(vocma) + v(vbpa)'
Rcma  xoa.cmc cma 100meg

Elbp  lbp xsb.t2_p vocmb vcmb 1
Rlbp  xsb.y2_p lbp 100meg
Elbn  lbn xsb.t2_n vocmb vcmb 1
Rlbn  xsb.y2_n lbn 100meg
Rhbp  xsb.y1_p vocmb 100meg
Rhbn  xsb.y1_n vocmb 100meg
Rfbp  xsb.ff1_p vocmb 100meg
Rfbn  xsb.ff1_n vocmb 100meg
Ecmb  cmb 0 vol='0.5*(v(oob_p)+v(oob_n)) - v(vocmb) + v(vbpb)'
Rcmb  xob.cmc cmb 100meg

.nodeset v(ina_p)=1.1 v(ina_n)=1.1 v(ooa_p)=1.9 v(ooa_n)=1.9
.nodeset v(inb_p)=1.1 v(inb_n)=1.1 v(oob_p)=1.9 v(oob_n)=1.9
.nodeset v(xsa.vg_p)=1.1 v(xsa.vg_n)=1.1 v(xsb.vg_p)=1.1 v(xsb.vg_n)=1.1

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

Vzac  xoa.cmg xoa.cmc dc 0 ac {vac_cm}
Izac  0 xoa.cmg dc 0 ac {iac_cm}
Vzbc  xob.cmg xob.cmc dc 0 ac {vac_cm}
Izbc  0 xob.cmg dc 0 ac {iac_cm}

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating points
* ----------------------------------------------------------------------------
op
set name = int1
foreach side a b
  let icm  = 0.5 * (v(in{$side}_p) + v(in{$side}_n))
  let ocm  = 0.5 * (v(oo{$side}_p) + v(oo{$side}_n))
  let idd  = 1e6 * i(vmeas{$side})
  let tail = v(xo{$side}.tail)
  let cmc  = v(xo{$side}.cmc)
  let dn   = v(xo{$side}.dn1)
  let dp   = v(xo{$side}.dp1)
  let vnc  = v(xo{$side}.vnc)
  let vpc  = v(xo{$side}.vpc)
  let nbn  = v(xo{$side}.nbn)
  let nbp  = v(xo{$side}.nbp)
  let vcm  = v(vcm{$side})
  let vocm = v(vocm{$side})
  let vbp  = v(vbp{$side})
  let vbn  = v(vbn{$side})
  let vbpc = v(vbpc{$side})
  let vbnc = v(vbnc{$side})
  let offset = 1e3 * (v(oo{$side}_p) - v(oo{$side}_n))
  echo "{$name}_input_cm_v = $&icm"
  echo "{$name}_output_cm_v = $&ocm"
  echo "{$name}_ota_supply_ua = $&idd"
  echo "{$name}_tail_node_v = $&tail"
  echo "{$name}_cmfb_node_v = $&cmc"
  echo "{$name}_ncascode_source_v = $&dn"
  echo "{$name}_pcascode_source_v = $&dp"
  echo "{$name}_ncascode_gate_v = $&vnc"
  echo "{$name}_pcascode_gate_v = $&vpc"
  echo "{$name}_mb3_drain_v = $&nbn"
  echo "{$name}_mb1_drain_v = $&nbp"
  echo "{$name}_vcm_v = $&vcm"
  echo "{$name}_vocm_v = $&vocm"
  echo "{$name}_vbp_v = $&vbp"
  echo "{$name}_vbn_v = $&vbn"
  echo "{$name}_vbpc_v = $&vbpc"
  echo "{$name}_vbnc_v = $&vbnc"

  * Held at unity DC feedback by the bench resistors, so the OTA's input
  * offset appears at its outputs
  echo "{$name}_output_offset_mv = $&offset"
  set name = int2
end

* Operating point of every OSDI device for the saturation margins, which
* scripts/margins.tcl finds by terminal nets because the extraction
* renumbers the OTA devices
set width=400
show n : vds vdss

* ----------------------------------------------------------------------------
* Differential loop, voltage then current injection
* ----------------------------------------------------------------------------
alterparam vac_dm=1
reset
ac dec 20 10 1g
let gain_a = abs((v(ooa_p) - v(ooa_n)) / (v(ina_p) - v(ina_n)))
let gain_b = abs((v(oob_p) - v(oob_n)) / (v(inb_p) - v(inb_n)))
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

* ----------------------------------------------------------------------------
* Common-mode loop, voltage then current injection
* ----------------------------------------------------------------------------
alterparam iac_dm=0
alterparam vac_cm=1
reset
ac dec 20 10 1g
let cva = -v(xoa.cmc) / v(xoa.cmg)
let cvb = -v(xob.cmc) / v(xob.cmg)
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

* ----------------------------------------------------------------------------
* Margins
* ----------------------------------------------------------------------------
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
