clockgen
* ============================================================================
* clockgen.sp  phase order, gaps, edges and current of the clock generator
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The supplies ramp up from zero because the latches have no reliable
* operating point in ngspice. The run starts with uic.
Vdd      vdda       0  PWL(0 0 1u {vdd})
Vshift   vdd_shift  0  PWL(0 0 1u {vdd})
Vlogic   vdd_logic  0  PWL(0 0 1u {vdd_logic})

* ----------------------------------------------------------------------------
* Clock and chop request through standard cells and up-shifters
* ----------------------------------------------------------------------------
* chop_in toggles 3 ns after every rising clock edge.
Vclk     clk_src   0  PULSE(0 {vdd_logic} 2u 1n 1n 5u 10u)
Vchop    chop_src  0  PULSE(0 {vdd_logic} 2.003u 1n 1n 10u 20u)
Rclk     clk_src   clk_a   1k
Rchop    chop_src  chop_a  1k
Xbclk    clk_l  clk_a  vdd_logic 0 sg13g2_buf_1
Xbchop   chop_l chop_a vdd_logic 0 sg13g2_buf_1
Xuclk    vdd_logic vdd_shift 0 clk_l  clk  clk_nc  upshift
Xuchop   vdd_logic vdd_shift 0 chop_l chop_in chop_nc upshift
Cclk_nc  clk_nc  0  5f
Cchop_nc chop_nc 0  5f

* ----------------------------------------------------------------------------
* Clock generator and its switch loads
* ----------------------------------------------------------------------------
Xdut     vdda 0 clk chop_in phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b
+        phis phis_b phic phic_b phiq phiq_b chop chop_b clockgen
Cphi1    phi1    0  300f
Cphi1_b  phi1_b  0  300f
Cphi1e   phi1e   0  300f
Cphi1e_b phi1e_b 0  300f
Cphi2    phi2    0  300f
Cphi2_b  phi2_b  0  300f
Cphi2e   phi2e   0  300f
Cphi2e_b phi2e_b 0  300f
Cphis    phis    0  150f
Cphis_b  phis_b  0  150f
Cphiq    phiq    0  150f
Cphiq_b  phiq_b  0  150f
Cphic    phic    0  50f
Cphic_b  phic_b  0  50f
Cchop    chop    0  100f
Cchop_b  chop_b  0  100f

.control
set num_threads=1
tran 1n 60u 0 100n uic
rusage all
let last = length(v(vdda)) - 1
let vh = 0.5*v(vdda)[last]
let vlo = 0.1*v(vdda)[last]
let vhi = 0.9*v(vdda)[last]
let failed = 0

* The last cycle is measured. The clock rises at 52 us and falls at 57 us.

* edges after the falling clock
let t1e_fall = -1
let t1_fall = -1
let ts_rise = -1
let tc_rise = -1
let tc_fall = -1
let ts_fall = -1
let t2e_rise = -1
let t2_rise = -1
let tq_fall = -1
meas tran t1e_fall when v(phi1e)=$&vh fall=1 td=56u
meas tran t1_fall  when v(phi1)=$&vh  fall=1 td=56u
meas tran ts_rise  when v(phis)=$&vh  rise=1 td=56u
meas tran tc_rise  when v(phic)=$&vh  rise=1 td=56u
meas tran tc_fall  when v(phic)=$&vh  fall=1 td=56u
meas tran ts_fall  when v(phis)=$&vh  fall=1 td=56u
meas tran t2e_rise when v(phi2e)=$&vh rise=1 td=56u
meas tran t2_rise  when v(phi2)=$&vh  rise=1 td=56u
meas tran tq_fall  when v(phiq)=$&vh  fall=1 td=56u

* edges after the rising clock
let t2e_fall = -1
let t2_fall = -1
let t1e_rise = -1
let t1_rise = -1
let tchop = -1
meas tran t2e_fall when v(phi2e)=$&vh fall=1 td=51u
meas tran t2_fall  when v(phi2)=$&vh  fall=1 td=51u
meas tran t1e_rise when v(phi1e)=$&vh rise=1 td=51u
meas tran t1_rise  when v(phi1)=$&vh  rise=1 td=51u
meas tran tchop    when v(chop)=$&vh  cross=1 td=51u

let times = vector(14)
let times[0] = t1e_fall
let times[1] = t1_fall
let times[2] = ts_rise
let times[3] = tc_rise
let times[4] = tc_fall
let times[5] = ts_fall
let times[6] = t2e_rise
let times[7] = t2_rise
let times[8] = tq_fall
let times[9] = t2e_fall
let times[10] = t2_fall
let times[11] = t1e_rise
let times[12] = t1_rise
let times[13] = tchop
if vecmin(times) < 0
  echo "ERROR: a phase edge is missing"
  let failed = 1
end

* gaps in order
let phase2_rise = vector(2)
let phase2_rise[0] = t2e_rise
let phase2_rise[1] = t2_rise
let phase1_rise = vector(2)
let phase1_rise[0] = t1e_rise
let phase1_rise[1] = t1_rise
let gap_phi1e_phi1 = t1_fall - t1e_fall
let gap_phi1_phis = ts_rise - t1_fall
let gap_phis_phic = tc_rise - ts_rise
let gap_phiq_phic = tc_rise - tq_fall
let phic_width = tc_fall - tc_rise
let gap_phic_phis = ts_fall - tc_fall
let gap_phis_phi2 = vecmin(phase2_rise) - ts_fall
let gap_after_phi1 = vecmin(phase2_rise) - t1_fall
let gap_phi2e_phi2 = t2_fall - t2e_fall
let gap_phi2_phi1 = vecmin(phase1_rise) - t2_fall
let chop_after_phi2 = tchop - t2_fall
let chop_before_phi1 = vecmin(phase1_rise) - tchop
let gaps = vector(12)
let gaps[0] = gap_phi1e_phi1
let gaps[1] = gap_phi1_phis
let gaps[2] = gap_phis_phic
let gaps[3] = gap_phiq_phic
let gaps[4] = phic_width
let gaps[5] = gap_phic_phis
let gaps[6] = gap_phis_phi2
let gaps[7] = gap_after_phi1
let gaps[8] = gap_phi2e_phi2
let gaps[9] = gap_phi2_phi1
let gaps[10] = chop_after_phi2
let gaps[11] = chop_before_phi1
if vecmin(gaps) <= 0
  echo "ERROR: phases out of order, gaps in s:"
  print gaps
  let failed = 1
end

* slowest 10-90 edge over every output
let edge_max = 0
foreach node phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b phis phis_b phic phic_b phiq phiq_b chop chop_b
  let t_r = -1
  let t_f = -1
  meas tran t_r trig v($node) val=$&vlo rise=1 td=40u targ v($node) val=$&vhi rise=1 td=40u
  meas tran t_f trig v($node) val=$&vhi fall=1 td=40u targ v($node) val=$&vlo fall=1 td=40u
  if (t_r <= 0) | (t_f <= 0)
    echo "ERROR: no full edge on $node"
    let failed = 1
  end
  let edges = vector(3)
  let edges[0] = edge_max
  let edges[1] = t_r
  let edges[2] = t_f
  let edge_max = vecmax(edges)
end

* supply current over one cycle
meas tran i_avg avg i(Vdd) from=50u to=60u

if failed > 0
  echo "ERROR: clockgen bench failed"
  quit 1
end
let gap_phi1e_phi1_ns = 1e9*gap_phi1e_phi1
let gap_phi1_phis_ns = 1e9*gap_phi1_phis
let gap_phis_phic_ns = 1e9*gap_phis_phic
let gap_phiq_phic_ns = 1e9*gap_phiq_phic
let phic_width_ns = 1e9*phic_width
let gap_phic_phis_ns = 1e9*gap_phic_phis
let gap_phis_phi2_ns = 1e9*gap_phis_phi2
let gap_after_phi1_ns = 1e9*gap_after_phi1
let gap_phi2e_phi2_ns = 1e9*gap_phi2e_phi2
let gap_phi2_phi1_ns = 1e9*gap_phi2_phi1
let chop_after_phi2_ns = 1e9*chop_after_phi2
let chop_before_phi1_ns = 1e9*chop_before_phi1
let edge_ns = 1e9*edge_max
let iavg_na = -1e9*i_avg
echo "gap_phi1e_phi1_ns = $&gap_phi1e_phi1_ns"
echo "gap_phi1_phis_ns = $&gap_phi1_phis_ns"
echo "gap_phis_phic_ns = $&gap_phis_phic_ns"
echo "gap_phiq_phic_ns = $&gap_phiq_phic_ns"
echo "phic_width_ns = $&phic_width_ns"
echo "gap_phic_phis_ns = $&gap_phic_phis_ns"
echo "gap_phis_phi2_ns = $&gap_phis_phi2_ns"
echo "gap_after_phi1_ns = $&gap_after_phi1_ns"
echo "gap_phi2e_phi2_ns = $&gap_phi2e_phi2_ns"
echo "gap_phi2_phi1_ns = $&gap_phi2_phi1_ns"
echo "chop_after_phi2_ns = $&chop_after_phi2_ns"
echo "chop_before_phi1_ns = $&chop_before_phi1_ns"
echo "edge_ns = $&edge_ns"
echo "iavg_na = $&iavg_na"
.endc
.end
