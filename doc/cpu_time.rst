Sign-off CPU time
=================

Every ngspice run takes one thread. The table gives each bench's time for one run at tt, read from
its run folder (the time from the deck's writing to its last output) in `signoff sim` runs of this
landing's circuits on a shared 8-core machine, and the runs that a whole `signoff run` makes of it,
planted faults included.

.. list-table::
   :header-rows: 1

   * - bench
     - minutes a run at tt
     - runs in a whole sign-off
     - CPU-minutes in all
   * - ota
     - 0.3
     - 4, and 4 for fault miller_half
     - 2
   * - startup
     - 1.4
     - 4
     - 5
   * - clkgen
     - 0.5
     - 4
     - 2
   * - comparator
     - 1.4 to 1.6
     - 80 (20 samples at four corners)
     - 112
   * - stage1
     - 0.9 to 1.2
     - 80 (20 samples at four corners)
     - 73 to 85
   * - settling
     - 4.8
     - 4
     - 16
   * - sw_ron
     - 0.02
     - 1
     - 0
   * - thresholds
     - 5.1
     - 1
     - 5
   * - aperture
     - 5.1
     - 4
     - 21
   * - ramp
     - 15.9 (17.1 at ss_hot)
     - 4
     - 66
   * - power
     - 7.0
     - 1
     - 7
   * - model
     - 2.4
     - 4, and 4 for fault cf_short
     - 19
   * - logic
     - 0.05
     - 1, and 1 for fault logic_stage4_delay
     - 0.1
   * - flow
     - 2 (on two cores)
     - 1
     - 4

The sum is about 335 CPU-minutes against the plan's 200, and the ramp's single run at 16 to 17
minutes is past the plan's 15. The mismatch runs of the comparator and stage-1 benches, which the
locked rows ask for at four corners with 20 samples each, take 60 % of it, and the ramp another
20 %. The ramp runs at a relative tolerance of 1e-3 with a 1 ns print step, which halved it
against 1e-4 and 0.1 ns (a run at 1e-4 had not ended after 30 minutes); the sparse solver beat
KLU and Gear integration on it. On 8 cores a whole run is bound by the mismatch runs and lasts
about 40 to 50 minutes: `make test` in a clone of this landing, before the aperture row ran at
every corner, took 48.5 minutes and 317 CPU-minutes while other simulations shared the machine.
The plan's budget is not met, and no bench has been cut to meet it.
