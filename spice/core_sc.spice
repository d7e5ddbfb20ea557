* ============================================================================
* core_sc.spice  switches, chopper and capacitor array of the core
* ============================================================================

* ----------------------------------------------------------------------------
* Switches, chopper and capacitors, with the OTA pins as ports
* ----------------------------------------------------------------------------
* The stability bench places its loop probes between these pins and the OTA.
* Single NMOS switches serve the nodes at vcm and below, single PMOS switches
* the nodes that settle at vocm, and transmission gates the nodes that follow
* the OTA output swing.
.subckt core_sc vdda vssa vcm vocm s_p s_n sum_p sum_n
+ phi1 phi1_b phi1e phi2 phi2_b phi2e phis_b phiq rst rst_b chop chop_b
+ phi1_run phi1_run_b phi2_run phi2_run_b phi2_one phi2_zero
+ ota_inp ota_inn ota_outp ota_outn

* ----------------------------------------------------------------------------
* Capacitor array
* ----------------------------------------------------------------------------
* The passive sum of the negative half is sum_p, because q falls when x rises.
xcap   t1_p s_p bkb_p y1_p t2_p cs2_p y2_p sum_n ff1_p ff2_p
+      t1_n s_n bkb_n y1_n t2_n cs2_n y2_n sum_p ff1_n ff2_n vssa cap_array

* ----------------------------------------------------------------------------
* Chopper
* ----------------------------------------------------------------------------
* Straight: vg_p to inp and vo_p to outn. Crossed: vg_p to inn and vo_p to
* outp. Both keep the integrators in negative feedback.
xci1   vg_p ota_inp chop            vssa sw_n
xci2   vg_n ota_inn chop            vssa sw_n
xci3   vg_p ota_inn chop_b          vssa sw_n
xci4   vg_n ota_inp chop_b          vssa sw_n
xco1   vo_p ota_outn chop   chop_b vdda vssa sw_tg
xco2   vo_n ota_outp chop   chop_b vdda vssa sw_tg
xco3   vo_p ota_outp chop_b chop   vdda vssa sw_tg
xco4   vo_n ota_outn chop_b chop   vdda vssa sw_tg

* ----------------------------------------------------------------------------
* Bank B bottom plates
* ----------------------------------------------------------------------------
xbp1   bkb_p vssa phi1              vssa sw_n
xbp2   bkb_p vssa phi2_zero         vssa sw_n
xbp3   bkb_p s_n  phi2_one          vssa sw_n
xbn1   bkb_n s_n  phi1              vssa sw_n
xbn2   bkb_n vssa phi2_one          vssa sw_n
xbn3   bkb_n s_p  phi2_zero         vssa sw_n

* ----------------------------------------------------------------------------
* Integrator 1, positive half
* ----------------------------------------------------------------------------
xt1ap  t1_p  vcm  phi1e             vssa sw_n
xt1rp  t1_p  vcm  rst               vssa sw_n
xt1vp  t1_p  vg_p phi2e             vssa sw_n
xy1vp  y1_p  vo_p phi2_run phi2_run_b vdda vssa sw_tg
xy1rp  y1_p  vocm rst_b             vdda sw_p

* ----------------------------------------------------------------------------
* Integrator 1, negative half
* ----------------------------------------------------------------------------
xt1an  t1_n  vcm  phi1e             vssa sw_n
xt1rn  t1_n  vcm  rst               vssa sw_n
xt1vn  t1_n  vg_n phi2e             vssa sw_n
xy1vn  y1_n  vo_n phi2_run phi2_run_b vdda vssa sw_tg
xy1rn  y1_n  vocm rst_b             vdda sw_p

* ----------------------------------------------------------------------------
* Integrator 2, positive half
* ----------------------------------------------------------------------------
xs2vp  cs2_p vo_p phi2     phi2_b   vdda vssa sw_tg
xs2rp  cs2_p vocm phi1_b            vdda sw_p
xt2ap  t2_p  vcm  phi2e             vssa sw_n
xt2rp  t2_p  vcm  rst               vssa sw_n
xt2vp  t2_p  vg_p phi1e             vssa sw_n
xy2vp  y2_p  vo_p phi1_run phi1_run_b vdda vssa sw_tg
xy2rp  y2_p  vocm rst_b             vdda sw_p

* ----------------------------------------------------------------------------
* Integrator 2, negative half
* ----------------------------------------------------------------------------
xs2vn  cs2_n vo_n phi2     phi2_b   vdda vssa sw_tg
xs2rn  cs2_n vocm phi1_b            vdda sw_p
xt2an  t2_n  vcm  phi2e             vssa sw_n
xt2rn  t2_n  vcm  rst               vssa sw_n
xt2vn  t2_n  vg_n phi1e             vssa sw_n
xy2vn  y2_n  vo_n phi1_run phi1_run_b vdda vssa sw_tg
xy2rn  y2_n  vocm rst_b             vdda sw_p

* ----------------------------------------------------------------------------
* Feed-forward and passive sum
* ----------------------------------------------------------------------------
* Cff1 and Cff2 sample the integrator plates y1 and y2, not vo. In reset
* those plates sit on vocm and the OTA is cut off from them, so no switch
* path ties an OTA output to vocm.
xf1vp  ff1_p y1_p phi2     phi2_b   vdda vssa sw_tg
xf1sp  ff1_p vocm phis_b            vdda sw_p
xf1rp  ff1_p vocm rst_b             vdda sw_p
xf2vp  ff2_p y2_p phi1     phi1_b   vdda vssa sw_tg
xf2sp  ff2_p vocm phis_b            vdda sw_p
xf2rp  ff2_p vocm rst_b             vdda sw_p
xqap   sum_n vcm  phiq              vssa sw_n
xqrp   sum_n vcm  rst               vssa sw_n

xf1vn  ff1_n y1_n phi2     phi2_b   vdda vssa sw_tg
xf1sn  ff1_n vocm phis_b            vdda sw_p
xf1rn  ff1_n vocm rst_b             vdda sw_p
xf2vn  ff2_n y2_n phi1     phi1_b   vdda vssa sw_tg
xf2sn  ff2_n vocm phis_b            vdda sw_p
xf2rn  ff2_n vocm rst_b             vdda sw_p
xqan   sum_p vcm  phiq              vssa sw_n
xqrn   sum_p vcm  rst               vssa sw_n

.ends core_sc
