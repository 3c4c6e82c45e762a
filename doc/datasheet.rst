Siacor datasheet
================

Siacor is an 8-bit, 10 MS/s fully differential pipeline ADC hard macro for a SKY130
microcontroller. Stage 1 samples the input directly, with no front-end sample-and-hold. Six
1.5-bit MDAC stages and a 2-bit flash resolve the sample over 4.5 clock periods, and one
synthesised logic block aligns the stage codes, adds them into the corrected code and, in TEST
mode, puts every stage's raw code on DOUT in two-cycle frames.

::

   VINP/VINN --> [stage 1] --> [stage 2] --> [3] --> [4] --> [5] --> [6] --> [flash]
     (SHA-less)     | B1B0        | B1B0      ...                    | B1B0    | T[2:0]
   VREFP/N, VCM --> [refnet: ladder taps, decoupling] --> every comparator and DAC
   IBIAS --> [bias] --> every OTA        CLK --> [clkgen] --> p1 p1e p2 p2e, comparator clocks
                 6 x B1B0 + T[2:0] --> [siacor_logic: capture, align, add, TEST frames] --> DOUT[7:0]

Every stage is a switched-capacitor MDAC with Cs = Cf, bottom-plate sampling and a top-plate
switch that opens first (p1e). Stage 1 uses 0.5 pF capacitors and a two-stage Miller OTA with a
switched-capacitor common-mode loop, stage 2 half of that and stages 3 to 6 a quarter. The stage-1
comparators read the input through a replica of the MDAC's sampling path, so that they decide on
the sample the MDAC holds.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - pin
     - direction
     - function
   * - VDDA, VDDD, VSS
     - supply
     - 1.71 to 1.89 V. VDDA feeds the analog blocks and the clock generator, VDDD the logic.
   * - VINP, VINN
     - in
     - +-0.8 V differential full scale about VCM
   * - VREFP, VREFN
     - in
     - VCM + 0.4 V and VCM - 0.4 V
   * - VCM
     - in
     - 0.9 V common mode
   * - IBIAS
     - in
     - 10 uA sunk by the macro
   * - CLK
     - in
     - 10 MHz, 50 % duty, VDDD levels
   * - RST_N
     - in
     - logic reset, active low
   * - TEST
     - in
     - 1 puts the raw stage codes on DOUT in place of the corrected code
   * - DOUT[7:0]
     - out
     - offset-binary code, or TEST frames; changes just after CLK rises

Operation
---------

Conversion
~~~~~~~~~~

The input is sampled on the falling edge of CLK, when p1e opens stage 1's top-plate switches. Each
stage resolves its 1.5 bits half a period after the stage before it, and the flash resolves its
two bits after stage 6. The code of a sample appears on DOUT after the rising edge 4.5 periods
after its sampling edge, and a new code follows every period.

DOUT is the sum of (2 B1 + B0) 2^(7-k) over stages k = 1 to 6 plus the flash's count of ones. For
an ideal converter this is floor(128 (x + 1)) with x = (VINP - VINN) / 0.8 V, clipped to 0 and
255. The redundancy of the 1.5-bit stages absorbs a comparator offset of up to +-0.2 V referred
to each stage's input.

Reset
~~~~~

RST_N low clears every flop of the logic at once, and DOUT reads 0. Its release passes two
synchroniser flops clocked on the rising edge of CLK before it reaches the other flops, so RST_N
may rise at any phase of CLK. DOUT stays 0 until the pipeline holds a whole sample: the first code
follows the seventh rising edge of CLK that sees RST_N high. The analog blocks are not reset and
convert from power-up.

TEST frames
~~~~~~~~~~~

With TEST high, a frame takes two periods and carries the raw codes of one conversion, the one
whose corrected code would have appeared on the frame's first period. A frame carries every second
conversion. TEST is taken only at a frame boundary, so no frame is torn.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - period
     - DOUT[7]
     - DOUT[6:0]
   * - first
     - 1
     - B1_1 B0_1 B1_2 B0_2 B1_3 B0_3 B1_4
   * - second
     - 0
     - B0_4 B1_5 B0_5 B1_6 B0_6 F1 F0

F1 F0 is the flash's count of ones as a binary number.

Electrical characteristics
--------------------------

Operating conditions
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 10

   * - parameter
     - min
     - typ
     - max
     - unit
   * - supply VDDA, VDDD
     - 1.71
     - 1.80
     - 1.89
     - V
   * - junction temperature
     - -40
     - 27
     - 105
     - C
   * - clock frequency
     -
     - 10
     -
     - MHz
   * - input common mode VCM
     -
     - 0.9
     -
     - V
   * - reference VREFP - VREFN
     -
     - 0.8
     -
     - V
   * - bias current IBIAS
     -
     - 10
     -
     - uA

Static figures
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - parameter
     - value
     - basis
   * - resolution
     - 8 bits
     - design; every code reached on the 32-step ramp (ramp bench)
   * - sample rate
     - 10 MS/s
     - every bench clocks the converter at 10 MHz
   * - full scale
     - +-0.8 V differential
     - set by VREFP - VREFN; the model's reference ladder gives 0.7983 V at tt
   * - latency
     - 4.5 periods
     - sampling edge to the rising edge after which DOUT holds the code (ramp bench)
   * - stage-1 core area
     - 77661 um2
     - drawn core (signoff/stage1.toml)

Performance over the four corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the least, typical and greatest figure over the sign-off corners tt (1.80 V,
27 C), ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high), ss_hot (ss, 1.71 V, 105 C,
high) and ff_hot (ff, 1.89 V, 105 C, low). Typical is the tt figure. A worst-case line gives only
the bound that a limit holds. Each figure names its bench and its source: the model, or
transistors with the stage-1 core simulated as its drawn layout's flat extraction and every
other block as its schematic with kit junction areas and estimated wire loads. The table is
written by ``make datasheet_table`` (``python3 -m siacor.datasheet_table``) from the whole sign-off
run that it names.

.. include:: datasheet_table.rst

Specification limits: SNDR at least 46 dB, stage-1 gain error within +-0.25 %, settling within
40 ns, threshold errors within +-50 mV, aperture skew within +-0.5 ns, start-up error at most
50 mV, power at most 10 mW, ramp code error at most 1 LSB at tt and 2 LSB at every corner, model
agreement within 3 mV.

Test conditions
---------------

Every bench drives the macro the way a board and the microcontroller would, through real source
impedances and edges, and loads every block with the stage that follows it, except where the
table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - node
     - condition
   * - VINP, VINN
     - ideal sources through 100 ohm per side
   * - VREFP, VREFN, VCM
     - 1.3, 0.5 and 0.9 V through 25 ohm each
   * - VDDA, VDDD
     - the corner's supply through 0.5 ohm each
   * - IBIAS
     - 10 uA ideal current source
   * - CLK
     - 0 to VDDD pulse, 0.5 ns edges, 50 % duty, through 50 ohm
   * - RST_N, TEST
     - through 50 ohm
   * - DOUT[7:0]
     - 20 fF each (kit MIM capacitors) in the power bench, the load the logic is timed with
   * - stage-1 outputs
     - stage 2's sampling network; in the comparator bench 0.5 pF MIM loads on the residue
   * - OTA outputs (ota and ota_s1_loop benches)
     - the next stage's own subcircuit in its sampling phase (stage 2 for ota_s1, a quarter-scale
       stage for ota_s2 and ota_sq), its comparators in reset; in the start-up bench and in the
       model's OTA block deck MIM capacitors equal to the next stage's sampling capacitors stand
       in for it

The ramp bench converts the centres of codes round(255 i / 31), i = 0 to 31, one a period, then
raises TEST in the middle of a frame while six more levels step unevenly. The power bench converts
a 0.78 V peak sine at 31/64 of the clock with the logic as its synthesised gate netlist on
transistors, averaged over four periods. The mismatch rows draw 20 fixed-seed samples at each
corner.

Typical curves
--------------

.. include:: datasheet_curves.rst

Records outside CI
------------------

Runs too long for CI are make targets whose results are kept in doc/ with the run that made
them, failures included:

- ``make comparator300`` and ``make crossings`` write doc/records.rst: the stage-1 comparators'
  threshold spread over 300 mismatch samples at tt and ss_cold beside the 20-sample rows, and
  each block's shortest bench at the crossings of the supply, temperature and process ranges
  that the four sign-off corners leave out.
- ``make sine`` writes doc/record_sine.rst: a full-scale sine near fs/2 through the whole
  converter on transistors at tt, 64 coherent samples, its SNDR beside the model's.

The stage-1 comparators' threshold errors, mean +- 3 sigma, from the 20 samples that CI runs
(fresh-clone run of commit 8508960) and from the 300-sample record (``make comparator300`` at
commit 39f7a0b; doc/records.rst), both on the extracted core. The 300-sample record was made on
the previous layout, before ota_s1 was redrawn and the core re-placed, and has not been rerun;
the mismatch draws follow each layout's device order, so the two columns come from different
draws as well as different sample counts:

.. list-table::
   :header-rows: 1
   :widths: 14 20 22 22 12

   * - corner
     - comparator
     - 20 samples (mV)
     - 300 samples (mV)
     - sigma, 300 (mV)
   * - tt
     - high (+0.2 V)
     - -33.3 / +29.5
     - -26.5 / +28.8
     - 9.2
   * - tt
     - low (-0.2 V)
     - -35.3 / +32.5
     - -29.4 / +25.8
     - 9.2
   * - ss_cold
     - high (+0.2 V)
     - -32.7 / +32.9
     - -26.6 / +31.9
     - 9.8
   * - ss_cold
     - low (-0.2 V)
     - -40.2 / +34.3
     - -32.8 / +25.8
     - 9.8

In the 20-sample sets at tt and ss_cold no sample lies more than 2.2 sigma from its mean. The
300-sample spread is within the 38 mV that the design budgets for each comparator.

Not run, or estimated
---------------------

- Noise. ngspice has no periodic noise analysis and its devices are silent in transient, so no
  transistor run holds noise. The model adds kT/C noise and an estimate of the OTA's noise from
  .noise of each stage closed in its amplify phase (1 kHz to 10 GHz), drawn as a Gaussian error
  on each residue. The SNDR, DNL and INL lines are the model's.
- Comparator offsets in the model are drawn from the budget sigma of 10 mV, not from the
  transistors' mismatch. The transistors' spread is in the threshold lines (20 samples) and in
  the 300-sample record.
- Linearity. DNL and INL come from the model's fine ramp. On transistors only the 32-step ramp
  and the 64-sample sine at tt were run.
- Supply power was run at tt only, with the logic's gate netlist but without its clock tree and
  wiring. A scratch run of the routed netlist with its extracted wire load drew about 0.05 mW on
  VDDD against 0.02 mW.
- Only the stage-1 core is drawn. Stages 2 to 6, the flash, the reference network, the bias and
  the clock generator are schematics with estimated wire loads, and the comparators of stages 2 to
  6 and the flash simulate the drawn comparator's extraction.
- The stage-1 feedback factor read from the core's extraction is 0.4275 against the
  specification's 0.45, which three layout attempts did not reach (doc/design_notes.rst). The OTA's
  stability rows are held at 0.45, and the stage-1 gain error and settling lines come from the
  extraction itself.
- At two crossings the ota bench voids its own figures: at ss_cold_rc_low (ss, 1.71 V, -40 C,
  resistors and capacitors low) the output common mode at +-0.8 V sits 24 to 27 mV from the
  clocked one, and at fs_cold (fs, 1.71 V, -40 C) the operating point lands in a wrong state.
  The causes were not found (doc/design_notes.rst). The whole-converter ramp and power benches
  were not run at the crossings.
- Power-supply rejection, input bandwidth beyond the sampling time constant and clock jitter
  were not simulated.
