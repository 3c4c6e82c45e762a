Whole-converter sine on transistors
===================================

The sine bench (benches/sine.sp) drives the whole converter at tt (1.8 V, 27 C) with a
differential sine of 0.776 V peak, 0.97 of full scale, at 4.84375 MHz, so 31 cycles
fall in 64 conversions at 10 MS/s. Each side is driven through 100 ohm about VCM. Clocks,
supplies, reference, bias and loads are those of the ramp bench, and the logic runs in Icarus
through d_cosim. Stage 1 is the drawn core's flat extraction, and every other block is simulated
from its schematic leaves. Conversions 4 to 67 are read from DOUT after the pipeline
latency, and SNDR is taken from their FFT with no window, the signal in its one bin and DC left
out.

.. list-table::
   :header-rows: 1

   * - source
     - record
     - SNDR (dB)
     - ENOB (bits)
   * - transistors, stage-1 core extracted
     - 64 codes
     - 49.63
     - 7.95
   * - model at tt, the bench's tone and sampling instants
     - 64 codes
     - 49.42
     - 7.92
   * - ideal 8-bit quantiser, input at the clock's falling edges
     - 64 codes
     - 49.46
     - 7.92
   * - model at tt, its own 4.978 MHz tone (the sndr row's figure)
     - 4096 codes
     - 49.58
     - 7.94

The transistor figure meets the 46 dB limit of the sndr row. A record of 64 codes sets a
coarse noise floor, so the figure can move by about a decibel with the tone's phase. The model
figure beside it is drawn with the model's noise and mismatch seed, so it is one draw, not a mean.

Runs
----

Transistors, 8.9 minutes of wall time on one thread, folder build/records/sine/spec/sine/tt:

.. code-block:: text

   signoff sim records/sine.toml sine --corner tt --out build/records/sine -j 1

Model, folder build/records/model_tt/spec/model/tt, its converter built again from that run's block simulations:

.. code-block:: text

   signoff sim signoff/siacor.toml model --corner tt --out build/records/model_tt -j 1

Both runs were made at commit ff1ab39.
