Design review
=============

Findings against the plan, the fix taken and what covers each. A finding whose part is not built
yet says so, and its row stands in signoff/pending.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - thermometer H/L read as B1B0 gives codes above 255
     - high
     - sw_* encode B1 = H, B0 = L and not H and drive the DAC from B1B0; the flash sends T[2:0]
     - stage1_dac_state and stage1_codes, rows of the project's own on the stage1 bench's 20
       samples at tt; ramp_typical across full scale; logic bench bubble cases
   * - R2
     - settling stimulus that barely moves the OTA
     - medium
     - settling bench steps +-0.8 V after -+0.8 V and +-0.26 V after both full-scale signs, amplify stretched to 1 us
     - stage1_settling; six steps, worst 18.8 ns at tt
   * - R3
     - TEST frames never raised mid-frame
     - medium
     - levels keep stepping while TEST rises in the middle of a frame
     - test_frames: the ramp bench raises TEST between the edge that shows the last ramp code
       and the next one, while levels keep stepping; tests/test_ramp.py checks that the rise falls
       mid-frame
   * - R4
     - logic in d_cosim draws no VDDD current
     - medium
     - supply_power from its own bench with the synthesised netlist on transistors
     - supply_power from the power bench, the logic's gate netlist on VDDD (4.86 mW at tt); the
       bench fails when VDDD draws under 1 uA
   * - R5
     - sign-off CPU time past budget
     - high
     - short benches, 200 CPU-minutes in all, 15 minutes a run
     - doc/cpu_time.rst: a whole run of siacor's configuration took about 155 CPU-minutes and
       25 minutes on 8 cores with comp and cap_s1 extracted, its longest run a ramp run of under
       9 minutes
   * - R6
     - swapped Cs/Cf units leave LVS isomorphic
     - high
     - the layout fault wires a Cf+ bottom plate to the Cs+ net
     - fault cf_unit_to_cs in signoff/cap_s1.toml (fails = lvs): its patch wires Cfp2's bottom
       plate to the Cs+ bus in layout/cap_s1.tcl, and netgen reports 5 units against 4
   * - R7
     - ladder current shortens VREFP - VREFN by up to 2.8 mV
     - medium
     - the model takes the reference from refnet's operating point; the stage1 bench reads it at the pins
     - the model prints the reference it took from refnet (0.7983 V at tt); model_agreement at
       every corner
   * - R8
     - 20-sample 3-sigma estimate lands either side of 50 mV
     - medium
     - comparator budget abs(mean) + 3 sigma <= 38 mV
     - comparator rows, 20 samples at every corner (worst -44.1 mV on the extracted comparator,
       whose low instance drew a sigma of 10 to 12 mV); the 300-sample run outside CI is not run
       (about 80 CPU-minutes a corner with the present bench)
   * - R9
     - gain-error step at the limit is 2.4 mV
     - low
     - Cs/Cf budget 0.5 %; the stage1 bench prints the DAC gain from a D = +-1 pair
     - stage1 bench's dac_gain (1.0007 at tt)
   * - R10
     - switched-capacitor CMFB node has no DC path in .op/.ac
     - high
     - the ota bench clocks to steady state, then holds the CMFB node through 100 Mohm; a variant
       whose operating-point output common mode is more than 10 mV from the clocked one prints 0
       for its rows
     - ota bench at every corner; it caught ota_s1 102 mV off at tt, and on the first
       extraction of ota_s1 a first-stage common-mode loop that had not settled at the end of
       amplify (see design notes)
   * - R11
     - slow input switches at ss_cold make the MDAC lag the comparators
     - high
     - LVT input TG and top-plate switch; comparators through a replica of the sampling RC
     - sw_ron bench (Ron swing 118 ohm and 0.47 ns at ss_cold); aperture_skew at every corner
       (worst 0.362 ns, ss_cold)
   * - R12
     - OTA gain falls at the swing ends
     - medium
     - ota_dc_gain is the worst of balance and +-0.4 V per side; stage1 bench has D = +-1 pairs
       reaching +-0.75 V
     - ota_dc_gain at every corner (worst 70.8 dB, ota_s1 at ss_hot); stage1_gain_error
   * - R13
     - frame errors of 0 with nothing decoded; settling read at first entry
     - medium
     - 14 errors per missing frame; settling is the last exit from the band
     - tests/test_settling.py (damped sine, first entry against last exit, truncated and garbled
       files); tests/test_ramp.py (empty capture, capture shifted by one cycle, one flipped frame
       bit, truncated, garbled and missing files)
   * - R14
     - settling stimulus moved the residue 0.52 V, not the 1.6 V of a full-scale input near fs/2
     - high
     - the settling stimulus adds +0.8 V after -0.8 V and -0.8 V after +0.8 V
     - stage1_settling at every corner
   * - R15
     - ramp levels 8 codes apart never exercise stage 6 or the flash
     - high
     - ramp levels at the centres of codes round(255 i / 31); TEST levels unevenly spaced
     - ramp_typical, test_frames; tests/test_ramp.py checks that the TEST levels carry every
       stage-6 code and flash count of an ideal converter
   * - R16
     - gain rows looked only at the middle of the OTA's swing
     - medium
     - stage-1 gain error is the worst of the D = 0, +1 and -1 regions; ota_dc_gain includes
       both swing ends
     - ota_dc_gain at every corner; stage1_gain_error at every corner
   * - R17
     - a swapped or stuck flash comparator costs at most 1 LSB on the ramp
     - high
     - the ramp counts stage-6 and flash decisions that contradict their input by over 75 mV
     - ramp_decision_errors, a row of the project's own at every corner; tests/test_ramp.py
       plants a stuck stage-6 bit that the frames cannot see
   * - R18
     - nothing measures the thresholds of stages 2 to 6
     - high
     - a DC bench bisects every threshold of stages 2 to 6 and the flash
     - stage_thresholds, a row of the project's own at tt (worst 13.5 mV, stage 3); a scratch
       copy with stage 2 on t6/t2 and a swapped middle flash comparator printed 999
   * - R19
     - one figure serves three OTA variants, so a fault in ota_sq can hide
     - medium
     - the ota bench prints each variant's figures under the row's name and the worst with its
       variant named; planted fault 1 halves ota_sq's Miller capacitor
     - ota rows at every corner; fault miller_half (ota_sq's margin falls to 38 to 51 deg)
   * - R20
     - a comparator path lagging the MDAC by 7 ns passes every DC threshold bench
     - high
     - each stage-1 threshold is bisected again on both slopes of a 4.9 MHz sine
     - aperture_skew, a row of the project's own at every corner (0.23 ns at tt, worst
       0.249 ns at ff_hot with comp and cap_s1 extracted and the replica at 0.77 pF)
   * - R21
     - once cap_s1 is drawn every bench simulates its extraction, so a fault planted in the
       schematic alone no longer moves sndr
     - high
     - fault 2 patches the schematic and the layout script together; each drawn cell's own
       configuration runs lvs, which guards what the models configuration simulates
     - fault cf_short (build make netlists layout, fails spec:sndr); the lvs items of
       signoff/comp.toml and signoff/cap_s1.toml
   * - R22
     - the sign-off CPU budget is spent before any extraction, and all fifteen comparators of
       every whole-converter run become extracted
     - high
     - the time of each run is cut by its step control (maximum step, print step, charge
       tolerance), each change shown to move its figure at tt by under a tenth of its margin;
       the drawn ota_s1 and sw_s1 are simulated from the project's own extraction (make pex:
       Magic's flat extraction with every coupling capacitance, its parallel fingers merged by
       siacor.pex, 338 to 43 devices in ota_s1 and 146 to 62 in sw_s1), which the sign-off
       matches against the schematic by lvs and checks for its capacitance
     - doc/cpu_time.rst; CI's wall time; tests/test_pex.py (fingers facing both ways, series
       and other lengths kept apart, a shorted dummy dropped, port order, missing and garbled
       input); ota_s1_loop_phase_margin and sw_s1_sampling_tau gave the same figures on both
       extractions
   * - R23
     - a Cs/Cf of 0.995 passes a 0.5 % ratio row but spends the whole gain-error limit
     - medium
     - gain-error budget written out; cap_s1's own row holds Cs/Cf within 0.1 %
     - cap_s1_ratio_error in signoff/cap_s1.toml (-0.013 % and -0.007 % at tt); stage1_gain_error
       on the extracted array
   * - R24
     - summing nodes routed back across the array couple to the outputs and feeders
     - medium
     - sw_s1 as a strip under the array, short summing-node stubs, coupling rules read from the
       extracted stage
     - the summing-node rows of signoff/siacor.toml (bench sumnode, siacor/sumnode.py on the
       core's flat extraction). In the drawn core the summing nodes run in their own channel
       tracks beside a grounded shield track, with no clock crossing them. The wiring gain
       error is 0.0419 % against 0.04 %, and 0.0404 % of it is already in the leaves (the
       array's top plates couple 0.55 fF more to the other side's Cf bottom plate than to its
       Cs one); pending with its figure
   * - R25
     - sw_s1's DC on-resistance row cannot see a layout fault under capacitance-only extraction
     - low
     - sw_s1's row is the sampling time constant into cap_s1's load from a step at ss_cold
     - sw_s1_sampling_tau in signoff/sw_s1.toml on the extraction (0.625 ns at ss_cold, limit
       1 ns)
   * - R26
     - a flat 0.2 fF coupling rule fails the correct array and misses a feeder's coupling
       hidden in a pair of nets that the array already couples
     - medium
     - one signed wiring gain error from the charge balance of both summing nodes over every
       parasitic capacitance, with the feedback factor, the SUMP and SUMN ground balance and the
       input couplings beside it
     - siacor/sumnode.py on the core's flat extraction, rows summing_wiring_gain_error,
       summing_feedback_factor, summing_vss_balance and summing_input_coupling;
       tests/test_sumnode.py (a coupling of known gain effect on each side, equal and unequal
       cross couplings, the ground balance in both orders, missing and garbled netlists)
   * - R27
     - cap_s1 has no substrate tap, so its plates couple to an untied substrate node
     - low
     - every drawn leaf ties the substrate under it to VSS with taps; cap_s1 has a tap ring
       outside its dummy ring, strapped to the dummies' VSS bridge
     - the extractions of comp, cap_s1, ota_s1 and sw_s1 hold no untied substrate node, and
       the core's row untied_substrate counts none in its flat extraction (the core adds a tap
       ring under its VSS ring)
   * - R28
     - the comparator bench stands in for ota_s1 with resistors and never sees the core's wiring
     - medium
     - the comparator bench instantiates stage1 once the core is drawn; a figure past 45 mV is
       answered by sizing, never by a redraw
     - comparator_high_threshold and comparator_low_threshold: the comparator bench
       instantiates stage1, which the sign-off simulates as the core's flat extraction with its
       OTA, and loads the outputs with stage 2's sampling capacitance
   * - R29
     - an .ic on a node that the extraction renamed is ignored without a word
     - medium
     - every bench reads back at time zero each node that it sets by .ic and fails on a missing
       one; ota_s1 labels cmc in its top cell
     - the stage1, settling, aperture, ota, ramp, power and stage1_gain benches and the
       model's decks on the core's flat extraction, where the OTA's node is xs1.xota_cmc (the
       model names it by what its netlist holds; the sign-off rewrites the benches' names);
       tests/test_pex.py renames a hierarchical name and refuses a rename that joins two nets
   * - R30
     - per-coupling limits add up to twice the wiring budget, and the total passes the core's
       row while the specification's limit fails
     - medium
     - the wiring figure is summed (R26) and the core's own row holds its residue gain within
       0.20 % of 2 without mismatch
     - stage1_residue_gain_error in signoff/stage1.toml on the core's flat extraction
       (+0.006, +0.020 and -0.016 % at tt, ss_cold and ff_hot); the summed wiring figure of R26
   * - R31
     - RST_N released through one flop: a release within the flop's aperture of a CLK rising
       edge leaves it metastable while it drives the asynchronous clear of every other flop
     - medium
     - two synchroniser flops, both cleared by RST_N; only the second releases the other flops
     - logic_bench: the release_phases case releases RST_N at eight phases of CLK, four within
       2 ns of a rising edge, and checks the zeros and every code after each; logic_reset still
       fails on any unknown DOUT bit
   * - R32
     - OTA phase margin judged on MIM stand-ins carrying under half the next stage's load; on the
       real stage, 51 to 55 deg at ff_hot
     - high
     - benches load each OTA with its next stage; nulling resistors and Miller capacitors resized
     - ota_phase_margin and ota_s1_loop_phase_margin at every corner; make crossings
   * - R33
     - the whole-converter operating point at ss_cold takes half the sign-off's 30-minute run
       limit (three passes of gmin and source stepping), and the ramp rows fail on a time-out
     - medium
     - the ramp deck skips the plain Newton solve (3 minutes); the ramp bench is allowed 45
       minutes
     - ramp_corners, test_frames and ramp_decision_errors at ss_cold (26.5 minutes in the CI run
       of 8508960)
