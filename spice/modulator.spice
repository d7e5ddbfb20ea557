* ============================================================================
* modulator.spice  analog loop of scitherm at 3.3 V
* ============================================================================

.subckt modulator vdda vssa vtp vtn clk chop_in rst_in test_b bs bs_b

* Bias and references
Xref   vdda vssa vbp vbpc vbn vbnc vcm vocm ptat_ref

* Phases, chop and the re-timed integrator reset
Xclock vdda vssa clk chop_in rst_in
+      phi1 phi1_b phi1e phi2 phi2_b phi2e
+      phis_b phic phiq chop chop_b rst rst_b clockgen

* Bipolar front end and test multiplexer
Xfront vdda vssa vbp vbpc phi1 phi2 bs_b vbe_p vbe_n swap swap_b frontend
Xmux   vdda vssa vbe_p vbe_n vtp vtn test_b swap swap_b s_p s_n testmux

* Shared-OTA integrators
Xcore  vdda vssa vbn vbnc vbp vbpc vcm vocm s_p s_n sum_p sum_n
+      phi1 phi1_b phi1e phi2 phi2_b phi2e
+      phis_b phiq bs bs_b rst rst_b chop chop_b core

* Quantizer
Xcomp  vdda vssa sum_p sum_n phic rst bs bs_b comparator

.ends modulator
