# Siacor

Siacor is an 8-bit, 10 MS/s fully differential pipeline ADC hard macro for a SKY130
microcontroller. Six 1.5-bit MDAC stages feed a 2-bit flash, and one SystemVerilog block aligns,
corrects and frames the bits. Stage 1 samples the input directly (no front-end sample-and-hold),
and a TEST mode puts every stage's raw code on DOUT. It takes a +-0.8 V differential input about a
0.9 V common mode, a 10 MHz clock, a 10 uA bias current and a 0.8 V reference, and runs from 1.71
to 1.89 V over -40 to 105 C.

```
 VINP/VINN --> [stage 1] --> [stage 2] --> [3] --> [4] --> [5] --> [6] --> [flash]
   (SHA-less)     | B1B0        | B1B0      ...                    | B1B0    | T[2:0]
 VREFP/N, VCM --> [refnet: ladder taps, decoupling] --> every comparator and DAC
 IBIAS --> [bias] --> every OTA        CLK --> [clkgen] --> p1 p1e p2 p2e, comparator clocks
               6 x B1B0 + T[2:0] --> [siacor_logic: capture, align, add, TEST frames] --> DOUT[7:0]
```

## Results

The datasheet, doc/datasheet.rst, gives the pins, timing, TEST frames, electrical characteristics
over the corners with the run and source of each figure, the bench conditions, the main curves
and what was not run.

The stage-1 core is drawn in Magic: its four leaves, the comparator (comp), the capacitor array
(cap_s1), the OTA (ota_s1) and the switch network (sw_s1), and the core (stage1) that places and
wires them with two comparators, supply rings and a substrate tap ring. Each passes DRC and LVS on
its own configuration. Every bench that holds stage 1 simulates the core's flat capacitance
extraction, wiring between the leaves included, and the comparators of stages 2 to 6 and the
flash simulate comp's extraction. The rest of the macro is schematic (xschem leaf cells,
hand-written SPICE above them, kit devices with junction areas and estimated wire loads). Rows run at tt, ss_cold
(1.71 V, -40 C), ss_hot (1.71 V, 105 C) and ff_hot (1.89 V, 105 C), and rows marked 20 samples run
a fixed-seed mismatch set at each corner. The worst figures come from one `signoff run
signoff/siacor.toml` of this landing in a fresh clone, except as noted below the table.

| row | limit | worst | where | view | bench |
|---|---|---|---|---|---|
| ramp_typical: code error on the 32-step ramp | <= 1 LSB | 0 LSB | tt | stage-1 core extracted | ramp |
| ramp_corners: the same at every corner | <= 2 LSB | 0 LSB | every corner | stage-1 core extracted | ramp |
| test_frames: TEST bits against the probed stage codes | 0 bits | 0 bits, 6 of 6 frames decoded | every corner | stage-1 core extracted | ramp |
| stage1_gain_error (20 samples) | +-0.25 % | -0.145 % | ff_hot | stage-1 core extracted | stage1 |
| stage1_settling (last exit from 1.6 mV, worst of six steps) | <= 40 ns | 34.2 ns | ss_hot | stage-1 core extracted | settling |
| ota_dc_gain (worst of balance and +-0.4 V per side) | >= 66 dB | 70.9 dB | ota_s1, ss_hot | ota_s1 extracted | ota |
| ota_phase_margin (beta 0.45, next stage in its sampling phase as load) | >= 60 deg | 64.5 deg | ota_sq, ff_hot | ota_s1 extracted, others schematic | ota |
| ota_cm_phase_margin | >= 45 deg | 88.7 deg | ota_s2, ff_hot | ota_s1 extracted | ota |
| startup (output common mode 2 us after a 1 us supply ramp) | <= 50 mV | 11.8 mV | ota_s1, ss_hot | ota_s1 extracted | startup |
| comparator_high_threshold (mean +- 3 sigma, 20 samples) | +-50 mV | -35.0 mV | ss_hot | stage-1 core extracted | comparator |
| comparator_low_threshold (mean +- 3 sigma, 20 samples) | +-50 mV | -40.2 mV | ss_cold | stage-1 core extracted | comparator |
| supply_power (logic as its gate netlist on transistors) | <= 10 mW | 4.90 mW | tt | stage-1 core extracted | power |
| sndr near fs/2 | >= 46 dB | 48.80 dB | ss_cold | model | model |
| model_agreement (stage-1 residue at five inputs) | <= 3 mV | 1.01 mV | ss_cold | model against the stage-1 core extracted | model |
| sndr_stretch | >= 48 dB | 48.80 dB | ss_cold | model | model |
| dnl_stretch | <= 0.5 LSB | 0.09 LSB | ff_hot | model | model |
| logic_bench (cocotb, Icarus, RTL) | 0 failures | 0 | | RTL | logic |
| logic_reset (unknown DOUT bits after reset, Icarus) | 0 | 0 | | RTL | logic |
| logic_setup_slack (routed, 5 % derate) | >= 0 ns | 37.7 ns | slow | routed logic | flow |
| logic_hold_slack (routed, 5 % derate) | >= 0 ns | 0.110 ns | fast | routed logic | flow |
| logic_route (violations after detailed routing) | 0 | 0 | | routed logic | flow |
| stage_thresholds (own row, stages 2 to 6 and the flash) | +-50 mV | 12.5 mV | stages 3 and 5, tt | comp extracted | thresholds |
| aperture_skew (own row, stage-1 comparators behind the MDAC) | +-0.5 ns | 0.275 ns | ss_cold | stage-1 core extracted | aperture |
| ramp_decision_errors (own row, stage-6 and flash decisions) | 0 | 0 | every corner | stage-1 core extracted | ramp |
| stage1_dac_state (own row, DAC state against B1B0, 20 samples) | 0 | 0 | tt | stage-1 core extracted | stage1 |
| stage1_codes (own row, B1B0 against the input's region, 20 samples) | 0 | 0 | tt | stage-1 core extracted | stage1 |
| summing_wiring_gain_error (own row, stage-1 gain error from the core's wiring) | +-0.04 % | +0.0105 % | | stage-1 core extraction | sumnode |
| summing_feedback_factor (own row) | >= 0.45 | 0.4275, not met, out of reach after three attempts | | stage-1 core extraction | sumnode |
| summing_vss_balance (own row, SUMP against SUMN to VSS) | <= 3 fF | 2.32 fF | | stage-1 core extraction | sumnode |
| summing_input_coupling (own row, VINP or VINN to a summing node) | <= 0.2 fF | 0 fF | | stage-1 core extraction | sumnode |
| untied_substrate (own row, in the core's extraction) | 0 | 0 | | stage-1 core extraction | sumnode |

The model's SNDR and agreement come from its own block simulations at the corner (OTA gain curve,
bandwidth, slew and an estimate of its noise from .noise, sampling switch, reference ladder, the
drawn array's Cs and Cf read from its extraction, stage 1's summing-node parasitic read from the
core's extraction) and one stage-1 transistor run on the extracted core. The summing-node rows
are read from the core's flat extraction by `python3 -m siacor.sumnode`. The power
figure uses the synthesised logic without its clock tree and wiring; a scratch run of the routed
netlist with its extracted wire load drew about 0.05 mW on VDDD against 0.02 mW, so the macro's
total is near 4.9 mW. The logic slack comes from the routed layout of the logic block, timed by
the flow at the kit's slow (1.60 V, 100 C) and fast (1.95 V, -40 C) Liberty corners.

In the fresh-clone run of this landing an operating point of the stage1 bench and one of the ota
bench converged only through ngspice's transient fallback (the sign-off's note). The stage1 bench
reports a start off its initial conditions and judges such a sample after its two warm-up
conversions; the ota bench checks every clocked and held figure against the operating point.

The mismatch draws move with every layout, since each drawn cell hands them to its devices in
its own order: with ota_s1 redrawn and the core re-placed, the worst high comparator moved from
48.2 mV at ss_cold (fresh-clone run of 3cd9274, previous layout) to -35.0 mV at ss_hot (run of
8508960), both on the extracted core. The 300-sample record at tt and ss_cold in
doc/records.rst was made on the previous layout (commit 39f7a0b) and has not been rerun.

Not met, and listed in signoff/pending:

- summing_feedback_factor, 0.4275 against 0.45 on the core's extraction. Three layout attempts
  (doc/design_notes.rst) show it out of reach with this array and OTA: with the OTA's input gates,
  the switch junctions and the plates' own fringe, 0.45 leaves less than 42 fF of wiring per
  summing node, and the array's top-plate tracks alone carry 51 fF. The OTA's stability rows
  are held at 0.45, and the stage-1 gain error and settling rows simulate the extraction.

The table's figures come from the fresh-clone `.ci/run` of commit 8508960 with an empty HOME on an
8-core machine, alone on it except for scratch runs during its last 13 minutes (the planted
faults). It passed (exit 0) in 96 minutes of wall time and 665 CPU-minutes, far past the plan's
30 minutes and 200 CPU-minutes. On this machine the benches run two to three times longer than
in the runs that doc/cpu_time.rst records for earlier landings, and a stage1 run of commit
3cd9274's sources takes as long as one of this landing's, so the growth is mostly the
machine's. The ramp runs took 21 to 27 minutes each, so the ramp bench is allowed 45 minutes in
place of the sign-off's default 30.

### Drawn cells

Each drawn cell has a configuration of kind analog (signoff/comp.toml, signoff/cap_s1.toml,
signoff/ota_s1.toml, signoff/sw_s1.toml, signoff/stage1.toml) that runs DRC, LVS and extraction on
it and holds one row on the block alone, at tt, ss_cold and ff_hot. The benches simulate comp and
cap_s1 from the sign-off's own extraction, and ota_s1, sw_s1 and the core from the project's
(`make pex`: Magic's flat extraction with every coupling capacitance, each device's parallel
fingers merged into one instance by siacor/pex.py), which the sign-off matches against the
schematic like its own. `make layout` draws every cell from its Magic
script in layout/. Every cell ties the substrate under it to VSS with taps, and no extraction
holds an untied substrate node.

| cell | area | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| comp | 280.7 um2 | decision time at 5 mV overdrive on sw_s1's encoder load | < 2 ns | 1.16 ns | 1.66 ns | 0.89 ns |
| cap_s1 | 6521 um2 | Cs/Cf - 1, + side and - side, AC on the extraction | +-0.1 % | -0.020 / -0.013 % | -0.018 / -0.012 % | -0.023 / -0.015 % |
| ota_s1 | 21635 um2 | loop phase margin at beta 0.45, stage 2 in its sampling phase as load | >= 60 deg | 75.0 deg | 76.1 deg | 67.0 deg |
| sw_s1 | 6958 um2 | sampling time constant into cap_s1's load, from a step | <= 1 ns | 0.454 ns | 0.625 ns | 0.401 ns |
| stage1 | 77661 um2 | residue gain error in the D = 0 region, no mismatch | +-0.20 % | -0.028 % | +0.056 % | -0.057 % |

The comparator places its signal and threshold pairs in one row (dummy, M1, M3, M5, M4, M2,
dummy), so each latch branch takes one device on either side of the axis, and the latch, SR
latch and output inverters sit in stacked rows mirrored about the same axis inside substrate
and n-well tap rings. The array is the plan's 6 x 6: sixteen 0.125 pF units in a 4 x 4
common-centroid core (rows A B D C, B A C D, D C A B, C D B A with A = Cs+, B = Cf+, C = Cs-,
D = Cf-) inside twenty dummy units tied to VSS and a substrate tap ring. Its extraction gives
SUMP and SUMN 19.9 and 19.6 fF to ground. Planted fault 3 wires one Cf+ unit's bottom plate to
the Cs+ bus, and the array's lvs item fails on it.

The OTA's rows are mirrored about its vertical axis: the input pair is a common-centroid quad
(ABBA, BAAB) with dummies in a tap ring, cascodes and loads are interdigitated, and the Miller
capacitors, nulling resistors, CMFB capacitors and switches are mirrored, with the inputs at the
left edge that faces the array and the outputs at the right edge. The switch network is a strip
whose two sides are mirror images: the replica capacitors and replica path at its left end, where
the comparators sit, then the input gates, the DAC switches and encoder, and the Cf flip and
top-plate reset switches at its right end under the OTA.

The core places the switch strip along the bottom, the array above its bottom-plate feeders, the
OTA above the strip's east end and the two comparators, mirror images of each other, below its
west end with their inputs facing it. The summing nodes and outputs run in a channel between
array and OTA, the summing nodes beside a grounded shield track and crossed by no clock, and the
OTA's controls come round the strip's east end. VSS runs on a metal4 ring over a substrate tap
ring and VDDA on a metal5 ring inside it; every port is labelled on the core's edge or on its
route.

![stage-1 core, drawn](doc/layout_stage1.png)

![comp, drawn](doc/layout_comp.png) ![cap_s1, drawn](doc/layout_cap_s1.png)
![ota_s1, drawn](doc/layout_ota_s1.png) ![sw_s1, drawn](doc/layout_sw_s1.png)

The pictures are rendered by `make layout_png` (`siacor/layout_png.py`) from the GDS that
`make layout` builds. The rows above come from `signoff run` on each cell's configuration in
this landing, on the extraction.

### Stage 1 at tt

| figure | tt | run |
|---|---|---|
| gain error, D = 0 / +1 / -1 regions | -0.027 / -0.022 / -0.013 % | stage1, no mismatch |
| DAC gain from the D = +-1 pairs | 0.99995 | stage1, no mismatch |
| settle time, worst of six steps | 24.9 ns | settling |
| comparator thresholds (errors from +-0.2 V) | +1.5 / -1.5 mV | comparator, no mismatch |
| input gate on-resistance over 0.5 to 1.3 V | 51.2 to 72.2 ohm (swing 21.0 ohm) | sw_ron, schematic |
| top-plate switch, sampling time constant | 96 ohm, 0.17 ns | sw_ron, schematic |
| comparator path behind the MDAC, high / low threshold | 0.222 / 0.225 ns | aperture |
| sampling time constant of the drawn switch strip | 0.454 ns | sw_tau, sw_s1 extracted |

These figures come from `signoff sim` runs at tt on the layout of commit 55bc9c0, the one kept, with
the stage-1 core extracted except where the run says schematic or sw_s1 extracted. At ss_cold
the sw_ron bench gives a 118 ohm on-resistance swing and a 0.47 ns sampling time constant,
against the plan's 150 ohm and 1 ns. The comparators see the input through a replica whose
0.77 pF capacitors give it half again the MDAC's sampling time constant, so that its lag also
covers the drawn comparator's later decision.

### Comparator thresholds of stages 2 to 6 and the flash

Errors against each comparator's nominal threshold at tt, from the thresholds bench (DC bisection
in 2-cycle steps, each comparator inside its own stage, no mismatch, resolution 1 mV, comp
extracted).

| stage | high (+0.2 V) | low (-0.2 V) |
|---|---|---|
| 2 | +1.5 mV | -1.5 mV |
| 3 | +12.5 mV | -12.5 mV |
| 4 | +9.5 mV | -9.5 mV |
| 5 | +12.5 mV | -12.5 mV |
| 6 | +9.5 mV | -9.5 mV |

The flash's thresholds at +0.4, 0 and -0.4 V are within 1.5 mV.

### Whole converter

The ramp bench converts the centres of codes round(255 i / 31), i = 0 to 31, one a cycle, then
raises TEST in the middle of a frame while six more levels step unevenly. At every corner each
of the 32 codes equals its ideal value (0, 8, 16, 25, ... 247, 255), all six frames decode with
no differing bit, and no stage-6 or flash decision contradicts its input. `make ramp` prints the
codes. A run at tt took 11 CPU-minutes on an idle machine in the earlier records and 24 minutes
with every core busy in the fresh-clone CI run of 8508960 (doc/cpu_time.rst).

![32-step ramp at tt](doc/ramp_tt.png)

The plot is drawn by `python3 -m siacor.plots` from the ramp bench's run folder at tt
(`signoff sim signoff/siacor.toml ramp --corner tt`), made on the schematic before comp and
cap_s1 were drawn; the extracted run gives the same codes.

OTA variants at tt, from `signoff sim signoff/siacor.toml ota --corner tt` (ota_s1 extracted,
ota_s2 and ota_sq schematic), each OTA loaded by its next stage in its sampling phase. Slew is the
slower edge of the differential output, 20 to 80 %, and the supply current is the average of a
clocked transient.

| figure | ota_s1 | ota_s2 | ota_sq | plan's budget |
|---|---|---|---|---|
| DC gain, worst of three points | 74.5 dB | 74.8 dB | 75.4 dB | >= 66 dB |
| loop phase margin at beta 0.45 | 73.8 deg | 70.6 deg | 68.0 deg | >= 60 deg |
| common-mode loop phase margin | 101.6 deg | 98.6 deg | 101.1 deg | >= 45 deg |
| unity-gain frequency | 205 MHz | 213 MHz | 157 MHz | >= 150 MHz |
| loop crossover | 103 MHz | 111 MHz | 85 MHz | |
| differential slew | 107 V/us | 119 V/us | 89 V/us | >= 100 V/us |
| supply current | 1.04 mA | 0.50 mA | 0.25 mA | <= 1.1, 0.6, 0.3 mA |
| input capacitance per side (AC, at crossover) | 55 fF | 19 fF | 9 fF | |
| nulling resistor, Miller capacitor | 1800 ohm, 1.38 pF | 3940 ohm, 0.64 pF | 9490 ohm, 0.40 pF | |

The differential slew of ota_sq is 89 V/us at tt and 77 V/us at ss_cold, below the plan's
100 V/us budget, which no row holds; its Miller capacitor grew with the real load (0.34 to
0.40 pF). Stages 3 to 6 use it.

Every block's shortest bench was also run once, outside CI, at seven crossings of the
specification's ranges that the four sign-off corners leave out (fast and hot at low supply,
passives against transistors, fast and cold, and the skewed sf and fs processes cold), on this
netlists of commit b95423d with the stage-1 core extracted (`make crossings`, doc/records.rst).
Every OTA keeps a loop phase margin of at least 63.4 deg there and stage-1 settling stays within
33 ns. Two crossings void the ota bench's figures by its own checks: at ss_cold_rc_low the output
common mode at +-0.8 V sits 24 to 27 mV from the clocked one, and at fs_cold the operating point
lands in a wrong state (doc/design_notes.rst). Both are listed, not mended.

Clock generator at tt on its estimated switch loads, from
`signoff sim signoff/siacor.toml clkgen --corner tt` on the schematic.

| figure | tt | plan's budget |
|---|---|---|
| non-overlap of p1 and p2 | 1.82 ns | 1 to 3 ns |
| early-phase advance (p1e, p2e) | 0.61 ns | 0.3 to 1 ns |
| comparator clock lag after p1e falls | 0.24 ns | <= 0.5 ns |
| worst complement skew | 0.042 ns | |
| supply power | 0.16 mW | <= 1 mW |

The same bench gives a non-overlap of 2.28 ns at ss_cold, 2.33 ns at ss_hot and 1.55 ns at
ff_hot, with the early advance between 0.55 and 0.82 ns. Its loads are the gates of the six stages'
switch networks, summed from their netlists.


## Use

The project needs ngspice 45, xschem, Icarus Verilog, Yosys and the OpenROAD flow scripts in
$FLOW_HOME, the sky130A PDK under $PDK_ROOT, Python with numpy, scipy, matplotlib, pytest and
cocotb, Magic and netgen, and the `signoff` sign-off command. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off. In this landing the configurations of the drawn cells and of
the core end `SIGNOFF PASS`, and signoff/siacor.toml ends `SIGNOFF OPEN`: every row and planted
fault passes except summing_feedback_factor, listed in signoff/pending as out of reach.

| command | does |
|---|---|
| `make ramp` | builds the netlists, the layouts, the logic model and the stimuli, then runs the 32-step ramp through the whole converter at tt and prints each code against the ideal one (11 to 24 CPU-minutes, see doc/cpu_time.rst) |
| `make test` | builds the same, runs pytest, then `signoff run` on every configuration in signoff/ (the drawn cells and the core, then siacor), and fails when any of them fails |

`bash .ci/run` installs what the project uses, builds everything from source, runs `make test` and
prints signoff/pending. One bench at one corner runs with
`signoff sim signoff/siacor.toml BENCH --corner tt`, where BENCH is one of ota, startup, clkgen,
comparator, stage1, settling, sw_ron, thresholds, aperture, ramp, power, model, sumnode, logic and flow;
`signoff sim signoff/comp.toml comp_decision`, `signoff sim signoff/cap_s1.toml cap_ratio`,
`signoff sim signoff/ota_s1.toml ota_s1_loop`, `signoff sim signoff/sw_s1.toml sw_tau` and
`signoff sim signoff/stage1.toml stage1_gain` run the drawn cells' own benches.

Records too long for CI are make targets, run by hand, whose results are written into doc/ with
the run and commit that made them:

| command | does |
|---|---|
| `make comparator300` | the comparator bench with 300 mismatch samples at tt and ss_cold (51 minutes with RECORD_JOBS=8, about 2 hours at the default 3 runs at a time) |
| `make crossings` | every block's shortest bench once at each crossing corner of records/crossings.toml (about 120 CPU-minutes on an idle machine) |
| `make records_doc` | writes the two sections of doc/records.rst from those two runs (`records_doc_comparator`, `records_doc_crossings` one each) |
| `make sine` | a full-scale sine near fs/2 through the whole converter on transistors at tt, 64 coherent samples, written to doc/record_sine.rst with the model's figure (about 15 CPU-minutes) |
| `make datasheet` | runs the datasheet's benches under build/datasheet and draws doc/plots/ (about 25 CPU-minutes) |
| `make datasheet_table` | writes the datasheet's electrical table from a whole sign-off run (build/signoff/siacor, or SIGNOFF_RUN) |

## Ports

| pin | direction | function |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.71 to 1.89 V; VDDA feeds the analog blocks and the clock generator, VDDD the logic |
| VINP, VINN | in | +-0.8 V differential full scale about VCM |
| VREFP, VREFN | in | VCM + 0.4 V and VCM - 0.4 V |
| VCM | in | 0.9 V common mode |
| IBIAS | in | 10 uA sunk by the macro |
| CLK | in | 10 MHz, 50 % duty, VDDD levels |
| RST_N | in | logic reset: clears every flop at once when low; its release passes two synchroniser flops on CLK, so the first code follows the seventh rising edge that sees RST_N high |
| TEST | in | 1 puts the raw stage codes on DOUT instead of the corrected code |
| DOUT[7:0] | out | offset-binary code, or TEST frames; changes just after CLK rises |

DOUT is the sum of (2 B1 + B0) 2^(7-k) over stages k = 1 to 6 plus the flash's count of ones,
floor(128 (x + 1)) for an ideal converter with x = Vdiff / 0.8 V. The code of the sample taken on
a CLK falling edge appears on DOUT after the rising edge 4.5 periods later (the ramp bench reads it
there). After a reset DOUT is 0 until the pipeline holds a whole sample.

With TEST high a frame takes two cycles: DOUT[7] is 1 on the first, which carries
{B1_1 B0_1 B1_2 B0_2 B1_3 B0_3 B1_4} on DOUT[6:0], and 0 on the second, which carries
{B0_4 B1_5 B0_5 B1_6 B0_6 F1 F0}. A frame carries every second conversion, the one whose code
would have appeared on its first cycle. TEST is taken only at a frame boundary, so no frame is
torn.

Design notes are in doc/design_notes.rst, the design review table in doc/design_review.rst and
the sign-off CPU time per bench in doc/cpu_time.rst.
