startup
* ============================================================================
* startup.sp  PTAT reference start-up from a zero state
* ============================================================================

.param ramp=10u
.csparam ramp_end={ramp}

* ----------------------------------------------------------------------------
* Supply and control levels
* ----------------------------------------------------------------------------
Vdd      vdda  0  pwl(0 0 {ramp} {vdd})
Rphi1    phi1  0  10k
Rphi2    phi2  0  10k
Rbs      bs    0  10k
Rbs_b    bs_b  vdda  10k

* ----------------------------------------------------------------------------
* Reference and its loads
* ----------------------------------------------------------------------------
xref  vdda 0 vbp vbpc vbn vbnc vcm vocm  ptat_ref
xfe   vdda 0 vbp vbpc phi1 phi2 bs_b vbe_p vbe_n swap swap_b frontend

* OTA and comparator bias, five NMOS and five PMOS cascoded units
xn1  nc1 vbn  0    0    sg13_hv_nmos w=1u l=10u
xn2  nc2 vbn  0    0    sg13_hv_nmos w=1u l=10u
xn3  nc3 vbn  0    0    sg13_hv_nmos w=1u l=10u
xn4  nc4 vbn  0    0    sg13_hv_nmos w=1u l=10u
xn5  nc5 vbn  0    0    sg13_hv_nmos w=1u l=10u
xnc1 vdda vbnc nc1 0    sg13_hv_nmos w=1u l=1u
xnc2 vdda vbnc nc2 0    sg13_hv_nmos w=1u l=1u
xnc3 vdda vbnc nc3 0    sg13_hv_nmos w=1u l=1u
xnc4 vdda vbnc nc4 0    sg13_hv_nmos w=1u l=1u
xnc5 vdda vbnc nc5 0    sg13_hv_nmos w=1u l=1u
xp1  pc1 vbp  vdda vdda sg13_hv_pmos w=2u l=20u
xp2  pc2 vbp  vdda vdda sg13_hv_pmos w=2u l=20u
xp3  pc3 vbp  vdda vdda sg13_hv_pmos w=2u l=20u
xp4  pc4 vbp  vdda vdda sg13_hv_pmos w=2u l=20u
xp5  pc5 vbp  vdda vdda sg13_hv_pmos w=2u l=20u
xpc1 0   vbpc pc1  vdda sg13_hv_pmos w=2u l=1u
xpc2 0   vbpc pc2  vdda sg13_hv_pmos w=2u l=1u
xpc3 0   vbpc pc3  vdda sg13_hv_pmos w=2u l=1u
xpc4 0   vbpc pc4  vdda sg13_hv_pmos w=2u l=1u
xpc5 0   vbpc pc5  vdda sg13_hv_pmos w=2u l=1u

* Sampling top plates on vcm, CMFB and bottom-plate returns on vocm
xcvcm  vcm  0  cap_cmim w=20e-6 l=20e-6 m=1
xcvocm vocm 0  cap_cmim w=20e-6 l=20e-6 m=1

* ----------------------------------------------------------------------------
* Reference current against VT ln K / R
* ----------------------------------------------------------------------------
* The current and the voltage are read on the rppd, so R and the target come
* from this run and this corner.
Btemp  tkelvin 0  v=temper+273.15

.control
set num_threads=1
save v(xref.degen) v(tkelvin) @n.xref.xr1.nr1[ibody]
let tstop = ramp_end + 120e-6
tran 20n $&tstop uic

let iref   = -@n.xref.xr1.nr1[ibody]
let vres   = v(xref.degen)
let last   = length(time) - 1
let rres   = vres[last] / iref[last]
let vt     = 1.380649e-23 * v(tkelvin)[last] / 1.602176634e-19
let target = vt * ln(8) / rres
let below  = iref lt (0.95 * target)
let tlast  = vecmax(time * below)
let settle = (tlast - ramp_end) * 1e6
if settle < 0
  let settle = 0
end

let iref_ua   = iref[last] * 1e6
let target_ua = target * 1e6
echo "iref_ua = $&iref_ua"
echo "target_ua = $&target_ua"
* A current still below the target at the end of the run has a settle time
* of at least the whole window after the ramp, which is printed so that a
* dead reference fails the row.
if below[last] > 0
  let settle = (time[last] - ramp_end) * 1e6
  echo "note: reference current below 95% of VT ln K / R at the end of the run"
end
echo "settle_us = $&settle"
.endc
.end
