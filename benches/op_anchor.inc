* ============================================================================
* op_anchor.inc  operating-point anchor of the OTA's common mode
* ============================================================================
* The operating point is taken with clk low and the integrators in reset,
* which also presets the comparator's output latch. The switched-capacitor
* CMFB has no DC path, so bench-only conductances hold the OTA outputs at a
* copy of vocm and the CMFB node at a copy of vbp (the reference charge of
* its capacitors), and fade out over the first 10 ns. The chop latches
* settle in the idle cycles before start.
Eanchor_ocm anchor_ocm 0 xdut.xloop.vocm 0 1
Eanchor_bp  anchor_bp  0 xdut.xloop.vbp  0 1
Banchor_p   xdut.xloop.xcore.ota_outp anchor_ocm
+           i = '1u * max(0, 1 - time / 10n) * (v(xdut.xloop.xcore.ota_outp) - v(anchor_ocm))'
Banchor_n   xdut.xloop.xcore.ota_outn anchor_ocm
+           i = '1u * max(0, 1 - time / 10n) * (v(xdut.xloop.xcore.ota_outn) - v(anchor_ocm))'
Banchor_c   xdut.xloop.xcore.xota.cmc anchor_bp
+           i = '1u * max(0, 1 - time / 10n) * (v(xdut.xloop.xcore.xota.cmc) - v(anchor_bp))'
