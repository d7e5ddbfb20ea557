soak
* ============================================================================
* soak.sp  2000 cycles of the clock generator, comparator and latches
* ============================================================================

.include $ROOT/benches/edge_grid.inc

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------
Vdd       vdd_src   0  {vdd}
Rdd       vdd_src   vdda 2
Vlogic    vlog_src  0  {vdd_logic}
Rlogic    vlog_src  vdd_logic 2

* clk as in a conversion. chop is sent one cycle early in the pattern
* + - - + from edge 2, and the integrator reset ends at edge 2 (25 us).
Vclk      clk_src   0  PULSE(0 {vdd_logic} 5u 2n 2n 4.998u 10u)
Rclk      clk_src   clk 200
Cclk      clk       0  50f
Vchop     chop_src  0  PULSE(0 {vdd_logic} 35.001u 0.1n 0.1n 20u 40u)
Rchop     chop_src  chop_pin 200
Vrst      rst_src   0  PWL(0 0 25.001u 0 25.0011u {vdd_logic})
Rrst      rst_src   rst_int_n 200

* ----------------------------------------------------------------------------
* Logic-side drivers and up-shifters, as at the top level
* ----------------------------------------------------------------------------
Xinv_clk  clk_l  clk       vdd_logic 0 sg13g2_inv_1
Xbuf_rst  rst_l  rst_int_n vdd_logic 0 sg13g2_buf_1
Xinv_chop chop_l chop_pin  vdd_logic 0 sg13g2_inv_1
Xup_clk   vdd_logic vdda 0 clk_l  clk_h  upshift
Xup_rst   vdd_logic vdda 0 rst_l  rst_h  upshift
Xup_chop  vdd_logic vdda 0 chop_l chop_h upshift

Xclock vdda 0 clk_h chop_h rst_h
+      phi1 phi1_b phi1e phi2 phi2_b phi2e
+      phis_b phic phiq chop chop_b rst rst_b clockgen
Xctl   vdda 0 phi1 phi2 bs bs_b rst_b phi1_run phi1_run_b phi2_run phi2_run_b
+      phi2_one phi2_one_b phi2_zero phi2_zero_b core_ctl
Xcomp  vdda 0 sum_p sum_n phic rst bs bs_b comparator
Xdown  vdd_logic 0 bs bs_logic downshift
Cbs    bs_logic 0 5f

* ----------------------------------------------------------------------------
* Slowly moving sum on the sum-node capacitance
* ----------------------------------------------------------------------------
* A triangle from 15 to 55 mV over 400 cycles crosses the comparator's
* designed offset (24 to 44 mV over the corners) twice a period and puts
* strobes within 0.1 mV of a tie. 450 fF is the feed-forward capacitance of one sum node,
* 20k stands for the phiq switch and wiring.
Vsum_cm   sum_cm    0  1.1
Vsum_dm   sum_dm    0  PULSE(15m 55m 25u 2m 2m 1n 4m)
Esum_p    sum_p_src sum_cm sum_dm 0 0.5
Esum_n    sum_n_src sum_cm sum_dm 0 -0.5
Rsum_p    sum_p_src sum_p 20k
Rsum_n    sum_n_src sum_n 20k
Csum_p    sum_p     0  450f
Csum_n    sum_n     0  450f

* ----------------------------------------------------------------------------
* Phase loads of the core switches, estimated
* ----------------------------------------------------------------------------
Cphi1     phi1      0  120f
Cphi1_b   phi1_b    0  80f
Cphi1e    phi1e     0  60f
Cphi2     phi2      0  120f
Cphi2_b   phi2_b    0  80f
Cphi2e    phi2e     0  60f
Cphis_b   phis_b    0  40f
Cphiq     phiq      0  20f
Cchop     chop      0  40f
Cchop_b   chop_b    0  40f
Crst      rst       0  100f
Crst_b    rst_b     0  100f
Crun1     phi1_run  0  40f
Crun2     phi2_run  0  40f
Cone      phi2_one  0  30f
Czero     phi2_zero 0  30f

.control
set num_threads=1
set xtrtol=7
option method=trap reltol=1e-3 chgtol=1e-13 pivtol=1e-16
save v(bs) v(vdda)
tran 10n 20.025m 0 1u
rusage all

* Decisions over the run, and the last time reached
let last = length(time) - 1
let end_us = time[last] * 1e6
let ones = 0
meas tran ones integ v(bs) from=25u to=20.025m
let density = ones / (20m * v(vdda)[0])
echo "end_us = $&end_us"
echo "cycles = 2000"
echo "density = $&density"
.endc
.end
