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

Every figure below comes from one `bash .ci/run` in a fresh clone with an
empty HOME, at commit ec93065, with both drawn cells (the OTA and core_sc)
extracted in every bench and the other blocks as schematics. Rows that are
not met, and parts that are not built, stand in `signoff/pending` with
their reason.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| conversion_monotonic, codes at -20, 27, 85 C | rising | 4817, 5753, 6931 | 4798, 5725, 6890 | 4834, 5772, 6957 |
| trimmed_error at -20 and 85 C (C) | +-2.0 | 0.53, 0.49 | 0.97, -0.16 | 0.43, 0.84 |
| untrimmed_error_3sigma, 20 seeds (C) | +-5.0 | -1.32 to 0.89 | | |
| test_mode_ratio_error at 25% and 75% (% FS) | +-0.1 | 0.0000, 0.0543 | 0.0000, 0.0621 | -0.0078, 0.0621 |
| quantization_step (C) | <= 0.2 | 0.0497 | | |
| analog_power (uW) | <= 30 | 21.42 | | |
| ota_phase_margin, int1 and int2 (deg) | >= 55 | 95.2, 88.3 | 92.5, 88.8 | 95.4, 88.5 |
| cmfb_phase_margin, int1 and int2 (deg) | >= 45 | 88.3, 86.9 | 140.5, 87.4 | 87.9, 86.6 |
| reference_startup (us) | <= 100 | 0 | 0 | 0 |
| reset_vcm, mean +-3 sigma of 20 seeds (V) | 0.94 to 1.68 | 1.087 to 1.121 | | |
| reset_vocm, mean +-3 sigma of 20 seeds (V) | 1.32 to 2.29 | 1.876 to 1.919 | | |
| powerup_conversion, both rail orders (C) | +-0.5 | 0.000 (codes 5753, 5753 against 5753) | | |
| stopped_clock, at 85 C (C) | +-0.5 | 0.000 (codes 6931 before and after) | | |
| clockgen_window (ns) | <= 24 | 16.69 | 17.50 | 16.84 |
| clockgen_window_slow_hot (ns) | <= 24 | | no value (see below) | |
| clockgen_phase_order | 1 | 1 | 1 | 1 |
| clockgen_chop_margin (ns) | >= 1 | 1.66 | 1.57 | 1.79 |
| comparator_decision_0v (ns) | <= 4.5 | 3.12 | 3.40 | 3.03 |
| frontend_swap_error (mV) | +-0.05 | 0.0003 | -0.0011 | 0.00002 |
| frontend_source_margin (mV) | >= 100 | 272 | 219 | 345 |

The stretch rows print as well. trimmed_error_stretch is met at every
corner (0.97 C at slow_cold and -20 C), analog_power_stretch misses its
15 uW (21.42 uW), and frontend_dvbe_spread (42.41 to 42.80 mV) and
frontend_vbe_spread (578.5 to 583.6 mV) are met. The drawn core is signed
off on its own by `signoff run signoff/core.toml` in the same run: DRC and
LVS pass on both cells, row core_bank_ratio reads 10.89 to 10.92, and the
planted layout fault bank_unit_on_bank_b is caught. The layout pictures are
doc/layout_ota.png and doc/layout_core_sc.png.

That run ended SIGNOFF FAIL. The clockgen bench at slow_cold and 85 C gave
no value, because the operating point failed: the pre-charge node of
ptat_ref had no DC path. The same operating-point trouble reached the
stability bench at slow_cold, which converged only by ngspice's transient
fallback, and its CMFB margin of 140.5 degrees is not trusted. An off NMOS
(M27) on the pre-charge node now gives it a DC path. With it, `signoff sim`
reads clockgen_window_slow_hot 23.52 ns, phase margins of 87.7 to 95.4
degrees, CMFB margins of 86.6 to 88.9 degrees and powerup_conversion
0.000 C (design notes, section 3.6). No whole CI run has been made on the
fix yet, and the stopped-clock bench was not re-run with it.

## 4 Continuous integration

That run took 4968 s (83 minutes) on eight cores, 4947 s of it in
`signoff run signoff/scitherm.toml`. Its 40 whole-circuit conversions
and the stopped-clock run all completed on the first grid, with no retry.
The unit tests (120) passed, and both planted faults were caught. On two
cores the same run would take about four times as long, well past its
120 minutes, so the conversion cost stays in `signoff/pending`.

## 5 Cost of a conversion

A conversion now runs 176 clock cycles (16 reset and 160 integration) with
both cells extracted. In the CI run above, the conversion at tt and 27 C
cost 747.1 CPU seconds on one thread, with 69779 accepted and 792 rejected
time points and 258288 Newton iterations, and the 39 conversions of the
sweep, conversion and test_mode benches cost 727.8 to 867.6 CPU seconds
each, with eight cores carrying more than eight simulations at once. That
is two and a half times the 5 CPU minutes set for a conversion, and the
row stands in `signoff/pending`. The design notes (section 3) record why,
with the runs that were tried. The stopped-clock run (two conversions and
the 33 ms stop) cost 1542.3 CPU seconds.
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
