The plots are drawn by ``make datasheet`` (``python3 -m siacor.datasheet_plots``) from the run
folders that it makes under build/datasheet. Each names its run folder, its commit and its source
along its bottom edge.

.. figure:: plots/model_spectrum.png

   Output spectrum of the model at its worst corner for SNDR, a full-scale tone near fs/2,
   4096 points. Model.

.. figure:: plots/model_linearity.png

   DNL and INL from the model's fine ramp at the same corner. Model.

.. figure:: plots/ramp_tt.png

   Codes of the 32-step ramp through the whole converter at tt. Transistors, stage-1 core
   extracted.

.. figure:: plots/ota_s1_loop.png

   Loop gain and phase of ota_s1 at a feedback factor of 0.45 on its stage-2 load, at ff_hot,
   the corner of least phase margin. ota_s1 extracted.

.. figure:: plots/settling.png

   Stage-1 residue and its error against the 1.6 mV band after the worst of the settling
   bench's six steps, at ss_hot, the corner of the longest settling. Stage-1 core extracted.

.. figure:: plots/layout_stage1.png

   The drawn stage-1 core (77661 um2): switch strip along the bottom, capacitor array above it,
   OTA at the right, the two comparators below the strip's left end. Drawn layout.
