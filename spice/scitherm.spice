* ============================================================================
* scitherm.spice  top level between the pins and the logic
* ============================================================================

.subckt scitherm vdda vssa vdd_logic clk rst_int_n chop test_q bs_logic vtp vtn

* Logic-side drivers
* The up-shifter inverts, so clk and chop leave the logic through inverters.
Xinv_clk  clk_l  clk       vdd_logic vssa sg13g2_inv_1
Xbuf_rst  rst_l  rst_int_n vdd_logic vssa sg13g2_buf_1
Xinv_chop chop_l chop      vdd_logic vssa sg13g2_inv_1
Xbuf_test test_l test_q    vdd_logic vssa sg13g2_buf_1

* Up-shifters to the analog rail
Xup_clk  vdd_logic vdda vssa clk_l  clk_h   upshift
Xup_rst  vdd_logic vdda vssa rst_l  rst_h   upshift
Xup_chop vdd_logic vdda vssa chop_l chop_h  upshift
Xup_test vdd_logic vdda vssa test_l test_hb upshift

Xloop vdda vssa vtp vtn clk_h chop_h rst_h test_hb bs bs_b modulator

* Decision back to the logic rail
Xdown vdd_logic vssa bs bs_logic downshift

.ends scitherm
