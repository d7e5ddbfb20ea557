.. ============================================================================
.. datasheet.rst  scitherm temperature sensor IP datasheet
.. ============================================================================

==========================
scitherm temperature sensor
==========================

scitherm is an on-die temperature sensor for a column-parallel CMOS image
sensor in IHP SG13G2. Twelve diode-connected npn13G2 per half of a fully
differential front end are biased alternately at 5I and I by a PTAT
current. A second-order feed-forward incremental sigma-delta loop with one
shared telescopic OTA balances 11 dVBE against VBE + 11 dVBE, and a
cascade-of-integrators filter in 1.2 V logic returns a 14-bit code 160
cycles of a 100 kHz clock after the start.

Every figure names the run that made it. Transistor figures come from the
CI run named in the README, with the drawn OTA and switch array
extracted (capacitance only) and the other blocks as schematics. Figures
marked *model* come from the real-number model with parameters from block
simulations at the same corner (section 9).

1 Features
==========

- Range -20 to 85 C, 3.0 to 3.6 V analog supply, 1.08 to 1.32 V logic.
- 14-bit incremental code, full scale 12880, 0.048 C a code at tt.
- Error after a one-point trim at 27 C within +-2.0 C at every corner.
- 16.6 uW from the analog supply at tt during a conversion.
- Test mode that replaces the bipolars by two pins, for a ratio check of
  the converter alone.
- Bitstream pin for production test.

2 Block diagram
===============

The signal flows from the bias and the bipolar front end through the
integrator core to the comparator and the logic::

    vdda 3.3 V                                                vdd_logic 1.2 V
      |                                                              |
    ptat_ref --vbp,vbpc--> frontend --vbe_p,vbe_n--> testmux <-- vtp, vtn
      |                       | swap (latched)          | s_p, s_n
      +--vbn,vbnc,vcm,vocm--> core: banks A (11) and B (1), Cint1, Cs2,
                              Cint2, Cff1, Cff2, chopper, shared OTA
                                                 | sum_p, sum_n
    clk --> sg13g2_inv_1 --> upshift --> clockgen --> phases, chop, rst
                              comparator --> bs --> downshift --> logic
                                                                  | code, done,
                                                                  | bitstream

The core (OTA and switch array with the capacitor array) is drawn.

.. image:: layout_ota.png

.. image:: layout_core_sc.png

3 Pins
======

The IP has the analog pins of the top cell and the pins of the logic.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - vdda, vssa
     - supply
     - analog supply, 3.0 to 3.6 V, and ground
   * - vdd_logic
     - supply
     - logic supply, 1.08 to 1.32 V
   * - clk
     - input
     - 100 kHz conversion clock, logic levels
   * - rst_n
     - input
     - asynchronous reset of the logic, active low
   * - start
     - input
     - starts a conversion at the next rising clk edge once the start-up has ended, ignored while one runs
   * - test
     - input
     - test mode, registered at start
   * - vtp, vtn
     - input
     - test voltages, used in test mode only
   * - code[13:0]
     - output
     - result, held from done until the next start
   * - done
     - output
     - high when code is valid
   * - bitstream
     - output
     - comparator decision registered at each rising clk edge

4 Electrical characteristics
============================

The rows below are the specification's, from the CI run of commit bfa924f
(transistors, both drawn cells extracted, 20 mismatch seeds at tt). In
that run the first conversion after power-up, with either rail first, read
the same code as a normal conversion, and the first after a 33 ms stopped
clock at 85 C read one code more (0.048 C).

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 18 18

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Code at -20, 27, 85 C
     - rising
     - 4890, 5852, 7074
     - 4870, 5824, 7033
     - 4899, 5868, 7098
   * - Error after trim at 27 C, at -20 and 85 C (C)
     - +-2.0
     - 0.78, 0.72
     - 1.16, 0.09
     - 0.44, 1.10
   * - Untrimmed error at 27 C, mean +-3 sigma (C)
     - +-5.0
     - -2.24 to 1.32
     -
     -
   * - Test-mode ratio error at 25 and 75 % (% FS)
     - +-0.1
     - 0.0155, 0.0311
     - 0.0155, 0.0233
     - 0.0233, 0.0466
   * - Temperature weight of one code (C)
     - <= 0.2
     - 0.0481
     -
     -
   * - Analog power in a conversion (uW)
     - <= 30
     - 16.59
     -
     -

The corners are tt (3.3 V, 1.2 V, 27 C), slow_cold (ss, 3.0 V, 1.08 V,
-20 C, worst-case resistors, capacitors and bipolars) and fast_hot (ff,
3.6 V, 1.32 V, 85 C, best-case). The loop's phase margins, the reference
start-up, the clock generator's windows and the comparator's decision time
are listed in the README with the same run.

5 Transfer function
===================

The temperature is read from the code as

    T = A mu + B,  mu = code / 12880

with the constants below, fitted once by `make transfer` to the typical
sweep of the transistor circuit (codes 4890, 5852 and 7074 at -20, 27 and
85 C, commit bfa924f, read again unchanged in the CI run of the same
commit). After the trim at 27 C that sweep reads 0.78 and 0.72 C at -20
and 85 C.

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
   * - A
     - 618.88 C
   * - B
     - -254.69 C

6 Test mode and trim
====================

The logic passes test to the multiplexer at every clock edge while idle
and holds it during a conversion, so test must be set at least one cycle
before start. With test high, each half of the sampling network sees vtp where
it would see VBE at 5I and vtn where it would see VBE at I. For a ratio r
the inputs are vtn = (1 - r) 1.03 V and vtp = vtn + r 1.03 V / 11, and the
ideal code is r times 12880. The test-mode row of section 4 holds these
codes to +-0.1 % of full scale.

The sensor is trimmed at one point. A conversion at a known temperature
T0 (27 C in this datasheet) gives the offset t = A mu(T0) + B - T0, and
every later reading is A mu + B - t. Section 9 shows the error that
remains after this trim.

7 Conversion timing
===================

A conversion is started by start seen high at a rising clk edge, the start
edge. The integrator reset is released in the clock generator's window
after that edge, the decisions registered at the next 160 rising edges are
accumulated, and done rises at the 160th rising edge after the start edge.
A conversion therefore lasts exactly 160 clock cycles, 1.6 ms at 100 kHz.
code holds until the next start, and the integrators are back in reset
from the edge that raises done. A start seen during a conversion is
ignored. A start seen at the first edge after done is taken, which leaves
one cycle of reset between conversions.

The edges of one conversion are listed below.

.. list-table::
   :header-rows: 1

   * - Edge after the start edge
     - Event
   * - 0
     - start taken, test registered, reset released in the window after the edge
   * - 1 to 160
     - decisions accumulated by the two accumulators
   * - 160
     - code valid, done high, integrators back in reset

The switched-capacitor common-mode feedback has no DC path and removes
about a fifth of a common-mode error in each clocked cycle. After rst_n is
released the logic therefore keeps the integrators in reset for 16 rising
clk edges while the feedback settles. A start seen at one of these edges is
held and taken at the 17th edge, as if it had been seen there. The start-up
time, from the release of rst_n to the first start that is taken, is 16 to
17 clock periods (160 to 170 us at 100 kHz), depending on where rst_n is
released within a period.

.. list-table::
   :header-rows: 1

   * - Edge after the release of rst_n
     - Event
   * - 1 to 16
     - common-mode settling, integrators in reset, a start is held
   * - 17
     - first edge that takes a start

The idle state keeps the integrators in reset with the feedback clocked, so
later conversions need no settling. A clock stopped while idle gets none
either. The first conversion after a 33 ms stop is held to +-0.5 C by the
stopped-clock row of section 4.

The logic sends the chop sign one cycle early in the pattern + - - + over
every four cycles, and the clock generator applies it after phi2 has
fallen, so that a constant OTA offset cancels under the accumulator
weights.

8 Power
=======

The analog supply draws 5.027 uA at 3.3 V (16.59 uW) at tt and 27 C
during a conversion, averaged from the start edge to done (bench
conversion in the CI run of commit bfa924f, code 5852, done 1600 us after
the start edge). Between conversions the integrators stay in reset with the bias
running. The idle current was not measured.

The block currents below come from the block-current bench at tt and
27 C (CI run of commit bfa924f). Each block of the running loop is fed through its
own ammeter in the bench, and every figure is averaged over four whole
clock cycles of one chop pattern. The bias lines are those of the
specification.

.. list-table::
   :header-rows: 1

   * - Block
     - Current (uA)
     - Bias line (uA)
   * - Reference (ptat_ref)
     - 0.972
     - 1.0
   * - Front end
     - 1.541
     - 1.5
   * - OTA signal branches
     - 1.515
     - 1.5
   * - OTA common-mode feedback and bias
     - 0.507
     - 0.5
   * - Clock generator
     - 0.353
     -
   * - Integrator switches and their control
     - 0.069
     -
   * - Up-shifters (vdda side)
     - 0.030
     -
   * - Comparator
     - 0.046
     -
   * - Test multiplexer
     - 0.000
     -
   * - Whole analog supply
     - 5.033
     - 4.5

The logic-side buffers and shifters draw 0.006 uA from vdd_logic. The
switching blocks add 0.50 uA to the bias lines, 1.64 uW at 3.3 V.

9 Model figures
===============

The real-number SystemVerilog model (model/scitherm_analog.sv) reads VBE
and dVBE of each bipolar group from the frontend bench at -20, 27 and
85 C, the OTA's gain and offset from the stability bench, the comparator
offset from its bench, the bank ratio that the loop integrates from a
charge bench of the extracted switch array, and the other capacitor
ratios from that array's netlist, all at the corner of the run. It runs
the logic's own SystemVerilog. The model agreement row holds it to
+-0.3 C of the transistor code at tt and 27 C. On the present circuit it
gives code 5850 against 5852, -0.096 C (model bench in
the CI run of commit bfa924f).

The curves below are *model* figures from `make model_sweep` (-20 to
85 C in 1 C steps at each corner) and `make trim` (mismatch samples at
tt), drawn by `make plots`, all three at commit 8110cc3. The 20 trim
samples read -1.20 to -0.14 C before trim at 27 C and -0.08 to 0.98 C
after it, from -20 to 85 C.

.. image:: datasheet_code.png

.. image:: datasheet_trimmed_error.png

.. image:: datasheet_mismatch.png

.. list-table::
   :header-rows: 1

   * - Model figure
     - tt
     - slow_cold
     - fast_hot
   * - Error after trim at 27 C, -20 to 85 C (C)
     - -0.05 to 0.84
     - -0.26 to 1.23
     - -0.05 to 0.97
   * - Largest code step over 26.5 to 27.5 C in 0.01 C steps (codes)
     - 1
     - 1
     - 1
   * - Thermal noise, estimate (C rms)
     - 0.041
     - 0.042
     - 0.037

The thermal noise is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in transient. The output noise of
integrator 1 in its amplifying phase is taken from .noise (10 kHz to
10 GHz, above the poles of the bench's DC paths), the kT/C of both banks
sampled in phi1 is added in power, and the model's code spread over 32
conversions with named seeds gives the figure.
