* ============================================================================
* stimulus_powerup.inc  supply ramps from zero before the first conversion
* ============================================================================
* The transient starts from zero on every node (uic), with no operating
* point and no anchor. Each rail rises as a raised cosine over 10 us.

* Supplies
Vdd       vdd_src   0 $ANALOG_RAMP
Rdd       vdd_src   vdda 2
Vlogic    vlog_src  0 $LOGIC_RAMP
Rlogic    vlog_src  vdd_logic 2

* Breakpoints every 5 ns over the vdda ramp and every 10 ns over the
* vdd_logic ramp, bench only, and every 1 ns while vdd_logic passes 20% to
* 80%. Latches and the start-up circuit snap as a rail passes a threshold
* voltage, and such an edge inside a long step ends the run. The vdda ramp
* stopped near 0.45 V without them, and the vdd_logic ramp after vdda near
* 0.66 V with 10 ns alone, where the up-shifters flip at full swing.
Vramp_analog ramp_analog 0 PULSE(0 1 $ANALOG_START_USu 5n 5n 5n 20n 500)
Rramp_analog ramp_analog 0 1k
Vramp_logic  ramp_logic  0 PULSE(0 1 $LOGIC_START_USu 10n 10n 10n 40n 250)
Rramp_logic  ramp_logic  0 1k
Vramp_shift  ramp_shift  0 PULSE(0 1 $SHIFT_START_USu 1n 1n 1n 4n 1000)
Rramp_shift  ramp_shift  0 1k

* Clock pin held low until both rails are up
Vclk      clk_src   0 PULSE(0 {vdd_logic} $CLOCK_EDGE_USu 2n 2n 4.998u 10u)
Rclk      clk_src   clk 200
Cclk      clk       0 50f

* Logic inputs: reset released once both rails are up, start seen at the
* first edge after the settling. rst_n is high for the first 0.1 us, because
* Icarus runs the asynchronous reset only on a falling edge, and without one
* the logic stays unknown. The flops reset on the level in silicon.
Vrst_n    rst_n     0 PWL(0 {vdd_logic} 0.1u {vdd_logic} 0.11u 0 $RELEASE_USu 0 $RELEASE_END_USu {vdd_logic})
Vstart    start     0 PWL(0 0 $START_RISE_USu 0 $START_RISE_END_USu {vdd_logic}
+                           $START_FALL_USu {vdd_logic} $START_FALL_END_USu 0)
