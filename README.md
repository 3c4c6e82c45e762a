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

Every figure below is from the schematic (xschem leaf cells, hand-written SPICE above them, kit
devices with junction areas and estimated wire loads), run with `signoff` on this project's
benches. Nothing is drawn or extracted yet. Rows run at tt, ss_cold (1.71 V, -40 C), ss_hot
(1.71 V, 105 C) and ff_hot (1.89 V, 105 C); rows marked 20 samples run a fixed-seed mismatch set
at each corner.

| row | limit | worst | where | bench |
|---|---|---|---|---|
| ramp_typical: code error on the 32-step ramp | <= 1 LSB | 0 LSB | tt | ramp |
| ramp_corners: the same at every corner | <= 2 LSB | 0 LSB | every corner | ramp |
| test_frames: TEST bits against the probed stage codes | 0 bits | 0 bits, 6 of 6 frames decoded | every corner | ramp |
| stage1_gain_error (20 samples) | +-0.25 % | -0.166 % | ff_hot | stage1 |
| stage1_settling (last exit from 1.6 mV, worst of six steps) | <= 40 ns | 23.6 ns | ss_hot | settling |
| ota_dc_gain (worst of balance and +-0.4 V per side) | >= 66 dB | 70.8 dB | ota_s1, ss_hot | ota |
| ota_phase_margin (beta 0.45, next stage as load) | >= 60 deg | 62.9 deg | ota_s1, ff_hot | ota |
| ota_cm_phase_margin | >= 45 deg | 74.9 deg | ota_s1, ff_hot | ota |
| startup (output common mode 2 us after a 1 us supply ramp) | <= 50 mV | 10.8 mV | ota_s2, ss_hot | startup |
| comparator_high_threshold (mean +- 3 sigma, 20 samples) | +-50 mV | 26.4 mV | ss_cold | comparator |
| comparator_low_threshold (mean +- 3 sigma, 20 samples) | +-50 mV | -24.7 mV | ss_cold | comparator |
| supply_power (logic as its gate netlist on transistors) | <= 10 mW | 4.86 mW | tt | power |
| sndr near fs/2, from the model | >= 46 dB | 48.97 dB | ss_cold | model |
| model_agreement (stage-1 residue at five inputs) | <= 3 mV | 0.83 mV | ss_cold | model |
| sndr_stretch, from the model | >= 48 dB | 48.97 dB | ss_cold | model |
| dnl_stretch, from the model | <= 0.5 LSB | 0.084 LSB | ff_hot | model |
| logic_bench (cocotb, Icarus, RTL) | 0 failures | 0 | | logic |
| logic_reset (unknown DOUT bits after reset, Icarus) | 0 | 0 | | logic |
| logic_setup_slack (routed, 5 % derate) | >= 0 ns | 37.7 ns | slow | flow |
| logic_hold_slack (routed, 5 % derate) | >= 0 ns | 0.111 ns | fast | flow |
| logic_route (violations after detailed routing) | 0 | 0 | | flow |
| stage_thresholds (own row, stages 2 to 6 and the flash) | +-50 mV | 13.5 mV | stage 3, tt | thresholds |
| aperture_skew (own row, stage-1 comparators behind the MDAC) | +-0.5 ns | 0.362 ns | ss_cold | aperture |
| ramp_decision_errors (own row, stage-6 and flash decisions) | 0 | 0 | every corner | ramp |

The worst figures come from `signoff sim signoff/siacor.toml BENCH --corner C` runs at every
corner that the row names. The ramp, comparator, stage1, settling, power and model figures were
taken before the stage-1 comparator replica was rebuilt for the aperture skew; without mismatch
that change moved the stage-1 thresholds by 1 mV, the gain error by under 0.002 % and the settle
time by 0.05 ns (see doc/design_notes.rst). The landing's CI run repeats every row.
The model's SNDR and agreement come from its own block simulations at the corner (OTA gain curve,
bandwidth, slew and an estimate of its noise from .noise, sampling switch, reference ladder,
capacitors read from the netlist) and one stage-1 transistor run. The power figure uses the
synthesised logic without its clock tree and wiring; a scratch run of the routed netlist with its
extracted wire load drew about 0.05 mW on VDDD against 0.02 mW, so the macro's total is near
4.9 mW. The logic slack comes from the routed layout of the logic block, timed by the flow at
the kit's slow (1.60 V, 100 C) and fast (1.95 V, -40 C) Liberty corners.

Not met, and listed in signoff/pending:

- Stage 1 is not drawn, so no row is yet judged on an extracted layout.

### Stage 1 at tt

| figure | tt | run |
|---|---|---|
| gain error, D = 0 / +1 / -1 regions | -0.037 / -0.029 / -0.022 % | stage1, no mismatch |
| DAC gain from the D = +-1 pairs | 0.99978 | stage1, no mismatch |
| DAC state against B1B0, six conversions | 0 errors | stage1 |
| settle time, worst of six steps | 18.8 ns | settling |
| comparator thresholds (errors from +-0.2 V) | +2.5 / -2.5 mV | comparator, no mismatch |
| input gate on-resistance over 0.5 to 1.3 V | 56.6 to 76.5 ohm (swing 19.8 ohm) | sw_ron |
| top-plate switch, sampling time constant | 101 ohm, 0.18 ns | sw_ron |
| comparator path behind the MDAC, high / low threshold | 0.262 / 0.270 ns | aperture |

At ss_cold the sw_ron bench gives a 118 ohm on-resistance swing and a 0.47 ns sampling time
constant, against the plan's 150 ohm and 1 ns.

### Comparator thresholds of stages 2 to 6 and the flash

Errors against each comparator's nominal threshold, from the thresholds bench (DC bisection in
2-cycle steps, each comparator inside its own stage, no mismatch, resolution about 2 mV).

| stage | high (+0.2 V) | low (-0.2 V) |
|---|---|---|
| 2 | +1.5 mV | -1.5 mV |
| 3 | +13.5 mV | -13.5 mV |
| 4 | +10.5 mV | -9.5 mV |
| 5 | +13.5 mV | -13.5 mV |
| 6 | +10.5 mV | -9.5 mV |

The flash's thresholds at +0.4, 0 and -0.4 V are within 1.5 mV. At ss_cold stages 3 to 6 lie
19.5 to 23.5 mV outward, stage 2 5.5 mV and the flash 0.5 mV.

### Whole converter

The ramp bench converts the centres of codes round(255 i / 31), i = 0 to 31, one a cycle, then
raises TEST in the middle of a frame while six more levels step unevenly. At every corner each
of the 32 codes equals its ideal value (0, 8, 16, 25, ... 247, 255), all six frames decode with
no differing bit, and no stage-6 or flash decision contradicts its input. `make ramp` prints the
codes. A run takes 16 to 17 CPU-minutes.

![32-step ramp at tt](doc/ramp_tt.png)

The plot is drawn by `python3 -m siacor.plots` from the ramp bench's run folder at tt
(`signoff sim signoff/siacor.toml ramp --corner tt`, schematic).

OTA variants at tt, from `signoff sim signoff/siacor.toml ota --corner tt` on the schematic. Slew
is the slower edge of the differential output, 20 to 80 %, and the supply current is the average
of a clocked transient.

| figure | ota_s1 | ota_s2 | ota_sq | plan's budget |
|---|---|---|---|---|
| DC gain, worst of three points | 74.4 dB | 74.7 dB | 75.4 dB | >= 66 dB |
| loop phase margin at beta 0.45 | 73.4 deg | 74.5 deg | 73.1 deg | >= 60 deg |
| common-mode loop phase margin | 85.3 deg | 91.5 deg | 97.3 deg | >= 45 deg |
| unity-gain frequency | 213 MHz | 222 MHz | 193 MHz | >= 150 MHz |
| loop crossover | 98 MHz | 102 MHz | 95 MHz | |
| differential slew | 134 V/us | 130 V/us | 106 V/us | >= 100 V/us |
| supply current | 1.02 mA | 0.50 mA | 0.25 mA | <= 1.1, 0.6, 0.3 mA |
| input capacitance per side (AC, at crossover) | 37 fF | 18 fF | 9 fF | |

At ss_cold and ss_hot the differential slew of ota_sq is 89 and 91 V/us, below the plan's
100 V/us budget, which no row holds. Stages 3 to 6 use it, and the ramp converts exactly at
ss_cold.

The same benches were run once at the crossings of the specification's ranges, outside CI, with
`signoff sim signoff/siacor.toml ota startup clkgen --corner C --at ...` on the schematic. Every
row held.

| crossing | worst DC gain | worst phase margin | worst CM margin | worst start-up CM error |
|---|---|---|---|---|
| ff, 1.71 V, 105 C | 68.8 dB | 63.1 deg | 75.0 deg | 12.4 mV |
| ff, 1.89 V, -40 C | 76.8 dB | 67.7 deg | 81.2 deg | 4.0 mV |
| ss, 1.89 V, -40 C | 77.9 dB | 69.1 deg | 95.9 deg | 4.6 mV |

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
cocotb, and the `signoff` sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run`
is signed off; the present landing ends `SIGNOFF OPEN`, with what is not met listed in
signoff/pending.

| command | does |
|---|---|
| `make ramp` | builds the netlists, the logic model and the stimuli, then runs the 32-step ramp through the whole converter at tt and prints each code against the ideal one (about 16 CPU-minutes) |
| `make test` | builds the same, runs pytest, then `signoff run signoff/siacor.toml` |

`bash .ci/run` installs what the project uses, builds everything from source, runs `make test` and
prints signoff/pending. One bench at one corner runs with
`signoff sim signoff/siacor.toml BENCH --corner tt`, where BENCH is one of ota, startup, clkgen,
comparator, stage1, settling, sw_ron, thresholds, aperture, ramp, power, model, logic and flow.

## Ports

| pin | direction | function |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.71 to 1.89 V; VDDA feeds the analog blocks and the clock generator, VDDD the logic |
| VINP, VINN | in | +-0.8 V differential full scale about VCM |
| VREFP, VREFN | in | VCM + 0.4 V and VCM - 0.4 V |
| VCM | in | 0.9 V common mode |
| IBIAS | in | 10 uA sunk by the macro |
| CLK | in | 10 MHz, 50 % duty, VDDD levels |
| RST_N | in | logic reset: asserts at once, releases on a CLK rising edge |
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
