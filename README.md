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
      |                                                 | s_p, s_n
      +--vbn,vbnc,vcm,vocm--> core: banks A (11) and B (1), Cint1, Cs2,
                              Cint2, Cff1, Cff2, chopper, shared OTA
                                                 | sum_p, sum_n
    clk --> sg13g2_buf_1 --> upshift --> clockgen --> phases
                              comparator --> bs --> downshift --> logic
                                              (front end, banks)      | code, done,
                                                                      | bitstream
    logic (SystemVerilog, d_cosim) --> chop, rst_int_n, test_q --> upshift

## 2 Results

Every figure below names the run that made it. The sign-off runs are
`signoff sim signoff/scitherm.toml BENCH --corner CORNER` on the schematics
(no block is drawn yet). Rows that are not met stand in `signoff/pending`.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| ota_phase_margin (both integrators) | >= 55 deg | 88.2 | 88.0 | 88.2 | bench stability |
| cmfb_phase_margin (both integrators) | >= 45 deg | 89.4 | 90.2 | 88.9 | bench stability |
| OTA DC gain | >= 80 dB (budget) | 88.0 | 87.9 | 87.7 | bench stability |
| reference_startup | <= 100 us | 0 | 0 | 0 | bench startup |
| conversion_monotonic_tt and every conversion row | see limits | not obtained | not obtained | not obtained | benches sweep, conversion, test_mode |

The whole-circuit transient does not complete yet: it stops with
'timestep too small' at an npn13G2 of the front end within the first
microseconds to milliseconds of a conversion, so no code has been obtained.
The cause and every attempt are recorded in `doc/design_notes.rst`, and each
conversion row stands in `signoff/pending` with that reason.

The block benches below are plain decks that no row uses yet. They were run
by hand at each corner with the corner's model lines added, and are quoted
from those runs.

| Block figure | tt | slow_cold | fast_hot | Deck |
|---|---|---|---|---|
| dVBE, one group from 5I to I (mV) | 42.6 | 35.7 at -20 C | 51.3 at 85 C | benches/frontend.sp |
| VBE at I, four parallel npn13G2 (mV) | 592 | 670 | 495 | benches/frontend.sp |
| ptat_ref plus front end supply (uA) | 2.53 | 1.93 | 3.34 | benches/frontend.sp |
| comparator resolve, 1 mV (ns) | 3.1 | 3.2 | 3.1 | benches/comparator.sp |
| comparator average current (nA) | 76 | 65 | 89 | benches/comparator.sp |
| clock generator gap after phi1 (ns) | 242 | 273 | 227 | benches/clockgen.sp |
| clock generator average current (uA) | 2.26 | 2.39 | 3.77 | benches/clockgen.sp |
| integrator core alone, CoI bit density against mu = 0.4250 over 40 cycles | 0.4244 | 0.4244 | 0.4244 | benches/core_tran.sp |

The core_tran bench drives the transistor core from bench phases, with a
behavioural decision and ideal front-end levels that stand in for the other
blocks in that bench only; its tt figure is from
`signoff sim signoff/scitherm.toml core_tran --corner tt`. The clock
generator's tt current is from the run after its square-up
inverters were narrowed; its slow_cold and fast_hot currents are from the run
before, so they read high. The stretch rows frontend_dvbe_spread and
frontend_vbe_spread give 42.84 mV and 587.7 mV as mean plus or minus three
sigma over the 20-sample mismatch run at tt (signoff run).

## 3 Repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells (xschem schematics), netlisted by `make netlist` |
| spice/ | core, modulator and top level in hand-written SPICE |
| rtl/ | conversion control and CoI filter (SystemVerilog) |
| benches/ | ngspice testbenches |
| scripts/ | conversion runner and measurements (Tcl) |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | unit tests of the measurements and the logic |
| doc/ | design review and design notes |

## 4 Tools

The project needs `signoff`, the project's sign-off command, which is
installed on the machine and judges every row. Only its last line
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the
pending list. It also needs ngspice 45 with the d_cosim and Icarus
(ivlng) support, Icarus Verilog, xschem and the IHP SG13G2 PDK under
`$PDK_ROOT`, all of which come with the chip machine image, and Tcl 8.6
with tcllib from Debian.

## 5 Use

Two commands do all the set-up on a fresh machine:

    bash .ci/run              # installs, builds, runs the tests and signoff run
    bash .ci/run conversion   # installs, builds and runs one conversion at tt

`make test` is the test command: it builds every netlist and the logic
image, runs the unit tests (`tclsh tests/run.tcl`) and `signoff run` on each
configuration in `signoff/`, then prints `signoff/pending`.
`make transfer` fits A and B from the typical sweep into
`scripts/transfer.tcl`; it has not been run, because no conversion completes.

One conversion is 1640 us of transient. Its CPU time is not known yet,
because no conversion completes. The runs that stopped took 8 to 19 s of CPU
for each 10 us clock cycle on one thread at tt, so a conversion would take
20 to 50 CPU minutes, against the plan's budget of 3. A whole `signoff run`
takes about 6 minutes on 8 cores, because every conversion stops early.
