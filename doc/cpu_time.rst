Sign-off CPU time
=================

Every ngspice run takes one thread. The table gives each bench's time for one run at tt before
and after the cut of its step control, the runs that a whole ``signoff run
signoff/siacor.toml`` makes of it, planted faults included, and the CPU-minutes those runs took
in one whole run of this landing on 8 cores with comp and cap_s1 extracted (summed over the run
folders, each from its deck's writing to its last output). The times a run before and after the
cut are read from run folders of ``signoff sim`` on a shared machine: a time after is the time
before scaled by the ratio of a pair of runs of the old and the new deck started together on the
same netlists, because the machine's load moved single run times by up to a factor of two.

.. list-table::
   :header-rows: 1

   * - bench
     - minutes a run at tt, before
     - minutes a run at tt, after
     - runs in a whole sign-off
     - CPU-minutes in the whole run
   * - ota
     - 0.3
     - 0.3
     - 4, and 4 for fault miller_half
     - 2.4
   * - startup
     - 1.4
     - 1.0
     - 4
     - 3.8
   * - comparator
     - 1.4 to 1.6
     - 0.25 to 0.29
     - 80 (20 samples at four corners)
     - 21.5
   * - stage1
     - 0.9 to 1.2
     - 0.5 to 0.65
     - 80 (20 samples at four corners)
     - 48.0
   * - settling
     - 4.8
     - 3.3
     - 4
     - 10.4
   * - thresholds
     - 5.1
     - 4.5
     - 1
     - 4.4
   * - aperture
     - 5.1
     - 3.0
     - 4
     - 11.0
   * - ramp
     - 15.9 (17.1 at ss_hot)
     - 8.9
     - 4
     - 30.9
   * - power
     - 7.0
     - 3.8
     - 1
     - 3.6
   * - model
     - 2.4
     - 1.9
     - 4, and 4 for fault cf_short
     - 14.8
   * - logic
     - 0.05
     - 0.05
     - 1, and 1 for fault logic_stage4_delay
     - 0.1
   * - flow
     - 2 (on two cores)
     - 1.5 (on two cores)
     - 1
     - about 3

The whole run took about 155 CPU-minutes against the plan's 200, down from about 335, and 25
minutes of wall time on 8 cores; its longest single run was a ramp run of under 9 minutes. The
clkgen and sw_ron benches hold no row, so a whole run does not start them. The ramp and power
benches run at a charge tolerance of 1e-13 C and a relative tolerance of 1e-3: at every clock
edge, where the latches switch, the step is set by the charge tolerance, and 1e-13 C halved the
ramp's time points and cut the power run by a third. In a 12-cycle scratch run of the ramp it
moved the stage-6 and flash inputs by under 3 and 6 mV (0.1 mV referred to the input), and the
full ramp gave the same 32 codes, frames and decisions; the power figure moved by 0.02 mW. The 80
stage-1 mismatch runs are now the largest item, at about a third of the sum.

``.ci/run`` on a fresh clone of this landing, with an empty HOME on the same 8-core machine,
built everything from source, passed pytest (133 tests) and ended SIGNOFF PASS on comp, cap_s1
and siacor in 26.4 minutes of wall time and 171 CPU-minutes (user and system time of the whole
script), against the plan's 30 minutes and 200 CPU-minutes. On a 2-core machine of this kind the
same CPU time gives about 90 minutes.

With ota_s1 and sw_s1 extracted
-------------------------------

``.ci/run`` on a fresh clone with ota_s1 and sw_s1 drawn, and every stage-1 leaf extracted, took
54.3 minutes of wall time and 314 CPU-minutes of user time on the same 8-core machine, against
the plan's 30 minutes and 200 CPU-minutes. Both are missed. On a 2-core machine the same CPU time
gives about 157 minutes, past CI's 120. The run ended in an error on two rows (see the README),
so it is a timing record, not a pass. The table gives the CPU-minutes of each bench in that
run's ``signoff run signoff/siacor.toml``, summed over its run folders as above, and the minutes
of one run at tt.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU-minutes
     - minutes a run at tt
     - at tt before (comp and cap_s1 extracted)
   * - stage1
     - 80
     - 116.7
     - about 1.5 (a sample)
     - 0.5 to 0.65
   * - ramp
     - 4
     - 58.0
     - 11.5
     - 8.9
   * - comparator
     - 80
     - 30.9
     - about 0.4 (a sample)
     - 0.25 to 0.29
   * - aperture
     - 4
     - 24.9
     - 6.0
     - 3.0
   * - settling
     - 4
     - 23.4
     - 5.8
     - 3.3
   * - model
     - 4
     - 16.7
     - 4.1
     - 1.9
   * - startup
     - 4
     - 8.8
     - 2.2
     - 1.0
   * - thresholds
     - 1
     - 4.9
     - 4.9
     - 4.5
   * - power
     - 1
     - 4.0
     - 4.0
     - 3.8
   * - ota
     - 4
     - 3.3
     - 0.8
     - 0.3
   * - flow, logic
     - 2
     - 1.7
     - 1.7
     - 1.5

The benches sum to 293 CPU-minutes, and the three planted faults took another 400 seconds of
wall time. The extracted ota_s1 holds 362 transistor fingers where its schematic holds 62
instances, and its wiring adds 1.63 pF, so every run that holds stage 1 slowed by 1.3 to 2.7
times. The 80 stage-1 mismatch runs are now 40 % of the total and the ramp runs 20 %. The ramp's
longest run, 11.5 minutes at tt, is still within the plan's 15. The cuts that this calls for
(merging the OTA's parallel fingers in the extraction that the benches simulate is not open to
the project, so a leaner ota_s1 layout, or fewer time points in the stage1 bench's warm-up
conversions) are not made in this landing.

With the parallel fingers merged
--------------------------------

The project now simulates ota_s1 and sw_s1 from its own extraction, with each device's parallel
fingers merged into one instance (338 to 43 devices in ota_s1, 146 to 62 in sw_s1; see
doc/design_notes.rst). ``.ci/run`` on a fresh clone of that commit, with an empty HOME on the
same 8-core machine, took 31.2 minutes of wall time and 195.4 CPU-minutes (11,620 s of user
and 105 s of system time of the whole script), against the plan's 30 minutes and 200
CPU-minutes. Other simulations shared the machine during the run, so its wall time is an upper
figure; the CPU time is the script's own. One stage1 run at tt with 20 mismatch samples took
16.5 CPU-minutes against about 39 before the merge. That run ended in an error at one corner
(the model's stage-1 run at ss_cold, see doc/design_notes.rst), so it is a timing record, not
a pass. Its ramp runs took 10.3 to 11.7 minutes each, within the plan's 15.

The comparator bench now instantiates the drawn core, with its OTA, in place of the
resistor stand-in (R28). One sample takes 32 s of CPU at tt and about 40 s at ss_cold against
17 s before, which adds about 20 CPU-minutes over its 80 runs.

With the stage-1 core drawn
---------------------------

Every bench that holds stage 1 now simulates the core's flat extraction (163 devices after the
merge, with the wiring between the leaves), and the comparator bench instantiates the core with
its OTA. ``.ci/run`` on a fresh clone of this landing, with an empty HOME on the same 8-core
machine and nothing else running, took 29.98 minutes of wall time and 192.1 CPU-minutes
(11,427 s of user and 100 s of system time of the whole script), against the plan's 30 minutes
and 200 CPU-minutes. Both are met, the wall time with nothing to spare. On a 2-core machine the
same CPU time gives about 96 minutes, inside CI's 120. It ended with every configuration passing
and siacor open on the two summing-node rows in signoff/pending. An earlier fresh-clone run of
the same benches (commit 0d7d30d), whose first minutes overlapped the end of another run,
took 31.3 minutes and 220.7 CPU-minutes; the per-bench times below come from its run folders.
The table gives each bench's run time summed over its run folders in that run (each from its
folder's creation to its last output) and its longest single run.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU-minutes
     - longest run, minutes
   * - stage1
     - 80
     - 69.1
     - 1.4
   * - comparator
     - 80
     - 49.8
     - 0.9
   * - ramp
     - 4
     - 41.6
     - 11.1
   * - settling
     - 4
     - 14.1
     - 3.6
   * - aperture
     - 4
     - 14.1
     - 3.7
   * - model
     - 4
     - 10.7
     - 2.9
   * - thresholds
     - 1
     - 6.1
     - 6.1
   * - startup
     - 4
     - 5.0
     - 1.3
   * - power
     - 1
     - 4.3
     - 4.3
   * - flow, ota, sumnode, logic
     - 10
     - 3.5
     - 1.9

The benches sum to 218 CPU-minutes. The 160 mismatch runs of the stage1 and comparator benches
now take 55 % of it: the comparator bench doubled with the OTA in the core, and each of its seven
search steps spends about two thirds of its time on the operating point. With no margin left on
the wall time, the next cuts belong in those two benches (an operating point solved once per comparator search instead of at
each step, fewer time points in the stage1 bench's warm-up conversions), each to be shown to move
its figures by under a tenth of their margin.

Settings
--------

ngspice caps its internal step at the print step when a transient has no maximum step, so each
bench below states one. Each search ends on 1 mV in a window of nominal +-64 mV, wider than the
+-50 mV that the threshold rows allow, and a search that never moves one end of its window prints
999 with a "check failed" line.

.. list-table::
   :header-rows: 1

   * - bench
     - print step
     - maximum step
     - search
     - before the cut
   * - comparator
     - 0.1 ns
     - 2 ns
     - 7 steps, +-64 mV
     - 0.1 ns, 8 steps over +-128 mV
   * - stage1
     - 0.1 ns
     - 1 ns
     -
     - 0.1 ns
   * - aperture
     - 0.1 ns
     - 0.5 ns
     - 7 steps, +-64 mV
     - 0.1 ns, 8 steps over +-128 mV
   * - settling
     - 0.1 ns
     - 0.5 ns
     -
     - 0.25 ns
   * - thresholds
     - 1 ns
     - 1 ns
     - 7 steps, +-64 mV
     - 8 steps over +-128 mV
   * - power
     - 1 ns
     - 4 ns, charge tolerance 1e-13 C
     -
     - 1 ns
   * - ramp
     - 1 ns
     - 5 ns, charge tolerance 1e-13 C
     -
     - 1 ns
   * - startup
     - 0.2 ns
     - 2 ns
     -
     - 0.2 ns

The comparator bench also runs at a relative tolerance of 1e-3 in place of the project's 1e-4,
which cuts its run time to about a third again. The same tolerance moved the stage-1
gain error by 0.012 %, more than a tenth of its margin at ff_hot, so the stage1 bench keeps 1e-4.
The settling bench keeps a cap of 0.5 ns because at 1 ns the simulated ringing after a full-scale
step grows past the 1.6 mV band and the settle time moves by 2 ns (by 3.3 ns at 2 ns). A larger
cap gave the stage1 bench no further gain.

Each change moves its bench's figure by less than a tenth of the margin to its limit:

.. list-table::
   :header-rows: 1

   * - figure
     - run
     - before the cut
     - after
   * - comparator high / low threshold
     - tt, schematic
     - +3.5 / -3.5 mV
     - +3.5 / -4.5 mV
   * - comparator high / low threshold
     - tt, comp and cap_s1 extracted
     - +2.5 / -3.5 mV
     - +3.5 / -3.5 mV
   * - comparator high / low threshold
     - tt, mismatch samples 1 and 2
     - +1.5 / -1.5, +8.5 / -7.5 mV
     - +0.5 / -1.5, +7.5 / -8.5 mV
   * - comparator high / low threshold
     - ss_cold, schematic
     - +5.5 / -5.5 mV
     - +5.5 / -5.5 mV
   * - stage-1 gain error, D = 0 / +1 / -1
     - tt, schematic
     - -0.0370 / -0.0293 / -0.0215 %
     - -0.0370 / -0.0292 / -0.0211 %
   * - stage-1 gain error, D = 0 / +1 / -1
     - tt, comp and cap_s1 extracted
     - -0.0430 / -0.0348 / -0.0266 %
     - -0.0430 / -0.0344 / -0.0265 %
   * - stage-1 gain error, worst
     - tt, mismatch samples 1 and 2
     - -0.0647, -0.0470 %
     - -0.0647, -0.0470 %
   * - aperture skew
     - tt, schematic
     - 0.2548 ns
     - 0.2555 ns
   * - aperture skew
     - ss_cold, schematic
     - 0.3944 ns
     - 0.3966 ns
   * - aperture skew
     - tt, comp and cap_s1 extracted
     - 0.3284 ns
     - 0.3274 ns
   * - aperture skew
     - ss_cold, comp and cap_s1 extracted
     - 0.4803 ns
     - 0.4796 ns
   * - settle time
     - tt, schematic
     - 18.83 ns
     - 18.84 ns
   * - settle time
     - ss_hot, schematic
     - 23.64 ns
     - 23.64 ns
   * - worst threshold error, stages 2 to 6 and flash
     - tt, schematic
     - 17.5 mV
     - 17.5 mV
   * - supply power
     - tt, schematic
     - 4.860 mW
     - 4.865 mW
   * - startup common-mode error
     - tt, schematic
     - 6.35 mV
     - 6.35 mV

Extraction
----------

Once comp and cap_s1 have their layout keys, every bench simulates their Magic extraction. The
comparator and stage1 pairs were run both ways. With the extraction the new comparator deck took
0.18 of the old one's time (16 s against 93 s) and the new stage1 deck 0.54 (35 s against 65 s),
against 0.18 and 0.56 on the schematic. A run of either new deck took about as long with the
extraction as on the schematic (16 s against 16 s, and 35 s against 31 to 36 s), within the
spread that the machine's load gives. The aperture pairs at tt and ss_cold were run with the
extraction too (0.60 of the old deck's time), but comp was redrawn between the two runs of each
pair, which moved some of its coupling capacitances by up to 50 aF. Every other pair above was
run on the schematic. Each further drawn block in stage 1 (sw_s1, ota_s1) adds its extraction to
the 80 stage-1 runs.

This landing
------------

Two fresh-clone runs of ``.ci/run`` with an empty HOME on the same 8-core machine, with nothing
else running, passed (exit 0): the drawn cells and the core end SIGNOFF PASS, and siacor ends
SIGNOFF OPEN on the one row in signoff/pending. Commit 3cd9274 took 33.9 minutes of wall time and
222.6 CPU-minutes (13,249 s of user and 107 s of system time), and commit 3a71b93, which changes
only documents, took 36.1 minutes and 236.2 CPU-minutes (14,058 s and 114 s). Both miss the
plan's 30 minutes and 200 CPU-minutes; on a 2-core machine 236 CPU-minutes give about 118
minutes, at CI's 120-minute limit.

Every bench ran 15 to 48 % longer than in the previous landing's run, the thresholds bench
included (4.6 minutes then, 6.8 now), although its netlists and deck did not change. The same
bench alone on the idle machine now takes 5.8 minutes, against the 4.5 minutes of one run at tt
in the first table above, so most of the growth comes from the machine rather than from the design: the
summing-node respacing changed no device, and the logic's second synchroniser flop and the
power bench's 0.1 us longer window add under a minute. No cut was made in this landing. The
stage1 and comparator mismatch runs remain the largest items, and a cut would have to come from
their step control, since their sample counts are the specification's.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes in the run of 3a71b93
     - in the previous landing's run
   * - stage1
     - 80
     - 65.7
     - 51.0
   * - comparator
     - 80
     - 46.7
     - 41.9
   * - ramp
     - 4
     - 42.4
     - 31.4
   * - aperture
     - 4
     - 16.3
     - 12.5
   * - settling
     - 4
     - 15.7
     - 11.4
   * - model
     - 4
     - 10.1
     - 8.4
   * - thresholds
     - 1
     - 6.8
     - 4.6
   * - power
     - 1
     - 5.8
     - 3.3
   * - startup
     - 4
     - 4.9
     - 3.9
   * - flow, ota, logic, sumnode
     - 10
     - 3.8
     - 3.0

Each figure is the sum over a bench's run folders of the time from its netlist's writing to its
last output, so it counts wall time of runs that shared the 8 cores. The three planted faults
took 328 s of wall time against 226 s before.

With every OTA loaded by its next stage
---------------------------------------

The ota bench now simulates three load stages beside its three OTAs, and one run at tt takes
about 4 minutes on an idle core against under one minute with the stand-in loads; the planted
fault miller_half reruns it at every corner. The fresh-clone ``.ci/run`` of commit ab53fc1
started while the last crossing runs and two datasheet runs still shared the machine, so its
times are not a record. The drawn cells and the core passed, but siacor ended in ERROR: its
ramp run at ss_cold was stopped by the sign-off's 30-minute time-out, while the ramp runs at tt,
ss_hot and ff_hot took 24 to 27 minutes against 11 minutes in the earlier idle run. A ramp run
at tt made during the crossings took 23 minutes, so the load on the machine accounts for much
of the growth, but the two causes were not separated there (see below). The whole script took 95 minutes of wall
time and 652 CPU-minutes of user time, exit 2; its three planted faults were all caught (670 s).

The ramp run at ss_cold spent most of its time before its first time point: a 2 ns scratch run
of its deck took 14.7 minutes to solve the operating point (three passes of gmin and source
stepping, doc/design_notes.rst). The ramp deck now skips the plain Newton solve, which puts that
operating point at 3 minutes.

The run of 8508960
------------------

``.ci/run`` on a fresh clone of commit 8508960, with an empty HOME on the same 8-core machine,
passed (exit 0): the drawn cells and the core end SIGNOFF PASS and siacor SIGNOFF OPEN on the one
row in signoff/pending, with all three planted faults caught. It took 96.1 minutes of wall time
and 664.8 CPU-minutes (39,694 s of user and 192 s of system time of the whole script). Nothing
else ran on the machine until its last 13 minutes, the planted faults (770 s), which shared it
with scratch runs. Both figures miss the plan's 30 minutes and 200 CPU-minutes by a factor of
three; on a 2-core machine of this speed the run would take about five and a half hours, far past
CI's 120 minutes.

Every bench took two to three times its time in the run of 3a71b93 above (thresholds 14.0
against 6.8 minutes, power 10.6 against 5.8), and most of that growth is the machine's: the
stage1 bench at tt with two mismatch samples, run side by side from commit 3cd9274's sources and
from this landing's, each built on this machine, took 4.6 and 4.3 CPU-minutes, against about 1.6
for two samples in the run of 3a71b93. The ota bench is the one that grew by design: 21.9 minutes
over its four runs, against 3.8 minutes for it, the flow, the logic and the sumnode check
together before, and the planted fault miller_half runs it four times more.

The ramp runs took 21.2 to 26.5 minutes each (ss_cold the longest) against the sign-off's
default limit of 30 minutes per run, so the ramp bench now states ``minutes = 45`` in
signoff/siacor.toml. No cut of the benches was made in this landing; the stage1 and comparator
mismatch runs are still the largest items, and their sample counts are the specification's.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes in the run of 8508960
     - in the run of 3a71b93
   * - stage1
     - 80
     - 199.9
     - 65.7
   * - comparator
     - 80
     - 133.0
     - 46.7
   * - ramp
     - 4
     - 96.2
     - 42.4
   * - settling
     - 4
     - 45.9
     - 15.7
   * - aperture
     - 4
     - 38.4
     - 16.3
   * - model
     - 4
     - 30.2
     - 10.1
   * - ota
     - 4
     - 21.9
     - 3.8 with flow, logic and sumnode
   * - startup
     - 4
     - 16.5
     - 4.9
   * - thresholds
     - 1
     - 14.0
     - 6.8
   * - power
     - 1
     - 10.6
     - 5.8
   * - flow, logic, sumnode
     - 6
     - 4.4
     - in the ota line

The benches sum to 611 minutes, each summed over its run folders as above while eight runs
shared the eight cores.

``.ci/run`` on a fresh clone of commit 1a6eab1, which adds ``minutes = 45`` to the ramp bench and
changes documents, passed the same way (exit 0), alone on the machine but for one 14-second
scratch run near its start, in 94.0 minutes of wall time and 665.1 CPU-minutes (39,717 s of user
and 187 s of system time). Its ramp runs took 23.9 to 27.5 minutes (ff_hot the longest), and its
planted faults 617 s.
