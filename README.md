# scitherm

scitherm is an on-die temperature sensor IP for a column-parallel CMOS image
sensor in IHP SG13G2. Twelve diode-connected npn13G2 per half of a fully
differential front end are biased alternately at 5I and I by a PTAT current,
and a second-order feed-forward incremental sigma-delta loop balances 11 dVBE
against VBE + 11 dVBE. One telescopic OTA with switched-capacitor
common-mode feedback serves both integrators on half-delay clocks. Each
conversion holds the integrators in reset for 16 cycles of the 100 kHz
clock, and after 160 more, two accumulators give the 14-bit code
(full scale 12880), read as T = A mu + B with mu = code / 12880.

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
    clk --> sg13g2_buf_1 --> upshift --> clockgen --> phases, chop, rst
                              comparator --> bs --> downshift --> logic
                                              (front end, banks)      | code, done,
                                                                      | bitstream
    logic (SystemVerilog, d_cosim) --> chop_in, rst_int_n, test --> upshift

Every phase edge is made by a short gate chain from a clk edge and lands
within about 17 ns of it. The logic sends each chop sign one cycle early,
and the clock generator moves chop and releases the integrator reset in a
window after phi2 has fallen.

## 2 Transfer function

The constants come from the typical sweep on the extracted core with 16
reset cycles a conversion, fitted by `make transfer` into
`scripts/transfer.tcl`.

| Constant | Value | Run |
|---|---|---|
| A | 639.50 C | make transfer (tt, both cells extracted with the shielded routing, twelve bipolars per half, codes 4817, 5753, 6931 at -20, 27, 85 C) |
| B | -258.98 C | same |
| One LSB | 0.050 C | same |

## 3 Results

Every figure below is from the schematic (no block is drawn yet) and comes
from one `bash .ci/run` in a fresh clone with an empty HOME, at commit
be91134, whose `signoff run` judged every row listed. Rows that are not met,
and parts that are not built, stand in `signoff/pending` with their reason.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| conversion_monotonic_tt, codes at -20, 27, 85 C | rising | 4773, 5690, 6839 | | |
| conversion_monotonic, codes at -20, 27, 85 C | rising | same | 4758, 5663, 6799 | 4783, 5705, 6862 |
| trimmed_error at -20 and 85 C (C) | +-2.0 | 0.41, 0.38 | 1.02, -0.28 | 0.16, 0.78 |
| untrimmed_error_3sigma, 20 seeds (C) | +-5.0 | -2.86 to 1.70 | | |
| test_mode_ratio_error at 25% and 75% (% FS) | +-0.1 | 0.0000, -0.0078 | 0.0078, 0.0078 | 0.0078, -0.0078 |
| quantization_step (C) | <= 0.2 | 0.0508 | | |
| analog_power (uW) | <= 30 | 16.17 | | |
| ota_phase_margin, int1 and int2 (deg) | >= 55 | 101.2, 89.2 | 99.9, 88.3 | 102.4, 89.8 |
| cmfb_phase_margin, int1 and int2 (deg) | >= 45 | 89.3, 87.0 | 89.8, 87.5 | 88.9, 86.7 |
| reference_startup (us) | <= 100 | 0 | 0 | 0 |
| reset_vcm, mean +-3 sigma of 20 seeds (V) | 0.94 to 1.68 | 1.089 to 1.121 | | |
| reset_vocm, mean +-3 sigma of 20 seeds (V) | 1.32 to 2.29 | 1.880 to 1.918 | | |
| clockgen_window (ns) | <= 30 | 16.11 | 16.78 | 16.30 |
| clockgen_phase_order | 1 | 1 | 1 | 1 |
| clockgen_chop_margin (ns) | >= 1 | 1.78 | 1.65 | 1.98 |
| comparator_decision_0v (ns) | <= 4.5 | 3.12 | 3.40 | 3.03 |
| frontend_swap_error (mV) | +-0.05 | 0.0004 | -0.0005 | 0.00001 |
| frontend_source_margin (mV) | >= 100 | 273 | 220 | 348 |

The front end has since grown from four to twelve bipolars per half, which
moves the codes and the power. Its mismatch and transfer runs are in the
design notes (section 1.5).

The stretch rows print as well: trimmed_error_stretch misses its +-1.0 C at
slow_cold and -20 C (1.02 C), and analog_power_stretch misses its 15 uW
(16.17 uW). frontend_dvbe_spread and frontend_vbe_spread are met. The
trimmed error and the OTA phase margin are specified on the extracted core,
which is not drawn yet, so their figures are from the schematic.

The rows powerup_conversion and stopped_clock came later and were run
alone with `signoff sim` on the extracted core, at tt, and stopped_clock
at 85 C. Their figures are given in the table below, and section 3.6 of
the design notes records the runs.

| Row | Limit | Figure |
|---|---|---|
| powerup_conversion, vdd_logic first and vdda first (C) | +-0.5 | -0.101, 0.202 (codes 5817, 5823 against 5819) |
| stopped_clock, at 85 C (C) | +-0.5 | 0.050 (codes 6969 and 6970) |

## 4 Continuous integration

That run took 55 minutes on eight cores: 52 minutes of `signoff run`, of
which 36 whole-circuit conversions are most. 35 completed on the first
grid, and one (the sweep at tt and 85 C) stopped at 525.015 us, 15 ns after
a falling clk edge, and completed on the second grid. The test command ran
88 unit tests with none failing, and the planted fault startup_gate_grounded
was caught. The verdict was SIGNOFF FAIL only because four rows then on the
pending list had passed. Those rows are removed, so the same run now ends
SIGNOFF OPEN, with the real-number model, the logic's bench and its flow
still open. At about 10 CPU minutes a conversion, CI needs about 6.5 CPU hours
and would not fit its 120 minutes on a two-core machine. The power-up and
stopped-clock benches, added after that run, hold five more conversions
and the 33 ms stop, about 80 CPU minutes, and the 16 reset cycles make
every conversion about a tenth longer.

## 5 Cost of a conversion

One conversion at tt and 27 C (`make conversion`, on a machine running two
other simulations) cost 603.0 CPU seconds on one thread, with 62198
accepted and 722 rejected time points and 237955 Newton iterations. In the
CI run above the conversions cost 594 to 684 CPU seconds each. That is
about twice the 5 CPU minutes set for a conversion, and the row stands in
`signoff/pending`. The design notes (section 3) record why, with the runs
that were tried. With the 16 reset cycles, the normal conversion in bench
powerup cost 771.9 CPU seconds with 69959 accepted time points (run P5 of
the design notes, on a machine shared with other simulations).
`make settings` ran the same conversion at five maximum steps, at reltol
1e-3 and 1e-4, and with trap and gear: all seven completed and read 5689 to
5691, a spread of 2 LSB or 0.10 C.

## 6 Repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells (xschem schematics), netlisted by `make netlist` |
| spice/ | core, switch array, modulator and top level in hand-written SPICE |
| layout/ | Magic scripts of the drawn OTA and switch array, written to GDS by `make layout` |
| rtl/ | conversion control and CoI filter (SystemVerilog) |
| benches/ | ngspice testbenches, the conversion testbench and its generated breakpoint grid |
| scripts/ | conversion runner, measurements and transfer constants (Tcl) |
| signoff/ | sign-off configurations (the sensor, the drawn core, the crossings), locked limits and the pending list |
| tests/ | unit tests of the measurements and the logic, test inputs and planted faults |
| doc/ | design review, design notes and pictures of the layout |

## 7 Tools

The project needs `signoff`, the project's sign-off command, which is
installed on the machine and judges every row. Only its last line
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the
pending list. It also needs ngspice 45 with the d_cosim and Icarus
(ivlng) support, Icarus Verilog, xschem, Magic, KLayout and the IHP
SG13G2 PDK under `$PDK_ROOT`, all of which come with the chip machine
image, and Tcl 8.6 with tcllib from Debian. The layout pictures are drawn
by a short KLayout script in Python, because KLayout has no Tcl interface.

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
| make soak | 2000 cycles of the clock generator, comparator and latches at tt and slow_cold |
| make grid | the breakpoint grid of the plain decks (`benches/edge_grid.inc`) |
| make crossings | the shortest bench of each block at the five crossings of `signoff/crossings/crossings.toml` |
| make layout | the GDS of the drawn cells, in `build/layout` |
| make pictures | the layout pictures in `doc/` (KLayout) |

`make soak` ran 2000 cycles of the clock generator, comparator and latches
at tt and slow_cold on the conversion grid with no stop (2773 and 2766 CPU
seconds).

Every conversion runs on a grid of bench-only breakpoints every 0.5 ns over
the first 14 ns after each rising clk edge and the first 24 ns after each
falling one. A conversion that stops is run once more on a second grid, and
the command log says so in a line that starts with `# retry`.
