bank_ratio
* ============================================================================
* bank_ratio.sp  bank A to bank B ratio through the core switches
* ============================================================================

.include $ROOT/spice/core_sc.spice

.param vh={vdd}

Vdd    vdda  0  {vdd}

* ----------------------------------------------------------------------------
* References and OTA pins
* ----------------------------------------------------------------------------
* The OTA inputs are held at vcm by ammeters, so each reads the charge that
* its top plate takes from a driven bottom plate.
Vcm    vcm      0  1.1
Vocm   vocm     0  1.9
Vinp   ota_inp  0  1.1
Vinn   ota_inn  0  1.1
Voutp  ota_outp 0  1.9
Voutn  ota_outn 0  1.9
Vsump  sum_p    0  1.1
Vsumn  sum_n    0  1.1

* Front-end nodes through 2 k
Vsp    sp_src   0  dc 0.6 ac 1
Rsp    sp_src   s_p  2k
Vsn    sn_src   0  dc 0.6 ac 0
Rsn    sn_src   s_n  2k

* ----------------------------------------------------------------------------
* Phases held for integrator 1's amplifying phase
* ----------------------------------------------------------------------------
* phi2e joins t1 to the OTA input and chop keeps the straight path. The
* integrator plates sit on vocm through the reset PMOS, and phi2_one puts
* bank B of the positive half on s_n and that of the negative half on vssa.
Vphi1   phi1       0  0
Vphi1b  phi1_b     0  {vh}
Vphi1e  phi1e      0  0
Vphi2   phi2       0  0
Vphi2b  phi2_b     0  {vh}
Vphi2e  phi2e      0  {vh}
Vphisb  phis_b     0  {vh}
Vphiq   phiq       0  0
Vrst    rst        0  0
Vrstb   rst_b      0  0
Vchop   chop       0  {vh}
Vchopb  chop_b     0  0
Vr1     phi1_run   0  0
Vr1b    phi1_run_b 0  {vh}
Vr2     phi2_run   0  0
Vr2b    phi2_run_b 0  {vh}
Vone    phi2_one   0  {vh}
Vzero   phi2_zero  0  0

xdut   vdda 0 vcm vocm s_p s_n sum_p sum_n
+      phi1 phi1_b phi1e phi2 phi2_b phi2e phis_b phiq rst rst_b chop chop_b
+      phi1_run phi1_run_b phi2_run phi2_run_b phi2_one phi2_zero
+      ota_inp ota_inn ota_outp ota_outn core_sc

* ----------------------------------------------------------------------------
* Ratio that the loop integrates, each half
* ----------------------------------------------------------------------------
* In a cycle with bs low, s_p and s_n move by dVBE in opposite directions
* and bank B carries no dVBE. In a cycle with bs high, s_p and s_n hold and
* the bank B plates of the two halves swap between s_n and vssa. So a wire
* that couples s_n into t1_p works against bank A, not with bank B. Four AC
* runs, in the phi2_one and phi2_zero settings with s_p or s_n driven, give
* each coupling into t1_p and t1_n:
*   one, s_p   t1_p: s_p              t1_n: s_p
*   one, s_n   t1_p: s_n + bank B p   t1_n: s_n + bank B n
*   zero, s_n  t1_p: s_n              t1_n: s_n
*   zero, s_p  t1_p: s_p + bank B n   t1_n: s_p + bank B n
.control
set num_threads=1
let high = @vdd[dc]

* phi2_one, s_p driven
ac lin 1 10k 10k
let p_sp_one = imag(i(vinp))
let n_sp_one = imag(i(vinn))

* phi2_one, s_n driven
alter @vsp[acmag] = 0
alter @vsn[acmag] = 1
ac lin 1 10k 10k
let p_sn_one = imag(i(vinp))
let n_sn_one = imag(i(vinn))

* phi2_zero, s_n driven
alter @vone[dc] = 0
alter @vzero[dc] = $&high
ac lin 1 10k 10k
let p_sn_zero = imag(i(vinp))
let n_sn_zero = imag(i(vinn))

* phi2_zero, s_p driven
alter @vsp[acmag] = 1
alter @vsn[acmag] = 0
ac lin 1 10k 10k
let p_sp_zero = imag(i(vinp))
let n_sp_zero = imag(i(vinn))

* Positive half: bank A is s_p less s_n, bank B is bank B p less bank B n
let bank_a_p = ac1.p_sp_one - ac3.p_sn_zero
let bank_b_p = (ac2.p_sn_one - ac3.p_sn_zero) - (p_sp_zero - ac1.p_sp_one)
let ratio_a = bank_a_p / bank_b_p
print ratio_a

* Negative half: bank A is s_n less s_p, bank B is bank B n less bank B p
let bank_a_n = ac3.n_sn_zero - ac1.n_sp_one
let bank_b_n = (n_sp_zero - ac1.n_sp_one) - (ac2.n_sn_one - ac3.n_sn_zero)
let ratio_a = bank_a_n / bank_b_n
print ratio_a
.endc

.end
