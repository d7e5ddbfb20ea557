* ============================================================================
* scitherm.spice  top level between the pins and the logic
* ============================================================================

.subckt scitherm vdda vssa vdd_logic clk rst_int_n chop test_q bs_logic vtp vtn

* Logic-side drivers
Xbuf_clk  clk_l  clk       vdd_logic vssa sg13g2_buf_1
Xbuf_rst  rst_l  rst_int_n vdd_logic vssa sg13g2_buf_1
Xbuf_chop chop_l chop      vdd_logic vssa sg13g2_buf_1
Xbuf_test test_l test_q    vdd_logic vssa sg13g2_buf_1

* Up-shifters to the analog rail
Xup_clk  vdd_logic vdda vssa clk_l  clk_h  clk_hb  upshift
* The integrator reset from the logic is active low
Xup_rst  vdd_logic vdda vssa rst_l  rst_hb rst_h   upshift
Xup_chop vdd_logic vdda vssa chop_l chop_h chop_hb upshift
Xup_test vdd_logic vdda vssa test_l test_h test_hb upshift

Xloop vdda vssa vtp vtn clk_h chop_h rst_h test_hb bs bs_b modulator

* Decision back to the logic rail
Xdown vdd_logic vssa bs bs_logic downshift

.ends scitherm
