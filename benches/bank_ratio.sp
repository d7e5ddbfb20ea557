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
* bank B of the positive half on s_n.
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
* Ratio of each half
* ----------------------------------------------------------------------------
* Positive half: bank A from s_p, then bank B from s_n. Negative half: bank
* A from s_n, then bank B from s_p with phi2_zero in place of phi2_one.
.control
set num_threads=1
ac lin 1 10k 10k
let bank_a_p = abs(i(vinp))
alter @vsp[acmag] = 0
alter @vsn[acmag] = 1
ac lin 1 10k 10k
let bank_b_p = abs(i(vinp))
let bank_a_n = abs(i(vinn))
alter @vsp[acmag] = 1
alter @vsn[acmag] = 0
let high = @vdd[dc]
alter @vone[dc] = 0
alter @vzero[dc] = $&high
ac lin 1 10k 10k
let bank_b_n = abs(i(vinn))
let ratio_a = ac1.bank_a_p / ac2.bank_b_p
print ratio_a
let ratio_a = ac2.bank_a_n / bank_b_n
print ratio_a
.endc

.end
