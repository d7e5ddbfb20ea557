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
| A | 618.88 C | make transfer (tt, both cells extracted, burst grid, codes 4890, 5852, 7074 at -20, 27, 85 C, commit bfa924f; the CI run of the same commit read the same codes) |
| B | -254.69 C | same |
| One LSB | 0.048 C | same |

## 3 Results

The figures below come from one `bash .ci/run` in a fresh clone with an
empty HOME at commit bfa924f, with both drawn cells (the OTA and core_sc)
extracted in every bench and the other blocks as schematics. Both
sign-off configurations ended SIGNOFF PASS: all 43 rows of scitherm.toml
were met, and the three planted circuit faults were caught.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| conversion_monotonic, codes at -20, 27, 85 C | rising | 4890, 5852, 7074 | 4870, 5824, 7033 | 4899, 5868, 7098 |
| trimmed_error at -20 and 85 C (C) | +-2.0 | 0.78, 0.72 | 1.16, 0.09 | 0.44, 1.10 |
| untrimmed_error_3sigma, 20 seeds (C) | +-5.0 | -2.24 to 1.32 (mean -0.46, sigma 0.59) | | |
| test_mode_ratio_error at 25% and 75% (% FS) | +-0.1 | 0.0155, 0.0311 (3222, 9664) | 0.0155, 0.0233 (3222, 9663) | 0.0233, 0.0466 (3223, 9666) |
| test_mode_ratio_error_high_fast_hot, at 75% (% FS) | +-0.1 | | | 0.0466 |
| quantization_step (C) | <= 0.2 | 0.0481 | | |
| analog_power (uW) | <= 30 | 16.59 (code 5852) | | |
| ota_phase_margin, int1 and int2 (deg) | >= 55 | 95.0, 88.3 | 94.5, 87.7 | 95.2, 88.5 |
| cmfb_phase_margin, int1 and int2 (deg) | >= 45 | 88.3, 87.0 | 88.9, 87.5 | 87.9, 86.7 |
| reference_startup (us) | <= 100 | 0 | 0 | 0 |
| reset_vcm, mean +-3 sigma of 20 seeds (V) | 0.94 to 1.68 | 1.087 to 1.124 | | |
| reset_vocm, mean +-3 sigma of 20 seeds (V) | 1.32 to 2.29 | 1.874 to 1.924 | | |
| clockgen_window (ns) | <= 24 | 16.51 | 17.28 | 16.66 |
| clockgen_window_slow_hot, at 85 C (ns) | <= 24 | | 23.03 | |
| clockgen_phase_order | 1 | 1 | 1 | 1 |
| clockgen_chop_margin (ns) | >= 1 | 1.60 | 1.45 | 1.76 |
| comparator_decision_0v (ns) | <= 4.5 | 2.69 | 3.01 | 2.53 |
| comparator_decision_0v_mismatch, 20 seeds (ns) | <= 4.5 | 2.64 to 2.79 | | |
| frontend_swap_error (mV) | +-0.05 | 0.0003 | -0.00002 | -0.0001 |
| frontend_source_margin (mV) | >= 100 | 312.5 | 252.8 | 395.7 |
| frontend_bipolar_voltage (V) | <= 1.2 | 0.618 | 0.682 | 0.537 |
| model_agreement, model less transistors at 27 C (C) | +-0.3 | -0.096 (codes 5850 and 5852) | | |
| stopped_clock, at 85 C (C) | +-0.5 | 0.048 (7074 and 7075) | | |
| powerup_conversion, both rail orders (C) | +-0.5 | 0.000, 0.000 (5852) | | |
| block_frontend_current (uA) | 1.35 to 1.65 | 1.541 | | |
| block_reference_current (uA) | 0.9 to 1.1 | 0.972 | | |
| block_ota_current (uA) | 1.35 to 1.65 | 1.515 | | |
| block_bias_current (uA) | 0.45 to 0.55 | 0.507 | | |
| logic_bench_failures (no analog corner) | 0 | 0 | | |
| logic_reset_unknowns (no analog corner) | 0 | 0 | | |
| flow_violations (stock flow, slow and fast corners) | 0 | 0 | | |
| flow_slack, 5% derate (ns) | >= 0 | 0.097 | | |

The fast_hot conversion at 85 C and three of the 21 typical conversions
ran on the second grid (section 4). The test-mode conversions run at
trtol 3, where the core before the present one read 9673 at fast_hot and
75%, 0.1009% of full scale (design notes, section 6.5).

The ten grid_*_window rows (the last clock-generator edges against the
window table) are met at each of their conditions in the same run. The
stretch rows print as well. trimmed_error_stretch misses its 1.0 C at
slow_cold and -20 C (1.16 C) and at fast_hot and 85 C (1.10 C),
analog_power_stretch misses its 15 uW (16.59 uW, out of reach inside the
specification's bias lines, design review R35), and frontend_dvbe_spread
(42.35 to 42.81 mV) and frontend_vbe_spread (560.7 to 566.0 mV in the
window of 270 to 650 mV) are met. The two missed stretch figures stand
in `signoff/pending`. The drawn core is signed off on its own
by `signoff run signoff/core.toml` in the same run (SIGNOFF PASS): DRC and
LVS pass on both cells, row core_bank_ratio reads the loop's bank ratio
(11.004 to 11.005), and the planted layout fault bank_unit_on_bank_b is
caught.

The untrimmed spread is compared as a statistic, because every netlist
change ahead of a sample redraws its mismatch: mean -0.46 C and sigma
0.59 C over the 20 seeds, against -0.45 C and 0.59 C in the run of commit
e860e04.

The stopped clock was also run once at fast_hot and 85 C outside CI
(`signoff sim signoff/scitherm.toml stopped --corner fast_hot`, commit
8110cc3, on the core before the present one): codes 7103 before and 7102
after the 33 ms stop, -0.048 C.

## 4 Continuous integration

`bash .ci/run` of commit bfa924f ran in a fresh clone with an empty HOME
on eight cores in 79.9 minutes (4795 s) and 516.1 CPU minutes. Both
configurations ended SIGNOFF PASS, and the unit tests (257) pass. The
sign-off of scitherm.toml spent 4074 s on its rows and 704 s on the
planted faults. The last rows to start were the stopped clock, 46.5
minutes into the rows, and the power-up conversions, 52.4 minutes into
them, and all three ended about 68 minutes into the rows. The fresh-clone
run of commit 46a6f96, which changed only the documents, read every figure
the same on the same machine in 96.5 minutes (5791 s) and 646.7 CPU
minutes: each conversion ran the same iterations, and those of the rows
took 3 to 54% more CPU seconds (738.5 s against 617.9 s for the typical
one), and the rows took 5112 s. The same circuit and benches, in a
commit that did not land, took 146.0 minutes and 986.4 CPU minutes with
every figure the same on a machine that ran each Newton iteration about
1.8 times as long (5.35 ms against 2.99 ms for the typical conversion),
and two earlier submissions of this change did not end within the
project CI's 120 minutes there.

`make test` prints the CPU seconds of every bench, the Newton iterations
of every conversion and the total after the sign-off runs
(scripts/cost.tcl), and `.ci/run` prints the CPU of the whole run.

| Part of the run | CPU minutes |
|---|---|
| 43 whole-conversion runs (sweep 9, mismatch 20, test mode 6, power-up 2, stopped 1, four retries, the circuit fault's model conversion 1) | 470.5 |
| block benches, the model's block decks and the logic flow | 45.6 |
| whole run (user and system, `times` of `.ci/run`) | 516.1 |

A bench starts its first conversion at once and each later one while a
processor has no simulator, so that the machine holds about one simulator
run a processor (design notes, section 4.1). The test-mode, power-up and
stopped-clock benches, which start late, start all of their conversions at
once. The nominal conversion, the model's conversion and the normal
conversions of the power-up and stopped-clock benches were the runs of the
typical sweep's conversions at 27 and 85 C (section 8). Four
conversions needed the second grid, each after 'timestep too small' on
the burst grid: mismatch sample 10 at 690 us (code 5860 on the 0.5 ns
ladder), sample 17 at 1270 us (5851), sample 18 at 210 us (5846) and the
fast_hot sweep at 85 C at 770 us (7098), 4 of 39 first runs. None stopped
on both grids.

## 5 Cost of a conversion

A conversion takes 160 cycles from its start edge to done, after 16
settling cycles that follow rst_n. In the CI run above, the typical
sweep's conversion at 27 C ran 206528 Newton iterations (40507 accepted
and 10035 rejected time points) in 617.9 CPU seconds on one thread, 10.3
minutes, and the mismatch conversions on the burst grid took 608.0 to
705.9 s each. In the CI run of commit e860e04 the same conversion on the
core before the present one ran 206330 iterations in 598.5 s. A
test-mode conversion at trtol 3 runs 261762 to 268483 iterations (777.1
to 823.7 s in the run above, with up to eleven simulations on the eight
processors). The first grid (a two-phase forcing burst
over windows set for each corner) and 29 fewer MOS cut the iterations by
20% against the design before. That is still far above the 4 CPU minutes
set for a conversion, and the whole run took 2.2 times its 240 CPU
minutes, so both stand in `signoff/pending`. The design notes (sections
3.3, 3.9 and 4.1) record each attempt with its runs. On the core before
the present one the 0.5 ns ladder read the typical sweep's codes within 2
LSB of the burst (4889, 5855, 7078 against 4891, 5855, 7078, commit
e860e04). `make settings` on the burst grid reads 5852 with trap at every
maximum step up to 1000 ns and at reltol 1e-4, but 5856 at 1500 ns and
5867 with gear, a spread of 15 LSB (0.72 C) against the 2 LSB allowed
(design notes, section 3.4, commit bfa924f).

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
CPU seconds on a loaded machine, commit e4808d0). At fast_hot it stopped
at 17750 us, after 1775 cycles, with 'timestep too small' at a clk edge
(`signoff sim signoff/scitherm.toml soak --corner fast_hot`, commit
e860e04). The soak was not run again on the present clock generator at tt
and slow_cold.

Every conversion runs first on a bench-only forcing burst (a sine and a
cosine of 540 MHz, each into 1 pF) over a window after each clk edge. The
windows are set for each run from the clock generator's timing at its
process, supply and temperature (`scripts/windows.tcl`), 12 and 21 ns at tt
and 27 C. A conversion that stops is run once more on a second grid of
breakpoints every 0.5 ns over at least 14 and 24 ns, and
the command log says so in a line that starts with `# retry`.

Benches of one sign-off run share the runs of identical decks. The first
job to claim a deck runs it, and the others read its log once it has ended
and name that run in their own line. The typical conversion at 27 C serves
the sweep, conversion, model and power-up benches, and the typical 85 C
conversion the sweep and stopped-clock benches. A planted fault's copy
shares nothing with the main run.
