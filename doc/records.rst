Records outside CI
==================

These records are too long for CI and are run by hand before the corners count as closed.
Each is rebuilt from its run folders by ``make records_doc``.

Comparator spread over 300 samples
----------------------------------

The comparator bench ran on the extracted stage-1 core (its OTA and both comparators in the
core's flat extraction, clkgen, refnet and bias as schematic) with 300 fixed-seed mismatch
samples at tt and at ss_cold, through ``signoff sim signoff/siacor.toml comparator
--corner CORNER --samples 300 --out build/records/comparator300/CORNER`` (``make comparator300``, one
thread a run) at commit 39f7a0b.
Sigma is the sample standard deviation (n - 1), and the rows hold mean +- 3 sigma to their
limit. Samples 1 to 20 carry seeds 1 to 20 and repeat the draws of a 20-sample run, so their
column is the figure that CI gives on the same netlists.

.. list-table::
   :header-rows: 1

   * - corner
     - row
     - limit
     - samples
     - mean
     - sigma
     - mean +- 3 sigma
     - worst sample
     - outside limit
     - samples 1 to 20, mean +- 3 sigma
     - verdict
   * - tt
     - comparator_high_threshold
     - +-50 mV
     - 300
     - +1.16
     - 9.21
     - -26.48 / +28.80
     - +38.5 (sample 127)
     - 0
     - -44.49 / +44.39
     - met
   * - tt
     - comparator_low_threshold
     - +-50 mV
     - 300
     - -1.83
     - 9.19
     - -29.41 / +25.75
     - -27.5 (sample 71)
     - 0
     - -34.86 / +26.56
     - met
   * - ss_cold
     - comparator_high_threshold
     - +-50 mV
     - 300
     - +2.61
     - 9.75
     - -26.64 / +31.85
     - +42.5 (sample 127)
     - 0
     - -46.60 / +48.20
     - met
   * - ss_cold
     - comparator_low_threshold
     - +-50 mV
     - 300
     - -3.50
     - 9.75
     - -32.75 / +25.75
     - -30.5 (sample 71)
     - 0
     - -35.74 / +24.34
     - met

Every mean +- 3 sigma in the table lies inside its row's limit.

Corner crossings
----------------

Each block's shortest bench ran once at every crossing below, with no mismatch, through
``signoff sim records/crossings.toml BENCH --corner CORNER --samples 0 --out build/records/crossings/CORNER/BENCH
-j 1`` (``make crossings``) at commit 1d552ae. The netlists are those of
signoff/siacor.toml: the stage-1 core, ota_s1 and sw_s1 from the project's extraction, comp
and cap_s1 from the sign-off's, and the cells that each run names below as schematic. Limits
are the specification rows on each figure, and a row with samples is held by its nominal value
here. The whole-converter ramp and power benches are left out, because their rows are held at
the four sign-off corners and their runs would take most of the crossings' CPU budget.
The runs took 73 minutes of one core in all.

No specification row judges clkgen or sw_ron, so the tables only show that they ran, and the figures stand in each run's log.

The cells that each bench simulates as schematic, as signoff sim names them:

.. list-table::
   :header-rows: 1

   * - bench
     - schematic
   * - ota
     - bias, ota_s2, ota_sq
   * - startup
     - bias, clkgen, ota_s2, ota_sq
   * - clkgen
     - clkgen
   * - comparator
     - bias, clkgen, refnet
   * - stage1_gain
     - bias, cap_s2, clkgen, ota_s2, refnet, sw_s2
   * - settling
     - bias, cap_s2, cap_sq, clkgen, ota_s2, ota_sq, refnet, sw_s2, sw_sq
   * - aperture
     - bias, cap_s2, clkgen, ota_s2, refnet, sw_s2

ff_hot_1v71 (ff, 1.71 V, 105 C, res and cap low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - limit
     - value
     - verdict
   * - ota.dc_gain_db
     - ota_dc_gain
     - >= 66 dB
     - 68.67 dB (worst of 3)
     - met
   * - ota.phase_margin_deg
     - ota_phase_margin
     - >= 60 deg
     - 61.15 deg (worst of 3)
     - met
   * - ota.cm_phase_margin_deg
     - ota_cm_phase_margin
     - >= 45 deg
     - 81.68 deg (worst of 3)
     - met
   * - startup.cm_error_mv
     - startup
     - <= 50 mV
     - 14.68 mV (worst of 3)
     - met
   * - clkgen
     - none
     - 
     - ran, 42 figures in its log
     - not judged
   * - comparator.high_error_mv
     - comparator_high_threshold
     - +-50 mV
     - -4.5 mV
     - met (nominal, no mismatch)
   * - comparator.low_error_mv
     - comparator_low_threshold
     - +-50 mV
     - 3.5 mV
     - met (nominal, no mismatch)
   * - sw_ron
     - none
     - 
     - ran, 5 figures in its log
     - not judged
   * - sw_tau.tau_ns
     - sw_s1_sampling_tau
     - <= 1 ns
     - 0.4334 ns
     - met
   * - comp_decision.decision_ns
     - comp_decision_time
     - <= 2 ns
     - 1 ns
     - met
   * - cap_ratio.ratio_error_pct
     - cap_s1_ratio_error
     - +-0.1 %
     - -0.0226 % (worst of 2)
     - met
   * - ota_s1_loop.phase_margin_deg
     - ota_s1_loop_phase_margin
     - >= 60 deg
     - 60.85 deg
     - met
   * - stage1_gain.gain_error_pct
     - stage1_residue_gain_error
     - +-0.2 %
     - -0.06665 %
     - met
   * - settling.settle_ns
     - stage1_settling
     - <= 40 ns
     - 27.02 ns
     - met
   * - aperture.skew_ns
     - aperture_skew
     - +-0.5 ns
     - 0.2215 ns
     - met

ff_hot_rc_high (ff, 1.89 V, 105 C, res and cap high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - limit
     - value
     - verdict
   * - ota.dc_gain_db
     - ota_dc_gain
     - >= 66 dB
     - 71.39 dB (worst of 3)
     - met
   * - ota.phase_margin_deg
     - ota_phase_margin
     - >= 60 deg
     - 73.49 deg (worst of 3)
     - met
   * - ota.cm_phase_margin_deg
     - ota_cm_phase_margin
     - >= 45 deg
     - 94.27 deg (worst of 3)
     - met
   * - startup.cm_error_mv
     - startup
     - <= 50 mV
     - 9.084 mV (worst of 3)
     - met
   * - clkgen
     - none
     - 
     - ran, 42 figures in its log
     - not judged
   * - comparator.high_error_mv
     - comparator_high_threshold
     - +-50 mV
     - 0.5 mV
     - met (nominal, no mismatch)
   * - comparator.low_error_mv
     - comparator_low_threshold
     - +-50 mV
     - -1.5 mV
     - met (nominal, no mismatch)
   * - sw_ron
     - none
     - 
     - ran, 5 figures in its log
     - not judged
   * - sw_tau.tau_ns
     - sw_s1_sampling_tau
     - <= 1 ns
     - 0.4696 ns
     - met
   * - comp_decision.decision_ns
     - comp_decision_time
     - <= 2 ns
     - 0.8935 ns
     - met
   * - cap_ratio.ratio_error_pct
     - cap_s1_ratio_error
     - +-0.1 %
     - -0.01759 % (worst of 2)
     - met
   * - ota_s1_loop.phase_margin_deg
     - ota_s1_loop_phase_margin
     - >= 60 deg
     - 72.57 deg
     - met
   * - stage1_gain.gain_error_pct
     - stage1_residue_gain_error
     - +-0.2 %
     - -0.0599 %
     - met
   * - settling.settle_ns
     - stage1_settling
     - <= 40 ns
     - 27.47 ns
     - met
   * - aperture.skew_ns
     - aperture_skew
     - +-0.5 ns
     - 0.2337 ns
     - met

ss_cold_rc_low (ss, 1.71 V, -40 C, res and cap low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - limit
     - value
     - verdict
   * - ota.dc_gain_db
     - ota_dc_gain
     - >= 66 dB
     - 75.29 dB (worst of 3)
     - met
   * - ota.phase_margin_deg
     - ota_phase_margin
     - >= 60 deg
     - 68.57 deg (worst of 3)
     - met
   * - ota.cm_phase_margin_deg
     - ota_cm_phase_margin
     - >= 45 deg
     - 81.13 deg (worst of 3)
     - met
   * - startup.cm_error_mv
     - startup
     - <= 50 mV
     - 7.272 mV (worst of 3)
     - met
   * - clkgen
     - none
     - 
     - ran, 42 figures in its log
     - not judged
   * - comparator.high_error_mv
     - comparator_high_threshold
     - +-50 mV
     - 1.5 mV
     - met (nominal, no mismatch)
   * - comparator.low_error_mv
     - comparator_low_threshold
     - +-50 mV
     - -2.5 mV
     - met (nominal, no mismatch)
   * - sw_ron
     - none
     - 
     - ran, 5 figures in its log
     - not judged
   * - sw_tau.tau_ns
     - sw_s1_sampling_tau
     - <= 1 ns
     - 0.5117 ns
     - met
   * - comp_decision.decision_ns
     - comp_decision_time
     - <= 2 ns
     - 1.658 ns
     - met
   * - cap_ratio.ratio_error_pct
     - cap_s1_ratio_error
     - +-0.1 %
     - -0.0226 % (worst of 2)
     - met
   * - ota_s1_loop.phase_margin_deg
     - ota_s1_loop_phase_margin
     - >= 60 deg
     - 69.07 deg
     - met
   * - stage1_gain.gain_error_pct
     - stage1_residue_gain_error
     - +-0.2 %
     - 0.1121 %
     - met
   * - settling.settle_ns
     - stage1_settling
     - <= 40 ns
     - 22.44 ns
     - met
   * - aperture.skew_ns
     - aperture_skew
     - +-0.5 ns
     - 0.2499 ns
     - met

ss_hot_rc_low (ss, 1.71 V, 105 C, res and cap low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - limit
     - value
     - verdict
   * - ota.dc_gain_db
     - ota_dc_gain
     - >= 66 dB
     - 70.88 dB (worst of 3)
     - met
   * - ota.phase_margin_deg
     - ota_phase_margin
     - >= 60 deg
     - 63.77 deg (worst of 3)
     - met
   * - ota.cm_phase_margin_deg
     - ota_cm_phase_margin
     - >= 45 deg
     - 79.63 deg (worst of 3)
     - met
   * - startup.cm_error_mv
     - startup
     - <= 50 mV
     - 11.66 mV (worst of 3)
     - met
   * - clkgen
     - none
     - 
     - ran, 42 figures in its log
     - not judged
   * - comparator.high_error_mv
     - comparator_high_threshold
     - +-50 mV
     - -0.5 mV
     - met (nominal, no mismatch)
   * - comparator.low_error_mv
     - comparator_low_threshold
     - +-50 mV
     - -2.5 mV
     - met (nominal, no mismatch)
   * - sw_ron
     - none
     - 
     - ran, 5 figures in its log
     - not judged
   * - sw_tau.tau_ns
     - sw_s1_sampling_tau
     - <= 1 ns
     - 0.5015 ns
     - met
   * - comp_decision.decision_ns
     - comp_decision_time
     - <= 2 ns
     - 1.482 ns
     - met
   * - cap_ratio.ratio_error_pct
     - cap_s1_ratio_error
     - +-0.1 %
     - -0.0226 % (worst of 2)
     - met
   * - ota_s1_loop.phase_margin_deg
     - ota_s1_loop_phase_margin
     - >= 60 deg
     - 63.8 deg
     - met
   * - stage1_gain.gain_error_pct
     - stage1_residue_gain_error
     - +-0.2 %
     - -0.05045 %
     - met
   * - settling.settle_ns
     - stage1_settling
     - <= 40 ns
     - 28.28 ns
     - met
   * - aperture.skew_ns
     - aperture_skew
     - +-0.5 ns
     - 0.2655 ns
     - met

ff_cold (ff, 1.89 V, -40 C, res and cap low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - limit
     - value
     - verdict
   * - ota.dc_gain_db
     - ota_dc_gain
     - >= 66 dB
     - 76.75 dB (worst of 3)
     - met
   * - ota.phase_margin_deg
     - ota_phase_margin
     - >= 60 deg
     - 65.12 deg (worst of 3)
     - met
   * - ota.cm_phase_margin_deg
     - ota_cm_phase_margin
     - >= 45 deg
     - 87.58 deg (worst of 3)
     - met
   * - startup.cm_error_mv
     - startup
     - <= 50 mV
     - 6.409 mV (worst of 3)
     - met
   * - clkgen
     - none
     - 
     - ran, 42 figures in its log
     - not judged
   * - comparator.high_error_mv
     - comparator_high_threshold
     - +-50 mV
     - 0.5 mV
     - met (nominal, no mismatch)
   * - comparator.low_error_mv
     - comparator_low_threshold
     - +-50 mV
     - 0.5 mV
     - met (nominal, no mismatch)
   * - sw_ron
     - none
     - 
     - ran, 5 figures in its log
     - not judged
   * - sw_tau.tau_ns
     - sw_s1_sampling_tau
     - <= 1 ns
     - 0.378 ns
     - met
   * - comp_decision.decision_ns
     - comp_decision_time
     - <= 2 ns
     - 0.9119 ns
     - met
   * - cap_ratio.ratio_error_pct
     - cap_s1_ratio_error
     - +-0.1 %
     - -0.0226 % (worst of 2)
     - met
   * - ota_s1_loop.phase_margin_deg
     - ota_s1_loop_phase_margin
     - >= 60 deg
     - 64.81 deg
     - met
   * - stage1_gain.gain_error_pct
     - stage1_residue_gain_error
     - +-0.2 %
     - -0.0207 %
     - met
   * - settling.settle_ns
     - stage1_settling
     - <= 40 ns
     - 20.73 ns
     - met
   * - aperture.skew_ns
     - aperture_skew
     - +-0.5 ns
     - 0.248 ns
     - met

sf_cold (sf, 1.71 V, -40 C, res and cap high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - limit
     - value
     - verdict
   * - ota.dc_gain_db
     - ota_dc_gain
     - >= 66 dB
     - 74.46 dB (worst of 3)
     - met
   * - ota.phase_margin_deg
     - ota_phase_margin
     - >= 60 deg
     - 71.41 deg (worst of 3)
     - met
   * - ota.cm_phase_margin_deg
     - ota_cm_phase_margin
     - >= 45 deg
     - 102.9 deg (worst of 3)
     - met
   * - startup.cm_error_mv
     - startup
     - <= 50 mV
     - 7.202 mV (worst of 3)
     - met
   * - clkgen
     - none
     - 
     - ran, 42 figures in its log
     - not judged
   * - comparator.high_error_mv
     - comparator_high_threshold
     - +-50 mV
     - 2.5 mV
     - met (nominal, no mismatch)
   * - comparator.low_error_mv
     - comparator_low_threshold
     - +-50 mV
     - -3.5 mV
     - met (nominal, no mismatch)
   * - sw_ron
     - none
     - 
     - ran, 5 figures in its log
     - not judged
   * - sw_tau.tau_ns
     - sw_s1_sampling_tau
     - <= 1 ns
     - 0.5495 ns
     - met
   * - comp_decision.decision_ns
     - comp_decision_time
     - <= 2 ns
     - 1.355 ns
     - met
   * - cap_ratio.ratio_error_pct
     - cap_s1_ratio_error
     - +-0.1 %
     - -0.01759 % (worst of 2)
     - met
   * - ota_s1_loop.phase_margin_deg
     - ota_s1_loop_phase_margin
     - >= 60 deg
     - 82.88 deg
     - met
   * - stage1_gain.gain_error_pct
     - stage1_residue_gain_error
     - +-0.2 %
     - 0.02618 %
     - met
   * - settling.settle_ns
     - stage1_settling
     - <= 40 ns
     - 20.23 ns
     - met
   * - aperture.skew_ns
     - aperture_skew
     - +-0.5 ns
     - 0.1341 ns
     - met

fs_cold (fs, 1.71 V, -40 C, res and cap high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - row
     - limit
     - value
     - verdict
   * - ota
     - bench check
     - 
     - ota_s2 common-mode loop gain at 100 kHz is -227.222, not above 1 and in phase
     - missed
   * - ota
     - bench check
     - 
     - ota_sq common-mode loop gain at 100 kHz is -113.472, not above 1 and in phase
     - missed
   * - ota
     - bench check
     - 
     - ota_s2 figures are voided by the checks above
     - missed
   * - ota
     - bench check
     - 
     - ota_sq figures are voided by the checks above
     - missed
   * - ota.dc_gain_db
     - ota_dc_gain
     - >= 66 dB
     - 0 dB (worst of 3)
     - missed
   * - ota.phase_margin_deg
     - ota_phase_margin
     - >= 60 deg
     - 0 deg (worst of 3)
     - missed
   * - ota.cm_phase_margin_deg
     - ota_cm_phase_margin
     - >= 45 deg
     - 0 deg (worst of 3)
     - missed
   * - startup.cm_error_mv
     - startup
     - <= 50 mV
     - 11.23 mV (worst of 3)
     - met
   * - clkgen
     - none
     - 
     - ran, 42 figures in its log
     - not judged
   * - comparator.high_error_mv
     - comparator_high_threshold
     - +-50 mV
     - -0.5 mV
     - met (nominal, no mismatch)
   * - comparator.low_error_mv
     - comparator_low_threshold
     - +-50 mV
     - -0.5 mV
     - met (nominal, no mismatch)
   * - sw_ron
     - none
     - 
     - ran, 5 figures in its log
     - not judged
   * - sw_tau.tau_ns
     - sw_s1_sampling_tau
     - <= 1 ns
     - 0.54 ns
     - met
   * - comp_decision.decision_ns
     - comp_decision_time
     - <= 2 ns
     - 1.433 ns
     - met
   * - cap_ratio.ratio_error_pct
     - cap_s1_ratio_error
     - +-0.1 %
     - -0.01759 % (worst of 2)
     - met
   * - ota_s1_loop.phase_margin_deg
     - ota_s1_loop_phase_margin
     - >= 60 deg
     - 77.02 deg
     - met
   * - stage1_gain.gain_error_pct
     - stage1_residue_gain_error
     - +-0.2 %
     - 0.00135 %
     - met
   * - settling.settle_ns
     - stage1_settling
     - <= 40 ns
     - 22.94 ns
     - met
   * - aperture.skew_ns
     - aperture_skew
     - +-0.5 ns
     - 0.2823 ns
     - met

Missed, and listed without a change to the circuits (doc/design_notes.rst): ota at fs_cold, ota.dc_gain_db at fs_cold, ota.phase_margin_deg at fs_cold, ota.cm_phase_margin_deg at fs_cold.
