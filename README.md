# Siacor

Siacor is an 8-bit, 10 MS/s fully differential pipeline ADC hard macro for a SKY130 microcontroller.
Six 1.5-bit MDAC stages feed a 2-bit flash, and one SystemVerilog block aligns, corrects and frames
the bits. Stage 1 samples the input directly (no front-end sample-and-hold), and a TEST mode puts
every stage's raw code on DOUT.

```
 VINP/VINN --> [stage 1] --> [stage 2] --> [3] --> [4] --> [5] --> [6] --> [flash]
                  | B1B0        | B1B0                               | B1B0    | T[2:0]
 VREFP/N, VCM --> [refnet]   IBIAS --> [bias]   CLK --> [clkgen]
               6 x B1B0 + T[2:0] --> [siacor_logic] --> DOUT[7:0]
```

## Results

The converter does not convert yet. The amplifiers, their bias, the clock generator and the stage
front end (switches, capacitor arrays, comparators, reference ladder) are designed; the whole
converter, the logic and the model are not, and every row they hold stands in signoff/pending with
its reason.

Rows of the specification met so far, from `signoff run signoff/siacor.toml` on the schematic at
tt, ss_cold, ss_hot and ff_hot. Each OTA variant is judged on its own.

| row | limit | worst | where | source |
|---|---|---|---|---|
| ota_dc_gain (worst of balance and +-0.4 V per side) | >= 66 dB | 70.8 dB | ota_s1, ss_hot | schematic |
| ota_phase_margin (beta 0.45, next stage as load) | >= 60 deg | 62.9 deg | ota_s1, ff_hot | schematic |
| ota_cm_phase_margin | >= 45 deg | 74.9 deg | ota_s1, ff_hot | schematic |
| startup (output common mode 2 us after the supply ramp) | <= 50 mV | 10.8 mV | ota_s2, ss_hot | schematic |
| stage1_settling (last exit from 1.6 mV, worst of six steps) | <= 40 ns | 23.6 ns | ss_hot | schematic |
| comparator_high_threshold (mean +- 3 sigma, 20 samples) | +-50 mV | 26.4 mV | ss_cold | schematic |
| comparator_low_threshold (mean +- 3 sigma, 20 samples) | +-50 mV | -24.7 mV | ss_cold | schematic |

stage1_gain_error (+-0.25 % under 20 mismatch samples) is met at tt (worst 0.17 %) and ss_hot
(0.21 %) but not at ff_hot (0.38 %) or ss_cold, where one sample reads 112.9 %; it stays pending.
At tt without mismatch the stage1 bench gives 0.069 %, 0.077 % and 0.076 % in the D = 0, +1 and
-1 regions and a DAC gain of 1.0007 (`signoff sim signoff/siacor.toml stage1 --corner tt
--samples 0`, schematic). The sw_ron bench gives a 118 ohm on-resistance swing and a 0.47 ns
sampling time constant at ss_cold.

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
100 V/us budget, which no row holds; the settling bench will judge it once stage 1 exists.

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

The project needs ngspice 45, xschem, Icarus Verilog, the sky130A PDK under $PDK_ROOT, Python
with numpy, scipy, matplotlib, pytest and cocotb, and the `signoff` sign-off command. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off.

| command | does |
|---|---|
| `make ramp` | the 32-step ramp through the whole converter at tt (not built yet) |
| `make test` | pytest, then `signoff run signoff/siacor.toml` |

`bash .ci/run` installs what the project uses, builds everything from source, runs `make test` and
prints signoff/pending. One bench at one corner runs with
`signoff sim signoff/siacor.toml ota --corner tt` (likewise `startup`, `clkgen`, `comparator`,
`stage1`, `settling`, `sw_ron`).

Design notes are in doc/design_notes.rst and the design review table in doc/design_review.rst.
