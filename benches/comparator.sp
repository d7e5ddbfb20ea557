comparator
* ============================================================================
* comparator.sp  decision time, preset, offset and current of the comparator
* ============================================================================

.include sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd      vdda       0  {vdd}
Vlogic   vdd_logic  0  {vdd_logic}

* ----------------------------------------------------------------------------
* Strobe, 8 ns wide with 1 ns edges through 2 k
* ----------------------------------------------------------------------------
* Twelve single strobes 1 us apart, 160 at 100 ns on the offset ramp,
* then four at the 100 kHz clock rate for the supply current. The three
* trains add in series.
Vstrobe_single  strobe_1    0         PULSE(0 {vdd} 1u    1n 1n 8n 1u   12)
Vstrobe_ramp    strobe_2    strobe_1  PULSE(0 {vdd} 13.1u 1n 1n 8n 100n 160)
Vstrobe_clock   strobe_src  strobe_2  PULSE(0 {vdd} 30u   1n 1n 8n 10u  4)
Rphic           strobe_src  phic      2k

* ----------------------------------------------------------------------------
* Integrator reset
* ----------------------------------------------------------------------------
* High at power-up, after each test of a positive decision and before the
* offset ramp.
Vrst  rst_src  0  PWL(0 {vdd} 0.5u {vdd} 0.501u 0
+                     3.3u 0 3.301u {vdd} 3.7u {vdd} 3.701u 0
+                     6.3u 0 6.301u {vdd} 6.7u {vdd} 6.701u 0
+                     9.3u 0 9.301u {vdd} 9.7u {vdd} 9.701u 0
+                     12.3u 0 12.301u {vdd} 12.7u {vdd} 12.701u 0)
Rrst  rst_src  rst  2k

* ----------------------------------------------------------------------------
* Inputs on the passive-sum capacitance
* ----------------------------------------------------------------------------
* Levels change halfway between strobes. Each small input is strobed once
* from bs = 0 and once from bs = 1, so one of the two moves bs whatever the
* decision. Then a ramp from -10 to 90 mV finds the offset, and the last
* four strobes alternate. The large levels of 100 mV clear the designed
* offset of about 32 mV and its mismatch.
Vdiff  diff  0  PWL(0 100m 1.5u 100m 1.501u -100m 2.5u -100m 2.501u 100m
+                   3.5u 100m 3.501u 1m 4.5u 1m 4.501u 100m 5.5u 100m 5.501u 1m
+                   6.5u 1m 6.501u 0 7.5u 0 7.501u 100m 8.5u 100m 8.501u 0
+                   9.5u 0 9.501u -1m 10.5u -1m 10.501u 100m 11.5u 100m 11.501u -1m
+                   12.5u -1m 12.501u -10m 13.0u -10m 29.0u 90m
+                   29.5u 90m 29.501u 100m 35u 100m 35.001u -100m 45u -100m 45.001u 100m
+                   55u 100m 55.001u -100m)
Vcm    cm  0  1.1
Esrc_p  src_p  cm  diff  0  0.5
Esrc_n  src_n  cm  diff  0  -0.5

* Each sum node is 450 fF behind a sum-phase switch.
Xsw_p  src_p  inp  vdda  0  vdda  0  sw_tg
Xsw_n  src_n  inn  vdda  0  vdda  0  sw_tg
XCsum_p  inp  0  cap_cmim w=17.3u l=17.3u
XCsum_n  inn  0  cap_cmim w=17.3u l=17.3u

* ----------------------------------------------------------------------------
* Comparator and its loads
* ----------------------------------------------------------------------------
Xdut     vdda 0 inp inn phic rst bs bs_b comparator
Cbank    bs    0  100f
Cbank_b  bs_b  0  100f
Xdown    vdd_logic 0 bs bs_logic downshift
Xsink    sink bs_logic vdd_logic 0 sg13g2_buf_1

.control
set num_threads=1
save v(phic) v(rst) v(bs) v(bs_b) v(diff) v(vdda) i(Vdd)
+ v(xdut.tail) v(xdut.x1) v(xdut.x2) v(xdut.outp) v(xdut.outn)
+ v(xdut.set) v(xdut.reset) v(xdut.q) v(xdut.q_b)
tran 2n 61u
let last = length(v(vdda)) - 1
let vh = 0.5*v(vdda)[last]
let vlow = 0.1*v(vdda)[last]
let vhigh = 0.9*v(vdda)[last]
let failed = 0

* ----------------------------------------------------------------------------
* Known decisions at 100 mV
* ----------------------------------------------------------------------------
* A level at ground can read a few nV below zero, so the -1 placeholder of
* an unmeasured value is tested against -0.5.
let bs_1 = -1
let bs_2 = -1
let bs_3 = -1
meas tran bs_1 find v(bs) at=1.5u
meas tran bs_2 find v(bs) at=2.5u
meas tran bs_3 find v(bs) at=3.25u
if (bs_1 < vhigh) | (bs_2 > vlow) | (bs_2 < -0.5) | (bs_3 < vhigh)
  echo "ERROR: wrong decision at 100 mV: $&bs_1 $&bs_2 $&bs_3"
  let failed = 1
end
let t_rise = -1
let t_fall = -1
meas tran t_rise trig v(phic) val=$&vh td=0.9u rise=1 targ v(bs) val=$&vh td=0.9u rise=1
meas tran t_fall trig v(phic) val=$&vh td=1.9u rise=1 targ v(bs) val=$&vh td=1.9u fall=1
if (t_rise <= 0) | (t_rise > 8n) | (t_fall <= 0) | (t_fall > 8n)
  echo "ERROR: bs did not follow a 100 mV input within the strobe: $&t_rise $&t_fall"
  let failed = 1
end

* ----------------------------------------------------------------------------
* Preset
* ----------------------------------------------------------------------------
let bs_reset = -1
let bs_b_reset = -1
let t_preset = -1
meas tran bs_reset   find v(bs)   at=3.65u
meas tran bs_b_reset find v(bs_b) at=3.65u
meas tran t_preset trig v(rst) val=$&vh td=3.2u rise=1 targ v(bs) val=$&vh td=3.2u fall=1
if (bs_reset > vlow) | (bs_reset < -0.5) | (bs_b_reset < vhigh) | (t_preset <= 0) | (t_preset > 20n)
  echo "ERROR: rst did not preset bs to 0: $&bs_reset $&bs_b_reset $&t_preset"
  let failed = 1
end
let bs_start = -1
meas tran bs_start find v(bs) at=0.45u
if (bs_start > vlow) | (bs_start < -0.5)
  echo "ERROR: bs is not 0 in reset after power-up: $&bs_start"
  let failed = 1
end

* ----------------------------------------------------------------------------
* Small inputs, each strobed from bs = 0 and from bs = 1
* ----------------------------------------------------------------------------
* The strobe from the state opposite to the decision times it.
let decision = vector(3)
let decide_ns = vector(3)
let index = 0
foreach start 4u 7u 10u
  let from_zero = -1
  let from_one = -1
  let t_up = -1
  let t_down = -1
  let from_zero_time = $start + 8n
  let from_one_time = $start + 2u + 8n
  let from_zero_td = $start - 0.1u
  let from_one_td = $start + 1.9u
  meas tran from_zero find v(bs) at=$&from_zero_time
  meas tran from_one  find v(bs) at=$&from_one_time
  meas tran t_up   trig v(phic) val=$&vh td=$&from_zero_td rise=1 targ v(bs) val=$&vh td=$&from_zero_td rise=1
  meas tran t_down trig v(phic) val=$&vh td=$&from_one_td  rise=1 targ v(bs) val=$&vh td=$&from_one_td  fall=1
  if (from_zero < -0.5) | (from_one < -0.5)
    echo "ERROR: no decision measured for the strobes at $start"
    let failed = 1
  end
  if (from_zero > vhigh) & (from_one > vhigh) & (t_up > 0) & (t_up < 8n)
    let decision[index] = 1
    let decide_ns[index] = 1e9*t_up
  else
    if (from_zero < vlow) & (from_one < vlow) & (t_down > 0) & (t_down < 8n)
      let decision[index] = 0
      let decide_ns[index] = 1e9*t_down
    else
      echo "ERROR: unresolved or state-dependent decision at $start: $&from_zero $&from_one $&t_up $&t_down"
      let failed = 1
    end
  end
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Internal nodes settle within the strobe and the precharge
* ----------------------------------------------------------------------------
* At the 0 V strobes every node must sit within 10 % of a rail 7 ns after
* phic rises, and move less than that between 6 ns and 280 ns after it falls.
* The late read comes before the rst edge at 9.3 us, which presets a 1 left
* by the strobe at 9 us.
let worst_rail = 0
let worst_step = 0
foreach start 7u 9u
  foreach node tail x1 x2 outp outn set reset q q_b
    let strobed = -1e99
    let early = -1e99
    let late = -1e99
    let strobed_time = $start + 7n
    let early_time = $start + 16n
    let late_time = $start + 290n
    meas tran strobed find v(xdut.{$node}) at=$&strobed_time
    meas tran early   find v(xdut.{$node}) at=$&early_time
    meas tran late    find v(xdut.{$node}) at=$&late_time
    if (strobed < -1e98) | (early < -1e98) | (late < -1e98)
      echo "ERROR: node $node was not measured after the strobe at $start"
      let failed = 1
    end
    let rail = abs(strobed)
    if abs(v(vdda)[last] - strobed) < rail
      let rail = abs(v(vdda)[last] - strobed)
    end
    if rail > worst_rail
      let worst_rail = rail
    end
    let step = abs(late - early)
    if step > worst_step
      let worst_step = step
    end
  end
end
if (worst_rail > vlow) | (worst_step > vlow)
  echo "ERROR: a comparator node is still moving: $&worst_rail V from a rail, $&worst_step V step"
  let failed = 1
end

* ----------------------------------------------------------------------------
* Offset from the input ramp
* ----------------------------------------------------------------------------
let t_flip = -1
let v_flip = -1
meas tran t_flip when v(bs)=$&vh rise=1 td=13.0u
if (t_flip > 13.0u) & (t_flip < 29.0u)
  meas tran v_flip find v(diff) at=$&t_flip
else
  echo "ERROR: bs never rose on the offset ramp"
  let failed = 1
end

* ----------------------------------------------------------------------------
* Supply current over two clock periods with a rising and a falling bs
* ----------------------------------------------------------------------------
let i_avg = 1
meas tran i_avg avg i(Vdd) from=39u to=59u
if i_avg > 0
  echo "ERROR: no supply current measured"
  let failed = 1
end

if failed > 0
  echo "ERROR: comparator bench failed"
  quit 1
end
let decide_1mv_ns   = decide_ns[0]
let decide_0mv_ns   = decide_ns[1]
let decide_m1mv_ns  = decide_ns[2]
let decision_1mv    = decision[0]
let decision_0mv    = decision[1]
let decision_m1mv   = decision[2]
let resolve_ns      = 1e9*t_rise
let resolve_fall_ns = 1e9*t_fall
let preset_ns       = 1e9*t_preset
let settle_rail_mv  = 1e3*worst_rail
let settle_step_mv  = 1e3*worst_step
let offset_mv       = 1e3*v_flip
let iavg_na         = -1e9*i_avg
echo "decide_1mv_ns = $&decide_1mv_ns"
echo "decide_0mv_ns = $&decide_0mv_ns"
echo "decide_m1mv_ns = $&decide_m1mv_ns"
echo "decision_1mv = $&decision_1mv"
echo "decision_0mv = $&decision_0mv"
echo "decision_m1mv = $&decision_m1mv"
echo "resolve_ns = $&resolve_ns"
echo "resolve_ns = $&resolve_fall_ns"
echo "preset_ns = $&preset_ns"
echo "settle_rail_mv = $&settle_rail_mv"
echo "settle_step_mv = $&settle_step_mv"
echo "offset_mv = $&offset_mv"
echo "iavg_na = $&iavg_na"
.endc
.end
