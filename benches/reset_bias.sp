reset_bias
* ============================================================================
* reset_bias.sp  vcm and vocm with the core held in reset
* ============================================================================

.include $ROOT/spice/core_sc.spice
.include $ROOT/spice/core.spice

.param tclk=10u tedge=10n rdrive=2k vh={vdd}
.param cycles=12
.csparam tclk={tclk}
.csparam cycles={cycles}

Vdd vdda 0 {vdd}

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
xref vdda 0 vbp vbpc vbn vbnc vcm vocm ptat_ref

* ----------------------------------------------------------------------------
* Clock phases, reset held
* ----------------------------------------------------------------------------
* Same phase timing as the core_tran bench, phi1 high from 0. The logic
* clears chop in reset and the comparator's latch is preset, so both stay
* static.
Vp1   p1s   0 pulse({vh} 0 5.04u {tedge} {tedge} 5.08u {tclk})
Vp1b  p1bs  0 pulse(0 {vh} 5.04u {tedge} {tedge} 5.08u {tclk})
Vp1e  p1es  0 pulse({vh} 0 5u {tedge} {tedge} 5.12u {tclk})
Vp2   p2s   0 pulse(0 {vh} 5.7u  {tedge} {tedge} 4.33u {tclk})
Vp2b  p2bs  0 pulse({vh} 0 5.7u  {tedge} {tedge} 4.33u {tclk})
Vp2e  p2es  0 pulse(0 {vh} 5.7u  {tedge} {tedge} 4.29u {tclk})
Vpsb  psbs  0 pulse({vh} 0 5.1u  {tedge} {tedge} 0.49u {tclk})
Vhi   his   0 {vh}

Bpq   pqs   0 v = 'max(v(p1es), v(p2es))'

Rp1   p1s   phi1    {rdrive}
Rp1b  p1bs  phi1_b  {rdrive}
Rp1e  p1es  phi1e   {rdrive}
Rp2   p2s   phi2    {rdrive}
Rp2b  p2bs  phi2_b  {rdrive}
Rp2e  p2es  phi2e   {rdrive}
Rpsb  psbs  phis_b  {rdrive}
Rpq   pqs   phiq    {rdrive}
Rrst  his   rst     {rdrive}
Rrstb rst_b 0       {rdrive}
Rch   chop  0       {rdrive}
Rchb  his   chop_b  {rdrive}
Rbs   bs    0       10k
Rbsb  his   bs_b    10k

* ----------------------------------------------------------------------------
* Front-end stand-in
* ----------------------------------------------------------------------------
* VBE is 0.667 V at 5I and 0.625 V at I, and with bs = 0 the halves swap in
* phi2. 50k stands for rE.
Bsp   sp_src 0 v = 'v(phi2) > vdd/2 ? 0.625 : 0.667'
Bsn   sn_src 0 v = 'v(phi2) > vdd/2 ? 0.667 : 0.625'
Rsp   sp_src s_p 50k
Rsn   sn_src s_n 50k
Csp   s_p 0 200f
Csn   s_n 0 200f

* Comparator inputs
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
save v(vcm) v(vocm) v(xcore.ota_outp) v(xcore.ota_outn)
let tstop = cycles * tclk
tran 20n $&tstop

* Averages over the last cycle, and the drift from five cycles before
let t2 = tstop
let t1 = tstop - tclk
let t0 = tstop - 6 * tclk
let tb = tstop - 5 * tclk
meas tran vcm_last  avg v(vcm)  from=$&t1 to=$&t2
meas tran vocm_last avg v(vocm) from=$&t1 to=$&t2
meas tran vcm_early  avg v(vcm)  from=$&t0 to=$&tb
meas tran vocm_early avg v(vocm) from=$&t0 to=$&tb
let out_cm = 0.5 * (v(xcore.ota_outp) + v(xcore.ota_outn))
let out_dm = v(xcore.ota_outp) - v(xcore.ota_outn)
meas tran out_cm_last avg out_cm from=$&t1 to=$&t2
meas tran out_dm_last avg out_dm from=$&t1 to=$&t2
let vcm_drift  = 1e3 * (vcm_last - vcm_early)
let vocm_drift = 1e3 * (vocm_last - vocm_early)
let out_dm_mv  = 1e3 * out_dm_last
echo "vcm_v = $&vcm_last"
echo "vocm_v = $&vocm_last"
echo "vcm_drift_mv = $&vcm_drift"
echo "vocm_drift_mv = $&vocm_drift"
echo "ota_out_cm_v = $&out_cm_last"
echo "ota_out_dm_mv = $&out_dm_mv"
.endc
.end
