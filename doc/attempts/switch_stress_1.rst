switch_stress, attempt 1
========================

Change
   Series gate resistance on the b9, b8 and b7 drivers, 40 kΩ for b9 and
   scaled by weight, so that the falling plate slows to the rising one.

Run
   The DAC and drivers alone on a code walk 512, 256, 384, 320 at tt, on the
   schematic, in a deck that was not kept in the project.

Figure
   Held plates at -0.12 V (-0.31 V without the resistors), and the MSB
   settling grew from 4.9 to 7.1 ns. Not kept, because the settling no longer
   fits the bit-cycle budget.
