comparator
* ============================================================================
* comparator.sp  decision time, offset and current of the comparator
* ============================================================================

.include sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd      vdda       0  {vdd}
Vlogic   vdd_logic  0  {vdd_logic}

* ----------------------------------------------------------------------------
* Strobe
* ----------------------------------------------------------------------------
* Four strobes of 300 ns at 100 kHz, then one every 400 ns for the offset ramp.
Vslow    strobe_slow 0  PULSE(0 {vdd} 2u 3n 3n 300n 10u)
Vfast    strobe_fast 0  PULSE(0 {vdd} 40.2u 3n 3n 150n 400n)
Bstrobe  strobe     0  V = time < 40u ? v(strobe_slow) : v(strobe_fast)
Bstrobe_b strobe_b  0  V = {vdd} - v(strobe)
Rphic    strobe     phic    2k
Rphic_b  strobe_b   phic_b  2k

* ----------------------------------------------------------------------------
* Inputs on the passive-sum capacitance
* ----------------------------------------------------------------------------
* Plus and minus 1 mV at the four slow strobes, then a ramp from -20 to 20 mV.
Vdiff    diff  0  PWL(0 1m 7u 1m 7.01u -1m 17u -1m 17.01u 1m 27u 1m 27.01u -1m
+                     36u -1m 40u -20m 72u 20m)
Vcm      cm    0  1.1
Esrc_p   src_p cm diff 0  0.5
Esrc_n   src_n cm diff 0 -0.5
Rin_p    src_p inp  100k
Rin_n    src_n inn  100k
XCin_p   inp   0  cap_cmim w=22u l=22u
XCin_n   inn   0  cap_cmim w=22u l=22u

* ----------------------------------------------------------------------------
* Comparator and its loads
* ----------------------------------------------------------------------------
Xdut     vdda 0 inp inn phic phic_b bs bs_b comparator
Cbank    bs    0  100f
Cbank_b  bs_b  0  100f
Xdown    vdd_logic 0 bs bs_logic downshift
Xsink    sink bs_logic vdd_logic 0 sg13g2_buf_1

.control
set num_threads=1
save v(phic) v(bs) v(diff) v(vdda) i(Vdd)
tran 10n 72u
let last = length(v(vdda)) - 1
let vh = 0.5*v(vdda)[last]
let failed = 0

* decisions at the slow strobes
let bs_1 = -1
let bs_2 = -1
let bs_3 = -1
let bs_4 = -1
meas tran bs_1 find v(bs) at=11.9u
meas tran bs_2 find v(bs) at=21.9u
meas tran bs_3 find v(bs) at=31.9u
meas tran bs_4 find v(bs) at=39.9u
if (bs_1 < vh) | (bs_2 > vh) | (bs_3 < vh) | (bs_4 > vh)
  echo "ERROR: wrong decision at 1 mV: $&bs_1 $&bs_2 $&bs_3 $&bs_4"
  let failed = 1
end

* strobe to bs valid, both signs
let t_plus = -1
let t_minus = -1
meas tran t_plus  trig v(phic) val=$&vh td=21u rise=1 targ v(bs) val=$&vh td=21u rise=1
meas tran t_minus trig v(phic) val=$&vh td=31u rise=1 targ v(bs) val=$&vh td=31u fall=1
if (t_plus <= 0) | (t_minus <= 0)
  echo "ERROR: bs did not resolve after the strobe"
  let failed = 1
end

* offset from the input ramp
let t_flip = -1
let v_flip = -1
meas tran t_flip when v(bs)=$&vh rise=1 td=40.1u
if t_flip > 0
  meas tran v_flip find v(diff) at=$&t_flip
else
  echo "ERROR: bs never rose on the offset ramp"
  let failed = 1
end

* supply current over two toggling decisions
meas tran i_avg avg i(Vdd) from=11.9u to=31.9u

if failed > 0
  echo "ERROR: comparator bench failed"
  quit 1
end
let resolve_plus_ns = 1e9*t_plus
let resolve_minus_ns = 1e9*t_minus
let offset_mv = 1e3*v_flip
let iavg_na = -1e9*i_avg
echo "resolve_ns = $&resolve_plus_ns"
echo "resolve_ns = $&resolve_minus_ns"
echo "offset_mv = $&offset_mv"
echo "iavg_na = $&iavg_na"
.endc
.end
