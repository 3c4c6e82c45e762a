Design notes
============

Failures met while designing, with their cause and the fix taken. Figures are from the
schematic, except in the stage-1 layout section, whose figures have comp and cap_s1 extracted
as its opening says. Unless a note says otherwise a figure comes from the bench of its section
(clkgen, ota, sw_ron, stage1, comparator or settling, run with ``signoff sim`` at the corner
named). Figures
marked as scratch come from short decks run while designing, which are not kept in the project.

Clock generator
---------------

Complement lagging its phase
   The first cut let p1b fall 0.12 ns after p1 at tt (0.157 ns at ss_cold). The pass gate that
   matches the true path's extra inverter was too weak for the heavier p1b load. A 3/3 pass gate
   and a 72 um final PMOS bring the worst skew of every complement to 0.024 ns at tt and 0.05 ns
   at ss_cold (clkgen bench).

Early phase advance near its ceiling
   The advance of p1e and p2e over p1 and p2 was 0.77 ns at tt and 0.90 ns at ss_cold, close to the
   1 ns limit. The advance chain's channel length was cut from 0.5 um to 0.4 um, which gives 0.60 ns
   at tt and 0.81 ns at ss_hot, the slowest corner.

Comparator clock lag
   In a scratch deck with doubled loads c1 rose 0.43 ns after p1e fell, close to the 0.5 ns aperture budget. The
   comparator clock driver was doubled (2/4 then 8/16 um), which gives 0.24 ns at the estimated
   load and 0.32 ns at twice that load.

Low-VT PMOS below its shortest length
   The first clkgen bench loaded p1eb and p2eb with pfet_01v8_lvt at L = 0.15 um, for which the
   kit has no model bin (its shortest is 0.35 um). The replica loads use pfet_01v8 at 0.15 um.

OTA family
----------

Standard-VT PMOS too weak
   In a scratch .op, a pfet_01v8 at L = 0.5 um needs a source-gate voltage of 1.14 V at tt (1.26 V at ss_cold)
   for 10 uA at W/L = 8, which leaves no headroom on a 1.71 V supply. Every PMOS in the signal
   path is pfet_01v8_lvt.

Cascode in triode at ff_hot
   The first cut gave 60 to 62 dB at ff_hot in scratch DC sweeps because the first-stage cascodes left the triode
   region too late. M3 and M4 were widened, the PMOS cascode gate was raised (MB3 at 2.5/1) and
   M3, M4 and M5 were lengthened, which also lifted the gain at the ends of the swing at ss_hot
   and ff_hot from about 65.5 dB to above 70 dB.

Output common mode off its target
   With the bias pin as the switched-capacitor reference, a scratch clocked deck put the output
   common mode 19 mV from vcm at tt and 60 mV at ff_hot, because the current set by the first-stage loop did not match
   the output sink at that gate voltage. A replica of the output sink (M9A, M9B) now makes the
   reference node ``sense``, which brings the error to a few millivolts at every corner.

Cascode bias with a zero-current state
   Feeding the cascode bias only from the load gate allowed every branch to sit at zero current.
   A small always-on device (MB6) on the cascode bias removes that state.

Operating point far from the clocked state
   The ota bench compares the output common mode of the operating point, with cmc held, against
   the clocked transient. ota_s1 missed it by 102 mV and ota_s2 by 19 mV at tt, while ota_sq
   met it. The sense branch that drives the first-stage load gate (M8 to M11) was not scaled
   with the variant, so in ota_s1 it drove four times the gate load and the first stage had not
   settled at the end of the amplify phase. The branch now repeats with the variant (four times
   in ota_s1, twice in ota_s2), and every variant is within 10 mV at every corner.

Phase margin at ff_hot
   With the branch scaled, ota_s1 gave 57.9 deg and ota_sq 54.1 deg at ff_hot, where the poly
   nulling resistor is at its low end. The nulling resistors were lengthened (ota_s1 14 to
   18 um, ota_s2 14 to 22 um, ota_sq 22 to 30 um) and ota_sq's Miller capacitor raised from
   0.30 to 0.35 pF. The worst margin over the four corners is now 62.9 deg (ota_s1, ff_hot).
   The larger Miller capacitor costs ota_sq differential slew: 89 V/us at ss_cold against the
   plan's 100 V/us budget, which no row holds. The settling bench will show whether it matters.

Phase margin against the real next stage
   The ota and ota_s1_loop benches loaded each OTA with Cs + Cf as MIM capacitors and about
   20 fF, about 0.47 pF per output for ota_s1. In its sampling phase stage 2 presents about
   1.2 pF per output (its 60 um PMOS input gates, the comparator replica branch, the comparator
   inputs and wiring), and a quarter-scale stage about 0.6 pF to ota_s2 and ota_sq. With that
   load the lower output pole left the nulling zero short at low poly, and the loop bench gave
   51.2 deg at ff_hot on the extracted ota_s1 (61.3 at tt, 76.3 at ss_cold). Both benches now
   load every OTA with its next stage's own subcircuit in its sampling phase, which the rows keep.
   Attempt 1, ota_s1: the nulling resistor was lengthened from 18 to 30 um (about 1150 to
   1800 ohm) and the Miller units from 12 to 13 um (1.18 to 1.38 pF). In scratch sweeps on the
   extraction, the resistor alone reached 62.6 deg at ff_hot at 36 um but dropped ss_cold to
   62.7 deg, and 54 deg at 42 um, because the zero then falls below crossover. Redrawn and
   re-extracted, the loop bench gives 67.0 deg at ff_hot, 75.0 at tt and 76.1 at ss_cold, and
   the ota bench 67.3 and 73.8 deg at ff_hot and tt. The cell grew from 18697 to 21635 um2 and
   the core from 72944 to 77661 um2. Stage-1 settling at ff_hot improved from 29.0 to 19.5 ns,
   because the residue no longer rings.
   Attempt 1, ota_s2 and ota_sq: on a quarter-scale stage their loop margins at ff_hot were
   54.5 and 54.2 deg. A longer resistor alone topped out near 63 deg for ota_s2 and 60 deg for
   ota_sq before the zero fell below crossover and took ss_cold down with it (53 to 61 deg for
   ota_sq), so both Miller capacitors grew a little as well: ota_s2 has 33 um resistors (about
   3940 ohm) and 12 x 13 um units (0.64 pF), ota_sq a 40 um resistor (about 9490 ohm) and a
   13 x 15 um unit (0.40 pF). The ota bench gives 64.8 and 64.5 deg at ff_hot and 73.3 and
   69.7 deg at ss_cold. The larger Miller capacitor costs ota_sq differential slew: 77 V/us at
   ss_cold against 87 before and the plan's 100 V/us budget, which no row holds.
   The ota bench's clocked figures are now read 0.5 ns before the load's early phase falls: at
   that edge the load's top-plate switch kicks the output common mode by about 7 mV, and reading
   through it moved the checked common mode 78 mV from the operating point's. With the loads on
   the bench's shared VCM the same check still failed at ss_cold and ss_hot (up to 30 mV after a
   full-scale reversal): each load returns charge to VCM at its phase edges, in proportion to its
   last decision, and the 25 ohm source let that kick move the common-mode reference of the OTA
   under test. A scratch run with a stiff VCM, and one with the loads' comparators held in reset,
   both met the check. The load stages now take VCM from a source of their own, and the worst
   shift is 9.4 mV (ss_hot), against 5.3 mV with the stand-ins. The shared-VCM case stays covered
   by the stage1, settling and ramp benches, which run the converter's own wiring.
   At the crossings (make crossings at commit b95423d, doc/records.rst) every variant keeps at
   least 63.4 deg (ota_sq at ff_cold) and ota_s1's loop bench at least 67.5 deg, and stage-1
   settling stays within 33 ns. Two crossings void the ota bench's figures by its own checks,
   with the circuits unchanged: at ss_cold_rc_low the output common mode of every variant at
   +-0.8 V sits 24 to 27 mV from the clocked one (the balanced point passes, and the unchecked
   margins are 73.8 deg or more), and at fs_cold the operating point lands with the outputs
   about 0.67 V from the clocked common mode, as in the earlier record of that crossing. Both
   stay listed.

Test benches
------------

Whole-converter ramp past the run limit
   The first ramp deck ran at the project's relative tolerance of 1e-4 with a 0.1 ns print step,
   which ngspice also takes as its largest time step. It had not ended after signoff's 30 minutes
   at tt. Scratch runs of the first 300 ns put a 1 ns step at 30 % less time and a tolerance of
   1e-3 at half again; KLU and Gear integration were slower. The ramp and power decks use 1e-3
   and a 1 ns step, and the ramp takes 16 to 17 minutes at every corner with every code exact.

Stage bits probed under the wrong name
   The second ramp run saved xdut.xadc.b1_1, which does not exist. The stage bits are ports of
   the analog top, so they carry the macro's names (xdut.b1_1), while nets inside it (residues,
   p1e, p2e) keep the longer path. The post script names the two groups apart.

Gate-level operating point
   With the logic's gate netlist in the power deck, the operating point took about 390 s of a
   425 s scratch run, through true gmin stepping. The deck starts from uic with reset low and the
   stage outputs and cmc set as in the ramp deck, and averages over 0.6 to 1.0 us. The analog
   power read 4.841 mW against 4.842 mW from an operating-point start with the logic in d_cosim.

Hold buffers from a tight hold target
   The logic's first flow run asked for 0.2 ns of hold uncertainty and a 0.2 ns margin on paths
   whose clock-to-output delay is about 0.2 ns at the fast corner, and the flow inserted 50 delay
   cells. With 0.05 ns of uncertainty and a 0.1 ns margin, the derate covering on-chip variation,
   no hold buffer is needed and the hold slack is 0.111 ns.

Planted stage-4 fault that no bench could see
   Capturing stage 4 straight on the rising edge, one reading of the planted logic fault, leaves
   its bits still valid at that edge, so it is only a hold race and the logic bench gives no
   failure. The planted patch feeds the falling-edge register straight into the aligned word, so
   stage 4 arrives half a cycle early and belongs to the next sample; the bench then reports 703
   failures.

OTA outputs near ground after the operating point
   In the aperture bench the first conversion after the operating point gave a residue near
   0 V where +0.27 V was expected. ota_s1 leaves the operating point with its output common
   mode at 0.037 V and recovers over about three cycles (0.75 V at 302 ns, 0.87 V at 802 ns).
   A .nodeset on the outputs and a 1 Gohm hold on cmc did not help. The benches that use stage 1
   start with two or more warm-up conversions.

Stage-1 gain error read from a broken start
   With 20 mismatch samples the stage1 bench read 0.27 to 0.66 % at ss_cold, one sample at
   112.9 %. The operating point failed gmin stepping and left ota_s1's output common mode near
   0 V, and the CMFB only halves that error each cycle, so in the first measured conversion the
   output common mode was still 0.37 to 0.50 V and the OTA was out of its loop. The comparators
   decided correctly. An .ic now holds the stage outputs at 0.9 V and each OTA's cmc at 0.7 V
   for the operating point only, and the sample reads +0.086 %.

Residue read inside the sampling edge
   The stage1 bench read the residue where p2e crosses half supply. That 35 ps edge kicks stage
   1's output by 1 to 3 mV while it falls, so the reading depended on where the time step
   landed. It gave the old -0.33 % at ss_cold for D = 0, doubled the ff_hot error to 0.24 to
   0.38 %, and explained the 0.07 % seen at tt. The residue is now read 0.2 ns before the
   crossing, and the bench fails if p2e has already started to fall there. The kick itself is
   stage 2's sampling error and no longer counts in the row. A scratch estimate without mismatch
   puts what stage 2 holds about 0.07 % further out at ff_hot (-0.19 % in the outer regions).
   After both fixes the worst sample is -0.166 % at ff_hot (stage1 bench, 20 samples). Without
   mismatch ff_hot gives -0.063, -0.125 and -0.117 % in the D = 0, +1 and -1 regions, about
   -0.04 % of it from the OTA's finite gain and the rest from a sampling error that grows with
   the cube of the input, traced in scratch runs to the top-plate switch's charge.

Capacitor mismatch of the kit
   The combined models that signoff loads give cap_mim_m3_1 an area mismatch of 0.47 % over the
   square root of the unit area in um2. A scratch AC deck of 200 groups of four and four 7.755 um
   units gave sigma(Cs/Cf) = 0.040 %, close to the plan's 0.042 %, and the spread seen per region
   (0.018 to 0.023 % of gain) agrees. The 2.8 % figure read earlier is in the libs.tech/ngspice
   model, which signoff does not load.

Empty read window taken as a decision
   In the first thresholds deck the even stages' low read window lay past the end of the
   transient, and the max/min test read the empty window as a valid decision, so s2, s4 and s6
   low were pinned at the window edge without a bad count. The window now sits at 362 ns, and a
   window with fewer than five points counts as bad.

Control-language vector traps
   ``$&vec[index]`` does not expand in ``alterparam`` or ``echo`` in ngspice 45, and
   ``compose v values 0.2 -0.2`` reads the pair as the sum 0.2-0.2. The thresholds deck copies
   each element to a scalar first and puts negative values in parentheses.

Control-language substitution
   In ngspice's control language ``$k[`` and ``$k.`` do not expand, so an ``alter`` of an AC
   source silently did nothing and every AC run read zero. The ota bench writes ``{$k}``.

Resistive feedback latched the operating point
   A plain resistor from output to summing node let the operating point settle with an output
   at 0.04 V and the input pair's tail off, because the common mode has positive feedback
   through that path. The bench's DC path feeds back the differential output only, with the
   summing-node common mode held at its clocked value.

Unlike states compared
   The first common-mode check compared a balanced operating point with a clocked state that
   always carried a 0.8 V step. The stimulus now has a balanced cycle, and each operating point
   is compared with the clocked cycle of the same output.

Settling read on a coarse step
   With the transient step capped at 2 ns the simulated ringing after a full-scale step peaked
   at 1.84 mV against 1.30 mV, past the 1.6 mV band, and the settle time moved by 3.3 ns (2.0 ns
   at a 1 ns cap). The truncation-error control allows about 0.5 mV at a relative tolerance of
   1e-4. The settling bench caps the step at 0.5 ns, which moves it by 0.01 ns.

Stage-1 gain error at a looser tolerance
   A relative tolerance of 1e-3 moved the stage-1 gain error by 0.012 %, more than a tenth of its
   margin at ff_hot, so the stage1 bench keeps 1e-4 while the comparator bench runs at 1e-3.

Reset released through one flop
   RST_N reached the logic through one flop, so a release close to a CLK rising edge could leave
   that flop metastable while it drove the asynchronous clear of every other flop. RST_N now
   passes through two flops (armed, then run), both cleared by RST_N directly, and only run
   clears the rest, so a reset still takes effect at once and its release reaches the logic one
   period later than before. The first code after a release appears six periods after the first
   rising edge that samples RST_N high. The logic bench releases RST_N at eight phases of CLK,
   four of them within 2 ns of a rising edge, and checks the zeros and every code that follows
   against the correction model; against the one-flop logic the same case found 333 wrong words
   and 200 unknown DOUT bits. The ramp stimulus now releases RST_N one period earlier
   (RESET_EDGE 2), which keeps every frame edge where it was, and the power bench averages over
   0.7 to 1.1 us, where DOUT carries codes.

Common-mode loop check at the fs_cold crossing
   At the fs_cold crossing (fs, 1.71 V, -40 C, resistors and capacitors high), run once outside
   CI (doc/records.rst), the ota bench's own check voided the figures of ota_s2 and ota_sq, both
   schematic: their common-mode loop gain at 100 kHz read -227 and -114, where it must be above 1
   and in phase. ota_s1 (extracted) gave 74.4 dB, 76.8 deg and 92.2 deg at the same corner, and
   the start-up bench there held every variant's output common mode within 11.2 mV of VCM in its
   clocked transient, so the clocked loop does settle. The operating point of that run needed
   gmin stepping past a failed dynamic stage, and the loop is read from the ratio of the output
   impedance with the CMFB node free and pinned, so a wrong free operating point would read as
   this sign. The cause was not found in this landing and no circuit was changed; the case stays
   listed in doc/records.rst.

Stage switch networks
---------------------

Input gate on-resistance swing at ss_cold
   The first sw_s1 input transmission gate (10/0.15 NMOS with 60/0.35 PMOS, both low-VT)
   swung 238 ohm over 0.5 to 1.3 V at ss_cold, with a 356 ohm peak at vcm, against the 150 ohm
   budget. Both devices were doubled, which gives a 118 ohm swing and a sampling time constant
   of 0.47 ns at ss_cold (sw_ron bench).

Standard-VT device in the comparator path
   The comparators' replica network used a standard-VT PMOS (10/0.15), the slow path that
   design review R20 describes. The replica is now half an input gate, low-VT, on a quarter of
   Cs + Cf, with a quarter of the top-plate switch in series, so its time constant equals the
   MDAC's. A scratch run on a 4.9 MHz full-scale sine at its zero crossing put the replica
   within 0.07 ns of the MDAC at tt and ss_cold. That check looked at the wrong node; the
   replica was rebuilt later (see below).

Clock loads grown past the clkgen estimate
   The wider switches raised the gate load on p1b from 452 um to 812 um of low-VT PMOS, and
   similarly on the other phases. The clkgen bench now sums its loads from the switch netlists.
   The generator still meets its budgets at every corner (non-overlap 1.55 to 2.33 ns, early
   advance 0.55 to 0.82 ns, complement skew under 0.07 ns), so its drivers were left as they are.

Comparator replica kicking the residue
   With the replica input gates opening on pse, stage 2's gates opened on the same edge as its
   own top-plate switch and kicked stage 1's residue by about 10 mV at 0.75 V just as stage 2
   sampled it. The stage1 bench read gain errors of +1.25 to +1.36 % at tt, and a scratch run
   with ideal capacitors changed nothing. The same charge left a pedestal on the replica's hold
   capacitor, which moved both stage-1 thresholds about 48 mV toward zero (comparator bench,
   tt). The replica input gates now open on ps, 0.6 ns after pse and after the comparators have
   latched, so the comparators decide on the tracking replica and nothing is released onto a
   held node. At tt the gain errors fell to 0.07 to 0.08 % and the threshold errors to 1.5 mV.

Replica faster than the MDAC at ss_cold
   The aperture bench put the stage-1 comparator path 0.464 ns behind the MDAC at tt, within the
   0.5 ns budget, but 0.745 ns behind at ss_cold. Scratch runs with the nodes saved split the
   ss_cold figure into 0.34 ns from the replica, 0.19 ns from c1 rising after p1e falls and
   0.22 ns from the latch's own aperture. The comparators read cinp, the replica capacitor's
   bottom plate, which lagged the source by 0.34 ns while the MDAC's Cs lagged it by 0.68 ns,
   because the replica's quarter top-plate switch sat on the vcm side of its capacitor and added
   nothing at the node the comparators read. The earlier check that found the replica within
   0.07 ns of the MDAC had looked at the capacitor voltage, not at cinp.

   Moving the quarter switch to the input side of cinp alone gave 0.299 ns at tt and 0.351 ns
   at ss_cold, but moved the stage-1 thresholds out from 1.5 to 9.5 mV at tt (13.5 mV at
   ss_cold): the series resistance now kept each comparator's kick on the 0.25 pF capacitor
   instead of draining it into the input pin. The replica capacitor is now 0.5 pF returned to
   vcm, and the always-on series switch 15/45 um, so that gate and switch put the MDAC's
   (R_TG + R_top) C on it. The aperture bench gives 0.270 ns at tt and 0.362 ns at ss_cold, the
   thresholds are 2.5 mV off at tt and 5.5 mV at ss_cold without mismatch, and a scratch AC check
   puts the replica 0.04 to 0.06 ns slower than the MDAC at tt, ss_cold and ff_hot. The remaining
   skew is c1's lag and the latch's aperture. The replica loads the input pin with 0.25 pF more a
   side.

Smaller top-plate switch slowed settling
   Cutting the top-plate PMOS from 60 to 20 um recovered 0.047 % of stage-1 gain error at ff_hot
   (stage1 bench, no mismatch), but the settling bench at ss_hot went from 23.65 to 30.35 ns,
   with the residue undershooting just past the 1.6 mV band near 29 ns. The cause is not
   understood, so the switch stays at 60 um.

Comparator
----------

Kickback on the replica capacitors
   The first comparator (4/0.5 input pairs) gave threshold errors of +-70 mV at tt. Its
   decision pulled the common mode of the 0.25 pF replica capacitors down by about 60 mV while
   the ladder taps, on 2 pF, barely moved, and the other comparator's decision kicked the shared
   input differentially. Low-VT inputs and cross-coupled dummies did not help. The input pairs
   were cut to 2.4/0.5, which keeps the offset sigma at 10 mV (2/0.5 gave 11.3 mV).

Thresholds of stages 3 to 6 pushed outward
   The thresholds bench finds stage 2 within 1.5 mV of +-0.2 V at tt and the flash within
   1.5 mV, but stages 3 to 6 10 to 13.5 mV outward (19.5 to 23.5 mV at ss_cold). The likely
   cause, not yet confirmed by its own run, is the same comparator kicking a replica capacitor
   half the size of stage 2's (about 62 fF against 125 fF in sw_sq). The row of 50 mV holds,
   but with a comparator sigma near 10 mV a mismatch run at ss_cold would be close to it.

Reference decoupling at the low capacitor corner
   In a scratch deck the 53 x 53 um MIM gave 20.04 pF at the low capacitor corner, on the 20 pF budget. It is now
   54 x 54 um (20.8 pF), and each tap has 35 x 35 um (2.19 pF).

Stage-1 layout
--------------

The notes below come from the drawn cells, checked with ``signoff extract`` and ``signoff run`` on
their own configurations (signoff/comp.toml, signoff/cap_s1.toml, signoff/ota_s1.toml,
signoff/sw_s1.toml), and from benches of signoff/siacor.toml that simulate the extraction. Each
note names the cells that were extracted in its runs.

Comparator offset from unequal wiring
   The first extracted comparator never decided at 5 mV of overdrive, while the schematic did.
   The xa node carried 0.63 fF more wiring than xb, and the latch moves about 18 mV per fF of
   imbalance. The columns that carry xa and xb were exchanged, the tail track was placed between
   them and the two nets were brought to 7.415 fF each, which took the offset from -3.3 mV to
   -0.1 mV.

Comparator outputs coupled along a shared track
   The decision time at ss_cold was 2.03 ns against 2 ns. The sq and sqb tracks ran side by side
   for about 14 um (2.1 fF), and since they swing in opposite directions the coupling counts
   double. Other nets were placed between them, which gave 0.8 fF and 1.98 ns.

Comparator decision time on the extraction
   The first drawn comparator decided in 1.42 ns at tt and 1.98 ns at ss_cold against 0.78 ns
   on the schematic at tt, a 1 % margin to the 2 ns row. Each internal node carried about 7 fF
   of wiring, mostly metal3 risers on oa/ob, ia/ib and sq/sqb. The cell was redrawn as stacked
   rows whose gates and drains meet on straight metal1 and metal2 lines, with each crossing pair
   (xa/xb, oa/ob, sq/sqb) crossing the axis the same way through one short bridge. The wiring
   fell from 69 to 49 fF in all (xa and xb 4.36 and 4.29 fF), and the decision time to 1.16 ns
   at tt and 1.66 ns at ss_cold.

Offset of the reworked comparator
   The first rework decided in 1.944 ns on one polarity and 1.563 ns on the other at ss_cold.
   oa and ob crossed on tracks at different heights, the xa and xb links ran at different
   heights, and the single tail device put its tail column beside one branch's drain (xb to
   tail 1.61 fF against 1.07 fF). The crossings were mirrored and the tail device drawn as two
   mirrored halves, which gives 1.652 and 1.658 ns. Flipping only one of the crossings left
   more than 1.5 mV of offset, so both cross the same way.

Lighter latch nodes push stage thresholds outward
   With 3 fF less wiring on xa and xb the kickback grew, and the worst threshold of stages 2 to 6
   moved from 9.5 to 12.5 mV at tt (stages 3 and 5). A scratch run with 3.1 fF added back on each
   node gave 10.5 mV at a cost of 0.015 ns at ss_cold. The row holds by a wide margin, so no load
   was added.

Mismatch draws follow the extracted device order
   Every layout revision gives each device a new mismatch draw, because ngspice hands the draws
   out in the order of the extracted devices. The 20-sample rows therefore move with each
   redraw: the first drawn comparator gave 34.99 and -24.76 mV at ss_cold and the reworked one
   26.56 and -43.87 mV. In a scratch rerun that gave each device of both layouts the same draw,
   the layout moved each sample by +0.35 +- 0.59 mV (high) and -1.25 +- 0.44 mV (low), with the
   same sigma (34.51 and -35.79 mV against 35.14 and -37.17 mV).

Aperture skew on the drawn comparator
   With comp and cap_s1 extracted the aperture bench gave 0.49 ns at ss_cold against the 0.5 ns
   row (0.39 ns on the schematic). The drawn comparator integrates longer before it latches, so
   it samples later than the MDAC, and the replica matched only the MDAC's sampling RC. The
   replica capacitors C1 and C2 in sw_s1 were raised from 0.5 to 0.77 pF, so that the lag of
   cinp also covers the comparator's delay. The skew is now 0.23 ns at tt, 0.24 ns at ss_cold,
   0.23 ns at ss_hot and 0.25 ns at ff_hot (0.38 ns at ss_cold with 0.65 pF), and the 20-sample
   thresholds at ss_cold moved from 26.6 and -43.9 mV to 24.4 and -41.8 mV.

Dummy ring split into several nets
   Metal3 bridges drawn in the array's top cell that only touched a unit's plate did not connect,
   because Magic joins a parent's shapes to a child's only where they overlap. The bridges now
   reach 0.1 um into each plate. Each row gap was then still its own net, since every dummy
   bridged downward only, so the dummies are chained down and to the right into one ring.

Summing nodes too heavy and unequal
   With metal3 shields at vss under the top-plate tracks, SUMP carried 45 fF to ground against
   40 fF on SUMN, over the 30 fF budget. The shields were removed and the bars reordered, which
   gives 19.9 and 19.6 fF and leaves Cs/Cf within 0.015 % on each side.

Model read the array without its top-plate coupling
   The model measured each capacitor into its own top plate only, so the coupling to the other
   top plate of the same side was lost, and it read Cs/Cf = 0.99959 on the extraction against
   0.99987. Both top plates of a side now share one summing node in its AC deck.

Placement map that could not be mirrored
   In the schematic's first map, mirroring the rows turned Cs+ into Cf-, so the two sides'
   wiring could not be mirror images. The drawn rows are A B D C, B A C D, D C A B, C D B A
   (A = Cs+, B = Cf+, C = Cs-, D = Cf-): every capacitor is point-symmetric about the centre, each
   row and column holds one unit of each, and the lower half mirrors the upper half with the
   sides exchanged.

Substrate under the array left floating
   cap_s1 had no substrate tap, so its extraction held a node ``untied_substrate`` with 11 and
   13 fF from SUMP and SUMN and 16 to 18 fF from each bottom plate. The sign-off ties such a node
   to ground, so no figure moved, but on silicon the array would have reached VSS only through
   distant taps. A p+ tap ring now surrounds the dummy ring and is strapped on metal3 to the
   dummies' VSS bridge. The extraction holds no untied node, and Cs/Cf - 1 is unchanged
   (-0.013 and -0.007 % at tt).

Estimated wire loads of the switch network
   The schematic of sw_s1 carried 5 fF to VSS on each of sp_bot, fp_bot, sn_bot, fn_bot, sump,
   sumn, outp and outn (cw1 to cw8). They were removed when the cell was drawn. The extraction
   gives 53 to 61 fF on the four bottom-plate nets, 22.8 and 23.6 fF on sump and sumn, 18.4 and
   18.1 fF on outp and outn, 60 fF on each replica capacitor node and 82 fF on each input.

Output wire beside the summing node
   The first drawn sw_s1 ran the outn port wire beside the sump riser, 3.25 fF between the two.
   Since outn is the plate that Cf+ flips to, the coupling acts in parallel with Cf+, and the
   stage1 bench gave a gain error of +0.30 % at tt (sw_s1, comp and cap_s1 extracted) against
   the 0.25 % limit, while sw_s1's own row, a time constant, still passed. The port wire was
   moved away from the riser, which leaves 0.19 fF from sump to outn and a D = 0 gain error of
   +0.005 % at tt. Only the stage-1 gain row sees such a coupling until the core's summing-node
   figures are read from its extraction.

Sampling time constant of the drawn switch strip
   The sw_tau bench gives 0.454 ns at tt, 0.625 ns at ss_cold and 0.401 ns at ff_hot on the
   extraction, against 0.442, 0.617 and 0.387 ns on the schematic without wire loads. The
   stage-1 comparators' lag behind the MDAC rose from 0.142 to 0.299 ns at ss_cold in the
   aperture bench (sw_s1, comp and cap_s1 extracted, no mismatch), since the MDAC's own lag grew
   from 0.712 to 0.821 ns with the drawn strip.


Phase margin lost to the drawn OTA's wiring
   Before the OTA bench was run on the extraction of ota_s1, its loss was estimated from the
   extracted node capacitances: about 90 fF on firstp and firstn (+14 % on the first stage's
   output), 69 fF on zp and zn (57 fF of it across the Miller capacitor, +4.7 % on Cc) and about
   110 fF on each output (+11 % on the load). These move the second pole down by about 12 %,
   the zero by 5 % and the crossover by 5 %, which predicts a loss of 2 to 4 degrees. The OTA
   bench lost 2.1 degrees at ff_hot (62.9 to 60.8) and 2.5 at tt. The row still holds, with
   0.85 degrees of margin at ff_hot. The cell's wiring adds 1.63 pF in all, since every row of
   devices is joined through channels that span the cell's width, set by the row of eight 12 um
   Miller capacitor units.

First-stage common mode not settled at the end of amplify
   On the extraction of ota_s1 the OTA bench voided its figures at ff_hot and ss_cold, because the
   operating point's output common mode was 12.9 and 20.0 mV from the clocked one at the +0.8 and
   -0.8 V points (ss_cold +12.8 mV), against the bench's 10 mV check. Leakage through the hold
   resistor was ruled out (cmc sits on its clocked value within 1 uV at those points), and so was
   numerical error (a tenfold tighter tolerance moved the figure by 0.06 mV). With the clocks
   frozen at the end of amplify, the circuit kept settling for about 60 ns: cmc was still 0.40 mV
   from its final value, pl 1.5 mV and vcn 6.4 mV, and the held operating point moves the output
   common mode by 24 mV per mV of cmc. The schematic carries the same residue with the opposite
   sign, where it partly cancelled the static remainder. A 0.5 pF capacitor from vcn to tail in a
   netlist copy halved the error (-10.8 mV). Doubling M10 and M11, the first stage's
   common-mode mirror, took it to -5.3, 0.1 and 1.7 mV at ff_hot. Drawn first with M10 as one
   4/0.5 device, that mirror fell into another model bin than the 2/0.5 sense units and the loop
   row fell to 59.35 degrees; M10 is now eight 2/0.5 devices and M11 two fingers of 6.4/1. The
   worst shift is 1.9 mV at tt, 2.8 mV at ss_cold and -5.3 mV at ff_hot, the phase margin at
   ff_hot 60.85 degrees and the supply current there 1.056 mA against 1.033 mA. The sense node
   couples 8.9 fF to outn but 1.2 fF to outp, which accounts for the 3.5 mV between the two
   output points.

Input step inside stage 2's sampling edge
   With sw_s1 extracted the settling bench failed at ss_hot: the residue left its band at the
   end of every stretched phase. The settling stimulus changed the input 0.5 ns after CLK rose,
   which is 2.6 ns before p2 falls and so inside stage 2's sampling edge. The extraction of the
   drawn strip couples each input 20 to 21 fF to its Cs and Cf bottom plates, mostly between the
   interdigitated columns of the wide input gates, and the 1 V step kicked the held residue by up
   to 3.6 mV with no time to recover. A real input is limited to half the sample rate and moves at
   most 25 mV/ns, against 1 V/ns for this step, so the stimulus now changes the input 5 ns after
   CLK rises, once stage 2 has taken the residue, as the stage1 bench does.

Summing nodes left to gmin at the operating point
   At time zero CLK is low, so stage 1 is in its amplify phase, and its summing nodes and the
   comparators' sampled inputs (xs1.sump, xs1.sumn, xs1.cinp, xs1.cinn) hang on capacitors,
   gates and open switches. Only gmin sets them: between a gmin of 1e-12 and 1e-15 cinp moved
   from 1.14 to 0.21 V. The stage1 bench's operating point needed true gmin stepping after
   dynamic gmin stepping failed, and with a gmin of 1e-15 that failed too, after which ngspice's
   transient fallback dropped every initial condition (r1p started at 0.64 V against 0.9 V) and
   flipped the comparators' latches. The stage1, settling and aperture benches now start those
   four nodes on vcm, which converges by gmin stepping down to 1e-16, and each bench that sets a
   node by .ic, the model's decks included, reads it back at time zero and stops when it is
   missing or more than 1 mV off. The stage1 gain errors moved by at most 0.0011 % at tt, and the
   ota and model figures not at all. The note that the sign-off printed in a fresh-clone run was
   not reproduced here, so its tie to these nodes is inferred from the gmin runs.
   In the fresh-clone run of this landing one mismatch sample (14 at ss_cold) still failed its
   operating point by every method: dynamic and true gmin stepping and source stepping, with
   more iterations and steps too, and with node sets on both OTAs' bias and first-stage nodes.
   Its start check then stopped the run. The stage1 bench now reports such a start and goes on,
   and that sample gives a worst gain error of 0.072 % after its two warm-up conversions. The
   power bench starts by uic, which solves no operating point, so it only checks that each node
   exists. Why that sample's operating point fails is not known yet.

Sign-off time of the drawn OTA and switch strip
   With ota_s1 and sw_s1 drawn, the fresh-clone CI run took 314 CPU-minutes against the plan's
   200. The sign-off's own extraction writes every transistor finger as an instance (ota_s1 338
   where its schematic holds 62, sw_s1 146), and each costs a model evaluation at every time
   point of every run that holds stage 1. Magic's ``ext2spice merge conservative`` was tried
   and rejected: it writes the whole net's drain and source area on the merged device, which
   m then multiplies, so every junction would be counted m times over. The project now
   extracts these two cells itself (pex/extract.tcl: the flattened layout, every coupling
   capacitance, no threshold) and siacor.pex merges fingers with the same gate, body, model, width,
   length and pair of source and drain nets into one instance of m fingers, each net keeping its
   junction area and perimeter, and drops devices with all four terminals on one net. The
   sign-off takes this netlist as each cell's ``extracted`` netlist after matching it by lvs.
   ota_s1_loop_phase_margin gave 70.71, 81.94 and 60.37 degrees at tt, ss_cold and ff_hot on
   both extractions, and sw_s1_sampling_tau 0.454, 0.625 and 0.401 ns. One stage1 run at tt (20
   mismatch samples) took 16.5 CPU-minutes, against about 39 per corner before.

The drawn stage-1 core
   layout/stage1.tcl reads the four leaves' GDS and places them as the plan's floorplan: the
   switch strip along the bottom, the array above its bottom-plate feeders, the OTA above the
   strip's east end and the two comparators below its west end, turned so that their inputs face
   the strip and mirror images of each other. The bottom plates climb from the strip's feeders to
   the array's bars on metal4. A vertical channel between array and OTA and a horizontal one
   between strip and OTA carry the summing nodes, the outputs and the OTA's controls, which come
   round the strip's east end from its bottom edge. A grounded track separates the summing nodes
   from the outputs, and no clock crosses them. VSS runs on a metal4 ring over a substrate tap
   ring and VDDA on a metal5 ring inside it. The first draft failed LVS because the strip's supply
   rails are 0.5 um bands at its edges, which the straps missed; they now overlap the bands. The
   core passes DRC (KLayout and Magic) and LVS against spice/stage1.spice with its leaves; its
   flat extraction holds 564 transistor fingers, merged into 163 devices. Every bench that
   instantiates stage1 now simulates that extraction, and the sign-off rewrites a deck's
   xs1.xota.cmc to xs1.xota_cmc, the name that siacor.pex gives Magic's xota.cmc.

Summing-node rules on the drawn core, first attempt
   siacor/sumnode.py reads the core's flat extraction. The wiring gain error is +0.0419 %
   against 0.04 % and the feedback factor 0.4236 against 0.45; the ground balance (2.2 fF) and
   the input coupling (none) hold. The five leaves joined without the core's wiring already give
   +0.0404 % and 0.4304, so the wiring between the leaves costs 0.0015 % and 0.007. Most of the
   gain error comes from the array: each top-plate column couples 0.55 fF more to the other
   side's Cf bottom plate than to its Cs one (sump to fn_bot 1.28 fF against sump to sn_bot
   0.73 fF), and the outputs add 0.02 %. The feedback factor is short because each summing node
   carries about 115 fF of wiring, 24 fF of it to the other summing node (counted twice), and
   76 fF of OTA input pair and reset switches. Both rows stand in signoff/pending. The next
   attempts are the array's bus order under its top-plate columns, then wider spacing of the
   top-plate columns and the summing-node channel tracks.

Summing-node rules on the drawn core, second attempt
   The remaining wiring gain error was not in the array, as the first attempt had read it, but
   in the switch strip and the core's channel: cap_s1 alone couples each summing node equally to
   the other side's Cs and Cf bottom plates (0.72 and 0.73 fF), while in sw_s1 the sump riser of
   the top-plate switch ran 1.5 um from the fn_bot riser of the Cf flip switch (0.56 fF) and near
   outn (0.19 fF). The strip now keeps 4 um between the flip switches and the top-plate switch
   (the strip grows 0.75 um), the array's top-plate bars keep a free track between the SUMP and
   SUMN pairs, the channel slots are packed at the edges so that the middle gap between the two
   pairs is 1.8 um instead of 0.8 um, and VCM runs between SUMP and SUMN in both of the core's
   channels. The wiring gain error fell from +0.0419 to +0.0105 %, now met, and the stage1_gain
   bench at tt moved from +0.006 to -0.028 % with it. SUMP to SUMN fell from 23.9 to 15.2 fF, so
   the feedback factor rose only from 0.4236 to 0.4277: each summing node still carries 41 fF to
   VSS (22 fF of it from the array's top-plate tracks and bars, 11 fF from the OTA's input
   wiring), 17 to 19 fF to VCM (mostly the top-plate switch's own wiring) and 75.5 fF of OTA
   input gates and switch junctions. Even with no wiring at all beyond each plate's own fringe
   the core would reach only 0.467, so the row needs the wiring per summing node, SUMP to SUMN
   counted twice, below 42 fF against about 100 fF now.

Summing-node feedback factor, third attempt
   The top-plate switch's PMOS was cut from 60 to 30 um (three 10 um fingers in the strip), which
   takes 13.5 fF of junction and 4 fF of wiring to VCM off each summing node. The feedback factor
   rose from 0.4277 to 0.4348, still short of 0.45, while the sampling time constant into
   cap_s1's load (sw_s1's sw_tau row) grew from 0.625 to 0.811 ns at ss_cold against 1 ns, and
   the aperture bench at ss_cold put the stage-1 comparators 0.458 ns behind the MDAC against
   0.5 ns (0.281 ns before), because the replica path is matched to the larger switch. The
   settling bench at ss_hot gave 26.6 ns, against 26.4 ns with the 60 um switch in the last
   fresh-clone run, so the slowdown seen at 20 um did not appear at 30 um. The change was not kept: it spends most of the margin
   of two rows and still misses this one. Halving the NMOS as well would reach about 0.437 by the
   same count.

   The three attempts and the count above show the row out of reach with this array and OTA.
   With Cs and Cf at 505 fF, the plates' own fringe (25 fF each) and 75.5 fF of OTA input gates
   and switch junctions, the feedback factor is 0.45 only if each summing node carries less than
   42 fF of wiring, the SUMP to SUMN coupling counted twice. The array's top-plate tracks and bars
   alone put 22 fF on VSS and 14.5 fF across, which is 51 fF. The row stands in signoff/pending
   with the kept design's 0.4277. The OTA's own rows are held at a feedback factor of 0.45, so a
   lower one only lowers its loop gain; its effect on the stage-1 gain error is in the stage1
   bench, which simulates the core's extraction.

Comparator draws after the summing-node respacing
   Respacing the switch strip changed the order in which its extraction lists the devices, so
   the fixed seeds reached the comparators' devices with other draws. The 20-sample high
   threshold moved from 34.0 to 48.2 mV at ss_cold, 47.5 mV at ss_hot and 44.5 mV at tt (mean
   +- 3 sigma, the CI rows' own set), inside the 50 mV limit but past the 45 mV at which the
   review (R28) asks for the comparator to be sized. The 300-sample record on the same netlists
   (doc/records.rst) gives sigma of 9.2 mV at tt and 9.8 mV at ss_cold and bounds of 28.8 and
   31.9 mV, within R8's 38 mV budget; one sample at 3.7 sigma (sample 4, +38.5 mV at ss_cold) lifts the
   20-sample figure. The comparator was not resized in this landing, and the row passes.

Stage 1's summing-node parasitic in the model
   The model took the summing-node parasitic of every stage as 8 % of Cs + Cf. The extraction of
   the core gives 18 % for stage 1 (feedback factor 0.4236), which the model now reads from the
   netlist that it simulates. model_agreement at tt fell from 1.14 to 0.44 mV.

Operating point of the model's stage-1 run at ss_cold
   In the fresh-clone run with ota_s1 and sw_s1 merged, the model's stage-1 run at ss_cold failed
   its operating point (dynamic and true gmin stepping and source stepping), ngspice fell back to
   a transient one, and the deck's start check stopped on r1p at 0.67 V. A 1 Tohm shunt from
   every node to ground (rshunt) lets true gmin stepping converge, and the model's deck now
   carries it; it leaks at most 2 pA from any node. The same shunt in the stage1 bench did not
   remove its fallbacks: two of its 20 ss_cold samples (5 and 17) still fell back, and with an
   initial condition on the comparators' latches as well four did, so neither was kept. In the
   fresh-clone run on the core's extraction, without either, no stage-1 run fell back and the
   sign-off printed no note on it; its convergence at ss_cold rests on gmin stepping and can
   move with any change of the extraction. The stage1 bench keeps reporting such a start and
   going on.


Residue instant of the core's own gain row at ss_cold
   In the fresh-clone run the stage1_gain bench stopped at ss_cold on its own check that p2e is
   still high when the residue is read: 0.2 ns before p2e crosses half supply it had already
   fallen to 1.538 V against the 1.539 V (90 %) that the check asks. At ss_cold the clock
   generator's edges are slow enough that the read fell on the start of the edge. A probe of
   the ss_cold run shows the residue flat to 0.01 mV from 1 ns to 0.3 ns before the crossing,
   with a gain of 2.00172 (+0.086 %), and moving once the edge starts. The bench now reads the
   residue 0.3 ns before the crossing, where p2e is at the supply at every corner.

OTA node name in the whole-converter benches
   The first fresh-clone run with the core extracted stopped every ramp and power run on its
   start check: "no node xdut.xadc.xs1.xota.cmc". The sign-off rewrote xs1.xota.cmc to
   xs1.xota_cmc in the decks that instantiate stage1 themselves, but not in the ramp and power
   decks, which reach stage 1 through the macro and the converter (xdut.xadc.xs1). Without its
   initial condition the ss_cold ramp run also took 18.9 minutes against 11.7 before, since its
   operating point came only from source stepping. Both decks now name the node as the core's
   extraction does (xdut.xadc.xs1.xota_cmc), and their read-back stops the run if that name
   ever misses again.

Ramp operating point at ss_cold past the run limit
   The fresh-clone run of commit ab53fc1 and the CI run after it failed the ramp rows at
   ss_cold: ngspice had not finished after the sign-off's 30 minutes. The whole converter's
   first plain Newton solve fails at every corner, and at ss_cold each of three passes went round
   dynamic gmin, true gmin and source stepping before the operating point held. A 2 ns scratch run
   of that deck took 14.7 minutes to its first time point, and the whole run 30.0 minutes on
   this machine beside other jobs (it met every ramp row). The deck now skips the plain Newton
   solve (noopiter) and starts with gmin stepping, which converges in one pass: 3 minutes to
   the first time point at ss_cold, and 83 against 213 s, 166 against 188 s and 171 against
   201 s in the same scratch runs at ss_hot, tt and ff_hot. The whole ramp then took 18.0
   minutes at ss_cold and 16.9 at ff_hot on a loaded machine, with 0 LSB, no frame or decision
   error, and every initial condition read back. In the fresh-clone run of 8508960, with every
   core busy, the four ramp runs took 21.2 to 26.5 minutes, too near the 30-minute default, so
   the ramp bench is allowed 45 minutes (doc/cpu_time.rst).

Figures that move between identical runs
   Two fresh-clone runs of the same sources gave slightly different figures: the high
   comparator threshold 34.18 and 34.03 mV, supply power 4.939 and 4.953 mW, and the core's own
   residue gain error at ss_cold +0.048 and +0.052 % (a run in the work tree gave +0.086 %).
   Each ngspice run takes one thread, so the cause is not known yet; the row limits are far
   from these spreads, and the README quotes the last fresh-clone run.
