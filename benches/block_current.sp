block_current
* ============================================================================
* block_current.sp  supply current of each block in the running loop
* ============================================================================

.include $ROOT/spice/core_sc.spice
.include $ROOT/benches/edge_grid.inc

* ----------------------------------------------------------------------------
* Supplies and block ammeters
* ----------------------------------------------------------------------------
* The loop is wired here as in modulator.spice, core.spice and scitherm.spice,
* with each block on its own 0 V ammeter, so the product netlists keep one
* rail.
Vdd       vdd_src   0  {vdd}
Rdd       vdd_src   vdda 2
Vlogic    vlog_src  0  {vdd_logic}
Rlogic    vlog_src  vdd_logic 2

Vi_ref    vdda      vdda_ref    0
Vi_front  vdda      vdda_front  0
Vi_mux    vdda      vdda_mux    0
Vi_ota    vdda      vdda_ota    0
Vi_switch vdda      vdda_switch 0
Vi_clock  vdda      vdda_clock  0
Vi_comp   vdda      vdda_comp   0
Vi_shift  vdda      vdda_shift  0
Vi_logic  vdd_logic vdd_buf     0

* ----------------------------------------------------------------------------
* Logic stand-in
* ----------------------------------------------------------------------------
* clk as in a conversion. chop is sent one cycle early in the pattern
* + - - + from edge 2, and the integrator reset ends at edge 2 (25 us).
Vclk      clk_src   0  PULSE(0 {vdd_logic} 5u 2n 2n 4.998u 10u)
Rclk      clk_src   clk 200
Cclk      clk       0  50f
Vchop     chop_src  0  PULSE(0 {vdd_logic} 35.001u 0.1n 0.1n 20u 40u)
Rchop     chop_src  chop 200
Vrst      rst_src   0  PWL(0 0 25.001u 0 25.0011u {vdd_logic})
Rrst      rst_src   rst_int_n 200
Rtest     test_q    0  10k

* Test pins through the pad network, unused in normal mode
Vtp       vtp_src   0  0.595
Rtp       vtp_src   vtp 1k
Ctp       vtp       0  2p
Vtn       vtn_src   0  0.545
Rtn       vtn_src   vtn 1k
Ctn       vtn       0  2p

* ----------------------------------------------------------------------------
* Logic-side drivers and shifters
* ----------------------------------------------------------------------------
Xinv_clk  clk_l  clk       vdd_buf 0 sg13g2_inv_1
Xbuf_rst  rst_l  rst_int_n vdd_buf 0 sg13g2_buf_1
Xinv_chop chop_l chop      vdd_buf 0 sg13g2_inv_1
Xbuf_test test_l test_q    vdd_buf 0 sg13g2_buf_1
Xup_clk   vdd_buf vdda_shift 0 clk_l  clk_h   upshift
Xup_rst   vdd_buf vdda_shift 0 rst_l  rst_h   upshift
Xup_chop  vdd_buf vdda_shift 0 chop_l chop_h  upshift
Xup_test  vdd_buf vdda_shift 0 test_l test_hb upshift
Xdown     vdd_buf 0 bs bs_logic downshift
Cbs       bs_logic 0 5f

* ----------------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------------
Xref   vdda_ref 0 vbp vbpc vbn vbnc vcm vocm ptat_ref
Xclock vdda_clock 0 clk_h chop_h rst_h
+      phi1 phi1_b phi1e phi2 phi2_b phi2e
+      phis_b phic phiq chop_a chop_b rst rst_b clockgen
Xfront vdda_front 0 vbp vbpc phi1 phi2 bs_b vbe_p vbe_n swap swap_b frontend
Xmux   vdda_mux 0 vbe_p vbe_n vtp vtn test_hb swap swap_b s_p s_n testmux
Xcomp  vdda_comp 0 sum_p sum_n phic rst bs bs_b comparator

* Core parts, each on its own ammeter
Xctl   vdda_switch 0 phi1 phi2 bs bs_b rst_b phi1_run phi1_run_b phi2_run phi2_run_b
+      phi2_one phi2_one_b phi2_zero phi2_zero_b core_ctl
Xsc    vdda_switch 0 vcm vocm s_p s_n sum_p sum_n
+      phi1 phi1_b phi1e phi2 phi2_b phi2e phis_b phiq rst rst_b chop_a chop_b
+      phi1_run phi1_run_b phi2_run phi2_run_b phi2_one phi2_zero
+      ota_inp ota_inn ota_outp ota_outn core_sc
Xota   vdda_ota 0 ota_inp ota_inn ota_outp ota_outn vbn vbnc vbp vbpc vocm
+      phi1 phi1_b phi2 phi2_b rst rst_b ota
Xwip   ota_inp  0 cparasitic C=3f
Xwin   ota_inn  0 cparasitic C=3f
Xwop   ota_outp 0 cparasitic C=3f
Xwon   ota_outn 0 cparasitic C=3f

* ----------------------------------------------------------------------------
* Operating-point anchor
* ----------------------------------------------------------------------------
* As benches/op_anchor.inc, for this bench's hierarchy
Eanchor_ocm anchor_ocm 0 vocm 0 1
Eanchor_bp  anchor_bp  0 vbp  0 1
Banchor_p   ota_outp anchor_ocm i = '1u * max(0, 1 - time / 10n) * (v(ota_outp) - v(anchor_ocm))'
Banchor_n   ota_outn anchor_ocm i = '1u * max(0, 1 - time / 10n) * (v(ota_outn) - v(anchor_ocm))'
Banchor_c   xota.cmc anchor_bp  i = '1u * max(0, 1 - time / 10n) * (v(xota.cmc) - v(anchor_bp))'

.control
set num_threads=1
set xtrtol=7
option method=trap reltol=1e-3 chgtol=1e-13 pivtol=1e-16 rshunt=1e13
save i(vdd) i(vi_ref) i(vi_front) i(vi_mux) i(vi_ota) i(vi_switch) i(vi_clock)
+ i(vi_comp) i(vi_shift) i(vi_logic) v(bs) v(vdda)
+ @n.xota.x7.nsg13_hv_pmos[ids] @n.xota.x9.nsg13_hv_pmos[ids]
+ @n.xota.x19.nsg13_hv_pmos[ids] @n.xota.x52.nsg13_hv_pmos[ids]
+ @n.xota.x18.nsg13_hv_pmos[ids] @n.xota.x1.nsg13_hv_pmos[ids]
tran 10n 85.5u 0 1u
rusage all

* Averages over the four whole clock cycles of one chop pattern, from the
* rising edge of 45 us, so that every switching charge is counted once
let failed = 0
let last = length(time) - 1
if time[last] < 85e-6
  echo "ERROR: the run ended at $&time[last] s"
  quit 1
end

let avg_vdd = 1e99
let avg_vi_ref = 1e99
let avg_vi_front = 1e99
let avg_vi_mux = 1e99
let avg_vi_ota = 1e99
let avg_vi_switch = 1e99
let avg_vi_clock = 1e99
let avg_vi_comp = 1e99
let avg_vi_shift = 1e99
let avg_vi_logic = 1e99
meas tran avg_vdd avg i(vdd) from=45u to=85u
meas tran avg_vi_ref avg i(vi_ref) from=45u to=85u
meas tran avg_vi_front avg i(vi_front) from=45u to=85u
meas tran avg_vi_mux avg i(vi_mux) from=45u to=85u
meas tran avg_vi_ota avg i(vi_ota) from=45u to=85u
meas tran avg_vi_switch avg i(vi_switch) from=45u to=85u
meas tran avg_vi_clock avg i(vi_clock) from=45u to=85u
meas tran avg_vi_comp avg i(vi_comp) from=45u to=85u
meas tran avg_vi_shift avg i(vi_shift) from=45u to=85u
meas tran avg_vi_logic avg i(vi_logic) from=45u to=85u
if (avg_vdd > 1e98) | (avg_vi_ref > 1e98) | (avg_vi_front > 1e98) |
+ (avg_vi_mux > 1e98) | (avg_vi_ota > 1e98) | (avg_vi_switch > 1e98) | (avg_vi_clock > 1e98) |
+ (avg_vi_comp > 1e98) | (avg_vi_shift > 1e98) | (avg_vi_logic > 1e98)
  echo "ERROR: a block current was not measured"
  let failed = 1
end
* Drain currents in the extracted OTA: the load fingers X7, X9 (ML2) and
* X19, X52 (ML1) carry the signal branches, X18 (MB1) and X1 (MD) the
* cascode bias branches. Extraction names them, so a changed layout can
* rename them, and the closure check below then fails the bench.
let ids_load = 0
foreach finger x7 x9 x19 x52
  let ids = 1e99
  meas tran ids avg @n.xota.{$finger}.nsg13_hv_pmos[ids] from=45u to=85u
  if ids > 1e98
    echo "ERROR: no drain current of the OTA's $finger"
    let failed = 1
  end
  let ids_load = ids_load + abs(ids)
end
let ids_bias = 0
foreach branch x18 x1
  let ids = 1e99
  meas tran ids avg @n.xota.{$branch}.nsg13_hv_pmos[ids] from=45u to=85u
  if ids > 1e98
    echo "ERROR: no drain current of the OTA's $branch"
    let failed = 1
  end
  let ids_bias = ids_bias + abs(ids)
end
let ones = 1e99
let rail = 1e99
meas tran ones integ v(bs) from=45u to=85u
meas tran rail avg v(vdda) from=45u to=85u
if failed > 0
  echo "ERROR: block current bench failed"
  quit 1
end

* Each ammeter runs from vdda into its block, so its current is positive,
* while the supply's own current is negative. The OTA's line of 1.5 uA is
* its signal branches, and the common-mode and bias line of 0.5 uA is the
* rest of the OTA cell, its cascode bias branches and switched-capacitor
* CMFB.
let total_ua      = -1e6 * avg_vdd
let reference_ua  = 1e6 * avg_vi_ref
let ota_cell_ua   = 1e6 * avg_vi_ota
let ota_ua        = 1e6 * ids_load
let bias_ua       = ota_cell_ua - ota_ua
let branches_ua   = 1e6 * ids_bias
let frontend_ua   = 1e6 * avg_vi_front
let testmux_ua    = 1e6 * avg_vi_mux
let switches_ua   = 1e6 * avg_vi_switch
let clockgen_ua   = 1e6 * avg_vi_clock
let comparator_ua = 1e6 * avg_vi_comp
let shifters_ua   = 1e6 * avg_vi_shift
let logic_ua      = 1e6 * avg_vi_logic
let blocks_ua = reference_ua + frontend_ua + testmux_ua + ota_cell_ua + switches_ua + clockgen_ua + comparator_ua + shifters_ua
let unbooked_ua = total_ua - blocks_ua
if abs(bias_ua - branches_ua) > 0.05
  echo "ERROR: the OTA's bias branches carry $&branches_ua uA of its $&bias_ua uA outside the signal branches"
  quit 1
end
let density = ones / (40e-6 * rail)

echo "reference_ua = $&reference_ua"
echo "frontend_ua = $&frontend_ua"
echo "ota_ua = $&ota_ua"
echo "ota_cell_ua = $&ota_cell_ua"
echo "bias_ua = $&bias_ua"
echo "clockgen_ua = $&clockgen_ua"
echo "comparator_ua = $&comparator_ua"
echo "shifters_ua = $&shifters_ua"
echo "testmux_ua = $&testmux_ua"
echo "switches_ua = $&switches_ua"
echo "logic_ua = $&logic_ua"
echo "total_ua = $&total_ua"
echo "unbooked_ua = $&unbooked_ua"
echo "density = $&density"
.endc
.end
