.. ============================================================================
.. design_review.rst  review findings of the scitherm plan
.. ============================================================================

=========================
scitherm design review
=========================

1 Findings
==========

The plan was reviewed by reading before any circuit was designed. Each
finding below was worked as a concrete failing case, and the plan carries its
fix. The table gives the case, the severity, the fix and the test or run that
covers it. A run named as pending has not been made yet, for the reason given.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt and 27 C over the 20-sample mismatch run, dVBE taken between two
       npn13G2 instances (10% sigma on IS each) spreads by 3.7 mV, about
       15 C sigma.
     - blocking
     - Each half takes dVBE from one group at 5I and then I, so IS cancels.
       VBE averages four separate instances.
     - Row untrimmed_error_3sigma (bench conversion, 20 samples) and the
       stretch rows frontend_dvbe_spread and frontend_vbe_spread (bench
       frontend, 20 samples).
   * - R2
     - With a = 16, VBE + 16 dVBE rises from 1.270 V to 1.344 V over the
       range, and the linear map reads -2.31 C after trim where hbt wcs meets
       res bcs.
     - blocking
     - a = 11 keeps the sum near 1.09 V.
     - Row trimmed_error at every corner (bench sweep). The crossings run
       outside CI is pending.
   * - R3
     - One vcm for both common modes drives integrator 2's virtual ground to
       0.3 V, below the tail, and a reset by shorting Cint puts the first
       integration in triode at slow_cold.
     - serious
     - A second reference vocm for the CMFB and the bottom-plate returns, and
       a reset that ties each plate to its own reference.
     - Bench stability prints both configurations' operating points at every
       corner. Row conversion_monotonic at slow_cold (bench sweep).
   * - R4
     - A 10 us ramp leaves the beta multiplier dead at slow_cold, and a
       figure of 95% of its own final current passes at once.
     - serious
     - The target is VT ln K / R of the same run, and the bench prints no
       figure when the current never reaches it.
     - Row reference_startup (bench startup), met at tt, slow_cold and
       fast_hot on the schematic. Planted fault startup_gate_grounded makes
       it fail at tt and slow_cold.
   * - R5
     - The reset cycle decides on a cleared sum, and its bit with weight 160
       moves the code by up to 80 LSB.
     - serious
     - The bits registered at edges 2 to 161 are accumulated, done rises after
       edge 161.
     - Logic test tests/logic/filter_tb.sv (reset-cycle bit ignored, done
       after edge 161). Row model_agreement is pending with the model.
   * - R6
     - Every top plate meets the virtual ground each cycle, so 1 mV of OTA
       offset moves mu by 12 mV / 1.09 V, about 8 C. Chopping every cycle
       leaves 0.05 C per mV.
     - minor
     - Chop in the pattern + - - +, exact under the accumulator weights for
       N = 160.
     - Logic test (chop pattern). Row untrimmed_error_3sigma. The model's
       10 mV offset run is pending with the model.
   * - R7
     - A step figure computed from design ratios is not the temperature
       weight of one LSB.
     - minor
     - step_c is 105 C over the code difference of the -20 C and 85 C
       transistor conversions.
     - Row quantization_step (bench sweep). The model's largest code jump is
       pending with the model.
   * - R8
     - With vtn at 0.63 V, the 75% test point needs a 2.5 V reference and the
       integrators reach 2.67 V at slow_cold.
     - minor
     - vtn = (1 - r) 1.09 V and vtp = vtn + r 1.09 V / a keep the reference
       at 1.09 V.
     - Row test_mode_ratio_error at every corner (bench test_mode).
   * - R9
     - 100 fF cmim units give 0.65 C of bank-ratio error at 3 sigma.
     - minor
     - Units of at least 150 fF.
     - Row untrimmed_error_3sigma.
   * - R10
     - Circuit faults aimed at the sweep or the mismatch run would take CI
       from 15 to 28 minutes.
     - minor
     - Circuit faults aim at the stability, startup and model benches.
     - Pending with the planted faults. CI wall time is recorded in the
       README.
   * - R11
     - An off switch across Cint leaks about 0.6 fC per um per cycle at ff
       and 85 C against 160 fC of full-scale charge.
     - minor
     - Small, long reset and hold switches.
     - Row trimmed_error at fast_hot (bench sweep).
   * - R12
     - kT/C on 1.7 pF weighs 0.041 C rms, twice the first budget.
     - minor
     - A 0.05 C rms line, estimated from .noise.
     - Pending with the model's noise estimate.
   * - S1
     - After a stopped clock (33 ms at 85 C) or power-up, the SC CMFB
       capacitors lose their charge and one reset cycle leaves 64% of the
       error, so the heaviest first cycles integrate wrongly.
     - serious
     - rst also ties the CMFB's fixed capacitors to their reference charge,
       so one reset cycle restores the common mode.
     - The logic holds the integrators in reset whenever it is idle, with an
       active-low rst_int_n, so the CMFB capacitors stay tied to their
       reference however long the clock stops (logic test
       tests/logic/filter_tb.sv). The power-up and stopped-clock conversion
       benches are pending, because no whole-circuit conversion completes
       yet.

2 Cases that held
=================

The reviewers also worked the following cases and found the plan sound. No
npn13G2 exceeds 0.85 V on any terminal pair, even with 0.2 mA forced through
the test multiplexer. Transmission gates keep about 0.2 V of overdrive at
3.0 V, and the up-shifter keeps 0.25 V when driven from 1.08 V. The front-end
nodes settle in about 5 us after a change from test to normal mode at
slow_cold, inside the reset cycle. The loop as timed has no excess delay and
reaches a noise transfer of (1 - z^-1)^2 with Cff1/Cff2 = Cs2/Cint2. Power
closes at about 18 uW, the OTA phase margin is near 89 degrees and its DC
gain near 86 dB at L = 1 um.
