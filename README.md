# scitherm

scitherm is an on-die temperature sensor IP for a column-parallel CMOS image
sensor in IHP SG13G2. Four diode-connected npn13G2 per half of a fully
differential front end are biased alternately at 5I and I by a PTAT current,
and a second-order feed-forward incremental sigma-delta loop balances 11 dVBE
against VBE + 11 dVBE. One telescopic OTA with switched-capacitor
common-mode feedback serves both integrators on half-delay clocks. After 160
cycles of the 100 kHz clock, two accumulators give the 14-bit code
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

The constants come from the typical sweep, fitted by `make transfer` into
`scripts/transfer.tcl`.

| Constant | Value | Run |
|---|---|---|
| A | 654.39 C | make transfer (tt, codes 4773, 5689, 6839 at -20, 27, 85 C) |
| B | -262.34 C | same |
| One LSB | 0.051 C | same |

## 3 Results

Every figure below is from the schematic (no block is drawn yet) and names
the run that made it. `signoff sim BENCH --corner C` stands for
`signoff sim signoff/scitherm.toml BENCH --corner C`. Rows that are not met
stand in `signoff/pending` with their reason.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| conversion_monotonic_tt | 1 | 1 (4773, 5689, 6839) | | | make transfer (the sweep's conversions) |
| analog_power | <= 30 uW | 16.16 | | | make conversion |
| quantization_step | <= 0.2 C | 0.051 | | | make transfer |
| ota_phase_margin, worst integrator | >= 55 deg | 89.2 | 88.3 | 89.8 | signoff sim stability |
| cmfb_phase_margin, worst integrator | >= 45 deg | 87.0 | 87.5 | 86.7 | signoff sim stability |
| reference_startup | <= 100 us | 0 | 0 | 0 | signoff sim startup |
| reset_vcm, mean +-3 sigma of 20 seeds | 0.94 to 1.68 V | 1.089 to 1.121 | | | signoff sim reset_bias --samples 20 |
| reset_vocm, mean +-3 sigma of 20 seeds | 1.32 to 2.29 V | 1.880 to 1.918 | | | same |
| clockgen_window | <= 30 ns | 16.1 | 16.8 | 16.3 | signoff sim clockgen |
| clockgen_chop_margin | >= 1 ns | 1.82 | 1.65 | 1.98 | signoff sim clockgen |
| comparator_decision_0v | <= 4.5 ns | 3.12 | 3.40 | 3.03 | signoff sim comparator |
| frontend_swap_error | +-0.05 mV | 0.0004 | -0.0005 | 0.00001 | signoff sim swap_charge |
| frontend_source_margin | >= 100 mV | 273 | 220 | 348 | signoff sim frontend |

The remaining conversion rows at every corner come from the CI run and are
listed in section 4.

## 4 Continuous integration

CIPLACEHOLDER

## 5 Cost of a conversion

One conversion at tt and 27 C (`make conversion`) cost 603.0 CPU seconds on
one thread, with 62198 accepted and 722 rejected time points and 237955
Newton iterations. That is more than the 5 CPU minutes set for it. The
design notes (section 3) record why, with the runs that were tried.
`make settings` ran the same conversion at five maximum steps, at reltol
1e-3 and 1e-4, and with trap and gear: all seven completed and read 5689 to
5691, a spread of 2 LSB or 0.10 C.

## 6 Repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells (xschem schematics), netlisted by `make netlist` |
| spice/ | core, modulator and top level in hand-written SPICE |
| rtl/ | conversion control and CoI filter (SystemVerilog) |
| benches/ | ngspice testbenches, the conversion testbench and its generated breakpoint grid |
| scripts/ | conversion runner, measurements and transfer constants (Tcl) |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests of the measurements and the logic |
| doc/ | design review and design notes |

## 7 Tools

The project needs `signoff`, the project's sign-off command, which is
installed on the machine and judges every row. Only its last line
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the
pending list. It also needs ngspice 45 with the d_cosim and Icarus
(ivlng) support, Icarus Verilog, xschem and the IHP SG13G2 PDK under
`$PDK_ROOT`, all of which come with the chip machine image, and Tcl 8.6
with tcllib from Debian.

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

Every conversion runs on a grid of bench-only breakpoints every 0.5 ns over
the first 14 ns after each rising clk edge and the first 22 ns after each
falling one. A conversion that stops is run once more on a second grid, and
the command log says so in a line that starts with `# retry`.
