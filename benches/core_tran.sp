core_tran
* ============================================================================
* core_tran.sp  clocked core with a front-end and comparator stand-in
* ============================================================================

.include $ROOT/spice/core_sc.spice
.include $ROOT/spice/core.spice

.param tclk=10u tedge=10n rdrive=2k

Vdd vdda 0 {vdd}

* ----------------------------------------------------------------------------
* Bias stand-in
* ----------------------------------------------------------------------------
* Diode-connected units fed from 0.25 uA, and the cascode levels made as in
* ptat_ref (skinny diodes at a quarter of the unit current).
Ibn   vdda vbn  0.25u
xbn   vbn  vbn  0    0    sg13_hv_nmos w=1u l=10u ng=1 m=1
Ibp   vbp  0    0.25u
xbp   vbp  vbp  vdda vdda sg13_hv_pmos w=2u l=20u ng=1 m=1
Ibnc  vdda vbnc 62.5n
xbnc  vbnc vbnc 0    0    sg13_hv_nmos w=1u l=100u ng=1 m=1
Ibpc  vbpc 0    62.5n
xbpc  vbpc vbpc vdda vdda sg13_hv_pmos w=1u l=80u ng=1 m=1

* References through the output resistance of ptat_ref, on its bypass caps
Vcm   vcm_src  0 1.1
Rcm   vcm_src  vcm  100k
xccm  vcm  0 cap_cmim w=50e-6 l=50e-6 m=1
Vocm  vocm_src 0 1.9
Rocm  vocm_src vocm 100k
xcocm vocm 0 cap_cmim w=50e-6 l=50e-6 m=1

* ----------------------------------------------------------------------------
* Clock phases
* ----------------------------------------------------------------------------
* One cycle starts at clk rising. phi1 0.13 to 5.04 us, strobe gap to 5.7 us,
* phi2 5.7 to 10.04 us, chop moves at 10.08 us. The first phi1 is already
* high at 0, so the operating point sees the CMFB sampling pair connected.
.param vh={vdd}
Vp1   p1s   0 pulse({vh} 0 5.04u {tedge} {tedge} 5.08u {tclk})
Vp1b  p1bs  0 pulse(0 {vh} 5.04u {tedge} {tedge} 5.08u {tclk})
Vp1e  p1es  0 pulse({vh} 0 5u {tedge} {tedge} 5.12u {tclk})
Vp2   p2s   0 pulse(0 {vh} 5.7u  {tedge} {tedge} 4.33u {tclk})
Vp2b  p2bs  0 pulse({vh} 0 5.7u  {tedge} {tedge} 4.33u {tclk})
Vp2e  p2es  0 pulse(0 {vh} 5.7u  {tedge} {tedge} 4.29u {tclk})
Vpsb  psbs  0 pulse({vh} 0 5.1u  {tedge} {tedge} 0.49u {tclk})
Vpc   pcs   0 pulse(0 {vh} 5.22u {tedge} {tedge} 0.37u {tclk})

Bpq   pqs   0 v = 'max(v(p1es), v(p2es))'

* Reset for the first cycle, chop + - - + from the second
Vrst  rsts  0 pwl(0 {vh} 10.08u {vh} 10.09u 0)
Vrstb rstbs 0 pwl(0 0 10.08u 0 10.09u {vh})
Vch   chs   0 pulse({vh} 0 20.08u {tedge} {tedge} 19.99u 40u)
Vchb  chbs  0 pulse(0 {vh} 20.08u {tedge} {tedge} 19.99u 40u)

Rp1   p1s   phi1    {rdrive}
Rp1b  p1bs  phi1_b  {rdrive}
Rp1e  p1es  phi1e   {rdrive}
Rp2   p2s   phi2    {rdrive}
Rp2b  p2bs  phi2_b  {rdrive}
Rp2e  p2es  phi2e   {rdrive}
Rpsb  psbs  phis_b  {rdrive}
Rpc   pcs   phic    {rdrive}
Rpq   pqs   phiq    {rdrive}
Rrst  rsts  rst     {rdrive}
Rrstb rstbs rst_b   {rdrive}
Rch   chs   chop    {rdrive}
Rchb  chbs  chop_b  {rdrive}

* ----------------------------------------------------------------------------
* Front-end stand-in
* ----------------------------------------------------------------------------
* VBE is 0.667 V at 5I and 0.625 V at I. A phi2 with bs = 0 swaps the halves,
* with bs = 1 they keep their phi1 levels. 50k stands for rE.
Bsp   sp_src 0 v = '(v(phi2) > vdd/2 && v(bs) < vdd/2) ? 0.625 : 0.667'
Bsn   sn_src 0 v = '(v(phi2) > vdd/2 && v(bs) < vdd/2) ? 0.667 : 0.625'
Rsp   sp_src s_p 50k
Rsn   sn_src s_n 50k
Csp   s_p 0 200f
Csn   s_n 0 200f

* ----------------------------------------------------------------------------
* Comparator stand-in
* ----------------------------------------------------------------------------
* Bench only: the decision is sampled on the strobe and held, then leaves
* through an RC like the SR latch output.
Bdec  dec 0 v = 'v(sum_p) > v(sum_n) ? vdd : 0'
Sdec  dec hold phic 0 strobe
.model strobe sw vt=1.5 vh=0.1 ron=1k roff=1e13
Chold hold 0 100f
Bbs   bs_src  0 v = 'v(hold) > vdd/2 ? vdd : 0'
Bbsb  bsb_src 0 v = 'v(hold) > vdd/2 ? 0 : vdd'
Rbs   bs_src  bs   10k
Rbsb  bsb_src bs_b 10k
Cbs   bs   0 200f
Cbsb  bs_b 0 200f
Csum1 sum_p 0 10f
Csum2 sum_n 0 10f

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xcore vdda 0 vbn vbnc vbp vbpc vcm vocm s_p s_n sum_p sum_n
+     phi1 phi1_b phi1e phi2 phi2_b phi2e phis_b phiq
+     bs bs_b rst rst_b chop chop_b core

* ----------------------------------------------------------------------------
* Operating-point anchor
* ----------------------------------------------------------------------------
* The switched-capacitor CMFB has no DC path, so the operating point fails
* and ngspice's transient fallback leaves the OTA outputs and the CMFB node
* far from their reset state. Bench-only conductances hold the outputs at a
* copy of vocm and the CMFB node at a copy of vbp (the reference charge of
* Cc), and fade out over the first 10 ns.
Eocm  ocm_copy 0 vocm 0 1
Ebp   bp_copy  0 vbp  0 1
Bap   xcore.ota_outp ocm_copy i = '1u * max(0, 1 - time / 10n) * (v(xcore.ota_outp) - v(ocm_copy))'
Ban   xcore.ota_outn ocm_copy i = '1u * max(0, 1 - time / 10n) * (v(xcore.ota_outn) - v(ocm_copy))'
Bac   xcore.xota.cmc bp_copy  i = '1u * max(0, 1 - time / 10n) * (v(xcore.xota.cmc) - v(bp_copy))'

.control
set num_threads=1
save v(bs) v(vocm) v(vcm) v(sum_p) v(sum_n) v(s_p) v(s_n)
+ v(xcore.xsc.y1_p) v(xcore.xsc.y1_n) v(xcore.xsc.y2_p) v(xcore.xsc.y2_n)
+ v(xcore.ota_outp) v(xcore.ota_outn) v(xcore.ota_inp) v(xcore.ota_inn)
+ v(xcore.xsc.vg_p) v(xcore.xsc.vg_n) v(xcore.xota.cmc) v(vbp)
tran 50n 400u

* Bit density over cycles 1 to 39 (the reset-cycle decision is dropped),
* plain and through two cascaded accumulators
let ones = 0
let cycles = 0
let coi = 0
let k = 1
while k < 40
  let tk = k * 10e-6 + 8e-6
  meas tran bit find v(bs) at=$&tk
  if bit > 1.65
    let ones = ones + 1
  end
  let coi = coi + ones
  let cycles = cycles + 1
  let k = k + 1
end
let density = ones / cycles
let density_coi = coi / (cycles * (cycles + 1) / 2)
echo "density = $&density"
echo "density_coi = $&density_coi"

* Peak single-ended excursion at the end of each amplifying phase
let peak = 0
let k = 1
while k < 40
  let t1 = k * 10e-6 + 4.95e-6
  let t2 = k * 10e-6 + 9.95e-6
  meas tran a1 find v(xcore.xsc.y2_p) at=$&t1
  meas tran a2 find v(xcore.xsc.y2_n) at=$&t1
  meas tran a3 find v(xcore.xsc.y1_p) at=$&t2
  meas tran a4 find v(xcore.xsc.y1_n) at=$&t2
  meas tran r1 find v(vocm) at=$&t1
  meas tran r2 find v(vocm) at=$&t2
  let e1 = abs(a1 - r1)
  let e2 = abs(a2 - r1)
  let e3 = abs(a3 - r2)
  let e4 = abs(a4 - r2)
  if e1 > peak
    let peak = e1
  end
  if e2 > peak
    let peak = e2
  end
  if e3 > peak
    let peak = e3
  end
  if e4 > peak
    let peak = e4
  end
  let k = k + 1
end
echo "swing_v = $&peak"

* Peak differential integrator outputs
let x1 = v(xcore.xsc.y1_p) - v(xcore.xsc.y1_n)
let x2 = v(xcore.xsc.y2_p) - v(xcore.xsc.y2_n)
meas tran x1_max max x1 from=10u to=400u
meas tran x1_min min x1 from=10u to=400u
meas tran x2_max max x2 from=10u to=400u
meas tran x2_min min x2 from=10u to=400u
meas tran outp_max max v(xcore.ota_outp) from=10u to=400u
meas tran outp_min min v(xcore.ota_outp) from=10u to=400u
meas tran outn_max max v(xcore.ota_outn) from=10u to=400u
meas tran outn_min min v(xcore.ota_outn) from=10u to=400u
meas tran inp_min min v(xcore.ota_inp) from=10u to=400u
meas tran inn_min min v(xcore.ota_inn) from=10u to=400u
.endc
.end
