frontend
* ============================================================================
* frontend.sp  VBE, dVBE and source margins of the front end
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd     vdda   0  {vdd}

* ----------------------------------------------------------------------------
* Phases, 100 kHz, 2 ns edges through 2 k
* ----------------------------------------------------------------------------
* clk rises at 0 and falls at 5 us. phi1 closes 12 ns after the rising edge
* and opens 6 ns after the falling one, phi2 closes 28 ns after the falling
* edge and opens 6 ns after the rising one.
Vphi1  phi1_src  0  pulse(0 {vdd} 12n 2n 2n 4992n 10u)
Vphi2  phi2_src  0  pulse(0 {vdd} 5028n 2n 2n 4976n 10u)
Rphi1  phi1_src  phi1  2k
Rphi2  phi2_src  phi2  2k

* Decision held at 0, so the steering swaps in every phi2, normal mode
Rbs_b    bs_b    vdda  10k
Rtest_b  test_b  vdda  10k

* Test pins at the 50 % ratio point, unused in normal mode
Vtp    vtp_src  0  0.595
Vtn    vtn_src  0  0.545
Rtp    vtp_src  vtp  1k
Rtn    vtn_src  vtn  1k

* ----------------------------------------------------------------------------
* Reference, front end and multiplexer
* ----------------------------------------------------------------------------
xref  vdda 0 vbp vbpc vbn vbnc vcm vocm  ptat_ref
xfe   vdda 0 vbp vbpc phi1 phi2 bs_b vbe_p vbe_n swap swap_b  frontend
xmux  vdda 0 vbe_p vbe_n vtp vtn test_b swap swap_b s_p s_n  testmux

* Sampling banks, 12 x 150 fF of bottom plates per node
xbank_p  vcm  s_p  cap_cmim w=34.6e-6 l=34.6e-6 m=1
xbank_n  vcm  s_n  cap_cmim w=34.6e-6 l=34.6e-6 m=1

* ----------------------------------------------------------------------------
* Measurements in the fourth cycle
* ----------------------------------------------------------------------------
.control
set num_threads=1

* As in the conversion decks. With the swap latch's decision gates tied
* high, the run at tt and -20 C stopped at the first phi1 edge without these
* options and ran with them.
option rshunt=1e13 pivtol=1e-16
save v(s_p) v(s_n) v(vbe_p) v(vbe_n) i(vdd)
+ @n.xfe.xm1.nsg13_hv_pmos[vds]  @n.xfe.xm1.nsg13_hv_pmos[vdss]
+ @n.xfe.xm2.nsg13_hv_pmos[vds]  @n.xfe.xm2.nsg13_hv_pmos[vdss]
+ @n.xfe.xm3.nsg13_hv_pmos[vds]  @n.xfe.xm3.nsg13_hv_pmos[vdss]
+ @n.xfe.xm4.nsg13_hv_pmos[vds]  @n.xfe.xm4.nsg13_hv_pmos[vdss]
+ @n.xfe.xm5.nsg13_hv_pmos[vds]  @n.xfe.xm5.nsg13_hv_pmos[vdss]
+ @n.xfe.xm6.nsg13_hv_pmos[vds]  @n.xfe.xm6.nsg13_hv_pmos[vdss]
+ @n.xfe.xm7.nsg13_hv_pmos[vds]  @n.xfe.xm7.nsg13_hv_pmos[vdss]
+ @n.xfe.xm8.nsg13_hv_pmos[vds]  @n.xfe.xm8.nsg13_hv_pmos[vdss]
+ @n.xfe.xm9.nsg13_hv_pmos[vds]  @n.xfe.xm9.nsg13_hv_pmos[vdss]
+ @n.xfe.xm10.nsg13_hv_pmos[vds] @n.xfe.xm10.nsg13_hv_pmos[vdss]
+ @n.xfe.xm11.nsg13_hv_pmos[vds] @n.xfe.xm11.nsg13_hv_pmos[vdss]
+ @n.xfe.xm12.nsg13_hv_pmos[vds] @n.xfe.xm12.nsg13_hv_pmos[vdss]
tran 10n 40.1u
let failed = 0

* The banks open at the early-phase edges, 3 ns after each clk edge.
let vp_high = 1e99
let vn_low = 1e99
let vp_low = 1e99
let vn_high = 1e99
let idd_avg = 1e99
meas tran vp_high  find v(s_p) at=35.003u
meas tran vn_low   find v(s_n) at=35.003u
meas tran vp_low   find v(s_p) at=40.003u
meas tran vn_high  find v(s_n) at=40.003u
meas tran idd_avg  avg  i(vdd) from=30u to=40u
if (vp_high > 1e98) | (vn_low > 1e98) | (vp_low > 1e98) | (vn_high > 1e98) | (idd_avg > 1e98)
  echo "ERROR: a front-end level was not measured"
  let failed = 1
end

* Highest voltage across any npn13G2 over the last two cycles, with every
* swap edge. Collector and base sit on vbe_p or vbe_n, emitter and
* substrate on vssa, so the group nodes give every terminal pair.
let vbe_p_max = 1e99
let vbe_n_max = 1e99
meas tran vbe_p_max max v(vbe_p) from=20u to=40u
meas tran vbe_n_max max v(vbe_n) from=20u to=40u
if (vbe_p_max > 1e98) | (vbe_n_max > 1e98)
  echo "ERROR: no peak voltage of the bipolars"
  let failed = 1
end

* Saturation margins at both sampling instants, worst unit source and cascode
let source_margin = 1e99
let cascode_margin = 1e99
foreach instant 35.003u 40.003u
  foreach device xm1 xm2 xm3 xm4 xm5 xm6 xm7 xm8 xm9 xm10 xm11 xm12
    let vds = 1e99
    let vdsat = 1e99
    meas tran vds   find @n.xfe.{$device}.nsg13_hv_pmos[vds]  at=$instant
    meas tran vdsat find @n.xfe.{$device}.nsg13_hv_pmos[vdss] at=$instant
    if (vds > 1e98) | (vdsat > 1e98)
      echo "ERROR: no saturation voltage of $device at $instant"
      let failed = 1
    end
    let margin_{$device} = vds - vdsat
  end
  foreach device xm1 xm2 xm3 xm4 xm5 xm6
    let margin = margin_{$device}
    if margin < source_margin
      let source_margin = margin
    end
  end
  foreach device xm7 xm8 xm9 xm10 xm11 xm12
    let margin = margin_{$device}
    if margin < cascode_margin
      let cascode_margin = margin
    end
  end
end

if failed > 0
  echo "ERROR: front-end bench failed"
  quit 1
end
let dvbe_p = (vp_high - vp_low) * 1e3
let dvbe_n = (vn_high - vn_low) * 1e3
let vbe_p  = vp_low * 1e3
let vbe_n  = vn_low * 1e3
let ibias  = -idd_avg * 1e6
let source_margin_mv  = source_margin * 1e3
let cascode_margin_mv = cascode_margin * 1e3
let bipolar_max_v = vbe_p_max
if vbe_n_max > vbe_p_max
  let bipolar_max_v = vbe_n_max
end

echo "dvbe_mv = $&dvbe_p"
echo "dvbe_n_mv = $&dvbe_n"
echo "vbe_mv = $&vbe_p"
echo "vbe_n_mv = $&vbe_n"
echo "ibias_ua = $&ibias"
echo "source_margin_mv = $&source_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "bipolar_max_v = $&bipolar_max_v"
.endc
.end
