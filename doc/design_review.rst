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
Findings R26 to R31 come from a review of the signed-off design, R32 to
R37 from a review of the change that followed it, and R38 from a later
run of test mode.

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
       Each group holds twelve separate instances, because bank B takes VBE
       from the n group alone and adds the difference of the two groups
       (design notes, section 1.5).
     - Row untrimmed_error_3sigma (bench conversion, 20 samples) and the
       stretch rows frontend_dvbe_spread and frontend_vbe_spread (bench
       frontend, 20 samples).
   * - R2
     - With a = 16, VBE + 16 dVBE rises from 1.270 V to 1.344 V over the
       range, and the linear map reads -2.31 C after trim where hbt wcs meets
       res bcs.
     - blocking
     - a = 11 keeps the sum near 1.09 V.
     - Row trimmed_error at every corner (bench sweep). Outside CI, the
       sweep at corner hbt_wcs_res_bcs of signoff/crossings/crossings.toml
       read +1.27 C at -20 C and -0.89 C at 85 C after the 27 C trim, on
       the schematic (design notes, section 6.2).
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
     - The bits registered at edges 17 to 176 are accumulated, after the 16
       reset cycles of S1, and done rises after edge 176.
     - Logic test tests/logic/filter_tb.sv (reset-cycle bit ignored, done
       after the settle and run edges). The logic testbench checks every
       code against the model's own count of the first 160 decisions after
       the reset (row logic_bench_failures). Row model_agreement (bench
       model), whose bitstream matches the transistor circuit's over the
       first 59 edges (design notes, section 7.1).
   * - R6
     - Every top plate meets the virtual ground each cycle, so 1 mV of OTA
       offset moves mu by 12 mV / 1.09 V, about 8 C. Chopping every cycle
       leaves 0.05 C per mV.
     - minor
     - Chop in the pattern + - - +, exact under the accumulator weights for
       N = 160.
     - Logic testbench (chop pattern and the code at a 10 mV offset), row
       untrimmed_error_3sigma. The model bench runs its offset parameter at
       10 mV and reads 5751, the same code as at zero offset (design notes,
       section 7.1).
   * - R7
     - A step figure computed from design ratios is not the temperature
       weight of one LSB.
     - minor
     - step_c is 105 C over the code difference of the -20 C and 85 C
       transistor conversions.
     - Row quantization_step (bench sweep). `make model_sweep` records the
       largest code jump over 26.5 to 27.5 C in 0.01 C steps: 1 code at
       every corner.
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
     - The circuit faults aim at the startup bench (startup_gate_grounded)
       and the model bench (swap_latch_decision_tied, one conversion at tt).
       CI wall time is recorded in the README.
   * - R11
     - An off switch across Cint leaks about 0.6 fC per um per cycle at ff
       and 85 C against 160 fC of full-scale charge.
     - minor
     - Small, long reset and hold switches.
     - Row trimmed_error at fast_hot (bench sweep). The CI run of commit
       c2fe7eb, with the first drawn core, read -0.69 to 0.60 C over the
       three corners.
   * - R12
     - kT/C on 1.7 pF weighs 0.041 C rms, twice the first budget.
     - minor
     - A 0.05 C rms line, estimated from .noise.
     - `make model_sweep` prints the estimate: 0.041 C rms at tt, 0.042 C
       at slow_cold and 0.037 C at fast_hot (commit 8110cc3), from .noise
       of integrator 1 and the kT/C of the banks (design notes, section
       7.1).
   * - S1
     - After a stopped clock (33 ms at 85 C) or power-up, the SC CMFB
       capacitors lose their charge and one reset cycle leaves 64% of the
       error, so the heaviest first cycles integrate wrongly.
     - serious
     - The logic holds the integrators in reset whenever it is idle, and
       since R13 the CMFB keeps running in reset, so the common mode holds
       while the clock runs. Every conversion now starts with 16 clocked
       reset cycles, which take a 0.3 V error to about 10 mV, and ptat_ref
       pre-charges vcm and vocm after power-up.
     - Rows powerup_conversion (bench powerup) and stopped_clock (bench
       stopped), at tt, and stopped_clock at 85 C.

1b Review of the first circuit
==============================

The first landed circuit was read as a designer would, with short
single-block runs, and the stop of its whole-circuit transient was traced.
The timing rule of the architecture's section 3 was then reviewed by
reading. Each finding below has its fix in the circuit and a run that covers
it. The runs are `signoff sim signoff/scitherm.toml BENCH --corner CORNER`
unless another command is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - In reset the OTA outputs were tied to vocm and the CMFB node to vbp,
       so the tail-to-load mismatch current flowed into the 62.5 nA vocm
       stack. Over 20 seeds vcm spread from 0.949 to 1.245 V and vocm from
       1.684 to 2.087 V.
     - serious
     - In reset one transmission gate shorts outp to outn and the
       switched-capacitor CMFB keeps running. Cff1 and Cff2 sample y1 and y2,
       so no switch ties an OTA output to vocm.
     - Rows reset_vcm and reset_vocm (bench reset_bias, 20 samples at tt):
       vcm 1.094 to 1.117 V and vocm 1.887 to 1.914 V over the seeds.
   * - R14
     - The stability bench biased the core from ideal sources and kept its
       own copy of the core netlist, so its rows could not see R13 or a
       corner shift of the references.
     - bench fault
     - The bench includes spice/core.spice (the core is split into core_sc
       and ota for the probes) and is biased from ptat_ref.
     - Rows ota_phase_margin and cmfb_phase_margin (bench stability): 88.3
       to 102.4 deg and 86.7 to 89.8 deg over both integrators and the three
       corners, DC gain 86.7 to 88.6 dB.
   * - R15
     - The OTA loads had 72 mV, MB3 54 mV and the front-end unit sources
       96 mV of saturation margin at tt.
     - risk
     - MB4, MD, MF and MB2 resized, loads merged into one 6u/20u device, and
       each front-end cascode in its own n-well tied to its source.
     - Bench stability prints 14 OTA margins at every corner, on the
       extracted core as well, the smallest 110.8 mV (MB3, slow_cold, both
       cells extracted). Row frontend_source_margin (bench frontend):
       220 mV at slow_cold.
   * - R16
     - ngspice 45 restarts every retry of a failed step from the diverged
       Newton iterate when OSDI devices are present, and the RC delay
       stages of the clock generator fired gates 40 to 300 ns after a clk
       edge.
     - tool
     - The clock generator is rebuilt from gate chains started by the clk
       edges, every phase edge within about 20 ns. Conversions run on a
       grid of breakpoints every 0.5 ns after each clk edge, and a stopped
       conversion is run once more on a second grid (gear).
     - Every conversion bench. Row clockgen_window (bench clockgen) at every
       corner. Design notes, section 3.
   * - R17
     - A strobe on the clk edge sees no passive sum, and eight gates plus
       the decision leave little time for the sum to settle at slow_cold.
     - serious
     - phis rises once phi1 is low, the strobe follows 3.6 ns later and
       lasts about 5.5 ns, phis falls 1.9 ns after it, and phi2e waits for
       phis to fall.
     - Rows clockgen_phase_order and clockgen_window (bench clockgen), which
       also prints the sum at the strobe against its settled value.
   * - R18
     - y1 leaves vo two gates after phi2, and chop_in arrives about 1 ns
       after clk, so a chop window near the clk edge could move Cint1 or
       keep the old sign.
     - serious
     - The logic sends each chop sign one cycle early. The clock generator
       samples it in phi1 and moves chop in a window that opens once phi2
       has fallen and closes before phi1e. The integrator reset is
       released in the same window.
     - Row clockgen_chop_margin (bench clockgen). Logic test (chop pattern
       sent one cycle ahead).
   * - R19
     - The step doubles at each accepted point, so a quiet wait inside the
       window grows it until a late edge starts inside a long step.
     - risk
     - The conversion grid places a breakpoint every 0.5 ns over both
       windows. A stand-alone bench of the clock generator, comparator and
       latches runs 2000 cycles on the same grid.
     - Every conversion bench. `make soak` (bench soak at tt and
       slow_cold): 2000 cycles with no stop at both corners, recorded in the
       design notes, section 3.
   * - R20
     - A cleared sum gives the comparator 0 V twice a conversion, and its
       decision time has no bound in the simulator.
     - serious
     - rst presets the SR latch to bs = 0, the clock generator does not
       strobe in reset, and the comparator's inn device is 2.5% wider for a
       designed offset of about 3 mV.
     - Row comparator_decision_0v (bench comparator) at every corner.
   * - R21
     - An ideal-phase conversion cost 16.6 to 18 CPU minutes, so 37
       conversions would not fit CI on two cores.
     - serious
     - Gate-chain clock generator, fewer transistors (NMOS or PMOS switches
       where the level allows, merged unit devices), a long maximum step
       between the windows, and chgtol and pivtol set by measurement.
     - `make conversion` prints the CPU time and counts. Figures in the
       README and the design notes, section 3.
   * - R22
     - The same conversion read 6102 to 6119 over integration methods and
       edge resolutions.
     - serious
     - Breakpoints every 0.5 ns after every clk edge and one grid for every
       conversion bench.
     - `make settings` (bench settings): seven runs over maximum step,
       reltol and method read 5689 to 5691, 2 LSB or 0.10 C.
   * - R23
     - The first drawn core gave each net one track in a fixed order with
       no shields. A switched plate lay beside a floating integrator plate
       (22 fF from cs2_p to y1_n) and an integrator output beside the
       virtual ground, and test mode read 0.61 to 0.91% of full scale
       against +-0.1%.
     - serious
     - Both halves of each net run side by side and end together, with a
       vssa shield track between groups (layout/core_sc.tcl).
     - Row test_mode_ratio_error at every corner on the extracted core.
       Design notes, section 6.3.
   * - R24
     - Bank B takes VBE from the n group alone, and the two groups' VBE
       difference adds to 11 dVBE, so an n-group area draw weighs about
       2.5 times a p-group draw. With four npn13G2 a half the untrimmed
       sigma was 0.74 C, 0.72 C of it from the bipolar area draws.
     - risk
     - Twelve npn13G2 a half (sigma 0.49 C over 8 seeds). Taking VBE from
       both groups in turn is not built.
     - Row untrimmed_error_3sigma (bench conversion, 20 samples). Pending
       entry mismatch. Design notes, section 1.5.
   * - R25
     - The operating point of mismatch sample 9 at tt failed on both grids
       (gmin and source stepping and the transient fallback). Midpoints of
       CMOS stacks whose two devices are off in the reset state are held
       only by subthreshold leakage, and a larger gmin did not help.
     - serious
     - The conversion runner sets rshunt 1e13 ohm from every node to
       ground (0.33 pA at 3.3 V) on both grids.
     - Row untrimmed_error_3sigma (bench conversion, 20 samples) and every
       conversion row. Design notes, section 3.7.
   * - R26
     - The six 4u/20u unit sources of the front end were each twice the
       reference's 2u/20u diode, so the block carried 12 Iu = 2.98 uA at tt
       and 27 C against its bias line of about 1.5 uA, 19.7 uW of the
       21.42 uW measured.
     - serious
     - The unit sources are copies of the diode (2u/20u), so the front end
       carries 6 Iu. The block-current bench tables each block's current
       in the running loop.
     - Rows block_frontend_current, block_reference_current,
       block_ota_current and block_bias_current (bench block_current),
       analog_power and analog_power_stretch. Design notes, section 1.1.
   * - R27
     - The comparator's designed offset (inn device 2.05u against 2u,
       3.1 mV) was smaller than its mismatch: over 20 samples at tt the
       offset read -11.2 to 14.4 mV and 6 samples decided 1 at 0 V.
     - risk
     - The inn device is 2.6u (32.5 mV at tt, 4.5 sigma). The model moves
       the codes by 1 LSB at most and the second integrator stays inside
       0.33 V of its range (`make comparator_offset`).
     - Row comparator_decision_0v_mismatch (bench comparator, 20
       samples). Design notes, section 1.3.
   * - R28
     - The comparator bench read its late settling 310 ns after the 0 V
       strobe, after its own rst edge at 9.301 us, so a die that decides 1
       at 0 V was preset before the read and failed the check. `make trim`
       gave no sweep for 6 of 20 samples.
     - bench fault
     - The read comes 290 ns after the strobe, before the rst edge.
     - Bench comparator over 20 samples (row
       comparator_decision_0v_mismatch). `make trim` gives a sweep for
       every one of the 20 samples (commit 8110cc3).
   * - R29
     - The model took the bank ratio from the count of cap_cmim units,
       while the bank_ratio bench of the drawn core read 10.91 because it
       booked the coupling of s_n into t1_p as bank B.
     - model fault
     - Four AC cases of the extracted core_sc book each coupling with the
       bank that it moves with in the loop's two patterns. The loop
       integrates 11.004 to 11.005. The model takes that figure from the
       same bench at its corner, and the test inputs count the units in
       the netlist, so 11 is typed nowhere.
     - Rows core_bank_ratio (signoff/core.toml) and model_agreement.
       Design notes, section 7.1.
   * - R30, R33
     - The logic held the reset for 16 cycles after every start, so done
       rose 176 cycles after the start edge, and with settling at the
       first start after rst_n every CI conversion would still run 176.
     - serious
     - The 16 settling cycles run once from the release of rst_n while
       idle, and a start seen during them is held. A conversion takes 160
       cycles from its start edge to done, and every deck starts at the
       17th edge after rst_n.
     - The conversion benches' done time (1775 us for a start at 175 us),
       the logic bench and its reset test. Design notes, section 3.8.
   * - R31, R32
     - A conversion cost 13.5 CPU minutes (258201 Newton iterations), and
       CI took most of its 120 minutes on eight cores.
     - serious
     - A two-phase forcing burst over windows set for each corner (19%
       fewer iterations over 40 cycles), a clock generator, shifters and
       reference with 29 fewer MOS (5% fewer iterations), and at most
       about one simulator run a processor. The conversion still costs
       10 CPU minutes against its 4, and a CI run about 495 CPU minutes
       against 240.
     - Pending entries conversion_cpu and ci_cpu. The CPU table that
       `make test` prints after the sign-off runs. Design notes, sections
       3.9 and 4.1.
   * - R34
     - A reset path that sets the CMFB capacitors, or a DC path, would
       each break a measured figure (reset_vcm, or the OTA's gain).
     - serious
     - The clocked SC CMFB stays, and no settling follows a stopped clock.
     - Row stopped_clock at tt and 85 C with the 160-cycle conversion.
   * - R35
     - The bias lines of the specification add to 4.5 uA, 14.85 uW at
       3.3 V, before any switching, so the 15 uW stretch row is out of
       reach inside them.
     - serious against the plan
     - The front end returns to its line, and the stretch row is printed
       with its figure. A cut below the lines is a change of architecture
       with its own review.
     - Rows analog_power and analog_power_stretch (bench conversion).
   * - R36
     - Shorter clock-generator windows would compress the phase chain of
       R17, and a 10 ns rising window stopped the clock generator bench
       at fast_hot.
     - serious
     - The phase chain is kept. Each run takes its windows from a table
       of the clock generator's timing at its process, supply and
       temperature, 3 ns past its last edge.
     - The grid_*_window rows on bench clockgen at tt, slow_cold,
       fast_hot, tt at 85 C and slow_cold at 85 C. Design notes, section
       3.9.
   * - R37
     - The reference's eight rppd segments are in series, so m = 8 would
       put them in parallel. Any netlist change ahead of a sample redraws
       its mismatch, so samples before and after a change are other dies.
     - minor
     - The eight K devices are one device with m = 8 and the eight
       segments one rppd of the whole length (456 um). Spreads are
       compared as mean and sigma over the 20 samples.
     - Rows untrimmed_error_3sigma, reset_vcm and reset_vocm. Design
       notes, sections 1.1 and 1.5.
   * - R38
     - Test mode, fast_hot, 75%: 9673 against 9660 (0.101% FS); vo
       coupled 2.6 fF into y1.
     - minor
     - y1 by the PMOS row, vo by the NMOS row, vssa columns between
       stubs.
     - test_mode_ratio_error_high_fast_hot 0.0466% (CI run of bfa924f);
       design notes, section 6.5.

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
