* ============================================================================
* conversion_tb.spi  one conversion of the whole sensor
* ============================================================================
* Included by scripts/conversion.tcl after the corner header, the cell
* netlists, the parameters tb_test, tb_vtp and tb_vtn, and the d_cosim
* model of the logic image, and followed by one stimulus.

* Tester pins through the pad network
Vtp       vtp_src   0 {tb_vtp}
Rtp       vtp_src   vtp 1k
Ctp       vtp       0 2p
Vtn       vtn_src   0 {tb_vtn}
Rtn       vtn_src   vtn 1k
Ctn       vtn       0 2p

* Test-mode select
Vtest     test      0 {tb_test*vdd_logic}

Xdut vdda 0 vdd_logic clk rst_int_n chop test_q bs_logic vtp vtn scitherm

* ----------------------------------------------------------------------------
* Logic in Icarus through d_cosim
* ----------------------------------------------------------------------------

Ain  [clk rst_n start test bs_logic] [d_clk d_rst_n d_start d_test d_bs] to_digital
.model to_digital adc_bridge in_low={0.5*vdd_logic} in_high={0.5*vdd_logic}

* d_cosim maps a vector MSB first
Alogic [d_clk d_rst_n d_start d_test d_bs]
+      [d_chop d_rst_int_n d_test_q d_bit d_done
+       d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+      logic

Aout [d_chop d_rst_int_n d_test_q] [chop rst_int_n test_q] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} t_rise=100p t_fall=100p

* Readout for the measurement only
Aread [d_bit d_done d_c13 d_c12 d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+     [bitstream done c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] readout
.model readout dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
