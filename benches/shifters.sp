shifters
* ============================================================================
* shifters.sp  level shifter delays, edges and static currents
* ============================================================================

.include sg13g2_stdcell.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd      vdda       0  {vdd}
Vdrive   vdd_drive  0  {vdd_logic}
Vup      vdd_up     0  {vdd_logic}
Vdown    vdd_down   0  {vdd_logic}
Vload    vdd_load   0  {vdd_logic}

* ----------------------------------------------------------------------------
* 1.2 V stimulus through a standard cell
* ----------------------------------------------------------------------------
Vsrc     src        0  PULSE(0 {vdd_logic} 2u 1n 1n 5u 10u)
Rsrc     src        a  1k
Xdrive   lin a vdd_drive 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Up-shifter into 100 fF, then the down-shifter and its standard cell
* ----------------------------------------------------------------------------
Xup      vdd_up vdda 0 lin hout upshift
Cout     hout    0  100f
Xdown    vdd_down 0 hout dout downshift
Cdin     dout    0  5f
Xsink    sink dout vdd_load 0 sg13g2_buf_1

.control
set num_threads=1
tran 0.1n 24u
let last = length(v(vdda)) - 1
let vh = 0.5*v(vdda)[last]
let vl = 0.5*v(vdd_up)[last]
let vlo = 0.2*vh
let vhi = 1.8*vh

* up-shifter delays and edges, with the output inverted
meas tran t_up_rise   trig v(lin) val=$&vl fall=2 targ v(hout) val=$&vh rise=2
meas tran t_up_fall   trig v(lin) val=$&vl rise=2 targ v(hout) val=$&vh fall=2
meas tran t_out_r     trig v(hout) val=$&vlo rise=2 targ v(hout) val=$&vhi rise=2
meas tran t_out_f     trig v(hout) val=$&vhi fall=2 targ v(hout) val=$&vlo fall=2

* down-shifter delays
meas tran t_down_rise trig v(hout) val=$&vh rise=2 targ v(dout) val=$&vl rise=2
meas tran t_down_fall trig v(hout) val=$&vh fall=2 targ v(dout) val=$&vl fall=2

* static currents late in each half period, averages over one period
meas tran i_up_hi  avg i(Vdd)   from=15.5u to=16.5u
meas tran i_up_lo  avg i(Vdd)   from=20.5u to=21.5u
meas tran i_dn_hi  avg i(Vdown) from=15.5u to=16.5u
meas tran i_dn_lo  avg i(Vdown) from=20.5u to=21.5u
meas tran i_up     avg i(Vdd)   from=12u to=22u
meas tran i_upl    avg i(Vup)   from=12u to=22u
meas tran i_dn     avg i(Vdown) from=12u to=22u

let up_rise_ns = 1e9*t_up_rise
let up_fall_ns = 1e9*t_up_fall
let up_edge_ns = 1e9*max(t_out_r, t_out_f)
let down_rise_ns = 1e9*t_down_rise
let down_fall_ns = 1e9*t_down_fall
let up_static_hi_na = -1e9*i_up_hi
let up_static_lo_na = -1e9*i_up_lo
let down_static_hi_na = -1e9*i_dn_hi
let down_static_lo_na = -1e9*i_dn_lo
let up_iavg_na = -1e9*i_up
let up_logic_iavg_na = -1e9*i_upl
let down_iavg_na = -1e9*i_dn
echo "up_rise_ns = $&up_rise_ns"
echo "up_fall_ns = $&up_fall_ns"
echo "up_edge_ns = $&up_edge_ns"
echo "down_rise_ns = $&down_rise_ns"
echo "down_fall_ns = $&down_fall_ns"
echo "up_static_na = $&up_static_hi_na"
echo "up_static_na = $&up_static_lo_na"
echo "down_static_na = $&down_static_hi_na"
echo "down_static_na = $&down_static_lo_na"
echo "up_iavg_na = $&up_iavg_na"
echo "up_logic_iavg_na = $&up_logic_iavg_na"
echo "down_iavg_na = $&down_iavg_na"
.endc
.end
