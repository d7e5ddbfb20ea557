# scitherm

scitherm is an on-die temperature sensor IP for a column-parallel CMOS image
sensor in IHP SG13G2. Twelve diode-connected npn13G2 per half of a fully
differential front end are biased alternately at 5I and I by a PTAT current,
and a second-order feed-forward incremental sigma-delta loop balances 11 dVBE
against VBE + 11 dVBE. One telescopic OTA with switched-capacitor
common-mode feedback serves both integrators on half-delay clocks. After
rst_n the logic keeps the integrators in reset for 16 cycles of the
100 kHz clock while the common mode settles. Each conversion then takes
160 cycles from the start edge to done, and two accumulators give the
14-bit code (full scale 12880), read as T = A mu + B with mu = code / 12880.

The datasheet, the design notes (every failure met and its fix) and the
design review (the faults found in the plan) are in `doc/`.

## 1 Block diagram

The signal flows from the bias and the bipolar front end through the
integrator core to the comparator and the 1.2 V logic.

    vdda 3.3 V                                                vdd_logic 1.2 V
      |                                                              |
    ptat_ref --vbp,vbpc--> frontend --vbe_p,vbe_n--> testmux <-- vtp, vtn
      |                       | swap (latched)          | s_p, s_n
      +--vbn,vbnc,vcm,vocm--> core: banks A (11) and B (1), Cint1, Cs2,
                              Cint2, Cff1, Cff2, chopper, shared OTA
                                                 | sum_p, sum_n
    clk --> sg13g2_inv_1 --> upshift --> clockgen --> phases, chop, rst
                              comparator --> bs --> downshift --> logic
                                              (front end, banks)      | code, done,
                                                                      | bitstream
    logic (SystemVerilog, d_cosim) --> chop_in, rst_int_n, test --> upshift

Every phase edge is made by a short gate chain from a clk edge and lands
within about 17 ns of it. The logic sends each chop sign one cycle early,
and the clock generator moves chop and releases the integrator reset in a
window after phi2 has fallen.

## 2 Transfer function

The constants come from the typical sweep on the extracted core, with the
front end at 6 Iu and 160 cycles a conversion, fitted by `make transfer`
into `scripts/transfer.tcl`.

| Constant | Value | Run |
|---|---|---|
| A | 618.37 C | make transfer (tt, both cells extracted, twelve bipolars per half at Iu/12, codes 4889, 5854, 7075 at -20, 27, 85 C, commit d925d3f) |
| B | -254.48 C | same |
| One LSB | 0.048 C | same |

## 3 Results

Every figure below comes from one `bash .ci/run` in a fresh clone with an
empty HOME, at commit 1bdd599, with both drawn cells (the OTA and core_sc)
extracted in every bench and the other blocks as schematics. It ended
SIGNOFF PASS for both configurations. The one open item of
`signoff/pending` is the conversion cost of section 5, which no row of
the sign-off judges.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| conversion_monotonic, codes at -20, 27, 85 C | rising | 4817, 5753, 6931 | 4798, 5725, 6890 | 4831, 5772, 6957 |
| trimmed_error at -20 and 85 C (C) | +-2.0 | 0.53, 0.49 | 0.97, -0.16 | 0.28, 0.84 |
| untrimmed_error_3sigma, 20 seeds (C) | +-5.0 | -2.23 to 1.51 (mean -0.36, sigma 0.62) | | |
| test_mode_ratio_error at 25% and 75% (% FS) | +-0.1 | 0.0000, 0.0621 | 0.0000, 0.0621 | -0.0078, 0.0621 |
| quantization_step (C) | <= 0.2 | 0.0497 | | |
| analog_power (uW) | <= 30 | 21.42 | | |
| ota_phase_margin, int1 and int2 (deg) | >= 55 | 95.2, 88.3 | 94.7, 87.7 | 95.4, 88.5 |
| cmfb_phase_margin, int1 and int2 (deg) | >= 45 | 88.3, 86.9 | 88.9, 87.4 | 87.9, 86.6 |
| reference_startup (us) | <= 100 | 0 | 0 | 0 |
| reset_vcm, mean +-3 sigma of 20 seeds (V) | 0.94 to 1.68 | 1.087 to 1.121 | | |
| reset_vocm, mean +-3 sigma of 20 seeds (V) | 1.32 to 2.29 | 1.876 to 1.918 | | |
| powerup_conversion, both rail orders (C) | +-0.5 | 0.000 (codes 5753, 5753 against 5753) | | |
| stopped_clock, at 85 C (C) | +-0.5 | 0.000 (codes 6931 before and after) | | |
| clockgen_window (ns) | <= 24 | 16.69 | 17.50 | 16.84 |
| clockgen_window_slow_hot, at 85 C (ns) | <= 24 | | 23.52 | |
| clockgen_phase_order | 1 | 1 | 1 | 1 |
| clockgen_chop_margin (ns) | >= 1 | 1.66 | 1.57 | 1.79 |
| comparator_decision_0v (ns) | <= 4.5 | 3.12 | 3.40 | 3.03 |
| frontend_swap_error (mV) | +-0.05 | 0.00001 | -0.0007 | -0.0003 |
| frontend_source_margin (mV) | >= 100 | 272 | 219 | 345 |
| model_agreement, model less transistors at 27 C (C) | +-0.3 | -0.099 (codes 5751 and 5753) | | |
| logic_bench_failures (no analog corner) | 0 | 0 | | |
| logic_reset_unknowns (no analog corner) | 0 | 0 | | |
| flow_violations (stock flow, slow and fast corners) | 0 | 0 | | |
| flow_slack, 5% derate (ns) | >= 0 | 0.097 | | |

The stretch rows print as well. trimmed_error_stretch is met at every
corner (0.97 C at slow_cold and -20 C), analog_power_stretch misses its
15 uW (21.42 uW), and frontend_dvbe_spread (42.43 to 42.78 mV) and
frontend_vbe_spread (578.6 to 583.9 mV) are met. The drawn core is signed
off on its own by `signoff run signoff/core.toml` in the same run
(SIGNOFF PASS): DRC and LVS pass on both cells, row core_bank_ratio is
met, and the planted layout fault bank_unit_on_bank_b is caught. The
layout pictures are doc/layout_ota.png and doc/layout_core_sc.png.

The clock generator's slowest edge falls 23.52 ns after clk with slow
devices at 85 C and 3.0 V, inside the 24 ns of the breakpoint window but
with little margin; the cause of its rise from 22.65 ns is not found yet.
The untrimmed spread differs from that of the earlier run of commit
ec93065 (-1.32 to 0.89 C) because ngspice draws the mismatch of each
instance in netlist order, so the device added to ptat_ref (M27) gives
every seed other draws (design notes, sections 1.5 and 3.7).

Two changes came after that run, and CI has not run them yet. A
conversion now takes 160 cycles from the start edge to done, with the
common-mode settling moved to the 16 cycles after rst_n, and the front end
draws 6 Iu (1.53 uA) in place of 12 Iu. One conversion at tt and 27 C with
both (`signoff sim`, commit 50b0bbb) reads code 5854 and 16.64 uW, and the
block currents are tabled in the datasheet (section 8). The transfer
constants of section 2 were fitted again for this front end, and the
figures of this section belong to the earlier one.

## 4 Continuous integration

That run took 6515 s (109 minutes) on eight cores. Of its 40
whole-circuit conversions (sweep 9, conversion 21, test_mode 6, powerup 3,
model 1), 38 completed on the first grid and two stopped with 'timestep
too small' (mismatch sample 6 at 650 us and fast_hot at -20 C at 970 us)
and completed on the second grid, with codes 5760 and 4831, as in the run
of commit 49dd9ec. The stopped-clock run completed on the first grid. The
unit tests (175) passed, and all four planted faults were caught:
startup_gate_grounded by reference_startup (120 us), swap_latch_decision_tied
by model_agreement (-212.7 C), chop_alternating by logic_bench_failures
(21 failures) and the layout fault bank_unit_on_bank_b by LVS of the core.
On two cores the same run would take about four times as long, well past
its 120 minutes, so the conversion cost stays in `signoff/pending`.

## 5 Cost of a conversion

In the CI run above a conversion ran 176 clock cycles (16 reset and 160
integration) with both cells extracted. In that run the conversion at tt and 27 C
cost 808.1 CPU seconds on one thread (13.5 minutes, 741.7 s in the run of
commit 49dd9ec, with the same 69741 accepted and 796 rejected time points
and 258201 Newton iterations). The other conversions that completed on the
first grid cost 712.0 to 835.8 CPU seconds each, and the two power-up
ramps 881.6 and 890.7 s, with eight cores carrying more than eight
simulations at once. The two on the second grid cost 897.9 and 827.5 s
after 239.7 and 435.6 s on the first. That is about two and a half times
the 5 CPU minutes set for a conversion, and the item stands in
`signoff/pending`. The design notes (section 3) record why, with the runs
that were tried. The stopped-clock run (two conversions and the 33 ms
stop) cost 1769.1 CPU seconds.
The 160-cycle deck of commit 50b0bbb ran 256941 iterations (69394
accepted and 795 rejected points) in 1464.2 CPU seconds on a machine
shared with other simulations, so only its counts compare.
`make settings` ran the conversion of the schematic with one reset cycle at
five maximum steps, at reltol 1e-3 and 1e-4, and with trap and gear: all
seven completed and read 5689 to 5691, a spread of 2 LSB or 0.10 C.

## 6 Repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells (xschem schematics), netlisted by `make netlist` |
| spice/ | core, switch array, modulator and top level in hand-written SPICE |
| layout/ | Magic scripts of the drawn OTA and switch array, written to GDS by `make layout` |
| rtl/ | conversion control and CoI filter (SystemVerilog) |
| model/ | real-number model of the analog loop and its conversion and sweep testbenches (SystemVerilog) |
| flow/ | OpenROAD flow configuration and constraints of the logic |
| benches/ | ngspice testbenches, the conversion testbench and its generated breakpoint grid |
| scripts/ | conversion runner, measurements and transfer constants (Tcl) |
| signoff/ | sign-off configurations (the sensor, the drawn core, the crossings), locked limits and the pending list |
| tests/ | unit tests of the measurements and the logic, test inputs and planted faults |
| doc/ | datasheet, design review, design notes, datasheet curves and pictures of the layout |

## 7 Tools

The project needs `signoff`, the project's sign-off command, which is
installed on the machine and judges every row. Only its last line
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the
pending list. It also needs ngspice 45 with the d_cosim and Icarus
(ivlng) support, Icarus Verilog, xschem, Magic, KLayout and the IHP
SG13G2 PDK under `$PDK_ROOT`, all of which come with the chip machine
image, and Tcl 8.6 with tcllib from Debian. The logic is placed and routed
by the stock OpenROAD-flow-scripts flow under `$FLOW_HOME` (default
`/opt/orfs/flow`), with Yosys and OpenROAD from the same image. The layout
pictures are drawn by a short KLayout script in Python, because KLayout has
no Tcl interface.
`make plots` needs gnuplot (Debian's gnuplot-nox), which CI does not use.

## 8 Use

Two commands do all the set-up on a fresh machine:

    bash .ci/run              # installs, builds, runs the tests and signoff run
    bash .ci/run conversion   # installs, builds and runs one conversion at tt

`make test` is the test command: it builds every netlist and the logic
image, runs the unit tests (`tclsh tests/run.tcl`) and `signoff run` on each
configuration in `signoff/`, then prints `signoff/pending`. Other targets:

| Target | What it runs |
|---|---|
| make conversion | one conversion at tt and 27 C, with its CPU time and ngspice's counts |
| make settings | the same conversion at five maximum steps, reltol 1e-4 and gear, and the spread of the codes |
| make transfer | the typical sweep, and A and B into `scripts/transfer.tcl` |
| make soak | 2000 cycles of the clock generator, comparator and latches at tt, slow_cold and fast_hot |
| make grid | the first conversion grid for the plain decks (`benches/edge_grid.inc`) |
| make comparator_offset | the model's codes and second-integrator range over the comparator offsets |
| make crossings | the shortest bench of each block at the five crossings of `signoff/crossings/crossings.toml` |
| make layout | the GDS of the drawn cells, in `build/layout` |
| make pictures | the layout pictures in `doc/` (KLayout) |
| make logic_bench | the logic testbenches around the real-number model, in `build/logic` |
| make model_sweep | the model from -20 to 85 C in 1 C steps at each corner, with the one-point trim and the noise estimate, into `build/model` |
| make trim | the model's one-point trim over 20 mismatch samples at tt, into `build/model/trim` |
| make plots | the datasheet curves in `doc/` from the two targets above (gnuplot) |
| make flow | the logic through the stock OpenROAD flow into `build/flow`, with its violation count and worst slack |

The soak bench ran 2000 cycles of the clock generator, comparator and
latches on the burst grid at tt and slow_cold with no stop (3703 and 3920
CPU seconds on a loaded machine, commit e4808d0).

Every conversion runs first on a bench-only forcing burst (a sine and a
cosine of 540 MHz, each into 1 pF) over a window after each clk edge. The
windows are set for each run from the clock generator's timing at its
process, supply and temperature (`scripts/windows.tcl`), 12 and 21 ns at tt
and 27 C. A conversion that stops is run once more on a second grid of
breakpoints every 0.5 ns over at least 14 and 24 ns, and
the command log says so in a line that starts with `# retry`.
