.. ============================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ============================================================================

=====================
scitherm design notes
=====================

Each failure met while the blocks and the whole sensor were brought up is
listed with its cause and its fix. Attempts at a limit that is still missed
are recorded in section 3.

1 Blocks
========

1.1 PTAT reference and front end
--------------------------------

- VBE at I reads 592 mV, not the 625 mV of the plan. Each of the four
  parallel npn13G2 carries Iu/4, so VBE drops by VT ln 4. The converter
  reference VBE + 11 dVBE is therefore 1.06 V, and the test-mode inputs use
  1.06 V.
- The core current of the beta multiplier is 1.08 to 1.12 times
  VT ln K / R, not n VT ln K / R, because the K pair has its bulk at vssa. The
  start-up row keeps about 14% of margin over its 95% threshold.
- A first vbnc diode of L = 40 um left the unit drain at 0.17 V and the
  current 8% low. L = 100 um fixed it.
- A vcm diode of 1u/60u gave 0.89 V. 0.5u/80u gives 1.105 V.
- Body effect raised vocm to 2.18 V with a narrow top diode. A 8u/2u device
  gives 1.90 V.
- vcm and vocm charge their bypasses at about 62 nA and take more than
  100 us to settle after power-up. Conversions start from an operating point,
  so they are not affected. A power-up conversion is still pending.

1.2 Integrator core and OTA
---------------------------

- The stability operating point failed at slow_cold and fast_hot, then fell
  back to a transient one that could not settle through 10 GOhm paths. The
  bench-only DC paths were lowered to 100 MOhm (poles below 3 kHz) and the
  OTA nodes got nodesets.
- The CMFB loop lies inside the OTA, so a probe at the OTA pins cannot break
  it. A 1 kOhm rppd between the CMFB node and the load gates gives the probe a
  place to break the loop.
- The first cascode-gate bias referenced vcm, which is no OTA port. A source
  follower from the tail node now sets it and tracks the input common mode.
- The OTA inputs dip to about 0.85 V for about 300 ns at each phi2 start from
  the bank's charge kick. They recover well inside the phase. Noted, not
  fixed.

1.3 Comparator, shifters and clock generator
--------------------------------------------

- A NAND SR latch directly on the StrongARM outputs made the load depend on
  the stored state, and bs stuck until about +7.7 mV. An inverter on each
  output followed by a NOR latch fixed it.
- The first clock generator built its delays from 0.25 uA current-starved
  cells on vbn. Its ramps forced ngspice into sub-nanosecond steps after
  every clock edge, its cmim on vbn became a 'timestep too small' node, and
  its switching disturbed vbn, which also biases the OTA tail. It was
  replaced by a tapped delay line of seven long-channel inverter stages,
  about 40 ns each, and static gates of the taps.
- A cmim whose PLUS pin sits on a slow high-impedance node made a stiff node
  with the kit's 55 mOhm series resistor. Every delay cmim has PLUS on vssa.
- The chop latch window first opened on the same tap edge that ends phi2. It
  now opens one stage later, which gives about 40 ns of margin on each side.
- The square-up inverters after the slow delay nodes drew crowbar current
  for about a third of the clock generator's 3 uA. Narrow 1 um long devices
  cut it.

2 Whole sensor
==============

- The operating point of the whole circuit failed. The switched-capacitor
  CMFB node and the integrator plates have no DC path unless the core is in
  reset, and an XSPICE output is still at zero at the operating point. The
  logic now holds the integrators in reset while idle, with an active-low
  reset (rst_int_n), so the loop is in reset at the operating point, and clk
  low puts the phases in phi2. The comparator's output latch and the chop
  latch are started in one state with .ic.
- A supply ramp from zero failed in the npn13G2 (thermal node at NaN, then
  'timestep too small' at 2 to 6 us). Conversions therefore start from an
  operating point. A power-up conversion remains pending.
- 'Timestep too small' at an npn13G2 of the front end stops every
  whole-circuit transient at a phase edge, between 5 us and 1.1 ms. This is
  not solved, and no conversion has completed. The attempts are listed in
  section 3.
- XSPICE lowers trtol to 1 whenever an A device is present, which made the
  conversion about seven times slower than the analog parts alone. The
  conversion deck sets xtrtol to the default of 7.
- d_cosim maps an output vector MSB first, so the code bits are listed from
  bit 13 down.

3 Limits not yet met
====================

3.1 Whole-circuit conversion
----------------------------

Every conversion row (conversion_monotonic_tt, conversion_monotonic,
trimmed_error, untrimmed_error_3sigma, test_mode_ratio_error,
quantization_step, analog_power) is unmet because the whole-circuit
transient stops before the first code. The runs below were made on one
conversion deck at tt and 27 C (the deck that scripts/conversion.tcl
writes) and on reduced decks of the same netlists. Each line gives the
change and where the run stopped.

- Supplies ramped from zero with uic, trtol 1: NaN in the npn13G2 thermal
  node, stopped at 5.7 us. Self-heating off (selft=0): passed the ramp, then
  stopped at 40 us in a clock-generator cmim node.
- Supplies ramped from zero, trtol 7 (set xtrtol): stopped at 2.3 to 4.4 us
  in the npn13G2, with self-heating on or off.
- Operating point at full supply: failed until the core was held in reset
  and the latches were given initial states (section 2). It then converged.
- From the operating point, with ideal bench phases in place of the clock
  generator (diagnostic only): reltol 1e-4 stopped at 260 us, reltol 1e-3 at
  120 to 160 us, trapezoidal integration at 1.1 ms.
- From the operating point with the transistor clock generator: reltol 1e-3
  stopped at 10.3 us, 3e-4 at 15 us, 1e-4 at 45 to 75 us. Trapezoidal
  integration, maxord 2, itl4 100, bypass off, abstol 1e-9 and 1e-10,
  rshunt 1e12 and 1e9, a maximum step of 100, 30 or 20 ns, KLU: each stopped
  between 5 and 40 us. gmin 1e-10 delayed the stop to 30 us.
- Front-end variants: self-heating on, the five-terminal npn13G2 with its
  thermal node on vssa, npn13G2l, one Nx = 4 device per half, slower
  steering-gate edges and a 0.5 pF hold capacitor on each VBE node. Each
  stopped between 5 and 30 us.
- Reduced decks: the front end with the test multiplexer, the transistor
  clock generator and a switching bench decision runs clean to 100 us, also
  with XSPICE bridges. Adding the switched-capacitor core makes it stop at
  20.0 us, the clk edge at which the integrator top plates open.
- With the npn13G2 replaced by a diode-connected MOS (diagnostic only), the
  whole circuit ran past 80 us with a stiff supply and stopped at the supply
  node at 5 us with the 2 Ohm supply resistor.

- Further runs on the reduced deck with the core: ideal capacitors in place
  of every cap_cmim (diagnostic only) stopped at 15.0 us, so the 55 mOhm
  series resistor of the kit's capacitor is not the cause. 2 pF on each VBE
  node stopped at 15.0 us. A Gummel-Poon bipolar with matched IS and NF in
  place of the npn13G2 (diagnostic only) stopped at 10.3 us with the same
  message, so the VBIC model is not the cause either. 1 GOhm from 24 floating
  core nodes, or from s_p and s_n, to vcm stopped at 20.2 and 15.0 us, so
  floating capacitor islands are not the cause. abstol from 3e-8 to 1e-6
  moved the stop between 15 and 35 us. cshunt 1e-15 and 1e-16 changed
  nothing.
- In every aborted step the largest change is a delay stage of the clock
  generator crossing its threshold, and the first delay node undershoots to
  -0.21 V before it. The front end, the transistor clock generator and the
  core each run clean without one of the others.

The failing check is a junction check of the diode-connected bipolar, whose
node is fed by 0.25 uA units and is therefore of high impedance, while a
delay stage of the clock generator switches. Neither the bipolar model nor a
simulator setting tried so far removes it. Each conversion row stays in
signoff/pending until a conversion completes. The same reduced deck driven
from ideal bench phases with 2 ns edges, and with the clock generator's
timing, runs clean to 200 us (diagnostic only), so the clock generator's
delay stages are the trigger. The next runs are to give the delay stages
faster threshold crossings (a Schmitt trigger) and to repeat the full
conversion. A conversion that completes must also become much cheaper: the
stopped runs took 8 to 19 s of CPU for each 10 us cycle, which makes one
conversion 20 to 50 CPU minutes and a whole signoff run longer than CI
allows.

4 Planted faults
================

One planted fault is in place. startup_gate_grounded ties the gate of the
start-up device M23 of ptat_ref to vssa. At tt and slow_cold the reference
then stays dead, the startup bench reads 120 us (the whole window after the
ramp), and row reference_startup fails. At fast_hot the reference starts from
leakage alone. The other three faults are pending with their parts.
