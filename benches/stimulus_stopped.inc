* ============================================================================
* stimulus_stopped.inc  conversion after a stopped clock
* ============================================================================
* The clock runs through the settling that follows rst_n and one idle edge,
* then stays low from its falling edge at $STOP_US us until $RESUME_US us.
* The start is seen at the first edge after the stop. The two PULSE sources
* are in series, so each gives its own breakpoints and no edge falls in the
* stop.

* Supplies
Vdd         vdd_src   0 {vdd}
Rdd         vdd_src   vdda 2
Vlogic      vlog_src  0 {vdd_logic}
Rlogic      vlog_src  vdd_logic 2

* Clock pin, $CLOCK_COUNT cycles from 5 us, then stopped
Vclk        clk_mid   0       PULSE(0 {vdd_logic} 5u 2n 2n 4.998u 10u $CLOCK_COUNT)
Vclk_resume clk_src   clk_mid PULSE(0 {vdd_logic} $RESUME_USu 2n 2n 4.998u 10u)
Rclk        clk_src   clk 200
Cclk        clk       0 50f

* Logic inputs: no start before the stop, one at the resume edge
Vrst_n      rst_n     0 PWL(0 0 $RELEASE_USu 0 $RELEASE_END_USu {vdd_logic})
Vstart      start     0 PWL(0 0 $START_RISE_USu 0 $START_RISE_END_USu {vdd_logic}
+                           $START_FALL_USu {vdd_logic} $START_FALL_END_USu 0)

.include $ROOT/benches/op_anchor.inc
