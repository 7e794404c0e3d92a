switch_stress, attempt 2
========================

Change
   MSB pull-downs at 0.15 µm length, with the gate resistance of attempt 1.

Run
   The same deck as attempt 1 (DAC and drivers alone, code walk 512, 256,
   384, 320, tt, schematic).

Figure
   b8 at -0.59 V, worse than attempt 1. Not kept.
