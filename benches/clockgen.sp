clockgen
* ============================================================================
* clockgen.sp  phase edges of the running loop against the clk edges
* ============================================================================

.include $ROOT/benches/edge_grid.inc
.include $ROOT/spice/core_sc.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/modulator.spice
.include $ROOT/spice/scitherm.spice

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------
Vdd       vdd_src   0  {vdd}
Rdd       vdd_src   vdda 2
Vlogic    vlog_src  0  {vdd_logic}
Rlogic    vlog_src  vdd_logic 2

* clk as in a conversion. chop_in toggles 1 ns after every rising edge from
* edge 3, so chop moves at every rising edge from edge 4, and the
* integrator reset ends at edge 2 (25 us).
Vclk      clk_src   0  PULSE(0 {vdd_logic} 5u 2n 2n 4.998u 10u)
Rclk      clk_src   clk 200
Cclk      clk       0  50f
Vchop     chop_src  0  PULSE(0 {vdd_logic} 35.001u 0.1n 0.1n 10u 20u)
Rchop     chop_src  chop 200
Vrst      rst_src   0  PWL(0 0 25.001u 0 25.0011u {vdd_logic})
Rrst      rst_src   rst_int_n 200
Rtest     test_q    0  200
Rtp       vtp       0  1k
Rtn       vtn       0  1k

Xdut vdda 0 vdd_logic clk rst_int_n chop test_q bs_logic vtp vtn scitherm
Cbs  bs_logic 0 5f
.include $ROOT/benches/op_anchor.inc

.control
set num_threads=1
option method=trap reltol=1e-3 chgtol=1e-13 pivtol=1e-16
save v(clk) v(vdda) v(bs_logic)
+ v(xdut.xloop.phi1) v(xdut.xloop.phi1e) v(xdut.xloop.phi2) v(xdut.xloop.phi2e)
+ v(xdut.xloop.phis_b) v(xdut.xloop.phic) v(xdut.xloop.phiq) v(xdut.xloop.chop)
+ v(xdut.xloop.chop_b)
+ v(xdut.xloop.bs) v(xdut.xloop.sum_p) v(xdut.xloop.sum_n)
+ v(xdut.xloop.xcore.phi2_run) v(xdut.xloop.xclock.chop_m) v(xdut.xloop.xclock.chop_mb)
+ v(xdut.xloop.xcore.phi1_run)
tran 1n 96u 0 1u

let failed = 0
let vh = 0.5*v(vdda)[0]

* ----------------------------------------------------------------------------
* Edges of the cycles from 65 to 95 us
* ----------------------------------------------------------------------------
let window_max = 0
let rise_last_max = 0
let fall_last_max = 0
let order_ok = 1
let settled_min = 1
let chop_margin_min = 1
let chop_b_margin_min = 1
foreach cycle 0 1 2
  let t0 = 65u + 10u*$cycle
  let tf = t0 + 5u
  let tr = t0 + 10u
  let e = vector(13)
  let e = e - 1
  meas tran e0  when v(xdut.xloop.phi1e)=$&vh fall=1 td=$&tf
  meas tran e1  when v(xdut.xloop.phi1)=$&vh  fall=1 td=$&tf
  meas tran e2  when v(xdut.xloop.phis_b)=$&vh fall=1 td=$&tf
  meas tran e3  when v(xdut.xloop.phic)=$&vh  rise=1 td=$&tf
  meas tran e4  when v(xdut.xloop.phic)=$&vh  fall=1 td=$&tf
  meas tran e5  when v(xdut.xloop.phis_b)=$&vh rise=1 td=$&tf
  meas tran e6  when v(xdut.xloop.phi2e)=$&vh rise=1 td=$&tf
  meas tran e7  when v(xdut.xloop.phi2)=$&vh  rise=1 td=$&tf
  meas tran e8  when v(xdut.xloop.phi2e)=$&vh fall=1 td=$&tr
  meas tran e9  when v(xdut.xloop.phi2)=$&vh  fall=1 td=$&tr
  meas tran e10 when v(xdut.xloop.xcore.phi2_run)=$&vh fall=1 td=$&tr
  meas tran e11 when v(xdut.xloop.phi1e)=$&vh rise=1 td=$&tr
  meas tran e12 when v(xdut.xloop.phi1)=$&vh  rise=1 td=$&tr
  let e[0] = e0
  let e[1] = e1
  let e[2] = e2
  let e[3] = e3
  let e[4] = e4
  let e[5] = e5
  let e[6] = e6
  let e[7] = e7
  let e[8] = e8
  let e[9] = e9
  let e[10] = e10
  let e[11] = e11
  let e[12] = e12
  if vecmin(e) < 0
    echo "ERROR: a phase edge is missing in cycle $cycle"
    let failed = 1
  end

  * order after the falling edge, then after the rising edge
  let gaps = vector(11)
  let gaps[0] = e1 - e0
  let gaps[1] = e2 - e1
  let gaps[2] = e3 - e2
  let gaps[3] = e4 - e3
  let gaps[4] = e5 - e4
  let gaps[5] = e6 - e5
  let gaps[6] = e7 - e6
  let gaps[7] = e9 - e8
  let gaps[8] = e10 - e9
  let gaps[9] = e12 - e11
  let gaps[10] = e11 - e10
  if vecmin(gaps) le 0
    let order_ok = 0
    echo "phase order broken in cycle $cycle"
    print gaps
  end

  * last phase edge after each clk edge
  let late = vector(2)
  let late[0] = e7 - tf
  let late[1] = e12 - tr
  if vecmax(late) > window_max
    let window_max = vecmax(late)
  end

  * last edge after each clk edge, with the gated run phases and the chop
  * master latch, which takes the new sign once phi1 has risen
  let tmaster = -1
  let tmaster_b = -1
  let run1 = -1
  let run2 = -1
  meas tran tmaster when v(xdut.xloop.xclock.chop_m)=$&vh cross=1 td=$&tr
  meas tran tmaster_b when v(xdut.xloop.xclock.chop_mb)=$&vh cross=1 td=$&tr
  meas tran run1 when v(xdut.xloop.xcore.phi1_run)=$&vh rise=1 td=$&tr
  meas tran run2 when v(xdut.xloop.xcore.phi2_run)=$&vh rise=1 td=$&tf
  if (tmaster < tr) | (tmaster > tr + 100n) | (tmaster_b < tr) | (tmaster_b > tr + 100n)
    echo "ERROR: the chop master latch did not move in cycle $cycle"
    let failed = 1
  end
  if (run1 < tr) | (run1 > tr + 100n)
    echo "ERROR: phi1_run did not rise in cycle $cycle"
    let failed = 1
  end
  if (run2 < tf) | (run2 > tf + 100n)
    echo "ERROR: phi2_run did not rise in cycle $cycle"
    let failed = 1
  end
  let rise_edges = vector(4)
  let rise_edges[0] = e12 - tr
  let rise_edges[1] = tmaster - tr
  let rise_edges[2] = tmaster_b - tr
  let rise_edges[3] = run1 - tr
  let rise_last = vecmax(rise_edges)
  let fall_last = e7 - tf
  if run2 - tf > fall_last
    let fall_last = run2 - tf
  end
  if rise_last > rise_last_max
    let rise_last_max = rise_last
  end
  if fall_last > fall_last_max
    let fall_last_max = fall_last
  end

  * chop moves after phi2_run falls and before phi1e rises
  let tchop = -1
  meas tran tchop when v(xdut.xloop.chop)=$&vh cross=1 td=$&tr
  if tchop > 0 and tchop < tr + 100n
    let margins = vector(2)
    let margins[0] = tchop - e10
    let margins[1] = e11 - tchop
    if vecmin(margins) < chop_margin_min
      let chop_margin_min = vecmin(margins)
    end
  end

  * chop_b, one gate behind chop, against the same phases
  let tchop_b = -1
  meas tran tchop_b when v(xdut.xloop.chop_b)=$&vh cross=1 td=$&tr
  if tchop_b > 0 and tchop_b < tr + 100n
    let margins = vector(2)
    let margins[0] = tchop_b - e10
    let margins[1] = e11 - tchop_b
    if vecmin(margins) < chop_b_margin_min
      let chop_b_margin_min = vecmin(margins)
    end
  end

  * passive sum at the strobe against its settled value at the end of phis
  meas tran sp_strobe find v(xdut.xloop.sum_p) at=$&e3
  meas tran sn_strobe find v(xdut.xloop.sum_n) at=$&e3
  meas tran sp_end    find v(xdut.xloop.sum_p) at=$&e5
  meas tran sn_end    find v(xdut.xloop.sum_n) at=$&e5
  let sum_strobe = sp_strobe - sn_strobe
  let sum_end = sp_end - sn_end
  if abs(sum_end) > 20m
    let settled = sum_strobe / sum_end
    if settled < settled_min
      let settled_min = settled
    end
  end
  let sum_strobe_mv = 1e3*sum_strobe
  let sum_end_mv = 1e3*sum_end
  echo "sum_strobe_mv = $&sum_strobe_mv"
  echo "sum_settled_mv = $&sum_end_mv"
end

if chop_margin_min ge 1 or chop_b_margin_min ge 1
  echo "ERROR: no chop change seen"
  let failed = 1
end
if failed > 0
  echo "ERROR: clockgen bench failed"
  quit 1
end

* Edges of the last cycle against their clk edges, in ns
let phi1e_off_ns   = 1e9*(e0 - tf)
let phi1_off_ns    = 1e9*(e1 - tf)
let phis_on_ns     = 1e9*(e2 - tf)
let phic_on_ns     = 1e9*(e3 - tf)
let phic_off_ns    = 1e9*(e4 - tf)
let phis_off_ns    = 1e9*(e5 - tf)
let phi2e_on_ns    = 1e9*(e6 - tf)
let phi2_on_ns     = 1e9*(e7 - tf)
let phi2e_off_ns   = 1e9*(e8 - tr)
let phi2_off_ns    = 1e9*(e9 - tr)
let phi2_run_off_ns = 1e9*(e10 - tr)
let phi1e_on_ns    = 1e9*(e11 - tr)
let phi1_on_ns     = 1e9*(e12 - tr)
echo "phi1e_off_ns = $&phi1e_off_ns"
echo "phi1_off_ns = $&phi1_off_ns"
echo "phis_on_ns = $&phis_on_ns"
echo "phic_on_ns = $&phic_on_ns"
echo "phic_off_ns = $&phic_off_ns"
echo "phis_off_ns = $&phis_off_ns"
echo "phi2e_on_ns = $&phi2e_on_ns"
echo "phi2_on_ns = $&phi2_on_ns"
echo "phi2e_off_ns = $&phi2e_off_ns"
echo "phi2_off_ns = $&phi2_off_ns"
echo "phi2_run_off_ns = $&phi2_run_off_ns"
echo "phi1e_on_ns = $&phi1e_on_ns"
echo "phi1_on_ns = $&phi1_on_ns"

let window_ns = 1e9*window_max
let rise_last_ns = 1e9*rise_last_max
let fall_last_ns = 1e9*fall_last_max
let chop_margin_ns = 1e9*chop_margin_min
let chop_b_margin_ns = 1e9*chop_b_margin_min
let sum_settled_pct = 100*settled_min
echo "window_ns = $&window_ns"
echo "rise_last_ns = $&rise_last_ns"
echo "fall_last_ns = $&fall_last_ns"
echo "phase_order = $&order_ok"
echo "chop_margin_ns = $&chop_margin_ns"
echo "chop_b_margin_ns = $&chop_b_margin_ns"
echo "sum_settled_pct = $&sum_settled_pct"
.endc
.end
