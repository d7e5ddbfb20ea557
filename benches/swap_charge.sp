swap_charge
* ============================================================================
* swap_charge.sp  charge error of the front-end current swap
* ============================================================================

.param edge = 2n

* ----------------------------------------------------------------------------
* Supplies and test pins
* ----------------------------------------------------------------------------
Vdd   vdda  0  {vdd}
Vtp   vtp   0  0.595
Vtn   vtn   0  0.545

* ----------------------------------------------------------------------------
* Phases through 2 k
* ----------------------------------------------------------------------------
* clk rises at 0 and falls at 5 us. After the rising edge phi2e opens at
* 3 ns, phi2 at 6 ns, phi1e closes at 10 ns and phi1 at 12 ns. After the
* falling edge phi1e opens at 3 ns, phi1 at 6 ns, the decision changes at
* 18 ns, phi2e closes at 26 ns and phi2 at 28 ns. Times are edge starts,
* and the run starts in phi1.
Vphi1e    phi1e_src    0  PULSE({vdd} 0 5003n {edge} {edge} {5007n - edge} 10u)
Vphi1e_b  phi1e_b_src  0  PULSE(0 {vdd} 5003n {edge} {edge} {5007n - edge} 10u)
Vphi1     phi1_src     0  PULSE({vdd} 0 5006n {edge} {edge} {5006n - edge} 10u)
Vphi1_b   phi1_b_src   0  PULSE(0 {vdd} 5006n {edge} {edge} {5006n - edge} 10u)
Vphi2e    phi2e_src    0  PULSE(0 {vdd} 5026n {edge} {edge} {4977n - edge} 10u)
Vphi2e_b  phi2e_b_src  0  PULSE({vdd} 0 5026n {edge} {edge} {4977n - edge} 10u)
Vphi2     phi2_src     0  PULSE(0 {vdd} 5028n {edge} {edge} {4978n - edge} 10u)
Vphi2_b   phi2_b_src   0  PULSE({vdd} 0 5028n {edge} {edge} {4978n - edge} 10u)
Rphi1e    phi1e_src    phi1e    2k
Rphi1e_b  phi1e_b_src  phi1e_b  2k
Rphi1     phi1_src     phi1     2k
Rphi1_b   phi1_b_src   phi1_b   2k
Rphi2e    phi2e_src    phi2e    2k
Rphi2e_b  phi2e_b_src  phi2e_b  2k
Rphi2     phi2_src     phi2     2k
Rphi2_b   phi2_b_src   phi2_b   2k

* The front end of the second loop is cleared when phi2 starts to fall
* instead of by phi1, which is the swap timing before the swap latch. The
* third loop is the reference, cleared 1 us into phi1 when no switch moves.
Vclear  clear_src  0  PULSE({vdd} 0 5015n {edge} {edge} {4991n - edge} 10u)
Rclear  clear_src  clear  2k
Vlate   late_src   0  PULSE(0 {vdd} 1012n {edge} {edge} {4003n - edge} 10u)
Rlate   late_src   late   2k

* Integrator reset in the first phi1, as rst_int does before a conversion
Vrst    rst_src    0  PWL(0 {vdd} 4u {vdd} 4.002u 0)
Vrst_b  rst_b_src  0  PWL(0 0 4u 0 4.002u {vdd})
Rrst    rst_src    rst    2k
Rrst_b  rst_b_src  rst_b  2k

* Decision per cycle 1 1 0 1 0 0 1 0 1 1, from the strobe 18 ns after the
* falling edge
Vbs    bs_src    0  PWL(0 {vdd} 25.018u {vdd} 25.019u 0 35.018u 0 35.019u {vdd}
+                       45.018u {vdd} 45.019u 0 65.018u 0 65.019u {vdd}
+                       75.018u {vdd} 75.019u 0 85.018u 0 85.019u {vdd})
Bbs_b  bs_b_src  0  V = {vdd} - v(bs_src)
Rbs    bs_src    bs    2k
Rbs_b  bs_b_src  bs_b  2k

* ----------------------------------------------------------------------------
* Front end and integrator 1 of one loop
* ----------------------------------------------------------------------------
* The OTA is a bench transconductor, 20 uS into 200 fF with a gain of 1e4,
* in unity feedback while phi1 is high.
.subckt swap_loop vdda vtp vtn clear phi1 phi1_b phi1e phi1e_b phi2 phi2_b
+ phi2e phi2e_b bs bs_b rst rst_b
xref   vdda 0 vbp vbpc vbn vbnc vcm vocm  ptat_ref
xfe    vdda 0 vbp vbpc clear phi2 bs_b vbe_p vbe_n swap swap_b  frontend
xmux   vdda 0 vbe_p vbe_n vtp vtn vdda swap swap_b s_p s_n  testmux
xctl   vdda 0 phi1 phi2 bs bs_b vdda phi1_run phi1_run_b phi2_run phi2_run_b
+      phi2_one phi2_one_b phi2_zero phi2_zero_b  core_ctl
xcap   t1_p s_p bkb_p y1_p vcm vocm vocm vcm vocm vocm
+      t1_n s_n bkb_n y1_n vcm vocm vocm vcm vocm vocm 0  cap_array

* Plate and wire loads of the array, as the core had them before layout
xwt1p  t1_p   0  cparasitic C=10f
xwbap  s_p    0  cparasitic C=20f
xwbbp  bkb_p  0  cparasitic C=3f
xwy1p  y1_p   0  cparasitic C=8f
xwt1n  t1_n   0  cparasitic C=10f
xwban  s_n    0  cparasitic C=20f
xwbbn  bkb_n  0  cparasitic C=3f
xwy1n  y1_n   0  cparasitic C=8f
xwvcm  vcm    0  cparasitic C=20f
xwvocm vocm   0  cparasitic C=42f

xbp1   bkb_p 0    phi1      phi1_b      vdda 0  sw_tg
xbp2   bkb_p 0    phi2_zero phi2_zero_b vdda 0  sw_tg
xbp3   bkb_p s_n  phi2_one  phi2_one_b  vdda 0  sw_tg
xbn1   bkb_n s_n  phi1      phi1_b      vdda 0  sw_tg
xbn2   bkb_n 0    phi2_one  phi2_one_b  vdda 0  sw_tg
xbn3   bkb_n s_p  phi2_zero phi2_zero_b vdda 0  sw_tg

xt1ap  t1_p  vcm   phi1e    phi1e_b    vdda 0  sw_tg
xt1rp  t1_p  vcm   rst      rst_b      vdda 0  sw_tg
xy1rp  y1_p  vocm  rst      rst_b      vdda 0  sw_tg
xt1vp  t1_p  vg_p  phi2e    phi2e_b    vdda 0  sw_tg
xy1vp  y1_p  vo_p  phi2_run phi2_run_b vdda 0  sw_tg
xfbp   vg_p  vo_p  phi1     phi1_b     vdda 0  sw_tg
xt1an  t1_n  vcm   phi1e    phi1e_b    vdda 0  sw_tg
xt1rn  t1_n  vcm   rst      rst_b      vdda 0  sw_tg
xy1rn  y1_n  vocm  rst      rst_b      vdda 0  sw_tg
xt1vn  t1_n  vg_n  phi2e    phi2e_b    vdda 0  sw_tg
xy1vn  y1_n  vo_n  phi2_run phi2_run_b vdda 0  sw_tg
xfbn   vg_n  vo_n  phi1     phi1_b     vdda 0  sw_tg

Gota_p  vo_p  vocm  vg_p  vcm  20u
Rota_p  vo_p  vocm  500meg
Cota_p  vo_p  0     200f
Gota_n  vo_n  vocm  vg_n  vcm  20u
Rota_n  vo_n  vocm  500meg
Cota_n  vo_n  0     200f
.ends swap_loop

xlatch  vdda vtp vtn phi1  phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b bs bs_b
+       rst rst_b swap_loop
xgate   vdda vtp vtn clear phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b bs bs_b
+       rst rst_b swap_loop
xlate   vdda vtp vtn late  phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b bs bs_b
+       rst rst_b swap_loop

* ----------------------------------------------------------------------------
* Charge balance of each integrate phase
* ----------------------------------------------------------------------------
* Cint1 is 4 units, bank A 11 and bank B 1. The charge that t1 gives to
* Cint1 in phi2 must equal what the banks' bottom plates moved between the
* opening of phi1e and the opening of phi2e. The differential residue is
* referred to bank A, so it reads directly against dVBE. The swap error of
* a loop is its residue less that of the reference loop, averaged over the
* cycles with a swap (bs = 0). In the cycles without one the loops must
* agree.
.control
set num_threads=1
save v(xlatch.y1_p) v(xlatch.y1_n) v(xlatch.t1_p) v(xlatch.t1_n)
+ v(xlatch.s_p) v(xlatch.s_n) v(xlatch.bkb_p) v(xlatch.bkb_n)
+ v(xlatch.vg_p) v(xlatch.vg_n)
+ v(xgate.y1_p) v(xgate.y1_n) v(xgate.t1_p) v(xgate.t1_n)
+ v(xgate.s_p) v(xgate.s_n) v(xgate.bkb_p) v(xgate.bkb_n)
+ v(xgate.vg_p) v(xgate.vg_n)
+ v(xlate.y1_p) v(xlate.y1_n) v(xlate.t1_p) v(xlate.t1_n)
+ v(xlate.s_p) v(xlate.s_n) v(xlate.bkb_p) v(xlate.bkb_n)
+ v(xlate.vg_p) v(xlate.vg_n)
tran 10n 93u
let failed = 0
let bits = 0*vector(10)
let bits[0] = 1
let bits[1] = 1
let bits[3] = 1
let bits[6] = 1
let bits[8] = 1
let bits[9] = 1

* Residue of every loop in cycles 2 to 8
foreach loop xlatch xgate xlate
  let residue_{$loop} = 0*vector(10)
  let cycle = 2
  while cycle < 9
    let t_before = cycle*10u + 2.5u
    let t_after = cycle*10u + 12.5u
    let t_phi1 = cycle*10u + 5.002u
    let t_phi2 = cycle*10u + 10.002u
    let halves = vector(2)
    let index = 0
    foreach half p n
      let int_before = -1e99
      let int_after = -1e99
      let top_before = -1e99
      let top_after = -1e99
      let bank_a1 = -1e99
      let bank_a2 = -1e99
      let bank_b1 = -1e99
      let bank_b2 = -1e99
      let top1 = -1e99
      let ground2 = -1e99
      meas tran int_before find v({$loop}.y1_{$half})  at=$&t_before
      meas tran int_after  find v({$loop}.y1_{$half})  at=$&t_after
      meas tran top_before find v({$loop}.t1_{$half})  at=$&t_before
      meas tran top_after  find v({$loop}.t1_{$half})  at=$&t_after
      meas tran bank_a1    find v({$loop}.s_{$half})   at=$&t_phi1
      meas tran bank_a2    find v({$loop}.s_{$half})   at=$&t_phi2
      meas tran bank_b1    find v({$loop}.bkb_{$half}) at=$&t_phi1
      meas tran bank_b2    find v({$loop}.bkb_{$half}) at=$&t_phi2
      meas tran top1       find v({$loop}.t1_{$half})  at=$&t_phi1
      meas tran ground2    find v({$loop}.vg_{$half})  at=$&t_phi2
      if (int_before < -1e98) | (int_after < -1e98) | (top_before < -1e98) | (top_after < -1e98)
        echo "ERROR: $loop half $half: integrator not measured in cycle $&cycle"
        let failed = 1
      end
      if (bank_a1 < -1e98) | (bank_a2 < -1e98) | (bank_b1 < -1e98) | (bank_b2 < -1e98) | (top1 < -1e98) | (ground2 < -1e98)
        echo "ERROR: $loop half $half: bank plates not measured in cycle $&cycle"
        let failed = 1
      end
      let step = (int_after - top_after) - (int_before - top_before)
      let halves[index] = 4*step - 11*(bank_a1 - bank_a2) - (bank_b1 - bank_b2) - 12*(ground2 - top1)
      let index = index + 1
    end
    let residue_{$loop}[cycle] = (halves[0] - halves[1])/(2*11)
    let cycle = cycle + 1
  end
end

* Against the reference loop
foreach loop xlatch xgate
  let with_swap = 0
  let swaps = 0
  let worst_hold = 0
  let cycle = 2
  while cycle < 9
    let difference = residue_{$loop}[cycle] - residue_xlate[cycle]
    if bits[cycle] = 0
      let with_swap = with_swap + difference
      let swaps = swaps + 1
    else
      if abs(difference) > worst_hold
        let worst_hold = abs(difference)
      end
    end
    let cycle = cycle + 1
  end
  let swap_error_{$loop} = 1e3*with_swap/swaps
  let hold_difference_{$loop} = 1e3*worst_hold
end
let residue_hold = 0
let cycle = 2
while cycle < 9
  if bits[cycle] = 1
    let residue_hold = residue_hold + residue_xlate[cycle]/3
  end
  let cycle = cycle + 1
end
let loop_residue = 1e3*residue_hold

* The gated loop is the known bad case: a balance that cannot see its error
* cannot vouch for the latched loop either.
if abs(swap_error_xgate) < 0.05
  echo "ERROR: the charge balance does not see the gated swap: $&swap_error_xgate mV"
  let failed = 1
end
if hold_difference_xlatch > 0.01
  echo "ERROR: the latched and reference loops disagree without a swap: $&hold_difference_xlatch mV"
  let failed = 1
end

if failed > 0
  echo "ERROR: swap charge bench failed"
  quit 1
end
echo "swap_error_mv = $&swap_error_xlatch"
echo "swap_error_gated_mv = $&swap_error_xgate"
echo "hold_difference_mv = $&hold_difference_xlatch"
echo "hold_difference_gated_mv = $&hold_difference_xgate"
echo "loop_residue_mv = $&loop_residue"
.endc
.end
