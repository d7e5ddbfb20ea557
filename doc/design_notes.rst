.. ============================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ============================================================================

=====================
scitherm design notes
=====================

Each failure met while the blocks and the whole sensor were brought up is
listed with its cause and its fix. Section 3 records the whole-circuit
transient, every attempt at it, the cost of a conversion and the
conversions after power-up and a stopped clock. Limits that are still
missed are listed in section 4.

1 Blocks
========

1.1 PTAT reference and front end
--------------------------------

- VBE at I read 581 mV, not the 625 mV of the plan, with each of the
  twelve parallel npn13G2 at Iu/6 from a source unit of 2 Iu (section 1.5),
  because VBE drops by VT ln 6. The units are now Iu (below).
- The core current of the beta multiplier is 1.08 to 1.12 times
  VT ln K / R, not n VT ln K / R, because the K pair has its bulk at vssa. The
  start-up row keeps about 14% of margin over its 95% threshold.
- A first vbnc diode of L = 40 um left the unit drain at 0.17 V and the
  current 8% low. L = 100 um fixed it.
- A vcm diode of 1u/60u gave 0.89 V. 0.5u/80u gives 1.105 V.
- Body effect raised vocm to 2.18 V with a narrow top diode. A 8u/2u device
  gives 1.90 V.
- The body effect of the front-end cascodes took about 140 mV of the unit
  sources' saturation margin (96 mV left at tt, 74 mV at slow_cold). Each
  cascode now sits in its own n-well tied to its source, which leaves 273,
  220 and 348 mV at tt, slow_cold and fast_hot (bench frontend).
- The current steering changed as phi2 fell and shorted vbe_p to vbe_n for
  about 1 ns, which left 0.74 mV of charge error referred to bank A at tt
  with 2 ns edges and 1.46 mV at fast_hot (bench swap_charge, a stand-in
  for that timing). The swap is now a latch set in phi2 when bs is 0 and
  cleared one gate after phi1 rises, while the bank A top plates sit on vcm.
  The error is below 0.001 mV at every corner. The test multiplexer takes
  the same swap instead of building its own.
- vcm and vocm were charged only by the quarter-unit current of M18 into
  7.4 pF, so after a 10 us ramp from zero they took about 300 us to settle
  (vcm 0.957 V at 200 us and 1.090 V at 300 us against 1.104 V at tt, in a
  copy of the startup bench that prints vcm and vocm, not committed). A pre-charge follower M26 now
  drives vocm, and vcm through M19, until a copy of the vcm diode (M25)
  sinks the sixteenth-unit current of M24. In the same bench both are
  within 0.2 mV of their final values 30 us after the ramp starts at tt,
  vcm is 8 mV low at 150 us at slow_cold and 0.6 mV low at fast_hot. A
  first trip current of an eighth unit let vcm overshoot by 75 mV at tt.
  In operation M25 holds the follower's gate near 0.06 V, so M26 is off.
  Over the 20 mismatch seeds of bench reset_bias, vcm spans 1.087 to
  1.121 V and vocm 1.876 to 1.919 V (mean +-3 sigma, `signoff sim` at tt),
  against 1.089 to 1.121 V and 1.880 to 1.918 V without the pre-charge.
- The eight K devices of the beta multiplier are now one kit device, M4
  with m = 8, and the eight rppd segments in series are one rppd of the
  whole 456 um (R1). The kit scales the threshold and mobility draws by
  1/sqrt(m w l) (subcircuit sg13_hv_nmos in sg13g2_moshv_mod_mismatch.lib),
  so M4 draws as the mean of eight units. Its 3 nm width and length draws
  are taken once for the instance, which on 20/2 um moves the current by
  about 0.15%. m = 8 on the resistor would have put the segments in
  parallel. M1, M2 and M3 keep their own instances, because their mismatch
  against one another sets the current. The single resistor reads
  231.7 kOhm against 232.7 kOhm for the string at tt (two contact ends in
  place of sixteen), and the kit's folded form (l = 57 um, b = 7) reads
  234.3 kOhm, because each bend adds length. ptat_ref has 20 MOS instances
  in place of 27 and one rppd in place of eight.

The reference before (commit 426953c) and after (commit 1df4964) is
compared in the table below. The currents come from bench startup
(`signoff sim signoff/scitherm.toml startup --corner
tt,slow_cold,fast_hot`), and vcm and vocm are mean +-3 sigma over the 20
mismatch seeds of bench reset_bias at tt. The seeds draw other dies after
the change, because the draws follow netlist order, so only the
statistics compare.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Reference current at tt (uA)
     - 0.2536
     - 0.2547
   * - Reference current at slow_cold (uA)
     - 0.1951
     - 0.1959
   * - Reference current at fast_hot (uA)
     - 0.3335
     - 0.3351
   * - reference_startup (us)
     - 0
     - 0
   * - vcm (V)
     - 1.087 to 1.121
     - 1.087 to 1.124
   * - vocm (V)
     - 1.876 to 1.918
     - 1.874 to 1.924

The current rose by 0.4% at every corner, as the resistance fell. The
sigma of vcm and vocm is 6.2 and 8.3 mV against about 5.7 and 7.0 mV, a
rise of 8 and 19%, while a sigma from 20 samples is uncertain by about
16%. The before figures of vcm and
vocm are those of the CI run of commit 1bdd599, whose circuit is that of
commit 426953c.

- The front end drew 12 Iu (2.98 uA at tt and 27 C, Iu = 0.254 uA),
  twice its bias line of about 1.5 uA, because each of its six unit
  sources was 4u/20u, twice the reference's 2u/20u diode M2. The units
  were widened in section 1.5 to keep VBE while the bipolars went from four
  to twelve per half. Each unit is now a copy of M2, so the block carries
  6 Iu and each bipolar Iu/12 at I. The figures of the runs are listed
  below. The 1:5 ratio, the twelve npn13G2 per half and the cascodes are
  unchanged.

  .. list-table::
     :header-rows: 1

     * - Figure (bench, run)
       - tt
       - slow_cold
       - fast_hot
     * - Front-end current, uA (block_current, commit 50b0bbb)
       - 1.534
       -
       -
     * - Supply of reference, front end and multiplexer, uA (frontend)
       - 2.519 (3.977 before)
       - 1.937
       - 3.315
     * - VBE at I, mV (frontend)
       - 563.2 (581.0 before)
       - 645.5
       - 460.2
     * - dVBE, mV (frontend)
       - 42.60
       - 35.66
       - 51.33
     * - frontend_source_margin, mV (frontend)
       - 312 (272 before)
       - 252
       - 395
     * - frontend_swap_error, mV (swap_charge)
       - 0.0002
       - 0.0004
       - -0.0002
     * - Highest voltage across an npn13G2, V (frontend)
       - 0.618
       - 0.682
       - 0.538

  The frontend and swap_charge rows were run by `signoff sim
  signoff/scitherm.toml frontend swap_charge --corner CORNER --samples 0`
  on the schematic of the front end, with the drawn cells extracted. The
  source margin grows, because the cascodes need less VSG at half the
  current. The highest bipolar voltage is the peak of vbe_p and vbe_n over
  two cycles with the current swapped in every phi2 (new figure
  bipolar_max_v, row frontend_bipolar_voltage).
- VBE at I fell by VT ln 2 to 563.2 mV, and the 20 mismatch samples of
  the frontend bench at tt read 560.8 to 566.1 mV (mean +-3 sigma, 93 s
  for 21 runs on two cores), outside the window of frontend_vbe_spread
  (570 to 615 mV), which followed only the VBE of earlier front ends. The
  window was derived again from the integrators' swing. A testbench
  around the model (scitherm_model with the parameters of the logic
  testbench and VBE at 27 C set to the new 563.2 mV, a copy not committed)
  ran conversions at -20, 0, 27, 50 and 85 C with VBE shifted from 163 to
  713 mV at 27 C and kept the peak differential output of each
  integrator. Both peaks stay at or below 0.45 V from 263 to 653 mV,
  about half of the OTA's 0.8 V differential range (vocm +-0.4 V a side),
  which leaves the rest for the OTA offset, the chop steps and the charge
  kick at each phase start. Above that range the first integrator grows
  (0.479 V at 663 mV, 0.502 V at 713 mV), and below it the second (0.555 V
  at 243 mV, 1.22 V at 203 mV) as the code at 85 C nears full scale. The
  window is now 270 to 650 mV. Near the design value the swing hardly
  depends on VBE (0.37 to 0.45 V from 313 to 653 mV), so the row mainly
  prints where the spread lies. dVBE is unchanged (frontend_dvbe_spread
  42.35 to 42.86 mV).
- The converter reference of the test inputs, VBE + 11 dVBE at 27 C,
  falls from 1.05 to 1.03 V (563.2 + 468.6 mV), and the conversion runner
  uses 1.03 V. The test-mode bench was not run again with it.

1.2 Integrator core and OTA
---------------------------

- The CMFB loop lies inside the OTA, so a probe at the OTA pins cannot break
  it. A 1 kOhm rppd between the CMFB node and the load gates gives the probe a
  place to break the loop.
- The first cascode-gate bias referenced vcm, which is no OTA port. A source
  follower from the tail node now sets it and tracks the input common mode.
- The reset clamp tied the OTA outputs to vocm and the CMFB node to vbp, so
  the tail-to-load mismatch current flowed into vocm and moved vcm and vocm
  over 0.949 to 1.245 V and 1.684 to 2.087 V across 20 mismatch seeds. In
  reset the outputs are now shorted together and the switched-capacitor
  CMFB keeps running, and Cff1 and Cff2 sample y1 and y2. Over the same
  seeds vcm stays between 1.094 and 1.117 V and vocm between 1.887 and
  1.914 V (bench reset_bias).
- With the clamp gone the CMFB node has no DC path, so an operating point
  fails and ngspice's transient fallback leaves vocm near 0.5 V. Benches
  that start from an operating point hold the OTA outputs at a copy of
  vocm and the CMFB node at a copy of vbp through bench-only conductances
  that fade out over the first 10 ns (benches/op_anchor.inc). The chip
  itself settles its common mode only while clocked (15 reset cycles leave
  14 mV of a 0.3 V error), so the logic settles it for 16 cycles after
  rst_n (section 3.8).
- The stability bench used ideal bias sources and a copy of the core. The
  core is now split into core_sc and ota, so the bench includes the core
  unchanged and is biased from ptat_ref.
- The OTA inputs dip to about 0.85 V for about 300 ns at each phi2 start
  from the bank's charge kick. They recover well inside the phase.

1.3 Comparator, shifters and clock generator
--------------------------------------------

- A NAND SR latch directly on the StrongARM outputs made the load depend on
  the stored state, and bs stuck until about +7.7 mV. Equal inverters on
  both outputs followed by a NOR latch fixed it.
- Without its own precharge, the comparator's tail crept up to 0.84 V over
  microseconds after each strobe. It is now precharged with x1 and x2.
- With no imbalance a 0 V input has no bounded decision time in the
  simulator, and the first strobe of every conversion sees a cleared sum.
  The inn device was first made 2.5% wider, for 3.1 mV of designed offset
  at tt. The mismatch run of bench comparator (`signoff sim
  signoff/scitherm.toml comparator --corner tt --samples 20`, commit
  afc219f) then read offsets of -11.2 to 14.4 mV (mean 3.4 mV, sigma
  7.2 mV), and 6 of the 20 samples decided 1 at 0 V, so the sign of the
  offset was a draw. The inn device is now 30% wider (2.6 um), for
  32.5 mV at tt, 23.8 mV at slow_cold and 43.8 mV at fast_hot, 4.5 sigma
  above zero at tt. A 0 V input decides 0 in 2.69, 3.01 and 2.53 ns
  (`signoff sim signoff/scitherm.toml comparator --corner
  tt,slow_cold,fast_hot --samples 0`, commit e4808d0). Over the 20
  mismatch samples the offset reads 18.8 to 43.2 mV (mean 32.8 mV, sigma
  6.8 mV), every sample decides 0 at 0 V, in 2.64 to 2.79 ns, and row
  comparator_decision_0v_mismatch is met (`signoff sim
  signoff/scitherm.toml comparator --corner tt --samples 20`, commit
  e4808d0). The bench's large levels are now 100 mV and its offset ramp
  runs from -10 to 90 mV.
- The loop shapes the comparator offset like quantization error. The
  real-number model at its typical parameters (`make comparator_offset`)
  gives the codes and second-integrator ranges below. The codes
  move by 1 LSB at most. The largest excursion of the second integrator
  over the three temperatures grows from 280.5 mV to 292.5 mV at the
  designed offset and to 321 mV with four sigma of mismatch added, far
  inside the OTA's output range of 0.4 V a side about vocm.

  .. list-table::
     :header-rows: 1

     * - Comparator offset (mV)
       - Codes at -20, 27, 85 C
       - Second integrator over the three temperatures, lowest and highest (mV)
     * - 0
       - 4819, 5751, 6926
       - -280.5, 197.3
     * - 3.14 (first circuit)
       - 4819, 5751, 6926
       - -236.6, 197.3
     * - 23.8 (slow_cold)
       - 4818, 5751, 6926
       - -250.1, 235.7
     * - 32.5 (tt)
       - 4818, 5750, 6926
       - -202.7, 292.5
     * - 43.8 (fast_hot)
       - 4818, 5750, 6926
       - -202.7, 245.1
     * - 61.3 (tt, four sigma above)
       - 4818, 5750, 6926
       - -144.6, 321.0

- The settling read of bench comparator came 310 ns after the 0 V strobe at
  9 us, after the bench's own rst edge at 9.3 us, so a die that decided 1
  at 0 V was preset before it was read and failed the check. That is why
  `make trim` gave no sweep for 6 of 20 samples. The read now comes 290 ns
  after the strobe.
- The first clock generator built its delays from 0.25 uA current-starved
  cells on vbn. Its ramps forced sub-nanosecond steps after every clock
  edge, and its switching disturbed vbn. The second built them from
  long-channel inverters loaded by cmim, about 40 ns a stage. Its slow ramps
  let ngspice grow the step to 7 to 12 ns, and the square-up gates then
  fired 40 to 300 ns after the clk edge inside such a step, which stopped
  every whole-circuit transient (section 3).
- The present clock generator makes every edge from short gate chains
  started by a clk edge, with no capacitor in the clock path. In the
  running loop at tt the last phase edge comes 16.1 ns after the falling
  clk edge (phi2) and 7.4 ns after the rising one (phi1) (bench clockgen).
- chop was re-timed in a window that opened on the same tap edge that ended
  phi2, so the output chopper could move vo while y1 was still connected.
  The logic now sends each chop sign one cycle early, a master latch takes
  it in phi1, and a slave latch passes it in a window that opens once
  phi2 has fallen and closes before phi1e. The integrator reset is released
  in the same window, so phi2_run and phi1_run never see a partial phase.

The clock generator and the up-shifters were then cut to the devices that
the loop uses, with the phase chain (phi1e, phi1, phis, settle, strobe,
latch, phis off, phi2e, phi2) and the rising window of the chop master
left as they were. The changes are the following:

- The core never used phi1e_b, phi2e_b, phis or phiq_b (spice/core.spice,
  the switch array and the drawn core_sc take none of them), so the core
  and the modulator lost these ports and the drivers of phis and phiq_b
  were removed. phi1e_b and phi2e_b remain as internal nodes with 2 fF of
  wire load in place of the 10 fF of a routed phase line. The clockgen
  bench reads phis on and off from phis_b.
- phi1 and phi2 are driven from phi1e and phi2e instead of from a separate
  L = 1 um gate on phi1e_b and phi2e_b. phi1 still follows phi1e by
  0.66 ns at tt.
- The keeper of the reset latch takes rst_b in place of its own inverter.
  While rst_in is low, rst_b is the inverse of rst_l, and while rst_in is
  high it holds rst_l high, so the reset is still set at once and released
  only in the window.
- The up-shifter keeps only the driver on its y node, so its output is the
  inverse of its input. clk and chop leave the logic through sg13g2_inv_1
  in place of sg13g2_buf_1 and arrive at the clock generator as before,
  and the integrator reset and test_b take the inverted output as the
  second output gave it before (spice/scitherm.spice, benches/soak.sp,
  benches/shifters.sp). benches/shifters.sp, which no row reads, was run
  by hand at tt with the kit's typical libraries. The kept output delays
  are 0.69 ns rising and 1.59 ns falling, against 0.68 and 1.67 ns for the
  same output before, and the supply current of one shifter switching at
  100 kHz into 100 fF fell from 91.5 to 49.8 nA.

The MOS instances, counted in the netlists of one clockgen run with both
drawn cells extracted and the logic-side standard cells included, are
listed below. On this count the circuit of section 3.3 has 427 MOS.

.. list-table::
   :header-rows: 1

   * - Block
     - Before
     - After
   * - clockgen
     - 112
     - 102
   * - upshift, four instances
     - 40
     - 32
   * - Logic-side standard cells
     - 16
     - 12
   * - ptat_ref (section 1.1)
     - 27
     - 20
   * - Whole IP
     - 427
     - 398

Three versions of the clock generator were run with `signoff sim
signoff/scitherm.toml clockgen` at tt, slow_cold, fast_hot and slow_cold
devices at 85 C (row clockgen_window_slow_hot). The bench then printed the
last phase edge after the rising and after the falling clk edge
(window_rise_ns and window_fall_ns) beside window_ns, the chop master's
flip after the rising edge (chop_master_ns) and the margin of chop_b as
well as that of chop. Those three figures were later folded into
rise_last_ns and fall_last_ns (section 3.9), which also take phi1_run,
phi2_run and both chop master nodes, and the table below keeps the names
of that run. The attempts were the following:

- Attempt 1 (commit 6eadcf6, 104 MOS) held every edge gap within 0.1 ns
  at tt. It brought the edges after the falling clk edge 0.2 to 0.35 ns
  earlier, because phi1e_b and phis_b carry less load, and moved those
  after the rising edge by less than 0.1 ns. At slow_cold devices and 85 C the
  operating point failed (dynamic and true gmin stepping, source stepping
  and the transient fallback), so the row gave no value. Operating points
  of copies of that deck with the bench's options converged with the
  earlier ptat_ref, with eight separate K devices, with eight resistor
  segments, and with attempt 2, and failed with the bent form of the
  resistor (l = 57 um, b = 7). With the configuration's reltol of 1e-4 in
  place of the bench's 1e-3 the same deck converged. None of these changes
  the circuit, so that operating point is marginal. It is the mechanism of
  section 3.7 (midpoints of off CMOS stacks held only by leakage), which
  the conversion runner treats with rshunt and the plain decks do not.
- Attempt 2 (100 MOS, not committed) also drove the slave keeper and chop_b
  from chop and dropped the slave's feedback inverter. chop_b then moved
  0.80 ns before phi1e at slow_cold, against 1.03 ns with its own inverter,
  so it was not kept.
- Attempt 3 (commit 1df4964, 102 MOS) is attempt 1 with the reset latch
  keeper on rst_b. Every row is met at every condition, as listed below.

The figures in ns of the design before (commit 426953c, run with the bench
of commit c4b7af2) and after (commit 1df4964) are listed in the table
below.

.. list-table::
   :header-rows: 1

   * - Condition
     - window_rise_ns
     - window_fall_ns
     - chop_margin_ns
     - chop_master_ns
     - chop_b_margin_ns
   * - tt
     - 7.89, 7.82
     - 16.69, 16.34
     - 1.66, 1.59
     - 7.80, 7.75
     - 1.25 after
   * - slow_cold
     - 8.59, 8.54
     - 17.50, 17.16
     - 1.57, 1.44
     - 8.58, 8.53
     - 1.03 after
   * - fast_hot
     - 7.76, 7.63
     - 16.84, 16.52
     - 1.79, 1.73
     - 7.72, 7.60
     - 1.42 after
   * - slow_cold devices at 85 C
     - 10.90, 10.78
     - 23.52, 23.00
     - 2.37, 2.27
     - 10.87, 10.75
     - 1.78 after

phase_order reads 1 everywhere. The chop margin at slow_cold fell by
0.13 ns because phi1e rises 0.10 ns earlier. In the bench, chop_in moves
1 ns after the rising edge, so the master flips as phi1 rises. The same
bench at tt and 85 C, outside the rows, stopped at 45.015 us before the
change and now completes with a window of 19.18 ns.

1.4 Drawn core
--------------

The core is drawn as two cells by Magic scripts that place the PDK's own
device generators and wire them explicitly: the OTA (layout/ota.tcl,
158 x 96 um, 15152 um2) and the switches with the capacitor array
(layout/core_sc.tcl, 78270 um2). The gated-phase logic core_ctl stays a
schematic beside them. Both cells pass DRC and LVS in signoff/core.toml,
and their capacitance-only extractions replace the schematics in every
bench of signoff/scitherm.toml.

The matched OTA devices are drawn as follows. Every group has shorted
dummies at both ends.

.. list-table::
   :header-rows: 1

   * - Devices
     - Schematic
     - Drawn
   * - MI1, MI2
     - 10/1 um each
     - 2 x 5/1 per side, ABBA in one diffusion around the tail
   * - MC1, MC2
     - 2/2 um each
     - 2 x 1/2 per side, ABBA
   * - MPC1, MPC2
     - 4/1 um each
     - 2 x 2/1 per side, ABBA
   * - ML1, ML2
     - 6/20 um, ng = 3
     - 2 x 3/20 per side, ABBA sharing vdda
   * - MT1, MB3
     - 6/10 um, ng = 6, and 1/10 um
     - seven 1/10 um fingers in one diffusion

The array holds 12 x 7 units of 10 x 10 um with a ring of 34 dummies on
vssa. Each unit has its twin of the other half mirrored through the array
centre. The group centroids lie on the centre except bank A (0.55 um off),
bank B and Cff2 (6.1 um, half a column), Cs2 (14.2 um, half a row) and Cff1
(6.1 and 28.4 um). The switches sit in an NMOS and a PMOS row around one
signal channel, with the clock tracks outside the rows. The integrator
plates y1 and y2 have the channel's tracks next to the PMOS row and vo the
ones next to the NMOS row, and a vssa column stands between the stubs of
neighbouring switches (section 6.5).

Failures met while drawing:

- The wire-load capacitors of the OTA, core_sc and cap_array schematics are
  ideal elements, which LVS refuses. They were removed, because the
  extraction now gives the loads. benches/swap_charge.sp keeps the array
  loads as its own lines (swap error 0.00045 mV).
- Magic writes rppd without EXTBlock, so LVS saw no resistor. The OTA script
  adds the layer to the GDS after Magic writes it.
- DRC found NW.e1 (tap enclosure 0.60 um, 0.62 needed), LU.a (MF tapped at one
  end only), M2.b (stubs overshooting their terminals), TV1.d (TopVia1 as
  wide as its strap), pSD.i and pSD.j1 (the generators' guard ring with one
  gate contact) and M2.d (small pads). Each was fixed in the scripts.
- A top-plate track beside the plates of its channel coupled into the
  neighbouring bottom plates (s_n into t1_p, 3.2 fF), and bank B read 2%
  high. A vssa track now runs along the plates in every channel. The
  extracted ratio of bank A to bank B is 10.891 to 10.923 over the three
  corners, against 11 on the schematic (row core_bank_ratio, `signoff run
  signoff/core.toml` after the routing fix below).
- Full-width tracks at 0.8 um pitch halved the loop unity-gain frequency of
  integrator 1 (634 to 306 kHz at tt). Tracks now end at their last stub at
  1.2 um pitch. Most of the remaining loss is coupling between the halves of
  t1, t2, y1, y2 and ff2 on adjacent tracks. The extracted wiring on these
  nodes is 40 to 130 fF, where the schematic estimated 8 to 10 fF.
- With one track per net, the first drawn core read 0.61 to 0.91% of full
  scale in test mode against +-0.1% (section 6.3). Each net now runs beside
  its other half with a vssa shield between groups, which grew the cell from
  54609 to 78270 um2.
- The stability bench read saturation margins from device names, which the
  extraction renumbers, so they printed only on the schematic. The bench now
  prints the operating point of every device, and scripts/margins.tcl finds
  each OTA device of the schematic in the netlist by its terminal nets (the
  least margin of its parts where it is split). On both extracted cells the
  least margin is MB3's, 128.7, 110.8 and 154.6 mV at tt, slow_cold and
  fast_hot (`signoff sim signoff/scitherm.toml stability --corner
  tt,slow_cold,fast_hot`), against 109.6 mV at slow_cold on the schematic.

With only the OTA extracted, the phase margins stayed within 1 degree of the
schematic at every corner and the unity-gain frequencies fell by 4 to 7%. With
only core_sc extracted, the tt margins read 88.55 and 87.33 degrees
(schematic 89.24 and 86.99) and the integrator 1 unity-gain frequency fell
from 634 to 433 kHz. Figures of both extracted together are in section 6.

1.5 Bipolar mismatch
--------------------

The kit draws the npn13G2 area factor once per instance with a sigma of
10%, whatever Nx, so a group averages as many draws as it has separate
instances. Each half of the front end holds twelve npn13G2 with Nx = 1.
The attempts below used source units of 4/20 um (2 Iu), so each device
carried Iu/6 at I. The units are now 2/20 um (Iu, section 1.1).

With four devices per half, the untrimmed error at 27 C was read over
samples 1 to 8 of the mismatch run at tt (bench conversion), with mm_ok=0
on parts of the circuit. The npn13G2 area draw carries about 0.72 C of the
0.76 C sigma. A second run of the same samples at commit c2fe7eb is in the
last table of this section.

.. list-table::
   :header-rows: 1

   * - Mismatch in the run
     - Sigma (C)
   * - Every device
     - 0.76
   * - All but the npn13G2
     - 0.24
   * - All but the npn13G2, the front end and the reference
     - 0.13

The frontend bench reads VBE and dVBE of each group. Their spread, turned
into temperature, gave only 0.33 C, because the loop does not weight the
groups equally. Bank B takes VBE from s_n alone in every cycle with bs
high, so the reference averages the draws of one group, not of both. In
every cycle with bs low, the bottom plate of bank B moves from s_n (the n
group at I) to s_p (the p group at I), so the difference between the
groups adds to 11 (dVBE_p + dVBE_n). dVBE holds no area term, because each
group gives it between 5I and I. The loop therefore balances the ratio::

    loop_ratio = S / (S + 2 VBE_n)
    S          = 11 (dVBE_p + dVBE_n) + VBE_p - VBE_n

A draw of the n group counts about 2.5 times as much as one of the p
group. The frontend bench prints loop_ratio, and its spread times A is the
estimate used below. At commit c2fe7eb (four devices per half) it reads
0.77 C sigma over the bench's 20 samples, against 0.33 C with VBE taken as
the mean of both groups, in line with the conversions.

Three front ends were compared on the frontend bench at tt over its 20
samples, attempts 1 and 2 on netlists edited from c2fe7eb and attempt 3 on
its schematic (commit 50b3856). The spread of loop_ratio is given in C with A = 650.35 for
all of them.

.. list-table::
   :header-rows: 1

   * - Front end
     - Devices per half
     - Source unit
     - VBE at I (mV)
     - frontend_vbe_spread (mV)
     - loop_ratio sigma (C)
   * - c2fe7eb
     - 4
     - 2/20 um, Iu
     - 592.3
     - 589.3 to 595.6
     - 0.77
   * - Attempt 1
     - 8
     - 4/20 um, 2 Iu
     - 591.8
     - 589.0 to 594.8
     - 0.54
   * - Attempt 2
     - 16
     - 4/20 um, 2 Iu
     - 573.4
     - 571.1 to 576.4
     - 0.31
   * - Attempt 3
     - 12
     - 4/20 um, 2 Iu
     - 581.0
     - 578.6 to 584.2
     - 0.30

Attempt 1 keeps the current density and VBE, but only halves the variance.
Attempt 2 leaves 1.1 mV above the 570 mV floor of frontend_vbe_spread and
gains nothing over attempt 3 within 20 samples, so attempt 3 is built. Its
dVBE stays at 42.6 mV (frontend_dvbe_spread 42.46 to 42.76 mV), and the
worst source margin reads 272, 219 and 345 mV at tt, slow_cold and fast_hot
(bench frontend). The front end draws 3.96 uA in place of 2.50 uA
(frontend bench ibias_ua at tt), about 4.8 uW more.

The conversions of the mismatch run over the same samples 1 to 8 (bench
conversion at tt) give the following untrimmed error at 27 C. Each figure
uses the transfer constants fitted for its own front end.

.. list-table::
   :header-rows: 1

   * - Front end
     - Sigma (C)
     - Mean +- 3 sigma (C)
     - Codes
     - Nominal power (uW)
   * - c2fe7eb, four per half
     - 0.74
     - -2.81 to 1.62
     - 5791 to 5832
     - 16.59
   * - Twelve per half
     - 0.49
     - -1.69 to 1.24
     - 5874 to 5900
     - 21.40

The sigma falls by a third, but not to the 0.33 C that loop_ratio (0.30 C)
and the rest of the loop (0.13 C) predict together. Eight samples leave a
sigma uncertain by about a quarter, and the gap is not explained yet.
Taking the reference from both groups in turn would remove the larger
weight of the n group, but needs a change of the steering or of the drawn
switch array.

The frontend bench no longer prints loop_ratio. It typed the bank ratio
(11) a second time, and the model now gives the same prediction from the
bench's VBE and dVBE of each group with the loop's simulated bank ratio
(`make trim`).

The converter reference VBE + 11 dVBE falls from 1.06 to 1.05 V at tt and
27 C, and the test-mode inputs follow it. The code at 27 C moves from 5820
to 5880. The transfer bench at tt, fitted as make transfer does, gives
A = 638.82 C and B = -265.07 C from codes 4946, 5880 and 7062 at -20, 27
and 85 C. The trimmed error of that sweep is
0.68 and 0.62 C at -20 and 85 C, against 0.34 and 0.32 C for the codes
4896, 5820 and 6975 of c2fe7eb. loop_ratio from the frontend bench at the
same three temperatures moves the same figure only from 0.49 to 0.58 C,
so most of the rise comes from the loop and is not explained yet. The
sweep bench reads 0.92 and -0.17 C at slow_cold and 0.78 and 1.22 C at
fast_hot (at -20 and 85 C), inside the +-2.0 C of trimmed_error, while
trimmed_error_stretch now misses its +-1.0 C at fast_hot and 85 C. The
test-mode conversions were not run again with the new front end.

2 Whole sensor
==============

- The operating point is taken with clk low and the integrators in reset,
  which presets the comparator's output latch, and with the OTA anchor of
  section 1.2. The chop latches settle in the idle cycles before start.
- A supply ramp from zero failed in the npn13G2 (thermal node at NaN, then
  'timestep too small' at 2 to 6 us). The front-end bipolars now run without
  self-heating (selft=0), and ptat_ref holds no bipolar. Normal conversions
  start from an operating point, and the power-up conversion starts from
  zero (section 3.6).
- XSPICE lowers trtol to 1 whenever an A device is present, which made the
  conversion about seven times slower than the analog parts alone. The
  conversion decks set xtrtol to the default of 7, except those of test
  mode, which set 3 (section 6.5).
- d_cosim maps an output vector MSB first, so the code bits are listed from
  bit 13 down.

- The block-current bench (benches/block_current.sp) runs the loop for
  8.5 clock cycles with a stand-in for the logic (clk, chop in the pattern
  + - - +, reset released at 25 us) and feeds each block through its own
  0 V ammeter, wired in the bench as modulator.spice, core.spice and
  scitherm.spice wire them. Its first run printed nothing, because
  `let` does not expand a name built as avg_{$probe}, so every average is
  now named in full. Its second run booked the reference as the beta
  multiplier alone (0.508 uA against about 1 uA) and the OTA as its whole
  cell (2.013 uA against about 1.5 uA). The architecture books ptat_ref
  whole against 1.0 uA and the OTA as 1.5 uA with 0.5 uA of CMFB and bias,
  so the bench now takes the OTA's signal branches from the drain currents
  of its four load fingers in the extracted cell, and the rest of the cell
  as common-mode and bias. The extraction names those devices, so the
  bench fails if the bias branches (MB1 and MD) do not account for that
  rest within 0.05 uA. At tt and 27 C (commit 50b0bbb, 82.6 s of analysis,
  3293 accepted and 34 rejected points, 12172 transient iterations) it
  reads 0.968, 1.534, 1.509 and 0.505 uA for the reference, the front end,
  the OTA and its common-mode and bias, 0.379 uA for the clock generator,
  0.066 uA for the integrator switches, 0.044 uA for the up-shifters and
  0.032 uA for the comparator, 5.037 uA in all, and the blocks add up to the
  supply within 1 pA. The bias lines add to 4.5 uA, and the switching
  blocks take another 0.52 uA (1.72 uW). That bench wired the up-shifters
  and the clock generator of its branch. With the present ones (section
  3.10, commit a98d800) the switching blocks take 0.50 uA (1.64 uW).

3 Whole-circuit transient
=========================

3.1 The stop and its cause
--------------------------

Every whole-circuit transient of the first circuit stopped with 'timestep
too small' at a phase edge, naming an npn13G2 of the front end. The
bipolar is a bystander. A fast edge that starts inside a long time step
makes Newton diverge to NaN, because the PSP103 MOS compiled through OSDI
has no voltage limiting, and ngspice 45 restarts every shorter retry from
that NaN, so one divergence ends the run. The trigger was the clock
generator of section 1.3, whose gates fired deep inside long steps.

The fix has three parts: a clock generator whose every edge starts a few
gate delays after a clk edge, a time grid that keeps the step at 0.26 ns
or less over a window after each clk edge, so that every fast edge starts
inside a short step, and one retry of a stopped conversion on a second
grid. The windows are set for each run from the clock generator's timing
at its corner (section 3.9). The first grid is a bench-only forcing burst,
and the second places breakpoints every 0.5 ns over at least 14 ns after
each rising clk edge and 24 ns after each falling one. Both come from
sources that drive nothing but their own resistor or capacitor.

3.2 Attempts
------------

The first circuit's attempts (more than 40 runs over tolerances, methods,
solvers, step limits, shunts, bipolar models, ideal capacitors and
floating-node paths) only moved the stop between 5 us and 1.1 ms. With the
gate-chain clock generator the runs below were made at tt, 27 C unless a
temperature is given. Runs 1 to 10 used earlier netlists of the clock
generator, front end, core and comparator. Runs 1 to 16 placed the
breakpoints with a PWL source.

.. list-table::
   :header-rows: 1
   :widths: 4 46 30

   * - Run
     - Grid and options
     - Result
   * - 1
     - no breakpoints, trap, tmax 1 us
     - stopped at 50.011 us, 11 ns after a falling edge (strobe)
   * - 2
     - no breakpoints, gear
     - stopped at 135.000 us, at a rising edge
   * - 3
     - 16 breakpoints from 0.1 to 45 ns after each edge, trap
     - stopped at 150.017 us (falling edge, strobe)
   * - 4
     - 0.5 ns from 0 to 24 ns after each edge, trap
     - completed, code 5687
   * - 5, 6
     - 0.5 or 0.25 ns over the strobe only, none after the rising edge,
       chgtol 1e-13
     - both stopped at 135.000 us (rising edge)
   * - 7
     - coarse on the rising edge, 0.5 ns over the strobe
     - stopped at 60.021 us (falling edge, phi2)
   * - 8
     - 0.5 ns over 12 to 22 ns, coarse elsewhere, chgtol 1e-13
     - completed, code 5686
   * - 9, 10
     - 0.5 ns and 0.7 ns over both windows, chgtol 1e-13
     - both completed, codes 5685 and 5687
   * - 11 to 13
     - 1 ns over both windows, with and without 0.5 ns over the strobe, and
       breakpoints in the hazard zones only
     - all completed, code 5689 each; at 85 C 6839
   * - 14
     - 1 ns, -20 C
     - stopped at 375.004 us (rising edge)
   * - 15 to 17
     - 1 ns and 0.7 ns with pivtol 1e-20, -20 and 85 C
     - stopped at 890.016, 775.004 and 700.007 us
   * - 18
     - soak bench, 1 ns with 0.5 ns over the strobe, slow_cold
     - stopped at 70.011 us (decision, 11.4 ns after the falling edge)
   * - 19 to 28
     - present grid (0.5 ns, chgtol 1e-13, pivtol 1e-16): the typical sweep
       and the seven settings runs
     - all ten completed on the first grid
   * - 29 to 31
     - 0.7 ns over 14 and 22.4 ns, chgtol 1e-13, pivtol 1e-16, at -20, 27
       and 85 C, after the CI run
     - all three completed, codes 4773, 5690 and 6839, at 441 to 465 CPU
       seconds each

The rising window first ended at 10 ns. The clock generator bench then
stopped at fast_hot 12.2 ns after a rising edge, where the chop master
latch takes a new sign once phi1 has risen and its weak keeper lets the
flip run to about 12 ns. The rising window now runs to 14 ns, and the
bench completes at every corner.

Cold runs took four times the CPU of 27 C runs because Sparse pivoted again
when the conductances of off devices fell below the default pivtol of
1e-13, and its factor time grew twentyfold. pivtol 1e-16 restores the
factor time without changing the iteration count.

3.3 Cost of a conversion
------------------------

One conversion at tt and 27 C, run alone by `make conversion` on a machine
otherwise running two soak benches, cost 603.0 CPU seconds (10.1 minutes)
on one thread: 62198 accepted and 722 rejected time points and 237955
Newton iterations, 3.8 iterations a point and 2.5 ms an iteration. That run
used the grid before its tail rungs after 22 ns were dropped and its rising
window was extended to 14 ns, which changes the count by a few percent.

The time points are set by the breakpoints: about 380 a cycle, of which
about 300 fall in the two windows. Device evaluation is 79% of the time.
The circuit has 398 MOS (486 in the first circuit), 8 npn13G2 and 10 rppd,
and an iteration costs about 5 us a device. Three ways to a cheaper
conversion were measured and rejected:

- Breakpoints every 0.7 or 1 ns over both windows cut the cost by a
  quarter to a third. Of eleven such conversions seven completed and four
  stopped (at -20 C, and at 85 C with pivtol 1e-20), and the slow_cold soak
  on such a grid stopped after seven cycles.
- A smooth bench-only forcing source that keeps the truncation-error step
  short over the windows, in place of most breakpoints, stopped within
  70 us in both runs tried. Its step reached twice that of the 0.5 ns
  ladder (section 3.9).
- KLU doubled the Newton iterations at 27 C and stopped at -20 C, and
  pivrel 1e-2 made the operating point fail.

The limit of 5 CPU minutes is therefore not met (section 4.1). The next
step is fewer devices in the clock generator and the level shifters, which
are now a third of the MOS.

The clock generator, the up-shifters and the reference then lost 29 MOS
instances (427 to 398 on the count of section 1.3) and seven rppd. `make
all && signoff sim signoff/scitherm.toml conversion --corner tt --samples
0` at commit 1df4964 read code 5753 in 1202.1 CPU seconds (68505 accepted
and 177 rejected time points, 245402 Newton iterations), on a machine
shared with three other sets of runs. For a fair comparison the same
command was run at once on commit 426953c and on commit 1df4964, side by
side under the same load. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Commit
     - Code
     - CPU (s)
     - Accepted
     - Rejected
     - Iterations
   * - 426953c, before
     - 5753
     - 1173.2
     - 69741
     - 796
     - 258201
   * - 1df4964, after
     - 5753
     - 1077.0
     - 68505
     - 177
     - 245402

The run before reproduces the time points and iterations of the CI runs,
so only the CPU seconds carry the load. The cut saved 8.2% of the CPU
time: 5.0% fewer iterations over 1236 fewer accepted and 619 fewer
rejected points, and 3.4% less time an iteration. The code and the power (21.36 against
21.42 uW) are unchanged within the time-grid spread.

`make soak` ran the clock generator, comparator, latches and level shifters
for 2000 cycles at tt and slow_cold on the first grid (with its rising
window then ending at 10 ns), with a slow triangle of -3 to 3 mV on the
comparator. Both reached the end, 20025 us, without a stop, at 2660 and
2674 CPU seconds for 750271 and 754200 time points. That triangle never
crossed the comparator's designed offset at tt (bs stayed 0) and crossed
it at slow_cold (bs high 15% of the time), so the stimulus now spans -1 to
7 mV, which crosses the offset at every corner. The same bench with
0.7 ns rungs (a copy of the deck, not committed) also ran 2000 cycles at
both corners without a stop, at 2256 and 2310 CPU seconds. With the new stimulus and the
present grid, `make soak` again reached 20025 us at tt and slow_cold with
no stop, bs high 49% and 62% of the time, at 2773 and 2766 CPU seconds.

In the CI run of commit be91134, 35 of the 36 whole-circuit conversions
completed on the first grid. The sweep at tt and 85 C stopped at
525.015 us, 15 ns after a falling clk edge, and completed on the second
grid at code 6839, the same code as the first grid gave in `make transfer`.

3.4 Time-grid spread
--------------------

`make settings` ran the 27 C conversion at tt seven times, each with one
setting of the first grid changed. The codes are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 14 16

   * - Setting
     - Code
     - CPU (s)
     - Iterations
   * - tmax 100 ns
     - 5690
     - 711.2
     - 264351
   * - tmax 200 ns
     - 5690
     - 681.9
     - 248254
   * - tmax 500 ns
     - 5690
     - 640.9
     - 240039
   * - tmax 1000 ns (first grid)
     - 5689
     - 622.5
     - 237955
   * - tmax 1500 ns
     - 5691
     - 619.9
     - 236789
   * - reltol 1e-4
     - 5690
     - 876.6
     - 337013
   * - gear
     - 5691
     - 684.2
     - 259930

The spread is 2 LSB, 0.10 C at 0.051 C a code, well inside the 0.3 C of the
model agreement. The CPU times are from ten conversions sharing eight
cores. The earlier 17 LSB spread came from charge moved during coarse
steps at the switch edges, which the 0.5 ns breakpoints now resolve.

The burst grid was checked against the 0.5 ns ladder on the same circuit
(commit be6de9d). The typical sweep ran once on each grid, and the codes
are listed in the table below. They agree within 2 LSB, and the burst
takes 16% fewer Newton iterations over the whole conversion.

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - Burst: code, iterations
     - 0.5 ns ladder: code, iterations
   * - -20
     - 4891, 201113
     - 4889, 240179
   * - 27
     - 5855, 206330
     - 5855, 244448
   * - 85
     - 7078, 220297
     - 7078, 251491

The burst runs are `make transfer` and the ladder runs the same bench with
SCITHERM_GRID=standard (`signoff sim signoff/scitherm.toml transfer
--corner tt --samples 0`), both on a machine shared with other runs.

`make settings` on the burst grid spreads by 15 LSB, 0.72 C, against the
2 LSB of the ladder (commit bfa924f, its seven runs at once beside
three other simulations on eight processors). Trap at every maximum step up to 1000 ns and at
reltol 1e-4 reads 5852, the code of the first grid, so trap is settled in
both. The spread comes from gear (5867) and from a maximum step of
1500 ns (5856). Before the channel order of section 6.5 (commit e860e04)
the same target read 5855 with trap, 5859 at 1500 ns and 5868 with gear,
13 LSB.

Gear at a 500 ns maximum step, on copies of the same deck, read 5853 on
the present core and 5855 on the core before, within 1 LSB of trap on
both. So the spread is gear's own at a 1000 ns step, where it takes more
points over the windows than trap and integrates the charge moved in the
switch edges differently, and the 2 LSB between the two cores are inside
the 14 LSB that gear moves with the maximum step. Which part of the edge
moves gear has not been found. The item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 40 12 14 16

   * - Setting (burst grid)
     - Code
     - CPU (s)
     - Iterations
   * - tmax 100 ns
     - 5852
     - 932.9
     - 243758
   * - tmax 200 ns
     - 5852
     - 851.8
     - 222287
   * - tmax 500 ns
     - 5852
     - 743.1
     - 209962
   * - tmax 1000 ns (first grid)
     - 5852
     - 802.1
     - 206528
   * - tmax 1500 ns
     - 5856
     - 788.6
     - 205805
   * - reltol 1e-4
     - 5852
     - 1410.5
     - 433733
   * - gear
     - 5867
     - 911.7
     - 265876

3.5 First code against a hand calculation
-----------------------------------------

At tt and 27 C the front end gives dVBE = 42.6 mV and VBE = 592 mV, so
mu = 11 dVBE / (VBE + 11 dVBE) = 0.4418 and the ideal code is
mu x 12880 = 5691. The transistor conversion reads 5689, 2 LSB below. The
difference is within the settings spread and the quantization residue of
the two accumulators, so no further explanation is needed.

3.6 Power-up and stopped clock
------------------------------

Two benches judge the conversions that follow a cold start and a stopped
clock, each against a normal conversion at the same corner and
temperature. The shift of the code is converted to C with the slope A and
must stay within +-0.5 C, a quarter of the trimmed-error budget.

Bench powerup starts the transient from zero on every node (uic), with no
operating point and no anchor. Each rail rises as a raised cosine over
10 us, vdd_logic from 0 us and vdda from 10 us in one run and the reverse in
the other. The clock pin stays low until its first rising edge at 25 us,
which sees the start, and a normal conversion runs beside them. Bench
stopped clocks the logic through its settling and one idle edge, holds clk
low for 33 ms and sees the start at the first rising edge after the stop,
with a normal conversion beside it. The 33 ms take about 33000 steps of
1 us, because no breakpoint source runs during the stop. Until commit
bfa924f the stop followed a whole conversion in the same run, which made
that run the longest of a sign-off run. Both states hold the integrators
in reset with the CMFB clocked (the logic sets the reset at done), so the
stop now follows the settling, and the run is one conversion shorter.

The runs are listed in the table below. Each was made by
`signoff sim signoff/scitherm.toml BENCH --corner tt` on the extracted
core, bench stopped at 85 C, and the short runs with SCITHERM_TSTOP_US.

.. list-table::
   :header-rows: 1
   :widths: 4 40 40

   * - Run
     - Circuit and bench
     - Result
   * - P1
     - powerup to 30 us, one reset cycle, no breakpoints over the ramps
     - both stopped ('timestep too small', naming an npn13G2) with vdda near
       0.45 V, at 2.509 us (vdda first) and 12.408 us (vdd_logic first), and
       at 2.750 and 12.350 us on the second grid
   * - P2
     - breakpoints every 1 ns over both ramps, to 30 us
     - both reached 30 us, at 516 and 524 CPU seconds (88288 time points)
   * - P3
     - every 5 ns over the vdda ramp and 10 ns over the vdd_logic ramp, to
       30 us
     - both reached 30 us, at 84 and 93 CPU seconds
   * - P4
     - whole powerup, one reset cycle, vcm and vocm charged by M18 alone
     - vdd_logic first stopped at 43.256 us, 3.26 us after a falling clk
       edge in the first integration cycle, with vcm and vocm near 0.03 V
       and 0.5 V (section 1.1). The vdda-first run was ended past 120 us.
   * - S1
     - stopped at 85 C, one reset cycle, vcm and vocm charged by M18 alone
     - codes 6970 before and 6965 after the stop, -0.25 C, 1732 CPU seconds
       for both conversions and the stop (160053 time points)
   * - P5
     - whole powerup, 16 reset cycles and the pre-charge of section 1.1
     - normal conversion 5819, 771.9 CPU seconds. In the vdd_logic-first
       run done never rose, because the logic stayed unknown.
   * - P6
     - P5 with a falling rst_n edge at 0.1 us
     - vdd_logic first 5819, a shift of 0.000 C (855.7 CPU seconds). vdda
       first stopped at 15.304 us with vdd_logic near 0.66 V and completed
       on the second grid (gear) at 5817, -0.101 C (934.6 CPU seconds).
   * - P7
     - breakpoints every 1 ns while vdd_logic passes 20% to 80%, to 25 us
     - both reached 25 us, at 178 and 170 CPU seconds
   * - P8
     - whole powerup as committed
     - all three on the first grid: normal 5819 (685.2 CPU seconds),
       vdd_logic first 5817, -0.101 C (924.5 CPU seconds), vdda first 5823,
       +0.202 C (866.7 CPU seconds)
   * - S2
     - stopped at 85 C, 16 reset cycles and the pre-charge
     - codes 6969 before and 6970 after the stop, +0.05 C, 1668 CPU seconds
       (171566 time points)

The failures and their fixes were the following:

- The supply ramps stopped as latches, the up-shifters and the start-up
  circuit snapped inside steps of up to 1 us. The power-up stimulus
  (benches/stimulus_powerup.inc) places bench-only breakpoints every 5 ns
  over the vdda ramp, every 10 ns over the vdd_logic ramp and every 1 ns
  while vdd_logic passes 20% to 80%, where the up-shifters flip at full
  swing once vdda is up.
- vcm and vocm took about 300 us to settle after the ramp (section 1.1), so
  the first integration cycles ran with both far off, and the run stopped
  mid-phase. The pre-charge follower of ptat_ref brings both within 0.2 mV
  by 30 us at tt.
- The switched-capacitor CMFB starts from no charge after power-up and
  drifts while the clock is stopped, and it settles only while clocked. The
  logic now holds the integrators in reset for 16 clocked cycles at every
  start (SETTLE_CYCLES), which leaves about 10 mV of a 0.3 V error. A
  conversion takes 176 cycles, done rises at 1785 us in the testbench, and
  the typical code at 27 C moved from 5820 to 5819 (run P5). `make
  transfer` then read 4897, 5819 and 6969 at -20, 27 and 85 C (761.4,
  718.4 and 796.1 CPU seconds) and refitted A to 652.58 C and B to
  -268.01 C. The shifts above were converted with the earlier A of
  650.35 C, which changes them by 0.3%.
- Icarus runs the asynchronous reset of the logic only on a falling rst_n
  edge. With rst_n low from time zero and no clock edge before its release,
  the logic stayed unknown. The power-up stimulus holds rst_n high for the
  first 0.1 us, which stands in for the level-sensitive reset of the flops.

The power-up conversions read within 4 LSB of the normal one (run P8), and
the 1 ns breakpoints over the vdd_logic ramp cost about 85 CPU seconds a
run. The stopped clock moved the code by 5 LSB with one reset cycle (run S1)
and by 1 LSB with 16 (run S2). Both are inside the limit, and 5 LSB is also
the difference between the 85 C code before the stop in run S1 (6970) and
that of the earlier `make transfer` with one reset cycle (6975), which is
time-grid spread.

The CI run of commit ec93065 then found that the pre-charge broke the
operating point with ss devices at 85 C: the clockgen bench at slow_cold and
85 C gave no value (gmin and source stepping and the transient fallback all
failed), and the stability bench at slow_cold converged only by the
transient fallback and read a CMFB margin of 140.5 degrees for integrator 1.
Operating points of that deck with single devices removed showed the cause:
without M24 it converged, without M26 it still failed, so the pre-charge
node, held between two long devices in weak inversion, had no usable DC
path. An off NMOS (M27, gate on vssa) on that node gives it a leakage path
and leaves the pre-charge working. With it, `signoff sim
signoff/scitherm.toml clockgen --corner slow_cold --at temp=85` reads a
window of 23.52 ns and a chop margin of 2.37 ns. The same bench run at tt
and 85 C, a case outside the rows, stopped at 45.015 us ('timestep too
small' in the npn13G2 of the front end), which is not explained yet.
`signoff sim signoff/scitherm.toml startup stability reset_bias --corner
tt,slow_cold,fast_hot` with M27 reads reference_startup 0 us, phase margins
of 87.7 to 95.4 degrees and CMFB margins of 86.6 to 88.9 degrees (the
slow_cold operating point converged again), and reset_vcm and reset_vocm
within their limits. `signoff sim signoff/scitherm.toml powerup --corner
tt` reads 5753 for the normal conversion and both rail orders (0.000 C).
The stopped-clock bench was not re-run with M27.

3.7 Operating point of a mismatch sample
----------------------------------------

The CI run of commit 3a9d010 (with M27) ended SIGNOFF FAIL on one run:
the conversion of mismatch sample 9 at tt gave no value, because its
operating point failed on both grids (dynamic and true gmin stepping,
source stepping and the transient fallback all failed, and the last node
voltages were NaN). Every other conversion of that run completed on the
first grid. The same sample had completed in the CI run of ec93065, but
ngspice draws the mismatch of each instance in netlist order, so the one
device added to ptat_ref gives every later device other draws, and sample
9 is another circuit in each run.

Operating points of that deck (copies, not committed) showed the cause:

.. list-table::
   :header-rows: 1

   * - Deck
     - Operating point
   * - As run in CI
     - fails
   * - M27 left in place, its drain tied to vssa (same draws)
     - fails
   * - M27 removed (other draws)
     - converges
   * - Nodesets on ten nodes of ptat_ref (the bias, vcm, vocm, start and pre-charge nodes) at the values of the converged run above
     - fails
   * - gmin 1e-10, or itl1 2000 with 50 gmin and source steps
     - fails
   * - rshunt 1e12, 1e13 or 1e14 ohm
     - converges

So neither M27's connection nor the bias guess is the cause. Between the
runs with rshunt 1e12 and 1e14 ohm, thirteen nodes moved by more than
1 mV, all of them midpoints of CMOS stacks whose two devices are off in
the reset state (for example h0_mid and pc_mid1 of the clock generator,
nor3_mid2 of the comparator, pull_up of the front end and straight_mid of
the test multiplexer). h0_mid moved from 0.36 to 3.26 V: such a node is
held only by subthreshold leakage, and Newton fails there for some draws.
A larger gmin did not help, while rshunt, which loads every node, did.

The conversion runner now sets rshunt 1e13 ohm on both grids, at most
0.33 pA at 3.3 V. On a virtual ground near vcm (1.1 V) it draws 0.11 pA,
0.19 fC over the 1.76 ms of a conversion; no switch leakage was measured
to compare it with. The CI deck of
sample 9 with that one change (copy, not committed) completed on the first
grid with code 5747 in 655.2 CPU s, and the deck of the typical conversion
read 5753, as before, in 654.7 CPU s (69741 accepted points and 258966
iterations against 69764 and 258386). The plain decks (clockgen, stability,
startup, reset_bias, soak) do not set it: their operating points converged
at every corner and seed of the CI runs.

Before that CI run, operating points of the 36 other conversion decks of
the failed run (sweep, conversion, test_mode and stopped at every corner
and seed) were taken with rshunt 1e13 ohm, and all converged. `make
transfer` read the same codes as before (4817, 5753 and 6931), so A and B
are unchanged. The CI run of commit 49dd9ec then completed every
conversion, ending SIGNOFF OPEN with only the pending rows failing. Two of
its 39 conversions stopped with 'timestep too small' on the first grid
(mismatch sample 6 at 650.010 us, and fast_hot at -20 C at 970.011 us)
and completed on the second grid with codes 5760 and 4831 (4834 on the
first grid in the run of ec93065, 3 LSB of time-grid spread). The run of
ec93065 had none. Whether rshunt makes such stops more likely is not known
from two stops; the second grid caught both. The 20 seeds read an
untrimmed error of -2.23 to 1.51 C (mean -0.36 C, sigma 0.62 C), against
-1.32 to 0.89 C in the run of ec93065, whose draws differ (M27 shifts
them).

3.8 Settling after rst_n
------------------------

The 16 reset cycles at every start (section 3.6) made a conversion 176
cycles long against the 160 of the specification. The idle state already
keeps the integrators in reset with the CMFB clocked, so the settling is
needed only once after rst_n. The logic now counts 16 rising edges after
the release of rst_n in a state of its own, holds a start seen at one of
them, and takes it at edge 17. The start edge itself releases the reset, so
done rises exactly 160 edges after it. The clocked CMFB is unchanged,
because a reset path that sets its capacitors is the clamp of section 1.2,
and a DC path that keeps the OTA's gain would need about 0.86 Gohm a side.
After a stopped clock there is no new settling, and the stopped-clock row
judges that conversion.

The chop pipeline keeps its timing: idle edges send the sign of the first
cycle (+), and the start edge sends the sign of the second, as the edge
that ended the reset did before. The bit registered at the start edge
belongs to the idle cycle and is not accumulated.

The first version registered test_q only at the start edge, as before.
With the 16 reset cycles gone, the test multiplexer then switched as the
first integrated cycle began, and the front-end nodes take about 5 us to
settle after a change of mode at slow_cold, which is the whole of phi1.
test_q now follows test at every edge while the logic is idle or settling
and holds during a conversion, so test must be set at least one cycle
before start. The logic bench checks that rule at every edge.

Every conversion deck now starts after the settling, so every row judges a
160-cycle conversion. The runner takes the release of rst_n of each
stimulus (12 us in the normal and stopped decks, 22 us in the power-up
decks) and places the start at the 17th clk edge after it, 175 us and
185 us, from SETTLE_CYCLES in the logic. done is due at 1775 and 1785 us.
The judged window of every deck is 1600 us, and a normal deck runs to
1780 us against 1790 us before.

The logic testbench compares every edge with a reference sequencer that
holds a start in the settling. It starts conversions at edge 2 after rst_n,
at the last settling edge and at the first edge after it, and checks that
each is taken at edge 17 with the code of the first conversion. The reset
test counts no unknown output. The unit test of the logic checks the hold
through the settling, 160 edges from start to done, no reset cycle inside
the run, the chop signs of the first eight edges and the dropped idle bit.
Against the logic of the earlier commit the testbench reports 79 failures
and the unit test 3. The planted fault chop_alternating was regenerated,
because its context lines changed, and with it the testbench reports 25
failures. For the logic of commit 38d7e1b, `signoff sim
signoff/scitherm.toml logic` reads logic_bench_failures 0 and
logic_reset_unknowns 0, and `signoff sim signoff/scitherm.toml flow` reads
flow_violations 0 and flow_slack 0.0957 ns (0.097 ns before). The model codes of the sweep testbench at -20, 32.5 and 85 C
(4819, 5861, 6926) are those of the earlier logic.

One whole conversion with both changes, `make all && signoff sim
signoff/scitherm.toml conversion --corner tt --samples 0` at commit
50b0bbb, read code 5854 with done at 1775 us, 1600 us after the start
edge, and 16.642 uW. It ran on the first grid in 1464.2 CPU seconds with
69394 accepted and 795 rejected points and 256941 iterations, against
808.1 s and 258201 iterations for the 1790 us deck in the CI run of
commit 1bdd599. The iterations fell by 0.5%, as the deck did by 10 us.
The CPU time per iteration nearly doubled, because the machine carried
other simulations at the same time, so this run does not measure the
cost. The code moved from 5753 by 101 LSB, because VBE at I fell by
17.8 mV (section 1.1), and the transfer constants fitted to the earlier
front end read it as 31.68 C. `make transfer JOBS=2` at commit d925d3f
then read 4889, 5854 and 7075 at -20, 27 and 85 C (1097.9, 1079.8 and
1195.8 CPU seconds, 250741, 256941 and 260515 iterations, all on the first
grid) and fitted A = 618.37 C and B = -254.48 C, against 639.50 and
-258.98 C. After the 27 C trim that sweep reads 0.67 and 0.62 C at -20 and
85 C (0.53 and 0.49 C before), and one code weighs 0.048 C. The sweep,
test-mode, power-up, stopped-clock and model benches were not run again.

The sweep testbench of the model now checks that done rises exactly 160
edges after the start edge. Its first version counted 161, because it
read done at the clock edge before the logic had updated it. The count
in the old loop had the same slip but was never checked. The testbench
now reads done 1 ns after each edge.

3.9 Corner windows and the forcing burst
----------------------------------------

Each run takes its breakpoint windows from a table of the clock
generator's timing (scripts/windows.tcl), keyed by the process of the
sign-off header, the supply and the run's temperature. A window ends 3 ns
after the 50% crossing of the last edge that follows its clk edge, rounded
up to a whole nanosecond. After a rising edge the last edge is the latest
of phi1, phi1_run and the chop master latch (chop_m and chop_mb), and
after a falling edge the later of phi2 and phi2_run. Gate delays grow
with temperature, so a run takes the row of its own process and supply
with the lowest temperature at or above its own, and a run that no row
covers (ff at 3.0 V, say) takes the longest windows. A plain deck sees only
its supply and takes the longest windows at that supply. Each row is held
by two rows of the sign-off configuration on bench clockgen, whose limits
are the windows less the margin. The last edges of the present clock
generator were read with bench clockgen, before chop_mb was added to it,
on the 0.5 ns ladder (`signoff sim signoff/scitherm.toml clockgen
--corner tt,slow_cold` and `--corner fast_hot`, commit 426953c with the
bench's new figures). They are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Last edge after rising clk (ns)
     - Last edge after falling clk (ns)
     - Windows (ns)
   * - tt, 3.3 V, 27 C
     - 8.40
     - 17.21
     - 12 and 21
   * - slow_cold, 3.0 V, -20 C
     - 9.17
     - 18.09
     - 13 and 22
   * - slow_cold, 3.0 V, 85 C
     - 11.63
     - 24.26
     - 15 and 28
   * - fast_hot, 3.6 V, 85 C
     - 8.23
     - 17.32
     - 12 and 21
   * - tt, 3.3 V, 85 C (on the burst grid, with chop_mb)
     - 9.67
     - 20.25
     - 13 and 24

phi2_run rises 24.26 ns after the falling edge with slow devices at 85 C,
after the end of the 24 ns window that every grid used before, and
clockgen_window (phi2 alone, 23.52 ns) did not show it. The same bench at
tt and 85 C stopped at 45.015 us on the 0.5 ns ladder, 15 ns after a
rising edge and after the end of its 14 ns window, as in section 3.6. On
the burst grid it reached the end (`signoff sim signoff/scitherm.toml
clockgen --corner tt`, commit afc219f with the burst at 540 MHz), and
its last edges gave the table's row for tt at 85 C. On the burst grid
with chop_mb, every row of the table is met at its own corner
(`signoff sim signoff/scitherm.toml clockgen --corner tt` and `--corner
slow_cold,fast_hot`, commit e4808d0). The last edges and limits are
given in the table below. The headroom is 0.3 to 0.8 ns, so a slower
clock generator must update the table and its rows together.

.. list-table::
   :header-rows: 1

   * - Corner
     - After rising clk, read and limit (ns)
     - After falling clk, read and limit (ns)
   * - tt, 27 C
     - 8.47, 9
     - 17.27, 18
   * - tt, 85 C
     - 9.67, 10
     - 20.25, 21
   * - slow_cold, -20 C
     - 9.34, 10
     - 18.29, 19
   * - slow_cold, 85 C
     - 11.73, 12
     - 24.36, 25
   * - fast_hot, 85 C
     - 8.30, 9
     - 17.45, 18

The fine grid (gear, 0.25 ns over the strobe) is no longer kept. A
stopped run is retried once, on the 0.5 ns ladder over at least 14 and
24 ns, which was the first grid of every conversion before and whose
step sequence differs from the burst's.

The forcing burst drives a windowed sine into 1 pF through 1 ohm. Its
truncation error sets the step over the windows without restarting it at
breakpoints. The first burst tried, one sine of 400 MHz, stopped the tt
conversion at 220.010 us, 10 ns after a falling clk edge, where the
comparator decides. Its step rises and falls with the phase of the sine
and reached 0.50 ns, twice the longest step of the 0.5 ns ladder, the
same as a 1 ns ladder, which stopped the soak deck at slow_cold at
110.011 us. The two earlier forcing runs of section 3.3 most likely
stopped the same way, but their decks were not kept. A second source of the same frequency in quadrature (a cosine on
its own 1 pF) holds the step nearly constant, because one of the two
always sees at least 71% of its largest third derivative. At 540 MHz the longest step in
the windows matches that of the 0.5 ns ladder.

The 40-cycle runs below are copies of the typical conversion at tt and
27 C (`SCITHERM_TSTOP_US=400 SCITHERM_GRID=NAME signoff sim
signoff/scitherm.toml conversion --corner tt --samples 0`, the 0.5 ns
ladder as the retry of the first run, commit afc219f with the grids
named). CPU seconds are from a machine running eight to nine
simulations on eight cores, and the iteration counts are the figure to
compare.

.. list-table::
   :header-rows: 1

   * - Grid and windows
     - Accepted
     - Rejected
     - Newton iterations
     - CPU (s)
     - Result
   * - 0.5 ns ladder, 14 and 24 ns (the grid before)
     - 15319
     - 162
     - 55508
     - 351.5
     - reached 400 us
   * - one sine of 400 MHz, 12 and 21 ns
     - 3846
     - 913
     - 44842
     - 159.0
     - stopped at 220.010 us
   * - two phases of 700 MHz, 12 and 21 ns
     - 10701
     - 3058
     - 52689
     - 303.3
     - reached 400 us
   * - two phases of 540 MHz, 12 and 21 ns (first grid)
     - 8921
     - 2246
     - 44972
     - 288.4
     - reached 400 us

The steps over the windows were read from copies of the soak deck at
slow_cold, 40 cycles each (not committed), with the time points written
out. These copies hold the comparator and soak stimulus of commit 426953c. The ladder's step starts at a tenth of each rung and doubles, so its
steps are short on average but reach 0.26 ns. A burst's step is nearly
the same everywhere in the window.

.. list-table::
   :header-rows: 1

   * - Grid (windows 13 and 22 ns, ladders 14 and 24 ns)
     - Accepted
     - Rejected
     - Newton iterations
     - Step in the windows, mean and longest (ns)
     - Result
   * - 0.5 ns ladder
     - 15450
     - 141
     - 55834
     - 0.11, 0.26
     - reached 400 us
   * - 1 ns ladder
     -
     -
     -
     -
     - stopped at 110.011 us
   * - one sine of 400 MHz
     - 7471
     - 1836
     - 44230
     - 0.32, 0.50
     - reached 400 us
   * - two phases of 400 MHz
     - 7791
     - 1598
     - 39693
     - 0.31, 0.38
     - reached 400 us
   * - two phases of 540 MHz (first grid)
     - 9384
     - 2433
     - 46995
     - 0.23, 0.26
     - reached 400 us
   * - two phases of 700 MHz
     - 11164
     - 3172
     - 53220
     - 0.18, 0.21
     - reached 400 us

The soak bench ran 2000 cycles on the burst grid with the comparator
and stimulus of commit e4808d0 (`signoff sim signoff/scitherm.toml soak
--corner slow_cold`). At slow_cold it reached 20025 us with no stop, with
bs high 76% of the time, in 3920 CPU seconds (541705 accepted and 147584
rejected time points, 2529268 Newton iterations), against 754200 time
points on the 0.5 ns ladder in section 3.3. At tt (`--corner tt`) it
reached 20025 us with no stop, bs high 50% of the time, in 3703 CPU
seconds (489535 accepted and 118768 rejected time points, 2371549
Newton iterations). Both ran beside eight other simulations on eight
cores. At fast_hot, on the present clock generator, the soak stopped at
17750.000 us, after 1775 of its 2000 cycles, with 'timestep too small' at
the clk edge itself and node vdda named (`signoff sim
signoff/scitherm.toml soak --corner fast_hot`, commit e860e04, 407685
accepted and 92729 rejected time points, 3997474 Newton iterations). The
soak deck has no retry grid. A stop in about eleven conversions' worth of
cycles is more than the one conversion in twenty that may need the second
grid, so the stop rate at fast_hot stands in signoff/pending. The CI run
of the same commit ran its five conversions at fast_hot on the first grid
with no stop.

Where the time points of the first grid go was read from a copy of the
typical conversion deck run to 80 us with its time points written out
(commit eb96772, not committed). Of 223 accepted points a cycle, 188 lie
in the 0 to 25 ns after a clk edge, at a nearly constant step of 0.23 ns,
and 35 in the rest of the cycle. About 40 of the 188 are restarts at
breakpoints: ngspice restarts the step at each corner of the PULSE
windows and of the clk source, and climbs back in four to six points. A
copy whose windows were drawn by B sources from time (smooth edges of
0.1 ns, no breakpoints) lost those restarts but rejected more points
when the burst switched on inside a long step. Over the same 80 us it
ran 8569 Newton iterations with the windows starting 0.25 ns before the
clk edge and 8404 with them starting 0.2 ns after it, against 8131 with
the PULSE windows, so the PULSE windows stay.

3.10 Bench faults found in the CI run of commit e860e04
------------------------------------------------------

The block-current bench gave no value: ngspice reported too many
parameters for subcircuit type upshift. The bench had been written beside
the front-end change and was run by `signoff sim` at commit 50b0bbb,
before the device cut of the clock generator and the up-shifters (section
3.3) was merged, and it still wired them with their earlier ports. It now
wires the logic-side inverters, the single-output up-shifters and the
clock generator as spice/scitherm.spice and spice/modulator.spice do
(commit a98d800). `signoff sim signoff/scitherm.toml block_current
--corner tt` then reads 1.541 uA for the front end, 0.972 uA for the
reference, 1.515 uA for the OTA's signal branches and 0.507 uA for its
common-mode feedback and bias, all inside their rows.

The planted fault swap_latch_decision_tied was not caught. With the
fault, the model bench's front-end deck at tt and -20 C stopped at
12.085 ns, on the first phi1 edge ('timestep too small', with npn13G2
xq1 named), so model_agreement gave no value, and signoff counts that as
no change from pass to fail. Copies of that deck with the bias resistor
of bs_b at 9.9k, 10.1k, 10.5k, 11k and 12k all stopped the same way, and
every copy ran with rshunt = 1e13 and pivtol = 1e-16 (the options of the
conversion decks) or with steps of at most 1 ns. benches/frontend.sp now
sets the two options (commit 8110cc3). Its figures move by about 0.01 mV
(`signoff sim signoff/scitherm.toml frontend --corner
tt,slow_cold,fast_hot`: source margin 252.836 mV at slow_cold against
252.827 mV in the CI run), and the model keeps its code of 5850.
The model bench on a copy with the fault patched in then runs to its
figure: circuit code 10346 against the model's 5850, -215.74 C, so
model_agreement fails and the fault is caught. The same bench without
the fault reads 5855 against 5850, -0.2399 C (`signoff sim
signoff/scitherm.toml model --corner tt`, commit 8110cc3, both).

4 Limits not yet met
====================

4.1 Conversion cost
-------------------

One conversion at tt and 27 C must cost at most 4 CPU minutes on one
thread, and 3 is the goal, and a whole CI run at most 240 CPU minutes. In
the CI run of commit e860e04 (a fresh clone with an empty HOME, eight
cores) the typical sweep's 27 C conversion ran 206330 Newton iterations
(40491 accepted and 10082 rejected time points) in 598.5 CPU seconds, 10.0
minutes, and the mismatch samples took 565 to 703 s each (about 228000
iterations). The 43 conversion runs of that CI run took 454 CPU minutes
and the whole run about 495. Six attempts on the conversion are recorded
in sections 3.3 and 3.9:

1. Breakpoints every 0.7 or 1 ns in place of 0.5 ns. Cost down by a
   quarter to a third, but four of eleven conversions and the slow_cold
   soak stopped.
2. A smooth forcing source in place of most breakpoints. Both runs stopped
   within 70 us.
3. Other solvers and pivoting (KLU, pivrel). KLU doubled the iterations,
   pivrel 1e-2 failed the operating point.
4. A two-phase forcing burst of 540 MHz over windows set for each corner,
   with its longest step equal to the 0.5 ns ladder's. It is the first
   grid now. Over the whole typical sweep it takes 16% fewer iterations
   than the ladder on the same circuit, with codes within 2 LSB (section
   3.4).
5. 29 fewer MOS in the clock generator, the up-shifters and the reference
   (5% fewer iterations and 8.2% less CPU side by side, section 3.3).
6. Burst windows drawn by B sources from time, with no breakpoints. Over
   80 us they took 3% to 5% more iterations than the PULSE windows
   (section 3.9), so they were not kept.

Together the kept ones cut the iterations of the typical conversion from 258201 to
206330 (20%). The grid cannot give more without longer steps, which
stopped every grid that had them, and the rest of the cost is device
evaluation of the 398 MOS. Both figures stand in signoff/pending.

In the CI run of commit be6de9d the same conversion took 1322.0 CPU
seconds, and the mismatch samples 1151.8 to 1462.3 s. Those seconds were
inflated by the runner itself. signoff starts one bench run for each
processor, and the conversion benches then started all of their
conversions together, so two to three simulator runs shared each
processor. Copies of the first 80 us of the typical conversion deck
(commit eb96772, one thread each, on the eight-processor machine) took
23.1 CPU s alone, 24.6 to 27.4 s with eight at once and 37.4 to 39.8 s
with 24 at once, whose wall time was 118 s against 27 s for eight. A bench
now starts its first conversion at once and each later one only while
fewer simulators than processors run on the machine, so signoff's own runs
give the parallelism while they fill the machine, and a bench fills the
processors that they leave free at the end of the run. With the machine
full a bench runs its conversions one after another, so the sweep and
power-up benches, which hold three conversions and a retry, got 90
minutes. The power-up and test-mode benches start late in a sign-off run,
so they start all of their conversions at once, and one after another
their conversions would end the run. In the run of e860e04 a bench sometimes started a conversion in
the seconds between the end of one of signoff's runs and the start of the
next one's simulator, so up to ten simulations ran on the eight cores for
a while.

Three faults of this scheduler were found in the CI runs. In the run of
commit 6560ccc, which was stopped after 60 minutes, every bench ran its
conversions one after another even when the machine had emptied, because
signoff sets OMP_NUM_THREADS to 1 for its benches and nproc reports that
limit. The count is now taken with the thread limits removed from the
environment. In the same run the model bench failed with 'error reading
"file3": no such process', because a block deck ended between the open
and the read of its process file in /proc. Such a file now reads as
empty, which counts as an ended process. In the run of e860e04 the
command benches printed their own CPU as about 0.1 s, because Tcl waits
for ended background children only inside a later exec, so their CPU
never reached the runner's own count. The runner now ends its scheduling
with one more exec (commit f300365, with a unit test that fails without
it).

The run time of a whole CI run depends on the machine as much as on the
circuit. Two submissions of the present circuit, in commits that did not
land, did not end within the project CI's 120 minutes. On that
eight-processor machine a fresh-clone run of the first of them, before the
two changes below, took 179.3 minutes and 1063.5 CPU minutes, and ended
SIGNOFF PASS on both configurations. Its typical conversion ran 206528
Newton iterations in 1153.6 CPU s, 5.59 ms each, against 206330 in 598.5
s, 2.90 ms each, in the run of commit e860e04, so that machine was about
1.9 times as slow. The first 80 us of the typical conversion, run alone
on it, took 42.3 CPU s for 8133 iterations (5.2 ms each). In that run the
last row to start was the stopped clock, one run of two conversions and a
33 ms stop. It started 107 minutes into the rows and took 52 minutes, and
the planted faults then took 19.5 minutes, most of them in the model
bench's conversion under swap_latch_decision_tied. Four of the 42 first
runs stopped on the burst grid and completed on the 0.5 ns ladder,
against two of 43 in the run of e860e04. Three were mismatch samples (10,
17 and 18, which every netlist change redraws) and one the fast_hot sweep
at 85 C.

Two changes then shortened the sign-off run without changing a circuit or
a figure. Benches of one sign-off run share the runs of identical decks.
The first job to claim a deck's key runs it, and the others read its log
once its script has marked the end. The key is the deck with the
project's include files read in, comments and .temp lines left out, the
logic image's checksum and the job's temperature, and the temperature of
the log is still checked against the job's. The typical conversion at
27 C thus serves the sweep, conversion, model and power-up benches, and
that at 85 C the sweep and stopped-clock benches. A planted fault's copy
holds its own claims, so it shares nothing with the main run. The
stopped-clock bench now stops the clock after the settling (section 3.6),
so its longest run holds one conversion. On the same slow machine a
fresh-clone run with both changes took 146.0 minutes and 986.4 CPU
minutes, with 43 conversion runs (902.1 CPU minutes) in place of 46, and
the stopped run took 1592.2 CPU s against 2744.8 s. The benches of the
locked rows' 35 conversions (20 mismatch samples, 9 sweep and 6 test-mode
conversions) took 806.2 CPU minutes there with their retries, 100.8
minutes on eight processors if perfectly packed, so with the planted
faults after the rows no schedule fits 120 minutes on that machine.

The fresh-clone run of commit bfa924f, the same circuit and benches, ran
on a machine as fast as that of e860e04 (the first 80 us of the typical
conversion took 19.4 CPU s for 8133 iterations, 2.4 ms each). It took
79.9 minutes and 516.1 CPU minutes, with 43 conversion runs (470.5 CPU
minutes), and ended SIGNOFF PASS on both configurations with every figure
unchanged. Its typical conversion ran 206528 Newton iterations in 617.9
CPU s (10.3 minutes), every conversion completed, and 4 of its 39 first
runs needed the second grid (samples 10, 17 and 18 and the fast_hot sweep
at 85 C, as before). The stopped run took 876.8 CPU s. Its rows took 4074
s and the planted faults 704 s. The stopped-clock run started 46.5
minutes into the rows and the power-up runs 52.4 minutes, and all three
ended about 68 minutes into the rows. The benches of the locked rows' 35
conversions took 418.9 CPU minutes with their retries, 52.4 minutes on
eight processors if perfectly packed. The fresh-clone run of commit
46a6f96, which changed only the documents, then took 96.5 minutes and
646.7 CPU minutes on the same machine with every figure and every
iteration count the same: the conversions of the rows took 3 to 54% more
CPU seconds (738.5 s against 617.9 s for the typical one), the fault's
model conversion 6% fewer, and the rows took 5112 s and the faults 658 s. The time of a run thus moves by a fifth or more on one machine.

4.2 Stretch rows and the drawn core
-----------------------------------

The stretch rows print and gate nothing. In the CI run of commit ec93065,
with both cells extracted, trimmed_error_stretch is met at every corner
(largest 0.97 C at slow_cold and -20 C), and analog_power_stretch reads
21.42 uW against 15 uW, up from 16.17 uW with four bipolars per half
(section 1.5). With the front end at 6 Iu (section 1.1) the conversion at
tt and 27 C reads 16.58 uW (CI run of commit e860e04) and still misses
it. The bias lines of the specification add to 4.5 uA (14.85 uW), and the
block-current bench (section 2) puts the switching blocks at 0.50 uA
(1.64 uW), so the row cannot be met inside those lines.

4.3 Parts not built
-------------------

Every part of the specification is built. Section 7 describes the model,
the logic testbench and the flow.

5 Planted faults
================

One planted fault is in place. startup_gate_grounded ties the gate of the
start-up device M23 of ptat_ref to vssa. At tt and slow_cold the reference
then stays dead, the startup bench reads 120 us (the whole window after the
ramp), and row reference_startup fails. This still holds with the single K
device and resistor of section 1.1 (patch regenerated, `signoff sim
signoff/scitherm.toml startup --corner tt,slow_cold` on a patched copy of
commit 1df4964). At fast_hot the reference starts from
leakage alone.

The layout fault bank_unit_on_bank_b (signoff/core.toml) types the last
bank A unit of the second active row as a bank B unit in the floor plan of
layout/core_sc.tcl, so its bottom plate lands on bkb_p. LVS of core_sc then fails, and the
fault is caught.

The circuit fault swap_latch_decision_tied ties both gates of the decision
input of the front end's swap latch to vdda. The front end then swaps its
currents in every phi2, so in cycles with bs high bank A carries a dVBE as
well and bank B takes VBE of the n group at 5I instead of at I. The
frontend bench holds bs low and reads the same VBE and dVBE, so the model
keeps its code (5750) while the transistor code rises from 5753 to 10034,
and row model_agreement misses by -212.7 C (`signoff sim
signoff/scitherm.toml model --corner tt` on a patched clone of commit
cc5a30b). On the present circuit it misses by -215.74 C (codes 5850 and
10346, commit 8110cc3), after the front-end deck of the model was made to
run under the fault (section 3.10).

The logic fault chop_alternating takes the chop sign from the low bit of
the phase count, so the pattern becomes + - + -. The codes still match the
model's own count, but the logic testbench checks the chop sequence and
the code at a 10 mV OTA offset, and row logic_bench_failures fails with 21
failures (`signoff sim signoff/scitherm.toml logic` on a patched copy).

6 Corners and crossings
=======================

6.1 Crossings
-------------

`make crossings` ran the shortest bench of each block once, outside CI, at
five crossings that the ranges of the specification allow. Every run used
the schematic and the 22 ns falling window that the grid then had. The
corners are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 10 20

   * - Corner
     - MOS
     - vdda (V)
     - Temp (C)
     - Resistor, capacitor and bipolar
   * - ss_cold_bcs
     - ss
     - 3.0
     - -20
     - bcs
   * - ss_hot_bcs
     - ss
     - 3.0
     - 85
     - bcs
   * - ff_hot_low
     - ff
     - 3.0
     - 85
     - bcs
   * - ff_hot_wcs
     - ff
     - 3.6
     - 85
     - wcs
   * - ff_cold_wcs
     - ff
     - 3.6
     - -20
     - wcs

The worst figure of each bench over the five corners is given below.

.. list-table::
   :header-rows: 1
   :widths: 16 44 20

   * - Bench
     - Worst figure
     - Corner
   * - startup
     - 0 us to the reference current
     - every corner
   * - stability
     - phase margin 87.83 deg, CMFB 86.78 deg, saturation margin 109.7 mV
       (MB3)
     - ff_cold_wcs for the margin
   * - comparator
     - 0 V decision in 3.85 ns
     - ss_hot_bcs
   * - swap_charge
     - 0.0006 mV referred to bank A
     - every corner
   * - reset_bias
     - vcm 1.012 to 1.225 V, vocm 1.72 to 2.06 V
     - over the five
   * - frontend
     - source margin 218.8 mV
     - ss_cold_bcs
   * - core_tran
     - completed, OTA inputs above 0.842 V
     - every corner
   * - clockgen
     - last falling edge 22.45 ns after clk, chop margin 1.32 ns
     - ss_hot_bcs, ff_cold_wcs

Two faults were found and mended:

- With slow devices at 85 C and 3.0 V the last phase edge came 22.45 ns
  after the falling clk edge, beyond the 22 ns breakpoint window. The
  falling window now runs to 24 ns (benches/edge_grid.inc regenerated),
  clockgen_window is held to 24 ns, and row clockgen_window_slow_hot
  (slow_cold devices at 85 C) keeps that crossing in CI. It read 22.65 ns
  in `signoff sim signoff/scitherm.toml clockgen --corner slow_cold`.
- The comparator bench took its placeholder for an unmeasured decision as
  any level below zero, and a settled -18 nV read as "not measured". The
  placeholder test is now below -0.5.

6.2 Curvature and leakage cases
-------------------------------

R2 (curvature where hbt wcs meets res bcs) was run as the sweep bench at
corner hbt_wcs_res_bcs of the crossings configuration, on the schematic.
The codes read 4733, 5633 and 6757 at -20, 27 and 85 C, and after the
27 C trim the error is +1.27 C at -20 C and -0.89 C at 85 C. That meets
+-2 C and misses the +-1 C stretch. Each conversion cost 600 to 630 CPU
seconds.

R11 (leakage of the off switches at fast_hot) is judged by row
trimmed_error at fast_hot. In the CI run of commit c2fe7eb, with the first
drawn core, trimmed_error read -0.69 to 0.60 C over the three corners,
inside the +-1 C stretch as well.

6.3 Test mode on the drawn core
-------------------------------

The CI run of commit c2fe7eb, the first with both cells extracted, read
test_mode_ratio_error at 0.61 to 0.91% of full scale over the three
corners, against +-0.1% and against 0.008% on the schematic. At tt the two
codes were 3310 and 9763 where 3220 and 9660 are ideal. The runs below
repeated the 25% conversion at tt on copies of that deck with the
extracted coupling capacitors of core_sc changed.

.. list-table::
   :header-rows: 1
   :widths: 60 12

   * - Coupling capacitors of core_sc
     - Code
   * - as extracted
     - 3310
   * - all set to zero
     - 3220
   * - each averaged with its mirror across the halves
     - 3303
   * - zero between vg, t1, t2 and the swinging nets (vo, y, cs2, ff, OTA outputs)
     - 3286
   * - zero on vg_p and vg_n
     - 3290

The error therefore came from the wiring, not from the devices or the bank
ratio, and not only from its asymmetry. The script gave every net one
track, in a fixed order, with no shields. That put 22 fF between cs2_p and
y1_n, 20 fF between cs2_n and y2_p and 16 fF between ff1_p and y2_n, each a
switched plate beside a plate that floats while the other integrator
holds the OTA, and 6 to 7 fF between the virtual ground and an integrator
output (vg_n beside vo_p, ff2_n beside vg_p). By analysis, charge coupled into a
floating integrator plate changes the stored state, so the first
integrator no longer integrates exactly, which an incremental converter
turns into a code error.

The script now runs the two halves of each net side by side, both ending
at the same point, with a vssa shield track between groups in every
channel and between the collectors. A wire crossing a group then couples
equally into both halves. The largest coupling left on y1 and y2 outside
their own integrator is 4 fF (ff1 beside y1, through the switch that joins
them). DRC and LVS pass, and the cell grew from 54609 to 78270 um2. The
test-mode codes at tt now read 3219 and 9667, -0.008% and +0.054% of full
scale (`signoff sim signoff/scitherm.toml test_mode --corner tt`).

With both cells extracted after that fix, test mode read -0.008% and
+0.062% of full scale at fast_hot and -0.008% and +0.054% at slow_cold
(`signoff sim signoff/scitherm.toml test_mode --corner fast_hot,slow_cold`).

6.4 Loop stability with both cells extracted
--------------------------------------------

`signoff sim signoff/scitherm.toml stability --corner tt,slow_cold,fast_hot`
on both extracted cells, with the channel order and stub shields of
section 6.5 (commit bfa924f), gives the figures below. The shield tracks
and columns add wiring capacitance on t1, so the unity-gain frequency of
integrator 1 is lower than with the first drawn core (433 kHz at tt with
core_sc alone extracted).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Phase margin, integrator 1 and 2 (deg)
     - 95.0, 88.3
     - 94.5, 87.7
     - 95.2, 88.5
   * - CMFB phase margin, integrator 1 and 2 (deg)
     - 88.3, 87.0
     - 88.9, 87.5
     - 87.9, 86.7
   * - Unity-gain frequency, integrator 1 and 2 (kHz)
     - 355, 1124
     - 307, 987
     - 412, 1279

At slow_cold the time constant of integrator 1 is 518 ns, so a 5 us phase
leaves about e^-9.7 of a step. The test-mode codes of section 6.5 show no
loss at that corner.

6.5 Test-mode gain error at fast_hot
------------------------------------

With the conversions on XSPICE's own trtol of 1, the test-mode code at
fast_hot and 75% of the reference read 9673 against the ideal 9660, 0.101%
of full scale against +-0.1%, and 3223 at 25% (copies of the test-mode
deck of commit ee9bef0, run outside signoff). With xtrtol 7, the setting
of every conversion then, the 75% code read 9672, which is why the CI
runs before passed. The error grew with
the ratio, so it was no offset.

A run of the 75% deck over the first 40 cycles of the conversion, which
recorded both integrator outputs at the end of each phase, showed where
the charge went. In cycles
with bs high, integrator 1 stepped by -0.1280 V on average against
-0.1288 V for the reference charge of bank B, and the step grew with the
integrator states (0.0033 V per volt of x1 and 0.0012 V per volt of x2 by
a least-squares fit over 30 such cycles). In cycles with bs low it
stepped 0.075% more than the charge of bank A. Those means alone put the
code 15 codes high.

Conversions of the same deck (xtrtol 7, where it read 9672) with groups of
the extracted coupling capacitors of core_sc set to zero gave the codes
below. Those of the extracted OTA changed nothing (9673 at trtol 1), and
with every coupling between two signal nets of core_sc at zero the code
read 9661 (trtol 1).

.. list-table::
   :header-rows: 1
   :widths: 60 12

   * - Couplings set to zero
     - Code
   * - none
     - 9672
   * - y1 with vo
     - 9650
   * - y1 with every net but t1
     - 9651
   * - y1_p with y1_n
     - 9677
   * - y1 with ff2
     - 9675
   * - y1 with s, ff1, the OTA pins or the other nets, each group alone
     - 9671 to 9673
   * - t1 with vo
     - 9682
   * - t1 with ff2 (on the 0.5 ns ladder, the burst run stopped)
     - 9678
   * - t1 with y2, sum or the other nets, and vg with every net
     - 9671 to 9673
   * - y1 and t1 with vo
     - 9659

The cause was the coupling of vo into the integrator plates y1, 2.6 fF a
side. Integrator 1 holds its charge with y1 floating in phi1, while the
OTA output vo moves from the state of integrator 1 to that of integrator
2, so each cycle moved the held state by a charge proportional to the
difference of the two states. The sum of x1 over a conversion stays
bounded, because integrator 2 integrates it, but the sum of x2 does not,
and the mean of x2 grows with the ratio (0.16 V in cycles with bs low and
0.30 V with bs high at 75%). Most of the coupling lay between the drain
and source stubs of the y1v switches, 0.88 um apart over 19 um in the
PMOS row and 16 um in the NMOS row, because y1 sat in the middle of the
signal channel. The coupling of vo and ff2 into the t1 stubs of
neighbouring switches worked the other way and hid about 16 codes of it.

Fix. The signal channel now has y1 and y2 next to the PMOS row and vo
next to the NMOS row, so the stubs of y1v run side by side for a few
microns only, and a vssa column stands in every gap between the stubs of
two neighbouring switches. The y1 to vo coupling fell to 0.87 fF a side
and t1 to vo to 0.21 fF. The stub shields alone, before the new order,
read 9681 at xtrtol 7, because they removed the t1 couplings that had
hidden part of the error. DRC and LVS pass, the cell keeps its
78270 um2, the bank ratio reads 11.005 at fast_hot, and the phase margins
are those of section 6.4. The test-mode codes at trtol 1 (copies of the
test-mode deck with this layout, in a commit that did not land, run
outside signoff) are below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Ratio
     - tt
     - slow_cold
     - fast_hot
   * - 25%, ideal 3220
     - 3222
     - 3222
     - 3223
   * - 75%, ideal 9660
     - 9664
     - 9663
     - 9665

The 75% code at fast_hot is now 0.039% of full scale high. With the rest
of the y1 to vo coupling removed as well, the copy read 9659 at xtrtol 7.

The time control of test mode was then chosen on the same 75% deck at
fast_hot. The codes below moved by one code between trtol settings on
both cores, and only xtrtol 7 read the core before below 9673, which
decided its row. At trtol 1 a test-mode conversion cost 33.7 to 35.8 CPU
minutes, with eight to ten simulations on the eight processors, and in a
whole sign-off run its two conversions would have ended the run. The
test-mode bench therefore runs at xtrtol 3 and starts both of its
conversions at once. The CPU minutes in the table come from five
simulations at once. In the CI run of commit bfa924f the bench read 3222
and 9664 at tt, 3222 and 9663 at slow_cold and 3223 and 9666 at fast_hot,
0.0466% of full scale at most.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 20

   * - xtrtol
     - Core before
     - Present core
     - CPU (min)
   * - 1 (XSPICE's own)
     - 9673
     - 9665
     - 34 (eight at once)
   * - 2
     - 9674
     - 9666
     - 28.1 to 28.4
   * - 3
     - 9673
     - 9666
     - 24.6 to 24.9
   * - 7
     - 9672
     - 9665
     - 20.0

7 Model, logic testbench and flow
=================================

7.1 Real-number model
---------------------

The model (model/scitherm_analog.sv) follows the loop cycle by cycle. In
the window after each rising clk edge it applies the chop sign and the
integrator reset, then integrator 2 takes Cs2/Cint2 of x1. After each
falling edge the comparator decides on (Cff1 x1 + Cff2 x2) / (Cff1 + Cff2)
against its offset, and integrator 1 takes the charge of that decision::

    bs = 0:  a (dVBE_p + dVBE_n) + VBE_p - VBE_n
    bs = 1:  -2 VBE_n

Each phase keeps 1 / (1 + 1 / (A beta)) of the charge for the OTA's DC
gain A, and the OTA offset adds (a + 1) Vos with the chop sign. VBE(T) and
dVBE(T) follow VBE(T) = VG0 - (VG0 - VBE(T0)) T/T0 - eta VT ln(T/T0) and
dVBE(T) = dVBE(T0) T/T0 (1 + tc (T - T0)), fitted exactly through the
frontend bench at -20, 27 and 85 C. The logic is the product SystemVerilog.

The model bench (scripts/model.tcl agreement) runs the frontend bench at
the three temperatures, the comparator and stability benches, and reads
the cap_cmim units of the extracted core_sc from the netlist, all at the
corner of the run. It then runs the model and one transistor conversion at
27 C. The first run (`signoff sim signoff/scitherm.toml model --corner tt`
at commit cc5a30b, in a fresh clone) gave the parameters VBE
581.02 mV, dVBE 42.605 mV, OTA gain 86.85 dB, comparator offset 3.14 mV and
a = 11. The model read 5751 against 5753 for the transistor circuit, so
the agreement is -0.10 C. The CI runs of commits da8579c and 1bdd599
read the same codes. The bitstreams registered by the logic in the
model and in a transistor conversion with the same stimulus (deck of the
conversion bench with a print of each bit, run outside CI) are identical
for the first 59 edges, including the first bits after the reset, and then
drift apart by single bits, which the filter turns into 2 codes. The
model's bits were printed by a one-conversion testbench that was later
folded into model/sweep_tb.sv, which prints codes only, so the comparison
is not repeated by any target.

The first bank_ratio bench of the drawn core read 10.90 and 10.92 through
the switches, because it drove s_n with bank B switched in and so booked
the coupling of s_n into t1_p as bank B. With a = 10.91 the model read
5725, 1.4 C below the transistor code, and the model took the unit count
(11) instead. In the loop, s_p and s_n move by dVBE in opposite
directions only in a cycle with bs low, when bank B carries no dVBE, so a
coupling of s_n into t1_p works against bank A. The bench now runs four AC
cases (phi2_one and phi2_zero, with s_p or s_n driven) and books each
coupling into t1_p and t1_n with the bank that it moves with. At tt the
extracted core gives 1677.8 fF for bank A less the s_n coupling (1.2 fF)
and 152.45 fF for bank B less the coupling of the other half's bank B
plate (0.35 fF), a ratio of 11.005 for each half (11.004 to 11.005 at the
three corners, `signoff sim signoff/core.toml bank_ratio`). The model takes
this figure at its corner from the same bench, and core_bank_ratio reads
it. The nominal 11 is no longer typed anywhere: the test-mode inputs take
the unit count from the netlist. In the CI run of commit be6de9d, with
this ratio (11.0044 at tt), the front end at 6 Iu and the comparator
offset of section 1.3, the model reads 5850 against 5855 for the
transistors, -0.24 C, inside the +-0.3 C of model_agreement but further
off than the -0.10 C of the circuit before. Which of the three changes
moved it was not separated.

The model runs R6's case with a 10 mV OTA offset and reads 5751 again, so
the + - - + chop cancels the offset (model bench, line 'model at an OTA
offset of 10.0 mV'). `make model_sweep` runs the model from -20 to 85 C in
1 C steps at each corner with the one-point trim at 27 C, and over
26.5 to 27.5 C in 0.01 C steps for R7's largest code jump (1 code at
every corner). The thermal noise is R12's estimate: the stability bench's
configuration of integrator 1 in its amplifying phase gives 262 uV rms of
differential output noise by .noise from 10 kHz to 10 GHz, the kT/C of
both banks sampled in phi1 adds 204 uV on x1, and 32 conversions with
named seeds spread by 0.040 C rms at tt (0.039 C at slow_cold and
fast_hot). On the present circuit (commit 8110cc3) the estimate is
0.041 C rms at tt, 0.042 C at slow_cold and 0.037 C at fast_hot. The lower band edge leaves out the noise of the bench's 100M
DC paths below their poles, and their share above 10 kHz is still in the
figure.

`make trim` runs the same sweep on 20 mismatch samples at tt. At commit
65a9cdb six of them gave no sweep, because the comparator bench read its
settling after its own rst edge (design review R28). With the read moved
before that edge every sample gives a sweep (commit 8110cc3). The 20
samples read -1.20 to -0.14 C before trim at 27 C, a smaller spread than
the transistor mismatch run (mean -0.45 C, sigma 0.59 C), in line with the
0.33 C that the frontend bench predicts in section 1.5. Each model run
draws the mismatch of its own block decks, whose instance order differs
from the conversion deck's, so a sample of the model is not the same die
as the conversion with the same seed.

7.2 Logic testbench and reset test
----------------------------------

benches/logic_tb.sv runs the product logic around the model with
model/typical.params. It converts at -20, 0, 27, 50 and 85 C, twice at
27 C, in test mode at ratios 0.25 and 0.75, with start seen again at edges
8, 100 and 175, and at a 10 mV OTA offset. Every code must equal the
model's own count of the first 160 decisions after the reset, the test
codes must lie within 4 codes of r times 12880, the repeated start must
change nothing, and the offset may move the code by 1 code at most. At
every rising edge it checks the bitstream pin, test_q, rst_int_n, done,
the held code and the chop sign against a reference sequencer in the
bench. All checks pass (failures = 0, `make logic_bench`).

benches/logic_reset_tb.sv starts with every input unknown, asserts rst_n,
runs the clock with unknown and then known inputs, converts, resets again
in the middle of a conversion with unknown inputs and converts once more.
No output bit is ever unknown (reset_unknowns = 0).

7.3 Logic flow
--------------

scripts/flow.tcl copies the RTL, flow/config.mk, the SDC and two track
scripts into its run folder and runs the stock OpenROAD-flow-scripts flow
on the ihp-sg13g2 platform with CORNERS = slow fast. The flow and the
timing check both read the kit's Liberty (release 0.1.4), because the
platform's copy is the older 0.1.3. The script then counts the detailed
router's last violations, the antenna violations after routing and the
markers of the kit's KLayout DRC on the final GDS (density rules left out,
because they only apply to the whole chip with metal fill). It times the
final design once per corner with only that corner's Liberty loaded, with
the flow's parasitics, propagated clocks and a 5% early and late derate.

Failures met on the way:

- OpenSTA refuses `set_timing_derate -early 0.95 -late 1.05` in one
  command (STA-0110), so the derate is set in two commands.
- With CTS_BUF_DISTANCE = 100 the root buffer drove all 16 leaf buffers,
  against the fanout limit of 8. At 50 a level of four sits between them.
- A 100 um core came out 70% full, above the placer's density target, so
  the core is 120 um and the die 160 um.
- The flow's make targets do not depend on the configuration, so a changed
  configuration was ignored. The script clears the run folder's stages
  whenever a copied source has changed.
- The kit's DRC script exits 1 whenever it finds a violation, so its
  markers are counted from the report, and a failure without a report
  fails the bench.

The first runs (`signoff sim signoff/scitherm.toml flow` at commit c38aef7)
gave 416 cells after routing (59 registers) plus fill, no violation, and a
worst slack of 0.097 ns, hold at the fast corner on the chop register's own
loop, which the hold margin of 0.1 ns and the 0.1 ns clock uncertainty
set. Both corners use the flow's one nominal parasitic extraction, not the
largest RC at slow and the smallest at fast.
