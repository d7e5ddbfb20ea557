* ============================================================================
* stimulus_normal.inc  supplies and clock of a normal conversion
* ============================================================================

* Supplies
Vdd       vdd_src   0 {vdd}
Rdd       vdd_src   vdda 2
Vlogic    vlog_src  0 {vdd_logic}
Rlogic    vlog_src  vdd_logic 2

* Clock pin, 100 kHz, first rising edge at 5 us
Vclk      clk_src   0 PULSE(0 {vdd_logic} 5u 2n 2n 4.998u 10u)
Rclk      clk_src   clk 200
Cclk      clk       0 50f

* Logic inputs: the start is seen at the first edge after the settling that
* follows the release of rst_n
Vrst_n    rst_n     0 PWL(0 0 $RELEASE_USu 0 $RELEASE_END_USu {vdd_logic})
Vstart    start     0 PWL(0 0 $START_RISE_USu 0 $START_RISE_END_USu {vdd_logic}
+                           $START_FALL_USu {vdd_logic} $START_FALL_END_USu 0)

.include $ROOT/benches/op_anchor.inc
