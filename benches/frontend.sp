frontend
* ============================================================================
* frontend.sp  VBE and dVBE of the biased front end
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd     vdda   0  {vdd}
Vddmux  vddm   0  {vdd}

* ----------------------------------------------------------------------------
* Phases, 100 kHz, 10 ns edges through 2 k
* ----------------------------------------------------------------------------
Vphi1  phi1_src  0  pulse(0 {vdd} 0.13u 10n 10n 4.89u 10u)
Vphi2  phi2_src  0  pulse(0 {vdd} 5.83u 10n 10n 4.19u 10u)
Rphi1  phi1_src  phi1  2k
Rphi2  phi2_src  phi2  2k

* Decision held low, normal mode
Rbs      bs      0     10k
Rbs_b    bs_b    vddm  10k
Rtest_q  test_q  0     10k
Rtest_b  test_b  vddm  10k

* Test pins at the 50 % ratio point, unused in normal mode
Vtp    vtp_src  0  0.595
Vtn    vtn_src  0  0.545
Rtp    vtp_src  vtp  1k
Rtn    vtn_src  vtn  1k

* ----------------------------------------------------------------------------
* Reference, front end and multiplexer
* ----------------------------------------------------------------------------
xref  vdda 0 vbp vbpc vbn vbnc vcm vocm  ptat_ref
xfe   vdda 0 vbp vbpc phi1 phi2 bs bs_b vbe_p vbe_n  frontend
xmux  vddm 0 vbe_p vbe_n vtp vtn test_q test_b phi2 bs bs_b s_p s_n  testmux

* Sampling banks, 12 x 150 fF of bottom plates per node
xbank_p  vcm  s_p  cap_cmim w=34.6e-6 l=34.6e-6 m=1
xbank_n  vcm  s_n  cap_cmim w=34.6e-6 l=34.6e-6 m=1

* ----------------------------------------------------------------------------
* Measurements in the fourth cycle
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(s_p) v(s_n) i(vdd)
tran 10n 40u

* The banks open at the early-phase edges, 30 ns before phi1 and phi2 fall.
meas tran vp_high  find v(s_p) at=35.0u
meas tran vn_low   find v(s_n) at=35.0u
meas tran vp_low   find v(s_p) at=40.0u
meas tran vn_high  find v(s_n) at=40.0u
meas tran idd_avg  avg  i(vdd) from=30u to=40u

let dvbe_p = (vp_high - vp_low) * 1e3
let dvbe_n = (vn_high - vn_low) * 1e3
let vbe_p  = vp_low * 1e3
let vbe_n  = vn_low * 1e3
let ibias  = -idd_avg * 1e6
echo "dvbe_mv = $&dvbe_p"
echo "dvbe_n_mv = $&dvbe_n"
echo "vbe_mv = $&vbe_p"
echo "vbe_n_mv = $&vbe_n"
echo "ibias_ua = $&ibias"
.endc
.end
