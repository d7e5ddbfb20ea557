* ============================================================================
* core.spice  shared-OTA integrator core
* ============================================================================

* ----------------------------------------------------------------------------
* Core: gated phases, switched-capacitor network and the shared OTA
* ----------------------------------------------------------------------------
.subckt core vdda vssa vbn vbnc vbp vbpc vcm vocm s_p s_n sum_p sum_n
+ phi1 phi1_b phi1e phi2 phi2_b phi2e phis_b phiq
+ bs bs_b rst rst_b chop chop_b

xctl   vdda vssa phi1 phi2 bs bs_b rst_b phi1_run phi1_run_b phi2_run phi2_run_b
+      phi2_one phi2_one_b phi2_zero phi2_zero_b core_ctl
xsc    vdda vssa vcm vocm s_p s_n sum_p sum_n
+      phi1 phi1_b phi1e phi2 phi2_b phi2e phis_b phiq rst rst_b chop chop_b
+      phi1_run phi1_run_b phi2_run phi2_run_b phi2_one phi2_zero
+      ota_inp ota_inn ota_outp ota_outn core_sc
xota   vdda vssa ota_inp ota_inn ota_outp ota_outn vbn vbnc vbp vbpc vocm
+      phi1 phi1_b phi2 phi2_b rst rst_b ota

* Wiring between the switch array and the OTA
xwip   ota_inp  vssa cparasitic C=3f
xwin   ota_inn  vssa cparasitic C=3f
xwop   ota_outp vssa cparasitic C=3f
xwon   ota_outn vssa cparasitic C=3f

.ends core
